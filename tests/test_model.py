import math
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model  # noqa: E402
from measure import MeasureError  # noqa: E402
from spectrum import analyse  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VOLTS = np.arange(-0.4, 0.4001, 0.005)


def path_current(gain, a3, a5=0.0, offset=0.0):
    return offset + gain * (VOLTS + a3 * VOLTS ** 3 + a5 * VOLTS ** 5)


def lead_response(frequency, zero, pole):
    s = 2j * np.pi * np.asarray(frequency)
    return (1 + s / (2 * np.pi * zero)) / (1 + s / (2 * np.pi * pole))


def tables(min_gain=4e-4, fb_gain=3e-4, ff_gain=1e-4, a3=(-0.02, -0.02, -0.005)):
    dc = {"scale": VOLTS, "vdiff": VOLTS, "vout": VOLTS, "i_min": path_current(min_gain, a3[0]),
          "i_fb": path_current(fb_gain, a3[1]), "i_ff": path_current(ff_gain, a3[2])}
    frequency = np.logspace(6, 9.5, 71)
    ac = {"scale": frequency, "lead": 0.25 * lead_response(frequency, 150e6, 400e6),
          "i_ch": 2j * np.pi * frequency * 0.8e-12}
    dac = [-0.5e-6 * (code - 63.5) for code in range(128)]
    return dc, ac, dac


class OddTerms(unittest.TestCase):
    def test_known_polynomial(self):
        fit = model.odd_terms(VOLTS, path_current(2e-4, -0.03, 0.004, 1e-7))
        self.assertAlmostEqual(fit["g"] / 2e-4, 1, places=6)
        self.assertAlmostEqual(fit["a3"], -0.03, places=5)
        self.assertAlmostEqual(fit["a5"], 0.004, places=4)
        self.assertAlmostEqual(fit["i0"] / 1e-7, 1, places=4)

    def test_sign_of_cubic_kept(self):
        self.assertGreater(model.odd_terms(VOLTS, path_current(2e-4, 0.03))["a3"], 0.029)
        self.assertLess(model.odd_terms(VOLTS, path_current(-2e-4, 0.03))["g"], 0)

    def test_short_sweep_fails(self):
        inside = np.abs(VOLTS) <= 0.1
        with self.assertRaises(MeasureError):
            model.odd_terms(VOLTS[inside], path_current(2e-4, -0.03)[inside])

    def test_flat_path_fails(self):
        with self.assertRaises(MeasureError):
            model.odd_terms(VOLTS, np.zeros_like(VOLTS))


class LeadNetwork(unittest.TestCase):
    def test_known_zero_and_pole(self):
        frequency = np.logspace(6, 9.5, 71)
        zero, pole = model.lead_network(frequency, lead_response(frequency, 150e6, 400e6))
        self.assertAlmostEqual(zero / 150e6, 1, places=3)
        self.assertAlmostEqual(pole / 400e6, 1, places=3)

    def test_lag_fails(self):
        frequency = np.logspace(6, 9.5, 71)
        with self.assertRaises(MeasureError):
            model.lead_network(frequency, lead_response(frequency, 400e6, 150e6))


class NonlinearCapacitance(unittest.TestCase):
    def runs(self, d3, response=lambda f: np.ones_like(f, dtype=complex)):
        frequency = np.array([5e6, 10e6, 15e6])
        omega = 2 * np.pi * frequency

        def at(level):
            admittance = 2e-4 * (1 + 3 * -0.02 * level ** 2) + 1j * omega * (2e-4 * d3 * level ** 2 + 50e-15)
            return {"scale": frequency, "y": admittance * response(frequency)}
        return at(0.0), at(0.2), at(-0.2)

    def test_known_term(self):
        self.assertAlmostEqual(model.nonlinear_capacitance(*self.runs(-30e-12), 2e-4, lambda f: np.ones_like(f, dtype=complex)) / -30e-12, 1, places=6)

    def test_behind_the_lead(self):
        lead = lambda f: lead_response(f, 150e6, 400e6)
        self.assertAlmostEqual(model.nonlinear_capacitance(*self.runs(20e-12, lead), 2e-4, lead) / 20e-12, 1, places=6)

    def test_frequencies_must_match(self):
        zero, plus, minus = self.runs(1e-12)
        plus["scale"] = plus["scale"] * 2
        with self.assertRaises(MeasureError):
            model.nonlinear_capacitance(zero, plus, minus, 2e-4, lambda f: np.ones_like(f, dtype=complex))


class Parameters(unittest.TestCase):
    def test_signs_and_values(self):
        dc, ac, dac = tables()
        values = model.parameters(dc, ac, dac)
        self.assertAlmostEqual(values["g_min"] / 4e-4, 1, places=5)
        self.assertAlmostEqual(values["g_ff"] / 1e-4, 1, places=5)
        self.assertAlmostEqual(values["c_hold"] / 0.8e-12, 1, places=5)
        self.assertAlmostEqual(values["f_zero"] / 150e6, 1, places=3)
        # the DAC's current at code 0 is delivered to xp, which the feedback path's sign reads as lowering vout
        self.assertLess(values["dac0"], 0)
        self.assertGreater(values["dac127"], 0)

    def test_inverted_loop_reads_the_same(self):
        dc, ac, dac = tables(-4e-4, -3e-4, -1e-4)
        values = model.parameters(dc, ac, dac)
        self.assertAlmostEqual(values["g_fb"] / 3e-4, 1, places=5)
        self.assertGreater(values["dac0"], 0)

    def test_input_path_of_wrong_sign_fails(self):
        dc, ac, dac = tables(-4e-4)
        with self.assertRaises(MeasureError):
            model.parameters(dc, ac, dac)

    def test_short_dac_fails(self):
        dc, ac, dac = tables()
        with self.assertRaises(MeasureError):
            model.parameters(dc, ac, dac[:127])

    def test_summary(self):
        dc, ac, dac = tables()
        figures = model.summary(model.parameters(dc, ac, dac))
        self.assertAlmostEqual(figures["gain"], -1.0, places=5)
        self.assertAlmostEqual(figures["trim_step_mv"], 2.5, places=4)
        self.assertAlmostEqual(figures["tau_ns"], 2.0, places=4)
        self.assertLess(figures["trim_dnl_lsb"], 1e-6)
        self.assertLess(figures["trim_half_error_lsb"], 1e-6)

    def test_static_hd3(self):
        values = {"g_fb": 3.0, "g_ff": 1.0, "a3_fb": -0.02, "a3_ff": 0.0, "a3_min": -0.02}
        # a3_meff -0.015, residue 0.005 x 0.0625 / 4
        self.assertAlmostEqual(model.static_hd3(values, 0.25), 20 * math.log10(7.8125e-5), places=6)
        values["a3_min"] = -0.01
        self.assertAlmostEqual(model.static_hd3(values, 0.25), 20 * math.log10(7.8125e-5), places=6)


class TrimSteps(unittest.TestCase):
    """Step, DNL and half-step error of a DAC table, 1 uA a search step into 0.5 mS."""

    @staticmethod
    def values(half=0.5, wide_step=None):
        levels = []
        for code in range(128):
            search, odd = divmod(code, 2)
            level = search + half * odd
            if wide_step is not None and search >= wide_step:
                level += 0.4
            levels.append(1e-6 * level)
        values = {"g_fb": 3e-4, "g_ff": 2e-4}
        values.update({f"dac{code}": level for code, level in enumerate(levels)})
        return values

    def test_known_step_and_half(self):
        figures = model.trim_steps(self.values(half=0.6))
        self.assertAlmostEqual(figures["trim_step_mv"], 2.0, places=9)
        self.assertLess(figures["trim_dnl_lsb"], 1e-9)
        self.assertAlmostEqual(figures["trim_half_error_lsb"], 0.1, places=9)

    def test_wide_step_in_either_half(self):
        # one step of 1.4 in a mean of 1 + 0.4/63, wherever it lies
        for where in (5, 60):
            with self.subTest(step=where):
                figures = model.trim_steps(self.values(wide_step=where))
                mean = 1 + 0.4 / 63
                self.assertAlmostEqual(figures["trim_dnl_lsb"], 1.4 / mean - 1, places=9)
                self.assertAlmostEqual(figures["trim_step_mv"], 2.0 * mean, places=9)

    def test_half_step_read_against_both_neighbours(self):
        # the odd code below a wide step sits 0.2 step below the middle of its neighbours
        figures = model.trim_steps(self.values(wide_step=30))
        self.assertAlmostEqual(figures["trim_half_error_lsb"], 0.2 / (1 + 0.4 / 63), places=9)

    def test_falling_dac_fails(self):
        values = self.values()
        values.update({name: -value for name, value in values.items() if name.startswith("dac")})
        with self.assertRaises(MeasureError):
            model.trim_steps(values)


class DacTable(unittest.TestCase):
    def write(self, text):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        path = folder / "dac_dc.txt"
        path.write_text(text)
        return path

    def test_reads_in_order(self):
        text = "* header\n" + "".join(f"{code} {code * 1e-6}\n" for code in range(128))
        self.assertAlmostEqual(model.read_dac(self.write(text))[5] / 5e-6, 1, places=9)

    def test_out_of_order_fails(self):
        text = "0 1e-6\n2 3e-6\n"
        with self.assertRaises(MeasureError):
            model.read_dac(self.write(text))

    def test_garbled_fails(self):
        with self.assertRaises(MeasureError):
            model.read_dac(self.write("0 1e-6\n1 x\n"))

    def test_missing_fails(self):
        with self.assertRaises(MeasureError):
            model.read_dac(Path("/nonexistent/dac_dc.txt"))


@unittest.skipUnless(shutil.which("iverilog") and shutil.which("vvp"), "needs Icarus")
class ModelTone(unittest.TestCase):
    """The model itself against a distortion known in closed form."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        self.image = model.compile_model(self.folder)

    def params(self, **changes):
        lines = (CASES / "model_nominal.params").read_text().splitlines()
        values = dict(line.split() for line in lines)
        values.update({name: repr(value) for name, value in changes.items()})
        path = self.folder / "params.txt"
        path.write_text("".join(f"{name} {value}\n" for name, value in values.items()))
        return path

    def tone(self, params):
        held, tracked = model.model_tone(self.image, params, self.folder / "samples.txt", 4.6875e6, 0.25, 128)
        return analyse(held, tracked, 15)

    def test_linear_channel(self):
        result = self.tone(self.params())
        self.assertLess(result["thd_dbc"], -150)
        self.assertAlmostEqual(result["gain"], -1.0, delta=0.01)

    def test_input_cubic(self):
        # vout = -(v + a3 v^3) at DC, so HD3 = a3 A^2 / 4
        result = self.tone(self.params(a3_min=0.04))
        self.assertAlmostEqual(result["thd_dbc"], 20 * math.log10(0.04 * 0.0625 / 4), delta=0.3)

    def test_input_capacitance_term(self):
        # i = g (v + d3 v^2 dv/dt) gives a quadrature HD3 of w d3 A^2 / 4
        result = self.tone(self.params(d3_min=50e-12))
        expected = 2 * math.pi * 4.6875e6 * 50e-12 * 0.0625 / 4
        self.assertAlmostEqual(result["thd_dbc"], 20 * math.log10(expected), delta=0.5)

    def test_gain_follows_the_ratio(self):
        result = self.tone(self.params(g_min=4e-4))
        self.assertAlmostEqual(result["gain"], -0.5, delta=0.01)

    def test_missing_parameter_fails(self):
        path = self.params()
        path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("g_ff")))
        with self.assertRaises(MeasureError):
            self.tone(path)

    def test_garbled_parameter_fails(self):
        path = self.params()
        path.write_text(path.read_text().replace("g_fb", "g_fb x"))
        with self.assertRaises(MeasureError):
            self.tone(path)


if __name__ == "__main__":
    unittest.main()
