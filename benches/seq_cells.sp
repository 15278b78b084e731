* Synthesised sequencer on kit cells: phase lengths, glitches and clock to SA_EN
.include "$ROOT/build/seq/sequencer_cells.sp"

* The supplies ramp up from zero and the transient starts without an
* operating point, because the flops and the clock gate latch have none that
* ngspice finds. RST_N is held low until 2.7 ns with CLK running.
vdd vdd 0 pwl(0 0 0.5n {vdd})
vseq vdd_seq 0 pwl(0 0 0.5n {vdd})

* Accesses, each request launched 0.2 ns after a CLK edge as from a flop
*   A read at T codes 0 0 2 0, taken at 5.5 ns
*   B write back to back, taken at 14.5 ns
*   C read at T codes 0 0 7 3, taken at 22.5 ns
*   D write back to back, taken at 45.5 ns
*   E read at T codes 0 0 2 0, taken at 62.5 ns
*   F write, taken at 72.5 ns
* A, B and D launch REQ on the edge that launches READY, so the sequencer
* takes them in READY's first cycle. C, E and F launch it on the first edge
* after READY has risen, as a requester that waits for READY does, and are
* taken in READY's second cycle.
vclk clk_s 0 pulse(0 {vdd} 0.5n 60p 60p 440p 1n)
vrst rst_s 0 pwl(0 0 2.7n 0 2.75n {vdd})
vreq req_s 0 pwl(0 0 4.7n 0 4.76n {vdd} 5.7n {vdd} 5.76n 0 13.7n 0 13.76n {vdd} 14.7n {vdd} 14.76n 0
+ 21.7n 0 21.76n {vdd} 22.7n {vdd} 22.76n 0 44.7n 0 44.76n {vdd} 45.7n {vdd} 45.76n 0
+ 61.7n 0 61.76n {vdd} 62.7n {vdd} 62.76n 0 71.7n 0 71.76n {vdd} 72.7n {vdd} 72.76n 0)
vwe we_s 0 pwl(0 0 13.7n 0 13.76n {vdd} 20.7n {vdd} 20.76n 0 44.7n 0 44.76n {vdd} 60.7n {vdd} 60.76n 0
+ 71.7n 0 71.76n {vdd} 78.7n {vdd} 78.76n 0)
vlong long_s 0 pwl(0 0 20.9n 0 20.95n {vdd} 60.9n {vdd} 60.95n 0)
vlow low_s 0 0
vhigh high_s 0 {vdd}
xbclk clk clk_s vdd 0 sg13g2_buf_4
xbrst rst_n rst_s vdd 0 sg13g2_buf_1
xbreq req req_s vdd 0 sg13g2_buf_2
xbwe we we_s vdd 0 sg13g2_buf_2
xblong long long_s vdd 0 sg13g2_buf_1
xblow low low_s vdd 0 sg13g2_buf_1
xbhigh high high_s vdd 0 sg13g2_buf_1

* T_DIS and T_CUT 00; T_WL 010, 111 for C and D; T_SNS 00, 11 for C and D
xseq clk rst_n req we low low low low long high long long long
+ ready acc wl_en rl_en bl_float wr_en sa_en keep vdd_seq 0 rumzo_sequencer_cells

* Each output drives the macro's input buffer through 3 fF of wire
xoready ready_o ready vdd 0 sg13g2_buf_8
xoacc acc_o acc vdd 0 sg13g2_buf_8
xowl wl_en_o wl_en vdd 0 sg13g2_buf_8
xorl rl_en_o rl_en vdd 0 sg13g2_buf_8
xobl bl_float_o bl_float vdd 0 sg13g2_buf_8
xowr wr_en_o wr_en vdd 0 sg13g2_buf_8
xosa sa_en_o sa_en vdd 0 sg13g2_buf_8
xokeep keep_o keep vdd 0 sg13g2_buf_8
cready ready 0 3f
cacc acc 0 3f
cwl wl_en 0 3f
crl rl_en 0 3f
cbl bl_float 0 3f
cwr wr_en 0 3f
csa sa_en 0 3f
ckeep keep 0 3f

.tran 10p 81n 0 50p uic

.control
set num_threads=1
save v(vdd) v(clk) v(ready) v(acc) v(wl_en) v(rl_en) v(bl_float) v(wr_en) v(sa_en) v(keep)
run
let half = 0.5*v(vdd)[length(v(vdd)) - 1]

* Rising crossings of every output once the supplies have settled, at 1.5 ns
* with RST_N still low. READY rises after reset and after each access, KEEP
* once, and the others once in each access that uses them. Any other rise is
* a pulse between edges.
let points = length(time)
let settled = time gt 1.5e-9
foreach out ready acc wl_en rl_en bl_float wr_en sa_en keep
  let high = (v($out) gt half) and settled
  let rises_$out = floor(mean(high[1,points-1] gt high[0,points-2])*(points-1) + 0.5)
end
let ready_pulses = abs(rises_ready - 7)
let extra_edges = ready_pulses + abs(rises_acc - 6) + abs(rises_wl_en - 6) + abs(rises_rl_en - 6)
let extra_edges = extra_edges + abs(rises_bl_float - 3) + abs(rises_wr_en - 3) + abs(rises_sa_en - 3) + abs(rises_keep - 1)
echo ready_pulses = $&ready_pulses
echo extra_edges = $&extra_edges

* Crossings after 3 ns, where the measures below count from
let after = time gt 3e-9
foreach out ready acc wl_en rl_en sa_en
  let high = v($out) gt half
  let rising = high[1,points-1] and not(high[0,points-2]) and after[0,points-2]
  let falling = high[0,points-2] and not(high[1,points-1]) and after[0,points-2]
  let up_$out = floor(mean(rising)*(points-1) + 0.5)
  let down_$out = floor(mean(falling)*(points-1) + 0.5)
end

* Edges of the six accesses. An edge that is not there is not measured and
* leaves its time at zero, so every phase that it bounds comes out wrong.
let index = 0
foreach access a b c d e f
  let index = index + 1
  let ready_fall_$access = 0
  let rl_rise_$access = 0
  let wl_rise_$access = 0
  let wl_fall_$access = 0
  if down_ready ge index
    meas tran ready_fall_$access when v(ready)=$&half fall=$&index td=3n
  end
  if up_rl_en ge index
    meas tran rl_rise_$access when v(rl_en)=$&half rise=$&index td=3n
  end
  if up_wl_en ge index
    meas tran wl_rise_$access when v(wl_en)=$&half rise=$&index td=3n
  end
  if down_wl_en ge index
    meas tran wl_fall_$access when v(wl_en)=$&half fall=$&index td=3n
  end
end

* SA_EN of the reads
let index = 0
foreach access a c e
  let index = index + 1
  let sa_rise_$access = 0
  if up_sa_en ge index
    meas tran sa_rise_$access when v(sa_en)=$&half rise=$&index td=3n
  end
end

* RL and ACC falls of the writes, the second, fourth and sixth accesses
let index = 0
foreach access b d f
  let index = index + 2
  let rl_fall_$access = 0
  let acc_fall_$access = 0
  if down_rl_en ge index
    meas tran rl_fall_$access when v(rl_en)=$&half fall=$&index td=3n
  end
  if down_acc ge index
    meas tran acc_fall_$access when v(acc)=$&half fall=$&index td=3n
  end
end
meas tran request_edge when v(clk)=$&half rise=1 td=5.3n

* Phase lengths in whole cycles
let cycles = 1e9
let dis_a = floor((rl_rise_a - ready_fall_a)*cycles + 0.5)
let cut_a = floor((wl_rise_a - rl_rise_a)*cycles + 0.5)
let wl_a = floor((wl_fall_a - wl_rise_a)*cycles + 0.5)
let sns_a = floor((sa_rise_a - wl_fall_a)*cycles + 0.5)
let dis_b = floor((rl_rise_b - ready_fall_b)*cycles + 0.5)
let cut_b = floor((wl_rise_b - rl_rise_b)*cycles + 0.5)
let wl_b = floor((wl_fall_b - wl_rise_b)*cycles + 0.5)
let rl_low_b = floor((wl_fall_b - rl_fall_b)*cycles + 0.5)
let hold_b = floor((acc_fall_b - wl_fall_b)*cycles + 0.5)
let dis_c = floor((rl_rise_c - ready_fall_c)*cycles + 0.5)
let cut_c = floor((wl_rise_c - rl_rise_c)*cycles + 0.5)
let wl_c = floor((wl_fall_c - wl_rise_c)*cycles + 0.5)
let sns_c = floor((sa_rise_c - wl_fall_c)*cycles + 0.5)
let dis_d = floor((rl_rise_d - ready_fall_d)*cycles + 0.5)
let cut_d = floor((wl_rise_d - rl_rise_d)*cycles + 0.5)
let wl_d = floor((wl_fall_d - wl_rise_d)*cycles + 0.5)
let rl_low_d = floor((wl_fall_d - rl_fall_d)*cycles + 0.5)
let hold_d = floor((acc_fall_d - wl_fall_d)*cycles + 0.5)
let dis_e = floor((rl_rise_e - ready_fall_e)*cycles + 0.5)
let cut_e = floor((wl_rise_e - rl_rise_e)*cycles + 0.5)
let wl_e = floor((wl_fall_e - wl_rise_e)*cycles + 0.5)
let sns_e = floor((sa_rise_e - wl_fall_e)*cycles + 0.5)
let dis_f = floor((rl_rise_f - ready_fall_f)*cycles + 0.5)
let cut_f = floor((wl_rise_f - rl_rise_f)*cycles + 0.5)
let wl_f = floor((wl_fall_f - wl_rise_f)*cycles + 0.5)
let rl_low_f = floor((wl_fall_f - rl_fall_f)*cycles + 0.5)
let hold_f = floor((acc_fall_f - wl_fall_f)*cycles + 0.5)

* Against code plus one; the write keeps RL low in its last WL cycle and
* then holds one cycle
let errors_a = (dis_a ne 1) + (cut_a ne 1) + (wl_a ne 3) + (sns_a ne 1)
let errors_b = (dis_b ne 1) + (cut_b ne 1) + (wl_b ne 3) + (rl_low_b ne 1) + (hold_b ne 1)
let errors_c = (dis_c ne 1) + (cut_c ne 1) + (wl_c ne 8) + (sns_c ne 4)
let errors_d = (dis_d ne 1) + (cut_d ne 1) + (wl_d ne 8) + (rl_low_d ne 1) + (hold_d ne 1)
let errors_e = (dis_e ne 1) + (cut_e ne 1) + (wl_e ne 3) + (sns_e ne 1)
let errors_f = (dis_f ne 1) + (cut_f ne 1) + (wl_f ne 3) + (rl_low_f ne 1) + (hold_f ne 1)
let phase_errors = errors_a + errors_b + errors_c + errors_d + errors_e + errors_f
echo dis_a = $&dis_a
echo cut_a = $&cut_a
echo wl_a = $&wl_a
echo sns_a = $&sns_a
echo dis_b = $&dis_b
echo cut_b = $&cut_b
echo wl_b = $&wl_b
echo rl_low_b = $&rl_low_b
echo hold_b = $&hold_b
echo dis_c = $&dis_c
echo cut_c = $&cut_c
echo wl_c = $&wl_c
echo sns_c = $&sns_c
echo dis_d = $&dis_d
echo cut_d = $&cut_d
echo wl_d = $&wl_d
echo rl_low_d = $&rl_low_d
echo hold_d = $&hold_d
echo dis_e = $&dis_e
echo cut_e = $&cut_e
echo wl_e = $&wl_e
echo sns_e = $&sns_e
echo dis_f = $&dis_f
echo cut_f = $&cut_f
echo wl_f = $&wl_f
echo rl_low_f = $&rl_low_f
echo hold_f = $&hold_f
echo phase_errors = $&phase_errors

* Request edge to SA_EN of the first read, and the part after SA_EN's own
* edge six cycles later
if sa_rise_a gt 0
  let clock_to_sa_en = (sa_rise_a - request_edge)*1e9
  let sa_en_after_edge = clock_to_sa_en - 6
  echo clock_to_sa_en_ns = $&clock_to_sa_en
  echo sa_en_after_edge_ns = $&sa_en_after_edge
else
  echo "clock_to_sa_en_ns not measured: the sequencer fired no SA_EN"
end

* READY after the edge that ends read A, which a requester must take on
* the next edge
if up_ready ge 2
  meas tran ready_rise_a when v(ready)=$&half rise=2 td=3n
  let ready_window = ready_rise_a - 1e-9
  meas tran ready_edge when v(clk)=$&half rise=1 td=$&ready_window
  let ready_after_edge = (ready_rise_a - ready_edge)*1e9
  echo ready_after_edge_ns = $&ready_after_edge
else
  echo "ready_after_edge_ns not measured: READY rose once or never"
end
.endc
.end
