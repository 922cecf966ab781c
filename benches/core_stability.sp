Banhold core alone, the op-amp's loop in hold through the hold capacitors
.include $ROOT/spice/th_shift.sp
.include $ROOT/spice/th_gm.sp
.include $ROOT/spice/th_bias.sp
.include $ROOT/spice/th_dac.sp

* SUPPLY, BIAS AND CLOCK
* The clock source holds the hold level through the bench's 50 ohm.
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Vclk clk_src 0 dc 0
Rclk clk_src clk 50
Xbias ibias ibamp ibx ibt ibcg idac vcm vscm vdd 0 th_bias

* X LOADS
* The eight transconductors and the DAC load X as in the channel, with the wire
* estimates of th_open. The G_min gates
* sit at the tap level of a quiet input; the others take the core's own taps.
Vinp inp_src 0 dc {vdd/2}
Vinn inn_src 0 dc {vdd/2}
Rinp inp_src vinp 50
Rinn inn_src vinn 50
Xhi hi vdd 0 sg13g2_tiehi
Xlo lo vdd 0 sg13g2_tielo
Xshift vinp vinn minp minn lo vdd 0 th_shift
Xmin1 minp minn xn xp ibias 0 th_gm
Xmin2 minp minn xn xp ibias 0 th_gm
Xmin3 minp minn xn xp ibias 0 th_gm
Xmin4 minp minn xn xp ibias 0 th_gm
Xmfb1 mfbp mfbn xn xp ibias 0 th_gm
Xmfb2 mfbp mfbn xn xp ibias 0 th_gm
Xmfb3 mfbp mfbn xn xp ibias 0 th_gm
Xmff1 mffp mffn xn xp ibias 0 th_gm
Xdac xp xn idac hi lo lo lo lo lo lo vdd 0 th_dac
Cwxp xp 0 60f
Cwxn xn 0 60f
Cwmfbp mfbp 0 50f
Cwmfbn mfbn 0 50f
Cwmffp mffp 0 40f
Cwmffn mffn 0 40f
Cwminp minp 0 70f
Cwminn minn 0 70f

* CORE
* Every loop-break pair is closed but the hold capacitors' one.
Xcore xp xn voutp voutn voutp voutn chp chn acm acm lcm lcm sp sn sp sn mfbp mfbn mffp mffn clk vscm vcm ibamp ibx ibt ibcg
+ vdd 0 th_core
Clp voutp 0 0.5p
Cln voutn 0 0.5p

* BREAK
Vchp voutp chp dc 0 ac 0
Vchn voutn chn dc 0 ac 0
Ichp 0 chp dc 0 ac 0
Ichn 0 chn dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
alter @vchp[acmag] = 0.5
alter @vchn[acmag] = 0.5
alter @vchn[acphase] = 180
ac dec 20 10k 10g
let xd = v(chp) - v(chn)
let yd = v(voutp) - v(voutn)
let izd = i(vchp) - i(vchn)
wrdata amp_v.txt xd yd izd
alter @vchp[acmag] = 0
alter @vchn[acmag] = 0
alter @ichp[acmag] = 0.5
alter @ichn[acmag] = 0.5
alter @ichn[acphase] = 180
ac dec 20 10k 10g
let xd = v(chp) - v(chn)
let yd = v(voutp) - v(voutn)
let izd = i(vchp) - i(vchn)
wrdata amp_i.txt xd yd izd
.endc
.end
