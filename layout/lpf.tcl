drc off
snap internal
load lpf
box values 0 0 0 0

# PRIMITIVES
# Coordinates in um, relative to the block being drawn (ox, oy)
set ox 0.0
set oy 0.0
proc u {v} { return [expr {round($v * 200)}] }
proc at {x1 y1 x2 y2} {
    box values [u [expr {$x1 + $::ox}]] [u [expr {$y1 + $::oy}]] [u [expr {$x2 + $::ox}]] [u [expr {$y2 + $::oy}]]
}
proc P {layer x1 y1 x2 y2} { at $x1 $y1 $x2 $y2; paint $layer }
proc E {layer x1 y1 x2 y2} { at $x1 $y1 $x2 $y2; erase $layer }
# via n centred at x y (the kit's procedures paint the metal around the cut)
proc V {n x y} {
    set h [dict get {1 0.13 2 0.14 3 0.16} $n]
    at [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    sky130::via${n}_draw
}
proc L {net layer x y {port 0}} {
    at $x $y $x $y
    label $net c $layer
    if {$port} { port make }
}
# a kit device, generated once per parameter set, centred at x y
proc dev {gen x y args} {
    global gcache
    set key "$gen $args"
    if {![info exists gcache($key)]} {
        set gcache($key) [magic::gencell_makecell sky130::$gen {*}$args]
    }
    at $x $y $x $y
    getcell $gcache($key) child 0 0
}
# a terminal to be wired to its net's track in the channel above (up) or below (down)
proc stub {dir net x y {layer m2}} {
    global row stubs
    lappend stubs [list [expr {$dir eq "up" ? $row + 1 : $row}] $dir $net $x $y $layer]
}

# DEVICES
# MOS: fingers vertical, stripe 0 at x0, diffusion from yb to yb + w; odd stripes drains, even
# stripes sources; gates joined by m1 bars above and below. guard 1 gives the device its own tap
# ring (its own p-well or n-well body), tied to net body by a stub going bdir.
proc mos {x0 yb gen w l nf D G S args} {
    set o [dict merge {guard 0 body - bdir down sdown 1} $args]
    set p [expr {$l + 0.29}]
    set yt [expr {$yb + $w}]
    set xn [expr {$x0 + $nf * $p}]
    dev $gen [expr {$x0 + $nf * $p / 2.0}] [expr {$yb + $w / 2.0}] w $w l $l nf $nf guard [dict get $o guard] viasrc 100 viadrn 100
    P m1 [expr {$x0 - 0.115}] [expr {$yt + 0.16}] [expr {$xn + 0.115}] [expr {$yt + 0.65}]
    P m1 [expr {$x0 - 0.115}] [expr {$yb - 0.44}] [expr {$xn + 0.115}] [expr {$yb - 0.16}]
    V 1 $x0 [expr {$yt + 0.46}]
    stub up $G $x0 [expr {$yt + 0.46}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k * $p}]
        set y [expr {$k % 2 ? $yt - 0.23 : $yb + 0.23}]
        V 1 $x $y
        if {$k % 2} { set xd $x } else { set xs $x }
    }
    if {$nf > 1} { P m2 [expr {$x0 + $p}] [expr {$yt - 0.41}] $xd [expr {$yt - 0.05}] }
    if {$nf > 1} { P m2 $x0 [expr {$yb + 0.05}] $xs [expr {$yb + 0.41}] }
    stub up $D $xd [expr {$yt - 0.23}]
    if {[dict get $o sdown]} { stub down $S $x0 [expr {$yb + 0.23}] }
    if {[dict get $o guard]} {
        # the ring's left side sits 0.57 um left of stripe 0; a body on the source joins it there
        set xr [expr {$x0 - 0.57}]
        set yr [expr {$yb + $w / 2.0}]
        P viali [expr {$xr - 0.085}] [expr {$yr - 0.085}] [expr {$xr + 0.085}] [expr {$yr + 0.085}]
        if {[dict get $o body] eq $S} {
            P m1 [expr {$xr - 0.145}] [expr {$yr - 0.145}] $x0 [expr {$yr + 0.145}]
        } else {
            V 1 $xr $yr
            stub [dict get $o bdir] [dict get $o body] $xr $yr
        }
        return [expr {$xn + ([string match *pfet* $gen] ? 3.4 : 1.8)}]
    }
    return [expr {$xn + 1.2}]
}
# poly resistor of nseg (even) series segments at pitch, both ends on top, heads' bottom at yb
proc res {x0 yb w l nseg pitch A B} {
    set gen [dict get {0.35 res_high_po_0p35 0.69 res_high_po_0p69 1.41 res_high_po_1p41} $w]
    set yc [expr {$yb + $l / 2.0 + 2.08}]
    for {set k 0} {$k < $nseg} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        dev sky130_fd_pr__$gen $x $yc w $w l $l guard 0
        if {$k < $nseg - 1} {
            set y [expr {$k % 2 ? $yc + $l / 2.0 + 1.0 : $yc - $l / 2.0 - 1.0}]
            P m1 [expr {$x - 0.125}] [expr {$y - 0.25}] [expr {$x + $pitch + 0.125}] [expr {$y + 0.25}]
        }
    }
    set yt [expr {$yc + $l / 2.0 + 1.0}]
    V 1 $x0 $yt
    stub up $A $x0 $yt
    V 1 $x $yt
    stub up $B $x $yt
    return [expr {$x + $w / 2.0 + 2.0}]
}
# degenerated unit: the MOS with its source resistor below it, nseg segments of 0.35 um poly side
# by side, the last one's top on the rail; snet names a source node that units share
proc mosdeg {x0 yb gen w l nf D G rl nseg rail {snet -}} {
    set next [mos $x0 $yb $gen $w $l $nf $D $G - sdown 0]
    set seg [expr {double($rl) / $nseg}]
    set yc [expr {$yb - 3.08 - $seg / 2.0}]
    set ytop [expr {$yc + $seg / 2.0 + 1.0}]
    set ybot [expr {$yc - $seg / 2.0 - 1.0}]
    for {set k 0} {$k < $nseg} {incr k} {
        set x [expr {$x0 + $k * 1.8}]
        dev sky130_fd_pr__res_high_po_0p35 $x $yc w 0.35 l $seg guard 0
        if {$k < $nseg - 1} {
            set y [expr {$k % 2 ? $ytop : $ybot}]
            P m1 [expr {$x - 0.125}] [expr {$y - 0.25}] [expr {$x + 1.925}] [expr {$y + 0.25}]
        }
    }
    V 1 $x0 $ytop
    P m2 [expr {$x0 - 0.15}] $ytop [expr {$x0 + 0.15}] [expr {$yb + 0.23}]
    V 1 $x $ytop
    stub down $rail $x $ytop
    if {$snet ne "-"} { stub down $snet $x0 $ytop }
    return [expr {max($next, $x + 1.7)}]
}
# isolated p-well: deep n-well under the items with an n-well ring on vdd round it; the items
# are guarded NMOS whose rings tie the well to its net
proc pocket {x0 yb h items} {
    set x [expr {$x0 + 2.6}]
    foreach it $items { set x [[lindex $it 0] $x $yb {*}[lrange $it 1 end]] }
    set xe [expr {$x + 0.5}]
    set y1 [expr {$yb - 2.6}]
    set y2 [expr {$yb + $h + 2.6}]
    P dnwell [expr {$x0 + 0.4}] [expr {$y1 + 0.4}] [expr {$xe - 0.4}] [expr {$y2 - 0.4}]
    P nwell $x0 $y1 $xe $y2
    E nwell [expr {$x0 + 1.43}] [expr {$y1 + 1.43}] [expr {$xe - 1.43}] [expr {$y2 - 1.43}]
    set t1 [expr {$yb - 0.5}]
    set t2 [expr {$yb + max($h, 1.0) + 0.5}]
    foreach xt [list [expr {$x0 + 0.715}] [expr {$xe - 0.715}]] {
        P nsd [expr {$xt - 0.3}] $t1 [expr {$xt + 0.3}] $t2
        P nsc [expr {$xt - 0.085}] [expr {$t1 + 0.2}] [expr {$xt + 0.085}] [expr {$t2 - 0.2}]
        P li [expr {$xt - 0.17}] [expr {$t1 + 0.1}] [expr {$xt + 0.17}] [expr {$t2 - 0.1}]
        P viali [expr {$xt - 0.085}] [expr {$t1 + 0.2}] [expr {$xt + 0.085}] [expr {$t2 - 0.2}]
        P m1 [expr {$xt - 0.15}] [expr {$t1 + 0.14}] [expr {$xt + 0.15}] [expr {$t2 - 0.14}]
        V 1 $xt [expr {($t1 + $t2) / 2.0}]
        stub down vdd $xt [expr {($t1 + $t2) / 2.0}]
    }
    return [expr {$xe + 5.6}]
}
# MIM unit (at most 30 um a side), m3 plate's left edge at x0; both plates reach up on m4
proc cap {x0 yb w T B} {
    set xc [expr {$x0 + $w / 2.0 + 0.93}]
    set yc [expr {$yb + $w / 2.0 + 0.93}]
    dev sky130_fd_pr__cap_mim_m3_1 $xc $yc w $w l $w
    stub up $T [expr {$xc - 0.8}] [expr {$yc + $w / 2.0 - 0.6}] m4
    stub up $B [expr {$xc + $w / 2.0 + 0.67}] [expr {$yc + $w / 2.0}] m4
    return [expr {$x0 + $w + 3.86}]
}
# metal dummy in a unit's place: its m3 and m4 plates without the MIM layer, on vss (LVS would
# count a shorted MIM unit as a device)
proc dummy {x0 yb w} {
    P m3 [expr {$x0 + 0.3}] [expr {$yb + 0.3}] [expr {$x0 + $w + 1.56}] [expr {$yb + $w + 1.56}]
    P m4 [expr {$x0 + 0.6}] [expr {$yb + 0.6}] [expr {$x0 + $w + 1.26}] [expr {$yb + $w + 1.26}]
    set x [expr {$x0 + $w / 2.0 + 0.93}]
    set y [expr {$yb + $w + 0.8}]
    V 3 $x $y
    stub up vss $x $y m4
    return [expr {$x0 + $w + 3.86}]
}
proc skip {x0 yb dx} { return [expr {$x0 + $dx}] }

# the nets that an item sends up (drain, gate, resistor and cap ends) and down (source, rail)
proc nets_of {item dir} {
    set up {}; set down {}
    switch [lindex $item 0] {
        mos {
            lassign [lrange $item 5 7] D G S
            set o [dict merge {guard 0 body - bdir down sdown 1} [lrange $item 8 end]]
            set up [list $D $G]
            if {[dict get $o sdown]} { lappend down $S }
            if {[dict get $o guard] && [dict get $o body] ne $S} { lappend [dict get $o bdir] [dict get $o body] }
        }
        mosdeg {
            set up [lrange $item 5 6]
            set down [list [lindex $item 9]]
            if {[llength $item] > 10 && [lindex $item 10] ne "-"} { lappend down [lindex $item 10] }
        }
        res    { set up [lrange $item 5 6] }
        cap    { set up [lrange $item 2 3] }
        dummy  { set up {vss} }
        pocket {
            set down {vdd}
            foreach it [lindex $item 2] { lappend up {*}[nets_of $it up]; lappend down {*}[nets_of $it down] }
        }
    }
    return [expr {$dir eq "up" ? $up : $down}]
}

# BLOCK ENGINE
# rows, bottom to top: {name taps below above nwell items}. taps: {type place} pairs for the
# channel under the row (lo: next to the row below, hi: next to this row); nwell 1 puts the
# row's MOS in a vdd n-well reaching up over the channel above's lo tap. Between rows, a channel
# of m3 tracks; m2 (m4 for caps) stubs drop onto them; nets met in two channels, and the
# block's ports, get an m4 spine at the left. Returns {net {x ybottom}} for the ports' spines.
proc block {x0 y0 rows ports {toptap {psub lo}}} {
    global row stubs ox oy
    set ox $x0
    set oy $y0
    set stubs {}
    set nrow [llength $rows]
    set y 0.0
    for {set i 0} {$i <= $nrow} {incr i} {
        set lo {}; set hi {}
        if {$i > 0} { foreach it [lindex $rows $i-1 5] { foreach n [nets_of $it up] { if {$n ni $lo} { lappend lo $n } } } }
        set tap [expr {$i < $nrow ? [lindex $rows $i 1] : $toptap}]
        if {$i < $nrow} { foreach it [lindex $rows $i 5] { foreach n [nets_of $it down] { if {$n ni $hi} { lappend hi $n } } } }
        foreach {t pos} $tap {
            set tn [dict get {psub vss nvdd vdd} $t]
            if {$tn ni $lo} { lappend lo $tn }
        }
        set chan($i) [list $y [lsort $lo] [lsort $hi] $tap]
        set y [expr {$y + max(4.0, 1.6 + 0.8 * [llength $lo] + 0.6 + 0.8 * [llength $hi] + 1.6)}]
        if {$i < $nrow} {
            set base($i) [expr {$y + [lindex $rows $i 2]}]
            set y [expr {$base($i) + [lindex $rows $i 3]}]
        }
    }
    # rows
    for {set row 0} {$row < $nrow} {incr row} {
        set x 0.0
        foreach it [lindex $rows $row 5] {
            set x [[lindex $it 0] $x $base($row) {*}[lrange $it 1 end]]
        }
        set xend($row) $x
    }
    set xend(-1) 0.0
    set xend($nrow) 0.0
    # tracks and taps
    set xtap -1.5
    for {set i 0} {$i <= $nrow} {incr i} {
        lassign $chan($i) y0 lo hi tap
        set ytop [expr {$i < $nrow ? $base($i) - [lindex $rows $i 2] : $y0 + 4.0}]
        set k 0
        foreach n $lo { set y [expr {$y0 + 1.6 + 0.8 * $k}]; lappend tracks($n) $y; set ty($i,lo,$n) $y; incr k }
        set k 0
        foreach n $hi { set y [expr {$y0 + 1.6 + 0.8 * [llength $lo] + 0.6 + 0.8 * $k}]; lappend tracks($n) $y; set ty($i,hi,$n) $y; incr k }
        foreach {t pos} $tap {
            set yt [expr {$pos eq "lo" ? $y0 + 0.7 : $ytop - 0.7}]
            set tapy($i,$pos) $yt
            set x2 [expr {max($xend([expr {$i - 1}]), $xend($i)) - 1.0}]
            if {$t eq "nvdd"} { set x2 [expr {$xend([expr {$i - 1}]) - 1.0}] }
            lassign [dict get {psub {vss psd psc} nvdd {vdd nsd nsc}} $t] tn diff cont
            P $diff [expr {$xtap - 0.3}] [expr {$yt - 0.3}] $x2 [expr {$yt + 0.3}]
            P $cont [expr {$xtap - 0.1}] [expr {$yt - 0.085}] [expr {$x2 - 0.2}] [expr {$yt + 0.085}]
            P li [expr {$xtap - 0.2}] [expr {$yt - 0.17}] [expr {$x2 - 0.1}] [expr {$yt + 0.17}]
            P viali [expr {$xtap - 0.1}] [expr {$yt - 0.085}] [expr {$x2 - 0.3}] [expr {$yt + 0.085}]
            P m1 [expr {$xtap - 0.18}] [expr {$yt - 0.15}] [expr {$x2 - 0.24}] [expr {$yt + 0.15}]
            V 1 $xtap $yt
            P m2 [expr {$xtap - 0.15}] [expr {min($ty($i,lo,$tn), $yt)}] [expr {$xtap + 0.15}] [expr {max($ty($i,lo,$tn), $yt)}]
            V 2 $xtap $ty($i,lo,$tn)
            set tapx($i,$tn) 1
        }
    }
    foreach s $stubs {
        lassign $s i dir net x y layer
        set g [expr {$dir eq "up" ? "lo" : "hi"}]
        set yk $ty($i,$g,$net)
        if {$layer eq "m4"} {
            P m4 [expr {$x - 0.2}] [expr {min($y, $yk)}] [expr {$x + 0.2}] [expr {max($y, $yk)}]
            V 3 $x $yk
        } else {
            P m2 [expr {$x - 0.15}] [expr {min($y, $yk)}] [expr {$x + 0.15}] [expr {max($y, $yk)}]
            V 2 $x $yk
        }
        lappend xs($i,$g,$net) $x
    }
    # spines
    set spines {}
    foreach n [lsort [array names tracks]] {
        if {[llength $tracks($n)] > 1 || $n in $ports} { lappend spines $n }
    }
    set k 0
    foreach n $spines { set sx($n) [expr {-3.0 - 0.9 * $k}]; incr k }
    foreach key [array names ty] {
        lassign [split $key ,] i g n
        set y $ty($key)
        set xl [expr {[info exists sx($n)] ? $sx($n) - 0.2 : 1e9}]
        set xr -1e9
        if {[info exists xs($key)]} { foreach x $xs($key) { set xl [expr {min($xl, $x - 0.2)}]; set xr [expr {max($xr, $x + 0.2)}] } }
        if {$g eq "lo" && [info exists tapx($i,$n)]} { set xl [expr {min($xl, $xtap - 0.2)}]; set xr [expr {max($xr, $xtap + 0.2)}] }
        if {[info exists sx($n)]} { set xr [expr {max($xr, $sx($n) + 0.2)}] }
        P m3 $xl [expr {$y - 0.15}] $xr [expr {$y + 0.15}]
        if {[info exists sx($n)]} { V 3 $sx($n) $y }
    }
    set out {}
    foreach n $spines {
        set ys [lsort -real $tracks($n)]
        set y1 [expr {[lindex $ys 0] - 0.2}]
        set y2 [expr {max([lindex $ys end] + 0.2, $y1 + 2.0)}]
        P m4 [expr {$sx($n) - 0.2}] $y1 [expr {$sx($n) + 0.2}] $y2
        if {$n in $ports} {
            dict set out $n [list [expr {$sx($n) + $ox}] [expr {$y1 + $oy}]]
            if {[string first _ $n] < 0} { L $n metal4 $sx($n) [expr {$y1 + 1.0}] }
        }
    }
    # wells: vdd n-well over the PMOS rows from their MOS up over the lo tap above
    # (joined to the row below's where the gap would be narrower than the n-well spacing)
    for {set i 0} {$i < $nrow} {incr i} {
        if {[lindex $rows $i 4]} {
            set y1 [expr {$base($i) - 0.8}]
            if {$i > 0 && [lindex $rows $i-1 4] && $y1 - $tapy($i,lo) < 2.0} { set y1 $tapy($i,lo) }
            set x2 [expr {$i > 0 && [lindex $rows $i-1 4] ? max($xend($i), $xend([expr {$i - 1}])) : $xend($i)}]
            P nwell [expr {$xtap - 1.0}] $y1 [expr {$x2 - 0.5}] [expr {$tapy([expr {$i + 1}],lo) + 0.6}]
        }
    }
    set width [expr {0.0}]
    for {set i 0} {$i < $nrow} {incr i} { set width [expr {max($width, $xend($i))}] }
    set ::blockw [expr {$width + 3.0 + 0.9 * [llength $spines]}]
    set ::blockh [expr {[lindex $chan($nrow) 0] + 4.0}]
    set ::blockleft [expr {-3.0 - 0.9 * [llength $spines] + $x0}]
    return $out
}

# GM CELL
# One cell's devices as items, by group. p: prefix of its inner nets; map: its ports' nets in lpf.
# Units at k = 3 are the k = 1 units three times as wide (resistors a third as long), so that
# G1 and G3 interleave unit by unit.
proc gm_parts {p k map} {
    set net [list apply {{p map n} {
        if {[dict exists $map $n]} { return [dict get $map $n] }
        if {$n in {vdd vss vcm}} { return $n }
        return ${p}_$n
    }} $p $map]
    foreach n {vdd vss vip vin vop von vcm vtune ibias cmc cmo nb nnb x1 x2 s1 s2 sm vg dl1 dl2 bm vbc sa ts1 ts2 nt1 nt2 pl1 pl2} {
        set $n [{*}$net $n]
    }
    set nfet sky130_fd_pr__nfet_01v8
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set plvt sky130_fd_pr__pfet_01v8_lvt
    set rn [expr {86.0 / $k}]
    set rp [expr {172.0 / $k}]
    # NMOS units, degenerated: tails, bias diode, cascode bias and sense tails
    set nd [dict create]
    dict set nd t1 [lrepeat 8 [list mosdeg $nfet 10 20 $k $s1 $nb $rn 2 vss $nt1]]
    dict set nd t2 [lrepeat 8 [list mosdeg $nfet 10 20 $k $s2 $nb $rn 2 vss $nt2]]
    dict set nd bias [list [list mosdeg $nfet 10 20 $k $nb $nb $rn 2 vss] \
        [list mosdeg $nfet 10 20 $k $vbc $nb $rn 2 vss] \
        [list mosdeg $nfet 10 20 $k $ts1 $nb $rn 2 vss] [list mosdeg $nfet 10 20 $k $ts2 $nb $rn 2 vss]]
    # PMOS units, degenerated: loads and sense diodes
    dict set nd l1 [lrepeat 8 [list mosdeg $plvt 9 12 $k $dl1 $cmc $rp 4 vdd $pl1]]
    dict set nd l2 [lrepeat 8 [list mosdeg $plvt 9 12 $k $dl2 $cmc $rp 4 vdd $pl2]]
    dict set nd diodes [list [list mosdeg $plvt 9 12 $k $cmo $cmo $rp 4 vdd] [list mosdeg $plvt 9 12 $k $sa $sa $rp 4 vdd]]
    # PMOS on vdd
    set mi [list mos $plvt 8 8 [expr {2 * $k}] $vg $vtune vdd]
    dict set nd pvdd [list [list mos $plvt 9 12 [expr {2 * $k}] $ibias $ibias vdd] [list mos $plvt 9 12 $k $nb $ibias vdd] $mi \
        [list mos $plvt $k 6.5 1 $bm $vbc vdd] [list mos $plvt $k 6.5 1 $vbc $vbc $bm]]
    # input pair and degeneration, each side in its own p-well on its source
    set f1 [list 20 [expr {16 * $k}]]
    set f1b [list 20 [expr {2 * $k}]]
    set h 20
    dict set nd pair1 [list pocket $h [list \
        [list mos $nlvt {*}[lindex $f1 0] 3 [lindex $f1 1] $von $vip $x1 guard 1 body $s1 bdir up] \
        [list mos $nlvt {*}[lindex $f1b 0] 18 [lindex $f1b 1] $s1 $vip $x1 guard 1 body $s1 bdir up]]]
    dict set nd pair2 [list pocket $h [list \
        [list mos $nlvt {*}[lindex $f1b 0] 18 [lindex $f1b 1] $s2 $vin $x2 guard 1 body $s2 bdir up] \
        [list mos $nlvt {*}[lindex $f1 0] 3 [lindex $f1 1] $vop $vin $x2 guard 1 body $s2 bdir up]]]
    dict set nd degen [list pocket 1 [list [list mos $nlvt 1 16 $k $s2 $vg $s1 guard 1 body $sm bdir up]]]
    # own n-wells: cascodes on their sources, the follower on vg
    if {$k == 1} { set fc {2 16} } else { set fc {6 16} }
    dict set nd own [list [list mos $plvt [lindex $fc 0] 4 [lindex $fc 1] $vop $vbc $dl1 guard 1 body $dl1] \
        [list mos $plvt [lindex $fc 0] 4 [lindex $fc 1] $von $vbc $dl2 guard 1 body $dl2] \
        [list mos $plvt 4 10 $k vss $sm $vg guard 1 body $vg]]
    # sense pairs and the midpoint resistors
    dict set nd sense [list [list mos $nlvt $k 4 1 $sa $vop $ts1] [list mos $nlvt $k 4 1 $cmo $vcm $ts1] \
        [list mos $nlvt $k 4 1 $sa $von $ts2] [list mos $nlvt $k 4 1 $cmo $vcm $ts2]]
    set sg [list [expr {1000.0 / $k / [lindex {0 20 0 10} $k]}] [lindex {0 20 0 10} $k]]
    dict set nd mid [list [list res 0.35 {*}$sg 1.8 $s1 $sm] [list res 0.35 {*}$sg 1.8 $sm $s2]]
    return $nd
}
# take items alternately from two lists
proc zip {a b} {
    set out {}
    foreach x $a y $b {
        if {$x ne ""} { lappend out $x }
        if {$y ne ""} { lappend out $y }
    }
    return $out
}

# the nets of a block's rows: every net met, and the number of spines the block will draw
proc block_nets {rows ports {toptap {psub lo}}} {
    set nrow [llength $rows]
    set all {}
    for {set i 0} {$i <= $nrow} {incr i} {
        set lo {}; set hi {}
        if {$i > 0} { foreach it [lindex $rows $i-1 5] { foreach n [nets_of $it up] { if {$n ni $lo} { lappend lo $n } } } }
        if {$i < $nrow} { foreach it [lindex $rows $i 5] { foreach n [nets_of $it down] { if {$n ni $hi} { lappend hi $n } } } }
        set tap [expr {$i < $nrow ? [lindex $rows $i 1] : $toptap}]
        foreach {t pos} $tap { set tn [dict get {psub vss nvdd vdd} $t]; if {$tn ni $lo} { lappend lo $tn } }
        foreach n [concat $lo $hi] { dict incr count $n }
    }
    set nsp 0
    dict for {n c} $count { if {$c > 1 || $n in $ports} { incr nsp } }
    return [list [dict keys $count] $nsp]
}
# split a list into rows of n, every other row reversed
proc rows_of {items n} {
    set out {}
    for {set i 0} {$i < [llength $items]} {incr i $n} {
        set r [lrange $items $i [expr {$i + $n - 1}]]
        if {([llength $out] % 2)} { set r [lreverse $r] }
        lappend out $r
    }
    return $out
}

# GM CELL COLUMNS
# cells: one gm_parts dict, or two (G1 and G3) whose units interleave. caps: the CM Miller caps
proc gm_rows {cells nper pper caps} {
    set a [lindex $cells 0]
    set b [lindex $cells end]
    set two [expr {[llength $cells] == 2}]
    set seqn {}
    set seqp {}
    foreach c $cells {
        lassign [dict get $c bias] nb vbc ts1 ts2
        set t1 [dict get $c t1]; set t2 [dict get $c t2]
        lappend seqn [list $ts1 {*}[zip [lrange $t1 0 3] [lrange $t2 0 3]] $nb {*}[zip [lrange $t2 4 7] [lrange $t1 4 7]] $ts2 $vbc]
        lassign [dict get $c diodes] dcmo dsa
        set l1 [dict get $c l1]; set l2 [dict get $c l2]
        lappend seqp [list $dsa {*}[zip [lrange $l1 0 3] [lrange $l2 0 3]] {*}[zip [lrange $l2 4 7] [lrange $l1 4 7]] $dcmo]
    }
    set nseq [expr {$two ? [zip {*}$seqn] : [lindex $seqn 0]}]
    set pseq [expr {$two ? [zip {*}$seqp] : [lindex $seqp 0]}]
    set pvdd [expr {$two ? [zip [dict get $a pvdd] [dict get $b pvdd]] : [dict get $a pvdd]}]
    # segment length of the midpoint resistors sets the first row's height
    set seg [lindex [dict get $a mid] 0 2]
    set rn [lindex [dict get $a t1] 0 7]
    set rp [lindex [dict get $a l1] 0 7]
    set wn [lindex [dict get $a t1] 0 2]
    set wp [lindex [dict get $a l1] 0 2]
    set h [lindex [dict get $a pair1] 1]
    set rows {}
    set first [concat [dict get $a mid] [expr {$two ? [dict get $b mid] : {}}] \
        [expr {$two ? [zip [dict get $a sense] [dict get $b sense]] : [dict get $a sense]}]]
    lappend rows [list mid {psub lo} 0.5 [expr {$seg + 5.0}] 0 $first]
    foreach r [rows_of $nseq $nper] {
        lappend rows [list n {psub lo} [expr {$rn / 2 + 6.0}] [expr {$wn + 0.7}] 0 $r]
    }
    if {$two} {
        lappend rows [list pair {psub lo} 3.2 4.2 0 [list [dict get $a degen] [dict get $b degen]]]
        lappend rows [list pair {psub lo} 3.2 [expr {$h + 3.2}] 0 [list [dict get $a pair1] [dict get $b pair1]]]
        lappend rows [list pair {psub lo} 3.2 [expr {$h + 3.2}] 0 [list [dict get $b pair2] [dict get $a pair2]]]
    } else {
        lappend rows [list pair {psub lo} 3.2 [expr {$h + 3.2}] 0 [list [dict get $a pair1] [dict get $a degen] [dict get $a pair2]]]
    }
    set prows [rows_of $pseq $pper]
    set tap {psub lo}
    foreach r $prows {
        lappend rows [list p $tap [expr {$rp / 4 + 6.0}] [expr {$wp + 0.7}] 1 $r]
        set tap {nvdd lo}
    }
    lappend rows [list pv $tap 0.7 [expr {$wp + 0.7}] 1 $pvdd]
    set own [expr {$two ? [zip [dict get $a own] [dict get $b own]] : [dict get $a own]}]
    lappend rows [list own {nvdd lo} 2.5 7.6 0 $own]
    if {[llength $caps]} {
        set w [lindex $caps 0 1]
        lappend rows [list caps {psub lo} 0.5 [expr {$w + 3.5}] 0 $caps]
    }
    return $rows
}

# TUNING AMPLIFIER
set nfet sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set plvt sky130_fd_pr__pfet_01v8_lvt
set tune_rows [list \
    [list res {psub lo} 0.5 41.0 0 [list \
        {res 0.69 23.375 2 2.5 vrp t_vm} {res 0.69 23.375 2 2.5 t_vm vrn} {res 0.69 1.5 2 2.5 vrn iv} \
        {res 0.35 33.75 4 1.8 vsp t_rlm} {res 0.35 33.75 4 1.8 t_rlm vsn}]] \
    [list n {psub lo} 0.7 2.7 0 [list \
        [list mos $nfet 2 4 2 t_nr t_nr vss] [list mos $nfet 2 4 1 vsp t_nr vss] \
        [list mos $nfet 2 4 1 t_ta t_nr vss] [list mos $nfet 2 4 2 t_tb t_nr vss] \
        [list mos $nlvt 2 4 1 t_da t_vm t_ta] [list mos $nlvt 2 4 1 t_gd vcm t_ta] \
        [list mos $nlvt 2 8 1 t_db vsp t_tb] [list mos $nlvt 2 8 1 vtune vsn t_tb]]] \
    [list p {psub lo} 0.7 2.7 1 [list \
        [list mos $plvt 1 4 2 itune itune vdd] [list mos $plvt 1 4 1 vsn itune vdd] \
        [list mos $plvt 1 4 2 t_nr itune vdd] [list mos $plvt 1 4 24 vrp t_gd vdd] \
        [list mos $plvt 1 4 1 t_da t_da vdd] [list mos $plvt 1 4 1 t_gd t_da vdd] \
        [list mos $plvt 2 8 1 t_db t_db vdd] [list mos $plvt 2 8 1 vtune t_db vdd]]] \
    [list cc {nvdd lo} 0.7 10.7 1 [list [list mos $plvt 10 10 12 vdd vtune vdd]]] \
    [list caps {nvdd lo} 0.5 29.5 0 [list {cap 26 t_gd vrp} {cap 26 t_gd vrp} {cap 26 t_gd vrp}]]]

# C1 AND C2
# 13 rows of 16 units with a metal dummy at each end; C2's 22 units spread point-symmetrically
# through C1's 180, C1's two orientations on a checkerboard (each unit's mirror is the other
# orientation), and six spare places (also point-symmetric) as dummies
set spare {0,0 12,15 6,0 6,15 12,0 0,15}
set c2a {0,5 0,10 1,2 1,13 2,7 3,4 3,11 4,1 4,14 5,8 6,3}
set array_rows {}
for {set r 0} {$r < 13} {incr r} {
    set items [list {dummy 25}]
    for {set c 0} {$c < 16} {incr c} {
        set m "[expr {12 - $r}],[expr {15 - $c}]"
        if {"$r,$c" in $spare} {
            lappend items {dummy 25}
        } elseif {"$r,$c" in $c2a} {
            lappend items {cap 25 vop von}
        } elseif {$m in $c2a} {
            lappend items {cap 25 von vop}
        } elseif {($r + $c) % 2 == 0} {
            lappend items {cap 25 n1p n1n}
        } else {
            lappend items {cap 25 n1n n1p}
        }
    }
    lappend items {dummy 25}
    lappend array_rows [list caps {} 0.5 28.5 0 $items]
}

# LPF
# Left to right: C1/C2 array, G1 with G3, G4, the master, G2, tune_amp. Each block's ports drop on
# m4 from its spines to one channel of m3 tracks under all of them.
set g1 [gm_parts g1 3 {vip vip vin vin vop n1p von n1n vtune vtune ibias itail1 cmc cm1 cmo cmo1}]
set g3 [gm_parts g3 3 {vip von vin vop vop n1p von n1n vtune vtune ibias itail3 cmc cm1 cmo cm1}]
set g4 [gm_parts g4 1 {vip n1p vin n1n vop vop von von vtune vtune ibias itail4 cmc cm2 cmo cm2}]
set gm [gm_parts gm 1 {vip vrp vin vrn vop vsp von vsn vtune vtune ibias itail5 cmc cmm cmo cmm}]
set g2 [gm_parts g2 1 {vip von vin vop vop vop von von vtune vtune ibias itail2 cmc cm2 cmo cmo2}]
set cm1 {}
foreach i {1 2 3 4 5} { lappend cm1 {cap 28.6 cm1 n1p} {cap 28.6 cm1 n1n} }
set cm2 {}
foreach i {1 2 3} { lappend cm2 {cap 26 cm2 vop} {cap 26 cm2 von} }
set cmm {}
foreach i {1 2 3 4} { lappend cmm {cap 25 cmm vsp} {cap 25 cmm vsn} }
set blocks [list \
    [list array $array_rows {}] \
    [list g13 [gm_rows [list $g1 $g3] 10 12 $cm1] {psub lo}] \
    [list g4 [gm_rows [list $g4] 10 9 $cm2] {psub lo}] \
    [list gm [gm_rows [list $gm] 10 9 $cmm] {psub lo}] \
    [list g2 [gm_rows [list $g2] 10 9 {}] {psub lo}] \
    [list tune $tune_rows {psub lo}]]

set lpf_ports {vdd vss vip vin vop von vcm itune itail1 itail2 itail3 itail4 itail5 iv}
# every net without a prefix is a block port; nets in two blocks, and lpf's ports, get a track
foreach b $blocks {
    lassign $b name rows toptap
    lassign [block_nets $rows {} $toptap] nets
    set ports {}
    foreach n $nets { if {[string first _ $n] < 0} { lappend ports $n; dict lappend owners $n $name } }
    set bports($name) $ports
}
set shared {}
foreach n $lpf_ports { lappend shared $n }
dict for {n o} $owners { if {[llength $o] > 1 && $n ni $shared} { lappend shared $n } }

set x 0.0
set drops {}
foreach b $blocks {
    lassign $b name rows toptap
    lassign [block_nets $rows $bports($name) $toptap] nets nsp
    set x [expr {$x + 4.0 + 0.9 * $nsp}]
    set out [block $x 0.0 $rows $bports($name) $toptap]
    puts "lpf: $name at x $x, [format %.1f $::blockw] x [format %.1f $::blockh] um, $nsp spines"
    dict for {n s} $out { if {$n in $shared} { lappend drops [list $n {*}$s] } }
    set x [expr {$x + $::blockw - 0.9 * $nsp - 3.0 + 6.0}]
}
set ox 0.0
set oy 0.0
set k 0
foreach n $shared { set yb($n) [expr {-1.6 - 0.8 * $k}]; incr k }
foreach d $drops {
    lassign $d n xs ys
    P m4 [expr {$xs - 0.2}] [expr {$yb($n) - 0.2}] [expr {$xs + 0.2}] $ys
    V 3 $xs $yb($n)
    dict lappend dx $n $xs
}
foreach n $shared {
    set xr [tcl::mathfunc::max {*}[dict get $dx $n]]
    P m3 -1.0 [expr {$yb($n) - 0.15}] [expr {$xr + 0.2}] [expr {$yb($n) + 0.15}]
    L $n metal3 -0.5 $yb($n) [expr {$n in $lpf_ports}]
}

select top cell
puts "lpf: bbox [box values] (internal units)"
drc on
gds write build/gds/lpf.gds
quit -noprompt
