* ============================================================================
*  write_driver.spice  write driver for one bit
* ============================================================================

.subckt write_driver D WEN WD WDB VDD VSS

* data complement
* unit inverter, Wp/Wn 1.5 (tables/inverter_delay.txt), fan-out 2
XMDN  DB   D    VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMDP  DB   D    VDD VDD sg13_lv_pmos w=0.45u l=0.13u

* WD side, low for WEN and not D
* NAND2 with a stacked 0.6 um pair, equal to the unit inverter pull-down,
* keeps WEN at about 2.5 fF a bit for the control's buffer
XMA1N WDX  WEN  AN  VSS sg13_lv_nmos w=0.60u l=0.13u
XMA2N AN   DB   VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XMA1P WDX  WEN  VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XMA2P WDX  DB   VDD VDD sg13_lv_pmos w=0.45u l=0.13u
* fan-out 3.5 into the output stage
XMA3N WDI  WDX  VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMA3P WDI  WDX  VDD VDD sg13_lv_pmos w=0.80u l=0.13u
* 2.0 um pulls the drawn bitline (about 30 fF) through the mux below 0.1 VDD
* 0.31 ns after WEN at sf and 0.38 ns at ss, -40 C (write_time, extracted
* column). The pull-up only holds WD high while idle.
XMA4N WD   WDI  VSS VSS sg13_lv_nmos w=2.00u l=0.13u
XMA4P WD   WDI  VDD VDD sg13_lv_pmos w=1.00u l=0.13u

* WDB side, low for WEN and D
XMB1N WDBX WEN  BN  VSS sg13_lv_nmos w=0.60u l=0.13u
XMB2N BN   D    VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XMB1P WDBX WEN  VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XMB2P WDBX D    VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XMB3N WDBI WDBX VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMB3P WDBI WDBX VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XMB4N WDB  WDBI VSS VSS sg13_lv_nmos w=2.00u l=0.13u
XMB4P WDB  WDBI VDD VDD sg13_lv_pmos w=1.00u l=0.13u

.ends write_driver
