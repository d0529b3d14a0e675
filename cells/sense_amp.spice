* ============================================================================
*  sense_amp.spice  latch-type sense amplifier
* ============================================================================

.subckt sense_amp SBL SBLB SAE SO SOB VDD VSS

* ----------------------------------------------------------------------------
*  Latch core
* ----------------------------------------------------------------------------

* tail
XMtail   tail   SAE    VSS    VSS sg13_lv_nmos w=2.0u l=0.13u ng=2   $ 0.8 mA peak at tt (400 uA/um at full drive), 0.4 ns resolve at ss

* input pair
XMin     drain  SBL    tail   VSS sg13_lv_nmos w=3.2u l=0.3u  ng=2   $ 0.96 um2, Pelgrom 3.9 mV um gives 4.0 mV a device
XMinb    drainb SBLB   tail   VSS sg13_lv_nmos w=3.2u l=0.3u  ng=2   $ as XMin, 5.7 mV pair sigma before the latch share

* cross-coupled pair
XMn      latch  latchb drain  VSS sg13_lv_nmos w=1.5u l=0.3u         $ 0.45 um2, share divided by the pair gain
XMnb     latchb latch  drainb VSS sg13_lv_nmos w=1.5u l=0.3u         $ as XMn
XMp      latch  latchb VDD    VDD sg13_lv_pmos w=1.0u l=0.3u         $ 0.3 um2, PMOS 2.2 mV um gives 4 mV before gain
XMpb     latchb latch  VDD    VDD sg13_lv_pmos w=1.0u l=0.3u         $ as XMp

* ----------------------------------------------------------------------------
*  Reset
* ----------------------------------------------------------------------------

XMrl     latch  SAE    VDD    VDD sg13_lv_pmos w=0.5u l=0.13u        $ restores 6 fF of latch node in 0.1 ns
XMrlb    latchb SAE    VDD    VDD sg13_lv_pmos w=0.5u l=0.13u        $ as XMrl
XMrd     drain  SAE    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u        $ clears the pair drains, so no decision is remembered
XMrdb    drainb SAE    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u        $ as XMrd

* ----------------------------------------------------------------------------
*  Output buffers
* ----------------------------------------------------------------------------

* Both latch nodes sit high in reset, so SO and SOB are low until SAE rises.
* Keep the inverter threshold near VDD/2. Both nodes droop together before the
* latch regenerates, and a higher threshold passes that droop to the losing
* output as a glitch (0.6 V at ff with a 1.2/0.4 inverter).
XMso_n   SO     latch  VSS    VSS sg13_lv_nmos w=0.5u l=0.13u        $ threshold near VDD/2, losing output under 0.26 V at ff
XMso_p   SO     latch  VDD    VDD sg13_lv_pmos w=0.8u l=0.13u        $ output latch input and 5 fF of wire
XMsob_n  SOB    latchb VSS    VSS sg13_lv_nmos w=0.5u l=0.13u        $ as XMso_n
XMsob_p  SOB    latchb VDD    VDD sg13_lv_pmos w=0.8u l=0.13u        $ as XMso_p

.ends sense_amp
