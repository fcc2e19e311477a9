import json
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import flow  # noqa: E402

# 6_corner_slack.rpt of the routed control logic
CORNER_REPORT = """clock clk period 1000.0000
corner slow setup 9.1636
corner slow hold 0.6003
corner fast setup 9.6549
corner fast hold 0.1595
"""

# Excerpts of 5_2_route.json and 6_report.json from the same run
ROUTE_METRICS = {
    "detailedroute__route__drc_errors__iter:3": 0,
    "detailedroute__route__drc_errors": 0,
    "detailedroute__route__wirelength": 3113,
    "detailedroute__antenna__violating__nets": 0,
    "detailedroute__antenna__violating__pins": 0,
}
FINISH_METRICS = {
    "finish__timing__setup__ws": 9.16362,
    "finish__timing__hold__ws": 0.159495,
    "finish__timing__drv__max_slew_limit": 0.334722,
    "finish__timing__drv__max_slew": 0,
    "finish__timing__drv__max_cap_limit": 0.876535,
    "finish__timing__drv__max_cap": 0,
    "finish__timing__drv__max_fanout_limit": 0,
    "finish__timing__drv__max_fanout": 0,
    "finish__timing__drv__setup_violation_count": 0,
    "finish__timing__drv__hold_violation_count": 0,
    "finish__design__instance__count": 298,
}


def report(slow_setup, slow_hold, fast_setup, fast_hold, period="1000.0000"):
    return "\n".join([
        f"clock clk period {period}",
        f"corner slow setup {slow_setup}",
        f"corner slow hold {slow_hold}",
        f"corner fast setup {fast_setup}",
        f"corner fast hold {fast_hold}",
    ])


class CornerReport(unittest.TestCase):
    def test_known_answer(self):
        slacks = flow.parse_corner_slack(CORNER_REPORT)
        self.assertEqual(slacks["slow", "setup"], 9.1636)
        self.assertEqual(slacks["slow", "hold"], 0.6003)
        self.assertEqual(slacks["fast", "setup"], 9.6549)
        self.assertEqual(slacks["fast", "hold"], 0.1595)
        self.assertEqual(len(slacks), 4)

    def test_line_order_does_not_matter(self):
        lines = CORNER_REPORT.splitlines()
        self.assertEqual(flow.parse_corner_slack("\n".join(reversed(lines))),
                         flow.parse_corner_slack(CORNER_REPORT))

    def test_negative_slack_is_kept(self):
        slacks = flow.parse_corner_slack(report(-0.25, 0.6, 9.6, -0.031))
        self.assertEqual(slacks["slow", "setup"], -0.25)
        self.assertEqual(slacks["fast", "hold"], -0.031)

    def test_missing_line_fails(self):
        text = CORNER_REPORT.replace("corner fast hold 0.1595\n", "")
        with self.assertRaises(flow.FlowError):
            flow.parse_corner_slack(text)

    def test_missing_period_fails(self):
        text = CORNER_REPORT.replace("clock clk period 1000.0000\n", "")
        with self.assertRaises(flow.FlowError):
            flow.parse_corner_slack(text)

    def test_empty_report_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.parse_corner_slack("")

    def test_garbled_value_fails(self):
        for value in ("9.16.36", "nan", "inf", "-", "9,1636"):
            with self.subTest(value=value), self.assertRaises(flow.FlowError):
                flow.parse_corner_slack(CORNER_REPORT.replace("9.1636", value))

    def test_unread_line_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.parse_corner_slack(CORNER_REPORT + "worst slack max 9.16\n")

    def test_unknown_corner_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.parse_corner_slack(CORNER_REPORT.replace("corner fast hold", "corner typical hold"))

    def test_repeated_line_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.parse_corner_slack(CORNER_REPORT + "corner slow hold 0.7\n")

    def test_unconstrained_slack_fails(self):
        text = report(9.1636, "1000000000000000019884624838656.0000", 9.6549, 0.1595)
        with self.assertRaises(flow.FlowError):
            flow.parse_corner_slack(text)
        with self.assertRaises(flow.FlowError):
            flow.parse_corner_slack(report(1000.0, 0.6, 9.6, 0.16))


class FlowMetrics(unittest.TestCase):
    def test_real_run_agrees(self):
        flow.compare_with_metrics(flow.parse_corner_slack(CORNER_REPORT), FINISH_METRICS)

    def test_worst_corner_in_either_order(self):
        for slow, fast in ((0.2, 0.5), (0.5, 0.2)):
            with self.subTest(slow=slow, fast=fast):
                slacks = flow.parse_corner_slack(report(9.0, slow, 9.5, fast))
                metrics = dict(FINISH_METRICS, **{"finish__timing__setup__ws": 9.0,
                                                  "finish__timing__hold__ws": 0.2})
                flow.compare_with_metrics(slacks, metrics)
                metrics["finish__timing__hold__ws"] = 0.5
                with self.assertRaises(flow.FlowError):
                    flow.compare_with_metrics(slacks, metrics)

    def test_setup_and_hold_not_swapped(self):
        metrics = dict(FINISH_METRICS, **{"finish__timing__setup__ws": 0.159495,
                                          "finish__timing__hold__ws": 9.16362})
        with self.assertRaises(flow.FlowError):
            flow.compare_with_metrics(flow.parse_corner_slack(CORNER_REPORT), metrics)

    def test_missing_metric_fails(self):
        metrics = dict(FINISH_METRICS)
        del metrics["finish__timing__hold__ws"]
        with self.assertRaises(flow.FlowError):
            flow.compare_with_metrics(flow.parse_corner_slack(CORNER_REPORT), metrics)


class Violations(unittest.TestCase):
    def test_clean_run(self):
        self.assertEqual(flow.count_violations(ROUTE_METRICS, FINISH_METRICS), 0)

    def test_counts_add_up(self):
        route = dict(ROUTE_METRICS, **{"detailedroute__route__drc_errors": 3,
                                       "detailedroute__antenna__violating__nets": 1})
        finish = dict(FINISH_METRICS, **{"finish__timing__drv__max_slew": 2,
                                         "finish__timing__drv__hold_violation_count": 5})
        self.assertEqual(flow.count_violations(route, finish), 11)

    def test_iteration_count_is_not_the_result(self):
        route = dict(ROUTE_METRICS, **{"detailedroute__route__drc_errors__iter:0": 84})
        self.assertEqual(flow.count_violations(route, FINISH_METRICS), 0)

    def test_missing_count_fails(self):
        for name in flow.ROUTE_COUNTS:
            route = dict(ROUTE_METRICS)
            del route[name]
            with self.subTest(name=name), self.assertRaises(flow.FlowError):
                flow.count_violations(route, FINISH_METRICS)
        for name in flow.FINISH_COUNTS:
            finish = dict(FINISH_METRICS)
            del finish[name]
            with self.subTest(name=name), self.assertRaises(flow.FlowError):
                flow.count_violations(ROUTE_METRICS, finish)

    def test_garbled_count_fails(self):
        for value in ("N/A", -1, 1.5, None, float("nan")):
            route = dict(ROUTE_METRICS, **{"detailedroute__route__drc_errors": value})
            with self.subTest(value=value), self.assertRaises(flow.FlowError):
                flow.count_violations(route, FINISH_METRICS)


class WorkFolder(unittest.TestCase):
    def write(self, work, corner=CORNER_REPORT, route=ROUTE_METRICS, finish=FINISH_METRICS):
        logs = Path(work) / "logs" / "sky130hd" / "bamchanmux_ctrl" / "base"
        reports = Path(work) / "reports" / "sky130hd" / "bamchanmux_ctrl" / "base"
        logs.mkdir(parents=True)
        reports.mkdir(parents=True)
        if corner is not None:
            (reports / "6_corner_slack.rpt").write_text(corner)
        if route is not None:
            (logs / "5_2_route.json").write_text(json.dumps(route))
        if finish is not None:
            (logs / "6_report.json").write_text(json.dumps(finish))

    def test_figures_in_order(self):
        with tempfile.TemporaryDirectory() as work:
            self.write(work)
            self.assertEqual(flow.figures(work), [
                ("setup_slack_slow_ns", 9.1636),
                ("hold_slack_slow_ns", 0.6003),
                ("setup_slack_fast_ns", 9.6549),
                ("hold_slack_fast_ns", 0.1595),
                ("violations", 0),
            ])

    def test_missing_file_fails(self):
        for missing in ("corner", "route", "finish"):
            with self.subTest(missing=missing), tempfile.TemporaryDirectory() as work:
                self.write(work, **{missing: None})
                with self.assertRaises(flow.FlowError):
                    flow.figures(work)

    def test_garbled_json_fails(self):
        with tempfile.TemporaryDirectory() as work:
            self.write(work)
            path = Path(work) / "logs" / "sky130hd" / "bamchanmux_ctrl" / "base" / "6_report.json"
            path.write_text('{"finish__timing__setup__ws": 9.16')
            with self.assertRaises(flow.FlowError):
                flow.figures(work)

    def test_full_folder_is_refused(self):
        with tempfile.TemporaryDirectory() as work:
            (Path(work) / "old.log").write_text("")
            with self.assertRaisesRegex(flow.FlowError, "not empty"):
                flow.run_flow(work)


if __name__ == "__main__":
    unittest.main()
