# Command-line errors: a wrong name or a missing input gives one line on
# stderr, a non-zero exit, and leaves committed files as they were.

set before [sums $::t::root {lef lib verilog cdl}]

test cli.no_args {
    one_line_error [odax_cmd]
}
test cli.unknown_command {
    set r [odax_cmd frobnicate odax_ha_1]
    one_line_error $r
    check {[string match "*unknown command: frobnicate*" [dict get $r err]]}
}
test cli.views_unknown_cell {
    set r [odax_cmd views nokit_cell_1]
    one_line_error $r
    check {[string match "*nokit_cell_1*" [dict get $r err]]} "error does not name the cell"
}
test cli.check_unknown_cell {
    set r [odax_cmd check odax_nosuch_1]
    one_line_error $r
    check {[string match "*odax_nosuch_1*" [dict get $r err]]}
}
test cli.views_undrawn_cell {
    # a cell of the product list that has no layout yet
    set r [odax_cmd views odax_fa_1]
    one_line_error $r
    check {[string match "*odax_fa_1*" [dict get $r err]]}
}
test cli.char_unknown_corner {
    set r [odax_cmd char -corner nokit]
    one_line_error $r
    check {[string match "*nokit*" [dict get $r err]]}
}
test cli.char_bad_temp_text {
    one_line_error [odax_cmd char -corner typ -temp warm]
}
test cli.char_temp_out_of_range {
    one_line_error [odax_cmd char -corner typ -temp 400]
}
test cli.block_unknown {
    set r [odax_cmd block nokit_block]
    one_line_error $r
    check {[string match "*nokit_block*" [dict get $r err]]}
}
test cli.committed_files_untouched {
    check {[sums $::t::root {lef lib verilog cdl}] eq $before} "a failing command changed a committed file"
}

# The library procs that every step uses to judge names.
test cli.libname_matches_kit_naming {
    check {[odax::libname typ] eq "typ_1p20V_25C"} [odax::libname typ]
    check {[odax::libname slow] eq "slow_1p08V_125C"} [odax::libname slow]
    check {[odax::libname fast] eq "fast_1p32V_m40C"} [odax::libname fast]
    check {[odax::libname slow 150] eq "slow_1p08V_150C"}
    check {[odax::libname typ -40] eq "typ_1p20V_m40C"}
    check {[odax::libname typ 27.5] eq "typ_1p20V_27p5C"}
    check {[odax::libname typ -0.5] eq "typ_1p20V_m0p5C"}
    check {[odax::libname typ 125.0] eq "typ_1p20V_125C"}
}
test cli.temp_range_edges {
    lassign [odax::spec temp_range] lo hi
    odax::check_temp $lo
    odax::check_temp $hi
    must_raise {odax::check_temp [expr {$lo - 0.001}]}
    must_raise {odax::check_temp [expr {$hi + 0.001}]}
    must_raise {odax::check_temp {}}
}
