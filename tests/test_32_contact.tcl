# Damaged copy (odax product requirements, section 7): the only contact of a
# node removed, for every drawn cell (tests/cases/<cell>/fault_contact_removed
# .patch).  The patch removes one poly contact of the cell's .mag; the test
# finds which one, finds the pin label over it, and shows that it is the
# only poly contact under that label (the one contact between the pin's
# Metal1 and the poly of its gates); the pin named in the patch's header is
# that pin.  Without it LVS must fail.  The damaged cell is rebuilt from
# source by the check step (views first); the copy holds this project's
# views of the other drawn cells, which the array places (seed_views,
# tests/lib.tcl).
# lane: contact 1 (tests/run.tcl: the files of a lane run one after another,
#   lanes side by side; here: its own copies)

# Rectangles of one section (<< polycont >>, ...) of a .mag text.
proc mag_rects {mag layer} {
    check {[regexp "<< $layer >>\n(.*?)\n<< " $mag -> body]} "no << $layer >> section"
    set out {}
    foreach line [split $body \n] {
        check {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} "not a rect line in << $layer >>: $line"
        lappend out [list $x0 $y0 $x1 $y1]
    }
    return $out
}

proc overlaps {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [expr {$ax1 > $bx0 && $ax0 < $bx1 && $ay1 > $by0 && $ay0 < $by1}]
}

# {pin rect} of the poly contact that the patch of a cell removes; fails
# unless it removes exactly one rect line of the polycont section and adds
# nothing, and the rect lies under exactly one pin label.
proc removed_contact {cell} {
    set rel [cell_patch $cell fault_contact_removed]
    set pl [patch_lines $rel]
    check {[dict get $pl files] eq [list cells/$cell/$cell.mag]} "the patch changes [dict get $pl files]"
    check {[llength [dict get $pl added]] == 0} "the patch adds lines: [dict get $pl added]"
    check {[llength [dict get $pl removed]] == 1} "the patch removes [llength [dict get $pl removed]] lines"
    set line [lindex [dict get $pl removed] 0]
    check {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} "removed line: $line"
    set rect [list $x0 $y0 $x1 $y1]
    set mag [odax::read_file [file join $::t::root cells $cell $cell.mag]]
    check {$rect in [mag_rects $mag polycont]} "the removed rect $rect is not a poly contact of $cell"
    set pins {}
    foreach {- a b c d name} [regexp -all -inline -line {^rlabel metal1 (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $mag] {
        if {[overlaps $rect [list $a $b $c $d]]} { lappend pins $name [list $a $b $c $d] }
    }
    check {[llength $pins] == 2} "the removed contact lies under the labels {[dict keys $pins]}, not one"
    return [list [lindex $pins 0] [lindex $pins 1] $rect]
}

foreach bc [odax::built_cells] {
    test contact.only_polycont_of_pin_is_single.$bc [list apply {{cell} {
        lassign [removed_contact $cell] pin lbox rect
        set sc [odax::spec cells $cell]
        check {$pin in [dict get $sc inputs]} "the removed contact is under $pin, not an input pin"
        set mag [odax::read_file [file join $::t::root cells $cell $cell.mag]]
        set under {}
        foreach r [mag_rects $mag polycont] {
            if {[overlaps $r $lbox]} { lappend under $r }
        }
        check {[llength $under] == 1 && [lindex $under 0] eq $rect} "poly contacts under the $pin label: $under"
        set h [patch_header [cell_patch $cell fault_contact_removed]]
        check {[regexp {under the\s+(\S+)\s+pin} $h -> hp] && $hp eq $pin} "the patch header names pin [expr {[info exists hp] ? $hp : {none}}], the removed contact is under $pin"
    }} $bc]

    test contact.removed_fails_lvs.$bc [list apply {{cell} {
        set pin [lindex [removed_contact $cell] 0]
        set d [project_copy contact_removed_$cell]
        apply_patch $d [cell_patch $cell fault_contact_removed]
        seed_views $d [cell_patch $cell fault_contact_removed]
        set r [odax_cmd -dir $d check $cell -only lvs]
        check {[dict get $r rc] != 0} "check -only lvs passed with $pin's only contact removed"
        check {[regexp -line {^LVS cell\s+FAIL} [dict get $r out]]} "LVS cell did not fail: [dict get $r out]"
    }} $bc]
}
