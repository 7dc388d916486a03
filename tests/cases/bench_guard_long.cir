* Deliberate test input of tests/test_62_bench_guard.tcl: a deck that runs
* for a long time when nothing ends it: 5,000,000 turns of a loop in the
* control language (200,000 turns took about 6 s here).  It marks that it has
* started (file long.started in its run folder) and leaves a background
* child (sleep) in its run folder, so that the test can see that the bench's
* guard ends everything the run started.
V1 a 0 1
R1 a 0 1k
.control
shell touch long.started
shell sleep 600 &
let i = 0
repeat 5000000
let i = i + 1
end
echo "BENCH long_loops $&i"
quit
.endc
.end
