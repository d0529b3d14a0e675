Grolen model bench: bitcell read and leakage currents
* ============================================================================
*  cell.sp  Read current and off-cell leakage against bitline voltage
* ============================================================================

.include $SIGNOFF_HEADER
.include $ROOT/cells/bitcell.spice
.include $ROOT/cells/replica_cell.spice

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

* The gate cell reads from a precharged BL while its wordline is swept.
VGATE    bl_gate  0  {vdd}
VWL      wl_gate  0  {vdd}
Xgate    bl_gate  vdd      wl_gate vdd 0 bitcell

* Replica cells have QB tied to VDD: a pull cell with its wordline high, an
* idle margin cell with its wordline low.
VPULL    bl_pull  0  {vdd}
Xpull    bl_pull  vdd      vdd vdd vdd 0 replica_cell
VIDLE    bl_idle  0  {vdd}
Xidle    bl_idle  vdd      0   vdd vdd 0 replica_cell

.nodeset v(xread.q)=0 v(xread.qb)={vdd} v(xgate.q)=0 v(xgate.qb)={vdd}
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
dc vwl 0 $&top 10m
let gate = -i(vgate)
wrdata gate.txt gate
dc vpull $&top 0 -10m
let pull = -i(vpull)
wrdata pull.txt pull
dc vidle $&top 0 -10m
let idle = -i(vidle)
wrdata idle.txt idle
$STEPS
.endc

.end
