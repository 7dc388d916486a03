# Runner fixture: the first file of lane fx; it leaves a marker that the
# second file of the lane (test_f_lane_second.tcl) reads.
# lane: fx 1
set m [file join [odax::build tmp] runner_lane_fx.marker]
test runner_e.writes_marker {
    odax::write_file $m "e\n"
}
