.subckt th_amp inp inn outp outn vcm ib acmo acmi vdd vss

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

* cascode bias, VGS plus 0.2 V
XMcbsrc vcn vbp vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; 16 uA for the cascode bias
XMcbdiode vcn vcn rcb vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; cascode VGS
XRcb rcb vss vss rppd w=0.5u l=32u ; 0.2 V under the cascode diode

* INPUT STAGE
XMtail ts vbp vdd vdd sg13_lv_pmos w=130u l=0.5u ng=44 as=25.59p ad=24.7p ps=153.2u pd=146.7u ; 0.34 mA, 0.17 V of headroom at slow_cold
XMinp d1p inp ts ts sg13_lv_pmos w=64u l=0.24u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u ; 0.17 mA, short L keeps VG under 0.2 pF
XMinn d1n inn ts ts sg13_lv_pmos w=64u l=0.24u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u ; matched to XMinp

* cascoded loads
XMcascp d1p vcn c1p vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u ; short cascode, 0.17 mA
XMcascn d1n vcn c1n vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u ; matched to XMcascp
XMloadp c1p ib vss vss sg13_lv_nmos w=123u l=1u ng=41 as=23.82p ad=23.82p ps=141.9u pd=141.9u ; 0.26 mA, long L for gain and matching
XMloadn c1n ib vss vss sg13_lv_nmos w=123u l=1u ng=41 as=23.82p ad=23.82p ps=141.9u pd=141.9u ; matched to XMloadp

* The cross-coupled pair cancels part of the differential conductance at d1p/d1n and adds
* about 4 dB of gain. Its tail keeps it out of the common mode. It stays well below the
* cancelling point at every corner, so the first stage cannot latch.
XMcrossp d1p d1n xs vss sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 3 uA, well short of the latching point
XMcrossn d1n d1p xs vss sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; matched to XMcrossp
XMcrosst xs ib vss vss sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; own tail keeps the pair out of the common mode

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
XMsense acmo vs ct vss sg13_lv_nmos w=5u l=0.35u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u ; CMFB pair, 41 uA
XMref pd vcm ct vss sg13_lv_nmos w=5u l=0.35u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u ; CMFB pair, gate at vcm
XMcmtail ct ib vss vss sg13_lv_nmos w=42u l=1u ng=14 as=8.88p ad=7.98p ps=53.92u pd=47.32u ; 84 uA CMFB tail
XMcmdiode pd pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; CMFB load diode

* The load on the sense side mirrors the diode through Rpd at DC and becomes a diode through
* Cpd above 3 MHz. The pair is then a high-gain OTA at DC, which removes the offset that a
* fixed load-current split would leave, and a fast diode-loaded stage at the crossover.
XMcmload acmo pg vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; mirror at DC, diode above 3 MHz
XRpd pg pd vss rppd w=0.5u l=97u ; sets the 3 MHz corner with XCpd
XCpd acmo pg cap_cmim w=24.5u l=24.5u ; sets the 3 MHz corner with XRpd

* Correction current into the cascode sources of the first-stage loads. Into the tail
* node it could not act once a high input common mode starved the pair, and at slow_cold
* the hold phase then latched the outputs at the rails. acmo and acmi are one net in use,
* and the stability testbench opens the CMFB loop between them.
XMcmoutp c1p acmi vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u ; about 0.1 mA a side, sets the CMFB range
XMcmoutn c1n acmi vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u ; matched to XMcmoutp

.ends th_amp
