bias block outputs into their real loads
vdd vdd 0 {vdd}
iin vdd ibias 50u

* diode loads as the blocks present them
XMamp ibamp ibamp 0 0 sg13_lv_nmos w=24u l=1u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XMdac idac idac 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMx ibx ibx vdd vdd sg13_lv_pmos w=28u l=0.75u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMcg ibcg ibcg rcg vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XRcg vdd rcg 0 rppd w=2u l=37.5u b=0
Xb ibias ibamp ibx ibt ibcg idac vcm vscm vdd 0 th_bias
.control
op
echo "vcm = $&v(vcm)"
echo "vscm = $&v(vscm)"
let idac_ua = 1e6*@n.xmdac.nsg13_lv_nmos[ids]
let iamp_ua = 1e6*@n.xmamp.nsg13_lv_nmos[ids]
let ix_ua = 1e6*@n.xmx.nsg13_lv_pmos[ids]
let icg_ua = 1e6*@n.xmcg.nsg13_lv_pmos[ids]
echo "idac_ua = $&idac_ua"
echo "iamp_ua = $&iamp_ua"
echo "ix_ua = $&ix_ua"
echo "icg_ua = $&icg_ua"
echo "fb = $&v(xb.fb)"
echo "dref = $&v(xb.dref)"
.endc
.end
