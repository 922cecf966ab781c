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

Every figure below is from the schematic (no block is drawn yet), simulated by `signoff run signoff/banhold.toml` at the locked corners, with four fixed-seed mismatch samples for the offset rows. The run that made them is named in each column.

RESULTS_TABLE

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

RUN_TIMES
