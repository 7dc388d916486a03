# The LEF pin gate of `odax.tcl check`: every pin RECT of the committed LEF
# lies on the Metal1 shape of the GDS that carries the pin's label.  Damaged
# copy (odax product requirements, section 7): a LEF pin moved off its
# shape must be caught, by this gate and by the LEF regeneration comparison.
source [file join $::t::root tcl odax check.tcl]
set cell odax_ha_1
set gds [file join $::t::root build cells $cell $cell.gds]

test lef_pins.real_cell_passes {
    set r [odax_cmd check $cell -only lef]
    check {[dict get $r rc] == 0} "check -only lef failed: [dict get $r err]"
    check {[regexp -line {^LEF pins\s+PASS\s+6 pins} [dict get $r out]]} [dict get $r out]
}

test lef_pins.moved_pin_fails {
    set d [project_copy lef_moved]
    apply_patch $d fault_lef_pin_moved.patch
    set log [file join [odax::build tmp] lef_moved.out]
    set rc [odax::run $log $::env(PYTHON_EXE) [file join $::t::root klayout lef_pins.py] \
        [file join $d lef $cell.lef] $gds $cell]
    set v [odax::check::lef_verdict $rc [odax::read_file $log]]
    check {[dict get $v verdict] eq "FAIL"} "moved pin passed: $v"
    check {[string match "pin S FAIL*" [dict get $v detail]]} [dict get $v detail]
    # the comparison with a regenerated LEF also fails on it
    set regen [file join $::t::root build cells $cell $cell.lef]
    check {[file isfile $regen]}
    check {[odax::read_file $regen] ne [odax::read_file [file join $d lef $cell.lef]]} "regenerated LEF equals the damaged one"
    check {[odax::read_file $regen] eq [odax::read_file [file join $::t::root lef $cell.lef]]} "regenerated LEF differs from the committed one"
}

# A pin moved onto another net's Metal1: inside Metal1, but on the wrong label.
test lef_pins.pin_on_wrong_net_fails {
    set lef [odax::read_file [file join $::t::root lef $cell.lef]]
    regexp {PIN S\n.*?RECT ([0-9. ]+) ;} $lef -> srect
    regexp {PIN CO\n.*?RECT ([0-9. ]+) ;} $lef -> corect
    set bad [string map [list "RECT $srect ;" "RECT $corect ;"] $lef]
    set f [file join [odax::build tmp] wrong_net.lef]
    odax::write_file $f $bad
    set log [file join [odax::build tmp] wrong_net.out]
    set rc [odax::run $log $::env(PYTHON_EXE) [file join $::t::root klayout lef_pins.py] $f $gds $cell]
    set v [odax::check::lef_verdict $rc [odax::read_file $log]]
    check {[dict get $v verdict] eq "FAIL"} "pin on the wrong net passed"
    check {[string match "*carries no label S*" [dict get $v detail]]} [dict get $v detail]
}

test lef_pins.missing_or_garbled_input_fails {
    set log [file join [odax::build tmp] lef_missing.out]
    set rc [odax::run $log $::env(PYTHON_EXE) [file join $::t::root klayout lef_pins.py] \
        [file join [odax::build tmp] nofile.lef] $gds $cell]
    check {[dict get [odax::check::lef_verdict $rc [odax::read_file $log]] verdict] eq "FAIL"}
    set f [file join [odax::build tmp] garbled.lef]
    odax::write_file $f [string map {RECT RECK} [odax::read_file [file join $::t::root lef $cell.lef]]]
    set rc [odax::run $log $::env(PYTHON_EXE) [file join $::t::root klayout lef_pins.py] $f $gds $cell]
    check {[dict get [odax::check::lef_verdict $rc [odax::read_file $log]] verdict] eq "FAIL"} "a LEF without RECTs passed"
}

test lef_pins.verdict_parser {
    check {[dict get [odax::check::lef_verdict 0 "pin A ok (1 rects)\nlef_pins: PASS"] verdict] eq "PASS"}
    # exit code 0 but a FAIL line; no pin lines; no closing line; non-zero exit
    check {[dict get [odax::check::lef_verdict 0 "pin A ok (1 rects)\npin B FAIL: x\nlef_pins: PASS"] verdict] eq "FAIL"}
    check {[dict get [odax::check::lef_verdict 0 "lef_pins: PASS"] verdict] eq "FAIL"}
    check {[dict get [odax::check::lef_verdict 0 "pin A ok (1 rects)"] verdict] eq "FAIL"}
    check {[dict get [odax::check::lef_verdict 1 "pin A ok (1 rects)\nlef_pins: PASS"] verdict] eq "FAIL"}
}
