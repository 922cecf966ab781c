Banhold offset before and after calibration, controller in d_cosim, tone at the pins
.include $ROOT/spice/th_top.sp
.include $ROOT/spice/th_open.sp
.model th_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/th_cal.vvp"] delay=300p

.param period=25n release=200n

* SUPPLY, BIAS, CLOCK AND RESET
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 50u
Vclk clk_src 0 pulse({vdd} 0 12.5n 100p 100p 12.4n {period})
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 {release} 0 {release+100p} {vdd})
Rrst rst_src rst_n 50

* FULL-SCALE TONE
* The receiver drives the pins all along. 5 MHz puts one period in 8 held samples,
* so the mean of whole periods is the offset.
Vinp inp_src 0 sin({vdd/2} 0.125 5meg)
Vinn inn_src 0 sin({vdd/2} -0.125 5meg)
Rinp inp_src vinp 50
Rinn inn_src vinn 50

.include $ROOT/spice/th_cal_io.inc

Xdut vinp vinn voutp voutn clk ibias short_en cmp_clk cmp_swap cmp_q trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss th_top
Clp voutp 0 0.5p
Cln voutn 0 0.5p
Ccal cal_done 0 5f

.save v(voutp) v(voutn) v(xdut.xopen.minp) v(xdut.xopen.minn) v(rst_n) v(cal_done) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

* KLU takes the extracted core's coupling capacitors about 1.5 times faster than the
* default sparse solver, in the same time steps.
.options klu

.control
tran 100p 1950n 0 400p
linearize v(voutp) v(voutn) v(xdut.xopen.minp) v(xdut.xopen.minn) v(rst_n) v(cal_done) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
let vout = v(voutp) - v(voutn)
let gates = v(xdut.xopen.minp) - v(xdut.xopen.minn)
let reset = v(rst_n)
let done = v(cal_done)
let bit6 = v(trim6)
let bit5 = v(trim5)
let bit4 = v(trim4)
let bit3 = v(trim3)
let bit2 = v(trim2)
let bit1 = v(trim1)
let bit0 = v(trim0)
set wr_singlescale
set wr_vecnames
wrdata calibration.txt vout gates reset done bit6 bit5 bit4 bit3 bit2 bit1 bit0
.endc
.end
