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
                    [ single-ended StrongARM + SR latch ] <--------------+
                               |
                             DOUT[15:0]
```

## Results

Every figure below comes from the schematic (no part of the macro is drawn yet) and from
`signoff sim` runs of one bench at one corner made on 2026-12-23, unless the CI run is named.
Mismatch figures use 30 fixed-seed samples.

| Row | Limit | Figure | Corner | Run | Status |
|---|---|---|---|---|---|
| function_tt, checkerboard and inverse on all 16 words | 0 bits | 0 bits | tt | macro | met |
| checkerboard (and checkerboard_schematic) | 0 bits | 0 at tt, ff, sf, fs; 256 at ss | all | macro, CI run of 2026-12-24 | missed at ss |
| read_cycle, clock edge to latched data | 8 ns at ss | 6.47 ns at tt; at ss the ones read as zero and the figure is withheld | ss | read, CI run of 2026-12-24 | missed |
| sense_margin, mean - 3 sigma | 40 mV | 197 (tt), 216 (ff), 176 (sf) mV; 10 of 30 samples unresolved at ss, 1 at fs | all | sense, on its own 16-cell bitlines, CI run of 2026-12-24 | missed at ss and fs |
| hold_zero, mean + 3 sigma | 150 mV | 7.9 (sf), 2.8 (ff), 1.0 (tt) mV; 320 mV at ss | all | hold, CI run of 2026-12-24 | missed at ss |
| hold_one | every sample | every sample | all | hold, CI run of 2026-12-24 | met |
| standby, 75% zeros, ladder included | 400 nA | 212 nA | tt | standby | met |
| standby_hot (stretch) | 2 uA | 17.5 uA | ff | standby | missed |
| energy per access, two reads per write | 3 pJ | 3.92 pJ (sequencer 2.37 pJ) | tt | energy, CI run of 2026-12-24 | missed |
| ladder_current | 100 nA | 52.3 nA (91.5 nA at ff) | all | ladder | met |
| idle_buffer_stability, phase margin | 60 deg | 66 to 74 deg | all | idlebuf | met |
| idle_buffer_startup | 5 mV | 1.5 to 2.7 mV | all | idlebuf | met |
| sequencer_bench, failures | 0 | 0 over 6169 accesses and all 512 codes | - | sequencer | met |
| sequencer_reset, unknown outputs | 0 | 0 | - | sequencer (Icarus) | met |
| sequencer_violations | 0 | 0 | - | seqflow | met |
| sequencer_slack_slow | 0 ns | -0.48 ns | slow library | seqflow | missed |
| sequencer_slack_fast | 0 ns | +0.18 ns | fast library | seqflow | met |
| model_agreement | 10% | no model yet | - | - | open |
| hold_ratio (project), log10 of worst of 16, mean - 3 sigma | 0.301 | 0.61 (sf), 0.92 (ss), 1.96 (ff), 2.15 (tt) | all | hold, CI run of 2026-12-24 | met |
| hold_traffic (project), the same at an idle share of 3/7 | 0.301 | 0.25 (sf), 0.56 (ss), 1.60 (ff), 1.79 (tt) | all | hold, CI run of 2026-12-24 | missed at sf |
| idle_sag (project) | 10 mV | 10.3 to 12.1 mV (11.2 at tt) | all | macro, CI run of 2026-12-24 | missed |

The cell's load PMOS leaks 2.0 pA at tt, 27 C and 136 pA at sf, 1.08 V, 85 C as a single
0.15/0.13 um device, and 0.65 pA and 48 pA as the two-device stack that the cell uses (leak
bench, ST at 150 mV). The idle level at the default trim code 10 is 0.155 of VDD: 186 mV at tt
and 168 mV at sf (ladder bench).

Items not met or not built are listed, each with its reason, in signoff/pending, which CI
prints first.

### Simulation time

| Bench | CPU time at one corner (tt) |
|---|---|
| macro (64 accesses, 579 ns) | 20.3 min |
| macro_schematic | the same deck, about 20 min |
| read (18 accesses) | 6.8 min |
| energy | 7.4 min |
| standby | 2.5 min |
| sense | 37 s a sample, 30 samples a corner |
| hold | 15 s a sample, 30 samples a corner |
| seq_cells | 3 min |
| seqflow | 2.3 min |
| sequencer | 12 s |
| ladder, idlebuf, sa, leak | under 15 s each |

The whole CI run on a clean clone of 2026-12-24 took 75.5 minutes of wall time and 512 CPU
minutes on 8 cores, against the 30 minutes aimed at. The ten whole-macro runs (macro and
macro_schematic at five corners, about 20 CPU minutes each) and the hold bench at ss (90 s a
sample) take most of it. That run ended SIGNOFF FAIL, on rows that were not yet on the pending
list (checkerboard and checkerboard_schematic at ss, sense_margin, hold_zero at ss); they are on
it now. The read bench then reported a negative cycle at ss, where the ones read as zero; it now
withholds the figure when any bit is wrong.

## Commands

    make sim     # the macro at typical: checkerboard and inverse, with its figures
    make test    # what CI runs: the project's own tests, then `signoff run` on each configuration

Both need the tool `signoff`, the project's sign-off command, which is installed on the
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
| RST_N | input | asynchronous reset of the sequencer; clears KEEP |
| REQ | input | access request, sampled on the rising CLK edge while READY is high |
| WE, ADDR[3:0], DIN[15:0] | input | write enable, word address and write data, held from REQ until READY rises (there are no input registers) |
| DOUT[15:0] | output | read data, held by the sense latches until the next read |
| READY | output | high when the next request can be taken |
| T_DIS[1:0], T_CUT[1:0], T_WL[2:0], T_SNS[1:0] | static input | phase lengths, code plus one cycle each; defaults 0, 0, 2, 0 |
| TRIM[1:0] | static input | idle-level trim; default 2'b10 |

Standby is entered with the clock running for at least 8 cycles after READY rises, or with
RST_N low, so that KEEP has fallen and the idle buffer is off.

### Operation

At rest every word-line sits at VIDLE through its idle switch, every read-line is low, every
bitline is held at ground by its discharge switch, and the sense latches hold the last data.

A read takes DIS (bitlines held, decoder settling), CUT (the row's RL rises and opens the
cell's loop), WL (bitlines float, the row's WL goes to VDD and ACC grounds the other fifteen),
SNS (WL back to ground) and one FIRE cycle in which SA_EN fires the sense amplifiers against
VREF. A stored one charges its bitline through M1 towards VDD less a threshold, and a stored
zero leaves it at ground. A write takes DIS, CUT, a WL phase of at least two cycles in which
the write drivers drive each bitline, and a HOLD cycle in which the word-line falls while the
drivers still hold the bitlines. RL falls for the last WL cycle of a write, so that a written
zero can pull STB up through M4 and M5. The sequencer adds rest cycles so that ACC is low for
at least 3/7 of the time over back-to-back accesses, whatever the phase codes.

### Cell

| Device | Size (um) | Role |
|---|---|---|
| M1 | NMOS 0.15/0.2 | access, between BL and ST; its leakage at VIDLE holds a zero |
| M2 | two PMOS 0.15/0.13 in series | load of ST, gate STB |
| M3 | NMOS 0.15/0.13 | driver of STB |
| M4 | PMOS 0.3/0.13 | load of STB, in series with M5 |
| M5 | PMOS 0.3/0.13 | loop cut, off while RL is high |

The cell's most important number is M2's off-current, because a zero holds only while M1 at
the idle level sinks more than M2 sources. Measured by the leak bench (schematic, ST at
150 mV), a single 0.15/0.13 um PMOS leaks 2.0 pA at tt, 27 C and 136 pA at sf, 1.08 V, 85 C;
the stack leaks 0.65 pA and 48 pA. The idle level is 0.155 of VDD at the default trim code.
The hold bench measures, for 16 M1 and M2 pairs per sample with ST forced to 150 mV, the
worst ratio of M1's sink to M2's source, and the row hold_ratio keeps its log above log 2 at
mean - 3 sigma. The same ratio averaged with the grounded word-line over the 4/7 of the time
ACC may be high is the row hold_traffic.

### Files

| Path | Content |
|---|---|
| ip/ | one block a file: bitcell, decoder, wl_driver (with the shared wl_rails), rl_driver, write_driver, sense_amp, ladder, idle_buffer; column.sp and rumzo.sp are typed out by scripts/netlists.tcl |
| rtl/ | the sequencer and its d_cosim top |
| benches/ | ngspice decks, the bench requester and the logic testbenches |
| scripts/ | netlist generator, sequencer synthesis, logic bench and flow scripts, the command bench of macro_schematic |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | the project's own tests (`tclsh tests/run.tcl`) |
| doc/ | the design review table and the design failures met |
