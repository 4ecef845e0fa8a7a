# ==============================================================================
# constraint.sdc    clocks and port budgets of the training logic
# ==============================================================================
# Times in ps, loads in fF.

current_design lrx_top

set wck_period  1280
set port_share  0.4
set derate_pct  5

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
create_clock -name ck4 -period 640 [get_ports ck4]

# The word clock is created on the root buffer that wck_root.tcl puts after the
# divider, because a generated clock on the divider's own output stops the
# clock tree builder. The netlist is read once before that buffer exists, and
# then only ck4 is defined. Over a built tree a missing root is an error.
set tree_built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]
set wck_root   [get_pins -quiet wck_root/Y]
if {[llength $wck_root]} {
    create_generated_clock -name wck -source [get_ports ck4] -divide_by 2 $wck_root
} elseif {$tree_built} {
    error "constraint.sdc: no wck_root/Y in the built design"
}

# The host clocks its registers with the wck that leaves the block, so its
# ports are timed against a generated clock on the wck port. Over the built
# tree the port hangs on a leaf net of the wck tree (post_cts.tcl), and the
# clock is created only then, so the clock tree builder sees ck4 and wck alone.
# In a session with both corners loaded, as in the flow's repair, OpenSTA
# gives a generated clock the latency of one corner at both. There the ports
# count from a register on the port's own leaf net instead.
if {$tree_built} {
    set port_net       [get_nets [[[[ord::get_db_block] findBTerm wck] getNet] getName]]
    set port_registers [get_pins -of_objects $port_net -filter "is_register_clock"]
    if {![llength $port_registers]} { error "constraint.sdc: the wck port is not on a leaf net of the wck tree" }
    if {[sta::multi_scene]} {
        set named      [lmap pin $port_registers { list [get_full_name $pin] $pin }]
        set host_clock [list wck -reference_pin [lindex [lsort -index 0 $named] 0 1]]
    } else {
        create_generated_clock -name wck_pin -source $wck_root -master_clock wck -divide_by 1 [get_ports wck]
        set host_clock wck_pin
    }
} else {
    set host_clock wck
}

set_clock_uncertainty -setup 15 [all_clocks]
set_clock_uncertainty -hold  5  [all_clocks]

if {$tree_built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Drive and load
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell [get_name [lindex [get_lib_cells */BUFx2_ASAP7_75t_*] 0]] -pin Y [all_inputs]
set_load 2 [all_outputs]

set_timing_derate -early [expr {1 - $derate_pct / 100.0}]
set_timing_derate -late  [expr {1 + $derate_pct / 100.0}]

# ------------------------------------------------------------------------------
# Demultiplexer bits
# ------------------------------------------------------------------------------
# The demultiplexer launches q and e on the falling edge of ck4 at its own
# clock pin, which ck4 reaches with the logic's port, so these budgets count
# from the port and the logic's tree latency is taken from the 320 ps.
set demux_bits [get_ports {q[*] e[*]}]
set_input_delay -clock ck4 -clock_fall -max 80 $demux_bits
set_input_delay -clock ck4 -clock_fall -min 10 $demux_bits

# ------------------------------------------------------------------------------
# Deserialiser to word clock
# ------------------------------------------------------------------------------
# The word registers load only on the ck4 edge that takes wck low, so a new
# word never meets a rising wck edge. Hold is checked one ck4 period later,
# against the wck edge that precedes the load. The word port is read by the
# host on the forwarded wck and takes the same exception.
if {[llength $wck_root]} {
    set word_registers {}
    foreach cell [all_registers -cells] {
        if {[regexp {^u_des\.e?word\[} [get_full_name $cell]]} { lappend word_registers $cell }
    }
    if {[llength $word_registers] != 32} {
        error "constraint.sdc: found [llength $word_registers] word registers, not 32"
    }
    set word_clocks [get_clocks wck]
    if {$host_clock eq "wck_pin"} { lappend word_clocks [get_clocks wck_pin] }
    set_multicycle_path -hold 1 -from $word_registers -to $word_clocks
}

# ------------------------------------------------------------------------------
# Host ports
# ------------------------------------------------------------------------------
# Before the tree the clocks are ideal and wck stands in for the port.
if {[llength $wck_root]} {
    set host_inputs  [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
    set host_outputs [get_ports {reg_rdata[*] pd cal ctle[*] h1[*] h2[*] dlev[*]
                                 trim_de[*] trim_do[*] trim_ee[*] trim_eo[*]
                                 word[*] data_valid prbs_lock cal_fail}]
    set port_budget  [expr {$port_share * $wck_period}]

    set_input_delay  -clock {*}$host_clock -max $port_budget $host_inputs
    set_input_delay  -clock {*}$host_clock -min 0            $host_inputs
    set_output_delay -clock {*}$host_clock -max $port_budget $host_outputs
    set_output_delay -clock {*}$host_clock -min 0            $host_outputs
}

# ------------------------------------------------------------------------------
# Asynchronous pins
# ------------------------------------------------------------------------------
# rst and sleep only reach reset pins and the first stage of a synchroniser,
# so they keep a bound of one ck4 period and no hold check. The input delay
# only gives them a clocked arrival, without which the timer counts the
# synchroniser's input as unconstrained. The bound replaces its clock check.
set async_pins [get_ports {rst sleep}]
set_input_delay -clock ck4 0 $async_pins
set_max_delay -ignore_clock_latency 640 -from $async_pins
set_false_path -hold -from $async_pins

# ------------------------------------------------------------------------------
# Forwarded clock
# ------------------------------------------------------------------------------
# The wck port is the host's clock and has no capture of its own. Its delay
# from the ck4 pin, which sets the reference of every host port, is held
# within one ck4 period.
set_max_delay 640 -to [get_ports wck]
