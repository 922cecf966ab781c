# Banhold

Banhold is the track-and-hold at the front of a 10-bit, 40 MS/s pipelined ADC, on IHP SG13G2 sg13_lv devices, for 1.08 to 1.32 V and -40 to 105 C. It is a differential, closed-loop, current-mode track-and-hold. Three source-degenerated transconductors (G_min on the input, G_mfb on the output, G_mff on the output through a CR lead network) sum their currents at two low-impedance nodes X. The PMOS sources at X are degenerated, and G_mff is one unit behind an equal-leg lead, so its cubic term cancels G_min's against G_mfb's. PMOS cascodes carry the error current to S, where current-steering switches pass it to the virtual ground of a two-stage op-amp in track and to a shared dump node in hold. The hold capacitors are the op-amp's feedback capacitors. At power-up a SystemVerilog controller shorts the input, searches the upper six bits of a 7-bit trim DAC twice with a StrongARM comparator (the second time with its inputs swapped) and applies c1 + c2 + 1 half steps, so an ideal DAC leaves at most half a step.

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
| function (tone SNDR) | at least 40 dB | 78.2 | 76.3 | 76.8 | 79.8 | met |
| THD at 4.6875 MHz | at most -50 dBc | -78.2 | -76.3 | -76.8 | -79.8 | met (stretch -60 met at typical) |
| power | at most 12 mW | 7.89 | | | | met |
| settling error at 12.5 ns | at most 0.5 mV | 0.003 | 0.004 | 0.004 | 0.0003 | met |
| track loop margin | at least 55 deg | 65.8 | 65.1 | 66.0 | 65.3 | met |
| op-amp loop margin (hold) | at least 55 deg | 64.3 | 70.4 | 64.6 | 57.7 | met |
| op-amp CMFB margin | at least 45 deg | 125.0 | 127.3 | 122.3 | 122.2 | met |
| S CMFB margin, lower of track and hold | at least 45 deg | 67.6 | 71.0 | 72.9 | 65.4 | met |
| start-up common-mode error | at most 20 mV | 5.0 | 5.5 | 5.2 | 4.6 | met |
| offset after calibration, calibrated and measured at the corner, worst of 4 samples | at most 2 mV | 0.34 | 0.54 | 0.52 | 0.78 | met |
| offset before trim, worst of 4 samples | printed | 6.9 | 6.1 | 5.9 | 7.4 | printed |
| calibration time | at most 2000 ns | 1425.5 | 1425.5 | 1425.5 | 1425.4 | met |
| model agreement, THD of the model against the transistors | at most 3 dB | 0.70 | 1.07 | 0.83 | 0.59 | met |
| noise, .noise in track plus 2kT/C_H | at most 200 uV (stretch, typical) | 658 | 684 | 559 | 633 | missed, stretch |
| logic bench failures, unknown outputs after reset | 0 | 0, 0 | | | | met |
| setup and hold slack of th_cal, slow and fast Liberty, 5 % derate | at least 0 ns | 0.63, 0.12 | | | | met |
| detailed route violations of th_cal | 0 | 0 | | | | met |

The project's own rows, from the same run:

| Row | Limit | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| THD floor at 4.6875 MHz | at most -70 dBc | -78.2 | -76.3 | -76.8 | -79.8 |
| calibration residual over 48 offsets, model with comparator noise | at most 2 mV | 1.11 | 1.50 | 0.99 | 1.09 |
| op-amp load common-mode loop margin, lower of track and hold | at least 45 deg | 85.6 | 81.3 | 87.9 | 90.5 |
| clock stopped 2 us, first held sample against a running clock | at most 0.5 mV | 0.002 | 0.0001 | 0.00003 | 0.002 |
| clock stopped 2 us, output common-mode error | at most 20 mV | 2.2 | 3.4 | 5.0 | 3.0 |
| least VDS - VDSAT of every saturated MOS, 0 and +-0.25 V | at least 0 mV | 67.7 | 17.3 | 36.5 | 91.7 |
| tone at the G_min gates during the search, worst of 4 samples | at most 0.05 mV | 0.00006 | 0.00008 | 0.00011 | 0.00005 |
| trim range use, sigma of 30 samples | at most 1 | 0.55 | 0.55 | 0.65 | 0.55 |
| trim DAC DNL as the model takes it (schematic) | at most 0.5 LSB | 0.23 | 0.32 | 0.25 | 0.19 |

Other figures from the same run:

- The noise estimate gives a 0.5 Vpp tone an SNR of 48.6 dB at typical (47.8 to 50.0 dB over the corners), against 46.1 dB for the first cut (879 uV). The budget, from the noise1 densities of the extracted channel at typical: sources at X with their degeneration 22 % of the track noise power, op-amp input pair 13 %, input divider 11 %, op-amp loads 10 %, G_min units 8 %, main sinks at S 7 %, G_mfb units 6 %, rppd of the core 5 %, op-amp output stage 3 % (`doc/design_notes.md`, Noise in track).
- The gain at the tone is -0.995 to -0.997.
- The track loop crosses at 132 MHz (typical), 101 MHz (slow_hot), 117 MHz (slow_cold) and 168 MHz (fast_cold).
- The op-amp's own loop in hold (beta x GBW) crosses at 598 to 1056 MHz.
- The settling tail time constant is 0.77 ns at typical and 1.05 ns at slow_hot.
- The steering gates overlap by at least 315 ps, so both are never off together.
- The G_min and G_mff pairs keep at least 155 and 156 mV of VDS above VDSAT at the tone peak.
- The model's static HD3 is -92 to -97 dBc: what is left is the quadrature part of the paths' delays.

These figures come from `.ci/run` on a fresh clone of the circuit's tree on 2026-12-23, and a fresh-clone run of this tree on 2026-12-24 gave them again to the last digit; both ended SIGNOFF PASS for both configurations, with the missed noise stretch rows, the missed run-time aims and the rows of the leaves not drawn yet printed in `signoff/pending`.

## The drawn core

![th_core layout](doc/th_core_layout.png)

`layout/th_core.tcl` draws th_core with the kit's device generators in 260 x 265 um (68771 um2). The twenty source units at X, each over its own degeneration resistor, and the halves of the main sinks at S are common-centroid across both sides of the axis of the hold capacitors (BAABBAABBA and ABBAABBAAB with the reference between them, and ABBA). The hold capacitors are a common-centroid array of four unit cap_cmim a side inside a ring of dummies, the rppd legs of the feedback divider and of th_lead are interdigitated with a dummy at each end, and the op-amp's input pair and cascodes are common-centroid and its loads interdigitated. `make layout` writes `build/layout/th_core.gds`, and `make extract` folds Magic's netlist of it into one device for each schematic device (`scripts/merge_fingers.py`), which both configurations simulate. `signoff run signoff/th_core.toml` checks DRC, LVS and the extracted netlist, and runs the op-amp's loop in hold on th_core alone with its real loads. It gave SIGNOFF PASS, with pm_amp of 64.4 (typical), 70.5 (slow_hot), 64.6 (slow_cold) and 57.8 degrees (fast_cold) against 55. The picture is made from the built GDS by `scripts/layout_png.py` (`make layout-png`).

## Model, logic and datasheet

`model/th_model.sv` is a real-number model of the channel: each path's gain, its third- and fifth-order terms and its nonlinear input capacitance, the lead network in G_mff, the G_meff pole with C_H, offset, the 128 currents of the trim DAC in half steps and a comparator with seeded noise. The model bench fits it at each corner from block simulations (`benches/model_paths.sp`, `benches/model_dac.sp`), runs its tone and the transistors' tone, and holds the two THD figures within 3 dB. HD3 is what both must get right: G_min and the two feedback paths cancel their cubic terms at DC, and the paths' delays leave a quadrature part that grows toward Nyquist (`doc/design_notes.md`). The calibration bench runs th_cal against the model fitted at the corner over 48 offsets across the trim range, with the comparator's noise from its own .noise drawn at each strobe. `make sweep` records THD and SFDR of the model to Nyquist and over amplitude at every corner, beside a few transistor points, in `doc/sweep.csv` and two plots.

The logic bench runs th_cal against the model in Icarus over offsets across and beyond the trim range, a stuck comparator and resets in the middle of the sequence, and a reset test that counts unknown outputs. The flow bench takes th_cal through the kit's stock OpenROAD flow (`flow/run_flow.py`) and times the routed design at the slow and fast Liberty corners with a 5 % derate.

`doc/datasheet.md` is the datasheet: pins, conditions, every row at every corner, THD and SFDR against frequency and amplitude, the calibration sequence, power by block and the layout.

Five planted faults are `[[fault]]` entries, each a patch in `tests/faults/` applied to a copy, and the fresh-clone CI run caught all five. A leg of the feedback divider left off its tap in the layout is caught by lvs in `signoff/th_core.toml`. A slipped decimal point in the degeneration resistor of th_gm is caught by pm_track (36.5 to 41.5 degrees). Bit 4 of the search code drawn 4 um wide over its 16 fingers moves the model's DAC table and is caught by the DNL row (7.1 to 8.6 LSB). The half step dropped from th_cal's applied code (c1 + c2 in place of c1 + c2 + 1) is caught by the logic bench (50 failures). Both 236 fF capacitors of th_shift moved across the VDD leg, in the schematic and the layout alike (and so in the undrawn input copy too), take pm_track to 50.6 to 51.5 degrees.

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
| `benches/` | signoff testbenches (tone and the tone near Nyquist, settling, stability, startup, offset, noise, clock stop, headroom, trim range, model, calibration residual, logic, and the core's own stability deck) and their measurement scripts |
| `benches/blocks/` | block decks, benches of the configuration that no row uses (`make char CORNER=slow_hot` runs them at one corner) |
| `layout/` | `th_core.tcl`, the Magic script that draws the core, and `extract.toml`, which `make extract` uses for Magic's own netlist |
| `scripts/` | the finger folding of the extracted netlist, the layout picture, the crossings runner, the model sweep and its plots, and the junction calculator |
| `signoff/` | both configurations, the locked limits and the pending list |
| `tests/` | tests of the measurement scripts and the controller, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, design notes, the design review table and the model sweep |

## Run times

Wall times of each testbench in the last `.ci/run` on a fresh clone with an empty HOME, eight runs in parallel on 8 cores, on the extracted core, read from the file times of each run's folder. The design review (R13) aims at 3 minutes for each whole-circuit run on one thread.

| Testbench | typical | longest run (corner) |
|---|---|---|
| tone (3.6 us) | 405 s | 432 s (slow_cold, fast_cold) |
| settling (190 ns) | 78 s | 81 s (fast_cold) |
| stability (17 AC runs) | 77 s | 156 s (fast_cold) |
| startup (3 us) | 315 s | 325 s (fast_cold) |
| offset with d_cosim (1.95 us), per sample | 486 to 501 s | 501 s (typical) |
| clock stop (2.26 us) | 114 s | 115 s (fast_cold) |
| headroom (3 operating points) | 19 s | 19 s (typical) |
| trim range, per sample | 23 to 48 s | 48 s (typical) |
| noise, every corner | 8 s | 8 s (typical, slow_cold) |
| model (block decks, model tone, transistors' tone) | 418 s | 468 s (slow_cold) |
| model_params (block decks alone) | 58 s | 76 s (slow_cold) |
| cal_residual (block decks, comparator .noise, 48 calibrations in Icarus) | 168 s | 205 s (slow_cold) |
| logic (Icarus, no corners) | 337 s | |
| flow (OpenROAD, no corners) | 125 s | |

In this run `signoff run signoff/banhold.toml` took 2604 s, with its faults, and `signoff run signoff/th_core.toml` 32 s. The whole of `.ci/run` took 2745 s (45 min 45 s) and 19,557 core-seconds of CPU (user plus system), over both the 30-minute aim and the 12,000 core-second budget, and it gave the same figures as the earlier runs to the last digit. Every bench took 1.3 to 2.4 times as long as in the earlier fresh-clone runs of the same circuit (1474 to 1629 s in all), Icarus and OpenROAD included, and the tone bench at typical took 419 s alone on the otherwise idle machine against 405 s among the eight, so the runs did not slow each other; this points to slower cores than in the earlier runs, which were not timed on this machine. Both misses, and the R13 aim, stay open in `signoff/pending`; at this speed on 2 cores CI would take about 163 minutes and be stopped at 120.
