* forced copies beside the column
xf0 0 vidle 0 vdd 0 stf0 forced_cell
vstf0 stf0 0 0.15
xf1 0 vidle 0 vdd 0 stf1 forced_cell w3=0.15u l3=0.13u w4=0.3u l4=0.13u
vstf1 stf1 0 0.15
xg0 0 0 0 vdd 0 stg0 forced_cell
vstg0 stg0 0 0.15
.nodeset v(xf0.stb)={vdd} v(xf1.stb)={vdd} v(xg0.stb)={vdd} v(xf0.n)={vdd} v(xf1.n)={vdd} v(xg0.n)={vdd}

.control
* Newton from the rest state alone, as in the hold deck
optran 1 0 0 0 1u 0
op
let vidle_mv = 1000*v(vidle)
let zero_new_mv = 1000*v(xcol.xc0.st)
let zero_old_mv = 1000*v(xcol.xc1.st)
print vidle_mv zero_new_mv zero_old_mv
let new_m1 = i(v.xcol.xc0.v1)
let new_m2 = i(v.xcol.xc0.v2)
let new_m3g = i(v.xcol.xc0.v3)
let new_m4g = i(v.xcol.xc0.v4)
let old_m1 = i(v.xcol.xc1.v1)
let old_m2 = i(v.xcol.xc1.v2)
let old_m3g = i(v.xcol.xc1.v3)
let old_m4g = i(v.xcol.xc1.v4)
print new_m1 new_m2 new_m3g new_m4g old_m1 old_m2 old_m3g old_m4g
let new_m1_ids = @n.xcol.xc0.xm1.nsg13_lv_nmos[ids]
let new_m1_sdint = @n.xcol.xc0.xm1.nsg13_lv_nmos[sdint]
let new_m1_ijs = @n.xcol.xc0.xm1.nsg13_lv_nmos[ijs]
let new_m1_ijd = @n.xcol.xc0.xm1.nsg13_lv_nmos[ijd]
let new_m1_igs = @n.xcol.xc0.xm1.nsg13_lv_nmos[igs]
let new_m1_igd = @n.xcol.xc0.xm1.nsg13_lv_nmos[igd]
let new_m2_ids = @n.xcol.xc0.xm2b.nsg13_lv_pmos[ids]
let new_m2_sdint = @n.xcol.xc0.xm2b.nsg13_lv_pmos[sdint]
let new_m2_ijs = @n.xcol.xc0.xm2b.nsg13_lv_pmos[ijs]
let new_m2_ijd = @n.xcol.xc0.xm2b.nsg13_lv_pmos[ijd]
let new_m2_igs = @n.xcol.xc0.xm2b.nsg13_lv_pmos[igs]
let new_m2_igd = @n.xcol.xc0.xm2b.nsg13_lv_pmos[igd]
print new_m1_ids new_m1_sdint new_m1_ijs new_m1_ijd new_m1_igs new_m1_igd
print new_m2_ids new_m2_sdint new_m2_ijs new_m2_ijd new_m2_igs new_m2_igd
let old_m1_ids = @n.xcol.xc1.xm1.nsg13_lv_nmos[ids]
let old_m1_ijs = @n.xcol.xc1.xm1.nsg13_lv_nmos[ijs]
let old_m1_ijd = @n.xcol.xc1.xm1.nsg13_lv_nmos[ijd]
let old_m2_ids = @n.xcol.xc1.xm2b.nsg13_lv_pmos[ids]
let old_m2_ijs = @n.xcol.xc1.xm2b.nsg13_lv_pmos[ijs]
let old_m2_ijd = @n.xcol.xc1.xm2b.nsg13_lv_pmos[ijd]
print old_m1_ids old_m1_ijs old_m1_ijd old_m2_ids old_m2_ijs old_m2_ijd

* ST forced to 150 mV, word-line at VIDLE, and for the new sizes at ground
let forced_new_m1 = i(v.xf0.v1)
let forced_new_m2 = i(v.xf0.v2)
let forced_new_m3g = i(v.xf0.v3)
let forced_new_m4g = i(v.xf0.v4)
let forced_new_ratio = forced_new_m1 / (forced_new_m2 + forced_new_m3g + forced_new_m4g)
let forced_old_m1 = i(v.xf1.v1)
let forced_old_m2 = i(v.xf1.v2)
let forced_old_m3g = i(v.xf1.v3)
let forced_old_m4g = i(v.xf1.v4)
let forced_old_ratio = forced_old_m1 / (forced_old_m2 + forced_old_m3g + forced_old_m4g)
let grounded_new_m1 = i(v.xg0.v1)
print forced_new_m1 forced_new_m2 forced_new_m3g forced_new_m4g forced_new_ratio
print forced_old_m1 forced_old_m2 forced_old_m3g forced_old_m4g forced_old_ratio grounded_new_m1
.endc
