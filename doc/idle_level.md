# Idle level on a diode foot (study, not in the design)

This scheme is kept on the branch idle-level-foot and is not part of the macro yet: with it, the
schematic macro at fs stopped on a time step too small in the KEEP buffer at 91 ns (CI run of
2026-12-25 at 02:32), so the fixed fraction of VDD stays until that run passes.

The idle word-line level VIDLE used to be a fixed 0.155 of VDD. It now rides on the foot of
the ladder, where two narrow, long NMOS in diode connection sit under the 1000-rung string
to VDD. A 500-rung bottom string across the diodes carries the taps, so every tap is a fixed
fraction of the foot voltage. The foot falls by about 0.5 mV/K and is higher for a slow NMOS,
so the idle level rises where M1 sinks least (ss, -20 C) and falls where the stored ones
leak most (ff and fs, 85 C). The default code takes 423 of the 500 rungs, 0.846 of the foot.

| Tap | Rungs of the bottom string | Use |
|---|---|---|
| t00 | 341 | VIDLE, TRIM 00 |
| t01 | 382 | VIDLE, TRIM 01 |
| t10 | 423 | VIDLE, TRIM 10 (default) |
| VREF | 456 | sense reference |
| t11 | 464 | VIDLE, TRIM 11 |
| foot | 500 | top of the bottom string |

The taps keep the old ratios to the default (0.806, 0.903, 1.077 and 1.097), so a trim step
is still about a tenth of the level, 19 mV at tt. The idle buffer's interface (VSEL, VFB,
VIDLE), the trim decoder and the VREF decoupling are unchanged. The ladder now holds 1500
rungs of rhigh against 1000, and the diodes are 0.15/20 um each.

## Results

All figures are from the schematic, through `signoff sim` on this machine. The
hold rows are mean - 3 sigma (hold_zero mean + 3 sigma) of 30 fixed-seed samples a corner.
The ladder, standby and idle buffer figures are nominal, and the sense figures come from 5
samples at ss. "Before" is the fixed fraction, run the same way.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| VIDLE before (mV) | 186.0 | 167.4 | 205.2 | 168.2 | 204.3 |
| VIDLE now (mV) | 200.1 | 238.3 | 168.3 | 193.3 | 172.6 |
| VREF before (mV) | 200.4 | 180.3 | 221.0 | 181.1 | 220.2 |
| VREF now (mV) | 215.7 | 256.9 | 181.3 | 208.2 | 186.2 |
| hold_ratio before (decades, at least 0.301) | 1.75 | -0.17 | 1.88 | 0.52 | 2.91 |
| hold_ratio now | 2.04 | 1.09 | 1.53 | 0.87 | 2.65 |
| hold_traffic before (decades, at least 0.301) | 1.38 | -0.53 | 1.51 | 0.16 | 2.55 |
| hold_traffic now | 1.68 | 0.72 | 1.17 | 0.51 | 2.29 |
| hold_zero before (mV, at most 150) | 0.46 | 124.3 | 2.73 | 7.28 | 0.98 |
| hold_zero now | 0.21 | 1.57 | 1.48 | 2.48 | 0.42 |
| standby_vidle_error before (mV, at most 9) | 1.34 | 0.90 | 8.32 | 5.33 | 1.07 |
| standby_vidle_error now | 0.24 | 0.02 | 7.55 | 4.49 | 0.83 |
| ladder_current before (nA, at most 100) | 52.3 | 33.8 | 91.5 | 54.5 | 67.0 |
| ladder_current now | 42.0 | 25.0 | 78.4 | 43.2 | 56.8 |
| standby before (nA) | 225.4 | | 18,432 | | |
| standby now (nA, at most 400 at tt) | 286.2 | | 9,614 | | |

Every hold row is now met at every corner, and sf is the closest, at 0.21 decades above the
traffic row. Standby at tt rises by 61 nA, because the 64 stored ones leak through M1 at a
14 mV higher gate level. At ff it falls to about half, but still misses the 2 uA stretch row.

The standby_vidle_error figure used to be VIDLE against 0.155 of VDD. The unloaded tap is no
fixed fraction of VDD any more, so the hold bench now finds it on the same ladder: a current
source takes over the rows' load (two passes, to under 0.3 pA) and the figure is the tap's
move between the two operating points. The row's description in the configuration still
names 0.155 of VDD.

### Trim codes

| Code | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 00 (mV) | 161.3 | 192.1 | 135.9 | 156.1 | 139.1 |
| 01 | 180.7 | 215.2 | 152.1 | 174.7 | 155.9 |
| 10 | 200.1 | 238.3 | 168.3 | 193.3 | 172.6 |
| 11 | 219.4 | 261.4 | 184.5 | 211.9 | 189.4 |

### Sense reference, idle buffer and traffic

VREF now rides on the foot as well, 76 mV higher at ss. The sense bench at ss (5 samples)
gives a margin of 158.8 mV (mean - 3 sigma) against 192.8 mV before, with a one's bitline
at 455 to 515 mV and a zero's at -27 mV, so the one side now sets the margin there.

The idle buffer bench's tap source now copies the new foot (two diodes, 1000 rungs above,
the tap 77 rungs below the foot). Its rows still hold, but with less room at ss.

| Idle buffer figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Phase margin before (deg, at least 60) | 69.9 | 66.2 | 73.0 | 74.0 | 72.1 |
| Phase margin now | 69.4 | 62.4 | 74.1 | 73.1 | 73.0 |
| Start-up error before (mV, at most 5) | 1.67 | 2.75 | 1.93 | 1.68 | 1.46 |
| Start-up error now | 1.73 | 3.44 | 2.56 | 1.87 | 1.98 |
| Burst sag before (mV) | 11.7 | 12.9 | 9.9 | 12.8 | 12.2 |
| Burst sag now | 12.5 | 18.5 | 7.5 | 14.6 | 9.9 |

The bench's sag grows with the level, because every word-line that returns to VIDLE takes
its charge at that level, and the macro follows it. The checkerboard (nominal) gives 0 wrong
bits at every corner. Its idle_sag is 8.1 mV at tt against 7.2 mV for the fixed fraction run
the same way, so the figures recorded in the open items for the macro runs of 2026-12-24
(11.3 mV at tt) do not compare with these. At ss the new level puts idle_sag at 11.5 mV,
over the 10 mV row, where the fixed fraction run the same way gives 9.1 mV.

| Macro figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Wrong bits now | 0 | 0 | 0 | 0 | 0 |
| idle_sag before (mV, at most 10) | 7.2 | 9.1 | | | |
| idle_sag now | 8.1 | 11.5 | 6.0 | 8.5 | 7.0 |

The hold_burst bench at sf (nominal) gives a stored zero of 17.4 mV after the burst (20.1
before), a peak of 32.0 mV (32) and 5.8 mV at the longest codes (9.7), with every bit read
back. Its `.ic` on VIDLE and VREF at 0.155 and 0.167 of VDD was removed, since the operating
point now sets them from the ladder.

### Start-up

After a 10 us supply ramp, with KEEP low and the ladder alone, VIDLE comes within 1 mV of its
final level at the times below (benches/ladder_ramp.sp, `make ladder-ramp`). The slow node is the foot: at ss the diodes carry some 7 nA, and the taps
settle through their small-signal resistance into the 10 pF on VIDLE.

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Before (us) | 234.5 | 348.5 | 143.4 | 202.5 | 209.1 |
| Now (us) | 241.5 | 451.5 | 136.5 | 238.5 | 195.8 |

## Sizing

We sized the foot with small decks of our own on nominal devices before running the benches.
The hold rows set three bounds on the default level: at least about 225 mV at ss for the
traffic row, at least about 186 mV at sf, and at most about 210 mV at tt for standby. The
last two differ by only 24 mV, while sf is 58 K hotter and 0.12 V lower in supply than tt, so
the level must barely fall with temperature between them. A slow NMOS helps, because the
diodes' threshold rises with M1's.

A wide foot diode in deep subthreshold falls by 0.8 mV/K, which gives too much at ss. A narrow,
long device at the same current runs closer to its threshold and falls by about 0.5 mV/K.
Taking the default tap at a fraction of the foot also trades ss for sf: at tt = 200 mV, the
0.15/20 um pair gives 226 to 241 mV at ss and 187 to 197 mV at sf for bottom strings of 300
to 1000 rungs. The 500-rung string keeps the tap's source resistance near the old one's, so
the standby error stays under the row. One 0.15/3 um diode varied by 6 mV (sigma, 10
samples), and the pair gives VIDLE a sigma of 1.0 to 1.3 mV in the hold bench.

## Failures met

- **Foot diodes with the default tap on the foot.** Four 0.15/10 um NMOS in parallel, with
  VIDLE at the foot itself, met every hold row (hold_traffic 0.54 at sf, 1.39 at ss) and put
  VIDLE at 129 mV at ff, but VIDLE reached 275 mV at ss. The idle buffer's phase margin
  there fell to 60.07 deg against 60, its start-up error rose to 4.08 mV and its burst sag
  to 21.8 mV. Cause: a wide diode at about 10 nA each sits deep in subthreshold and
  falls by 0.8 mV/K. Fix: two 0.15/20 um diodes and the default tap at 0.846 of the foot.
- **Taps above the foot.** With the taps on the string above the foot, VIDLE takes a share
  of VDD, which is 0.12 V lower at sf than at tt, and two codes below the default need at
  least 30 rungs. With those 30 rungs the best diode bank gave 186 mV at sf for 205 mV at
  tt, with no room left. The taps moved to a bottom string across the diodes.
- **A long bottom string.** 1000 to 2000 rungs divide the foot further, but the default tap's
  source resistance would rise to about 4.6 Mohm (estimated from the rung values, not run),
  where the hold bench's standby error of 8.3 mV at ff would likely pass 9 mV. The string is
  500 rungs.
- **Hold bench vectors after a second operating point.** ngspice starts a new plot at each
  `op`, so a `let` vector of the first was gone ("vector vi is not available"). The value is
  carried in a string variable.
- **Idle sag at ss.** The macro's idle_sag at ss is 11.5 mV against 10 (9.1 mV with the
  fixed fraction), since the sag follows the higher level there. Not mended. A lower ss level (a less steep foot) or a
  stronger buffer output would be the next step.
- **Start-up at ss is slower.** VIDLE settles in 452 us at ss against 349 us before, because
  the diodes carry little current there. Not mended. The power-up time is not stated yet.

## What was run

`signoff sim signoff/rumzo.toml` with `--schematic`, two jobs at a time, for hold (5
corners, 30 samples), ladder (5 corners), idlebuf (5 corners), standby (tt, ff) and sense
(ss, 5 samples), each before and after. hold_burst ran after only (sf, both code sets), and
its before figures are those recorded in the open items. The macro ran at every corner after
and at tt and ss before. The ladder ramp ran as `make ladder-ramp` does. The read, write, energy, macro_schematic and crossing
benches were not run. `make hold-currents` did not run with the changed hold bench.
These runs were made on the schematic before the column was drawn, with 10 pF on VIDLE. The
figures of the drawn column with 20 pF on VIDLE are in the README's results. In `signoff sim` the
tt-only standby row was also judged on the ff figure, so that run printed a miss at ff that
the configuration does not ask for.
