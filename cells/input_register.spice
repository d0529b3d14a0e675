* ============================================================================
*  input_register.spice  master-slave input flip-flop
* ============================================================================

.subckt input_register D CLK Q QN VDD VSS

* ----------------------------------------------------------------------------
*  Local clock
* ----------------------------------------------------------------------------
* CLK drives the transmission gates directly and one inverter makes CKB. A
* second local inverter for CK cost 50 ps of clock-to-Q at ss, which the
* address must not lose against WLEN.
XMCP   CKB  CLK  VDD  VDD  sg13_lv_pmos  w=0.45u  l=0.13u  $ unit inverter, CKB falls 60 ps after CLK at ss
XMCN   CKB  CLK  VSS  VSS  sg13_lv_nmos  w=0.3u   l=0.13u  $ unit inverter, FO 2 into four gates

* ----------------------------------------------------------------------------
*  Master, open while CLK is low
* ----------------------------------------------------------------------------
XMT1N  D    CKB  M1   VSS  sg13_lv_nmos  w=0.3u   l=0.13u  $ unit transmission gate, 1.2 fF master node
XMT1P  D    CLK  M1   VDD  sg13_lv_pmos  w=0.3u   l=0.13u  $ unit transmission gate
XMMP   M2   M1   VDD  VDD  sg13_lv_pmos  w=0.9u   l=0.13u  $ 2x unit, charges S1 (3.5 fF) through the slave gate
XMMN   M2   M1   VSS  VSS  sg13_lv_nmos  w=0.6u   l=0.13u  $ 2x unit
XMKP   MF   M2   VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.13u  $ keeper at minimum width, never fights the input gate
XMKN   MF   M2   VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  $ keeper at minimum width
XMF1N  MF   CLK  M1   VSS  sg13_lv_nmos  w=0.15u  l=0.13u  $ feedback gate, closes the loop while CLK is high
XMF1P  MF   CKB  M1   VDD  sg13_lv_pmos  w=0.15u  l=0.13u  $ feedback gate

* ----------------------------------------------------------------------------
*  Slave, open while CLK is high
* ----------------------------------------------------------------------------
XMT2N  M2   CLK  S1   VSS  sg13_lv_nmos  w=0.45u  l=0.13u  $ opens with the CLK edge itself, 1.5x unit for the S1 load
XMT2P  M2   CKB  S1   VDD  sg13_lv_pmos  w=0.45u  l=0.13u  $ completes the rising S1 edge once CKB falls
XMSP   S2   S1   VDD  VDD  sg13_lv_pmos  w=0.9u   l=0.13u  $ 2x unit, QN trails Q by this stage, FO 1.6
XMSN   S2   S1   VSS  VSS  sg13_lv_nmos  w=0.6u   l=0.13u  $ 2x unit
XMLP   SF   S2   VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.13u  $ keeper at minimum width
XMLN   SF   S2   VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  $ keeper at minimum width
XMF2N  SF   CKB  S1   VSS  sg13_lv_nmos  w=0.15u  l=0.13u  $ feedback gate, closes the loop while CLK is low
XMF2P  SF   CLK  S1   VDD  sg13_lv_pmos  w=0.15u  l=0.13u  $ feedback gate

* ----------------------------------------------------------------------------
*  Outputs
* ----------------------------------------------------------------------------
* Q and QN each drive two predecoder inputs and their wire, about 5 fF.
XMQP   Q    S1   VDD  VDD  sg13_lv_pmos  w=0.9u   l=0.13u  $ 2x unit, FO 2.5 into 5 fF
XMQN   Q    S1   VSS  VSS  sg13_lv_nmos  w=0.6u   l=0.13u  $ 2x unit
XMNP   QN   S2   VDD  VDD  sg13_lv_pmos  w=0.9u   l=0.13u  $ 2x unit, FO 2.5 into 5 fF
XMNN   QN   S2   VSS  VSS  sg13_lv_nmos  w=0.6u   l=0.13u  $ 2x unit

.ends input_register
