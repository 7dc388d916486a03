# OpenSTA reads a Liberty file, links a netlist of one cell and reports a
# path (tests/bench).  Any Error or Warning line fails, as does a report
# without a path.
namespace eval bench::sta {}

if {![llength [info commands bench::fail]]} {
    proc bench::fail {msg} {
        return -code error -errorcode {BENCH FAIL} "bench: $msg"
    }
}

# Returns dict log, max_arrival, min_arrival (ns) of the reported paths.
proc bench::sta::check {libfile cell inputs outputs dir slew load} {
    if {![file isfile $libfile]} { bench::fail "missing Liberty file: $libfile" }
    if {[auto_execok sta] eq ""} { bench::fail "missing tool: sta" }
    file mkdir $dir
    set ports {}
    set conn {}
    foreach p [concat $inputs $outputs] {
        lappend ports [string tolower $p]
        lappend conn ".$p\([string tolower $p]\)"
    }
    set v "// bench: one $cell between ports\nmodule bench_top ([join $ports {, }]);\n"
    append v "  input [join [lmap p $inputs {string tolower $p}] {, }];\n"
    append v "  output [join [lmap p $outputs {string tolower $p}] {, }];\n"
    append v "  $cell u1 ([join $conn {, }]);\nendmodule\n"
    set fh [open [file join $dir top.v] w]; puts -nonewline $fh $v; close $fh
    set s "read_liberty [list [file normalize $libfile]]\n"
    append s "read_verilog top.v\nlink_design bench_top\n"
    append s "create_clock -name vclk -period 10\n"
    append s "set_input_delay 0 -clock vclk \[all_inputs\]\n"
    append s "set_output_delay 0 -clock vclk \[all_outputs\]\n"
    append s "set_input_transition $slew \[all_inputs\]\n"
    append s "set_load $load \[all_outputs\]\n"
    append s "puts \"BENCH-STA max\"\nreport_checks -path_delay max -digits 5\n"
    append s "puts \"BENCH-STA min\"\nreport_checks -path_delay min -digits 5\n"
    append s "puts \"BENCH-STA end\"\n"
    set fh [open [file join $dir sta.tcl] w]; puts -nonewline $fh $s; close $fh
    set here [pwd]
    cd $dir
    set rc [catch {exec sta -no_init -no_splash -exit sta.tcl 2>@1} log]
    cd $here
    set fh [open [file join $dir sta.log] w]; puts -nonewline $fh $log; close $fh
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|warning)\M} $line] || [regexp {\m(Error|Warning):} $line]} {
            bench::fail "sta on [file tail $libfile]: $line"
        }
    }
    if {$rc} { bench::fail "sta on [file tail $libfile] exited with an error: [lindex [split $log \n] end]" }
    if {![string match "*BENCH-STA end*" $log]} { bench::fail "sta on [file tail $libfile] stopped early" }
    set res [dict create log $log]
    foreach kind {max min} {
        set a [string first "BENCH-STA $kind" $log]
        set b [string first "BENCH-STA" $log [expr {$a + 10}]]
        set sec [string range $log $a $b]
        if {![regexp {(-?[0-9.]+)\s+data arrival time} $sec -> arr]} {
            bench::fail "sta on [file tail $libfile]: no $kind path reported"
        }
        if {![regexp {u1/} $sec]} { bench::fail "sta on [file tail $libfile]: the $kind path does not pass the cell" }
        dict set res ${kind}_arrival $arr
    }
    return $res
}
