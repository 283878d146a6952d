import os
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import run_record  # noqa: E402

OUTPUT = """sensor ss_hot: trip_code=13, step_mv=131.13, settle_ns=60.575
sensor ss_hot mismatch: trip_code=13, step_mv=138.25..152.15(sigma 7.79), settle_ns=51.981..58.731(sigma 3.61)
row dac_step, met on the schematic: 131.127 mV (at least 40) at ss_hot
Not a sign-off. Schematic of virma_core and 2 more; runs in build/signoff/virma.sim.sensor/spec
"""


class Record(unittest.TestCase):
    def write(self, folder, name, text):
        Path(folder, name).write_text(text)

    def test_known_output(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, "sensor_ss_hot.txt", OUTPUT)
            text = run_record.record("mismatch", folder)
        self.assertIn("sensor at ss_hot", text)
        self.assertIn("     - 138.25\n     - 152.15\n     - 7.79", text)
        self.assertIn("     - 131.13\n", text)
        self.assertIn("- Row dac_step, met on the schematic", text)
        self.assertNotIn("Failed", text)

    def test_single_value_spread(self):
        self.assertEqual(run_record.spread("13"), ("13", "13", ""))
        self.assertEqual(run_record.spread("-24.78..-20.11(sigma 1.26)"), ("-24.78", "-20.11", "1.26"))

    def test_error_is_recorded(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, "ac_tt.txt", "ac tt: ngspice: Error: RHS invalid; see run.log\n")
            text = run_record.record("crossings", folder)
        self.assertIn("- Failed: ``ac tt: ngspice: Error: RHS invalid; see run.log``", text)

    def test_failed_samples_are_recorded(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, "sensor_ss_hot.txt", OUTPUT.splitlines()[0] + "\n"
                       "sensor ss_hot mismatch: 1 of 30 runs failed: the measure fall_time found nothing\n")
            text = run_record.record("mismatch", folder)
        self.assertIn("- Failed: ``sensor ss_hot mismatch: 1 of 30 runs failed", text)
        self.assertIn("     - 131.13\n", text)

    def test_garbled_figures_fail(self):
        with self.assertRaises(ValueError):
            run_record.figures("step_mv=131, settle_ns")

    def test_empty_output_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, "ac_tt.txt", "\n")
            with self.assertRaises(ValueError):
                run_record.record("mismatch", folder)

    def test_missing_outputs_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ValueError):
                run_record.record("mismatch", folder)


if __name__ == "__main__":
    unittest.main()
