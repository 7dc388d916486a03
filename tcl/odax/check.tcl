# odax check <cell> ?<cell> ...? ?-only drc|lvs|xor|lef?: the sign-off
# gates of one or more cells (all of them unless -only picks one kind).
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
# The views step runs first for each cell whose outputs are missing or
# older than the sources (with an array gate, for each other drawn cell
# too: the array places them).  All DRC layouts of the command (each cell and
# its array) go into one pack GDS (klayout/drc_pack.py) and ONE run of
# run_drc.py, in the background while the LVS, XOR and LEF gates of the
# cells run one after another; each violation is judged in the layout
# whose cells it is reported in (see DRC below).  A run costs 40 to 100 s
# whatever its size: `taskset -c 0-3 tclsh bin/odax.tcl check odax_ha_1`
# (views built, 4 CPUs of an 8-CPU machine whose other CPUs were busy, DRC
# on 3 of them) took 48 s wall, where the two concurrent DRC runs of
# commit ce6bb1e took 95 s on the same CPUs.  A gate that cannot run
# fails.
# Writes build/cells/<cell>/check.rpt for each cell and prints one verdict
# line per gate (prefixed "<cell>: " when several cells are checked); any
# failed gate gives a non-zero exit and one error line naming the failed
# cells and gates.
# The array's two VSS rails (bottom and top edge) are joined by their label
# name only, as in a placed row whose rails the power grid joins; Magic
# reports this as a label on two unconnected nodes (abut.log).
namespace eval odax::check {
    variable gates {drc_cell drc_array lvs_cell lvs_array xor_kit lef_pins}
    variable titles {drc_cell {DRC cell} drc_array {DRC array} lvs_cell {LVS cell} lvs_array {LVS array} xor_kit {XOR kit} lef_pins {LEF pins}}
    # Guards against hung tools (seconds).  Not limits of any check.
    variable drc_timeout 1200
    variable netgen_timeout 300
    # CPUs that the DRC run may use, through taskset, with run_drc.py
    # --mp set to their count (3 parts took 47 s on the six-slot pack of
    # tests/test_30_check.tcl where 2 parts took 73 s, on the same 3
    # CPUs); with fewer CPUs allowed, no taskset and --mp=2 (its --mp=1
    # path fails to merge its reports).
    variable cores 3
    # the top cell of a DRC pack (klayout/drc_pack.py)
    variable pack_top odax_drc_pack
}

# odax check <cell> ?<cell> ...? ?-only drc|lvs|xor|lef?
proc odax::check::main {args} {
    variable gates
    set usage "usage: odax.tcl check <cell> ?<cell> ...? ?-only drc|lvs|xor|lef?"
    set only {}
    set cells {}
    while {[llength $args]} {
        set args [lassign $args a]
        switch -- $a {
            -only {
                set args [lassign $args only]
                if {$only ni {drc lvs xor lef}} { odax::fail "check: -only takes drc, lvs, xor or lef, not '$only'" }
            }
            default {
                if {[string match -* $a]} { odax::fail $usage }
                if {$a in $cells} { odax::fail "check: cell $a given twice" }
                lappend cells $a
            }
        }
    }
    if {![llength $cells]} { odax::fail $usage }
    foreach cell $cells { odax::check_cell $cell }
    set run {}
    foreach g $gates {
        if {$only eq "" || [string match $only* $g]} { lappend run $g }
    }
    set res [run $cells $run]
    set msg [summary $cells $run $res]
    if {$msg ne ""} { odax::fail $msg }
}

# The error line of a check run: empty when every gate of every cell
# passed, else the cells and their failed gates.
proc odax::check::summary {cells gates res} {
    set failed {}
    foreach cell $cells {
        set fg {}
        foreach g $gates {
            if {![dict exists $res $cell $g verdict] || [dict get $res $cell $g verdict] ne "PASS"} {
                lappend fg [title $g]
            }
        }
        if {[llength $fg]} { dict set failed $cell $fg }
    }
    if {![dict size $failed]} { return "" }
    if {[llength $cells] == 1} {
        set cell [lindex $cells 0]
        return "check $cell: [join [dict get $failed $cell] {, }] failed (report build/cells/$cell/check.rpt)"
    }
    set parts [lmap {c fg} $failed {expr {"$c ([join $fg {, }])"}}]
    return "check: failed [join $parts {; }] (reports build/cells/<cell>/check.rpt)"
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
# The gates of several cells.  Returns dict cell -> gate -> verdict dict.
proc odax::check::run {cells gates} {
    odax::need_tool magic netgen timeout
    set kit [kit]
    if {[lsearch -glob $gates drc*] >= 0 || "xor_kit" in $gates || "lef_pins" in $gates} { python }
    source [file join [odax::root] tcl odax views.tcl]
    # the abutment array also places the other drawn cells (their LEF
    # widths come from their build outputs), so their views are built too
    set vcells $cells
    if {"drc_array" in $gates || "lvs_array" in $gates} {
        foreach o [odax::built_cells] { if {$o ni $vcells} { lappend vcells $o } }
    }
    foreach cell $vcells {
        if {[odax::views::stale $cell]} {
            puts "views $cell: build outputs missing or older than the sources; running views"
            odax::views::main $cell
        }
    }
    set res {}
    set arrays {}
    # DRC slots of all cells: {name gds top}, and slot -> {cell gate}
    set slots {}
    set owner {}
    foreach cell $cells {
        set dir [odax::build cells $cell]
        foreach g $gates { dict set res $cell $g [dict create verdict FAIL detail "did not run"] }
        # the abutment array (layout, extraction and reference netlist)
        if {"drc_array" in $gates || "lvs_array" in $gates} {
            if {[catch {array_build $cell $kit} adict aopts]} {
                if {[dict get $aopts -errorcode] ne {ODAX FAIL}} { return -options $aopts $adict }
                foreach g {drc_array lvs_array} {
                    if {$g in $gates} { dict set res $cell $g detail "array not built: $adict" }
                }
            } else {
                dict set arrays $cell $adict
            }
        }
        if {"drc_cell" in $gates} {
            lappend slots [list $cell/cell [file join $dir $cell.gds] $cell]
            dict set owner $cell/cell [list $cell drc_cell]
        }
        if {"drc_array" in $gates && [dict exists $arrays $cell]} {
            lappend slots [list $cell/array [dict get $arrays $cell gds] [dict get $arrays $cell top]]
            dict set owner $cell/array [list $cell drc_array]
        }
    }

    # one kit DRC run for all slots, in the background
    set job {}
    if {[llength $slots]} {
        if {[llength $cells] == 1} {
            set rundir [odax::build cells [lindex $cells 0] drc]
        } else {
            set rundir [odax::build check [join $cells +]]
        }
        set job [drc_slots_start $slots $rundir $kit]
    }

    # LVS, the XOR and the LEF pins while DRC runs; an unexpected error
    # still waits for the DRC run before it is raised
    set err [catch {
        foreach cell $cells {
            set dir [odax::build cells $cell]
            if {"lvs_cell" in $gates} {
                dict set res $cell lvs_cell [netgen_gate \
                    [file join $dir ${cell}_lvs.spice] $cell \
                    [file join [odax::root] cells $cell $cell.cdl] $cell \
                    [file join $dir lvs_cell] $kit]
            }
            if {"lvs_array" in $gates && [dict exists $arrays $cell]} {
                set adict [dict get $arrays $cell]
                dict set res $cell lvs_array [netgen_gate \
                    [dict get $adict spice] [dict get $adict top] \
                    [dict get $adict ref] [dict get $adict top] \
                    [file join $dir lvs_array] $kit]
            }
            if {"xor_kit" in $gates} {
                dict set res $cell xor_kit [xor_gate $cell [file join $dir $cell.gds] [file join $dir xor_kit] $kit]
            }
            if {"lef_pins" in $gates} {
                dict set res $cell lef_pins [lef_gate $cell [file join $dir $cell.gds] [file join $dir lef_pins]]
            }
        }
    } emsg eopts]

    if {$job ne ""} {
        dict for {name v} [drc_slots_finish $job] {
            lassign [dict get $owner $name] cell g
            dict set res $cell $g $v
        }
    }
    if {$err} { return -options $eopts $emsg }
    foreach cell $cells {
        foreach line [report $cell $gates [dict get $res $cell]] {
            puts [expr {[llength $cells] == 1 ? $line : "$cell: $line"}]
        }
    }
    return $res
}

# ---------------------------------------------------------------------------
# DRC
# Several layouts (slots, each {name gds top}) go into one kit DRC run:
# klayout/drc_pack.py copies each slot's top cell with its hierarchy into
# one GDS, every cell of slot k renamed with the prefix s<k>__, the slots
# in a row 40 um apart.  The kit deck runs in deep mode and reports each
# item in the cell where it is found, so the prefix of that cell tells the
# slot; an item in a cell of no slot (the pack's top) fails every slot.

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

# Starts run_drc.py on one GDS in the background.  Returns a job dict
# (rundir log chan error) for drc_wait.
proc odax::check::drc_start {gds top rundir kit} {
    variable drc_timeout
    file delete -force $rundir
    file mkdir $rundir
    set log [file join $rundir run_drc.out]
    if {![file isfile $gds]} {
        return [dict create rundir $rundir log $log chan {} error "missing GDS $gds"]
    }
    # one deck part a CPU of the taskset; --mp=2 without it
    set cpus [cpu_set]
    set mp [expr {$cpus eq "" ? 2 : [llength [split $cpus ,]]}]
    # --density_thr is the thread count of each KLayout process of the run
    # (its default: every CPU); one thread, see block.tcl's DRC step
    set cmd [list timeout $drc_timeout [python] [dict get $kit run_drc] \
        --path=$gds --topcell=$top --no_density --mp=$mp --density_thr=1 --run_dir=$rundir]
    if {$cpus ne ""} { set cmd [concat [list taskset -c $cpus] $cmd] }
    # through sh so that the pipe carries nothing and close returns the
    # exit code once the run ends
    set chan [open |[list sh -c {"$@" >"$0" 2>&1 </dev/null} $log {*}$cmd] r]
    return [dict create rundir $rundir log $log chan $chan error {}]
}

# Waits for a drc_start job.  Returns dict rc, log, logtext, db (the merged
# report database, empty when there is not exactly one) and error (why
# the run gave nothing to judge, else empty).
proc odax::check::drc_wait {job} {
    set log [dict get $job log]
    set out [dict create rc 255 log $log logtext "" db "" error [dict get $job error]]
    if {[dict get $job error] ne ""} { return $out }
    set rc 0
    if {[catch {close [dict get $job chan]} msg opts]} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 255}]
    }
    dict set out rc $rc
    if {[file isfile $log]} { dict set out logtext [odax::read_file $log] }
    set dbs [glob -nocomplain -directory [dict get $job rundir] *_full.lyrdb]
    if {[llength $dbs] != 1} {
        dict set out error "no report database (exit code $rc, log $log)"
    } else {
        dict set out db [lindex $dbs 0]
    }
    return $out
}

# Packs the slots and starts one run_drc.py on the pack.  A slot whose GDS
# is missing fails alone; when the pack script fails, every slot fails.
# Returns a job dict for drc_slots_finish.
proc odax::check::drc_slots_start {slots rundir kit} {
    variable pack_top
    file delete -force $rundir
    file mkdir $rundir
    if {![llength $slots]} { odax::fail "DRC: no layout to check" }
    set names {}
    foreach s $slots {
        if {[llength $s] != 3 || [regexp {\s} [lindex $s 0]] || [lindex $s 0] eq ""} {
            odax::fail "DRC slot '$s' is not {name gds top} with a name of one word"
        }
        set n [lindex $s 0]
        if {$n in $names} { odax::fail "DRC slot $n given twice" }
        lappend names $n
    }
    set job [dict create rundir $rundir names $names fails {} prefixes {} drc {}]
    set packed {}
    foreach s $slots {
        lassign $s name gds top
        if {![file isfile $gds]} {
            dict set job fails $name "missing GDS $gds"
        } else {
            lappend packed $s
        }
    }
    if {![llength $packed]} { return $job }
    set script [file join [odax::root] klayout drc_pack.py]
    set gds [file join $rundir $pack_top.gds]
    set log [file join $rundir drc_pack.out]
    set why {}
    if {![file isfile $script]} {
        set why "missing $script"
    } else {
        set rc [odax::run $log [python] $script $gds $pack_top {*}[concat {*}$packed]]
        set map [file rootname $gds].slots
        set maptext [expr {[file isfile $map] ? [odax::read_file $map] : ""}]
        if {[catch {pack_slots $rc [odax::read_file $log] $maptext [lmap s $packed {lindex $s 0}]} prefixes]} {
            set why "drc_pack.py: $prefixes (log $log)"
        }
    }
    if {$why ne ""} {
        foreach s $packed { dict set job fails [lindex $s 0] $why }
        return $job
    }
    dict set job prefixes $prefixes
    dict set job drc [drc_start $gds $pack_top [file join $rundir run] $kit]
    return $job
}

# The slot map that drc_pack.py wrote, read with its exit code and output:
# dict name -> prefix, one entry a slot in the order given.  Raises an
# error unless the exit code is 0, the output ends with "drc_pack: PASS",
# every slot has one line and no prefix starts another.
proc odax::check::pack_slots {rc out maptext names} {
    set last [lindex [split [string trim $out] \n] end]
    if {$rc != 0 || $last ne "drc_pack: PASS"} {
        error "exit code $rc, last line: $last"
    }
    set map {}
    foreach line [split [string trim $maptext] \n] {
        if {![regexp {^slot (\d+) (\S+) prefix (\S+) top (\S+) dx (-?\d+) dy (-?\d+) bbox( -?[0-9.]+){4}$} $line -> k n p]} {
            error "unparsed slot line: $line"
        }
        if {[dict exists $map $n]} { error "slot $n listed twice" }
        dict set map $n $p
    }
    if {[dict keys $map] ne $names} {
        error "slots listed {[dict keys $map]}, not {$names}"
    }
    foreach {n p} $map {
        foreach {m q} $map {
            if {$n ne $m && [string first $p $q] == 0} { error "prefix $p of $n starts prefix $q of $m" }
        }
    }
    return $map
}

# Waits for the run of a drc_slots_start job.  Returns dict name -> verdict
# dict, in the order of the slots.
proc odax::check::drc_slots_finish {job} {
    set v {}
    set prefixes [dict get $job prefixes]
    if {[dict size $prefixes]} {
        set r [drc_wait [dict get $job drc]]
        if {[dict get $r error] ne ""} {
            dict for {name p} $prefixes {
                dict set v $name [dict create verdict FAIL rc [dict get $r rc] detail [dict get $r error]]
            }
        } else {
            set v [drc_slot_verdicts [dict get $r rc] [odax::read_file [dict get $r db]] \
                [dict get $r logtext] [dict get $r db] $prefixes]
        }
    }
    set out {}
    foreach name [dict get $job names] {
        if {[dict exists $job fails $name]} {
            dict set out $name [dict create verdict FAIL detail [dict get $job fails $name]]
        } else {
            dict set out $name [dict get $v $name]
        }
    }
    return $out
}

# DRC a list of slots {name gds top} in one kit run; returns dict
# name -> verdict dict.
proc odax::check::drc_slots {slots rundir kit} {
    return [drc_slots_finish [drc_slots_start $slots $rundir $kit]]
}

# The verdict of each slot of one run, from its exit code, its report
# text, its log and the slot prefixes (dict name -> prefix).  Each item
# goes to the slot whose prefix starts its cell name; a report that does
# not parse, or an item in a cell of no slot, fails every slot.
proc odax::check::drc_slot_verdicts {rc text logtext db prefixes} {
    set out {}
    if {[catch {drc_parse $text} rep]} {
        dict for {name p} $prefixes {
            dict set out $name [dict create verdict FAIL rc $rc detail "report $db: $rep"]
        }
        return $out
    }
    set own {}
    dict for {name p} $prefixes { dict set own $name {} }
    set stray {}
    foreach rule [dict get $rep items] cell [dict get $rep cells] {
        set slot {}
        dict for {name p} $prefixes {
            if {[string first $p $cell] == 0} { set slot $name; break }
        }
        if {$slot eq ""} {
            dict incr stray "$cell $rule"
        } else {
            dict lappend own $slot $rule
        }
    }
    set total [llength [dict get $rep items]]
    dict for {name p} $prefixes {
        set items [dict get $own $name]
        set v [drc_verdict $rc [dict replace $rep items $items cells {}] $logtext $db \
            [expr {$total - [llength $items]}]]
        if {[dict size $stray]} {
            set n 0
            set what {}
            dict for {k c} $stray {
                incr n $c
                lappend what "[lindex $k 1] x$c in [lindex $k 0]"
            }
            set d "$n violations in cells of no slot ([join $what {, }]), exit code $rc"
            if {[dict get $v verdict] ne "PASS"} { append d "; [dict get $v detail]" }
            set v [dict replace $v verdict FAIL detail $d]
        }
        dict set out $name $v
    }
    return $out
}

# A KLayout report database: dict categories (the rule names it lists,
# i.e. the rules the deck ran), items (a rule name per violation) and
# cells (the cell each item is reported in, in the order of items).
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
    set cells {}
    foreach {- item} [regexp -all -inline {<item>(.*?)</item>} $body] {
        if {![regexp {<category>'?([^<']*)'?</category>} $item -> rule]} {
            error "report database item without a category"
        }
        if {![regexp {<cell>([^<]+)</cell>} $item -> cell] || [string trim $cell] eq ""} {
            error "report database item without a cell"
        }
        lappend rules $rule
        lappend cells [string trim $cell]
    }
    if {[llength $rules] != $opens} { error "report database items could not all be read" }
    # the rule categories: every <category><name> before the cells section
    set cellsec [string first <cells $text]
    if {$cellsec < 0} { error "report database has no cells section" }
    set head [string range $text 0 [expr {$cellsec - 1}]]
    set cats {}
    foreach {- name} [regexp -all -inline {<category>\s*<name>([^<]*)</name>} $head] {
        lappend cats [string trim $name "' "]
    }
    return [dict create categories $cats items $rules cells $cells]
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

# The line that run_drc.py logs when one of its rule tables did not run
# through (the table's report is then missing from the merge, and the
# exit code does not show it); empty when there is none.
proc odax::check::drc_table_failed {logtext} {
    if {[regexp -line {^.*generated an exception.*$} $logtext line]} { return [string trim $line] }
    return ""
}

# Pass only with no item, a report whose categories hold every rule group
# of drc_groups, the deck's completion line in its log, no rule table
# that failed, and the exit code that the whole run's items call for: 0
# when no layout of the run has an item, 1 (run_drc.py's code for
# violations) when `others` items lie in the other layouts of the run.
proc odax::check::drc_verdict {rc rep logtext {db {}} {others 0}} {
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
    set bad [drc_table_failed $logtext]
    if {$bad ne ""} {
        return [dict replace $res detail "run_drc.py log: $bad (exit code $rc)"]
    }
    if {$others == 0 && $rc != 0} {
        return [dict replace $res detail "run_drc.py exit code $rc with no violation in its report"]
    }
    if {$others > 0 && $rc != 1} {
        return [dict replace $res detail "run_drc.py exit code $rc with $others violations in the other layouts of its run (1 expected)"]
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
    set bad [regexp -all -inline -line {^(?:pin \S+|cuts Via1) FAIL: .*$} $text]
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
    if {![regexp -line {^cuts Via1 ok \((\d+) squares, (\d+) rects\)$} $text -> nc nr]} {
        return [dict create verdict FAIL detail "lef_pins.py: no 'cuts Via1 ok' line"]
    }
    return [dict create verdict PASS detail "[llength $oks] pins on their labelled Metal1, $nc Via1 squares under the LEF's $nr Via1 RECTs"]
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
        {N  {{k0 sg13g2_inv_1 0} {h0 CELL 0} {h1 CELL 0} {o0 OTHERS 0} {h2 CELL 1} {k1 sg13g2_fill_1 0} {h3 CELL 0} {k2 sg13g2_nand2_1 0}}}
        {FS {{k3 sg13g2_nand2_1 0} {h4 CELL 0} {h5 CELL 1} {o1 OTHERS 1} {k4 sg13g2_inv_1 0} {h6 CELL 0} {k5 sg13g2_fill_1 0}}}
    }
}

# Placement: list of {inst cell orient x y} (x, y: where the cell's origin
# lands) and the pin labels {name x1 y1 x2 y2}.
# OTHERS in a row stands for each of `others` (the other drawn odax cells),
# one instance each, named <slot>_<k>; with no others the slot is empty.
proc odax::check::array_plan {cell widths pinrects {others {}}} {
    set H [odax::spec row height]
    set insts {}
    set labels {}
    set y0 0.0
    foreach row [array_rows] {
        lassign $row rorient slots
        set items {}
        foreach it $slots {
            lassign $it inst c mirror
            if {$c ne "OTHERS"} { lappend items $it; continue }
            set k 0
            foreach o $others { lappend items [list ${inst}_$k $o $mirror]; incr k }
        }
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
# the other odax cells' CDL (othertext: their CDL files' text), and a top
# subcircuit that places each cell BY POSITION.  An instance of the cell
# under check gets its nets in the Verilog model's port order (then VDD
# VSS); a kit or other odax instance in its CDL's own order, its pins
# unlabelled nets of their own.
proc odax::check::array_reference {cell top insts labels celltext kittext vports {othertext {}}} {
    set kit [cdl_blocks $kittext]
    dict for {c b} [cdl_blocks $othertext] {
        if {$c ne $cell} { dict set kit $c $b }
    }
    set txt "* Reference netlist of the abutment array $top (tcl/odax/check.tcl).\n"
    append txt "* $cell is placed by position in the Verilog port order: [join $vports { }] VDD VSS.\n\n"
    append txt [string trim $celltext \n] "\n\n"
    set used {}
    foreach i $insts {
        set c [lindex $i 1]
        if {$c ne $cell && $c ni $used} { lappend used $c }
    }
    foreach c $used {
        if {![dict exists $kit $c]} { odax::fail "neither the kit CDL nor an odax CDL has a subcircuit $c" }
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
    # the other drawn odax cells: their layouts, LEF widths and CDL
    set others {}
    set mags [list [file join [odax::root] cells $cell $cell.mag]]
    set othertext ""
    foreach o [odax::built_cells] {
        if {$o eq $cell} { continue }
        lappend others $o
        set olef [file join [odax::root] build cells $o $o.lef]
        odax::need_file $olef
        dict set widths $o [dict get [lef_sizes [odax::read_file $olef]] $o]
        set omag [file join [odax::root] cells $o $o.mag]
        set ocdl [file join [odax::root] cells $o $o.cdl]
        odax::need_file $omag
        odax::need_file $ocdl
        lappend mags $omag
        append othertext [odax::read_file $ocdl] \n
    }
    lassign [array_plan $cell $widths $pins $others] insts labels
    set mag [lindex $mags 0]
    set plan [file join $dir plan.tcl]
    odax::write_file $plan [join [list \
        [list set top $top] \
        [list set kitgds [dict get $kit gds]] \
        [list set mags $mags] \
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
        [odax::read_file $cdl] [odax::read_file [dict get $kit cdl]] [odax::verilog_ports $cell] $othertext]
    return [dict create top $top gds $gds spice $spice ref $ref]
}

# ---------------------------------------------------------------------------
# Report
# Writes build/cells/<cell>/check.rpt; returns its verdict lines.
proc odax::check::report {cell gates res} {
    set lines {}
    set out {}
    lappend lines "odax check $cell"
    lappend lines "Six gates: the kit's run_drc.py (--no_density), one run on the cell and the"
    lappend lines "abutment array $cell\_abut (two rows, the second flipped: the cell, mirrored too,"
    lappend lines "beside kit cells and the other drawn odax cells) packed into one GDS by klayout/drc_pack.py (with the"
    lappend lines "layouts of the other cells of the same command), each violation judged in the"
    lappend lines "layout whose cells it is reported in; netgen with the kit setup on the cell (pins"
    lappend lines "by name) and on the array (the CDL placed by position in the Verilog pin order);"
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
        lappend out $line
    }
    odax::write_file [file join [odax::build cells $cell] check.rpt] "[join $lines \n]\n"
    return $out
}
