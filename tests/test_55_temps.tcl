# Every built cell works after extraction at every temperature of the
# specification (`temps`), with the typ and slow models: the functional check
# against the Verilog model and the VOL/VOH limits of that corner and
# temperature (the functional half of `make temps`).  The Liberty half of
# `make temps` is not run in CI (UNMET.md).
foreach cell [odax::built_cells] {
    foreach corner [odax::spec ci_corners] {
        foreach temp [odax::spec temps] {
            test temps.$cell.$corner.$temp {
                set r [odax_cmd func $cell -corner $corner -temp $temp]
                check {[dict get $r rc] == 0} "func $cell $corner $temp C failed: [dict get $r err]"
                check {[regexp {: PASS: } [dict get $r out]]} [dict get $r out]
            }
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
