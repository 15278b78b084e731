* Synthesised sequencer on kit cells: supply energy of one read at the default codes
.include "$ROOT/build/seq/sequencer_cells.sp"

* The supplies ramp up from zero and the transient starts without an
* operating point, because the flops and the clock gate latch have none
* that ngspice finds; RST_N is held low until 2.7 ns.
vdd vdd 0 pwl(0 0 0.5n {vdd})
vseq vdd_seq 0 pwl(0 0 0.5n {vdd})

* Sources through kit buffers, 50 ps edges, inputs move 0.2 ns after CLK
vclk clk_s 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
vrst rst_s 0 pwl(0 0 2.7n 0 2.75n {vdd})
vreq req_s 0 pwl(0 0 4.7n 0 4.75n {vdd} 5.7n {vdd} 5.75n 0)
vlow low_s 0 0
vhigh high_s 0 {vdd}
xbclk clk clk_s vdd 0 sg13g2_buf_1
xbrst rst_n rst_s vdd 0 sg13g2_buf_1
xbreq req req_s vdd 0 sg13g2_buf_1
xblow low low_s vdd 0 sg13g2_buf_1
xbhigh high high_s vdd 0 sg13g2_buf_1

* WE low, T_DIS T_CUT T_WL T_SNS at 00 00 010 00
xseq clk rst_n req low low low low low low high low low low
+ ready acc wl_en rl_en bl_float wr_en sa_en keep vdd_seq 0 rumzo_sequencer_cells

* Each output drives a kit buffer
xoready ready_o ready vdd 0 sg13g2_buf_4
xoacc acc_o acc vdd 0 sg13g2_buf_4
xowl wl_en_o wl_en vdd 0 sg13g2_buf_4
xorl rl_en_o rl_en vdd 0 sg13g2_buf_4
xobl bl_float_o bl_float vdd 0 sg13g2_buf_4
xowr wr_en_o wr_en vdd 0 sg13g2_buf_4
xosa sa_en_o sa_en vdd 0 sg13g2_buf_4
xokeep keep_o keep vdd 0 sg13g2_buf_4

.tran 5p 28n uic

.control
set num_threads=1
save v(ready) v(sa_en) v(keep) v(vdd_seq) i(vseq)
run
meas tran supply find v(vdd_seq) at=5n
let half = 0.5*supply

* The read is taken at the CLK edge of 5.5 ns and KEEP falls six cycles after READY
* READY can glitch on the step into REST, so its last rise is taken
meas tran ready_rise when v(ready)=$&half rise=last
meas tran keep_fall when v(keep)=$&half fall=1 td=6n
meas tran sa_en_rise when v(sa_en)=$&half rise=1 td=3n
meas tran access_charge integ i(vseq) from=5n to=21n
* Idle with CLK still running into the closed clock gate
meas tran rest_current avg i(vseq) from=23n to=28n

let access_pj = -access_charge*supply*1e12
let idle_na = -rest_current*1e9
let read_ns = (sa_en_rise - 5.5e-9)*1e9
let tail_ns = (keep_fall - ready_rise)*1e9
echo access_energy_pj = $&access_pj
echo idle_current_na = $&idle_na
echo clock_to_sa_en_ns = $&read_ns
echo keep_tail_ns = $&tail_ns
.endc
.end
