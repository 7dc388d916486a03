#!/usr/bin/env tclsh
# odax test runner.
# Usage: tclsh tests/run.tcl ?-dir DIR? ?-unmet FILE? ?-jobs N? ?name-pattern ...?
# Runs every test_*.tcl of DIR (default: this folder), sorted by name, each
# in a tclsh process of its own (this script with -file); a file's name
# pattern selects files.  A failing case whose name is listed in the unmet
# list (default: the project's UNMET.md, as `test: NAME`) is a listed miss:
# printed, not counted as a failure.  The run fails (a FAIL line and exit 1)
# when no test file is selected, when a selected file records no case, when
# a file raises, and when a file's process ends without its results.  Ends
# with the line "N passed, N failed".
#
# Lanes: a file whose opening comment holds a line "# lane: NAME" runs in
# lane NAME; the files of one lane run one after another in name order
# (they write the same folders of the project's build tree), different
# lanes side by side, at most N lanes at once (-jobs, default the CPUs
# this process may use, odax::cpus).  Files without a lane line run first,
# one after another, before any lane starts (they build what the lanes
# read: the views of every drawn cell).  Lanes start in the order of
# their "# lane: NAME WEIGHT" weights, greatest first (default weight 0;
# then by the name of their first file), so that the longest lanes are
# not left to the end.  Each file's output is printed, with its results,
# when that file ends.
set runner [file normalize [info script]]
set here [file dirname $runner]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require odax

# ---------------------------------------------------------------------------
# One file in this process (-file FILE RESULTS): its cases' results are
# written to RESULTS as a Tcl list, each {name verdict why secs cpu}.
if {[lindex $argv 0] eq "-file"} {
    lassign $argv - f rfile
    set tag [file rootname [file tail $f]]
    set i [interp create]
    $i eval [list set auto_path $auto_path]
    $i eval [list set argv {}]
    $i eval [list source [file join $here lib.tcl]]
    set rc [catch {$i eval [list source $f]} msg]
    set rs [$i eval {set ::t::results}]
    interp delete $i
    if {$rc} {
        lappend rs [list $tag fail "test file raised: [lindex [split $msg \n] 0]" 0 ""]
    } elseif {![llength $rs]} {
        lappend rs [list $tag fail "test file recorded no case" 0 ""]
    }
    set fh [open $rfile.tmp w]
    puts $fh $rs
    close $fh
    file rename -force $rfile.tmp $rfile
    exit 0
}

set dir $here
set unmet [file join $root UNMET.md]
set pats {}
set jobs [odax::cpus]
while {[llength $argv]} {
    set argv [lassign $argv a]
    switch -- $a {
        -dir   { set argv [lassign $argv dir] }
        -unmet { set argv [lassign $argv unmet] }
        -jobs  {
            set argv [lassign $argv jobs]
            if {![string is integer -strict $jobs] || $jobs < 1} {
                puts stderr "run.tcl: -jobs takes a whole number of 1 or more, not '$jobs'"
                exit 2
            }
        }
        default { lappend pats $a }
    }
}
if {$pats eq ""} { set pats {*} }
set files {}
foreach f [lsort [glob -nocomplain -directory $dir test_*.tcl]] {
    foreach p $pats {
        if {[string match $p [file rootname [file tail $f]]]} { lappend files $f; break }
    }
}

set listed {}
if {[file isfile $unmet]} {
    foreach {- m} [regexp -all -inline {test: ([A-Za-z0-9_.:/-]+)} [odax::read_file $unmet]] {
        lappend listed $m
    }
}

set pass 0; set fail 0; set miss 0
proc emit {r} {
    global pass fail miss listed unmet
    lassign $r name verdict why secs cpu
    set t "$secs s"
    if {$cpu ne ""} { append t ", cpu $cpu s" }
    if {$verdict eq "pass"} {
        incr pass
        puts "PASS  $name ($t)"
    } elseif {$name in $listed} {
        incr miss
        puts "MISS  $name ($t): $why  (listed in [file tail $unmet])"
    } else {
        incr fail
        puts "FAIL  $name ($t): $why"
    }
    flush stdout
}

# The lane of a test file and its weight, from its opening comment: {} for
# a file without a lane line.
proc lane_of {f} {
    set fh [open $f]
    set lane {}
    while {[gets $fh line] >= 0} {
        if {![string match "#*" $line]} { break }
        if {[regexp {^#\s*lane:\s*(\S+)(?:\s+(\d+))?(?:\s|$)} $line -> name w]} {
            set lane [list $name [expr {$w eq "" ? 0 : $w}]]
            break
        }
    }
    close $fh
    return $lane
}

# Each file's process: its output (stdout and stderr) kept here, its
# results written to a file of its own; `finished` prints both when the
# process ends and starts what comes next.
set work [file join $root build tmp runner.[pid]]
file delete -force $work
file mkdir $work
set running 0
proc start {f} {
    global work running
    set tag [file rootname [file tail $f]]
    set rfile [file join $work $tag.res]
    set ch [open |[list [info nameofexecutable] $::runner -file $f $rfile 2>@1] r]
    fconfigure $ch -blocking 0
    set ::buf($f) ""
    fileevent $ch readable [list finished $ch $f]
    dict set ::t0 $f [clock milliseconds]
    incr running
}
proc finished {ch f} {
    global work running
    append ::buf($f) [read $ch]
    if {![eof $ch]} { return }
    fconfigure $ch -blocking 1
    set rc [catch {close $ch} msg opts]
    incr running -1
    set tag [file rootname [file tail $f]]
    set secs [format %.0f [expr {([clock milliseconds] - [dict get $::t0 $f]) / 1000.0}]]
    puts "== $tag ($secs s)"
    set out [string trimright $::buf($f)]
    unset ::buf($f)
    if {$out ne ""} { puts $out }
    set rfile [file join $work $tag.res]
    if {[file isfile $rfile] && ![catch {odax::read_file $rfile} rs] && [string is list $rs]} {
        foreach r $rs { emit $r }
    } else {
        set why [expr {$rc ? [lindex [split $msg \n] 0] : "no results written"}]
        emit [list $tag fail "test file process ended without its results: $why" $secs ""]
    }
    flush stdout
    lane_next $f
}

# Files without a lane (one after another, first), then the lanes.
set first {}
set lanes {}
foreach f $files {
    set l [lane_of $f]
    if {$l eq ""} {
        lappend first $f
    } else {
        lassign $l name w
        if {![dict exists $lanes $name]} { dict set lanes $name [dict create weight $w files {}] }
        dict set lanes $name weight [expr {max($w, [dict get $lanes $name weight])}]
        dict set lanes $name files [concat [dict get $lanes $name files] [list $f]]
    }
}
set order [lsort -command {apply {{a b} {
    set wa [dict get $::lanes $a weight]; set wb [dict get $::lanes $b weight]
    if {$wa != $wb} { return [expr {$wb - $wa}] }
    return [string compare [lindex [dict get $::lanes $a files] 0] [lindex [dict get $::lanes $b files] 0]]
}}} [dict keys $lanes]]

# after a file ends: the next file of its lane, or the next lane
set queue {}
proc lane_next {f} {
    global lanes queue jobs running phase
    if {$phase eq "first"} {
        set ::first [lrange $::first 1 end]
        if {[llength $::first]} { start [lindex $::first 0]; return }
        set phase lanes
        while {$running < $jobs && [llength $queue]} { start_lane }
    } else {
        set name [dict get $::file_lane $f]
        set rest [lrange [dict get $lanes $name files] [expr {[lsearch -exact [dict get $lanes $name files] $f] + 1}] end]
        if {[llength $rest]} { start [lindex $rest 0]; return }
        while {$running < $jobs && [llength $queue]} { start_lane }
    }
    if {!$running && ![llength $queue]} { set ::alldone 1 }
}
proc start_lane {} {
    global queue lanes
    if {!$::viewsdone} { views_first }
    set queue [lassign $queue name]
    start [lindex [dict get $lanes $name files] 0]
}

# Before the first lane starts: the views of every drawn cell of this
# project whose views are missing or older than their sources, one cell
# after another, so that no two lanes build the same cell's views at once
# (tests/lib.tcl's need_pex would otherwise run them).  A failed views run
# is printed; the cases that need the views then fail on their own.
set viewsdone 0
proc views_first {} {
    set ::viewsdone 1
    if {[catch {
        source [file join $::root tcl odax views.tcl]
        foreach c [odax::built_cells] {
            if {![odax::views::stale $c]} { continue }
            set t0 [clock seconds]
            set rc [catch {exec [info nameofexecutable] [file join $::root bin odax.tcl] views $c 2>@1} out]
            puts "run.tcl: views $c before the lanes: [expr {$rc ? "failed: [lindex [split $out \n] end]" : "built"}] ([expr {[clock seconds] - $t0}] s)"
        }
    } msg]} {
        puts "run.tcl: views before the lanes could not run: $msg"
    }
    flush stdout
}
set file_lane {}
dict for {name l} $lanes {
    foreach f [dict get $l files] { dict set file_lane $f $name }
}
set queue $order

if {![llength $files]} {
    emit [list run.selection fail "no test file in $dir matches [join $pats { }]" 0 ""]
} else {
    puts "run.tcl: [llength $files] test files: [llength $first] first, one after another, then [dict size $lanes] lanes, at most $jobs at once"
    flush stdout
    if {[llength $first]} {
        set phase first
        start [lindex $first 0]
    } else {
        set phase lanes
        while {$running < $jobs && [llength $queue]} { start_lane }
    }
    vwait alldone
}
file delete -force $work
if {$miss} { puts "$miss listed misses ([file tail $unmet])" }
puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
