.ic v(xmacro.xarray.xcolumn0.xcell0_q)=0 v(xmacro.xarray.xcolumn0.xcell0_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn1.xcell0_q)={forced*vdd} v(xmacro.xarray.xcolumn1.xcell0_qb)=0
.ic v(xmacro.xarray.xcolumn2.xcell0_q)=0 v(xmacro.xarray.xcolumn2.xcell0_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn3.xcell0_q)={forced*vdd} v(xmacro.xarray.xcolumn3.xcell0_qb)=0
.ic v(xmacro.xarray.xcolumn4.xcell0_q)=0 v(xmacro.xarray.xcolumn4.xcell0_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn5.xcell0_q)={forced*vdd} v(xmacro.xarray.xcolumn5.xcell0_qb)=0
.ic v(xmacro.xarray.xcolumn6.xcell0_q)=0 v(xmacro.xarray.xcolumn6.xcell0_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn7.xcell0_q)={forced*vdd} v(xmacro.xarray.xcolumn7.xcell0_qb)=0
.ic v(xmacro.xarray.xpartner0.xstack.xcell0.q)={forced*vdd} v(xmacro.xarray.xpartner0.xstack.xcell0.qb)=0
.ic v(xmacro.xarray.xpartner1.xstack.xcell0.q)=0 v(xmacro.xarray.xpartner1.xstack.xcell0.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner2.xstack.xcell0.q)={forced*vdd} v(xmacro.xarray.xpartner2.xstack.xcell0.qb)=0
.ic v(xmacro.xarray.xpartner3.xstack.xcell0.q)=0 v(xmacro.xarray.xpartner3.xstack.xcell0.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner4.xstack.xcell0.q)={forced*vdd} v(xmacro.xarray.xpartner4.xstack.xcell0.qb)=0
.ic v(xmacro.xarray.xpartner5.xstack.xcell0.q)=0 v(xmacro.xarray.xpartner5.xstack.xcell0.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner6.xstack.xcell0.q)={forced*vdd} v(xmacro.xarray.xpartner6.xstack.xcell0.qb)=0
.ic v(xmacro.xarray.xpartner7.xstack.xcell0.q)=0 v(xmacro.xarray.xpartner7.xstack.xcell0.qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn0.xcell1_q)={forced*vdd} v(xmacro.xarray.xcolumn0.xcell1_qb)=0
.ic v(xmacro.xarray.xcolumn1.xcell1_q)=0 v(xmacro.xarray.xcolumn1.xcell1_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn2.xcell1_q)={forced*vdd} v(xmacro.xarray.xcolumn2.xcell1_qb)=0
.ic v(xmacro.xarray.xcolumn3.xcell1_q)=0 v(xmacro.xarray.xcolumn3.xcell1_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn4.xcell1_q)={forced*vdd} v(xmacro.xarray.xcolumn4.xcell1_qb)=0
.ic v(xmacro.xarray.xcolumn5.xcell1_q)=0 v(xmacro.xarray.xcolumn5.xcell1_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn6.xcell1_q)={forced*vdd} v(xmacro.xarray.xcolumn6.xcell1_qb)=0
.ic v(xmacro.xarray.xcolumn7.xcell1_q)=0 v(xmacro.xarray.xcolumn7.xcell1_qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner0.xstack.xcell1.q)=0 v(xmacro.xarray.xpartner0.xstack.xcell1.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner1.xstack.xcell1.q)={forced*vdd} v(xmacro.xarray.xpartner1.xstack.xcell1.qb)=0
.ic v(xmacro.xarray.xpartner2.xstack.xcell1.q)=0 v(xmacro.xarray.xpartner2.xstack.xcell1.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner3.xstack.xcell1.q)={forced*vdd} v(xmacro.xarray.xpartner3.xstack.xcell1.qb)=0
.ic v(xmacro.xarray.xpartner4.xstack.xcell1.q)=0 v(xmacro.xarray.xpartner4.xstack.xcell1.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner5.xstack.xcell1.q)={forced*vdd} v(xmacro.xarray.xpartner5.xstack.xcell1.qb)=0
.ic v(xmacro.xarray.xpartner6.xstack.xcell1.q)=0 v(xmacro.xarray.xpartner6.xstack.xcell1.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner7.xstack.xcell1.q)={forced*vdd} v(xmacro.xarray.xpartner7.xstack.xcell1.qb)=0
.ic v(xmacro.xarray.xcolumn0.xcell2_q)=0 v(xmacro.xarray.xcolumn0.xcell2_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn1.xcell2_q)={forced*vdd} v(xmacro.xarray.xcolumn1.xcell2_qb)=0
.ic v(xmacro.xarray.xcolumn2.xcell2_q)=0 v(xmacro.xarray.xcolumn2.xcell2_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn3.xcell2_q)={forced*vdd} v(xmacro.xarray.xcolumn3.xcell2_qb)=0
.ic v(xmacro.xarray.xcolumn4.xcell2_q)=0 v(xmacro.xarray.xcolumn4.xcell2_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn5.xcell2_q)={forced*vdd} v(xmacro.xarray.xcolumn5.xcell2_qb)=0
.ic v(xmacro.xarray.xcolumn6.xcell2_q)=0 v(xmacro.xarray.xcolumn6.xcell2_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn7.xcell2_q)={forced*vdd} v(xmacro.xarray.xcolumn7.xcell2_qb)=0
.ic v(xmacro.xarray.xpartner0.xstack.xcell2.q)={forced*vdd} v(xmacro.xarray.xpartner0.xstack.xcell2.qb)=0
.ic v(xmacro.xarray.xpartner1.xstack.xcell2.q)=0 v(xmacro.xarray.xpartner1.xstack.xcell2.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner2.xstack.xcell2.q)={forced*vdd} v(xmacro.xarray.xpartner2.xstack.xcell2.qb)=0
.ic v(xmacro.xarray.xpartner3.xstack.xcell2.q)=0 v(xmacro.xarray.xpartner3.xstack.xcell2.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner4.xstack.xcell2.q)={forced*vdd} v(xmacro.xarray.xpartner4.xstack.xcell2.qb)=0
.ic v(xmacro.xarray.xpartner5.xstack.xcell2.q)=0 v(xmacro.xarray.xpartner5.xstack.xcell2.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner6.xstack.xcell2.q)={forced*vdd} v(xmacro.xarray.xpartner6.xstack.xcell2.qb)=0
.ic v(xmacro.xarray.xpartner7.xstack.xcell2.q)=0 v(xmacro.xarray.xpartner7.xstack.xcell2.qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn0.xcell3_q)={forced*vdd} v(xmacro.xarray.xcolumn0.xcell3_qb)=0
.ic v(xmacro.xarray.xcolumn1.xcell3_q)=0 v(xmacro.xarray.xcolumn1.xcell3_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn2.xcell3_q)={forced*vdd} v(xmacro.xarray.xcolumn2.xcell3_qb)=0
.ic v(xmacro.xarray.xcolumn3.xcell3_q)=0 v(xmacro.xarray.xcolumn3.xcell3_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn4.xcell3_q)={forced*vdd} v(xmacro.xarray.xcolumn4.xcell3_qb)=0
.ic v(xmacro.xarray.xcolumn5.xcell3_q)=0 v(xmacro.xarray.xcolumn5.xcell3_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn6.xcell3_q)={forced*vdd} v(xmacro.xarray.xcolumn6.xcell3_qb)=0
.ic v(xmacro.xarray.xcolumn7.xcell3_q)=0 v(xmacro.xarray.xcolumn7.xcell3_qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner0.xstack.xcell3.q)=0 v(xmacro.xarray.xpartner0.xstack.xcell3.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner1.xstack.xcell3.q)={forced*vdd} v(xmacro.xarray.xpartner1.xstack.xcell3.qb)=0
.ic v(xmacro.xarray.xpartner2.xstack.xcell3.q)=0 v(xmacro.xarray.xpartner2.xstack.xcell3.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner3.xstack.xcell3.q)={forced*vdd} v(xmacro.xarray.xpartner3.xstack.xcell3.qb)=0
.ic v(xmacro.xarray.xpartner4.xstack.xcell3.q)=0 v(xmacro.xarray.xpartner4.xstack.xcell3.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner5.xstack.xcell3.q)={forced*vdd} v(xmacro.xarray.xpartner5.xstack.xcell3.qb)=0
.ic v(xmacro.xarray.xpartner6.xstack.xcell3.q)=0 v(xmacro.xarray.xpartner6.xstack.xcell3.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner7.xstack.xcell3.q)={forced*vdd} v(xmacro.xarray.xpartner7.xstack.xcell3.qb)=0
.ic v(xmacro.xarray.xcolumn0.xcell4_q)=0 v(xmacro.xarray.xcolumn0.xcell4_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn1.xcell4_q)={forced*vdd} v(xmacro.xarray.xcolumn1.xcell4_qb)=0
.ic v(xmacro.xarray.xcolumn2.xcell4_q)=0 v(xmacro.xarray.xcolumn2.xcell4_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn3.xcell4_q)={forced*vdd} v(xmacro.xarray.xcolumn3.xcell4_qb)=0
.ic v(xmacro.xarray.xcolumn4.xcell4_q)=0 v(xmacro.xarray.xcolumn4.xcell4_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn5.xcell4_q)={forced*vdd} v(xmacro.xarray.xcolumn5.xcell4_qb)=0
.ic v(xmacro.xarray.xcolumn6.xcell4_q)=0 v(xmacro.xarray.xcolumn6.xcell4_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn7.xcell4_q)={forced*vdd} v(xmacro.xarray.xcolumn7.xcell4_qb)=0
.ic v(xmacro.xarray.xpartner0.xstack.xcell4.q)={forced*vdd} v(xmacro.xarray.xpartner0.xstack.xcell4.qb)=0
.ic v(xmacro.xarray.xpartner1.xstack.xcell4.q)=0 v(xmacro.xarray.xpartner1.xstack.xcell4.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner2.xstack.xcell4.q)={forced*vdd} v(xmacro.xarray.xpartner2.xstack.xcell4.qb)=0
.ic v(xmacro.xarray.xpartner3.xstack.xcell4.q)=0 v(xmacro.xarray.xpartner3.xstack.xcell4.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner4.xstack.xcell4.q)={forced*vdd} v(xmacro.xarray.xpartner4.xstack.xcell4.qb)=0
.ic v(xmacro.xarray.xpartner5.xstack.xcell4.q)=0 v(xmacro.xarray.xpartner5.xstack.xcell4.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner6.xstack.xcell4.q)={forced*vdd} v(xmacro.xarray.xpartner6.xstack.xcell4.qb)=0
.ic v(xmacro.xarray.xpartner7.xstack.xcell4.q)=0 v(xmacro.xarray.xpartner7.xstack.xcell4.qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn0.xcell5_q)={forced*vdd} v(xmacro.xarray.xcolumn0.xcell5_qb)=0
.ic v(xmacro.xarray.xcolumn1.xcell5_q)=0 v(xmacro.xarray.xcolumn1.xcell5_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn2.xcell5_q)={forced*vdd} v(xmacro.xarray.xcolumn2.xcell5_qb)=0
.ic v(xmacro.xarray.xcolumn3.xcell5_q)=0 v(xmacro.xarray.xcolumn3.xcell5_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn4.xcell5_q)={forced*vdd} v(xmacro.xarray.xcolumn4.xcell5_qb)=0
.ic v(xmacro.xarray.xcolumn5.xcell5_q)=0 v(xmacro.xarray.xcolumn5.xcell5_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn6.xcell5_q)={forced*vdd} v(xmacro.xarray.xcolumn6.xcell5_qb)=0
.ic v(xmacro.xarray.xcolumn7.xcell5_q)=0 v(xmacro.xarray.xcolumn7.xcell5_qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner0.xstack.xcell5.q)=0 v(xmacro.xarray.xpartner0.xstack.xcell5.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner1.xstack.xcell5.q)={forced*vdd} v(xmacro.xarray.xpartner1.xstack.xcell5.qb)=0
.ic v(xmacro.xarray.xpartner2.xstack.xcell5.q)=0 v(xmacro.xarray.xpartner2.xstack.xcell5.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner3.xstack.xcell5.q)={forced*vdd} v(xmacro.xarray.xpartner3.xstack.xcell5.qb)=0
.ic v(xmacro.xarray.xpartner4.xstack.xcell5.q)=0 v(xmacro.xarray.xpartner4.xstack.xcell5.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner5.xstack.xcell5.q)={forced*vdd} v(xmacro.xarray.xpartner5.xstack.xcell5.qb)=0
.ic v(xmacro.xarray.xpartner6.xstack.xcell5.q)=0 v(xmacro.xarray.xpartner6.xstack.xcell5.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner7.xstack.xcell5.q)={forced*vdd} v(xmacro.xarray.xpartner7.xstack.xcell5.qb)=0
.ic v(xmacro.xarray.xcolumn0.xcell6_q)=0 v(xmacro.xarray.xcolumn0.xcell6_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn1.xcell6_q)={forced*vdd} v(xmacro.xarray.xcolumn1.xcell6_qb)=0
.ic v(xmacro.xarray.xcolumn2.xcell6_q)=0 v(xmacro.xarray.xcolumn2.xcell6_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn3.xcell6_q)={forced*vdd} v(xmacro.xarray.xcolumn3.xcell6_qb)=0
.ic v(xmacro.xarray.xcolumn4.xcell6_q)=0 v(xmacro.xarray.xcolumn4.xcell6_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn5.xcell6_q)={forced*vdd} v(xmacro.xarray.xcolumn5.xcell6_qb)=0
.ic v(xmacro.xarray.xcolumn6.xcell6_q)=0 v(xmacro.xarray.xcolumn6.xcell6_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn7.xcell6_q)={forced*vdd} v(xmacro.xarray.xcolumn7.xcell6_qb)=0
.ic v(xmacro.xarray.xpartner0.xstack.xcell6.q)={forced*vdd} v(xmacro.xarray.xpartner0.xstack.xcell6.qb)=0
.ic v(xmacro.xarray.xpartner1.xstack.xcell6.q)=0 v(xmacro.xarray.xpartner1.xstack.xcell6.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner2.xstack.xcell6.q)={forced*vdd} v(xmacro.xarray.xpartner2.xstack.xcell6.qb)=0
.ic v(xmacro.xarray.xpartner3.xstack.xcell6.q)=0 v(xmacro.xarray.xpartner3.xstack.xcell6.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner4.xstack.xcell6.q)={forced*vdd} v(xmacro.xarray.xpartner4.xstack.xcell6.qb)=0
.ic v(xmacro.xarray.xpartner5.xstack.xcell6.q)=0 v(xmacro.xarray.xpartner5.xstack.xcell6.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner6.xstack.xcell6.q)={forced*vdd} v(xmacro.xarray.xpartner6.xstack.xcell6.qb)=0
.ic v(xmacro.xarray.xpartner7.xstack.xcell6.q)=0 v(xmacro.xarray.xpartner7.xstack.xcell6.qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn0.xcell7_q)={forced*vdd} v(xmacro.xarray.xcolumn0.xcell7_qb)=0
.ic v(xmacro.xarray.xcolumn1.xcell7_q)=0 v(xmacro.xarray.xcolumn1.xcell7_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn2.xcell7_q)={forced*vdd} v(xmacro.xarray.xcolumn2.xcell7_qb)=0
.ic v(xmacro.xarray.xcolumn3.xcell7_q)=0 v(xmacro.xarray.xcolumn3.xcell7_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn4.xcell7_q)={forced*vdd} v(xmacro.xarray.xcolumn4.xcell7_qb)=0
.ic v(xmacro.xarray.xcolumn5.xcell7_q)=0 v(xmacro.xarray.xcolumn5.xcell7_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn6.xcell7_q)={forced*vdd} v(xmacro.xarray.xcolumn6.xcell7_qb)=0
.ic v(xmacro.xarray.xcolumn7.xcell7_q)=0 v(xmacro.xarray.xcolumn7.xcell7_qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner0.xstack.xcell7.q)=0 v(xmacro.xarray.xpartner0.xstack.xcell7.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner1.xstack.xcell7.q)={forced*vdd} v(xmacro.xarray.xpartner1.xstack.xcell7.qb)=0
.ic v(xmacro.xarray.xpartner2.xstack.xcell7.q)=0 v(xmacro.xarray.xpartner2.xstack.xcell7.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner3.xstack.xcell7.q)={forced*vdd} v(xmacro.xarray.xpartner3.xstack.xcell7.qb)=0
.ic v(xmacro.xarray.xpartner4.xstack.xcell7.q)=0 v(xmacro.xarray.xpartner4.xstack.xcell7.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner5.xstack.xcell7.q)={forced*vdd} v(xmacro.xarray.xpartner5.xstack.xcell7.qb)=0
.ic v(xmacro.xarray.xpartner6.xstack.xcell7.q)=0 v(xmacro.xarray.xpartner6.xstack.xcell7.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner7.xstack.xcell7.q)={forced*vdd} v(xmacro.xarray.xpartner7.xstack.xcell7.qb)=0
.ic v(xmacro.xarray.xcolumn0.xcell8_q)=0 v(xmacro.xarray.xcolumn0.xcell8_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn1.xcell8_q)={forced*vdd} v(xmacro.xarray.xcolumn1.xcell8_qb)=0
.ic v(xmacro.xarray.xcolumn2.xcell8_q)=0 v(xmacro.xarray.xcolumn2.xcell8_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn3.xcell8_q)={forced*vdd} v(xmacro.xarray.xcolumn3.xcell8_qb)=0
.ic v(xmacro.xarray.xcolumn4.xcell8_q)=0 v(xmacro.xarray.xcolumn4.xcell8_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn5.xcell8_q)={forced*vdd} v(xmacro.xarray.xcolumn5.xcell8_qb)=0
.ic v(xmacro.xarray.xcolumn6.xcell8_q)=0 v(xmacro.xarray.xcolumn6.xcell8_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn7.xcell8_q)={forced*vdd} v(xmacro.xarray.xcolumn7.xcell8_qb)=0
.ic v(xmacro.xarray.xpartner0.xstack.xcell8.q)={forced*vdd} v(xmacro.xarray.xpartner0.xstack.xcell8.qb)=0
.ic v(xmacro.xarray.xpartner1.xstack.xcell8.q)=0 v(xmacro.xarray.xpartner1.xstack.xcell8.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner2.xstack.xcell8.q)={forced*vdd} v(xmacro.xarray.xpartner2.xstack.xcell8.qb)=0
.ic v(xmacro.xarray.xpartner3.xstack.xcell8.q)=0 v(xmacro.xarray.xpartner3.xstack.xcell8.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner4.xstack.xcell8.q)={forced*vdd} v(xmacro.xarray.xpartner4.xstack.xcell8.qb)=0
.ic v(xmacro.xarray.xpartner5.xstack.xcell8.q)=0 v(xmacro.xarray.xpartner5.xstack.xcell8.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner6.xstack.xcell8.q)={forced*vdd} v(xmacro.xarray.xpartner6.xstack.xcell8.qb)=0
.ic v(xmacro.xarray.xpartner7.xstack.xcell8.q)=0 v(xmacro.xarray.xpartner7.xstack.xcell8.qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn0.xcell9_q)={forced*vdd} v(xmacro.xarray.xcolumn0.xcell9_qb)=0
.ic v(xmacro.xarray.xcolumn1.xcell9_q)=0 v(xmacro.xarray.xcolumn1.xcell9_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn2.xcell9_q)={forced*vdd} v(xmacro.xarray.xcolumn2.xcell9_qb)=0
.ic v(xmacro.xarray.xcolumn3.xcell9_q)=0 v(xmacro.xarray.xcolumn3.xcell9_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn4.xcell9_q)={forced*vdd} v(xmacro.xarray.xcolumn4.xcell9_qb)=0
.ic v(xmacro.xarray.xcolumn5.xcell9_q)=0 v(xmacro.xarray.xcolumn5.xcell9_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn6.xcell9_q)={forced*vdd} v(xmacro.xarray.xcolumn6.xcell9_qb)=0
.ic v(xmacro.xarray.xcolumn7.xcell9_q)=0 v(xmacro.xarray.xcolumn7.xcell9_qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner0.xstack.xcell9.q)=0 v(xmacro.xarray.xpartner0.xstack.xcell9.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner1.xstack.xcell9.q)={forced*vdd} v(xmacro.xarray.xpartner1.xstack.xcell9.qb)=0
.ic v(xmacro.xarray.xpartner2.xstack.xcell9.q)=0 v(xmacro.xarray.xpartner2.xstack.xcell9.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner3.xstack.xcell9.q)={forced*vdd} v(xmacro.xarray.xpartner3.xstack.xcell9.qb)=0
.ic v(xmacro.xarray.xpartner4.xstack.xcell9.q)=0 v(xmacro.xarray.xpartner4.xstack.xcell9.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner5.xstack.xcell9.q)={forced*vdd} v(xmacro.xarray.xpartner5.xstack.xcell9.qb)=0
.ic v(xmacro.xarray.xpartner6.xstack.xcell9.q)=0 v(xmacro.xarray.xpartner6.xstack.xcell9.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner7.xstack.xcell9.q)={forced*vdd} v(xmacro.xarray.xpartner7.xstack.xcell9.qb)=0
.ic v(xmacro.xarray.xcolumn0.xcell10_q)=0 v(xmacro.xarray.xcolumn0.xcell10_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn1.xcell10_q)={forced*vdd} v(xmacro.xarray.xcolumn1.xcell10_qb)=0
.ic v(xmacro.xarray.xcolumn2.xcell10_q)=0 v(xmacro.xarray.xcolumn2.xcell10_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn3.xcell10_q)={forced*vdd} v(xmacro.xarray.xcolumn3.xcell10_qb)=0
.ic v(xmacro.xarray.xcolumn4.xcell10_q)=0 v(xmacro.xarray.xcolumn4.xcell10_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn5.xcell10_q)={forced*vdd} v(xmacro.xarray.xcolumn5.xcell10_qb)=0
.ic v(xmacro.xarray.xcolumn6.xcell10_q)=0 v(xmacro.xarray.xcolumn6.xcell10_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn7.xcell10_q)={forced*vdd} v(xmacro.xarray.xcolumn7.xcell10_qb)=0
.ic v(xmacro.xarray.xpartner0.xstack.xcell10.q)={forced*vdd} v(xmacro.xarray.xpartner0.xstack.xcell10.qb)=0
.ic v(xmacro.xarray.xpartner1.xstack.xcell10.q)=0 v(xmacro.xarray.xpartner1.xstack.xcell10.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner2.xstack.xcell10.q)={forced*vdd} v(xmacro.xarray.xpartner2.xstack.xcell10.qb)=0
.ic v(xmacro.xarray.xpartner3.xstack.xcell10.q)=0 v(xmacro.xarray.xpartner3.xstack.xcell10.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner4.xstack.xcell10.q)={forced*vdd} v(xmacro.xarray.xpartner4.xstack.xcell10.qb)=0
.ic v(xmacro.xarray.xpartner5.xstack.xcell10.q)=0 v(xmacro.xarray.xpartner5.xstack.xcell10.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner6.xstack.xcell10.q)={forced*vdd} v(xmacro.xarray.xpartner6.xstack.xcell10.qb)=0
.ic v(xmacro.xarray.xpartner7.xstack.xcell10.q)=0 v(xmacro.xarray.xpartner7.xstack.xcell10.qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn0.xcell11_q)={forced*vdd} v(xmacro.xarray.xcolumn0.xcell11_qb)=0
.ic v(xmacro.xarray.xcolumn1.xcell11_q)=0 v(xmacro.xarray.xcolumn1.xcell11_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn2.xcell11_q)={forced*vdd} v(xmacro.xarray.xcolumn2.xcell11_qb)=0
.ic v(xmacro.xarray.xcolumn3.xcell11_q)=0 v(xmacro.xarray.xcolumn3.xcell11_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn4.xcell11_q)={forced*vdd} v(xmacro.xarray.xcolumn4.xcell11_qb)=0
.ic v(xmacro.xarray.xcolumn5.xcell11_q)=0 v(xmacro.xarray.xcolumn5.xcell11_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn6.xcell11_q)={forced*vdd} v(xmacro.xarray.xcolumn6.xcell11_qb)=0
.ic v(xmacro.xarray.xcolumn7.xcell11_q)=0 v(xmacro.xarray.xcolumn7.xcell11_qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner0.xstack.xcell11.q)=0 v(xmacro.xarray.xpartner0.xstack.xcell11.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner1.xstack.xcell11.q)={forced*vdd} v(xmacro.xarray.xpartner1.xstack.xcell11.qb)=0
.ic v(xmacro.xarray.xpartner2.xstack.xcell11.q)=0 v(xmacro.xarray.xpartner2.xstack.xcell11.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner3.xstack.xcell11.q)={forced*vdd} v(xmacro.xarray.xpartner3.xstack.xcell11.qb)=0
.ic v(xmacro.xarray.xpartner4.xstack.xcell11.q)=0 v(xmacro.xarray.xpartner4.xstack.xcell11.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner5.xstack.xcell11.q)={forced*vdd} v(xmacro.xarray.xpartner5.xstack.xcell11.qb)=0
.ic v(xmacro.xarray.xpartner6.xstack.xcell11.q)=0 v(xmacro.xarray.xpartner6.xstack.xcell11.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner7.xstack.xcell11.q)={forced*vdd} v(xmacro.xarray.xpartner7.xstack.xcell11.qb)=0
.ic v(xmacro.xarray.xcolumn0.xcell12_q)=0 v(xmacro.xarray.xcolumn0.xcell12_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn1.xcell12_q)={forced*vdd} v(xmacro.xarray.xcolumn1.xcell12_qb)=0
.ic v(xmacro.xarray.xcolumn2.xcell12_q)=0 v(xmacro.xarray.xcolumn2.xcell12_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn3.xcell12_q)={forced*vdd} v(xmacro.xarray.xcolumn3.xcell12_qb)=0
.ic v(xmacro.xarray.xcolumn4.xcell12_q)=0 v(xmacro.xarray.xcolumn4.xcell12_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn5.xcell12_q)={forced*vdd} v(xmacro.xarray.xcolumn5.xcell12_qb)=0
.ic v(xmacro.xarray.xcolumn6.xcell12_q)=0 v(xmacro.xarray.xcolumn6.xcell12_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn7.xcell12_q)={forced*vdd} v(xmacro.xarray.xcolumn7.xcell12_qb)=0
.ic v(xmacro.xarray.xpartner0.xstack.xcell12.q)={forced*vdd} v(xmacro.xarray.xpartner0.xstack.xcell12.qb)=0
.ic v(xmacro.xarray.xpartner1.xstack.xcell12.q)=0 v(xmacro.xarray.xpartner1.xstack.xcell12.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner2.xstack.xcell12.q)={forced*vdd} v(xmacro.xarray.xpartner2.xstack.xcell12.qb)=0
.ic v(xmacro.xarray.xpartner3.xstack.xcell12.q)=0 v(xmacro.xarray.xpartner3.xstack.xcell12.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner4.xstack.xcell12.q)={forced*vdd} v(xmacro.xarray.xpartner4.xstack.xcell12.qb)=0
.ic v(xmacro.xarray.xpartner5.xstack.xcell12.q)=0 v(xmacro.xarray.xpartner5.xstack.xcell12.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner6.xstack.xcell12.q)={forced*vdd} v(xmacro.xarray.xpartner6.xstack.xcell12.qb)=0
.ic v(xmacro.xarray.xpartner7.xstack.xcell12.q)=0 v(xmacro.xarray.xpartner7.xstack.xcell12.qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn0.xcell13_q)={forced*vdd} v(xmacro.xarray.xcolumn0.xcell13_qb)=0
.ic v(xmacro.xarray.xcolumn1.xcell13_q)=0 v(xmacro.xarray.xcolumn1.xcell13_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn2.xcell13_q)={forced*vdd} v(xmacro.xarray.xcolumn2.xcell13_qb)=0
.ic v(xmacro.xarray.xcolumn3.xcell13_q)=0 v(xmacro.xarray.xcolumn3.xcell13_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn4.xcell13_q)={forced*vdd} v(xmacro.xarray.xcolumn4.xcell13_qb)=0
.ic v(xmacro.xarray.xcolumn5.xcell13_q)=0 v(xmacro.xarray.xcolumn5.xcell13_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn6.xcell13_q)={forced*vdd} v(xmacro.xarray.xcolumn6.xcell13_qb)=0
.ic v(xmacro.xarray.xcolumn7.xcell13_q)=0 v(xmacro.xarray.xcolumn7.xcell13_qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner0.xstack.xcell13.q)=0 v(xmacro.xarray.xpartner0.xstack.xcell13.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner1.xstack.xcell13.q)={forced*vdd} v(xmacro.xarray.xpartner1.xstack.xcell13.qb)=0
.ic v(xmacro.xarray.xpartner2.xstack.xcell13.q)=0 v(xmacro.xarray.xpartner2.xstack.xcell13.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner3.xstack.xcell13.q)={forced*vdd} v(xmacro.xarray.xpartner3.xstack.xcell13.qb)=0
.ic v(xmacro.xarray.xpartner4.xstack.xcell13.q)=0 v(xmacro.xarray.xpartner4.xstack.xcell13.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner5.xstack.xcell13.q)={forced*vdd} v(xmacro.xarray.xpartner5.xstack.xcell13.qb)=0
.ic v(xmacro.xarray.xpartner6.xstack.xcell13.q)=0 v(xmacro.xarray.xpartner6.xstack.xcell13.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner7.xstack.xcell13.q)={forced*vdd} v(xmacro.xarray.xpartner7.xstack.xcell13.qb)=0
.ic v(xmacro.xarray.xcolumn0.xcell14_q)=0 v(xmacro.xarray.xcolumn0.xcell14_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn1.xcell14_q)={forced*vdd} v(xmacro.xarray.xcolumn1.xcell14_qb)=0
.ic v(xmacro.xarray.xcolumn2.xcell14_q)=0 v(xmacro.xarray.xcolumn2.xcell14_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn3.xcell14_q)={forced*vdd} v(xmacro.xarray.xcolumn3.xcell14_qb)=0
.ic v(xmacro.xarray.xcolumn4.xcell14_q)=0 v(xmacro.xarray.xcolumn4.xcell14_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn5.xcell14_q)={forced*vdd} v(xmacro.xarray.xcolumn5.xcell14_qb)=0
.ic v(xmacro.xarray.xcolumn6.xcell14_q)=0 v(xmacro.xarray.xcolumn6.xcell14_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn7.xcell14_q)={forced*vdd} v(xmacro.xarray.xcolumn7.xcell14_qb)=0
.ic v(xmacro.xarray.xpartner0.xstack.xcell14.q)={forced*vdd} v(xmacro.xarray.xpartner0.xstack.xcell14.qb)=0
.ic v(xmacro.xarray.xpartner1.xstack.xcell14.q)=0 v(xmacro.xarray.xpartner1.xstack.xcell14.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner2.xstack.xcell14.q)={forced*vdd} v(xmacro.xarray.xpartner2.xstack.xcell14.qb)=0
.ic v(xmacro.xarray.xpartner3.xstack.xcell14.q)=0 v(xmacro.xarray.xpartner3.xstack.xcell14.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner4.xstack.xcell14.q)={forced*vdd} v(xmacro.xarray.xpartner4.xstack.xcell14.qb)=0
.ic v(xmacro.xarray.xpartner5.xstack.xcell14.q)=0 v(xmacro.xarray.xpartner5.xstack.xcell14.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner6.xstack.xcell14.q)={forced*vdd} v(xmacro.xarray.xpartner6.xstack.xcell14.qb)=0
.ic v(xmacro.xarray.xpartner7.xstack.xcell14.q)=0 v(xmacro.xarray.xpartner7.xstack.xcell14.qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn0.xcell15_q)={forced*vdd} v(xmacro.xarray.xcolumn0.xcell15_qb)=0
.ic v(xmacro.xarray.xcolumn1.xcell15_q)=0 v(xmacro.xarray.xcolumn1.xcell15_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn2.xcell15_q)={forced*vdd} v(xmacro.xarray.xcolumn2.xcell15_qb)=0
.ic v(xmacro.xarray.xcolumn3.xcell15_q)=0 v(xmacro.xarray.xcolumn3.xcell15_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn4.xcell15_q)={forced*vdd} v(xmacro.xarray.xcolumn4.xcell15_qb)=0
.ic v(xmacro.xarray.xcolumn5.xcell15_q)=0 v(xmacro.xarray.xcolumn5.xcell15_qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn6.xcell15_q)={forced*vdd} v(xmacro.xarray.xcolumn6.xcell15_qb)=0
.ic v(xmacro.xarray.xcolumn7.xcell15_q)=0 v(xmacro.xarray.xcolumn7.xcell15_qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner0.xstack.xcell15.q)=0 v(xmacro.xarray.xpartner0.xstack.xcell15.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner1.xstack.xcell15.q)={forced*vdd} v(xmacro.xarray.xpartner1.xstack.xcell15.qb)=0
.ic v(xmacro.xarray.xpartner2.xstack.xcell15.q)=0 v(xmacro.xarray.xpartner2.xstack.xcell15.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner3.xstack.xcell15.q)={forced*vdd} v(xmacro.xarray.xpartner3.xstack.xcell15.qb)=0
.ic v(xmacro.xarray.xpartner4.xstack.xcell15.q)=0 v(xmacro.xarray.xpartner4.xstack.xcell15.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner5.xstack.xcell15.q)={forced*vdd} v(xmacro.xarray.xpartner5.xstack.xcell15.qb)=0
.ic v(xmacro.xarray.xpartner6.xstack.xcell15.q)=0 v(xmacro.xarray.xpartner6.xstack.xcell15.qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner7.xstack.xcell15.q)={forced*vdd} v(xmacro.xarray.xpartner7.xstack.xcell15.qb)=0
.ic v(xmacro.xreg_a4.s1)={forced*vdd} v(xmacro.xreg_a4.s2)=0
.ic v(xmacro.xreg_a3.s1)={forced*vdd} v(xmacro.xreg_a3.s2)=0
.ic v(xmacro.xreg_a2.s1)={forced*vdd} v(xmacro.xreg_a2.s2)=0
.ic v(xmacro.xreg_a1.s1)={forced*vdd} v(xmacro.xreg_a1.s2)=0
.ic v(xmacro.xreg_a0.s1)={forced*vdd} v(xmacro.xreg_a0.s2)=0
.ic v(xmacro.xreg_we.s1)={forced*vdd} v(xmacro.xreg_we.s2)=0
.ic v(xmacro.xreg_d7.s1)={forced*vdd} v(xmacro.xreg_d7.s2)=0
.ic v(xmacro.xreg_d6.s1)={forced*vdd} v(xmacro.xreg_d6.s2)=0
.ic v(xmacro.xreg_d5.s1)={forced*vdd} v(xmacro.xreg_d5.s2)=0
.ic v(xmacro.xreg_d4.s1)={forced*vdd} v(xmacro.xreg_d4.s2)=0
.ic v(xmacro.xreg_d3.s1)={forced*vdd} v(xmacro.xreg_d3.s2)=0
.ic v(xmacro.xreg_d2.s1)={forced*vdd} v(xmacro.xreg_d2.s2)=0
.ic v(xmacro.xreg_d1.s1)={forced*vdd} v(xmacro.xreg_d1.s2)=0
.ic v(xmacro.xreg_d0.s1)={forced*vdd} v(xmacro.xreg_d0.s2)=0
.ic v(xmacro.xlatch0.y)={forced*vdd} v(xmacro.xlatch0.x)=0
.ic v(xmacro.xlatch1.y)={forced*vdd} v(xmacro.xlatch1.x)=0
.ic v(xmacro.xlatch2.y)={forced*vdd} v(xmacro.xlatch2.x)=0
.ic v(xmacro.xlatch3.y)={forced*vdd} v(xmacro.xlatch3.x)=0
.ic v(xmacro.xlatch4.y)={forced*vdd} v(xmacro.xlatch4.x)=0
.ic v(xmacro.xlatch5.y)={forced*vdd} v(xmacro.xlatch5.x)=0
.ic v(xmacro.xlatch6.y)={forced*vdd} v(xmacro.xlatch6.x)=0
.ic v(xmacro.xlatch7.y)={forced*vdd} v(xmacro.xlatch7.x)=0
