.subckt th_lead inp inn outp outn vdd vss

* LEAD-LAG DIVIDERS
* The capacitor bridges the leg from the output to the tap. Across the VDD leg it
* would make a lag instead.
* Both legs are equal, so the gates sit at 0.75 VDD as those of G_min do. One unit at
* half of vout then cancels the cubic term of G_min against G_mfb at DC, and the
* zero-to-pole ratio of 2 leaves about 5 degrees less lead than a 0.25 divider.
XR1A inp r1 vss rppd w=1u l=10.7u b=0 ; 5.6 kohm with XR1B, equal to the VDD leg for 0.5
XR1B r1 outp vss rppd w=1u l=10.7u b=0 ; second half of the leg
XR2A outp r2 vss rppd w=1u l=10.7u b=0 ; 5.6 kohm with XR2B, 54 uA
XR2B r2 vdd vss rppd w=1u l=10.7u b=0 ; second half of the VDD leg
XC1 inp outp cap_cmim w=11u l=11u ; 184 fF, zero at 154 MHz near the loop crossover
XR3A inn r3 vss rppd w=1u l=10.7u b=0 ; matched to XR1A
XR3B r3 outn vss rppd w=1u l=10.7u b=0 ; matched to XR1B
XR4A outn r4 vss rppd w=1u l=10.7u b=0 ; matched to XR2A
XR4B r4 vdd vss rppd w=1u l=10.7u b=0 ; matched to XR2B
XC2 inn outn cap_cmim w=11u l=11u ; matched to XC1

.ends th_lead
