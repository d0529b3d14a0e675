Grolen model bench: replica-timed read of the extracted column
* ============================================================================
*  read.sp  Replica path and extracted column, one read
* ============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/bitcell.spice
.include $ROOT/cells/replica_cell.spice
.include $ROOT/cells/precharge.spice
.include $ROOT/cells/column_mux.spice
.include $ROOT/cells/sense_amp.spice
.include $ROOT/cells/replica.spice
.include $ROOT/cells/control.spice
.include $ROOT/cells/row_decoder.spice
.include $ROOT/cells/wordline_driver.spice
.include $ROOT/cells/array.spice

VDD      vdd      0  {vdd}
VDDX     vddx     0  {vdd}

* ----------------------------------------------------------------------------
*  Inputs
* ----------------------------------------------------------------------------
* One read of the even column at 0.2 ns. The registered inputs are static
* through a read, so tie cells stand in for the input registers.
VCLK     clk_in   0  PWL(0 0 0.2n 0 0.3n {vdd})
Xclk     clk      clk_in  vddx 0 sg13g2_buf_2
Xen      en       vddx    vddx 0 sg13g2_buf_1
Xlow     low      vddx 0  sg13g2_tielo
Xhigh    high     vddx 0  sg13g2_tiehi

* ----------------------------------------------------------------------------
*  Control, replica path and loads
* ----------------------------------------------------------------------------
Xcontrol clk en low low high low rdone pre_n wlen sae kill_b wen rsel0_n rsel1_n wsel0 wsel1 vdd 0 control
Xdecoder vdd 0 vdd 0 vdd 0 vdd 0 wlen rwlb
+ wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 vdd 0 row_decoder
Xdriver  rwlb kill_b rwl vdd 0 wordline_driver
XCkill   kill_b 0 cparasitic c=60f
Xrow     rwl rwl_far vdd 0 replica_row
Xrcolumn rwl_far pre_n rbl vdd 0 replica_column
Xreplica rbl rdone vdd 0 replica

* estimated loads of the array nets, as in the control bench
XCpre    pre_n    0  cparasitic c=60f
XCsae    sae      0  cparasitic c=40f
XCwen    wen      0  cparasitic c=30f
XCrs0    rsel0_n  0  cparasitic c=30f
XCrs1    rsel1_n  0  cparasitic c=30f
XCws0    wsel0    0  cparasitic c=30f
XCws1    wsel1    0  cparasitic c=30f

* ----------------------------------------------------------------------------
*  Extracted column on the far end of the wordline
* ----------------------------------------------------------------------------
* Row 15 holds 0 on BL and the other rows hold 1. The partner bitlines hang
* on a precharge pair of kit devices.
Xcol     0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl_far pre_n blp blbp
+        rsel0_n rsel1_n wsel0 wsel1 vdd vdd sae so sob vdd 0 column
XMPP     blp      pre_n vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XMPPB    blbp     pre_n vdd vdd sg13_lv_pmos w=0.30u l=0.13u
Xso      so_load  so   vdd 0 sg13g2_inv_1
Xsob     sob_load sob  vdd 0 sg13g2_inv_1

.ic v(xcontrol.start_set)=0 v(xcontrol.start_b)={vdd} v(xcontrol.stop)=0 v(xcontrol.stop_b)={vdd}
$CELL_STATES

.save v(vdd) v(rwl_far) v(sae) v(rsel0_n) v(xcol.bl_0) v(xcol.blb_0) v(xcol.sbl) v(xcol.sblb)

* ----------------------------------------------------------------------------
*  Window and differentials at SAE
* ----------------------------------------------------------------------------
* The mux is taken as closed once its read select has risen by a tenth of
* VDD, since the select's rising edge then couples into both inputs and the
* low input stops following its bitline (about 20 ps before SAE at tt).
.control
option klu
stop when v(sae) > $SAE_STOP
tran 5p 6n
rusage traniter tranpoints
let half = v(vdd)[0] / 2
let closing = v(vdd)[0] / 10
meas tran wordline_s when v(rwl_far)=$&half rise=1
meas tran enable_s when v(sae)=$&half rise=1
meas tran close_s when v(rsel0_n)=$&closing rise=1
meas tran bl_v find v(xcol.bl_0) at=enable_s
meas tran blb_v find v(xcol.blb_0) at=enable_s
meas tran sbl_v find v(xcol.sbl) at=enable_s
meas tran sblb_v find v(xcol.sblb) at=enable_s
.endc

.end
