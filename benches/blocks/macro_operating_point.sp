Grolen idle operating point for the node set
* ============================================================================
*  macro_operating_point.sp  Idle macro node voltages at full supply
* ============================================================================

.include benches/common/harness.spice

Vmacro vdd_macro 0 {vdd}
Vbench vdd_bench 0 {vdd}
.param uniform=0
.include benches/stimulus/read.spice
.option klu
.tran 0.2n 0.2n

.control
set wr_singlescale
set wr_vecnames
run
wrdata operating_point.txt all
.endc
.end
