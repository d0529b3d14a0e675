* periphery_register: input register setup, hold, clock-to-Q and transparency

* ----------------------------------------------------------------------------
*  Supplies
* ----------------------------------------------------------------------------
Vdd  vdd  0 {vdd}
Vdd2 vdd2 0 {vdd}

* ----------------------------------------------------------------------------
*  Timing register
* ----------------------------------------------------------------------------
* D steps from level d0 to d1 at ta and to d2 at tb (50% points). CLK rises at
* 0.5 ns to load d0, and the edge under test is at 2 ns. The other 13
* registers on the CLK pin are the 14 fF load.
.param d0=0 d1=1 d2=1 ta=1.5n tb=10n
Vclk  clksrc 0 PWL(0 0 0.45n 0 0.55n {vdd} 0.95n {vdd} 1.05n 0 1.95n 0 2.05n {vdd} 3.45n {vdd} 3.55n 0)
Rclk  clksrc clk 100
XCclk clk 0 cparasitic c=14f
Vd    dsrc 0 PWL(0 {d0*vdd} {ta-50p} {d0*vdd} {ta+50p} {d1*vdd} {tb-50p} {d1*vdd} {tb+50p} {d2*vdd})
Rd    dsrc d 100
Xdut  d clk q qn vdd 0 input_register
XCq   q  0 cparasitic c=5f
XCqn  qn 0 cparasitic c=5f

* ----------------------------------------------------------------------------
*  Transparency register
* ----------------------------------------------------------------------------
* CLK high for 1.5 ns in a 3 ns period. D changes 0.3 ns after each falling
* edge and also toggles in the middle of every high phase, which must not
* reach Q. Rising edges at 1, 4, 7, 10 and 13 ns capture 1, 0, 1, 1, 0.
Vclk2 clk2src 0 PWL(0 0 0.95n 0 1.05n {vdd} 2.45n {vdd} 2.55n 0
+ 3.95n 0 4.05n {vdd} 5.45n {vdd} 5.55n 0 6.95n 0 7.05n {vdd} 8.45n {vdd} 8.55n 0
+ 9.95n 0 10.05n {vdd} 11.45n {vdd} 11.55n 0 12.95n 0 13.05n {vdd} 14.45n {vdd} 14.55n 0)
Rclk2 clk2src clk2 100
Vd2   d2src 0 PWL(0 {vdd} 1.6n {vdd} 1.7n 0 2.0n 0 2.1n {vdd} 2.75n {vdd} 2.85n 0
+ 4.6n 0 4.7n {vdd} 5.0n {vdd} 5.1n 0 5.75n 0 5.85n {vdd}
+ 7.6n {vdd} 7.7n 0 8.0n 0 8.1n {vdd} 8.75n {vdd}
+ 10.6n {vdd} 10.7n 0 11.0n 0 11.1n {vdd} 11.75n {vdd} 11.85n 0)
Rd2   d2src d2 100
Xfun  d2 clk2 q2 qn2 vdd2 0 input_register
XCq2  q2  0 cparasitic c=5f
XCqn2 qn2 0 cparasitic c=5f

.tran 2p 4n

.control
set num_threads=1
save v(vdd) v(clk) v(q) v(qn) v(q2) i(Vdd2)

* Vectors live in one plot only, so values kept across runs are variables.
run
let half = v(vdd)[0]/2
set half = "$&half"


* Clock to Q with 1.5 ns setup, both data edges
meas tran tcq_rise  trig v(clk) val=$half rise=2 targ v(q)  val=$half rise=1
meas tran tcqn_fall trig v(clk) val=$half rise=2 targ v(qn) val=$half fall=1
let tcq_first = max(tcq_rise, tcqn_fall)
set tcq_first = "$&tcq_first"
alterparam d0=1
alterparam d1=0
alterparam d2=0
reset
run
meas tran tcq_fall  trig v(clk) val=$half rise=2 targ v(q)  val=$half fall=1
meas tran tcqn_rise trig v(clk) val=$half rise=2 targ v(qn) val=$half rise=1
let tcq = max($tcq_first, max(tcq_fall, tcqn_rise))
set tcq = "$&tcq"

* Transparency: Q sampled before each rising edge and 1 ns after it, then
* standby current with CLK low and D steady
tran 2p 20n
meas tran idle avg i(Vdd2) from=17n to=20n
let leakage_na = -idle*1e9
set leakage_na = "$&leakage_na"
let errors = 0
let expect = 0*vector(5)
let expect[0] = 1
let expect[2] = 1
let expect[3] = 1
let cycle = 0
while cycle < 5
  let tsample = 0.9n + 3n*cycle
  meas tran qa find v(q2) at=$&tsample
  let tsample = 2.0n + 3n*cycle
  meas tran qb find v(q2) at=$&tsample
  if cycle > 0
    let errors = errors + ((qa gt $half) ne expect[cycle - 1])
  end
  let errors = errors + ((qb gt $half) ne expect[cycle])
  let cycle = cycle + 1
end
set transparency_errors = "$&errors"

* Setup and hold by bisection. A point passes when Q has its new value
* 1.1 clock-to-Q after the edge and still has it 1.5 ns later.
foreach mode 0 1 2 3
  if $mode = 0
    alterparam d0=0
    alterparam d1=1
    alterparam d2=1
    set want = 1
  end
  if $mode = 1
    alterparam d0=1
    alterparam d1=0
    alterparam d2=0
    set want = 0
  end
  if $mode = 2
    alterparam d0=0
    alterparam d1=1
    alterparam d2=0
    alterparam ta=1.2n
    set want = 1
  end
  if $mode = 3
    alterparam d0=1
    alterparam d1=0
    alterparam d2=1
    alterparam ta=1.2n
    set want = 0
  end
  set pass_at = 0.4e-9
  set fail_at = -0.3e-9
  repeat 9
    let mid = ($pass_at + $fail_at)/2
    set mid = "$&mid"
    if $mode < 2
      let edge = 2n - $mid
      alterparam ta = $&edge
      alterparam tb = 10n
    else
      let edge = 2n + $mid
      alterparam tb = $&edge
    end
    reset
    run
    let early = 2n + 1.1*$tcq
    meas tran qe find v(q) at=$&early
    meas tran ql find v(q) at=3.5n
    let good = ((qe gt $half) eq $want) and ((ql gt $half) eq $want)
    if good
      set pass_at = "$mid"
    else
      set fail_at = "$mid"
    end
  end
  set limit$mode = "$pass_at"
end

let clk_q_ps      = 1e12*$tcq
let setup_rise_ps = 1e12*$limit0
let setup_fall_ps = 1e12*$limit1
let hold_rise_ps  = 1e12*$limit2
let hold_fall_ps  = 1e12*$limit3
let setup_ps      = max(setup_rise_ps, setup_fall_ps)
let hold_ps       = max(hold_rise_ps, hold_fall_ps)
let transparency_errors = $transparency_errors
let leakage_na    = $leakage_na
print clk_q_ps setup_rise_ps setup_fall_ps hold_rise_ps hold_fall_ps setup_ps hold_ps transparency_errors leakage_na
.endc

.end
