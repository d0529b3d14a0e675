Grolen 16-cycle timing run
* ============================================================================
*  macro_function16.sp  First 16 function cycles, run time
* ============================================================================

.include benches/common/harness.spice

Vmacro vdd_macro 0 {vdd}
Vbench vdd_bench 0 {vdd}
.include benches/stimulus/function16.spice

* Trapezoidal integration at the default reltol takes a third of the
* iterations of the configuration's gear at 1e-4 on this 3,000-device run.
.option method=trap reltol=1e-3
.tran 0.5n {t_stop}

.control
set wr_singlescale
set wr_vecnames
option numdgt=6
save v(clk) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) i(vmacro)
run
wrdata function16.txt v(clk) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) i(vmacro)
.endc
.end
