known loop with a right-half-plane pole, for the double-injection reader
* T = -50 / ((1 - s/2pi 1M)(1 + s/2pi 200M)): the plant changes sign at DC, and the closed loop is stable
* The negative resistor leaves -1k net at b, so the first pole lies at +2pi 1 MHz.

* forward path from x to the driver output y
E1 a 0 x 0 -100
R1 a b 1k
Rn b 0 -500
C1 b 0 159.155p
E2 c 0 b 0 -1
R2 c d 1k
C2 d 0 795.775f
E3 e 0 d 0 -1
Ro e y 1k
Rin x 0 1k

* break: series source from y to x, shunt source into x
Vz y x dc 0 ac 0
Iz 0 x dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
alter @vz[acmag] = 1
ac dec 40 10k 10g
let xd = v(x)
let yd = v(y)
let izd = i(vz)
wrdata loop_v.txt xd yd izd
alter @vz[acmag] = 0
alter @iz[acmag] = 1
ac dec 40 10k 10g
let xd = v(x)
let yd = v(y)
let izd = i(vz)
wrdata loop_i.txt xd yd izd
.endc
.end
