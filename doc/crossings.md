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

This runs `scripts/crossings.py`. It runs every testbench of its list at every crossing through `signoff sim`, two runs at a time, each in its own folder `build/crossings/BENCH/CORNER`, and prints the table below, which it also writes to `build/crossings/table.md`. It exits non-zero when a run fails, a figure is missing or a limit is missed. `python3 scripts/crossings.py --bench settling` runs one testbench, and `--table` tabulates the runs already in `build/crossings`. The whole set takes about 8 minutes on two cores.

The list (`BENCHES` at the top of the script) holds each block's shortest testbench and the figures read from it. A new testbench is one entry there:

- th_gm, th_shift, th_bias, th_dac and th_amp: gm_unit, shift_ac, bias_op, dac_sweep and amp_loop.
- th_cmp: cmp_kick, the shortest, and cmp_decide, because only cmp_decide shows a decision (a wrong or missing one reads 99 ns of delay).
- th_cal: cal_cosim, the controller in d_cosim with the kit's cells at its boundary.
- th_core and the whole channel: settling, stability and headroom.

The Limit column names the row that a figure is read against, or "own" for a bound of the block alone. A figure of a row is read against that row. The op-amp's margins in its fixture are read against pm_amp and pm_cmfb_amp, and the calibration time against cal_time. DAC monotonicity, the controller's failure count and the time with both steering gates off have bounds of their own.

## Results

The core (th_core) is the extracted layout, as in sign-off, and the other blocks are their schematics, without mismatch. The table is from one `make crossings` of this tree on 2026-12-23, which reported 0 failed runs, missing figures or missed limits.

| Bench | Block | Figure | slow_cold_1v32 | fast_hot_1v08 | slow_hot_bcs | fast_cold_wcs | Limit |
|---|---|---|---|---|---|---|---|
| gm_unit | th_gm | gm_ms | 0.3864 | 0.3964 | 0.3949 | 0.3873 |  |
| gm_unit | th_gm | a3_per_v2 | -0.07651 | -0.1289 | -0.1279 | -0.07016 |  |
| gm_unit | th_gm | vdsat_pair | 0.1167 | 0.176 | 0.1692 | 0.123 |  |
| shift_ac | th_shift | gain_lf | 0.5 | 0.5 | 0.5 | 0.5 |  |
| shift_ac | th_shift | tap_phase_120mhz_deg | 1.663 | -2.323 | -2.893 | 1.818 |  |
| bias_op | th_bias | vcm | 0.66 | 0.54 | 0.54 | 0.66 |  |
| bias_op | th_bias | vscm | 0.3539 | 0.2927 | 0.2788 | 0.374 |  |
| bias_op | th_bias | iamp_ua | 55.34 | 54.77 | 51.94 | 58.8 |  |
| bias_op | th_bias | idac_ua | 13.96 | 13.87 | 13.19 | 14.75 |  |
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
| cal_cosim | th_cal | strobe_delay_ns | 2.467 | 3.151 | 4.368 | 1.877 |  |
| cal_cosim | th_cal | cal_cosim_failures | 0 | 0 | 0 | 0 | own: at most 0 |
| settling | th_core | error_mv | 0.02447 | 0.05632 | 0.05308 | 0.05443 | settling: at most 0.5 |
| settling | th_core | tail_tau_ns | 0.5833 | 1.38 | 1.325 | 1.082 |  |
| settling | th_core | both_off_ps | 0 | 0 | 0 | 0 | own: at most 0 |
| stability | channel | pm_track_deg | 79.09 | 66.72 | 64.68 | 80.35 | pm_track: at least 55 |
| stability | channel | pm_amp_deg | 61.79 | 65.29 | 65.93 | 58.06 | pm_amp: at least 55 |
| stability | channel | pm_cmfb_amp_deg | 122.7 | 120.5 | 118.6 | 124.3 | pm_cmfb_amp: at least 45 |
| stability | channel | pm_cmfb_load_deg | 98.88 | 78.86 | 76.89 | 102.1 | pm_cmfb_load: at least 45 |
| stability | channel | pm_cmfb_steer_deg | 63.77 | 68.71 | 72.72 | 63.07 | pm_cmfb_steer: at least 45 |
| headroom | channel | headroom_mv | 105.7 | 9.723 | 12.57 | 67.58 | headroom: at least 0 |

Every block works at every crossing and every row is met. The least margins are the headroom row at fast_hot_1v08 (9.7 mV, the op-amp's first-stage cascodes at +-0.25 V) and at slow_hot_bcs (12.6 mV, the CMFB sinks of the S loop), pm_amp at fast_cold_wcs (58.1 degrees against 55) and pm_track at slow_hot_bcs (64.7 degrees). An earlier run of this table found the headroom row missed at three crossings. The cascode copy under the reference of the X sources had -56 mV at fast_hot_1v08 and -34 mV at fast_cold_wcs, the G_mff pairs -20 mV and the op-amp's cascodes -17 mV at fast_hot_1v08, and the S-loop sinks -12 mV at slow_hot_bcs. The fixes are in the design notes, under the review cases and crossings.
