Grolen drawn column read of row 15
* ============================================================================
*  column.sp  Bitline differential of the drawn column
* ============================================================================

.option num_threads=1

* ----------------------------------------------------------------------------
*  Supplies
* ----------------------------------------------------------------------------

VDD      vdd      0  {vdd}
VDDX     vddx     0  {vdd}

* ----------------------------------------------------------------------------
*  Control edges, each through a kit buffer
* ----------------------------------------------------------------------------

* Precharge ends at 0.4 ns, and the wordline of row 15 opens at 0.6 ns.
VPRE     pre_src  0  PWL(0 0 0.3n 0 0.4n {vdd})
VWL      wl_src   0  PWL(0 0 0.5n 0 0.6n {vdd})
Xpre     pre_n    pre_src  vddx 0 sg13g2_buf_4
Xwl      wl15     wl_src   vddx 0 sg13g2_buf_4

* ----------------------------------------------------------------------------
*  Column
* ----------------------------------------------------------------------------

* Even column read (RSEL0_N low), writes and sense amplifier idle. The
* partner bitlines hang on a precharge pair of kit devices, since the
* extracted column brings no precharge subcircuit.
Xcol     0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15 pre_n blp blbp
+        0 vdd 0 0 vdd vdd 0 so sob vdd 0 column
XMPP     blp      pre_n vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XMPPB    blbp     pre_n vdd vdd sg13_lv_pmos w=0.30u l=0.13u
Xso      so_load  so   vdd 0 sg13g2_inv_1
Xsob     sob_load sob  vdd 0 sg13g2_inv_1

* Row 15 holds 0 on the BL side and the other 15 rows hold 1, so their
* access devices leak from BLB and shrink the differential.
.ic v(xcol.xcell15.q)=0 v(xcol.xcell15.qb)={vdd}
.ic v(xcol.xcell0.q)={vdd}  v(xcol.xcell0.qb)=0  v(xcol.xcell1.q)={vdd}  v(xcol.xcell1.qb)=0
.ic v(xcol.xcell2.q)={vdd}  v(xcol.xcell2.qb)=0  v(xcol.xcell3.q)={vdd}  v(xcol.xcell3.qb)=0
.ic v(xcol.xcell4.q)={vdd}  v(xcol.xcell4.qb)=0  v(xcol.xcell5.q)={vdd}  v(xcol.xcell5.qb)=0
.ic v(xcol.xcell6.q)={vdd}  v(xcol.xcell6.qb)=0  v(xcol.xcell7.q)={vdd}  v(xcol.xcell7.qb)=0
.ic v(xcol.xcell8.q)={vdd}  v(xcol.xcell8.qb)=0  v(xcol.xcell9.q)={vdd}  v(xcol.xcell9.qb)=0
.ic v(xcol.xcell10.q)={vdd} v(xcol.xcell10.qb)=0 v(xcol.xcell11.q)={vdd} v(xcol.xcell11.qb)=0
.ic v(xcol.xcell12.q)={vdd} v(xcol.xcell12.qb)=0 v(xcol.xcell13.q)={vdd} v(xcol.xcell13.qb)=0
.ic v(xcol.xcell14.q)={vdd} v(xcol.xcell14.qb)=0

* ----------------------------------------------------------------------------
*  Measurement
* ----------------------------------------------------------------------------

* The differential is read at the mux end 0.3 ns after the wordline is half
* way up, before the read cell has pulled BL near ground at any corner. Each
* measurement is checked, since a failed one keeps no value.
.save v(vdd) v(wl15) v(xcol.bl_0) v(xcol.blb_0)

.control
set num_threads=1
tran 5p 1.2n
let half = v(vdd)[0] / 2
meas tran wl_half when v(wl15)=$&half rise=1
if wl_half > 0
  let sample = wl_half + 0.3e-9
  meas tran bl_at find v(xcol.bl_0) at=$&sample
  meas tran blb_at find v(xcol.blb_0) at=$&sample
  let bitline = 1e3 * (blb_at - bl_at)
  let droop = 1e3 * (v(vdd)[0] - blb_at)
  echo "bitline_mv = $&bitline"
  echo "blb_droop_mv = $&droop"
else
  echo "the wordline never rose"
end
.endc

.end
