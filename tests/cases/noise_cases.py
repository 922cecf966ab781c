#!/usr/bin/env python3
import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
FREQUENCY = np.logspace(3, 10, 8)
POLE = 1e8

# G_min and G_mfb devices with known flat levels under one pole, a device of no group,
# sources beside their devices and a source listed twice, as ngspice writes them
GMIN = "n.xdut.xopen.xmin1.xr1.nr1"
GMFB = "n.xdut.xopen.xmfb1.xm1.nsg13_lv_nmos"
STRAY = "n.xdut.xopen.xnew.xm1.nsg13_lv_nmos"
LEVELS = {GMIN: 40e-9, GMFB: 30e-9, STRAY: 5e-9}


def shape():
    return 1 / np.sqrt(1 + (FREQUENCY / POLE) ** 2)


def entries(levels, device_scale=1.0, bump=None):
    devices = {name: level * shape() for name, level in levels.items()}
    spectrum = np.sqrt(sum(density ** 2 for density in devices.values()))
    listed = [("inoise_spectrum", spectrum / 0.99)]
    for name, density in devices.items():
        density = density * device_scale
        if bump is not None and name == bump[0]:
            density = density.copy()
            density[bump[1]] *= bump[2]
        listed.append(("onoise_" + name, density))
        if name.startswith("n.") and name.endswith("nr1"):
            listed += [("onoise_" + name + "_body thermal noise", density * math.sqrt(0.9)),
                       ("onoise_" + name + "_end 1 resistance thermal noise", density * math.sqrt(0.1))]
        else:
            listed += [("onoise_" + name + "_idid", density), ("onoise_" + name + "_flicker", 0 * density),
                       ("onoise_" + name + "_flicker", 0 * density)]
    listed.append(("onoise_spectrum", spectrum))
    return listed


def raw(path, listed):
    lines = ["Title: written by tests/cases/noise_cases.py", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(listed) + 1}", f"No. Points: {len(FREQUENCY)}", "Variables:",
             "\t0\tfrequency\tfrequency grid=3"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, (name, _) in enumerate(listed, 1)]
    lines.append("Values:")
    for point, frequency in enumerate(FREQUENCY):
        lines.append(f" {point}\t{frequency:.15e}")
        lines += [f"\t{density[point]:.15e}" for _, density in listed]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")


def totals(path, listed):
    spectrum = dict(listed)["onoise_spectrum"]
    power = np.sum(0.5 * (spectrum[1:] ** 2 + spectrum[:-1] ** 2) * np.diff(FREQUENCY))
    # per-device noise2 entries are written wrong on purpose, as the kit's OSDI devices give them
    text = ["* written by tests/cases/noise_cases.py", f"inoise_total = {math.sqrt(power) / 0.99:.10e}", f"onoise_total = {math.sqrt(power):.10e}",
            f"onoise_total_{GMIN} = {1e-3:.10e}", f"onoise_total_{GMFB} = {2e-3:.10e}"]
    path.write_text("\n".join(text) + "\n")


LISTING = """\t* written by tests/cases/noise_cases.py

     1 : noise case
   100 : .model cmim_core c (tc1=3.6e-6 tc2=2e-9 tnom=27 cj=    1.500000000000000e-15     cjsw=40e-18)
   101 : .model xdut.xopen.xmin1.xr1:res_rppd r3_cmc rsh=    2.600000000000000e+02     ecrit=1000
   102 : vin in 0 dc 0 ac 1
   103 : r.xdut.xopen.xcore.xc1a.r1 xdut.xopen.xcore.vgp xdut.xopen.xcore.xc1a.1 r=55m
   104 : c.xdut.xopen.xcore.xc1a.c1 xdut.xopen.xcore.xc1a.1 voutp cmim_core l=    1.150000000000000e+01     w=    1.150000000000000e+01     scale=1
   105 : r.xdut.xopen.xcore.xc1b.r1 xdut.xopen.xcore.vgp xdut.xopen.xcore.xc1b.1 r=55m
   106 : c.xdut.xopen.xcore.xc1b.c1 xdut.xopen.xcore.xc1b.1 voutp cmim_core l=    1.150000000000000e+01     w=    1.150000000000000e+01     scale=1
   107 : r.xdut.xopen.xcore.xc2a.r1 xdut.xopen.xcore.vgn xdut.xopen.xcore.xc2a.1 r=55m
   108 : c.xdut.xopen.xcore.xc2a.c1 xdut.xopen.xcore.xc2a.1 voutn cmim_core l=    1.150000000000000e+01     w=    1.150000000000000e+01     scale=1
   109 : c.xdut.xopen.xcore.c1 xdut.xopen.xcore.vgp voutp 5f
   110 : n.xdut.xopen.xmin1.xr1.nr1 xdut.xopen.xmin1.sp 0 xdut.xopen.xmin1.sn xdut.xopen.xmin1.xr1.dt xdut.xopen.xmin1.xr1:res_rppd l=    1.400000000000000e-05     w=    1.006000000000000e-06
   111 : n.xdut.xopen.xmfb1.xm1.nsg13_lv_nmos xn mfbp xdut.xopen.xmfb1.sp 0 xdut.xopen.xmfb1.xm1:sg13g2_lv_nmos_psp w=    2.000000000000000e-05
   112 : n.xdut.xopen.xnew.xm1.nsg13_lv_nmos xn mfbp xdut.xopen.xnew.sp 0 xdut.xopen.xnew.xm1:sg13g2_lv_nmos_psp w=    1.000000000000000e-06
   113 : .end
"""


# Extracted-core cards: a feedback leg of two segments and one from the tap to vdd, a lead
# leg, Rz and a cmim on its node, a load common-mode resistor of two segments, dummies,
# a resistor between nets of no block, and a tie of a floating net
def core_listing():
    core = "xdut.xopen.xcore."
    models, cards = [], []

    def segment(number, first, second):
        models.append(f".model {core}x{number}:res_rppd r3_cmc rsh=    2.600000000000000e+02     ecrit=1000")
        cards.append(f"n.{core}x{number}.nr1 {first} 0 {second} {core}x{number}.dt {core}x{number}:res_rppd "
                     f"l=    1.000000000000000e-05     w=    1.006000000000000e-06")

    segment(10, "voutp", core + "net_1")
    segment(11, core + "net_1", core + "xshift_tapp")
    segment(12, core + "xshift_tapp", "vdd")
    segment(20, "voutp", "xdut.xopen.mffp")
    segment(30, core + "xamp_zp", core + "xamp_d1p")
    segment(40, core + "xamp_d1p", core + "net_2")
    segment(41, core + "net_2", "xdut.lcm")
    segment(50, "vdd", "vdd")
    segment(51, "0", "0")
    segment(60, core + "net_7", core + "net_8")
    cards += [
        f"c.{core}c5 {core}net_1 0 2f",
        f"n.{core}xshift_xm3.nsg13_lv_pmos {core}xshift_tapp 0 xdut.xopen.mfbp vdd {core}xshift_xm3:sg13g2_lv_pmos_psp "
        f"w=    8.000000000000000e-06",
        f"n.{core}xamp_xmoutnp.nsg13_lv_nmos voutp {core}xamp_d1p 0 0 {core}xamp_xmoutnp:sg13g2_lv_nmos_psp "
        f"w=    1.200000000000000e-04",
        f"n.{core}xamp_xmref.nsg13_lv_nmos {core}net_7 {core}net_8 0 0 {core}xamp_xmref:sg13g2_lv_nmos_psp "
        f"w=    4.000000000000000e-05",
        f"r.{core}x70.r1 {core}xamp_zp {core}x70.1 r=55m",
        f"c.{core}x70.c1 {core}x70.1 voutp cmim_core l=    1.390000000000000e+01     w=    1.390000000000000e+01     "
        f"scale=1",
        f"r.{core}rfloat0 {core}net_9 0 1e15",
    ]
    models.append(".model cmim_core c (tc1=3.6e-6 tc2=2e-9 tnom=27 cj=    1.500000000000000e-15     cjsw=40e-18)")
    lines = ["\t* written by tests/cases/noise_cases.py", "", "     1 : core case"]
    lines += [f"  {100 + index:4d} : {text}" for index, text in enumerate(models + cards)]
    lines.append("   200 : .end")
    return "\n".join(lines) + "\n"


def main():
    small = entries(LEVELS)
    raw(HERE / "noise_small_density.txt", small)
    totals(HERE / "noise_small_totals.txt", small)
    (HERE / "noise_small_listing.txt").write_text(LISTING)
    (HERE / "noise_core_listing.txt").write_text(core_listing())
    raw(HERE / "noise_swapped_density.txt", entries({GMIN: LEVELS[GMFB], GMFB: LEVELS[GMIN], STRAY: LEVELS[STRAY]}))
    # one device 40 % high at the lowest frequency, where it weighs nothing in the integral
    raw(HERE / "noise_unbalanced_density.txt", entries(LEVELS, bump=(GMIN, 0, 1.4)))
    # every device 2 % high in density, 4 % in power
    raw(HERE / "noise_scaled_density.txt", entries(LEVELS, device_scale=1.02))
    text = (HERE / "noise_small_density.txt").read_text().splitlines()
    text[text.index("Values:") + 3] = "\t3.2e-O7"
    (HERE / "noise_garbled_density.txt").write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
