* ============================================================================
*  column_mux.spice  2:1 column mux, PMOS read, NMOS write
* ============================================================================

.subckt column_mux BL0 BLB0 BL1 BLB1 RSEL0_N RSEL1_N WSEL0 WSEL1 SBL SBLB WD WDB VDD VSS

* read pass, even and odd
* 1.0 um gives 2.5 kOhm at ss with the bitline at VDD and 8.5 kOhm 0.3 V
* down (array_mux), 25 ps into the 3 fF sense-amplifier side
XMR0  BL0  RSEL0_N SBL  VDD sg13_lv_pmos w=1.00u l=0.13u
XMRB0 BLB0 RSEL0_N SBLB VDD sg13_lv_pmos w=1.00u l=0.13u
XMR1  BL1  RSEL1_N SBL  VDD sg13_lv_pmos w=1.00u l=0.13u
XMRB1 BLB1 RSEL1_N SBLB VDD sg13_lv_pmos w=1.00u l=0.13u

* write pass, even and odd
* 1.0 um gives 0.9 kOhm at ss passing 0 V, a third of the write path
* (array_mux, array_write)
XMW0  BL0  WSEL0 WD  VSS sg13_lv_nmos w=1.00u l=0.13u
XMWB0 BLB0 WSEL0 WDB VSS sg13_lv_nmos w=1.00u l=0.13u
XMW1  BL1  WSEL1 WD  VSS sg13_lv_nmos w=1.00u l=0.13u
XMWB1 BLB1 WSEL1 WDB VSS sg13_lv_nmos w=1.00u l=0.13u

.ends column_mux
