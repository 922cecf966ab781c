* th_amp: fully differential two-stage Miller amplifier, PMOS input, continuous-time CMFB

* The output-stage drains (dp, dn) are kept apart from the output ports so that a bench can
* break the common-mode loop there. th_amp below ties them together.
.subckt th_amp_split inp inn outp outn vcm ib vdd vss dp dn

* BIAS
XMbias ib ib vss vss sg13_lv_nmos w=24u l=1u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XMbiasp vbp ib vss vss sg13_lv_nmos w=12u l=1u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMpdiode vbp vbp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMbiaso vbo ib vss vss sg13_lv_nmos w=12u l=1u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XModiode vbo vbo vdd vdd sg13_lv_pmos w=12u l=0.5u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u

* The tail and the output sources take separate diodes, and the tail bias is bypassed. The
* drain overlap of the output sources would otherwise move the tail with the output common
* mode, a positive loop that costs the CMFB about 10 degrees.
XCbp vbp vdd cap_cmim w=18.26u l=18.26u

* cascode bias, VGS plus 0.2 V
XMcbsrc vcn vbp vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMcbdiode vcn vcn rcb vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XRcb rcb vss vss rppd w=0.5u l=32u

* INPUT STAGE
XMtail ts vbp vdd vdd sg13_lv_pmos w=84u l=0.5u ng=28 as=16.86p ad=15.96p ps=101.2u pd=94.64u
XMinp d1p inp ts ts sg13_lv_pmos w=64u l=0.24u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
XMinn d1n inn ts ts sg13_lv_pmos w=64u l=0.24u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u

* cascoded loads
XMcascp d1p vcn c1p vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XMcascn d1n vcn c1n vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XMloadp c1p ib vss vss sg13_lv_nmos w=108u l=1u ng=36 as=21.42p ad=20.52p ps=128.3u pd=121.7u
XMloadn c1n ib vss vss sg13_lv_nmos w=108u l=1u ng=36 as=21.42p ad=20.52p ps=128.3u pd=121.7u

* The cross-coupled pair cancels about half of the differential conductance at d1p/d1n and
* adds 3 dB of gain. Its tail keeps it out of the common mode. It stays below the cancelling
* point at every corner, so the first stage never latches.
XMcrossp d1p d1n xs vss sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMcrossn d1n d1p xs vss sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMcrosst xs ib vss vss sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* OUTPUT STAGE
XMoutnp dp d1p vss vss sg13_lv_nmos w=120u l=0.13u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u
XMoutnn dn d1n vss vss sg13_lv_nmos w=120u l=0.13u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u
XMoutpp dp vbo vdd vdd sg13_lv_pmos w=312u l=0.5u ng=104 as=60.18p ad=59.28p ps=358.1u pd=351.5u
XMoutpn dn vbo vdd vdd sg13_lv_pmos w=312u l=0.5u ng=104 as=60.18p ad=59.28p ps=358.1u pd=351.5u

* MILLER
* Rz is several times 1/gm of the output stage. Its left-half-plane zero sits near the loop
* crossover and lifts both the crossover and the margin.
XRzp d1p zp vss rppd w=1u l=3.27u
XRzn d1n zn vss rppd w=1u l=3.27u
XCcp zp dp cap_cmim w=13.9u l=13.9u
XCcn zn dn cap_cmim w=13.9u l=13.9u

* CMFB
XRsp outp vs vss rppd w=0.5u l=38.46u
XRsn outn vs vss rppd w=0.5u l=38.46u
XCsp outp vs cap_cmim w=5.77u l=5.77u
XCsn outn vs cap_cmim w=5.77u l=5.77u
XMsense ps vs ct vss sg13_lv_nmos w=5u l=0.5u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMref pd vcm ct vss sg13_lv_nmos w=5u l=0.5u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMcmtail ct ib vss vss sg13_lv_nmos w=36u l=1u ng=12 as=7.74p ad=6.84p ps=47.16u pd=40.56u
XMcmdiode pd pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* The load on the sense side mirrors the diode through Rpd at DC and becomes a diode through
* Cpd above 3 MHz. The pair is then a high-gain OTA at DC, which removes the offset that a
* fixed load-current split would leave, and a fast diode-loaded stage at the crossover.
XMcmload ps pg vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XRpd pg pd vss rppd w=0.5u l=192.3u
XCpd ps pg cap_cmim w=18.26u l=18.26u

* correction current into the tail node
XMcmout ts ps vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u

.ends th_amp_split

.subckt th_amp inp inn outp outn vcm ib vdd vss
Xsplit inp inn outp outn vcm ib vdd vss outp outn th_amp_split
.ends th_amp
