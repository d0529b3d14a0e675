* ============================================================================
*  replica.spice  replica column and detector
* ============================================================================

.subckt replica RWL PRE_N RDONE VDD VSS
.ends replica
