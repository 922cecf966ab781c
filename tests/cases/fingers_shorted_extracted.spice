* cell, extracted
.subckt cell in ref da db tail vdd vss
X2 da in tail vss sg13_lv_nmos ad=0.5p pd=1u as=1.5p ps=3u w=2u l=0.5u pre_layout=0
X3 tail in da vss sg13_lv_nmos ad=1.5p pd=1u as=0.5p ps=3u w=2u l=0.5u pre_layout=0
X4 db ref tail vss sg13_lv_nmos ad=0.5p pd=1u as=1.5p ps=3u w=2u l=0.5u pre_layout=0
X5 db ref tail vss sg13_lv_nmos ad=0.5p pd=1u as=1.5p ps=3u w=2u l=0.5u pre_layout=0
X10 tail vdd vdd vdd sg13_lv_pmos ad=0.2p pd=1u as=0.2p ps=1u w=0.99u l=1u pre_layout=0
X11 tail vdd vdd vdd sg13_lv_pmos ad=0.2p pd=1u as=0.2p ps=1u w=0.99u l=1u pre_layout=0
X12 tail vdd vdd vdd sg13_lv_pmos ad=0.2p pd=1u as=0.2p ps=1u w=0.99u l=1u pre_layout=0
X13 vdd vdd tail vdd sg13_lv_pmos ad=0.2p pd=1u as=0.2p ps=1u w=0.99u l=1u pre_layout=0
X14 tail vdd vdd vdd sg13_lv_pmos ad=0.2p pd=1u as=0.2p ps=1u w=0.99u l=1u pre_layout=0
X15 tail vdd vdd vdd sg13_lv_pmos ad=0.2p pd=1u as=0.2p ps=1u w=0.99u l=1u pre_layout=0
X16 tail vss tail vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=2u pre_layout=0
X9 tail vss cap_cmim l=10u w=10u
C0 da vss 1.5f
.ends cell
