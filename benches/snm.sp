Grolen bitcell read SNM butterfly
* ============================================================================
*  snm.sp  bitcell butterfly in the read condition
* ============================================================================

.option num_threads=1

* supply and read condition
VDD  vdd  0 {vdd}
VWL  wl   0 {vdd}
VPRE pre_n 0 0

* cell a: BLB-side node forced, BL-side node taken
XA   bla blba wl vdd 0 bitcell
XPA  bla blba pre_n vdd precharge

* cell b: BL-side node forced, BLB-side node taken
XB   blb blbb wl vdd 0 bitcell
XPB  blb blbb pre_n vdd precharge

* The loop is broken by driving one storage node by its flattened name.
* The other inverter only sees the forced node on its gate.
VX     x    0    0
VFA    xa.qb x   0
VFB    xb.q  x   0
VOUTA  out_a xa.q  0
VOUTB  out_b xb.qb 0

.dc VX 0 {vdd} 2m

* grolen.post reads one sweep column and a header of vector names
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata butterfly.txt v(out_a) v(out_b)
.endc

.end
