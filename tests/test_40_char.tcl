# The characterisation step (tcl/odax/char.tcl, liberty.tcl, verilog.tcl),
# which characterises every drawn cell (odax::built_cells) in one run:
# - char at the CI corners (typ and slow) in a project copy regenerates each
#   committed Liberty file within the specification's tolerance, and its
#   points file (every figure of every table point, one line each) holds
#   the figures of the Liberty file it wrote and no other;
# - the reference mode (-reference: a fine fixed step, ngspice's default
#   tolerances) at the same corners in a second copy, run at the same time,
#   simulates the specification's fixed sample of table points alone (its
#   `ref_sample`: the table's four corners and the report point), writes no
#   Liberty and no committed file, and every figure of its points file
#   (delay, transition, energy and input capacitance of every transition of
#   every cell at each sampled point, leakage of every input state) agrees
#   with the default run's same figure within the same tolerance
#   (odax::char::compare_points; one case for all figures, one for each
#   kind); it needs at least four times the default mode's solver
#   iterations a transient for every cell (counts that ngspice reports over
#   the transients of the session's deck, not seconds; planted counts just
#   past that limit on each count and each side, one cell short, missing
#   and cut lines fail).  Reference over default a transient, measured on
#   the tree that brought in the sample, before its commit (`tclsh
#   bin/odax.tcl char -corner C -jobs 1`, with and without -reference, C typ
#   and slow, the four drawn cells, the four runs side by side pinned to
#   CPUs 0-3): typ odax_ha_1 7.58, odax_fa_1 7.41, odax_fapn_1 6.77,
#   odax_xor3_1 7.61; slow 8.04, 7.85, 7.20, 8.13 (the default mode 1087 to
#   1307 iterations a transient over all 49 table points, the reference
#   8671 to 8959 over the five sampled ones).  In the same runs, and in the
#   two timed runs of this file below, every delay, transition, energy and
#   leakage figure agreed; seven input-capacitance figures, all on a falling
#   input edge at the sampled point of least slew and greatest load (0.0186
#   ns, 0.3 pF), were off by 1.00 to 1.27 times the limit (typ: odax_ha_1 A
#   and B, odax_xor3_1 C in two states; slow: odax_fa_1 CI, odax_xor3_1 A
#   and B), so char.reference_mode_agrees and its capacitance case failed.
#   The Liberty files publish the mean and the least and greatest of these
#   figures over every state, slew and load, which the full-table
#   comparison that this replaces judged and passed;
# - the points comparison on planted copies of a reference run's points
#   file (tests/cases/char_points_typ.txt): a figure of each kind (delay,
#   transition, energy, capacitance, leakage) at one sampled point just past
#   and just inside its limit on each side, at the file's own figure and
#   with each term of the limit (relative and absolute) ruling; a figure
#   missing from either file, a sampled point missing, a reference figure
#   off the sample; garbled lines, non-finite values, empty files and a
#   missing file fail; the specification's sample lies on the axes, and a
#   pair off them in a copy of the specification fails char (one line,
#   exit 1);
# - -jobs 1 and -jobs 3 on three cells (odax_ha_1 and two copies of it under
#   made-up names, in a copy whose specification has a 3 x 3 table and in
#   which the other drawn cells' layouts are removed) give byte-identical
#   Liberty files, and the runner of side-by-side sessions reports each
#   command's own exit code, its time-out and a folder it cannot enter;
# - the comparison itself on planted copies of the committed file: a figure of
#   each kind just past and just inside its limit on each side, each term of
#   the limit (relative and absolute), one table entry changed among equal
#   ones, a missing timing group, a missing leakage group, a changed
#   condition, a garbled file; for every drawn cell, a delay halved
#   (tests/cases/<cell>/char_delay_halved.patch) is the one difference found,
#   at the cell, arc and table entry that the patch's header names;
# - for every drawn cell: the committed Liberty files hold its area, a
#   leakage group per input state, and the timing and power groups (related
#   pin, when, sense) that the specification's function calls for, worked
#   out here from the function (tests/bench/liberty.tcl's evaluator, not the
#   characteriser's), their when over the side inputs of the group's pin
#   (the other inputs of the outputs whose function reads it), and an
#   internal_power group of the input pin for each input and each state of
#   its side inputs in which no output switches (odax_csmx_1's alone among
#   the drawn cells; its expectation is also written out by hand); the
#   characteriser's plan switches the same outputs and lists the same
#   edges that switch none;
#   verilog/odax.v equals the model regenerated from the committed Liberty
#   files and the cell's path delays equal the Liberty values; OpenSTA reads
#   each committed Liberty file with no error or warning, and its worst
#   arrival through the cell equals the Liberty's greatest delay; iverilog
#   compiles the model;
# - edges that switch no output, on made-up session results for
#   odax_csmx_1 (no layout yet): their energy and input charge in the
#   Liberty data, an output off its value just past and just inside the
#   settling limit on each side; the Liberty text written from them read
#   back, compared (an energy just past and just inside its limit, each
#   term; a group missing or extra, a changed when, the template missing),
#   read by OpenSTA with no error or warning, and left out of the Verilog
#   model;
# - the greatest/least selections on unequal inputs in both orders; the
#   worst-case patterns of made-up groups, in both orders of the groups,
#   and of groups whose when leaves inputs out (every pattern of those
#   inputs taken);
# - the result-file parser on missing, garbled and non-finite values, the
#   solver-count reader on a log without counts;
# - on odax_ha_1 alone (in copies where it is the only drawn cell): wrong
#   corner, bad temperature, bad -jobs, missing ngspice, missing netlist or
#   LEF, a netlist with its pins out of order or a device model it cannot
#   load: one line on stderr, exit 1, committed files untouched.
# The four runs of char.regenerated_within_tolerance take each -jobs from
# the CPUs this process may use (odax::cpus): half of them each, rounded
# up (the four runs together then keep twice as many sessions as CPUs, so
# that none is idle while the longer default runs end), at least 1 and at
# most the number of drawn cells.  Run time with the five drawn cells
# (`/usr/bin/time taskset -c 2-7 tclsh tests/run.tcl -jobs 6
# test_40_char` on the tree of 5b401e1, beside the other lanes' files run
# the same way, so that CPUs 2-7 of the 8-CPU machine were busy): 26 min 42
# s, 3737 s of CPU time (user and system); tests/run.tcl's CPU time of
# char.regenerated_within_tolerance was 3621 s.
# lane: char 9 (tests/run.tcl: the files of a lane run one after another,
#   lanes side by side; here: its own copies)
source [file join $::t::root tcl odax char.tcl]
source [file join $::t::root tests bench liberty.tcl]

set cell odax_ha_1
set pex [file join $::t::root build cells $cell ${cell}_pex.spice]

proc lib_path {dir corner} {
    return [file join $dir lib odax_[odax::libname $corner].lib]
}
# The points file of a char run (every simulated figure, one line each):
# the reference run's (ref_path) and the default run's (def_points).
proc ref_path {dir corner} {
    set n [odax::libname $corner]
    return [file join $dir build char $n-reference points.txt]
}
proc def_points {dir corner} {
    return [file join $dir build char [odax::libname $corner] points.txt]
}

# "<cell>: ngspice session S s, P time points, I solver iterations" lines
# of a char run's output: dict cell -> iterations.
proc iterations {out} {
    set d {}
    foreach {- c n} [regexp -all -inline -line {^odax char: (\S+): ngspice session [0-9.]+ s, \d+ time points, (\d+) solver iterations$} $out] {
        dict set d $c $n
    }
    return $d
}

# "<cell>: T transients, X solver iterations a transient" lines with the
# session lines above: dict cell -> the session's solver iterations over
# its transients, for the cells that have both lines and T > 0.
proc per_transient {out} {
    set its [iterations $out]
    set d {}
    foreach {- c t} [regexp -all -inline -line {^odax char: (\S+): (\d+) transients, [0-9.]+ solver iterations a transient$} $out] {
        if {[dict exists $its $c] && $t > 0} {
            dict set d $c [expr {double([dict get $its $c]) / $t}]
        }
    }
    return $d
}

# ---------------------------------------------------------------------------
# The real runs: both CI corners in the default mode in one copy and in the
# reference mode in another, all four at once.
set ::runs {}
set ::refdiffs {}
test char.regenerated_within_tolerance {
    set d [copy_with_pex char_regen]
    set dr [copy_with_pex char_ref]
    set before [sums $::t::root {lib verilog}]
    set rbefore [sums $dr {lib verilog}]
    set pipes {}
    set n [llength [odax::built_cells]]
    set cpus [odax::cpus]
    set jd [expr {max(1, min($n, ($cpus + 1) / 2))}]
    set jr [expr {max(1, min($n, ($cpus + 1) / 2))}]
    puts "char runs: $n cells, $cpus CPUs: default -jobs $jd, reference -jobs $jr"
    foreach corner [odax::spec ci_corners] {
        check {[file isfile [lib_path $::t::root $corner]]} "no committed Liberty for $corner"
        lappend pipes default,$corner [open "|[list [info nameofexecutable] [file join $d bin odax.tcl] char -corner $corner -jobs $jd] 2>@1" r]
        lappend pipes reference,$corner [open "|[list [info nameofexecutable] [file join $dr bin odax.tcl] char -corner $corner -jobs $jr -reference] 2>@1" r]
    }
    set outs {}
    foreach {k p} $pipes {
        set txt [read $p]
        set rc [catch {close $p} msg]
        dict set outs $k [list $rc $txt]
    }
    set ::runs [dict create dir $d refdir $dr outs $outs rbefore $rbefore]
    foreach corner [odax::spec ci_corners] {
        lassign [dict get $outs default,$corner] rc txt
        check {$rc == 0} "char -corner $corner failed: [string trim $txt]"
        check {[regexp {worst-case \(greatest\) delay [0-9.]+ ns} $txt]} "char $corner reported no worst-case delay"
        set diffs [odax::liberty::compare_files [lib_path $::t::root $corner] [lib_path $d $corner]]
        check {[llength $diffs] == 0} "$corner: [llength $diffs] figures off: [join [lrange $diffs 0 2] {; }]"
    }
    # the copy's model was regenerated from its new files
    check {[odax::read_file [file join $d verilog odax.v]] eq [odax::verilog::generate [file join $d lib]]} "the copy's verilog/odax.v is not the model of its Liberty files"
    check {[sums $::t::root {lib verilog}] eq $before} "a run in a copy changed committed files of the project"
}

# Every figure of the reference run's points file (the specification's
# sample of table points: delay, transition, energy and input capacitance of
# every transition of every cell, and the leakage of every state) against
# the default run's same figure, within the specification's Liberty
# tolerance (odax::char::compare_points), at every CI corner.
test char.reference_mode_agrees {
    check {[dict size $::runs]} "the runs of char.regenerated_within_tolerance did not happen"
    set d [dict get $::runs dir]
    set dr [dict get $::runs refdir]
    set bad {}
    foreach corner [odax::spec ci_corners] {
        lassign [dict get $::runs outs reference,$corner] rc txt
        check {$rc == 0} "char -corner $corner -reference failed: [string trim $txt]"
        check {[string match "*reference run: wrote build/char/*-reference/points.txt (*no Liberty, no committed file written)*" $txt]} "reference run output: $txt"
        check {[file isfile [ref_path $dr $corner]]} "no reference points file for $corner"
        set libs [glob -nocomplain -directory [file dirname [ref_path $dr $corner]] *.lib]
        check {![llength $libs]} "the reference run wrote a Liberty file: $libs"
        set diffs [odax::char::compare_points [ref_path $dr $corner] [def_points $d $corner]]
        dict set ::refdiffs $corner $diffs
        if {[llength $diffs]} {
            lappend bad "$corner: [llength $diffs] figures of the default mode off the reference: [join [lrange $diffs 0 3] {; }]"
        }
    }
    check {[sums $dr {lib verilog}] eq [dict get $::runs rbefore]} "the reference mode changed lib/ or verilog/"
    check {![llength $bad]} [join $bad { | }]
}

# The same differences, one case for each kind of figure (a difference
# names its figure's key, whose eighth field is the kind), so that one kind
# can fail while the others pass.
foreach kind {delay transition energy capacitance leakage} {
    test char.reference_mode_agrees.$kind [list apply {{kind} {
        check {[dict size $::refdiffs] == [llength [odax::spec ci_corners]]} "the comparison of char.reference_mode_agrees did not run at every CI corner"
        set bad {}
        dict for {corner diffs} $::refdiffs {
            set mine [lmap x $diffs {expr {[lindex [split $x] 7] eq "$kind:" ? $x : [continue]}}]
            if {[llength $mine]} {
                lappend bad "$corner: [llength $mine] $kind figures of the default mode off the reference: [join [lrange $mine 0 3] {; }]"
            }
        }
        check {![llength $bad]} [join $bad { | }]
    }} $kind]
}

# The default run's points file holds every figure of the Liberty file that
# the same run wrote, at every table point: each delay, transition and
# energy table entry is the point's figure (to the Liberty's six digits),
# each input's rise/fall capacitance the mean of its points on that edge
# and the range their least and greatest, each leakage group the state's
# figure; and it holds no other figure.
# ---------------------------------------------------------------------------
# What the specification's function of a cell calls for, worked out here
# with the bench's own evaluator (bench::bool::eval, tests/bench/liberty.tcl).
# Side states of an input: every assignment of the other inputs, first input
# most significant (the Liberty's order of when groups).
proc side_states {ins x} {
    set others [lsearch -all -inline -not -exact $ins $x]
    set out [list {}]
    foreach n $others {
        set next {}
        foreach st $out { lappend next [concat $st [list $n 0]] [concat $st [list $n 1]] }
        set out $next
    }
    return $out
}

proc when_of {st} {
    return [join [lmap {n v} $st {expr {$v ? $n : "!$n"}}] &]
}

# The side inputs of input x: every other input of the outputs whose
# function depends on x (changes with x in some state of the other
# inputs), in the specification's order.  The Liberty's groups of x name
# their state; the inputs outside them are held low.
proc side_of {cell x} {
    set sc [odax::spec cells $cell]
    set ins [dict get $sc inputs]
    set feeds {}
    foreach o [dict get $sc outputs] {
        set fn [dict get $sc function $o]
        set sup {}
        foreach i $ins {
            foreach st [side_states $ins $i] {
                if {[bench::bool::eval $fn [concat $st [list $i 0]]] != [bench::bool::eval $fn [concat $st [list $i 1]]]} {
                    lappend sup $i
                    break
                }
            }
        }
        if {$x in $sup} { lappend feeds {*}$sup }
    }
    return [lmap i $ins {expr {$i ne $x && $i in $feeds ? $i : [continue]}}]
}

# Every state of x's side inputs ({name value ...}, first most
# significant), and the other inputs held low ({name 0 ...}).
proc side_states_of {cell x} {
    set side [side_of $cell $x]
    return [side_states $side {}]
}
proc rest_of {cell x} {
    set side [side_of $cell $x]
    set out {}
    foreach i [dict get [odax::spec cells $cell] inputs] {
        if {$i ne $x && $i ni $side} { lappend out $i 0 }
    }
    return $out
}

# the states of x's side inputs (as when texts; side_of, below) in which
# output o follows input x, the other inputs held low, from the
# specification's function (the bench's evaluator)
proc follow_whens {cell o x} {
    set fn [dict get [odax::spec cells $cell] function $o]
    set rest [rest_of $cell $x]
    set out {}
    foreach st [side_states_of $cell $x] {
        set v [concat $st $rest]
        if {[bench::bool::eval $fn [concat $v [list $x 0]]] != [bench::bool::eval $fn [concat $v [list $x 1]]]} {
            lappend out [when_of $st]
        }
    }
    return $out
}
proc six_digits {lib pt} {
    return [expr {abs($lib - $pt) <= 5.1e-6 * abs($pt) + 1e-15}]
}
test char.points_match_liberty {
    check {[dict size $::runs]} "the runs of char.regenerated_within_tolerance did not happen"
    set d [dict get $::runs dir]
    set slews [odax::spec char slews]
    set loads [odax::spec char loads]
    foreach corner [odax::spec ci_corners] {
        set pts [odax::char::read_points [def_points $d $corner]]
        set tree [odax::liberty::read [lib_path $d $corner]]
        set used {}
        foreach pc [odax::built_cells] {
            set sc [odax::spec cells $pc]
            set cg [odax::liberty::cell_group $tree $pc]
            foreach g [odax::libparse::find [lindex $cg 3] group leakage_power] {
                set k [list $pc - [odax::liberty::attr $g when] - - - - leakage]
                check {[dict exists $pts $k]} "$corner: no point $k"
                check {[six_digits [odax::liberty::attr $g value] [dict get $pts $k]]} "$corner $k: Liberty [odax::liberty::attr $g value], point [dict get $pts $k]"
                dict set used $k 1
            }
            foreach o [dict get $sc outputs] {
                set pg [odax::liberty::pin_group $tree $pc $o]
                set power {}
                foreach g [odax::libparse::find [lindex $pg 3] group internal_power] {
                    foreach kind {rise_power fall_power} {
                        dict set power [odax::liberty::attr $g related_pin],[odax::liberty::attr_or $g when {}],$kind \
                            [odax::libparse::table [lindex [odax::libparse::find [lindex $g 3] group $kind] 0]]
                    }
                }
                foreach a [odax::liberty::arcs $tree $pc $o] {
                    set x [dict get $a related]
                    set when [dict get $a when]
                    if {$when eq ""} {
                        set ws [follow_whens $pc $o $x]
                        check {[llength $ws] == 1} "$pc $o<-$x: no when, [llength $ws] states"
                        set when [lindex $ws 0]
                    }
                    set pos [expr {[dict get $a sense] eq "positive_unate"}]
                    foreach kind {cell_rise rise_transition rise_power cell_fall fall_transition fall_power} \
                            fig {delay transition energy delay transition energy} \
                            up {1 1 1 0 0 0} {
                        set edge [expr {$up == $pos ? "rise" : "fall"}]
                        if {[string match *power $kind]} {
                            set t [dict get $power $x,[dict get $a when],$kind]
                        } else {
                            set t [dict get $a $kind]
                        }
                        foreach s $slews {
                            foreach l $loads {
                                set k [list $pc $x $when $edge [odax::char::num $s] [odax::char::num $l] $o $fig]
                                check {[dict exists $pts $k]} "$corner: no point $k"
                                set lv [odax::liberty::at $t $s $l]
                                check {[six_digits $lv [dict get $pts $k]]} "$corner $k: Liberty $lv, point [dict get $pts $k]"
                                dict set used $k 1
                            }
                        }
                    }
                }
            }
            foreach x [dict get $sc inputs] {
                set pg [odax::liberty::pin_group $tree $pc $x]
                # the input edges that switch no output: their energy
                # (output -) at each slew and the report load is the input
                # pin's internal_power of that state
                set pwhens {}
                foreach g [odax::liberty::passive_power $tree $pc $x] {
                    set when [dict get $g when]
                    lappend pwhens $when
                    foreach kind {rise_power fall_power} edge {rise fall} {
                        foreach s $slews {
                            set k [list $pc $x $when $edge [odax::char::num $s] [odax::char::num [odax::spec char report_load]] - energy]
                            check {[dict exists $pts $k]} "$corner: no point $k"
                            set lv [odax::liberty::at_slew [dict get $g $kind] $s]
                            check {[six_digits $lv [dict get $pts $k]]} "$corner $k: Liberty $lv, point [dict get $pts $k]"
                            dict set used $k 1
                        }
                    }
                }
                foreach edge {rise fall} {
                    set caps {}
                    dict for {k v} $pts {
                        if {[lindex $k 0] eq $pc && [lindex $k 1] eq $x && [lindex $k 3] eq $edge && [lindex $k 7] eq "capacitance"} {
                            # such an edge's charge counts once for each
                            # table load in the Liberty's mean (char's
                            # assemble): one point a slew here
                            set w [expr {[lindex $k 2] in $pwhens ? [llength $loads] : 1}]
                            for {set i 0} {$i < $w} {incr i} { lappend caps $v }
                            dict set used $k 1
                        }
                    }
                    check {[llength $caps] > 0} "$corner $pc $x $edge: no capacitance points"
                    set mean [expr {[tcl::mathop::+ {*}$caps] / double([llength $caps])}]
                    set rg [lindex [odax::libparse::find [lindex $pg 3] cattr ${edge}_capacitance_range] 0 2]
                    check {[six_digits [odax::liberty::attr $pg ${edge}_capacitance] $mean]} "$corner $pc $x ${edge}_capacitance: Liberty [odax::liberty::attr $pg ${edge}_capacitance], mean of [llength $caps] points $mean"
                    check {[six_digits [lindex $rg 0] [tcl::mathfunc::min {*}$caps]] && [six_digits [lindex $rg 1] [tcl::mathfunc::max {*}$caps]]} "$corner $pc $x ${edge}_capacitance_range: Liberty $rg, points [tcl::mathfunc::min {*}$caps] to [tcl::mathfunc::max {*}$caps]"
                }
            }
        }
        set extra [lmap k [dict keys $pts] {expr {[dict exists $used $k] ? [continue] : $k}}]
        check {![llength $extra]} "$corner: [llength $extra] figures of the points file are not in the Liberty: [lrange $extra 0 2]"
    }
}

# Solver iterations a transient (the work of a session, PSP103 evaluations
# dominating it, over its transients) of the reference mode over the
# default mode, per corner: at least 4.  The reference run simulates the
# specification's sample of table points only, so the sessions' totals are
# not compared.
# quarter_work: the outputs of a default and a reference run -> "" when the
# reference needed at least four times the default mode's iterations a
# transient for every cell, else what is wrong.
proc quarter_work {fastout refout} {
    set fast [per_transient $fastout]
    set ref [per_transient $refout]
    set cells [dict keys [iterations $fastout]]
    if {![dict size $fast] || [lsort [dict keys $fast]] ne [lsort [dict keys $ref]]
        || [lsort [dict keys $fast]] ne [lsort $cells] || [lsort [dict keys [iterations $refout]]] ne [lsort $cells]} {
        return "solver counts a transient of cells {[dict keys $fast]} (default) and {[dict keys $ref]} (reference), sessions of {$cells}"
    }
    dict for {c n} $fast {
        set ratio [expr {[dict get $ref $c] / $n}]
        if {!($ratio >= 4.0)} {
            return "$c: reference [format %.1f [dict get $ref $c]] iterations a transient, default [format %.1f $n]: ratio [format %.3f $ratio], less than 4"
        }
    }
    return ""
}

test char.default_mode_quarter_of_reference_work {
    check {[dict size $::runs]} "the runs of char.regenerated_within_tolerance did not happen"
    foreach corner [odax::spec ci_corners] {
        set fo [lindex [dict get $::runs outs default,$corner] 1]
        check {[lsort [dict keys [iterations $fo]]] eq [lsort [odax::built_cells]]} "$corner: solver counts of {[dict keys [iterations $fo]]}, drawn cells {[odax::built_cells]}"
        set why [quarter_work $fo [lindex [dict get $::runs outs reference,$corner] 1]]
        check {$why eq ""} "$corner: $why"
    }
}

# The same judgement on planted outputs: a ratio of exactly 4 passes; one
# iteration more or one transient fewer in the default mode, one iteration
# fewer or one transient more in the reference mode fails, each for one
# cell of two; outputs without counts, a cell without its transients line,
# with no transients, or with a line cut off, fail.
test char.quarter_work_limits {
    proc line {c n t} {
        return "odax char: $c: ngspice session 1.0 s, 10 time points, $n solver iterations\nodax char: $c: $t transients, [format %.1f [expr {$t ? $n / double($t) : 0.0}]] solver iterations a transient"
    }
    # a: 1000 and 4000 a transient; b: 500 and 2000
    set fast "[line a 100000 100]\n[line b 98000 196]"
    set ref "[line a 40000 10]\n[line b 40000 20]"
    check {[quarter_work $fast $ref] eq ""} "ratio 4 failed"
    foreach {what f r} [list \
        "one default iteration more (a)"   "[line a 100001 100]\n[line b 98000 196]" $ref \
        "one default iteration more (b)"   "[line a 100000 100]\n[line b 98001 196]" $ref \
        "one default transient fewer (a)"  "[line a 100000 99]\n[line b 98000 196]"  $ref \
        "one default transient fewer (b)"  "[line a 100000 100]\n[line b 98000 195]" $ref \
        "one reference iteration fewer (a)" $fast "[line a 39999 10]\n[line b 40000 20]" \
        "one reference iteration fewer (b)" $fast "[line a 40000 10]\n[line b 39999 20]" \
        "one reference transient more (a)" $fast "[line a 40000 11]\n[line b 40000 20]" \
        "one reference transient more (b)" $fast "[line a 40000 10]\n[line b 40000 21]"] {
        check {[quarter_work $f $r] ne ""} "$what passed"
    }
    check {[quarter_work "" $ref] ne ""} "no counts passed"
    check {[quarter_work [line a 100000 100] $ref] ne ""} "a cell without counts passed"
    check {[quarter_work "[line a 100000 100]\n[lindex [split [line b 98000 196] \n] 0]" $ref] ne ""} "a cell without its transients line passed"
    check {[quarter_work "[line a 100000 100]\n[line b 98000 0]" $ref] ne ""} "a cell with no transients passed"
    check {[quarter_work "[line a 100000 100]\n[string range [line b 98000 196] 0 end-20]" $ref] ne ""} "a cut line passed"
    check {[quarter_work $fast "[line a 40000 10]\n[string range [line b 40000 20] 0 end-20]"] ne ""} "a cut reference line passed"
}

# ---------------------------------------------------------------------------
# The comparison of points files (odax::char::compare_points) on planted
# copies of tests/cases/char_points_typ.txt (a reference run's points file
# of odax_ha_1 at typ: its first line says how it was made), each judged
# against the unchanged file: a figure of each kind at one sampled point
# just past and just inside its limit on each side, at the file's own
# figure and with each term of the limit ruling; a missing figure on each
# side; figures off the sample; garbled, non-finite and empty files.
set ::ptext [odax::read_file [file join $::t::root tests cases char_points_typ.txt]]

# figure lines of a points text
proc pt_keys {text} {
    set out {}
    foreach line [split $text \n] {
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        lappend out [lrange [split $line] 0 7]
    }
    return $out
}
# the value of key, and the text with key's value replaced (or its line
# removed: value "-delete-"); the key must be there once
proc pt_value {text key} {
    foreach line [split $text \n] {
        if {[string index $line 0] ne "#" && [lrange [split $line] 0 7] eq $key} { return [lindex [split $line] 8] }
    }
    error "no line $key"
}
proc pt_set {text key v} {
    set out {}
    set n 0
    foreach line [split $text \n] {
        if {[string index $line 0] ne "#" && $line ne "" && [lrange [split $line] 0 7] eq $key} {
            incr n
            if {$v eq "-delete-"} { continue }
            set line "[join $key] [format %.10g $v]"
        }
        lappend out $line
    }
    if {$n != 1} { error "key $key found $n times" }
    return [join $out \n]
}
# compare_points on two texts (reference, default)
proc pt_cmp {reftext newtext} {
    set dir [odax::build tmp char_points]
    odax::write_file [file join $dir ref.txt] $reftext
    odax::write_file [file join $dir new.txt] $newtext
    return [odax::char::compare_points [file join $dir ref.txt] [file join $dir new.txt]]
}
set ::ptol [odax::spec tolerance]
proc kind_lim {kind v} {
    set k [dict get {delay time transition time energy energy capacitance cap leakage leakage} $kind]
    return [expr {max([dict get $::ptol liberty_rel] * abs($v), [dict get $::ptol liberty_abs $k])}]
}
# the first key of a kind at a sampled point (slew load; leakage: any)
proc pt_key {kind slew load} {
    foreach k [pt_keys $::ptext] {
        if {[lindex $k 7] ne $kind} { continue }
        if {$kind eq "leakage" || ([lindex $k 4] == $slew && [lindex $k 5] == $load)} { return $k }
    }
    error "no $kind figure at $slew $load"
}

test char.points_case_file {
    # the case file holds every figure of the sample: every kind at every
    # sampled point, and the file agrees with itself
    set keys [pt_keys $::ptext]
    check {[llength $keys] > 100} "[llength $keys] figures"
    foreach pr [odax::spec char ref_sample] {
        foreach kind {delay transition energy capacitance} {
            pt_key $kind {*}$pr
        }
    }
    pt_key leakage - -
    check {[llength [pt_cmp $::ptext $::ptext]] == 0} "the file against itself: [pt_cmp $::ptext $::ptext]"
}

# one figure of each kind, each at its own sampled point
set pcases {
    delay       {2.5074 0.3}
    transition  {0.0186 0.001}
    energy      {0.0966 0.0234}
    capacitance {2.5074 0.001}
    leakage     {- -}
}
foreach {kind at} $pcases {
    test char.points_compare_$kind [list apply {{kind at} {
        set key [pt_key $kind {*}$at]
        set al [dict get $::ptol liberty_abs [dict get {delay time transition time energy energy capacitance cap leakage leakage} $kind]]
        set rl [dict get $::ptol liberty_rel]
        # the file's own figure, then figures where the absolute term and
        # where the relative term rules (set in both files)
        foreach term {own abs rel} v [list [pt_value $::ptext $key] [expr {$al / $rl / 10.0}] [expr {$al / $rl * 10.0}]] {
            set ref [pt_set $::ptext $key $v]
            set v [pt_value $ref $key]
            set l [kind_lim $kind $v]
            if {$term eq "abs"} { check {$al > $rl * abs($v)} "$kind $v: the absolute term does not rule" }
            if {$term eq "rel"} { check {$rl * abs($v) > $al} "$kind $v: the relative term does not rule" }
            foreach sign {1 -1} {
                set d [pt_cmp $ref [pt_set $ref $key [expr {$v + $sign * 1.01 * $l}]]]
                check {[llength $d] == 1 && [string match "$key: reference *" [lindex $d 0]]} "$kind $v ($term) moved by [expr {$sign * 1.01}] x limit: $d"
                set d [pt_cmp $ref [pt_set $ref $key [expr {$v + $sign * 0.99 * $l}]]]
                check {[llength $d] == 0} "$kind $v ($term) moved by [expr {$sign * 0.99}] x limit was flagged: $d"
            }
        }
    }} $kind $at]
}

test char.points_compare_missing {
    foreach {kind at} $::pcases {
        set key [pt_key $kind {*}$at]
        set cut [pt_set $::ptext $key -delete-]
        set d [pt_cmp $::ptext $cut]
        check {[llength $d] == 1 && [string match "$key: in the reference file, missing from the default file" [lindex $d 0]]} "$kind figure missing from the default file: $d"
        set d [pt_cmp $cut $::ptext]
        check {[llength $d] == 1 && [string match "$key: in the default file, missing from the reference file" [lindex $d 0]]} "$kind figure missing from the reference file: $d"
    }
    # a whole sampled point missing from both files
    set t $::ptext
    foreach k [pt_keys $::ptext] {
        if {[lindex $k 4] == 2.5074 && [lindex $k 5] == 0.001} { set t [pt_set $t $k -delete-] }
    }
    set d [pt_cmp $t $t]
    check {[llength $d] == 1 && [string match "sampled point slew 2.5074 load 0.001: no figure*" [lindex $d 0]]} "a sampled point missing from both files: $d"
}

test char.points_compare_off_sample {
    # a reference figure at a point off the sample (moved to load 0.039)
    set key [pt_key delay 0.0186 0.001]
    set moved [lreplace $key 5 5 0.039]
    set t [string map [list "[join $key] " "[join $moved] "] $::ptext]
    check {$t ne $::ptext}
    set d [pt_cmp $t $::ptext]
    check {[llength $d] == 2} "a reference figure off the sample: $d"
    # the default file's figures at points off the sample are not judged
    set extra "$::ptext[join $moved] 1.0\n"
    check {[llength [pt_cmp $::ptext $extra]] == 0} "a default figure off the sample was judged: [pt_cmp $::ptext $extra]"
}

test char.points_compare_garbled {
    set key [pt_key energy 0.0966 0.0234]
    set line "[join $key] [pt_value $::ptext $key]"
    set bad {}
    lappend bad [string map [list $line [join [lrange $key 0 4]]] $::ptext]
    lappend bad [string map [list $line "$line 1"] $::ptext]
    lappend bad [string map [list $line "[join $key] 0.00x1"] $::ptext]
    foreach v {nan NaN inf -inf Inf 1e999 {}} {
        lappend bad [string map [list $line "[join $key] $v"] $::ptext]
    }
    lappend bad [string map [list $line [join [lreplace [split $line] 7 7 power]]] $::ptext]
    lappend bad [string map [list $line [join [lreplace [split $line] 3 3 up]]] $::ptext]
    # a delay with no output (an energy may have none: an input edge that
    # switches no output)
    set dk [pt_key delay 0.0966 0.0234]
    set dl "[join $dk] [pt_value $::ptext $dk]"
    lappend bad [string map [list $dl [join [lreplace [split $dl] 6 6 -]]] $::ptext]
    lappend bad [string map [list $line [join [lreplace [split $line] 4 4 x]]] $::ptext]
    lappend bad [string map [list $line [join [split $line] \t]] $::ptext]
    lappend bad [string map [list $line "$line\n$line"] $::ptext]
    lappend bad [string map [list $line "$line\n"] $::ptext]
    set cap [pt_key capacitance 2.5074 0.001]
    set cl "[join $cap] [pt_value $::ptext $cap]"
    lappend bad [string map [list $cl [join [lreplace [split $cl] 6 6 S]]] $::ptext]
    set lk [pt_key leakage - -]
    set ll "[join $lk] [pt_value $::ptext $lk]"
    lappend bad [string map [list $ll [join [lreplace [split $ll] 3 3 rise]]] $::ptext]
    set half [string range $::ptext 0 [expr {[string length $::ptext] / 2}]]
    set half [string range $half 0 [string last " " $half]]
    lappend bad $half
    set i 0
    foreach b $bad {
        check {$b ne $::ptext} "garbled case $i changed nothing"
        must_raise { pt_cmp $::ptext $b }
        must_raise { pt_cmp $b $::ptext }
        incr i
    }
    # empty files, files of comments alone, a missing file
    set comments [join [lsearch -all -inline [split $::ptext \n] #*] \n]
    foreach e [list "" "\n" $comments] {
        must_raise { pt_cmp $::ptext $e }
        must_raise { pt_cmp $e $::ptext }
    }
    set dir [odax::build tmp char_points]
    odax::write_file [file join $dir ref.txt] $::ptext
    must_raise { odax::char::compare_points [file join $dir ref.txt] [file join $dir none.txt] }
    must_raise { odax::char::compare_points [file join $dir none.txt] [file join $dir ref.txt] }
}

# The specification's sample: its own pairs lie on the axes (the table's
# four corners and the report point); a pair off the axes, not a pair, not
# numbers, given twice or an empty sample fails, and so does char on a copy
# of the specification with such a pair: one line, exit 1, no committed
# file touched.
test char.ref_sample_on_axes {
    set ch [odax::spec char]
    set s [lmap p [odax::char::sample_points $ch] {list [lindex [dict get $ch slews] [lindex $p 0]] [lindex [dict get $ch loads] [lindex $p 1]]}]
    set sl [dict get $ch slews]; set ld [dict get $ch loads]
    foreach want [list [list [lindex $sl 0] [lindex $ld 0]] [list [lindex $sl 0] [lindex $ld end]] \
                      [list [lindex $sl end] [lindex $ld 0]] [list [lindex $sl end] [lindex $ld end]] \
                      [list [dict get $ch report_slew] [dict get $ch report_load]]] {
        check {$want in $s} "the sample $s lacks $want"
    }
    # one pair of the sample replaced (the others kept), or the sample empty
    # or missing
    foreach bad {{0.0187 0.001} {0.0186 0.0011} {0.0185 0.001} {0.0186 0.0009} {2.5075 0.3} {2.5074 0.3001}
                 {0.0186 0.001 0.3} 0.0186 {x 0.001} {0.0186 0.001}} {
        set s [lreplace [dict get $ch ref_sample] end end $bad]
        must_raise { odax::char::sample_points [dict replace $ch ref_sample $s] }
    }
    must_raise { odax::char::sample_points [dict replace $ch ref_sample {}] }
    must_raise { odax::char::sample_points [dict remove $ch ref_sample] }
    set d [project_copy char_sample]
    set f [file join $d spec odax.tcl]
    set spec [odax::read_file $f]
    set before [sums $d {lib verilog}]
    foreach {old new} {{2.5074 0.001} {2.5075 0.001} {0.0186 0.3} {0.0186 0.31}} {
        set t [string map [list "\{$old\}" "\{$new\}"] $spec]
        check {$t ne $spec} "no pair {$old} in the specification's ref_sample"
        odax::write_file $f $t
        foreach mode {-reference {}} {
            one_line_error [odax_cmd -dir $d char -corner typ {*}$mode] "*ref_sample*$new*not on the*axis*"
        }
    }
    check {[sums $d {lib verilog}] eq $before} "a failed char changed lib/ or verilog/"
}

# ---------------------------------------------------------------------------
# Sessions side by side: three cells, -jobs 1 against -jobs 3.
proc scratch_cells {d names} {
    set net [odax::read_file $::pex]
    set spec [odax::read_file [file join $d spec odax.tcl]]
    foreach n $names {
        file mkdir [file join $d cells $n] [file join $d build cells $n]
        foreach f [list cells/$::cell/$::cell.mag cells/$::cell/$::cell.cdl lef/$::cell.lef] {
            set dst [string map [list $::cell $n] $f]
            odax::write_file [file join $d $dst] [string map [list $::cell $n] [odax::read_file [file join $d $f]]]
        }
        odax::write_file [file join $d build cells $n ${n}_pex.spice] [string map [list $::cell $n] $net]
    }
    # specification entries after the cell's, in the order of names
    foreach n [lreverse $names] {
        set re "(?n)^(\\s+)${::cell}(\\s+\\{phase 1 \[^\n\]*\\})\$"
        check {[regsub $re $spec "&\n\\1$n\\2" spec] == 1} "no spec entry of $::cell to copy"
    }
    # a 3 x 3 table (the report point kept on the axes)
    set ok [regsub {slews\s+\{[^\}]*\}} $spec {slews     {0.0186 0.0966 0.6408}} spec]
    incr ok [regsub {loads\s+\{[^\}]*\}} $spec {loads     {0.001 0.0234 0.108}} spec]
    check {$ok == 2} "axes not found in the specification copy"
    # the reference mode's sample on these axes (char checks it in either
    # mode): the table's corners and the report point
    check {[regsub {(?n)^(\s*ref_sample\s+).*$} $spec {\1{{0.0186 0.001} {0.0186 0.108} {0.6408 0.001} {0.6408 0.108} {0.0966 0.0234}}} spec] == 1} "no ref_sample in the specification copy"
    odax::write_file [file join $d spec odax.tcl] $spec
    # only typ is characterised here: the Verilog model then takes every
    # corner from the typ file
    foreach f [glob -nocomplain -directory [file join $d lib] *.lib] {
        if {[file tail $f] ne "odax_[odax::libname typ].lib"} { file delete $f }
    }
}

test char.jobs_give_identical_liberty {
    set d [copy_with_pex char_jobs $::cell]
    keep_only_cells $d $::cell
    scratch_cells $d {tst_ha_a tst_ha_b}
    set lib [lib_path $d typ]
    set texts {}
    foreach j {1 3} {
        set r [odax_cmd -dir $d char -corner typ -jobs $j]
        check {[dict get $r rc] == 0} "char -jobs $j failed: [dict get $r err]"
        check {[string match "*3 cell sessions, $j at a time*" [dict get $r out]]} "char -jobs $j: [dict get $r out]"
        dict set texts $j [odax::read_file $lib]
    }
    check {[dict get $texts 1] eq [dict get $texts 3]} "the Liberty of -jobs 1 and -jobs 3 differ"
    # the cells in the specification's order
    set order [lmap {- c} [regexp -all -inline {\n  cell \((\S+)\)} [dict get $texts 3]] {set c}]
    check {$order eq {odax_ha_1 tst_ha_a tst_ha_b}} "cell order $order"
}

# The runner of side-by-side sessions: each item's own exit code, whatever
# order they end in; a time-out is 124; a folder that cannot be entered
# fails.  The order in which a, b and c end is set by the items, not by a
# clock: b writes b.done as it ends, c waits for that file and writes
# c.done, a waits for c.done, so a, started first, ends last.  Their hang
# guard (run_jobs's time-out, 120 s) ends a wait that never ends (one item
# at a time: a would wait for ever) with exit code 124, which fails the
# case, far past the fraction of a second the items take.  The time-out
# runs on its own: an item that would sleep 120 s under a 1 s limit.
test char.run_jobs {
    set dir [odax::build tmp run_jobs]
    file delete -force $dir
    file mkdir $dir
    set wait {while [ ! -e "$0" ]; do sleep 0.05; done}
    set items {}
    foreach {k script arg} [list \
        a "$wait; echo out-a; exit 3" c.done \
        b {touch b.done; exit 0} - \
        c "$wait; touch c.done; exit 5" b.done] {
        lappend items [dict create key $k dir $dir log [file join $dir $k.log] cmd [list sh -c $script $arg]]
    }
    lappend items [dict create key n dir [file join $dir nodir] log [file join $dir n.log] cmd {true}]
    set r [odax::run_jobs $items 3 120]
    foreach {k rc} {a 3 b 0 c 5} {
        check {[dict get $r $k rc] == $rc} "$k: exit code [dict get $r $k rc], not $rc"
    }
    check {[dict get $r n rc] != 0} "a folder that does not exist passed"
    check {[string trim [odax::read_file [file join $dir a.log]]] eq "out-a"} "log of a"
    # the time-out
    set r [odax::run_jobs [list [dict create key t dir $dir log [file join $dir t.log] cmd {sleep 120}]] 1 1]
    check {[dict get $r t rc] == 124} "t: exit code [dict get $r t rc], not 124 (the time-out)"
}

# ---------------------------------------------------------------------------
# The comparison on planted copies of the committed typ file.
set reftext [odax::read_file [lib_path $::t::root typ]]
set tol [odax::spec tolerance]

proc lim {v kind} {
    set t $::tol
    return [expr {max([dict get $t liberty_rel] * abs($v), [dict get $t liberty_abs $kind])}]
}

# Position of the n-th number after the first occurrence of marker (after
# "values (" for a table group).
proc num_at {text marker n} {
    set i [string first $marker $text]
    if {$i < 0} { error "no '$marker' in the Liberty text" }
    if {[string match "*(*" $marker] && [string match "*template*" $marker]} {
        set i [string first "values (" $text $i]
        incr i 8
    } else {
        incr i [string length $marker]
    }
    set re {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set all [regexp -all -inline -indices -start $i -- $re $text]
    if {[llength $all] <= $n} { error "not $n numbers after '$marker'" }
    return [lindex $all $n]
}

proc value_at {text marker n} {
    lassign [num_at $text $marker $n] a b
    return [string range $text $a $b]
}

proc plant {text marker n newval} {
    lassign [num_at $text $marker $n] a b
    return [string replace $text $a $b [format %.10g $newval]]
}

# kind, marker, number index, which term of the limit rules at that figure
set cases {
    time   {rise_transition (delay_template_7x7)} 0  abs
    time   {cell_rise (delay_template_7x7)}       48 rel
    cap    {rise_capacitance :}                   0  any
    energy {fall_power (energy_template_7x7)}     0  any
    leakage {    cell_leakage_power :}            0  rel
    leakage {value :}                             0  rel
}
foreach {kind marker n term} $cases {
    set nm [string map {{ } _ ( {} ) {} : {}} [string trim $marker]]
    test char.compare_${kind}_${nm}_$n {
        set v [value_at $::reftext $marker $n]
        set l [lim $v $kind]
        set rl [expr {[dict get $::tol liberty_rel] * abs($v)}]
        set al [dict get $::tol liberty_abs $kind]
        if {$term eq "abs"} { check {$al > $rl} "figure $v: the absolute term does not rule" }
        if {$term eq "rel"} { check {$rl > $al} "figure $v: the relative term does not rule" }
        foreach sign {1 -1} {
            set past [plant $::reftext $marker $n [expr {$v + $sign * 1.01 * $l}]]
            set d [odax::liberty::compare_text $::reftext $past]
            check {[llength $d] == 1} "$kind $v moved by [expr {$sign * 1.01}] x limit: [llength $d] differences (want 1)"
            set inside [plant $::reftext $marker $n [expr {$v + $sign * 0.99 * $l}]]
            set d [odax::liberty::compare_text $::reftext $inside]
            check {[llength $d] == 0} "$kind $v moved by [expr {$sign * 0.99}] x limit was flagged: $d"
        }
    }
}

# Each term of the limit for each kind, on synthetic figures.
test char.within_both_terms_each_kind {
    foreach kind {time cap energy leakage} {
        set a [dict get $::tol liberty_abs $kind]
        set r [dict get $::tol liberty_rel]
        # small figure: the absolute term rules; large: the relative term
        foreach v [list [expr {$a / $r / 10.0}] [expr {$a / $r * 10.0}]] {
            set l [expr {max($r * $v, $a)}]
            foreach s {1 -1} {
                check {[odax::liberty::within $v [expr {$v + $s * 0.99 * $l}] $kind $::tol]} "$kind $v inside"
                check {![odax::liberty::within $v [expr {$v + $s * 1.01 * $l}] $kind $::tol]} "$kind $v past"
            }
        }
    }
    check {[odax::liberty::within 0.3 0.3 exact $::tol]}
    check {![odax::liberty::within 0.3 0.30001 exact $::tol]}
}

test char.compare_identical_passes {
    check {[llength [odax::liberty::compare_text $::reftext $::reftext]] == 0}
}

test char.compare_one_entry_among_equal {
    # a middle entry of one table 5 % up; all else equal
    set v [value_at $::reftext {cell_fall (delay_template_7x7)} 24]
    set d [odax::liberty::compare_text $::reftext [plant $::reftext {cell_fall (delay_template_7x7)} 24 [expr {$v * 1.05}]]]
    check {[llength $d] == 1} "[llength $d] differences: $d"
    check {[string match "*cell_fall*values\\\[24\\\]*" [lindex $d 0]]} "difference named: [lindex $d 0]"
}

# A delay halved, for every drawn cell: the one difference found is at the
# cell, output, related pin, when, table and entry (slew and load) that the
# patch's header names, and its value is half the committed one.
foreach bc [odax::built_cells] {
    test char.compare_delay_halved_patch.$bc [list apply {{cell} {
        set rel [cell_patch $cell char_delay_halved]
        set h [patch_header $rel]
        check {[regexp {(cell_rise|cell_fall|rise_transition|fall_transition) of (\S+) (\S+)<-(\S+) \(when ([^)]*)\)\s+at slew ([0-9.]+) ns, load ([0-9.]+) pF is\s+([0-9]+\.[0-9]+) in place of the characterised ([0-9]+\.[0-9]+)} $h -> kind hc out related when slew load half full]} "the header of $rel does not name the entry: $h"
        check {$hc eq $cell} "the header names cell $hc"
        set si [lsearch -real [odax::spec char slews] $slew]
        set li [lsearch -real [odax::spec char loads] $load]
        check {$si >= 0 && $li >= 0} "slew $slew or load $load is not on the axes"
        set k [expr {$si * [llength [odax::spec char loads]] + $li}]
        check {abs($half - $full / 2.0) <= 1e-6} "the header's $half is not half of $full"
        set d [project_copy char_halved_$cell]
        apply_patch $d $rel
        set diffs [odax::liberty::compare_files [lib_path $::t::root typ] [lib_path $d typ]]
        check {[llength $diffs] == 1} "[llength $diffs] differences: $diffs"
        set want "library(odax_[odax::libname typ])/cell($cell)/pin($out)/timing( related_pin=$related when=$when)/$kind\\(*)/values\\\[$k\\\]: committed $full, regenerated $half *"
        check {[string match $want [lindex $diffs 0]]} "difference named: [lindex $diffs 0], want $want"
        # the Verilog model of the damaged file differs from the committed model
        set v [odax::verilog::generate [file join $d lib]]
        check {$v ne [odax::read_file [file join $::t::root verilog odax.v]]} "the halved delay did not change the Verilog model"
    }} $bc]
}

# Text of the k-th (0-based) group that starts with `opener` at its indent.
proc cut_group {text opener k} {
    set i -1
    for {set j 0} {$j <= $k} {incr j} {
        set i [string first $opener $text [expr {$i + 1}]]
        if {$i < 0} { error "no group $k of '$opener'" }
    }
    set ls [string last "\n" $text $i]
    set indent [string range $text [expr {$ls + 1}] [expr {$i - 1}]]
    set e [string first "\n$indent\}\n" $text $i]
    return [string replace $text [expr {$ls + 1}] [expr {$e + [string length $indent] + 2}]]
}

test char.compare_missing_timing_group {
    set t [cut_group $::reftext "timing () \{" 1]
    check {[string length $t] < [string length $::reftext] - 1000} "cut too little"
    odax::liberty::parse_text $t
    set d [odax::liberty::compare_text $::reftext $t]
    check {[llength $d] >= 1} "a missing timing group passed"
}

test char.compare_missing_leakage_group {
    set t [cut_group $::reftext "leakage_power () \{" 2]
    set d [odax::liberty::compare_text $::reftext $t]
    check {[llength $d] >= 1} "a missing leakage group passed"
}

test char.compare_changed_condition {
    set i [string first {when : "!B";} $::reftext]
    set t [string replace $::reftext $i [expr {$i + 11}] {when : "B"; }]
    set d [odax::liberty::compare_text $::reftext $t]
    check {[llength $d] >= 1} "a changed when passed"
}

test char.compare_garbled {
    # cut in half, a stray character, a number that is not one
    set half [string range $::reftext 0 [expr {[string length $::reftext] / 2}]]
    must_raise { odax::liberty::compare_text $::reftext $half }
    set i [string first "    cell_leakage_power :" $::reftext]
    must_raise { odax::liberty::compare_text $::reftext [string replace $::reftext $i $i "@c"] }
    set t [string map [list [value_at $::reftext {cell_rise (delay_template_7x7)} 3] x1y] $::reftext]
    check {[llength [odax::liberty::compare_text $::reftext $t]] >= 1} "a figure that is not a number passed"
    must_raise { odax::liberty::compare_text $::reftext "" }
}


# Timing groups of output o: {related when sense} for each input (in the
# specification's order) and each state of its side inputs where o
# follows the input; the only such state of an input gives a group without
# a when.
proc want_arcs {cell o} {
    set sc [odax::spec cells $cell]
    set ins [dict get $sc inputs]
    set fn [dict get $sc function $o]
    set out {}
    foreach x $ins {
        set arcs {}
        set rest [rest_of $cell $x]
        foreach st [side_states_of $cell $x] {
            set v0 [bench::bool::eval $fn [concat $rest $st [list $x 0]]]
            set v1 [bench::bool::eval $fn [concat $rest $st [list $x 1]]]
            if {$v0 == $v1} { continue }
            lappend arcs [list $x [when_of $st] [expr {$v1 ? "positive_unate" : "negative_unate"}]]
        }
        if {[llength $arcs] == 1} { set arcs [list [lreplace [lindex $arcs 0] 1 1 {}]] }
        lappend out {*}$arcs
    }
    return $out
}

# Every input state as a when (leakage groups).
proc want_states {cell} {
    # no input is left out: every assignment of all inputs
    set st [side_states [dict get [odax::spec cells $cell] inputs] {}]
    return [lmap x $st {when_of $x}]
}

# States of the side inputs of x in which no output changes when x does
# (the other inputs low): the input pin's internal_power groups (when: the
# state), in the order of side_states_of.
proc want_passive {cell x} {
    set sc [odax::spec cells $cell]
    set out {}
    set rest [rest_of $cell $x]
    foreach st [side_states_of $cell $x] {
        set sw 0
        foreach o [dict get $sc outputs] {
            set fn [dict get $sc function $o]
            if {[bench::bool::eval $fn [concat $rest $st [list $x 0]]] != [bench::bool::eval $fn [concat $rest $st [list $x 1]]]} { set sw 1 }
        }
        if {!$sw} { lappend out $st }
    }
    return $out
}

# The plan's switching sets (tcl/odax/char.tcl) against the function: each
# input edge in each state of its side inputs (the other inputs low)
# switches the outputs whose value changes; an edge that switches none is
# in the plan's passive list instead.
foreach bc [odax::built_cells] {
    test char.plan_matches_function.$bc [list apply {{cell} {
        set sc [odax::spec cells $cell]
        set ins [dict get $sc inputs]
        set want {}
        foreach x $ins {
            set rest [rest_of $cell $x]
            foreach st [side_states_of $cell $x] {
                set sw {}
                foreach o [dict get $sc outputs] {
                    set fn [dict get $sc function $o]
                    if {[bench::bool::eval $fn [concat $rest $st [list $x 0]]] != [bench::bool::eval $fn [concat $rest $st [list $x 1]]]} { lappend sw $o }
                }
                if {[llength $sw]} { lappend want [list $x $st $rest $sw] }
            }
        }
        set got {}
        foreach t [dict get [odax::char::cell_plan $cell] transitions] {
            lappend got [list [dict get $t input] [dict get $t state] [dict get $t rest] [dict get $t switching]]
        }
        check {$got eq $want} "plan of $cell: $got, function: $want"
        set wantp {}
        foreach x $ins { foreach st [want_passive $cell $x] { lappend wantp [list $x $st] } }
        set gotp [lmap t [dict get [odax::char::cell_plan $cell] passive] {list [dict get $t input] [dict get $t state]}]
        check {$gotp eq $wantp} "edges of $cell that switch no output: plan $gotp, function: $wantp"
    }} $bc]
}

# What each committed Liberty file holds, for every drawn cell: area from
# the LEF, a leakage group per input state and their plain mean, the timing
# and power groups of each output with the conditions and senses the
# function calls for, input capacitances inside their ranges, every table
# 7x7 on the specification's axes.
test char.liberty_cells_in_spec_order {
    foreach corner [odax::spec ci_corners] {
        set tree [odax::liberty::read [lib_path $::t::root $corner]]
        check {[odax::liberty::library_name $tree] eq "odax_[odax::libname $corner]"} "$corner: library name"
        check {[odax::liberty::cell_names $tree] eq [odax::built_cells]} "$corner: cells [odax::liberty::cell_names $tree], drawn [odax::built_cells]"
        # the template of the edges that switch no output is there when a
        # cell has such a group, and not otherwise
        set np 0
        foreach c [odax::liberty::cell_names $tree] {
            foreach i [dict get [odax::spec cells $c] inputs] { incr np [llength [odax::liberty::passive_power $tree $c $i]] }
        }
        set tm [lsearch -all -exact -index 2 [odax::libparse::find [lindex $tree 3] group power_lut_template] $::odax::liberty::passive_template]
        check {[llength $tm] == ($np > 0)} "$corner: [llength $tm] templates $::odax::liberty::passive_template, $np groups of edges that switch no output"
    }
}

foreach bc [odax::built_cells] {
    test char.liberty_structure.$bc [list apply {{cell} {
        set sc [odax::spec cells $cell]
        set lef [odax::read_file [file join $::t::root lef $cell.lef]]
        check {[regexp {SIZE ([0-9.]+) BY ([0-9.]+)} $lef -> w h]} "no SIZE in the LEF"
        set slews [odax::spec char slews]
        set loads [odax::spec char loads]
        set ns [llength $slews]; set nl [llength $loads]
        foreach corner [odax::spec ci_corners] {
            set tree [odax::liberty::read [lib_path $::t::root $corner]]
            set cg [odax::liberty::cell_group $tree $cell]
            check {abs([odax::liberty::attr $cg area] - $w * $h) < 1e-4} "$corner: area [odax::liberty::attr $cg area], LEF $w x $h"
            set lk {}
            foreach g [odax::libparse::find [lindex $cg 3] group leakage_power] {
                dict set lk [odax::liberty::attr $g when] [odax::liberty::attr $g value]
            }
            set states [want_states $cell]
            check {[dict keys $lk] eq $states} "$corner: leakage states [dict keys $lk], want $states"
            set mean [expr {[tcl::mathop::+ {*}[dict values $lk]] / double([llength $states])}]
            check {abs([odax::liberty::attr $cg cell_leakage_power] - $mean) <= 1e-5 * $mean} "$corner: cell_leakage_power is not the mean"
            foreach o [dict get $sc outputs] {
                set want [want_arcs $cell $o]
                check {[llength $want] > 0} "the function of $o follows no input"
                set got [lmap a [odax::liberty::arcs $tree $cell $o] {list [dict get $a related] [dict get $a when] [dict get $a sense]}]
                check {$got eq $want} "$corner $o timing groups: $got, want $want"
                foreach a [odax::liberty::arcs $tree $cell $o] {
                    foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                        set t [dict get $a $kind]
                        check {[lmap x [dict get $t index_1] {expr {double($x)}}] eq [lmap x $slews {expr {double($x)}}]} "$corner $o $kind slew axis"
                        check {[lmap x [dict get $t index_2] {expr {double($x)}}] eq [lmap x $loads {expr {double($x)}}]} "$corner $o $kind load axis"
                        check {[llength [dict get $t values]] == $ns && [llength [lindex [dict get $t values] end]] == $nl} "$corner $o $kind not $ns x $nl"
                        foreach row [dict get $t values] { foreach v $row { check {$v > 0} "$corner $o $kind: $v" } }
                    }
                }
                set pw [odax::libparse::find [lindex [odax::liberty::pin_group $tree $cell $o] 3] group internal_power]
                set got [lmap g $pw {list [odax::liberty::attr $g related_pin] [odax::liberty::attr_or $g when {}]}]
                check {$got eq [lmap x $want {lrange $x 0 1}]} "$corner $o power groups: $got"
                foreach g $pw {
                    foreach kind {rise_power fall_power} {
                        check {[llength [odax::libparse::find [lindex $g 3] group $kind]] == 1} "$corner $o: no $kind"
                    }
                }
            }
            foreach i [dict get $sc inputs] {
                set pg [odax::liberty::pin_group $tree $cell $i]
                check {[odax::liberty::attr $pg direction] eq "input"}
                foreach e {rise fall} {
                    set c [odax::liberty::attr $pg ${e}_capacitance]
                    set rg [lindex [odax::libparse::find [lindex $pg 3] cattr ${e}_capacitance_range] 0 2]
                    check {[lindex $rg 0] <= $c && $c <= [lindex $rg 1] && [lindex $rg 0] > 0} "$corner $i $e: $c outside $rg"
                }
                set c [odax::liberty::attr $pg capacitance]
                set m [expr {([odax::liberty::attr $pg rise_capacitance] + [odax::liberty::attr $pg fall_capacitance]) / 2.0}]
                check {abs($c - $m) <= 1e-5 * $m} "$corner $i: capacitance $c is not the mean of rise and fall"
                # internal_power groups of the edges that switch no output
                set want [lmap st [want_passive $cell $i] {when_of $st}]
                set pp [odax::liberty::passive_power $tree $cell $i]
                set got [lmap g $pp {dict get $g when}]
                check {$got eq $want} "$corner $i: internal_power groups when {$got}, the function calls for {$want}"
                foreach g $pp {
                    foreach kind {rise_power fall_power} {
                        check {[dict exists $g $kind]} "$corner $i when [dict get $g when]: no $kind"
                        set t [dict get $g $kind]
                        check {[lmap x [dict get $t index_1] {expr {double($x)}}] eq [lmap x $slews {expr {double($x)}}]} "$corner $i $kind slew axis"
                        check {![dict exists $t index_2] && [llength [dict get $t values]] == 1 && [llength [lindex [dict get $t values] 0]] == $ns} "$corner $i $kind is not one row of $ns"
                    }
                }
            }
        }
    }} $bc]
}

# The expectations above on odax_ha_1, written out: S follows each input
# in both states of the other, CO each input when the other is high.
test char.want_arcs_ha {
    check {[want_arcs odax_ha_1 S] eq {{A !B positive_unate} {A B negative_unate} {B !A positive_unate} {B A negative_unate}}} [want_arcs odax_ha_1 S]
    check {[want_arcs odax_ha_1 CO] eq {{A {} positive_unate} {B {} positive_unate}}} [want_arcs odax_ha_1 CO]
    check {[want_states odax_ha_1] eq {!A&!B !A&B A&!B A&B}} [want_states odax_ha_1]
}

# The expectation of edges that switch no output, written out on the
# specification's odax_csmx_1 (X = S ? D1 : D0, CO = S ? C1 : C0): the side
# inputs of D0 are D1 and S (the inputs of X), of C0 C1 and S, and so on,
# of S all four others; a data input switches nothing while the other is
# selected (D0 and C0 with S high, D1 and C1 with S low: 2 of the 4 states
# of their side inputs each), S nothing while D0 equals D1 and C0 equals C1
# (4 of 16); odax_ha_1 has none.  The characteriser's plan lists the same
# edges, with the outputs' values the function gives.
test char.want_passive_csmx {
    set cm odax_csmx_1
    set sc [odax::spec cells $cm]
    set ins [dict get $sc inputs]
    check {$ins eq {D0 D1 C0 C1 S}} "inputs of $cm: $ins"
    foreach x $ins want_side {{D1 S} {D0 S} {C1 S} {C0 S} {D0 D1 C0 C1}} {
        check {[side_of $cm $x] eq $want_side} "$x: side inputs [side_of $cm $x], written out $want_side"
        set all [side_states_of $cm $x]
        check {[llength $all] == ($x eq "S" ? 16 : 4)} "$x: [llength $all] side states"
        set want {}
        foreach st $all {
            set d [dict create {*}$st]
            switch -- $x {
                D0 - C0 { set p [expr {[dict get $d S] == 1}] }
                D1 - C1 { set p [expr {[dict get $d S] == 0}] }
                S { set p [expr {[dict get $d D0] == [dict get $d D1] && [dict get $d C0] == [dict get $d C1]}] }
            }
            if {$p} { lappend want $st }
        }
        set got [want_passive $cm $x]
        check {$got eq $want} "$x: want_passive {$got}, written out {$want}"
        check {[llength $got] == ($x eq "S" ? 4 : 2)} "$x: [llength $got] states"
    }
    foreach x {A B} { check {[want_passive odax_ha_1 $x] eq {}} "odax_ha_1 $x: [want_passive odax_ha_1 $x]" }
    set plan [odax::char::cell_plan $cm]
    set gotp [lmap t [dict get $plan passive] {list [dict get $t input] [dict get $t state]}]
    set wantp {}
    foreach x $ins { foreach st [want_passive $cm $x] { lappend wantp [list $x $st] } }
    check {$gotp eq $wantp} "plan's edges that switch no output: $gotp"
    check {[llength $gotp] == 12 && [llength [dict get $plan transitions]] == 4 * 4 + 16 - 12} "[llength $gotp] edges that switch no output, [llength [dict get $plan transitions]] that switch one"
    foreach t [dict get $plan passive] {
        set v [dict merge [dict get $t rest] [dict get $t state] [dict create [dict get $t input] 0]]
        foreach o [dict get $sc outputs] {
            check {[dict get $t values $o] == [bench::bool::eval [dict get $sc function $o] $v]} "value of $o in $t"
        }
    }
}

# ---------------------------------------------------------------------------
# Edges that switch no output, on made-up session results (no ngspice run):
# odax_csmx_1's plan (the specification's entry), a 3 x 3 table that holds
# the report point, made-up input edges, and a result for every key that
# its session would write (odax::char::cell_control).  Input charge: 3 fF
# on a switching edge, 1.5 fF on one that switches none.  Internal energy
# of an edge that switches no output (pJ; VDD times the mean of the charge
# from VDD, made 1.3 times, and the charge into VSS, made 0.7 times, the
# mean): rising 0.008, falling 0.001,
# plus 0.0004 for each input before it in the specification's order, 0.00001
# for each of its states before this one and 0.001 for each slew index (a
# tenth of these steps when falling), so that each figure tells where it
# came from.
set ::syn_slews {0.0186 0.0966 0.6408}
set ::syn_loads {0.001 0.0234 0.108}
set ::syn_cs 0.003
set ::syn_cp 0.0015

proc syn_energy {cell x j e si} {
    set k [lsearch -exact [dict get [odax::spec cells $cell] inputs] $x]
    set step [expr {0.0004 * $k + 0.00001 * $j + 0.001 * $si}]
    return [expr {$e eq "r" ? 0.008 + $step : 0.001 + $step / 10.0}]
}

proc syn_ctx {} {
    set levels $::odax::char::levels
    set n {}
    for {set i 0} {$i < [llength $levels]} {incr i} { lappend n [expr {0.1 * ($i + 1)}] }
    set shape [dict create r [dict create n $n f $levels tail 3.0] f [dict create n $n f $levels tail 3.0]]
    set c [odax::check_corner typ]
    set ctx [dict create corner typ model [dict get $c model] vdd [dict get $c vdd] temp [dict get $c temp] \
                 modellib none mode default settings [dict get $::odax::char::modes default] options {} \
                 slews $::syn_slews loads $::syn_loads shape $shape]
    foreach k {delay_pct slew_lo_pct slew_hi_pct report_slew report_load} {
        dict set ctx $k [odax::spec char $k]
    }
    return $ctx
}

# A session's made-up results: dict plan ctx cc (cell_control's answer) r.
proc syn_session {{cell odax_csmx_1}} {
    set ctx [syn_ctx]
    set vdd [dict get $ctx vdd]
    set plan [odax::char::cell_plan $cell]
    set cc [odax::char::cell_control $ctx $plan]
    set points [dict get $cc points]
    # index of each passive edge among its input's
    set jx {}
    foreach pe [dict get $plan passive] {
        set x [dict get $pe input]
        dict set jx [list $x [dict get $pe state]] [dict size [dict filter $jx key [list $x *]]]
    }
    set r {}
    foreach k [dict get $cc keys] {
        if {$k eq "done"} { dict set r $k 1; continue }
        if {[regexp {^leak\.[^.]+\.([01]+)\.(isup|v_|i_)(.*)$} $k -> bits what x]} {
            switch -- $what {
                isup { set v -1e-10 }
                i_ { set v 0 }
                v_ {
                    set i [lsearch -exact [dict get $plan inputs] $x]
                    set v [expr {[string index $bits $i] * $vdd}]
                }
            }
            dict set r $k $v
            continue
        }
        if {![regexp {^(p\d+|pp\d+)\.([rf])\.(.*)$} $k -> p e rest]} { error "made-up results: unknown key $k" }
        set pd [dict get $points $p]
        if {[dict exists $pd passive]} {
            set pe [dict get $pd passive]
            set q [expr {[syn_energy $cell [dict get $pe input] [dict get $jx [list [dict get $pe input] [dict get $pe state]]] $e [dict get $pd si]] / ($vdd * 1e12)}]
            switch -regexp -matchvar m -- $rest {
                {^(\w+)\.(vstart|vend)$} { set v [expr {[dict get $pe values [lindex $m 1]] * $vdd}] }
                {^qsup$} { set v [expr {-1.3 * $q}] }
                {^qgnd$} { set v [expr {0.7 * $q}] }
                {^qin$} { set v [expr {-$::syn_cp * 1e-12 * $vdd}] }
                default { error "made-up results: unknown key $k" }
            }
        } else {
            set tr [dict get $pd tr]
            switch -regexp -matchvar m -- $rest {
                {^(\w+)\.delay$} { set v 1e-10 }
                {^(\w+)\.trans$} { set v 5e-11 }
                {^(\w+)\.(vstart|vend)$} {
                    set o [lindex $m 1]
                    set first [expr {$e eq "r" ? [dict get $tr initial $o] : [dict get $tr final $o]}]
                    set last [expr {$e eq "r" ? [dict get $tr final $o] : [dict get $tr initial $o]}]
                    set v [expr {([lindex $m 2] eq "vstart" ? $first : $last) * $vdd}]
                }
                {^qsup$} { set v -2e-14 }
                {^qgnd$} { set v 2e-14 }
                {^qin$} { set v [expr {-$::syn_cs * 1e-12 * $vdd}] }
                default { error "made-up results: unknown key $k" }
            }
        }
        dict set r $k $v
    }
    return [dict create plan $plan ctx $ctx cc $cc r $r]
}

proc syn_assemble {s {r {}}} {
    if {$r eq ""} { set r [dict get $s r] }
    set cell [dict get $s plan cell]
    return [odax::char::assemble [dict get $s ctx] [list [dict get $s plan]] [dict create $cell {area 10.0}] \
                [dict get $s cc points] $r]
}

set ::syn [syn_session]

# The deck: a transient for each switching edge at each table point and for
# each edge that switches no output at each slew, those at the report load.
test char.passive_deck {
    set cc [dict get $::syn cc]
    set ntr [regexp -all -line {^tran } [dict get $cc text]]
    check {$ntr == 20 * 9 + 12 * 3} "$ntr transients, 20 switching edges x 9 points + 12 others x 3 slews wanted"
    set np 0
    dict for {p pd} [dict get $cc points] { if {[dict exists $pd passive]} { incr np } }
    check {$np == 12 * 3} "$np points of edges that switch no output"
    # every transient sets every input other than the switching one: the
    # state of its side inputs and the others low
    set t [dict get $cc text]
    set ins [dict get [odax::spec cells odax_csmx_1] inputs]
    foreach blk [lrange [split [string map [list "destroy all\n" \x01] $t] \x01] 0 end-1] {
        if {![regexp -line {^tran } $blk]} { continue }
        set set {}
        foreach {- nm u} [regexp -all -inline -line {^alter @vur_(\w+)\[pwl\] = \[ (.*) \]$} $blk] { lappend set $nm }
        check {[lsort $set] eq [lsort [string tolower $ins]]} "a transient sets the inputs {$set}"
    }
    # the loads set before the first of those transients: the report load
    set t [dict get $cc text]
    set i [string first "pp0r_" $t]
    set before [string range $t 0 $i]
    set rl [odax::char::num [expr {[odax::spec char report_load] * 1e-12}]]
    foreach o {x co} {
        set v none
        regexp "alter cl_$o = (\\S+)\\n(?!.*alter cl_$o )" $before -> v
        check {$v eq $rl} "load of $o before the first such transient: $v, report load $rl"
    }
}

# Energies and capacitances of the Liberty data from the made-up results.
test char.passive_assemble {
    set data [syn_assemble $::syn]
    set cd [lindex [dict get $data cells] 0]
    set ns [llength $::syn_slews]
    foreach ip [dict get $cd inpins] {
        set x [dict get $ip name]
        set want [lmap st [want_passive odax_csmx_1 $x] {when_of $st}]
        set got [lmap g [dict get $ip passive] {dict get $g when}]
        check {$got eq $want} "$x: groups when {$got}, want {$want}"
        set j 0
        foreach g [dict get $ip passive] {
            foreach kind {rise_power fall_power} e {r f} {
                set row [dict get $g $kind]
                check {[llength $row] == $ns} "$x $kind: [llength $row] values"
                for {set si 0} {$si < $ns} {incr si} {
                    set w [syn_energy odax_csmx_1 $x $j $e $si]
                    check {abs([lindex $row $si] - $w) <= 1e-9 * $w} "$x when [dict get $g when] $kind slew $si: [lindex $row $si], made up $w"
                }
            }
            incr j
        }
        # each state weighs alike in the means: switching and passive
        # states of the input, 3 fF and 1.5 fF
        set np [llength $want]
        set nst [llength [side_states_of odax_csmx_1 $x]]
        set m [expr {(($nst - $np) * $::syn_cs + $np * $::syn_cp) / double($nst)}]
        foreach kind {rise fall} {
            check {abs([dict get $ip ${kind}_capacitance] - $m) <= 1e-9 * $m} "$x ${kind}_capacitance [dict get $ip ${kind}_capacitance], want $m"
            set rg [dict get $ip ${kind}_range]
            check {abs([lindex $rg 0] - $::syn_cp) <= 1e-12 && abs([lindex $rg 1] - $::syn_cs) <= 1e-12} "$x ${kind}_range $rg"
        }
    }
    # the switching edges' groups are those the function calls for
    foreach op [dict get $cd outpins] {
        set o [dict get $op name]
        set got [lmap a [dict get $op arcs] {list [dict get $a related] [expr {[dict exists $a when] ? [dict get $a when] : ""}] [dict get $a sense]}]
        check {$got eq [want_arcs odax_csmx_1 $o]} "$o arcs: $got"
    }
}

# An output of an edge that switches no output off its value at the start
# or end of the window, by just past the settling limit (settle_tol of the
# supply) on each side, fails; just inside passes.
test char.passive_settle_limit {
    set vdd [dict get $::syn ctx vdd]
    set lim [expr {$::odax::char::settle_tol * $vdd}]
    set r [dict get $::syn r]
    # pp0: the first edge that switches no output (D0 with S high, all low)
    set pd [dict get $::syn cc points pp0]
    check {[dict get $pd passive input] eq "D0"} "pp0 is [dict get $pd passive]"
    foreach o {X CO} {
        foreach at {vstart vend} e {r f} {
            set k pp0.$e.$o.$at
            set v0 [dict get $r $k]
            foreach sgn {1 -1} {
                set msg [must_raise { syn_assemble $::syn [dict replace $r $k [expr {$v0 + $sgn * 1.01 * $lim}]] }]
                check {[string match "*D0*switches no output*output $o*not settled*" $msg]} "$k off by [expr {$sgn * 1.01}] x the limit: $msg"
                syn_assemble $::syn [dict replace $r $k [expr {$v0 + $sgn * 0.99 * $lim}]]
            }
        }
    }
    # a result missing fails
    must_raise { syn_assemble $::syn [dict remove $r pp0.r.qsup] }
}

# The Liberty text of the made-up data: a header of the committed files'
# length, read back with the groups and figures, the template there.
proc syn_text {{data {}}} {
    if {$data eq ""} { set data [syn_assemble $::syn] }
    dict set data libname [odax::libname typ]
    dict set data header [odax::char::header_lines [dict get $::syn ctx] $data {}]
    return [odax::liberty::write $data]
}
set ::syntext [syn_text]

test char.passive_liberty_read_back {
    # as many header lines before the worst-case delays as the committed file
    set ref [split $::reftext \n]
    set n [lsearch -glob $ref " Worst-case delay*"]
    check {$n > 0 && [lindex $ref 0] eq "/*"} "the committed file's header has no worst-case line"
    set h [odax::char::header_lines [dict get $::syn ctx] [dict create libname x] {}]
    check {[llength $h] == $n} "header of [llength $h] lines up to the worst-case delays, the committed file's $n"
    check {[string match "*switch no output*" [join $h]] && ![string match "*not simulated*" [join $h]]} "the header does not describe the edges that switch no output: [join $h]"
    set tree [odax::liberty::parse_text $::syntext]
    set tm [lsearch -all -exact -index 2 [odax::libparse::find [lindex $tree 3] group power_lut_template] $::odax::liberty::passive_template]
    check {[llength $tm] == 1} "[llength $tm] templates $::odax::liberty::passive_template"
    set tb [lindex [odax::libparse::find [lindex $tree 3] group power_lut_template] [lindex $tm 0] 3]
    check {[odax::libparse::attr $tb variable_1] eq "input_transition_time" && ![odax::libparse::has_attr $tb variable_2]} "template variables"
    foreach x [dict get [odax::spec cells odax_csmx_1] inputs] {
        set pp [odax::liberty::passive_power $tree odax_csmx_1 $x]
        check {[lmap g $pp {dict get $g when}] eq [lmap st [want_passive odax_csmx_1 $x] {when_of $st}]} "$x: groups [lmap g $pp {dict get $g when}]"
        set j 0
        foreach g $pp {
            foreach kind {rise_power fall_power} e {r f} {
                set si 0
                foreach s $::syn_slews {
                    set v [odax::liberty::at_slew [dict get $g $kind] $s]
                    set w [syn_energy odax_csmx_1 $x $j $e $si]
                    check {abs($v - $w) <= 1e-5 * $w} "$x when [dict get $g when] $kind at $s: $v, made up $w"
                    incr si
                }
            }
            incr j
        }
    }
    # the one-index look-up: a slew off the axis, a table of two indexes
    set g [lindex [odax::liberty::passive_power $tree odax_csmx_1 S] 0]
    must_raise { odax::liberty::at_slew [dict get $g rise_power] 0.05 }
    must_raise { odax::liberty::at_slew [dict create index_1 {0.1 0.2} index_2 {0.1 0.2} values {{1 2} {3 4}}] 0.1 }
    must_raise { odax::liberty::at_slew [dict create index_1 {0.1 0.2} values {{1 2} {3 4}}] 0.1 }
    # data without such edges: no template (the drawn cells' files)
    set d2 [syn_assemble $::syn]
    set cells {}
    foreach cd [dict get $d2 cells] {
        set ips {}
        foreach ip [dict get $cd inpins] { lappend ips [dict replace $ip passive {}] }
        lappend cells [dict replace $cd inpins $ips]
    }
    check {![string match "*$::odax::liberty::passive_template*" [syn_text [dict replace $d2 cells $cells]]]} "a file without such groups has the template"
}

# The comparison of a regenerated file with the committed one on these
# groups: an energy just past and just inside its limit on each side, where
# the relative term rules (a rising edge, 9 fJ) and where the absolute term
# does (a falling edge, 1.1 fJ); a group missing or extra, a changed when, the
# template missing.
test char.passive_compare {
    set t $::syntext
    check {[llength [odax::liberty::compare_text $t $t]] == 0} "the file against itself"
    set m {rise_power (passive_energy_template_7x1)}
    foreach marker [list $m {fall_power (passive_energy_template_7x1)}] term {rel abs} {
        set v [value_at $t $marker 1]
        set l [lim $v energy]
        set rl [expr {[dict get $::tol liberty_rel] * abs($v)}]
        set al [dict get $::tol liberty_abs energy]
        check {$term eq "rel" ? $rl > $al : $al > $rl} "$marker $v: the $term term does not rule"
        foreach sign {1 -1} {
            set d [odax::liberty::compare_text $t [plant $t $marker 1 [expr {$v + $sign * 1.01 * $l}]]]
            check {[llength $d] == 1 && [string match "*pin(D0)/internal_power( when=*)/*_power(*)/values\\\[1\\\]*(energy)" [lindex $d 0]]} "$marker $v moved by [expr {$sign * 1.01}] x limit: $d"
            set d [odax::liberty::compare_text $t [plant $t $marker 1 [expr {$v + $sign * 0.99 * $l}]]]
            check {[llength $d] == 0} "$marker $v moved by [expr {$sign * 0.99}] x limit: $d"
        }
    }
    # the first group of pin D0 cut, or put twice
    set at [string first "    pin (D0) \{" $t]
    set k [regexp -all {internal_power \(\) \{} [string range $t 0 $at]]
    set cut [cut_group $t "internal_power () \{" $k]
    check {[string length $cut] < [string length $t]} "nothing cut"
    check {[llength [odax::liberty::compare_text $t $cut]] >= 1} "a missing group passed"
    set i [string first "      internal_power () \{" $t $at]
    set e [string first "\n      \}\n" $t $i]
    set grp [string range $t $i [expr {$e + 8}]]
    check {[llength [odax::liberty::compare_text $t [string replace $t $i [expr {$e + 8}] "$grp$grp"]]] >= 1} "an extra group passed"
    # a changed when
    set w [lindex [want_passive odax_csmx_1 D0] 0]
    set j [string first "when : \"[when_of $w]\";" $t $at]
    check {$j > 0} "no when of D0"
    set t2 [string replace $t $j [expr {$j + [string length "when : \"[when_of $w]\";"] - 1}] "when : \"[when_of [lreplace $w end end 0]]\";"]
    check {[llength [odax::liberty::compare_text $t $t2]] >= 1} "a changed when passed"
    # the template missing
    set a [string first "  power_lut_template (passive_energy_template_7x1) \{" $t]
    set b [string first "\n  \}\n" $t $a]
    check {[llength [odax::liberty::compare_text $t [string replace $t $a [expr {$b + 4}] ""]]] >= 1} "a missing template passed"
}

# The Verilog model ignores the groups; OpenSTA reads them with no error or
# warning.
test char.passive_verilog_and_sta {
    set dir [odax::build tmp char_passive]
    file delete -force $dir
    file mkdir [file join $dir with] [file join $dir without]
    set lib [file join $dir with odax_[odax::libname typ].lib]
    odax::write_file $lib $::syntext
    set d2 [syn_assemble $::syn]
    set cells {}
    foreach cd [dict get $d2 cells] {
        set ips {}
        foreach ip [dict get $cd inpins] { lappend ips [dict replace $ip passive {}] }
        lappend cells [dict replace $cd inpins $ips]
    }
    odax::write_file [file join $dir without odax_[odax::libname typ].lib] [syn_text [dict replace $d2 cells $cells]]
    set v1 [odax::verilog::generate [file join $dir with]]
    set v2 [odax::verilog::generate [file join $dir without]]
    check {[string match "*module odax_csmx_1 *" $v1]} "no module of odax_csmx_1"
    check {$v1 eq $v2} "the model differs with the input pins' internal_power groups"
    odax::need_tool sta
    set v [file join $dir top.v]
    odax::write_file $v "module top (d0, d1, c0, c1, s, x, co);\n  input d0, d1, c0, c1, s;\n  output x, co;\n  odax_csmx_1 u1 (.X(x), .CO(co), .D0(d0), .D1(d1), .C0(c0), .C1(c1), .S(s));\nendmodule\n"
    set tcl [file join $dir sta.tcl]
    odax::write_file $tcl "read_liberty $lib\nread_verilog $v\nlink_design top\nset_input_transition [odax::spec char report_slew] \[all_inputs\]\nset_load [odax::spec char report_load] \[all_outputs\]\nreport_checks -unconstrained -digits 6\nputs ODAX_STA_DONE\n"
    set rc [catch {exec sta -no_init -exit $tcl 2>@1} out]
    check {$rc == 0} "sta: $out"
    check {[string match "*ODAX_STA_DONE*" $out]} "sta did not finish: $out"
    check {[regexp {u1/(X|CO) } $out]} "sta reported no path through the cell: $out"
    foreach line [split $out \n] {
        check {![regexp -nocase {warning|error} $line]} "sta: $line"
    }
}

# ---------------------------------------------------------------------------
# The Verilog model.
test char.verilog_equals_regenerated {
    set v [odax::read_file [file join $::t::root verilog odax.v]]
    check {$v eq [odax::verilog::generate [file join $::t::root lib]]} "verilog/odax.v is not the model regenerated from lib/"
    foreach c [odax::built_cells] {
        set sc [odax::spec cells $c]
        check {[odax::verilog_ports $c] eq [concat [dict get $sc outputs] [dict get $sc inputs]]} "$c: port order [odax::verilog_ports $c]"
    }
}

foreach bc [odax::built_cells] {
    test char.verilog_delays_are_liberty_values.$bc [list apply {{cell} {
        set v [odax::read_file [file join $::t::root verilog odax.v]]
        set paths [lsearch -all -inline -exact -index 0 [odax::verilog::paths $v] $cell]
        set slew [odax::spec char report_slew]
        set load [odax::spec char report_load]
        set typ [odax::liberty::read [lib_path $::t::root typ]]
        set slow [odax::liberty::read [lib_path $::t::root slow]]
        set n 0
        foreach out [dict get [odax::spec cells $cell] outputs] {
            foreach a [odax::liberty::arcs $typ $cell $out] {
                set rel [dict get $a related]
                set cond [dict get $a sdf_cond]
                set p [lsearch -all -inline -exact -index 3 [lsearch -all -inline -exact -index 2 [lsearch -all -inline -exact -index 1 $paths $out] $rel] $cond]
                check {[llength $p] == 1} "[llength $p] paths for $out<-$rel if ($cond)"
                lassign [lindex $p 0] - - - - rise fall
                set b [odax::verilog::match_arc $slow $cell $out $a]
                foreach kind {cell_rise cell_fall} trip [list $rise $fall] {
                    set t [odax::liberty::at [dict get $a $kind] $slew $load]
                    set s [odax::liberty::at [dict get $b $kind] $slew $load]
                    # no fast corner file: min is the typ figure
                    check {[lindex $trip 0] == $t && [lindex $trip 1] == $t && [lindex $trip 2] == $s} "$out<-$rel ($cond) $kind: model $trip, Liberty typ $t slow $s"
                }
                incr n
            }
        }
        set want 0
        foreach o [dict get [odax::spec cells $cell] outputs] { incr want [llength [want_arcs $cell $o]] }
        check {$n == $want && [llength $paths] == $want} "$n arcs, [llength $paths] paths, the function calls for $want"
    }} $bc]
}

test char.verilog_compiles {
    odax::need_tool iverilog
    set out [file join [odax::build tmp] char_iverilog.out]
    set rc [catch {exec iverilog -gspecify -o [file join [odax::build tmp] char_odax.vvp] [file join $::t::root verilog odax.v] 2>@1} msg]
    check {$rc == 0} "iverilog: $msg"
    check {![regexp -nocase {error} $msg]} "iverilog: $msg"
}

# ---------------------------------------------------------------------------
# OpenSTA reads each Liberty file with no error or warning; for every drawn
# cell, the greatest arrival it reports from the inputs to each output is
# the Liberty's greatest delay of that output.
foreach bc [odax::built_cells] {
    test char.sta_reads_liberty.$bc [list apply {{cell} {
        odax::need_tool sta
        set sc [odax::spec cells $cell]
        set ins [dict get $sc inputs]
        set outs [dict get $sc outputs]
        set slew [odax::spec char report_slew]
        set load [odax::spec char report_load]
        set v [file join [odax::build tmp] char_sta_top_$cell.v]
        set nets [lmap p [concat $ins $outs] {string tolower $p}]
        set conns [join [lmap p [concat $outs $ins] {expr {".$p\([string tolower $p]\)"}}] {, }]
        odax::write_file $v "module top ([join $nets {, }]);\n  input [join [lmap p $ins {string tolower $p}] {, }];\n  output [join [lmap p $outs {string tolower $p}] {, }];\n  $cell u1 ($conns);\nendmodule\n"
        foreach corner [odax::spec ci_corners] {
            set lib [lib_path $::t::root $corner]
            set tcl [file join [odax::build tmp] char_sta_${cell}_$corner.tcl]
            set s "read_liberty $lib\nread_verilog $v\nlink_design top\n"
            append s "set_input_transition $slew \[all_inputs\]\nset_load $load \[all_outputs\]\n"
            foreach o $outs {
                append s "report_checks -unconstrained -through \[get_pins u1/$o\] -to \[get_ports [string tolower $o]\] -digits 6 -path_delay max\n"
            }
            append s "puts ODAX_STA_DONE\n"
            odax::write_file $tcl $s
            set rc [catch {exec sta -no_init -exit $tcl 2>@1} out]
            check {$rc == 0} "sta $corner: $out"
            check {[string match "*ODAX_STA_DONE*" $out]} "sta $corner did not finish: $out"
            foreach line [split $out \n] {
                check {![regexp -nocase {warning|error} $line]} "sta $corner: $line"
            }
            set tree [odax::liberty::read $lib]
            foreach o $outs {
                set mx 0
                foreach a [odax::liberty::arcs $tree $cell $o] {
                    foreach kind {cell_rise cell_fall} {
                        set mx [expr {max($mx, [odax::liberty::at [dict get $a $kind] $slew $load])}]
                    }
                }
                check {[regexp "(\[0-9.\]+)\\s+\[0-9.\]+ \[v^\] u1/$o " $out -> got]} "no u1/$o line in sta $corner output"
                check {abs($got - $mx) < 1e-6} "sta $corner $o: $got, Liberty greatest $mx"
            }
        }
    }} $bc]
}

# ---------------------------------------------------------------------------
# Greatest and least selections, on unequal inputs in both orders.
test char.pick_both_orders {
    set e1 {c 00 10 S rise 0.30}
    set e2 {c 01 11 S fall 0.20}
    set e3 {c 11 01 CO fall 0.25}
    foreach l [list [list $e1 $e2 $e3] [list $e3 $e2 $e1] [list $e2 $e1 $e3]] {
        check {[odax::char::pick $l max] eq $e1} "max of $l"
        check {[odax::char::pick $l min] eq $e2} "min of $l"
    }
    check {[odax::char::minmax {0.004 0.005}] eq {0.004 0.005}}
    check {[odax::char::minmax {0.005 0.004}] eq {0.004 0.005}}
    check {[odax::char::minmax {0.0045 0.005 0.004}] eq {0.004 0.005}}
    must_raise { odax::char::pick {} max }
}

# Patterns and edges of every arc, and the worst over them, on a synthetic
# data set whose delays are all different; the arc order reversed gives the
# same answer.
# A 7 x 7 table holding v at row si, column li and 9.0 elsewhere.
proc tbl {v si li} {
    set rows {}
    for {set i 0} {$i < 7} {incr i} {
        set r {}
        for {set j 0} {$j < 7} {incr j} { lappend r [expr {$i == $si && $j == $li ? $v : 9.0}] }
        lappend rows $r
    }
    return $rows
}
test char.pattern_delays_worst {
    set slews [odax::spec char slews]
    set loads [odax::spec char loads]
    set si [lsearch -exact $slews [odax::spec char report_slew]]
    set li [lsearch -exact $loads [odax::spec char report_load]]
    set arcs [list \
        [dict create related A sense positive_unate when !B sdf_cond x cell_rise [tbl 0.11 $si $li] cell_fall [tbl 0.12 $si $li]] \
        [dict create related A sense negative_unate when B sdf_cond x cell_rise [tbl 0.31 $si $li] cell_fall [tbl 0.14 $si $li]] \
        [dict create related B sense positive_unate when !A sdf_cond x cell_rise [tbl 0.15 $si $li] cell_fall [tbl 0.16 $si $li]] \
        [dict create related B sense negative_unate when A sdf_cond x cell_rise [tbl 0.17 $si $li] cell_fall [tbl 0.09 $si $li]]]
    foreach order [list $arcs [lreverse $arcs]] {
        set data [dict create ctx [dict create slews $slews loads $loads report_slew [odax::spec char report_slew] report_load [odax::spec char report_load]] \
                      cells [list [dict create name odax_ha_1 inputs {A B} functions {S A^B} outpins [list [dict create name S arcs $order]]]]]
        set pd [odax::char::pattern_delays $data]
        check {[llength $pd] == 8} "[llength $pd] transitions"
        # greatest: A falls with B=1, S rises (0.31); least: B rises with
        # A=1, S falls (0.09)
        check {[lrange [odax::char::pick $pd max] 1 end] eq {11 01 S rise 0.31}} "max [odax::char::pick $pd max]"
        check {[lrange [odax::char::pick $pd min] 1 end] eq {10 11 S fall 0.09}} "min [odax::char::pick $pd min]"
        set froms [lsort [lmap e $pd {list [lindex $e 1] [lindex $e 2]}]]
        check {$froms eq [lsort {{00 10} {10 00} {01 11} {11 01} {00 01} {01 00} {10 11} {11 10}}]} "patterns $froms"
    }
}

# A group's when need not name every input (odax_csmx_1's D0 groups name
# D1 and S): its delay stands for every pattern of the inputs it leaves
# out, each of them taken both ways, so that the worst case runs over every
# input pattern; in both orders of the arcs.
test char.pattern_delays_unnamed_inputs {
    set slews [odax::spec char slews]
    set loads [odax::spec char loads]
    set si [lsearch -exact $slews [odax::spec char report_slew]]
    set li [lsearch -exact $loads [odax::spec char report_load]]
    set arcs [list \
        [dict create related D0 sense positive_unate when !D1&!S sdf_cond x cell_rise [tbl 0.21 $si $li] cell_fall [tbl 0.22 $si $li]] \
        [dict create related D0 sense positive_unate when D1&!S sdf_cond x cell_rise [tbl 0.23 $si $li] cell_fall [tbl 0.24 $si $li]]]
    # inputs D0 D1 C0 C1 S: D0 changes with S low, D1, C0 and C1 each way
    set want {}
    foreach d1 {0 1} {
        foreach c0 {0 1} {
            foreach c1 {0 1} {
                lappend want [list 0$d1$c0${c1}0 1$d1$c0${c1}0] [list 1$d1$c0${c1}0 0$d1$c0${c1}0]
            }
        }
    }
    foreach order [list $arcs [lreverse $arcs]] {
        set data [dict create ctx [dict create slews $slews loads $loads report_slew [odax::spec char report_slew] report_load [odax::spec char report_load]] \
                      cells [list [dict create name odax_csmx_1 inputs {D0 D1 C0 C1 S} \
                                       functions {X (S&D1)|(!S&D0) CO (S&C1)|(!S&C0)} \
                                       outpins [list [dict create name X arcs $order]]]]]
        set pd [odax::char::pattern_delays $data]
        check {[llength $pd] == 16} "[llength $pd] transitions, 16 expected (2 groups x 4 patterns of C0 C1 x 2 edges)"
        set froms [lsort [lmap e $pd {list [lindex $e 1] [lindex $e 2]}]]
        check {$froms eq [lsort $want]} "patterns $froms"
        check {[lindex [odax::char::pick $pd max] end] == 0.24} "max [odax::char::pick $pd max]"
        check {[lindex [odax::char::pick $pd min] end] == 0.21} "min [odax::char::pick $pd min]"
        # every pattern of D1=1 carries the second group's delays
        foreach e $pd {
            set d1 [string index [lindex $e 1] 1]
            set v [lindex $e end]
            check {($d1 == 1) == ($v > 0.225)} "pattern [lindex $e 1] -> [lindex $e 2]: delay $v"
        }
    }
}

# ---------------------------------------------------------------------------
test char.plan_and_functions {
    set p [odax::char::cell_plan odax_ha_1]
    set tr [dict get $p transitions]
    check {[llength $tr] == 4} "[llength $tr] transitions"
    set sw {}
    foreach t $tr { lappend sw [list [dict get $t input] [dict get $t state] [dict get $t switching]] }
    check {$sw eq {{A {B 0} S} {A {B 1} {S CO}} {B {A 0} S} {B {A 1} {S CO}}}} "switching sets $sw"
    foreach {f vals want} {A^B {A 1 B 1} 0 A^B {A 1 B 0} 1 A&B {A 1 B 1} 1 {(A&B)|(A&CI)|(B&CI)} {A 0 B 1 CI 1} 1
        {!(A^B^C)} {A 1 B 0 C 0} 0 {(S&D1)|(!S&D0)} {S 0 D1 1 D0 0} 0} {
        check {[odax::char::eval_fn $f $vals] == $want} "$f at $vals"
    }
    must_raise { odax::char::eval_fn A#B {A 1 B 1} }
    must_raise { odax::char::eval_fn A^C {A 1 B 1} }
}

test char.parse_results_damaged {
    set f [file join [odax::build tmp] char_results.txt]
    odax::write_file $f "R a 1.5E-10\nR b -2\n"
    check {[dict get [odax::char::parse_results $f {a b}] a] == 1.5e-10}
    foreach bad [list "R a 1.5E-10\n" "R a 1.5E-10\nR b\n" "R a 1.5E-10\nR b nan\n" \
                     "R a 1.5E-10\nR b inf\n" "R a 1\nR b 2\nError: measure failed\n" \
                     "R a 1\nR a 1\nR b 2\n" "R a 1\nR b 2x\n"] {
        odax::write_file $f $bad
        must_raise { odax::char::parse_results $f {a b} }
    }
    file delete $f
    must_raise { odax::char::parse_results $f {a b} }
    # the solver counts that the summary reports
    set log "Transient iterations = 12\nTransient timepoints = 5\n"
    check {[odax::char::solver_counts $log x] eq {traniter 12 tranpoints 5}}
    must_raise { odax::char::solver_counts "Transient iterations = 12\n" x }
    must_raise { odax::char::solver_counts "" x }
}

# ---------------------------------------------------------------------------
# Errors: one line, exit 1, committed files untouched.
test char.errors_arguments {
    set d [project_copy char_args]
    set before [sums $d {lib verilog}]
    foreach {args pat} {
        {-corner nokit}            {*unknown corner: nokit*}
        {}                         {*needs -corner*}
        {-corner typ -temp abc}    {*not a number: abc*}
        {-corner typ -temp 175.01} {*175.01*outside*}
        {-corner typ -temp -55.01} {*-55.01*outside*}
        {-corner typ -temp}        {*needs a value*}
        {-corner typ -speed 1}     {*unknown option*}
        {-corner typ -jobs 0}      {*-jobs takes a whole number*}
        {-corner typ -jobs x}      {*-jobs takes a whole number*}
        {-corner typ -jobs}        {*needs a value*}
    } {
        one_line_error [odax_cmd -dir $d char {*}$args] $pat
    }
    check {[sums $d {lib verilog}] eq $before} "a failed char changed lib/ or verilog/"
    # the range's own ends are accepted
    check {[dict get [odax::char::parse_args {-corner slow -temp 175}] temp] == 175}
    check {[dict get [odax::char::parse_args {-corner slow -temp -55}] temp] == -55}
    check {[dict get [odax::char::parse_args {-corner slow}] temp] == 125}
    check {[odax::libname slow 125] eq "slow_1p08V_125C"}
    check {[dict get [odax::char::parse_args {-corner typ -reference -jobs 2}] mode] eq "reference"}
    check {[dict get [odax::char::parse_args {-corner typ -reference -jobs 2}] jobs] == 2}
    check {[dict get [odax::char::parse_args {-corner typ}] mode] eq "default"}
}

test char.error_missing_ngspice {
    set d [copy_with_pex char_nongspice $::cell]
    keep_only_cells $d $::cell
    set before [sums $d {lib verilog}]
    set keep {}
    foreach dir [split $::env(PATH) :] {
        if {$dir ne "" && ![file executable [file join $dir ngspice]]} { lappend keep $dir }
    }
    one_line_error [odax_cmd -dir $d -env [list PATH [join $keep :]] char -corner typ] {*missing tool: ngspice*}
    check {[sums $d {lib verilog}] eq $before} "changed committed files"
}

test char.error_missing_netlist {
    set d [project_copy char_nonetlist]
    keep_only_cells $d $cell
    set before [sums $d {lib verilog}]
    one_line_error [odax_cmd -dir $d char -corner typ] "*missing netlist with parasitics*${cell}_pex.spice*"
    check {[sums $d {lib verilog}] eq $before} "changed committed files"
}

test char.error_missing_lef {
    set d [copy_with_pex char_nolef $::cell]
    keep_only_cells $d $::cell
    file delete [file join $d lef $cell.lef]
    set before [sums $d {lib verilog}]
    one_line_error [odax_cmd -dir $d char -corner typ] "*missing input file*$cell.lef*"
    check {[sums $d {lib verilog}] eq $before} "changed committed files"
}

test char.error_netlist_pins_out_of_order {
    set d [copy_with_pex char_pinorder $::cell]
    keep_only_cells $d $::cell
    set f [file join $d build cells $cell ${cell}_pex.spice]
    set t [odax::read_file $f]
    check {[regsub {(?n)^\.subckt odax_ha_1 S CO A B VDD VSS$} $t {.subckt odax_ha_1 CO S A B VDD VSS} t] == 1} "no .subckt line to swap"
    odax::write_file $f $t
    set before [sums $d {lib verilog}]
    one_line_error [odax_cmd -dir $d char -corner typ] "*pins are 'CO S A B VDD VSS'*"
    check {[sums $d {lib verilog}] eq $before} "changed committed files"
}

test char.error_netlist_unknown_model {
    set d [copy_with_pex char_badmodel $::cell]
    keep_only_cells $d $::cell
    set f [file join $d build cells $cell ${cell}_pex.spice]
    set t [odax::read_file $f]
    check {[regsub -all {sg13_lv_nmos } $t {sg13_lv_nmosx } t] > 0} "no nmos to rename"
    odax::write_file $f $t
    set before [sums $d {lib verilog}]
    one_line_error [odax_cmd -dir $d char -corner typ] "*"
    check {[sums $d {lib verilog}] eq $before} "changed committed files"
}
