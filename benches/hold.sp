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
* hold ratio fixture
* Sixteen copies of the cell with ST forced to 150 mV, BL and RL at ground, and M1's gate at
* ground in the hold point and then at its VIDLE. The forcing source takes whatever M1 sinks
* beyond what the rest of the cell (the M2 stack, the gates of M3 and M4, the junctions) puts
* into ST, so those sources are the current through M1 plus the current of the forcing source.
* The cell keeps ST internal, so its devices are repeated here and must be kept equal.
.subckt hold_cell BL WL RL ST VDD VSS
xm1 BL WL s1 VSS sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
vm1 ST s1 0
xm2a VDD STB NL VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.03p ps=0.98u pd=0.7u
xm2b NL STB ST VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.03p ad=0.051p ps=0.7u pd=0.98u
xm3 STB ST VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm4 STB ST N VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.03p ad=0.051p ps=0.7u pd=0.98u
xm5 N RL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.06p ps=1.28u pd=1.0u
.ends hold_cell

vgr gr 0 0
xf0 0 gr 0 st0 vdd 0 hold_cell
vst0 st0 0 0.15
xf1 0 gr 0 st1 vdd 0 hold_cell
vst1 st1 0 0.15
xf2 0 gr 0 st2 vdd 0 hold_cell
vst2 st2 0 0.15
xf3 0 gr 0 st3 vdd 0 hold_cell
vst3 st3 0 0.15
xf4 0 gr 0 st4 vdd 0 hold_cell
vst4 st4 0 0.15
xf5 0 gr 0 st5 vdd 0 hold_cell
vst5 st5 0 0.15
xf6 0 gr 0 st6 vdd 0 hold_cell
vst6 st6 0 0.15
xf7 0 gr 0 st7 vdd 0 hold_cell
vst7 st7 0 0.15
xf8 0 gr 0 st8 vdd 0 hold_cell
vst8 st8 0 0.15
xf9 0 gr 0 st9 vdd 0 hold_cell
vst9 st9 0 0.15
xf10 0 gr 0 st10 vdd 0 hold_cell
vst10 st10 0 0.15
xf11 0 gr 0 st11 vdd 0 hold_cell
vst11 st11 0 0.15
xf12 0 gr 0 st12 vdd 0 hold_cell
vst12 st12 0 0.15
xf13 0 gr 0 st13 vdd 0 hold_cell
vst13 st13 0 0.15
xf14 0 gr 0 st14 vdd 0 hold_cell
vst14 st14 0 0.15
xf15 0 gr 0 st15 vdd 0 hold_cell
vst15 st15 0 0.15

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

* fixture cells
.nodeset v(xf0.stb)={vdd} v(xf0.nl)={vdd} v(xf0.n)={vdd} v(xf1.stb)={vdd} v(xf1.nl)={vdd} v(xf1.n)={vdd} v(xf2.stb)={vdd} v(xf2.nl)={vdd} v(xf2.n)={vdd} v(xf3.stb)={vdd} v(xf3.nl)={vdd} v(xf3.n)={vdd}
+ v(xf4.stb)={vdd} v(xf4.nl)={vdd} v(xf4.n)={vdd} v(xf5.stb)={vdd} v(xf5.nl)={vdd} v(xf5.n)={vdd} v(xf6.stb)={vdd} v(xf6.nl)={vdd} v(xf6.n)={vdd} v(xf7.stb)={vdd} v(xf7.nl)={vdd} v(xf7.n)={vdd}
+ v(xf8.stb)={vdd} v(xf8.nl)={vdd} v(xf8.n)={vdd} v(xf9.stb)={vdd} v(xf9.nl)={vdd} v(xf9.n)={vdd} v(xf10.stb)={vdd} v(xf10.nl)={vdd} v(xf10.n)={vdd} v(xf11.stb)={vdd} v(xf11.nl)={vdd} v(xf11.n)={vdd}
+ v(xf12.stb)={vdd} v(xf12.nl)={vdd} v(xf12.n)={vdd} v(xf13.stb)={vdd} v(xf13.nl)={vdd} v(xf13.n)={vdd} v(xf14.stb)={vdd} v(xf14.nl)={vdd} v(xf14.n)={vdd} v(xf15.stb)={vdd} v(xf15.nl)={vdd} v(xf15.n)={vdd}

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
* the default code's tap sits 155 rungs of 1000 up the string
let vidle_error_mv = 1000*abs(0.155*v(vdd) - vi)
print zero_mv one_holds vidle_mv vref_mv vidle_error_mv

* hold ratio, M1's gate at ground
let r0 = i(v.xf0.vm1) / (i(v.xf0.vm1) + i(vst0))
let r0 = min(r0, i(v.xf1.vm1) / (i(v.xf1.vm1) + i(vst1)))
let r0 = min(r0, i(v.xf2.vm1) / (i(v.xf2.vm1) + i(vst2)))
let r0 = min(r0, i(v.xf3.vm1) / (i(v.xf3.vm1) + i(vst3)))
let r0 = min(r0, i(v.xf4.vm1) / (i(v.xf4.vm1) + i(vst4)))
let r0 = min(r0, i(v.xf5.vm1) / (i(v.xf5.vm1) + i(vst5)))
let r0 = min(r0, i(v.xf6.vm1) / (i(v.xf6.vm1) + i(vst6)))
let r0 = min(r0, i(v.xf7.vm1) / (i(v.xf7.vm1) + i(vst7)))
let r0 = min(r0, i(v.xf8.vm1) / (i(v.xf8.vm1) + i(vst8)))
let r0 = min(r0, i(v.xf9.vm1) / (i(v.xf9.vm1) + i(vst9)))
let r0 = min(r0, i(v.xf10.vm1) / (i(v.xf10.vm1) + i(vst10)))
let r0 = min(r0, i(v.xf11.vm1) / (i(v.xf11.vm1) + i(vst11)))
let r0 = min(r0, i(v.xf12.vm1) / (i(v.xf12.vm1) + i(vst12)))
let r0 = min(r0, i(v.xf13.vm1) / (i(v.xf13.vm1) + i(vst13)))
let r0 = min(r0, i(v.xf14.vm1) / (i(v.xf14.vm1) + i(vst14)))
let r0 = min(r0, i(v.xf15.vm1) / (i(v.xf15.vm1) + i(vst15)))
set ratio_ground = "$&r0"

* and at VIDLE
alter vgr dc = $&vi
op
let r = i(v.xf0.vm1) / (i(v.xf0.vm1) + i(vst0))
let r = min(r, i(v.xf1.vm1) / (i(v.xf1.vm1) + i(vst1)))
let r = min(r, i(v.xf2.vm1) / (i(v.xf2.vm1) + i(vst2)))
let r = min(r, i(v.xf3.vm1) / (i(v.xf3.vm1) + i(vst3)))
let r = min(r, i(v.xf4.vm1) / (i(v.xf4.vm1) + i(vst4)))
let r = min(r, i(v.xf5.vm1) / (i(v.xf5.vm1) + i(vst5)))
let r = min(r, i(v.xf6.vm1) / (i(v.xf6.vm1) + i(vst6)))
let r = min(r, i(v.xf7.vm1) / (i(v.xf7.vm1) + i(vst7)))
let r = min(r, i(v.xf8.vm1) / (i(v.xf8.vm1) + i(vst8)))
let r = min(r, i(v.xf9.vm1) / (i(v.xf9.vm1) + i(vst9)))
let r = min(r, i(v.xf10.vm1) / (i(v.xf10.vm1) + i(vst10)))
let r = min(r, i(v.xf11.vm1) / (i(v.xf11.vm1) + i(vst11)))
let r = min(r, i(v.xf12.vm1) / (i(v.xf12.vm1) + i(vst12)))
let r = min(r, i(v.xf13.vm1) / (i(v.xf13.vm1) + i(vst13)))
let r = min(r, i(v.xf14.vm1) / (i(v.xf14.vm1) + i(vst14)))
let r = min(r, i(v.xf15.vm1) / (i(v.xf15.vm1) + i(vst15)))
let ratio_log10 = log10(r)
print ratio_log10
let traffic_log10 = log10(3/7*r + 4/7*$ratio_ground)
print traffic_log10
.endc
