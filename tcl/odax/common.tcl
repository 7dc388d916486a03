# odax common helpers: paths, errors, tool and file checks, command runs.
namespace eval odax {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# Where this copy of the project lives (the folder that holds bin/ and tcl/).
proc odax::root {} {
    variable root
    return $root
}

# One-line error on stderr and a non-zero exit.  Every user-facing failure of
# bin/odax.tcl goes through here.
proc odax::die {msg} {
    puts stderr "odax: error: $msg"
    exit 1
}

# Error that a caller (a step or a test) may catch; bin/odax.tcl turns it into
# one line on stderr and exit 1.
proc odax::fail {msg} {
    return -code error -errorcode {ODAX FAIL} $msg
}

proc odax::need_tool {args} {
    foreach t $args {
        if {[auto_execok $t] eq ""} {
            odax::fail "missing tool: $t (not on PATH)"
        }
    }
}

proc odax::need_file {args} {
    foreach f $args {
        if {![file isfile $f]} {
            odax::fail "missing input file: $f"
        }
    }
}

proc odax::need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        odax::fail "environment variable $name is not set"
    }
    return $::env($name)
}

# The kit root: $PDK_ROOT/ihp-sg13g2 (the kit name comes from the spec).
proc odax::pdk {} {
    set root [odax::need_env PDK_ROOT]
    set kit [odax::spec kit]
    set d [file join $root $kit]
    if {![file isdirectory $d]} {
        odax::fail "kit $kit not found under PDK_ROOT ($d)"
    }
    foreach sub {libs.tech libs.ref} {
        if {![file isdirectory [file join $d $sub]]} {
            odax::fail "kit $kit under PDK_ROOT has no $sub folder ($d)"
        }
    }
    return $d
}

# Build folder for generated files (ignored by git).
proc odax::build {args} {
    set d [file join [odax::root] build {*}$args]
    file mkdir $d
    return $d
}

# Run an external command, output to a log file; returns the exit code.
# Never raises on a non-zero exit: the caller judges the outcome.
proc odax::run {log args} {
    set rc [catch {exec {*}$args >& $log} msg opts]
    if {$rc == 0} { return 0 }
    set ec [dict get $opts -errorcode]
    if {[lindex $ec 0] eq "CHILDSTATUS"} {
        return [lindex $ec 2]
    }
    # could not start, or killed by a signal
    set fh [open $log a]
    puts $fh "odax::run: $msg ($ec)"
    close $fh
    return 255
}

proc odax::read_file {path} {
    set fh [open $path r]
    set data [read $fh]
    close $fh
    return $data
}

proc odax::write_file {path data} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh $data
    close $fh
}

# Cells that have a layout source in cells/<cell>/<cell>.mag.
proc odax::built_cells {} {
    set out {}
    foreach c [dict keys [odax::spec cells]] {
        if {[file isfile [file join [odax::root] cells $c $c.mag]]} {
            lappend out $c
        }
    }
    return $out
}

# Checks a cell name given by a user: known to the spec and drawn.
proc odax::check_cell {cell} {
    if {![dict exists [odax::spec cells] $cell]} {
        odax::fail "unknown cell: $cell"
    }
    set mag [file join [odax::root] cells $cell $cell.mag]
    set cdl [file join [odax::root] cells $cell $cell.cdl]
    if {![file isfile $mag]} {
        odax::fail "cell $cell has no layout yet (missing $mag)"
    }
    if {![file isfile $cdl]} {
        odax::fail "cell $cell has no schematic (missing $cdl)"
    }
    return $cell
}

proc odax::check_corner {corner} {
    if {![dict exists [odax::spec corners] $corner]} {
        odax::fail "unknown corner: $corner (known: [join [dict keys [odax::spec corners]] {, }])"
    }
    return [dict get [odax::spec corners] $corner]
}

proc odax::check_temp {temp} {
    if {![string is double -strict $temp]} {
        odax::fail "temperature is not a number: $temp"
    }
    lassign [odax::spec temp_range] lo hi
    if {$temp < $lo || $temp > $hi} {
        odax::fail "temperature $temp C is outside the specification's range $lo..$hi C"
    }
    return $temp
}

# Liberty file name part for a corner at a temperature, as the kit names its
# files: typ_1p20V_25C, fast_1p32V_m40C.
proc odax::libname {corner {temp {}}} {
    set c [odax::check_corner $corner]
    if {$temp eq ""} { set temp [dict get $c temp] }
    set v [string map {. p} [format %.2f [dict get $c vdd]]]
    # whole degrees as the kit writes them (25C, m40C); a fraction keeps its
    # digits with p for the point (27p5C), so no file name holds a dot
    set a [expr {abs(double($temp))}]
    set t [expr {$a == floor($a) ? [format %d [expr {int($a)}]] : [string map {. p} [format %g $a]]}]
    if {$temp < 0} { set t "m$t" }
    return "${corner}_${v}V_${t}C"
}

# Port order of a cell's module in the committed Verilog model
# (verilog/odax.v): the order that a netlist instantiating the cell by
# position must follow.
proc odax::verilog_ports {cell {vfile {}}} {
    if {$vfile eq ""} { set vfile [file join [odax::root] verilog odax.v] }
    odax::need_file $vfile
    set txt [odax::read_file $vfile]
    if {![regexp "module\\s+$cell\\s*\\((\[^)\]*)\\)" $txt -> ports]} {
        odax::fail "no module $cell in $vfile"
    }
    set out {}
    foreach p [split $ports ,] {
        set p [string trim $p]
        if {$p ne ""} { lappend out $p }
    }
    return $out
}

# The CPUs this process may use (its affinity list in /proc/self/status);
# 1 when that cannot be read.
proc odax::cpus {} {
    if {![file readable /proc/self/status] ||
        ![regexp -line {^Cpus_allowed_list:\s*(\S+)} [odax::read_file /proc/self/status] -> spec]} {
        return 1
    }
    set n 0
    foreach part [split $spec ,] {
        if {[regexp {^(\d+)-(\d+)$} $part -> a b]} {
            incr n [expr {$b - $a + 1}]
        } elseif {[string is integer -strict $part]} {
            incr n
        }
    }
    return [expr {max(1, $n)}]
}

# Runs commands side by side, at most `jobs` at a time, each in its own
# folder with stdout and stderr to its own log and no stdin, under
# `timeout timeout_s`.  items: list of dicts {key dir log cmd}, started in
# list order.  Returns dict key -> {rc <exit code> seconds <wall time>}
# (rc 124: timed out; 255: could not be started).  Never raises on a
# failed command: the caller judges the outcome.
proc odax::run_jobs {items jobs timeout_s} {
    variable rj
    odax::need_tool timeout sh
    set id [incr rj(seq)]
    set rj($id,left) [llength $items]
    set rj($id,out) {}
    set queue $items
    set running 0
    while {$rj($id,left) > 0} {
        while {$running < $jobs && [llength $queue]} {
            set queue [lassign $queue it]
            set key [dict get $it key]
            set cmd [concat [list timeout $timeout_s] [dict get $it cmd]]
            if {[catch {
                # the shell waits for the command (no exec) and exits with
                # its status: the pipe (the shell's stdout) reaches its end
                # of file when the job ends, not when the command's output
                # is sent to its log
                set chan [open |[list sh -c {cd "$0" && log=$1 && shift && "$@" >"$log" 2>&1 </dev/null; exit $?} \
                                     [dict get $it dir] [dict get $it log] {*}$cmd] r]
            } msg]} {
                dict set rj($id,out) $key [dict create rc 255 seconds 0 error $msg]
                incr rj($id,left) -1
                continue
            }
            fconfigure $chan -blocking 0
            fileevent $chan readable [list odax::run_jobs_done $id $key $chan [clock milliseconds]]
            incr running
        }
        if {$rj($id,left) > 0} {
            vwait odax::rj($id,left)
            set running [expr {[llength $items] - [llength $queue] - [dict size $rj($id,out)]}]
        }
    }
    set out $rj($id,out)
    unset rj($id,left) rj($id,out)
    return $out
}

proc odax::run_jobs_done {id key chan t0} {
    variable rj
    read $chan
    if {![eof $chan]} { return }
    fconfigure $chan -blocking 1
    set rc 0
    if {[catch {close $chan} msg opts]} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 255}]
    }
    dict set rj($id,out) $key [dict create rc $rc seconds [expr {([clock milliseconds] - $t0) / 1000.0}]]
    incr rj($id,left) -1
}

# A temperature as reports write it: "25 C", "27.5 C".
proc odax::fmt_temp {t} { return "[expr {$t == int($t) ? int($t) : $t}] C" }

# A path below the project root, written relative to it (others as given).
proc odax::relpath {p} {
    set r [odax::root]/
    if {[string first $r $p] == 0} { return [string range $p [string length $r] end] }
    return $p
}

# Port list of the cell's one `.subckt` line in a netlist (continuation
# lines joined); fails unless exactly one such line is there.
proc odax::subckt_ports {text cell} {
    regsub -all {\n\+} $text { } text
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line -> name rest] && $name eq $cell} {
            set ports {}
            foreach w $rest {
                if {[string first = $w] >= 0} { break }
                lappend ports $w
            }
            lappend found $ports
        }
    }
    if {[llength $found] != 1} {
        odax::fail "netlist has [llength $found] '.subckt $cell' lines, expected 1"
    }
    return [lindex $found 0]
}
