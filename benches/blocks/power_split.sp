Banhold supply power by block, tone applied, clock running

* The channel of th_open with each block fed from its own ammeter, so that its nets
* stay those of th_open and th_top.

.param fin=4.6875e6 peak=0.125 period=25n

Vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Vclk clk_src 0 pulse({vdd} 0 12.5n 100p 100p 12.4n {period})
Rclk clk_src clk 50
Vinp inp_src 0 sin({vdd/2} {peak} {fin})
Vinn inn_src 0 sin({vdd/2} {-peak} {fin})
Rinp inp_src vinp 50
Rinn inn_src vinn 50
Xhi hi vdd 0 sg13g2_tiehi
Xlo lo vdd 0 sg13g2_tielo
Xcmpload cmp_load cmp_q vdd 0 sg13g2_buf_1

* AMMETERS
Vbias vdd vdd_bias 0
Vshift vdd vdd_shift 0
Vcore vdd vdd_core 0
Vdac vdd vdd_dac 0
Vcmp vdd vdd_cmp 0

* CHANNEL
Xbias ibias ibamp ibx ibt ibcg idac vcm vscm vdd_bias 0 th_bias
Xshift vinp vinn minp minn lo vdd_shift 0 th_shift
Xmin1 minp minn xn xp ibias 0 th_gm
Xmin2 minp minn xn xp ibias 0 th_gm
Xmin3 minp minn xn xp ibias 0 th_gm
Xmin4 minp minn xn xp ibias 0 th_gm
Xmfb1 mfbp mfbn xn xp ibias 0 th_gm
Xmfb2 mfbp mfbn xn xp ibias 0 th_gm
Xmfb3 mfbp mfbn xn xp ibias 0 th_gm
Xmff1 mffp mffn xn xp ibias 0 th_gm
Xcore xp xn voutp voutn voutp voutn voutp voutn acm acm lcm lcm sp sn sp sn mfbp mfbn mffp mffn clk vscm vcm ibamp ibx ibt ibcg
+ vdd_core 0 th_core
Xdac xp xn idac hi lo lo lo lo lo lo vdd_dac 0 th_dac
Xcmp voutp voutn lo lo lo cmp_q vdd_cmp 0 th_cmp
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

.options method=gear reltol=1e-4 klu

.control
tran 50p 400n 0 200p
let p_bias = 1000 * i(vbias) * v(vdd)
let p_shift = 1000 * i(vshift) * v(vdd)
let p_core = 1000 * i(vcore) * v(vdd)
let p_dac = 1000 * i(vdac) * v(vdd)
let p_cmp = 1000 * i(vcmp) * v(vdd)
let p_all = -1000 * i(vdd) * v(vdd)
meas tran bias_mw avg p_bias from=200n to=400n
meas tran input_divider_mw avg p_shift from=200n to=400n
meas tran core_mw avg p_core from=200n to=400n
meas tran dac_mw avg p_dac from=200n to=400n
meas tran comparator_mw avg p_cmp from=200n to=400n
meas tran total_mw avg p_all from=200n to=400n
.endc
.end
