# odax::run_jobs (tcl/odax/common.tcl), the side-by-side runner of char's and
# the datasheet's ngspice sessions: a job's slot goes to the next job when
# that job ends, while longer jobs still run.  Three jobs, two slots, in
# this order:
#   b: sleeps 4 s, then exits 0 if c.done exists and 7 if not;
#   a: sleeps 1 s, then writes a.done;
#   c: writes c.done.
# When a's end frees its slot, c runs while b sleeps, and b exits 0.  When
# the runner waits for b before it starts c, b exits 7.  The time that the
# runner gives each job must rank them as they run: c (no sleep) below a
# (1 s) below b (4 s).  A runner that learns of a job's end only when it
# has waited for another job gives c b's remaining time, or never starts c
# before b ends.  The case judges order and ranks, with seconds between
# them, not a duration.  The planted version of the runner
# (tests/cases/run_jobs_exec.patch, applied to a copy) must fail it in
# either of the two orders in which it may serve the jobs' ends.  Run
# time: about 8 s.
# lane: bench 6 (tests/run.tcl: the files of a lane run one after another,
#   lanes side by side; here: the bench writes build/bench)

# Runs the three jobs with the run_jobs of the odax package under `root`
# in a tclsh of its own; returns the dict run_jobs returned.
proc order_run {root tag} {
    set dir [file join [odax::build tmp] $tag]
    file delete -force $dir
    file mkdir $dir
    set script [file join $dir run.tcl]
    odax::write_file $script [join [list \
        [list lappend auto_path [file join $root tcl]] \
        {package require odax} \
        [list set dir $dir] \
        {set items [list \
            [dict create key b dir $dir log $dir/b.log cmd {sh -c {sleep 4; test -f c.done || exit 7}}] \
            [dict create key a dir $dir log $dir/a.log cmd {sh -c {sleep 1; touch a.done}}] \
            [dict create key c dir $dir log $dir/c.log cmd {sh -c {touch c.done}}]]} \
        {puts [odax::run_jobs $items 2 60]}] \n]\n
    return [exec [info nameofexecutable] $script]
}

test run_jobs.freed_slot_runs_next_job {
    set r [order_run $::t::root run_jobs_order]
    check {[lsort [dict keys $r]] eq {a b c}} "jobs reported: $r"
    foreach k {a b c} {
        check {[dict get $r $k rc] == 0} "job $k: [dict get $r $k]"
    }
    check {[dict get $r c seconds] < [dict get $r a seconds] && [dict get $r a seconds] < [dict get $r b seconds]} "times do not rank c < a < b: $r"
}

test run_jobs.planted_exec_fails_the_order {
    set d [project_copy run_jobs_exec]
    apply_patch $d run_jobs_exec.patch
    set r [order_run $d run_jobs_order_exec]
    set ordered [expr {[dict get $r b rc] == 0 && [dict get $r c seconds] < [dict get $r a seconds]}]
    check {!$ordered} "the planted runner started c when a ended and timed it right: $r"
}

# odax_cmds_side_by_side (tests/lib.tcl), which runs the benches of
# different cells side by side for test_55_temps: two commands that fail
# (unknown cells) in one call keep their own exit code and output, equal to
# what odax_cmd gets from the same command run alone; one that passes
# (func odax_ha_1 at typ, about 10 s) gets exit 0 and its PASS line.
test run_jobs.side_by_side_keeps_each_result {
    set direct [odax_cmd func odax_nosuch_1]
    set r [odax_cmds_side_by_side t63 [list bad {func odax_nosuch_1} \
                                            bad2 {check odax_nosuch_1}]]
    check {[lsort [dict keys $r]] eq {bad bad2}} "keys: [dict keys $r]"
    check {[dict get $r bad rc] == [dict get $direct rc] && [dict get $direct rc] != 0} "func on an unknown cell: side by side exit [dict get $r bad rc], direct [dict get $direct rc]"
    check {[string trim [dict get $r bad out]] eq [string trim [dict get $direct err]]} "output '[dict get $r bad out]' against '[dict get $direct err]'"
    check {[dict get $r bad2 rc] != 0 && [string match "*odax_nosuch_1*" [dict get $r bad2 out]]} "check on an unknown cell: [dict get $r bad2]"
    set ok [odax_cmds_side_by_side t63ok [list one {func odax_ha_1 -corner typ}]]
    check {[dict get $ok one rc] == 0 && [regexp -line {^func odax_ha_1 typ .*: PASS: } [dict get $ok one out]]} "func odax_ha_1 side by side: [dict get $ok one]"
}
