Two resistors in series charging a cmim capacitor, for the noise budget
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27

Vin in 0 dc 0 ac 1
R1 in mid 1k
R2 mid out 3k
Xch out 0 cap_cmim w=25u l=25u

.control
noise v(out) vin dec 40 10k 10g 1
setplot noise2
print all > noise_totals.txt
setplot noise1
set filetype=ascii
write noise_density.raw
listing e > noise_listing.txt
print @c.xch.c1[capacitance] > capacitance.txt
.endc
.end
