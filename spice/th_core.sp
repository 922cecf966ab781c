.subckt th_core xp xn voutp voutn fbp fbn chp chn acmo acmi lcmo lcmi sp sn ssp ssn mfbp mfbn mffp mffn clk vscm vcm ibamp ibx ibt ibcg vdd vss

* INTEGRATOR
* VG takes the top plate, so the bottom plate's parasitic sits on the output side.
* The loop-break pairs (fb, ch, acm, lcm, S and its sensing gates) are tied at the top
* level and opened only by the stability testbench.
Xamp vgn vgp voutp voutn vcm ibamp acmo acmi lcmo lcmi vdd vss th_amp
XC1A vgp chp cap_cmim w=13.9u l=13.9u ; 1.17 pF in four units, scaled with G_meff so the loop keeps its crossover
XC1B vgp chp cap_cmim w=13.9u l=13.9u ; unit of XC1, common centroid with XC2
XC1C vgp chp cap_cmim w=13.9u l=13.9u ; unit of XC1
XC1D vgp chp cap_cmim w=13.9u l=13.9u ; unit of XC1
XC2A vgn chn cap_cmim w=13.9u l=13.9u ; matched to XC1A
XC2B vgn chn cap_cmim w=13.9u l=13.9u ; matched to XC1B
XC2C vgn chn cap_cmim w=13.9u l=13.9u ; matched to XC1C
XC2D vgn chn cap_cmim w=13.9u l=13.9u ; matched to XC1D

* HOLD KEEPERS
* In hold VG has no other DC path, so the operating point there was undefined. In hold
* the error current crosses the dump switches, so S sits 0.6 to 2.1 mV from VG at full
* scale, and the keepers of about 1 Mohm leak some 2 nA, 24 uV of droop in a hold phase.
XMkp vgp vdd sp vss sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as the dump keepers, shorted in track
XMkn vgn vdd sn vss sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matched to XMkp

* STEERING
Xsteer xp xn vgp vgn clk vscm sp sn ssp ssn ibx ibt ibcg vdd vss th_steer

* FEEDBACK NETWORKS
* The feedback divider is the input divider with its gate switches held closed. Both
* copies carry the same tap compensation, sized for the gate side of the taps and placed
* on the taps themselves.
Xshift fbp fbn mfbp mfbn vss vdd vss th_shift
Xlead fbp fbn mffp mffn vdd vss th_lead

.ends th_core
