#!/usr/bin/env python3
"""Writes the reStructuredText record of the model sweeps from a folder of model bench runs."""
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_fit as fit  # noqa: E402
from rf_figures import FigureError  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
SWEEP_BENCH = str(Path(fit.ROOT) / "benches" / "model_sweeps.sv")
SOURCE_OHMS = 50.0
FIGURES = re.compile(r"^model (\w+): (.*)$", re.M)
CODE_ROW = re.compile(r"^code (\d+) gb_ms (\S+) g_in_ms (\S+) gain_50 (\S+) gain_100 (\S+) gain_300 (\S+) gain_1000 (\S+) "
                      r"least (\S+)$")
LANDING_ROW = re.compile(r"^landing (-?\d+) (-?\d+) (\d+)$")


# READING

def bench_figures(text):
    """The figures that signoff sim printed for the model bench."""
    found = FIGURES.findall(text)
    if len(found) != 1:
        raise FigureError(f"{len(found)} lines of model figures")
    values = {}
    for item in found[0][1].split(", "):
        name, equals, value = item.partition("=")
        try:
            values[name] = float(value)
        except ValueError:
            raise FigureError(f"unreadable figure {item!r}") from None
        if not equals or not math.isfinite(values[name]):
            raise FigureError(f"unreadable figure {item!r}")
    if "code" not in values:
        raise FigureError("no searched code")
    return values


def sweep_output(text):
    """Rows of the gain at every code and the landing grid, from the sweep bench."""
    codes, landings = {}, {}
    for line in text.splitlines():
        if match := CODE_ROW.match(line):
            codes[int(match[1])] = [float(value) for value in match.groups()[1:]]
        elif match := LANDING_ROW.match(line):
            landings[(int(match[1]), int(match[2]))] = int(match[3])
    if sorted(codes) != list(range(32)):
        raise FigureError(f"the sweep gave {len(codes)} of 32 codes")
    if len(landings) != 81:
        raise FigureError(f"the sweep gave {len(landings)} of 81 landing points")
    if any(not math.isfinite(value) for row in codes.values() for value in row):
        raise FigureError("the sweep gave a non-finite gain")
    return codes, landings


def target_between(gb, code):
    """Replica target between gb at the searched code and the next, as the transistor search trips."""
    above = gb[code + 1] if code < 31 else gb[31] ** 2 / gb[30]
    return math.sqrt(gb[code] * above)


def input_ohms(row, spread=0.0):
    """Re Zin from g_in, with gb's share moved by the spread."""
    gb_ms, g_in_ms = row[0], row[1]
    return 1e3 / (g_in_ms + spread * gb_ms)


def reflection_db(ohms):
    reflection = abs((ohms - SOURCE_OHMS) / (ohms + SOURCE_OHMS))
    return 20 * math.log10(reflection) if reflection > 0 else -math.inf


def worst_reflection_db(codes, landings, resistor_limit, process_limit):
    """Largest low-frequency S11 over the landing points within the two spreads, in percent."""
    inside = [reflection_db(input_ohms(codes[landed], process / 100))
              for (resistor, process), landed in landings.items()
              if abs(resistor) <= resistor_limit and abs(process) <= process_limit]
    if not inside:
        raise FigureError("no landing point within the spreads")
    return max(inside)


# ONE CORNER

def corner_sweep(folder, corner):
    text = (folder / f"model_{corner}.txt").read_text()
    figures = bench_figures(text)
    found = sorted((folder / f"run_{corner}").rglob("virma_model.params"))
    if len(found) != 1:
        raise FigureError(f"{len(found)} parameter files for {corner}")
    program = fit.compile_model(str(folder), str(found[0]), "virma_model_sweeps", [SWEEP_BENCH], f"sweeps_{corner}")
    # the target from a first pass over the codes, then the landing grid around it
    first = fit.run_model(program, "+target=1")
    codes, _ = sweep_output(first)
    code = int(figures["code"])
    target = target_between({at: row[0] * 1e-3 for at, row in codes.items()}, code)
    codes, landings = sweep_output(fit.run_model(program, f"+target={target:.9e}"))
    return figures, target, codes, landings


# RECORD

def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + row[0])
        lines += ["     - " + cell for cell in row[1:]]
    return lines + [""]


def corner_section(corner, figures, target, codes, landings):
    heading = f"Model at {corner}"
    code = int(figures["code"])
    lines = [heading, "-" * len(heading), "",
             f"The transistor search landed at code {code}. The model gives "
             f"{figures['gain_model_db']:.2f} dB at 300 MHz there with gain_lo low and the transistors "
             f"{figures['gain_transistor_db']:.2f} dB. With gain_lo high the model gives "
             f"{figures['gain_model_lo_db']:.2f} dB and the transistors {figures['gain_transistor_lo_db']:.2f} dB. "
             f"The worse of the two errors is gain_error_db = {figures['gain_error_db']:.3f}. "
             f"The replica target between codes {code} and {code + 1} is {target * 1e3:.3f} mS.", ""]
    rows = []
    for at in range(32):
        gb, g_in, *gains, least = codes[at]
        rows.append([str(at), f"{gb:.3f}", f"{g_in:.3f}", f"{input_ohms(codes[at]):.1f}",
                     *(f"{value:.2f}" for value in gains), f"{least:.2f}"])
    lines += table(["Code", "gb (mS)", "g_in (mS)", "Re Zin (ohm)", "50 MHz (dB)", "100 MHz (dB)", "300 MHz (dB)",
                    "1 GHz (dB)", "Least, 50 MHz to 1 GHz (dB)"], rows)
    spreads = sorted({process for _, process in landings})
    lines += [f"Landing code and Re Zin (ohm) at {corner}, R_ref spread down, gb spread across:", ""]
    rows = []
    for resistor in sorted({resistor for resistor, _ in landings}):
        cells = []
        for process in spreads:
            landed = landings[(resistor, process)]
            ohms = input_ohms(codes[landed], process / 100)
            railed = "*" if landed in (0, 31) else ""
            cells.append(f"{landed}{railed} ({ohms:.1f})")
        rows.append([f"{resistor:+d} %"] + cells)
    lines += table(["R_ref"] + [f"gb {process:+d} %" for process in spreads], rows)
    worst = worst_reflection_db(codes, landings, 15, 10)
    lines += [f"An asterisk marks a search that ran out of range. Within R_ref of plus or minus 15 % "
              f"and gb of plus or minus 10 %, the low-frequency S11 from Re Zin is no worse than "
              f"{worst:.1f} dB.", ""]
    return lines


def record(folder):
    folder = Path(folder)
    outputs = [corner for corner in CORNERS if (folder / f"model_{corner}.txt").is_file()]
    if not outputs:
        raise FigureError(f"{folder}: no model bench outputs")
    lines = ["Model sweeps", "============", "",
             "Written by ``benches/model_sweeps.py`` from the outputs of ``make sweeps``; do not edit it by hand.", "",
             "Every corner first runs the model bench (``signoff sim signoff/virma.toml model``), which fits the "
             "real-number model to fresh two-port runs of the extracted core, with the other leaves as "
             "schematics, at that corner. The figures below are from the model, except the transistor gain "
             "at the searched code. The gain tables give every code from 0 to 31, the least gain over 41 "
             "log-spaced frequencies from 50 MHz to 1 GHz included.", "",
             "The landing grids run the search on the model's replica comparator. The target is set between "
             "the model's gb at the transistors' searched code and the next code, and is then divided by "
             "(1 + R_ref spread) and by (1 + gb spread). R_ref runs from -20 % to +20 %, which covers the "
             "plus or minus 15 % of res_high_po's corners and its drift over temperature. The gb spread runs "
             "from -20 % to +20 %, which covers the replica-to-MB mismatch of about 8 % with room for MOS "
             "process moving gb and the replica apart. Re Zin is 1 / (g_in + gb spread x gb) at the landing code, "
             "where g_in is the model's input conductance with the 250 fF load on the output.", ""]
    for corner in CORNERS:
        if corner not in outputs:
            lines += [f"Model at {corner}", "-" * len(f"Model at {corner}"), "", "- Not run.", ""]
            continue
        try:
            lines += corner_section(corner, *corner_sweep(folder, corner))
        except FigureError as error:
            heading = f"Model at {corner}"
            lines += [heading, "-" * len(heading), ""]
            lines += [f"- Failed: ``{error}``"]
            text = (folder / f"model_{corner}.txt").read_text()
            lines += [f"- Bench output: ``{line.strip()}``" for line in text.splitlines() if line.strip()]
            lines.append("")
    return "\n".join(lines).rstrip() + "\n"


if __name__ == "__main__":
    try:
        sys.stdout.write(record(sys.argv[1]))
    except (FigureError, IndexError) as error:
        print(f"model sweeps: {error}", file=sys.stderr)
        sys.exit(1)
