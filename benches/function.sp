Grolen function bench: checkerboard and inverse at 100 MHz
* ============================================================================
*  function.sp  Whole-macro write and read at 100 MHz
* ============================================================================

.include benches/common/harness.spice
.include benches/stimulus/function.spice

.tran 10p {t_stop}

.control
set wr_singlescale
set wr_vecnames
option numdgt=6
save v(clk) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) i(vmacro)
run
wrdata function.txt v(clk) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) i(vmacro)
.endc
.end
