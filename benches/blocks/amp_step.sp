th_amp error-current step in track and start-up on a supply ramp
* th_amp is a file of th_core, not a listed cell, so the deck includes it itself
.include $ROOT/spice/th_amp.sp
.param cin_track=0.5p vgcm=0.3
.param cout=0.75p rload=7.5k ch=0.8p
.param chside={sqrt(ch/1.5e-15)*1e-6}
.param tstep=100n istep=0.25m tedge=100p tflat=350p
.param tramp=1u
.csparam tstep={tstep}
.csparam tramp={tramp}
.csparam tstop={tramp+2.05u}

* STEP FIXTURE, TRACK LOADS
* The error current enters the inputs as a trapezoid of 0.25 mA with 100 ps edges. It
* delivers 0.11 pC, a 140 mV step on each output, after which the outer loop would have
* taken the error to zero.
Vdd_s vdd_s 0 {vdd}
Vref_s vref_s 0 {vdd}
Ib_s vref_s ib_s 50u
XRa_s vref_s vcm_s 0 rppd w=0.5u l=96u
XRb_s vcm_s 0 0 rppd w=0.5u l=96u
Xs inp_s inn_s outp_s outn_s vcm_s ib_s acm_s acm_s lcm_s lcm_s vdd_s 0 th_amp
XCHp_s outp_s inn_s cap_cmim w={chside} l={chside}
XCHn_s outn_s inp_s cap_cmim w={chside} l={chside}
Cinp_s inp_s 0 {cin_track}
Cinn_s inn_s 0 {cin_track}
CLp_s outp_s 0 {cout}
CLn_s outn_s 0 {cout}
RLp_s outp_s vref_s {rload}
RLn_s outn_s vref_s {rload}
Rgp_s inp_s vg_s 10Meg
Rgn_s inn_s vg_s 10Meg
Vg_s vg_s 0 {vgcm}
Iep vref_s inp_s pwl(0 0 {tstep} 0 {tstep+tedge} {istep} {tstep+tedge+tflat} {istep} {tstep+2*tedge+tflat} 0)
Ien inn_s 0 pwl(0 0 {tstep} 0 {tstep+tedge} {istep} {tstep+tedge+tflat} {istep} {tstep+2*tedge+tflat} 0)

* SUPPLY RAMP FIXTURE
* VDD, the bias current and the input common mode rise together from zero in 1 us. The
* input common mode comes through 100 kohm, as the switch CMFB would set it.
Vdd_r vdd_r 0 pwl(0 0 {tramp} {vdd})
Ib_r vdd_r ib_r pwl(0 0 {tramp} 50u)
XRa_r vdd_r vcm_r 0 rppd w=0.5u l=96u
XRb_r vcm_r 0 0 rppd w=0.5u l=96u
Xr inp_r inn_r outp_r outn_r vcm_r ib_r acm_r acm_r lcm_r lcm_r vdd_r 0 th_amp
XCHp_r outp_r inn_r cap_cmim w={chside} l={chside}
XCHn_r outn_r inp_r cap_cmim w={chside} l={chside}
Cinp_r inp_r 0 {cin_track}
Cinn_r inn_r 0 {cin_track}
CLp_r outp_r 0 {cout}
CLn_r outn_r 0 {cout}
RLp_r outp_r vdd_r {rload}
RLn_r outn_r vdd_r {rload}
Rgp_r inp_r vg_r 100k
Rgn_r inn_r vg_r 100k
Vg_r vg_r 0 pwl(0 0 {tramp} {vgcm})

.options method=gear reltol=1e-4
.control
save outp_s outn_s outp_r outn_r vcm_r acm_r
tran 5p $&tstop 0 20p

* STEP
let vd = v(outp_s)-v(outn_s)
let t1 = tstep+25n
let t2 = tstep+30n
meas tran vd_final avg vd from=$&t1 to=$&t2
let err = abs(vd-vd_final)
let t_settle = 1
meas tran t_settle when err=0.5m fall=last from=$&tstep
let settle_ns = (t_settle-tstep)*1e9
let step_mv = 1000*vd_final
echo "step_mv = $&step_mv"
echo "settle_ns = $&settle_ns"

* START-UP
let cm_r = 1000*((v(outp_r)+v(outn_r))/2-v(vcm_r))
let t3 = tramp+2u
let cm_end = 1e3
let acm_end = 0
meas tran cm_end find cm_r at=$&t3
meas tran acm_end find v(acm_r) at=$&t3
let cm_error_mv = cm_end
let cmfb_node_v = acm_end
let cm_abs = abs(cm_r)
let t_cm = 1
meas tran t_cm when cm_abs=20 fall=last
let cm_in_20mv_ns = t_cm*1e9
echo "cm_error_mv = $&cm_error_mv"
echo "cm_in_20mv_ns = $&cm_in_20mv_ns"
echo "cmfb_node_v = $&cmfb_node_v"
.endc
.end
