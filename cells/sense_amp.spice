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
XMin     drain  SBL    tail   VSS sg13_lv_nmos w=4.8u l=0.3u  ng=2   $ 1.44 um2, 3.3 mV a device, the largest share of the offset at ff
XMinb    drainb SBLB   tail   VSS sg13_lv_nmos w=4.8u l=0.3u  ng=2   $ as XMin, drawn as two fingers common-centroid with XMin

* cross-coupled pair
XMn      latch  latchb drain  VSS sg13_lv_nmos w=4.0u l=0.3u  ng=2   $ 1.2 um2, 3.6 mV a device before the pair gain
XMnb     latchb latch  drainb VSS sg13_lv_nmos w=4.0u l=0.3u  ng=2   $ as XMn
XMp      latch  latchb VDD    VDD sg13_lv_pmos w=1.0u l=0.3u         $ 0.3 um2, 2.0 um added 60 ps at ss -40 C for no gain in sigma
XMpb     latchb latch  VDD    VDD sg13_lv_pmos w=1.0u l=0.3u         $ as XMp

* ----------------------------------------------------------------------------
*  Reset
* ----------------------------------------------------------------------------

XMrl     latch  SAE    VDD    VDD sg13_lv_pmos w=0.5u l=0.13u        $ latch node back to VDD - 50 mV 0.38 ns after SAE falls at ss -40 C
XMrlb    latchb SAE    VDD    VDD sg13_lv_pmos w=0.5u l=0.13u        $ as XMrl
XMrd     drain  SAE    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u        $ clears the pair drains in 0.4 ns, so no decision is remembered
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
