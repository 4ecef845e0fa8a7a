# ==============================================================================
# post_cts.tcl    forwarded clock and timing repair over the built tree
# ==============================================================================
# ------------------------------------------------------------------------------
# Forwarded clock
# ------------------------------------------------------------------------------
# The wck port moves from the divider's net to the leaf net of the word clock
# tree nearest to it, and its output buffer is removed. The host's clock then
# switches with the registers of that leaf, where from the divider it led them
# by the whole tree and every host input needed a long hold delay.
set block     [ord::get_db_block]
set port      [$block findBTerm wck]
set port_net  [$port getNet]
set port_pins [$port getBPins]
if {![llength $port_pins]} { error "post_cts: the wck port is not placed" }
set port_box  [lindex [[lindex $port_pins 0] getBoxes] 0]
set port_x    [expr {([$port_box xMin] + [$port_box xMax]) / 2}]
set port_y    [expr {([$port_box yMin] + [$port_box yMax]) / 2}]

set leaves  {}
set pending [get_nets -of_objects [get_pins wck_root/Y]]
while {[llength $pending]} {
    set net     [lindex $pending 0]
    set pending [lrange $pending 1 end]
    set registers 0
    foreach pin [get_pins -of_objects $net] {
        if {[get_property $pin direction] ne "input"} continue
        if {[get_property $pin is_register_clock]} {
            incr registers
            continue
        }
        # the tree builder's dummy loads leave their outputs open
        foreach out [get_pins -of_objects [get_cells -of_objects $pin] -filter "direction == output"] {
            set out_net [get_nets -quiet -of_objects $out]
            if {$out_net ne "" && $out_net ne "NULL"} { lappend pending $out_net }
        }
    }
    if {$registers} { lappend leaves [$block findNet [get_full_name $net]] }
}
if {![llength $leaves]} { error "post_cts: no leaf net under wck_root" }

set nearest {}
foreach leaf $leaves {
    lassign [[[$leaf getFirstOutput] getInst] getLocation] x y
    lappend nearest [list [expr {abs($x - $port_x) + abs($y - $port_y)}] [$leaf getName] $leaf]
}
set leaf [lindex [lsort -integer -index 0 [lsort -index 1 $nearest]] 0 2]

# The port's own net holds the output buffer that the flow put before it.
set port_buffer [[$port_net getFirstOutput] getInst]
set buffer_cell [lindex [get_lib_cells -quiet */[[$port_buffer getMaster] getName]] 0]
if {$buffer_cell eq "" || ![get_property $buffer_cell is_buffer]} {
    error "post_cts: the wck port is driven by [[$port_buffer getMaster] getName], not a buffer"
}
if {[llength [$port_net getITerms]] != 1} { error "post_cts: the wck port's net has other loads" }

$port disconnect
odb::dbInst_destroy $port_buffer
odb::dbNet_destroy $port_net
$port connect $leaf
puts "post_cts: wck port on [$leaf getName], the nearest of [llength $leaves] leaf nets"

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------
# The host ports count from the moved port, so the SDC is read again before
# repair.
set ::clock_tree_built 1
read_sdc $::env(LRX_SDC)
estimate_parasitics -placement

# Setup repair is bounded because paths that no sizing can close would
# otherwise hold the run for many minutes. It takes every violating endpoint,
# where the flow's earlier repairs take the worst 5 %. Hold is repaired on
# its own, so that a remaining setup miss does not stop it.
set ::env(TNS_END_PERCENT) 100
repair_timing_helper -setup -max_iterations 100
repair_timing_helper -hold -allow_setup_violations

detailed_placement
check_placement -verbose
