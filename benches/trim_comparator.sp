Banhold comparator trip level in both swap states
.param edge=100p width=2.5n start=3n
.param span=30m level=0 swapped=0
.csparam span={span} start={start} width={width} supply={vdd}
.options method=gear reltol=1e-4

* SUPPLY
vsup vdd 0 {vdd}
vgnd vss 0 0

* HELD OUTPUTS
vsp src_p 0 {vdd/2 + level/2}
vsn src_n 0 {vdd/2 - level/2}
rsp src_p inp 200
rsn src_n inn 200
cinp inp 0 1p
cinn inn 0 1p

* STROBE, SWAP AND ENABLE
vclk clk_src 0 pwl(0 0 {start} 0 {start+edge} {vdd})
xclkbuf clk clk_src vdd vss sg13g2_buf_2
vswap swap_src 0 {swapped*vdd}
xswapbuf swap swap_src vdd vss sg13g2_buf_1
ven en_src 0 {vdd}
xenbuf en en_src vdd vss sg13g2_buf_1

xdut inp inn clk swap en q vdd vss th_cmp
xload qload q vdd vss sg13g2_buf_1

.save v(q)

.control
let halfvdd = supply/2
let look = start + width
let stop = look + 0.2n
let trips = vector(2)

* BISECTION ON THE HELD DIFFERENCE
* A search that ends at an edge of the span never saw both decisions.
let side = 0
while side < 2
  alterparam swapped = $&side
  let low = -span
  let high = span
  repeat 11
    let middle = (low + high)/2
    alterparam level = $&middle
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
  let trips[side] = (low + high)/2
  let side = side + 1
end
let trip_mv = 1000*trips[0]
let trip_swapped_mv = 1000*trips[1]
let span_mv = 1000*span
echo "trip_mv = $&trip_mv"
echo "trip_swapped_mv = $&trip_swapped_mv"
echo "span_mv = $&span_mv"
.endc
.end
