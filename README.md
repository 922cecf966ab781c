# Banhold

Banhold is the track-and-hold at the front of a 10-bit, 40 MS/s pipelined ADC, on IHP SG13G2 sg13_lv devices, for 1.08 to 1.32 V and -40 to 105 C. It is a differential, closed-loop, current-mode track-and-hold. Three source-degenerated transconductors (G_min on the input, G_mfb on the output, G_mff on the output through a CR lead network) sum their currents at two low-impedance nodes X. PMOS cascodes carry the error current to S, where current-steering switches pass it to the virtual ground of a two-stage op-amp in track and to a shared dump node in hold. The hold capacitors are the op-amp's feedback capacitors. At power-up a SystemVerilog controller shorts the input, searches a 6-bit trim DAC twice with a StrongARM comparator (the second time with its inputs swapped) and applies the mean code.

```
 vinp/vinn ─[th_shift, gate switches]─[G_min: 4 x th_gm]──┐
 ┌─[th_shift]─[G_mfb: 3 x th_gm]─────────────────────────┼─ X ─[th_steer]─ S ─ VG ─[th_amp]──┬─ voutp/voutn
 ├─[th_lead ]─[G_mff: 2 x th_gm]─────────────────────────┘          │  hold: dump   C_H VG to vout
 │                                            [th_dac] ──► X                                │
 └──────────────────────────────────────────────────────────────────────────────────────────┘
   [th_cmp] senses vout in hold, th_cal (RTL in d_cosim) runs the trim search, [th_bias] feeds all
```

## Results

Every figure below is from the schematic (no block is drawn yet), simulated by `signoff run signoff/banhold.toml` at the locked corners, with four fixed-seed mismatch samples for the offset rows. The run that made them is named below the table.

| Row | Limit | typical | slow_hot | slow_cold | fast_cold | Status |
|---|---|---|---|---|---|---|
| function (tone SNDR) | at least 40 dB | 81.4 | 82.4 | 81.5 | 81.1 | met |
| THD at 4.6875 MHz | at most -50 dBc | -81.4 | -82.4 | -81.5 | -81.1 | met (stretch -60 met at typical) |
| power | at most 12 mW | 8.05 | | | | met |
| settling error at 12.5 ns | at most 0.5 mV | 0.013 | 0.207 | 0.117 | 0.004 | met on the schematic; the row asks for the extracted core |
| track loop margin | at least 55 deg | 74.9 | 75.7 | 77.0 | 74.1 | met |
| op-amp loop margin (hold) | at least 55 deg | 71.4 | 78.1 | 70.6 | 63.4 | met |
| op-amp CMFB margin | at least 45 deg | 64.8 | 63.5 | 61.4 | 62.5 | met |
| S CMFB margin, lower of track and hold | at least 45 deg | 60.6 | 66.6 | 66.5 | 58.6 | met |
| start-up common-mode error | at most 20 mV | 4.8 | 4.2 | 3.7 | 6.5 | met |
| offset after calibration, worst of 4 samples | at most 2 mV | 0.50 | 0.54 | 0.49 | 1.23 | met |
| offset before trim, worst of 4 samples | printed | 19.1 | 15.8 | 18.9 | 21.0 | printed |
| calibration time | at most 2000 ns | 1425.5 | 1425.5 | 1425.5 | 1425.4 | met |
| tone at the G_min gates during the search (project row) | at most 0.05 mV | 0.00006 | 0.00006 | 0.00007 | 0.00012 | met |
| model agreement | at most 3 dB | | | | | model not built yet |
| noise, .noise in track plus 2kT/C_H | at most 200 uV (stretch) | 873 | | | | missed, stretch |
| logic bench, reset test, flow | 0 failures, no negative slack | | | | | not built yet |

Other figures from the same run:

- The gain at the tone is -0.994 at every corner.
- The track loop crosses at 128 MHz (typical), 94 MHz (slow_hot), 114 MHz (slow_cold) and 163 MHz (fast_cold).
- The op-amp's own loop in hold (beta x GBW) crosses at 650 to 1190 MHz.
- The settling tail time constant is 1.0 ns at typical and 1.5 ns at slow_hot.
- The steering gates overlap by at least 253 ps, so both are never off together.
- The G_min and G_mff pairs keep at least 241 and 150 mV of VDS above VDSAT at the tone peak.
- The op-amp output stage carries about half of the noise estimate.

These figures come from one `signoff run signoff/banhold.toml` of this tree on 2026-12-22 (SIGNOFF OPEN, with every unmet item in `signoff/pending`). Offset rows use four fixed-seed mismatch samples at each corner.

## Use

Two commands cover the set-up. The first runs the main job, the tone testbench at the typical corner. The second runs the project's own tests.

```
make tone
make test
```

`make sim BENCH=settling CORNER=slow_hot` runs one testbench at one corner, and `make signoff` runs the whole sign-off, which `.ci/run` also does.

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`). Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints. It also needs ngspice 45 with d_cosim and its Icarus bridge, Icarus Verilog, Python 3 with NumPy, and the IHP SG13G2 PDK under `$PDK_ROOT`. ngspice lower-cases the path of the controller image, so the project must sit in a lower-case path (`.ci/run` copies itself into one otherwise).

## Layout of the project

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block, `th_top` and `th_open` (the channel with its loop-break pairs brought out), and the digital boundary `th_cal_io.inc` |
| `rtl/th_cal.sv` | calibration controller |
| `benches/` | signoff testbenches (tone, settling, stability, startup, offset, noise) and their measurement scripts |
| `benches/blocks/` | block decks run with `scripts/ngrun.py` |
| `signoff/` | configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement scripts and the controller, with their inputs in `tests/cases/` |
| `doc/` | design notes and the design review table |

## Run times

Wall times of each testbench in the same `signoff run`, with eight runs in parallel on 8 cores. A whole-circuit run must stay under 3 minutes on one thread.

| Testbench | typical | longest run (corner) |
|---|---|---|
| tone (3.6 us) | 162 s | 164 s (fast_cold) |
| settling (190 ns) | 28 s | 28 s (typical) |
| stability (13 AC runs) | 12 s | 38 s (slow_cold) |
| startup (3 us) | 118 s | 124 s (fast_cold) |
| offset with d_cosim (1.95 us), per sample | 177 s | 177 s (typical) |
| noise (typical only) | 6 s | 6 s (typical) |

The whole `signoff run` took 8 min 38 s. The whole of `.ci/run` in a fresh clone with an empty HOME took 8 min 30 s and 9 min 32 s in two runs, package installs and tests included.
