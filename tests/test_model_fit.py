import math
import os
import shutil
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_fit as fit  # noqa: E402
from rf_figures import FigureError, read_table  # noqa: E402

TERMS = {"gb_s": 15e-3, "ga_s": 4e-3, "g_out_s": 1e-3, "c_out_f": 0.5e-12, "g_in_s": 20e-3}
FREQUENCY = np.logspace(np.log10(30e6), np.log10(1.2e9), 33)


def two_port(terms, frequency, input_capacitance=0.3e-12):
    """y-matrices of the equation's two-port, with a capacitance at the input that the gain never sees.

    y11 carries the output's feedback through y12, which the loaded input conductance g_in takes out.
    """
    omega = 2 * np.pi * frequency
    y = np.empty((len(frequency), 2, 2), complex)
    forward = terms["ga_s"] + terms["gb_s"]
    feedback = terms["g_out_s"] * forward / (terms["ga_s"] + terms["g_out_s"])
    y[:, 0, 0] = terms["g_in_s"] + feedback + 1j * omega * input_capacitance
    y[:, 0, 1] = -terms["g_out_s"]
    y[:, 1, 0] = -forward
    y[:, 1, 1] = terms["ga_s"] + terms["g_out_s"] + 1j * omega * terms["c_out_f"]
    return y


def drive_tables(y, frequency):
    """The deck's two tables for port 1 and then port 2 driven through unequal networks."""
    tables = []
    for voltages in (((1.0, 0.3 + 0.1j)), ((0.2 - 0.05j, 1.0))):
        v = np.array(voltages, complex)
        table = {"frequency": frequency}
        for pin in (0, 1):
            current = y[:, pin, 0] * v[0] + y[:, pin, 1] * v[1]
            table[f"v{pin + 1}_re"] = np.full_like(frequency, v[pin].real)
            table[f"v{pin + 1}_im"] = np.full_like(frequency, v[pin].imag)
            table[f"i{pin + 1}_re"] = current.real
            table[f"i{pin + 1}_im"] = current.imag
        tables.append(table)
    return tables


def write_table(path, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.15e}" for value in row) + "\n")


def scaled(terms, factor):
    return {name: value * factor for name, value in terms.items()}


class Fit(unittest.TestCase):
    def test_known_terms(self):
        first, second = drive_tables(two_port(TERMS, FREQUENCY), FREQUENCY)
        frequency, y = fit.admittance(first, second)
        terms = fit.fit_terms(frequency, y)
        for name, value in TERMS.items():
            self.assertAlmostEqual(terms[name] / value, 1.0, places=9, msg=name)

    def test_drive_order_does_not_matter(self):
        first, second = drive_tables(two_port(TERMS, FREQUENCY), FREQUENCY)
        frequency, forward = fit.admittance(first, second)
        frequency, backward = fit.admittance(second, first)
        self.assertTrue(np.allclose(forward, backward, rtol=1e-12, atol=0))

    def test_gain_equation(self):
        # 19 mS over 5 mS at low frequency, and the pole at 5 mS / (2 pi 0.5 pF)
        self.assertAlmostEqual(float(fit.gain_db(TERMS, 1.0)), 20 * math.log10(3.8), places=6)
        pole = 5e-3 / (2 * math.pi * 0.5e-12)
        self.assertAlmostEqual(float(fit.gain_db(TERMS, pole)), 20 * math.log10(3.8 / math.sqrt(2)), places=6)

    def test_residual_of_the_equation_itself(self):
        y = two_port(TERMS, FREQUENCY)
        self.assertLess(fit.fit_residual_db(FREQUENCY, y, TERMS), 1e-9)

    def test_residual_is_the_largest_in_either_direction(self):
        for sign in (1, -1):
            y = two_port(TERMS, FREQUENCY)
            inside = np.nonzero((FREQUENCY >= 50e6) & (FREQUENCY <= 1e9))[0]
            y[inside[3], 1, 0] *= 10 ** (sign * 0.2 / 20)
            y[inside[-2], 1, 0] *= 10 ** (-sign * 0.1 / 20)
            self.assertAlmostEqual(fit.fit_residual_db(FREQUENCY, y, TERMS), 0.2, places=9)

    def test_gain_error_in_both_orders(self):
        self.assertAlmostEqual(fit.gain_error_db(14.0, 13.5), 0.5)
        self.assertAlmostEqual(fit.gain_error_db(13.5, 14.0), 0.5)

    def test_transistor_gain(self):
        table = {"frequency": np.array([300e6]), "v1_re": np.array([0.2]), "v1_im": np.array([0.0]),
                 "v2_re": np.array([0.0]), "v2_im": np.array([-1.0])}
        self.assertAlmostEqual(fit.transistor_gain_db(table), 20 * math.log10(5), places=9)

    def test_searched_code(self):
        self.assertEqual(fit.searched_code("code = 16\nother = 3\ncode = 13\n"), 13)


class Rising(unittest.TestCase):
    def rows(self, gains):
        return [{"code": code, "gb_s": gb, "ga_s": 4e-3, "g_out_s": 1e-3, "c_out_f": 5e-13, "g_in_s": 20e-3}
                for code, gb in zip((0, 16, 31), gains)]

    def test_rising_gb_passes(self):
        fit.check_rising(self.rows((15e-3, 25e-3, 35e-3)))

    def test_falling_gb_fails_either_side(self):
        for gains in ((15e-3, 36e-3, 35e-3), (25e-3, 15e-3, 35e-3)):
            with self.assertRaises(FigureError):
                fit.check_rising(self.rows(gains))

    def test_codes_out_of_order_fail(self):
        rows = self.rows((15e-3, 25e-3, 35e-3))
        rows[0], rows[1] = rows[1], rows[0]
        with self.assertRaises(FigureError):
            fit.check_rising(rows)

    def test_each_setting_rises_on_its_own(self):
        rows = [dict(row, gain_lo=0) for row in self.rows((15e-3, 25e-3, 35e-3))]
        rows += [dict(row, gain_lo=1) for row in self.rows((15e-3, 25e-3, 35e-3))]
        fit.check_rising(rows)
        rows[4]["gb_s"] = 14e-3
        with self.assertRaises(FigureError):
            fit.check_rising(rows)

    def test_settings_out_of_order_fail(self):
        rows = [dict(row, gain_lo=1) for row in self.rows((15e-3, 25e-3, 35e-3))]
        rows += [dict(row, gain_lo=0) for row in self.rows((15e-3, 25e-3, 35e-3))]
        with self.assertRaises(FigureError):
            fit.check_rising(rows)


class BadInput(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write_codes(self, skip=None):
        for setting in fit.SETTINGS:
            for code in fit.CHARACTERISED:
                terms = scaled(TERMS, 1 + code / 31)
                terms["ga_s"] *= 1 + 1.5 * setting
                y = two_port(terms, FREQUENCY)
                for port, table in zip((1, 2), drive_tables(y, FREQUENCY)):
                    if (port, setting, code) != skip:
                        write_table(os.path.join(self.folder, f"port{port}_gain{setting}_code{code}.dat"), table)

    def test_folder_fits(self):
        self.write_codes()
        rows, residual = fit.fit_folder(self.folder)
        self.assertEqual([(row["gain_lo"], row["code"]) for row in rows],
                         [(setting, code) for setting in (0, 1) for code in fit.CHARACTERISED])
        self.assertAlmostEqual(rows[len(fit.CHARACTERISED) - 1]["gb_s"] / TERMS["gb_s"], 2.0, places=9)
        self.assertAlmostEqual(rows[-1]["ga_s"] / rows[len(fit.CHARACTERISED) - 1]["ga_s"], 2.5, places=9)
        self.assertAlmostEqual(rows[-1]["gb_s"] / TERMS["gb_s"], 2.0, places=9)
        self.assertLess(residual, 1e-9)

    def test_missing_table_fails(self):
        for skip in ((2, 0, 16), (1, 1, 31)):
            self.write_codes(skip=skip)
            with self.assertRaises(FigureError, msg=str(skip)):
                fit.fit_folder(self.folder)
            for name in os.listdir(self.folder):
                os.remove(os.path.join(self.folder, name))

    def test_garbled_table_fails(self):
        self.write_codes()
        path = os.path.join(self.folder, "port1_gain1_code8.dat")
        with open(path) as handle:
            lines = handle.readlines()
        lines[4] = lines[4].replace("e", "x", 1)
        with open(path, "w") as handle:
            handle.writelines(lines)
        with self.assertRaises(FigureError):
            fit.fit_folder(self.folder)

    def test_other_frequencies_fail(self):
        first, second = drive_tables(two_port(TERMS, FREQUENCY), FREQUENCY)
        second = dict(second, frequency=FREQUENCY * 1.01)
        with self.assertRaises(FigureError):
            fit.admittance(first, second)

    def test_same_drive_twice_fails(self):
        first, _ = drive_tables(two_port(TERMS, FREQUENCY), FREQUENCY)
        with self.assertRaises(FigureError):
            fit.admittance(first, first)

    def test_band_outside_the_run_fails(self):
        frequency = np.linspace(1.5e9, 3e9, 10)
        with self.assertRaises(FigureError):
            fit.fit_terms(frequency, two_port(TERMS, frequency))

    def test_no_searched_code_fails(self):
        for log in ("searched nothing\n", "code = 13.5\n", "code = 40\n", "code = many\n"):
            with self.assertRaises(FigureError, msg=log):
                fit.searched_code(log)

    def test_transistor_table_at_another_frequency_fails(self):
        table = {"frequency": np.array([250e6]), "v1_re": np.array([0.2]), "v1_im": np.array([0.0]),
                 "v2_re": np.array([1.0]), "v2_im": np.array([0.0])}
        with self.assertRaises(FigureError):
            fit.transistor_gain_db(table)


class Model(unittest.TestCase):
    """The SystemVerilog model against the equation, and its refusal of a bad parameter file."""

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.rows = [{"gain_lo": 0, "code": code, **scaled(TERMS, 1 + code / 31)} for code in (0, 16, 31)]
        self.rows += [{"gain_lo": 1, "code": code, **scaled(TERMS, 1 + code / 31)} for code in (0, 8, 31)]
        for row in self.rows[3:]:
            row["ga_s"] *= 2.5

    def tearDown(self):
        shutil.rmtree(self.folder)

    def gain(self, parameters, code, frequency, setting=0):
        program = fit.compile_model(self.folder, parameters, "virma_model_gain", [fit.GAIN_BENCH], "gain")
        output = fit.run_model(program, f"+code={code}", f"+gain_lo={setting}", f"+frequency={frequency:g}")
        return fit.printed(output, "gain_db"), fit.printed(output, "gb_ms"), fit.printed(output, "g_in_ms")

    def test_characterised_and_interpolated_codes(self):
        parameters = os.path.join(self.folder, "model.params")
        fit.write_parameters(parameters, self.rows)
        gain, gb, g_in = self.gain(parameters, 16, 300e6)
        self.assertAlmostEqual(gain, float(fit.gain_db(self.rows[1], 300e6)), places=4)
        self.assertAlmostEqual(gb, 1e3 * self.rows[1]["gb_s"], places=4)
        self.assertAlmostEqual(g_in, 1e3 * self.rows[1]["g_in_s"], places=4)

        # every term is linear in code between codes 16 and 31
        weight = (24 - 16) / 15
        expected = {name: self.rows[1][name] + (self.rows[2][name] - self.rows[1][name]) * weight for name in TERMS}
        gain, gb, g_in = self.gain(parameters, 24, 1e9)
        self.assertAlmostEqual(gain, float(fit.gain_db(expected, 1e9)), places=4)
        self.assertAlmostEqual(gb, 1e3 * expected["gb_s"], places=4)
        self.assertAlmostEqual(g_in, 1e3 * expected["g_in_s"], places=4)

    def test_low_gain_setting_has_its_own_codes(self):
        parameters = os.path.join(self.folder, "model.params")
        fit.write_parameters(parameters, self.rows)
        gain, gb, _ = self.gain(parameters, 8, 300e6, setting=1)
        self.assertAlmostEqual(gain, float(fit.gain_db(self.rows[4], 300e6)), places=4)
        self.assertAlmostEqual(gb, 1e3 * self.rows[4]["gb_s"], places=4)
        high, _, _ = self.gain(parameters, 8, 300e6, setting=0)
        self.assertGreater(high - gain, 3.0)

    def test_missing_setting_fails(self):
        parameters = os.path.join(self.folder, "model.params")
        fit.write_parameters(parameters, self.rows[:3])
        with self.assertRaises(FigureError):
            self.gain(parameters, 16, 300e6)

    def test_garbled_parameter_file_fails(self):
        parameters = os.path.join(self.folder, "model.params")
        fit.write_parameters(parameters, self.rows)
        with open(parameters) as handle:
            text = handle.read()
        with open(parameters, "w") as handle:
            handle.write(text.replace("e-02", "x-02", 1))
        with self.assertRaises(FigureError):
            self.gain(parameters, 16, 300e6)

    def test_missing_parameter_file_fails(self):
        with self.assertRaises(FigureError):
            self.gain(os.path.join(self.folder, "absent.params"), 16, 300e6)


if __name__ == "__main__":
    unittest.main()
