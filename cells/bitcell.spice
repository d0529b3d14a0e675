* ============================================================================
*  bitcell.spice  6T bitcell
* ============================================================================
* Junctions are for the planned 3.0 x 2.2 um cell in the kit's convention
* (area W x length, perimeter 2(W + length)) with 0.34 um contacted ends.
* The BL, BLB, VSS and VDD contacts are shared with the mirrored neighbour,
* so half of each is given here. The storage-node diffusion (0.38 um between
* the access and pull-down gates) is split between the two devices.

.subckt bitcell BL BLB WL VDD VSS

* access
* W/L 0.58 sets the read current to 39 uA at tt and 22 uA at ss
* (array_cell_current). 0.20/0.13 gave 60 uA and a tt differential over
* 0.6 VDD. Pelgrom sigma(VT) 20 mV at 0.039 um2.
XMA1 BL  WL Q   VSS sg13_lv_nmos w=0.15u l=0.26u
+ ad=0.026p pd=0.49u as=0.029p ps=0.38u
XMA2 BLB WL QB  VSS sg13_lv_nmos w=0.15u l=0.26u
+ ad=0.026p pd=0.49u as=0.029p ps=0.38u

* pull-down
* cell ratio 2.7 (1.54 over 0.58). A 0.22/0.18 pull-down (ratio 2.1) gave
* 116 mV nominal read SNM at fs 125 C against 148 mV here. Mean minus 3 sigma
* is 116 mV at fs (snm, 40 samples), sigma(VT) 24 mV.
XMD1 Q   QB VSS VSS sg13_lv_nmos w=0.20u l=0.13u
+ ad=0.038p pd=0.43u as=0.034p ps=0.54u
XMD2 QB  Q  VSS VSS sg13_lv_nmos w=0.20u l=0.13u
+ ad=0.038p pd=0.43u as=0.034p ps=0.54u

* pull-up
* pull-up ratio 0.93 (0.54 over 0.58), the cell flips 0.30 ns after WEN at
* sf -40 C (array_write). A weaker pull-up lowers the trip point and the read
* SNM at 125 C.
XMU1 Q   QB VDD VDD sg13_lv_pmos w=0.15u l=0.28u
+ ad=0.051p pd=0.98u as=0.026p ps=0.49u
XMU2 QB  Q  VDD VDD sg13_lv_pmos w=0.15u l=0.28u
+ ad=0.051p pd=0.98u as=0.026p ps=0.49u

.ends bitcell
