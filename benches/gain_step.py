#!/usr/bin/env python3
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rf_figures import FigureError, print_figures, read_table  # noqa: E402

SOURCE_OHMS = 50.0
FREQUENCIES = {"50m": 50e6, "300m": 300e6, "1g": 1e9}
SCALES = [1.5, 2.0, 2.4, 2.6, 3.0, 4.8]    # ga against MA's own
NAMES = ("in", "core", "out", "fa1", "fa2", "fo1", "fo2", "fw")


def phasor(table, name):
    return table[name + "_re"] + 1j * table[name + "_im"]


def point(folder, setting, sweep, frequency):
    """Each port's excitation at one frequency, interpolated on the log axis if needed."""
    runs = []
    for port in (1, 2):
        table = read_table(os.path.join(folder, f"y_{setting}_{sweep}_{port}.dat"))
        axis = np.log(table["frequency"])
        run = {}
        for name in NAMES:
            value = phasor(table, name)
            run[name] = complex(np.interp(np.log(frequency), axis, value.real),
                                np.interp(np.log(frequency), axis, value.imag))
        runs.append(run)
    return runs


def two_ports(runs):
    """The core's Y from its open-port Z, and each fixture's Y, as 2x2 arrays."""
    first, second = runs
    impedance = np.array([[first["in"], second["in"]], [first["core"], second["core"]]])
    core = np.linalg.inv(impedance)
    follower = np.array([[first["fa1"], second["fa1"]], [first["fa2"], second["fa2"]]])
    idle = np.array([[first["fo1"], second["fo1"]], [first["fo2"], second["fo2"]]])
    well = second["fw"] * np.array([[0, 0], [0, 1]])
    through = second["out"] / second["core"]
    return core, follower, idle, well, through


def figures_of(admittance, through):
    """Gain from the input pin to rf_out with the load inside y22, and S11 at the pin."""
    y11, y12 = admittance[0]
    y21, y22 = admittance[1]
    gain = through * (-y21 / y22)
    zin = 1 / (y11 - y12 * y21 / y22)
    s11 = (zin - SOURCE_OHMS) / (zin + SOURCE_OHMS)
    return 20 * np.log10(abs(gain)), 20 * np.log10(abs(s11))


def label(value):
    return f"{value:g}".replace(".", "p")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    figures = {}
    try:
        for name, frequency in FREQUENCIES.items():
            sweep = "mid" if name == "300m" else "band"
            high, follower, idle, well, through = two_ports(point(folder, "high", sweep, frequency))
            low, _, _, _, through_low = two_ports(point(folder, "low", sweep, frequency))
            omega = 2 * np.pi * frequency

            # BOTH SETTINGS AS BUILT
            gain_high, s11_high = figures_of(high, through)
            gain_low, s11_low = figures_of(low, through_low)
            figures[f"gain_high_{name}_db"] = gain_high
            figures[f"gain_low_{name}_db"] = gain_low
            figures[f"step_{name}_db"] = gain_high - gain_low
            figures[f"s11_high_{name}_db"] = s11_high
            figures[f"s11_low_{name}_db"] = s11_low
            figures[f"gin_high_{name}_ms"] = 1e3 * high[0, 0].real
            figures[f"gin_low_{name}_ms"] = 1e3 * low[0, 0].real
            figures[f"cout_high_{name}_ff"] = 1e15 * high[1, 1].imag / omega
            figures[f"cout_low_{name}_ff"] = 1e15 * low[1, 1].imag / omega

            # MA2 IDLE
            # Its copy's y-parameters and the well growth, taken off the
            # high-gain core, give the core without MA2 and what MA2 costs.
            bare = high - idle - well
            gain_bare, s11_bare = figures_of(bare, through)
            figures[f"gain_without_ma2_{name}_db"] = gain_bare
            figures[f"s11_without_ma2_{name}_db"] = s11_bare
            figures[f"idle_cost_{name}_db"] = gain_bare - gain_high
            gain_no_well, _ = figures_of(high - well, through)
            figures[f"idle_cost_well_{name}_db"] = gain_no_well - gain_high
            figures[f"idle_out_{name}_ff"] = 1e15 * idle[1, 1].imag / omega
            figures[f"idle_feedback_{name}_ff"] = -1e15 * idle[1, 0].imag / omega
            figures[f"idle_well_{name}_ff"] = 1e15 * well[1, 1].imag / omega

            # IDEAL GA SCALING
            # MA's copy, times a scale, on the core without MA2, with the bleed on.
            figures[f"unit_ga_{name}_ms"] = -1e3 * follower[1, 0].real
            for scale in SCALES:
                gain_scaled, s11_scaled = figures_of(bare + (scale - 1) * follower, through)
                figures[f"step_ga{label(scale)}_{name}_db"] = gain_bare - gain_scaled
                figures[f"s11_ga{label(scale)}_{name}_db"] = s11_scaled
    except (FigureError, KeyError, OSError, np.linalg.LinAlgError) as error:
        print(f"gain_step: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
