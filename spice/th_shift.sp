.subckt th_shift inp inn outp outn cal vdd vss

* DIVIDERS TOWARD VDD
* Each leg is four 32 um segments in series, so the drawn divider can place the
* segments of both sides alternately with one centroid per leg. The legs carry
* 0.1 mA, which halves their noise at the gates and the time constant of their
* own distributed capacitance against the first cut's 5.9 kohm.
XR1A inp r1a vss rppd w=11.3u l=32u b=0 ; 2.95 kohm leg, ratio 0.5, 1440 um2 so the taps match to 0.1 mV
XR1B r1a r1b vss rppd w=11.3u l=32u b=0 ; second segment of the leg
XR1C r1b r1c vss rppd w=11.3u l=32u b=0 ; third segment
XR1D r1c tapp vss rppd w=11.3u l=32u b=0 ; fourth segment
XR2A tapp r2a vss rppd w=11.3u l=32u b=0 ; matched to XR1A
XR2B r2a r2b vss rppd w=11.3u l=32u b=0 ; matched to XR1B
XR2C r2b r2c vss rppd w=11.3u l=32u b=0 ; matched to XR1C
XR2D r2c vdd vss rppd w=11.3u l=32u b=0 ; matched to XR1D
XR3A inn r3a vss rppd w=11.3u l=32u b=0 ; matched to XR1A
XR3B r3a r3b vss rppd w=11.3u l=32u b=0 ; matched to XR1B
XR3C r3b r3c vss rppd w=11.3u l=32u b=0 ; matched to XR1C
XR3D r3c tapn vss rppd w=11.3u l=32u b=0 ; matched to XR1D
XR4A tapn r4a vss rppd w=11.3u l=32u b=0 ; matched to XR1A
XR4B r4a r4b vss rppd w=11.3u l=32u b=0 ; matched to XR1B
XR4C r4b r4c vss rppd w=11.3u l=32u b=0 ; matched to XR1C
XR4D r4c vdd vss rppd w=11.3u l=32u b=0 ; matched to XR1D
XC1 inp tapp cap_cmim w=12.5u l=12.5u ; 236 fF, equal to the load of the tap itself, so the divider stays flat to 1 GHz
XC2 inn tapn cap_cmim w=12.5u l=12.5u ; matched to XC1
XC3 inp tapp cap_cmim w=7.5u l=7.5u ; 85 fF more for the gate-side load of gates and route, kept off the gate side so that open switches isolate the gates
XC4 inn tapn cap_cmim w=7.5u l=7.5u ; matched to XC3

* CALIBRATION CONTROL
XM1 cal_b cal vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
XM2 cal_b cal vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter

* GATE SWITCHES
* The switches sit between the taps and the transconductor gates, where no DC
* current flows, so they add no distortion. At the divider inputs they carried
* the divider current and their resistance moved with the common mode (HD3 from
* -47 to -66 dBc over VDD/2 +-50 mV). The feedback copy keeps them closed.
XM3 tapp cal outp vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; about 0.45 kohm at a 0.81 V tap, its noise at the gates under the legs'
XM4 tapn cal outn vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; matched to XM3

* INPUT SHORT
* In calibration the gates leave the taps and both take the taps' mean, which holds
* the common mode while the tone at the pins cancels. The mean is disconnected in
* normal operation, where it would load the taps of this copy alone.
XM5 tapp cal_b avgp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; only a 49 kohm path to switch
XM6 tapn cal_b avgn vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched to XM5
XR5A avgp r5a vss rppd w=1u l=47.5u b=0 ; 49 kohm in four segments, a light load on the taps
XR5B r5a r5b vss rppd w=1u l=47.5u b=0 ; second segment
XR5C r5b r5c vss rppd w=1u l=47.5u b=0 ; third segment
XR5D r5c mid vss rppd w=1u l=47.5u b=0 ; fourth segment
XR6A avgn r6a vss rppd w=1u l=47.5u b=0 ; matched to XR5A
XR6B r6a r6b vss rppd w=1u l=47.5u b=0 ; matched to XR5B
XR6C r6b r6c vss rppd w=1u l=47.5u b=0 ; matched to XR5C
XR6D r6c mid vss rppd w=1u l=47.5u b=0 ; matched to XR5D
XM7 mid cal_b outp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; ties a gate to the mean in calibration
XM8 mid cal_b outn vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched to XM7

.ends th_shift
