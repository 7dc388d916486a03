# The LEF pin gate of `odax.tcl check` (klayout/lef_pins.py): every port of
# the cell's .subckt line is a PIN of the committed LEF and every PIN a port,
# each with a Metal1 RECT on the GDS shape that carries its label.  For every
# drawn cell: the real LEF passes, and a pin moved off its shape (odax
# product requirements, section 7; tests/cases/<cell>/fault_lef_pin_moved
# .patch) fails, naming that pin; the LEF's Via1 RECTs cover the GDS's Via1
# squares and hold nothing else (a RECT added or taken out fails).  On odax_ha_1 alone (the gate's own
# logic): a pin moved onto another net, a pin deleted, renamed or added, a
# missing or garbled input.  The LEF regeneration comparison is in
# tests/test_20_views.tcl.
# lane: check 7 (tests/run.tcl: the files of a lane run one after another,
#   lanes side by side; here: `check` on this tree writes build/cells/<cell>/ and build/check)
source [file join $::t::root tcl odax views.tcl]
source [file join $::t::root tcl odax check.tcl]
set cell odax_ha_1

proc ports_of {cell} {
    return [odax::views::subckt_ports [odax::read_file [file join $::t::root cells $cell $cell.cdl]] $cell]
}
set ports [ports_of $cell]
set gds [file join $::t::root build cells $cell $cell.gds]

# Runs lef_pins.py on a LEF file against the real GDS and the CDL's ports
# of a cell (default odax_ha_1); returns the gate's verdict dict.
proc lef_run {lef {tag lef_run} {cell {}} {allowed -spec}} {
    if {$cell eq ""} { set cell $::cell }
    if {$allowed eq "-spec"} { set allowed [odax::check::allowed_pin_layers $cell] }
    need_pex $cell
    set ports [ports_of $cell]
    set log [file join [odax::build tmp] $tag.out]
    set rc [odax::run $log $::env(PYTHON_EXE) [file join $::t::root klayout lef_pins.py] \
        $lef [file join $::t::root build cells $cell $cell.gds] $cell [join $ports ,] $allowed]
    return [odax::check::lef_verdict $rc [odax::read_file $log] $ports]
}

# Writes a changed copy of the committed LEF; returns its path.
proc lef_variant {tag text} {
    set f [file join [odax::build tmp] $tag.lef]
    odax::write_file $f $text
    return $f
}

proc committed_lef {{cell {}}} {
    if {$cell eq ""} { set cell $::cell }
    return [committed lef/$cell.lef]
}

# The pin whose RECT a LEF patch moves: the PIN block of the committed LEF
# that holds the RECT line the patch removes.
proc moved_pin {cell name} {
    set pl [patch_lines [cell_patch $cell $name]]
    check {[dict get $pl files] eq [list lef/$cell.lef]} "the patch changes [dict get $pl files]"
    set rm [dict get $pl removed]
    check {[llength $rm] == 1 && [llength [dict get $pl added]] == 1} "the patch removes [llength $rm] lines and adds [llength [dict get $pl added]]"
    set line [string trim [lindex $rm 0]]
    check {[string match "RECT *" $line]} "the removed line is not a RECT: $line"
    set pins {}
    foreach {- pin body} [regexp -all -inline {\n  PIN (\S+)\n(.*?)\n  END \1(?=\n)} [committed_lef $cell]] {
        if {[string first $line $body] >= 0} { lappend pins $pin }
    }
    check {[llength $pins] == 1} "the moved RECT '$line' lies in the PIN blocks {$pins}"
    return [lindex $pins 0]
}

foreach bc [odax::built_cells] {
    test lef_pins.real_cell_passes.$bc [list apply {{cell} {
        set ports [ports_of $cell]
        check {$ports eq [odax::views::expected_ports $cell]} "ports of the .subckt line: $ports"
        set r [odax_cmd check $cell -only lef]
        check {[dict get $r rc] == 0} "check -only lef failed: [dict get $r err]"
        check {[regexp -line "^LEF pins\\s+PASS\\s+[llength $ports] pins" [dict get $r out]]} [dict get $r out]
        set v [lef_run [lef_variant lef_committed_$cell [committed_lef $cell]] lef_run_$cell $cell]
        check {[dict get $v verdict] eq "PASS"} [dict get $v detail]
    }} $bc]

    # A pin moved off its shape (odax product requirements, section 7),
    # tests/cases/<cell>/fault_lef_pin_moved.patch: the gate fails and names
    # the pin whose RECT the patch moves.
    test lef_pins.fault_lef_pin_moved.$bc [list apply {{cell} {
        set pin [moved_pin $cell fault_lef_pin_moved]
        set d [project_copy lef_moved_$cell]
        apply_patch $d [cell_patch $cell fault_lef_pin_moved]
        set lef [file join $d lef $cell.lef]
        check {[odax::read_file $lef] ne [committed lef/$cell.lef]} "the patch changed nothing"
        set v [lef_run $lef lef_moved_$cell $cell]
        check {[dict get $v verdict] eq "FAIL"} "pin $pin moved passed: [dict get $v detail]"
        check {[string match "pin $pin FAIL: RECT * is not inside Metal1" [dict get $v detail]]} "pin $pin moved: [dict get $v detail]"
    }} $bc]
}

# Via1 in the LEF (klayout/lef_pins.py, "cuts"): for every drawn cell, a
# Via1 RECT added where the GDS has no Via1 square fails; for every drawn
# cell whose GDS has Via1 squares, the LEF with its first Via1 RECT taken
# out fails, naming the square left uncovered (the other cells have no
# Via1 RECT to take out: their case checks that the LEF has none).
foreach bc [odax::built_cells] {
    test lef_pins.via1_extra_rect.$bc [list apply {{cell} {
        set lef [committed_lef $cell]
        set extra "      LAYER Via1 ;\n        RECT 0.000 -0.100 0.190 0.090 ;\n"
        set i [string last "\n  END\nEND $cell" $lef]
        if {$i < 0} {
            set i [string last "\nEND $cell" $lef]
            set extra "  OBS\n$extra  END"
        }
        check {$i >= 0} "no END $cell in the LEF"
        set t "[string range $lef 0 $i]$extra[string range $lef [expr {$i + 1}] end]"
        set v [lef_run [lef_variant via1_extra_$cell $t] via1_extra_$cell $cell]
        check {[dict get $v verdict] eq "FAIL"} "an extra Via1 RECT passed: [dict get $v detail]"
        check {[string match "cuts Via1 FAIL: the Via1 RECT 0 -0.1 0.19 0.09 of the LEF holds no GDS Via1 square" [dict get $v detail]]} [dict get $v detail]
    }} $bc]
    test lef_pins.via1_rect_removed.$bc [list apply {{cell} {
        set lef [committed_lef $cell]
        set n [regexp -all -line {^\s+LAYER Via1 ;$} $lef]
        if {!$n} {
            set v [lef_run [lef_variant via1_none_$cell $lef] via1_none_$cell $cell]
            check {[string match "*pins on their labelled Metal1, 0 Via1 squares under the LEF's 0 Via1 RECTs" [dict get $v detail]]} "$cell: no Via1 RECT in the LEF, but: [dict get $v detail]"
            return
        }
        check {[regexp {\n      LAYER Via1 ;\n(        RECT ([0-9.]+) ([0-9.]+) ([0-9.]+) ([0-9.]+) ;\n)} $lef -> line x1 y1 x2 y2]} "no Via1 RECT line"
        set i [string first $line $lef]
        set t "[string range $lef 0 [expr {$i - 1}]][string range $lef [expr {$i + [string length $line]}] end]"
        set v [lef_run [lef_variant via1_removed_$cell $t] via1_removed_$cell $cell]
        check {[dict get $v verdict] eq "FAIL"} "a Via1 RECT taken out passed: [dict get $v detail]"
        set want [format "cuts Via1 FAIL: the GDS Via1 square %g %g %g %g lies in no Via1 RECT of the LEF" $x1 $y1 $x2 $y2]
        check {[dict get $v detail] eq $want} "[dict get $v detail] (want: $want)"
    }} $bc]
}

# A Via1 RECT line that cannot be read fails the gate on every drawn cell
# (one added at the end of the macro, as via1_extra_rect adds one).
foreach bc [odax::built_cells] {
    test lef_pins.via1_rect_garbled.$bc [list apply {{cell} {
        set lef [committed_lef $cell]
        set bad "      LAYER Via1 ;\n        RECT 0.000 -0.100 x 0.090 ;\n"
        set i [string last "\n  END\nEND $cell" $lef]
        if {$i < 0} {
            set i [string last "\nEND $cell" $lef]
            set bad "  OBS\n$bad  END"
        }
        check {$i >= 0} "no END $cell in the LEF"
        set t "[string range $lef 0 $i]$bad[string range $lef [expr {$i + 1}] end]"
        set v [lef_run [lef_variant via1_garbled_$cell $t] via1_garbled_$cell $cell]
        check {[dict get $v verdict] eq "FAIL"} "a garbled Via1 RECT passed: [dict get $v detail]"
        check {[string match "*unreadable Via1 RECT line*" [dict get $v detail]]} [dict get $v detail]
    }} $bc]
}

# Damaged copies of odax_ha_1's committed LEF (patches in tests/cases), each
# caught by the gate with the failing pin named.
foreach {patch want} {
    fault_lef_pin_wrong_net.patch "pin S FAIL: the Metal1 under RECT * carries no label S"
    fault_lef_pin_deleted.patch   "pin B FAIL: a port of the .subckt line with no PIN*"
    fault_lef_pin_renamed.patch   "pin B FAIL: a port of the .subckt line with no PIN*"
    fault_lef_pin_extra.patch     "pin A2 FAIL: a PIN of the LEF that is no port*"
    fault_lef_pin_norect.patch    "pin A FAIL: no Metal1 RECT*"
} {
    test lef_pins.[file rootname $patch] [list apply {{patch want} {
        set d [project_copy lef_[file rootname $patch]]
        apply_patch $d $patch
        set lef [file join $d lef $::cell.lef]
        check {[odax::read_file $lef] ne [committed lef/$::cell.lef]} "$patch changed nothing"
        set v [lef_run $lef [file rootname $patch]]
        check {[dict get $v verdict] eq "FAIL"} "$patch passed: [dict get $v detail]"
        check {[string match $want [dict get $v detail]]} "$patch: [dict get $v detail]"
    }} $patch $want]
}

# The same through `odax.tcl check -only lef` in a copy whose build outputs
# are current (so that the views step does not run and rewrite lef/).
test lef_pins.check_command_pin_deleted {
    need_pex
    set d [project_copy lef_cmd]
    apply_patch $d fault_lef_pin_deleted.patch
    set out [file join $d build cells $cell]
    file mkdir $out
    foreach f [odax::views::outputs $cell] { file copy -force $f $out }
    set r [odax_cmd -dir $d check $cell -only lef]
    check {[dict get $r rc] != 0} "check -only lef passed a LEF without pin B"
    check {[regexp -line {^LEF pins\s+FAIL\s+pin B FAIL: a port of the .subckt line with no PIN} [dict get $r out]]} [dict get $r out]
    check {[odax::read_file [file join $d lef $cell.lef]] ne [committed lef/$cell.lef]} "the views step rewrote the damaged LEF"
}

test lef_pins.missing_or_garbled_input_fails {
    set v [lef_run [file join [odax::build tmp] nofile.lef] lef_missing]
    check {[dict get $v verdict] eq "FAIL"} "a missing LEF passed"
    set v [lef_run [lef_variant garbled [string map {RECT RECK} [committed_lef]]] lef_garbled]
    check {[dict get $v verdict] eq "FAIL"} "a LEF without RECTs passed"
    # a PIN written twice
    set lef [committed_lef]
    regexp "\n  PIN A\n.*?\n  END A\n" $lef blk
    set v [lef_run [lef_variant lef_twice [string map [list $blk "$blk[string trimleft $blk \n]"] $lef]] lef_twice]
    check {[dict get $v verdict] eq "FAIL"} "a LEF with pin A twice passed"
    check {[string match "*PIN A appears twice*" [dict get $v detail]]} [dict get $v detail]
    # the GDS missing, and the port list empty
    set log [file join [odax::build tmp] lef_nogds.out]
    set rc [odax::run $log $::env(PYTHON_EXE) [file join $::t::root klayout lef_pins.py] \
        [lef_variant lef_committed [committed_lef]] [file join [odax::build tmp] nofile.gds] $cell [join $ports ,]]
    check {[dict get [odax::check::lef_verdict $rc [odax::read_file $log] $ports] verdict] eq "FAIL"} "a missing GDS passed"
    set rc [odax::run $log $::env(PYTHON_EXE) [file join $::t::root klayout lef_pins.py] \
        [lef_variant lef_committed [committed_lef]] $gds $cell ""]
    check {[dict get [odax::check::lef_verdict $rc [odax::read_file $log] {}] verdict] eq "FAIL"} "an empty port list passed"
}

test lef_pins.verdict_parser {
    set ok "pin A ok (1 rects)\npin B ok (1 rects)\ncuts Via1 ok (0 squares, 0 rects)\nlef_pins: PASS"
    check {[dict get [odax::check::lef_verdict 0 $ok {A B}] verdict] eq "PASS"}
    # the cut line missing, or failing with exit code 0
    check {[dict get [odax::check::lef_verdict 0 "pin A ok (1 rects)\npin B ok (1 rects)\nlef_pins: PASS" {A B}] verdict] eq "FAIL"}
    check {[dict get [odax::check::lef_verdict 0 "pin A ok (1 rects)\npin B ok (1 rects)\ncuts Via1 FAIL: x\nlef_pins: PASS" {A B}] verdict] eq "FAIL"}
    # exit code 0 but a FAIL line; no pin lines; no closing line; non-zero exit
    check {[dict get [odax::check::lef_verdict 0 "pin A ok (1 rects)\npin B FAIL: x\nlef_pins: PASS" {A B}] verdict] eq "FAIL"}
    check {[dict get [odax::check::lef_verdict 0 "lef_pins: PASS" {A B}] verdict] eq "FAIL"}
    check {[dict get [odax::check::lef_verdict 0 "pin A ok (1 rects)\npin B ok (1 rects)" {A B}] verdict] eq "FAIL"}
    check {[dict get [odax::check::lef_verdict 1 $ok {A B}] verdict] eq "FAIL"}
    # an ok line short of the ports, an ok line past them, no port at all
    check {[dict get [odax::check::lef_verdict 0 "pin A ok (1 rects)\nlef_pins: PASS" {A B}] verdict] eq "FAIL"}
    check {[dict get [odax::check::lef_verdict 0 $ok {A}] verdict] eq "FAIL"}
    check {[dict get [odax::check::lef_verdict 0 $ok {}] verdict] eq "FAIL"}
}

# Pins on Metal1 (odax product requirements, section 3), on every drawn
# cell: the committed LEF's PORTs hold Metal1 and no layer but those that
# the specification's pin_layers names for the pin (each such pin is on
# UNMET.md, tests/test_90_unmet.tcl); without that allowance the LEF pin
# gate fails on such a pin; a Metal2 RECT planted in the PORT of the
# cell's first output fails the LEF pin gate (naming that pin) and the
# views step's read-back; views moves such a layer group of Magic's LEF
# into OBS.
foreach bc [odax::built_cells] {
    test lef_pins.metal1_alone.$bc [list apply {{cell} {
        set lef [committed_lef $cell]
        set extra {}
        foreach {- p body} [regexp -all -inline {\n  PIN (\S+)\n(.*?)\n  END \1(?=\n)} $lef] {
            foreach {- l} [regexp -all -inline {LAYER\s+(\S+)\s*;} $body] {
                check {$l eq "Metal1" || $l in [odax::views::pin_extra_layers $cell $p]} "committed lef/$cell.lef: pin $p has a LAYER $l"
                if {$l ne "Metal1"} { lappend extra $p }
            }
        }
        odax::views::check_lef $lef $cell
        if {[llength $extra]} {
            set v [lef_run [lef_variant lef_noallow_$cell $lef] lef_noallow_$cell $cell {}]
            check {[dict get $v verdict] eq "FAIL"} "pins {$extra} off Metal1 passed without the allowance: [dict get $v detail]"
            check {[string match "*[lindex $extra 0]*LAYER*" [dict get $v detail]]} [dict get $v detail]
        }
        set pin [lindex [dict get [odax::spec cells $cell] outputs] 0]
        check {[odax::views::pin_extra_layers $cell $pin] eq ""} "the specification allows $cell's $pin other layers"
        set re "(\n  PIN $pin\n.*?\n    PORT\n)"
        check {[regexp $re $lef]} "no PORT of pin $pin"
        regsub $re $lef "\\1      LAYER Metal2 ;\n        RECT 0.000 1.000 0.200 1.200 ;\n" bad
        set v [lef_run [lef_variant lef_m2_$cell $bad] lef_m2_$cell $cell]
        check {[dict get $v verdict] eq "FAIL"} "a Metal2 RECT in pin $pin passed: [dict get $v detail]"
        check {[string match "*$pin*LAYER Metal2*" [dict get $v detail]]} [dict get $v detail]
        set m [must_raise { odax::views::check_lef $bad $cell }]
        check {[string match "*pin $pin has a shape on Metal2*" $m]} $m
        set fixed [odax::views::lef_pins_metal1 $bad $cell]
        odax::views::check_lef $fixed $cell
        check {[regexp {\n  OBS\n.*LAYER Metal2 ;\n        RECT 0.000 1.000 0.200 1.200 ;\n(.*\n)?  END\n} $fixed]} "the Metal2 RECT did not go to OBS"
    }} $bc]
}
