Banhold headroom of every saturated device, DC in track at 0 and +-0.25 V differential input
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/th_open.sp
.include $ROOT/spice/th_top.sp
.csparam supply={vdd}

* NOT MEANT TO BE SATURATED
* Every other MOS under xdut is judged. A rule names a gate net, a device, or an
* instance whose devices are all left out, by its path in the schematic.
* skip gate clk                        clock input inverter of th_steer
* skip gate xopen.xcore.xsteer.ck1     clock buffer
* skip gate xopen.xcore.xsteer.ck2     clock buffer, NAND and NOR inputs
* skip gate xopen.xcore.xsteer.dl1     delay line
* skip gate xopen.xcore.xsteer.dl2     delay line
* skip gate xopen.xcore.xsteer.dl3     delay line
* skip gate xopen.xcore.xsteer.ckd     NAND and NOR inputs
* skip gate xopen.xcore.xsteer.nt      track gate driver
* skip gate xopen.xcore.xsteer.trk     steering switches to VG, in triode when on
* skip gate xopen.xcore.xsteer.hld     steering switches to the dump, in triode when on
* skip gate vdd                        dump and VG keepers, long NMOS in triode
* skip gate 0                          feedback th_shift, gate switches held on and its idle inverter
* skip gate lo                         input short off, trim bits low: logic and DAC steering switches
* skip gate hi                         trim bit high: logic and DAC steering switches
* skip gate xopen.xshift.cal_b         input-short switches, off
* skip gate xopen.xcore.xshift.cal_b   feedback copy of the short switches, off
* skip gate xopen.xdac.nb0             DAC steering switch, complement of a bit
* skip gate xopen.xdac.nb1             DAC steering switch, complement of a bit
* skip gate xopen.xdac.nb2             DAC steering switch, complement of a bit
* skip gate xopen.xdac.nb3             DAC steering switch, complement of a bit
* skip gate xopen.xdac.nb4             DAC steering switch, complement of a bit
* skip gate xopen.xdac.nb5             DAC steering switch, complement of a bit
* skip gate xopen.xdac.nb6             DAC steering switch, complement of a bit
* skip device xopen.xdac.xmref         lower half of the DAC reference self-cascode, in triode by design
* skip device xopen.xdac.xmsrc0a       lower half of the half unit's self-cascode
* skip device xopen.xdac.xmsrc0b       lower half of the half unit's self-cascode
* skip device xopen.xdac.xmsrc1        lower half of a DAC self-cascode
* skip device xopen.xdac.xmsrc2        lower half of a DAC self-cascode
* skip device xopen.xdac.xmsrc3        lower half of a DAC self-cascode
* skip device xopen.xdac.xmsrc4        lower half of a DAC self-cascode
* skip device xopen.xdac.xmsrc5        lower half of a DAC self-cascode
* skip device xopen.xdac.xmsrc6        lower half of a DAC self-cascode
* skip under xopen.xcmp                clocked comparator, idle with en low outside calibration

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

Xdut vinp vinn voutp voutn clk ibias lo lo lo cmp_q hi lo lo lo lo lo lo vdd 0 th_top
Clp voutp 0 0.5p
Cln voutn 0 0.5p

.control
foreach input 0 0.25 -0.25
  let high = supply / 2 + $input / 2
  let low = supply / 2 - $input / 2
  alter vinp dc = $&high
  alter vinn dc = $&low
  op
  echo "INPUT $input"
* PROBES
end
.endc
.end
