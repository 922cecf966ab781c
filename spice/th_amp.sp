.subckt th_amp inp inn outp outn vcm ib acmo acmi lcmo lcmi vdd vss

* BIAS
XMbias ib ib vss vss sg13_lv_nmos w=24u l=1u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u ; 50 uA input diode, long L for the mirrors
XMbiasp vbp ib vss vss sg13_lv_nmos w=12u l=1u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; 32 uA into the tail diode
XMpdiode vbp vbp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; tail bias diode
XMbiaso vbo ib vss vss sg13_lv_nmos w=12u l=1u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; 32 uA into the output-source diode
XModiode vbo vbo vdd vdd sg13_lv_pmos w=12u l=0.5u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; output-source bias diode, apart from the tail

* The tail and the output sources take separate diodes, and the tail bias is bypassed. The
* drain overlap of the output sources would otherwise move the tail with the output common
* mode, a positive loop that takes 3 to 4 degrees from the CMFB margin.
XCbp vbp vdd cap_cmim w=18.26u l=18.26u ; 1 pF bypass on the tail bias

* cascode bias, VGS plus 0.2 to 0.24 V
XMcbsrc vcn vbp vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; 16 uA for the cascode bias
XMcbdiode vcn vcn rcb vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u ; cascode VGS, at the density of the cascodes
XRcb rcb vss vss rppd w=0.5u l=28.8u ; 0.20 to 0.24 V under the cascode diode at 13 to 18 uA, split between the loads at ss and the cascodes at ff, 105 C

* INPUT STAGE
XMtail ts vbp vdd vdd sg13_lv_pmos w=130u l=0.5u ng=44 as=25.59p ad=24.7p ps=153.2u pd=146.7u ; 0.34 mA, 0.17 V of headroom at slow_cold
XMinp d1p inp ts ts sg13_lv_pmos w=64u l=0.24u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u ; 0.17 mA, short L keeps VG under 0.2 pF
XMinn d1n inn ts ts sg13_lv_pmos w=64u l=0.24u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u ; matched to XMinp

* cascoded loads
* The load gates take the common mode of d1p and d1n, so the first stage has a low
* common-mode impedance, and its differential load is the 30 kohm of each sense resistor. In hold VG floats and follows the
* output common mode through C_H, and the tail current moves with it. Into current-source
* loads that made a positive common-mode loop with a gain of 17 to 47. The loads are
* replicas of the output NMOS, so they settle where the output stage needs its gate.
* lcmo and lcmi are one net in use, and the stability testbench opens this loop there.
XMcascp d1p vcn c1p vss sg13_lv_nmos w=48u l=0.13u ng=16 as=10.02p ad=9.12p ps=60.68u pd=54.08u ; short cascode, 0.17 mA, wide for a low VDSAT at ff and 105 C
XMcascn d1n vcn c1n vss sg13_lv_nmos w=48u l=0.13u ng=16 as=10.02p ad=9.12p ps=60.68u pd=54.08u ; matched to XMcascp
XMloadp c1p lcmi vss vss sg13_lv_nmos w=45u l=0.13u ng=9 as=9.3p ad=9.3p ps=53.72u pd=53.72u ; output NMOS fingers at 0.37 of its width
XMloadn c1n lcmi vss vss sg13_lv_nmos w=45u l=0.13u ng=9 as=9.3p ad=9.3p ps=53.72u pd=53.72u ; matched to XMloadp
XRcmp d1p lcmo vss rppd w=0.5u l=57.5u ; 30 kohm, sets the first stage's differential gain with the pair's gm
XRcmn d1n lcmo vss rppd w=0.5u l=57.5u ; matched to XRcmp

* OUTPUT STAGE
XMoutnp outp d1p vss vss sg13_lv_nmos w=120u l=0.13u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u ; 0.8 mA at L = 0.13 um for the second pole
XMoutnn outn d1n vss vss sg13_lv_nmos w=120u l=0.13u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u ; matched to XMoutnp
XMoutpp outp vbo vdd vdd sg13_lv_pmos w=276u l=0.5u ng=92 as=53.34p ad=52.44p ps=317.6u pd=311u ; 0.73 mA output source
XMoutpn outn vbo vdd vdd sg13_lv_pmos w=276u l=0.5u ng=92 as=53.34p ad=52.44p ps=317.6u pd=311u ; matched to XMoutpp

* MILLER
* Rz is about ten times 1/gm of the output stage. Its left-half-plane zero sits near the loop
* crossover and lifts both the crossover and the margin.
XRzp d1p zp vss rppd w=1u l=2.7u ; 770 ohm nulling resistor
XRzn d1n zn vss rppd w=1u l=2.7u ; matched to XRzp
XCcp zp outp cap_cmim w=13.9u l=13.9u ; Miller capacitor
XCcn zn outn cap_cmim w=13.9u l=13.9u ; matched to XCcp

* CMFB
XRsp outp vs vss rppd w=0.5u l=38.46u ; common-mode sense, light on the output
XRsn outn vs vss rppd w=0.5u l=38.46u ; matched to XRsp
XCsp outp vs cap_cmim w=8.16u l=8.16u ; sense bypass for speed
XCsn outn vs cap_cmim w=8.16u l=8.16u ; matched to XCsp
XMsense acmo vs ct vss sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; CMFB pair at 1 uA/sq and long L, so its VGS leaves the tail its VDSAT at 0.54 V
XMref pd vcm ct vss sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; matched to XMsense, gate at vcm
XMcmtail ct vbt vss vss sg13_lv_nmos w=84u l=0.5u ng=14 as=17.76p ad=15.96p ps=101.9u pd=89.32u ; 84 uA CMFB tail at 0.5 uA/sq, VDSAT near its weak-inversion floor
XMcmsrc vbt vbp vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; 16 uA for the CMFB tail bias, as XMcbsrc
XMcmbias vbt vbt vss vss sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; tail diode at the tail's density
XMcmdiode pd pd vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u ; CMFB load diode, the size of XMcmoutp, 23 to 46 uA against its 49 to 64 uA

* The load on the sense side mirrors the diode through Rpd at DC and becomes a diode through
* Cpd above 3 MHz. The pair is then a high-gain OTA at DC, which removes the offset that a
* fixed load-current split would leave, and a fast diode-loaded stage at the crossover.
XMcmload acmo pg vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u ; mirror at DC, diode above 3 MHz
XRpd pg pd vss rppd w=0.5u l=97u ; sets the 3 MHz corner with XCpd
XCpd acmo pg cap_cmim w=24.5u l=24.5u ; sets the 3 MHz corner with XRpd

* Correction current into the cascode sources of the first-stage loads. Into the tail
* node it could not act once a high input common mode starved the pair, and at slow_cold
* the hold phase then latched the outputs at the rails. acmo and acmi are one net in use,
* and the stability testbench opens the CMFB loop between them.
XMcmoutp c1p acmi vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u ; 49 to 64 uA a side at balance, sets the CMFB range
XMcmoutn c1n acmi vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u ; matched to XMcmoutp

.ends th_amp
