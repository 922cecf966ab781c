import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import logic  # noqa: E402
import measure  # noqa: E402
from command import run_main  # noqa: E402

CASES = ROOT / "tests/cases"
FAKE = str(CASES / "logic_fake_icarus.py")


def failures(name):
    return logic.read_count((CASES / name).read_text(), "failures", "FAIL", True, name)


def unknowns(name):
    return logic.read_count((CASES / name).read_text(), "unknown_outputs", "UNKNOWN", False, name)


def run(folder, environment=None, argv=()):
    given = dict(environment or {})
    if folder:
        given["SIGNOFF_DIR"] = folder
    argv = ["--iverilog", FAKE, "--vvp", FAKE] + list(argv or ["--params", str(CASES / "model_nominal.params")])
    return run_main(logic.main, argv, given, removed=("SIGNOFF_DIR",))


class Counts(unittest.TestCase):
    def test_known_counts(self):
        self.assertEqual(failures("logic_logic_tb.log"), 2)
        self.assertEqual(unknowns("logic_reset_tb.log"), 8)

    def test_clean_runs_give_zero(self):
        self.assertEqual(failures("logic_clean.log"), 0)
        self.assertEqual(unknowns("logic_reset_clean.log"), 0)

    def test_missing_figure_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "no failures"):
            failures("logic_missing.log")

    def test_garbled_figure_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "garbled"):
            failures("logic_garbled.log")
        with self.assertRaisesRegex(measure.MeasureError, "garbled"):
            logic.read_count("failures = -1\nx.sv:1: $finish called at 5 (1ps)\n", "failures", "FAIL", True, "negative")

    def test_run_that_stopped_early_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "before its end"):
            failures("logic_early.log")
        with self.assertRaisesRegex(measure.MeasureError, "did not end"):
            failures("logic_fatal.log")

    def test_error_line_fails(self):
        text = "ERROR: benches/reset_tb.sv:88: no cal_done after the last release\nunknown_outputs = 0\nx.sv:1: $finish called at 5 (1ps)\n"
        with self.assertRaisesRegex(measure.MeasureError, "no cal_done"):
            logic.read_count(text, "unknown_outputs", "UNKNOWN", False, "error")

    def test_count_must_match_its_lines(self):
        text = (CASES / "logic_logic_tb.log").read_text().replace("failures = 2", "failures = 1")
        with self.assertRaisesRegex(measure.MeasureError, "2 FAIL lines"):
            logic.read_count(text, "failures", "FAIL", True, "short count")
        text = (CASES / "logic_reset_tb.log").read_text().replace("unknown_outputs = 8", "unknown_outputs = 0")
        with self.assertRaisesRegex(measure.MeasureError, "2 UNKNOWN lines"):
            logic.read_count(text, "unknown_outputs", "UNKNOWN", False, "zero with lines")

    def test_figure_printed_twice_fails(self):
        text = (CASES / "logic_clean.log").read_text().replace("failures = 0", "failures = 0\nfailures = 0")
        with self.assertRaisesRegex(measure.MeasureError, "2 times"):
            logic.read_count(text, "failures", "FAIL", True, "twice")


class Command(unittest.TestCase):
    def test_both_benches_give_their_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures, err = run(folder)
            self.assertEqual(code, 0, err)
            self.assertTrue((Path(folder) / "logic_tb.vvp").is_file())
            self.assertTrue((Path(folder) / "reset_tb.log").is_file())
        self.assertEqual(figures, {"failures": 2, "unknown_outputs": 8})

    def test_failed_compile_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures, err = run(folder, {"FAKE_IVERILOG_EXIT": "1"})
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})
        self.assertIn("iverilog", err)

    def test_failed_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures, err = run(folder, {"FAKE_VVP_EXIT": "1", "FAKE_VVP_LOGIC_TB": str(CASES / "logic_fatal.log")})
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})
        self.assertIn("did not end", err)

    def test_garbled_run_prints_nothing(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures, err = run(folder, {"FAKE_VVP_LOGIC_TB": str(CASES / "logic_garbled.log")})
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})

    def test_missing_parameter_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures, err = run(folder, argv=["--params", str(Path(folder) / "none.params")])
        self.assertEqual(code, 1)
        self.assertIn("no parameter file", err)

    def test_no_parameters_and_no_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures, err = run(folder, argv=["--iverilog", FAKE])
        self.assertEqual(code, 1)
        self.assertIn("SIGNOFF_HEADER", err)

    def test_missing_run_folder_fails(self):
        code, figures, err = run(None)
        self.assertEqual(code, 1)
        self.assertIn("SIGNOFF_DIR", err)


if __name__ == "__main__":
    unittest.main()
