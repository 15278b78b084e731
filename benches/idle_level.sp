* Idle level for a fixed hold ratio, and the level of a diode-connected M1 bank
.include benches/hold_currents_cells.sp
vdd vdd 0 {vdd}
vwl wl 0 0
xf0 0 wl 0 vdd 0 stf0 forced_cell
vstf0 stf0 0 0.15
vone one 0 {vdd}
xone 0 wl one 0 sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
ib1 0 r1 100p
xr1 0 r1 r1 0 sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
ib2 0 r2 300p
xr2 0 r2 r2 0 sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
ib3 0 r3 1n
xr3 0 r3 r3 0 sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
ib4 0 r4 3n
xr4 0 r4 r4 0 sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.nodeset v(xf0.stb)={vdd} v(xf0.n)={vdd} v(xf0.nl)={vdd}
.control
op
let b1 = v(r1)
set bv1 = "$&b1"
let b2 = v(r2)
set bv2 = "$&b2"
let b3 = v(r3)
set bv3 = "$&b3"
let b4 = v(r4)
set bv4 = "$&b4"
let bank100p_mv = b1*1000
let bank300p_mv = b2*1000
let bank1n_mv = b3*1000
let bank3n_mv = b4*1000
print bank100p_mv bank300p_mv bank1n_mv bank3n_mv
dc vwl -0.3 0.45 0.0005
let sink = i(v.xf0.v1)
let source = i(v.xf0.v1) + i(vstf0)
let ratio = sink/source
let one_na = -i(vone)*1e9
meas dc level4 when ratio=4
meas dc level15 when ratio=15
meas dc level20 when ratio=20
meas dc level32 when ratio=32
meas dc level54 when ratio=54
meas dc one4 find one_na when ratio=4
meas dc one20 find one_na when ratio=20
meas dc one54 find one_na when ratio=54
let idle = 0.155*v(vdd)[0]
meas dc one_now find one_na at=$&idle
meas dc ratio_now find ratio at=$&idle
meas dc ratio_b1 find ratio at=$bv1
meas dc ratio_b2 find ratio at=$bv2
meas dc ratio_b3 find ratio at=$bv3
meas dc ratio_b4 find ratio at=$bv4
meas dc one_b1 find one_na at=$bv1
meas dc one_b2 find one_na at=$bv2
meas dc one_b3 find one_na at=$bv3
meas dc one_b4 find one_na at=$bv4
.endc
