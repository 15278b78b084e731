import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
POST = os.path.join(HERE, "..", "benches", "sense_post.py")
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import sense_post  # noqa: E402

VDD = 1.2
PERIOD = 2e-9
RISE = 0.8e-9
WIDTH = 1e-9
EDGE = 20e-12


def enable(t):
    phase = t % PERIOD
    if phase < RISE or phase > RISE + WIDTH + EDGE:
        return 0.0
    if phase < RISE + EDGE:
        return VDD * (phase - RISE) / EDGE
    if phase < RISE + WIDTH:
        return VDD
    return VDD * (1 - (phase - RISE - WIDTH) / EDGE)


def bench(levels, threshold, delay=150e-12, kick=0.0, reference=0.2):
    """Firings at levels[k] (BL - VREF); DOUT follows BL - VREF > threshold after delay."""
    rows = []
    state = 0.0
    step = 5e-12
    for k, level in enumerate(levels):
        decide = VDD if level > threshold else 0.0
        start = k * PERIOD
        for i in range(int(PERIOD / step)):
            t = start + i * step
            phase = t - start
            bl = reference + level
            if RISE + 50e-12 < phase < RISE + WIDTH:
                bl -= kick
            if phase >= RISE + EDGE / 2 + delay:
                if decide != state:
                    state = state + (decide - state) * min(1.0, (phase - RISE - EDGE / 2 - delay) / EDGE)
            rows.append((t, VDD, enable(t), bl, reference, state))
        state = decide
    return rows


def table(rows, names=("time", "v(vdd)", "v(en)", "v(bl)", "v(vref)", "v(dout)")):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write(" ".join(names) + "\n")
    for row in rows:
        handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    handle.close()
    return handle.name


def records(rows, bitline="v(bl)", output="v(dout)"):
    path = table(rows)
    try:
        columns = sense_post.read_table(path)
    finally:
        os.unlink(path)
    return sense_post.firings(columns, "v(en)", bitline, "v(vref)", output)


BLOCK_NAMES = ("time", "v(vdd)", "v(en)", "v(bl)", "v(vref)", "v(dout)", "v(xsa.g1)", "v(xsa.g2)")

# the block bench's firings: clear, one, zero, settle, then a 2 mV staircase
STAIRCASE = [-0.17, 0.2, -0.17, 0.1] + [-0.02 + 0.002 * k for k in range(20)]

# its timed run: clear, then 40 mV above and below an offset of 3 mV
TIMED = [-0.17, 0.043, -0.037]


def with_gates(rows, lift=0.0):
    """Gate columns: G1 follows BL and rises by lift while SA_EN is high, G2 sits at VREF."""
    return [row + (row[3] + (lift if row[2] > VDD / 2 else 0.0), row[4]) for row in rows]


def block_file(runs, lift=0.0):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    for rows in runs:
        handle.write(" ".join(BLOCK_NAMES) + "\n")
        for row in with_gates(rows, lift):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    handle.close()
    return handle.name


def block_records(rows, lift=0.0):
    path = block_file([rows], lift)
    try:
        columns = sense_post.read_table(path)
    finally:
        os.unlink(path)
    return sense_post.firings(columns, "v(en)", "v(bl)", "v(vref)", "v(dout)", ("v(xsa.g1)", "v(xsa.g2)"))


SENSE_NAMES = ("time", "v(vdd)", "v(en)", "v(bla)", "v(blb)", "v(vref)", "v(douta)", "v(doutb)")


def two_bitlines(level_a, level_b, threshold_a, threshold_b, reference=0.2):
    """One run of one firing on both bitlines, with the sense bench's columns."""
    a = bench([level_a], threshold_a, reference=reference)
    b = bench([level_b], threshold_b, reference=reference)
    return [(ra[0], ra[1], ra[2], ra[3], rb[3], ra[4], ra[5], rb[5]) for ra, rb in zip(a, b)]


def bisection(offset, runs=7, span=0.064, first=-0.023):
    """Inputs that the bench's search visits for an amplifier with this offset: the first
    firing where the switch leaves the bitline, then the middle of the bracket."""
    low, high = -span, span
    target = first
    levels = []
    for _ in range(runs):
        levels.append(target)
        if target > offset:
            high = target
        else:
            low = target
        target = (low + high) / 2
    return levels


def sense_runs(read_a, read_b, offset_a, offset_b, runs=7):
    """The read, then one run per bisection step, as the sense bench writes them."""
    tables = [two_bitlines(read_a, read_b, offset_a, offset_b)]
    for level_a, level_b in zip(bisection(offset_a, runs), bisection(offset_b, runs)):
        tables.append(two_bitlines(level_a, level_b, offset_a, offset_b))
    return tables


def sense_file(tables):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    for rows in tables:
        handle.write(" ".join(SENSE_NAMES) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    handle.close()
    return handle.name


def sense_figures(tables):
    path = sense_file(tables)
    try:
        return sense_post.sense_figures(sense_post.read_tables(path))
    finally:
        os.unlink(path)


def searched(offset, runs=7):
    return records(bench(bisection(offset, runs), offset))


class Staircase(unittest.TestCase):
    def test_offset_is_the_turning_input(self):
        levels = [-0.020 + 0.002 * k for k in range(20)]
        offset = sense_post.staircase_offset(records(bench(levels, 0.0071)))
        self.assertAlmostEqual(offset, 0.007, delta=0.0011)

    def test_negative_offset(self):
        levels = [-0.020 + 0.002 * k for k in range(20)]
        offset = sense_post.staircase_offset(records(bench(levels, -0.0129)))
        self.assertAlmostEqual(offset, -0.013, delta=0.0011)

    def test_offset_outside_the_staircase_fails(self):
        levels = [-0.020 + 0.002 * k for k in range(10)]
        with self.assertRaises(sense_post.MeasureError):
            sense_post.staircase_offset(records(bench(levels, 0.05)))

    def test_falling_staircase_fails(self):
        levels = [0.020 - 0.002 * k for k in range(20)]
        with self.assertRaises(sense_post.MeasureError):
            sense_post.staircase_offset(records(bench(levels, 0.0)))

    def test_decisions_that_flip_back_fail(self):
        fired = records(bench([-0.004, -0.002, 0.0, 0.002, 0.004], 0.0))
        fired[4]["one"] = False
        with self.assertRaises(sense_post.MeasureError):
            sense_post.staircase_offset(fired)


class Search(unittest.TestCase):
    def offset(self, fired):
        return sense_post.search_offset(fired, sense_post.RESOLUTION)

    def test_positive_offset(self):
        self.assertAlmostEqual(self.offset(searched(0.0137)), 0.0137, delta=0.0007)

    def test_negative_offset(self):
        self.assertAlmostEqual(self.offset(searched(-0.0213)), -0.0213, delta=0.0007)

    def test_known_offsets_across_the_range(self):
        for step in range(-8, 9):
            offset = 0.0073 * step + 0.0004
            self.assertAlmostEqual(self.offset(searched(offset)), offset, delta=0.0007)

    def test_offsets_near_both_ends(self):
        for offset in (-0.0605, 0.0605):
            self.assertAlmostEqual(self.offset(searched(offset)), offset, delta=0.0007)

    def test_order_of_firings_does_not_matter(self):
        fired = searched(0.0042)
        self.assertEqual(self.offset(fired[::-1]), self.offset(fired))

    def test_offset_above_the_range_fails(self):
        fired = searched(0.07)
        self.assertFalse(any(f["one"] for f in fired))
        with self.assertRaises(sense_post.MeasureError):
            self.offset(fired)

    def test_offset_below_the_range_fails(self):
        fired = searched(-0.07)
        self.assertTrue(all(f["one"] for f in fired))
        with self.assertRaises(sense_post.MeasureError):
            self.offset(fired)

    def test_one_below_a_zero_fails(self):
        fired = searched(0.01)
        lowest = min(fired, key=lambda f: f["bl"])
        self.assertFalse(lowest["one"])
        lowest["one"] = True
        with self.assertRaises(sense_post.MeasureError):
            self.offset(fired)

    def test_coarse_bracket_fails(self):
        with self.assertRaises(sense_post.MeasureError):
            self.offset(searched(0.01, runs=5))


class Firing(unittest.TestCase):
    def test_delay_and_direction(self):
        fired = records(bench([0.2, -0.2, 0.2], 0.0, delay=300e-12))
        self.assertEqual([f["one"] for f in fired], [True, False, True])
        self.assertAlmostEqual(fired[1]["delay"], 300e-12 + EDGE / 2, delta=6e-12)
        self.assertAlmostEqual(fired[2]["delay"], 300e-12 + EDGE / 2, delta=6e-12)

    def test_no_edge_when_dout_holds(self):
        fired = records(bench([0.2, 0.2], 0.0))
        self.assertIsNone(fired[1]["delay"])

    def test_kick(self):
        fired = records(bench([0.2, -0.2], 0.0, kick=0.011))
        self.assertAlmostEqual(fired[0]["kick"], 0.011, delta=1e-4)
        self.assertAlmostEqual(fired[0]["bl"], 0.4, delta=1e-6)

    def test_block_figures(self):
        levels = [-0.17, 0.2, -0.17, 0.1] + [-0.02 + 0.002 * k for k in range(20)]
        figures = sense_post.block_figures(records(bench(levels, 0.003, delay=250e-12, kick=0.005)))
        self.assertAlmostEqual(figures["delay_zero_ps"], 260, delta=6)
        self.assertAlmostEqual(figures["kick_one_mv"], 5, delta=0.1)
        self.assertAlmostEqual(figures["offset_mv"], 3, delta=1.1)

    def test_gate_lift(self):
        fired = block_records(bench([0.2, -0.2], 0.0), lift=0.023)
        self.assertAlmostEqual(fired[0]["lift"], 0.023, delta=1e-4)
        self.assertAlmostEqual(block_records(bench([0.2, -0.2], 0.0))[1]["lift"], 0.0, delta=1e-6)

    def test_timed_decisions(self):
        staircase = block_records(bench(STAIRCASE, 0.003))
        timed = block_records(bench(TIMED, 0.003, delay=400e-12, kick=0.006), lift=0.012)
        figures = sense_post.block_figures(staircase, timed)
        self.assertAlmostEqual(figures["decision_rise_ps"], 410, delta=6)
        self.assertAlmostEqual(figures["decision_fall_ps"], 410, delta=6)
        self.assertAlmostEqual(figures["past_offset_rise_mv"], 40, delta=1.1)
        self.assertAlmostEqual(figures["past_offset_fall_mv"], 40, delta=1.1)
        self.assertAlmostEqual(figures["kick_mv"], 6, delta=0.1)
        self.assertAlmostEqual(figures["lift_mv"], 12, delta=0.1)

    def test_slower_direction_sets_the_decision_time(self):
        staircase = block_records(bench(STAIRCASE, 0.003))
        slow_fall = block_records(bench(TIMED[:2], 0.003, delay=300e-12)) + \
            block_records(bench([0.2, -0.037], 0.003, delay=600e-12))[1:]
        self.assertAlmostEqual(sense_post.block_figures(staircase, slow_fall)["decision_ps"], 610, delta=6)
        slow_rise = block_records(bench(TIMED[:2], 0.003, delay=600e-12)) + \
            block_records(bench([0.2, -0.037], 0.003, delay=300e-12))[1:]
        self.assertAlmostEqual(sense_post.block_figures(staircase, slow_rise)["decision_ps"], 610, delta=6)

    def test_timed_firing_off_its_overdrive_fails(self):
        staircase = block_records(bench(STAIRCASE, 0.003))
        timed = block_records(bench([-0.17, 0.023, -0.037], 0.003))
        with self.assertRaises(sense_post.MeasureError):
            sense_post.block_figures(staircase, timed)

    def test_timed_firing_undecided_fails(self):
        staircase = block_records(bench(STAIRCASE, 0.003))
        timed = block_records(bench(TIMED, 0.003, delay=1.2e-9))
        with self.assertRaises(sense_post.MeasureError):
            sense_post.block_figures(staircase, timed)


class Margin(unittest.TestCase):
    def test_worse_gap_sets_the_margin_in_both_orders(self):
        figures = sense_figures(sense_runs(0.3, -0.1, 0.004, -0.008))
        self.assertAlmostEqual(figures["margin_mv"], 100 - 8, delta=0.7)
        self.assertAlmostEqual(figures["bl_one_mv"], 500, delta=0.01)
        self.assertAlmostEqual(figures["bl_zero_mv"], 100, delta=0.01)
        self.assertAlmostEqual(figures["vref_mv"], 200, delta=0.01)
        figures = sense_figures(sense_runs(0.1, -0.3, 0.004, -0.008))
        self.assertAlmostEqual(figures["margin_mv"], 100 - 4, delta=0.7)
        self.assertEqual(figures["read_errors"], 0)

    def test_larger_offset_is_reported_in_both_orders(self):
        figures = sense_figures(sense_runs(0.3, -0.3, 0.004, -0.0081))
        self.assertAlmostEqual(figures["offset_one_mv"], 4, delta=0.7)
        self.assertAlmostEqual(figures["offset_zero_mv"], -8.1, delta=0.7)
        self.assertAlmostEqual(figures["offset_mv"], -8.1, delta=0.7)
        figures = sense_figures(sense_runs(0.3, -0.3, -0.0081, 0.004))
        self.assertAlmostEqual(figures["offset_mv"], -8.1, delta=0.7)
        figures = sense_figures(sense_runs(0.3, -0.3, 0.0093, -0.0031))
        self.assertAlmostEqual(figures["offset_mv"], 9.3, delta=0.7)
        figures = sense_figures(sense_runs(0.3, -0.3, -0.0031, 0.0093))
        self.assertAlmostEqual(figures["offset_mv"], 9.3, delta=0.7)

    def test_undecided_firings_are_counted(self):
        tables = sense_runs(0.3, -0.1, 0.004, -0.008)
        self.assertEqual(sense_figures(tables)["undecided"], 0)
        for index in (2, 5):
            tables[index] = [row[:6] + ((0.6 if row[6] > VDD / 2 else 0.4) * VDD,) + row[7:]
                             for row in tables[index]]
        self.assertEqual(sense_figures(tables)["undecided"], 2)

    def test_wrong_reads_are_counted(self):
        self.assertEqual(sense_figures(sense_runs(-0.1, -0.1, 0.004, -0.008))["read_errors"], 1)
        self.assertEqual(sense_figures(sense_runs(-0.1, 0.1, 0.004, -0.008))["read_errors"], 2)

    def test_offset_outside_the_search_fails(self):
        with self.assertRaises(sense_post.MeasureError):
            sense_figures(sense_runs(0.3, -0.3, 0.004, 0.08))
        with self.assertRaises(sense_post.MeasureError):
            sense_figures(sense_runs(0.3, -0.3, -0.08, 0.004))

    def test_read_alone_fails(self):
        with self.assertRaises(sense_post.MeasureError):
            sense_figures(sense_runs(0.3, -0.3, 0.004, -0.008)[:1])

    def test_run_without_a_firing_fails(self):
        tables = sense_runs(0.3, -0.3, 0.004, -0.008)
        tables[3] = tables[3][: len(tables[3]) // 2]
        with self.assertRaises(sense_post.MeasureError):
            sense_figures(tables)


class Inputs(unittest.TestCase):
    def run_post(self, path, mode="block"):
        return subprocess.run([sys.executable, POST, mode, path], capture_output=True, text=True)

    def run_sense(self, tables, damage=None):
        path = sense_file(tables)
        try:
            if damage:
                with open(path) as handle:
                    lines = handle.readlines()
                with open(path, "w") as handle:
                    handle.writelines(damage(lines))
            return self.run_post(path, "sense")
        finally:
            os.unlink(path)

    def test_missing_file_fails(self):
        self.assertEqual(self.run_post("/nonexistent/sa_wave.txt").returncode, 1)

    def test_garbled_file_fails(self):
        path = table([(0, 1.2, 0, 0.2, 0.2, 0)] * 3)
        with open(path, "a") as handle:
            handle.write("1e-9 1.2 nan? 0.2\n")
        try:
            self.assertEqual(self.run_post(path).returncode, 1)
        finally:
            os.unlink(path)

    def test_missing_column_fails(self):
        path = table([(0, 1.2, 0, 0.2, 0.2)] * 3, names=("time", "v(vdd)", "v(en)", "v(bl)", "v(vref)"))
        try:
            self.assertEqual(self.run_post(path).returncode, 1)
        finally:
            os.unlink(path)

    def test_sense_file_prints_figures(self):
        result = self.run_sense(sense_runs(0.3, -0.1, 0.0123, -0.0271))
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(figures["offset_one_mv"]), 12.3, delta=0.7)
        self.assertAlmostEqual(float(figures["offset_zero_mv"]), -27.1, delta=0.7)
        self.assertAlmostEqual(float(figures["margin_mv"]), 100 - 27.1, delta=0.7)

    def test_missing_sense_file_fails(self):
        self.assertEqual(self.run_post("/nonexistent/sense_wave.txt", "sense").returncode, 1)

    def test_garbled_sense_file_fails(self):
        tables = sense_runs(0.3, -0.1, 0.004, -0.008)
        garbles = (
            lambda lines: lines[:200] + ["2e-9 1.2 0 0.5 0.1 0.2 garbage 0\n"] + lines[200:],
            lambda lines: lines[:200] + ["2e-9 1.2 0 0.5 0.1 nan 0 0\n"] + lines[200:],
            lambda lines: lines[:-1] + [lines[-1][:20] + "\n"],
            lambda lines: lines[1:],
            lambda lines: [],
        )
        for garble in garbles:
            result = self.run_sense(tables, garble)
            self.assertEqual(result.returncode, 1, result.stdout)
            self.assertEqual(result.stdout, "")

    def test_sense_file_without_a_column_fails(self):
        tables = sense_runs(0.3, -0.1, 0.004, -0.008)
        rename = lambda lines: [line.replace("v(doutb)", "v(doutx)") for line in lines]
        self.assertEqual(self.run_sense(tables, rename).returncode, 1)

    def test_offset_outside_the_search_prints_nothing(self):
        result = self.run_sense(sense_runs(0.3, -0.1, 0.004, -0.075))
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertIn("outside the searched range", result.stderr)

    def test_one_table_fails_the_block_post(self):
        path = table(bench(STAIRCASE, 0.003))
        try:
            self.assertEqual(self.run_post(path).returncode, 1)
        finally:
            os.unlink(path)

    def test_good_file_prints_figures(self):
        path = block_file([bench(STAIRCASE, 0.003), bench(TIMED, 0.003, delay=400e-12)])
        try:
            result = self.run_post(path)
        finally:
            os.unlink(path)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("offset_mv = ", result.stdout)
        self.assertRegex(result.stdout, r"decision_ps = 4[01]\d\.")
        self.assertIn("lift_mv = ", result.stdout)

if __name__ == "__main__":
    unittest.main()
