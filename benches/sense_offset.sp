Grolen sense amplifier input offset
* ============================================================================
*  sense_offset.sp  sense amplifier offset search
* ============================================================================

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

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

XRbl0   bl_0   bl_1   Rparasitic r=1.2
XCbl0   bl_1   0      cparasitic c=0.35f
XRbl1   bl_1   bl_2   Rparasitic r=1.2
XCbl1   bl_2   0      cparasitic c=0.35f
XRbl2   bl_2   bl_3   Rparasitic r=1.2
XCbl2   bl_3   0      cparasitic c=0.35f
XRbl3   bl_3   bl_4   Rparasitic r=1.2
XCbl3   bl_4   0      cparasitic c=0.35f
XRbl4   bl_4   bl_5   Rparasitic r=1.2
XCbl4   bl_5   0      cparasitic c=0.35f
XRbl5   bl_5   bl_6   Rparasitic r=1.2
XCbl5   bl_6   0      cparasitic c=0.35f
XRbl6   bl_6   bl_7   Rparasitic r=1.2
XCbl6   bl_7   0      cparasitic c=0.35f
XRbl7   bl_7   bl_8   Rparasitic r=1.2
XCbl7   bl_8   0      cparasitic c=0.35f
XRbl8   bl_8   bl_9   Rparasitic r=1.2
XCbl8   bl_9   0      cparasitic c=0.35f
XRbl9   bl_9   bl_10  Rparasitic r=1.2
XCbl9   bl_10  0      cparasitic c=0.35f
XRbl10  bl_10  bl_11  Rparasitic r=1.2
XCbl10  bl_11  0      cparasitic c=0.35f
XRbl11  bl_11  bl_12  Rparasitic r=1.2
XCbl11  bl_12  0      cparasitic c=0.35f
XRbl12  bl_12  bl_13  Rparasitic r=1.2
XCbl12  bl_13  0      cparasitic c=0.35f
XRbl13  bl_13  bl_14  Rparasitic r=1.2
XCbl13  bl_14  0      cparasitic c=0.35f
XRbl14  bl_14  bl_15  Rparasitic r=1.2
XCbl14  bl_15  0      cparasitic c=0.35f
XRbl15  bl_15  bl_16  Rparasitic r=1.2
XCbl15  bl_16  0      cparasitic c=0.35f

XRblb0   blb_0   blb_1   Rparasitic r=1.2
XCblb0   blb_1   0      cparasitic c=0.35f
XRblb1   blb_1   blb_2   Rparasitic r=1.2
XCblb1   blb_2   0      cparasitic c=0.35f
XRblb2   blb_2   blb_3   Rparasitic r=1.2
XCblb2   blb_3   0      cparasitic c=0.35f
XRblb3   blb_3   blb_4   Rparasitic r=1.2
XCblb3   blb_4   0      cparasitic c=0.35f
XRblb4   blb_4   blb_5   Rparasitic r=1.2
XCblb4   blb_5   0      cparasitic c=0.35f
XRblb5   blb_5   blb_6   Rparasitic r=1.2
XCblb5   blb_6   0      cparasitic c=0.35f
XRblb6   blb_6   blb_7   Rparasitic r=1.2
XCblb6   blb_7   0      cparasitic c=0.35f
XRblb7   blb_7   blb_8   Rparasitic r=1.2
XCblb7   blb_8   0      cparasitic c=0.35f
XRblb8   blb_8   blb_9   Rparasitic r=1.2
XCblb8   blb_9   0      cparasitic c=0.35f
XRblb9   blb_9   blb_10  Rparasitic r=1.2
XCblb9   blb_10  0      cparasitic c=0.35f
XRblb10  blb_10  blb_11  Rparasitic r=1.2
XCblb10  blb_11  0      cparasitic c=0.35f
XRblb11  blb_11  blb_12  Rparasitic r=1.2
XCblb11  blb_12  0      cparasitic c=0.35f
XRblb12  blb_12  blb_13  Rparasitic r=1.2
XCblb12  blb_13  0      cparasitic c=0.35f
XRblb13  blb_13  blb_14  Rparasitic r=1.2
XCblb13  blb_14  0      cparasitic c=0.35f
XRblb14  blb_14  blb_15  Rparasitic r=1.2
XCblb14  blb_15  0      cparasitic c=0.35f
XRblb15  blb_15  blb_16  Rparasitic r=1.2
XCblb15  blb_16  0      cparasitic c=0.35f

Xcell0   bl_1   blb_1   0 vdd 0 bitcell
Xcell1   bl_2   blb_2   0 vdd 0 bitcell
Xcell2   bl_3   blb_3   0 vdd 0 bitcell
Xcell3   bl_4   blb_4   0 vdd 0 bitcell
Xcell4   bl_5   blb_5   0 vdd 0 bitcell
Xcell5   bl_6   blb_6   0 vdd 0 bitcell
Xcell6   bl_7   blb_7   0 vdd 0 bitcell
Xcell7   bl_8   blb_8   0 vdd 0 bitcell
Xcell8   bl_9   blb_9   0 vdd 0 bitcell
Xcell9   bl_10  blb_10  0 vdd 0 bitcell
Xcell10  bl_11  blb_11  0 vdd 0 bitcell
Xcell11  bl_12  blb_12  0 vdd 0 bitcell
Xcell12  bl_13  blb_13  0 vdd 0 bitcell
Xcell13  bl_14  blb_14  0 vdd 0 bitcell
Xcell14  bl_15  blb_15  0 vdd 0 bitcell
Xcell15  bl_16  blb_16  0 vdd 0 bitcell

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

* RSEL0_N rises with SAE, so the mux isolates the SA as in a read. The lighter
* RSEL0_N load puts its 50% point 24 to 48 ps ahead of SAE (ff, ss), so the mux is off
* before the tail pulls the input pair down.
VSTROBE  strobe   0  PWL(0 0 400p 0 500p {vdd})
Xsae     sae      strobe vddx 0 sg13g2_buf_4
Xrsel    rsel0_n  strobe vddx 0 sg13g2_buf_2
XCsae    sae      0  cparasitic c=20f

.save v(so) v(sob)

* Every cell and the output latch get a state. With mismatch, the operating
* point can otherwise leave a cell at its metastable point, and its flip later
* in the transient stalled the time step at ss. Rows alternate 0 and 1
* so the leakage of the column is balanced.
.nodeset v(xlatch.y)=0 v(xlatch.x)={vdd}
.nodeset v(xcell0.q)=0 v(xcell0.qb)={vdd} v(xcell1.q)={vdd} v(xcell1.qb)=0
.nodeset v(xcell2.q)=0 v(xcell2.qb)={vdd} v(xcell3.q)={vdd} v(xcell3.qb)=0
.nodeset v(xcell4.q)=0 v(xcell4.qb)={vdd} v(xcell5.q)={vdd} v(xcell5.qb)=0
.nodeset v(xcell6.q)=0 v(xcell6.qb)={vdd} v(xcell7.q)={vdd} v(xcell7.qb)=0
.nodeset v(xcell8.q)=0 v(xcell8.qb)={vdd} v(xcell9.q)={vdd} v(xcell9.qb)=0
.nodeset v(xcell10.q)=0 v(xcell10.qb)={vdd} v(xcell11.q)={vdd} v(xcell11.qb)=0
.nodeset v(xcell12.q)=0 v(xcell12.qb)={vdd} v(xcell13.q)={vdd} v(xcell13.qb)=0
.nodeset v(xcell14.q)=0 v(xcell14.qb)={vdd} v(xcell15.q)={vdd} v(xcell15.qb)=0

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
* reltol 3e-4 and a 0.1 ns step limit keep a run near 2 s of CPU. Against
* reltol 1e-4 no offset of 16 samples at ss and ff moved by more than one
* 1 mV step.
.control
set num_threads=1
option reltol=3e-4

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
  tran 0.1n 3n 0 0.1n
  let decision = v(so)[length(v(so)) - 1] - v(sob)[length(v(sob)) - 1]
  if abs(decision) lt full
    echo "unresolved at $vdiff mV after 3 ns, run to 6 ns"
    destroy all
    tran 0.1n 6n 0 0.1n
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
