* inverter_delay: sg13_lv inverter delay against fan-out, Wn 0.3 um, L 0.13 um

.param ratio=2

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

.subckt load8 in vdd r=2
X1 in vdd load4 r={r}
X2 in vdd load4 r={r}
.ends load8

* ----------------------------------------------------------------------------
*  Fan-out chains
* ----------------------------------------------------------------------------
* Stage b drives the measured fan-out. Stages s and a carry the same fan-out,
* so the input edge of b is that of a real fan-out stage.
.subckt fo1 in b c vdd r=2
XS in a  vdd unit r={r}
XA a  b  vdd unit r={r}
XB b  c  vdd unit r={r}
XC c  d  vdd unit r={r}
.ends fo1

.subckt fo2 in b c vdd r=2
XS  in a vdd unit  r={r}
XLS a    vdd load1 r={r}
XA  a  b vdd unit  r={r}
XLA b    vdd load1 r={r}
XB  b  c vdd unit  r={r}
XLB c    vdd load2 r={r}
.ends fo2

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

.subckt fo8 in b c vdd r=2
XS   in a vdd unit  r={r}
XLS1 a    vdd load4 r={r}
XLS2 a    vdd load2 r={r}
XLS3 a    vdd load1 r={r}
XA   a  b vdd unit  r={r}
XLA1 b    vdd load4 r={r}
XLA2 b    vdd load2 r={r}
XLA3 b    vdd load1 r={r}
XB   b  c vdd unit  r={r}
XLB  c    vdd load8 r={r}
.ends fo8

.subckt fo16 in b c vdd r=2
XS   in a vdd unit  r={r}
XLS1 a    vdd load8 r={r}
XLS2 a    vdd load4 r={r}
XLS3 a    vdd load2 r={r}
XLS4 a    vdd load1 r={r}
XA   a  b vdd unit  r={r}
XLA1 b    vdd load8 r={r}
XLA2 b    vdd load4 r={r}
XLA3 b    vdd load2 r={r}
XLA4 b    vdd load1 r={r}
XB   b  c vdd unit  r={r}
XLB1 c    vdd load8 r={r}
XLB2 c    vdd load8 r={r}
.ends fo16

* ----------------------------------------------------------------------------
*  Supply and input
* ----------------------------------------------------------------------------
Vdd vdd 0 {vdd}
Vin src 0 PULSE(0 {vdd} 0.5n 100p 100p 1.9n 4n)
Rin src in 1k

* ----------------------------------------------------------------------------
*  Chains
* ----------------------------------------------------------------------------
X1  in b1  c1  vdd fo1  r={ratio}
X2  in b2  c2  vdd fo2  r={ratio}
X4  in b4  c4  vdd fo4  r={ratio}
X8  in b8  c8  vdd fo8  r={ratio}
X16 in b16 c16 vdd fo16 r={ratio}

.tran 1p 5n

* ----------------------------------------------------------------------------
*  Delays at half supply
* ----------------------------------------------------------------------------
.meas tran tphl_fo1 trig v(b1) val={vdd/2} rise=1 targ v(c1) val={vdd/2} fall=1
.meas tran tplh_fo1 trig v(b1) val={vdd/2} fall=1 targ v(c1) val={vdd/2} rise=1
.meas tran tphl_fo2 trig v(b2) val={vdd/2} rise=1 targ v(c2) val={vdd/2} fall=1
.meas tran tplh_fo2 trig v(b2) val={vdd/2} fall=1 targ v(c2) val={vdd/2} rise=1
.meas tran tphl_fo4 trig v(b4) val={vdd/2} rise=1 targ v(c4) val={vdd/2} fall=1
.meas tran tplh_fo4 trig v(b4) val={vdd/2} fall=1 targ v(c4) val={vdd/2} rise=1
.meas tran tphl_fo8 trig v(b8) val={vdd/2} rise=1 targ v(c8) val={vdd/2} fall=1
.meas tran tplh_fo8 trig v(b8) val={vdd/2} fall=1 targ v(c8) val={vdd/2} rise=1
.meas tran tphl_fo16 trig v(b16) val={vdd/2} rise=1 targ v(c16) val={vdd/2} fall=1
.meas tran tplh_fo16 trig v(b16) val={vdd/2} fall=1 targ v(c16) val={vdd/2} rise=1

.control
set num_threads=1
save v(b1) v(c1) v(b2) v(c2) v(b4) v(c4) v(b8) v(c8) v(b16) v(c16)
run
.endc

.end
