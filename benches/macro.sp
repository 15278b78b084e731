* Rumzo macro: checkerboard and its inverse written and read back on all 16 words
.include ip/rumzo.sp
.include ip/column.sp
vdd vdd 0 {vdd}

* The 1 GHz clock reaches only the sequencer's logic, so it is an XSPICE oscillator:
* an analog clock would add four breakpoints a cycle to the whole macro.
vosc osc 0 0.5
aclk osc clk_d clock
.model clock d_osc cntl_array=[0 1] freq_array=[1e9 1e9] duty_cycle=0.5 init_phase=180 rise_delay=10p fall_delay=10p

* reset and static pins through kit buffers, phase codes 00 00 010 00
vrst rst_s 0 pwl(0 0 2.7n 0 2.75n {vdd})
vlow low_s 0 0
vhigh high_s 0 {vdd}
xbrst rst_b rst_s vdd 0 sg13g2_buf_1
xblow low_b low_s vdd 0 sg13g2_buf_1
xbhigh high_b high_s vdd 0 sg13g2_buf_1

.model to_logic adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=50p t_fall=50p
ain [rst_b low_b high_b] [rst_d low_d high_d] to_logic
adout [dout15_b dout14_b dout13_b dout12_b dout11_b dout10_b dout9_b dout8_b dout7_b dout6_b dout5_b dout4_b dout3_b dout2_b dout1_b dout0_b]
+ [dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d] to_logic

* sequencer and requester. After each read the requester puts out the expected even
* and odd bits and then a strobe, and raises DONE once all 512 bits have been checked.
* The 100 ps output delay stands for the sequencer flops' clock to output. At 50 ps
* d_cosim cut the time step at each request edge, and ngspice then backed up behind the
* model (a desync, 39 in a run at tt); at 20 ps the trapezoidal run at ss stopped on a time
* step too small in the KEEP buffer.
.model control d_cosim simulation="$ROOT/build/bench/rumzo_macro_cosim.so" delay=100p
actl [clk_d rst_d low_d low_d low_d low_d low_d high_d low_d low_d low_d
+ dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d]
+ [ready_d acc_d wl_en_d rl_en_d bl_float_d wr_en_d sa_en_d keep_d
+ addr3_d addr2_d addr1_d addr0_d dodd_d deven_d err9_d err8_d err7_d err6_d err5_d err4_d err3_d err2_d err1_d err0_d done_d
+ expect_odd_d expect_even_d strobe_d] control
aseq [ready_d acc_d wl_en_d rl_en_d bl_float_d wr_en_d sa_en_d keep_d]
+ [ready_a acc wl_en rl_en bl_float wr_en sa_en keep_a] to_analog
apins [addr3_d addr2_d addr1_d addr0_d dodd_d deven_d]
+ [addr3_a addr2_a addr1_a addr0_a dodd_a deven_a] to_analog
acount [err9_d err8_d err7_d err6_d err5_d err4_d err3_d err2_d err1_d err0_d done_d]
+ [err9 err8 err7 err6 err5 err4 err3 err2 err1 err0 done] to_analog
acheck [expect_odd_d expect_even_d strobe_d] [expect_odd expect_even strobe] to_analog
xbready ready ready_a vdd 0 sg13g2_buf_4
xbkeep keep keep_a vdd 0 sg13g2_buf_4
xbaddr0 addr0 addr0_a vdd 0 sg13g2_buf_1
xbaddr1 addr1 addr1_a vdd 0 sg13g2_buf_1
xbaddr2 addr2 addr2_a vdd 0 sg13g2_buf_1
xbaddr3 addr3 addr3_a vdd 0 sg13g2_buf_1

* DIN: one kit buffer a bit, from the even or odd line of the checkerboard
xbdin0 din0 deven_a vdd 0 sg13g2_buf_1
xbdin1 din1 dodd_a vdd 0 sg13g2_buf_1
xbdin2 din2 deven_a vdd 0 sg13g2_buf_1
xbdin3 din3 dodd_a vdd 0 sg13g2_buf_1
xbdin4 din4 deven_a vdd 0 sg13g2_buf_1
xbdin5 din5 dodd_a vdd 0 sg13g2_buf_1
xbdin6 din6 deven_a vdd 0 sg13g2_buf_1
xbdin7 din7 dodd_a vdd 0 sg13g2_buf_1
xbdin8 din8 deven_a vdd 0 sg13g2_buf_1
xbdin9 din9 dodd_a vdd 0 sg13g2_buf_1
xbdin10 din10 deven_a vdd 0 sg13g2_buf_1
xbdin11 din11 dodd_a vdd 0 sg13g2_buf_1
xbdin12 din12 deven_a vdd 0 sg13g2_buf_1
xbdin13 din13 dodd_a vdd 0 sg13g2_buf_1
xbdin14 din14 deven_a vdd 0 sg13g2_buf_1
xbdin15 din15 dodd_a vdd 0 sg13g2_buf_1

* DOUT loaded by a kit cell input each
xbdout0 dout0_b dout0 vdd 0 sg13g2_buf_1
xbdout1 dout1_b dout1 vdd 0 sg13g2_buf_1
xbdout2 dout2_b dout2 vdd 0 sg13g2_buf_1
xbdout3 dout3_b dout3 vdd 0 sg13g2_buf_1
xbdout4 dout4_b dout4 vdd 0 sg13g2_buf_1
xbdout5 dout5_b dout5 vdd 0 sg13g2_buf_1
xbdout6 dout6_b dout6 vdd 0 sg13g2_buf_1
xbdout7 dout7_b dout7 vdd 0 sg13g2_buf_1
xbdout8 dout8_b dout8 vdd 0 sg13g2_buf_1
xbdout9 dout9_b dout9 vdd 0 sg13g2_buf_1
xbdout10 dout10_b dout10 vdd 0 sg13g2_buf_1
xbdout11 dout11_b dout11 vdd 0 sg13g2_buf_1
xbdout12 dout12_b dout12 vdd 0 sg13g2_buf_1
xbdout13 dout13_b dout13 vdd 0 sg13g2_buf_1
xbdout14 dout14_b dout14 vdd 0 sg13g2_buf_1
xbdout15 dout15_b dout15 vdd 0 sg13g2_buf_1

* trim at the default code 10
xbtrim0 trim0 low_s vdd 0 sg13g2_buf_1
xbtrim1 trim1 high_s vdd 0 sg13g2_buf_1

xmacro addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 acc wl_en rl_en bl_float wr_en sa_en keep trim0 trim1 vidle vref vdd 0 rumzo

.control
save v(vdd) v(ready) v(keep) v(vidle) v(done) v(err0) v(err1) v(err2) v(err3) v(err4) v(err5) v(err6) v(err7) v(err8) v(err9)
save v(strobe) v(expect_even) v(expect_odd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
save v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
* DONE and the counts ramp together; stop near the top of the ramp
stop when v(done) > 1

* Gear integration. The bench's kit buffers, fed by the bridges and driving almost no load,
* kept ringing under trapezoidal steps, and runs stopped on a time step too small at their
* inner nodes; a 0.1 mV Newton tolerance is kept.
option method=gear vntol=1e-4 abstol=1e-10
tran 0.2n 800n
let last = length(v(done)) - 1
let half = 0.5*v(vdd)[last]

* the requester's own count, which can go wrong when d_cosim loses step with ngspice
let errors = 0
let errors = errors + 1*(v(err0)[last] gt half)
let errors = errors + 2*(v(err1)[last] gt half)
let errors = errors + 4*(v(err2)[last] gt half)
let errors = errors + 8*(v(err3)[last] gt half)
let errors = errors + 16*(v(err4)[last] gt half)
let errors = errors + 32*(v(err5)[last] gt half)
let errors = errors + 64*(v(err6)[last] gt half)
let errors = errors + 128*(v(err7)[last] gt half)
let errors = errors + 256*(v(err8)[last] gt half)
let errors = errors + 512*(v(err9)[last] gt half)
* DONE low means some bits were never checked, which counts as 512 errors
let model_bit_errors = errors + 512*(v(done)[last] lt half)

meas tran vidle_rest find v(vidle) at=4n
meas tran vidle_low min v(vidle) from=4n
let idle_sag_mv = 1000*(vidle_rest - vidle_low)
let vidle_low_mv = 1000*vidle_low
let end_ns = 1e9*time[last]
print model_bit_errors idle_sag_mv vidle_low_mv end_ns

* DOUT against the expected bits at each of the 32 strobes
let strobes_expected = 32
foreach bit 0 2 4 6 8 10 12 14
  let exp$bit = v(expect_even)
end
foreach bit 1 3 5 7 9 11 13 15
  let exp$bit = v(expect_odd)
end
source $ROOT/benches/bit_count.ctl
.endc
