#!/usr/bin/env tclsh
# odax test runner.
# Usage: tclsh tests/run.tcl ?-dir DIR? ?-unmet FILE? ?name-pattern ...?
# Sources every test_*.tcl of DIR (default: this folder), sorted by name, in
# an interpreter of its own; a file's name pattern selects files.  A failing
# case whose name is listed in the unmet list (default: the project's
# UNMET.md, as `test: NAME`) is a listed miss: printed, not counted as a
# failure.  The run fails (a FAIL line and exit 1) when no test file is
# selected, when a selected file records no case, or when a file raises.
# Ends with the line "N passed, N failed".
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require odax

set dir $here
set unmet [file join $root UNMET.md]
set pats {}
while {[llength $argv]} {
    set argv [lassign $argv a]
    switch -- $a {
        -dir   { set argv [lassign $argv dir] }
        -unmet { set argv [lassign $argv unmet] }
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

if {![llength $files]} {
    emit [list run.selection fail "no test file in $dir matches [join $pats { }]" 0]
}
foreach f $files {
    set tag [file rootname [file tail $f]]
    set i [interp create]
    $i eval [list set auto_path $auto_path]
    $i eval [list set argv {}]
    $i eval [list source [file join $here lib.tcl]]
    set rc [catch {$i eval [list source $f]} msg]
    set rs [$i eval {set ::t::results}]
    interp delete $i
    if {$rc} {
        lappend rs [list $tag fail "test file raised: [lindex [split $msg \n] 0]" 0]
    } elseif {![llength $rs]} {
        lappend rs [list $tag fail "test file recorded no case" 0]
    }
    foreach r $rs { emit $r }
}
if {$miss} { puts "$miss listed misses ([file tail $unmet])" }
puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
