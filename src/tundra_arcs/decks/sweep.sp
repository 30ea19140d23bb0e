* tundra-arcs confirmation of the temperature searches of @{cell} at process @{process}
.lib "@{models}" @{process}
.include "@{netlist}"
.option noinit @{options}

* supplies, altered per run
vpwr vpwr 0 @{vdd}
vpb vpb 0 @{vdd}
vgnd vgnd 0 0
vnb vnb 0 0

* inputs, each a ramp in volts rewritten per run
@{inputs}

xdut @{ports} @{cell}

* output loads
@{loads}@{threestate}

.control
set num_threads=1
@{body}
echo "E" >> @{results}
quit
.endc
.end
