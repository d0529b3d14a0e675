* ============================================================================
*  replica.spice  replica bitline detector
* ============================================================================

.subckt replica RBL RDONE VDD VSS

* The PMOS is ten times the NMOS, so RDONE rises while RBL is still near
* 0.6 VDD and the real bitline has moved about a quarter of its differential.
* RDONE drives only the SAE gate and the margin segment, about 6 fF.
XMdetp   RDONE  RBL    VDD    VDD sg13_lv_pmos w=3.00u l=0.13u   $ trip point near 0.6 VDD, 3.5 fF on RBL with XMdetn
XMdetn   RDONE  RBL    VSS    VSS sg13_lv_nmos w=0.30u l=0.13u   $ weak side of the skew, resets RDONE once RBL is restored

.ends replica
