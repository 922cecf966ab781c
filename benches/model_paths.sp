Banhold model characterisation, the three transconductor paths, the lead network and C_H

* The channel of th_open in track, each path's output through its own ammeter into X.
* Each path's current is read against its own input (vin for G_min, vout for G_mfb and
* G_mff), so X moves as it does in the channel and the loop holds the op-amp's operating
* point. With X forced instead, th_core's operating point needed the transient fallback
* at slow_cold.

Vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Vclk clk 0 {vdd}
Xhi hi vdd 0 sg13g2_tiehi
Xlo lo vdd 0 sg13g2_tielo
Xcmpload cmp_load cmp_q vdd 0 sg13g2_buf_1

* DIFFERENTIAL INPUT THROUGH 50 OHM A SIDE
Vd vd 0 dc 0 ac 1
Vcmi cmi 0 {vdd/2}
Einp inp_src cmi vd 0 0.5
Einn inn_src cmi vd 0 -0.5
Rinp inp_src vinp 50
Rinn inn_src vinn 50

* CHANNEL
Xbias ibias ibamp ibx ibt ibcg idac vcm vscm vdd 0 th_bias
Xshift vinp vinn minp minn lo vdd 0 th_shift
Xmin1 minp minn a1n a1p ibias 0 th_gm
Xmin2 minp minn a1n a1p ibias 0 th_gm
Xmin3 minp minn a1n a1p ibias 0 th_gm
Xmin4 minp minn a1n a1p ibias 0 th_gm
Xmfb1 mfbp mfbn a2n a2p ibias 0 th_gm
Xmfb2 mfbp mfbn a2n a2p ibias 0 th_gm
Xmfb3 mfbp mfbn a2n a2p ibias 0 th_gm
Xmff1 mffp mffn a3n a3p ibias 0 th_gm
Xcore xp xn voutp voutn voutp voutn voutp voutn acm acm lcm lcm sp sn sp sn mfbp mfbn mffp mffn clk vscm vcm ibamp ibx ibt ibcg
+ vdd 0 th_core
Xdac xp xn idac hi lo lo lo lo lo lo vdd 0 th_dac
Xcmp voutp voutn lo lo lo cmp_q vdd 0 th_cmp
Cwxp xp 0 60f
Cwxn xn 0 60f
Cwmfbp mfbp 0 50f
Cwmfbn mfbn 0 50f
Cwmffp mffp 0 40f
Cwmffn mffn 0 40f
Cwminp minp 0 70f
Cwminn minn 0 70f
Clp voutp 0 0.5p
Cln voutn 0 0.5p

* AMMETERS, CURRENT DELIVERED TO X
V1p xp a1p 0
V1n xn a1n 0
V2p xp a2p 0
V2n xn a2n 0
V3p xp a3p 0
V3n xn a3n 0

* ONE SIDE OF C_H, FOUR UNITS AS IN THE CORE
Vch ch 0 dc 0 ac 1
XCh1 ch 0 cap_cmim w=13.9u l=13.9u
XCh2 ch 0 cap_cmim w=13.9u l=13.9u
XCh3 ch 0 cap_cmim w=13.9u l=13.9u
XCh4 ch 0 cap_cmim w=13.9u l=13.9u

.options method=gear

.control
set wr_singlescale
set wr_vecnames

dc Vd -0.4 0.4 10m
let vdiff = v(vd)
let vout = v(voutp) - v(voutn)
let i_min = -(i(v1p) - i(v1n))
let i_fb = -(i(v2p) - i(v2n))
let i_ff = -(i(v3p) - i(v3n))
wrdata paths_dc.txt vdiff vout i_min i_fb i_ff

* Each path's admittance against its own input, and the lead network's gate voltage
ac dec 20 1meg 3g
let vout = v(voutp) - v(voutn)
let i_min = -(i(v1p) - i(v1n))
let i_fb = -(i(v2p) - i(v2n)) / vout
let i_ff = -(i(v3p) - i(v3n)) / vout
let lead = (v(mffp) - v(mffn)) / vout
let i_ch = i(vch)
set wr_complex
wrdata paths_ac.txt i_min i_fb i_ff lead i_ch

* ADMITTANCE ABOUT +-0.2 V
* Its imaginary part moving with the level is each path's nonlinear capacitance.
ac lin 3 5meg 15meg
let vout = v(voutp) - v(voutn)
let i_min = -(i(v1p) - i(v1n))
let i_fb = -(i(v2p) - i(v2n)) / vout
let i_ff = -(i(v3p) - i(v3n)) / vout
wrdata paths_ac_zero.txt i_min i_fb i_ff
alter vd dc = 0.2
ac lin 3 5meg 15meg
let vout = v(voutp) - v(voutn)
let i_min = -(i(v1p) - i(v1n))
let i_fb = -(i(v2p) - i(v2n)) / vout
let i_ff = -(i(v3p) - i(v3n)) / vout
wrdata paths_ac_plus.txt i_min i_fb i_ff
alter vd dc = -0.2
ac lin 3 5meg 15meg
let vout = v(voutp) - v(voutn)
let i_min = -(i(v1p) - i(v1n))
let i_fb = -(i(v2p) - i(v2n)) / vout
let i_ff = -(i(v3p) - i(v3n)) / vout
wrdata paths_ac_minus.txt i_min i_fb i_ff
.endc
.end
