Grolen precharge restore and bitline capacitance
* ============================================================================
*  array_precharge.sp  precharge of a 16-cell bitline from 0 V
* ============================================================================
* BL starts at 0 V, as after a write with the driver already released, so
* the precharge alone restores it through the far end of the line. A second, idle column is discharged by a
* 10 uA source to measure the bitline capacitance with its mux and precharge.

.option num_threads=1
.include benches/blocks/array_column.sp

VDD  vdd  0 {vdd}
VDDX vddx 0 {vdd}

* PRE_N falls at 1 ns, 100 ps edge into the kit buffer
VPRE pre_in 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)
XBPRE pre_n pre_in vddx 0 sg13g2_buf_8

* restored column
XCOL0 bl0 blb0 0 vdd 0 array_column
XPRE0 bl0 blb0 pre_n vdd precharge
XMUX0 bl0 blb0 bl1 blb1 vdd vdd 0 0 sbl sblb vdd vdd vdd 0 column_mux
XCOL1 bl1 blb1 0 vdd 0 array_column
XPRE1 bl1 blb1 pre_n vdd precharge
XCSBL  sbl  0 cparasitic c=2f
XCSBLB sblb 0 cparasitic c=2f

.ic v(bl0)=0 v(xcol0.b1)=0 v(xcol0.b2)=0 v(xcol0.b3)=0 v(xcol0.b4)=0
.ic v(xcol0.b5)=0 v(xcol0.b6)=0 v(xcol0.b7)=0 v(xcol0.b8)=0 v(xcol0.b9)=0
.ic v(xcol0.b10)=0 v(xcol0.b11)=0 v(xcol0.b12)=0 v(xcol0.b13)=0
.ic v(xcol0.b14)=0 v(xcol0.b15)=0 v(xcol0.b16)=0

* capacitance column, precharged until 0.5 ns, mux read gate on as in a read
VPOFF poff_in 0 PWL(0 0 0.4n 0 0.5n {vdd})
XBPOFF poff poff_in vddx 0 sg13g2_buf_2
XCOL2 bl2 blb2 0 vdd 0 array_column
XPRE2 bl2 blb2 poff vdd precharge
XMUX2 bl2 blb2 bl3 blb3 0 vdd 0 0 sbl2 sblb2 vdd vdd vdd 0 column_mux
XCOL3 bl3 blb3 0 vdd 0 array_column
XPRE3 bl3 blb3 pre_n vdd precharge
XCSBL2  sbl2  0 cparasitic c=2f
XCSBLB2 sblb2 0 cparasitic c=2f
IDIS bl2 0 PWL(0 0 1n 0 1.01n 10u)

.ic v(xcol0.xcell15.q)=0 v(xcol0.xcell15.qb)={vdd} v(xcol1.xcell15.q)=0 v(xcol1.xcell15.qb)={vdd}
.ic v(xcol2.xcell15.q)=0 v(xcol2.xcell15.qb)={vdd} v(xcol3.xcell15.q)=0 v(xcol3.xcell15.qb)={vdd}

.tran 5p 4n
.save v(pre_n) v(xcol0.b16) v(bl0) v(bl2)

.meas tran pre_fall  when v(pre_n)={vdd/2} fall=1
.meas tran far_rest  when v(xcol0.b16)={vdd-0.05} rise=1
.meas tran near_rest when v(bl0)={vdd-0.05} rise=1
.meas tran restore_far_ns  param='(far_rest-pre_fall)*1e9'
.meas tran restore_near_ns param='(near_rest-pre_fall)*1e9'

* bitline capacitance from the slope between VDD-0.1 and VDD-0.3
.meas tran cap_t1 when v(bl2)={vdd-0.1} fall=1
.meas tran cap_t2 when v(bl2)={vdd-0.3} fall=1
.meas tran bitline_ff param='10e-6*(cap_t2-cap_t1)/0.2*1e15'

.end
