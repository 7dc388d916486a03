# The LEF pin gate of `odax.tcl check` (klayout/lef_pins.py): every port of
# the cell's .subckt line is a PIN of the committed LEF and every PIN a port,
# each with a Metal1 RECT on the GDS shape that carries its label.  For every
# drawn cell: the real LEF passes, and a pin moved off its shape (odax
# product requirements, section 7; tests/cases/<cell>/fault_lef_pin_moved
# .patch) fails, naming that pin; the LEF's Via1 RECTs cover the GDS's Via1
# squares and hold nothing else (a RECT added or taken out fails); each
# signal pin's antenna areas are the extracted netlist's (a line moved
# just past the specification's tolerance on each side, removed, doubled,
# garbled or added where the netlist has no such area fails, naming that
# pin alone; the checker's case c-lefantenna fails views and the gate,
# naming every signal pin).  On odax_ha_1 alone (the gate's own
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
    foreach {- pin body} [odax::views::pin_blocks [committed_lef $cell]] {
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
        foreach {- p body} [odax::views::pin_blocks $lef] {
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

# ---------------------------------------------------------------------------
# Antenna areas of the LEF pins (odax::views::antenna_problems, run by the
# views step before it writes the LEF and by the LEF pin gate of `check`):
# each signal pin's ANTENNAGATEAREA and ANTENNADIFFAREA against the cell's
# extracted netlist (<cell>_lvs.spice), within the specification's
# lef_antenna_abs.

# The antenna areas of a cell's extracted netlist and committed LEF.
proc antenna_inputs {cell} {
    need_pex $cell
    return [list [committed_lef $cell] [odax::read_file [file join $::t::root build cells $cell ${cell}_lvs.spice]]]
}

# A LEF text with the antenna line `name` of pin `pin` replaced (value),
# removed (-delete-) or written twice (-twice-); with -add-, a line
# "name value ;" put after the pin's USE line.
proc antenna_plant {lef pin name value {add {}}} {
    set re "(\n  PIN $pin\n.*?)(\n    $name (\[^\n\]*) ;)(.*?\n  END $pin\n)"
    if {$add ne ""} {
        set re2 "(\n  PIN $pin\n.*?\n    USE SIGNAL ;)"
        check {[regsub $re2 $lef "\\1\n    $name $add ;" out] == 1} "no USE line in PIN $pin"
        return $out
    }
    check {[regexp $re $lef -> a line v b]} "no $name line in PIN $pin"
    switch -- $value {
        -delete- { set line "" }
        -twice-  { set line "$line$line" }
        default  { set line "\n    $name $value ;" }
    }
    check {[regsub $re $lef "\\1[string map {\\ \\\\ & \\&} $line]\\4" out] == 1} "PIN $pin: $name not replaced"
    return $out
}

foreach bc [odax::built_cells] {
    # The committed LEF agrees with the netlist on every signal port, and
    # the gate says so.
    test lef_pins.antenna_real_passes.$bc [list apply {{cell} {
        lassign [antenna_inputs $cell] lef spice
        set p [odax::views::antenna_problems $lef $spice $cell n]
        check {$p eq {}} $p
        set sig [llength [lsearch -all -inline -not -regexp [odax::views::expected_ports $cell] {^VDD$|^VSS$}]]
        check {$n == $sig} "$n signal pins judged, $sig signal ports"
        set v [odax::check::lef_gate $cell [file join $::t::root build cells $cell $cell.gds] [odax::build tmp antenna_real_$cell]]
        check {[dict get $v verdict] eq "PASS"} [dict get $v detail]
        check {[string match "*antenna areas of the $sig signal pins as the extracted netlist's" [dict get $v detail]]} [dict get $v detail]
    }} $bc]

    # Each antenna line of each signal pin, one at a time: moved just past
    # the tolerance on each side fails naming that pin alone, just inside
    # passes; removed or written twice fails; an area the netlist does not
    # have (a gate area on an output, a diffusion area on an input that
    # reaches none) fails; a line that does not read fails.
    test lef_pins.antenna_planted.$bc [list apply {{cell} {
        lassign [antenna_inputs $cell] lef spice
        set tol [odax::spec tolerance lef_antenna_abs]
        set want [odax::views::antenna_from_netlist $spice $cell]
        set have [odax::views::lef_antenna $lef]
        set planted 0
        dict for {pin w} $want {
            foreach {key name} {gate ANTENNAGATEAREA diff ANTENNADIFFAREA} {
                set a [dict get $w $key]
                if {$a == 0} {
                    set t [antenna_plant $lef $pin $name {} 0.100000]
                    set p [odax::views::antenna_problems $t $spice $cell]
                    check {[llength $p] == 1 && [string match "$cell pin $pin: $name 0.100000 um2 in the LEF, but its net reaches no *" [lindex $p 0]]} "$name added to $pin: $p"
                    continue
                }
                set v [lindex [dict get $have $pin $key] 0]
                foreach {f bad} {1.1 1 -1.1 1 0.9 0 -0.9 0} {
                    set nv [format %.6f [expr {$a + $f * $tol}]]
                    set p [odax::views::antenna_problems [antenna_plant $lef $pin $name $nv] $spice $cell]
                    if {$bad} {
                        check {[llength $p] == 1 && [string match "$cell pin $pin: $name $nv um2, the extracted netlist gives *" [lindex $p 0]]} "$pin $name $v -> $nv: $p"
                    } else {
                        check {$p eq {}} "$pin $name $v -> $nv (inside the tolerance): $p"
                    }
                }
                set p [odax::views::antenna_problems [antenna_plant $lef $pin $name -delete-] $spice $cell]
                check {[llength $p] == 1 && [string match "$cell pin $pin: no $name in the LEF; *" [lindex $p 0]]} "$pin $name removed: $p"
                set p [odax::views::antenna_problems [antenna_plant $lef $pin $name -twice-] $spice $cell]
                check {[llength $p] == 1 && [string match "$cell pin $pin: $name given 2 times" [lindex $p 0]]} "$pin $name twice: $p"
                must_raise { odax::views::antenna_problems [antenna_plant $lef $pin $name x0.5] $spice $cell }
                incr planted
            }
        }
        check {$planted > 0} "no antenna line planted"
        # an area on a supply pin; a signal pin's PIN block taken out
        check {[regsub "(\n  PIN VDD\n    DIRECTION INOUT ;\n    USE POWER ;)" $lef "\\1\n    ANTENNADIFFAREA 0.100000 ;" t] == 1} "no PIN VDD block"
        set p [odax::views::antenna_problems $t $spice $cell]
        check {[llength $p] == 1 && [string match "$cell pin VDD: antenna areas on a PIN that is no signal port*" [lindex $p 0]]} "an area on VDD: $p"
        set o [lindex [dict get [odax::spec cells $cell] outputs] 0]
        check {[regsub "\n  PIN $o\n.*?\n  END $o\n" $lef "\n" t] == 1} "no PIN $o block"
        set p [odax::views::antenna_problems $t $spice $cell]
        check {[llength $p] == 1 && [lindex $p 0] eq "$cell pin $o: no PIN in the LEF"} "PIN $o taken out: $p"
    }} $bc]
}

# DIRECTION and USE of each PIN, one pin at a time on every drawn cell:
# changed to each other value a LEF may give, removed or written twice
# fails naming that pin alone; the committed LEF passes.
foreach bc [odax::built_cells] {
    test lef_pins.direction_use_planted.$bc [list apply {{cell} {
        set lef [committed_lef $cell]
        check {[odax::views::pin_attr_problems $lef $cell] eq {}} [odax::views::pin_attr_problems $lef $cell]
        foreach pin [odax::views::expected_ports $cell] {
            set re "(\n  PIN $pin\n    DIRECTION )(\\S+)( ;\n    USE )(\\S+)( ;\n)"
            check {[regexp $re $lef -> - dir - use -]} "no DIRECTION and USE lines in PIN $pin"
            set cases {}
            foreach d {INPUT OUTPUT INOUT FEEDTHRU} {
                if {$d ne $dir} { lappend cases "\\1$d\\3$use\\5" "DIRECTION $d, expected $dir" }
            }
            foreach u {SIGNAL POWER GROUND CLOCK ANALOG} {
                if {$u ne $use} { lappend cases "\\1$dir\\3$u\\5" "USE $u, expected $use" }
            }
            lappend cases "\\1$dir ;\n    DIRECTION $dir\\3$use\\5" "DIRECTION given 2 times"
            lappend cases "\\1$dir\\3$use ;\n    USE $use\\5" "USE given 2 times"
            foreach {sub want} $cases {
                check {[regsub $re $lef $sub t] == 1} "PIN $pin not changed"
                set p [odax::views::pin_attr_problems $t $cell]
                check {[llength $p] == 1 && [lindex $p 0] eq "$cell pin $pin: $want"} "$pin -> $want: $p"
            }
            foreach key {DIRECTION USE} {
                check {[regsub "(\n  PIN $pin\n(?:    \[^\n\]*\n)*?)    $key \\S+ ;\n" $lef {\1} t] == 1} "no $key line in PIN $pin"
                set p [odax::views::pin_attr_problems $t $cell]
                check {[llength $p] == 1 && [string match "$cell pin $pin: no $key *" [lindex $p 0]]} "$pin without $key: $p"
            }
            check {[regsub "\n  PIN $pin\n.*?\n  END $pin\n" $lef "\n" t] == 1} "no PIN $pin block"
            set p [odax::views::pin_attr_problems $t $cell]
            check {$p eq [list "$cell pin $pin: no PIN in the LEF"]} "PIN $pin taken out: $p"
        }
    }} $bc]
}

# The checker's case c-lefantenna (tests/fixtures/c-lefantenna): the views
# step that leaves the antenna lines out, and the committed LEFs without
# them, on a copy.  views fails on every drawn cell naming each signal
# pin; with the step restored and this project's views seeded (so that
# views does not run again), the LEF pin gate of `check` fails on every
# drawn cell, naming each signal pin.
test lef_pins.fixture_lef_no_antenna {
    set cells [odax::built_cells]
    foreach c $cells { need_pex $c }
    set d [project_copy lef_antenna_fixture]
    apply_fixture $d c-lefantenna/lef_no_antenna.patch
    foreach c $cells {
        set r [odax_cmd -dir $d views $c]
        one_line_error $r "*LEF of $c: *"
        foreach pin [lsearch -all -inline -not -regexp [odax::views::expected_ports $c] {^VDD$|^VSS$}] {
            check {[regexp "$c pin $pin: no ANTENNA(GATE|DIFF)AREA in the LEF" [dict get $r err]]} "views of $c does not name pin $pin: [dict get $r err]"
        }
    }
    # the gate on the committed LEFs of the copy
    file copy -force [file join $::t::root tcl odax views.tcl] [file join $d tcl odax views.tcl]
    foreach c $cells {
        set out [file join $d build cells $c]
        file delete -force $out
        file mkdir $out
        foreach f [odax::views::outputs $c] { file copy -force $f $out }
    }
    set r [odax_cmd -dir $d check {*}$cells -only lef]
    check {[dict get $r rc] != 0} "check -only lef passed LEFs without antenna areas"
    foreach c $cells {
        check {[regexp -line "^$c: LEF pins\\s+FAIL\\s+antenna areas: (.*)\$" [dict get $r out] -> det]} "no failing LEF pins line of $c: [dict get $r out]"
        foreach pin [lsearch -all -inline -not -regexp [odax::views::expected_ports $c] {^VDD$|^VSS$}] {
            check {[regexp "$c pin $pin: no ANTENNA(GATE|DIFF)AREA in the LEF" $det]} "the gate does not name $c pin $pin: $det"
        }
    }
}

# The netlist's side: its units read, a pass transistor's gate and
# source both counted on the nets they touch, a diffusion shared by two
# devices counted once a device; a card without its areas, an unread
# value or a missing netlist fails.
test lef_pins.antenna_netlist_reading {
    foreach {v k want} {0.74u length 0.74 740n length 0.74 7.4e-7 length 0.74
                        0.2516p area 0.2516 251.6f area 0.2516 2.516e-13 area 0.2516} {
        check {abs([odax::views::spice_um $v $k] - $want) < 1e-12} "$v ($k): [odax::views::spice_um $v $k]"
    }
    foreach v {0.74x abc {} 1..2u} { must_raise { odax::views::spice_um $v length } }
    set sp ".subckt tst Y A B VDD VSS\nM1 Y A n1 VSS sg13_lv_nmos w=0.5u l=0.13u\n+ ad=0.1p pd=1u as=0.05p ps=1u\nM2 n1 B Y VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.05p as=0.1p\nM3 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.2p as=0.3p\n.ends\n"
    set a [odax::views::antenna_from_netlist $sp tst]
    check {[dict keys $a] eq {Y A B}} [dict keys $a]
    check {abs([dict get $a A gate] - (0.5 + 1.0) * 0.13) < 1e-12} [dict get $a A gate]
    check {abs([dict get $a B gate] - 0.4 * 0.13) < 1e-12} [dict get $a B gate]
    check {abs([dict get $a Y diff] - (0.1 + 0.1 + 0.2)) < 1e-12} [dict get $a Y diff]
    check {[dict get $a Y gate] == 0 && [dict get $a A diff] == 0} $a
    # B: a gate and a source on one net (a pass transistor's input)
    set sp2 [string map {"M2 n1 B Y" "M2 B B Y"} $sp]
    set a2 [odax::views::antenna_from_netlist $sp2 tst]
    check {abs([dict get $a2 B diff] - 0.05) < 1e-12 && abs([dict get $a2 B gate] - 0.052) < 1e-12} $a2
    must_raise { odax::views::antenna_from_netlist [string map {"ad=0.05p " ""} $sp] tst }
    must_raise { odax::views::antenna_from_netlist [string map {"w=1u" "w=1x"} $sp] tst }
    must_raise { odax::views::antenna_from_netlist [string map {"as=0.3p" "as"} $sp] tst }
    must_raise { odax::views::antenna_from_netlist $sp other }
    # a netlist whose device on pin A is gone: A's gate area falls short
    set cell $::cell
    lassign [antenna_inputs $cell] lef spice
    set lines [split $spice \n]
    set k [lsearch -regexp $lines "^M\\S+ \\S+ A "]
    check {$k >= 0} "no device with its gate on A"
    set cut [lreplace $lines $k $k]
    if {[string match "+*" [lindex $cut $k]]} { set cut [lreplace $cut $k $k] }
    set p [odax::views::antenna_problems $lef [join $cut \n] $cell]
    check {[llength $p] == 1 && [string match "$cell pin A: ANTENNAGATEAREA * um2, the extracted netlist gives *" [lindex $p 0]]} $p
    # the gate without the netlist
    set dir [odax::build tmp antenna_nonet]
    file delete -force $dir
    file mkdir $dir
    file copy -force [file join $::t::root build cells $cell $cell.gds] $dir
    set v [odax::check::lef_gate $cell [file join $dir $cell.gds] [file join $dir gate]]
    check {[dict get $v verdict] eq "FAIL" && [string match "missing *${cell}_lvs.spice*" [dict get $v detail]]} [dict get $v detail]
}
