Grolen write time on the drawn column
* ============================================================================
*  write_time.sp  cell flip time against the write extension
* ============================================================================

.include cells/column.spice
.include cells/array.spice

.option num_threads=1

.param margin = 0

VDD      vdd      0  {vdd}
VDDX     vddx     0  {vdd}

* ----------------------------------------------------------------------------
*  Inputs
* ----------------------------------------------------------------------------
* Writes at 2 and 12 ns into row 15 of the even (drawn) column: 1, then 0.
* Inputs change 0.3 ns after the falling clock edge.
VCLK     clk_in   0  PWL(0 0 2n 0 2.1n {vdd} 3.5n {vdd} 3.6n 0 12n 0 12.1n {vdd} 13.5n {vdd} 13.6n 0)
VEN      en_in    0  {vdd}
VWE      we_in    0  {vdd}
VA0      a0_in    0  0
VD       d_in     0  PWL(0 {vdd} 3.8n {vdd} 3.9n 0)
VMARGIN  margin_in 0 {margin * vdd}

Xclk     clk        clk_in    vddx 0 sg13g2_buf_2
Xen      en         en_in     vddx 0 sg13g2_buf_1
Xwe      we         we_in     vddx 0 sg13g2_buf_1
Xa0      a0         a0_in     vddx 0 sg13g2_buf_1
Xd       d          d_in      vddx 0 sg13g2_buf_1
Xmargin  margin_pin margin_in vddx 0 sg13g2_buf_1

* input registers on the same CLK, row address fixed at row 15
Xwe_reg  we  clk we_r we_n  vdd 0 input_register
Xa0_reg  a0  clk a0_r a0_rn vdd 0 input_register
Xd_reg   d   clk d_r  d_n   vdd 0 input_register

* ----------------------------------------------------------------------------
*  Control, replica path and loads
* ----------------------------------------------------------------------------
Xcontrol clk en we_r a0_r a0_rn rdone sae so sob pre_n wlen arm_b kill_b wen rsel0_n rsel1_n wsel0 wsel1 vdd 0 control
Xdecoder vdd 0 vdd 0 vdd 0 vdd 0 wlen rwlb
+ wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 margin_pin rwlb2 vdd 0 row_decoder
Xdriver  rwlb kill_b rwl vdd 0 wordline_driver
Xdriver2 rwlb2 kill_b rwl2 vdd 0 wordline_driver
XCkill   kill_b 0 cparasitic c=60f
Xrow     rwl rwl_far vdd 0 replica_row
Xcolumn  rwl_far rwl2 pre_n rbl vdd 0 replica_column
Xreplica rbl arm_b sae rdone vdd 0 replica

* estimated loads of the array nets: cells, drivers and wire
XCpre    pre_n    0  cparasitic c=60f
XCsae    sae      0  cparasitic c=60f
XCwen    wen      0  cparasitic c=30f
XCrs0    rsel0_n  0  cparasitic c=30f
XCrs1    rsel1_n  0  cparasitic c=30f
XCws0    wsel0    0  cparasitic c=30f
XCws1    wsel1    0  cparasitic c=30f

* ----------------------------------------------------------------------------
*  Row 15
* ----------------------------------------------------------------------------
* The drawn column takes the far end of the wordline, one pitch beyond
* bit 7's place in the array, and its partner the pitch before.
Xwordline wlb15 kill_b wl_0 vdd 0 wordline_driver

* wire at the drawn pitch with the extracted capacitance, as in array.spice
XRwl0    wl_0     wl_1     Rparasitic r=1.8
XCwl0    wl_1     0        cparasitic c=0.41f
XRwl1    wl_1     wl_2     Rparasitic r=1.8
XCwl1    wl_2     0        cparasitic c=0.41f
XRwl2    wl_2     wl_3     Rparasitic r=1.8
XCwl2    wl_3     0        cparasitic c=0.41f
XRwl3    wl_3     wl_4     Rparasitic r=1.8
XCwl3    wl_4     0        cparasitic c=0.41f
XRwl4    wl_4     wl_5     Rparasitic r=1.8
XCwl4    wl_5     0        cparasitic c=0.41f
XRwl5    wl_5     wl_6     Rparasitic r=1.8
XCwl5    wl_6     0        cparasitic c=0.41f
XRwl6    wl_6     wl_7     Rparasitic r=1.8
XCwl6    wl_7     0        cparasitic c=0.41f
XRwl7    wl_7     wl_8     Rparasitic r=1.8
XCwl7    wl_8     0        cparasitic c=0.41f
XRwl8    wl_8     wl_9     Rparasitic r=1.8
XCwl8    wl_9     0        cparasitic c=0.41f
XRwl9    wl_9     wl_10    Rparasitic r=1.8
XCwl9    wl_10    0        cparasitic c=0.41f
XRwl10   wl_10    wl_11    Rparasitic r=1.8
XCwl10   wl_11    0        cparasitic c=0.41f
XRwl11   wl_11    wl_12    Rparasitic r=1.8
XCwl11   wl_12    0        cparasitic c=0.41f
XRwl12   wl_12    wl_13    Rparasitic r=1.8
XCwl12   wl_13    0        cparasitic c=0.41f
XRwl13   wl_13    wl_14    Rparasitic r=1.8
XCwl13   wl_14    0        cparasitic c=0.41f
XRwl14   wl_14    wl_15    Rparasitic r=1.8
XCwl14   wl_15    0        cparasitic c=0.41f
XRwl15   wl_15    wl_far   Rparasitic r=1.8
XCwl15   wl_far   0        cparasitic c=0.41f

* cells of the other 14 columns, bitlines held by their precharge
Xrow1    vdd vdd wl_1  vdd 0 bitcell
Xrow2    vdd vdd wl_2  vdd 0 bitcell
Xrow3    vdd vdd wl_3  vdd 0 bitcell
Xrow4    vdd vdd wl_4  vdd 0 bitcell
Xrow5    vdd vdd wl_5  vdd 0 bitcell
Xrow6    vdd vdd wl_6  vdd 0 bitcell
Xrow7    vdd vdd wl_7  vdd 0 bitcell
Xrow8    vdd vdd wl_8  vdd 0 bitcell
Xrow9    vdd vdd wl_9  vdd 0 bitcell
Xrow10   vdd vdd wl_10 vdd 0 bitcell
Xrow11   vdd vdd wl_11 vdd 0 bitcell
Xrow12   vdd vdd wl_12 vdd 0 bitcell
Xrow13   vdd vdd wl_13 vdd 0 bitcell
Xrow14   vdd vdd wl_14 vdd 0 bitcell

* ----------------------------------------------------------------------------
*  Drawn column, its partner and the write driver
* ----------------------------------------------------------------------------
Xbit     0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl_far
+ pre_n blp blbp rsel0_n rsel1_n wsel0 wsel1 wd wdb sae so sob vdd 0 column
Xpartner 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl_15 pre_n blp blbp vdd 0 partner
Xwrite   d_r wen wd wdb vdd 0 write_driver

* ----------------------------------------------------------------------------
*  Initial state
* ----------------------------------------------------------------------------
* Every cell of both columns holds 0, so the 15 unselected cells of the
* drawn column oppose the first write on BLB through their off access devices.
.ic v(xcontrol.start_set)=0 v(xcontrol.start_b)={vdd} v(xcontrol.stop)=0 v(xcontrol.stop_b)={vdd}
.ic v(xwe_reg.s1)={vdd} v(xwe_reg.s2)=0 v(xa0_reg.s1)={vdd} v(xa0_reg.s2)=0 v(xd_reg.s1)={vdd} v(xd_reg.s2)=0
.ic v(xbit.xcell0_q)=0  v(xbit.xcell0_qb)={vdd}  v(xbit.xcell1_q)=0  v(xbit.xcell1_qb)={vdd}
.ic v(xbit.xcell2_q)=0  v(xbit.xcell2_qb)={vdd}  v(xbit.xcell3_q)=0  v(xbit.xcell3_qb)={vdd}
.ic v(xbit.xcell4_q)=0  v(xbit.xcell4_qb)={vdd}  v(xbit.xcell5_q)=0  v(xbit.xcell5_qb)={vdd}
.ic v(xbit.xcell6_q)=0  v(xbit.xcell6_qb)={vdd}  v(xbit.xcell7_q)=0  v(xbit.xcell7_qb)={vdd}
.ic v(xbit.xcell8_q)=0  v(xbit.xcell8_qb)={vdd}  v(xbit.xcell9_q)=0  v(xbit.xcell9_qb)={vdd}
.ic v(xbit.xcell10_q)=0 v(xbit.xcell10_qb)={vdd} v(xbit.xcell11_q)=0 v(xbit.xcell11_qb)={vdd}
.ic v(xbit.xcell12_q)=0 v(xbit.xcell12_qb)={vdd} v(xbit.xcell13_q)=0 v(xbit.xcell13_qb)={vdd}
.ic v(xbit.xcell14_q)=0 v(xbit.xcell14_qb)={vdd} v(xbit.xcell15_q)=0 v(xbit.xcell15_qb)={vdd}
.ic v(xpartner.xstack.xcell0.q)=0  v(xpartner.xstack.xcell0.qb)={vdd}
.ic v(xpartner.xstack.xcell1.q)=0  v(xpartner.xstack.xcell1.qb)={vdd}
.ic v(xpartner.xstack.xcell2.q)=0  v(xpartner.xstack.xcell2.qb)={vdd}
.ic v(xpartner.xstack.xcell3.q)=0  v(xpartner.xstack.xcell3.qb)={vdd}
.ic v(xpartner.xstack.xcell4.q)=0  v(xpartner.xstack.xcell4.qb)={vdd}
.ic v(xpartner.xstack.xcell5.q)=0  v(xpartner.xstack.xcell5.qb)={vdd}
.ic v(xpartner.xstack.xcell6.q)=0  v(xpartner.xstack.xcell6.qb)={vdd}
.ic v(xpartner.xstack.xcell7.q)=0  v(xpartner.xstack.xcell7.qb)={vdd}
.ic v(xpartner.xstack.xcell8.q)=0  v(xpartner.xstack.xcell8.qb)={vdd}
.ic v(xpartner.xstack.xcell9.q)=0  v(xpartner.xstack.xcell9.qb)={vdd}
.ic v(xpartner.xstack.xcell10.q)=0 v(xpartner.xstack.xcell10.qb)={vdd}
.ic v(xpartner.xstack.xcell11.q)=0 v(xpartner.xstack.xcell11.qb)={vdd}
.ic v(xpartner.xstack.xcell12.q)=0 v(xpartner.xstack.xcell12.qb)={vdd}
.ic v(xpartner.xstack.xcell13.q)=0 v(xpartner.xstack.xcell13.qb)={vdd}
.ic v(xpartner.xstack.xcell14.q)=0 v(xpartner.xstack.xcell14.qb)={vdd}
.ic v(xpartner.xstack.xcell15.q)=0 v(xpartner.xstack.xcell15.qb)={vdd}

.save v(clk) v(wlen) v(wl_far) v(rdone) v(pre_n) v(wen) v(vdd)
+ v(xbit.xcell15_q) v(xbit.xcell15_qb) v(xbit.bl_0) v(xbit.blb_0)

* ----------------------------------------------------------------------------
*  Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1
option klu
tran 10p 20n
rusage traniter tranpoints
let half = v(vdd)[0] / 2
let low = 0.1 * v(vdd)[0]
let restored = v(vdd)[0] - 0.05

* write 1, BLB pulled low
meas tran wl_open1    when v(wl_far)=$&half rise=1
meas tran flip1       when v(xbit.xcell15_q)=v(xbit.xcell15_qb) rise=1
meas tran trip1       when v(rdone)=$&half rise=1
meas tran wl_shut1    when v(wl_far)=$&half fall=1
meas tran wen1        when v(wen)=$&half rise=1
meas tran pull1       when v(xbit.blb_0)=$&low fall=1
meas tran wen_off1    when v(wen)=$&half fall=1
meas tran pre1        when v(pre_n)=$&half fall=1
meas tran restore1    when v(xbit.blb_0)=$&restored rise=1 td=$&pre1

* write 0, BL pulled low
meas tran wl_open2    when v(wl_far)=$&half rise=2
meas tran flip2       when v(xbit.xcell15_q)=v(xbit.xcell15_qb) fall=1
meas tran trip2       when v(rdone)=$&half rise=2
meas tran wl_shut2    when v(wl_far)=$&half fall=2
meas tran wen2        when v(wen)=$&half rise=2
meas tran pull2       when v(xbit.bl_0)=$&low fall=1
meas tran wen_off2    when v(wen)=$&half fall=2
meas tran pre2        when v(pre_n)=$&half fall=2
meas tran restore2    when v(xbit.bl_0)=$&restored rise=1 td=$&pre2

* one line a write, and each is judged
let flip1_ns      = (flip1 - wl_open1) * 1e9
let flip2_ns      = (flip2 - wl_open2) * 1e9
let extension1_ns = (wl_shut1 - trip1) * 1e9
let extension2_ns = (wl_shut2 - trip2) * 1e9
let share1        = flip1_ns / extension1_ns
let share2        = flip2_ns / extension2_ns
let pull1_ns      = (pull1 - wen1) * 1e9
let pull2_ns      = (pull2 - wen2) * 1e9
let restore1_ns   = (restore1 - pre1) * 1e9
let restore2_ns   = (restore2 - pre2) * 1e9
let drive1_ns     = (wen_off1 - trip1) * 1e9
let drive2_ns     = (wen_off2 - trip2) * 1e9
let overlap1_ns   = (wl_shut1 - pre1) * 1e9
let overlap2_ns   = (wl_shut2 - pre2) * 1e9
echo "flip_ns = $&flip1_ns"
echo "flip_ns = $&flip2_ns"
echo "extension_ns = $&extension1_ns"
echo "extension_ns = $&extension2_ns"
echo "flip_share = $&share1"
echo "flip_share = $&share2"
echo "pull_ns = $&pull1_ns"
echo "pull_ns = $&pull2_ns"
echo "restore_ns = $&restore1_ns"
echo "restore_ns = $&restore2_ns"
echo "drive_ns = $&drive1_ns"
echo "drive_ns = $&drive2_ns"
echo "precharge_open_ns = $&overlap1_ns"
echo "precharge_open_ns = $&overlap2_ns"
.endc

.end
