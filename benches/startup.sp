Grolen startup bench: supply ramps and forced control states
* ============================================================================
*  startup.sp  Power-up to idle, then a first write and read
* ============================================================================

* ----------------------------------------------------------------------------
*  Macro slice
* ----------------------------------------------------------------------------
* What starts up is the self-timed part: control, replica, decoder and the
* wordline drivers, with the registers that feed them. The slice keeps all
* of it and one bit (the drawn column of bit 0, its partner, write driver,
* data register and output latch), which shows the first write and read.
* Each wordline still carries its whole wire and the access gates of 16
* cells, 14 of them lumped at its far end. SAE, PRE_N and the select lines
* keep their typed wire but drive one column instead of eight, so their
* edges come early, which the row does not see because it counts levels.
* The cells of bits 1 to 7 are bistable nodes that no check reads. Both netlists are cut from
* the full macro by grolen/netlist.py, and tests/test_slice.py names every
* instance left out.
.include cells/column.spice
.include cells/array.spice
.include cells/array_slice.spice
.include cells/grolen_slice.spice
.include benches/common/q_load.spice

* The macro has its own supply, so the bench buffers and the Q load ramp
* on vdd_bench.
Xmacro vdd_macro 0 clk en we margin a4 a3 a2 a1 a0 d0 q0 grolen_slice
Xload0 q0 vdd_bench 0 q_load

* The tolerance and integration are the configuration's, as in every
* macro bench, on one thread.
.option num_threads=1

* ----------------------------------------------------------------------------
*  Case parameters
* ----------------------------------------------------------------------------
* A ramp case starts from 0 V with every node at 0 V (uic). A forced case
* starts at full supply with the control's start and stop latches, the
* cells, registers and output latches at their .ic levels and every other
* node at 0 V (uic), as after a supply step: with the start latch held set
* the self-timed loop has no stable operating point, and gmin and source
* stepping failed there at ss and sf.
* The idle check is 20 ns after the supply passes 90% (t_ready). The first
* writes and reads start at t_go, once the supply has settled.
.param forced=0 clk_idle=0 start_ic=0 stop_ic=0
.param v_start='forced*vdd'
.param t_ramp='forced > 0.5 ? 1e-9 : 1e-6'
.param t_ready='forced > 0.5 ? 0 : 0.9*t_ramp'
.param t_go='forced > 0.5 ? 25e-9 : t_ramp + 5e-9'
.param t_stop='t_go + (forced > 0.5 ? 25e-9 : 45e-9)'

* ----------------------------------------------------------------------------
*  Supplies
* ----------------------------------------------------------------------------
* The bench buffers ramp with the macro, so a high CLK tracks the supply.
Vmacro vdd_macro 0 PWL(0 {v_start} {t_ramp} {vdd})
Vbench vdd_bench 0 PWL(0 {v_start} {t_ramp} {vdd})

.ic v(xmacro.xcontrol.start_set)={start_ic*v_start} v(xmacro.xcontrol.start_b)={(1-start_ic)*v_start}
+ v(xmacro.xcontrol.stop)={stop_ic*v_start} v(xmacro.xcontrol.stop_b)={(1-stop_ic)*v_start}
.include benches/stimulus/startup.spice

* ----------------------------------------------------------------------------
*  Stimulus
* ----------------------------------------------------------------------------
* Bit 0 of word 20 is written 1, read, written 0 and read, with clock
* edges at t_go + 5, 15, 25 and 35 ns. After a ramp, Q and the cell can
* power up either way, so only the second read forces Q to move whatever
* its first level. A forced case starts with the cell and Q at 0 and stops
* after the first read, which must move Q.
Vsrc_clk src_clk 0 PWL(0 {clk_idle*vdd} {t_go} {clk_idle*vdd}
+ {t_go+0.1e-9} 0 {t_go+5e-9} 0 {t_go+5.1e-9} {vdd} {t_go+6.5e-9} {vdd} {t_go+6.6e-9} 0
+ {t_go+15e-9} 0 {t_go+15.1e-9} {vdd} {t_go+16.5e-9} {vdd} {t_go+16.6e-9} 0
+ {t_go+25e-9} 0 {t_go+25.1e-9} {vdd} {t_go+26.5e-9} {vdd} {t_go+26.6e-9} 0
+ {t_go+35e-9} 0 {t_go+35.1e-9} {vdd} {t_go+36.5e-9} {vdd} {t_go+36.6e-9} 0)
Vsrc_en  src_en  0 PWL(0 0 {t_go} 0 {t_go+0.1e-9} {vdd})
Vsrc_we  src_we  0 PWL(0 0 {t_go} 0 {t_go+0.1e-9} {vdd} {t_go+6.8e-9} {vdd} {t_go+6.9e-9} 0
+ {t_go+16.8e-9} 0 {t_go+16.9e-9} {vdd} {t_go+26.8e-9} {vdd} {t_go+26.9e-9} 0)
Vsrc_d0  src_d0  0 PWL(0 0 {t_go} 0 {t_go+0.1e-9} {vdd} {t_go+6.8e-9} {vdd} {t_go+6.9e-9} 0)
Vsrc_one src_one 0 PWL(0 0 {t_go} 0 {t_go+0.1e-9} {vdd})
Vsrc_low src_low 0 0

Xdrv_clk    clk    src_clk vdd_bench 0 sg13g2_buf_2
Xdrv_en     en     src_en  vdd_bench 0 sg13g2_buf_2
Xdrv_we     we     src_we  vdd_bench 0 sg13g2_buf_2
Xdrv_margin margin src_low vdd_bench 0 sg13g2_buf_2
Xdrv_a4     a4     src_one vdd_bench 0 sg13g2_buf_2
Xdrv_a3     a3     src_low vdd_bench 0 sg13g2_buf_2
Xdrv_a2     a2     src_one vdd_bench 0 sg13g2_buf_2
Xdrv_a1     a1     src_low vdd_bench 0 sg13g2_buf_2
Xdrv_a0     a0     src_low vdd_bench 0 sg13g2_buf_2
Xdrv_d0     d0     src_d0  vdd_bench 0 sg13g2_buf_2

* Gear stalled at ss during the 1 us supply ramp until gmin was raised to
* 1e-10 S (0.1 nA a junction at full supply). The maximum step is 1 ns in
* the ramps, with the KLU solver: with the sparse solver the ramps
* stalled at ss and sf with 1 ns, and with KLU they stalled at ss and sf
* with 5 ns (doc/design_notes.rst 5.11). The forced cases take 0.5 ns,
* since with the drawn wordline driver the start-and-stop case stalled at
* ss with 1 ns (design notes 10.1).
* The idle node set of the other macro benches is left out: it changes the
* first steps even with uic, and the ss ramp with CLK low then stalled at
* 814 ns.
* At the configuration's reltol of 1e-4 the ss ramp with CLK low stopped
* with "timestep too small" at 708 ns, and the slice ran through at 1e-3
* (design notes 8.3), so the deck sets 1e-3.
.option gmin=1e-10 reltol=1e-3 klu
.tran 5n {t_stop} 0 1n uic

* ----------------------------------------------------------------------------
*  Cases
* ----------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
set probes = ( v(vdd_macro) v(clk) v(q0)
+ v(xmacro.wl0) v(xmacro.wl1) v(xmacro.wl2) v(xmacro.wl3)
+ v(xmacro.wl4) v(xmacro.wl5) v(xmacro.wl6) v(xmacro.wl7)
+ v(xmacro.wl8) v(xmacro.wl9) v(xmacro.wl10) v(xmacro.wl11)
+ v(xmacro.wl12) v(xmacro.wl13) v(xmacro.wl14) v(xmacro.wl15)
+ v(xmacro.rwl) v(xmacro.sae) v(xmacro.wen) v(xmacro.pre_n)
+ v(xmacro.wsel0) v(xmacro.wsel1)
+ v(xmacro.xarray.xcolumn0.bl_0) v(xmacro.xarray.xcolumn0.blb_0)
+ v(xmacro.xarray.blp0) v(xmacro.xarray.blbp0) )
save $probes
* the forced cases start from their .ic levels as well (uic)

* ramp clk low
run
rusage traniter tranpoints accept rejected
wrdata startup_ramp_clk_low.txt $probes

* ramp clk high
alterparam forced=0
alterparam clk_idle=1
alterparam start_ic=0
alterparam stop_ic=0
reset
run
rusage traniter tranpoints accept rejected
wrdata startup_ramp_clk_high.txt $probes

* start set
alterparam forced=1
alterparam clk_idle=0
alterparam start_ic=1
alterparam stop_ic=0
reset
tran 5n 50n 0 0.5n uic
rusage traniter tranpoints accept rejected
wrdata startup_start_set.txt $probes

* start and stop set
alterparam forced=1
alterparam clk_idle=0
alterparam start_ic=1
alterparam stop_ic=1
reset
tran 5n 50n 0 0.5n uic
rusage traniter tranpoints accept rejected
wrdata startup_start_and_stop_set.txt $probes

* stop set
alterparam forced=1
alterparam clk_idle=0
alterparam start_ic=0
alterparam stop_ic=1
reset
tran 5n 50n 0 0.5n uic
rusage traniter tranpoints accept rejected
wrdata startup_stop_set.txt $probes

* both clear
alterparam forced=1
alterparam clk_idle=0
alterparam start_ic=0
alterparam stop_ic=0
reset
tran 5n 50n 0 0.5n uic
rusage traniter tranpoints accept rejected
wrdata startup_both_clear.txt $probes
.endc
.end
