# ==============================================================================
# wck_root.tcl    root buffer of the word clock
# ==============================================================================
# The divider's output feeds the word clock registers, the 8:16 stage's
# enables and the wck pin. Only the register clock pins move behind wck_root,
# which the SDC's generated clock starts from. The wck pin follows once the
# tree is built (post_cts.tcl). The buffer is not held, because
# a held pin stops repair_design from buffering the divider's net, and
# remove_buffers leaves a generated clock's source alone.
set divider_net [get_nets -quiet wck]
if {![llength $divider_net]} {
    error "wck_root: no net wck"
}
set buffer_cell [lindex [get_lib_cells */BUFx4_ASAP7_75t_*] 0]
if {$buffer_cell eq ""} {
    error "wck_root: no BUFx4 cell in the loaded libraries"
}

set clock_pins {}
foreach pin [get_pins -of_objects $divider_net] {
    if {[get_property $pin direction] eq "input" && [get_property $pin is_register_clock]} {
        lappend clock_pins $pin
    }
}
if {![llength $clock_pins]} {
    error "wck_root: no register clock pin on [get_full_name $divider_net]"
}

# insert_buffer numbers its names, so the SDC's name is given afterwards
set root [insert_buffer -buffer_cell [get_name $buffer_cell] -net $divider_net \
    -load_pins $clock_pins -buffer_name wck_root -net_name wck_tree]
set root [[ord::get_db_block] findInst [get_full_name $root]]
$root rename wck_root

# The clock tree builder skips a net whose driver is a timing buffer of its own
# list, and repair_design can resize the root into that list.
$root setSourceType NETLIST
puts "wck_root: [llength $clock_pins] register clock pins behind wck_root"

read_sdc $::env(LRX_SDC)
