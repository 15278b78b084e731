* sense amplifier alone: decision time, kickback, gate lift, offset staircase, standby leakage
.param period=2n
.param nstair=40
.param vstart={vdd/6-0.027}
.param tfire={(nstair+3)*period}
.param tend={tfire+1u}

* supplies, the amplifier on its own
vdd vdd 0 {vdd}
vddsa vddsa 0 {vdd}

* reference tap, ladder-like: 21 Mohm of rhigh, 3 pF of cap_cmim
xrtop1 vdd rt1 0 rhigh w=0.5u l=2960u
xrtop2 rt1 vref 0 rhigh w=0.5u l=2960u
xrbot vref 0 0 rhigh w=0.5u l=1184u
xcref vref 0 cap_cmim w=45u l=45u

* bitline: 37.5 fF of cap_cmim, the drawn column's 28 fF of wiring and about 9 fF of junctions
* and gates, set through an NMOS switch that opens before each firing
* Firing 0 sets DOUT low, firing 1 reads a one at its slowest level (400 mV) and
* firing 2 a stored zero (30 mV). Then a 1 mV/ns ramp gives a 2 mV staircase across the reference,
* whose first firing only settles the bitline and is not used.
vbl blsrc 0 pwl(0 0.03 {period-0.1n} 0.03 {period} 0.4 {2*period-0.1n} 0.4 {2*period} 0.03
+ {3*period-0.1n} 0.03 {3*period} {vstart} {tfire} {vstart+(tfire-3*period)*1e6})
* wide enough to settle the bitline within the 0.5 ns that it is closed at ss
xsw blsrc pre bl 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xcbl bl 0 cap_cmim w=5u l=5u

* controls through kit cells
vpre prein 0 pulse({vdd} 0 0.5n 30p 30p 1.5n {period} {nstair+3})
xbpre pre prein vdd 0 sg13g2_buf_1
ven enin 0 pulse(0 {vdd} 0.8n 30p 30p 1n {period} {nstair+3})
xben en enin vdd 0 sg13g2_buf_2

* amplifier, DOUT loaded by a kit cell input
xsa bl vref en dout vddsa 0 sense_amp
xload doutb dout vdd 0 sg13g2_inv_1

.save v(vdd) v(en) v(bl) v(blsrc) v(vref) v(dout) v(xsa.g1) v(xsa.g2) i(vddsa)
.tran 0.1n {tend}

.control
run
* the floating internal nodes settle over hundreds of ns, so leakage is taken 1 us after the last firing
meas tran supply_a avg i(vddsa) from=0.986u to=1.086u
let leak_na = -supply_a*1e9
print leak_na
set wr_singlescale
set wr_vecnames
wrdata sa_wave.txt v(vdd) v(en) v(bl) v(vref) v(dout) v(xsa.g1) v(xsa.g2)
set appendwrite

* offset and switch drop from the staircase, on a 0.1 ns grid
* Firings 4 to 42 are the staircase (nstair = 40). Firing j takes its input 0.9 ns into its
* period, and its decision has settled 0.4 ns into the next.
linearize v(vdd) v(bl) v(blsrc) v(vref) v(dout)
let supply = v(vdd)[0]
let low = -1
let high = 1
let drop = 0
let j = 4
while j lt 43
  let input = v(bl)[20 * j + 9] - v(vref)[20 * j + 9]
  let drop = drop + (v(bl)[20 * j + 9] - v(blsrc)[20 * j + 9]) / 39
  if v(dout)[20 * j + 24] gt supply / 2
    let high = min(high, input)
  else
    let low = max(low, input)
  end
  let j = j + 1
end
let offset = (low + high) / 2
let reference = v(vref)[9]
let above = reference + offset + 0.04
let below = reference + offset - 0.04
let up = above - drop
let down = below - drop
* plain variables outlive the plot, which the next run replaces
set supply = $&supply
set above = $&above
set below = $&below
set up = $&up
set down = $&down

* timed run: clear, then 40 mV above and 40 mV below the offset
* The drop differs with the level, so five timed runs correct the levels of the last. The
* extracted amplifier at ss needs all five, where two left the input 22 mV past its offset.
alter @vpre[pulse] = [ $supply 0 0.5n 30p 30p 1.5n 2n 3 ]
alter @ven[pulse] = [ 0 $supply 0.8n 30p 30p 1n 2n 3 ]
repeat 5
  alter @vbl[pwl] = [ 0 0.03 1.9n 0.03 2n $up 3.9n $up 4n $down ]
  tran 0.1n 6n
  linearize v(bl)
  let up = $up + $above - v(bl)[29]
  let down = $down + $below - v(bl)[49]
  set up = $&up
  set down = $&down
end
alter @vbl[pwl] = [ 0 0.03 1.9n 0.03 2n $up 3.9n $up 4n $down ]
tran 0.1n 6n
wrdata sa_wave.txt v(vdd) v(en) v(bl) v(vref) v(dout) v(xsa.g1) v(xsa.g2)
.endc
.end
