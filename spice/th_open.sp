.subckt th_open vinp vinn voutp voutn fbp fbn chp chn acmo acmi lcmo lcmi sp sn ssp ssn clk ibias cal cmp_clk cmp_swap cmp_q
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss

* BIAS
Xbias ibias ibamp ibx ibt ibcg idac vcm vscm vdd vss th_bias

* INPUT PATH, G_MIN
Xshift vinp vinn minp minn cal vdd vss th_shift
Xmin1 minp minn xn xp ibias vss th_gm
Xmin2 minp minn xn xp ibias vss th_gm
Xmin3 minp minn xn xp ibias vss th_gm
Xmin4 minp minn xn xp ibias vss th_gm

* FEEDBACK, G_MFB
Xmfb1 mfbp mfbn xn xp ibias vss th_gm
Xmfb2 mfbp mfbn xn xp ibias vss th_gm
Xmfb3 mfbp mfbn xn xp ibias vss th_gm

* FEEDFORWARD, G_MFF, ONE UNIT AT HALF OF VOUT
Xmff1 mffp mffn xn xp ibias vss th_gm

* CORE
Xcore xp xn voutp voutn fbp fbn chp chn acmo acmi lcmo lcmi sp sn ssp ssn mfbp mfbn mffp mffn clk vscm vcm ibamp ibx ibt ibcg
+ vdd vss th_core

* TRIM
Xdac xp xn idac trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss th_dac
Xcmp voutp voutn cmp_clk cmp_swap cal cmp_q vdd vss th_cmp

* WIRE ESTIMATES
* Routes from the floorplan in doc/design_notes.md, at 0.15 fF/um. X runs past eight
* transconductors and the DAC. The gate lines run from the core's divider and lead
* network to their units, and minp also carries the input divider's own tap wiring,
* taken as that of the drawn copy.
Cwxp xp vss 60f
Cwxn xn vss 60f
Cwmfbp mfbp vss 50f
Cwmfbn mfbn vss 50f
Cwmffp mffp vss 40f
Cwmffn mffn vss 40f
Cwminp minp vss 70f
Cwminn minn vss 70f

.ends th_open
