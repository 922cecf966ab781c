* cell, extracted, with the source nets of its two like units unnamed
.subckt cell out bias vdd
X1 out bias net_10_20 vdd sg13_lv_pmos ad=0.4p pd=1u as=0.6p ps=2u w=2u l=1u pre_layout=0
X2 net_10_20 bias out vdd sg13_lv_pmos ad=0.6p pd=2u as=0.4p ps=1u w=2u l=1u pre_layout=0
X3 out bias net_30_20 vdd sg13_lv_pmos ad=0.5p pd=1u as=0.7p ps=2u w=2u l=1u pre_layout=0
X4 out bias net_30_20 vdd sg13_lv_pmos ad=0.5p pd=1u as=0.7p ps=2u w=2u l=1u pre_layout=0
X5 vdd net_10_20 vdd rppd l=2u w=1u
X6 vdd net_30_20 vdd rppd l=2u w=1u
C0 net_10_20 out 1f
.ends cell
