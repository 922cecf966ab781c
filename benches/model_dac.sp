Banhold model characterisation, trim DAC current at every code from its own bias

.param code=0

Vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Xbias ibias ibamp ibx ibt ibcg idac vcm vscm vdd 0 th_bias

* X held as in track
Vxp xp 0 {vdd-0.25}
Vxn xn 0 {vdd-0.25}

* CODE BITS
* The code counts half steps.
Vb6 b6 0 {vdd*(floor(code/64) - 2*floor(code/128))}
Vb5 b5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
Vb4 b4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vb3 b3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vb2 b2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vb1 b1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vb0 b0 0 {vdd*(code - 2*floor(code/2))}

Xdac xp xn idac b6 b5 b4 b3 b2 b1 b0 vdd 0 th_dac

.options method=gear reltol=1e-5 abstol=1e-13

.control
echo "* code and differential current into X, A" > dac_dc.txt
let index = 0
while index < 128
  alterparam code = $&index
  reset
  op
  let current = i(vxp) - i(vxn)
  echo "$&index $&current" >> dac_dc.txt
  let index = index + 1
end
.endc
.end
