#!/usr/bin/env tclsh
# odax test runner.  Usage: tclsh tests/run.tcl ?name-pattern ...?
# Sources every tests/test_*.tcl (sorted by name) in an interpreter of its
# own; a file's name pattern selects files.  A failing case whose name is
# listed in UNMET.md (as `test: NAME`) is a listed miss: printed, not counted
# as a failure.  Ends with the line "N passed, N failed".
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require odax

set pats $argv
if {$pats eq ""} { set pats {*} }
set files {}
foreach f [lsort [glob -directory $here test_*.tcl]] {
    foreach p $pats {
        if {[string match $p [file rootname [file tail $f]]]} { lappend files $f; break }
    }
}

set listed {}
set unmet [file join $root UNMET.md]
if {[file isfile $unmet]} {
    foreach m [regexp -all -inline {test: ([A-Za-z0-9_.:/-]+)} [odax::read_file $unmet]] {
        if {![string match test:* $m]} { lappend listed $m }
    }
}

set pass 0; set fail 0; set miss 0
foreach f $files {
    set i [interp create]
    $i eval [list set auto_path $auto_path]
    $i eval [list set argv {}]
    $i eval [list source [file join $here lib.tcl]]
    set rc [catch {$i eval [list source $f]} msg]
    set rs [$i eval {set ::t::results}]
    if {$rc} { lappend rs [list [file rootname [file tail $f]] fail "test file raised: [lindex [split $msg \n] 0]" 0] }
    interp delete $i
    foreach r $rs {
        lassign $r name verdict why secs
        if {$verdict eq "pass"} {
            incr pass
            puts "PASS  $name ($secs s)"
        } elseif {$name in $listed} {
            incr miss
            puts "MISS  $name ($secs s): $why  (listed in UNMET.md)"
        } else {
            incr fail
            puts "FAIL  $name ($secs s): $why"
        }
        flush stdout
    }
}
if {$miss} { puts "$miss listed misses (UNMET.md)" }
puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
