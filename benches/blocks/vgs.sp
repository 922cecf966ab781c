sg13_lv gate-source voltage at fixed current density
* VDS 0.3 V, body at source, W/L of 10; densities in A per square
.param vds=0.3

* NMOS
vgn gn 0 0
vdn dn 0 {vds}
vin013 dn dn013 0
XMn013 dn013 gn 0 0 sg13_lv_nmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u
vin025 dn dn025 0
XMn025 dn025 gn 0 0 sg13_lv_nmos w=2.5u l=0.25u as=0.85p ad=0.85p ps=5.68u pd=5.68u
vin050 dn dn050 0
XMn050 dn050 gn 0 0 sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.7u pd=10.7u
vin100 dn dn100 0
XMn100 dn100 gn 0 0 sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u

* PMOS from the supply rail
vsp sp 0 {vdd}
vsg sp gp 0
vdp sp dp {vds}
vip013 dp013 dp 0
XMp013 dp013 gp sp sp sg13_lv_pmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u
vip025 dp025 dp 0
XMp025 dp025 gp sp sp sg13_lv_pmos w=2.5u l=0.25u as=0.85p ad=0.85p ps=5.68u pd=5.68u
vip050 dp050 dp 0
XMp050 dp050 gp sp sp sg13_lv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.7u pd=10.7u
vip100 dp100 dp 0
XMp100 dp100 gp sp sp sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u

.control
dc vgn 0 1.2 1m
meas dc vgsn_013_1u when i(vin013)=10*1e-6
meas dc vgsn_025_1u when i(vin025)=10*1e-6
meas dc vgsn_050_1u when i(vin050)=10*1e-6
meas dc vgsn_100_1u when i(vin100)=10*1e-6
meas dc vgsn_013_5u when i(vin013)=10*5e-6
meas dc vgsn_025_5u when i(vin025)=10*5e-6
meas dc vgsn_050_5u when i(vin050)=10*5e-6
meas dc vgsn_100_5u when i(vin100)=10*5e-6
meas dc vgsn_013_20u when i(vin013)=10*20e-6
meas dc vgsn_025_20u when i(vin025)=10*20e-6
meas dc vgsn_050_20u when i(vin050)=10*20e-6
meas dc vgsn_100_20u when i(vin100)=10*20e-6
dc vsg 0 1.2 1m
meas dc vsgp_013_0p2u when i(vip013)=10*0.2e-6
meas dc vsgp_025_0p2u when i(vip025)=10*0.2e-6
meas dc vsgp_050_0p2u when i(vip050)=10*0.2e-6
meas dc vsgp_100_0p2u when i(vip100)=10*0.2e-6
meas dc vsgp_013_1u when i(vip013)=10*1e-6
meas dc vsgp_025_1u when i(vip025)=10*1e-6
meas dc vsgp_050_1u when i(vip050)=10*1e-6
meas dc vsgp_100_1u when i(vip100)=10*1e-6
meas dc vsgp_013_5u when i(vip013)=10*5e-6
meas dc vsgp_025_5u when i(vip025)=10*5e-6
meas dc vsgp_050_5u when i(vip050)=10*5e-6
meas dc vsgp_100_5u when i(vip100)=10*5e-6
.endc
.end
