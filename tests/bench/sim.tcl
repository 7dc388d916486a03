# ngspice side of the independent bench (tests/bench): decks, runs, input
# shaping, measurements.  Written apart from the characteriser; it shares no
# code with tcl/odax/char.tcl.  Needs the odax package (spec, pdk, fail).
namespace eval bench {}
namespace eval bench::sim {
    # ngspice processes at once (one thread each): the CPUs this process
    # may use
    variable maxjobs [odax::cpus]
    variable tmax_factor 0.06
}

if {![llength [info commands bench::fail]]} {
    proc bench::fail {msg} {
        return -code error -errorcode {BENCH FAIL} "bench: $msg"
    }
}

# Corner settings from the specification: model section, supply, temperature.
proc bench::sim::setup {corner {temp {}}} {
    set c [odax::check_corner $corner]
    if {$temp eq ""} { set temp [dict get $c temp] }
    set ng [file join [odax::pdk] libs.tech ngspice]
    foreach f [list $ng/models/cornerMOSlv.lib $ng/osdi/psp103.osdi $ng/osdi/psp103_nqs.osdi] {
        if {![file isfile $f]} { bench::fail "kit file missing: $f" }
    }
    return [dict create corner $corner model [dict get $c model] \
                vdd [dict get $c vdd] temp $temp ngspice $ng]
}

# A run folder with its own .spiceinit (absolute paths, one thread).
proc bench::sim::rundir {dir su} {
    file mkdir $dir
    set ng [dict get $su ngspice]
    set fh [open [file join $dir .spiceinit] w]
    puts $fh "* written by tests/bench/sim.tcl"
    puts $fh "set num_threads=1"
    puts $fh "osdi '$ng/osdi/psp103.osdi'"
    puts $fh "osdi '$ng/osdi/psp103_nqs.osdi'"
    close $fh
    return $dir
}

proc bench::sim::header {su title} {
    set ng [dict get $su ngspice]
    return "* $title\n.lib '$ng/models/cornerMOSlv.lib' [dict get $su model]\n.temp [dict get $su temp]\n.options savecurrents=0\n"
}

# Copies a cell netlist for simulation: M devices of the kit (sg13_lv_nmos,
# sg13_lv_pmos are subcircuits in the kit models) become X lines.  Returns
# the port list of the cell's .subckt line.
proc bench::sim::cell_netlist {src dst cell} {
    if {![file isfile $src]} { bench::fail "missing cell netlist: $src" }
    set fh [open $src r]
    set text [read $fh]
    close $fh
    set out {}
    set ports {}
    set found 0
    # join continuation lines first
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
            if {$name eq $cell} {
                incr found
                foreach w $rest {
                    if {[string first = $w] >= 0} { break }
                    lappend ports $w
                }
            }
        }
        if {[regexp -nocase {^\s*m(\S*)\s+(\S+\s+\S+\s+\S+\s+\S+)\s+(sg13_lv_[np]mos)\s*(.*)$} $line -> nm nodes model rest]} {
            set line "XM$nm $nodes $model $rest"
        }
        lappend out $line
    }
    if {$found != 1} { bench::fail "netlist $src has $found '.subckt $cell' lines, expected 1" }
    file mkdir [file dirname $dst]
    set fh [open $dst w]
    puts -nonewline $fh [join $out \n]
    close $fh
    return $ports
}

# Starts ngspice on deck in dir (in the background) in a process group of
# its own (setsid: the pid returned is the group's id), so that
# bench::sim::stop can end the sh and the ngspice under it, and anything
# they start.  The deck is named by its full path, so that the run folder
# shows in ngspice's command line.  Returns the pid.
proc bench::sim::start {dir deck} {
    file delete -force [file join $dir $deck.rc] [file join $dir $deck.log]
    set cmd "cd [list $dir] && OMP_NUM_THREADS=1 ngspice -b [list [file join [file normalize $dir] $deck]] > [list $deck.log] 2>&1; echo \$? > [list $deck.rc]"
    return [exec setsid sh -c $cmd &]
}

# Processes that are not zombies whose pid or process group is one of pgids
# (read from /proc): a list of {pid pgid command}.
proc bench::sim::group_members {pgids} {
    if {![file isdirectory /proc/self]} { bench::fail "no /proc: cannot see the bench's ngspice processes" }
    set out {}
    foreach d [glob -nocomplain -directory /proc -tails {[0-9]*}] {
        if {[catch {
            set fh [open /proc/$d/stat]
            set st [read $fh]
            close $fh
        }]} { continue }
        # pid (comm) state ppid pgrp ...: comm may hold blanks and parentheses
        set rest [string range $st [expr {[string last ")" $st] + 2}] end]
        lassign $rest state ppid pgrp
        if {($pgrp in $pgids || $d in $pgids) && $state ne "Z"} {
            set cmd ""
            catch {
                set fh [open /proc/$d/cmdline]
                set cmd [string map [list \0 " "] [read $fh]]
                close $fh
            }
            lappend out [list $d $pgrp [string trim $cmd]]
        }
    }
    return $out
}

# Ends runs started by bench::sim::start: each pid (the sh, or setsid before
# it turns into the sh) is killed first, so that it starts nothing more, then
# each of those process groups that still has members (the ngspice under the
# sh and anything ngspice started).  Only groups whose id is one of pids are
# signalled.  Looks again up to a count of 100 times, 50 ms apart, until no
# process of those pids and groups is left but zombies; returns the ones
# left (empty: all ended).
proc bench::sim::stop {pids} {
    if {![llength $pids]} { return {} }
    # kill exits non-zero when one of them has gone already: not an error
    catch {exec kill -KILL {*}$pids}
    for {set n 0} {$n < 100} {incr n} {
        set left [group_members $pids]
        if {![llength $left]} { return {} }
        set groups {}
        foreach x $left {
            set g [lindex $x 1]
            if {$g in $pids && "-$g" ni $groups} { lappend groups -$g }
        }
        if {[llength $groups]} { catch {exec kill -KILL -- {*}$groups} }
        after 50
    }
    return $left
}

# Runs several decks, at most maxjobs at a time; returns the logs in order.
# Each item: {dir deckfile}.  A deck that does not end within timeout_s
# seconds (the hang guard), or whose ngspice exits non-zero, fails; on every
# failure the runs still going are ended first (bench::sim::stop), and the
# failure says so if one of them would not end.
proc bench::sim::run_all {items {timeout_s 600}} {
    if {[auto_execok ngspice] eq ""} { bench::fail "missing tool: ngspice" }
    if {[auto_execok setsid] eq ""} { bench::fail "missing tool: setsid" }
    set running {}
    if {[catch {run_all_loop $items $timeout_s running} msg opts]} {
        set left [stop [lmap it $running {lindex $it 2}]]
        if {[llength $left]} {
            append msg "; these bench processes would not end: [join $left {; }]"
        }
        return -code error -errorcode [dict get $opts -errorcode] $msg
    }
    set logs {}
    foreach it $items {
        lassign $it dir deck
        set fh [open [file join $dir $deck.log]]
        lappend logs [read $fh]
        close $fh
    }
    return $logs
}

# The loop of run_all; runvar names the caller's list of running items
# {dir deck pid}, kept up to date so that the caller can end them on a
# failure.
proc bench::sim::run_all_loop {items timeout_s runvar} {
    variable maxjobs
    upvar 1 $runvar running
    set pending $items
    set t0 [clock seconds]
    while {[llength $pending] || [llength $running]} {
        while {[llength $running] < $maxjobs && [llength $pending]} {
            set pending [lassign $pending it]
            lassign $it dir deck
            lappend running [list $dir $deck [start $dir $deck]]
        }
        after 100
        set still {}
        foreach it $running {
            lassign $it dir deck
            if {![file exists [file join $dir $deck.rc]]} { lappend still $it; continue }
            # the rc file may be seen before its text is flushed
            set fh [open [file join $dir $deck.rc]]
            set rc [string trim [read $fh]]
            close $fh
            if {$rc eq ""} { lappend still $it; continue }
            if {$rc ne "0"} {
                # this run has ended; the others are left in running for
                # the caller to end
                set running [lsearch -all -inline -exact -not $running $it]
                bench::fail "ngspice exited $rc on $dir/$deck (see $deck.log)"
            }
        }
        set running $still
        if {[clock seconds] - $t0 > $timeout_s} {
            bench::fail "ngspice runs did not end within $timeout_s s"
        }
    }
}

proc bench::sim::run1 {dir deck text} {
    set fh [open [file join $dir $deck] w]
    puts -nonewline $fh $text
    close $fh
    return [lindex [run_all [list [list $dir $deck]]] 0]
}

# Reads "BENCH name value" lines of an ngspice log.  Every name in want must
# be there once with a number; an ngspice error line fails.
proc bench::sim::values {log want what} {
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line] || [string match -nocase "*failed*" $line]
            || [string match "*no such vector*" $line] || [string match -nocase "*singular matrix*" $line]
            || [string match -nocase "*timestep too small*" $line]} {
            bench::fail "$what: ngspice reports: [string trim $line]"
        }
    }
    set got {}
    foreach line [split $log \n] {
        if {![string match "BENCH *" $line]} { continue }
        if {![regexp {^BENCH (\S+) (\S+)\s*$} $line -> n v] || ![string is double -strict $v]} {
            bench::fail "$what: cannot read result line '$line'"
        }
        if {[dict exists $got $n]} { bench::fail "$what: result $n given twice" }
        dict set got $n $v
    }
    foreach n $want {
        if {![dict exists $got $n]} { bench::fail "$what: no value for $n in the ngspice output" }
    }
    return $got
}

# ---------------------------------------------------------------------------
# Input shaping.  A driving inverter (devices as the kit's inverter of drive
# 1: nmos W 0.74, pmos W 1.12, L 0.13) fed by an inverter of the same size,
# loaded with 10 fF, is simulated once per corner; its output edge, from 0.1 %
# to 99.9 % of the swing, is kept as a normalised shape.  An input of slew s
# is that shape time-scaled so that its 20-80 % time equals s.
proc bench::sim::shape {su dir} {
    set key [dict get $su corner]_[dict get $su temp]
    variable shapes
    if {[info exists shapes($key)]} { return $shapes($key) }
    rundir $dir $su
    set vdd [dict get $su vdd]
    set d [header $su "input shape: inverter driven by an inverter"]
    append d ".subckt binv y a vdd vss\n"
    append d "XMN y a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1\n"
    append d "XMP y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1\n.ends\n"
    append d "VDD vdd 0 $vdd\nVSS vss 0 0\n"
    append d "VIN in 0 pwl(0 0 0.5n 0 0.52n $vdd 3.5n $vdd 3.52n 0)\n"
    append d "X1 m in vdd vss binv\nX2 y m vdd vss binv\nCL y 0 10f\n"
    append d ".control\ntran 0.1p 7n 0 0.1p\nlinearize v(y)\nwrdata shape.txt v(y)\nquit\n.endc\n.end\n"
    set log [run1 $dir shape.cir $d]
    values $log {} "input shape"
    set fh [open [file join $dir shape.txt]]
    set rows [split [string trim [read $fh]] \n]
    close $fh
    set t {}; set v {}
    foreach r $rows {
        if {[llength $r] != 2 || ![string is double -strict [lindex $r 0]] || ![string is double -strict [lindex $r 1]]} {
            bench::fail "input shape: cannot read '$r'"
        }
        lappend t [lindex $r 0]
        lappend v [expr {[lindex $r 1] / $vdd}]
    }
    # y rises after the ramp at 0.5 ns (two inversions: same sense) and
    # falls after 3.5 ns
    set res {}
    foreach edge {rise fall} tw {{0.5e-9 3.5e-9} {3.5e-9 7e-9}} {
        lassign $tw ta tb
        set pts {}
        foreach ti $t vi $v {
            if {$ti < $ta || $ti > $tb} { continue }
            set u [expr {$edge eq "rise" ? $vi : 1.0 - $vi}]
            lappend pts $ti $u
        }
        dict set res $edge [bench::sim::normalise $pts $edge]
    }
    set shapes($key) $res
    return $res
}

# From {t u ...} (u rising 0..1): keep 0.001 < u < 0.999, scale time so the
# 20-80 % time is 1, start at 0.  Returns {t u ...} starting at u=0 and
# ending at u=1, thinned to the points that matter.
proc bench::sim::normalise {pts edge} {
    set t20 ""; set t80 ""; set t01 ""; set t99 ""
    set pt ""; set pu ""
    foreach {ti ui} $pts {
        if {$pt ne ""} {
            foreach lvl {0.001 0.2 0.8 0.999} var {t01 t20 t80 t99} {
                if {[set $var] eq "" && $pu < $lvl && $ui >= $lvl} {
                    set $var [expr {$pt + ($ti - $pt) * ($lvl - $pu) / ($ui - $pu)}]
                }
            }
        }
        set pt $ti; set pu $ui
    }
    foreach var {t01 t20 t80 t99} {
        if {[set $var] eq ""} { bench::fail "input shape ($edge): the edge does not cross [string range $var 1 end] %" }
    }
    set k [expr {1.0 / ($t80 - $t20)}]
    set out [list 0.0 0.0]
    set last 0.0
    foreach {ti ui} $pts {
        if {$ti <= $t01 || $ti >= $t99} { continue }
        # keep points at least 0.5 % of the swing apart
        if {$ui - $last < 0.005} { continue }
        lappend out [expr {($ti - $t01) * $k}] $ui
        set last $ui
    }
    lappend out [expr {($t99 - $t01) * $k}] 1.0
    return $out
}

# PWL points of one input edge: start level at t0, the shape scaled to slew
# s (seconds); returns {list-of-t-v-pairs end-time}.
proc bench::sim::edge_pwl {shape edge t0 s vdd} {
    set pts {}
    set tend $t0
    foreach {tn u} [dict get $shape $edge] {
        set tt [expr {$t0 + $tn * $s}]
        set vv [expr {$edge eq "rise" ? $u * $vdd : (1.0 - $u) * $vdd}]
        lappend pts $tt $vv
        set tend $tt
    }
    return [list $pts $tend]
}

proc bench::sim::fmt {x} { return [format %.6g $x] }

# ---------------------------------------------------------------------------
# Transient experiments.  Each experiment is a dict:
#   id    a short name (letters, digits, _)
#   pin   the switching input: it starts low, rises, then falls
#   side  dict of the other inputs' levels (0/1)
#   slew  input 20-80 % time, ns
#   loads dict output -> load in pF
# Each experiment is its own instance of the cell with its own VDD source, so
# energies do not mix.  Results, per experiment id and input edge (rise,
# fall): tin (s, 50 % input crossing), energy_pj (from the instance's VDD
# over the edge's window), qin_c (charge the switching input's source gives
# over the window, C), and per output: v0, v1 (settled levels before and
# after), and for a switching output dir, t50, delay_ns, slew_ns.
#
# cell: dict name, ports (the .subckt order), inputs, outputs, function
# (output -> Liberty boolean expression), netlist (path of the copy made by
# cell_netlist).
# The time an output is given to settle after an input edge: 1.0 ns plus
# 25 ns/pF of load, the base that char's windows use since odax_fa_1 (a
# base of 0.4 ns left odax_fapn_1's outputs unsettled at the least load and
# the fastest edge, and odax_xor3_1's X at 1.054 V at slow).
proc bench::sim::settle_ns {load} {
    return [expr {1.0 + 25.0 * $load}]
}

proc bench::sim::plan {shape exp} {
    set s [expr {[dict get $exp slew] * 1e-9}]
    set dur [expr {max([lindex [dict get $shape rise] end-1], [lindex [dict get $shape fall] end-1]) * $s}]
    set lmax 0.0
    foreach {o l} [dict get $exp loads] { set lmax [expr {max($lmax, $l)}] }
    set win [expr {$dur + [settle_ns $lmax] * 1e-9}]
    set te1 0.2e-9
    set tw1 [expr {$te1 + $win}]
    set te2 $tw1
    set tw2 [expr {$te2 + $win}]
    return [list $te1 $tw1 $te2 $tw2]
}

# Largest time step for an experiment: a fraction of the faster of its input
# slew and a rough output slew for its greatest load (20 ps + 8 ns/pF).
proc bench::sim::tmax {exp} {
    variable tmax_factor
    set lmax 0.0
    foreach {o l} [dict get $exp loads] { set lmax [expr {max($lmax, $l)}] }
    set s [expr {[dict get $exp slew] * 1e-9}]
    set o [expr {(0.02 + 8.0 * $lmax) * 1e-9}]
    return [expr {max(0.25e-12, min($s, $o) * $tmax_factor)}]
}

proc bench::sim::logic {cell state} {
    set out {}
    foreach o [dict get $cell outputs] {
        dict set out $o [bench::bool::eval [dict get $cell function $o] $state]
    }
    return $out
}

# Writes one deck for a list of experiments; returns {deck-text names}.
proc bench::sim::transient_deck {su shape cell exps title} {
    set vdd [dict get $su vdd]
    set half [expr {$vdd / 2.0}]
    set lo [expr {$vdd * 0.2}]
    set hi [expr {$vdd * 0.8}]
    set d [header $su $title]
    append d ".include [dict get $cell netlist]\n"
    set meas {}
    set names {}
    set tstop 0
    set smin 1e9
    foreach exp $exps {
        set k [dict get $exp id]
        set pin [dict get $exp pin]
        set s [expr {[dict get $exp slew] * 1e-9}]
        set smin [expr {min($smin, $s)}]
        lassign [plan $shape $exp] te1 tw1 te2 tw2
        set tstop [expr {max($tstop, $tw2)}]
        append d "VDD_$k vdd_$k 0 $vdd\nVSS_$k vss_$k 0 0\n"
        set conn {}
        foreach p [dict get $cell ports] {
            if {$p eq "VDD"} { lappend conn vdd_$k
            } elseif {$p eq "VSS"} { lappend conn vss_$k
            } elseif {$p in [dict get $cell inputs]} { lappend conn in_${k}_$p
            } elseif {$p in [dict get $cell outputs]} { lappend conn out_${k}_$p
            } else { bench::fail "cell port $p is neither an input, an output, VDD nor VSS" }
        }
        append d "X_$k [join $conn] [dict get $cell name]\n"
        foreach p [dict get $cell inputs] {
            if {$p eq $pin} {
                lassign [edge_pwl $shape rise $te1 $s $vdd] r1 e1
                lassign [edge_pwl $shape fall $te2 $s $vdd] r2 e2
                # times with 12 digits, strictly increasing (6 digits made
                # near points equal and stalled ngspice)
                set pts [list 0 0]
                set last 0.0
                foreach {a b} [concat $r1 $r2] {
                    if {$a <= $last + 1e-16} { continue }
                    lappend pts [format %.12g $a] [fmt $b]
                    set last $a
                }
                append d "V_${k}_$p in_${k}_$p 0 pwl(\n"
                foreach {a b} $pts { append d "+ $a $b\n" }
                append d "+ )\n"
            } else {
                if {![dict exists $exp side $p]} { bench::fail "experiment $k: no level for input $p" }
                append d "V_${k}_$p in_${k}_$p 0 [expr {[dict get $exp side $p] ? $vdd : 0}]\n"
            }
        }
        foreach o [dict get $cell outputs] {
            if {![dict exists $exp loads $o]} { bench::fail "experiment $k: no load for output $o" }
            append d "C_${k}_$o out_${k}_$o 0 [dict get $exp loads $o]p\n"
        }
        set before [dict merge [dict get $exp side] [list $pin 0]]
        set after [dict merge [dict get $exp side] [list $pin 1]]
        set lb [logic $cell $before]
        set la [logic $cell $after]
        foreach e {rise fall} te [list $te1 $te2] tw [list $tw1 $tw2] {
            set n ${k}_$e
            lappend meas "meas tran ${n}_tin when v(in_${k}_$pin)=$half td=[fmt $te] cross=1"
            lappend names ${n}_tin
            lappend meas "meas tran ${n}_q integ i(VDD_$k) from=[fmt $te] to=[fmt $tw]"
            lappend names ${n}_q
            lappend meas "meas tran ${n}_qss integ i(VSS_$k) from=[fmt $te] to=[fmt $tw]"
            lappend names ${n}_qss
            lappend meas "meas tran ${n}_qin integ i(V_${k}_$pin) from=[fmt $te] to=[fmt $tw]"
            lappend names ${n}_qin
            foreach o [dict get $cell outputs] {
                lappend meas "meas tran ${n}_${o}_v0 find v(out_${k}_$o) at=[fmt [expr {$te - 1e-12}]]"
                lappend meas "meas tran ${n}_${o}_v1 find v(out_${k}_$o) at=[fmt [expr {$tw - 1e-12}]]"
                lappend names ${n}_${o}_v0 ${n}_${o}_v1
                if {[dict get $lb $o] != [dict get $la $o]} {
                    foreach lv [list $half $lo $hi] tag {t50 t20 t80} {
                        lappend meas "meas tran ${n}_${o}_$tag when v(out_${k}_$o)=$lv td=[fmt $te] cross=1"
                        lappend names ${n}_${o}_$tag
                    }
                }
            }
        }
    }
    set tmax [expr {1.0}]
    foreach exp $exps { set tmax [expr {min($tmax, [tmax $exp])}] }
    append d ".control\n"
    append d "tran [fmt $tmax] [fmt $tstop] 0 [fmt $tmax]\n"
    foreach m $meas { append d "$m\n" }
    foreach n $names { append d "echo \"BENCH $n \$&$n\"\n" }
    append d "quit\n.endc\n.end\n"
    return [list $d $names]
}

# Runs experiments in decks of at most per_deck, maxjobs at a time; returns
# a dict id -> results (see above).
proc bench::sim::transient {su dir cell exps {per_deck 8}} {
    rundir $dir $su
    set shape [shape $su [file join $dir shape]]
    set items {}
    set groups {}
    set i 0
    while {$i < [llength $exps]} {
        set grp [lrange $exps $i [expr {$i + $per_deck - 1}]]
        incr i $per_deck
        set deck tr[llength $groups].cir
        lassign [transient_deck $su $shape $cell $grp "bench transient [llength $groups]"] text names
        set fh [open [file join $dir $deck] w]
        puts -nonewline $fh $text
        close $fh
        lappend items [list $dir $deck]
        lappend groups [list $grp $names $deck]
    }
    set logs [run_all $items]
    set vdd [dict get $su vdd]
    set res {}
    foreach g $groups log $logs {
        lassign $g grp names deck
        set v [values $log $names "bench deck $deck"]
        foreach exp $grp {
            set k [dict get $exp id]
            set pin [dict get $exp pin]
            set r {}
            foreach e {rise fall} {
                set n ${k}_$e
                set tin [dict get $v ${n}_tin]
                dict set r $e tin $tin
                # source currents flow into the + node: a supplying source is negative
                dict set r $e energy_pj [expr {-[dict get $v ${n}_q] * $vdd * 1e12}]
                dict set r $e qin_c [expr {-[dict get $v ${n}_qin]}]
                # charge into the instance's VSS terminal (flows into the source's + node)
                dict set r $e qss_c [dict get $v ${n}_qss]
                dict set r $e qdd_c [expr {-[dict get $v ${n}_q]}]
                foreach o [dict get $cell outputs] {
                    set v0 [dict get $v ${n}_${o}_v0]
                    set v1 [dict get $v ${n}_${o}_v1]
                    dict set r $e out $o v0 $v0
                    dict set r $e out $o v1 $v1
                    if {[dict exists $v ${n}_${o}_t50]} {
                        set t50 [dict get $v ${n}_${o}_t50]
                        set t20 [dict get $v ${n}_${o}_t20]
                        set t80 [dict get $v ${n}_${o}_t80]
                        set dir [expr {$v1 > $v0 ? "rise" : "fall"}]
                        if {abs($v1 - $v0) < 0.5 * $vdd} {
                            bench::fail "experiment $k ($e): output $o was expected to switch but moved from $v0 to $v1 V"
                        }
                        dict set r $e out $o dir $dir
                        dict set r $e out $o delay_ns [expr {($t50 - $tin) * 1e9}]
                        dict set r $e out $o slew_ns [expr {abs($t80 - $t20) * 1e9}]
                    } elseif {abs($v1 - $v0) > 0.5 * $vdd} {
                        bench::fail "experiment $k ($e): output $o switched ($v0 to $v1 V) but the function says it holds"
                    }
                }
            }
            dict set res $k $r
        }
    }
    return $res
}

# ---------------------------------------------------------------------------
# Static power per input state, from an .op bench: one instance per state,
# each with its own VDD and input sources; the power is the sum over every
# source of -V x I (VDD and the inputs held high; sources at 0 V give none).
# Returns dict state-key -> {state dict, power_pw}; the key is like A0_B1.
proc bench::sim::leakage {su dir cell} {
    rundir $dir $su
    set vdd [dict get $su vdd]
    set d [header $su "bench leakage (.op per input state)"]
    append d ".include [dict get $cell netlist]\n"
    set names {}
    set lets {}
    set k 0
    set keys {}
    foreach st [bench::indep::states [dict get $cell inputs]] {
        set key [join [lmap {n v} $st {string cat $n $v}] _]
        lappend keys $key $st
        append d "VDD_$k vdd_$k 0 $vdd\n"
        set conn {}
        foreach p [dict get $cell ports] {
            if {$p eq "VDD"} { lappend conn vdd_$k
            } elseif {$p eq "VSS"} { lappend conn 0
            } elseif {$p in [dict get $cell inputs]} { lappend conn in_${k}_$p
            } else { lappend conn out_${k}_$p }
        }
        append d "X_$k [join $conn] [dict get $cell name]\n"
        lappend lets "let p_$k = -$vdd * i(VDD_$k)"
        foreach p [dict get $cell inputs] {
            set lv [dict get $st $p]
            append d "V_${k}_$p in_${k}_$p 0 [expr {$lv ? $vdd : 0}]\n"
            if {$lv} { lappend lets "let p_$k = p_$k - $vdd * i(V_${k}_$p)" }
        }
        lappend names p_$k
        incr k
    }
    append d ".control\nop\n"
    foreach l $lets { append d "$l\n" }
    foreach n $names { append d "echo \"BENCH $n \$&$n\"\n" }
    append d "quit\n.endc\n.end\n"
    set log [run1 $dir leak.cir $d]
    set v [values $log $names "leakage bench"]
    set out {}
    set k 0
    foreach {key st} $keys {
        dict set out $key [dict create state $st power_pw [expr {[dict get $v p_$k] * 1e12}]]
        incr k
    }
    return $out
}
