# Step `report`: the spine report docs/spine.md for odax_ha_1 beside its
# kit-built equivalent.  Every figure is read from a committed or kit file
# (LEF, CDL, Liberty); nothing is simulated here.  Usage:
#   tclsh bin/odax.tcl report odax_ha_1 ?-out FILE?
source [file join [file dirname [info script]] libparse.tcl]

namespace eval odax::report {}

# Liberty boolean over named values -> 0/1.  Accepts ! ' & * | + ^ and
# parentheses; any other character is an error.
proc odax::report::eval_bool {expr values} {
    set e $expr
    if {[regexp {[^A-Za-z0-9_!&|^*+()' ]} $e bad]} {
        error "cannot read Liberty expression '$expr' (character '$bad')"
    }
    if {[string first ' $e] >= 0} { error "postfix ' is not supported in '$expr'" }
    set e [string map {* & + |} $e]
    set names [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $e]]
    foreach n $names {
        if {![dict exists $values $n]} { error "no value for '$n' in '$expr'" }
    }
    # longest names first so that A does not replace part of A1
    foreach n [lsort -command {apply {{a b} {expr {[string length $b] - [string length $a]}}}} $names] {
        regsub -all "\\m$n\\M" $e [dict get $values $n] e
    }
    set e [string map {& " && " | " || " ^ " ^ "} $e]
    return [expr "($e) ? 1 : 0"]
}

# The greatest of a list of {label value} pairs -> {label value}.  Ties keep
# the first.
proc odax::report::worst {pairs} {
    if {[llength $pairs] == 0} { error "worst of nothing" }
    set best [lindex $pairs 0]
    foreach p [lrange $pairs 1 end] {
        if {[lindex $p 1] > [lindex $best 1]} { set best $p }
    }
    return $best
}

proc odax::report::cell_body {libfile cell} {
    odax::need_file $libfile
    set txt [odax::read_file $libfile]
    set g [lindex [odax::libparse::parse [odax::libparse::cell_text $txt $cell]] 0]
    return [lindex $g 3]
}

# Delay arcs from input `in` to output `out` at (slew, load): a list of
# {when edge value} with edge rise/fall; the default (no when) arc of a
# non-unate output is left out when when-arcs exist, as those cover it.
proc odax::report::arcs {body in out slew load} {
    set pin [odax::libparse::find $body group pin]
    set res {}
    foreach p $pin {
        if {[lindex $p 2 0] ne $out} { continue }
        set timings [odax::libparse::find [lindex $p 3] group timing]
        set withwhen 0
        foreach tg $timings {
            if {[odax::libparse::attr [lindex $tg 3] related_pin] eq $in &&
                [odax::libparse::has_attr [lindex $tg 3] when]} { set withwhen 1 }
        }
        foreach tg $timings {
            set b [lindex $tg 3]
            if {[odax::libparse::attr $b related_pin] ne $in} { continue }
            set when "-"
            if {[odax::libparse::has_attr $b when]} { set when [odax::libparse::attr $b when] }
            if {$withwhen && $when eq "-"} { continue }
            foreach {grp edge} {cell_rise rise cell_fall fall} {
                set t [odax::libparse::find $b group $grp]
                if {[llength $t] != 1} { error "no $grp for $in->$out" }
                lappend res [list $when $edge [odax::libparse::at [odax::libparse::table [lindex $t 0]] $slew $load]]
            }
        }
    }
    if {$res eq ""} { error "no arc $in -> $out" }
    return $res
}

# Leakage for an input state (dict pin -> 0/1), with outputs from the
# cell's function: the `when` entry that holds in that state.
proc odax::report::leak_in_state {body state} {
    set vals $state
    foreach p [odax::libparse::find $body group pin] {
        set pb [lindex $p 3]
        if {[odax::libparse::has_attr $pb function]} {
            dict set vals [lindex $p 2 0] [eval_bool [odax::libparse::attr $pb function] $state]
        }
    }
    set hits {}
    foreach l [odax::libparse::find $body group leakage_power] {
        set lb [lindex $l 3]
        if {![odax::libparse::has_attr $lb when]} { continue }
        if {[eval_bool [odax::libparse::attr $lb when] $vals]} {
            lappend hits [odax::libparse::attr $lb value]
        }
    }
    if {[llength $hits] != 1} { error "[llength $hits] leakage entries hold in state $state" }
    return [lindex $hits 0]
}

# SIZE of a MACRO in a LEF file, read line by line.
proc odax::report::lef_area {leffile cell} {
    odax::need_file $leffile
    set in 0
    foreach line [split [odax::read_file $leffile] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[lindex $w 0] eq "MACRO"} { set in [expr {[lindex $w 1] eq $cell}]; continue }
        if {$in && [lindex $w 0] eq "SIZE" && [lindex $w 2] eq "BY"} {
            return [list [lindex $w 1] [lindex $w 3]]
        }
        if {$in && [lindex $w 0] eq "END" && [lindex $w 1] eq $cell} { break }
    }
    error "no SIZE for $cell in $leffile"
}

# Number of MOS devices in a .SUBCKT of a CDL file, read line by line.
proc odax::report::cdl_devices {cdlfile cell} {
    odax::need_file $cdlfile
    set in 0; set n 0; set found 0
    foreach line [split [odax::read_file $cdlfile] \n] {
        set w [regexp -all -inline {\S+} $line]
        set k [string toupper [lindex $w 0]]
        if {$k eq ".SUBCKT"} { set in [expr {[lindex $w 1] eq $cell}]; if {$in} { set found 1 }; continue }
        if {$k eq ".ENDS"} { if {$in} break; continue }
        if {$in && [regexp -nocase {^[MX]} $k] && [regexp {\msg13_(lv|hv)_(nmos|pmos)\M} $line]} { incr n }
    }
    if {!$found} { error "no subckt $cell in $cdlfile" }
    return $n
}

proc odax::report::git_head {} {
    if {[catch {exec git -C [odax::root] rev-parse --short=12 HEAD} h]} {
        error "not in a git checkout: cannot name the commit"
    }
    if {[catch {exec git -C [odax::root] status --porcelain -- lib lef cdl cells} dirty]} { set dirty "" }
    if {$dirty ne ""} { append h " (with uncommitted changes to lib/, lef/, cdl/ or cells/)" }
    return $h
}

proc odax::report::fmt {x {digits 1}} { format "%.${digits}f" $x }

proc odax::report::main {args} {
    set cell [lindex $args 0]
    if {$cell ne "odax_ha_1"} { odax::fail "report is built for odax_ha_1 only (got '$cell')" }
    odax::check_cell $cell
    set dest [file join [odax::root] docs spine.md]
    if {[lindex $args 1] eq "-out"} { set dest [lindex $args 2] }
    set root [odax::root]
    set kitref [file join [odax::pdk] libs.ref sg13g2_stdcell]
    set slew [odax::spec char report_slew]
    set load [odax::spec char report_load]
    set kitcells [odax::spec kit_equivalent $cell]
    set head [git_head]

    lassign [lef_area [file join $root lef $cell.lef] $cell] w h
    set kw 0
    foreach k $kitcells {
        lassign [lef_area [file join $kitref lef sg13g2_stdcell.lef] $k] kwk kh
        set kw [expr {$kw + $kwk}]
    }
    set nt [cdl_devices [file join $root cells $cell $cell.cdl] $cell]
    set knt 0
    foreach k $kitcells { incr knt [cdl_devices [file join $kitref cdl sg13g2_stdcell.cdl] $k] }

    set L {}
    lappend L "# Spine report: odax_ha_1 beside its kit-built equivalent" ""
    lappend L "Made by \`tclsh bin/odax.tcl report odax_ha_1\` on the tree of commit $head."
    lappend L "It reads, and does not simulate: lef/odax_ha_1.lef (area), cells/odax_ha_1/odax_ha_1.cdl"
    lappend L "(transistor count), lib/odax_<corner>.lib (delays and leakage, written by"
    lappend L "\`tclsh bin/odax.tcl char -corner <corner>\` from the Magic netlist with parasitics),"
    lappend L "and for the kit-built equivalent ([join $kitcells { + }]) the kit's sg13g2_stdcell"
    lappend L "LEF, CDL and Liberty files. The kit-built equivalent's figures are the kit's own"
    lappend L "characterisation, not a simulation run here. tests/test_95_report.tcl checks that"
    lappend L "the figures below equal the committed files."
    lappend L ""
    lappend L "## Area and devices" ""
    lappend L "| | odax_ha_1 | [join $kitcells { + }] |" "|---|---|---|"
    lappend L "| width x height (um) | [format %.2f $w] x [format %.2f $h] | [format %.2f $kw] x [format %.2f $h] |"
    lappend L "| area (um2) | [format %.4f [expr {$w * $h}]] | [format %.4f [expr {$kw * $h}]] |"
    lappend L "| sites (0.48 um) | [expr {round($w / 0.48)}] | [expr {round($kw / 0.48)}] |"
    lappend L "| transistors | $nt | $knt |"
    lappend L ""

    foreach corner [odax::spec ci_corners] {
        set ln [odax::libname $corner]
        set olib [file join $root lib odax_$ln.lib]
        set klib [file join $kitref lib sg13g2_stdcell_$ln.lib]
        set ob [cell_body $olib $cell]
        set kb {}
        foreach k $kitcells { dict set kb $k [cell_body $klib $k] }
        lappend L "## Delays at the $corner corner ($ln), slew $slew ns, load $load pF" ""
        lappend L "Delay in ns from the Liberty tables at that exact point (50 % to 50 %)."
        lappend L "The kit-built S comes from [lindex $kitcells 0] (pin X), CO from [lindex $kitcells 1] (pin X)." ""
        lappend L "| arc | when | odax rise | odax fall | kit rise | kit fall |" "|---|---|---|---|---|---|"
        foreach {out kcell} [list S [lindex $kitcells 0] CO [lindex $kitcells 1]] {
            foreach in {A B} {
                set oa [arcs $ob $in $out $slew $load]
                set ka [arcs [dict get $kb $kcell] $in X $slew $load]
                set whens [lsort -unique [lmap a $oa {lindex $a 0}]]
                foreach wh $whens {
                    set r {}; set f {}; set kr "-"; set kf "-"
                    foreach a $oa { if {[lindex $a 0] eq $wh} { dict set v [lindex $a 1] [lindex $a 2] } }
                    foreach a $ka { if {[lindex $a 0] eq $wh} { dict set kv [lindex $a 1] [lindex $a 2] } }
                    set kr [expr {[info exists kv] ? [format %.4f [dict get $kv rise]] : "-"}]
                    set kf [expr {[info exists kv] ? [format %.4f [dict get $kv fall]] : "-"}]
                    lappend L "| $in -> $out | $wh | [format %.4f [dict get $v rise]] | [format %.4f [dict get $v fall]] | $kr | $kf |"
                    unset -nocomplain v kv
                }
                set ow [worst [lmap a $oa {list "[lindex $a 0] [lindex $a 1]" [lindex $a 2]}]]
                set kwst [worst [lmap a $ka {list "[lindex $a 0] [lindex $a 1]" [lindex $a 2]}]]
                dict set worsts $corner $in$out [list $ow $kwst]
            }
        }
        lappend L "" "Worst delay per arc (greatest over its when-states and both edges):" ""
        lappend L "| arc | odax_ha_1 | kit-built |" "|---|---|---|"
        foreach {in out} {A S B S A CO B CO} {
            lassign [dict get $worsts $corner $in$out] ow kwst
            lappend L "| $in -> $out | [format %.4f [lindex $ow 1]] ([lindex $ow 0]) | [format %.4f [lindex $kwst 1]] ([lindex $kwst 0]) |"
        }
        lappend L "" "Leakage per input state (pW; the kit-built figure is the sum of its two cells):" ""
        lappend L "| A B | odax_ha_1 | kit-built |" "|---|---|---|"
        set osum 0.0; set ksum 0.0
        foreach {a b} {0 0 0 1 1 0 1 1} {
            set st [dict create A $a B $b]
            set ol [leak_in_state $ob $st]
            set kl 0.0
            foreach k $kitcells { set kl [expr {$kl + [leak_in_state [dict get $kb $k] $st]}] }
            lappend L "| $a $b | [format %.3f $ol] | [format %.3f $kl] |"
            set osum [expr {$osum + $ol}]; set ksum [expr {$ksum + $kl}]
        }
        lappend L "| mean | [format %.3f [expr {$osum / 4}]] | [format %.3f [expr {$ksum / 4}]] |" ""
    }
    lappend L "## Not in this report" ""
    lappend L "Energy per transition and the fast corner are not reported here yet (UNMET.md)."
    set tmp [file join [odax::build report] spine.md]
    odax::write_file $tmp "[join $L \n]\n"
    file mkdir [file dirname $dest]
    file copy -force $tmp $dest
    puts "report: wrote $dest"
}
