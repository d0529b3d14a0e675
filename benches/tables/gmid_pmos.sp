* gmid_pmos: sg13_lv PMOS gm/ID, ID/W and ft against overdrive

* ----------------------------------------------------------------------------
*  Devices and bias
* ----------------------------------------------------------------------------
* One device per length, W = 1 um, so ID/W reads straight off ids.
XM13 d g s s sg13_lv_pmos w=1u l=0.13u
XM26 d g s s sg13_lv_pmos w=1u l=0.26u
XM50 d g s s sg13_lv_pmos w=1u l=0.5u

Vs  s 0 {vdd}
Vd  d 0 {vdd/2}
Vgs s g 0

.dc Vgs 0 {vdd} 2m

* ----------------------------------------------------------------------------
*  Sweep and operating-point export
* ----------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(d)
+ @n.xm13.nsg13_lv_pmos[ids] @n.xm13.nsg13_lv_pmos[gm] @n.xm13.nsg13_lv_pmos[vth] @n.xm13.nsg13_lv_pmos[cgg] @n.xm13.nsg13_lv_pmos[cgsol] @n.xm13.nsg13_lv_pmos[cgdol]
+ @n.xm26.nsg13_lv_pmos[ids] @n.xm26.nsg13_lv_pmos[gm] @n.xm26.nsg13_lv_pmos[vth] @n.xm26.nsg13_lv_pmos[cgg] @n.xm26.nsg13_lv_pmos[cgsol] @n.xm26.nsg13_lv_pmos[cgdol]
+ @n.xm50.nsg13_lv_pmos[ids] @n.xm50.nsg13_lv_pmos[gm] @n.xm50.nsg13_lv_pmos[vth] @n.xm50.nsg13_lv_pmos[cgg] @n.xm50.nsg13_lv_pmos[cgsol] @n.xm50.nsg13_lv_pmos[cgdol]
run

let vds      = mean(v(d))
let vth_l013 = mean(@n.xm13.nsg13_lv_pmos[vth])
let vth_l026 = mean(@n.xm26.nsg13_lv_pmos[vth])
let vth_l050 = mean(@n.xm50.nsg13_lv_pmos[vth])
print vds vth_l013 vth_l026 vth_l050

wrdata sweep_l013.txt @n.xm13.nsg13_lv_pmos[ids] @n.xm13.nsg13_lv_pmos[gm] @n.xm13.nsg13_lv_pmos[vth] @n.xm13.nsg13_lv_pmos[cgg] @n.xm13.nsg13_lv_pmos[cgsol] @n.xm13.nsg13_lv_pmos[cgdol]
wrdata sweep_l026.txt @n.xm26.nsg13_lv_pmos[ids] @n.xm26.nsg13_lv_pmos[gm] @n.xm26.nsg13_lv_pmos[vth] @n.xm26.nsg13_lv_pmos[cgg] @n.xm26.nsg13_lv_pmos[cgsol] @n.xm26.nsg13_lv_pmos[cgdol]
wrdata sweep_l050.txt @n.xm50.nsg13_lv_pmos[ids] @n.xm50.nsg13_lv_pmos[gm] @n.xm50.nsg13_lv_pmos[vth] @n.xm50.nsg13_lv_pmos[cgg] @n.xm50.nsg13_lv_pmos[cgsol] @n.xm50.nsg13_lv_pmos[cgdol]
.endc

.end
