Banhold clock stop, the clock held low for 2 us after a track phase and restarted
.include $ROOT/spice/th_top.sp
.include $ROOT/spice/th_open.sp

.param period=25n level=0.125

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u

* CLOCK
* The running clock is gated low from inside the hold phase that starts at 212.5 ns to
* inside the one that ends at 2225 ns, so no edge is cut short.
Vrun run 0 pulse({vdd} 0 12.5n 100p 100p 12.4n {period})
Vgate gate 0 pwl(0 1 220n 1 220.1n 0 2220n 0 2220.1n 1)
Bclk clk_src 0 v=v(run)*v(gate)
Rclk clk_src clk 50

* FULL-SCALE DC INPUT, 100 OHM DIFFERENTIAL
Vinp inp_src 0 dc {vdd/2+level}
Vinn inn_src 0 dc {vdd/2-level}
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
.save v(voutp) v(voutn) v(xdut.xopen.vcm) v(clk)

.control
tran 50p 2260n 0 200p
linearize v(voutp) v(voutn) v(xdut.xopen.vcm) v(clk)
let vout = v(voutp) - v(voutn)
let vout_cm = (v(voutp) + v(voutn)) / 2
let vout_ref = v(xdut.xopen.vcm)
let clock = v(clk)
set wr_singlescale
set wr_vecnames
wrdata clockstop.txt vout vout_cm vout_ref clock
.endc
.end
