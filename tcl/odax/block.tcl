# Step `block`: a routed block through Yosys, OpenROAD (ORFS, ihp-sg13g2
# platform, with the odax LEF, Liberty and GDS added), a gate-level
# simulation of the routed netlist (Icarus Verilog, the block's testbench),
# the kit's KLayout DRC and LVS on the merged GDS, and OpenSTA at each CI
# corner.  Usage:
#   tclsh bin/odax.tcl block <block>
# The block name must be in the specification's `blocks`.  Run folder:
# build/blocks/<block>/ (emptied at the start of each run); report:
# build/blocks/<block>/block.rpt.  Every verdict is read from a tool's report
# text; a missing or unreadable report is a failure.

namespace eval odax::block {}

# ---------------------------------------------------------------------------
# Inputs

# The block's entry of the specification (or of a given spec dict).
proc odax::block::spec_entry {block {spec {}}} {
    if {$spec eq ""} {
        set blocks [odax::spec blocks]
    } else {
        set blocks [dict get $spec blocks]
    }
    if {![dict exists $blocks $block]} {
        set known [join [dict keys $blocks] {, }]
        if {$known eq ""} { set known none }
        odax::fail "unknown block: $block (known: $known)"
    }
    return [dict get $blocks $block]
}

proc odax::block::check_tools {} {
    odax::need_tool yosys openroad sta klayout make timeout iverilog vvp
    set py [odax::need_env PYTHON_EXE]
    if {[auto_execok $py] eq ""} {
        odax::fail "missing tool: PYTHON_EXE ($py) is not executable"
    }
    set fh [odax::need_env FLOW_HOME]
    if {![file isfile [file join $fh Makefile]]} {
        odax::fail "FLOW_HOME ($fh) holds no ORFS Makefile"
    }
    set pf [file join $fh platforms [odax::spec kit]]
    if {![file isdirectory $pf]} {
        odax::fail "ORFS has no [odax::spec kit] platform ($pf)"
    }
    odax::pdk
}

# Kit files the checks read.
proc odax::block::kit_files {} {
    set ref [file join [odax::pdk] libs.ref sg13g2_stdcell]
    set d [dict create \
        cdl [file join $ref cdl sg13g2_stdcell.cdl] \
        vmodels [file join $ref verilog sg13g2_stdcell.v] \
        vudp [file join $ref verilog sg13g2_udp.v] \
        drc [file join [odax::pdk] libs.tech klayout tech drc run_drc.py] \
        lvs [file join [odax::pdk] libs.tech klayout tech lvs run_lvs.py]]
    foreach c [odax::spec ci_corners] {
        dict set d lib,$c [file join $ref lib sg13g2_stdcell_[odax::libname $c].lib]
    }
    return $d
}

# The odax views the block needs, each checked to exist and to hold every
# odax cell of the block.  Returns a dict of paths.
proc odax::block::odax_inputs {b {root {}}} {
    if {$root eq ""} { set root [odax::root] }
    set cells [dict get $b odax_cells]
    set d [dict create lef {} gds {} cdl [file join $root cdl odax.cdl] \
               verilog [file join $root verilog odax.v]]
    foreach cell $cells {
        dict lappend d lef [file join $root lef $cell.lef]
    }
    foreach c [odax::spec ci_corners] {
        dict set d lib,$c [file join $root lib odax_[odax::libname $c].lib]
    }
    foreach cell $cells {
        dict lappend d gds [file join $root build cells $cell $cell.gds]
    }
    # order of the checks: LEF, Liberty, CDL, Verilog, GDS
    foreach f [dict get $d lef] { odax::need_file $f }
    foreach c [odax::spec ci_corners] { odax::need_file [dict get $d lib,$c] }
    odax::need_file [dict get $d cdl] [dict get $d verilog]
    foreach f [dict get $d gds] { odax::need_file $f }
    foreach cell $cells {
        set lef [file join $root lef $cell.lef]
        if {![regexp -line "^\\s*MACRO\\s+$cell\\s*$" [odax::read_file $lef]]} {
            odax::fail "$lef has no MACRO $cell"
        }
        foreach c [odax::spec ci_corners] {
            set lib [dict get $d lib,$c]
            if {![regexp "cell\\s*\\(\\s*\"?$cell\"?\\s*\\)" [odax::read_file $lib]]} {
                odax::fail "$lib has no cell $cell"
            }
        }
        if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" [odax::read_file [dict get $d cdl]]]} {
            odax::fail "[dict get $d cdl] has no .subckt $cell"
        }
        odax::verilog_ports $cell [dict get $d verilog]
        set gds [file join $root build cells $cell $cell.gds]
        if {[file size $gds] == 0} { odax::fail "$gds is empty" }
    }
    return $d
}

proc odax::block::block_files {block {root {}}} {
    if {$root eq ""} { set root [odax::root] }
    set dir [file join $root blocks $block]
    set d [dict create dir $dir config [file join $dir config.mk] \
               sdc [file join $dir constraint.sdc] rtl [file join $dir $block.v] \
               tb [file join $dir ${block}_tb.v]]
    odax::need_file [dict get $d config] [dict get $d sdc] [dict get $d rtl] [dict get $d tb]
    return $d
}

# ---------------------------------------------------------------------------
# The block's constraints and floorplan against the specification

proc odax::block::num {what v} {
    if {![string is double -strict $v]} {
        odax::fail "$what: '$v' is not a number"
    }
    return $v
}

proc odax::block::same {what got want} {
    if {[llength $got] != [llength $want]} {
        odax::fail "$what is '$got', the specification says '$want'"
    }
    foreach g $got w $want {
        if {[string is double -strict $w]} {
            odax::block::num $what $g
            if {$g != $w} {
                odax::fail "$what is $got, the specification says $want"
            }
        } elseif {$g ne $w} {
            odax::fail "$what is '$got', the specification says '$want'"
        }
    }
}

# SDC lines as a list (comments and blank lines dropped, continuation lines
# joined).
proc odax::block::sdc_lines {text} {
    set text [string map [list "\\\n" " "] $text]
    set out {}
    foreach l [split $text \n] {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "#"} { continue }
        lappend out [regsub -all {\s+} $l " "]
    }
    return $out
}

# Reads the SDC and compares every figure with the block's specification
# entry b.  Every line must be one of the forms below, each form once (the
# derate once per side); a line of any other form fails the check.
proc odax::block::check_sdc {sdcfile b} {
    odax::need_file $sdcfile
    set clk [dict get $b clock]
    set cname [dict get $clk name]
    set cport [dict get $clk port]
    set N {([-+0-9.eE]+)}
    set W {([A-Za-z_][A-Za-z0-9_]*)}
    set notclk "\\\[delete_from_list \\\[all_inputs\\\] \\\[get_ports $W\\\]\\\]"
    set forms [list \
        current_design "^current_design $W$" \
        create_clock   "^create_clock -name $W -period $N \\\[get_ports $W\\\]$" \
        uncertainty    "^set_clock_uncertainty $N \\\[get_clocks $W\\\]$" \
        input_delay    "^set_input_delay $N -clock $W $notclk$" \
        output_delay   "^set_output_delay $N -clock $W \\\[all_outputs\\\]$" \
        driving_cell   "^set_driving_cell -lib_cell $W -pin $W $notclk$" \
        load           "^set_load $N \\\[all_outputs\\\]$" \
        derate_early   "^set_timing_derate -early $N$" \
        derate_late    "^set_timing_derate -late $N$" \
        max_transition "^set_max_transition $N \\\[current_design\\\]$" \
        max_capacitance "^set_max_capacitance $N \\\[current_design\\\]$" \
        max_fanout     "^set_max_fanout $N \\\[current_design\\\]$" ]
    set got {}
    foreach l [odax::block::sdc_lines [odax::read_file $sdcfile]] {
        set hit 0
        foreach {key re} $forms {
            set m [regexp -inline $re $l]
            if {$m eq ""} { continue }
            if {[dict exists $got $key]} {
                odax::fail "[file tail $sdcfile]: '$key' is set twice ($l)"
            }
            dict set got $key [lrange $m 1 end]
            set hit 1
            break
        }
        if {!$hit} {
            odax::fail "[file tail $sdcfile]: line not known to the specification check: $l"
        }
    }
    foreach {key re} $forms {
        if {![dict exists $got $key]} {
            odax::fail "[file tail $sdcfile]: no '$key' line"
        }
    }
    set f [file tail $sdcfile]
    odax::block::same "$f: current_design" [dict get $got current_design] [dict get $b top]
    lassign [dict get $got create_clock] n p port
    odax::block::same "$f: clock name" $n $cname
    odax::block::same "$f: clock period" $p [dict get $clk period]
    odax::block::same "$f: clock port" $port $cport
    lassign [dict get $got uncertainty] v n
    odax::block::same "$f: clock uncertainty" $v [dict get $b clock_uncertainty]
    odax::block::same "$f: clock of the uncertainty" $n $cname
    lassign [dict get $got input_delay] v n port
    odax::block::same "$f: input delay" $v [dict get $b input_delay]
    odax::block::same "$f: clock of the input delay" $n $cname
    odax::block::same "$f: clock port left out of the input delay" $port $cport
    lassign [dict get $got output_delay] v n
    odax::block::same "$f: output delay" $v [dict get $b output_delay]
    odax::block::same "$f: clock of the output delay" $n $cname
    lassign [dict get $got driving_cell] cell pin port
    odax::block::same "$f: driving cell" [list $cell $pin] [dict get $b driving_cell]
    odax::block::same "$f: clock port left out of the driving cell" $port $cport
    odax::block::same "$f: output load" [dict get $got load] [dict get $b output_load]
    odax::block::same "$f: derate -early" [dict get $got derate_early] [dict get $b derate early]
    odax::block::same "$f: derate -late" [dict get $got derate_late] [dict get $b derate late]
    foreach k {max_transition max_capacitance max_fanout} {
        odax::block::same "$f: $k" [dict get $got $k] [dict get $b limits $k]
    }
    return $got
}

# make variables of a config.mk: name -> value (last `export X = v` or
# `X = v` wins; += appends).  Only plain assignments are read.
proc odax::block::mk_vars {text} {
    set text [string map [list "\\\n" " "] $text]
    set d {}
    foreach l [split $text \n] {
        if {[regexp {^\s*(?:export\s+)?([A-Z_][A-Z0-9_]*)\s*(\+=|\?=|:=|=)\s*(.*?)\s*$} $l -> k op v]} {
            set v [regsub -all {\s+} $v " "]
            if {$op eq "+=" && [dict exists $d $k]} {
                dict set d $k "[dict get $d $k] $v"
            } else {
                dict set d $k $v
            }
        }
    }
    return $d
}

# Compares config.mk with the block's specification entry b: the block's
# top, the kit, the floorplan, DONT_USE_CELLS, and the files the flow reads.
# SDC_FILE and VERILOG_FILES must name the block's own files (the SDC that
# check_sdc compares, the RTL whose odax instances are counted), the odax LEF
# and GDS those of the specification's odax cells and no others, and
# ADDITIONAL_<CORNER>_LIBS the odax Liberty of that corner_rc corner; a
# Liberty variable for a corner without a corner_rc pair fails.  Paths are
# compared as written, under $(ODAX_ROOT), the folder that bin/odax.tcl
# passes to make.
proc odax::block::check_config {cfgfile b} {
    odax::need_file $cfgfile
    set f [file tail $cfgfile]
    set block [file tail [file dirname $cfgfile]]
    set v [odax::block::mk_vars [odax::read_file $cfgfile]]
    foreach {var key} {DIE_AREA die_area CORE_AREA core_area PLACE_DENSITY place_density
                       DESIGN_NAME top} {
        if {![dict exists $v $var]} { odax::fail "$f: no $var" }
        odax::block::same "$f: $var" [dict get $v $var] [dict get $b $key]
    }
    if {![dict exists $v PLATFORM]} { odax::fail "$f: no PLATFORM" }
    odax::block::same "$f: PLATFORM" [dict get $v PLATFORM] [odax::spec kit]
    set R {$(ODAX_ROOT)}
    foreach {var want what} [list \
            SDC_FILE      $R/blocks/$block/constraint.sdc "the SDC compared with the specification" \
            VERILOG_FILES $R/blocks/$block/$block.v      "the RTL whose odax instances are counted"] {
        if {![dict exists $v $var]} { odax::fail "$f: no $var" }
        if {[dict get $v $var] ne $want} {
            odax::fail "$f: $var is '[dict get $v $var]', not '$want' ($what)"
        }
    }
    if {![dict exists $v DONT_USE_CELLS]} { odax::fail "$f: no DONT_USE_CELLS" }
    set dont [split [dict get $v DONT_USE_CELLS] " "]
    foreach c [concat [dict get $b odax_cells] sg13g2_dfrbpq_1 sg13g2_dfrbpq_2] {
        if {$c ni $dont} { odax::fail "$f: $c is not in DONT_USE_CELLS" }
    }
    if {[dict get $b registers] in $dont} {
        odax::fail "$f: the register cell [dict get $b registers] is in DONT_USE_CELLS"
    }
    set cells [dict get $b odax_cells]
    foreach {var want} [list \
            ADDITIONAL_LEFS [lmap c $cells {string cat $R/lef/$c.lef}] \
            ADDITIONAL_GDS  [lmap c $cells {string cat $R/build/cells/$c/$c.gds}]] {
        if {![dict exists $v $var]} { odax::fail "$f: no $var" }
        set got [split [dict get $v $var] " "]
        if {[lsort $got] ne [lsort $want]} {
            odax::fail "$f: $var is '[join $got]', the specification's odax cells give '[join $want]'"
        }
    }
    set pairs [dict get $b corner_rc]
    foreach c [dict keys $pairs] {
        set var ADDITIONAL_[string toupper $c]_LIBS
        if {![dict exists $v $var]} {
            odax::fail "$f: no $var (the specification's corner_rc pairs corner $c)"
        }
        set want $R/lib/odax_[dict get $pairs $c liberty].lib
        if {[dict get $v $var] ne $want} {
            odax::fail "$f: $var is '[dict get $v $var]', the specification's $c corner gives '$want'"
        }
    }
    foreach var [dict keys $v ADDITIONAL_*_LIBS] {
        regexp {^ADDITIONAL_(.*)_LIBS$} $var -> c
        if {![dict exists $pairs [string tolower $c]]} {
            odax::fail "$f: sets $var, but the specification's corner_rc has no [string tolower $c] corner"
        }
    }
    return $v
}

# The corner/RC pairs of the specification entry against what a run used:
#  - each CI corner has a pair, its Liberty name is that corner's name in the
#    specification's corners, and all pairs name the same rules file and
#    SPEF (the platform has one RC set, so there is one extraction);
#  - the flow logs read only the flow corner's Liberty files and the
#    platform's setRC.tcl, and OpenRCX read the rules file named;
#  - the OpenSTA script reads, for each corner, the kit and odax Liberty of
#    that corner and the SPEF named.
# logs: text of the flow logs (all of them); rcxlog: text of 6_report.log;
# sta: text of the generated OpenSTA script.  Returns a short summary.
proc odax::block::check_corner_rc {b logs rcxlog sta} {
    set pairs [dict get $b corner_rc]
    set rules {}; set spefs {}
    foreach c [odax::spec ci_corners] {
        if {![dict exists $pairs $c]} { odax::fail "corner_rc has no pair for corner $c" }
        set p [dict get $pairs $c]
        foreach k {liberty rcx_rules spef} {
            if {![dict exists $p $k]} { odax::fail "corner_rc $c has no $k" }
        }
        if {[dict get $p liberty] ne [odax::libname $c]} {
            odax::fail "corner_rc pairs corner $c with Liberty [dict get $p liberty]; the specification's corner $c is [odax::libname $c]"
        }
        dict set rules $c [dict get $p rcx_rules]
        dict set spefs $c [dict get $p spef]
    }
    foreach {what d} [list "OpenRCX rules file" $rules SPEF $spefs] {
        if {[llength [lsort -unique [dict values $d]]] != 1} {
            odax::fail "corner_rc pairs name more than one $what ([join [lmap {c x} $d {list $c $x}] {, }]); the platform has one RC set"
        }
    }
    set rules [lindex [dict values $rules] 0]
    # flow: Liberty files and RC of the OpenROAD steps
    set fc [dict get $b flow_corner]
    if {![dict exists $pairs $fc]} { odax::fail "flow_corner $fc has no corner_rc pair" }
    set flib [dict get $pairs $fc liberty]
    set read {}
    foreach {- f} [regexp -all -inline -line {^read_liberty\s+(\S+)\s*$} $logs] {
        lappend read [file tail $f]
    }
    set read [lsort -unique $read]
    if {$read eq ""} { odax::fail "the flow logs show no read_liberty" }
    set want [lsort [concat sg13g2_stdcell_$flib.lib \
                  [lmap c [dict get $b odax_cells] {list odax_$flib.lib}]]]
    set want [lsort -unique $want]
    if {$read ne $want} {
        odax::fail "the flow read Liberty [join $read {, }]; the specification's flow corner $fc gives [join $want {, }]"
    }
    if {![regexp -line {^source\s+\S*/setRC\.tcl\s*$} $logs]} {
        odax::fail "the flow logs show no source of the platform's setRC.tcl"
    }
    set rx [regexp -all -inline -line {Reading extraction model file (\S+)} $rcxlog]
    if {[llength $rx] != 2} {
        odax::fail "6_report.log shows [expr {[llength $rx]/2}] OpenRCX rules files, not one"
    }
    odax::block::same "OpenRCX rules file" [file tail [lindex $rx 1]] $rules
    # OpenSTA: Liberty and SPEF per corner
    set sd {}
    foreach {- k c f} [regexp -all -inline -line {^(read_liberty|read_spef) -corner (\S+) (\S+)$} $sta] {
        dict lappend sd $k,$c [file tail $f]
    }
    foreach c [odax::spec ci_corners] {
        set lib [dict get $pairs $c liberty]
        set want [lsort [concat sg13g2_stdcell_$lib.lib [lmap x [dict get $b odax_cells] {list odax_$lib.lib}]]]
        set want [lsort -unique $want]
        set got {}
        if {[dict exists $sd read_liberty,$c]} { set got [lsort [dict get $sd read_liberty,$c]] }
        if {$got ne $want} {
            odax::fail "OpenSTA corner $c reads Liberty [join $got {, }]; the specification pairs it with [join $want {, }]"
        }
        set got {}
        if {[dict exists $sd read_spef,$c]} { set got [dict get $sd read_spef,$c] }
        odax::block::same "OpenSTA corner $c SPEF" $got [dict get $pairs $c spef]
    }
    foreach k [dict keys $sd] {
        set c [lindex [split $k ,] 1]
        if {$c ni [odax::spec ci_corners]} { odax::fail "OpenSTA script reads files for corner $c, not a CI corner" }
    }
    return "flow: $flib Liberty with setRC.tcl; SPEF by OpenRCX with $rules; OpenSTA: [join [lmap c [odax::spec ci_corners] {list $c=[dict get $pairs $c liberty]+[dict get $pairs $c spef]}] {, }]"
}

# ---------------------------------------------------------------------------
# Verdicts, each read from report text.  Each raises odax::fail when the
# check fails or the text cannot be read, and returns a summary dict.

# KLayout DRC: the merged report database and the run_drc.py log, judged
# as the check step judges a cell (odax::check::drc_verdict: no item, every
# required rule group listed, the deck's completion line in the log), and
# the log must say that the check passed.  The exit code is judged by the
# caller.
proc odax::block::drc_verdict {lyrdb log} {
    if {![file isfile $lyrdb]} { odax::fail "DRC report missing: $lyrdb" }
    if {![file isfile $log]} { odax::fail "DRC log missing: $log" }
    if {[info commands odax::check::drc_verdict] eq ""} {
        source [file join [odax::root] tcl odax check.tcl]
    }
    set t [string trim [odax::read_file $lyrdb]]
    if {![string match "<?xml*" $t] || [regexp -all {<report-database>} $t] != 1
        || [catch {odax::check::drc_parse $t} rep]} {
        odax::fail "DRC report [file tail $lyrdb] is not a whole report database[expr {[info exists rep] ? ": $rep" : ""}]"
    }
    set lg [odax::read_file $log]
    set v [odax::check::drc_verdict 0 $rep $lg $lyrdb]
    if {[dict get $v verdict] ne "PASS"} {
        odax::fail "DRC: [dict get $v detail]"
    }
    if {[regexp {KLayout DRC Check Failed} $lg] || ![regexp {KLayout DRC Check Passed} $lg]} {
        odax::fail "DRC log [file tail $log] does not say the check passed"
    }
    return [dict create violations 0 rules {}]
}

# KLayout LVS (run_lvs.py output, stdout and stderr in one log).  The script
# exits 0 on a mismatch, so only the log decides.
proc odax::block::lvs_verdict {log} {
    if {![file isfile $log]} { odax::fail "LVS log missing: $log" }
    set t [odax::read_file $log]
    set st [regexp -all -inline -line {\|\s*Status\s*\|\s*(\S+)\s*\|} $t]
    if {[llength $st] != 2} {
        odax::fail "LVS log [file tail $log] has [expr {[llength $st]/2}] Status rows, not one (truncated or not a run_lvs.py log)"
    }
    set status [lindex $st 1]
    if {$status ne "PASS"} { odax::fail "LVS status $status" }
    if {![regexp -line {\|\s*Errors\s*\|\s*(\d+)\s*\|} $t -> errs]} {
        odax::fail "LVS log [file tail $log] has no Errors row"
    }
    if {$errs != 0} { odax::fail "LVS: $errs error(s)" }
    if {![regexp -line {\|\s*Outcome\s*\|\s*Comparison mode: PASS \(netlists match\)\.\s*\|} $t]} {
        odax::fail "LVS log [file tail $log] has no 'Comparison mode: PASS (netlists match)' outcome"
    }
    if {![regexp {Congratulations! Netlists match\.} $t]} {
        odax::fail "LVS log [file tail $log] lacks KLayout's 'Netlists match' line"
    }
    if {[regexp {Netlists don't match} $t]} {
        odax::fail "LVS log [file tail $log] says the netlists do not match"
    }
    return [dict create status PASS errors 0]
}

# Sections of an OpenSTA report written by the script of sta_script: a dict
# section-name -> text.
proc odax::block::sta_sections {text} {
    set d {}
    set cur ""
    foreach l [split $text \n] {
        if {[regexp {^ODAX-SECTION (.+)$} $l -> name]} {
            set cur [string trim $name]
            if {[dict exists $d $cur]} { odax::fail "STA report: section '$cur' twice" }
            dict set d $cur ""
            continue
        }
        if {$cur ne ""} { dict append d $cur "$l\n" }
    }
    return $d
}

# Slacks of one report_checks section: a list of numbers, in report order.
proc odax::block::sta_slacks {sec corner what} {
    set out {}
    foreach l [split $sec \n] {
        if {[regexp {slack} $l]} {
            if {![regexp {^\s*(-?[0-9]+\.[0-9]+)\s+slack \((MET|VIOLATED)\)\s*$} $l -> v tag]} {
                odax::fail "STA $corner $what: cannot read '[string trim $l]'"
            }
            if {($v < 0) != ($tag eq "VIOLATED")} {
                odax::fail "STA $corner $what: slack $v marked $tag"
            }
            lappend out $v
        }
        if {[regexp {^Corner: (\S+)} $l -> c] && $c ne $corner} {
            odax::fail "STA $corner $what: a path of corner $c"
        }
    }
    if {$out eq ""} { odax::fail "STA $corner $what: no path reported" }
    return $out
}

proc odax::block::least {vals} {
    set m [lindex $vals 0]
    foreach v [lrange $vals 1 end] { if {$v < $m} { set m $v } }
    return $m
}

# The OpenSTA verdict for the corners given: setup and hold slack not
# negative at every corner, no limit (transition, capacitance, fanout)
# violated, check_setup silent, and OpenSTA's own worst slack over all
# corners equal to the least per-corner slack read here.  Returns a dict
# corner -> {setup S hold H}.
proc odax::block::sta_verdict {text corners} {
    if {[regexp -line {^ODAX-STA-ERROR: (.*)$} $text -> msg]} {
        odax::fail "OpenSTA stopped: $msg"
    }
    if {[regexp -line {^(Error.*)$} $text -> e]} {
        odax::fail "OpenSTA: $e"
    }
    if {![regexp -line {^ODAX-END$} $text]} {
        odax::fail "STA report is truncated (no end mark)"
    }
    set s [odax::block::sta_sections $text]
    set need [list check_setup parasitics dangling summary]
    foreach c $corners { lappend need "$c setup" "$c hold" "$c limits" }
    foreach n $need {
        if {![dict exists $s $n]} { odax::fail "STA report has no section '$n'" }
    }
    set cs [string trim [dict get $s check_setup]]
    if {$cs ne ""} {
        odax::fail "OpenSTA check_setup: [lindex [split $cs \n] 0]"
    }
    # parasitics: every driver annotated from the SPEF, except the driver of
    # a net with no other pin (an unused flop output such as Q_N)
    set dangling {}
    foreach l [split [dict get $s dangling] \n] {
        set l [string trim $l]
        if {$l ne ""} { lappend dangling [string map {\\ {}} $l] }
    }
    set pa [split [string trim [dict get $s parasitics]] \n]
    if {![regexp {^Found (\d+) unannotated drivers\.$} [string trim [lindex $pa 0]] -> nu]} {
        odax::fail "STA parasitics section unreadable: [lindex $pa 0]"
    }
    if {[llength $pa] != $nu + 2
        || ![regexp {^Found 0 partially unannotated drivers\.$} [string trim [lindex $pa end]]]} {
        odax::fail "STA parasitics section: partially annotated drivers, or a list that does not match its count"
    }
    foreach l [lrange $pa 1 end-1] {
        set pin [string map {\\ {}} [string trim $l]]
        if {$pin ni $dangling} {
            odax::fail "STA: driver $pin has no parasitics from the SPEF"
        }
    }
    set res {}
    foreach c $corners {
        foreach what {setup hold} {
            set w [odax::block::least [odax::block::sta_slacks [dict get $s "$c $what"] $c $what]]
            dict set res $c $what $w
        }
        set lim [string trim [dict get $s "$c limits"]]
        if {$lim ne ""} {
            odax::fail "STA $c limits violated: [regsub -all {\s+} [string range $lim 0 200] { }]"
        }
    }
    foreach c $corners {
        foreach what {setup hold} {
            set w [dict get $res $c $what]
            if {$w < 0} { odax::fail "STA $c $what slack $w ns is negative" }
        }
    }
    set sum [dict get $s summary]
    foreach {what key} {setup max hold min} {
        if {![regexp -line "^worst slack $key (-?\[0-9.\]+)\\s*$" $sum -> ws]} {
            odax::fail "STA summary has no 'worst slack $key'"
        }
        set mine [odax::block::least [lmap c $corners {dict get $res $c $what}]]
        if {$ws != $mine} {
            odax::fail "STA summary worst $what slack $ws differs from the least per-corner slack $mine"
        }
    }
    foreach key {tns wns} {
        if {![regexp -line "^$key max (-?\[0-9.\]+)\\s*$" $sum -> v]} {
            odax::fail "STA summary has no '$key max'"
        }
        if {$v < 0} { odax::fail "STA $key $v is negative" }
    }
    return $res
}

# ---------------------------------------------------------------------------
# Netlist counts

# Instances per cell type in a flat gate-level Verilog netlist.
proc odax::block::netlist_counts {vfile} {
    odax::need_file $vfile
    set d {}
    set kw {module endmodule input output inout wire reg assign supply0 supply1 tri}
    foreach l [split [odax::read_file $vfile] \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s+(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*\(} $l -> cell inst]} {
            if {$cell in $kw} { continue }
            dict incr d $cell
        }
    }
    if {$d eq ""} { odax::fail "no instances read from $vfile" }
    return $d
}

# Counts in the RTL by Yosys elaboration (odax cells as black boxes from the
# committed Verilog models): odax cell instances and flop bits.  The models'
# specify blocks need -specify: without it, Yosys 0.69 stops on the
# two-term conditions of odax_fa_1's paths ("syntax error, unexpected '('").
proc odax::block::rtl_counts {rtl top cells vmodels dir} {
    set out [file join $dir rtl_counts.txt]
    file delete $out
    set sel {}
    foreach c $cells { append sel "; tee -q -a $out select -count t:$c" }
    append sel "; tee -q -a $out select -count t:\$_*FF* t:\$_*DLATCH*"
    set script "read_verilog -specify -lib $vmodels; read_verilog $rtl; hierarchy -check -top $top; proc; flatten; opt_clean; techmap; opt_clean$sel"
    set rc [odax::run [file join $dir rtl_counts.log] yosys -q -p $script]
    if {$rc != 0 || ![file isfile $out]} {
        odax::fail "Yosys could not count the RTL's cells (see [file join $dir rtl_counts.log])"
    }
    set n [regexp -all -inline -line {^(\d+) objects\.$} [odax::read_file $out]]
    if {[llength $n] != 2 * ([llength $cells] + 1)} {
        odax::fail "cannot read Yosys counts in $out"
    }
    set d {}
    set i 1
    foreach c $cells { dict set d $c [lindex $n $i]; incr i 2 }
    dict set d flops [lindex $n $i]
    return $d
}

# The routed netlist keeps each odax cell instance of the RTL, and its flops
# are all the specification's register cell.
proc odax::block::netlist_verdict {routed rtl b} {
    set res {}
    foreach c [dict get $b odax_cells] {
        set r 0
        if {[dict exists $routed $c]} { set r [dict get $routed $c] }
        if {$r != [dict get $rtl $c]} {
            odax::fail "routed netlist has $r $c, the RTL [dict get $rtl $c]"
        }
        dict set res $c $r
    }
    set reg [dict get $b registers]
    set nreg 0
    if {[dict exists $routed $reg]} { set nreg [dict get $routed $reg] }
    foreach {cell k} $routed {
        if {$cell ne $reg && [regexp {^sg13g2_(df|sdf|dl|lgcp|slgcp)} $cell]} {
            odax::fail "routed netlist has $k $cell; the specification allows only $reg"
        }
    }
    if {$nreg != [dict get $rtl flops]} {
        odax::fail "routed netlist has $nreg $reg, the RTL [dict get $rtl flops] flop bits"
    }
    dict set res $reg $nreg
    return $res
}

# ---------------------------------------------------------------------------
# Gate-level simulation of the routed netlist (Icarus Verilog)
#
# The block's testbench blocks/<block>/<block>_tb.v reads a vector file
# (six hex fields a line: a8 b8 ci8 a b ci), drives the vectors through the
# input registers, and prints one `ODAX-SIM V` line a vector with the outputs
# that the simulator shows (format in the testbench's header): the 8-bit sum
# of the odax_fa_1 ripple (s8, co8), the 4-bit sum of the odax_ha_1 adder
# (s, co), the 4-bit sum of the odax_fapn_1 ripple (s4p, co4p), which
# reads the low four bits of the odax_fa_1 ripple's a8 and b8 and its ci8,
# the odax_xor3_1 second sum of the 4-bit adder (s3), the XOR of its
# a, b registers and its carry into each bit, and the odax_csmx_1 select
# (m), the odax_fapn_1 ripple's sum bits when ci is 1 and the 4-bit
# adder's when ci is 0.
# The vectors are the specification's fixed list followed
# by random_vectors drawn with the Park-Miller generator (x <- 48271 x mod
# 2^31-1) from its seed, so the list is the same on every run.

# Field limits of a vector: a8 b8 ci8 a b ci.
proc odax::block::sim_limits {} { return {255 255 1 15 15 1} }

# The vectors of the block's specification entry: a list of six integers
# each.  A field that is not hex, or out of its range, fails.
proc odax::block::sim_vectors {b} {
    if {![dict exists $b sim]} { odax::fail "the block's specification has no sim entry" }
    set sim [dict get $b sim]
    foreach k {vectors random_vectors seed} {
        if {![dict exists $sim $k]} { odax::fail "the block's sim entry has no $k" }
    }
    set lim [odax::block::sim_limits]
    set out {}
    set i 0
    foreach v [dict get $sim vectors] {
        if {[llength $v] != [llength $lim]} {
            odax::fail "sim vector $i '$v' has [llength $v] fields, not [llength $lim] (a8 b8 ci8 a b ci)"
        }
        set row {}
        foreach f $v m $lim {
            if {![regexp {^[0-9A-Fa-f]{1,8}$} $f]} {
                odax::fail "sim vector $i '$v': '$f' is not a hex number"
            }
            scan $f %x x
            if {$x > $m} { odax::fail "sim vector $i '$v': $f is above [format %X $m]" }
            lappend row $x
        }
        lappend out $row
        incr i
    }
    set n [dict get $sim random_vectors]
    set x [dict get $sim seed]
    if {![string is integer -strict $n] || $n < 0} {
        odax::fail "sim random_vectors '$n' is not a count"
    }
    if {![string is integer -strict $x] || $x < 1 || $x > 2147483646} {
        odax::fail "sim seed '$x' is not in 1..2147483646"
    }
    for {set k 0} {$k < $n} {incr k} {
        set row {}
        foreach m $lim {
            set x [odax::block::minstd $x]
            lappend row [expr {($x >> 12) % ($m + 1)}]
        }
        lappend out $row
    }
    if {$out eq ""} { odax::fail "the block's sim entry lists no vector" }
    return $out
}

# One step of the Park-Miller generator with multiplier 48271 (C++'s
# minstd_rand): x <- 48271 x mod 2^31-1.
proc odax::block::minstd {x} {
    return [expr {(48271 * $x) % 2147483647}]
}

# The vector file's text.
proc odax::block::sim_vector_text {vectors} {
    set t ""
    foreach v $vectors { append t [format "%02x %02x %x %x %x %x\n" {*}$v] }
    return $t
}

# Verilog model files of the simulation: the kit's stdcell models (first:
# sim_run reads its compile messages by this path) and UDPs, and the odax
# models.
proc odax::block::sim_models {kit inputs} {
    return [list [dict get $kit vmodels] [dict get $kit vudp] [dict get $inputs verilog]]
}

# The one kind of iverilog message that a clean compile prints: the kit's
# stdcell models hold `ifnone` edge-sensitive specify paths, which iverilog
# 13 reports as not supported (specify paths are not simulated here anyway:
# no -gspecify).  Any other line of the compile log fails the compile.
proc odax::block::sim_compile_line_ok {l kitmodels} {
    set p "$kitmodels:"
    if {[string first $p $l] != 0} { return 0 }
    return [regexp {^\d+: sorry: ifnone with an edge-sensitive path is not supported\.$} \
                [string range $l [string length $p] end]]
}

# Compiles and runs the testbench on a netlist in folder dir; returns the
# simulator's output text.  A missing file, a compile error or warning, a
# non-zero exit of iverilog or vvp, or a time-out fails.
proc odax::block::sim_run {dir netlist tb models top vectors secs} {
    odax::need_tool iverilog vvp timeout
    odax::need_file $netlist $tb {*}$models
    file mkdir $dir
    set vf [file join $dir vectors.txt]
    odax::write_file $vf [odax::block::sim_vector_text $vectors]
    set vvp [file join $dir sim.vvp]
    file delete $vvp
    set clog [file join $dir compile.log]
    set rc [odax::block::run_in $dir $secs $clog \
                iverilog -g2005 -Ttyp -o $vvp -s ${top}_tb $tb $netlist {*}$models]
    set ct [odax::read_file $clog]
    if {$rc != 0 || ![file isfile $vvp]} {
        set first ""
        foreach l [split $ct \n] {
            if {[string trim $l] ne "" && ![odax::block::sim_compile_line_ok $l [lindex $models 0]]} {
                set first [string trim $l]
                break
            }
        }
        odax::fail "iverilog could not compile the testbench with [file tail $netlist] (exit $rc): $first (see $clog)"
    }
    foreach l [split $ct \n] {
        if {[string trim $l] eq ""} { continue }
        if {![odax::block::sim_compile_line_ok $l [lindex $models 0]]} {
            odax::fail "iverilog: [string trim $l] (see $clog)"
        }
    }
    set slog [file join $dir sim.log]
    set rc [odax::block::run_in $dir $secs $slog vvp -n $vvp +vectors=$vf]
    if {$rc != 0} { odax::fail "vvp exit $rc (see $slog)" }
    return [odax::read_file $slog]
}

# The verdict on the simulator's output for the vectors given: every vector
# has its V line, in order, with its own inputs and with outputs equal to the
# sums computed here (each of the three adders: {co8,s8} against a8+b8+ci8,
# {co,s} against a+b+ci, {co4p,s4p} against a8[3:0]+b8[3:0]+ci8; and the
# odax_xor3_1 second sum s3 against the low four bits of a+b+ci; the
# odax_csmx_1 select m against the low four bits of a8[3:0]+b8[3:0]+ci8
# when ci is 1 and of a+b+ci when ci is 0), each output printed with as
# many hex digits as its width takes (%h) and no value above its width; the
# reset line shows all eight outputs 0; no MISMATCH or ERROR line; the
# testbench's five counts each equal the number of vectors and its
# mismatch count is 0; one END line, the last of the testbench's lines.
# Returns a dict {vectors N mismatches 0}.
proc odax::block::sim_verdict {text vectors} {
    set n [llength $vectors]
    if {$n == 0} { odax::fail "simulation: no vector listed" }
    set read {}; set reset {}; set checked {}; set ends 0; set vi 0; set last ""
    set mism {}; set n8 0; set n4 0; set n4p 0; set n3 0; set nm 0; set ntb 0
    set hexf {([0-9a-fA-FxXzZ]+)}
    foreach l [split $text \n] {
        if {![regexp {^ODAX-SIM (\S+)\s*(.*)$} $l -> tag rest]} { continue }
        if {$ends} { odax::fail "simulation: a testbench line after END: $l" }
        set last $tag
        switch -- $tag {
            ERROR    { odax::fail "simulation: $rest" }
            READ     {
                if {$read ne "" || ![regexp {^(\d+)$} $rest -> read]} {
                    odax::fail "simulation: READ line unreadable or twice: $l"
                }
            }
            RESET    {
                if {$reset ne "" || ![regexp "^$hexf $hexf $hexf $hexf $hexf $hexf $hexf $hexf$" $rest -> r0 r1 r2 r3 r4 r5 r6 r7]} {
                    odax::fail "simulation: RESET line unreadable or twice: $l"
                }
                set reset [list $r0 $r1 $r2 $r3 $r4 $r5 $r6 $r7]
                foreach r $reset {
                    if {![regexp {^[0-9a-fA-F]+$} $r] || [scan $r %x] != 0} {
                        odax::fail "simulation: outputs after reset are $reset, not all 0"
                    }
                }
            }
            V {
                set f [regexp -inline "^(\\d+)[string repeat " $hexf" 14]$" $rest]
                if {$f eq ""} { odax::fail "simulation: V line unreadable: $l" }
                set f [lrange $f 1 end]
                set k [lindex $f 0]
                if {$k != $vi} { odax::fail "simulation: V line for vector $k where vector $vi was due" }
                if {$vi >= $n} { odax::fail "simulation: V line for vector $k; only $n vectors were listed" }
                lassign [lrange $f 1 end] a8 b8 ci8 s8 co8 a b ci s co s4p co4p s3 m
                foreach x [list $a8 $b8 $ci8 $s8 $co8 $a $b $ci $s $co $s4p $co4p $s3 $m] {
                    if {![regexp {^[0-9a-fA-F]+$} $x]} {
                        odax::fail "simulation: vector $k shows an unknown value: [string trim $rest]"
                    }
                }
                foreach {name x w} [list s8 $s8 8 co8 $co8 1 s $s 4 co $co 1 s4p $s4p 4 co4p $co4p 1 s3 $s3 4 m $m 4] {
                    if {[string length $x] != ($w + 3) / 4 || [scan $x %x] >= (1 << $w)} {
                        odax::fail "simulation: vector $k shows $name = $x, not a $w-bit value: [string trim $rest]"
                    }
                }
                set in [lmap x [list $a8 $b8 $ci8 $a $b $ci] {scan $x %x}]
                if {$in ne [lindex $vectors $k]} {
                    odax::fail "simulation: vector $k drove [string trim $rest], the list gives [lindex $vectors $k]"
                }
                lassign $in va8 vb8 vci8 va vb vci
                set w8 [expr {$va8 + $vb8 + $vci8}]
                set w4 [expr {$va + $vb + $vci}]
                set g8 [expr {[scan $co8 %x] * 256 + [scan $s8 %x]}]
                set g4 [expr {[scan $co %x] * 16 + [scan $s %x]}]
                set w4p [expr {($va8 & 15) + ($vb8 & 15) + $vci8}]
                set g4p [expr {[scan $co4p %x] * 16 + [scan $s4p %x]}]
                set w3 [expr {$w4 & 15}]
                set g3 [scan $s3 %x]
                set wm [expr {($vci ? $w4p : $w4) & 15}]
                set gm [scan $m %x]
                if {$g8 != $w8} {
                    incr n8
                    lappend mism [format "vector %d 8-bit: %02x + %02x + %x gave %03x, want %03x" $k $va8 $vb8 $vci8 $g8 $w8]
                }
                if {$g4 != $w4} {
                    incr n4
                    lappend mism [format "vector %d 4-bit: %x + %x + %x gave %02x, want %02x" $k $va $vb $vci $g4 $w4]
                }
                if {$g4p != $w4p} {
                    incr n4p
                    lappend mism [format "vector %d 4-bit odax_fapn_1: %x + %x + %x gave %02x, want %02x" $k [expr {$va8 & 15}] [expr {$vb8 & 15}] $vci8 $g4p $w4p]
                }
                if {$g3 != $w3} {
                    incr n3
                    lappend mism [format "vector %d odax_xor3_1 s3: %x + %x + %x gave s3 %x, want %x" $k $va $vb $vci $g3 $w3]
                }
                if {$gm != $wm} {
                    incr nm
                    lappend mism [format "vector %d odax_csmx_1 m: ci %x between 4-bit sum %x and odax_fapn_1 sum %x gave m %x, want %x" $k $vci [expr {$w4 & 15}] [expr {$w4p & 15}] $gm $wm]
                }
                incr vi
            }
            MISMATCH { incr ntb; lappend mism "testbench: $rest" }
            CHECKED  {
                if {$checked ne "" || ![regexp {^(\d+) (\d+) (\d+) (\d+) (\d+) MISMATCHES (\d+)$} $rest -> c8 c4 c4p c3 cmx cm]} {
                    odax::fail "simulation: CHECKED line unreadable or twice: $l"
                }
                set checked [list $c8 $c4 $c4p $c3 $cmx $cm]
            }
            END { incr ends }
            default { odax::fail "simulation: unknown testbench line: $l" }
        }
    }
    if {[llength $mism]} {
        odax::fail "simulation: mismatches: 8-bit sum wrong on $n8 vector(s), 4-bit on $n4, 4-bit odax_fapn_1 on $n4p, odax_xor3_1 s3 on $n3, odax_csmx_1 m on $nm, testbench MISMATCH lines $ntb; first: [lindex $mism 0]"
    }
    if {$read eq ""} { odax::fail "simulation: no READ line (the testbench did not read its vectors)" }
    if {$read != $n} { odax::fail "simulation: the testbench read $read vectors, $n were listed" }
    if {$reset eq ""} { odax::fail "simulation: no RESET line" }
    if {$vi != $n} { odax::fail "simulation: $vi vectors checked, $n listed" }
    if {$checked eq ""} { odax::fail "simulation: no CHECKED line (truncated run)" }
    lassign $checked c8 c4 c4p c3 cmx cm
    if {$c8 != $n || $c4 != $n || $c4p != $n || $c3 != $n || $cmx != $n} {
        odax::fail "simulation: the testbench counts $c8 8-bit, $c4 4-bit, $c4p 4-bit odax_fapn_1, $c3 odax_xor3_1 s3 and $cmx odax_csmx_1 m checks, $n vectors were listed"
    }
    if {$cm != 0} { odax::fail "simulation: the testbench counts $cm mismatch(es)" }
    if {$ends != 1 || $last ne "END"} { odax::fail "simulation: no END line (truncated run)" }
    return [dict create vectors $n mismatches 0]
}

# ---------------------------------------------------------------------------
# Tool runs

# Runs a command in a folder under `timeout`; returns the exit code.
proc odax::block::run_in {dir secs log args} {
    set here [pwd]
    cd $dir
    try {
        set rc [odax::run $log timeout --kill-after=10 $secs {*}$args]
    } finally {
        cd $here
    }
    if {$rc == 124 || $rc == 137} {
        odax::fail "[file tail [lindex $args 0]] timed out after $secs s (see $log)"
    }
    return $rc
}

proc odax::block::last_error {log} {
    if {![file isfile $log]} { return "" }
    set lines [split [odax::read_file $log] \n]
    foreach l [lreverse $lines] {
        if {[regexp {ERROR|Error|error:} $l]} { return [string trim $l] }
    }
    return ""
}

proc odax::block::sta_script {b run res sdc kit inputs} {
    set corners [odax::spec ci_corners]
    set s "# OpenSTA script written by tcl/odax/block.tcl\nset rc \[catch \{\n"
    append s "define_corners [join $corners]\n"
    foreach c $corners {
        append s "read_liberty -corner $c [dict get $kit lib,$c]\n"
        append s "read_liberty -corner $c [dict get $inputs lib,$c]\n"
    }
    append s "read_verilog [file join $res 6_final.v]\n"
    append s "link_design [dict get $b top]\n"
    foreach c $corners {
        append s "read_spef -corner $c [file join $res 6_final.spef]\n"
    }
    append s "read_sdc $sdc\n"
    append s "set_propagated_clock \[all_clocks\]\n"
    append s "puts \"ODAX-SECTION check_setup\"\ncheck_setup -verbose\n"
    append s "puts \"ODAX-SECTION parasitics\"\nreport_parasitic_annotation -report_unannotated\n"
    append s "puts \"ODAX-SECTION dangling\"\n"
    append s "foreach n \[get_nets *\] \{\n"
    append s "    set ps \[get_pins -of_objects \$n\]\n"
    append s "    if \{\[llength \$ps\] == 1 && \[llength \[get_ports -quiet -of_objects \$n\]\] == 0\} \{ puts \[get_full_name \[lindex \$ps 0\]\] \}\n"
    append s "\}\n"
    foreach c $corners {
        append s "puts \"ODAX-SECTION $c setup\"\n"
        append s "report_checks -scenes $c -path_delay max -fields {slew cap} -digits 4\n"
        append s "puts \"ODAX-SECTION $c hold\"\n"
        append s "report_checks -scenes $c -path_delay min -fields {slew cap} -digits 4\n"
        append s "puts \"ODAX-SECTION $c limits\"\n"
        append s "report_check_types -scenes $c -max_slew -max_capacitance -max_fanout -violators\n"
    }
    append s "puts \"ODAX-SECTION summary\"\n"
    append s "report_tns -digits 4\nreport_wns -digits 4\n"
    append s "report_worst_slack -max -digits 4\nreport_worst_slack -min -digits 4\n"
    append s "puts \"ODAX-END\"\n"
    append s "\} msg\]\nif \{\$rc\} \{ puts \"ODAX-STA-ERROR: \[lindex \[split \$msg \\n\] 0\]\"; exit 1 \}\nexit 0\n"
    return $s
}

# ---------------------------------------------------------------------------

proc odax::block::main {args} {
    if {[llength $args] != 1} { odax::fail "usage: odax.tcl block <block>" }
    set block [lindex $args 0]
    set b [odax::block::spec_entry $block]
    odax::block::check_tools
    set bf [odax::block::block_files $block]
    set kit [odax::block::kit_files]
    dict for {k f} $kit { odax::need_file $f }
    set inputs [odax::block::odax_inputs $b]
    odax::block::check_sdc [dict get $bf sdc] $b
    odax::block::check_config [dict get $bf config] $b
    set vectors [odax::block::sim_vectors $b]

    set run [file join [odax::root] build blocks $block]
    file delete -force $run
    file mkdir $run
    set t0 [clock seconds]
    set res {}
    set times {}
    set why {}

    # --- flow
    set fh $::env(FLOW_HOME)
    set flowlog [file join $run flow.log]
    set ta [clock seconds]
    set rc [odax::block::run_in $run [dict get $b timeout_s flow] $flowlog \
                make -f [file join $fh Makefile] \
                DESIGN_CONFIG=[dict get $bf config] NUM_CORES=3 \
                WORK_HOME=$run FLOW_VARIANT=base ODAX_ROOT=[odax::root]]
    dict set times flow [expr {[clock seconds] - $ta}]
    set kitname [odax::spec kit]
    set top [dict get $b top]
    set resd [file join $run results $kitname $block base]
    set logd [file join $run logs $kitname $block base]
    foreach f {6_final.gds 6_final.odb 6_final.v 6_final.spef} {
        if {![file isfile [file join $resd $f]]} {
            set e [odax::block::last_error $flowlog]
            odax::fail "flow (make exit $rc) gave no $f[expr {$e ne "" ? ": $e" : ""}] (see $flowlog)"
        }
    }
    if {$rc != 0} { odax::fail "flow: make exit $rc (see $flowlog)" }
    set gds [file join $resd 6_final.gds]

    # --- netlist: odax instances and registers
    if {[catch {
        set routed [odax::block::netlist_counts [file join $resd 6_final.v]]
        set rtl [odax::block::rtl_counts [dict get $bf rtl] $top [dict get $b odax_cells] \
                     [dict get $inputs verilog] $run]
        dict set res netlist [odax::block::netlist_verdict $routed $rtl $b]
    } msg]} { dict set why netlist $msg }

    # --- gate-level simulation of the routed netlist
    set ta [clock seconds]
    if {[catch {
        set text [odax::block::sim_run [file join $run sim] [file join $resd 6_final.v] \
                      [dict get $bf tb] [odax::block::sim_models $kit $inputs] $top \
                      $vectors [dict get $b timeout_s sim]]
        dict set res sim [odax::block::sim_verdict $text $vectors]
    } msg]} { dict set why sim $msg }
    dict set times sim [expr {[clock seconds] - $ta}]

    # --- STA script (needed by the corner/RC check)
    set stad [file join $run sta]
    file mkdir $stad
    set stascript [file join $stad sta.tcl]
    odax::write_file $stascript [odax::block::sta_script $b $run $resd [dict get $bf sdc] $kit $inputs]

    # --- corner/RC pairs
    if {[catch {
        set logs ""
        foreach f [lsort [glob -nocomplain -directory $logd *.log]] {
            append logs [odax::read_file $f] \n
        }
        set rcxlog [file join $logd 6_report.log]
        odax::need_file $rcxlog
        dict set res corner_rc [odax::block::check_corner_rc $b $logs \
                                    [odax::read_file $rcxlog] [odax::read_file $stascript]]
    } msg]} { dict set why corner_rc $msg }

    # --- DRC
    # --density_thr sets the threads of each KLayout process of the run
    # (not only the density deck's).  With 3, KLayout 0.30.8 stopped with
    # signal 11 in the sg13g2_maximal table in 3 of about a dozen runs of
    # this block (UNMET.md, findings); with 1, five runs in a row passed.
    # --mp=1 takes run_drc.py's single-process path: the whole main deck in
    # one KLayout process, then the sg13g2_maximal deck, against a process
    # for each of its 36 rule tables with --mp=3, each reading the layout
    # and deriving its layers again.  On the 6_final.gds of this block
    # (the tree of 5b401e1, CPU 7 of an 8-CPU machine that two CI runs
    # shared): 70.8 s of CPU and 74 s of wall time, the same 862 rule
    # categories in the merged report as the --mp=3 run of the same layout;
    # on the DRC pack of the five drawn cells, 76 s of CPU against 252 s
    # with --mp=2.  The report is judged only for being clean here (the
    # check step's packs, whose items are named by cell, keep --mp: the
    # single-process path reports an item in the variants of the cells
    # that the array places).
    set drcd [file join $run drc]
    file mkdir $drcd
    set ta [clock seconds]
    set drclog [file join $drcd drc.log]
    if {[catch {
        set rc [odax::block::run_in $drcd [dict get $b timeout_s drc] $drclog \
            $::env(PYTHON_EXE) [dict get $kit drc] --path=$gds --topcell=$top \
            --no_density --mp=1 --density_thr=1 --run_dir=$drcd]
        set lyrdb [file join $drcd [file rootname [file tail $gds]]_${top}_full.lyrdb]
        dict set res drc [odax::block::drc_verdict $lyrdb $drclog]
        if {$rc != 0} { odax::fail "run_drc.py exit $rc although its report is clean (see $drclog)" }
    } msg]} { dict set why drc $msg }
    dict set times drc [expr {[clock seconds] - $ta}]

    # --- LVS
    set lvsd [file join $run lvs]
    file mkdir $lvsd
    set ta [clock seconds]
    if {[catch {
        set topcdl [file join $lvsd ${top}_top.cdl]
        set cdlscript [file join $lvsd write_cdl.tcl]
        odax::write_file $cdlscript "read_db [file join $resd 6_final.odb]\nwrite_cdl -include_fillers -masters {[dict get $kit cdl] [dict get $inputs cdl]} $topcdl\nexit\n"
        set rc [odax::block::run_in $lvsd [dict get $b timeout_s lvs] [file join $lvsd write_cdl.log] \
                    openroad -no_init -exit $cdlscript]
        if {$rc != 0 || ![file isfile $topcdl]} {
            odax::fail "OpenROAD write_cdl failed (see [file join $lvsd write_cdl.log])"
        }
        set cdl [file join $lvsd $top.cdl]
        odax::write_file $cdl "[odax::read_file [dict get $kit cdl]]\n[odax::read_file [dict get $inputs cdl]]\n[odax::read_file $topcdl]"
        set lvslog [file join $lvsd lvs.log]
        set rc [odax::block::run_in $lvsd [dict get $b timeout_s lvs] $lvslog \
            $::env(PYTHON_EXE) [dict get $kit lvs] --layout=$gds --netlist=$cdl \
            --topcell=$top --run_mode=deep --run_dir=[file join $lvsd run]]
        dict set res lvs [odax::block::lvs_verdict $lvslog]
        if {$rc != 0} { odax::fail "run_lvs.py exit $rc (see $lvslog)" }
    } msg]} { dict set why lvs $msg }
    dict set times lvs [expr {[clock seconds] - $ta}]

    # --- STA
    set ta [clock seconds]
    set starpt [file join $stad sta.rpt]
    if {[catch {
        set rc [odax::block::run_in $stad [dict get $b timeout_s sta] $starpt sta -no_init -exit $stascript]
        dict set res sta [odax::block::sta_verdict [odax::read_file $starpt] [odax::spec ci_corners]]
        if {$rc != 0} { odax::fail "OpenSTA exit $rc (see $starpt)" }
    } msg]} { dict set why sta $msg }
    dict set times sta [expr {[clock seconds] - $ta}]
    dict set times total [expr {[clock seconds] - $t0}]

    set rpt [file join $run block.rpt]
    odax::write_file $rpt [odax::block::report $block $b $run $resd $logd $res $why $times]
    puts [odax::read_file $rpt]
    if {[dict size $why] > 0} {
        set k [lindex [dict keys $why] 0]
        odax::fail "block $block: $k: [dict get $why $k] (report: $rpt)"
    }
}

# The text of block.rpt.
proc odax::block::report {block b run resd logd res why times} {
    set commit "not a git checkout"
    if {![catch {exec git -C [odax::root] rev-parse --short HEAD} c]} {
        set commit $c
        if {![catch {exec git -C [odax::root] status --porcelain} st] && [string trim $st] ne ""} {
            append commit ", working tree differs from it"
        }
    }
    set r "block $block: tclsh bin/odax.tcl block $block (commit $commit)\n"
    append r "run folder build/blocks/$block; ORFS $::env(FLOW_HOME) platform [odax::spec kit], NUM_CORES=3\n"
    append r "times (s): [join [lmap {k v} $times {list $k=$v}] {, }]\n\n"
    set v [file join $resd 6_final.v]
    if {[file isfile $v] && ![catch {odax::block::netlist_counts $v} cnt]} {
        set n 0
        foreach {c k} $cnt { if {![string match sg13g2_fill_* $c]} { incr n $k } }
        set fill "not read"
        set def [file join $resd 6_final.def]
        if {[file isfile $def]} {
            set fill [regexp -all -line {^\s*-\s+\S+\s+sg13g2_fill_\d+\s} [odax::read_file $def]]
        }
        append r "cells (routed netlist 6_final.v): $n instances; fill cells (6_final.def): $fill\n"
        foreach c [lsort [dict keys $cnt]] {
            if {[string match sg13g2_fill_* $c]} { continue }
            append r [format "  %-18s %d\n" $c [dict get $cnt $c]]
        }
    }
    set rl [file join $logd 6_report.log]
    if {[file isfile $rl] && [regexp -line {^Design area (\S+) um\^2 (\S+)% utilization} [odax::read_file $rl] -> a u]} {
        append r "area: design area $a um^2, utilisation $u % (OpenROAD report_design_area, 6_report.log)\n"
    } else {
        append r "area: not read (6_report.log missing or without 'Design area')\n"
    }
    append r "floorplan: die [dict get $b die_area], core [dict get $b core_area], place density [dict get $b place_density]\n"
    append r "clock [dict get $b clock name] period [dict get $b clock period] ns; io delay [dict get $b input_delay]/[dict get $b output_delay] ns; uncertainty [dict get $b clock_uncertainty] ns; derate [dict get $b derate]\n\n"
    foreach k {netlist corner_rc sim drc lvs sta} {
        if {[dict exists $why $k]} {
            append r "$k: FAIL: [dict get $why $k]\n"
            continue
        }
        if {![dict exists $res $k]} { append r "$k: not run\n"; continue }
        set x [dict get $res $k]
        switch $k {
            netlist { append r "netlist: PASS: [join [lmap {c n} $x {list $c $n}] {, }] (odax instances as in the RTL; flops all [dict get $b registers])\n" }
            corner_rc { append r "corner_rc: PASS: $x\n" }
            sim {
                set s [dict get $b sim]
                append r "sim: PASS: [dict get $x vectors] vectors checked, [dict get $x mismatches] mismatches ([llength [dict get $s vectors]] fixed, [dict get $s random_vectors] drawn with seed [dict get $s seed]; {co8,s8} = a8+b8+ci8 (odax_fa_1), {co,s} = a+b+ci (odax_ha_1), {co4p,s4p} = a8\[3:0\]+b8\[3:0\]+ci8 (odax_fapn_1), s3 = (a+b+ci)\[3:0\] (odax_xor3_1) and m = ci ? (a8\[3:0\]+b8\[3:0\]+ci8)\[3:0\] : (a+b+ci)\[3:0\] (odax_csmx_1) on every vector, all outputs 0 after reset; Icarus Verilog, zero-delay functional, on 6_final.v with verilog/odax.v and the kit's sg13g2_stdcell Verilog models; testbench blocks/$block/${block}_tb.v)\n"
            }
            drc { append r "drc: PASS: 0 violations (kit run_drc.py --no_density on 6_final.gds)\n" }
            lvs { append r "lvs: PASS: Status PASS, 0 errors (kit run_lvs.py --run_mode=deep; write_cdl from 6_final.odb with the kit and odax CDL)\n" }
            sta {
                append r "sta: PASS (OpenSTA; per corner the kit's Liberty from libs.ref under PDK_ROOT and the odax Liberty; the flow optimised with the ORFS platform's copy of the kit Liberty, an older revision; one SPEF, 6_final.spef from OpenRCX, for both corners; propagated clock)\n"
                foreach c [dict keys $x] {
                    append r [format "  %-5s worst setup slack %s ns, worst hold slack %s ns\n" $c \
                                  [dict get $x $c setup] [dict get $x $c hold]]
                }
            }
        }
    }
    append r "\nverdict: [expr {[dict size $why] ? "FAIL" : "PASS"}]\n"
    return $r
}
