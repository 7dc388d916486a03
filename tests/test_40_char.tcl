# The characterisation step (tcl/odax/char.tcl, liberty.tcl, verilog.tcl),
# which characterises every drawn cell (odax::built_cells) in one run:
# - char at the CI corners (typ and slow) in a project copy regenerates each
#   committed Liberty file within the specification's tolerance; the
#   reference mode (-reference, a fine fixed step) at the same corners in a
#   second copy, run at the same time, writes no committed file, agrees with
#   the default mode on every figure within the same tolerance, and needs at
#   least four times the default mode's solver iterations for every cell
#   (counts that ngspice reports, not seconds; planted counts just past that
#   limit, one cell short and cut lines fail);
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
#   characteriser's); the characteriser's plan switches the same outputs;
#   verilog/odax.v equals the model regenerated from the committed Liberty
#   files and the cell's path delays equal the Liberty values; OpenSTA reads
#   each committed Liberty file with no error or warning, and its worst
#   arrival through the cell equals the Liberty's greatest delay; iverilog
#   compiles the model;
# - the greatest/least selections on unequal inputs in both orders;
# - the result-file parser on missing, garbled and non-finite values, the
#   solver-count reader on a log without counts;
# - on odax_ha_1 alone (in copies where it is the only drawn cell): wrong
#   corner, bad temperature, bad -jobs, missing ngspice, missing netlist or
#   LEF, a netlist with its pins out of order or a device model it cannot
#   load: one line on stderr, exit 1, committed files untouched.
# The four runs of char.regenerated_within_tolerance take each -jobs from
# the CPUs this process may use (odax::cpus): a default run a quarter of
# them, a reference run half of them (it is the longer), at least 1 and at
# most the number of drawn cells.  Run time with odax_ha_1 and odax_fa_1
# drawn: 13 min 38 s (`taskset -c 0-3 tclsh tests/run.tcl test_40_char`, 4
# CPUs of a busy 8-CPU machine: default -jobs 1, reference -jobs 2), of
# which 13 min are those four runs; the reference session of odax_fa_1 at
# each corner (one ngspice session, about 13 min) sets that time, whatever
# -jobs.  The rest takes about 40 s.
source [file join $::t::root tcl odax char.tcl]
source [file join $::t::root tests bench liberty.tcl]

set cell odax_ha_1
set pex [file join $::t::root build cells $cell ${cell}_pex.spice]

proc lib_path {dir corner} {
    return [file join $dir lib odax_[odax::libname $corner].lib]
}
proc ref_path {dir corner} {
    set n [odax::libname $corner]
    return [file join $dir build char $n-reference odax_$n.lib]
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

# ---------------------------------------------------------------------------
# The real runs: both CI corners in the default mode in one copy and in the
# reference mode in another, all four at once.
set ::runs {}
test char.regenerated_within_tolerance {
    set d [copy_with_pex char_regen]
    set dr [copy_with_pex char_ref]
    set before [sums $::t::root {lib verilog}]
    set rbefore [sums $dr {lib verilog}]
    set pipes {}
    set n [llength [odax::built_cells]]
    set cpus [odax::cpus]
    set jd [expr {max(1, min($n, $cpus / 4))}]
    set jr [expr {max(1, min($n, $cpus / 2))}]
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

test char.reference_mode_agrees {
    check {[dict size $::runs]} "the runs of char.regenerated_within_tolerance did not happen"
    set d [dict get $::runs dir]
    set dr [dict get $::runs refdir]
    foreach corner [odax::spec ci_corners] {
        lassign [dict get $::runs outs reference,$corner] rc txt
        check {$rc == 0} "char -corner $corner -reference failed: [string trim $txt]"
        check {[string match "*reference run: wrote build/char/*-reference/*no committed file written*" $txt]} "reference run output: $txt"
        check {[file isfile [ref_path $dr $corner]]} "no reference Liberty for $corner"
        # every table entry, energy, capacitance and leakage
        set diffs [odax::liberty::compare_files [ref_path $dr $corner] [lib_path $d $corner]]
        check {[llength $diffs] == 0} "$corner: [llength $diffs] figures of the default mode off the reference: [join [lrange $diffs 0 2] {; }]"
    }
    check {[sums $dr {lib verilog}] eq [dict get $::runs rbefore]} "the reference mode changed lib/ or verilog/"
}

# Solver iterations (the work of a session: PSP103 evaluations dominate it)
# of the reference mode over the default mode, per corner: at least 4.
# quarter_work: the outputs of a default and a reference run -> "" when the
# reference needed at least four times the default mode's iterations for
# every cell, else what is wrong.
proc quarter_work {fastout refout} {
    set fast [iterations $fastout]
    set ref [iterations $refout]
    if {![dict size $fast] || [lsort [dict keys $fast]] ne [lsort [dict keys $ref]]} {
        return "solver counts of cells {[dict keys $fast]} (default) and {[dict keys $ref]} (reference)"
    }
    dict for {c n} $fast {
        set ratio [expr {double([dict get $ref $c]) / $n}]
        if {!($ratio >= 4.0)} {
            return "$c: reference [dict get $ref $c] iterations, default $n: ratio [format %.3f $ratio], less than 4"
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

# The same judgement on planted outputs: a ratio of exactly 4 passes, one
# iteration more in the default mode fails, as does one cell of two short;
# outputs without counts, or with a count cut off, fail.
test char.quarter_work_limits {
    proc line {c n} { return "odax char: $c: ngspice session 1.0 s, 10 time points, $n solver iterations" }
    set ref "[line a 400000]\n[line b 800000]"
    check {[quarter_work "[line a 100000]\n[line b 200000]" $ref] eq ""} "ratio 4 failed"
    check {[quarter_work "[line a 100001]\n[line b 200000]" $ref] ne ""} "ratio just under 4 passed (a)"
    check {[quarter_work "[line a 100000]\n[line b 200001]" $ref] ne ""} "ratio just under 4 passed (b)"
    check {[quarter_work "" $ref] ne ""} "no counts passed"
    check {[quarter_work [line a 100000] $ref] ne ""} "a cell without counts passed"
    check {[quarter_work "[line a 100000]\n[string range [line b 200000] 0 end-20]" $ref] ne ""} "a cut line passed"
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
# fails.
test char.run_jobs {
    set dir [odax::build tmp run_jobs]
    file delete -force $dir
    file mkdir $dir
    set items {}
    foreach {k secs code} {a 0.6 3 b 0.2 0 c 0.4 5} {
        lappend items [dict create key $k dir $dir log [file join $dir $k.log] \
                           cmd [list sh -c "sleep $secs; echo out-$k; exit $code"]]
    }
    lappend items [dict create key t dir $dir log [file join $dir t.log] cmd {sleep 30}]
    lappend items [dict create key n dir [file join $dir nodir] log [file join $dir n.log] cmd {true}]
    set r [odax::run_jobs $items 3 2]
    foreach {k rc} {a 3 b 0 c 5 t 124} {
        check {[dict get $r $k rc] == $rc} "$k: exit code [dict get $r $k rc], not $rc"
    }
    check {[dict get $r n rc] != 0} "a folder that does not exist passed"
    check {[string trim [odax::read_file [file join $dir a.log]]] eq "out-a"} "log of a"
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

# Timing groups of output o: {related when sense} for each input (in the
# specification's order) and each side state where o follows the input;
# the only such state of an input gives a group without a when.
proc want_arcs {cell o} {
    set sc [odax::spec cells $cell]
    set ins [dict get $sc inputs]
    set fn [dict get $sc function $o]
    set out {}
    foreach x $ins {
        set arcs {}
        foreach st [side_states $ins $x] {
            set v0 [bench::bool::eval $fn [concat $st [list $x 0]]]
            set v1 [bench::bool::eval $fn [concat $st [list $x 1]]]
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

# The plan's switching sets (tcl/odax/char.tcl) against the function: each
# input edge in each side state switches the outputs whose value changes,
# and an edge that switches none is left out.
foreach bc [odax::built_cells] {
    test char.plan_matches_function.$bc [list apply {{cell} {
        set sc [odax::spec cells $cell]
        set ins [dict get $sc inputs]
        set want {}
        foreach x $ins {
            foreach st [side_states $ins $x] {
                set sw {}
                foreach o [dict get $sc outputs] {
                    set fn [dict get $sc function $o]
                    if {[bench::bool::eval $fn [concat $st [list $x 0]]] != [bench::bool::eval $fn [concat $st [list $x 1]]]} { lappend sw $o }
                }
                if {[llength $sw]} { lappend want [list $x $st $sw] }
            }
        }
        set got {}
        foreach t [dict get [odax::char::cell_plan $cell] transitions] {
            lappend got [list [dict get $t input] [dict get $t state] [dict get $t switching]]
        }
        check {$got eq $want} "plan of $cell: $got, function: $want"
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
test char.pattern_delays_worst {
    set slews [odax::spec char slews]
    set loads [odax::spec char loads]
    set si [lsearch -exact $slews [odax::spec char report_slew]]
    set li [lsearch -exact $loads [odax::spec char report_load]]
    proc tbl {v si li} {
        set rows {}
        for {set i 0} {$i < 7} {incr i} {
            set r {}
            for {set j 0} {$j < 7} {incr j} { lappend r [expr {$i == $si && $j == $li ? $v : 9.0}] }
            lappend rows $r
        }
        return $rows
    }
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
