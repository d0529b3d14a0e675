Grolen model bench: bitcell read and leakage currents
* ============================================================================
*  cell.sp  Read current and off-cell leakage against bitline voltage
* ============================================================================

.include $SIGNOFF_HEADER
.include $ROOT/cells/bitcell.spice

VDD      vdd      0  {vdd}

* ----------------------------------------------------------------------------
*  Cells
* ----------------------------------------------------------------------------
* The read cell holds 0 on BL with its wordline high. The two off cells
* hold 1 on BL, as the 15 opposite cells of the worst pattern do: one has
* its BLB swept (leakage from the other bitline), the other its BL swept
* (current back into the falling bitline).
VREAD    bl_read  0  {vdd}
Xread    bl_read  vdd      vdd vdd 0 bitcell
VOTHER   blb_off  0  {vdd}
Xother   vdd      blb_off  0   vdd 0 bitcell
VSAME    bl_off   0  {vdd}
Xsame    bl_off   vdd      0   vdd 0 bitcell

.nodeset v(xread.q)=0 v(xread.qb)={vdd}
.nodeset v(xother.q)={vdd} v(xother.qb)=0 v(xsame.q)={vdd} v(xsame.qb)=0

* ----------------------------------------------------------------------------
*  Sweeps
* ----------------------------------------------------------------------------
* Currents are written flowing out of the bitline. Each step of the read
* cell's access and pull-down devices is swept on its own and restored.
.control
set wr_singlescale
set wr_vecnames
let top = @vdd[dc] + 0.1
dc vread $&top 0 -10m
let read = -i(vread)
wrdata read.txt read
dc vother $&top 0 -10m
let other = -i(vother)
wrdata other.txt other
dc vsame $&top 0 -10m
let same = -i(vsame)
wrdata same.txt same
$STEPS
.endc

.end
