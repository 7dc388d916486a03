# odax views <cell>: Magic batch run (magic/views.tcl) that writes the GDS,
# the LVS netlist, two netlists of one parasitic extraction (R+C and C
# only, which pex_assemble joins into the netlist with parasitics) and the
# LEF of one cell into build/cells/<cell>/, then the committed views lef/<cell>.lef and
# cdl/odax.cdl.  Committed files are written only after every output has
# been found and read back; a failure leaves them as they were.
namespace eval odax::views {
    # Guard against a hung Magic run (seconds).  Not a limit of any check.
    variable magic_timeout 600
}

proc odax::views::main {args} {
    if {[llength $args] != 1} {
        odax::fail "usage: odax.tcl views <cell>"
    }
    set cell [odax::check_cell [lindex $args 0]]
    set out [build $cell]
    install $cell $out
    return $out
}

# The expected port order of a cell's .subckt: outputs, inputs (both in the
# specification's order), then VDD VSS.
proc odax::views::expected_ports {cell} {
    set c [odax::spec cells $cell]
    return [concat [dict get $c outputs] [dict get $c inputs] VDD VSS]
}

# Source files whose change makes the build outputs stale.
proc odax::views::sources {cell} {
    set r [odax::root]
    return [list \
        [file join $r cells $cell $cell.mag] \
        [file join $r magic views.tcl] \
        [file join $r tcl odax views.tcl]]
}

proc odax::views::outputs {cell} {
    set d [file join [odax::root] build cells $cell]
    set out {}
    foreach f [list $cell.gds ${cell}_lvs.spice ${cell}_pex.spice $cell.lef] {
        lappend out [file join $d $f]
    }
    return $out
}

# 1 when an output is missing or older than a source.
proc odax::views::stale {cell} {
    set newest 0
    foreach s [sources $cell] {
        if {![file exists $s]} { return 1 }
        set newest [expr {max($newest, [file mtime $s])}]
    }
    foreach o [outputs $cell] {
        if {![file isfile $o] || [file size $o] == 0} { return 1 }
        if {[file mtime $o] < $newest} { return 1 }
    }
    return 0
}

# The command that starts Magic in batch mode with the kit's rc file.
proc odax::views::magic_cmd {script} {
    variable magic_timeout
    odax::need_tool magic timeout
    set rc [file join [odax::pdk] libs.tech magic ihp-sg13g2.magicrc]
    odax::need_file $rc $script
    return [list timeout $magic_timeout magic -dnull -noconsole -rcfile $rc $script]
}

# Runs a Magic batch script with ODAX_* environment variables from envd;
# the script prints `marker` when it finished.  Fails on a non-zero exit,
# an ODAX-ERROR line, or a missing marker.
proc odax::views::run_magic {script log envd marker} {
    set cmd [magic_cmd $script]
    set saved {}
    foreach {k v} $envd {
        if {[info exists ::env($k)]} { dict set saved $k $::env($k) }
        set ::env($k) $v
    }
    set rc [catch {odax::run $log {*}$cmd < /dev/null} code]
    foreach {k v} $envd {
        if {[dict exists $saved $k]} { set ::env($k) [dict get $saved $k] } else { unset -nocomplain ::env($k) }
    }
    if {$rc} { odax::fail "magic did not run: $code" }
    set text [odax::read_file $log]
    if {[regexp -line {^ODAX-ERROR: (.*)$} $text -> why]} {
        odax::fail "magic [file tail $script] failed: $why (log $log)"
    }
    if {$code != 0} {
        odax::fail "magic [file tail $script] exited with code $code (log $log)"
    }
    if {![regexp -line "^$marker\$" $text]} {
        odax::fail "magic [file tail $script] stopped before its end (log $log)"
    }
}

# Port list of `.subckt name` in a SPICE/CDL text (continuation lines
# joined); fails when the subcircuit is not there.
proc odax::views::subckt_ports {text name {what netlist}} {
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        set w [regexp -inline -all {\S+} $line]
        if {[string tolower [lindex $w 0]] eq ".subckt" && [lindex $w 1] eq $name} {
            set ports {}
            foreach p [lrange $w 2 end] {
                if {[string match *=* $p]} { break }
                lappend ports $p
            }
            return $ports
        }
    }
    odax::fail "$what has no .subckt $name"
}

# Device lines (first word starting with `letter`) inside .subckt name.
proc odax::views::device_lines {text name letter} {
    regsub -all {\n\+} $text { } text
    set in 0
    set out {}
    foreach line [split $text \n] {
        set w [string tolower [lindex [regexp -inline -all {\S+} $line] 0]]
        if {$w eq ".subckt"} { set in [expr {[lindex $line 1] eq $name}]; continue }
        if {$w eq ".ends"} { set in 0; continue }
        if {$in && [string match -nocase "$letter*" $w]} { lappend out $line }
    }
    return $out
}

# A SPICE capacitance value in fF: Magic writes "0.19587f" or "0"; the
# suffixes a, f, p and n and plain farads are read, anything else fails.
proc odax::views::cap_ff {v} {
    if {[regexp -nocase {^([-+0-9.eE]+)([afpn]?)$} $v -> num suf] && [string is double -strict $num]} {
        set k [dict get {"" 1e15 a 1e-3 f 1.0 p 1e3 n 1e6} [string tolower $suf]]
        return [expr {$num * $k}]
    }
    odax::fail "unreadable capacitance value '$v'"
}

# The cards of `.subckt name` in a SPICE text (continuation lines joined),
# each as a list of words; fails when the subcircuit is not there.
proc odax::views::subckt_cards {text name {what netlist}} {
    regsub -all {\n\+} $text { } text
    set in 0
    set found 0
    set out {}
    foreach line [split $text \n] {
        set w [regexp -inline -all {\S+} $line]
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt"} { set in [expr {[lindex $w 1] eq $name}]; incr found $in; continue }
        if {$k eq ".ends"} { set in 0; continue }
        if {$in && [llength $w] && ![string match {[*$]*} $k]} { lappend out $w }
    }
    if {!$found} { odax::fail "$what has no .subckt $name" }
    return $out
}

# The capacitors of a netlist as {node1 node2 fF} (cards of `cards`).
proc odax::views::caps_of {cards what} {
    set out {}
    foreach w $cards {
        if {![string match -nocase C* [lindex $w 0]]} { continue }
        if {[llength $w] < 4} { odax::fail "$what: capacitor card with no value: [join $w]" }
        lappend out [list [lindex $w 1] [lindex $w 2] [cap_ff [lindex $w 3]]]
    }
    return $out
}

# Capacitors {a b value} in a fixed order: each with its two nodes sorted
# by name, then sorted by the first node, the second and the value.
proc odax::views::canon_caps {caps} {
    set out {}
    foreach c $caps {
        lassign $c a b v
        if {[string compare $a $b] > 0} { lassign [list $b $a] a b }
        lappend out [list $a $b $v]
    }
    return [lsort -index 0 [lsort -index 1 [lsort -real -index 2 $out]]]
}

# The nodes of the device (X, M), resistor and capacitor cards and ports.
proc odax::views::nodes_of {cards ports what} {
    set n [dict create]
    foreach p $ports { dict set n $p 1 }
    foreach w $cards {
        switch -glob -nocase -- [lindex $w 0] {
            X* - M* { set t [lrange $w 1 4] }
            R* - C* { set t [lrange $w 1 2] }
            default { odax::fail "$what: unexpected card [join $w]" }
        }
        foreach x $t { dict set n $x 1 }
    }
    return [dict keys $n]
}

# The net of a node of Magic's R+C netlist among the nets of its C-only
# netlist: the node itself, or the net whose sub-node it is (extresist
# names the pieces of net N, or of an unnamed net a_X_Y#, N.nK and N.tK).
# Fails when the node belongs to no net.
proc odax::views::net_of_node {node nets} {
    if {[dict exists $nets $node]} { return $node }
    if {[regexp {^(.+)\.[nt]\d+$} $node -> base]} {
        foreach b [list $base "$base#"] {
            if {[dict exists $nets $b]} { return $b }
        }
    }
    odax::fail "node $node of the R+C netlist lies on no net of the C netlist"
}

# The netlist with parasitics of a cell from Magic's two netlists of one
# extraction.  rc: extresist's resistor network (X devices on its
# sub-nodes, R cards) with the capacitors ext2spice writes beside it,
# which count capacitance twice: extresist turns each coupling capacitor
# into two capacitors to the substrate on its sub-nodes, ext2spice still
# writes the coupling capacitor, and a net whose sub-node keeps the net's
# name gets its own substrate capacitance twice.  cc: the same extraction
# without extresist, each capacitor once on whole nets.
# Kept from rc: every card but the capacitors.  The capacitors are cc's:
# a capacitor to `ground` (the substrate net, VSS) is spread over the
# sub-nodes of its other net in proportion to the substrate capacitance
# that rc gives each sub-node (equally when rc gives none); a coupling
# capacitor joins the two nets' hubs, each the node named as the net when
# there is one, else its sub-node of the greatest substrate capacitance.
# Fails on a node or net that the other netlist does not hold, and checks
# that each net's total capacitance is cc's.  Magic writes the capacitors
# of one extraction in an order (and each with its two nodes in an order)
# that changes from run to run; they are read in a fixed order here
# (canon_caps, the sub-nodes of a net sorted by name), so that one layout
# gives the same netlist text every time (ngspice's figures move in their
# last digits with the order of the cards).
proc odax::views::pex_assemble {rc cc cell {ground VSS}} {
    set rcc [subckt_cards $rc $cell "R+C netlist of $cell"]
    set ccc [subckt_cards $cc $cell "C netlist of $cell"]
    set ports [odax::subckt_ports $rc $cell]
    if {[odax::subckt_ports $cc $cell] ne $ports} {
        odax::fail "the R+C and C netlists of $cell have different ports"
    }
    if {$ground ni $ports} { odax::fail "$cell has no port $ground" }
    set nets [dict create]
    foreach x [nodes_of $ccc $ports "C netlist of $cell"] { dict set nets $x {} }
    # nodes of each net, and each node's substrate capacitance in rc
    set netof [dict create]
    set w [dict create]
    foreach x [nodes_of $rcc $ports "R+C netlist of $cell"] {
        set n [net_of_node $x $nets]
        dict set netof $x $n
        dict lappend nets $n $x
        dict set w $x 0.0
    }
    dict for {n xs} $nets {
        if {![llength $xs]} { odax::fail "net $n of the C netlist of $cell has no node in the R+C netlist" }
    }
    foreach c [canon_caps [caps_of $rcc "R+C netlist of $cell"]] {
        lassign $c a b v
        set na [dict get $netof $a]
        set nb [dict get $netof $b]
        if {$nb eq $ground && $na ne $ground} { dict set w $a [expr {[dict get $w $a] + $v}] }
        if {$na eq $ground && $nb ne $ground} { dict set w $b [expr {[dict get $w $b] + $v}] }
    }
    set hub [dict create]
    dict for {n xs} $nets {
        if {$n in $xs} { dict set hub $n $n; continue }
        set best {}
        foreach x [lsort $xs] {
            if {$best eq "" || [dict get $w $x] > [dict get $w $best]} { set best $x }
        }
        dict set hub $n $best
    }
    set cards {}
    set k 0
    set want [dict create]
    foreach c [canon_caps [caps_of $ccc "C netlist of $cell"]] {
        lassign $c a b v
        if {$v == 0.0} { continue }
        foreach x [list $a $b] {
            set x [string trimright $x #]
            dict set want $x [expr {([dict exists $want $x] ? [dict get $want $x] : 0.0) + $v}]
        }
        if {$a eq $ground} { lassign [list $b $a] a b }
        if {$b eq $ground && $a ne $ground} {
            set xs [lsort [dict get $nets $a]]
            set tot 0.0
            foreach x $xs { set tot [expr {$tot + [dict get $w $x]}] }
            foreach x $xs {
                set f [expr {$tot > 0 ? [dict get $w $x] / $tot : 1.0 / [llength $xs]}]
                if {$f <= 0} { continue }
                lappend cards [format "C%d %s %s %.6gf" $k $x $ground [expr {$v * $f}]]
                incr k
            }
        } else {
            lappend cards [format "C%d %s %s %.6gf" $k [dict get $hub $a] [dict get $hub $b] $v]
            incr k
        }
    }
    # the rc text less its capacitor cards, cc's capacitors before .ends
    set out {}
    set in 0
    set skip 0
    foreach line [split $rc \n] {
        set first [string tolower [lindex [regexp -inline -all {\S+} $line] 0]]
        if {$first eq "+"} {
            if {!$skip} { lappend out $line }
            continue
        }
        set skip 0
        if {$first eq ".subckt" && [lindex $line 1] eq $cell} { set in 1 }
        if {$in && $first eq ".ends"} {
            lappend out {*}$cards
            set in 0
        }
        if {$in && [string match c* $first]} { set skip 1; continue }
        lappend out $line
    }
    set text [join $out \n]
    # each net's total as in cc
    set got [net_caps $text $cell]
    dict for {n v} $want {
        set g [expr {[dict exists $got $n] ? [dict get $got $n] : 0.0}]
        if {abs($g - $v) > 1e-6 + 1e-6 * $v} {
            odax::fail "assembled netlist of $cell gives net $n [format %.6g $g] fF, the C netlist [format %.6g $v] fF"
        }
    }
    return $text
}

# Total capacitance of each net of a netlist, fF: every capacitor counted
# on both of its nodes, sub-nodes N.nK and N.tK folded onto N, a trailing
# '#' dropped (Magic's name of an unnamed net).
proc odax::views::net_caps {text cell} {
    set tot [dict create]
    foreach c [caps_of [subckt_cards $text $cell] "netlist of $cell"] {
        lassign $c a b v
        foreach x [list $a $b] {
            regsub {\.[nt]\d+$} $x {} x
            set x [string trimright $x #]
            dict set tot $x [expr {([dict exists $tot $x] ? [dict get $tot $x] : 0.0) + $v}]
        }
    }
    return $tot
}

# Magic writes the poly under a pin into the LEF pin and obstruction; the
# router does not use GatPoly (a masterslice layer), and the kit's LEF
# gives Metal1 only.  Drops every `LAYER GatPoly ;` group.
proc odax::views::lef_clean {text} {
    set out {}
    set skip 0
    foreach line [split $text \n] {
        set t [string trim $line]
        if {[regexp {^LAYER\s+(\S+)\s*;$} $t -> layer]} {
            set skip [expr {$layer eq "GatPoly"}]
            if {$skip} { continue }
        } elseif {$skip && [string match "RECT *" $t]} {
            continue
        } else {
            set skip 0
        }
        lappend out $line
    }
    return [join $out \n]
}

# The Via1 cuts of a cell from its .mag file, as {x1 y1 x2 y2} in um.
# Magic's `lef write` leaves cut layers out, so a router that sees only the
# LEF may put its own Via1 on or next to a cell's (a `block spine` run put
# one over odax_fapn_1's CI via: kit DRC V1.a and M2.c1).  The .mag holds
# each via1 area as tiles of 0.005 um units (magscale 1 2); touching tiles
# are one area.  The kit's Magic GDS output (ihp-sg13g2-cifout.tech, layer
# VIA1) fills an area with 0.19 um squares 0.005 um inside its edge, so an
# area of one cut (0.20 um) gives the cut; a larger area is written as the
# area less 0.005 um on each side, which covers all its cuts.
proc odax::views::via1_cuts {mag} {
    if {![regexp -line {^magscale 1 2$} $mag]} {
        odax::fail "the .mag file does not give magscale 1 2 (0.005 um units)"
    }
    set rects {}
    set in 0
    foreach line [split $mag \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            set in [expr {$layer eq "via1"}]
        } elseif {$in} {
            if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
                odax::fail "unparsed via1 line in the .mag file: '$line'"
            }
            lappend rects [list $x1 $y1 $x2 $y2]
        }
    }
    # merge touching tiles into areas (bounding boxes)
    set areas {}
    foreach r $rects {
        set merged 1
        while {$merged} {
            set merged 0
            set keep {}
            foreach a $areas {
                lassign $a ax1 ay1 ax2 ay2
                lassign $r x1 y1 x2 y2
                if {$x1 <= $ax2 && $ax1 <= $x2 && $y1 <= $ay2 && $ay1 <= $y2} {
                    set r [list [expr {min($x1, $ax1)}] [expr {min($y1, $ay1)}] [expr {max($x2, $ax2)}] [expr {max($y2, $ay2)}]]
                    set merged 1
                } else {
                    lappend keep $a
                }
            }
            set areas $keep
        }
        lappend areas $r
    }
    set out {}
    foreach a [lsort -integer -index 1 [lsort -integer -index 0 $areas]] {
        lassign $a x1 y1 x2 y2
        if {$x2 - $x1 < 40 || $y2 - $y1 < 40} {
            odax::fail "a via1 area of the .mag file is smaller than one cut: [join $a]"
        }
        lappend out [lmap v [list [expr {$x1 + 1}] [expr {$y1 + 1}] [expr {$x2 - 1}] [expr {$y2 - 1}]] {format %.3f [expr {$v * 0.005}]}]
    }
    return $out
}

# A LEF text with a Via1 obstruction for each cut (as from via1_cuts) added
# at the end of its OBS section (made if there is none).
proc odax::views::add_cut_obs {lef cell cuts} {
    if {![llength $cuts]} { return $lef }
    set block "      LAYER Via1 ;\n"
    foreach c $cuts { append block "        RECT [join $c] ;\n" }
    set endm "END $cell"
    set i [string last "\n$endm" $lef]
    if {$i < 0} { odax::fail "LEF of $cell has no '$endm' line" }
    set head [string range $lef 0 $i]
    set tail [string range $lef [expr {$i + 1}] end]
    if {[regexp {\n  OBS\n(.*)\n  END\n$} $head -> -]} {
        set j [string last "  END\n" $head]
        return "[string range $head 0 [expr {$j - 1}]]$block  END\n$tail"
    }
    return "$head  OBS\n$block  END\n$tail"
}

# The layers besides Metal1 that the specification's pin_layers allows a
# pin of a cell (empty for most pins).
proc odax::views::pin_extra_layers {cell pin} {
    set d [odax::spec pin_layers]
    if {[dict exists $d $cell $pin]} { return [dict get $d $cell $pin] }
    return {}
}

# Pins are on Metal1 (odax product requirements, section 3: rails and pins
# on Metal1).  Magic's LEF gives a pin every layer of its net that the
# cell draws, so each PIN's other layers (their LAYER groups of the PORT)
# are moved to the OBS section (made if there is none), but those that the
# specification's pin_layers names for that pin of the cell.
proc odax::views::lef_pins_metal1 {text cell} {
    set out {}
    set moved {}
    set inport 0
    set keep 1
    set pin {}
    foreach line [split $text \n] {
        set t [string trim $line]
        if {[regexp {^PIN\s+(\S+)$} $t -> p]} { set pin $p }
        if {$t eq "PORT"} { set inport 1; set keep 1; lappend out $line; continue }
        if {$inport && $t eq "END"} { set inport 0; set keep 1; lappend out $line; continue }
        if {$inport && [regexp {^LAYER\s+(\S+)\s*;$} $t -> layer]} {
            set keep [expr {$layer eq "Metal1" || $layer in [pin_extra_layers $cell $pin]}]
        }
        if {$inport && !$keep} { lappend moved $line; continue }
        lappend out $line
    }
    if {![llength $moved]} { return $text }
    set text [join $out \n]
    set block "[join $moved \n]\n"
    if {[regexp -indices {\n  OBS\n.*?\n  END\n} $text r]} {
        set j [expr {[lindex $r 1] - 6}]
        return "[string range $text 0 $j]$block[string range $text [expr {$j + 1}] end]"
    }
    set i [string last "\nEND " $text]
    if {$i < 0} { odax::fail "LEF has no END line of its MACRO" }
    return "[string range $text 0 $i]  OBS\n$block  END\n[string range $text [expr {$i + 1}] end]"
}

# The PIN blocks of a LEF text, as a flat list {- pin body ...} (the form
# of `regexp -all -inline` with two groups): a line "PIN <name>" opens a
# block, the line "END <name>" closes it, and the body is the text between
# them.  Read line by line (a regular expression with a back-reference
# took about a second on one cell's LEF).
proc odax::views::pin_blocks {text} {
    set out {}
    set pin ""
    set body {}
    foreach line [split $text \n] {
        if {$pin eq ""} {
            if {[regexp {^\s*PIN\s+(\S+)\s*$} $line -> pin]} { set body {} }
            continue
        }
        if {[regexp {^\s*END\s+(\S+)\s*$} $line -> e] && $e eq $pin} {
            lappend out - $pin [join $body \n]
            set pin ""
            continue
        }
        lappend body $line
    }
    return $out
}

# Reads back a cell's LEF: macro, class, site, symmetry, size and a pin on
# Metal1 for every port, and no pin shape on another layer but those of
# the specification's pin_layers.
proc odax::views::check_lef {text cell} {
    if {![regexp "MACRO $cell\\s" $text]} { odax::fail "LEF has no MACRO $cell" }
    foreach {re what} {
        {CLASS CORE ;} "CLASS CORE"
        {SITE CoreSite ;} "SITE CoreSite"
        {SYMMETRY X Y ;} "SYMMETRY X Y"
    } {
        if {[string first $re $text] < 0} { odax::fail "LEF of $cell lacks $what" }
    }
    if {![regexp {SIZE ([0-9.]+) BY ([0-9.]+) ;} $text -> w h]} {
        odax::fail "LEF of $cell has no SIZE"
    }
    set row [odax::spec row]
    if {abs($h - [dict get $row height]) > 1e-6} {
        odax::fail "LEF of $cell: height $h is not the row height [dict get $row height]"
    }
    set sites [expr {$w / [dict get $row site_width]}]
    if {abs($sites - round($sites)) > 1e-6} {
        odax::fail "LEF of $cell: width $w is not a whole number of sites"
    }
    foreach p [expected_ports $cell] {
        if {![regexp "PIN $p\\s.*?LAYER Metal1 ;.*?END $p\\s" $text]} {
            odax::fail "LEF of $cell: pin $p has no Metal1 shape"
        }
    }
    foreach {- p body} [pin_blocks $text] {
        foreach {- l} [regexp -all -inline {LAYER\s+(\S+)\s*;} $body] {
            if {$l ne "Metal1" && $l ni [pin_extra_layers $cell $p]} {
                odax::fail "LEF of $cell: pin $p has a shape on $l (pins are on Metal1; the specification's pin_layers names no $l for it)"
            }
        }
    }
    if {[string first GatPoly $text] >= 0} { odax::fail "LEF of $cell still holds GatPoly" }
}

# ---------------------------------------------------------------------------
# Antenna areas.  A router reads each signal pin's ANTENNAGATEAREA (the
# gate area its net reaches) and ANTENNADIFFAREA (the diffusion area on
# it) from the LEF; Magic's `lef write` gives them from the layout's
# geometry.  They are judged against the cell's extracted netlist (Magic's
# LVS extraction, <cell>_lvs.spice), within the specification's
# tolerance lef_antenna_abs.

# A SPICE length or area value in um or um^2: Magic writes "0.74u" and
# "0.2516p" (an area in p is um^2, in f 1e-3 um^2); plain numbers are
# metres or square metres.
proc odax::views::spice_um {v kind} {
    if {![regexp -nocase {^([-+0-9.eE]+)([afpnum]?)$} $v -> num suf] || ![string is double -strict $num]} {
        odax::fail "unreadable $kind value '$v'"
    }
    set suf [string tolower $suf]
    if {$kind eq "length"} {
        set k [dict get {"" 1e6 a 1e-12 f 1e-9 p 1e-6 n 1e-3 u 1.0 m 1e3} $suf]
    } else {
        # area: the SPICE scale letter applies to m^2
        set k [dict get {"" 1e12 a 1e-6 f 1e-3 p 1.0 n 1e3 u 1e6 m 1e9} $suf]
    }
    return [expr {$num * $k}]
}

# The antenna areas of each signal port of a cell (the ports of its
# .subckt line but VDD and VSS) from its extracted netlist: dict port ->
# {gate um2 diff um2 terms {text ...}}.  A MOS card is "M<name> D G S B
# model w= l= ad= as= ...": the gate term is W x L where G is the port,
# the diffusion term AD where D is and AS where S is (Magic shares a
# diffusion region between the devices that touch it, so a shared region
# counts once).  A card without these values fails.
proc odax::views::antenna_from_netlist {spice cell} {
    set ports [subckt_ports $spice $cell "extracted netlist of $cell"]
    set out {}
    foreach p $ports {
        if {$p in {VDD VSS}} { continue }
        dict set out $p [dict create gate 0.0 diff 0.0 terms {}]
    }
    foreach line [device_lines $spice $cell M] {
        set w [regexp -inline -all {\S+} $line]
        if {[llength $w] < 6} { odax::fail "extracted netlist of $cell: short device card: $line" }
        lassign $w name d g s b model
        set par {}
        foreach kv [lrange $w 6 end] {
            if {![regexp {^([A-Za-z]+)=(\S+)$} $kv -> k v]} { odax::fail "extracted netlist of $cell: unread parameter '$kv' in $name" }
            dict set par [string tolower $k] $v
        }
        foreach k {w l ad as} {
            if {![dict exists $par $k]} { odax::fail "extracted netlist of $cell: device $name has no $k" }
        }
        set W [spice_um [dict get $par w] length]
        set L [spice_um [dict get $par l] length]
        foreach {node key val what} [list $g gate [expr {$W * $L}] "$name gate [format %g $W] x [format %g $L]"                                          $d diff [spice_um [dict get $par ad] area] "$name drain"                                          $s diff [spice_um [dict get $par as] area] "$name source"] {
            if {![dict exists $out $node]} { continue }
            dict set out $node $key [expr {[dict get $out $node $key] + $val}]
            dict lappend out $node terms "$what [format %g $val]"
        }
    }
    return $out
}

# The antenna lines of each PIN of a LEF text: dict pin -> {gate {values}
# diff {values}} (a value list, so that a line given twice is seen); a
# line that does not read fails.
proc odax::views::lef_antenna {text} {
    set out {}
    foreach {- p body} [pin_blocks $text] {
        set d [dict create gate {} diff {}]
        foreach line [split $body \n] {
            set l [string trim $line]
            if {![string match ANTENNA* $l]} { continue }
            if {[regexp {^ANTENNA(GATE|DIFF)AREA\s+([-+0-9.eE]+)\s*(?:LAYER\s+\S+\s*)?;$} $l -> k v] && [string is double -strict $v]} {
                dict lappend d [string tolower $k] $v
            } elseif {[regexp {^ANTENNAMODEL\s+\S+\s*;$} $l]} {
            } else {
                odax::fail "LEF pin $p: unread antenna line '$l'"
            }
        }
        dict set out $p $d
    }
    return $out
}

# Problems of the DIRECTION and USE of each PIN of a cell's LEF text, which
# a router and a placer read: an output of the specification's cell is
# OUTPUT and SIGNAL, an input INPUT and SIGNAL, VDD INOUT and POWER, VSS
# INOUT and GROUND (as the kit's LEF gives them); each given once.
proc odax::views::pin_attr_problems {lef cell} {
    set sc [odax::spec cells $cell]
    set want {}
    foreach o [dict get $sc outputs] { dict set want $o {OUTPUT SIGNAL} }
    foreach i [dict get $sc inputs] { dict set want $i {INPUT SIGNAL} }
    dict set want VDD {INOUT POWER}
    dict set want VSS {INOUT GROUND}
    set p {}
    set seen {}
    foreach {- pin body} [pin_blocks $lef] {
        dict set seen $pin 1
        if {![dict exists $want $pin]} { continue }
        # the PIN's own lines, before its first PORT
        set head [lindex [regexp -inline {^(.*?)\n\s*PORT\s*\n} $body] 1]
        foreach key {DIRECTION USE} w [dict get $want $pin] {
            set vs [lmap {- v} [regexp -all -inline -line "^\\s*$key\\s+(\\S+)\\s*;\\s*\$" $head] {set v}]
            if {![llength $vs]} {
                lappend p "$cell pin $pin: no $key (expected $w)"
            } elseif {[llength $vs] > 1} {
                lappend p "$cell pin $pin: $key given [llength $vs] times"
            } elseif {[lindex $vs 0] ne $w} {
                lappend p "$cell pin $pin: $key [lindex $vs 0], expected $w"
            }
        }
    }
    dict for {pin w} $want {
        if {![dict exists $seen $pin]} { lappend p "$cell pin $pin: no PIN in the LEF" }
    }
    return $p
}

# Problems of the antenna areas of a cell's LEF text against its extracted
# netlist: for each signal port, each area the netlist gives above zero
# must be in the LEF once and within lef_antenna_abs of it, and an area
# the netlist does not give must be absent (a port that reaches neither a
# gate nor a diffusion is LVS's to judge, not this check's).  Returns the
# list (empty: all agree) and, in nVar, the number of signal ports judged.
proc odax::views::antenna_problems {lef spice cell {nVar {}}} {
    if {$nVar ne ""} { upvar 1 $nVar n }
    set tol [odax::spec tolerance lef_antenna_abs]
    set want [antenna_from_netlist $spice $cell]
    set got [lef_antenna $lef]
    set p {}
    set n 0
    dict for {port w} $want {
        incr n
        if {![dict exists $got $port]} {
            lappend p "$cell pin $port: no PIN in the LEF"
            continue
        }
        foreach {key name} {gate ANTENNAGATEAREA diff ANTENNADIFFAREA} {
            set a [dict get $w $key]
            set vs [dict get $got $port $key]
            set from [expr {$key eq "gate" ? "W x L of the gates on its net" : "AD and AS of the diffusion on its net"}]
            if {$a > 0} {
                if {![llength $vs]} {
                    lappend p "$cell pin $port: no $name in the LEF; the extracted netlist gives [format %.6f $a] um2 ($from)"
                } elseif {[llength $vs] > 1} {
                    lappend p "$cell pin $port: $name given [llength $vs] times"
                } elseif {abs([lindex $vs 0] - $a) > $tol} {
                    lappend p "$cell pin $port: $name [lindex $vs 0] um2, the extracted netlist gives [format %.6f $a] um2 ($from; tolerance $tol)"
                }
            } elseif {[llength $vs]} {
                lappend p "$cell pin $port: $name [join $vs { and }] um2 in the LEF, but its net reaches no [expr {$key eq "gate" ? "gate" : "diffusion"}] in the extracted netlist"
            }
        }
    }
    dict for {port d} $got {
        if {![dict exists $want $port] && ([llength [dict get $d gate]] || [llength [dict get $d diff]])} {
            lappend p "$cell pin $port: antenna areas on a PIN that is no signal port of the extracted netlist"
        }
    }
    return $p
}

# cdl/odax.cdl: a header and the hand-written CDL of every drawn cell, in
# the specification's order.
proc odax::views::cdl_library {} {
    set txt "* odax CDL library: the hand-written schematic of every drawn cell,\n"
    append txt "* in the specification's cell order, copied from cells/<cell>/<cell>.cdl.\n"
    append txt "* Written by `tclsh bin/odax.tcl views <cell>`: edit the cell's own CDL.\n"
    foreach c [odax::built_cells] {
        set f [file join [odax::root] cells $c $c.cdl]
        odax::need_file $f
        append txt "\n" [string trim [odax::read_file $f] \n] "\n"
    }
    return $txt
}

# Runs Magic and reads back every output in build/cells/<cell>/.
proc odax::views::build {cell} {
    set mag [file join [odax::root] cells $cell $cell.mag]
    odax::need_file $mag
    set out [odax::build cells $cell]
    foreach f [list $cell.gds ${cell}_lvs.spice ${cell}_pex.spice ${cell}_pex_rc.spice ${cell}_pex_cc.spice $cell.lef ${cell}_magic.lef] {
        file delete -force [file join $out $f]
    }
    file delete -force [file join $out lvs] [file join $out pex]
    run_magic [file join [odax::root] magic views.tcl] [file join $out views.log] \
        [list ODAX_CELL $cell ODAX_MAG $mag ODAX_OUT $out] ODAX-VIEWS-DONE

    foreach f [list $cell.gds ${cell}_lvs.spice ${cell}_pex_rc.spice ${cell}_pex_cc.spice $cell.lef] {
        set p [file join $out $f]
        if {![file isfile $p] || [file size $p] == 0} {
            odax::fail "magic wrote no $f for $cell (log [file join $out views.log])"
        }
    }
    set want [expected_ports $cell]
    set lvs [odax::read_file [file join $out ${cell}_lvs.spice]]
    set got [subckt_ports $lvs $cell "LVS netlist of $cell"]
    if {$got ne $want} {
        odax::fail "LVS netlist of $cell has ports {$got}, expected {$want}"
    }
    set ndev [llength [device_lines $lvs $cell M]]
    if {$ndev == 0} { odax::fail "LVS netlist of $cell has no devices" }

    set pex [pex_assemble [odax::read_file [file join $out ${cell}_pex_rc.spice]] \
        [odax::read_file [file join $out ${cell}_pex_cc.spice]] $cell]
    odax::write_file [file join $out ${cell}_pex.spice] $pex
    set got [subckt_ports $pex $cell "parasitic netlist of $cell"]
    if {$got ne $want} {
        odax::fail "parasitic netlist of $cell has ports {$got}, expected {$want}"
    }
    set x [device_lines $pex $cell X]
    if {[llength $x] != $ndev} {
        odax::fail "parasitic netlist of $cell has [llength $x] X devices, the LVS netlist $ndev"
    }
    if {[llength [device_lines $pex $cell M]] > 0} {
        odax::fail "parasitic netlist of $cell has M devices (the kit models are subcircuits)"
    }
    if {[llength [device_lines $pex $cell C]] == 0} {
        odax::fail "parasitic netlist of $cell has no capacitors"
    }
    if {[llength [device_lines $pex $cell R]] == 0} {
        odax::fail "parasitic netlist of $cell has no resistors (extresist)"
    }

    set raw [file join $out ${cell}_magic.lef]
    file rename -force [file join $out $cell.lef] $raw
    set lef [lef_pins_metal1 [lef_clean [odax::read_file $raw]] $cell]
    set lef [add_cut_obs $lef $cell [via1_cuts [odax::read_file $mag]]]
    check_lef $lef $cell
    # the pins' direction and use, and the antenna areas a router reads
    # (against the extracted netlist)
    set ap [concat [pin_attr_problems $lef $cell] [antenna_problems $lef $lvs $cell]]
    if {[llength $ap]} {
        odax::fail "LEF of $cell: [join $ap {; }]"
    }
    odax::write_file [file join $out $cell.lef] $lef
    odax::write_file [file join $out odax.cdl] [cdl_library]
    return $out
}

# Copies the checked LEF and the CDL library to their committed places.
proc odax::views::install {cell out} {
    set r [odax::root]
    file mkdir [file join $r lef] [file join $r cdl]
    file copy -force [file join $out $cell.lef] [file join $r lef $cell.lef]
    file copy -force [file join $out odax.cdl] [file join $r cdl odax.cdl]
}
