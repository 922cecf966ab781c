.subckt th_shift inp inn outp outn cal vdd vss

* CALIBRATION CONTROL
XM1 cal_b cal vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2 cal_b cal vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SERIES SWITCHES
* Both devices of each gate are wide because the pins sit near mid-supply, where
* neither alone turns on well at 1.08 V. The feedback copy keeps them on, so their
* resistance and its signal dependence appear equally in both paths. At a third of
* this width the switches alone gave -47 dBc of HD3 at full scale.
XM3 inp cal_b ap vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u ; about 50 ohm with the PMOS, kept low for linearity
XM4 inp cal ap vdd sg13_lv_pmos w=48u l=0.13u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u ; PMOS four times weaker per square
XM5 inn cal_b an vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
XM6 inn cal an vdd sg13_lv_pmos w=48u l=0.13u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u

* INPUT SHORT
* Both divider inputs are tied to one node, which the bottom resistor holds at VDD/2
* against the divider legs above it, so the search sees the chain without the source.
XM7 ap cal t vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM8 ap cal_b t vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM9 an cal t vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM10 an cal_b t vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XR5 t u vss rppd w=2u l=45u b=0 ; half a leg pair, 5.9 kohm, sets VDD/2
XM11 u cal vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 100 uA with 20 mV drop

* DIVIDERS TOWARD VDD
XR1 ap outp vss rppd w=2u l=45u b=0 ; 5.9 kohm leg, ratio 0.5, output 3 kohm
XR2 outp vdd vss rppd w=2u l=45u b=0
XR3 an outn vss rppd w=2u l=45u b=0
XR4 outn vdd vss rppd w=2u l=45u b=0

.ends th_shift
