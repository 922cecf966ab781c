Calibration controller in d_cosim against a behavioural track-and-hold
.model th_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/th_cal.vvp"] delay=300p
.param offset_mv=5.1 comparator_mv=1.0
.csparam offset_mv={offset_mv}
.csparam comparator_mv={comparator_mv}
.csparam supply={vdd}

* SUPPLY, CLOCK AND RESET
vsupply vdd 0 {vdd}
vground vss 0 0
vclock clock_source 0 pulse(0 {vdd} 12.5n 100p 100p 12.4n 25n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 60n 0 60.1n {vdd})
rreset reset_source rst_n 50

.include $ROOT/spice/th_cal_io.inc

* STAND-IN OUTPUT
* A step of 1 mV over codes in half steps, 63.5 steps in all, plus the offset, settling with a
* 10 ns time constant.
bcode code 0 V = 64*(v(trim6) > {vdd/2}) + 32*(v(trim5) > {vdd/2}) + 16*(v(trim4) > {vdd/2})
+ + 8*(v(trim3) > {vdd/2}) + 4*(v(trim2) > {vdd/2}) + 2*(v(trim1) > {vdd/2}) + (v(trim0) > {vdd/2})
bheld held 0 V = ({offset_mv} + (v(code) - 63.5)/2) * 1m
rsettle held vout 10k
csettle vout 0 1p

* STAND-IN COMPARATOR
* Swapped inputs invert the output but not the offset, which is input referred.
bdecision decision 0 V = (((v(cmp_swap) > {vdd/2}) ? -v(vout) : v(vout)) + {comparator_mv}*1m > 0) ? {vdd} : 0
acompare_in [decision cmp_clk] [decision_d strobe_d] compare_input
.model compare_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
alatch decision_d strobe_d null null latch_d null compare_latch
.model compare_latch d_dff clk_delay=100p set_delay=100p reset_delay=100p rise_delay=1p fall_delay=1p
acompare_out [latch_d] [latch] compare_output
.model compare_output dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
xcompare cmp_q latch vdd vss sg13g2_buf_1

.save v(rst_n) v(cmp_clk) v(cal_logic_en) v(cal_window) v(cal_done) v(short_en) v(code)

.control
set noaskquit
tran 20p 1600n 0 100p
let half = supply / 2
let low = supply / 5
let period = 25n
let first_fall = 25.05n
let failed = 0

* Calibration time
let reset_rise = -1
let done_rise = -1
meas tran reset_rise when v(rst_n)=$&half rise=1
meas tran done_rise when v(cal_done)=$&half rise=1
if reset_rise lt 0 | done_rise lt 0
  echo "cal_cosim: cal_done never rose"
  let failed = 1
end
let cal_time_ns = (done_rise - reset_rise) / 1n

* Code at the end
let last = length(time) - 1
let trim_code = floor(v(code)[last] + 0.5)
let short_end = v(short_en)[last]
let short_reset = -1
meas tran short_reset find v(short_en) at=55n

* Strobes
* Counted at a fifth of the supply to catch a runt, then timed one by one.
let above = v(cmp_clk) gt low
let steps = length(above) - 1
let rising = above[1,steps] - above[0,steps - 1] gt 0.5
let strobes = floor(mean(rising) * length(rising) + 0.5)
let strobe_delay_ns = 1e3
let strobe_width_ns = 1e3
let k = 1
while k le strobes
  let strobe_rise = -1
  let strobe_fall = -1
  meas tran strobe_rise when v(cmp_clk)=$&half rise=$&k
  meas tran strobe_fall when v(cmp_clk)=$&half fall=$&k
  if strobe_rise lt 0 | strobe_fall lt strobe_rise
    echo "cal_cosim: strobe $&k does not reach half the supply"
    let failed = 1
    break
  end
  let clock_fall = first_fall + period * floor((strobe_rise - first_fall) / period)
  let strobe_delay_ns = min(strobe_delay_ns, (strobe_rise - clock_fall) / 1n)
  let strobe_width_ns = min(strobe_width_ns, (strobe_fall - strobe_rise) / 1n)
  let k = k + 1
end

* Margin of cmp_en ahead of the first window it opens
let enable_rise = -1
let window_open = -1
meas tran enable_rise when v(cal_logic_en)=$&half rise=1
meas tran window_open when v(cal_window)=$&half rise=1 td=$&enable_rise
if enable_rise lt 0 | window_open lt enable_rise
  echo "cal_cosim: no window after cmp_en rose"
  let failed = 1
end
let gate_margin_ns = (window_open - enable_rise) / 1n

* Expected code, by a scan over every search code
let search = 0
let swapped = 0
let code = 1
while code lt 64
  let level = offset_mv + code - 31.75
  if level + comparator_mv le 0
    let search = code
  end
  if comparator_mv - level gt 0
    let swapped = code
  end
  let code = code + 1
end
let expected_code = search + swapped + 1
let residual_mv = offset_mv + (trim_code - 63.5)/2

echo "trim_code = $&trim_code"
echo "expected_code = $&expected_code"
echo "residual_mv = $&residual_mv"
echo "cal_time_ns = $&cal_time_ns"
echo "strobes = $&strobes"
echo "strobe_delay_ns = $&strobe_delay_ns"
echo "strobe_width_ns = $&strobe_width_ns"
echo "gate_margin_ns = $&gate_margin_ns"
echo "short_en_reset_v = $&short_reset"
echo "short_en_end_v = $&short_end"
if short_reset lt half | trim_code ne expected_code | strobes ne 12 | strobe_delay_ns lt 1.5 | gate_margin_ns lt 0.5 | cal_time_ns gt 2000 | short_end gt half
  let failed = 1
end
echo "cal_cosim_failures = $&failed"
if failed ne 0
  quit 1
end
.endc
.end
