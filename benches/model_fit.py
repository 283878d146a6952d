#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rf_figures import FigureError, column, print_figures, read_table  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "model.sp")
MODEL = os.path.join(ROOT, "model", "virma_model.sv")
GAIN_BENCH = os.path.join(ROOT, "benches", "model_gain.sv")
CHARACTERISED = (0, 4, 8, 12, 16, 20, 24, 28, 31)
BAND = (50e6, 1e9)
COMPARED_HZ = 300e6
SETTINGS = {0: "high", 1: "lo"}  # gain_lo low, then high
COLUMNS = ("gain_lo", "code", "gb_s", "ga_s", "g_out_s", "c_out_f", "g_in_s")
SIMULATOR_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                             r"no such vector|undefined parameter|cannot compute substitute", re.I | re.M)


# TWO-PORT FROM TWO DRIVES

def phasor(table, name, path):
    return column(table, name + "_re", path) + 1j * column(table, name + "_im", path)


def admittance(first, second, first_path="port1", second_path="port2"):
    """Frequencies and the 2x2 y-matrix at each, from a run driving each port in turn.

    Each table holds the pin voltages v1, v2 and the currents i1, i2 into the pins.
    """
    frequency = column(first, "frequency", first_path)
    if not np.array_equal(frequency, column(second, "frequency", second_path)):
        raise FigureError(f"{first_path} and {second_path} are at different frequencies")
    voltages = np.empty((len(frequency), 2, 2), complex)
    currents = np.empty((len(frequency), 2, 2), complex)
    for drive, (table, path) in enumerate(((first, first_path), (second, second_path))):
        for pin in (0, 1):
            voltages[:, pin, drive] = phasor(table, f"v{pin + 1}", path)
            currents[:, pin, drive] = phasor(table, f"i{pin + 1}", path)
    determinant = np.linalg.det(voltages)
    if np.any(np.abs(determinant) < 1e-12 * np.max(np.abs(voltages)) ** 2):
        raise FigureError(f"{first_path} and {second_path} drive the pins alike, so y is undefined")
    return frequency, currents @ np.linalg.inv(voltages)


# TERMS OF THE GAIN EQUATION

def fit_terms(frequency, y, band=BAND):
    """gb, ga, g_out and C_out of gain = (ga + gb) / (ga + g_out + j w C_out), and the input conductance g_in.

    ga is Re y22 less MB's gds (-Re y12), and gb is the rest of the forward
    conductance -Re y21. g_in is Re(y11 - y12 y21 / y22) as omega goes to 0,
    the input conductance with only the 250 fF on the output. Conductances are
    means over the band, and C_out is the least-squares slope of Im y22
    against omega through the origin.
    """
    inside = (frequency >= band[0] * (1 - 1e-6)) & (frequency <= band[1] * (1 + 1e-6))
    if np.count_nonzero(inside) < 3:
        raise FigureError(f"fewer than three frequencies from {band[0]:.3g} to {band[1]:.3g} Hz")
    omega = 2 * np.pi * frequency[inside]
    g11, g12, g21, g22 = (float(np.mean(y[inside, row, col].real)) for row, col in ((0, 0), (0, 1), (1, 0), (1, 1)))
    if not g22 > 0:
        raise FigureError(f"Re y22 = {g22:.4g} is not positive")
    g_out = -g12
    ga = g22 - g_out
    gb = -g21 - ga
    g_in = g11 - g12 * g21 / g22
    c_out = float(np.sum(y[inside, 1, 1].imag * omega) / np.sum(omega ** 2))
    terms = {"gb_s": gb, "ga_s": ga, "g_out_s": g_out, "c_out_f": c_out, "g_in_s": g_in}
    for name in ("gb_s", "ga_s", "c_out_f", "g_in_s"):
        if not terms[name] > 0:
            raise FigureError(f"{name} = {terms[name]:.4g} is not positive")
    return terms


def gain_db(terms, frequency):
    """The model's equation, for the tests and the fit's own residual."""
    forward = terms["ga_s"] + terms["gb_s"]
    output = terms["ga_s"] + terms["g_out_s"] + 2j * np.pi * np.asarray(frequency) * terms["c_out_f"]
    return 20 * np.log10(np.abs(forward / output))


def fit_residual_db(frequency, y, terms, band=BAND):
    """Largest distance in the band between the equation and -y21/y22."""
    inside = (frequency >= band[0] * (1 - 1e-6)) & (frequency <= band[1] * (1 + 1e-6))
    measured = 20 * np.log10(np.abs(-y[inside, 1, 0] / y[inside, 1, 1]))
    return float(np.max(np.abs(gain_db(terms, frequency[inside]) - measured)))


def check_rising(rows):
    """The codes and gb must both rise within each setting, because the DAC is monotonic."""
    settings = [row.get("gain_lo", 0) for row in rows]
    if settings != sorted(settings):
        raise FigureError(f"gain settings {settings} are not in order")
    for setting in sorted(set(settings)):
        chosen = [row for row in rows if row.get("gain_lo", 0) == setting]
        codes = [row["code"] for row in chosen]
        if codes != sorted(set(codes)):
            raise FigureError(f"characterised codes {codes} at gain_lo {setting} are not rising")
        for low, high in zip(chosen, chosen[1:]):
            if not high["gb_s"] > low["gb_s"]:
                raise FigureError(f"gb falls from code {low['code']} ({low['gb_s']:.5g} S) "
                                  f"to code {high['code']} ({high['gb_s']:.5g} S) at gain_lo {setting}")


def write_parameters(path, rows):
    check_rising(rows)
    with open(path, "w") as handle:
        handle.write("# " + " ".join(COLUMNS) + "\n")
        for row in rows:
            handle.write(f"{row.get('gain_lo', 0):d} {row['code']:d} "
                         + " ".join(f"{row[name]:.9e}" for name in COLUMNS[2:]) + "\n")


# TRANSISTOR GAIN AND COMPARISON

def transistor_gain_db(table, path="searched.dat"):
    """v(rf_out)/v(rf_in) of the one-frequency run at the searched code."""
    frequency = column(table, "frequency", path)
    if len(frequency) != 1 or abs(frequency[0] - COMPARED_HZ) > 1:
        raise FigureError(f"{path}: expected one row at {COMPARED_HZ:.3g} Hz")
    pin = phasor(table, "v1", path)[0]
    load = phasor(table, "v2", path)[0]
    if pin == 0:
        raise FigureError(f"{path}: no signal at the input pin")
    return 20 * math.log10(abs(load / pin))


def gain_error_db(model_db, transistor_db):
    return abs(model_db - transistor_db)


def searched_code(log):
    found = re.findall(r"^code = (\S+)\s*$", log, re.M)
    if not found:
        raise FigureError("the trim search printed no code")
    try:
        code = float(found[-1])
    except ValueError:
        raise FigureError(f"unreadable code {found[-1]!r}") from None
    if code != int(code) or not 0 <= code <= 31:
        raise FigureError(f"searched code {found[-1]} is not a code")
    return int(code)


# SIMULATORS

def run_spice(folder):
    log_path = os.path.join(folder, "model_spice.log")
    environment = dict(os.environ, ROOT=ROOT)
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", DECK], cwd=folder, env=environment,
                              stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as log:
        text = log.read()
    errors = SIMULATOR_ERROR.findall(text)
    if done.returncode != 0 or errors or "model bench: done" not in text:
        raise FigureError(f"ngspice failed (exit {done.returncode}); see {log_path}")
    return text


def compile_model(folder, parameters, top, sources, name):
    program = os.path.join(folder, name + ".vvp")
    done = subprocess.run(["iverilog", "-g2012", "-o", program, "-s", top,
                           f'-DVIRMA_MODEL_PARAMETERS="{parameters}"', MODEL, *sources],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise FigureError(f"iverilog failed: {done.stderr.strip()[:300]}")
    return program


def run_model(program, *arguments):
    done = subprocess.run(["vvp", "-n", program, *arguments], capture_output=True, text=True)
    if done.returncode != 0 or re.search(r"^(FATAL|ERROR)", done.stdout + done.stderr, re.M):
        raise FigureError(f"the model failed: {(done.stdout + done.stderr).strip()[:300]}")
    return done.stdout


def printed(text, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise FigureError(f"the model printed {len(found)} values of {name}")
    value = float(found[0])
    if not math.isfinite(value):
        raise FigureError(f"the model printed {name} = {found[0]}")
    return value


# BENCH

def fit_folder(folder):
    """Rows of the parameter file in both settings and the worst fit residual, from the deck's tables."""
    rows, residual = [], 0.0
    for setting in SETTINGS:
        for code in CHARACTERISED:
            paths = [os.path.join(folder, f"port{port}_gain{setting}_code{code}.dat") for port in (1, 2)]
            frequency, y = admittance(read_table(paths[0]), read_table(paths[1]), *paths)
            terms = fit_terms(frequency, y)
            residual = max(residual, fit_residual_db(frequency, y, terms))
            rows.append({"gain_lo": setting, "code": code, **terms})
    return rows, residual


def bench(folder):
    log = run_spice(folder)
    code = searched_code(log)
    rows, residual = fit_folder(folder)
    parameters = os.path.join(folder, "virma_model.params")
    write_parameters(parameters, rows)
    program = compile_model(folder, parameters, "virma_model_gain", [GAIN_BENCH], "model_gain")
    figures = {"code": code}
    for setting, name in SETTINGS.items():
        path = os.path.join(folder, f"searched_gain{setting}.dat")
        transistor = transistor_gain_db(read_table(path), path)
        output = run_model(program, f"+code={code}", f"+gain_lo={setting}", f"+frequency={COMPARED_HZ:g}")
        model = printed(output, "gain_db")
        suffix = "" if setting == 0 else "_lo"
        figures[f"gain_model{suffix}_db"] = model
        figures[f"gain_transistor{suffix}_db"] = transistor
        figures[f"gain_error_{name}_db"] = gain_error_db(model, transistor)
        if setting == 0:
            figures["gb_ms"] = printed(output, "gb_ms")
            figures["g_in_ms"] = printed(output, "g_in_ms")
    figures["gain_error_db"] = max(figures[f"gain_error_{name}_db"] for name in SETTINGS.values())
    figures["fit_residual_db"] = residual
    return figures


def main():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
               if not os.environ.get(name)]
    try:
        if missing:
            raise FigureError("not set: " + ", ".join(missing))
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.path.isfile(os.environ[name]):
                raise FigureError(f"{name} names no file: {os.environ[name]}")
        figures = bench(os.environ["SIGNOFF_DIR"])
    except FigureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
