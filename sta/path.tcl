# Arrival at z through one sky130_fd_sc_hd__ebufn_2, read by tundra_arcs.checks.paths

foreach name {TUNDRA_LIBERTY TUNDRA_VERILOG TUNDRA_SLEW TUNDRA_LOAD} {
    if {![info exists ::env($name)]} {
        error "$name is not set"
    }
}

read_liberty $::env(TUNDRA_LIBERTY)
read_verilog $::env(TUNDRA_VERILOG)
link_design top

set_load $::env(TUNDRA_LOAD) [get_ports z]

# name, start port, its edge, edge at z, side port, side level
set paths {
    {a_z_rise    a    rise rise te_b 0}
    {a_z_fall    a    fall fall te_b 0}
    {te_b_z_rise te_b fall rise a    1}
    {te_b_z_fall te_b fall fall a    0}
}

foreach path $paths {
    lassign $path name start start_edge end_edge side level

    # The held side input gets zero transition, because OpenSTA still merges the
    # transition of every arc out of it into Z's slew under case analysis.
    set_input_transition $::env(TUNDRA_SLEW) [get_ports $start]
    set_input_transition 0 [get_ports $side]
    set_case_analysis $level [get_ports $side]
    set ends [find_timing_paths -unconstrained -path_delay max \
                  -${start_edge}_from [get_ports $start] -${end_edge}_to [get_ports z]]
    if {[llength $ends] != 1} {
        error "$name: expected one path, found [llength $ends]"
    }

    # With no input delay the start is at 0, so the arrival at z is the arc delay
    # itself. Check it anyway because a default input delay would shift every path.
    set points [get_property [lindex $ends 0] points]
    set first [get_property [lindex $points 0] arrival]
    if {$first != 0} {
        error "$name: arrival at $start is $first, expected 0"
    }
    puts "path $name [get_property [lindex $points end] arrival] [get_property [get_pins driver/Z] slew_max_$end_edge]"

    unset_case_analysis [get_ports $side]
}
puts "end"
