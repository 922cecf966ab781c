th_cmp decision threshold and delay
.include $ROOT/spice/th_cmp.sp

.param period=5n width=2.5n edge=100p
.param steps=160 span=20m
.param ramp={steps*period}
.param trip=0 pass=1 overdrive=0.5m cycle={period} spacing=100n
.csparam period={period} steps={steps} span={span} ramp={ramp} spacing={spacing}
.options method=gear reltol=1e-4

* SUPPLY
vsup vdd 0 {vdd}
vgnd vss 0 0

* HELD OUTPUTS
* The first pass ramps one step per strobe, up with swap low, then down with swap high after two idle strobes.
* The second pass sits 0.5 mV below, above and below the threshold found, one strobe every 100 ns as in calibration.
vcm cm 0 {vdd/2}
vsweep sweep 0 pwl(0 {-span} {ramp} {span} {ramp+2*period} {span} {2*ramp+2*period} {-span})
vtoggle toggle 0 pwl(0 -1 {0.9*cycle} -1 {0.9*cycle+edge} 1 {1.9*cycle} 1 {1.9*cycle+edge} -1)
blevel level 0 v={pass}*v(sweep) + (1-{pass})*({trip} + {overdrive}*v(toggle))
bp src_p 0 v={v(cm)+v(level)/2}
bn src_n 0 v={v(cm)-v(level)/2}
rsp src_p inp 200
rsn src_n inn 200
cinp inp 0 1p
cinn inn 0 1p

* STROBE AND SWAP DRIVERS
vclk clk_src 0 pulse(0 {vdd} {cycle/5} {edge} {edge} {width-edge} {cycle})
xclkbuf clk clk_src vdd vss sg13g2_buf_2
vswap swap_src 0 pwl(0 0 {ramp+0.4*period} 0 {ramp+0.4*period+edge} {vdd})
xswapbuf swap swap_src vdd vss sg13g2_buf_1

* DEVICE UNDER TEST
xdut inp inn clk swap q vdd vss th_cmp
xload qload q vdd vss sg13g2_buf_1

.save v(q) v(clk) v(level)

.control
let first = period/5
let step = 2*span/steps
let stop = 2*ramp + 2*period
let second = ramp + 2*period

tran 50p $&stop
let halfvdd = vecmax(v(clk))/2
let up = -1
let down = -1
meas tran up when v(q)=halfvdd rise=1 td=10n
meas tran down when v(q)=halfvdd rise=1 td=$&second
if up < 0 | down < 0
  echo "cmp_decide: no transition inside the ramp"
  quit 1
end

* the strobe that set q and the ramp value it saw
let strobe_up = floor((up - first)/period)
let trip_up = -span + 2*span*(first + strobe_up*period)/ramp - step/2
let strobe_down = floor((down - first)/period)
let trip_down = span - 2*span*(first + strobe_down*period - ramp - 2*period)/ramp + step/2
let offset_mv = 1000*trip_up
let swap_residual_mv = 1000*(trip_up + trip_down)
echo "offset_mv = $&offset_mv"
echo "swap_residual_mv = $&swap_residual_mv"

* DELAY AT 0.5 MV OVERDRIVE
alterparam trip = $&trip_up
alterparam pass = 0
alterparam cycle = $&spacing
reset
let stop = 2.25*spacing
tran 20p $&stop
let halfvdd = vecmax(v(clk))/2
let second = spacing
let third = 2*spacing
let delay_rise = -1
let delay_fall = -1
meas tran delay_rise trig v(clk) val=$&halfvdd rise=2 targ v(q) val=$&halfvdd rise=1 td=$&second
meas tran delay_fall trig v(clk) val=$&halfvdd rise=3 targ v(q) val=$&halfvdd fall=1 td=$&third
if delay_rise < 0 | delay_fall < 0
  echo "cmp_decide: no decision within the strobe"
  quit 1
end
let delay_ns = 1e9*delay_rise
if delay_fall > delay_rise
  let delay_ns = 1e9*delay_fall
end
echo "delay_ns = $&delay_ns"
.endc
.end
