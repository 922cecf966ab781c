import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import clockstop  # noqa: E402
from test_benches import call, write_table  # noqa: E402


def record(after_mv, bump_mv, early_bump_mv=30.0, stop=True):
    """A clock with a stop from 212.5 to 2225 ns, a held output that moves by after_mv in the first
    sample after restart, and a common-mode bump inside the stop (and a larger one before it)."""
    time = np.arange(0.0, 2260e-9, 0.05e-9)
    phase = np.mod(time, 25e-9)
    clock = np.where(phase < 12.5e-9, 1.2, 0.0)
    if stop:
        clock = np.where((time > 212.5e-9) & (time < 2225e-9), 0.0, clock)
    vout = np.full_like(time, -0.2465)
    vout = np.where(time > 2237.5e-9, -0.2465 + after_mv / 1000, vout)
    reference = np.full_like(time, 0.6)
    common = reference + np.where((time > 1000e-9) & (time < 1001e-9), bump_mv / 1000, 0.0)
    common = common + np.where((time > 100e-9) & (time < 101e-9), early_bump_mv / 1000, 0.0)
    return {"time": time, "vout": vout, "vout_cm": common, "vout_ref": reference, "clock": clock}


class ClockStop(unittest.TestCase):
    def run_record(self, columns):
        with tempfile.TemporaryDirectory() as folder:
            write_table(Path(folder) / "clockstop.txt", columns)
            return call(clockstop.main, folder)

    def test_known_answer(self):
        code, figures, err = self.run_record(record(0.3, 7.0))
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(figures["sample_error_mv"], 0.3, places=4)
        self.assertAlmostEqual(figures["cm_error_mv"], 7.0, places=4)
        self.assertAlmostEqual(figures["stop_us"], 2.0125, places=3)
        self.assertAlmostEqual(figures["held_mv"], -246.5, places=3)

    def test_sign_of_the_error_does_not_matter(self):
        code, figures, err = self.run_record(record(-0.3, -7.0))
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(figures["sample_error_mv"], 0.3, places=4)
        self.assertAlmostEqual(figures["cm_error_mv"], 7.0, places=4)

    def test_no_stop_fails(self):
        code, figures, err = self.run_record(record(0.3, 7.0, stop=False))
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})
        self.assertIn("no clock stop", err)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures, err = call(clockstop.main, folder)
        self.assertEqual(code, 1)
        self.assertIn("no table", err)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_table(Path(folder) / "clockstop.txt", record(0.3, 7.0))
            path = Path(folder) / "clockstop.txt"
            lines = path.read_text().splitlines()
            lines[50] = lines[50].replace("e", "x", 1)
            path.write_text("\n".join(lines) + "\n")
            code, figures, err = call(clockstop.main, folder)
        self.assertEqual(code, 1)
        self.assertIn("not a number", err)


if __name__ == "__main__":
    unittest.main()
