* ============================================================================
*  wordline_driver.spice  wordline driver
* ============================================================================

.subckt wordline_driver WLB WL VDD VSS
.ends wordline_driver
