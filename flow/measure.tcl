if {[catch {
    read_db $::env(AFE_ODB)
    read_liberty $::env(AFE_LIB)
    read_sdc $::env(AFE_SDC)
    set_propagated_clock [all_clocks]
    read_spef $::env(AFE_SPEF)
    # every driver that has a net is annotated (the tree's dummy load drives none)
    sta::with_output_to_variable ann { report_parasitic_annotation -report_unannotated }
    foreach line [split $ann \n] {
        if {[regexp {^\s+(\S+)$} $line -> pin] && [[get_pins $pin] net] ne "NULL"} {
            error "no parasitics on the net of $pin"
        }
    }
    foreach {early_late factor} {-early 0.95 -late 1.05} {
        set_timing_derate $early_late $factor -cell_delay
        set_timing_derate $early_late $factor -net_delay
    }
    sta::with_output_to_variable out {
        check_setup -verbose
    }
    if {[string trim $out] ne ""} { error "check_setup: $out" }
    set side [expr {$::env(AFE_CHECK) eq "setup" ? "max" : "min"}]
    report_checks -path_delay $side -format full_clock_expanded -fields {slew cap fanout} -digits 4
    puts "AFE $::env(AFE_CHECK)_slack_ns [sta::worst_slack -$side]"
    if {$::env(AFE_ANTENNA)} {
        puts "AFE antenna_violations [check_antennas -verbose]"
    }
} msg]} {
    puts stderr "measure.tcl: $msg"
    exit 1
}
