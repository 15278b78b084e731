Design review
=============

The plan was reviewed before design work by reading it against the specification and the
locked limits, and a second reading of the plan added five cases (S1 to S5). R11 to R15 come
from the review of the first cut, whose other findings are taken up with the corners. R17 to
R22 come from the review of the drawn column (R18 and R21 are taken up with the idle level), and
Q1 to Q6 from a review of the sequencer's change to flop outputs, made on its first structure by
reading it and running its failing cases on the kit-cell netlist and in Icarus. Q7 is the
sequencer's miscount once its nets carried wire, and Q8 to Q10 come from a review of its
restructure, made by running failing cases in Verilator, Icarus and OpenSTA, on the routed
netlist and once on transistors. Each finding
below gives the failing case, its severity, what was done, and the test or run that covers
it. "Pending" means the covering bench is not built yet and the item is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Stored zeros of unaccessed rows drift up under back-to-back traffic while ACC grounds
       their word-lines.
     - serious
     - ACC grounds unselected word-lines only while a bitline floats or is driven (WL and SNS
       of a read, WL and HOLD of a write). The sequencer adds rest cycles so that ACC is low
       at least 3/7 of the time for every pin code.
     - hold_traffic row (hold bench, 30 samples a corner); sequencer bench checks the idle
       share for all 512 codes; hold_burst, hold_burst_peak and hold_burst_read rows at sf, fs
       and ff (hold_burst bench, 200 accesses, nominal devices). Their 30-sample runs are
       pending (hold_burst_samples).
   * - R2
     - The idle buffer cannot return the word-line charge of back-to-back accesses.
     - serious
     - Class-AB idle buffer, 20 pF of cap_cmim on VIDLE (10 pF until the drawn column showed
       28 fF of wire on each word-line), KEEP held for a six-cycle tail.
     - idle_buffer_stability and idle_buffer_startup rows (idlebuf bench); idle_sag row
       (macro bench).
   * - R3
     - Clocked input registers alone exceed the 3 pJ energy row.
     - serious
     - No input registers; six flops behind sg13g2_lgcp_1.
     - sequencer bench (flop count from synthesis); energy row.
   * - R4
     - The sequencer misses 1 GHz at the slow library corner.
     - serious
     - At most two kit gates between flops, static pins as false paths. The routed sequencer
       still misses by 0.06 ns (sequencer_slack_slow).
     - seqflow slack rows.
   * - R5
     - The ladder draws more than 100 nA at ff, bcs, 85 C.
     - serious
     - 23 Mohm of rhigh at tt.
     - ladder_current row at every corner.
   * - R6
     - Standby and the hold ratio cannot both be met with a minimum single load PMOS.
     - serious
     - M2 is a stack of two PMOS, and M1 is 0.2 um long, whose leakage per width is four
       times that of 0.13 um, so the idle level stays low. See the hold section of the
       datasheet for the measured currents.
     - hold_zero, hold_ratio rows; standby row on the same cell and trim.
   * - R7
     - KEEP stays high when the clock stops inside its tail.
     - serious
     - Standby is entered with the clock running 8 cycles after READY, or with RST_N low,
       which clears KEEP.
     - sequencer bench assertion; standby row.
   * - R8
     - Zero-length phase codes break the cell.
     - moderate
     - Each phase lasts its code plus one cycle; a write's WL phase lasts at least two.
     - sequencer bench over all 512 codes.
   * - R9
     - Write bitlines rise while unselected word-lines sit at the idle level.
     - moderate
     - Write bitlines are driven only under ACC.
     - sequencer bench; hold_burst and hold_burst_peak rows, whose burst writes ones. The
       bench shows a lift of the column's zeros during each write at ff and fs that this fix
       does not remove (pending, write_lifts_zeros).
   * - R10
     - Sign-off does not fit in 30 minutes.
     - moderate
     - The macro benches clock the sequencer from an XSPICE oscillator, so the 1 GHz clock
       adds no analog breakpoints, and ngspice keeps its normal truncation tolerance with
       d_cosim (xtrtol=7). The macro decks use trapezoidal integration, the hold bench takes
       an operating point instead of a 10 ms transient, and the sense bench bisects the offset
       in short runs. The CI run of 2026-12-24 at 21:29 still took 41.4 minutes and 276 CPU
       minutes, against 30 and 240, 197 of them in the ten macro runs. Open until the column
       has fewer devices (ci_cpu in the pending list).
     - CI wall time and each bench's minutes in the README.
   * - R11
     - Stored ones set standby at ff: 64 ones draw about 15 uA of 18.1 uA through M1 with its
       gate at 0.155 VDD.
     - serious
     - Not mended. The split by supply is measured, and a bank of diode-connected M1
       replicas fixes M1's current but not the hold ratio, so the fixed fraction stays for now.
     - make standby-split at tt and ff; standby_hot (stretch) prints 17.5 uA.
   * - R12
     - M4's gate current lifts a stored zero at ss, and the hold fixture could not see it.
     - serious
     - M4 is the minimum 0.15/0.13 um, and the fixture counts every current into ST. hold_zero
       at ss is met (124 mV). The ratio rows now miss at ss and sf, because the fixed idle level
       is too low when cold; listed.
     - hold_zero, hold_ratio and hold_traffic rows (hold bench, 30 samples a corner); make
       hold-currents splits the currents by device.
   * - R13
     - A written one has no margin at ss: ST reaches only 0.54 V, the old M3 cannot pull STB
       down before RL falls, and every one of the checkerboard reads as zero.
     - serious
     - M3 was made 0.3/0.3 um (lower threshold, trip 0.46 V at ss) and M4 the minimum
       0.15/0.13 um. STB was then at 0.1 mV when RL fell at ss (W1 below for the present cell).
     - write_one, write_zero (write bench, 30 samples at ss) and write_errors at every corner;
       checkerboard at ss.
   * - R14
     - The sense bench's offset staircase did not straddle VREF, so offsets below about
       -8 mV were lost (10 of 30 samples at ss).
     - serious
     - The bench bisects the input between -96 and +96 mV about VREF (nine sigma of the drawn
       amplifier's offset at tt), one firing a run, and fails a sample whose offset lies
       outside that range. It now reads two drawn columns and the ladder block.
     - sense_margin row, 30 samples a corner; tests of the post script with offsets of both
       signs and garbled input.
   * - R15
     - The two-tail amplifier's tail lifts the sampled inputs by 181 to 396 mV, by an amount
       that depends on the data, and the StrongARM that the specification names was replaced
       without review.
     - serious
     - Not mended. Three StrongARM attempts failed (the last decides in 874 ps at ss and lifts
       the gates by under 1 mV, but its PMOS inputs near ground give an offset sigma of 19 to
       30 mV), so the two-tail latch is kept and listed.
     - sa_decision and sa_kickback rows at every corner (sa bench, extracted amplifier on the
       drawn column's bitline load); sense_margin with 30 samples a corner on the extracted
       column; sense_amp_topology in the pending list.
   * - D1
     - Review of the idle level on a diode foot (a study, kept apart): its idle buffer and
       start-up figures were taken with 10 pF on VIDLE. With 20 pF the phase margin at ss is
       74.7 deg and VIDLE settles within 1 mV 770 us after a 10 us supply ramp at ss, against
       588 us with the fixed fraction.
     - moderate
     - Figures rerun on the merged design; the start-up time belongs to the power-up item.
     - idlebuf rows; the ramp deck of the study.
   * - D2
     - Review of the diode foot: the idle sag rises at ss with the higher idle level there
       (17.3 mV on the drawn column).
     - moderate
     - Listed under idle_sag; the fix is the buffer's load regulation, not the idle level.
     - idle_sag row (macro bench, extracted column).
   * - D3
     - Review of the diode foot: at the sf, 1.32 V, -20 C crossing hold_traffic is still
       0.19 decades, and at ff with slow resistors the standby VIDLE error is 10.0 mV.
     - minor
     - Both better than with the fixed fraction, both listed (crossing_cold_hold,
       crossing_ff_wcs).
     - review runs at the crossings, 3 samples.
   * - R17
     - The synthesised sequencer miscounted at ss (2 DIS, 5 WL and no SNS cycle), READY pulsed
       for about 100 ps a cycle early, and every macro bench ran the RTL with 50 ps of delay.
     - serious
     - Every output is a flop's Q, the phases are one-hot, and the read cycle is taken with the
       kit-cell sequencer. With at most two kit gates between flops (Q7) it counts every phase
       and makes no READY pulse at every corner, with 1.5 fF of wire on each net.
     - seq_cells rows at every corner (phase lengths, READY pulses, extra edges, clock to
       SA_EN); read bench at ss on the kit-cell sequencer and the extracted column; seqflow.
   * - R19
     - Reads at ss with T_WL = 0 and 1 read 16 of 32 bits wrong.
     - serious
     - The sequencer holds a read's and a write's WL phase at 3 cycles or more whatever T_WL,
       so every code is legal (Read phase codes). On kit cells at ss every code read right, and
       so did a copy with the floor lowered to 2 cycles (nominal devices, 6.67 ns); the floor
       stays at 3 until the sense margin is sampled with a 2-cycle phase.
     - sequencer bench over all 512 codes (the floors); make read-codes (Read phase codes);
       read_errors at ss.
   * - R20
     - RST_N taken low in the WL phase of a read or a write dropped RL, WR_EN and BL_FLOAT
       with ACC while the selected word-line floated high over a grounded bitline, and READY
       read high through reset (read from the landed design, then run).
     - moderate
     - RST_N clears WL_EN, SA_EN and READY at once, so the selected word-line goes to ground
       under ACC, and ACC, RL_EN, BL_FLOAT and WR_EN a cycle later. READY stays low in reset.
     - reset bench at tt (kit-cell sequencer, extracted column): reset_in_word_line,
       other_words_changed (0 of 208 cells) and ready_high_in_reset rows.
   * - R22
     - Wrong bits were counted inside the co-simulation, which loses step with ngspice: 256
       wrong bits in a run whose DOUT levels were all right.
     - serious
     - The requesters put out the expected bits and a strobe, and each deck compares every
       DOUT with them on the analog side (bit_errors), with the requester's count beside it
       (model_bit_errors) and the lost steps of each run (desyncs). A d_cosim output delay of
       100 ps removed the lost steps at the requester's edges (39 to 0 in the macro at tt);
       those left at the sequencer's edges are listed (cosim_desyncs).
     - function_tt, checkerboard, checkerboard_schematic, hold_burst_read and read_errors on
       the analog count; tests of the bit count and of the requesters; the planted fault
       column_wl_rl_swapped (one cell of column 5 that loses a one when read) fails
       function_tt; March C- at every corner (make march, March C- results).
   * - Q1
     - Review of the new sequencer (one-hot, three clock gates): with RST_N low and the clock
       stopped, ACC, RL_EN, BL_FLOAT, WR_EN and KEEP stayed high, which is R7 again.
     - serious
     - KEEP clears at once, and the other four clear through two kit delay cells on RST_N, so
       no clock is needed.
     - reset test in Icarus with the clock stopped (fails on an output left high); reset bench.
   * - Q2
     - Review of the new sequencer: it miscounted at ss and took 8.25 pJ per access.
     - serious
     - See R17. The phase and output flops are clocked only on phase ends and requests, and the
       sequencer takes 9.64 pJ with wire on its nets against 1.2; the energy row is listed.
     - seq_cells rows; energy bench.
   * - Q3
     - Review of the new sequencer: the three clock gates ran through reset (504 uA at tt).
     - moderate
     - Both clock gates are off in reset unless REQ is high.
     - seq_cells; reset test.
   * - Q4
     - Review of the new sequencer: RST_N falling within about 0.1 ns before the edge that
       starts a read's WL phase leaves a runt of up to 1.03 V on WL_EN.
     - moderate
     - Not mended; RST_N is asynchronous and the README says that a reset this close to an edge
       can leave a runt on WL_EN or ACC. Only the accessed word is exposed.
     - none yet.
   * - Q5
     - Review of the new sequencer: a write of a one with a 2-cycle WL phase (T_WL = 0 or 1)
       left STB at 1.04 of VDD at ss when the cut ended.
     - moderate
     - A write's WL phase is held at 3 cycles or more, like a read's.
     - sequencer bench and monitor tests (write_floor, write_floor_short).
   * - Q6
     - Review of the new sequencer: the energy bench divided 8 accesses by 9, the standby bench
       stopped the clock 6 cycles after READY, and an all-zero phase state never returned to
       READY.
     - minor
     - The energy window counts from the right READY edges, the standby clock stops 8 cycles
       after READY, and READY's next state is the NOR of the other phases.
     - energy bench; standby_clock_stop and standby_keep_low rows; monitor tests.
   * - Q7
     - With 1.5 fF of wire on each net the kit-cell sequencer miscounted at ss.
     - serious
     - At most two kit gates between flops (Design failures, Sequencer).
     - seq_cells rows, also at ss and 85 C; read bench at ss.
   * - Q8
     - Review of the restructure: the flow repaired hold against the CTS tree on CLK, then
       removed the tree, and a delay cell left on REQ took the routed slow-library slack to
       -0.11 ns.
     - serious
     - The tree is removed before timing is repaired, and the nets of the two reset buffers
       are kept. The routed sequencer misses by 0.06 ns (listed).
     - seqflow slack rows.
   * - Q9
     - Review of the restructure: READY and IDLE held one state in two flops on two clocks,
       so a late READY capture would leave the phase group out of step and hang the sequencer.
     - serious
     - Both flops take the same D on the timer gate's own output.
     - seq_cells rows at every corner.
   * - Q10
     - Review of the restructure: both clock gates passed every edge in reset while CLK ran.
     - moderate
     - STEP follows RST_N, and the timer runs after release only while READY is low.
     - reset test in Icarus (fails on any gated edge in a reset with CLK running).
   * - N1
     - The README omitted that the standby figure needs CLK stopped and excludes the
       sequencer's kit-cell leakage.
     - minor
     - Both are stated in the Ports section and the standby row.
     - README.
   * - W1
     - At ss with mismatch, 6% of written ones fell back to zero, because the word-line rose
       late on its sixteen-column load.
     - serious
     - Faster word-line driver, and M3 at 0.3/0.5 um.
     - write_errors_mismatch (full-row write bench), make macro-mismatch.
   * - S1
     - hold_zero can pass while several of the 256 cells cannot hold a zero, since 30 samples
       rarely contain a 1.6% cell.
     - serious
     - Each hold sample measures 16 M1 and M2 pairs with ST forced to 150 mV and reports the
       worst ratio, and the row takes mean - 3 sigma of its log.
     - hold_ratio and hold_traffic rows at every corner.
   * - S2
     - Leakage of the 16 word-line drivers pulls the unbuffered idle level away in standby.
     - serious
     - The 16 pull-ups and ground switches share one header and one footer that are off at
       rest, which brought the standby VIDLE error at ff from about 95 mV to about 6 mV in
       the hold bench.
     - standby_vidle_error row on the hold bench (all 16 drivers on the ladder, buffer off,
       30 samples a corner): 8.3 mV at ff against 9 mV, mean + 3 sigma.
   * - S3
     - A write has no hold time between word-line fall and bitline discharge.
     - serious
     - A HOLD cycle follows the write's WL phase: WL_EN falls while WR_EN still drives the
       bitlines.
     - sequencer bench; function_tt on the macro.
   * - S4
     - The longest phase setting is not the worst case for zeros under traffic.
     - serious
     - Rest cycles keep the idle share at 3/7 or more for every code.
     - sequencer bench over all 512 codes; hold_burst_longest row at sf, codes 0, 0, 7, 3.
   * - S5
     - READY accepts accesses long before VIDLE and VREF exist after power-up.
     - serious
     - Not yet: a minimum time from valid VDD to the first request is to be stated in the
       datasheet and shown by a supply-ramp run.
     - pending (power_up).

The sense amplifier was changed from the planned StrongARM to a two-tail latch with sampled
inputs after the StrongARM kicked the floating bitline by over 100 mV and stalled at ss,
-20 C (see Design failures, Sense amplifier). That change of the architecture has not had its own review yet
and is on the pending list.
