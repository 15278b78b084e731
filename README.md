# Rumzo

Rumzo is a 256-bit SRAM macro, 16 words of 16 bits, for the L1 data cache of a low-power
processor on IHP SG13G2. It is built from sg13_lv MOS at 1.2 V around a zero-biased,
single-ended 5T cell: a cross-coupled pair whose loop a PMOS on the row's read-line cuts during
a read, with one access NMOS to a bitline that rests at ground. Most cache bits are zeros, so
reading or writing a zero moves no bitline, and a stored zero is held by the leakage of the
access device, whose word-line rests at a raised idle level (VIDLE) instead of ground.

```
             ADDR,WE,DIN,REQ   T_DIS T_CUT T_WL T_SNS   TRIM[1:0]
                    |                |                      |
   CLK --->  [ sequencer (SystemVerilog) ] --KEEP-->  [ ladder: rhigh taps, trim,
                    |  ACC WL_EN RL_EN                  cap_cmim, idle buffer ]
                    |  BL_FLOAT WR_EN SA_EN               |VIDLE        |VREF
                    v                                      |             |
   [ NAND-NOR decoder ]-> [ 3-level WL driver x16 ] <------+             |
                       -> [ RL driver x16 ]                              |
                               |WL[15:0] RL[15:0]                        |
                               v                                         |
        column x16: [ 16 cells on BL ] [ discharge switch + write driver ]
                    [ sampled two-tail latch + SR latch ] <--------------+
                               |
                             DOUT[15:0]
```

## Results

The column (cells, write driver with discharge switch, sense amplifier) is drawn and every
bench that uses it simulates its capacitance extraction; the rest of the macro (decoder, row
drivers, ladder, idle buffer, control buffers) is schematic. signoff labels a row "on the
schematic" whenever any block of its bench is schematic, so the column's rows below say which
view the column had. macro_schematic forces the column's schematic with its estimated wire
loads. Rows without a mark come from the CI run on a clean clone of 2026-12-25 at 00:55 (commit
1be17fe), made before the word-line driver and M3 were resized. The CI run of the present
circuits on a clean clone of 2026-12-26 at 09:45 (commit b1bb2d9) gave every one of those rows
the same status, except hold_burst_peak, which it met, and checkerboard_schematic at ff, whose
run stopped on a time step too small. Figures taken from that run are marked "(CI of b1bb2d9)". Mismatch
figures use 30 fixed-seed samples a corner. The sequencer's rows, and the rows
marked "(2026-12-26 run)", come from `make seq-bench seq-reset seqflow` and `signoff sim` runs of
the present sequencer made on 2026-12-26 between 05:50 and 06:30 UTC, one bench at one corner,
not from a CI run. The rows marked "(2026-12-26 write run)" come from `signoff sim` runs of
the present word-line driver and cell made on 2026-12-26 between 09:10 and 09:40 UTC, and the
mismatch samples of the whole macro from `make macro-mismatch` in the same window. The kit-cell
sequencer carries 1.5 fF of estimated wire on every internal net in every bench that uses it.
The rows marked "(2026-12-25 run)" are `signoff sim` runs of the
design made on 2026-12-25 between 14:50 and 15:10 UTC, before the sequencer was restructured. Every
bit row now counts DOUT against the expected word on the analog side at each strobe of the
requester; the CI run of 00:55 still counted inside the co-simulation (Design review of the
drawn column, R22).

| Row | Limit | Figure | Corner | Bench, column view | Status |
|---|---|---|---|---|---|
| function_tt, checkerboard and inverse on all 16 words | 0 bits | 0 bits on the analog count (32 strobes, requester's count 0, no desync; 2026-12-25 run) | tt | macro, extracted | met |
| checkerboard | 0 bits | 0 bits at every corner (RTL sequencer through d_cosim); with the kit-cell sequencer at ss, words 0 and 15 written to the inverse of the stored checkerboard and read back with 0 wrong bits at -20 C and 85 C (2026-12-26 write run); at ss with fixed-seed mismatch, 0 wrong bits in each of two samples (make macro-mismatch, Macro at ss with mismatch) | all | macro, extracted; read, extracted, kit-cell sequencer | met |
| checkerboard_schematic | 0 bits | 0 bits at ss, ff and sf (CI run of 2026-12-26 at 11:46, commit a94146d, damped trapezoidal steps, whose run at tt stopped at a bench buffer); the deck now integrates with gear (Design failures, Benches and tools) | all | macro_schematic, schematic | met at ss, ff and sf |
| read_cycle, clock edge to latched data | 8 ns | 7.64 ns, every bit right; 7.62 ns at 85 C (2026-12-26 write run) | ss | read, extracted, kit-cell sequencer | met |
| read_errors (project), two reads after writes that flip every cell of words 0 and 15, requests in READY's second cycle | 0 bits | 0 (2026-12-26 write run) | ss | read, extracted, kit-cell sequencer | met |
| read_errors_hot (project), the same at 85 C | 0 bits | 0 (2026-12-26 write run) | ss, 85 C | read, extracted, kit-cell sequencer | met |
| read_cycle_stretch | 5 ns | 7.64 ns | ss | read, extracted, kit-cell sequencer | missed (stretch) |
| sense_margin, mean - 3 sigma | 40 mV | 214 (tt), 175 (ss), 228 (ff), 183 (sf), 234 (fs) mV (CI of b1bb2d9) | all | sense, two extracted columns on the ladder | met |
| hold_zero, mean + 3 sigma | 150 mV | 0.35 (tt), 39.0 (ss), 2.5 (ff), 7.0 (sf), 0.9 (fs) mV (2026-12-26 write run) | all | hold, extracted | met |
| hold_one | every sample | every sample | all | hold, extracted | met |
| standby, 75% zeros, ladder included | 400 nA | 230 nA (2026-12-26 write run), macro only; the leakage of the sequencer's kit cells is not included | tt | standby, extracted | met |
| standby_hot (stretch) | 2 uA | 17.8 uA (2026-12-26 write run) | ff | standby, extracted | missed (stretch) |
| energy per access, two reads per write | 3 pJ | 13.55 pJ (sequencer 9.65 pJ with wire on its nets: flops 4.04, logic 3.14, outputs 1.56, clock gates 0.90; KEEP tail 1.72 pJ a burst apart), 0 wrong bits on the analog count (2026-12-26 write run) | tt | energy, extracted, kit-cell sequencer | missed |
| ladder_current | 100 nA | 33.8 to 91.5 nA (91.5 at ff) | all | ladder | met |
| idle_buffer_stability, phase margin | 60 deg | 77 to 82 deg | all | idlebuf | met |
| idle_buffer_startup | 5 mV | 0.9 to 1.9 mV | all | idlebuf | met |
| sequencer_bench, failures | 0 | 0 | - | sequencer | met |
| sequencer_reset, unknown outputs | 0 | 0 | - | sequencer (Icarus) | met |
| sequencer_violations | 0 | 0 | - | seqflow | met |
| sequencer_slack_slow | 0 ns | -0.063 ns (-0.044 ns in the CI of b1bb2d9) | slow library | seqflow | missed |
| sequencer_slack_fast | 0 ns | +0.127 ns | fast library | seqflow | met |
| seq_cells_phases (project) | 0 phases | 0 at every corner (2026-12-26 run) | all | seq_cells, Yosys netlist with wire | met |
| seq_cells_ready_pulses (project) | 0 pulses | 0 at every corner (2026-12-26 run) | all | seq_cells, Yosys netlist with wire | met |
| seq_cells_glitches (project) | 0 edges | 0 at every corner (2026-12-26 run) | all | seq_cells, Yosys netlist with wire | met |
| seq_cells_phases_hot, seq_cells_ready_pulses_hot, seq_cells_glitches_hot (project), the same at 85 C | 0, 0, 0 | 0, 0, 0 (2026-12-26 run) | ss, 85 C | seq_cells, Yosys netlist with wire | met |
| reset_in_word_line, other_words_changed, ready_high_in_reset (project), RST_N in the WL phase of a read and of a write | 2 cuts, 0 cells, 0 | 2, 0 of 208 cells, 0 (2026-12-26 run) | tt | reset, extracted, kit-cell sequencer | met |
| standby_clock_stop, standby_keep_low (project) | 8 cycles, 60 mV | 8 cycles, under 0.01 mV (2026-12-25 run) | tt, ff | standby, extracted | met |
| model_agreement | 10% | no model yet | - | - | open |
| column_read (column configuration), rows 0 and 15 | 0 reads | 0 at every corner | all | column, extracted | met |
| write_one (project), STB of the drawn column's one when the cut ends, its row loaded by all sixteen columns, mean + 3 sigma | 0.5 of VDD | 0.42 (2026-12-26 write run) | ss | write, extracted | met |
| write_zero (project), ST of its zero when the cut ends, mean + 3 sigma | 0.5 of VDD | 0.16 (2026-12-26 write run) | ss | write, extracted | met |
| write_errors (project), cells of row 0 not in the written state at the next access, two writes that flip all sixteen | 0 | 0 at every corner (2026-12-26 write run) | all | write, extracted | met |
| write_errors_mismatch (project), the same in each of 30 samples | 0 | 0 in every sample, 480 ones and 480 zeros written (2026-12-26 write run) | ss | write, extracted | met |
| sa_decision (project), 40 mV past the offset | 1000 ps | 522 (tt), 886 (ss), 391 (ff), 628 (sf), 457 (fs) ps | all | sa, extracted amplifier | met |
| sa_kickback (project) | 15 mV | 5.1 (tt), 5.9 (ss), 10.8 (ff), 4.5 (sf), 6.8 (fs) mV | all | sa, extracted amplifier on a 37.5 fF bitline | met |
| hold_ratio (project), log10 of worst of 16, mean - 3 sigma | 0.301 | 1.83 (tt), -0.08 (ss), 1.93 (ff), 0.58 (sf), 2.98 (fs) (2026-12-26 write run) | all | hold, extracted | missed at ss |
| hold_traffic (project), the same at an idle share of 3/7 | 0.301 | 1.46 (tt), -0.44 (ss), 1.57 (ff), 0.22 (sf), 2.62 (fs) (2026-12-26 write run) | all | hold, extracted | missed at ss and sf |
| standby_vidle_error (project), mean + 3 sigma | 9 mV | 1.4 (tt), 0.9 (ss), 6.6 (ff), 5.4 (sf), 2.0 (fs) mV (2026-12-26 write run) | all | hold, extracted | met |
| hold_burst (project), highest stored zero of 15 rows after 200 writes and reads of ones | 150 mV | 3.4 (sf), -1.0 (fs), -0.2 (ff) mV (CI of b1bb2d9) | sf, fs, ff | hold_burst, nominal devices, extracted | met |
| hold_burst_peak (project), the same at any time in the burst | 150 mV | 114.5 (sf), 138.2 (fs), 137.6 (ff) mV (CI of b1bb2d9) | sf, fs, ff | hold_burst, extracted | met |
| hold_burst_read (project), read-back after the burst | 0 bits | 0 (at ff on the analog count, 2026-12-25 run) | sf, fs, ff | hold_burst, extracted | met |
| hold_burst_longest (project), hold_burst at codes 0, 0, 7, 3 | 150 mV | 2.9 mV (CI of b1bb2d9) | sf | hold_burst, extracted | met |
| idle_sag (project) | 10 mV | 13.1 (tt), 12.1 (ss), 15.2 (ff), 14.8 (sf), 15.3 (fs) mV (CI of b1bb2d9) | all | macro, extracted | missed |

The drawn column changed several figures against the schematic. Its bitline carries 28 fF of
wiring instead of the estimated 6 fF, so a one reaches less of its level by the sense instant
and the read cycle at ss went from 6.74 to 7.12 ns with the RTL sequencer (7.64 ns now, with the
sequencer on kit cells driving the macro). Its word-lines carry 28 fF of wire each
instead of 8 fF, which raised the idle sag from about 9 to 12 to 15 mV even with the VIDLE
decoupling doubled to 20 pF, and which the word-line driver is sized for. The drawn cell couples
ST to STB and carries more junction on ST, which slows a written one at ss, while the larger
junctions on ST help a stored zero there. The hold ratio rows still miss when cold, because the
fixed idle level is too low there; an idle level on a diode foot of the ladder meets them at every corner
and is kept as a study (doc/idle_level.md), because the schematic macro at fs stopped on a
numerical error with it. The sense amplifier is a two-tail latch with sampled inputs rather
than the StrongARM that the specification names, and is listed.

The cell's load PMOS leaks 2.0 pA at tt, 27 C and 136 pA at sf, 1.08 V, 85 C as a single
0.15/0.13 um device, and 0.65 pA and 48 pA as the two-device stack that the cell uses (leak
bench, ST at 150 mV). The idle level at the default trim code 10 is 0.155 of VDD: 186 mV at tt
and 168 mV at sf (ladder bench).

Each bench that runs a requester prints three counts: `bit_errors`, DOUT against the expected
word at each strobe on the analog side, which is the figure of the bit rows; `model_bit_errors`,
the requester's own count inside the co-simulation; and `desyncs`, the steps that d_cosim lost
when ngspice backed up behind it. A 100 ps d_cosim output delay took the macro at tt from 39 lost
steps to none. March C- (up w0; up r0,w1; up r1,w0; down r0,w1; down r1,w0; up r0) over all 16
words read every bit right at every corner (`make march`, 2026-12-25, nominal devices, extracted
column, RTL sequencer through d_cosim; see March C- results).

Four faults are planted as patches that sign-off applies to a copy: the idle buffer's inputs
swapped (idle_buffer_startup), one cell of column 5 with row 3's word-line and read-line
swapped, which loses a stored one when read (function_tt on the analog count), a substrate tie
missing from the drawn cell (the column's DRC), and a write's RL held through its last WL cycle
in the sequencer (sequencer_bench).

Items not met or not built are listed, each with its reason, in signoff/pending, which CI
prints first.

### Simulation time

The CI run of 2026-12-26 at 09:45 on a clean clone (commit b1bb2d9, 8 cores) took 58.0 minutes
of wall time. Read with the shared bench-times tool from the run folders, its benches took 293.3
minutes (macro 85.5, macro_schematic 69.5 with its run at ff stopped early, sense 35.5,
seq_cells 27.8, energy 15.9, hold_burst 14.4, read 12.3, hold 8.1, write 7.8, reset 6.7, standby
4.9, seqflow 3.0, the rest 1.9), and the three planted faults of the macro's configuration 15.4
minutes of wall time more. These are wall minutes of runs that shared the cores, so they
overstate the CPU time, but the total is over the 240 allowed (ci_cpu). The macro deck has since
gone back to gear integration, which takes about a fifth more iterations in its ten runs. The
older figures below are kept for comparison.

Minutes of each bench's runs in the CI run of 2026-12-24 at 21:29 on a clean clone (8 cores,
every run on one ngspice thread, read with the shared bench-times tool from the run folders'
times; runs that shared the cores ran slower than alone):

| Bench | Runs | Minutes a run | Minutes in all |
|---|---|---|---|
| macro (64 accesses, 579 ns) | 5 corners | 18.8 to 20.5 | 98.0 |
| macro_schematic (the same deck, column schematic forced) | 5 corners | 18.8 to 20.9 | 99.0 |
| sense | 30 samples at 5 corners | about 0.14 | 21.1 |
| hold_burst (200 accesses, then read-back) | sf, fs, ff, and sf at codes 0 0 7 3 | 4.2 to 5.4 | 18.9 |
| energy | tt | 13.1 | 13.1 |
| hold | 30 samples at 5 corners | about 0.06 | 8.4 |
| standby | tt, ff | 3.0, 2.7 | 5.7 |
| read | ss | 5.7 | 5.7 |
| write | 30 samples at ss, nominal at 5 corners | about 0.07 | 2.5 |
| seqflow | 1 | 1.9 | 1.9 |
| sa | 5 corners | about 0.2 | 1.1 |
| idlebuf, ladder, sequencer | 11 | under 0.1 | 0.8 |

The run took 41.4 minutes of wall time and 276 CPU minutes in all, against the 30 minutes
aimed at and the 240 CPU minutes allowed; it is over both, and listed as ci_cpu in
signoff/pending. The ten macro runs take 197 of the 276 minutes. Alone on the machine, the
macro at tt takes 18.7 CPU minutes (the deck that signoff wrote for tt, run by ngspice by hand
on 2026-12-24 beside one other run): 48,700 Newton iterations at about 21 ms each, 92 % of it
in the evaluation of its 3,240 PSP devices. The settings tried against it, and why none cut
more than a fifth, are in the design failure notes (Design failures, Benches and tools).

With the drawn column, the CI run of 2026-12-25 at 03:17 (commit dfcc154) took 14.7 to 18.3
minutes a macro run and 34.7 minutes for the 150 sense samples, which now read two drawn
columns on the ladder block. Its total was not known when this was written; the estimate is
about 265 CPU minutes, still over the 240 allowed (ci_cpu).

## Commands

    make sim     # the macro at typical: checkerboard and inverse, with its figures
    make test    # what CI runs: `signoff run` on each configuration, the column's kit rules, the project's own tests
    make layout  # the drawn column in build/layout
    make crossings  # each block's shortest bench at the crossings, written to doc/crossings.md
    make march      # March C- over all 16 words at every corner, written to doc/march_results.md
    make macro-mismatch  # the macro's checkerboard at ss with two mismatch samples, written to doc/macro_mismatch.md
    make read-codes # the read bench at ss over T_WL codes and with the read floor lowered, for doc/phase_codes.md

`make sim` and `make test` need the tool `signoff`, the project's sign-off command, which is installed on the
project's machines and is not part of this repository. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. While rows stand in signoff/pending the run ends `SIGNOFF OPEN`,
which is not a sign-off. CI (`.ci/run`) installs the Debian packages the scripts use, checks
that the machine's EDA tools and kit are present, prints signoff/pending, and runs `make test`.

## Design

### Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.08 to 1.32 V |
| CLK | input | 1 GHz sequencer clock |
| RST_N | input | asynchronous reset of the sequencer; WL_EN, SA_EN, READY and KEEP clear at once, ACC, RL_EN, BL_FLOAT and WR_EN after two kit delay cells whether CLK runs or not, and READY rises on the second CLK edge after release |
| REQ | input | access request, sampled on the rising CLK edge while READY is high |
| WE, ADDR[3:0], DIN[15:0] | input | write enable, word address and write data, held from REQ until READY rises (there are no input registers) |
| DOUT[15:0] | output | read data, held by the sense latches until the next read |
| READY | output | high when the next request can be taken |
| T_DIS[1:0], T_CUT[1:0], T_WL[2:0], T_SNS[1:0] | static input | phase lengths, code plus one cycle each, except that WL lasts at least 3 cycles; defaults 0, 0, 2, 0 |
| TRIM[1:0] | static input | idle-level trim; default 2'b10 |

Standby is entered with the clock running for at least 8 cycles after READY rises, or with
RST_N low, so that KEEP has fallen and the idle buffer is off. In reset WL_EN falls at once and
the word-lines return toward the idle level before the delayed clear releases the read-lines
and bitlines, so no word but the accessed one can change. The clock may stop in reset.
CLK may stop once those 8 cycles have passed, as it may in reset. The standby current holds
only with CLK stopped.
RST_N taken low within a clock-to-Q of the edge that starts an access or its WL phase can
leave a runt on WL_EN or ACC.

### Operation

At rest every word-line sits at VIDLE through its idle switch, every read-line is low, every
bitline is held at ground by its discharge switch, and the sense latches hold the last data.

A read takes DIS (bitlines held, decoder settling), CUT (the row's RL rises and opens the
cell's loop), WL (bitlines float, the row's WL goes to VDD and ACC grounds the other fifteen),
SNS (WL back to ground) and one FIRE cycle in which SA_EN fires the sense amplifiers against
VREF. A stored one charges its bitline through M1 towards VDD less a threshold, and a stored
zero leaves it at ground. A write takes DIS, CUT, a WL phase of at least three cycles in which
the write drivers drive each bitline, and a HOLD cycle in which the word-line falls while the
drivers still hold the bitlines. RL falls for the last WL cycle of a write, so that a written
zero can pull STB up through M4 and M5. The sequencer adds rest cycles so that ACC is low for
at least 3/7 of the time over back-to-back accesses, whatever the phase codes, and it holds a
WL phase at 3 cycles or more, because at ss a read with T_WL at 0 or 1 read every one as zero
and a 2-cycle write left a written one short of the loop.

The sequencer (rtl/sequencer.sv) keeps its phase in one-hot flops and takes every output from a
flop, so no output moves between clock edges. A timer group behind one clock gate runs through
each access and its KEEP tail: a 4-bit twisted ring counts each phase, and READY, STEP and KEEP
are decided there. A phase group behind a second gate takes only the edge that ends a phase or
the one that takes a request; it holds the phases and the outputs and computes the next phase's
ring load one phase ahead. At the slow corner a kit flop's clock-to-Q and setup leave about
0.35 ns between two flops, so every path is at most two kit gates long, and the timer's gates
are written cell by cell. READY is a flop on the timer gate's own output, so that it settles
0.59 ns after CLK at ss, -20 C (seq_cells, 2026-12-26 run) and a requester can take it on the
next edge. Both gates stay shut in reset, and while READY is high the loads of DIS come straight
from the T pins, so a code changed in READY applies to the next access.

### Cell

| Device | Size (um) | Role |
|---|---|---|
| M1 | NMOS 0.15/0.2 | access, between BL and ST; its leakage at VIDLE holds a zero |
| M2 | two PMOS 0.15/0.13 in series | load of ST, gate STB |
| M3 | NMOS 0.3/0.5 | driver of STB; long for its lower threshold, so that a written one of about 0.5 V pulls STB down before RL falls at ss |
| M4 | PMOS 0.15/0.13 | load of STB, in series with M5; minimum, because its gate current lifts a stored zero when cold |
| M5 | PMOS 0.3/0.13 | loop cut, off while RL is high |

The cell's most important number is M2's off-current, because a zero holds only while M1 at
the idle level sinks more than M2 sources. Measured by the leak bench (schematic, ST at
150 mV), a single 0.15/0.13 um PMOS leaks 2.0 pA at tt, 27 C and 136 pA at sf, 1.08 V, 85 C;
the stack leaks 0.65 pA and 48 pA. The idle level is 0.155 of VDD at the default trim code.
The hold bench measures, for 16 whole copies of the cell per sample with ST forced to 150 mV,
the worst ratio of M1's sink to every other current into ST (the M2 stack, the gates of M3
and M4, junctions), and the row hold_ratio keeps its log above log 2 at mean - 3 sigma. When
cold, gate current is most of what reaches a stored zero (`make hold-currents` splits it by
device at every corner). The same ratio averaged with the grounded word-line over the 4/7 of the time
ACC may be high is the row hold_traffic. The write bench writes a checkerboard and then its
inverse into row 0 at the default codes, so that every cell of the row flips twice. The row
holds the drawn column and fifteen more drawn cells, each with a drawn write driver and 26 fF
for the rest of its bitline, so its word-line and read-line carry all sixteen columns. All
sixteen row drivers sit on the shared rails, and the other rows carry the other columns by
their charge. Its rows hold STB of the drawn column's one and ST of its zero below half of VDD
when RL falls and the cut ends, and count a cell as failed when a written one's ST is below 0.9
of VDD, or a written zero's above 0.1 of VDD, at the next access. A written one reaches ST only
as WL less M1's threshold, so at ss the word-line must be at VDD well before RL falls: its
driver takes the 34 fF line to 90% of VDD 1.0 ns after ACC at ss, 1.3 ns before RL falls. The
level of a stored zero at rest (hold_zero) is the
operating point of the column with its drivers and ladder, which is the steady state that a
long transient approaches. Under traffic, the hold_burst bench makes 200 back-to-back writes
and reads of ones to row 0 of one column through the sequencer while fifteen rows hold zeros,
and then reads them back.

### Drawn column

One column is drawn in Magic by layout/column.tcl and layout/sense_amp.tcl (`make layout`, batch
Magic with the kit's own device generators; no GDS is committed). It holds the sixteen cells,
the write driver with its discharge switch, and the sense amplifier, under the kit's logic
rules. Row 0 sits next to the periphery, and WL, RL and the VDD and VSS rails cross the column
so that sixteen columns abut.

![Drawn column, periphery on the left](doc/column_layout.png)

The picture is made by `make layout_png` (scripts/column_png.py) from the GDS of `make layout`.

| Cell | Size (um) | Area (um2) | Wiring (fF) |
|---|---|---|---|
| column | 13.5 x 109.5 | 1478 | 214 |
| bitcell | 13.5 x 4.0 | 54 | 6.1 |
| write_driver | 13.5 x 13.7 | 185 | 34.6 |
| sense_amp | 10.0 x 29.8 | 298 | 76.6 |

The write driver sets the column's width. Its twelve devices sit in two rows with Metal2 links
between their Metal3 channels, and the cell's own devices take only the left 4.5 um of its
13.5 um. In the sense amplifier the input pair and the latch NMOS are split into fingers in
A B B A order with shorted dummies at both ends, the two sample capacitors share one bottom
plate side by side, and BL and VREF reach the samplers on shielded Metal4 tracks of equal
length. Every cell row has a substrate tie and a well tie.

The column has its own configuration, signoff/column.toml, of kind analog. It runs the kit's
DRC deck, LVS against ip/column.sp (151 devices), extraction of capacitance only, and one row
on the column alone: benches/column.sp writes a one and a zero into rows 0 and 15 through the
extracted column with kit-cell drivers and reads them back, at all five corners. The extracted
bitline carries 28.0 fF of wiring, 15.3 fF of it to ground, against the 6 fF estimated for the
schematic. In signoff/rumzo.toml the column and its three parts have their layout key, so
every bench that uses them simulates the extraction, while macro_schematic still includes the
schematics with their wire estimates (ip/column_schematic.sp). The estimated loads of the
word-lines, read-lines, WR_EN and BL_FLOAT across the array are this column's share in the
schematic view, because the drawn column carries those wires itself.

scripts/kit_rules.tcl measures two of the kit's rules on the drawn column's GDS: LU.b (the
farthest point of any N+ active outside a well from its nearest substrate tie) and the space
beside wide lines on Metal1 to Metal5 and TopMetal2. `make kit-rules` prints both, and CI runs
it on the column after sign-off. On the column it gives 2.43 um against 20 um for LU.b and a
least margin of 0.08 um (0.30 um of space beside a 0.5 um Metal1 line) for the wide-metal rule.
The script's tests, in tests/cases/kit_rules/, are small layouts written as text.

### Crossings

Outside CI, `make crossings` runs each block's shortest bench (ladder, idlebuf, sa, write,
hold, seq_cosim and read) on the schematic at four corners that the specification's ranges
allow and the sign-off corners do not visit: sf at 1.32 V and -20 C, ff at 1.08 V and 85 C, ss
with fast passives and ff with slow passives. doc/crossings.md holds every row at each of them
(runs of 2026-12-25, 3 fixed-seed samples for the rows that take samples). Every block works
at every crossing and the read cycle stays under 6.8 ns. The hold ratio rows miss at the two
cold crossings as they do at ss, and the standby VIDLE error reaches 11.2 mV against 9 mV at ff
with slow passives. Both are listed in signoff/pending.

### Files

| Path | Content |
|---|---|
| ip/ | one block a file: bitcell, decoder, wl_driver (with the shared wl_rails), rl_driver, write_driver, sense_amp, ladder, idle_buffer; column.sp, column_schematic.sp and rumzo.sp are typed out by scripts/netlists.tcl |
| layout/ | the column's layout script and the sense amplifier's |
| rtl/ | the sequencer and its d_cosim top |
| benches/ | ngspice decks, the bench requester and the logic testbenches |
| scripts/ | netlist generator, the sequencer's logic and reset benches, the command bench of macro_schematic, the kit-rule measurement, the column picture, and the runners of `make hold-currents`, `make standby-split`, `make crossings` and the result tables of `make march` and `make macro-mismatch` |
| flow/ | the sequencer's synthesis to kit cells, its stock-flow configuration, constraints and runner, and the cell-count parser |
| signoff/ | the macro's configuration, the drawn column's configuration, the locked limits and the pending list |
| tests/ | the project's own tests (`tclsh tests/run.tcl`), their cases and the planted faults |
| doc/ | the design review table, the design failures met, the crossings, March C- and macro mismatch tables, and the column picture |