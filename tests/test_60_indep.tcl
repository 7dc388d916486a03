# Independent re-simulation of the committed Liberty files (tests/bench/):
# own decks, own input shaping, own Liberty reader, apart from the
# characteriser.  Cases:
#  a) one arc of odax_ha_1 over its whole 7x7 table at the typ corner (S
#     from A, the group that holds B low) against the Liberty within the
#     specification's resim tolerance (resim_rel or resim_abs_ns, the
#     larger);
#  b) for every drawn cell (odax::built_cells), every Liberty entry type at
#     one point (the specification's report slew and load) at typ and slow:
#     every timing group's sense and four tables (each group's when states,
#     e.g. !B&!CI of a three-input cell, simulated apart), every
#     internal_power table, the input pin capacitances (the edges that
#     switch no output among the others), the input pins' internal_power
#     groups of those edges; every timing group and every input state's
#     leakage group of the Liberty is compared;
#  c) leakage per input state from a separate .op bench, and
#     cell_leakage_power as the mean of the when entries (in b);
#  d) for every drawn cell, OpenSTA reads each Liberty file, links the cell
#     and reports a path whose delay is the tables' greatest (least) and the
#     bench's;
#  e) the bench itself against two of the kit's cells and the kit's Liberty;
#  and planted wrong copies of odax_ha_1 in the typ Liberty (made here from
#  its text: a value doubled, edges swapped, senses swapped, the least of a
#  range put for its greatest, a group cut, the text garbled), each of which
#  must fail;
#  f) each of the specification's bench tolerances (resim_rel, resim_abs_ns,
#  resim_energy_rel with its floor, resim_cap_rel, leak_rel, and liberty_rel
#  with liberty_abs leakage for cell_leakage_power against its groups), on
#  odax_ha_1: a planted figure just past the limit, Liberty above and below
#  the bench, fails on that entry alone, and one just inside passes, for
#  each term where the limit is the larger of two (no further ngspice run).
#  g) edges that switch no output (no drawn cell has one yet): on
#  odax_csmx_1 of the specification, bench results made up at the report
#  point and a Liberty written from them by the characteriser's writer, the
#  energy of such an edge just past and just inside resim_energy_rel on
#  each side (and its floor), rise and fall swapped, a group missing, a
#  group's when put on a state where the input switches an output or on
#  another group's state, capacitances without those edges, a one-index
#  table garbled (no ngspice run).
# The planted cases and f) judge the bench's verdict logic, which is the
# same for every cell; they run on odax_ha_1's simulations only.
# Run time: about 25 s for odax_ha_1 on this machine (ngspice, one deck per
# edge pair, 3 processes at a time), plus the point and leakage benches of
# each other drawn cell at both corners.
source [file join $::t::root tests bench indep.tcl]
source [file join $::t::root tests bench sta.tcl]
source [file join $::t::root tests bench kitcal.tcl]

set cell odax_ha_1
set pex [file join $::t::root build cells $cell ${cell}_pex.spice]
# reports here; simulations in a folder of this process's own, so that two
# test runs at once do not remove each other's runs
set benchdir [file join $::t::root build bench $cell]
set simdir [file join $::t::root build tmp bench.[pid]]
set slews [odax::spec char slews]
set loads [odax::spec char loads]
set rs [odax::spec char report_slew]
set rl [odax::spec char report_load]

proc libfile {corner} {
    return [file join $::t::root lib odax_[odax::libname $corner].lib]
}

# Simulations of a cell (default odax_ha_1) at a corner, run once and kept
# for the cases below.
array set SIM {}
proc sim {corner {cell {}}} {
    if {$cell eq ""} { set cell $::cell }
    if {[info exists ::SIM($cell,$corner)]} { return $::SIM($cell,$corner) }
    need_pex $cell
    set su [bench::sim::setup $corner]
    set dir [file join $::simdir $cell $corner]
    file delete -force $dir
    set c [bench::indep::cell $cell [pex_of $cell] $dir]
    set pts [list [list $::rs $::rl]]
    set exps [bench::indep::experiments $c $pts]
    if {$corner eq "typ" && $cell eq $::cell} {
        # the whole table of A with B low (S from A, positive unate)
        set full {}
        foreach s $::slews { foreach l $::loads { lappend full [list $s $l] } }
        foreach e [bench::indep::experiments $c $full A] {
            if {[dict get $e side] eq {B 0} && [dict get $e id] ni [lmap x $exps {dict get $x id}]} {
                lappend exps $e
            }
        }
    }
    set res [bench::indep::run $su [file join $dir tran] $c $exps]
    set leak [bench::sim::leakage $su [file join $dir leak] $c]
    set ::SIM($cell,$corner) [dict create su $su cell $c res $res leak $leak vdd [dict get $su vdd]]
    return $::SIM($cell,$corner)
}

proc lib {corner} {
    return [bench::lib::load [libfile $corner]]
}

# All comparison rows of one corner at the report point (b and c), for a
# cell (default odax_ha_1).
proc point_rows {corner lib {cell {}}} {
    if {$cell eq ""} { set cell $::cell }
    set S [sim $corner $cell]
    set c [dict get $S cell]; set r [dict get $S res]; set v [dict get $S vdd]
    set rows [bench::indep::check_timing $lib $cell $c $r $v $::rs $::rl]
    lappend rows {*}[bench::indep::check_power $lib $cell $c $r $v $::rs $::rl]
    lappend rows {*}[bench::indep::check_passive $lib $cell $c $r $v $::rs $::rl]
    lappend rows {*}[bench::indep::check_caps $lib $cell $c $r $v $::rs $::rl]
    lappend rows {*}[bench::indep::check_leak $lib $cell $c [dict get $S leak]]
    return $rows
}

# The timing group of S from A that holds for B low.
proc s_from_a_path {lib} {
    set pg [bench::lib::get $lib [list [list cell $::cell] {pin S}]]
    set n 0
    set pick ""
    foreach g [bench::lib::kids $pg timing] {
        if {[bench::lib::attr $g related_pin] eq "A"} {
            set w [bench::indep::gwhen $g]
            if {$w eq "" && $pick eq ""} { set pick $n }
            if {$w ne "" && [bench::bool::eval $w {B 0}] && [bench::bool::eval $w {B 1}] == 0} { set pick $n }
        }
        incr n
    }
    check {$pick ne ""} "no timing group of S from A for B low"
    return [list [list cell $::cell] {pin S} [list timing * $pick]]
}

# a) the whole table of one arc
proc table_rows {lib} {
    set S [sim typ]
    set c [dict get $S cell]; set r [dict get $S res]; set v [dict get $S vdd]
    set g [bench::lib::get $lib [s_from_a_path $lib]]
    set w [bench::indep::gwhen $g]
    set rows {}
    foreach s $::slews {
        foreach l $::loads {
            set ev {}
            foreach e [bench::indep::events $c $r $v A {B 0} $s $l] {
                if {[dict get $e out] eq "S"} { lappend ev $e }
            }
            check {[llength $ev] == 2} "A with B low: [llength $ev] S events at $s/$l"
            foreach e $ev {
                set dir [dict get $e outdir]
                foreach kind [list cell_$dir ${dir}_transition] b [list [dict get $e delay] [dict get $e slew]] {
                    set lv [bench::lib::at [bench::lib::table $lib [bench::lib::kid $g $kind]] $s $l]
                    lappend rows [bench::indep::row "S<-A (B=0) $kind s=$s l=$l" $lv $b [bench::indep::tol time $b]]
                }
            }
        }
    }
    return $rows
}

proc no_failures {rows what} {
    set f [bench::indep::failures $rows]
    check {![llength $f]} "$what: [llength $f] entries off: [join [lrange $f 0 3] { | }]"
}

proc writes {name text} {
    set f [file join $::benchdir $name]
    file mkdir [file dirname $f]
    set fh [open $f w]; puts -nonewline $fh $text; close $fh
    return $f
}

# ---------------------------------------------------------------------------
test indep.table_typ_S_from_A {
    set rows [table_rows [lib typ]]
    writes table_typ.rpt [bench::indep::report $rows]\n
    check {[llength $rows] == 7 * 7 * 4} "[llength $rows] rows"
    no_failures $rows "S from A, whole table"
}

foreach bc [odax::built_cells] {
    foreach corner {typ slow} {
        test indep.point_$corner.$bc [list apply {{cell corner} {
            set rows [point_rows $corner [lib $corner] $cell]
            writes ../$cell/point_$corner.rpt [bench::indep::report $rows]\n
            no_failures $rows "$cell $corner at the report point"
            # every kind of entry was compared
            foreach k {timing_sense cell_rise cell_fall rise_transition fall_transition rise_power fall_power capacitance leakage cell_leakage_power} {
                check {[lsearch -glob [lmap r $rows {dict get $r entry}] *$k*] >= 0} "no $k compared"
            }
            # every timing group and every leakage state of the Liberty was
            # compared (a 3-input cell's when states included)
            set lib [lib $corner]
            set sc [odax::spec cells $cell]
            foreach o [dict get $sc outputs] {
                set ng [llength [bench::lib::kids [bench::lib::get $lib [list [list cell $cell] [list pin $o]]] timing]]
                set nr [llength [lsearch -all -regexp [lmap r $rows {dict get $r entry}] "^$o<-\[A-Za-z0-9_\]+.*: cell_rise\$"]]
                check {$ng > 0 && $nr == $ng} "$o: $ng timing groups, $nr cell_rise rows"
            }
            # every input edge that switches no output (none in the drawn
            # cells) had its rise_power and fall_power compared
            set S [sim $corner $cell]
            set np 0
            foreach pin [dict get $sc inputs] {
                foreach sd [bench::indep::side_states [dict get $S cell] $pin] {
                    set sw 0
                    foreach e [bench::indep::events [dict get $S cell] [dict get $S res] [dict get $S vdd] $pin $sd $::rs $::rl] {
                        if {[dict get $e out] ne ""} { set sw 1 }
                    }
                    if {!$sw} { incr np }
                }
            }
            set npr [llength [lsearch -all -regexp [lmap r $rows {dict get $r entry}] {\(no output switches\) when .*: (rise|fall)_power$}]]
            check {$npr == 2 * $np} "$npr rows of edges that switch no output, $np such edges"
            set nl [llength [bench::lib::kids [bench::lib::cell $lib $cell] leakage_power]]
            check {$nl == (1 << [llength [dict get $sc inputs]])} "$nl leakage groups for [llength [dict get $sc inputs]] inputs"
            check {[llength [lsearch -all -glob [lmap r $rows {dict get $r entry}] "leakage when *"]] == $nl} "leakage rows: [lsearch -all -inline -glob [lmap r $rows {dict get $r entry}] {leakage when *}]"
        }} $bc $corner]
    }
}

foreach bc [odax::built_cells] {
    foreach corner {typ slow} {
        test indep.sta_$corner.$bc [list apply {{cell corner} {
            set sc [odax::spec cells $cell]
            set f [libfile $corner]
            set r [bench::sta::check $f $cell [dict get $sc inputs] [dict get $sc outputs] \
                       [file join $::simdir $cell sta_$corner] $::rs $::rl]
            # the longest and shortest path through the cell are the greatest
            # and least delay table values at that point
            set lib [lib $corner]
            set all {}
            foreach o [dict get $sc outputs] {
                foreach g [bench::lib::kids [bench::lib::get $lib [list [list cell $cell] [list pin $o]]] timing] {
                    foreach k {cell_rise cell_fall} {
                        lappend all [bench::lib::at [bench::lib::table $lib [bench::lib::kid $g $k]] $::rs $::rl]
                    }
                }
            }
            set mx [tcl::mathfunc::max {*}$all]
            set mn [tcl::mathfunc::min {*}$all]
            check {abs([dict get $r max_arrival] - $mx) < 1e-4} "sta max path [dict get $r max_arrival], tables' greatest $mx"
            check {abs([dict get $r min_arrival] - $mn) < 1e-4} "sta min path [dict get $r min_arrival], tables' least $mn"
            # and the bench's greatest and least delay over every input edge
            set S [sim $corner $cell]
            set ds {}
            foreach pin [dict get $sc inputs] {
                foreach sd [bench::indep::side_states [dict get $S cell] $pin] {
                    foreach e [bench::indep::events [dict get $S cell] [dict get $S res] [dict get $S vdd] $pin $sd $::rs $::rl] {
                        if {[dict get $e out] ne ""} { lappend ds [dict get $e delay] }
                    }
                }
            }
            set bx [tcl::mathfunc::max {*}$ds]
            set bn [tcl::mathfunc::min {*}$ds]
            writes ../$cell/sta_$corner.rpt "sta max path [dict get $r max_arrival] ns, bench greatest delay $bx ns\nsta min path [dict get $r min_arrival] ns, bench least delay $bn ns\n"
            check {abs([dict get $r max_arrival] - $bx) <= [bench::indep::tol time $bx]} "sta max path [dict get $r max_arrival], bench greatest delay $bx"
            check {abs([dict get $r min_arrival] - $bn) <= [bench::indep::tol time $bn]} "sta min path [dict get $r min_arrival], bench least delay $bn"
        }} $bc $corner]
    }
}

# The bench itself against the kit's own cells and the kit's Liberty: delays
# and transitions within the resim tolerance (the bench's input shaping and
# thresholds are the kit's); energies, capacitances and leakage are written
# to the report only (their methods are the kit's only in part, see
# tests/bench/indep.tcl).
test indep.kit_calibration {
    set pts [list [list $rs $rl] {0.0186 0.001} {0.3294 0.0648} {2.5074 0.3}]
    set r [bench::kitcal::run typ [file join $simdir kitcal] {
        sg13g2_inv_1  {inputs A outputs Y function {Y !A}}
        sg13g2_and2_1 {inputs {A B} outputs X function {X A&B}}
    } $pts]
    set txt "Bench against the kit's sg13g2_inv_1 and sg13g2_and2_1 (kit schematic netlist), typ.\n"
    foreach k {timing power caps leak} {
        append txt "== $k[expr {$k eq "timing" ? " (judged)" : " (not judged)"}]\n[bench::indep::report [dict get $r $k]]\n"
    }
    writes ../kit_calibration.rpt $txt
    check {[llength [dict get $r timing]] == 4 * (5 + 2 * 5)} "[llength [dict get $r timing]] timing rows"
    no_failures [dict get $r timing] "kit cells' timing"
}

# ---------------------------------------------------------------------------
# Planted wrong copies of the typ Liberty.  Each is the committed text read by
# the bench's reader, changed in one place, written back as text and read
# again; the comparison must fail, and every other entry must still pass
# (so the failure is the planted one).
proc planted_rows {lib} {
    set l2 [bench::lib::parse [bench::lib::write $lib]]
    return [point_rows typ $l2]
}

proc expect_planted_fail {lib what {pattern *}} {
    set f [bench::indep::failures [planted_rows $lib]]
    check {[llength $f] > 0} "planted $what passed"
    foreach x $f {
        check {[string match $pattern $x]} "planted $what: an entry other than the planted one failed: $x"
    }
}

test indep.planted_roundtrip_passes {
    # the committed text, written back by the bench's writer, still passes
    no_failures [planted_rows [lib typ]] "round trip"
}

# A value doubled at the report point, in one group of each entry type.
test indep.planted_double_each_table {
    set lib [lib typ]
    set tp [s_from_a_path $lib]
    foreach k {cell_rise cell_fall rise_transition fall_transition} {
        set l2 [bench::lib::edit $lib [concat $tp [list [list $k *]]] [list bench::lib::scale_point $lib $::rs $::rl 2.0]]
        expect_planted_fail $l2 "$k x2" "*S<-A*$k*"
    }
    foreach o {S CO} {
        foreach k {rise_power fall_power} {
            set l2 [bench::lib::edit $lib [list [list cell $::cell] [list pin $o] {internal_power * 0} [list $k *]] \
                        [list bench::lib::scale_point $lib $::rs $::rl 2.0]]
            expect_planted_fail $l2 "$o $k x2" "*$o<-*$k*"
        }
    }
}

test indep.planted_double_caps_and_leakage {
    set lib [lib typ]
    foreach pin {A B} {
        set v [bench::lib::num [bench::lib::get $lib [list [list cell $::cell] [list pin $pin]]] capacitance]
        set l2 [bench::lib::edit $lib [list [list cell $::cell] [list pin $pin]] [list bench::lib::set_attr capacitance [expr {2 * $v}]]]
        expect_planted_fail $l2 "$pin capacitance x2" "*$pin: capacitance*"
    }
    set n [llength [bench::lib::kids [bench::lib::cell $lib $::cell] leakage_power]]
    for {set i 0} {$i < $n} {incr i} {
        set g [bench::lib::get $lib [list [list cell $::cell] [list leakage_power * $i]]]
        set l2 [bench::lib::edit $lib [list [list cell $::cell] [list leakage_power * $i]] \
                    [list bench::lib::set_attr value [expr {2 * [bench::lib::num $g value]}]]]
        # the mean then differs from cell_leakage_power too
        expect_planted_fail $l2 "leakage $i x2" "*leakage*"
    }
    set c [bench::lib::cell $lib $::cell]
    set l2 [bench::lib::edit $lib [list [list cell $::cell]] \
                [list bench::lib::set_attr cell_leakage_power [expr {2 * [bench::lib::num $c cell_leakage_power]}]]]
    expect_planted_fail $l2 "cell_leakage_power x2" "*cell_leakage_power*"
}

# Swapped edges: cell_rise with cell_fall, rise_transition with
# fall_transition, rise_power with fall_power, in the S-from-A group.
proc swap_tables {a b g} {
    set kids {}
    foreach k [dict get $g kids] {
        if {[dict get $k type] eq $a} { dict set k type $b } elseif {[dict get $k type] eq $b} { dict set k type $a }
        lappend kids $k
    }
    dict set g kids $kids
    return $g
}

test indep.planted_swapped_edges {
    set lib [lib typ]
    set tp [s_from_a_path $lib]
    set l2 [bench::lib::edit $lib $tp [list swap_tables cell_rise cell_fall]]
    expect_planted_fail $l2 "cell_rise/cell_fall swapped" "*S<-A*cell_*"
    set l2 [bench::lib::edit $lib $tp [list swap_tables rise_transition fall_transition]]
    expect_planted_fail $l2 "transitions swapped" "*S<-A*_transition*"
    # internal power, first group of each output
    foreach o {S CO} {
        set l2 [bench::lib::edit $lib [list [list cell $::cell] [list pin $o] {internal_power * 0}] [list swap_tables rise_power fall_power]]
        expect_planted_fail $l2 "$o rise_power/fall_power swapped" "*$o<-*_power*"
    }
}

# Capacitance: the least of a range put for its greatest (min for max), the
# ends swapped, rise and fall capacitance swapped.  The last is not caught:
# on odax_ha_1 the two differ by 1 % (pin A) or 1.4 % (pin B), inside the
# bench's 3 % (the bench's own spread against the Liberty is up to 1.7 %);
# the case checks that the difference stays that small, so that a change in
# the cell that makes it visible shows here.
proc set_range {attr lo hi g} {
    set cp {}
    foreach a [dict get $g cplx] {
        if {[lindex $a 0] eq $attr} { set a [list $attr [list "$lo, $hi"]] }
        lappend cp $a
    }
    dict set g cplx $cp
    return $g
}

test indep.planted_caps_min_for_max {
    set lib [lib typ]
    foreach pin {A B} {
        set pp [list [list cell $::cell] [list pin $pin]]
        set pg [bench::lib::get $lib $pp]
        foreach ed {rise fall} {
            set attr ${ed}_capacitance_range
            lassign [bench::lib::numbers [bench::lib::cplx $pg $attr] $attr] lo hi
            if {($hi - $lo) / $lo > 2 * [odax::spec tolerance resim_cap_rel]} {
                set l2 [bench::lib::edit $lib $pp [list set_range $attr $lo $lo]]
                expect_planted_fail $l2 "$pin $attr greatest = least" "*$pin: $attr*"
                set l2 [bench::lib::edit $lib $pp [list set_range $attr $hi $lo]]
                expect_planted_fail $l2 "$pin $attr ends swapped" "*$pin: $attr*"
            } else {
                lappend ::narrow "$pin $attr"
            }
        }
    }
    # pin A's ranges are wide enough to be seen (7 % on the extracted netlist)
    check {![info exists ::narrow] || [lsearch -glob $::narrow "A *"] < 0} "pin A's range is too narrow to plant: $::narrow"
}

test indep.caps_rise_fall_close {
    set lib [lib typ]
    foreach pin {A B} {
        set pg [bench::lib::get $lib [list [list cell $::cell] [list pin $pin]]]
        set r [bench::lib::num $pg rise_capacitance]
        set f [bench::lib::num $pg fall_capacitance]
        check {abs($r - $f) / $f < [odax::spec tolerance resim_cap_rel]} \
            "pin $pin: rise and fall capacitance now differ by more than the bench tolerance; add a swapped-edge plant"
    }
}

# Leakage: the values of the lowest and the highest state swapped.
test indep.planted_leakage_states_swapped {
    set lib [lib typ]
    set gs [bench::lib::kids [bench::lib::cell $lib $::cell] leakage_power]
    set vals [lmap g $gs {bench::lib::num $g value}]
    set imin [lsearch -exact $vals [tcl::mathfunc::min {*}$vals]]
    set imax [lsearch -exact $vals [tcl::mathfunc::max {*}$vals]]
    set l2 [bench::lib::edit $lib [list [list cell $::cell] [list leakage_power * $imin]] [list bench::lib::set_attr value [lindex $vals $imax]]]
    set l2 [bench::lib::edit $l2 [list [list cell $::cell] [list leakage_power * $imax]] [list bench::lib::set_attr value [lindex $vals $imin]]]
    expect_planted_fail $l2 "leakage of states $imin and $imax swapped" "*leakage when*"
}

# Swapped sense: the when of the S-from-A group for B low put on the group
# for B high and back (the tables stay), and the timing_sense of a group
# flipped.
test indep.planted_swapped_sense {
    set lib [lib typ]
    set pg [bench::lib::get $lib [list [list cell $::cell] {pin S}]]
    set idx {}
    set n 0
    foreach g [bench::lib::kids $pg timing] {
        if {[bench::lib::attr $g related_pin] eq "A" && [bench::indep::gwhen $g] ne ""} { lappend idx $n [bench::indep::gwhen $g] }
        incr n
    }
    check {[llength $idx] == 4} "S from A should have two groups with a when (B low, B high): $idx"
    lassign $idx i1 w1 i2 w2
    set l2 [bench::lib::edit $lib [list [list cell $::cell] {pin S} [list timing * $i1]] [list bench::lib::set_attr when $w2]]
    set l2 [bench::lib::edit $l2 [list [list cell $::cell] {pin S} [list timing * $i2]] [list bench::lib::set_attr when $w1]]
    expect_planted_fail $l2 "when of S from A swapped" "*S<-A*"
    set tp [s_from_a_path $lib]
    set g [bench::lib::get $lib $tp]
    set s [bench::lib::attr $g timing_sense]
    set flip [dict get {positive_unate negative_unate negative_unate positive_unate non_unate positive_unate} $s]
    set l2 [bench::lib::edit $lib $tp [list bench::lib::set_attr timing_sense $flip]]
    expect_planted_fail $l2 "timing_sense $s -> $flip" "*S<-A*timing_sense*"
}

# A group cut: one timing group and one internal_power group of S (the
# states they held are then named by no group).
proc cut_kid {type n g} {
    set keep {}
    set i 0
    foreach k [dict get $g kids] {
        if {[dict get $k type] eq $type} {
            if {$i == $n} { incr i; continue }
            incr i
        }
        lappend keep $k
    }
    dict set g kids $keep
    return $g
}

test indep.planted_group_cut {
    set lib [lib typ]
    foreach type {timing internal_power} {
        set l2 [bench::lib::edit $lib [list [list cell $::cell] {pin S}] [list cut_kid $type 0]]
        expect_planted_fail $l2 "first $type group of S cut" "*S<-*missing*"
    }
    set l2 [bench::lib::edit $lib [list [list cell $::cell]] [list cut_kid leakage_power 0]]
    expect_planted_fail $l2 "first leakage_power group cut" "*leakage*"
}

# The least and greatest capacitance over the side states do not depend on
# the order of the states: the bench results of pin A with B low and B high
# swapped give the same range figures, and the planted "least for greatest"
# still fails.
test indep.caps_range_both_orders {
    set S [sim typ]
    set r [dict get $S res]
    set k0 [bench::indep::exp_id A {B 0} $::rs $::rl]
    set k1 [bench::indep::exp_id A {B 1} $::rs $::rl]
    set sw [dict replace $r $k0 [dict get $r $k1] $k1 [dict get $r $k0]]
    set lib [lib typ]
    set c [dict get $S cell]
    set a [bench::indep::check_caps $lib $::cell $c $r [dict get $S vdd] $::rs $::rl]
    set b [bench::indep::check_caps $lib $::cell $c $sw [dict get $S vdd] $::rs $::rl]
    set n 0
    foreach ra $a rb $b {
        if {[string match "A: *range*" [dict get $ra entry]]} {
            incr n
            check {[dict get $ra bench] == [dict get $rb bench]} "[dict get $ra entry]: [dict get $ra bench] then [dict get $rb bench]"
        }
    }
    check {$n == 4} "$n range rows for pin A, expected 4"
    set pp [list [list cell $::cell] {pin A}]
    lassign [bench::lib::numbers [bench::lib::cplx [bench::lib::get $lib $pp] rise_capacitance_range] r] lo hi
    set l2 [bench::lib::edit $lib $pp [list set_range rise_capacitance_range $lo $lo]]
    foreach res [list $r $sw] {
        set f [bench::indep::failures [bench::indep::check_caps $l2 $::cell $c $res [dict get $S vdd] $::rs $::rl]]
        check {[llength $f] == 1 && [string match "*greatest*" [lindex $f 0]]} "least for greatest: $f"
    }
}

# The greatest delay over the side states, on unequal data in both orders:
# a copy in which S from A is one group without a when (the B-low group with
# its when taken off, the B-high group cut) covers both states, so the bench
# takes the greater delay of the two; the bench results of B low and B high
# swapped give the same figures.
test indep.greatest_delay_both_orders {
    set S [sim typ]
    set c [dict get $S cell]; set r [dict get $S res]; set v [dict get $S vdd]
    set lib [lib typ]
    set pg [bench::lib::get $lib [list [list cell $::cell] {pin S}]]
    set idx {}
    set n 0
    foreach g [bench::lib::kids $pg timing] {
        if {[bench::lib::attr $g related_pin] eq "A"} { lappend idx $n [bench::indep::gwhen $g] }
        incr n
    }
    check {[llength $idx] == 4} "S from A: $idx"
    lassign $idx i1 w1 i2 w2
    set keep [expr {[bench::bool::eval $w1 {B 0}] ? $i1 : $i2}]
    set drop [expr {$keep == $i1 ? $i2 : $i1}]
    set l2 [bench::lib::edit $lib [list [list cell $::cell] {pin S} [list timing * $keep]] {apply {{g} {
        set a {}
        foreach x [dict get $g attrs] { if {[lindex $x 0] ni {when sdf_cond}} { lappend a $x } }
        dict set g attrs $a
        return [bench::lib::set_attr timing_sense non_unate $g]
    }}}]
    set l2 [bench::lib::edit $l2 [list [list cell $::cell]] [list apply {{n g} {
        set kids {}
        set i 0
        foreach k [dict get $g kids] {
            if {[dict get $k type] eq "pin" && [dict get $k args] eq "S"} {
                set t {}
                set j 0
                foreach kk [dict get $k kids] {
                    if {[dict get $kk type] eq "timing"} { if {$j == $n} { incr j; continue }; incr j }
                    lappend t $kk
                }
                dict set k kids $t
            }
            lappend kids $k
        }
        dict set g kids $kids
        return $g
    }} $drop]]
    set k0 [bench::indep::exp_id A {B 0} $::rs $::rl]
    set k1 [bench::indep::exp_id A {B 1} $::rs $::rl]
    set sw [dict replace $r $k0 [dict get $r $k1] $k1 [dict get $r $k0]]
    set want {}
    foreach sd {{B 0} {B 1}} {
        foreach e [bench::indep::events $c $r $v A $sd $::rs $::rl] {
            if {[dict get $e out] eq "S"} { dict lappend want [dict get $e outdir] [dict get $e delay] }
        }
    }
    foreach res [list $r $sw] order {given swapped} {
        set rows [bench::indep::check_timing $l2 $::cell $c $res $v $::rs $::rl]
        set got {}
        foreach row $rows {
            if {[regexp {^S<-A: cell_(rise|fall)$} [dict get $row entry] -> d]} { dict set got $d [dict get $row bench] }
            if {[dict get $row entry] eq "S<-A: timing_sense"} {
                check {[dict get $row bench] eq "non_unate"} "$order: bench sense [dict get $row bench]"
            }
        }
        foreach d {rise fall} {
            check {[dict exists $got $d]} "$order: no S<-A cell_$d row"
            check {[dict get $got $d] == [tcl::mathfunc::max {*}[dict get $want $d]]} \
                "$order: cell_$d [dict get $got $d], greatest of [dict get $want $d]"
        }
        # the copy holds the B-low figures, less than the greatest: it fails
        check {[llength [bench::indep::failures $rows]] > 0} "$order: the B-low (least) figures passed for the greatest"
    }
}

# ---------------------------------------------------------------------------
# The specification's bench tolerances, each side and each term.  A planted
# Liberty figure is put at the bench figure b plus (Liberty above the bench)
# or minus (below) k times the tolerance t: k = 1.01 is just past the limit
# and must fail, naming that one entry alone; k = 0.99 is just inside and
# must pass.  t is worked out here from the specification's values, apart
# from the bench's tol and reltol.  Where the limit is the larger of a
# relative and an absolute term, each term is tested where it is the larger
# one, with a margin that makes the just-inside case fail if the other term
# were applied alone.  The simulations are the ones of the cases above (no
# new ngspice run): planted figures are a copy of the Liberty text, or the
# bench results fed to the comparison procs, changed in one place.

proc spec_tol {key} { return [odax::spec tolerance $key] }

# Each case: {side k verdict value}.
proc edge_cases {b t} {
    set out {}
    foreach side {above below} sgn {1 -1} {
        foreach k {1.01 0.99} verdict {fail pass} {
            lappend out [list $side $k $verdict [expr {$b + $sgn * $k * $t}]]
        }
    }
    return $out
}

# The row named entry, which must hold the planted Liberty figure v against
# the bench figure b (so the plant reached the row meant).
proc planted_row {rows entry v b what} {
    set hits [lmap x $rows {expr {[dict get $x entry] eq $entry ? $x : [continue]}}]
    check {[llength $hits] == 1} "$what: [llength $hits] rows named '$entry'"
    set r [lindex $hits 0]
    check {abs([dict get $r lib] - $v) <= 1e-9 * abs($v)} "$what: '$entry' holds Liberty [dict get $r lib], planted $v"
    check {abs([dict get $r bench] - $b) <= 1e-9 * abs($b)} "$what: '$entry' has bench [dict get $r bench], expected $b"
    return $r
}

# Runs the four cases.  cmd: a command prefix that takes the planted
# Liberty figure and returns the comparison rows.
proc edge_run {what entry b t cmd} {
    foreach c [edge_cases $b $t] {
        lassign $c side k verdict v
        set w "$what: Liberty $side the bench by $k x the specification's tolerance"
        set rows [{*}$cmd $v]
        planted_row $rows $entry $v $b $w
        set f [bench::indep::failures $rows]
        if {$verdict eq "fail"} {
            check {[llength $f] == 1} "$w: [llength $f] entries failed, expected '$entry' alone: [join $f { | }]"
            check {[string first "$entry " [lindex $f 0]] == 0 && [string match "* FAIL" [lindex $f 0]]} \
                "$w: the failure is not '$entry': [lindex $f 0]"
        } else {
            check {![llength $f]} "$w: [llength $f] entries failed: [join $f { | }]"
        }
    }
}

# The bench figure of a row of the unplanted comparison.
proc bench_of {rows entry} {
    foreach r $rows {
        if {[dict get $r entry] eq $entry} { return [dict get $r bench] }
    }
    error "no row '$entry'"
}

# A planted Liberty (text written and read back), compared at the report
# point; res and leak default to the bench's own typ results.
proc planted_point_rows {lib {res {}} {leak {}}} {
    set S [sim typ]
    if {$res eq ""} { set res [dict get $S res] }
    if {$leak eq ""} { set leak [dict get $S leak] }
    set l2 [bench::lib::parse [bench::lib::write $lib]]
    set c [dict get $S cell]; set v [dict get $S vdd]
    set rows [bench::indep::check_timing $l2 $::cell $c $res $v $::rs $::rl]
    lappend rows {*}[bench::indep::check_power $l2 $::cell $c $res $v $::rs $::rl]
    lappend rows {*}[bench::indep::check_passive $l2 $::cell $c $res $v $::rs $::rl]
    lappend rows {*}[bench::indep::check_caps $l2 $::cell $c $res $v $::rs $::rl]
    lappend rows {*}[bench::indep::check_leak $l2 $::cell $c $leak]
    return $rows
}

# A table of a group set to value v at (slew, load).
proc set_point {lib slew load v g} {
    set cur [bench::lib::at [bench::lib::table $lib $g] $slew $load]
    return [bench::lib::scale_point $lib $slew $load [expr {double($v) / $cur}] $g]
}

# The tag of a group in the comparison rows: "O<-P when W" or "O<-P".
proc group_tag {lib path} {
    set g [bench::lib::get $lib $path]
    set w [bench::indep::gwhen $g]
    set o [lindex [lindex $path 1] 1]
    return "$o<-[bench::lib::attr $g related_pin][expr {$w ne "" ? " when $w" : ""}]"
}

# The internal_power group of S from A that holds for B low (and not high).
proc s_from_a_power_path {lib} {
    set pg [bench::lib::get $lib [list [list cell $::cell] {pin S}]]
    set n 0
    foreach g [bench::lib::kids $pg internal_power] {
        set w [bench::indep::gwhen $g]
        if {[bench::lib::attr $g related_pin] eq "A" && $w ne "" && [bench::bool::eval $w {B 0}] && ![bench::bool::eval $w {B 1}]} {
            return [list [list cell $::cell] {pin S} [list internal_power * $n]]
        }
        incr n
    }
    error "no internal_power group of S from A for B low"
}

proc planted_table_point {lib path kind slew load v} {
    return [planted_point_rows [bench::lib::edit $lib [concat $path [list [list $kind *]]] [list set_point $lib $slew $load $v]]]
}

# Delays and transitions, relative term (resim_rel) the larger: the report
# point, where every figure of odax_ha_1 is above 40 ps.
test indep.tol_time_rel_point {
    set lib [lib typ]
    set tp [s_from_a_path $lib]
    set tag [group_tag $lib $tp]
    set base [point_rows typ $lib]
    foreach kind {cell_rise cell_fall rise_transition fall_transition} {
        set b [bench_of $base "$tag: $kind"]
        set tr [expr {[spec_tol resim_rel] * abs($b)}]
        set ta [spec_tol resim_abs_ns]
        check {0.99 * $tr > $ta} "$tag $kind: bench $b ns, the relative term $tr is not the larger"
        edge_run "$tag $kind (relative term)" "$tag: $kind" $b $tr [list planted_table_point $lib $tp $kind $::rs $::rl]
    }
}

# Delays and transitions, absolute term (resim_abs_ns) the larger: the least
# rise and fall transition of the whole table of S from A (B low), which are
# under 40 ps at the least load; compared over the whole table.
test indep.tol_time_abs_table {
    set lib [lib typ]
    set tp [s_from_a_path $lib]
    set base [table_rows $lib]
    set ta [spec_tol resim_abs_ns]
    foreach kind {rise_transition fall_transition} {
        set pick ""
        foreach r $base {
            if {[regexp "^S<-A \\(B=0\\) $kind s=(\\S+) l=(\\S+)\$" [dict get $r entry] -> s l]} {
                if {$pick eq "" || [dict get $r bench] < [dict get $pick bench]} { set pick $r; set ps $s; set pl $l }
            }
        }
        check {$pick ne ""} "no $kind row in the table"
        set b [dict get $pick bench]
        set tr [expr {[spec_tol resim_rel] * abs($b)}]
        check {$tr < 0.99 * $ta} "least $kind $b ns: the absolute term is not the larger (relative $tr)"
        set cmd [list apply {{lib tp kind s l v} {
            table_rows [bench::lib::parse [bench::lib::write [bench::lib::edit $lib [concat $tp [list [list $kind *]]] [list set_point $lib $s $l $v]]]]
        }} $lib $tp $kind $ps $pl]
        edge_run "$kind s=$ps l=$pl (absolute term)" [dict get $pick entry] $b $ta $cmd
    }
}

# The absolute term through the bench's check_timing at the report point: a
# bench result planted at 20 ps (S rising from A rising, B low), the
# Liberty's cell_rise of that group put around it.
test indep.tol_time_abs_point_planted_bench {
    set S [sim typ]
    set lib [lib typ]
    set tp [s_from_a_path $lib]
    set tag [group_tag $lib $tp]
    set id [bench::indep::exp_id A {B 0} $::rs $::rl]
    set res [dict get $S res]
    check {[dict exists $res $id rise out S delay_ns]} "no S delay for A rising with B low"
    set r [dict get $res $id]
    dict set r rise out S delay_ns 0.02
    dict set res $id $r
    set b 0.02
    set ta [spec_tol resim_abs_ns]
    check {[spec_tol resim_rel] * $b < 0.99 * $ta} "20 ps: the absolute term is not the larger"
    set cmd [list apply {{lib tp res v} {
        planted_point_rows [bench::lib::edit $lib [concat $tp {{cell_rise *}}] [list set_point $lib $::rs $::rl $v]] $res
    }} $lib $tp $res]
    edge_run "$tag cell_rise on a planted 20 ps bench delay (absolute term)" "$tag: cell_rise" $b $ta $cmd
}

# Internal energy, relative term (resim_energy_rel) the larger: the report
# point of S from A (B low), both edges.
test indep.tol_energy_rel {
    set lib [lib typ]
    set pp [s_from_a_power_path $lib]
    set tag [group_tag $lib $pp]
    set base [point_rows typ $lib]
    set ea [dict get [spec_tol liberty_abs] energy]
    foreach kind {rise_power fall_power} {
        set b [bench_of $base "$tag: $kind"]
        set tr [expr {[spec_tol resim_energy_rel] * abs($b)}]
        check {0.99 * $tr > $ea} "$tag $kind: bench $b pJ, the relative term $tr is not the larger"
        edge_run "$tag $kind (relative term)" "$tag: $kind" $b $tr [list planted_table_point $lib $pp $kind $::rs $::rl]
    }
}

# Internal energy, the floor (liberty_abs energy) the larger: every figure of
# odax_ha_1 at the report point is near 8 fJ, so the bench charges of one
# input edge (A rising, B low: only S switches) are planted to give 1 fJ,
# and the Liberty's rise_power of that group is put around it.
test indep.tol_energy_floor_planted_bench {
    set S [sim typ]
    set c [dict get $S cell]; set vdd [dict get $S vdd]
    set lib [lib typ]
    set pp [s_from_a_power_path $lib]
    set tag [group_tag $lib $pp]
    set id [bench::indep::exp_id A {B 0} $::rs $::rl]
    set res [dict get $S res]
    set r [dict get $res $id]
    # energy = vdd (qdd + qss) / 2 - 1/2 C vdd^2 for the one switching output
    set q [expr {(0.001 + 0.5 * $::rl * $vdd * $vdd) / ($vdd * 1e12)}]
    dict set r rise qdd_c $q
    dict set r rise qss_c $q
    dict set res $id $r
    set ev [lmap e [bench::indep::events $c $res $vdd A {B 0} $::rs $::rl] {expr {[dict get $e inedge] eq "rise" ? $e : [continue]}}]
    check {[llength $ev] == 1 && [dict get [lindex $ev 0] out] eq "S" && [dict get [lindex $ev 0] nswitch] == 1} "A rising with B low: $ev"
    set b [dict get [lindex $ev 0] energy]
    check {abs($b - 0.001) < 1e-9} "planted energy $b pJ, not 1 fJ"
    set ea [dict get [spec_tol liberty_abs] energy]
    check {[spec_tol resim_energy_rel] * abs($b) < 0.99 * $ea} "1 fJ: the floor is not the larger"
    set cmd [list apply {{lib pp res v} {
        planted_point_rows [bench::lib::edit $lib [concat $pp {{rise_power *}}] [list set_point $lib $::rs $::rl $v]] $res
    }} $lib $pp $res]
    edge_run "$tag rise_power on a planted 1 fJ bench energy (floor)" "$tag: rise_power" $b $ea $cmd
}

# Input capacitance: resim_cap_rel has no absolute term, so both sides of
# the relative term are tested, on a plain attribute (capacitance) and a
# range end (rise_capacitance_range greatest) of pin A.
test indep.tol_cap_rel {
    set lib [lib typ]
    set pp [list [list cell $::cell] {pin A}]
    set base [point_rows typ $lib]
    set b [bench_of $base "A: capacitance"]
    edge_run "A capacitance" "A: capacitance" $b [expr {[spec_tol resim_cap_rel] * abs($b)}] \
        [list apply {{lib pp v} { planted_point_rows [bench::lib::edit $lib $pp [list bench::lib::set_attr capacitance $v]] }} $lib $pp]
    set b [bench_of $base "A: rise_capacitance_range greatest"]
    lassign [bench::lib::numbers [bench::lib::cplx [bench::lib::get $lib $pp] rise_capacitance_range] r] lo hi
    edge_run "A rise_capacitance_range greatest" "A: rise_capacitance_range greatest" $b [expr {[spec_tol resim_cap_rel] * abs($b)}] \
        [list apply {{lib pp lo v} { planted_point_rows [bench::lib::edit $lib $pp [list set_range rise_capacitance_range $lo $v]] }} $lib $pp $lo]
}

proc leak_path {i} { return [list [list cell $::cell] [list leakage_power * $i]] }

proc set_leak_values {lib vals} {
    set i 0
    foreach v $vals {
        set lib [bench::lib::edit $lib [leak_path $i] [list bench::lib::set_attr value $v]]
        incr i
    }
    return $lib
}

# Leakage per input state: leak_rel has no absolute term, so both sides of
# the relative term are tested, for each state's group (a state's value off
# by 2 % moves the mean of the groups by 0.5 %, inside liberty_rel, so the
# state's row alone fails).
test indep.tol_leak_state_rel {
    set lib [lib typ]
    set base [point_rows typ $lib]
    set n [llength [bench::lib::kids [bench::lib::cell $lib $::cell] leakage_power]]
    check {$n == 4} "$n leakage_power groups, expected one per input state"
    for {set i 0} {$i < $n} {incr i} {
        set entry "leakage when [bench::indep::gwhen [bench::lib::get $lib [leak_path $i]]]"
        set b [bench_of $base $entry]
        edge_run $entry $entry $b [expr {[spec_tol leak_rel] * abs($b)}] \
            [list apply {{lib i v} { planted_point_rows [bench::lib::edit $lib [leak_path $i] [list bench::lib::set_attr value $v]] }} $lib $i]
    }
}

# cell_leakage_power against the mean of the bench's states (leak_rel, no
# absolute term: both sides of the relative term).  So that this row alone
# fails, each state's group is moved 1.5 % toward the planted side (inside
# leak_rel), which keeps cell_leakage_power within liberty_rel of the mean
# of the groups.
test indep.tol_cell_leakage_rel {
    set lib [lib typ]
    set base [point_rows typ $lib]
    set n [llength [bench::lib::kids [bench::lib::cell $lib $::cell] leakage_power]]
    set bs {}
    for {set i 0} {$i < $n} {incr i} {
        lappend bs [bench_of $base "leakage when [bench::indep::gwhen [bench::lib::get $lib [leak_path $i]]]"]
    }
    set b [bench_of $base cell_leakage_power]
    set t [expr {[spec_tol leak_rel] * abs($b)}]
    check {0.015 < [spec_tol leak_rel] && [spec_tol leak_rel] - 0.015 + 0.01 * [spec_tol leak_rel] < [spec_tol liberty_rel] * (1 - 0.015)} \
        "the specification's leak_rel and liberty_rel leave no room for this plant"
    foreach side {above below} sgn {1 -1} {
        set moved [set_leak_values $lib [lmap x $bs {expr {$x * (1 + $sgn * 0.015)}}]]
        set cmd [list apply {{lib v} {
            planted_point_rows [bench::lib::edit $lib [list [list cell $::cell]] [list bench::lib::set_attr cell_leakage_power $v]]
        }} $moved]
        foreach c [edge_cases $b $t] {
            lassign $c cside k verdict v
            if {$cside ne $side} { continue }
            set rows [{*}$cmd $v]
            set w "cell_leakage_power: Liberty $side the bench by $k x the specification's tolerance"
            planted_row $rows cell_leakage_power $v $b $w
            set f [bench::indep::failures $rows]
            if {$verdict eq "fail"} {
                check {[llength $f] == 1 && [string first "cell_leakage_power " [lindex $f 0]] == 0} "$w: failures: [join $f { | }]"
            } else {
                check {![llength $f]} "$w: [join $f { | }]"
            }
        }
    }
}

# cell_leakage_power against the mean of the Liberty's own when entries: the
# larger of liberty_rel and liberty_abs leakage.  Relative term: the
# committed figures (about 276 pW).  Absolute term: the bench's states and
# the Liberty's groups scaled together to a mean of 40 pW, where liberty_rel
# gives 0.4 pW and liberty_abs 0.5 pW (and leak_rel, 0.8 pW, still passes
# the bench row).
test indep.tol_leak_mean_of_when_terms {
    set S [sim typ]
    set lib [lib typ]
    set entry "cell_leakage_power = mean of when entries"
    set n [llength [bench::lib::kids [bench::lib::cell $lib $::cell] leakage_power]]
    set lv {}
    for {set i 0} {$i < $n} {incr i} { lappend lv [bench::lib::num [bench::lib::get $lib [leak_path $i]] value] }
    set la [dict get [spec_tol liberty_abs] leakage]
    set cmd {apply {{lib leak v} {
        planted_point_rows [bench::lib::edit $lib [list [list cell $::cell]] [list bench::lib::set_attr cell_leakage_power $v]] {} $leak
    }}}
    # relative term
    set b [expr {[tcl::mathop::+ {*}$lv] / double($n)}]
    set tr [expr {[spec_tol liberty_rel] * abs($b)}]
    check {0.99 * $tr > $la} "mean $b pW: the relative term is not the larger"
    edge_run "$entry (relative term)" $entry $b $tr [list {*}$cmd $lib [dict get $S leak]]
    # absolute term
    set k [expr {40.0 / $b}]
    set leak {}
    dict for {key d} [dict get $S leak] { dict set leak $key [dict replace $d power_pw [expr {[dict get $d power_pw] * $k}]] }
    set lv2 [lmap x $lv {expr {$x * $k}}]
    set l2 [set_leak_values $lib $lv2]
    set b [expr {[tcl::mathop::+ {*}$lv2] / double($n)}]
    check {[spec_tol liberty_rel] * abs($b) < 0.99 * $la} "mean $b pW: the absolute term is not the larger"
    edge_run "$entry (absolute term)" $entry $b $la [list {*}$cmd $l2 $leak]
}

# Garbled or missing Liberty text.
test indep.garbled_liberty_fails {
    set f [libfile typ]
    set txt [odax::read_file $f]
    # a closing brace cut
    set i [string last "\}" $txt]
    must_raise { bench::lib::parse [string replace $txt $i $i ""] }
    # a value made unreadable
    set j [string first "values" $txt]
    set k [string first "\"" $txt $j]
    set bad [string replace $txt [expr {$k + 1}] [expr {$k + 1}] "#"]
    must_raise { point_rows typ [bench::lib::parse $bad] }
    # a timing table cut out of its group
    set lib [lib typ]
    set tp [s_from_a_path $lib]
    set l2 [bench::lib::edit $lib $tp {apply {{g} {
        dict set g kids [lrange [dict get $g kids] 1 end]
        return $g
    }}}]
    must_raise { table_rows $l2 }
    # a pin group cut
    set l3 [bench::lib::edit $lib [list [list cell $::cell]] {apply {{g} {
        set keep {}
        foreach k [dict get $g kids] { if {!([dict get $k type] eq "pin" && [dict get $k args] eq "CO")} { lappend keep $k } }
        dict set g kids $keep
        return $g
    }}}]
    must_raise { point_rows typ $l3 }
    # the file missing
    must_raise { bench::lib::load [file join $::benchdir no_such.lib] }
    # sta on a garbled file
    set gf [writes garbled.lib [string replace $txt $i $i ""]]
    must_raise { bench::sta::check $gf $::cell {A B} {S CO} [file join $::simdir sta_garbled] $::rs $::rl }
}

# ---------------------------------------------------------------------------
# g) Edges that switch no output.  No drawn cell has one yet, so these cases
# run on odax_csmx_1 of the specification (X = S ? D1 : D0, CO = S ? C1 : C0)
# with bench results made up here at the report point, and a Liberty of that
# cell written from them by the characteriser's writer (tcl/odax/liberty.tcl;
# the bench reads it with its own reader).  Made up: input charge of 3 fF on
# a switching edge and 1.5 fF on one that switches none; the internal
# energy of an edge that switches no output (pJ) a base for its input and
# edge (rise/fall: D0 0.006/0.0045, D1 0.0062/0.0047, C0 0.0064/0.0049, C1
# 0.0066/0.0051, S 0.001/0.0008) plus 0.00002 for each of its states before
# this one; the Liberty's tables hold these at the report slew and twice
# them at the other slews.
source [file join $::t::root tcl odax liberty.tcl]

set ::mx odax_csmx_1
set ::mx_base {D0 {0.006 0.0045} D1 {0.0062 0.0047} C0 {0.0064 0.0049} C1 {0.0066 0.0051} S {0.001 0.0008}}

proc mx_cell {} {
    set sc [odax::spec cells $::mx]
    return [dict create name $::mx ports [concat [dict get $sc outputs] [dict get $sc inputs] VDD VSS] \
                inputs [dict get $sc inputs] outputs [dict get $sc outputs] function [dict get $sc function] netlist none]
}

proc mx_when {st} {
    return [join [lmap {n v} $st {expr {$v ? $n : "!$n"}}] &]
}

# The made-up bench results (id -> results, as bench::sim::transient gives)
# and, per input, its side states that switch no output with their made-up
# energies: dict pin -> {state {rise E fall E} ...}.
proc mx_bench {} {
    set c [mx_cell]
    set vdd [dict get [odax::check_corner typ] vdd]
    set res {}
    set pas {}
    foreach pin [dict get $c inputs] {
        set j 0
        dict set pas $pin {}
        foreach side [bench::indep::side_states $c $pin] {
            set lb [bench::sim::logic $c [dict merge $side [list $pin 0]]]
            set la [bench::sim::logic $c [dict merge $side [list $pin 1]]]
            set sw 0
            foreach o [dict get $c outputs] { if {[dict get $lb $o] != [dict get $la $o]} { set sw 1 } }
            set r {}
            foreach e {rise fall} k {0 1} {
                set from [expr {$e eq "rise" ? $lb : $la}]
                set to [expr {$e eq "rise" ? $la : $lb}]
                dict set r $e tin 1e-9
                if {$sw} {
                    set q 2e-14
                    dict set r $e qin_c [expr {0.003e-12 * $vdd}]
                } else {
                    set en [expr {[lindex [dict get $::mx_base $pin] $k] + 0.00002 * $j}]
                    dict set pas $pin $side $e $en
                    set q [expr {$en / ($vdd * 1e12)}]
                    dict set r $e qin_c [expr {0.0015e-12 * $vdd}]
                }
                # the charge from VDD 1.3 times, the charge into VSS 0.7
                # times their mean
                dict set r $e qdd_c [expr {1.3 * $q}]
                dict set r $e qss_c [expr {0.7 * $q}]
                dict set r $e energy_pj [expr {1.3 * $q * $vdd * 1e12}]
                foreach o [dict get $c outputs] {
                    set v0 [expr {[dict get $from $o] * $vdd}]
                    set v1 [expr {[dict get $to $o] * $vdd}]
                    dict set r $e out $o v0 $v0
                    dict set r $e out $o v1 $v1
                    if {$v0 != $v1} {
                        dict set r $e out $o dir [expr {$v1 > $v0 ? "rise" : "fall"}]
                        dict set r $e out $o delay_ns 0.1
                        dict set r $e out $o slew_ns 0.05
                    }
                }
            }
            dict set res [bench::indep::exp_id $pin $side $::rs $::rl] $r
            if {!$sw} { incr j }
        }
    }
    return [dict create cell $c res $res vdd $vdd passive $pas]
}
set ::MX [mx_bench]

# The Liberty data of the made-up cell: input pins with the bench's
# capacitances (every side state alike) and its energies; outputs without
# timing groups.
proc mx_liberty {{drop_passive_caps 0}} {
    set c [dict get $::MX cell]
    set vdd [dict get $::MX vdd]
    set slews [odax::spec char slews]
    set si [lsearch -exact $slews $::rs]
    set inl {}
    foreach pin [dict get $c inputs] {
        set caps {rise {} fall {}}
        foreach side [bench::indep::side_states $c $pin] {
            set pas [dict exists $::MX passive $pin $side]
            if {$pas && $drop_passive_caps} { continue }
            foreach e {rise fall} {
                dict lappend caps $e [expr {[dict get $::MX res [bench::indep::exp_id $pin $side $::rs $::rl] $e qin_c] / $vdd * 1e12}]
            }
        }
        set ip [dict create name $pin]
        foreach e {rise fall} {
            set l [dict get $caps $e]
            dict set ip ${e}_capacitance [expr {[tcl::mathop::+ {*}$l] / [llength $l]}]
            dict set ip ${e}_range [list [tcl::mathfunc::min {*}$l] [tcl::mathfunc::max {*}$l]]
        }
        dict set ip capacitance [expr {([dict get $ip rise_capacitance] + [dict get $ip fall_capacitance]) / 2.0}]
        set groups {}
        dict for {side en} [dict get $::MX passive $pin] {
            set g [dict create when [mx_when $side]]
            foreach e {rise fall} {
                set row [lrepeat [llength $slews] [expr {2.0 * [dict get $en $e]}]]
                lset row $si [dict get $en $e]
                dict set g ${e}_power $row
            }
            lappend groups $g
        }
        dict set ip passive $groups
        lappend inl $ip
    }
    set sc [odax::spec cells $::mx]
    set outl [lmap o [dict get $sc outputs] {dict create name $o function [dict get $sc function $o] arcs {}}]
    set leak [lmap st [bench::indep::states [dict get $sc inputs]] {list [mx_when $st] 100.0}]
    set cd [dict create name $::mx area 10.0 inputs [dict get $sc inputs] outputs [dict get $sc outputs] \
                functions [dict get $sc function] leakage $leak outpins $outl inpins $inl]
    set co [odax::check_corner typ]
    set ctx [dict create corner typ model [dict get $co model] vdd $vdd temp [dict get $co temp] \
                 slews $slews loads [odax::spec char loads]]
    foreach k {delay_pct slew_lo_pct slew_hi_pct} { dict set ctx $k [odax::spec char $k] }
    set data [dict create libname [odax::libname typ] header {made up by tests/test_60_indep.tcl} ctx $ctx cells [list $cd]]
    return [bench::lib::parse [odax::liberty::write $data]]
}
set ::mxlib [mx_liberty]

# Passive and capacitance rows of a (planted) copy, written and read back.
proc mx_rows {lib {res {}}} {
    if {$res eq ""} { set res [dict get $::MX res] }
    set l2 [bench::lib::parse [bench::lib::write $lib]]
    set rows [bench::indep::check_passive $l2 $::mx [dict get $::MX cell] $res [dict get $::MX vdd] $::rs $::rl]
    lappend rows {*}[bench::indep::check_caps $l2 $::mx [dict get $::MX cell] $res [dict get $::MX vdd] $::rs $::rl]
    return $rows
}

# The path of the n-th internal_power group of an input pin.
proc mx_path {pin n} {
    return [list [list cell $::mx] [list pin $pin] [list internal_power * $n]]
}

# A one-index table of a group set to value v at slew.
proc set_point1 {lib slew v g} {
    set tab [bench::lib::table1 $lib $g]
    set i [bench::lib::axis_index [dict get $tab slews] $slew]
    if {$i < 0} { error "slew $slew not on the axis" }
    set vals [dict get $tab values]
    lset vals $i $v
    set cp {}
    foreach a [dict get $g cplx] {
        if {[lindex $a 0] eq "values"} { set a [list values [list [join $vals {, }]]] }
        lappend cp $a
    }
    dict set g cplx $cp
    return $g
}

test indep.passive_made_up_passes {
    set rows [mx_rows $::mxlib]
    no_failures $rows "made-up odax_csmx_1"
    set ent [lmap r $rows {dict get $r entry}]
    # 8 states of each data input and 4 of S, two edges each
    set n [llength [lsearch -all -regexp $ent {\(no output switches\) when .*: (rise|fall)_power$}]]
    check {$n == 2 * (4 * 8 + 4)} "$n rows of edges that switch no output"
    # the figures compared are the made-up ones, at the report slew
    set side [lindex [dict keys [dict get $::MX passive D0]] 0]
    set b [bench_of $rows "D0 (no output switches) when [mx_when $side]: rise_power"]
    check {abs($b - 0.006) < 1e-12} "D0 first state rise: bench $b, made up 0.006"
    # D0's capacitance: 8 states at 3 fF, 8 at 1.5 fF
    check {abs([bench_of $rows "D0: rise_capacitance"] - 0.00225) < 1e-12} "D0 rise_capacitance [bench_of $rows {D0: rise_capacitance}]"
    check {abs([bench_of $rows "D0: rise_capacitance_range least"] - 0.0015) < 1e-12} "D0 least"
}

# resim_energy_rel, relative term the larger (energies of 4.5 fJ and more),
# both edges of D0's first group; the floor (liberty_abs energy) the larger:
# S, whose made-up energies are 0.8 and 1 fJ.
test indep.passive_tol_energy {
    set ea [dict get [spec_tol liberty_abs] energy]
    foreach pin {D0 S} term {rel floor} {
        set p [mx_path $pin 0]
        set side [lindex [dict keys [dict get $::MX passive $pin]] 0]
        foreach kind {rise_power fall_power} {
            set entry "$pin (no output switches) when [mx_when $side]: $kind"
            set b [bench_of [mx_rows $::mxlib] $entry]
            set tr [expr {[spec_tol resim_energy_rel] * abs($b)}]
            if {$term eq "rel"} {
                check {0.99 * $tr > $ea} "$entry: bench $b pJ, the relative term $tr is not the larger"
                set t $tr
            } else {
                check {$tr < 0.99 * $ea} "$entry: bench $b pJ, the floor is not the larger (relative $tr)"
                set t $ea
            }
            edge_run "$entry ($term)" $entry $b $t [list apply {{p kind v} {
                mx_rows [bench::lib::edit $::mxlib [concat $p [list [list $kind *]]] [list set_point1 $::mxlib $::rs $v]]
            }} $p $kind]
        }
    }
}

# Rise and fall swapped in one group; a group cut; a group's when put on a
# state in which the input switches an output, or on another group's state.
test indep.passive_planted {
    set p [mx_path D0 0]
    set l2 [bench::lib::edit $::mxlib $p [list swap_tables rise_power fall_power]]
    set f [bench::indep::failures [mx_rows $l2]]
    check {[llength $f] == 2} "rise_power/fall_power swapped: [llength $f] failures: [join $f { | }]"
    foreach x $f { check {[string match "D0 (no output switches) when *_power *FAIL" $x]} "swapped: $x" }
    # the first group of D0 cut: its state is named by no group
    set l2 [bench::lib::edit $::mxlib [list [list cell $::mx] {pin D0}] [list cut_kid internal_power 0]]
    set f [bench::indep::failures [mx_rows $l2]]
    check {[llength $f] == 1 && [string match "D0 (* no output switches): internal_power * 0 groups *" [lindex $f 0]]} "group cut: [join $f { | }]"
    # when on a state where D0 switches X (S low)
    set sides [dict keys [dict get $::MX passive D0]]
    set s0 [lindex $sides 0]
    set l2 [bench::lib::edit $::mxlib $p [list bench::lib::set_attr when [mx_when [dict replace $s0 S 0]]]]
    set f [bench::indep::failures [mx_rows $l2]]
    check {[llength $f] == 2} "when on a switching state: [join $f { | }]"
    check {[lsearch -glob $f "*switches X*"] >= 0 && [lsearch -glob $f "*0 groups*"] >= 0} "when on a switching state: [join $f { | }]"
    # when of the second group: that state named twice, the first's by none
    set l2 [bench::lib::edit $::mxlib $p [list bench::lib::set_attr when [mx_when [lindex $sides 1]]]]
    set f [bench::indep::failures [mx_rows $l2]]
    check {[lsearch -glob $f "*2 groups*"] >= 0 && [lsearch -glob $f "*0 groups*"] >= 0} "when of another group: [join $f { | }]"
    # a related_pin on such a group
    set l2 [bench::lib::edit $::mxlib $p {apply {{g} { dict lappend g attrs {related_pin S}; return $g }}}]
    check {[llength [bench::indep::failures [mx_rows $l2]]] >= 1} "a related_pin on an input pin's group passed"
}

# Capacitances worked out without the edges that switch no output (the
# characteriser before they were simulated) fail: the bench counts them.
test indep.passive_caps_counted {
    set l2 [mx_liberty 1]
    set f [bench::indep::failures [mx_rows $l2]]
    foreach pin {D0 D1 C0 C1 S} {
        foreach a {capacitance rise_capacitance fall_capacitance "rise_capacitance_range least" "fall_capacitance_range least"} {
            check {[lsearch -glob $f "$pin: $a *"] >= 0} "$pin $a without those edges passed: [join $f { | }]"
        }
    }
}

# One-index tables that cannot be read: the template of two indexes, a
# values list of another length, two rows, a slew off the axis.
test indep.passive_table_garbled {
    set p [concat [mx_path D0 0] {{rise_power *}}]
    set g [bench::lib::get $::mxlib $p]
    check {[llength [dict get [bench::lib::table1 $::mxlib $g] values]] == [llength $::slews]} "table1 of a written group"
    dict set g args {energy_template_7x7}
    must_raise { bench::lib::table1 $::mxlib $g }
    set g [bench::lib::get $::mxlib $p]
    set cp [lmap a [dict get $g cplx] {expr {[lindex $a 0] eq "values" ? [list values [list "1, 2, 3, 4, 5, 6"]] : $a}}]
    must_raise { bench::lib::table1 $::mxlib [dict replace $g cplx $cp] }
    set cp [lmap a [dict get $g cplx] {expr {[lindex $a 0] eq "values" ? [list values [list "1, 2, 3, 4, 5, 6, 7" "1, 2, 3, 4, 5, 6, 7"]] : $a}}]
    must_raise { bench::lib::table1 $::mxlib [dict replace $g cplx $cp] }
    must_raise { bench::lib::at1 [bench::lib::table1 $::mxlib $g] 0.05 }
    # and through the comparison: a garbled table of one group
    set l2 [bench::lib::edit $::mxlib $p {apply {{g} {
        dict set g cplx [lmap a [dict get $g cplx] {expr {[lindex $a 0] eq "values" ? [list values [list "1, 2, x"]] : $a}}]
        return $g
    }}}]
    must_raise { mx_rows $l2 }
}

# The simulation folder of this run goes when every case passed (the reports
# stay in build/bench); on a failure it stays for a look.
if {![llength [lsearch -all -index 1 $::t::results fail]]} {
    file delete -force $simdir
}
