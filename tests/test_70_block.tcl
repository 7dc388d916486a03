# The routed block: `bin/odax.tcl block spine` end to end, its input and tool
# checks, its comparison with the specification (planted mismatches of each
# kind), and the DRC, LVS, STA and netlist verdicts on planted reports.
# The block run takes about 2-3 minutes on 3 cores; the rest a few seconds.
source [file join $::t::root tcl odax block.tcl]

set ::B [file join $::t::root build blocks spine]
set ::R [file join $::B results [odax::spec kit] spine base]

proc case {name} { return [file join $::t::root tests cases $name] }

# A project copy holding every odax input of the block: the copy has no
# build/, so the cell GDS is copied in.
proc block_copy {tag} {
    set dir [project_copy $tag]
    foreach c [odax::spec blocks spine odax_cells] {
        set g [file join $::t::root build cells $c $c.gds]
        if {[file isfile $g]} {
            file mkdir [file join $dir build cells $c]
            file copy $g [file join $dir build cells $c $c.gds]
        }
    }
    return $dir
}

# An interpreter holding a project copy's code and specification.
proc copy_interp {dir} {
    set i [interp create]
    foreach f {common spec block} {
        $i eval [list source [file join $dir tcl odax $f.tcl]]
    }
    return $i
}

# Runs a check in a copy with one patch applied; returns the error message
# (the check must fail).
proc planted {patch script} {
    set dir [project_copy planted]
    apply_patch $dir $patch
    set i [copy_interp $dir]
    $i eval [list set dir $dir]
    set rc [catch {$i eval $script} msg]
    interp delete $i
    if {!$rc} { error "$patch: the check passed" }
    return $msg
}

# ---------------------------------------------------------------------------
# The block run

test block.run {
    set t0 [clock seconds]
    set r [odax_cmd block spine]
    set secs [expr {[clock seconds] - $t0}]
    puts "  block spine: rc [dict get $r rc], $secs s"
    check {[dict get $r rc] == 0} "block spine failed: [string trim [dict get $r err]]"
    set rpt [odax::read_file [file join $::B block.rpt]]
    check {[regexp -line {^verdict: PASS$} $rpt]} "block.rpt verdict is not PASS"
    foreach k {netlist corner_rc drc lvs sta} {
        check {[regexp -line "^$k: PASS" $rpt]} "block.rpt: $k is not PASS"
    }
}

test block.run_drc_zero {
    set lyrdb [file join $::B drc 6_final_spine_full.lyrdb]
    odax::block::drc_verdict $lyrdb [file join $::B drc drc.log]
    # independent count of the report's items
    set t [odax::read_file $lyrdb]
    check {[regexp -all {<item>} $t] == 0} "DRC report has items"
}

test block.run_lvs_pass {
    set log [file join $::B lvs lvs.log]
    odax::block::lvs_verdict $log
    check {[regexp -line {\|\s*Status\s*\|\s*PASS\s*\|} [odax::read_file $log]]}
}

test block.run_sta_not_negative {
    set v [odax::block::sta_verdict [odax::read_file [file join $::B sta sta.rpt]] {typ slow}]
    foreach c {typ slow} {
        foreach w {setup hold} {
            check {[dict get $v $c $w] >= 0} "$c $w slack [dict get $v $c $w]"
        }
    }
}

# odax_ha_1 instances of the routed netlist, counted here with a plain
# pattern, against Yosys's own statistics of the elaborated RTL.
test block.run_keeps_odax_instances {
    set routed 0
    foreach l [split [odax::read_file [file join $::R 6_final.v]] \n] {
        if {[regexp {^\s*odax_ha_1\s+\S+\s*\(} $l]} { incr routed }
    }
    set out [file join [odax::build tmp] spine_rtl_stat.txt]
    exec yosys -q -p "read_verilog -lib [file join $::t::root verilog odax.v]; read_verilog [file join $::t::root blocks spine spine.v]; hierarchy -top spine; proc; flatten; techmap; tee -q -o $out stat"
    set st [odax::read_file $out]
    check {[regexp -line {^\s+(\d+)\s+odax_ha_1\s*$} $st -> rtl]} "no odax_ha_1 in the RTL statistics"
    check {$rtl > 0}
    set bits 0
    foreach {- n} [regexp -all -inline -line {^\s+(\d+)\s+\$_DFF\S*\s*$} $st] { incr bits $n }
    check {$bits > 0}
    check {$routed == $rtl} "routed netlist has $routed odax_ha_1, the RTL $rtl"
    set dff 0
    foreach l [split [odax::read_file [file join $::R 6_final.v]] \n] {
        if {[regexp {^\s*sg13g2_dfrbp_1\s} $l]} { incr dff }
        check {![regexp {^\s*sg13g2_dfrbpq_} $l]} "a dfrbpq flop in the routed netlist"
    }
    check {$dff == $bits} "routed netlist has $dff sg13g2_dfrbp_1, the RTL $bits register bits"
}

test block.run_corner_rc_matches_spec {
    set logs ""
    foreach f [glob -directory [file join $::B logs [odax::spec kit] spine base] *.log] {
        append logs [odax::read_file $f] \n
    }
    odax::block::check_corner_rc [odax::spec blocks spine] $logs \
        [odax::read_file [file join $::B logs [odax::spec kit] spine base 6_report.log]] \
        [odax::read_file [file join $::B sta sta.tcl]]
}

# ---------------------------------------------------------------------------
# Names, inputs and tools: one line on stderr, non-zero exit, before any run

test block.wrong_name {
    set r [odax_cmd block nokit_block]
    one_line_error $r
    check {[string match "*unknown block: nokit_block*" [dict get $r err]]} [dict get $r err]
}

test block.no_name {
    one_line_error [odax_cmd block]
}

foreach {what rel} {
    lef      lef/odax_ha_1.lef
    lib_typ  lib/odax_typ_1p20V_25C.lib
    lib_slow lib/odax_slow_1p08V_125C.lib
    cdl      cdl/odax.cdl
    gds      build/cells/odax_ha_1/odax_ha_1.gds
} {
    test block.missing_$what [list apply {{what rel} {
        set dir [block_copy missing_$what]
        file delete [file join $dir $rel]
        set r [odax_cmd -dir $dir block spine]
        one_line_error $r
        check {[string match "*missing input file*[file tail $rel]*" [dict get $r err]]} [dict get $r err]
        check {![file exists [file join $dir build blocks spine]]} "a run folder was made"
    }} $what $rel]
}

# A PATH that holds every tool of this one but the named one.
proc path_without {tool} {
    set shim [file join [odax::build tmp] path_without_$tool]
    file delete -force $shim
    file mkdir $shim
    set dirs {}
    foreach d [split $::env(PATH) :] {
        if {$d eq "" || ![file isdirectory $d]} { continue }
        if {[file exists [file join $d $tool]]} {
            foreach f [glob -nocomplain -directory $d *] {
                set n [file tail $f]
                if {$n eq $tool || [file exists [file join $shim $n]]} { continue }
                file link -symbolic [file join $shim $n] $f
            }
            if {$shim ni $dirs} { lappend dirs $shim }
        } else {
            lappend dirs $d
        }
    }
    return [join $dirs :]
}

foreach tool {openroad yosys} {
    test block.missing_tool_$tool [list apply {{tool} {
        set p [path_without $tool]
        check {[auto_execok $tool] ne ""}
        set r [odax_cmd -env [list PATH $p] block spine]
        one_line_error $r
        check {[string match "*missing tool: $tool*" [dict get $r err]]} [dict get $r err]
    }} $tool]
}

test block.missing_flow_home {
    set r [odax_cmd -env {FLOW_HOME -unset-} block spine]
    one_line_error $r
    check {[string match "*FLOW_HOME*" [dict get $r err]]} [dict get $r err]
}

# ---------------------------------------------------------------------------
# SDC, derates, limits, floorplan and corner/RC pairs against the
# specification (developers' guide, rule 6)

test block.spec_committed_files_agree {
    set b [odax::spec blocks spine]
    odax::block::check_sdc [file join $::t::root blocks spine constraint.sdc] $b
    odax::block::check_config [file join $::t::root blocks spine config.mk] $b
}

set sdc_check {
    odax::block::check_sdc [file join $dir blocks spine constraint.sdc] [odax::spec blocks spine]
}
set cfg_check {
    odax::block::check_config [file join $dir blocks spine config.mk] [odax::spec blocks spine]
}

# The copy that the planted cases patch passes both checks unpatched, so each
# planted case below fails on its one change alone.
test block.spec_unpatched_copy_passes {
    set dir [project_copy planted]
    set i [copy_interp $dir]
    $i eval [list set dir $dir]
    set rc [catch {$i eval $::sdc_check; $i eval $::cfg_check} msg]
    interp delete $i
    check {$rc == 0} $msg
}

# One figure one step off per patch (the next value on the grid, one digit,
# another cell, pin, port or clock name), in the SDC, config.mk or the
# specification; the message must name that figure.
foreach {patch check want} [list \
    block_sdc_current_design.patch    $sdc_check "*constraint.sdc: current_design is 'spine2', the specification says 'spine'" \
    block_sdc_clock_name.patch        $sdc_check "*constraint.sdc: clock name is 'clk2', the specification says 'clk'" \
    block_sdc_clock_port.patch        $sdc_check "*constraint.sdc: clock port is 'rst_n', the specification says 'clk'" \
    block_spec_clock_port.patch       $sdc_check "*constraint.sdc: clock port is 'clk', the specification says 'rst_n'" \
    block_sdc_period.patch            $sdc_check "*clock period*5.01*5.0*" \
    block_sdc_uncertainty.patch       $sdc_check "*uncertainty*0.11*0.10*" \
    block_sdc_uncertainty_clock.patch $sdc_check "*constraint.sdc: clock of the uncertainty is 'clk2', the specification says 'clk'" \
    block_spec_input_delay.patch      $sdc_check "*input delay*1.0*0.99*" \
    block_sdc_input_delay_clock.patch $sdc_check "*constraint.sdc: clock of the input delay is 'clk2', the specification says 'clk'" \
    block_sdc_input_delay_port.patch  $sdc_check "*constraint.sdc: clock port left out of the input delay is 'rst_n', the specification says 'clk'" \
    block_sdc_output_delay.patch      $sdc_check "*constraint.sdc: output delay is 1.01, the specification says 1.0" \
    block_sdc_output_delay_clock.patch $sdc_check "*constraint.sdc: clock of the output delay is 'clk2', the specification says 'clk'" \
    block_sdc_driving_cell.patch      $sdc_check "*constraint.sdc: driving cell is 'sg13g2_buf_1 X', the specification says 'sg13g2_buf_2 X'" \
    block_sdc_driving_pin.patch       $sdc_check "*constraint.sdc: driving cell is 'sg13g2_buf_2 A', the specification says 'sg13g2_buf_2 X'" \
    block_sdc_driving_port.patch      $sdc_check "*constraint.sdc: clock port left out of the driving cell is 'rst_n', the specification says 'clk'" \
    block_sdc_load.patch              $sdc_check "*constraint.sdc: output load is 0.011, the specification says 0.010" \
    block_sdc_derate.patch            $sdc_check "*derate -late*1.06*1.05*" \
    block_spec_derate.patch           $sdc_check "*derate -early*0.95*0.94*" \
    block_sdc_limit.patch             $sdc_check "*max_transition*1.01*1.0*" \
    block_spec_max_transition.patch   $sdc_check "*constraint.sdc: max_transition is 1.0, the specification says 0.99" \
    block_spec_limit.patch            $sdc_check "*max_capacitance*0.20*0.19*" \
    block_sdc_max_capacitance.patch   $sdc_check "*constraint.sdc: max_capacitance is 0.21, the specification says 0.20" \
    block_sdc_max_fanout.patch        $sdc_check "*constraint.sdc: max_fanout is 9, the specification says 8" \
    block_spec_max_fanout.patch       $sdc_check "*constraint.sdc: max_fanout is 8, the specification says 7" \
    block_config_density.patch        $cfg_check "*PLACE_DENSITY*0.61*0.60*" \
    block_config_die_area.patch       $cfg_check "*config.mk: DIE_AREA is 0 0 100 101, the specification says 0 0 100 100" \
    block_config_core_area.patch      $cfg_check "*config.mk: CORE_AREA is 20.16 22.68 80.16 79.38, the specification says 20.16 22.68 79.68 79.38" \
    block_config_design_name.patch    $cfg_check "*config.mk: DESIGN_NAME is 'spine2', the specification says 'spine'" \
    block_config_platform.patch       $cfg_check "*config.mk: PLATFORM is 'nokit', the specification says 'ihp-sg13g2'" \
    block_config_sdc_file.patch       $cfg_check "*config.mk: SDC_FILE is '*/blocks/spine/constraints.sdc', not '*/blocks/spine/constraint.sdc'*" \
    block_config_verilog.patch        $cfg_check "*config.mk: VERILOG_FILES is '*/blocks/spine/spine.sv', not '*/blocks/spine/spine.v'*" \
    block_config_dont_use.patch       $cfg_check "*config.mk: odax_ha_1 is not in DONT_USE_CELLS" \
    block_config_dont_use_register.patch $cfg_check "*config.mk: the register cell sg13g2_dfrbp_1 is in DONT_USE_CELLS" \
    block_spec_odax_cells.patch       $cfg_check "*config.mk: odax_ha_2 is not in DONT_USE_CELLS" \
    block_config_lefs.patch           $cfg_check "*config.mk: ADDITIONAL_LEFS is '*/lef/odax_ha_2.lef', the specification's odax cells give '*/lef/odax_ha_1.lef'" \
    block_config_gds.patch            $cfg_check "*config.mk: ADDITIONAL_GDS is '*/odax_ha_2.gds', the specification's odax cells give '*/odax_ha_1.gds'" \
    block_config_typ_libs.patch       $cfg_check "*config.mk: ADDITIONAL_TYP_LIBS is '*/odax_typ_1p20V_26C.lib', the specification's typ corner gives '*/odax_typ_1p20V_25C.lib'" \
    block_config_slow_libs.patch      $cfg_check "*config.mk: ADDITIONAL_SLOW_LIBS is '*/odax_slow_1p08V_126C.lib', the specification's slow corner gives '*/odax_slow_1p08V_125C.lib'" \
    block_config_fast_libs.patch      $cfg_check "*config.mk: sets ADDITIONAL_FAST_LIBS, but the specification's corner_rc has no fast corner" \
] {
    test block.planted.[file rootname $patch] [list apply {{patch check want} {
        set msg [planted $patch $check]
        check {[string match $want $msg]} "$patch: failed for another reason: $msg"
    }} $patch $check $want]
}

test block.sdc_unknown_line_fails {
    set f [file join [odax::build tmp] spine_extra.sdc]
    odax::write_file $f "[odax::read_file [file join $::t::root blocks spine constraint.sdc]]\nset_false_path -from \[get_ports rst_n\]\n"
    set msg [must_raise {odax::block::check_sdc $f [odax::spec blocks spine]}]
    check {[string match "*line not known*" $msg]} $msg
    set g [file join [odax::build tmp] spine_short.sdc]
    odax::write_file $g [regsub -line {^set_load .*$} [odax::read_file [file join $::t::root blocks spine constraint.sdc]] ""]
    set msg [must_raise {odax::block::check_sdc $g [odax::spec blocks spine]}]
    check {[string match "*no 'load' line*" $msg]} $msg
    must_raise {odax::block::check_sdc [file join [odax::build tmp] no_such.sdc] [odax::spec blocks spine]}
}

# The product path: a mismatch stops `block spine` before the flow runs.
test block.sdc_mismatch_stops_the_run {
    set dir [block_copy sdc_mismatch]
    apply_patch $dir block_sdc_period.patch
    set r [odax_cmd -dir $dir block spine]
    one_line_error $r
    check {[string match "*clock period*" [dict get $r err]]} [dict get $r err]
    check {![file exists [file join $dir build blocks spine]]} "the flow started"
}

# Corner/RC pairs: read from the block run's logs and the OpenSTA script
# that a copy's code writes.
set rc_check {
    set b [odax::spec blocks spine]
    set kit [odax::block::kit_files]
    set inputs {}
    foreach c [odax::spec ci_corners] {
        dict set inputs lib,$c [file join $dir lib odax_[odax::libname $c].lib]
    }
    set sta [odax::block::sta_script $b $runB $runR [file join $dir blocks spine constraint.sdc] $kit $inputs]
    set logs ""
    foreach f [glob -directory [file join $runB logs [odax::spec kit] spine base] *.log] {
        append logs [odax::read_file $f] \n
    }
    odax::block::check_corner_rc $b $logs \
        [odax::read_file [file join $runB logs [odax::spec kit] spine base 6_report.log]] $sta
}
test block.corner_rc_unpatched_copy_passes {
    set dir [project_copy planted]
    set i [copy_interp $dir]
    $i eval [list set dir $dir]
    $i eval [list set runB $::B]
    $i eval [list set runR $::R]
    set rc [catch {$i eval $::rc_check} msg]
    interp delete $i
    check {$rc == 0} $msg
}
foreach {patch want} {
    block_spec_corner_lib.patch  "*corner slow*slow_1p08V_126C*slow_1p08V_125C*"
    block_spec_corner_rcx.patch  "*OpenRCX rules file*rcx_patterns.rules*IHP_rcx_patterns.rules*"
    block_spec_flow_corner.patch "*flow read Liberty*typ*slow*"
    block_sta_swap_lib.patch     "*OpenSTA corner typ reads Liberty*slow*"
    block_spec_corner_spef.patch "*corner_rc pairs name more than one SPEF (typ 6_final.spef, slow 5_final.spef)*"
    block_sta_spef.patch         "*OpenSTA corner slow SPEF is '', the specification says '6_final.spef'"
} {
    test block.planted.[file rootname $patch] [list apply {{patch want} {
        set msg [planted $patch "set runB [list $::B]; set runR [list $::R]; $::rc_check"]
        check {[string match $want $msg]} "$patch: failed for another reason: $msg"
    }} $patch $want]
}

# ---------------------------------------------------------------------------
# Verdict parsers on planted reports

test block.lvs_verdict_pass_case {
    odax::block::lvs_verdict [case block_lvs_pass_log.txt]
}
test block.lvs_verdict_fail_log {
    set msg [must_raise {odax::block::lvs_verdict [case block_lvs_fail_log.txt]}]
    check {[string match "*status FAIL*" $msg]} $msg
}
test block.lvs_verdict_truncated_log {
    set t [odax::read_file [case block_lvs_pass_log.txt]]
    set cut [string range $t 0 [expr {[string first "Important Summary" $t] - 1}]]
    set f [file join [odax::build tmp] lvs_truncated.log]
    odax::write_file $f $cut
    set msg [must_raise {odax::block::lvs_verdict $f}]
    check {[string match "*Status rows*" $msg]} $msg
    # cut just after the Status row: the rest of the summary is missing
    set cut2 [string range $t 0 [expr {[string first "| Mode" $t] - 1}]]
    odax::write_file $f $cut2
    must_raise {odax::block::lvs_verdict $f}
}
test block.lvs_verdict_missing_log {
    set msg [must_raise {odax::block::lvs_verdict [file join [odax::build tmp] no_such_lvs.log]}]
    check {[string match "*LVS log missing*" $msg]} $msg
}
test block.lvs_verdict_pass_row_but_mismatch_line {
    set t [odax::read_file [case block_lvs_pass_log.txt]]
    set f [file join [odax::build tmp] lvs_mixed.log]
    odax::write_file $f [string map {"INFO : Congratulations! Netlists match." "ERROR : Netlists don't match"} $t]
    must_raise {odax::block::lvs_verdict $f}
}

test block.drc_verdict_clean_case {
    odax::block::drc_verdict [case block_drc_clean_lyrdb.xml] [case block_drc_pass_log.txt]
}
test block.drc_verdict_one_violation {
    set msg [must_raise {odax::block::drc_verdict [case block_drc_one_lyrdb.xml] [case block_drc_pass_log.txt]}]
    check {[string match "*1 violation*M1.b*" $msg]} $msg
}
test block.drc_verdict_fail_log {
    must_raise {odax::block::drc_verdict [case block_drc_clean_lyrdb.xml] [case block_drc_fail_log.txt]}
}
test block.drc_verdict_garbled_report {
    set t [odax::read_file [case block_drc_clean_lyrdb.xml]]
    set f [file join [odax::build tmp] drc_garbled.lyrdb]
    odax::write_file $f [string range $t 0 [expr {[string length $t] / 2}]]
    set msg [must_raise {odax::block::drc_verdict $f [case block_drc_pass_log.txt]}]
    check {[string match "*not a whole report database*" $msg]} $msg
    odax::write_file $f [string map {"</items>" ""} $t]
    must_raise {odax::block::drc_verdict $f [case block_drc_pass_log.txt]}
    odax::write_file $f ""
    must_raise {odax::block::drc_verdict $f [case block_drc_pass_log.txt]}
}
# A report that lists no rule, a report without the Metal1 rules, and a log
# cut before the deck's completion line: each fails the block's DRC verdict.
test block.drc_verdict_rule_less_or_cut {
    set t [odax::read_file [case block_drc_clean_lyrdb.xml]]
    set f [file join [odax::build tmp] block_drc_norule.lyrdb]
    regsub {<categories>.*</categories>} $t {<categories/>} e
    odax::write_file $f $e
    set msg [must_raise {odax::block::drc_verdict $f [case block_drc_pass_log.txt]}]
    check {[string match "*lists no rule*" $msg]} $msg
    regsub -all {  <category>\n   <name>M1\.[^<]*</name>\n   <description>[^<]*</description>\n   <categories>\n   </categories>\n  </category>\n} $t {} e
    check {$e ne $t} "the case holds no Metal1 rule"
    odax::write_file $f $e
    set msg [must_raise {odax::block::drc_verdict $f [case block_drc_pass_log.txt]}]
    check {[string match "*no Metal1 rules*" $msg]} $msg
    set lines [split [string trimright [odax::read_file [case block_drc_pass_log.txt]] \n] \n]
    set g [file join [odax::build tmp] block_drc_cut.log]
    odax::write_file $g [join [lrange $lines 0 end-1] \n]
    set msg [must_raise {odax::block::drc_verdict [case block_drc_clean_lyrdb.xml] $g}]
    check {[string match "*no completion line*" $msg]} $msg
}
test block.drc_verdict_missing_files {
    must_raise {odax::block::drc_verdict [file join [odax::build tmp] no.lyrdb] [case block_drc_pass_log.txt]}
    must_raise {odax::block::drc_verdict [case block_drc_clean_lyrdb.xml] [file join [odax::build tmp] no.log]}
}

# STA: edits of a real report.  sta_edit sets the idx-th slack of a section;
# sta_resum rewrites the summary as OpenSTA would write it for the edited
# slacks (worst over all corners), so that only the judged term changes.
proc sta_edit {text section idx value} {
    set out {}; set cur ""; set k 0
    foreach l [split $text \n] {
        if {[regexp {^ODAX-SECTION (.+)$} $l -> cur]} { set k 0 }
        if {$cur eq $section && [regexp {^(\s*)(-?[0-9]+\.[0-9]+)(\s+)slack \((MET|VIOLATED)\)} $l -> a v b]} {
            if {$k == $idx} {
                set l "$a$value${b}slack ([expr {$value < 0 ? "VIOLATED" : "MET"}])"
            }
            incr k
        }
        lappend out $l
    }
    return [join $out \n]
}
proc sta_resum {text} {
    set cur ""; set min {}
    foreach l [split $text \n] {
        regexp {^ODAX-SECTION (.+)$} $l -> cur
        if {[regexp {^\s*(-?[0-9]+\.[0-9]+)\s+slack} $l -> v] && [regexp {^\S+ (setup|hold)$} $cur -> w]} {
            if {![dict exists $min $w] || $v < [dict get $min $w]} { dict set min $w $v }
        }
    }
    set wns [expr {[dict get $min setup] < 0 ? [dict get $min setup] : "0.0000"}]
    regsub -line {^worst slack max .*$} $text "worst slack max [dict get $min setup]" text
    regsub -line {^worst slack min .*$} $text "worst slack min [dict get $min hold]" text
    regsub -line {^wns max .*$} $text "wns max $wns" text
    regsub -line {^tns max .*$} $text "tns max $wns" text
    return $text
}
set ::sta_case [odax::read_file [case block_sta_pass.rpt]]

test block.sta_verdict_pass_case {
    set v [odax::block::sta_verdict $::sta_case {typ slow}]
    foreach c {typ slow} { foreach w {setup hold} { check {[dict get $v $c $w] > 0} } }
}
# one corner and term just below zero while the others pass, each corner
# failing while the other passes
foreach {sec} {{typ setup} {typ hold} {slow setup} {slow hold}} {
    test "block.sta_verdict_just_below_zero.[join $sec _]" [list apply {{sec} {
        set t [sta_resum [sta_edit $::sta_case $sec 0 -0.0001]]
        set msg [must_raise {odax::block::sta_verdict $t {typ slow}}]
        check {[string match "*STA $sec slack -0.0001*negative*" $msg]} $msg
    }} $sec]
    test "block.sta_verdict_zero_and_just_above.[join $sec _]" [list apply {{sec} {
        foreach v {0.0000 0.0001} {
            set t [sta_resum [sta_edit $::sta_case $sec 1 $v]]
            set r [odax::block::sta_verdict $t {typ slow}]
            check {[dict get $r {*}$sec] == $v} "worst [dict get $r {*}$sec], planted $v"
        }
    }} $sec]
}
# the worst of a section is its least slack, in both orders
test block.sta_worst_is_least_both_orders {
    set t [sta_resum [sta_edit [sta_edit $::sta_case {typ setup} 0 0.5000] {typ setup} 1 0.2000]]
    check {[dict get [odax::block::sta_verdict $t {typ slow}] typ setup] == 0.2}
    set t [sta_resum [sta_edit [sta_edit $::sta_case {typ setup} 0 0.2000] {typ setup} 1 0.5000]]
    check {[dict get [odax::block::sta_verdict $t {typ slow}] typ setup] == 0.2}
}
# the summary's worst slack must be the least over corners, not the greatest
test block.sta_summary_min_max_swapped {
    set t [sta_resum $::sta_case]
    regexp -line {^worst slack max (\S+)} $t -> a
    set hi 0
    foreach c {typ slow} { set x [dict get [odax::block::sta_verdict $t {typ slow}] $c setup]; if {$x > $hi} { set hi $x } }
    check {$hi != $a}
    regsub -line {^worst slack max .*$} $t "worst slack max $hi" t
    must_raise {odax::block::sta_verdict $t {typ slow}}
}
test block.sta_verdict_missing_section {
    foreach sec {{slow hold} {typ setup} {typ limits} check_setup parasitics summary} {
        set t [regsub "ODAX-SECTION $sec\n" $::sta_case "ODAX-SECTION renamed\n"]
        check {$t ne $::sta_case}
        set msg [must_raise {odax::block::sta_verdict $t {typ slow}}]
        check {[string match "*no section*$sec*" $msg]} $msg
    }
    set t [regsub -line {^ODAX-END$} $::sta_case ""]
    set msg [must_raise {odax::block::sta_verdict $t {typ slow}}]
    check {[string match "*truncated*" $msg]} $msg
}
test block.sta_verdict_unreadable_and_no_path {
    set t [regsub {(\n\s*)[0-9]+\.[0-9]+(\s+slack \(MET\))} $::sta_case {\1 n/a\2}]
    must_raise {odax::block::sta_verdict $t {typ slow}}
    # a section with no path at all
    set t [regsub {ODAX-SECTION slow hold\n.*?ODAX-SECTION slow limits} $::sta_case "ODAX-SECTION slow hold\nNo paths found.\nODAX-SECTION slow limits"]
    set msg [must_raise {odax::block::sta_verdict $t {typ slow}}]
    check {[string match "*slow hold: no path*" $msg]} $msg
}
test block.sta_verdict_limit_violated {
    set t [string map {"ODAX-SECTION slow limits\n" "ODAX-SECTION slow limits\nmax slew\n\nPin Limit Slew Slack\nx/A 1.00 1.01 -0.01 (VIOLATED)\n"} $::sta_case]
    set msg [must_raise {odax::block::sta_verdict $t {typ slow}}]
    check {[string match "*slow limits violated*" $msg]} $msg
}
test block.sta_verdict_unannotated_driver {
    # a driver without parasitics that is not the lone pin of its net
    set t [string map {"Found 14 unannotated drivers.\n" "Found 15 unannotated drivers.\n _50_/Y\n"} $::sta_case]
    check {$t ne $::sta_case}
    set msg [must_raise {odax::block::sta_verdict $t {typ slow}}]
    check {[string match "*_50_/Y*no parasitics*" $msg]} $msg
}
test block.sta_verdict_error_line {
    set t [string map {"ODAX-END" "ODAX-STA-ERROR: cannot read 6_final.spef\nODAX-END"} $::sta_case]
    must_raise {odax::block::sta_verdict $t {typ slow}}
}

# Netlist: odax instances as in the RTL, flops only the register cell.
test block.netlist_verdict_planted {
    set b [odax::spec blocks spine]
    set rtl {odax_ha_1 8 flops 14}
    set ok {odax_ha_1 8 sg13g2_dfrbp_1 14 sg13g2_xor2_1 3}
    odax::block::netlist_verdict $ok $rtl $b
    must_raise {odax::block::netlist_verdict {odax_ha_1 7 sg13g2_dfrbp_1 14} $rtl $b}
    must_raise {odax::block::netlist_verdict {odax_ha_1 9 sg13g2_dfrbp_1 14} $rtl $b}
    must_raise {odax::block::netlist_verdict {sg13g2_dfrbp_1 14} $rtl $b}
    must_raise {odax::block::netlist_verdict {odax_ha_1 8 sg13g2_dfrbp_1 13} $rtl $b}
    must_raise {odax::block::netlist_verdict {odax_ha_1 8 sg13g2_dfrbp_1 13 sg13g2_dfrbpq_1 1} $rtl $b}
}
