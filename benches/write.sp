* Rumzo write margin: a one written over a zero in row 0, then a zero over the one
.include ip/column.sp
vdd vdd 0 {vdd}

* Control edges at the sequencer's default codes (0, 0, 2, 0) on a 1 ns clock. A write is
* CUT at 2 ns, ACC, WL_EN and WR_EN at 3 ns, RL_EN low at 5 ns (the last WL cycle), WL_EN
* low at 6 ns and ACC low after the HOLD cycle at 7 ns. The second write repeats it 8 ns
* later with DIN low.
.param e=50p
vrl_en rl_en_s 0 pwl(0 0 2n 0 {2n+e} {vdd} 5n {vdd} {5n+e} 0 10n 0 {10n+e} {vdd} 13n {vdd} {13n+e} 0)
vacc acc_s 0 pwl(0 0 3n 0 {3n+e} {vdd} 7n {vdd} {7n+e} 0 11n 0 {11n+e} {vdd} 15n {vdd} {15n+e} 0)
vwl_en wl_en_s 0 pwl(0 0 3n 0 {3n+e} {vdd} 6n {vdd} {6n+e} 0 11n 0 {11n+e} {vdd} 14n {vdd} {14n+e} 0)
vwr_en wr_en_s 0 pwl(0 0 3n 0 {3n+e} {vdd} 7n {vdd} {7n+e} 0 11n 0 {11n+e} {vdd} 15n {vdd} {15n+e} 0)
vdin din_s 0 pwl(0 {vdd} 8.5n {vdd} {8.5n+e} 0)
vlow low_s 0 0
vhigh high_s 0 {vdd}

* static pins and the data line through kit cells
xblow low low_s vdd 0 sg13g2_buf_1
xbhigh high high_s vdd 0 sg13g2_buf_1
xbdin din din_s vdd 0 sg13g2_buf_1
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
cw_wr_en wr_en_i 0 8f
xb_bl_float bl_float_i low_s vdd 0 sg13g2_buf_8
cw_bl_float bl_float_i 0 8f
xb_sa_en sa_en_i low_s vdd 0 sg13g2_buf_8
cw_sa_en sa_en_i 0 8f

* row drivers; row 0's other fifteen cells by their gate charge
xrails acc_i act actb idleg vddw vssw vdd 0 wl_rails
cw_act act 0 8f
cw_actb actb 0 8f
cw_idleg idleg 0 8f
xwl0 sel0 wl_en_i act actb idleg vidle wl0 vddw vssw vdd 0 wl_driver
xrl0 sel0 rl_en_i rl0 vdd 0 rl_driver
cwl0 wl0 0 8f
crl0 rl0 0 8f
cgwl0 wl0 0 5.5f
cgrl0 rl0 0 6f

* the other fifteen rows share one driver pair, each line with about a macro row's load
xwlv selv wl_en_i act actb idleg vidle wlv vddw vssw vdd 0 wl_driver
xrlv selv rl_en_i rlv vdd 0 rl_driver
cwlv wlv 0 8f
crlv rlv 0 8f

* trim at the default code 10, KEEP high as in an access
xladder low high high vidle vref vdd 0 ladder
cw_vref vref 0 8f

xcol bl wl0 wlv wlv wlv wlv wlv wlv wlv wlv wlv wlv wlv wlv wlv wlv wlv
+ rl0 rlv rlv rlv rlv rlv rlv rlv rlv rlv rlv rlv rlv rlv rlv rlv
+ din wr_en_i bl_float_i vref sa_en_i dout vdd 0 column
xbdout dout_b dout vdd 0 sg13g2_buf_1

* row 0 starts with a zero, the others hold ones
.ic v(xcol.xc0.st)=0 v(xcol.xc0.stb)={vdd}

.control
save v(vdd) v(rl0) v(xcol.xc0.st) v(xcol.xc0.stb)
option method=trap vntol=1e-4 abstol=1e-10
tran 0.1n 17n 0 0.1n
let half = 0.5*v(vdd)[0]

* STB when RL0 falls ends the cut of the first write; ST the same in the second
meas tran cut_end_one when v(rl0)=$&half fall=1
meas tran cut_end_zero when v(rl0)=$&half fall=2
meas tran stb_cut_one find v(xcol.xc0.stb) at=$&cut_end_one
meas tran st_cut_zero find v(xcol.xc0.st) at=$&cut_end_zero
meas tran st_one find v(xcol.xc0.st) at=9.5n
meas tran st_zero find v(xcol.xc0.st) at=17n
let write_one_stb = stb_cut_one/half/2
let write_zero_st = st_cut_zero/half/2
let write_errors = (st_one lt half) + (st_zero gt half)
print write_one_stb write_zero_st write_errors st_one st_zero
.endc
