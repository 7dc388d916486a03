# odax check <cell> ?<cell> ...? ?-only drc|lvs|xor|lef?: the sign-off
# gates of one or more cells (all of them unless -only picks one kind).
#   DRC cell    the kit's run_drc.py (--no_density) on the cell's GDS
#   DRC array   the same on an abutment array: two rows sharing a rail
#               (the second flipped upside down), in each the cell beside
#               itself with every pair of its edges (right to left, right
#               to right, left to left: mirrored and not); in the first
#               also beside every other drawn odax cell and three kit
#               cells with every pair of the two cells' edges (array_rows)
#   LVS cell    two LVS runs of the cell against its hand-written CDL, both
#               must match: netgen with the kit setup on Magic's extraction
#               (pins paired by name), and the kit's KLayout LVS
#               (run_lvs.py --run_mode=deep) on the cell's GDS; then the
#               labels, read from KLayout's LVS database: every inner node
#               that the specification's inner_nodes names for the cell
#               carries its label on one net of its own (no other label
#               on it), the net that the comparison pairs with the CDL net
#               of that name; no net carries two names; and no label names
#               anything but a port or such a node.  A label on the wrong
#               metal passes netgen (Magic keeps one name of a net); KLayout
#               names such a net 'H,VDD' in its LVS database (H|VDD in its
#               extracted netlist).  The KLayout runs of all cells of the
#               command go side by side (up to one a CPU).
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
#               GDS's Metal1, on the shape that carries that pin's label;
#               each PIN's DIRECTION and USE are those of the specification
#               (odax::views::pin_attr_problems: outputs OUTPUT SIGNAL,
#               inputs INPUT SIGNAL, VDD INOUT POWER, VSS INOUT GROUND);
#               and each signal PIN's ANTENNAGATEAREA and ANTENNADIFFAREA
#               are those of the extracted netlist (odax::views::
#               antenna_problems: W x L of the gates on the pin's net, AD
#               and AS of the diffusion on it), each given where the
#               netlist has such an area and absent where it has none
# The views step runs first for each cell whose outputs are missing or
# older than the sources (with an array gate, for each other drawn cell
# too: the array places them).  All DRC layouts of the command (each cell and
# its array) go into one pack GDS (klayout/drc_pack.py) and ONE run of
# run_drc.py, in the background while the LVS, XOR and LEF gates of the
# cells run one after another; each violation is judged in the layout
# whose cells it is reported in, and named by the cell and instances that
# hold it (see DRC below).  A run costs 40 to 100 s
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
    variable klayout_lvs_timeout 300
    # CPUs that the DRC run may use, through taskset, with run_drc.py
    # --mp set to their count (3 parts took 47 s on the six-slot pack of
    # tests/test_30_check.tcl where 2 parts took 73 s, on the same 3
    # CPUs); with fewer CPUs allowed, no taskset and --mp=2.  Not --mp=1:
    # run_drc.py's single-process path (the whole main deck in one KLayout
    # process, about a third of the CPU time) reports an item in the
    # variants of the cells it lies near (on the damaged-copy pack of
    # tests/test_30_check.tcl, tree of 5b401e1: the Metal1 past the edge of
    # odax_ha_1 in its array in odax_fa_1:m90 and three other placed
    # cells, where the table processes report it in the array), so the
    # items would not name the cell that holds them.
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
# passed, else the cells and their failed gates, then for each failed DRC
# gate the cells and instances that hold its violations (its `held`).
proc odax::check::summary {cells gates res} {
    set failed {}
    set held {}
    foreach cell $cells {
        set fg {}
        foreach g $gates {
            if {![dict exists $res $cell $g verdict] || [dict get $res $cell $g verdict] ne "PASS"} {
                lappend fg [title $g]
                if {[dict exists $res $cell $g held] && [dict size [dict get $res $cell $g held]]} {
                    set who [expr {[llength $cells] == 1 ? "" : "$cell "}]
                    lappend held "$who[title $g]: violations in [held_text [dict get $res $cell $g held]]"
                }
            }
        }
        if {[llength $fg]} { dict set failed $cell $fg }
    }
    if {![dict size $failed]} { return "" }
    set tail [expr {[llength $held] ? "; [join $held {; }]" : ""}]
    if {[llength $cells] == 1} {
        set cell [lindex $cells 0]
        return "check $cell: [join [dict get $failed $cell] {, }] failed (report build/cells/$cell/check.rpt)$tail"
    }
    set parts [lmap {c fg} $failed {expr {"$c ([join $fg {, }])"}}]
    return "check: failed [join $parts {; }] (reports build/cells/<cell>/check.rpt)$tail"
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
        run_lvs  [file join $pdk libs.tech klayout tech lvs run_lvs.py] \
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
    if {[lsearch -glob $gates drc*] >= 0 || "xor_kit" in $gates || "lef_pins" in $gates || "lvs_cell" in $gates} { python }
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
        # the kit's KLayout LVS of every cell, side by side
        if {"lvs_cell" in $gates} { set klvs [klayout_lvs_cells $cells $kit] }
        foreach cell $cells {
            set dir [odax::build cells $cell]
            if {"lvs_cell" in $gates} {
                set ng [netgen_gate \
                    [file join $dir ${cell}_lvs.spice] $cell \
                    [file join [odax::root] cells $cell $cell.cdl] $cell \
                    [file join $dir lvs_cell] $kit]
                dict set res $cell lvs_cell [lvs_cell_verdict $ng \
                    [dict get $klvs $cell klayout] [dict get $klvs $cell labels]]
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
# in a row 40 um apart (pack_slots fails the pack when two slots lie
# closer than twice the latch-up reach of the kit's rule table).  The kit
# deck runs in deep mode and reports each item in the cell where it is
# found, so the prefix of that cell tells the slot; an item in a cell of
# no slot (the pack's top) fails every slot.  Within its slot an item is
# named by the cell that holds it and that cell's instances in the slot's
# top (drc_holders): an abutment array also places the other drawn cells,
# and a fault in one of them fails the array of every cell, so the
# verdict says whose it is.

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
    set job [dict create rundir $rundir names $names fails {} prefixes {} slotinfo {} drc {}]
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
    } elseif {[catch {pack_gap $kit} gap]} {
        set why $gap
    } else {
        set rc [odax::run $log [python] $script $gds $pack_top {*}[concat {*}$packed]]
        set map [file rootname $gds].slots
        set maptext [expr {[file isfile $map] ? [odax::read_file $map] : ""}]
        set ifile [file rootname $gds].insts
        set pnames [lmap s $packed {lindex $s 0}]
        if {[catch {pack_slots $rc [odax::read_file $log] $maptext $pnames $gap} prefixes]} {
            set why "drc_pack.py: $prefixes (log $log)"
        } elseif {![file isfile $ifile]} {
            set why "drc_pack.py wrote no [file tail $ifile] (log $log)"
        } elseif {[catch {pack_insts [odax::read_file $ifile] $pnames} insts]} {
            set why "drc_pack.py: $insts ($ifile)"
        }
    }
    if {$why ne ""} {
        foreach s $packed { dict set job fails [lindex $s 0] $why }
        return $job
    }
    dict set job prefixes $prefixes
    foreach s $packed {
        lassign $s name - top
        dict set job slotinfo $name [dict create top $top insts [dict get $insts $name]]
    }
    dict set job drc [drc_start $gds $pack_top [file join $rundir run] $kit]
    return $job
}

# The least empty space (um) between two slots of a pack: twice the
# greater of LU_a and LU_b in the kit's DRC rule table (the deck grows the
# well ties of a layout by that much to judge the latch-up rules, the
# farthest reach of a rule between the shapes of odax and kit cells;
# klayout/drc_pack.py), so that no slot's ties reach another slot's
# devices.  Raises an error when the table or either value is missing.
proc odax::check::pack_gap {kit} {
    set json [file join [file dirname [dict get $kit run_drc]] rule_decks sg13g2_tech_default.json]
    if {![file isfile $json]} { error "missing the kit's DRC rule table $json" }
    set text [odax::read_file $json]
    set reach 0.0
    foreach r {LU_a LU_b} {
        if {![regexp "\"$r\":\\s*(\[0-9.\]+)" $text -> v] || ![string is double -strict $v] || $v <= 0} {
            error "no $r in the kit's DRC rule table $json"
        }
        set reach [expr {max($reach, $v)}]
    }
    return [expr {2.0 * $reach}]
}

# The slot map that drc_pack.py wrote, read with its exit code and output:
# dict name -> prefix, one entry a slot in the order given.  Raises an
# error unless the exit code is 0, the output ends with "drc_pack: PASS",
# every slot has one line, no prefix starts another and the boxes of every
# two slots lie at least gap um apart along x or y (pack_gap).
proc odax::check::pack_slots {rc out maptext names gap} {
    set last [lindex [split [string trim $out] \n] end]
    if {$rc != 0 || $last ne "drc_pack: PASS"} {
        error "exit code $rc, last line: $last"
    }
    set map {}
    set boxes {}
    foreach line [split [string trim $maptext] \n] {
        if {![regexp {^slot (\d+) (\S+) prefix (\S+) top (\S+) dx (-?\d+) dy (-?\d+) bbox (-?[0-9.]+) (-?[0-9.]+) (-?[0-9.]+) (-?[0-9.]+)$} $line -> k n p - - - x1 y1 x2 y2]} {
            error "unparsed slot line: $line"
        }
        if {[dict exists $map $n]} { error "slot $n listed twice" }
        dict set map $n $p
        dict set boxes $n [list $x1 $y1 $x2 $y2]
    }
    # the space between every two slots, against the least (the boxes
    # are written to 0.001 um)
    set bnames [dict keys $boxes]
    for {set i 0} {$i < [llength $bnames]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $bnames]} {incr j} {
            lassign [dict get $boxes [lindex $bnames $i]] a1 b1 a2 b2
            lassign [dict get $boxes [lindex $bnames $j]] c1 d1 c2 d2
            set sep [expr {max($c1 - $a2, $a1 - $c2, $d1 - $b2, $b1 - $d2)}]
            if {$sep < $gap - 0.0005} {
                error "slots [lindex $bnames $i] and [lindex $bnames $j] lie [format %.3f $sep] um apart, less than $gap um (twice the kit's latch-up reach)"
            }
        }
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

# The instances in each slot's top that drc_pack.py listed ("inst NAME
# INST CELL X1 Y1 X2 Y2"): dict name -> list of {inst cell x1 y1 x2 y2},
# an entry (maybe empty) for every slot of names.  Raises an error on a
# line that does not parse, a slot not in names or an instance twice.
proc odax::check::pack_insts {text names} {
    set out {}
    foreach n $names { dict set out $n {} }
    set num {(-?[0-9]+(?:\.[0-9]+)?)}
    set lines [expr {[string trim $text] eq "" ? {} : [split [string trim $text] \n]}]
    foreach line $lines {
        if {![regexp "^inst (\\S+) (\\S+) (\\S+) $num $num $num $num\$" $line -> n i c x1 y1 x2 y2]} {
            error "unparsed instance line: $line"
        }
        if {![dict exists $out $n]} { error "instance line of no slot: $line" }
        if {[lsearch -exact -index 0 [dict get $out $n] $i] >= 0} { error "instance $i of slot $n listed twice" }
        dict lappend out $n [list $i $c $x1 $y1 $x2 $y2]
    }
    return $out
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
            set info [expr {[dict exists $job slotinfo] ? [dict get $job slotinfo] : {}}]
            set v [drc_slot_verdicts [dict get $r rc] [odax::read_file [dict get $r db]] \
                [dict get $r logtext] [dict get $r db] $prefixes $info]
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
# text, its log, the slot prefixes (dict name -> prefix) and what the pack
# placed (slotinfo: dict name -> {top TOP insts {{inst cell x1 y1 x2 y2}
# ...}}, drc_pack.py's .insts; a slot without an entry is named by cells
# alone).  Each item goes to the slot whose prefix starts its cell name; a
# report that does not parse, or an item in a cell of no slot, fails every
# slot.  A failed slot's detail ends with each item's rule, count and the
# cell and instances that hold it (drc_holders), and its verdict carries
# them all as `held` (dict cell -> instances).
proc odax::check::drc_slot_verdicts {rc text logtext db prefixes {slotinfo {}}} {
    set out {}
    if {[catch {drc_parse $text} rep]} {
        dict for {name p} $prefixes {
            dict set out $name [dict create verdict FAIL rc $rc detail "report $db: $rep"]
        }
        return $out
    }
    set own {}
    set where {}
    set held {}
    dict for {name p} $prefixes { dict set own $name {}; dict set where $name {}; dict set held $name {} }
    set stray {}
    foreach rule [dict get $rep items] cell [dict get $rep cells] box [dict get $rep boxes] {
        set slot {}
        dict for {name p} $prefixes {
            if {[string first $p $cell] == 0} { set slot $name; break }
        }
        if {$slot eq ""} {
            dict incr stray "$cell $rule"
        } else {
            dict lappend own $slot $rule
            # the cell and instances that hold the item
            set holder [string range $cell [string length [dict get $prefixes $slot]] end]
            set top $holder
            set insts {}
            if {[dict exists $slotinfo $slot]} {
                set top [dict get $slotinfo $slot top]
                set insts [dict get $slotinfo $slot insts]
            }
            set h [drc_holders $holder $top $insts $box]
            # items of one rule held by the same cells count together
            set w [dict get $where $slot]
            set key [list $rule [dict keys $h]]
            set e [expr {[dict exists $w $key] ? [dict get $w $key] : {n 0 held {}}}]
            dict incr e n
            dict set e held [held_merge [dict get $e held] $h]
            dict set w $key $e
            dict set where $slot $w
            dict set held $slot [held_merge [dict get $held $slot] $h]
        }
    }
    set total [llength [dict get $rep items]]
    dict for {name p} $prefixes {
        set items [dict get $own $name]
        set v [drc_verdict $rc [dict replace $rep items $items cells {} boxes {}] $logtext $db \
            [expr {$total - [llength $items]}]]
        if {[llength $items]} {
            set ws [lmap {k e} [dict get $where $name] {expr {"[lindex $k 0] x[dict get $e n] in [held_text [dict get $e held]]"}}]
            dict set v detail "[dict get $v detail]; [join $ws {, }]"
            dict set v held [dict get $held $name]
        }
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

# The cells and instances that hold one item of a slot: dict cell ->
# instance names (sorted; empty for a cell that the slot's top does not
# place).  holder: the cell the item is reported in, without the slot's
# prefix; top: the slot's top cell; insts: the instances of that top
# ({inst cell x1 y1 x2 y2}, drc_pack.py's .insts); box: the item's extent
# in the holder's own frame ({x1 y1 x2 y2} um, {} when the report gave
# none).  An item in a cell that the top places is held by that cell, in
# each of its instances; an item in the top itself by the instances whose
# box its box meets (the kit deck reports there an item that depends on
# the instance's surroundings or orientation), or by the top when it meets
# none.
proc odax::check::drc_holders {holder top insts box} {
    set out {}
    if {$holder ne $top} {
        set names {}
        foreach i $insts {
            if {[lindex $i 1] eq $holder} { lappend names [lindex $i 0] }
        }
        dict set out $holder [lsort -dictionary $names]
        return $out
    }
    if {[llength $box] == 4} {
        lassign $box x1 y1 x2 y2
        foreach i $insts {
            lassign $i n c a b e f
            if {$x1 <= $e && $a <= $x2 && $y1 <= $f && $b <= $y2} { dict lappend out $c $n }
        }
    }
    if {![dict size $out]} { return [dict create $holder {}] }
    dict for {c is} $out { dict set out $c [lsort -dictionary $is] }
    return $out
}

# Two dicts cell -> instances merged: every cell of either, with the
# instances of both (sorted, each once).
proc odax::check::held_merge {a b} {
    dict for {c is} $b {
        set old [expr {[dict exists $a $c] ? [dict get $a $c] : {}}]
        dict set a $c [lsort -dictionary -unique [concat $old $is]]
    }
    return $a
}

# "cell (inst, inst) and cell ..." of a dict cell -> instances.
proc odax::check::held_text {held} {
    set parts {}
    dict for {c is} $held {
        lappend parts [expr {[llength $is] ? "$c ([join $is {, }])" : $c}]
    }
    return [join $parts { and }]
}

# A KLayout report database: dict categories (the rule names it lists,
# i.e. the rules the deck ran), items (a rule name per violation), cells
# (the cell each item is reported in, in the order of items) and boxes
# (each item's extent {x1 y1 x2 y2} in um over the points of its values,
# in its cell's frame; {} for an item whose values hold no point).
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
    set boxes {}
    set num {-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
    foreach {- item} [regexp -all -inline {<item>(.*?)</item>} $body] {
        if {![regexp {<category>'?([^<']*)'?</category>} $item -> rule]} {
            error "report database item without a category"
        }
        if {![regexp {<cell>([^<]+)</cell>} $item -> cell] || [string trim $cell] eq ""} {
            error "report database item without a cell"
        }
        lappend rules $rule
        lappend cells [string trim $cell]
        set box {}
        foreach {- vals} [regexp -all -inline {<value>([^<]*)</value>} $item] {
            foreach {- x y} [regexp -all -inline "($num),($num)" $vals] {
                if {![llength $box]} {
                    set box [list $x $y $x $y]
                } else {
                    lassign $box a b c d
                    set box [list [expr {min($a, $x)}] [expr {min($b, $y)}] [expr {max($c, $x)}] [expr {max($d, $y)}]]
                }
            }
        }
        lappend boxes $box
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
    return [dict create categories $cats items $rules cells $cells boxes $boxes]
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
# LVS (the kit's KLayout deck) and the labels of the inner nodes
# The cell's LVS verdict: netgen's, KLayout's and the labels', each from a
# run of its own; it passes only when all three pass, and its detail names
# the ones that failed first.
proc odax::check::lvs_cell_verdict {netgen klayout labels} {
    set failed {}
    set passed {}
    foreach {name v} [list netgen $netgen KLayout $klayout labels $labels] {
        if {![dict exists $v verdict] || ![dict exists $v detail]} {
            lappend failed "$name: no verdict"
        } elseif {[dict get $v verdict] eq "PASS"} {
            lappend passed "$name: [dict get $v detail]"
        } else {
            lappend failed "$name: [dict get $v detail]"
        }
    }
    if {![llength $failed]} {
        return [dict create verdict PASS detail [join $passed {; }]]
    }
    set d "failed [join $failed {; }]"
    if {[llength $passed]} { append d " | passed [join $passed {; }]" }
    return [dict create verdict FAIL detail $d]
}

# The kit's KLayout LVS (run_lvs.py --run_mode=deep) of each cell: its GDS
# from the views step against its CDL, in build/cells/<cell>/lvs_klayout/,
# the cells side by side (odax::run_jobs, as many at once as CPUs this
# process may use), then the labels read from each run's LVS database.
# Returns dict cell -> {klayout <verdict dict> labels <verdict dict>}.
proc odax::check::klayout_lvs_cells {cells kit} {
    variable klayout_lvs_timeout
    set py [python]
    set items {}
    set out {}
    foreach cell $cells {
        set dir [odax::build cells $cell lvs_klayout]
        file delete -force $dir
        file mkdir $dir
        set gds [file join [odax::root] build cells $cell $cell.gds]
        set cdl [file join [odax::root] cells $cell $cell.cdl]
        set missing {}
        foreach f [list $gds $cdl [dict get $kit run_lvs]] {
            if {![file isfile $f]} { lappend missing $f }
        }
        if {[llength $missing]} {
            set v [dict create verdict FAIL detail "missing [join $missing {, }]"]
            dict set out $cell [dict create klayout $v labels [dict create verdict FAIL detail "no KLayout LVS run"]]
            continue
        }
        lappend items [dict create key $cell dir $dir log [file join $dir run_lvs.out] \
            cmd [list $py [dict get $kit run_lvs] --layout=$gds --netlist=$cdl \
                     --topcell=$cell --run_mode=deep --run_dir=[file join $dir run]]]
    }
    set jr {}
    if {[llength $items]} {
        set jr [odax::run_jobs $items [odax::cpus] $klayout_lvs_timeout]
    }
    foreach it $items {
        set cell [dict get $it key]
        set log [dict get $it log]
        set rc [dict get $jr $cell rc]
        set text [expr {[file isfile $log] ? [odax::read_file $log] : ""}]
        set kv [klayout_lvs_verdict $rc $text]
        if {[dict get $kv verdict] eq "PASS"} {
            dict set kv detail "[dict get $kv detail] in [format %.1f [dict get $jr $cell seconds]] s"
        }
        set rundir [file join [dict get $it dir] run]
        set dbs [glob -nocomplain -directory $rundir *.lvsdb]
        if {[llength $dbs] != 1} {
            set lv [dict create verdict FAIL detail "[llength $dbs] KLayout LVS databases in $rundir, not one (exit code $rc)"]
        } else {
            set dbtext [odax::read_file [lindex $dbs 0]]
            set lv [label_gate $cell $dbtext [lindex $dbs 0]]
            # a failed comparison: the first error that KLayout logged for
            # the cell
            if {[dict get $kv verdict] ne "PASS" && ![catch {lvsdb_parse $dbtext $cell} db]} {
                set errs [lsearch -all -inline -index 0 [dict get $db log] E]
                if {[llength $errs]} {
                    dict set kv detail "[dict get $kv detail]; KLayout's first error: [lindex $errs 0 1]"
                }
            }
        }
        dict set out $cell [dict create klayout $kv labels $lv]
    }
    return $out
}

# Verdict from the output of run_lvs.py (stdout and stderr together) and
# its exit code.  The script exits 0 on a mismatch, so the text decides
# too: exit code 0, exactly one summary table whose Status is PASS, whose
# Outcome is "Comparison mode: PASS (netlists match)." and whose Errors
# are 0, KLayout's "Congratulations! Netlists match." line and no "Netlists
# don't match" line.
proc odax::check::klayout_lvs_verdict {rc text} {
    set st [regexp -all -inline -line {\|\s*Status\s*\|\s*(\S+)\s*\|} $text]
    if {[llength $st] != 2} {
        return [dict create verdict FAIL detail "run_lvs.py output has [expr {[llength $st] / 2}] Status rows, not one (exit code $rc)"]
    }
    set status [lindex $st 1]
    if {![regexp -line {\|\s*Outcome\s*\|\s*(.*?)\s*\|\s*$} $text -> outcome]} {
        return [dict create verdict FAIL detail "run_lvs.py output has no Outcome row (exit code $rc)"]
    }
    if {![regexp -line {\|\s*Errors\s*\|\s*(\d+)\s*\|} $text -> errs]} {
        return [dict create verdict FAIL detail "run_lvs.py output has no Errors row (exit code $rc)"]
    }
    if {$status ne "PASS" || $outcome ne "Comparison mode: PASS (netlists match)."} {
        return [dict create verdict FAIL detail "status [string tolower $status], outcome: $outcome, exit code $rc"]
    }
    if {$errs != 0} {
        return [dict create verdict FAIL detail "$errs errors in run_lvs.py's summary, exit code $rc"]
    }
    if {![regexp {Congratulations! Netlists match\.} $text]} {
        return [dict create verdict FAIL detail "KLayout's 'Netlists match' line is missing, exit code $rc"]
    }
    if {[regexp {Netlists don't match} $text]} {
        return [dict create verdict FAIL detail "KLayout says the netlists do not match, exit code $rc"]
    }
    if {$rc != 0} {
        return [dict create verdict FAIL detail "run_lvs.py exit code $rc"]
    }
    return [dict create verdict PASS detail "netlists match (kit run_lvs.py, 0 errors)"]
}

# A KLayout LVS database (the text of a .lvsdb file) read into a tree:
# each item {w <word>} or {g <key> <items>} for a group `key(...)`; names
# in quotes are unquoted.  Raises an error on text that is not such a
# database, on unbalanced brackets and on characters outside its syntax
# (KLayout's format: words, quoted names, brackets, commas and white
# space; comment lines start with #).
proc odax::check::lvsdb_tree {text} {
    if {![string match "#%lvsdb-klayout*" $text]} {
        error "not a KLayout LVS database (no #%lvsdb-klayout line)"
    }
    regsub -all -line {^[ \t]*#.*$} $text {} text
    set re {'(?:[^'\\]|\\.)*'|"(?:[^"\\]|\\.)*"|[()]|[^\s(),'"]+}
    set stack {}
    set cur {}
    set prev -1
    set prevword 0
    foreach pair [regexp -all -inline -indices $re $text] {
        lassign $pair a b
        set gap [string range $text [expr {$prev + 1}] [expr {$a - 1}]]
        if {![regexp {^[\s,]*$} $gap]} {
            error "unreadable text at character [expr {$prev + 1}]: [string range $gap 0 30]"
        }
        set tok [string range $text $a $b]
        if {$tok eq "("} {
            set key ""
            if {$prevword && $prev == $a - 1} {
                set key [lindex $cur end 1]
                set cur [lrange $cur 0 end-1]
            }
            lappend stack [list $key $cur]
            set cur {}
            set prevword 0
        } elseif {$tok eq ")"} {
            if {![llength $stack]} { error "a ')' with no '(' at character $a" }
            lassign [lindex $stack end] key parent
            set stack [lrange $stack 0 end-1]
            lappend parent [list g $key $cur]
            set cur $parent
            set prevword 0
        } elseif {[string index $tok 0] in {' \"}} {
            lappend cur [list w [regsub -all {\\(.)} [string range $tok 1 end-1] {\1}]]
            set prevword 0
        } else {
            lappend cur [list w $tok]
            set prevword 1
        }
        set prev $b
    }
    if {![regexp {^[\s,]*$} [string range $text [expr {$prev + 1}] end]]} {
        error "unreadable text at character [expr {$prev + 1}]"
    }
    if {[llength $stack]} { error "cut: [llength $stack] groups not closed" }
    return $cur
}

# The groups with key `key` among items.
proc odax::check::lvsdb_groups {items key} {
    set out {}
    foreach it $items {
        if {[lindex $it 0] eq "g" && [lindex $it 1] eq $key} { lappend out [lindex $it 2] }
    }
    return $out
}

# The one group with key `key` among items (its items); raises an error
# naming `what` unless there is exactly one.
proc odax::check::lvsdb_one {items key what} {
    set g [lvsdb_groups $items $key]
    if {[llength $g] != 1} { error "[llength $g] $what sections, not one" }
    return [lindex $g 0]
}

# The word of item i of a group's items, or "" when it is a group (an
# empty id "()") or missing.
proc odax::check::lvsdb_word {items i} {
    set it [lindex $items $i]
    return [expr {[lindex $it 0] eq "w" ? [lindex $it 1] : ""}]
}

# The circuit `name` among the X groups of items (nocase: the reference
# netlist's names are upper case); raises an error unless there is one.
proc odax::check::lvsdb_circuit {items name what {nocase 0}} {
    set found {}
    foreach x [lvsdb_groups $items X] {
        set n [lvsdb_word $x 0]
        if {$n eq $name || ($nocase && [string equal -nocase $n $name])} { lappend found $x }
    }
    if {[llength $found] != 1} { error "[llength $found] circuits $name in the $what, not one" }
    return [lindex $found 0]
}

# The nets of a KLayout LVS database for one cell: dict
#   lnets  layout net id -> {name <KLayout's net name> labels <label texts>}
#   snets  reference (CDL) net id -> name
#   pairs  layout net id -> {<CDL net id or ""> <status>} (the comparison's
#          cross-reference: status 1 is a match)
#   log    the comparison's log entries for the cell: {<level E, W or I>
#          <message>} each
# Raises an error when a section, the cell's circuit in it, or a net's id
# is missing.
proc odax::check::lvsdb_parse {text cell} {
    set top [lvsdb_tree $text]
    set lay [lvsdb_circuit [lvsdb_one $top J "layout netlist (J)"] $cell "layout netlist"]
    set ref [lvsdb_circuit [lvsdb_one $top H "reference netlist (H)"] $cell "reference netlist" 1]
    set xr [lvsdb_circuit [lvsdb_one $top Z "cross-reference (Z)"] $cell "cross-reference"]
    set lnets {}
    foreach n [lvsdb_groups $lay N] {
        set id [lvsdb_word $n 0]
        if {![string is integer -strict $id]} { error "a layout net of $cell without an id" }
        set name ""
        foreach i [lvsdb_groups $n I] { set name [lvsdb_word $i 0] }
        set labels {}
        foreach j [lvsdb_groups $n J] {
            set t [lvsdb_word $j 1]
            if {$t eq ""} { error "a label of layout net $id of $cell without its text" }
            lappend labels $t
        }
        dict set lnets $id [dict create name $name labels $labels]
    }
    if {![dict size $lnets]} { error "the layout netlist of $cell has no net" }
    set snets {}
    foreach n [lvsdb_groups $ref N] {
        set id [lvsdb_word $n 0]
        if {![string is integer -strict $id]} { error "a CDL net of $cell without an id" }
        set name ""
        foreach i [lvsdb_groups $n I] { set name [lvsdb_word $i 0] }
        dict set snets $id $name
    }
    if {![dict size $snets]} { error "the reference netlist of $cell has no net" }
    set log {}
    foreach l [lvsdb_groups $xr L] {
        foreach m [lvsdb_groups $l M] {
            set msg ""
            foreach b [lvsdb_groups $m B] { set msg [lvsdb_word $b 0] }
            lappend log [list [lvsdb_word $m 0] $msg]
        }
    }
    set pairs {}
    foreach z [lvsdb_groups $xr Z] {
        foreach n [lvsdb_groups $z N] {
            set l [lvsdb_word $n 0]
            set s [lvsdb_word $n 1]
            if {$l eq ""} { continue }
            if {![dict exists $lnets $l]} { error "the cross-reference names layout net $l, which the layout netlist of $cell lacks" }
            if {$s ne "" && ![dict exists $snets $s]} { error "the cross-reference names CDL net $s, which the reference netlist of $cell lacks" }
            dict set pairs $l [list $s [lvsdb_word $n 2]]
        }
    }
    return [dict create lnets $lnets snets $snets pairs $pairs log $log]
}

# The labels gate of a cell: its LVS database text (path: for messages),
# the ports of its CDL's .subckt line and the specification's inner_nodes
# entry for it.  A missing entry or an unreadable database fails.
proc odax::check::label_gate {cell text path} {
    if {[catch {odax::spec inner_nodes $cell} inner]} {
        return [dict create verdict FAIL detail "specification: $inner"]
    }
    set cdl [file join [odax::root] cells $cell $cell.cdl]
    if {[catch {odax::views::subckt_ports [odax::read_file $cdl] $cell "CDL of $cell"} ports]} {
        return [dict create verdict FAIL detail $ports]
    }
    if {[catch {lvsdb_parse $text $cell} db]} {
        return [dict create verdict FAIL detail "KLayout LVS database $path: $db"]
    }
    return [label_verdict $db $ports $inner]
}

# Labels against the ports and the named inner nodes (db from
# lvsdb_parse).  Fails when a net carries two label texts (KLayout's
# `A|B` net names), a label text lies on two nets, a label names neither
# a port nor a named inner node, or a named inner node is a port, is no
# net of the CDL, has no label, or labels a net that the comparison does
# not pair (status 1) with the CDL net of its name.
proc odax::check::label_verdict {db ports inner} {
    set bad {}
    set where {}
    dict for {lid n} [dict get $db lnets] {
        set texts [lsort -unique [dict get $n labels]]
        if {[llength $texts] > 1} {
            lappend bad "one net carries the labels [join $texts {, }] (KLayout's net '[dict get $n name]')"
        }
        foreach t $texts { dict lappend where $t $lid }
    }
    dict for {t lids} $where {
        if {[llength $lids] > 1} { lappend bad "label $t lies on [llength $lids] nets" }
        if {$t ni $ports && $t ni $inner} {
            lappend bad "label $t names neither a port of the CDL nor an inner node of the specification"
        }
    }
    set snames {}
    dict for {sid name} [dict get $db snets] { dict set snames [string toupper $name] $sid }
    foreach n $inner {
        if {$n in $ports} { lappend bad "inner node $n is a port of the CDL"; continue }
        if {![dict exists $snames [string toupper $n]]} { lappend bad "the CDL has no net $n" }
        if {![dict exists $where $n]} { lappend bad "inner node $n has no label in the layout"; continue }
        set lids [dict get $where $n]
        if {[llength $lids] != 1} { continue }
        set lid [lindex $lids 0]
        if {![dict exists $db pairs $lid]} {
            lappend bad "the net labelled $n is in no pair of the comparison"
            continue
        }
        lassign [dict get $db pairs $lid] sid status
        if {$sid eq ""} {
            lappend bad "the net labelled $n is paired with no CDL net"
        } elseif {![string equal -nocase [dict get $db snets $sid] $n]} {
            lappend bad "the net labelled $n is paired with the CDL's net [dict get $db snets $sid]"
        } elseif {$status ne "1"} {
            lappend bad "the net labelled $n is paired with the CDL's $n with status '$status', not a match (1)"
        }
    }
    if {[llength $bad]} {
        return [dict create verdict FAIL detail [join $bad {; }]]
    }
    set nl [dict size $where]
    if {![llength $inner]} {
        return [dict create verdict PASS detail "the specification names no inner node; $nl label names, each on one net of its own"]
    }
    return [dict create verdict PASS detail "inner nodes [join $inner {, }] each labelled on its own net, paired with the CDL's; $nl label names, each on one net of its own"]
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
# lef: the LEF to judge (default: the committed lef/<cell>.lef).
proc odax::check::lef_gate {cell gds dir {lef {}}} {
    file delete -force $dir
    file mkdir $dir
    if {$lef eq ""} { set lef [file join [odax::root] lef $cell.lef] }
    set cdl [file join [odax::root] cells $cell $cell.cdl]
    foreach f [list $gds $lef $cdl [file join [odax::root] klayout lef_pins.py]] {
        if {![file isfile $f]} { return [dict create verdict FAIL detail "missing $f"] }
    }
    set ports [odax::views::subckt_ports [odax::read_file $cdl] $cell "CDL of $cell"]
    set log [file join $dir lef_pins.out]
    set rc [odax::run $log [python] [file join [odax::root] klayout lef_pins.py] $lef $gds $cell [join $ports ,] [allowed_pin_layers $cell]]
    set v [lef_verdict $rc [odax::read_file $log] $ports]
    # the antenna areas of the signal pins against the extracted netlist
    # that the views step wrote beside the GDS
    set spice [file join [file dirname $gds] ${cell}_lvs.spice]
    if {![file isfile $spice]} {
        return [dict create verdict FAIL detail "missing $spice (the antenna areas are judged against it)"]
    }
    set leftext [odax::read_file $lef]
    if {[catch {odax::views::antenna_problems $leftext [odax::read_file $spice] $cell n} ap]} {
        return [dict create verdict FAIL detail "antenna areas: $ap"]
    }
    set dp [odax::views::pin_attr_problems $leftext $cell]
    if {[llength $dp] || [llength $ap]} {
        set d [join [concat [lmap x $dp {string cat "direction and use: " $x}] [lmap x $ap {string cat "antenna areas: " $x}]] {; }]
        if {[dict get $v verdict] ne "PASS"} { set d "[dict get $v detail]; $d" }
        return [dict create verdict FAIL detail $d]
    }
    if {[dict get $v verdict] eq "PASS"} {
        dict append v detail ", DIRECTION and USE of every pin as the specification's, antenna areas of the $n signal pins as the extracted netlist's"
    }
    return $v
}

# The specification's pin_layers of a cell as lef_pins.py takes them:
# "PIN:LAYER,..." (empty for a cell it does not name).
proc odax::check::allowed_pin_layers {cell} {
    set d [odax::spec pin_layers]
    set out {}
    if {[dict exists $d $cell]} {
        dict for {pin layers} [dict get $d $cell] {
            foreach l $layers { lappend out $pin:$l }
        }
    }
    return [join $out ,]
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

# Kit cells of the abutment array: each meets the odax cell on both of
# the cell's edges, the cell mirrored and not (array_rows): an inverter, a
# two-input gate and a filler (each kit cell more adds eight slots to the
# array that every LVS case of tests/test_30_check.tcl extracts).
namespace eval odax::check {
    variable array_kits {sg13g2_inv_1 sg13g2_nand2_1 sg13g2_fill_1}
}

# Rows of the array: each {orient {cell mirror} ...}, the slots from left
# to right, abutting; mirror 1 places the cell mirrored left-right; CELL
# stands for the odax cell X, `others` are the other drawn odax cells.
# The first row starts with sg13g2_inv_1 and holds the whole chain; the
# second (flipped upside down, sharing the VDD rail) starts with
# sg13g2_nand2_1 and holds X beside itself again, then sg13g2_fill_1, so
# that other slots lie over the first row's.  The chain puts every pair of
# edges side by side once (Xm: X mirrored; an edge is a cell's own left L
# or right R edge, wherever the mirroring puts it):
#   X X Xm X        X beside itself: R|L, R|R (X Xm), L|L (Xm X)
#   Y Xm Ym X       each other cell Y after an X: XR|YL, YR|XR, XL|YR, YL|XL
#   K Xm K X        each kit cell K after an X: XR|KL, KR|XR, XL|KL, KR|XL
# (a pair of edges and its mirror image are one test: Ym|Xm is X|Y).  So
# X meets itself with every pair of its edges in a normal and in a flipped
# row, and every other drawn cell and kit cell of array_kits with every
# pair of edges in the normal row.
proc odax::check::array_rows {{others {}}} {
    variable array_kits
    set self {{CELL 0} {CELL 0} {CELL 1} {CELL 0}}
    set chain $self
    foreach o $others { lappend chain [list $o 0] {CELL 1} [list $o 1] {CELL 0} }
    foreach k $array_kits { lappend chain [list $k 0] {CELL 1} [list $k 0] {CELL 0} }
    return [list [list N [concat {{sg13g2_inv_1 0}} $chain]] \
                 [list FS [concat {{sg13g2_nand2_1 0}} $self {{sg13g2_fill_1 0}}]]]
}

# Placement: list of {inst cell orient x y} (x, y: where the cell's origin
# lands) and the pin labels {name x1 y1 x2 y2}.  Instances of the cell are
# named h0, h1, ..., of kit cells k0, k1, ..., of the j-th other odax cell
# o<j>_0, o<j>_1, ..., each in the order of the rows.
proc odax::check::array_plan {cell widths pinrects {others {}}} {
    set H [odax::spec row height]
    set insts {}
    set labels {}
    set y0 0.0
    set nh 0
    set nk 0
    set no {}
    foreach row [array_rows $others] {
        lassign $row rorient slots
        set items {}
        foreach it $slots {
            lassign $it c mirror
            if {$c eq "CELL"} {
                set inst h$nh; incr nh
            } elseif {$c in $others} {
                set j [lsearch -exact $others $c]
                dict incr no $j
                set inst o${j}_[expr {[dict get $no $j] - 1}]
            } else {
                set inst k$nk; incr nk
            }
            lappend items [list $inst $c $mirror]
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
    lappend lines "on the cell also the kit's KLayout LVS (run_lvs.py --run_mode=deep, the GDS against the"
    lappend lines "CDL; both runs must match) and its labels: each inner node of the specification's"
    lappend lines "inner_nodes on one net of its own, paired with the CDL net of its name, no net with two names;"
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
