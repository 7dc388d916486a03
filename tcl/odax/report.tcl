# Step `report`: the datasheet of a drawn cell beside its kit-built
# equivalent, docs/<cell>.md.  Usage:
#   tclsh bin/odax.tcl report <cell> ?-out FILE?
#
# Read: area (LEF SIZE) from lef/<cell>.lef and, for the kit-built
# equivalent, the kit's sg13g2_stdcell LEF (its cells abutted in one row);
# transistors from cells/<cell>/<cell>.cdl and the kit's CDL; the arcs (each
# input -> output, each `when`) and, for comparison, the delays, internal
# energies and leakage at the report point from lib/odax_<corner>.lib.
# Simulated (tcl/odax/datasheet.tcl, on the procs of tcl/odax/char.tcl):
# delay of every arc, energy per transition and static current per input
# state, at the specification's report slew and load, at each CI corner,
# for the cell (its netlist with parasitics from `odax.tcl views <cell>`)
# and for the kit-built equivalent (specification `kit_equivalent`, the
# kit's SPICE netlists) through the same bench; energy per transition also
# for the peer that the specification's `datasheet_peer` names, if any (its
# netlist with parasitics).  Static current per input state at every
# temperature of the specification's `temps` and the corner's own, at each
# CI corner, for the cell, the peer and the kit-built equivalent: one
# operating-point session a corner (datasheet.tcl, static_deck).
#
# The step fails, and writes the datasheet only to build/report/<cell>.md,
# when a simulated figure of the cell lies outside the specification's
# tolerance of its Liberty file (the Liberty would then be stale), or when
# the Liberty's arcs and the bench's differ.  Every input is checked before
# the first simulation; a missing one is a one-line error naming it.
source [file join [file dirname [info script]] libparse.tcl]
source [file join [file dirname [info script]] datasheet.tcl]

namespace eval odax::report {}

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

# The state of greatest magnitude of a dict <input pattern> -> value ->
# {pattern value} (the value keeps its sign).  Ties keep the first.
proc odax::report::greatest_state {d} {
    set w [worst [lmap {k v} $d {list $k [expr {abs($v)}]}]]
    return [list [lindex $w 0] [dict get $d [lindex $w 0]]]
}

# Greatest delay of each input -> output pair over its states and both
# output edges.  delay: dict {out in state} -> {rise ns fall ns}.  Returns
# dict {in out} -> {{state edge} ns}.
proc odax::report::greatest_per_arc {delay} {
    set pairs {}
    dict for {k v} $delay {
        lassign $k o x st
        dict for {e d} $v { dict lappend pairs [list $x $o] [list [list $st $e] $d] }
    }
    set out {}
    dict for {k p} $pairs { dict set out $k [worst $p] }
    return $out
}

# The body of a cell group of a Liberty file; corner names the char run
# that writes the file, for the error of a file without the cell.
proc odax::report::cell_body {libfile cell {corner {}}} {
    odax::need_file $libfile
    set txt [odax::read_file $libfile]
    if {[catch {odax::libparse::cell_text $txt $cell} ct]} {
        set hint [expr {$corner ne "" ? " (run: tclsh bin/odax.tcl char -corner $corner)" : ""}]
        odax::fail "Liberty $libfile has no cell $cell$hint"
    }
    if {[catch {lindex [odax::libparse::parse $ct] 0} g]} {
        odax::fail "cannot read cell $cell in $libfile: $g"
    }
    return [lindex $g 3]
}

# The cell's figures in a Liberty file at (slew, load), keyed as the
# bench's (odax::datasheet::figures): delay and eint {out in state} ->
# {rise fall} (ns; fJ of internal energy), leak <input pattern> -> pW.
proc odax::report::lib_figures {libfile cell slew load {corner {}}} {
    set body [cell_body $libfile $cell $corner]
    set sc [odax::spec cells $cell]
    set cd [dict create inputs [dict get $sc inputs] functions [dict get $sc function]]
    set res [dict create delay {} eint {} leak {}]
    if {[catch {
        foreach o [dict get $sc outputs] {
            set pg [lsearch -inline -index 2 -exact [odax::libparse::find $body group pin] $o]
            if {$pg eq ""} { error "no pin $o" }
            foreach {grp kinds what} {timing {cell_rise cell_fall} delay internal_power {rise_power fall_power} eint} {
                foreach tg [odax::libparse::find [lindex $pg 3] group $grp] {
                    set b [lindex $tg 3]
                    set x [odax::libparse::attr $b related_pin]
                    set w [expr {[odax::libparse::has_attr $b when] ? [odax::libparse::attr $b when] : ""}]
                    set key [list $o $x [odax::datasheet::arc_state $cd $o $x $w]]
                    if {[dict exists $res $what $key]} { error "$grp $x -> $o for state [lindex $key 2] given twice" }
                    foreach k $kinds e {rise fall} {
                        set t [odax::libparse::find $b group $k]
                        if {[llength $t] != 1} { error "[llength $t] $k tables in $grp $x -> $o ($w)" }
                        set v [odax::libparse::at [odax::libparse::table [lindex $t 0]] $slew $load]
                        if {$what eq "eint"} { set v [expr {$v * 1000.0}] }
                        dict set res $what $key $e $v
                    }
                }
            }
        }
        foreach lg [odax::libparse::find $body group leakage_power] {
            set b [lindex $lg 3]
            if {![odax::libparse::has_attr $b when]} { continue }
            set st [odax::char::when_state [odax::libparse::attr $b when]]
            set bits ""
            foreach x [dict get $sc inputs] {
                if {![dict exists $st $x]} { error "leakage when '[odax::libparse::attr $b when]' does not name $x" }
                append bits [dict get $st $x]
            }
            if {[dict exists $res leak $bits]} { error "two leakage entries for inputs $bits" }
            dict set res leak $bits [odax::libparse::attr $b value]
        }
    } msg]} {
        odax::fail "Liberty $libfile, cell $cell: $msg"
    }
    return $res
}

# Disagreements of the bench's figures of the cell with its Liberty's:
# a list of one-line texts (empty: all within the specification's
# tolerance).  delay: |bench - Liberty| within the larger of resim_rel of
# the Liberty figure and resim_abs_ns; internal energy: resim_energy_rel of
# the bench figure, at least liberty_abs energy; leakage: leak_rel of the
# bench figure, at least liberty_abs leakage.  An arc or state on one side
# only is a disagreement.
proc odax::report::disagreements {bench lib tol} {
    set out {}
    set eabs [expr {[dict get $tol liberty_abs energy] * 1000.0}]
    set labs [dict get $tol liberty_abs leakage]
    foreach what {delay eint} {
        set keys [lsort -unique [concat [dict keys [dict get $bench $what]] [dict keys [dict get $lib $what]]]]
        foreach k $keys {
            lassign $k o x st
            set lbl "[expr {$what eq {delay} ? {delay} : {internal energy}}] $x -> $o when $st"
            if {![dict exists $bench $what $k]} { lappend out "$lbl: in the Liberty, not simulated"; continue }
            if {![dict exists $lib $what $k]} { lappend out "$lbl: simulated, not in the Liberty"; continue }
            foreach e {rise fall} {
                set b [dict get $bench $what $k $e]
                set l [dict get $lib $what $k $e]
                if {$what eq "delay"} {
                    set lim [expr {max([dict get $tol resim_rel] * abs($l), [dict get $tol resim_abs_ns])}]
                    set unit ns
                } else {
                    set lim [expr {max([dict get $tol resim_energy_rel] * abs($b), $eabs)}]
                    set unit fJ
                }
                if {abs($b - $l) > $lim} {
                    lappend out [format "%s, output %s: bench %.4f %s, Liberty %.4f %s (limit %.4f)" $lbl $e $b $unit $l $unit $lim]
                }
            }
        }
    }
    set bl {}
    dict for {bits s} [dict get $bench static] { dict set bl $bits [dict get $s leak] }
    foreach bits [lsort -unique [concat [dict keys $bl] [dict keys [dict get $lib leak]]]] {
        if {![dict exists $bl $bits] || ![dict exists $lib leak $bits]} {
            lappend out "leakage at inputs $bits: on one side only"
            continue
        }
        set b [dict get $bl $bits]
        set l [dict get $lib leak $bits]
        set lim [expr {max([dict get $tol leak_rel] * abs($b), $labs)}]
        if {abs($b - $l) > $lim} {
            lappend out [format "leakage at inputs %s: bench %.3f pW, Liberty %.3f pW (limit %.3f)" $bits $b $l $lim]
        }
    }
    return $out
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
    odax::fail "no SIZE for $cell in $leffile"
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
    if {!$found} { odax::fail "no subckt $cell in $cdlfile" }
    return $n
}

# The commit of the tree, with a note when the files that the datasheet
# depends on differ from it.
proc odax::report::git_head {cell {peer {}}} {
    if {[catch {exec git -C [odax::root] rev-parse --short=12 HEAD} h]} {
        odax::fail "not in a git checkout: cannot name the commit"
    }
    set paths [list lib lef/$cell.lef cells/$cell spec tcl/odax]
    if {$peer ne ""} { lappend paths cells/$peer }
    if {[catch {exec git -C [odax::root] status --porcelain -- {*}$paths} st]} {
        odax::fail "git status failed: cannot tell whether the tree differs from its commit"
    }
    set changed {}
    foreach l [split $st \n] {
        if {[string trim $l] ne ""} { lappend changed [string range $l 3 end] }
    }
    if {[llength $changed]} { append h " with uncommitted changes to [join $changed {, }]" }
    return $h
}

proc odax::report::parse_args {argv} {
    set usage "usage: report <cell> ?-out FILE?"
    set argv [lassign $argv cell]
    if {$cell eq "" || [string index $cell 0] eq "-"} { odax::fail "report needs a cell ($usage)" }
    set out ""
    while {[llength $argv]} {
        set argv [lassign $argv opt]
        switch -- $opt {
            -out {
                if {![llength $argv]} { odax::fail "option -out needs a file name" }
                set argv [lassign $argv out]
            }
            default { odax::fail "unknown option for report: $opt ($usage)" }
        }
    }
    return [dict create cell $cell out $out]
}

proc odax::report::f4 {x} { format %.4f $x }
proc odax::report::f2 {x} { format %.2f $x }
proc odax::report::f1 {x} { format %.1f $x }

proc odax::report::main {args} {
    set t0 [clock milliseconds]
    set o [parse_args $args]
    set cell [dict get $o cell]
    odax::check_cell $cell
    set root [odax::root]
    set dest [dict get $o out]
    if {$dest eq ""} { set dest [file join $root docs $cell.md] }
    set cmd "tclsh bin/odax.tcl report $cell"
    if {[dict get $o out] ne ""} { append cmd " -out [dict get $o out]" }
    set sc [odax::spec cells $cell]
    set ins [dict get $sc inputs]
    set outs [dict get $sc outputs]
    set slew [odax::spec char report_slew]
    set load [odax::spec char report_load]
    set corners [odax::spec ci_corners]
    set tol [odax::spec tolerance]

    # every input before the first simulation
    set pex [file join $root build cells $cell ${cell}_pex.spice]
    if {![file isfile $pex]} {
        odax::fail "missing netlist with parasitics: $pex (run: tclsh bin/odax.tcl views $cell)"
    }
    set lef [file join $root lef $cell.lef]
    set cdl [file join $root cells $cell $cell.cdl]
    odax::need_file $lef $cdl
    set peer [odax::datasheet::peer $cell]
    if {$peer ne ""} {
        set ppex [file join $root build cells $peer ${peer}_pex.spice]
        if {![file isfile $ppex]} {
            odax::fail "missing netlist with parasitics of $peer, the specification's datasheet_peer of $cell: $ppex (run: tclsh bin/odax.tcl views $peer)"
        }
    }
    set libs {}
    foreach corner $corners {
        set lf [file join $root lib odax_[odax::libname $corner].lib]
        odax::need_file $lf
        dict set libs $corner [lib_figures $lf $cell $slew $load $corner]
    }
    set kf [odax::datasheet::kit_files]
    set eq [odax::datasheet::equivalent $cell [dict get $kf cdl]]
    set kname ${cell}_kit
    set head [git_head $cell $peer]

    # area and devices
    lassign [lef_area $lef $cell] w h
    set kw 0.0
    set knt 0
    set kcs [lmap {i d} $eq {lindex $d 0}]
    foreach kc $kcs {
        lassign [lef_area [dict get $kf lef] $kc] kwk khk
        if {abs($khk - $h) > 1e-6} { odax::fail "kit cell $kc is $khk um high, $cell $h um" }
        set kw [expr {$kw + $kwk}]
        incr knt [cdl_devices [dict get $kf cdl] $kc]
    }
    set nt [cdl_devices $cdl $cell]
    set site [odax::spec row site_width]

    # the bench
    set rd [file join [odax::build report] $cell]
    set knet [file join [odax::build report] ${cell}_kit.spice]
    odax::write_file $knet [odax::datasheet::equivalent_netlist $cell $eq [dict get $kf spice] $kname]
    set sides [dict create odax [dict create name $cell netlist $pex]]
    if {$peer ne ""} { dict set sides peer [dict create name $peer netlist $ppex] }
    dict set sides kit [dict create name $kname netlist $knet]
    set labels [dict create odax $cell peer $peer kit kit-built]
    set res [odax::datasheet::run $cell $corners $sides $rd [odax::cpus] 1]

    set L {}
    lappend L "# $cell datasheet" ""
    lappend L "Made by \`$cmd\` on the tree of commit $head."
    lappend L ""
    if {$peer ne ""} {
        lappend L "$cell beside $peer, the drawn cell of the same function that the specification's"
        lappend L "\`datasheet_peer\` entry names for it (in energy per transition and static current), and"
        lappend L "beside its kit-built equivalent, a netlist of the kit's sg13g2_stdcell cells with the same"
        lappend L "ports, wired as the specification's \`kit_equivalent\` entry says:"
    } else {
        lappend L "$cell beside its kit-built equivalent, a netlist of the kit's sg13g2_stdcell cells"
        lappend L "with the same ports, wired as the specification's \`kit_equivalent\` entry says:"
    }
    lappend L "" "\`\`\`"
    dict for {inst d} $eq {
        lassign $d kc map
        set conn {}
        dict for {p n} $map { lappend conn "$p=$n" }
        lappend L "$inst $kc [join $conn { }]"
    }
    lappend L "\`\`\`" ""
    lappend L "Area and transistors are read from lef/$cell.lef and cells/$cell/$cell.cdl, and for the"
    lappend L "kit-built equivalent from the kit's sg13g2_stdcell LEF and CDL (its cells side by side in"
    lappend L "one row, no routing). Every delay, energy and static current below was simulated by the"
    lappend L "command above with ngspice and the kit's models (cornerMOSlv.lib), every side through the"
    lappend L "same bench (tcl/odax/datasheet.tcl on the procs of tcl/odax/char.tcl, its default mode),"
    lappend L "one ngspice session a side and corner, one for each corner's input shaping stage and one"
    lappend L "a corner for the static current at every temperature (run folders"
    lappend L "build/report/$cell/<corner>/):"
    lappend L "- $cell: the netlist with parasitics that \`tclsh bin/odax.tcl views $cell\` extracts from the"
    lappend L "  layout (build/cells/$cell/${cell}_pex.spice);"
    if {$peer ne ""} {
        lappend L "- $peer: its netlist with parasitics, made the same way (build/cells/$peer/${peer}_pex.spice);"
    }
    lappend L "- kit-built: the kit's SPICE netlists of its cells (libs.ref/sg13g2_stdcell/spice/"
    lappend L "  sg13g2_stdcell.spice: schematic devices with their diffusion areas, no wiring parasitics)."
    lappend L ""
    lappend L "Bench, at every corner: input edges from char's shaping stage (two inverters of kit _1"
    lappend L "sizes), time-scaled to a 20-80 % time of the specification's report slew, $slew ns; the report"
    lappend L "load, $load pF, on every output. Each single-input change from each state of the other"
    lappend L "inputs is simulated, rising and falling, with the outputs settled at the end of its window."
    lappend L "- Delay: input at 50 % of VDD to output at 50 %; rise and fall name the output's edge."
    set win [odax::char::window [odax::datasheet::context [lindex $corners 0]] $slew $load]
    lappend L "- Energy per transition: for one input edge, the energy drawn from VDD over char's window for"
    lappend L "  that edge (about [format %.2f $win] ns from the edge's start at the report point),"
    lappend L "  VDD times the charge that the VDD source gives, the load's charging included (a rising output"
    lappend L "  takes about C_load x VDD^2 from VDD, a falling one none). Internal energy: the Liberty's"
    lappend L "  convention (tcl/odax/char.tcl), VDD times the mean of the charge from VDD and the charge into"
    lappend L "  VSS, less VDD x C_load x swing / 2 for each output that switches, summed over those outputs."
    lappend L "- Static current: the current into the VDD pin at a DC operating point (.op) with the inputs"
    lappend L "  held at each state, in pA. Leakage power: the Liberty's convention, the power of the VDD"
    lappend L "  source and of the inputs held high (their gate leakage), in pW."
    set tl [join [lmap c $corners {string cat "$c: " [join [odax::datasheet::static_temps $c] {, }]}] {; }]
    lappend L "- Static current per temperature: the current out of the VDD source only, in pA, at a DC"
    lappend L "  operating point (.op) of each input state, the inputs held at 0 or VDD by ideal voltage"
    lappend L "  sources (their currents, the gate leakage that inputs held high feed, not counted), the"
    lappend L "  outputs open; at each temperature of the specification's \`temps\` and the corner's own"
    lappend L "  ($tl C)."
    lappend L "  One session a corner holds one instance of every side, each with its own VDD and input"
    lappend L "  sources, and runs the operating point at each temperature in turn (\`option temp\`) and each"
    lappend L "  input state (the input sources set with \`alter\`). The \`static\` step (tcl/odax/static.tcl)"
    lappend L "  judges the same current, from a deck of its own, against the specification's static_current"
    lappend L "  limits. Greatest: the state of greatest magnitude."
    lappend L "- Liberty columns: lib/odax_<corner>.lib (\`tclsh bin/odax.tcl char -corner <corner>\`) read at"
    lappend L "  the report point. The step fails when a simulated figure of $cell lies outside the"
    lappend L "  specification's tolerance of it (delay: the larger of [expr {[dict get $tol resim_rel] * 100}] % and [dict get $tol resim_abs_ns] ns; internal energy:"
    lappend L "  [expr {[dict get $tol resim_energy_rel] * 100}] %; leakage: [expr {[dict get $tol leak_rel] * 100}] %); @VERDICT@"
    lappend L ""
    lappend L "## Area and devices" ""
    lappend L "| | $cell | kit-built ([join $kcs { + }]) |" "|---|---|---|"
    lappend L "| width x height (um) | [f2 $w] x [f2 $h] | [f2 $kw] x [f2 $h] |"
    lappend L "| area (um2) | [format %.4f [expr {$w * $h}]] | [format %.4f [expr {$kw * $h}]] |"
    lappend L "| sites ($site um) | [expr {round($w / $site)}] | [expr {round($kw / $site)}] |"
    lappend L "| transistors | $nt | $knt |"
    lappend L ""

    set bad {}
    foreach corner $corners {
        set c [odax::check_corner $corner]
        set ln [odax::libname $corner]
        set ob [dict get $res $corner odax]
        set kb [dict get $res $corner kit]
        set lb [dict get $libs $corner]
        foreach d [disagreements $ob $lb $tol] { lappend bad "$corner: $d" }
        set kd [dict get $kb delay]
        set od [dict get $ob delay]
        if {[lsort [dict keys $kd]] ne [lsort [dict keys $od]]} {
            odax::fail "$corner: the kit-built equivalent's arcs differ from the cell's"
        }
        lappend L "## $corner corner ($ln: [dict get $c model], [dict get $c vdd] V, [dict get $c temp] C)" ""
        lappend L "### Delay (ns), slew $slew ns, load $load pF" ""
        lappend L "Every arc of lib/odax_$ln.lib; \`when\`: the state of the other inputs of the outputs that the"
        lappend L "input feeds, the rest held low (an arc without a \`when\` in the Liberty is shown with the one"
        lappend L "state that makes it switch)." ""
        lappend L "| arc | when | $cell rise | $cell fall | kit-built rise | kit-built fall | Liberty rise | Liberty fall |"
        lappend L "|---|---|---|---|---|---|---|---|"
        foreach x $ins {
            foreach out $outs {
                foreach k [dict keys [dict get $lb delay]] {
                    lassign $k ko kx st
                    if {$ko ne $out || $kx ne $x} { continue }
                    set row "| $x -> $out | $st |"
                    foreach src [list $od $kd [dict get $lb delay]] {
                        foreach e {rise fall} { append row " [f4 [dict get $src $k $e]] |" }
                    }
                    lappend L $row
                }
            }
        }
        lappend L "" "Greatest delay of each arc over its states and both output edges:" ""
        lappend L "| arc | $cell | kit-built |" "|---|---|---|"
        set og [greatest_per_arc $od]
        set kg [greatest_per_arc $kd]
        foreach x $ins {
            foreach out $outs {
                if {![dict exists $og [list $x $out]]} { continue }
                set row "| $x -> $out |"
                foreach g [list $og $kg] {
                    lassign [dict get $g [list $x $out]] lbl d
                    append row " [f4 $d] ([lindex $lbl 0], [lindex $lbl 1]) |"
                }
                lappend L $row
            }
        }
        lappend L "" "### Energy per transition (fJ), slew $slew ns, load $load pF" ""
        set es [dict keys $sides]
        set hd "| input edge | other inputs | outputs |"
        foreach what {"from VDD" internal} {
            foreach sd $es { append hd " [dict get $labels $sd] $what |" }
        }
        lappend L "$hd Liberty internal |"
        lappend L "|[string repeat ---| [expr {4 + 2 * [llength $es]}]]"
        set sums [lrepeat [expr {2 * [llength $es]}] 0.0]
        set n 0
        foreach eo [dict get $ob edges] {
            set byside [dict create odax $eo]
            foreach sd $es {
                if {$sd eq "odax"} { continue }
                set ek {}
                foreach e [dict get $res $corner $sd edges] {
                    if {[dict get $e in] eq [dict get $eo in] && [dict get $e state] eq [dict get $eo state] && [dict get $e edge] eq [dict get $eo edge]} { set ek $e }
                }
                if {$ek eq "" || [dict get $ek outputs] ne [dict get $eo outputs]} {
                    set who [expr {$sd eq "kit" ? "the kit-built equivalent" : "the peer $peer"}]
                    odax::fail "$corner: $who has no input edge like the cell's [dict get $eo in] [dict get $eo edge] when [dict get $eo state]"
                }
                dict set byside $sd $ek
            }
            set li 0.0
            set x [dict get $eo in]
            foreach {oo oe} [dict get $eo outputs] {
                set li [expr {$li + [dict get $lb eint [list $oo $x [dict get $eo state]] $oe]}]
            }
            set outtxt [join [lmap {oo oe} [dict get $eo outputs] {string cat "$oo $oe"}] {, }]
            set vals {}
            foreach k {evdd eint} {
                foreach sd $es { lappend vals [dict get $byside $sd $k] }
            }
            lappend L "| $x [dict get $eo edge] | [dict get $eo state] | $outtxt | [join [lmap v $vals {f2 $v}] { | }] | [f2 $li] |"
            set sums [lmap s $sums v $vals {expr {$s + $v}}]
            incr n
        }
        lappend L "| mean of the $n edges | | | [join [lmap s $sums {f2 [expr {$s / $n}]}] { | }] | |"
        lappend L "" "### Static current, at the operating point of each input state" ""
        lappend L "| [join $ins { }] | $cell I(VDD) pA | kit-built I(VDD) pA | $cell leakage pW | kit-built leakage pW | Liberty leakage pW |"
        lappend L "|---|---|---|---|---|---|"
        set sums {0.0 0.0 0.0 0.0 0.0}
        set n 0
        dict for {bits s} [dict get $ob static] {
            set ks [dict get $kb static $bits]
            set vals [list [dict get $s ivdd] [dict get $ks ivdd] [dict get $s leak] [dict get $ks leak] [dict get $lb leak $bits]]
            lappend L "| [join [split $bits {}] { }] | [join [lmap v $vals {f1 $v}] { | }] |"
            set sums [lmap a $sums v $vals {expr {$a + $v}}]
            incr n
        }
        lappend L "| mean | [join [lmap a $sums {f1 [expr {$a / $n}]}] { | }] |" ""
        set stt [dict get $res $corner statict]
        set temps [odax::datasheet::static_temps $corner]
        lappend L "### Static current per input state and temperature (pA), $corner models, [dict get $c vdd] V" ""
        lappend L "Current out of the VDD source at the operating point; inputs held by ideal sources, outputs open."
        lappend L ""
        set hd "| [join $ins { }] |"
        foreach t $temps {
            foreach sd [dict keys $sides] { append hd " $t C [dict get $labels $sd] |" }
        }
        lappend L $hd "|[string repeat ---| [expr {1 + [llength $temps] * [dict size $sides]}]]"
        set bitsl [dict keys [dict get $stt [lindex $temps 0] odax]]
        foreach bits $bitsl {
            set row "| [join [split $bits {}] { }] |"
            foreach t $temps {
                foreach sd [dict keys $sides] { append row " [f1 [dict get $stt $t $sd $bits]] |" }
            }
            lappend L $row
        }
        set grow "| greatest (state) |"
        set mrow "| mean |"
        foreach t $temps {
            foreach sd [dict keys $sides] {
                set d [dict get $stt $t $sd]
                lassign [greatest_state $d] gb gv
                append grow " [f1 $gv] ($gb) |"
                set sum 0.0
                dict for {b v} $d { set sum [expr {$sum + $v}] }
                append mrow " [f1 [expr {$sum / [dict size $d]}]] |"
            }
        }
        lappend L $grow $mrow ""
    }
    lappend L "## Not in this datasheet" ""
    lappend L "- The fast corner: not characterised yet (on the unmet list)."
    lappend L "- Input capacitance: not given here; the Liberty has the cell's."
    lappend L "- The kit-built equivalent's wiring between its cells: not extracted (the kit's SPICE"
    lappend L "  netlists carry no parasitics, and no layout of the equivalent is drawn), while $cell's"
    lappend L "  netlist holds its own wiring."
    lappend L "- Static current per temperature at temperatures other than the corner's own is not compared"
    lappend L "  with a Liberty file (none is written for them)."
    if {$peer ne ""} {
        lappend L "- $peer's area, transistors and delays: in its own datasheet (docs/$peer.md); here it"
        lappend L "  stands beside $cell in energy per transition and static current only."
    }

    set verdict [expr {[llength $bad] ? "[llength $bad] did in this run, and the step failed." : "none did in this run."}]
    set tmp [file join [odax::build report] $cell.md]
    odax::write_file $tmp [string map [list @VERDICT@ $verdict] "[join $L \n]\n"]
    if {[llength $bad]} {
        odax::fail "[llength $bad] simulated figures of $cell lie outside the tolerance of its Liberty (first: [lindex $bad 0]); rerun char, or see $tmp"
    }
    file mkdir [file dirname $dest]
    file copy -force $tmp $dest
    foreach l [dict get $res summary] { puts "report: $l" }
    puts [format "report: wrote %s (%.1f s)" $dest [expr {([clock milliseconds] - $t0) / 1000.0}]]
}
