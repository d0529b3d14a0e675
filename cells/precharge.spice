* ============================================================================
*  precharge.spice  bitline precharge and equalizer
* ============================================================================

.subckt precharge BL BLB PRE_N VDD

* pull-up
XMP1 BL  PRE_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XMP2 BLB PRE_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u

* equalizer
XMEQ BL  PRE_N BLB VDD sg13_lv_pmos w=0.30u l=0.13u

.ends precharge
