* ============================================================================
*  precharge.spice  bitline precharge and equalizer
* ============================================================================

.subckt precharge BL BLB PRE_N VDD

* pull-up
* 0.30 um restores the drawn bitline (about 30 fF) from a write to VDD-50 mV
* 0.99 ns after PRE_N falls at ss -40 C (write_time, extracted column), a
* 1.5x margin on 1.5 ns that keeps PRE_N load small. The written row is
* still open for the first 0.73 ns of that, since a write closes its
* wordline through the decoder.
XMP1 BL  PRE_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMP2 BLB PRE_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u

* equalizer
* shares the full-swing bitline charge first, so the pull-ups start at VDD/2
XMEQ BL  PRE_N BLB VDD sg13_lv_pmos w=0.20u l=0.13u

.ends precharge
