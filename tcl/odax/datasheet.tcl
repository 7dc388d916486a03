# The datasheet bench of the `report` step (tcl/odax/report.tcl): an odax
# cell and its kit-built equivalent simulated by the same code at the
# specification's report slew and load, at each CI corner.
#
# - odax side: the cell's netlist with parasitics, as `odax.tcl views <cell>`
#   writes it (build/cells/<cell>/<cell>_pex.spice), prepared as char does
#   (odax::char::prepare_netlist: pin order checked, M cards as X cards).
# - kit side: a .subckt <cell>_kit with the odax cell's ports (outputs,
#   inputs, VDD, VSS), made of the kit's sg13g2_stdcell cells as the kit's
#   SPICE netlists give them (libs.ref/sg13g2_stdcell/spice/
#   sg13g2_stdcell.spice: schematic devices with diffusion areas and
#   perimeters, no wiring parasitics), wired as the specification's
#   `kit_equivalent` entry for the cell says.  Pin directions come from the
#   kit's CDL (*.PININFO lines); the pin order of each instance from the
#   SPICE file's .subckt line.
# - peer side, when the specification's `datasheet_peer` names one for the
#   cell: that second drawn odax cell of the same function, its netlist with
#   parasitics prepared as the odax side's.
# - every side: the procs of tcl/odax/char.tcl in its default mode (shaping
#   stage, cell bench, session deck, result parser, assembly with its
#   settledness and input-level checks) with the slew and load axes cut to
#   the one report point.  One ngspice session for the corner's shaping
#   stage, then one session a side and corner, side by side (odax::run_jobs),
#   each in its own run folder
#   build/report/<cell>/<libname>/{shape,odax,peer,kit}, one thread each
#   (.spiceinit num_threads=1, OMP_NUM_THREADS=1, PDK=<spec kit>).
# - static current per input state and temperature (run's `static` flag):
#   one more ngspice session a corner (run folder .../<libname>/static),
#   written here and not by char: one deck holds one instance of every side,
#   each with its own VDD source and its own ideal input sources, outputs
#   open, all sharing VSS (node 0); the .control block sets each temperature
#   in turn with `option temp`, and at each the inputs of every side to each
#   state with `alter` (0 or VDD), runs `op` and writes the current out of
#   each VDD source.  Measured here while this was written (odax_fa_1's
#   extracted netlist and its kit-built equivalent, mos_tt): `option temp`
#   in one session gave the same currents, to the six digits that echo
#   prints, as separate decks with `.temp` at -40, 25 and 125 C; this deck
#   came within 7e-5 of one with an instance for each side and state (in
#   2.3 s against 6.3 s: the kit models' subcircuit expansion took 1.5 s
#   there); `.options noopiter` (gmin stepping from the start: the plain
#   Newton start did not converge on these netlists) gave the same figures
#   with half the solver iterations.  The session's log must show one
#   "Doing analysis at TEMP" line for each operating point, at the
#   temperatures asked, in order.
source [file join [file dirname [info script]] char.tcl]

namespace eval odax::datasheet {
    # Guard for a hung simulator (seconds); a time-out is an error.
    variable timeout_s 600
}

# The kit's files that the kit side reads.
proc odax::datasheet::kit_files {} {
    set ref [file join [odax::pdk] libs.ref sg13g2_stdcell]
    set d [dict create spice [file join $ref spice sg13g2_stdcell.spice] \
               cdl [file join $ref cdl sg13g2_stdcell.cdl] \
               lef [file join $ref lef sg13g2_stdcell.lef]]
    dict for {k f} $d { odax::need_file $f }
    return $d
}

# .subckt blocks of a SPICE or CDL file: dict name -> {ports {..} lines {..}
# pininfo {pin dir ..}} for the names asked for; a name not found is an
# error.  Continuation lines (+) are joined to the line before.
proc odax::datasheet::subckts {file names} {
    set lines {}
    foreach l [split [odax::read_file $file] \n] {
        if {[string index $l 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else {
            lappend lines $l
        }
    }
    set out {}
    set cur ""
    foreach l $lines {
        set w [regexp -all -inline {\S+} $l]
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt"} {
            set cur ""
            if {[lindex $w 1] in $names} {
                set cur [lindex $w 1]
                if {[dict exists $out $cur]} { odax::fail "$file defines .subckt $cur twice" }
                dict set out $cur [dict create ports [lrange $w 2 end] lines [list $l] pininfo {}]
            }
            continue
        }
        if {$cur eq ""} { continue }
        set cl [dict get $out $cur lines]
        lappend cl $l
        dict set out $cur lines $cl
        if {[string toupper [lindex $w 0]] eq "*.PININFO"} {
            foreach pd [lrange $w 1 end] {
                if {![regexp {^([^:]+):([IOB])$} $pd -> p dir]} {
                    odax::fail "$file: .subckt $cur: cannot read PININFO entry '$pd'"
                }
                dict set out $cur pininfo $p $dir
            }
        }
        if {$k eq ".ends"} { set cur "" }
    }
    foreach n $names {
        if {![dict exists $out $n]} { odax::fail "no .subckt $n in $file" }
        if {[string tolower [lindex [dict get $out $n lines] end 0]] ne ".ends"} {
            odax::fail ".subckt $n in $file has no .ends"
        }
    }
    return $out
}

# The specification's kit-built equivalent of a cell, checked against the
# cell's ports and the kit cells' pins.  Entry form (spec kit_equivalent):
#   <cell> { <instance> {<kit cell> {<kit pin> <net> ...}} ... }
# every signal pin of each kit cell named once (VDD and VSS are joined to
# the cell's VDD and VSS).  eq: the entry (default: the specification's).
# Returns dict instance -> {cell pins}; fails on an
# unknown kit cell or pin, a pin left open, a net driven by two outputs or
# by none, a cell input driven, a cell port unused, or a net named like
# another only by case (SPICE folds case).
proc odax::datasheet::equivalent {cell cdlfile {eq {}}} {
    if {$eq eq ""} {
        set eqs [odax::spec kit_equivalent]
        if {![dict exists $eqs $cell]} {
            odax::fail "the specification's kit_equivalent has no entry for $cell"
        }
        set eq [dict get $eqs $cell]
    }
    set sc [odax::spec cells $cell]
    set ins [dict get $sc inputs]
    set outs [dict get $sc outputs]
    if {[llength $eq] == 0 || [llength $eq] % 2} {
        odax::fail "kit_equivalent $cell: not a list of instance {kit cell {pin net ...}} pairs"
    }
    if {[dict size $eq] * 2 != [llength $eq]} {
        odax::fail "kit_equivalent $cell: an instance name is given twice"
    }
    set kcells {}
    dict for {inst d} $eq {
        if {[llength $d] != 2 || [llength [lindex $d 1]] % 2} {
            odax::fail "kit_equivalent $cell: instance $inst is not {kit cell {pin net ...}}"
        }
        if {[dict size [lindex $d 1]] * 2 != [llength [lindex $d 1]]} {
            odax::fail "kit_equivalent $cell: instance $inst names a pin twice"
        }
        lappend kcells [lindex $d 0]
    }
    set kit [subckts $cdlfile [lsort -unique $kcells]]
    set drivers {}
    set loads {}
    dict for {inst d} $eq {
        lassign $d kc map
        set pins [lsearch -all -inline -not -regexp [dict get $kit $kc ports] {^(VDD|VSS)$}]
        set pi [dict get $kit $kc pininfo]
        if {[lsort [dict keys $map]] ne [lsort $pins]} {
            odax::fail "kit_equivalent $cell: instance $inst ($kc) names pins {[dict keys $map]}, the kit cell has {$pins}"
        }
        dict for {p net} $map {
            if {![dict exists $pi $p]} { odax::fail "kit CDL gives no direction for $kc pin $p" }
            if {[string toupper $net] in {VDD VSS}} {
                odax::fail "kit_equivalent $cell: instance $inst pin $p on a supply ($net)"
            }
            switch -- [dict get $pi $p] {
                O { dict lappend drivers $net "$inst.$p" }
                I { dict lappend loads $net "$inst.$p" }
                default { odax::fail "kit_equivalent $cell: $kc pin $p is neither input nor output" }
            }
        }
    }
    set nets [lsort -unique [concat [dict keys $drivers] [dict keys $loads] $ins $outs]]
    set folded {}
    foreach n $nets {
        set u [string tolower $n]
        if {[dict exists $folded $u]} {
            odax::fail "kit_equivalent $cell: nets [dict get $folded $u] and $n differ only by case"
        }
        dict set folded $u $n
    }
    foreach n $nets {
        set nd [expr {[dict exists $drivers $n] ? [llength [dict get $drivers $n]] : 0}]
        set nl [expr {[dict exists $loads $n] ? [llength [dict get $loads $n]] : 0}]
        if {$n in $ins} {
            if {$nd} { odax::fail "kit_equivalent $cell: input $n is driven by [dict get $drivers $n]" }
            if {!$nl} { odax::fail "kit_equivalent $cell: input $n drives no kit cell" }
        } elseif {$nd != 1} {
            odax::fail "kit_equivalent $cell: net $n has $nd drivers, not one"
        } elseif {$n ni $outs && !$nl} {
            odax::fail "kit_equivalent $cell: inner net $n drives nothing"
        }
    }
    return $eq
}

# The kit side's netlist text: the kit cells' .subckt blocks from the kit's
# SPICE file, then .subckt <name> with the cell's ports.
proc odax::datasheet::equivalent_netlist {cell eq spicefile name} {
    set sc [odax::spec cells $cell]
    set ports [concat [dict get $sc outputs] [dict get $sc inputs] VDD VSS]
    set kcs [lsort -unique [lmap {i d} $eq {lindex $d 0}]]
    set kit [subckts $spicefile $kcs]
    set t "* kit-built equivalent of $cell (specification kit_equivalent), written by\n"
    append t "* tcl/odax/datasheet.tcl; kit cells from $spicefile\n"
    foreach kc $kcs { append t [join [dict get $kit $kc lines] \n] \n }
    append t ".subckt $name [join $ports]\n"
    dict for {inst d} $eq {
        lassign $d kc map
        set kp [dict get $kit $kc ports]
        set conn {}
        foreach p $kp {
            if {$p in {VDD VSS}} { lappend conn $p; continue }
            if {![dict exists $map $p]} { odax::fail "kit SPICE pin $kc.$p is not in the kit_equivalent wiring (the kit's CDL and SPICE files disagree)" }
            lappend conn [dict get $map $p]
        }
        dict for {p net} $map {
            if {$p ni $kp} { odax::fail "kit_equivalent $cell: $kc has no pin $p in the kit's SPICE file" }
        }
        append t "X$inst [join $conn] $kc\n"
    }
    append t ".ends $name\n"
    return $t
}

# The bench's context for a corner: char's default mode with the table axes
# cut to the report point.
proc odax::datasheet::context {corner} {
    set c [odax::check_corner $corner]
    set ch [odax::spec char]
    set modes $odax::char::modes
    set mode default
    set ctx [dict create corner $corner model [dict get $c model] vdd [dict get $c vdd] \
                 temp [dict get $c temp] modellib [odax::char::model_lib] mode $mode \
                 settings [dict get $modes $mode] options [dict get $modes $mode options]]
    foreach k {delay_pct slew_lo_pct slew_hi_pct report_slew report_load} {
        dict set ctx $k [dict get $ch $k]
    }
    dict set ctx slews [list [dict get $ch report_slew]]
    dict set ctx loads [list [dict get $ch report_load]]
    return $ctx
}

# The cell that the specification's `datasheet_peer` names to stand beside
# cell in its datasheet, or "" when it names none.  Fails when the section
# is missing or does not read as cell-peer pairs, or when the peer is not a
# cell of the specification, is the cell itself, has other inputs, outputs
# or function (compared on every input state), or is not drawn.
proc odax::datasheet::peer {cell} {
    if {[catch {odax::spec datasheet_peer} dp]} {
        odax::fail "specification has no datasheet_peer section"
    }
    if {[catch {dict size $dp} n] || 2 * $n != [llength $dp]} {
        odax::fail "specification's datasheet_peer does not read as cell and peer pairs (a cell given twice?)"
    }
    if {![dict exists $dp $cell]} { return "" }
    set p [dict get $dp $cell]
    if {[llength $p] != 1} {
        odax::fail "datasheet_peer $cell: '$p' is not one cell name"
    }
    if {![dict exists [odax::spec cells] $p]} {
        odax::fail "datasheet_peer $cell: $p is not a cell of the specification"
    }
    if {$p eq $cell} { odax::fail "datasheet_peer $cell: a cell cannot stand beside itself" }
    set a [odax::spec cells $cell]
    set b [odax::spec cells $p]
    foreach k {inputs outputs} {
        if {[dict get $a $k] ne [dict get $b $k]} {
            odax::fail "datasheet_peer $cell: $p has $k {[dict get $b $k]}, $cell {[dict get $a $k]}"
        }
    }
    foreach o [dict get $a outputs] {
        foreach st [odax::char::states [dict get $a inputs]] {
            if {![dict exists $b function $o] ||
                [odax::char::eval_fn [dict get $a function $o] $st] != [odax::char::eval_fn [dict get $b function $o] $st]} {
                odax::fail "datasheet_peer $cell: $p's output $o is not $cell's function (inputs [join [dict values $st] {}])"
            }
        }
    }
    if {[catch {odax::check_cell $p} msg]} { odax::fail "datasheet_peer $cell: $msg" }
    return $p
}

# The temperatures of the static-current table at a corner: the
# specification's `temps` and the corner's own, ascending.
proc odax::datasheet::static_temps {corner} {
    set c [odax::check_corner $corner]
    set ts [concat [odax::spec temps] [dict get $c temp]]
    foreach t $ts { odax::check_temp $t }
    return [lsort -real -unique $ts]
}

# The static-current deck of one corner (text with its .control block) and
# the keys it writes: static.<T>.<side>.<input pattern>, the current of
# that side's VDD source in that state (ngspice's sign: negative when the
# source delivers).  circuits: list of {side subckt netfile}, each subckt
# with the convention's ports (outputs, inputs, VDD, VSS).
proc odax::datasheet::static_deck {ctx temps circuits inputs outputs} {
    set vdd [dict get $ctx vdd]
    set d "* odax report: static current, corner [dict get $ctx corner], one instance a side\n"
    append d ".options noopiter\n"
    append d ".lib '[dict get $ctx modellib]' [dict get $ctx model]\n"
    foreach c $circuits { append d ".include '[lindex $c 2]'\n" }
    foreach c $circuits {
        lassign $c side sub
        append d "Vdd_$side vdd_$side 0 $vdd\n"
        set pins {}
        foreach o $outputs { lappend pins o_${side}_[string tolower $o] }
        foreach x $inputs { lappend pins i_${side}_[string tolower $x] }
        append d "X_$side [join $pins] vdd_$side 0 $sub\n"
        foreach x $inputs {
            append d "Vin_${side}_[string tolower $x] i_${side}_[string tolower $x] 0 0\n"
        }
    }
    set keys {}
    append d ".control\nset num_threads=1\n"
    foreach t $temps {
        append d "option temp=$t\n"
        foreach st [odax::char::states $inputs] {
            set bits [join [dict values $st] {}]
            foreach c $circuits {
                set side [lindex $c 0]
                dict for {x v} $st {
                    append d "alter vin_${side}_[string tolower $x] dc = [expr {$v ? $vdd : 0}]\n"
                }
            }
            append d "op\n"
            foreach c $circuits {
                set side [lindex $c 0]
                append d "echo R static.$t.$side.$bits \$&i(vdd_$side) >> results.txt\n"
                lappend keys static.$t.$side.$bits
            }
            append d "destroy all\n"
        }
    }
    append d "echo R done 1 >> results.txt\n"
    lappend keys done
    append d "quit\n.endc\n.end\n"
    return [dict create text $d keys $keys]
}

# The figures of a static session: dict <T> -> side -> <input pattern> ->
# current out of the VDD source, pA.  Fails on a missing, garbled or
# non-finite value (char's result parser) and when the log does not show
# the operating points run at the temperatures asked (each as many times as
# there are input states), in order.
proc odax::datasheet::static_results {dir keys temps sides inputs what} {
    set r [odax::char::parse_results [file join $dir results.txt] $keys]
    set log [odax::read_file [file join $dir ngspice.log]]
    set ran [lmap {- t} [regexp -all -inline -line {^Doing analysis at TEMP = (\S+) and TNOM} $log] {set t}]
    set want {}
    set ns [expr {1 << [llength $inputs]}]
    foreach t $temps { lappend want {*}[lrepeat $ns $t] }
    set ok [expr {[llength $ran] == [llength $want]}]
    foreach a $ran b $want {
        if {!$ok || ![string is double -strict $a] || abs($a - $b) > 1e-6} { set ok 0; break }
    }
    if {!$ok} {
        set seen [lsort -unique [lmap a $ran {expr {[string is double -strict $a] ? $a + 0 : $a}}]]
        odax::fail "$what: ngspice ran [llength $ran] operating points at {$seen} C, not $ns at each of {$temps} C (see [file join $dir ngspice.log])"
    }
    set out {}
    foreach t $temps {
        foreach side $sides {
            foreach st [odax::char::states $inputs] {
                set bits [join [dict values $st] {}]
                dict set out $t $side $bits [expr {-[dict get $r static.$t.$side.$bits] * 1e12}]
            }
        }
    }
    return $out
}

# Runs every side at every corner.  sides: dict side -> {name N netlist
# FILE} where FILE holds .subckt N with the cell's ports in the convention's
# order (the odax side's N is the cell, the peer side's the peer; their
# files go through prepare_netlist).  static: when true, one static-current
# session a corner as well (static_temps).  Returns dict corner -> side ->
# figures (see figures), corner -> `statict` -> static_results (with
# static), and a list of summary lines under key `summary`.
proc odax::datasheet::run {cell corners sides rundir jobs {static 0}} {
    variable timeout_s
    odax::need_tool ngspice timeout
    set ::env(OMP_NUM_THREADS) 1
    set ::env(PDK) [odax::spec kit]
    set init [odax::char::spiceinit]
    file delete -force $rundir
    file mkdir $rundir
    # shaping stages, one session a corner
    set items {}
    set ctxs {}
    foreach corner $corners {
        set ctx [context $corner]
        set sdir [file join $rundir [odax::libname $corner] shape]
        odax::write_file [file join $sdir .spiceinit] $init
        odax::write_file [file join $sdir shape.cir] [odax::char::shape_deck $ctx]
        set sc [odax::char::shape_control $ctx]
        odax::write_file [file join $sdir session.cir] [dict get $sc text]
        dict set ctxs $corner [dict create ctx $ctx sdir $sdir keys [dict get $sc keys]]
        lappend items [dict create key $corner dir $sdir log [file join $sdir ngspice.log] \
                           cmd {ngspice -b session.cir}]
    }
    set jr [odax::run_jobs $items $jobs $timeout_s]
    foreach corner $corners {
        set sdir [dict get $ctxs $corner sdir]
        check_session "shape $corner" $sdir [dict get $jr $corner rc]
        set shape [odax::char::shape_of [odax::char::session_results $sdir [dict get $ctxs $corner keys]]]
        dict set ctxs $corner ctx shape $shape
    }
    # one session a side and corner
    set base [odax::char::cell_plan $cell]
    set items {}
    set decks {}
    foreach corner $corners {
        set ctx [dict get $ctxs $corner ctx]
        dict for {side sd} $sides {
            set name [dict get $sd name]
            set plan [dict replace $base cell $name]
            set dir [file join $rundir [odax::libname $corner] $side]
            odax::write_file [file join $dir .spiceinit] $init
            set net [file join $dir $name.spice]
            if {$side in {odax peer}} {
                odax::char::prepare_netlist [dict get $sd netlist] $net $name
            } else {
                file copy -force [dict get $sd netlist] $net
            }
            odax::write_file [file join $dir cell.cir] \
                [odax::char::cell_deck $ctx $plan $net [dict get $ctx shape]]
            set cc [odax::char::cell_control $ctx $plan]
            odax::write_file [file join $dir session.cir] [dict get $cc text]
            dict set decks $corner,$side [dict create plan $plan dir $dir keys [dict get $cc keys] points [dict get $cc points]]
            lappend items [dict create key $corner,$side dir $dir log [file join $dir ngspice.log] \
                               cmd {ngspice -b session.cir}]
        }
    }
    # static sessions, first in the list (each holds every side)
    set sitems {}
    set spc [odax::spec cells $cell]
    if {$static} {
        foreach corner $corners {
            set ctx [dict get $ctxs $corner ctx]
            set dir [file join $rundir [odax::libname $corner] static]
            odax::write_file [file join $dir .spiceinit] $init
            set circ {}
            dict for {side sd} $sides {
                set net [file join $dir [dict get $sd name].spice]
                if {$side in {odax peer}} {
                    odax::char::prepare_netlist [dict get $sd netlist] $net [dict get $sd name]
                } else {
                    file copy -force [dict get $sd netlist] $net
                }
                lappend circ [list $side [dict get $sd name] $net]
            }
            set temps [static_temps $corner]
            set dk [static_deck $ctx $temps $circ [dict get $spc inputs] [dict get $spc outputs]]
            odax::write_file [file join $dir static.cir] [dict get $dk text]
            dict set decks $corner,static [dict create dir $dir keys [dict get $dk keys] temps $temps]
            lappend sitems [dict create key $corner,static dir $dir log [file join $dir ngspice.log] \
                                cmd {ngspice -b static.cir}]
        }
    }
    set items [concat $sitems $items]
    set t0 [clock milliseconds]
    set jr [odax::run_jobs $items $jobs $timeout_s]
    set out {}
    set summary {}
    if {$static} {
        foreach corner $corners {
            set dk [dict get $decks $corner,static]
            set dir [dict get $dk dir]
            check_session "static $corner" $dir [dict get $jr $corner,static rc]
            dict set out $corner statict [static_results $dir [dict get $dk keys] [dict get $dk temps] \
                                              [dict keys $sides] [dict get $spc inputs] "static session $corner"]
            lappend summary [format "%s static: ngspice session %.1f s, %d temperatures (%s)" $corner \
                                 [dict get $jr $corner,static seconds] [llength [dict get $dk temps]] $dir]
        }
    }
    foreach corner $corners {
        set ctx [dict get $ctxs $corner ctx]
        dict for {side sd} $sides {
            set dk [dict get $decks $corner,$side]
            set dir [dict get $dk dir]
            check_session "$side $corner" $dir [dict get $jr $corner,$side rc]
            set r [odax::char::session_results $dir [dict get $dk keys]]
            set name [dict get $sd name]
            set data [odax::char::assemble $ctx [list [dict get $dk plan]] \
                          [dict create $name [dict create area 0]] [dict get $dk points] $r]
            dict set out $corner $side [figures $ctx [dict get $dk plan] [lindex [dict get $data cells] 0] [dict get $dk points] $r]
            set counts [odax::char::solver_counts [odax::read_file [file join $dir ngspice.log]] "session $side $corner"]
            lappend summary [format "%s %s: ngspice session %.1f s, %d solver iterations (%s)" $corner $side \
                                 [dict get $jr $corner,$side seconds] [dict get $counts traniter] $dir]
        }
    }
    dict set out summary $summary
    return $out
}

proc odax::datasheet::check_session {what dir rc} {
    variable timeout_s
    set log [file join $dir ngspice.log]
    if {$rc == 124} { odax::fail "ngspice session $what timed out after $timeout_s s (see $log)" }
    if {$rc != 0} { odax::fail "ngspice session $what exited with code $rc (see $log)" }
}

# The state of an input's side inputs (odax::char::side_inputs: the other
# inputs of the outputs it feeds) in the cell's input order, as Liberty
# `when` text ("!B", "B&!CI"; "-" when there are none).  fns: dict output
# -> function.
proc odax::datasheet::state_text {ins fns x st} {
    set d {}
    foreach i [odax::char::side_inputs $ins $fns $x] {
        if {![dict exists $st $i]} { odax::fail "no value of input $i in state {$st}" }
        dict set d $i [dict get $st $i]
    }
    if {![dict size $d]} { return "-" }
    return [odax::char::when_text $d]
}

# The state of the side inputs that a Liberty arc group stands for: its
# `when`, or without one the one state that makes the output switch (more
# than one is an error: the group would merge states).
proc odax::datasheet::arc_state {cd out x when} {
    set ins [dict get $cd inputs]
    set fns [dict get $cd functions]
    if {$when ne ""} {
        set st [odax::char::when_state $when]
        set side [odax::char::side_inputs $ins $fns $x]
        if {[lsort [dict keys $st]] ne [lsort $side]} {
            odax::fail "arc $x -> $out: when '$when' does not name the side inputs of $x ([join $side {, }])"
        }
        return [state_text $ins $fns $x $st]
    }
    set sens [odax::char::sensitizing $cd $out $x]
    if {[llength $sens] != 1} {
        odax::fail "arc $x -> $out has no when and [llength $sens] input states make it switch: the datasheet needs one arc a state"
    }
    return [state_text $ins $fns $x [lindex $sens 0]]
}

# Figures of one side at one corner from char's assembly (cd: one cell of
# its result) and the raw results r:
#  delay:  dict "<out> <in> <state>" -> {rise ns fall ns} (output's edge)
#  eint:   same keys -> {rise fJ fall fJ}, internal energy per output, the
#          Liberty's convention (char's rise_power / fall_power)
#  edges:  list of dicts {in state edge outputs evdd eint}, one a single-input
#          change: the input's edge (rise/fall), the outputs that switch
#          with their edge, the energy drawn from VDD over the edge's window
#          (fJ), the internal energy summed over the switching outputs (fJ)
#  static: dict <input pattern> -> {ivdd pA leak pW}: the current into the
#          VDD pin at the operating point, and char's leakage power
proc odax::datasheet::figures {ctx plan cd points r} {
    set vdd [dict get $ctx vdd]
    set ins [dict get $plan inputs]
    set name [dict get $plan cell]
    set delay {}
    set eint {}
    foreach op [dict get $cd outpins] {
        set o [dict get $op name]
        foreach a [dict get $op arcs] {
            set x [dict get $a related]
            set w [expr {[dict exists $a when] ? [dict get $a when] : ""}]
            set key [list $o $x [arc_state $cd $o $x $w]]
            if {[dict exists $delay $key]} { odax::fail "bench: arc $key twice" }
            foreach e {rise fall} {
                dict set delay $key $e [lindex [dict get $a cell_$e] 0 0]
                dict set eint $key $e [expr {[lindex [dict get $a ${e}_power] 0 0] * 1000.0}]
            }
        }
    }
    set edges {}
    dict for {p pd} $points {
        # an edge that switches no output (char's passive_control) is not in
        # this datasheet's tables (UNMET.md)
        if {[dict exists $pd passive]} { continue }
        set tr [dict get $pd tr]
        set x [dict get $tr input]
        set stt [state_text $ins [dict get $plan functions] $x [dict get $tr state]]
        foreach e {r f} edge {rise fall} {
            set outs {}
            set ei 0.0
            foreach o [dict get $tr switching] {
                set up [expr {[dict get $tr final $o] == ($e eq "r")}]
                set oe [expr {$up ? "rise" : "fall"}]
                lappend outs $o $oe
                set ei [expr {$ei + [dict get $eint [list $o $x $stt] $oe]}]
            }
            set ev [expr {-$vdd * [dict get $r $p.$e.qsup] * 1e15}]
            lappend edges [dict create in $x state $stt edge $edge outputs $outs evdd $ev eint $ei]
        }
    }
    set static {}
    set leak [dict get $cd leakage]
    foreach st [odax::char::states $ins] {
        set bits [join [dict values $st] {}]
        set i [expr {-[dict get $r leak.$name.$bits.isup] * 1e12}]
        set l [lsearch -inline -index 0 -exact $leak [odax::char::when_text $st]]
        if {$l eq ""} { odax::fail "bench: no leakage for state $bits" }
        dict set static $bits [dict create ivdd $i leak [lindex $l 1]]
    }
    return [dict create delay $delay eint $eint edges $edges static $static]
}
