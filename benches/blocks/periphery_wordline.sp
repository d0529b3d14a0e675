* periphery_wordline: wordline driver into a 16-cell wordline

.include benches/blocks/periphery_loads.sp

* ----------------------------------------------------------------------------
*  Supplies
* ----------------------------------------------------------------------------
Vdd  vdd  0 {vdd}
Vddx vddx 0 {vdd}
Vbl  vbl  0 {vdd}

* ----------------------------------------------------------------------------
*  WLB from a kit NAND2, standing in for the decoder output
* ----------------------------------------------------------------------------
Vin  src 0 PWL(0 0 4n 0 4.1n {vdd} 6n {vdd} 6.1n 0)
Rin  src in 1k
Xdrv wlb in vddx vddx 0 sg13g2_nand2_1

* ----------------------------------------------------------------------------
*  Driver and wordline
* ----------------------------------------------------------------------------
Xdut wlb vdd wl vdd 0 wordline_driver
Xwl  wl  far vbl 0 wordline_load

.tran 2p 8n


.control
set num_threads=1
save v(vdd) v(wlb) v(far) i(Vdd)
run

* Delay, edges and standby current
let half = v(vdd)[0]/2
let low  = v(vdd)[0]*0.1
let high = v(vdd)[0]*0.9
meas tran on50  trig v(wlb) val=$&half fall=1 targ v(far) val=$&half rise=1
meas tran on90  trig v(wlb) val=$&half fall=1 targ v(far) val=$&high rise=1
meas tran rise  trig v(far) val=$&low  rise=1 targ v(far) val=$&high rise=1
meas tran off50 trig v(wlb) val=$&half rise=1 targ v(far) val=$&half fall=1
meas tran off10 trig v(wlb) val=$&half rise=1 targ v(far) val=$&low  fall=1
meas tran fall  trig v(far) val=$&high fall=1 targ v(far) val=$&low  fall=1
meas tran idle  avg i(Vdd) from=1n to=3.5n

let on_ps      = on90*1e12
let on50_ps    = on50*1e12
let rise_ps    = rise*1e12
let off_ps     = off10*1e12
let off50_ps   = off50*1e12
let fall_ps    = fall*1e12
let leakage_na = -idle*1e9
print on_ps on50_ps rise_ps off_ps off50_ps fall_ps leakage_na
.endc

.end
