# The views step (tcl/odax/views.tcl, magic/views.tcl), for every drawn cell
# (odax::built_cells): regenerated views equal the committed ones (its LEF
# and cdl/odax.cdl, the concatenation of every drawn cell's CDL), the
# extracted netlists have the cell's pins in the specification's order and
# the CDL's device count, a committed LEF with a pin moved
# (tests/cases/<cell>/fault_lef_pin_moved.patch) differs from the
# regenerated one, and the cell's drawing script magic/draw_<cell>.tcl
# reproduces its committed .mag (every line but Magic's timestamp line; a
# changed rectangle and a missing output fail the same comparison).  For
# odax_ha_1 alone: a wrong name, a missing layout, a missing Magic or a
# Magic run that writes nothing gives one line on stderr, a non-zero exit,
# and leaves the committed views as they were.  Short Magic runs: 6 s in
# all with two drawn cells (`taskset -c 0-3 tclsh tests/run.tcl
# test_20_views`).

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

# The committed views against the views of a cell regenerated in a copy.
# The committed text is read from git, so that a views step run earlier in
# this tree (it copies its outputs over lef/ and cdl/) cannot turn the
# comparison into one of a file with itself; the regenerated files are the
# ones in the copy's build/.  Returns the committed paths that differ.
proc regen_diff {d cell committed} {
    set r [odax_cmd -dir $d views $cell]
    check {[dict get $r rc] == 0} "views $cell failed: [dict get $r err]"
    set out [file join $d build cells $cell]
    set diff {}
    dict for {f text} $committed {
        set gen [file join $out [file tail $f]]
        check {[file isfile $gen]} "views wrote no $gen"
        if {$text ne [odax::read_file $gen]} { lappend diff $f }
    }
    return $diff
}

proc committed_views {cell} {
    return [dict create lef/$cell.lef [committed lef/$cell.lef] cdl/odax.cdl [committed cdl/odax.cdl]]
}

# A Magic .mag text against another: "" when every line but the timestamp
# line is equal, else what differs.  Both must be whole Magic layouts (a
# first line "magic", a timestamp line, a last line "<< end >>").
proc mag_diff {gen ref} {
    set out {}
    foreach {what t} [list generated $gen committed $ref] {
        set ls [split [string trimright $t \n] \n]
        if {[lindex $ls 0] ne "magic" || [lindex $ls end] ne "<< end >>"} {
            return "the $what text is not a whole Magic layout"
        }
        set ts [lsearch -all -regexp $ls {^timestamp \d+$}]
        if {[llength $ts] != 1} { return "the $what text has [llength $ts] timestamp lines" }
        lappend out [lreplace $ls $ts $ts] $ts
    }
    lassign $out g gts r rts
    if {$gts != $rts} { return "timestamp line at line [expr {$gts + 1}] (generated) and [expr {$rts + 1}] (committed)" }
    if {[llength $g] != [llength $r]} { return "[llength $g] lines generated, [llength $r] committed (timestamp left out)" }
    set n 0
    foreach a $g b $r {
        incr n
        if {$a ne $b} { return "line $n (timestamp left out): generated '$a', committed '$b'" }
    }
    return ""
}

# The same on two files: a missing or empty generated file fails.
proc mag_compare {gen ref} {
    if {![file isfile $gen] || [file size $gen] == 0} { return "no layout written: [file tail $gen] is missing or empty" }
    if {![file isfile $ref]} { return "no committed layout $ref" }
    return [mag_diff [odax::read_file $gen] [odax::read_file $ref]]
}

# Runs magic/draw_<cell>.tcl in the project copy d (from its root, as the
# script's header says) with ODAX_MAG_OUT set to a scratch path; returns
# the path of the .mag it was to write.
proc draw_run {d cell} {
    set script [file join $d magic draw_$cell.tcl]
    check {[file isfile $script]} "no magic/draw_$cell.tcl"
    set scratch [file join $d build draw]
    file mkdir $scratch
    set out [file join $scratch $cell]
    file delete -force $out.mag
    set rc [file join [odax::pdk] libs.tech magic ihp-sg13g2.magicrc]
    set log [file join $scratch $cell.log]
    set saved [array get ::env ODAX_MAG_OUT]
    set ::env(ODAX_MAG_OUT) $out
    set pwd [pwd]
    cd $d
    set code [catch {odax::run $log timeout 600 magic -dnull -noconsole -rcfile $rc $script < /dev/null} erc]
    cd $pwd
    if {[llength $saved]} { set ::env(ODAX_MAG_OUT) [lindex $saved 1] } else { unset ::env(ODAX_MAG_OUT) }
    check {!$code && $erc == 0} "magic draw_$cell.tcl exited with [expr {$code ? $erc : "code $erc"}] (log $log)"
    return $out.mag
}

foreach bc [odax::built_cells] {
    test views.regenerated_equal_committed.$bc [list apply {{cell} {
        set d [project_copy views_regen_$cell]
        set diff [regen_diff $d $cell [committed_views $cell]]
        check {$diff eq {}} "regenerated [join $diff {, }] differs from the committed one"
        foreach f [list $cell.gds ${cell}_lvs.spice ${cell}_pex.spice] {
            set p [file join $d build cells $cell $f]
            check {[file isfile $p] && [file size $p] > 0} "views wrote no $f"
        }
    }} $bc]

    # The same comparison fails on a committed LEF with a pin moved (the
    # damaged copy of tests/cases/<cell>/fault_lef_pin_moved.patch).
    test views.regenerated_differs_from_moved_pin.$bc [list apply {{cell} {
        set d [project_copy views_moved_$cell]
        apply_patch $d [cell_patch $cell fault_lef_pin_moved]
        set c [committed_views $cell]
        dict set c lef/$cell.lef [odax::read_file [file join $d lef $cell.lef]]
        check {[dict get $c lef/$cell.lef] ne [committed lef/$cell.lef]} "the patch changed nothing"
        set diff [regen_diff $d $cell $c]
        check {$diff eq [list lef/$cell.lef]} "differing views: {$diff}, expected the LEF alone"
    }} $bc]

    # Ports in the specification's order (outputs, inputs, VDD, VSS) in the
    # LVS and the parasitic netlist; as many devices as the cell's CDL.
    test views.netlists_ports_and_devices.$bc [list apply {{cell} {
        set d [file join [odax::build tmp] views_regen_$cell build cells $cell]
        set sc [odax::spec cells $cell]
        set want [concat [dict get $sc outputs] [dict get $sc inputs] VDD VSS]
        check {[odax::views::expected_ports $cell] eq $want} "expected ports [odax::views::expected_ports $cell], the specification's $want"
        set cdl [odax::read_file [file join $::t::root cells $cell $cell.cdl]]
        check {[odax::views::subckt_ports $cdl $cell] eq $want} "CDL ports [odax::views::subckt_ports $cdl $cell]"
        set ncdl [llength [odax::views::device_lines $cdl $cell M]]
        check {$ncdl > 0} "the CDL of $cell has no device"
        check {[file isfile [file join $d ${cell}_lvs.spice]]} "no LVS netlist in $d (views.regenerated_equal_committed.$cell builds it)"
        set lvs [odax::read_file [file join $d ${cell}_lvs.spice]]
        check {[odax::views::subckt_ports $lvs $cell] eq $want} "LVS netlist ports [odax::views::subckt_ports $lvs $cell]"
        check {[llength [odax::views::device_lines $lvs $cell M]] == $ncdl} "LVS netlist: [llength [odax::views::device_lines $lvs $cell M]] devices, CDL $ncdl"
        set pex [odax::read_file [file join $d ${cell}_pex.spice]]
        check {[odax::views::subckt_ports $pex $cell] eq $want} "pex ports"
        set x [odax::views::device_lines $pex $cell X]
        check {[llength $x] == $ncdl} "pex has [llength $x] X devices, CDL $ncdl"
        foreach l $x {
            check {[regexp {\ssg13_lv_[np]mos\s} $l]} "pex device line: $l"
        }
        check {[llength [odax::views::device_lines $pex $cell C]] > 0} "pex has no C"
        check {[llength [odax::views::device_lines $pex $cell R]] > 0} "pex has no R"
    }} $bc]

    # The committed LEF reads back, and its width is the layout's fixed
    # bounding box (its FIXED_BBOX property, in Magic units scaled by the
    # row height over the box height), a whole number of sites.
    test views.committed_lef_reads_back.$bc [list apply {{cell} {
        set lef [odax::read_file [file join $::t::root lef $cell.lef]]
        odax::views::check_lef $lef $cell
        regexp {SIZE ([0-9.]+) BY ([0-9.]+)} $lef -> w h
        set mag [odax::read_file [file join $::t::root cells $cell $cell.mag]]
        check {[regexp -line {^string FIXED_BBOX 0 0 (\d+) (\d+)$} $mag -> bw bh]} "no FIXED_BBOX in the .mag"
        set unit [expr {[odax::spec row height] / double($bh)}]
        check {abs($w - $bw * $unit) < 1e-6} "LEF width $w, layout box [expr {$bw * $unit}]"
        set sites [expr {$w / [odax::spec row site_width]}]
        check {abs($sites - round($sites)) < 1e-6 && $sites >= 1} "width $w is $sites sites"
    }} $bc]

    # The drawing script is the layout's source: run into a scratch file,
    # its .mag equals the committed one but for the timestamp line.
    if {[file isfile [file join $::t::root magic draw_$bc.tcl]]} {
        test views.draw_script_reproduces_mag.$bc [list apply {{cell} {
            set d [project_copy views_draw_$cell]
            set committed_mag [odax::read_file [file join $d cells $cell $cell.mag]]
            set gen [draw_run $d $cell]
            set why [mag_compare $gen [file join $::t::root cells $cell $cell.mag]]
            check {$why eq ""} "magic/draw_$cell.tcl does not reproduce cells/$cell/$cell.mag: $why"
            check {[odax::read_file [file join $d cells $cell $cell.mag]] eq $committed_mag} "the script wrote over the copy's committed .mag"
        }} $bc]
    }
}

# Every drawn cell has its drawing script.
test views.every_cell_has_draw_script {
    foreach c [odax::built_cells] {
        check {[file isfile [file join $::t::root magic draw_$c.tcl]]} "no magic/draw_$c.tcl for drawn cell $c"
    }
}

# The comparison itself: equal texts with another timestamp pass; one rect
# line changed, a line added or removed, a cut or empty text, a missing
# timestamp line, and the output of a script run that wrote nothing fail.
test views.mag_diff_cases {
    set ref [odax::read_file [file join $::t::root cells $cell $cell.mag]]
    check {[mag_diff $ref $ref] eq ""} "a layout against itself: [mag_diff $ref $ref]"
    set t2 [regsub -line {^timestamp \d+$} $ref {timestamp 1}]
    check {$t2 ne $ref && [mag_diff $t2 $ref] eq ""} "another timestamp: [mag_diff $t2 $ref]"
    # one rect line changed (its last coordinate one unit more), each order
    check {[regexp -line -indices {^rect -?\d+ -?\d+ -?\d+ (-?\d+)$} $ref -> idx]} "no rect line"
    lassign $idx a b
    set v [string range $ref $a $b]
    set t3 [string replace $ref $a $b [expr {$v + 1}]]
    check {[string match "line * generated 'rect *', committed 'rect *'" [mag_diff $t3 $ref]]} "one rect changed: [mag_diff $t3 $ref]"
    check {[mag_diff $ref $t3] ne ""} "one rect changed (other order) passed"
    # a line added, a line removed
    set t4 [string replace $ref $a $b "$v\nrect 0 0 1 1"]
    check {[mag_diff $t4 $ref] ne "" && [mag_diff $ref $t4] ne ""} "a rect line added passed"
    set ls [split $ref \n]
    set i [lsearch -regexp $ls {^rect }]
    set t5 [join [lreplace $ls $i $i] \n]
    check {[mag_diff $t5 $ref] ne ""} "a rect line removed passed"
    # cut, empty, no timestamp line
    check {[mag_diff [string range $ref 0 [expr {[string length $ref] / 2}]] $ref] ne ""} "a cut layout passed"
    check {[mag_diff "" $ref] ne ""} "an empty text passed"
    check {[mag_diff [regsub -line {^timestamp \d+\n} $ref {}] $ref] ne ""} "a layout without a timestamp line passed"
}

# The comparison on files: a copy of the committed .mag with one rect line
# changed fails, the unchanged copy passes, a missing or empty output fails.
test views.mag_compare_files {
    set dir [file join [odax::build tmp] views_magcmp]
    file delete -force $dir
    file mkdir $dir
    set ref [file join $::t::root cells $cell $cell.mag]
    set txt [odax::read_file $ref]
    odax::write_file [file join $dir same.mag] $txt
    check {[mag_compare [file join $dir same.mag] $ref] eq ""} [mag_compare [file join $dir same.mag] $ref]
    check {[regexp -line -indices {^rect -?\d+ -?\d+ (-?\d+) -?\d+$} $txt -> idx]} "no rect line"
    lassign $idx a b
    odax::write_file [file join $dir onerect.mag] [string replace $txt $a $b [expr {[string range $txt $a $b] + 2}]]
    set why [mag_compare [file join $dir onerect.mag] $ref]
    check {[string match "line * generated 'rect *', committed 'rect *'" $why]} "one rect line changed: '$why'"
    check {[mag_compare [file join $dir none.mag] $ref] ne ""} "a missing output passed"
    odax::write_file [file join $dir empty.mag] ""
    check {[mag_compare [file join $dir empty.mag] $ref] ne ""} "an empty output passed"
}

# A drawing script that writes no layout (tests/cases/draw_no_save.patch:
# the save line of magic/draw_finish.tcl taken out, in a copy) fails the
# comparison.
test views.draw_script_writes_nothing_fails {
    set d [project_copy views_draw_none]
    apply_patch $d draw_no_save.patch
    set gen [draw_run $d $cell]
    set why [mag_compare $gen [file join $::t::root cells $cell $cell.mag]]
    check {[string match "no layout written*" $why]} "a script run that saved nothing: '$why'"
    check {[odax::read_file [file join $d cells $cell $cell.mag]] eq [odax::read_file [file join $::t::root cells $cell $cell.mag]]} "the copy's committed .mag changed"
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

# The Via1 cuts that views adds to the LEF (odax::views::via1_cuts and
# add_cut_obs): a via1 area split into tiles is one cut, 0.005 um inside
# the area's edge; two areas are two cuts; an area smaller than a cut, an
# unparsed via1 line and a .mag without magscale 1 2 fail; the cuts go at
# the end of an OBS section, or into a new one before the macro's END.
test views.via1_cuts_and_obs {
    set mag "magic\ntech ihp-sg13g2\nmagscale 1 2\n<< metal1 >>\nrect 0 0 100 100\n<< via1 >>\nrect 1051 424 1091 428\nrect 1051 392 1089 424\nrect 1089 392 1091 424\nrect 1051 388 1091 392\nrect 31 626 71 666\n<< metal2 >>\nrect 0 0 10 10\n"
    set cuts [odax::views::via1_cuts $mag]
    check {$cuts eq {{5.260 1.945 5.450 2.135} {0.160 3.135 0.350 3.325}}} "cuts (by y, then x): $cuts"
    check {[odax::views::via1_cuts "magic\nmagscale 1 2\n<< metal1 >>\nrect 0 0 1 1\n"] eq {}} "a layout without via1 gave cuts"
    must_raise {odax::views::via1_cuts "magic\nmagscale 1 2\n<< via1 >>\nrect 0 0 39 40\n"}
    must_raise {odax::views::via1_cuts "magic\nmagscale 1 2\n<< via1 >>\nrect 0 0 40\n"}
    must_raise {odax::views::via1_cuts "magic\n<< via1 >>\nrect 0 0 40 40\n"}
    set lef "MACRO c\n  PIN A\n  END A\n  OBS\n      LAYER Metal1 ;\n        RECT 0 0 1 1 ;\n  END\nEND c\nEND LIBRARY\n"
    set t [odax::views::add_cut_obs $lef c {{0.1 0.2 0.29 0.39}}]
    check {[string first "        RECT 0 0 1 1 ;\n      LAYER Via1 ;\n        RECT 0.1 0.2 0.29 0.39 ;\n  END\nEND c\n" $t] >= 0} "cut not at the end of OBS: $t"
    set t [odax::views::add_cut_obs "MACRO c\n  PIN A\n  END A\nEND c\n" c {{0.1 0.2 0.29 0.39}}]
    check {[string first "  END A\n  OBS\n      LAYER Via1 ;\n        RECT 0.1 0.2 0.29 0.39 ;\n  END\nEND c\n" $t] >= 0} "no new OBS: $t"
    check {[odax::views::add_cut_obs $lef c {}] eq $lef} "no cut changed the LEF"
    must_raise {odax::views::add_cut_obs "MACRO c\n" c {{0.1 0.2 0.29 0.39}}}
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
