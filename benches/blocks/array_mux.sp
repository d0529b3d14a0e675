Grolen column mux read and write pass resistance
* ============================================================================
*  array_mux.sp  column mux on-resistance, 50 mV across each pass gate
* ============================================================================

.option num_threads=1

VDD  vdd  0 {vdd}
VDDX vddx 0 {vdd}

* even column selected for read in XA and XB, for write in XW
VSEL sel_in 0 PWL(0 {vdd} 0.1n {vdd} 0.2n 0)
XBSEL rsel_n sel_in vddx 0 sg13g2_buf_4
XBWS  wsel   rsel_n vddx 0 sg13g2_inv_4

* read pass with the bitline at VDD
VBLA  bla  0 {vdd}
VSBLA sbla 0 {vdd-0.05}
XA bla vdd vdd vdd rsel_n vdd 0 0 sbla sblba vdd vdd vdd 0 column_mux
VSBLBA sblba 0 {vdd}

* read pass late in a read, bitline 0.3 V down
VBLB  blb  0 {vdd-0.3}
VSBLB sblb 0 {vdd-0.35}
XB blb vdd vdd vdd rsel_n vdd 0 0 sblb sblbb vdd vdd vdd 0 column_mux
VSBLBB sblbb 0 {vdd}

* write pass, driver low and bitline at 50 mV
VBLW bw  0 0.05
VWD  wdw 0 0
XW bw vdd vdd vdd vdd vdd wsel 0 sbw sblbw wdw vdd vdd 0 column_mux

.tran 10p 1n
.save i(VSBLA) i(VSBLB) i(VWD) v(rsel_n) v(wsel)

.meas tran ia find i(VSBLA) at=1n
.meas tran ib find i(VSBLB) at=1n
.meas tran iw find i(VWD)   at=1n
.meas tran read_ron_kohm      param='0.05/abs(ia)/1e3'
.meas tran read_ron_late_kohm param='0.05/abs(ib)/1e3'
.meas tran write_ron_kohm     param='0.05/abs(iw)/1e3'

.end
