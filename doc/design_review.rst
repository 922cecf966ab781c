Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who worked
concrete cases through it by hand. Each finding below was fixed in the plan or
kept with its reason, and each names the bench or run that now covers it. A
second reading of the plan (row S1) came after the first circuits existed, and
a review of the drawn core, the model and the logic (rows D) after the channel
had landed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A lead zero at 80 MHz with its pole at 320 MHz leaves a closed-loop root
       near 0.64e9 rad/s that carries most of the step, so a 0.5 V step needs
       13.6 ns at slow_hot against 12.5 ns.
     - serious
     - The zero sits at the crossover and the pole about four times higher
       (th_lead, 154 MHz). Settling is judged on the closed-loop step.
     - ``settling.error_mv`` and ``settling.tail_tau_ns`` at every corner
   * - R2
     - With G_mfb equal to G_min and a DC path through the lead, G_meff(0) is
       1.24 G_min, the gain is -0.81 and the margin falls to about 34 degrees.
     - serious
     - One unit cell in 4:3:2 instances, with th_lead at half the DC ratio of
       th_shift, so G_meff(0) equals G_min.
     - ``tone.gain`` and ``stability.fc_track_mhz``
   * - R3
     - Real VG capacitance (0.7 pF) puts the amplifier's closed-loop pole at
       320 to 355 MHz and the track margin near 50 degrees.
     - serious
     - VG capacitance budgeted, amplifier loop above 560 MHz, short L in the
       cascodes and switches.
     - ``stability.pm_track_deg``, ``stability.fc_amp_mhz`` (beta x GBW) and
       ``stability.x_pole_mhz``
   * - R4
     - A second stage at L = 0.5 um on 1.3 pF of output load gives p2 near
       520 MHz and 46 to 50 degrees.
     - serious
     - Second stage at short L, 2.0 mA for th_amp, output load listed.
     - ``stability.pm_amp_deg`` at every corner
   * - R5
     - One code moves the differential output by twice the per-side step, and
       a step taken from the bench current does not follow G_meff, so the
       residual reaches 3.5 mV.
     - serious
     - One code is 1 mV differential, the DAC current is VDD/4 across an rppd,
       and the applied code is (c1 + c2 + 1)/2.
     - ``offset.offset_after_mv`` at every corner with mismatch, and the
       logic bench's sweep across one step (``logic.failures``)
   * - R6
     - The S common-mode loop sees about 1.05 pF in track and 0.1 pF in hold, so
       a loop with 76 degrees in track keeps about 25 in hold.
     - serious
     - One shared dump node with 1.2 pF, so both states load the loop alike.
     - ``stability.pm_cmfb_steer_deg``, the lower of track and hold, and
       ``startup.s_cm_error_mv``
   * - R7
     - The feedforward pair at fast_cold leaves saturation when X is set from a
       ground-referenced cascode gate.
     - serious at fast_cold
     - X is set from VDD through a cascode replica. The first circuit put X at
       VDD - 0.3 V rather than VDD - 0.2 V, because the sources at X fell out of
       saturation at 0.2 V.
     - ``tone.gmin_headroom_mv`` and ``tone.gmff_headroom_mv`` at fast_cold
   * - R8
     - A capacitor across the VDD leg of the lead divider makes a lag.
     - minor
     - The capacitor bridges the leg from the output to the tap.
     - The track-loop phase in ``stability.pm_track_deg``
   * - R9
     - At slow_cold a switch at 0.3 V needs 0.95 V of gate, so phases crossing
       at 60 to 75 % leave both switches off for about 70 ps.
     - minor
     - The drivers raise the incoming gate at once and drop the outgoing one
       after a delay line (make before break).
     - ``settling.both_off_ps``, ``settling.overlap_ps`` and
       ``settling.s_excursion_mv`` at slow_cold and fast_cold
   * - R10
     - A short across the divider outputs misses the dividers' own mismatch.
     - minor
     - The plan's fix put the short ahead of the dividers, which needs a switch
       in series with each divider input. That switch carried the divider
       current and set the distortion (HD3 of -47 to -66 dBc over the input
       common-mode range), so the switches now sit between the taps and the
       gates. The input divider is left outside the calibration, and its legs
       are 8/180 um so that the taps match to 0.1 mV sigma (0.2 mV at the
       output), with a capacitor across each input leg to keep the tap flat.
     - ``offset.offset_after_mv`` with mismatch at every corner
   * - R11
     - The noise stretch row is out of reach with 1.75 mA in the PMOS sources
       at X under 0.2 V of headroom.
     - minor, stretch
     - None within the power and headroom budgets. The row stays printed.
     - ``noise.noise_uv`` with its budget by block, and the project's row
       ``noise_corners`` at every corner
   * - R12
     - Tails at 21 um2 give 26 mV of 3 sigma offset, which with the comparator
       saturates the search.
     - minor
     - Matched area reserved for tails, sources and sinks.
     - ``offset.offset_before_mv`` at every corner
   * - R13
     - About 52 whole-circuit runs fit the CI budget only if each stays under
       about 3.5 minutes.
     - minor
     - Each whole-circuit run is kept to 3 minutes on one thread, and faults aim
       at short benches.
     - Run times in the README
   * - S1
     - With a tone at the pins when reset is released, a switch across the pins
       behind 50 ohm per side leaves 23 mV peak, which the search trims as
       offset. A bench with a quiet source never sees it.
     - serious
     - In calibration, switches open between the divider taps and the G_min
       gates and tie both gates to the mean of the two taps, where the tone
       cancels. The feedback divider has the same switches, held closed. No
       switch carries signal current.
     - ``offset.offset_after_mv``, run with a full-scale tone at the pins, and
       the project's row ``input_short`` on ``offset.short_leak_mv``, the tone
       that reaches the G_min gates while the search runs
   * - C1
     - The untrimmed output offset is 9.9 mV sigma at typical (40 seeds) and
       the comparator adds 4.4 mV, so a search sees about 12 mV sigma against
       +-32 mV of range, about 2.6 sigma. Roughly one channel in a hundred or
       two would clip and miss the 2 mV offset row, which four seeds cannot
       show.
     - serious
     - The trim step no longer follows VDD. Two thirds of the DAC current come
       from the bias line and a third from VDD/4 across an rppd, so the step is
       1.24 to 1.49 mV over the corners (was 0.88 to 1.19 mV, schematic
       ``trim_range`` runs of 30 seeds). The sources at X
       are ten units a side, because the kit draws one length error for each
       instance. The residual after trim is at most one step, 1.47 mV, against
       the 2 mV row.
     - The project's rows ``trim_range`` (sigma of 4.5 times the root mean
       square of the two searches over the 31.5 codes to either end, at most 1)
       and ``trim_margin`` (codes left by the farther search), 30 fixed seeds at
       every corner, and ``offset.offset_after_mv`` for the residual
   * - C2
     - The CMFB tail of th_amp had VDS - VDSAT of -4 mV at typical, -91 mV at
       slow_hot and -71 mV at slow_cold.
     - serious
     - The tail has its own bias line from a diode at its density, and at
       84/0.5 um it runs near its weak-inversion floor. Every device meant to
       be saturated is now judged, and the ones meant for triode are named in
       the testbench with their reason.
     - The project's row ``headroom``, the least VDS - VDSAT over every MOS of
       the channel at 0 and +-0.25 V, at every corner
   * - C3
     - In hold the op-amp's common-mode loop read a gain of about 332 at 177
       degrees at 10 kHz. Output common mode moved the floating VG through C_H
       and starved the PMOS pair (a right-half-plane pole), and the margin
       script printed 64.8 degrees for it.
     - serious
     - The first-stage loads are replicas of the output NMOS with their gates at
       the common mode of the first-stage outputs, so the first stage has a low
       common-mode impedance. The cross-coupled pair is gone. The inner loop
       now has a gain of 0.11 to 0.27, and the CMFB loop in hold starts near 0
       degrees (schematic ``stability`` runs at the four corners). The margin script fails when the phase at its lowest frequency
       is more than 90 degrees from 0.
     - ``stability.pm_cmfb_load_deg`` (project row ``pm_cmfb_load``), the
       project's rows ``clock_stop_sample`` and ``clock_stop_cm``, and a unit
       test on a loop with a right-half-plane pole
   * - C4
     - At ff, 1.08 V, 105 C the hold-state AC runs of the stability bench
       converged only through ngspice's transient fallback.
     - minor
     - Two long NMOS keepers (0.15/20 um, gate at VDD) tie VG to S, as the dump
       keepers do, so VG has a DC path in hold. The bench fails when a log
       shows the transient fallback.
     - ``stability`` at every corner and at the crossings
   * - C5
     - A second corner runner wrote its own library lines and left some out.
     - minor
     - Each block deck is a bench of ``signoff/banhold.toml`` with no row, and
       the runner is gone.
     - ``make char``
   * - C6
     - At 105 C the rppd model printed hundreds of "greater than vmax" warnings
       a run.
     - minor
     - None needed. The warning fires only beyond the model's default vmax of
       9.9e9 V, which only a diverging Newton iterate of an operating point
       reaches. In the final sign-off run it never appears inside a transient
       after its initial solution, and no resistor is near its rating in a
       converged operating point.
     - The design notes
   * - D1
     - The noise testbench took each device's share from the integrated
       entries of ngspice's noise2 plot, which are wrong for the kit's OSDI
       devices. On the channel at typical their squares added to about 14 mV
       against an onoise_total of 0.87 mV, and the budget put 55 % of the
       estimate in the op-amp output stage.
     - serious
     - The testbench also writes the noise1 densities and the expanded listing
       of the same run. Each device's density is integrated in power, the
       entries must add up to onoise_spectrum within 1 % at every frequency and
       in the integral, and the integral must agree with onoise_total within
       1 %. Devices are grouped by block, the extracted core's resistors by the
       nets at the ends of their chains of segments, and C_H is read from the
       netlist. In the first cut the sources at X carried 40 % of the power and
       the output stage 1.9 % (extracted, typical). The channel was then
       redesigned against that budget in five recorded attempts, from 879 to
       658 uV at typical; the budget by hand and the reason that 200 uV stays
       out of reach within the power row are in the design notes.
     - ``tests/test_noise.py`` (two resistors and an rppd charging a cmim in
       ngspice, entries that do not add up, missing and garbled files), the
       project's row ``noise_corners`` and the design notes
   * - D2
     - The trim step is 1.26 to 1.44 mV, and the applied mean code
       (c1 + c2 + 1)/2 leaves up to a whole step beside the balance. DNL (up to
       0.27 LSB) and the comparator's noise (0.36 to 0.57 mV rms), which the
       noiseless transient runs never see, add to it. With 24 mismatch samples
       at slow_hot the worst residual was already 1.43 mV against 2 mV.
     - serious
     - The applied code has seven bits in half steps, on a DAC with a half-unit
       cell (two unit sources in series under a cascode of twice the unit's
       length) that follows iref as every unit does. The half unit is off in
       the searches, so search code 32 and applied code 64 carry the same
       current, and th_cal applies c1 + c2 + 1 half steps, the mean of the
       middles of the two searches' last steps. An ideal DAC then leaves at most
       half a step. The residual budget is in the design notes.
     - The project's row ``cal_residual`` at every corner (th_cal against the
       model fitted at the corner, 48 offsets across the range, the
       comparator's noise from its preamplifier's .noise drawn at each strobe
       from a fixed seed), ``offset.offset_after_mv``, the logic bench's
       residual bound, and the planted fault ``cal_mean_rounding``
   * - D3
     - th_open estimated only X. The gate lines from the drawn core to the
       schematic units (mfbp, mfbn, mffp, mffn), the input path (minp, minn)
       and the input divider's taps carried no wiring, while the tap
       compensation in th_core served the feedback divider alone.
     - serious
     - Routes from a floorplan at 0.15 fF/um: 50 fF on mfbp and mfbn, 40 fF
       on mffp and mffn, 70 fF on minp and minn (the route and the tap wiring
       of the drawn copy). The 85 fF compensation is now part of th_shift
       (XC3, XC4, on the taps beside XC1), so both copies carry it, and the
       halved divider legs make
       settling nearly independent of the tap load (0.010 to 0.028 mV at
       slow_hot for 0 to 100 fF more on each feedback tap, schematic).
     - ``settling.error_mv`` and ``stability.pm_track_deg`` at every corner on
       the extracted core, and ``tests/test_replicas.py`` for the decks that
       rebuild th_open
   * - D4
     - At ff, 1.08 V, 105 C with bcs passives a 0.5 Vpp tone at 19.06 MHz drove
       the G_mff pairs out of saturation at its peak (about -5 mV), where the
       DC headroom row read 9.7 mV.
     - minor
     - The equal-leg lead puts the G_mff gates at 0.75 VDD with G_min's. The
       headroom that gave was shared with the degenerated sources at X, and X
       was set so that the pairs keep 25.7 and 26.2 mV near Nyquist at that
       crossing (schematic).
     - ``make crossings`` with ``benches/tone_nyquist.sp`` and its headroom
       figures at every crossing (``doc/crossings.md``), and the tone bench's
       ``gmin_headroom_mv`` and ``gmff_headroom_mv`` at every corner
   * - D5
     - Comments that the sizes contradict: th_amp's CMFB diode and its
       correction sources carry different currents in one size, XRcb drops
       more than 0.18 V, the first stage's differential load is its 30 kohm
       sense resistors, th_steer's reference diode has far more VDS than the
       sources, th_core's two dividers no longer have the same tap response,
       and the keeper leak in hold was argued from the wrong current.
     - minor
     - Each comment rewritten from an operating point at the four corners
       (XMcmdiode 23 to 46 uA against 49 to 64 uA in XMcmoutp, XRcb 0.20 to
       0.24 V, the diode's VDS 0.18 to 0.38 V above the sources'). The keeper
       leak comes from the hold error current through the dump switches,
       which holds S 0.6 to 2.1 mV from VG at full scale, so each keeper
       leaks about 2 nA and the held output droops 24 uV in a hold phase
       (schematic, typical).
     - Reading, against the runs named in the comments and the design notes
   * - D6
     - The decimal-point fault rewrote its device's comment, the DAC fault
       described a patch other than its own, and the tap-capacitor fault did
       not say that it also moves the input copy of th_shift.
     - minor
     - The decimal-point fault changes the length alone (0.8 um for 8 um) and
       leaves the comment as it was. The DAC fault states the width and
       fingers that it draws. The tap-capacitor fault says that the shared
       th_shift changes the undrawn input copy too. On the redesigned channel
       it takes pm_track to 51.4 to 52.9 degrees, so the faults check now
       catches it.
     - The faults check of ``signoff run``; reading
   * - D7
     - The finger folding would count a device whose drain and source share a
       net twice, its junction area added to both. The mean network of
       th_shift (avgp, avgn, mid) floats in normal operation.
     - minor
     - The folding stops with an error on such a device, drawn or in the
       schematic. No device of the core has one. The floating network was
       kept: offset runs at slow_cold and fast_cold with its nodes started at
       0 V, at their operating point and at VDD gave the same offset after
       trim to 0.1 uV and the same tone at the G_min gates, and its switches
       stay off.
     - ``tests/test_merge_fingers.py`` and the design notes
   * - D8
     - th_cal runs once, so a code held while the supply and temperature move
       can leave more than 2 mV.
     - minor
     - The datasheet says where the code holds and that rst_n must be asserted
       again after a move.
     - No bench; reading
