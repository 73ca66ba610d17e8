load rfb -force

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# ROW OF UNITS
# 68 units of res_high_po 1.41 x 44.90 um at a 1.89 um pitch, one guard ring round the row.
# The generator puts unit j's centre at x = 1.27 + 1.89 j, its heads' li at
# y = 0.565..2.725 and 47.465..49.625, and the ring's li on x = 0 and 129.17, y = 0 and 50.19.
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 units w 1.41 l 44.9 nx 68 \
    guard 1 full_metal 1 vias 0

proc unit_x {j} { return [expr {1.27 + 1.89 * $j}] }

# Slots 1..66 alternate p and n (side index s = 0..32 each); 0 and 67 are dummies.
# Rin's four units sit at s = 4 12 20 28 and Rf's four parallel units at s = 0 1 31 32,
# so Rin, Rf's series part and Rf's parallel part all have their centroid at s = 16.
# Rf's 25 series units snake through the rest from the lowest s, ends alternating. The n side
# is drawn upside down, so that vgp and vgn, with in and out, run on opposite sides of the row.
set rin {4 12 20 28}
set rpar {0 1 31 32}
set nets [dict create]
foreach side {p n} offset {1 2} {
    set series {}
    for {set s 0} {$s < 33} {incr s} {
        if {[lsearch $rin $s] < 0 && [lsearch $rpar $s] < 0} { lappend series $s }
    }
    set ends [dict create]
    dict set ends 4  [list in$side ri${side}1]
    dict set ends 12 [list vg$side ri${side}1]
    dict set ends 20 [list in$side ri${side}2]
    dict set ends 28 [list vg$side ri${side}2]
    foreach s $rpar { dict set ends $s [list out$side rf${side}25] }
    set k 0
    foreach s $series {
        set lower [expr {$k == 0 ? "vg$side" : "rf$side$k"}]
        incr k
        set upper "rf$side$k"
        # node k sits at the top for odd k
        if {$k % 2} {
            dict set ends $s [list $lower $upper]
        } else {
            dict set ends $s [list $upper $lower]
        }
    }
    set flip [expr {$side eq "n"}]
    dict for {s pair} $ends {
        set x [unit_x [expr {2 * $s + $offset}]]
        dict lappend nets [lindex $pair $flip] [list $x bottom]
        dict lappend nets [lindex $pair [expr {1 - $flip}]] [list $x top]
    }
}

# HEAD CONTACTS
for {set j 1} {$j <= 66} {incr j} {
    set x [unit_x $j]
    foreach {y1 y2} {0.8 2.49 47.7 49.39} {
        rect mcon [expr {$x - 0.45}] $y1 [expr {$x + 0.45}] $y2
        rect m1 [expr {$x - 0.55}] [expr {$y1 - 0.1}] [expr {$x + 0.55}] [expr {$y2 + 0.1}]
    }
}

# DUMMIES: both heads on the ring (b)
foreach {x1 x2} {0 0.8 128.4 129.17} {
    rect li $x1 0.9 $x2 2.39
    rect li $x1 47.8 $x2 49.29
}

# JOINTS
# Rf's series joints link neighbouring units of a side on metal2 lanes over the heads, p's
# lane nearer the body, so that the joints carry no stubs: their capacitance is Rf's phase lag.
proc lane_y {net end} {
    set inner [regexp {^rfp} $net]
    if {$end eq "bottom"} { return [expr {$inner ? 1.2 : 2.1}] }
    return [expr {$inner ? 48.0 : 48.9}]
}

# TRACKS
# metal2, 1 um pitch, 6 below and 6 above the row; each head reaches its track by a metal1 stub.
# From the row outwards: the other side's last Rf joint and Rin mid-points, a grounded shield,
# then this side's vg, in and out. Without the shield the other side's nodes coupled into vg
# (positive feedback for the differential loop, 9 degrees of its margin at ff_cold).
proc track_y {net} {
    if {[regexp {^ri([pn])[12]$} $net -> side]} {
        set k 1
    } elseif {[regexp {^rf([pn])25$} $net -> side]} {
        set k 0
    } else {
        regexp {^(vg|in|out)([pn])$} $net -> kind side
        set k [dict get {vg 3 in 4 out 5} $kind]
    }
    # p's own nets are below the row; n's own nets above
    set below [expr {($side eq "p") == ($k >= 3)}]
    return [expr {$below ? -1.4 - $k : 51.6 + $k}]
}

# Port nets run from x = -3 (labels) and Cf's nets on to the capacitors at the right.
set reach {inp {-3 -} inn {-3 -} vgp {-3 130.3} vgn {-3 130.3} outp {-3 137.8} outn {-3 137.8}}
dict for {net terms} $nets {
    if {[regexp {^rf[pn]([0-9]+)$} $net -> k] && $k < 25} {
        set xs {}
        foreach t $terms {
            lassign $t x end
            set y [lane_y $net $end]
            via1 $x $y
            lappend xs $x
        }
        set xs [lsort -real $xs]
        rect m2 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.2}]
        continue
    }
    set y [track_y $net]
    set xs {}
    foreach t $terms {
        lassign $t x end
        lappend xs $x
        if {$end eq "bottom"} {
            rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] 0.8
        } else {
            rect m1 [expr {$x - 0.2}] 49.39 [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
        via1 $x $y
    }
    set xs [lsort -real $xs]
    set x1 [expr {[lindex $xs 0] - 0.3}]
    set x2 [expr {[lindex $xs end] + 0.3}]
    if {[dict exists $reach $net]} {
        lassign [dict get $reach $net] left right
        set x1 $left
        if {$right ne "-"} { set x2 [expr {$right + 0.3}] }
    }
    rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# FEEDBACK CAPACITORS
# Cf = 4.5 x 4.5 um MIM a side beside the row's right end, p's at the bottom and n's at the top:
# top plate (metal4) on vg, bottom plate on out.
set cx 132.5
foreach side {p n} cy {0.5 44.8} {
    box values ${cx}um ${cy}um ${cx}um ${cy}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cf$side w 4.5 l 4.5
}
foreach side {p n} cy {0.5 44.8} ybr {0.9 4.0} {
    # the generator draws the plate's metal3 from the box's corner: (cx, cy) to (cx + 6.36, cy + 4.9)
    set xt [expr {$cx - 2.2}]
    set yt [expr {$cy + 2.45}]
    rect m4 [expr {$xt - 0.5}] [expr {$cy + 1.7}] [expr {$cx + 1.5}] [expr {$cy + 3.2}]
    rect m3 [expr {$xt - 0.5}] [expr {$cy + 1.7}] [expr {$xt + 0.5}] [expr {$cy + 3.2}]
    rect via3 [expr {$xt - 0.2}] [expr {$yt - 0.2}] [expr {$xt + 0.2}] [expr {$yt + 0.2}]
    via2 $xt $yt
    via1 $xt $yt
    set yv [track_y vg$side]
    rect m1 [expr {$xt - 0.2}] [expr {min($yv, $yt) - 0.3}] [expr {$xt + 0.2}] [expr {max($yv, $yt) + 0.3}]
    via1 $xt $yv

    set xb [expr {$cx + 5.3}]
    set yb [expr {$cy + $ybr}]
    via2 $xb $yb
    via1 $xb $yb
    set yo [track_y out$side]
    rect m1 [expr {$xb - 0.2}] [expr {min($yo, $yb) - 0.3}] [expr {$xb + 0.2}] [expr {max($yo, $yb) + 0.3}]
    via1 $xb $yo
}

# SHIELDS on b, tied to the ring by a metal1 strap at its left side
rect li -0.8 24.5 0.085 25.7
rect mcon -0.65 24.7 -0.1 25.5
rect m1 -0.75 24.0 0 25.6
rect m1 -0.75 -3.6 -0.35 53.8
foreach y {-3.4 53.6} {
    via1 -0.55 $y
    rect m2 -0.75 [expr {$y - 0.2}] 131.2 [expr {$y + 0.2}]
}

# PORTS
pin b m1 -0.4 24.2
foreach net {inp inn vgp vgn outp outn} {
    pin $net m2 -2.5 [track_y $net]
}

select top cell
gds write build/gds/rfb.gds
quit -noprompt
