# Test helpers shared by tests/test_*.tcl.  Loaded by tests/run.tcl into the
# interpreter of each test file.
package require odax

namespace eval t {
    variable results {}
    variable root [odax::root]
}

# test name body: the case passes when body returns, fails when it raises.
# Each result is {name verdict why secs cpu}: wall seconds, and the CPU
# seconds of this process and of the children it waited for (tools run by
# exec), read from /proc/self/stat; cpu is "?" where that cannot be read.
proc test {name body} {
    set t0 [clock milliseconds]
    set c0 [t::cpu_secs]
    set rc [catch {uplevel 1 $body} msg opts]
    set secs [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    set c1 [t::cpu_secs]
    set cpu [expr {$c0 ne "?" && $c1 ne "?" ? [format %.1f [expr {$c1 - $c0}]] : "?"}]
    if {$rc == 1} {
        lappend ::t::results [list $name fail [lindex [split $msg \n] 0] $secs $cpu]
        if {[info exists ::env(ODAX_DEBUG)]} { puts [dict get $opts -errorinfo] }
    } else {
        lappend ::t::results [list $name pass "" $secs $cpu]
    }
}

# CPU seconds (user + system) of this process and its waited-for children,
# from fields 14 to 17 of /proc/self/stat at 100 ticks a second; "?" when
# the file cannot be read.
proc t::cpu_secs {} {
    if {[catch {open /proc/self/stat} f]} { return ? }
    set s [read $f]; close $f
    set rest [split [string trim [string range $s [string last ) $s]+2 end]]]
    # rest starts at field 3 (state); fields 14..17 are rest 11..14
    if {[llength $rest] < 15} { return ? }
    set ticks 0
    foreach v [lrange $rest 11 14] {
        if {![string is integer -strict $v]} { return ? }
        incr ticks $v
    }
    return [expr {$ticks / 100.0}]
}

proc check {cond {what {}}} {
    if {![uplevel 1 [list expr $cond]]} {
        if {$what eq ""} { set what "condition false: $cond" }
        error $what
    }
}

# The script must raise an error (a check that is meant to fail on this
# input).  Returns the error message.
proc must_raise {script} {
    if {![catch {uplevel 1 $script} msg]} {
        error "expected a failure, but it passed"
    }
    return $msg
}

# Runs bin/odax.tcl of a project copy (default: this one).  Returns a dict
# rc, out, err.
proc odax_cmd {args} {
    set dir $::t::root
    if {[lindex $args 0] eq "-dir"} {
        set args [lassign $args - dir]
    }
    set envs {}
    if {[lindex $args 0] eq "-env"} {
        set args [lassign $args - envs]
    }
    set out [file join [odax::build tmp] cmd.[pid].out]
    set err [file join [odax::build tmp] cmd.[pid].err]
    # restore only the variables set here: `array unset ::env` cuts the env
    # array off from the process environment for every later exec
    set saved {}
    foreach {k v} $envs {
        if {[info exists ::env($k)]} { dict set saved $k [list 1 $::env($k)] } else { dict set saved $k {0 {}} }
        if {$v eq "-unset-"} { unset -nocomplain ::env($k) } else { set ::env($k) $v }
    }
    set rc [catch {exec [info nameofexecutable] [file join $dir bin odax.tcl] {*}$args >$out 2>$err} msg opts]
    dict for {k sv} $saved {
        if {[lindex $sv 0]} { set ::env($k) [lindex $sv 1] } else { unset -nocomplain ::env($k) }
    }
    return [dict create rc [exit_code $rc $opts] out [odax::read_file $out] err [odax::read_file $err]]
}

# The exit code of an exec caught as {rc opts}: 0, the child's status, or
# 255 when it could not start or was killed by a signal.
proc exit_code {rc opts} {
    if {!$rc} { return 0 }
    set ec [dict get $opts -errorcode]
    return [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 255}]
}

# A scratch copy of the project's sources (no .git, no build/) for damaged
# copies and for regeneration checks.  Returns its path.
proc project_copy {{tag copy}} {
    set dst [file join [odax::build tmp] $tag]
    file delete -force $dst
    file mkdir $dst
    foreach item [glob -nocomplain -directory $::t::root -tails *] {
        if {$item in {build}} { continue }
        file copy [file join $::t::root $item] [file join $dst $item]
    }
    foreach item {.gitignore} {
        if {[file exists [file join $::t::root $item]]} {
            file copy [file join $::t::root $item] [file join $dst $item]
        }
    }
    return $dst
}

# The fixed list of damaged copies that every drawn cell goes through (the
# developers' guide, "Rules for every check": the gate runs a fixed list of
# faults on every design, none chosen by the commit).  Each is tests/cases/<cell>/<name>.patch, made for that cell;
# its first lines say what it plants and which test must catch it.
# fault_label_on_supply and fault_label_deleted (the label of an inner node
# that the specification's inner_nodes names moved onto the VDD strap, and
# deleted) are run by tests/test_30_check.tcl: the LVS cell gate must fail.
proc fault_list {} {
    return {
        fault_m1_spacing fault_m1_past_edge fault_m1_left_self fault_contact_removed fault_inner_cut
        fault_lef_pin_moved char_delay_halved
        fault_lvs_w fault_lvs_w_narrow fault_lvs_l_long fault_lvs_l_short
        lvs_w_inside lvs_w_narrow_inside lvs_l_long_inside lvs_l_short_inside
        fault_port_swap fault_label_on_supply fault_label_deleted
    }
}

# The planted faults of the odax product requirements, section 6, that
# belong to one cell beside the fixed list above: tests/cases/<cell>/
# <name>.patch, each run by the test its header names.  The odax_fa_1 node
# H cut is the fixed list's fault_inner_cut of that cell; odax_csmx_1's S
# and D0 inputs swapped (fault_s_d0_swap, also section 7's two inputs of an
# asymmetric cell swapped) is run by tests/test_30_check.tcl and
# tests/test_50_func.tcl.
proc planted_faults_of {cell} {
    set d {odax_fapn_1 {fault_pullup_gate_low} odax_csmx_1 {fault_s_d0_swap}}
    return [expr {[dict exists $d $cell] ? [dict get $d $cell] : {}}]
}

# A cell's patch of the list, as apply_patch takes it: "<cell>/<name>.patch".
# Fails for a name that is not on the list.
proc cell_patch {cell name} {
    set name [file rootname $name]
    if {$name ni [fault_list] && $name ni [planted_faults_of $cell]} { error "$name is not on the fault list" }
    return $cell/$name.patch
}

# The text of a patch of tests/cases (a path relative to it); fails when it
# is missing.
proc patch_text {patch} {
    set p [file join $::t::root tests cases $patch]
    if {![file isfile $p]} { error "missing patch $p" }
    return [odax::read_file $p]
}

# The header of a patch: its lines before the first "--- " line.
proc patch_header {patch} {
    set t [patch_text $patch]
    set i [string first "\n--- " "\n$t"]
    if {$i < 0} { error "patch $patch has no '--- ' line" }
    return [string range $t 0 [expr {$i - 1}]]
}

# The lines a patch removes and adds (hunk lines without their first
# character): dict removed {lines} added {lines} files {paths}.
proc patch_lines {patch} {
    set rm {}; set add {}; set files {}
    set inhunk 0
    foreach l [split [patch_text $patch] \n] {
        if {[regexp {^\+\+\+ b/(\S+)} $l -> f]} { lappend files $f; set inhunk 0; continue }
        if {[string match "--- *" $l]} { set inhunk 0; continue }
        if {[string match "@@ *" $l]} { set inhunk 1; continue }
        if {!$inhunk} { continue }
        switch -- [string index $l 0] {
            - { lappend rm [string range $l 1 end] }
            + { lappend add [string range $l 1 end] }
        }
    }
    return [dict create removed $rm added $add files $files]
}

# Applies a patch from tests/cases to a copy; fails if it does not apply.
# patch: a file name in tests/cases, or "<cell>/<name>.patch".
proc apply_patch {dir patch} {
    set p [file join $::t::root tests cases $patch]
    if {![file isfile $p]} { error "missing patch $p" }
    if {[catch {exec patch -p1 --forward --batch -d $dir -i $p} msg]} {
        error "patch $patch does not apply: $msg"
    }
}

# Applies a file of tests/fixtures (files from elsewhere) to a copy; fails
# when it does not apply, or applies only with fuzz or an offset (then it
# no longer lands where its README says).  patch: a path under
# tests/fixtures.
proc apply_fixture {dir patch} {
    set p [file join $::t::root tests fixtures $patch]
    if {![file isfile $p]} { error "missing fixture $p" }
    if {[catch {exec patch -p1 --forward --batch -d $dir -i $p} msg]} {
        error "fixture $patch does not apply: $msg"
    }
    check {![string match "*fuzz*" $msg] && ![string match "*offset*" $msg]} "fixture $patch applies only with fuzz or offset: $msg"
}

proc sh {args} {
    return [exec {*}$args]
}

# A failing command: exit code non-zero (1 with -code1), one line on stderr
# that starts "odax: error: " and matches pattern.
proc one_line_error {r {pattern *}} {
    check {[dict get $r rc] != 0} "exit code was 0"
    set lines [split [string trim [dict get $r err]] \n]
    check {[llength $lines] == 1} "stderr has [llength $lines] lines: [dict get $r err]"
    check {[string match "odax: error: *" [lindex $lines 0]]} "stderr line: [lindex $lines 0]"
    check {[string match $pattern [lindex $lines 0]]} "error does not match '$pattern': [lindex $lines 0]"
    check {[dict get $r rc] == 1} "exit code was [dict get $r rc], not 1"
}

# md5 sums of the files in some committed-view folders of a project tree.
proc sums {dir {folders {lef cdl}}} {
    set out {}
    foreach d $folders {
        foreach f [lsort [glob -nocomplain -directory [file join $dir $d] *]] {
            lappend out [file join $d [file tail $f]] [lindex [exec md5sum $f] 0]
        }
    }
    return $out
}

# A cell's extracted netlist in this project's build folder.
proc pex_of {cell} {
    return [file join $::t::root build cells $cell ${cell}_pex.spice]
}

# The extracted netlist of a cell (default ::cell) comes from the views
# step; build it when a test file runs on its own.
proc need_pex {{cell {}}} {
    if {$cell eq ""} { set cell $::cell }
    set pex [pex_of $cell]
    if {![file isfile $pex]} {
        set r [odax_cmd views $cell]
        check {[dict get $r rc] == 0} "views $cell failed: [dict get $r err]"
    }
    check {[file isfile $pex]} "views did not write $pex"
}

# A scratch copy of the project with the extracted netlists of cells
# (default: every drawn cell, as `char` characterises them all) in its build
# folder (project_copy leaves build/ out).
proc copy_with_pex {tag {cells {}}} {
    if {![llength $cells]} { set cells [odax::built_cells] }
    foreach c $cells { need_pex $c }
    set d [project_copy $tag]
    foreach c $cells {
        file mkdir [file join $d build cells $c]
        file copy -force [pex_of $c] [file join $d build cells $c]
    }
    return $d
}

# Seeds a project copy that a patch of tests/cases damaged with this
# project's views (the files that `views` writes at the top of
# build/cells/<cell>/) of every drawn cell whose folder cells/<cell>/ the
# patch leaves alone, so that a step in the copy rebuilds the damaged
# cell's views alone (a step rebuilds views that are missing or older than
# their sources, odax::views::stale; `file copy` keeps each file's time, so
# the seeded views stay newer than the sources they were built from, and
# the patched files are newer than both).  A patch that changes a file
# outside cells/ seeds nothing.  Returns the cells seeded.
proc seed_views {d patch} {
    set files [dict get [patch_lines $patch] files]
    set touched {}
    foreach f $files {
        if {![regexp {^cells/([^/]+)/} $f -> c]} { return {} }
        lappend touched $c
    }
    set out {}
    foreach c [odax::built_cells] {
        if {$c in $touched} { continue }
        set src [file join $::t::root build cells $c]
        if {![file isdirectory $src]} { continue }
        set dst [file join $d build cells $c]
        file mkdir $dst
        foreach f [glob -nocomplain -type f -directory $src *] {
            file copy -force $f $dst
        }
        lappend out $c
    }
    return $out
}

# Leaves only the named drawn cells drawn in a project copy: the layouts of
# the others are removed, so that a step over every drawn cell (char) runs
# on these alone.
proc keep_only_cells {d cells} {
    foreach c [odax::built_cells] {
        if {$c ni $cells} { file delete [file join $d cells $c $c.mag] }
    }
}

# The text of a file as committed at HEAD of the project's git repository
# (not the working tree, which a views step may have overwritten).  Fails
# when git or the file cannot be read.
proc committed {path} {
    set f [file join [odax::build tmp] committed.[pid]]
    if {[catch {exec git -C $::t::root show HEAD:$path > $f} msg]} {
        error "cannot read the committed $path from git: [lindex [split $msg \n] 0]"
    }
    return [odax::read_file $f]
}

# Runs `tclsh bin/odax.tcl ARGS` for each {key ARGS} pair side by side, as
# many at once as CPUs this process may use (odax::cpus), each with its own
# log under build/tmp/jobs/<tag>/ (stdout and stderr together); ARGS that
# begin with `-dir D` run D's bin/odax.tcl (a project copy).  For the
# benches of different cells (one ngspice process each, one thread): their
# cases then judge the results.  Returns dict key -> {rc N out TEXT}; rc
# 124: the hang guard (timeout_s) stopped it.
proc odax_cmds_side_by_side {tag pairs {timeout_s 3600}} {
    set base [file join [odax::build tmp] jobs $tag]
    file delete -force $base
    set items {}
    set i 0
    foreach {key args} $pairs {
        set root $::t::root
        if {[lindex $args 0] eq "-dir"} { set args [lassign $args - root] }
        set d [file join $base [incr i]]
        file mkdir $d
        lappend items [dict create key $key dir $d log [file join $d out.log] \
                           cmd [list [info nameofexecutable] [file join $root bin odax.tcl] {*}$args]]
    }
    set jr [odax::run_jobs $items [odax::cpus] $timeout_s]
    set out {}
    foreach it $items {
        set k [dict get $it key]
        set txt [expr {[file isfile [dict get $it log]] ? [odax::read_file [dict get $it log]] : ""}]
        dict set out $k [dict create rc [dict get $jr $k rc] out $txt]
    }
    return $out
}

# The test names that the project's UNMET.md lists as misses (`test:
# NAME`), as tests/run.tcl reads them.
proc listed_names {} {
    set f [file join $::t::root UNMET.md]
    if {![file isfile $f]} { error "missing $f" }
    set out {}
    foreach {- m} [regexp -all -inline {test: ([A-Za-z0-9_.:/-]+)} [odax::read_file $f]] { lappend out $m }
    return $out
}
