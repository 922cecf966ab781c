import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
sys.path.insert(0, str(ROOT / "tests"))
import run_flow  # noqa: E402
from command import run_main  # noqa: E402

CASES = ROOT / "tests/cases"
FAKE_FLOW = CASES / "flow_fake.mk"
FAKE_OPENROAD = str(CASES / "flow_fake_openroad.py")


def run(folder, environment):
    return run_main(run_flow.main, ["--makefile", str(FAKE_FLOW), "--openroad", FAKE_OPENROAD],
                    dict(environment, SIGNOFF_DIR=folder))


class Slacks(unittest.TestCase):
    def test_known_answer(self):
        figures = run_flow.worst_slacks((CASES / "flow_slack_known.log").read_text())
        self.assertAlmostEqual(figures["setup_slack_ns"], 0.63038, places=4)
        self.assertAlmostEqual(figures["hold_slack_ns"], 0.12307, places=4)

    def test_worst_of_either_corner_in_either_order(self):
        figures = run_flow.worst_slacks((CASES / "flow_slack_reversed.log").read_text())
        self.assertEqual(figures["setup_slack_ns"], -0.25)
        self.assertEqual(figures["hold_slack_ns"], 0.06)
        swapped = "slack setup slow -0.25\nslack hold slow 0.48\nslack setup fast 2.5\nslack hold fast 0.06\n"
        figures = run_flow.worst_slacks(swapped)
        self.assertEqual(figures["setup_slack_ns"], -0.25)
        self.assertEqual(figures["hold_slack_ns"], 0.06)

    def test_one_corner_fails(self):
        with self.assertRaisesRegex(run_flow.FlowError, "fast"):
            run_flow.worst_slacks((CASES / "flow_slack_one_corner.log").read_text())

    def test_garbled_slack_fails(self):
        with self.assertRaises(run_flow.FlowError):
            run_flow.worst_slacks((CASES / "flow_slack_garbled.log").read_text())
        with self.assertRaises(run_flow.FlowError):
            run_flow.worst_slacks("slack setup slow nan\nslack hold slow 1\nslack setup fast 1\nslack hold fast 1\n")

    def test_untimed_design_fails(self):
        with self.assertRaisesRegex(run_flow.FlowError, "no path"):
            run_flow.worst_slacks((CASES / "flow_slack_untimed.log").read_text())

    def test_empty_report_fails(self):
        with self.assertRaises(run_flow.FlowError):
            run_flow.worst_slacks("")


class Route(unittest.TestCase):
    def test_known_count_is_the_last_iteration(self):
        self.assertEqual(run_flow.route_violations((CASES / "flow_route_known.json").read_text()), 3)
        self.assertEqual(run_flow.route_violations((CASES / "flow_route_clean.json").read_text()), 0)

    def test_garbled_metrics_fail(self):
        with self.assertRaises(run_flow.FlowError):
            run_flow.route_violations((CASES / "flow_route_garbled.json").read_text())
        with self.assertRaises(run_flow.FlowError):
            run_flow.route_violations('{"detailedroute__route__drc_errors": "0"}')

    def test_missing_count_fails(self):
        with self.assertRaises(run_flow.FlowError):
            run_flow.route_violations((CASES / "flow_route_missing.json").read_text())

    def test_missing_report_fails(self):
        with self.assertRaisesRegex(run_flow.FlowError, "missing"):
            run_flow.read_figures(CASES / "flow_slack_known.log", CASES / "flow_route_none.json")


class Command(unittest.TestCase):
    def test_passing_flow_prints_the_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures, err = run(folder, {"FAKE_ROUTE": str(CASES / "flow_route_known.json")})
        self.assertEqual(code, 0, err)
        self.assertEqual(set(figures), {"setup_slack_ns", "hold_slack_ns", "route_violations"})
        self.assertAlmostEqual(figures["setup_slack_ns"], 0.6304)
        self.assertAlmostEqual(figures["hold_slack_ns"], 0.1231)
        self.assertEqual(figures["route_violations"], 3)

    def test_failed_flow_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures, err = run(folder, {"FAKE_FLOW": "fail", "FAKE_ROUTE": str(CASES / "flow_route_clean.json")})
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})
        self.assertIn("make finish failed", err)

    def test_missing_route_metrics_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures, err = run(folder, {})
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})
        self.assertIn("missing", err)

    def test_failed_timing_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures, err = run(folder, {"FAKE_ROUTE": str(CASES / "flow_route_clean.json"), "FAKE_OPENROAD_EXIT": "1"})
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})

    def test_one_corner_flow_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures, err = run(folder, {"FAKE_ROUTE": str(CASES / "flow_route_clean.json"), "CORNERS": "slow"})
        self.assertEqual(code, 1)
        self.assertIn("corners", err)

    def test_stale_results_are_cleared(self):
        with tempfile.TemporaryDirectory() as folder:
            stale = Path(folder) / "orfs/logs/5_2_route.json"
            stale.parent.mkdir(parents=True)
            stale.write_text((CASES / "flow_route_clean.json").read_text())
            code, figures, err = run(folder, {})
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})


if __name__ == "__main__":
    unittest.main()
