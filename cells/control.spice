* ============================================================================
*  control.spice  self-timed access control
* ============================================================================

.subckt control CLK EN WE_R A0_R A0_RN MARGIN RDONE PRE_N WLEN RWLB SAE WEN RSEL0_N RSEL1_N WSEL0 WSEL1 VDD VSS
.ends control
