# odax check <cell> ?-only drc|lvs|xor|lef?: the sign-off gates of one cell
# (all of them unless -only picks one kind).
#   DRC cell    the kit's run_drc.py (--no_density) on the cell's GDS
#   DRC array   the same on an abutment array: the cell beside itself and
#               beside kit cells, two rows sharing a rail (the second
#               flipped upside down), the cell also mirrored left-right
#   LVS cell    netgen with the kit setup: the extracted cell against its
#               hand-written CDL (pins paired by name)
#   LVS array   netgen: the array extracted by Magic (labels on the pins of
#               every odax instance) against a reference netlist that places
#               the CDL subcircuit by position, in the Verilog model's pin
#               order, so that two ports swapped in the CDL fail here
#   XOR kit     klayout/kit_xor.py: Activ, GatPoly and Metal1 of the cell
#               XORed against every kit cell in four orientations; a kit
#               cell with all three XORs empty is a copy and fails the gate
#   LEF pins    klayout/lef_pins.py: every port of the CDL's .subckt line is
#               a PIN of the committed lef/<cell>.lef and every PIN a port;
#               each PIN has a Metal1 RECT, and every such RECT lies on the
#               GDS's Metal1, on the shape that carries that pin's label
# The views step runs first when its outputs are missing or older than the
# sources.  The two DRC runs go concurrently.  A gate that cannot run fails.
# Writes build/cells/<cell>/check.rpt and prints one verdict line per gate;
# any failed gate gives a non-zero exit.
# The array's two VSS rails (bottom and top edge) are joined by their label
# name only, as in a placed row whose rails the power grid joins; Magic
# reports this as a label on two unconnected nodes (abut.log).
namespace eval odax::check {
    variable gates {drc_cell drc_array lvs_cell lvs_array xor_kit lef_pins}
    variable titles {drc_cell {DRC cell} drc_array {DRC array} lvs_cell {LVS cell} lvs_array {LVS array} xor_kit {XOR kit} lef_pins {LEF pins}}
    # Guards against hung tools (seconds).  Not limits of any check.
    variable drc_timeout 1200
    variable netgen_timeout 300
    # CPUs that the two concurrent DRC runs (each run_drc.py --mp=2: its
    # --mp=1 path fails to merge its reports) share, through taskset.
    variable cores 3
}

# odax check <cell> ?-only drc|lvs|xor|lef?
proc odax::check::main {args} {
    variable gates
    set only {}
    set cell {}
    while {[llength $args]} {
        set args [lassign $args a]
        switch -- $a {
            -only {
                set args [lassign $args only]
                if {$only ni {drc lvs xor lef}} { odax::fail "check: -only takes drc, lvs, xor or lef, not '$only'" }
            }
            default {
                if {$cell ne "" || [string match -* $a]} {
                    odax::fail "usage: odax.tcl check <cell> ?-only drc|lvs|xor|lef?"
                }
                set cell $a
            }
        }
    }
    if {$cell eq ""} { odax::fail "usage: odax.tcl check <cell> ?-only drc|lvs|xor|lef?" }
    odax::check_cell $cell
    set run {}
    foreach g $gates {
        if {$only eq "" || [string match $only* $g]} { lappend run $g }
    }
    set res [run $cell $run]
    set failed {}
    foreach g $run {
        if {[dict get $res $g verdict] ne "PASS"} { lappend failed [title $g] }
    }
    if {[llength $failed]} {
        odax::fail "check $cell: [join $failed {, }] failed (report build/cells/$cell/check.rpt)"
    }
}

proc odax::check::title {g} {
    variable titles
    return [dict get $titles $g]
}

# ---------------------------------------------------------------------------
# Paths and tools
proc odax::check::kit {} {
    set pdk [odax::pdk]
    set d [dict create \
        run_drc  [file join $pdk libs.tech klayout tech drc run_drc.py] \
        netgen_setup [file join $pdk libs.tech netgen ihp-sg13g2_setup.tcl] \
        gds [file join $pdk libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds] \
        cdl [file join $pdk libs.ref sg13g2_stdcell cdl sg13g2_stdcell.cdl] \
        lef [file join $pdk libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]]
    dict for {k f} $d { odax::need_file $f }
    return $d
}

proc odax::check::python {} {
    set py [odax::need_env PYTHON_EXE]
    if {![file executable $py]} { odax::fail "PYTHON_EXE ($py) is not an executable file" }
    return $py
}

# ---------------------------------------------------------------------------
# The gates
proc odax::check::run {cell gates} {
    odax::need_tool magic netgen timeout
    set kit [kit]
    if {[lsearch -glob $gates drc*] >= 0 || "xor_kit" in $gates || "lef_pins" in $gates} { python }
    source [file join [odax::root] tcl odax views.tcl]
    if {[odax::views::stale $cell]} {
        puts "views $cell: build outputs missing or older than the sources; running views"
        odax::views::main $cell
    }
    set dir [odax::build cells $cell]
    set res {}
    foreach g $gates { dict set res $g [dict create verdict FAIL detail "did not run"] }

    # the abutment array (layout, extraction and reference netlist)
    set arr 0
    if {"drc_array" in $gates || "lvs_array" in $gates} {
        set arr [catch {array_build $cell $kit} adict aopts]
    }
    if {$arr} {
        if {[dict get $aopts -errorcode] ne {ODAX FAIL}} { return -options $aopts $adict }
        foreach g {drc_array lvs_array} {
            if {$g in $gates} { dict set res $g detail "array not built: $adict" }
        }
    }

    # start the DRC runs, concurrently
    set jobs {}
    if {"drc_cell" in $gates} {
        dict set jobs drc_cell [drc_start [file join $dir $cell.gds] $cell [file join $dir drc_cell] $kit]
    }
    if {"drc_array" in $gates && !$arr} {
        dict set jobs drc_array [drc_start [dict get $adict gds] [dict get $adict top] \
            [file join $dir drc_array] $kit]
    }

    # LVS and the XOR while DRC runs; an unexpected error still waits for
    # the DRC runs before it is raised
    set err [catch {
        if {"lvs_cell" in $gates} {
            dict set res lvs_cell [netgen_gate \
                [file join $dir ${cell}_lvs.spice] $cell \
                [file join [odax::root] cells $cell $cell.cdl] $cell \
                [file join $dir lvs_cell] $kit]
        }
        if {"lvs_array" in $gates && !$arr} {
            dict set res lvs_array [netgen_gate \
                [dict get $adict spice] [dict get $adict top] \
                [dict get $adict ref] [dict get $adict top] \
                [file join $dir lvs_array] $kit]
        }

        if {"xor_kit" in $gates} {
            dict set res xor_kit [xor_gate $cell [file join $dir $cell.gds] [file join $dir xor_kit] $kit]
        }

        if {"lef_pins" in $gates} {
            dict set res lef_pins [lef_gate $cell [file join $dir $cell.gds] [file join $dir lef_pins]]
        }
    } emsg eopts]

    dict for {g job} $jobs {
        dict set res $g [drc_finish $job]
    }
    if {$err} { return -options $eopts $emsg }
    report $cell $gates $res
    return $res
}

# ---------------------------------------------------------------------------
# DRC
# The last `cores` CPUs this process may use, as a taskset list; empty when
# taskset is missing or fewer CPUs are allowed.
proc odax::check::cpu_set {} {
    variable cores
    if {[auto_execok taskset] eq "" || ![file readable /proc/self/status]} { return {} }
    if {![regexp -line {^Cpus_allowed_list:\s*(\S+)} [odax::read_file /proc/self/status] -> spec]} {
        return {}
    }
    set cpus {}
    foreach part [split $spec ,] {
        if {[regexp {^(\d+)-(\d+)$} $part -> a b]} {
            for {set i $a} {$i <= $b} {incr i} { lappend cpus $i }
        } elseif {[string is integer -strict $part]} {
            lappend cpus $part
        }
    }
    if {[llength $cpus] < $cores} { return {} }
    return [join [lrange $cpus end-[expr {$cores - 1}] end] ,]
}

proc odax::check::drc_start {gds top rundir kit} {
    variable drc_timeout
    file delete -force $rundir
    file mkdir $rundir
    set log [file join $rundir run_drc.out]
    if {![file isfile $gds]} {
        return [dict create rundir $rundir log $log chan {} error "missing GDS $gds"]
    }
    set cmd [list timeout $drc_timeout [python] [dict get $kit run_drc] \
        --path=$gds --topcell=$top --no_density --mp=2 --run_dir=$rundir]
    set cpus [cpu_set]
    if {$cpus ne ""} { set cmd [concat [list taskset -c $cpus] $cmd] }
    # through sh so that the pipe carries nothing and close returns the
    # exit code once the run ends
    set chan [open |[list sh -c {"$@" >"$0" 2>&1 </dev/null} $log {*}$cmd] r]
    return [dict create rundir $rundir log $log chan $chan error {}]
}

proc odax::check::drc_finish {job} {
    if {[dict get $job error] ne ""} {
        return [dict create verdict FAIL detail [dict get $job error]]
    }
    set rc 0
    if {[catch {close [dict get $job chan]} msg opts]} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 255}]
    }
    set log [dict get $job log]
    set logtext [expr {[file isfile $log] ? [odax::read_file $log] : ""}]
    set dbs [glob -nocomplain -directory [dict get $job rundir] *_full.lyrdb]
    if {[llength $dbs] != 1} {
        return [dict create verdict FAIL rc $rc detail "no report database (exit code $rc, log $log)"]
    }
    set db [lindex $dbs 0]
    if {[catch {drc_parse [odax::read_file $db]} rep]} {
        return [dict create verdict FAIL rc $rc detail "report $db: $rep"]
    }
    return [drc_verdict $rc $rep $logtext $db]
}

# A KLayout report database: dict categories (the rule names it lists,
# i.e. the rules the deck ran) and items (a rule name per violation).
# Raises an error when the text is not a whole report.
proc odax::check::drc_parse {text} {
    if {![regexp {<report-database>} $text] || ![regexp {</report-database>\s*$} $text]} {
        error "not a complete report database"
    }
    if {![regexp {<items>(.*)</items>} $text -> body] && ![regexp {<items\s*/>} $text]} {
        error "report database has no items section"
    }
    if {![info exists body]} { set body "" }
    set opens [regexp -all {<item>} $body]
    set closes [regexp -all {</item>} $body]
    if {$opens != $closes} { error "report database items are cut ($opens opened, $closes closed)" }
    set rules {}
    foreach {- item} [regexp -all -inline {<item>(.*?)</item>} $body] {
        if {![regexp {<category>'?([^<']*)'?</category>} $item -> rule]} {
            error "report database item without a category"
        }
        lappend rules $rule
    }
    if {[llength $rules] != $opens} { error "report database items could not all be read" }
    # the rule categories: every <category><name> before the cells section
    set cells [string first <cells $text]
    if {$cells < 0} { error "report database has no cells section" }
    set head [string range $text 0 [expr {$cells - 1}]]
    set cats {}
    foreach {- name} [regexp -all -inline {<category>\s*<name>([^<]*)</name>} $head] {
        lappend cats [string trim $name "' "]
    }
    return [dict create categories $cats items $rules]
}

# Rule groups that the kit deck runs on any layout, as the category name
# prefixes of its report: a report without one of them comes from a run
# that did not check that layer.
proc odax::check::drc_groups {} {
    return {Activ Act. GatPoly Gat. Cont Cnt. Metal1 M1. NWell NW. pSD pSD.}
}

# The line that the kit's run_drc.py writes last, once its run, its report
# merge and its verdict are done.
proc odax::check::drc_done {logtext} {
    return [regexp -line {\| INFO +\| Total DRC Run time: [0-9.]+ seconds} $logtext]
}

# Pass only with exit code 0, the deck's completion line in its log, a
# report whose categories hold every rule group of drc_groups, and no item.
proc odax::check::drc_verdict {rc rep logtext {db {}}} {
    set items [dict get $rep items]
    set cats [dict get $rep categories]
    set n [llength $items]
    set counts {}
    foreach r $items { dict incr counts $r }
    set rules [join [lmap {r c} $counts {expr {"$r x$c"}}] {, }]
    set res [dict create verdict FAIL rc $rc count $n rules [dict keys $counts] db $db]
    if {$n > 0} {
        return [dict replace $res detail "$n violations ($rules), exit code $rc"]
    }
    if {![llength $cats]} {
        return [dict replace $res detail "report lists no rule: the deck checked nothing (exit code $rc)"]
    }
    set missing {}
    foreach {group prefix} [drc_groups] {
        if {[lsearch -glob $cats $prefix*] < 0} { lappend missing $group }
    }
    if {[llength $missing]} {
        return [dict replace $res detail "report has no [join $missing {, }] rules ([llength $cats] rules listed, exit code $rc)"]
    }
    if {![drc_done $logtext]} {
        return [dict replace $res detail "run_drc.py log has no completion line (exit code $rc)"]
    }
    if {$rc != 0} {
        return [dict replace $res detail "run_drc.py exit code $rc with no violation in its report"]
    }
    return [dict replace $res verdict PASS detail "0 violations, [llength $cats] rules checked"]
}

# ---------------------------------------------------------------------------
# LVS (netgen)
proc odax::check::netgen_gate {layout lcell schem scell dir kit} {
    variable netgen_timeout
    file delete -force $dir
    file mkdir $dir
    foreach f [list $layout $schem] {
        if {![file isfile $f]} { return [dict create verdict FAIL detail "missing $f"] }
    }
    set out [file join $dir lvs.out]
    set log [file join $dir netgen.log]
    set here [pwd]
    cd $dir
    set rc [odax::run $log timeout $netgen_timeout netgen -batch lvs \
        "$layout $lcell" "$schem $scell" [dict get $kit netgen_setup] $out < /dev/null]
    cd $here
    if {![file isfile $out]} {
        return [dict create verdict FAIL detail "netgen wrote no report (exit code $rc, log $log)"]
    }
    set v [netgen_verdict [odax::read_file $out]]
    dict set v report $out
    return $v
}

# Verdict from a netgen report: the last "Final result" line must say
# "Circuits match uniquely.", and no line may report property errors
# ("Property errors were found", "match uniquely with property errors",
# "cells had property errors": a subcell's property error in a
# hierarchical run shows only in the last two) or a netlist mismatch.  The
# exit code is not read.
proc odax::check::netgen_verdict {text} {
    set finals [regexp -all -inline -line {^Final result: (.*)$} $text]
    if {[llength $finals] == 0} {
        return [dict create verdict FAIL detail "netgen report has no final result"]
    }
    set final [string trim [lindex $finals end]]
    if {[regexp -nocase -line {^.*property errors.*$} $text line]} {
        return [dict create verdict FAIL detail "[string trim $line] (final result: $final)"]
    }
    if {[regexp -line {^.*Netlists do not match.*$} $text line]} {
        return [dict create verdict FAIL detail "[string trim $line] (final result: $final)"]
    }
    if {$final ne "Circuits match uniquely."} {
        return [dict create verdict FAIL detail "final result: $final"]
    }
    return [dict create verdict PASS detail "circuits match uniquely, no property errors"]
}

# ---------------------------------------------------------------------------
# XOR against the kit cells
proc odax::check::xor_gate {cell gds dir kit} {
    file delete -force $dir
    file mkdir $dir
    if {![file isfile $gds]} { return [dict create verdict FAIL detail "missing $gds"] }
    set script [file join [odax::root] klayout kit_xor.py]
    if {![file isfile $script]} { return [dict create verdict FAIL detail "missing $script"] }
    set log [file join $dir kit_xor.out]
    set rc [odax::run $log [python] $script $gds $cell [dict get $kit gds]]
    return [xor_verdict $rc [odax::read_file $log]]
}

# Pass only with exit code 0, a count of kit cells read, no EQUAL line and
# the closing PASS line.
proc odax::check::xor_verdict {rc text} {
    set eq [regexp -all -inline -line {^kit (\S+) EQUAL (\S+)$} $text]
    if {[llength $eq]} {
        set names [lmap {- n o} $eq {expr {"$n ($o)"}}]
        return [dict create verdict FAIL detail "equal to kit cell [join $names {, }]"]
    }
    if {![regexp -line {^kit_xor: checked (\d+)$} $text -> n] || $n == 0} {
        return [dict create verdict FAIL detail "kit_xor.py compared no kit cell (exit code $rc)"]
    }
    set last [lindex [split [string trim $text] \n] end]
    if {$rc != 0 || $last ne "kit_xor: PASS"} {
        return [dict create verdict FAIL detail "kit_xor.py: exit code $rc, last line: $last"]
    }
    return [dict create verdict PASS detail "differs from all $n kit cells"]
}

# ---------------------------------------------------------------------------
# LEF pins against the GDS
proc odax::check::lef_gate {cell gds dir} {
    file delete -force $dir
    file mkdir $dir
    set lef [file join [odax::root] lef $cell.lef]
    set cdl [file join [odax::root] cells $cell $cell.cdl]
    foreach f [list $gds $lef $cdl [file join [odax::root] klayout lef_pins.py]] {
        if {![file isfile $f]} { return [dict create verdict FAIL detail "missing $f"] }
    }
    set ports [odax::views::subckt_ports [odax::read_file $cdl] $cell "CDL of $cell"]
    set log [file join $dir lef_pins.out]
    set rc [odax::run $log [python] [file join [odax::root] klayout lef_pins.py] $lef $gds $cell [join $ports ,]]
    return [lef_verdict $rc [odax::read_file $log] $ports]
}

# Pass only with exit code 0, an "ok" line for every port of the .subckt
# line and for nothing else, no FAIL line and the closing PASS line.
proc odax::check::lef_verdict {rc text ports} {
    set bad [regexp -all -inline -line {^pin \S+ FAIL: .*$} $text]
    if {[llength $bad]} {
        return [dict create verdict FAIL detail [lindex $bad 0]]
    }
    set oks [lsort [lmap {- p} [regexp -all -inline -line {^pin (\S+) ok } $text] {set p}]]
    set last [lindex [split [string trim $text] \n] end]
    if {$rc != 0 || $last ne "lef_pins: PASS"} {
        return [dict create verdict FAIL detail "lef_pins.py: exit code $rc, [llength $oks] pins ok, last line: $last"]
    }
    if {![llength $ports] || $oks ne [lsort $ports]} {
        return [dict create verdict FAIL detail "lef_pins.py: pins ok {$oks}, ports of the .subckt line {$ports}"]
    }
    return [dict create verdict PASS detail "[llength $oks] pins on their labelled Metal1"]
}

# ---------------------------------------------------------------------------
# The abutment array
# Widths from a LEF text: dict macro -> width.
proc odax::check::lef_sizes {text} {
    set d {}
    foreach {- m w} [regexp -all -inline {MACRO\s+(\S+)\s[^M]*?SIZE\s+([0-9.]+)\s+BY} $text] {
        dict set d $m $w
    }
    return $d
}

# First Metal1 rectangle of each pin in a cell LEF: dict pin -> {x1 y1 x2 y2}.
proc odax::check::lef_pin_rects {text} {
    set d {}
    foreach {- pin body} [regexp -all -inline {PIN\s+(\S+)\s(.*?)END\s+\1\s} $text] {
        if {[regexp {LAYER Metal1 ;\s*RECT\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)} $body -> a b c e]} {
            dict set d $pin [list $a $b $c $e]
        }
    }
    return $d
}

# Rows of the array: each {orient {inst cell mirror} ...}; mirror 1 places
# the cell mirrored left-right.  CELL stands for the odax cell.
proc odax::check::array_rows {} {
    return {
        {N  {{k0 sg13g2_inv_1 0} {h0 CELL 0} {h1 CELL 0} {h2 CELL 1} {k1 sg13g2_fill_1 0} {h3 CELL 0} {k2 sg13g2_nand2_1 0}}}
        {FS {{k3 sg13g2_nand2_1 0} {h4 CELL 0} {h5 CELL 1} {k4 sg13g2_inv_1 0} {h6 CELL 0} {k5 sg13g2_fill_1 0}}}
    }
}

# Placement: list of {inst cell orient x y} (x, y: where the cell's origin
# lands) and the pin labels {name x1 y1 x2 y2}.
proc odax::check::array_plan {cell widths pinrects} {
    set H [odax::spec row height]
    set insts {}
    set labels {}
    set y0 0.0
    foreach row [array_rows] {
        lassign $row rorient items
        set x0 0.0
        foreach it $items {
            lassign $it inst c mirror
            if {$c eq "CELL"} { set c $cell }
            if {![dict exists $widths $c]} { odax::fail "no width for $c" }
            set w [dict get $widths $c]
            set flip [expr {$rorient eq "FS"}]
            set orient [lindex {N FN FS S} [expr {$mirror + 2 * $flip}]]
            set ox [expr {$mirror ? $x0 + $w : $x0}]
            set oy [expr {$flip ? $y0 + $H : $y0}]
            lappend insts [list $inst $c $orient [fmt $ox] [fmt $oy]]
            if {$c eq $cell} {
                foreach pin [dict keys $pinrects] {
                    if {$pin in {VDD VSS}} { continue }
                    lassign [dict get $pinrects $pin] a b e f
                    set xs [list [expr {$mirror ? $ox - $a : $ox + $a}] [expr {$mirror ? $ox - $e : $ox + $e}]]
                    set ys [list [expr {$flip ? $oy - $b : $oy + $b}] [expr {$flip ? $oy - $f : $oy + $f}]]
                    lappend labels [list ${inst}_$pin \
                        [fmt [tcl::mathfunc::min {*}$xs]] [fmt [tcl::mathfunc::min {*}$ys]] \
                        [fmt [tcl::mathfunc::max {*}$xs]] [fmt [tcl::mathfunc::max {*}$ys]]]
                }
            }
            set x0 [expr {$x0 + $w}]
        }
        set y0 [expr {$y0 + $H}]
    }
    # rails: VSS at the bottom and top edges, VDD shared in the middle
    set rw [odax::spec row rail_width]
    foreach {name yc} [list VSS 0.0 VDD $H VSS [expr {2 * $H}]] {
        lappend labels [list $name 0.1 [fmt [expr {$yc - $rw / 2}]] 0.4 [fmt [expr {$yc + $rw / 2}]]]
    }
    return [list $insts $labels]
}

proc odax::check::fmt {v} {
    return [format %.3f $v]
}

# The subcircuit blocks of a CDL text: dict name -> text.
proc odax::check::cdl_blocks {text} {
    set d {}
    set cur {}
    foreach line [split $text \n] {
        set w [string tolower [lindex [regexp -inline -all {\S+} $line] 0]]
        if {$w eq ".subckt"} {
            set cur [lindex [regexp -inline -all {\S+} $line] 1]
            dict set d $cur "$line\n"
        } elseif {$cur ne ""} {
            dict append d $cur "$line\n"
            if {$w eq ".ends"} { set cur {} }
        }
    }
    return $d
}

# Reference netlist of the array: the odax cell's CDL, the kit cells' CDL,
# and a top subcircuit that places each cell BY POSITION.  An odax instance
# gets its nets in the Verilog model's port order (then VDD VSS); a kit
# instance in the kit CDL's own order.
proc odax::check::array_reference {cell top insts labels celltext kittext vports} {
    set kit [cdl_blocks $kittext]
    set txt "* Reference netlist of the abutment array $top (tcl/odax/check.tcl).\n"
    append txt "* $cell is placed by position in the Verilog port order: [join $vports { }] VDD VSS.\n\n"
    append txt [string trim $celltext \n] "\n\n"
    set used {}
    foreach i $insts {
        set c [lindex $i 1]
        if {$c ne $cell && $c ni $used} { lappend used $c }
    }
    foreach c $used {
        if {![dict exists $kit $c]} { odax::fail "kit CDL has no subcircuit $c" }
        append txt [dict get $kit $c] "\n"
    }
    set plist {}
    foreach p [lmap l $labels {lindex $l 0}] {
        if {$p ni $plist} { lappend plist $p }
    }
    append txt ".SUBCKT $top [join $plist { }]\n"
    foreach i $insts {
        lassign $i inst c
        if {$c eq $cell} {
            set nets {}
            foreach p $vports { lappend nets ${inst}_$p }
            lappend nets VDD VSS
        } else {
            set nets {}
            foreach p [odax::views::subckt_ports [dict get $kit $c] $c "kit CDL"] {
                lappend nets [expr {$p in {VDD VSS} ? $p : "${inst}_$p"}]
            }
        }
        append txt "X$inst [join $nets { }] $c\n"
    }
    append txt ".ENDS\n"
    return $txt
}

proc odax::check::array_build {cell kit} {
    set dir [odax::build cells $cell abut]
    set top ${cell}_abut
    foreach f [glob -nocomplain -directory $dir *] { file delete -force $f }
    set widths [lef_sizes [odax::read_file [dict get $kit lef]]]
    set celllef [file join [odax::root] build cells $cell $cell.lef]
    odax::need_file $celllef
    set ltext [odax::read_file $celllef]
    dict set widths $cell [dict get [lef_sizes $ltext] $cell]
    set pins [lef_pin_rects $ltext]
    foreach p [odax::views::expected_ports $cell] {
        if {![dict exists $pins $p]} { odax::fail "LEF of $cell has no Metal1 shape for pin $p" }
    }
    lassign [array_plan $cell $widths $pins] insts labels
    set mag [file join [odax::root] cells $cell $cell.mag]
    set plan [file join $dir plan.tcl]
    odax::write_file $plan [join [list \
        [list set top $top] \
        [list set kitgds [dict get $kit gds]] \
        [list set mags [list $mag]] \
        [list set insts $insts] \
        [list set labels $labels] \
        [list set out $dir]] \n]\n
    odax::views::run_magic [file join [odax::root] magic abut.tcl] [file join $dir abut.log] \
        [list ODAX_PLAN $plan] ODAX-ABUT-DONE
    set gds [file join $dir $top.gds]
    set spice [file join $dir $top.spice]
    foreach f [list $gds $spice] {
        if {![file isfile $f] || [file size $f] == 0} {
            odax::fail "magic wrote no [file tail $f] (log [file join $dir abut.log])"
        }
    }
    set ref [file join $dir ${top}_ref.spice]
    set cdl [file join [odax::root] cells $cell $cell.cdl]
    odax::need_file $cdl
    odax::write_file $ref [array_reference $cell $top $insts $labels \
        [odax::read_file $cdl] [odax::read_file [dict get $kit cdl]] [odax::verilog_ports $cell]]
    return [dict create top $top gds $gds spice $spice ref $ref]
}

# ---------------------------------------------------------------------------
# Report
proc odax::check::report {cell gates res} {
    variable titles
    set lines {}
    lappend lines "odax check $cell"
    lappend lines "Six gates: the kit's run_drc.py (--no_density) on the cell and on the"
    lappend lines "abutment array $cell\_abut; netgen with the kit setup on the cell (pins by"
    lappend lines "name) and on the array (the CDL placed by position in the Verilog pin order);"
    lappend lines "klayout/kit_xor.py: Activ, GatPoly, Metal1 XOR against every kit cell;"
    lappend lines "klayout/lef_pins.py: every port of the CDL's .subckt line is a PIN of the"
    lappend lines "committed LEF, with no other PIN, each on the Metal1 shape carrying its label."
    lappend lines ""
    foreach g $::odax::check::gates {
        if {$g ni $gates} {
            set line [format "%-10s NOT RUN  (not selected)" [title $g]]
        } else {
            set line [format "%-10s %-8s %s" [title $g] [dict get $res $g verdict] [dict get $res $g detail]]
        }
        lappend lines $line
        puts $line
    }
    odax::write_file [file join [odax::build cells $cell] check.rpt] "[join $lines \n]\n"
}
