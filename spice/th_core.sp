.subckt th_core xp xn voutp voutn fbp fbn chp chn acmo acmi sp sn ssp ssn mfbp mfbn mffp mffn clk vscm vcm ibamp ibx ibcg vdd vss

* INTEGRATOR
* VG takes the top plate, so the bottom plate's parasitic sits on the output side.
* The loop-break pairs (fb, ch, acm, S and its sensing gates) are tied at the top
* level and opened only by the stability testbench.
Xamp vgn vgp voutp voutn vcm ibamp acmo acmi vdd vss th_amp
XC1 vgp chp cap_cmim w=23u l=23u ; 0.8 pF, kT/C of 72 uV a side
XC2 vgn chn cap_cmim w=23u l=23u ; matched to XC1

* STEERING
Xsteer xp xn vgp vgn clk vscm sp sn ssp ssn ibx ibcg vdd vss th_steer

* FEEDBACK NETWORKS
* The feedback divider is the input divider with its gate switches held closed, so
* both paths have the same tap response.
Xshift fbp fbn mfbp mfbn vss vdd vss th_shift
Xlead fbp fbn mffp mffn vdd vss th_lead

* WIRE ESTIMATES
Cwvgp vgp vss 20f
Cwvgn vgn vss 20f
Cwop voutp vss 30f
Cwon voutn vss 30f

.ends th_core
