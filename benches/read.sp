Grolen read bench: worst bitline pattern, normal and margin mode
* ============================================================================
*  read.sp  Worst-pattern read of rows 14 and 15
* ============================================================================

.include benches/common/harness.spice
.include benches/common/nodeset.spice

Vmacro vdd_macro 0 {vdd}
Vbench vdd_bench 0 {vdd}

* The array starts in the worst pattern by .ic (stimulus file), held through
* the operating point. The control block is in the stimulus file too. With
* uniform = 1 the even-column cells of rows 0 to 14
* hold the value of row 15 instead, for the leakage figure.
.param uniform=0
.include benches/stimulus/read.spice
* KLU is the faster matrix solver on this macro.
.option klu
.tran 0.2n {t_stop}

.end
