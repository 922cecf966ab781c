import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import headroom  # noqa: E402
import measure  # noqa: E402

CASES = ROOT / "tests/cases"
TOP = "Xdut a b c d clk vdd 0 block\n"


def listed():
    found, _ = headroom.subcircuits([(CASES / "headroom_cells.sp").read_text()])
    _, top = headroom.subcircuits([TOP])
    return headroom.devices(found, top, "xdut")


def log(values, inputs=("0", "0.25")):
    """A printed operating point per input: {input: {path: (vds, vdss)}}."""
    lines = ["Note: Starting dynamic gmin stepping"]
    for label in inputs:
        lines.append(f"INPUT {label}")
        for path, (vds, vdss) in values.get(label, {}).items():
            lines.append(f"@n.{path}.nsg13_lv_nmos[vds] = {vds:.6e}")
            lines.append(f"@n.{path}.nsg13_lv_nmos[vdss] = {vdss:.6e}")
    return "\n".join(lines) + "\n"


class Netlist(unittest.TestCase):
    def test_paths_and_nets(self):
        devices = {device["path"]: device for device in listed()}
        self.assertEqual(len(devices), 8)
        self.assertEqual(devices["xdut.xp.xm1"]["gate"], "a")
        self.assertEqual(devices["xdut.xp.xm1"]["source"], "t")
        self.assertEqual(devices["xdut.xp.xm3"]["gate"], "xp.bias")
        self.assertEqual(devices["xdut.xf.x3"]["model"], "nsg13_lv_pmos")
        self.assertEqual(devices["xdut.xf.x3"]["drain"], "d")
        self.assertEqual(devices["xdut.xf.x1"]["gate"], "clk")

    def test_extracted_spelling_meets_schematic_rule(self):
        rules = headroom.rules("* skip gate xf.xdrv.ckb  a switch\n* skip gate clk  clock inverter\n"
                               "* skip device xp.xmb  a diode\n")
        kept = [device["path"] for device in headroom.judged(listed(), rules)]
        self.assertEqual(sorted(kept), ["xdut.xf.x3", "xdut.xp.xm1", "xdut.xp.xm2", "xdut.xp.xm3"])

    def test_under_rule(self):
        rules = headroom.rules("* skip under xf  the whole flat block\n")
        kept = [device["path"] for device in headroom.judged(listed(), rules)]
        self.assertEqual(sorted(kept), ["xdut.xp.xm1", "xdut.xp.xm2", "xdut.xp.xm3", "xdut.xp.xmb"])

    def test_rule_that_matches_nothing_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "matches no device"):
            headroom.judged(listed(), headroom.rules("* skip gate nowhere  stale\n"))

    def test_garbled_or_missing_rules_fail(self):
        with self.assertRaises(measure.MeasureError):
            headroom.rules("* skip gates clk clock\n")
        with self.assertRaises(measure.MeasureError):
            headroom.rules("* no rules here\n")

    def test_wrong_node_count_fails(self):
        found, _ = headroom.subcircuits([(CASES / "headroom_cells.sp").read_text()])
        _, top = headroom.subcircuits(["Xdut a b c d clk vdd block\n"])
        with self.assertRaisesRegex(measure.MeasureError, "ports"):
            headroom.devices(found, top, "xdut")


class Log(unittest.TestCase):
    kept = [{"path": "xdut.xp.xm1"}, {"path": "xdut.xp.xm2"}]

    def test_known_margin_in_either_order(self):
        for low, high in (("xdut.xp.xm1", "xdut.xp.xm2"), ("xdut.xp.xm2", "xdut.xp.xm1")):
            values = {"0": {low: (0.30, 0.18), high: (0.50, 0.20)}, "0.25": {low: (0.45, 0.20), high: (0.60, 0.20)}}
            margin, path, label = headroom.read_log(log(values), self.kept, ["0", "0.25"])
            self.assertAlmostEqual(margin, 0.12, places=9)
            self.assertEqual((path, label), (low, "0"))

    def test_worst_input_in_either_order(self):
        for first, second in ((0.05, 0.10), (0.10, 0.05)):
            values = {"0": {"xdut.xp.xm1": (0.2 + first, 0.2), "xdut.xp.xm2": (0.9, 0.2)},
                      "0.25": {"xdut.xp.xm1": (0.2 + second, 0.2), "xdut.xp.xm2": (0.9, 0.2)}}
            margin, _, label = headroom.read_log(log(values), self.kept, ["0", "0.25"])
            self.assertAlmostEqual(margin, 0.05, places=9)
            self.assertEqual(label, "0" if first < second else "0.25")

    def test_negative_margin_is_kept(self):
        values = {"0": {"xdut.xp.xm1": (0.10, 0.16), "xdut.xp.xm2": (0.5, 0.2)}}
        margin, _, _ = headroom.read_log(log(values, ("0",)), self.kept, ["0"])
        self.assertAlmostEqual(margin, -0.06, places=9)

    def test_missing_value_fails(self):
        values = {"0": {"xdut.xp.xm1": (0.3, 0.2)}}
        with self.assertRaisesRegex(measure.MeasureError, "xdut.xp.xm2"):
            headroom.read_log(log(values, ("0",)), self.kept, ["0"])

    def test_missing_input_fails(self):
        values = {"0": {"xdut.xp.xm1": (0.3, 0.2), "xdut.xp.xm2": (0.3, 0.2)}}
        with self.assertRaisesRegex(measure.MeasureError, "input -0.25"):
            headroom.read_log(log(values, ("0",)), self.kept, ["0", "-0.25"])

    def test_garbled_value_fails(self):
        text = log({"0": {"xdut.xp.xm1": (0.3, 0.2), "xdut.xp.xm2": (0.3, 0.2)}}, ("0",))
        with self.assertRaisesRegex(measure.MeasureError, "not a number"):
            headroom.read_log(text.replace("3.000000e-01", "3.0e-0x", 1), self.kept, ["0"])

    def test_nan_fails(self):
        text = log({"0": {"xdut.xp.xm1": (0.3, 0.2), "xdut.xp.xm2": (0.3, 0.2)}}, ("0",))
        with self.assertRaisesRegex(measure.MeasureError, "not finite"):
            headroom.read_log(text.replace("3.000000e-01", "nan", 1), self.kept, ["0"])

    def test_transient_fallback_fails(self):
        text = log({"0": {"xdut.xp.xm1": (0.3, 0.2), "xdut.xp.xm2": (0.3, 0.2)}}, ("0",))
        with self.assertRaisesRegex(measure.MeasureError, "transient fallback"):
            headroom.read_log("Note: Transient op started\n" + text, self.kept, ["0"])


if __name__ == "__main__":
    unittest.main()
