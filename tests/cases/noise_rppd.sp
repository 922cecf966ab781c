A resistor and an rppd in series charging a cmim capacitor, for the noise of the kit's resistors
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 105

Vin in 0 dc 0 ac 1
R1 in mid 1k
XR2 mid out 0 rppd w=1u l=11.5u b=0
Xch out 0 cap_cmim w=25u l=25u

* copy of XR2 with 0.1 V across it, for its resistance
Vcopy copy 0 dc 0.1
XRcopy copy 0 0 rppd w=1u l=11.5u b=0

.control
op
let resistance = 0.1 / -i(vcopy)
print resistance > resistance.txt
print @c.xch.c1[capacitance] > capacitance.txt
noise v(out) vin dec 40 10k 10g 1
setplot noise2
print all > noise_totals.txt
setplot noise1
set filetype=ascii
write noise_density.raw
listing e > noise_listing.txt
.endc
.end
