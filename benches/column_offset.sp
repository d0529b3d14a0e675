Grolen drawn column systematic offset
* ============================================================================
*  column_offset.sp  Offset search on the extracted sense amplifier
* ============================================================================

.param vcm = {vdd - 0.07}

* ----------------------------------------------------------------------------
*  Supplies
* ----------------------------------------------------------------------------

VDD      vdd      0  {vdd}
VDDX     vddx     0  {vdd}

* ----------------------------------------------------------------------------
*  Bitline sources
* ----------------------------------------------------------------------------

* The input reaches the amplifier through the odd side of the mux, from a
* source of 2 kOhm with the wire of a partner bitline. The column's own
* bitlines are deselected and held by their precharge, and every wordline
* is low. The search moves the two levels apart with alter, so the circuit
* is parsed once.
VBL      bl_src   0  PWL(0 {vdd} 50p {vdd} 150p {vcm})
VBLB     blb_src  0  PWL(0 {vdd} 50p {vdd} 150p {vcm})
RBL      bl_src   blp     2k
RBLB     blb_src  blbp    2k
XCblp    blp      0  cparasitic c=14f
XCblbp   blbp     0  cparasitic c=14f

* ----------------------------------------------------------------------------
*  Column
* ----------------------------------------------------------------------------

Xcol     0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 blp blbp
+        vdd 0 0 0 vdd vdd sae so sob vdd 0 column
Xso      so_load  so   vdd 0 sg13g2_inv_1
Xsob     sob_load sob  vdd 0 sg13g2_inv_1
XCso     so       0  cparasitic c=5f
XCsob    sob      0  cparasitic c=5f

* ----------------------------------------------------------------------------
*  Sense enable
* ----------------------------------------------------------------------------

VSTROBE  strobe   0  PWL(0 0 400p 0 500p {vdd})
Xsae     sae      strobe vddx 0 sg13g2_buf_4
XCsae    sae      0  cparasitic c=20f

.save v(so) v(sob)

* Every cell gets a state, rows alternating, so the leakage on each side of
* the column is balanced and no cell sits at its metastable point.
.nodeset v(xcol.xcell0_q)=0 v(xcol.xcell0_qb)={vdd} v(xcol.xcell1_q)={vdd} v(xcol.xcell1_qb)=0
.nodeset v(xcol.xcell2_q)=0 v(xcol.xcell2_qb)={vdd} v(xcol.xcell3_q)={vdd} v(xcol.xcell3_qb)=0
.nodeset v(xcol.xcell4_q)=0 v(xcol.xcell4_qb)={vdd} v(xcol.xcell5_q)={vdd} v(xcol.xcell5_qb)=0
.nodeset v(xcol.xcell6_q)=0 v(xcol.xcell6_qb)={vdd} v(xcol.xcell7_q)={vdd} v(xcol.xcell7_qb)=0
.nodeset v(xcol.xcell8_q)=0 v(xcol.xcell8_qb)={vdd} v(xcol.xcell9_q)={vdd} v(xcol.xcell9_qb)=0
.nodeset v(xcol.xcell10_q)=0 v(xcol.xcell10_qb)={vdd} v(xcol.xcell11_q)={vdd} v(xcol.xcell11_qb)=0
.nodeset v(xcol.xcell12_q)=0 v(xcol.xcell12_qb)={vdd} v(xcol.xcell13_q)={vdd} v(xcol.xcell13_qb)=0
.nodeset v(xcol.xcell14_q)=0 v(xcol.xcell14_qb)={vdd} v(xcol.xcell15_q)={vdd} v(xcol.xcell15_qb)=0

* ----------------------------------------------------------------------------
*  Binary search
* ----------------------------------------------------------------------------

* The differential is in mV, SBL side minus SBLB side. Probes 1 to 9 halve
* +-16 mV to 1/16 mV, and probes 10 and 11 check both ends of the range.
* Each probe prints its differential and SO minus SOB 2.4 ns after SAE, or
* 5.4 ns after it when the outputs are less than 0.8 VDD apart, and
* grolen.offset finds the offset from those lines.
.control
set num_threads=1
let level  = @vbl[pwl]
let supply = level[1]
let common = level[5]

set lo = -16
set hi = 16
foreach probe 1 2 3 4 5 6 7 8 9 10 11
  if $probe = 10
    set vdiff = -16
  else
    if $probe = 11
      set vdiff = 16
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
  if abs(decision) lt 0.8 * supply
    destroy all
    tran 0.1n 6n 0 0.1n
    let decision = v(so)[length(v(so)) - 1] - v(sob)[length(v(sob)) - 1]
  end
  echo "probe $vdiff mV decision $&decision V"
  if $probe < 10
    if decision gt 0
      set hi = $vdiff
    else
      set lo = $vdiff
    end
  end
  destroy all
end
rusage traniter tranpoints totaltime
.endc

.end
