Grolen function bench: checkerboard and inverse at 100 MHz
* ============================================================================
*  function.sp  Whole-macro write and read at 100 MHz
* ============================================================================

.include benches/common/harness.spice

* The supplies ramp up in 2 ns and the transient starts from 0 V (uic),
* because the operating point of the latches failed at 125 C.
Vmacro vdd_macro 0 PWL(0 0 2n {vdd})
Vbench vdd_bench 0 PWL(0 0 2n {vdd})
.include benches/stimulus/function.spice

* Gear at reltol 1e-3 takes half the iterations of the configuration's
* 1e-4 on this 3,000-device run. Trapezoidal integration was faster still
* but stalled on the register clock nodes at -40 C.
.option method=gear reltol=1e-3
.tran 0.5n {t_stop} uic

.control
set wr_singlescale
set wr_vecnames
option numdgt=6
save v(clk) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) i(vmacro)
run
wrdata function.txt v(clk) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) i(vmacro)
.endc
.end
