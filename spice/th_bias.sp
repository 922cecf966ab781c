.subckt th_bias ibias ibamp ibx ibt ibcg idac vcm vscm vdd vss

* INPUT DIODE
* ibias is also the gate line of every transconductor tail, at the same density.
XM1 ibias ibias vss vss sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; 50 uA, tail density

* NMOS OUTPUTS
XM2 ibx ibias vss vss sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; 50 uA for the X sources
XM2t ibt ibias vss vss sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; 50 uA for the S-pair tails
XM3 ibcg nlow vss vss sg13_lv_nmos w=64u l=1u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u ; 50 uA for the cascode gate, at 0.8 uA/sq because that gate sits near 0.19 V at ss, 105 C
XM4 bp ibias vss vss sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; 50 uA for the PMOS line

* PMOS OUTPUTS
XM5 bp bp vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; 1.25 uA/sq
XM6 ibamp bp vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; 50 uA to the op-amp
XM8 vscm bp vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; 50 uA into XR3
XM17 nlow bp vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; 50 uA into the low-density diode
XM18 nlow nlow vss vss sg13_lv_nmos w=64u l=1u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u ; diode at the density of XM3
XM9 ota_tail bp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; 20 uA

* COMMON-MODE REFERENCES
XR1 vdd vcm vss rppd w=1u l=75u b=0 ; 19.5 kohm, VDD/2 for the op-amp
XR2 vcm vss vss rppd w=1u l=75u b=0 ; matched to XR1
XC1 vcm vss cap_cmim w=20u l=20u ; 0.6 pF, quiet reference
XR3 vscm vss vss rppd w=2u l=45u b=0 ; 5.9 kohm, 0.32 V for S at 54 uA, so the S-loop sinks stay saturated at ss and 105 C with bcs resistors
XC2 vscm vss cap_cmim w=20u l=20u ; 0.6 pF, quiet reference

* DAC REFERENCE
* A third of the DAC current is VDD/4 across an rppd, so the trim step follows the
* degeneration resistors of the transconductors. That part alone also moved the step
* with VDD (0.88 mV at slow_cold, 1.19 mV at fast_cold), so the rest comes from the
* bias line, whose current does not follow the supply.
XR4 vdd dref vss rppd w=1u l=87u b=0 ; 22.6 kohm, 3:1 divider for VDD/4
XR5 dref vss vss rppd w=1u l=29u b=0 ; 7.5 kohm
XM10 oa dref ota_tail vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; OTA pair, long L for offset
XM11 ob fb ota_tail vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; matched to XM10
XM12 oa oa vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; OTA load diode
XM13 ob oa vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched to XM12
XC3 ob vss cap_cmim w=12u l=12u ; 0.22 pF, dominant pole of the reference loop
XM14 dd ob fb vss sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; follower that forces VDD/4 on XR6, wide so that ob stays under the OTA pair's source
XR6 fb vss vss rppd w=1u l=57u b=0 ; 14.9 kohm, 20 uA at 0.3 V
XM15 dd dd vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 20 uA diode
XM16 idac dd vdd vdd sg13_lv_pmos w=2.6u l=1u as=0.88p ad=0.88p ps=5.88u pd=5.88u ; 6.8 uA to the DAC, the rppd part
XM19 idac bp vdd vdd sg13_lv_pmos w=9.5u l=1u as=3.23p ad=3.23p ps=19.68u pd=19.68u ; 13.4 uA to the DAC, the bias part, 1.4 mV steps at G_meff of 1.15 mS

.ends th_bias
