# Maps synth/small.v with one Liberty. Paths come from the environment:
# TUNDRA_LIBERTY (the library) and TUNDRA_RUN (the run folder).
set liberty $::env(TUNDRA_LIBERTY)
set run $::env(TUNDRA_RUN)
set design [file join [file dirname [info script]] small.v]

# library cells as blackboxes
yosys read_liberty -lib $liberty

# design
yosys read_verilog $design
yosys hierarchy -check -top tundra_small
yosys synth -flatten -top tundra_small

# mapping
yosys abc -liberty $liberty
yosys opt_clean
yosys stat -liberty $liberty

# Internal gates stay cell instances (-noexpr), so the netlist check sees any that abc left.
yosys write_verilog -noexpr -noattr [file join $run small_mapped.v]
