.subckt th_gm inp inn outp outn vbn vss

* PAIR
XM1 outp inp sp vss sg13_lv_nmos w=20u l=0.25u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; 1.6 uA/sq, short L keeps the gate load on the dividers small
XM2 outn inn sn vss sg13_lv_nmos w=20u l=0.25u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; matched to XM1

* DEGENERATION
XR1 sp sn vss rppd w=1u l=8u b=0 ; 2.1 kohm, gm/(1 + gm R/2) near 0.57 mS, so G_meff and C_H can both grow for noise

* TAILS
XM3 sp vbn vss vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; 125 uA, 80 um2 for matching, VDSAT about 0.12 V
XM4 sn vbn vss vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; matched to XM3

.ends th_gm
