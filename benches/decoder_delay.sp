Grolen drawn row decoder, WLEN to the selected WLB and RWLB
* ============================================================================
*  decoder_delay.sp  Decode delay and replica lead, four rows
* ============================================================================

.option num_threads=1
.include $ROOT/cells/wordline_driver.spice

* ----------------------------------------------------------------------------
*  Supplies
* ----------------------------------------------------------------------------

VDD      vdd      0  {vdd}
VDDX     vddx     0  {vdd}

* ----------------------------------------------------------------------------
*  Address and WLEN, each through a kit buffer
* ----------------------------------------------------------------------------
* Rows 0, 5, 10 and 15 in turn, one every 2.5 ns, so every PA and PB line is
* selected once. A1 and A3 share a waveform, as do A2 and A4.

VODD     odd_src  0  PWL(0 0 2.7n 0 2.8n {vdd} 5.2n {vdd} 5.3n 0 7.7n 0 7.8n {vdd})
VODDN    oddn_src 0  PWL(0 {vdd} 2.7n {vdd} 2.8n 0 5.2n 0 5.3n {vdd} 7.7n {vdd} 7.8n 0)
VHIGH    high_src 0  PWL(0 0 5.2n 0 5.3n {vdd})
VHIGHN   highn_src 0 PWL(0 {vdd} 5.2n {vdd} 5.3n 0)
VWLEN    wlen_src 0  PWL(0 0 0.9n 0 1.0n {vdd} 1.8n {vdd} 1.9n 0
+                        3.4n 0 3.5n {vdd} 4.3n {vdd} 4.4n 0
+                        5.9n 0 6.0n {vdd} 6.8n {vdd} 6.9n 0
+                        8.4n 0 8.5n {vdd} 9.3n {vdd} 9.4n 0)

RA1      odd_src   a1_in   1k
RA1N     oddn_src  a1n_in  1k
RA2      high_src  a2_in   1k
RA2N     highn_src a2n_in  1k
RA3      odd_src   a3_in   1k
RA3N     oddn_src  a3n_in  1k
RA4      high_src  a4_in   1k
RA4N     highn_src a4n_in  1k
RWLEN    wlen_src  wlen_in 1k

XA1      a1       a1_in   vddx 0 sg13g2_buf_2
XA1N     a1n      a1n_in  vddx 0 sg13g2_buf_2
XA2      a2       a2_in   vddx 0 sg13g2_buf_2
XA2N     a2n      a2n_in  vddx 0 sg13g2_buf_2
XA3      a3       a3_in   vddx 0 sg13g2_buf_2
XA3N     a3n      a3n_in  vddx 0 sg13g2_buf_2
XA4      a4       a4_in   vddx 0 sg13g2_buf_2
XA4N     a4n      a4n_in  vddx 0 sg13g2_buf_2
Xwlen    wlen     wlen_in vddx 0 sg13g2_buf_4
Xmargin  margin   vddx 0 sg13g2_tielo
Xkill    kill_b   vddx 0 sg13g2_tiehi

* ----------------------------------------------------------------------------
*  Decoder, a wordline driver on every output
* ----------------------------------------------------------------------------

Xdut     a1 a1n a2 a2n a3 a3n a4 a4n wlen rwlb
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

.save v(vdd) v(wlen) v(a3) v(wlb0) v(wlb5) v(wlb10) v(wlb15) v(rwlb)
+     v(xdut.nb3) v(xdut.pb3) v(xdut.pa3) v(xdut.nar) v(xdut.par)

.control
set num_threads=1
tran 2p 10n
let half = v(vdd)[0] * 0.5

* each row, and the replica on the same edge
let d0 = -1
let d1 = -1
let d2 = -1
let d3 = -1
let r0 = -1
let r1 = -1
let r2 = -1
let r3 = -1
meas tran d0 trig v(wlen) val=$&half rise=1 targ v(wlb0)  val=$&half fall=1
meas tran d1 trig v(wlen) val=$&half rise=2 targ v(wlb5)  val=$&half fall=1
meas tran d2 trig v(wlen) val=$&half rise=3 targ v(wlb10) val=$&half fall=1
meas tran d3 trig v(wlen) val=$&half rise=4 targ v(wlb15) val=$&half fall=1
meas tran r0 trig v(wlen) val=$&half rise=1 targ v(rwlb)  val=$&half fall=1
meas tran r1 trig v(wlen) val=$&half rise=2 targ v(rwlb)  val=$&half fall=2
meas tran r2 trig v(wlen) val=$&half rise=3 targ v(rwlb)  val=$&half fall=3
meas tran r3 trig v(wlen) val=$&half rise=4 targ v(rwlb)  val=$&half fall=4

* stages of row 15 and of the replica
meas tran t_nb  trig v(wlen)      val=$&half rise=4 targ v(xdut.nb3) val=$&half fall=1
meas tran t_pb  trig v(xdut.nb3)  val=$&half fall=1 targ v(xdut.pb3) val=$&half rise=1
meas tran t_row trig v(xdut.pb3)  val=$&half rise=1 targ v(wlb15)    val=$&half fall=1
meas tran r_na  trig v(wlen)      val=$&half rise=4 targ v(xdut.nar) val=$&half fall=4
meas tran r_pa  trig v(xdut.nar)  val=$&half fall=4 targ v(xdut.par) val=$&half rise=4
meas tran r_row trig v(xdut.par)  val=$&half rise=4 targ v(rwlb)     val=$&half fall=4

* PA3 settles from the address edge ahead of WLEN
meas tran t_pa  trig v(a3) val=$&half rise=2 targ v(xdut.pa3) val=$&half rise=1

* unselected rows stay high
meas tran low0  min v(wlb0)  from=2.5n to=10n
meas tran low15 min v(wlb15) from=0    to=7.5n

let worst = d0
if d1 > worst
  let worst = d1
end
if d2 > worst
  let worst = d2
end
if d3 > worst
  let worst = d3
end
* lead of the replica over the selected row in the same access, the
* largest of the four either way
let lead = d0 - r0
if abs(d1 - r1) > abs(lead)
  let lead = d1 - r1
end
if abs(d2 - r2) > abs(lead)
  let lead = d2 - r2
end
if abs(d3 - r3) > abs(lead)
  let lead = d3 - r3
end
let ran = (d0 gt 0) and (d1 gt 0) and (d2 gt 0) and (d3 gt 0) and (r0 gt 0) and (r1 gt 0) and (r2 gt 0) and (r3 gt 0)
if ran
  let delay_ns = 1e9 * worst
  let row0_ns = 1e9 * d0
  let row5_ns = 1e9 * d1
  let row10_ns = 1e9 * d2
  let row15_ns = 1e9 * d3
  let replica_lead_ps = 1e12 * lead
  let address_to_pa_ns = 1e9 * t_pa
  let unselected_v = low0
  if low15 < low0
    let unselected_v = low15
  end
  echo "delay_ns = $&delay_ns"
  echo "row0_ns = $&row0_ns"
  echo "row5_ns = $&row5_ns"
  echo "row10_ns = $&row10_ns"
  echo "row15_ns = $&row15_ns"
  echo "replica_lead_ps = $&replica_lead_ps"
  echo "address_to_pa_ns = $&address_to_pa_ns"
  echo "unselected_v = $&unselected_v"
else
  echo "a selected output or the replica never fell"
end
.endc

.end
