* tundra-arcs constant-current thresholds of @{count} device types at process @{process}
* device models: the kit's section for the process
@{models}

* gate sweep, mirrored below ground for the PMOS gates
vgate gate 0 0
egate gate_p 0 gate 0 -1

* Every device has its source and body at 0 and its own drain source, so one sweep
* gives every drain current. A PMOS sees Vgs and Vds negative, which is the same bias
* as source and body on the supply.
@{devices}

.control
set num_threads=1

* Each iteration sets its own temperature, because option temp carries over
* from one iteration to the next.
foreach temp_c @{temperatures}
  option temp = $temp_c
  dc vgate 0 @{stop} @{step}
  echo "T temp=$temp_c" >> @{results}
@{measures}
end
echo "E" >> @{results}
quit
.endc
.end
