th_cmp kickback, input capacitance, supply current and noise

.param edge=100p start=5n width=6n overdrive=0.5m
.csparam start={start} width={width}
.options method=gear reltol=1e-4

* SUPPLY
vsup vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
voff vdd_off 0 {vdd}
vgnd vss 0 0

* HELD OUTPUTS
vsp src_p 0 {vdd/2+overdrive/2}
vsn src_n 0 {vdd/2-overdrive/2}
rsp src_p inp 200
rsn src_n inn 200
cinp inp 0 1p
cinn inn 0 1p
bcm common 0 v={(v(inp)+v(inn))/2 - vdd/2}
bdm difference 0 v={v(inp)-v(inn)-overdrive}
bdev deviation 0 v={max(abs(v(inp)-v(src_p)), abs(v(inn)-v(src_n)))}

* ONE STROBE
vclk clk_src 0 pwl(0 0 {start} 0 {start+edge} {vdd} {start+width} {vdd} {start+width+edge} 0)
xclkbuf clk clk_src vdd vss sg13g2_buf_2
vswap swap 0 0
ven en_src 0 {vdd}
xenbuf en en_src vdd vss sg13g2_buf_1
ven_off en_low 0 0
vclk_off clk_low 0 0

* DEVICE UNDER TEST
xdut inp inn clk swap en q vdd_dut vss th_cmp
xload qload q vdd vss sg13g2_buf_1

* DISABLED COPY FOR LEAKAGE
xoff inp inn clk_low swap en_low q_off vdd_off vss th_cmp

* COPIES FOR INPUT CAPACITANCE AND NOISE
* The decided copy sees a 5 mV/ns ramp from 10 ns, and its input current is averaged from 11 ns to 13 ns.
vidle idle_p 0 dc {vdd/2} ac 1
von on_p 0 dc {vdd/2} ac 1
vheld held_p 0 pwl(0 {vdd/2} 10n {vdd/2} 14n {vdd/2+20m})
vbias bias_n 0 {vdd/2}
vlow low_n 0 {vdd/2-20m}
vhigh clk_high 0 pwl(0 0 1n 0 {1n+edge} {vdd})
xidle idle_p bias_n clk_low swap en_low q_idle vdd vss th_cmp
xon on_p bias_n clk_low swap en q_on vdd vss th_cmp
xheld held_p low_n clk_high swap en q_held vdd vss th_cmp

* COPY FOR PREAMPLIFIER SETTLING
* A 10 mV differential step at start from ideal sources, so the figure is the comparator's own.
vstp step_p 0 pwl(0 {vdd/2} {start} {vdd/2} {start+edge} {vdd/2+5m})
vstn step_n 0 pwl(0 {vdd/2} {start} {vdd/2} {start+edge} {vdd/2-5m})
xstep step_p step_n clk_low swap en q_step vdd vss th_cmp
bpre preamp_diff 0 v={v(xstep.out_p) - v(xstep.out_n)}

.save v(common) v(difference) v(deviation) v(q) v(preamp_diff) i(vidle) i(von) i(vheld) i(vdut) i(voff) v(xon.out_p) v(xon.out_n)

* A symmetric operating point leaves the unloaded latch of the disabled copy half way, drawing crowbar current.
.ic v(q_off)=0

.control
let stop = start + 2*width
tran 5p $&stop
let after_rise = start
let after_fall = start + width
meas tran common_low min v(common) from=$&after_rise to=$&stop
meas tran common_high max v(common) from=$&after_rise to=$&stop
meas tran difference_low min v(difference) from=$&after_rise to=$&stop
meas tran difference_high max v(difference) from=$&after_rise to=$&stop
let kick_cm_mv = 1000*max(abs(common_low), abs(common_high))
let kick_diff_mv = 1000*max(abs(difference_low), abs(difference_high))

* last sample more than 0.1 mV away after each edge
let outside = v(deviation) gt 0.1m
let late_rise = outside*(time ge after_rise)*(time lt after_fall)*(time - after_rise)
let late_fall = outside*(time ge after_fall)*(time - after_fall)
let settle_ns = 1e9*vecmax(late_rise)
if vecmax(late_fall) > vecmax(late_rise)
  let settle_ns = 1e9*vecmax(late_fall)
end
echo "kick_cm_mv = $&kick_cm_mv"
echo "kick_diff_mv = $&kick_diff_mv"
echo "settle_ns = $&settle_ns"

* PREAMPLIFIER STEP, LAST SAMPLE OUTSIDE 1 % OF THE FINAL VALUE
let final = v(preamp_diff)[length(time) - 1]
let initial = vecmin(v(preamp_diff)*(time lt start) + 1*(time ge start))
let band = 0.01*abs(final - initial)
let away = abs(v(preamp_diff) - final) gt band
let preamp_settle_ns = 1e9*vecmax(away*(time ge start)*(time - start))
echo "preamp_settle_ns = $&preamp_settle_ns"

* SUPPLY CURRENT BEFORE THE STROBE
meas tran on_current avg i(vdut) from=1n to=4.5n
meas tran off_current avg i(voff) from=1n to=4.5n
let on_ua = -1e6*on_current
let off_na = -1e9*off_current
echo "on_ua = $&on_ua"
echo "off_na = $&off_na"
meas tran held_current avg i(vheld) from=11n to=13n
let cin_held_ff = -1e15*held_current/(20m/4n)
echo "cin_held_ff = $&cin_held_ff"

* INPUT CAPACITANCE AND PREAMPLIFIER GAIN
ac lin 1 10meg 10meg
let cin_off_ff = -1e15*imag(i(vidle))/(2*pi*10e6)
let cin_on_ff = -1e15*imag(i(von))/(2*pi*10e6)
let gain = abs(v(xon.out_p) - v(xon.out_n))
let preamp_gain = gain
echo "cin_off_ff = $&cin_off_ff"
echo "cin_on_ff = $&cin_on_ff"
echo "preamp_gain = $&preamp_gain"
set gain_value = $&preamp_gain

* PREAMPLIFIER NOISE
* Integrated at the preamplifier output and referred back through the gain at 10 MHz.
save all
noise v(xon.out_p, xon.out_n) von dec 10 1k 100g
setplot noise2
let preamp_noise_uv = 1e6*onoise_total/$gain_value
echo "preamp_noise_uv = $&preamp_noise_uv"
.endc
.end
