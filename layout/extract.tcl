drc off
set cell $env(CELL)
set folder [file normalize build/extracted_merged]
set scratch $folder/$cell.ext
file mkdir $scratch

# READ AND EXTRACT, CAPACITANCE ONLY
gds read build/gds/$cell.gds
load $cell
select top cell
expand
flatten flat
load flat
cellname delete $cell
cellname rename flat $cell
select top cell
port makeall
cd $scratch
extract do local
extract no resistance
extract all

# FLAT SPICE, ONE DEVICE A FINGER AND MERGED
# Conservative merging joins devices of equal W, L and nets into one device of M copies, each as
# wide as a finger, so the models see the widths that they see unmerged. Aggressive merging
# would sum the widths.
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o $scratch/fingers.spice
ext2spice merge conservative
ext2spice -o $scratch/merged.spice

proc number {text} {
    set scale [dict create k 1e3 m 1e-3 u 1e-6]
    set last [string index $text end]
    if {[dict exists $scale $last]} { return [expr {[string range $text 0 end-1] * [dict get $scale $last]}] }
    return $text
}

# a MOSFET line as {key drain source values}, or nothing for other elements
proc fet {line} {
    set words [regexp -all -inline {\S+} $line]
    set at [lsearch -regexp $words {^sky130_fd_pr__[np]fet}]
    if {$at != 5} { return {} }
    lassign [lrange $words 1 4] drain gate source body
    set values [dict create]
    foreach word [lrange $words 6 end] {
        lassign [split $word =] name value
        dict set values [string tolower $name] [number $value]
    }
    set key [list [lindex $words 5] $gate $body [dict get $values w] [dict get $values l] [lsort [list $drain $source]]]
    return [list $key $drain $source $values]
}

proc lines {path} {
    set file [open $path r]
    set text [read $file]
    close $file
    return [split $text \n]
}

# DIFFUSION OF THE FINGERS, BY GROUP AND NET
set count [dict create]
set area [dict create]
foreach line [lines $scratch/fingers.spice] {
    set found [fet $line]
    if {$found eq {}} continue
    lassign $found key drain source values
    dict incr count $key
    set width [dict get $values w]
    foreach {net a p} [list $drain ad pd $source as ps] {
        set sidewall [expr {max([dict get $values $p] - $width, 0)}]
        dict update area [list $key $net] sums {
            if {![info exists sums]} { set sums {0 0} }
            set sums [list [expr {[lindex $sums 0] + [dict get $values $a]}] [expr {[lindex $sums 1] + $sidewall}]]
        }
    }
}

# MERGED DEVICES
# Magic puts one finger's diffusion, or the whole group's, on a merged device, and ngspice
# multiplies it by M: each copy gets the group's sum over M instead. BSIM4 takes the gate width
# off each perimeter and stops at zero, so what is shared is the sum of what it keeps, with the
# width added back once a copy. ngspice draws one mismatch sample for a device of M copies; the
# kit's models scale its sigma by 1/sqrt(l w mult), so mult = M gives the spread of M fingers.
set out [open $folder/$cell.spice.part w]
set capacitors {}
foreach line [lines $scratch/merged.spice] {
    if {[regexp {^C\d+ (\S+) (\S+) (\S+)} $line -> a b farads]} {
        lappend capacitors "[lsort [list $a $b]] $farads"
        continue
    }
    if {[string match .ends* $line]} {
        # Magic's order of capacitors varies from run to run
        set n 0
        foreach capacitor [lsort $capacitors] { puts $out "C[incr n] [join $capacitor]" }
    }
    set found [fet $line]
    if {$found eq {} || ![regexp { M=(\d+)} $line -> copies]} {
        puts $out $line
        continue
    }
    lassign $found key drain source
    if {[dict get $count $key] != $copies} { error "$cell: $copies copies merged where [dict get $count $key] fingers were found: $line" }
    set shares [expr {$drain eq $source ? 2.0 * $copies : double($copies)}]
    set width [dict get [lindex $found 3] w]
    lassign [dict get $area [list $key $drain]] ad pd
    lassign [dict get $area [list $key $source]] as ps
    set pd [expr {$pd > 0 ? $pd / $shares + $width : 0}]
    set ps [expr {$ps > 0 ? $ps / $shares + $width : 0}]
    set values [format "ad=%.6g pd=%.6g as=%.6g ps=%.6g" [expr {$ad / $shares}] $pd [expr {$as / $shares}] $ps]
    regsub { ad=\S+ pd=\S+ as=\S+ ps=\S+} $line " $values" line
    regsub { M=(\d+)} $line { M=\1 mult=\1} line
    puts $out $line
}
close $out
file rename -force $folder/$cell.spice.part $folder/$cell.spice
quit -noprompt
