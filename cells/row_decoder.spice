* ============================================================================
*  row_decoder.spice  4-to-16 row decoder, active-low outputs
* ============================================================================

.subckt row_decoder A1 A1_N A2 A2_N A3 A3_N A4 A4_N WLEN RWLB WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15 MARGIN RWLB2 VDD VSS

* ----------------------------------------------------------------------------
*  Predecoder A1 A2, gated by WLEN
* ----------------------------------------------------------------------------
* WLEN is folded in here, so it loads 4 gates instead of 16. WLEN arrives
* last and sits at the top of each NMOS stack. PB_k serves rows k, k+4,
* k+8 and k+12, so its drawn line runs the height of the array.
* The line loads are those of the drawn decoder's extraction. The LVS of
* the drawn cell compares a copy without them (build/generated).
* PB0 = A2_N A1_N
XMB0N1  NB0   WLEN  SB01  VSS  sg13_lv_nmos  w=0.9u   l=0.13u  $ stack of 3, 3x unit width for unit pull-down
XMB0N2  SB01  A2_N  SB02  VSS  sg13_lv_nmos  w=0.9u   l=0.13u
XMB0N3  SB02  A1_N  VSS   VSS  sg13_lv_nmos  w=0.9u   l=0.13u
XMB0P1  NB0   WLEN  VDD   VDD  sg13_lv_pmos  w=0.6u   l=0.13u  $ PB fall ends the wordline, FO 2 into the line inverter
XMB0P2  NB0   A2_N  VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u  $ address pull-ups are off the timed path, unit width
XMB0P3  NB0   A1_N  VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u
XMB0IP  PB0   NB0   VDD   VDD  sg13_lv_pmos  w=1.6u   l=0.15u  $ FO 5 into 16 fF (12 fF of line, 4 row gates), L 0.15 um halves the standby leakage of this off PMOS
XMB0IN  PB0   NB0   VSS   VSS  sg13_lv_nmos  w=0.8u   l=0.13u  $ pull-down at half the PMOS width, fall is not timed
XCB0    PB0   VSS   cparasitic c=11.4f                        $ drawn line, the height of the rows

* PB1 = A2_N A1, sized as PB0
XMB1N1  NB1   WLEN  SB11  VSS  sg13_lv_nmos  w=0.9u   l=0.13u
XMB1N2  SB11  A2_N  SB12  VSS  sg13_lv_nmos  w=0.9u   l=0.13u
XMB1N3  SB12  A1    VSS   VSS  sg13_lv_nmos  w=0.9u   l=0.13u
XMB1P1  NB1   WLEN  VDD   VDD  sg13_lv_pmos  w=0.6u   l=0.13u
XMB1P2  NB1   A2_N  VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u
XMB1P3  NB1   A1    VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u
XMB1IP  PB1   NB1   VDD   VDD  sg13_lv_pmos  w=1.6u   l=0.15u
XMB1IN  PB1   NB1   VSS   VSS  sg13_lv_nmos  w=0.8u   l=0.13u
XCB1    PB1   VSS   cparasitic c=12.1f

* PB2 = A2 A1_N, sized as PB0
XMB2N1  NB2   WLEN  SB21  VSS  sg13_lv_nmos  w=0.9u   l=0.13u
XMB2N2  SB21  A2    SB22  VSS  sg13_lv_nmos  w=0.9u   l=0.13u
XMB2N3  SB22  A1_N  VSS   VSS  sg13_lv_nmos  w=0.9u   l=0.13u
XMB2P1  NB2   WLEN  VDD   VDD  sg13_lv_pmos  w=0.6u   l=0.13u
XMB2P2  NB2   A2    VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u
XMB2P3  NB2   A1_N  VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u
XMB2IP  PB2   NB2   VDD   VDD  sg13_lv_pmos  w=1.6u   l=0.15u
XMB2IN  PB2   NB2   VSS   VSS  sg13_lv_nmos  w=0.8u   l=0.13u
XCB2    PB2   VSS   cparasitic c=11.7f

* PB3 = A2 A1, sized as PB0
XMB3N1  NB3   WLEN  SB31  VSS  sg13_lv_nmos  w=0.9u   l=0.13u
XMB3N2  SB31  A2    SB32  VSS  sg13_lv_nmos  w=0.9u   l=0.13u
XMB3N3  SB32  A1    VSS   VSS  sg13_lv_nmos  w=0.9u   l=0.13u
XMB3P1  NB3   WLEN  VDD   VDD  sg13_lv_pmos  w=0.6u   l=0.13u
XMB3P2  NB3   A2    VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u
XMB3P3  NB3   A1    VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u
XMB3IP  PB3   NB3   VDD   VDD  sg13_lv_pmos  w=1.6u   l=0.15u
XMB3IN  PB3   NB3   VSS   VSS  sg13_lv_nmos  w=0.8u   l=0.13u
XCB3    PB3   VSS   cparasitic c=11.3f

* ----------------------------------------------------------------------------
*  Predecoder A3 A4
* ----------------------------------------------------------------------------
* PA_j serves the four neighbouring rows 4j to 4j+3. Its short line
* settles with the address, ahead of WLEN, so it is off the timed path.
* PA0 = A4_N A3_N
XMA0N1  NA0   A4_N  SA0   VSS  sg13_lv_nmos  w=0.6u   l=0.13u  $ stack of 2, 2x unit width
XMA0N2  SA0   A3_N  VSS   VSS  sg13_lv_nmos  w=0.6u   l=0.13u
XMA0P1  NA0   A4_N  VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u  $ unit pull-up, FO 2.5 into the line inverter
XMA0P2  NA0   A3_N  VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u
XMA0IP  PA0   NA0   VDD   VDD  sg13_lv_pmos  w=1.6u   l=0.15u  $ sizes as PB, 7 fF of line settles before WLEN
XMA0IN  PA0   NA0   VSS   VSS  sg13_lv_nmos  w=0.8u   l=0.13u
XCA0    PA0   VSS   cparasitic c=7.3f                         $ drawn line, four rows

* PA1 = A4_N A3, sized as PA0
XMA1N1  NA1   A4_N  SA1   VSS  sg13_lv_nmos  w=0.6u   l=0.13u
XMA1N2  SA1   A3    VSS   VSS  sg13_lv_nmos  w=0.6u   l=0.13u
XMA1P1  NA1   A4_N  VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u
XMA1P2  NA1   A3    VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u
XMA1IP  PA1   NA1   VDD   VDD  sg13_lv_pmos  w=1.6u   l=0.15u
XMA1IN  PA1   NA1   VSS   VSS  sg13_lv_nmos  w=0.8u   l=0.13u
XCA1    PA1   VSS   cparasitic c=7.3f

* PA2 = A4 A3_N, sized as PA0
XMA2N1  NA2   A4    SA2   VSS  sg13_lv_nmos  w=0.6u   l=0.13u
XMA2N2  SA2   A3_N  VSS   VSS  sg13_lv_nmos  w=0.6u   l=0.13u
XMA2P1  NA2   A4    VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u
XMA2P2  NA2   A3_N  VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u
XMA2IP  PA2   NA2   VDD   VDD  sg13_lv_pmos  w=1.6u   l=0.15u
XMA2IN  PA2   NA2   VSS   VSS  sg13_lv_nmos  w=0.8u   l=0.13u
XCA2    PA2   VSS   cparasitic c=7.3f

* PA3 = A4 A3, sized as PA0
XMA3N1  NA3   A4    SA3   VSS  sg13_lv_nmos  w=0.6u   l=0.13u
XMA3N2  SA3   A3    VSS   VSS  sg13_lv_nmos  w=0.6u   l=0.13u
XMA3P1  NA3   A4    VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u
XMA3P2  NA3   A3    VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u
XMA3IP  PA3   NA3   VDD   VDD  sg13_lv_pmos  w=1.6u   l=0.15u
XMA3IN  PA3   NA3   VSS   VSS  sg13_lv_nmos  w=0.8u   l=0.13u
XCA3    PA3   VSS   cparasitic c=7.0f

* ----------------------------------------------------------------------------
*  Row NAND2, WLBi low for row i = A4 A3 A2 A1
* ----------------------------------------------------------------------------
* PB carries the WLEN edge and drives the top of the stack. Every row is
* sized as row 0.
XMR0N1   WLB0   PB0  SR0   VSS  sg13_lv_nmos  w=0.6u   l=0.13u  $ stack of 2 into 1.6 fF of wordline driver, FO 1.5
XMR0N2   SR0    PA0  VSS   VSS  sg13_lv_nmos  w=0.6u   l=0.13u
XMR0P1   WLB0   PB0  VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u  $ unit pull-up, WLB rise turns the wordline off
XMR0P2   WLB0   PA0  VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u

XMR1N1   WLB1   PB1  SR1   VSS  sg13_lv_nmos  w=0.6u   l=0.13u
XMR1N2   SR1    PA0  VSS   VSS  sg13_lv_nmos  w=0.6u   l=0.13u
XMR1P1   WLB1   PB1  VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u
XMR1P2   WLB1   PA0  VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u

XMR2N1   WLB2   PB2  SR2   VSS  sg13_lv_nmos  w=0.6u   l=0.13u
XMR2N2   SR2    PA0  VSS   VSS  sg13_lv_nmos  w=0.6u   l=0.13u
XMR2P1   WLB2   PB2  VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u
XMR2P2   WLB2   PA0  VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u

XMR3N1   WLB3   PB3  SR3   VSS  sg13_lv_nmos  w=0.6u   l=0.13u
XMR3N2   SR3    PA0  VSS   VSS  sg13_lv_nmos  w=0.6u   l=0.13u
XMR3P1   WLB3   PB3  VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u
XMR3P2   WLB3   PA0  VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u

XMR4N1   WLB4   PB0  SR4   VSS  sg13_lv_nmos  w=0.6u   l=0.13u
XMR4N2   SR4    PA1  VSS   VSS  sg13_lv_nmos  w=0.6u   l=0.13u
XMR4P1   WLB4   PB0  VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u
XMR4P2   WLB4   PA1  VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u

XMR5N1   WLB5   PB1  SR5   VSS  sg13_lv_nmos  w=0.6u   l=0.13u
XMR5N2   SR5    PA1  VSS   VSS  sg13_lv_nmos  w=0.6u   l=0.13u
XMR5P1   WLB5   PB1  VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u
XMR5P2   WLB5   PA1  VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u

XMR6N1   WLB6   PB2  SR6   VSS  sg13_lv_nmos  w=0.6u   l=0.13u
XMR6N2   SR6    PA1  VSS   VSS  sg13_lv_nmos  w=0.6u   l=0.13u
XMR6P1   WLB6   PB2  VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u
XMR6P2   WLB6   PA1  VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u

XMR7N1   WLB7   PB3  SR7   VSS  sg13_lv_nmos  w=0.6u   l=0.13u
XMR7N2   SR7    PA1  VSS   VSS  sg13_lv_nmos  w=0.6u   l=0.13u
XMR7P1   WLB7   PB3  VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u
XMR7P2   WLB7   PA1  VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u

XMR8N1   WLB8   PB0  SR8   VSS  sg13_lv_nmos  w=0.6u   l=0.13u
XMR8N2   SR8    PA2  VSS   VSS  sg13_lv_nmos  w=0.6u   l=0.13u
XMR8P1   WLB8   PB0  VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u
XMR8P2   WLB8   PA2  VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u

XMR9N1   WLB9   PB1  SR9   VSS  sg13_lv_nmos  w=0.6u   l=0.13u
XMR9N2   SR9    PA2  VSS   VSS  sg13_lv_nmos  w=0.6u   l=0.13u
XMR9P1   WLB9   PB1  VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u
XMR9P2   WLB9   PA2  VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u

XMR10N1  WLB10  PB2  SR10  VSS  sg13_lv_nmos  w=0.6u   l=0.13u
XMR10N2  SR10   PA2  VSS   VSS  sg13_lv_nmos  w=0.6u   l=0.13u
XMR10P1  WLB10  PB2  VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u
XMR10P2  WLB10  PA2  VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u

XMR11N1  WLB11  PB3  SR11  VSS  sg13_lv_nmos  w=0.6u   l=0.13u
XMR11N2  SR11   PA2  VSS   VSS  sg13_lv_nmos  w=0.6u   l=0.13u
XMR11P1  WLB11  PB3  VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u
XMR11P2  WLB11  PA2  VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u

XMR12N1  WLB12  PB0  SR12  VSS  sg13_lv_nmos  w=0.6u   l=0.13u
XMR12N2  SR12   PA3  VSS   VSS  sg13_lv_nmos  w=0.6u   l=0.13u
XMR12P1  WLB12  PB0  VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u
XMR12P2  WLB12  PA3  VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u

XMR13N1  WLB13  PB1  SR13  VSS  sg13_lv_nmos  w=0.6u   l=0.13u
XMR13N2  SR13   PA3  VSS   VSS  sg13_lv_nmos  w=0.6u   l=0.13u
XMR13P1  WLB13  PB1  VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u
XMR13P2  WLB13  PA3  VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u

XMR14N1  WLB14  PB2  SR14  VSS  sg13_lv_nmos  w=0.6u   l=0.13u
XMR14N2  SR14   PA3  VSS   VSS  sg13_lv_nmos  w=0.6u   l=0.13u
XMR14P1  WLB14  PB2  VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u
XMR14P2  WLB14  PA3  VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u

XMR15N1  WLB15  PB3  SR15  VSS  sg13_lv_nmos  w=0.6u   l=0.13u
XMR15N2  SR15   PA3  VSS   VSS  sg13_lv_nmos  w=0.6u   l=0.13u
XMR15P1  WLB15  PB3  VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u
XMR15P2  WLB15  PA3  VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u

* ----------------------------------------------------------------------------
*  Replica row
* ----------------------------------------------------------------------------
* A copy of the PB0 predecoder, its line and a row NAND2, with the address
* inputs tied on, so the replica wordline leaves WLEN through the same two
* stages as a real one. The margin row NAND2 and two gate pairs stand for
* the other row NAND2s that a PB line drives. PAR is drawn on the PA track
* above PA3 with a spur that brings its wire load to that of a PB line.
XMRAN1  NAR   WLEN  SAR1  VSS  sg13_lv_nmos  w=0.9u   l=0.13u  $ as PB0
XMRAN2  SAR1  VDD   SAR2  VSS  sg13_lv_nmos  w=0.9u   l=0.13u
XMRAN3  SAR2  VDD   VSS   VSS  sg13_lv_nmos  w=0.9u   l=0.13u
XMRAP1  NAR   WLEN  VDD   VDD  sg13_lv_pmos  w=0.6u   l=0.13u
XMRAP2  NAR   VDD   VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u
XMRAP3  NAR   VDD   VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u
XMRAIP  PAR   NAR   VDD   VDD  sg13_lv_pmos  w=1.6u   l=0.15u
XMRAIN  PAR   NAR   VSS   VSS  sg13_lv_nmos  w=0.8u   l=0.13u
XCAR    PAR   VSS   cparasitic c=10.7f                        $ drawn line and spur

XMRRN1  RWLB  PAR   SRR   VSS  sg13_lv_nmos  w=0.6u   l=0.13u  $ as row 0
XMRRN2  SRR   VDD   VSS   VSS  sg13_lv_nmos  w=0.6u   l=0.13u
XMRRP1  RWLB  PAR   VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u
XMRRP2  RWLB  VDD   VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u

* margin replica row
* MARGIN opens the second replica wordline with the first, through the same
* NAND2 as a row, so the margin cells join the pull-down from the start.
XMRMN1  RWLB2 PAR   SRM   VSS  sg13_lv_nmos  w=0.6u   l=0.13u  $ as row 0
XMRMN2  SRM   MARGIN VSS  VSS  sg13_lv_nmos  w=0.6u   l=0.13u
XMRMP1  RWLB2 PAR   VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u
XMRMP2  RWLB2 MARGIN VDD  VDD  sg13_lv_pmos  w=0.45u  l=0.13u

XMRL1N  VSS   PAR   VSS   VSS  sg13_lv_nmos  w=0.6u   l=0.13u  $ gate load of a row NAND2
XMRL1P  VDD   PAR   VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u
XMRL2N  VSS   PAR   VSS   VSS  sg13_lv_nmos  w=0.6u   l=0.13u
XMRL2P  VDD   PAR   VDD   VDD  sg13_lv_pmos  w=0.45u  l=0.13u

.ends row_decoder
