* Sequencer through d_cosim: one read and one write at the default codes
vdd vdd 0 {vdd}

* Sources through kit buffers, 50 ps edges, inputs move 0.2 ns after CLK
vclk clk_s 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
vrst rst_s 0 pwl(0 0 2.7n 0 2.75n {vdd})
vreq req_s 0 pwl(0 0 4.7n 0 4.75n {vdd} 5.7n {vdd} 5.75n 0 21.7n 0 21.75n {vdd} 22.7n {vdd} 22.75n 0)
vwe we_s 0 pwl(0 0 21.7n 0 21.75n {vdd} 28.7n {vdd} 28.75n 0)
vlow low_s 0 0
vhigh high_s 0 {vdd}
xbclk clk_b clk_s vdd 0 sg13g2_buf_1
xbrst rst_b rst_s vdd 0 sg13g2_buf_1
xbreq req_b req_s vdd 0 sg13g2_buf_1
xbwe we_b we_s vdd 0 sg13g2_buf_1
xblow low_b low_s vdd 0 sg13g2_buf_1
xbhigh high_b high_s vdd 0 sg13g2_buf_1

* Input bridges: CLK RST_N REQ WE, then T_DIS T_CUT T_WL T_SNS at 00 00 010 00
.model to_logic adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p
aclk [clk_b rst_b req_b we_b] [clk_d rst_d req_d we_d] to_logic
alow [low_b] [low_d] to_logic
ahigh [high_b] [high_d] to_logic

* Sequencer, bit order as in the cosim top (first node is the top bit)
.model sequencer d_cosim simulation="$ROOT/build/seq/rumzo_sequencer_cosim.so" delay=50p
aseq [clk_d rst_d req_d we_d low_d low_d low_d low_d low_d high_d low_d low_d low_d]
+ [ready_d acc_d wl_en_d rl_en_d bl_float_d wr_en_d sa_en_d keep_d] sequencer

* Output bridges into kit buffers, each loaded by a MIM capacitor of about 5 fF
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f
+ t_rise=50p t_fall=50p
aout [ready_d acc_d wl_en_d rl_en_d bl_float_d wr_en_d sa_en_d keep_d]
+ [ready_a acc_a wl_en_a rl_en_a bl_float_a wr_en_a sa_en_a keep_a] to_analog
xoready ready ready_a vdd 0 sg13g2_buf_4
xoacc acc acc_a vdd 0 sg13g2_buf_4
xowl wl_en wl_en_a vdd 0 sg13g2_buf_4
xorl rl_en rl_en_a vdd 0 sg13g2_buf_4
xobl bl_float bl_float_a vdd 0 sg13g2_buf_4
xowr wr_en wr_en_a vdd 0 sg13g2_buf_4
xosa sa_en sa_en_a vdd 0 sg13g2_buf_4
xokeep keep keep_a vdd 0 sg13g2_buf_4
xcready ready 0 cap_cmim w=1.8u l=1.8u
xcacc acc 0 cap_cmim w=1.8u l=1.8u
xcwl wl_en 0 cap_cmim w=1.8u l=1.8u
xcrl rl_en 0 cap_cmim w=1.8u l=1.8u
xcbl bl_float 0 cap_cmim w=1.8u l=1.8u
xcwr wr_en 0 cap_cmim w=1.8u l=1.8u
xcsa sa_en 0 cap_cmim w=1.8u l=1.8u
xckeep keep 0 cap_cmim w=1.8u l=1.8u

.tran 5p 37n

.control
set num_threads=1
run
let half = 0.5*v(vdd)[0]

* Read taken at the CLK edge of 5.5 ns, write at 22.5 ns, reset released at 2.7 ns
meas tran read_ready_fall when v(ready)=$&half fall=1 td=3n
meas tran read_keep_rise when v(keep)=$&half rise=1 td=3n
meas tran read_rl_en_rise when v(rl_en)=$&half rise=1 td=3n
meas tran read_acc_rise when v(acc)=$&half rise=1 td=3n
meas tran read_bl_float_rise when v(bl_float)=$&half rise=1 td=3n
meas tran read_wl_en_rise when v(wl_en)=$&half rise=1 td=3n
meas tran read_wl_en_fall when v(wl_en)=$&half fall=1 td=3n
meas tran read_rl_en_fall when v(rl_en)=$&half fall=1 td=3n
meas tran read_sa_en_rise when v(sa_en)=$&half rise=1 td=3n
meas tran read_sa_en_fall when v(sa_en)=$&half fall=1 td=3n
meas tran read_acc_fall when v(acc)=$&half fall=1 td=3n
meas tran read_bl_float_fall when v(bl_float)=$&half fall=1 td=3n
meas tran read_ready_rise when v(ready)=$&half rise=1 td=3n
meas tran read_keep_fall when v(keep)=$&half fall=1 td=3n
meas tran write_ready_fall when v(ready)=$&half fall=1 td=20n
meas tran write_keep_rise when v(keep)=$&half rise=1 td=20n
meas tran write_rl_en_rise when v(rl_en)=$&half rise=1 td=20n
meas tran write_acc_rise when v(acc)=$&half rise=1 td=20n
meas tran write_wl_en_rise when v(wl_en)=$&half rise=1 td=20n
meas tran write_wr_en_rise when v(wr_en)=$&half rise=1 td=20n
meas tran write_rl_en_fall when v(rl_en)=$&half fall=1 td=20n
meas tran write_wl_en_fall when v(wl_en)=$&half fall=1 td=20n
meas tran write_acc_fall when v(acc)=$&half fall=1 td=20n
meas tran write_wr_en_fall when v(wr_en)=$&half fall=1 td=20n
meas tran write_ready_rise when v(ready)=$&half rise=1 td=20n
meas tran write_keep_fall when v(keep)=$&half fall=1 td=20n

* Edge times in ns
foreach edge read_ready_fall read_keep_rise read_rl_en_rise read_acc_rise read_bl_float_rise read_wl_en_rise read_wl_en_fall read_rl_en_fall read_sa_en_rise read_sa_en_fall read_acc_fall read_bl_float_fall read_ready_rise read_keep_fall write_ready_fall write_keep_rise write_rl_en_rise write_acc_rise write_wl_en_rise write_wr_en_rise write_rl_en_fall write_wl_en_fall write_acc_fall write_wr_en_fall write_ready_rise write_keep_fall
  let ns = $edge * 1e9
  echo $edge[0]_ns = $&ns
end

* SA_EN and WR_EN must not move in the other access
meas tran sa_en_peak_write max v(sa_en) from=22n to=37n
meas tran wr_en_peak_read max v(wr_en) from=0 to=20n
let stray = (sa_en_peak_write gt half) + (wr_en_peak_read gt half)
echo stray_edges = $&stray
.endc
.end
