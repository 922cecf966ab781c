bias block outputs into their real loads
.include $ROOT/spice/th_bias.sp
vdd vdd 0 {vdd}
iin vdd ibias 50u

* diode loads as the blocks present them
XMamp ibamp ibamp 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMdac idac idac 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMx ibx ibx vdd vdd sg13_lv_pmos w=28u l=0.75u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMcg ibcg ibcg vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xb ibias ibamp ibx ibcg idac vcm vscm vdd 0 th_bias
.control
op
echo "vcm = $&v(vcm)"
echo "vscm = $&v(vscm)"
echo "idac_ua = $&@n.xmdac.nsg13_lv_nmos[ids]"
echo "iamp_ua = $&@n.xmamp.nsg13_lv_nmos[ids]"
echo "ix_ua = $&@n.xmx.nsg13_lv_pmos[ids]"
echo "icg_ua = $&@n.xmcg.nsg13_lv_pmos[ids]"
echo "fb = $&v(xb.fb) dref = $&v(xb.dref)"
.endc
.end
