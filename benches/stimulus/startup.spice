.ic v(xmacro.xarray.xcolumn0.xcell0_q)=0 v(xmacro.xarray.xcolumn0.xcell0_qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner0.xstack.xcell0.q)={forced*vdd} v(xmacro.xarray.xpartner0.xstack.xcell0.qb)=0
.ic v(xmacro.xarray.xcolumn0.xcell1_q)={forced*vdd} v(xmacro.xarray.xcolumn0.xcell1_qb)=0
.ic v(xmacro.xarray.xpartner0.xstack.xcell1.q)=0 v(xmacro.xarray.xpartner0.xstack.xcell1.qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn0.xcell2_q)=0 v(xmacro.xarray.xcolumn0.xcell2_qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner0.xstack.xcell2.q)={forced*vdd} v(xmacro.xarray.xpartner0.xstack.xcell2.qb)=0
.ic v(xmacro.xarray.xcolumn0.xcell3_q)={forced*vdd} v(xmacro.xarray.xcolumn0.xcell3_qb)=0
.ic v(xmacro.xarray.xpartner0.xstack.xcell3.q)=0 v(xmacro.xarray.xpartner0.xstack.xcell3.qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn0.xcell4_q)=0 v(xmacro.xarray.xcolumn0.xcell4_qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner0.xstack.xcell4.q)={forced*vdd} v(xmacro.xarray.xpartner0.xstack.xcell4.qb)=0
.ic v(xmacro.xarray.xcolumn0.xcell5_q)={forced*vdd} v(xmacro.xarray.xcolumn0.xcell5_qb)=0
.ic v(xmacro.xarray.xpartner0.xstack.xcell5.q)=0 v(xmacro.xarray.xpartner0.xstack.xcell5.qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn0.xcell6_q)=0 v(xmacro.xarray.xcolumn0.xcell6_qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner0.xstack.xcell6.q)={forced*vdd} v(xmacro.xarray.xpartner0.xstack.xcell6.qb)=0
.ic v(xmacro.xarray.xcolumn0.xcell7_q)={forced*vdd} v(xmacro.xarray.xcolumn0.xcell7_qb)=0
.ic v(xmacro.xarray.xpartner0.xstack.xcell7.q)=0 v(xmacro.xarray.xpartner0.xstack.xcell7.qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn0.xcell8_q)=0 v(xmacro.xarray.xcolumn0.xcell8_qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner0.xstack.xcell8.q)={forced*vdd} v(xmacro.xarray.xpartner0.xstack.xcell8.qb)=0
.ic v(xmacro.xarray.xcolumn0.xcell9_q)={forced*vdd} v(xmacro.xarray.xcolumn0.xcell9_qb)=0
.ic v(xmacro.xarray.xpartner0.xstack.xcell9.q)=0 v(xmacro.xarray.xpartner0.xstack.xcell9.qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn0.xcell10_q)=0 v(xmacro.xarray.xcolumn0.xcell10_qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner0.xstack.xcell10.q)={forced*vdd} v(xmacro.xarray.xpartner0.xstack.xcell10.qb)=0
.ic v(xmacro.xarray.xcolumn0.xcell11_q)={forced*vdd} v(xmacro.xarray.xcolumn0.xcell11_qb)=0
.ic v(xmacro.xarray.xpartner0.xstack.xcell11.q)=0 v(xmacro.xarray.xpartner0.xstack.xcell11.qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn0.xcell12_q)=0 v(xmacro.xarray.xcolumn0.xcell12_qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner0.xstack.xcell12.q)={forced*vdd} v(xmacro.xarray.xpartner0.xstack.xcell12.qb)=0
.ic v(xmacro.xarray.xcolumn0.xcell13_q)={forced*vdd} v(xmacro.xarray.xcolumn0.xcell13_qb)=0
.ic v(xmacro.xarray.xpartner0.xstack.xcell13.q)=0 v(xmacro.xarray.xpartner0.xstack.xcell13.qb)={forced*vdd}
.ic v(xmacro.xarray.xcolumn0.xcell14_q)=0 v(xmacro.xarray.xcolumn0.xcell14_qb)={forced*vdd}
.ic v(xmacro.xarray.xpartner0.xstack.xcell14.q)={forced*vdd} v(xmacro.xarray.xpartner0.xstack.xcell14.qb)=0
.ic v(xmacro.xarray.xcolumn0.xcell15_q)={forced*vdd} v(xmacro.xarray.xcolumn0.xcell15_qb)=0
.ic v(xmacro.xarray.xpartner0.xstack.xcell15.q)=0 v(xmacro.xarray.xpartner0.xstack.xcell15.qb)={forced*vdd}
.ic v(xmacro.xreg_a4.s1)={forced*vdd} v(xmacro.xreg_a4.s2)=0
.ic v(xmacro.xreg_a3.s1)={forced*vdd} v(xmacro.xreg_a3.s2)=0
.ic v(xmacro.xreg_a2.s1)={forced*vdd} v(xmacro.xreg_a2.s2)=0
.ic v(xmacro.xreg_a1.s1)={forced*vdd} v(xmacro.xreg_a1.s2)=0
.ic v(xmacro.xreg_a0.s1)={forced*vdd} v(xmacro.xreg_a0.s2)=0
.ic v(xmacro.xreg_we.s1)={forced*vdd} v(xmacro.xreg_we.s2)=0
.ic v(xmacro.xreg_d0.s1)={forced*vdd} v(xmacro.xreg_d0.s2)=0
.ic v(xmacro.xlatch0.y)={forced*vdd} v(xmacro.xlatch0.x)=0
