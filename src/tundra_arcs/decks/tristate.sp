* tundra-arcs three-state bench of @{cell} at process @{process}: delay, slew, input charge
* and driver-off output capacitance
* device models: the kit's section for the process
@{models}
.include "@{netlist}"
.option noinit @{options}

* supplies, altered per condition below
vpwr vpwr 0 @{vdd}
vpb vpb 0 @{vdd}
vgnd vgnd 0 0
vnb vnb 0 0

* inputs: a normalised ramp scaled by the supply, with an ammeter for the charge
@{inputs}

xdut @{ports} @{cell}

* loads, and on each three-state output a source that holds it at a set share of the
* supply, with an ammeter for the driver-off charge and the disabled driver's current
@{loads}

.control
set num_threads=1
let span = @{span}
let tries = 0
let win = 1n

* Each iteration sets its own temperature, coldest first, because option temp
* carries over from one iteration to the next.
foreach temp_c @{temperatures}
  option temp = $temp_c
  foreach vdd_v @{supplies}
    alter vpwr dc = $vdd_v
    alter vpb dc = $vdd_v
    let th_in = @{input_threshold}*$vdd_v
    let th_out = @{output_threshold}*$vdd_v
    let th_lo = @{slew_lower}*$vdd_v
    let th_hi = @{slew_upper}*$vdd_v
    let rail_lo = @{rail_margin}*$vdd_v
    let rail_hi = (1 - @{rail_margin})*$vdd_v
    echo "C temp=$temp_c vdd=$vdd_v" >> @{results}
@{capacitance}
@{body}
  end
end
echo "E" >> @{results}
quit
.endc
.end
