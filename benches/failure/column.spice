* ============================================================================
*  column.spice  Schematic column with its drivers, one sample
* ============================================================================
* The devices are the schematic leaf cells. The wire loads are parameters,
* which the bench takes from the extracted column, and they default to the
* figures of its present extraction.

.subckt failure_column PRE_SRC WL_SRC STROBE VDD VDDX VSS
+ cbl=13.64f cblb=13.36f csbl=1.97f csblb=1.97f

* ----------------------------------------------------------------------------
*  Drivers
* ----------------------------------------------------------------------------

* RSEL0_N rises with SAE so that the mux isolates the sense amplifier as in
* a read. Each sample has its own buffers, so the edges see one column load.
Xpre     pre_n    PRE_SRC  VDDX VSS sg13g2_buf_4
Xwl      wl15     WL_SRC   VDDX VSS sg13g2_buf_4
Xsae     sae      STROBE   VDDX VSS sg13g2_buf_4
Xrsel    rsel0_n  STROBE   VDDX VSS sg13g2_buf_2
XCsae    sae      VSS      cparasitic c=20f

* ----------------------------------------------------------------------------
*  Bitline wire, one segment a cell pitch
* ----------------------------------------------------------------------------

XRbl0    bl_0     bl_1     Rparasitic r=1.5
XCbl0    bl_1     VSS      cparasitic c={cbl / 16}
XRbl1    bl_1     bl_2     Rparasitic r=1.5
XCbl1    bl_2     VSS      cparasitic c={cbl / 16}
XRbl2    bl_2     bl_3     Rparasitic r=1.5
XCbl2    bl_3     VSS      cparasitic c={cbl / 16}
XRbl3    bl_3     bl_4     Rparasitic r=1.5
XCbl3    bl_4     VSS      cparasitic c={cbl / 16}
XRbl4    bl_4     bl_5     Rparasitic r=1.5
XCbl4    bl_5     VSS      cparasitic c={cbl / 16}
XRbl5    bl_5     bl_6     Rparasitic r=1.5
XCbl5    bl_6     VSS      cparasitic c={cbl / 16}
XRbl6    bl_6     bl_7     Rparasitic r=1.5
XCbl6    bl_7     VSS      cparasitic c={cbl / 16}
XRbl7    bl_7     bl_8     Rparasitic r=1.5
XCbl7    bl_8     VSS      cparasitic c={cbl / 16}
XRbl8    bl_8     bl_9     Rparasitic r=1.5
XCbl8    bl_9     VSS      cparasitic c={cbl / 16}
XRbl9    bl_9     bl_10    Rparasitic r=1.5
XCbl9    bl_10    VSS      cparasitic c={cbl / 16}
XRbl10   bl_10    bl_11    Rparasitic r=1.5
XCbl10   bl_11    VSS      cparasitic c={cbl / 16}
XRbl11   bl_11    bl_12    Rparasitic r=1.5
XCbl11   bl_12    VSS      cparasitic c={cbl / 16}
XRbl12   bl_12    bl_13    Rparasitic r=1.5
XCbl12   bl_13    VSS      cparasitic c={cbl / 16}
XRbl13   bl_13    bl_14    Rparasitic r=1.5
XCbl13   bl_14    VSS      cparasitic c={cbl / 16}
XRbl14   bl_14    bl_15    Rparasitic r=1.5
XCbl14   bl_15    VSS      cparasitic c={cbl / 16}
XRbl15   bl_15    bl_16    Rparasitic r=1.5
XCbl15   bl_16    VSS      cparasitic c={cbl / 16}

XRblb0   blb_0    blb_1    Rparasitic r=1.5
XCblb0   blb_1    VSS      cparasitic c={cblb / 16}
XRblb1   blb_1    blb_2    Rparasitic r=1.5
XCblb1   blb_2    VSS      cparasitic c={cblb / 16}
XRblb2   blb_2    blb_3    Rparasitic r=1.5
XCblb2   blb_3    VSS      cparasitic c={cblb / 16}
XRblb3   blb_3    blb_4    Rparasitic r=1.5
XCblb3   blb_4    VSS      cparasitic c={cblb / 16}
XRblb4   blb_4    blb_5    Rparasitic r=1.5
XCblb4   blb_5    VSS      cparasitic c={cblb / 16}
XRblb5   blb_5    blb_6    Rparasitic r=1.5
XCblb5   blb_6    VSS      cparasitic c={cblb / 16}
XRblb6   blb_6    blb_7    Rparasitic r=1.5
XCblb6   blb_7    VSS      cparasitic c={cblb / 16}
XRblb7   blb_7    blb_8    Rparasitic r=1.5
XCblb7   blb_8    VSS      cparasitic c={cblb / 16}
XRblb8   blb_8    blb_9    Rparasitic r=1.5
XCblb8   blb_9    VSS      cparasitic c={cblb / 16}
XRblb9   blb_9    blb_10   Rparasitic r=1.5
XCblb9   blb_10   VSS      cparasitic c={cblb / 16}
XRblb10  blb_10   blb_11   Rparasitic r=1.5
XCblb10  blb_11   VSS      cparasitic c={cblb / 16}
XRblb11  blb_11   blb_12   Rparasitic r=1.5
XCblb11  blb_12   VSS      cparasitic c={cblb / 16}
XRblb12  blb_12   blb_13   Rparasitic r=1.5
XCblb12  blb_13   VSS      cparasitic c={cblb / 16}
XRblb13  blb_13   blb_14   Rparasitic r=1.5
XCblb13  blb_14   VSS      cparasitic c={cblb / 16}
XRblb14  blb_14   blb_15   Rparasitic r=1.5
XCblb14  blb_15   VSS      cparasitic c={cblb / 16}
XRblb15  blb_15   blb_16   Rparasitic r=1.5
XCblb15  blb_16   VSS      cparasitic c={cblb / 16}

* ----------------------------------------------------------------------------
*  Cells
* ----------------------------------------------------------------------------

* Row 15 holds 0 on the BL side and rows 0 to 14 hold 1, so the 15
* unselected cells leak from BLB.
Xcell0   bl_1     blb_1    VSS   VDD VSS bitcell
Xcell1   bl_2     blb_2    VSS   VDD VSS bitcell
Xcell2   bl_3     blb_3    VSS   VDD VSS bitcell
Xcell3   bl_4     blb_4    VSS   VDD VSS bitcell
Xcell4   bl_5     blb_5    VSS   VDD VSS bitcell
Xcell5   bl_6     blb_6    VSS   VDD VSS bitcell
Xcell6   bl_7     blb_7    VSS   VDD VSS bitcell
Xcell7   bl_8     blb_8    VSS   VDD VSS bitcell
Xcell8   bl_9     blb_9    VSS   VDD VSS bitcell
Xcell9   bl_10    blb_10   VSS   VDD VSS bitcell
Xcell10  bl_11    blb_11   VSS   VDD VSS bitcell
Xcell11  bl_12    blb_12   VSS   VDD VSS bitcell
Xcell12  bl_13    blb_13   VSS   VDD VSS bitcell
Xcell13  bl_14    blb_14   VSS   VDD VSS bitcell
Xcell14  bl_15    blb_15   VSS   VDD VSS bitcell
Xcell15  bl_16    blb_16   wl15  VDD VSS bitcell

.ic v(xcell15.q)=0      v(xcell15.qb)={vdd}
.ic v(xcell0.q)={vdd}   v(xcell0.qb)=0   v(xcell1.q)={vdd}   v(xcell1.qb)=0
.ic v(xcell2.q)={vdd}   v(xcell2.qb)=0   v(xcell3.q)={vdd}   v(xcell3.qb)=0
.ic v(xcell4.q)={vdd}   v(xcell4.qb)=0   v(xcell5.q)={vdd}   v(xcell5.qb)=0
.ic v(xcell6.q)={vdd}   v(xcell6.qb)=0   v(xcell7.q)={vdd}   v(xcell7.qb)=0
.ic v(xcell8.q)={vdd}   v(xcell8.qb)=0   v(xcell9.q)={vdd}   v(xcell9.qb)=0
.ic v(xcell10.q)={vdd}  v(xcell10.qb)=0  v(xcell11.q)={vdd}  v(xcell11.qb)=0
.ic v(xcell12.q)={vdd}  v(xcell12.qb)=0  v(xcell13.q)={vdd}  v(xcell13.qb)=0
.ic v(xcell14.q)={vdd}  v(xcell14.qb)=0

* ----------------------------------------------------------------------------
*  Precharge, mux, sense amplifier and output latch
* ----------------------------------------------------------------------------

* The partner column is precharged and deselected, and the write pass gates
* are off with the idle write driver holding WD and WDB high.
Xprecharge bl_0   blb_0    pre_n VDD precharge
Xmux     bl_0     blb_0    VDD   VDD  rsel0_n VDD VSS VSS sbl sblb VDD VDD VDD VSS column_mux
XCsbl    sbl      VSS      cparasitic c={csbl}
XCsblb   sblb     VSS      cparasitic c={csblb}
Xsense   sbl      sblb     sae   so   sob  VDD VSS sense_amp
Xlatch   so       sob      q     VDD  VSS  output_latch
XCso     so       VSS      cparasitic c=5f
XCsob    sob      VSS      cparasitic c=5f

.nodeset v(xlatch.y)=0 v(xlatch.x)={vdd}

.ends failure_column
