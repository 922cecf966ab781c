Banhold settling, 0.5 V differential input step at the start of a track phase
.include $ROOT/spice/th_top.sp
.include $ROOT/spice/th_open.sp

.param period=25n step=100n

* SUPPLY, BIAS AND CLOCK
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Vclk clk_src 0 pulse({vdd} 0 12.5n 100p 100p 12.4n {period})
Rclk clk_src clk 50

* INPUT STEP, -0.25 V TO +0.25 V DIFFERENTIAL
Vinp inp_src 0 pwl(0 {vdd/2-0.125} {step} {vdd/2-0.125} {step+100p} {vdd/2+0.125})
Vinn inn_src 0 pwl(0 {vdd/2+0.125} {step} {vdd/2+0.125} {step+100p} {vdd/2-0.125})
Rinp inp_src vinp 50
Rinn inn_src vinn 50

* CONTROL LEVELS
Xhi hi vdd 0 sg13g2_tiehi
Xlo lo vdd 0 sg13g2_tielo
Xcmpload cmp_load cmp_q vdd 0 sg13g2_buf_1

Xdut vinp vinn voutp voutn clk ibias lo lo lo cmp_q hi lo lo lo lo lo lo vdd 0 th_top
Clp voutp 0 0.5p
Cln voutn 0 0.5p

* KLU takes the extracted core's coupling capacitors about 1.5 times faster than the
* default sparse solver, in the same time steps.
.options method=gear reltol=1e-4 klu
* The core is extracted flat, so the switch gates of th_steer are xsteer_trk and xsteer_hld.
.save v(voutp) v(voutn) v(xdut.xopen.xcore.xsteer_trk) v(xdut.xopen.xcore.xsteer_hld) v(xdut.sp) v(xdut.sn)

.control
tran 5p 190n 95n 20p
linearize v(voutp) v(voutn) v(xdut.xopen.xcore.xsteer_trk) v(xdut.xopen.xcore.xsteer_hld) v(xdut.sp) v(xdut.sn)
let vout = v(voutp) - v(voutn)
let trk = v(xdut.xopen.xcore.xsteer_trk)
let hld = v(xdut.xopen.xcore.xsteer_hld)
let sp = v(xdut.sp)
let sn = v(xdut.sn)
set wr_singlescale
set wr_vecnames
wrdata settle.txt vout trk hld sp sn
.endc
.end
