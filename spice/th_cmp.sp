.subckt th_cmp inp inn clk swap q vdd vss

* INPUT SWAP
XMswip swapb swap vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic inverter
XMswin swapb swap vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic inverter
XMtn1 inp swapb gp vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long L for a lower threshold at mid-rail
XMtn2 inn swapb gn vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as XMtn1
XMtn3 inp swap gn vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as XMtn1
XMtn4 inn swap gp vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as XMtn1

* STRONGARM
XMtail tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; strong tail for a fast decision
XMinp fp gp tail vss sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; 4 um2 of gate for offset
XMinn fn gn tail vss sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; matched to XMinp
XMlnp lp ln fp vss sg13_lv_nmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; small to keep regeneration fast at 1.08 V
XMlnn ln lp fn vss sg13_lv_nmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched to XMlnp
XMlpp lp ln vdd vdd sg13_lv_pmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small to keep regeneration fast at 1.08 V
XMlpn ln lp vdd vdd sg13_lv_pmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched to XMlpp

* RESET
XMrlp lp clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; precharge, minimum length
XMrln ln clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; precharge
XMrfp fp clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; precharge
XMrfn fn clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; precharge

* OUTPUT LATCH
XMisp set lp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; equal loads on lp and ln
XMisn set lp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; equal loads on lp and ln
XMirp reset ln vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; equal loads on lp and ln
XMirn reset ln vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; equal loads on lp and ln
XMqp1 qs reset vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair of a NOR
XMqp2 q qb qs vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair of a NOR
XMqn1 q reset vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
XMqn2 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
XMbp1 bs set vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair of a NOR
XMbp2 qb q bs vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair of a NOR
XMbn1 qb set vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
XMbn2 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic

.ends th_cmp
