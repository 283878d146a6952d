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

AC_OUTPUT = """ac {corner}: code=13, gain_db=12.329, s11_db=-17.837, gain_untrimmed_db={untrimmed}, s11_untrimmed_db=-18.551
row gain, met on the schematic: 12.3286 dB (at least 10) at {corner}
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


class Update(unittest.TestCase):
    def write(self, folder, name, text):
        Path(folder, name).write_text(text)

    def test_record_reads_back(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, "sensor_ss_hot.txt", OUTPUT)
            self.write(folder, "ac_tt.txt", "ac tt: ngspice: Error: RHS invalid; see run.log\n")
            text = run_record.record("mismatch", folder)
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, "ac_ss_cold_seed7.txt", AC_OUTPUT.format(corner="ss_cold", untrimmed="11.2"))
            updated = run_record.record("mismatch", folder, text)
            self.write(folder, "sensor_ss_hot.txt", OUTPUT)
            output = run_record.read_run(Path(folder, "sensor_ss_hot.txt"))
        self.assertIn(text.split("ac at tt\n")[1], updated)
        self.assertEqual(run_record.read_record(updated)[("sensor", "ss_hot", "")], output)

    def test_update_replaces_its_case_only(self):
        with tempfile.TemporaryDirectory() as folder:
            for corner in ("tt", "ss_cold"):
                self.write(folder, f"ac_{corner}.txt", AC_OUTPUT.format(corner=corner, untrimmed="11.0"))
            text = run_record.record("crossings", folder)
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, "ac_tt.txt", AC_OUTPUT.format(corner="tt", untrimmed="12.5"))
            updated = run_record.record("crossings", folder, text)
        runs = run_record.read_record(updated)
        self.assertEqual(list(runs), [("ac", "ss_cold", ""), ("ac", "tt", "")])
        self.assertEqual(runs[("ac", "tt", "")]["nominal"]["gain_untrimmed_db"], "12.5")
        self.assertEqual(runs[("ac", "ss_cold", "")]["nominal"]["gain_untrimmed_db"], "11.0")

    def test_second_seed_has_its_own_section(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, "ac_ss_cold.txt", AC_OUTPUT.format(corner="ss_cold", untrimmed="11.0"))
            self.write(folder, "ac_ss_cold_seed7.txt", AC_OUTPUT.format(corner="ss_cold", untrimmed="11.1"))
            text = run_record.record("mismatch", folder)
        self.assertIn("\nac at ss_cold\n-------------\n", text)
        self.assertIn("\nac at ss_cold, seed 7\n---------------------\n", text)
        self.assertNotIn("Trim\n", text)

    def test_trim_table(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, "ac_tt_iref_low.txt", AC_OUTPUT.format(corner="tt_iref_low", untrimmed="11.7"))
            self.write(folder, "sensor_ss_hot.txt", OUTPUT)
            text = run_record.record("crossings", folder)
        trim = text.split("Trim\n----\n")[1].split("ac at tt_iref_low")[0]
        self.assertIn("   * - tt_iref_low\n     - 13\n     - --\n     - 12.329\n     - 11.7\n"
                      "     - -17.837\n     - -18.551\n", trim)
        self.assertNotIn("ss_hot", trim)

    def test_trim_table_codes_under_mismatch(self):
        samples = ("ac ss_low_rc_hot mismatch: code=19..28(sigma 1.79), gain_db=11.864..12.301(sigma 0.101)\n"
                   "row gain_mismatch_corners, met on the schematic: 11.8640 dB (at least 10) at ss_low_rc_hot\n")
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, "ac_tt.txt", AC_OUTPUT.format(corner="tt", untrimmed="11.0"))
            text = run_record.record("crossings", folder)
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, "ac_ss_low_rc_hot_seed7.txt",
                       AC_OUTPUT.format(corner="ss_low_rc_hot", untrimmed="10.8").replace("\nrow", "\n" + samples + "row", 1))
            updated = run_record.record("crossings", folder, text)
            again = run_record.record("crossings", folder, updated)
        self.assertEqual(again, updated)
        trim = updated.split("Trim\n----\n")[1].split("\nac at ")[0]
        self.assertIn("   * - ss_low_rc_hot, seed 7\n     - 13\n     - 19 to 28\n     - 12.329\n", trim)
        self.assertIn("   * - tt\n     - 13\n     - --\n", trim)
        runs = run_record.read_record(updated)
        self.assertEqual(runs[("ac", "ss_low_rc_hot", "7")]["samples"]["code"], ("19", "28", "1.79"))

    def test_unknown_section_fails(self):
        with self.assertRaises(ValueError):
            run_record.read_record("Mismatch runs\n=============\n\nac at\n-----\n\n")
        with self.assertRaises(ValueError):
            run_record.read_record("Mismatch runs\n=============\n\nac at tt\n--------\n\nstray text\n")

    def test_unnamed_output_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, "summary.txt", OUTPUT)
            with self.assertRaises(ValueError):
                run_record.record("mismatch", folder)


if __name__ == "__main__":
    unittest.main()
