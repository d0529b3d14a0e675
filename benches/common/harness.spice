* ============================================================================
*  harness.spice  Macro instance, output loads and solver settings
* ============================================================================

.include cells/column.spice
.include cells/array.spice
.include cells/grolen.spice

* ----------------------------------------------------------------------------
*  Macro
* ----------------------------------------------------------------------------
* The macro has its own supply, vdd_macro, so its current alone is measured;
* the input buffers and the output loads sit on vdd_bench. Each deck defines
* both sources.
Xmacro vdd_macro 0 clk en we margin a4 a3 a2 a1 a0
+ d7 d6 d5 d4 d3 d2 d1 d0 q7 q6 q5 q4 q3 q2 q1 q0 grolen

* ----------------------------------------------------------------------------
*  Output loads
* ----------------------------------------------------------------------------
.include benches/common/q_load.spice

Xload7 q7 vdd_bench 0 q_load
Xload6 q6 vdd_bench 0 q_load
Xload5 q5 vdd_bench 0 q_load
Xload4 q4 vdd_bench 0 q_load
Xload3 q3 vdd_bench 0 q_load
Xload2 q2 vdd_bench 0 q_load
Xload1 q1 vdd_bench 0 q_load
Xload0 q0 vdd_bench 0 q_load

* ----------------------------------------------------------------------------
*  Solver
* ----------------------------------------------------------------------------
* One thread a run. The compiled device models otherwise spread their
* evaluation over every core: a 16-cycle function run took 281 s of CPU
* against 194 s on one thread, with the same iterations and figures.
.option num_threads=1
