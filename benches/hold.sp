* Hold at rest: cells on their ladder, word-line drivers and discharge switch
.include ip/column.sp
vdd vdd 0 {vdd}
* control pins at rest, from kit cells
vacc acc_s 0 0
xbacc acc acc_s vdd 0 sg13g2_buf_1
vwl_en wl_en_s 0 0
xbwl_en wl_en wl_en_s vdd 0 sg13g2_buf_1
vrl_en rl_en_s 0 0
xbrl_en rl_en rl_en_s vdd 0 sg13g2_buf_1
vbl_float bl_float_s 0 0
xbbl_float bl_float bl_float_s vdd 0 sg13g2_buf_1
vwr_en wr_en_s 0 0
xbwr_en wr_en wr_en_s vdd 0 sg13g2_buf_1
vdin din_s 0 0
xbdin din din_s vdd 0 sg13g2_buf_1
vsa_en sa_en_s 0 0
xbsa_en sa_en sa_en_s vdd 0 sg13g2_buf_1
vkeep keep_s 0 0
vsel sel_s 0 0
xbkeep keep keep_s vdd 0 sg13g2_buf_1
xbsel sel sel_s vdd 0 sg13g2_buf_1
vtrim0 trim0_s 0 0
xbtrim0 trim0 trim0_s vdd 0 sg13g2_buf_1
vtrim1 trim1_s 0 {vdd}
xbtrim1 trim1 trim1_s vdd 0 sg13g2_buf_1
xrails acc act actb idleg vddw vssw vdd 0 wl_rails
xladder trim0 trim1 keep vidle vref vdd 0 ladder
* every row driver of the macro hangs on VIDLE
xwl0 sel wl_en act actb idleg vidle wl0 vddw vssw vdd 0 wl_driver
xrl0 sel rl_en rl0 vdd 0 rl_driver
cwl0 wl0 0 8f
crl0 rl0 0 8f
xwl1 sel wl_en act actb idleg vidle wl1 vddw vssw vdd 0 wl_driver
xrl1 sel rl_en rl1 vdd 0 rl_driver
cwl1 wl1 0 8f
crl1 rl1 0 8f
xwl2 sel wl_en act actb idleg vidle wl2 vddw vssw vdd 0 wl_driver
xrl2 sel rl_en rl2 vdd 0 rl_driver
cwl2 wl2 0 8f
crl2 rl2 0 8f
xwl3 sel wl_en act actb idleg vidle wl3 vddw vssw vdd 0 wl_driver
xrl3 sel rl_en rl3 vdd 0 rl_driver
cwl3 wl3 0 8f
crl3 rl3 0 8f
xwl4 sel wl_en act actb idleg vidle wl4 vddw vssw vdd 0 wl_driver
xrl4 sel rl_en rl4 vdd 0 rl_driver
cwl4 wl4 0 8f
crl4 rl4 0 8f
xwl5 sel wl_en act actb idleg vidle wl5 vddw vssw vdd 0 wl_driver
xrl5 sel rl_en rl5 vdd 0 rl_driver
cwl5 wl5 0 8f
crl5 rl5 0 8f
xwl6 sel wl_en act actb idleg vidle wl6 vddw vssw vdd 0 wl_driver
xrl6 sel rl_en rl6 vdd 0 rl_driver
cwl6 wl6 0 8f
crl6 rl6 0 8f
xwl7 sel wl_en act actb idleg vidle wl7 vddw vssw vdd 0 wl_driver
xrl7 sel rl_en rl7 vdd 0 rl_driver
cwl7 wl7 0 8f
crl7 rl7 0 8f
xwl8 sel wl_en act actb idleg vidle wl8 vddw vssw vdd 0 wl_driver
xrl8 sel rl_en rl8 vdd 0 rl_driver
cwl8 wl8 0 8f
crl8 rl8 0 8f
xwl9 sel wl_en act actb idleg vidle wl9 vddw vssw vdd 0 wl_driver
xrl9 sel rl_en rl9 vdd 0 rl_driver
cwl9 wl9 0 8f
crl9 rl9 0 8f
xwl10 sel wl_en act actb idleg vidle wl10 vddw vssw vdd 0 wl_driver
xrl10 sel rl_en rl10 vdd 0 rl_driver
cwl10 wl10 0 8f
crl10 rl10 0 8f
xwl11 sel wl_en act actb idleg vidle wl11 vddw vssw vdd 0 wl_driver
xrl11 sel rl_en rl11 vdd 0 rl_driver
cwl11 wl11 0 8f
crl11 rl11 0 8f
xwl12 sel wl_en act actb idleg vidle wl12 vddw vssw vdd 0 wl_driver
xrl12 sel rl_en rl12 vdd 0 rl_driver
cwl12 wl12 0 8f
crl12 rl12 0 8f
xwl13 sel wl_en act actb idleg vidle wl13 vddw vssw vdd 0 wl_driver
xrl13 sel rl_en rl13 vdd 0 rl_driver
cwl13 wl13 0 8f
crl13 rl13 0 8f
xwl14 sel wl_en act actb idleg vidle wl14 vddw vssw vdd 0 wl_driver
xrl14 sel rl_en rl14 vdd 0 rl_driver
cwl14 wl14 0 8f
crl14 rl14 0 8f
xwl15 sel wl_en act actb idleg vidle wl15 vddw vssw vdd 0 wl_driver
xrl15 sel rl_en rl15 vdd 0 rl_driver
cwl15 wl15 0 8f
crl15 rl15 0 8f
xcol bl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rl0 rl1 rl2 rl3 rl4 rl5 rl6 rl7 rl8 rl9 rl10 rl11 rl12 rl13 rl14 rl15 din wr_en bl_float vref sa_en dout vdd 0 column
* hold ratio fixture: M1 and the M2 stack as in the cell, ST forced to 150 mV,
* M1's gate set to the settled VIDLE and then to ground after the hold transient
vgr gr 0 0
xs0 0 gr s0 0 sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
vs0 s0 0 0.15
xpa0 vdd vdd nl0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.03p ps=0.98u pd=0.7u
xpb0 nl0 vdd p0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.03p ad=0.051p ps=0.7u pd=0.98u
vp0 p0 0 0.15
xs1 0 gr s1 0 sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
vs1 s1 0 0.15
xpa1 vdd vdd nl1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.03p ps=0.98u pd=0.7u
xpb1 nl1 vdd p1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.03p ad=0.051p ps=0.7u pd=0.98u
vp1 p1 0 0.15
xs2 0 gr s2 0 sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
vs2 s2 0 0.15
xpa2 vdd vdd nl2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.03p ps=0.98u pd=0.7u
xpb2 nl2 vdd p2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.03p ad=0.051p ps=0.7u pd=0.98u
vp2 p2 0 0.15
xs3 0 gr s3 0 sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
vs3 s3 0 0.15
xpa3 vdd vdd nl3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.03p ps=0.98u pd=0.7u
xpb3 nl3 vdd p3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.03p ad=0.051p ps=0.7u pd=0.98u
vp3 p3 0 0.15
xs4 0 gr s4 0 sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
vs4 s4 0 0.15
xpa4 vdd vdd nl4 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.03p ps=0.98u pd=0.7u
xpb4 nl4 vdd p4 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.03p ad=0.051p ps=0.7u pd=0.98u
vp4 p4 0 0.15
xs5 0 gr s5 0 sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
vs5 s5 0 0.15
xpa5 vdd vdd nl5 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.03p ps=0.98u pd=0.7u
xpb5 nl5 vdd p5 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.03p ad=0.051p ps=0.7u pd=0.98u
vp5 p5 0 0.15
xs6 0 gr s6 0 sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
vs6 s6 0 0.15
xpa6 vdd vdd nl6 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.03p ps=0.98u pd=0.7u
xpb6 nl6 vdd p6 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.03p ad=0.051p ps=0.7u pd=0.98u
vp6 p6 0 0.15
xs7 0 gr s7 0 sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
vs7 s7 0 0.15
xpa7 vdd vdd nl7 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.03p ps=0.98u pd=0.7u
xpb7 nl7 vdd p7 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.03p ad=0.051p ps=0.7u pd=0.98u
vp7 p7 0 0.15
xs8 0 gr s8 0 sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
vs8 s8 0 0.15
xpa8 vdd vdd nl8 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.03p ps=0.98u pd=0.7u
xpb8 nl8 vdd p8 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.03p ad=0.051p ps=0.7u pd=0.98u
vp8 p8 0 0.15
xs9 0 gr s9 0 sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
vs9 s9 0 0.15
xpa9 vdd vdd nl9 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.03p ps=0.98u pd=0.7u
xpb9 nl9 vdd p9 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.03p ad=0.051p ps=0.7u pd=0.98u
vp9 p9 0 0.15
xs10 0 gr s10 0 sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
vs10 s10 0 0.15
xpa10 vdd vdd nl10 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.03p ps=0.98u pd=0.7u
xpb10 nl10 vdd p10 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.03p ad=0.051p ps=0.7u pd=0.98u
vp10 p10 0 0.15
xs11 0 gr s11 0 sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
vs11 s11 0 0.15
xpa11 vdd vdd nl11 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.03p ps=0.98u pd=0.7u
xpb11 nl11 vdd p11 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.03p ad=0.051p ps=0.7u pd=0.98u
vp11 p11 0 0.15
xs12 0 gr s12 0 sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
vs12 s12 0 0.15
xpa12 vdd vdd nl12 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.03p ps=0.98u pd=0.7u
xpb12 nl12 vdd p12 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.03p ad=0.051p ps=0.7u pd=0.98u
vp12 p12 0 0.15
xs13 0 gr s13 0 sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
vs13 s13 0 0.15
xpa13 vdd vdd nl13 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.03p ps=0.98u pd=0.7u
xpb13 nl13 vdd p13 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.03p ad=0.051p ps=0.7u pd=0.98u
vp13 p13 0 0.15
xs14 0 gr s14 0 sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
vs14 s14 0 0.15
xpa14 vdd vdd nl14 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.03p ps=0.98u pd=0.7u
xpb14 nl14 vdd p14 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.03p ad=0.051p ps=0.7u pd=0.98u
vp14 p14 0 0.15
xs15 0 gr s15 0 sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
vs15 s15 0 0.15
xpa15 vdd vdd nl15 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.03p ps=0.98u pd=0.7u
xpb15 nl15 vdd p15 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.03p ad=0.051p ps=0.7u pd=0.98u
vp15 p15 0 0.15
.ic v(xcol.xc0.st)=0 v(xcol.xc0.stb)={vdd} v(xcol.xc1.st)=0 v(xcol.xc1.stb)={vdd} v(xcol.xc2.st)=0 v(xcol.xc2.stb)={vdd} v(xcol.xc3.st)={vdd} v(xcol.xc3.stb)=0 v(xcol.xc4.st)=0 v(xcol.xc4.stb)={vdd} v(xcol.xc5.st)=0 v(xcol.xc5.stb)={vdd} v(xcol.xc6.st)=0 v(xcol.xc6.stb)={vdd} v(xcol.xc7.st)={vdd} v(xcol.xc7.stb)=0
.ic v(xcol.xc8.st)=0 v(xcol.xc8.stb)={vdd} v(xcol.xc9.st)=0 v(xcol.xc9.stb)={vdd} v(xcol.xc10.st)=0 v(xcol.xc10.stb)={vdd} v(xcol.xc11.st)={vdd} v(xcol.xc11.stb)=0 v(xcol.xc12.st)=0 v(xcol.xc12.stb)={vdd} v(xcol.xc13.st)=0 v(xcol.xc13.stb)={vdd} v(xcol.xc14.st)=0 v(xcol.xc14.stb)={vdd} v(xcol.xc15.st)={vdd} v(xcol.xc15.stb)=0
.ic v(vidle)='0.155*vdd' v(vref)='0.167*vdd'

.control
save v(vdd) v(vidle) v(vref) v(xcol.xc0.st) v(xcol.xc0.stb) v(xcol.xc1.st) v(xcol.xc1.stb) v(xcol.xc2.st) v(xcol.xc2.stb) v(xcol.xc3.st) v(xcol.xc3.stb) v(xcol.xc4.st) v(xcol.xc4.stb) v(xcol.xc5.st) v(xcol.xc5.stb) v(xcol.xc6.st) v(xcol.xc6.stb) v(xcol.xc7.st) v(xcol.xc7.stb) v(xcol.xc8.st) v(xcol.xc8.stb) v(xcol.xc9.st) v(xcol.xc9.stb) v(xcol.xc10.st) v(xcol.xc10.stb) v(xcol.xc11.st) v(xcol.xc11.stb) v(xcol.xc12.st) v(xcol.xc12.stb) v(xcol.xc13.st) v(xcol.xc13.stb) v(xcol.xc14.st) v(xcol.xc14.stb) v(xcol.xc15.st) v(xcol.xc15.stb)
save vs0#branch vp0#branch vs1#branch vp1#branch vs2#branch vp2#branch vs3#branch vp3#branch vs4#branch vp4#branch vs5#branch vp5#branch vs6#branch vp6#branch vs7#branch vp7#branch vs8#branch vp8#branch vs9#branch vp9#branch vs10#branch vp10#branch vs11#branch vp11#branch vs12#branch vp12#branch vs13#branch vp13#branch vs14#branch vp14#branch vs15#branch vp15#branch
tran 1u 10m
let last = length(v(vidle)) - 1
let vi = v(vidle)[last]
let zero = 0
let ok = 1
let zero = max(zero, v(xcol.xc0.st)[last])
if v(xcol.xc0.stb)[last] < 0.8*v(vdd)[last]
 let ok = 0
end
let zero = max(zero, v(xcol.xc1.st)[last])
if v(xcol.xc1.stb)[last] < 0.8*v(vdd)[last]
 let ok = 0
end
let zero = max(zero, v(xcol.xc2.st)[last])
if v(xcol.xc2.stb)[last] < 0.8*v(vdd)[last]
 let ok = 0
end
let zero = max(zero, v(xcol.xc4.st)[last])
if v(xcol.xc4.stb)[last] < 0.8*v(vdd)[last]
 let ok = 0
end
let zero = max(zero, v(xcol.xc5.st)[last])
if v(xcol.xc5.stb)[last] < 0.8*v(vdd)[last]
 let ok = 0
end
let zero = max(zero, v(xcol.xc6.st)[last])
if v(xcol.xc6.stb)[last] < 0.8*v(vdd)[last]
 let ok = 0
end
let zero = max(zero, v(xcol.xc8.st)[last])
if v(xcol.xc8.stb)[last] < 0.8*v(vdd)[last]
 let ok = 0
end
let zero = max(zero, v(xcol.xc9.st)[last])
if v(xcol.xc9.stb)[last] < 0.8*v(vdd)[last]
 let ok = 0
end
let zero = max(zero, v(xcol.xc10.st)[last])
if v(xcol.xc10.stb)[last] < 0.8*v(vdd)[last]
 let ok = 0
end
let zero = max(zero, v(xcol.xc12.st)[last])
if v(xcol.xc12.stb)[last] < 0.8*v(vdd)[last]
 let ok = 0
end
let zero = max(zero, v(xcol.xc13.st)[last])
if v(xcol.xc13.stb)[last] < 0.8*v(vdd)[last]
 let ok = 0
end
let zero = max(zero, v(xcol.xc14.st)[last])
if v(xcol.xc14.stb)[last] < 0.8*v(vdd)[last]
 let ok = 0
end
if v(xcol.xc3.st)[last] < 0.8*v(vdd)[last]
 let ok = 0
end
if v(xcol.xc3.stb)[last] > 0.2*v(vdd)[last]
 let ok = 0
end
if v(xcol.xc7.st)[last] < 0.8*v(vdd)[last]
 let ok = 0
end
if v(xcol.xc7.stb)[last] > 0.2*v(vdd)[last]
 let ok = 0
end
if v(xcol.xc11.st)[last] < 0.8*v(vdd)[last]
 let ok = 0
end
if v(xcol.xc11.stb)[last] > 0.2*v(vdd)[last]
 let ok = 0
end
if v(xcol.xc15.st)[last] < 0.8*v(vdd)[last]
 let ok = 0
end
if v(xcol.xc15.stb)[last] > 0.2*v(vdd)[last]
 let ok = 0
end
let zero_mv = 1000*zero
let one_holds = ok
let vidle_mv = 1000*vi
let vref_mv = 1000*v(vref)[last]
print zero_mv one_holds vidle_mv vref_mv
alter vgr dc = $&vi
op
let r = 1e9
let r = min(r, -i(vs0) / i(vp0))
let r = min(r, -i(vs1) / i(vp1))
let r = min(r, -i(vs2) / i(vp2))
let r = min(r, -i(vs3) / i(vp3))
let r = min(r, -i(vs4) / i(vp4))
let r = min(r, -i(vs5) / i(vp5))
let r = min(r, -i(vs6) / i(vp6))
let r = min(r, -i(vs7) / i(vp7))
let r = min(r, -i(vs8) / i(vp8))
let r = min(r, -i(vs9) / i(vp9))
let r = min(r, -i(vs10) / i(vp10))
let r = min(r, -i(vs11) / i(vp11))
let r = min(r, -i(vs12) / i(vp12))
let r = min(r, -i(vs13) / i(vp13))
let r = min(r, -i(vs14) / i(vp14))
let r = min(r, -i(vs15) / i(vp15))
let ratio_log10 = log10(r)
print ratio_log10
set ratio_idle = "$&r"
alter vgr dc = 0
op
let r0 = 1e9
let r0 = min(r0, -i(vs0) / i(vp0))
let r0 = min(r0, -i(vs1) / i(vp1))
let r0 = min(r0, -i(vs2) / i(vp2))
let r0 = min(r0, -i(vs3) / i(vp3))
let r0 = min(r0, -i(vs4) / i(vp4))
let r0 = min(r0, -i(vs5) / i(vp5))
let r0 = min(r0, -i(vs6) / i(vp6))
let r0 = min(r0, -i(vs7) / i(vp7))
let r0 = min(r0, -i(vs8) / i(vp8))
let r0 = min(r0, -i(vs9) / i(vp9))
let r0 = min(r0, -i(vs10) / i(vp10))
let r0 = min(r0, -i(vs11) / i(vp11))
let r0 = min(r0, -i(vs12) / i(vp12))
let r0 = min(r0, -i(vs13) / i(vp13))
let r0 = min(r0, -i(vs14) / i(vp14))
let r0 = min(r0, -i(vs15) / i(vp15))
let traffic_log10 = log10(3/7*$ratio_idle + 4/7*r0)
print traffic_log10
.endc
