* ============================================================================
*  array_column.sp  16-cell bitline pair for the unit benches
* ============================================================================
* The ports are the mux end. The accessed cell sits at the far end (b16,
* bb16) on WL, and the other 15 keep their wordlines at VSS and hold a 1.

.subckt array_column BL BLB WL VDD VSS

* bitline wire, 2.2 um of Metal2 a cell
XRB0     BL    b1    Rparasitic r=1.2
XCB0     b1    VSS   cparasitic c=0.35f
XRBB0    BLB   bb1   Rparasitic r=1.2
XCBB0    bb1   VSS   cparasitic c=0.35f
XRB1     b1    b2    Rparasitic r=1.2
XCB1     b2    VSS   cparasitic c=0.35f
XRBB1    bb1   bb2   Rparasitic r=1.2
XCBB1    bb2   VSS   cparasitic c=0.35f
XRB2     b2    b3    Rparasitic r=1.2
XCB2     b3    VSS   cparasitic c=0.35f
XRBB2    bb2   bb3   Rparasitic r=1.2
XCBB2    bb3   VSS   cparasitic c=0.35f
XRB3     b3    b4    Rparasitic r=1.2
XCB3     b4    VSS   cparasitic c=0.35f
XRBB3    bb3   bb4   Rparasitic r=1.2
XCBB3    bb4   VSS   cparasitic c=0.35f
XRB4     b4    b5    Rparasitic r=1.2
XCB4     b5    VSS   cparasitic c=0.35f
XRBB4    bb4   bb5   Rparasitic r=1.2
XCBB4    bb5   VSS   cparasitic c=0.35f
XRB5     b5    b6    Rparasitic r=1.2
XCB5     b6    VSS   cparasitic c=0.35f
XRBB5    bb5   bb6   Rparasitic r=1.2
XCBB5    bb6   VSS   cparasitic c=0.35f
XRB6     b6    b7    Rparasitic r=1.2
XCB6     b7    VSS   cparasitic c=0.35f
XRBB6    bb6   bb7   Rparasitic r=1.2
XCBB6    bb7   VSS   cparasitic c=0.35f
XRB7     b7    b8    Rparasitic r=1.2
XCB7     b8    VSS   cparasitic c=0.35f
XRBB7    bb7   bb8   Rparasitic r=1.2
XCBB7    bb8   VSS   cparasitic c=0.35f
XRB8     b8    b9    Rparasitic r=1.2
XCB8     b9    VSS   cparasitic c=0.35f
XRBB8    bb8   bb9   Rparasitic r=1.2
XCBB8    bb9   VSS   cparasitic c=0.35f
XRB9     b9    b10   Rparasitic r=1.2
XCB9     b10   VSS   cparasitic c=0.35f
XRBB9    bb9   bb10  Rparasitic r=1.2
XCBB9    bb10  VSS   cparasitic c=0.35f
XRB10    b10   b11   Rparasitic r=1.2
XCB10    b11   VSS   cparasitic c=0.35f
XRBB10   bb10  bb11  Rparasitic r=1.2
XCBB10   bb11  VSS   cparasitic c=0.35f
XRB11    b11   b12   Rparasitic r=1.2
XCB11    b12   VSS   cparasitic c=0.35f
XRBB11   bb11  bb12  Rparasitic r=1.2
XCBB11   bb12  VSS   cparasitic c=0.35f
XRB12    b12   b13   Rparasitic r=1.2
XCB12    b13   VSS   cparasitic c=0.35f
XRBB12   bb12  bb13  Rparasitic r=1.2
XCBB12   bb13  VSS   cparasitic c=0.35f
XRB13    b13   b14   Rparasitic r=1.2
XCB13    b14   VSS   cparasitic c=0.35f
XRBB13   bb13  bb14  Rparasitic r=1.2
XCBB13   bb14  VSS   cparasitic c=0.35f
XRB14    b14   b15   Rparasitic r=1.2
XCB14    b15   VSS   cparasitic c=0.35f
XRBB14   bb14  bb15  Rparasitic r=1.2
XCBB14   bb15  VSS   cparasitic c=0.35f
XRB15    b15   b16   Rparasitic r=1.2
XCB15    b16   VSS   cparasitic c=0.35f
XRBB15   bb15  bb16  Rparasitic r=1.2
XCBB15   bb16  VSS   cparasitic c=0.35f

* unselected cells
XCELL0   b1    bb1   VSS VDD VSS bitcell
XCELL1   b2    bb2   VSS VDD VSS bitcell
XCELL2   b3    bb3   VSS VDD VSS bitcell
XCELL3   b4    bb4   VSS VDD VSS bitcell
XCELL4   b5    bb5   VSS VDD VSS bitcell
XCELL5   b6    bb6   VSS VDD VSS bitcell
XCELL6   b7    bb7   VSS VDD VSS bitcell
XCELL7   b8    bb8   VSS VDD VSS bitcell
XCELL8   b9    bb9   VSS VDD VSS bitcell
XCELL9   b10   bb10  VSS VDD VSS bitcell
XCELL10  b11   bb11  VSS VDD VSS bitcell
XCELL11  b12   bb12  VSS VDD VSS bitcell
XCELL12  b13   bb13  VSS VDD VSS bitcell
XCELL13  b14   bb14  VSS VDD VSS bitcell
XCELL14  b15   bb15  VSS VDD VSS bitcell

.ic v(xcell0.q)={vdd} v(xcell0.qb)=0
.ic v(xcell1.q)={vdd} v(xcell1.qb)=0
.ic v(xcell2.q)={vdd} v(xcell2.qb)=0
.ic v(xcell3.q)={vdd} v(xcell3.qb)=0
.ic v(xcell4.q)={vdd} v(xcell4.qb)=0
.ic v(xcell5.q)={vdd} v(xcell5.qb)=0
.ic v(xcell6.q)={vdd} v(xcell6.qb)=0
.ic v(xcell7.q)={vdd} v(xcell7.qb)=0
.ic v(xcell8.q)={vdd} v(xcell8.qb)=0
.ic v(xcell9.q)={vdd} v(xcell9.qb)=0
.ic v(xcell10.q)={vdd} v(xcell10.qb)=0
.ic v(xcell11.q)={vdd} v(xcell11.qb)=0
.ic v(xcell12.q)={vdd} v(xcell12.qb)=0
.ic v(xcell13.q)={vdd} v(xcell13.qb)=0
.ic v(xcell14.q)={vdd} v(xcell14.qb)=0

* accessed cell
XCELL15  b16   bb16  WL  VDD VSS bitcell

.ends array_column
