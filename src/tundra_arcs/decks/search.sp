@{preamble}
.control
set num_threads=1
let span = @{span}
let tries = 0
let win = 1n

* Conditions in the order the searches asked for them. Each block sets its own
* temperature and supply, because option temp carries over from one block to the next.
@{blocks}
echo "E" >> @{results}
quit
.endc
.end
