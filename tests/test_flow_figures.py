import io
import json
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from unittest import mock

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import flow_figures  # noqa: E402


def report(sections, end=True):
    lines = ["[INFO ODB-0227] LEF file: tech.lef, created 13 layers"]
    for key, rows in sections.items():
        lines += [f"== {key}", "Group                                   Slack", "-" * 45]
        lines += [f"{group:<40}{slack:.3f}" for group, slack in rows]
    return "\n".join(lines + ["== end"] * end) + "\n"


SECTIONS = {
    "setup slow": [("path delay", 5.551), ("clk", 13.357)],
    "hold slow": [("clk", 0.635)],
    "setup fast": [("path delay", 5.812), ("clk", 15.006)],
    "hold fast": [("clk", 0.159)],
}
METRICS = {"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 1}


class Slacks(unittest.TestCase):
    def test_known_report(self):
        slacks = flow_figures.worst_slacks(report(SECTIONS))
        self.assertEqual(slacks, {("setup", "slow"): 5.551, ("hold", "slow"): 0.635,
                                  ("setup", "fast"): 5.812, ("hold", "fast"): 0.159})

    def test_worst_group_in_either_order(self):
        for rows in ([("clk", 0.5), ("asynchronous", -0.25)], [("asynchronous", -0.25), ("clk", 0.5)]):
            slacks = flow_figures.worst_slacks(report(SECTIONS | {"hold fast": rows}))
            self.assertEqual(slacks["hold", "fast"], -0.25)

    def test_report_without_end_fails(self):
        with self.assertRaises(flow_figures.ReportError):
            flow_figures.worst_slacks(report(SECTIONS, end=False))

    def test_section_without_paths_fails(self):
        text = report(SECTIONS).replace("== hold fast\n", "== hold fast\nNo paths found.\n")
        with self.assertRaises(flow_figures.ReportError):
            flow_figures.worst_slacks(text)

    def test_missing_section_fails(self):
        with self.assertRaises(flow_figures.ReportError):
            flow_figures.worst_slacks(report({key: rows for key, rows in SECTIONS.items() if key != "setup fast"}))

    def test_garbled_slack_fails(self):
        with self.assertRaises(flow_figures.ReportError):
            flow_figures.worst_slacks(report(SECTIONS).replace("0.159", "0.1x9"))


class Violations(unittest.TestCase):
    def test_known_counts(self):
        self.assertEqual(flow_figures.route_violations(json.dumps(METRICS)), 3)

    def test_missing_count_fails(self):
        with self.assertRaises(flow_figures.ReportError):
            flow_figures.route_violations(json.dumps({"detailedroute__route__drc_errors": 0}))

    def test_garbled_metrics_fail(self):
        for text in ('{"detailedroute__route__drc_errors": 0,', json.dumps(METRICS | {"detailedroute__route__drc_errors": "none"})):
            with self.assertRaises(flow_figures.ReportError):
                flow_figures.route_violations(text)


class Command(unittest.TestCase):
    def test_missing_result_prints_no_figure(self):
        with tempfile.TemporaryDirectory() as folder, mock.patch.object(flow_figures, "RESULTS", folder), \
                mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder}):
            out, err = io.StringIO(), io.StringIO()
            with redirect_stdout(out), redirect_stderr(err):
                status = flow_figures.main()
        self.assertNotEqual(status, 0)
        self.assertEqual(out.getvalue(), "")
        self.assertIn("6_final.odb", err.getvalue())


if __name__ == "__main__":
    unittest.main()
