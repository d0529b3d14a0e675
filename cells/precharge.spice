* ============================================================================
*  precharge.spice  bitline precharge and equalizer
* ============================================================================

.subckt precharge BL BLB PRE_N VDD

* pull-up
* 0.30 um restores a 0 V bitline of 14.5 fF to VDD-50 mV in 0.40 ns at ss
* (array_precharge), a 3.7x margin on 1.5 ns that keeps PRE_N load small
XMP1 BL  PRE_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMP2 BLB PRE_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u

* equalizer
* shares the full-swing bitline charge first, so the pull-ups start at VDD/2
XMEQ BL  PRE_N BLB VDD sg13_lv_pmos w=0.20u l=0.13u

.ends precharge
