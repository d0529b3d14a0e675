* ============================================================================
*  replica.spice  replica column and detector
* ============================================================================

.subckt replica RWL PRE_N RDONE VDD VSS

* ----------------------------------------------------------------------------
*  Replica wordline
* ----------------------------------------------------------------------------

* The wire and gate load copy a 16-cell row, so RWL rises like a real WL.
* Wire resistance is left out because the sign-off tool does not resolve the
* kit's Rparasitic inside a listed cell. Each wire stays under 45 Ohm, which
* moves its RC by less than 1 ps.
XCwl     RWL    VSS    cparasitic c=7.2f   $ 16 pitches of Metal1 wordline, 0.45 fF each

* access gates of the 13 idle rows
XMga1    VSS    RWL    VSS VSS sg13_lv_nmos w=0.20u l=0.13u   $ bitcell access gate
XMgb1    VSS    RWL    VSS VSS sg13_lv_nmos w=0.20u l=0.13u   $ bitcell access gate
XMga2    VSS    RWL    VSS VSS sg13_lv_nmos w=0.20u l=0.13u   $ bitcell access gate
XMgb2    VSS    RWL    VSS VSS sg13_lv_nmos w=0.20u l=0.13u   $ bitcell access gate
XMga3    VSS    RWL    VSS VSS sg13_lv_nmos w=0.20u l=0.13u   $ bitcell access gate
XMgb3    VSS    RWL    VSS VSS sg13_lv_nmos w=0.20u l=0.13u   $ bitcell access gate
XMga4    VSS    RWL    VSS VSS sg13_lv_nmos w=0.20u l=0.13u   $ bitcell access gate
XMgb4    VSS    RWL    VSS VSS sg13_lv_nmos w=0.20u l=0.13u   $ bitcell access gate
XMga5    VSS    RWL    VSS VSS sg13_lv_nmos w=0.20u l=0.13u   $ bitcell access gate
XMgb5    VSS    RWL    VSS VSS sg13_lv_nmos w=0.20u l=0.13u   $ bitcell access gate
XMga6    VSS    RWL    VSS VSS sg13_lv_nmos w=0.20u l=0.13u   $ bitcell access gate
XMgb6    VSS    RWL    VSS VSS sg13_lv_nmos w=0.20u l=0.13u   $ bitcell access gate
XMga7    VSS    RWL    VSS VSS sg13_lv_nmos w=0.20u l=0.13u   $ bitcell access gate
XMgb7    VSS    RWL    VSS VSS sg13_lv_nmos w=0.20u l=0.13u   $ bitcell access gate
XMga8    VSS    RWL    VSS VSS sg13_lv_nmos w=0.20u l=0.13u   $ bitcell access gate
XMgb8    VSS    RWL    VSS VSS sg13_lv_nmos w=0.20u l=0.13u   $ bitcell access gate
XMga9    VSS    RWL    VSS VSS sg13_lv_nmos w=0.20u l=0.13u   $ bitcell access gate
XMgb9    VSS    RWL    VSS VSS sg13_lv_nmos w=0.20u l=0.13u   $ bitcell access gate
XMga10   VSS    RWL    VSS VSS sg13_lv_nmos w=0.20u l=0.13u   $ bitcell access gate
XMgb10   VSS    RWL    VSS VSS sg13_lv_nmos w=0.20u l=0.13u   $ bitcell access gate
XMga11   VSS    RWL    VSS VSS sg13_lv_nmos w=0.20u l=0.13u   $ bitcell access gate
XMgb11   VSS    RWL    VSS VSS sg13_lv_nmos w=0.20u l=0.13u   $ bitcell access gate
XMga12   VSS    RWL    VSS VSS sg13_lv_nmos w=0.20u l=0.13u   $ bitcell access gate
XMgb12   VSS    RWL    VSS VSS sg13_lv_nmos w=0.20u l=0.13u   $ bitcell access gate
XMga13   VSS    RWL    VSS VSS sg13_lv_nmos w=0.20u l=0.13u   $ bitcell access gate
XMgb13   VSS    RWL    VSS VSS sg13_lv_nmos w=0.20u l=0.13u   $ bitcell access gate

* ----------------------------------------------------------------------------
*  Replica bitline
* ----------------------------------------------------------------------------

XCbl     rbl    VSS    cparasitic c=5.6f   $ 16 pitches of Metal2 bitline, 0.35 fF each

Xprecharge rbl    rblb   PRE_N VDD precharge
XCmux    rbl    VSS    cparasitic c=3f     $ mux pass-gate junctions that a real bitline carries

* idle rows 0 to 12
Xcell0   rbl    rblb   VSS VDD VSS bitcell
Xcell1   rbl    rblb   VSS VDD VSS bitcell
Xcell2   rbl    rblb   VSS VDD VSS bitcell
Xcell3   rbl    rblb   VSS VDD VSS bitcell
Xcell4   rbl    rblb   VSS VDD VSS bitcell
Xcell5   rbl    rblb   VSS VDD VSS bitcell
Xcell6   rbl    rblb   VSS VDD VSS bitcell
Xcell7   rbl    rblb   VSS VDD VSS bitcell
Xcell8   rbl    rblb   VSS VDD VSS bitcell
Xcell9   rbl    rblb   VSS VDD VSS bitcell
Xcell10  rbl    rblb   VSS VDD VSS bitcell
Xcell11  rbl    rblb   VSS VDD VSS bitcell
Xcell12  rbl    rblb   VSS VDD VSS bitcell

* ----------------------------------------------------------------------------
*  Pull-down cells, rows 13 to 15
* ----------------------------------------------------------------------------

* Bitcell devices with the BLB-side node tied to VDD, so the BL-side node
* stays low from power-up and every cell discharges RBL once RWL rises.
XMa13  rbl    RWL    q13  VSS sg13_lv_nmos w=0.20u l=0.13u ad=0.034p pd=0.54u as=0.038p ps=0.38u   $ bitcell access, k = 3 gives 3x the cell current
XMab13 rblb   RWL    VDD  VSS sg13_lv_nmos w=0.20u l=0.13u ad=0.034p pd=0.54u as=0.038p ps=0.38u   $ BLB-side access, kept for the gate load
XMd13  q13    VDD    VSS  VSS sg13_lv_nmos w=0.40u l=0.13u ad=0.076p pd=0.58u as=0.068p ps=0.74u   $ bitcell pull-down, gate tied on
XMdb13 VDD    q13    VSS  VSS sg13_lv_nmos w=0.40u l=0.13u ad=0.076p pd=0.58u as=0.068p ps=0.74u   $ loads the node as in the bitcell
XMu13  q13    VDD    VDD  VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p pd=0.98u as=0.026p ps=0.49u   $ bitcell pull-up, held off

XMa14  rbl    RWL    q14  VSS sg13_lv_nmos w=0.20u l=0.13u ad=0.034p pd=0.54u as=0.038p ps=0.38u   $ as row 13
XMab14 rblb   RWL    VDD  VSS sg13_lv_nmos w=0.20u l=0.13u ad=0.034p pd=0.54u as=0.038p ps=0.38u   $ as row 13
XMd14  q14    VDD    VSS  VSS sg13_lv_nmos w=0.40u l=0.13u ad=0.076p pd=0.58u as=0.068p ps=0.74u   $ as row 13
XMdb14 VDD    q14    VSS  VSS sg13_lv_nmos w=0.40u l=0.13u ad=0.076p pd=0.58u as=0.068p ps=0.74u   $ as row 13
XMu14  q14    VDD    VDD  VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p pd=0.98u as=0.026p ps=0.49u   $ as row 13

XMa15  rbl    RWL    q15  VSS sg13_lv_nmos w=0.20u l=0.13u ad=0.034p pd=0.54u as=0.038p ps=0.38u   $ as row 13
XMab15 rblb   RWL    VDD  VSS sg13_lv_nmos w=0.20u l=0.13u ad=0.034p pd=0.54u as=0.038p ps=0.38u   $ as row 13
XMd15  q15    VDD    VSS  VSS sg13_lv_nmos w=0.40u l=0.13u ad=0.076p pd=0.58u as=0.068p ps=0.74u   $ as row 13
XMdb15 VDD    q15    VSS  VSS sg13_lv_nmos w=0.40u l=0.13u ad=0.076p pd=0.58u as=0.068p ps=0.74u   $ as row 13
XMu15  q15    VDD    VDD  VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p pd=0.98u as=0.026p ps=0.49u   $ as row 13

* ----------------------------------------------------------------------------
*  Detector
* ----------------------------------------------------------------------------

XMdetp   RDONE  rbl    VDD    VDD sg13_lv_pmos w=2.00u l=0.13u   $ 4x the NMOS width, trip point near 0.6 VDD
XMdetn   RDONE  rbl    VSS    VSS sg13_lv_nmos w=0.50u l=0.13u   $ weak side of the skew, 3 fF on RBL with XMdetp

.ends replica
