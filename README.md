# Banhold

Banhold is the track-and-hold at the front of a 10-bit, 40 MS/s pipelined ADC, on IHP SG13G2 sg13_lv devices, for 1.08 to 1.32 V and -40 to 105 C. It is a differential, closed-loop, current-mode track-and-hold. Three source-degenerated transconductors (G_min on the input, G_mfb on the output, G_mff on the output through a CR lead network) sum their currents at two low-impedance nodes X. PMOS cascodes carry the error current to S, where current-steering switches pass it to the virtual ground of a two-stage op-amp in track and to a shared dump node in hold. The hold capacitors are the op-amp's feedback capacitors. At power-up a SystemVerilog controller shorts the input, searches the upper six bits of a 7-bit trim DAC twice with a StrongARM comparator (the second time with its inputs swapped) and applies c1 + c2 + 1 half steps, so an ideal DAC leaves at most half a step.

```
 vinp/vinn ─[th_shift, gate switches]─[G_min: 4 x th_gm]──┐
 ┌─[th_shift]─[G_mfb: 3 x th_gm]─────────────────────────┼─ X ─[th_steer]─ S ─ VG ─[th_amp]──┬─ voutp/voutn
 ├─[th_lead ]─[G_mff: 1 x th_gm]─────────────────────────┘          │  hold: dump   C_H VG to vout
 │                                            [th_dac] ──► X                                │
 └──────────────────────────────────────────────────────────────────────────────────────────┘
   [th_cmp] senses vout in hold, th_cal (RTL in d_cosim) runs the trim search, [th_bias] feeds all
```

## Results

The core (th_amp, both C_H, th_steer, th_lead and the feedback th_shift) is drawn in Magic and extracted, and every whole-circuit row below simulates that extracted core, with parasitic capacitance, at every corner. The other blocks (th_gm, the input th_shift, th_bias, th_dac, th_cmp and the controller's kit cells) are not drawn and run from their schematics. Offset rows use four fixed-seed mismatch samples at each corner and the trim range row thirty.

| Row | Limit | typical | slow_hot | slow_cold | fast_cold | Status |
|---|---|---|---|---|---|---|
| function (tone SNDR) | at least 40 dB | 81.6 | 82.3 | 78.6 | 81.2 | met |
| THD at 4.6875 MHz | at most -50 dBc | -81.6 | -82.3 | -78.7 | -81.2 | met (stretch -60 met at typical) |
| power | at most 12 mW | 7.80 | | | | met |
| settling error at 12.5 ns | at most 0.5 mV | 0.176 | 0.144 | 0.067 | 0.039 | met |
| track loop margin | at least 55 deg | 73.3 | 72.7 | 74.6 | 73.1 | met |
| op-amp loop margin (hold) | at least 55 deg | 66.6 | 72.1 | 67.1 | 60.5 | met |
| op-amp CMFB margin | at least 45 deg | 124.1 | 126.1 | 120.9 | 121.4 | met |
| S CMFB margin, lower of track and hold | at least 45 deg | 65.0 | 69.5 | 69.8 | 62.4 | met |
| start-up common-mode error | at most 20 mV | 5.5 | 6.1 | 5.8 | 5.0 | met |
| offset after calibration, worst of 4 samples | at most 2 mV | 0.77 | 1.43 | 0.70 | 0.66 | met |
| offset before trim, worst of 4 samples | printed | 14.6 | 14.0 | 12.5 | 14.6 | printed |
| calibration time | at most 2000 ns | 1425.5 | 1425.5 | 1425.5 | 1425.4 | met |
| model agreement, THD of the model against the transistors | at most 3 dB | 0.50 | 0.59 | 0.74 | 0.69 | met |
| noise, .noise in track plus 2kT/C_H | at most 200 uV (stretch) | 878 | | | | missed, stretch |
| logic bench failures, unknown outputs after reset | 0 | 0, 0 | | | | met |
| setup and hold slack of th_cal, slow and fast Liberty, 5 % derate | at least 0 ns | 0.63, 0.12 | | | | met |
| detailed route violations of th_cal | 0 | 0 | | | | met |

The project's own rows, from the same run:

| Row | Limit | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| op-amp load common-mode loop margin, lower of track and hold | at least 45 deg | 85.4 | 80.8 | 88.4 | 89.9 |
| clock stopped 2 us, first held sample against a running clock | at most 0.5 mV | 0.004 | 0.005 | 0.001 | 0.005 |
| clock stopped 2 us, output common-mode error | at most 20 mV | 4.0 | 1.8 | 4.0 | 4.5 |
| least VDS - VDSAT of every saturated MOS, 0 and +-0.25 V | at least 0 mV | 68.6 | 27.0 | 36.8 | 93.1 |
| tone at the G_min gates during the search, worst of 4 samples | at most 0.05 mV | 0.00006 | 0.00009 | 0.00010 | 0.00011 |
| trim range use, sigma of 30 samples | at most 1 | 0.58 | 0.56 | 0.67 | 0.59 |
| trim DAC DNL as the model takes it (schematic) | at most 0.5 LSB | 0.21 | 0.27 | 0.23 | 0.17 |

Other figures from the same run:

- The gain at the tone is -0.993 to -0.995.
- The track loop crosses at 130 MHz (typical), 101 MHz (slow_hot), 116 MHz (slow_cold) and 164 MHz (fast_cold).
- The op-amp's own loop in hold (beta x GBW) crosses at 566 to 996 MHz.
- The settling tail time constant is 2.6 ns at typical and 1.4 ns at slow_hot.
- The steering gates overlap by at least 315 ps, so both are never off together.
- The G_min and G_mff pairs keep at least 210 and 119 mV of VDS above VDSAT at the tone peak.
- The op-amp output stage carries 55 % of the noise estimate.

These figures come from `.ci/run` on a fresh clone of this tree on 2026-12-23 (SIGNOFF OPEN, with every unmet item in `signoff/pending`), and one `signoff run signoff/banhold.toml` in the working tree gave the same values.

## The drawn core

![th_core layout](doc/th_core_layout.png)

`layout/th_core.tcl` draws th_core with the kit's device generators in 254 x 260 um (66145 um2). The hold capacitors are a common-centroid array of four unit cap_cmim a side inside a ring of dummies, the rppd legs of the feedback divider and of th_lead are interdigitated with a dummy at each end, the op-amp's input pair and cascodes are common-centroid and its loads interdigitated, and the two steering sides are mirrored about the axis of the hold capacitors. `make layout` writes `build/layout/th_core.gds`, and `make extract` folds Magic's netlist of it into one device for each schematic device (`scripts/merge_fingers.py`), which both configurations simulate. `signoff run signoff/th_core.toml` checks DRC, LVS and the extracted netlist, and runs the op-amp's loop in hold on th_core alone with its real loads. It gave SIGNOFF PASS, with pm_amp of 66.6 (typical), 72.2 (slow_hot), 67.1 (slow_cold) and 60.5 degrees (fast_cold) against 55. The picture is made from the built GDS by `scripts/layout_png.py` (`make layout-png`).

## Model, logic and datasheet

`model/th_model.sv` is a real-number model of the channel: each path's gain, its third- and fifth-order terms and its nonlinear input capacitance, the lead network in G_mff, the G_meff pole with C_H, offset, the 64 currents of the trim DAC and the comparator. The model bench fits it at each corner from block simulations (`benches/model_paths.sp`, `benches/model_dac.sp`), runs its tone and the transistors' tone, and holds the two THD figures within 3 dB. HD3 is what both must get right: the G_min and G_mfb units cancel their cubic terms, G_mff's quarter-swing gates leave a static residue, and a nonlinear capacitance of the input path adds a quadrature part that grows toward Nyquist and at slow corners (`doc/design_notes.md`). `make sweep` records THD and SFDR of the model to Nyquist and over amplitude at every corner, beside a few transistor points, in `doc/sweep.csv` and two plots.

The logic bench runs th_cal against the model in Icarus over offsets across and beyond the trim range, a stuck comparator and resets in the middle of the sequence, and a reset test that counts unknown outputs. The flow bench takes th_cal through the kit's stock OpenROAD flow (`flow/run_flow.py`) and times the routed design at the slow and fast Liberty corners with a 5 % derate.

`doc/datasheet.md` is the datasheet: pins, conditions, every row at every corner, THD and SFDR against frequency and amplitude, the calibration sequence, power by block and the layout.

Five planted faults are `[[fault]]` entries, each a patch in `tests/faults/` applied to a copy. A leg of the feedback divider left off its tap in the layout is caught by lvs in `signoff/th_core.toml`. A slipped decimal point in the degeneration resistor of th_gm is caught by pm_track (33.5 to 37.3 degrees). Bit 4 of the trim DAC drawn at the width of bit 3 moves the model's DAC table and is caught by the DNL row. The rounding of the mean code dropped from th_cal is caught by the logic bench. Both th_shift capacitors moved across the VDD leg, in the schematic and the layout alike, take pm_track only to 56.0 degrees at fast_cold, because the tap compensation capacitors still cover part of the tap, so that fault stays in as a listed miss in `signoff/pending`.

## Use

Two commands cover the set-up. The first runs the main job, the tone testbench at the typical corner. The second runs the project's own tests.

```
make tone
make test
```

`make tone` first draws and extracts the core (`make layout`, `make extract`), because every whole-circuit testbench simulates it extracted. `make sim BENCH=settling CORNER=slow_hot` runs one testbench at one corner, and `make signoff` runs the whole sign-off of both configurations (`signoff/banhold.toml` for the channel and `signoff/th_core.toml` for the drawn core), which `.ci/run` also does. `make crossings` runs each block's shortest testbench at the crossings of the supply, temperature and process ranges, outside CI (see `doc/crossings.md`), and `make sweep` the model's THD and SFDR sweep with its plots.

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`). Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints. It also needs ngspice 45 with d_cosim and its Icarus bridge, Icarus Verilog, Magic, KLayout, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy (and matplotlib for `make sweep`), and the IHP SG13G2 PDK under `$PDK_ROOT`. ngspice lower-cases the path of the controller image, so the project must sit in a lower-case path (`.ci/run` copies itself into one otherwise).

## Layout of the project

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block, `th_top` and `th_open` (the channel with its loop-break pairs brought out), and the digital boundary `th_cal_io.inc` |
| `rtl/th_cal.sv` | calibration controller |
| `model/` | the real-number model of the channel and its tone testbench |
| `flow/` | th_cal's configuration of the stock OpenROAD flow and the script that runs and times it |
| `benches/` | signoff testbenches (tone, settling, stability, startup, offset, noise, clock stop, headroom, trim range, model, logic, and the core's own stability deck) and their measurement scripts |
| `benches/blocks/` | block decks, benches of the configuration that no row uses (`make char CORNER=slow_hot` runs them at one corner) |
| `layout/` | `th_core.tcl`, the Magic script that draws the core, and `extract.toml`, which `make extract` uses for Magic's own netlist |
| `scripts/` | the finger folding of the extracted netlist, the layout picture, the crossings runner, the model sweep and its plots, and the junction calculator |
| `signoff/` | both configurations, the locked limits and the pending list |
| `tests/` | tests of the measurement scripts and the controller, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, design notes, the design review table and the model sweep |

## Run times

Wall times of each testbench in the last `.ci/run` on a fresh clone with an empty HOME, eight runs in parallel on 8 cores, on the extracted core. The design review (R13) aims at 3 minutes for each whole-circuit run on one thread.

| Testbench | typical | longest run (corner) |
|---|---|---|
| tone (3.6 us) | 156 s | 164 s (fast_cold) |
| settling (190 ns) | 30 s | 31 s (fast_cold) |
| stability (17 AC runs) | 13 s | 44 s (slow_cold) |
| startup (3 us) | 115 s | 125 s (fast_cold) |
| offset with d_cosim (1.95 us), per sample | 156 s | 169 s (fast_cold) |
| clock stop (2.26 us) | 40 s | 43 s (fast_cold) |
| headroom (3 operating points) | 3 s | 10 s (slow_cold) |
| trim range, per sample | 11 s | 15 s (slow_cold) |
| noise (typical only) | 8 s | 8 s (typical) |
| model (block decks, model tone, transistors' tone) | 170 s | 182 s (slow_cold) |
| model_params (block decks alone) | 11 s | 17 s (slow_cold) |
| logic (Icarus, no corners) | 133 s | |
| flow (OpenROAD, no corners) | 64 s | |

In this run every whole-circuit run stayed under 3 minutes (the model bench's own tone took 153 to 163 s). The fresh-clone run before it, of nearly the same tree, gave an offset sample 220 s and the model bench 241 s, so these times move by a quarter with the load and the aim holds with little margin. `signoff run signoff/banhold.toml` took 958 s, with its faults, and `signoff run signoff/th_core.toml` 16 s. The whole of `.ci/run` took 1000 s (16 min 40 s), builds and tests included.

A later fresh-clone run of the final tree took 1037 s in all, and its longest whole-circuit runs were the model bench's tone at fast_cold (180 s) and an offset sample at fast_cold (173 s), so the aim holds with no margin left.
