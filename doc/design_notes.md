# Banhold design notes

## Device data

Before sizing we measured the sg13_lv gate-source voltage at fixed current densities with `benches/blocks/vgs.sp` (VDS of 0.3 V, body at source, W/L of 10). The table is schematic data from `scripts/ngrun.py` at each corner.

| Corner | NMOS 5 uA/sq, L = 0.13 / 0.25 / 0.5 / 1 um | NMOS 20 uA/sq | PMOS 1 uA/sq | PMOS 5 uA/sq |
|---|---|---|---|---|
| typical | 0.70 / 0.54 / 0.45 / 0.39 | 0.96 / 0.76 / 0.64 / 0.58 | 0.57 / 0.54 / 0.51 / 0.50 | 0.79 / 0.77 / 0.73 / 0.72 |
| slow_cold | 0.78 / 0.61 / 0.52 / 0.45 | 1.03 / 0.81 / 0.68 / 0.60 | 0.67 / 0.61 / 0.58 / 0.56 | 0.88 / 0.81 / 0.77 / 0.75 |
| slow_hot | 0.73 / 0.57 / 0.48 / 0.42 | 1.04 / 0.85 / 0.74 / 0.67 | 0.60 / 0.55 / 0.53 / 0.52 | 0.85 / 0.82 / 0.79 / 0.77 |
| fast_cold | 0.67 / 0.50 / 0.42 / 0.36 | 0.90 / 0.69 / 0.58 / 0.51 | 0.53 / 0.51 / 0.48 / 0.47 | 0.73 / 0.71 / 0.67 / 0.65 |

The plan assumed 0.45 V (NMOS) and 0.6 V (PMOS) at slow_cold for L of 0.5 um. That holds near 3 uA/sq for the NMOS and 1.5 uA/sq for the PMOS, which are the densities we use for the pairs and the sources. PMOS is about four times weaker per square than NMOS, so every PMOS that carries the X current is wide.

The kit's mismatch file gives A_VT of 3.9 mV um (NMOS) and 2.2 mV um (PMOS) for one device.

## Operating point

| Node | 1.08 V | 1.32 V | Set by |
|---|---|---|---|
| vin, vout | 0.54 V | 0.66 V | driver, op-amp CMFB to vcm |
| G_min and G_mfb gates | 0.81 V | 0.99 V | th_shift, 0.75 VDD |
| G_mff gates | 0.95 V | 1.16 V | th_lead, 0.875 VDD |
| X | VDD - 0.3 V | VDD - 0.3 V | cascode replica in th_steer |
| S, VG, dump | 0.30 V | 0.30 V | S CMFB to vscm (54 uA into 5.4 kohm) |

X sits 0.3 V below VDD, not 0.2 V as planned (see the first failure below). The feedforward pair keeps 0.25 V of VDS at fast_cold with the tap at 1.16 V, and the input pair 0.4 V at slow_cold.

## Blocks

| Block | Current at typical | Main sizes |
|---|---|---|
| th_gm (9 units) | 2 x 125 uA each | pair 20/0.25 um, tails 40/2 um, 3.7 kohm between the sources |
| th_steer | sources 2 x 1.73 mA, cascodes 2 x 0.41 mA | sources 900/0.75 um, cascodes 40/0.13 um, fixed sinks 100/1 um, switches 8/0.13 um |
| th_shift (2) | 4 x 50 uA | 5.9 kohm legs, series and short switches |
| th_lead | 2 x 53 uA | 8.4 and 2.8 kohm legs, 123 fF lead capacitor |
| th_bias | 0.3 mA | 50 uA lines, VDD/2, 0.30 V, DAC current VDD/4 across 15 kohm |

The unit transconductor gives 0.39 mS at typical, 0.34 mS at slow_hot and 0.45 mS at fast_cold (`benches/blocks/gm_unit.sp`). Its third-order coefficient is about -0.1 /V2, so a unit alone at the G_min swing (0.125 V peak differential at its gates) makes HD3 near -70 dBc.

## Failures and fixes

- **Feedback divider pole.** With pairs of 40/0.5 um the three G_mfb units put about 0.2 pF on the 3 kohm tap of th_shift. The tap lagged by 22 degrees at 100 MHz, and the track loop (with an ideal integrator in place of th_amp) had 60 degrees at 106 MHz. We cut the pair to 20/0.25 um at the same W/L. The tap now lags 9 degrees at 100 MHz, and the offset cost is about 3.8 mV sigma over nine units.
- **Lead too weak.** With an 86 fF lead capacitor, the two G_mff gates (about 40 fF) formed a capacitive divider with it, and th_lead gave only 10 degrees of lead at 100 MHz. We raised the capacitor to 123 fF, three times the gate load, with an 8.4 kohm leg for a zero at 154 MHz.
- **Sources at X out of saturation.** At 0.2 V of VDS the PMOS sources at X had a VDSAT of 0.197 V and an output conductance of 1.05 mS against 4.3 mS of cascode gm, so a fifth of the error current was lost in them. The loop crossed at 106 MHz instead of about 150 MHz. We moved X to VDD - 0.3 V, where the conductance is 0.42 mS and the crossover 126 MHz with the ideal integrator. The headroom of the G_mff pair still holds at fast_cold.
- **S reference high.** The PMOS mirrors of th_bias deliver 54 uA for 50 uA, so vscm came out at 0.33 V and the op-amp's PMOS tail had 0.14 V left at slow_cold. The resistor is now 5.4 kohm (0.29 V typical, 0.30 V slow_cold).
- **Series switches set the distortion.** The input short first put a CMOS switch in series with each divider input, so the pins could be opened during calibration. The switch carried the 50 uA divider current through a resistance that moves with the signal and, worse, with the common mode. With an ideal integrator the loop gave -60.7 dBc of HD3 at typical. Copying the switch into the feedback and lead paths and tripling its width brought it to -79 dBc, but only while the input and output common modes agreed. A 10 mV difference (the real op-amp's output sits at 0.59 V) gave -62.8 dBc, and a sweep of th_shift alone showed HD3 of -47 to -66 dBc over VDD/2 +-50 mV. We moved the switches to the gate side of the dividers, where no DC current flows. The divider is now linear to the precision of the simulator, and the loop with the first op-amp gives -81.4 dBc at typical. The cost is that the input divider's mismatch is no longer inside the calibration (see R10 in the review table). Its tap-to-tap spread is 0.35 mV sigma (12 seeds, `scripts/ngrun.py --seed`), about 0.7 mV sigma at the output.
- **S common mode pulled low.** The fixed sinks at S took 0.43 mA, more than the 0.41 mA that the cascodes carry once the tails run above 125 uA, so the S CMFB ran out of range and S sat at 0.24 V against 0.29 V. The fixed sinks now take 0.26 mA and the CMFB sinks span 0 to 0.3 mA (150 uA nominal), which covers the spread of the X sources against the tails.
- **Hold at time zero.** With the clock starting low, the operating point was solved in hold, where VG has no DC path. ngspice put VG at 0.76 V and the outputs at the rail, and the loop took 300 ns to recover. Every transient bench now starts in track (the clock source starts high and falls at 12.5 ns, so the phases are unchanged).
