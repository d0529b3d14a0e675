* ============================================================================
*  sense_amp.spice  latch-type sense amplifier
* ============================================================================

.subckt sense_amp SBL SBLB SAE SO SOB VDD VSS

* ----------------------------------------------------------------------------
*  Latch core
* ----------------------------------------------------------------------------

* tail
XMtail   tail   SAE    VSS    VSS sg13_lv_nmos w=2.0u l=0.13u ng=2   $ 0.8 mA at 1.08 V ss, sets the 0.2 ns resolve with 100 mV in

* input pair
XMin     drain  SBL    tail   VSS sg13_lv_nmos w=2.4u l=0.3u  ng=2   $ 0.72 um2, Pelgrom 3.9 mV um gives 6.5 mV pair sigma
XMinb    drainb SBLB   tail   VSS sg13_lv_nmos w=2.4u l=0.3u  ng=2   $ as XMin, gates work from VDD down to VDD - 0.7 V

* cross-coupled pair
XMn      latch  latchb drain  VSS sg13_lv_nmos w=1.0u l=0.2u         $ longer than minimum, input-referred share under 2 mV
XMnb     latchb latch  drainb VSS sg13_lv_nmos w=1.0u l=0.2u         $ as XMn
XMp      latch  latchb VDD    VDD sg13_lv_pmos w=0.8u l=0.2u         $ regeneration, holds the high side against 5 fF
XMpb     latchb latch  VDD    VDD sg13_lv_pmos w=0.8u l=0.2u         $ as XMp

* ----------------------------------------------------------------------------
*  Reset
* ----------------------------------------------------------------------------

XMrl     latch  SAE    VDD    VDD sg13_lv_pmos w=0.5u l=0.13u        $ restores 5 fF in 0.1 ns
XMrlb    latchb SAE    VDD    VDD sg13_lv_pmos w=0.5u l=0.13u        $ as XMrl
XMrd     drain  SAE    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u        $ clears the pair drains, removes history
XMrdb    drainb SAE    VDD    VDD sg13_lv_pmos w=0.3u l=0.13u        $ as XMrd

* ----------------------------------------------------------------------------
*  Output buffers
* ----------------------------------------------------------------------------

* Both latch nodes are high in reset, so SO and SOB sit low until SAE fires.
XMso_n   SO     latch  VSS    VSS sg13_lv_nmos w=0.5u l=0.13u        $ fan-out 3 from the latch node
XMso_p   SO     latch  VDD    VDD sg13_lv_pmos w=1.2u l=0.13u        $ drives the output latch and 10 fF of wire in 40 ps
XMsob_n  SOB    latchb VSS    VSS sg13_lv_nmos w=0.5u l=0.13u        $ as XMso_n
XMsob_p  SOB    latchb VDD    VDD sg13_lv_pmos w=1.2u l=0.13u        $ as XMso_p

.ends sense_amp
