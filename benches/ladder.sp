* Ladder in standby at the default trim code
* In standby several nodes sit between two off devices. At -20 C their
* leakage is too small for the operating point to converge, so every node
* gets 1e14 ohm to ground (microvolts of error on the taps).
.option rshunt=1e14

vdd vdd 0 {vdd}
vdl vdl 0 {vdd}

* controls from kit cells: TRIM = 10, KEEP low
.param code1=1 code0=0
vt1 t1 0 {code1*vdd}
vt0 t0 0 {code0*vdd}
vk k 0 0
xt1 trim1 t1 vdd 0 sg13g2_buf_1
xt0 trim0 t0 vdd 0 sg13g2_buf_1
xk keep k vdd 0 sg13g2_buf_1

xdut trim0 trim1 keep vidle vref vdl 0 ladder

* Loads: word-line idle switches and sense inputs as wire capacitance, and
* the off-state leakage of the word-line drivers, switched in by alter.
cwl vidle 0 50f
csa vref 0 20f
ileak 0 vidle dc 0

.control
set num_threads=1
op
let vidle_op = v(vidle)
set vidle0 = "$&vidle_op"
tran 100p 200n
meas tran iavg avg i(vdl) from=100n to=200n
meas tran vidle_end find v(vidle) at=200n
meas tran vref_end find v(vref) at=200n
let current_na = -iavg*1e9
let vidle_mv = vidle_end*1000
let vref_mv = vref_end*1000
print current_na vidle_mv vref_mv

alter ileak dc = 16n
op
let standby_error_mv = (v(vidle) - $vidle0)*1000
print standby_error_mv
alter ileak dc = 0

* every trim code
alterparam code1=0
reset
op
let vidle_00_mv = v(vidle)*1000
print vidle_00_mv
alterparam code0=1
reset
op
let vidle_01_mv = v(vidle)*1000
print vidle_01_mv
alterparam code1=1
reset
op
let vidle_11_mv = v(vidle)*1000
print vidle_11_mv
.endc
.end
