* ============================================================================
*  sense_amp.spice  latch-type sense amplifier
* ============================================================================

.subckt sense_amp SBL SBLB SAE SO SOB VDD VSS

* ----------------------------------------------------------------------------
*  Latch core
* ----------------------------------------------------------------------------

* tail
XMtail   tail   SAE    VSS    VSS sg13_lv_nmos w=4.0u l=0.13u ng=4   $ 35 ps faster at ss -40 C than 2.0 um, SAE load 9.8 fF at tt

* input pair
XMin     drain  SBL    tail   VSS sg13_lv_nmos w=4.8u l=0.13u ng=2   $ 0.62 um2, 4.9 mV a device; L 0.13 for speed, 6.7 mV sigma at ss and 11.8 at ff
XMinb    drainb SBLB   tail   VSS sg13_lv_nmos w=4.8u l=0.13u ng=2   $ as XMin, two fingers round its own drain, tail at both ends

* cross-coupled pair
XMn      latch  latchb drain  VSS sg13_lv_nmos w=3.0u l=0.18u ng=2   $ 0.54 um2, 5.3 mV a device; its offset reaches the input almost 1:1 at ff
XMnb     latchb latch  drainb VSS sg13_lv_nmos w=3.0u l=0.18u ng=2   $ as XMn
XMp      latch  latchb VDD    VDD sg13_lv_pmos w=0.4u l=0.13u        $ light pull-up, 6 ps faster at ss -40 C than 0.6 um; 1.0 um did not lower the ff sigma
XMpb     latchb latch  VDD    VDD sg13_lv_pmos w=0.4u l=0.13u        $ as XMp

* ----------------------------------------------------------------------------
*  Reset
* ----------------------------------------------------------------------------

XMrl     latch  SAE    VDD    VDD sg13_lv_pmos w=0.5u l=0.13u        $ latch node back to VDD - 50 mV 0.38 ns after SAE falls at ss -40 C
XMrlb    latchb SAE    VDD    VDD sg13_lv_pmos w=0.5u l=0.13u        $ as XMrl
XMrd     drain  SAE    VDD    VDD sg13_lv_pmos w=0.2u l=0.13u        $ clears the pair drains within the reset, 0.2 um keeps the drain load low
XMrdb    drainb SAE    VDD    VDD sg13_lv_pmos w=0.2u l=0.13u        $ as XMrd

* ----------------------------------------------------------------------------
*  Output buffers
* ----------------------------------------------------------------------------

* Both latch nodes sit high in reset, so SO and SOB are low until SAE rises.
* Both nodes droop together before the latch regenerates, and the inverter
* threshold passes that droop to the losing output, which feeds the resolved
* NOR that closes the read mux and the output latch. A 3.6/1.5 inverter
* leaves 10 mV on the losing output at ss and 0.17 V at ff (sense_resolve),
* where 4.0/1.0 left 0.30 V at ff and 1.2/0.4 left 0.6 V, so it is not
* skewed further.
XMso_n   SO     latch  VSS    VSS sg13_lv_nmos w=1.5u l=0.13u        $ 2.4:1 with the PMOS, 200 ps at ss -40 C against 231 ps at 1.6:1
XMso_p   SO     latch  VDD    VDD sg13_lv_pmos w=3.6u l=0.13u        $ output latch, resolved NOR and 5 fF of wire, 12 fF
XMsob_n  SOB    latchb VSS    VSS sg13_lv_nmos w=1.5u l=0.13u        $ as XMso_n
XMsob_p  SOB    latchb VDD    VDD sg13_lv_pmos w=3.6u l=0.13u        $ as XMso_p

.ends sense_amp
