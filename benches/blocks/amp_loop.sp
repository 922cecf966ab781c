th_amp loop gain, differential and common mode, track and hold input loads
* th_amp is a file of th_core, not a listed cell, so the deck includes it itself
.include $ROOT/spice/th_amp.sp
.param cin_track=0.5p cin_hold=0.25p vgcm=0.3
.param cout=0.75p rload=7.5k ch=0.8p
.param chside={sqrt(ch/1.5e-15)*1e-6}

* FIXTURE
* C_H from each output to the opposite input, switch and wiring load at the inputs, ADC and
* lead network at the outputs, feedback dividers to VDD. The 10 Mohm that sets the input
* common mode leaves a corner near 10 kHz, far below every crossover.
.subckt fixture inp inn outp outn vload cin=0.5p
XCHp outp inn cap_cmim w={chside} l={chside}
XCHn outn inp cap_cmim w={chside} l={chside}
Cinp inp 0 {cin}
Cinn inn 0 {cin}
CLp outp 0 {cout}
CLn outn 0 {cout}
RLp outp vload {rload}
RLn outn vload {rload}
Rgp inp vg 10Meg
Rgn inn vg 10Meg
Vg vg 0 {vgcm}
.ends

* amplifier supply alone, so that its current is read apart from the bias and divider
.subckt supply vdd vcm ib
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Ib vref ib 50u
XRa vref vcm 0 rppd w=0.5u l=96u
XRb vcm 0 0 rppd w=0.5u l=96u
.ends

Vload vload 0 {vdd}

* DIFFERENTIAL LOOP, TRACK LOAD
* Tian injection at the outputs: antisymmetric sources excite the differential loop alone.
Xst vdd_t vcm_t ib_t supply
Xt inp_t inn_t ap_t an_t vcm_t ib_t acm_t acm_t lcm_t lcm_t vdd_t 0 th_amp
Vvp_t bp_t ap_t dc 0 ac 0.5
Vvn_t bn_t an_t dc 0 ac 0.5 180
Iip_t 0 bp_t dc 0 ac 0
Iin_t 0 bn_t dc 0 ac 0 180
Xft inp_t inn_t bp_t bn_t vload fixture cin={cin_track}

* DIFFERENTIAL LOOP, HOLD LOAD
Xsh vdd_h vcm_h ib_h supply
Xh inp_h inn_h ap_h an_h vcm_h ib_h acm_h acm_h lcm_h lcm_h vdd_h 0 th_amp
Vvp_h bp_h ap_h dc 0 ac 0.5
Vvn_h bn_h an_h dc 0 ac 0.5 180
Iip_h 0 bp_h dc 0 ac 0
Iin_h 0 bn_h dc 0 ac 0 180
Xfh inp_h inn_h bp_h bn_h vload fixture cin={cin_hold}

* CMFB LOOP, TRACK AND HOLD LOADS
* Broken between acmo and acmi, series source on the driving side, shunt source into acmi.
* With the CMFB open, the common-mode path through C_H, the inputs and the tail is a positive
* loop of gain above one, so this loop gain leads by 90 to 180 degrees up to about 20 MHz.
* The margin is read from the principal phase at the last unity crossing. A phase unwrapped
* from low frequency comes out 360 degrees high.
Xsct vdd_ct vcm_ct ib_ct supply
Xct inp_ct inn_ct op_ct on_ct vcm_ct ib_ct acmo_ct acmi_ct lcm_ct lcm_ct vdd_ct 0 th_amp
Vc_ct acmo_ct acmi_ct dc 0 ac 1
Ic_ct 0 acmi_ct dc 0 ac 0
Xfct inp_ct inn_ct op_ct on_ct vload fixture cin={cin_track}

Xsch vdd_ch vcm_ch ib_ch supply
Xch inp_ch inn_ch op_ch on_ch vcm_ch ib_ch acmo_ch acmi_ch lcm_ch lcm_ch vdd_ch 0 th_amp
Vc_ch acmo_ch acmi_ch dc 0 ac 1
Ic_ch 0 acmi_ch dc 0 ac 0
Xfch inp_ch inn_ch op_ch on_ch vload fixture cin={cin_hold}

* OPEN-LOOP GAIN AND INPUT CAPACITANCE
Xso vdd_o vcm_o ib_o supply
Xo inp_o inn_o op_o on_o vcm_o ib_o acm_o acm_o lcm_o lcm_o vdd_o 0 th_amp
Vip_o inp_o 0 dc {vgcm} ac 0.5
Vin_o inn_o 0 dc {vgcm} ac 0.5 180
CLp_o op_o 0 {cout}
CLn_o on_o 0 {cout}
RLp_o op_o vload {rload}
RLn_o on_o vload {rload}

.control
op
let idd_ma = -1000*i(v.xst.vdd)
let cm_error_mv = 1000*((v(ap_t)+v(an_t))/2-v(vcm_t))
echo "idd_ma = $&idd_ma"
echo "cm_error_mv = $&cm_error_mv"

* run 1: voltage injection
ac dec 40 1e3 1e11
let tv_t = -(v(ap_t)-v(an_t))/(v(bp_t)-v(bn_t))
let tv_h = -(v(ap_h)-v(an_h))/(v(bp_h)-v(bn_h))
let tv_ct = -v(acmo_ct)/v(acmi_ct)
let tv_ch = -v(acmo_ch)/v(acmi_ch)
let aol = mag(v(op_o)-v(on_o))
let cin_amp = -imag(i(vip_o))/(2*pi*frequency)/0.5
meas ac aol_1k find aol at=1e3
meas ac cin_amp_f find cin_amp at=500e6
let dc_gain_db = db(aol_1k)
let cin_ff = 1e15*cin_amp_f
echo "dc_gain_db = $&dc_gain_db"
echo "cin_ff = $&cin_ff"

* run 2: current injection
alter vvp_t acmag=0
alter vvn_t acmag=0
alter vvp_h acmag=0
alter vvn_h acmag=0
alter vc_ct acmag=0
alter vc_ch acmag=0
alter iip_t acmag=0.5
alter iin_t acmag=0.5
alter iip_h acmag=0.5
alter iin_h acmag=0.5
alter ic_ct acmag=1
alter ic_ch acmag=1
ac dec 40 1e3 1e11
let ir_t = i(vvp_t)-i(vvn_t)
let ir_h = i(vvp_h)-i(vvn_h)
let ir_ct = -i(vc_ct)
let ir_ch = -i(vc_ch)
let ti_t = ir_t/(1-ir_t)
let ti_h = ir_h/(1-ir_h)
let ti_ct = ir_ct/(1-ir_ct)
let ti_ch = ir_ch/(1-ir_ch)

* LOOP GAINS
let t_t = (ac1.tv_t*ti_t-1)/(ac1.tv_t+ti_t+2)
let t_h = (ac1.tv_h*ti_h-1)/(ac1.tv_h+ti_h+2)
let t_ct = (ac1.tv_ct*ti_ct-1)/(ac1.tv_ct+ti_ct+2)
let t_ch = (ac1.tv_ch*ti_ch-1)/(ac1.tv_ch+ti_ch+2)
let mt_t = mag(t_t)
let mt_h = mag(t_h)
let mt_ct = mag(t_ct)
let mt_ch = mag(t_ch)
let pm_t_all = 180+180/pi*ph(t_t)
let pm_h_all = 180+180/pi*ph(t_h)
let pm_ct_all = 180+180/pi*ph(t_ct)
let pm_ch_all = 180+180/pi*ph(t_ch)

* A measure that fails keeps no value here: every figure is reset first.
let ugf_track = 0
let ugf_hold = 0
let ugf_cm_track = 0
let ugf_cm_hold = 0
let pm_track = 0
let pm_hold = 0
let pm_cm_track = 0
let pm_cm_hold = 0
meas ac ugf_track when mt_t=1 fall=last
meas ac pm_track find pm_t_all when mt_t=1 fall=last
meas ac ugf_hold when mt_h=1 fall=last
meas ac pm_hold find pm_h_all when mt_h=1 fall=last
meas ac ugf_cm_track when mt_ct=1 fall=last
meas ac pm_cm_track find pm_ct_all when mt_ct=1 fall=last
meas ac ugf_cm_hold when mt_ch=1 fall=last
meas ac pm_cm_hold find pm_ch_all when mt_ch=1 fall=last

* FIGURES
let ugf_track_mhz = ugf_track/1e6
let ugf_hold_mhz = ugf_hold/1e6
let two = unitvec(2)
let two[0] = ugf_track_mhz
let two[1] = ugf_hold_mhz
let ugf_mhz = vecmin(two)
let two[0] = pm_track
let two[1] = pm_hold
let pm_amp_deg = vecmin(two)
let two[0] = ugf_cm_track/1e6
let two[1] = ugf_cm_hold/1e6
let ugf_cmfb_mhz = vecmin(two)
let two[0] = pm_cm_track
let two[1] = pm_cm_hold
let pm_cmfb_deg = vecmin(two)
echo "pm_amp_track_deg = $&pm_track"
echo "pm_amp_hold_deg = $&pm_hold"
echo "ugf_track_mhz = $&ugf_track_mhz"
echo "ugf_hold_mhz = $&ugf_hold_mhz"
echo "pm_amp_deg = $&pm_amp_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_cmfb_track_deg = $&pm_cm_track"
echo "pm_cmfb_hold_deg = $&pm_cm_hold"
echo "pm_cmfb_deg = $&pm_cmfb_deg"
echo "ugf_cmfb_mhz = $&ugf_cmfb_mhz"
.endc
.end
