divider tap response with the feedback transconductors as load
vdd vdd 0 {vdd}
vip inp 0 dc {vdd/2} ac 0.5
vin inn 0 dc {vdd/2} ac -0.5
vxp xp 0 {vdd-0.3}
vxn xn 0 {vdd-0.3}
iref vdd vbn 50u
XMd vbn vbn 0 0 sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
X1 inp inn outp outn 0 vdd 0 th_shift
Xg1 outp outn xn xp vbn 0 th_gm
Xg2 outp outn xn xp vbn 0 th_gm
Xg3 outp outn xn xp vbn 0 th_gm
.control
ac dec 20 1meg 2g
let h = v(outp) - v(outn)
meas ac gain_lf find vm(h) at=1e6
meas ac gain_hf find vm(h) at=1e9
meas ac phase_120 find vp(h) at=120e6
let deg = phase_120 * 180 / pi
echo "tap_phase_120mhz_deg = $&deg"
.endc
.end
