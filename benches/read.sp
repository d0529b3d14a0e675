Grolen read bench: worst bitline pattern, normal and margin mode
* ============================================================================
*  read.sp  Worst-pattern read of rows 14 and 15
* ============================================================================

.include benches/common/harness.spice

* The supplies ramp up in 0.1 ns and the transient starts from 0 V (uic),
* because the operating point of the latches failed at 125 C. A 2 ns ramp
* stalled the time step at -40 C while the registers sat in weak inversion.
Vmacro vdd_macro 0 PWL(0 0 0.1n {vdd})
Vbench vdd_bench 0 PWL(0 0 0.1n {vdd})
.include benches/stimulus/read.spice

* Gear at reltol 1e-3 takes half the iterations of the configuration's
* 1e-4 on this 3,000-device run. Trapezoidal integration was faster still
* but stalled on the register clock nodes at -40 C, and gear did too at ss
* during the supply ramp until gmin was raised to 1e-10 S (0.1 nA a
* junction at full supply).
.option method=gear reltol=1e-3 gmin=1e-10
.tran 0.2n {t_stop} uic

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xmacro.wl15) v(xmacro.rdone) v(xmacro.sae) v(xmacro.xarray.xcolumn0.bl_0) v(xmacro.xarray.xcolumn0.blb_0) v(xmacro.xarray.xcolumn1.bl_0) v(xmacro.xarray.xcolumn1.blb_0) v(xmacro.xarray.xcolumn2.bl_0) v(xmacro.xarray.xcolumn2.blb_0) v(xmacro.xarray.xcolumn3.bl_0) v(xmacro.xarray.xcolumn3.blb_0) v(xmacro.xarray.xcolumn4.bl_0) v(xmacro.xarray.xcolumn4.blb_0) v(xmacro.xarray.xcolumn5.bl_0) v(xmacro.xarray.xcolumn5.blb_0) v(xmacro.xarray.xcolumn6.bl_0) v(xmacro.xarray.xcolumn6.blb_0) v(xmacro.xarray.xcolumn7.bl_0) v(xmacro.xarray.xcolumn7.blb_0)
run
wrdata read.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xmacro.wl15) v(xmacro.rdone) v(xmacro.sae) v(xmacro.xarray.xcolumn0.bl_0) v(xmacro.xarray.xcolumn0.blb_0) v(xmacro.xarray.xcolumn1.bl_0) v(xmacro.xarray.xcolumn1.blb_0) v(xmacro.xarray.xcolumn2.bl_0) v(xmacro.xarray.xcolumn2.blb_0) v(xmacro.xarray.xcolumn3.bl_0) v(xmacro.xarray.xcolumn3.blb_0) v(xmacro.xarray.xcolumn4.bl_0) v(xmacro.xarray.xcolumn4.blb_0) v(xmacro.xarray.xcolumn5.bl_0) v(xmacro.xarray.xcolumn5.blb_0) v(xmacro.xarray.xcolumn6.bl_0) v(xmacro.xarray.xcolumn6.blb_0) v(xmacro.xarray.xcolumn7.bl_0) v(xmacro.xarray.xcolumn7.blb_0)
.endc
.end
