* Rumzo macro: checkerboard and its inverse written and read back on all 16 words
.include ip/rumzo.sp
.include ip/column.sp
vdd vdd 0 {vdd}

* clock, reset and static pins through kit buffers, phase codes 00 00 010 00
vclk clk_s 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
vrst rst_s 0 pwl(0 0 2.7n 0 2.75n {vdd})
vlow low_s 0 0
vhigh high_s 0 {vdd}
xbclk clk_b clk_s vdd 0 sg13g2_buf_1
xbrst rst_b rst_s vdd 0 sg13g2_buf_1
xblow low_b low_s vdd 0 sg13g2_buf_1
xbhigh high_b high_s vdd 0 sg13g2_buf_1

.model to_logic adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=50p t_fall=50p
ain [clk_b rst_b low_b high_b] [clk_d rst_d low_d high_d] to_logic
adout [dout15_b dout14_b dout13_b dout12_b dout11_b dout10_b dout9_b dout8_b dout7_b dout6_b dout5_b dout4_b dout3_b dout2_b dout1_b dout0_b]
+ [dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d] to_logic

* sequencer and requester; the requester counts wrong and checked bits
.model control d_cosim simulation="$ROOT/build/bench/rumzo_macro_cosim.so" delay=20p
actl [clk_d rst_d low_d low_d low_d low_d low_d high_d low_d low_d low_d
+ dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d]
+ [ready_d acc_d wl_en_d rl_en_d bl_float_d wr_en_d sa_en_d keep_d
+ addr3_d addr2_d addr1_d addr0_d din15_d din14_d din13_d din12_d din11_d din10_d din9_d din8_d din7_d din6_d din5_d din4_d din3_d din2_d din1_d din0_d err9_d err8_d err7_d err6_d err5_d err4_d err3_d err2_d err1_d err0_d chk9_d chk8_d chk7_d chk6_d chk5_d chk4_d chk3_d chk2_d chk1_d chk0_d done_d] control
aseq [ready_d acc_d wl_en_d rl_en_d bl_float_d wr_en_d sa_en_d keep_d]
+ [ready_a acc wl_en rl_en bl_float wr_en sa_en keep_a] to_analog
apins [addr3_d addr2_d addr1_d addr0_d din15_d din14_d din13_d din12_d din11_d din10_d din9_d din8_d din7_d din6_d din5_d din4_d din3_d din2_d din1_d din0_d]
+ [addr3_a addr2_a addr1_a addr0_a din15_a din14_a din13_a din12_a din11_a din10_a din9_a din8_a din7_a din6_a din5_a din4_a din3_a din2_a din1_a din0_a] to_analog
acount [err9_d err8_d err7_d err6_d err5_d err4_d err3_d err2_d err1_d err0_d chk9_d chk8_d chk7_d chk6_d chk5_d chk4_d chk3_d chk2_d chk1_d chk0_d done_d]
+ [err9 err8 err7 err6 err5 err4 err3 err2 err1 err0 chk9 chk8 chk7 chk6 chk5 chk4 chk3 chk2 chk1 chk0 done] to_analog
xbready ready ready_a vdd 0 sg13g2_buf_4
xbkeep keep keep_a vdd 0 sg13g2_buf_4
xbaddr0 addr0 addr0_a vdd 0 sg13g2_buf_1
xbaddr1 addr1 addr1_a vdd 0 sg13g2_buf_1
xbaddr2 addr2 addr2_a vdd 0 sg13g2_buf_1
xbaddr3 addr3 addr3_a vdd 0 sg13g2_buf_1
xbdin0 din0 din0_a vdd 0 sg13g2_buf_1
xbdin1 din1 din1_a vdd 0 sg13g2_buf_1
xbdin2 din2 din2_a vdd 0 sg13g2_buf_1
xbdin3 din3 din3_a vdd 0 sg13g2_buf_1
xbdin4 din4 din4_a vdd 0 sg13g2_buf_1
xbdin5 din5 din5_a vdd 0 sg13g2_buf_1
xbdin6 din6 din6_a vdd 0 sg13g2_buf_1
xbdin7 din7 din7_a vdd 0 sg13g2_buf_1
xbdin8 din8 din8_a vdd 0 sg13g2_buf_1
xbdin9 din9 din9_a vdd 0 sg13g2_buf_1
xbdin10 din10 din10_a vdd 0 sg13g2_buf_1
xbdin11 din11 din11_a vdd 0 sg13g2_buf_1
xbdin12 din12 din12_a vdd 0 sg13g2_buf_1
xbdin13 din13 din13_a vdd 0 sg13g2_buf_1
xbdin14 din14 din14_a vdd 0 sg13g2_buf_1
xbdin15 din15 din15_a vdd 0 sg13g2_buf_1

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
save v(vdd) v(ready) v(keep) v(vidle) v(done) v(err0) v(chk0) v(err1) v(chk1) v(err2) v(chk2) v(err3) v(chk3) v(err4) v(chk4) v(err5) v(chk5) v(err6) v(chk6) v(err7) v(chk7) v(err8) v(chk8) v(err9) v(chk9)
stop when v(done) > 0.5
tran 50p 800n
let last = length(v(done)) - 1
let half = 0.5*v(vdd)[last]
let errors = 0
let checked = 0
let errors = errors + 1*(v(err0)[last] gt half)
let checked = checked + 1*(v(chk0)[last] gt half)
let errors = errors + 2*(v(err1)[last] gt half)
let checked = checked + 2*(v(chk1)[last] gt half)
let errors = errors + 4*(v(err2)[last] gt half)
let checked = checked + 4*(v(chk2)[last] gt half)
let errors = errors + 8*(v(err3)[last] gt half)
let checked = checked + 8*(v(chk3)[last] gt half)
let errors = errors + 16*(v(err4)[last] gt half)
let checked = checked + 16*(v(chk4)[last] gt half)
let errors = errors + 32*(v(err5)[last] gt half)
let checked = checked + 32*(v(chk5)[last] gt half)
let errors = errors + 64*(v(err6)[last] gt half)
let checked = checked + 64*(v(chk6)[last] gt half)
let errors = errors + 128*(v(err7)[last] gt half)
let checked = checked + 128*(v(chk7)[last] gt half)
let errors = errors + 256*(v(err8)[last] gt half)
let checked = checked + 256*(v(chk8)[last] gt half)
let errors = errors + 512*(v(err9)[last] gt half)
let checked = checked + 512*(v(chk9)[last] gt half)
* bits never checked count as errors, and so does a run that never finished
let bit_errors = errors + 512 - checked + 512*(v(done)[last] lt half)
meas tran vidle_rest find v(vidle) at=4n
meas tran vidle_low min v(vidle) from=4n
let idle_sag_mv = 1000*(vidle_rest - vidle_low)
let vidle_low_mv = 1000*vidle_low
let end_ns = 1e9*time[last]
print bit_errors checked idle_sag_mv vidle_low_mv end_ns
.endc
