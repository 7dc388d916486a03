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
    # the first cell of the product list that has no layout yet
    set undrawn [lmap c [dict keys [odax::spec cells]] {expr {$c in [odax::built_cells] ? [continue] : $c}}]
    check {[llength $undrawn]} "every cell of the specification is drawn"
    set c [lindex $undrawn 0]
    set r [odax_cmd views $c]
    one_line_error $r
    check {[string match "*$c*" [dict get $r err]]}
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

# A wrong kit: PDK_ROOT unset, a PDK_ROOT without the kit, a kit folder
# without its libraries, and a specification file (in a copy) that names
# the made-up kit nokit.  Every command stops with one line naming what is
# wrong, exit 1, and no committed file written.
set kit_cmds {{views odax_ha_1} {check odax_ha_1} {char -corner typ} {libcheck -corner typ} {func odax_ha_1} {static odax_ha_1} {block spine} {report odax_ha_1}}

test cli.pdk_root_unset {
    set before [sums $::t::root {lef lib verilog cdl}]
    foreach c $kit_cmds {
        set r [odax_cmd -env {PDK_ROOT -unset-} {*}$c]
        one_line_error $r "*PDK_ROOT*"
    }
    check {[sums $::t::root {lef lib verilog cdl}] eq $before} "a failing command changed a committed file"
}

test cli.pdk_root_without_kit {
    set empty [file join [odax::build tmp] pdk_empty]
    file delete -force $empty
    file mkdir $empty
    foreach c $kit_cmds {
        set r [odax_cmd -env [list PDK_ROOT $empty] {*}$c]
        one_line_error $r "*kit ihp-sg13g2 not found under PDK_ROOT*"
    }
}

test cli.kit_folder_without_libraries {
    set fake [file join [odax::build tmp] pdk_hollow]
    file delete -force $fake
    file mkdir [file join $fake ihp-sg13g2 libs.tech]
    foreach c $kit_cmds {
        set r [odax_cmd -env [list PDK_ROOT $fake] {*}$c]
        one_line_error $r "*kit ihp-sg13g2 under PDK_ROOT has no libs.ref folder*"
    }
}

test cli.spec_names_nokit {
    set d [project_copy cli_nokit]
    apply_patch $d spec_kit_nokit.patch
    set before [sums $d {lef lib verilog cdl}]
    foreach c $kit_cmds {
        set r [odax_cmd -dir $d {*}$c]
        one_line_error $r "*kit nokit not found under PDK_ROOT*"
    }
    check {[sums $d {lef lib verilog cdl}] eq $before} "a failing command changed a committed file"
    check {![file exists [file join $d build cells]]} "a command started work in the copy"
}
