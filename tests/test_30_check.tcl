# The check step (tcl/odax/check.tcl) and its six gates: kit DRC on the cell
# and on the abutment array, LVS of the cell (netgen and the kit's KLayout
# LVS, both must match, and the labels of the inner nodes that the
# specification's inner_nodes names) and netgen LVS of the array, the
# XOR against the kit cells, and the LEF pins (their own tests are in
# tests/test_35_lef_pins.tcl).  For every drawn cell (odax::built_cells):
#  - the real cells pass all six gates, from one check command over all of
#    them: every DRC gate from one kit run (two slots a cell);
#  - damaged copies (tests/cases/<cell>/, the fixed list of tests/lib.tcl),
#    their views and arrays built by `check -only lvs` in each copy, then
#    ONE kit DRC run on seven slots a cell (the real cell and array, the
#    cell and array of two copies, and the next drawn cell's array in the
#    M1.b copy): a Metal1 space below M1.b fails both DRC slots of its copy
#    with M1.b reported, each verdict naming the damaged cell (and in the
#    array all its instances) as what holds every item, and passes both LVS
#    gates; the next cell's array, which places the damaged cell, fails
#    with the damaged cell and its instances there named, not the array's
#    own cell, in the verdict and in the error line; a Metal1 shape past
#    the cell edge passes the lone-cell slot and fails the array slot; the
#    real slots pass.  One device's W or L (the device that
#    each patch names), wider and narrower, just past the netgen tolerance
#    fails LVS, and just inside it passes netgen but fails the kit's
#    KLayout LVS (no tolerance), so the cell LVS fails; S and CO swapped in the .SUBCKT
#    line pass the cell LVS (pins by name) and fail the array LVS (instances
#    by position); an inner node cut in the layout fails the cell LVS;
#  - an inner node's label moved onto the VDD strap, and deleted
#    (fault_label_on_supply, fault_label_deleted of the fixed list): the
#    LVS cell gate fails, on the labels (and on KLayout, which names the
#    net '<node>,VDD') while netgen passes; the specification names each
#    cell's inner nodes, each a net of its CDL and a label of its layout;
#  - odax_csmx_1's S and D0 pin labels swapped in the layout (the planted
#    fault of the odax product requirements, section 6, and section 7's
#    two inputs of an asymmetric cell swapped): the views step passes, the
#    array LVS (by position) and the cell LVS (by name) fail;
#  - the real cell holds Metal1 spaces of exactly M1.b (the passing side);
# On odax_ha_1 alone (a gate's own logic):
#  - grouped DRC on committed pack reports: an item fails its own slot
#    only, an item in a cell of no slot fails all, each exit code against
#    the items of the whole run, a cut or garbled report fails all; the
#    pack script fails on a missing GDS, a missing or empty top cell, an
#    instance name given twice; the slots of a pack lie at least twice the
#    kit's latch-up reach (LU_a, LU_b of its rule table) apart, and a pack
#    0.001 um closer fails;
#  - the naming of what holds each DRC item, on the report of a real run
#    (odax_ha_1's array with odax_fa_1's M1.b copy placed in it) and on
#    planted items: a cell that the array places and its instances, the
#    instances an item of the array's own cell lies in (one, or two
#    neighbours), the array itself for an item with no place;
#  - the LVS cell verdict passes only with netgen, KLayout and the labels
#    passing; the run_lvs.py verdict and the LVS database reader (on the
#    real outputs of odax_ha_1 and odax_fa_1) fail on each term, on cut,
#    garbled and empty input; the labels verdict fails on each rule;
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
# The `check -only lvs` runs of the damaged copies (71 with the five drawn
# cells) run side by side in check.fault_copies_run, each copy holding this
# project's views of the cells its patch leaves alone (tests/lib.tcl,
# seed_views); the label faults likewise in check.label_faults_run.  Each
# such run of one cell (views of the damaged cell, array, netgen twice,
# the kit's KLayout LVS) takes about 7 to 12 s of one CPU, KLayout's LVS
# about 6 s of it.  Run time (`tclsh tests/run.tcl test_30_check` on all
# 8 CPUs of this machine, with an unrelated test run beside it, on the
# tree committed as e1e309d): 393 s, of
# which the fault copies 113 s, the grouped kit DRC run of 45 slots 154 s
# and check.real_cell_passes about 65 s; the same file with the runs one
# after another took 995 s on the tree before it.
# lane: check 7 (tests/run.tcl: the files of a lane run one after another,
#   lanes side by side; here: `check` on this tree writes build/cells/<cell>/ and build/check)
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

# Twice the greater of LU_a and LU_b in the kit's DRC rule table (um).
proc lu_gap {} {
    set json [file join [odax::pdk] libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]
    set t [odax::read_file $json]
    check {[regexp {"LU_a":\s*([0-9.]+)} $t -> a] && [regexp {"LU_b":\s*([0-9.]+)} $t -> b]} "no LU_a or LU_b in $json"
    return [expr {2.0 * max($a, $b)}]
}

# A line of drc_pack.py's slot map with the box x1 y1 x2 y2.
proc slot_line {k n x1 y1 x2 y2} {
    return [format "slot %d %s prefix s%d__ top s%d__x dx 0 dy 0 bbox %.3f %.3f %.3f %.3f" $k $n $k $k $x1 $y1 $x2 $y2]
}

# The slot map read back from drc_pack.py's output.
test check.drc_pack_map {
    set out "slot 1 a prefix s1__ top s1__x dx 0 dy 0 bbox -0.240 -0.220 5.520 4.170\nslot 2 b prefix s2__ top s2__y dx 46 dy 0 bbox 45.760 -0.220 71.200 7.780\ndrc_pack: PASS\n"
    set map "[join [lrange [split $out \n] 0 1] \n]\n"
    set gap [lu_gap]
    check {[odax::check::pack_slots 0 $out $map {a b} $gap] eq {a s1__ b s2__}}
    must_raise {odax::check::pack_slots 1 $out $map {a b} $gap}
    must_raise {odax::check::pack_slots 0 "drc_pack: FAIL: slot a: missing GDS x.gds\n" "" {a b} $gap}
    must_raise {odax::check::pack_slots 0 $out "" {a b} $gap}
    must_raise {odax::check::pack_slots 0 $out $map {a b c} $gap}
    must_raise {odax::check::pack_slots 0 $out "[lindex [split $map \n] 0]\n" {a b} $gap}
    must_raise {odax::check::pack_slots 0 $out "slot 1 a prefix s1__ top\n" {a} $gap}
    # one prefix starting another
    set m2 [string map {"prefix s2__" "prefix s1__x"} $map]
    must_raise {odax::check::pack_slots 0 $out $m2 {a b} $gap}
}

# The instance list that drc_pack.py writes beside the slot map
# (OUT.insts): every slot gets an entry, an empty file gives empty ones;
# a line that does not parse, a line of no slot and an instance listed
# twice in a slot fail.
test check.drc_pack_insts {
    set t "inst b h0 odax_ha_1 1.200 -0.220 6.960 4.170\ninst b k0 sg13g2_inv_1 -0.240 -0.220 1.680 4.170\n"
    set i [odax::check::pack_insts $t {a b}]
    check {[dict get $i a] eq {}} [dict get $i a]
    check {[dict get $i b] eq {{h0 odax_ha_1 1.200 -0.220 6.960 4.170} {k0 sg13g2_inv_1 -0.240 -0.220 1.680 4.170}}} [dict get $i b]
    check {[odax::check::pack_insts "" {a b}] eq {a {} b {}}}
    must_raise {odax::check::pack_insts "inst b h0 odax_ha_1 1.200 -0.220 6.960\n" {a b}}
    must_raise {odax::check::pack_insts "inst c h0 odax_ha_1 1.200 -0.220 6.960 4.170\n" {a b}}
    must_raise {odax::check::pack_insts "$t[lindex [split $t \n] 0]\n" {a b}}
    must_raise {odax::check::pack_insts "garbled\n" {a b}}
}

# The least space between two slots of a pack, as the reasoning of
# klayout/drc_pack.py needs it: twice the greater of LU_a and LU_b (the
# latch-up rules' reach) of the kit's DRC rule table, read here from the
# table.  pack_gap gives it; pack_slots fails a pack whose two slots lie
# 0.001 um closer than that along x, or along y, and passes them at it;
# of three slots, one pair just too close fails the pack while the other
# pairs keep their distance; a table with LU_b made the greater gives
# twice LU_b; a table without LU_a, or none, fails.
test check.drc_pack_gap_limit {
    set kit [odax::check::kit]
    set need [lu_gap]
    set gap [odax::check::pack_gap $kit]
    check {abs($gap - $need) < 1e-9} "pack_gap $gap, not twice the latch-up reach ($need)"
    set ok "drc_pack: PASS\n"
    set a [slot_line 1 a 0 0 5 4]
    foreach {what b want} [list \
        "x at the limit"  [slot_line 2 b [expr {5 + $need}] 0 [expr {10 + $need}] 4] pass \
        "x just past"     [slot_line 2 b [expr {5 + $need - 0.001}] 0 [expr {10 + $need}] 4] fail \
        "y at the limit"  [slot_line 2 b 0 [expr {4 + $need}] 5 [expr {8 + $need}]] pass \
        "y just past"     [slot_line 2 b 0 [expr {4 + $need - 0.001}] 5 [expr {8 + $need}]] fail \
        "left of a"       [slot_line 2 b [expr {-5 - $need + 0.001}] 0 [expr {-$need + 0.001}] 4] fail \
        "overlapping"     [slot_line 2 b 2 2 7 6] fail] {
        set rc [catch {odax::check::pack_slots 0 $ok "$a\n$b\n" {a b} $gap} msg]
        if {$want eq "pass"} {
            check {$rc == 0} "$what: $msg"
        } else {
            check {$rc == 1 && [string match "slots a and b lie * um apart, less than *" $msg]} "$what: $msg"
        }
    }
    # three slots: a and c too close by 0.001 um (c above a), b far from both
    set b [slot_line 2 b [expr {10 + $need}] 0 [expr {15 + $need}] 4]
    set c [slot_line 3 c 0 [expr {4 + $need - 0.001}] 5 [expr {8 + $need}]]
    set rc [catch {odax::check::pack_slots 0 $ok "$a\n$b\n$c\n" {a b c} $gap} msg]
    check {$rc == 1 && [string match "slots a and c lie *" $msg]} $msg
    set c [slot_line 3 c 0 [expr {4 + $need}] 5 [expr {8 + $need}]]
    check {[catch {odax::check::pack_slots 0 $ok "$a\n$b\n$c\n" {a b c} $gap} msg] == 0} $msg
    # planted rule tables beside a planted run_drc.py
    set dir [file join [odax::build tmp] check_pack_gap]
    file delete -force $dir
    file mkdir [file join $dir rule_decks]
    set fake [dict replace $kit run_drc [file join $dir run_drc.py]]
    set json [file join [odax::pdk] libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]
    set t [odax::read_file $json]
    set tj [file join $dir rule_decks sg13g2_tech_default.json]
    regsub {"LU_b":\s*[0-9.]+} $t "\"LU_b\": [expr {$need / 2 + 5}]" t2
    odax::write_file $tj $t2
    check {abs([odax::check::pack_gap $fake] - ($need + 10)) < 1e-9} "pack_gap with LU_b the greater: [odax::check::pack_gap $fake]"
    regsub {"LU_a":\s*[0-9.]+,?} $t "" t3
    odax::write_file $tj $t3
    set m [must_raise {odax::check::pack_gap $fake}]
    check {[string match "no LU_a in *" $m]} $m
    file delete $tj
    must_raise {odax::check::pack_gap $fake}
}

# What holds each DRC item (drc_holders), on the report of a real run:
# tests/cases/drc_pack_other_cell_lyrdb.xml, `check odax_ha_1 -only drc`
# in a copy with odax_fa_1's M1.b copy (its header says what was run),
# with the instances that drc_pack.py listed for that pack
# (tests/cases/drc_pack_other_cell_insts.txt).  The lone cell passes; the
# array fails, every item held by odax_fa_1 in all the instances that the
# array gives it and none by odax_ha_1, and the error line says so.
proc other_case {} {
    set lines [lsearch -all -inline -not -regexp [split [odax::read_file $::cases/drc_pack_other_cell_insts.txt] \n] {^#}]
    set insts [odax::check::pack_insts [join $lines \n] {odax_ha_1/cell odax_ha_1/array}]
    return [dict create \
        prefixes {odax_ha_1/cell s1__ odax_ha_1/array s2__} \
        info [dict create \
            odax_ha_1/cell [dict create top odax_ha_1 insts [dict get $insts odax_ha_1/cell]] \
            odax_ha_1/array [dict create top odax_ha_1_abut insts [dict get $insts odax_ha_1/array]]] \
        insts [dict get $insts odax_ha_1/array] \
        text [odax::read_file $::cases/drc_pack_other_cell_lyrdb.xml]]
}
# The instances of cell c among insts ({inst cell x1 y1 x2 y2}).
proc insts_of {insts c} {
    set out {}
    foreach i $insts { if {[lindex $i 1] eq $c} { lappend out [lindex $i 0] } }
    return [lsort -dictionary $out]
}
test check.drc_names_placed_cell {
    set k [other_case]
    set vs [odax::check::drc_slot_verdicts 1 [dict get $k text] [drc_log] x.lyrdb [dict get $k prefixes] [dict get $k info]]
    verdicts_are $vs {odax_ha_1/cell PASS odax_ha_1/array FAIL}
    set fa [insts_of [dict get $k insts] odax_fa_1]
    check {[llength $fa] == 2} "the array places odax_fa_1 as {$fa}"
    set v [dict get $vs odax_ha_1/array]
    check {[dict get $v held] eq [list odax_fa_1 $fa]} "held: [dict get $v held]"
    check {[string match "1 violations (M1.b x1), exit code 1; M1.b x1 in odax_fa_1 ([join $fa {, }])" [dict get $v detail]]} [dict get $v detail]
    check {![dict exists [dict get $vs odax_ha_1/cell] held]} "the passing slot names a holder"
    set m [odax::check::summary {odax_ha_1} {drc_cell drc_array} [dict create odax_ha_1 [dict create drc_cell [dict get $vs odax_ha_1/cell] drc_array $v]]]
    check {$m eq "check odax_ha_1: DRC array failed (report build/cells/odax_ha_1/check.rpt); DRC array: violations in odax_fa_1 ([join $fa {, }])"} $m
    # without the pack's instances the cell alone is named
    set vs [odax::check::drc_slot_verdicts 1 [dict get $k text] [drc_log] x.lyrdb [dict get $k prefixes]]
    check {[dict get $vs odax_ha_1/array held] eq {odax_fa_1 {}}} [dict get $vs odax_ha_1/array held]
}

# The report of that run with its one item replaced by a single planted
# item, in the cell and at the place each case names; the other slot
# passes each time.
proc planted_item {text cell value} {
    check {[regexp {<item>.*?</item>} $text item]} "no item in the report"
    regsub {<cell>[^<]*</cell>} $item "<cell>$cell</cell>" item
    regsub {<values>.*</values>} $item "<values>\n    <value>$value</value>\n   </values>" item
    set a [string first <items> $text]
    set b [string first </items> $text]
    return "[string range $text 0 [expr {$a + 6}]]\n $item\n [string range $text $b end]"
}
proc edge_pair {x1 y1 x2 y2} {
    return "edge-pair: ($x2,$y1;$x2,$y2)|($x1,$y2;$x1,$y1)"
}
test check.drc_names_planted_items {
    set k [other_case]
    set insts [dict get $k insts]
    set text [dict get $k text]
    # the box of an instance by name
    set box {}
    foreach i $insts { dict set box [lindex $i 0] [lrange $i 2 5] }
    # (1) an item of the array's own cell inside one instance (h3's
    # middle) is held by that instance alone
    lassign [dict get $box h3] a b c d
    set xm [expr {($a + $c) / 2.0}]; set ym [expr {($b + $d) / 2.0}]
    set t [planted_item $text s2__odax_ha_1_abut [edge_pair [expr {$xm - 0.0875}] [expr {$ym - 0.15}] [expr {$xm + 0.0875}] [expr {$ym + 0.15}]]]
    set vs [odax::check::drc_slot_verdicts 1 $t [drc_log] x.lyrdb [dict get $k prefixes] [dict get $k info]]
    verdicts_are $vs {odax_ha_1/cell PASS odax_ha_1/array FAIL}
    check {[dict get $vs odax_ha_1/array held] eq {odax_ha_1 h3}} "in h3: [dict get $vs odax_ha_1/array held]"
    # (2) one where the boxes of k0 and h0 meet: both, each with its cell
    lassign [dict get $box k0] - - k0r -
    lassign [dict get $box h0] h0l h0b - h0t
    check {$h0l < $k0r} "the boxes of k0 and h0 do not meet"
    set xm [expr {($h0l + $k0r) / 2.0}]; set ym [expr {($h0b + $h0t) / 2.0}]
    set t [planted_item $text s2__odax_ha_1_abut [edge_pair [expr {$xm - 0.05}] $ym [expr {$xm + 0.05}] [expr {$ym + 0.1}]]]
    set vs [odax::check::drc_slot_verdicts 1 $t [drc_log] x.lyrdb [dict get $k prefixes] [dict get $k info]]
    set h [dict get $vs odax_ha_1/array held]
    check {[lsort -stride 2 $h] eq {odax_ha_1 h0 sg13g2_inv_1 k0}} "between k0 and h0: $h"
    check {[string match "*M1.b x1 in * and *" [dict get $vs odax_ha_1/array detail]]} [dict get $vs odax_ha_1/array detail]
    # (3) in a kit cell that the array places: every instance of it
    set inv [insts_of $insts sg13g2_inv_1]
    check {[llength $inv] >= 2} "sg13g2_inv_1 placed as {$inv}"
    set t [planted_item $text s2__sg13g2_inv_1 [edge_pair 0.2 0.5 0.3 0.8]]
    set vs [odax::check::drc_slot_verdicts 1 $t [drc_log] x.lyrdb [dict get $k prefixes] [dict get $k info]]
    check {[dict get $vs odax_ha_1/array held] eq [list sg13g2_inv_1 $inv]} [dict get $vs odax_ha_1/array held]
    # (4) in the array's own cell away from every instance, and (5) with
    # no point at all: the array itself
    foreach value [list [edge_pair -50 1 -49.9 1.2] {float: 0.17}] {
        set t [planted_item $text s2__odax_ha_1_abut $value]
        set vs [odax::check::drc_slot_verdicts 1 $t [drc_log] x.lyrdb [dict get $k prefixes] [dict get $k info]]
        verdicts_are $vs {odax_ha_1/cell PASS odax_ha_1/array FAIL}
        check {[dict get $vs odax_ha_1/array held] eq {odax_ha_1_abut {}}} "$value: [dict get $vs odax_ha_1/array held]"
    }
    # (6) in the lone cell's slot: that cell, the array passes
    set t [planted_item $text s1__odax_ha_1 [edge_pair 3.52 1.51 3.695 1.81]]
    set vs [odax::check::drc_slot_verdicts 1 $t [drc_log] x.lyrdb [dict get $k prefixes] [dict get $k info]]
    verdicts_are $vs {odax_ha_1/cell FAIL odax_ha_1/array PASS}
    check {[dict get $vs odax_ha_1/cell held] eq {odax_ha_1 {}}} [dict get $vs odax_ha_1/cell held]
    check {[string match "*; M1.b x1 in odax_ha_1" [dict get $vs odax_ha_1/cell detail]]} [dict get $vs odax_ha_1/cell detail]
}

# klayout/drc_pack.py itself: two copies of the same layout (equal cell
# names) keep their cells apart under their prefixes, at least twice the
# kit's latch-up reach apart (lu_gap: what the script's reasoning needs)
# on whole microns, and list no instance (a lone cell places none); a
# missing GDS, a missing top cell, an empty top cell, a slot name given
# twice and an instance name given twice in a top cell fail.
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
    set need [lu_gap]
    check {$l2 - $r1 >= $need} "slots $r1 .. $l2 are closer than $need um (twice the kit's latch-up reach)"
    check {[string is integer -strict $dx2] && $dx2 > 0} "dx $dx2"
    set ifile [file join $dir two.insts]
    check {[file isfile $ifile] && [string trim [odax::read_file $ifile]] eq ""} "instances listed for two lone cells: [expr {[file isfile $ifile] ? [odax::read_file $ifile] : {no file}}]"
    # a top cell placing a cell twice under one instance name
    set dup [file join $dir dup_inst.gds]
    exec $::env(PYTHON_EXE) -c [join [list \
        "import klayout.db as db" \
        "l = db.Layout(); l.dbu = 0.001; t = l.create_cell('odax_dup'); k = l.create_cell('kid')" \
        "k.shapes(l.layer(8, 0)).insert(db.Box(0, 0, 500, 500))" \
        "for x in (0, 2000):" \
        "    i = t.insert(db.CellInstArray(k.cell_index(), db.Trans(x, 0)))" \
        "    i.set_property(61, 'h0')" \
        "l.write('$dup')"] \n]
    foreach {tag args pattern} [list \
        dupinst [list a $dup odax_dup] "*instance name h0 given twice*" \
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
# a pack that fails, or a kit without its DRC rule table, fails every
# slot, and no DRC run is started.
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
    # a kit whose DRC rule table is missing: the slots' least space cannot
    # be known, every slot fails and no run starts
    set fake [dict replace $kit run_drc [file join $dir nokit run_drc.py]]
    set vs [odax::check::drc_slots [list [list a $gds $cell] [list b $gds $cell]] $dir $fake]
    verdicts_are $vs {a FAIL b FAIL}
    dict for {n v} $vs {
        check {[string match "missing the kit's DRC rule table *" [dict get $v detail]]} [dict get $v detail]
    }
    check {![file exists [file join $dir run]]} "a DRC run was started without the rule table"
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
    # a failed DRC gate's cells and instances that hold its items follow
    # (its `held`), after the cell's own name when several are checked
    set held [dict create verdict FAIL detail x held {odax_fa_1 {o0_0 o1_0} sg13g2_inv_1 {}}]
    set res2 [dict create c1 [dict create drc_array $held lvs_cell $ok] c3 [dict create drc_array $ok lvs_cell $ok]]
    set m [odax::check::summary {c1} {drc_array lvs_cell} $res2]
    check {$m eq "check c1: DRC array failed (report build/cells/c1/check.rpt); DRC array: violations in odax_fa_1 (o0_0, o1_0) and sg13g2_inv_1"} $m
    set m [odax::check::summary {c1 c3} {drc_array lvs_cell} $res2]
    check {$m eq "check: failed c1 (DRC array) (reports build/cells/<cell>/check.rpt); c1 DRC array: violations in odax_fa_1 (o0_0, o1_0) and sg13g2_inv_1"} $m
    # a passed gate's held is not named
    dict set res2 c3 drc_array held {odax_fa_1 {o0_0}}
    check {[odax::check::summary {c3} {drc_array lvs_cell} $res2] eq ""}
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
    set widths {odax_ha_1 5.28 sg13g2_inv_1 1.44 sg13g2_nand2_1 1.92 sg13g2_fill_1 0.48 sg13g2_xor2_1 3.84 sg13g2_a21oi_1 2.4 sg13g2_dfrbp_1 13.92}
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
    # the first instance of the flipped row, after sg13g2_nand2_1
    set f {}
    foreach i $insts { if {[lindex $i 1] eq "odax_ha_1" && [lindex $i 2] eq "FS"} { set f $i; break } }
    set l [lsearch -inline -index 0 $labels [lindex $f 0]_S]
    check {[lrange $l 1 end] eq {6.615 4.510 6.940 7.040}} "flipped label $l"
}

# Every drawn cell's array (its plan with the real widths): in each row,
# normal and flipped, the cell meets itself with every pair of its edges
# (right to left, right to right, left to left); in the normal row every
# other drawn cell and every kit cell of the array meet it with every pair
# of the two cells' edges; the slots abut.  An edge is the cell's own left (L) or right (R)
# edge: a mirrored instance shows its R on its left side.
foreach bc [odax::built_cells] {
    test check.array_pairs_every_edge.$bc [list apply {{cell} {
        need_pex $cell
        set kit [odax::check::kit]
        set widths [odax::check::lef_sizes [odax::read_file [dict get $kit lef]]]
        set others {}
        foreach c [odax::built_cells] {
            need_pex $c
            dict set widths $c [dict get [odax::check::lef_sizes [odax::read_file [file join $::t::root build cells $c $c.lef]]] $c]
            if {$c ne $cell} { lappend others $c }
        }
        set pins [odax::check::lef_pin_rects [odax::read_file [file join $::t::root build cells $cell $cell.lef]]]
        lassign [odax::check::array_plan $cell $widths $pins $others] insts labels
        foreach row {N FS} {
            set ri [lsearch -all -inline -regexp -index 2 $insts [expr {$row eq "N" ? {^F?N$} : {^F?S$}}]]
            set ri [lsort -real -index 3 [lmap i $ri {
                lassign $i n c o x y
                set w [dict get $widths $c]
                set m [expr {$o in {FN S}}]
                list $n $c $m [expr {$m ? $x - $w : $x}] [expr {$m ? $x : $x + $w}]
            }]]
            set pairs {}
            foreach a [lrange $ri 0 end-1] b [lrange $ri 1 end] {
                lassign $a an ac am ax1 ax2
                lassign $b bn bc bm bx1 bx2
                check {abs($ax2 - $bx1) < 1e-6} "$row: $an ends at $ax2, $bn starts at $bx1"
                set ea [expr {$am ? "L" : "R"}]
                set eb [expr {$bm ? "R" : "L"}]
                dict set pairs [lsort [list "$ac $ea" "$bc $eb"]] 1
            }
            set want [list [list "$cell L" "$cell R"] [list "$cell R" "$cell R"] [list "$cell L" "$cell L"]]
            if {$row eq "N"} {
                foreach y [concat $others $odax::check::array_kits] {
                    foreach e1 {L R} { foreach e2 {L R} { lappend want [lsort [list "$cell $e1" "$y $e2"]] } }
                }
            }
            set miss [lmap p $want {expr {[dict exists $pairs $p] ? [continue] : [join $p |]}}]
            check {![llength $miss]} "row $row of the array of $cell lacks [join $miss {, }]"
        }
    }} $bc]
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
#    array;
#  - fault_m1_left_self.patch: Metal1 brought to 0.06 um of the cell's left
#    edge: clean in the lone cell, below M1.b where the array puts the
#    cell's left edge against the left edge of a mirrored copy of itself.
# In the M1.b copy, `check -only lvs` of the next drawn cell (other_cell)
# builds that cell's array, which places the damaged cell among the other
# drawn cells.  Then one kit DRC run on seven slots a cell (drc_slots): the
# real cell and array (built by check.real_cell_passes), the cell and array
# of each copy, and the next cell's array in the M1.b copy, for every drawn
# cell.
proc fault_copy {tag cell name} {
    set d [project_copy $tag]
    apply_patch $d [cell_patch $cell $name]
    seed_views $d [cell_patch $cell $name]
    return $d
}

# Every `check -only lvs` run of a damaged copy in this file (the DRC
# faults above, the LVS faults and the inner node cut below, odax_csmx_1's
# S and D0 swapped) runs in check.fault_copies_run, side by side (as many
# at once as CPUs, tests/lib.tcl odax_cmds_side_by_side), each copy seeded
# with this project's views of the drawn cells that its patch leaves alone
# (seed_views): a first wave of one run a copy, then the next drawn cell's
# check in each M1.b copy.  The cases below judge those runs.  ::copyrun:
# key -> {cell dir args}; ::lvsruns: key -> {rc out err}, err the same
# text as out (one log of both).
set ::copyrun {}
set ::lvsruns {}
proc copy_run {key cell d} {
    dict set ::copyrun $key [dict create cell $cell dir $d]
}
proc lvsrun {key} {
    check {[dict exists $::lvsruns $key]} "the check run $key did not run (check.fault_copies_run)"
    return [dict get $::lvsruns $key]
}
proc copydir {key} {
    check {[dict exists $::copyrun $key]} "the copy $key was not made (check.fault_copies_run)"
    return [dict get $::copyrun $key dir]
}

# The drawn cell after cell in the order of odax::built_cells (the first
# after the last): the cell whose array places cell's damaged copy.
proc other_cell {cell} {
    set cs [odax::built_cells]
    set i [lsearch -exact $cs $cell]
    check {$i >= 0 && [llength $cs] > 1} "no other drawn cell than $cell"
    return [lindex $cs [expr {($i + 1) % [llength $cs]}]]
}

# The instance names that the array of cell `arr` in project dir gives to
# cell `placed`, from the plan that array_build wrote (abut/plan.tcl).
proc plan_instances {dir arr placed} {
    set plan [file join $dir build cells $arr abut plan.tcl]
    check {[file isfile $plan]} "no array plan $plan"
    check {[regexp -line {^set insts .*$} [odax::read_file $plan] line]} "no instances in $plan"
    set out {}
    foreach i [lindex $line 2] {
        if {[lindex $i 1] eq $placed} { lappend out [lindex $i 0] }
    }
    return [lsort -dictionary $out]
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
    seed_views $d [cell_patch $cell $name]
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

# The damaged copies and their LVS-only check runs (see ::copyrun above).
# LVS faults: one device's W or L past and inside the netgen tolerance,
# two ports swapped in the .SUBCKT line, an inner node cut (their cases
# below); odax_csmx_1's S and D0 swapped.
set lvs_faults {
    fault_lvs_w         w past
    lvs_w_inside        w inside
    fault_lvs_w_narrow  w past
    lvs_w_narrow_inside w inside
    fault_lvs_l_long    l past
    lvs_l_long_inside   l inside
    fault_lvs_l_short   l past
    lvs_l_short_inside  l inside
}
test check.fault_copies_run {
    # a procedure body of its own: the loop variables stay out of the
    # globals that later cases read (::cell)
    apply {{} {
        set pairs {}
        foreach cell [odax::built_cells] {
            foreach {k name tag} {m1 fault_m1_spacing check_m1_ edge fault_m1_past_edge check_m1edge_ self fault_m1_left_self check_m1self_} {
                copy_run $cell/$k $cell [fault_copy $tag$cell $cell $name]
            }
            foreach {name prop side} $::lvs_faults {
                copy_run $cell/$name $cell [lvs_copy check_${name}_$cell $cell $name]
            }
            copy_run $cell/fault_port_swap $cell [lvs_copy check_swap_$cell $cell fault_port_swap]
            copy_run $cell/fault_inner_cut $cell [fault_copy check_cut_$cell $cell fault_inner_cut]
            foreach name [planted_faults_of $cell] {
                if {$name eq "fault_s_d0_swap"} {
                    copy_run $cell/$name $cell [fault_copy check_${name}_$cell $cell $name]
                }
            }
        }
        dict for {k v} $::copyrun {
            lappend pairs $k [list -dir [dict get $v dir] check [dict get $v cell] -only lvs]
        }
        set t0 [clock seconds]
        set runs [odax_cmds_side_by_side check_fault_copies $pairs 1800]
        # the next drawn cell's check in each M1.b copy, once its own cell's
        # views and array are built
        set pairs {}
        foreach cell [odax::built_cells] {
            lappend pairs $cell/m1other [list -dir [copydir $cell/m1] check [other_cell $cell] -only lvs]
        }
        set runs [dict merge $runs [odax_cmds_side_by_side check_fault_copies_other $pairs 1800]]
        dict for {k r} $runs {
            dict set ::lvsruns $k [dict create rc [dict get $r rc] out [dict get $r out] err [dict get $r out]]
        }
        puts "fault copies: [dict size $runs] check runs side by side, [expr {[clock seconds] - $t0}] s"
    }}
}

foreach bc [odax::built_cells] {
    test check.fault_m1_spacing_lvs.$bc [list apply {{cell} {
        set d [copydir $cell/m1]
        set r [lvsrun $cell/m1]
        foreach f [list $cell.gds abut/${cell}_abut.gds] {
            check {[file isfile [file join $d build cells $cell $f]]} "check -only lvs did not build $f in the copy: [dict get $r err]"
        }
        set vd [verdicts [dict get $r out]]
        check {[verdict $vd {LVS cell}] eq "PASS"} "LVS cell: [dict get $vd {LVS cell}]"
        check {[verdict $vd {LVS array}] eq "PASS"} "LVS array: [dict get $vd {LVS array}]"
        check {[dict get $r rc] == 0} [dict get $r err]
        dict set ::faultdirs $cell m1 $d
        # the next cell's array in the same copy, placing this damaged cell
        set o [other_cell $cell]
        set r [lvsrun $cell/m1other]
        check {[file isfile [file join $d build cells $o abut ${o}_abut.gds]]} "check $o -only lvs did not build its array in the M1.b copy of $cell: [dict get $r err]"
        check {[dict get $r rc] == 0} "check $o -only lvs in the M1.b copy of $cell: [dict get $r err]"
        dict set ::faultdirs $cell other $o
    }} $bc]

    foreach {k tag} {edge past_edge self left_self} {
        test check.fault_m1_${tag}_build.$bc [list apply {{cell k} {
            set d [copydir $cell/$k]
            set r [lvsrun $cell/$k]
            foreach f [list $cell.gds abut/${cell}_abut.gds] {
                check {[file isfile [file join $d build cells $cell $f]]} "check -only lvs did not build $f in the copy: [dict get $r err]"
            }
            dict set ::faultdirs $cell $k $d
        }} $bc $k]
    }
}

test check.drc_slots_real_and_faults {
    set slots {}
    foreach c [odax::built_cells] {
        foreach k {m1 edge self} {
            check {[info exists ::faultdirs] && [dict exists $::faultdirs $c $k]} "the $k copy of $c was not built"
        }
        foreach {tag root} [list real $::t::root m1 [dict get $::faultdirs $c m1] edge [dict get $::faultdirs $c edge] self [dict get $::faultdirs $c self]] {
            set b [file join $root build cells $c]
            lappend slots [list $c/$tag/cell [file join $b $c.gds] $c] \
                [list $c/$tag/array [file join $b abut ${c}_abut.gds] ${c}_abut]
        }
        # the next cell's array in the M1.b copy (when it was built)
        if {[dict exists $::faultdirs $c other]} {
            set o [dict get $::faultdirs $c other]
            lappend slots [list $c/m1/$o/array \
                [file join [dict get $::faultdirs $c m1] build cells $o abut ${o}_abut.gds] ${o}_abut]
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
    # Both DRC slots of the M1.b copy fail, name M1.b and name the damaged
    # cell as the one that holds every item: the lone cell itself, and in
    # its own array the cell with all its instances there (the array's
    # plan) and no other cell.
    test check.fault_m1_spacing.$bc [list apply {{cell} {
        set want [plan_instances [dict get $::faultdirs $cell m1] $cell $cell]
        check {[llength $want] > 0} "no instance of $cell in its own array's plan"
        foreach kind {cell array} {
            set v [fslot $cell/m1/$kind]
            check {[dict get $v verdict] eq "FAIL"} "$cell $kind passed a Metal1 space below the rule"
            check {[string match "*(M1.b x*" [dict get $v detail]]} "$cell $kind does not report M1.b: [dict get $v detail]"
            check {[dict exists $v held] && [dict keys [dict get $v held]] eq [list $cell]} "$cell $kind: the items are held by {[expr {[dict exists $v held] ? [dict get $v held] : {}}]}, not by $cell alone: [dict get $v detail]"
            set got [dict get $v held $cell]
            set exp [expr {$kind eq "cell" ? {} : $want}]
            check {$got eq $exp} "$cell $kind: instances {$got} named, not {$exp}"
            check {[string match "*M1.b x* in $cell*" [dict get $v detail]]} "$cell $kind: [dict get $v detail]"
        }
    }} $bc]

    # The M1.b copy of the cell placed by the next drawn cell's array (the
    # fault lies in this cell alone): that array fails, and its verdict
    # names this cell and its instances there (the array's plan) as the
    # holder of every item, not the array's own cell; the error line of a
    # check of the next cell names them too.
    test check.fault_m1_spacing_named_in_other.$bc [list apply {{cell} {
        check {[info exists ::faultdirs] && [dict exists $::faultdirs $cell other]} "no other cell's array was built in the M1.b copy of $cell"
        set o [dict get $::faultdirs $cell other]
        set want [plan_instances [dict get $::faultdirs $cell m1] $o $cell]
        check {[llength $want] > 0} "the array of $o places no $cell"
        set v [fslot $cell/m1/$o/array]
        check {[dict get $v verdict] eq "FAIL"} "the array of $o passed with the M1.b copy of $cell in it"
        check {[string match "*(M1.b x*" [dict get $v detail]]} "array of $o: [dict get $v detail]"
        check {[dict exists $v held] && [dict keys [dict get $v held]] eq [list $cell]} "array of $o: the items are held by {[expr {[dict exists $v held] ? [dict get $v held] : {}}]}, not by $cell alone: [dict get $v detail]"
        check {[dict get $v held $cell] eq $want} "array of $o: instances {[dict get $v held $cell]} of $cell named, not {$want}"
        check {![string match "* in $o*" [dict get $v detail]]} "array of $o names $o: [dict get $v detail]"
        set m [odax::check::summary [list $o] {drc_array} [dict create $o [dict create drc_array $v]]]
        check {$m eq "check $o: DRC array failed (report build/cells/$o/check.rpt); DRC array: violations in $cell ([join $want {, }])"} $m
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

    # Metal1 at 0.06 um of the left edge: the lone cell passes; the array
    # fails with M1.b held by two instances of the cell itself, the pair
    # that the array puts left edge to left edge (array_rows).
    test check.fault_m1_left_self_array_only.$bc [list apply {{cell} {
        set v [fslot $cell/self/cell]
        check {[dict get $v verdict] eq "PASS"} "$cell self/cell: [dict get $v detail]"
        set v [fslot $cell/self/array]
        check {[dict get $v verdict] eq "FAIL"} "$cell self/array passed Metal1 0.12 um from its mirror image across the left edges"
        check {[string match "*(M1.b x*" [dict get $v detail]]} "$cell self/array does not report M1.b: [dict get $v detail]"
        check {[regexp "M1\\.b x\\d+ in $cell \\(h\\d+, h\\d+\[^)\]*\\)(,|\$)" [dict get $v detail]]} "$cell self/array: no M1.b item held by two instances of $cell alone: [dict get $v detail]"
    }} $bc]
}

# Several cells in one command.  A copy of the project gets a second cell,
# odax_ha_2 (a row of the specification with odax_ha_1's ports): odax_ha_1's
# layout, CDL, LEF and Verilog module with the name changed, and its CDL
# from tests/cases/odax_ha_1/fault_port_swap.patch (S and CO swapped in the
# .SUBCKT line).  `check odax_ha_1 odax_ha_2 -only lvs`: each verdict line carries
# its cell, each cell gets its own check.rpt, odax_ha_2's LVS array fails
# alone and the error line names it.  (LVS only: no DRC run.)  The copy's
# specification names no inner node for odax_ha_2, as for odax_ha_1; both
# KLayout LVS runs of the command ran (each cell's run folder).
test check.several_cells {
    set d [project_copy check_two]
    apply_patch $d [cell_patch $cell fault_port_swap]
    set spec [odax::read_file [file join $d spec odax.tcl]]
    check {[regexp -line {^    odax_ha_1   \{\}$} $spec]} "no inner_nodes line of $cell in the specification"
    regsub -line {^    odax_ha_1   \{\}$} $spec "&\n    odax_ha_2   {}" spec
    odax::write_file [file join $d spec odax.tcl] $spec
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
    foreach c [list $cell odax_ha_2] {
        check {[llength [glob -nocomplain -directory [file join $d build cells $c lvs_klayout run] *.lvsdb]] == 1} "no KLayout LVS database of $c"
    }
}

# One device's W or L, wider and narrower, just past and just inside the
# netgen setup's tolerance (the specification's lvs_mos_rel), for every
# drawn cell (the device is the one each patch changes): past fails the
# cell LVS with property errors, inside passes netgen on both LVS gates.
# The kit's KLayout LVS compares MOS W and L with no tolerance (its deck,
# rule_decks/custom_devices.lvs, sets one for inductors and diodes only),
# so inside fails the cell LVS on KLayout while netgen passes it there.
foreach bc [odax::built_cells] {
    foreach {name prop side} $lvs_faults {
        test check.lvs_tolerance.$name.$bc [list apply {{cell name prop side} {
            lassign [patched_device $cell $name] dev old new
            set d [copydir $cell/$name]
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
            set r [lvsrun $cell/$name]
            set vd [verdicts [dict get $r out]]
            if {$side eq "past"} {
                check {[dict get $r rc] != 0} "check passed $dev $prop $v1 n against a drawn $v0 n"
                check {[verdict $vd {LVS cell}] eq "FAIL"} "LVS cell: [dict get $vd {LVS cell}]"
                check {[string match -nocase "*property errors*" [lindex [dict get $vd {LVS cell}] 1]]} [dict get $vd {LVS cell}]
            } else {
                check {[dict get $r rc] != 0} "check passed $dev $prop $v1 n against a drawn $v0 n (KLayout has no tolerance)"
                check {[verdict $vd {LVS cell}] eq "FAIL"} "LVS cell: [dict get $vd {LVS cell}]"
                set dd [lindex [dict get $vd {LVS cell}] 1]
                check {[string match "failed KLayout: * | passed netgen: circuits match uniquely*" $dd]} "inside netgen's tolerance: $dd"
                check {[verdict $vd {LVS array}] eq "PASS"} "LVS array: [dict get $vd {LVS array}]"
            }
        }} $bc $name $prop $side]
    }

    # Two ports swapped in the .SUBCKT line (the two outputs of a cell that
    # has two, S and CO; an output and an input of a one-output cell, as the
    # patch's header says): the cell LVS (pins by name) passes, the array
    # LVS (the cell placed by position) fails.
    test check.fault_port_swap.$bc [list apply {{cell} {
        set d [copydir $cell/fault_port_swap]
        set want [odax::views::expected_ports $cell]
        set outs [dict get [odax::spec cells $cell] outputs]
        set pair [expr {[llength $outs] >= 2 ? [lrange $outs 0 1] : [list [lindex $outs 0] [lindex [dict get [odax::spec cells $cell] inputs] 0]]}]
        lassign $pair p q
        set i [lsearch -exact $want $p]; set j [lsearch -exact $want $q]
        check {$i >= 0 && $j >= 0} "ports $p and $q not in $want"
        set want [lreplace [lreplace $want $i $i $q] $j $j $p]
        set ports [odax::views::subckt_ports [odax::read_file [file join $d cells $cell $cell.cdl]] $cell]
        check {$ports eq $want} "patched ports $ports, expected $want"
        set r [lvsrun $cell/fault_port_swap]
        set vd [verdicts [dict get $r out]]
        check {[dict get $r rc] != 0} "check passed $p and $q swapped in the .SUBCKT line"
        check {[verdict $vd {LVS cell}] eq "PASS"} "LVS cell (pins by name): [dict get $vd {LVS cell}]"
        check {[verdict $vd {LVS array}] eq "FAIL"} "LVS array: [dict get $vd {LVS array}]"
    }} $bc]

    # An inner node cut in the layout (tests/cases/<cell>/fault_inner_cut.patch,
    # its header names the node): the cell LVS fails.
    test check.fault_inner_cut.$bc [list apply {{cell} {
        set d [copydir $cell/fault_inner_cut]
        check {[odax::read_file [file join $d cells $cell $cell.mag]] ne [odax::read_file [file join $::t::root cells $cell $cell.mag]]} "the patch changed nothing"
        set r [lvsrun $cell/fault_inner_cut]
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
        set d [copydir $cell/$name]
        check {[odax::read_file [file join $d cells $cell $cell.mag]] ne [odax::read_file [file join $::t::root cells $cell $cell.mag]]} "the patch changed nothing"
        set r [lvsrun $cell/$name]
        set vd [verdicts [dict get $r out]]
        set abut [file join $d build cells $cell abut ${cell}_abut.gds]
        check {[file isfile $abut]} "check -only lvs did not build the array in the copy: [dict get $r out] [dict get $r err]"
        check {[dict get $r rc] != 0} "check -only lvs passed with S and D0 swapped"
        check {[verdict $vd {LVS array}] eq "FAIL"} "LVS array: [dict get $vd {LVS array}]"
        check {[verdict $vd {LVS cell}] eq "FAIL"} "LVS cell: [dict get $vd {LVS cell}]"
    }} $bc $name]
}

# ---------------------------------------------------------------------------
# The kit's KLayout LVS beside netgen, and the labels of the inner nodes
# (the LVS cell gate: tcl/odax/check.tcl, lvs_cell_verdict,
# klayout_lvs_verdict, lvsdb_parse, label_verdict).  The real outputs
# judged here are those of check.real_cell_passes
# (build/cells/<cell>/lvs_klayout/).

# The gate passes only when netgen, KLayout and the labels pass; its
# detail names each failed part first.
test check.lvs_cell_needs_all_three {
    set ok {verdict PASS detail fine}
    set no {verdict FAIL detail broken}
    set v [odax::check::lvs_cell_verdict $ok $ok $ok]
    check {[dict get $v verdict] eq "PASS"} $v
    check {[string match "netgen: fine; KLayout: fine; labels: fine" [dict get $v detail]]} [dict get $v detail]
    foreach {ng kl lb failed} [list $no $ok $ok netgen $ok $no $ok KLayout $ok $ok $no labels] {
        set v [odax::check::lvs_cell_verdict $ng $kl $lb]
        check {[dict get $v verdict] eq "FAIL"} "$failed failing passed: $v"
        check {[string match "failed $failed: broken | passed *" [dict get $v detail]]} [dict get $v detail]
    }
    set v [odax::check::lvs_cell_verdict $no $no $no]
    check {[dict get $v verdict] eq "FAIL" && ![string match "*passed*" [dict get $v detail]]} $v
    # a part with no verdict fails
    set v [odax::check::lvs_cell_verdict $ok {} $ok]
    check {[dict get $v verdict] eq "FAIL" && [string match "*KLayout: no verdict*" [dict get $v detail]]} $v
}

# The output of a real passing run_lvs.py (odax_ha_1's, from
# check.real_cell_passes) passes; each term of the verdict changed alone
# fails, and so do a cut, a garbled and an empty output.
proc klayout_out {c} {
    set f [file join $::t::root build cells $c lvs_klayout run_lvs.out]
    check {[file isfile $f]} "no $f (check.real_cell_passes writes it)"
    return [odax::read_file $f]
}
test check.klayout_lvs_verdict_terms {
    set t [klayout_out $cell]
    set v [odax::check::klayout_lvs_verdict 0 $t]
    check {[dict get $v verdict] eq "PASS"} [dict get $v detail]
    check {[regexp -line {\|\s*Status\s*\|\s*PASS\s*\|} $t]} "the real output has no Status PASS row"
    foreach {what text} [list \
        "status FAIL"        [regsub -line {(\|\s*Status\s*\|\s*)PASS} $t {\1FAIL}] \
        "outcome changed"    [string map {"Comparison mode: PASS (netlists match)." "Comparison mode: FAIL (netlists do not match)."} $t] \
        "one error"          [regsub -line {(\|\s*Errors\s*\|\s*)0} $t {\11}] \
        "no Congratulations" [string map {"Congratulations! Netlists match." "Netlists compared."} $t] \
        "a don't-match line" "$t\nERROR : Netlists don't match\n" \
        "two summaries"      "$t$t" \
        "cut before its summary" [string range $t 0 [expr {[string first "Important Summary" $t] - 1}]] \
        garbled              "Traceback (most recent call last):\n  File \"run_lvs.py\"\nKeyError: 'x'\n" \
        empty                ""] {
        check {$text ne $t} "$what: the case changed nothing"
        set v [odax::check::klayout_lvs_verdict 0 $text]
        check {[dict get $v verdict] eq "FAIL"} "run_lvs.py output with $what passed"
    }
    foreach rc {1 124 255} {
        check {[dict get [odax::check::klayout_lvs_verdict $rc $t] verdict] eq "FAIL"} "exit code $rc passed"
    }
}

# The LVS database of a real passing run (odax_fa_1's): its nets, labels
# and pairs read back; H is a net of its own paired with the CDL's H.  A
# cut, a garbled and an empty database raise, and fail the labels gate.
proc klayout_db_text {c} {
    set dbs [glob -nocomplain -directory [file join $::t::root build cells $c lvs_klayout run] *.lvsdb]
    check {[llength $dbs] == 1} "[llength $dbs] KLayout LVS databases of $c (check.real_cell_passes writes one)"
    return [odax::read_file [lindex $dbs 0]]
}
test check.lvsdb_parse_real_and_garbled {
    set t [klayout_db_text odax_fa_1]
    set db [odax::check::lvsdb_parse $t odax_fa_1]
    set h {}
    dict for {lid n} [dict get $db lnets] {
        if {"H" in [dict get $n labels]} { lappend h $lid }
    }
    check {[llength $h] == 1} "H labels [llength $h] layout nets"
    lassign [dict get $db pairs [lindex $h 0]] sid status
    check {[dict get $db snets $sid] eq "H" && $status eq "1"} "H paired with [dict get $db snets $sid] ($status)"
    check {[dict get $db lnets [lindex $h 0] labels] eq {H}} [dict get $db lnets [lindex $h 0]]
    set half [string range $t 0 [expr {[string length $t] / 2}]]
    foreach {what text} [list cut $half \
        "an unclosed quote" [string map {"I(H)" "I('H)"} $t] \
        "no header line" [string range $t [expr {[string first \n $t] + 1}] end] \
        "no cross-reference" [string range $t 0 [expr {[string first "\nZ(" $t]}]] \
        garbled "#%lvsdb-klayout\nJ(\n X(odax_fa_1\n  N(x I(H))\n )\n)\n" \
        "not a database" "Traceback (most recent call last):\n" \
        empty ""] {
        check {$text ne $t} "$what: the case changed nothing"
        must_raise {odax::check::lvsdb_parse $text odax_fa_1}
        set v [odax::check::label_gate odax_fa_1 $text x.lvsdb]
        check {[dict get $v verdict] eq "FAIL"} "the labels gate passed a database with $what"
    }
    # the database of another cell does not hold odax_fa_1
    must_raise {odax::check::lvsdb_parse [klayout_db_text $cell] odax_fa_1}
}

# The labels verdict on odax_fa_1's real database, each rule broken alone
# by editing the parsed nets: H's label removed, H's net given a second
# label, H's label moved onto the VDD net, H's label put on another inner
# net (paired with the CDL's x1), a label of no port or named node, H
# lying on two nets, a pair that is not a match, and the specification's
# list naming a port or a net that the CDL lacks.
proc net_of {db text} {
    dict for {lid n} [dict get $db lnets] {
        if {$text in [dict get $n labels]} { return $lid }
    }
    error "no net labelled $text"
}
test check.label_verdict_terms {
    set db [odax::check::lvsdb_parse [klayout_db_text odax_fa_1] odax_fa_1]
    set ports [odax::views::subckt_ports [odax::read_file [file join $::t::root cells odax_fa_1 odax_fa_1.cdl]] odax_fa_1]
    set inner [odax::spec inner_nodes odax_fa_1]
    check {$inner eq {H}} "odax_fa_1's inner nodes: $inner"
    set v [odax::check::label_verdict $db $ports $inner]
    check {[dict get $v verdict] eq "PASS"} [dict get $v detail]
    set h [net_of $db H]
    set vdd [net_of $db VDD]
    # an unlabelled net and the CDL net it is paired with
    set other {}
    dict for {lid n} [dict get $db lnets] {
        if {![llength [dict get $n labels]] && [dict exists $db pairs $lid]} { set other $lid; break }
    }
    check {$other ne ""} "odax_fa_1 has no unlabelled paired net"
    set oname [dict get $db snets [lindex [dict get $db pairs $other] 0]]
    set base $db
    set cases {}
    set d $base; dict set d lnets $h labels {}
    lappend cases "H's label removed" $d $inner "*inner node H has no label in the layout*"
    set d $base; dict set d lnets $h labels {H VDD}
    lappend cases "H's net labelled VDD too" $d $inner "*one net carries the labels H, VDD*"
    set d $base; dict set d lnets $h labels {}; dict set d lnets $vdd labels {H VDD}
    lappend cases "H's label on the VDD net" $d $inner "*one net carries the labels H, VDD*paired with the CDL's net VDD*"
    set d $base; dict set d lnets $h labels {}; dict set d lnets $other labels {H}
    lappend cases "H on another inner net" $d $inner "*the net labelled H is paired with the CDL's net $oname*"
    set d $base; dict set d lnets $other labels {N9}
    lappend cases "a stray label" $d $inner "*label N9 names neither a port*"
    set d $base; dict set d lnets $other labels {H}
    lappend cases "H on two nets" $d $inner "*label H lies on 2 nets*"
    set d $base; dict set d pairs $h [list [lindex [dict get $base pairs $h] 0] 0]
    lappend cases "H's pair not a match" $d $inner "*status '0'*"
    set d $base; dict unset d pairs $h
    lappend cases "H in no pair" $d $inner "*in no pair of the comparison*"
    lappend cases "a port named as an inner node" $base {H CO} "*inner node CO is a port of the CDL*"
    lappend cases "a node the CDL lacks" $base {H N9} "*the CDL has no net N9*"
    foreach {what d in pattern} $cases {
        set v [odax::check::label_verdict $d $ports $in]
        check {[dict get $v verdict] eq "FAIL"} "$what passed: [dict get $v detail]"
        check {[string match $pattern [dict get $v detail]]} "$what: [dict get $v detail]"
    }
}

# A drawn cell that the specification's inner_nodes does not name fails
# the labels gate (the specification read in this process, the entry
# taken out and put back).
test check.label_gate_needs_spec_entry {
    set t [klayout_db_text odax_fa_1]
    check {[dict get [odax::check::label_gate odax_fa_1 $t x.lvsdb] verdict] eq "PASS"}
    set saved $::odax::spec_cache
    try {
        set s $saved
        dict unset s inner_nodes odax_fa_1
        set ::odax::spec_cache $s
        set v [odax::check::label_gate odax_fa_1 $t x.lvsdb]
    } finally {
        set ::odax::spec_cache $saved
    }
    check {[dict get $v verdict] eq "FAIL" && [string match "specification: *inner_nodes*" [dict get $v detail]]} $v
}

# The specification's inner_nodes against the sources of every drawn
# cell: an entry for each, each node a net of the CDL that is no port, and
# a label of that name in the layout (.mag) that is no port; every other
# label of the layout is a port.
foreach bc [odax::built_cells] {
    test check.inner_nodes_named.$bc [list apply {{cell} {
        set inner [odax::spec inner_nodes $cell]
        set cdl [odax::read_file [file join $::t::root cells $cell $cell.cdl]]
        set ports [odax::views::subckt_ports $cdl $cell]
        set nets {}
        foreach line [odax::views::device_lines $cdl $cell M] {
            foreach n [lrange $line 1 4] { dict set nets [string toupper $n] 1 }
        }
        set mag [odax::read_file [file join $::t::root cells $cell $cell.mag]]
        set labels {}
        foreach {- name} [regexp -all -inline -line {^rlabel \S+ -?\d+ -?\d+ -?\d+ -?\d+ \d+ (\S+)$} $mag] {
            dict set labels $name 1
        }
        foreach n $inner {
            check {$n ni $ports} "inner node $n is a port"
            check {[dict exists $nets [string toupper $n]]} "inner node $n is no net of the CDL"
            check {[dict exists $labels $n]} "inner node $n has no label in the .mag"
        }
        foreach l [dict keys $labels] {
            check {$l in $ports || $l in $inner} "label $l of the .mag is neither a port nor a named inner node"
        }
    }} $bc]
}

# The KLayout LVS runs of check.real_cell_passes (every drawn cell in one
# command) went side by side: with two CPUs or more allowed, two runs'
# spans (the first and last time stamps of their logs) overlap.
test check.klayout_lvs_side_by_side {
    if {[odax::cpus] < 2 || [llength [odax::built_cells]] < 2} { return }
    set spans {}
    foreach c [odax::built_cells] {
        set stamps [regexp -all -inline -line {^(\d\d-[A-Za-z]{3}-\d{4} \d\d:\d\d:\d\d) \|} [klayout_out $c]]
        check {[llength $stamps] >= 4} "the run_lvs.py output of $c has no time stamps"
        lappend spans [list [clock scan [lindex $stamps 1] -format {%d-%b-%Y %H:%M:%S}] \
                            [clock scan [lindex $stamps end] -format {%d-%b-%Y %H:%M:%S}]]
    }
    # two runs (by position: equal spans are runs that overlap wholly)
    set overlap 0
    set n [llength $spans]
    for {set i 0} {$i < $n} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set a [lindex $spans $i]; set b [lindex $spans $j]
            if {[lindex $a 0] < [lindex $b 1] && [lindex $b 0] < [lindex $a 1]} { set overlap 1 }
        }
    }
    check {$overlap} "no two KLayout LVS runs overlap: $spans"
}

# The label faults of the fixed list (fault_list, tests/lib.tcl), on every
# drawn cell: tests/cases/<cell>/fault_label_on_supply.patch moves the label
# of an inner node that the specification names onto the VDD strap (the
# node and place in its header); fault_label_deleted.patch deletes it.
# `check <cell> -only lvs` in a damaged copy of each, all side by side
# (odax_cmds_side_by_side).  The LVS cell gate fails: on the supply, KLayout
# (a net named '<node>,VDD') and the labels fail; deleted, netgen and KLayout
# pass and the labels fail.  odax_ha_1 labels no inner node: its copies
# add the CDL's N1 on the VDD strap (KLayout and the labels fail) and
# delete the label of its port CO (the views step fails on the ports of
# the extracted netlist, before any gate).
set label_faults [lsearch -all -inline -glob [fault_list] fault_label_*]
test check.label_faults_run {
    check {[llength $::label_faults] == 2} "label faults on the fixed list: $::label_faults"
    set pairs {}
    foreach c [odax::built_cells] {
        foreach name $::label_faults {
            set d [project_copy check_${name}_$c]
            apply_patch $d [cell_patch $c $name]
            seed_views $d [cell_patch $c $name]
            check {[odax::read_file [file join $d cells $c $c.mag]] ne [odax::read_file [file join $::t::root cells $c $c.mag]]} "$c $name changed nothing"
            lappend pairs $c/$name [list -dir $d check $c -only lvs]
        }
    }
    set t0 [clock seconds]
    set ::label_runs [odax_cmds_side_by_side check_label_faults $pairs 1200]
    puts "label faults: [llength [dict keys $::label_runs]] check runs side by side, [expr {[clock seconds] - $t0}] s"
}

foreach name $label_faults {
    foreach bc [odax::built_cells] {
        test check.$name.$bc [list apply {{cell name} {
            check {[info exists ::label_runs] && [dict exists $::label_runs $cell/$name]} "the check run of $cell $name did not run"
            set r [dict get $::label_runs $cell/$name]
            set out [dict get $r out]
            check {[dict get $r rc] != 0} "check -only lvs passed $name on $cell: $out"
            if {![llength [odax::spec inner_nodes $cell]] && $name eq "fault_label_deleted"} {
                check {[string match "*odax: error: LVS netlist of $cell has ports*" $out]} "the views step did not fail on the ports: $out"
                return
            }
            set vd [verdicts $out]
            check {[verdict $vd {LVS cell}] eq "FAIL"} "LVS cell: [dict get $vd {LVS cell}]"
            set d [lindex [dict get $vd {LVS cell}] 1]
            check {[regexp {^failed (.*?)(?: \| passed (.*))?$} $d -> failed passed]} "LVS cell detail: $d"
            check {[string match "*labels: *" $failed]} "the labels did not fail: $d"
            if {$name eq "fault_label_on_supply"} {
                check {[string match "*KLayout: *" $failed]} "KLayout did not fail: $d"
                check {[string match "*one net carries the labels *VDD*" $failed]} "no net with two labels: $d"
            } else {
                check {[string match "*netgen: *" $passed] && [string match "*KLayout: *" $passed]} "netgen and KLayout should pass a deleted label: $d"
                check {[string match "*has no label in the layout*" $failed]} $d
            }
        }} $bc $name]
    }
}
