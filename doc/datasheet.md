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

Every figure below comes from `signoff run signoff/banhold.toml` in `.ci/run` on a fresh clone of the circuit's tree on 2026-12-23, and a fresh-clone run of this tree on 2026-12-24 gave them again to the last digit. The core (th_amp, both C_H, th_steer, th_lead and the feedback th_shift) is drawn and extracted, and every whole-circuit row simulates that extracted core with its parasitic capacitance. The other blocks run from their schematics with estimated wire loads. "Extracted" marks a figure of the whole channel on transistors with the extracted core, "schematic" one of blocks alone, "model" one of the real-number model and "logic" one of th_cal in Icarus or through the flow.

| Row | Source | Limit | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|---|
| function, SNDR of the tone | extracted | at least 40 dB | 78.2 | 76.3 | 76.8 | 79.8 |
| THD at 4.6875 MHz, 0.5 Vpp | extracted | at most -50 dBc | -78.2 | -76.3 | -76.8 | -79.8 |
| THD stretch | extracted | at most -60 dBc, typical | -78.2 | | | |
| power at 40 MS/s | extracted | at most 12 mW, typical | 7.89 | | | |
| settling error at 12.5 ns, 0.5 V step | extracted | at most 0.5 mV | 0.003 | 0.004 | 0.004 | 0.0003 |
| track loop phase margin | extracted | at least 55 deg | 65.8 | 65.1 | 66.0 | 65.3 |
| op-amp loop phase margin, hold | extracted | at least 55 deg | 64.3 | 70.4 | 64.6 | 57.7 |
| op-amp CMFB phase margin | extracted | at least 45 deg | 125.0 | 127.3 | 122.3 | 122.2 |
| S CMFB phase margin, lower of track and hold | extracted | at least 45 deg | 67.6 | 71.0 | 72.9 | 65.4 |
| start-up common-mode error, 2 us after a 1 us ramp | extracted | at most 20 mV | 5.0 | 5.5 | 5.2 | 4.6 |
| offset after calibration, calibrated and measured at the corner, worst of 4 samples | extracted with logic | at most 2 mV | 0.34 | 0.54 | 0.52 | 0.78 |
| offset before trim, worst of 4 samples | extracted with logic | printed | 6.9 | 6.1 | 5.9 | 7.4 |
| calibration time from reset release | extracted with logic | at most 2000 ns | 1425.5 | 1425.5 | 1425.5 | 1425.4 |
| model agreement, THD difference | model and extracted | at most 3 dB | 0.70 | 1.07 | 0.83 | 0.59 |
| noise in track, .noise plus 2kT/C_H | extracted | at most 200 uV, stretch, typical | 658 | 684 | 559 | 633 |
| logic bench failures | logic | 0 | 0 | | | |
| unknown outputs after reset | logic | 0 | 0 | | | |
| worst setup slack, slow and fast Liberty, 5 % derate | logic | at least 0 ns | 0.63 | | | |
| worst hold slack, slow and fast Liberty, 5 % derate | logic | at least 0 ns | 0.12 | | | |
| detailed route violations | logic | 0 | 0 | | | |

The noise row is specified at typical; the other three corners come from the project's own stretch row at every corner.

The project's own rows, from the same run:

| Row | Source | Limit | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|---|
| THD floor at 4.6875 MHz | extracted | at most -70 dBc | -78.2 | -76.3 | -76.8 | -79.8 |
| calibration residual over 48 offsets, comparator noise from a fixed seed | model | at most 2 mV | 1.11 | 1.50 | 0.99 | 1.09 |
| op-amp load common-mode loop margin | extracted | at least 45 deg | 85.6 | 81.3 | 87.9 | 90.5 |
| first held sample after a 2 us clock stop | extracted | at most 0.5 mV | 0.002 | 0.0001 | 0.00003 | 0.002 |
| output common mode through a 2 us clock stop | extracted | at most 20 mV | 2.2 | 3.4 | 5.0 | 3.0 |
| least VDS - VDSAT of every saturated MOS | extracted | at least 0 mV | 67.7 | 17.3 | 36.5 | 91.7 |
| tone at the G_min gates during the search | extracted | at most 0.05 mV | 0.00006 | 0.00008 | 0.00011 | 0.00005 |
| trim range use, sigma of 30 samples | extracted | at most 1 | 0.55 | 0.55 | 0.65 | 0.55 |
| trim DAC DNL as the model takes it | schematic | at most 0.5 LSB | 0.23 | 0.32 | 0.25 | 0.19 |

The gain at the tone is -0.995 to -0.997. The track loop crosses at 101 MHz (slow_hot) to 168 MHz (fast_cold). The trim step is 1.22 mV (slow_cold) to 1.40 mV (slow_hot), from the model's fit, and c1 + c2 + 1 applies it in half steps.

## Noise

The noise figure is an estimate from .noise in track plus 2kT/C_H, because ngspice has no periodic noise analysis. It is 658 uV at typical (559 to 684 uV over the corners), which gives a 0.5 Vpp tone an SNR of 48.6 dB at typical and 47.8 to 50.0 dB over the corners, about 8 bits. With THD at -76 to -80 dBc the noise sets the channel's SINAD, 11 dB short of the 60 dB that a 10-bit converter wants. The specification's stretch row of 200 uV is missed; the design notes show why it is out of reach within the 12 mW power row.

| Group, share of the track noise power at typical (extracted) | Share | rms (uV) |
|---|---|---|
| PMOS sources at X with their degeneration | 22.2 % | 307 |
| op-amp input pair | 12.9 % | 234 |
| input divider (th_shift legs and gate switches) | 10.7 % | 214 |
| op-amp first-stage loads and cascodes | 10.1 % | 207 |
| G_min units | 7.7 % | 181 |
| main sinks at S | 7.4 % | 178 |
| G_mfb units | 5.8 % | 158 |
| rppd of the core (feedback divider, lead) | 5.2 % | 149 |
| op-amp CMFB, output stage and nulling resistors | 9.1 % | 198 |
| S common-mode sinks, G_mff unit, feedback switches, cascodes, DAC and the rest | 8.9 % | 195 |

The shares come from the noise1 densities of the same run, integrated over frequency, and they add up to the output density within 1 % at every frequency.

## Linearity against frequency and amplitude

![THD and SFDR against frequency](thd_frequency.png)

![THD and SFDR against amplitude](thd_amplitude.png)

`make sweep` fits the model at each corner (bench model_params), runs it at 12 coherent tones from 0.31 to 19.7 MHz at 0.5 Vpp and at 8 amplitudes from 0.05 to 0.7 Vpp at 4.6875 MHz, and runs the transistors with the extracted core at three more points at typical and slow_cold (bench tone_points). The table is `doc/sweep.csv` and the plots are made from it by `scripts/plots.py`. The figures below come from the run of this tree on 2026-12-23.

| THD (dBc), 0.5 Vpp | Source | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| 0.3125 MHz | model | -100.9 | -100.4 | -100.5 | -100.8 |
| 4.6875 MHz | model | -78.9 | -77.4 | -77.6 | -80.4 |
| 12.1875 MHz | model | -70.9 | -69.6 | -69.7 | -72.2 |
| 12.1875 MHz | extracted | -69.9 | | -68.7 | |
| 19.6875 MHz | model | -67.2 | -66.1 | -66.1 | -68.4 |
| 19.6875 MHz | extracted | -66.0 | | -64.9 | |
| 4.6875 MHz at 0.7 Vpp | model | -72.8 | -71.3 | -71.5 | -74.2 |
| 4.6875 MHz at 0.7 Vpp | extracted | -72.2 | | -70.6 | |

HD3 sets the THD. G_min and the feedback paths cancel their cubic terms at DC, so at 0.3 MHz the model reads -100 dBc, and what is left grows with frequency: the quadrature part of the paths' delays rises by about 20 dB a decade, to -66 to -68 dBc at Nyquist. Above 12 MHz the model reads 0.8 to 1.2 dB better than the transistors, and the agreement row holds it to the transistors at 4.6875 MHz only. The first cut, with G_mff's static residue, read -82 to -84 dBc at 0.3 MHz and -69 to -77 dBc at Nyquist, so the redesign trades distortion near Nyquist for noise.

## Calibration

While rst_n is low the input is shorted at the G_min gates, the comparator is idle and the trim code is 64 (search code 32). After rst_n rises th_cal waits 8 cycles, then runs two 6-bit binary searches on trim[6:1] with trim[0], the half-unit cell, low. Each bit is applied at the start of a cycle, the loop settles for three cycles, and the comparator fires late in the next hold phase. The second search swaps the comparator's inputs and inverts its decision. The code c1 + c2 + 1 is applied in half steps, the short is released and cal_done rises. The comparator's clock then stops, so it draws no power and never kicks the outputs. Asserting rst_n at any time restarts the sequence. The trim code is found at the supply and temperature of the calibration, and the offset figures hold there. A code held while the supply and temperature move across their ranges can leave more than 2 mV, so rst_n must be asserted again after either has moved.

| Step | Cycles | Outputs |
|---|---|---|
| reset held | | short_en 1, cmp_en 0, cmp_swap 0, cal_done 0, trim 64 |
| release synchroniser and settling | 8 | as in reset |
| first search, 6 decisions | 24 | trim steps through the trial codes, cmp_en high for each decision's hold phase |
| second search, comparator swapped | 24 | cmp_swap 1 |
| apply c1 + c2 + 1 | 1 | trim |
| release the short | 1 | short_en 0, cal_done 1 |

The sequence takes 58 cycles, 1425.5 ns from reset release in the offset bench (extracted core with th_cal in d_cosim) and 1443 ns in the logic bench (th_cal against the model, where rst_n rises 7 ns after a clock edge), against 2 us, both from the CI run above. In the logic bench every residual after trim stays within a quarter of the two searches' last steps of their mean plus the DAC's bow at the applied code, and the calibration bench's worst residual over 48 offsets, with the comparator's noise drawn at each strobe, is 0.99 to 1.50 mV over the corners (model).

th_cal goes through the kit's stock OpenROAD flow in the flow bench of the same CI run. It becomes 220 cells, 32 of them flops, on 3378 um2 (44 % of the core area). At 40 MHz with a 5 % derate the worst setup slack is 0.63 ns at the slow corner (the cmp_en port, which gates the comparator's strobe window) and the worst hold slack is 0.12 ns at the fast corner, and the detailed router leaves no violation.

## Power

| Block | mW at typical |
|---|---|
| th_core (op-amp, sources at X for every transconductor tail, steering, feedback networks) | 7.17 |
| th_bias | 0.42 |
| input th_shift | 0.24 |
| bias input (50 uA at 1.2 V) | 0.06 |
| th_dac, th_cmp (comparator stopped), logic | under 0.01 |
| total | 7.89 |

Averages over 200 ns with the tone applied and the clock running, from `signoff sim signoff/banhold.toml power_split --corner typical` (extracted core). The transconductors take their current from the sources at X in th_core, so their power is counted there.

## Layout

![th_core layout](th_core_layout.png)

The core is drawn by `layout/th_core.tcl` in 260 x 265 um. The twenty source units at X, each over its own degeneration resistor, and the halves of the main sinks at S are common-centroid across both sides of the axis of the hold capacitors. The hold capacitors are a common-centroid array of four unit cap_cmim a side inside a ring of dummies, the rppd legs of the feedback divider and of th_lead are interdigitated with a dummy at each end, and the op-amp's input pair and cascodes are common-centroid and its loads interdigitated. `signoff run signoff/th_core.toml` gives DRC clean, an LVS match and pm_amp of 57.8 to 70.5 degrees on the extracted core alone. The blocks that are not drawn carry wire estimates from a floorplan on every net between them and the core (design notes, wire loads outside the core).

## Unmet and open

- The noise stretch rows (200 uV) are missed at 658 uV at typical and 559 to 684 uV over the corners, down from 879 uV before the redesign. The figure is an estimate from .noise in track plus 2kT/C_H, because ngspice has no periodic noise analysis. 2kT/C_H alone is 84 uV, and the sources at X, the op-amp's input pair and the input divider each exceed what is left, so the row is out of reach within the power row (design notes).
- The design review's aim of 3 minutes for each whole-circuit run on one thread is missed, and the last fresh-clone CI run also missed CI's 30-minute aim and 12,000 core-second budget; its times are in the README (Run times).
- The calibration residual row draws the comparator's noise alone. With the channel's own held-output noise added to each decision, seeds 1 to 7 of the same bench gave 1.07 to 1.73 mV over the corners (model), inside 2 mV but not a row.
- The least margins at the crossings of the ranges are pm_amp at ff, 1.32 V, -40 C with wcs passives (55.0 degrees against 55) and the headroom row at ss, 1.08 V, 105 C with bcs passives (2.3 mV, `doc/crossings.md`).
