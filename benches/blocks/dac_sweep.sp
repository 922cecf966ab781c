th_dac static transfer over all 128 codes

.param code=0
.options reltol=1e-5 abstol=1e-13

* SUPPLY AND NEIGHBOURS
vsup vdd 0 {vdd}
vgnd vss 0 0
vxp xp 0 dc {vdd-0.2} ac 1
vxn xn 0 {vdd-0.2}
iref vdd iref 14u

* CODE BITS
* The code counts half steps. The searches use the even codes, with the half unit off.
vb6 b6 0 {vdd*(floor(code/64) - 2*floor(code/128))}
vb5 b5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vb4 b4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vb3 b3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vb2 b2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vb1 b1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb0 b0 0 {vdd*(code - 2*floor(code/2))}

xdut xp xn iref b6 b5 b4 b3 b2 b1 b0 vdd vss th_dac

.control
let differential = vector(128)
let index = 0
while index < 128
  alterparam code = $&index
  reset
  op
  let differential[index] = i(vxn) - i(vxp)
  let index = index + 1
end

* STEPS OF THE SEARCH CODES
let even = vector(64)
let odd = vector(64)
let k = 0
while k < 64
  let even[k] = differential[2*k]
  let odd[k] = differential[2*k + 1]
  let k = k + 1
end
let steps = even[1,63] - even[0,62]
let lsb = (even[63] - even[0])/63
let dnl = steps/lsb - 1
let lsb_ua = 1e6*lsb
let fullscale_ua = 1e6*(differential[127] - differential[0])
let dnl_max_lsb = vecmax(abs(dnl))

* HALF STEPS
* Each odd code against the middle of its two even neighbours, in steps of the search.
let middles = (even[0,62] + even[1,63])/2
let half_error_lsb = vecmax(abs(odd[0,62] - middles))/lsb
let half_unit_lsb = mean(odd - even)/lsb
let halves = differential[1,127] - differential[0,126]
let monotonic = 1
if vecmin(halves) <= 0
  let monotonic = 0
end
echo "lsb_ua = $&lsb_ua"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "half_error_lsb = $&half_error_lsb"
echo "half_unit_lsb = $&half_unit_lsb"
echo "fullscale_ua = $&fullscale_ua"
echo "monotonic = $&monotonic"

* LOAD ON X AT MID-SCALE
alterparam code = 64
reset
ac lin 1 10meg 10meg
let cx_ff = 1e15*abs(imag(i(vxp)))/(2*pi*10e6)
echo "cx_ff = $&cx_ff"
.endc
.end
