# The check step (tcl/odax/check.tcl) and its six gates: kit DRC on the cell
# and on the abutment array, netgen LVS of the cell and of the array, the
# XOR against the kit cells, and the LEF pins (their own tests are in
# tests/test_35_lef_pins.tcl).  For every drawn cell (odax::built_cells):
#  - the real cells pass all six gates, from one check command over all of
#    them: every DRC gate from one kit run (two slots a cell);
#  - damaged copies (tests/cases/<cell>/, the fixed list of tests/lib.tcl),
#    their views and arrays built by `check -only lvs` in each copy, then
#    ONE kit DRC run on six slots a cell (the real cell and array, and the
#    cell and array of two copies): a Metal1 space below M1.b fails both DRC
#    slots of its copy with M1.b reported and passes both LVS gates; a
#    Metal1 shape past the cell edge passes the lone-cell slot and fails the
#    array slot; the real slots pass.  One device's W or L (the device that
#    each patch names), wider and narrower, just past the netgen tolerance
#    fails LVS and just inside it passes; S and CO swapped in the .SUBCKT
#    line pass the cell LVS (pins by name) and fail the array LVS (instances
#    by position); an inner node cut in the layout fails the cell LVS;
#  - odax_csmx_1's S and D0 pin labels swapped in the layout (the planted
#    fault of the odax product requirements, section 6, and section 7's
#    two inputs of an asymmetric cell swapped): the views step passes, the
#    array LVS (by position) and the cell LVS (by name) fail;
#  - the real cell holds Metal1 spaces of exactly M1.b (the passing side);
# On odax_ha_1 alone (a gate's own logic):
#  - grouped DRC on committed pack reports: an item fails its own slot
#    only, an item in a cell of no slot fails all, each exit code against
#    the items of the whole run, a cut or garbled report fails all; the
#    pack script fails on a missing GDS, a missing or empty top cell;
#  - the verdict parsers fail on truncated, garbled or empty reports (a DRC
#    report that lists no rule, or lacks a required rule group, or whose
#    log has no completion line or a failed rule table), and on each term
#    of their verdicts;
#  - several cells in one command (a copy with a further cell): verdict
#    lines and reports per cell, the error line names the failed cell;
#  - a wrong name, a missing layout or a missing tool: one line on stderr,
#    a non-zero exit, committed views untouched;
#  - the XOR against the kit cells finds a kit cell copied under another
#    name in each of the four row orientations.
# Run time with odax_ha_1 and odax_fa_1 drawn: two kit DRC runs
# (check.real_cell_passes, 4 slots, 47 s; check.drc_slots_real_and_faults,
# 12 slots, 59 s; each run_drc.py --mp=3 on 3 of 4 CPUs), 25 LVS-only checks
# of 2 to 4 s each, and seconds for the rest: 2 min 51 s in all (`taskset -c
# 0-3 tclsh tests/run.tcl test_30_check`, 4 CPUs of an 8-CPU machine whose
# other CPUs were busy; 3 min 17 s in an earlier run).  With odax_ha_1 alone
# the same command took 2 min 4 s.
source [file join $::t::root tcl odax views.tcl]
source [file join $::t::root tcl odax check.tcl]
set cell odax_ha_1
set cases [file join $::t::root tests cases]
# need_pex (tests/lib.tcl) runs the views step when this is missing
set pex [file join $::t::root build cells $cell ${cell}_pex.spice]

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
    check {[dict get $m cells] eq {odax_ha_1}} "the item's cell: [dict get $m cells]"
    # an item without its cell
    set t [odax::read_file $cases/drc_m1b_lyrdb.xml]
    regsub {<cell>odax_ha_1</cell>} $t {} t
    set m [must_raise {odax::check::drc_parse $t}]
    check {[string match "*without a cell*" $m]} $m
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
    # no item here and items in the other layouts of the run: exit code 1
    # passes, 0 and 2 fail
    set v [odax::check::drc_verdict 1 $ok [drc_log] {} 2]
    check {[dict get $v verdict] eq "PASS"} [dict get $v detail]
    foreach rc {0 2} {
        set v [odax::check::drc_verdict $rc $ok [drc_log] {} 2]
        check {[dict get $v verdict] eq "FAIL" && [string match "*exit code $rc with 2 violations in the other layouts*" [dict get $v detail]]} [dict get $v detail]
    }
}

# A rule table of run_drc.py that raised: its rules are missing from the
# merged report and the exit code does not show it.  The whole pass log
# with the line that run_drc.py logs for such a table.
test check.drc_table_failure_fails {
    set lines [split [string trimright [drc_log] \n] \n]
    set bad [linsert $lines end-1 "17-Dec-2026 11:07:30 | ERROR   | metal1 generated an exception: Command 'klayout -b -r ...' returned non-zero exit status 1."]
    set v [odax::check::drc_verdict 0 [drc_clean] [join $bad \n]]
    check {[dict get $v verdict] eq "FAIL"} "a log with a failed rule table passed"
    check {[string match "*metal1 generated an exception*" [dict get $v detail]]} [dict get $v detail]
    check {[odax::check::drc_table_failed [drc_log]] eq ""} "the pass log holds a failed table"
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

# A grouped run's results judged by drc_slots_finish from a run folder
# filled by hand: no report, a cut report, the clean report, the clean
# report without its log.
proc finish_job {dir} {
    set drc [dict create rundir $dir log [file join $dir run_drc.out] chan [open |true r] error {}]
    return [odax::check::drc_slots_finish [dict create rundir $dir names {a b} fails {} \
        prefixes {a s1__ b s2__} drc $drc]]
}
test check.drc_missing_report {
    set dir [file join [odax::build tmp] check_norep]
    file delete -force $dir
    file mkdir $dir
    file copy -force $cases/drc_cell_pass_log.txt [file join $dir run_drc.out]
    dict for {n v} [finish_job $dir] {
        check {[dict get $v verdict] eq "FAIL"} "slot $n of a run without a report passed"
        check {[string match "*no report database*" [dict get $v detail]]} [dict get $v detail]
    }
    # a report that does not parse
    file copy -force $cases/drc_truncated_lyrdb.xml [file join $dir x_full.lyrdb]
    dict for {n v} [finish_job $dir] {
        check {[dict get $v verdict] eq "FAIL"} "slot $n passed on a cut report"
    }
    # the whole clean report and log pass through the same path
    file copy -force $cases/drc_clean_lyrdb.xml [file join $dir x_full.lyrdb]
    set vs [finish_job $dir]
    check {[dict keys $vs] eq {a b}} [dict keys $vs]
    dict for {n v} $vs {
        check {[dict get $v verdict] eq "PASS"} [dict get $v detail]
    }
    # the same report with the log removed
    file delete [file join $dir run_drc.out]
    dict for {n v} [finish_job $dir] {
        check {[dict get $v verdict] eq "FAIL"} "slot $n of a run without its log passed"
    }
}

# ---------------------------------------------------------------------------
# Grouped DRC: one report of a run on several slots, prefixes s1__, s2__,
# s3__ (committed pack reports in tests/cases), the log of a whole run.
set pfx {a s1__ b s2__ c s3__}
proc slot_verdicts {rc case} {
    return [odax::check::drc_slot_verdicts $rc [odax::read_file $::cases/$case] [drc_log] $::cases/$case $::pfx]
}
proc verdicts_are {vs want} {
    dict for {n w} $want {
        check {[dict get $vs $n verdict] eq $w} "slot $n: [dict get $vs $n verdict] ([dict get $vs $n detail]), not $w"
    }
}

test check.drc_pack_item_fails_its_slot_only {
    # one M1.b item in slot 2's cell: slot 2 fails, 1 and 3 pass with exit code 1
    set vs [slot_verdicts 1 drc_pack_slot2_lyrdb.xml]
    verdicts_are $vs {a PASS b FAIL c PASS}
    check {[string match "1 violations (M1.b x1)*" [dict get $vs b detail]]} [dict get $vs b detail]
    # items only in slot 1 (its cell and a kit cell of its copy): 2 and 3 pass
    set vs [slot_verdicts 1 drc_pack_slot1_lyrdb.xml]
    verdicts_are $vs {a FAIL b PASS c PASS}
    check {[string match "2 violations (*)*" [dict get $vs a detail]]} [dict get $vs a detail]
}

test check.drc_pack_unprefixed_item_fails_all {
    set vs [slot_verdicts 1 drc_pack_unprefixed_lyrdb.xml]
    verdicts_are $vs {a FAIL b FAIL c FAIL}
    dict for {n v} $vs {
        check {[string match "*cells of no slot (M1.b x1 in odax_drc_pack)*" [dict get $v detail]]} [dict get $v detail]
    }
}

test check.drc_pack_exit_code_terms {
    # exit code 1 and no item anywhere: every slot fails
    set vs [slot_verdicts 1 drc_clean_lyrdb.xml]
    verdicts_are $vs {a FAIL b FAIL c FAIL}
    # exit code 0 and no item: every slot passes
    verdicts_are [slot_verdicts 0 drc_clean_lyrdb.xml] {a PASS b PASS c PASS}
    # exit code 0 with items in slot 1: an inconsistent run, slots 2 and 3 fail
    set vs [slot_verdicts 0 drc_pack_slot1_lyrdb.xml]
    verdicts_are $vs {a FAIL b FAIL c FAIL}
    check {[string match "*exit code 0 with 2 violations in the other layouts*" [dict get $vs b detail]]} [dict get $vs b detail]
    # any other exit code fails every slot
    foreach rc {2 124 255} {
        verdicts_are [slot_verdicts $rc drc_pack_slot1_lyrdb.xml] {a FAIL b FAIL c FAIL}
        verdicts_are [slot_verdicts $rc drc_clean_lyrdb.xml] {a FAIL b FAIL c FAIL}
    }
}

test check.drc_pack_bad_report_fails_all {
    set t [odax::read_file $cases/drc_pack_slot2_lyrdb.xml]
    foreach {what text} [list \
        truncated [string range $t 0 [expr {[string length $t] / 2}]] \
        "cut after its last item" [string range $t 0 [expr {[string last </item> $t] + 6}]] \
        garbled [odax::read_file $cases/drc_garbled_lyrdb.xml] \
        empty ""] {
        foreach rc {0 1} {
            set vs [odax::check::drc_slot_verdicts $rc $text [drc_log] x.lyrdb $pfx]
            verdicts_are $vs {a FAIL b FAIL c FAIL}
        }
    }
}

# The slot map read back from drc_pack.py's output.
test check.drc_pack_map {
    set out "slot 1 a prefix s1__ top s1__x dx 0 dy 0 bbox -0.240 -0.220 5.520 4.170\nslot 2 b prefix s2__ top s2__y dx 46 dy 0 bbox 45.760 -0.220 71.200 7.780\ndrc_pack: PASS\n"
    set map "[join [lrange [split $out \n] 0 1] \n]\n"
    check {[odax::check::pack_slots 0 $out $map {a b}] eq {a s1__ b s2__}}
    must_raise {odax::check::pack_slots 1 $out $map {a b}}
    must_raise {odax::check::pack_slots 0 "drc_pack: FAIL: slot a: missing GDS x.gds\n" "" {a b}}
    must_raise {odax::check::pack_slots 0 $out "" {a b}}
    must_raise {odax::check::pack_slots 0 $out $map {a b c}}
    must_raise {odax::check::pack_slots 0 $out "[lindex [split $map \n] 0]\n" {a b}}
    must_raise {odax::check::pack_slots 0 $out "slot 1 a prefix s1__ top\n" {a}}
    # one prefix starting another
    set m2 [string map {"prefix s2__" "prefix s1__x"} $map]
    must_raise {odax::check::pack_slots 0 $out $m2 {a b}}
}

# klayout/drc_pack.py itself: two copies of the same layout (equal cell
# names) and the abutment array keep their cells apart under their
# prefixes, 20 um or more apart on whole microns; a missing GDS, a missing
# top cell, an empty top cell and a name given twice fail.
proc pack_run {tag args} {
    set dir [file join [odax::build tmp] check_pack]
    file mkdir $dir
    set log [file join $dir $tag.out]
    set rc [odax::run $log $::env(PYTHON_EXE) [file join $::t::root klayout drc_pack.py] \
        [file join $dir $tag.gds] odax_drc_pack {*}$args]
    return [list $rc [odax::read_file $log]]
}
test check.drc_pack_script {
    need_pex
    set gds [file join $::t::root build cells $cell $cell.gds]
    set dir [file join [odax::build tmp] check_pack]
    file delete -force $dir
    file mkdir $dir
    set empty [file join $dir no_shape.gds]
    exec $::env(PYTHON_EXE) -c "import klayout.db as db\nl = db.Layout(); l.create_cell('odax_ha_1'); l.write('$empty')"
    lassign [pack_run two a $gds $cell b $gds $cell] rc out
    check {$rc == 0 && [string match "*drc_pack: PASS" [string trim $out]]} $out
    set info [exec $::env(PYTHON_EXE) -c [join [list \
        "import klayout.db as db" \
        "l = db.Layout(); l.read('[file join $dir two.gds]')" \
        "print(l.dbu, ' '.join(sorted(c.name for c in l.each_cell())), ' '.join(c.name for c in l.top_cells()))" \
        "a = l.cell('s1__$cell'); b = l.cell('s2__$cell')" \
        "print(a.bbox().width() == b.bbox().width(), a.bbox().height() == b.bbox().height(), l.cell('odax_drc_pack').child_instances())"] \n]]
    lassign [split $info \n] l1 l2
    check {$l1 eq "0.001 odax_drc_pack s1__$cell s2__$cell odax_drc_pack"} $l1
    check {$l2 eq "True True 2"} $l2
    set lines [split [string trim [odax::read_file [file join $dir two.slots]]] \n]
    check {[llength $lines] == 2} $lines
    regexp {dx (\d+) dy 0 bbox (\S+) \S+ (\S+)} [lindex $lines 0] -> dx1 l1 r1
    regexp {dx (\d+) dy 0 bbox (\S+) \S+ (\S+)} [lindex $lines 1] -> dx2 l2 r2
    check {$l2 - $r1 >= 20.0} "slots $r1 .. $l2 are closer than 20 um"
    check {[string is integer -strict $dx2] && $dx2 > 0} "dx $dx2"
    foreach {tag args pattern} [list \
        nofile [list a [file join $dir nofile.gds] $cell] "*missing GDS*" \
        notop  [list a $gds nokit_cell] "*no cell nokit_cell*" \
        empty  [list a $empty odax_ha_1] "*holds no shape*" \
        twice  [list a $gds $cell a $gds $cell] "*given twice*" \
        second [list a $gds $cell b $gds nokit_cell] "*no cell nokit_cell*"] {
        lassign [pack_run $tag {*}$args] rc out
        check {$rc != 0} "drc_pack.py passed $tag"
        check {[string match "drc_pack: FAIL: $pattern" [string trim $out]]} "$tag: $out"
        check {![file exists [file join $dir $tag.gds]]} "drc_pack.py wrote a pack for $tag"
    }
}

# Through drc_slots: a slot with a missing GDS fails alone before any run;
# a pack that fails fails every slot, and no DRC run is started.
test check.drc_slots_pack_failures {
    need_pex
    set kit [odax::check::kit]
    set gds [file join $::t::root build cells $cell $cell.gds]
    set dir [file join [odax::build tmp] check_slots_fail]
    set vs [odax::check::drc_slots [list [list a [file join $dir nofile.gds] $cell]] $dir $kit]
    check {[dict get $vs a verdict] eq "FAIL" && [string match "missing GDS*" [dict get $vs a detail]]} $vs
    set vs [odax::check::drc_slots [list [list a $gds $cell] [list b $gds nokit_cell]] $dir $kit]
    verdicts_are $vs {a FAIL b FAIL}
    dict for {n v} $vs {
        check {[string match "drc_pack.py: *no cell nokit_cell*" [dict get $v detail]]} [dict get $v detail]
    }
    check {![file exists [file join $dir run]]} "a DRC run was started on a failed pack"
    must_raise {odax::check::drc_slots {} $dir $kit}
    must_raise {odax::check::drc_slots [list [list a $gds $cell] [list a $gds $cell]] $dir $kit}
}

# The error line of a check over several cells names each failed cell and
# its failed gates; one cell keeps its own line.
test check.summary_names_cells_and_gates {
    set gates {drc_cell lvs_cell}
    set ok {verdict PASS detail x}
    set bad {verdict FAIL detail x}
    set res [dict create c1 [dict create drc_cell $ok lvs_cell $bad] c2 [dict create drc_cell $bad lvs_cell $ok] c3 [dict create drc_cell $ok lvs_cell $ok]]
    set m [odax::check::summary {c1 c2 c3} $gates $res]
    check {[string match "check: failed c1 (LVS cell); c2 (DRC cell) *" $m]} $m
    check {[odax::check::summary {c3} $gates $res] eq ""}
    check {[odax::check::summary {c1} $gates $res] eq "check c1: LVS cell failed (report build/cells/c1/check.rpt)"}
    # a gate with no verdict at all fails
    check {[odax::check::summary {c3} {drc_cell xor_kit} $res] ne ""}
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

# Several cells in one command: an unknown one among them, or one given
# twice, stops the command before any gate runs.
test check.several_cells_errors {
    set before [sums $::t::root]
    set r [odax_cmd check $cell nokit_ha_1]
    one_line_error $r
    check {[string match "*nokit_ha_1*" [dict get $r err]]} [dict get $r err]
    set r [odax_cmd check $cell $cell -only drc]
    one_line_error $r "*given twice*"
    check {[sums $::t::root] eq $before} "committed views changed"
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
# The real cells: every drawn cell passes all six gates, from ONE check
# command over all of them (one kit DRC run on a pack of each cell and its
# array: two slots a cell).
set gate_titles {{DRC cell} {DRC array} {LVS cell} {LVS array} {XOR kit} {LEF pins}}

# The verdict of gate g of cell c in the output of a check over cells.
proc cell_verdict {out cells c g} {
    set pre [expr {[llength $cells] > 1 ? "$c: " : ""}]
    if {![regexp -line "^[string map {. \\.} $pre]$g +(PASS|FAIL|NOT RUN) *(.*)$" $out -> v rest]} {
        error "no verdict line '$pre$g' in: $out"
    }
    return [list $v $rest]
}

test check.real_cell_passes {
    set cells [odax::built_cells]
    set r [odax_cmd check {*}$cells]
    set out [dict get $r out]
    check {[dict get $r rc] == 0} "check [join $cells] failed: [dict get $r err] $out"
    foreach c $cells {
        foreach g $::gate_titles {
            set v [cell_verdict $out $cells $c $g]
            check {[lindex $v 0] eq "PASS"} "$c $g: $v"
        }
        set rpt [file join $::t::root build cells $c check.rpt]
        check {[file isfile $rpt]} "no check.rpt for $c"
        set t [odax::read_file $rpt]
        check {[string match "odax check $c\n*" $t]} "check.rpt of $c"
        check {[regexp -all -line {PASS} $t] == [llength $::gate_titles]} "check.rpt of $c holds [regexp -all -line {PASS} $t] PASS lines, not [llength $::gate_titles]"
    }
    # every DRC gate came from one kit run on a pack of each cell and its array
    set drc [expr {[llength $cells] > 1 ? [file join $::t::root build check [join $cells +]] : [file join $::t::root build cells [lindex $cells 0] drc]}]
    set slots [split [string trim [odax::read_file [file join $drc odax_drc_pack.slots]]] \n]
    check {[llength $slots] == 2 * [llength $cells]} $slots
    set k 0
    foreach c $cells {
        foreach kind {cell array} {
            incr k
            check {[string match "slot $k $c/$kind prefix s${k}__ *" [lindex $slots [expr {$k - 1}]]]} [lindex $slots [expr {$k - 1}]]
        }
    }
    set reports [glob -nocomplain -directory [file join $drc run] *_full.lyrdb]
    check {[llength $reports] == 1} "[llength $reports] merged DRC reports"
}

# The other side of M1.b: each real cell holds Metal1 spaces of exactly the
# rule's value (read from the kit's DRC rule table), and it passes both DRC
# gates in check.real_cell_passes.
foreach bc [odax::built_cells] {
    test check.real_cell_metal1_at_rule.$bc [list apply {{cell} {
        set json [file join [odax::pdk] libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]
        odax::need_file $json
        check {[regexp {"M1_b":\s*([0-9.]+)} [odax::read_file $json] -> rule]} "no M1_b in the kit's rule table"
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
    }} $bc]
}

# The two DRC faults of each cell, built by the product's own code: `check
# -only lvs` in each damaged copy runs the views step (the cell's GDS) and
# builds the abutment array (its GDS), then its two LVS gates.  Per cell
# (tests/cases/<cell>/, each patch's header says where):
#  - fault_m1_spacing.patch: a Metal1 space of 0.175 um, one grid step
#    below M1.b; LVS still passes;
#  - fault_m1_past_edge.patch: a Metal1 shape that reaches past the cell's
#    edge: clean in the lone cell, below M1.b beside its neighbour in the
#    array.
# Then one kit DRC run on six slots a cell (drc_slots): the real cell and
# array (built by check.real_cell_passes) and the cell and array of each
# copy, for every drawn cell.
proc fault_copy {tag cell name} {
    set d [project_copy $tag]
    apply_patch $d [cell_patch $cell $name]
    set r [odax_cmd -dir $d check $cell -only lvs]
    foreach f [list $cell.gds abut/${cell}_abut.gds] {
        check {[file isfile [file join $d build cells $cell $f]]} "check -only lvs did not build $f in the copy: [dict get $r err]"
    }
    return [list $d $r]
}

foreach bc [odax::built_cells] {
    test check.fault_m1_spacing_lvs.$bc [list apply {{cell} {
        lassign [fault_copy check_m1_$cell $cell fault_m1_spacing] d r
        set vd [verdicts [dict get $r out]]
        check {[verdict $vd {LVS cell}] eq "PASS"} "LVS cell: [dict get $vd {LVS cell}]"
        check {[verdict $vd {LVS array}] eq "PASS"} "LVS array: [dict get $vd {LVS array}]"
        check {[dict get $r rc] == 0} [dict get $r err]
        dict set ::faultdirs $cell m1 $d
    }} $bc]

    test check.fault_m1_past_edge_build.$bc [list apply {{cell} {
        lassign [fault_copy check_m1edge_$cell $cell fault_m1_past_edge] d r
        dict set ::faultdirs $cell edge $d
    }} $bc]
}

test check.drc_slots_real_and_faults {
    set slots {}
    foreach c [odax::built_cells] {
        foreach k {m1 edge} {
            check {[info exists ::faultdirs] && [dict exists $::faultdirs $c $k]} "the $k copy of $c was not built"
        }
        foreach {tag root} [list real $::t::root m1 [dict get $::faultdirs $c m1] edge [dict get $::faultdirs $c edge]] {
            set b [file join $root build cells $c]
            lappend slots [list $c/$tag/cell [file join $b $c.gds] $c] \
                [list $c/$tag/array [file join $b abut ${c}_abut.gds] ${c}_abut]
        }
    }
    set t0 [clock seconds]
    set ::fslots [odax::check::drc_slots $slots [file join [odax::build tmp] check_drc_faults] [odax::check::kit]]
    puts "drc_slots: [llength $slots] slots in one kit DRC run, [expr {[clock seconds] - $t0}] s"
    check {[dict keys $::fslots] eq [lmap s $slots {lindex $s 0}]} [dict keys $::fslots]
    foreach c [odax::built_cells] {
        foreach kind {cell array} {
            set v [dict get $::fslots $c/real/$kind]
            check {[dict get $v verdict] eq "PASS"} "real $c $kind: [dict get $v detail]"
        }
    }
}

proc fslot {slot} {
    check {[info exists ::fslots]} "the grouped DRC run did not run"
    return [dict get $::fslots $slot]
}

foreach bc [odax::built_cells] {
    # Both DRC slots of the M1.b copy fail and name M1.b.
    test check.fault_m1_spacing.$bc [list apply {{cell} {
        foreach kind {cell array} {
            set v [fslot $cell/m1/$kind]
            check {[dict get $v verdict] eq "FAIL"} "$cell $kind passed a Metal1 space below the rule"
            check {[string match "*(M1.b x*" [dict get $v detail]]} "$cell $kind does not report M1.b: [dict get $v detail]"
        }
    }} $bc]

    # The lone cell passes and the array fails with M1.b: a single slot of
    # the copy fails while the other passes.
    test check.fault_m1_past_edge_array_only.$bc [list apply {{cell} {
        set v [fslot $cell/edge/cell]
        check {[dict get $v verdict] eq "PASS"} "$cell edge/cell: [dict get $v detail]"
        set v [fslot $cell/edge/array]
        check {[dict get $v verdict] eq "FAIL"} "$cell edge/array passed a Metal1 space below the rule across the cell edge"
        check {[string match "*(M1.b x*" [dict get $v detail]]} "$cell edge/array does not report M1.b: [dict get $v detail]"
    }} $bc]
}

# Several cells in one command.  A copy of the project gets a second cell,
# odax_ha_2 (a row of the specification with odax_ha_1's ports): odax_ha_1's
# layout, CDL, LEF and Verilog module with the name changed, and its CDL
# from tests/cases/odax_ha_1/fault_port_swap.patch (S and CO swapped in the
# .SUBCKT line).  `check odax_ha_1 odax_ha_2 -only lvs`: each verdict line carries
# its cell, each cell gets its own check.rpt, odax_ha_2's LVS array fails
# alone and the error line names it.  (LVS only: no DRC run.)
test check.several_cells {
    set d [project_copy check_two]
    apply_patch $d [cell_patch $cell fault_port_swap]
    file mkdir [file join $d cells odax_ha_2]
    foreach {from to} [list cells/$cell/$cell.mag cells/odax_ha_2/odax_ha_2.mag \
                           cells/$cell/$cell.cdl cells/odax_ha_2/odax_ha_2.cdl \
                           lef/$cell.lef lef/odax_ha_2.lef] {
        odax::write_file [file join $d $to] [string map [list $cell odax_ha_2] [odax::read_file [file join $d $from]]]
    }
    file copy -force [file join $::t::root cells $cell $cell.cdl] [file join $d cells $cell $cell.cdl]
    set v [odax::read_file [file join $d verilog odax.v]]
    check {[regexp "module $cell\\M.*?endmodule\n" $v mod]} "no module $cell in verilog/odax.v"
    odax::write_file [file join $d verilog odax.v] "$v\n[string map [list $cell odax_ha_2] $mod]"
    set r [odax_cmd -dir $d check $cell odax_ha_2 -only lvs]
    check {[dict get $r rc] == 1} "exit code [dict get $r rc]"
    one_line_error $r "*odax_ha_2 (LVS array)*"
    check {![string match "*$cell (*" [dict get $r err]]} [dict get $r err]
    set out [dict get $r out]
    foreach {c g want} [list $cell {LVS cell} PASS $cell {LVS array} PASS odax_ha_2 {LVS cell} PASS odax_ha_2 {LVS array} FAIL] {
        check {[regexp -line "^$c: $g +$want " $out]} "no line '$c: $g $want' in: $out"
    }
    check {![regexp -line {^(DRC|LVS|XOR|LEF) } $out]} "a verdict line without its cell: $out"
    foreach c [list $cell odax_ha_2] {
        set rpt [file join $d build cells $c check.rpt]
        check {[file isfile $rpt]} "no check.rpt for $c"
        set t [odax::read_file $rpt]
        check {[string match "odax check $c\n*" $t]} "check.rpt of $c"
        check {[regexp -all -line {^(DRC cell|DRC array|LVS cell|LVS array|XOR kit|LEF pins) } $t] == 6} $t
    }
    check {[regexp -line {^LVS array +FAIL } [odax::read_file [file join $d build cells odax_ha_2 check.rpt]]]}
}

# The LVS faults touch the CDL only: the layout is the real cell's, whose
# DRC gates pass in check.real_cell_passes.  These runs take the LVS gates.
proc lvs_copy {tag cell name} {
    set d [project_copy $tag]
    apply_patch $d [cell_patch $cell $name]
    foreach f [list cells/$cell/$cell.mag magic/views.tcl] {
        check {[odax::read_file [file join $d $f]] eq [odax::read_file [file join $::t::root $f]]} \
            "$name changes $f, not only the schematic"
    }
    return $d
}

# The one device line that a CDL patch changes: {device old-line new-line}.
proc patched_device {cell name} {
    set pl [patch_lines [cell_patch $cell $name]]
    set rm [lsearch -all -inline -regexp [dict get $pl removed] {^M}]
    set add [lsearch -all -inline -regexp [dict get $pl added] {^M}]
    check {[llength $rm] == 1 && [llength $add] == 1} "$name: [llength $rm] device lines removed, [llength $add] added"
    set dev [lindex $rm 0 0]
    check {[lindex $add 0 0] eq $dev} "$name: removes $dev, adds [lindex $add 0 0]"
    return [list $dev [lindex $rm 0] [lindex $add 0]]
}

# One device's W or L, wider and narrower, just past and just inside the
# netgen setup's tolerance (the specification's lvs_mos_rel), for every
# drawn cell (the device is the one each patch changes): past fails the
# cell LVS with property errors, inside passes both LVS gates.
foreach bc [odax::built_cells] {
    foreach {name prop side} {
        fault_lvs_w         w past
        lvs_w_inside        w inside
        fault_lvs_w_narrow  w past
        lvs_w_narrow_inside w inside
        fault_lvs_l_long    l past
        lvs_l_long_inside   l inside
        fault_lvs_l_short   l past
        lvs_l_short_inside  l inside
    } {
        test check.lvs_tolerance.$name.$bc [list apply {{cell name prop side} {
            lassign [patched_device $cell $name] dev old new
            set d [lvs_copy check_${name}_$cell $cell $name]
            set other [expr {$prop eq "w" ? "l" : "w"}]
            set cdl0 [odax::read_file [file join $::t::root cells $cell $cell.cdl]]
            set cdl1 [odax::read_file [file join $d cells $cell $cell.cdl]]
            check {[cdl_prop $cdl0 $dev $other] == [cdl_prop $cdl1 $dev $other]} "$name changes $other of $dev too"
            set rel [odax::spec tolerance lvs_mos_rel]
            set v0 [cdl_prop $cdl0 $dev $prop]
            set v1 [cdl_prop $cdl1 $dev $prop]
            set off [expr {abs($v1 - $v0) / $v0}]
            if {$side eq "past"} {
                # past the tolerance by less than a fifth of it
                check {$off > $rel && $off < 1.2 * $rel} "$dev $prop $v1 n is not just past $rel of $v0 n ($off)"
            } else {
                check {$off > 0.9 * $rel && $off < $rel} "$dev $prop $v1 n is not just inside $rel of $v0 n ($off)"
            }
            set r [odax_cmd -dir $d check $cell -only lvs]
            set vd [verdicts [dict get $r out]]
            if {$side eq "past"} {
                check {[dict get $r rc] != 0} "check passed $dev $prop $v1 n against a drawn $v0 n"
                check {[verdict $vd {LVS cell}] eq "FAIL"} "LVS cell: [dict get $vd {LVS cell}]"
                check {[string match -nocase "*property errors*" [lindex [dict get $vd {LVS cell}] 1]]} [dict get $vd {LVS cell}]
            } else {
                check {[dict get $r rc] == 0} "check failed $dev $prop $v1 n, inside the tolerance: [dict get $r err]"
                check {[verdict $vd {LVS cell}] eq "PASS"}
                check {[verdict $vd {LVS array}] eq "PASS"}
            }
        }} $bc $name $prop $side]
    }

    # Two ports swapped in the .SUBCKT line (the two outputs of a cell that
    # has two, S and CO; an output and an input of a one-output cell, as the
    # patch's header says): the cell LVS (pins by name) passes, the array
    # LVS (the cell placed by position) fails.
    test check.fault_port_swap.$bc [list apply {{cell} {
        set d [lvs_copy check_swap_$cell $cell fault_port_swap]
        set want [odax::views::expected_ports $cell]
        set outs [dict get [odax::spec cells $cell] outputs]
        set pair [expr {[llength $outs] >= 2 ? [lrange $outs 0 1] : [list [lindex $outs 0] [lindex [dict get [odax::spec cells $cell] inputs] 0]]}]
        lassign $pair p q
        set i [lsearch -exact $want $p]; set j [lsearch -exact $want $q]
        check {$i >= 0 && $j >= 0} "ports $p and $q not in $want"
        set want [lreplace [lreplace $want $i $i $q] $j $j $p]
        set ports [odax::views::subckt_ports [odax::read_file [file join $d cells $cell $cell.cdl]] $cell]
        check {$ports eq $want} "patched ports $ports, expected $want"
        set r [odax_cmd -dir $d check $cell -only lvs]
        set vd [verdicts [dict get $r out]]
        check {[dict get $r rc] != 0} "check passed $p and $q swapped in the .SUBCKT line"
        check {[verdict $vd {LVS cell}] eq "PASS"} "LVS cell (pins by name): [dict get $vd {LVS cell}]"
        check {[verdict $vd {LVS array}] eq "FAIL"} "LVS array: [dict get $vd {LVS array}]"
    }} $bc]

    # An inner node cut in the layout (tests/cases/<cell>/fault_inner_cut.patch,
    # its header names the node): the cell LVS fails.
    test check.fault_inner_cut.$bc [list apply {{cell} {
        set d [project_copy check_cut_$cell]
        apply_patch $d [cell_patch $cell fault_inner_cut]
        check {[odax::read_file [file join $d cells $cell $cell.mag]] ne [odax::read_file [file join $::t::root cells $cell $cell.mag]]} "the patch changed nothing"
        set r [odax_cmd -dir $d check $cell -only lvs]
        set vd [verdicts [dict get $r out]]
        check {[dict get $r rc] != 0} "check -only lvs passed with an inner node cut"
        check {[verdict $vd {LVS cell}] eq "FAIL"} "LVS cell: [dict get $vd {LVS cell}]"
    }} $bc]
}

# The planted fault of the odax product requirements, section 6, which is
# also section 7's two inputs of an asymmetric cell swapped:
# tests/cases/odax_csmx_1/fault_s_d0_swap.patch swaps the S and D0 pin
# labels of the layout (each name with its port number).  The views step
# passes (the ports keep their order), the array is built, and the array
# LVS (the cell placed by position) fails; the cell LVS (pins by name)
# fails too.
foreach {bc name} {odax_csmx_1 fault_s_d0_swap} {
    test check.$name.$bc [list apply {{cell name} {
        set d [project_copy check_${name}_$cell]
        apply_patch $d [cell_patch $cell $name]
        check {[odax::read_file [file join $d cells $cell $cell.mag]] ne [odax::read_file [file join $::t::root cells $cell $cell.mag]]} "the patch changed nothing"
        set r [odax_cmd -dir $d check $cell -only lvs]
        set vd [verdicts [dict get $r out]]
        set abut [file join $d build cells $cell abut ${cell}_abut.gds]
        check {[file isfile $abut]} "check -only lvs did not build the array in the copy: [dict get $r out] [dict get $r err]"
        check {[dict get $r rc] != 0} "check -only lvs passed with S and D0 swapped"
        check {[verdict $vd {LVS array}] eq "FAIL"} "LVS array: [dict get $vd {LVS array}]"
        check {[verdict $vd {LVS cell}] eq "FAIL"} "LVS cell: [dict get $vd {LVS cell}]"
    }} $bc $name]
}
