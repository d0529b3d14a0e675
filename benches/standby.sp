Grolen standby bench: clock stopped, EN low
* ============================================================================
*  standby.sp  Standby supply current of the whole macro
* ============================================================================

.include benches/common/harness.spice
.include benches/common/nodeset.spice

* The transient starts from the operating point of the stored checkerboard
* (stimulus file), and the current is taken from the transient, never from
* the operating point.
Vmacro vdd_macro 0 {vdd}
Vbench vdd_bench 0 {vdd}
.include benches/stimulus/standby.spice

* inputs held low through the bench buffers
Vsrc_low src_low 0 0
Xdrv_clk    clk    src_low vdd_bench 0 sg13g2_buf_2
Xdrv_en     en     src_low vdd_bench 0 sg13g2_buf_2
Xdrv_we     we     src_low vdd_bench 0 sg13g2_buf_2
Xdrv_margin margin src_low vdd_bench 0 sg13g2_buf_2
Xdrv_a4     a4     src_low vdd_bench 0 sg13g2_buf_2
Xdrv_a3     a3     src_low vdd_bench 0 sg13g2_buf_2
Xdrv_a2     a2     src_low vdd_bench 0 sg13g2_buf_2
Xdrv_a1     a1     src_low vdd_bench 0 sg13g2_buf_2
Xdrv_a0     a0     src_low vdd_bench 0 sg13g2_buf_2
Xdrv_d7     d7     src_low vdd_bench 0 sg13g2_buf_2
Xdrv_d6     d6     src_low vdd_bench 0 sg13g2_buf_2
Xdrv_d5     d5     src_low vdd_bench 0 sg13g2_buf_2
Xdrv_d4     d4     src_low vdd_bench 0 sg13g2_buf_2
Xdrv_d3     d3     src_low vdd_bench 0 sg13g2_buf_2
Xdrv_d2     d2     src_low vdd_bench 0 sg13g2_buf_2
Xdrv_d1     d1     src_low vdd_bench 0 sg13g2_buf_2
Xdrv_d0     d0     src_low vdd_bench 0 sg13g2_buf_2

* The first 30 ns let any switching current of the start settle; the
* average is taken over the last 30 ns.
* KLU is the faster matrix solver on this macro.
.option klu
.tran 1n 60n
.meas tran supply_avg avg i(vmacro) from=30n to=60n
.meas tran current_ua param='-supply_avg*1e6'
.end
