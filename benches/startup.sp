Banhold start-up, 1 us supply ramp, common-mode levels 2 us later
.include $ROOT/spice/th_top.sp
.include $ROOT/spice/th_open.sp

.param period=25n

* SUPPLY RAMP, BIAS AND CLOCK
* The clock and the input common mode follow the supply, as their drivers would.
Vdd vdd 0 pwl(0 0 1u {vdd})
Ibias vdd ibias 50u
Vunit unit 0 pulse(1 0 12.5n 100p 100p 12.4n {period})
Bclk clk_src 0 v=v(vdd)*v(unit)
Rclk clk_src clk 50
Binp inp_src 0 v=v(vdd)/2
Binn inn_src 0 v=v(vdd)/2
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
.save v(voutp) v(voutn) v(xdut.xopen.vcm) v(xdut.xopen.vscm) v(xdut.sp) v(xdut.sn)
+ v(xdut.xopen.xcore.vgp) v(xdut.xopen.xcore.vgn)

.control
tran 10p 3001n 2950n 200p uic
linearize v(voutp) v(voutn) v(xdut.xopen.vcm) v(xdut.xopen.vscm) v(xdut.sp) v(xdut.sn) v(xdut.xopen.xcore.vgp) v(xdut.xopen.xcore.vgn)
let vout_cm = (v(voutp) + v(voutn)) / 2
let vout_ref = v(xdut.xopen.vcm)
let s_cm = (v(xdut.sp) + v(xdut.sn)) / 2
let vg_cm = (v(xdut.xopen.xcore.vgp) + v(xdut.xopen.xcore.vgn)) / 2
let s_ref = v(xdut.xopen.vscm)
set wr_singlescale
set wr_vecnames
wrdata startup.txt vout_cm vout_ref s_cm vg_cm s_ref
.endc
.end
