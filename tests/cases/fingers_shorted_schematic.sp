.subckt pair inp inn da db tail vss
XMA da inp tail vss sg13_lv_nmos w=4u l=0.5u ng=2
XMB db inn tail vss sg13_lv_nmos w=4u l=0.5u ng=2
.ends pair

.subckt cell in ref da db tail vdd vss
Xpair in ref da db tail vss pair
XSRCA tail vdd vdd vdd sg13_lv_pmos w=3u l=1u ng=3
XSRCB tail vdd vdd vdd sg13_lv_pmos w=3u l=1u ng=3
XCAP tail vss tail vss sg13_lv_nmos w=4u l=2u ng=2
.ends cell
