* M2 off-current and M1 idle sink
vdd vdd 0 {vdd}
xp1 vdd vdd st1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
vst1 st1 0 0.15
xp2a vdd vdd n2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp2b n2 vdd st2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
vst2 st2 0 0.15
xp3 vdd vdd st3 vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
vst3 st3 0 0.15
vwl wl 0 0
vst4 st4 0 0.15
xn1 0 wl st4 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn2 0 wl vdd 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn3 0 wl st4 0 sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn4 0 wl vdd 0 sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.control
op
let ip1 = i(vst1)
let ip2 = i(vst2)
let ip3 = i(vst3)
print ip1 ip2 ip3
foreach v 0 0.05 0.1 0.15 0.2 0.25 0.3
alter vwl dc = $v
op
echo vwl $v
let isink = @n.xn1.nsg13_lv_nmos[ids]
let ione = @n.xn2.nsg13_lv_nmos[ids]
let isinkl = @n.xn3.nsg13_lv_nmos[ids]
let ionel = @n.xn4.nsg13_lv_nmos[ids]
print isink ione isinkl ionel
end
.endc
