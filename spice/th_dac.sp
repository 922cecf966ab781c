.subckt th_dac xp xn iref b6 b5 b4 b3 b2 b1 b0 vdd vss

* REFERENCE
* Self-cascoded units hold every foot within a few mV of mid, so the spread of the sink drains (0.46 to 0.94 V) barely reaches the ratio.
XMref mid iref vss vss sg13_lv_nmos w=12.5u l=8u ng=25 as=2.45p ad=2.45p ps=22.8u pd=22.8u ; 25 units of 0.5u x 8u, so one unit is iref/25
XMrefc iref iref mid vss sg13_lv_nmos w=25u l=4u ng=25 as=4.9p ad=4.9p ps=35.8u pd=35.8u ; self-cascode, four times the squares of XMref

* BINARY-WEIGHTED SINKS
* Bit k of the code steers 2^(k-1) units, so the code counts half steps.
* The half unit is the unit at twice its length, two unit sources in series under a cascode of twice the unit's length.
* It keeps the unit's width and foot voltage, so it follows iref and the unit's systematic errors.
XMsrc0a foot0s iref vss vss sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; lower of the two unit sources in series
XMsrc0b foot0 iref foot0s vss sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; upper of the two
XMsrc1 foot1 iref vss vss sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one unit, long L for matching at 0.4 uA
XMsrc2 foot2 iref vss vss sg13_lv_nmos w=1u l=8u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u ; 2 units
XMsrc3 foot3 iref vss vss sg13_lv_nmos w=2u l=8u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u ; 4 units
XMsrc4 foot4 iref vss vss sg13_lv_nmos w=4u l=8u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u ; 8 units
XMsrc5 foot5 iref vss vss sg13_lv_nmos w=8u l=8u ng=16 as=1.67p ad=1.52p ps=15.68u pd=14.08u ; 16 units
XMsrc6 foot6 iref vss vss sg13_lv_nmos w=16u l=8u ng=32 as=3.19p ad=3.04p ps=29.76u pd=28.16u ; 32 units
XMcas0 sink0 iref foot0 vss sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half a unit of XMrefc
XMcas1 sink1 iref foot1 vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one unit of XMrefc
XMcas2 sink2 iref foot2 vss sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; 2 units
XMcas3 sink3 iref foot3 vss sg13_lv_nmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; 4 units
XMcas4 sink4 iref foot4 vss sg13_lv_nmos w=8u l=4u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u ; 8 units
XMcas5 sink5 iref foot5 vss sg13_lv_nmos w=16u l=4u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u ; 16 units
XMcas6 sink6 iref foot6 vss sg13_lv_nmos w=32u l=4u ng=32 as=6.38p ad=6.08p ps=46.76u pd=44.16u ; 32 units

* STEERING
XMp0 xp b0 sink0 vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long L for a low threshold at 1.08 V
XMn0 xn nb0 sink0 vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as XMp0
XMp1 xp b1 sink1 vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as XMp0
XMn1 xn nb1 sink1 vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as XMp0
XMp2 xp b2 sink2 vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as XMp0
XMn2 xn nb2 sink2 vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as XMp0
XMp3 xp b3 sink3 vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as XMp0
XMn3 xn nb3 sink3 vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as XMp0
XMp4 xp b4 sink4 vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as XMp0
XMn4 xn nb4 sink4 vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as XMp0
XMp5 xp b5 sink5 vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as XMp0
XMn5 xn nb5 sink5 vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as XMp0
XMp6 xp b6 sink6 vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as XMp0
XMn6 xn nb6 sink6 vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as XMp0

* BIT COMPLEMENTS
XMi0p nb0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic inverter
XMi0n nb0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic inverter
XMi1p nb1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic inverter
XMi1n nb1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic inverter
XMi2p nb2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic inverter
XMi2n nb2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic inverter
XMi3p nb3 b3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic inverter
XMi3n nb3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic inverter
XMi4p nb4 b4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic inverter
XMi4n nb4 b4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic inverter
XMi5p nb5 b5 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic inverter
XMi5n nb5 b5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic inverter
XMi6p nb6 b6 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic inverter
XMi6n nb6 b6 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic inverter

.ends th_dac
