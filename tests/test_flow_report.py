"""Known-answer tests for tools/flow_report.py."""

import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "tools"))

import flow_report  # noqa: E402
from flow_report import ReportError  # noqa: E402


class Cases(unittest.TestCase):

    def setUp(self):
        scratch = tempfile.TemporaryDirectory()
        self.addCleanup(scratch.cleanup)
        self.folder = Path(scratch.name)

    def variant(self, case, old, new, count=1):
        """A copy of a case file with one piece of text replaced."""
        text = (CASES / case).read_text()
        self.assertEqual(text.count(old), count, f"{old!r} in {case}")
        path = self.folder / case
        path.write_text(text.replace(old, new))
        return path

    def written(self, name, text):
        path = self.folder / name
        path.write_text(text)
        return path


class RouteViolations(Cases):

    def test_clean_route(self):
        self.assertEqual(flow_report.route_violations(CASES / "route.json", CASES / "route.log"), 0)

    def test_reroute_after_antenna_repair_takes_the_last_count(self):
        count = flow_report.route_violations(CASES / "route_rerouted.json", CASES / "route_rerouted.log")
        self.assertEqual(count, 3)

    def test_log_that_disagrees_fails(self):
        log = self.variant("route.log", "Number of violations = 0.", "Number of violations = 4.")
        with self.assertRaisesRegex(ReportError, "router's log 4"):
            flow_report.route_violations(CASES / "route.json", log)

    def test_missing_metric_fails(self):
        metrics = self.variant("route.json", '"detailedroute__route__drc_errors": 0,', "")
        with self.assertRaisesRegex(ReportError, "no detailedroute__route__drc_errors"):
            flow_report.route_violations(metrics, CASES / "route.log")

    def test_count_that_is_not_an_integer_fails(self):
        for value in ('"0"', "0.0", "-1", "true", "null"):
            with self.subTest(value=value):
                metrics = self.variant("route.json", '"detailedroute__route__drc_errors": 0,',
                                       f'"detailedroute__route__drc_errors": {value},')
                with self.assertRaisesRegex(ReportError, "not a count"):
                    flow_report.route_violations(metrics, CASES / "route.log")

    def test_truncated_metrics_fail(self):
        text = (CASES / "route.json").read_text()
        metrics = self.written("route.json", text[: len(text) // 2])
        with self.assertRaisesRegex(ReportError, "not JSON"):
            flow_report.route_violations(metrics, CASES / "route.log")

    def test_metrics_that_are_not_an_object_fail(self):
        metrics = self.written("route.json", '[["detailedroute__route__drc_errors", 0]]')
        with self.assertRaisesRegex(ReportError, "not a table"):
            flow_report.route_violations(metrics, CASES / "route.log")

    def test_log_without_a_count_fails(self):
        log = self.written("route.log", "[INFO DRT-0194] Start detail routing.\n")
        with self.assertRaisesRegex(ReportError, "no violation count"):
            flow_report.route_violations(CASES / "route.json", log)

    def test_garbled_count_in_the_log_fails(self):
        log = self.variant("route.log", "Number of violations = 0.", "Number of violations = O.")
        with self.assertRaisesRegex(ReportError, "unreadable violation count"):
            flow_report.route_violations(CASES / "route.json", log)

    def test_missing_files_fail(self):
        with self.assertRaisesRegex(ReportError, "cannot read"):
            flow_report.route_violations(self.folder / "none.json", CASES / "route.log")
        with self.assertRaisesRegex(ReportError, "cannot read"):
            flow_report.route_violations(CASES / "route.json", self.folder / "none.log")


class Timing(Cases):

    def test_routed_fast_corner(self):
        figures = flow_report.parse_timing(CASES / "timing_fast.rpt")
        self.assertEqual(figures["setup"], 15.6915)
        self.assertEqual(figures["hold"], 0.1907)
        self.assertAlmostEqual(figures["late"], 5.0, delta=0.005)
        self.assertAlmostEqual(figures["early"], 5.0, delta=0.005)

    def test_negative_slack_keeps_its_sign_and_scale(self):
        figures = flow_report.parse_timing(CASES / "timing_violated.rpt")
        self.assertEqual(figures["setup"], -0.25)
        self.assertEqual(figures["hold"], -0.04)

    def test_worst_endpoint_in_either_order(self):
        for case in ("timing_violated.rpt", "timing_violated_reversed.rpt"):
            with self.subTest(case=case):
                figures = flow_report.parse_timing(CASES / case)
                self.assertEqual(figures["setup"], -0.25)
                self.assertEqual(figures["hold"], -0.04)

    def test_late_and_early_derate(self):
        figures = flow_report.parse_timing(CASES / "timing_violated.rpt")
        self.assertAlmostEqual(figures["late"], 3.0, places=9)
        self.assertAlmostEqual(figures["early"], 5.0, places=9)

    def test_lost_minus_sign_fails(self):
        report = self.variant("timing_violated.rpt", "16.2500   -0.2500", "16.2500    0.2500")
        with self.assertRaisesRegex(ReportError, "does not follow"):
            flow_report.parse_timing(report)

    def test_slack_marked_against_its_sign_fails(self):
        report = self.variant("timing_violated.rpt", "-0.1000 (VIOLATED)", "-0.1000 (MET)")
        with self.assertRaisesRegex(ReportError, "marked MET"):
            flow_report.parse_timing(report)

    def test_garbled_row_fails(self):
        report = self.variant("timing_fast.rpt", "15.6915 (MET)", "15.69l5 (MET)")
        with self.assertRaisesRegex(ReportError, "unreadable endpoint row"):
            flow_report.parse_timing(report)

    def test_worst_slack_that_is_not_the_worst_endpoint_fails(self):
        report = self.variant("timing_violated.rpt", "worst slack max -0.2500", "worst slack max -0.1000")
        with self.assertRaisesRegex(ReportError, "not the worst endpoint"):
            flow_report.parse_timing(report)

    def test_duplicated_worst_slack_fails(self):
        report = self.variant("timing_fast.rpt", "worst slack min 0.1907\n",
                              "worst slack min 0.1907\nworst slack min 0.1907\n")
        with self.assertRaisesRegex(ReportError, "given twice"):
            flow_report.parse_timing(report)

    def test_duplicated_group_fails(self):
        text = (CASES / "timing_violated.rpt").read_text()
        start = text.index("max_delay/setup group clk")
        table = text[start:text.index("min_delay/hold group asynchronous")]
        report = self.written("twice.rpt", text[:start] + table + table + text[start + len(table):])
        with self.assertRaisesRegex(ReportError, "given twice"):
            flow_report.parse_timing(report)

    def test_duplicated_endpoint_fails(self):
        row = "trim[1] (output)                       16.0000   16.1000   -0.1000 (VIOLATED)\n"
        report = self.variant("timing_violated.rpt", row, row + row)
        with self.assertRaisesRegex(ReportError, "twice in one group"):
            flow_report.parse_timing(report)

    def test_missing_pieces_fail(self):
        for old, message in (("worst slack max 15.6915\n", "no worst slack max"),
                             ("clock_to_output min derated 0.112143 plain 0.118045", "no clock-to-output min"),
                             ("min_delay/hold group clk", "outside a group")):
            with self.subTest(old=old):
                report = self.variant("timing_fast.rpt", old, "")
                with self.assertRaisesRegex(ReportError, message):
                    flow_report.parse_timing(report)

    def test_report_without_hold_endpoints_fails(self):
        text = (CASES / "timing_fast.rpt").read_text()
        start = text.index("min_delay/hold group asynchronous")
        report = self.written("setup_only.rpt", text[:start] + text[text.index("clock_to_output"):])
        with self.assertRaisesRegex(ReportError, "no hold endpoints"):
            flow_report.parse_timing(report)

    def test_unreadable_worst_slack_fails(self):
        report = self.variant("timing_fast.rpt", "worst slack max 15.6915", "worst slack max INF")
        with self.assertRaisesRegex(ReportError, "unreadable worst slack"):
            flow_report.parse_timing(report)

    def test_tool_error_fails(self):
        report = self.variant("timing_fast.rpt", "worst slack max 15.6915\n",
                              "[ERROR STA-0164] spef: unknown net\nworst slack max 15.6915\n")
        with self.assertRaisesRegex(ReportError, "STA-0164"):
            flow_report.parse_timing(report)

    def test_empty_and_missing_reports_fail(self):
        with self.assertRaisesRegex(ReportError, "no setup endpoints"):
            flow_report.parse_timing(self.written("empty.rpt", ""))
        with self.assertRaisesRegex(ReportError, "cannot read"):
            flow_report.parse_timing(self.folder / "none.rpt")


class Lines(Cases):

    def run_main(self, *arguments):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = flow_report.main(list(arguments))
        return status, out.getvalue(), err.getvalue()

    def test_figure_lines(self):
        status, out, _ = self.run_main(
            "--route-metrics", str(CASES / "route.json"), "--route-log", str(CASES / "route.log"),
            "--slow", str(CASES / "timing_slow.rpt"), "--fast", str(CASES / "timing_fast.rpt"))
        self.assertEqual(status, 0)
        self.assertEqual(out.splitlines(), [
            "route_violations = 0",
            "derate = 5",
            "setup_slack_slow = 15.2719",
            "hold_slack_slow = 0.4554",
            "setup_slack_fast = 15.6915",
            "hold_slack_fast = 0.1907",
        ])

    def test_smallest_derate_and_negative_slack_lines(self):
        status, out, _ = self.run_main(
            "--route-metrics", str(CASES / "route_rerouted.json"),
            "--route-log", str(CASES / "route_rerouted.log"),
            "--slow", str(CASES / "timing_violated.rpt"), "--fast", str(CASES / "timing_fast.rpt"))
        self.assertEqual(status, 0)
        lines = out.splitlines()
        self.assertIn("route_violations = 3", lines)
        self.assertIn("derate = 3", lines)
        self.assertIn("setup_slack_slow = -0.2500", lines)
        self.assertIn("hold_slack_slow = -0.0400", lines)

    def test_failure_prints_no_figures(self):
        status, out, err = self.run_main(
            "--route-metrics", str(CASES / "route.json"), "--route-log", str(CASES / "route.log"),
            "--slow", str(self.folder / "none.rpt"), "--fast", str(CASES / "timing_fast.rpt"))
        self.assertEqual(status, 1)
        self.assertEqual(out, "")
        self.assertIn("cannot read", err)


if __name__ == "__main__":
    unittest.main()
