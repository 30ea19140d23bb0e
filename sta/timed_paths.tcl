# One timed path through a chain of cells, both input edges, read by tundra_arcs.checks.timed_paths

foreach name {TUNDRA_LIBERTY TUNDRA_VERILOG TUNDRA_SLEW TUNDRA_LOAD TUNDRA_SIDES TUNDRA_STAGES TUNDRA_EDGES} {
    if {![info exists ::env($name)]} {
        error "$name is not set"
    }
}

read_liberty $::env(TUNDRA_LIBERTY)
read_verilog $::env(TUNDRA_VERILOG)
link_design top

# A held side input gets zero transition, because OpenSTA still merges the
# transition of every arc out of it into the output slew under case analysis.
set_input_transition $::env(TUNDRA_SLEW) [get_ports in]
set_load $::env(TUNDRA_LOAD) [get_ports out]
foreach {port level} $::env(TUNDRA_SIDES) {
    set_input_transition 0 [get_ports $port]
    set_case_analysis $level [get_ports $port]
}

proc edge_name {symbol} {
    switch -- $symbol {
        "^" { return rise }
        "v" { return fall }
    }
    error "unknown transition $symbol"
}

foreach {start_edge end_edge} $::env(TUNDRA_EDGES) {
    set other [expr {$end_edge eq "rise" ? "fall" : "rise"}]
    set wrong [find_timing_paths -unconstrained -path_delay max \
                   -${start_edge}_from [get_ports in] -${other}_to [get_ports out]]
    if {[llength $wrong] != 0} {
        error "$start_edge: a path also reaches out $other"
    }
    set ends [find_timing_paths -unconstrained -path_delay max \
                  -${start_edge}_from [get_ports in] -${end_edge}_to [get_ports out]]
    if {[llength $ends] != 1} {
        error "$start_edge: expected one path to out $end_edge, found [llength $ends]"
    }

    # arrival at every pin of the path
    set arrivals [dict create]
    foreach point [get_property [lindex $ends 0] points] {
        dict set arrivals [get_full_name [get_property $point pin]] [get_property $point arrival]
    }
    if {[dict get $arrivals in] != 0} {
        error "$start_edge: arrival at in is [dict get $arrivals in], expected 0"
    }

    # The arc of each stage is the one enabled arc that starts on the incoming
    # edge and whose delay is the step in arrival across the stage.
    set edge $start_edge
    set index 0
    foreach {instance from to} $::env(TUNDRA_STAGES) {
        incr index
        set step [expr {[dict get $arrivals $instance/$to] - [dict get $arrivals $instance/$from]}]
        set found {}
        foreach timing_edge [get_timing_edges -from [get_pins $instance/$from] -to [get_pins $instance/$to]] {
            if {[$timing_edge is_disabled_constant] || [$timing_edge is_disabled_cond_default]
                || [$timing_edge is_disabled_loop] || [$timing_edge is_disabled_constraint]} {
                continue
            }
            foreach arc [$timing_edge timing_arcs] {
                if {[edge_name [$arc from_edge]] ne $edge} {
                    continue
                }
                set delay [expr {[lindex [$timing_edge arc_delays $arc] end] * 1e9}]
                if {abs($delay - $step) <= 2e-6} {
                    lappend found [list $timing_edge $arc $delay]
                }
            }
        }
        if {[llength $found] != 1} {
            error "$start_edge: stage $index ($instance) matches [llength $found] arcs"
        }
        lassign [lindex $found 0] timing_edge arc delay
        set next [edge_name [$arc to_edge]]
        set when [$timing_edge cond]
        if {$when eq ""} {
            set when "-"
        }
        set slew [get_property [get_pins $instance/$to] slew_max_$next]
        puts [format "stage %s %d %s %s %s %s %s %s %s %s %.9f %s" $start_edge $index $instance \
                  [get_property [get_property $timing_edge from_pin] lib_pin_name] \
                  [get_property [get_property $timing_edge to_pin] lib_pin_name] \
                  $edge $next [$timing_edge sense] [string map {" " _} [$arc role]] $when $delay $slew]
        set edge $next
    }
    if {$edge ne $end_edge} {
        error "$start_edge: the stages end on $edge, expected $end_edge"
    }
    puts "path $start_edge $end_edge [dict get $arrivals out] [get_property [get_pins $instance/$to] slew_max_$end_edge]"
}
puts "end"
