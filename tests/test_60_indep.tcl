# Independent re-simulation of the committed Liberty files (tests/bench/):
# own decks, own input shaping, own Liberty reader, apart from the
# characteriser.  Every case that names a cell runs on every drawn cell
# (odax::built_cells), generated from the specification's cell list and the
# cell's Liberty, with no code of its own for any cell.  Cases:
#  a) for every drawn cell, at typ and slow, the specification's resim_arc
#     of the cell (its slowest arc at the report point, which the case
#     checks) over its whole 7x7 table against the Liberty within the
#     specification's resim tolerance (resim_rel or resim_abs_ns, the
#     larger);
#  b) for every drawn cell, every Liberty entry type at one point (the
#     specification's report slew and load) at typ and slow: every timing
#     group's sense and four tables (each group's when states, e.g. !B&!CI
#     of a three-input cell, simulated apart), every internal_power table,
#     the input pin capacitances (the edges that switch no output among the
#     others), the input pins' internal_power groups of those edges; every
#     timing group and every input state's leakage group of the Liberty is
#     compared.  A failing entry fails the case unless UNMET.md lists that
#     entry by a name of its own (indep.entry_<corner>.<cell>.<entry>, a
#     case of its own); the case also fails on a planted copy with one
#     delay halved, on every drawn cell at both corners;
#  c) leakage per input state from a separate .op bench, and
#     cell_leakage_power as the mean of the when entries (in b);
#  d) for every drawn cell, OpenSTA reads each Liberty file, links the cell
#     and reports a path whose delay is the tables' greatest (least) and the
#     bench's;
#  e) the bench itself against two of the kit's cells and the kit's Liberty;
#  and planted wrong copies of every drawn cell's Liberty (made here from its
#  text: a value doubled, two figures swapped, senses swapped, the least of
#  a range put for its greatest, a group cut, the text garbled), each of
#  which must fail.  The swaps are picked by rule from the cell's Liberty at
#  typ and at slow: of the pairs of one kind (rise and fall of a timing
#  group's delays, of its transitions, of an internal_power group, of an
#  input pin's internal_power group, of a pin's rise and fall capacitance;
#  the two ends of a pin's capacitance range; two input states' leakage),
#  the two figures closest together that still lie more than 2 rel m /
#  (1 - rel) apart (rel the relative term of the bench's tolerance of that
#  kind, m the larger figure; twice the absolute term where that is the
#  larger), so that the swap fails wherever the committed file passes; a
#  cell with no such pair fails the case (a listed miss on UNMET.md, with
#  the closest pair's figures).  Each such case also plants its entry just past
#  the tolerance (fails) and just inside (passes), Liberty above and below
#  the bench, and requires the committed file to pass on the entries it
#  plants;
#  f) each of the specification's bench tolerances (resim_rel, resim_abs_ns,
#  indep_energy_rel with its floor, indep_cap_rel, indep_cap_range_rel,
#  indep_leak_rel, and liberty_rel with liberty_abs leakage for
#  cell_leakage_power against its groups), on every drawn cell at typ: a
#  planted figure just past the limit, Liberty above and below the bench,
#  fails on that entry alone, and one just inside passes, for each term
#  where the limit is the larger of two (no further ngspice run).
#  g) edges that switch no output, beyond what the drawn odax_csmx_1 gives:
#  on odax_csmx_1 of the specification, bench results made up at the report
#  point and a Liberty written from them by the characteriser's writer, the
#  energy of such an edge just past and just inside indep_energy_rel on each
#  side (and its floor), rise and fall swapped, a group missing, a group's
#  when put on a state where the input switches an output or on another
#  group's state, capacitances without those edges, a one-index table
#  garbled (no ngspice run).
# A planted copy holds the one cell's group of the library (with the
# library's templates), written as text and read back.  Where the committed
# file already fails an entry (one that UNMET.md lists as
# indep.entry_<corner>.<cell>.<entry>), a planted copy is judged by
# the entries that fail in it and not in the committed file; no swap is
# picked among, and no figure is planted on, an entry that fails in the
# committed file.
# Run time: 575 s on 6 CPUs (`taskset -c 2-7 tclsh tests/run.tcl
# test_60_indep` on the tree of 618447f, a CI run pinned to the other two
# CPUs beside it), about 1800 s of CPU: the cases of a) run the point,
# leakage and whole-table benches of every drawn cell at both corners (one
# deck per experiment, as many ngspice processes at once as CPUs); the
# comparisons of the planted copies take the rest, one CPU.
# lane: bench 6 (tests/run.tcl: the files of a lane run one after another,
#   lanes side by side; here: the bench writes build/bench)
source [file join $::t::root tests bench indep.tcl]
source [file join $::t::root tests bench sta.tcl]
source [file join $::t::root tests bench kitcal.tcl]

# reports here (build/bench/<cell>/...); simulations in a folder of this
# process's own, so that two test runs at once do not remove each other's
# runs
set benchdir [file join $::t::root build bench]
set simdir [file join $::t::root build tmp bench.[pid]]
set slews [odax::spec char slews]
set loads [odax::spec char loads]
set rs [odax::spec char report_slew]
set rl [odax::spec char report_load]

proc libfile {corner} {
    return [file join $::t::root lib odax_[odax::libname $corner].lib]
}

# The committed Liberty of a corner, read once.
array set LIB {}
proc lib {corner} {
    if {![info exists ::LIB($corner)]} { set ::LIB($corner) [bench::lib::load [libfile $corner]] }
    return $::LIB($corner)
}

# The specification's whole-table arc of a cell (dict pin related_pin
# when), or "" when the cell is not listed.
proc arc_spec {cell} {
    set all [odax::spec resim_arc]
    if {![dict exists $all $cell]} { return "" }
    return [dict get $all $cell]
}

# The path of the timing group of a cell's resim_arc in a Liberty tree;
# fails unless exactly one group of the output has that related_pin and
# when.
proc arc_path {lib cell} {
    set a [arc_spec $cell]
    check {$a ne ""} "$cell: no resim_arc entry in the specification"
    set o [dict get $a pin]
    set hits {}
    set n 0
    foreach g [bench::lib::kids [bench::lib::get $lib [list [list cell $cell] [list pin $o]]] timing] {
        if {[bench::lib::attr $g related_pin] eq [dict get $a related_pin] && [bench::indep::gwhen $g] eq [dict get $a when]} { lappend hits $n }
        incr n
    }
    check {[llength $hits] == 1} "$cell: [llength $hits] timing groups of $o from [dict get $a related_pin] when '[dict get $a when]'"
    return [list [list cell $cell] [list pin $o] [list timing * [lindex $hits 0]]]
}

# The timing group of a cell that holds the greatest cell_rise or cell_fall
# at the report point (the first in file order on a tie): {output
# related_pin when value}.
proc slowest_arc {lib cell} {
    set best {}
    foreach o [dict get [odax::spec cells $cell] outputs] {
        foreach g [bench::lib::kids [bench::lib::get $lib [list [list cell $cell] [list pin $o]]] timing] {
            foreach k {cell_rise cell_fall} {
                if {![llength [bench::lib::kids $g $k]]} { continue }
                set v [bench::lib::at [bench::lib::table $lib [bench::lib::kid $g $k]] $::rs $::rl]
                if {$best eq "" || $v > [lindex $best 3]} {
                    set best [list $o [bench::lib::attr $g related_pin] [bench::indep::gwhen $g] $v]
                }
            }
        }
    }
    return $best
}

# Simulations of a cell at a corner, run once and kept for the cases below:
# every input edge in every side state at the report point, and the
# leakage of every input state.
array set SIM {}
proc sim {corner cell} {
    if {[info exists ::SIM($cell,$corner)]} { return $::SIM($cell,$corner) }
    need_pex $cell
    set su [bench::sim::setup $corner]
    set dir [file join $::simdir $cell $corner]
    file delete -force $dir
    set c [bench::indep::cell $cell [pex_of $cell] $dir]
    set exps [bench::indep::experiments $c [list [list $::rs $::rl]]]
    set res [bench::indep::run $su [file join $dir tran] $c $exps]
    set leak [bench::sim::leakage $su [file join $dir leak] $c]
    set ::SIM($cell,$corner) [dict create su $su cell $c res $res leak $leak vdd [dict get $su vdd]]
    return $::SIM($cell,$corner)
}

# The related pin's edges in the when states of the cell's resim_arc at
# every slew and load of the table (a run of its own, so that the point
# cases do not hang on it), with the results of sim: dict res (id ->
# results).  Run once: a failure is kept and raised again.
array set TSIM {}
proc table_sim {corner cell} {
    if {[info exists ::TSIM($cell,$corner)]} {
        lassign $::TSIM($cell,$corner) ok v
        if {!$ok} { error $v }
        return $v
    }
    set S [sim $corner $cell]
    if {[catch {
        set c [dict get $S cell]
        set a [arc_spec $cell]
        if {$a eq ""} { error "$cell: no resim_arc entry in the specification" }
        set pin [dict get $a related_pin]
        set sides [bench::indep::when_states $c $pin [dict get $a when]]
        set full {}
        foreach s $::slews { foreach l $::loads { lappend full [list $s $l] } }
        set have [dict keys [dict get $S res]]
        set exps {}
        foreach e [bench::indep::experiments $c $full $pin] {
            if {[dict get $e side] in $sides && [dict get $e id] ni $have} { lappend exps $e }
        }
        set dir [file join $::simdir $cell $corner table]
        file delete -force $dir
        set res [bench::indep::run [dict get $S su] $dir $c $exps]
    } msg]} {
        set ::TSIM($cell,$corner) [list 0 $msg]
        error $msg
    }
    set ::TSIM($cell,$corner) [list 1 [dict create res [dict merge [dict get $S res] $res]]]
    return [lindex $::TSIM($cell,$corner) 1]
}

# All comparison rows of a cell at one corner at the report point (b and c)
# against a Liberty tree; res and leak default to the bench's own results.
proc point_rows {corner lib cell {res {}} {leak {}}} {
    set S [sim $corner $cell]
    if {$res eq ""} { set res [dict get $S res] }
    if {$leak eq ""} { set leak [dict get $S leak] }
    set c [dict get $S cell]; set v [dict get $S vdd]
    set rows [bench::indep::check_timing $lib $cell $c $res $v $::rs $::rl]
    lappend rows {*}[bench::indep::check_power $lib $cell $c $res $v $::rs $::rl]
    lappend rows {*}[bench::indep::check_passive $lib $cell $c $res $v $::rs $::rl]
    lappend rows {*}[bench::indep::check_caps $lib $cell $c $res $v $::rs $::rl]
    lappend rows {*}[bench::indep::check_leak $lib $cell $c $leak]
    return $rows
}

# The rows of the committed file (kept), and the entries that fail in them.
array set BASE {}
proc base_rows {corner cell} {
    if {![info exists ::BASE($cell,$corner)]} { set ::BASE($cell,$corner) [point_rows $corner [lib $corner] $cell] }
    return $::BASE($cell,$corner)
}

proc failed_entries {rows} {
    return [lmap r $rows {expr {[dict get $r ok] ? [continue] : [dict get $r entry]}}]
}

proc base_failed {corner cell} { return [failed_entries [base_rows $corner $cell]] }

# The entries of rows that pass (a dict entry -> row).
proc passing {rows} {
    set out {}
    foreach r $rows { if {[dict get $r ok]} { dict set out [dict get $r entry] $r } }
    return $out
}

# a) the whole table of a cell's resim_arc: at each slew and load, the
# greatest delay and transition of the related pin's edges in the arc's
# when states that switch its output, each way.
proc table_rows {corner lib cell {res {}}} {
    set S [sim $corner $cell]
    set c [dict get $S cell]; set v [dict get $S vdd]
    set g [bench::lib::get $lib [arc_path $lib $cell]]
    # the Liberty's tables first: a group that cannot be read fails before
    # any simulation
    set tabs {}
    foreach kind {cell_rise cell_fall rise_transition fall_transition} {
        dict set tabs $kind [bench::lib::table $lib [bench::lib::kid $g $kind]]
    }
    set r [expr {$res ne "" ? $res : [dict get [table_sim $corner $cell] res]}]
    set a [arc_spec $cell]
    set o [dict get $a pin]; set pin [dict get $a related_pin]; set w [dict get $a when]
    set sides [bench::indep::when_states $c $pin $w]
    set tag "$o<-$pin when $w"
    set rows {}
    foreach s $::slews {
        foreach l $::loads {
            set ev {}
            foreach sd $sides {
                foreach e [bench::indep::events $c $r $v $pin $sd $s $l] {
                    if {[dict get $e out] eq $o} { lappend ev $e }
                }
            }
            foreach dir {rise fall} {
                set ds [lmap e $ev {expr {[dict get $e outdir] eq $dir ? [dict get $e delay] : [continue]}}]
                set ss [lmap e $ev {expr {[dict get $e outdir] eq $dir ? [dict get $e slew] : [continue]}}]
                check {[llength $ds] > 0} "$cell $tag: no $dir event of $o at $s/$l"
                foreach kind [list cell_$dir ${dir}_transition] b [list [tcl::mathfunc::max {*}$ds] [tcl::mathfunc::max {*}$ss]] {
                    set lv [bench::lib::at [dict get $tabs $kind] $s $l]
                    lappend rows [bench::indep::row "$tag: $kind s=$s l=$l" $lv $b [bench::indep::tol time $b]]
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
foreach bc [odax::built_cells] {
    foreach corner {typ slow} {
        test indep.table_$corner.$bc [list apply {{cell corner} {
            set lib [lib $corner]
            set a [arc_spec $cell]
            check {$a ne ""} "$cell: the specification names no resim_arc"
            # the arc named is the cell's slowest at the report point
            lassign [slowest_arc $lib $cell] so sp sw sv
            check {$so eq [dict get $a pin] && $sp eq [dict get $a related_pin] && $sw eq [dict get $a when]} \
                "$cell: the specification's resim_arc is [dict get $a pin]<-[dict get $a related_pin] when [dict get $a when], the slowest arc at the report point of the $corner Liberty is $so<-$sp when $sw ($sv ns)"
            set rows [table_rows $corner $lib $cell]
            writes $cell/table_$corner.rpt [bench::indep::report $rows]\n
            check {[llength $rows] == [llength $::slews] * [llength $::loads] * 4} "[llength $rows] rows"
            no_failures $rows "$cell $corner [dict get $a pin]<-[dict get $a related_pin] when [dict get $a when], whole table"
        }} $bc $corner]
    }
}

# The input edges of a cell that switch no output at the report point, as
# the bench simulated them: a list of {pin side}.
proc passive_edges {cell corner} {
    set S [sim $corner $cell]
    set out {}
    foreach pin [dict get [odax::spec cells $cell] inputs] {
        foreach sd [bench::indep::side_states [dict get $S cell] $pin] {
            set sw 0
            foreach e [bench::indep::events [dict get $S cell] [dict get $S res] [dict get $S vdd] $pin $sd $::rs $::rl] {
                if {[dict get $e out] ne ""} { set sw 1 }
            }
            if {!$sw} { lappend out [list $pin $sd] }
        }
    }
    return $out
}

# A comparison entry as a test name's last part: ": " becomes ".", any
# other character a listed name cannot hold "_" ("CI: capacitance" ->
# "CI.capacitance").
proc entry_slug {entry} {
    regsub -all {[^A-Za-z0-9_.:/-]} [string map {": " .} $entry] _ s
    return $s
}

# The entries of a cell's comparison at the report point at one corner
# that UNMET.md lists as misses, each by a name of its own:
# indep.entry_<corner>.<cell>.<entry_slug>.  Only such entries are let
# through by the point case; each is then a case of its own.
proc listed_entries {corner cell} {
    set pre indep.entry_$corner.$cell.
    set out {}
    foreach n [listed_names] {
        if {[string first $pre $n] == 0} { lappend out [string range $n [string length $pre] end] }
    }
    return $out
}

# The failing rows (texts) of a point comparison that UNMET.md does not
# list; raises when UNMET.md lists an entry that the comparison does not
# hold (a listing that covers nothing).
proc point_failures {corner cell rows} {
    set listed [listed_entries $corner $cell]
    set slugs [lmap r $rows {entry_slug [dict get $r entry]}]
    foreach e $listed {
        if {$e ni $slugs} { error "UNMET.md lists indep.entry_$corner.$cell.$e, which names no entry of the comparison" }
    }
    set out {}
    foreach r $rows {
        if {![dict get $r ok] && [entry_slug [dict get $r entry]] ni $listed} { lappend out [bench::indep::rowtext $r] }
    }
    return $out
}

foreach bc [odax::built_cells] {
    foreach corner {typ slow} {
        test indep.point_$corner.$bc [list apply {{cell corner} {
            set rows [point_rows $corner [lib $corner] $cell]
            writes $cell/point_$corner.rpt [bench::indep::report $rows]\n
            set f [point_failures $corner $cell $rows]
            check {![llength $f]} "$cell $corner at the report point: [llength $f] entries off: [join [lrange $f 0 3] { | }]"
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
            # every internal_power group of an input pin had its rise_power
            # and fall_power compared (check_passive also fails a state
            # whose edges switch no output and that no group, or more than
            # one, names); a cell has such groups if and only if it has
            # such states
            set np [llength [passive_edges $cell $corner]]
            set ng 0
            foreach i [dict get $sc inputs] {
                incr ng [llength [bench::lib::kids [bench::lib::get $lib [list [list cell $cell] [list pin $i]]] internal_power]]
            }
            set npr [llength [lsearch -all -regexp [lmap r $rows {dict get $r entry}] {\(no output switches\) when .*: (rise|fall)_power$}]]
            check {$npr == 2 * $ng && ($ng > 0) == ($np > 0)} "$npr rows of edges that switch no output, $ng input-pin internal_power groups, $np states whose edges switch no output"
            set nl [llength [bench::lib::kids [bench::lib::cell $lib $cell] leakage_power]]
            check {$nl == (1 << [llength [dict get $sc inputs]])} "$nl leakage groups for [llength [dict get $sc inputs]] inputs"
            check {[llength [lsearch -all -glob [lmap r $rows {dict get $r entry}] "leakage when *"]] == $nl} "leakage rows: [lsearch -all -inline -glob [lmap r $rows {dict get $r entry}] {leakage when *}]"
        }} $bc $corner]
    }
}

# Each entry that UNMET.md lists for a cell and corner, judged alone.
foreach bc [odax::built_cells] {
    foreach corner {typ slow} {
        foreach e [listed_entries $corner $bc] {
            test indep.entry_$corner.$bc.$e [list apply {{cell corner e} {
                foreach r [base_rows $corner $cell] {
                    if {[entry_slug [dict get $r entry]] eq $e} {
                        check {[dict get $r ok]} [bench::indep::rowtext $r]
                        return
                    }
                }
                error "no entry $e in the comparison"
            }} $bc $corner $e]
        }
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
            writes $cell/sta_$corner.rpt "sta max path [dict get $r max_arrival] ns, bench greatest delay $bx ns\nsta min path [dict get $r min_arrival] ns, bench least delay $bn ns\n"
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
    writes kit_calibration.rpt $txt
    check {[llength [dict get $r timing]] == 4 * (5 + 2 * 5)} "[llength [dict get $r timing]] timing rows"
    no_failures [dict get $r timing] "kit cells' timing"
}

# ---------------------------------------------------------------------------
# Planted wrong copies.  Each is the committed text read by the bench's
# reader, changed in one place, written back as text (the one cell's group
# with the library's templates) and read again; the comparison must fail on
# the planted entries, and no other entry may fail that passes on the
# committed file (so the failure is the planted one).

# Registers a case for every drawn cell: NAME.<cell>, body run with $cell.
proc per_cell {name body} {
    foreach bc [odax::built_cells] {
        test $name.$bc [list apply [list cell $body] $bc]
    }
}

# The same for every drawn cell at typ and at slow: NAME_<corner>.<cell>,
# body run with $cell and $corner.
proc per_cell_corner {name body} {
    foreach bc [odax::built_cells] {
        foreach corner {typ slow} {
            test ${name}_$corner.$bc [list apply [list {cell corner} $body] $bc $corner]
        }
    }
}

# A library tree with one cell's group only (and the library's templates).
proc cell_lib {lib cell} {
    set kids {}
    foreach k [dict get $lib kids] {
        if {[dict get $k type] eq "cell" && [dict get $k args] ne $cell} { continue }
        lappend kids $k
    }
    dict set lib kids $kids
    return $lib
}

# The comparison rows of a planted copy of a cell's Liberty at a corner.
proc planted_rows {corner cell lib {res {}} {leak {}}} {
    set l2 [bench::lib::parse [bench::lib::write [cell_lib $lib $cell]]]
    return [point_rows $corner $l2 $cell $res $leak]
}

# Failed rows (texts) whose entries pass on the committed file; base: the
# entries that fail on it.
proc new_failures {rows base} {
    set out {}
    foreach r $rows {
        if {![dict get $r ok] && [dict get $r entry] ni $base} { lappend out [bench::indep::rowtext $r] }
    }
    return $out
}

# A planted copy must fail, on entries that match one of the glob patterns
# alone; returns the failures.
proc expect_fail_on {corner cell lib what patterns {res {}} {leak {}}} {
    set rows [planted_rows $corner $cell $lib $res $leak]
    set base [base_failed $corner $cell]
    set n 0
    foreach r $rows {
        if {[dict get $r ok] || [dict get $r entry] in $base} { continue }
        incr n
        set hit 0
        foreach p $patterns { if {[string match $p [dict get $r entry]]} { set hit 1 } }
        check {$hit} "planted $what: an entry other than the planted one failed: [bench::indep::rowtext $r]"
    }
    check {$n > 0} "planted $what passed"
    return $n
}

# Swaps two tables of a group (cell_rise with cell_fall, ...).
proc swap_tables {a b g} {
    set kids {}
    foreach k [dict get $g kids] {
        if {[dict get $k type] eq $a} { dict set k type $b } elseif {[dict get $k type] eq $b} { dict set k type $a }
        lappend kids $k
    }
    dict set g kids $kids
    return $g
}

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

proc set_range {attr lo hi g} {
    set cp {}
    foreach a [dict get $g cplx] {
        if {[lindex $a 0] eq $attr} { set a [list $attr [list "$lo, $hi"]] }
        lappend cp $a
    }
    dict set g cplx $cp
    return $g
}

# A table of a group set to value v at (slew, load).
proc set_point {lib slew load v g} {
    set cur [bench::lib::at [bench::lib::table $lib $g] $slew $load]
    return [bench::lib::scale_point $lib $slew $load [expr {double($v) / $cur}] $g]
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

# Edits as command prefixes that take a tree (and a value) and return the
# planted tree.
proc swap_at {path a b lib} { return [bench::lib::edit $lib $path [list swap_tables $a $b]] }
proc table_at {path kind lib v} {
    return [bench::lib::edit $lib [concat $path [list [list $kind *]]] [list set_point $lib $::rs $::rl $v]]
}
proc table1_at {path kind lib v} {
    return [bench::lib::edit $lib [concat $path [list [list $kind *]]] [list set_point1 $lib $::rs $v]]
}
proc attr_at {path name lib v} { return [bench::lib::edit $lib $path [list bench::lib::set_attr $name $v]] }
proc attrs_swapped {path a b lib} {
    set g [bench::lib::get $lib $path]
    set va [bench::lib::attr $g $a]
    set vb [bench::lib::attr $g $b]
    return [attr_at $path $b [attr_at $path $a $lib $vb] $va]
}
proc range_at {path attr lo hi lib} { return [bench::lib::edit $lib $path [list set_range $attr $lo $hi]] }
# the greatest of a range set to v
proc range_hi_at {path attr lo lib v} { return [range_at $path $attr $lo $v $lib] }

# The tag of a group in the comparison rows: "O<-P when W" or "O<-P".
proc group_tag {lib path} {
    set g [bench::lib::get $lib $path]
    set w [bench::indep::gwhen $g]
    set o [lindex [lindex $path 1] 1]
    return "$o<-[bench::lib::attr $g related_pin][expr {$w ne "" ? " when $w" : ""}]"
}

# ---------------------------------------------------------------------------
# The specification's bench tolerances, worked out here from its values,
# apart from the bench's tol.  A planted Liberty figure is put at the bench
# figure b plus (Liberty above the bench) or minus (below) k times the
# tolerance t: k = 1.01 is just past the limit and must fail, naming that
# one entry alone; k = 0.99 is just inside and must pass.

# The point case's verdict on a planted copy: one cell_rise of each cell
# halved at the report point (odax product requirements, section 7: a
# Liberty delay halved), in the first timing group of its first output
# from its first input (odax_fapn_1: S<-A when !B&!CI), must fail the
# point case and name that entry, whatever UNMET.md lists for the cell.
per_cell_corner indep.point_halved_delay {
    set lib [lib $corner]
    set sc [odax::spec cells $cell]
    set o [lindex [dict get $sc outputs] 0]
    set a [lindex [dict get $sc inputs] 0]
    set n 0
    set p {}
    foreach g [bench::lib::kids [bench::lib::get $lib [list [list cell $cell] [list pin $o]]] timing] {
        if {[bench::lib::attr $g related_pin] eq $a} { set p [list [list cell $cell] [list pin $o] [list timing * $n]]; break }
        incr n
    }
    check {$p ne ""} "$cell: no timing group of $o from $a"
    set tag [group_tag $lib $p]
    set l2 [bench::lib::edit $lib [concat $p [list [list cell_rise *]]] [list bench::lib::scale_point $lib $::rs $::rl 0.5]]
    set f [point_failures $corner $cell [planted_rows $corner $cell $l2]]
    check {[llength $f] == 1 && [string match "$tag: cell_rise *" [lindex $f 0]]} "halved $tag cell_rise: the point case's failures: [join $f { | }]"
}

proc spec_tol {key} { return [odax::spec tolerance $key] }

# {relative absolute} terms of a kind of entry's tolerance.
proc tol_terms {kind} {
    switch $kind {
        time   { return [list [spec_tol resim_rel] [spec_tol resim_abs_ns]] }
        energy { return [list [spec_tol indep_energy_rel] [dict get [spec_tol liberty_abs] energy]] }
        cap    { return [list [spec_tol indep_cap_rel] 0.0] }
        cap_range { return [list [spec_tol indep_cap_range_rel] 0.0] }
        leak   { return [list [spec_tol indep_leak_rel] 0.0] }
    }
    error "no tolerance kind $kind"
}

proc tol_at {kind b} {
    lassign [tol_terms $kind] r a
    return [expr {max($r * abs($b), $a)}]
}

proc rel_gap {x y} { return [expr {abs($x - $y) / max(abs($x), abs($y))}] }

# Two Liberty figures x and y lie far enough apart to be told from the
# bench's agreement: a bench figure b within the tolerance of x (the
# committed file passes) lies at most r |x| / (1 - r) or the absolute term
# from x, so a y more than twice that from x fails at b.
proc apart {kind x y} {
    lassign [tol_terms $kind] r a
    set m [expr {max(abs($x), abs($y))}]
    return [expr {abs($x - $y) > 2.0 * max($r * $m / (1.0 - $r), $a)}]
}

# Of the candidate pairs (dicts: label x y ...), in file order, the one
# whose figures lie closest together (rel_gap) while apart; fails, naming
# the closest pair, when none is.
proc pick {kind cands what} {
    check {[llength $cands] > 0} "$what: no pair to plant"
    set best ""; set near ""
    foreach c $cands {
        set g [rel_gap [dict get $c x] [dict get $c y]]
        if {$near eq "" || $g < [dict get $near gap]} { set near [dict replace $c gap $g] }
        if {[apart $kind [dict get $c x] [dict get $c y]] && ($best eq "" || $g < [dict get $best gap])} {
            set best [dict replace $c gap $g]
        }
    }
    lassign [tol_terms $kind] r a
    check {$best ne ""} [format "%s: no pair lies far enough apart to be told from agreement (more than twice the tolerance, %.3g %%): the closest, %s, %.6g and %.6g, %.3f %% apart" \
                             $what [expr {200.0 * $r / (1.0 - $r)}] [dict get $near label] [dict get $near x] [dict get $near y] [expr {100.0 * [dict get $near gap]}]]
    return $best
}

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
# Liberty figure and returns the comparison rows; base: entries that fail
# on the committed file (left out of the verdict).
proc edge_run {what entry b t cmd {base {}}} {
    foreach c [edge_cases $b $t] {
        lassign $c side k verdict v
        set w "$what: Liberty $side the bench by $k x the specification's tolerance"
        set rows [{*}$cmd $v]
        planted_row $rows $entry $v $b $w
        set f [new_failures $rows $base]
        if {$verdict eq "fail"} {
            check {[llength $f] == 1} "$w: [llength $f] entries failed, expected '$entry' alone: [join $f { | }]"
            check {[string first "$entry " [lindex $f 0]] == 0 && [string match "* FAIL" [lindex $f 0]]} \
                "$w: the failure is not '$entry': [lindex $f 0]"
        } else {
            check {![llength $f]} "$w: [llength $f] entries failed: [join $f { | }]"
        }
    }
}

# The bench figure of a row.
proc bench_of {rows entry} {
    foreach r $rows {
        if {[dict get $r entry] eq $entry} { return [dict get $r bench] }
    }
    error "no row '$entry'"
}

# ---------------------------------------------------------------------------
# Swaps picked by rule.  A candidate: dict label x y (the two Liberty
# figures at the report point) entries (the rows they reach; both must
# pass on the committed file) plants ({what command-prefix} pairs, each
# taking the tree) twin (the entry planted just past and inside its
# tolerance) set (a command prefix taking the tree and a value that puts
# the twin's figure).

# Delays (cell_rise, cell_fall) or transitions of every timing group.
proc timing_cands {corner cell a b} {
    set lib [lib $corner]
    set ok [passing [base_rows $corner $cell]]
    set out {}
    foreach o [dict get [odax::spec cells $cell] outputs] {
        set n 0
        foreach g [bench::lib::kids [bench::lib::get $lib [list [list cell $cell] [list pin $o]]] timing] {
            set p [list [list cell $cell] [list pin $o] [list timing * $n]]
            incr n
            set tag [group_tag $lib $p]
            set ea "$tag: $a"; set eb "$tag: $b"
            if {![dict exists $ok $ea] || ![dict exists $ok $eb]} { continue }
            set x [bench::lib::at [bench::lib::table $lib [bench::lib::kid $g $a]] $::rs $::rl]
            set y [bench::lib::at [bench::lib::table $lib [bench::lib::kid $g $b]] $::rs $::rl]
            lappend out [dict create label "$tag $a and $b" x $x y $y entries [list $ea $eb] \
                             plants [list "$a and $b swapped" [list swap_at $p $a $b]] twin $ea set [list table_at $p $a]]
        }
    }
    return $out
}

# rise_power and fall_power of every internal_power group of the outputs.
proc energy_cands {corner cell} {
    set lib [lib $corner]
    set ok [passing [base_rows $corner $cell]]
    set out {}
    foreach o [dict get [odax::spec cells $cell] outputs] {
        set n 0
        foreach g [bench::lib::kids [bench::lib::get $lib [list [list cell $cell] [list pin $o]]] internal_power] {
            set p [list [list cell $cell] [list pin $o] [list internal_power * $n]]
            incr n
            set tag [group_tag $lib $p]
            set ea "$tag: rise_power"; set eb "$tag: fall_power"
            if {![dict exists $ok $ea] || ![dict exists $ok $eb]} { continue }
            set x [bench::lib::at [bench::lib::table $lib [bench::lib::kid $g rise_power]] $::rs $::rl]
            set y [bench::lib::at [bench::lib::table $lib [bench::lib::kid $g fall_power]] $::rs $::rl]
            lappend out [dict create label "$tag rise_power and fall_power" x $x y $y entries [list $ea $eb] \
                             plants [list "rise_power and fall_power swapped" [list swap_at $p rise_power fall_power]] \
                             twin $ea set [list table_at $p rise_power]]
        }
    }
    return $out
}

# The internal_power groups of the input pins (edges that switch no
# output): their number, and the candidates.
proc passive_groups {corner cell} {
    set lib [lib $corner]
    set n 0
    foreach pin [dict get [odax::spec cells $cell] inputs] {
        incr n [llength [bench::lib::kids [bench::lib::get $lib [list [list cell $cell] [list pin $pin]]] internal_power]]
    }
    return $n
}

proc passive_cands {corner cell} {
    set lib [lib $corner]
    set ok [passing [base_rows $corner $cell]]
    set out {}
    foreach pin [dict get [odax::spec cells $cell] inputs] {
        set n 0
        foreach g [bench::lib::kids [bench::lib::get $lib [list [list cell $cell] [list pin $pin]]] internal_power] {
            set p [list [list cell $cell] [list pin $pin] [list internal_power * $n]]
            incr n
            set w [bench::indep::gwhen $g]
            set tag "$pin (no output switches)[expr {$w ne "" ? " when $w" : ""}]"
            set ea "$tag: rise_power"; set eb "$tag: fall_power"
            if {![dict exists $ok $ea] || ![dict exists $ok $eb]} { continue }
            set x [bench::lib::at1 [bench::lib::table1 $lib [bench::lib::kid $g rise_power]] $::rs]
            set y [bench::lib::at1 [bench::lib::table1 $lib [bench::lib::kid $g fall_power]] $::rs]
            lappend out [dict create label "$tag rise_power and fall_power" x $x y $y entries [list $ea $eb] \
                             plants [list "rise_power and fall_power swapped" [list swap_at $p rise_power fall_power]] \
                             twin $ea set [list table1_at $p rise_power]]
        }
    }
    return $out
}

proc leak_path {cell i} { return [list [list cell $cell] [list leakage_power * $i]] }

proc leak_swapped {cell i j lib} {
    set vi [bench::lib::num [bench::lib::get $lib [leak_path $cell $i]] value]
    set vj [bench::lib::num [bench::lib::get $lib [leak_path $cell $j]] value]
    return [attr_at [leak_path $cell $j] value [attr_at [leak_path $cell $i] value $lib $vj] $vi]
}

# Every two input states' leakage groups.
proc leak_cands {corner cell} {
    set lib [lib $corner]
    set ok [passing [base_rows $corner $cell]]
    set gs [bench::lib::kids [bench::lib::cell $lib $cell] leakage_power]
    set out {}
    for {set i 0} {$i < [llength $gs]} {incr i} {
        set wi [bench::indep::gwhen [lindex $gs $i]]
        for {set j [expr {$i + 1}]} {$j < [llength $gs]} {incr j} {
            set wj [bench::indep::gwhen [lindex $gs $j]]
            set ea "leakage when $wi"; set eb "leakage when $wj"
            if {![dict exists $ok $ea] || ![dict exists $ok $eb]} { continue }
            lappend out [dict create label "leakage of $wi and $wj" \
                             x [bench::lib::num [lindex $gs $i] value] y [bench::lib::num [lindex $gs $j] value] \
                             entries [list $ea $eb] plants [list "values swapped" [list leak_swapped $cell $i $j]] \
                             twin $ea set [list attr_at [leak_path $cell $i] value]]
        }
    }
    return $out
}

# The two ends of every input pin's rise and fall capacitance range.
proc range_cands {corner cell} {
    set lib [lib $corner]
    set ok [passing [base_rows $corner $cell]]
    set out {}
    foreach pin [dict get [odax::spec cells $cell] inputs] {
        set pp [list [list cell $cell] [list pin $pin]]
        set pg [bench::lib::get $lib $pp]
        foreach ed {rise fall} {
            set attr ${ed}_capacitance_range
            set ea "$pin: $attr least"; set eb "$pin: $attr greatest"
            if {![dict exists $ok $ea] || ![dict exists $ok $eb]} { continue }
            lassign [bench::lib::numbers [bench::lib::cplx $pg $attr] $attr] lo hi
            lappend out [dict create label "$pin $attr" x $lo y $hi entries [list $ea $eb] \
                             plants [list "the least put for the greatest" [list range_at $pp $attr $lo $lo] \
                                         "the ends swapped" [list range_at $pp $attr $hi $lo]] \
                             twin $eb set [list range_hi_at $pp $attr $lo]]
        }
    }
    return $out
}

# rise_capacitance and fall_capacitance of every input pin.
proc capsrf_cands {corner cell} {
    set lib [lib $corner]
    set ok [passing [base_rows $corner $cell]]
    set out {}
    foreach pin [dict get [odax::spec cells $cell] inputs] {
        set pp [list [list cell $cell] [list pin $pin]]
        set pg [bench::lib::get $lib $pp]
        set ea "$pin: rise_capacitance"; set eb "$pin: fall_capacitance"
        if {![dict exists $ok $ea] || ![dict exists $ok $eb]} { continue }
        lappend out [dict create label "$pin rise_capacitance and fall_capacitance" \
                         x [bench::lib::num $pg rise_capacitance] y [bench::lib::num $pg fall_capacitance] \
                         entries [list $ea $eb] \
                         plants [list "rise_capacitance and fall_capacitance swapped" [list attrs_swapped $pp rise_capacitance fall_capacitance]] \
                         twin $ea set [list attr_at $pp rise_capacitance]]
    }
    return $out
}

# The picked pair's plants fail on its entries alone; its twin entry just
# past the tolerance fails and just inside passes, each side.
proc swap_case {corner cell kind cands what} {
    set c [pick $kind $cands "$cell $corner $what"]
    set lib [lib $corner]
    set ok [passing [base_rows $corner $cell]]
    foreach e [dict get $c entries] { check {[dict exists $ok $e]} "'$e' does not pass on the committed file" }
    set pats [dict get $c entries]
    foreach {pw cmd} [dict get $c plants] {
        expect_fail_on $corner $cell [{*}$cmd $lib] "$cell $corner [dict get $c label]: $pw ([dict get $c x], [dict get $c y])" $pats
    }
    set e [dict get $c twin]
    set b [dict get [dict get $ok $e] bench]
    edge_run "$cell $corner $e" $e $b [tol_at $kind $b] [list apply {{corner cell set lib v} {
        planted_rows $corner $cell [{*}$set $lib $v]
    }} $corner $cell [dict get $c set] $lib] [base_failed $corner $cell]
    return $c
}

per_cell_corner indep.planted_delays_swapped {
    swap_case $corner $cell time [timing_cands $corner $cell cell_rise cell_fall] "cell_rise and cell_fall of a timing group"
}

per_cell_corner indep.planted_transitions_swapped {
    swap_case $corner $cell time [timing_cands $corner $cell rise_transition fall_transition] "rise_transition and fall_transition of a timing group"
}

per_cell_corner indep.planted_energy_swapped {
    swap_case $corner $cell energy [energy_cands $corner $cell] "rise_power and fall_power of an internal_power group"
}

# A cell whose Liberty has no input pin internal_power group has nothing to
# plant here; the bench then must find no input edge that switches no
# output.
per_cell_corner indep.planted_passive_energy_swapped {
    if {![passive_groups $corner $cell]} {
        set pe [passive_edges $cell $corner]
        check {![llength $pe]} "$cell $corner: no input pin internal_power group, but [llength $pe] input edges switch no output"
        return
    }
    swap_case $corner $cell energy [passive_cands $corner $cell] "rise_power and fall_power of an input pin's internal_power group"
}

# Two states' leakage, the closest apart; and the lowest and the highest.
per_cell_corner indep.planted_leakage_swapped {
    swap_case $corner $cell leak [leak_cands $corner $cell] "leakage of two input states"
    set lib [lib $corner]
    set vals [lmap g [bench::lib::kids [bench::lib::cell $lib $cell] leakage_power] {bench::lib::num $g value}]
    set imin [lsearch -exact $vals [tcl::mathfunc::min {*}$vals]]
    set imax [lsearch -exact $vals [tcl::mathfunc::max {*}$vals]]
    expect_fail_on $corner $cell [leak_swapped $cell $imin $imax $lib] "$cell $corner leakage of states $imin and $imax (lowest, highest) swapped" {{leakage when *}}
}

per_cell_corner indep.planted_caps_range {
    swap_case $corner $cell cap_range [range_cands $corner $cell] "the ends of an input pin's capacitance range"
}

per_cell_corner indep.planted_caps_rise_fall_swapped {
    swap_case $corner $cell cap [capsrf_cands $corner $cell] "rise_capacitance and fall_capacitance of an input pin"
}

# ---------------------------------------------------------------------------
# Further planted copies of each drawn cell's typ Liberty.

per_cell indep.planted_roundtrip_passes {
    # the committed text, written back by the bench's writer, fails on no
    # entry that the committed file passes, and on every one it fails
    set rows [planted_rows typ $cell [lib typ]]
    check {![llength [new_failures $rows [base_failed typ $cell]]]} "round trip: [join [new_failures $rows [base_failed typ $cell]] { | }]"
    check {[lsort [failed_entries $rows]] eq [lsort [base_failed typ $cell]]} "round trip: failures [failed_entries $rows], committed file [base_failed typ $cell]"
}

# The entry must pass on the committed file before a figure is planted on it.
proc must_pass {cell entry} {
    set ok [passing [base_rows typ $cell]]
    check {[dict exists $ok $entry]} "$cell: '$entry' does not pass on the committed file"
}

# A value doubled at the report point: the four tables of the resim_arc's
# group, the first internal_power group of each output, the first of each
# input pin that has one.
per_cell indep.planted_double_each_table {
    set lib [lib typ]
    set tp [arc_path $lib $cell]
    set tag [group_tag $lib $tp]
    foreach k {cell_rise cell_fall rise_transition fall_transition} {
        must_pass $cell "$tag: $k"
        set l2 [bench::lib::edit $lib [concat $tp [list [list $k *]]] [list bench::lib::scale_point $lib $::rs $::rl 2.0]]
        expect_fail_on typ $cell $l2 "$tag $k x2" [list "$tag: $k"]
    }
    set sc [odax::spec cells $cell]
    foreach o [dict get $sc outputs] {
        set p [list [list cell $cell] [list pin $o] {internal_power * 0}]
        set ptag [group_tag $lib $p]
        foreach k {rise_power fall_power} {
            must_pass $cell "$ptag: $k"
            set l2 [bench::lib::edit $lib [concat $p [list [list $k *]]] [list bench::lib::scale_point $lib $::rs $::rl 2.0]]
            expect_fail_on typ $cell $l2 "$ptag $k x2" [list "$ptag: $k"]
        }
    }
    foreach pin [dict get $sc inputs] {
        set pg [bench::lib::get $lib [list [list cell $cell] [list pin $pin]]]
        if {![llength [bench::lib::kids $pg internal_power]]} { continue }
        set p [list [list cell $cell] [list pin $pin] {internal_power * 0}]
        set w [bench::indep::gwhen [bench::lib::get $lib $p]]
        set ptag "$pin (no output switches)[expr {$w ne "" ? " when $w" : ""}]"
        foreach k {rise_power fall_power} {
            must_pass $cell "$ptag: $k"
            set v [bench::lib::at1 [bench::lib::table1 $lib [bench::lib::get $lib [concat $p [list [list $k *]]]]] $::rs]
            expect_fail_on typ $cell [table1_at $p $k $lib [expr {2.0 * $v}]] "$ptag $k x2" [list "$ptag: $k"]
        }
    }
}

# Each input pin's capacitance doubled (a pin whose capacitance already
# fails on the committed file is not planted: it cannot show the plant),
# each leakage group's value doubled, cell_leakage_power doubled.
per_cell indep.planted_double_caps_and_leakage {
    set lib [lib typ]
    set ok [passing [base_rows typ $cell]]
    set n 0
    foreach pin [dict get [odax::spec cells $cell] inputs] {
        if {![dict exists $ok "$pin: capacitance"]} { continue }
        incr n
        set pp [list [list cell $cell] [list pin $pin]]
        set v [bench::lib::num [bench::lib::get $lib $pp] capacitance]
        expect_fail_on typ $cell [attr_at $pp capacitance $lib [expr {2 * $v}]] "$pin capacitance x2" [list "$pin: capacitance"]
    }
    check {$n > 0} "no input pin's capacitance passes on the committed file"
    set gs [bench::lib::kids [bench::lib::cell $lib $cell] leakage_power]
    for {set i 0} {$i < [llength $gs]} {incr i} {
        set g [lindex $gs $i]
        set w [bench::indep::gwhen $g]
        set l2 [attr_at [leak_path $cell $i] value $lib [expr {2 * [bench::lib::num $g value]}]]
        # the mean of the groups then differs from cell_leakage_power too
        expect_fail_on typ $cell $l2 "leakage when $w x2" [list "leakage when $w" "cell_leakage_power = mean of when entries"]
    }
    set c [bench::lib::cell $lib $cell]
    set l2 [attr_at [list [list cell $cell]] cell_leakage_power $lib [expr {2 * [bench::lib::num $c cell_leakage_power]}]]
    expect_fail_on typ $cell $l2 "cell_leakage_power x2" {cell_leakage_power*}
}

# Swapped sense: the when of the resim_arc's group put on another group of
# the same output and input (one of another timing_sense if there is one,
# else the one whose cell_rise at the report point lies furthest) and back
# (the tables stay); the timing_sense of the arc's group flipped.
per_cell indep.planted_swapped_sense {
    set lib [lib typ]
    set tp [arc_path $lib $cell]
    set a [arc_spec $cell]
    set o [dict get $a pin]; set p [dict get $a related_pin]
    set g0 [bench::lib::get $lib $tp]
    set i0 [lindex [lindex $tp 2] 2]
    set s0 [bench::lib::attr $g0 timing_sense]
    set r0 [bench::lib::at [bench::lib::table $lib [bench::lib::kid $g0 cell_rise]] $::rs $::rl]
    set other ""; set far -1
    set n 0
    foreach g [bench::lib::kids [bench::lib::get $lib [list [list cell $cell] [list pin $o]]] timing] {
        if {$n != $i0 && [bench::lib::attr $g related_pin] eq $p && [bench::indep::gwhen $g] ne ""} {
            set d [expr {[bench::lib::attr $g timing_sense] ne $s0 ? 1e9 : abs([bench::lib::at [bench::lib::table $lib [bench::lib::kid $g cell_rise]] $::rs $::rl] - $r0)}]
            if {$d > $far} { set far $d; set other $n }
        }
        incr n
    }
    check {$other ne ""} "$cell: no other timing group of $o from $p with a when"
    set op [list [list cell $cell] [list pin $o] [list timing * $other]]
    set w0 [bench::indep::gwhen $g0]
    set w1 [bench::indep::gwhen [bench::lib::get $lib $op]]
    set l2 [attr_at $op when [attr_at $tp when $lib $w1] $w0]
    expect_fail_on typ $cell $l2 "when of $o from $p ($w0, $w1) swapped" [list "$o<-$p when *"]
    set flip [dict get {positive_unate negative_unate negative_unate positive_unate non_unate positive_unate} $s0]
    set tag [group_tag $lib $tp]
    expect_fail_on typ $cell [attr_at $tp timing_sense $lib $flip] "$tag timing_sense $s0 -> $flip" [list "$tag: timing_sense"]
}

# A group cut: the first timing group and the first internal_power group of
# the first output (the states they held are then named by no group), the
# first leakage_power group.
per_cell indep.planted_group_cut {
    set lib [lib typ]
    set o [lindex [dict get [odax::spec cells $cell] outputs] 0]
    foreach type {timing internal_power} what {{timing arc} internal_power} {
        set l2 [bench::lib::edit $lib [list [list cell $cell] [list pin $o]] [list cut_kid $type 0]]
        expect_fail_on typ $cell $l2 "first $type group of $o cut" [list "$o<-* (*): $what"]
    }
    set l2 [bench::lib::edit $lib [list [list cell $cell]] [list cut_kid leakage_power 0]]
    expect_fail_on typ $cell $l2 "first leakage_power group cut" {*leakage*}
}

# Bench results of one input's edges with its side states in reverse order
# (the results of the first state put for the last, ...).
proc reversed_res {cell pin} {
    set S [sim typ $cell]
    set r [dict get $S res]
    set sides [bench::indep::side_states [dict get $S cell] $pin]
    set n [llength $sides]
    set out $r
    for {set i 0} {$i < $n} {incr i} {
        dict set out [bench::indep::exp_id $pin [lindex $sides $i] $::rs $::rl] \
            [dict get $r [bench::indep::exp_id $pin [lindex $sides [expr {$n - 1 - $i}]] $::rs $::rl]]
    }
    return $out
}

# The least and greatest capacitance over the side states do not depend on
# the order of the states: the bench results of the pin whose rise range
# is widest (of those that pass on the committed file), its side states in
# reverse order, give the same range figures, and the planted "least for
# greatest" still fails.
per_cell indep.caps_range_both_orders {
    set S [sim typ $cell]
    set c [dict get $S cell]; set r [dict get $S res]; set v [dict get $S vdd]
    set lib [lib typ]
    set ok [passing [base_rows typ $cell]]
    set pin ""; set wide -1
    foreach p [dict get [odax::spec cells $cell] inputs] {
        if {![dict exists $ok "$p: rise_capacitance_range greatest"] || ![dict exists $ok "$p: rise_capacitance_range least"]} { continue }
        lassign [bench::lib::numbers [bench::lib::cplx [bench::lib::get $lib [list [list cell $cell] [list pin $p]]] rise_capacitance_range] r] lo hi
        if {$hi - $lo > $wide} { set wide [expr {$hi - $lo}]; set pin $p }
    }
    check {$pin ne ""} "$cell: no pin's rise_capacitance_range passes on the committed file"
    set sw [reversed_res $cell $pin]
    set a [bench::indep::check_caps $lib $cell $c $r $v $::rs $::rl]
    set b [bench::indep::check_caps $lib $cell $c $sw $v $::rs $::rl]
    set n 0
    foreach ra $a rb $b {
        if {[string match "$pin: *range*" [dict get $ra entry]]} {
            incr n
            check {[dict get $ra bench] == [dict get $rb bench]} "[dict get $ra entry]: [dict get $ra bench] then [dict get $rb bench]"
        }
    }
    check {$n == 4} "$n range rows for pin $pin, expected 4"
    # the states give different capacitances, so that the order could matter
    set cs {}
    foreach sd [bench::indep::side_states $c $pin] {
        foreach e [bench::indep::events $c $r $v $pin $sd $::rs $::rl] {
            if {[dict get $e inedge] eq "rise"} { lappend cs [dict get $e cap]; break }
        }
    }
    check {[tcl::mathfunc::max {*}$cs] > [tcl::mathfunc::min {*}$cs]} "pin $pin: every state gives the same capacitance ($cs)"
    set pp [list [list cell $cell] [list pin $pin]]
    lassign [bench::lib::numbers [bench::lib::cplx [bench::lib::get $lib $pp] rise_capacitance_range] r] lo hi
    set l2 [range_at $pp rise_capacitance_range $lo $lo $lib]
    foreach res [list $r $sw] order {given reversed} {
        set f [new_failures [bench::indep::check_caps $l2 $cell $c $res $v $::rs $::rl] [base_failed typ $cell]]
        check {[llength $f] == 1 && [string match "$pin: rise_capacitance_range greatest*" [lindex $f 0]]} "$order: least for greatest: $f"
    }
}

# The greatest delay and transition over the side states, on unequal data
# in both orders: a copy in which the resim_arc's output from its input is
# one group without a when (the group of that output and input whose
# cell_rise and cell_fall at the report point sum least, its when taken
# off, its timing_sense put to what the edges give, the others cut) covers
# every side state, so the bench takes the greatest of them; the bench
# results of the input with its side states in reverse order give the same
# figures.  Returns {rows-given rows-reversed tag want sense}, want: dict
# "{delay|slew} {rise|fall}" -> the figures of every state.
proc merged_arc_rows {cell} {
    set S [sim typ $cell]
    set c [dict get $S cell]; set r [dict get $S res]; set v [dict get $S vdd]
    set lib [lib typ]
    set a [arc_spec $cell]
    check {$a ne ""} "$cell: no resim_arc entry in the specification"
    set o [dict get $a pin]; set p [dict get $a related_pin]
    set keep ""; set least ""
    set n 0
    foreach g [bench::lib::kids [bench::lib::get $lib [list [list cell $cell] [list pin $o]]] timing] {
        if {[bench::lib::attr $g related_pin] eq $p} {
            set sum 0.0
            foreach k {cell_rise cell_fall} { set sum [expr {$sum + [bench::lib::at [bench::lib::table $lib [bench::lib::kid $g $k]] $::rs $::rl]}] }
            if {$least eq "" || $sum < $least} { set least $sum; set keep $n }
        }
        incr n
    }
    set want {}
    set pos 0; set neg 0
    foreach sd [bench::indep::side_states $c $p] {
        foreach e [bench::indep::events $c $r $v $p $sd $::rs $::rl] {
            if {[dict get $e out] ne $o} { continue }
            dict lappend want "delay [dict get $e outdir]" [dict get $e delay]
            dict lappend want "slew [dict get $e outdir]" [dict get $e slew]
            if {[dict get $e inedge] eq [dict get $e outdir]} { incr pos } else { incr neg }
        }
    }
    set sense [expr {$neg == 0 ? "positive_unate" : ($pos == 0 ? "negative_unate" : "non_unate")}]
    set l2 [bench::lib::edit $lib [list [list cell $cell] [list pin $o] [list timing * $keep]] [list apply {{sense g} {
        set at {}
        foreach x [dict get $g attrs] { if {[lindex $x 0] ni {when sdf_cond}} { lappend at $x } }
        dict set g attrs $at
        return [bench::lib::set_attr timing_sense $sense $g]
    }} $sense]]
    set l2 [bench::lib::edit $l2 [list [list cell $cell] [list pin $o]] [list apply {{p keep g} {
        set kids {}
        set j 0
        foreach k [dict get $g kids] {
            if {[dict get $k type] eq "timing"} {
                set drop [expr {$j != $keep && [bench::lib::attr $k related_pin] eq $p}]
                incr j
                if {$drop} { continue }
            }
            lappend kids $k
        }
        dict set g kids $kids
        return $g
    }} $p $keep]]
    set out {}
    foreach res [list $r [reversed_res $cell $p]] {
        lappend out [bench::indep::check_timing $l2 $cell $c $res $v $::rs $::rl]
    }
    return [list {*}$out "$o<-$p" $want $sense]
}

# kinds: {delay cell} or {slew transition}
proc greatest_both_orders {cell what kind} {
    lassign [merged_arc_rows $cell] given reversed tag want sense
    foreach d {rise fall} {
        set l [dict get $want "$what $d"]
        check {[tcl::mathfunc::max {*}$l] > [tcl::mathfunc::min {*}$l]} "$tag $d: every state gives the same $what ($l): the order cannot be seen"
    }
    foreach rows [list $given $reversed] order {given reversed} {
        set got {}
        foreach row $rows {
            foreach d {rise fall} {
                set k [expr {$kind eq "cell" ? "cell_$d" : "${d}_transition"}]
                if {[dict get $row entry] eq "$tag: $k"} { dict set got $d [dict get $row bench] }
            }
            if {[dict get $row entry] eq "$tag: timing_sense"} {
                check {[dict get $row bench] eq $sense} "$order: bench sense [dict get $row bench], the edges give $sense"
            }
        }
        foreach d {rise fall} {
            check {[dict exists $got $d]} "$order: no $tag $kind row for $d"
            check {[dict get $got $d] == [tcl::mathfunc::max {*}[dict get $want "$what $d"]]} \
                "$order: $tag $d $what [dict get $got $d], greatest of [dict get $want "$what $d"]"
        }
    }
    return [list $given $reversed $tag]
}

per_cell indep.greatest_delay_both_orders {
    lassign [greatest_both_orders $cell delay cell] given reversed tag
    # the copy holds the figures of the group that sums least, under the
    # greatest: a delay row of the merged group fails in either order
    foreach rows [list $given $reversed] order {given reversed} {
        set f [lmap r $rows {expr {![dict get $r ok] && [string match "$tag: cell_*" [dict get $r entry]] ? [dict get $r entry] : [continue]}}]
        check {[llength $f] > 0} "$order: the least group's figures passed for the greatest"
    }
}

per_cell indep.greatest_transition_both_orders {
    greatest_both_orders $cell slew transition
}

# ---------------------------------------------------------------------------
# f) The specification's bench tolerances, each side and each term, on every
# drawn cell at typ.  Where the limit is the larger of a relative and an
# absolute term, each term is tested where it is the larger one, with a
# margin that makes the just-inside case fail if the other term were
# applied alone.  The simulations are the ones of the cases above (no new
# ngspice run): planted figures are a copy of the Liberty text, or the
# bench results fed to the comparison procs, changed in one place.

proc planted_cmd {cell set lib {res {}} {leak {}}} {
    return [list apply {{cell set lib res leak v} {
        planted_rows typ $cell [{*}$set $lib $v] $res $leak
    }} $cell $set $lib $res $leak]
}

# Delays and transitions, relative term (resim_rel) the larger: the
# resim_arc's group at the report point.
per_cell indep.tol_time_rel_point {
    set lib [lib typ]
    set tp [arc_path $lib $cell]
    set tag [group_tag $lib $tp]
    set base [base_rows typ $cell]
    foreach kind {cell_rise cell_fall rise_transition fall_transition} {
        must_pass $cell "$tag: $kind"
        set b [bench_of $base "$tag: $kind"]
        set tr [expr {[spec_tol resim_rel] * abs($b)}]
        set ta [spec_tol resim_abs_ns]
        check {0.99 * $tr > $ta} "$tag $kind: bench $b ns, the relative term $tr is not the larger"
        edge_run "$cell $tag $kind (relative term)" "$tag: $kind" $b $tr [planted_cmd $cell [list table_at $tp $kind] $lib] [base_failed typ $cell]
    }
}

# Delays and transitions, absolute term (resim_abs_ns) the larger, over
# the whole table of the resim_arc at typ, for each of its four tables
# (cell_rise, cell_fall, rise_transition, fall_transition): at the table's
# least figure, the Liberty entry planted around the bench figure where the
# absolute term is the larger for it; where it is not (every figure of
# odax_fapn_1's S<-A when B&!CI lies above 0.04 ns), the bench's figures of
# that point and output edge are planted at 20 ps first and the Liberty
# entry around them.
per_cell indep.tol_time_abs_table {
    set lib [lib typ]
    set tp [arc_path $lib $cell]
    set base [table_rows typ $lib $cell]
    set ta [spec_tol resim_abs_ns]
    set S [sim typ $cell]
    set a [arc_spec $cell]
    set o [dict get $a pin]; set p [dict get $a related_pin]
    set sides [bench::indep::when_states [dict get $S cell] $p [dict get $a when]]
    foreach kind {cell_rise cell_fall rise_transition fall_transition} {
        set pick ""
        foreach r $base {
            if {[regexp "^.*: $kind s=(\\S+) l=(\\S+)\$" [dict get $r entry] -> s l]} {
                if {$pick eq "" || [dict get $r bench] < [dict get $pick bench]} { set pick $r; set ps $s; set pl $l }
            }
        }
        check {$pick ne ""} "no $kind row in the table"
        check {[dict get $pick ok]} "[dict get $pick entry] fails on the committed file"
        set b [dict get $pick bench]
        set res {}
        if {[spec_tol resim_rel] * abs($b) >= 0.99 * $ta} {
            # the bench side planted at 20 ps at this point
            set res [dict get [table_sim typ $cell] res]
            set dir [expr {[string match *rise* $kind] ? "rise" : "fall"}]
            set field [expr {[string match cell_* $kind] ? "delay_ns" : "slew_ns"}]
            set n 0
            foreach sd $sides {
                set id [bench::indep::exp_id $p $sd $ps $pl]
                foreach e {rise fall} {
                    if {[dict exists $res $id $e out $o dir] && [dict get $res $id $e out $o dir] eq $dir} {
                        dict set res $id $e out $o $field 0.02
                        incr n
                    }
                }
            }
            check {$n > 0} "$kind s=$ps l=$pl: no $dir edge of $o to plant"
            set b 0.02
            check {[spec_tol resim_rel] * $b < 0.99 * $ta} "20 ps: the absolute term is not the larger"
            set what "$cell $kind s=$ps l=$pl on planted 20 ps bench figures (absolute term)"
        } else {
            set what "$cell $kind s=$ps l=$pl (absolute term)"
        }
        set cmd [list apply {{lib cell tp kind s l res v} {
            set l2 [bench::lib::edit $lib [concat $tp [list [list $kind *]]] [list set_point $lib $s $l $v]]
            table_rows typ [bench::lib::parse [bench::lib::write [cell_lib $l2 $cell]]] $cell $res
        }} $lib $cell $tp $kind $ps $pl $res]
        edge_run $what [dict get $pick entry] $b $ta $cmd
    }
}

# The absolute term through the bench's check_timing at the report point:
# the bench delays of the resim_arc's rising output planted at 20 ps, the
# Liberty's cell_rise of that group put around them.
per_cell indep.tol_time_abs_point_planted_bench {
    set S [sim typ $cell]
    set lib [lib typ]
    set tp [arc_path $lib $cell]
    set tag [group_tag $lib $tp]
    set a [arc_spec $cell]
    set o [dict get $a pin]; set p [dict get $a related_pin]
    set res [dict get $S res]
    set n 0
    foreach sd [bench::indep::when_states [dict get $S cell] $p [dict get $a when]] {
        set id [bench::indep::exp_id $p $sd $::rs $::rl]
        foreach e {rise fall} {
            if {[dict exists $res $id $e out $o dir] && [dict get $res $id $e out $o dir] eq "rise"} {
                dict set res $id $e out $o delay_ns 0.02
                incr n
            }
        }
    }
    check {$n > 0} "$tag: no rising edge of $o"
    set b 0.02
    set ta [spec_tol resim_abs_ns]
    check {[spec_tol resim_rel] * $b < 0.99 * $ta} "20 ps: the absolute term is not the larger"
    edge_run "$cell $tag cell_rise on planted 20 ps bench delays (absolute term)" "$tag: cell_rise" $b $ta \
        [planted_cmd $cell [list table_at $tp cell_rise] $lib $res] [base_failed typ $cell]
}

# Internal energy, relative term (indep_energy_rel) the larger: both edges
# of the output internal_power group whose lesser bench figure is the
# greatest (of those that pass on the committed file).
per_cell indep.tol_energy_rel {
    set lib [lib typ]
    set base [base_rows typ $cell]
    set ok [passing $base]
    set ea [dict get [spec_tol liberty_abs] energy]
    set best ""; set bv ""
    foreach c [energy_cands typ $cell] {
        lassign [dict get $c entries] e1 e2
        set m [expr {min(abs([bench_of $base $e1]), abs([bench_of $base $e2]))}]
        if {$bv eq "" || $m > $bv} { set bv $m; set best $c }
    }
    check {$best ne ""} "$cell: no internal_power group passes on the committed file"
    regexp {^(.*): rise_power$} [lindex [dict get $best entries] 0] -> tag
    set p [lindex [dict get $best set] 1]
    foreach kind {rise_power fall_power} {
        set b [bench_of $base "$tag: $kind"]
        set tr [expr {[spec_tol indep_energy_rel] * abs($b)}]
        check {0.99 * $tr > $ea} "$tag $kind: bench $b pJ, the relative term $tr is not the larger"
        edge_run "$cell $tag $kind (relative term)" "$tag: $kind" $b $tr [planted_cmd $cell [list table_at $p $kind] $lib] [base_failed typ $cell]
    }
}

# Internal energy, the floor (liberty_abs energy) the larger: the bench
# charges of the edges of one output internal_power group's direction
# (the first, in file order, whose edges switch that output alone) are
# planted to give 1 fJ, and the Liberty's figure of that group is put
# around it.
per_cell indep.tol_energy_floor_planted_bench {
    set S [sim typ $cell]
    set c [dict get $S cell]; set vdd [dict get $S vdd]; set res [dict get $S res]
    set lib [lib typ]
    set ok [passing [base_rows typ $cell]]
    set pick ""
    foreach o [dict get $c outputs] {
        set n 0
        foreach g [bench::lib::kids [bench::lib::get $lib [list [list cell $cell] [list pin $o]]] internal_power] {
            set pp [list [list cell $cell] [list pin $o] [list internal_power * $n]]
            incr n
            set pin [bench::lib::attr $g related_pin]
            set tag [group_tag $lib $pp]
            foreach d {rise fall} {
                if {$pick ne "" || ![dict exists $ok "$tag: ${d}_power"]} { continue }
                set hits {}
                set alone 1
                foreach sd [bench::indep::when_states $c $pin [bench::indep::gwhen $g]] {
                    foreach e [bench::indep::events $c $res $vdd $pin $sd $::rs $::rl] {
                        if {[dict get $e out] eq $o && [dict get $e outdir] eq $d} {
                            lappend hits [list [bench::indep::exp_id $pin $sd $::rs $::rl] [dict get $e inedge]]
                            if {[dict get $e nswitch] != 1} { set alone 0 }
                        }
                    }
                }
                if {[llength $hits] && $alone} { set pick [list $pp $tag $d $hits $pin] }
            }
        }
    }
    check {$pick ne ""} "$cell: no internal_power direction whose edges switch its output alone"
    lassign $pick pp tag d hits pin
    # energy = vdd (qdd + qss) / 2 - 1/2 C vdd^2 for the one switching output
    set q [expr {(0.001 + 0.5 * $::rl * $vdd * $vdd) / ($vdd * 1e12)}]
    foreach h $hits {
        lassign $h id ed
        dict set res $id $ed qdd_c $q
        dict set res $id $ed qss_c $q
    }
    set rows [bench::indep::check_power $lib $cell $c $res $vdd $::rs $::rl]
    set b [bench_of $rows "$tag: ${d}_power"]
    check {abs($b - 0.001) < 1e-9} "planted energy $b pJ, not 1 fJ"
    set ea [dict get [spec_tol liberty_abs] energy]
    check {[spec_tol indep_energy_rel] * abs($b) < 0.99 * $ea} "1 fJ: the floor is not the larger"
    edge_run "$cell $tag ${d}_power on a planted 1 fJ bench energy (floor)" "$tag: ${d}_power" $b $ea \
        [planted_cmd $cell [list table_at $pp ${d}_power] $lib $res] [base_failed typ $cell]
}

# Input capacitance: indep_cap_rel and indep_cap_range_rel have no absolute
# term, so both sides of the relative term are tested, on a plain attribute
# (capacitance, indep_cap_rel) and a range end (rise_capacitance_range
# greatest, indep_cap_range_rel) of the first input pin whose rows pass on
# the committed file.
per_cell indep.tol_cap_rel {
    set lib [lib typ]
    set base [base_rows typ $cell]
    set ok [passing $base]
    set pin ""
    foreach p [dict get [odax::spec cells $cell] inputs] {
        if {$pin eq "" && [dict exists $ok "$p: capacitance"] && [dict exists $ok "$p: rise_capacitance_range greatest"]} { set pin $p }
    }
    check {$pin ne ""} "$cell: no input pin's capacitance passes on the committed file"
    set pp [list [list cell $cell] [list pin $pin]]
    set b [bench_of $base "$pin: capacitance"]
    edge_run "$cell $pin capacitance" "$pin: capacitance" $b [expr {[spec_tol indep_cap_rel] * abs($b)}] \
        [planted_cmd $cell [list attr_at $pp capacitance] $lib] [base_failed typ $cell]
    set b [bench_of $base "$pin: rise_capacitance_range greatest"]
    lassign [bench::lib::numbers [bench::lib::cplx [bench::lib::get $lib $pp] rise_capacitance_range] r] lo hi
    edge_run "$cell $pin rise_capacitance_range greatest" "$pin: rise_capacitance_range greatest" $b [expr {[spec_tol indep_cap_range_rel] * abs($b)}] \
        [planted_cmd $cell [list range_hi_at $pp rise_capacitance_range $lo] $lib] [base_failed typ $cell]
}

proc set_leak_values {cell lib vals} {
    set i 0
    foreach v $vals {
        set lib [attr_at [leak_path $cell $i] value $lib $v]
        incr i
    }
    return $lib
}

# Leakage per input state: indep_leak_rel has no absolute term, so both
# sides of the relative term are tested, for each state's group (a state's
# value off by the tolerance moves the mean of the groups by a share of it,
# inside liberty_rel, so the state's row alone fails).
per_cell indep.tol_leak_state_rel {
    set lib [lib typ]
    set base [base_rows typ $cell]
    set n [llength [bench::lib::kids [bench::lib::cell $lib $cell] leakage_power]]
    check {$n == (1 << [llength [dict get [odax::spec cells $cell] inputs]])} "$n leakage_power groups, expected one per input state"
    for {set i 0} {$i < $n} {incr i} {
        set entry "leakage when [bench::indep::gwhen [bench::lib::get $lib [leak_path $cell $i]]]"
        set b [bench_of $base $entry]
        edge_run "$cell $entry" $entry $b [expr {[spec_tol indep_leak_rel] * abs($b)}] \
            [planted_cmd $cell [list attr_at [leak_path $cell $i] value] $lib] [base_failed typ $cell]
    }
}

# cell_leakage_power against the mean of the bench's states (indep_leak_rel,
# no absolute term: both sides of the relative term).  So that this row
# alone fails, each state's group is moved toward the planted side by 0.75
# times the tolerance (inside it), which keeps cell_leakage_power within
# liberty_rel of the mean of the groups.
per_cell indep.tol_cell_leakage_rel {
    set lib [lib typ]
    set base [base_rows typ $cell]
    set n [llength [bench::lib::kids [bench::lib::cell $lib $cell] leakage_power]]
    set bs {}
    for {set i 0} {$i < $n} {incr i} {
        lappend bs [bench_of $base "leakage when [bench::indep::gwhen [bench::lib::get $lib [leak_path $cell $i]]]"]
    }
    set b [bench_of $base cell_leakage_power]
    set tl [spec_tol indep_leak_rel]
    set t [expr {$tl * abs($b)}]
    set m [expr {0.75 * $tl}]
    check {(1.01 * $tl - $m) + $m * $tl < [spec_tol liberty_rel] * (1 - $m)} \
        "the specification's indep_leak_rel and liberty_rel leave no room for this plant"
    foreach side {above below} sgn {1 -1} {
        set moved [set_leak_values $cell $lib [lmap x $bs {expr {$x * (1 + $sgn * $m)}}]]
        set cmd [planted_cmd $cell [list attr_at [list [list cell $cell]] cell_leakage_power] $moved]
        foreach c [edge_cases $b $t] {
            lassign $c cside k verdict v
            if {$cside ne $side} { continue }
            set rows [{*}$cmd $v]
            set w "$cell cell_leakage_power: Liberty $side the bench by $k x the specification's tolerance"
            planted_row $rows cell_leakage_power $v $b $w
            set f [new_failures $rows [base_failed typ $cell]]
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
# committed figures.  Absolute term: the bench's states and the Liberty's
# groups scaled together to a mean of 40 pW, where liberty_rel gives 0.4 pW
# and liberty_abs 0.5 pW.  A cell_leakage_power that far from the mean of
# the groups is also further than indep_leak_rel from the bench's mean (the
# groups agree with the bench's states within it), so the row against the
# bench's mean (cell_leakage_power, judged by the case above) is left out of
# the verdict here; the case checks that it fails with the planted row
# just past the limit.
per_cell indep.tol_leak_mean_of_when_terms {
    set S [sim typ $cell]
    set lib [lib typ]
    set entry "cell_leakage_power = mean of when entries"
    set n [llength [bench::lib::kids [bench::lib::cell $lib $cell] leakage_power]]
    set lv {}
    for {set i 0} {$i < $n} {incr i} { lappend lv [bench::lib::num [bench::lib::get $lib [leak_path $cell $i]] value] }
    set la [dict get [spec_tol liberty_abs] leakage]
    set cmd {apply {{cell lib leak v} {
        set rows [planted_rows typ $cell [attr_at [list [list cell $cell]] cell_leakage_power $lib $v] {} $leak]
        set out {}
        foreach r $rows {
            if {[dict get $r entry] eq "cell_leakage_power"} { set ::bench_mean_row $r; continue }
            lappend out $r
        }
        return $out
    }}}
    # relative term
    set b [expr {[tcl::mathop::+ {*}$lv] / double($n)}]
    set tr [expr {[spec_tol liberty_rel] * abs($b)}]
    check {0.99 * $tr > $la} "mean $b pW: the relative term is not the larger"
    edge_run "$cell $entry (relative term)" $entry $b $tr [list {*}$cmd $cell $lib [dict get $S leak]] [base_failed typ $cell]
    # absolute term
    set k [expr {40.0 / $b}]
    set leak {}
    dict for {key d} [dict get $S leak] { dict set leak $key [dict replace $d power_pw [expr {[dict get $d power_pw] * $k}]] }
    set lv2 [lmap x $lv {expr {$x * $k}}]
    set l2 [set_leak_values $cell $lib $lv2]
    set b [expr {[tcl::mathop::+ {*}$lv2] / double($n)}]
    check {[spec_tol liberty_rel] * abs($b) < 0.99 * $la} "mean $b pW: the absolute term is not the larger"
    edge_run "$cell $entry (absolute term)" $entry $b $la [list {*}$cmd $cell $l2 $leak] [base_failed typ $cell]
    # the row left out fails with the plant just past the limit
    set ::bench_mean_row ""
    {*}$cmd $cell $l2 $leak [expr {$b + 1.01 * $la}]
    check {$::bench_mean_row ne "" && ![dict get $::bench_mean_row ok]} "cell_leakage_power 1.01 x liberty_abs from the mean of the groups passed against the bench's mean"
}

# Garbled or missing Liberty text.
per_cell indep.garbled_liberty_fails {
    set lib [lib typ]
    set txt [bench::lib::write [cell_lib $lib $cell]]
    # a closing brace cut
    set i [string last "\}" $txt]
    must_raise { bench::lib::parse [string replace $txt $i $i ""] }
    # a value made unreadable
    set j [string first "values" $txt]
    set k [string first "\"" $txt $j]
    set bad [string replace $txt [expr {$k + 1}] [expr {$k + 1}] "#"]
    must_raise { point_rows typ [bench::lib::parse $bad] $cell }
    # a timing table cut out of the resim_arc's group
    set tp [arc_path $lib $cell]
    set l2 [bench::lib::edit $lib $tp {apply {{g} {
        dict set g kids [lrange [dict get $g kids] 1 end]
        return $g
    }}}]
    set msg [must_raise { table_rows typ $l2 $cell }]
    check {[string match "*liberty:*" $msg]} "a table cut: the failure is not the reader's: $msg"
    # the last output's pin group cut
    set o [lindex [dict get [odax::spec cells $cell] outputs] end]
    set l3 [bench::lib::edit $lib [list [list cell $cell]] [list apply {{o g} {
        set keep {}
        foreach k [dict get $g kids] { if {!([dict get $k type] eq "pin" && [dict get $k args] eq $o)} { lappend keep $k } }
        dict set g kids $keep
        return $g
    }} $o]]
    must_raise { point_rows typ $l3 $cell }
    # the file missing
    must_raise { bench::lib::load [file join $::benchdir no_such.lib] }
    # sta on a garbled file
    set sc [odax::spec cells $cell]
    set gf [writes $cell/garbled.lib [string replace $txt $i $i ""]]
    must_raise { bench::sta::check $gf $cell [dict get $sc inputs] [dict get $sc outputs] [file join $::simdir $cell sta_garbled] $::rs $::rl }
}

# ---------------------------------------------------------------------------
# g) Edges that switch no output, beyond what the drawn odax_csmx_1 gives
# (its own groups are compared in b and planted above): odax_csmx_1 of the
# specification (X = S ? D1 : D0, CO = S ? C1 : C0) with bench results made
# up here at the report point, and a Liberty of that cell written from them
# by the characteriser's writer (tcl/odax/liberty.tcl; the bench reads it
# with its own reader).  Made up: input charge of 3 fF on a switching edge
# and 1.5 fF on one that switches none; the internal energy of an edge that
# switches no output (pJ) a base for its input and edge (rise/fall: D0
# 0.012/0.009, D1 0.0124/0.0094, C0 0.0128/0.0098, C1 0.0132/0.0102, S
# 0.001/0.0008) plus 0.00002 for each of its states before this one; the
# Liberty's tables hold these at the report slew and twice them at the
# other slews.
source [file join $::t::root tcl odax liberty.tcl]

set ::mx odax_csmx_1
set ::mx_base {D0 {0.012 0.009} D1 {0.0124 0.0094} C0 {0.0128 0.0098} C1 {0.0132 0.0102} S {0.001 0.0008}}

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
    check {abs($b - 0.012) < 1e-12} "D0 first state rise: bench $b, made up 0.012"
    # D0's capacitance: 8 states at 3 fF, 8 at 1.5 fF
    check {abs([bench_of $rows "D0: rise_capacitance"] - 0.00225) < 1e-12} "D0 rise_capacitance [bench_of $rows {D0: rise_capacitance}]"
    check {abs([bench_of $rows "D0: rise_capacitance_range least"] - 0.0015) < 1e-12} "D0 least"
}

# indep_energy_rel, relative term the larger (energies of 9 fJ and more),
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
            set tr [expr {[spec_tol indep_energy_rel] * abs($b)}]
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
