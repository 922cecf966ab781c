.subckt th_lead inp inn outp outn vdd vss

* SERIES SWITCHES
* Copies of the series switches in th_shift, held on. The same devices carry the
* same divider current, so their distortion cancels against the input path.
XM1 inp vdd ap vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u ; as th_shift
XM2 inp vss ap vdd sg13_lv_pmos w=48u l=0.13u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u
XM3 inn vdd an vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
XM4 inn vss an vdd sg13_lv_pmos w=48u l=0.13u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u

* LEAD-LAG DIVIDERS
* The capacitor bridges the leg from the output to the tap. Across the VDD leg it
* would make a lag instead. The legs add up to those of th_shift.
XR1 ap outp vss rppd w=1u l=34u b=0 ; 8.9 kohm, three times the VDD leg for 0.25
XR2 outp vdd vss rppd w=1u l=11.2u b=0 ; 2.95 kohm
XC1 ap outp cap_cmim w=8.8u l=8.8u ; 117 fF, zero at 154 MHz, three times the gate load
XR3 an outn vss rppd w=1u l=34u b=0
XR4 outn vdd vss rppd w=1u l=11.2u b=0
XC2 an outn cap_cmim w=8.8u l=8.8u

.ends th_lead
