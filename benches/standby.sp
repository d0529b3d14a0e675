Grolen standby bench: clock stopped, EN low
* ============================================================================
*  standby.sp  Standby supply current of the whole macro
* ============================================================================

.include benches/common/harness.spice

* The supplies ramp up in 2 ns and the transient starts from 0 V (uic),
* because the operating point of the latches failed at 125 C.
Vmacro vdd_macro 0 PWL(0 0 2n {vdd})
Vbench vdd_bench 0 PWL(0 0 2n {vdd})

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

* The first 30 ns let the self-reset and the cells settle; the average is
* taken over the last 30 ns, never from an operating point.
.tran 20p 60n uic
.meas tran supply_avg avg i(vmacro) from=30n to=60n
.meas tran current_ua param='-supply_avg*1e6'
.end
