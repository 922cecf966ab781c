known differential loop with a loaded break, for the double-injection reader
* the same loop as loop_known.sp, built twice with opposite signs

E1p ap 0 xp xn -50
E1n an 0 xp xn 50
R1p ap bp 1k
C1p bp 0 159.155p
R1n an bn 1k
C1n bn 0 159.155p
E2p cp 0 bp 0 1
E2n cn 0 bn 0 1
R2p cp dp 1k
C2p dp 0 795.775f
R2n cn dn 1k
C2n dn 0 795.775f
E3p ep 0 dp 0 1
E3n en 0 dn 0 1
Rop ep yp 1k
Ron en yn 1k
Rinp xp 0 1k
Rinn xn 0 1k

Vzp yp xp dc 0 ac 0
Vzn yn xn dc 0 ac 0
Izp 0 xp dc 0 ac 0
Izn 0 xn dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
alter @vzp[acmag] = 0.5
alter @vzn[acmag] = 0.5
alter @vzn[acphase] = 180
ac dec 40 10k 10g
let xd = v(xp) - v(xn)
let yd = v(yp) - v(yn)
let izd = i(vzp) - i(vzn)
wrdata loop_v.txt xd yd izd
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 0.5
alter @izn[acmag] = 0.5
alter @izn[acphase] = 180
ac dec 40 10k 10g
let xd = v(xp) - v(xn)
let yd = v(yp) - v(yn)
let izd = i(vzp) - i(vzn)
wrdata loop_i.txt xd yd izd
.endc
.end
