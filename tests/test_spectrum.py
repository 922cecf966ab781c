import io
import math
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spectrum  # noqa: E402

CASES = ROOT / "tests/cases"
COUNT = 128
BIN = 15


def tone(amplitude, harmonics=(), spur=None, sign=1.0, offset=0.0):
    index = np.arange(COUNT)
    phase = 2 * math.pi * BIN * index / COUNT + 0.3
    tracked = 0.25 * np.sin(phase)
    held = sign * amplitude * np.sin(phase) + offset
    for order, level in harmonics:
        held = held + level * np.sin(order * phase + 0.7)
    if spur:
        spur_bin, level = spur
        held = held + level * np.sin(2 * math.pi * spur_bin * index / COUNT)
    return held, tracked


def write(path, held, tracked):
    with open(path, "w") as handle:
        handle.write("* held output and input\n")
        for out, into in zip(held, tracked):
            handle.write(f"{out:.10g} {into:.10g}\n")


def run(path):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        code = spectrum.main(["--file", str(path)])
    return code, out.getvalue(), err.getvalue()


class KnownAnswers(unittest.TestCase):
    def test_third_harmonic_at_minus_40(self):
        held, tracked = tone(0.25, harmonics=[(3, 0.0025)])
        figures = spectrum.analyse(held, tracked, BIN)
        self.assertAlmostEqual(figures["thd_dbc"], -40.0, places=3)
        self.assertAlmostEqual(figures["sfdr_dbc"], 40.0, places=3)
        self.assertAlmostEqual(figures["sndr_db"], 40.0, places=3)

    def test_factor_of_two_moves_six_db(self):
        base = spectrum.analyse(*tone(0.25, harmonics=[(3, 0.0025)]), BIN)["thd_dbc"]
        double = spectrum.analyse(*tone(0.25, harmonics=[(3, 0.005)]), BIN)["thd_dbc"]
        self.assertAlmostEqual(double - base, 20 * math.log10(2), places=3)

    def test_aliased_harmonics_are_summed(self):
        # 9th harmonic of bin 15 folds to bin 7; the two add in power
        held, tracked = tone(0.25, harmonics=[(3, 0.0025), (9, 0.0025)])
        figures = spectrum.analyse(held, tracked, BIN)
        self.assertAlmostEqual(figures["thd_dbc"], -40.0 + 10 * math.log10(2), places=3)

    def test_spur_is_noise_not_distortion(self):
        held, tracked = tone(0.25, harmonics=[(2, 0.00025)], spur=(40, 0.0025))
        figures = spectrum.analyse(held, tracked, BIN)
        self.assertAlmostEqual(figures["thd_dbc"], -60.0, places=3)
        self.assertAlmostEqual(figures["sfdr_dbc"], 40.0, places=3)
        self.assertLess(figures["sndr_db"], 40.0)

    def test_largest_spur_wins_in_either_order(self):
        index = np.arange(COUNT)
        base, tracked = tone(0.25)
        low = 0.0025 * np.sin(2 * math.pi * 40 * index / COUNT)
        high = 0.00025 * np.sin(2 * math.pi * 50 * index / COUNT)
        first = spectrum.analyse(base + low + high, tracked, BIN)["sfdr_dbc"]
        low = 0.00025 * np.sin(2 * math.pi * 40 * index / COUNT)
        high = 0.0025 * np.sin(2 * math.pi * 50 * index / COUNT)
        second = spectrum.analyse(base + low + high, tracked, BIN)["sfdr_dbc"]
        self.assertAlmostEqual(first, 40.0, places=3)
        self.assertAlmostEqual(second, 40.0, places=3)

    def test_offset_is_not_counted(self):
        held, tracked = tone(0.25, harmonics=[(3, 0.0025)], offset=0.05)
        self.assertAlmostEqual(spectrum.analyse(held, tracked, BIN)["sndr_db"], 40.0, places=3)

    def test_gain_sign_and_size(self):
        inverting = spectrum.analyse(*tone(0.25, sign=-1.0), BIN)
        following = spectrum.analyse(*tone(0.125, sign=1.0), BIN)
        self.assertAlmostEqual(inverting["gain"], -1.0, places=6)
        self.assertAlmostEqual(following["gain"], 0.5, places=6)
        self.assertAlmostEqual(following["amplitude_mv"], 125.0, places=3)

    def test_printed_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "samples.txt"
            write(path, *tone(0.25, harmonics=[(5, 0.0025)], sign=-1.0))
            code, out, _ = run(path)
        self.assertEqual(code, 0)
        lines = dict(line.split(" = ") for line in out.strip().splitlines())
        self.assertAlmostEqual(float(lines["thd_dbc"]), -40.0, places=2)
        self.assertAlmostEqual(float(lines["gain"]), -1.0, places=3)


class BadInput(unittest.TestCase):
    def test_missing_file_fails(self):
        code, out, err = run(CASES / "spectrum_absent.txt")
        self.assertEqual(code, 1)
        self.assertEqual(out, "")
        self.assertIn("no sample file", err)

    def test_garbled_line_fails(self):
        code, out, err = run(CASES / "spectrum_garbled.txt")
        self.assertEqual(code, 1)
        self.assertEqual(out, "")
        self.assertIn("not a number", err)

    def test_short_record_fails(self):
        code, out, err = run(CASES / "spectrum_short.txt")
        self.assertEqual(code, 1)
        self.assertIn("expected 128", err)

    def test_blank_line_fails(self):
        code, _, err = run(CASES / "spectrum_blank.txt")
        self.assertEqual(code, 1)
        self.assertIn("0 columns, expected 2", err)

    def test_nan_fails(self):
        code, _, err = run(CASES / "spectrum_nan.txt")
        self.assertEqual(code, 1)
        self.assertIn("not finite", err)

    def test_bin_sharing_a_factor_fails(self):
        held, tracked = tone(0.25)
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.analyse(held, tracked, 16)


if __name__ == "__main__":
    unittest.main()
