* ============================================================================
*  bitcell.spice  6T bitcell
* ============================================================================
* Junction areas and perimeters are those extracted from the drawn
* 2.10 x 2.73 um cell (layout/column.py), so the partner and replica columns
* load their bitlines and storage nodes as the drawn column does. The
* bitline contact is the mean over the 32 access devices of the column.

.subckt bitcell BL BLB WL VDD VSS

* access
* W/L 0.58 sets the read current to 39 uA at tt and 22 uA at ss
* (array_cell_current). 0.20/0.13 gave 60 uA and a tt differential over
* 0.6 VDD. Pelgrom sigma(VT) 20 mV at 0.039 um2.
XMA1 BL  WL Q   VSS sg13_lv_nmos w=0.15u l=0.26u
+ ad=0.067p pd=0.89u as=0.079p ps=1.03u
XMA2 BLB WL QB  VSS sg13_lv_nmos w=0.15u l=0.26u
+ ad=0.067p pd=0.89u as=0.079p ps=1.03u

* pull-down
* cell ratio 2.7 (1.54 over 0.58). A 0.22/0.18 pull-down (ratio 2.1) gave
* 116 mV nominal read SNM at fs 125 C against 148 mV here. Mean minus 3 sigma
* is 116 mV at fs (snm, 40 samples), sigma(VT) 24 mV.
XMD1 Q   QB VSS VSS sg13_lv_nmos w=0.20u l=0.13u
+ ad=0.079p pd=1.03u as=0.081p ps=0.96u
XMD2 QB  Q  VSS VSS sg13_lv_nmos w=0.20u l=0.13u
+ ad=0.079p pd=1.03u as=0.081p ps=0.96u

* pull-up
* pull-up ratio 0.93 (0.54 over 0.58). On the drawn column the cell flips
* 0.27 ns after the far-end wordline rise at sf and 0.35 ns at ss, -40 C
* (write_time). The lowest write margin is 35.7% of VDD, mean minus
* three sigma of 40 samples, at tt and -40 C (write_margin). A weaker pull-up lowers the trip
* point and the read SNM at 125 C.
XMU1 Q   QB VDD VDD sg13_lv_pmos w=0.15u l=0.28u
+ ad=0.1005p pd=1.34u as=0.06075p ps=0.81u
XMU2 QB  Q  VDD VDD sg13_lv_pmos w=0.15u l=0.28u
+ ad=0.1005p pd=1.34u as=0.06075p ps=0.81u

.ends bitcell
