* Rumzo write margin: row 0, across all sixteen columns, written to a checkerboard and its inverse
.include ip/column.sp
vdd vdd 0 {vdd}

* Control edges at the sequencer's default codes (0, 0, 2, 0) on a 1 ns clock. A write is
* CUT at 2 ns, ACC, WL_EN and WR_EN at 3 ns, RL_EN low at 5 ns (the last WL cycle), WL_EN
* low at 6 ns and ACC low after the HOLD cycle at 7 ns. The second write repeats it 8 ns
* later with the data inverted. The next access would start at 9 and 17 ns.
.param e=50p
vrl_en rl_en_s 0 pwl(0 0 2n 0 {2n+e} {vdd} 5n {vdd} {5n+e} 0 10n 0 {10n+e} {vdd} 13n {vdd} {13n+e} 0)
vacc acc_s 0 pwl(0 0 3n 0 {3n+e} {vdd} 7n {vdd} {7n+e} 0 11n 0 {11n+e} {vdd} 15n {vdd} {15n+e} 0)
vwl_en wl_en_s 0 pwl(0 0 3n 0 {3n+e} {vdd} 6n {vdd} {6n+e} 0 11n 0 {11n+e} {vdd} 14n {vdd} {14n+e} 0)
vwr_en wr_en_s 0 pwl(0 0 3n 0 {3n+e} {vdd} 7n {vdd} {7n+e} 0 11n 0 {11n+e} {vdd} 15n {vdd} {15n+e} 0)
vdin din_s 0 pwl(0 {vdd} 8.5n {vdd} {8.5n+e} 0)
vdinb dinb_s 0 pwl(0 0 8.5n 0 {8.5n+e} {vdd})
vlow low_s 0 0
vhigh high_s 0 {vdd}

* static pins and the data lines through kit cells
xblow low low_s vdd 0 sg13g2_buf_1
xbhigh high high_s vdd 0 sg13g2_buf_1
xbdin din din_s vdd 0 sg13g2_buf_1
xbdinb dinb dinb_s vdd 0 sg13g2_buf_1
xbsel0 sel0 high_s vdd 0 sg13g2_buf_1
xbselv selv low_s vdd 0 sg13g2_buf_1

* control buffers, each driving a 40 um line
xb_acc acc_i acc_s vdd 0 sg13g2_buf_8
cw_acc acc_i 0 8f
xb_wl_en wl_en_i wl_en_s vdd 0 sg13g2_buf_8
cw_wl_en wl_en_i 0 8f
xb_rl_en rl_en_i rl_en_s vdd 0 sg13g2_buf_8
cw_rl_en rl_en_i 0 8f
xb_wr_en wr_en_i wr_en_s vdd 0 sg13g2_buf_8
xb_bl_float bl_float_i low_s vdd 0 sg13g2_buf_8
xb_sa_en sa_en_i low_s vdd 0 sg13g2_buf_8
cw_sa_en sa_en_i 0 8f

* all sixteen row drivers on the shared rails, as in the macro
xrails acc_i act actb idleg vddw vssw vdd 0 wl_rails
cw_act act 0 8f
cw_actb actb 0 8f
cw_idleg idleg 0 8f
xwl0 sel0 wl_en_i act actb idleg vidle wl0 vddw vssw vdd 0 wl_driver
xrl0 sel0 rl_en_i rl0 vdd 0 rl_driver
xwl1 selv wl_en_i act actb idleg vidle wl1 vddw vssw vdd 0 wl_driver
xrl1 selv rl_en_i rl1 vdd 0 rl_driver
xwl2 selv wl_en_i act actb idleg vidle wl2 vddw vssw vdd 0 wl_driver
xrl2 selv rl_en_i rl2 vdd 0 rl_driver
xwl3 selv wl_en_i act actb idleg vidle wl3 vddw vssw vdd 0 wl_driver
xrl3 selv rl_en_i rl3 vdd 0 rl_driver
xwl4 selv wl_en_i act actb idleg vidle wl4 vddw vssw vdd 0 wl_driver
xrl4 selv rl_en_i rl4 vdd 0 rl_driver
xwl5 selv wl_en_i act actb idleg vidle wl5 vddw vssw vdd 0 wl_driver
xrl5 selv rl_en_i rl5 vdd 0 rl_driver
xwl6 selv wl_en_i act actb idleg vidle wl6 vddw vssw vdd 0 wl_driver
xrl6 selv rl_en_i rl6 vdd 0 rl_driver
xwl7 selv wl_en_i act actb idleg vidle wl7 vddw vssw vdd 0 wl_driver
xrl7 selv rl_en_i rl7 vdd 0 rl_driver
xwl8 selv wl_en_i act actb idleg vidle wl8 vddw vssw vdd 0 wl_driver
xrl8 selv rl_en_i rl8 vdd 0 rl_driver
xwl9 selv wl_en_i act actb idleg vidle wl9 vddw vssw vdd 0 wl_driver
xrl9 selv rl_en_i rl9 vdd 0 rl_driver
xwl10 selv wl_en_i act actb idleg vidle wl10 vddw vssw vdd 0 wl_driver
xrl10 selv rl_en_i rl10 vdd 0 rl_driver
xwl11 selv wl_en_i act actb idleg vidle wl11 vddw vssw vdd 0 wl_driver
xrl11 selv rl_en_i rl11 vdd 0 rl_driver
xwl12 selv wl_en_i act actb idleg vidle wl12 vddw vssw vdd 0 wl_driver
xrl12 selv rl_en_i rl12 vdd 0 rl_driver
xwl13 selv wl_en_i act actb idleg vidle wl13 vddw vssw vdd 0 wl_driver
xrl13 selv rl_en_i rl13 vdd 0 rl_driver
xwl14 selv wl_en_i act actb idleg vidle wl14 vddw vssw vdd 0 wl_driver
xrl14 selv rl_en_i rl14 vdd 0 rl_driver
xwl15 selv wl_en_i act actb idleg vidle wl15 vddw vssw vdd 0 wl_driver
xrl15 selv rl_en_i rl15 vdd 0 rl_driver

* Rows 1 to 15 carry the other fifteen columns by their charge: 1.75 fF of wire on a
* word-line and 1.5 fF on a read-line in each extracted column, and an M1 or M5 gate.
cwo1 wl1 0 30f
cro1 rl1 0 30f
cwo2 wl2 0 30f
cro2 rl2 0 30f
cwo3 wl3 0 30f
cro3 rl3 0 30f
cwo4 wl4 0 30f
cro4 rl4 0 30f
cwo5 wl5 0 30f
cro5 rl5 0 30f
cwo6 wl6 0 30f
cro6 rl6 0 30f
cwo7 wl7 0 30f
cro7 rl7 0 30f
cwo8 wl8 0 30f
cro8 rl8 0 30f
cwo9 wl9 0 30f
cro9 rl9 0 30f
cwo10 wl10 0 30f
cro10 rl10 0 30f
cwo11 wl11 0 30f
cro11 rl11 0 30f
cwo12 wl12 0 30f
cro12 rl12 0 30f
cwo13 wl13 0 30f
cro13 rl13 0 30f
cwo14 wl14 0 30f
cro14 rl14 0 30f
cwo15 wl15 0 30f
cro15 rl15 0 30f

* trim at the default code 10, KEEP high as in an access
xladder low high high vidle vref vdd 0 ladder
cw_vref vref 0 8f

* column 0, drawn, with its sense amplifier
xcol bl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rl0 rl1 rl2 rl3 rl4 rl5 rl6 rl7 rl8 rl9 rl10 rl11 rl12 rl13 rl14 rl15
+ din wr_en_i bl_float_i vref sa_en_i dout vdd 0 column
xbdout dout_b dout vdd 0 sg13g2_buf_1

* Row 0 of columns 1 to 15: the drawn cell and write driver, and the rest of the bitline
* (28 fF of wire in the extracted column). Odd columns take the inverse data, so every
* cell of the row flips in both writes.
.subckt row_cell wl rl din wr_en bl_float vdd vss
xc bl wl rl vdd vss bitcell
xwd bl din wr_en bl_float vdd vss write_driver
cbl bl vss 26f
.ends row_cell
xr1 wl0 rl0 dinb wr_en_i bl_float_i vdd 0 row_cell
xr2 wl0 rl0 din wr_en_i bl_float_i vdd 0 row_cell
xr3 wl0 rl0 dinb wr_en_i bl_float_i vdd 0 row_cell
xr4 wl0 rl0 din wr_en_i bl_float_i vdd 0 row_cell
xr5 wl0 rl0 dinb wr_en_i bl_float_i vdd 0 row_cell
xr6 wl0 rl0 din wr_en_i bl_float_i vdd 0 row_cell
xr7 wl0 rl0 dinb wr_en_i bl_float_i vdd 0 row_cell
xr8 wl0 rl0 din wr_en_i bl_float_i vdd 0 row_cell
xr9 wl0 rl0 dinb wr_en_i bl_float_i vdd 0 row_cell
xr10 wl0 rl0 din wr_en_i bl_float_i vdd 0 row_cell
xr11 wl0 rl0 dinb wr_en_i bl_float_i vdd 0 row_cell
xr12 wl0 rl0 din wr_en_i bl_float_i vdd 0 row_cell
xr13 wl0 rl0 dinb wr_en_i bl_float_i vdd 0 row_cell
xr14 wl0 rl0 din wr_en_i bl_float_i vdd 0 row_cell
xr15 wl0 rl0 dinb wr_en_i bl_float_i vdd 0 row_cell

* row 0 starts with the inverse of the first write's data, the other rows hold ones
.ic v(xcol.xc0.st)=0 v(xcol.xc0.stb)={vdd}
.ic v(xr1.xc.st)={vdd} v(xr1.xc.stb)=0 v(xr2.xc.st)=0 v(xr2.xc.stb)={vdd}
.ic v(xr3.xc.st)={vdd} v(xr3.xc.stb)=0 v(xr4.xc.st)=0 v(xr4.xc.stb)={vdd}
.ic v(xr5.xc.st)={vdd} v(xr5.xc.stb)=0 v(xr6.xc.st)=0 v(xr6.xc.stb)={vdd}
.ic v(xr7.xc.st)={vdd} v(xr7.xc.stb)=0 v(xr8.xc.st)=0 v(xr8.xc.stb)={vdd}
.ic v(xr9.xc.st)={vdd} v(xr9.xc.stb)=0 v(xr10.xc.st)=0 v(xr10.xc.stb)={vdd}
.ic v(xr11.xc.st)={vdd} v(xr11.xc.stb)=0 v(xr12.xc.st)=0 v(xr12.xc.stb)={vdd}
.ic v(xr13.xc.st)={vdd} v(xr13.xc.stb)=0 v(xr14.xc.st)=0 v(xr14.xc.stb)={vdd}
.ic v(xr15.xc.st)={vdd} v(xr15.xc.stb)=0

.control
save v(vdd) v(rl0) v(wl0) v(xcol.xc0.st) v(xcol.xc0.stb)
+ v(xr1.xc.st) v(xr2.xc.st) v(xr3.xc.st) v(xr4.xc.st) v(xr5.xc.st) v(xr6.xc.st) v(xr7.xc.st) v(xr8.xc.st)
+ v(xr9.xc.st) v(xr10.xc.st) v(xr11.xc.st) v(xr12.xc.st) v(xr13.xc.st) v(xr14.xc.st) v(xr15.xc.st)
option method=trap vntol=1e-4 abstol=1e-10
tran 0.1n 17n 0 0.1n
let half = 0.5*v(vdd)[0]
let full = 0.9*v(vdd)[0]
let low = 0.1*v(vdd)[0]

* the cut ends when RL0 falls; the next access would start at 9 and 17 ns
meas tran cut_end_1 when v(rl0)=$&half fall=1
meas tran cut_end_2 when v(rl0)=$&half fall=2
meas tran wl_half_1 when v(wl0)=$&half rise=1
let wl_lead_ns = (cut_end_1 - wl_half_1)*1e9

* margins on the drawn column's cell: STB of its one and ST of its zero as the cut ends
meas tran stb_cut_one find v(xcol.xc0.stb) at=$&cut_end_1
meas tran st_cut_zero find v(xcol.xc0.st) at=$&cut_end_2
let write_one_stb = stb_cut_one/v(vdd)[0]
let write_zero_st = st_cut_zero/v(vdd)[0]

* Each write puts a one into eight cells of the row and a zero into eight. A written one
* has failed when its ST is below 0.9 of VDD at the next access, and a zero when its ST is
* above 0.1 of VDD.
meas tran st_one find v(xcol.xc0.st) at=9n
meas tran st_zero find v(xcol.xc0.st) at=17n
let write_errors = (st_one lt full) + (st_zero gt low)
foreach cell xr2.xc xr4.xc xr6.xc xr8.xc xr10.xc xr12.xc xr14.xc
  meas tran st_one find v({$cell}.st) at=9n
  meas tran st_zero find v({$cell}.st) at=17n
  let write_errors = write_errors + (st_one lt full) + (st_zero gt low)
end
foreach cell xr1.xc xr3.xc xr5.xc xr7.xc xr9.xc xr11.xc xr13.xc xr15.xc
  meas tran st_zero find v({$cell}.st) at=9n
  meas tran st_one find v({$cell}.st) at=17n
  let write_errors = write_errors + (st_one lt full) + (st_zero gt low)
end
print write_one_stb write_zero_st write_errors wl_lead_ns
.endc
