# Design failures

Each note gives what failed, its cause and the fix. Figures are from the schematic unless
said otherwise.

## Cell and word-line drivers

**M2's off-current and the idle level.** A single 0.15/0.13 um load PMOS leaks 2.0 pA at tt,
27 C and 136 pA at sf, 1.08 V, 85 C (leak bench, ST at 150 mV). A stack of two leaks 0.65 pA
and 48 pA. A single 0.5 um long PMOS leaked 0.88 pA and 40 pA, less than the short one, which
is the opposite of what the plan expected of this kit, but the stack is lower still and keeps
the cell short. M2 is therefore the stack. An M1 of 0.15/0.13 um sank only 240 pA at a 0.15 V
idle level at sf, 85 C, a median ratio of 5 against the stack, which mismatch would take below
1. At 0.2 um length M1 leaks about four times more per width at every gate voltage, so the same
ratio comes at a lower idle level and the standby cost of a stored one moves with it. The idle
level is 0.155 of VDD at the default trim code (186 mV at tt, 168 mV at sf). The hold bench
gives a median worst-of-16 ratio of 11 (log 1.05) at sf with 0.125 decade sigma.

**Word-line driver leakage lifted VIDLE in standby.** With sixteen 0.8 um pull-ups to VDD, VIDLE
at ff, 85 C rose from 220 mV to 316 mV in the hold bench, because their off-current flows
through the idle switches into a tap of about 3 Mohm. Fix: the pull-ups and the ground
switches now hang on a shared header and footer (wl_rails) that are off at rest. VIDLE at ff
is now 5.7 mV above the ladder's unloaded level.

**A write of ones lifts the stored zeros of its column (open).** The write driver raises BL
about 250 ps after ACC, while the unselected word-lines float until ACT closes their ground
switches through the four inverters of wl_rails. BL couples them from 0.20 to 0.33 V at ff, and
every stored zero of the column rises by about 90 mV at ff and 71 mV at fs for a moment
(hold_burst bench, nominal devices), plus about 20 mV when the idle switches reconnect before
BL is discharged. The zeros recover within two cycles, so the level after the burst is 0.4 mV
at ff. Not mended yet. The fix to try is to gate the write driver's pull-up with ACT and to
close the idle switches only after BL is discharged.

**Per-row timing logic made the macro slow to simulate.** Each of the 16 word-line drivers had
its own ACC delay chain and break-before-make gates, 20 devices each. They are now shared in
wl_rails, which drives ACT, ACTB and IDLEG to all rows.

## Sequencer

**Timing at the slow library corner.** Choosing the static phase lengths takes two gate levels,
and combining them with the last-cycle flag adds a third. The first cut had 8 levels and
-0.81 ns of slack; the flag now selects the next state and the length logic is its own
module, which gave -0.48 ns. Superseded by the restructure under Wire on the kit-cell netlist.

**Sequencer energy.** A flop with steady D costs about 20 fJ a cycle and the clock gate 14 to
28 fJ, and the logic adds about 250 fJ a cycle, so one isolated read costs 5.9 pJ in the
seq_cells run against the plan's 1.2 pJ line. Still open, and it takes the energy row with it.

**Energy of the whole macro.** The energy bench gives 7.51 pJ per access at tt against the
3 pJ row: 4.57 pJ is the synthesised sequencer, about 0.49 pJ per clock cycle of an access and
0.26 pJ per cycle of the KEEP tail, and 2.94 pJ the rest of the macro. Split by supply over
one isolated read, the flops take 3.0 pJ, the clock gate 1.0 pJ and the logic 2.0 pJ. A trial
that kept the synthesis hierarchy (read_slang had inlined the length logic into the
next-state cones, which then glitched) and replaced the LFSR count by a twisted ring gave
cycle-identical outputs and 5.35 pJ per isolated read, but worsened the slow-corner slack to
-0.54 ns, so it was not adopted. Six flops clocked for 14 cycles cost about 1.7 pJ on their
own, so the 1.2 pJ line needs fewer clocked flop cycles, not only less logic.

**Outputs from flops, and the slow library still out of reach.** Decoding the outputs from a
binary count made READY pulse between edges and, on kit cells at ss, miscounted (design review of
the drawn column, R17). Every output is now a flop, the phases are one-hot and two twisted rings
take turns timing them. The routed sequencer then has -0.356 ns of setup slack at the slow
library (`make seqflow`, flow/seq_flow.tcl) and +0.127 ns at the fast one. The slow library
leaves little room: the gated clock reaches the flops 0.62 ns after CLK (0.32 ns of root tree,
0.30 ns of clock gate), a loaded dfrbpq_2 takes 0.40 ns to Q and 0.17 ns of setup, so an output
arrives 1.03 ns after CLK with no logic at all and a flop-to-flop path has about 0.3 ns, two
simple gates. The worst path, WL_EN through three gates into ring B, needed 0.66 ns. Superseded by
the restructure under Wire on the kit-cell netlist.

**Kit-cell sequencer at ss.** On the Yosys netlist, seq_cells at ss (1.08 V, -20 C) counts the
default read and write right but gives a WL phase of 3 cycles instead of 8 at codes 0, 0, 7, 3
(`signoff sim signoff/rumzo.toml seq_cells --corner ss`). The routed netlist, converted the same
way, instead lengthened SNS to 5 cycles there. Both are the slow-corner timing above, mended by
the restructure under Wire on the kit-cell netlist.

**Sequencer energy with every output from a flop.** The energy bench at tt gives 13.55 pJ per
access, of which the kit-cell sequencer takes 9.77 pJ: 4.15 pJ its flops other than the outputs,
2.37 pJ the four clock gates (which also charge every flop's clock pin), 1.89 pJ the eight output
flops and 1.36 pJ the logic, with 3.29 pJ more for its KEEP tail after a burst
(`signoff sim signoff/rumzo.toml energy --corner tt`). The earlier design, six flops decoded
into the outputs, took 2.35 pJ. 25 flops clocked for the 9.3 cycles of each access cost about
4 pJ on their own, so the 1.2 pJ line cannot be met while each output and each phase has its
own flop and the clock runs through the whole access. Still open.

**REQ racing the gated clock.** The kit-cell sequencer missed requests that the bench launched
0.2 ns after CLK, because the gated clocks reach the flops 0.2 to 0.35 ns after CLK, so the flops
saw REQ already fall (seq_cells at ss; the energy bench at tt took no access at all). The flow
had mended it with hold buffers, the Yosys netlist had not. REQ and WE now reach the flops through
a kit delay cell in the RTL, and the clock gate still takes REQ directly.

**Phase flops clocked only on phase edges.** To cut clocked flop cycles, the phase and output
flops now sit behind a gate that opens on the edge ending a phase, and one twisted ring behind
a second gate times every phase from a load that the phase flops computed one phase ahead. On
the Yosys netlist seq_cells counts every phase right at tt and ff, but at ss the first read
after reset takes 2 DIS cycles and a request in READY's first cycle is lost
(`signoff sim signoff/rumzo.toml seq_cells --corner ss`). The phase gate's enable is IDLE and
REQ, and IDLE comes from a flop behind that same gate, so the path loses the gate's own
insertion delay (about 0.35 ns at cold ss) and has about 0.6 ns for clock-to-Q, one gate and
the latch setup. The timer's ring and STEP paths through ACCEPT are three gates deep. The
routed netlist has -0.27 ns of slack at the slow library on the same paths (`make seqflow`),
+0.14 ns at the fast one and no violations. The likely fix is to decide the entry into READY
a phase ahead, so that the enable comes from a flop that settled a cycle earlier. Superseded by
the restructure under Wire on the kit-cell netlist.

**DUE held through READY's first cycle.** A flag set through the phase before READY kept DUE
high in READY's first cycle, so that the phase gate would open there without waiting on IDLE
(one more flop, 26). The slow-library slack went from -0.27 to -0.18 ns, but seq_cells at ss
then held WL_EN of the very first read for 12 cycles and found no later access, so the change
was taken back (`signoff sim signoff/rumzo.toml seq_cells`, 2026-12-25). This was the third
structure tried at ss after the one-hot phases with three clock gates and the twisted-ring
timers with four, and seq_cells at ss stays open with the slow-library slack.

**The flow removed the hand-placed cells.** The stock flow's buffer removal took out the
buffers behind the clock gates and the delay cells on REQ, WE and RST_N, so the routed netlist
timed a different circuit from the kit-cell netlist. The flow now marks them dont_touch before
floorplan (flow/seq_flow_keep.tcl). Its clock tree also put two buf_4 levels (0.32 ns) in front
of the two clock gates. One buf_16 root halves that.

**WE through the REST arithmetic.** WE entered the load logic at its top, so its two-cycle path
ran through the REST sum and missed by 0.6 ns at the slow library. The loads are now computed
for a read and for a write, and WE selects between them last.

**All-zero phase state.** Verilator starts every flop at zero and fires no reset edge at time
zero, so a design whose reset state had a phase flop set never left reset in the testbench.
The same state follows a split reset release on silicon (design review of the sequencer change,
finding 8). READY's next state is now the NOR of the other phases, so any state with no phase
set returns to READY on the next phase edge.

**Metered supplies stalled KLU.** Putting each group of the kit-cell netlist on its own supply
through a 0 V source made KLU take about 27 Newton iterations a time point instead of 4 (75 s
against 3.6 s for the first 1.6 ns of seq_cells at tt). Sparse 1.3 did not mind. A 10 mOhm
resistor in series with each meter cured it.

**READY at power-up.** With the supplies ramping from zero under `uic`, READY rose for about
0.5 ns before reset took hold, which seq_cells counted as a pulse. Its edge count starts at
1.5 ns, with RST_N still low.

**Floating phase pins in the first cell netlist.** The converter renamed `t_dis[0]` to
`t_dis_0`, so the pins were left open. Bus bits now map to `t_dis0`.

**Wire on the kit-cell netlist.** Once every internal net of the kit-cell netlist carried
1.5 fF of estimated wire and each output 3 fF more, the sequencer miscounted at ss. seq_cells gave
24 phase errors, 5 READY pulses and 24 extra edges at -20 C and 22, 4 and 20 at 85 C, and on the
read bench the timed read's WL phase lasted 4 cycles (read cycle 8.63 ns) at -20 C, while at 85 C
a write's WL phase was held 12 cycles (`signoff sim`, 2026-12-26, before the change). OpenSTA on
that netlist with 1.5 fF a net gave -0.44 ns at the slow library. There a flop's clock-to-Q (0.3
to 0.45 ns) and setup (0.2 ns) leave about 0.35 ns between two flops on one clock, two kit gates,
and less where a gate's enable comes from a flop behind a gate. The worst paths had four to six
gates, and IDLE, which enabled the phase gate, sat behind that gate.

The timer's logic is now written cell by cell through thin wrappers, because Yosys's mapping put
mux2 cells and long chains on the busiest nets, and every path is at most two gates. READY and
IDLE are one state in two flops on the timer gate's own output, so the pin and both gate enables
settle early. The phase group takes no edge in READY but the one that takes a request, so no REQ
reaches its data, and the loads of DIS come straight from the pins there. The WL phase is decoded
from WL_EN and RL_EN, which freed the flop that READY now uses, and STEP follows RST_N so that
both gates stay shut in reset. The structures tried, at the slow library with 1.5 fF a net, went
from -0.60 ns (one-hot loads by a priority chain) through -0.21 ns (timer cell by cell) to
-0.02 ns; the routed sequencer has -0.06 ns there (`make seqflow`). A review of the change found
READY and IDLE first on two clocks, the gates open in reset and the flow's hold repair leaving a
delay cell on REQ (Design review, Q8 to Q10); all three are mended. In scratch runs that replayed
290 cycles of the RTL's own trace (requests in READY's first and second cycles, in the KEEP tail
and with the timer gated off, codes changed in READY), the kit-cell netlist matched the RTL in
every cycle at ss, -20 C and 85 C, and so did the routed netlist with its extracted wire lumped on
each net. With 3 fF on every net it missed phase edges at ss (178 and 90 of 290 cycles wrong), so
the margin is less than twice the wire estimate.

## Ladder and idle buffer

**Ladder current at ff.** Long-channel NMOS in the buffer leaked about 10 nA/um at ff, 85 C with
VDD across them, and the ladder drew 103 nA. Short-channel series switches and a shared source
switch brought it to 91.5 nA.

**Trim decoder leakage.** Kit-cell gates leaked 13 nA at ff. They were replaced by two own
low-leakage inverters and an NMOS tree.

**Second pole of the buffer.** An rhigh gain resistor at the high-impedance node put a pole at
12 MHz through its distributed capacitance. It was removed.

**Buffer start-up.** The output stage came up before its bias had settled and VIDLE dipped
5.5 mV or rose 44 mV. A separate sink bias and a delayed output enable fixed it.

**Standby operating point at ss, -20 C.** The operating point failed silently and the
transient started from an unsettled ladder (TRIM 00 read 15.6 mV instead of 135 mV).
`.option rshunt=1e14` lets it converge, at microvolts of error.

## Sense amplifier

**StrongARM on the floating bitline.** A mirrored StrongARM with its inputs straight on BL
kicked the bitline by 100 to 140 mV, because the tail node jumps from about 0.4 V to 1.2 V
through the input gate capacitance, and decisions flipped. The inputs are now sampled onto
9.4 fF of cap_cmim by minimum NMOS switches that open ahead of the tail, and a shorted twin
cancels the switch's charge on BL. Kickback is 6 to 10 mV at tt and 16.4 mV at ff, which is
still over the 15 mV target there.

**StrongARM stalled at ss, -20 C.** Its three-high stack needs about 1.1 V of thresholds at a
1.08 V supply, and decisions took 620 to 840 ps. The latch is now a two-tail design (an
integrating PMOS-input stage and a separate latch stage with 0.2 and 0.6 um devices), which
decides in 486 ps there. This departs from the StrongARM that the specification names and is
listed as open.

**Cancelling the switch charge with the wrong device.** A PMOS on the gates driven from the
enable overshot BL by -100 mV, and an inverted-gate PMOS doubled the kick, because coupling
onto a floating node follows the other plate. Both were replaced by the shorted NMOS twin.

**Hysteresis along the offset staircase.** Latch loads that depended on the stored state made
decisions alternate. Identical buffers on both latch outputs now sit ahead of the set-reset
latch.

**Offset sigma above 15 mV.** The latch NMOS moved the offset 2.2 mV per mV of its own
threshold shift. Wider hand-over PMOS (0.5 to 2 um) and latch NMOS (1/0.3 to 2/0.6 um) give
8.3 mV of sigma at tt.

**Unsettled first staircase step and a failed operating point in the sense bench.** The first
firing after the read is now a settling firing that is not used, and the BL switch is closed
at t = 0 so that VREF starts at its level.

**An offset staircase that did not straddle VREF.** The first sense bench ramped both bitlines
from 10 mV under VREF in 2 mV steps, but the set switch drops the bitline by about 24 mV as it
opens, so the staircase ran from about -34 to +33 mV at tt. At ss its first steps after the read
did not rise, and the post script rejected 10 of 30 samples in the CI run of 2026-12-24. They
were not unresolved amplifiers. The bench now bisects the input between -64 and +64 mV in seven
to nine short runs of one firing each, the first of which measures the switch drop. Every
sample at the five corners resolves to a bracket of 1.5 mV or less (sense bench, 30 samples a
corner), at about 5 CPU seconds a sample instead of 17 to 37.

**DOUT undecided near the offset (open).** At ss and sf an input within about 1 mV of the
amplifier's offset can leave DOUT between 20 and 80 % of VDD when SA_EN falls (40 of 430
search firings at ss, 20 of 420 at sf), and DOUT may then settle the other way. The sense bench
takes the decision at the fall of SA_EN. How the macro captures DOUT has not been checked
against this.

**StrongARM clocked at the NMOS foot decided on its loads.** A StrongARM with its PMOS inputs on
VDD, outputs precharged to VDD and the clock switch at the NMOS foot lets both outputs fall
together through the latch NMOS, and the inputs carry current only once the latch PMOS turn
on. At ss a one (BL 0.27 V against 0.18 V) read as a zero, and the same output fell first in
every firing, set by the state-dependent load of the set-reset latch. The clock switch was
moved into each input drain, and the switch drains and outputs are reset to ground.

**StrongARM slow at ss.** With a three-stage enable and a NOR set-reset latch, decisions at ss
took 850 to 1100 ps for 90 to 160 mV of input. A one-stage enable, a 0.6/0.6 um latch NMOS
(wider was slower) and set NMOS with a keeper brought it to 874 ps at 33 mV past the offset.

**StrongARM offset too wide (open).** BL and VREF sit near ground, so the PMOS inputs run at
about 0.5 V of overdrive, and a 10 % width step on one input moved the offset by 42 mV at tt
(8 mV for a latch PMOS, 6 mV for a latch NMOS). The sense bench gave an offset sigma of 18.6 mV
at ss and 29.6 mV at sf (sense margins 131 and 113 mV), and 2 to 4 samples of 30 fell outside
the 64 mV search at tt, ff and fs. Longer inputs (2/0.6 um) were worse, because the lower
threshold raises the overdrive. After these three attempts the two-tail latch is kept (41 MOS,
sigma 7.6 mV at ss). A StrongARM needs its inputs at a lower overdrive, for example behind a
level shift. The 27-device version is kept in the project's history.

**Kickback at ff (open).** The sa bench now prints the decision time 40 mV past the
amplifier's own offset (270 ps at ff to 519 ps at ss), the largest step on the floating
bitline and the rise of the sampled gates (181 to 396 mV), each at every corner. The step on a
zero read is 21.1 mV at ff against 15 mV (sa bench, nominal, 2026-12-24).

**Idle level on a diode foot, kept apart.** Two diode-connected NMOS (0.15/20 um) at the foot
of the ladder, with the taps on a 500-rung string across them, raise the idle level when cold
(238 mV at ss) and lower it when hot (168 mV at ff). On the drawn column it meets hold_ratio and
hold_traffic at every corner (30 samples), standby is 278 nA at tt and the macro reads every bit
at ss and ff. Two tap layouts failed on the way: taps on the diode itself (four 0.15/10 um)
reached 275 mV at ss, where the idle buffer's phase margin fell to 60.07 deg, and taps on the
string above the diodes gave only 186 mV at sf for 205 mV at tt. In CI the schematic macro at
fs then stopped on a time step too small in the KEEP buffer at 91 ns, so the fixed fraction
was put back and the foot waits on its branch (doc/idle_level.md).

## Macro at ss

**Ones read as zeros at ss.** In the CI run of 2026-12-24 the checkerboard gave 0 wrong bits
at tt, ff, sf and fs but 256 of 512 at ss (1.08 V, -20 C), and the read bench 16 of 32: every
stored one read as zero. A probe of the first write of word 0 in the macro at ss showed the
cause. WL0 reaches VDD about 1.3 ns after ACC, RL0 falls 1 ns later, and in that window ST
rises only to WL less M1's threshold (0.54 V). With 0.54 V on its gate, the old M3 (0.15/0.13
um) pulled STB from 1.19 V (coupled above VDD by RL's rise) only to 1.05 V by the time RL fell.
M4 and M5 then held STB at 0.69 V and the cell stayed at ST 0.53 V, which reads as zero. The
trip of the M3 and M4 inverter at ss was 0.54 V, exactly the level a written one reaches.

Fix: M3 became 0.3/0.3 um, whose longer channel has the lower threshold in this kit, and M4
the minimum 0.15/0.13 um. Their trip at ss fell to 0.46 V, and STB was at 0.1 mV when RL
fell on the schematic. Of the variants run (first write at ss in the macro), a minimum M4 alone left STB at
0.85 V when RL fell, M3 at 0.15/0.2 um with the minimum M4 at 0.42 V, and a 0.3/0.13 um M3
with the old M4 still failed. A stored zero keeps a wide margin, since STB drops by 100 mV
only when ST reaches 0.41 V (fs) to 0.48 V (ss). The write bench now writes a one over a zero
and a zero over the one in row 0 with real drivers and the default codes; the old cell failed
it at ss as the macro did. With the new cell, STB when RL fell was 0.006 of VDD and ST of the
written zero 0.13 of VDD (mean + 3 sigma of 30 samples at ss), and the macro at ss wrote and
read all 512 bits (`signoff sim` runs of 2026-12-24, schematic). The cell and the word-line
driver changed again for the drawn column (below).

**A stored zero rises at ss, -20 C.** In the hold bench of the CI run the worst stored zero of
12 a sample stood at 85 mV on average at ss (mean + 3 sigma 320 mV), though the subthreshold
ratio of M1's sink to M2's source is about 40 there. At -20 C the gate tunnelling current of
M4, whose channel sits at VDD, is most of what reaches a stored zero (review of the first
cut, R12). With M4 at the minimum gate area, mean + 3 sigma at ss is 124 mV against 150 (hold
bench, `signoff sim` of 2026-12-24, 30 samples).

**Co-simulation step at ss.** With the new cell, the macro at ss on trapezoidal integration
stopped at 120 ns on a time step too small in the bench's KEEP buffer, after ngspice had
printed "XSPICE time is behind vtime" several times. A d_cosim output delay of 50 ps instead of
20 ps ran through, as did gear or a damped trapezoidal rule (xmu 0.3), and was the fastest of
the three. The 50 ps stand for the sequencer flops' clock to output, so every bench that runs
the sequencer in d_cosim now uses it.

**Written ones fell back to zero at ss with mismatch.** With a fixed-seed mismatch sample on
every device, the macro at ss read 15 and 26 of its 512 bits wrong in two samples (`make
macro-mismatch`, 2026-12-26, before the fix), though nominal devices read every bit. Every
wrong bit was a written one. The write bench did not show it, because it loaded row 0's
word-line with one drawn column and 13.5 fF of estimates, about half of the macro's sixteen
columns, and looked at ST 2.5 ns after the write. With the whole row on the word-line and
read-line (fifteen more drawn cells with their write drivers, and all sixteen row drivers on
the rails), 25 to 27 of 480 written ones failed over 30 samples at ss.

The cause was the word-line. At ss it crossed half of VDD 1.18 ns after ACC and reached 90%
only 0.72 ns before RL fell: 0.29 ns went in the break-before-make chain, 0.50 ns in ACTB and
ACT, whose 1 um gates drive the sixteen drivers, 0.16 ns in PG, and 0.60 ns in the 0.8 um
pull-up behind the 2 um header on 34 fF. A written one reaches ST only as WL less M1's
threshold, and ST was at 0.46 V with STB still at 0.80 V when RL fell. Where M3's subthreshold
current had not pulled STB far enough by then, M4 and M5 pulled it back up, and ST was left
near 0.4 V to leak down.

Runs of the full-row write bench at ss (30 samples each, outside CI):
- RL falling 0.6 ns later, as a measure of time alone: 19 failures;
- M5 at 0.15/0.3 um, to lower the trip point: 18;
- M3 at 0.3/0.5 um, whose threshold is 50 mV below that at 0.3 um: 4;
- M1 at 0.15/0.3 um: none, but STB of the worst written one up to 0.94 of VDD, and M1's
  leakage at rest would have moved the idle level and the standby current;
- the word-line chain sized up with the pull-ups at 2/0.13 um and the header at 6/0.13 um:
  none, and STB of the worst written one 0.61 of VDD, but standby_vidle_error at ff went from
  8.3 to 17.9 mV against 9 mV, because the header leaks into VIDLE; a header of 8/0.18 um still
  gave 11.4 mV.

Fix: the last delay inverter of wl_rails is three times wider, the NAND pull-down for ACTB 3 um
and the ACT pull-up 5 um, the pull-ups 2.5/0.18 um and the header 5/0.25 um, whose longer
channels leak less per drive. M3 is 0.3/0.5 um in the drawn cell. The word-line now crosses
half of VDD 0.78 ns after ACC and 90% 1.0 ns after it, and a nominal one has ST at 0.86 V when
RL falls. Over 30 samples at ss, no cell fails and write_one is 0.42 of VDD against 0.5 (the
faster driver alone gave 0.71). standby_vidle_error at ff is 6.6 mV, standby at tt 230 nA, of
which M3's lower threshold adds about 8 nA, and hold_zero at ss 39 mV (`signoff sim`,
2026-12-26).

**Every current into a stored zero.** A copy of the cell with zero-volt sources on each
terminal at ST, in the hold deck's column at rest, splits the current by device (make
hold-currents). At ss, 1.08 V and -20 C, M1 sinks 0.197 pA at the hold level of 2.6 mV.
Against it stand M4's gate current (0.145 pA), M3's gate current (0.035 pA) and the M2 stack
(0.017 pA), whose share is itself gate current from STB because its channel is shut. With ST
at 150 mV the ratio is 18 with the present cell and 5.8 with the earlier M3 0.15/0.13 and M4
0.3/0.13, against 181 for M1 over M2 alone. At sf and ff the M2 stack's channel dominates (50
and 208 pA), and at fs the junction on ST is 12 % of the sources.

**Hold ratio rows at ss and sf (open).** The hold fixture used to force ST to 150 mV on M1 and
the M2 stack alone, so it could not see gate current. It now holds 16 whole copies of the
cell and takes every source into ST from M1's current and the forcing source's. With it,
hold_ratio at ss gives -0.17 decades (mean - 3 sigma) and hold_traffic -0.53 at ss and 0.16
at sf, against 0.30 (hold bench, 30 samples a corner, 2026-12-24). The rows stay as they were
and are listed. At ss the idle level must rise to about 196 mV, while at ff about 54 mV would
do.

**Replica bank for the idle level.** An idle level taken across diode-connected M1 replicas
fixes M1's current, not the hold ratio, because the sources into ST are the M2 stack's
leakage when hot and gate current when cold, and neither follows M1 (idle_level deck, nominal
devices). At 1 nA a replica the ratio is 8.2 at ff and 20 at sf, and at 3 nA a replica the
stored ones draw about 344 nA at tt, which with the ladder overruns the standby row. The bank
current would have to follow the M2 stack's leakage, with a floor for cold. Not built.

## Standby

**Standby at ff.** The standby bench gave 212 nA at tt (ladder 52 nA) but 17.5 uA at ff,
1.32 V, 85 C, against the 2 uA stretch row. Split by supply with the resized cell (make
standby-split, 2026-12-24, nominal devices), the 18.1 uA at ff is 16.7 uA in the cells, of
which 64 stored ones draw about 15.0 uA through M1 with its gate at 205 mV. The rest is 0.76 uA
in the write drivers and sense amplifiers, 0.27 uA in the row drivers and decoder, 0.26 uA in
the six control buffers and 91 nA in the ladder. At tt the total is 220 nA, 146 nA of it in
the cells. A fixed fraction of VDD is kept as the idle level for now, because the replica bank
does not meet hold and standby together (above). Open.

## Column layout

**Wiring drawn into a device cell.** After the kit's generator makes a transistor, Magic's edit
cell is that device, so the next shapes landed inside it and were copied wherever the device was
placed. The layout script now loads the cell being drawn again after every generated device.

**Pads 5 nm off.** Pad centres were first taken from the midpoints of the generator's 5 nm label
boxes. The poly joining M3 to M4 then came 0.065 um from M4's diffusion (Gat.d). The script uses
the label's lower-left corner.

**Metal1 minimum area (M1.d).** Contacts with only a via, and contacts shared by two devices, were
under 0.09 um2. The shared N contact of M4 and M5 had no room to grow, so M4 and M5 are separate
devices joined by Metal1 and every pad widens away from the gate contacts.

**A bounding box in the wrong units.** An early bitcell and an early amplifier carried a
FIXED_BBOX property that made them hundreds of micrometres across, and signoff reported an area of
1.43e7 um2 for the amplifier with no other complaint. The property is not set any more.

**A write driver in one row.** The first column was 20.4 um wide. The write driver is now two
rows of six devices with Metal2 links between their Metal3 channels, and the column is 13.5 um
wide.

**Sense amplifier devices corrupted by moves.** Each device is drawn at the origin and moved
into place. Moving it east first dragged it across the rails and left slivers of transistor and
varactor. The script moves north first, then east.

**Old paint in a redrawn amplifier.** `load sense_amp -force` read the previous sense_amp.mag
back, so shapes of an earlier run survived. The drawing procedure erases the cell first.

**VDD shorted to VSS in LVS.** After the rows moved, the VDD label sat on a VSS strap. Labels are
now placed from the rail positions.

**First drawn amplifier slow and offset.** The enable logic sat at the bottom of the cell, so
SMP, SMPB and ENB ran up the cell side by side (SMP 22 fF, 8.7 fF between SMP and SMPB), and
the extracted amplifier took 674 ps at tt with 19.5 mV of kickback and a -11 mV offset. The
logic now sits over the samplers, and BL and VREF cross it on shielded Metal4.

**A layout offset of -14.5 mV from D1 and D2.** D2 ran among the tail strips and D1 beside the
VDD dummies (0.52 against 1.27 fF to TAIL). Making only these two equal in the extracted netlist
brought the offset to -0.2 mV, which confirmed the cause. The input pair's fingers now face
drain to drain, and D1 and D2 run mirrored between VDD shields.

**Slow set-reset latch.** Full-height Metal2 gate lines loaded Z and ZB, and the 0.3 um keepers
took 142 ps from Z to ZB against 66 ps on the schematic. The PMOS rows are turned over so that
gates join between the rows, which also brought kickback at fs from 17.4 to 14.7 mV.

**Latch balance.** The latch moves about 18 to 25 mV of offset for each fF of imbalance between
OUTP and OUTN, mostly through T2, and rearranging its tracks swung the offset from -12.7 to
+15.5 mV. Shielding OUTP from OUTN and moving T2 to the centre line made ss slower (950 ps) and
was taken back, as was joining drains on Metal1 beside the gates (M1.b and M1.e at the 1.04 um
pitch). The balanced arrangement is kept.

**The drawn amplifier is slower.** With 76.6 fF of wiring, the extracted amplifier decides 40 mV
past its offset in 523 ps at tt and 893 ps at ss, against 357 and 519 ps on the schematic, and
kicks BL by 22.3 mV at ff (21.1 on the schematic). The sa bench's two correction runs of the
timed firing then left the input only 22 mV past the offset at ss, so it corrects five times.

## Benches and tools

**Time step at the bench's buffers.** After the word-line driver was sized up, the clean-clone
CI run of 2026-12-26 at 09:45 stopped the schematic macro at ff at 63.6 ns on a time step too
small, with the trouble at the inner node of the bench's KEEP buffer; the extracted macro and
the other corners ran through. Giving the KEEP line 8 fF of wire let ff run through but moved
the stop to tt at 13.4 ns, at the same node (CI run of 10:56). The saved waveforms showed the
cause: the bench's READY and KEEP buffers (kit buf_4) drive almost no load, and after each edge
plain trapezoidal steps kept READY ringing by 11 mV from one step to the next, so the step sizes
depended on every other edge in the macro. A damped trapezoidal rule (xmu 0.3) lets the ringing
decay within five steps; with it the deck ran past the stop at tt, and at ff to the end (0
wrong bits, 9.5 mV of sag) in 7% less time. The wire on KEEP was taken out again. The next CI
run (11:46) then stopped the schematic macro at tt at 30.5 ns at the inner node of a DIN
buffer, another bench buffer fed by a bridge. The macro deck is back on gear integration, the
kit setting, which ran past both stops (tt to 36 ns, ff to 70 ns, by hand) and costs about a
fifth more iterations than the trapezoidal rule.

**A d_cosim library rewritten during a run.** make copied a new library over one that a running
ngspice had loaded, which then crashed. The Makefiles now copy to a new name and move it into
place.


**Two d_cosim instances crash ngspice.** A Verilator sequencer and an Icarus requester in one
run segfault. The macro benches build the sequencer and the bench requester into one library.

**Wide d_cosim vectors.** vlnggen's shim shifts an int, so bits above 31 of a port are lost.
The macro library keeps both vectors under 32 bits; a checkerboard needs only two DIN lines.
The energy requester's expected word and strobe took its outputs to 45 bits, and it never
raised REQ. They now go out on a second port whose name sorts after the first.

**Simulation time of the macro.** With an analog 1 GHz clock and XSPICE's default of trtol=1,
the macro took about 4 CPU seconds per simulated ns. The clock now comes from an XSPICE
oscillator, which adds no analog breakpoints, and `xtrtol=7` restores the usual truncation
tolerance.

**The hold bench spent its time settling.** It ran a 10 ms transient at 1 us steps for each of
its 150 samples, about 2 CPU minutes a sample. It now takes the hold level from an operating
point of the same circuit. A nodeset puts the 16 cells in their stored states and every
periphery node at its rest level, and gmin stepping, source stepping and the transient fallback
are switched off, so that a missed point is an ngspice error. Without the nodesets Newton
diverged from ngspice's default start, and gmin stepping then settled all 16 cells as ones. On
5 seeds at each corner the figures equal those of the transient to 1.3 uV of the stored-zero
node, at about 3 CPU seconds a sample.

**Simulation time of the macro, again.** A macro run took about 20 CPU minutes, about 21 ms a
Newton iteration over some 3,400 sg13_lv devices, and ten of them (macro and macro_schematic at
five corners) filled most of CI. Trapezoidal integration with a 0.1 mV Newton voltage tolerance
takes 48,700 iterations against gear's 61,300 at tt, with the same bits and the same sag to
0.1 mV. Trapezoidal integration alone gave the same bits at ff and ss (0 and 256) with the sag
within 0.3 mV of gear's. Loosening the charge tolerance as well
(chgtol 1e-13) cut the iterations by a third but gave wrong bits at tt (114 in one run, 48 in
a second). The second run was traced: stored zeros of odd columns turned to ones while a one
was written in another row of their column. In one 200 ps trapezoidal step the stored-zero
node went from -37 mV to 0.92 V, while the same write at the default tolerance lifts it by
12 mV (from -45 to -33 mV) and M1, with its word-line coupled to 0.22 V, can lift it by about
60 mV in 200 ps. A charge tolerance of 0.1 pC is far above the charge of a 1 fF node, so the
step was accepted after Newton had settled the cell in its other state: an error of the
simulator's settings, not an edge of the cell. The default charge tolerance is kept.

**CI over its CPU budget.** The CI run of 2026-12-24 at 17:39 on a clean clone took 40.3
minutes of wall time and 272 CPU minutes, against 30 and 240 (bench-times; the macro and
macro_schematic runs took 18 to 20 minutes each, 197 minutes together). A macro run spends
92 % of its time evaluating the 3,240 PSP devices, about 19 ms an iteration, 4.3 iterations
a time point, and some 15 time points a nanosecond, idle cycles included: each edge of a
sequencer output is a breakpoint after which the step starts again from a few picoseconds.
Tried on the first 25 ns at tt, against 2,128 iterations: an iteration limit of 30 or 100 a
point (the same 2,128: no point was rejected for want of convergence), a 1 mV Newton
tolerance (2,064), slower or faster edges of the digital-to-analog bridges (2,013 at 150 ps,
2,207 at 20 ps), a co-simulation delay of 150 or 200 ps (2,052 and 2,031). None saves more
than 6 %. Earlier attempts (a 1 ns step limit, no operating-point iteration, a combinational
requester) saved nothing. The cut has to come from fewer devices in the column; it is open
and listed as ci_cpu. The CI run of 2026-12-24 at 21:29, with the write and sa rows added,
took 41.4 minutes and 276 CPU minutes.

Trapezoidal integration did not suit the sense bench: one sample at sf then bracketed its
offset only to 2.03 mV, so that bench stays on gear.

**Co-simulation behind the analog time at ss.** At ss, with gear or trapezoidal integration,
ngspice prints "XSPICE time is behind vtime" once an access, 27 ps before a clock edge. d_cosim
cannot take a Verilator step back when the analog step that followed it is shortened, so it
issues the pending output with its delay counted from the co-simulation's own time (as its
code reads), so the edge keeps its time. The bits at ss agree between the two integrations (256)
and the sag differs by 0.3 mV (12.1 and 12.4 mV).

**`>` in ngspice `let`.** It is taken as a redirection; the decks use `gt` and `lt`.

**The sa bench's bitline was the schematic's.** Its 15 fF stood for the schematic's bitline,
6 fF of estimated wire and the devices on it, and kickback measured on it missed the 15 mV row
at ff (22.3 mV with the drawn amplifier). The drawn column's bitline carries 28 fF of wiring, so
the bench's bitline is now 37.5 fF of cap_cmim, and its set switch is four times wider so that
the larger bitline settles in the 0.5 ns the switch is closed (at 0.3 um the staircase's first
steps and the timed firings at ss missed their levels by up to 17 mV). Kickback is then 10.8 mV
at ff and 4.1 to 6.0 mV elsewhere (sa bench on the extracted amplifier, 2026-12-25).

**Two idle cycles in every macro access.** The bench requester raised REQ on the rising edge after
it saw READY, and the sequencer took it on the next one, so every access of the macro bench
waited two cycles with READY high: 130 of 579 ns at tt and a fifth of the time points. The
requester now works on the falling edge, half a cycle after READY rises, which took the run at
ss from 579 to 516 ns with the same bits (schematic, 2026-12-24).

**kit_rules as a sign-off row.** A command bench must read $SIGNOFF_NETLIST for its figures to
count as the circuit's, and LU.b and the wide-metal spacing are measured on the GDS. The
script's figures are therefore printed by `make kit-rules` in the test command, not judged as
rows, and the kit's own DRC deck judges the same rules in the column's configuration.

**A looser truncation tolerance, not adopted.** With xtrtol 15 in place of 7, the schematic macro
at ss took 14.6 against 17.1 minutes with the same bits and a sag 0.15 mV larger. A deck's own
`.option xtrtol` does not override the configuration's (the same run with both lines gave the
sag of xtrtol 7 to the last digit), and a change in the configuration would move every bench's
figures, so the tolerance stays at 7.

**Bits counted inside the co-simulation.** The requesters counted wrong bits inside the Verilator
model, and d_cosim cannot roll back when ngspice rejects a step after the model has moved on.
A macro run at sf counted 256 wrong bits while every saved DOUT level was right (Design review
of the drawn column, R22). The requesters of the macro, hold_burst and March decks now put out
the expected bits and, a cycle later, a strobe after each read, and the deck compares every
DOUT with them on the analog side. That count is `bit_errors`, and a missing strobe counts as
16 wrong bits. The requester's own count is printed beside it as `model_bit_errors`, and each
run prints its lost steps as `desyncs`.

**Lost steps of d_cosim.** With a 50 ps output delay almost every lost step of the macro at tt
came 14.9 ps before a falling clock edge on which the requester put out a new request, with the
model standing at the edge. The model's output came more than the delay before ngspice's time
point, so d_cosim cut the step back to just past the edge, and ngspice then took its time point
before the edge. With a 100 ps delay the output goes out directly and the step is not cut. The
decks now use 100 ps, which stands for the sequencer flops' clock to output as well as 50 ps
did (the kit-cell sequencer takes 0.6 to 0.8 ns). A breakpoint on every clock edge did not
help. Lost steps remain at the sequencer's rising edges, where the log shows ngspice 0.3 to
25 ps before an edge that the model has already taken. The March runs of 160 accesses lost 2 at tt, 8 at ff
and 38 at ss, which is open. The bits are counted on the analog side, so they do not hang on it.

| Setting | Run | Desyncs | CPU | Wrong bits, analog and model | Idle sag |
|---|---|---|---|---|---|
| delay 50 ps (before) | macro, first 60 ns at tt | 10 | 108 s | no read yet | 12.82 mV |
| delay 50 ps, a breakpoint on every clock edge (a triangle source) | macro, first 60 ns at tt | 8 | 114 s | no read yet | 12.82 mV |
| delay 100 ps | macro, first 60 ns at tt | 0 | 109 s | no read yet | 12.77 mV |
| delay 50 ps (before) | macro at tt | 39 | 15.7 min | not counted, 0 | 13.01 mV |
| delay 50 ps, analog count | macro at tt | 51 | 15.2 min | 0, 0 | 13.01 mV |
| delay 100 ps, analog count | macro at tt | 0 | 14.0 min | 0, 0 | 12.96 mV |
| delay 100 ps | hold_burst at sf, default codes and codes 0, 0, 7, 3 | 1 and 0 | 8.5 min for both | 0, 0 in each | - |

The whole runs are `signoff sim signoff/rumzo.toml macro --corner tt` (and hold_burst at sf) on
the extracted column with the RTL sequencer, on a machine shared with other runs, so their CPU
times are good to about a tenth. The 60 ns runs are the deck that signoff wrote for tt, run by
hand with the transient cut at 60 ns. The CI runs before the change printed 19 to 63 lost steps
a macro run and 101 for hold_burst at sf. The March runs at every corner, with their lost
steps, are in the March C- results.

## Read cycle and reset

**The read cycle came from an ideal sequencer.** The read bench ran the RTL through d_cosim,
whose outputs move 50 ps after the edge, and gave 7.12 ns at ss. The bench now drives the macro
from the kit-cell sequencer, and only the requester stays in d_cosim. The first kit-cell
netlist (the Gray-coded groups) read every bit right at ss but shortened every phase there:
DIS and CUT took one cycle together, WL two and SNS one, so SA_EN came 3.96 ns after the
request edge and the read cycle read 5.06 ns. That figure says nothing of the macro and was
not kept.

**One clock gate for every flop.** The first one-hot sequencer drove 17 flops from one
sg13g2_lgcp_1. At ss the gated clock rose in about 0.5 ns to 0.78 V and never reached VDD, so
no flop took READY high after reset and the read bench saw no strobe (32 bits counted wrong).
The sequencer now has three gates of at most seven flops each.

**The word-line phase at ss on the twisted-ring sequencer.** With the timers rebuilt as twisted
rings and REQ delayed inside the kit-cell netlist, the read bench at ss saw WL_EN high for one
cycle instead of three at every T_WL from 0 to 2, the selected word-line at VDD for about
0.55 ns, and all 16 stored ones of the two reads read as zero. At tt the same netlist reads
every bit, but SA_EN now comes 7.40 ns after the request edge instead of 6.40, so the read
cycle at tt is 8.05 ns. Open, with seq_cells at ss.

**The reset deck stopped in the sequencer's supply ramp.** With trapezoidal integration it
stopped on a time step too small at 0.26 ns, and with gear at a 200 ps step bound at 0.34 ns,
both while the sequencer's supply ramps from zero with RST_N low. The same deck ran to 0.45 ns
at a 1 ps step and to 2 ns at 200 ps, so the stop depends on the step history. The deck runs
gear with a 100 ps bound. The node has not been found.

**The read requester set REQ up too late for the delay cell.** The read requester moved REQ on
the falling edge, and at ss it reached the sequencer 0.28 ns before the sampling edge, too
late for REQ's delay cell and the phase flops' setup, so the request was taken an edge later
and the read cycle at ss read 8.61 ns. A requester's flops on CLK launch REQ just after the
rising edge, nearly a cycle ahead of the edge that samples it, as seq_cells drives it, so the
read script now does the same. The read cycle at ss was then 7.61 ns with every bit right (read
bench, `signoff sim signoff/rumzo.toml read --corner ss`, 2026-12-25). The reset script still
works on the falling edge, which places RST_N in the middle of a WL cycle.
