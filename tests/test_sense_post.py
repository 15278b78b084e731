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


class Margin(unittest.TestCase):
    def fired(self, read, threshold):
        return records(bench([read, 0.1] + [-0.02 + 0.002 * k for k in range(20)], threshold))

    def test_worse_gap_sets_the_margin_in_both_orders(self):
        figures = sense_post.margin_figures(self.fired(0.3, 0.004), self.fired(-0.1, -0.008))
        self.assertAlmostEqual(figures["margin_mv"], 100 - 8, delta=1.1)
        self.assertAlmostEqual(figures["bl_one_mv"], 500, delta=0.01)
        self.assertAlmostEqual(figures["bl_zero_mv"], 100, delta=0.01)
        self.assertAlmostEqual(figures["offset_mv"], -8, delta=1.1)
        figures = sense_post.margin_figures(self.fired(0.1, 0.004), self.fired(-0.3, -0.008))
        self.assertAlmostEqual(figures["margin_mv"], 100 - 4, delta=1.1)
        self.assertEqual(figures["read_errors"], 0)

    def test_wrong_read_is_counted(self):
        figures = sense_post.margin_figures(self.fired(-0.1, 0.004), self.fired(-0.1, -0.008))
        self.assertEqual(figures["read_errors"], 1)


class Inputs(unittest.TestCase):
    def run_post(self, path):
        return subprocess.run([sys.executable, POST, "block", path], capture_output=True, text=True)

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

    def test_good_file_prints_figures(self):
        levels = [-0.17, 0.2, -0.17, 0.1] + [-0.02 + 0.002 * k for k in range(20)]
        path = table(bench(levels, 0.003))
        try:
            result = self.run_post(path)
        finally:
            os.unlink(path)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("offset_mv = ", result.stdout)


if __name__ == "__main__":
    unittest.main()
