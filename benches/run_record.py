#!/usr/bin/env python3
"""Writes the reStructuredText record of a folder of `signoff sim` outputs."""
import re
import sys
from pathlib import Path

TITLES = {
    "mismatch": ("Mismatch runs", "make mismatch",
                 "Each bench ran with fixed-seed mismatch samples at the corner named. "
                 "The nominal column is the run without mismatch, and the sample columns "
                 "give the least and greatest value over the samples and their standard deviation."),
    "crossings": ("Crossing runs", "make crossings",
                  "Each block's shortest bench ran once, without mismatch, at the crossings of "
                  "the specification's supply, temperature and process ranges in "
                  "``benches/crossings/crossings.toml``."),
    "macro-wake": ("Wake-up of the whole macro", "make macro-wake",
                   "The wake bench ran once at tt, without mismatch, on the whole macro as one "
                   "extracted cell, with the search logic in kit transistors."),
}

NOMINAL = re.compile(r"^(\w+) (\w+): (.*)$")
SAMPLES = re.compile(r"^(\w+) (\w+) mismatch: (.*)$")
SPREAD = re.compile(r"^(\S+?)(?:\.\.(\S+?))?(?:\(sigma (\S+)\))?$")
NETLISTS = re.compile(r"^Not a sign-off\. (.*?); runs in")


def figures(text):
    """Splits 'a=1, b=2' into an ordered dict of strings."""
    values = {}
    for item in text.split(", "):
        name, equals, value = item.partition("=")
        if not equals or not name or not value:
            raise ValueError(f"unreadable figure {item!r}")
        values[name] = value
    return values


def spread(value):
    match = SPREAD.match(value)
    if not match:
        raise ValueError(f"unreadable spread {value!r}")
    least, greatest, sigma = match.groups()
    return least, greatest or least, sigma or ""


def read_run(path):
    """Nominal figures, sample spreads, row verdicts, errors and netlist line of one output."""
    run = {"nominal": {}, "samples": {}, "rows": [], "errors": [], "netlists": ""}
    for line in Path(path).read_text().splitlines():
        if m := SAMPLES.match(line):
            try:
                run["samples"] = {name: spread(value) for name, value in figures(m.group(3)).items()}
            except ValueError:
                run["errors"].append(line)
        elif line.startswith("row "):
            run["rows"].append(line[4:])
        elif m := NETLISTS.match(line):
            run["netlists"] = m.group(1)
        elif m := NOMINAL.match(line):
            try:
                run["nominal"] = figures(m.group(3))
            except ValueError:
                run["errors"].append(line)
        elif line.strip():
            run["errors"].append(line)
    if not run["nominal"] and not run["errors"]:
        raise ValueError(f"{path}: no figures and no error")
    return run


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + (row[0] or "--"))
        lines += ["     - " + (cell or "--") for cell in row[1:]]
    return lines + [""]


def record(kind, folder):
    title, command, intro = TITLES[kind]
    lines = [title, "=" * len(title), "",
             f"Written by ``benches/run_record.py`` from the outputs of ``{command}``; "
             "do not edit it by hand.", "", intro, "",
             "The line under each heading is signoff's list of the leaves that ran from "
             "their schematics. A leaf that it does not name ran from its extracted layout.", ""]
    outputs = sorted(Path(folder).glob("*.txt"))
    if not outputs:
        raise ValueError(f"{folder}: no outputs")
    for path in outputs:
        bench, _, corner = path.stem.partition("_")
        run = read_run(path)
        heading = f"{bench} at {corner}"
        lines += [heading, "-" * len(heading), ""]
        if run["netlists"]:
            lines += [run["netlists"] + ".", ""]
        names = list(run["nominal"]) or list(run["samples"])
        if run["samples"]:
            rows = [[name, run["nominal"].get(name, ""), *run["samples"].get(name, ("", "", ""))]
                    for name in names]
            lines += table(["Figure", "Nominal", "Least", "Greatest", "Sigma"], rows)
        elif names:
            lines += table(["Figure", "Value"], [[name, run["nominal"][name]] for name in names])
        for row in run["rows"]:
            lines.append(f"- Row {row}")
        for error in run["errors"]:
            lines.append(f"- Failed: ``{error}``")
        lines.append("")
    return "\n".join(lines).rstrip() + "\n"


if __name__ == "__main__":
    sys.stdout.write(record(sys.argv[1], sys.argv[2]))
