* inverter_ratio: sg13_lv inverter delay at fan-out 4 against Wp/Wn

* ----------------------------------------------------------------------------
*  Unit inverter and its loads
* ----------------------------------------------------------------------------
.subckt unit in out vdd r=2
XMP out in vdd vdd sg13_lv_pmos w={r*0.3u} l=0.13u
XMN out in 0   0   sg13_lv_nmos w=0.3u      l=0.13u
.ends unit

* Every load gate drives one unit gate of its own.
.subckt load1 in vdd r=2
X1 in  mid vdd unit r={r}
X2 mid end vdd unit r={r}
.ends load1

.subckt load2 in vdd r=2
X1 in vdd load1 r={r}
X2 in vdd load1 r={r}
.ends load2

.subckt load4 in vdd r=2
X1 in vdd load2 r={r}
X2 in vdd load2 r={r}
.ends load4

* ----------------------------------------------------------------------------
*  Fan-out 4 chain
* ----------------------------------------------------------------------------
* Stage b drives the measured fan-out. Stages s and a carry the same fan-out,
* so the input edge of b is that of a real fan-out stage.
.subckt fo4 in b c vdd r=2
XS   in a vdd unit  r={r}
XLS1 a    vdd load2 r={r}
XLS2 a    vdd load1 r={r}
XA   a  b vdd unit  r={r}
XLA1 b    vdd load2 r={r}
XLA2 b    vdd load1 r={r}
XB   b  c vdd unit  r={r}
XLB  c    vdd load4 r={r}
.ends fo4

* ----------------------------------------------------------------------------
*  Supply and input
* ----------------------------------------------------------------------------
Vdd vdd 0 {vdd}
Vin src 0 PULSE(0 {vdd} 0.5n 100p 100p 1.9n 4n)
Rin src in 1k

* ----------------------------------------------------------------------------
*  Fan-out 4 chains, Wp/Wn 1 to 3
* ----------------------------------------------------------------------------
XR10 in b10 c10 vdd fo4 r=1
XR15 in b15 c15 vdd fo4 r=1.5
XR20 in b20 c20 vdd fo4 r=2
XR25 in b25 c25 vdd fo4 r=2.5
XR30 in b30 c30 vdd fo4 r=3

.tran 1p 5n

* ----------------------------------------------------------------------------
*  Delays at half supply
* ----------------------------------------------------------------------------
.meas tran tphl_r10 trig v(b10) val={vdd/2} rise=1 targ v(c10) val={vdd/2} fall=1
.meas tran tplh_r10 trig v(b10) val={vdd/2} fall=1 targ v(c10) val={vdd/2} rise=1
.meas tran tphl_r15 trig v(b15) val={vdd/2} rise=1 targ v(c15) val={vdd/2} fall=1
.meas tran tplh_r15 trig v(b15) val={vdd/2} fall=1 targ v(c15) val={vdd/2} rise=1
.meas tran tphl_r20 trig v(b20) val={vdd/2} rise=1 targ v(c20) val={vdd/2} fall=1
.meas tran tplh_r20 trig v(b20) val={vdd/2} fall=1 targ v(c20) val={vdd/2} rise=1
.meas tran tphl_r25 trig v(b25) val={vdd/2} rise=1 targ v(c25) val={vdd/2} fall=1
.meas tran tplh_r25 trig v(b25) val={vdd/2} fall=1 targ v(c25) val={vdd/2} rise=1
.meas tran tphl_r30 trig v(b30) val={vdd/2} rise=1 targ v(c30) val={vdd/2} fall=1
.meas tran tplh_r30 trig v(b30) val={vdd/2} fall=1 targ v(c30) val={vdd/2} rise=1

.control
set num_threads=1
save v(b10) v(c10) v(b15) v(c15) v(b20) v(c20) v(b25) v(c25) v(b30) v(c30)
run
.endc

.end
