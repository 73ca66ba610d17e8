drc off
snap internal
load ota_fc
box values 0 0 0 0

proc u {v} { return [expr {round($v * 200)}] }
proc P {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}
# via n centred at x y (kit procedures paint the metal around the cut)
proc V {n x y} {
    set h [dict get {1 0.13 2 0.14 3 0.16} $n]
    box values [u [expr {$x - $h}]] [u [expr {$y - $h}]] [u [expr {$x + $h}]] [u [expr {$y + $h}]]
    sky130::via${n}_draw
}
# a kit device, generated once per parameter set, placed with its origin at x y
proc dev {gen x y args} {
    global gcache
    set key "$gen $args"
    if {![info exists gcache($key)]} {
        set gcache($key) [magic::gencell_makecell sky130::$gen {*}$args]
    }
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $gcache($key) child 0 0
}
# a terminal to be wired to its net's track in the channel above (up) or below (down)
proc stub {dir net x y {layer m2}} {
    global row stubs
    lappend stubs [list [expr {$dir eq "up" ? $row + 1 : $row}] $dir $net $x $y $layer]
}

# MOS: fingers vertical, stripe 0 at x0, diffusion from yb to yb + w; odd stripes drains, even
# stripes sources; gates joined by an m1 bar above. Returns the x of the next device.
proc mos {x0 yb gen w l nf D G S {Sdown 1}} {
    set p [expr {$l + 0.29}]
    set yt [expr {$yb + $w}]
    set xn [expr {$x0 + $nf * $p}]
    set v [expr {$::li ? 0 : 100}]
    dev $gen [expr {$x0 + $nf * $p / 2.0}] [expr {$yb + $w / 2.0}] w $w l $l nf $nf guard 0 viasrc $v viadrn $v
    P m1 [expr {$x0 - 0.115}] [expr {$yt + 0.16}] [expr {$xn + 0.115}] [expr {$yt + 0.65}]
    P m1 [expr {$x0 - 0.115}] [expr {$yb - 0.44}] [expr {$xn + 0.115}] [expr {$yb - 0.16}]
    V 1 $x0 [expr {$yt + 0.46}]
    stub up $G $x0 [expr {$yt + 0.46}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k * $p}]
        set y [expr {$k % 2 ? $yt - 0.23 : $yb + 0.23}]
        if {$::li} { P viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}] }
        V 1 $x $y
        if {$k % 2} { set xd $x } else { set xs $x }
    }
    if {$nf > 1} { P m2 [expr {$x0 + $p}] [expr {$yt - 0.41}] $xd [expr {$yt - 0.05}] }
    if {$nf > 1} { P m2 $x0 [expr {$yb + 0.05}] $xs [expr {$yb + 0.41}] }
    stub up $D $xd [expr {$yt - 0.23}]
    if {$Sdown} { stub down $S $x0 [expr {$yb + 0.23}] }
    return [expr {$xn + 1.2}]
}
# the same with li alone on the source and drain stripes (m1 only at the vias): less coupling
# between the stripes of short fingers
set li 0
proc mosli {args} { set ::li 1; set x [mos {*}$args]; set ::li 0; return $x }
# poly resistor of nseg series segments (even: both ends on top), bottom of the heads at yb
proc res {x0 yb w l nseg pitch A B} {
    set gen [dict get {0.35 res_high_po_0p35 1.41 res_high_po_1p41 5.73 res_high_po_5p73} $w]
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
# degenerated unit: the MOS with its source resistor (two series segments side by side) below it,
# the second segment's top on vss
proc mosdeg {x0 yb gen w l nf D G rw rl rp} {
    set next [mos $x0 $yb $gen $w $l $nf $D $G - 0]
    set gen [dict get {1.41 res_high_po_1p41 5.73 res_high_po_5p73} $rw]
    set x1 [expr {$x0 + $rw / 2.0 - 0.3}]
    set x2 [expr {$x1 + $rp}]
    set yc [expr {$yb - 1.0 - $rl / 4.0 - 2.08}]
    set ytop [expr {$yc + $rl / 4.0 + 1.0}]
    set ybot [expr {$yc - $rl / 4.0 - 1.0}]
    dev sky130_fd_pr__$gen $x1 $yc w $rw l [expr {$rl / 2.0}] guard 0
    dev sky130_fd_pr__$gen $x2 $yc w $rw l [expr {$rl / 2.0}] guard 0
    P m1 [expr {$x1 - 0.125}] [expr {$ybot - 0.25}] [expr {$x2 + 0.125}] [expr {$ybot + 0.25}]
    V 1 $x0 $ytop
    P m2 [expr {$x0 - 0.15}] $ytop [expr {$x0 + 0.15}] [expr {$yb + 0.23}]
    V 1 $x2 $ytop
    stub down vss $x2 $ytop
    return [expr {max($next, $x2 + $rw / 2.0 + 1.45)}]
}
# an empty stretch (negative: go back, to lay one item over another)
proc skip {x0 yb dx} { return [expr {$x0 + $dx}] }
# MIM capacitor, m3 plate's left edge at x0, bottom at yb; both plates reach up on m4
proc cap {x0 yb w T B {dy 0}} {
    set xc [expr {$x0 + $w / 2.0 + 0.93}]
    set yc [expr {$yb + $dy + $w / 2.0 + 0.93}]
    dev sky130_fd_pr__cap_mim_m3_1 $xc $yc w $w l $w
    stub up $T [expr {$xc - 0.8}] [expr {$yc + $w / 2.0 - 0.6}] m4
    stub up $B [expr {$xc + $w / 2.0 + 0.67}] [expr {$yc + $w / 2.0}] m4
    return [expr {$x0 + $w + 1.86 + 2.0}]
}

# ---- rows, bottom to top: {name taps_below height_below height_above items} -----------------
# taps_below: {type place} pairs for the channel below the row, next to the row under it (lo) or
# next to this row (hi): each diffusion stays within 15 um of a tap (LU.2, LU.3)
# Each item is a command whose first two arguments (x0, base y) are filled in.
set A  {mosli sky130_fd_pr__pfet_01v8_lvt 12.5 0.35 5 f1p vip tail}
set B  {mosli sky130_fd_pr__pfet_01v8_lvt 12.5 0.35 5 f1n vin tail}
set DM {mosli sky130_fd_pr__pfet_01v8_lvt 12.5 0.35 5 tail tail tail}
set rows {}
# CM sense and reference resistors (16 segments of 67.31 = 1077), Rf (32 segments); back over
# them (skip), the CM sense bypass caps and the CMFB slow-path cap (MIM on m3/m4 above the poly)
lappend rows [list res {psub lo} 0 71.6 [list \
    {res 0.35 67.31 16 1.8 vop vcms} {res 0.35 67.31 16 1.8 vcm vcmr} \
    {res 0.35 67.31 16 1.8 von vcms} {res 0.35 67.31 16 1.8 vcm vcmr} \
    {res 0.35 67.31 32 1.8 cx cxf} {skip -170} \
    {cap 12.25 vop vcms 20} {cap 12.25 von vcms 20} {cap 12.25 vcm vcmr 20} {cap 12.25 vcm vcmr 20} \
    {cap 22.4 cxf vss 20}]]
# degenerated NMOS units: stage 2 sinks first (under Rz, Cc and the stage 2 PMOS), then the
# reference units interleaved with the folding sinks
set n1 [list "mosdeg sky130_fd_pr__nfet_01v8 4 4 7 vop vbn 5.73 36.7 7.3" \
             "mosdeg sky130_fd_pr__nfet_01v8 4 4 7 von vbn 5.73 36.7 7.3"]
foreach k {1 2 3 4 5 6} {
    lappend n1 "mosdeg sky130_fd_pr__nfet_01v8 4 4 1 rn1 vbn 1.41 64 2.745" \
               "mosdeg sky130_fd_pr__nfet_01v8 4 4 1 f1p vbn 1.41 64 2.745" \
               "mosdeg sky130_fd_pr__nfet_01v8 4 4 1 f1n vbn 1.41 64 2.745"
}
lappend n1 "mosdeg sky130_fd_pr__nfet_01v8 4 4 1 vbn0 vbn0 1.41 64 2.745" \
           "mosdeg sky130_fd_pr__nfet_01v8 4 4 1 vbpc vbn0 1.41 64 2.745"
lappend rows [list n1 {psub lo} 37.6 4.7 $n1]
# undegenerated NMOS units on vss: CMFB diodes and steered sinks
lappend rows [list n2 {psub lo psub hi} 0.7 4.7 [list \
    {mos sky130_fd_pr__nfet_01v8 4 4 8 rcx cx vss} {mos sky130_fd_pr__nfet_01v8 4 4 1 f1p cx vss} \
    {mos sky130_fd_pr__nfet_01v8 4 4 7 f1p cxf vss} {mos sky130_fd_pr__nfet_01v8 1 4 1 vbnc vbnc vss} \
    {mos sky130_fd_pr__nfet_01v8 4 4 7 f1n cxf vss} {mos sky130_fd_pr__nfet_01v8 4 4 1 f1n cx vss} \
    {mos sky130_fd_pr__nfet_01v8 4 4 8 rcy cy vss}]]
# NMOS cascodes
lappend rows [list n3 {psub hi} 0.7 10.7 [list \
    {mos sky130_fd_pr__nfet_01v8 10 1 6 vbn vbnc rn1} {mos sky130_fd_pr__nfet_01v8 10 1 1 o1p vbnc f1p} \
    {mos sky130_fd_pr__nfet_01v8 10 1 1 o1n vbnc f1n} {mos sky130_fd_pr__nfet_01v8 10 1 1 cx vbnc rcx} \
    {mos sky130_fd_pr__nfet_01v8 10 1 1 cy vbnc rcy}]]
# input pair: ABABAB over BABABA, dummies at the row ends
lappend rows [list pa {} 0.7 13.2 [list $DM $A $B $A $B $A $B $DM]]
lappend rows [list pb {ntail lo} 0.7 13.2 [list $DM $B $A $B $A $B $A $DM]]
# stage 2 with its Rz (4 segments of 17 = 68, in the n-well) and Miller caps, PMOS cascodes,
# vbpc diode, CMFB pair interdigitated
set p2 [list {mos sky130_fd_pr__pfet_01v8_lvt 18 1 2 vop o1p vdd} {skip 0.8} {res 1.41 17 4 3.0 zp vop} \
    {cap 16 o1p zp} {cap 16 o1n zn} {res 1.41 17 4 3.0 zn von} \
    {mos sky130_fd_pr__pfet_01v8_lvt 18 1 2 von o1n vdd} {mos sky130_fd_pr__pfet_01v8 10 0.5 2 ibias vbpc rp} {mos sky130_fd_pr__pfet_01v8 10 0.5 12 vbn vbpc rp1} \
    {mos sky130_fd_pr__pfet_01v8 10 0.5 24 tail vbpc tt1} {mos sky130_fd_pr__pfet_01v8 10 0.5 2 o1p vbpc c3p} \
    {mos sky130_fd_pr__pfet_01v8 10 0.5 2 o1n vbpc c3n} {mos sky130_fd_pr__pfet_01v8 2 1 1 vbpc vbpc vdd}]
foreach k {1 2 3 4 5 6} {
    lappend p2 {mos sky130_fd_pr__pfet_01v8_lvt 10 0.5 2 cx vcms sc} {mos sky130_fd_pr__pfet_01v8_lvt 10 0.5 2 cy vcmr sc}
}
lappend rows [list p2 {ntail lo nvdd hi} 0.7 21.6 $p2]
# PMOS unit sources (w = 20, l = 2) on ibias
lappend rows [list p1 {nvdd lo nvdd hi} 0.7 20.7 [list \
    {mos sky130_fd_pr__pfet_01v8 20 2 2 c3p ibias vdd} {mos sky130_fd_pr__pfet_01v8 20 2 2 rp ibias vdd} \
    {mos sky130_fd_pr__pfet_01v8 20 2 12 rp1 ibias vdd} {mos sky130_fd_pr__pfet_01v8 20 2 24 tt1 ibias vdd} \
    {mos sky130_fd_pr__pfet_01v8 20 2 2 vbnc ibias vdd} {mos sky130_fd_pr__pfet_01v8 20 2 2 vbn0 ibias vdd} \
    {mos sky130_fd_pr__pfet_01v8 20 2 4 sc ibias vdd} {mos sky130_fd_pr__pfet_01v8 20 2 2 c3n ibias vdd}]]
lappend rows [list top {nvdd lo} 0 0 {}]

# ---- channels: tracks of the nets met there; the lower group serves the row below -----------
set stubs {}
# the nets that each item sends up (drain, gate, resistor and cap ends) and down (source)
proc nets_of {item dir} {
    set kind [lindex $item 0]
    switch $kind {
        mos - mosli { set n [lrange $item 5 7]; return [expr {$dir eq "up" ? [lrange $n 0 1] : [lrange $n 2 2]}] }
        mosdeg { return [expr {$dir eq "up" ? [lrange $item 5 6] : {vss}}] }
        res    { return [expr {$dir eq "up" ? [lrange $item 5 6] : {}}] }
        cap    { return [expr {$dir eq "up" ? [lrange $item 2 3] : {}}] }
        skip   { return {} }
    }
}
# the two halves of each differential net sit at the far ends of every track group and of the
# spines, so that no p wire runs beside its n partner; quiet nets next to f1p and f1n
proc side {a b} {
    set r {f1p 0 vop 2 o1p 3 vip 4 vin 5 o1n 6 von 7 f1n 9}
    set ra [expr {[dict exists $r $a] ? [dict get $r $a] : ([string compare $a m] < 0 ? 1 : 8)}]
    set rb [expr {[dict exists $r $b] ? [dict get $r $b] : ([string compare $b m] < 0 ? 1 : 8)}]
    return [expr {$ra != $rb ? $ra - $rb : [string compare $a $b]}]
}
set nrow [llength $rows]
set y 0.0
for {set i 0} {$i < $nrow} {incr i} {
    lassign [lindex $rows $i] name tap below above items
    set lo {}; set hi {}
    if {$i > 0} { foreach it [lindex $rows $i-1 4] { foreach n [nets_of $it up] { if {$n ni $lo} { lappend lo $n } } } }
    foreach it $items { foreach n [nets_of $it down] { if {$n ni $hi} { lappend hi $n } } }
    foreach {t pos} $tap {
        set tn [dict get {psub vss nvdd vdd ntail tail} $t]
        if {$tn ni $lo} { lappend lo $tn }
    }
    set chan($i) [list $y [lsort -command side $lo] [lsort -command side $hi] $tap]
    set y [expr {$y + 1.6 + 0.8 * [llength $lo] + 0.6 + 0.8 * [llength $hi] + 1.6}]
    if {$i > 0 && $y - [lindex $chan($i) 0] < 4.0} { set y [expr {[lindex $chan($i) 0] + 4.0}] }
    set base($i) [expr {$y + $below}]
    puts "row $i $name chan [lindex $chan($i) 0] lo [lindex $chan($i) 1] hi [lindex $chan($i) 2] base $base($i)"
    set y [expr {$base($i) + $above}]
}
# ---- place the rows ----------------------------------------------------------------------------
for {set row 0} {$row < $nrow} {incr row} {
    set x 0.0
    foreach it [lindex $rows $row 4] {
        set cmd [lindex $it 0]
        set x [$cmd $x $base($row) {*}[lrange $it 1 end]]
    }
    set xend($row) $x
}
# ---- tracks, stubs, taps -----------------------------------------------------------------------
set xtap -1.5
set xpair [expr {max($xend([lsearch -index 0 $rows pa]), $xend([lsearch -index 0 $rows pb]))}]
foreach i [lsort -integer [array names chan]] {
    lassign $chan($i) y0 lo hi tap
    set ytop [expr {$i < $nrow - 1 ? $base($i) - [lindex $rows $i 2] : $y0 + 4.0}]
    set k 0
    foreach n $lo { set y [expr {$y0 + 1.6 + 0.8 * $k}]; lappend tracks($n) [list $i lo $y]; set ty($i,lo,$n) $y; incr k }
    set k 0
    foreach n $hi { set y [expr {$y0 + 1.6 + 0.8 * [llength $lo] + 0.6 + 0.8 * $k}]; lappend tracks($n) [list $i hi $y]; set ty($i,hi,$n) $y; incr k }
    foreach {t pos} $tap {
        set yt [expr {$pos eq "lo" ? $y0 + 0.7 : $ytop - 0.7}]
        set x2 [expr {max($xend([expr {$i > 0 ? $i - 1 : 0}]), $xend([expr {min($i, $nrow - 1)}])) - 1.0}]
        set tapy($i,$pos) $yt
        lassign [dict get {psub {vss psd psc} nvdd {vdd nsd nsc} ntail {tail nsd nsc}} $t] tn diff cont
        if {$t eq "ntail"} { set x2 [expr {min($x2, $xpair - 1.0)}] }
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
# spines: every net with more than one track, and every port
set ports {vdd vss vip vin vop von vcm ibias}
set spines {}
foreach n [lsort -command side [array names tracks]] {
    if {[llength $tracks($n)] > 1 || $n in $ports} { lappend spines $n }
}
# the folding nodes' spines nearest the rows (shortest tracks), with vss between them
set spines [concat {f1p vss f1n} [lsearch -all -inline -not -regexp $spines {^(f1p|vss|f1n)$}]]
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
foreach n $spines {
    set ys {}
    foreach t $tracks($n) { lappend ys [lindex $t 2] }
    set y1 [expr "min([join $ys ,]) - 0.2"]
    set y2 [expr "max([join $ys ,]) + 0.2"]
    if {$y2 - $y1 < 2.0} { set y2 [expr {$y1 + 2.0}] }
    P m4 [expr {$sx($n) - 0.2}] $y1 [expr {$sx($n) + 0.2}] $y2
    if {$n in $ports} {
        box values [u [expr {$sx($n) - 0.2}]] [u $y1] [u [expr {$sx($n) + 0.2}]] [u [expr {$y1 + 1.0}]]
        label $n c metal4
        port make
    }
}
# ---- wells: vdd n-well over the PMOS rows and their channel, the pair's own n-well (tail) -----
set ip2 [lsearch -index 0 $rows p2]
set ip1 [lsearch -index 0 $rows p1]
set ipa [lsearch -index 0 $rows pa]
set ipb [lsearch -index 0 $rows pb]
P nwell [expr {$xtap - 1.0}] [expr {$tapy($ip2,hi) - 0.6}] [expr {max($xend($ip2), $xend($ip1)) - 0.5}] [expr {$tapy([expr {$ip1 + 1}],lo) + 0.6}]
P nwell [expr {$xtap - 1.0}] [expr {$base($ipa) - 1.0}] [expr {max($xend($ipa), $xend($ipb)) - 0.5}] [expr {$tapy($ip2,lo) + 0.6}]

select top cell
puts "ota_fc: bbox [box values] (internal units)"
drc on
gds write build/gds/ota_fc.gds
quit -noprompt
