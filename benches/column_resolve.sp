Grolen drawn column sense amplifier resolve time
* ============================================================================
*  column_resolve.sp  Extracted amplifier resolve time, 100 mV in
* ============================================================================

.param swing = 0.1

* ----------------------------------------------------------------------------
*  Supplies
* ----------------------------------------------------------------------------

VDD      vdd      0  {vdd}
VDDX     vddx     0  {vdd}

* ----------------------------------------------------------------------------
*  Bitline sources
* ----------------------------------------------------------------------------

* A read of 1 (BLB falls) and then a read of 0 (BL falls), one strobe each,
* through the odd side of the mux from a source of 2 kOhm with the wire of
* a partner bitline. The column's own bitlines are held by their precharge.
VBL      bl_src   0  PWL(0 {vdd} 1.5n {vdd} 1.6n {vdd - swing})
VBLB     blb_src  0  PWL(0 {vdd} 50p {vdd} 150p {vdd - swing} 1.5n {vdd - swing} 1.6n {vdd})
RBL      bl_src   blp     2k
RBLB     blb_src  blbp    2k
XCblp    blp      0  cparasitic c=14f
XCblbp   blbp     0  cparasitic c=14f

* ----------------------------------------------------------------------------
*  Column and output loads
* ----------------------------------------------------------------------------

* Each output carries the output latch's two gates and the resolved NOR's
* gate, as two kit inverters, and 5 fF of wire to them.
Xcol     0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 blp blbp
+        vdd rsel1_n 0 0 vdd vdd sae so sob vdd 0 column
Xso_a    so_load_a  so   vdd 0 sg13g2_inv_2
Xso_b    so_load_b  so   vdd 0 sg13g2_inv_1
Xsob_a   sob_load_a sob  vdd 0 sg13g2_inv_2
Xsob_b   sob_load_b sob  vdd 0 sg13g2_inv_1
XCso     so       0  cparasitic c=5f
XCsob    sob      0  cparasitic c=5f

* ----------------------------------------------------------------------------
*  Strobe and read select
* ----------------------------------------------------------------------------

VSTROBE  strobe   0  PWL(0 0 0.5n 0 0.6n {vdd} 1.1n {vdd} 1.2n 0 2.0n 0 2.1n {vdd} 2.6n {vdd} 2.7n 0)
Xsae     sae      strobe vddx 0 sg13g2_buf_4
XCsae    sae      0  cparasitic c=20f

* The resolved NOR and select driver of the control, as in sense_resolve.
XMresn_a res_b    so       0        0    sg13_lv_nmos w=1.00u l=0.13u
XMresn_b res_b    sob      0        0    sg13_lv_nmos w=1.00u l=0.13u
XMresp_a res_b    so       res_x    vdd  sg13_lv_pmos w=1.00u l=0.13u
XMresp_b res_x    sob      vdd      vdd  sg13_lv_pmos w=1.00u l=0.13u
XMrsn_a  rsel1_n  vdd      rsel_x   0    sg13_lv_nmos w=2.00u l=0.13u
XMrsn_b  rsel_x   res_b    0        0    sg13_lv_nmos w=2.00u l=0.13u
XMrsp_a  rsel1_n  res_b    rsel_y   vdd  sg13_lv_pmos w=3.00u l=0.13u
XMrsp_b  rsel_y   0        vdd      vdd  sg13_lv_pmos w=8.00u l=0.13u
XCrsel   rsel1_n  0  cparasitic c=25f

.save v(so) v(sob) v(sae) v(vdd)

.nodeset v(xcol.xcell0_q)=0 v(xcol.xcell0_qb)={vdd} v(xcol.xcell1_q)={vdd} v(xcol.xcell1_qb)=0
.nodeset v(xcol.xcell2_q)=0 v(xcol.xcell2_qb)={vdd} v(xcol.xcell3_q)={vdd} v(xcol.xcell3_qb)=0
.nodeset v(xcol.xcell4_q)=0 v(xcol.xcell4_qb)={vdd} v(xcol.xcell5_q)={vdd} v(xcol.xcell5_qb)=0
.nodeset v(xcol.xcell6_q)=0 v(xcol.xcell6_qb)={vdd} v(xcol.xcell7_q)={vdd} v(xcol.xcell7_qb)=0
.nodeset v(xcol.xcell8_q)=0 v(xcol.xcell8_qb)={vdd} v(xcol.xcell9_q)={vdd} v(xcol.xcell9_qb)=0
.nodeset v(xcol.xcell10_q)=0 v(xcol.xcell10_qb)={vdd} v(xcol.xcell11_q)={vdd} v(xcol.xcell11_qb)=0
.nodeset v(xcol.xcell12_q)=0 v(xcol.xcell12_qb)={vdd} v(xcol.xcell13_q)={vdd} v(xcol.xcell13_qb)=0
.nodeset v(xcol.xcell14_q)=0 v(xcol.xcell14_qb)={vdd} v(xcol.xcell15_q)={vdd} v(xcol.xcell15_qb)=0

* ----------------------------------------------------------------------------
*  Measurements
* ----------------------------------------------------------------------------

* Each measurement is checked, since a failed one keeps its old value.
.control
set num_threads=1
tran 5p 3n
let half = v(vdd)[0] / 2
meas tran t_one   trig v(sae) val=$&half rise=1 targ v(so)  val=$&half rise=1
meas tran t_zero  trig v(sae) val=$&half rise=2 targ v(sob) val=$&half rise=1
meas tran sob_one max v(sob) from=0.5n to=1.5n
meas tran so_zero max v(so)  from=2.0n to=3.0n
if t_one > 0
  if t_zero > 0
    let resolve_ps    = max(t_one, t_zero) * 1e12
    let wrong_side_mv = max(sob_one, so_zero) * 1e3
    echo "resolve_ps = $&resolve_ps"
    echo "wrong_side_mv = $&wrong_side_mv"
  end
end
.endc

.end
