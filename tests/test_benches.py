import io
import math
import os
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import offset  # noqa: E402
import settling  # noqa: E402
import startup  # noqa: E402

CASES = ROOT / "tests/cases"


def write_table(path, columns):
    """A wrdata-style table; the first column is the scale."""
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" " + " ".join(f"{value:.12e}" for value in row) + "\n")


def call(main, folder, argv=(), environment=None):
    out, err = io.StringIO(), io.StringIO()
    saved = dict(os.environ)
    os.environ["SIGNOFF_DIR"] = folder
    os.environ.update(environment or {})
    try:
        with redirect_stdout(out), redirect_stderr(err):
            code = main(list(argv))
    finally:
        os.environ.clear()
        os.environ.update(saved)
    figures = {}
    for line in out.getvalue().splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return code, figures, err.getvalue()


def step_record(error_at_end, tau, gap, excursion, swap_edges=False):
    """An exponential settling from 0.5 V, gates that change over with a known gap, and an S bump."""
    time = np.arange(95e-9, 190e-9, 5e-12)
    step, track = 100e-9, 12.5e-9
    final = -0.25
    start = error_at_end * math.exp(track / tau)
    vout = np.where(time < step, 0.25, final + start * np.exp(-(time - step) / tau))
    # later track phases land on the final value
    vout = np.where(time > step + track + 20e-9, final, vout)

    def ramp(edge):
        return np.clip((time - edge) / 100e-12, 0, 1)

    # at the step, hold falls and track rises `gap` apart; the later edge moves
    end = step + track
    track_rise, hold_fall = (step + gap, step) if not swap_edges else (step, step + gap)
    trk = 1.2 * (ramp(track_rise) - ramp(end + 0.3e-9))
    hld = 1.2 * (1 - ramp(hold_fall) + ramp(end))
    sp = 0.3 + excursion * np.exp(-((time - step - 0.5e-9) / 0.3e-9) ** 2)
    sn = 0.3 - 0.5 * excursion * np.exp(-((time - step - 0.5e-9) / 0.3e-9) ** 2)
    return {"scale": time, "vout": vout, "trk": trk, "hld": hld, "sp": sp, "sn": sn}


class Settling(unittest.TestCase):
    def test_known_error_and_tail(self):
        table = step_record(0.4e-3, 1.1e-9, gap=0.0, excursion=0.02)
        figures = settling.settle(table, 100e-9, 12.5e-9, 187.5e-9, 0.6)
        self.assertAlmostEqual(figures["error_mv"], 0.4, delta=0.002)
        self.assertAlmostEqual(figures["tail_tau_ns"], 1.1, delta=0.01)
        self.assertAlmostEqual(figures["s_excursion_mv"], 20.0, delta=0.1)

    def test_factor_of_two_in_error(self):
        one = settling.settle(step_record(0.4e-3, 1.1e-9, 0.0, 0.02), 100e-9, 12.5e-9, 187.5e-9, 0.6)
        two = settling.settle(step_record(0.8e-3, 1.1e-9, 0.0, 0.02), 100e-9, 12.5e-9, 187.5e-9, 0.6)
        self.assertAlmostEqual(two["error_mv"] / one["error_mv"], 2.0, delta=0.01)

    def test_break_between_gates_is_seen(self):
        # the 0.9 V level is crossed 75 ps into a rising ramp and 25 ps into a falling one
        late = settling.settle(step_record(0.4e-3, 1.1e-9, 200e-12, 0.02), 100e-9, 12.5e-9, 187.5e-9, 0.6)
        early = settling.settle(step_record(0.4e-3, 1.1e-9, 200e-12, 0.02, swap_edges=True), 100e-9, 12.5e-9, 187.5e-9, 0.6)
        self.assertAlmostEqual(late["both_off_ps"], 250.0, delta=1.0)
        self.assertAlmostEqual(early["both_off_ps"], 0.0)
        self.assertAlmostEqual(early["overlap_ps"], 150.0, delta=1.0)

    def test_missing_and_garbled_records_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures, err = call(settling.main, folder)
            self.assertEqual(code, 1)
            self.assertEqual(figures, {})
            self.assertIn("no table", err)
            shutil.copy(CASES / "settle_garbled.txt", Path(folder) / "settle.txt")
            code, figures, err = call(settling.main, folder)
            self.assertEqual(code, 1)
            self.assertIn("not a number", err)


class Startup(unittest.TestCase):
    def write(self, folder, vout_error, s_error):
        time = np.arange(2950e-9, 3001e-9, 10e-12)
        flat = np.ones_like(time)
        write_table(Path(folder) / "startup.txt", {
            "scale": time, "vout_cm": (0.6 + vout_error) * flat, "vout_ref": 0.6 * flat,
            "s_cm": (0.3 + s_error) * flat, "vg_cm": 0.3 * flat, "s_ref": 0.3 * flat})

    def test_worst_node_in_either_order(self):
        for vout_error, s_error in ((0.012, -0.003), (0.003, -0.012)):
            with tempfile.TemporaryDirectory() as folder:
                self.write(folder, vout_error, s_error)
                code, figures, _ = call(startup.main, folder)
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["cm_error_mv"], 12.0, delta=1e-6)
            self.assertAlmostEqual(figures["vout_cm_error_mv"], 1000 * abs(vout_error), delta=1e-6)

    def test_missing_column_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(Path(folder) / "startup.txt", "w") as handle:
                handle.write(" time vout_cm vout_ref\n 2.95e-06 0.6 0.6\n 2.99e-06 0.6 0.6\n 3.0e-06 0.6 0.6\n")
            code, figures, err = call(startup.main, folder)
        self.assertEqual(code, 1)
        self.assertIn("no column", err)


def calibration_record(before_mv, after_mv, code, done_at=1.75e-6, leak_mv=0.02):
    time = np.arange(0, 2300e-9, 100e-12)
    supply = 1.2
    reset = np.where(time < 300e-9, 0.0, supply)
    done = np.where(time < done_at, 0.0, supply)
    tone = 0.25 * np.sin(2 * math.pi * 5e6 * time + 0.4)
    vout = np.where(time < 300e-9, before_mv * 1e-3, 0.003 * np.sin(time * 1e8))
    vout = np.where(time >= done_at, after_mv * 1e-3 + tone, vout)
    # held samples: the value at each falling edge is kept until the next rise
    period = 25e-9
    phase = np.mod(time, period)
    last_fall = time - phase + 12.5e-9
    held = np.interp(np.where(phase >= 12.5e-9, last_fall, time), time, vout)
    # the gates see a trace of the tone while the short holds, and the tone itself after
    spikes = 2e-3 * (np.mod(time, 12.5e-9) < 0.3e-9)
    gates = np.where((time >= 300e-9) & (time < done_at),
                     leak_mv * 1e-3 * np.sin(2 * math.pi * 5e6 * time + 1.1) + spikes, 0.5 * tone)
    gates = np.where(time < 300e-9, 0.0, gates)
    columns = {"scale": time, "vout": held, "gates": gates, "reset": reset, "done": done}
    for bit in range(7):
        columns[f"bit{bit}"] = np.where(time >= done_at, supply * ((code >> bit) & 1), supply * (bit == 6))
    return columns


class Offset(unittest.TestCase):
    def test_known_offsets_and_code(self):
        figures = offset.calibration(calibration_record(-14.2, 0.8, 105), 25e-9, 24e-9, 200e-9, 1900e-9, 4, 16)
        self.assertAlmostEqual(figures["offset_before_mv"], 14.2, delta=1e-6)
        self.assertAlmostEqual(figures["offset_after_mv"], 0.8, delta=1e-3)
        self.assertEqual(figures["trim_code"], 105.0)
        self.assertAlmostEqual(figures["cal_time_ns"], 1450.0, delta=0.2)
        self.assertAlmostEqual(figures["short_leak_mv"], 0.02, delta=0.001)

    def test_short_that_never_closes_is_seen(self):
        held = offset.calibration(calibration_record(3.0, 0.5, 40, leak_mv=0.03), 25e-9, 24e-9, 200e-9, 1900e-9, 4, 16)
        open_short = offset.calibration(calibration_record(3.0, 0.5, 40, leak_mv=62.0), 25e-9, 24e-9, 200e-9, 1900e-9, 4, 16)
        self.assertLess(held["short_leak_mv"], 0.1)
        self.assertAlmostEqual(open_short["short_leak_mv"], 62.0, delta=0.1)

    def test_factor_of_two_and_sign(self):
        one = offset.calibration(calibration_record(5.0, 0.6, 11), 25e-9, 24e-9, 200e-9, 1900e-9, 4, 16)
        two = offset.calibration(calibration_record(-10.0, -1.2, 11), 25e-9, 24e-9, 200e-9, 1900e-9, 4, 16)
        self.assertAlmostEqual(two["offset_before_mv"] / one["offset_before_mv"], 2.0, places=6)
        self.assertAlmostEqual(two["offset_after_mv"] / one["offset_after_mv"], 2.0, delta=0.01)
        self.assertEqual(one["trim_code"], 11.0)

    def test_late_or_missing_calibration_fails(self):
        with self.assertRaises(measure.MeasureError):
            offset.calibration(calibration_record(5.0, 0.6, 11, done_at=1.95e-6), 25e-9, 24e-9, 200e-9, 1900e-9, 4, 16)
        with self.assertRaises(measure.MeasureError):
            offset.calibration(calibration_record(5.0, 0.6, 11, done_at=9e-6), 25e-9, 24e-9, 200e-9, 1900e-9, 4, 16)

    def test_garbled_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(CASES / "settle_garbled.txt", Path(folder) / "calibration.txt")
            code, figures, err = call(offset.main, folder)
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})


if __name__ == "__main__":
    unittest.main()
