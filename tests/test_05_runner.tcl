# The test runner itself (tests/run.tcl), run as a separate process on the
# small folder of test files in tests/cases/runner: a passing case, a listed
# miss, an unlisted failure, a file that raises outside any case, a file
# that records no case, two files of one lane (the second passes only when
# the first ended before it started) and a file whose process exits inside
# a case.  A run that selects no test file, a file that records no case, a
# file that raises and a file whose process ends without its results each
# fail the run; -jobs takes a whole number of 1 or more.

set rdir [file join $::t::root tests cases runner]
set runner [file join $::t::root tests run.tcl]

# Runs the runner; returns a dict rc, out.
proc runner {args} {
    set log [file join [odax::build tmp] runner.[pid].out]
    set rc [catch {exec [info nameofexecutable] $::runner {*}$args >$log 2>@1} msg opts]
    set out [odax::read_file $log]
    return [dict create rc [exit_code $rc $opts] out $out]
}

proc last_line {out} {
    return [lindex [split [string trim $out] \n] end]
}

proc has_line {out pattern} {
    foreach l [split $out \n] {
        if {[string match $pattern $l]} { return 1 }
    }
    return 0
}

test runner.passing_file_passes {
    set r [runner -dir $rdir -unmet [file join $rdir unmet.md] test_a_pass]
    check {[dict get $r rc] == 0} "exit [dict get $r rc]: [dict get $r out]"
    check {[last_line [dict get $r out]] eq "1 passed, 0 failed"} [dict get $r out]
}

test runner.listed_miss_is_not_a_failure {
    # both cases of test_b listed: two misses, no failure, exit 0
    set u [file join [odax::build tmp] runner_unmet_both.md]
    odax::write_file $u "- test: runner_b.listed_miss\n- test: runner_b.unlisted_fail\n"
    set r [runner -dir $rdir -unmet $u test_b_listed]
    check {[dict get $r rc] == 0} "exit [dict get $r rc]: [dict get $r out]"
    check {[has_line [dict get $r out] "MISS  runner_b.listed_miss *"]} [dict get $r out]
    check {[has_line [dict get $r out] "MISS  runner_b.unlisted_fail *"]} [dict get $r out]
    check {[has_line [dict get $r out] "2 listed misses*"]} [dict get $r out]
    check {[last_line [dict get $r out]] eq "0 passed, 0 failed"} [dict get $r out]
}

test runner.unlisted_failure_fails {
    # one case listed, the other not: the unlisted one fails the run
    set r [runner -dir $rdir -unmet [file join $rdir unmet.md] test_b_listed]
    check {[dict get $r rc] == 1} "exit [dict get $r rc]: [dict get $r out]"
    check {[has_line [dict get $r out] "MISS  runner_b.listed_miss *"]} [dict get $r out]
    check {[has_line [dict get $r out] "FAIL  runner_b.unlisted_fail *"]} [dict get $r out]
    check {[last_line [dict get $r out]] eq "0 passed, 1 failed"} [dict get $r out]
    # without an unmet list both fail
    set r [runner -dir $rdir -unmet [file join [odax::build tmp] no_such_unmet.md] test_b_listed]
    check {[last_line [dict get $r out]] eq "0 passed, 2 failed"} [dict get $r out]
}

test runner.raising_file_fails {
    set r [runner -dir $rdir -unmet [file join $rdir unmet.md] test_c_raises]
    check {[dict get $r rc] == 1} "exit [dict get $r rc]: [dict get $r out]"
    check {[has_line [dict get $r out] "PASS  runner_c.passes_before_raise *"]} [dict get $r out]
    check {[has_line [dict get $r out] "FAIL  test_c_raises *test file raised: planted raise outside a case"]} [dict get $r out]
    check {[last_line [dict get $r out]] eq "1 passed, 1 failed"} [dict get $r out]
}

test runner.file_without_case_fails {
    set r [runner -dir $rdir -unmet [file join $rdir unmet.md] test_d_empty]
    check {[dict get $r rc] == 1} "exit [dict get $r rc]: [dict get $r out]"
    check {[has_line [dict get $r out] "FAIL  test_d_empty *recorded no case"]} [dict get $r out]
    check {[last_line [dict get $r out]] eq "0 passed, 1 failed"} [dict get $r out]
}

test runner.no_file_selected_fails {
    set r [runner -dir $rdir no_such_file]
    check {[dict get $r rc] == 1} "exit [dict get $r rc]: [dict get $r out]"
    check {[has_line [dict get $r out] "FAIL  run.selection *no test file*no_such_file"]} [dict get $r out]
    check {[last_line [dict get $r out]] eq "0 passed, 1 failed"} [dict get $r out]
    # a folder that does not exist selects nothing either
    set r [runner -dir [file join [odax::build tmp] no_such_dir]]
    check {[dict get $r rc] == 1} "exit [dict get $r rc]: [dict get $r out]"
    check {[last_line [dict get $r out]] eq "0 passed, 1 failed"} [dict get $r out]
}

test runner.whole_fixture_folder {
    set r [runner -dir $rdir -unmet [file join $rdir unmet.md]]
    check {[dict get $r rc] == 1} "exit [dict get $r rc]: [dict get $r out]"
    check {[has_line [dict get $r out] "1 listed misses*"]} [dict get $r out]
    check {[last_line [dict get $r out]] eq "4 passed, 4 failed"} [dict get $r out]
}

test runner.lane_runs_in_order {
    file delete -force [file join [odax::build tmp] runner_lane_fx.marker]
    foreach j {1 4} {
        set r [runner -dir $rdir -unmet [file join $rdir unmet.md] -jobs $j test_e_lane_first test_f_lane_second]
        check {[dict get $r rc] == 0} "-jobs $j: exit [dict get $r rc]: [dict get $r out]"
        check {[has_line [dict get $r out] "PASS  runner_f.after_first_of_lane *"]} [dict get $r out]
        check {[last_line [dict get $r out]] eq "2 passed, 0 failed"} [dict get $r out]
    }
    # the second file alone finds no marker: it fails
    set r [runner -dir $rdir -unmet [file join $rdir unmet.md] test_f_lane_second]
    check {[dict get $r rc] == 1} "exit [dict get $r rc]: [dict get $r out]"
    check {[last_line [dict get $r out]] eq "0 passed, 1 failed"} [dict get $r out]
}

test runner.process_without_results_fails {
    set r [runner -dir $rdir -unmet [file join $rdir unmet.md] test_a_pass test_g_exits]
    check {[dict get $r rc] == 1} "exit [dict get $r rc]: [dict get $r out]"
    check {[has_line [dict get $r out] "FAIL  test_g_exits *ended without its results*"]} [dict get $r out]
    check {[last_line [dict get $r out]] eq "1 passed, 1 failed"} [dict get $r out]
}

test runner.bad_jobs {
    foreach j {0 -1 two ""} {
        set r [runner -dir $rdir -jobs $j test_a_pass]
        check {[dict get $r rc] != 0} "-jobs '$j': exit 0: [dict get $r out]"
        check {[string match "*-jobs takes a whole number*" [dict get $r out]]} [dict get $r out]
    }
}
