# Crossings of the ranges

The locked corners pair slow transistors with the low supply and fast transistors with the high one. Where the supply, temperature and process ranges cross the other way, each block's shortest testbench is run once more, outside CI, before the corners count as closed. These are the four crossings:

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold_1v32 | ss | 1.32 V | -40 C | wcs |
| fast_hot_1v08 | ff | 1.08 V | 105 C | bcs |
| slow_hot_bcs | ss | 1.08 V | 105 C | bcs |
| fast_cold_wcs | ff | 1.32 V | -40 C | wcs |

`benches/crossings.toml` includes `signoff/banhold.toml`, with its locked limits, and adds the four corners, so every testbench and row is the one that sign-off runs. It sits outside `signoff/`, so CI never runs it. Banhold has no HBT, and hbt follows the MOS process there.

## Running

```
make crossings
```

This runs `scripts/crossings.py`. It runs every testbench of its list at every crossing through `signoff sim`, two runs at a time, each in its own folder `build/crossings/BENCH/CORNER`, and prints the table below, which it also writes to `build/crossings/table.md`. It exits non-zero when a run fails, a figure is missing or a limit is missed. `python3 scripts/crossings.py --bench settling` runs one testbench, and `--table` tabulates the runs already in `build/crossings`. The whole set took 8 minutes with `--jobs 4` on this tree.

The list (`BENCHES` at the top of the script) holds each block's shortest testbench and the figures read from it. A new testbench is one entry there:

- th_gm, th_shift, th_bias, th_dac and th_amp: gm_unit, shift_ac, bias_op, dac_sweep and amp_loop.
- th_cmp: cmp_kick, the shortest, and cmp_decide, because only cmp_decide shows a decision (a wrong or missing one reads 99 ns of delay).
- th_cal: cal_cosim, the controller in d_cosim with the kit's cells at its boundary.
- th_core and the whole channel: settling, stability, headroom, and the tone near Nyquist (19.0625 MHz, `benches/tone_nyquist.sp`) with the pairs' headroom at its peak.

The Limit column names the row that a figure is read against, or "own" for a bound of the block alone. A figure of a row is read against that row. The op-amp's margins in its fixture are read against pm_amp and pm_cmfb_amp, and the calibration time against cal_time. DAC monotonicity, the controller's failure count, the time with both steering gates off and the pairs' headroom near Nyquist have bounds of their own.

## Results

The core (th_core) is the extracted layout, as in sign-off, and the other blocks are their schematics, without mismatch. The table is from one run of `scripts/crossings.py --jobs 4` (the runs of `make crossings`, four at a time) on this tree on 2026-12-23, which reported 0 failed runs, missing figures or missed limits.

| Bench | Block | Figure | slow_cold_1v32 | fast_hot_1v08 | slow_hot_bcs | fast_cold_wcs | Limit |
|---|---|---|---|---|---|---|---|
| gm_unit | th_gm | gm_ms | 0.5732 | 0.5685 | 0.5622 | 0.5775 |  |
| gm_unit | th_gm | a3_per_v2 | -0.2566 | -0.3692 | -0.3869 | -0.2372 |  |
| gm_unit | th_gm | vdsat_pair | 0.1167 | 0.176 | 0.1692 | 0.123 |  |
| shift_ac | th_shift | gain_lf | 0.5 | 0.5 | 0.5 | 0.5 |  |
| shift_ac | th_shift | tap_phase_120mhz_deg | 4.332 | 0.8699 | 0.5631 | 4.372 |  |
| bias_op | th_bias | vcm | 0.66 | 0.54 | 0.54 | 0.66 |  |
| bias_op | th_bias | vscm | 0.3539 | 0.2927 | 0.2788 | 0.374 |  |
| bias_op | th_bias | iamp_ua | 55.34 | 54.77 | 51.94 | 58.8 |  |
| bias_op | th_bias | idac_ua | 19.93 | 19.69 | 18.79 | 20.95 |  |
| dac_sweep | th_dac | lsb_ua | 1.134 | 1.133 | 1.119 | 1.151 |  |
| dac_sweep | th_dac | dnl_max_lsb | 0.1842 | 0.2461 | 0.2841 | 0.1681 |  |
| dac_sweep | th_dac | monotonic | 1 | 1 | 1 | 1 | own: at least 1 |
| cmp_kick | th_cmp | on_ua | 42 | 53.98 | 39.37 | 55.75 |  |
| cmp_kick | th_cmp | preamp_gain | 3.663 | 3.075 | 2.993 | 3.792 |  |
| cmp_kick | th_cmp | kick_diff_mv | 0.03928 | 0.03421 | 0.02682 | 0.04412 |  |
| cmp_decide | th_cmp | delay_ns | 0.5126 | 0.6998 | 1.076 | 0.3604 |  |
| amp_loop | th_amp | pm_amp_deg | 76.37 | 74.15 | 74.67 | 73.69 | pm_amp: at least 55 |
| amp_loop | th_amp | ugf_mhz | 615.4 | 402.8 | 371.4 | 668.9 |  |
| amp_loop | th_amp | pm_cmfb_deg | 118.3 | 112.8 | 112.4 | 118.7 | pm_cmfb_amp: at least 45 |
| amp_loop | th_amp | dc_gain_db | 48.37 | 43.04 | 43.15 | 47.97 |  |
| amp_loop | th_amp | cm_error_mv | -1.646 | -7.005 | -4.794 | -3.111 |  |
| cal_cosim | th_cal | cal_time_ns | 1428 | 1428 | 1428 | 1428 | cal_time: at most 2000 |
| cal_cosim | th_cal | strobe_delay_ns | 2.467 | 3.151 | 4.368 | 1.879 |  |
| cal_cosim | th_cal | cal_cosim_failures | 0 | 0 | 0 | 0 | own: at most 0 |
| tone_nyquist | channel | thd_dbc | -67.96 | -62.81 | -64.17 | -68.19 |  |
| tone_nyquist | channel | gmin_headroom_mv | 294 | 25.87 | 171.8 | 136.1 | own: at least 0 |
| tone_nyquist | channel | gmff_headroom_mv | 295.3 | 27.86 | 172.5 | 138 | own: at least 0 |
| settling | th_core | error_mv | 0.01684 | 0.01536 | 0.008811 | 0.01921 | settling: at most 0.5 |
| settling | th_core | tail_tau_ns | 1.373 | 0.9067 | 3.56 | 1.431 |  |
| settling | th_core | both_off_ps | 0 | 0 | 0 | 0 | own: at most 0 |
| stability | channel | pm_track_deg | 71.54 | 59.67 | 56.46 | 72.95 | pm_track: at least 55 |
| stability | channel | pm_amp_deg | 58.77 | 63.81 | 64.86 | 55 | pm_amp: at least 55 |
| stability | channel | pm_cmfb_amp_deg | 123.2 | 122.4 | 121.1 | 124.6 | pm_cmfb_amp: at least 45 |
| stability | channel | pm_cmfb_load_deg | 96.65 | 79.95 | 77.74 | 100.1 | pm_cmfb_load: at least 45 |
| stability | channel | pm_cmfb_steer_deg | 66.54 | 70.72 | 75.55 | 65.49 | pm_cmfb_steer: at least 45 |
| headroom | channel | headroom_mv | 105.7 | 12.82 | 2.318 | 70.33 | headroom: at least 0 |

Every block works at every crossing and every row is met. The least margins are pm_amp at fast_cold_wcs (55.0 degrees against 55, the op-amp's loop in hold with the larger C_H), the headroom row at slow_hot_bcs (2.3 mV, a cascode of the trim DAC at X) and at fast_hot_1v08 (12.8 mV), the pairs near Nyquist at fast_hot_1v08 (25.9 and 27.9 mV at the tone's peak) and pm_track at slow_hot_bcs (56.5 degrees). The tone near Nyquist gives -62.8 to -68.2 dBc of THD at the crossings. Before the redesign the G_mff pairs at fast_hot_1v08 left saturation near Nyquist (about -5 mV, review case D4), and the first cut of the redesign had -3.6 mV on both pairs there and -4.0 mV in the DC row. An earlier run of the first cut's table found the headroom row missed at three crossings: the cascode copy under the reference of the X sources (-56 mV at fast_hot_1v08, -34 mV at fast_cold_wcs), the G_mff pairs (-20 mV) and the op-amp's cascodes (-17 mV) at fast_hot_1v08, and the S-loop sinks (-12 mV) at slow_hot_bcs. The fixes are in the design notes, under the review cases and crossings.
