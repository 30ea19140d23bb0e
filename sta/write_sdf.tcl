# SDF of a mapped netlist, and the delay calculation at the first instance of one cell, read by tundra_arcs.checks.sdf

foreach name {TUNDRA_LIBERTY TUNDRA_VERILOG TUNDRA_TOP TUNDRA_SLEW TUNDRA_LOAD TUNDRA_SDF TUNDRA_DIGITS TUNDRA_CELL} {
    if {![info exists ::env($name)]} {
        error "$name is not set"
    }
}

read_liberty $::env(TUNDRA_LIBERTY)
read_verilog $::env(TUNDRA_VERILOG)
link_design $::env(TUNDRA_TOP)

set_input_transition $::env(TUNDRA_SLEW) [all_inputs]
set_load $::env(TUNDRA_LOAD) [all_outputs]

write_sdf -digits $::env(TUNDRA_DIGITS) -no_timestamp $::env(TUNDRA_SDF)

# slew and load at the picked instance
set cells [get_cells -filter "ref_name == $::env(TUNDRA_CELL)" *]
if {[llength $cells] == 0} {
    error "no instance of $::env(TUNDRA_CELL)"
}
set instance [lindex $cells 0]
puts "instance [get_full_name $instance]"
foreach from [get_pins -of_objects $instance -filter "direction == input"] {
    foreach to [get_pins -of_objects $instance -filter "direction == output"] {
        foreach analysis {max min} {
            puts "dcalc $analysis [get_property $from lib_pin_name] [get_property $to lib_pin_name]"
            report_dcalc -from $from -to $to -$analysis -digits 10
        }
    }
}
puts "end"
