set top th_core
cellname rename (UNNAMED) th_core

# PROCS
proc ongrid {v} {expr {round($v * 200.0) / 200.0}}

proc rect {layer x0 y0 x1 y1} {
    box values [ongrid [expr {min($x0, $x1)}]] [ongrid [expr {min($y0, $y1)}]] \
        [ongrid [expr {max($x0, $x1)}]] [ongrid [expr {max($y0, $y1)}]]
    paint $layer
}

# metal of each level and the cut above it
set metal {m1 m2 m3 m4 m5}
set cut {via1 via2 via3 via4}

proc via {level x y {pad 0.3}} {
    set h [expr {$pad / 2.0}]
    rect [lindex $::cut [expr {$level - 1}]] [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    foreach m [lrange $::metal [expr {$level - 1}] $level] {
        rect $m [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# intermediate pads of 0.4 um meet the Metal2 to Metal4 minimum area
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {via $level $x $y 0.4}
}

proc hwire {layer y x0 x1 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $h}] [expr {$y - $h}] [expr {max($x0, $x1) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y0 y1 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y0, $y1) - $h}] [expr {$x + $h}] [expr {max($y0, $y1) + $h}]
}

# generator cell, measured once
proc gen {device args} {
    set p [sg13g2::${device}_check [magic::gencell_defaults $device sg13g2 $args]]
    set cell [magic::gencell_makecell sg13g2::$device {*}$p]
    if {![info exists ::geo($cell)]} {
        load $cell
        foreach layer {ndiff pdiff pc m2 poly rppd} {
            select top cell
            select clear
            select area $layer
            set ::geo($cell,$layer) [select bbox]
        }
        select clear
        load $::top
        set ::geo($cell) 1
    }
    return $cell
}

proc put {cell inst x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [ongrid $x] [ongrid $y]
    identify $inst
}

# MOS with its diffusion bottom at ybase, centred on x; W is the total width
proc mos {inst x ybase} {
    lassign $::S($inst) type W l nf extra
    set w [expr {$W / double($nf)}]
    set device [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set cell [gen $device w $w l $l nf $nf botc 0 conn_gates 1 viagate 0 {*}$extra]
    set diff $::geo($cell,[expr {$type eq "n" ? "ndiff" : "pdiff"}])
    set dy [expr {$ybase - [lindex $diff 1]}]
    put $cell $inst $x $dy
    lassign $::geo($cell,m2) m0 - m1
    set pitch [expr {($m1 - $m0 - 0.2) / $nf}]
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} {lappend xs [ongrid [expr {$x + $m0 + 0.1 + $i * $pitch}]]}
    set pc $::geo($cell,pc)
    set own [expr {[lindex $pc 2] - [lindex $pc 0] < 0.01}]
    if {$own} {
        set ptop [expr {[lindex $::geo($cell,poly) 3] + $dy}]
        set pc [list 0 [expr {$ptop + 0.23 - $dy}] 0 [expr {$ptop + 0.39 - $dy}]]
    }
    set ::dev($inst) [dict create xs $xs bottom [expr {[lindex $::geo($cell,m2) 1] + $dy}] \
        top [expr {[lindex $diff 3] + $dy}] gy [expr {([lindex $pc 1] + [lindex $pc 3]) / 2.0 + $dy}] \
        gy0 [expr {[lindex $pc 1] + $dy}] gy1 [expr {[lindex $pc 3] + $dy}] type $type x $x l $l nf $nf own $own]
}

# bus points, drawn at the end as Metal3 lines
proc bus {net y x} {lappend ::bus($net,[ongrid $y]) $x}

# buses of two nets on neighbouring heights must not overlap
proc draw_buses {} {
    set lines {}
    foreach key [array names ::bus] {
        lassign [split $key ,] net y
        set xs [lsort -real $::bus($key)]
        hwire m3 $y [lindex $xs 0] [lindex $xs end]
        lappend lines [list $net $y [lindex $xs 0] [lindex $xs end]]
    }
    foreach a $lines {
        foreach b $lines {
            lassign $a na ya a0 a1
            lassign $b nb yb b0 b1
            if {$na ne $nb && abs($ya - $yb) < 0.75 && $a0 < $b1 + 0.65 && $b0 < $a1 + 0.65} {
                error "Metal3 buses $a and $b overlap"
            }
        }
    }
}

# source/drain stripes of one parity (0 holds the outer ones) down to a bus
proc sd {inst parity net y} {
    set d $::dev($inst)
    set i 0
    foreach x [dict get $d xs] {
        if {$i % 2 == $parity} {
            rect m2 [expr {$x - 0.1}] [dict get $d bottom] [expr {$x + 0.1}] [expr {$y + 0.15}]
            if {[dict get $d own]} {
                rect m1 [expr {$x - 0.15}] [expr {[dict get $d bottom] - 0.05}] [expr {$x + 0.15}] [expr {[dict get $d bottom] + 0.3}]
            }
            via 2 $x $y
            bus $net $y $x
        }
        incr i
    }
}

# gate strip out to one side, Via1 there and Metal2 up to a bus
proc gate {inst side net y} {
    set d $::dev($inst)
    set xs [dict get $d xs]
    set gy [dict get $d gy]
    if {[dict get $d own]} {
        # The kit's gate contact on a 0.15 um finger sits 0.12 um from the drain and
        # source metal (M1.b), so this gate is contacted here, in its middle.
        set xv [dict get $d x]
        rect poly [expr {$xv - 0.2}] [expr {$gy - 0.5}] [expr {$xv + 0.2}] [expr {$gy + 0.15}]
        rect pc [expr {$xv - 0.08}] [expr {$gy - 0.08}] [expr {$xv + 0.08}] [expr {$gy + 0.08}]
    } elseif {[dict get $d nf] == 1 && [dict get $d l] >= 1.0} {
        set xv [dict get $d x]
    } else {
        if {$side eq "r"} {set xv [expr {[lindex $xs end] + 0.55}]} else {set xv [expr {[lindex $xs 0] - 0.55}]}
        rect m1 [lindex $xs 0] [dict get $d gy0] [lindex $xs end] [dict get $d gy1]
        rect m1 $xv [dict get $d gy0] [expr {($side eq "r") ? [lindex $xs end] : [lindex $xs 0]}] [dict get $d gy1]
    }
    via 1 $xv $gy
    vwire m2 $xv $gy $y 0.3
    via 2 $xv $y
    bus $net $y $xv
}

# substrate (p) or n-well (n) tie strip with Metal1 and a Metal3 bus stitched to it
proc tap {type net x0 x1 y {stitch {}}} {
    set c [expr {$type eq "p" ? "psc" : "nsc"}]
    set d [expr {$type eq "p" ? "psd" : "nsd"}]
    rect $d $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    rect $c [expr {$x0 + 0.07}] [expr {$y - 0.08}] [expr {$x1 - 0.07}] [expr {$y + 0.08}]
    rect m1 [expr {$x0 + 0.02}] [expr {$y - 0.15}] [expr {$x1 - 0.02}] [expr {$y + 0.15}]
    if {$stitch eq ""} {set stitch [list [expr {$x0 + 0.3}] [expr {$x1 - 0.3}]]}
    foreach x $stitch {
        stack $x $y 1 3
        bus $net $y $x
    }
}

# one rppd leg centred on x, its lower end at ybase, with its Metal2 end pads
proc leg {inst x ybase} {
    lassign $::S([lindex [split $inst .] 0]) w l
    set cell [gen rppd w $w l $l nx 1 guard 0 bar 0]
    if {![info exists ::hint($cell)]} {
        # Magic writes rppd without EXTBlock, and lvs then finds no resistor. The mask
        # hint puts it into the GDS, over the poly grown by 0.18 um.
        set p $::geo($cell,poly)
        load $cell
        property MASKHINTS_EXTBLOCK [join [list [expr {[lindex $p 0] - 0.18}] [expr {[lindex $p 1] - 0.18}] \
            [expr {[lindex $p 2] + 0.18}] [expr {[lindex $p 3] + 0.18}]]]
        load $::top
        set ::hint($cell) 1
    }
    set m2 $::geo($cell,m2)
    set dy [expr {$ybase - [lindex $m2 1]}]
    put $cell $inst $x $dy
    set ::dev($inst) [dict create x $x lo [expr {[lindex $m2 1] + $dy + 0.185}] hi [expr {[lindex $m2 3] + $dy - 0.185}] \
        x0 [expr {[lindex $m2 0] + $x}] x1 [expr {[lindex $m2 2] + $x}]]
}

# cap_cmim of side w centred on x y; its top and bottom plates come out on
# straight tabs (TopMetal1 and Metal5) to Metal4 landings at the offsets given
proc tab {layer x y xl yl h} {
    if {abs($xl - $x) > abs($yl - $y)} {
        set e [expr {$xl > $x ? $h : -$h}]
        rect $layer $x [expr {$yl - $::tabw($layer)}] [expr {$xl + $e}] [expr {$yl + $::tabw($layer)}]
    } else {
        set e [expr {$yl > $y ? $h : -$h}]
        rect $layer [expr {$xl - $::tabw($layer)}] $y [expr {$xl + $::tabw($layer)}] [expr {$yl + $e}]
    }
}
array set tabw {m6 0.82 m5 0.6}

proc cap {inst x y tdx tdy bdx bdy} {
    set w $::S([lindex [split $inst .] 0])
    set cell [gen cap_cmim w $w l $w]
    put $cell $inst $x $y
    set xt [expr {$x + $tdx}]
    set yt [expr {$y + $tdy}]
    tab m6 $x $y $xt $yt 0.65
    rect m5 [expr {$xt - 0.6}] [expr {$yt - 0.6}] [expr {$xt + 0.6}] [expr {$yt + 0.6}]
    rect via5 [expr {$xt - 0.31}] [expr {$yt - 0.31}] [expr {$xt + 0.31}] [expr {$yt + 0.31}]
    via 4 $xt $yt 0.4
    set xb [expr {$x + $bdx}]
    set yb [expr {$y + $bdy}]
    tab m5 $x $y $xb $yb 0.6
    via 4 $xb $yb 0.4
    set ::dev($inst) [dict create t [list $xt $yt] b [list $xb $yb]]
}

# port label on a metal at x y, made once the buses are drawn
proc pin {net layer x y} {
    if {$layer eq "m3"} {bus $net $y $x}
    lappend ::pins [list $net $layer $x $y]
}

proc draw_pins {} {
    set n 0
    foreach p $::pins {
        lassign $p net layer x y
        box values [ongrid [expr {$x - 0.1}]] [ongrid [expr {$y - 0.1}]] [ongrid [expr {$x + 0.1}]] [ongrid [expr {$y + 0.1}]]
        label $net c $layer
        select area label
        port make [incr n]
        select clear
    }
}

# Metal4 up or down through Metal3 buses of one net, with Via3 at each
proc link {net x args} {
    set ys [lsort -real $args]
    vwire m4 $x [lindex $ys 0] [lindex $ys end]
    foreach y $ys {
        via 3 $x $y
        bus $net $y $x
    }
    lappend ::m4 [list $net $x [lindex $ys 0] [lindex $ys end]]
}

# Metal4 verticals of two nets on neighbouring tracks must not overlap
proc check_links {} {
    foreach a $::m4 {
        foreach b $::m4 {
            lassign $a na xa a0 a1
            lassign $b nb xb b0 b1
            if {$na ne $nb && abs($xa - $xb) < 0.8 && $a0 < $b1 + 0.8 && $b0 < $a1 + 0.8} {
                error "Metal4 links $a and $b overlap"
            }
        }
    }
}

# one end of a leg out to a bus, on Metal2
proc end {inst side net y} {
    set d $::dev($inst)
    set x [dict get $d x]
    vwire m2 $x [dict get $d [expr {$side eq "top" ? "hi" : "lo"}]] $y
    via 2 $x $y
    bus $net $y $x
}


# cap plate landing down or up on Metal4 to a Metal3 bus
proc landing {inst which net y} {
    lassign [dict get $::dev($inst) $which] x yl
    vwire m4 $x $yl $y
    via 3 $x $y
    bus $net $y $x
    lappend ::m4 [list $net $x [expr {min($y, $yl)}] [expr {max($y, $yl)}]]
}

# a row of MOS with their diffusion bottoms at ybase; each entry is
# {inst x even-stripe-net odd-stripe-net gate-net gate-side}, stripes go down
# to the buses at the levels given (um below ybase), gates up to buses above
# the row (um above its highest gate strip); returns the gate bus base
proc row {ybase levels glevels devices} {
    foreach d $devices {
        lassign $d inst x
        mos $inst $x $ybase
    }
    set gtop -1e9
    foreach d $devices {set gtop [expr {max($gtop, [dict get $::dev([lindex $d 0]) gy])}]}
    set gbase [expr {$gtop + 1.0}]
    foreach d $devices {
        lassign $d inst x even odd gnet side
        if {$even ne "-"} {sd $inst 0 $even [expr {$ybase - [dict get $levels $even]}]}
        if {$odd ne "-"} {sd $inst 1 $odd [expr {$ybase - [dict get $levels $odd]}]}
        gate $inst $side $gnet [expr {$gbase + [dict get $glevels $gnet]}]
    }
    return $gbase
}

# FEEDBACK DIVIDER AND LEAD NETWORK
# The legs of each resistor are series segments, placed so that the two
# sides alternate and each side's upper and lower legs share one centroid.
set S(Rdiv) {11.3 32}
set S(Ravg) {1 47.5}
set S(Rlead) {1 10.7}
set S(Cdiv) 12.5
set S(Ccmp) 7.5
set S(Clead) 11
set S(sh_XM1) {n 0.5 0.13 1}
set S(sh_XM2) {p 1 0.13 1}
set S(sh_XM3) {p 16 0.13 4}
set S(sh_XM4) {p 16 0.13 4}
set S(sh_XM5) {p 1 0.13 1}
set S(sh_XM6) {p 1 0.13 1}
set S(sh_XM7) {p 2 0.13 1}
set S(sh_XM8) {p 2 0.13 1}

proc divider {x0 y0 mean} {
    array set avg $mean
    set yb [expr {$y0 + 7.3}]
    set bot [expr {$yb - 1.0}]
    foreach {net k} {tapp 4 tapn 5 vdd 6 fbp 7 fbn 8} {set track($net) [expr {$bot - $k * 0.8}]}

    # divider legs
    set pitch [expr {[lindex $::S(Rdiv) 0] + 0.7}]
    set xr [expr {$x0 + [lindex $::S(Rdiv) 0] / 2.0 + 0.5}]
    set i 0
    foreach r {D R1 R3 R2 R4 R2 R4 R1 R3 R1 R3 R2 R4 R2 R4 R1 R3 D} {
        leg Rdiv.$i [expr {$xr + $i * $pitch}] $yb
        lappend at($r) $i
        incr i
    }
    set top [expr {[dict get $::dev(Rdiv.0) hi] + 1.2}]
    foreach i {0 17} {
        set d $::dev(Rdiv.$i)
        vwire m2 [dict get $d x] [dict get $d lo] [dict get $d hi]
        end Rdiv.$i bot vdd $track(vdd)
    }
    set k 0
    foreach r {R1 R3 R2 R4} {
        lassign $at($r) a b c d
        end Rdiv.$a top j$r.1 [expr {$top + $k * 0.8}]
        end Rdiv.$b top j$r.1 [expr {$top + $k * 0.8}]
        end Rdiv.$c top j$r.3 [expr {$top + $k * 0.8}]
        end Rdiv.$d top j$r.3 [expr {$top + $k * 0.8}]
        end Rdiv.$b bot j$r.2 [expr {$bot - $k * 0.8}]
        end Rdiv.$c bot j$r.2 [expr {$bot - $k * 0.8}]
        incr k
    }
    foreach {i net k} {15 tapp 4 3 tapp 4 16 tapn 5 4 tapn 5 13 vdd 6 14 vdd 6 1 fbp 7 2 fbn 8} {
        end Rdiv.$i bot $net [expr {$bot - $k * 0.8}]
    }

    # switches and the calibration inverter, cal tied to vss
    set xm [expr {$xr + 17 * $pitch + [lindex $::S(Rdiv) 0] / 2.0 + 4.0}]
    set yp [expr {$y0 + 34.0}]
    array set level {vdd 1.0 mfbp 1.8 mfbn 1.8 tapp 2.6 tapn 2.6 cal_b 2.6 avgp 3.4 avgn 3.4 mid 3.4}
    set x $xm
    foreach {m even odd} {XM3 mfbp tapp XM5 tapp avgp XM7 mid mfbp XM2 vdd cal_b XM8 mid mfbn XM6 tapn avgn XM4 mfbn tapn} {
        mos sh_$m $x $yp
        set xat($m) $x
        sd sh_$m 0 $even [expr {$yp - $level($even)}]
        sd sh_$m 1 $odd [expr {$yp - $level($odd)}]
        set x [expr {$x + 3.0}]
    }
    set xe [expr {$x - 1.5}]
    tap n vdd [expr {$xm - 2.0}] $xe [expr {$yp - 1.0}] [list [expr {$xm - 1.7}] [expr {$xm + 16.1}]]
    set g [expr {[dict get $::dev(sh_XM3) gy] + 1.0}]
    foreach m {XM5 XM7 XM8 XM6} {gate sh_$m r cal_b $g}
    foreach m {XM3 XM2 XM4} {gate sh_$m l vss [expr {$g + 0.8}]}
    rect nwell [expr {$xm - 2.5}] [expr {$yp - 1.6}] [expr {$xe + 0.5}] [expr {$g + 0.5}]
    set xn [expr {$xe + 3.0}]
    mos sh_XM1 $xn $yp
    tap p vss [expr {$xn - 1.0}] [expr {$xn + 2.5}] [expr {$yp - 1.0}] [expr {$xn + 2.2}]
    sd sh_XM1 0 vss [expr {$yp - 1.0}]
    sd sh_XM1 1 cal_b [expr {$yp - 4.2}]
    gate sh_XM1 r vss [expr {$g + 0.8}]
    link cal_b [expr {$xn + 0.6}] [expr {$yp - 4.2}] $g
    link cal_b [expr {$xat(XM2) + 0.7}] [expr {$yp - 2.6}] $g
    link vss [expr {$xn + 1.8}] [expr {$yp - 1.0}] [expr {$g + 0.8}]

    # to the legs
    link tapp [expr {$xm - 1.2}] [expr {$yp - 2.6}] [expr {$bot - 4 * 0.8}]
    link avgp [expr {$xm - 2.0}] [expr {$yp - 3.4}] $avg(avgp)
    link mid [expr {$xat(XM7) + 1.5}] [expr {$yp - 3.4}] $avg(mid)
    link avgn [expr {$xe + 0.7}] [expr {$yp - 3.4}] $avg(avgn)
    link tapn [expr {$xe + 1.5}] [expr {$yp - 2.6}] [expr {$bot - 5 * 0.8}]
    link vdd [expr {$xe - 0.3}] [expr {$yp - 1.0}] $track(vdd)
    set ::ports(divider) [list xm $xm xe $xe yp $yp track [array get track] bot $bot]
}

# averaging legs of the mean network, left edge at xs, their top buses up to ytop;
# the ends toward the switches are on top
proc mean {xs ytop} {
    lassign $::S(Ravg) w l
    set m2 $::geo([gen rppd w $w l $l nx 1 guard 0 bar 0],m2)
    set yb [expr {$ytop - 5.2 + 0.185 - ([lindex $m2 3] - [lindex $m2 1])}]
    set pitch [expr {$w + 0.7}]
    for {set i 0} {$i < 10} {incr i} {leg Ravg.$i [expr {$xs + $i * $pitch}] $yb}
    set bot [expr {$yb - 1.0}]
    set top [expr {[dict get $::dev(Ravg.0) hi] + 1.2}]
    foreach i {0 9} {
        set d $::dev(Ravg.$i)
        vwire m2 [dict get $d x] [dict get $d lo] [dict get $d hi]
        end Ravg.$i top vdd [expr {$top + 4.0}]
    }
    foreach {a b k net} {1 3 0 ja1 5 7 0 ja2 2 4 1 jb1 6 8 1 jb2} {
        end Ravg.$a bot $net [expr {$bot - $k * 0.8}]
        end Ravg.$b bot $net [expr {$bot - $k * 0.8}]
    }
    foreach {a b k net} {3 5 0 ja3 4 6 1 jb3 1 1 2 avgp 2 2 3 avgn 7 8 4 mid} {
        end Ravg.$a top $net [expr {$top + $k * 0.8}]
        end Ravg.$b top $net [expr {$top + $k * 0.8}]
    }
    set ::ports(mean) [list avgp [expr {$top + 1.6}] avgn [expr {$top + 2.4}] mid [expr {$top + 3.2}] vdd [expr {$top + 4.0}]]
}

# lead network, its capacitors and the divider capacitors, beside the hold capacitors
proc lead {x0 y0 track} {
    array set t $track
    set bot [expr {$y0 + 1.0}]
    set yb [expr {$y0 + 3.6}]
    set pitch [expr {[lindex $::S(Rlead) 0] + 0.7}]
    set i 0
    foreach r {D R1 R3 R2 R4 R2 R4 R1 R3 D} {
        leg Rlead.$i [expr {$x0 + 28.0 + $i * $pitch}] $yb
        incr i
    }
    set top [expr {[dict get $::dev(Rlead.0) hi] + 1.2}]
    foreach i {0 9} {
        set d $::dev(Rlead.$i)
        vwire m2 [dict get $d x] [dict get $d lo] [dict get $d hi]
        end Rlead.$i bot vdd [expr {$bot - 3.2}]
    }
    foreach {a b k net} {1 7 0 jl1 2 8 1 jl3 3 5 2 jl2 4 6 3 jl4} {
        end Rlead.$a top $net [expr {$top + $k * 0.8}]
        end Rlead.$b top $net [expr {$top + $k * 0.8}]
    }
    foreach {i net k} {7 mffp 0 3 mffp 0 8 mffn 1 4 mffn 1 1 fbp 2 2 fbn 3 5 vdd 4 6 vdd 4} {
        end Rlead.$i bot $net [expr {$bot - $k * 0.8}]
    }
    set e [expr {$::S(Clead) / 2.0 + 1.45}]
    set ylc [expr {$top + 10.0}]
    cap Clead.1 [expr {$x0 + 7.0}] $ylc -2.5 -$e 2.5 -$e
    cap Clead.2 [expr {$x0 + 21.0}] $ylc -2.5 -$e 2.5 -$e
    landing Clead.1 t fbp [expr {$bot - 1.6}]
    landing Clead.1 b mffp $bot
    landing Clead.2 t fbn [expr {$bot - 2.4}]
    landing Clead.2 b mffn [expr {$bot - 0.8}]
    set ydc [expr {$ylc + 21.0}]
    cap Cdiv.1 [expr {$x0 + 6.0}] $ydc -3 7.7 3 7.7
    cap Cdiv.2 [expr {$x0 + 22.0}] $ydc -3 7.7 3 7.7
    landing Cdiv.1 t fbp $t(fbp)
    landing Cdiv.1 b tapp $t(tapp)
    landing Cdiv.2 t fbn $t(fbn)
    landing Cdiv.2 b tapn $t(tapn)
    link fbp [expr {$x0 + 1.0}] [expr {$bot - 1.6}] $t(fbp)
    link fbn [expr {$x0 + 2.0}] [expr {$bot - 2.4}] $t(fbn)
    set ::ports(lead) [list vdd [list [expr {$x0 + 46.0}] [expr {$bot - 3.2}]] mffp [list [expr {$x0 + 3.0}] $bot] \
        mffn [list [expr {$x0 + 4.0}] [expr {$bot - 0.8}]]]
}

# tap compensation of the feedback th_shift (XC3, XC4), under the divider
# switches: top plates to fbp and fbn, bottom plates to the taps, which come
# down from the switches' tap buses on Metal4
proc compensation {track} {
    array set t $track
    set d $::ports(divider)
    set yp [dict get $d yp]
    set xm [dict get $d xm]
    set xe [dict get $d xe]
    set ybp [expr {$yp - 16.4}]
    set ybn [expr {$yp - 14.8}]
    link tapp [expr {$xm + 3.1}] [expr {$yp - 2.6}] $ybp
    link tapn [expr {$xm + 15.1}] [expr {$yp - 2.6}] $ybn
    cap Ccmp.1 [expr {$xm + 3.0}] [expr {$yp - 23.0}] -2.0 -5.2 2.0 5.2
    cap Ccmp.2 [expr {$xm + 15.0}] [expr {$yp - 23.0}] -2.0 -5.2 2.0 5.2
    landing Ccmp.1 t fbp $t(fbp)
    landing Ccmp.1 b tapp $ybp
    landing Ccmp.2 t fbn $t(fbn)
    landing Ccmp.2 b tapn $ybn
}

# HOLD CAPACITORS
# Four units a side in a common-centroid block (columns ABBA and BAAB, A on the
# p side) inside a ring of dummies whose plates are shorted to vss. The top
# plates land on the VG lines in the middle channel, which leave at the bottom
# towards the switches; the bottom plates land on the output lines in the side
# channels, joined across the top.
set S(Ch) 13.9

proc hold {x0 y0} {
    set pitch [expr {$::S(Ch) + 3.8}]
    set e [expr {$::S(Ch) / 2.0 + 1.45}]
    set half [expr {$pitch / 2.0}]
    set xmid [expr {$x0 + 2 * $pitch + 1.7}]
    for {set c 0} {$c < 4} {incr c} {set xc($c) [expr {$x0 + ($c + 0.5) * $pitch + ($c >= 2 ? 3.4 : 0)}]}
    for {set r 0} {$r < 6} {incr r} {set yr($r) [expr {$y0 + (5.5 - $r) * $pitch}]}
    for {set r 0} {$r < 6} {incr r} {
        for {set c 0} {$c < 4} {incr c} {
            set x $xc($c)
            set y $yr($r)
            if {$r == 0 || $r == 5 || $c == 0 || $c == 3} {
                set dx [expr {$c == 0 ? -$e : ($c == 3 ? $e : 0)}]
                set dy [expr {$dx != 0 ? 0 : ($r == 0 ? $e : -$e)}]
                cap Ch.$r.$c $x $y $dx $dy $dx $dy
                continue
            }
            set side [expr {(($r == 1 || $r == 4) == ($c == 1)) ? "p" : "n"}]
            set vg [expr {$xmid + ($side eq "p" ? -1.5 : 1.5)}]
            set ty [expr {$c == 1 ? 3.0 : -3.0}]
            set out [expr {$x + ($c == 1 ? -$half : $half) + ($side eq "p" ? -0.45 : 0.45)}]
            cap Ch.$r.$c $x $y [expr {$vg - $x}] $ty [expr {$out - $x}] $ty
            lappend vgy($side) [expr {$y + $ty}]
        }
    }

    # dummy ring on Metal5, open where the VG lines leave
    set out [expr {$::S(Ch) / 2.0 + 0.25}]
    set in [expr {$::S(Ch) / 2.0 - 0.75}]
    foreach r {0 5} {
        foreach c {0 1 2} {
            if {$r == 5 && $c == 1} continue
            rect m5 [expr {$xc($c) + $out}] [expr {$yr($r) - $in}] [expr {$xc([expr {$c + 1}]) - $out}] [expr {$yr($r) + $in}]
        }
    }
    foreach c {0 3} {
        for {set r 0} {$r < 5} {incr r} {
            rect m5 [expr {$xc($c) - $in}] [expr {$yr([expr {$r + 1}]) + $out}] [expr {$xc($c) + $in}] [expr {$yr($r) - $out}]
        }
    }

    # output lines in the side channels, joined across the top on Metal3
    set ytop [expr {$yr(0) - $half}]
    foreach {side d} {p -0.45 n 0.45} {
        foreach x [list [expr {$xc(0) + $half + $d}] [expr {$xc(3) - $half + $d}]] {
            vwire m4 $x [expr {$yr(4) - 3.0}] [expr {$ytop + 0.45}]
            via 3 $x [expr {$ytop - $d}]
        }
        hwire m3 [expr {$ytop - $d}] [expr {$xc(0) + $half + $d}] [expr {$xc(3) - $half + $d}]
    }
    foreach side {p n} {
        set top($side) [lindex [lsort -real $vgy($side)] end]
    }
    set ::ports(hold) [list xmid $xmid top [array get top] ybot [expr {$yr(5) - $half}] \
        chp [list [expr {$xc(1)}] [expr {$ytop + 0.45}]] chn [list [expr {$xc(2)}] [expr {$ytop - 0.45}]] \
        vss [dict get $::dev(Ch.0.0) t] x1 [expr {$xc(3) + $half}] y1 [expr {$yr(0) + $half}]]
}

# STEERING
# About the axis x = xc. X sources at the bottom over their degeneration
# resistors, cascodes, sinks, the S common-mode loop, then the switches at the
# top, next to the VG lines. Clock drivers, dump capacitor and XR1 on the left.
# The sources at X and the main sinks are common-centroid across both sides,
# the cascodes and the S loop are mirrored, p side left.
set S(st_XM1) {p 28 0.75 2}
set S(st_XM1t) {p 28 0.75 2}
set S(st_XM3) {p 16 0.13 4}
set S(st_XM4) {p 84 0.75 6}
set S(st_XM6) {p 40 0.13 4}
set S(st_XM9) {n 120 4 8}
set S(st_XM11) {p 28 0.75 2}
set S(st_XM12) {p 28 0.75 2}
set S(st_XM13) {p 20 0.25 2}
set S(st_XM14) {p 20 0.25 2}
set S(st_XM15) {p 20 0.25 2}
set S(st_XM16) {p 20 0.25 2}
set S(st_XM17) {n 5 0.5 1}
set S(st_XM18) {n 5 0.5 1}
set S(st_XM19) {n 22 1 2}
set S(st_XM20) {n 22 1 2}
set S(st_XM21) {n 8 0.13 2}
set S(st_XM22) {n 8 0.13 2}
set S(st_XM23) {n 8 0.13 2}
set S(st_XM24) {n 8 0.13 2}
set S(st_XM25) {n 0.15 20 1 {topc 0}}
set S(st_XM26) {n 0.15 20 1 {topc 0}}
set S(st_XM52) {n 5 0.5 1}
set S(st_XM53) {p 10 0.5 1}
set S(st_XM54) {p 10 0.5 1}
set S(st_XM55) {n 5 0.5 1}
set S(st_XM56) {p 10 0.5 1}
set S(st_XM57) {p 10 0.5 1}
set S(st_XM58) {n 5 0.5 1}
set S(st_XM59) {n 5 0.5 1}
set S(XMkp) {n 0.15 20 1 {topc 0}}
set S(XMkn) {n 0.15 20 1 {topc 0}}
set S(Rcg) {2 48}
set S(Rsrc) {4 6.5}
set S(Rref) {1.33 6.5}
set S(Cdump) 28
foreach {m w} {30 1 32 2 34 0.5 36 0.5 38 0.5 40 0.5 42 4 43 4 46 2 47 2 50 4} {set S(st_XM$m) [list n $w 0.13 1]}
foreach {m w} {31 2 33 4 35 1 37 1 39 1 41 1 44 4 45 4} {set S(st_XM$m) [list p $w 0.13 1]}
foreach m {48 49 51} {set S(st_XM$m) {p 8 0.13 2}}
foreach m {34 35 36 37 38 39 40 41} {lset S(st_XM$m) 2 0.25}

# Units of the sources at X from the axis outwards, the same on both sides (A on
# xp, B on xn). Left to right the row reads BAABBAABBA, the reference and the
# S-pair tails, then ABBAABBAAB, so both sources have their centroid on the axis.
set order {A B B A A B B A A B}

proc steer {xc y0} {
    # X sources, their reference and the tail sources of the S loop
    set ya [expr {$y0 + 16.0}]
    set devices [list [list st_XM11 [expr {$xc - 7.5}] vdd ta ibt l] [list st_XM1 [expr {$xc - 2.5}] s1 ibx ibx l] \
        [list st_XM1t [expr {$xc + 2.5}] vdd ibt ibt r] [list st_XM12 [expr {$xc + 7.5}] vdd tb ibt r]]
    set levels {vdd 1.0 ta 1.8 tb 1.8 ibx 1.8 ibt 1.8 xp 2.6 xn 3.4 s1 4.2}
    array set count {4 0 5 0}
    set units {}
    foreach s {-1 1} {
        set k 0
        foreach unit $::order {
            set m [expr {$unit eq "A" ? 4 : 5}]
            set u [lindex {A B C D E F G H I J} $count($m)]
            incr count($m)
            set inst st_XM$m$u
            set source s$m[string tolower $u]
            alike st_XM4 $inst
            lappend devices [list $inst [expr {$xc + $s * (13.89 + $k * 8.28)}] $source [expr {$m == 4 ? "xp" : "xn"}] ibx \
                [expr {$s < 0 ? "l" : "r"}]]
            lappend units $inst $source
            lappend levels $source 4.2
            incr k
        }
    }
    set g [row $ya $levels {ibx 0 ibt 0.8} $devices]
    tap n vdd [expr {$xc - 94.0}] [expr {$xc + 94.0}] [expr {$ya - 1.0}] \
        [list [expr {$xc - 93.6}] [expr {$xc - 5.0}] [expr {$xc + 5.0}] [expr {$xc + 93.6}]]
    set gibx $g

    # degeneration resistors under their units, a dummy at each end
    set yr [expr {$ya - 13.7}]
    foreach {inst source} $units {
        set r Rsrc.[string range $inst 4 end]
        leg $r [dict get $::dev($inst) x] $yr
        end $r top $source [expr {$ya - 4.2}]
        end $r bot vdd [expr {$yr - 1.0}]
    }
    leg Rref.1 [dict get $::dev(st_XM1) x] $yr
    end Rref.1 top s1 [expr {$ya - 4.2}]
    end Rref.1 bot vdd [expr {$yr - 1.0}]
    foreach s {-1 1} {
        set r Rsrc.d[expr {$s < 0 ? 0 : 1}]
        leg $r [expr {$xc + $s * (13.89 + 10 * 8.28)}] $yr
        set d $::dev($r)
        vwire m2 [dict get $d x] [dict get $d lo] [dict get $d hi]
        end $r bot vdd [expr {$yr - 1.0}]
    }

    # cascodes in four units a side, and the cascode gate
    set yb [expr {$g + 5.4}]
    set devices [list [list st_XM3 [expr {$xc + 2.0}] r ibcg ibcg r]]
    foreach s {-1 1} {
        foreach k {0 1 2 3} u {A B C D} {
            set inst st_XM[expr {$s < 0 ? 6 : 7}]$u
            alike st_XM6 $inst
            lappend devices [list $inst [expr {$xc + $s * (48.0 + ($k - 1.5) * 3.8)}] \
                [expr {$s < 0 ? "xp" : "xn"}] [expr {$s < 0 ? "sp" : "sn"}] ibcg l]
        }
    }
    set g [row $yb {vdd 1.0 xp 1.8 xn 1.8 r 3.4 sp 2.6 sn 2.6 ibcg 2.6} {ibcg 0} $devices]
    tap n vdd [expr {$xc - 94.0}] [expr {$xc + 94.0}] [expr {$yb - 1.0}] \
        [list [expr {$xc - 93.6}] [expr {$xc - 10.0}] [expr {$xc + 10.0}] [expr {$xc + 93.6}]]
    rect nwell [expr {$xc - 95.0}] [expr {$ya - 1.6}] [expr {$xc + 95.0}] [expr {$g + 0.5}]
    foreach s {-1 1} {
        set y [expr {$ya - ($s < 0 ? 2.6 : 3.4)}]
        link [expr {$s < 0 ? "xp" : "xn"}] [expr {$xc + $s * 41.0}] $y [expr {$yb - 1.8}]
        link [expr {$s < 0 ? "xp" : "xn"}] [expr {$xc + $s * 55.0}] $y [expr {$yb - 1.8}]
    }
    link ibx [expr {$xc - 1.0}] [expr {$ya - 1.8}] $gibx
    link ibt [expr {$xc + 1.0}] [expr {$ya - 1.8}] [expr {$gibx + 0.8}]
    link ibcg [expr {$xc + 1.0}] [expr {$yb - 2.6}] $g
    set gibcg $g

    # sinks at S in halves, ABBA about the axis (A is XM9 on sp, B is XM10 on
    # sn), and the loop's diodes and mirrors between the inner halves
    set yc [expr {$g + 6.0}]
    alike st_XM9 st_XM9A st_XM9B st_XM10A st_XM10B
    set g [row $yc {vss 1.0 sp 2.6 sn 3.4 da 1.8 pa 1.8 ibs 1.8 pb 1.8 nb 1.8 scmo 1.8} {ibs 0 scmo 0.8 da 1.6 nb 2.4} [list \
        [list st_XM9A [expr {$xc - 75.28}] vss sp ibs l] \
        [list st_XM10A [expr {$xc - 39.04}] vss sn ibs r] \
        [list st_XM19 [expr {$xc - 18.0}] vss sp scmo r] \
        [list st_XM17 [expr {$xc - 12.5}] vss da da l] \
        [list st_XM52 [expr {$xc - 7.5}] vss pa scmo l] \
        [list st_XM59 [expr {$xc - 2.5}] vss ibs nb l] \
        [list st_XM55 [expr {$xc + 2.5}] vss pb da l] \
        [list st_XM58 [expr {$xc + 7.5}] vss nb nb l] \
        [list st_XM18 [expr {$xc + 12.5}] vss scmo scmo l] \
        [list st_XM20 [expr {$xc + 18.0}] vss sn scmo l] \
        [list st_XM10B [expr {$xc + 39.04}] vss sn ibs l] \
        [list st_XM9B [expr {$xc + 75.28}] vss sp ibs r]]]
    tap p vss [expr {$xc - 94.5}] [expr {$xc + 94.5}] [expr {$yc - 1.0}] \
        [list [expr {$xc - 94.1}] [expr {$xc - 20.0}] [expr {$xc + 20.0}] [expr {$xc + 94.1}]]
    foreach s {-1 1} {
        link [expr {$s < 0 ? "sp" : "sn"}] [expr {$xc + $s * 36.0}] [expr {$yb - 2.6}] [expr {$yc - ($s < 0 ? 2.6 : 3.4)}]
    }

    # S common-mode pairs and the slow path mirrors
    set yd [expr {$g + 2.4 + 5.6}]
    set gd [row $yd {vdd 1.0 ta 1.8 tb 1.8 pa 1.8 ibs 1.8 pb 1.8 nb 1.8 da 2.6 scmo 3.4} {ssp 0 ssn 0 pa 0 pb 0 vscm 0.8} [list \
        [list st_XM13 [expr {$xc - 22.0}] ta da ssp l] \
        [list st_XM14 [expr {$xc - 17.0}] ta scmo vscm r] \
        [list st_XM53 [expr {$xc - 7.5}] vdd pa pa l] \
        [list st_XM54 [expr {$xc - 2.5}] vdd ibs pa l] \
        [list st_XM56 [expr {$xc + 2.5}] vdd pb pb l] \
        [list st_XM57 [expr {$xc + 7.5}] vdd nb pb l] \
        [list st_XM16 [expr {$xc + 17.0}] tb scmo vscm l] \
        [list st_XM15 [expr {$xc + 22.0}] tb da ssn r]]]
    tap n vdd [expr {$xc - 25.0}] [expr {$xc + 25.0}] [expr {$yd - 1.0}] \
        [list [expr {$xc - 24.7}] [expr {$xc - 10.5}] [expr {$xc + 10.5}] [expr {$xc + 24.7}]]
    rect nwell [expr {$xc - 26.0}] [expr {$yd - 1.6}] [expr {$xc + 26.0}] [expr {$gd + 1.3}]
    link ta [expr {$xc - 24.0}] [expr {$ya - 1.8}] [expr {$yd - 1.8}]
    link tb [expr {$xc + 24.0}] [expr {$ya - 1.8}] [expr {$yd - 1.8}]
    link da [expr {$xc - 11.2}] [expr {$yc - 1.8}] [expr {$g + 1.6}] [expr {$yd - 2.6}]
    link pa [expr {$xc - 6.2}] [expr {$yc - 1.8}] [expr {$yd - 1.8}] $gd
    link ibs [expr {$xc - 1.2}] [expr {$yc - 1.8}] $g [expr {$yd - 1.8}]
    link pb [expr {$xc + 3.8}] [expr {$yc - 1.8}] [expr {$yd - 1.8}] $gd
    link nb [expr {$xc + 8.8}] [expr {$yc - 1.8}] [expr {$g + 2.4}] [expr {$yd - 1.8}]
    link scmo [expr {$xc + 13.8}] [expr {$yc - 1.8}] [expr {$g + 0.8}] [expr {$yd - 3.4}]

    # switches and keepers
    set ye [expr {$gd + 0.8 + 7.6}]
    set g [row $ye {vss 1.0 sp 1.8 sn 1.8 dump 2.6 vgp 3.4 vgn 3.4} {trk 0 hld 0.8 vdd 1.6} [list \
        [list st_XM25 [expr {$xc - 45.0}] dump sp vdd l] \
        [list XMkp [expr {$xc - 22.0}] sp vgp vdd l] \
        [list st_XM23 [expr {$xc - 9.0}] sp dump hld l] \
        [list st_XM21 [expr {$xc - 4.0}] sp vgp trk r] \
        [list st_XM22 [expr {$xc + 4.0}] sn vgn trk l] \
        [list st_XM24 [expr {$xc + 9.0}] sn dump hld r] \
        [list XMkn [expr {$xc + 22.0}] vgn sn vdd r] \
        [list st_XM26 [expr {$xc + 45.0}] sn dump vdd r]]]
    tap p vss [expr {$xc - 57.0}] [expr {$xc + 57.0}] [expr {$ye - 1.0}] \
        [list [expr {$xc - 56.6}] [expr {$xc - 33.6}] [expr {$xc + 33.6}] [expr {$xc + 56.6}]]
    foreach s {-1 1} {
        link [expr {$s < 0 ? "sp" : "sn"}] [expr {$xc + $s * 30.0}] [expr {$yc - ($s < 0 ? 2.6 : 3.4)}] [expr {$ye - 1.8}]
    }

    # clock drivers: inverter chain, NAND for hld, NOR and inverter for trk
    set xd [expr {$xc - 132.0}]
    set yn [expr {$ya + 4.0}]
    set n {}
    set p {}
    foreach {mn mp in out} {30 31 clk ck1 32 33 ck1 ck2 34 35 ck2 dl1 36 37 dl1 dl2 38 39 dl2 dl3 40 41 dl3 ckd} {
        set x [expr {$xd + [llength $n] * 3.5}]
        lappend n [list st_XM$mn $x vss $out $in l]
        lappend p [list st_XM$mp $x vdd $out $in l]
    }
    set x6 [expr {$xd + 21.0}]
    lappend n [list st_XM42 $x6 n1 hld ck2 l] [list st_XM43 [expr {$x6 + 3.5}] vss n1 ckd l] \
        [list st_XM46 [expr {$x6 + 7.0}] vss nt ck2 l] [list st_XM47 [expr {$x6 + 10.5}] vss nt ckd l] \
        [list st_XM50 [expr {$x6 + 14.0}] vss trk nt l]
    lappend p [list st_XM44 $x6 vdd hld ck2 l] [list st_XM45 [expr {$x6 + 3.5}] vdd hld ckd l] \
        [list st_XM48 [expr {$x6 + 7.0}] nt n2 ck2 l] [list st_XM49 [expr {$x6 + 10.5}] vdd n2 ckd l] \
        [list st_XM51 [expr {$x6 + 14.0}] vdd trk nt l]
    set gl {clk 0 ck1 0 dl1 0 dl2 0 dl3 0 nt 0 ck2 0.8 ckd 1.6 hld 2.4}
    set levels {vss 1.0 vdd 1.0 ck1 1.8 ck2 1.8 dl1 1.8 dl2 1.8 dl3 1.8 ckd 1.8 hld 1.8 nt 1.8 trk 1.8 n1 2.6 n2 2.6}
    set gn [row $yn $levels $gl $n]
    set yp [expr {$gn + 1.6 + 4.6}]
    set gp [row $yp $levels $gl $p]
    set xe [expr {$x6 + 15.5}]
    tap p vss [expr {$xd - 2.0}] $xe [expr {$yn - 1.0}] [list [expr {$xd - 1.7}] [expr {$xe - 0.3}]]
    tap n vdd [expr {$xd - 2.0}] $xe [expr {$yp - 1.0}] [list [expr {$xd - 1.7}] [expr {$xe - 0.3}]]
    rect nwell [expr {$xd - 2.5}] [expr {$yp - 1.6}] [expr {$xe + 0.5}] [expr {$gp + 0.5}]
    set k 0
    foreach {net level} {ck1 0 ck2 0.8 dl1 0 dl2 0 dl3 0 ckd 1.6} {
        link $net [expr {$xd + $k * 3.5 + 1.3}] [expr {$yn - 1.8}] [expr {$gn + $level}] [expr {$yp - 1.8}] [expr {$gp + $level}]
        incr k
    }
    link clk [expr {$xd - 1.4}] $gn $gp
    link hld [expr {$x6 + 1.3}] [expr {$yn - 1.8}] [expr {$yp - 1.8}] [expr {$gp + 2.4}]
    link nt [expr {$x6 + 8.3}] [expr {$yn - 1.8}] [expr {$yp - 1.8}]
    link nt [expr {$x6 + 11.8}] [expr {$yn - 1.8}] $gn $gp
    link trk [expr {$x6 + 15.3}] [expr {$yn - 1.8}] [expr {$yp - 1.8}] $g
    link hld [expr {$xe + 2.0}] [expr {$gp + 2.4}] [expr {$g + 0.8}]

    # dump capacitor and the cascode gate resistor
    set xcap [expr {$xc - 114.0}]
    set ycap [expr {$gp + 22.0}]
    set e [expr {$::S(Cdump) / 2.0 + 1.45}]
    cap Cdump.1 $xcap $ycap -4 $e 4 $e
    landing Cdump.1 t dump [expr {$ye - 2.6}]
    landing Cdump.1 b vss [expr {$ye - 1.0}]

    # XR1 between the dump capacitor and the rows
    leg Rcg.1 [expr {$xc - 96.5}] [expr {$gp + 4.5}]
    end Rcg.1 bot r [expr {$gp + 3.5}]
    link r [expr {$xc - 97.5}] [expr {$gp + 3.5}] [expr {$yb - 3.4}]
    set yv [expr {[dict get $::dev(Rcg.1) hi] + 1.2}]
    end Rcg.1 top vdd $yv

    # supplies: Metal4 spines beside the rows and at the left edge
    set left [expr {$xc - 80.0}]
    set edge [expr {$xd - 5.0}]
    link vdd $left [expr {$yr - 1.0}] [expr {$ya - 1.0}] [expr {$yb - 1.0}] [expr {$yd - 1.0}] $yv [expr {$g + 1.6}]
    link vdd [expr {$xc + 80.0}] [expr {$yr - 1.0}] [expr {$ya - 1.0}]
    link vss [expr {$left - 1.0}] [expr {$yc - 1.0}] [expr {$ye - 1.0}]
    link vdd $edge [expr {$ya - 1.0}] [expr {$yp - 1.0}]
    link vss [expr {$edge - 1.0}] [expr {$yn - 1.0}] [expr {$ye - 1.0}]
    # ports
    pin xp m3 [expr {$xc - 60.0}] [expr {$ya - 2.6}]
    pin xn m3 [expr {$xc + 60.0}] [expr {$ya - 3.4}]
    pin ibx m3 [expr {$xc + 20.0}] $gibx
    pin ibt m3 [expr {$xc + 6.0}] [expr {$gibx + 0.8}]
    pin ibcg m3 [expr {$xc + 20.0}] $gibcg
    pin vscm m3 $xc [expr {$gd + 0.8}]
    pin ssp m3 [expr {[lindex [dict get $::dev(st_XM13) xs] 0] - 0.55}] $gd
    pin ssn m3 [expr {[lindex [dict get $::dev(st_XM15) xs] end] + 0.55}] $gd
    pin sp m3 [expr {$xc - 8.0}] [expr {$ye - 1.8}]
    pin sn m3 [expr {$xc + 8.0}] [expr {$ye - 1.8}]
    pin clk m3 [expr {$xd - 1.4}] $gn
    set ::ports(steer) [list xc $xc yr $yr ya $ya yb $yb yc $yc yd $yd ye $ye gibx $gibx gibcg $gibcg ge $g gd $gd \
        left $left edge $edge xd $xd]
}

# OP-AMP
# The input pair sits at the bottom, next to the VG lines, in its own well tied
# to ts: ABBA ABBA, as are the cascodes; loads and output NMOS interdigitated,
# the output sources a cross-coupled quad. Resistors and the sense capacitors
# on the left; the CMFB, bias and Miller capacitors along the top.
set S(am_in) {p 16 0.24 4}
set S(am_tail) {p 65 0.5 22}
set S(am_casc) {n 12 0.13 4}
set S(am_load) {n 15 0.13 3}
set S(am_outn) {n 60 0.13 12}
set S(am_outp) {p 138 0.5 46}
set S(am_cmout) {p 12 0.13 6}
set S(am_pdiode) {p 12 0.5 4}
set S(am_odiode) {p 12 0.5 4}
set S(am_cbsrc) {p 6 0.5 2}
set S(am_cmsrc) {p 6 0.5 2}
set S(am_cmdiode) {p 12 0.13 6}
set S(am_cmload) {p 12 0.13 6}
set S(am_sense) {n 20 1 4}
set S(am_cmtail) {n 84 0.5 14}
set S(am_cmbias) {n 16 0.5 2}
set S(am_bias) {n 24 1 8}
set S(am_biasp) {n 12 1 4}
set S(am_biaso) {n 12 1 4}
set S(am_cbdiode) {n 5 0.13 2}
set S(Rz) {1 2.7}
set S(Rcm) {0.5 28.75}
set S(Rs) {0.5 19.23}
set S(Rpd) {0.5 19.4}
set S(Rcb) {0.5 14.4}
set S(Ccc) 13.9
set S(Ccs) 8.16
set S(Cpd) 24.5
set S(Cbp) 18.26

# copy a unit size to the instances that use it
proc alike {size args} {foreach inst $args {set ::S($inst) $::S($size)}}

proc amp {x0 y0 ax yvg} {
    # input pair, ABBA ABBA
    set y1 [expr {$y0 + 3.6}]
    set px [expr {$ax + 25.0}]
    set devices {}
    set i 0
    foreach s {p n n p p n n p} {
        set inst am_in$s.$i
        alike am_in $inst
        set x [expr {$px + ($i - 3.5) * 4.2}]
        lappend devices [list $inst $x ts [expr {$s eq "p" ? "d1p" : "d1n"}] [expr {$s eq "p" ? "vgn" : "vgp"}] [expr {$i < 4 ? "l" : "r"}]]
        incr i
    }
    set g1 [row $y1 {ts 1.0 d1p 1.8 d1n 2.6} {vgn 0 vgp 1.6} $devices]
    tap n ts [expr {$px - 17.0}] [expr {$px + 17.0}] [expr {$y1 - 1.0}] [list [expr {$px - 16.6}] [expr {$px + 16.6}]]
    rect nwell [expr {$px - 18.0}] [expr {$y1 - 1.6}] [expr {$px + 18.0}] [expr {$g1 + 2.1}]
    link vgn [expr {$px + 17.5}] $yvg $g1
    link vgp [expr {$px + 18.5}] [expr {$yvg + 1.6}] [expr {$g1 + 1.6}]

    # tail, bias diodes and the CMFB sources
    set y2 [expr {$g1 + 1.6 + 6.4}]
    alike am_tail am_tail.a am_tail.b
    alike am_cmout am_cmoutp am_cmoutn
    set g2 [row $y2 {vdd 1.0 ts 1.8 c1p 1.8 c1n 1.8 vbp 1.8 vbo 1.8 vcn 1.8 vbt 2.6 pd 1.8 acmo 1.8} \
        {vbp 0 vbo 0 pd 0 pg 0 acmi 0.8} [list \
        [list am_cmdiode [expr {$ax - 56.0}] vdd pd pd r] \
        [list am_cmload [expr {$ax - 51.0}] vdd acmo pg r] \
        [list am_odiode [expr {$ax - 46.0}] vdd vbo vbo r] \
        [list am_pdiode [expr {$ax - 40.0}] vdd vbp vbp r] \
        [list am_cbsrc [expr {$ax - 34.5}] vdd vcn vbp r] \
        [list am_cmsrc [expr {$ax - 29.5}] vdd vbt vbp r] \
        [list am_cmoutp [expr {$ax - 24.5}] vdd c1p acmi l] \
        [list am_tail.a [expr {$ax - 10.2}] vdd ts vbp l] \
        [list am_tail.b [expr {$ax + 10.2}] vdd ts vbp r] \
        [list am_cmoutn [expr {$ax + 25.0}] vdd c1n acmi r]]]
    tap n vdd [expr {$ax - 58.0}] [expr {$ax + 28.0}] [expr {$y2 - 1.0}] [list [expr {$ax - 57.6}] [expr {$ax + 27.6}]]
    rect nwell [expr {$ax - 59.0}] [expr {$y2 - 1.6}] [expr {$ax + 29.0}] [expr {$g2 + 1.3}]
    link ts [expr {$ax + 13.0}] [expr {$y1 - 1.0}] [expr {$y2 - 1.8}]
    link ts [expr {$ax + 15.0}] [expr {$y1 - 1.0}] [expr {$y2 - 1.8}]
    link pd [expr {$ax - 54.0}] [expr {$y2 - 1.8}] $g2
    link vbo [expr {$ax - 43.0}] [expr {$y2 - 1.8}] $g2
    link vbp [expr {$ax - 37.0}] [expr {$y2 - 1.8}] $g2

    # cascodes, loads and output NMOS
    set y3 [expr {$g2 + 0.8 + 7.4}]
    set devices {}
    set x [expr {$ax - 46.0}]
    foreach {s k} {p 0 n 0} {
        alike am_outn am_outn$s.$k
        lappend devices [list am_outn$s.$k $x vss [expr {$s eq "p" ? "voutp" : "voutn"}] d1$s l]
        set x [expr {$x + 8.0}]
    }
    set i 0
    foreach s {p n n p p n n p} {
        alike am_casc am_casc$s.$i
        lappend devices [list am_casc$s.$i $x c1$s d1$s vcn l]
        set x [expr {$x + 4.0}]
        incr i
    }
    set x [expr {$x + 0.5}]
    foreach s {p n p n p n} {
        alike am_load am_load$s.$i
        lappend devices [list am_load$s.$i $x vss c1$s lcmi l]
        set x [expr {$x + 3.5}]
        incr i
    }
    set x [expr {$x + 2.5}]
    foreach {s k} {n 1 p 1} {
        alike am_outn am_outn$s.$k
        lappend devices [list am_outn$s.$k $x vss [expr {$s eq "p" ? "voutp" : "voutn"}] d1$s r]
        set x [expr {$x + 8.0}]
    }
    set g3 [row $y3 {vss 1.0 c1p 1.8 c1n 2.6 d1p 3.4 d1n 4.2 voutp 5.0 voutn 5.8} {vcn 0 lcmi 0.8 d1p 1.6 d1n 2.4} $devices]
    set xr3 [expr {$x - 3.0}]
    tap p vss [expr {$ax - 51.0}] $xr3 [expr {$y3 - 1.0}] [list [expr {$ax - 50.6}] [expr {$xr3 - 0.4}]]
    link d1p [expr {$ax - 4.0}] [expr {$y1 - 1.8}] [expr {$y3 - 3.4}] [expr {$g3 + 1.6}]
    link d1n [expr {$ax + 4.0}] [expr {$y1 - 2.6}] [expr {$y3 - 4.2}] [expr {$g3 + 2.4}]
    link c1p [expr {$ax - 27.0}] [expr {$y2 - 1.8}] [expr {$y3 - 1.8}]
    link c1n [expr {$ax + 27.5}] [expr {$y2 - 1.8}] [expr {$y3 - 2.6}]

    # CMFB pair, its tail and the bias NMOS
    set y4 [expr {$g3 + 2.4 + 6.6}]
    set devices [list \
        [list am_bias [expr {$ax - 47.0}] vss ibamp ibamp r] \
        [list am_biasp [expr {$ax - 37.0}] vss vbp ibamp r] \
        [list am_biaso [expr {$ax - 29.5}] vss vbo ibamp r] \
        [list am_cbdiode [expr {$ax - 23.0}] rcb vcn vcn r]]
    set i 0
    foreach s {sense ref ref sense} {
        alike am_sense am_$s.$i
        lappend devices [list am_$s.$i [expr {$ax - 15.0 + $i * 7.0}] ct [expr {$s eq "sense" ? "acmo" : "pd"}] \
            [expr {$s eq "sense" ? "vs" : "vcm"}] [expr {$i < 2 ? "l" : "r"}]]
        incr i
    }
    lappend devices [list am_cmtail [expr {$ax + 17.0}] vss ct vbt r] [list am_cmbias [expr {$ax + 27.0}] vss vbt vbt r]
    set g4 [row $y4 {vss 1.0 ibamp 1.8 vbp 1.8 rcb 5.8 ct 1.8 vbt 1.8 vbo 2.6 pd 3.4 vcn 4.2 acmo 5.0} \
        {ibamp 0 vs 1.6 vbt 0 vcn 0.8 vcm 0.8} $devices]
    tap p vss [expr {$ax - 54.0}] [expr {$ax + 30.0}] [expr {$y4 - 1.0}] [list [expr {$ax - 53.6}] [expr {$ax + 29.6}]]
    link ibamp [expr {$ax - 40.2}] [expr {$y4 - 1.8}] $g4
    link vbp [expr {$ax - 33.5}] $g2 [expr {$y4 - 1.8}]
    link vbo [expr {$ax - 43.0}] $g2 [expr {$y4 - 2.6}]
    link vcn [expr {$ax - 31.8}] [expr {$y2 - 1.8}] $g3 [expr {$y4 - 4.2}] [expr {$g4 + 0.8}]
    link vbt [expr {$ax + 30.5}] [expr {$y2 - 2.6}] [expr {$y4 - 1.8}] $g4
    link pd [expr {$ax - 54.0}] [expr {$y2 - 1.8}] [expr {$y4 - 3.4}]
    link acmo [expr {$ax - 52.0}] [expr {$y2 - 1.8}] [expr {$y4 - 5.0}]

    # output sources, a cross-coupled quad
    set y5 [expr {$g4 + 3.2 + 4.0}]
    alike am_outp am_outpp.0 am_outpn.0 am_outpn.1 am_outpp.1
    set g5 [row $y5 {vdd 1.0 voutp 1.8 voutn 1.8} {vbo 0} [list \
        [list am_outpp.0 [expr {$ax - 21.0}] vdd voutp vbo l] \
        [list am_outpn.0 [expr {$ax + 21.0}] vdd voutn vbo r]]]
    set y6 [expr {$g5 + 0.4 + 3.4}]
    set g6 [row $y6 {vdd 1.0 voutp 1.8 voutn 2.6} {vbo 0} [list \
        [list am_outpn.1 [expr {$ax - 21.0}] vdd voutn vbo l] \
        [list am_outpp.1 [expr {$ax + 21.0}] vdd voutp vbo r]]]
    foreach y [list $y5 $y6] {
        tap n vdd [expr {$ax - 43.0}] [expr {$ax + 43.0}] [expr {$y - 1.0}] [list [expr {$ax - 42.6}] [expr {$ax + 42.6}]]
    }
    rect nwell [expr {$ax - 44.0}] [expr {$y5 - 1.6}] [expr {$ax + 44.0}] [expr {$g6 + 0.6}]
    link vbo [expr {$ax - 43.0}] [expr {$y4 - 2.6}] $g5 $g6
    link voutp [expr {$ax - 44.5}] [expr {$y3 - 5.0}] [expr {$y5 - 1.8}] [expr {$y6 - 1.8}]
    link voutn [expr {$ax + 43.5}] [expr {$y3 - 5.8}] [expr {$y5 - 1.8}] [expr {$y6 - 2.6}]

    # resistors on the left: the CMFB loads of the first stage, then the sense
    # resistors, Rpd and Rcb, each net on its own vertical at x0 + 13 to 20
    set xa [expr {$x0 + 1.5}]
    set ya [expr {$y0 + 1.6}]
    set i 0
    foreach r {D p n n p D} {
        leg Rcm.$i [expr {$xa + $i * 1.2}] $ya
        incr i
    }
    set ta [expr {[dict get $::dev(Rcm.0) hi] + 1.2}]
    set ba [expr {$ya - 1.0}]
    foreach i {0 5} {
        set d $::dev(Rcm.$i)
        vwire m2 [dict get $d x] [dict get $d lo] [dict get $d hi]
        end Rcm.$i bot vss [expr {$ba - 2.4}]
    }
    end Rcm.1 top jcmp $ta
    end Rcm.4 top jcmp $ta
    end Rcm.2 top jcmn [expr {$ta + 0.8}]
    end Rcm.3 top jcmn [expr {$ta + 0.8}]
    end Rcm.4 bot lcmo $ba
    end Rcm.3 bot lcmo $ba
    end Rcm.1 bot d1p [expr {$ba - 0.8}]
    end Rcm.2 bot d1n [expr {$ba - 1.6}]
    array set v [list rcb 13.0 pd 14.0 pg 15.0 d1p 16.0 d1n 17.0 vs 18.0 voutp 19.0 voutn 20.0]
    foreach n [array names v] {set v($n) [expr {$x0 + $v($n)}]}
    link d1p $v(d1p) [expr {$ba - 0.8}] [expr {$g3 + 1.6}]
    link d1n $v(d1n) [expr {$ba - 1.6}] [expr {$g3 + 2.4}]

    set yb [expr {$g3 + 9.8}]
    set i 0
    foreach r {Rs Rs Rs Rs Rs Rs Rpd Rpd Rpd Rpd Rpd Rcb Rcb Rcb} {
        leg $r.$i [expr {$xa + $i * 1.2}] $yb
        incr i
    }
    set tb [expr {[dict get $::dev(Rs.0) hi] + 1.2}]
    set bb [expr {$yb - 1.0}]
    foreach inst {Rs.0 Rs.5 Rcb.13} {
        set d $::dev($inst)
        vwire m2 [dict get $d x] [dict get $d lo] [dict get $d hi]
        end $inst bot vss [expr {$bb - 4.8}]
    }
    foreach {a b net y} {Rs.1 Rs.4 jsp 0 Rs.2 Rs.3 jsn 0.8 Rpd.6 Rpd.7 jpd1 0 Rpd.8 Rpd.9 jpd2 0 Rcb.11 Rcb.12 jcb 0} {
        end $a top $net [expr {$tb + $y}]
        end $b top $net [expr {$tb + $y}]
    }
    foreach {a b net} {Rpd.7 Rpd.8 jpd3 Rpd.9 Rpd.10 jpd4} {
        end $a bot $net $bb
        end $b bot $net $bb
    }
    foreach {inst net k} {Rs.4 vs 1 Rs.3 vs 1 Rs.1 voutp 2 Rs.2 voutn 3 Rpd.6 pg 4 Rcb.11 rcb 5 Rcb.12 vss 6} {
        end $inst bot $net [expr {$bb - $k * 0.8}]
    }
    end Rpd.10 top pd [expr {$tb + 0.8}]
    link rcb $v(rcb) [expr {$y4 - 5.8}] [expr {$bb - 4.0}]
    link vs $v(vs) [expr {$bb - 0.8}] [expr {$g4 + 1.6}]
    link pg $v(pg) [expr {$bb - 3.2}] [expr {$g4 + 2.4}]
    link pd $v(pd) [expr {$g4 + 3.2}] [expr {$tb + 0.8}]
    link pg [expr {$ax - 49.0}] $g2 [expr {$g4 + 2.4}]
    link pd [expr {$ax - 54.0}] [expr {$y4 - 3.4}] [expr {$g4 + 3.2}]

    # sense capacitors above them
    set e [expr {$::S(Ccs) / 2.0 + 1.45}]
    set ys [expr {$tb + 8.0}]
    cap Ccs.1 [expr {$xa + 4.5}] $ys $e -2.0 $e 2.0
    cap Ccs.2 [expr {$xa + 4.5}] [expr {$ys + 12.5}] $e -2.0 $e 2.0
    landing Ccs.1 t voutp [expr {$ys - 2.0}]
    landing Ccs.1 b vs [expr {$ys + 2.0}]
    landing Ccs.2 t voutn [expr {$ys + 10.5}]
    landing Ccs.2 b vs [expr {$ys + 14.5}]
    link voutp $v(voutp) [expr {$bb - 1.6}] [expr {$ys - 2.0}] [expr {$y5 - 1.8}]
    link voutn $v(voutn) [expr {$bb - 2.4}] [expr {$ys + 10.5}] [expr {$y6 - 2.6}]
    link vs $v(vs) [expr {$g4 + 1.6}] [expr {$ys + 2.0}] [expr {$ys + 14.5}]

    # CMFB, bias and Miller capacitors along the top, Rz between the Miller pair
    set yt [expr {$g6 + 1.1}]
    set base [expr {$yt + 4.1}]
    set half [expr {$::S(Cpd) / 2.0 + 0.6}]
    cap Cpd.1 [expr {$ax - 45.0}] [expr {$base + $half}] -2 [expr {-$half - 0.85}] 6 [expr {-$half - 0.85}]
    set half [expr {$::S(Cbp) / 2.0 + 0.6}]
    cap Cbp.1 [expr {$ax - 19.5}] [expr {$base + $half}] -3 [expr {-$half - 0.85}] 3 [expr {-$half - 0.85}]
    set half [expr {$::S(Ccc) / 2.0 + 0.6}]
    set xz [expr {$ax + 15.0}]
    cap Ccc.1 [expr {$xz - 10.5}] [expr {$base + $half}] 9.0 0 0 [expr {-$half - 0.85}]
    cap Ccc.2 [expr {$xz + 12.0}] [expr {$base + $half}] -9.0 0 0 [expr {-$half - 0.85}]
    leg Rz.0 [expr {$xz}] [expr {$yt + 3.9}]
    leg Rz.1 [expr {$xz + 1.7}] [expr {$yt + 3.9}]
    set yz [expr {[dict get $::dev(Rz.0) hi] + 1.2}]
    end Rz.0 top zp $yz
    end Rz.1 top zn [expr {$yz + 0.8}]
    landing Ccc.1 t zp $yz
    landing Ccc.2 t zn [expr {$yz + 0.8}]
    end Rz.0 bot d1p [expr {$yt + 0.8}]
    end Rz.1 bot d1n $yt
    landing Cpd.1 t acmo $yt
    landing Cpd.1 b pg [expr {$yt + 0.8}]
    landing Cbp.1 t vbp $yt
    landing Cbp.1 b vdd [expr {$yt + 2.4}]
    landing Ccc.1 b voutp [expr {$yt + 1.6}]
    landing Ccc.2 b voutn [expr {$yt + 1.6}]
    link acmo [expr {$ax - 52.0}] [expr {$y4 - 5.0}] $yt
    link pg [expr {$ax - 49.0}] [expr {$g4 + 2.4}] [expr {$yt + 0.8}]
    link vbp [expr {$ax - 33.5}] [expr {$y4 - 1.8}] $yt
    link voutp [expr {$ax - 44.5}] [expr {$y6 - 1.8}] [expr {$yt + 1.6}]
    link voutn [expr {$ax + 43.5}] [expr {$y6 - 2.6}] [expr {$yt + 1.6}]
    link d1p [expr {$ax - 4.0}] [expr {$g3 + 1.6}] [expr {$yt + 0.8}]
    link d1n [expr {$ax + 4.0}] [expr {$g3 + 2.4}] $yt
    pin voutp m3 [expr {$ax - 30.0}] [expr {$y5 - 1.8}]
    pin voutn m3 [expr {$ax + 30.0}] [expr {$y5 - 1.8}]
    pin vcm m3 [expr {$ax - 4.0}] [expr {$g4 + 0.8}]
    pin ibamp m3 [expr {$ax - 35.0}] $g4
    pin acmo m3 [expr {$ax - 51.0}] [expr {$y2 - 1.8}]
    pin acmi m3 $ax [expr {$g2 + 0.8}]
    pin lcmo m3 [expr {$xa + 4.2}] $ba
    pin lcmi m3 $ax [expr {$g3 + 0.8}]
    set ::ports(amp_left) [list ba $ba bb $bb]
    set ::ports(amp) [list yt $yt y1 $y1 g1 $g1 y2 $y2 g2 $g2 y3 $y3 g3 $g3 y4 $y4 g4 $g4 y5 $y5 g5 $g5 y6 $y6 g6 $g6]
}

# FLOORPLAN
# Steering at the bottom on the axis xc, the hold capacitors above it on the
# same axis so that VG runs straight up from the switches, the op-amp to the
# left of VG, the lead network, the divider capacitors and the averaging legs to
# the right, and the feedback divider with its switches across the top.
set xc 164.0
steer $xc 0
set st $::ports(steer)
set ye [dict get $st ye]
set edge [dict get $st edge]

set yh 110.0
hold [expr {$xc - 2 * ($::S(Ch) + 3.8) - 1.7}] $yh
set h $::ports(hold)
set xmid [dict get $h xmid]
set yvg [expr {$yh - 2.2}]
link vgp [expr {$xmid - 1.5}] [expr {$ye - 3.4}] [expr {$yvg + 1.6}] [dict get [dict get $h top] p]
link vgn [expr {$xmid + 1.5}] [expr {$ye - 3.4}] $yvg [dict get [dict get $h top] n]

amp 2.0 $yh [expr {$xc - 82.0}] $yvg
set a $::ports(amp)

set yf 222.0
mean [expr {$xc + 77.5}] [expr {$yf - 1.8}]
divider 6.0 $yf $::ports(mean)
set f $::ports(divider)
array set track [dict get $f track]
lead [expr {$xc + 39.0}] $yh [array get track]
compensation [array get track]

# SUPPLIES
link vdd $edge [expr {[dict get $st ya] - 1.0}] $track(vdd)
link vss [expr {$edge - 1.0}] [expr {$ye - 1.0}] [expr {$track(fbn) - 0.8}]
link vss [expr {[dict get $f xe] + 6.0}] [expr {[dict get $f yp] - 1.0}] [expr {$track(fbn) - 0.8}]
landing Ch.0.0 t vss [expr {$track(fbn) - 0.8}]
lassign [dict get $::ports(lead) vdd] x y
link vdd $x $y [dict get $::ports(mean) vdd] $track(vdd)

foreach y [list y2 y5 y6] {link vdd $edge [expr {[dict get $a $y] - 1.0}]}
link vdd $edge [expr {[dict get $a yt] + 2.4}]
foreach y [list y3 y4] {link vss [expr {$edge - 1.0}] [expr {[dict get $a $y] - 1.0}]}
link vss [expr {$edge - 1.0}] [expr {[dict get $::ports(amp_left) ba] - 2.4}] [expr {[dict get $::ports(amp_left) bb] - 4.8}]

# PORTS
pin vdd m4 $edge [dict get $st ya]
pin vss m4 [expr {$edge - 1.0}] 50.0
foreach net {chp chn} {
    lassign [dict get $h $net] x y
    pin $net m3 $x $y
}
foreach net {mffp mffn} {
    lassign [dict get $::ports(lead) $net] x y
    pin $net m3 $x $y
}
pin fbp m3 [expr {$edge + 2.0}] $track(fbp)
pin fbn m3 [expr {$edge + 2.0}] $track(fbn)
pin mfbp m3 [expr {[dict get $f xm] + 1.0}] [expr {[dict get $f yp] - 1.8}]
pin mfbn m3 [expr {[dict get $f xe] - 2.0}] [expr {[dict get $f yp] - 1.8}]

draw_buses
check_links
draw_pins
gds write th_core.gds
quit -noprompt
