Banhold loop stability by double injection at each loop-break pair
.include $ROOT/spice/th_top.sp
.include $ROOT/spice/th_open.sp

* SUPPLY, BIAS, STATIC CLOCK AND INPUTS
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Vclk clk_src 0 dc {vdd}
Rclk clk_src clk 50
Vinp inp_src 0 dc {vdd/2}
Vinn inn_src 0 dc {vdd/2}
Rinp inp_src vinp 50
Rinn inn_src vinn 50

* CONTROL LEVELS
Xhi hi vdd 0 sg13g2_tiehi
Xlo lo vdd 0 sg13g2_tielo
Xcmpload cmp_load cmp_q vdd 0 sg13g2_buf_1

Xdut vinp vinn voutp voutn fbp fbn chp chn acmo acmi lcmo lcmi sp sn ssp ssn clk ibias lo lo lo cmp_q hi lo lo lo lo lo lo vdd 0 th_open
Clp voutp 0 0.5p
Cln voutn 0 0.5p

* BREAKS
* Each pair gets a series source from the driving side and a shunt source into
* the loop side. Both are zero except in their own run.
Vfbp voutp fbp dc 0 ac 0
Vfbn voutn fbn dc 0 ac 0
Ifbp 0 fbp dc 0 ac 0
Ifbn 0 fbn dc 0 ac 0
Vchp voutp chp dc 0 ac 0
Vchn voutn chn dc 0 ac 0
Ichp 0 chp dc 0 ac 0
Ichn 0 chn dc 0 ac 0
Vacm acmo acmi dc 0 ac 0
Iacm 0 acmi dc 0 ac 0
Vlcm lcmo lcmi dc 0 ac 0
Ilcm 0 lcmi dc 0 ac 0
Vssp sp ssp dc 0 ac 0
Vssn sn ssn dc 0 ac 0
Issp 0 ssp dc 0 ac 0
Issn 0 ssn dc 0 ac 0

* X admittance probe
Ixp 0 xdut.xp dc 0 ac 0
Ixn 0 xdut.xn dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* TRACK
alter @vfbp[acmag] = 0.5
alter @vfbn[acmag] = 0.5
alter @vfbn[acphase] = 180
ac dec 20 10k 10g
let xd = v(fbp) - v(fbn)
let yd = v(voutp) - v(voutn)
let izd = i(vfbp) - i(vfbn)
wrdata track_v.txt xd yd izd
alter @vfbp[acmag] = 0
alter @vfbn[acmag] = 0
alter @ifbp[acmag] = 0.5
alter @ifbn[acmag] = 0.5
alter @ifbn[acphase] = 180
ac dec 20 10k 10g
let xd = v(fbp) - v(fbn)
let yd = v(voutp) - v(voutn)
let izd = i(vfbp) - i(vfbn)
wrdata track_i.txt xd yd izd
alter @ifbp[acmag] = 0
alter @ifbn[acmag] = 0
alter @vacm[acmag] = 1
ac dec 20 10k 10g
let xd = v(acmi)
let yd = v(acmo)
let izd = i(vacm)
wrdata cmfb_amp_track_v.txt xd yd izd
alter @vacm[acmag] = 0
alter @iacm[acmag] = 1
ac dec 20 10k 10g
let xd = v(acmi)
let yd = v(acmo)
let izd = i(vacm)
wrdata cmfb_amp_track_i.txt xd yd izd
alter @iacm[acmag] = 0
alter @vlcm[acmag] = 1
ac dec 20 10k 10g
let xd = v(lcmi)
let yd = v(lcmo)
let izd = i(vlcm)
wrdata cmfb_load_track_v.txt xd yd izd
alter @vlcm[acmag] = 0
alter @ilcm[acmag] = 1
ac dec 20 10k 10g
let xd = v(lcmi)
let yd = v(lcmo)
let izd = i(vlcm)
wrdata cmfb_load_track_i.txt xd yd izd
alter @ilcm[acmag] = 0
alter @vssp[acmag] = 0.5
alter @vssn[acmag] = 0.5
ac dec 20 10k 10g
let xd = (v(ssp) + v(ssn)) / 2
let yd = (v(sp) + v(sn)) / 2
let izd = i(vssp) + i(vssn)
wrdata cmfb_steer_track_v.txt xd yd izd
alter @vssp[acmag] = 0
alter @vssn[acmag] = 0
alter @issp[acmag] = 0.5
alter @issn[acmag] = 0.5
ac dec 20 10k 10g
let xd = (v(ssp) + v(ssn)) / 2
let yd = (v(sp) + v(sn)) / 2
let izd = i(vssp) + i(vssn)
wrdata cmfb_steer_track_i.txt xd yd izd
alter @issp[acmag] = 0
alter @issn[acmag] = 0
alter @ixp[acmag] = 0.5
alter @ixn[acmag] = 0.5
alter @ixn[acphase] = 180
ac dec 20 10k 10g
let zx = v(xdut.xp) - v(xdut.xn)
wrdata x_admittance.txt zx
alter @ixp[acmag] = 0
alter @ixn[acmag] = 0

* HOLD
alter @vclk[dc] = 0
alter @vchp[acmag] = 0.5
alter @vchn[acmag] = 0.5
alter @vchn[acphase] = 180
ac dec 20 10k 10g
let xd = v(chp) - v(chn)
let yd = v(voutp) - v(voutn)
let izd = i(vchp) - i(vchn)
wrdata amp_v.txt xd yd izd
alter @vchp[acmag] = 0
alter @vchn[acmag] = 0
alter @ichp[acmag] = 0.5
alter @ichn[acmag] = 0.5
alter @ichn[acphase] = 180
ac dec 20 10k 10g
let xd = v(chp) - v(chn)
let yd = v(voutp) - v(voutn)
let izd = i(vchp) - i(vchn)
wrdata amp_i.txt xd yd izd
alter @ichp[acmag] = 0
alter @ichn[acmag] = 0
alter @vacm[acmag] = 1
ac dec 20 10k 10g
let xd = v(acmi)
let yd = v(acmo)
let izd = i(vacm)
wrdata cmfb_amp_hold_v.txt xd yd izd
alter @vacm[acmag] = 0
alter @iacm[acmag] = 1
ac dec 20 10k 10g
let xd = v(acmi)
let yd = v(acmo)
let izd = i(vacm)
wrdata cmfb_amp_hold_i.txt xd yd izd
alter @iacm[acmag] = 0
alter @vlcm[acmag] = 1
ac dec 20 10k 10g
let xd = v(lcmi)
let yd = v(lcmo)
let izd = i(vlcm)
wrdata cmfb_load_hold_v.txt xd yd izd
alter @vlcm[acmag] = 0
alter @ilcm[acmag] = 1
ac dec 20 10k 10g
let xd = v(lcmi)
let yd = v(lcmo)
let izd = i(vlcm)
wrdata cmfb_load_hold_i.txt xd yd izd
alter @ilcm[acmag] = 0
alter @vssp[acmag] = 0.5
alter @vssn[acmag] = 0.5
ac dec 20 10k 10g
let xd = (v(ssp) + v(ssn)) / 2
let yd = (v(sp) + v(sn)) / 2
let izd = i(vssp) + i(vssn)
wrdata cmfb_steer_hold_v.txt xd yd izd
alter @vssp[acmag] = 0
alter @vssn[acmag] = 0
alter @issp[acmag] = 0.5
alter @issn[acmag] = 0.5
ac dec 20 10k 10g
let xd = (v(ssp) + v(ssn)) / 2
let yd = (v(sp) + v(sn)) / 2
let izd = i(vssp) + i(vssn)
wrdata cmfb_steer_hold_i.txt xd yd izd
alter @issp[acmag] = 0
alter @issn[acmag] = 0
.endc
.end
