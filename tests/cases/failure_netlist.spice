* Extracted column, a few wires of each kind
.subckt column BL BLB SBL SBLB VDD VSS
X0 bl_0 WL xq VSS sg13_lv_nmos ad=55.5f pd=0.74u as=79f ps=1.03u w=0.15u l=0.26u
Cw0 bl_0 VSS 10.5f
Cw1 bl_0 blb_0 1.2e-15
Cw2 blb_0 VSS 1.25e-14
Cw3 VDD blb_0 0.6f
Cw4 sbl VSS 2.0f
Cw5 sblb sbl 0.25f
Cw6 sblb VSS 1.9f
.ends column
