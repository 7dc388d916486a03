# Step `char`: Liberty characterisation with ngspice.  Usage:
#   tclsh bin/odax.tcl char -corner <corner> ?-temp <C>? ?-jobs <N>? ?-reference?
#
# Simulates every built cell on its extracted netlist with parasitics
# (build/cells/<cell>/<cell>_pex.spice, written by `odax.tcl views <cell>`)
# and writes lib/odax_<libname>.lib, then regenerates verilog/odax.v from the
# Liberty files (tcl/odax/verilog.tcl).
#
# Sessions: one short ngspice session for the corner's input shaping stage,
# then one ngspice session for each cell, each in its own run folder
# (build/char/<libname>/<cell>) with one thread; -jobs N sessions at a time
# (default: the CPUs this process may use).  The Liberty file is assembled
# from the cells' results in the specification's cell order, so it does not
# depend on which session ended first.
#
# Modes (the `modes` variable below): the default mode lets ngspice's
# truncation-error control choose the time steps (trtol 1.3, reltol 1e-5, a
# charge sensor on each output, breakpoints at seven levels of each input
# edge) under a largest step of a lower bound of the output's 20-80 % time;
# on odax_ha_1 it needs about a fifth of the solver iterations of the
# reference mode.  -reference keeps a fine fixed step (at least 2000 steps
# a transient and 12 an output edge, every input sample a breakpoint,
# ngspice's default tolerances) and longer windows, and simulates only the
# specification's fixed sample of table points (`ref_sample` of its `char`
# section: every transition of every cell at each sampled slew and load)
# and the leakage operating points; it writes no Liberty and touches no
# committed file.  Both modes write every figure they simulated, one line
# each, to points.txt in their run folder (build/char/<libname>/ and
# build/char/<libname>-reference/; the format is at point_lines below), so
# the default mode's file holds every table point; compare_points judges
# each figure of a reference file against the default file's same figure
# within the specification's Liberty tolerance, and tests/test_40_char.tcl
# does so at every CI corner.
#
# Method (see the Liberty file's header comment for the same in short):
# - Input edges: the output of a two-inverter shaping stage (kit-sized
#   sg13_lv devices, 5 fF on each stage), simulated first, sampled at fixed
#   fractions of the supply and time-scaled so that its 20-80 % time equals
#   the table's slew.  Each input is a behavioural source whose value is the
#   sampled edge (linear between samples) as a function of a normalised time
#   (time - edge start) / slew carried by a two-point ramp source; so the
#   edge's samples are no breakpoints of the simulator's step control.
# - Side inputs of an input X (side_inputs): every other input of the
#   outputs whose function depends on X.  Their state is the `when` of X's
#   groups; the inputs outside them feed no output that X feeds and are
#   held low in X's transients (a group's `when` does not name them and
#   stands for both of their values).  In a cell whose every output depends
#   on every input these are all the other inputs; in odax_csmx_1 (X from
#   S, D0, D1; CO from S, C0, C1) D0's are D1 and S, S's all four others.
#   On odax_csmx_1's extracted netlist at the report slew and load, the
#   independent bench's figures of an edge of D0, D1, C0 or C1 in the four
#   states of the inputs outside its side inputs lay within 0.003 % of each
#   other (delays), 0.011 % (transitions), 0.004 % (input charge) and
#   0.14 % (internal energy, the largest on the few-fJ edges that switch no
#   output), typ and slow (the bench's point runs in a `CI=true
#   HOME=$(mktemp -d) bash .ci/run` on a clean clone of 47fd862).
# - One transient per (cell, switching input, state of its side inputs,
#   slew, load): the input rises, the outputs settle, the input falls, the
#   outputs settle.  Every output carries the table's load.  The deck's
#   .control block loops over the points with `alter`; each result is written
#   with `echo` to results.txt, which Tcl parses.  A missing, garbled or
#   non-finite value, or an output that has not settled at the end of its
#   window, is an error.
# - Delay: input 50 % to output 50 %; transition: output 20-80 %; both the
#   last crossing inside the edge's window.
# - Internal energy of an edge: VDD times the mean of the charge drawn from
#   VDD and the charge given to VSS over the window, less VDD * C_load *
#   swing / 2 for each output that switches; shared equally between the
#   outputs that switch on that edge.  Written as rise_power / fall_power of
#   each output (the direction of that output's edge), in pJ.  On the kit's
#   sg13g2_xor2_1 and sg13g2_and2_1 (schematic netlists, this method) this
#   convention came within about 1 fJ of the kit's tables (xor2 A->X when
#   !B: 1.0 fJ high on rise, 0.6 fJ low on fall, on 7-13 fJ); energy from
#   VDD alone less C_load * VDD^2 for rising outputs was about 4 fJ off,
#   low on rise and high on fall.
# - Input edges that switch no output ("passive" edges: for each input,
#   the states of its side inputs in which no output changes, e.g. a mux's
#   data input while the other is selected): one transient per (cell, input,
#   state, slew), the input rising then falling as above, with the same
#   windows and mode settings, every output carrying the specification's
#   report load (passive_control).  Every output must stay within settle_tol
#   of its value at the start and end of each window (an error otherwise).
#   Internal energy: VDD times the mean of the charge drawn from VDD and the
#   charge given to VSS over the window (no output switches: no load term),
#   written in pJ as rise_power (input rising) and fall_power (input
#   falling) of an internal_power group of the input pin, `when` the state
#   of its side inputs, one row over the table's slews (template with one
#   index, input_transition_time, as the kit's passive_POWER_7x1ds1 of its
#   sg13g2_mux2_1 pin S).  A cell whose every input edge switches an output
#   has no such group and no such template.
# - Input capacitance: charge drawn from the input source over the edge's
#   window over VDD; rise/fall_capacitance are the means over all states
#   of the side inputs,
#   slews and loads, the _range attributes their least and greatest.  A
#   passive edge's charge (each slew, at the report load) counts once for
#   each load of the table, so that its state weighs in the means as a
#   switching edge's state does.
# - Leakage: an operating point for each input state; the power of the VDD
#   source plus that of the input sources held high (gate leakage), in pW;
#   cell_leakage_power is the plain mean.
# - Worst-case delay over all input patterns: every single-input transition
#   from every state (both orders of each pattern pair), at the
#   specification's report slew and load, each taken from the timing group
#   whose `when` holds it (the inputs that the `when` does not name were
#   low in its transient); printed and written into the Liberty header
#   comment.
source [file join [file dirname [info script]] liberty.tcl]
source [file join [file dirname [info script]] verilog.tcl]
source [file join [file dirname [info script]] libcheck.tcl]

namespace eval odax::char {
    # Fractions of the supply at which the shaping stage's output edge is
    # sampled (the input waveform is linear between them).
    variable levels {0.01 0.02 0.035 0.05 0.075 0.1 0.15 0.2 0.25 0.3 0.35
        0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.925 0.95 0.965 0.98
        0.99}
    # Longest shaped edge that the windows allow for, in units of its 20-80 %
    # time (checked against the simulated shape).
    variable shape_max 4.0
    # An output that has not settled within settle_tol * VDD of its rail at
    # the end of its window is an error.
    variable settle_tol 0.01
    variable edge_start 0.02
    # Numerical settings of each mode.
    #  window after an input edge (ns): shape_max * slew + settle_base +
    #    settle_per_pf * load;
    #  largest time step: (fast_t0 + fast_per_pf * load + fast_per_slew *
    #    slew) / steps_per_edge, from a lower bound of the output's 20-80 %
    #    time (a kit _1 output stage: 20 ps plus 3 ns/pF; a slow input edge
    #    slows the output by at least 1.5 % of its slew); where
    #    steps_per_window is not 0, at most the transient's length over it;
    #    where steps_cap is not 0, at least the transient's length over it;
    #  options: ngspice .options of the cell deck;
    #  breaks: levels of the input edge that are breakpoints of the step
    #    control, with the edge's start and end (`all`: every sampled level);
    #  sensor: where not 0, each output drives (through an ideal voltage
    #    copy, so that nothing loads the output) a capacitor of this value,
    #    whose charge lies far above ngspice's chgtol: the truncation-error
    #    control then follows the output's edges as it does a large node's,
    #    where the output's own few fF fall under chgtol.
    # The reference mode is the step rule of this characteriser before the
    # default mode, with every sample of the input edge a breakpoint as the
    # PWL sources of that version had; at typ and slow it came within a
    # quarter of the specification's Liberty tolerance of runs at a fifth of
    # its step with reltol 1e-5 on odax_ha_1.  The default mode's settings
    # were chosen by runs on odax_ha_1 at typ and slow against those
    # fifth-step runs: without the sensor, trtol 1 or reltol 3e-5 left the
    # 20-80 % times of 40-70 ps output edges at slews of 0.33 ns and more up
    # to 1.4 % long; reltol 1e-4 moved energies by more than the tolerance;
    # three breakpoints per input edge left one capacitance range end 1.25 %
    # off; trtol 1.3 with the settings below kept every figure within the
    # tolerance, at most 11 of them beyond half of it.  settle_base was 0.4
    # (default) and 0.5 (reference) until odax_fa_1: its S output, after A
    # falls with B low and CI high at the slow corner and the least slew and
    # load, crosses 50 % 0.42 ns after the input and settles 0.5 ns after
    # it, past a 0.52 ns window; 1.0 in both modes covers it.
    variable modes {
        default {
            settle_base 1.0 settle_per_pf 25.0
            fast_t0 0.02 fast_per_pf 3.0 fast_per_slew 0.015
            steps_per_edge 1 steps_per_window 0 steps_cap 100
            options {trtol=1.3 reltol=1e-5}
            breaks {0.1 0.2 0.35 0.5 0.65 0.8 0.9}
            sensor 0.1p
        }
        reference {
            settle_base 1.0 settle_per_pf 40.0
            fast_t0 0.02 fast_per_pf 3.0 fast_per_slew 0.0
            steps_per_edge 12 steps_per_window 2000 steps_cap 0
            options {}
            breaks all
            sensor 0
        }
    }
    # Guard for a hung simulator: seconds before a session is killed (a
    # time-out is an error).  Not a limit of any check: a session of
    # odax_csmx_1 at slow takes about 900 s of one CPU, and under the test
    # runner's lanes on 2 CPUs it may get a third of one.
    variable timeout_s 3600
}

# ---------------------------------------------------------------------------
# Command line
proc odax::char::parse_args {argv} {
    set corner ""; set temp ""; set jobs ""; set mode default
    set usage "usage: char -corner <corner> ?-temp <C>? ?-jobs <N>? ?-reference?"
    while {[llength $argv]} {
        set argv [lassign $argv opt]
        switch -- $opt {
            -corner - -temp - -jobs {
                if {![llength $argv]} { odax::fail "option $opt needs a value" }
                set argv [lassign $argv val]
                set [string range $opt 1 end] $val
            }
            -reference { set mode reference }
            default { odax::fail "unknown option for char: $opt ($usage)" }
        }
    }
    if {$corner eq ""} { odax::fail "char needs -corner <corner> (known: [join [dict keys [odax::spec corners]] {, }])" }
    set c [odax::check_corner $corner]
    if {$temp eq ""} {
        set temp [dict get $c temp]
    } else {
        odax::check_temp $temp
    }
    # 25.0 -> 25 so that file names match the kit's (typ_1p20V_25C)
    if {$temp == int($temp)} { set temp [expr {int($temp)}] }
    if {$jobs eq ""} {
        set jobs [odax::cpus]
    } elseif {![string is integer -strict $jobs] || $jobs < 1} {
        odax::fail "-jobs takes a whole number of 1 or more, not '$jobs'"
    }
    return [dict create corner $corner temp $temp jobs $jobs mode $mode]
}

proc odax::char::main {args} {
    set o [parse_args $args]
    # the specification's sample of table points lies on its axes
    sample_points [odax::spec char]
    set corner [dict get $o corner]
    set temp [dict get $o temp]
    set mode [dict get $o mode]
    odax::need_tool ngspice timeout
    set cells [odax::built_cells]
    if {![llength $cells]} {
        odax::fail "no built cells (no cells/<cell>/<cell>.mag)"
    }
    set inputs {}
    foreach cell $cells {
        set net [file join [odax::root] build cells $cell ${cell}_pex.spice]
        if {![file isfile $net]} {
            odax::fail "missing netlist with parasitics: $net (run: tclsh bin/odax.tcl views $cell)"
        }
        set lef [file join [odax::root] lef $cell.lef]
        odax::need_file $lef
        lappend inputs $cell [dict create netlist $net area [lef_area $lef $cell]]
    }
    set libname [odax::libname $corner $temp]
    set rundir [file join [odax::root] build char $libname]
    if {$mode eq "reference"} { append rundir -reference }
    set res [run $corner $temp $inputs $rundir $mode [dict get $o jobs]]
    # read back the figures of every point: they must parse and hold every
    # cell
    set pts [read_points [file join $rundir points.txt]]
    foreach cell $cells {
        if {![llength [dict filter $pts key [list $cell *]]]} {
            odax::fail "[odax::liberty::relpath [file join $rundir points.txt]] holds no figure of $cell"
        }
    }
    if {$mode eq "reference"} {
        puts "odax char: reference run: wrote [odax::liberty::relpath [file join $rundir points.txt]] (the specification's sample of table points; no Liberty, no committed file written)"
    } else {
        set lib [file join $rundir odax_$libname.lib]
        # read back what was written: it must parse and hold every cell
        set tree [odax::liberty::read $lib]
        foreach cell $cells { odax::liberty::cell_group $tree $cell }
        # and declare what was characterised: header, grid and each pin's
        # limits (the Liberty reading of `libcheck`, tcl/odax/libcheck.tcl)
        set lp [odax::libcheck::own_problems $tree $corner $temp]
        if {[llength $lp]} {
            odax::fail "[odax::liberty::relpath $lib] does not declare what was characterised: [join $lp {; }] (no committed file written)"
        }
        # only now touch committed files
        set dst [file join [odax::root] lib odax_$libname.lib]
        odax::liberty::install $lib $dst
        set v [odax::verilog::generate [file join [odax::root] lib]]
        set vdst [file join [odax::root] verilog odax.v]
        odax::write_file $vdst.tmp.[pid] $v
        file rename -force $vdst.tmp.[pid] $vdst
        puts "odax char: wrote [odax::liberty::relpath $dst] and [odax::liberty::relpath $vdst]"
    }
    foreach line [dict get $res summary] { puts "odax char: $line" }
}

# Cell area (um^2) from the LEF SIZE line of its macro.
proc odax::char::lef_area {lef cell} {
    set txt [odax::read_file $lef]
    if {![regexp "MACRO\\s+$cell\\M(.*?)END\\s+$cell\\M" $txt -> body]} {
        odax::fail "LEF $lef has no MACRO $cell"
    }
    if {![regexp {\n\s*SIZE\s+([0-9.eE+-]+)\s+BY\s+([0-9.eE+-]+)\s*;} $body -> w h]} {
        odax::fail "LEF $lef: MACRO $cell has no SIZE line"
    }
    return [expr {$w * $h}]
}

# ---------------------------------------------------------------------------
# Cell functions and the simulation plan

# Liberty boolean (! & | ^ * + and parentheses) over a dict of 0/1 values.
proc odax::char::eval_fn {fn vals} {
    if {[regexp {[^A-Za-z0-9_!&|^*+() ]} $fn bad]} {
        error "cannot evaluate function '$fn' (character '$bad')"
    }
    set e [string map {* & + |} $fn]
    set out ""
    foreach {all name other} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)|([^A-Za-z_]+)} $e] {
        if {$name ne ""} {
            if {![dict exists $vals $name]} { error "no value for '$name' in '$fn'" }
            append out [dict get $vals $name]
        } else {
            append out [string map {& " & " | " | " ^ " ^ " ! " !"} $other]
        }
    }
    return [expr "($out) ? 1 : 0"]
}

# All assignments of 0/1 to names (first name most significant).
proc odax::char::states {names} {
    set n [llength $names]
    set out {}
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set d {}
        set i 0
        foreach nm $names {
            dict set d $nm [expr {($k >> ($n - 1 - $i)) & 1}]
            incr i
        }
        lappend out $d
    }
    return $out
}

# Liberty `when` and `sdf_cond` text of a state dict.
proc odax::char::when_text {state} {
    set w {}
    dict for {k v} $state { lappend w [expr {$v ? $k : "!$k"}] }
    return [join $w &]
}
proc odax::char::sdf_text {state} {
    set w {}
    dict for {k v} $state { lappend w "$k == 1'b$v" }
    if {[llength $w] == 1} { return [lindex $w 0] }
    return "([join $w {) && (}])"
}

# The inputs an output's function depends on (its support), in the order
# of ins: those whose change flips the function's value in some state of
# the other inputs.
proc odax::char::support {fn ins} {
    set out {}
    foreach x $ins {
        set side [lsearch -all -inline -not -exact $ins $x]
        foreach st [states $side] {
            if {[eval_fn $fn [dict merge $st [dict create $x 0]]] != [eval_fn $fn [dict merge $st [dict create $x 1]]]} {
                lappend out $x
                break
            }
        }
    }
    return $out
}

# The side inputs of input x: every other input of the outputs whose
# support holds x, in the order of ins.  The state of these inputs is the
# `when` of x's timing and power groups (and of its input-pin groups of
# edges that switch no output); the inputs outside it feed none of the
# outputs that x feeds and are held low in x's transitions.  For a cell
# whose every output depends on every input this is every other input.
# fns: dict output -> function.
proc odax::char::side_inputs {ins fns x} {
    set feeds {}
    dict for {o f} $fns {
        set sup [support $f $ins]
        if {$x in $sup} { lappend feeds {*}$sup }
    }
    set out {}
    foreach i $ins {
        if {$i ne $x && $i in $feeds} { lappend out $i }
    }
    return $out
}

# The inputs other than x outside its side inputs, each held low: a dict
# input -> 0 in the order of ins.
proc odax::char::held_low {ins x side} {
    set rest {}
    foreach i $ins {
        if {$i ne $x && $i ni $side} { dict set rest $i 0 }
    }
    return $rest
}

# The levels an input edge's transient gives the inputs other than the
# switching one: the state of the side inputs and the rest held low (a
# plan entry's state and rest; an entry without rest: its state alone).
proc odax::char::levels {tr} {
    if {[dict exists $tr rest]} { return [dict merge [dict get $tr rest] [dict get $tr state]] }
    return [dict get $tr state]
}

# Per cell: the transitions to simulate.  For each input X and each state of
# its side inputs (side_inputs; the other inputs held low): which outputs
# switch when X rises (and fall back when X falls), and their final values
# after the rising edge.
proc odax::char::cell_plan {cell} {
    set c [odax::spec cells $cell]
    set ins [dict get $c inputs]
    set outs [dict get $c outputs]
    set fns [dict get $c function]
    foreach o $outs {
        if {![dict exists $fns $o] || [dict get $fns $o] eq ""} {
            odax::fail "cell $cell: the specification gives no function for output $o"
        }
    }
    set trans {}
    set passive {}
    foreach x $ins {
        set side [side_inputs $ins $fns $x]
        set rest [held_low $ins $x $side]
        foreach st [states $side] {
            set lo [dict merge $rest $st [dict create $x 0]]
            set hi [dict merge $rest $st [dict create $x 1]]
            set sw {}
            set final {}
            set initial {}
            foreach o $outs {
                set f [dict get $fns $o]
                set v0 [eval_fn $f $lo]
                set v1 [eval_fn $f $hi]
                dict set final $o $v1
                dict set initial $o $v0
                if {$v0 != $v1} { lappend sw $o }
            }
            # an edge that switches no output (a passive edge) has no
            # timing; it is simulated for its energy and input charge
            # (passive_control), the outputs held at their values
            if {![llength $sw]} {
                lappend passive [dict create input $x state $st rest $rest values $final]
                continue
            }
            lappend trans [dict create input $x state $st rest $rest switching $sw \
                               final $final initial $initial]
        }
    }
    return [dict create cell $cell inputs $ins outputs $outs functions $fns transitions $trans \
                passive $passive]
}

# ---------------------------------------------------------------------------
# Netlist preparation: the kit's sg13_lv devices are subcircuits in the
# ngspice models, so M cards become X cards.  The cell's .subckt line must
# list the pins in the convention's order (outputs, inputs, VDD, VSS).
proc odax::char::prepare_netlist {src dst cell} {
    set txt [odax::read_file $src]
    set c [odax::spec cells $cell]
    set want [concat [dict get $c outputs] [dict get $c inputs] VDD VSS]
    set found 0
    set out {}
    foreach line [split $txt \n] {
        set l [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $l -> name pins]} {
            if {$name eq $cell} {
                set pins [lsearch -all -inline -not -regexp [split [string trim $pins]] {=|^$}]
                if {[string toupper $pins] ne [string toupper $want]} {
                    odax::fail "netlist $src: .subckt $cell pins are '$pins', the convention's order is '$want'"
                }
                set found 1
            }
        }
        if {[regexp {^[Mm]} $l]} {
            set line "X$l"
        }
        lappend out $line
    }
    if {!$found} { odax::fail "netlist $src has no .subckt $cell" }
    odax::write_file $dst [join $out \n]
}

# ---------------------------------------------------------------------------
# Deck generation

proc odax::char::num {x} { return [format %.6g $x] }

proc odax::char::model_lib {} {
    set f [file join [odax::pdk] libs.tech ngspice models cornerMOSlv.lib]
    odax::need_file $f
    return $f
}

proc odax::char::spiceinit {} {
    set d [file join [odax::pdk] libs.tech ngspice osdi]
    set out "* written by odax char: absolute paths, one thread\n"
    append out "set num_threads=1\n"
    foreach f {psp103.osdi psp103_nqs.osdi} {
        odax::need_file [file join $d $f]
        append out "osdi '[file join $d $f]'\n"
    }
    return $out
}

proc odax::char::shape_deck {ctx} {
    set vdd [dict get $ctx vdd]
    set d "* odax char: input shaping stage (two inverters, kit _1 device sizes)\n"
    append d ".lib '[dict get $ctx modellib]' [dict get $ctx model]\n"
    append d ".temp [dict get $ctx temp]\n"
    append d "Vshp vdds 0 $vdd\n"
    append d "Vramp r 0 pwl(0 0 0.1n 0 0.16n $vdd 1n $vdd 1.06n 0)\n"
    append d "XN1 m r 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1\n"
    append d "XP1 m r vdds vdds sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1\n"
    append d "Cm m 0 5f\n"
    append d "XN2 shp m 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1\n"
    append d "XP2 shp m vdds vdds sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1\n"
    append d "Cshp shp 0 5f\n"
    append d ".end\n"
    return $d
}

# The cell's bench.  Each input X is a behavioural source bin_x whose value
# is VDD * (rise(v(ur_x)) - fall(v(uf_x))): rise and fall are the shaped
# edges as functions of normalised time (tables from the shape session,
# flat outside them), ur_x and uf_x two-point ramps (time - edge start) /
# slew set for each transient with `alter`.  A ramp held at -hold gives 0,
# the rise ramp held at +hold gives 1.
proc odax::char::cell_deck {ctx plan netfile shape} {
    set cell [dict get $plan cell]
    set vdd [dict get $ctx vdd]
    set d "* odax char: bench for $cell\n"
    append d ".lib '[dict get $ctx modellib]' [dict get $ctx model]\n"
    append d ".include '$netfile'\n"
    append d ".temp [dict get $ctx temp]\n"
    if {[dict get $ctx options] ne ""} {
        append d ".options [dict get $ctx options]\n"
    }
    append d "Vsup vdd 0 $vdd\n"
    set h [hold]
    set tr [shape_table $shape r]
    set tf [shape_table $shape f]
    foreach x [dict get $plan inputs] {
        set lx [string tolower $x]
        append d "vur_$lx ur_$lx 0 pwl(0 -$h 1 -$h)\n"
        append d "vuf_$lx uf_$lx 0 pwl(0 -$h 1 -$h)\n"
        append d "bin_$lx in_$lx 0 V = $vdd * (pwl(v(ur_$lx), $tr) - pwl(v(uf_$lx), $tf))\n"
    }
    set pins {}
    foreach o [dict get $plan outputs] { lappend pins out_[string tolower $o] }
    foreach x [dict get $plan inputs] { lappend pins in_[string tolower $x] }
    append d "Vgnd vss 0 0\n"
    append d "Xdut [join $pins] vdd vss $cell\n"
    foreach o [dict get $plan outputs] {
        set lo [string tolower $o]
        append d "cl_$lo out_$lo 0 1f\n"
    }
    set sensor [dict get $ctx settings sensor]
    if {$sensor ne "0"} {
        foreach o [dict get $plan outputs] {
            set lo [string tolower $o]
            append d "esn_$lo sn_$lo 0 out_$lo 0 1\n"
            append d "csn_$lo sn_$lo 0 $sensor\n"
        }
    }
    append d ".end\n"
    return $d
}

# Normalised time at which a held ramp sits: far outside every edge table.
proc odax::char::hold {} { return 1000 }

# pwl() points of a shaped edge: {u fraction} pairs, flat before the
# lead-in point and after the tail.
proc odax::char::shape_table {shape e} {
    set h [hold]
    set pts [list -$h 0 0 0]
    foreach n [dict get $shape $e n] f [dict get $shape $e f] {
        lappend pts [num $n] $f
    }
    lappend pts [num [dict get $shape $e tail]] 1 $h 1
    return [join $pts ", "]
}

# PWL points (s, normalised time) of the ramp (t - t0) / slew over 0..tend
# (ns): a straight line, with corner-free points where the edge starts, at
# the levels named by the mode's `breaks` and where the edge ends, so that
# the simulator's step control lands on them (a breakpoint each).
proc odax::char::ramp {ctx t0 slew tend e} {
    variable levels
    set shape [dict get $ctx shape]
    set us [list 0.0]
    set breaks [dict get $ctx settings breaks]
    if {$breaks eq "all"} { set breaks $levels }
    foreach f $breaks {
        set i [lsearch -exact -real $levels $f]
        if {$i < 0} { odax::fail "break level $f is not a sampled level" }
        lappend us [lindex [dict get $shape $e n] $i]
    }
    lappend us [dict get $shape $e tail]
    set pts [list 0 [num [expr {-$t0 / $slew}]]]
    foreach u $us {
        lappend pts [num [expr {($t0 + $u * $slew) * 1e-9}]] [num $u]
    }
    lappend pts [num [expr {$tend * 1e-9}]] [num [expr {($tend - $t0) / $slew}]]
    return [join $pts]
}

# Window length (ns) after one input edge, by the mode's rule.
proc odax::char::window {ctx slew load} {
    variable shape_max; variable edge_start
    set m [dict get $ctx settings]
    return [expr {$edge_start + $shape_max * $slew + [dict get $m settle_base] + [dict get $m settle_per_pf] * $load}]
}

# Largest time step (ns) of a transient, by the mode's rule.
proc odax::char::max_step {ctx slew load tend} {
    set m [dict get $ctx settings]
    set step [expr {([dict get $m fast_t0] + [dict get $m fast_per_pf] * $load + [dict get $m fast_per_slew] * $slew) / [dict get $m steps_per_edge]}]
    if {[dict get $m steps_per_window] > 0} {
        set step [expr {min($tend / [dict get $m steps_per_window], $step)}]
    }
    if {[dict get $m steps_cap] > 0} {
        set step [expr {max($tend / [dict get $m steps_cap], $step)}]
    }
    return $step
}

# The shape session: the shaping stage's output edges, sampled at the
# levels; times in units of the edge's 20-80 % time, from a lead-in point
# one sample interval before the first level.
proc odax::char::shape_control {ctx} {
    variable levels
    set vdd [dict get $ctx vdd]
    set out results.txt
    set c "* odax char shape session: corner [dict get $ctx corner], [dict get $ctx temp] C\n"
    append c ".control\n"
    append c "set wr_singlescale\n"
    append c "source shape.cir\n"
    append c "save v(shp)\n"
    append c "tran 0.2p 2n\n"
    set n [llength $levels]
    set i 0
    foreach f $levels {
        # last crossings: the stage's output first kicks the wrong way
        # (feed-through of its input edge)
        append c "meas tran sr$i when v(shp)=[num [expr {$f * $vdd}]] rise=last from=0 to=1n\n"
        append c "meas tran sf$i when v(shp)=[num [expr {(1.0 - $f) * $vdd}]] fall=last from=1n to=2n\n"
        incr i
    }
    set i20 [lsearch -exact $levels 0.2]
    set i80 [lsearch -exact $levels 0.8]
    set last [expr {$n - 1}]
    set keys {}
    foreach e {r f} {
        append c "let s0$e = abs(s${e}$i80 - s${e}$i20)\n"
        append c "let t0$e = s${e}0 - abs(s${e}1 - s${e}0)\n"
        for {set i 0} {$i < $n} {incr i} {
            append c "let n$e$i = abs(s$e$i - t0$e) / s0$e\n"
        }
        append c "let n${e}tail = n$e$last + abs(n$e$last - n$e[expr {$last - 1}])\n"
        append c "echo R shape.$e.s0 \$&s0$e >> $out\n"
        lappend keys shape.$e.s0
        for {set i 0} {$i < $n} {incr i} {
            append c "echo R shape.$e.$i \$&n$e$i >> $out\n"
            lappend keys shape.$e.$i
        }
        append c "echo R shape.$e.tail \$&n${e}tail >> $out\n"
        lappend keys shape.$e.tail
    }
    append c "echo R done 1 >> $out\n"
    lappend keys done
    append c "quit\n.endc\n.end\n"
    return [dict create text $c keys $keys]
}

# Shape results -> dict r|f -> {n {times} f {fractions} tail T}; the times
# must rise with the levels and the edge must fit the windows.
proc odax::char::shape_of {r} {
    variable levels
    variable shape_max
    set shape {}
    foreach e {r f} {
        set ns {}
        set prev 0.0
        set i 0
        foreach f $levels {
            set n [dict get $r shape.$e.$i]
            if {$n <= $prev} {
                odax::fail "shaping stage edge ($e): the sample at [expr {$f * 100}] % comes at [num $n], not after the one before it ([num $prev])"
            }
            lappend ns $n
            set prev $n
            incr i
        }
        set tail [dict get $r shape.$e.tail]
        if {$tail > $shape_max} {
            odax::fail "shaping stage edge ($e) is $tail times its 20-80 % time, more than the $shape_max the windows allow"
        }
        dict set shape $e [dict create n $ns f $levels tail $tail]
    }
    return $shape
}

# One cell's session: an operating point for each input state, then the
# transients.  Returns the deck text, the expected result keys and the
# points (what each transient is).
proc odax::char::cell_control {ctx plan} {
    variable edge_start
    set vdd [dict get $ctx vdd]
    set mid [expr {$vdd * [dict get $ctx delay_pct] / 100.0}]
    set vlo [expr {$vdd * [dict get $ctx slew_lo_pct] / 100.0}]
    set vhi [expr {$vdd * [dict get $ctx slew_hi_pct] / 100.0}]
    set h [hold]
    set out results.txt
    set cell [dict get $plan cell]
    set c "* odax char session: $cell, corner [dict get $ctx corner], [dict get $ctx temp] C, mode [dict get $ctx mode]\n"
    append c ".control\n"
    append c "set wr_singlescale\n"
    append c "source cell.cir\n"
    set save {}
    foreach o [dict get $plan outputs] { lappend save v(out_[string tolower $o]) }
    foreach x [dict get $plan inputs] { set lx [string tolower $x]; lappend save v(in_$lx) i(bin_$lx) }
    lappend save i(vsup) i(vgnd)
    append c "save [join $save]\n"
    set keys {}
    set points {}
    # leakage: one operating point per input state
    foreach st [states [dict get $plan inputs]] {
        set k "leak.$cell.[join [dict values $st] {}]"
        dict for {x v} $st {
            set u [expr {$v ? $h : -$h}]
            append c "alter @vur_[string tolower $x]\[pwl\] = \[ 0 $u 1 $u \]\n"
            append c "alter @vuf_[string tolower $x]\[pwl\] = \[ 0 -$h 1 -$h \]\n"
        }
        append c "op\n"
        append c "echo R $k.isup \$&i(vsup) >> $out\n"
        lappend keys $k.isup
        foreach x [dict get $plan inputs] {
            append c "echo R $k.i_$x \$&i(bin_[string tolower $x]) >> $out\n"
            append c "echo R $k.v_$x \$&v(in_[string tolower $x]) >> $out\n"
            lappend keys $k.v_$x $k.i_$x
        }
        append c "destroy all\n"
    }
    # transients
    set pn 0
    set si 0
    foreach slew [dict get $ctx slews] {
        set li 0
        foreach load [dict get $ctx loads] {
            # a sampled run (ctx key sample: {slew index, load index} pairs)
            # simulates its sample alone
            if {[dict exists $ctx sample] && [list $si $li] ni [dict get $ctx sample]} { incr li; continue }
            set w [window $ctx $slew $load]
            set ta $edge_start
            set tb [expr {$w + $edge_start}]
            set tend [expr {2.0 * $w}]
            set step [max_step $ctx $slew $load $tend]
            foreach o [dict get $plan outputs] {
                append c "alter cl_[string tolower $o] = [num [expr {$load * 1e-12}]]\n"
            }
            foreach tr [dict get $plan transitions] {
                set x [dict get $tr input]
                set lx [string tolower $x]
                set p p$pn
                incr pn
                dict set points $p [dict create cell $cell tr $tr si $si li $li]
                # ramps: (t - ta) / slew and (t - tb) / slew
                append c "alter @vur_$lx\[pwl\] = \[ [ramp $ctx $ta $slew $tend r] \]\n"
                append c "alter @vuf_$lx\[pwl\] = \[ [ramp $ctx $tb $slew $tend f] \]\n"
                dict for {s v} [levels $tr] {
                    set u [expr {$v ? $h : -$h}]
                    append c "alter @vur_[string tolower $s]\[pwl\] = \[ 0 $u 1 $u \]\n"
                    append c "alter @vuf_[string tolower $s]\[pwl\] = \[ 0 -$h 1 -$h \]\n"
                }
                append c "tran [num [expr {$step * 1e-9}]] [num [expr {$tend * 1e-9}]]\n"
                foreach e {r f} from [list 0 $tb] upto [list $tb $tend] {
                    set fr [num [expr {$from * 1e-9}]]
                    set to [num [expr {$upto * 1e-9}]]
                    set dir [expr {$e eq "r" ? "rise" : "fall"}]
                    set atend [num [expr {($upto - $step) * 1e-9}]]
                    append c "meas tran ${p}${e}_tin when v(in_$lx)=[num $mid] $dir=1 from=$fr to=$to\n"
                    foreach o [dict get $tr switching] {
                        set lo [string tolower $o]
                        # direction of this output on this edge
                        set up [expr {[dict get $tr final $o] == ($e eq "r")}]
                        set od [expr {$up ? "rise" : "fall"}]
                        append c "meas tran ${p}${e}_${lo}_t50 when v(out_$lo)=[num $mid] $od=last from=$fr to=$to\n"
                        append c "meas tran ${p}${e}_${lo}_t20 when v(out_$lo)=[num $vlo] $od=last from=$fr to=$to\n"
                        append c "meas tran ${p}${e}_${lo}_t80 when v(out_$lo)=[num $vhi] $od=last from=$fr to=$to\n"
                        append c "let ${p}${e}_${lo}_d = ${p}${e}_${lo}_t50 - ${p}${e}_tin\n"
                        append c "let ${p}${e}_${lo}_tr = abs(${p}${e}_${lo}_t80 - ${p}${e}_${lo}_t20)\n"
                        append c "echo R $p.$e.$o.delay \$&${p}${e}_${lo}_d >> $out\n"
                        append c "echo R $p.$e.$o.trans \$&${p}${e}_${lo}_tr >> $out\n"
                        lappend keys $p.$e.$o.delay $p.$e.$o.trans
                    }
                    foreach o [dict get $plan outputs] {
                        set lo [string tolower $o]
                        append c "meas tran ${p}${e}_${lo}_vstart find v(out_$lo) at=$fr\n"
                        append c "meas tran ${p}${e}_${lo}_vend find v(out_$lo) at=$atend\n"
                        append c "echo R $p.$e.$o.vstart \$&${p}${e}_${lo}_vstart >> $out\n"
                        append c "echo R $p.$e.$o.vend \$&${p}${e}_${lo}_vend >> $out\n"
                        lappend keys $p.$e.$o.vstart $p.$e.$o.vend
                    }
                    append c "meas tran ${p}${e}_qs integ i(vsup) from=$fr to=$to\n"
                    append c "meas tran ${p}${e}_qg integ i(vgnd) from=$fr to=$to\n"
                    append c "meas tran ${p}${e}_qi integ i(bin_$lx) from=$fr to=$to\n"
                    append c "echo R $p.$e.qsup \$&${p}${e}_qs >> $out\n"
                    append c "echo R $p.$e.qgnd \$&${p}${e}_qg >> $out\n"
                    append c "echo R $p.$e.qin \$&${p}${e}_qi >> $out\n"
                    lappend keys $p.$e.qsup $p.$e.qgnd $p.$e.qin
                }
                append c "destroy all\n"
            }
            incr li
        }
        incr si
    }
    # input edges that switch no output (passive_control)
    set pc [passive_control $ctx $plan]
    append c [dict get $pc text]
    lappend keys {*}[dict get $pc keys]
    set points [dict merge $points [dict get $pc points]]
    # the solver's work in this session (read from the log)
    append c "rusage traniter tranpoints\n"
    append c "echo R done 1 >> $out\n"
    lappend keys done
    append c "quit\n.endc\n.end\n"
    return [dict create text $c keys $keys points $points]
}

# The transients of a cell's passive edges (input edges that switch no
# output, the plan's `passive`): for each slew of the table, each such input
# and state of its side inputs (the other inputs low), the input rises,
# then falls, as for the switching edges (same windows, steps and mode
# settings), every output carrying the specification's report load.  Measured over each edge's
# window: the charge from VDD, into VSS and from the input's source, and
# every output at the window's start and end (they must stay at their
# values).  Returns the deck text, the expected result keys and the points
# (pp<n> -> cell, passive edge, slew index).
proc odax::char::passive_control {ctx plan} {
    variable edge_start
    set h [hold]
    set out results.txt
    set cell [dict get $plan cell]
    set load [dict get $ctx report_load]
    set c ""
    set keys {}
    set points {}
    if {![llength [dict get $plan passive]]} {
        return [dict create text $c keys $keys points $points]
    }
    set n 0
    set si 0
    foreach slew [dict get $ctx slews] {
        # a sampled run (ctx key sample) simulates these edges at the
        # sampled points that lie at the report load alone
        if {[dict exists $ctx sample] && [list $si [lsearch -exact -real [dict get $ctx loads] $load]] ni [dict get $ctx sample]} { incr si; continue }
        set w [window $ctx $slew $load]
        set ta $edge_start
        set tb [expr {$w + $edge_start}]
        set tend [expr {2.0 * $w}]
        set step [max_step $ctx $slew $load $tend]
        foreach o [dict get $plan outputs] {
            append c "alter cl_[string tolower $o] = [num [expr {$load * 1e-12}]]\n"
        }
        foreach pe [dict get $plan passive] {
            set x [dict get $pe input]
            set lx [string tolower $x]
            set p pp$n
            incr n
            dict set points $p [dict create cell $cell passive $pe si $si]
            append c "alter @vur_$lx\[pwl\] = \[ [ramp $ctx $ta $slew $tend r] \]\n"
            append c "alter @vuf_$lx\[pwl\] = \[ [ramp $ctx $tb $slew $tend f] \]\n"
            dict for {s v} [levels $pe] {
                set u [expr {$v ? $h : -$h}]
                append c "alter @vur_[string tolower $s]\[pwl\] = \[ 0 $u 1 $u \]\n"
                append c "alter @vuf_[string tolower $s]\[pwl\] = \[ 0 -$h 1 -$h \]\n"
            }
            append c "tran [num [expr {$step * 1e-9}]] [num [expr {$tend * 1e-9}]]\n"
            foreach e {r f} from [list 0 $tb] upto [list $tb $tend] {
                set fr [num [expr {$from * 1e-9}]]
                set to [num [expr {$upto * 1e-9}]]
                set atend [num [expr {($upto - $step) * 1e-9}]]
                foreach o [dict get $plan outputs] {
                    set lo [string tolower $o]
                    append c "meas tran ${p}${e}_${lo}_vstart find v(out_$lo) at=$fr\n"
                    append c "meas tran ${p}${e}_${lo}_vend find v(out_$lo) at=$atend\n"
                    append c "echo R $p.$e.$o.vstart \$&${p}${e}_${lo}_vstart >> $out\n"
                    append c "echo R $p.$e.$o.vend \$&${p}${e}_${lo}_vend >> $out\n"
                    lappend keys $p.$e.$o.vstart $p.$e.$o.vend
                }
                append c "meas tran ${p}${e}_qs integ i(vsup) from=$fr to=$to\n"
                append c "meas tran ${p}${e}_qg integ i(vgnd) from=$fr to=$to\n"
                append c "meas tran ${p}${e}_qi integ i(bin_$lx) from=$fr to=$to\n"
                append c "echo R $p.$e.qsup \$&${p}${e}_qs >> $out\n"
                append c "echo R $p.$e.qgnd \$&${p}${e}_qg >> $out\n"
                append c "echo R $p.$e.qin \$&${p}${e}_qi >> $out\n"
                lappend keys $p.$e.qsup $p.$e.qgnd $p.$e.qin
            }
            append c "destroy all\n"
        }
        incr si
    }
    return [dict create text $c keys $keys points $points]
}

# ---------------------------------------------------------------------------
# Results

# results.txt -> dict key -> number.  Every line must read `R key number`;
# every expected key must be there once, finite.
proc odax::char::parse_results {file keys} {
    if {![file isfile $file]} { odax::fail "ngspice wrote no results ($file)" }
    set d {}
    set ln 0
    foreach line [split [odax::read_file $file] \n] {
        incr ln
        if {[string trim $line] eq ""} { continue }
        if {![regexp {^R (\S+) (\S+)$} [string trim $line] -> k v]} {
            odax::fail "unparsed line $ln in $file: '[string trim $line]' (a measure failed?)"
        }
        if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
            odax::fail "not a finite number for $k in $file: '$v'"
        }
        if {[dict exists $d $k]} { odax::fail "result $k written twice in $file" }
        dict set d $k $v
    }
    foreach k $keys {
        if {![dict exists $d $k]} { odax::fail "missing result $k in $file (a measure failed? see ngspice.log beside it)" }
    }
    return $d
}

# The solver's counts that a session's log reports last (rusage):
# dict traniter N tranpoints N.
proc odax::char::solver_counts {logtext what} {
    set d {}
    foreach {k pat} {traniter {Transient iterations} tranpoints {Transient timepoints}} {
        set m [regexp -all -inline -line "^$pat = (\\d+)\\s*$" $logtext]
        if {![llength $m]} { odax::fail "$what: ngspice log has no '$pat' count" }
        dict set d $k [lindex $m end]
    }
    return $d
}

# ---------------------------------------------------------------------------
# The run: decks, ngspice sessions, parse, Liberty.
# inputs: dict cell -> {netlist PATH area UM2}, in the order the Liberty
# file lists them.  mode: a key of `modes`; jobs: sessions at a time.
# Returns dict with the Liberty data (empty for a sampled run) and summary
# lines; writes rundir/points.txt and, but for a sampled run,
# rundir/odax_<libname>.lib.
proc odax::char::run {corner temp inputs rundir {mode default} {jobs 1}} {
    variable timeout_s
    variable modes
    if {![dict exists $modes $mode]} { odax::fail "unknown characterisation mode: $mode" }
    set c [odax::check_corner $corner]
    set ch [odax::spec char]
    set ctx [dict create corner $corner model [dict get $c model] vdd [dict get $c vdd] \
                 temp $temp modellib [model_lib] mode $mode settings [dict get $modes $mode] \
                 options [dict get $modes $mode options]]
    foreach k {slews loads delay_pct slew_lo_pct slew_hi_pct report_slew report_load} {
        dict set ctx $k [dict get $ch $k]
    }
    # the reference mode simulates the specification's sample of table
    # points alone: no tables, no Liberty
    if {$mode eq "reference"} { dict set ctx sample [sample_points $ch] }
    file delete -force $rundir
    file mkdir $rundir
    set init [spiceinit]
    set ::env(OMP_NUM_THREADS) 1
    set t0 [clock milliseconds]

    # the shaping stage, once for the corner
    set sdir [file join $rundir shape]
    odax::write_file [file join $sdir .spiceinit] $init
    odax::write_file [file join $sdir shape.cir] [shape_deck $ctx]
    set sc [shape_control $ctx]
    odax::write_file [file join $sdir session.cir] [dict get $sc text]
    set jr [odax::run_jobs [list [dict create key shape dir $sdir log [file join $sdir ngspice.log] \
                                      cmd {ngspice -b session.cir}]] 1 $timeout_s]
    session_ok shape $sdir [dict get $jr shape rc]
    set shape [shape_of [session_results $sdir [dict get $sc keys]]]
    dict set ctx shape $shape

    # one session for each cell
    set items {}
    set decks {}
    dict for {cell inp} $inputs {
        set plan [cell_plan $cell]
        set cdir [file join $rundir $cell]
        odax::write_file [file join $cdir .spiceinit] $init
        prepare_netlist [dict get $inp netlist] [file join $cdir $cell.spice] $cell
        odax::write_file [file join $cdir cell.cir] \
            [cell_deck $ctx $plan [file join $cdir $cell.spice] $shape]
        set cc [cell_control $ctx $plan]
        odax::write_file [file join $cdir session.cir] [dict get $cc text]
        dict set decks $cell [dict create plan $plan keys [dict get $cc keys] points [dict get $cc points] dir $cdir]
        lappend items [dict create key $cell dir $cdir log [file join $cdir ngspice.log] \
                           cmd {ngspice -b session.cir}]
    }
    set jr [odax::run_jobs $items $jobs $timeout_s]
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]

    # results, in the order of the inputs
    set cells {}
    set ptext ""
    set summary [list "corner $corner ([dict get $c model], [dict get $c vdd] V, $temp C), mode $mode: [dict size $inputs] cell sessions, $jobs at a time, [format %.1f $wall] s"]
    dict for {cell dk} $decks {
        set cdir [dict get $dk dir]
        session_ok $cell $cdir [dict get $jr $cell rc]
        set r [session_results $cdir [dict get $dk keys]]
        set counts [solver_counts [odax::read_file [file join $cdir ngspice.log]] "session $cell"]
        # every figure of every simulated point, for points.txt
        append ptext [point_lines $ctx [dict get $dk plan] [dict get $dk points] $r]
        # the session's transients: its deck's tran commands
        set ntran [regexp -all -line {^tran } [odax::read_file [file join $cdir session.cir]]]
        set tline [format "%s: %d transients, %.1f solver iterations a transient" \
                       $cell $ntran [expr {$ntran ? [dict get $counts traniter] / double($ntran) : 0.0}]]
        if {[dict exists $ctx sample]} {
            # a sampled run: no tables to assemble
            lappend summary [format "%s: ngspice session %.1f s, %d time points, %d solver iterations" \
                                 $cell [dict get $jr $cell seconds] [dict get $counts tranpoints] [dict get $counts traniter]] $tline
            continue
        }
        set data [assemble $ctx [list [dict get $dk plan]] $inputs [dict get $dk points] $r]
        lappend cells {*}[dict get $data cells]
        lappend summary [format "%s: ngspice session %.1f s, %d time points, %d solver iterations" \
                             $cell [dict get $jr $cell seconds] [dict get $counts tranpoints] [dict get $counts traniter]]
        lappend summary $tline
    }
    odax::write_file [file join $rundir points.txt] "[points_header $ctx]$ptext"
    if {[dict exists $ctx sample]} {
        return [dict create data {} summary $summary]
    }
    set data [dict create ctx $ctx cells $cells]
    set libname [odax::libname $corner $temp]
    dict set data libname $libname
    set worst [worst_report $data]
    dict set data header [header_lines $ctx $data $worst]
    odax::write_file [file join $rundir odax_$libname.lib] [odax::liberty::write $data]
    lappend summary {*}$worst
    return [dict create data $data summary $summary]
}

# A session's exit code: 0, or an error naming the session and its log.
proc odax::char::session_ok {what dir rc} {
    variable timeout_s
    set log [file join $dir ngspice.log]
    if {$rc == 124} { odax::fail "ngspice session $what timed out after $timeout_s s (see $log)" }
    if {$rc != 0} { odax::fail "ngspice session $what exited with code $rc (see $log)" }
}

# A session's results; a parse error names ngspice's first complaint.
proc odax::char::session_results {dir keys} {
    set log [file join $dir ngspice.log]
    if {[catch {parse_results [file join $dir results.txt] $keys} r opts]} {
        if {[file isfile $log] && [regexp -line -nocase {^.*error.*$} [odax::read_file $log] first]} {
            append r " (ngspice: [string trim $first])"
        }
        return -options $opts $r
    }
    return $r
}

proc odax::char::header_lines {ctx data worst} {
    set l {}
    lappend l "odax_[dict get $data libname]: Liberty of the odax cells, written by tcl/odax/char.tcl"
    set cmd "tclsh bin/odax.tcl char -corner [dict get $ctx corner] -temp [dict get $ctx temp]"
    if {[dict get $ctx mode] ne "default"} { append cmd " -[dict get $ctx mode]" }
    lappend l "($cmd)."
    # as many lines as before the passive edges were written (the damaged
    # copies of tests/cases patch the Liberty files at fixed lines)
    lappend l "ngspice, extracted netlists with parasitics, kit models cornerMOSlv.lib"
    lappend l "[dict get $ctx model], VDD [dict get $ctx vdd] V, [dict get $ctx temp] C.  Input edges: a two-inverter shaping stage's"
    lappend l "output, time-scaled so that its 20-80 % time equals the table slew."
    lappend l "Delays 50 %-50 %, transitions 20-80 %; every output carries the table load."
    lappend l "Internal energy of an input edge: VDD times the mean of the charge drawn"
    lappend l "from VDD and the charge given to VSS over the edge's window, less"
    lappend l "VDD*C_load*swing/2 for each output that switches, shared equally by the"
    lappend l "outputs that switch (the kit's tables were found near this convention)."
    lappend l "Leakage: VDD power plus the power of inputs held high, per input state;"
    lappend l "cell_leakage_power is the plain mean.  A group's when names the other inputs of the outputs its pin feeds (the others were held low)."
    lappend l "Input edges that switch no output: the input pin's internal_power, over the slew,"
    lappend l "outputs at the report load below; their charge joins the capacitance."
    lappend l "Worst-case delay over all input patterns at slew [dict get $ctx report_slew] ns, load [dict get $ctx report_load] pF:"
    foreach w $worst { lappend l "  $w" }
    return $l
}

# Tables and figures from the raw results.
proc odax::char::assemble {ctx plans inputs points r} {
    set vdd [dict get $ctx vdd]
    set ns [llength [dict get $ctx slews]]
    set nl [llength [dict get $ctx loads]]
    set loads [dict get $ctx loads]
    variable settle_tol
    set cells {}
    foreach plan $plans {
        set cell [dict get $plan cell]
        set cd [dict create name $cell area [dict get $inputs $cell area] \
                    inputs [dict get $plan inputs] outputs [dict get $plan outputs] \
                    functions [dict get $plan functions]]
        # leakage per input state, pW
        set leak {}
        foreach st [states [dict get $plan inputs]] {
            set k "leak.$cell.[join [dict values $st] {}]"
            set p [expr {-$vdd * [dict get $r $k.isup]}]
            dict for {x v} $st {
                if {abs([dict get $r $k.v_$x] - $v * $vdd) > 1e-6} {
                    odax::fail "cell $cell leakage state [when_text $st]: input $x at [dict get $r $k.v_$x] V, not [expr {$v * $vdd}] V"
                }
            }
            dict for {x v} $st {
                if {$v} { set p [expr {$p - $vdd * [dict get $r $k.i_$x]}] }
            }
            lappend leak [list [when_text $st] [expr {$p * 1e12}]]
        }
        dict set cd leakage $leak
        # empty tables
        set arcs {}
        set caps {}
        dict for {p pd} $points {
            if {[dict get $pd cell] ne $cell} { continue }
            # passive edges: below
            if {[dict exists $pd passive]} { continue }
            set tr [dict get $pd tr]
            set si [dict get $pd si]
            set li [dict get $pd li]
            set x [dict get $tr input]
            set st [dict get $tr state]
            set load [lindex $loads $li]
            set sw [dict get $tr switching]
            foreach e {r f} {
                # settledness of every output at the window's end
                foreach o [dict get $plan outputs] {
                    set want [expr {$e eq "r" ? [dict get $tr final $o] : [dict get $tr initial $o]}]
                    set v [dict get $r $p.$e.$o.vend]
                    if {abs($v - $want * $vdd) > $settle_tol * $vdd} {
                        odax::fail "cell $cell, $x [expr {$e eq {r} ? {rise} : {fall}}] with [when_text $st], slew index $si, load index $li: output $o at [format %.4g $v] V at the window's end, not settled at [expr {$want * $vdd}] V"
                    }
                }
                # VDD times the mean of the charge drawn from VDD and the
                # charge given to VSS, less half of VDD times the charge of
                # each switching output's load (its actual swing in the
                # window)
                set qavg [expr {(-[dict get $r $p.$e.qsup] + [dict get $r $p.$e.qgnd]) / 2.0}]
                set eload 0.0
                foreach o $sw {
                    set dv [expr {abs([dict get $r $p.$e.$o.vend] - [dict get $r $p.$e.$o.vstart])}]
                    set eload [expr {$eload + 0.5 * $load * $vdd * $dv}]
                }
                set eint [expr {($vdd * $qavg * 1e12 - $eload) / [llength $sw]}]
                foreach o $sw {
                    set up [expr {[dict get $tr final $o] == ($e eq "r")}]
                    set key [list $o $x [when_text $st]]
                    set dkind [expr {$up ? "cell_rise" : "cell_fall"}]
                    set tkind [expr {$up ? "rise_transition" : "fall_transition"}]
                    set pkind [expr {$up ? "rise_power" : "fall_power"}]
                    if {![dict exists $arcs $key]} {
                        dict set arcs $key [dict create output $o related $x state $st \
                            sense [expr {[dict get $tr final $o] ? "positive_unate" : "negative_unate"}]]
                    }
                    dict set arcs $key t $dkind $si $li [expr {[dict get $r $p.$e.$o.delay] * 1e9}]
                    dict set arcs $key t $tkind $si $li [expr {[dict get $r $p.$e.$o.trans] * 1e9}]
                    dict set arcs $key t $pkind $si $li $eint
                }
                set cap [expr {abs([dict get $r $p.$e.qin]) / $vdd * 1e12}]
                dict lappend caps $x,$e $cap
            }
        }
        # passive edges (no output switches): every output settled at its
        # value at the start and end of the window; energy VDD times the
        # mean of the charge from VDD and into VSS (no load term), per
        # slew, at the report load; the input's charge joins the pin's
        # capacitance, counted once for each load of the table, so that the
        # state weighs in the means as a switching state does
        set pas {}
        dict for {p pd} $points {
            if {[dict get $pd cell] ne $cell || ![dict exists $pd passive]} { continue }
            set pe [dict get $pd passive]
            set si [dict get $pd si]
            set x [dict get $pe input]
            set st [dict get $pe state]
            foreach e {r f} kind {rise_power fall_power} {
                foreach o [dict get $plan outputs] {
                    set want [expr {[dict get $pe values $o] * $vdd}]
                    foreach at {vstart vend} {
                        set v [dict get $r $p.$e.$o.$at]
                        if {abs($v - $want) > $settle_tol * $vdd} {
                            odax::fail "cell $cell, $x [expr {$e eq {r} ? {rise} : {fall}}] with [when_text $st] (switches no output), slew index $si: output $o at [format %.4g $v] V at the window's [expr {$at eq {vstart} ? {start} : {end}}], not settled at $want V"
                        }
                    }
                }
                set qavg [expr {(-[dict get $r $p.$e.qsup] + [dict get $r $p.$e.qgnd]) / 2.0}]
                dict set pas [list $x [when_text $st]] $kind $si [expr {$vdd * $qavg * 1e12}]
                set cap [expr {abs([dict get $r $p.$e.qin]) / $vdd * 1e12}]
                for {set k 0} {$k < $nl} {incr k} { dict lappend caps $x,$e $cap }
            }
        }
        # arcs -> per output list, with when only where an output has more
        # than one group for the same input
        set outl {}
        foreach o [dict get $plan outputs] {
            set tl {}
            foreach x [dict get $plan inputs] {
                set ks {}
                dict for {k a} $arcs {
                    if {[lindex $k 0] eq $o && [lindex $k 1] eq $x} { lappend ks $k }
                }
                foreach k $ks {
                    set a [dict get $arcs $k]
                    set g [dict create related $x sense [dict get $a sense]]
                    if {[llength $ks] > 1} {
                        dict set g when [when_text [dict get $a state]]
                        dict set g sdf_cond [sdf_text [dict get $a state]]
                    }
                    foreach kind {cell_rise rise_transition cell_fall fall_transition rise_power fall_power} {
                        dict set g $kind [matrix [dict get $a t $kind] $ns $nl "$cell $o<-$x $kind"]
                    }
                    lappend tl $g
                }
            }
            lappend outl [dict create name $o function [dict get $plan functions $o] arcs $tl]
        }
        dict set cd outpins $outl
        set inl {}
        foreach x [dict get $plan inputs] {
            set pd [dict create name $x]
            foreach e {r f} kind {rise fall} {
                set l [dict get $caps $x,$e]
                dict set pd ${kind}_capacitance [mean $l]
                dict set pd ${kind}_range [minmax $l]
            }
            dict set pd capacitance [mean [list [dict get $pd rise_capacitance] [dict get $pd fall_capacitance]]]
            # internal_power of the passive edges: one group per state of
            # the side inputs, in the plan's order, rows over the slews
            set pl {}
            foreach pe [dict get $plan passive] {
                if {[dict get $pe input] ne $x} { continue }
                set w [when_text [dict get $pe state]]
                set g [dict create when $w]
                foreach kind {rise_power fall_power} {
                    if {![dict exists $pas [list $x $w] $kind]} { odax::fail "no result for $cell $x $kind when $w" }
                    set t [dict get $pas [list $x $w] $kind]
                    set row {}
                    for {set i 0} {$i < $ns} {incr i} {
                        if {![dict exists $t $i]} { odax::fail "no value for $cell $x $kind when $w at slew index $i" }
                        lappend row [dict get $t $i]
                    }
                    dict set g $kind $row
                }
                lappend pl $g
            }
            dict set pd passive $pl
            lappend inl $pd
        }
        dict set cd inpins $inl
        lappend cells $cd
    }
    return [dict create ctx $ctx cells $cells]
}

proc odax::char::matrix {t ns nl what} {
    set rows {}
    for {set i 0} {$i < $ns} {incr i} {
        set row {}
        for {set j 0} {$j < $nl} {incr j} {
            if {![dict exists $t $i $j]} { odax::fail "no value for $what at slew index $i, load index $j" }
            lappend row [dict get $t $i $j]
        }
        lappend rows $row
    }
    return $rows
}

proc odax::char::mean {l} {
    if {![llength $l]} { error "mean of nothing" }
    return [expr {[tcl::mathop::+ {*}$l] / double([llength $l])}]
}

# {least greatest} of a list of numbers.
proc odax::char::minmax {l} {
    if {![llength $l]} { error "min/max of nothing" }
    set lo [lindex $l 0]; set hi $lo
    foreach v $l {
        if {$v < $lo} { set lo $v }
        if {$v > $hi} { set hi $v }
    }
    return [list $lo $hi]
}

# Delays of every single-input transition from every input pattern, at the
# report slew and load: list of {cell from to output edge delay}.  from and
# to are the input patterns (bits in spec input order).
proc odax::char::pattern_delays {data} {
    set ctx [dict get $data ctx]
    set si [lsearch -exact [dict get $ctx slews] [dict get $ctx report_slew]]
    set li [lsearch -exact [dict get $ctx loads] [dict get $ctx report_load]]
    if {$si < 0 || $li < 0} { odax::fail "report slew/load of the specification are not on the table axes" }
    set out {}
    foreach cd [dict get $data cells] {
        set ins [dict get $cd inputs]
        foreach op [dict get $cd outpins] {
            foreach a [dict get $op arcs] {
                set x [dict get $a related]
                set side [lsearch -all -inline -not -exact $ins $x]
                if {[dict exists $a when]} {
                    set states [list [when_state [dict get $a when]]]
                } else {
                    # the one state of the side inputs that makes this output switch
                    set states [sensitizing $cd [dict get $op name] $x]
                }
                # the inputs that neither x nor the group's state names
                # take both values (the group stands for every such
                # pattern; char simulated it with them low)
                set named [concat [list $x] [dict keys [lindex $states 0]]]
                set free [lmap i $ins {expr {$i in $named ? [continue] : $i}}]
                set full {}
                foreach st $states {
                    foreach fs [states $free] { lappend full [dict merge $fs $st] }
                }
                foreach st $full {
                    foreach xv {0 1} kind {cell_rise cell_fall} {
                        # cell_rise: output rises; the input edge that does it
                        set pos [expr {[dict get $a sense] eq "positive_unate"}]
                        set xfrom [expr {$kind eq "cell_rise" ? !$pos : $pos}]
                        set from [pattern $ins [dict merge $st [dict create $x $xfrom]]]
                        set to [pattern $ins [dict merge $st [dict create $x [expr {!$xfrom}]]]]
                        set d [lindex [dict get $a $kind] $si $li]
                        lappend out [list [dict get $cd name] $from $to [dict get $op name] \
                                         [expr {$kind eq "cell_rise" ? "rise" : "fall"}] $d]
                    }
                }
            }
        }
    }
    return $out
}

proc odax::char::pattern {ins st} {
    set s ""
    foreach x $ins { append s [dict get $st $x] }
    return $s
}

proc odax::char::when_state {w} {
    set d {}
    foreach t [split $w &] {
        if {[string index $t 0] eq "!"} { dict set d [string range $t 1 end] 0 } else { dict set d $t 1 }
    }
    return $d
}

# The states of x's side inputs (side_inputs; the other inputs low) in
# which x switches output o.
proc odax::char::sensitizing {cd o x} {
    set ins [dict get $cd inputs]
    set fns [dict get $cd functions]
    set f [dict get $fns $o]
    set side [side_inputs $ins $fns $x]
    set rest [held_low $ins $x $side]
    set out {}
    foreach st [states $side] {
        if {[eval_fn $f [dict merge $rest $st [dict create $x 0]]] != [eval_fn $f [dict merge $rest $st [dict create $x 1]]]} {
            lappend out $st
        }
    }
    return $out
}

# The entry with the greatest (which max) or least (which min) delay of a
# list of {cell from to output edge delay}; ties keep the first.
proc odax::char::pick {entries which} {
    if {![llength $entries]} { error "no delays to pick from" }
    set best [lindex $entries 0]
    foreach e [lrange $entries 1 end] {
        set d [lindex $e 5]; set b [lindex $best 5]
        if {($which eq "max" && $d > $b) || ($which eq "min" && $d < $b)} { set best $e }
    }
    return $best
}

proc odax::char::worst_report {data} {
    set all [pattern_delays $data]
    set lines {}
    foreach cell [lsort -unique [lmap e $all {lindex $e 0}]] {
        set mine [lsearch -all -inline -index 0 -exact $all $cell]
        set ins [dict get [odax::spec cells $cell] inputs]
        foreach which {max min} {
            lassign [pick $mine $which] - from to o edge d
            lappend lines [format "%s: %s delay %.4f ns: inputs %s %s -> %s, %s %s (of %d output edges: every single-input change from every input pattern, both directions)" \
                               $cell [expr {$which eq "max" ? "worst-case (greatest)" : "least"}] $d \
                               [join $ins {}] $from $to $o $edge [llength $mine]]
        }
    }
    return $lines
}

# ---------------------------------------------------------------------------
# Points: every simulated figure, one line each, and the comparison of a
# reference run's figures with the default mode's.

# The specification's sample of table points (`ref_sample` of its `char`
# section, {slew load} pairs of axis values) as {slew index, load index}
# pairs, in its order.  ch: the `char` section.  A sample that is empty,
# not a list of pairs, off the axes or with a pair given twice is an error.
proc odax::char::sample_points {ch} {
    foreach k {slews loads ref_sample} {
        if {![dict exists $ch $k]} { odax::fail "the specification's char section has no $k" }
    }
    set s [dict get $ch ref_sample]
    if {[catch {llength $s} n] || $n == 0} {
        odax::fail "the specification's char ref_sample holds no {slew load} pair"
    }
    set out {}
    foreach pair $s {
        if {[catch {llength $pair} m] || $m != 2} {
            odax::fail "the specification's char ref_sample: '$pair' is not one {slew load} pair"
        }
        set idx {}
        foreach v $pair what {slew load} axis [list [dict get $ch slews] [dict get $ch loads]] {
            if {![string is double -strict $v]} {
                odax::fail "the specification's char ref_sample: $what '$v' of {$pair} is not a number"
            }
            set i -1
            set j 0
            foreach a $axis {
                if {$a == $v} { set i $j; break }
                incr j
            }
            if {$i < 0} {
                odax::fail "the specification's char ref_sample: $what $v of {$pair} is not on the ${what} axis ([join $axis {, }])"
            }
            lappend idx $i
        }
        if {$idx in $out} { odax::fail "the specification's char ref_sample gives {$pair} twice" }
        lappend out $idx
    }
    return $out
}

# The first lines of points.txt: what made it, and its format.
proc odax::char::points_header {ctx} {
    set h "# odax char points: corner [dict get $ctx corner] ([dict get $ctx model], [dict get $ctx vdd] V, [dict get $ctx temp] C), mode [dict get $ctx mode]; written by tcl/odax/char.tcl\n"
    append h "# cell input when edge slew load output kind value: input edge rise or fall, when the state of its side inputs,\n"
    append h "# slew (ns) and load (pF) the table's axis values; delay and transition ns, energy pJ (internal, as the Liberty's\n"
    append h "# rise_power/fall_power of that output), capacitance pF (of the input on that edge, output -); leakage pW per input\n"
    append h "# state (when: every input; input, edge, slew, load, output -)\n"
    return $h
}

# Lines of points.txt for one cell's session: its leakage states, then for
# each simulated transient (points: p -> {cell tr si li}, as cell_control
# returns them) and each input edge, the delay, transition and energy of
# each output that switches and the input's capacitance.  The figures are
# worked out as assemble does for the Liberty (an unsettled output is an
# error here too).
proc odax::char::point_lines {ctx plan points r} {
    variable settle_tol
    set vdd [dict get $ctx vdd]
    set slews [dict get $ctx slews]
    set loads [dict get $ctx loads]
    set cell [dict get $plan cell]
    set out ""
    foreach st [states [dict get $plan inputs]] {
        set k "leak.$cell.[join [dict values $st] {}]"
        set p [expr {-$vdd * [dict get $r $k.isup]}]
        dict for {x v} $st {
            if {abs([dict get $r $k.v_$x] - $v * $vdd) > 1e-6} {
                odax::fail "cell $cell leakage state [when_text $st]: input $x at [dict get $r $k.v_$x] V, not [expr {$v * $vdd}] V"
            }
        }
        dict for {x v} $st {
            if {$v} { set p [expr {$p - $vdd * [dict get $r $k.i_$x]}] }
        }
        append out "$cell - [when_text $st] - - - - leakage [format %.12g [expr {$p * 1e12}]]\n"
    }
    dict for {p pd} $points {
        if {[dict get $pd cell] ne $cell} { continue }
        if {[dict exists $pd passive]} {
            # an edge that switches no output (passive_control): its
            # energy (output -, no load term) and the input's capacitance,
            # at the report load; the outputs settled at the window's start
            # and end, as assemble asks
            set pe [dict get $pd passive]
            set si [dict get $pd si]
            set x [dict get $pe input]
            set st [dict get $pe state]
            set key "$cell $x [when_text $st]"
            foreach e {r f} edge {rise fall} {
                foreach o [dict get $plan outputs] {
                    set want [expr {[dict get $pe values $o] * $vdd}]
                    foreach at {vstart vend} {
                        set v [dict get $r $p.$e.$o.$at]
                        if {abs($v - $want) > $settle_tol * $vdd} {
                            odax::fail "cell $cell, $x $edge with [when_text $st] (switches no output), slew index $si: output $o at [format %.4g $v] V at the window's [expr {$at eq {vstart} ? {start} : {end}}], not settled at $want V"
                        }
                    }
                }
                set qavg [expr {(-[dict get $r $p.$e.qsup] + [dict get $r $p.$e.qgnd]) / 2.0}]
                set at "[num [lindex $slews $si]] [num [dict get $ctx report_load]]"
                append out "$key $edge $at - energy [format %.12g [expr {$vdd * $qavg * 1e12}]]\n"
                append out "$key $edge $at - capacitance [format %.12g [expr {abs([dict get $r $p.$e.qin]) / $vdd * 1e12}]]\n"
            }
            continue
        }
        set tr [dict get $pd tr]
        set si [dict get $pd si]
        set li [dict get $pd li]
        set x [dict get $tr input]
        set st [dict get $tr state]
        set load [lindex $loads $li]
        set sw [dict get $tr switching]
        set at "[num [lindex $slews $si]] [num $load]"
        foreach e {r f} edge {rise fall} {
            foreach o [dict get $plan outputs] {
                set want [expr {$e eq "r" ? [dict get $tr final $o] : [dict get $tr initial $o]}]
                set v [dict get $r $p.$e.$o.vend]
                if {abs($v - $want * $vdd) > $settle_tol * $vdd} {
                    odax::fail "cell $cell, $x $edge with [when_text $st], slew index $si, load index $li: output $o at [format %.4g $v] V at the window's end, not settled at [expr {$want * $vdd}] V"
                }
            }
            set qavg [expr {(-[dict get $r $p.$e.qsup] + [dict get $r $p.$e.qgnd]) / 2.0}]
            set eload 0.0
            foreach o $sw {
                set dv [expr {abs([dict get $r $p.$e.$o.vend] - [dict get $r $p.$e.$o.vstart])}]
                set eload [expr {$eload + 0.5 * $load * $vdd * $dv}]
            }
            set eint [expr {($vdd * $qavg * 1e12 - $eload) / [llength $sw]}]
            set key "$cell $x [when_text $st] $edge $at"
            foreach o $sw {
                append out "$key $o delay [format %.12g [expr {[dict get $r $p.$e.$o.delay] * 1e9}]]\n"
                append out "$key $o transition [format %.12g [expr {[dict get $r $p.$e.$o.trans] * 1e9}]]\n"
                append out "$key $o energy [format %.12g $eint]\n"
            }
            append out "$key - capacitance [format %.12g [expr {abs([dict get $r $p.$e.qin]) / $vdd * 1e12}]]\n"
        }
    }
    return $out
}

# A points file -> dict "cell input when edge slew load output kind" ->
# value.  Lines starting with # are comments; every other line must read
# as those nine fields, one space apart, with a finite decimal value; a key
# given twice, a missing or empty file (no figure) is an error.
proc odax::char::read_points {file} {
    if {![file isfile $file]} { odax::fail "missing points file: $file" }
    set text [odax::read_file $file]
    if {[string index $text end] eq "\n"} { set text [string range $text 0 end-1] }
    set d {}
    set ln 0
    set numre {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    foreach line [split $text \n] {
        incr ln
        if {[string index $line 0] eq "#"} { continue }
        if {![regexp {^(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $line -> cell x when edge slew load o kind v]} {
            odax::fail "unparsed line $ln of $file: '$line'"
        }
        set ok 1
        switch -- $kind {
            leakage {
                set ok [expr {"$x$edge$slew$load$o" eq "-----"}]
            }
            delay - transition - energy - capacitance {
                set ok [expr {$x ne "-" && $edge in {rise fall}
                              && [regexp $numre $slew] && [regexp $numre $load]
                              && ($kind eq "energy" || ($kind eq "capacitance") == ($o eq "-"))}]
            }
            default { set ok 0 }
        }
        if {!$ok} { odax::fail "unparsed line $ln of $file: '$line'" }
        if {![regexp $numre $v] || [catch {expr {double($v)}} f] || !($f == $f) || abs($f) > 1e300} {
            odax::fail "line $ln of $file: '$v' is not a finite number"
        }
        set key [lrange [split $line] 0 7]
        if {[dict exists $d $key]} { odax::fail "line $ln of $file: $key given twice" }
        dict set d $key $v
    }
    if {![dict size $d]} { odax::fail "points file $file holds no figure" }
    return $d
}

# Judges every figure of a reference run's points file (reffile) against
# the same figure of a default run's (newfile) within the specification's
# Liberty tolerance (liberty_rel and liberty_abs of its kind: time for
# delay and transition, energy, cap, leakage).  sample: {slew load} pairs
# (default: the specification's ref_sample).  Returns the differences
# (empty: they agree): a figure off, a reference figure missing from the
# default file or at a point off the sample, a default figure at a sampled
# point or a leakage state missing from the reference file, a sampled
# point the reference file does not hold.  A file that cannot be read or
# parsed is an error.
proc odax::char::compare_points {reffile newfile {sample {}} {tol {}}} {
    if {$tol eq ""} { set tol [odax::spec tolerance] }
    if {$sample eq ""} {
        set ch [odax::spec char]
        foreach ix [sample_points $ch] {
            lassign $ix si li
            lappend sample [list [lindex [dict get $ch slews] $si] [lindex [dict get $ch loads] $li]]
        }
    }
    set ref [read_points $reffile]
    set new [read_points $newfile]
    set kinds {delay time transition time energy energy capacitance cap leakage leakage}
    # index of the sampled pair a key lies at, -1 off the sample, "" for
    # leakage
    set at {apply {{key sample} {
        lassign $key - - - - slew load - kind
        if {$kind eq "leakage"} { return "" }
        set i 0
        foreach pr $sample {
            if {$slew == [lindex $pr 0] && $load == [lindex $pr 1]} { return $i }
            incr i
        }
        return -1
    }}}
    set diffs {}
    set held {}
    dict for {k v} $ref {
        set i [{*}$at $k $sample]
        if {$i eq "-1"} {
            lappend diffs "$k: in the reference file, at a point off the sample"
            continue
        }
        if {$i ne ""} { dict set held $i 1 }
        if {![dict exists $new $k]} {
            lappend diffs "$k: in the reference file, missing from the default file"
            continue
        }
        set n [dict get $new $k]
        set kind [dict get $kinds [lindex $k 7]]
        if {![odax::liberty::within $v $n $kind $tol]} {
            lappend diffs "$k: reference $v, default $n ($kind)"
        }
    }
    dict for {k v} $new {
        if {[{*}$at $k $sample] ne "-1" && ![dict exists $ref $k]} {
            lappend diffs "$k: in the default file, missing from the reference file"
        }
    }
    set i 0
    foreach pr $sample {
        if {![dict exists $held $i]} { lappend diffs "sampled point slew [lindex $pr 0] load [lindex $pr 1]: no figure in the reference file" }
        incr i
    }
    return $diffs
}
