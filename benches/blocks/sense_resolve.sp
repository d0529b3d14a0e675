Grolen sense amplifier resolve time
* ============================================================================
*  sense_resolve.sp  sense amplifier resolve time, 100 mV in
* ============================================================================

.include cells/array.spice

.param swing = 0.1

* ----------------------------------------------------------------------------
*  Supplies
* ----------------------------------------------------------------------------

VDD      vdd      0  {vdd}
VDDX     vddx     0  {vdd}

* ----------------------------------------------------------------------------
*  Bitline sources
* ----------------------------------------------------------------------------

* A read of 1 (BLB falls) and then a read of 0 (BL falls), one strobe each.
VBL      bl_src   0  PWL(0 {vdd} 1.5n {vdd} 1.6n {vdd - swing})
VBLB     blb_src  0  PWL(0 {vdd} 50p {vdd} 150p {vdd - swing} 1.5n {vdd - swing} 1.6n {vdd})
RBL      bl_src   bl_16   2k
RBLB     blb_src  blb_16  2k

* ----------------------------------------------------------------------------
*  Column: bitline wire, cells, precharge
* ----------------------------------------------------------------------------

* 16 cells with their wordlines grounded, on the bitline wire of array.spice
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

VSTROBE  strobe   0  PWL(0 0 0.5n 0 0.6n {vdd} 1.1n {vdd} 1.2n 0 2.0n 0 2.1n {vdd} 2.6n {vdd} 2.7n 0)
Xsae     sae      strobe vddx 0 sg13g2_buf_4
XCsae    sae      0  cparasitic c=20f

* ----------------------------------------------------------------------------
*  Read select, closed from the amplifier outputs
* ----------------------------------------------------------------------------

* The resolved NOR and the RSEL0_N driver of the control, with its sizes, as
* in a read of bit 0: the mux closes once SO or SOB passes a gate threshold.
* The other 15 read pass gates on RSEL0_N and its wire are a capacitor.
XMresn_a res_b    so       0        0    sg13_lv_nmos w=1.00u l=0.13u
XMresn_b res_b    sob      0        0    sg13_lv_nmos w=1.00u l=0.13u
XMresp_a res_b    so       res_x    vdd  sg13_lv_pmos w=1.00u l=0.13u
XMresp_b res_x    sob      vdd      vdd  sg13_lv_pmos w=1.00u l=0.13u
XMrsn_a  rsel0_n  vdd      rsel_x   0    sg13_lv_nmos w=2.00u l=0.13u
XMrsn_b  rsel_x   res_b    0        0    sg13_lv_nmos w=2.00u l=0.13u
XMrsp_a  rsel0_n  res_b    rsel_y   vdd  sg13_lv_pmos w=3.00u l=0.13u
XMrsp_b  rsel_y   0        vdd      vdd  sg13_lv_pmos w=8.00u l=0.13u
XCrsel   rsel0_n  0  cparasitic c=25f

.save v(so) v(sob) v(sae) v(vdd) v(rsel0_n) v(sbl) v(sblb)

* ----------------------------------------------------------------------------
*  Measurements
* ----------------------------------------------------------------------------

.control
set num_threads=1
tran 5p 3n
let half = v(vdd)[0] / 2
meas tran t_one   trig v(sae) val=$&half rise=1 targ v(so)  val=$&half rise=1
meas tran t_zero  trig v(sae) val=$&half rise=2 targ v(sob) val=$&half rise=1
meas tran sob_one max v(sob) from=0.5n to=1.5n
meas tran so_zero max v(so)  from=2.0n to=3.0n
let resolve_one_ps  = t_one * 1e12
let resolve_zero_ps = t_zero * 1e12
let wrong_side_mv   = max(sob_one, so_zero) * 1e3
echo "resolve_one_ps = $&resolve_one_ps"
echo "resolve_zero_ps = $&resolve_zero_ps"
echo "wrong_side_mv = $&wrong_side_mv"
.endc

.end
