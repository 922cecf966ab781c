Banhold untrimmed offset and trim span, track with the input short on
.include $ROOT/spice/th_top.sp
.include $ROOT/spice/th_open.sp

.param code=32

* SUPPLY, BIAS AND CONTROLS
* Track with the short on and the comparator enabled but idle, as in the search.
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Vclk clk 0 {vdd}
Vcal cal 0 {vdd}
Vstrobe cmp_clk 0 0
Vswap cmp_swap 0 0

* QUIET INPUT
Vin vin 0 {vdd/2}
Rinp vin vinp 50
Rinn vin vinn 50

* CODE BITS
* The code is a search code, on the upper six bits, with the half unit off as in the search.
Vb6 trim6 0 {vdd*(floor(code/32) - 2*floor(code/64))}
Vb5 trim5 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vb4 trim4 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vb3 trim3 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vb2 trim2 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vb1 trim1 0 {vdd*(code - 2*floor(code/2))}
Vb0 trim0 0 0

Xdut vinp vinn voutp voutn clk ibias cal cmp_clk cmp_swap cmp_q trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 th_top

.options method=gear reltol=1e-5

.control
let offsets = vector(3)
let codes = vector(3)
let codes[0] = 32
let codes[1] = 0
let codes[2] = 63
let k = 0
while k < 3
  let this_code = codes[k]
  alterparam code = $&this_code
  reset
  op
  let offsets[k] = 1000*(v(voutp) - v(voutn))
  let k = k + 1
end
let offset_mv = offsets[0]
let code0_mv = offsets[1]
let code63_mv = offsets[2]
echo "offset_mv = $&offset_mv"
echo "code0_mv = $&code0_mv"
echo "code63_mv = $&code63_mv"
.endc
.end
