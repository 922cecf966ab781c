import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import measure  # noqa: E402
import trim_range  # noqa: E402
from command import run_main  # noqa: E402

CASES = ROOT / "tests/cases"
FAKE = str(CASES / "fake_ngspice.py")


def run(folder, environment=None, header=True):
    given = {"SIGNOFF_DIR": folder, "SIGNOFF_NETLIST": str(Path(folder) / "cells.spice")}
    if header:
        given["SIGNOFF_HEADER"] = str(Path(folder) / "header.spice")
    given.update(environment or {})
    return run_main(trim_range.main, ["--ngspice", FAKE], given, removed=() if header else ("SIGNOFF_HEADER",))


class Coverage(unittest.TestCase):
    def test_known_search_and_share(self):
        figures = trim_range.coverage(5.0, -27.5, 35.5, 1.0, -0.9, 30.0)
        self.assertAlmostEqual(figures["step_mv"], 1.0)
        self.assertAlmostEqual(figures["search_codes"], -3.0)
        self.assertAlmostEqual(figures["search_swapped_codes"], -4.9)
        self.assertAlmostEqual(figures["range_use"], -4.5 * math.sqrt((3.0 ** 2 + 4.9 ** 2) / 2) / 31.5, places=5)
        self.assertAlmostEqual(figures["margin_codes"], 26.6, places=5)

    def test_wider_step_halves_the_codes(self):
        one = trim_range.coverage(2.0, -30.0, 33.0, 0.0, 0.0, 30.0)
        two = trim_range.coverage(2.5, -61.5, 64.5, 0.0, 0.0, 30.0)
        self.assertAlmostEqual(two["step_mv"] / one["step_mv"], 2.0)
        self.assertAlmostEqual(two["range_use"] / one["range_use"], 0.5)
        self.assertAlmostEqual(one["range_use"], -4.5 * 1.5 / 31.5)

    def test_comparator_offset_adds_with_its_sign(self):
        low = trim_range.coverage(3.0, -29.5, 33.5, -2.0, 2.0, 30.0)
        high = trim_range.coverage(3.0, -29.5, 33.5, 2.0, -2.0, 30.0)
        self.assertAlmostEqual(low["search_codes"], -4.0)
        self.assertAlmostEqual(low["search_swapped_codes"], 0.0)
        self.assertAlmostEqual(high["search_codes"], 0.0)
        self.assertAlmostEqual(high["search_swapped_codes"], -4.0)

    def test_share_adds_the_offsets_in_quadrature_either_way(self):
        # centre at 4 mV and a comparator at 3 mV: 5 codes whichever way the comparator leans
        straight = trim_range.coverage(4.5, -27.5, 35.5, 3.0, -3.0, 30.0)
        crossed = trim_range.coverage(4.5, -27.5, 35.5, -3.0, 3.0, 30.0)
        self.assertAlmostEqual(straight["range_use"], -4.5 * 5.0 / 31.5)
        self.assertAlmostEqual(crossed["range_use"], -4.5 * 5.0 / 31.5)
        rising = trim_range.coverage(-3.5, -35.5, 27.5, 3.0, -3.0, 30.0)
        self.assertAlmostEqual(rising["range_use"], 4.5 * 5.0 / 31.5)

    def test_margin_is_the_worse_search_in_either_order(self):
        first = trim_range.coverage(1.0, -31.0, 32.0, 3.0, -8.0, 30.0)
        second = trim_range.coverage(1.0, -31.0, 32.0, -8.0, 3.0, 30.0)
        self.assertAlmostEqual(first["margin_codes"], 23.0)
        self.assertAlmostEqual(second["margin_codes"], 23.0)

    def test_margin_counts_to_code_63_and_code_0(self):
        top = trim_range.coverage(1.0, -31.0, 32.0, 31.9, 0.0, 40.0)
        bottom = trim_range.coverage(1.0, -31.0, 32.0, 0.0, -30.9, 40.0)
        self.assertAlmostEqual(top["margin_codes"], 0.1)
        self.assertAlmostEqual(bottom["margin_codes"], 0.1)

    def test_falling_code_response_fails(self):
        with self.assertRaises(measure.MeasureError):
            trim_range.coverage(0.0, 32.0, -31.0, 0.0, 0.0, 30.0)

    def test_mid_scale_off_the_line_fails(self):
        with self.assertRaises(measure.MeasureError):
            trim_range.coverage(10.0, -31.0, 32.0, 0.0, 0.0, 30.0)
        with self.assertRaises(measure.MeasureError):
            trim_range.coverage(-8.0, -31.0, 32.0, 0.0, 0.0, 30.0)

    def test_search_at_the_span_edge_fails(self):
        with self.assertRaises(measure.MeasureError):
            trim_range.coverage(1.0, -31.0, 32.0, 29.985, -0.5, 30.0)
        with self.assertRaises(measure.MeasureError):
            trim_range.coverage(1.0, -31.0, 32.0, 0.5, -29.985, 30.0)


class Logs(unittest.TestCase):
    def test_garbled_value_fails(self):
        with self.assertRaises(measure.MeasureError):
            trim_range.read_figures((CASES / "trim_garbled.log").read_text(), ["offset_mv", "code0_mv"], "garbled")

    def test_missing_and_repeated_figures_fail(self):
        with self.assertRaises(measure.MeasureError):
            trim_range.read_figures("offset_mv = 1\n", ["offset_mv", "code0_mv"], "short")
        with self.assertRaises(measure.MeasureError):
            trim_range.read_figures("offset_mv = 1\noffset_mv = 2\n", ["offset_mv"], "twice")
        with self.assertRaises(measure.MeasureError):
            trim_range.read_figures("offset_mv = nan\n", ["offset_mv"], "nan")

    def test_prepared_deck_keeps_its_title_first(self):
        deck = trim_range.prepare("Title line\n.include $ROOT/spice/th_top.sp\n.end\n", "/h.spice", "/n.spice")
        lines = deck.split("\n")
        self.assertEqual(lines[:3], ["Title line", ".include /h.spice", ".include /n.spice"])
        self.assertIn(f".include {ROOT}/spice/th_top.sp", lines)


class Command(unittest.TestCase):
    def test_both_decks_give_the_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures, err = run(folder)
            self.assertEqual(code, 0, err)
            self.assertTrue((Path(folder) / "channel.sp").is_file())
            self.assertTrue((Path(folder) / "comparator.sp").is_file())
        self.assertAlmostEqual(figures["offset_mv"], 5.0)
        self.assertAlmostEqual(figures["range_use"], -4.5 * math.sqrt((3.0 ** 2 + 4.9 ** 2) / 2) / 31.5, places=5)
        self.assertAlmostEqual(figures["margin_codes"], 26.6, places=5)

    def test_failed_simulation_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures, err = run(folder, {"FAKE_NGSPICE_EXIT": "1"})
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})
        self.assertIn("ended with code 1", err)

    def test_error_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures, err = run(folder, {"FAKE_NGSPICE_CHANNEL": str(CASES / "trim_ngspice_error.log")})
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})
        self.assertIn("no such vector", err)

    def test_transient_operating_point_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures, err = run(folder, {"FAKE_NGSPICE_CHANNEL": str(CASES / "trim_transient_op.log")})
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})
        self.assertIn("Transient op started", err)

    def test_garbled_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures, err = run(folder, {"FAKE_NGSPICE_CHANNEL": str(CASES / "trim_garbled.log")})
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})
        self.assertIn("not a number", err)

    def test_missing_header_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures, err = run(folder, header=False)
        self.assertEqual(code, 1)
        self.assertIn("SIGNOFF_HEADER", err)


if __name__ == "__main__":
    unittest.main()
