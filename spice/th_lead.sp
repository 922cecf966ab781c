.subckt th_lead inp inn outp outn vdd vss

* LEAD-LAG DIVIDERS
* The capacitor bridges the leg from the output to the tap. Across the VDD leg it
* would make a lag instead.
* The long legs are two 16 um segments, placed on both sides of the VDD legs.
XR1A inp r1 vss rppd w=1u l=16u b=0 ; 8.4 kohm with XR1B, three times the VDD leg for 0.25
XR1B r1 outp vss rppd w=1u l=16u b=0 ; second half of the leg
XR2 outp vdd vss rppd w=1u l=10.7u b=0 ; 2.8 kohm
XC1 inp outp cap_cmim w=9u l=9u ; 123 fF, zero at 154 MHz, three times the gate load
XR3A inn r3 vss rppd w=1u l=16u b=0 ; matched to XR1A
XR3B r3 outn vss rppd w=1u l=16u b=0 ; matched to XR1B
XR4 outn vdd vss rppd w=1u l=10.7u b=0 ; matched to XR2
XC2 inn outn cap_cmim w=9u l=9u ; matched to XC1

.ends th_lead
