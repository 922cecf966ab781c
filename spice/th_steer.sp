.subckt th_steer xp xn vgp vgn clk vscm sp sn ssp ssn ibx ibt ibcg vdd vss

* X SOURCE REFERENCE
* A plain diode with the units' degeneration. A cascode copy under it would need VSG
* of XM1 above the X drop plus its own VDSAT, which fails at ff, 1.08 V and 105 C. The
* diode's VDS is 0.18 to 0.38 V above that of the sources, a small error in the X
* current that the S loop absorbs.
XM1 ibx ibx s1 vdd sg13_lv_pmos w=28u l=0.75u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u ; 1/30 of a source at X
XRs1 vdd s1 vss rppd w=1.33u l=6.5u b=0 ; the unit resistor at a third of its width, 67 mV at 50 uA

* CASCODE GATE
* X sits 0.29 to 0.40 V below VDD: the drop across XR1 at 50 uA, plus the VSG of a
* cascode copy, puts the cascode gate there. The drop splits the headroom between
* the sources at X with their degeneration (ss, 105 C) and the cascode-gate sink of
* th_bias, which needs 0.15 V at ss, 105 C.
XR1 vdd r vss rppd w=2u l=48u b=0 ; 7.2 kohm, 0.36 V at 50 uA
XM3 ibcg ibcg r vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; 1/10 of a cascode

* SOURCES AT X
* Each source is ten separate units. The kit draws one length error for each instance,
* whatever its finger count, and as one device that error set most of their mismatch.
* The sources' noise current reaches the output as signal, so each unit is degenerated
* by an rppd. At gm R near 0.6 that takes 40 % off their noise power for 67 mV of
* headroom, which is what ss, 105 C leaves beside the pairs and the DAC at X.
XM4A xp ibx s4a vdd sg13_lv_pmos w=84u l=0.75u ng=6 as=20.16p ad=15.96p ps=114.9u pd=86.28u ; a tenth of 1.54 mA, 1.4 uA/sq, 630 um2 in all
XR4A vdd s4a vss rppd w=4u l=6.5u b=0 ; 0.44 kohm, 67 mV at 154 uA
XM4B xp ibx s4b vdd sg13_lv_pmos w=84u l=0.75u ng=6 as=20.16p ad=15.96p ps=114.9u pd=86.28u ; as XM4A
XR4B vdd s4b vss rppd w=4u l=6.5u b=0 ; as XR4A
XM4C xp ibx s4c vdd sg13_lv_pmos w=84u l=0.75u ng=6 as=20.16p ad=15.96p ps=114.9u pd=86.28u ; as XM4A
XR4C vdd s4c vss rppd w=4u l=6.5u b=0 ; as XR4A
XM4D xp ibx s4d vdd sg13_lv_pmos w=84u l=0.75u ng=6 as=20.16p ad=15.96p ps=114.9u pd=86.28u ; as XM4A
XR4D vdd s4d vss rppd w=4u l=6.5u b=0 ; as XR4A
XM4E xp ibx s4e vdd sg13_lv_pmos w=84u l=0.75u ng=6 as=20.16p ad=15.96p ps=114.9u pd=86.28u ; as XM4A
XR4E vdd s4e vss rppd w=4u l=6.5u b=0 ; as XR4A
XM4F xp ibx s4f vdd sg13_lv_pmos w=84u l=0.75u ng=6 as=20.16p ad=15.96p ps=114.9u pd=86.28u ; as XM4A
XR4F vdd s4f vss rppd w=4u l=6.5u b=0 ; as XR4A
XM4G xp ibx s4g vdd sg13_lv_pmos w=84u l=0.75u ng=6 as=20.16p ad=15.96p ps=114.9u pd=86.28u ; as XM4A
XR4G vdd s4g vss rppd w=4u l=6.5u b=0 ; as XR4A
XM4H xp ibx s4h vdd sg13_lv_pmos w=84u l=0.75u ng=6 as=20.16p ad=15.96p ps=114.9u pd=86.28u ; as XM4A
XR4H vdd s4h vss rppd w=4u l=6.5u b=0 ; as XR4A
XM4I xp ibx s4i vdd sg13_lv_pmos w=84u l=0.75u ng=6 as=20.16p ad=15.96p ps=114.9u pd=86.28u ; as XM4A
XR4I vdd s4i vss rppd w=4u l=6.5u b=0 ; as XR4A
XM4J xp ibx s4j vdd sg13_lv_pmos w=84u l=0.75u ng=6 as=20.16p ad=15.96p ps=114.9u pd=86.28u ; as XM4A
XR4J vdd s4j vss rppd w=4u l=6.5u b=0 ; as XR4A
XM5A xn ibx s5a vdd sg13_lv_pmos w=84u l=0.75u ng=6 as=20.16p ad=15.96p ps=114.9u pd=86.28u ; matched to XM4A
XR5A vdd s5a vss rppd w=4u l=6.5u b=0 ; matched to XR4A
XM5B xn ibx s5b vdd sg13_lv_pmos w=84u l=0.75u ng=6 as=20.16p ad=15.96p ps=114.9u pd=86.28u ; matched to XM4A
XR5B vdd s5b vss rppd w=4u l=6.5u b=0 ; matched to XR4A
XM5C xn ibx s5c vdd sg13_lv_pmos w=84u l=0.75u ng=6 as=20.16p ad=15.96p ps=114.9u pd=86.28u ; matched to XM4A
XR5C vdd s5c vss rppd w=4u l=6.5u b=0 ; matched to XR4A
XM5D xn ibx s5d vdd sg13_lv_pmos w=84u l=0.75u ng=6 as=20.16p ad=15.96p ps=114.9u pd=86.28u ; matched to XM4A
XR5D vdd s5d vss rppd w=4u l=6.5u b=0 ; matched to XR4A
XM5E xn ibx s5e vdd sg13_lv_pmos w=84u l=0.75u ng=6 as=20.16p ad=15.96p ps=114.9u pd=86.28u ; matched to XM4A
XR5E vdd s5e vss rppd w=4u l=6.5u b=0 ; matched to XR4A
XM5F xn ibx s5f vdd sg13_lv_pmos w=84u l=0.75u ng=6 as=20.16p ad=15.96p ps=114.9u pd=86.28u ; matched to XM4A
XR5F vdd s5f vss rppd w=4u l=6.5u b=0 ; matched to XR4A
XM5G xn ibx s5g vdd sg13_lv_pmos w=84u l=0.75u ng=6 as=20.16p ad=15.96p ps=114.9u pd=86.28u ; matched to XM4A
XR5G vdd s5g vss rppd w=4u l=6.5u b=0 ; matched to XR4A
XM5H xn ibx s5h vdd sg13_lv_pmos w=84u l=0.75u ng=6 as=20.16p ad=15.96p ps=114.9u pd=86.28u ; matched to XM4A
XR5H vdd s5h vss rppd w=4u l=6.5u b=0 ; matched to XR4A
XM5I xn ibx s5i vdd sg13_lv_pmos w=84u l=0.75u ng=6 as=20.16p ad=15.96p ps=114.9u pd=86.28u ; matched to XM4A
XR5I vdd s5i vss rppd w=4u l=6.5u b=0 ; matched to XR4A
XM5J xn ibx s5j vdd sg13_lv_pmos w=84u l=0.75u ng=6 as=20.16p ad=15.96p ps=114.9u pd=86.28u ; matched to XM4A
XR5J vdd s5j vss rppd w=4u l=6.5u b=0 ; matched to XR4A

* CASCODES X TO S
XM6A sp ibcg xp vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; a quarter of 0.44 mA at 0.35 uA/sq, so the cascode gate stays 0.15 V above ground at 1.08 V
XM6B sp ibcg xp vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; as XM6A, four units for four length draws
XM6C sp ibcg xp vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; as XM6A, four units for four length draws
XM6D sp ibcg xp vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; as XM6A, four units for four length draws
XM7A sn ibcg xn vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; matched to XM6A
XM7B sn ibcg xn vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; matched to XM6A
XM7C sn ibcg xn vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; matched to XM6A
XM7D sn ibcg xn vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; matched to XM6A

* MAIN SINKS AT S
* Each sink is two halves, drawn ABBA about the axis with the other side's, so both
* sides share one centroid. The halves also take two length draws a side.
XM9A sp ibs vss vss sg13_lv_nmos w=120u l=4u ng=8 as=27.3p ad=22.8p ps=153.6u pd=123u ; half of 0.3 mA, 960 um2 a side for offset, its gate is the integrator's capacitor
XM9B sp ibs vss vss sg13_lv_nmos w=120u l=4u ng=8 as=27.3p ad=22.8p ps=153.6u pd=123u ; as XM9A
XM10A sn ibs vss vss sg13_lv_nmos w=120u l=4u ng=8 as=27.3p ad=22.8p ps=153.6u pd=123u ; matched to XM9A
XM10B sn ibs vss vss sg13_lv_nmos w=120u l=4u ng=8 as=27.3p ad=22.8p ps=153.6u pd=123u ; matched to XM9A

* S COMMON-MODE LOOP
* Two PMOS pairs compare each S with vscm. The vscm halves feed the diode that
* drives the CMFB sinks, so a high S draws more current. The S nodes (sp, sn)
* and the sensing gates (ssp, ssn) are joined outside, where the loop can be
* opened.
XM11 ta ibt vdd vdd sg13_lv_pmos w=28u l=0.75u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u ; 53 uA tail
XM12 tb ibt vdd vdd sg13_lv_pmos w=28u l=0.75u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u ; matched to XM11
XM1t ibt ibt vdd vdd sg13_lv_pmos w=28u l=0.75u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u ; tail diode of the S pairs on a line of its own, undegenerated, because their tails have no 80 mV to spare
XM13 da ssp ta vdd sg13_lv_pmos w=20u l=0.25u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; weak inversion for gain at a 0.3 V gate
XM14 scmo vscm ta vdd sg13_lv_pmos w=20u l=0.25u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; matched to XM13
XM15 da ssn tb vdd sg13_lv_pmos w=20u l=0.25u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; matched to XM13
XM16 scmo vscm tb vdd sg13_lv_pmos w=20u l=0.25u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; matched to XM13
XM17 da da vss vss sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; balances the other branch
XM18 scmo scmo vss vss sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 53 uA at balance
XM19 sp scmo vss vss sg13_lv_nmos w=22u l=1u ng=2 as=7.48p ad=4.18p ps=45.36u pd=22.76u ; 180 uA at balance, 22 um2 for offset at the gm that the loop needs
XM20 sn scmo vss vss sg13_lv_nmos w=22u l=1u ng=2 as=7.48p ad=4.18p ps=45.36u pd=22.76u ; matched to XM19

* slow path
* The main sink gate integrates the difference between the two diode currents, so
* the pairs end balanced and S sits at vscm whatever the spread of the X sources
* against the tails. Both currents pass through the same kind of mirrors to keep
* their drain voltages alike.
XM52 pa scmo vss vss sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; copy of the scmo diode
XM53 pa pa vdd vdd sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; mirror into the integrator
XM54 ibs pa vdd vdd sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; sources the scmo copy into ibs
XM55 pb da vss vss sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; copy of the da diode
XM56 pb pb vdd vdd sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; same mirror as XM53
XM57 nb pb vdd vdd sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; same mirror as XM54
XM58 nb nb vss vss sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; turns the da copy into a sink
XM59 ibs nb vss vss sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; sinks the da copy from ibs

* STEERING SWITCHES
* The dump node is shared, so the differential error circulates in hold. Its
* capacitor gives the S loop about the same plant in hold as in track.
XM21 sp trk vgp vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; about 300 ohm at slow_cold
XM22 sn trk vgn vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; matched to XM21
XM23 sp hld dump vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; as XM21, to the dump
XM24 sn hld dump vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; as XM21, to the dump
XC1 dump vss cap_cmim w=28u l=28u ; 1.2 pF
XM25 dump vdd sp vss sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; about 1 Mohm, keeps the dump at the S level in track
XM26 dump vdd sn vss sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matched to XM25

* CHANGE-OVER DRIVERS
* Each gate rises at once and falls after the delay line, so the incoming switch
* is on before the outgoing one opens (make before break).
XM30 ck1 clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clock input, a few fF on the bench source
XM31 ck1 clk vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the NMOS for equal edges
XM32 ck2 ck1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; local clock buffer
XM33 ck2 ck1 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice the NMOS
XM34 dl1 ck2 vss vss sg13_lv_nmos w=0.5u l=0.25u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; slow stages set the overlap
XM35 dl1 ck2 vdd vdd sg13_lv_pmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; slow stage
XM36 dl2 dl1 vss vss sg13_lv_nmos w=0.5u l=0.25u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; slow stage
XM37 dl2 dl1 vdd vdd sg13_lv_pmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; slow stage
XM38 dl3 dl2 vss vss sg13_lv_nmos w=0.5u l=0.25u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; slow stage
XM39 dl3 dl2 vdd vdd sg13_lv_pmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; slow stage
XM40 ckd dl3 vss vss sg13_lv_nmos w=0.5u l=0.25u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; slow stage
XM41 ckd dl3 vdd vdd sg13_lv_pmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; slow stage

* hold gate, NAND of clock and delayed clock
XM42 hld ck2 n1 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; NAND series pair, doubled
XM43 n1 ckd vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; NAND series pair, doubled
XM44 hld ck2 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; NAND pull-up
XM45 hld ckd vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; NAND pull-up

* track gate, OR of clock and delayed clock
XM46 nt ck2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; NOR pull-down
XM47 nt ckd vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; NOR pull-down
XM48 nt ck2 n2 vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; NOR series pair, four times the NMOS
XM49 n2 ckd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; NOR series pair
XM50 trk nt vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; track gate driver, switch gates are 30 fF
XM51 trk nt vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; twice the NMOS

.ends th_steer
