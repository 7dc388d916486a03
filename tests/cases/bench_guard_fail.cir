* Deliberate test input of tests/test_62_bench_guard.tcl: a deck that fails
* soon: after a short loop in the control language (under a second on this
* machine) ngspice quits with exit code 3.
V1 a 0 1
R1 a 0 1k
.control
let i = 0
repeat 20000
let i = i + 1
end
quit 3
.endc
.end
