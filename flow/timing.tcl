# ==============================================================================
# timing.tcl    routed slack and antennas of the logic at one corner
# ==============================================================================
# Run by benches/flow.sh once for each corner, with only that corner's
# Liberty loaded, so a divided clock's latency comes from one corner alone.
foreach name {LRX_LIBS LRX_RESULTS LRX_SDC LRX_OUT} {
    if {![info exists ::env($name)]} { error "timing.tcl: $name is not set" }
}

# ------------------------------------------------------------------------------
# Routed design and parasitics
# ------------------------------------------------------------------------------
foreach lib $::env(LRX_LIBS) { read_liberty $lib }
read_db $::env(LRX_RESULTS)/6_final.odb
read_spef $::env(LRX_RESULTS)/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(LRX_SDC)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# OpenSTA gives slack in seconds, whatever the SDC's unit.
proc slack_ns {side} {
    set slack [sta::worst_slack_cmd $side]
    if {abs($slack) > 1e-6} { error "timing.tcl: no $side path was timed" }
    return [format %.4f [expr {$slack * 1e9}]]
}

# logic cells, without taps, fillers and decaps
set logic_cells 0
foreach inst [[ord::get_db_block] getInsts] {
    if {![regexp {^(TAPCELL|FILLER|DECAP)} [[$inst getMaster] getName]]} { incr logic_cells }
}

set out [open $::env(LRX_OUT) w]
puts $out "setup_slack_ns = [slack_ns max]"
puts $out "hold_slack_ns = [slack_ns min]"
puts $out "cells = $logic_cells"
puts $out "antenna_violations = [check_antennas]"
close $out

write_sdc -no_timestamp [file rootname $::env(LRX_OUT)].sdc
report_checks -path_delay max -group_path_count 5 -digits 2
report_checks -path_delay min -group_path_count 5 -digits 2
report_check_types -max_slew -max_capacitance -violators
