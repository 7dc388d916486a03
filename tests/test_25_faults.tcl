# The fixed list of damaged copies (fault_list in tests/lib.tcl) against
# tests/cases/<cell>/: every drawn cell has every patch of the list, each
# says in its first lines what it is, changes only its cell's files, and each applies
# to a project copy with no fuzz and no offset (a patch made for an older
# version of its file fails here, not as a fault that no longer lands where
# its header says).  A patch in tests/cases/<cell>/ that is not on the list
# fails too: the list is the whole set the per-cell tests run.  The tests
# that run each patch are in test_20_views, test_30_check, test_32_contact,
# test_35_lef_pins, test_40_char and test_50_func.  Run time: a few seconds
# (one project copy a cell, patch and patch -R for each).

test faults.list_is_fixed {
    set l [fault_list]
    check {[llength $l] == 18} "[llength $l] names on the fault list"
    check {[llength [lsort -unique $l]] == [llength $l]} "a name twice on the fault list"
    check {[cell_patch odax_fa_1 fault_inner_cut] eq "odax_fa_1/fault_inner_cut.patch"}
    check {[cell_patch odax_fa_1 fault_inner_cut.patch] eq "odax_fa_1/fault_inner_cut.patch"}
    must_raise { cell_patch odax_fa_1 fault_nokit }
}

# A patch given as a path that does not exist, or one that does not apply,
# fails apply_patch.
test faults.apply_patch_fails_on_missing_or_stale {
    set d [project_copy faults_bad]
    set m [must_raise { apply_patch $d odax_ha_1/no_such.patch }]
    check {[string match "missing patch*" $m]} $m
    # a patch of odax_ha_1 whose context names lines the file does not hold
    # (apply_patch takes an absolute path too)
    set txt [patch_text [cell_patch odax_ha_1 fault_lvs_w]]
    set txt [string map {"MP2 CO N1 VDD" "MP2 CO N9 VDD"} $txt]
    check {[string first "MP2 CO N9 VDD" $txt] >= 0} "the context line to change is not in the patch"
    set p [file join [odax::build tmp] faults_stale.patch]
    odax::write_file $p $txt
    set rc [catch { apply_patch $d $p } m]
    check {$rc == 1 && [string match "*does not apply*" $m]} "a patch with a wrong context applied: $m"
}

foreach cell [odax::built_cells] {
    test faults.every_patch_present.$cell [list apply {{cell} {
        set dir [file join $::t::root tests cases $cell]
        check {[file isdirectory $dir]} "no tests/cases/$cell/"
        set missing {}
        foreach n [concat [fault_list] [planted_faults_of $cell]] {
            if {![file isfile [file join $dir $n.patch]]} { lappend missing $n.patch }
        }
        check {![llength $missing]} "tests/cases/$cell/ lacks [join $missing {, }]"
        set extra {}
        foreach f [glob -nocomplain -directory $dir -tails *] {
            if {([file rootname $f] ni [fault_list] && [file rootname $f] ni [planted_faults_of $cell]) || [file extension $f] ne ".patch"} { lappend extra $f }
        }
        check {![llength $extra]} "tests/cases/$cell/ holds files not on the fault list: [join $extra {, }]"
    }} $cell]

    # Each patch: a header that says it is a deliberate test bug or a test
    # case; it changes files of its cell only (its sources, its LEF, the
    # Liberty files); it applies with no fuzz and no offset, changes them,
    # and reverses to them.
    test faults.every_patch_applies.$cell [list apply {{cell} {
        set d [project_copy faults_$cell]
        set bad {}
        foreach n [concat [fault_list] [planted_faults_of $cell]] {
            set rel [cell_patch $cell $n]
            if {[catch {
                set h [patch_header $rel]
                if {![regexp {^(Deliberate test bug|Deliberate test change, not a bug|Test case \([^)]*\), not a bug)} $h]} {
                    error "its first line does not say it is a deliberate test bug or a test case"
                }
                set files [dict get [patch_lines $rel] files]
                if {![llength $files]} { error "no file in it" }
                foreach f $files {
                    if {![string match "cells/$cell/*" $f] && $f ni [list lef/$cell.lef lib/odax_[odax::libname typ].lib lib/odax_[odax::libname slow].lib]} {
                        error "it changes $f, not a file of $cell"
                    }
                }
                set before [lmap f $files {odax::read_file [file join $d $f]}]
                set p [file join $::t::root tests cases $rel]
                set out [exec patch -p1 --forward --batch --fuzz=0 -d $d -i $p]
                if {[regexp -nocase {offset|fuzz} $out]} { error "applies only with an offset or fuzz: $out" }
                if {[lmap f $files {odax::read_file [file join $d $f]}] eq $before} { error "changes nothing" }
                exec patch -p1 -R --batch --fuzz=0 -d $d -i $p
                if {[lmap f $files {odax::read_file [file join $d $f]}] ne $before} { error "does not reverse to the committed files" }
            } msg]} {
                lappend bad "$n: [lindex [split $msg \n] 0]"
            }
        }
        check {![llength $bad]} "[llength $bad] patches of $cell: [join $bad { | }]"
    }} $cell]
}
