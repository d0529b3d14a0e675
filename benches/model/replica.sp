Grolen model bench: sense gate trip level and fixed delay
* ============================================================================
*  replica.sp  Replica bitline into the sense gate and SAE load
* ============================================================================

.include $SIGNOFF_HEADER
.include $ROOT/cells/replica_cell.spice
.include $ROOT/cells/precharge.spice
.include $ROOT/cells/sense_amp.spice
.include $ROOT/cells/replica.spice
.include $ROOT/cells/wordline_driver.spice
.include $ROOT/cells/array.spice

VDD      vdd      0  {vdd}
VDDX     vddx     0  {vdd}

* ----------------------------------------------------------------------------
*  Inputs
* ----------------------------------------------------------------------------
* Precharge released at 0.2 ns, replica wordlines opened at 0.3 ns, both
* through bench buffers into the macro's wordline drivers. The gate is
* armed throughout.
VPRE     pre_in   0  PWL(0 0 0.2n 0 0.25n {vdd})
VWLB     wlb_in   0  PWL(0 {vdd} 0.3n {vdd} 0.35n 0)
Xpre     pre_n    pre_in  vddx 0 sg13g2_buf_4
Xwlb     wlb      wlb_in  vddx 0 sg13g2_buf_4
Xlow     low      vddx 0  sg13g2_tielo
Xhigh    high     vddx 0  sg13g2_tiehi

* ----------------------------------------------------------------------------
*  One copy: replica column, sense gate and eight amplifier tails
* ----------------------------------------------------------------------------
* SAE carries the macro's wire estimate and the SAE wiring of eight drawn
* columns from the current extraction.
.subckt fixed WLB WLB2 PRE_N ARM_B KILL_B VDD
Xwl      WLB  KILL_B rwl  VDD 0 wordline_driver
Xwl2     WLB2 KILL_B rwl2 VDD 0 wordline_driver
Xrow     rwl rwl_far VDD 0 replica_row
Xcolumn  rwl_far rwl2 PRE_N rbl VDD 0 replica_column
Xgate    rbl ARM_B sae rdone VDD 0 replica
Xsa0     VDD VDD sae so0 sob0 VDD 0 sense_amp
Xsa1     VDD VDD sae so1 sob1 VDD 0 sense_amp
Xsa2     VDD VDD sae so2 sob2 VDD 0 sense_amp
Xsa3     VDD VDD sae so3 sob3 VDD 0 sense_amp
Xsa4     VDD VDD sae so4 sob4 VDD 0 sense_amp
Xsa5     VDD VDD sae so5 sob5 VDD 0 sense_amp
Xsa6     VDD VDD sae so6 sob6 VDD 0 sense_amp
Xsa7     VDD VDD sae so7 sob7 VDD 0 sense_amp
XCsae    sae      0  cparasitic c=7.2f
XCbits   sae      0  cparasitic c=$SAE_WIRE_ALL
XCarm    ARM_B    0  cparasitic c=3.6f

* the control's kill input on SAE (XMsense_ns and XMsense_ps of control.spice)
XMkill_n kill_b_load sae 0   0   sg13_lv_nmos w=4.00u l=0.13u
XMkill_p kill_b_load sae VDD VDD sg13_lv_pmos w=2.00u l=0.13u
.ends fixed

* normal mode (second wordline held off) and margin mode
Xnormal  wlb high pre_n low high vdd fixed
Xmargin  wlb wlb  pre_n low high vdd fixed

* DC copy of the gate for its trip level
VTRIP    rbl_dc   0  {vdd}
Xtrip    rbl_dc low sae_dc rdone_dc vdd 0 replica

.save v(vdd) v(sae_dc) v(xnormal.rwl_far) v(xnormal.rbl) v(xnormal.sae)
+ v(xmargin.rwl_far) v(xmargin.xcolumn.$MARGIN_END) v(xmargin.rbl) v(xmargin.sae)

* ----------------------------------------------------------------------------
*  Trip level, pull time and fixed delay
* ----------------------------------------------------------------------------
* The trip level is the replica bitline level at which the loaded gate's
* static output crosses VDD/2.
.control
option klu
let half = @vdd[dc] / 2
let top = @vdd[dc]
dc vtrip 0 $&top 1m
meas dc trip_v when v(sae_dc)=$&half fall=1
set trip = $&trip_v
stop when v(xnormal.sae) > $SAE_STOP
tran 5p 3n
rusage traniter tranpoints
let lower = 0.1 * @vdd[dc]
let upper = 0.9 * @vdd[dc]
meas tran normal_wordline_s when v(xnormal.rwl_far)=$&half rise=1
meas tran normal_low_s when v(xnormal.rwl_far)=$&lower rise=1
meas tran normal_high_s when v(xnormal.rwl_far)=$&upper rise=1
meas tran normal_trip_s when v(xnormal.rbl)=$trip fall=1
meas tran normal_enable_s when v(xnormal.sae)=$&half rise=1
meas tran margin_wordline_s when v(xmargin.rwl_far)=$&half rise=1
meas tran second_wordline_s when v(xmargin.xcolumn.$MARGIN_END)=$&half rise=1
meas tran second_low_s when v(xmargin.xcolumn.$MARGIN_END)=$&lower rise=1
meas tran second_high_s when v(xmargin.xcolumn.$MARGIN_END)=$&upper rise=1
meas tran margin_trip_s when v(xmargin.rbl)=$trip fall=1
meas tran margin_enable_s when v(xmargin.sae)=$&half rise=1
set wr_singlescale
set wr_vecnames
wrdata edges.txt v(xnormal.rwl_far) v(xmargin.xcolumn.$MARGIN_END)
.endc

.end
