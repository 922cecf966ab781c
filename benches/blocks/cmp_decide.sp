th_cmp decision threshold and delay

.param edge=100p width=2.5n gap=25n start=20n settle=5n lead=1.9n
.param span=30m overdrive=0.5m far=20m
.param level=0 prior=0 swapped=0 pass=1 trip=0
.csparam span={span} gap={gap} start={start} width={width} far={far} supply={vdd}
.options method=gear reltol=1e-4

* SUPPLY
vsup vdd 0 {vdd}
vgnd vss 0 0

* HELD OUTPUTS
* The search holds prior until settle after the first strobe, then level, so the second strobe sees a previous decision.
* The delay pass moves to the first level 100 ns ahead, then steps the input lead before each later strobe, as the hold phase would.
vcm cm 0 {vdd/2}
vsearch search_diff 0 pwl(0 {prior} {start+settle} {prior} {start+settle+edge} {level})
vdelay delay_diff 0 pwl(0 {trip-far}
+ {start+100n} {trip-far} {start+100n+edge} {trip+overdrive}
+ {start+225n-lead} {trip+overdrive} {start+225n-lead+edge} {trip-overdrive}
+ {start+325n-lead} {trip-overdrive} {start+325n-lead+edge} {trip+overdrive}
+ {start+350n-lead} {trip+overdrive} {start+350n-lead+edge} {trip-overdrive})
bp src_p 0 v={v(cm) + ({pass}*v(search_diff) + (1-{pass})*v(delay_diff))/2}
bn src_n 0 v={v(cm) - ({pass}*v(search_diff) + (1-{pass})*v(delay_diff))/2}
rsp src_p inp 200
rsn src_n inn 200
cinp inp 0 1p
cinn inn 0 1p

* STROBE, SWAP AND ENABLE DRIVERS
* The delay pass strobes at start, then 200, 225, 325 and 350 ns later.
vsearchclk search_clk 0 pulse(0 {vdd} {start} {edge} {edge} {width-edge} {gap})
vdelayclk delay_clk 0 pwl(0 0
+ {start} 0 {start+edge} {vdd} {start+width} {vdd} {start+width+edge} 0
+ {start+200n} 0 {start+200n+edge} {vdd} {start+200n+width} {vdd} {start+200n+width+edge} 0
+ {start+225n} 0 {start+225n+edge} {vdd} {start+225n+width} {vdd} {start+225n+width+edge} 0
+ {start+325n} 0 {start+325n+edge} {vdd} {start+325n+width} {vdd} {start+325n+width+edge} 0
+ {start+350n} 0 {start+350n+edge} {vdd} {start+350n+width} {vdd} {start+350n+width+edge} 0)
bclk clk_src 0 v={pass}*v(search_clk) + (1-{pass})*v(delay_clk)
xclkbuf clk clk_src vdd vss sg13g2_buf_2
vswap swap_src 0 {swapped*vdd}
xswapbuf swap swap_src vdd vss sg13g2_buf_1
ven en_src 0 {vdd}
xenbuf en en_src vdd vss sg13g2_buf_1

* DEVICE UNDER TEST
xdut inp inn clk swap en q vdd vss th_cmp
xload qload q vdd vss sg13g2_buf_1

.save v(q) v(clk)

.control
let halfvdd = supply/2

* THRESHOLD SEARCH
* First from the idle operating point, then with a decision of the other sign one strobe earlier.
let trips = vector(4)
let history = 0
while history < 2
  let side = 0
  while side < 2
    alterparam swapped = $&side
    let strobe = start + history*gap
    let look = strobe + width
    let stop = look + 1n
    let idle_trip = trips[side]
    let low = -span
    let high = span
    repeat 12
      let middle = (low + high)/2
      let prior = middle
      if history > 0
        let prior = idle_trip + far*(1 - 2*(middle ge idle_trip))
      end
      alterparam level = $&middle
      alterparam prior = $&prior
      reset
      tran 20p $&stop
      let after = time ge look
      let decision = vecmax(after*v(q))
      if (decision > halfvdd) eq (side eq 0)
        let high = middle
      else
        let low = middle
      end
    end
    let trips[2*history + side] = (low + high)/2
    let side = side + 1
  end
  let history = history + 1
end
let offset_mv = 1000*trips[0]
let offset_swapped_mv = -1000*trips[1]
let swap_residual_mv = 500*(trips[0] + trips[1])
let offset_history_mv = 1000*trips[2]
let swap_residual_history_mv = 500*(trips[2] + trips[3])
echo "offset_mv = $&offset_mv"
echo "offset_swapped_mv = $&offset_swapped_mv"
echo "swap_residual_mv = $&swap_residual_mv"
echo "offset_history_mv = $&offset_history_mv"
echo "swap_residual_history_mv = $&swap_residual_history_mv"

* DELAY AT 0.5 MV
* Strobes 200, 225, 325 and 350 ns after the first, each with the other sign. A wrong or missing decision reads 99 ns.
let trip_found = trips[0]
alterparam swapped = 0
alterparam trip = $&trip_found
alterparam pass = 0
reset
let stop = start + 360n
tran 20p $&stop
let strobes = vector(4)
let strobes[0] = start + 200n
let strobes[1] = start + 225n
let strobes[2] = start + 325n
let strobes[3] = start + 350n
let delay_ns = 0
let k = 0
while k < 4
  let strobe = strobes[k]
  let rising = (k eq 0) + (k eq 2)
  let before = (time ge strobe - 1n)*(time lt strobe)
  let window = (time ge strobe)*(time lt strobe + width)
  let q_high = v(q) ge halfvdd
  let state_before = vecmax(before*q_high)
  let state_after = vecmax(window*(time ge strobe + width - 0.2n)*q_high)
  let clk_time = vecmin(time + 1 - window*(v(clk) ge halfvdd))
  let q_time = vecmin(time + 1 - window*(q_high eq rising))
  let this_delay = 99
  if (state_before ne rising) & (state_after eq rising) & (q_time < 1)
    let this_delay = 1e9*(q_time - clk_time)
  end
  if this_delay > delay_ns
    let delay_ns = this_delay
  end
  let k = k + 1
end
echo "delay_ns = $&delay_ns"
.endc
.end
