* ============================================================================
*  replica.spice  Replica bitline sense gate and trip detector
* ============================================================================

.subckt replica RBL ARM_B SAE RDONE VDD VSS

* ----------------------------------------------------------------------------
*  Sense gate
* ----------------------------------------------------------------------------
* SAE is one inversion of the replica bitline: RBL falls, SAE rises. ARM_B
* is low only in a read, so a write never fires the sense amplifiers. The
* RBL PMOS is the output device, so SAE starts to rise as soon as RBL passes
* VDD - |Vtp|. Its gate is part of the replica bitline's load, and the
* replica column drops the mux and amplifier that a real bitline carries.
XMsp_arm  arm_x  ARM_B  VDD    VDD sg13_lv_pmos w=16.0u l=0.13u ng=4   $ header, twice XMsp_rbl so the stack costs little
XMsp_rbl  SAE    RBL    arm_x  VDD sg13_lv_pmos w=8.00u l=0.13u ng=2   $ 8 SA tails and wire, 80 fF; 11 fF on RBL
XMsn_rbl  SAE    RBL    VSS    VSS sg13_lv_nmos w=0.50u l=0.13u        $ weak side of the skew, resets SAE with RBL
XMsn_arm  SAE    ARM_B  VSS    VSS sg13_lv_nmos w=2.00u l=0.13u        $ holds SAE low outside reads

* ----------------------------------------------------------------------------
*  Trip detector
* ----------------------------------------------------------------------------
* A one-eighth copy of the sense gate with its header always on, so RDONE
* rises when RBL crosses the same level as the sense gate does, in reads and
* writes alike. It times the wordline close, the write extension and the
* stop, and it marks the replica trip for the read bench.
XMdp_arm  det_x  VSS    VDD    VDD sg13_lv_pmos w=2.00u l=0.13u        $ header, as XMsp_arm over 8
XMdp_rbl  RDONE  RBL    det_x  VDD sg13_lv_pmos w=1.00u l=0.13u        $ as XMsp_rbl over 8, 1.4 fF on RBL
XMdn_rbl  RDONE  RBL    VSS    VSS sg13_lv_nmos w=0.15u l=0.13u        $ weak side, about XMsn_rbl over 8 at the minimum width

.ends replica
