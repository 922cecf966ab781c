hierarchy for the headroom reader: a pair, a switch and an extracted-style flat block
.subckt pair inp inn outp outn tail vss
XM1 outp inp tail vss sg13_lv_nmos w=2u l=1u
XM2 outn inn tail vss sg13_lv_nmos w=2u l=1u
XM3 tail bias vss vss sg13_lv_nmos w=4u l=1u
XMb bias bias vss vss sg13_lv_nmos w=1u l=1u
.ends pair
.subckt flat a b ck vdd vss
* an extracted block: devices renumbered, inner nets spelled x1_n
X0 a xdrv_ckb vss vss sg13_lv_nmos w=1u l=0.13u
X1 xdrv_ckb ck vdd vdd sg13_lv_pmos w=2u l=0.13u
X2 xdrv_ckb ck vss vss sg13_lv_nmos w=1u l=0.13u
X3 b a vdd vdd sg13_lv_pmos
+ w=4u l=0.5u
.ends flat
.subckt block ip in op on ck vdd vss
Xp ip in op on t vss pair
Xf op on ck vdd vss flat
Xbuf y ck vdd vss sg13g2_buf_1
.ends block
