* gmid_nmos: sg13_lv NMOS gm/ID, ID/W and ft against overdrive

* ----------------------------------------------------------------------------
*  Devices and bias
* ----------------------------------------------------------------------------
* One device per length, W = 1 um, so ID/W reads straight off ids.
XM13 d g 0 0 sg13_lv_nmos w=1u l=0.13u
XM26 d g 0 0 sg13_lv_nmos w=1u l=0.26u
XM50 d g 0 0 sg13_lv_nmos w=1u l=0.5u

Vd  d 0 {vdd/2}
Vgs g 0 0

.dc Vgs 0 {vdd} 2m

* ----------------------------------------------------------------------------
*  Sweep and operating-point export
* ----------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(d)
+ @n.xm13.nsg13_lv_nmos[ids] @n.xm13.nsg13_lv_nmos[gm] @n.xm13.nsg13_lv_nmos[vth] @n.xm13.nsg13_lv_nmos[cgg] @n.xm13.nsg13_lv_nmos[cgsol] @n.xm13.nsg13_lv_nmos[cgdol]
+ @n.xm26.nsg13_lv_nmos[ids] @n.xm26.nsg13_lv_nmos[gm] @n.xm26.nsg13_lv_nmos[vth] @n.xm26.nsg13_lv_nmos[cgg] @n.xm26.nsg13_lv_nmos[cgsol] @n.xm26.nsg13_lv_nmos[cgdol]
+ @n.xm50.nsg13_lv_nmos[ids] @n.xm50.nsg13_lv_nmos[gm] @n.xm50.nsg13_lv_nmos[vth] @n.xm50.nsg13_lv_nmos[cgg] @n.xm50.nsg13_lv_nmos[cgsol] @n.xm50.nsg13_lv_nmos[cgdol]
run

let vds      = mean(v(d))
let vth_l013 = mean(@n.xm13.nsg13_lv_nmos[vth])
let vth_l026 = mean(@n.xm26.nsg13_lv_nmos[vth])
let vth_l050 = mean(@n.xm50.nsg13_lv_nmos[vth])
print vds vth_l013 vth_l026 vth_l050

wrdata sweep_l013.txt @n.xm13.nsg13_lv_nmos[ids] @n.xm13.nsg13_lv_nmos[gm] @n.xm13.nsg13_lv_nmos[vth] @n.xm13.nsg13_lv_nmos[cgg] @n.xm13.nsg13_lv_nmos[cgsol] @n.xm13.nsg13_lv_nmos[cgdol]
wrdata sweep_l026.txt @n.xm26.nsg13_lv_nmos[ids] @n.xm26.nsg13_lv_nmos[gm] @n.xm26.nsg13_lv_nmos[vth] @n.xm26.nsg13_lv_nmos[cgg] @n.xm26.nsg13_lv_nmos[cgsol] @n.xm26.nsg13_lv_nmos[cgdol]
wrdata sweep_l050.txt @n.xm50.nsg13_lv_nmos[ids] @n.xm50.nsg13_lv_nmos[gm] @n.xm50.nsg13_lv_nmos[vth] @n.xm50.nsg13_lv_nmos[cgg] @n.xm50.nsg13_lv_nmos[cgsol] @n.xm50.nsg13_lv_nmos[cgdol]
.endc

.end
