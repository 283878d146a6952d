import math
import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_sweeps as sweeps  # noqa: E402
from rf_figures import FigureError  # noqa: E402

BENCH_LINE = ("model tt: code=13, gain_model_db=14.321, gain_transistor_db=14.333, gain_error_high_db=0.01196, "
              "gb_ms=20.5, g_in_ms=20.3, gain_model_lo_db=9.102, gain_transistor_lo_db=9.121, "
              "gain_error_lo_db=0.019, gain_error_db=0.019, fit_residual_db=0.046")


def sweep_text(codes=range(32), landings=81):
    lines = [f"code {code} gb_ms {10 + code:.5f} g_in_ms {12 + code / 2:.5f} gain_50 14.0 gain_100 13.9 "
             f"gain_300 13.5 gain_1000 11.0 least 11.0" for code in codes]
    points = [(resistor, process) for resistor in range(-20, 25, 5) for process in range(-20, 25, 5)][:landings]
    lines += [f"landing {resistor} {process} 13" for resistor, process in points]
    return "\n".join(lines) + "\n"


class Reading(unittest.TestCase):
    def test_bench_figures(self):
        figures = sweeps.bench_figures(BENCH_LINE + "\nrow model_agreement, met\n")
        self.assertEqual(figures["code"], 13)
        self.assertAlmostEqual(figures["gain_error_db"], 0.019)

    def test_garbled_bench_line_fails(self):
        for text in ("", BENCH_LINE.replace("=14.321", "=fast"), BENCH_LINE.replace("code=13, ", ""),
                     BENCH_LINE + "\n" + BENCH_LINE, BENCH_LINE.replace("14.321", "nan")):
            with self.assertRaises(FigureError, msg=text):
                sweeps.bench_figures(text)

    def test_sweep_output(self):
        codes, landings = sweeps.sweep_output(sweep_text())
        self.assertEqual(codes[5][:2], [15.0, 14.5])
        self.assertEqual(landings[(-20, 20)], 13)

    def test_short_sweep_fails(self):
        for text in (sweep_text(codes=range(31)), sweep_text(landings=80), sweep_text().replace("least 11.0", "least nan", 1)):
            with self.assertRaises(FigureError):
                sweeps.sweep_output(text)


class Figures(unittest.TestCase):
    def test_target_between_codes(self):
        gb = {code: 0.01 * (1 + code / 10) for code in range(32)}
        self.assertAlmostEqual(sweeps.target_between(gb, 10), math.sqrt(0.02 * 0.021), places=12)
        # above the top code the step from 30 to 31 is repeated
        self.assertAlmostEqual(sweeps.target_between(gb, 31), math.sqrt(gb[31] * gb[31] ** 2 / gb[30]), places=12)

    def test_input_ohms_and_spread(self):
        self.assertAlmostEqual(sweeps.input_ohms([15.0, 20.0]), 50.0)
        self.assertAlmostEqual(sweeps.input_ohms([15.0, 20.0], 1 / 3), 40.0)
        self.assertAlmostEqual(sweeps.input_ohms([15.0, 20.0], -1 / 3), 1e3 / 15)

    def test_reflection_is_the_same_either_side(self):
        self.assertAlmostEqual(sweeps.reflection_db(100.0), 20 * math.log10(1 / 3))
        self.assertAlmostEqual(sweeps.reflection_db(25.0), 20 * math.log10(1 / 3))


    def test_worst_reflection_in_both_orders(self):
        codes = {10: [15.0, 22.0], 12: [16.0, 25.0]}
        for first, second in ((10, 12), (12, 10)):
            landings = {(0, 0): first, (5, 0): second, (20, 0): 10}
            self.assertAlmostEqual(sweeps.worst_reflection_db(codes, landings, 15, 10),
                                   sweeps.reflection_db(40.0))
        with self.assertRaises(FigureError):
            sweeps.worst_reflection_db(codes, {(20, 0): 10}, 15, 10)


class Record(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_no_outputs_fails(self):
        with self.assertRaises(FigureError):
            sweeps.record(self.folder)

    def test_failed_corner_is_recorded(self):
        (self.folder / "model_tt.txt").write_text("model tt: the command of bench model exited with 1\n")
        text = sweeps.record(self.folder)
        self.assertIn("Failed", text)
        self.assertIn("exited with 1", text)
        self.assertIn("Not run.", text)


if __name__ == "__main__":
    unittest.main()
