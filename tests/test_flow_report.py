import contextlib
import io
import os
import re
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import flow_report  # noqa: E402
from flow_report import ReportError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def reverse_rows(text):
    """The same report with the rows of every section in the opposite order."""
    out, rows = [], []
    for line in text.splitlines():
        if flow_report.ROW.match(line.strip()):
            rows.append(line)
            continue
        out.extend(reversed(rows))
        rows = []
        out.append(line)
    out.extend(reversed(rows))
    return "\n".join(out) + "\n"


class RouteTest(unittest.TestCase):
    def test_final_count_after_dirty_iterations(self):
        self.assertEqual(flow_report.route_violations(case("flow_route_clean.log"), ""), 0)

    def test_last_count_wins_over_an_earlier_zero(self):
        count = flow_report.route_violations(case("flow_route_dirty.log"), case("flow_route_dirty.drc"))
        self.assertEqual(count, 2)

    def test_log_and_drc_report_must_agree(self):
        with self.assertRaises(ReportError):
            flow_report.route_violations(case("flow_route_dirty.log"), case("flow_route_empty.drc"))
        with self.assertRaises(ReportError):
            flow_report.route_violations(case("flow_route_clean.log"), case("flow_route_dirty.drc"))

    def test_unfinished_routing_fails(self):
        with self.assertRaises(ReportError):
            flow_report.route_violations(case("flow_route_unfinished.log"))

    def test_error_in_log_fails(self):
        with self.assertRaises(ReportError):
            flow_report.route_violations(case("flow_route_error.log"))

    def test_empty_log_fails(self):
        with self.assertRaises(ReportError):
            flow_report.route_violations("")


class TimingTest(unittest.TestCase):
    def test_slow_worst_paths(self):
        setup, hold = flow_report.worst_slacks(case("flow_timing_slow.rpt"), "slow")
        self.assertAlmostEqual(setup, 49.5261, places=4)
        self.assertAlmostEqual(hold, 0.1788, places=4)

    def test_negative_slack_stays_negative(self):
        setup, hold = flow_report.worst_slacks(case("flow_timing_fast.rpt"), "fast")
        self.assertAlmostEqual(setup, -0.5, places=4)
        self.assertAlmostEqual(hold, -0.035, places=4)

    def test_worst_in_both_orders(self):
        for name, corner in (("flow_timing_slow.rpt", "slow"), ("flow_timing_fast.rpt", "fast")):
            text = case(name)
            self.assertEqual(flow_report.worst_slacks(text, corner),
                             flow_report.worst_slacks(reverse_rows(text), corner))
        reversed_fast = reverse_rows(case("flow_timing_fast.rpt"))
        self.assertLess(reversed_fast.index("-0.5000"), reversed_fast.index("187.5000"))

    def test_corner_must_match_liberty(self):
        with self.assertRaises(ReportError):
            flow_report.worst_slacks(case("flow_timing_slow.rpt"), "fast")
        with self.assertRaises(ReportError):
            flow_report.worst_slacks(case("flow_timing_fast.rpt"), "slow")

    def test_garbled_row_fails(self):
        with self.assertRaises(ReportError):
            flow_report.worst_slacks(case("flow_timing_garbled.rpt"), "slow")

    def test_swapped_slack_sign_fails(self):
        with self.assertRaises(ReportError):
            flow_report.worst_slacks(case("flow_timing_swapped.rpt"), "slow")

    def test_unconstrained_endpoint_fails(self):
        with self.assertRaises(ReportError):
            flow_report.worst_slacks(case("flow_timing_unconstrained.rpt"), "slow")

    def test_missing_hold_section_fails(self):
        with self.assertRaises(ReportError):
            flow_report.worst_slacks(case("flow_timing_nohold.rpt"), "slow")

    def test_no_paths_fails(self):
        with self.assertRaises(ReportError):
            flow_report.worst_slacks(case("flow_timing_nopaths.rpt"), "slow")

    def test_missing_check_setup_fails(self):
        text = case("flow_timing_slow.rpt").replace("check_setup\nend check_setup\n", "")
        with self.assertRaises(ReportError):
            flow_report.worst_slacks(text, "slow")

    def test_empty_report_fails(self):
        with self.assertRaises(ReportError):
            flow_report.worst_slacks("", "slow")


class SizeTest(unittest.TestCase):
    def test_cells_without_fill_and_tap(self):
        cells, area = flow_report.cell_usage(case("flow_final.log"))
        self.assertEqual(cells, 266)
        self.assertAlmostEqual(area, 2786.42, places=2)

    def test_die_area(self):
        self.assertAlmostEqual(flow_report.die_area(case("flow_final.def")), 4840.0, places=3)

    def test_missing_rows_fail(self):
        with self.assertRaises(ReportError):
            flow_report.cell_usage("Design area 2877 um^2 52% utilization.\n")
        with self.assertRaises(ReportError):
            flow_report.die_area("DESIGN bist ;\n")


class CommandTest(unittest.TestCase):
    def run_main(self, **changes):
        paths = {
            "--route-log": "flow_route_clean.log",
            "--route-drc": "flow_route_empty.drc",
            "--final-log": "flow_final.log",
            "--final-def": "flow_final.def",
        }
        paths.update(changes)
        argv = []
        for option, name in paths.items():
            argv += [option, os.path.join(CASES, name)]
        argv += ["--timing", "slow=" + os.path.join(CASES, "flow_timing_slow.rpt"),
                 "--timing", "fast=" + os.path.join(CASES, "flow_timing_fast.rpt")]
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            code = flow_report.main(argv)
        return code, out.getvalue()

    def test_figures(self):
        code, out = self.run_main()
        self.assertEqual(code, 0)
        figures = dict(re.findall(r"^(\w+) = (\S+)$", out, re.M))
        self.assertEqual(figures["route_violations"], "0")
        self.assertEqual(float(figures["setup_slack_slow_ns"]), 49.5261)
        self.assertEqual(float(figures["hold_slack_slow_ns"]), 0.1788)
        self.assertEqual(float(figures["setup_slack_fast_ns"]), -0.5)
        self.assertEqual(float(figures["hold_slack_fast_ns"]), -0.035)

    def test_missing_file_fails_without_figures(self):
        code, out = self.run_main(**{"--route-log": "flow_no_such.log"})
        self.assertNotEqual(code, 0)
        self.assertEqual(out, "")

    def test_one_corner_only_fails(self):
        argv = ["--route-log", os.path.join(CASES, "flow_route_clean.log"),
                "--route-drc", os.path.join(CASES, "flow_route_empty.drc"),
                "--timing", "slow=" + os.path.join(CASES, "flow_timing_slow.rpt"),
                "--final-log", os.path.join(CASES, "flow_final.log"),
                "--final-def", os.path.join(CASES, "flow_final.def")]
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
            self.assertNotEqual(flow_report.main(argv), 0)


if __name__ == "__main__":
    unittest.main()
