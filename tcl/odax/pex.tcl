# odax pex <cell> ?<cell> ...? ?-jobs N?: the capacitance of the netlist with
# parasitics (build/cells/<cell>/<cell>_pex.spice, from `views`) against two
# other extractions of the same layout, net by net (odax product
# requirements, section 4: "its per-net capacitance is checked against a
# second extraction (klayout-pex)").
#   M  Magic's coupled extraction (magic/pex_cc.tcl: `extract style
#      ngspice()`, `extract all`, `ext2spice lvs`, `ext2spice cthresh 0`;
#      each capacitor once, no resistance extraction) of the committed .mag
#   K  klayout-pex (`kpex extract --2.5D --mode CC`, the version of the
#      specification's pex entry) on the GDS that `views` writes, with the
#      cell's CDL as schematic
# A net's total is the sum of every capacitor on it, each counted on both
# of its nodes, sub-nodes N.nK and N.tK folded onto N.  Judged: every
# named signal net (the ports but VDD and VSS, and the specification's
# inner_nodes of the cell): P/M within cc_rel of 1, and P/K inside
# kpex_band, the band of M/K measured on kit cells (`pex -kit`).  A net
# missing from P, M or K, a reference that did not run, and an unreadable
# netlist or table fail.
# Writes build/cells/<cell>/pex.rpt and prints one verdict line a cell
# ("<cell>: PEX cap PASS|FAIL: ..."); any failure gives a non-zero exit.
#
# odax pex -kit ?-jobs N?: measures the band.  For each kit cell of the
# specification's pex kit_cells, M and K of the cell from the kit's GDS
# (Magic reads it read-only; kpex with the kit's CDL) and M/K on each
# signal port.  Passes when the least and greatest ratio, rounded outward
# to 0.01, are the specification's kpex_band.  Writes build/pex/kit_band.rpt.
namespace eval odax::pex {
    # Guard against a hung Magic or kpex run (seconds).  Not a limit of any check.
    variable timeout 600
}
source [file join [file dirname [info script]] views.tcl]

proc odax::pex::main {args} {
    set jobs [odax::cpus]
    set kit 0
    set cells {}
    while {[llength $args]} {
        set args [lassign $args a]
        switch -- $a {
            -jobs {
                set args [lassign $args jobs]
                if {![string is integer -strict $jobs] || $jobs < 1} { odax::fail "-jobs wants a whole number of at least 1" }
            }
            -kit { set kit 1 }
            default {
                if {[string match -* $a]} { odax::fail "unknown option $a (usage: odax.tcl pex <cell> ... ?-jobs N? | pex -kit ?-jobs N?)" }
                lappend cells [odax::check_cell $a]
            }
        }
    }
    if {$kit} {
        if {[llength $cells]} { odax::fail "pex -kit takes no cell" }
        set r [kit_band $jobs]
        puts "pex kit band: [dict get $r verdict]: [dict get $r detail]"
        if {[dict get $r verdict] ne "PASS"} { odax::fail "pex -kit failed: [dict get $r detail]" }
        return
    }
    if {![llength $cells]} { odax::fail "usage: odax.tcl pex <cell> ?<cell> ...? ?-jobs N? | pex -kit" }
    foreach cell $cells {
        if {[odax::views::stale $cell]} {
            puts "views $cell: build outputs missing or older than the sources; running views"
            odax::views::main $cell
        }
    }
    set refs [refs_of_cells $cells $jobs]
    set bad {}
    foreach cell $cells {
        set dir [odax::build cells $cell]
        set v [cell_verdict $cell [file join $dir ${cell}_pex.spice] [dict get $refs $cell]]
        odax::write_file [file join $dir pex.rpt] [report $cell $v]
        puts "$cell: PEX cap [dict get $v verdict]: [dict get $v detail]"
        if {[dict get $v verdict] ne "PASS"} { lappend bad $cell }
    }
    if {[llength $bad]} { odax::fail "pex failed: [join $bad {, }]" }
}

# The specification's pex entry, or one key of it.
proc odax::pex::spec {args} { return [odax::spec pex {*}$args] }

# The kpex command of the specification's version: $ODAX_KPEX when set,
# else /opt/odax-kpex-<version>/bin/kpex, where bin/setup.sh installs it.
proc odax::pex::kpex_exe {} {
    set v [spec kpex_version]
    if {[info exists ::env(ODAX_KPEX)] && $::env(ODAX_KPEX) ne ""} {
        set exe $::env(ODAX_KPEX)
    } else {
        set exe /opt/odax-kpex-$v/bin/kpex
    }
    if {![file executable $exe]} { odax::fail "missing tool: kpex $v ($exe; bin/setup.sh installs it)" }
    return $exe
}

# The named signal nets of a drawn cell: its ports but VDD and VSS, then
# the specification's inner_nodes of the cell.
proc odax::pex::signal_nets {cell} {
    set c [odax::spec cells $cell]
    set inner [odax::spec inner_nodes]
    if {![dict exists $inner $cell]} { odax::fail "specification: inner_nodes has no entry for $cell" }
    return [concat [dict get $c outputs] [dict get $c inputs] [dict get $inner $cell]]
}

# The jobs (for odax::run_jobs) of one cell's two reference extractions in
# folder dir: Magic from the .mag (mag given) or from a GDS (kit cells),
# and kpex on gds with schematic cdl.
proc odax::pex::ref_jobs {key cell mag gds cdl dir} {
    variable timeout
    set kit [odax::pdk]
    set rc [file join $kit libs.tech magic ihp-sg13g2.magicrc]
    set script [file join [odax::root] magic pex_cc.tcl]
    odax::need_file $rc $script $gds $cdl
    if {$mag ne ""} { odax::need_file $mag }
    set out [list [dict create key $key/M dir [file join $dir magic] log [file join $dir magic magic.log] \
        cmd [list env ODAX_CELL=$cell ODAX_MAG=$mag ODAX_GDS=$gds ODAX_OUT=[file join $dir magic] \
                 magic -dnull -noconsole -rcfile $rc $script]]]
    lappend out [dict create key $key/K dir [file join $dir kpex] log [file join $dir kpex kpex.log] \
        cmd [list [kpex_exe] extract --pdk [odax::spec kit] --gds $gds --schematic $cdl --cell $cell \
                 --2.5D --mode CC --threads 1 --out-dir [file join $dir kpex out]]]
    return $out
}

# Runs the jobs of several references side by side and reads each back.
# refs: list of {key cell dir}.  Returns key -> {M <net totals> K <net
# totals>} or key -> {error <why>}.
proc odax::pex::run_refs {items refs jobs} {
    variable timeout
    odax::need_tool magic timeout
    foreach ref $refs {
        set dir [lindex $ref 2]
        file delete -force [file join $dir magic] [file join $dir kpex]
        file mkdir [file join $dir magic] [file join $dir kpex]
    }
    return [read_refs $refs [odax::run_jobs $items $jobs $timeout]]
}

# Reads back the references that ran in their folders (refs as run_refs
# takes them; results: run_jobs's exit codes, key/M and key/K, or empty
# to read folders whose runs were judged already).
proc odax::pex::read_refs {refs {results {}}} {
    set out {}
    foreach ref $refs {
        lassign $ref key cell dir
        if {[catch {
            foreach k {M K} {
                if {$results eq ""} { continue }
                set rc [expr {[dict exists $results $key/$k rc] ? [dict get $results $key/$k rc] : 255}]
                if {$rc != 0} {
                    odax::fail "[dict get {M Magic K kpex} $k] exited with code $rc ([expr {$k eq "M" ? "$dir/magic/magic.log" : "$dir/kpex/kpex.log"}])"
                }
            }
            set mlog [file join $dir magic magic.log]
            odax::need_file $mlog
            set mlog [odax::read_file $mlog]
            if {[regexp -line {^ODAX-ERROR: (.*)$} $mlog -> why]} { odax::fail "Magic: $why" }
            if {![regexp -line {^ODAX-PEXCC-DONE$} $mlog]} { odax::fail "Magic stopped before its end ($dir/magic/magic.log)" }
            set mf [file join $dir magic ${cell}_cc.spice]
            odax::need_file $mf
            set m [odax::views::net_caps [odax::read_file $mf] $cell]
            set csv [glob -nocomplain -directory [file join $dir kpex out] -- */${cell}_k25d_pex_netlist.csv]
            if {[llength $csv] != 1} { odax::fail "kpex wrote [llength $csv] netlist tables for $cell, not one ($dir/kpex)" }
            set k [kpex_caps [odax::read_file [lindex $csv 0]]]
            dict set out $key [dict create M $m K $k]
        } msg opts]} {
            if {[dict get $opts -errorcode] ne {ODAX FAIL}} { return -options $opts $msg }
            dict set out $key [dict create error $msg]
        }
    }
    return $out
}

# The references of drawn cells: key cell -> as run_refs.
proc odax::pex::refs_of_cells {cells jobs} {
    return [run_refs {*}[cell_ref_jobs $cells] $jobs]
}

# The jobs and refs (as run_refs takes them) of drawn cells, each in
# build/pex/<cell>/.
proc odax::pex::cell_ref_jobs {cells} {
    set items {}
    set refs {}
    foreach cell $cells {
        set dir [file join [odax::build pex] $cell]
        set gds [file join [odax::build cells $cell] $cell.gds]
        set items [concat $items [ref_jobs $cell $cell [file join [odax::root] cells $cell $cell.mag] \
            $gds [file join [odax::root] cells $cell $cell.cdl] $dir]]
        lappend refs [list $cell $cell $dir]
    }
    return [list $items $refs]
}

# Net totals (fF) of klayout-pex's netlist table (Device;Net1;Net2;
# Capacitance [fF];Resistance): every capacitor on both of its nets.
# Fails on a missing header, an unparsed row or a table with no capacitor.
proc odax::pex::kpex_caps {text} {
    set lines [split [string trim $text] \n]
    if {![string match "Device;Net1;Net2;Capacitance \\\[fF\\\];Resistance *" [lindex $lines 0]]} {
        odax::fail "kpex table has no header 'Device;Net1;Net2;Capacitance \[fF\];Resistance ...'"
    }
    set tot [dict create]
    set n 0
    foreach line [lrange $lines 1 end] {
        set f [split [string trim $line] ";"]
        if {[llength $f] != 5 || [lindex $f 1] eq "" || [lindex $f 2] eq ""} { odax::fail "unparsed kpex table row '$line'" }
        lassign $f dev a b c r
        if {$c eq ""} {
            if {![string is double -strict $r]} { odax::fail "unparsed kpex table row '$line'" }
            continue
        }
        if {![string is double -strict $c] || $c < 0} { odax::fail "unparsed kpex table row '$line'" }
        foreach x [list $a $b] {
            dict set tot $x [expr {([dict exists $tot $x] ? [dict get $tot $x] : 0.0) + $c}]
        }
        incr n
    }
    if {!$n} { odax::fail "kpex table holds no capacitor" }
    return $tot
}

# The verdict on one net list: p, m, k are net -> fF; rel the tolerance of
# P/M; band {lo hi} of P/K.  Returns {verdict PASS|FAIL detail rows}; rows:
# {net p m k p/m p/k why} (why empty when the net passes).
proc odax::pex::judge {nets p m k rel band} {
    lassign $band lo hi
    if {!([string is double -strict $rel] && $rel > 0 && [string is double -strict $lo] && [string is double -strict $hi] && $lo > 0 && $lo < $hi)} {
        odax::fail "specification: pex cc_rel '$rel' and kpex_band '$band' are not a tolerance and a band lo < hi"
    }
    if {![llength $nets]} { odax::fail "no net to judge" }
    set rows {}
    set bad {}
    foreach n $nets {
        set why {}
        foreach {src d} [list P $p M $m K $k] {
            if {![dict exists $d $n]} { lappend why "not in $src" }
        }
        if {![llength $why]} {
            set pv [dict get $p $n]; set mv [dict get $m $n]; set kv [dict get $k $n]
            if {$mv <= 0 || $kv <= 0} {
                lappend why "no capacitance in [expr {$mv <= 0 ? "M" : "K"}]"
                set pm {}; set pk {}
            } else {
                set pm [expr {$pv / $mv}]
                set pk [expr {$pv / $kv}]
                if {$pm > 1 + $rel} { lappend why [format "P/M %.3f above %.3f" $pm [expr {1 + $rel}]] }
                if {$pm < 1 - $rel} { lappend why [format "P/M %.3f below %.3f" $pm [expr {1 - $rel}]] }
                if {$pk > $hi} { lappend why [format "P/K %.3f above %.2f" $pk $hi] }
                if {$pk < $lo} { lappend why [format "P/K %.3f below %.2f" $pk $lo] }
            }
            lappend rows [list $n $pv $mv $kv $pm $pk [join $why {; }]]
        } else {
            lappend rows [list $n {} {} {} {} {} [join $why {; }]]
        }
        if {[llength $why]} { lappend bad "$n: [join $why {; }]" }
    }
    if {[llength $bad]} {
        return [dict create verdict FAIL detail "[llength $bad] of [llength $nets] nets off: [join $bad {, }]" rows $rows]
    }
    return [dict create verdict PASS detail "[llength $nets] named signal nets within P/M 1 +- $rel and P/K $lo..$hi" rows $rows]
}

# The verdict of one drawn cell: its netlist with parasitics (file pex)
# against its references (an entry of refs_of_cells).
proc odax::pex::cell_verdict {cell pex ref} {
    if {[dict exists $ref error]} {
        return [dict create verdict FAIL detail "reference extraction failed: [dict get $ref error]" rows {}]
    }
    if {[catch {
        odax::need_file $pex
        set p [odax::views::net_caps [odax::read_file $pex] $cell]
        set v [judge [signal_nets $cell] $p [dict get $ref M] [dict get $ref K] [spec cc_rel] [spec kpex_band]]
    } msg opts]} {
        if {[dict get $opts -errorcode] ne {ODAX FAIL}} { return -options $opts $msg }
        return [dict create verdict FAIL detail $msg rows {}]
    }
    return $v
}

proc odax::pex::report {cell v} {
    set r "# odax pex $cell: capacitance of the netlist with parasitics, net by net\n"
    append r "# P: build/cells/$cell/${cell}_pex.spice (tclsh bin/odax.tcl views $cell)\n"
    append r "# M: Magic's coupled extraction of cells/$cell/$cell.mag (magic/pex_cc.tcl)\n"
    append r "# K: klayout-pex [spec kpex_version] (kpex extract --2.5D --mode CC) of build/cells/$cell/$cell.gds\n"
    append r "# fF, every capacitor counted on both of its nodes; pass: P/M within [spec cc_rel] of 1, P/K in [join [spec kpex_band] ..]\n"
    append r [format "%-6s %9s %9s %9s %7s %7s  %s\n" net P M K P/M P/K why]
    foreach row [dict get $v rows] {
        lassign $row n pv mv kv pm pk why
        set f [lmap x [list $pv $mv $kv] {if {$x eq ""} { string cat - } else { format %.4f $x }}]
        set g [lmap x [list $pm $pk] {if {$x eq ""} { string cat - } else { format %.3f $x }}]
        append r [format "%-6s %9s %9s %9s %7s %7s  %s\n" $n {*}$f {*}$g $why]
    }
    append r "PEX cap: [dict get $v verdict]: [dict get $v detail]\n"
    return $r
}

# The signal ports of a kit cell: its .subckt line in the kit's CDL but
# VDD and VSS.
proc odax::pex::kit_ports {cdltext cell} {
    set out {}
    foreach p [odax::subckt_ports $cdltext $cell] {
        if {$p ni {VDD VSS}} { lappend out $p }
    }
    if {![llength $out]} { odax::fail "kit CDL gives $cell no signal port" }
    return $out
}

# The band of M/K over the signal ports of the kit cells, rounded outward
# to 0.01, against the specification's kpex_band.
proc odax::pex::kit_band {jobs} {
    set kit [odax::pdk]
    set gds [file join $kit libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
    set cdl [file join $kit libs.ref sg13g2_stdcell cdl sg13g2_stdcell.cdl]
    odax::need_file $gds $cdl
    set cells [spec kit_cells]
    if {![llength $cells]} { odax::fail "specification: pex kit_cells is empty" }
    set items {}
    set refs {}
    foreach cell $cells {
        set dir [file join [odax::build pex kit] $cell]
        set items [concat $items [ref_jobs $cell $cell {} $gds $cdl $dir]]
        lappend refs [list $cell $cell $dir]
    }
    set res [run_refs $items $refs $jobs]
    set cdltext [odax::read_file $cdl]
    set ratios {}
    set r "# odax pex -kit: Magic's coupled extraction (M) against klayout-pex [spec kpex_version] (K) on kit cells, from the kit's GDS\n"
    append r [format "%-18s %-8s %9s %9s %7s\n" cell net M K M/K]
    set errs {}
    foreach cell $cells {
        set ref [dict get $res $cell]
        if {[dict exists $ref error]} { lappend errs "$cell: [dict get $ref error]"; continue }
        foreach n [kit_ports $cdltext $cell] {
            if {![dict exists $ref M $n] || ![dict exists $ref K $n] || [dict get $ref K $n] <= 0} {
                lappend errs "$cell: net $n not in both extractions"
                continue
            }
            set x [expr {[dict get $ref M $n] / [dict get $ref K $n]}]
            lappend ratios $x
            append r [format "%-18s %-8s %9.4f %9.4f %7.3f\n" $cell $n [dict get $ref M $n] [dict get $ref K $n] $x]
        }
    }
    if {[llength $errs]} {
        set v [dict create verdict FAIL detail [join $errs {; }]]
    } else {
        set v [band_verdict $ratios [spec kpex_band]]
    }
    append r "kit band: [dict get $v verdict]: [dict get $v detail]\n"
    odax::write_file [file join [odax::build pex] kit_band.rpt] $r
    return $v
}

# Verdict on measured ratios against a recorded band {lo hi}: the least
# ratio rounded down and the greatest rounded up to 0.01 must be lo and hi.
proc odax::pex::band_verdict {ratios band} {
    if {![llength $ratios]} { return [dict create verdict FAIL detail "no ratio measured"] }
    lassign $band lo hi
    set s [lsort -real $ratios]
    set mn [lindex $s 0]
    set mx [lindex $s end]
    set rlo [format %.2f [expr {floor($mn * 100 + 1e-9) / 100.0}]]
    set rhi [format %.2f [expr {ceil($mx * 100 - 1e-9) / 100.0}]]
    set d [format "M/K from %.4f to %.4f over %d nets: band %s..%s, the specification's %s..%s" $mn $mx [llength $ratios] $rlo $rhi $lo $hi]
    if {abs($rlo - $lo) > 1e-9 || abs($rhi - $hi) > 1e-9} {
        return [dict create verdict FAIL detail $d]
    }
    return [dict create verdict PASS detail $d]
}
