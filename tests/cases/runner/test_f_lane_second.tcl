# Runner fixture: the second file of lane fx; it passes only when the
# lane's first file (test_e_lane_first.tcl) has ended before it started.
# lane: fx 1
set m [file join [odax::build tmp] runner_lane_fx.marker]
test runner_f.after_first_of_lane {
    check {[file isfile $m] && [string trim [odax::read_file $m]] eq "e"} "the lane's first file has not run before this one"
    file delete $m
}
