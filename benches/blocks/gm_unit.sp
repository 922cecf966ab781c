unit transconductor, DC transfer and small-signal gm
.param vcmin={0.75*vdd}
vdd vdd 0 {vdd}
vd vd 0 0
bip inp 0 v={vcmin}+v(vd)/2
bin inn 0 v={vcmin}-v(vd)/2
vxp xp 0 {vdd-0.2}
vxn xn 0 {vdd-0.2}
iref vdd vbn 125u
XMd vbn vbn 0 0 sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
X1 inp inn xp xn vbn 0 th_gm
.control
dc vd -0.3 0.3 2m
let id = i(vxn) - i(vxp)
let g = deriv(id)
meas dc gm0 find g at=0
meas dc i125 find id at=0.125
meas dc i0 find id at=0
meas dc ineg find id at=-0.125
let lin = id - gm0*v(vd)
meas dc err125 find lin at=0.125
let gm_ms = 1e3*gm0
let i125_ua = 1e6*i125
let ineg_ua = 1e6*ineg
let err125_ua = 1e6*err125
echo "gm_ms = $&gm_ms"
echo "i125_ua = $&i125_ua"
echo "ineg_ua = $&ineg_ua"
echo "err125_ua = $&err125_ua"

* third-order estimate from a cubic fit over +-125 mV
let a3 = (i125 - ineg - 2*gm0*0.125)/(2*0.125^3)
let a3_per_v2 = a3/gm0
echo "a3_per_v2 = $&a3_per_v2"

op
echo "source = $&v(x1.sp)"
echo "vbn = $&v(vbn)"
echo "vdsat_pair = $&@n.x1.xm1.nsg13_lv_nmos[vdss]"
echo "gate = $&v(inp)"
.endc
.end
