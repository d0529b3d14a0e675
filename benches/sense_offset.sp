Grolen sense amplifier input offset
* ============================================================================
*  sense_offset.sp  sense amplifier offset search
* ============================================================================

.include cells/array.spice

.param vcm = {vdd - 0.07}

* ----------------------------------------------------------------------------
*  Supplies
* ----------------------------------------------------------------------------

VDD      vdd      0  {vdd}
VDDX     vddx     0  {vdd}

* ----------------------------------------------------------------------------
*  Bitline sources
* ----------------------------------------------------------------------------

* Both lines start precharged and step to their levels at the far end of the
* column, where the cell of row 15 would pull them. The search moves the two
* levels apart with alter, so the circuit is parsed once and keeps its
* mismatch draw through every step.
VBL      bl_src   0  PWL(0 {vdd} 50p {vdd} 150p {vcm})
VBLB     blb_src  0  PWL(0 {vdd} 50p {vdd} 150p {vcm})
RBL      bl_src   bl_16   2k
RBLB     blb_src  blb_16  2k

* ----------------------------------------------------------------------------
*  Column: bitline wire, cells, precharge
* ----------------------------------------------------------------------------

Xstack 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl_0 blb_0 bl_16 blb_16 vdd 0 stack

VPRE     pre_n    0  {vdd}
Xprecharge bl_0 blb_0 pre_n vdd precharge

* ----------------------------------------------------------------------------
*  Mux, write driver, sense amplifier, output latch
* ----------------------------------------------------------------------------

* partner column precharged and deselected
Xmux     bl_0 blb_0 vdd vdd rsel0_n vdd 0 0 sbl sblb wd wdb vdd 0 column_mux
Xwrite   0 0 wd wdb vdd 0 write_driver
Xsense   sbl sblb sae so sob vdd 0 sense_amp
Xlatch   so sob q vdd 0 output_latch
XCso     so       0  cparasitic c=5f
XCsob    sob      0  cparasitic c=5f

* ----------------------------------------------------------------------------
*  Strobe drivers
* ----------------------------------------------------------------------------

VSTROBE  strobe   0  PWL(0 0 400p 0 500p {vdd})
Xsae     sae      strobe vddx 0 sg13g2_buf_4
XCsae    sae      0  cparasitic c=20f

* ----------------------------------------------------------------------------
*  Read select, closed from the amplifier outputs
* ----------------------------------------------------------------------------

* The resolved NOR and the RSEL0_N driver of the control, with its sizes, as
* in a read of bit 0: the mux stays open until SO or SOB passes a gate
* threshold. The other 15 read pass gates on RSEL0_N and its wire are a
* capacitor.
XMresn_a res_b    so       0        0    sg13_lv_nmos w=1.00u l=0.13u
XMresn_b res_b    sob      0        0    sg13_lv_nmos w=1.00u l=0.13u
XMresp_a res_b    so       res_x    vdd  sg13_lv_pmos w=1.00u l=0.13u
XMresp_b res_x    sob      vdd      vdd  sg13_lv_pmos w=1.00u l=0.13u
XMrsn_a  rsel0_n  vdd      rsel_x   0    sg13_lv_nmos w=2.00u l=0.13u
XMrsn_b  rsel_x   res_b    0        0    sg13_lv_nmos w=2.00u l=0.13u
XMrsp_a  rsel0_n  res_b    rsel_y   vdd  sg13_lv_pmos w=3.00u l=0.13u
XMrsp_b  rsel_y   0        vdd      vdd  sg13_lv_pmos w=8.00u l=0.13u
XCrsel   rsel0_n  0  cparasitic c=25f

.save v(so) v(sob)

* Every cell and the output latch get a state. With mismatch, the operating
* point can otherwise leave a cell at its metastable point, and its flip later
* in the transient stalled the time step at ss. Rows alternate 0 and 1
* so the leakage of the column is balanced.
.nodeset v(xlatch.y)=0 v(xlatch.x)={vdd}
.nodeset v(xstack.xcell0.q)=0 v(xstack.xcell0.qb)={vdd} v(xstack.xcell1.q)={vdd} v(xstack.xcell1.qb)=0
.nodeset v(xstack.xcell2.q)=0 v(xstack.xcell2.qb)={vdd} v(xstack.xcell3.q)={vdd} v(xstack.xcell3.qb)=0
.nodeset v(xstack.xcell4.q)=0 v(xstack.xcell4.qb)={vdd} v(xstack.xcell5.q)={vdd} v(xstack.xcell5.qb)=0
.nodeset v(xstack.xcell6.q)=0 v(xstack.xcell6.qb)={vdd} v(xstack.xcell7.q)={vdd} v(xstack.xcell7.qb)=0
.nodeset v(xstack.xcell8.q)=0 v(xstack.xcell8.qb)={vdd} v(xstack.xcell9.q)={vdd} v(xstack.xcell9.qb)=0
.nodeset v(xstack.xcell10.q)=0 v(xstack.xcell10.qb)={vdd} v(xstack.xcell11.q)={vdd} v(xstack.xcell11.qb)=0
.nodeset v(xstack.xcell12.q)=0 v(xstack.xcell12.qb)={vdd} v(xstack.xcell13.q)={vdd} v(xstack.xcell13.qb)=0
.nodeset v(xstack.xcell14.q)=0 v(xstack.xcell14.qb)={vdd} v(xstack.xcell15.q)={vdd} v(xstack.xcell15.qb)=0

* ----------------------------------------------------------------------------
*  Binary search
* ----------------------------------------------------------------------------

* The differential is in mV, SBL side minus SBLB side, and the offset is the
* differential at which the decision changes. Probes 1 to 7 halve +-64 mV to a
* 1 mV interval. Probes 8 and 9 check an end of the range that was never
* crossed, and a missing bracket prints no result.
*
* The decision is read 2.4 ns after SAE, when a latch a fraction of a mV from
* its offset has resolved at ss and -40 C. A step whose outputs are less than
* 0.8 VDD apart by then is run again to 6 ns, and one still unresolved there
* voids the result, so no decision is read from a latch in transition.
*
* The configuration's reltol of 1e-4 holds here, with a 20 ps step limit.
* Once the mux was closed from the outputs, one to three samples in 40 at ss
* and ff stopped with "timestep too small" at bl_16 under a 0.1 ns limit, at
* reltol 3e-4 and 1e-4 alike, and two at ff under 50 ps. A run takes about
* 5 s of CPU.
.control
set num_threads=1

let level  = @vbl[pwl]
let supply = level[1]
let common = level[5]
let full   = 0.8 * supply

set lo = -64
set hi = 64
set bracket = 1
set resolved = 1

foreach probe 1 2 3 4 5 6 7 8 9
  if $probe = 8
    if $lo = -64
      set vdiff = -64
    else
      continue
    end
  else
    if $probe = 9
      if $hi = 64
        set vdiff = 64
      else
        continue
      end
    else
      let middle = ($lo + $hi) / 2
      set vdiff = $&middle
    end
  end

  let level_bl  = common + $vdiff * 0.5e-3
  let level_blb = common - $vdiff * 0.5e-3
  alter @vbl[pwl]  = [ 0 $&supply 50p $&supply 150p $&level_bl ]
  alter @vblb[pwl] = [ 0 $&supply 50p $&supply 150p $&level_blb ]
  tran 0.1n 3n 0 20p
  let decision = v(so)[length(v(so)) - 1] - v(sob)[length(v(sob)) - 1]
  if abs(decision) lt full
    echo "unresolved at $vdiff mV after 3 ns, run to 6 ns"
    destroy all
    tran 0.1n 6n 0 20p
    let decision = v(so)[length(v(so)) - 1] - v(sob)[length(v(sob)) - 1]
  end
  if abs(decision) lt full
    set resolved = 0
    echo "unresolved at $vdiff mV after 6 ns"
  end
  echo "step at $vdiff mV, SO minus SOB $&decision V"

  if $probe = 8
    if decision gt 0
      set bracket = 0
      echo "SBL wins at -64 mV, offset out of range"
    end
  else
    if $probe = 9
      if decision lt 0
        set bracket = 0
        echo "SBLB wins at +64 mV, offset out of range"
      end
    else
      if decision gt 0
        set hi = $vdiff
      else
        set lo = $vdiff
      end
    end
  end
  destroy all
end

rusage traniter tranpoints totaltime
if $bracket = 1
  if $resolved = 1
    let offset = ($lo + $hi) / 2
    echo "offset_mv = $&offset"
  end
end
.endc

.end
