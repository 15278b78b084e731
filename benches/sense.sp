* sense margin: worst-data reads on two columns, then each amplifier's offset by bisection

vdd vdd 0 {vdd}

* reference from the ladder at the default code, buffer off
vlow low_s 0 0
vhigh high_s 0 {vdd}
xbtrim0 trim0 low_s vdd 0 sg13g2_buf_1
xbtrim1 trim1 high_s vdd 0 sg13g2_buf_1
xbkeep keep low_s vdd 0 sg13g2_buf_1
xladder trim0 trim1 keep vidle vref vdd 0 ladder
.nodeset v(xladder.t125)='0.125*vdd' v(xladder.t140)='0.140*vdd' v(xladder.t155)='0.155*vdd'
+ v(vref)='0.167*vdd' v(xladder.t170)='0.170*vdd' v(xladder.trim0b)={vdd} v(xladder.trim1b)=0

* column a reads a one in row 0 over zeros, column b a zero over ones
xcola bla wl0 wlu wlu wlu wlu wlu wlu wlu wlu wlu wlu wlu wlu wlu wlu wlu
+ rl0 rlu rlu rlu rlu rlu rlu rlu rlu rlu rlu rlu rlu rlu rlu rlu
+ din wr_en flt vref en douta vdd 0 column
xcolb blb wl0 wlu wlu wlu wlu wlu wlu wlu wlu wlu wlu wlu wlu wlu wlu wlu
+ rl0 rlu rlu rlu rlu rlu rlu rlu rlu rlu rlu rlu rlu rlu rlu rlu
+ din wr_en flt vref en doutb vdd 0 column
.ic v(xcola.xc0.st)={vdd} v(xcola.xc0.stb)=0 v(xcolb.xc0.st)=0 v(xcolb.xc0.stb)={vdd}
.ic v(xcola.xc1.st)=0 v(xcola.xc1.stb)={vdd} v(xcolb.xc1.st)={vdd} v(xcolb.xc1.stb)=0
.ic v(xcola.xc2.st)=0 v(xcola.xc2.stb)={vdd} v(xcolb.xc2.st)={vdd} v(xcolb.xc2.stb)=0
.ic v(xcola.xc3.st)=0 v(xcola.xc3.stb)={vdd} v(xcolb.xc3.st)={vdd} v(xcolb.xc3.stb)=0
.ic v(xcola.xc4.st)=0 v(xcola.xc4.stb)={vdd} v(xcolb.xc4.st)={vdd} v(xcolb.xc4.stb)=0
.ic v(xcola.xc5.st)=0 v(xcola.xc5.stb)={vdd} v(xcolb.xc5.st)={vdd} v(xcolb.xc5.stb)=0
.ic v(xcola.xc6.st)=0 v(xcola.xc6.stb)={vdd} v(xcolb.xc6.st)={vdd} v(xcolb.xc6.stb)=0
.ic v(xcola.xc7.st)=0 v(xcola.xc7.stb)={vdd} v(xcolb.xc7.st)={vdd} v(xcolb.xc7.stb)=0
.ic v(xcola.xc8.st)=0 v(xcola.xc8.stb)={vdd} v(xcolb.xc8.st)={vdd} v(xcolb.xc8.stb)=0
.ic v(xcola.xc9.st)=0 v(xcola.xc9.stb)={vdd} v(xcolb.xc9.st)={vdd} v(xcolb.xc9.stb)=0
.ic v(xcola.xc10.st)=0 v(xcola.xc10.stb)={vdd} v(xcolb.xc10.st)={vdd} v(xcolb.xc10.stb)=0
.ic v(xcola.xc11.st)=0 v(xcola.xc11.stb)={vdd} v(xcolb.xc11.st)={vdd} v(xcolb.xc11.stb)=0
.ic v(xcola.xc12.st)=0 v(xcola.xc12.stb)={vdd} v(xcolb.xc12.st)={vdd} v(xcolb.xc12.stb)=0
.ic v(xcola.xc13.st)=0 v(xcola.xc13.stb)={vdd} v(xcolb.xc13.st)={vdd} v(xcolb.xc13.stb)=0
.ic v(xcola.xc14.st)=0 v(xcola.xc14.stb)={vdd} v(xcolb.xc14.st)={vdd} v(xcolb.xc14.stb)=0
.ic v(xcola.xc15.st)=0 v(xcola.xc15.stb)={vdd} v(xcolb.xc15.st)={vdd} v(xcolb.xc15.stb)=0

* the other 14 amplifiers on VREF, each a sampling switch and its 9.4 fF
cvref vref 0 132f

* row 0 selected: RL from 1 ns, WL from 2 to 5 ns; rows 1 to 15 grounded
vrl rlin 0 pwl(0 0 1n 0 1.03n {vdd} 7n {vdd} 7.03n 0)
xrl rl0 rlin vdd 0 sg13g2_buf_2
vwl wlin 0 pwl(0 0 2n 0 2.03n {vdd} 5n {vdd} 5.03n 0)
xwl wl0 wlin vdd 0 sg13g2_buf_2
xwlu wlu vdd vdd 0 sg13g2_inv_2
xrlu rlu vdd vdd 0 sg13g2_inv_2

* write driver idle; it discharges BL until the WL phase, then BL floats
xbdin din low_s vdd 0 sg13g2_buf_1
xbwr wr_en low_s vdd 0 sg13g2_buf_1
vdis disin 0 pwl(0 0 2n 0 2.03n {vdd})
xdis flt disin vdd 0 sg13g2_buf_4

* offset search: each bitline has its own level, set through an NMOS switch that is
* off during the read and opens 0.3 ns before each search firing
vsearcha searcha 0 {vdd/6}
vsearchb searchb 0 {vdd/6}
vset setin 0 pwl(0 0 1n 0)
xset set setin vdd 0 sg13g2_buf_1
xsa_set searcha set bla 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsb_set searchb set blb 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* sense enable: the read at 6 ns
ven enin 0 pulse(0 {vdd} 6n 30p 30p 1n 20n)
xen en enin vdd 0 sg13g2_buf_2

* DOUT loaded by kit cell inputs
xla doutab douta vdd 0 sg13g2_inv_1
xlb doutbb doutb vdd 0 sg13g2_inv_1

* DOUT low before every firing
.ic v(xcola.xsa.z)={vdd} v(xcola.xsa.zb)=0 v(xcolb.xsa.z)={vdd} v(xcolb.xsa.zb)=0

.save v(vdd) v(en) v(bla) v(blb) v(vref) v(douta) v(doutb)

.control
* Every operating point of this deck falls back to gmin stepping, so we skip the plain
* Newton attempt (about 100 iterations each).
option noopiter

* search state, kept in the const plot across runs
setplot const
let supply = 0
let reference = 0
let lowa = -0.096
let higha = 0.096
let lowb = -0.096
let highb = 0.096
let levela = 0
let levelb = 0
let runs = 0

* worst-data read
tran 0.1n 7.3n 0 0.1n
set wr_singlescale
set wr_vecnames
wrdata sense_wave.txt v(vdd) v(en) v(bla) v(blb) v(vref) v(douta) v(doutb)
set appendwrite
let supply = v(vdd)[0]
let reference = v(vref)[0]
let levela = reference
let levelb = reference

* search runs: rows idle, no discharge, switches open at the start, one firing at 0.3 ns
alter @vrl[pwl] = [ 0 0 1n 0 ]
alter @vwl[pwl] = [ 0 0 1n 0 ]
alter @vdis[pwl] = [ 0 $&supply 1n $&supply ]
alter @vset[pwl] = [ 0 $&supply 30p 0 ]
alter @ven[pulse] = [ 0 $&supply 0.3n 30p 30p 1n 10n ]

* Bisection of the input between -96 and +96 mV, one firing per run. The drawn amplifier's
* offset sigma is about 10 mV at tt, so the range holds nine sigma each side. Every run starts from
* its own operating point, so no firing sees the level of the one before. The switch drops
* the bitline by about 24 mV as it opens. The first run sets VREF's own level and measures
* the drop, and each later run corrects for the drop of the run before.
* Input and decision are read as the post script reads them, at the edges of SA_EN, because
* DOUT can still be moving when SA_EN falls.
* Seven runs bring both brackets to 1.5 mV. The input at the SA_EN edge scatters by up
* to 0.8 mV from run to run at ss, so runs are added, up to nine, while a bracket is wider
* than 1.5 mV.
while (runs lt 9) & ((runs lt 7) | ((higha - lowa) gt 1.5m) | ((highb - lowb) gt 1.5m))
  alter @vsearcha[dc] = $&levela
  alter @vsearchb[dc] = $&levelb
  tran 0.1n 1.55n 0 0.1n
  wrdata sense_wave.txt v(vdd) v(en) v(bla) v(blb) v(vref) v(douta) v(doutb)

  let half = supply / 2
  let rise = floor(mean((time lt 1n) * (v(en) lt half)) * length(time) + 0.5)
  let fall = floor(mean((time lt 1n) + (time ge 1n) * (v(en) gt half)) * length(time) + 0.5)
  let early = (half - v(en)[rise - 1]) / (v(en)[rise] - v(en)[rise - 1])
  let late = (v(en)[fall - 1] - half) / (v(en)[fall - 1] - v(en)[fall])
  let gapa = v(bla) - v(vref)
  let gapb = v(blb) - v(vref)
  let inputa = gapa[rise - 1] + early * (gapa[rise] - gapa[rise - 1])
  let inputb = gapb[rise - 1] + early * (gapb[rise] - gapb[rise - 1])
  let decisiona = v(douta)[fall - 1] + late * (v(douta)[fall] - v(douta)[fall - 1])
  let decisionb = v(doutb)[fall - 1] + late * (v(doutb)[fall] - v(doutb)[fall - 1])

  if decisiona gt half
    let higha = inputa
  else
    let lowa = inputa
  end
  if decisionb gt half
    let highb = inputb
  else
    let lowb = inputb
  end
  let levela = levela + (lowa + higha) / 2 - inputa
  let levelb = levelb + (lowb + highb) / 2 - inputb
  let runs = runs + 1
end
.endc
.end
