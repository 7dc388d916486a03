# odax func: the functional check after extraction (odax product
# requirements, section 7: ngspice on the netlist with parasitics matches the
# Verilog model at the typical and the slow corner, and reaches the VOL/VOH
# limits).
#
#   tclsh bin/odax.tcl func <cell> ?-corner <corner>? ?-temp <C>?
#
# ngspice runs the extracted netlist build/cells/<cell>/<cell>_pex.spice at
# the corner (model section of the kit's cornerMOSlv.lib, supply and
# temperature from the specification file) through a sequence of input
# states that holds every ordered pair of distinct states as one step (an
# Euler circuit of the complete directed graph on the input states), so every
# single- and multi-input change occurs.  The settled outputs at the end of
# each step are compared with the Verilog model verilog/odax.v run in Icarus
# on the same sequence (a testbench written here), and with the
# specification's VOL/VOH limits for the corner and temperature (a low output
# at or below vol, a high one at or above voh).  Report:
# build/cells/<cell>/func_<corner>.rpt (func_<corner>_<T>C.rpt at a
# temperature other than the corner's own).  Any mismatch, level past its
# limit, missing value or unreadable line fails the step.
namespace eval odax::func {
    # step length and where in it the outputs are read, ns; input edge, ns
    variable step_ns 4.0
    variable sample_before_end_ns 0.1
    variable edge_ns 0.05
}

proc odax::func::main {args} {
    set cell [lindex $args 0]
    if {$cell eq "" || [string match -* $cell]} {
        odax::fail "usage: odax.tcl func <cell> ?-corner <corner>? ?-temp <C>?"
    }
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
    odax::need_tool ngspice iverilog vvp
    set netlist [file join [odax::root] build cells $cell ${cell}_pex.spice]
    set vfile [file join [odax::root] verilog odax.v]
    odax::need_file $netlist $vfile

    set sc [odax::spec cells $cell]
    set inputs [dict get $sc inputs]
    set outputs [dict get $sc outputs]
    set seq [odax::func::sequence [llength $inputs]]
    set tag $corner
    if {$temp != [dict get $c temp]} { append tag _[string map {- m . p} $temp]C }
    set dir [odax::build cells $cell func_$tag]

    set spice [odax::func::run_spice $dir $cell $netlist $inputs $outputs $seq $c $temp]
    set model [odax::func::run_verilog $dir $cell $vfile $inputs $outputs $seq]
    set steps [odax::func::steps $inputs $outputs $seq $spice $model]
    set res [odax::func::judge $steps $outputs $levels]

    set rpt [file join [odax::build cells $cell] func_$tag.rpt]
    odax::write_file $rpt [odax::func::report $cell $corner $c $temp $levels $netlist $steps $res]
    set line "func $cell $corner [odax::fmt_temp $temp]: [dict get $res verdict]: [dict get $res summary] (report [odax::relpath $rpt])"
    if {[dict get $res verdict] ne "PASS"} {
        odax::fail "$line; [lindex [dict get $res failures] 0]"
    }
    puts $line
    return $res
}

# A sequence of input states (integers, bit i = input i, first input most
# significant) that starts and ends at 0 and holds every ordered pair of
# distinct states once as consecutive entries: an Euler circuit of the
# complete directed graph on 2^n states (Hierholzer's walk, fixed order).
proc odax::func::sequence {n} {
    set N [expr {1 << $n}]
    for {set u 0} {$u < $N} {incr u} {
        set out($u) {}
        for {set v 0} {$v < $N} {incr v} {
            if {$v != $u} { lappend out($u) $v }
        }
    }
    set stack [list 0]
    set circuit {}
    while {[llength $stack]} {
        set u [lindex $stack end]
        if {[llength $out($u)]} {
            set v [lindex $out($u) 0]
            set out($u) [lrange $out($u) 1 end]
            lappend stack $v
        } else {
            lappend circuit $u
            set stack [lrange $stack 0 end-1]
        }
    }
    return [lreverse $circuit]
}

# Input levels of a state: dict input -> 0/1.
proc odax::func::levels_of {inputs state} {
    set n [llength $inputs]
    set d {}
    set i 0
    foreach p $inputs {
        dict set d $p [expr {($state >> ($n - 1 - $i)) & 1}]
        incr i
    }
    return $d
}

# The ngspice deck: the netlist (kit MOS devices called as the subcircuits
# that the kit models define), one instance, PWL inputs, the specification's
# report load on each output, a measurement of every output at the end of
# every step.
proc odax::func::deck {cell netlist_copy ports inputs outputs seq corner_d temp} {
    variable step_ns
    variable sample_before_end_ns
    variable edge_ns
    set vdd [dict get $corner_d vdd]
    set ng [file join [odax::pdk] libs.tech ngspice models cornerMOSlv.lib]
    odax::need_file $ng
    set load [odax::spec char report_load]
    set d "* odax func: $cell\n.lib '$ng' [dict get $corner_d model]\n.temp $temp\n"
    append d ".include $netlist_copy\n"
    append d "VDD vdd 0 $vdd\nVSS vss 0 0\n"
    set conn {}
    foreach p $ports {
        if {$p eq "VDD"} { lappend conn vdd
        } elseif {$p eq "VSS"} { lappend conn vss
        } elseif {$p in $inputs || $p in $outputs} { lappend conn [string tolower $p]
        } else { odax::fail "netlist port $p of $cell is not an input, output, VDD or VSS of the specification" }
    }
    foreach p [concat $inputs $outputs VDD VSS] {
        if {$p ni $ports} { odax::fail "netlist of $cell has no port $p" }
    }
    append d "X1 [join $conn] $cell\n"
    set T [expr {$step_ns * 1e-9}]
    set E [expr {$edge_ns * 1e-9}]
    foreach p $inputs {
        set pts {}
        set prev ""
        set k 0
        foreach st $seq {
            set v [expr {[dict get [odax::func::levels_of $inputs $st] $p] ? $vdd : 0}]
            set t0 [expr {$k * $T}]
            if {$prev eq ""} {
                lappend pts 0 $v
            } elseif {$v != $prev} {
                lappend pts [format %.6g $t0] $prev [format %.6g [expr {$t0 + $E}]] $v
            }
            set prev $v
            incr k
        }
        append d "V_$p [string tolower $p] 0 pwl([join $pts])\n"
    }
    foreach o $outputs {
        append d "C_$o [string tolower $o] 0 ${load}p\n"
    }
    set tstop [expr {[llength $seq] * $T}]
    append d ".control\nset num_threads=1\n"
    # largest step: four input edges.  Without it, ngspice's own (tstop/50)
    # let the odax_csmx_1 run (992 steps, 3.97 us) stop with "timestep too
    # small" at an input change after about 2 us, whatever the integration
    # method or reltol; with it the same deck ran to the end.
    append d "tran [format %.6g [expr {$E / 10}]] [format %.6g $tstop] 0 [format %.6g [expr {4 * $E}]]\n"
    set k 0
    foreach st $seq {
        set ts [expr {($k + 1) * $T - $sample_before_end_ns * 1e-9}]
        foreach o $outputs {
            append d "meas tran m${k}_$o find v([string tolower $o]) at=[format %.6g $ts]\n"
            append d "echo \"ODAXS $k $o \$&m${k}_$o\"\n"
        }
        incr k
    }
    append d "echo \"ODAXS end\"\nquit\n.endc\n.end\n"
    return $d
}

proc odax::func::run_spice {dir cell netlist inputs outputs seq corner_d temp} {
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
    set copy [file join $dir $cell.spice]
    odax::write_file $copy [join $lines \n]\n
    set ng [file join [odax::pdk] libs.tech ngspice osdi]
    odax::need_file $ng/psp103.osdi $ng/psp103_nqs.osdi
    odax::write_file [file join $dir .spiceinit] \
        "* odax func: kit OSDI models, absolute paths; one thread\nset num_threads=1\nosdi '$ng/psp103.osdi'\nosdi '$ng/psp103_nqs.osdi'\n"
    odax::write_file [file join $dir func.cir] [odax::func::deck $cell $copy $ports $inputs $outputs $seq $corner_d $temp]
    set log [file join $dir func.log]
    set here [pwd]
    cd $dir
    set saved [array get ::env OMP_NUM_THREADS]
    set ::env(OMP_NUM_THREADS) 1
    set rc [catch {odax::run $log timeout 600 ngspice -b func.cir} r]
    cd $here
    unset -nocomplain ::env(OMP_NUM_THREADS)
    array set ::env $saved
    if {$rc} { odax::fail "ngspice could not run: $r" }
    if {$r != 0} { odax::fail "ngspice exited $r on [odax::relpath $dir]/func.cir (log func.log)" }
    return [odax::func::parse_spice [odax::read_file $log] $outputs [llength $seq]]
}

# ngspice's output -> dict step -> output -> volts.  Fails on an ngspice
# error line, an ODAXS line it cannot read, a value given twice or missing,
# or no end marker.
proc odax::func::parse_spice {text outputs nsteps} {
    set vals {}
    set ended 0
    foreach line [split $text \n] {
        set l [string trim $line]
        if {[regexp -nocase {^(error|fatal)\M} $l] || [regexp -nocase {\mfailed\M|no such vector|singular matrix|timestep too small} $l]} {
            odax::fail "ngspice reports: $l"
        }
        if {![string match ODAXS* $l]} { continue }
        if {$l eq "ODAXS end"} { set ended 1; continue }
        if {![regexp {^ODAXS (\d+) (\S+) (\S+)$} $l -> k o v] || ![string is double -strict $v]} {
            odax::fail "ngspice output line not understood: $l"
        }
        if {$o ni $outputs || $k >= $nsteps} { odax::fail "ngspice output line names an unknown step or output: $l" }
        if {[dict exists $vals $k $o]} { odax::fail "ngspice output gives step $k $o twice" }
        dict set vals $k $o $v
    }
    if {!$ended} { odax::fail "ngspice output ends early (no end marker)" }
    for {set k 0} {$k < $nsteps} {incr k} {
        foreach o $outputs {
            if {![dict exists $vals $k $o]} { odax::fail "ngspice output has no value for step $k output $o" }
        }
    }
    return $vals
}

# The Icarus testbench: the same sequence, one state each 100 ns, outputs
# printed at the end of each step.
proc odax::func::testbench {cell inputs outputs seq} {
    set t "`timescale 1ns/1ps\n// odax func testbench for $cell (written by tcl/odax/func.tcl)\nmodule odax_func_tb;\n"
    append t "  reg [join $inputs {, }];\n  wire [join $outputs {, }];\n"
    set conn {}
    foreach p [concat $outputs $inputs] { lappend conn ".$p\($p\)" }
    append t "  $cell dut ([join $conn {, }]);\n  initial begin\n"
    set fmt {}
    set sig {}
    foreach o $outputs { lappend fmt "$o=%b"; lappend sig $o }
    set k 0
    foreach st $seq {
        set lv [odax::func::levels_of $inputs $st]
        set as {}
        foreach p $inputs { lappend as "$p = 1'b[dict get $lv $p];" }
        append t "    [join $as { }] #100 \$display(\"ODAXV $k [join $fmt { }]\", [join $sig {, }]);\n"
        incr k
    }
    append t "    \$display(\"ODAXV end\");\n    \$finish;\n  end\nendmodule\n"
    return $t
}

proc odax::func::run_verilog {dir cell vfile inputs outputs seq} {
    set tb [file join $dir tb.v]
    odax::write_file $tb [odax::func::testbench $cell $inputs $outputs $seq]
    set vvp [file join $dir tb.vvp]
    file delete -force $vvp
    set clog [file join $dir iverilog.log]
    set rc [odax::run $clog iverilog -g2005 -o $vvp $tb $vfile]
    if {$rc != 0} {
        set msg [lindex [split [string trim [odax::read_file $clog]] \n] 0]
        odax::fail "iverilog failed on the Verilog model ($rc): $msg"
    }
    set rlog [file join $dir vvp.log]
    set rc [odax::run $rlog vvp -n $vvp]
    if {$rc != 0} { odax::fail "vvp exited $rc (log [odax::relpath $rlog])" }
    return [odax::func::parse_verilog [odax::read_file $rlog] $outputs [llength $seq]]
}

# vvp output -> dict step -> output -> 0/1.  An x or z, an unreadable ODAXV
# line, a missing value or a missing end marker fails.
proc odax::func::parse_verilog {text outputs nsteps} {
    set vals {}
    set ended 0
    foreach line [split $text \n] {
        set l [string trim $line]
        if {![string match ODAXV* $l]} { continue }
        if {$l eq "ODAXV end"} { set ended 1; continue }
        if {![regexp {^ODAXV (\d+) (.*)$} $l -> k rest] || $k >= $nsteps} {
            odax::fail "Verilog output line not understood: $l"
        }
        foreach w $rest {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.)$} $w -> o v] || $o ni $outputs} {
                odax::fail "Verilog output line not understood: $l"
            }
            if {$v ni {0 1}} { odax::fail "Verilog model gives $o=$v at step $k" }
            if {[dict exists $vals $k $o]} { odax::fail "Verilog output gives step $k $o twice" }
            dict set vals $k $o $v
        }
    }
    if {!$ended} { odax::fail "Verilog simulation output ends early (no end marker)" }
    for {set k 0} {$k < $nsteps} {incr k} {
        foreach o $outputs {
            if {![dict exists $vals $k $o]} { odax::fail "Verilog output has no value for step $k output $o" }
        }
    }
    return $vals
}

# Joins the runs into a list of steps: dict k state inputs spice model.
proc odax::func::steps {inputs outputs seq spice model} {
    set out {}
    set k 0
    foreach st $seq {
        lappend out [dict create k $k inputs [odax::func::levels_of $inputs $st] \
                         spice [dict get $spice $k] model [dict get $model $k]]
        incr k
    }
    return $out
}

# The verdict, from data only (tests call it with planted data).  steps: as
# from odax::func::steps; levels: dict vol voh.  Each output of each step:
# the model's value must be 0 or 1; a model 0 needs the simulated level at or
# below vol, a model 1 at or above voh.  A level on the other side of the
# midpoint of vol and voh is a mismatch with the model; one between the
# limit and that midpoint is a level fault.  Returns a dict: verdict
# (PASS/FAIL), failures (texts), worst_low and worst_high (dicts value step
# output: the greatest low level and the least high level), summary.
proc odax::func::judge {steps outputs levels} {
    foreach key {vol voh} {
        if {![dict exists $levels $key] || ![string is double -strict [dict get $levels $key]]} {
            odax::fail "VOL/VOH limits lack a number for $key"
        }
    }
    set vol [dict get $levels vol]
    set voh [dict get $levels voh]
    set mid [expr {($vol + $voh) / 2.0}]
    set fails {}
    set wl {}
    set wh {}
    set n 0
    if {![llength $steps]} { lappend fails "no steps to judge" }
    foreach s $steps {
        set k [dict get $s k]
        foreach o $outputs {
            if {![dict exists $s spice $o] || ![string is double -strict [dict get $s spice $o]]} {
                lappend fails "step $k output $o: no simulated level"
                continue
            }
            if {![dict exists $s model $o] || [dict get $s model $o] ni {0 1}} {
                lappend fails "step $k output $o: no model value"
                continue
            }
            incr n
            set v [dict get $s spice $o]
            set m [dict get $s model $o]
            set in [dict get $s inputs]
            if {$m == 0} {
                if {$wl eq "" || $v > [dict get $wl value]} { set wl [dict create value $v step $k output $o] }
                if {$v >= $mid} {
                    lappend fails [format "step %d (%s) output %s: mismatch, model 0, simulated %.4f V" $k $in $o $v]
                } elseif {$v > $vol} {
                    lappend fails [format "step %d (%s) output %s: low level %.4f V above vol %.4f V" $k $in $o $v $vol]
                }
            } else {
                if {$wh eq "" || $v < [dict get $wh value]} { set wh [dict create value $v step $k output $o] }
                if {$v <= $mid} {
                    lappend fails [format "step %d (%s) output %s: mismatch, model 1, simulated %.4f V" $k $in $o $v]
                } elseif {$v < $voh} {
                    lappend fails [format "step %d (%s) output %s: high level %.4f V below voh %.4f V" $k $in $o $v $voh]
                }
            }
        }
    }
    set parts [list "[llength $steps] steps x [llength $outputs] outputs, $n compared"]
    if {$wl ne ""} { lappend parts [format "worst low %.5f V (step %d %s) vs vol %.3f" [dict get $wl value] [dict get $wl step] [dict get $wl output] $vol] }
    if {$wh ne ""} { lappend parts [format "worst high %.5f V (step %d %s) vs voh %.3f" [dict get $wh value] [dict get $wh step] [dict get $wh output] $voh] }
    if {[llength $fails]} { lappend parts "[llength $fails] failures" }
    return [dict create verdict [expr {[llength $fails] ? "FAIL" : "PASS"}] failures $fails \
                worst_low $wl worst_high $wh summary [join $parts {; }]]
}

proc odax::func::report {cell corner c temp levels netlist steps res} {
    set r "odax func report: $cell at corner $corner ([dict get $c model], [dict get $c vdd] V, [odax::fmt_temp $temp])\n"
    append r "Written by: tclsh bin/odax.tcl func $cell -corner $corner -temp $temp\n"
    append r "Netlist: [odax::relpath $netlist] (ngspice, kit models)\n"
    append r "Model: verilog/odax.v (Icarus iverilog/vvp, testbench written by tcl/odax/func.tcl)\n"
    append r "Limits (specification file, levels): vol [dict get $levels vol] V, voh [dict get $levels voh] V\n"
    append r "Sequence: [llength $steps] states; each ordered pair of distinct input states is one step\n"
    append r "Load on each output: [odax::spec char report_load] pF\n\n"
    set outs [dict keys [dict get [lindex $steps 0] model]]
    set ins [dict keys [dict get [lindex $steps 0] inputs]]
    append r [format "%-5s %-12s %s\n" step [join $ins " "] [join [lmap o $outs {format "%s(V) %s(model)" $o $o}] "  "]]
    foreach s $steps {
        set cols {}
        foreach o $outs {
            lappend cols [format "%.6f %s" [dict get $s spice $o] [dict get $s model $o]]
        }
        append r [format "%-5d %-12s %s\n" [dict get $s k] [join [dict values [dict get $s inputs]] " "] [join $cols "    "]]
    }
    append r "\n[dict get $res summary]\n"
    foreach f [dict get $res failures] { append r "FAIL: $f\n" }
    append r "Verdict: [dict get $res verdict]\n"
    return $r
}
