# odax static: the static-current check after extraction (odax product
# requirements, section 6: a level driver's pull-up gate tied low must be
# caught by the static-current check at 125 C).
#
#   tclsh bin/odax.tcl static <cell> ?-corner <corner>? ?-temp <C>?
#
# One ngspice `.op` deck (one process, one thread, run folder
# build/cells/<cell>/static_<tag>/) holds one instance of the extracted
# netlist build/cells/<cell>/<cell>_pex.spice for each of the 2^n states of
# the specification's inputs; each instance has its own VDD source and its
# own input sources, and all share VSS (node 0).  For each state the step
# reads the current out of that state's VDD source (nA) and the level of
# every output at the operating point.  Judged, against the specification
# file (`static_current` for the cell at the corner and temperature,
# `levels` for the same pair):
#  - each state's supply current, as a magnitude, at or below the limit;
#  - each output at a logic level: at or below vol, or at or above voh.
# Report: build/cells/<cell>/static_<tag>.rpt (tag: the corner, with
# _<T>C at a temperature other than the corner's own).  A missing netlist,
# a missing or unreadable limit, a failed ngspice run, a missing, garbled or
# NaN value fails the step with one line.  A failure names every state over
# the limit and the output whose rest level is the cause: the output (or
# outputs) whose level by the cell's function is the same in every failing
# state and the opposite in every passing state ("output unknown" when none
# fits); an output read at a logic level other than the function's is a
# failure too.
#
# What is measured, and how it differs from the independent bench's leakage
# (tests/bench/sim.tcl, bench::sim::leakage, compared with the Liberty in
# tests/test_60_indep.tcl): this step measures the current that the supply
# VDD delivers, nothing else.  The bench gives a power: the sum over every
# source of -V x I, so it also holds what the inputs held high deliver (gate
# leakage, and any current that an input pushes through a pass transistor).
# The two therefore differ by the inputs' share; a static current that an
# input source alone carries to VSS (a high input passed onto a node that an
# NMOS holds low) is outside this check.  The inputs' current is in the
# report (column Iin: out of all the state's input sources, not judged).
# Both were run on the extracted netlists of odax_fa_1 and odax_ha_1
# (a scratch script, not kept, ran bench::sim::leakage beside this step at
# the slow corner, 125 C, and the typ corner, 25 C, at commit 0a8609c with
# this step added): in the state with every input low the bench's power
# and VDD x this step's current agreed to the printed digits; in the other
# states the bench's power was above it by the inputs' share, up to 2.6 %
# at the slow corner, 125 C, and up to 123 % (odax_fa_1, state 111) at the
# typ corner, 25 C, where gate leakage is a larger part.  So each is judged
# against its own figure: the bench against the Liberty (leak_rel), this
# step against static_current.
namespace eval odax::static {}

proc odax::static::usage {} {
    return "usage: odax.tcl static <cell> ?-corner <corner>? ?-temp <C>?"
}

proc odax::static::main {args} {
    set cell [lindex $args 0]
    if {$cell eq "" || [string match -* $cell]} { odax::fail [odax::static::usage] }
    set corner typ
    set temp ""
    foreach {k v} [lrange $args 1 end] {
        if {$v eq ""} { odax::fail "option $k needs a value" }
        switch -- $k {
            -corner { set corner $v }
            -temp   { set temp $v }
            default { odax::fail "unknown option $k (known: -corner, -temp)" }
        }
    }
    odax::check_cell $cell
    set c [odax::check_corner $corner]
    if {$temp eq ""} { set temp [dict get $c temp] }
    odax::check_temp $temp
    set levels [odax::levels $corner $temp]
    set limit [odax::static::limit $cell $corner $temp]
    odax::need_tool ngspice
    set netlist [file join [odax::root] build cells $cell ${cell}_pex.spice]
    odax::need_file $netlist

    set sc [odax::spec cells $cell]
    set inputs [dict get $sc inputs]
    set outputs [dict get $sc outputs]
    set tag $corner
    if {$temp != [dict get $c temp]} { append tag _[string map {- m . p} $temp]C }
    set dir [odax::build cells $cell static_$tag]

    set vals [odax::static::run_spice $dir $cell $netlist $inputs $outputs $c $temp]
    set states [odax::static::states $inputs $outputs $vals]
    set res [odax::static::judge $states $inputs $outputs $limit $levels \
                 [odax::static::expected $inputs $outputs [dict get $sc function]]]

    set rpt [file join [odax::build cells $cell] static_$tag.rpt]
    odax::write_file $rpt [odax::static::report $cell $corner $c $temp $limit $levels $netlist $inputs $outputs $states $res]
    set line "static $cell $corner [odax::fmt_temp $temp]: [dict get $res verdict]: [dict get $res summary] (report [odax::relpath $rpt])"
    if {[dict get $res verdict] ne "PASS"} {
        odax::fail "$line; [join [dict get $res failures] {; }]"
    }
    puts $line
    return $res
}

# A plain decimal number (no NaN, no Inf, no unit).
proc odax::static::is_num {v} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $v]
}

# The specification's static-current limit (nA) for a cell at a corner and
# temperature.  Fails when the section, the cell, the corner and
# temperature, or a positive number is missing.
proc odax::static::limit {cell corner temp} {
    if {[catch {odax::spec static_current} sc]} {
        odax::fail "specification has no static_current section"
    }
    if {[catch {dict size $sc}] || [catch {dict exists $sc $cell} ok]} {
        odax::fail "specification's static_current section does not read as a list of cells and limits"
    }
    if {!$ok} {
        odax::fail "specification has no static_current limit for $cell"
    }
    set key "$corner,[expr {$temp == int($temp) ? int($temp) : $temp}]"
    set l [dict get $sc $cell]
    if {[catch {dict size $l}] || [catch {dict exists $l $key} ok]} {
        odax::fail "specification's static_current entry for $cell does not read as corner,temperature and limit pairs"
    }
    if {!$ok} {
        odax::fail "specification has no static_current limit for $cell at corner $corner, $temp C"
    }
    set v [dict get $l $key]
    if {![odax::static::is_num $v] || $v <= 0} {
        odax::fail "specification's static_current limit for $cell at $key is not a positive number: '$v'"
    }
    return $v
}

# Input levels of state s (bit i = input i, first input most significant):
# a list of 0/1 in input order; and its name, those digits as one word.
proc odax::static::bits {inputs s} {
    set n [llength $inputs]
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out [expr {($s >> ($n - 1 - $i)) & 1}] }
    return $out
}

# The deck: one instance a state, each with its own VDD and input sources.
proc odax::static::deck {cell netlist_copy ports inputs outputs corner_d temp} {
    set vdd [dict get $corner_d vdd]
    set ng [file join [odax::pdk] libs.tech ngspice models cornerMOSlv.lib]
    odax::need_file $ng
    foreach p [concat $inputs $outputs VDD VSS] {
        if {$p ni $ports} { odax::fail "netlist of $cell has no port $p" }
    }
    set d "* odax static: $cell, one instance a input state, .op\n.lib '$ng' [dict get $corner_d model]\n.temp $temp\n"
    append d ".include $netlist_copy\n"
    set N [expr {1 << [llength $inputs]}]
    set echo {}
    for {set k 0} {$k < $N} {incr k} {
        set lv [odax::static::bits $inputs $k]
        append d "VDD_$k vdd_$k 0 $vdd\n"
        set conn {}
        foreach p $ports {
            if {$p eq "VDD"} { lappend conn vdd_$k
            } elseif {$p eq "VSS"} { lappend conn 0
            } elseif {$p in $inputs || $p in $outputs} { lappend conn [string tolower $p]_$k
            } else { odax::fail "netlist port $p of $cell is not an input, output, VDD or VSS of the specification" }
        }
        append d "X_$k [join $conn] $cell\n"
        foreach p $inputs b $lv {
            append d "V_${k}_$p [string tolower $p]_$k 0 [expr {$b ? $vdd : 0}]\n"
        }
        lappend echo "echo \"ODAXST $k I \$&i(VDD_$k)\""
        set iin {}
        foreach p $inputs { lappend iin "i(V_${k}_$p)" }
        lappend echo "let iin_$k = [join $iin { + }]" "echo \"ODAXST $k IIN \$&iin_$k\""
        foreach o $outputs {
            lappend echo "echo \"ODAXST $k V $o \$&v([string tolower $o]_$k)\""
        }
    }
    append d ".control\nset num_threads=1\nop\n[join $echo \n]\necho \"ODAXST end\"\nquit\n.endc\n.end\n"
    return $d
}

proc odax::static::run_spice {dir cell netlist inputs outputs corner_d temp} {
    set text [odax::read_file $netlist]
    set ports [odax::subckt_ports $text $cell]
    # kit MOS lines written as M devices are called as X (the kit models
    # define sg13_lv_nmos and sg13_lv_pmos as subcircuits)
    set lines {}
    regsub -all {\n\+} $text { } joined
    foreach line [split $joined \n] {
        if {[regexp -nocase {^\s*m(\S*)(\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_[np]mos\M.*)$} $line -> nm rest]} {
            set line "XM$nm$rest"
        }
        lappend lines $line
    }
    file delete -force [file join $dir static.log]
    set copy [file join $dir $cell.spice]
    odax::write_file $copy [join $lines \n]\n
    set ng [file join [odax::pdk] libs.tech ngspice osdi]
    odax::need_file $ng/psp103.osdi $ng/psp103_nqs.osdi
    odax::write_file [file join $dir .spiceinit] \
        "* odax static: kit OSDI models, absolute paths; one thread\nset num_threads=1\nosdi '$ng/psp103.osdi'\nosdi '$ng/psp103_nqs.osdi'\n"
    odax::write_file [file join $dir static.cir] [odax::static::deck $cell $copy $ports $inputs $outputs $corner_d $temp]
    set log [file join $dir static.log]
    set here [pwd]
    cd $dir
    set saved [array get ::env OMP_NUM_THREADS]
    set ::env(OMP_NUM_THREADS) 1
    set rc [catch {odax::run $log timeout 600 ngspice -b static.cir} r]
    cd $here
    unset -nocomplain ::env(OMP_NUM_THREADS)
    array set ::env $saved
    if {$rc} { odax::fail "ngspice could not run: $r" }
    if {$r != 0} { odax::fail "ngspice exited $r on [odax::relpath $dir]/static.cir (log static.log)" }
    return [odax::static::parse_spice [odax::read_file $log] $outputs [expr {1 << [llength $inputs]}]]
}

# ngspice's output -> dict state -> {i <A> iin <A> v {output volts ...}}.
# Fails on an ngspice error line, an ODAXST line it cannot read (a NaN
# included), a value given twice or missing, or no end marker.
proc odax::static::parse_spice {text outputs nstates} {
    set vals {}
    set ended 0
    foreach line [split $text \n] {
        set l [string trim $line]
        if {[regexp -nocase {^(error|fatal)\M} $l] || [regexp -nocase {no such vector|singular matrix|simulation\(s\) aborted|no convergence} $l]} {
            odax::fail "ngspice reports: $l"
        }
        if {![string match ODAXST* $l]} { continue }
        if {$ended} { odax::fail "ngspice output goes on after its end marker: $l" }
        if {$l eq "ODAXST end"} { set ended 1; continue }
        if {[regexp {^ODAXST (\d+) (I|IIN) (\S+)$} $l -> k what v]} {
            set key [string tolower $what]
        } elseif {[regexp {^ODAXST (\d+) V (\S+) (\S+)$} $l -> k o v]} {
            if {$o ni $outputs} { odax::fail "ngspice output line names an unknown output: $l" }
            set key [list v $o]
        } else {
            odax::fail "ngspice output line not understood: $l"
        }
        if {![odax::static::is_num $v]} { odax::fail "ngspice output line not understood (not a number): $l" }
        if {$k >= $nstates} { odax::fail "ngspice output line names an unknown state: $l" }
        if {[dict exists $vals $k {*}$key]} { odax::fail "ngspice output gives state $k [join $key] twice" }
        dict set vals $k {*}$key $v
    }
    if {!$ended} { odax::fail "ngspice output ends early (no end marker)" }
    for {set k 0} {$k < $nstates} {incr k} {
        foreach key [concat i iin [lmap o $outputs {list v $o}]] {
            if {![dict exists $vals $k {*}$key]} { odax::fail "ngspice output has no value for state $k [join $key]" }
        }
    }
    return $vals
}

# The parsed values as a list of states: dict state (its name, e.g. 011),
# inputs (input -> 0/1), out (output -> volts), ivdd_na (the current out of
# the state's VDD source, nA), iin_na (out of its input sources, nA).
proc odax::static::states {inputs outputs vals} {
    set out {}
    foreach k [lsort -integer [dict keys $vals]] {
        set b [odax::static::bits $inputs $k]
        set in {}
        foreach p $inputs v $b { dict set in $p $v }
        set o {}
        foreach p $outputs { dict set o $p [dict get $vals $k v $p] }
        lappend out [dict create state [join $b ""] inputs $in out $o \
                         ivdd_na [expr {-[dict get $vals $k i] * 1e9}] \
                         iin_na [expr {-[dict get $vals $k iin] * 1e9}]]
    }
    return $out
}

# The rest level of every output in every input state, by the cell's
# function in the specification file (Liberty boolean syntax, evaluated by
# the characteriser's evaluator): dict state (e.g. 011) -> {output 0/1 ...}.
# An empty function list (a cell whose function the specification does not
# give yet) gives an empty dict.
proc odax::static::expected {inputs outputs fn} {
    if {![llength $fn]} { return {} }
    if {![llength [info commands odax::char::eval_fn]]} {
        source [file join [odax::root] tcl odax char.tcl]
    }
    set out {}
    set n [llength $inputs]
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set b [odax::static::bits $inputs $k]
        set vals {}
        foreach p $inputs v $b { dict set vals $p $v }
        foreach o $outputs {
            if {![dict exists $fn $o]} { odax::fail "the specification gives no function for output $o" }
            dict set out [join $b ""] $o [odax::char::eval_fn [dict get $fn $o] $vals]
        }
    }
    return $out
}

# The cause of a failure, from a table of states: rows {fail 0/1 levels
# {output 0/1 ...}}; judge passes each output's rest level by the cell's
# function when it has it (so that an output held at the wrong level by
# the fault is still named), else the level read at the operating point.  Returns the outputs whose level is the same in every
# failing row and the opposite in every passing row, each as "<output>
# high" or "<output> low"; an empty list when no row fails or no output
# fits.  An output whose level is not known in some row (off its logic
# level: x) does not fit.
proc odax::static::cause {rows outputs} {
    set fails {}
    foreach r $rows {
        if {[dict get $r fail]} { lappend fails $r }
    }
    if {![llength $fails]} { return {} }
    set out {}
    foreach o $outputs {
        set lv [dict get [lindex $fails 0] levels $o]
        set ok 1
        foreach r $rows {
            set x [dict get $r levels $o]
            if {$x ni {0 1} || ([dict get $r fail] ? $x != $lv : $x == $lv)} { set ok 0; break }
        }
        if {$ok} { lappend out "$o [expr {$lv ? "high" : "low"}]" }
    }
    return $out
}

# The verdict, from data only (tests call it with planted data).  states: as
# from odax::static::states; limit: nA; levels: dict vol voh; expected: as
# from odax::static::expected (optional): each output read at a logic level
# must be at the function's level, and the cause is named from the
# function's levels.  Returns dict
# verdict, failures (texts), over (names of the states over the limit), the
# cause (see cause), worst (dict state ivdd_na: the greatest magnitude),
# summary.
proc odax::static::judge {states inputs outputs limit levels {expected {}}} {
    foreach key {vol voh} {
        if {![dict exists $levels $key] || ![odax::static::is_num [dict get $levels $key]]} {
            odax::fail "VOL/VOH limits lack a number for $key"
        }
    }
    if {![odax::static::is_num $limit] || $limit <= 0} {
        odax::fail "static-current limit is not a positive number: '$limit'"
    }
    set vol [dict get $levels vol]
    set voh [dict get $levels voh]
    set fails {}
    set over {}
    set offlevel {}
    set rows {}
    set worst {}
    set N [expr {1 << [llength $inputs]}]
    if {[llength $states] != $N} { lappend fails "[llength $states] states judged, expected $N" }
    foreach s $states {
        set st [dict get $s state]
        set i [dict get $s ivdd_na]
        if {![odax::static::is_num $i]} {
            lappend fails "state $st: no supply current"
            continue
        }
        set a [expr {abs($i)}]
        if {$worst eq "" || $a > [dict get $worst ivdd_na]} { set worst [dict create state $st ivdd_na $a] }
        set f [expr {$a > $limit}]
        if {$f} { lappend over $st }
        set lv {}
        foreach o $outputs {
            set v ""
            if {[dict exists $s out $o]} { set v [dict get $s out $o] }
            if {![odax::static::is_num $v]} {
                lappend offlevel "state $st output $o: no level"
                dict set lv $o x
            } elseif {$v <= $vol} {
                dict set lv $o 0
            } elseif {$v >= $voh} {
                dict set lv $o 1
            } else {
                lappend offlevel [format "state %s output %s at %.4f V, between vol %.3f and voh %.3f V" $st $o $v $vol $voh]
                dict set lv $o x
            }
        }
        if {[dict size $expected]} {
            if {![dict exists $expected $st]} {
                lappend offlevel "state $st: no level from the cell's function"
            } else {
                set ex [dict get $expected $st]
                foreach o $outputs {
                    set x [dict get $lv $o]
                    if {$x in {0 1} && $x != [dict get $ex $o]} {
                        lappend offlevel [format "state %s output %s %s, the function gives %s" $st $o \
                                              [expr {$x ? "high" : "low"}] [expr {[dict get $ex $o] ? "high" : "low"}]]
                    }
                }
                set lv $ex
            }
        }
        lappend rows [dict create fail $f levels $lv]
    }
    set cause [odax::static::cause $rows $outputs]
    if {[llength $over]} {
        lappend fails [format "supply current over the limit %s nA in %d of %d states (%s = %s): cause: %s" \
                           [format %g $limit] [llength $over] [llength $states] [join $inputs { }] [join $over { }] \
                           [expr {[llength $cause] ? "output [join $cause {, output }]" : "output unknown"}]]
    }
    lappend fails {*}$offlevel
    set parts [list "[llength $states] states"]
    if {$worst ne ""} {
        lappend parts [format "greatest supply current %.6g nA (state %s) vs limit %s nA" [dict get $worst ivdd_na] [dict get $worst state] [format %g $limit]]
    }
    if {[llength $fails]} { lappend parts "[llength $fails] failures" }
    return [dict create verdict [expr {[llength $fails] ? "FAIL" : "PASS"}] failures $fails \
                over $over cause $cause worst $worst summary [join $parts {; }]]
}

proc odax::static::report {cell corner c temp limit levels netlist inputs outputs states res} {
    set r "odax static report: $cell at corner $corner ([dict get $c model], [dict get $c vdd] V, [odax::fmt_temp $temp])\n"
    append r "Written by: tclsh bin/odax.tcl static $cell -corner $corner -temp $temp\n"
    append r "Netlist: [odax::relpath $netlist] (ngspice .op, kit models, one instance a input state, each with its own VDD source)\n"
    append r "Limit (specification file, static_current): $limit nA on the magnitude of each state's VDD current\n"
    append r "Levels (specification file, levels): vol [dict get $levels vol] V, voh [dict get $levels voh] V\n"
    append r "Ivdd: current out of the state's VDD source, nA; Iin: out of its input sources, nA (not judged)\n\n"
    append r [format "%-6s %-12s %-24s %14s %14s %10s %s\n" state [join $inputs " "] [join [lmap o $outputs {string cat $o (V)}] " "] Ivdd(nA) Iin(nA) limit verdict]
    set over [dict get $res over]
    foreach s $states {
        set st [dict get $s state]
        append r [format "%-6s %-12s %-24s %14.6g %14.6g %10s %s\n" $st [join [dict values [dict get $s inputs]] " "] \
                      [join [lmap o $outputs {format %.6f [dict get $s out $o]}] " "] \
                      [dict get $s ivdd_na] [dict get $s iin_na] [format %g $limit] [expr {$st in $over ? "FAIL" : "pass"}]]
    }
    append r "\n[dict get $res summary]\n"
    foreach f [dict get $res failures] { append r "FAIL: $f\n" }
    append r "Verdict: [dict get $res verdict]\n"
    return $r
}
