* Ladder alone in standby after a 10 us supply ramp: time for VIDLE and VREF to settle
.option rshunt=1e14
vdd vdd 0 pwl(0 0 10u {vdd})
vt1 t1 0 pwl(0 0 10u {vdd})
xt1 trim1 t1 vdd 0 sg13g2_buf_1
xt0 trim0 0 vdd 0 sg13g2_buf_1
xk keep 0 vdd 0 sg13g2_buf_1
xladder trim0 trim1 keep vidle vref vdd 0 ladder
cwl vidle 0 50f

.control
set num_threads=1
save v(vidle) v(vref) v(vdd)
tran 100n 2m 0 1u

* settled: within 1 mV of the level at 2 ms from then on
let last = length(time) - 1
let vidle_end = v(vidle)[last]
let vref_end = v(vref)[last]
let late = abs(v(vidle) - vidle_end) gt 1m
let vidle_settle_us = vecmax(late*time)*1e6
let late = abs(v(vref) - vref_end) gt 1m
let vref_settle_us = vecmax(late*time)*1e6
let vidle_mv = vidle_end*1000
let vref_mv = vref_end*1000
print vidle_settle_us vref_settle_us vidle_mv vref_mv
.endc
