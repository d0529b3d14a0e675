Grolen drawn row decoder, WLEN to the selected WLB
* ============================================================================
*  decoder_delay.sp  WLEN to WLB15 through the drawn decoder
* ============================================================================

.option num_threads=1
.include $ROOT/cells/wordline_driver.spice

* ----------------------------------------------------------------------------
*  Supplies
* ----------------------------------------------------------------------------

VDD      vdd      0  {vdd}
VDDX     vddx     0  {vdd}

* ----------------------------------------------------------------------------
*  Address of row 15 and WLEN, each from a kit cell
* ----------------------------------------------------------------------------

Xhigh    a_hi     vddx 0 sg13g2_tiehi
Xlow     a_lo     vddx 0 sg13g2_tielo
Xmargin  margin   vddx 0 sg13g2_tielo
Xkill    kill_b   vddx 0 sg13g2_tiehi
VWLEN    wlen_src 0  PWL(0 0 0.5n 0 0.6n {vdd} 1.6n {vdd} 1.7n 0)
RWLEN    wlen_src wlen_in 1k
Xwlen    wlen     wlen_in vddx 0 sg13g2_buf_4

* ----------------------------------------------------------------------------
*  Decoder, a wordline driver on every output
* ----------------------------------------------------------------------------

Xdut     a_hi a_lo a_hi a_lo a_hi a_lo a_hi a_lo wlen rwlb
+        wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15
+        margin rwlb2 vdd 0 row_decoder
Xwd0   wlb0   kill_b wl0   vdd 0 wordline_driver
Xwd1   wlb1   kill_b wl1   vdd 0 wordline_driver
Xwd2   wlb2   kill_b wl2   vdd 0 wordline_driver
Xwd3   wlb3   kill_b wl3   vdd 0 wordline_driver
Xwd4   wlb4   kill_b wl4   vdd 0 wordline_driver
Xwd5   wlb5   kill_b wl5   vdd 0 wordline_driver
Xwd6   wlb6   kill_b wl6   vdd 0 wordline_driver
Xwd7   wlb7   kill_b wl7   vdd 0 wordline_driver
Xwd8   wlb8   kill_b wl8   vdd 0 wordline_driver
Xwd9   wlb9   kill_b wl9   vdd 0 wordline_driver
Xwd10  wlb10  kill_b wl10  vdd 0 wordline_driver
Xwd11  wlb11  kill_b wl11  vdd 0 wordline_driver
Xwd12  wlb12  kill_b wl12  vdd 0 wordline_driver
Xwd13  wlb13  kill_b wl13  vdd 0 wordline_driver
Xwd14  wlb14  kill_b wl14  vdd 0 wordline_driver
Xwd15  wlb15  kill_b wl15  vdd 0 wordline_driver
Xwdr   rwlb   kill_b rwl   vdd 0 wordline_driver
Xwdr2  rwlb2  kill_b rwl2  vdd 0 wordline_driver

* ----------------------------------------------------------------------------
*  Measurement
* ----------------------------------------------------------------------------

.save v(vdd) v(wlen) v(wlb15) v(wlb0) v(rwlb)

.control
set num_threads=1
tran 2p 2.5n
let half = v(vdd)[0] * 0.5
meas tran delay  trig v(wlen) val=$&half rise=1 targ v(wlb15) val=$&half fall=1
meas tran rdelay trig v(wlen) val=$&half rise=1 targ v(rwlb)  val=$&half fall=1
meas tran idle   find v(wlb0) at=1.2n
if delay > 0
  let delay_ns = 1e9 * delay
  let replica_ns = 1e9 * rdelay
  let unselected_v = idle
  echo "delay_ns = $&delay_ns"
  echo "replica_ns = $&replica_ns"
  echo "unselected_v = $&unselected_v"
else
  echo "the selected output never fell"
end
.endc

.end
