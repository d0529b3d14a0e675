* ============================================================================
*  input_register.spice  master-slave input flip-flop
* ============================================================================

.subckt input_register D CLK Q QN VDD VSS
.ends input_register
