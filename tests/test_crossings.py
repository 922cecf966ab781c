import math
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import crossings  # noqa: E402

CASES = ROOT / "tests/cases"


def fake_run(out, bench, corner, run_log, post_log=None, code=0, signoff_log="", log_name="run.log"):
    """A run folder as scripts/crossings.py leaves it."""
    folder = Path(out) / bench / corner
    logs = folder / "spec" / bench / corner
    logs.mkdir(parents=True)
    (logs / log_name).write_text(run_log)
    if post_log is not None:
        (logs / "post.log").write_text(post_log)
    (folder / "exit_code").write_text(f"{code}\n")
    (folder / "signoff.log").write_text(signoff_log)


class Figures(unittest.TestCase):
    def test_meas_echo_and_post_lines(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(CASES / "crossings_run.log", Path(folder) / "run.log")
            shutil.copy(CASES / "crossings_post.log", Path(folder) / "post.log")
            figures = crossings.read_figures(folder)
        self.assertAlmostEqual(figures["gm0"][0], 3.928395e-4, delta=1e-10)
        self.assertAlmostEqual(figures["gm_ms"][0], 0.39284)
        self.assertEqual(figures["strobe_delay_ns"], [2.8045, 1.9])
        self.assertAlmostEqual(figures["pm_track_deg"][0], 74.882)
        self.assertTrue(math.isnan(figures["preamp_gain"][0]))

    def test_garbled_lines_are_no_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(CASES / "crossings_run.log", Path(folder) / "run.log")
            figures = crossings.read_figures(folder)
        for name in ("pm_amp_deg", "fb", "dref", "a3"):
            self.assertNotIn(name, figures)

    def test_missing_run_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(CASES / "crossings_post.log", Path(folder) / "post.log")
            with self.assertRaises(FileNotFoundError):
                crossings.read_figures(folder)


class Judge(unittest.TestCase):
    def test_worst_against_a_minimum_in_either_order(self):
        bound = ("pm_amp", 55, None)
        self.assertEqual(crossings.judge([60.0, 50.0], bound), (50.0, True))
        self.assertEqual(crossings.judge([50.0, 60.0], bound), (50.0, True))
        self.assertEqual(crossings.judge([57.5, 70.0], bound), (57.5, False))

    def test_worst_against_a_maximum_in_either_order(self):
        bound = ("settling", None, 0.5)
        self.assertEqual(crossings.judge([0.2, 0.6], bound), (0.6, True))
        self.assertEqual(crossings.judge([0.6, 0.2], bound), (0.6, True))
        self.assertEqual(crossings.judge([0.25, 0.1], bound), (0.25, False))

    def test_worst_against_both_bounds(self):
        bound = ("own", 0.0, 1.0)
        self.assertEqual(crossings.judge([0.5, -0.3, 1.1], bound), (-0.3, True))
        self.assertEqual(crossings.judge([0.5, 1.4, -0.3], bound), (1.4, True))

    def test_value_that_is_not_finite_misses(self):
        worst, missed = crossings.judge([3.0, math.nan], None)
        self.assertTrue(math.isnan(worst))
        self.assertTrue(missed)


class Limits(unittest.TestCase):
    def setUp(self):
        self.corners, self.rows = crossings.read_config(CASES / "crossings_config.toml", root=CASES)

    def test_corners_of_the_file_and_rows_of_its_include(self):
        self.assertEqual(self.corners, ["slow_cold_1v32", "fast_hot_1v08"])
        self.assertEqual(sorted(self.rows), ["noise", "pm_amp", "pm_track", "settling"])

    def test_row_found_by_figure_named_or_own(self):
        self.assertEqual(crossings.limit("stability", {"name": "pm_track_deg"}, self.rows), ("pm_track", 55, None))
        self.assertEqual(crossings.limit("settling", {"name": "error_mv"}, self.rows), ("settling", None, 0.5))
        self.assertEqual(crossings.limit("amp_loop", {"name": "pm_amp_deg", "row": "pm_amp"}, self.rows), ("pm_amp", 55, None))
        self.assertEqual(crossings.limit("dac_sweep", {"name": "monotonic", "min": 1}, self.rows), ("own", 1, None))
        self.assertIsNone(crossings.limit("gm_unit", {"name": "gm_ms"}, self.rows))

    def test_stretch_row_is_no_limit(self):
        self.assertIsNone(crossings.limit("noise", {"name": "noise_uv"}, self.rows))

    def test_unknown_row_fails(self):
        with self.assertRaises(KeyError):
            crossings.limit("amp_loop", {"name": "pm_amp_deg", "row": "pm_nothing"}, self.rows)


class Table(unittest.TestCase):
    def test_known_values_misses_and_failed_runs(self):
        benches = [
            {"bench": "stability", "block": "channel", "figures": [{"name": "pm_track_deg"}, {"name": "pm_amp_deg"}]},
            {"bench": "gm_unit", "block": "th_gm", "figures": [{"name": "gm_ms"}]},
        ]
        corners, rows = crossings.read_config(CASES / "crossings_config.toml", root=CASES)
        with tempfile.TemporaryDirectory() as out:
            fake_run(out, "stability", "slow_cold_1v32", "pm_amp_deg = 50.2\n", "pm_track_deg = 74.882\n")
            fake_run(out, "stability", "fast_hot_1v08", "pm_amp_deg = 61\n", "pm_track_deg = 80.1\n")
            fake_run(out, "gm_unit", "slow_cold_1v32", "gm_ms = 0.39284\n")
            fake_run(out, "gm_unit", "fast_hot_1v08", "gm_ms = 0.4\n", code=1)
            table, failures = crossings.tabulate(benches, corners, rows, out)
        lines = table.splitlines()
        self.assertEqual(lines[0], "| Bench | Block | Figure | slow_cold_1v32 | fast_hot_1v08 | Limit |")
        self.assertEqual(lines[2], "| stability | channel | pm_track_deg | 74.88 | 80.1 | pm_track: at least 55 |")
        self.assertEqual(lines[3], "| stability | channel | pm_amp_deg | 50.2 missed | 61 | pm_amp: at least 55 |")
        self.assertEqual(lines[4], "| gm_unit | th_gm | gm_ms | 0.3928 | run failed |  |")
        self.assertEqual(failures, 2)

    def test_missed_row_of_a_command_bench_is_a_finished_run(self):
        benches = [{"bench": "headroom", "block": "channel", "figures": [{"name": "headroom_mv"}]}]
        rows = {"headroom": {"name": "headroom", "figure": "headroom.headroom_mv", "min": 0}}
        corners = ["slow_cold_1v32", "fast_hot_1v08"]
        missed = "row headroom, missed on the schematic: -55.9766 mV (at least 0) at fast_hot_1v08\n"
        with tempfile.TemporaryDirectory() as out:
            fake_run(out, "headroom", "slow_cold_1v32", "headroom_mv = 31.5\n", log_name="command.log")
            fake_run(out, "headroom", "fast_hot_1v08", "headroom_mv = -55.9766\n", code=1,
                     signoff_log=missed, log_name="command.log")
            table, failures = crossings.tabulate(benches, corners, rows, out)
        self.assertIn("| headroom | channel | headroom_mv | 31.5 | -55.98 missed | headroom: at least 0 |", table)
        self.assertEqual(failures, 1)

    def test_missing_figure_and_missing_run_fail(self):
        benches = [{"bench": "settling", "block": "th_core", "figures": [{"name": "error_mv"}]}]
        corners, rows = crossings.read_config(CASES / "crossings_config.toml", root=CASES)
        with tempfile.TemporaryDirectory() as out:
            fake_run(out, "settling", "slow_cold_1v32", "tail_tau_ns = 1.2\n")
            table, failures = crossings.tabulate(benches, corners, rows, out)
        self.assertIn("| settling | th_core | error_mv | none | run failed | settling: at most 0.5 |", table)
        self.assertEqual(failures, 2)


if __name__ == "__main__":
    unittest.main()
