* periphery_loads: wordline and register loads for the periphery benches

* ----------------------------------------------------------------------------
*  Wordline, 16 cell pitches
* ----------------------------------------------------------------------------
* Each pitch is 3.0 um of Metal1 and two access gates (W 0.3 um, L 0.13 um).
* The BL-side access sees a stored 0, the BLB side a stored 1, with both
* bitlines precharged. VBL is a bench supply, so the cell current stays out
* of the driver supply.
.subckt wordline_load WL FAR VBL VSS
XR1  WL  w1  Rparasitic r=2.6
XC1  w1  VSS cparasitic c=0.45f
XMA1  VBL w1  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMB1  VBL w1  VBL VSS sg13_lv_nmos w=0.3u l=0.13u
XR2  w1  w2  Rparasitic r=2.6
XC2  w2  VSS cparasitic c=0.45f
XMA2  VBL w2  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMB2  VBL w2  VBL VSS sg13_lv_nmos w=0.3u l=0.13u
XR3  w2  w3  Rparasitic r=2.6
XC3  w3  VSS cparasitic c=0.45f
XMA3  VBL w3  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMB3  VBL w3  VBL VSS sg13_lv_nmos w=0.3u l=0.13u
XR4  w3  w4  Rparasitic r=2.6
XC4  w4  VSS cparasitic c=0.45f
XMA4  VBL w4  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMB4  VBL w4  VBL VSS sg13_lv_nmos w=0.3u l=0.13u
XR5  w4  w5  Rparasitic r=2.6
XC5  w5  VSS cparasitic c=0.45f
XMA5  VBL w5  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMB5  VBL w5  VBL VSS sg13_lv_nmos w=0.3u l=0.13u
XR6  w5  w6  Rparasitic r=2.6
XC6  w6  VSS cparasitic c=0.45f
XMA6  VBL w6  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMB6  VBL w6  VBL VSS sg13_lv_nmos w=0.3u l=0.13u
XR7  w6  w7  Rparasitic r=2.6
XC7  w7  VSS cparasitic c=0.45f
XMA7  VBL w7  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMB7  VBL w7  VBL VSS sg13_lv_nmos w=0.3u l=0.13u
XR8  w7  w8  Rparasitic r=2.6
XC8  w8  VSS cparasitic c=0.45f
XMA8  VBL w8  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMB8  VBL w8  VBL VSS sg13_lv_nmos w=0.3u l=0.13u
XR9  w8  w9  Rparasitic r=2.6
XC9  w9  VSS cparasitic c=0.45f
XMA9  VBL w9  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMB9  VBL w9  VBL VSS sg13_lv_nmos w=0.3u l=0.13u
XR10 w9  w10 Rparasitic r=2.6
XC10 w10 VSS cparasitic c=0.45f
XMA10 VBL w10 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMB10 VBL w10 VBL VSS sg13_lv_nmos w=0.3u l=0.13u
XR11 w10 w11 Rparasitic r=2.6
XC11 w11 VSS cparasitic c=0.45f
XMA11 VBL w11 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMB11 VBL w11 VBL VSS sg13_lv_nmos w=0.3u l=0.13u
XR12 w11 w12 Rparasitic r=2.6
XC12 w12 VSS cparasitic c=0.45f
XMA12 VBL w12 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMB12 VBL w12 VBL VSS sg13_lv_nmos w=0.3u l=0.13u
XR13 w12 w13 Rparasitic r=2.6
XC13 w13 VSS cparasitic c=0.45f
XMA13 VBL w13 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMB13 VBL w13 VBL VSS sg13_lv_nmos w=0.3u l=0.13u
XR14 w13 w14 Rparasitic r=2.6
XC14 w14 VSS cparasitic c=0.45f
XMA14 VBL w14 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMB14 VBL w14 VBL VSS sg13_lv_nmos w=0.3u l=0.13u
XR15 w14 w15 Rparasitic r=2.6
XC15 w15 VSS cparasitic c=0.45f
XMA15 VBL w15 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMB15 VBL w15 VBL VSS sg13_lv_nmos w=0.3u l=0.13u
XR16 w15 FAR Rparasitic r=2.6
XC16 FAR VSS cparasitic c=0.45f
XMA16 VBL FAR VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMB16 VBL FAR VBL VSS sg13_lv_nmos w=0.3u l=0.13u
.ends wordline_load
