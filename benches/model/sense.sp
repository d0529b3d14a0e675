Grolen model bench: offset sensitivities of the sense amplifier
* ============================================================================
*  sense.sp  Sense amplifier and mux, one copy a shifted device
* ============================================================================

.include $SIGNOFF_HEADER
.include $ROOT/cells/column_mux.spice
.include $ROOT/cells/sense_amp.spice

* Inputs at VDD - 70 mV as in the offset search, bitline load from the
* capacitance run of the column.
.param vcm = {vdd - 0.07}
.param bitline = $BITLINE_CAP

VDD      vdd      0  {vdd}
VDDX     vddx     0  {vdd}

* ----------------------------------------------------------------------------
*  Input levels
* ----------------------------------------------------------------------------
VCM      common   0  {vcm}
VP1      plus1    0  {vcm + 0.5 * $PROBE_INPUT}
VN1      minus1   0  {vcm - 0.5 * $PROBE_INPUT}
VP2      plus2    0  {vcm + $PROBE_INPUT}
VN2      minus2   0  {vcm - $PROBE_INPUT}
VSTROBE  strobe   0  PWL(0 0 200p 0 220p {vdd})

* ----------------------------------------------------------------------------
*  One copy: bitline load, mux, amplifier, strobe drivers
* ----------------------------------------------------------------------------
* The read mux stays open through the decision, as in a read, where the
* amplifier's own outputs close it once they have separated.
.subckt probe BL_SOURCE BLB_SOURCE STROBE VDD VDDX
XRbl     BL_SOURCE  bl   Rparasitic r=2k
XRblb    BLB_SOURCE blb  Rparasitic r=2k
XCbl     bl       0  cparasitic c={bitline}
XCblb    blb      0  cparasitic c={bitline}
Xmux     bl blb VDD VDD 0 VDD 0 0 sbl sblb VDD VDD VDD 0 column_mux
Xsense   sbl sblb sae so sob VDD 0 sense_amp
Xsae     sae      STROBE VDDX 0 sg13g2_buf_4
XCsae    sae      0  cparasitic c=20f
XCso     so       0  cparasitic c=5f
XCsob    sob      0  cparasitic c=5f
.ends probe

* reference copies: no shift, and the probe input once and twice
Xnominal common common strobe vdd vddx probe
Xonce    plus1  minus1 strobe vdd vddx probe
Xtwice   plus2  minus2 strobe vdd vddx probe
$INSTANCES

* ----------------------------------------------------------------------------
*  Latch differential of every copy
* ----------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
option klu
$SHIFTS
tran 5p 2n
rusage traniter tranpoints
$WRITE
.endc

.end
