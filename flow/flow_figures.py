#!/usr/bin/env python3
import json
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "flow")
RESULTS = os.path.join(WORK, "results", "sky130hd", "virma_search", "base")
ROUTE_METRICS = os.path.join(WORK, "logs", "sky130hd", "virma_search", "base", "5_2_route.json")
SECTIONS = [(check, corner) for corner in ("slow", "fast") for check in ("setup", "hold")]
ROW = re.compile(r"(\S.*?)\s+(-?\d+(?:\.\d+)?)")


class ReportError(Exception):
    pass


def worst_slacks(text):
    """{(check, corner): worst slack in ns} from the sections that timing.tcl prints."""
    found, rows, ended = {}, None, False
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("== "):
            key = tuple(line[3:].split())
            if key == ("end",):
                ended = True
                break
            if key not in SECTIONS or key in found:
                raise ReportError(f"unexpected section '{line}'")
            rows = found[key] = []
        elif rows is None or not line or re.fullmatch(r"Group\s+Slack|-+", line):
            continue
        elif match := ROW.fullmatch(line):
            rows.append(float(match[2]))
        else:
            raise ReportError(f"unparsed line '{line}'")
    if not ended:
        raise ReportError("the timing report has no end")
    if missing := [" ".join(key) for key in SECTIONS if not found.get(key)]:
        raise ReportError(f"no slack for {', '.join(missing)}")
    return {key: min(values) for key, values in found.items()}


def route_violations(text):
    """Detailed-route DRC violations plus nets that break the antenna rule after the route."""
    try:
        metrics = json.loads(text)
        counts = [metrics[key] for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")]
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"route metrics unread: {error!r}") from None
    if not all(isinstance(count, int) and count >= 0 for count in counts):
        raise ReportError(f"route metrics are not counts: {counts}")
    return sum(counts)


def liberty(config, name):
    """A corner's Liberty file from the flow's config.mk, with $(PDK_ROOT) filled in."""
    match = re.search(rf"(?m)^export\s+{name}\s*=\s*(\S+)\s*$", config)
    if not match:
        raise ReportError(f"config.mk sets no single {name}")
    path = match[1].replace("$(PDK_ROOT)", os.environ.get("PDK_ROOT", "$(PDK_ROOT)"))
    if not os.path.isfile(path):
        raise ReportError(f"no Liberty file {path}")
    return path


def figures(folder):
    with open(os.path.join(ROOT, "flow", "config.mk")) as handle:
        config = handle.read()
    environment = dict(os.environ, SLOW_LIB=liberty(config, "SLOW_LIB_FILES"), FAST_LIB=liberty(config, "FAST_LIB_FILES"),
                       FLOW_ODB=os.path.join(RESULTS, "6_final.odb"), FLOW_SPEF=os.path.join(RESULTS, "6_final.spef"),
                       FLOW_SDC=os.path.join(ROOT, "flow", "virma_search.sdc"))
    for key in ("FLOW_ODB", "FLOW_SPEF"):
        if not os.path.isfile(environment[key]):
            raise ReportError(f"no {environment[key]}; run make flow")
    report = os.path.join(folder, "timing.rpt")
    with open(report, "w") as handle:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", os.path.join(ROOT, "flow", "timing.tcl")],
                              stdout=handle, stderr=subprocess.STDOUT, env=environment)
    with open(report) as handle:
        text = handle.read()
    if done.returncode:
        raise ReportError(f"openroad exited with {done.returncode}; see {report}")
    slacks = worst_slacks(text)
    with open(ROUTE_METRICS) as handle:
        violations = route_violations(handle.read())
    return [("violations", violations)] + [(f"{check}_slack_{corner}_ns", slacks[check, corner]) for check, corner in SECTIONS]


def main():
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="flow_figures")
    try:
        values = figures(folder)
    except (OSError, subprocess.SubprocessError, ReportError) as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
