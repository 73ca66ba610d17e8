load chop_in -force

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc v1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc v2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# DEVICES
# Every device has its own guard ring: NMOS below one wiring channel, PMOS above it, each
# terminal reaching its net's track by one straight stub, NMOS logic on metal1, PMOS on metal3.
# Logic devices: d on the left strip, s on the right, the gate's riser in the 1 um gap to the left.
set nlogic {
    ick_n        1 0.15 ck_n   clk    vss
    ickb_n       1 0.15 ckb_n  clkb   vss
    ien_n     0.42 0.15 en_n   en     vss
    fan_n     0.84 0.15 phan   pha    vss
    fa_n1     0.42  0.3 alive  pham   fax
    fa_n2     0.42  0.3 fax    phan   vss
    fbn_n     0.84 0.15 phbn   phb    vss
    fb_n1     0.42  0.3 blive  phbm   fbx
    fb_n2     0.42  0.3 fbx    phbn   vss
    a1_n1        2 0.15 a1     ck_n   a1x
    a1_n2        2 0.15 a1x    en     vss
    a1_n3        1 0.15 a1     blive  vss
    b1_n1        1 0.15 b1     ckb_n  vss
    b1_n2        1 0.15 b1     en_n   vss
    b1_n3        1 0.15 b1     alive  vss
    da1_n        1 0.15 a1n    a1     vss
    da2_n        2 0.15 a1nn   a1n    vss
    dan_n        6 0.15 pha    a1n    vss
    dap_n       12 0.15 pham   a1nn   vss
    db1_n        1 0.15 b1n    b1     vss
    db2_n        2 0.15 b1nn   b1n    vss
    dbn_n        6 0.15 phb    b1n    vss
    dbp_n       12 0.15 phbm   b1nn   vss
}
set plogic {
    ick_p        2 0.15 ck_n   clk    vdd
    ickb_p       2 0.15 ckb_n  clkb   vdd
    ien_p     0.84 0.15 en_n   en     vdd
    fan_p     0.42  0.3 phan   pha    vdd
    fa_p1     0.84 0.15 alive  pham   vdd
    fa_p2     0.84 0.15 alive  phan   vdd
    fbn_p     0.42  0.3 phbn   phb    vdd
    fb_p1     0.84 0.15 blive  phbm   vdd
    fb_p2     0.84 0.15 blive  phbn   vdd
    a1_p1        4 0.15 a1y    ck_n   vdd
    a1_p2        4 0.15 a1y    en     vdd
    a1_p3        4 0.15 a1     blive  a1y
    b1_p1        6 0.15 b1y1   en_n   vdd
    b1_p2        6 0.15 b1y2   ckb_n  b1y1
    b1_p3        6 0.15 b1     alive  b1y2
    da1_p        2 0.15 a1n    a1     vdd
    da2_p        4 0.15 a1nn   a1n    vdd
    dan_p       12 0.15 pha    a1n    vdd
    dap_p       24 0.15 pham   a1nn   vdd
    db1_p        2 0.15 b1n    b1     vdd
    db2_p        4 0.15 b1nn   b1n    vdd
    dbn_p       12 0.15 phb    b1n    vdd
    dbp_p       24 0.15 phbm   b1nn   vdd
}
# Channel tracks: metal2, 0.9 um pitch from y = 17.6, one a net. The four signal tracks lie
# between the quiet vss and vdd tracks, and they and the four gate lines span the whole block:
# every gate stub then crosses every signal track, and every signal stub every gate line, alike.
set nets {clk clkb en ck_n ckb_n en_n pha pham phb phbm phan phbn alive blive fax fbx
    a1 a1x a1y a1n a1nn b1 b1y1 b1y2 b1n b1nn vss inp inn outp outn vdd}
set k 0
foreach net $nets {
    dict set track $net [expr {17.6 + 0.9 * $k}]
    incr k
}
set top [expr {17.6 + 0.9 * ($k - 1) + 1.0 + 25.31}]

# stubs: net -> list of x, drawn once the tracks' ends are known
set stubs [dict create]
proc m1_stub {net x y} {
    global track stubs
    set t [dict get $track $net]
    rect m1 [expr {$x - 0.115}] [expr {min($y, $t)}] [expr {$x + 0.115}] [expr {max($y, $t)}]
    v1 $x $t
    dict lappend stubs $net $x
}
proc m3_stub {net x y} {
    global track stubs
    set t [dict get $track $net]
    v2 $x $y
    rect m3 [expr {$x - 0.2}] [expr {min($y, $t) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $t) + 0.2}]
    v2 $x $t
    dict lappend stubs $net $x
}

set x 0
set nring {}
set pring {}

# NMOS logic: gate contact at the bottom, strips run up into the channel on metal1
foreach {name w l d g s} $nlogic {
    box values ${x}um 0 ${x}um 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l $l nf 1 guard 1 topc 0 botc 1
    set gc [expr {$x + 0.715 + $l / 2.0}]
    rect m1 [expr {$x - 0.63}] 0.395 [expr {$gc + 0.145}] 0.625
    m1_stub $g [expr {$x - 0.5}] 0.395
    m1_stub $d [expr {$x + 0.57}] [expr {0.785 + $w}]
    m1_stub $s [expr {$x + 0.86 + $l}] [expr {0.785 + $w}]
    set right [expr {$x + 1.43 + $l}]
    lappend nring $x $right
    set x [expr {$right + 1.0}]
}
set nend [expr {$x - 1.0}]

# PMOS logic over the same x range: every stub on metal3, so none meets an NMOS stub. The
# gate contact at the top is jogged to a riser in the gap; the strips' vias are jogged outwards
# on metal2 to keep the two metal3 stubs apart.
set x 0
set pheight 0
foreach {name w l d g s} $plogic {
    set y0 [expr {$top - $w - 1.31}]
    box values ${x}um ${y0}um ${x}um ${y0}um
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $w l $l nf 1 guard 1 topc 1 botc 0
    set gc [expr {$x + 0.715 + $l / 2.0}]
    set yg [expr {$y0 + $w + 0.68}]
    rect m1 [expr {$x - 0.63}] $yg [expr {$gc + 0.145}] [expr {$yg + 0.23}]
    v1 [expr {$x - 0.5}] [expr {$yg + 0.115}]
    m3_stub $g [expr {$x - 0.5}] [expr {$yg + 0.115}]
    set yv [expr {$y0 + 0.685}]
    foreach net [list $d $s] xs [list [expr {$x + 0.57}] [expr {$x + 0.86 + $l}]] dir {-1 1} {
        rect m1 [expr {$xs - 0.13}] [expr {$yv - 0.16}] [expr {$xs + 0.13}] [expr {$yv + 0.16}]
        rect via1 [expr {$xs - 0.13}] [expr {$yv - 0.13}] [expr {$xs + 0.13}] [expr {$yv + 0.13}]
        set xj [expr {$xs + 0.35 * $dir}]
        rect m2 [expr {min($xs, $xj) - 0.13}] [expr {$yv - 0.16}] [expr {max($xs, $xj) + 0.13}] [expr {$yv + 0.16}]
        m3_stub $net $xj $yv
    }
    set right [expr {$x + 1.43 + $l}]
    lappend pring $x $right
    set pheight [expr {max($pheight, $w + 1.31)}]
    set x [expr {$right + 1.0}]
}
set wells [list [list 0 [expr {$x - 1.0}] $pheight]]
set logic_end [expr {max($nend, $x - 1.0)}]

# Transmission gates in four columns, each NMOS under its PMOS: B and A to outp, then A and B
# to outn, the right pair drawn as the mirror image of the left about the centre line xc.
# Sources and drains are strapped on metal2 inside each device and reach the channel on
# metal3, the NMOS's and PMOS's stubs of a column on the same x; gate contacts strapped on metal1.
# Columns: out, NMOS gate, PMOS gate, in
set gates {
    outp phb phbm inn
    outp pha pham inp
    outn pha pham inn
    outn phb phbm inp
}
set xc [expr {$logic_end + 1.5 + 16.58}]
set col 0
foreach {out gn gp in} $gates {
    set mirror [expr {$col >= 2}]
    if {$mirror} {
        set xn [expr {$xc + 0.5 + 8.54 * ($col - 2)}]
        set xp $xn
        set edge [expr {$xn + 6.9}]
        set riser [expr {$edge + 0.5}]
        set xin [expr {$edge - 2.0}]
        set xout [expr {$edge - 4.5}]
        set xgp [expr {$xp + 0.89}]
    } else {
        set r [expr {$xc - 0.5 - 8.54 * (1 - $col)}]
        set xn [expr {$r - 6.9}]
        set xp [expr {$r - 7.54}]
        set edge $xn
        set riser [expr {$edge - 0.5}]
        set xin [expr {$xn + 2.0}]
        set xout [expr {$xn + 4.5}]
        set xgp [expr {$xp + 6.65}]
    }

    box values ${xn}um 0 ${xn}um 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt n$col w 15 l 0.15 nf 12 guard 1
    # even fingers contacted at the bottom, odd ones at the top
    rect m1 [expr {min($riser - 0.13, $xn + 0.645)}] 0.395 [expr {max($riser + 0.13, $xn + 5.735)}] 0.625
    rect m1 [expr {min($riser - 0.13, $xn + 1.125)}] 15.945 [expr {max($riser + 0.13, $xn + 6.215)}] 16.175
    rect m1 [expr {$riser - 0.13}] 0.395 [expr {$riser + 0.13}] 16.175
    m1_stub $gn $riser 16.175
    foreach {net parity ys} [list $in 0 4.0 $in 0 12.0 $out 1 8.0] {
        rect m2 [expr {$xn + 0.4}] [expr {$ys - 0.2}] [expr {$xn + 6.5}] [expr {$ys + 0.2}]
        for {set k $parity} {$k <= 12} {incr k 2} { v1 [expr {$xn + 0.57 + 0.48 * $k}] $ys }
    }
    m3_stub $in $xin 12.0
    m3_stub $out $xout 8.0
    lappend nring $xn [expr {$xn + 6.9}]

    set y0 [expr {$top - 21.66}]
    box values ${xp}um ${y0}um ${xp}um ${y0}um
    magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt p$col w 20 l 0.35 nf 10 guard 1
    # every finger is contacted at both ends, and both rows are strapped
    rect m1 [expr {$xp + 0.735}] [expr {$y0 + 0.395}] [expr {$xp + 6.805}] [expr {$y0 + 0.625}]
    rect m1 [expr {$xp + 0.735}] [expr {$y0 + 21.035}] [expr {$xp + 6.805}] [expr {$y0 + 21.265}]
    m1_stub $gp $xgp [expr {$y0 + 0.625}]
    foreach {net parity ys} [list $in 0 5.0 $in 0 15.0 $out 1 10.0] {
        set ys [expr {$y0 + $ys}]
        rect m2 [expr {$xp + 0.4}] [expr {$ys - 0.2}] [expr {$xp + 7.1}] [expr {$ys + 0.2}]
        for {set k $parity} {$k <= 10} {incr k 2} { v1 [expr {$xp + 0.57 + 0.64 * $k}] $ys }
    }
    m3_stub $in $xin [expr {$y0 + 5.0}]
    m3_stub $out $xout [expr {$y0 + 10.0}]
    lappend pring $xp [expr {$xp + 7.54}]
    lappend wells [list $xp [expr {$xp + 7.54}] 21.66]
    incr col
}
set right_end [expr {$xc + 16.58}]

# WELLS: one nwell over each run of PMOS, so that no gap between their wells is left
set merged {}
foreach w [lsort -real -index 0 $wells] {
    lassign $w x1 x2 h
    if {[llength $merged] && $x1 - [lindex $merged end 1] < 2.0} {
        lassign [lindex $merged end] m1 m2 mh
        lset merged end [list $m1 $x2 [expr {max($h, $mh)}]]
    } else {
        lappend merged $w
    }
}
foreach w $merged {
    lassign $w x1 x2 h
    rect nwell [expr {$x1 - 0.265}] [expr {$top - $h - 0.265}] [expr {$x2 + 0.265}] [expr {$top + 0.265}]
}

# TRACKS
set ports {clk clkb en inp inn outp outn}
dict for {net xs} $stubs {
    if {$net eq "vss" || $net eq "vdd"} { lappend xs -4.0 }
    if {[lsearch $ports $net] >= 0} { lappend xs -5.0 }
    if {[lsearch {inp inn outp outn pha pham phb phbm} $net] >= 0} { lappend xs -5.0 $right_end }
    set xs [lsort -real $xs]
    set t [dict get $track $net]
    rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$t - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$t + 0.2}]
}

# SUPPLY RAILS on the rings: vss along the NMOS rings' bottom, vdd along the PMOS rings' top
rect m1 -4.2 -0.17 $right_end 0.17
foreach {x1 x2} $nring {
    for {set xc [expr {$x1 + 0.3}]} {$xc < $x2 - 0.2} {set xc [expr {$xc + 0.5}]} {
        rect mcon [expr {$xc - 0.085}] -0.085 [expr {$xc + 0.085}] 0.085
    }
}
rect m1 -4.2 [expr {$top - 0.17}] $right_end [expr {$top + 0.17}]
foreach {x1 x2} $pring {
    for {set xc [expr {$x1 + 0.3}]} {$xc < $x2 - 0.2} {set xc [expr {$xc + 0.5}]} {
        rect mcon [expr {$xc - 0.085}] [expr {$top - 0.085}] [expr {$xc + 0.085}] [expr {$top + 0.085}]
    }
}
rect m1 -4.13 0 -3.87 [dict get $track vss]
v1 -4.0 [dict get $track vss]
rect m1 -4.13 [dict get $track vdd] -3.87 $top
v1 -4.0 [dict get $track vdd]

# PORTS
pin vdd m1 -3.0 $top
pin vss m1 -3.0 0
foreach net $ports {
    pin $net m2 -4.8 [dict get $track $net]
}

select top cell
gds write build/gds/chop_in.gds
quit -noprompt
