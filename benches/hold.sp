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
* M1's gate at ground in the hold point and then at its VIDLE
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

* rest state
* Both operating points start Newton from here. From ngspice's default start the kit's MOS
* models diverge, and gmin stepping or the transient fallback would leave the cells at random.

* cells, 12 zeros and 4 ones
.nodeset v(xcol.xc0.st)=0 v(xcol.xc0.stb)={vdd} v(xcol.xc0.nl)={vdd} v(xcol.xc0.n)={vdd}
+ v(xcol.xc1.st)=0 v(xcol.xc1.stb)={vdd} v(xcol.xc1.nl)={vdd} v(xcol.xc1.n)={vdd}
+ v(xcol.xc2.st)=0 v(xcol.xc2.stb)={vdd} v(xcol.xc2.nl)={vdd} v(xcol.xc2.n)={vdd}
+ v(xcol.xc3.st)={vdd} v(xcol.xc3.stb)=0 v(xcol.xc3.nl)={vdd} v(xcol.xc3.n)={vdd}
.nodeset v(xcol.xc4.st)=0 v(xcol.xc4.stb)={vdd} v(xcol.xc4.nl)={vdd} v(xcol.xc4.n)={vdd}
+ v(xcol.xc5.st)=0 v(xcol.xc5.stb)={vdd} v(xcol.xc5.nl)={vdd} v(xcol.xc5.n)={vdd}
+ v(xcol.xc6.st)=0 v(xcol.xc6.stb)={vdd} v(xcol.xc6.nl)={vdd} v(xcol.xc6.n)={vdd}
+ v(xcol.xc7.st)={vdd} v(xcol.xc7.stb)=0 v(xcol.xc7.nl)={vdd} v(xcol.xc7.n)={vdd}
.nodeset v(xcol.xc8.st)=0 v(xcol.xc8.stb)={vdd} v(xcol.xc8.nl)={vdd} v(xcol.xc8.n)={vdd}
+ v(xcol.xc9.st)=0 v(xcol.xc9.stb)={vdd} v(xcol.xc9.nl)={vdd} v(xcol.xc9.n)={vdd}
+ v(xcol.xc10.st)=0 v(xcol.xc10.stb)={vdd} v(xcol.xc10.nl)={vdd} v(xcol.xc10.n)={vdd}
+ v(xcol.xc11.st)={vdd} v(xcol.xc11.stb)=0 v(xcol.xc11.nl)={vdd} v(xcol.xc11.n)={vdd}
.nodeset v(xcol.xc12.st)=0 v(xcol.xc12.stb)={vdd} v(xcol.xc12.nl)={vdd} v(xcol.xc12.n)={vdd}
+ v(xcol.xc13.st)=0 v(xcol.xc13.stb)={vdd} v(xcol.xc13.nl)={vdd} v(xcol.xc13.n)={vdd}
+ v(xcol.xc14.st)=0 v(xcol.xc14.stb)={vdd} v(xcol.xc14.nl)={vdd} v(xcol.xc14.n)={vdd}
+ v(xcol.xc15.st)={vdd} v(xcol.xc15.stb)=0 v(xcol.xc15.nl)={vdd} v(xcol.xc15.n)={vdd}

* row drivers
.nodeset v(xwl0.xb)={vdd} v(xwl0.s1)=0 v(xwl0.x)=0 v(xwl0.pg)={vdd} v(xwl0.p1)=0 v(xwl0.p2)=0
+ v(xwl0.pgb)=0 v(xwl0.g1)=0 v(xwl0.g2)=0 v(xwl0.gndg)=0 v(xwl0.gndb)={vdd} v(wl0)='0.155*vdd'
+ v(xrl0.rlb)={vdd} v(xrl0.na)=0 v(rl0)=0
.nodeset v(xwl1.xb)={vdd} v(xwl1.s1)=0 v(xwl1.x)=0 v(xwl1.pg)={vdd} v(xwl1.p1)=0 v(xwl1.p2)=0
+ v(xwl1.pgb)=0 v(xwl1.g1)=0 v(xwl1.g2)=0 v(xwl1.gndg)=0 v(xwl1.gndb)={vdd} v(wl1)='0.155*vdd'
+ v(xrl1.rlb)={vdd} v(xrl1.na)=0 v(rl1)=0
.nodeset v(xwl2.xb)={vdd} v(xwl2.s1)=0 v(xwl2.x)=0 v(xwl2.pg)={vdd} v(xwl2.p1)=0 v(xwl2.p2)=0
+ v(xwl2.pgb)=0 v(xwl2.g1)=0 v(xwl2.g2)=0 v(xwl2.gndg)=0 v(xwl2.gndb)={vdd} v(wl2)='0.155*vdd'
+ v(xrl2.rlb)={vdd} v(xrl2.na)=0 v(rl2)=0
.nodeset v(xwl3.xb)={vdd} v(xwl3.s1)=0 v(xwl3.x)=0 v(xwl3.pg)={vdd} v(xwl3.p1)=0 v(xwl3.p2)=0
+ v(xwl3.pgb)=0 v(xwl3.g1)=0 v(xwl3.g2)=0 v(xwl3.gndg)=0 v(xwl3.gndb)={vdd} v(wl3)='0.155*vdd'
+ v(xrl3.rlb)={vdd} v(xrl3.na)=0 v(rl3)=0
.nodeset v(xwl4.xb)={vdd} v(xwl4.s1)=0 v(xwl4.x)=0 v(xwl4.pg)={vdd} v(xwl4.p1)=0 v(xwl4.p2)=0
+ v(xwl4.pgb)=0 v(xwl4.g1)=0 v(xwl4.g2)=0 v(xwl4.gndg)=0 v(xwl4.gndb)={vdd} v(wl4)='0.155*vdd'
+ v(xrl4.rlb)={vdd} v(xrl4.na)=0 v(rl4)=0
.nodeset v(xwl5.xb)={vdd} v(xwl5.s1)=0 v(xwl5.x)=0 v(xwl5.pg)={vdd} v(xwl5.p1)=0 v(xwl5.p2)=0
+ v(xwl5.pgb)=0 v(xwl5.g1)=0 v(xwl5.g2)=0 v(xwl5.gndg)=0 v(xwl5.gndb)={vdd} v(wl5)='0.155*vdd'
+ v(xrl5.rlb)={vdd} v(xrl5.na)=0 v(rl5)=0
.nodeset v(xwl6.xb)={vdd} v(xwl6.s1)=0 v(xwl6.x)=0 v(xwl6.pg)={vdd} v(xwl6.p1)=0 v(xwl6.p2)=0
+ v(xwl6.pgb)=0 v(xwl6.g1)=0 v(xwl6.g2)=0 v(xwl6.gndg)=0 v(xwl6.gndb)={vdd} v(wl6)='0.155*vdd'
+ v(xrl6.rlb)={vdd} v(xrl6.na)=0 v(rl6)=0
.nodeset v(xwl7.xb)={vdd} v(xwl7.s1)=0 v(xwl7.x)=0 v(xwl7.pg)={vdd} v(xwl7.p1)=0 v(xwl7.p2)=0
+ v(xwl7.pgb)=0 v(xwl7.g1)=0 v(xwl7.g2)=0 v(xwl7.gndg)=0 v(xwl7.gndb)={vdd} v(wl7)='0.155*vdd'
+ v(xrl7.rlb)={vdd} v(xrl7.na)=0 v(rl7)=0
.nodeset v(xwl8.xb)={vdd} v(xwl8.s1)=0 v(xwl8.x)=0 v(xwl8.pg)={vdd} v(xwl8.p1)=0 v(xwl8.p2)=0
+ v(xwl8.pgb)=0 v(xwl8.g1)=0 v(xwl8.g2)=0 v(xwl8.gndg)=0 v(xwl8.gndb)={vdd} v(wl8)='0.155*vdd'
+ v(xrl8.rlb)={vdd} v(xrl8.na)=0 v(rl8)=0
.nodeset v(xwl9.xb)={vdd} v(xwl9.s1)=0 v(xwl9.x)=0 v(xwl9.pg)={vdd} v(xwl9.p1)=0 v(xwl9.p2)=0
+ v(xwl9.pgb)=0 v(xwl9.g1)=0 v(xwl9.g2)=0 v(xwl9.gndg)=0 v(xwl9.gndb)={vdd} v(wl9)='0.155*vdd'
+ v(xrl9.rlb)={vdd} v(xrl9.na)=0 v(rl9)=0
.nodeset v(xwl10.xb)={vdd} v(xwl10.s1)=0 v(xwl10.x)=0 v(xwl10.pg)={vdd} v(xwl10.p1)=0 v(xwl10.p2)=0
+ v(xwl10.pgb)=0 v(xwl10.g1)=0 v(xwl10.g2)=0 v(xwl10.gndg)=0 v(xwl10.gndb)={vdd}
+ v(wl10)='0.155*vdd' v(xrl10.rlb)={vdd} v(xrl10.na)=0 v(rl10)=0
.nodeset v(xwl11.xb)={vdd} v(xwl11.s1)=0 v(xwl11.x)=0 v(xwl11.pg)={vdd} v(xwl11.p1)=0 v(xwl11.p2)=0
+ v(xwl11.pgb)=0 v(xwl11.g1)=0 v(xwl11.g2)=0 v(xwl11.gndg)=0 v(xwl11.gndb)={vdd}
+ v(wl11)='0.155*vdd' v(xrl11.rlb)={vdd} v(xrl11.na)=0 v(rl11)=0
.nodeset v(xwl12.xb)={vdd} v(xwl12.s1)=0 v(xwl12.x)=0 v(xwl12.pg)={vdd} v(xwl12.p1)=0 v(xwl12.p2)=0
+ v(xwl12.pgb)=0 v(xwl12.g1)=0 v(xwl12.g2)=0 v(xwl12.gndg)=0 v(xwl12.gndb)={vdd}
+ v(wl12)='0.155*vdd' v(xrl12.rlb)={vdd} v(xrl12.na)=0 v(rl12)=0
.nodeset v(xwl13.xb)={vdd} v(xwl13.s1)=0 v(xwl13.x)=0 v(xwl13.pg)={vdd} v(xwl13.p1)=0 v(xwl13.p2)=0
+ v(xwl13.pgb)=0 v(xwl13.g1)=0 v(xwl13.g2)=0 v(xwl13.gndg)=0 v(xwl13.gndb)={vdd}
+ v(wl13)='0.155*vdd' v(xrl13.rlb)={vdd} v(xrl13.na)=0 v(rl13)=0
.nodeset v(xwl14.xb)={vdd} v(xwl14.s1)=0 v(xwl14.x)=0 v(xwl14.pg)={vdd} v(xwl14.p1)=0 v(xwl14.p2)=0
+ v(xwl14.pgb)=0 v(xwl14.g1)=0 v(xwl14.g2)=0 v(xwl14.gndg)=0 v(xwl14.gndb)={vdd}
+ v(wl14)='0.155*vdd' v(xrl14.rlb)={vdd} v(xrl14.na)=0 v(rl14)=0
.nodeset v(xwl15.xb)={vdd} v(xwl15.s1)=0 v(xwl15.x)=0 v(xwl15.pg)={vdd} v(xwl15.p1)=0 v(xwl15.p2)=0
+ v(xwl15.pgb)=0 v(xwl15.g1)=0 v(xwl15.g2)=0 v(xwl15.gndg)=0 v(xwl15.gndb)={vdd}
+ v(wl15)='0.155*vdd' v(xrl15.rlb)={vdd} v(xrl15.na)=0 v(rl15)=0

* rails, ladder at code 10 and idle buffer off
.nodeset v(xrails.a1)={vdd} v(xrails.a2)=0 v(xrails.a3)={vdd} v(xrails.accd)=0 v(xrails.accb)={vdd}
+ v(xrails.t1)=0 v(xrails.i1)={vdd} v(act)=0 v(actb)={vdd} v(idleg)={vdd} v(vddw)={vdd}
+ v(vssw)=0
.nodeset v(xladder.t125)='0.125*vdd' v(xladder.t140)='0.140*vdd' v(xladder.t155)='0.155*vdd'
+ v(vref)='0.167*vdd' v(xladder.t170)='0.170*vdd' v(xladder.trim0b)={vdd} v(xladder.trim1b)=0
+ v(xladder.low)='0.125*vdd' v(xladder.high)='0.155*vdd' v(xladder.vsel)='0.155*vdd'
+ v(vidle)='0.155*vdd'
.nodeset v(xladder.xbuf.keepb)={vdd} v(xladder.xbuf.kdb)={vdd} v(xladder.xbuf.keepd)=0
+ v(xladder.xbuf.ts)=0 v(xladder.xbuf.s)=0 v(xladder.xbuf.a1)=0 v(xladder.xbuf.a2)=0
+ v(xladder.xbuf.d3)={vdd} v(xladder.xbuf.n34)=0 v(xladder.xbuf.o)={vdd}
+ v(xladder.xbuf.rb)={vdd} v(xladder.xbuf.nb)=0 v(xladder.xbuf.po)={vdd} v(xladder.xbuf.ns)=0

* bitline, write driver and sense amplifier
.nodeset v(bl)=0 v(xcol.blt)=0 v(xcol.xwd.upb)={vdd} v(xcol.xwd.na)=0 v(xcol.xwd.up)=0
+ v(xcol.xwd.no)={vdd} v(xcol.xwd.dng)={vdd}
.nodeset v(xcol.xsa.enb)={vdd} v(xcol.xsa.en)=0 v(xcol.xsa.sn)={vdd} v(xcol.xsa.smp)={vdd}
+ v(xcol.xsa.smpb)=0 v(xcol.xsa.g1)=0 v(xcol.xsa.g2)='0.167*vdd' v(xcol.xsa.tail)=0
+ v(xcol.xsa.d1)=0 v(xcol.xsa.d2)=0 v(xcol.xsa.outp)={vdd} v(xcol.xsa.outn)={vdd}
+ v(xcol.xsa.t2)={vdd} v(xcol.xsa.outpb)=0 v(xcol.xsa.outnb)=0 v(xcol.xsa.z)=0
+ v(xcol.xsa.zb)={vdd} v(xcol.xsa.zi)=0 v(xcol.xsa.zd)={vdd} v(dout)={vdd}

* fixture stacks
.nodeset v(nl0)={vdd} v(nl1)={vdd} v(nl2)={vdd} v(nl3)={vdd} v(nl4)={vdd} v(nl5)={vdd} v(nl6)={vdd}
+ v(nl7)={vdd} v(nl8)={vdd} v(nl9)={vdd} v(nl10)={vdd} v(nl11)={vdd} v(nl12)={vdd} v(nl13)={vdd}
+ v(nl14)={vdd} v(nl15)={vdd}

.control
* Newton alone: no gmin or source stepping, and a zero step turns the transient fallback
* off, so that a point it does not reach from the rest state is an ngspice error
optran 1 0 0 0 1u 0
op

* stored zeros and ones
let zero = v(xcol.xc0.st)
let zero = max(zero, v(xcol.xc1.st))
let zero = max(zero, v(xcol.xc2.st))
let zero = max(zero, v(xcol.xc4.st))
let zero = max(zero, v(xcol.xc5.st))
let zero = max(zero, v(xcol.xc6.st))
let zero = max(zero, v(xcol.xc8.st))
let zero = max(zero, v(xcol.xc9.st))
let zero = max(zero, v(xcol.xc10.st))
let zero = max(zero, v(xcol.xc12.st))
let zero = max(zero, v(xcol.xc13.st))
let zero = max(zero, v(xcol.xc14.st))
let ok = v(xcol.xc0.stb) gt 0.8*v(vdd)
let ok = ok * (v(xcol.xc1.stb) gt 0.8*v(vdd))
let ok = ok * (v(xcol.xc2.stb) gt 0.8*v(vdd))
let ok = ok * (v(xcol.xc4.stb) gt 0.8*v(vdd))
let ok = ok * (v(xcol.xc5.stb) gt 0.8*v(vdd))
let ok = ok * (v(xcol.xc6.stb) gt 0.8*v(vdd))
let ok = ok * (v(xcol.xc8.stb) gt 0.8*v(vdd))
let ok = ok * (v(xcol.xc9.stb) gt 0.8*v(vdd))
let ok = ok * (v(xcol.xc10.stb) gt 0.8*v(vdd))
let ok = ok * (v(xcol.xc12.stb) gt 0.8*v(vdd))
let ok = ok * (v(xcol.xc13.stb) gt 0.8*v(vdd))
let ok = ok * (v(xcol.xc14.stb) gt 0.8*v(vdd))
let ok = ok * (v(xcol.xc3.st) gt 0.8*v(vdd)) * (v(xcol.xc3.stb) lt 0.2*v(vdd))
let ok = ok * (v(xcol.xc7.st) gt 0.8*v(vdd)) * (v(xcol.xc7.stb) lt 0.2*v(vdd))
let ok = ok * (v(xcol.xc11.st) gt 0.8*v(vdd)) * (v(xcol.xc11.stb) lt 0.2*v(vdd))
let ok = ok * (v(xcol.xc15.st) gt 0.8*v(vdd)) * (v(xcol.xc15.stb) lt 0.2*v(vdd))
let vi = v(vidle)
let zero_mv = 1000*zero
let one_holds = ok
let vidle_mv = 1000*vi
let vref_mv = 1000*v(vref)
print zero_mv one_holds vidle_mv vref_mv

* hold ratio, M1's gate at ground
let r0 = -i(vs0) / i(vp0)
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
set ratio_ground = "$&r0"

* and at VIDLE
alter vgr dc = $&vi
op
let r = -i(vs0) / i(vp0)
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
let traffic_log10 = log10(3/7*r + 4/7*$ratio_ground)
print traffic_log10
.endc
