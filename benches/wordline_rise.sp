Grolen drawn wordline driver into one wordline
* ============================================================================
*  wordline_rise.sp  Far-end rise of one driven wordline
* ============================================================================

.option num_threads=1
.include $ROOT/cells/bitcell.spice

* ----------------------------------------------------------------------------
*  Supplies
* ----------------------------------------------------------------------------

VDD      vdd      0  {vdd}
VDDX     vddx     0  {vdd}
VBL      vbl      0  {vdd}

* ----------------------------------------------------------------------------
*  WLB from a kit NAND2, as the decoder row gate, KILL_B held high
* ----------------------------------------------------------------------------

VIN      src      0  PWL(0 0 0.4n 0 0.5n {vdd} 2.0n {vdd} 2.1n 0)
RIN      src      in 1k
Xrow     wlb      in vddx vddx 0 sg13g2_nand2_1
Xkill    kill_b   vddx 0 sg13g2_tiehi

* ----------------------------------------------------------------------------
*  Driver and wordline
* ----------------------------------------------------------------------------

* One segment a cell pitch across the 16 columns, with the access gates
* of each cell. The bitlines sit on their own precharge supply.
Xdut     wlb      kill_b wl vdd 0 wordline_driver
XR0   wl     wl_1   Rparasitic r=1.8
XC0   wl_1   0      cparasitic c=0.41f
Xcell0   vbl vbl wl_1   vdd 0 bitcell
XR1   wl_1   wl_2   Rparasitic r=1.8
XC1   wl_2   0      cparasitic c=0.41f
Xcell1   vbl vbl wl_2   vdd 0 bitcell
XR2   wl_2   wl_3   Rparasitic r=1.8
XC2   wl_3   0      cparasitic c=0.41f
Xcell2   vbl vbl wl_3   vdd 0 bitcell
XR3   wl_3   wl_4   Rparasitic r=1.8
XC3   wl_4   0      cparasitic c=0.41f
Xcell3   vbl vbl wl_4   vdd 0 bitcell
XR4   wl_4   wl_5   Rparasitic r=1.8
XC4   wl_5   0      cparasitic c=0.41f
Xcell4   vbl vbl wl_5   vdd 0 bitcell
XR5   wl_5   wl_6   Rparasitic r=1.8
XC5   wl_6   0      cparasitic c=0.41f
Xcell5   vbl vbl wl_6   vdd 0 bitcell
XR6   wl_6   wl_7   Rparasitic r=1.8
XC6   wl_7   0      cparasitic c=0.41f
Xcell6   vbl vbl wl_7   vdd 0 bitcell
XR7   wl_7   wl_8   Rparasitic r=1.8
XC7   wl_8   0      cparasitic c=0.41f
Xcell7   vbl vbl wl_8   vdd 0 bitcell
XR8   wl_8   wl_9   Rparasitic r=1.8
XC8   wl_9   0      cparasitic c=0.41f
Xcell8   vbl vbl wl_9   vdd 0 bitcell
XR9   wl_9   wl_10  Rparasitic r=1.8
XC9   wl_10  0      cparasitic c=0.41f
Xcell9   vbl vbl wl_10  vdd 0 bitcell
XR10  wl_10  wl_11  Rparasitic r=1.8
XC10  wl_11  0      cparasitic c=0.41f
Xcell10  vbl vbl wl_11  vdd 0 bitcell
XR11  wl_11  wl_12  Rparasitic r=1.8
XC11  wl_12  0      cparasitic c=0.41f
Xcell11  vbl vbl wl_12  vdd 0 bitcell
XR12  wl_12  wl_13  Rparasitic r=1.8
XC12  wl_13  0      cparasitic c=0.41f
Xcell12  vbl vbl wl_13  vdd 0 bitcell
XR13  wl_13  wl_14  Rparasitic r=1.8
XC13  wl_14  0      cparasitic c=0.41f
Xcell13  vbl vbl wl_14  vdd 0 bitcell
XR14  wl_14  wl_15  Rparasitic r=1.8
XC14  wl_15  0      cparasitic c=0.41f
Xcell14  vbl vbl wl_15  vdd 0 bitcell
XR15  wl_15  wl_16  Rparasitic r=1.8
XC15  wl_16  0      cparasitic c=0.41f
Xcell15  vbl vbl wl_16  vdd 0 bitcell

* ----------------------------------------------------------------------------
*  Measurement
* ----------------------------------------------------------------------------

.save v(vdd) v(wlb) v(wl_16)

.control
set num_threads=1
tran 2p 3n
let low  = v(vdd)[0] * 0.1
let half = v(vdd)[0] * 0.5
let high = v(vdd)[0] * 0.9
meas tran on10  when v(wl_16)=$&low  rise=1
meas tran on90  when v(wl_16)=$&high rise=1
meas tran delay trig v(wlb) val=$&half fall=1 targ v(wl_16) val=$&half rise=1
meas tran off10 when v(wl_16)=$&low  fall=1
if on90 > on10
  let rise = 1e9 * (on90 - on10)
  let on_ns = 1e9 * delay
  let off_ns = 1e9 * (off10 - 2.05e-9)
  echo "rise_ns = $&rise"
  echo "delay_ns = $&on_ns"
  echo "off_ns = $&off_ns"
else
  echo "the far end never rose"
end
.endc

.end
