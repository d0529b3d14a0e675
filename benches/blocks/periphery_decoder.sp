* periphery_decoder: address registers, row decoder and wordline drivers

.include benches/blocks/periphery_loads.sp

* ----------------------------------------------------------------------------
*  Supplies
* ----------------------------------------------------------------------------
* Registers, decoder and drivers have their own sources, so each block's
* standby current reads apart.
Vreg reg  0 {vdd}
Vdec dec  0 {vdd}
Vwl  wld  0 {vdd}
Vddx vddx 0 {vdd}
Vbl  vbl  0 {vdd}

* ----------------------------------------------------------------------------
*  Clock, address and WLEN
* ----------------------------------------------------------------------------
* CLK rises at 1 ns with row 14 and at 4 ns with row 15. WLEN is high from
* 2 to 3 ns and from 5 to 6 ns.
Vclk  clksrc 0 PWL(0 0 0.95n 0 1.05n {vdd} 2.45n {vdd} 2.55n 0 3.95n 0 4.05n {vdd} 5.45n {vdd} 5.55n 0)
Rclk  clksrc clk 100
XCclk clk 0 cparasitic c=10f
Va1   a1src 0 PWL(0 0 2.8n 0 2.9n {vdd})
Vhigh hisrc 0 {vdd}
Ra1   a1src a1d 1k
Rhi   hisrc hid 1k
Vwen  wensrc 0 PWL(0 0 1.95n 0 2.05n {vdd} 2.95n {vdd} 3.05n 0 4.95n 0 5.05n {vdd} 5.95n {vdd} 6.05n 0)
Rwen  wensrc wenin 1k
Xwen  wlen wenin vddx 0 sg13g2_buf_4

XA1 a1d clk a1 a1_n reg 0 input_register
XA2 hid clk a2 a2_n reg 0 input_register
XA3 hid clk a3 a3_n reg 0 input_register
XA4 hid clk a4 a4_n reg 0 input_register

* ----------------------------------------------------------------------------
*  Decoder and drivers
* ----------------------------------------------------------------------------
Xdut a1 a1_n a2 a2_n a3 a3_n a4 a4_n wlen rwlb wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 margin_off rwlb2 dec 0 row_decoder
Xmargin margin_off vddx 0 sg13g2_tielo
Xwd0  wlb0 wld  wl0  wld 0 wordline_driver
Xwd1  wlb1 wld  wl1  wld 0 wordline_driver
Xwd2  wlb2 wld  wl2  wld 0 wordline_driver
Xwd3  wlb3 wld  wl3  wld 0 wordline_driver
Xwd4  wlb4 wld  wl4  wld 0 wordline_driver
Xwd5  wlb5 wld  wl5  wld 0 wordline_driver
Xwd6  wlb6 wld  wl6  wld 0 wordline_driver
Xwd7  wlb7 wld  wl7  wld 0 wordline_driver
Xwd8  wlb8 wld  wl8  wld 0 wordline_driver
Xwd9  wlb9 wld  wl9  wld 0 wordline_driver
Xwd10 wlb10 wld wl10 wld 0 wordline_driver
Xwd11 wlb11 wld wl11 wld 0 wordline_driver
Xwd12 wlb12 wld wl12 wld 0 wordline_driver
Xwd13 wlb13 wld wl13 wld 0 wordline_driver
Xwd14 wlb14 wld wl14 wld 0 wordline_driver
Xwd15 wlb15 wld wl15 wld 0 wordline_driver

* Rows 14 and 15 switch and carry the full wordline. The others stay off.
Xwl14 wl14 far14 vbl 0 wordline_load
Xwl15 wl15 far15 vbl 0 wordline_load

.tran 2p 12n

.control
set num_threads=1
save v(reg) v(wlen) v(clk) v(a1) v(a1_n) v(wlb0) v(wlb1) v(wlb2) v(wlb3) v(wlb4) v(wlb5) v(wlb6) v(wlb7) v(wlb8) v(wlb9) v(wlb10) v(wlb11) v(wlb12) v(wlb13) v(wlb14) v(wlb15) v(far14) v(far15) i(Vdec) i(Vwl) i(Vreg)
run
let half = v(reg)[0]/2
let low  = v(reg)[0]*0.1
let high = v(reg)[0]*0.9

* WLEN to WLB and to the far end of the wordline
meas tran dec14   trig v(wlen) val=$&half rise=1 targ v(wlb14) val=$&half fall=1
meas tran dec15   trig v(wlen) val=$&half rise=2 targ v(wlb15) val=$&half fall=1
meas tran on15    trig v(wlen) val=$&half rise=2 targ v(far15) val=$&high rise=1
meas tran off15   trig v(wlen) val=$&half fall=2 targ v(far15) val=$&low  fall=1
meas tran clk_a1  trig v(clk)  val=$&half rise=2 targ v(a1)    val=$&half rise=1
meas tran clk_a1n trig v(clk)  val=$&half rise=2 targ v(a1_n)  val=$&half fall=1

* Only the addressed row may be low while WLEN is high, and none after
let errors = 0
meas tran w0a find v(wlb0) at=2.6n
meas tran w0b find v(wlb0) at=5.6n
meas tran w0c find v(wlb0) at=7n
let errors = errors + ((w0a lt $&half) ne 0) + ((w0b lt $&half) ne 0) + (w0c lt $&half)
meas tran w1a find v(wlb1) at=2.6n
meas tran w1b find v(wlb1) at=5.6n
meas tran w1c find v(wlb1) at=7n
let errors = errors + ((w1a lt $&half) ne 0) + ((w1b lt $&half) ne 0) + (w1c lt $&half)
meas tran w2a find v(wlb2) at=2.6n
meas tran w2b find v(wlb2) at=5.6n
meas tran w2c find v(wlb2) at=7n
let errors = errors + ((w2a lt $&half) ne 0) + ((w2b lt $&half) ne 0) + (w2c lt $&half)
meas tran w3a find v(wlb3) at=2.6n
meas tran w3b find v(wlb3) at=5.6n
meas tran w3c find v(wlb3) at=7n
let errors = errors + ((w3a lt $&half) ne 0) + ((w3b lt $&half) ne 0) + (w3c lt $&half)
meas tran w4a find v(wlb4) at=2.6n
meas tran w4b find v(wlb4) at=5.6n
meas tran w4c find v(wlb4) at=7n
let errors = errors + ((w4a lt $&half) ne 0) + ((w4b lt $&half) ne 0) + (w4c lt $&half)
meas tran w5a find v(wlb5) at=2.6n
meas tran w5b find v(wlb5) at=5.6n
meas tran w5c find v(wlb5) at=7n
let errors = errors + ((w5a lt $&half) ne 0) + ((w5b lt $&half) ne 0) + (w5c lt $&half)
meas tran w6a find v(wlb6) at=2.6n
meas tran w6b find v(wlb6) at=5.6n
meas tran w6c find v(wlb6) at=7n
let errors = errors + ((w6a lt $&half) ne 0) + ((w6b lt $&half) ne 0) + (w6c lt $&half)
meas tran w7a find v(wlb7) at=2.6n
meas tran w7b find v(wlb7) at=5.6n
meas tran w7c find v(wlb7) at=7n
let errors = errors + ((w7a lt $&half) ne 0) + ((w7b lt $&half) ne 0) + (w7c lt $&half)
meas tran w8a find v(wlb8) at=2.6n
meas tran w8b find v(wlb8) at=5.6n
meas tran w8c find v(wlb8) at=7n
let errors = errors + ((w8a lt $&half) ne 0) + ((w8b lt $&half) ne 0) + (w8c lt $&half)
meas tran w9a find v(wlb9) at=2.6n
meas tran w9b find v(wlb9) at=5.6n
meas tran w9c find v(wlb9) at=7n
let errors = errors + ((w9a lt $&half) ne 0) + ((w9b lt $&half) ne 0) + (w9c lt $&half)
meas tran w10a find v(wlb10) at=2.6n
meas tran w10b find v(wlb10) at=5.6n
meas tran w10c find v(wlb10) at=7n
let errors = errors + ((w10a lt $&half) ne 0) + ((w10b lt $&half) ne 0) + (w10c lt $&half)
meas tran w11a find v(wlb11) at=2.6n
meas tran w11b find v(wlb11) at=5.6n
meas tran w11c find v(wlb11) at=7n
let errors = errors + ((w11a lt $&half) ne 0) + ((w11b lt $&half) ne 0) + (w11c lt $&half)
meas tran w12a find v(wlb12) at=2.6n
meas tran w12b find v(wlb12) at=5.6n
meas tran w12c find v(wlb12) at=7n
let errors = errors + ((w12a lt $&half) ne 0) + ((w12b lt $&half) ne 0) + (w12c lt $&half)
meas tran w13a find v(wlb13) at=2.6n
meas tran w13b find v(wlb13) at=5.6n
meas tran w13c find v(wlb13) at=7n
let errors = errors + ((w13a lt $&half) ne 0) + ((w13b lt $&half) ne 0) + (w13c lt $&half)
meas tran w14a find v(wlb14) at=2.6n
meas tran w14b find v(wlb14) at=5.6n
meas tran w14c find v(wlb14) at=7n
let errors = errors + ((w14a lt $&half) ne 1) + ((w14b lt $&half) ne 0) + (w14c lt $&half)
meas tran w15a find v(wlb15) at=2.6n
meas tran w15b find v(wlb15) at=5.6n
meas tran w15c find v(wlb15) at=7n
let errors = errors + ((w15a lt $&half) ne 0) + ((w15b lt $&half) ne 1) + (w15c lt $&half)

* Standby, WLEN low and CLK low
meas tran idec avg i(Vdec) from=9n to=12n
meas tran iwl  avg i(Vwl)  from=9n to=12n
meas tran ireg avg i(Vreg) from=9n to=12n

let decode_ps        = 1e12*max(dec14, dec15)
let wordline_on_ps   = 1e12*on15
let wordline_off_ps  = 1e12*off15
let address_ps       = 1e12*max(clk_a1, clk_a1n)
let decode_errors    = errors
let decoder_leak_na  = -idec*1e9
let driver_leak_na   = -iwl*1e9/16
let register_leak_na = -ireg*1e9/4
print decode_ps wordline_on_ps wordline_off_ps address_ps decode_errors decoder_leak_na driver_leak_na register_leak_na
.endc

.end
