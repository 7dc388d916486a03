# The check step (tcl/odax/check.tcl) and its six gates: kit DRC on the cell
# and on the abutment array, netgen LVS of the cell and of the array, the
# XOR against the kit cells, and the LEF pins (their own tests are in
# tests/test_35_lef_pins.tcl).
#  - the real cell passes all six gates;
#  - damaged copies (patches in tests/cases): a Metal1 space below M1.b
#    fails both DRC gates with M1.b reported; a Metal1 shape past the cell
#    edge passes the lone-cell DRC and fails the array DRC; one device's W
#    or L, wider and narrower, just past the netgen tolerance fails LVS and
#    just inside it passes; S and CO swapped in the .SUBCKT line pass the
#    cell LVS (pins by name) and fail the array LVS (instances by position);
#  - the verdict parsers fail on truncated, garbled or empty reports (a DRC
#    report that lists no rule, or lacks a required rule group, or whose
#    log has no completion line), and on each term of their verdicts;
#  - a wrong name, a missing layout or a missing tool: one line on stderr,
#    a non-zero exit, committed views untouched;
#  - the XOR against the kit cells passes on the real cell and finds a kit
#    cell copied under another name in each of the four row orientations.
# Run time: three full-DRC checks (six kit DRC runs, two at a time on 3
# CPUs, 60-100 s per check on this machine), eight LVS-only checks of a few
# seconds each, and seconds for the rest: about 4 to 5 minutes in all.

source [file join $::t::root tcl odax views.tcl]
source [file join $::t::root tcl odax check.tcl]
set cell odax_ha_1
set cases [file join $::t::root tests cases]

# Verdict lines of a check run: dict title -> {verdict detail}.
proc verdicts {out} {
    set d {}
    foreach line [split $out \n] {
        if {[regexp {^(DRC cell|DRC array|LVS cell|LVS array|XOR kit|LEF pins)\s+(PASS|FAIL|NOT RUN)\s*(.*)$} $line -> g v rest]} {
            dict set d $g [list $v $rest]
        }
    }
    return $d
}

proc verdict {vd gate} {
    check {[dict exists $vd $gate]} "no verdict line for $gate"
    return [lindex [dict get $vd $gate] 0]
}

# A device's w or l in a CDL text, in nm.
proc cdl_prop {text dev prop} {
    if {![regexp -line "^$dev\\s.*\\s$prop=(\[0-9.\]+)(n|u)" $text -> v u]} { error "no $prop of $dev" }
    return [expr {$u eq "u" ? $v * 1000.0 : $v}]
}

# ---------------------------------------------------------------------------
# Verdict parsers on report text (tests/cases)
test check.drc_parser {
    set c [odax::check::drc_parse [odax::read_file $cases/drc_clean_lyrdb.xml]]
    check {[dict get $c items] eq {}} "clean report has items"
    check {[llength [dict get $c categories]] == 12} "clean report: [llength [dict get $c categories]] categories, not 12"
    check {"M1.c" in [dict get $c categories] && "pSD.b" in [dict get $c categories]} [dict get $c categories]
    set m [odax::check::drc_parse [odax::read_file $cases/drc_m1b_lyrdb.xml]]
    check {[dict get $m items] eq {M1.b}} "one M1.b item"
    set m [must_raise {odax::check::drc_parse [odax::read_file $cases/drc_truncated_lyrdb.xml]}]
    check {[string match "*not a complete*" $m]} $m
    must_raise {odax::check::drc_parse [odax::read_file $cases/drc_garbled_lyrdb.xml]}
    must_raise {odax::check::drc_parse ""}
    # a whole report whose items section is cut in the middle of an item
    set t [odax::read_file $cases/drc_m1b_lyrdb.xml]
    regsub {</item>} $t {} t
    must_raise {odax::check::drc_parse $t}
}

# The parts of a passing DRC verdict, from the committed cases: the clean
# report, the log of a whole run, exit code 0.
proc drc_clean {} {
    return [odax::check::drc_parse [odax::read_file $::cases/drc_clean_lyrdb.xml]]
}
proc drc_log {} {
    return [odax::read_file $::cases/drc_cell_pass_log.txt]
}

test check.drc_verdict_terms {
    set ok [drc_clean]
    # every term met
    set v [odax::check::drc_verdict 0 $ok [drc_log]]
    check {[dict get $v verdict] eq "PASS"} [dict get $v detail]
    # one item with exit code 0: fails on the item count
    set v [odax::check::drc_verdict 0 [dict replace $ok items {M1.b}] [drc_log]]
    check {[dict get $v verdict] eq "FAIL" && [string match "1 violations (M1.b x1)*" [dict get $v detail]]} [dict get $v detail]
    # no item with exit code 1: fails on the exit code
    set v [odax::check::drc_verdict 1 $ok [drc_log]]
    check {[dict get $v verdict] eq "FAIL" && [string match "*exit code 1*" [dict get $v detail]]} [dict get $v detail]
    set v [odax::check::drc_verdict 1 [dict replace $ok items {M1.b M1.b Cnt.b}] [drc_log]]
    check {[dict get $v verdict] eq "FAIL" && [dict get $v count] == 3}
    check {[lsort [dict get $v rules]] eq {Cnt.b M1.b}} [dict get $v rules]
}

# A run that checked no rule: a whole report database with empty categories
# and items, exit code 0 and a whole log.
test check.drc_empty_report_fails {
    set t [odax::read_file $cases/drc_clean_lyrdb.xml]
    regsub {<categories>.*</categories>} $t {<categories/>} t
    regsub {<items>.*</items>} $t {<items/>} t
    set rep [odax::check::drc_parse $t]
    check {[dict get $rep categories] eq {} && [dict get $rep items] eq {}} $rep
    set v [odax::check::drc_verdict 0 $rep [drc_log]]
    check {[dict get $v verdict] eq "FAIL"} "a report that lists no rule passed"
    check {[string match "*lists no rule*" [dict get $v detail]]} [dict get $v detail]
    # the same with the sections written open and empty
    regsub {<categories/>} $t "<categories>\n </categories>" t
    regsub {<items/>} $t "<items>\n </items>" t
    set v [odax::check::drc_verdict 0 [odax::check::drc_parse $t] [drc_log]]
    check {[dict get $v verdict] eq "FAIL"} "open empty sections passed"
}

# The report's categories but the log cut before its completion line.
test check.drc_log_without_completion_fails {
    set lines [split [string trimright [drc_log] \n] \n]
    set cut [join [lrange $lines 0 end-1] \n]
    check {![odax::check::drc_done $cut]} "the cut log still has its completion line"
    set v [odax::check::drc_verdict 0 [drc_clean] $cut]
    check {[dict get $v verdict] eq "FAIL"} "a log without its completion line passed"
    check {[string match "*no completion line*" [dict get $v detail]]} [dict get $v detail]
    # no log at all
    set v [odax::check::drc_verdict 0 [drc_clean] ""]
    check {[dict get $v verdict] eq "FAIL"} "an empty log passed"
}

# Each rule group missing alone, the others present: fails and names it.
test check.drc_each_group_required {
    set ok [drc_clean]
    foreach {group prefix} [odax::check::drc_groups] {
        set cats [lsearch -all -inline -not -glob [dict get $ok categories] $prefix*]
        check {[llength $cats] < [llength [dict get $ok categories]]} "the clean case holds no $group rule"
        set v [odax::check::drc_verdict 0 [dict replace $ok categories $cats] [drc_log]]
        check {[dict get $v verdict] eq "FAIL"} "a report without $group rules passed"
        check {[string match "report has no $group rules *" [dict get $v detail]]} "$group: [dict get $v detail]"
    }
    foreach g {Activ GatPoly Cont Metal1 NWell pSD} {
        check {$g in [dict keys [odax::check::drc_groups]]} "rule group $g is not required"
    }
}

test check.drc_missing_report {
    set dir [file join [odax::build tmp] check_norep]
    file delete -force $dir
    file mkdir $dir
    file copy -force $cases/drc_cell_pass_log.txt [file join $dir run_drc.out]
    set job [dict create rundir $dir log [file join $dir run_drc.out] chan [open |true r] error {}]
    set v [odax::check::drc_finish $job]
    check {[dict get $v verdict] eq "FAIL"} "a run without a report passed"
    check {[string match "*no report database*" [dict get $v detail]]} [dict get $v detail]
    # a report that does not parse
    file copy -force $cases/drc_truncated_lyrdb.xml [file join $dir x_full.lyrdb]
    set job [dict create rundir $dir log [file join $dir run_drc.out] chan [open |true r] error {}]
    set v [odax::check::drc_finish $job]
    check {[dict get $v verdict] eq "FAIL"} "a cut report passed"
    # the whole clean report and log pass through the same path
    file copy -force $cases/drc_clean_lyrdb.xml [file join $dir x_full.lyrdb]
    set job [dict create rundir $dir log [file join $dir run_drc.out] chan [open |true r] error {}]
    set v [odax::check::drc_finish $job]
    check {[dict get $v verdict] eq "PASS"} [dict get $v detail]
    # the same report with the log removed
    file delete [file join $dir run_drc.out]
    set job [dict create rundir $dir log [file join $dir run_drc.out] chan [open |true r] error {}]
    set v [odax::check::drc_finish $job]
    check {[dict get $v verdict] eq "FAIL"} "a run without its log passed"
}

test check.netgen_parser {
    set p [odax::check::netgen_verdict [odax::read_file $cases/netgen_match.out]]
    check {[dict get $p verdict] eq "PASS"} "a clean netgen report failed: [dict get $p detail]"
    foreach {f why} {
        netgen_property_errors    "real report: W 1.34 % off (match uniquely, then property errors)"
        netgen_match_then_property "netgen_match.out plus the line: Property errors were found."
        netgen_subcell_property   "real hierarchical report: a subcell with property errors, top level matches"
        netgen_pin_mismatch       "real report: top level failed pin matching"
        netgen_subckt_nomatch     "netgen_match.out with its subcircuit line made a mismatch, final result still match"
        netgen_truncated          "netgen_match.out cut before the final result"
        netgen_garbled            "not a netgen report"
    } {
        set v [odax::check::netgen_verdict [odax::read_file $cases/$f.out]]
        check {[dict get $v verdict] eq "FAIL"} "$f passed ($why)"
    }
    set v [odax::check::netgen_verdict ""]
    check {[dict get $v verdict] eq "FAIL"} "an empty report passed"
}

test check.xor_verdict_terms {
    set ok "kit sg13g2_inv_1 differs\nkit_xor: checked 84\nkit_xor: PASS\n"
    check {[dict get [odax::check::xor_verdict 0 $ok] verdict] eq "PASS"}
    # an EQUAL line
    set eq "kit sg13g2_inv_1 EQUAL FN\nkit_xor: checked 84\nkit_xor: PASS\n"
    check {[dict get [odax::check::xor_verdict 0 $eq] verdict] eq "FAIL"}
    # a non-zero exit code
    check {[dict get [odax::check::xor_verdict 1 $ok] verdict] eq "FAIL"}
    # no kit cell compared, or no count
    check {[dict get [odax::check::xor_verdict 0 "kit_xor: checked 0\nkit_xor: PASS\n"] verdict] eq "FAIL"}
    check {[dict get [odax::check::xor_verdict 0 "kit_xor: PASS\n"] verdict] eq "FAIL"}
    # cut before its last line, or garbled
    check {[dict get [odax::check::xor_verdict 0 "kit sg13g2_inv_1 differs\nkit_xor: checked 84\n"] verdict] eq "FAIL"}
    check {[dict get [odax::check::xor_verdict 0 "Traceback (most recent call last):\n"] verdict] eq "FAIL"}
}

# A kit cell copied under another name in each of the four row
# orientations (as it is, mirrored left-right, flipped upside down, turned
# by 180 degrees) must be found equal to that kit cell, in that orientation.
# nand2_1 is not symmetric left-right, so FN and S are told from N and FS.
foreach {kcell orient trans} {
    sg13g2_inv_1   N  {db.Trans(0, False, 0, 0)}
    sg13g2_nand2_1 FN {db.Trans(db.Trans.M90, w, 0)}
    sg13g2_inv_1   FS {db.Trans(db.Trans.M0, 0, h)}
    sg13g2_nand2_1 S  {db.Trans(db.Trans.R180, w, h)}
} {
    test check.xor_finds_kit_copy_$orient [list apply {{kcell orient trans} {
        set kit [odax::check::kit]
        set dir [file join [odax::build tmp] check_xor_$orient]
        file mkdir $dir
        set fake [file join $dir odax_fake_1.gds]
        exec $::env(PYTHON_EXE) -c [join [list \
            "import klayout.db as db" \
            "k = db.Layout(); k.read('[dict get $kit gds]')" \
            "o = db.Layout(); o.dbu = k.dbu; c = o.create_cell('odax_fake_1'); s = k.cell('$kcell')" \
            "b = db.Region(s.begin_shapes_rec(k.find_layer(189, 4))).bbox()" \
            "w = b.width(); h = b.height()" \
            "for li in k.layer_indexes():" \
            "    c.shapes(o.layer(k.get_info(li))).insert(db.Region(s.begin_shapes_rec(li)).transformed(db.Trans(-b.left, -b.bottom)).transformed($trans))" \
            "o.write('$fake')"] \n]
        set v [odax::check::xor_gate odax_fake_1 $fake [file join $dir xor] $kit]
        check {[dict get $v verdict] eq "FAIL"} "a copy of $kcell in orientation $orient passed"
        check {[string match "*$kcell ($orient)*" [dict get $v detail]]} [dict get $v detail]
    }} $kcell $orient $trans]
}

# Equal means equal on all three layers: a copy of inv_1 with one small
# rectangle added on a single layer (Activ, GatPoly or Metal1) differs.
test check.xor_one_layer_differs {
    set kit [odax::check::kit]
    set dir [file join [odax::build tmp] check_xor1]
    file mkdir $dir
    foreach {ln name} {1 activ 5 gatpoly 8 metal1} {
        set g [file join $dir odax_near_$name.gds]
        exec $::env(PYTHON_EXE) -c [join [list \
            "import klayout.db as db" \
            "k = db.Layout(); k.read('[dict get $kit gds]')" \
            "o = db.Layout(); o.dbu = k.dbu; c = o.create_cell('odax_near_1'); s = k.cell('sg13g2_inv_1')" \
            "for li in k.layer_indexes():" \
            "    c.shapes(o.layer(k.get_info(li))).insert(db.Region(s.begin_shapes_rec(li)))" \
            "c.shapes(o.layer($ln, 0)).insert(db.Box(100, 1900, 260, 2060))" \
            "o.write('$g')"] \n]
        set v [odax::check::xor_gate odax_near_1 $g [file join $dir $name] $kit]
        check {[dict get $v verdict] eq "PASS"} "inv_1 with one $name rectangle added was found equal: [dict get $v detail]"
    }
}

# ---------------------------------------------------------------------------
# Position LVS reference: the odax cell is placed in the Verilog port order.
test check.array_reference_by_position {
    set cdl ".SUBCKT odax_ha_1 CO S A B VDD VSS\nMN0 S A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ENDS\n"
    set kit ".SUBCKT sg13g2_inv_1 Y A VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ENDS\n"
    set ref [odax::check::array_reference odax_ha_1 top \
        {{h0 odax_ha_1 N 0 0} {k0 sg13g2_inv_1 N 5.28 0}} {{h0_S 0 0 1 1} {VDD 0 0 1 1}} \
        $cdl $kit {S CO A B}]
    check {[regexp -line {^Xh0 h0_S h0_CO h0_A h0_B VDD VSS odax_ha_1$} $ref]} "odax instance not by Verilog position"
    check {[regexp -line {^Xk0 k0_Y k0_A VDD VSS sg13g2_inv_1$} $ref]} "kit instance not in the kit CDL order"
    check {[regexp -line {^\.SUBCKT top h0_S VDD$} $ref]} "top ports"
}

test check.array_plan_abuts {
    set widths {odax_ha_1 5.28 sg13g2_inv_1 1.44 sg13g2_nand2_1 1.92 sg13g2_fill_1 0.48}
    set pins {S {4.695 0.52 5.02 3.05} VDD {0 3.56 5.28 4.0}}
    lassign [odax::check::array_plan odax_ha_1 $widths $pins] insts labels
    set orients {}
    foreach i $insts {
        lassign $i name c o x y
        if {$c eq "odax_ha_1"} { lappend orients $o }
    }
    foreach o {N FN FS S} { check {$o in $orients} "no odax instance in orientation $o" }
    foreach k {sg13g2_inv_1 sg13g2_nand2_1 sg13g2_fill_1} {
        check {[lsearch -index 1 $insts $k] >= 0} "no $k"
    }
    # h2 is mirrored: its S label sits at the left of its slot
    set l [lsearch -inline -index 0 $labels h2_S]
    check {$l eq {h2_S 12.260 0.520 12.585 3.050}} "mirrored label $l"
    set l [lsearch -inline -index 0 $labels h4_S]
    check {$l eq {h4_S 6.615 4.510 6.940 7.040}} "flipped label $l"
}

# ---------------------------------------------------------------------------
# Command-line errors
test check.unknown_cell {
    set before [sums $::t::root]
    set r [odax_cmd check nokit_ha_1]
    one_line_error $r
    check {[string match "*nokit_ha_1*" [dict get $r err]]}
    check {[sums $::t::root] eq $before} "committed views changed"
}

test check.bad_option {
    one_line_error [odax_cmd check $cell -only nokit]
}

test check.missing_mag {
    set d [project_copy check_nomag]
    file delete [file join $d cells $cell $cell.mag]
    set before [sums $d]
    set r [odax_cmd -dir $d check $cell]
    one_line_error $r
    check {[string match "*$cell.mag*" [dict get $r err]]} [dict get $r err]
    check {[sums $d] eq $before}
}

test check.no_magic {
    set d [project_copy check_nomagic]
    set keep {}
    foreach p [split $::env(PATH) :] {
        if {$p ne "" && ![file executable [file join $p magic]]} { lappend keep $p }
    }
    set before [sums $d]
    set r [odax_cmd -dir $d -env [list PATH [join $keep :]] check $cell]
    one_line_error $r
    check {[string match "*magic*" [dict get $r err]]} [dict get $r err]
    check {[sums $d] eq $before}
}

test check.no_python {
    set d [project_copy check_nopython]
    set r [odax_cmd -dir $d -env {PYTHON_EXE -unset-} check $cell]
    one_line_error $r
    check {[string match "*PYTHON_EXE*" [dict get $r err]]} [dict get $r err]
}

# ---------------------------------------------------------------------------
# The real cell: all six gates pass.
test check.real_cell_passes {
    set r [odax_cmd check $cell]
    set vd [verdicts [dict get $r out]]
    check {[dict get $r rc] == 0} "check failed: [dict get $r err] [dict get $r out]"
    set gates {{DRC cell} {DRC array} {LVS cell} {LVS array} {XOR kit} {LEF pins}}
    foreach g $gates {
        check {[verdict $vd $g] eq "PASS"} "$g: [dict get $vd $g]"
    }
    set rpt [file join $::t::root build cells $cell check.rpt]
    check {[file isfile $rpt]} "no check.rpt"
    check {[regexp -all -line {PASS} [odax::read_file $rpt]] == [llength $gates]} "check.rpt holds [regexp -all -line {PASS} [odax::read_file $rpt]] PASS lines, not [llength $gates]"
}

# The other side of M1.b: the real cell holds Metal1 spaces of exactly the
# rule's value (read from the kit's DRC rule table), and it passes both DRC
# gates in check.real_cell_passes.
test check.real_cell_metal1_at_rule {
    set json [file join [odax::pdk] libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]
    odax::need_file $json
    regexp {"M1_b":\s*([0-9.]+)} [odax::read_file $json] -> rule
    set gds [file join $::t::root build cells $cell $cell.gds]
    check {[file isfile $gds]} "no $gds (check.real_cell_passes builds it)"
    set out [exec $::env(PYTHON_EXE) -c [join [list \
        "import klayout.db as db" \
        "l = db.Layout(); l.read('$gds'); c = l.cell('$cell')" \
        "r = db.Region(c.begin_shapes_rec(l.find_layer(8, 0))).merged()" \
        "d = int(round($rule / l.dbu))" \
        "print(r.space_check(d).count(), r.space_check(d + 5).count())"] \n]]
    lassign $out below at
    check {$below == 0} "$below Metal1 spaces below $rule um"
    check {$at > 0} "no Metal1 space at $rule um: the just-inside side is not shown"
}

# A Metal1 space of 0.175 um, one grid step below M1.b: both DRC gates fail
# and name M1.b; LVS passes.
test check.fault_m1_spacing {
    set d [project_copy check_m1]
    apply_patch $d fault_m1_spacing.patch
    set r [odax_cmd -dir $d check $cell]
    set vd [verdicts [dict get $r out]]
    check {[dict get $r rc] != 0} "check passed a Metal1 space below the rule"
    check {[verdict $vd {DRC cell}] eq "FAIL"} "DRC cell: [dict get $vd {DRC cell}]"
    check {[verdict $vd {DRC array}] eq "FAIL"} "DRC array: [dict get $vd {DRC array}]"
    foreach g {{DRC cell} {DRC array}} {
        check {[string match "*(M1.b x*" [lindex [dict get $vd $g] 1]]} "$g does not report M1.b: [dict get $vd $g]"
    }
    check {[verdict $vd {LVS cell}] eq "PASS"} "LVS cell"
    check {[verdict $vd {LVS array}] eq "PASS"} "LVS array"
}

# The LVS faults touch the CDL only: the layout is the real cell's, whose
# DRC gates pass in check.real_cell_passes.  These runs take the LVS gates.
proc lvs_copy {tag patch} {
    set d [project_copy $tag]
    apply_patch $d $patch
    foreach f [list cells/$::cell/$::cell.mag magic/views.tcl] {
        check {[odax::read_file [file join $d $f]] eq [odax::read_file [file join $::t::root $f]]} \
            "$patch changes $f, not only the schematic"
    }
    return $d
}

# One device's W or L, wider and narrower, just past and just inside the
# netgen setup's tolerance (the specification's lvs_mos_rel): past fails the
# cell LVS with property errors, inside passes both LVS gates.
foreach {patch prop side} {
    fault_lvs_w.patch         w past
    lvs_w_inside.patch        w inside
    fault_lvs_w_narrow.patch  w past
    lvs_w_narrow_inside.patch w inside
    fault_lvs_l_long.patch    l past
    lvs_l_long_inside.patch   l inside
    fault_lvs_l_short.patch   l past
    lvs_l_short_inside.patch  l inside
} {
    test check.lvs_tolerance.[file rootname $patch] [list apply {{patch prop side} {
        set d [lvs_copy check_[file rootname $patch] $patch]
        set rel [odax::spec tolerance lvs_mos_rel]
        set v0 [cdl_prop [odax::read_file [file join $::t::root cells $::cell $::cell.cdl]] MN2 $prop]
        set v1 [cdl_prop [odax::read_file [file join $d cells $::cell $::cell.cdl]] MN2 $prop]
        set off [expr {abs($v1 - $v0) / $v0}]
        if {$side eq "past"} {
            # past the tolerance by less than a tenth of it
            check {$off > $rel && $off < 1.2 * $rel} "$prop $v1 n is not just past $rel of $v0 n ($off)"
        } else {
            check {$off > 0.9 * $rel && $off < $rel} "$prop $v1 n is not just inside $rel of $v0 n ($off)"
        }
        set r [odax_cmd -dir $d check $::cell -only lvs]
        set vd [verdicts [dict get $r out]]
        if {$side eq "past"} {
            check {[dict get $r rc] != 0} "check passed $prop $v1 n against a drawn $v0 n"
            check {[verdict $vd {LVS cell}] eq "FAIL"} "LVS cell: [dict get $vd {LVS cell}]"
            check {[string match -nocase "*property errors*" [lindex [dict get $vd {LVS cell}] 1]]} [dict get $vd {LVS cell}]
        } else {
            check {[dict get $r rc] == 0} "check failed $prop $v1 n, inside the tolerance: [dict get $r err]"
            check {[verdict $vd {LVS cell}] eq "PASS"}
            check {[verdict $vd {LVS array}] eq "PASS"}
        }
    }} $patch $prop $side]
}

test check.fault_port_swap {
    set d [lvs_copy check_swap fault_port_swap.patch]
    set ports [odax::views::subckt_ports [odax::read_file [file join $d cells $cell $cell.cdl]] $cell]
    check {$ports eq {CO S A B VDD VSS}} "patched ports $ports"
    set r [odax_cmd -dir $d check $cell -only lvs]
    set vd [verdicts [dict get $r out]]
    check {[dict get $r rc] != 0} "check passed S and CO swapped in the .SUBCKT line"
    check {[verdict $vd {LVS cell}] eq "PASS"} "LVS cell (pins by name): [dict get $vd {LVS cell}]"
    check {[verdict $vd {LVS array}] eq "FAIL"} "LVS array: [dict get $vd {LVS array}]"
}

# A floating Metal1 rectangle that reaches 0.09 um past the cell's left
# edge: clean in the lone cell, 0.01 um below M1.b beside the cell to its
# left in the array.  The lone-cell DRC passes and the array DRC fails.
test check.fault_m1_past_edge_array_only {
    set d [project_copy check_m1edge]
    apply_patch $d fault_m1_past_edge.patch
    set r [odax_cmd -dir $d check $cell -only drc]
    set vd [verdicts [dict get $r out]]
    check {[dict get $r rc] != 0} "check passed a Metal1 space below the rule across the cell edge"
    check {[verdict $vd {DRC cell}] eq "PASS"} "DRC cell: [dict get $vd {DRC cell}]"
    check {[verdict $vd {DRC array}] eq "FAIL"} "DRC array: [dict get $vd {DRC array}]"
    check {[string match "*(M1.b x*" [lindex [dict get $vd {DRC array}] 1]]} "DRC array does not report M1.b: [dict get $vd {DRC array}]"
}
