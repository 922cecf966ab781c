.subckt th_lead inp inn outp outn vdd vss

* LEAD-LAG DIVIDERS
* The capacitor bridges the leg from the output to the tap. Across the VDD leg it
* would make a lag instead.
XR1 inp outp vss rppd w=1u l=32u b=0 ; 8.4 kohm, three times the VDD leg for 0.25
XR2 outp vdd vss rppd w=1u l=10.7u b=0 ; 2.8 kohm
XC1 inp outp cap_cmim w=9u l=9u ; 123 fF, zero at 154 MHz, three times the gate load
XR3 inn outn vss rppd w=1u l=32u b=0 ; matched to XR1
XR4 outn vdd vss rppd w=1u l=10.7u b=0 ; matched to XR2
XC2 inn outn cap_cmim w=9u l=9u ; matched to XC1

.ends th_lead
