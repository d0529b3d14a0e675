Grolen replica column timing
* ============================================================================
*  sense_replica.sp  replica wordline to RDONE, and reset
* ============================================================================

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VDD      vdd      0  {vdd}
VDDX     vddx     0  {vdd}

* ----------------------------------------------------------------------------
*  Drivers
* ----------------------------------------------------------------------------

VPRE     pre_in   0  PWL(0 0 1.0n 0 1.1n {vdd} 4.0n {vdd} 4.1n 0)
VRWL     rwl_in   0  PWL(0 {vdd} 1.4n {vdd} 1.5n 0 3.5n 0 3.6n {vdd})
Xpre     pre_n    pre_in vddx 0 sg13g2_buf_4
Xrwlb    rwlb     rwl_in vddx 0 sg13g2_buf_2

Xdriver  rwlb     rwl    vdd  0   wordline_driver

* ----------------------------------------------------------------------------
*  Replica and its load
* ----------------------------------------------------------------------------

Xreplica rwl pre_n rdone vdd 0 replica
XCrdone  rdone    0  cparasitic c=5f

.save v(rwl) v(rdone) v(pre_n) v(vdd) v(xreplica.rbl)

.control
set num_threads=1
tran 5p 6n
let half = v(vdd)[0] / 2
meas tran t_rdone trig v(rwl) val=$&half rise=1 targ v(rdone) val=$&half rise=1
meas tran t_reset trig v(pre_n) val=$&half fall=1 targ v(rdone) val=$&half fall=1
meas tran rbl_min min v(xreplica.rbl) from=1.0n to=4.0n
meas tran rbl_end find v(xreplica.rbl) at=5.9n
let rwl_to_rdone_ps = t_rdone * 1e12
let reset_ps        = t_reset * 1e12
let rbl_restore_mv  = (v(vdd)[0] - rbl_end) * 1e3
echo "rwl_to_rdone_ps = $&rwl_to_rdone_ps"
echo "reset_ps = $&reset_ps"
echo "rbl_restore_mv = $&rbl_restore_mv"
.endc

.end
