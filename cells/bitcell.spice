* ============================================================================
*  bitcell.spice  6T bitcell
* ============================================================================
* Junctions are for the planned 3.0 x 2.2 um cell in the kit's convention
* (area W x length, perimeter 2(W + length)), with 0.34 um contacted ends.
* The BL, BLB, VSS and VDD contacts are shared with the mirrored neighbour,
* so half of each is given here. The storage-node diffusion (0.38 um between
* the access and pull-down gates) is split between the two devices.

.subckt bitcell BL BLB WL VDD VSS

* access
XMA1 BL  WL Q   VSS sg13_lv_nmos w=0.15u l=0.26u
+ ad=0.026p pd=0.49u as=0.029p ps=0.38u
XMA2 BLB WL QB  VSS sg13_lv_nmos w=0.15u l=0.26u
+ ad=0.026p pd=0.49u as=0.029p ps=0.38u

* pull-down
XMD1 Q   QB VSS VSS sg13_lv_nmos w=0.22u l=0.18u
+ ad=0.057p pd=0.53u as=0.051p ps=0.64u
XMD2 QB  Q  VSS VSS sg13_lv_nmos w=0.22u l=0.18u
+ ad=0.057p pd=0.53u as=0.051p ps=0.64u

* pull-up
XMU1 Q   QB VDD VDD sg13_lv_pmos w=0.15u l=0.30u
+ ad=0.051p pd=0.98u as=0.026p ps=0.49u
XMU2 QB  Q  VDD VDD sg13_lv_pmos w=0.15u l=0.30u
+ ad=0.051p pd=0.98u as=0.026p ps=0.49u

.ends bitcell
