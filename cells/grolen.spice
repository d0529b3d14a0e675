* ============================================================================
*  grolen.spice  Grolen 32 x 8 SRAM macro, top level
* ============================================================================

.subckt grolen VDD VSS CLK EN WE MARGIN A4 A3 A2 A1 A0
+ D7 D6 D5 D4 D3 D2 D1 D0 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0

* ----------------------------------------------------------------------------
*  Input registers
* ----------------------------------------------------------------------------
Xreg_a4  A4  CLK a4_r  a4_n  VDD VSS input_register
Xreg_a3  A3  CLK a3_r  a3_n  VDD VSS input_register
Xreg_a2  A2  CLK a2_r  a2_n  VDD VSS input_register
Xreg_a1  A1  CLK a1_r  a1_n  VDD VSS input_register
Xreg_a0  A0  CLK a0_r  a0_n  VDD VSS input_register
Xreg_we  WE  CLK we_r  we_n  VDD VSS input_register
Xreg_d7  D7  CLK d7_r  d7_n  VDD VSS input_register
Xreg_d6  D6  CLK d6_r  d6_n  VDD VSS input_register
Xreg_d5  D5  CLK d5_r  d5_n  VDD VSS input_register
Xreg_d4  D4  CLK d4_r  d4_n  VDD VSS input_register
Xreg_d3  D3  CLK d3_r  d3_n  VDD VSS input_register
Xreg_d2  D2  CLK d2_r  d2_n  VDD VSS input_register
Xreg_d1  D1  CLK d1_r  d1_n  VDD VSS input_register
Xreg_d0  D0  CLK d0_r  d0_n  VDD VSS input_register

* ----------------------------------------------------------------------------
*  Control and decoder
* ----------------------------------------------------------------------------
Xcontrol CLK EN we_r a0_r a0_n rdone sae so0 sob0 pre_n wlen
+ arm_b kill_b wen rsel0_n rsel1_n wsel0 wsel1 VDD VSS control

Xdecoder a1_r a1_n a2_r a2_n a3_r a3_n a4_r a4_n wlen rwlb
+ wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13
+ wlb14 wlb15 MARGIN rwlb2 VDD VSS row_decoder

* ----------------------------------------------------------------------------
*  Wordline drivers
* ----------------------------------------------------------------------------
Xwl0     wlb0 kill_b wl0 VDD VSS wordline_driver
Xwl1     wlb1 kill_b wl1 VDD VSS wordline_driver
Xwl2     wlb2 kill_b wl2 VDD VSS wordline_driver
Xwl3     wlb3 kill_b wl3 VDD VSS wordline_driver
Xwl4     wlb4 kill_b wl4 VDD VSS wordline_driver
Xwl5     wlb5 kill_b wl5 VDD VSS wordline_driver
Xwl6     wlb6 kill_b wl6 VDD VSS wordline_driver
Xwl7     wlb7 kill_b wl7 VDD VSS wordline_driver
Xwl8     wlb8 kill_b wl8 VDD VSS wordline_driver
Xwl9     wlb9 kill_b wl9 VDD VSS wordline_driver
Xwl10    wlb10 kill_b wl10 VDD VSS wordline_driver
Xwl11    wlb11 kill_b wl11 VDD VSS wordline_driver
Xwl12    wlb12 kill_b wl12 VDD VSS wordline_driver
Xwl13    wlb13 kill_b wl13 VDD VSS wordline_driver
Xwl14    wlb14 kill_b wl14 VDD VSS wordline_driver
Xwl15    wlb15 kill_b wl15 VDD VSS wordline_driver
Xwl_rep  rwlb kill_b rwl VDD VSS wordline_driver
Xwl_rep2 rwlb2 kill_b rwl2 VDD VSS wordline_driver

* ----------------------------------------------------------------------------
*  Write drivers
* ----------------------------------------------------------------------------
Xwrite7  d7_r wen wd7 wdb7 VDD VSS write_driver
Xwrite6  d6_r wen wd6 wdb6 VDD VSS write_driver
Xwrite5  d5_r wen wd5 wdb5 VDD VSS write_driver
Xwrite4  d4_r wen wd4 wdb4 VDD VSS write_driver
Xwrite3  d3_r wen wd3 wdb3 VDD VSS write_driver
Xwrite2  d2_r wen wd2 wdb2 VDD VSS write_driver
Xwrite1  d1_r wen wd1 wdb1 VDD VSS write_driver
Xwrite0  d0_r wen wd0 wdb0 VDD VSS write_driver

* ----------------------------------------------------------------------------
*  Array
* ----------------------------------------------------------------------------
Xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl rwl2 pre_n rsel0_n rsel1_n wsel0 wsel1
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wdb0 wdb1 wdb2 wdb3 wdb4 wdb5 wdb6 wdb7
+ arm_b sae so0 so1 so2 so3 so4 so5 so6 so7 sob0 sob1 sob2 sob3 sob4 sob5 sob6 sob7
+ rdone VDD VSS array

* ----------------------------------------------------------------------------
*  Output latches
* ----------------------------------------------------------------------------
Xlatch7  so7 sob7 Q7 VDD VSS output_latch
Xlatch6  so6 sob6 Q6 VDD VSS output_latch
Xlatch5  so5 sob5 Q5 VDD VSS output_latch
Xlatch4  so4 sob4 Q4 VDD VSS output_latch
Xlatch3  so3 sob3 Q3 VDD VSS output_latch
Xlatch2  so2 sob2 Q2 VDD VSS output_latch
Xlatch1  so1 sob1 Q1 VDD VSS output_latch
Xlatch0  so0 sob0 Q0 VDD VSS output_latch

* ----------------------------------------------------------------------------
*  Wire loads
* ----------------------------------------------------------------------------
* Control lines run across the 16 columns (48 um of Metal1, about 0.15 fF a
* um) and the clock across the 14 registers (about 40 um). Only their
* capacitance is modelled: their 35 to 45 Ohm of wire with the driver's own
* capacitance forms a 0.2 ps time constant that stalled the transient at
* 125 C, and it moves no edge by more than 1 ps.
XCclk     CLK       VSS       cparasitic c=6f
XCsae     sae       VSS       cparasitic c=7.2f
XCarm     arm_b     VSS       cparasitic c=3.6f
XCkill    kill_b    VSS       cparasitic c=5f
XCwen     wen       VSS       cparasitic c=7.2f
XCrsel0   rsel0_n   VSS       cparasitic c=7.2f
XCrsel1   rsel1_n   VSS       cparasitic c=7.2f
XCwsel0   wsel0     VSS       cparasitic c=7.2f
XCwsel1   wsel1     VSS       cparasitic c=7.2f
XCpre     pre_n     VSS       cparasitic c=7.2f

.ends grolen
