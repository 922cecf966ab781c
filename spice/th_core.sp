.subckt th_core xp xn voutp voutn fbp fbn chp chn acmo acmi lcmo lcmi sp sn ssp ssn mfbp mfbn mffp mffn clk vscm vcm ibamp ibx ibcg vdd vss

* INTEGRATOR
* VG takes the top plate, so the bottom plate's parasitic sits on the output side.
* The loop-break pairs (fb, ch, acm, lcm, S and its sensing gates) are tied at the top
* level and opened only by the stability testbench.
Xamp vgn vgp voutp voutn vcm ibamp acmo acmi lcmo lcmi vdd vss th_amp
XC1A vgp chp cap_cmim w=11.5u l=11.5u ; 0.8 pF in four units, kT/C of 72 uV a side
XC1B vgp chp cap_cmim w=11.5u l=11.5u ; unit of XC1, common centroid with XC2
XC1C vgp chp cap_cmim w=11.5u l=11.5u ; unit of XC1
XC1D vgp chp cap_cmim w=11.5u l=11.5u ; unit of XC1
XC2A vgn chn cap_cmim w=11.5u l=11.5u ; matched to XC1A
XC2B vgn chn cap_cmim w=11.5u l=11.5u ; matched to XC1B
XC2C vgn chn cap_cmim w=11.5u l=11.5u ; matched to XC1C
XC2D vgn chn cap_cmim w=11.5u l=11.5u ; matched to XC1D

* HOLD KEEPERS
* In hold VG has no other DC path, so the operating point there was undefined. About
* 1 Mohm each to S, which sits at the S common mode in hold, leaks under 0.1 mV from C_H
* in a hold phase.
XMkp vgp vdd sp vss sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as the dump keepers, shorted in track
XMkn vgn vdd sn vss sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matched to XMkp

* STEERING
Xsteer xp xn vgp vgn clk vscm sp sn ssp ssn ibx ibcg vdd vss th_steer

* FEEDBACK NETWORKS
* The feedback divider is the input divider with its gate switches held closed, so
* both paths have the same tap response.
Xshift fbp fbn mfbp mfbn vss vdd vss th_shift
Xlead fbp fbn mffp mffn vdd vss th_lead

* TAP COMPENSATION
* The drawn taps of the feedback divider carry about 50 fF of wiring each, which its
* own capacitors do not cover, and the tap lag left a slow tail in the step.
XCcp fbp mfbp cap_cmim w=7.5u l=7.5u ; 85 fF, set on the extracted settling at slow_hot
XCcn fbn mfbn cap_cmim w=7.5u l=7.5u ; matched to XCcp

.ends th_core
