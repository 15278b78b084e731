* sense margin: worst-data reads on two bitlines, then each amplifier's offset
.param period=2n
.param nstair=35
.param tread=7.1n
.param vstart={vdd/6-0.010}
.param tend={tread+nstair*period+1n}

vdd vdd 0 {vdd}

* reference tap, ladder-like: 21 Mohm of rhigh, 3 pF of cap_cmim
xrtop1 vdd rt1 0 rhigh w=0.5u l=2960u
xrtop2 rt1 vref 0 rhigh w=0.5u l=2960u
xrbot vref 0 0 rhigh w=0.5u l=1184u
xcref vref 0 cap_cmim w=45u l=45u

* column a reads a one in row 0 over zeros, column b a zero over ones
xa0 bla wl0 rl0 vdd 0 bitcell
xa1 bla wlu rlu vdd 0 bitcell
xa2 bla wlu rlu vdd 0 bitcell
xa3 bla wlu rlu vdd 0 bitcell
xa4 bla wlu rlu vdd 0 bitcell
xa5 bla wlu rlu vdd 0 bitcell
xa6 bla wlu rlu vdd 0 bitcell
xa7 bla wlu rlu vdd 0 bitcell
xa8 bla wlu rlu vdd 0 bitcell
xa9 bla wlu rlu vdd 0 bitcell
xa10 bla wlu rlu vdd 0 bitcell
xa11 bla wlu rlu vdd 0 bitcell
xa12 bla wlu rlu vdd 0 bitcell
xa13 bla wlu rlu vdd 0 bitcell
xa14 bla wlu rlu vdd 0 bitcell
xa15 bla wlu rlu vdd 0 bitcell
xb0 blb wl0 rl0 vdd 0 bitcell
xb1 blb wlu rlu vdd 0 bitcell
xb2 blb wlu rlu vdd 0 bitcell
xb3 blb wlu rlu vdd 0 bitcell
xb4 blb wlu rlu vdd 0 bitcell
xb5 blb wlu rlu vdd 0 bitcell
xb6 blb wlu rlu vdd 0 bitcell
xb7 blb wlu rlu vdd 0 bitcell
xb8 blb wlu rlu vdd 0 bitcell
xb9 blb wlu rlu vdd 0 bitcell
xb10 blb wlu rlu vdd 0 bitcell
xb11 blb wlu rlu vdd 0 bitcell
xb12 blb wlu rlu vdd 0 bitcell
xb13 blb wlu rlu vdd 0 bitcell
xb14 blb wlu rlu vdd 0 bitcell
xb15 blb wlu rlu vdd 0 bitcell
.ic v(xa0.st)={vdd} v(xa0.stb)=0 v(xb0.st)=0 v(xb0.stb)={vdd}
.ic v(xa1.st)=0 v(xa1.stb)={vdd} v(xb1.st)={vdd} v(xb1.stb)=0
.ic v(xa2.st)=0 v(xa2.stb)={vdd} v(xb2.st)={vdd} v(xb2.stb)=0
.ic v(xa3.st)=0 v(xa3.stb)={vdd} v(xb3.st)={vdd} v(xb3.stb)=0
.ic v(xa4.st)=0 v(xa4.stb)={vdd} v(xb4.st)={vdd} v(xb4.stb)=0
.ic v(xa5.st)=0 v(xa5.stb)={vdd} v(xb5.st)={vdd} v(xb5.stb)=0
.ic v(xa6.st)=0 v(xa6.stb)={vdd} v(xb6.st)={vdd} v(xb6.stb)=0
.ic v(xa7.st)=0 v(xa7.stb)={vdd} v(xb7.st)={vdd} v(xb7.stb)=0
.ic v(xa8.st)=0 v(xa8.stb)={vdd} v(xb8.st)={vdd} v(xb8.stb)=0
.ic v(xa9.st)=0 v(xa9.stb)={vdd} v(xb9.st)={vdd} v(xb9.stb)=0
.ic v(xa10.st)=0 v(xa10.stb)={vdd} v(xb10.st)={vdd} v(xb10.stb)=0
.ic v(xa11.st)=0 v(xa11.stb)={vdd} v(xb11.st)={vdd} v(xb11.stb)=0
.ic v(xa12.st)=0 v(xa12.stb)={vdd} v(xb12.st)={vdd} v(xb12.stb)=0
.ic v(xa13.st)=0 v(xa13.stb)={vdd} v(xb13.st)={vdd} v(xb13.stb)=0
.ic v(xa14.st)=0 v(xa14.stb)={vdd} v(xb14.st)={vdd} v(xb14.stb)=0
.ic v(xa15.st)=0 v(xa15.stb)={vdd} v(xb15.st)={vdd} v(xb15.stb)=0

* bitline wire, 30 um of Metal2
cwa bla 0 6f
cwb blb 0 6f

* row 0 selected: RL from 1 ns, WL from 2 to 5 ns; rows 1 to 15 grounded
vrl rlin 0 pwl(0 0 1n 0 1.03n {vdd} 7n {vdd} 7.03n 0)
xrl rl0 rlin vdd 0 sg13g2_buf_2
vwl wlin 0 pwl(0 0 2n 0 2.03n {vdd} 5n {vdd} 5.03n 0)
xwl wl0 wlin vdd 0 sg13g2_buf_2
xwlu wlu vdd vdd 0 sg13g2_inv_2
xrlu rlu vdd vdd 0 sg13g2_inv_2

* discharge until the WL phase, then floating
vdis disin 0 pwl(0 {vdd} 2n {vdd} 2.03n 0)
xdis dis disin vdd 0 sg13g2_buf_1
xda bla dis 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdb blb dis 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* offset staircase: after the read both bitlines follow a 1 mV/ns ramp through NMOS
* switches that open 0.3 ns before each firing, so the amplifier sees a floating bitline.
* The first firing only brings the bitlines down from their read levels and is not used.
vstair stairsrc 0 pwl(0 {vstart} {tread} {vstart} {tend} {vstart+(tend-tread)*1e6})
vset setin 0 pulse(0 {vdd} {tread} 30p 30p 0.6n {period} {nstair})
xset set setin vdd 0 sg13g2_buf_1
xsa_set stairsrc set bla 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsb_set stairsrc set blb 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* sense enable: the read at 6 ns, then one firing per staircase step
ven enin 0 pulse(0 {vdd} 6n 30p 30p 1n {period} {nstair+1})
xen en enin vdd 0 sg13g2_buf_2

* amplifiers, DOUT loaded by kit cell inputs
xsaa bla vref en douta vdd 0 sense_amp
xsab blb vref en doutb vdd 0 sense_amp
xla doutab douta vdd 0 sg13g2_inv_1
xlb doutbb doutb vdd 0 sg13g2_inv_1

.save v(vdd) v(en) v(bla) v(blb) v(vref) v(douta) v(doutb)
.tran 0.1n {tend}

.control
run
set wr_singlescale
set wr_vecnames
wrdata sense_wave.txt v(vdd) v(en) v(bla) v(blb) v(vref) v(douta) v(doutb)
.endc
.end
