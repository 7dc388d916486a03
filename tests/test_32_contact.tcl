# Damaged copy (odax product requirements, section 7): the only contact of a
# node removed.  The poly contact under odax_ha_1's A pin is the one contact
# between the pin's Metal1 and the poly of both A gates; without it LVS must
# fail.  The copy is rebuilt from source by the check step (views first).
set cell odax_ha_1

test contact.only_polycont_of_A_is_single {
    # the patch removes a contact that is the only one on its node: the
    # polycont section holds exactly one rect under the A label
    set mag [odax::read_file [file join $::t::root cells $cell $cell.mag]]
    regexp {<< polycont >>\n(.*?)\n<< } $mag -> pcs
    regexp -line {^rlabel metal1 (\d+) (\d+) (\d+) (\d+) 0 A$} $mag -> lx0 ly0 lx1 ly1
    set under 0
    foreach line [split $pcs \n] {
        lassign $line - x0 y0 x1 y1
        if {$x1 > $lx0 && $x0 < $lx1 && $y1 > $ly0 && $y0 < $ly1} { incr under }
    }
    check {$under == 1} "$under poly contacts under the A label"
}

test contact.removed_fails_lvs {
    set d [project_copy contact_removed]
    apply_patch $d fault_contact_removed.patch
    set r [odax_cmd -dir $d check $cell -only lvs]
    check {[dict get $r rc] != 0} "check -only lvs passed with A's only contact removed"
    check {[regexp -line {^LVS cell\s+FAIL} [dict get $r out]]} "LVS cell did not fail: [dict get $r out]"
}
