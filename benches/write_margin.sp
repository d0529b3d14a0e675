Grolen bitcell write margin
* ============================================================================
*  write_margin.sp  bitcell write margin from bitline sweeps
* ============================================================================

.option num_threads=1

* side 1 starts the cell at Q high and lowers BL, side 0 starts it at QB
* high and lowers BLB
.param side = 1

VDD  vdd    0 {vdd}
VWL  wl     0 {vdd}
VBL  bl_in  0 {vdd}
VBLB blb_in 0 {vdd}

* write path at ss, driver and write mux (column_mux), about 2.7 kOhm
XRBL  bl_in  bl  Rparasitic r=2.7k
XRBLB blb_in blb Rparasitic r=2.7k

XCELL bl blb wl vdd 0 bitcell

.nodeset v(xcell.q)={side * vdd} v(xcell.qb)={(1 - side) * vdd}

.dc VBL {vdd} 0 -2m

* The second sweep starts the cell the other way. The sample keeps its
* mismatch through alterparam and reset, so both directions are one cell.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata write_bl.txt v(bl) v(xcell.q) v(xcell.qb)
let supply = v(vdd)[0]
set top = $&supply
alterparam side = 0
reset
dc VBLB $top 0 -2m
wrdata write_blb.txt v(blb) v(xcell.qb) v(xcell.q)
.endc

.end
