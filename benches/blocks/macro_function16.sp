Grolen 16-cycle timing run
* ============================================================================
*  macro_function16.sp  First 16 function cycles, run time
* ============================================================================

.include benches/common/harness.spice

* The supplies ramp up in 0.1 ns and the transient starts from 0 V (uic),
* because the operating point of the latches failed at 125 C. A 2 ns ramp
* stalled the time step at -40 C while the registers sat in weak inversion.
Vmacro vdd_macro 0 PWL(0 0 0.1n {vdd})
Vbench vdd_bench 0 PWL(0 0 0.1n {vdd})
.include benches/stimulus/function16.spice

* Gear at reltol 1e-3 takes half the iterations of the configuration's
* 1e-4 on this 3,000-device run. Trapezoidal integration was faster still
* but stalled on the register clock nodes at -40 C, and gear did too at ss
* during the supply ramp until gmin was raised to 1e-10 S (0.1 nA a
* junction at full supply).
.option method=gear reltol=1e-3 gmin=1e-10
.tran 0.5n {t_stop} uic

.control
set wr_singlescale
set wr_vecnames
option numdgt=6
save v(clk) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) i(vmacro)
run
wrdata function16.txt v(clk) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) i(vmacro)
.endc
.end
