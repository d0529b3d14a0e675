* periphery_latch: output latch from sense-amplifier pulses into its Q load


* ----------------------------------------------------------------------------
*  Supplies
* ----------------------------------------------------------------------------
Vdd  vdd  0 {vdd}
Vddx vddx 0 {vdd}

* ----------------------------------------------------------------------------
*  SO and SOB pulses through kit buffers
* ----------------------------------------------------------------------------
* Reads of 0, 1, 1, 0, 0, 1, 0. The repeated reads check that Q holds without
* a glitch.
Vso   sosrc  0 PWL(0 0 1n 0 1.1n {vdd} 1.6n {vdd} 1.7n 0 3n 0 3.1n {vdd} 3.6n {vdd} 3.7n 0
+ 9n 0 9.1n {vdd} 9.6n {vdd} 9.7n 0 30n 0)
Vsob  sobsrc 0 PWL(0 0 0.2n 0 0.3n {vdd} 0.6n {vdd} 0.7n 0
+ 5n 0 5.1n {vdd} 5.6n {vdd} 5.7n 0 7n 0 7.1n {vdd} 7.6n {vdd} 7.7n 0
+ 20n 0 20.1n {vdd} 20.6n {vdd} 20.7n 0)
Rso   sosrc  soin  1k
Rsob  sobsrc sobin 1k
Xbso  so  soin  vddx 0 sg13g2_buf_1
Xbsob sob sobin vddx 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
*  Latch and Q load
* ----------------------------------------------------------------------------
Xdut  so sob q vdd 0 output_latch
XCq   q 0 cparasitic c=10f
Xff   qff 0 q vddx vddx 0 sg13g2_dfrbpq_1

.tran 2p 40n

.control
set num_threads=1
save v(vdd) v(so) v(sob) v(q) i(Vdd)
run
let half = v(vdd)[0]/2
let top  = v(vdd)[0]*0.9
let low  = v(vdd)[0]*0.1

meas tran set   trig v(so)  val=$&half rise=1 targ v(q) val=$&half td=1n rise=1
meas tran clear trig v(sob) val=$&half rise=2 targ v(q) val=$&half td=5n fall=1
meas tran qmin1 min v(q) from=2.5n to=4.5n
meas tran qmax0 max v(q) from=6.5n to=8.5n
* Standby current once the stack nodes have settled, Q high then Q low
meas tran idle  avg i(Vdd) from=15n to=20n
meas tran idle0 avg i(Vdd) from=30n to=40n

let set_ps     = set*1e12
let clear_ps   = clear*1e12
let latch_ps   = max(set_ps, clear_ps)
let glitches   = (qmin1 lt top) + (qmax0 gt low)
let leakage_na = -max(idle, idle0)*1e9
let leakage0_na = -idle0*1e9
let leakage1_na = -idle*1e9
print set_ps clear_ps latch_ps glitches leakage0_na leakage1_na
.endc

.end
