* ============================================================================
*  output_latch.spice  read data latch and Q driver
* ============================================================================

.subckt output_latch SO SOB Q VDD VSS
.ends output_latch
