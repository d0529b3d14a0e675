* ============================================================================
*  row_decoder.spice  4-to-16 row decoder, active-low outputs
* ============================================================================

.subckt row_decoder A1 A1_N A2 A2_N A3 A3_N A4 A4_N WLEN WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15 VDD VSS
.ends row_decoder
