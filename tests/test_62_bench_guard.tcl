# The independent bench's hang guard (tests/bench/sim.tcl,
# bench::sim::run_all): when it ends a run, by its time-out or because one
# deck's ngspice exited non-zero, the run fails and every process the run
# started is ended with it (the sh of each deck, the ngspice under it, and
# anything that ngspice started).  Decks: tests/cases/bench_guard_long.cir
# (runs for minutes, marks that it started, leaves a background sleep) and
# tests/cases/bench_guard_fail.cir (ngspice exits 3 within a second).
# Processes are found by reading /proc: a process whose command line names
# the test's run folder or whose working folder is in it (zombies, which run
# no more, are not counted).  Run time: about 5 s.
# lane: bench 6 (tests/run.tcl: the files of a lane run one after another,
#   lanes side by side; here: the bench writes build/bench)
source [file join $::t::root tests bench indep.tcl]

set guarddir [file join $::t::root build tmp guard.[pid]]

# Processes (not zombies) of a run folder: a list of "pid command".
proc left_in {dir} {
    check {[file isdirectory /proc/self]} "no /proc: cannot look for the bench's processes"
    set dir [file normalize $dir]
    set out {}
    foreach d [glob -nocomplain -directory /proc -tails {[0-9]*}] {
        if {$d == [pid]} { continue }
        if {[catch {
            set fh [open /proc/$d/stat]
            set st [read $fh]
            close $fh
        }]} { continue }
        set state [lindex [string range $st [expr {[string last ")" $st] + 2}] end] 0]
        if {$state eq "Z"} { continue }
        set cmd ""
        catch {
            set fh [open /proc/$d/cmdline]
            set cmd [string trim [string map [list \0 " "] [read $fh]]]
            close $fh
        }
        set cwd ""
        catch { set cwd [file readlink /proc/$d/cwd] }
        if {[string first $dir $cmd] >= 0 || $cwd eq $dir || [string first $dir/ $cwd] == 0} {
            lappend out "$d $cmd"
        }
    }
    return $out
}

# A fresh run folder holding copies of the named decks of tests/cases.
proc guard_folder {tag decks} {
    set dir [file join $::guarddir $tag]
    file delete -force $dir
    file mkdir $dir
    foreach {src dst} $decks {
        file copy [file join $::t::root tests cases $src] [file join $dir $dst]
    }
    return $dir
}

proc nothing_left {dir what} {
    set left [left_in $dir]
    check {![llength $left]} "$what: [llength $left] processes of the run are left: [join $left { | }]"
}

# The look-up above sees a run: the long deck started by the bench's own
# start proc shows (its ngspice and the sleep it leaves), and the bench's
# stop proc ends them all.
test guard.sees_and_stops_a_run {
    set dir [guard_folder seen {bench_guard_long.cir long.cir}]
    set pid [bench::sim::start $dir long.cir]
    set seen {}
    for {set n 0} {$n < 200} {incr n} {
        set seen [left_in $dir]
        if {[file exists [file join $dir long.started]]
            && [lsearch -glob $seen "* ngspice *"] >= 0 && [lsearch -glob $seen "* sleep *"] >= 0} { break }
        after 50
    }
    set left [bench::sim::stop [list $pid]]
    check {[lsearch -glob $seen "* ngspice *"] >= 0} "the run's ngspice was not seen: $seen"
    check {[lsearch -glob $seen "* sleep *"] >= 0} "the sleep the deck leaves was not seen: $seen"
    check {![llength $left]} "stop left: $left"
    nothing_left $dir "after stop"
}

# The time-out: a guard of 3 s on a deck that runs for minutes fails, and
# leaves nothing running.
test guard.timeout_ends_runs {
    set dir [guard_folder timeout {bench_guard_long.cir long.cir}]
    set msg [must_raise { bench::sim::run_all [list [list $dir long.cir]] 3 }]
    check {[string match "bench: ngspice runs did not end within 3 s" $msg]} "failure text: $msg"
    check {[file exists [file join $dir long.started]]} "the long deck never started"
    check {![file exists [file join $dir long.cir.rc]]} "the long deck ended by itself"
    nothing_left $dir "after the time-out"
}

# One deck fails soon while a long one runs: the run fails on the failed
# deck without waiting for the long one (which would end by itself after
# minutes and leave its .rc file), and the long one is ended too.
test guard.failed_deck_ends_the_others {
    set dir [guard_folder failfast {bench_guard_long.cir long.cir bench_guard_fail.cir fail.cir}]
    set msg [must_raise { bench::sim::run_all [list [list $dir long.cir] [list $dir fail.cir]] }]
    check {[string match "bench: ngspice exited 3 on */fail.cir (see fail.cir.log)" $msg]} "failure text: $msg"
    check {[file exists [file join $dir long.started]]} "the long deck never started"
    check {![file exists [file join $dir long.cir.rc]]} "the long deck ended by itself"
    nothing_left $dir "after the failed deck"
}

# The run folders go when every case passed; on a failure they stay for a
# look.
if {![llength [lsearch -all -index 1 $::t::results fail]]} {
    file delete -force $guarddir
}
