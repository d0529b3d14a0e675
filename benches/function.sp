Grolen function bench: checkerboard and inverse at 100 MHz
* ============================================================================
*  function.sp  Whole-macro write and read at 100 MHz
* ============================================================================

.include benches/common/harness.spice
.include benches/common/nodeset.spice

* The transient starts from the operating point of the initial state in
* the stimulus file.
Vmacro vdd_macro 0 {vdd}
Vbench vdd_bench 0 {vdd}
.include benches/stimulus/function.spice

* The step is limited to 50 ps at every corner. With 0.1 ns an accepted
* step crossed a fast control transition and no later step converged
* ("timestep too small" at ss, 0.38 ns after the first read edge,
* doc/design_notes.rst 5.11 and 8.1). The bit
* count needs no timing finer than a gate delay, so the tolerance is 30
* times the configuration's; at the configuration's own a run takes over
* twice the CPU time. KLU is the faster matrix solver here.
.option reltol=3e-3 klu
.tran 0.1n {t_stop} 0 50p

.control
set wr_singlescale
set wr_vecnames
option numdgt=6
save v(clk) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) i(vmacro)
run
rusage traniter tranpoints accept rejected trantime
wrdata function.txt v(clk) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) i(vmacro)
.endc
.end
