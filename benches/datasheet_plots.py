#!/usr/bin/env python3
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from matplotlib.ticker import ScalarFormatter  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rf_figures import (FigureError, ac_figures, column, gain_track,  # noqa: E402
                        noise_figure_db, read_table)

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
RELEASE = 100e-9
TONE = 300e6


def corner_folder(run, bench, corner):
    folder = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise FigureError(f"no run folder {folder}")
    return folder


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"wrote {path}")


# GAIN AND S11
def plot_gain_s11(run, path):
    figure, (gain_axis, s11_axis) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True)
    for corner in CORNERS:
        table_path = os.path.join(corner_folder(run, "ac", corner), "ac_searched.dat")
        figures = ac_figures(read_table(table_path), table_path)
        megahertz = figures["frequency"] / 1e6
        gain_axis.semilogx(megahertz, figures["gain_db"], label=corner)
        s11_axis.semilogx(megahertz, figures["s11_db"], label=corner)
    gain_axis.axhline(10, color="k", linestyle="--", linewidth=0.8)
    s11_axis.axhline(-9, color="k", linestyle="--", linewidth=0.8)
    gain_axis.set_ylabel("gain, rf_in to rf_out (dB)")
    s11_axis.set_ylabel("S11 (dB)")
    s11_axis.set_xlabel("frequency (MHz)")
    gain_axis.legend(fontsize=8, ncol=3)
    for axis in (gain_axis, s11_axis):
        axis.grid(True, which="both", linewidth=0.3)
    gain_axis.set_title("After trim, searched code; every leaf extracted", fontsize=10)
    save(figure, path)


# GAIN IN BOTH SETTINGS
# signoff sim writes the gain_lo = 1 run of each corner beside the corner's own.
def plot_gain_settings(run, path):
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for corner, colour in zip(CORNERS, colours):
        for folder, style in ((corner, "-"), (f"{corner}_gain_lo_1", "--")):
            table_path = os.path.join(corner_folder(run, "ac", folder), "ac_searched.dat")
            figures = ac_figures(read_table(table_path), table_path)
            axis.semilogx(figures["frequency"] / 1e6, figures["gain_db"], color=colour,
                          linestyle=style, label=corner if style == "-" else None)
    axis.axhline(10, color="k", linestyle=":", linewidth=0.8)
    corner_legend = axis.legend(fontsize=8, ncol=5, loc="center", bbox_to_anchor=(0.45, 0.56))
    axis.add_artist(corner_legend)
    settings = [Line2D([], [], color="gray", linestyle="-", label="gain_lo low"),
                Line2D([], [], color="gray", linestyle="--", label="gain_lo high")]
    axis.legend(handles=settings, fontsize=8, ncol=2, loc="center", bbox_to_anchor=(0.45, 0.42))
    axis.xaxis.set_major_formatter(ScalarFormatter())
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("gain, rf_in to rf_out (dB)")
    axis.set_title("Both settings after trim, searched code; every leaf extracted", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    save(figure, path)


# NOISE FIGURE
def plot_noise(run, path):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        table_path = os.path.join(corner_folder(run, "ac", corner), "noise_searched.dat")
        table = read_table(table_path)
        axis.semilogx(column(table, "frequency", table_path) / 1e6,
                      noise_figure_db(table, table_path), label=corner)
    axis.axhline(5, color="k", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("NF (dB)")
    axis.set_title("Noise figure after trim, .noise; every leaf extracted", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, ncol=3)
    save(figure, path)


# WAKE-UP
def plot_wake(run, path):
    folder = corner_folder(run, "wake", "tt")
    table_path = os.path.join(folder, "wake.dat")
    table = read_table(table_path)
    time = column(table, "time", table_path)
    ends, gains = gain_track(time, column(table, "rf_in", table_path),
                             column(table, "rf_out", table_path), TONE, 3)
    code_path = os.path.join(folder, "wake_code.dat")
    pins = read_table(code_path)
    pin_time = column(pins, "time", code_path)
    half = np.max(column(pins, "done", code_path)) / 2
    code = sum(weight * (column(pins, f"code{bit}", code_path) > half)
               for bit, weight in zip(range(4, -1, -1), (16, 8, 4, 2, 1)))
    done = column(pins, "done", code_path) > half

    figure, (gain_axis, code_axis) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    gain_axis.plot((ends - RELEASE) * 1e9, gains, marker=".", linewidth=0.8)
    gain_axis.set_ylabel("gain at 300 MHz (dB)")
    gain_axis.set_title("Power-down release at 0 ns, tt; every leaf extracted", fontsize=10)
    code_axis.step((pin_time - RELEASE) * 1e9, code, where="post", label="code")
    code_axis.step((pin_time - RELEASE) * 1e9, 31 * done, where="post", label="done (31 = high)",
                   linewidth=0.8)
    code_axis.set_ylabel("code")
    code_axis.set_xlabel("time after release (ns)")
    code_axis.legend(fontsize=8)
    for axis in (gain_axis, code_axis):
        axis.grid(True, linewidth=0.3)
    code_axis.set_xlim(-50, (time[-1] - RELEASE) * 1e9)
    save(figure, path)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from signoff sim run folders.")
    parser.add_argument("ac_run", help="--out folder of the ac runs at the five corners")
    parser.add_argument("wake_run", help="--out folder of the wake run at tt")
    parser.add_argument("destination")
    options = parser.parse_args(arguments)
    try:
        plot_gain_s11(options.ac_run, os.path.join(options.destination, "gain_s11.png"))
        plot_gain_settings(options.ac_run, os.path.join(options.destination, "gain_settings.png"))
        plot_noise(options.ac_run, os.path.join(options.destination, "noise_figure.png"))
        plot_wake(options.wake_run, os.path.join(options.destination, "wake.png"))
    except FigureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
