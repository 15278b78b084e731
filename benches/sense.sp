* sense margin: worst-data reads on two bitlines, then each amplifier's offset by bisection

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

* amplifiers, DOUT loaded by kit cell inputs
xsaa bla vref en douta vdd 0 sense_amp
xsab blb vref en doutb vdd 0 sense_amp
xla doutab douta vdd 0 sg13g2_inv_1
xlb doutbb doutb vdd 0 sg13g2_inv_1

* DOUT low before every firing
.ic v(xsaa.z)={vdd} v(xsaa.zb)=0 v(xsab.z)={vdd} v(xsab.zb)=0

.save v(vdd) v(en) v(bla) v(blb) v(vref) v(douta) v(doutb)

.control
* Every operating point of this deck falls back to gmin stepping, so we skip the plain
* Newton attempt (about 100 iterations each).
option noopiter

* search state, kept in the const plot across runs
setplot const
let supply = 0
let reference = 0
let lowa = -0.064
let higha = 0.064
let lowb = -0.064
let highb = 0.064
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
alter @vdis[pwl] = [ 0 0 1n 0 ]
alter @vset[pwl] = [ 0 $&supply 30p 0 ]
alter @ven[pulse] = [ 0 $&supply 0.3n 30p 30p 1n 10n ]

* Bisection of the input between -64 and +64 mV, one firing per run. Every run starts from
* its own operating point, so no firing sees the level of the one before. The switch drops
* the bitline by about 24 mV as it opens. The first run sets VREF's own level and measures
* the drop, and each later run corrects for the drop of the run before.
* Input and decision are read as the post script reads them, at the edges of SA_EN, because
* DOUT can still be moving when SA_EN falls.
* Seven runs bring both brackets to about 1.5 mV. The input at the SA_EN edge scatters by up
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
