* Rumzo read cycle: words 0 and 15 of a stored checkerboard written inverted, read, written back and read on the kit-cell sequencer
.include ip/rumzo.sp
.include ip/column.sp
.include "$ROOT/build/seq/sequencer_cells.sp"
.include "$ROOT/build/read/checkerboard_ic.sp"

* phase codes T_DIS, T_CUT, T_WL, T_SNS
.param t_dis=0 t_cut=0 t_wl=2 t_sns=0
.param b_dis1={floor(t_dis/2)} b_dis0={t_dis-2*floor(t_dis/2)} b_cut1={floor(t_cut/2)} b_cut0={t_cut-2*floor(t_cut/2)}
.param b_wl2={floor(t_wl/4)} b_wl1={floor(t_wl/2)-2*floor(t_wl/4)} b_wl0={t_wl-2*floor(t_wl/2)}
.param b_sns1={floor(t_sns/2)} b_sns0={t_sns-2*floor(t_sns/2)}

* The sequencer's supply ramps up after the operating point, because ngspice finds none
* for its flops and clock gate latch. RST_N is held low until 2.75 ns, so they come up reset.
vdd vdd 0 {vdd}
vseq vdd_seq 0 pwl(0 0 0.5n {vdd})

* clock, reset and static pins through kit buffers; rising CLK edges fall near whole ns
vclk clk_s 0 pulse(0 {vdd} 0.95n 50p 50p 450p 1n)
vrst rst_s 0 pwl(0 0 2.7n 0 2.75n {vdd})
vlow low_s 0 0
vhigh high_s 0 {vdd}
xbclk clk clk_s vdd 0 sg13g2_buf_4
xbrst rst_n rst_s vdd 0 sg13g2_buf_1
xblow low low_s vdd 0 sg13g2_buf_1
xbhigh high high_s vdd 0 sg13g2_buf_1

vdis0 dis0_s 0 {b_dis0*vdd}
vdis1 dis1_s 0 {b_dis1*vdd}
vcut0 cut0_s 0 {b_cut0*vdd}
vcut1 cut1_s 0 {b_cut1*vdd}
vwl0 wl0_s 0 {b_wl0*vdd}
vwl1 wl1_s 0 {b_wl1*vdd}
vwl2 wl2_s 0 {b_wl2*vdd}
vsns0 sns0_s 0 {b_sns0*vdd}
vsns1 sns1_s 0 {b_sns1*vdd}
xbdis0 t_dis0 dis0_s vdd 0 sg13g2_buf_1
xbdis1 t_dis1 dis1_s vdd 0 sg13g2_buf_1
xbcut0 t_cut0 cut0_s vdd 0 sg13g2_buf_1
xbcut1 t_cut1 cut1_s vdd 0 sg13g2_buf_1
xbwl0 t_wl0 wl0_s vdd 0 sg13g2_buf_1
xbwl1 t_wl1 wl1_s vdd 0 sg13g2_buf_1
xbwl2 t_wl2 wl2_s vdd 0 sg13g2_buf_1
xbsns0 t_sns0 sns0_s vdd 0 sg13g2_buf_1
xbsns1 t_sns1 sns1_s vdd 0 sg13g2_buf_1

.model to_logic adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=50p t_fall=50p
ain [clk rst_n ready_b] [clk_d rst_d ready_d] to_logic
adout [dout15_b dout14_b dout13_b dout12_b dout11_b dout10_b dout9_b dout8_b dout7_b dout6_b dout5_b dout4_b dout3_b dout2_b dout1_b dout0_b]
+ [dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d] to_logic

* Requester. It launches each access on the first rising edge at which it sees READY and
* puts out the expected word and a strobe, and the deck counts the wrong bits from the DOUT
* levels; its own count is printed beside that one. DIN and the expected word are
* checkerboards, carried as their odd and even bits.
.model requester d_cosim simulation="$ROOT/build/read/rumzo_read_cosim.so" delay=20p
areq [clk_d rst_d ready_d
+ dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d]
+ [req_d we_d addr3_d addr2_d addr1_d addr0_d din_odd_d din_even_d expected_odd_d expected_even_d
+ strobe_d err6_d err5_d err4_d err3_d err2_d err1_d err0_d done_d] requester
apins [req_d we_d addr3_d addr2_d addr1_d addr0_d din_odd_d din_even_d]
+ [req_a we_a addr3_a addr2_a addr1_a addr0_a din_odd_a din_even_a] to_analog
aexpected [expected_odd_d expected_even_d] [expected_odd expected_even] to_analog
acount [strobe_d err6_d err5_d err4_d err3_d err2_d err1_d err0_d done_d] [strobe err6 err5 err4 err3 err2 err1 err0 done] to_analog
xbreq req req_a vdd 0 sg13g2_buf_1
xbwe we we_a vdd 0 sg13g2_buf_1
xbaddr0 addr0 addr0_a vdd 0 sg13g2_buf_1
xbaddr1 addr1 addr1_a vdd 0 sg13g2_buf_1
xbaddr2 addr2 addr2_a vdd 0 sg13g2_buf_1
xbaddr3 addr3 addr3_a vdd 0 sg13g2_buf_1
xbdin0 din0 din_even_a vdd 0 sg13g2_buf_1
xbdin1 din1 din_odd_a vdd 0 sg13g2_buf_1
xbdin2 din2 din_even_a vdd 0 sg13g2_buf_1
xbdin3 din3 din_odd_a vdd 0 sg13g2_buf_1
xbdin4 din4 din_even_a vdd 0 sg13g2_buf_1
xbdin5 din5 din_odd_a vdd 0 sg13g2_buf_1
xbdin6 din6 din_even_a vdd 0 sg13g2_buf_1
xbdin7 din7 din_odd_a vdd 0 sg13g2_buf_1
xbdin8 din8 din_even_a vdd 0 sg13g2_buf_1
xbdin9 din9 din_odd_a vdd 0 sg13g2_buf_1
xbdin10 din10 din_even_a vdd 0 sg13g2_buf_1
xbdin11 din11 din_odd_a vdd 0 sg13g2_buf_1
xbdin12 din12 din_even_a vdd 0 sg13g2_buf_1
xbdin13 din13 din_odd_a vdd 0 sg13g2_buf_1
xbdin14 din14 din_even_a vdd 0 sg13g2_buf_1
xbdin15 din15 din_odd_a vdd 0 sg13g2_buf_1

* sequencer on kit cells, its outputs straight into the macro
xseq clk rst_n req we t_dis0 t_dis1 t_cut0 t_cut1 t_wl0 t_wl1 t_wl2 t_sns0 t_sns1
+ ready acc wl_en rl_en bl_float wr_en sa_en keep vdd_seq 0 rumzo_sequencer_cells
xbready ready_b ready vdd 0 sg13g2_buf_1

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

xmacro addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ acc wl_en rl_en bl_float wr_en sa_en keep trim0 trim1 vidle vref vdd 0 rumzo

.option xtrtol=7

.control
set num_threads=1
save v(vdd) v(clk) v(req) v(ready) v(wl_en) v(sa_en) v(xmacro.sa_en_i) v(strobe) v(done)
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
save v(expected_odd) v(expected_even)
save v(err0) v(err1) v(err2) v(err3) v(err4) v(err5) v(err6)
stop when v(done) > 0.6
* Integration as in the macro deck. The four accesses end near 45 ns at tt. A sequencer that
* holds its phases far too long is still waiting at 90 ns, and the strobes it left out count
* as sixteen wrong bits each.
option method=trap vntol=1e-4 abstol=1e-10
tran 50p 90n 0 200p

let last = length(time) - 1
let half = 0.5*v(vdd)[last]
let strobes_expected = 2
foreach bit 0 2 4 6 8 10 12 14
  let exp$bit = v(expected_even)
end
foreach bit 1 3 5 7 9 11 13 15
  let exp$bit = v(expected_odd)
end
let bit_errors = -1
source $ROOT/benches/bit_count.ctl

let requester_errors = 0
let requester_errors = requester_errors + 1*(v(err0)[last] gt half)
let requester_errors = requester_errors + 2*(v(err1)[last] gt half)
let requester_errors = requester_errors + 4*(v(err2)[last] gt half)
let requester_errors = requester_errors + 8*(v(err3)[last] gt half)
let requester_errors = requester_errors + 16*(v(err4)[last] gt half)
let requester_errors = requester_errors + 32*(v(err5)[last] gt half)
let requester_errors = requester_errors + 64*(v(err6)[last] gt half)
let finished = v(done)[last] gt half
print requester_errors finished

* The timed read is the fourth access, of word 15 after word 0, taken on the first rising CLK
* edge after the fourth REQ rise. Its DOUT edges are those before any later request.
let points = length(time)
let req_high = v(req) gt half
let requests = floor(mean(req_high[1,points-1] and not(req_high[0,points-2]))*(points-1) + 0.5)
let edge = 0
let window_end = time[last]
if requests ge 4
  meas tran req_rise when v(req)=$&half rise=4
  meas tran edge when v(clk)=$&half rise=1 td=$&req_rise
end
if requests ge 5
  meas tran window_end when v(req)=$&half rise=5
end

* SA_EN and the WL phase of the timed read, counted after its clock edge
let after = time gt edge
let sa_en_high = v(sa_en) gt half
let firings = floor(mean(after[1,points-1] and sa_en_high[1,points-1] and not(sa_en_high[0,points-2]))*(points-1) + 0.5)
let sa_en_rise = 0
let fire_rise = 0
if firings ge 1
  meas tran sa_en_rise when v(sa_en)=$&half rise=1 td=$&edge
  meas tran fire_rise when v(xmacro.sa_en_i)=$&half rise=1 td=$&sa_en_rise
end
let sa_en_ns = 1e9*(sa_en_rise - edge)
let fire_ns = 1e9*(fire_rise - edge)

let wl_en_high = v(wl_en) gt half
let word_lines = floor(mean(after[1,points-1] and wl_en_high[1,points-1] and not(wl_en_high[0,points-2]))*(points-1) + 0.5)
let word_line_ns = 0
if word_lines ge 1
  meas tran wl_en_rise when v(wl_en)=$&half rise=1 td=$&edge
  meas tran wl_en_fall when v(wl_en)=$&half fall=1 td=$&wl_en_rise
  let word_line_ns = 1e9*(wl_en_fall - wl_en_rise)
end
print word_line_ns

* Last DOUT edge of each bit in the timed read. A bit without one keeps the earliest time at
* zero, so the read cycle is withheld.
let window = (time gt edge) and (time lt window_end)
let latched = 0
let earliest = window_end
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let dout_high = v(dout$bit) gt half
  let changes = floor(mean(window[1,points-1] and (dout_high[1,points-1] ne dout_high[0,points-2]))*(points-1) + 0.5)
  let settle = 0
  if changes ge 1
    meas tran settle when v(dout$bit)=$&half cross=$&changes td=$&edge
  end
  let latched = max(latched, settle)
  let earliest = min(earliest, settle)
end
let cycle_ns = 1e9*(latched - edge)

if (requests ge 4) and (firings ge 1)
  print sa_en_ns fire_ns
end

* a read with wrong bits leaves DOUT still, and its last crossing then says nothing of the cycle
let valid = (bit_errors eq 0) and (requests ge 4) and (earliest gt edge)
if valid
  print cycle_ns
else
  echo "cycle_ns withheld: wrong bits, a missing request or a DOUT bit without an edge after the clock edge"
end
.endc
