* SUPPLY, BIAS AND CLOCK
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Vclk clk_src 0 pulse({vdd} 0 12.5n 100p 100p 12.4n {period})
Rclk clk_src clk 50

* INPUT, 100 OHM DIFFERENTIAL
Vinp inp_src 0 sin({vdd/2} {peak} {fin})
Vinn inn_src 0 sin({vdd/2} {-peak} {fin})
Rinp inp_src vinp 50
Rinn inn_src vinn 50

* CONTROL LEVELS
* The short is off and the trim code sits at mid-scale (64, search code 32).
Xhi hi vdd 0 sg13g2_tiehi
Xlo lo vdd 0 sg13g2_tielo
Xcmpload cmp_load cmp_q vdd 0 sg13g2_buf_1

Xdut vinp vinn voutp voutn clk ibias lo lo lo cmp_q hi lo lo lo lo lo lo vdd 0 th_top
Clp voutp 0 0.5p
Cln voutn 0 0.5p

* KLU takes the extracted core's coupling capacitors about 1.5 times faster than the
* default sparse solver, in the same time steps.
.options method=gear reltol=1e-4 klu
.save v(voutp) v(voutn) v(vinp) v(vinn) v(vdd) i(vdd)
.save @n.xdut.xopen.xmin1.xm1.nsg13_lv_nmos[vds] @n.xdut.xopen.xmin1.xm1.nsg13_lv_nmos[vdss]
.save @n.xdut.xopen.xmin1.xm2.nsg13_lv_nmos[vds] @n.xdut.xopen.xmin1.xm2.nsg13_lv_nmos[vdss]
.save @n.xdut.xopen.xmff1.xm1.nsg13_lv_nmos[vds] @n.xdut.xopen.xmff1.xm1.nsg13_lv_nmos[vdss]
.save @n.xdut.xopen.xmff1.xm2.nsg13_lv_nmos[vds] @n.xdut.xopen.xmff1.xm2.nsg13_lv_nmos[vdss]

.control
tran 50p 3600n 0 200p

* HELD SAMPLES
* Each output sample is read 1 ns before track resumes, each input sample at the
* falling clock edge that opened the hold.
let vout = v(voutp) - v(voutn)
let vin = v(vinp) - v(vinn)
echo "* held output and input at the hold instant, V differential" > samples.txt
let k = 0
while k < 128
  let t_hold = 400n + k * 25n + 24n
  let t_open = 400n + k * 25n + 12.5n
  meas tran out_k find vout at=$&t_hold
  meas tran in_k find vin at=$&t_open
  echo "$&out_k $&in_k" >> samples.txt
  let k = k + 1
end

* POWER
let supply = -1000 * i(vdd) * v(vdd)
meas tran power_mw avg supply from=400n to=3600n

* PAIR HEADROOM AT THE TONE PEAK
let min_margin = @n.xdut.xopen.xmin1.xm1.nsg13_lv_nmos[vds] - @n.xdut.xopen.xmin1.xm1.nsg13_lv_nmos[vdss]
let min_margin2 = @n.xdut.xopen.xmin1.xm2.nsg13_lv_nmos[vds] - @n.xdut.xopen.xmin1.xm2.nsg13_lv_nmos[vdss]
let mff_margin = @n.xdut.xopen.xmff1.xm1.nsg13_lv_nmos[vds] - @n.xdut.xopen.xmff1.xm1.nsg13_lv_nmos[vdss]
let mff_margin2 = @n.xdut.xopen.xmff1.xm2.nsg13_lv_nmos[vds] - @n.xdut.xopen.xmff1.xm2.nsg13_lv_nmos[vdss]
meas tran gmin_a min min_margin from=400n to=3600n
meas tran gmin_b min min_margin2 from=400n to=3600n
meas tran gmff_a min mff_margin from=400n to=3600n
meas tran gmff_b min mff_margin2 from=400n to=3600n
let gmin_headroom = 500 * (gmin_a + gmin_b - abs(gmin_a - gmin_b))
let gmff_headroom = 500 * (gmff_a + gmff_b - abs(gmff_a - gmff_b))
echo "gmin_headroom_mv = $&gmin_headroom"
echo "gmff_headroom_mv = $&gmff_headroom"
.endc
.end
