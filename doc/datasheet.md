# Banhold datasheet

Banhold is the track-and-hold in front of a 10-bit, 40 MS/s pipelined ADC, on IHP SG13G2 sg13_lv devices. It is a differential, closed-loop, current-mode track-and-hold with phase-corrected feedback. Three source-degenerated transconductors sum their currents at two low-impedance nodes X: G_min senses the input, G_mfb the output, and G_mff the output through a CR lead network, so that G_meff (the sum of both feedback paths) lags less than G_mfb alone. Current-steering switches pass the error current to the virtual ground of a two-stage Miller op-amp in track and to a dump node in hold, and the hold capacitors C_H are the op-amp's feedback capacitors. In track the output follows -(G_min/G_meff) vin with a time constant of C_H/G_meff.

At power-up a SystemVerilog controller (th_cal) shorts the input and searches the upper six bits of a 7-bit trim DAC twice with a StrongARM comparator, the second time with the comparator's inputs swapped. It applies c1 + c2 + 1 half steps, the mean of the middles of the two searches' last steps, so the comparator's own offset cancels and an ideal DAC leaves at most half a step.

```
 vinp/vinn ─[th_shift, gate switches]─[G_min: 4 x th_gm]──┐
 ┌─[th_shift]─[G_mfb: 3 x th_gm]─────────────────────────┼─ X ─[th_steer]─ S ─ VG ─[th_amp]──┬─ voutp/voutn
 ├─[th_lead ]─[G_mff: 1 x th_gm]─────────────────────────┘          │  hold: dump   C_H VG to vout
 │                                            [th_dac] ──► X                                │
 └──────────────────────────────────────────────────────────────────────────────────────────┘
   [th_cmp] senses vout in hold, th_cal runs the trim search, [th_bias] feeds all
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vinp, vinn | input | 0.5 Vpp differential full scale, common mode VDD/2, driven through 50 ohm a side |
| voutp, voutn | output | gain -1, held in the low phase of clk, 0.5 pF load a side |
| clk | input | 40 MHz, track while high, 100 ps edges |
| ibias | input | 50 uA into a diode-connected NMOS |
| rst_n | input | calibration starts when it rises |
| cal_done | output | high once the trim code is applied |
| trim[6:0] | output | the applied code in half steps, for test |

## Operating conditions

| Condition | Range |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 105 C |
| sample rate | 40 MS/s |
| input | 0.5 Vpp differential, common mode VDD/2 |
| load | 0.5 pF a side |

The sign-off corners are typical (tt, 1.2 V, 27 C), slow_hot (ss, 1.08 V, 105 C, resistors and capacitors wcs), slow_cold (ss, 1.08 V, -40 C, wcs) and fast_cold (ff, 1.32 V, -40 C, bcs).

## Results

Every figure below comes from `signoff run signoff/banhold.toml` in `.ci/run` on a fresh clone of this tree on 2026-12-23. The core (th_amp, both C_H, th_steer, th_lead and the feedback th_shift) is drawn and extracted, and every whole-circuit row simulates that extracted core with its parasitic capacitance. The other blocks run from their schematics with estimated wire loads. "Extracted" marks a figure of the whole channel on transistors with the extracted core, "schematic" one of blocks alone, "model" one of the real-number model and "logic" one of th_cal in Icarus or through the flow.

| Row | Source | Limit | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|---|
| function, SNDR of the tone | extracted | at least 40 dB | 81.6 | 82.3 | 78.6 | 81.2 |
| THD at 4.6875 MHz, 0.5 Vpp | extracted | at most -50 dBc | -81.6 | -82.3 | -78.7 | -81.2 |
| THD stretch | extracted | at most -60 dBc, typical | -81.6 | | | |
| power at 40 MS/s | extracted | at most 12 mW, typical | 7.80 | | | |
| settling error at 12.5 ns, 0.5 V step | extracted | at most 0.5 mV | 0.176 | 0.144 | 0.067 | 0.039 |
| track loop phase margin | extracted | at least 55 deg | 73.3 | 72.7 | 74.6 | 73.1 |
| op-amp loop phase margin, hold | extracted | at least 55 deg | 66.6 | 72.1 | 67.1 | 60.5 |
| op-amp CMFB phase margin | extracted | at least 45 deg | 124.1 | 126.1 | 120.9 | 121.4 |
| S CMFB phase margin, lower of track and hold | extracted | at least 45 deg | 65.0 | 69.5 | 69.8 | 62.4 |
| start-up common-mode error, 2 us after a 1 us ramp | extracted | at most 20 mV | 5.5 | 6.1 | 5.8 | 5.0 |
| offset after calibration, worst of 4 samples | extracted with logic | at most 2 mV | 0.77 | 1.43 | 0.70 | 0.66 |
| offset before trim, worst of 4 samples | extracted with logic | printed | 14.6 | 14.0 | 12.5 | 14.6 |
| calibration time from reset release | extracted with logic | at most 2000 ns | 1425.5 | 1425.5 | 1425.5 | 1425.4 |
| model agreement, THD difference | model and extracted | at most 3 dB | 0.50 | 0.59 | 0.74 | 0.69 |
| noise in track, .noise plus 2kT/C_H | extracted | at most 200 uV, stretch, typical | 878 | | | |
| logic bench failures | logic | 0 | 0 | | | |
| unknown outputs after reset | logic | 0 | 0 | | | |
| worst setup slack, slow and fast Liberty, 5 % derate | logic | at least 0 ns | 0.63 | | | |
| worst hold slack, slow and fast Liberty, 5 % derate | logic | at least 0 ns | 0.12 | | | |
| detailed route violations | logic | 0 | 0 | | | |

The project's own rows, from the same run:

| Row | Source | Limit | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|---|
| op-amp load common-mode loop margin | extracted | at least 45 deg | 85.4 | 80.8 | 88.4 | 89.9 |
| first held sample after a 2 us clock stop | extracted | at most 0.5 mV | 0.004 | 0.005 | 0.001 | 0.005 |
| output common mode through a 2 us clock stop | extracted | at most 20 mV | 4.0 | 1.8 | 4.0 | 4.5 |
| least VDS - VDSAT of every saturated MOS | extracted | at least 0 mV | 68.6 | 27.0 | 36.8 | 93.1 |
| tone at the G_min gates during the search | extracted | at most 0.05 mV | 0.00006 | 0.00009 | 0.00010 | 0.00011 |
| trim range use, sigma of 30 samples | extracted | at most 1 | 0.58 | 0.56 | 0.67 | 0.59 |
| trim DAC DNL as the model takes it | schematic | at most 0.5 LSB | 0.21 | 0.27 | 0.23 | 0.17 |

The gain at the tone is -0.993 to -0.995. The track loop crosses at 101 MHz (slow_hot) to 164 MHz (fast_cold). The trim step is 1.26 mV (slow_cold) to 1.44 mV (slow_hot and fast_cold), from the model's fit.

## Linearity against frequency and amplitude

![THD and SFDR against frequency](thd_frequency.png)

![THD and SFDR against amplitude](thd_amplitude.png)

`make sweep` fits the model at each corner (bench model_params), runs it at 12 coherent tones from 0.31 to 19.7 MHz at 0.5 Vpp and at 8 amplitudes from 0.05 to 0.7 Vpp at 4.6875 MHz, and runs the transistors with the extracted core at three more points at typical and slow_cold (bench tone_points). The table is `doc/sweep.csv` and the plots are made from it by `scripts/plots.py`. The figures below come from the run of 2026-12-23.

| THD (dBc), 0.5 Vpp | Source | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| 0.3125 MHz | model | -83.6 | -87.4 | -84.8 | -82.7 |
| 4.6875 MHz | model | -82.1 | -82.9 | -79.4 | -81.9 |
| 12.1875 MHz | model | -78.2 | -76.6 | -72.7 | -79.2 |
| 12.1875 MHz | extracted | -76.4 | | -72.1 | |
| 19.6875 MHz | model | -75.4 | -73.4 | -69.3 | -76.8 |
| 19.6875 MHz | extracted | -73.4 | | -68.3 | |
| 4.6875 MHz at 0.7 Vpp | model | -76.1 | -77.0 | -73.5 | -75.9 |
| 4.6875 MHz at 0.7 Vpp | extracted | -75.6 | | -72.5 | |

HD3 sets the THD, and from 0.5 Vpp up SFDR lies within 0.1 dB of it. The quadrature part of HD3 grows with frequency, so THD rises by 6 dB (fast_cold) to 16 dB (slow_cold) from 0.3 MHz to Nyquist. Above 12 MHz the model reads 0.6 to 2.0 dB better than the transistors, and the agreement row holds it to the transistors at 4.6875 MHz only.

## Calibration

While rst_n is low the input is shorted at the G_min gates, the comparator is idle and the trim code is 64 (search code 32). After rst_n rises th_cal waits 8 cycles, then runs two 6-bit binary searches on trim[6:1] with trim[0], the half-unit cell, low. Each bit is applied at the start of a cycle, the loop settles for three cycles, and the comparator fires late in the next hold phase. The second search swaps the comparator's inputs and inverts its decision. The code c1 + c2 + 1 is applied in half steps, the short is released and cal_done rises. The comparator's clock then stops, so it draws no power and never kicks the outputs. Asserting rst_n at any time restarts the sequence.

| Step | Cycles | Outputs |
|---|---|---|
| reset held | | short_en 1, cmp_en 0, cmp_swap 0, cal_done 0, trim 64 |
| release synchroniser and settling | 8 | as in reset |
| first search, 6 decisions | 24 | trim steps through the trial codes, cmp_en high for each decision's hold phase |
| second search, comparator swapped | 24 | cmp_swap 1 |
| apply c1 + c2 + 1 | 1 | trim |
| release the short | 1 | short_en 0, cal_done 1 |

The sequence takes 58 cycles, 1425.5 ns from reset release in the offset bench (extracted core with th_cal in d_cosim) and 1443 ns in the logic bench (th_cal against the model, where rst_n rises 7 ns after a clock edge), against 2 us, both from the CI run above. In the logic bench the residual after trim stays within one trim step in every case.

th_cal goes through the kit's stock OpenROAD flow in the flow bench of the same CI run. It becomes 225 cells, 31 of them flops, on 3349 um2, 46 % of a 123 by 123 um die. At 40 MHz with a 5 % derate the worst setup slack is 0.63 ns at the slow corner (the cmp_en port, which gates the comparator's strobe window) and the worst hold slack is 0.12 ns at the fast corner, and the detailed router leaves no violation.

## Power

| Block | mW at typical |
|---|---|
| th_core (op-amp, sources at X for every transconductor tail, steering, feedback networks) | 7.20 |
| th_bias | 0.41 |
| input th_shift | 0.12 |
| bias input (50 uA at 1.2 V) | 0.06 |
| th_dac, th_cmp (comparator stopped), logic | under 0.01 |
| total | 7.80 |

Averages over 200 ns with the tone applied and the clock running, from `signoff sim signoff/banhold.toml power_split --corner typical` (extracted core). The transconductors take their current from the sources at X in th_core, so their power is counted there.

## Layout

![th_core layout](th_core_layout.png)

The core is drawn by `layout/th_core.tcl` in 254 x 260 um. The hold capacitors are a common-centroid array of four unit cap_cmim a side inside a ring of dummies, the rppd legs of the feedback divider and of th_lead are interdigitated with a dummy at each end, the op-amp's input pair and cascodes are common-centroid and its loads interdigitated. `signoff run signoff/th_core.toml` gives DRC clean, an LVS match and pm_amp of 60.5 to 72.2 degrees on the extracted core alone.

## Unmet and open

- The noise stretch row (200 uV) is missed at 878 uV. The PMOS sources at X carry 1.75 mA with little headroom, and the op-amp's output stage carries 55 % of the estimate. The figure is an estimate from .noise in track plus 2kT/C_H, because ngspice has no periodic noise analysis.
- The planted fault that moves both th_shift capacitors across the VDD leg is not caught. The tap compensation capacitors of th_core cover part of the tap, and pm_track falls only to 56.0 degrees at fast_cold against 55. It stays a listed miss.
- The design review aims at 3 minutes for each whole-circuit run on one thread. The last CI run kept every run under it (offset sample 169 s, extracted core), but the run before gave an offset sample 220 s, so the aim holds with little margin.
