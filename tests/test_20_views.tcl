# The views step (tcl/odax/views.tcl, magic/views.tcl): regenerated views
# equal the committed ones, the extracted netlists have the cell's pins in
# order, and a wrong name, a missing layout, a missing Magic or a Magic run
# that writes nothing gives one line on stderr, a non-zero exit, and leaves
# the committed views as they were.  About 10 s (four short Magic runs).

source [file join $::t::root tcl odax views.tcl]
set cell odax_ha_1

# PATH without the folders that hold magic.
proc path_without_magic {} {
    set keep {}
    foreach d [split $::env(PATH) :] {
        if {$d ne "" && ![file executable [file join $d magic]]} { lappend keep $d }
    }
    return [join $keep :]
}

# The committed views against the views regenerated in a copy.  The
# committed text is read from git, so that a views step run earlier in this
# tree (it copies its outputs over lef/ and cdl/) cannot turn the comparison
# into one of a file with itself; the regenerated files are the ones in the
# copy's build/.  Returns the committed paths that differ.
proc regen_diff {d committed} {
    set r [odax_cmd -dir $d views $::cell]
    check {[dict get $r rc] == 0} "views failed: [dict get $r err]"
    set out [file join $d build cells $::cell]
    set diff {}
    dict for {f text} $committed {
        set gen [file join $out [file tail $f]]
        check {[file isfile $gen]} "views wrote no $gen"
        if {$text ne [odax::read_file $gen]} { lappend diff $f }
    }
    return $diff
}

proc committed_views {} {
    return [dict create lef/$::cell.lef [committed lef/$::cell.lef] cdl/odax.cdl [committed cdl/odax.cdl]]
}

test views.regenerated_equal_committed {
    set d [project_copy views_regen]
    set diff [regen_diff $d [committed_views]]
    check {$diff eq {}} "regenerated [join $diff {, }] differs from the committed one"
    foreach f [list $cell.gds ${cell}_lvs.spice ${cell}_pex.spice] {
        set p [file join $d build cells $cell $f]
        check {[file isfile $p] && [file size $p] > 0} "views wrote no $f"
    }
}

# The same comparison fails on a committed LEF with pin S moved (the damaged
# copy of tests/cases/fault_lef_pin_moved.patch).
test views.regenerated_differs_from_moved_pin {
    set d [project_copy views_moved]
    apply_patch $d fault_lef_pin_moved.patch
    set c [committed_views]
    dict set c lef/$cell.lef [odax::read_file [file join $d lef $cell.lef]]
    check {[dict get $c lef/$cell.lef] ne [committed lef/$cell.lef]} "the patch changed nothing"
    set diff [regen_diff $d $c]
    check {$diff eq [list lef/$cell.lef]} "differing views: {$diff}, expected the LEF alone"
}

test views.netlists_ports_and_devices {
    set d [file join [odax::build tmp] views_regen build cells $cell]
    set want [odax::views::expected_ports $cell]
    check {$want eq {S CO A B VDD VSS}} "expected ports $want"
    set cdl [odax::read_file [file join $::t::root cells $cell $cell.cdl]]
    set ncdl [llength [odax::views::device_lines $cdl $cell M]]
    check {$ncdl == 14} "CDL has $ncdl devices"
    set lvs [odax::read_file [file join $d ${cell}_lvs.spice]]
    check {[odax::views::subckt_ports $lvs $cell] eq $want}
    check {[llength [odax::views::device_lines $lvs $cell M]] == $ncdl} "LVS netlist device count"
    set pex [odax::read_file [file join $d ${cell}_pex.spice]]
    check {[odax::views::subckt_ports $pex $cell] eq $want} "pex ports"
    set x [odax::views::device_lines $pex $cell X]
    check {[llength $x] == $ncdl} "pex has [llength $x] X devices"
    foreach l $x {
        check {[regexp {\ssg13_lv_[np]mos\s} $l]} "pex device line: $l"
    }
    check {[llength [odax::views::device_lines $pex $cell C]] > 0} "pex has no C"
    check {[llength [odax::views::device_lines $pex $cell R]] > 0} "pex has no R"
}

test views.committed_lef_reads_back {
    set lef [odax::read_file [file join $::t::root lef $cell.lef]]
    odax::views::check_lef $lef $cell
    regexp {SIZE ([0-9.]+) BY} $lef -> w
    set sites [expr {round($w / [odax::spec row site_width])}]
    check {$sites == 11} "width $w is $sites sites"
}

test views.lef_clean_drops_gatpoly_only {
    set txt [join {
        "  PIN A"
        "    PORT"
        "      LAYER GatPoly ;"
        "        RECT 1.0 1.0 1.13 2.0 ;"
        "      LAYER Metal1 ;"
        "        RECT 3.0 1.5 3.5 1.8 ;"
        "    END"
        "  END A"
        "  OBS"
        "      LAYER Metal1 ;"
        "        RECT 0.6 1.5 2.1 1.8 ;"
        "      LAYER GatPoly ;"
        "        RECT 0.5 0.3 0.6 0.5 ;"
        "  END"
    } \n]
    set c [odax::views::lef_clean $txt]
    check {[string first GatPoly $c] < 0} "GatPoly left"
    check {[string first "RECT 1.0 1.0" $c] < 0 && [string first "RECT 0.5 0.3" $c] < 0} "poly rectangles left"
    check {[string first "RECT 3.0 1.5 3.5 1.8" $c] >= 0 && [string first "RECT 0.6 1.5 2.1 1.8" $c] >= 0} "Metal1 rectangles lost"
}

test views.subckt_ports_continuation {
    set t ".subckt c1 A B\n+ C D\nM1 a b c d n\n.ends\n"
    check {[odax::views::subckt_ports $t c1] eq {A B C D}}
    must_raise {odax::views::subckt_ports $t c2}
}

test views.unknown_cell {
    set before [sums $::t::root]
    set r [odax_cmd views nokit_ha_1]
    one_line_error $r
    check {[string match "*nokit_ha_1*" [dict get $r err]]} "error does not name the cell"
    check {[sums $::t::root] eq $before} "committed views changed"
}

test views.missing_mag {
    set d [project_copy views_nomag]
    file delete [file join $d cells $cell $cell.mag]
    set before [sums $d]
    set r [odax_cmd -dir $d views $cell]
    one_line_error $r
    check {[string match "*$cell.mag*" [dict get $r err]]} [dict get $r err]
    check {[sums $d] eq $before} "committed views changed"
}

test views.no_magic {
    set d [project_copy views_nomagic]
    set before [sums $d]
    set r [odax_cmd -dir $d -env [list PATH [path_without_magic]] views $cell]
    one_line_error $r
    check {[string match "*magic*" [dict get $r err]]} [dict get $r err]
    check {[sums $d] eq $before} "committed views changed"
}

test views.magic_writes_no_gds {
    set d [project_copy views_nogds]
    apply_patch $d views_no_gds.patch
    set before [sums $d]
    set r [odax_cmd -dir $d views $cell]
    one_line_error $r
    check {[string match "*wrote no $cell.gds*" [dict get $r err]]} [dict get $r err]
    check {[sums $d] eq $before} "committed views changed"
}

test views.cdl_library_is_concatenation {
    set txt [odax::read_file [file join $::t::root cdl odax.cdl]]
    check {[string match "\\* odax CDL library*" $txt]} "header"
    foreach c [odax::built_cells] {
        set one [string trim [odax::read_file [file join $::t::root cells $c $c.cdl]] \n]
        check {[string first $one $txt] >= 0} "cdl/odax.cdl lacks $c"
    }
}
