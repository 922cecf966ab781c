# Banhold design notes

## Device data

Before sizing we measured the sg13_lv gate-source voltage at fixed current densities with `benches/blocks/vgs.sp` (VDS of 0.3 V, body at source, W/L of 10). The table is schematic data from `signoff sim signoff/banhold.toml vgs` at each corner.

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
| G_min, G_mfb and G_mff gates | 0.81 V | 0.99 V | th_shift and th_lead, 0.75 VDD |
| X | VDD - 0.34 V (slow_hot), VDD - 0.29 V (slow_cold) | VDD - 0.39 V (fast_cold) | XR1 and the cascode gate in th_steer |
| sources of the units at X | VDD - 67 mV | VDD - 67 mV | degeneration rppd, 0.44 kohm at 154 uA |
| S, VG, dump | 0.30 V | 0.30 V | S CMFB to vscm (54 uA into 5.4 kohm), 4 mV below it |

X sat 0.25 to 0.3 V below VDD in the first cut. The redesign put 67 mV of degeneration under each source at X and moved X down to keep the sources saturated, which the equal-leg lead allows, because the G_mff gates now sit at 0.75 VDD like the others. X is 0.365 V below VDD at typical (schematic operating points, `signoff sim` of a DC deck at each corner). The limits are the sources at X and the DAC's cascodes at ss, 105 C, the cascode-gate sink of th_bias (ibcg near 0.19 V there) and the pairs at ff, 1.08 V, 105 C near Nyquist.

## Blocks

| Block | Current at typical | Main sizes |
|---|---|---|
| th_gm (8 units) | 2 x 125 uA each | pair 20/0.25 um, tails 40/2 um, 2.1 kohm between the sources |
| th_steer | sources 2 x 1.54 mA, cascodes 2 x 0.44 mA | sources ten units of 84/0.75 um a side, each over a 4/6.5 um rppd, cascodes 4 x 40/0.13 um a side, main sinks 2 x 120/4 um a side, CMFB sinks 22/1 um, switches 8/0.13 um |
| th_shift (2) | 2 x 0.1 mA each | 2.95 kohm legs of 11.3/128 um in four segments, 236 and 85 fF across the input legs, gate-side switches 16/0.13 um |
| th_lead | 2 x 54 uA | four 5.6 kohm legs, 184 fF lead capacitor |
| th_amp | 2.2 mA | see below |
| th_bias | 0.35 mA | 50 uA lines, VDD/2, 0.32 V, DAC current 20 uA (a third VDD/4 across 15 kohm, two thirds from the bias line) |

The unit transconductor gives 0.57 mS at typical, 0.50 mS at slow_hot, 0.57 mS at slow_cold and 0.66 mS at fast_cold, with a third-order coefficient of -0.27 to -0.35 /V2 (`signoff sim signoff/banhold.toml gm_unit --corner C`, schematic). The first cut's unit gave 0.39 mS and -0.10 /V2 with 3.7 kohm. A unit alone at the G_min swing (0.125 V peak differential at its gates) makes HD3 near -58 dBc now, and the loop leaves -94 dBc of it, because G_min and the feedback paths cancel their cubic terms (see Noise in track).

## Failures and fixes

Unless a testbench or corner is named, the figures in this list are schematic figures at typical from runs of the whole channel, which are now made with `signoff sim`. The runs with an ideal integrator in place of th_amp were exploration decks that are not kept.

- **Feedback divider pole.** With pairs of 40/0.5 um the three G_mfb units put about 0.2 pF on the 3 kohm tap of th_shift. The tap lagged by 22 degrees at 100 MHz, and the track loop (with an ideal integrator in place of th_amp) had 60 degrees at 106 MHz. We cut the pair to 20/0.25 um at the same W/L. The tap now lags 9 degrees at 100 MHz, and the offset cost is about 3.8 mV sigma over nine units.
- **Lead too weak.** With an 86 fF lead capacitor, the two G_mff gates (about 40 fF) formed a capacitive divider with it, and th_lead gave only 10 degrees of lead at 100 MHz. We raised the capacitor to 123 fF, three times the gate load, with an 8.4 kohm leg for a zero at 154 MHz.
- **Sources at X out of saturation.** At 0.2 V of VDS the PMOS sources at X had a VDSAT of 0.197 V and an output conductance of 1.05 mS against 4.3 mS of cascode gm, so a fifth of the error current was lost in them. The loop crossed at 106 MHz instead of about 150 MHz. We moved X to VDD - 0.3 V, where the conductance is 0.42 mS and the crossover 126 MHz with the ideal integrator. The headroom of the G_mff pair still holds at fast_cold.
- **S reference high.** The PMOS mirrors of th_bias deliver 54 uA for 50 uA, so vscm came out at 0.33 V and the op-amp's PMOS tail had 0.14 V left at slow_cold. The resistor is now 5.4 kohm (0.29 V typical, 0.30 V slow_cold).
- **Series switches set the distortion.** The input short first put a CMOS switch in series with each divider input, so the pins could be opened during calibration. The switch carried the 50 uA divider current through a resistance that moves with the signal and, worse, with the common mode. With an ideal integrator the loop gave -60.7 dBc of HD3 at typical. Copying the switch into the feedback and lead paths and tripling its width brought it to -79 dBc, but only while the input and output common modes agreed. A 10 mV difference (the real op-amp's output sits at 0.59 V) gave -62.8 dBc, and a sweep of th_shift alone showed HD3 of -47 to -66 dBc over VDD/2 +-50 mV. We moved the switches to the gate side of the dividers, where no DC current flows. The divider is now linear to the precision of the simulator, and the loop with the first op-amp gives -81.4 dBc at typical. The cost is that the input divider's mismatch is no longer inside the calibration (see R10 in the review table). Its tap-to-tap spread is 0.35 mV sigma (12 seeds), about 0.7 mV sigma at the output.
- **S common mode pulled low.** The fixed sinks at S took 0.43 mA, more than the 0.41 mA that the cascodes carry once the tails run above 125 uA, so the S CMFB ran out of range and S sat at 0.24 V against 0.29 V. The fixed sinks now take 0.26 mA and the CMFB sinks span 0 to 0.3 mA (150 uA nominal), which covers the spread of the X sources against the tails.
- **Hold at time zero.** With the clock starting low, the operating point was solved in hold, where VG has no DC path. ngspice put VG at 0.76 V and the outputs at the rail, and the loop took 300 ns to recover. Every transient bench now starts in track (the clock source starts high and falls at 12.5 ns, so the phases are unchanged).
- **S loop left a DC error.** Even with the range fixed, the S CMFB is a proportional loop, and S sat 10 mV above vscm at typical and 23 mV at slow_hot, against 20 mV for the start-up row. A higher proportional gain would have pushed the crossover past 1 GHz. The main sinks' gate line is now an integrator, fed by the difference of the two diode currents of the S pairs through like mirrors, so the pairs end balanced. S now sits 4 mV below vscm at every corner, and the loop keeps 58 to 65 degrees. The loop break moved to the sensing gates, so that both paths are opened.
- **Input divider mismatch left after calibration.** With the switches on the gate side, the input divider is outside the calibration. With legs of 2/45 um rppd the taps spread by 0.46 mV sigma (16 seeds), and the offset bench gave 0.75 to 1.96 mV after trim at typical against the 2 mV row. The legs are now 8/180 um at the same 5.9 kohm (0.10 mV sigma). Their own capacitance put the tap pole near 300 MHz, so a 236 fF capacitor across each input leg makes the divider a compensated attenuator (flat to 1 GHz, -0.5 degrees at 120 MHz with the three G_mfb gates). The feedback copy gains phase from it, and the track loop went from 67 to 75 degrees at typical. The offset after trim is now 0.08 to 0.80 mV at typical.
- **Hold latch at slow_cold.** After the supply ramp at slow_cold the outputs swung between the rails every 300 ns. In hold VG floats, so a rise of the output common mode lifts VG through C_H, and with 0.17 V of tail headroom the PMOS pair starves. The CMFB pushed its correction into the tail, where it can do nothing once the pair is off, and the outputs ran to VDD. The correction now goes into the cascode sources of the first-stage loads, where it pulls the outputs down whatever the pair does. That moved current out of the pair and dropped the amplifier loop to 430 MHz at slow_hot, so the tail went from 78 to 130 um and the loads from 108 to 123 um. The amplifier now takes 2.2 mA, over its 2.0 mA budget, with 63 to 78 degrees and 650 to 1190 MHz in hold, and every start-up ends within 4.2 mV of its reference.
- **Settling is closest at slow_hot.** The compensated divider removed the lag that had sped up the closed loop, and the step now settles with one pole near the crossover. At slow_hot the crossover is 95 MHz (unit gm 12 % low, C_H 10 % high, and about 10 % of the error current lost in the sources at X), the tail time constant is 1.5 ns and the error at 12.5 ns is 0.21 mV against 0.5 mV, the least margin of any row.
- **Offset testbench too slow.** The first offset testbench (2.3 us with a 100 ps step limit) took 3 min 50 s at typical, over the 3-minute aim for a whole-circuit run. Reset now ends at 200 ns, one tone period is averaged after calibration instead of two, and the step limit is 400 ps, which gave the same offsets to 0.1 uV. It now takes about 2 min 50 s.
- **Operating point at slow_cold.** The DC solution failed at slow_cold (gmin and source stepping), and ngspice fell back to a transient operating point in the tone, settling and offset benches. The dump node floats in track, where both hold switches are off. Two long NMOS keepers (0.15/20 um, about 1 Mohm) now tie it to the S nodes, and the operating point converges directly at every corner.

## Real-number model (th_model)

`model/th_model.sv` integrates C_H dvout/dt = i_dac - (i_min + i_fb + i_ff) + G_meff(0) v_os in 10 ps steps while clk is high, and holds vout while it is low. Each path gives g (v + a3 v^3 + a5 v^5 + d3 v^2 dv/dt) of its own input, and G_mff sees vout through the lead (1 + s/wz)/(1 + s/wp). The trim DAC is a table of its 128 currents, one for each code in half steps, and the comparator decides 2 ns into hold on vout plus its offset and, where a testbench sets it, a Gaussian noise draw, with the sign that cmp_swap sets.

The model bench (`benches/model.py`) fits every parameter at the corner from two block decks and writes them to `model_params.txt` in its run folder. `benches/model_paths.sp` is the channel of th_open in track with an ammeter on each path's output, and reads each path against its own input (a DC sweep over +-0.4 V, an AC run, and the admittance about +-0.2 V). `benches/model_dac.sp` runs th_bias and th_dac over the 128 codes with X held at VDD - 0.25 V. The step and DNL are taken over the 64 even codes, which the searches use. C_H comes from its four cap_cmim units. The bench then runs the model's tone and the transistors' tone (the deck of the THD row, extracted core) and prints both.

What sets HD3, from the transistors' samples and the fitted paths:

- HD2 is below -98 dBc at every corner without mismatch, so only odd terms are kept.
- G_min sees half of vin on four units. The feedback paths see half of vout on three G_mfb units and, through the equal-leg lead, on one G_mff unit, so their cubic terms add to the same 4/8 of a unit's and cancel at DC. The static HD3 of the fitted terms is -92 to -97 dBc.
- What remains is dynamic. The transistors' HD3 phasor lies 95 degrees from the cube of the fundamental at every corner (model bench samples), so it is in quadrature. It comes from the delays of the paths' gates behind their switches and the lead, which the d3 terms carry (+14 ps/V2 for the input path at typical), and from the loop's own lag, under which the two cubic terms no longer cancel exactly.
- The first cut's static residue was larger: its G_mff gates saw a quarter of vout on two units, and a3_meff - a3_min = +0.0040 /V2 left -84.2 dBc at typical, with a third of the HD3 in quadrature.

| Figure (model bench, extracted core) | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| THD of the model (dBc) | -78.9 | -77.4 | -77.6 | -80.4 |
| THD of the transistors (dBc) | -78.2 | -76.3 | -76.8 | -79.8 |
| difference (dB), row at most 3 | 0.70 | 1.07 | 0.83 | 0.59 |
| static HD3 of the fitted terms (dBc) | -94.3 | -96.8 | -96.0 | -92.3 |
| G_meff(0) (mS) | 1.157 | 1.003 | 1.151 | 1.328 |
| C_H/G_meff(0) (ns) | 1.01 | 1.28 | 1.12 | 0.79 |
| trim step (mV), DNL (LSB) | 1.38, 0.23 | 1.40, 0.32 | 1.22, 0.25 | 1.38, 0.19 |

Figures from the model bench in `.ci/run` on a fresh clone of this tree (2026-12-23). `signoff sim signoff/banhold.toml model --corner C` gives the same. The first cut's model bench gave 0.50 to 0.74 dB of difference, with G_meff(0) of 0.69 to 0.90 mS.

- **Static terms alone.** The first model had only the cubic and fifth-order terms. In the model bench (`signoff sim ... model` at each corner, extracted core) it gave -82.6, -85.4 and -82.1 dBc at typical, slow_hot and fast_cold against the transistors' -81.6, -82.3 and -81.2, so slow_hot missed the row at 3.08 dB. Its in-phase HD3 agreed with the transistors' to 20 %, but it had only 40 to 70 % of their quadrature. The d3 term, fitted from the admittance runs, brings every corner within 0.8 dB.
- **X forced by sources.** The paths were first read with X held by voltage sources and th_core in hold. At slow_cold its operating point failed gmin and source stepping and fell back to a transient one. The paths are now read in the running loop, where X also moves as it does in the channel.
- **Lead from the currents.** The lead network was first fitted to the G_mff current over vout. In the loop that ratio also carries X's own motion through the pairs, and at slow_hot the fit came out as a lag. It is now fitted to the G_mff gate voltage over vout (zero 140 to 231 MHz, pole 315 to 532 MHz).
- **Tight tolerances at slow_cold.** With reltol of 1e-5 the channel's operating point needed the transient fallback at slow_cold, and with 1e-4 it still did once the planted DAC fault was applied, so that fault's row gave no value there. The deck now keeps ngspice's default tolerances, where it converges in both cases. Every fitted term at typical and slow_cold agreed with the 1e-4 fit to 0.05 % (a5 to 3 %).

## Calibration logic around the model

`benches/logic_tb.sv` runs th_cal against th_model in Icarus, with a full-scale 5 MHz tone at the pins through every calibration. The logic bench fits the model at typical from the blocks first, as the model bench does. Before each case th_cal is held in reset, and the bench steps the model through all 64 search codes (the even codes, with the half unit off) with either comparator polarity. The largest code that keeps the bit in each search gives the expected search codes c1 and c2, and the expected applied code is c1 + c2 + 1 in half steps, so the expectation never comes from th_cal itself. The residual after each calibration in range must lie within a quarter of the two searches' last steps of their mean, plus the DAC's bow at the applied code against that mean, which a scan of all 128 codes gives. The offsets are given in trim steps of the fitted model, so the cases keep their place in the range at any corner. `benches/reset_tb.sv` starts with clock, reset and comparator unknown, and counts every unknown output bit from the first reset on.

| Case | Calibrations |
|---|---|
| offset swept across one trim step | 6 |
| offsets across the range, comparator offsets of both signs | 12 |
| offsets beyond either end, code must end at 1 or 127 | 4 |
| comparator stuck high and stuck low | 2 |
| reset while settling, in each search, at two strobes, on a decision edge, while the mean is applied, after cal_done, each followed by a full calibration | 7 |

- **Step taken as 1 mV.** The first bench placed its offsets in millivolts for a 1 mV step. With the fitted step of 1.43 mV the range reaches 45 mV, so the cases meant to lie beyond it (40 and 45 mV) were inside, and four saturation checks failed (`signoff sim signoff/banhold.toml logic`). The offsets are now in steps of the scanned model.
- **Ties.** An offset that puts a search level exactly on a code level makes the decision depend on how far vout has settled, which differs between the scan's one-cycle steps and the search's three-cycle gaps. The offsets stay at least 0.05 step from such a tie. The half unit, off in the searches, moves every search level a quarter step down, which would have put the case at 5.45 steps with 1.3 steps of comparator offset on a tie in the first search, so every offset moved up a quarter step with it.
- **Reset of cmp_en.** With cmp_en reset only synchronously, the reset test counts 3 unknown bits, so the falling-edge register keeps its asynchronous reset.

## Calibration logic through the stock flow

`flow/run_flow.py` takes th_cal through OpenROAD-flow-scripts for ihp-sg13g2, with both Liberty corners (CORNERS = slow fast) and a 5 % derate in the SDC. It then times the routed design again in its own openroad session at both corners, with the project's SDC and the extracted SPEF, and reads the violation count that the detailed router leaves.

- **No corner on report_worst_slack.** This OpenSTA refuses `report_worst_slack -corner` (STA-0562). The script uses `sta::worst_slack -max|-min -corner`, one line for each check and corner.
- **Flow writes where make runs.** The flow's final report writes a file in its working folder, and the installed flow is writable here. make runs in the run folder with `-f $FLOW_HOME/Makefile`, and WORK_HOME points there too. The folder is emptied first, so a stale report can never be read.
- **Tracks.** The platform's tracks miss the cells' 0.48 by 0.42 um grid. In two runs of the flow bench with `signoff sim`, routing took 24 s with our own tracks and a layer adjustment of 0.3, and 66 s with the platform's, both clean.
- **Decap cells** are kept out of the fill, because the fill goes in after routing and the router never saw their Metal1.
- **cmp_en** gates the comparator's strobe window, which opens 1.9 ns after clk falls at fast_cold. It gets 1.5 ns from the falling edge at the port, and is the worst setup path (0.63 ns of slack at the slow corner in the fresh-clone CI run).

## Review cases and crossings

These are the fixes for the cases C1 to C6 and D7 of the review table and for the misses found at the crossings of the ranges (`doc/crossings.md`). D1 is under the noise section below. Figures are schematic runs with `signoff sim` unless they say extracted.

- **Trim range too narrow for the offset spread (C1).** With a 1 mV step, the two searches of a 30-seed run saw 8.4 mV sigma at slow_cold (7.75 mV of channel offset, 3.2 mV of comparator offset). The step there was only 0.88 mV, so the range covered 3.3 sigma against the 4.5 that we require. Runs with mismatch in one block at a time put half the channel's variance in the sources and sinks of th_steer and half in the nine th_gm units, with nothing from th_bias, th_dac or the MOS of th_shift. A perfect th_gm would still have left slow_cold short. The step itself was the larger problem. The DAC current was VDD/4 across an rppd, and G_meff follows the same resistor, so the step followed VDD from 0.88 mV (slow_cold) to 1.19 mV (fast_cold), while the offset in mV hardly moved. Two thirds of the DAC current now come from the 50 uA bias line, which cancels most of the supply term. The step is 1.24 to 1.49 mV over the corners, and the project's row `trim_range` read 0.65 to 0.82 of its limit on the schematic core (`signoff sim signoff/banhold.toml trim_range --samples 30`, slow_cold worst). Two other seed sets at slow_cold read 0.85 and 0.94, and the final sign-off run on the extracted core reads 0.56 to 0.67. The cost is the residual after trim, which is one step at most, 1.47 mV at slow_hot against the 2 mV row. On the schematic core the offset bench gave 0.83 to 1.13 mV at typical (was 0.15 to 0.79 mV), 0.15 to 0.53 mV at slow_hot and 0.05 to 1.01 mV at fast_cold, and the final sign-off run gives at most 1.43 mV (slow_hot).
- **Trim range figure (C1).** The first figure took the first search alone. Over 30 seeds the channel's and the comparator's draws happened to correlate (+0.23), so the first search read 17 % narrower than the swapped one at typical, and over 90 other seeds the sign reversed. The bench now takes the root mean square of the two searches. The swap reverses the comparator's offset, so the cross term cancels in every sample, and the sigma of the figure is the sigma of one search. It also counts codes from the centre of the range, because code 63 is only 31 codes above mid-scale.
- **Sources at X split into units (C1).** The kit draws one length error for each instance, whatever its finger count, and as one device of 60 fingers each source at X took that error as a whole. Each is now ten units of six fingers, and the main sinks at S are 240/4 um (960 um2).
- **CMFB tail out of saturation (C2).** The CMFB tail of th_amp (42/1 um) took its gate from the op-amp's 1 um input diode, and its VDS - VDSAT was -4 mV at typical, -91 mV at slow_hot and -71 mV at slow_cold. It now has a diode of its own at its density (vbt) and is 84/0.5 um, which puts it near its weak-inversion floor. The headroom row (`benches/headroom.py`) now judges every MOS of the channel that is meant to be saturated, at 0 and +-0.25 V, and the deck names the switches and the other triode devices with their reasons. The tail now keeps 80 to 239 mV over the corners on the extracted core.
- **Hold latch in the common-mode loop (C3).** In hold VG floats, so the output common mode moved VG through C_H and with it the current of the PMOS pair. Into current-source loads and a cross-coupled pair that made a positive inner loop with a gain of 17 (typical) to 47 (slow_cold), and the CMFB loop read 332 at 177 degrees at 10 kHz, which the margin script took for a stable loop with 64.8 degrees. The loads are now replicas of the output NMOS whose gates sit at the common mode of the first-stage outputs, and the cross-coupled pair is gone. The inner loop has a gain of 0.11 to 0.27 and the CMFB loop in hold starts at 29 to 65 near -1 degree. The DC gain fell from 54 to about 46 dB, which the track loop does not notice. `benches/loopgain.py` now fails when the phase at its lowest frequency is more than 90 degrees from 0. A capacitor on the load gates was tried first and brought the op-amp margin at fast_cold down to 60 degrees, so it was dropped.
- **Clock stopped in hold (C3).** With the clock held low for 2 us after a track phase (`benches/clockstop.sp`), the first held sample after the restart is within 0.005 mV of the same sample with a running clock, and the output common mode within 1.8 to 4.5 mV of its reference, at every corner of the final sign-off run (extracted core). The first design passed this bench too, so its closed loop was stable despite the open-loop reading.
- **Hold operating point (C4).** At ff, 1.08 V, 105 C the hold-state AC runs of the stability bench converged only through ngspice's transient fallback, because VG had no DC path in hold. Two long NMOS keepers (0.15/20 um, gate at VDD) now tie VG to S, as the dump keepers do. At about 1 Mohm each they are a hundred times the 10 kohm of C_H at 20 MHz, so they leak under 0.1 mV in a hold phase. The stability bench now fails when a log shows the fallback.
- **Resistor voltage warnings (C6).** The r3_cmc model warns when a terminal sits more than vmax from its body node, and the kit's rppd card leaves vmax at the model's default of 9.9e9 V. Only a diverging Newton iterate of an operating point gets there. In the final sign-off run the warning appeared 3526 times, every time in the Newton iterations of an operating point (the comparator deck of the trim range bench solves one for each of its 22 transients) and never inside a transient after its initial solution. The resistors named are the degeneration resistors of the transconductors, the op-amp's Rz and sense resistors and the comparator's foot resistor. No resistor is near its rating in a converged solution, so nothing was changed.
- **Fingers with drain and source on one net (D7).** `scripts/merge_fingers.py` collects each finger's junction area by net. For a device whose drain and source share a net, a MOS capacitor for instance, both areas land on that net, and the folded device would have got their sum as its drain area and again as its source area. No device of the core is drawn that way. The folding now stops with an error for such a device, whether it is drawn or in the schematic.
- **Floating mean network of th_shift (D7).** With cal low, avgp, avgn and mid of both th_shift copies sit behind off PMOS switches (XM5 to XM8, gates at VDD). In the feedback copy, whose cal is tied low, they never connect. At the operating point leakage leaves them 0.12 to 0.24 V above the taps and 33 to 174 mV below VDD (1.026 V at typical, 0.972 V at slow_hot, 1.047 V at slow_cold, 1.210 V at fast_cold, from an operating point of the noise testbench with the nodes printed). After calibration the input copy's network keeps the taps' mean plus 48 mV (slow_cold) to 58 mV (fast_cold), the charge of its switches turning off. We ran the offset testbench with the nodes of both networks started at 0 V, at their operating point and at VDD (slow_cold, and the last two at fast_cold, nominal devices, extracted core). The offset after trim came out the same to 0.1 uV in every case (0.4728 mV at slow_cold, 0.5870 mV at fast_cold), the offset before trim moved by under 0.1 uV, and the tone at the G_min gates during the search stayed at 0.059 to 0.067 uV against 50 uV. No node of either network went more than 38 mV below ground or 6 mV above VDD, so no junction of the switches turns on and their VSG stays at 6 mV or less, far below threshold. The networks add 0.05 uV (input copy) and 2.8 uV (feedback copy) to the noise at typical. We left th_shift as it is.
- **Cascode copy at X (crossings).** The reference of the sources at X was a diode through a copy of the cascode. That needs the VSG of the reference above the X drop plus the copy's own VDSAT, and at ff, 1.08 V, 105 C the copy had -56 mV of VDS - VDSAT (-34 mV at ff, 1.32 V, -40 C with wcs passives). A wider copy made it worse (-103 mV), because its lower VSG put more of the drop across the reference. The reference is now a plain diode. Its VDS is 0.1 to 0.2 V above that of the sources, so at typical the sources carry 31.0 times its current against the 32.1 of their widths. The S loop absorbs the 3.6 % (60 uA a side) in its sinks.
- **S-loop sinks at ss, 105 C with bcs resistors (crossings).** At 0.30 V of S the CMFB sinks of the S loop had -12 mV of VDS - VDSAT. The vscm resistor went from 41 to 45 um (0.32 V), which gives them 12.8 mV and leaves the PMOS tails of the S pairs and of the op-amp 27 and 40 mV at slow_hot.
- **G_mff pairs at ff, 1.08 V, 105 C (crossings).** With X at VDD - 0.3 V the G_mff pairs, whose gates sit at 0.875 VDD, had -20 mV of VDS - VDSAT at +-0.25 V there. The sources at X had 117 mV at that crossing and 63 mV at ss, 1.08 V, 105 C with bcs passives, so XR1 of th_steer went from 45 to 37.5 um and X now sits at VDD - 0.25 V. The pairs keep 15 mV and the sources 33 mV at those crossings (schematic), and the extracted settling error at slow_hot moved from 0.154 to 0.146 mV.
- **Op-amp cascodes at ff, 1.08 V, 105 C (crossings).** The NMOS cascodes of the first stage had -17 mV of VDS - VDSAT at +-0.25 V there, with the loads at 33 mV, and the loads had 24 mV at ss, 105 C with bcs passives. The output NMOS sets the first-stage output level, and at ff and 105 C its VGS barely covers both VDSATs, so moving the cascode bias alone would only have moved the shortfall to the loads. The cascodes and their bias diode are now twice as wide (48/0.13 um), which took 6 mV off their VDSAT, and the drop under the bias diode went from 0.2 to 0.18 V. The extracted core keeps 9.7 mV in the cascodes at that crossing and 12.6 mV in the S-loop sinks at ss, 105 C with bcs passives, and pm_amp fell by 1.3 degrees at fast_cold.

- **Wire loads outside the core (D3).** th_open estimated only X, while the gate lines that leave the drawn core for the schematic transconductors, and the input path, carried nothing. We took the routes from a floorplan with the transconductor units in a column beside the steering block of the core, the DAC below them and the input divider next to the G_min units, at 0.15 fF/um (Metal2 and Metal3 at minimum width, with their neighbours):

  | Net | Route | Estimate |
  |---|---|---|
  | xp, xn | past eight units and the DAC, about 400 um | 60 fF (kept) |
  | mfbp, mfbn | from the divider's switches at the top of the core down its right edge to three G_mfb units, about 330 um | 50 fF |
  | mffp, mffn | from the lead network right of the hold capacitors to the G_mff unit, about 270 um | 40 fF |
  | minp, minn | from the input divider's switches to four G_min units, about 130 um, plus the tap wiring that the drawn divider carries (about 50 fF, from the extracted core) | 70 fF |

  The tap compensation (85 fF from each divider input across its leg and gate switch) was part of th_core and so served the feedback copy alone. It is now XC3 and XC4 of th_shift, so both copies carry it and see the same tap. It lands on the tap, beside XC1, and not on the gate side (see the next two items). With the halved legs of the redesign the settling hardly depends on it: on the schematic with these estimates and 0, 50 or 100 fF more on each feedback tap, the error at slow_hot was 0.028, 0.010 and 0.010 mV and pm_track 69.3, 68.0 and 66.9 degrees (`signoff sim` of settling and stability). On the extracted core, with the estimates and the compensation on the taps, settling is 0.0003 to 0.004 mV and pm_track 65.1 to 66.0 degrees over the corners (fresh-clone CI run). The datasheet's claim that the undrawn blocks carry wire estimates is now true of every net between them and the core.
- **G_mff headroom near Nyquist (D4).** At ff, 1.08 V, 105 C with bcs passives the G_mff gates sat at 0.875 VDD, and a 19.0625 MHz tone drove the pairs out of saturation at its peak (about -5 mV). The equal-leg lead puts them at 0.75 VDD with G_min, which gives them 0.1 V more. The redesign then spent that headroom on the sources at X: with 83 mV of degeneration and X lowered by 0.1 V the same crossing gave -3.6 mV for both pairs near Nyquist and -4.0 mV in the DC headroom row (a wide ibcg sink in th_bias had left its diode at VGS below its VDSAT there), and the DAC's cascode kept only 0.8 mV at ss, 105 C with bcs passives. With 67 mV of degeneration, X 20 mV higher and the sink back at its first size, the crossing keeps 25.7 mV (G_min) and 26.2 mV (G_mff) at the tone peak near Nyquist and 14.7 mV in the DC row, and ss, 105 C with bcs passives keeps 2.3 mV (schematic, `signoff sim benches/crossings.toml tone_nyquist headroom --corner C --schematic`). `make crossings` now runs the tone near Nyquist (`benches/tone_nyquist.sp`, bin 61) with its headroom figures at every crossing; `doc/crossings.md` has the run on the extracted core.
- **Input short bypassed by the compensation.** The first cut of XC3 and XC4 kept the old capacitors' place, from the divider input across leg and gate switch to the gate side. In the input copy that put the input tone on the G_min gates through 85 fF while the switches were open, and the input-short row read 0.63 to 2.18 mV against 0.05 mV at every corner and sample of the first sign-off run of the redesign (`.ci/run` on a fresh clone). On the tap side they sit in parallel with XC1, so the open switches isolate the gates again; the settling error at slow_hot was 0.027 mV with them there against 0.010 mV on the gate side (schematic).
- **Start-up limit cycle at slow_cold.** The same sign-off run gave a start-up error of 412 mV at slow_cold (extracted core). From about 0.9 us of the ramp on, each hold phase let VG's common mode follow the output to 0.77 V, which cuts the PMOS pair off, and each track phase pulled it back down through S with a swing of the output common mode from 0.03 to 0.68 V, so the loop never settled. A run of the same deck with a 1 ns step limit in place of 200 ps settled normally, so both states were reachable. During the ramp the PMOS gate switches of the feedback divider are off until the taps pass their threshold, and XC3 then drove the G_mfb gates from vout alone. With XC3 and XC4 on the taps, the extracted start-up at slow_cold settles in every run we made: 5.19 mV at 1.08 V and -40 C, and 5.18 to 5.25 mV at 1.06, 1.08 and 1.10 V and -40 and -25 C (`signoff sim signoff/banhold.toml startup --corner slow_cold --at vdd=1.06,1.08,1.10 --at temp=-40,-25`).
- **Hold capacitance of the model.** After C_H grew to 1.17 pF, the model bench first read 4.5 to 5.2 dB of THD better than the transistors (schematic, every corner). The paths deck that fits the model builds one side of C_H from its own four cap_cmim units, which still had the first cut's size, so the model's loop ran at 0.69 ns instead of 1.01 ns. With the replica at the core's units the difference is 1.6 to 1.9 dB, and `tests/test_replicas.py` now fails when the replica's units differ from th_core's.

## Drawn core

`layout/th_core.tcl` draws th_core in Magic with the kit's device generators, in 259.8 x 264.7 um (68771 um2, from `signoff run signoff/th_core.toml`). The steering block sits at the bottom on the axis of the hold capacitors, so VG runs straight up from the switches. Its sources at X stand in one row over a row of their degeneration resistors, with the reference XM1, its resistor XRs1, the tail diode XM1t and the S-pair tails XM11 and XM12 on the axis. The hold capacitors are four 13.9 um cap_cmim units a side in a common-centroid block inside a ring of dummies. The op-amp sits left of the VG lines with its input pair in its own well, ABBA, and its loads and output NMOS interdigitated. The feedback divider runs across the top as 11.3 um rppd legs in series segments, with its gate switches and the tap compensation capacitors of th_shift (XC3, XC4) at its right end. The lead network, the divider capacitors and the averaging legs of the mean network are placed right of the hold capacitors.

The matched groups of the steering block, the hold capacitors and the resistor networks are drawn in these orders:

| Devices | Order, left to right | Centroid |
|---|---|---|
| sources at X, XM4A to XM4J (A, xp) and XM5A to XM5J (B, xn), 84/0.75 um each | BAABBAABBA, then XM11, XM1, XM1t, XM12, then ABBAABBAAB | both on the axis |
| their degeneration resistors XR4 and XR5 (4/6.5 um rppd) | each under its own unit, a dummy at each end | both on the axis |
| main sinks at S, XM9A and XM9B (A, sp), XM10A and XM10B (B, sn), 120/4 um each | ABBA, with the S-loop diodes and mirrors between the inner halves | both on the axis |
| hold capacitors XC1A to XC1D (A) and XC2A to XC2D (B) | columns ABBA and BAAB, four rows, inside the dummy ring | shared |
| feedback divider legs | D R1 R3 R2 R4 R2 R4 R1 R3 R1 R3 R2 R4 R2 R4 R1 R3 D | the upper and lower legs of each side share one |
| lead legs | D R1 R3 R2 R4 R2 R4 R1 R3 D | the upper and lower legs of each side share one |

The previous drawing kept each source at X on its own side of the axis, so the two centroids were about 100 um apart and a gradient across the core became offset. The interleaved row puts both centroids on the axis. A common centroid for the main sinks needs two parts a side, so the schematic splits them too (XM9A, XM9B, XM10A, XM10B in `spice/th_steer.sp`), which also gives each side two length draws. The cascodes, the CMFB sinks XM19 and XM20 and the rest of the S loop stay mirrored about the axis, p side left, with the CMFB sinks 36 um apart.

`make layout` writes `build/layout/th_core.gds`, and `make extract` folds Magic's netlist of it into one device for each schematic device (`scripts/merge_fingers.py`), which both configurations simulate. `signoff run signoff/th_core.toml` checks DRC, LVS and the extracted netlist, and runs the op-amp's loop in hold on th_core alone with its real loads. It gave SIGNOFF PASS in the fresh-clone CI run, with pm_amp of 64.4 (typical), 70.5 (slow_hot), 64.6 (slow_cold) and 57.8 degrees (fast_cold) against 55. The same bench on the schematic core (`signoff sim signoff/th_core.toml stability --schematic` at each corner) gives 71.4, 78.6, 70.6 and 63.4 degrees. On the tree before the redesign the same two runs gave 66.6 against 74.5 degrees at typical and 60.5 against 67.3 at fast_cold. The drawing costs 7.2 and 5.7 degrees now against 7.8 and 6.8 then, so the lower margin comes from the schematic and not from the wiring. On the whole channel at slow_hot (the same CI run, extracted core) the settling error is 0.004 mV with a tail time constant of 1.05 ns, pm_track is 65.1 degrees at 101 MHz and pm_amp 70.4 degrees. The picture is made from the built GDS by `scripts/layout_png.py` (`make layout-png`).

- **Tap wiring of the feedback divider.** The first extracted run missed settling at slow_hot (0.513 mV against 0.5, where the schematic gives 0.031 mV). Runs with groups of wiring capacitors taken out put most of it on the two taps of the feedback th_shift, about 50 fF each, which the divider's own capacitors (236 fF, sized for the gate load of the tap) do not cover, so the divider lagged. A capacitor from fbp to mfbp across each tap's gate switch restores it. At slow_hot 90 fF gave 0.087 mV, 70 fF 0.40 mV and 125 fF 0.74 mV. They were first drawn as XCcp and XCcn of th_core (7.5 um cap_cmim, 85 fF), which brought the extracted settling error to 0.039 to 0.176 mV over the corners. Enlarging the divider capacitors inside th_shift instead made slow_hot worse (0.58 mV at 14 um). Both th_shift copies now carry the 85 fF themselves as XC3 and XC4, and the drawn core places them under the switches of its divider.
- **Fingers extracted one by one.** Magic writes every finger as a device of its own, 674 PSP instances against 116 in the schematic, and the kit draws one mismatch sample for each instance. A tone run at typical on that netlist had not finished after 9.5 minutes, against 2.7 minutes on the schematic, and its mismatch would not have been the schematic's. `scripts/merge_fingers.py` folds the parallel fingers back into the schematic's devices with the drawn widths and junction areas, and keeps every capacitor. Both configurations simulate that netlist (`make extract`), and `signoff run signoff/th_core.toml` checks it against the schematic.
- **Unnamed source nets.** With a degeneration resistor under each unit, every unit at X has a source net of its own. LVS cannot tell the ten units of a side apart, so the extracted netlist leaves those twenty nets unnamed, and `make extract` stopped with "xsteer_xm4a and its like: 6 fingers in the schematic, 0 drawn". Labels on the drawn nets cannot help, because signoff matches netlists without names. `scripts/merge_fingers.py` now pairs the fingers on unnamed nets with the schematic devices of the same pattern and finger count and gives those nets the schematic's names (xsteer_s4a and so on), so each folded unit and its resistor meet on one net. It stops when the finger counts differ, when a net would take two names, or when drain and source are both unnamed.
- **Tie stitch on a switch finger.** The gate switches of th_shift grew from two fingers to four. The default stitch at the right end of the n-well tie under them then landed on the last source stripe of XM4, and lvs found vdd shorted to mfbn. The stitches now sit between the devices.
- **Supply port off its spine.** The resistor row lifted the steering rows by 13 um, and the vdd label at the left edge was left below the end of the Metal4 spine. lvs then found part of the core's vdd (the steering block and the op-amp) in a net of its own. The label now sits on the spine at the height of the X row.
- **Bus and link checks of the script.** The script's own overlap checks stopped it three times. The 51 um XR1 brought its vdd end within 0.5 um of the dump line, so the switch row moved up by 1.6 um. The S-pair tail links still landed on the old drain level of the X row, which is now xp's. The avgp link from the divider switches ran over a landing of the divider capacitors, which moved 2 um left.
- **Coupling capacitors.** Even folded, the 702 coupling capacitors of the extracted core made each Newton iteration 1.8 times as costly as on the schematic with ngspice's default sparse solver (the first 800 ns of the tone bench at typical, 48 s against 29 s). With KLU the same run took 31 s in the same time steps and iterations, so every whole-channel transient deck sets it.
- **Planted fault covered by the compensation.** The first circuit fault, both th_shift divider capacitors moved across the VDD leg in the schematic and the layout, took pm_track to 45.8 degrees at typical before the tap compensation capacitors existed. With them in th_core it reached only 56.0 degrees at fast_cold, so the faults check of the sign-off run no longer saw it, and it stayed in as a listed miss. The lead capacitor across the VDD leg of th_lead (62.9 degrees) and the compensation capacitors landed on VDD (66.7 degrees) were not caught either. Because th_shift is shared, the patch also changes the undrawn input copy. On the redesigned channel, where the 85 fF lie beside XC1 in both copies, the fault takes pm_track to 50.6 to 51.5 degrees (`signoff sim signoff/banhold.toml stability` on a patched copy with its core rebuilt), and the faults check of the sign-off run catches it at every corner. A slipped decimal point in the degeneration resistor of th_gm (0.8 um for 8 um) takes pm_track to 39.0 to 42.8 degrees and is caught as well.
- **Broken log lines in the command benches.** ngspice buffers its standard output and not its error stream, so with both sent to one file a gmin note could land in the middle of a printed figure. The headroom bench then lost a device's VDSAT. `run_deck` in `benches/measure.py` now reads the two streams apart for both command benches, and it also fails on a fatal line, a time step too small or the transient fallback.
- **Whole-circuit runs over 3 minutes (open).** With the extracted core of the first cut, the tone testbench took 212 s at fast_cold and an offset sample 210 s at typical with two runs on the machine, against the 3-minute aim of R13, and a later fresh-clone CI run brought them to 156 to 180 s. The redesigned core adds about 30 devices (degeneration resistors, split sinks, the lead's legs) and more coupling capacitors. In the fresh-clone CI run of this tree, eight runs on eight cores, the tone bench took 230 to 248 s, an offset sample 212 to 233 s and the model bench 243 to 264 s, and in a second one of the final tree the model bench took up to 324 s. The aim is missed and stays listed in `signoff/pending`, and the whole CI run took 1474 s against its 30-minute aim. A later fresh-clone run of the same circuit, with the same figures, took 2745 s and 19,557 core-seconds, over CI's 30-minute aim and 12,000 core-second budget: every bench ran 1.3 to 2.4 times as long, Icarus and OpenROAD too, and the tone bench alone on the idle machine took as long as among eight runs, which points to slower cores. Nothing in the benches was shortened; the miss is listed in `signoff/pending` (README, Run times).

## Noise in track

The noise testbench (`benches/noise.sp`) runs .noise on the whole channel in track, from the input pins to the differential output, 10 kHz to 10 GHz at 20 points a decade. It keeps ngspice's default solver, because KLU breaks .noise. ngspice has no periodic noise analysis, so the held-output figure is an estimate: the integrated track noise plus 2kT/C_H. `benches/noise.py` integrates each device's output density from the noise1 plot (power, trapezoid on the simulated points) and groups the devices by block. C_H is read from the expanded listing of the same run, as the cmim units between VG and the output that the `post` line of the noise bench names, so it follows the netlist and the corner.

The channel was redesigned toward the noise row (see below). Its estimate on the extracted core:

| Corner | Track (uV) | 2kT/C_H (uV) | Estimate (uV) | C_H (pF) | SNR of a 0.5 Vpp tone (dB) |
|---|---|---|---|---|---|
| typical | 652.9 | 84.2 | 658.3 | 1.168 | 48.6 |
| slow_hot | 677.5 | 90.2 | 683.5 | 1.284 | 48.3 |
| slow_cold | 554.8 | 70.8 | 559.3 | 1.284 | 50.0 |
| fast_cold | 628.4 | 78.2 | 633.3 | 1.052 | 48.9 |

Budget, as a share of the track noise power:

| Group | typical | slow_hot |
|---|---|---|
| sources at X with their degeneration (th_steer XM4, XM5, XR4, XR5) | 22.2 %, 307 uV | 21.4 %, 313 uV |
| op-amp input pair | 12.9 %, 234 uV | 12.6 %, 241 uV |
| input th_shift (legs, gate switches) | 10.7 %, 214 uV | 12.3 %, 238 uV |
| op-amp first-stage loads and cascodes | 10.1 %, 207 uV | 10.4 %, 219 uV |
| G_min units | 7.7 %, 181 uV | 7.1 %, 181 uV |
| main sinks at S | 7.4 %, 178 uV | 6.4 %, 171 uV |
| G_mfb units | 5.8 %, 158 uV | 5.4 %, 158 uV |
| rppd of the core (feedback divider, lead) | 5.2 %, 149 uV | 5.4 %, 158 uV |
| op-amp CMFB | 3.4 %, 120 uV | 3.7 %, 130 uV |
| op-amp output stage | 3.0 %, 113 uV | 3.2 %, 121 uV |
| op-amp nulling resistors | 2.7 %, 108 uV | 3.0 %, 117 uV |
| S common-mode sinks | 2.7 %, 108 uV | 2.4 %, 104 uV |
| G_mff unit | 2.0 %, 91 uV | 1.8 %, 91 uV |
| gate switches of the feedback th_shift | 1.9 %, 91 uV | 2.7 %, 112 uV |
| cascodes X to S | 1.1 %, 68 uV | 1.0 %, 67 uV |
| trim DAC, steering switches and keepers, all others | 1.2 % | 1.2 % |

Both tables come from the noise bench of `signoff run signoff/banhold.toml` in `.ci/run` on a fresh clone of this tree (extracted core). The SNR is that of a 176.8 mV rms tone against the estimate, and leaves out the distortion.

The first cut, before the redesign, gave these (same bench, extracted core):

| Corner | Track (uV) | 2kT/C_H (uV) | Estimate (uV) | C_H (pF) |
|---|---|---|---|---|
| typical | 873.3 | 101.7 | 879.2 | 0.801 |
| slow_hot | 896.2 | 108.9 | 902.8 | 0.881 |
| slow_cold | 742.7 | 85.5 | 747.6 | 0.880 |
| fast_cold | 849.1 | 94.5 | 854.4 | 0.721 |

Budget at typical, as a share of the track noise power:

| Group | Share | rms (uV) |
|---|---|---|
| sources at X (th_steer XM4, XM5) | 39.9 % | 551.5 |
| input th_shift (divider legs, gate switches, mean network) | 8.7 % | 257.3 |
| op-amp input pair | 7.6 % | 240.0 |
| main sinks at S (th_steer XM9, XM10) | 6.9 % | 229.4 |
| G_min units | 6.7 % | 226.6 |
| op-amp first-stage loads, cascodes and load common-mode resistors | 5.7 % | 208.8 |
| G_mfb units | 5.1 % | 197.7 |
| rppd of the core (feedback divider, its mean network, lead) | 4.5 % | 185.8 |
| G_mff units | 3.6 % | 164.7 |
| S common-mode sinks (th_steer XM19, XM20) | 2.8 % | 144.9 |
| op-amp output stage | 1.9 % | 121.1 |
| op-amp nulling resistors | 1.7 % | 112.9 |
| op-amp CMFB | 1.6 % | 110.1 |
| gate switches of the feedback th_shift | 1.4 % | 102.1 |
| cascodes X to S (th_steer XM6, XM7) | 1.2 % | 95.5 |
| trim DAC | 0.4 % | 57.3 |
| steering switches and keepers | 0.3 % | 49.3 |
| all others (testbench sources, S loop, bias, comparator, drivers, cmim series resistance, dummies) | 0.1 % | 23 |

### The budget by hand

Every noise current at X, or at S, which reaches VG in track, sees the loop that the error current sees. Below the crossover the loop returns i_n/G_meff at the output, where G_meff is the differential current at X per volt of differential output (g_fb + g_ff of the model, 0.79 mS in the first cut and 1.16 mS now at typical). With a single-pole loop the noise bandwidth is G_meff/(4 C_H), and both sides add, so a group of sources of total transconductance g_m on each side gives

    v_n^2 = 2 (4kT gamma g_m / G_meff^2) (G_meff / 4 C_H) = gamma (g_m / G_meff) (2kT / C_H)

that is, the channel's sampled kT/C scaled by gamma g_m/G_meff. The loop is not a single pole: the lead of G_mff and the op-amp's pole widen its noise bandwidth, and the ratio of measured to single-pole power is about 1.47 for the sources of the first cut. The figures below take gamma = 1 and that factor.

- **Sources at X.** First cut: g_m = 15.8 mS a side (ten units at 165 uA), 20 times G_meff, so 101.7 uV x sqrt(20 x 1.47) = 551 uV, against 551.5 uV measured. A resistor R under a unit of transconductance g_m gives a noise current of 4kT g_m (gamma + g_m R)/(1 + g_m R)^2, which is 0.61 of the bare unit at g_m R = 0.65 (67 mV across 0.44 kohm at 154 uA). Now 9.0 mS of noise-equivalent transconductance a side against 1.16 mS and 84.2 uV of 2kT/C_H give 285 uV by hand against 307 uV measured.
- **Main sinks at S.** First cut: 2.73 mS a side gives 229 uV by hand, 229 uV measured. Now 2.86 mS against 1.16 mS gives 160 uV by hand, 177 uV measured.
- **Divider legs.** The thermal noise of the legs is shaped by the tap's own capacitance (the 236 fF across the upper leg plus the tap's load, about 0.5 pF), so a tap carries about kT/C_tap whatever the resistance. Each tap reaches the output twice over (the divider's ratio is 0.5) and the two taps add, so the input th_shift gives sqrt(8kT/C_tap) = 257 uV, against 257 uV measured in the first cut. Halving the legs' resistance changed it little (257 to 214 uV, most of it from the gate switches at twice the width). Lowering it needs more tap capacitance, with the same capacitor across the upper leg.
- **Op-amp.** The op-amp's input noise is held down by the track loop below its crossover and appears at the output, scaled by 1 + C_VG/C_H, from there to the op-amp's own crossover (0.8 GHz at typical). With 4kT/g_m of 2.11 mS for each input device, 2 x 4kT/g_m x (pi/2)(0.80 - 0.13) GHz x 1.3^2 gives 170 uV by hand against 234 uV measured for the pair. Its loads carry 3.5 mS each, more than the pair, and add almost as much.
- **Transconductor units.** A degenerated unit's own noise current is close to 4kT times its G, so the nine (now eight) units give roughly (G_min + G_meff)/G_meff x 2kT/C_H before the bandwidth factor: about 210 uV by hand against 268 uV measured for the three groups together now.

| Lever | What it buys | What it costs |
|---|---|---|
| degeneration of the sources at X | their noise power x 0.6 at 67 mV | headroom of the sources, the pairs and the DAC at ss, 105 C; at 83 mV the cascode-gate sink and the pairs near Nyquist at ff, 1.08 V, 105 C ran out |
| G_meff and C_H together (N times) | every current source at X and S x 1/N^2 in power, the units x 1/N | linearity (the units' degeneration falls, a3 grows about N^3), hold-capacitor area, op-amp margin in hold |
| G_meff and C_H with the tails' current | the same without the linearity | power: the tails and the sources at X grow N times |
| divider resistance | little, the taps are kT/C limited | divider current |
| tap capacitance of the dividers | the divider groups x C_old/C_new | the same capacitor across the upper leg, so the input source and vout carry it |
| op-amp input stage current | its groups x 1/I | power, and the op-amp's loops were not re-tuned here |
| lower loop bandwidth (C_H alone) | x 1/N for the X groups | settling: at slow_hot the tail would reach about 0.4 mV at C_H x 1.2 |

### Redesign toward the noise row

Each attempt is a real design change, measured with `signoff sim` at typical and slow_hot on the schematic core. The decks of the attempts carried 50 fF of estimated wiring on each feedback tap, because the schematic has none (this later became part of the wire estimates of th_open, see below). Settling on the schematic is not a good proxy for the extracted core at slow_hot: the first cut gave 1.03 mV there on the schematic and 0.14 mV extracted, because the divider's segment nodes carry about 37 fF each in the extraction. The noise groups of the attempts were read with the same densities as the bench's (the bench itself was rebuilt in parallel). The estimate adds 2kT/C_H (101.7 uV at typical with the first cut's C_H, 84.2 uV with 1.46 times C_H).

| Attempt | Track noise (uV), typical / slow_hot | THD at 4.6875 MHz (dBc) | THD at 19.0625 MHz (dBc) | Settling at slow_hot (mV, schematic) | Power at typical (mW) | Other rows |
|---|---|---|---|---|---|---|
| first cut | 842 / 868 | -81.6 / -81.9 | -74.2 / -72.6 | 1.03 | 7.79 | all met; headroom 66.7 / 27.0 mV |
| 1: sources at X degenerated by 0.15 V, X lowered by 0.15 V, G_mff gates lowered to 0.75 VDD by a shared return of th_lead | 741 / 765 | -77.5 / -79.2 | -69.1 / -69.7 | 1.71 | 7.63 | headroom missed (-12.7 / -118 mV): the S-pair tails shared the sources' gate line and lost their VSD, and the cascode-gate sink of th_bias ran out |
| 1b: the same at 0.1 V and X lowered by 0.08 V, the S-pair tails on a line of their own | 762 / 787 | -81.0 / -81.7 | -73.5 / -72.1 | 0.90 | 7.74 | headroom missed at slow_hot (-23 mV, the cascode-gate sink) |
| 2: unit degeneration 3.7 to 2.1 kohm (G_meff 1.46 times), C_H 1.46 times, DAC current with it | 702 / 732 | -71.8 / -72.2 | -65.8 / -64.8 | 0.87 | 7.80 | all met; the THD would leave about 2 dB above the -70 dBc floor at slow_cold |
| 3: divider legs halved (2.95 kohm at the same area), gate switches twice as wide | 842 / 864 | -82.1 / -84.0 | -75.0 / -75.2 | 0.105 | 8.06 | all met |
| 4: 2 and 3 with one G_mff unit behind an equal-leg lead (gates at half of vout) | 688 / 710 | -78.5 / -76.7 | -66.9 / -65.7 | 0.095 | 8.05 | all met |
| 5: 4 with the sources degenerated (80 mV), the S-pair tail line, wider cascodes, sources trimmed for the removed unit | 634 / 660 | -78.2 / -76.3 | -66.5 / -65.0 | 0.054 | 7.88 | all met, headroom 65.7 / 15.4 mV |

The largest groups of each attempt's budget at typical (schematic, rms of the group's track noise):

| Attempt | sources at X (with their resistors) | op-amp input pair | input divider | op-amp loads | main sinks at S | G_min units |
|---|---|---|---|---|---|---|
| first cut | 520 | 243 | 243 | 211 | 221 | 214 |
| 1 | 332 | 243 | 244 | 209 | 219 | 218 |
| 1b | 368 | 242 | 251 | 208 | 222 | 221 |
| 2 | 375 | 234 | 250 | 203 | 171 | 157 |
| 3 | 535 | 242 | 202 | 214 | 223 | 221 |
| 4 | 388 | 234 | 208 | 207 | 184 | 164 |
| 5 | 283 | 237 | 212 | 209 | 171 | 168 |

Per attempt we ran the tone at both frequencies, settling, stability, headroom and noise. The offset, start-up, clock-stop, trim-range and model benches were run only on the adopted design.

- **Attempt 1** took 12 % off the noise but cost 4 dB of THD and failed the headroom row twice over. The S-pair tails XM11 and XM12 had shared the gate line of the sources, so they ran 0.15 V beyond their VSD, and lowering X lowered the cascode gate below what the sink of th_bias needs (ibcg near 0.1 V at ss, 105 C).
- **Attempt 2** bought 17 % for 10 dB of THD. Its static HD3 rose with the units' a3 (-0.10 to -0.31 /V2), which G_mff's quarter-swing gates leave uncancelled.
- **Attempt 3** bought nothing in noise, because the taps are kT/C limited and the X groups grew with the wider bandwidth of the faster divider, but its settling was ten times better, which made the rest of the redesign safe.
- **Attempt 4** removes the static cubic residue. With G_mff as one unit at half of vout, the feedback paths' cubic term is 3/8 + 1/8 of a unit's against 4/8 for G_min, so it cancels at DC (static HD3 -94 dBc against -84), and the THD of attempt 2 comes back to -78.5 dBc. The lead's zero-to-pole ratio falls from 4 to about 1.4, which cost 1.8 degrees of pm_track on the schematic (74.0 to 72.2 degrees at typical).
- **Attempt 5** is the adopted design, except that the final tree moved X 20 mV up with 67 mV of degeneration for the crossings (below), and moved the tap compensation into th_shift (review case D3).

What the adopted design gives on the extracted core is in the results of the README and the datasheet. Its noise estimate is 658 uV at typical against 879 uV for the first cut, 2.5 dB more SNR.

### Why 200 uV is out of reach

2kT/C_H alone is 84 uV at typical, which leaves 181 uV for the track noise. Three groups each exceed that on their own: the sources at X (307 uV), the op-amp input pair (234 uV) and the input divider (214 uV), and the op-amp loads come close (207 uV). The X groups fall as 1/N in amplitude with G_meff and C_H scaled by N, the units' as 1/sqrt(N) and the op-amp and dividers not at all, so the track noise would need N near 4 together with an op-amp of about three times the input-stage current and dividers with four times the tap capacitance. With the units' linearity kept, N = 4 means four times the tails and so four times the 3.1 mA of the sources at X that feed them, about 9 mA (11 mW) more, against the 4.1 mW that the 12 mW of the power row leaves. The review's R11 expected no fix within the power and headroom budgets, and the measured levers confirm it. The row stays printed as unmet (`signoff/pending`).

- **Shares from noise2 (D1).** The first script took each device's share from the integrated entries of the noise2 plot. For the kit's OSDI devices (PSP MOS and r3_cmc resistors) those entries are wrong. On the channel their squares added to about 14 mV against an onoise_total of 0.87 mV, a MOS's whole-device entry repeated its input-referred drain entry, and the budget put 55 % of the estimate in the op-amp output stage. In a circuit of one resistor, one rppd and one cmim the rppd's noise2 entry reads 818 uV against a total of 74 uV. onoise_total itself is right. In the noise1 plot the device entries add up to onoise_spectrum, so the script now integrates those. It fails when they differ from onoise_spectrum by more than 1 % in power at any frequency or in the integral, and when the integral differs from onoise_total by more than 1 % (0.2 % in rms at every corner here).
- **Extracted resistors.** Magic numbers the core's rppd segments (x486 and so on), while its MOS keep the schematic's names through the finger folding. The script joins segments through nets that touch exactly two segment ends and nothing else, and places each chain by the nets at its ends (the taps and the mean network of the feedback th_shift, mffp and mffn, the op-amp's zp, zn, lcm, vs, pg, pd and rcb, and the cascode gate of th_steer). Chains between supplies are the layout's dummies. A device that no group takes is printed in a group of its own, and in both netlists that group is empty.
- **Poly resistors make noise.** In `tests/test_noise.py` a 1 kohm resistor and an rppd of 3066 ohm (its own DC run at 105 C) in series charge a cmim unit. The rppd takes 75.3 % of the power against 75.4 % from 4kTR, and the total is within 0.1 % of sqrt(kT/C). In the first cut the rppd carried 17 % of the track power at typical: the input dividers 5.9 %, the degeneration resistors of the nine transconductors 4.9 % and the core's resistors 6.3 %.

## Op-amp (th_amp)

A PMOS pair (64/0.24 um) on a PMOS tail drives cascoded NMOS loads. The loads are replicas of the output NMOS, and their gates take the common mode of the first-stage outputs through two 30 kohm rppd, so the first stage has a low common-mode impedance and a high differential one. The second stage is NMOS at L = 0.13 um with PMOS sources, compensated by a Miller capacitor and a nulling resistor. The CMFB senses the outputs through rppd and cmim and drives a correction current into the cascode sources of the first-stage loads. Its sense-side load is a mirror at DC and a diode above 3 MHz, so it has no DC offset and no slow pole near its crossover. Its tail has a bias line of its own.

| Corner | Current | DC gain | Loop unity gain, track / hold fixture | Output CM error |
|---|---|---|---|---|
| typical | 1.87 mA | 45.6 dB | 476 / 601 MHz | -4.6 mV |
| slow_hot | 1.74 mA | 43.8 dB | 375 / 470 MHz | -2.1 mV |
| slow_cold | 1.66 mA | 47.2 dB | 514 / 662 MHz | 1.1 mV |
| fast_cold | 2.06 mA | 47.5 dB | 596 / 756 MHz | -4.8 mV |

These come from `benches/blocks/amp_loop.sp` in a fixture with 0.5 pF on VG in track and 0.25 pF in hold (schematic, `signoff sim signoff/banhold.toml amp_loop --corner` at each corner). The fixture's margins are 72 to 82 degrees in hold. In the whole circuit the design changed several times (the hold latch above, the two items below, and C2, C3 and the cascodes of the review cases).

- **Hold margin in the real circuit.** In hold, VG in the whole circuit carries far less than the 0.25 pF of the fixture, so the amplifier's own loop crossed near 1.4 GHz with 51 degrees at slow_cold and 52 at fast_cold. The nulling resistor went from 3.27 to 2.7 um of rppd (about 770 ohm), which gives 59 to 72 degrees over the corners.
- **Tail bias moved with the output.** With one bias diode for the tail and the output sources, the drain overlap of the output sources moved the tail with the output common mode, a positive loop worth 3 to 4 degrees of CMFB margin. The tail now has its own diode, bypassed.

## Comparator (th_cmp)

NMOS swap switches (2.5/0.35 um) feed a pseudo-differential preamp (NMOS pair 10/0.5 um on one rppd foot with an enable switch, loads of PMOS diodes with a cross-coupled PMOS pair for a gain of 3 to 3.8), which feeds the StrongARM and its NOR latch. With en low the preamp draws nothing and both switch pairs are off, so the outputs see 4.5 fF.

| Figure (seeds 1 to 8) | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| swap residual, sigma / worst (mV) | 0.013 / 0.022 | 0.019 / 0.037 | 0.037 / 0.066 | 0.004 / 0.007 |
| one-state offset, sigma / worst (mV) | 4.37 / 9.09 | 4.50 / 9.27 | 3.66 / 7.76 | 4.30 / 9.02 |
| delay at 0.5 mV, worst (ns) | 0.62 | 1.10 | 1.33 | 0.37 |
| preamp current with en high (uA) | 47 to 52 | 34 to 40 | 24 to 26 | 64 to 67 |

These are schematic figures from `benches/blocks/cmp_decide.sp` and `cmp_kick.sp`. The comparator misses two figures of its own budget, neither of them a row: the one-state offset is 11 to 13.5 mV at 3 sigma against 10 mV, and the input noise is 0.36 to 0.57 mV rms against 0.3 mV. That figure is the preamp's .noise alone, referred to the input (`benches/cmp_noise.sp`, see the offset after calibration below), and the StrongARM's own noise is not simulated. Both searches still stay inside the DAC range, and the swap cancels everything after the switches.

- **Switch mismatch survived the swap.** The first cut had the StrongARM right behind NMOS swap switches. When the strobe rose, the input pair's channel charge pulled both gates down 150 to 180 mV, and they recovered through switches that are barely on at mid-supply. The switches' mismatch turned that into a differential error ahead of the swap, which the two searches cannot cancel (residual sigma 4.5 mV at typical, 8.1 mV at slow_cold). Wider switches, a weaker tail, kick-cancelling capacitors and CMOS switches each failed. The preamp now keeps the kick off the switches, and its own offset lies after the swap.
- **Preamp current set by VGS alone.** With its gates at VDD/2 and sources at ground, the preamp drew 134 to 414 uA and its outputs fell to 0.13 V. One rppd foot resistor under both sources now sets the current (25 to 66 uA) and leaves the differential gain alone.
- **Low preamp gain.** Diode loads at the density that keeps the outputs near 0.5 V at slow_cold gave a gain of 1.3. A cross-coupled PMOS pair at a third of the diode width raised it to 3 to 3.8.
- **Swapped inverter.** An early cut drew 16.7 mA because the swap inverter's PMOS had its pins out of order, with the body on vss.

## Trim DAC (th_dac)

Each unit is 0.5/8 um, self-cascoded by 1/4 um, so the unit current is iref/25 (0.56 uA at 14 uA). The code has seven bits and counts half steps. Bit k (k of 1 to 6) steers 2^(k-1) units to xp when high, through 1/0.5 um NMOS switches, with its own inverters for the complements. Bit 0 steers a half unit, which is two unit sources in series under a 1/8 um cascode, so it has the unit's width and foot voltage and follows iref and the unit's systematic errors as every unit does. The searches use the even codes with the half unit off, so search code k and applied code 2k are the same bits and carry the same current (search code 32 is applied code 64). Bit 0 low sends the half unit to xn, as a low bit does with its units, so the full scale is 63.5 steps and the DAC's zero lies at applied code 63.5 (search code 31.75).

| Figure | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| step (uA differential) | 1.134 | 1.119 | 1.117 | 1.151 |
| DNL over the 63 search steps (LSB) | 0.21 | 0.28 | 0.24 | 0.17 |
| half unit, mean of odd less even code (LSB) | 0.522 | 0.525 | 0.535 | 0.519 |
| worst odd code from the middle of its neighbours (LSB) | 0.13 | 0.17 | 0.15 | 0.10 |
| capacitance on X (fF) | 7.9 | 8.6 | 8.0 | 7.5 |

Schematic figures from `benches/blocks/dac_sweep.sp` with iref at 14 uA (`signoff sim signoff/banhold.toml dac_sweep --corner C`). All 128 codes are monotonic at every corner. The half unit's own error is 4 to 7 % of a half step, so most of the odd codes' distance from the middle of their neighbours is the DNL of the step they split. With seeds 1 to 8 the six-bit DAC stayed monotonic, with DNL at most 0.35 LSB (not rerun with the half unit). The half unit added 0.8 fF on X, and the settling and stability rows were not rerun for it.

- **Full scale high.** A plain mirror gave +4.3 % of full scale at typical and +7.6 % at fast_cold, because the reference diode sits at 0.36 to 0.45 V while the sink drains sit at 0.46 to 0.94 V. The self-cascoded units bring it to +2.0 % and +3.6 %.

## Calibration controller (th_cal)

The controller runs the plan's sequence in 58 cycles (1428 ns from reset release at typical in `benches/blocks/cal_cosim.sp`, with the RTL in d_cosim and kit cells at the boundary against a behavioural stand-in). Its reset release is synchronised by two flops inside the 8 settle cycles. The comparator strobe is a window from the kit's cells (a NOR of the clock and the clock through seven sg13g2_dlygate4sd3_1) gated by cmp_en, which comes from a falling-edge register, so the enable never changes while the window is open. The strobe rises 1.9 ns (fast_cold) to 4.4 ns (slow_hot) after hold begins. The trim output has seven bits in half steps. It holds the trial code on its upper six bits with bit 0 low through both searches, and then takes c1 + c2 + 1 (see below). Yosys 0.69 maps it to 147 generic cells, 32 of them flops (`synth -top th_cal`, 142 and 31 with the six-bit trim).

- **Strobe too early.** One delay cell gives 0.25 ns at fast_cold. Seven in series give 1.88 ns.
- **Lower-case path.** ngspice lower-cases the d_cosim path, so the image could not be found under a folder with capitals. The project must sit in a lower-case path, and `.ci/run` moves to one if it must.
- **Reset at time zero.** ivlng sets the inputs before the Verilog processes wait, so a reset that is low from time zero is not seen as an edge. Every deck holds rst_n low across at least one clock edge.

## Offset after calibration

A search ends on the last code below the balance, so the balance lies within the search's last step, whose middle is 2c + 1 in half steps. th_cal applies c1 + c2 + 1, the mean of the two middles, and the comparator's offset, which moves the two searches apart by equal amounts, cancels in the sum. What is left is:

- the quantisation, at most half a step for an ideal DAC,
- the DAC's bow at the applied code against the mean of the four levels that bound the two searches, which the DNL of those steps and the half unit's own error make,
- decisions that the comparator's noise turns, mostly the last ones of each search, where the held output lies within a few noise rms of the trial level.

The project's row `cal_residual` (`benches/cal_residual.py`) measures the sum. It fits the model at the corner as model_params does, runs the comparator's noise deck, and then runs th_cal against the model in Icarus (`benches/residual_tb.sv`) for 48 channel offsets evenly across +-26 steps, whose spacing puts them at every place within a step. The comparator's offsets follow a golden-ratio sequence over +-3.2 steps. The model's comparator adds a Gaussian draw at each strobe ($dist_normal, seed 7) of the rms that the noise deck gives. Each case is a calibration from reset, and its residual is the held output three cycles after cal_done. The row is the worst magnitude over the cases, at most 2 mV.

The noise figure comes from `benches/cmp_noise.sp`, a .noise of th_cmp with en high and the strobe low, so the preamplifier drives the StrongARM in reset as it does until the strobe, with its inputs at VDD/2 from ideal sources. The output density of the preamplifier (noise1 plot) is integrated from 1 kHz to 100 GHz, where the preamplifier's own pole near 1 GHz closes the band, and referred to the input through the gain at 1 MHz. Flicker noise below 10 MHz adds about 1 % at typical. The figure leaves out the StrongARM's own noise in its decision, which .noise cannot see and which the preamplifier's gain of 3 to 3.8 divides, and the channel's own held noise (below). It keeps the slow noise that the swap would partly cancel, so that part errs high.

| Term | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| search step (mV) | 1.425 | 1.438 | 1.265 | 1.439 |
| half a step, the quantisation bound (mV) | 0.71 | 0.72 | 0.63 | 0.72 |
| DNL of the search steps (LSB, mV) | 0.21, 0.30 | 0.27, 0.40 | 0.23, 0.29 | 0.17, 0.25 |
| odd code from the middle of its neighbours (LSB, mV) | 0.13, 0.18 | 0.16, 0.23 | 0.15, 0.19 | 0.11, 0.15 |
| comparator noise, input referred (uV rms) | 452 | 569 | 413 | 358 |
| preamplifier gain at 1 MHz | 3.39 | 2.96 | 3.41 | 3.84 |
| worst residual without noise (mV) | 0.68 | 0.67 | 0.60 | 0.66 |
| worst residual with the comparator's noise, row `cal_residual` (mV) | 1.11 | 1.56 | 0.97 | 1.14 |
| rms of the 48 residuals with noise (mV) | 0.44 | 0.57 | 0.39 | 0.42 |

All figures come from the model fitted to the schematic blocks and the extracted core at the corner, from `signoff sim signoff/banhold.toml cal_residual --corner C` (the step, DNL and odd-code figures are the same as model_params gives). The noiseless row is the same bench's compiled testbench run again in its run folder with +noise=0. Without noise every residual stays within the half step and the DAC's bow, and the noise adds up to 0.9 mV to the worst case. The worst case is a rare event and moves with the draws. Seeds 1 to 7 of the same 48 cases at slow_hot give 0.87 to 1.62 mV (seed 7 is the row's).

The whole channel on transistors with th_cal in d_cosim (`signoff sim signoff/banhold.toml offset --corner C --samples 4`, extracted core) gives 0.24 to 0.87 mV after calibration at typical and 0.18 to 0.61 mV at slow_hot. Its devices are silent in transient, so it sees no noise, and its figure also holds what the calibration leaves out, chiefly the input divider's mismatch (review row R10) and the comparator's swap residual. With the new devices of th_dac in the netlist, the fixed seeds no longer give the samples of the six-bit design (offset before trim 3.3 to 7.4 mV at typical, against 5.3 to 14.6 mV for the same seeds before).

- **Mean code without its half step.** Applying c1 + c2 half steps, the plain sum of the searches, puts the code at the foot of the mean step rather than its middle, so the residual of an ideal DAC lies anywhere from a whole step below the balance up to it, no better than the six-bit mean. The analysis found it first. The planted fault `tests/faults/cal_mean_rounding.patch` is that controller, and the logic bench counts 50 failures with it at typical, among them 15 residuals outside their bound (up to 1.18 mV against 0.73 mV). th_cal applies c1 + c2 + 1.
- **Six-bit mean under noise.** The previous controller, which applied (c1 + c2 + 1)/2 on the six-bit code, run in the same bench over the same 48 cases and draws, gives 1.31, 1.30, 1.17 and 1.34 mV without noise and 1.59, 2.31, 1.40 and 1.62 mV with the comparator's noise (typical, slow_hot, slow_cold, fast_cold). At slow_hot it misses the 2 mV row.
- **Bench time.** With 64 cases the bench took 147 to 154 s at slow_cold and fast_cold with two runs on the machine, too near the 3 minutes of review row R13 under CI's load. With 48 cases it takes 106 to 125 s, two runs at a time, the model fit included.
- **Channel noise left out (open).** Each held sample that the comparator decides on carries the channel's own noise, 747 to 902 uV rms over the corners from the noise bench (.noise in track plus 2kT/C_H, `signoff sim signoff/banhold.toml noise --corner C`), which is larger than the comparator's. With both in quadrature at each strobe, the 48 cases give 1.59, 1.56, 1.40 and 1.62 mV at the four corners with seed 7, but seeds 1 to 6 at slow_hot give 1.56 to 2.72 mV, and two of the seven exceed 2 mV. The row keeps the comparator's noise alone, so it does not cover this. Deciding the last bits of each search by a majority of several strobes would cut the noise's share, and the calibration has about 570 ns left within its 2 us.
