#!/usr/bin/env python3
"""Second-order products of MB, MA, MA2 and the bleed at rf_out, from the im2_shares block bench."""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rf_figures as rf  # noqa: E402

LOW, HIGH = 400e6, 410e6

# DEVICES
# The kit's models give id as the channel current from drain to source in the
# nMOS and from source to drain in the pMOS, both positive, so the node where
# it enters differs between the two.
DEVICES = {
    "mb": {"current": "mb_id", "gate": "gb", "drain": "core_out", "source": "rf_in", "body": None,
           "enters": "iprobe_in", "leaves": "iprobe_out"},
    "ma": {"current": "ma_id", "gate": "ga", "drain": None, "source": "core_out", "body": "core_out",
           "enters": "iprobe_out", "leaves": None},
    "ma2": {"current": "ma2_id", "gate": "ga2", "drain": None, "source": "core_out", "body": "core_out",
            "enters": "iprobe_out", "leaves": None},
    "bleed": {"current": "bleed_id", "gate": "blf", "drain": "core_out", "source": "sl", "body": None,
              "enters": "iprobe_out", "leaves": "iprobe_sl"},
}


def transimpedance(folder, probe):
    path = os.path.join(folder, f"z_{probe}.dat")
    table = rf.read_table(path)
    frequency = rf.column(table, "frequency", path)
    values = rf.column(table, "zre", path) + 1j * rf.column(table, "zim", path)
    points = {}
    for wanted in (HIGH - LOW, HIGH + LOW):
        index = int(np.argmin(np.abs(frequency - wanted)))
        if abs(frequency[index] - wanted) > 1e-6 * wanted:
            raise rf.FigureError(f"{path}: no point at {wanted:.4g} Hz")
        points[wanted] = values[index]
    return points


def nonlinear_current(table, device, time):
    """Channel current less its fit to the terminal voltages up to first order.

    The fit holds every first- and second-order term of the small-signal
    voltages, so the second-order part is what the device itself generates."""
    zero = np.zeros_like(time)
    source = table[device["source"]]
    gate = table[device["gate"]] - source
    drain = (table[device["drain"]] if device["drain"] else zero) - source
    body = (table[device["body"]] if device["body"] else zero) - source
    inputs = [value - np.mean(value) for value in (gate, drain, body) if np.ptp(value) > 0]
    linear = [np.ones_like(time)] + inputs
    square = [a * b for index, a in enumerate(inputs) for b in inputs[index:]]
    basis = np.column_stack(linear + square)
    current = table[device["current"]]
    weights, *_ = np.linalg.lstsq(basis, current, rcond=None)
    return current - basis[:, :len(linear)] @ weights[:len(linear)]


def shares(folder):
    path = os.path.join(folder, "im2_shares.dat")
    table = rf.read_table(path)
    time = rf.column(table, "time", path)
    step = time[1] - time[0]
    inside = time < time[0] + 1 / (HIGH - LOW) - step / 2
    table = {name: values[inside] for name, values in table.items()}
    time = table["time"]
    for device in DEVICES.values():
        for key in ("current", "gate", "drain", "source", "body"):
            if device[key]:
                rf.column(table, device[key], path)
    probes = {probe: transimpedance(folder, probe) for probe in ("iprobe_out", "iprobe_in", "iprobe_sl")}

    carrier = np.mean([abs(rf.tone(time, table["rf_out"], frequency)) for frequency in (LOW, HIGH)])
    drive = np.mean([abs(rf.tone(time, table["rf_in"], frequency)) for frequency in (LOW, HIGH)])
    figures = {"gain_db": 20 * math.log10(carrier / drive)}
    for label, frequency in (("difference", HIGH - LOW), ("sum", HIGH + LOW)):
        measured = rf.tone(time, table["rf_out"], frequency)
        total = 0
        for name, device in DEVICES.items():
            generated = rf.tone(time, nonlinear_current(table, device, time), frequency)
            transfer = probes[device["enters"]][frequency]
            if device["leaves"]:
                transfer = transfer - probes[device["leaves"]][frequency]
            contribution = generated * transfer
            total += contribution
            figures[f"{name}_{label}_dbc"] = 20 * math.log10(abs(contribution) / carrier)
            figures[f"{name}_{label}_phase_deg"] = math.degrees(np.angle(contribution))
        figures[f"measured_{label}_dbc"] = 20 * math.log10(abs(measured) / carrier)
        figures[f"summed_{label}_dbc"] = 20 * math.log10(abs(total) / carrier)
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    options = parser.parse_args(arguments)
    try:
        figures = shares(options.folder)
    except rf.FigureError as error:
        print(f"im2_shares: {error}", file=sys.stderr)
        return 1
    rf.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
