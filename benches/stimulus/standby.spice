.ic v(xmacro.xarray.xcolumn0.xcell0.q)={vdd} v(xmacro.xarray.xcolumn0.xcell0.qb)=0
.ic v(xmacro.xarray.xcolumn1.xcell0.q)=0 v(xmacro.xarray.xcolumn1.xcell0.qb)={vdd}
.ic v(xmacro.xarray.xcolumn2.xcell0.q)={vdd} v(xmacro.xarray.xcolumn2.xcell0.qb)=0
.ic v(xmacro.xarray.xcolumn3.xcell0.q)=0 v(xmacro.xarray.xcolumn3.xcell0.qb)={vdd}
.ic v(xmacro.xarray.xcolumn4.xcell0.q)={vdd} v(xmacro.xarray.xcolumn4.xcell0.qb)=0
.ic v(xmacro.xarray.xcolumn5.xcell0.q)=0 v(xmacro.xarray.xcolumn5.xcell0.qb)={vdd}
.ic v(xmacro.xarray.xcolumn6.xcell0.q)={vdd} v(xmacro.xarray.xcolumn6.xcell0.qb)=0
.ic v(xmacro.xarray.xcolumn7.xcell0.q)=0 v(xmacro.xarray.xcolumn7.xcell0.qb)={vdd}
.ic v(xmacro.xarray.xpartner0.xcell0.q)=0 v(xmacro.xarray.xpartner0.xcell0.qb)={vdd}
.ic v(xmacro.xarray.xpartner1.xcell0.q)={vdd} v(xmacro.xarray.xpartner1.xcell0.qb)=0
.ic v(xmacro.xarray.xpartner2.xcell0.q)=0 v(xmacro.xarray.xpartner2.xcell0.qb)={vdd}
.ic v(xmacro.xarray.xpartner3.xcell0.q)={vdd} v(xmacro.xarray.xpartner3.xcell0.qb)=0
.ic v(xmacro.xarray.xpartner4.xcell0.q)=0 v(xmacro.xarray.xpartner4.xcell0.qb)={vdd}
.ic v(xmacro.xarray.xpartner5.xcell0.q)={vdd} v(xmacro.xarray.xpartner5.xcell0.qb)=0
.ic v(xmacro.xarray.xpartner6.xcell0.q)=0 v(xmacro.xarray.xpartner6.xcell0.qb)={vdd}
.ic v(xmacro.xarray.xpartner7.xcell0.q)={vdd} v(xmacro.xarray.xpartner7.xcell0.qb)=0
.ic v(xmacro.xarray.xcolumn0.xcell1.q)=0 v(xmacro.xarray.xcolumn0.xcell1.qb)={vdd}
.ic v(xmacro.xarray.xcolumn1.xcell1.q)={vdd} v(xmacro.xarray.xcolumn1.xcell1.qb)=0
.ic v(xmacro.xarray.xcolumn2.xcell1.q)=0 v(xmacro.xarray.xcolumn2.xcell1.qb)={vdd}
.ic v(xmacro.xarray.xcolumn3.xcell1.q)={vdd} v(xmacro.xarray.xcolumn3.xcell1.qb)=0
.ic v(xmacro.xarray.xcolumn4.xcell1.q)=0 v(xmacro.xarray.xcolumn4.xcell1.qb)={vdd}
.ic v(xmacro.xarray.xcolumn5.xcell1.q)={vdd} v(xmacro.xarray.xcolumn5.xcell1.qb)=0
.ic v(xmacro.xarray.xcolumn6.xcell1.q)=0 v(xmacro.xarray.xcolumn6.xcell1.qb)={vdd}
.ic v(xmacro.xarray.xcolumn7.xcell1.q)={vdd} v(xmacro.xarray.xcolumn7.xcell1.qb)=0
.ic v(xmacro.xarray.xpartner0.xcell1.q)={vdd} v(xmacro.xarray.xpartner0.xcell1.qb)=0
.ic v(xmacro.xarray.xpartner1.xcell1.q)=0 v(xmacro.xarray.xpartner1.xcell1.qb)={vdd}
.ic v(xmacro.xarray.xpartner2.xcell1.q)={vdd} v(xmacro.xarray.xpartner2.xcell1.qb)=0
.ic v(xmacro.xarray.xpartner3.xcell1.q)=0 v(xmacro.xarray.xpartner3.xcell1.qb)={vdd}
.ic v(xmacro.xarray.xpartner4.xcell1.q)={vdd} v(xmacro.xarray.xpartner4.xcell1.qb)=0
.ic v(xmacro.xarray.xpartner5.xcell1.q)=0 v(xmacro.xarray.xpartner5.xcell1.qb)={vdd}
.ic v(xmacro.xarray.xpartner6.xcell1.q)={vdd} v(xmacro.xarray.xpartner6.xcell1.qb)=0
.ic v(xmacro.xarray.xpartner7.xcell1.q)=0 v(xmacro.xarray.xpartner7.xcell1.qb)={vdd}
.ic v(xmacro.xarray.xcolumn0.xcell2.q)={vdd} v(xmacro.xarray.xcolumn0.xcell2.qb)=0
.ic v(xmacro.xarray.xcolumn1.xcell2.q)=0 v(xmacro.xarray.xcolumn1.xcell2.qb)={vdd}
.ic v(xmacro.xarray.xcolumn2.xcell2.q)={vdd} v(xmacro.xarray.xcolumn2.xcell2.qb)=0
.ic v(xmacro.xarray.xcolumn3.xcell2.q)=0 v(xmacro.xarray.xcolumn3.xcell2.qb)={vdd}
.ic v(xmacro.xarray.xcolumn4.xcell2.q)={vdd} v(xmacro.xarray.xcolumn4.xcell2.qb)=0
.ic v(xmacro.xarray.xcolumn5.xcell2.q)=0 v(xmacro.xarray.xcolumn5.xcell2.qb)={vdd}
.ic v(xmacro.xarray.xcolumn6.xcell2.q)={vdd} v(xmacro.xarray.xcolumn6.xcell2.qb)=0
.ic v(xmacro.xarray.xcolumn7.xcell2.q)=0 v(xmacro.xarray.xcolumn7.xcell2.qb)={vdd}
.ic v(xmacro.xarray.xpartner0.xcell2.q)=0 v(xmacro.xarray.xpartner0.xcell2.qb)={vdd}
.ic v(xmacro.xarray.xpartner1.xcell2.q)={vdd} v(xmacro.xarray.xpartner1.xcell2.qb)=0
.ic v(xmacro.xarray.xpartner2.xcell2.q)=0 v(xmacro.xarray.xpartner2.xcell2.qb)={vdd}
.ic v(xmacro.xarray.xpartner3.xcell2.q)={vdd} v(xmacro.xarray.xpartner3.xcell2.qb)=0
.ic v(xmacro.xarray.xpartner4.xcell2.q)=0 v(xmacro.xarray.xpartner4.xcell2.qb)={vdd}
.ic v(xmacro.xarray.xpartner5.xcell2.q)={vdd} v(xmacro.xarray.xpartner5.xcell2.qb)=0
.ic v(xmacro.xarray.xpartner6.xcell2.q)=0 v(xmacro.xarray.xpartner6.xcell2.qb)={vdd}
.ic v(xmacro.xarray.xpartner7.xcell2.q)={vdd} v(xmacro.xarray.xpartner7.xcell2.qb)=0
.ic v(xmacro.xarray.xcolumn0.xcell3.q)=0 v(xmacro.xarray.xcolumn0.xcell3.qb)={vdd}
.ic v(xmacro.xarray.xcolumn1.xcell3.q)={vdd} v(xmacro.xarray.xcolumn1.xcell3.qb)=0
.ic v(xmacro.xarray.xcolumn2.xcell3.q)=0 v(xmacro.xarray.xcolumn2.xcell3.qb)={vdd}
.ic v(xmacro.xarray.xcolumn3.xcell3.q)={vdd} v(xmacro.xarray.xcolumn3.xcell3.qb)=0
.ic v(xmacro.xarray.xcolumn4.xcell3.q)=0 v(xmacro.xarray.xcolumn4.xcell3.qb)={vdd}
.ic v(xmacro.xarray.xcolumn5.xcell3.q)={vdd} v(xmacro.xarray.xcolumn5.xcell3.qb)=0
.ic v(xmacro.xarray.xcolumn6.xcell3.q)=0 v(xmacro.xarray.xcolumn6.xcell3.qb)={vdd}
.ic v(xmacro.xarray.xcolumn7.xcell3.q)={vdd} v(xmacro.xarray.xcolumn7.xcell3.qb)=0
.ic v(xmacro.xarray.xpartner0.xcell3.q)={vdd} v(xmacro.xarray.xpartner0.xcell3.qb)=0
.ic v(xmacro.xarray.xpartner1.xcell3.q)=0 v(xmacro.xarray.xpartner1.xcell3.qb)={vdd}
.ic v(xmacro.xarray.xpartner2.xcell3.q)={vdd} v(xmacro.xarray.xpartner2.xcell3.qb)=0
.ic v(xmacro.xarray.xpartner3.xcell3.q)=0 v(xmacro.xarray.xpartner3.xcell3.qb)={vdd}
.ic v(xmacro.xarray.xpartner4.xcell3.q)={vdd} v(xmacro.xarray.xpartner4.xcell3.qb)=0
.ic v(xmacro.xarray.xpartner5.xcell3.q)=0 v(xmacro.xarray.xpartner5.xcell3.qb)={vdd}
.ic v(xmacro.xarray.xpartner6.xcell3.q)={vdd} v(xmacro.xarray.xpartner6.xcell3.qb)=0
.ic v(xmacro.xarray.xpartner7.xcell3.q)=0 v(xmacro.xarray.xpartner7.xcell3.qb)={vdd}
.ic v(xmacro.xarray.xcolumn0.xcell4.q)={vdd} v(xmacro.xarray.xcolumn0.xcell4.qb)=0
.ic v(xmacro.xarray.xcolumn1.xcell4.q)=0 v(xmacro.xarray.xcolumn1.xcell4.qb)={vdd}
.ic v(xmacro.xarray.xcolumn2.xcell4.q)={vdd} v(xmacro.xarray.xcolumn2.xcell4.qb)=0
.ic v(xmacro.xarray.xcolumn3.xcell4.q)=0 v(xmacro.xarray.xcolumn3.xcell4.qb)={vdd}
.ic v(xmacro.xarray.xcolumn4.xcell4.q)={vdd} v(xmacro.xarray.xcolumn4.xcell4.qb)=0
.ic v(xmacro.xarray.xcolumn5.xcell4.q)=0 v(xmacro.xarray.xcolumn5.xcell4.qb)={vdd}
.ic v(xmacro.xarray.xcolumn6.xcell4.q)={vdd} v(xmacro.xarray.xcolumn6.xcell4.qb)=0
.ic v(xmacro.xarray.xcolumn7.xcell4.q)=0 v(xmacro.xarray.xcolumn7.xcell4.qb)={vdd}
.ic v(xmacro.xarray.xpartner0.xcell4.q)=0 v(xmacro.xarray.xpartner0.xcell4.qb)={vdd}
.ic v(xmacro.xarray.xpartner1.xcell4.q)={vdd} v(xmacro.xarray.xpartner1.xcell4.qb)=0
.ic v(xmacro.xarray.xpartner2.xcell4.q)=0 v(xmacro.xarray.xpartner2.xcell4.qb)={vdd}
.ic v(xmacro.xarray.xpartner3.xcell4.q)={vdd} v(xmacro.xarray.xpartner3.xcell4.qb)=0
.ic v(xmacro.xarray.xpartner4.xcell4.q)=0 v(xmacro.xarray.xpartner4.xcell4.qb)={vdd}
.ic v(xmacro.xarray.xpartner5.xcell4.q)={vdd} v(xmacro.xarray.xpartner5.xcell4.qb)=0
.ic v(xmacro.xarray.xpartner6.xcell4.q)=0 v(xmacro.xarray.xpartner6.xcell4.qb)={vdd}
.ic v(xmacro.xarray.xpartner7.xcell4.q)={vdd} v(xmacro.xarray.xpartner7.xcell4.qb)=0
.ic v(xmacro.xarray.xcolumn0.xcell5.q)=0 v(xmacro.xarray.xcolumn0.xcell5.qb)={vdd}
.ic v(xmacro.xarray.xcolumn1.xcell5.q)={vdd} v(xmacro.xarray.xcolumn1.xcell5.qb)=0
.ic v(xmacro.xarray.xcolumn2.xcell5.q)=0 v(xmacro.xarray.xcolumn2.xcell5.qb)={vdd}
.ic v(xmacro.xarray.xcolumn3.xcell5.q)={vdd} v(xmacro.xarray.xcolumn3.xcell5.qb)=0
.ic v(xmacro.xarray.xcolumn4.xcell5.q)=0 v(xmacro.xarray.xcolumn4.xcell5.qb)={vdd}
.ic v(xmacro.xarray.xcolumn5.xcell5.q)={vdd} v(xmacro.xarray.xcolumn5.xcell5.qb)=0
.ic v(xmacro.xarray.xcolumn6.xcell5.q)=0 v(xmacro.xarray.xcolumn6.xcell5.qb)={vdd}
.ic v(xmacro.xarray.xcolumn7.xcell5.q)={vdd} v(xmacro.xarray.xcolumn7.xcell5.qb)=0
.ic v(xmacro.xarray.xpartner0.xcell5.q)={vdd} v(xmacro.xarray.xpartner0.xcell5.qb)=0
.ic v(xmacro.xarray.xpartner1.xcell5.q)=0 v(xmacro.xarray.xpartner1.xcell5.qb)={vdd}
.ic v(xmacro.xarray.xpartner2.xcell5.q)={vdd} v(xmacro.xarray.xpartner2.xcell5.qb)=0
.ic v(xmacro.xarray.xpartner3.xcell5.q)=0 v(xmacro.xarray.xpartner3.xcell5.qb)={vdd}
.ic v(xmacro.xarray.xpartner4.xcell5.q)={vdd} v(xmacro.xarray.xpartner4.xcell5.qb)=0
.ic v(xmacro.xarray.xpartner5.xcell5.q)=0 v(xmacro.xarray.xpartner5.xcell5.qb)={vdd}
.ic v(xmacro.xarray.xpartner6.xcell5.q)={vdd} v(xmacro.xarray.xpartner6.xcell5.qb)=0
.ic v(xmacro.xarray.xpartner7.xcell5.q)=0 v(xmacro.xarray.xpartner7.xcell5.qb)={vdd}
.ic v(xmacro.xarray.xcolumn0.xcell6.q)={vdd} v(xmacro.xarray.xcolumn0.xcell6.qb)=0
.ic v(xmacro.xarray.xcolumn1.xcell6.q)=0 v(xmacro.xarray.xcolumn1.xcell6.qb)={vdd}
.ic v(xmacro.xarray.xcolumn2.xcell6.q)={vdd} v(xmacro.xarray.xcolumn2.xcell6.qb)=0
.ic v(xmacro.xarray.xcolumn3.xcell6.q)=0 v(xmacro.xarray.xcolumn3.xcell6.qb)={vdd}
.ic v(xmacro.xarray.xcolumn4.xcell6.q)={vdd} v(xmacro.xarray.xcolumn4.xcell6.qb)=0
.ic v(xmacro.xarray.xcolumn5.xcell6.q)=0 v(xmacro.xarray.xcolumn5.xcell6.qb)={vdd}
.ic v(xmacro.xarray.xcolumn6.xcell6.q)={vdd} v(xmacro.xarray.xcolumn6.xcell6.qb)=0
.ic v(xmacro.xarray.xcolumn7.xcell6.q)=0 v(xmacro.xarray.xcolumn7.xcell6.qb)={vdd}
.ic v(xmacro.xarray.xpartner0.xcell6.q)=0 v(xmacro.xarray.xpartner0.xcell6.qb)={vdd}
.ic v(xmacro.xarray.xpartner1.xcell6.q)={vdd} v(xmacro.xarray.xpartner1.xcell6.qb)=0
.ic v(xmacro.xarray.xpartner2.xcell6.q)=0 v(xmacro.xarray.xpartner2.xcell6.qb)={vdd}
.ic v(xmacro.xarray.xpartner3.xcell6.q)={vdd} v(xmacro.xarray.xpartner3.xcell6.qb)=0
.ic v(xmacro.xarray.xpartner4.xcell6.q)=0 v(xmacro.xarray.xpartner4.xcell6.qb)={vdd}
.ic v(xmacro.xarray.xpartner5.xcell6.q)={vdd} v(xmacro.xarray.xpartner5.xcell6.qb)=0
.ic v(xmacro.xarray.xpartner6.xcell6.q)=0 v(xmacro.xarray.xpartner6.xcell6.qb)={vdd}
.ic v(xmacro.xarray.xpartner7.xcell6.q)={vdd} v(xmacro.xarray.xpartner7.xcell6.qb)=0
.ic v(xmacro.xarray.xcolumn0.xcell7.q)=0 v(xmacro.xarray.xcolumn0.xcell7.qb)={vdd}
.ic v(xmacro.xarray.xcolumn1.xcell7.q)={vdd} v(xmacro.xarray.xcolumn1.xcell7.qb)=0
.ic v(xmacro.xarray.xcolumn2.xcell7.q)=0 v(xmacro.xarray.xcolumn2.xcell7.qb)={vdd}
.ic v(xmacro.xarray.xcolumn3.xcell7.q)={vdd} v(xmacro.xarray.xcolumn3.xcell7.qb)=0
.ic v(xmacro.xarray.xcolumn4.xcell7.q)=0 v(xmacro.xarray.xcolumn4.xcell7.qb)={vdd}
.ic v(xmacro.xarray.xcolumn5.xcell7.q)={vdd} v(xmacro.xarray.xcolumn5.xcell7.qb)=0
.ic v(xmacro.xarray.xcolumn6.xcell7.q)=0 v(xmacro.xarray.xcolumn6.xcell7.qb)={vdd}
.ic v(xmacro.xarray.xcolumn7.xcell7.q)={vdd} v(xmacro.xarray.xcolumn7.xcell7.qb)=0
.ic v(xmacro.xarray.xpartner0.xcell7.q)={vdd} v(xmacro.xarray.xpartner0.xcell7.qb)=0
.ic v(xmacro.xarray.xpartner1.xcell7.q)=0 v(xmacro.xarray.xpartner1.xcell7.qb)={vdd}
.ic v(xmacro.xarray.xpartner2.xcell7.q)={vdd} v(xmacro.xarray.xpartner2.xcell7.qb)=0
.ic v(xmacro.xarray.xpartner3.xcell7.q)=0 v(xmacro.xarray.xpartner3.xcell7.qb)={vdd}
.ic v(xmacro.xarray.xpartner4.xcell7.q)={vdd} v(xmacro.xarray.xpartner4.xcell7.qb)=0
.ic v(xmacro.xarray.xpartner5.xcell7.q)=0 v(xmacro.xarray.xpartner5.xcell7.qb)={vdd}
.ic v(xmacro.xarray.xpartner6.xcell7.q)={vdd} v(xmacro.xarray.xpartner6.xcell7.qb)=0
.ic v(xmacro.xarray.xpartner7.xcell7.q)=0 v(xmacro.xarray.xpartner7.xcell7.qb)={vdd}
.ic v(xmacro.xarray.xcolumn0.xcell8.q)={vdd} v(xmacro.xarray.xcolumn0.xcell8.qb)=0
.ic v(xmacro.xarray.xcolumn1.xcell8.q)=0 v(xmacro.xarray.xcolumn1.xcell8.qb)={vdd}
.ic v(xmacro.xarray.xcolumn2.xcell8.q)={vdd} v(xmacro.xarray.xcolumn2.xcell8.qb)=0
.ic v(xmacro.xarray.xcolumn3.xcell8.q)=0 v(xmacro.xarray.xcolumn3.xcell8.qb)={vdd}
.ic v(xmacro.xarray.xcolumn4.xcell8.q)={vdd} v(xmacro.xarray.xcolumn4.xcell8.qb)=0
.ic v(xmacro.xarray.xcolumn5.xcell8.q)=0 v(xmacro.xarray.xcolumn5.xcell8.qb)={vdd}
.ic v(xmacro.xarray.xcolumn6.xcell8.q)={vdd} v(xmacro.xarray.xcolumn6.xcell8.qb)=0
.ic v(xmacro.xarray.xcolumn7.xcell8.q)=0 v(xmacro.xarray.xcolumn7.xcell8.qb)={vdd}
.ic v(xmacro.xarray.xpartner0.xcell8.q)=0 v(xmacro.xarray.xpartner0.xcell8.qb)={vdd}
.ic v(xmacro.xarray.xpartner1.xcell8.q)={vdd} v(xmacro.xarray.xpartner1.xcell8.qb)=0
.ic v(xmacro.xarray.xpartner2.xcell8.q)=0 v(xmacro.xarray.xpartner2.xcell8.qb)={vdd}
.ic v(xmacro.xarray.xpartner3.xcell8.q)={vdd} v(xmacro.xarray.xpartner3.xcell8.qb)=0
.ic v(xmacro.xarray.xpartner4.xcell8.q)=0 v(xmacro.xarray.xpartner4.xcell8.qb)={vdd}
.ic v(xmacro.xarray.xpartner5.xcell8.q)={vdd} v(xmacro.xarray.xpartner5.xcell8.qb)=0
.ic v(xmacro.xarray.xpartner6.xcell8.q)=0 v(xmacro.xarray.xpartner6.xcell8.qb)={vdd}
.ic v(xmacro.xarray.xpartner7.xcell8.q)={vdd} v(xmacro.xarray.xpartner7.xcell8.qb)=0
.ic v(xmacro.xarray.xcolumn0.xcell9.q)=0 v(xmacro.xarray.xcolumn0.xcell9.qb)={vdd}
.ic v(xmacro.xarray.xcolumn1.xcell9.q)={vdd} v(xmacro.xarray.xcolumn1.xcell9.qb)=0
.ic v(xmacro.xarray.xcolumn2.xcell9.q)=0 v(xmacro.xarray.xcolumn2.xcell9.qb)={vdd}
.ic v(xmacro.xarray.xcolumn3.xcell9.q)={vdd} v(xmacro.xarray.xcolumn3.xcell9.qb)=0
.ic v(xmacro.xarray.xcolumn4.xcell9.q)=0 v(xmacro.xarray.xcolumn4.xcell9.qb)={vdd}
.ic v(xmacro.xarray.xcolumn5.xcell9.q)={vdd} v(xmacro.xarray.xcolumn5.xcell9.qb)=0
.ic v(xmacro.xarray.xcolumn6.xcell9.q)=0 v(xmacro.xarray.xcolumn6.xcell9.qb)={vdd}
.ic v(xmacro.xarray.xcolumn7.xcell9.q)={vdd} v(xmacro.xarray.xcolumn7.xcell9.qb)=0
.ic v(xmacro.xarray.xpartner0.xcell9.q)={vdd} v(xmacro.xarray.xpartner0.xcell9.qb)=0
.ic v(xmacro.xarray.xpartner1.xcell9.q)=0 v(xmacro.xarray.xpartner1.xcell9.qb)={vdd}
.ic v(xmacro.xarray.xpartner2.xcell9.q)={vdd} v(xmacro.xarray.xpartner2.xcell9.qb)=0
.ic v(xmacro.xarray.xpartner3.xcell9.q)=0 v(xmacro.xarray.xpartner3.xcell9.qb)={vdd}
.ic v(xmacro.xarray.xpartner4.xcell9.q)={vdd} v(xmacro.xarray.xpartner4.xcell9.qb)=0
.ic v(xmacro.xarray.xpartner5.xcell9.q)=0 v(xmacro.xarray.xpartner5.xcell9.qb)={vdd}
.ic v(xmacro.xarray.xpartner6.xcell9.q)={vdd} v(xmacro.xarray.xpartner6.xcell9.qb)=0
.ic v(xmacro.xarray.xpartner7.xcell9.q)=0 v(xmacro.xarray.xpartner7.xcell9.qb)={vdd}
.ic v(xmacro.xarray.xcolumn0.xcell10.q)={vdd} v(xmacro.xarray.xcolumn0.xcell10.qb)=0
.ic v(xmacro.xarray.xcolumn1.xcell10.q)=0 v(xmacro.xarray.xcolumn1.xcell10.qb)={vdd}
.ic v(xmacro.xarray.xcolumn2.xcell10.q)={vdd} v(xmacro.xarray.xcolumn2.xcell10.qb)=0
.ic v(xmacro.xarray.xcolumn3.xcell10.q)=0 v(xmacro.xarray.xcolumn3.xcell10.qb)={vdd}
.ic v(xmacro.xarray.xcolumn4.xcell10.q)={vdd} v(xmacro.xarray.xcolumn4.xcell10.qb)=0
.ic v(xmacro.xarray.xcolumn5.xcell10.q)=0 v(xmacro.xarray.xcolumn5.xcell10.qb)={vdd}
.ic v(xmacro.xarray.xcolumn6.xcell10.q)={vdd} v(xmacro.xarray.xcolumn6.xcell10.qb)=0
.ic v(xmacro.xarray.xcolumn7.xcell10.q)=0 v(xmacro.xarray.xcolumn7.xcell10.qb)={vdd}
.ic v(xmacro.xarray.xpartner0.xcell10.q)=0 v(xmacro.xarray.xpartner0.xcell10.qb)={vdd}
.ic v(xmacro.xarray.xpartner1.xcell10.q)={vdd} v(xmacro.xarray.xpartner1.xcell10.qb)=0
.ic v(xmacro.xarray.xpartner2.xcell10.q)=0 v(xmacro.xarray.xpartner2.xcell10.qb)={vdd}
.ic v(xmacro.xarray.xpartner3.xcell10.q)={vdd} v(xmacro.xarray.xpartner3.xcell10.qb)=0
.ic v(xmacro.xarray.xpartner4.xcell10.q)=0 v(xmacro.xarray.xpartner4.xcell10.qb)={vdd}
.ic v(xmacro.xarray.xpartner5.xcell10.q)={vdd} v(xmacro.xarray.xpartner5.xcell10.qb)=0
.ic v(xmacro.xarray.xpartner6.xcell10.q)=0 v(xmacro.xarray.xpartner6.xcell10.qb)={vdd}
.ic v(xmacro.xarray.xpartner7.xcell10.q)={vdd} v(xmacro.xarray.xpartner7.xcell10.qb)=0
.ic v(xmacro.xarray.xcolumn0.xcell11.q)=0 v(xmacro.xarray.xcolumn0.xcell11.qb)={vdd}
.ic v(xmacro.xarray.xcolumn1.xcell11.q)={vdd} v(xmacro.xarray.xcolumn1.xcell11.qb)=0
.ic v(xmacro.xarray.xcolumn2.xcell11.q)=0 v(xmacro.xarray.xcolumn2.xcell11.qb)={vdd}
.ic v(xmacro.xarray.xcolumn3.xcell11.q)={vdd} v(xmacro.xarray.xcolumn3.xcell11.qb)=0
.ic v(xmacro.xarray.xcolumn4.xcell11.q)=0 v(xmacro.xarray.xcolumn4.xcell11.qb)={vdd}
.ic v(xmacro.xarray.xcolumn5.xcell11.q)={vdd} v(xmacro.xarray.xcolumn5.xcell11.qb)=0
.ic v(xmacro.xarray.xcolumn6.xcell11.q)=0 v(xmacro.xarray.xcolumn6.xcell11.qb)={vdd}
.ic v(xmacro.xarray.xcolumn7.xcell11.q)={vdd} v(xmacro.xarray.xcolumn7.xcell11.qb)=0
.ic v(xmacro.xarray.xpartner0.xcell11.q)={vdd} v(xmacro.xarray.xpartner0.xcell11.qb)=0
.ic v(xmacro.xarray.xpartner1.xcell11.q)=0 v(xmacro.xarray.xpartner1.xcell11.qb)={vdd}
.ic v(xmacro.xarray.xpartner2.xcell11.q)={vdd} v(xmacro.xarray.xpartner2.xcell11.qb)=0
.ic v(xmacro.xarray.xpartner3.xcell11.q)=0 v(xmacro.xarray.xpartner3.xcell11.qb)={vdd}
.ic v(xmacro.xarray.xpartner4.xcell11.q)={vdd} v(xmacro.xarray.xpartner4.xcell11.qb)=0
.ic v(xmacro.xarray.xpartner5.xcell11.q)=0 v(xmacro.xarray.xpartner5.xcell11.qb)={vdd}
.ic v(xmacro.xarray.xpartner6.xcell11.q)={vdd} v(xmacro.xarray.xpartner6.xcell11.qb)=0
.ic v(xmacro.xarray.xpartner7.xcell11.q)=0 v(xmacro.xarray.xpartner7.xcell11.qb)={vdd}
.ic v(xmacro.xarray.xcolumn0.xcell12.q)={vdd} v(xmacro.xarray.xcolumn0.xcell12.qb)=0
.ic v(xmacro.xarray.xcolumn1.xcell12.q)=0 v(xmacro.xarray.xcolumn1.xcell12.qb)={vdd}
.ic v(xmacro.xarray.xcolumn2.xcell12.q)={vdd} v(xmacro.xarray.xcolumn2.xcell12.qb)=0
.ic v(xmacro.xarray.xcolumn3.xcell12.q)=0 v(xmacro.xarray.xcolumn3.xcell12.qb)={vdd}
.ic v(xmacro.xarray.xcolumn4.xcell12.q)={vdd} v(xmacro.xarray.xcolumn4.xcell12.qb)=0
.ic v(xmacro.xarray.xcolumn5.xcell12.q)=0 v(xmacro.xarray.xcolumn5.xcell12.qb)={vdd}
.ic v(xmacro.xarray.xcolumn6.xcell12.q)={vdd} v(xmacro.xarray.xcolumn6.xcell12.qb)=0
.ic v(xmacro.xarray.xcolumn7.xcell12.q)=0 v(xmacro.xarray.xcolumn7.xcell12.qb)={vdd}
.ic v(xmacro.xarray.xpartner0.xcell12.q)=0 v(xmacro.xarray.xpartner0.xcell12.qb)={vdd}
.ic v(xmacro.xarray.xpartner1.xcell12.q)={vdd} v(xmacro.xarray.xpartner1.xcell12.qb)=0
.ic v(xmacro.xarray.xpartner2.xcell12.q)=0 v(xmacro.xarray.xpartner2.xcell12.qb)={vdd}
.ic v(xmacro.xarray.xpartner3.xcell12.q)={vdd} v(xmacro.xarray.xpartner3.xcell12.qb)=0
.ic v(xmacro.xarray.xpartner4.xcell12.q)=0 v(xmacro.xarray.xpartner4.xcell12.qb)={vdd}
.ic v(xmacro.xarray.xpartner5.xcell12.q)={vdd} v(xmacro.xarray.xpartner5.xcell12.qb)=0
.ic v(xmacro.xarray.xpartner6.xcell12.q)=0 v(xmacro.xarray.xpartner6.xcell12.qb)={vdd}
.ic v(xmacro.xarray.xpartner7.xcell12.q)={vdd} v(xmacro.xarray.xpartner7.xcell12.qb)=0
.ic v(xmacro.xarray.xcolumn0.xcell13.q)=0 v(xmacro.xarray.xcolumn0.xcell13.qb)={vdd}
.ic v(xmacro.xarray.xcolumn1.xcell13.q)={vdd} v(xmacro.xarray.xcolumn1.xcell13.qb)=0
.ic v(xmacro.xarray.xcolumn2.xcell13.q)=0 v(xmacro.xarray.xcolumn2.xcell13.qb)={vdd}
.ic v(xmacro.xarray.xcolumn3.xcell13.q)={vdd} v(xmacro.xarray.xcolumn3.xcell13.qb)=0
.ic v(xmacro.xarray.xcolumn4.xcell13.q)=0 v(xmacro.xarray.xcolumn4.xcell13.qb)={vdd}
.ic v(xmacro.xarray.xcolumn5.xcell13.q)={vdd} v(xmacro.xarray.xcolumn5.xcell13.qb)=0
.ic v(xmacro.xarray.xcolumn6.xcell13.q)=0 v(xmacro.xarray.xcolumn6.xcell13.qb)={vdd}
.ic v(xmacro.xarray.xcolumn7.xcell13.q)={vdd} v(xmacro.xarray.xcolumn7.xcell13.qb)=0
.ic v(xmacro.xarray.xpartner0.xcell13.q)={vdd} v(xmacro.xarray.xpartner0.xcell13.qb)=0
.ic v(xmacro.xarray.xpartner1.xcell13.q)=0 v(xmacro.xarray.xpartner1.xcell13.qb)={vdd}
.ic v(xmacro.xarray.xpartner2.xcell13.q)={vdd} v(xmacro.xarray.xpartner2.xcell13.qb)=0
.ic v(xmacro.xarray.xpartner3.xcell13.q)=0 v(xmacro.xarray.xpartner3.xcell13.qb)={vdd}
.ic v(xmacro.xarray.xpartner4.xcell13.q)={vdd} v(xmacro.xarray.xpartner4.xcell13.qb)=0
.ic v(xmacro.xarray.xpartner5.xcell13.q)=0 v(xmacro.xarray.xpartner5.xcell13.qb)={vdd}
.ic v(xmacro.xarray.xpartner6.xcell13.q)={vdd} v(xmacro.xarray.xpartner6.xcell13.qb)=0
.ic v(xmacro.xarray.xpartner7.xcell13.q)=0 v(xmacro.xarray.xpartner7.xcell13.qb)={vdd}
.ic v(xmacro.xarray.xcolumn0.xcell14.q)={vdd} v(xmacro.xarray.xcolumn0.xcell14.qb)=0
.ic v(xmacro.xarray.xcolumn1.xcell14.q)=0 v(xmacro.xarray.xcolumn1.xcell14.qb)={vdd}
.ic v(xmacro.xarray.xcolumn2.xcell14.q)={vdd} v(xmacro.xarray.xcolumn2.xcell14.qb)=0
.ic v(xmacro.xarray.xcolumn3.xcell14.q)=0 v(xmacro.xarray.xcolumn3.xcell14.qb)={vdd}
.ic v(xmacro.xarray.xcolumn4.xcell14.q)={vdd} v(xmacro.xarray.xcolumn4.xcell14.qb)=0
.ic v(xmacro.xarray.xcolumn5.xcell14.q)=0 v(xmacro.xarray.xcolumn5.xcell14.qb)={vdd}
.ic v(xmacro.xarray.xcolumn6.xcell14.q)={vdd} v(xmacro.xarray.xcolumn6.xcell14.qb)=0
.ic v(xmacro.xarray.xcolumn7.xcell14.q)=0 v(xmacro.xarray.xcolumn7.xcell14.qb)={vdd}
.ic v(xmacro.xarray.xpartner0.xcell14.q)=0 v(xmacro.xarray.xpartner0.xcell14.qb)={vdd}
.ic v(xmacro.xarray.xpartner1.xcell14.q)={vdd} v(xmacro.xarray.xpartner1.xcell14.qb)=0
.ic v(xmacro.xarray.xpartner2.xcell14.q)=0 v(xmacro.xarray.xpartner2.xcell14.qb)={vdd}
.ic v(xmacro.xarray.xpartner3.xcell14.q)={vdd} v(xmacro.xarray.xpartner3.xcell14.qb)=0
.ic v(xmacro.xarray.xpartner4.xcell14.q)=0 v(xmacro.xarray.xpartner4.xcell14.qb)={vdd}
.ic v(xmacro.xarray.xpartner5.xcell14.q)={vdd} v(xmacro.xarray.xpartner5.xcell14.qb)=0
.ic v(xmacro.xarray.xpartner6.xcell14.q)=0 v(xmacro.xarray.xpartner6.xcell14.qb)={vdd}
.ic v(xmacro.xarray.xpartner7.xcell14.q)={vdd} v(xmacro.xarray.xpartner7.xcell14.qb)=0
.ic v(xmacro.xarray.xcolumn0.xcell15.q)=0 v(xmacro.xarray.xcolumn0.xcell15.qb)={vdd}
.ic v(xmacro.xarray.xcolumn1.xcell15.q)={vdd} v(xmacro.xarray.xcolumn1.xcell15.qb)=0
.ic v(xmacro.xarray.xcolumn2.xcell15.q)=0 v(xmacro.xarray.xcolumn2.xcell15.qb)={vdd}
.ic v(xmacro.xarray.xcolumn3.xcell15.q)={vdd} v(xmacro.xarray.xcolumn3.xcell15.qb)=0
.ic v(xmacro.xarray.xcolumn4.xcell15.q)=0 v(xmacro.xarray.xcolumn4.xcell15.qb)={vdd}
.ic v(xmacro.xarray.xcolumn5.xcell15.q)={vdd} v(xmacro.xarray.xcolumn5.xcell15.qb)=0
.ic v(xmacro.xarray.xcolumn6.xcell15.q)=0 v(xmacro.xarray.xcolumn6.xcell15.qb)={vdd}
.ic v(xmacro.xarray.xcolumn7.xcell15.q)={vdd} v(xmacro.xarray.xcolumn7.xcell15.qb)=0
.ic v(xmacro.xarray.xpartner0.xcell15.q)={vdd} v(xmacro.xarray.xpartner0.xcell15.qb)=0
.ic v(xmacro.xarray.xpartner1.xcell15.q)=0 v(xmacro.xarray.xpartner1.xcell15.qb)={vdd}
.ic v(xmacro.xarray.xpartner2.xcell15.q)={vdd} v(xmacro.xarray.xpartner2.xcell15.qb)=0
.ic v(xmacro.xarray.xpartner3.xcell15.q)=0 v(xmacro.xarray.xpartner3.xcell15.qb)={vdd}
.ic v(xmacro.xarray.xpartner4.xcell15.q)={vdd} v(xmacro.xarray.xpartner4.xcell15.qb)=0
.ic v(xmacro.xarray.xpartner5.xcell15.q)=0 v(xmacro.xarray.xpartner5.xcell15.qb)={vdd}
.ic v(xmacro.xarray.xpartner6.xcell15.q)={vdd} v(xmacro.xarray.xpartner6.xcell15.qb)=0
.ic v(xmacro.xarray.xpartner7.xcell15.q)=0 v(xmacro.xarray.xpartner7.xcell15.qb)={vdd}
.ic v(xmacro.xreg_a4.s1)={vdd} v(xmacro.xreg_a4.s2)=0
.ic v(xmacro.xreg_a3.s1)={vdd} v(xmacro.xreg_a3.s2)=0
.ic v(xmacro.xreg_a2.s1)={vdd} v(xmacro.xreg_a2.s2)=0
.ic v(xmacro.xreg_a1.s1)={vdd} v(xmacro.xreg_a1.s2)=0
.ic v(xmacro.xreg_a0.s1)={vdd} v(xmacro.xreg_a0.s2)=0
.ic v(xmacro.xreg_we.s1)={vdd} v(xmacro.xreg_we.s2)=0
.ic v(xmacro.xreg_d7.s1)={vdd} v(xmacro.xreg_d7.s2)=0
.ic v(xmacro.xreg_d6.s1)={vdd} v(xmacro.xreg_d6.s2)=0
.ic v(xmacro.xreg_d5.s1)={vdd} v(xmacro.xreg_d5.s2)=0
.ic v(xmacro.xreg_d4.s1)={vdd} v(xmacro.xreg_d4.s2)=0
.ic v(xmacro.xreg_d3.s1)={vdd} v(xmacro.xreg_d3.s2)=0
.ic v(xmacro.xreg_d2.s1)={vdd} v(xmacro.xreg_d2.s2)=0
.ic v(xmacro.xreg_d1.s1)={vdd} v(xmacro.xreg_d1.s2)=0
.ic v(xmacro.xreg_d0.s1)={vdd} v(xmacro.xreg_d0.s2)=0
.ic v(xmacro.xlatch0.y)={vdd} v(xmacro.xlatch0.x)=0
.ic v(xmacro.xlatch1.y)={vdd} v(xmacro.xlatch1.x)=0
.ic v(xmacro.xlatch2.y)={vdd} v(xmacro.xlatch2.x)=0
.ic v(xmacro.xlatch3.y)={vdd} v(xmacro.xlatch3.x)=0
.ic v(xmacro.xlatch4.y)={vdd} v(xmacro.xlatch4.x)=0
.ic v(xmacro.xlatch5.y)={vdd} v(xmacro.xlatch5.x)=0
.ic v(xmacro.xlatch6.y)={vdd} v(xmacro.xlatch6.x)=0
.ic v(xmacro.xlatch7.y)={vdd} v(xmacro.xlatch7.x)=0
.ic v(xmacro.xcontrol.start_set)=0 v(xmacro.xcontrol.start_b)={vdd}
.ic v(xmacro.xcontrol.stop)=0 v(xmacro.xcontrol.stop_b)={vdd}
