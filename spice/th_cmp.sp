.subckt th_cmp inp inn clk swap en q vdd vss

* SWITCH SELECT
XMeni en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic inverter
XMenn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic inverter
XMswi swap_b swap vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic inverter
XMswn swap_b swap vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic inverter

* straight when en and not swap
XMsp1 straight_s en_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair of a NOR2
XMsp2 straight swap straight_s vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair of a NOR2
XMsn1 straight en_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
XMsn2 straight swap vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum

* crossed when en and swap
XMcp1 crossed_s en_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair of a NOR2
XMcp2 crossed swap_b crossed_s vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair of a NOR2
XMcn1 crossed en_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
XMcn2 crossed swap_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum

* INPUT SWAP
* With en low both pairs are off, so the held outputs see only junctions.
XMtn1 inp straight gate_p vss sg13_lv_nmos w=2.5u l=0.35u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; NMOS only, a PMOS is weaker still at mid-rail, 0.35 um for less channel charge
XMtn2 inn straight gate_n vss sg13_lv_nmos w=2.5u l=0.35u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; same as XMtn1
XMtn3 inp crossed gate_n vss sg13_lv_nmos w=2.5u l=0.35u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; same as XMtn1
XMtn4 inn crossed gate_p vss sg13_lv_nmos w=2.5u l=0.35u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; same as XMtn1

* PREAMPLIFIER
* It keeps the StrongARM's kick off the swap switches, and puts its own offset after the swap.
* The sources share one foot resistor, which sets the common-mode current and leaves the differential gain alone.
XMpn out_p gate_n foot vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 5 um2 for offset, moderate inversion for gm
XMpp out_n gate_p foot vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; matched to XMpn
XRfoot foot foot_en vss rppd w=0.5u l=9u b=0 ; about 5 kohm, holds the current to 25 to 65 uA over corners
XMfoot foot_en en vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; enable, small drop next to the resistor
XMdp out_p out_p vdd vdd sg13_lv_pmos w=3u l=0.35u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; low density keeps out_p near 0.5 V at slow_cold
XMdn out_n out_n vdd vdd sg13_lv_pmos w=3u l=0.35u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; matched to XMdp
* The cross-coupled pair raises the gain without lowering the output common mode. It must stay well narrower than the diodes, or the stage latches.
XMxp out_p out_n vdd vdd sg13_lv_pmos w=1u l=0.35u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; a third of the diode, gain 3 to 3.8
XMxn out_n out_p vdd vdd sg13_lv_pmos w=1u l=0.35u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched to XMxp

* STRONGARM
XMtail tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; strong tail for a low input common mode
XMinp fp out_p tail vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; lowest threshold, out_p is near 0.5 V at slow_cold
XMinn fn out_n tail vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; matched to XMinp
XMlnp lp ln fp vss sg13_lv_nmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; small, so it regenerates fast at 1.08 V
XMlnn ln lp fn vss sg13_lv_nmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched to XMlnp
XMlpp lp ln vdd vdd sg13_lv_pmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small, so it regenerates fast at 1.08 V
XMlpn ln lp vdd vdd sg13_lv_pmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched to XMlpp

* RESET
XMrlp lp clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; precharge, minimum length
XMrln ln clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; precharge
XMrfp fp clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; precharge
XMrfn fn clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; precharge

* OUTPUT LATCH
* Inverters give lp and ln equal loads that do not depend on the state of the NOR latch.
XMisp set lp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; equal loads on lp and ln
XMisn set lp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; equal loads on lp and ln
XMirp reset ln vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; equal loads on lp and ln
XMirn reset ln vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; equal loads on lp and ln
XMqp1 qs reset vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; doubled for the series pair
XMqp2 q qb qs vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; doubled for the series pair
XMqn1 q reset vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
XMqn2 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
XMbp1 bs set vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; doubled for the series pair
XMbp2 qb q bs vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; doubled for the series pair
XMbn1 qb set vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
XMbn2 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum

.ends th_cmp
