import io
import math
import os
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import rf_figures as rf  # noqa: E402


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def port_table(frequency, impedance, gain):
    """Source of 1 V EMF through 50 ohm into a pin of the given impedance."""
    pin = impedance / (impedance + rf.SOURCE_OHMS) * np.ones_like(frequency)
    output = gain * pin
    table = {"frequency": frequency}
    for name, value in (("src", np.ones_like(pin)), ("n1", pin), ("rf_in", pin), ("rf_out", output)):
        table[name + "_re"] = np.real(value)
        table[name + "_im"] = np.imag(value)
    return table


def noise_table(frequency, factor):
    """Input-referred amplifier noise for a noise factor, with a noiseless source."""
    density = math.sqrt((factor - 1) * 4 * rf.BOLTZMANN * rf.T0 * rf.SOURCE_OHMS)
    return {"frequency": frequency, "inoise_spectrum": density * np.ones_like(frequency)}


def attenuator_table(frequency):
    table = {"frequency": frequency}
    for name, value in (("s11", 0), ("s12", 0.5), ("s21", 0.5), ("s22", 0)):
        table[name + "_re"] = value * np.ones_like(frequency)
        table[name + "_im"] = np.zeros_like(frequency)
    return table


class SmallSignal(unittest.TestCase):
    frequency = np.logspace(np.log10(50e6), 9, 5)

    def test_reflection_of_100_ohm(self):
        figures = rf.ac_figures(port_table(self.frequency, 100.0, 1.0))
        self.assertTrue(np.allclose(figures["s11_db"], 20 * math.log10(1 / 3), atol=1e-3))

    def test_reflection_of_25_ohm_keeps_magnitude(self):
        figures = rf.ac_figures(port_table(self.frequency, 25.0, 1.0))
        self.assertTrue(np.allclose(figures["s11_db"], 20 * math.log10(1 / 3), atol=1e-3))

    def test_reactive_load(self):
        impedance = 50.0 / (1 + 1j * 2 * np.pi * self.frequency * 50.0 * 1e-12)
        figures = rf.ac_figures(port_table(self.frequency, impedance, 1.0))
        expected = 20 * np.log10(np.abs((impedance - 50) / (impedance + 50)))
        self.assertTrue(np.allclose(figures["s11_db"], expected, atol=1e-3))

    def test_gain_is_pin_to_load(self):
        figures = rf.ac_figures(port_table(self.frequency, 52.0, 10 ** 0.5))
        self.assertTrue(np.allclose(figures["gain_db"], 10.0, atol=1e-6))

    def test_noise_figure(self):
        self.assertTrue(np.allclose(rf.noise_figure_db(noise_table(self.frequency, 1.0)), 0.0, atol=1e-9))
        self.assertTrue(np.allclose(rf.noise_figure_db(noise_table(self.frequency, 2.0)),
                                    10 * math.log10(2), atol=1e-9))

    def test_stability_of_matched_attenuator(self):
        k_min, b1_min = rf.stability(attenuator_table(self.frequency))
        self.assertAlmostEqual(k_min, (1 + 0.0625) / 0.5, places=9)
        self.assertAlmostEqual(b1_min, 1 - 0.0625, places=9)


class WorstOfCodes(unittest.TestCase):
    frequency = np.logspace(np.log10(50e6), 9, 5)

    def run_bench(self, gains, impedances, noise_factors):
        with tempfile.TemporaryDirectory() as folder:
            labels = ["below", "searched", "above"]
            for label, gain, impedance, factor in zip(labels, gains, impedances, noise_factors):
                write_table(os.path.join(folder, f"ac_{label}.dat"),
                            port_table(self.frequency, impedance, gain))
                write_table(os.path.join(folder, f"noise_{label}.dat"),
                            noise_table(self.frequency, factor))
            write_table(os.path.join(folder, "ac_reset.dat"), port_table(self.frequency, 75.0, 2.0))
            write_table(os.path.join(folder, "sp.dat"), attenuator_table(self.frequency))
            return rf.ac_bench(folder, labels, "reset")

    def test_worst_in_both_orders(self):
        forward = self.run_bench([3.0, 4.0, 5.0], [40.0, 52.0, 80.0], [1.5, 2.0, 3.0])
        backward = self.run_bench([5.0, 4.0, 3.0], [80.0, 52.0, 40.0], [3.0, 2.0, 1.5])
        for figures in (forward, backward):
            self.assertAlmostEqual(figures["gain_db"], 20 * math.log10(3.0), places=6)
            self.assertAlmostEqual(figures["s11_db"], 20 * math.log10(30 / 130), places=6)
            self.assertAlmostEqual(figures["nf_db"], 10 * math.log10(3.0), places=6)
            self.assertAlmostEqual(figures["gain_untrimmed_db"], 20 * math.log10(2.0), places=6)
            self.assertAlmostEqual(figures["s11_untrimmed_db"], 20 * math.log10(25 / 125), places=6)

    def test_untrimmed_gain_is_least_over_frequency(self):
        with tempfile.TemporaryDirectory() as folder:
            gain = np.linspace(4.0, 2.5, len(self.frequency))
            write_table(os.path.join(folder, "ac_reset.dat"), port_table(self.frequency, 50.0, gain))
            write_table(os.path.join(folder, "ac_searched.dat"), port_table(self.frequency, 50.0, 1.0))
            write_table(os.path.join(folder, "noise_searched.dat"), noise_table(self.frequency, 2.0))
            write_table(os.path.join(folder, "sp.dat"), attenuator_table(self.frequency))
            figures = rf.ac_bench(folder, ["searched"], "reset")
        self.assertAlmostEqual(figures["gain_untrimmed_db"], 20 * math.log10(2.5), places=6)
        self.assertAlmostEqual(figures["gain_db"], 0.0, places=6)


class Tones(unittest.TestCase):
    step = 1 / 400e6 / 64
    time = np.arange(0, 100e-9, step)

    def test_tone_amplitude(self):
        signal = 0.3 * np.cos(2 * np.pi * 400e6 * self.time + 0.4) + 0.01 * np.sin(2 * np.pi * 390e6 * self.time)
        self.assertAlmostEqual(abs(rf.tone(self.time, signal, 400e6)), 0.3, places=9)
        self.assertAlmostEqual(abs(rf.tone(self.time, signal, 390e6)), 0.01, places=9)

    def test_partial_window_fails(self):
        with self.assertRaises(rf.FigureError):
            rf.tone(self.time[:-7], np.ones(len(self.time) - 7), 10e6)

    def test_uneven_samples_fail(self):
        time = self.time.copy()
        time[5] += self.step / 3
        with self.assertRaises(rf.FigureError):
            rf.tone(time, np.ones_like(time), 400e6)

    def two_tone(self, emf, linear, square, cube):
        pin = emf / 2 * (np.cos(2 * np.pi * 400e6 * self.time) + np.cos(2 * np.pi * 410e6 * self.time))
        return {"time": self.time, "src": 2 * pin, "rf_out": linear * pin + square * pin**2 + cube * pin**3}

    def test_intercepts(self):
        linear, square, cube, emf = 3.0, 0.5, -4.0, 0.02
        figures = rf.linearity_figures(self.two_tone(emf, linear, square, cube), 400e6, 410e6)
        self.assertAlmostEqual(figures["pin_dbm"], 10 * math.log10(emf**2 / 400 / 1e-3), places=6)
        # pin amplitude where the products reach the carrier, as available source power
        iip3 = 10 * math.log10((2 * math.sqrt(4 * linear / (3 * abs(cube))))**2 / 400 / 1e-3)
        iip2 = 10 * math.log10((2 * linear / square)**2 / 400 / 1e-3)
        self.assertAlmostEqual(figures["iip3_dbm"], iip3, delta=0.05)
        self.assertAlmostEqual(figures["iip2_dbm"], iip2, delta=0.05)

    def test_second_order_products_one_by_one(self):
        linear, square, emf = 3.0, 0.5, 0.02
        table = self.two_tone(emf, linear, square, 0.0)
        table["rf_out"] = table["rf_out"] + 0.25 * square * (emf / 2)**2 * np.cos(2 * np.pi * 810e6 * self.time)
        figures = rf.linearity_figures(table, 400e6, 410e6)
        # each product of a square law is square * a**2 against a carrier of linear * a
        product_dbc = 20 * math.log10(square * emf / 2 / linear)
        self.assertAlmostEqual(figures["im2_difference_dbc"], product_dbc, delta=0.01)
        self.assertAlmostEqual(figures["im2_sum_dbc"], product_dbc + 20 * math.log10(1.25), delta=0.01)


class Wake(unittest.TestCase):
    step = 1 / 300e6 / 32
    time = np.arange(0, 1200e-9 - 1e-15, step)

    def record(self, settle):
        gain = np.where(self.time < settle, 1.0, 3.0)
        pin = 0.003 * np.sin(2 * np.pi * 300e6 * self.time)
        return pin, gain * pin

    def test_settling_time(self):
        pin, output = self.record(640e-9)
        ends, gains = rf.gain_track(self.time, pin, output, 300e6, 3)
        wakeup = rf.settling_time(ends, gains, 20 * math.log10(3.0), 1.0, 100e-9)
        self.assertAlmostEqual(wakeup, 550e-9, delta=1e-12)

    def test_never_settled(self):
        pin, output = self.record(1195e-9)
        ends, gains = rf.gain_track(self.time, pin, output, 300e6, 3)
        self.assertIsNone(rf.settling_time(ends, gains, 20 * math.log10(3.0), 1.0, 100e-9))


class GainSettings(unittest.TestCase):
    step_db = 5.0

    def test_step_and_noise_rise(self):
        frequency = np.logspace(np.log10(50e6), 9, 27)
        low = 4.0 / 10 ** (self.step_db / 20)
        with tempfile.TemporaryDirectory() as folder:
            write_table(os.path.join(folder, "setting_high.dat"), port_table(frequency, 50.0, 4.0))
            write_table(os.path.join(folder, "setting_low.dat"), port_table(frequency, 50.0, low))
            write_table(os.path.join(folder, "noise_high.dat"), noise_table(frequency[:11], 4.0))
            write_table(os.path.join(folder, "noise_low.dat"), noise_table(frequency[:11], 5.0))
            figures = rf.gain_setting_bench(folder, 300e6)
        self.assertAlmostEqual(figures["step_db"], self.step_db, delta=1e-6)
        self.assertAlmostEqual(figures["nf_rise_db"], 10 * math.log10(5.0 / 4.0), delta=1e-6)

    def test_settling_after_each_change(self):
        step = 1 / 300e6 / 32
        time = np.arange(0, 2100e-9 - 1e-15, step)
        high, low = 4.0, 4.0 / 10 ** (self.step_db / 20)
        gain = np.full_like(time, high)
        gain[(time >= 100e-9) & (time < 400e-9)] = 1.0
        gain[(time >= 400e-9) & (time < 1100e-9)] = low
        gain[(time >= 1100e-9) & (time < 1250e-9)] = 1.0
        pin = 0.003 * np.sin(2 * np.pi * 300e6 * time)
        single = np.array([300e6])
        with tempfile.TemporaryDirectory() as folder:
            write_table(os.path.join(folder, "change.dat"), {"time": time, "rf_in": pin, "rf_out": gain * pin})
            write_table(os.path.join(folder, "change_high.dat"), port_table(single, 50.0, high))
            write_table(os.path.join(folder, "change_low.dat"), port_table(single, 50.0, low))
            figures = rf.gain_change_bench(folder, 300e6, [(100e-9, "low"), (1100e-9, "high")], 2100e-9)
        self.assertAlmostEqual(figures["settle_to_low_ns"], 310, delta=1e-3)
        self.assertAlmostEqual(figures["settle_to_high_ns"], 160, delta=1e-3)
        self.assertAlmostEqual(figures["settle_ns"], 310, delta=1e-3)


class BadInput(unittest.TestCase):
    def test_missing_table(self):
        with tempfile.TemporaryDirectory() as folder:
            with redirect_stderr(io.StringIO()):
                self.assertEqual(rf.main(["ac", "--folder", folder]), 1)

    def test_garbled_tables(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "t.dat")
            for text in ("frequency inoise_spectrum\n1e8 nan\n",
                         "frequency inoise_spectrum\n1e8 3e-9 7\n",
                         "frequency inoise_spectrum\n1e8 x\n",
                         "frequency inoise_spectrum\n"):
                with open(path, "w") as handle:
                    handle.write(text)
                with self.assertRaises(rf.FigureError):
                    rf.read_table(path)

    def test_missing_column(self):
        with self.assertRaises(rf.FigureError):
            rf.noise_figure_db({"frequency": np.ones(3)})


class PassiveNetwork(unittest.TestCase):
    """The ac bench's measurement on a passive network of known S11 under the 250 fF load."""

    def test_reproduces_loaded_s11(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = os.path.join(ROOT, "tests", "cases", "passive_network.sp")
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
            path = os.path.join(folder, "ac_searched.dat")
            table = rf.read_table(path)
            frequency = table["frequency"]
            load = 1 / (2j * np.pi * frequency * 250e-15)
            impedance = 1 / (1 / 60.0 + 1 / (200.0 + load))
            expected = 20 * np.log10(np.abs((impedance - 50) / (impedance + 50)))
            measured = rf.ac_figures(table, path)["s11_db"]
            self.assertLess(np.max(np.abs(measured - expected)), 0.05)
            # with both ports the 50 ohm on the output moves S11 by several dB
            sp = rf.read_table(os.path.join(folder, "sp.dat"))
            two_port = 20 * np.log10(np.abs(rf.phasor(sp, "s11")))
            self.assertGreater(np.min(np.abs(np.interp(frequency, sp["frequency"], two_port) - expected)), 3)


if __name__ == "__main__":
    unittest.main()
