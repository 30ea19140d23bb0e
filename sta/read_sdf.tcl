# Reads SDF back onto its netlist in a fresh session and reports what it annotated, read by tundra_arcs.checks.sdf

foreach name {TUNDRA_LIBERTY TUNDRA_VERILOG TUNDRA_TOP TUNDRA_SDF} {
    if {![info exists ::env($name)]} {
        error "$name is not set"
    }
}

read_liberty $::env(TUNDRA_LIBERTY)
read_verilog $::env(TUNDRA_VERILOG)
link_design $::env(TUNDRA_TOP)

read_sdf $::env(TUNDRA_SDF)
report_annotated_delay -cell -net
puts "end"
