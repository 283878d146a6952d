#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHMS = 50.0


class FigureError(Exception):
    pass


# TABLE READING

def read_table(path):
    """Columns of a wrdata table written with wr_vecnames and wr_singlescale."""
    if not os.path.isfile(path):
        raise FigureError(f"missing table {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise FigureError(f"table {path} has no data")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise FigureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise FigureError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise FigureError(f"table {path} holds a non-finite value")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name, path="table"):
    if name not in table:
        raise FigureError(f"{path} has no column {name}")
    return table[name]


def phasor(table, name, path="table"):
    return column(table, name + "_re", path) + 1j * column(table, name + "_im", path)


# SMALL-SIGNAL FIGURES

def input_reflection(table, path="table"):
    """S11 at the input pin from the source EMF, the node behind the source resistor and the pin."""
    source = phasor(table, "src", path)
    behind = phasor(table, "n1", path)
    pin = phasor(table, "rf_in", path)
    current = (source - behind) / SOURCE_OHMS
    impedance = pin / current
    return (impedance - SOURCE_OHMS) / (impedance + SOURCE_OHMS)


def ac_figures(table, path="table"):
    frequency = column(table, "frequency", path)
    gain = np.abs(phasor(table, "rf_out", path) / phasor(table, "rf_in", path))
    s11 = np.abs(input_reflection(table, path))
    return {
        "frequency": frequency,
        "gain_db": 20 * np.log10(gain),
        "s11_db": 20 * np.log10(s11),
    }


def noise_figure_db(table, path="table"):
    """NF against the source resistor at 290 K.

    The deck's source resistor is noiseless, so the input-referred density is the
    amplifier's own and the source's 4kT0R is added here.
    """
    density = column(table, "inoise_spectrum", path)
    source = 4 * BOLTZMANN * T0 * SOURCE_OHMS
    return 10 * np.log10(1 + density**2 / source)


def stability(table, path="table"):
    """Least Rollett K and B1 over the two-port table."""
    s11 = phasor(table, "s11", path)
    s12 = phasor(table, "s12", path)
    s21 = phasor(table, "s21", path)
    s22 = phasor(table, "s22", path)
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise FigureError(f"{path}: S12*S21 is zero, K is undefined")
    k = (1 - np.abs(s11)**2 - np.abs(s22)**2 + np.abs(delta)**2) / (2 * loop)
    b1 = 1 + np.abs(s11)**2 - np.abs(s22)**2 - np.abs(delta)**2
    return float(np.min(k)), float(np.min(b1))


def worst_over_codes(values, worst):
    """The worst of one figure over several codes: worst is min or max."""
    if not values:
        raise FigureError("no code to judge")
    return worst(values)


def ac_bench(folder, labels, reset_label):
    gains, reflections, noise = [], [], []
    for label in labels:
        path = os.path.join(folder, f"ac_{label}.dat")
        figures = ac_figures(read_table(path), path)
        gains.append(float(np.min(figures["gain_db"])))
        reflections.append(float(np.max(figures["s11_db"])))
        path = os.path.join(folder, f"noise_{label}.dat")
        noise.append(float(np.max(noise_figure_db(read_table(path), path))))
    path = os.path.join(folder, f"ac_{reset_label}.dat")
    untrimmed = ac_figures(read_table(path), path)
    path = os.path.join(folder, "sp.dat")
    k_min, b1_min = stability(read_table(path), path)
    return {
        "gain_db": worst_over_codes(gains, min),
        "s11_db": worst_over_codes(reflections, max),
        "nf_db": worst_over_codes(noise, max),
        "gain_untrimmed_db": float(np.min(untrimmed["gain_db"])),
        "s11_untrimmed_db": float(np.max(untrimmed["s11_db"])),
        "k_min": k_min,
        "b1_min": b1_min,
    }


# TONES IN TRANSIENT

def tone(time, signal, frequency):
    """Phasor of one tone over a uniformly sampled window of whole periods."""
    if len(time) < 16:
        raise FigureError("window too short")
    step = np.diff(time)
    if np.max(np.abs(step - step[0])) > 1e-6 * step[0]:
        raise FigureError("samples are not uniform; linearize before wrdata")
    span = time[-1] - time[0] + step[0]
    periods = span * frequency
    if abs(periods - round(periods)) > 1e-3:
        raise FigureError(f"window of {span:.4g} s is not a whole number of {frequency:.4g} Hz periods")
    return 2 * np.mean(signal * np.exp(-2j * np.pi * frequency * time))


def linearity_figures(table, low, high, path="table"):
    """Intercepts against the available power of one tone, over one beat period."""
    time = column(table, "time", path)
    step = time[1] - time[0]
    inside = time < time[0] + 1 / (high - low) - step / 2
    time = time[inside]
    source = column(table, "src", path)[inside]
    output = column(table, "rf_out", path)[inside]
    drive = abs(tone(time, source, low))
    available_dbm = 10 * math.log10(drive**2 / (8 * SOURCE_OHMS) / 1e-3)
    fundamental = [abs(tone(time, output, frequency)) for frequency in (low, high)]
    third = [abs(tone(time, output, frequency)) for frequency in (2 * low - high, 2 * high - low)]
    second = [abs(tone(time, output, frequency)) for frequency in (high - low, high + low)]
    carrier_db = 20 * math.log10(np.mean(fundamental))
    if min(third) == 0 or min(second) == 0:
        raise FigureError(f"{path}: a distortion product is exactly zero")
    iip3 = available_dbm + (carrier_db - 20 * math.log10(max(third))) / 2
    iip2 = available_dbm + (carrier_db - 20 * math.log10(max(second)))
    difference_dbc, sum_dbc = (20 * math.log10(product) - carrier_db for product in second)
    return {
        "pin_dbm": available_dbm,
        "iip3_dbm": iip3,
        "iip2_dbm": iip2,
        "im2_difference_dbc": difference_dbc,
        "im2_sum_dbc": sum_dbc,
    }


def gain_track(time, pin, output, frequency, periods):
    """Gain in dB over consecutive windows of whole periods, with each window's end time."""
    window = periods / frequency
    ends, gains = [], []
    start = time[0]
    while start + window <= time[-1] + 1e-15:
        inside = (time >= start - 1e-15) & (time < start + window - 1e-15)
        gains.append(20 * math.log10(abs(tone(time[inside], output[inside], frequency))
                                     / abs(tone(time[inside], pin[inside], frequency))))
        ends.append(start + window)
        start += window
    if not gains:
        raise FigureError("record shorter than one window")
    return np.array(ends), np.array(gains)


def settling_time(ends, gains, final_db, tolerance_db, release):
    """Time from release until every later window is within tolerance of the final gain.

    Returns None when the last window is still outside.
    """
    outside = np.nonzero(np.abs(gains - final_db) > tolerance_db)[0]
    if len(outside) == 0:
        return max(ends[0] - release, 0.0)
    if outside[-1] == len(gains) - 1:
        return None
    return ends[outside[-1] + 1] - release


def wake_bench(folder, frequency, release):
    path = os.path.join(folder, "wake.dat")
    table = read_table(path)
    time = column(table, "time", path)
    ends, gains = gain_track(time, column(table, "rf_in", path), column(table, "rf_out", path),
                             frequency, 3)
    path = os.path.join(folder, "wake_final.dat")
    final = ac_figures(read_table(path), path)["gain_db"]
    if len(final) != 1:
        raise FigureError(f"{path}: expected one frequency")
    final_db = float(final[0])
    wakeup = settling_time(ends[ends > release], gains[ends > release], final_db, 1.0, release)
    figures = {"gain_final_db": final_db, "gain_db": float(np.mean(gains[-3:]))}
    if wakeup is None:
        print(f"wake: gain still more than 1 dB from {final_db:.2f} dB at the end of the record",
              file=sys.stderr)
        figures["wakeup_ns"] = 1e6
    else:
        figures["wakeup_ns"] = wakeup * 1e9
    return figures


# GAIN SETTINGS

def gain_at(figures, frequency):
    """Gain in dB at one frequency of ac_figures' output, interpolated on the log axis."""
    return float(np.interp(np.log(frequency), np.log(figures["frequency"]), figures["gain_db"]))


def gain_setting_bench(folder, frequency):
    figures = {}
    for setting in ("high", "low"):
        path = os.path.join(folder, f"setting_{setting}.dat")
        table = read_table(path)
        band = ac_figures(table, path)
        figures[f"gain_{setting}_db"] = float(np.min(band["gain_db"]))
        figures[f"gain_{setting}_300m_db"] = gain_at(band, frequency)
        figures[f"s11_{setting}_db"] = float(np.max(band["s11_db"]))
        path = os.path.join(folder, f"noise_{setting}.dat")
        figures[f"nf_{setting}_db"] = float(np.max(noise_figure_db(read_table(path), path)))
    figures["step_db"] = figures["gain_high_300m_db"] - figures["gain_low_300m_db"]
    figures["nf_rise_db"] = figures["nf_low_db"] - figures["nf_high_db"]
    return figures


def gain_change_bench(folder, frequency, changes, end):
    """Settling of the gain after each change of gain_lo, against the settled gain it goes to."""
    path = os.path.join(folder, "change.dat")
    table = read_table(path)
    time = column(table, "time", path)
    ends, gains = gain_track(time, column(table, "rf_in", path), column(table, "rf_out", path),
                             frequency, 3)
    figures = {}
    bounds = [change for change, _ in changes] + [end]
    for index, (change, setting) in enumerate(changes):
        path = os.path.join(folder, f"change_{setting}.dat")
        final = ac_figures(read_table(path), path)["gain_db"]
        if len(final) != 1:
            raise FigureError(f"{path}: expected one frequency")
        final_db = float(final[0])
        inside = (ends > change) & (ends <= bounds[index + 1] + 1e-15)
        settled = settling_time(ends[inside], gains[inside], final_db, 1.0, change)
        figures[f"gain_{setting}_final_db"] = final_db
        figures[f"gain_{setting}_end_db"] = float(np.mean(gains[inside][-3:]))
        if settled is None:
            print(f"gain_change: gain still more than 1 dB from {final_db:.2f} dB "
                  f"before the next change", file=sys.stderr)
            figures[f"settle_to_{setting}_ns"] = 1e6
        else:
            figures[f"settle_to_{setting}_ns"] = settled * 1e9
    figures["settle_ns"] = max(figures[f"settle_to_{setting}_ns"] for _, setting in changes)
    return figures


# COMMAND LINE

def print_figures(figures):
    """One 'name = value' line per figure, the form the bench commands print."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Figures of the VIRMA benches from their wrdata tables.")
    parser.add_argument("bench", choices=["ac", "linearity", "wake", "gain_setting", "gain_change"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    options = parser.parse_args(arguments)
    try:
        if options.bench == "ac":
            figures = ac_bench(options.folder, ["below", "searched", "above"], "reset")
        elif options.bench == "linearity":
            path = os.path.join(options.folder, "linearity.dat")
            figures = linearity_figures(read_table(path), 400e6, 410e6, path)
        elif options.bench == "gain_setting":
            figures = gain_setting_bench(options.folder, 300e6)
        elif options.bench == "gain_change":
            figures = gain_change_bench(options.folder, 300e6, [(100e-9, "low"), (1100e-9, "high")],
                                        2100e-9)
        else:
            figures = wake_bench(options.folder, 300e6, 100e-9)
    except FigureError as error:
        print(f"{options.bench}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
