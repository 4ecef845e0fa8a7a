# ==============================================================================
# constraint.sdc    clocks and port budgets of the training logic
# ==============================================================================
# Times in ps, loads in fF.
source /opt/signoff/sdc.tcl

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
# clock tree builder. Before that buffer exists only ck4 is defined.
set wck_root [get_pins -quiet wck_root/Y]
if {[llength $wck_root]} {
    create_generated_clock -name wck -source [get_ports ck4] -divide_by 2 $wck_root
}

set_clock_uncertainty -setup 15 [all_clocks]
set_clock_uncertainty -hold  5  [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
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
# against the wck edge that precedes the load.
if {[llength $wck_root]} {
    set word_registers {}
    foreach cell [all_registers -cells] {
        if {[regexp {^u_des\.e?word\[} [get_full_name $cell]]} { lappend word_registers $cell }
    }
    if {[llength $word_registers] != 32} {
        error "constraint.sdc: found [llength $word_registers] word registers, not 32"
    }
    set_multicycle_path -hold 1 -from $word_registers -to [get_clocks wck]
}

# ------------------------------------------------------------------------------
# Word clock ports
# ------------------------------------------------------------------------------
if {[llength $wck_root]} {
    set host_inputs  [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
    set host_outputs [get_ports {reg_rdata[*] pd cal ctle[*] h1[*] h2[*] dlev[*]
                                 trim_de[*] trim_do[*] trim_ee[*] trim_eo[*]
                                 word[*] data_valid prbs_lock cal_fail}]
    set port_budget  [expr {$port_share * $wck_period}]
    set outside      [at_mean_arrival wck]

    set_input_delay  {*}$outside -max $port_budget $host_inputs
    set_input_delay  {*}$outside -min 0            $host_inputs
    set_output_delay {*}$outside -max $port_budget $host_outputs
    set_output_delay {*}$outside -min 0            $host_outputs
}

# ------------------------------------------------------------------------------
# Asynchronous pins
# ------------------------------------------------------------------------------
# rst and sleep only reach reset pins and the first stage of a synchroniser,
# so they keep a bound of one ck4 period and no hold check.
set async_pins [get_ports {rst sleep}]
set_max_delay -ignore_clock_latency 640 -from $async_pins
set_false_path -hold -from $async_pins
