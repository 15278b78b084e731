* std cell smoke
vdd vdd 0 {vdd}
vin a 0 pulse(0 {vdd} 1n 50p 50p 2n 4n)
x1 y a vdd 0 sg13g2_inv_1
.tran 10p 8n
.control
run
meas tran tdel trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
.endc
