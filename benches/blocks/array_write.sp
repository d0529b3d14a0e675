Grolen write path and precharge restore
* ============================================================================
*  array_write.sp  write driver, mux, 16-cell bitlines and precharge
* ============================================================================
* Cycle 1 writes 1 into the far-end cell of the even column (it starts at 0),
* cycle 2 writes 0 back. The odd column shares the wordline and is the
* half-selected column. Each cycle ends by restoring the precharge.

.option num_threads=1
.include benches/blocks/array_column.sp

* ----------------------------------------------------------------------------
*  Supplies
* ----------------------------------------------------------------------------
VDD  vdd  0 {vdd}
VDDX vddx 0 {vdd}

* ----------------------------------------------------------------------------
*  Stimulus, 100 ps edges into kit buffers
* ----------------------------------------------------------------------------
.param t1=1n t2=11n
VD    d_in    0 PWL(0 0 {t1-0.5n} 0 {t1-0.4n} {vdd} {t2-0.5n} {vdd} {t2-0.4n} 0)
VPRE  pre_in  0 PWL(0 0 {t1} 0 {t1+0.1n} {vdd} {t1+1.5n} {vdd} {t1+1.6n} 0
+                   {t2} 0 {t2+0.1n} {vdd} {t2+1.5n} {vdd} {t2+1.6n} 0)
VWL   wl_in   0 PWL(0 0 {t1+0.1n} 0 {t1+0.2n} {vdd} {t1+1.3n} {vdd} {t1+1.4n} 0
+                   {t2+0.1n} 0 {t2+0.2n} {vdd} {t2+1.3n} {vdd} {t2+1.4n} 0)
VWSEL wsel_in 0 PWL(0 0 {t1+0.1n} 0 {t1+0.2n} {vdd} {t1+1.3n} {vdd} {t1+1.4n} 0
+                   {t2+0.1n} 0 {t2+0.2n} {vdd} {t2+1.3n} {vdd} {t2+1.4n} 0)
VWEN  wen_in  0 PWL(0 0 {t1+0.2n} 0 {t1+0.3n} {vdd} {t1+1.2n} {vdd} {t1+1.3n} 0
+                   {t2+0.2n} 0 {t2+0.3n} {vdd} {t2+1.2n} {vdd} {t2+1.3n} 0)

XBD    d     d_in    vddx 0 sg13g2_buf_2
XBPRE  pre_n pre_in  vddx 0 sg13g2_buf_8
XBWL   wl0   wl_in   vddx 0 sg13g2_buf_8
XBWSEL wsel0 wsel_in vddx 0 sg13g2_buf_4
XBWEN  wen   wen_in  vddx 0 sg13g2_buf_4

* ----------------------------------------------------------------------------
*  Wordline, 16 cell pitches of Metal1, the two columns at the far end
* ----------------------------------------------------------------------------
XRW0  wl0  wl1  Rparasitic r=2.6
XCW0  wl1  0    cparasitic c=0.45f
XRW1  wl1  wl2  Rparasitic r=2.6
XCW1  wl2  0    cparasitic c=0.45f
XRW2  wl2  wl3  Rparasitic r=2.6
XCW2  wl3  0    cparasitic c=0.45f
XRW3  wl3  wl4  Rparasitic r=2.6
XCW3  wl4  0    cparasitic c=0.45f
XRW4  wl4  wl5  Rparasitic r=2.6
XCW4  wl5  0    cparasitic c=0.45f
XRW5  wl5  wl6  Rparasitic r=2.6
XCW5  wl6  0    cparasitic c=0.45f
XRW6  wl6  wl7  Rparasitic r=2.6
XCW6  wl7  0    cparasitic c=0.45f
XRW7  wl7  wl8  Rparasitic r=2.6
XCW7  wl8  0    cparasitic c=0.45f
XRW8  wl8  wl9  Rparasitic r=2.6
XCW8  wl9  0    cparasitic c=0.45f
XRW9  wl9  wl10 Rparasitic r=2.6
XCW9  wl10 0    cparasitic c=0.45f
XRW10 wl10 wl11 Rparasitic r=2.6
XCW10 wl11 0    cparasitic c=0.45f
XRW11 wl11 wl12 Rparasitic r=2.6
XCW11 wl12 0    cparasitic c=0.45f
XRW12 wl12 wl13 Rparasitic r=2.6
XCW12 wl13 0    cparasitic c=0.45f
XRW13 wl13 wl14 Rparasitic r=2.6
XCW13 wl14 0    cparasitic c=0.45f
XRW14 wl14 wl15 Rparasitic r=2.6
XCW14 wl15 0    cparasitic c=0.45f
XRW15 wl15 wl   Rparasitic r=2.6
XCW15 wl   0    cparasitic c=0.45f

* other cells on the row, bitlines held by their precharge
XROW1  vdd vdd wl1  vdd 0 bitcell
XROW2  vdd vdd wl2  vdd 0 bitcell
XROW3  vdd vdd wl3  vdd 0 bitcell
XROW4  vdd vdd wl4  vdd 0 bitcell
XROW5  vdd vdd wl5  vdd 0 bitcell
XROW6  vdd vdd wl6  vdd 0 bitcell
XROW7  vdd vdd wl7  vdd 0 bitcell
XROW8  vdd vdd wl8  vdd 0 bitcell
XROW9  vdd vdd wl9  vdd 0 bitcell
XROW10 vdd vdd wl10 vdd 0 bitcell
XROW11 vdd vdd wl11 vdd 0 bitcell
XROW12 vdd vdd wl12 vdd 0 bitcell
XROW13 vdd vdd wl13 vdd 0 bitcell
XROW14 vdd vdd wl14 vdd 0 bitcell

* ----------------------------------------------------------------------------
*  Column pair, mux and write driver
* ----------------------------------------------------------------------------
XCOL0 bl0 blb0 wl vdd 0 array_column
XCOL1 bl1 blb1 wl vdd 0 array_column
XPRE0 bl0 blb0 pre_n vdd precharge
XPRE1 bl1 blb1 pre_n vdd precharge

* reads are off during a write, odd column not selected
XMUX bl0 blb0 bl1 blb1 vdd vdd wsel0 0 sbl sblb wd wdb vdd 0 column_mux

* sense-amplifier input gates, about 2 fF a side
XCSBL  sbl  0 cparasitic c=2f
XCSBLB sblb 0 cparasitic c=2f

XWD d wen wd wdb vdd 0 write_driver

* WEN also drives the seven other bits
XWEN1 0 wen nc1a nc1b vdd 0 write_driver
XWEN2 0 wen nc2a nc2b vdd 0 write_driver
XWEN3 0 wen nc3a nc3b vdd 0 write_driver
XWEN4 0 wen nc4a nc4b vdd 0 write_driver
XWEN5 0 wen nc5a nc5b vdd 0 write_driver
XWEN6 0 wen nc6a nc6b vdd 0 write_driver
XWEN7 0 wen nc7a nc7b vdd 0 write_driver

.ic v(xcol0.xcell15.q)=0 v(xcol0.xcell15.qb)={vdd}
.ic v(xcol1.xcell15.q)={vdd} v(xcol1.xcell15.qb)=0

.tran 5p 20n

* ----------------------------------------------------------------------------
*  Measurements
* ----------------------------------------------------------------------------
* write 1: BLB low
.meas tran wen1     when v(wen)={vdd/2} rise=1
.meas tran blb_fall when v(xcol0.bb16)={0.1*vdd} fall=1
.meas tran q1_flip  when v(xcol0.xcell15.q)={vdd/2} rise=1
.meas tran pre1     when v(pre_n)={vdd/2} fall=1
.meas tran blb_rest when v(xcol0.bb16)={vdd-0.05} rise=1 from={t1+1.3n}

.meas tran write1_bl_ns   param='(blb_fall-wen1)*1e9'
.meas tran write1_flip_ns param='(q1_flip-wen1)*1e9'
.meas tran restore1_ns    param='(blb_rest-pre1)*1e9'

* write 0: BL low
.meas tran wen2     when v(wen)={vdd/2} rise=2
.meas tran bl_fall  when v(xcol0.b16)={0.1*vdd} fall=1
.meas tran q0_flip  when v(xcol0.xcell15.q)={vdd/2} fall=1
.meas tran pre2     when v(pre_n)={vdd/2} fall=2
.meas tran bl_rest  when v(xcol0.b16)={vdd-0.05} rise=1 from={t2+1.3n}

.meas tran write0_bl_ns   param='(bl_fall-wen2)*1e9'
.meas tran write0_flip_ns param='(q0_flip-wen2)*1e9'
.meas tran restore0_ns    param='(bl_rest-pre2)*1e9'

* half-selected cell keeps its 1, idle WD and WDB stay high
.meas tran half_selected_q_v find v(xcol1.xcell15.q) at=19n
.meas tran idle_wd_v         find v(wd)  at=0.9n
.meas tran idle_wdb_v        find v(wdb) at=0.9n

.save v(wen) v(pre_n) v(wd) v(wdb) v(xcol0.bb16) v(xcol0.b16) v(xcol0.xcell15.q)
.save v(xcol1.xcell15.q)

.end
