# Independent re-simulation of a cell's Liberty (tests/bench).  Written apart
# from the characteriser (tcl/odax/char.tcl, tcl/odax/liberty.tcl): own
# decks (sim.tcl), own Liberty reader (liberty.tcl), own measurement
# conventions, stated below.  The comparisons are pure procs over simulated
# results, so a test can run the simulations once and compare them with
# several Liberty texts (the committed one and planted wrong copies).
#
# Conventions of this bench, and how they compare with the kit's Liberty
# (tests/bench/kitcal.tcl: the kit's sg13g2_inv_1 and sg13g2_and2_1 from the
# kit's schematic netlist, typ, four table points; test
# indep.kit_calibration writes build/bench/kit_calibration.rpt):
#  - input edge: a driving inverter's output, time-scaled so that its 20-80 %
#    time is the table's slew (sim.tcl, bench::sim::shape); delay 50 % to
#    50 %, transition 20-80 %: delays and transitions came within 2.5 % of
#    the kit's tables;
#  - the load of the table is put on every output of the cell;
#  - internal energy of an input edge: vdd x (charge from VDD + charge into
#    VSS) / 2, less 1/2 C vdd^2 for each output that switches, shared equally
#    by the outputs that switch.  The kit's tables came within 0.1-16 % of
#    this split (rise and fall nearly equal, as here); the other common split
#    (energy from VDD less C vdd^2 for a rising output) has the same sum over
#    a rise and a fall but is far from the kit's per-edge figures;
#  - an input edge that switches no output (a data input of a mux while
#    the other is selected): its internal energy is vdd x (charge from VDD +
#    charge into VSS) / 2, with no load term, against the input pin's
#    internal_power group whose when holds the other inputs' state
#    (rise_power: the input rising), at the report slew, the outputs
#    carrying the report load;
#  - input capacitance: the charge the input's source gives over the whole
#    edge, over vdd, the edges that switch no output among the others.  Not
#    the kit's method: 2-6 % off the kit's figures for sg13g2_and2_1 but
#    23 % above them for sg13g2_inv_1;
#  - leakage of an input state: power from every source at .op (VDD and the
#    inputs held high), in pW; the kit's figures are 4-7 % higher (the kit's
#    Liberty comes from its own netlists).
source [file join [file dirname [info script]] liberty.tcl]
source [file join [file dirname [info script]] sim.tcl]

namespace eval bench::indep {}

# The cell as the bench sees it: ports from the netlist, pins and functions
# from the specification.
proc bench::indep::cell {cell netlist dir} {
    if {![dict exists [odax::spec cells] $cell]} { bench::fail "unknown cell $cell" }
    set sc [odax::spec cells $cell]
    file mkdir $dir
    set copy [file join $dir $cell.spice]
    set ports [bench::sim::cell_netlist $netlist $copy $cell]
    set want [concat [dict get $sc outputs] [dict get $sc inputs] VDD VSS]
    if {[lsort $ports] ne [lsort $want]} {
        bench::fail "netlist $netlist: ports '$ports' are not the cell's '$want'"
    }
    return [dict create name $cell ports $ports inputs [dict get $sc inputs] \
                outputs [dict get $sc outputs] function [dict get $sc function] netlist $copy]
}

# Every assignment of 0/1 to a list of names (first name changes slowest).
proc bench::indep::states {names} {
    set out [list {}]
    foreach n $names {
        set next {}
        foreach s $out {
            lappend next [dict merge $s [list $n 0]] [dict merge $s [list $n 1]]
        }
        set out $next
    }
    return $out
}

proc bench::indep::side_states {cell pin} {
    set others {}
    foreach p [dict get $cell inputs] { if {$p ne $pin} { lappend others $p } }
    return [states $others]
}

proc bench::indep::exp_id {pin side slew load} {
    set id $pin
    foreach {k v} $side { append id _$k$v }
    append id _s[string map {. p} [format %g $slew]]_l[string map {. p} [format %g $load]]
    return $id
}

# Experiments: every input, every side state, at each {slew load} point.
proc bench::indep::experiments {cell points {pins {}}} {
    if {$pins eq ""} { set pins [dict get $cell inputs] }
    set exps {}
    foreach pin $pins {
        foreach side [side_states $cell $pin] {
            foreach pt $points {
                lassign $pt s l
                set loads {}
                foreach o [dict get $cell outputs] { dict set loads $o $l }
                lappend exps [dict create id [exp_id $pin $side $s $l] pin $pin side $side slew $s loads $loads]
            }
        }
    }
    return $exps
}

# One experiment per deck by default (a deck of several instances runs all of
# them at the least time step any one needs), the finest steps first so that
# the longest runs start first.
proc bench::indep::run {su dir cell exps {per_deck 1}} {
    set exps [lsort -command {apply {{a b} {
        set x [bench::sim::tmax $a]; set y [bench::sim::tmax $b]
        expr {$x < $y ? -1 : $x > $y}
    }}} $exps]
    return [bench::sim::transient $su $dir $cell $exps $per_deck]
}

# The events of one experiment: a list of dicts pin side inedge out outdir
# delay slew (ns) energy (pJ, the whole input edge's, bench convention)
# nswitch (outputs that the edge switches) cap (pF, the switching input's);
# one per switching output and input edge, or one with out {} for an edge
# that switches no output.
proc bench::indep::events {cell res vdd pin side slew load} {
    set id [exp_id $pin $side $slew $load]
    if {![dict exists $res $id]} { bench::fail "no simulation for $id" }
    set r [dict get $res $id]
    set out {}
    foreach e {rise fall} {
        set switching {}
        set csum 0.0
        foreach o [dict get $cell outputs] {
            if {[dict exists $r $e out $o dir]} {
                lappend switching $o
                set csum [expr {$csum + $load}]
            }
        }
        set q [expr {([dict get $r $e qdd_c] + [dict get $r $e qss_c]) / 2.0}]
        set energy [expr {$vdd * $q * 1e12 - 0.5 * $csum * $vdd * $vdd}]
        set cap [expr {abs([dict get $r $e qin_c]) / $vdd * 1e12}]
        foreach o $switching {
            lappend out [dict create pin $pin side $side inedge $e out $o \
                             outdir [dict get $r $e out $o dir] \
                             delay [dict get $r $e out $o delay_ns] \
                             slew [dict get $r $e out $o slew_ns] \
                             energy $energy nswitch [llength $switching] cap $cap]
        }
        if {![llength $switching]} {
            lappend out [dict create pin $pin side $side inedge $e out {} outdir {} \
                             energy $energy nswitch 0 cap $cap]
        }
    }
    return $out
}

# ---------------------------------------------------------------------------
# Comparisons.  A row: dict entry lib bench tol ok.  tol is the allowed
# absolute difference.
proc bench::indep::row {entry lib bench tol} {
    set ok [expr {abs($lib - $bench) <= $tol}]
    return [dict create entry $entry lib $lib bench $bench tol $tol ok $ok]
}

proc bench::indep::trow {entry lib bench ok} {
    return [dict create entry $entry lib $lib bench $bench tol - ok $ok]
}

# The allowed difference of a Liberty figure from a bench figure (value),
# by the kind of entry, from the specification's tolerance entries: time
# (delays, transitions; ns): the larger of resim_rel and resim_abs_ns;
# energy (internal energy; pJ): the larger of indep_energy_rel and
# liberty_abs energy; cap (input capacitance, rise and fall capacitance;
# pF): indep_cap_rel; cap_range (the ends of a capacitance range; pF):
# indep_cap_range_rel; leak (leakage; pW): indep_leak_rel.
proc bench::indep::tol {kind value} {
    set t [odax::spec tolerance]
    switch $kind {
        time {
            return [expr {max([dict get $t resim_rel] * abs($value), [dict get $t resim_abs_ns])}]
        }
        energy {
            return [expr {max([dict get $t indep_energy_rel] * abs($value), [dict get $t liberty_abs energy])}]
        }
        cap { return [expr {[dict get $t indep_cap_rel] * abs($value)}] }
        cap_range { return [expr {[dict get $t indep_cap_range_rel] * abs($value)}] }
        leak { return [expr {[dict get $t indep_leak_rel] * abs($value)}] }
        default { bench::fail "no tolerance kind $kind" }
    }
}

# Side states (over the inputs other than pin) for which a when holds; no
# when: all.  A when may name only the cell's inputs other than pin.
proc bench::indep::when_states {cell pin when} {
    set out {}
    foreach s [side_states $cell $pin] {
        if {$when eq ""} { lappend out $s; continue }
        foreach n [bench::bool::names $when] {
            if {![dict exists $s $n]} {
                bench::fail "when '$when' of an arc from $pin names '$n', not another input"
            }
        }
        if {[bench::bool::eval $when $s]} { lappend out $s }
    }
    return $out
}

proc bench::indep::gwhen {g} {
    if {[bench::lib::has_attr $g when]} { return [bench::lib::attr $g when] }
    return ""
}

# Timing groups of a cell at one point.  For a group: the events of its
# related pin in its when states that switch its output; sense from them;
# cell_rise/fall the greatest delay of the rising/falling events,
# transitions the greatest slew (a group without a when covers every side
# state).  Also: every output that an input edge switches, in every side
# state, must be named by a timing group.
proc bench::indep::check_timing {lib cellname cell res vdd slew load} {
    set c [bench::lib::cell $lib $cellname]
    set rows {}
    set seen {}
    foreach o [dict get $cell outputs] {
        set pg [bench::lib::kid $c pin $o]
        set groups [bench::lib::kids $pg timing]
        foreach g $groups {
            set pin [bench::lib::attr $g related_pin]
            if {$pin ni [dict get $cell inputs]} { bench::fail "timing of $o: related_pin $pin is not an input" }
            set when [gwhen $g]
            set tag "$o<-$pin[expr {$when ne "" ? " when $when" : ""}]"
            set ev {}
            foreach s [when_states $cell $pin $when] {
                foreach e [events $cell $res $vdd $pin $s $slew $load] {
                    if {[dict get $e out] eq $o} {
                        lappend ev $e
                        dict set seen "$o<-$pin $s" 1
                    }
                }
            }
            if {![llength $ev]} {
                lappend rows [trow "$tag: arc" "present" "no input edge switches $o" 0]
                continue
            }
            set pos 0; set neg 0
            foreach e $ev {
                if {[dict get $e inedge] eq [dict get $e outdir]} { incr pos } else { incr neg }
            }
            set sense [expr {$neg == 0 ? "positive_unate" : ($pos == 0 ? "negative_unate" : "non_unate")}]
            set lsense [bench::lib::attr $g timing_sense]
            lappend rows [trow "$tag: timing_sense" $lsense $sense [expr {$lsense eq $sense}]]
            foreach dir {rise fall} {
                set dmax ""; set smax ""
                foreach e $ev {
                    if {[dict get $e outdir] ne $dir} { continue }
                    if {$dmax eq "" || [dict get $e delay] > $dmax} { set dmax [dict get $e delay] }
                    if {$smax eq "" || [dict get $e slew] > $smax} { set smax [dict get $e slew] }
                }
                foreach kind [list cell_$dir ${dir}_transition] b [list $dmax $smax] {
                    set tg [bench::lib::kids $g $kind]
                    if {$b eq ""} {
                        if {[llength $tg]} {
                            lappend rows [trow "$tag: $kind" present "no $dir event" 0]
                        }
                        continue
                    }
                    if {[llength $tg] != 1} {
                        lappend rows [trow "$tag: $kind" "[llength $tg] tables" "one expected" 0]
                        continue
                    }
                    set lv [bench::lib::at [bench::lib::table $lib [lindex $tg 0]] $slew $load]
                    lappend rows [row "$tag: $kind" $lv $b [tol time $b]]
                }
            }
        }
    }
    lappend rows {*}[coverage $cell $res $vdd $slew $load $seen "timing arc"]
    return $rows
}

# Every output that an input edge switches, in every side state, must be
# named by a group (seen: dict "O<-P state" -> 1).
proc bench::indep::coverage {cell res vdd slew load seen what} {
    set rows {}
    foreach pin [dict get $cell inputs] {
        foreach s [side_states $cell $pin] {
            foreach e [events $cell $res $vdd $pin $s $slew $load] {
                set o [dict get $e out]
                if {$o ne "" && ![dict exists $seen "$o<-$pin $s"]} {
                    dict set seen "$o<-$pin $s" 1
                    lappend rows [trow "$o<-$pin ($s): $what" "missing" "switches $o" 0]
                }
            }
        }
    }
    return $rows
}

# Verdict over rows: a list of failed rows' texts (empty: all within).
proc bench::indep::failures {rows} {
    set out {}
    foreach r $rows {
        if {![dict get $r ok]} { lappend out [bench::indep::rowtext $r] }
    }
    return $out
}

proc bench::indep::rowtext {r} {
    set l [dict get $r lib]; set b [dict get $r bench]; set t [dict get $r tol]
    if {[string is double -strict $l] && [string is double -strict $b]} {
        set d [expr {$b != 0 ? 100.0 * ($l - $b) / abs($b) : 0}]
        return [format "%-44s lib %10.6g bench %10.6g diff %+8.4f%% tol %.3g %s" \
                    [dict get $r entry] $l $b $d $t [expr {[dict get $r ok] ? "ok" : "FAIL"}]]
    }
    return [format "%-44s lib %s bench %s %s" [dict get $r entry] $l $b [expr {[dict get $r ok] ? "ok" : "FAIL"}]]
}

proc bench::indep::report {rows} {
    set out {}
    foreach r $rows { lappend out [rowtext $r] }
    return [join $out \n]
}

# Internal power groups under the output pins at one point: rise_power and
# fall_power hold the internal energy (pJ) of the related pin's edges that
# make the output rise or fall, the mean over the group's when states.
# When an input edge switches several outputs, the edge's energy is shared
# equally among them (each output's group holds its share).
proc bench::indep::check_power {lib cellname cell res vdd slew load} {
    set c [bench::lib::cell $lib $cellname]
    set rows {}
    set seen {}
    foreach o [dict get $cell outputs] {
        set pg [bench::lib::kid $c pin $o]
        foreach g [bench::lib::kids $pg internal_power] {
            set pin [bench::lib::attr $g related_pin]
            set when [gwhen $g]
            set tag "$o<-$pin[expr {$when ne "" ? " when $when" : ""}]"
            foreach dir {rise fall} {
                set es {}
                foreach s [when_states $cell $pin $when] {
                    foreach e [events $cell $res $vdd $pin $s $slew $load] {
                        if {[dict get $e out] eq $o && [dict get $e outdir] eq $dir} {
                            lappend es [expr {[dict get $e energy] / [dict get $e nswitch]}]
                            dict set seen "$o<-$pin $s" 1
                        }
                    }
                }
                set tg [bench::lib::kids $g ${dir}_power]
                if {![llength $es]} {
                    if {[llength $tg]} { lappend rows [trow "$tag: ${dir}_power" present "no $dir event" 0] }
                    continue
                }
                if {[llength $tg] != 1} {
                    lappend rows [trow "$tag: ${dir}_power" "[llength $tg] tables" "one expected" 0]
                    continue
                }
                set b [expr {[tcl::mathop::+ {*}$es] / [llength $es]}]
                set lv [bench::lib::at [bench::lib::table $lib [lindex $tg 0]] $slew $load]
                lappend rows [row "$tag: ${dir}_power" $lv $b [tol energy $b]]
            }
        }
    }
    lappend rows {*}[coverage $cell $res $vdd $slew $load $seen "internal_power"]
    return $rows
}

# Input edges that switch no output, at one point: each internal_power
# group of an input pin holds in rise_power (fall_power) the internal energy
# (pJ) of the pin's rising (falling) edge, the mean over the group's when
# states (other inputs), a table over the input slew read at slew.  A group
# whose when holds a state in which the pin's edge switches an output, or
# that holds no state, fails; every state in which the pin's edges switch no
# output must be named by exactly one group.
proc bench::indep::check_passive {lib cellname cell res vdd slew load} {
    set c [bench::lib::cell $lib $cellname]
    set rows {}
    foreach pin [dict get $cell inputs] {
        set pg [bench::lib::kid $c pin $pin]
        set seen {}
        foreach g [bench::lib::kids $pg internal_power] {
            set when [gwhen $g]
            set tag "$pin (no output switches)[expr {$when ne "" ? " when $when" : ""}]"
            if {[bench::lib::has_attr $g related_pin]} {
                lappend rows [trow "$tag: related_pin" [bench::lib::attr $g related_pin] "none on an input pin" 0]
                continue
            }
            set states [when_states $cell $pin $when]
            if {![llength $states]} {
                lappend rows [trow "$tag: states" none "one or more" 0]
                continue
            }
            set es {rise {} fall {}}
            set bad 0
            foreach s $states {
                dict incr seen $s
                foreach e [events $cell $res $vdd $pin $s $slew $load] {
                    if {[dict get $e out] ne ""} {
                        lappend rows [trow "$tag: state $s" "no output switches" "switches [dict get $e out]" 0]
                        set bad 1
                        break
                    }
                    dict lappend es [dict get $e inedge] [dict get $e energy]
                }
            }
            if {$bad} { continue }
            foreach dir {rise fall} {
                set tg [bench::lib::kids $g ${dir}_power]
                if {[llength $tg] != 1} {
                    lappend rows [trow "$tag: ${dir}_power" "[llength $tg] tables" "one expected" 0]
                    continue
                }
                set l [dict get $es $dir]
                set b [expr {[tcl::mathop::+ {*}$l] / [llength $l]}]
                set lv [bench::lib::at1 [bench::lib::table1 $lib [lindex $tg 0]] $slew]
                lappend rows [row "$tag: ${dir}_power" $lv $b [tol energy $b]]
            }
        }
        # every state whose edges switch no output, named once
        foreach s [side_states $cell $pin] {
            set passive 1
            foreach e [events $cell $res $vdd $pin $s $slew $load] {
                if {[dict get $e out] ne ""} { set passive 0 }
            }
            set n [expr {[dict exists $seen $s] ? [dict get $seen $s] : 0}]
            if {$passive && $n != 1} {
                lappend rows [trow "$pin ($s, no output switches): internal_power" "$n groups" "one group" 0]
            }
        }
    }
    return $rows
}

# Input pin capacitance (pF): rise_capacitance from the pin's rising edges,
# fall_capacitance from its falling edges, capacitance from both; the mean
# over the side states (those in which the pin's edges switch no output
# among them), at one point; rise/fall_capacitance_range (when given): the
# least and the greatest over the side states.
proc bench::indep::check_caps {lib cellname cell res vdd slew load} {
    set c [bench::lib::cell $lib $cellname]
    set rows {}
    foreach pin [dict get $cell inputs] {
        set pg [bench::lib::kid $c pin $pin]
        set caps {rise {} fall {}}
        foreach s [side_states $cell $pin] {
            set seen {}
            foreach e [events $cell $res $vdd $pin $s $slew $load] {
                set ed [dict get $e inedge]
                if {[dict exists $seen $ed]} { continue }
                dict set seen $ed 1
                dict lappend caps $ed [dict get $e cap]
            }
        }
        set all [concat [dict get $caps rise] [dict get $caps fall]]
        set want [dict create capacitance $all rise_capacitance [dict get $caps rise] fall_capacitance [dict get $caps fall]]
        foreach attr {capacitance rise_capacitance fall_capacitance} {
            if {$attr ne "capacitance" && ![bench::lib::has_attr $pg $attr]} { continue }
            set l [dict get $want $attr]
            set b [expr {[tcl::mathop::+ {*}$l] / [llength $l]}]
            set lv [bench::lib::num $pg $attr]
            lappend rows [row "$pin: $attr" $lv $b [tol cap $b]]
        }
        # ranges: least and greatest over the side states
        foreach ed {rise fall} {
            set attr ${ed}_capacitance_range
            if {![llength [lsearch -all -index 0 [dict get $pg cplx] $attr]]} { continue }
            set rg [bench::lib::numbers [bench::lib::cplx $pg $attr] "$pin $attr"]
            if {[llength $rg] != 2} {
                lappend rows [trow "$pin: $attr" $rg "two numbers" 0]
                continue
            }
            set l [dict get $caps $ed]
            set bmin [tcl::mathfunc::min {*}$l]
            set bmax [tcl::mathfunc::max {*}$l]
            lappend rows [row "$pin: $attr least" [lindex $rg 0] $bmin [tol cap_range $bmin]]
            lappend rows [row "$pin: $attr greatest" [lindex $rg 1] $bmax [tol cap_range $bmax]]
        }
    }
    return $rows
}

# Leakage: each leakage_power group's value against the mean of the .op
# bench over the input states its when holds for (a when may name inputs and
# outputs; outputs take the function's value); every input state must be
# named by exactly one group; cell_leakage_power against the mean of the
# groups (Liberty text, tolerance as a regenerated Liberty figure) and the
# mean of the bench states.
proc bench::indep::check_leak {lib cellname cell leak} {
    set c [bench::lib::cell $lib $cellname]
    set rows {}
    set groups [bench::lib::kids $c leakage_power]
    if {![llength $groups]} { return [list [trow "leakage_power" none "one per input state" 0]] }
    set cover {}
    set lvals {}
    foreach g $groups {
        set when [gwhen $g]
        set lv [bench::lib::num $g value]
        lappend lvals $lv
        set ps {}
        dict for {key d} $leak {
            set st [dict get $d state]
            set full [dict merge $st [bench::sim::logic $cell $st]]
            if {$when eq "" || [bench::bool::eval $when $full]} {
                lappend ps [dict get $d power_pw]
                dict incr cover $key
            }
        }
        if {![llength $ps]} {
            lappend rows [trow "leakage when $when" $lv "no input state" 0]
            continue
        }
        set b [expr {[tcl::mathop::+ {*}$ps] / [llength $ps]}]
        lappend rows [row "leakage when $when" $lv $b [tol leak $b]]
    }
    dict for {key d} $leak {
        set n [expr {[dict exists $cover $key] ? [dict get $cover $key] : 0}]
        if {$n != 1} { lappend rows [trow "leakage state $key" "$n groups" "one group" 0] }
    }
    set cl [bench::lib::num $c cell_leakage_power]
    set mean [expr {[tcl::mathop::+ {*}$lvals] / [llength $lvals]}]
    set la [dict get [odax::spec tolerance liberty_abs] leakage]
    lappend rows [row "cell_leakage_power = mean of when entries" $cl $mean [expr {max($la, [odax::spec tolerance liberty_rel] * abs($mean))}]]
    set bs {}
    dict for {key d} $leak { lappend bs [dict get $d power_pw] }
    set bmean [expr {[tcl::mathop::+ {*}$bs] / [llength $bs]}]
    lappend rows [row "cell_leakage_power" $cl $bmean [tol leak $bmean]]
    return $rows
}
