# Every built cell works after extraction at every temperature of the
# specification (`temps`), with the typ and slow models: the functional check
# against the Verilog model and the VOL/VOH limits of that corner and
# temperature (the functional half of `make temps`).  The Liberty half of
# `make temps` is not run in CI (UNMET.md).
# The runs of every cell, corner and temperature go side by side (one
# ngspice process each, as many at once as CPUs: odax_cmds_side_by_side in
# tests/lib.tcl); each case then judges its own run's exit code and line.
# lane: func 3 (tests/run.tcl: the files of a lane run one after another,
#   lanes side by side; here: `func` and `static` on this tree write build/cells/<cell>/func_* and static_*)
set pairs {}
foreach cell [odax::built_cells] {
    foreach corner [odax::spec ci_corners] {
        foreach temp [odax::spec temps] {
            lappend pairs $cell,$corner,$temp [list func $cell -corner $corner -temp $temp]
        }
    }
}
set ::runs [odax_cmds_side_by_side temps $pairs]
foreach cell [odax::built_cells] {
    foreach corner [odax::spec ci_corners] {
        foreach temp [odax::spec temps] {
            test temps.$cell.$corner.$temp [list apply {{key} {
                set r [dict get $::runs $key]
                check {[dict get $r rc] == 0} "func [split $key ,] failed (exit [dict get $r rc]): [string trim [dict get $r out]]"
                check {[regexp -line {^func \S+ \S+ .*: PASS: } [dict get $r out]]} [dict get $r out]
            }} $cell,$corner,$temp]
        }
    }
}

test temps.make_target_names_spec_temps {
    set mk [odax::read_file [file join $::t::root Makefile]]
    check {[regexp -line {^TEMPS\s+\?=\s+(.*)$} $mk -> t]} "no TEMPS in the Makefile"
    check {[lsort -real $t] eq [lsort -real [odax::spec temps]]} "Makefile TEMPS '$t' differ from the specification's '[odax::spec temps]'"
    check {[regexp -line {^TEMP_CORNERS\s+\?=\s+(.*)$} $mk -> c]}
    check {[lsort $c] eq [lsort [odax::spec ci_corners]]} "Makefile TEMP_CORNERS '$c'"
}
