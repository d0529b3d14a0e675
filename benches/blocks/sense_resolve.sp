Grolen sense amplifier resolve time
* ============================================================================
*  sense_resolve.sp  sense amplifier resolve time, 100 mV in
* ============================================================================


.param swing = 0.1

* ----------------------------------------------------------------------------
*  Supplies
* ----------------------------------------------------------------------------

VDD      vdd      0  {vdd}
VDDX     vddx     0  {vdd}

* ----------------------------------------------------------------------------
*  Bitline sources
* ----------------------------------------------------------------------------

* A read of 1 (BLB falls) and then a read of 0 (BL falls), one strobe each.
VBL      bl_src   0  PWL(0 {vdd} 1.5n {vdd} 1.6n {vdd - swing})
VBLB     blb_src  0  PWL(0 {vdd} 50p {vdd} 150p {vdd - swing} 1.5n {vdd - swing} 1.6n {vdd})
RBL      bl_src   bl_16   2k
RBLB     blb_src  blb_16  2k

* ----------------------------------------------------------------------------
*  Column: bitline wire, cells, precharge
* ----------------------------------------------------------------------------

XRbl0   bl_0   bl_1   Rparasitic r=1.2
XCbl0   bl_1   0      cparasitic c=0.35f
XRbl1   bl_1   bl_2   Rparasitic r=1.2
XCbl1   bl_2   0      cparasitic c=0.35f
XRbl2   bl_2   bl_3   Rparasitic r=1.2
XCbl2   bl_3   0      cparasitic c=0.35f
XRbl3   bl_3   bl_4   Rparasitic r=1.2
XCbl3   bl_4   0      cparasitic c=0.35f
XRbl4   bl_4   bl_5   Rparasitic r=1.2
XCbl4   bl_5   0      cparasitic c=0.35f
XRbl5   bl_5   bl_6   Rparasitic r=1.2
XCbl5   bl_6   0      cparasitic c=0.35f
XRbl6   bl_6   bl_7   Rparasitic r=1.2
XCbl6   bl_7   0      cparasitic c=0.35f
XRbl7   bl_7   bl_8   Rparasitic r=1.2
XCbl7   bl_8   0      cparasitic c=0.35f
XRbl8   bl_8   bl_9   Rparasitic r=1.2
XCbl8   bl_9   0      cparasitic c=0.35f
XRbl9   bl_9   bl_10  Rparasitic r=1.2
XCbl9   bl_10  0      cparasitic c=0.35f
XRbl10  bl_10  bl_11  Rparasitic r=1.2
XCbl10  bl_11  0      cparasitic c=0.35f
XRbl11  bl_11  bl_12  Rparasitic r=1.2
XCbl11  bl_12  0      cparasitic c=0.35f
XRbl12  bl_12  bl_13  Rparasitic r=1.2
XCbl12  bl_13  0      cparasitic c=0.35f
XRbl13  bl_13  bl_14  Rparasitic r=1.2
XCbl13  bl_14  0      cparasitic c=0.35f
XRbl14  bl_14  bl_15  Rparasitic r=1.2
XCbl14  bl_15  0      cparasitic c=0.35f
XRbl15  bl_15  bl_16  Rparasitic r=1.2
XCbl15  bl_16  0      cparasitic c=0.35f

XRblb0   blb_0   blb_1   Rparasitic r=1.2
XCblb0   blb_1   0      cparasitic c=0.35f
XRblb1   blb_1   blb_2   Rparasitic r=1.2
XCblb1   blb_2   0      cparasitic c=0.35f
XRblb2   blb_2   blb_3   Rparasitic r=1.2
XCblb2   blb_3   0      cparasitic c=0.35f
XRblb3   blb_3   blb_4   Rparasitic r=1.2
XCblb3   blb_4   0      cparasitic c=0.35f
XRblb4   blb_4   blb_5   Rparasitic r=1.2
XCblb4   blb_5   0      cparasitic c=0.35f
XRblb5   blb_5   blb_6   Rparasitic r=1.2
XCblb5   blb_6   0      cparasitic c=0.35f
XRblb6   blb_6   blb_7   Rparasitic r=1.2
XCblb6   blb_7   0      cparasitic c=0.35f
XRblb7   blb_7   blb_8   Rparasitic r=1.2
XCblb7   blb_8   0      cparasitic c=0.35f
XRblb8   blb_8   blb_9   Rparasitic r=1.2
XCblb8   blb_9   0      cparasitic c=0.35f
XRblb9   blb_9   blb_10  Rparasitic r=1.2
XCblb9   blb_10  0      cparasitic c=0.35f
XRblb10  blb_10  blb_11  Rparasitic r=1.2
XCblb10  blb_11  0      cparasitic c=0.35f
XRblb11  blb_11  blb_12  Rparasitic r=1.2
XCblb11  blb_12  0      cparasitic c=0.35f
XRblb12  blb_12  blb_13  Rparasitic r=1.2
XCblb12  blb_13  0      cparasitic c=0.35f
XRblb13  blb_13  blb_14  Rparasitic r=1.2
XCblb13  blb_14  0      cparasitic c=0.35f
XRblb14  blb_14  blb_15  Rparasitic r=1.2
XCblb14  blb_15  0      cparasitic c=0.35f
XRblb15  blb_15  blb_16  Rparasitic r=1.2
XCblb15  blb_16  0      cparasitic c=0.35f

Xcell0   bl_1   blb_1   0 vdd 0 bitcell
Xcell1   bl_2   blb_2   0 vdd 0 bitcell
Xcell2   bl_3   blb_3   0 vdd 0 bitcell
Xcell3   bl_4   blb_4   0 vdd 0 bitcell
Xcell4   bl_5   blb_5   0 vdd 0 bitcell
Xcell5   bl_6   blb_6   0 vdd 0 bitcell
Xcell6   bl_7   blb_7   0 vdd 0 bitcell
Xcell7   bl_8   blb_8   0 vdd 0 bitcell
Xcell8   bl_9   blb_9   0 vdd 0 bitcell
Xcell9   bl_10  blb_10  0 vdd 0 bitcell
Xcell10  bl_11  blb_11  0 vdd 0 bitcell
Xcell11  bl_12  blb_12  0 vdd 0 bitcell
Xcell12  bl_13  blb_13  0 vdd 0 bitcell
Xcell13  bl_14  blb_14  0 vdd 0 bitcell
Xcell14  bl_15  blb_15  0 vdd 0 bitcell
Xcell15  bl_16  blb_16  0 vdd 0 bitcell

VPRE     pre_n    0  {vdd}
Xprecharge bl_0 blb_0 pre_n vdd precharge

* ----------------------------------------------------------------------------
*  Mux, write driver, sense amplifier, output latch
* ----------------------------------------------------------------------------

* partner column precharged and deselected
Xmux     bl_0 blb_0 vdd vdd rsel0_n vdd 0 0 sbl sblb wd wdb vdd 0 column_mux
Xwrite   0 0 wd wdb vdd 0 write_driver
Xsense   sbl sblb sae so sob vdd 0 sense_amp
Xlatch   so sob q vdd 0 output_latch
XCso     so       0  cparasitic c=5f
XCsob    sob      0  cparasitic c=5f

* ----------------------------------------------------------------------------
*  Strobe drivers
* ----------------------------------------------------------------------------

* RSEL0_N rises with SAE, so the mux isolates the SA as in a read.
VSTROBE  strobe   0  PWL(0 0 0.5n 0 0.6n {vdd} 1.1n {vdd} 1.2n 0 2.0n 0 2.1n {vdd} 2.6n {vdd} 2.7n 0)
Xsae     sae      strobe vddx 0 sg13g2_buf_4
Xrsel    rsel0_n  strobe vddx 0 sg13g2_buf_2
XCsae    sae      0  cparasitic c=20f

.save v(so) v(sob) v(sae) v(vdd)

* ----------------------------------------------------------------------------
*  Measurements
* ----------------------------------------------------------------------------

.control
set num_threads=1
tran 5p 3n
let half = v(vdd)[0] / 2
meas tran t_one   trig v(sae) val=$&half rise=1 targ v(so)  val=$&half rise=1
meas tran t_zero  trig v(sae) val=$&half rise=2 targ v(sob) val=$&half rise=1
meas tran sob_one max v(sob) from=0.5n to=1.5n
meas tran so_zero max v(so)  from=2.0n to=3.0n
let resolve_one_ps  = t_one * 1e12
let resolve_zero_ps = t_zero * 1e12
let wrong_side_mv   = max(sob_one, so_zero) * 1e3
echo "resolve_one_ps = $&resolve_one_ps"
echo "resolve_zero_ps = $&resolve_zero_ps"
echo "wrong_side_mv = $&wrong_side_mv"
.endc

.end
