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

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import noise  # noqa: E402

CASES = ROOT / "tests/cases"
BOLTZMANN = 1.380649e-23
PLATES = ["--hold-plates", "xdut.xopen.xcore.vgp", "voutp"]
FILES = {"noise_density.raw": "noise_small_density.txt", "noise_totals.txt": "noise_small_totals.txt",
         "noise_listing.txt": "noise_small_listing.txt"}


def case_folder(folder, **replaced):
    """The small case in folder, with some of its files taken from other cases or left out (None)."""
    for name, case in {**FILES, **replaced}.items():
        if case is not None:
            shutil.copy(CASES / case, Path(folder) / name)


def run(folder, argv=PLATES, temperature="27"):
    """Exit code, figures, standard output and error stream of the script on a run folder."""
    saved = dict(os.environ)
    os.environ.pop("SIGNOFF_TEMP", None)
    os.environ["SIGNOFF_DIR"] = str(folder)
    if temperature is not None:
        os.environ["SIGNOFF_TEMP"] = temperature
    out, err = io.StringIO(), io.StringIO()
    try:
        with redirect_stdout(out), redirect_stderr(err):
            code = noise.main(list(argv))
    finally:
        os.environ.clear()
        os.environ.update(saved)
    figures = {}
    for line in out.getvalue().splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return code, figures, out.getvalue(), err.getvalue()


def readable(text, prefix):
    return [line for line in text.splitlines() if line.startswith(prefix)]


class Simulated(unittest.TestCase):
    """Small circuits through ngspice, with the bench's own control lines."""

    def simulate(self, deck, folder):
        if shutil.which("ngspice") is None:
            self.fail("ngspice is not installed")
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
        if not kit.is_dir():
            self.fail(f"no IHP SG13G2 models under {kit}")
        text = (CASES / deck).read_text().replace("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice", str(kit))
        (Path(folder) / "deck.sp").write_text(text)
        (Path(folder) / ".spiceinit").write_text(f"set num_threads=1\nosdi {kit}/osdi/r3_cmc.osdi\n")
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stdout[-2000:] + done.stderr[-2000:])

    def printed(self, folder, name):
        words = (Path(folder) / name).read_text().split()
        self.assertEqual(words[1], "=")
        return float(words[2])

    def test_series_resistors_share_kt_over_c(self):
        with tempfile.TemporaryDirectory() as folder:
            self.simulate("noise_series.sp", folder)
            capacitance = self.printed(folder, "capacitance.txt")
            code, figures, _, err = run(folder, ["--hold-plates", "out", "0"])
            frequency, entries = noise.read_densities(Path(folder) / "noise_density.raw")
            _, devices = noise.device_densities(entries)
        self.assertEqual(code, 0, err)
        kelvin = 300.15
        self.assertAlmostEqual(figures["hold_cap_pf"] / (1e12 * capacitance), 1, delta=1e-3)
        self.assertAlmostEqual(figures["track_noise_uv"] / (1e6 * math.sqrt(BOLTZMANN * kelvin / capacitance)), 1,
                               delta=0.01)
        self.assertAlmostEqual(figures["ktc_uv"] / (1e6 * math.sqrt(2 * BOLTZMANN * kelvin / capacitance)), 1,
                               delta=1e-3)
        powers = {name: noise.integrate(frequency, density) for name, density in devices.items()}
        whole = sum(powers.values())
        self.assertAlmostEqual(powers["r1"] / whole, 0.25, delta=0.002)
        self.assertAlmostEqual(powers["r2"] / whole, 0.75, delta=0.002)

    def test_rppd_makes_its_thermal_noise(self):
        with tempfile.TemporaryDirectory() as folder:
            self.simulate("noise_rppd.sp", folder)
            resistance = self.printed(folder, "resistance.txt")
            capacitance = self.printed(folder, "capacitance.txt")
            code, figures, _, err = run(folder, ["--hold-plates", "out", "0"], temperature="105")
            frequency, entries = noise.read_densities(Path(folder) / "noise_density.raw")
            _, devices = noise.device_densities(entries)
        self.assertEqual(code, 0, err)
        self.assertGreater(resistance, 2000)
        powers = {name: noise.integrate(frequency, density) for name, density in devices.items()}
        whole = sum(powers.values())
        self.assertAlmostEqual(powers["n.xr2.nr1"] / whole, resistance / (1000 + resistance), delta=0.003)
        self.assertAlmostEqual(figures["track_noise_uv"] / (1e6 * math.sqrt(BOLTZMANN * 378.15 / capacitance)), 1,
                               delta=0.01)


class Budget(unittest.TestCase):
    def test_known_case(self):
        with tempfile.TemporaryDirectory() as folder:
            case_folder(folder)
            code, figures, _, err = run(folder)
        self.assertEqual(code, 0, err)
        # two 11.5 um cmim units at 1.5 fF/um2 and 40 aF/um
        hold = 2 * (1.5e-15 * 11.5 ** 2 + 2 * 40e-18 * 23)
        self.assertAlmostEqual(figures["hold_cap_pf"], 1e12 * hold, delta=1e-4)
        self.assertAlmostEqual(figures["ktc_uv"], 1e6 * math.sqrt(2 * BOLTZMANN * 300.15 / hold), delta=0.1)
        track = figures["track_noise_uv"]
        self.assertAlmostEqual(figures["noise_uv"], math.hypot(track, figures["ktc_uv"]), delta=0.1)
        # flat levels of 40, 30 and 5 nV/rtHz under one pole
        self.assertAlmostEqual(figures["noise_gmin_units_uv"] ** 2 / track ** 2, 1600 / 2525, delta=1e-3)
        self.assertAlmostEqual(figures["noise_gmfb_units_uv"] ** 2 / track ** 2, 900 / 2525, delta=1e-3)
        self.assertAlmostEqual(figures["noise_other_uv"] ** 2 / track ** 2, 25 / 2525, delta=1e-3)
        self.assertEqual(figures["noise_x_sources_uv"], 0)

    def test_device_in_no_group_is_printed(self):
        with tempfile.TemporaryDirectory() as folder:
            case_folder(folder)
            code, _, out, err = run(folder)
        self.assertEqual(code, 0, err)
        self.assertIn("n.xdut.xopen.xnew.xm1.nsg13_lv_nmos", "\n".join(readable(out, "noise: in no group")))

    def test_groups_sorted_in_either_order(self):
        for case, first, second in [("noise_small_density.txt", "G_min units", "G_mfb units"),
                                    ("noise_swapped_density.txt", "G_mfb units", "G_min units")]:
            with self.subTest(case=case), tempfile.TemporaryDirectory() as folder:
                case_folder(folder, **{"noise_density.raw": case})
                code, _, out, err = run(folder)
                self.assertEqual(code, 0, err)
                lines = readable(out, "noise group:")
                self.assertIn(first, lines[0])
                self.assertIn(second, lines[1])

    def test_entries_that_do_not_add_up_fail(self):
        for case, where in [("noise_unbalanced_density.txt", "at 1000 Hz"), ("noise_scaled_density.txt", "in the integral")]:
            with self.subTest(case=case), tempfile.TemporaryDirectory() as folder:
                case_folder(folder, **{"noise_density.raw": case})
                code, figures, _, err = run(folder)
                self.assertEqual(code, 1)
                self.assertEqual(figures, {})
                self.assertIn(where, err)

    def test_noise2_total_must_agree(self):
        with tempfile.TemporaryDirectory() as folder:
            case_folder(folder)
            path = Path(folder) / "noise_totals.txt"
            path.write_text(path.read_text().replace("onoise_total = 9.42", "onoise_total = 9.62"))
            code, figures, _, err = run(folder)
        self.assertEqual(code, 1)
        self.assertIn("onoise_total", err)

    def test_missing_files_fail(self):
        for name in FILES:
            with self.subTest(file=name), tempfile.TemporaryDirectory() as folder:
                case_folder(folder, **{name: None})
                code, figures, _, err = run(folder)
                self.assertEqual(code, 1)
                self.assertEqual(figures, {})
                self.assertIn(name, err)

    def test_missing_spectrum_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            case_folder(folder)
            path = Path(folder) / "noise_density.raw"
            path.write_text(path.read_text().replace("\tonoise_spectrum\t", "\tonoise_other\t"))
            code, figures, _, err = run(folder)
        self.assertEqual(code, 1)
        self.assertIn("onoise_spectrum", err)

    def test_missing_hold_capacitor_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            case_folder(folder)
            code, figures, _, err = run(folder, ["--hold-plates", "xdut.xopen.xcore.vgp", "voutn"])
        self.assertEqual(code, 1)
        self.assertIn("no cmim unit", err)

    def test_garbled_files_fail(self):
        for name, case in [("noise_density.raw", "noise_garbled_density.txt"), ("noise_totals.txt", "noise_garbled.txt")]:
            with self.subTest(file=name), tempfile.TemporaryDirectory() as folder:
                case_folder(folder, **{name: case})
                code, figures, _, err = run(folder)
                self.assertEqual(code, 1)
                self.assertEqual(figures, {})
                self.assertRegex(err, "cannot read|not a number")

    def test_short_density_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            case_folder(folder)
            path = Path(folder) / "noise_density.raw"
            path.write_text("\n".join(path.read_text().splitlines()[:-20]) + "\n")
            code, figures, _, err = run(folder)
        self.assertEqual(code, 1)
        self.assertIn("ends early", err)

    def test_temperature_must_be_given(self):
        with tempfile.TemporaryDirectory() as folder:
            case_folder(folder)
            code, figures, _, err = run(folder, temperature=None)
        self.assertEqual(code, 1)
        self.assertIn("SIGNOFF_TEMP", err)


class Groups(unittest.TestCase):
    """Extracted and schematic names of the same device land in the same group."""

    def test_names_of_both_netlists(self):
        pairs = [
            ("n.xdut.xopen.xcore.xsteer_xm4a.nsg13_lv_pmos", "n.xdut.xopen.xcore.xsteer.xm4a.nsg13_lv_pmos", "x_sources"),
            ("n.xdut.xopen.xcore.xsteer_xm10a.nsg13_lv_nmos", "n.xdut.xopen.xcore.xsteer.xm10a.nsg13_lv_nmos", "main_sinks"),
            ("n.xdut.xopen.xcore.xsteer_xm9b.nsg13_lv_nmos", "n.xdut.xopen.xcore.xsteer.xm9b.nsg13_lv_nmos", "main_sinks"),
            ("n.xdut.xopen.xcore.xsteer_xm19.nsg13_lv_nmos", "n.xdut.xopen.xcore.xsteer.xm19.nsg13_lv_nmos",
             "s_common_mode_sinks"),
            ("n.xdut.xopen.xcore.xsteer_xm1.nsg13_lv_pmos", "n.xdut.xopen.xcore.xsteer.xm1.nsg13_lv_pmos", "steering_bias"),
            ("n.xdut.xopen.xcore.xsteer_xm31.nsg13_lv_pmos", "n.xdut.xopen.xcore.xsteer.xm31.nsg13_lv_pmos",
             "clock_drivers"),
            ("n.xdut.xopen.xcore.xamp_xminp.nsg13_lv_pmos", "n.xdut.xopen.xcore.xamp.xminp.nsg13_lv_pmos",
             "opamp_input_pair"),
            ("n.xdut.xopen.xcore.xamp_xmoutpn.nsg13_lv_pmos", "n.xdut.xopen.xcore.xamp.xmoutpn.nsg13_lv_pmos",
             "opamp_output_stage"),
            ("n.xdut.xopen.xcore.xshift_xm3.nsg13_lv_pmos", "n.xdut.xopen.xcore.xshift.xm3.nsg13_lv_pmos",
             "feedback_switches"),
        ]
        for extracted, schematic, group in pairs:
            with self.subTest(device=schematic):
                self.assertEqual(noise.group_of(extracted, {}, set()), group)
                self.assertEqual(noise.group_of(schematic, {}, set()), group)

    def test_degeneration_of_the_sources(self):
        self.assertEqual(noise.group_of("n.xdut.xopen.xcore.xsteer.xr5j.nr1", {}, set()), "x_sources")
        self.assertEqual(noise.group_of("n.xdut.xopen.xcore.xsteer.xrs1.nr1", {}, set()), "steering_bias")
        self.assertEqual(noise.group_of("n.xdut.xopen.xcore.xsteer.xm1t.nsg13_lv_pmos", {}, set()), "steering_bias")
        chains = {"n.xdut.xopen.xcore.x41.nr1": ["vdd", "xdut.xopen.xcore.xsteer_s4c"],
                  "n.xdut.xopen.xcore.x42.nr1": ["vdd", "xdut.xopen.xcore.xsteer_s1"]}
        self.assertEqual(noise.group_of("n.xdut.xopen.xcore.x41.nr1", chains, set()), "x_sources")
        self.assertEqual(noise.group_of("n.xdut.xopen.xcore.x42.nr1", chains, set()), "steering_bias")

    def test_blocks_outside_the_core(self):
        for device, group in [("n.xdut.xopen.xshift.xr1a.nr1", "input_shift"), ("n.xdut.xopen.xmin3.xm2.nsg13_lv_nmos",
                              "gmin_units"), ("n.xdut.xopen.xmff2.xr1.nr1", "gmff_units"),
                              ("n.xdut.xopen.xdac.xmsrc5.nsg13_lv_nmos", "dac"), ("rinp", "testbench"),
                              ("n.xhi.xn1.nsg13_lv_nmos", "testbench"), ("n.xdut.xopen.xspare.xm1.nsg13_lv_nmos", "other")]:
            with self.subTest(device=device):
                self.assertEqual(noise.group_of(device, {}, set()), group)

    def test_extracted_resistors_by_their_chains(self):
        cards, models = noise.read_listing(CASES / "noise_core_listing.txt")
        chains = noise.resistor_chains(cards, models)
        capacitors = noise.capacitor_resistors(cards)
        expected = {
            "n.xdut.xopen.xcore.x10.nr1": "core_resistors",  # fbp to tap, two segments
            "n.xdut.xopen.xcore.x11.nr1": "core_resistors",
            "n.xdut.xopen.xcore.x12.nr1": "core_resistors",  # tap to vdd
            "n.xdut.xopen.xcore.x20.nr1": "core_resistors",  # lead leg to mffp
            "n.xdut.xopen.xcore.x30.nr1": "opamp_nulling",
            "n.xdut.xopen.xcore.x40.nr1": "opamp_loads",  # d1p to lcm, two segments
            "n.xdut.xopen.xcore.x41.nr1": "opamp_loads",
            "n.xdut.xopen.xcore.x50.nr1": "dummies",
            "n.xdut.xopen.xcore.x51.nr1": "dummies",
            "n.xdut.xopen.xcore.x60.nr1": "other",  # between two nets of no block
            "r.xdut.xopen.xcore.x70.r1": "capacitor_series",
            "r.xdut.xopen.xcore.rfloat0": "dummies",
        }
        self.assertEqual(chains["n.xdut.xopen.xcore.x10.nr1"], {"voutp", "xdut.xopen.xcore.xshift_tapp"})
        self.assertEqual(chains["n.xdut.xopen.xcore.x12.nr1"], {"vdd", "xdut.xopen.xcore.xshift_tapp"})
        for device, group in expected.items():
            with self.subTest(device=device):
                self.assertEqual(noise.group_of(device, chains, capacitors), group)

    def test_schematic_resistors_of_the_core(self):
        for device, group in [("n.xdut.xopen.xcore.xshift.xr2c.nr1", "core_resistors"),
                              ("n.xdut.xopen.xcore.xlead.xr1a.nr1", "core_resistors"),
                              ("n.xdut.xopen.xcore.xamp.xrzp.nr1", "opamp_nulling"),
                              ("n.xdut.xopen.xcore.xamp.xrcmn.nr1", "opamp_loads"),
                              ("n.xdut.xopen.xcore.xamp.xrpd.nr1", "opamp_cmfb"),
                              ("n.xdut.xopen.xcore.xsteer.xr1.nr1", "steering_bias")]:
            with self.subTest(device=device):
                self.assertEqual(noise.group_of(device, {}, set()), group)


if __name__ == "__main__":
    unittest.main()
