"""Known answers for scripts/macro_mismatch_results.py."""
import os
import subprocess
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "macro_mismatch_results.py")


def sample_log(bit_errors, strobes=32, model=None):
    model = bit_errors if model is None else model
    return (f"model_bit_errors = {model}\nidle_sag_mv = 12.5\nend_ns = 518.6\n"
            f"strobes = {strobes}\nbit_errors = {bit_errors}\n")


def results(samples, logs, exit_status=0, cpu_seconds=1200):
    """Run the script on a folder laid out as make macro-mismatch leaves it."""
    with tempfile.TemporaryDirectory() as folder:
        for sample, text in logs.items():
            run = os.path.join(folder, "ss", "spec", "macro_mismatch", f"ss_sample_{sample}")
            os.makedirs(run)
            with open(os.path.join(run, "run.log"), "w") as handle:
                handle.write(text)
            with open(os.path.join(run, "post.log"), "w") as handle:
                handle.write(f"desyncs = {sample + 2}\n")
        if exit_status is not None:
            with open(os.path.join(folder, "ss.out"), "w") as handle:
                handle.write(f"row checkerboard_mismatch\nexit_status = {exit_status}\n")
        with open(os.path.join(folder, "ss.time"), "w") as handle:
            handle.write(f"cpu_seconds = {cpu_seconds}\n")
        return subprocess.run(["python3", SCRIPT, folder, str(samples)], capture_output=True,
                              text=True, cwd=HERE)


def row(output, sample):
    return next(line for line in output.splitlines() if line.startswith(f"| {sample} |"))


class MacroMismatchResults(unittest.TestCase):
    def test_clean_samples_pass(self):
        result = results(2, {1: sample_log(0), 2: sample_log(0)})
        self.assertEqual(result.returncode, 0)
        self.assertEqual(row(result.stdout, 1), "| 1 | 0 | 0 | 32 | 3 | 12.5 |")
        self.assertEqual(row(result.stdout, 2), "| 2 | 0 | 0 | 32 | 4 | 12.5 |")
        self.assertIn("20.0 CPU minutes", result.stdout)
        self.assertIn("all 512 bits right", result.stdout)

    def test_wrong_bits_in_either_sample_fail(self):
        for logs in ({1: sample_log(15), 2: sample_log(0)}, {1: sample_log(0), 2: sample_log(26)}):
            result = results(2, logs)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("At least one sample", result.stdout)

    def test_analog_count_is_the_figure(self):
        result = results(1, {1: sample_log(3, model=0)})
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(row(result.stdout, 1), "| 1 | 3 | 0 | 32 | 3 | 12.5 |")

    def test_missing_strobes_fail(self):
        self.assertNotEqual(results(1, {1: sample_log(0, strobes=31)}).returncode, 0)

    def test_missing_sample_fails(self):
        result = results(2, {1: sample_log(0)})
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("| 2 | no result |", result.stdout)

    def test_garbled_log_fails(self):
        result = results(1, {1: "bit_errors = none\nstrobes = 32\n"})
        self.assertNotEqual(result.returncode, 0)

    def test_failed_or_unrecorded_run_fails(self):
        self.assertNotEqual(results(1, {1: sample_log(0)}, exit_status=1).returncode, 0)
        self.assertNotEqual(results(1, {1: sample_log(0)}, exit_status=None).returncode, 0)


if __name__ == "__main__":
    unittest.main()
