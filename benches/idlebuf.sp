* Idle buffer on its VIDLE decoupling
* In standby several nodes sit between two off devices. At -20 C their
* leakage is too small for the operating point to converge, so every node
* gets 1e14 ohm to ground (microvolts of error on the taps).
.option rshunt=1e14

vdd vdd 0 {vdd}
vdb vdb 0 {vdd}

* KEEP from a kit cell. The dc value holds KEEP high for op and ac, while
* the transient starts from the waveform's low level at time zero.
vk k 0 dc {vdd} pwl(0 0 20n 0 20.1n {vdd} 400n {vdd} 400.1n 0)
xk keep k vdd 0 sg13g2_buf_1

* tap source like the ladder's default tap, 0.155 VDD through about 3 Mohm
xrt vdd sel 0 rhigh w=0.5u l=6002u b=0
xrb sel 0 0 rhigh w=0.5u l=1100.9u b=0

* Middlebrook voltage injection at the feedback input. It is a gate, so
* its impedance is far above VIDLE's and voltage injection alone is exact.
xdut keep sel fb vidle vdb 0 idle_buffer
vprobe fb vidle dc 0 ac 1

* Word-line return: 390 fF of word line (72 fC at the default level) is
* grounded, then switched back to VIDLE by the idle NMOS, break before make.
vg gs 0 pwl(0 {vdd} 120n {vdd} 120.05n 0 200.10n 0 200.15n {vdd} 
+ 203.90n {vdd} 203.95n 0 207.10n 0 207.15n {vdd} 210.90n {vdd} 
+ 210.95n 0 214.10n 0 214.15n {vdd} 217.90n {vdd} 217.95n 0 221.10n 0 
+ 221.15n {vdd} 224.90n {vdd} 224.95n 0 228.10n 0 228.15n {vdd} 
+ 231.90n {vdd} 231.95n 0 235.10n 0 235.15n {vdd} 238.90n {vdd} 
+ 238.95n 0 242.10n 0 242.15n {vdd} 245.90n {vdd} 245.95n 0 249.10n 0 
+ 249.15n {vdd} 252.90n {vdd} 252.95n 0)
vi is 0 pwl(0 0 120.15n 0 120.2n {vdd} 200n {vdd} 200.05n 0 204.00n 0 
+ 204.05n {vdd} 207n {vdd} 207.05n 0 211.00n 0 211.05n {vdd} 214n {vdd} 
+ 214.05n 0 218.00n 0 218.05n {vdd} 221n {vdd} 221.05n 0 225.00n 0 
+ 225.05n {vdd} 228n {vdd} 228.05n 0 232.00n 0 232.05n {vdd} 235n {vdd} 
+ 235.05n 0 239.00n 0 239.05n {vdd} 242n {vdd} 242.05n 0 246.00n 0 
+ 246.05n {vdd} 249n {vdd} 249.05n 0 253.00n 0 253.05n {vdd})
xg gg gs vdd 0 sg13g2_buf_1
xi ii is vdd 0 sg13g2_buf_1
xng wl gg 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xni wl ii vidle 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcw wl 0 cap_cmim w=16u l=16u

* heavy load from 300 ns, an NMOS drawing over 20 uA
vh hs 0 pwl(0 0 300n 0 300.1n {vdd})
xh hg hs vdd 0 sg13g2_buf_1
vam vidle am 0
xnh am hg 0 0 sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.control
set num_threads=1
save v(vidle) v(fb) v(keep) v(xdut.keepd) v(vdd) i(vdb) i(vam)
tran 50p 420n
meas tran vrest find v(vidle) at=19n
meas tran ioff avg i(vdb) from=5n to=19n
let standby_na = -ioff*1e9
let keep_on = v(keep) gt v(vdd)/2
let stage_on = v(xdut.keepd) gt v(vdd)/2
let enable_ns = (vecmin(stage_on*time + (1 - stage_on)) - vecmin(keep_on*time + (1 - keep_on)))*1e9
meas tran vhigh max v(vidle) from=20n to=119n
meas tran vlow min v(vidle) from=20n to=119n
let startup_error_mv = 1000*max(vhigh - vrest, vrest - vlow)
meas tran iq avg i(vdb) from=90n to=119n
let quiescent_ua = -iq*1e6

meas tran vpre find v(vidle) at=119.9n
meas tran vret min v(vidle) from=120n to=195n
let return_sag_mv = (vpre - vret)*1000
let late = (time gt 120n) * (time lt 195n) * (abs(v(vidle) - vpre) gt 5m)
let tlast = vecmax(late * time)
let settle_ns = 0
if tlast gt 120n
  let settle_ns = (tlast - 120.1n)*1e9
end

meas tran vburst min v(vidle) from=200n to=290n
let burst_sag_mv = (vrest - vburst)*1000
meas tran iload avg i(vam) from=380n to=400n
meas tran vload find v(vidle) at=400n
let source_ua = iload*1e6
let source_sag_mv = (vrest - vload)*1000
print standby_na enable_ns startup_error_mv quiescent_ua return_sag_mv settle_ns burst_sag_mv source_ua source_sag_mv

ac dec 20 1k 1g
let loop = -v(vidle)/v(fb)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=unity_hz
meas ac dc_gain_db find loop_db at=1k
let phase_margin_deg = 180 + phase_deg
let unity_mhz = unity_hz/1e6
print phase_margin_deg unity_mhz dc_gain_db
.endc
.end
