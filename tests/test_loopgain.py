import io
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import loopgain  # noqa: E402
import measure  # noqa: E402

CASES = ROOT / "tests/cases"


def expected_margin():
    """Crossover and margin of the loop in loop_known.sp, found by brute force."""
    frequency = np.logspace(6, 9, 400001)
    s = 2j * math.pi * frequency
    gain = 100 / ((1 + s / (2 * math.pi * 1e6)) * (1 + s / (2 * math.pi * 200e6))) * 0.5
    index = np.argmin(np.abs(np.abs(gain) - 1))
    return 180 + math.degrees(np.angle(gain[index])), frequency[index]


def write_runs(folder, name, frequency, gain):
    """Tables that an ideal break would give for a loop gain T: Tv = T, and no current into the driver."""
    x = np.ones_like(gain)
    y = -gain * x
    with open(Path(folder) / f"{name}_v.txt", "w") as handle:
        handle.write(" frequency xd xd yd yd izd izd\n")
        for f, xv, yv in zip(frequency, x, y):
            handle.write(f" {f:.9e} {xv.real:.9e} {xv.imag:.9e} {yv.real:.9e} {yv.imag:.9e} 0 0\n")
    with open(Path(folder) / f"{name}_i.txt", "w") as handle:
        handle.write(" frequency xd xd yd yd izd izd\n")
        for f in frequency:
            # all of the injected unit current goes into a zero-impedance driver
            handle.write(f" {f:.9e} 0 0 0 0 -1.0 1e-12\n")


def write_log(folder, text="Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"):
    (Path(folder) / "run.log").write_text(text)


def two_pole(frequency, dc, first, second):
    s = 2j * math.pi * frequency
    return dc / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


class Simulated(unittest.TestCase):
    def simulate(self, deck):
        if shutil.which("ngspice") is None:
            self.fail("ngspice is not installed")
        with tempfile.TemporaryDirectory() as folder:
            done = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder, capture_output=True, text=True)
            self.assertEqual(done.returncode, 0, done.stdout[-2000:])
            old = os.environ.get("SIGNOFF_DIR")
            os.environ["SIGNOFF_DIR"] = folder
            try:
                return loopgain.measure("loop")
            finally:
                if old is None:
                    del os.environ["SIGNOFF_DIR"]
                else:
                    os.environ["SIGNOFF_DIR"] = old

    def test_single_ended_known_loop(self):
        phase, crossover = self.simulate("loop_known.sp")
        want_phase, want_crossover = expected_margin()
        self.assertAlmostEqual(phase, want_phase, delta=0.1)
        self.assertAlmostEqual(crossover / want_crossover, 1.0, delta=0.005)

    def test_right_half_plane_pole_is_refused(self):
        with self.assertRaisesRegex(measure.MeasureError, "right-half-plane"):
            self.simulate("loop_rhp.sp")

    def test_differential_known_loop(self):
        phase, crossover = self.simulate("loop_known_diff.sp")
        want_phase, want_crossover = expected_margin()
        self.assertAlmostEqual(phase, want_phase, delta=0.1)
        self.assertAlmostEqual(crossover / want_crossover, 1.0, delta=0.005)


class Synthetic(unittest.TestCase):
    frequency = np.logspace(3, 10, 701)

    def test_worst_of_two_crossings_in_either_order(self):
        frequency = np.array([1e5, 1e6, 2e6, 3e6, 4e6, 5e6, 6e6])
        magnitude = np.array([100.0, 10.0, 0.5, 2.0, 2.0, 0.5, 0.1])
        for first, second in ((-120.0, -150.0), (-150.0, -120.0)):
            phase = np.radians([0.0, first, first, first, second, second, second])
            found, _ = loopgain.margin(frequency, magnitude * np.exp(1j * phase))
            self.assertAlmostEqual(found, 30.0, places=6)

    def test_lower_state_is_printed_in_either_order(self):
        for first, second in ((60e6, 300e6), (300e6, 60e6)):
            with tempfile.TemporaryDirectory() as folder:
                write_runs(folder, "cmfb_amp_track", self.frequency, two_pole(self.frequency, 1e3, 1e5, first))
                write_runs(folder, "cmfb_amp_hold", self.frequency, two_pole(self.frequency, 1e3, 1e5, second))
                write_log(folder)
                out = io.StringIO()
                os.environ["SIGNOFF_DIR"] = folder
                try:
                    with redirect_stdout(out):
                        code = loopgain.main(["--loops", "cmfb_amp_track,cmfb_amp_hold"])
                finally:
                    del os.environ["SIGNOFF_DIR"]
            self.assertEqual(code, 0)
            figures = dict(line.split(" = ") for line in out.getvalue().strip().splitlines())
            lower = min(loopgain.margin(self.frequency, two_pole(self.frequency, 1e3, 1e5, pole))[0] for pole in (60e6, 300e6))
            self.assertAlmostEqual(float(figures["pm_cmfb_amp_deg"]), lower, places=3)
            self.assertLess(float(figures["pm_cmfb_amp_deg"]), 60)

    def test_ideal_break_gives_t_back(self):
        gain = two_pole(self.frequency, 1e3, 1e5, 1e8)
        voltage = {"scale": self.frequency, "xd": np.ones_like(gain), "yd": -gain, "izd": np.zeros_like(gain)}
        current = {"scale": self.frequency, "xd": np.zeros_like(gain), "yd": np.zeros_like(gain),
                   "izd": -np.ones_like(gain) + 1e-15}
        _, measured = loopgain.loop_gain(voltage, current)
        self.assertTrue(np.allclose(measured, gain, rtol=1e-6))

    def test_starting_below_one_fails(self):
        with self.assertRaises(measure.MeasureError):
            loopgain.margin(self.frequency, two_pole(self.frequency, 0.5, 1e5, 1e8))

    def test_phase_at_lowest_frequency(self):
        for low_phase, refused in ((-80.0, False), (80.0, False), (-100.0, True), (100.0, True), (180.0, True)):
            gain = two_pole(self.frequency, 1e3, 1e5, 1e8) * np.exp(1j * math.radians(low_phase))
            if refused:
                with self.assertRaisesRegex(measure.MeasureError, "right-half-plane"):
                    loopgain.margin(self.frequency, gain)
            else:
                loopgain.margin(self.frequency, gain)

    def test_loop_held_down_at_low_frequency(self):
        # 0.05 (1 + s/wz)^2 / ((1 + s/wp)^2 (1 + s/wh)^k): below one at DC, above one in a band
        frequency = np.logspace(3, 10, 7001)
        s = 2j * math.pi * frequency
        zero, pole = 2 * math.pi * 1e5, 2 * math.pi * 2e6
        worst = []
        for high, order in ((50e6, 2), (200e6, 1)):
            gain = 0.05 * (1 + s / zero) ** 2 / ((1 + s / pole) ** 2 * (1 + s / (2 * math.pi * high)) ** order)
            above = np.nonzero(np.abs(gain) > 1)[0]
            margins = [180 - abs(math.degrees(np.angle(gain[index]))) for index in (above[0], above[-1])]
            found, _ = loopgain.margin(frequency, gain)
            self.assertAlmostEqual(found, min(margins), delta=0.2)
            worst.append(int(np.argmin(margins)))
        self.assertEqual(sorted(worst), [0, 1])

    def test_never_crossing_fails(self):
        with self.assertRaises(measure.MeasureError):
            loopgain.margin(self.frequency[:100], two_pole(self.frequency[:100], 1e6, 1e9, 1e10))

    def test_x_pole_from_admittance(self):
        frequency = np.logspace(8, 10, 81)
        zx = 1 / (5e-3 + 2j * math.pi * frequency * 0.8e-12)
        with tempfile.TemporaryDirectory() as folder:
            with open(Path(folder) / "x_admittance.txt", "w") as handle:
                handle.write(" frequency zx zx\n")
                for f, z in zip(frequency, zx):
                    handle.write(f" {f:.9e} {z.real:.9e} {z.imag:.9e}\n")
            os.environ["SIGNOFF_DIR"] = folder
            try:
                pole = loopgain.x_pole("x_admittance", 1.5e9, 3e9)
            finally:
                del os.environ["SIGNOFF_DIR"]
        self.assertAlmostEqual(pole / (5e-3 / (2 * math.pi * 0.8e-12)), 1.0, places=6)


class BadInput(unittest.TestCase):
    def run_main(self, folder, loops):
        out, err = io.StringIO(), io.StringIO()
        os.environ["SIGNOFF_DIR"] = folder
        try:
            with redirect_stdout(out), redirect_stderr(err):
                code = loopgain.main(["--loops", loops])
        finally:
            del os.environ["SIGNOFF_DIR"]
        return code, out.getvalue(), err.getvalue()

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_log(folder)
            code, out, err = self.run_main(folder, "amp")
        self.assertEqual(code, 1)
        self.assertEqual(out, "")
        self.assertIn("no table", err)

    def test_transient_fallback_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_runs(folder, "amp", Synthetic.frequency, two_pole(Synthetic.frequency, 1e3, 1e5, 3e8))
            write_log(folder)
            code, out, err = self.run_main(folder, "amp")
            self.assertEqual(code, 0, err)
            write_log(folder, "Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n")
            code, out, err = self.run_main(folder, "amp")
        self.assertEqual(code, 1)
        self.assertEqual(out, "")
        self.assertIn("transient fallback", err)

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_runs(folder, "amp", Synthetic.frequency, two_pole(Synthetic.frequency, 1e3, 1e5, 3e8))
            code, out, err = self.run_main(folder, "amp")
        self.assertEqual(code, 1)
        self.assertIn("no simulator log", err)

    def test_garbled_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(CASES / "loop_garbled_v.txt", Path(folder) / "amp_v.txt")
            shutil.copy(CASES / "loop_garbled_v.txt", Path(folder) / "amp_i.txt")
            write_log(folder)
            code, out, err = self.run_main(folder, "amp")
        self.assertEqual(code, 1)
        self.assertEqual(out, "")
        self.assertIn("not a number", err)


if __name__ == "__main__":
    unittest.main()
