Grolen model bench: replica-timed read of the extracted column
* ============================================================================
*  read.sp  Column read timed by its own replica and sense gate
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
.include $ROOT/cells/output_latch.spice
.include $ROOT/cells/array.spice

VDD      vdd      0  {vdd}
VDDX     vddx     0  {vdd}

* ----------------------------------------------------------------------------
*  Inputs
* ----------------------------------------------------------------------------
* One normal-mode read of row 15, even column, at 0.2 ns. The registered
* inputs are static through a read, so tie cells stand in for the input
* registers and the MARGIN pin.
VCLK     clk_in   0  PWL(0 0 0.2n 0 0.3n {vdd})
Xclk     clk      clk_in  vddx 0 sg13g2_buf_2
Xen      en       vddx    vddx 0 sg13g2_buf_1
Xlow     low      vddx 0  sg13g2_tielo
Xhigh    high     vddx 0  sg13g2_tiehi

* ----------------------------------------------------------------------------
*  Control, decoder and wordline drivers
* ----------------------------------------------------------------------------
Xcontrol clk en low low high rdone sae so sob pre_n wlen arm_b kill_b wen rsel0_n rsel1_n wsel0 wsel1 vdd 0 control
Xdecoder vdd 0 vdd 0 vdd 0 vdd 0 wlen rwlb
+ wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 low rwlb2 vdd 0 row_decoder
Xwl15    wlb15 kill_b wl15  vdd 0 wordline_driver
Xwl_rep  rwlb  kill_b rwl   vdd 0 wordline_driver
Xwl_rep2 rwlb2 kill_b rwl2  vdd 0 wordline_driver

* ----------------------------------------------------------------------------
*  Replica path
* ----------------------------------------------------------------------------
Xrow     rwl rwl_far vdd 0 replica_row
Xrcolumn rwl_far rwl2 pre_n rbl vdd 0 replica_column
Xreplica rbl arm_b sae rdone vdd 0 replica

* ----------------------------------------------------------------------------
*  Extracted column at the far end of row 15
* ----------------------------------------------------------------------------
* The addressed wordline runs through the same 16-pitch wire and cell load
* as the replica wordline. Row 15 holds 0 on BL and the other rows hold 1,
* and the partner bitlines hang on their precharge.
Xrow15   wl15 wl_far vdd 0 replica_row
Xcol     0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl_far pre_n blp blbp
+        rsel0_n rsel1_n wsel0 wsel1 vdd vdd sae so sob vdd 0 column
Xpartner blp blbp pre_n vdd precharge
Xlatch   so sob q vdd 0 output_latch

* ----------------------------------------------------------------------------
*  Loads of the other bits
* ----------------------------------------------------------------------------
* SAE, PRE_N and the wordline are on the timed path, so they carry the
* macro's own cells: seven more amplifier tails and fourteen more precharge
* cells, on precharged inputs, with the macro's wire estimates and the
* wiring of the seven other drawn columns from the current extraction.
Xsa1     vdd vdd sae so1 sob1 vdd 0 sense_amp
Xsa2     vdd vdd sae so2 sob2 vdd 0 sense_amp
Xsa3     vdd vdd sae so3 sob3 vdd 0 sense_amp
Xsa4     vdd vdd sae so4 sob4 vdd 0 sense_amp
Xsa5     vdd vdd sae so5 sob5 vdd 0 sense_amp
Xsa6     vdd vdd sae so6 sob6 vdd 0 sense_amp
Xsa7     vdd vdd sae so7 sob7 vdd 0 sense_amp
Xpre1    vdd vdd pre_n vdd precharge
Xpre2    vdd vdd pre_n vdd precharge
Xpre3    vdd vdd pre_n vdd precharge
Xpre4    vdd vdd pre_n vdd precharge
Xpre5    vdd vdd pre_n vdd precharge
Xpre6    vdd vdd pre_n vdd precharge
Xpre7    vdd vdd pre_n vdd precharge
Xpre8    vdd vdd pre_n vdd precharge
Xpre9    vdd vdd pre_n vdd precharge
Xpre10   vdd vdd pre_n vdd precharge
Xpre11   vdd vdd pre_n vdd precharge
Xpre12   vdd vdd pre_n vdd precharge
Xpre13   vdd vdd pre_n vdd precharge
Xpre14   vdd vdd pre_n vdd precharge
XCsae    sae      0  cparasitic c=7.2f
XCarm    arm_b    0  cparasitic c=3.6f
XCpre    pre_n    0  cparasitic c=7.2f
XCsaeb   sae      0  cparasitic c=$SAE_WIRE
XCpreb   pre_n    0  cparasitic c=$PRE_WIRE
XCwlb    wl_far   0  cparasitic c=$WORDLINE_WIRE

* The selects, the write enable and the kill move only after SAE or in a
* write, so they carry the estimates of the control bench.
XCkill   kill_b   0  cparasitic c=60f
XCwen    wen      0  cparasitic c=30f
XCrs0    rsel0_n  0  cparasitic c=30f
XCrs1    rsel1_n  0  cparasitic c=30f
XCws0    wsel0    0  cparasitic c=30f
XCws1    wsel1    0  cparasitic c=30f

.ic v(xcontrol.start_set)=0 v(xcontrol.start_b)={vdd} v(xcontrol.stop)=0 v(xcontrol.stop_b)={vdd}
$CELL_STATES

.save v(vdd) v(pre_n) v(rwl_far) v(wl_far) v(rbl) v(sae) v(rsel0_n)
+ v(xcol.bl_0) v(xcol.blb_0) v(xcol.sbl) v(xcol.sblb)

* ----------------------------------------------------------------------------
*  Moments and levels
* ----------------------------------------------------------------------------
* Precharge counts as released once PRE_N is within 1% of the rail, so its
* gate kick on the bitlines is over. The read mux must stay open up to SAE.
.control
option klu
stop when v(sae) > $SAE_STOP
tran 5p 6n
rusage traniter tranpoints
let half = v(vdd)[0] / 2
let released = 0.99 * v(vdd)[0]
let trip = $TRIP_LEVEL
meas tran release_s when v(pre_n)=$&released rise=1
meas tran replica_s when v(rwl_far)=$&half rise=1
meas tran wordline_s when v(wl_far)=$&half rise=1
meas tran trip_s when v(rbl)=$&trip fall=1
meas tran enable_s when v(sae)=$&half rise=1
meas tran select_v max v(rsel0_n) from=$&release_s to=$&enable_s
meas tran bl_release_v find v(xcol.bl_0) at=$&release_s
meas tran blb_release_v find v(xcol.blb_0) at=$&release_s
meas tran rbl_release_v find v(rbl) at=$&release_s
meas tran bl_v find v(xcol.bl_0) at=$&enable_s
meas tran blb_v find v(xcol.blb_0) at=$&enable_s
meas tran sbl_v find v(xcol.sbl) at=$&enable_s
meas tran sblb_v find v(xcol.sblb) at=$&enable_s
.endc

.end
