.subckt cell out bias vdd
XMA out bias sa vdd sg13_lv_pmos w=4u l=1u ng=2
XRA vdd sa vdd rppd w=1u l=2u b=0
XMB out bias sb vdd sg13_lv_pmos w=4u l=1u ng=2
XRB vdd sb vdd rppd w=1u l=2u b=0
.ends cell
