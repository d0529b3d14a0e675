Grolen control sequence with replica
* ============================================================================
*  sense_control.sp  control timing: read, write, idle edge
* ============================================================================

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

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

* input registers, clocked by the same CLK
Xwe_reg  we  clk we_r we_n  vdd 0 input_register
Xa0_reg  a0  clk a0_r a0_rn vdd 0 input_register

* ----------------------------------------------------------------------------
*  Control, replica and loads
* ----------------------------------------------------------------------------

Xcontrol clk en we_r a0_r a0_rn margin_pin rdone pre_n wlen rwlb sae wen rsel0_n rsel1_n wsel0 wsel1 vdd 0 control

Xdriver  rwlb     rwl    vdd  0   wordline_driver
Xreplica rwl pre_n rdone vdd 0 replica

* estimated loads of the array nets
XCpre    pre_n    0  cparasitic c=60f
XCwlen   wlen     0  cparasitic c=30f
XCsae    sae      0  cparasitic c=40f
XCwen    wen      0  cparasitic c=30f
XCrs0    rsel0_n  0  cparasitic c=30f
XCrs1    rsel1_n  0  cparasitic c=30f
XCws0    wsel0    0  cparasitic c=30f
XCws1    wsel1    0  cparasitic c=30f

* idle state as the starting guess, to help the operating point at ss
.nodeset v(xcontrol.start)=0 v(xcontrol.start_b)={vdd} v(xcontrol.stop)=0 v(xcontrol.stop_b)={vdd}

.save v(clk) v(xcontrol.start) v(pre_n) v(wlen) v(rwl) v(rdone) v(sae) v(wen) v(rsel0_n) v(rsel1_n) v(wsel0) v(wsel1) v(vdd)

* ----------------------------------------------------------------------------
*  Measurements
* ----------------------------------------------------------------------------

.control
set num_threads=1
tran 10p 52n
let half = v(vdd)[0] / 2

* read, even column
meas tran clk_start   trig v(clk)  val=$&half rise=1 targ v(xcontrol.start) val=$&half rise=1
meas tran clk_pre     trig v(clk)  val=$&half rise=1 targ v(pre_n) val=$&half rise=1
meas tran clk_wlen    trig v(clk)  val=$&half rise=1 targ v(wlen)  val=$&half rise=1
meas tran rwl_rdone   trig v(rwl)  val=$&half rise=1 targ v(rdone) val=$&half rise=1
meas tran rdone_sae   trig v(rdone) val=$&half rise=1 targ v(sae)  val=$&half rise=1
meas tran rwl_sae     trig v(rwl)  val=$&half rise=1 targ v(sae)   val=$&half rise=1
meas tran sae_width   trig v(sae)  val=$&half rise=1 targ v(sae)   val=$&half fall=1
meas tran read_cycle  trig v(clk)  val=$&half rise=1 targ v(pre_n) val=$&half fall=1
meas tran rsel_sae    trig v(sae)  val=$&half rise=1 targ v(rsel0_n) val=$&half rise=1
meas tran rsel1_read  min v(rsel1_n) from=2n to=10n
meas tran rsel0_min   min v(rsel0_n) from=2n to=10n

* write, odd column
meas tran wlen_read   trig v(wlen) val=$&half rise=1 targ v(wlen) val=$&half fall=1
meas tran wlen_write  trig v(wlen) val=$&half rise=2 targ v(wlen) val=$&half fall=2
meas tran wen_width   trig v(wen)  val=$&half rise=1 targ v(wen)   val=$&half fall=1
meas tran write_cycle trig v(clk)  val=$&half rise=2 targ v(pre_n) val=$&half fall=2
meas tran wsel1_width trig v(wsel1) val=$&half rise=1 targ v(wsel1) val=$&half fall=1
meas tran rwl_write   trig v(rwl)  val=$&half rise=2 targ v(rwl)   val=$&half fall=2
meas tran sae_write   max v(sae)   from=12n to=22n
meas tran wsel0_write max v(wsel0) from=12n to=22n
meas tran rsel_write  min v(rsel1_n) from=12n to=22n

* EN low at 22 ns
meas tran idle_pre    max v(pre_n) from=22n to=32n
meas tran idle_wlen   max v(wlen)  from=22n to=32n
meas tran idle_sae    max v(sae)   from=22n to=32n
meas tran idle_wen    max v(wen)   from=22n to=32n

* read, odd column
meas tran rsel1_min   min v(rsel1_n) from=32n to=42n
meas tran sae_odd     max v(sae)   from=32n to=42n

* clock held high
meas tran held_cycle  trig v(clk)  val=$&half rise=5 targ v(pre_n) val=$&half fall=4
meas tran held_pre    find v(pre_n) at=51n
meas tran held_wlen   max v(wlen)  from=46n to=51.4n

let clk_to_start_ps  = clk_start * 1e12
let clk_to_pre_ps    = clk_pre * 1e12
let clk_to_wlen_ps   = clk_wlen * 1e12
let rwl_to_rdone_ps  = rwl_rdone * 1e12
let rdone_to_sae_ps  = rdone_sae * 1e12
let rwl_to_sae_ps    = rwl_sae * 1e12
let sae_width_ps     = sae_width * 1e12
let read_cycle_ns    = read_cycle * 1e9
let write_cycle_ns   = write_cycle * 1e9
let rwl_write_ps     = rwl_write * 1e12
let extension_ps     = (wlen_write - wlen_read) * 1e12
let rsel_after_sae_ps = rsel_sae * 1e12
let idle_max_mv      = max(max(idle_pre, idle_wlen), max(idle_sae, idle_wen)) * 1e3
let write_sae_mv     = sae_write * 1e3
let held_cycle_ns    = held_cycle * 1e9

* sequence checks, one count each
let vdd_end = v(vdd)[0]
let wrong = (rsel1_read lt 0.9 * vdd_end) + (rsel0_min gt 0.1 * vdd_end)
let wrong = wrong + (sae_write gt 0.5 * vdd_end) + (wsel0_write gt 0.5 * vdd_end)
let wrong = wrong + (rsel_write lt 0.9 * vdd_end) + (idle_max_mv gt 100 * vdd_end)
let wrong = wrong + (rsel1_min gt 0.1 * vdd_end) + (sae_odd lt 0.9 * vdd_end)
let wrong = wrong + (held_pre gt 0.1 * vdd_end) + (held_wlen gt 0.1 * vdd_end)
echo "clk_to_start_ps = $&clk_to_start_ps"
echo "clk_to_pre_ps = $&clk_to_pre_ps"
echo "clk_to_wlen_ps = $&clk_to_wlen_ps"
echo "rwl_to_rdone_ps = $&rwl_to_rdone_ps"
echo "rdone_to_sae_ps = $&rdone_to_sae_ps"
echo "rwl_to_sae_ps = $&rwl_to_sae_ps"
echo "sae_width_ps = $&sae_width_ps"
echo "rsel_after_sae_ps = $&rsel_after_sae_ps"
echo "read_cycle_ns = $&read_cycle_ns"
echo "write_cycle_ns = $&write_cycle_ns"
echo "rwl_write_ps = $&rwl_write_ps"
echo "extension_ps = $&extension_ps"
echo "write_sae_mv = $&write_sae_mv"
echo "idle_max_mv = $&idle_max_mv"
echo "held_cycle_ns = $&held_cycle_ns"
echo "sequence_errors = $&wrong"
.endc

.end
