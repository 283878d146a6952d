#!/usr/bin/env python3
"""Writes the reStructuredText record of a folder of `signoff sim` outputs."""
import argparse
import re
import sys
from pathlib import Path

TITLES = {
    "mismatch": ("Mismatch runs", "make mismatch",
                 "Each bench ran with fixed-seed mismatch samples at the corner named. "
                 "The nominal column is the run without mismatch, and the sample columns "
                 "give the least and greatest value over the samples and their standard deviation. "
                 "The ac bench at ss_cold, where the least gain has the thinnest margin, also ran "
                 "under a second fixed seed, which its heading names."),
    "crossings": ("Crossing runs", "make crossings",
                  "Each block's shortest bench ran once, without mismatch, at the crossings of "
                  "the specification's supply, temperature and process ranges in "
                  "``benches/crossings/crossings.toml``. The ac bench, which runs the trim search, "
                  "also ran at the specification's five corners and at tt with the reference current "
                  "25 % low and high (``tt_iref_low`` and ``tt_iref_high``). At ``ss_low_rc_hot``, "
                  "where the search lands on its highest codes, it ran with fixed-seed mismatch samples "
                  "under the project's seed and under a second seed, which its heading names. Those "
                  "sections give the nominal run beside the least and greatest value over the samples "
                  "and their standard deviation."),
    "macro-wake": ("Wake-up of the whole macro", "make macro-wake",
                   "The wake bench ran once at tt, without mismatch, on the whole macro as one "
                   "extracted cell, with the search logic in kit transistors."),
}

TRIM_TITLE = "Trim"
TRIM_FIGURES = ["gain_db", "gain_untrimmed_db", "s11_db", "s11_untrimmed_db"]

NOMINAL = re.compile(r"^(\w+) (\w+): (.*)$")
SAMPLES = re.compile(r"^(\w+) (\w+) mismatch: (.*)$")
SPREAD = re.compile(r"^(\S+?)(?:\.\.(\S+?))?(?:\(sigma (\S+)\))?$")
NETLISTS = re.compile(r"^Not a sign-off\. (.*?); runs in")
OUTPUT_NAME = re.compile(r"^([a-z0-9]+)_(\w+?)(?:_seed(\d+))?$")
HEADING = re.compile(r"^([a-z0-9]+) at (\w+)(?:, seed (\d+))?$")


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


def heading(case):
    bench, corner, seed = case
    return f"{bench} at {corner}" + (f", seed {seed}" if seed else "")


def case_of_output(path):
    """(bench, corner, seed) from an output's name, BENCH_CORNER.txt or BENCH_CORNER_seedN.txt."""
    match = OUTPUT_NAME.match(path.stem)
    if not match:
        raise ValueError(f"{path}: name is not BENCH_CORNER or BENCH_CORNER_seedN")
    return match.groups("")


# READING A RECORD BACK

def read_section(lines):
    """The run of one section, as read_run gives it."""
    run = {"nominal": {}, "samples": {}, "rows": [], "errors": [], "netlists": ""}
    cells = []
    for line in lines:
        if line.startswith("   * - "):
            cells.append([line[7:]])
        elif line.startswith("     - ") and cells:
            cells[-1].append(line[7:])
        elif line.startswith("- Row "):
            run["rows"].append(line[6:])
        elif line.startswith("- Failed: ``") and line.endswith("``"):
            run["errors"].append(line[12:-2])
        elif line.endswith(".") and not line.startswith((" ", "-", ".")) and not run["netlists"]:
            run["netlists"] = line[:-1]
        elif line.strip() and line not in (".. list-table::", "   :header-rows: 1"):
            raise ValueError(f"unreadable record line {line!r}")
    if cells:
        header, rows = cells[0], [[("" if cell == "--" else cell) for cell in row] for row in cells[1:]]
        if header == ["Figure", "Value"]:
            run["nominal"] = {row[0]: row[1] for row in rows}
        elif header == ["Figure", "Nominal", "Least", "Greatest", "Sigma"]:
            run["nominal"] = {row[0]: row[1] for row in rows if row[1]}
            run["samples"] = {row[0]: tuple(row[2:]) for row in rows if row[2]}
        else:
            raise ValueError(f"unknown table header {header}")
    return run


def read_record(text):
    """The runs of a record written by record(), by (bench, corner, seed)."""
    lines = text.splitlines()
    marks = [index for index in range(1, len(lines))
             if lines[index] and set(lines[index]) == {"-"} and len(lines[index]) == len(lines[index - 1])]
    runs = {}
    for number, mark in enumerate(marks):
        title = lines[mark - 1]
        end = marks[number + 1] - 1 if number + 1 < len(marks) else len(lines)
        if title == TRIM_TITLE:
            continue
        match = HEADING.match(title)
        if not match:
            raise ValueError(f"unknown record section {title!r}")
        runs[match.groups("")] = read_section(lines[mark + 1:end])
    if not runs:
        raise ValueError("the record holds no run")
    return runs


# WRITING

def sample_codes(run):
    """Least and greatest searched code over a run's samples, or nothing without samples."""
    if "code" not in run["samples"]:
        return ""
    least, greatest, _ = run["samples"]["code"]
    return least if least == greatest else f"{least} to {greatest}"


def trim_table(runs):
    """Trimmed and untrimmed gain and S11 of every ac run, the figures as printed."""
    rows = [[heading(case)[len("ac at "):], run["nominal"].get("code", ""), sample_codes(run)]
            + [run["nominal"].get(name, "") for name in TRIM_FIGURES]
            for case, run in runs.items() if case[0] == "ac"]
    if not rows:
        return []
    return [TRIM_TITLE, "-" * len(TRIM_TITLE), "",
            "Least gain (dB) and largest S11 (dB) from 50 MHz to 1 GHz of each ac run below, "
            "without mismatch. The trimmed figures are the worse of the searched code and its two "
            "neighbours, and the untrimmed ones are at the reset code. Where a run had mismatch "
            "samples, the searched codes over them are given beside the nominal code.", "",
            *table(["Corner", "Code", "Codes under mismatch", "Gain", "Gain untrimmed", "S11",
                    "S11 untrimmed"], rows)]


def record(kind, folder, previous=None):
    """The record of a folder's outputs, over the runs of a previous record where given."""
    title, command, intro = TITLES[kind]
    runs = read_record(previous) if previous else {}
    outputs = sorted(Path(folder).glob("*.txt"))
    if not outputs:
        raise ValueError(f"{folder}: no outputs")
    for path in outputs:
        runs[case_of_output(path)] = read_run(path)
    runs = dict(sorted(runs.items()))

    lines = [title, "=" * len(title), "",
             f"Written by ``benches/run_record.py`` from the outputs of ``{command}``; "
             "do not edit it by hand. A case rerun alone replaces its section through the "
             "script's ``--update``, so a section can be from a later run than the others.", "",
             intro, "",
             "The line under each heading is signoff's list of the leaves that ran from "
             "their schematics. A leaf that it does not name ran from its extracted layout.", ""]
    if kind == "crossings":
        lines += trim_table(runs)
    for case, run in runs.items():
        name = heading(case)
        lines += [name, "-" * len(name), ""]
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


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Record of a folder of signoff sim outputs.")
    parser.add_argument("kind", choices=sorted(TITLES))
    parser.add_argument("folder")
    parser.add_argument("--update", metavar="RECORD",
                        help="keep this record's sections that the folder does not replace")
    options = parser.parse_args(arguments)
    previous = Path(options.update).read_text() if options.update else None
    sys.stdout.write(record(options.kind, options.folder, previous))


if __name__ == "__main__":
    main()
