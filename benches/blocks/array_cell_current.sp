Grolen bitcell read current
* ============================================================================
*  array_cell_current.sp  bitcell read current, bitline at VDD
* ============================================================================

.option num_threads=1

VDD  vdd 0 {vdd}
VWL  wl  0 {vdd}
VBL  vdd bl  0
VBLB vdd blb 0

XCELL bl blb wl vdd 0 bitcell

* cell holds 0 on the BL side
.ic v(xcell.q)=0 v(xcell.qb)={vdd}

.tran 10p 1n
.meas tran read_ua      find par('1e6*i(VBL)')  at=1n
.meas tran read_bump_mv find par('1e3*v(xcell.q)') at=1n

.save i(VBL) v(xcell.q)

.end
