* ============================================================================
*  wordline_driver.spice  wordline driver
* ============================================================================

.subckt wordline_driver WLB KILL_B WL VDD VSS

* ----------------------------------------------------------------------------
*  Input stage
* ----------------------------------------------------------------------------
* The PMOS of stages 1 and 3 and the NMOS of stage 2 are off in standby and
* sit on the WL rise path. The two PMOS use L 0.18 um, which leaks 5 nA/um at
* ff 125 C against 15 nA/um at L 0.13 um.
XM1P  N1  WLB  VDD  VDD  sg13_lv_pmos  w=0.6u   l=0.18u           $ 1.5 fF on WLB with XM1N, drives FO 2.5 into stage 2
XM1N  N1  WLB  VSS  VSS  sg13_lv_nmos  w=0.3u   l=0.13u           $ only discharges stage 2 gates on WL fall, unit width

* ----------------------------------------------------------------------------
*  Middle stage
* ----------------------------------------------------------------------------
* A NAND2 with KILL_B, which falls one stage after SAE, so a read closes its
* wordline there instead of after the whole decode path.
XM2P  N2  N1     VDD  VDD  sg13_lv_pmos  w=1.2u   l=0.13u         $ sets WL fall start, FO 3.4 into the output stage
XM2K  N2  KILL_B VDD  VDD  sg13_lv_pmos  w=2.4u   l=0.13u         $ WL fall on KILL_B, FO 2.7 into the output stage
XM2N  N2  N1     N2S  VSS  sg13_lv_nmos  w=2.0u   l=0.13u         $ stack of 2 at twice the width, WL rise path as the first cut's 1 um
XM2S  N2S KILL_B VSS  VSS  sg13_lv_nmos  w=2.0u   l=0.13u         $ stack of 2

* ----------------------------------------------------------------------------
*  Output stage
* ----------------------------------------------------------------------------
* Wordline load is 16 x 0.45 fF of Metal1 plus 32 access gates, about 23 fF.
XM3P  WL   N2   VDD  VDD  sg13_lv_pmos  w=4.4u   l=0.18u  ng=4     $ far-end 10-90% rise 0.10 ns at ss 125 C into 23 fF, 1.1 um fingers fit the 2.73 um row pitch
XM3N  WL   N2   VSS  VSS  sg13_lv_nmos  w=3.0u   l=0.13u  ng=3     $ WL fall on the kill, 1 um fingers as before

.ends wordline_driver
