Banhold comparator noise in its sensing state, for the calibration residual
.options method=gear

* SUPPLY
vsup vdd 0 {vdd}
vgnd vss 0 0

* HELD OUTPUTS
* Ideal levels, so that the figure is the comparator's own.
vinp inp 0 dc {vdd/2} ac 1
vinn inn 0 dc {vdd/2}

* SENSING STATE
* en high runs the preamplifier. The strobe stays low, so the StrongARM sits in reset as the
* load that the preamplifier drives until the strobe.
vclk clk_src 0 0
xclkbuf clk clk_src vdd vss sg13g2_buf_2
vswap swap_src 0 0
xswapbuf swap swap_src vdd vss sg13g2_buf_1
ven en_src 0 {vdd}
xenbuf en en_src vdd vss sg13g2_buf_1

xdut inp inn clk swap en q vdd vss th_cmp
xload qload q vdd vss sg13g2_buf_1

.control
ac lin 1 1meg 1meg
let preamp_gain = abs(v(xdut.out_p) - v(xdut.out_n))
echo "preamp_gain = $&preamp_gain"
noise v(xdut.out_p, xdut.out_n) vinp dec 20 1k 100g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata cmp_noise.txt onoise_spectrum
.endc
.end
