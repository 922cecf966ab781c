Banhold differential output noise in track, from .noise
.include $ROOT/spice/th_top.sp
.include $ROOT/spice/th_open.sp

* SUPPLY, BIAS, STATIC CLOCK AND INPUTS
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Vclk clk_src 0 dc {vdd}
Rclk clk_src clk 50
Vinp inp_src 0 dc {vdd/2} ac 1
Vinn inn_src 0 dc {vdd/2}
Rinp inp_src vinp 50
Rinn inn_src vinn 50

* CONTROL LEVELS
Xhi hi vdd 0 sg13g2_tiehi
Xlo lo vdd 0 sg13g2_tielo
Xcmpload cmp_load cmp_q vdd 0 sg13g2_buf_1

Xdut vinp vinn voutp voutn clk ibias lo lo lo cmp_q hi lo lo lo lo lo lo vdd 0 th_top
Clp voutp 0 0.5p
Cln voutn 0 0.5p

* KLU breaks .noise, so this deck keeps the default solver.
.control
noise v(voutp, voutn) vinp dec 20 10k 10g 1
setplot noise2
print all > noise_totals.txt

* The per-device entries of noise2 are wrong for the kit's OSDI devices, so the
* budget integrates the densities of noise1, where they add up to onoise_spectrum.
setplot noise1
set filetype=ascii
write noise_density.raw
listing e > noise_listing.txt
.endc
.end
