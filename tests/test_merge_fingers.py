import io
import sys
import tempfile
import unittest
from contextlib import redirect_stderr
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import merge_fingers  # noqa: E402
from merge_fingers import MergeError, merge, subcircuits  # noqa: E402

CASES = ROOT / "tests/cases"
EXTRACTED = (CASES / "fingers_extracted.spice").read_text()


UNNAMED = (CASES / "fingers_unnamed_extracted.spice").read_text()


def cells():
    return subcircuits([(CASES / "fingers_schematic.sp").read_text()])


def unnamed_cells():
    return subcircuits([(CASES / "fingers_unnamed_schematic.sp").read_text()])


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("x") and words[5].startswith("sg13"):
            found[words[0]] = (words[1:5], dict(word.split("=") for word in words[6:]))
    return found


class MergeFingers(unittest.TestCase):
    def test_fingers_fold_into_the_schematic_devices(self):
        found = devices(merge(EXTRACTED, cells(), "cell"))
        self.assertEqual(sorted(found), ["xpair_xma", "xpair_xmb", "xsrca", "xsrcb"])
        nets, params = found["xpair_xma"]
        self.assertEqual(nets, ["da", "in", "tail", "vss"])
        self.assertEqual(params["ng"], "2")
        self.assertAlmostEqual(float(params["w"]), 4e-6, delta=1e-12)
        # drain area of both fingers on da and source area on tail, whatever their orientation
        self.assertAlmostEqual(float(params["ad"]), 1.0e-12, delta=1e-18)
        self.assertAlmostEqual(float(params["as"]), 3.0e-12, delta=1e-18)

    def test_parallel_units_share_the_drawn_fingers(self):
        found = devices(merge(EXTRACTED, cells(), "cell"))
        first, second = found["xsrca"][1], found["xsrcb"][1]
        self.assertEqual((first["ng"], second["ng"]), ("3", "3"))
        # six fingers drawn at 0.99 um for a schematic finger of 1 um, three to each unit
        self.assertAlmostEqual(float(first["w"]), 2.97e-6, delta=1e-12)
        self.assertAlmostEqual(float(first["ad"]), 0.6e-12, delta=1e-18)
        self.assertAlmostEqual(float(second["ad"]), 0.6e-12, delta=1e-18)

    def test_other_lines_pass_unchanged(self):
        text = merge(EXTRACTED, cells(), "cell")
        self.assertIn("C0 da vss 1.5f", text)
        self.assertIn("X9 tail vss cap_cmim l=10u w=10u", text)
        self.assertEqual(text.count("sg13_lv_"), 4)

    def test_a_missing_finger_fails(self):
        text = EXTRACTED.replace("X3 tail in da vss sg13_lv_nmos ad=1.5p pd=1u as=0.5p ps=3u w=2u l=0.5u pre_layout=0\n", "")
        with self.assertRaisesRegex(MergeError, "2 fingers in the schematic, 1 drawn"):
            merge(text, cells(), "cell")

    def test_a_finger_with_no_schematic_device_fails(self):
        text = EXTRACTED.replace(".ends", "X8 db in tail vdd sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.5u\n.ends")
        with self.assertRaisesRegex(MergeError, "no schematic device"):
            merge(text, cells(), "cell")

    def test_a_finger_far_from_the_schematic_width_fails(self):
        text = EXTRACTED.replace("w=0.99u", "w=1.98u", 1)
        with self.assertRaisesRegex(MergeError, "no schematic width"):
            merge(text, cells(), "cell")

    def test_drawn_finger_with_drain_and_source_on_one_net_fails(self):
        text = (CASES / "fingers_shorted_extracted.spice").read_text()
        with self.assertRaisesRegex(MergeError, r"X16 has drain and source on one net \(tail\)"):
            merge(text, cells(), "cell")

    def test_schematic_device_with_drain_and_source_on_one_net_fails(self):
        shorted = subcircuits([(CASES / "fingers_shorted_schematic.sp").read_text()])
        with self.assertRaisesRegex(MergeError, r"xcap has drain and source on one net \(tail\)"):
            merge(EXTRACTED, shorted, "cell")

    def test_unnamed_nets_of_like_units_take_the_schematic_names(self):
        text = merge(UNNAMED, unnamed_cells(), "cell")
        found = devices(text)
        self.assertEqual(sorted(found), ["xma", "xmb"])
        self.assertEqual(found["xma"][0], ["out", "bias", "sa", "vdd"])
        self.assertEqual(found["xmb"][0], ["out", "bias", "sb", "vdd"])
        # both fingers of xma, one of them drawn the other way round
        self.assertAlmostEqual(float(found["xma"][1]["ad"]), 0.8e-12, delta=1e-18)
        self.assertAlmostEqual(float(found["xma"][1]["as"]), 1.2e-12, delta=1e-18)
        self.assertAlmostEqual(float(found["xmb"][1]["ad"]), 1.0e-12, delta=1e-18)
        self.assertIn("X5 vdd sa vdd rppd l=2u w=1u", text)
        self.assertIn("X6 vdd sb vdd rppd l=2u w=1u", text)
        self.assertIn("C0 sa out 1f", text)
        self.assertNotIn("net_", text)

    def test_unnamed_net_with_a_finger_too_many_fails(self):
        text = UNNAMED.replace("X6 vdd", "X7 out bias net_30_20 vdd sg13_lv_pmos ad=0.5p pd=1u as=0.7p ps=2u w=2u l=1u\nX6 vdd")
        with self.assertRaisesRegex(MergeError, "2 fingers in the schematic, 3 drawn on an unnamed net"):
            merge(text, unnamed_cells(), "cell")

    def test_unit_drawn_on_a_third_unnamed_net_fails(self):
        text = UNNAMED.replace("X6 vdd", "X7 out bias net_50_20 vdd sg13_lv_pmos ad=0.5p pd=1u as=0.7p ps=2u w=2u l=1u\n"
                               "X8 out bias net_50_20 vdd sg13_lv_pmos ad=0.5p pd=1u as=0.7p ps=2u w=2u l=1u\nX6 vdd")
        with self.assertRaisesRegex(MergeError, "xma and its like: 2 fingers in the schematic, 0 drawn"):
            merge(text, unnamed_cells(), "cell")

    def test_drain_and_source_both_unnamed_fails(self):
        text = UNNAMED.replace("X1 out bias net_10_20", "X1 net_90_20 bias net_10_20")
        with self.assertRaisesRegex(MergeError, "drain and source both on nets"):
            merge(text, unnamed_cells(), "cell")

    def test_garbled_size_fails(self):
        text = EXTRACTED.replace("w=2u", "w=twou", 1)
        with self.assertRaisesRegex(MergeError, "not a number"):
            merge(text, cells(), "cell")

    def test_missing_cell_fails(self):
        with self.assertRaisesRegex(MergeError, "no subcircuit other"):
            merge(EXTRACTED, cells(), "other")

    def test_missing_input_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder) / "out.spice"
            with redirect_stderr(io.StringIO()):
                code = merge_fingers.main([str(Path(folder) / "none.spice"), str(CASES / "fingers_schematic.sp"),
                                           "--top", "cell", "--out", str(out)])
            self.assertEqual(code, 1)
            self.assertFalse(out.exists())


if __name__ == "__main__":
    unittest.main()
