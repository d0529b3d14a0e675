Grolen control bench: start pulse and access sequence
* ============================================================================
*  control.sp  Start pulse margin and read, write and idle sequences
* ============================================================================

.include cells/array.spice

.param margin = 0

VDD      vdd      0  {vdd}
VDDX     vddx     0  {vdd}

* ----------------------------------------------------------------------------
*  Inputs
* ----------------------------------------------------------------------------
* Cycles start at 2, 12, 22, 32 and 42 ns: read A0=0, write A0=1, EN low,
* read A0=1, and a read A0=1 with the clock held high for the whole cycle.
* Inputs change 0.3 ns after the falling clock edge.
VCLK     clk_in   0  PWL(0 0 2n 0 2.1n {vdd} 3.5n {vdd} 3.6n 0 12n 0 12.1n {vdd} 13.5n {vdd} 13.6n 0
+                       22n 0 22.1n {vdd} 23.5n {vdd} 23.6n 0 32n 0 32.1n {vdd} 33.5n {vdd} 33.6n 0
+                       42n 0 42.1n {vdd} 51.5n {vdd} 51.6n 0)
VEN      en_in    0  PWL(0 {vdd} 13.8n {vdd} 13.9n 0 23.8n 0 23.9n {vdd})
VWE      we_in    0  PWL(0 0 3.8n 0 3.9n {vdd} 13.8n {vdd} 13.9n 0)
VA0      a0_in    0  PWL(0 0 3.8n 0 3.9n {vdd})
VMARGIN  margin_in 0 {margin * vdd}

Xclk     clk        clk_in    vddx 0 sg13g2_buf_2
Xen      en         en_in     vddx 0 sg13g2_buf_1
Xwe      we         we_in     vddx 0 sg13g2_buf_1
Xa0      a0         a0_in     vddx 0 sg13g2_buf_1
Xmargin  margin_pin margin_in vddx 0 sg13g2_buf_1

* input registers on the same CLK, row address fixed at row 15
Xwe_reg  we  clk we_r we_n  vdd 0 input_register
Xa0_reg  a0  clk a0_r a0_rn vdd 0 input_register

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

* A second replica path on its own driver and wordline, its sense gate armed
* with the first but with its output on ground, so its bitline sees the same
* gate with its channel on and no kick from a rising SAE. The two bitlines
* reach the trip level apart by the kick's delay.
Xdriverk rwlb kill_b rwlk vdd 0 wordline_driver
Xrowk    rwlk rwlk_far vdd 0 replica_row
Xcolumnk rwlk_far rwl2 pre_n rblk vdd 0 replica_column
Xreplicak rblk arm_b 0 rdonek vdd 0 replica

* One cell on the same far-end wordline, with the replica's own load (its
* sense gate and trip detector, armed with it), for the replica's strength
* against one cell. Row 15 holds 0 on BL and the other cells hold 1.
Xref     0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl_far bls_0 blbs_0 bls_16 blbs_16 vdd 0 stack
Xrefpre  bls_0 blbs_0 pre_n vdd precharge
Xrefgate bls_0 arm_b sae_ref rdone_ref vdd 0 replica
XCsaeref sae_ref 0 cparasitic c=60f

* A real read on the same far-end wordline: an even column whose row 15
* holds 0 on BL and an odd one whose row 15 holds 1, through the mux and
* sense amplifier, whose outputs close the read mux.
Xstack   0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl_far bl_0 blb_0 bl_16 blb_16 vdd 0 stack
Xrpre    bl_0 blb_0 pre_n vdd precharge
Xodd     0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl_far blo_0 blbo_0 blo_16 blbo_16 vdd 0 stack
Xopre    blo_0 blbo_0 pre_n vdd precharge
Xrmux    bl_0 blb_0 blo_0 blbo_0 rsel0_n rsel1_n 0 0 sbl sblb vdd vdd vdd 0 column_mux
Xrsense  sbl sblb sae so sob vdd 0 sense_amp
XCso     so  0 cparasitic c=5f
XCsob    sob 0 cparasitic c=5f

* estimated loads of the array nets: cells, drivers and wire
XCpre    pre_n    0  cparasitic c=60f
XCsae    sae      0  cparasitic c=60f
XCwen    wen      0  cparasitic c=30f
XCrs0    rsel0_n  0  cparasitic c=30f
XCrs1    rsel1_n  0  cparasitic c=30f
XCws0    wsel0    0  cparasitic c=30f
XCws1    wsel1    0  cparasitic c=30f

.ic v(xcontrol.start_set)=0 v(xcontrol.start_b)={vdd} v(xcontrol.stop)=0 v(xcontrol.stop_b)={vdd}
.ic v(xwe_reg.s1)={vdd} v(xwe_reg.s2)=0 v(xa0_reg.s1)={vdd} v(xa0_reg.s2)=0
.ic v(xstack.xcell15.q)=0 v(xstack.xcell15.qb)={vdd}
.ic v(xstack.xcell0.q)={vdd} v(xstack.xcell0.qb)=0 v(xstack.xcell1.q)={vdd} v(xstack.xcell1.qb)=0
.ic v(xstack.xcell2.q)={vdd} v(xstack.xcell2.qb)=0 v(xstack.xcell3.q)={vdd} v(xstack.xcell3.qb)=0
.ic v(xstack.xcell4.q)={vdd} v(xstack.xcell4.qb)=0 v(xstack.xcell5.q)={vdd} v(xstack.xcell5.qb)=0
.ic v(xstack.xcell6.q)={vdd} v(xstack.xcell6.qb)=0 v(xstack.xcell7.q)={vdd} v(xstack.xcell7.qb)=0
.ic v(xstack.xcell8.q)={vdd} v(xstack.xcell8.qb)=0 v(xstack.xcell9.q)={vdd} v(xstack.xcell9.qb)=0
.ic v(xstack.xcell10.q)={vdd} v(xstack.xcell10.qb)=0 v(xstack.xcell11.q)={vdd} v(xstack.xcell11.qb)=0
.ic v(xstack.xcell12.q)={vdd} v(xstack.xcell12.qb)=0 v(xstack.xcell13.q)={vdd} v(xstack.xcell13.qb)=0
.ic v(xstack.xcell14.q)={vdd} v(xstack.xcell14.qb)=0
.ic v(xref.xcell15.q)=0 v(xref.xcell15.qb)={vdd}
.ic v(xodd.xcell15.q)={vdd} v(xodd.xcell15.qb)=0

.save v(clk) v(en) v(xcontrol.set_b) v(xcontrol.start_b) v(xcontrol.clk_late_b) v(pre_n) v(wlen)
+ v(rwl_far) v(rbl) v(bls_0) v(bl_0) v(rdone) v(sae) v(so) v(sob) v(wen) v(rsel0_n) v(rsel1_n)
+ v(wsel0) v(wsel1) v(a0_r) v(vdd) v(rblk)

* ----------------------------------------------------------------------------
*  Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1
option klu
tran 10p 52n
rusage traniter tranpoints
let half = v(vdd)[0] / 2
let tenth = v(vdd)[0] / 10
let outputs = v(so) + v(sob)

* start pulse of the first read
* EN may fall once the start latch holds itself (start_b low), which also
* ends the set pulse.
meas tran en_hold     trig v(clk)  val=$&half rise=1 targ v(xcontrol.start_b) val=$&half fall=1
meas tran set_time    trig v(xcontrol.set_b) val=$&half fall=1 targ v(xcontrol.start_b) val=$&half fall=1
meas tran window      trig v(xcontrol.set_b) val=$&half fall=1 targ v(xcontrol.clk_late_b) val=$&half fall=1

* replica against one cell with the same load: time for each bitline to
* fall from 0.2 to 0.5 V below VDD in the write cycle, whose wordline stays
* open through the write extension. A read closes it too early for the
* single cell at ss and 125 C.
let upper = v(vdd)[0] - 0.2
let lower = v(vdd)[0] - 0.5
meas tran rbl_fall    trig v(rbl)   val=$&upper fall=1 td=12n targ v(rbl)   val=$&lower fall=1 td=12n
meas tran bl_fall     trig v(bls_0) val=$&upper fall=1 td=12n targ v(bls_0) val=$&lower fall=1 td=12n

* wordline enable against the address register, second cycle (A0 rises)
meas tran clk_q       trig v(clk)  val=$&half rise=2 targ v(a0_r)  val=$&half rise=1
meas tran clk_wlen2   trig v(clk)  val=$&half rise=2 targ v(wlen)  val=$&half rise=2

* read, even column
meas tran clk_wlen    trig v(clk)  val=$&half rise=1 targ v(wlen)  val=$&half rise=1
meas tran wlen_pre    trig v(wlen) val=$&half rise=1 targ v(pre_n) val=$&half rise=1
meas tran rwl_rdone   trig v(rwl_far) val=$&half rise=1 targ v(rdone) val=$&half rise=1
meas tran rdone_sae   trig v(rdone) val=$&half rise=1 targ v(sae)  val=$&half rise=1
meas tran rdone_rise  when v(rdone)=$&half rise=1
meas tran rwl_rise    when v(rwl_far)=$&half rise=1
meas tran trip_level  find v(rbl) at=$&rdone_rise
meas tran rbl_trip    when v(rbl)=$&trip_level fall=1
meas tran rblk_trip   when v(rblk)=$&trip_level fall=1
meas tran sae_rise    when v(sae)=$&half rise=1
meas tran separated   when outputs=$&tenth rise=1
meas tran mux_close   when v(rsel0_n)=$&half rise=1 from=$&sae_rise
meas tran pre_back    when v(pre_n)=$&half fall=1 from=$&sae_rise
meas tran wl_close    trig v(sae)  val=$&half rise=1 targ v(rwl_far) val=$&half fall=1
meas tran read_cycle  trig v(clk)  val=$&half rise=1 targ v(pre_n) val=$&half fall=1
meas tran rsel0_early max v(rsel0_n) from=2n to=$&separated
meas tran rsel1_read  max v(rsel1_n) from=2n to=$&separated

* write, odd column
meas tran wlen_write  trig v(wlen) val=$&half rise=2 targ v(wlen) val=$&half fall=2
meas tran write_cycle trig v(clk)  val=$&half rise=2 targ v(pre_n) val=$&half fall=2
meas tran wsel1_write max v(wsel1) from=12n to=22n
meas tran sae_write   max v(sae)   from=12n to=22n
meas tran wsel0_write max v(wsel0) from=12n to=22n
meas tran rsel0_write max v(rsel0_n) from=12n to=22n
meas tran rsel1_write max v(rsel1_n) from=12n to=22n

* EN low at 22 ns
meas tran idle_pre    max v(pre_n) from=22n to=32n
meas tran idle_wlen   max v(wlen)  from=22n to=32n
meas tran idle_sae    max v(sae)   from=22n to=32n
meas tran idle_wen    max v(wen)   from=22n to=32n
meas tran idle_rsel   max v(rsel0_n) from=22n to=32n

* read, odd column
meas tran sae_odd     when v(sae)=$&half rise=2
meas tran sep_odd     when outputs=$&tenth rise=2
meas tran mux_odd     when v(rsel1_n)=$&half rise=1 from=$&sae_odd
meas tran rsel1_early max v(rsel1_n) from=32n to=$&sep_odd
meas tran rsel0_odd   max v(rsel0_n) from=32n to=$&sae_odd

* clock held high
meas tran held_cycle  trig v(clk)  val=$&half rise=5 targ v(pre_n) val=$&half fall=4
meas tran held_pre    find v(pre_n) at=51n
meas tran held_wlen   max v(wlen)  from=46n to=51.4n

let en_hold_ns       = en_hold * 1e9
let replica_ratio    = bl_fall / rbl_fall
let pulse_ratio      = window / set_time
let clk_to_wlen_ps   = clk_wlen * 1e12
let wlen_after_q_ps  = (clk_wlen2 - clk_q) * 1e12
let wlen_to_pre_ps   = wlen_pre * 1e12
let rwl_to_rdone_ps  = rwl_rdone * 1e12
let rdone_to_sae_ps  = rdone_sae * 1e12
let mux_after_sep_ps = (mux_close - separated) * 1e12
let mux_odd_sep_ps   = (mux_odd - sep_odd) * 1e12
let pre_after_mux_ps = (pre_back - mux_close) * 1e12
let wl_close_ps      = wl_close * 1e12
let kick_pct         = (rbl_trip - rblk_trip) / (rdone_rise - rwl_rise) * 100
let read_cycle_ns    = read_cycle * 1e9
let write_cycle_ns   = write_cycle * 1e9
let held_cycle_ns    = held_cycle * 1e9

* sequence checks, one count each
let top = 0.9 * v(vdd)[0]
let bottom = 0.1 * v(vdd)[0]
let wrong = (rsel0_early gt bottom) + (rsel1_read lt top) + (mux_after_sep_ps lt 0) + (pre_after_mux_ps lt 0)
let wrong = wrong + (wl_close_ps gt 350) + (sae_write gt bottom) + (wsel0_write gt bottom) + (wsel1_write lt top)
let wrong = wrong + (rsel0_write lt top) + (rsel1_write lt top)
let wrong = wrong + (idle_pre gt bottom) + (idle_wlen gt bottom) + (idle_sae gt bottom) + (idle_wen gt bottom) + (idle_rsel gt bottom)
let wrong = wrong + (rsel1_early gt bottom) + (rsel0_odd lt top) + (mux_odd_sep_ps lt 0)
let wrong = wrong + (held_pre gt bottom) + (held_wlen gt bottom)
echo "en_hold_ns = $&en_hold_ns"
echo "pulse_ratio = $&pulse_ratio"
echo "replica_ratio = $&replica_ratio"
echo "clk_to_wlen_ps = $&clk_to_wlen_ps"
echo "wlen_after_q_ps = $&wlen_after_q_ps"
echo "wlen_to_pre_ps = $&wlen_to_pre_ps"
echo "rwl_to_rdone_ps = $&rwl_to_rdone_ps"
echo "rdone_to_sae_ps = $&rdone_to_sae_ps"
echo "mux_after_sep_ps = $&mux_after_sep_ps"
echo "pre_after_mux_ps = $&pre_after_mux_ps"
echo "wl_close_ps = $&wl_close_ps"
echo "kick_pct = $&kick_pct"
echo "read_cycle_ns = $&read_cycle_ns"
echo "write_cycle_ns = $&write_cycle_ns"
echo "held_cycle_ns = $&held_cycle_ns"
echo "sequence_errors = $&wrong"
.endc

.end
