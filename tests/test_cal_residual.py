import math
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import cal_residual  # noqa: E402
import measure  # noqa: E402
from command import run_main  # noqa: E402

CASES = ROOT / "tests/cases"
FAKE_NGSPICE = str(CASES / "fake_ngspice.py")
FAKE_ICARUS = str(CASES / "logic_fake_icarus.py")


def white(density=40e-9, low=1e3, high=1e11, points=161):
    frequency = np.logspace(math.log10(low), math.log10(high), points)
    return {"scale": frequency, "onoise_spectrum": np.full_like(frequency, density)}


class Cases(unittest.TestCase):
    def test_span_and_count(self):
        pairs = cal_residual.cases(1.5e-3)
        self.assertEqual(len(pairs), 48)
        self.assertAlmostEqual(pairs[0][0], -26 * 1.5e-3, places=12)
        self.assertAlmostEqual(pairs[-1][0], 26 * 1.5e-3, places=12)
        self.assertTrue(all(abs(comparator) <= 3.2 * 1.5e-3 for _, comparator in pairs))
        self.assertTrue(all(isinstance(value, float) for pair in pairs for value in pair))

    def test_offsets_fall_all_over_a_step(self):
        places = sorted(math.fmod(offset / 1e-3 + 100, 1) for offset, _ in cal_residual.cases(1e-3))
        self.assertLess(max(np.diff([0.0] + places + [1.0])), 0.12)

    def test_comparator_offsets_of_both_signs(self):
        comparators = [comparator for _, comparator in cal_residual.cases(1e-3)]
        self.assertLess(min(comparators), -2.5e-3)
        self.assertGreater(max(comparators), 2.5e-3)

    def test_cases_follow_the_step(self):
        one, two = cal_residual.cases(1e-3), cal_residual.cases(2e-3)
        self.assertAlmostEqual(two[5][0] / one[5][0], 2.0, places=12)
        self.assertAlmostEqual(two[5][1] / one[5][1], 2.0, places=12)

    def test_no_step_fails(self):
        with self.assertRaises(measure.MeasureError):
            cal_residual.cases(0.0)


class Noise(unittest.TestCase):
    def test_white_density(self):
        self.assertAlmostEqual(cal_residual.integrated_noise(white(), 1e3, 1e11) / (40e-9 * math.sqrt(1e11 - 1e3)), 1, places=6)

    def test_factor_two_in_density(self):
        one = cal_residual.integrated_noise(white(40e-9), 1e3, 1e11)
        two = cal_residual.integrated_noise(white(80e-9), 1e3, 1e11)
        self.assertAlmostEqual(two / one, 2.0, places=9)

    def test_band_beyond_the_sweep_fails(self):
        with self.assertRaises(measure.MeasureError):
            cal_residual.integrated_noise(white(high=1e10), 1e3, 1e11)
        with self.assertRaises(measure.MeasureError):
            cal_residual.integrated_noise(white(low=1e4), 1e3, 1e11)

    def test_negative_density_fails(self):
        table = white()
        table["onoise_spectrum"][10] = -1e-9
        with self.assertRaises(measure.MeasureError):
            cal_residual.integrated_noise(table, 1e3, 1e11)

    def run_deck(self, log, table=None):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        if table:
            shutil.copy(CASES / table, folder / "cmp_noise.txt")
        else:
            spectrum = white()
            (folder / "cmp_noise.txt").write_text(" frequency onoise_spectrum\n" + "".join(
                f" {frequency:.10e} {density:.10e}\n" for frequency, density in zip(spectrum["scale"], spectrum["onoise_spectrum"])))
        environment = {"FAKE_NGSPICE_CMP_NOISE": str(CASES / log)}
        code, figures, err = run_main(
            lambda argv: print(f"noise_uv = {1e6 * cal_residual.comparator_noise(folder, Path('h'), Path('n'), FAKE_NGSPICE)[0]}") or 0,
            [], environment)
        return code, figures

    def test_referred_through_the_gain(self):
        code, figures = self.run_deck("cmp_noise.log")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["noise_uv"] / (1e6 * 40e-9 * math.sqrt(1e11 - 1e3) / 4), 1, places=6)

    def test_no_gain_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "gain"):
            self.run_deck("cmp_noise_low_gain.log")

    def test_garbled_table_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "not a number"):
            self.run_deck("cmp_noise.log", "cmp_noise_garbled.txt")


class Residuals(unittest.TestCase):
    def read(self, name, count=3):
        return cal_residual.read_residuals((CASES / name).read_text(), count, name)

    def test_known_residuals(self):
        self.assertEqual(self.read("residual_clean.log"), [0.412, -1.2345, 0.25])

    def test_worst_in_either_order(self):
        residuals = self.read("residual_clean.log")
        for order in (residuals, residuals[::-1]):
            with self.subTest(order=order):
                figures = cal_residual.worst(order)
                self.assertAlmostEqual(figures["residual_mv"], 1.2345)
                self.assertEqual(order[int(figures["worst_case"])], -1.2345)
                self.assertAlmostEqual(figures["residual_rms_mv"], math.sqrt((0.412 ** 2 + 1.2345 ** 2 + 0.25 ** 2) / 3))

    def test_count_must_match_the_cases_given(self):
        with self.assertRaisesRegex(measure.MeasureError, "3 cases run, 4 given"):
            self.read("residual_clean.log", 4)

    def test_garbled_line_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "garbled"):
            self.read("residual_garbled.log")

    def test_cases_out_of_order_fail(self):
        with self.assertRaisesRegex(measure.MeasureError, "out of order"):
            self.read("residual_unordered.log")

    def test_run_that_stopped_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "no cal_done"):
            self.read("residual_fatal.log")

    def test_no_residuals_fails(self):
        with self.assertRaises(measure.MeasureError):
            cal_residual.worst([])


class Calibrate(unittest.TestCase):
    def test_fake_run_reads_its_log(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures, err = run_main(
                lambda argv: print(f"first = {cal_residual.calibrate(Path(folder), CASES / 'model_nominal.params', [(0.0, 0.0)] * 3, 0.0, 1, FAKE_ICARUS, FAKE_ICARUS)[1]}") or 0,
                [], {"FAKE_VVP_RESIDUAL_TB": str(CASES / "residual_clean.log")})
            self.assertTrue((Path(folder) / "residual_cases.txt").is_file())
        self.assertEqual(code, 0, err)
        self.assertEqual(figures["first"], -1.2345)

    def test_failed_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(measure.MeasureError, "ended with code 1"):
                run_main(lambda argv: cal_residual.calibrate(Path(folder), CASES / "model_nominal.params", [(0.0, 0.0)] * 3,
                                                             0.0, 1, FAKE_ICARUS, FAKE_ICARUS),
                         [], {"FAKE_VVP_RESIDUAL_TB": str(CASES / "residual_fatal.log"), "FAKE_VVP_EXIT": "1"})


@unittest.skipUnless(shutil.which("iverilog") and shutil.which("vvp"), "needs Icarus")
class Icarus(unittest.TestCase):
    """th_cal against the model with a linear DAC of 1 mV a search step, known in closed form.

    The output at applied code k is the offset plus 0.5 mV (k - 63.5), and a search keeps the
    search code c while 5.3 mV + (c - 31.75) mV stays at or below zero."""

    def calibrate(self, pairs, noise_v=0.0, seed=1):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        return cal_residual.calibrate(folder, CASES / "model_nominal.params", pairs, noise_v, seed)

    def test_half_step_applied(self):
        # 5.3 mV: both searches end on 26, code 53, 0.05 mV; 5.8 mV: both on 25, code 51, -0.45 mV;
        # 5.3 mV with 0.6 mV of comparator offset: 25 and 27, code 53 again
        residuals = self.calibrate([(5.3e-3, 0.0), (5.8e-3, 0.0), (5.3e-3, 0.6e-3)])
        self.assertAlmostEqual(residuals[0], 0.05, delta=1e-3)
        self.assertAlmostEqual(residuals[1], -0.45, delta=1e-3)
        self.assertAlmostEqual(residuals[2], 0.05, delta=1e-3)

    def test_noise_moves_decisions_and_repeats_with_its_seed(self):
        pairs = [(5.3e-3, 0.0), (5.8e-3, 0.0)]
        first = self.calibrate(pairs, 2e-3, 3)
        again = self.calibrate(pairs, 2e-3, 3)
        self.assertEqual(first, again)
        self.assertNotEqual(first, self.calibrate(pairs))


class Command(unittest.TestCase):
    def test_failed_simulation_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            given = {"SIGNOFF_DIR": folder, "SIGNOFF_NETLIST": str(Path(folder) / "cells.spice"),
                     "SIGNOFF_HEADER": str(Path(folder) / "header.spice"), "FAKE_NGSPICE_EXIT": "1"}
            code, figures, err = run_main(cal_residual.main, ["--ngspice", FAKE_NGSPICE], given)
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})
        self.assertIn("ended with code 1", err)

    def test_missing_header_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures, err = run_main(cal_residual.main, ["--ngspice", FAKE_NGSPICE],
                                          {"SIGNOFF_DIR": folder, "SIGNOFF_NETLIST": str(Path(folder) / "n")},
                                          removed=("SIGNOFF_HEADER",))
        self.assertEqual(code, 1)
        self.assertIn("SIGNOFF_HEADER", err)


if __name__ == "__main__":
    unittest.main()
