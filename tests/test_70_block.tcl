# The routed block: `bin/odax.tcl block spine` end to end, its input and tool
# checks, its comparison with the specification (planted mismatches of each
# kind; each numeric figure one step above and one step below the
# specification's value), the DRC, LVS, STA and netlist verdicts on planted
# reports, and the gate-level simulation on planted netlists, testbenches
# and logs.
# The block's odax cells are the specification's odax_cells (odax_ha_1,
# odax_fa_1, odax_fapn_1, odax_xor3_1, odax_csmx_1); the checks made per cell
# run for each of them.
# The block run takes a few minutes on 3 cores; the rest well under a minute.
# lane: block 4 (tests/run.tcl: the files of a lane run one after another,
#   lanes side by side; here: `block spine` writes build/blocks/spine)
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
# The patches of tests/cases that this file applies (block_*.patch): each
# says in its first line that it is a deliberate test bug for this file,
# applies to a project copy with no fuzz and no offset (a patch made for an
# older version of its file fails here, not as a planted case that no longer
# lands where its header says), changes its files and reverses to them.
test block.cases_apply_exactly {
    set d [project_copy block_cases]
    set pats [lsort [glob -directory [file join $::t::root tests cases] -tails block_*.patch]]
    check {[llength $pats] > 0} "no block_*.patch in tests/cases"
    set bad {}
    foreach rel $pats {
        if {[catch {
            set h [patch_header $rel]
            if {![string match "Deliberate test bug for tests/test_70_block.tcl: *" $h]} {
                error "its first line does not say it is a deliberate test bug for tests/test_70_block.tcl"
            }
            set files [dict get [patch_lines $rel] files]
            if {![llength $files]} { error "no file in it" }
            set before [lmap f $files {odax::read_file [file join $d $f]}]
            set p [file join $::t::root tests cases $rel]
            set out [exec patch -p1 --forward --batch --fuzz=0 -d $d -i $p]
            if {[regexp -nocase {offset|fuzz} $out]} { error "applies only with an offset or fuzz: $out" }
            if {[lmap f $files {odax::read_file [file join $d $f]}] eq $before} { error "changes nothing" }
            exec patch -p1 -R --batch --fuzz=0 -d $d -i $p
            if {[lmap f $files {odax::read_file [file join $d $f]}] ne $before} { error "does not reverse to the committed files" }
        } msg]} {
            lappend bad "$rel: [lindex [split $msg \n] 0]"
        }
    }
    check {![llength $bad]} "[llength $bad] of [llength $pats] patches: [join $bad { | }]"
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
    foreach k {netlist corner_rc sim drc lvs sta} {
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

# The odax cells of the spine RTL and how many of each it instantiates by
# name: the 4-bit adder's eight odax_ha_1, the eight odax_fa_1 of the 8-bit
# ripple, the four odax_fapn_1 of the 4-bit ripple, the four odax_xor3_1
# of the 4-bit adder's second sum s3 and the two odax_csmx_1 of the select m.
set ::spine_cells {odax_ha_1 8 odax_fa_1 8 odax_fapn_1 4 odax_xor3_1 4 odax_csmx_1 2}

# Instances of each odax cell of the routed netlist, counted here with a
# plain pattern, against Yosys's own statistics of the elaborated RTL.
test block.run_keeps_odax_instances {
    set out [file join [odax::build tmp] spine_rtl_stat.txt]
    exec yosys -q -p "read_verilog -specify -lib [file join $::t::root verilog odax.v]; read_verilog [file join $::t::root blocks spine spine.v]; hierarchy -top spine; proc; flatten; techmap; tee -q -o $out stat" 2>@1
    set st [odax::read_file $out]
    set cells [odax::spec blocks spine odax_cells]
    check {[lsort $cells] eq [lsort [dict keys $::spine_cells]]} "odax cells of the block: $cells"
    foreach c $cells {
        set want [dict get $::spine_cells $c]
        set routed 0
        foreach l [split [odax::read_file [file join $::R 6_final.v]] \n] {
            if {[regexp "^\\s*$c\\s+\\S+\\s*\\(" $l]} { incr routed }
        }
        check {[regexp -line "^\\s+(\\d+)\\s+$c\\s*\$" $st -> rtl]} "no $c in the RTL statistics"
        check {$rtl == $want} "the RTL has $rtl $c, the spine RTL $want"
        check {$routed == $rtl} "routed netlist has $routed $c, the RTL $rtl"
    }
    set bits 0
    foreach {- n} [regexp -all -inline -line {^\s+(\d+)\s+\$_DFF\S*\s*$} $st] { incr bits $n }
    check {$bits > 0}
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

# The LEF and the cell GDS of each odax cell of the specification's block
# entry, then the files that all cells share.
set missing_inputs {}
foreach c [odax::spec blocks spine odax_cells] {
    lappend missing_inputs lef_$c lef/$c.lef gds_$c build/cells/$c/$c.gds
}
lappend missing_inputs \
    lib_typ  lib/odax_typ_1p20V_25C.lib \
    lib_slow lib/odax_slow_1p08V_125C.lib \
    cdl      cdl/odax.cdl \
    tb       blocks/spine/spine_tb.v
test block.missing_inputs_cover_every_cell {
    foreach c [dict keys $::spine_cells] {
        check {[dict exists $::missing_inputs lef_$c] && [dict exists $::missing_inputs gds_$c]} "no missing-input case for $c"
    }
}
foreach {what rel} $missing_inputs {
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

foreach tool {openroad yosys iverilog vvp} {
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
# specification; the message must name that figure.  A numeric figure is
# planted on both sides of the specification's value: the file's value one
# step above it and one step below it (block_sdc_*_low.patch and
# block_config_*_low.patch lower the file's value, block_spec_*_high.patch
# raises the specification's; block.planted_numeric_figures_both_sides
# below holds every numeric figure to that).  The comparison's limit is
# equality, so one step either way is just past it.  mkR: the root folder
# as config.mk writes it.
set mkR {$(ODAX_ROOT)}
set ::planted_cases [list \
    block_sdc_current_design.patch    $sdc_check "*constraint.sdc: current_design is 'spine2', the specification says 'spine'" \
    block_sdc_clock_name.patch        $sdc_check "*constraint.sdc: clock name is 'clk2', the specification says 'clk'" \
    block_sdc_clock_port.patch        $sdc_check "*constraint.sdc: clock port is 'rst_n', the specification says 'clk'" \
    block_spec_clock_port.patch       $sdc_check "*constraint.sdc: clock port is 'clk', the specification says 'rst_n'" \
    block_sdc_period.patch            $sdc_check "*constraint.sdc: clock period is 5.01, the specification says 5.0" \
    block_sdc_period_low.patch        $sdc_check "*constraint.sdc: clock period is 4.99, the specification says 5.0" \
    block_sdc_uncertainty.patch       $sdc_check "*constraint.sdc: clock uncertainty is 0.11, the specification says 0.10" \
    block_sdc_uncertainty_low.patch   $sdc_check "*constraint.sdc: clock uncertainty is 0.09, the specification says 0.10" \
    block_sdc_uncertainty_clock.patch $sdc_check "*constraint.sdc: clock of the uncertainty is 'clk2', the specification says 'clk'" \
    block_spec_input_delay.patch      $sdc_check "*constraint.sdc: input delay is 1.0, the specification says 0.99" \
    block_spec_input_delay_high.patch $sdc_check "*constraint.sdc: input delay is 1.0, the specification says 1.01" \
    block_sdc_input_delay_clock.patch $sdc_check "*constraint.sdc: clock of the input delay is 'clk2', the specification says 'clk'" \
    block_sdc_input_delay_port.patch  $sdc_check "*constraint.sdc: clock port left out of the input delay is 'rst_n', the specification says 'clk'" \
    block_sdc_output_delay.patch      $sdc_check "*constraint.sdc: output delay is 1.01, the specification says 1.0" \
    block_sdc_output_delay_low.patch  $sdc_check "*constraint.sdc: output delay is 0.99, the specification says 1.0" \
    block_sdc_output_delay_clock.patch $sdc_check "*constraint.sdc: clock of the output delay is 'clk2', the specification says 'clk'" \
    block_sdc_driving_cell.patch      $sdc_check "*constraint.sdc: driving cell is 'sg13g2_buf_1 X', the specification says 'sg13g2_buf_2 X'" \
    block_sdc_driving_pin.patch       $sdc_check "*constraint.sdc: driving cell is 'sg13g2_buf_2 A', the specification says 'sg13g2_buf_2 X'" \
    block_sdc_driving_port.patch      $sdc_check "*constraint.sdc: clock port left out of the driving cell is 'rst_n', the specification says 'clk'" \
    block_sdc_load.patch              $sdc_check "*constraint.sdc: output load is 0.011, the specification says 0.010" \
    block_sdc_load_low.patch          $sdc_check "*constraint.sdc: output load is 0.009, the specification says 0.010" \
    block_sdc_derate.patch            $sdc_check "*constraint.sdc: derate -late is 1.06, the specification says 1.05" \
    block_sdc_derate_low.patch        $sdc_check "*constraint.sdc: derate -late is 1.04, the specification says 1.05" \
    block_spec_derate.patch           $sdc_check "*constraint.sdc: derate -early is 0.95, the specification says 0.94" \
    block_spec_derate_high.patch      $sdc_check "*constraint.sdc: derate -early is 0.95, the specification says 0.96" \
    block_sdc_limit.patch             $sdc_check "*constraint.sdc: max_transition is 1.01, the specification says 1.0" \
    block_sdc_limit_low.patch         $sdc_check "*constraint.sdc: max_transition is 0.99, the specification says 1.0" \
    block_spec_max_transition.patch   $sdc_check "*constraint.sdc: max_transition is 1.0, the specification says 0.99" \
    block_spec_max_transition_high.patch $sdc_check "*constraint.sdc: max_transition is 1.0, the specification says 1.01" \
    block_spec_limit.patch            $sdc_check "*constraint.sdc: max_capacitance is 0.20, the specification says 0.19" \
    block_spec_limit_high.patch       $sdc_check "*constraint.sdc: max_capacitance is 0.20, the specification says 0.21" \
    block_sdc_max_capacitance.patch   $sdc_check "*constraint.sdc: max_capacitance is 0.21, the specification says 0.20" \
    block_sdc_max_capacitance_low.patch $sdc_check "*constraint.sdc: max_capacitance is 0.19, the specification says 0.20" \
    block_sdc_max_fanout.patch        $sdc_check "*constraint.sdc: max_fanout is 9, the specification says 8" \
    block_sdc_max_fanout_low.patch    $sdc_check "*constraint.sdc: max_fanout is 7, the specification says 8" \
    block_spec_max_fanout.patch       $sdc_check "*constraint.sdc: max_fanout is 8, the specification says 7" \
    block_spec_max_fanout_high.patch  $sdc_check "*constraint.sdc: max_fanout is 8, the specification says 9" \
    block_config_density.patch        $cfg_check "*config.mk: PLACE_DENSITY is 0.61, the specification says 0.60" \
    block_config_density_low.patch    $cfg_check "*config.mk: PLACE_DENSITY is 0.59, the specification says 0.60" \
    block_config_die_area.patch       $cfg_check "*config.mk: DIE_AREA is 0 0 125 126, the specification says 0 0 125 125" \
    block_config_die_area_low.patch   $cfg_check "*config.mk: DIE_AREA is 0 0 125 124, the specification says 0 0 125 125" \
    block_config_core_area.patch      $cfg_check "*config.mk: CORE_AREA is 20.16 22.68 105.60 105.84, the specification says 20.16 22.68 105.12 105.84" \
    block_config_core_area_low.patch  $cfg_check "*config.mk: CORE_AREA is 20.16 22.68 104.64 105.84, the specification says 20.16 22.68 105.12 105.84" \
    block_config_design_name.patch    $cfg_check "*config.mk: DESIGN_NAME is 'spine2', the specification says 'spine'" \
    block_config_platform.patch       $cfg_check "*config.mk: PLATFORM is 'nokit', the specification says 'ihp-sg13g2'" \
    block_config_sdc_file.patch       $cfg_check "*config.mk: SDC_FILE is '*/blocks/spine/constraints.sdc', not '*/blocks/spine/constraint.sdc'*" \
    block_config_verilog.patch        $cfg_check "*config.mk: VERILOG_FILES is '*/blocks/spine/spine.sv', not '*/blocks/spine/spine.v'*" \
    block_config_dont_use.patch       $cfg_check "*config.mk: odax_ha_1 is not in DONT_USE_CELLS" \
    block_config_dont_use_fa.patch    $cfg_check "*config.mk: odax_fa_1 is not in DONT_USE_CELLS" \
    block_config_dont_use_register.patch $cfg_check "*config.mk: the register cell sg13g2_dfrbp_1 is in DONT_USE_CELLS" \
    block_spec_odax_cells.patch       $cfg_check "*config.mk: odax_ha_2 is not in DONT_USE_CELLS" \
    block_spec_odax_cells_one.patch   $cfg_check "*config.mk: ADDITIONAL_LEFS is '$mkR/lef/odax_ha_1.lef $mkR/lef/odax_fa_1.lef $mkR/lef/odax_fapn_1.lef $mkR/lef/odax_xor3_1.lef $mkR/lef/odax_csmx_1.lef', the specification's odax cells give '$mkR/lef/odax_ha_1.lef $mkR/lef/odax_fa_1.lef $mkR/lef/odax_fapn_1.lef $mkR/lef/odax_xor3_1.lef'" \
    block_config_lefs.patch           $cfg_check "*config.mk: ADDITIONAL_LEFS is '$mkR/lef/odax_ha_2.lef $mkR/lef/odax_fa_1.lef $mkR/lef/odax_fapn_1.lef $mkR/lef/odax_xor3_1.lef $mkR/lef/odax_csmx_1.lef', the specification's odax cells give '$mkR/lef/odax_ha_1.lef $mkR/lef/odax_fa_1.lef $mkR/lef/odax_fapn_1.lef $mkR/lef/odax_xor3_1.lef $mkR/lef/odax_csmx_1.lef'" \
    block_config_lefs_fa.patch        $cfg_check "*config.mk: ADDITIONAL_LEFS is '$mkR/lef/odax_ha_1.lef $mkR/lef/odax_fa_2.lef $mkR/lef/odax_fapn_1.lef $mkR/lef/odax_xor3_1.lef $mkR/lef/odax_csmx_1.lef', the specification's odax cells give '$mkR/lef/odax_ha_1.lef $mkR/lef/odax_fa_1.lef $mkR/lef/odax_fapn_1.lef $mkR/lef/odax_xor3_1.lef $mkR/lef/odax_csmx_1.lef'" \
    block_config_lefs_missing.patch   $cfg_check "*config.mk: ADDITIONAL_LEFS is '$mkR/lef/odax_ha_1.lef $mkR/lef/odax_fapn_1.lef $mkR/lef/odax_xor3_1.lef $mkR/lef/odax_csmx_1.lef', the specification's odax cells give '$mkR/lef/odax_ha_1.lef $mkR/lef/odax_fa_1.lef $mkR/lef/odax_fapn_1.lef $mkR/lef/odax_xor3_1.lef $mkR/lef/odax_csmx_1.lef'" \
    block_config_gds.patch            $cfg_check "*config.mk: ADDITIONAL_GDS is '$mkR/build/cells/odax_ha_1/odax_ha_2.gds $mkR/build/cells/odax_fa_1/odax_fa_1.gds $mkR/build/cells/odax_fapn_1/odax_fapn_1.gds $mkR/build/cells/odax_xor3_1/odax_xor3_1.gds $mkR/build/cells/odax_csmx_1/odax_csmx_1.gds', the specification's odax cells give '$mkR/build/cells/odax_ha_1/odax_ha_1.gds $mkR/build/cells/odax_fa_1/odax_fa_1.gds $mkR/build/cells/odax_fapn_1/odax_fapn_1.gds $mkR/build/cells/odax_xor3_1/odax_xor3_1.gds $mkR/build/cells/odax_csmx_1/odax_csmx_1.gds'" \
    block_config_gds_fa.patch         $cfg_check "*config.mk: ADDITIONAL_GDS is '$mkR/build/cells/odax_ha_1/odax_ha_1.gds $mkR/build/cells/odax_fa_1/odax_fa_2.gds $mkR/build/cells/odax_fapn_1/odax_fapn_1.gds $mkR/build/cells/odax_xor3_1/odax_xor3_1.gds $mkR/build/cells/odax_csmx_1/odax_csmx_1.gds', the specification's odax cells give '$mkR/build/cells/odax_ha_1/odax_ha_1.gds $mkR/build/cells/odax_fa_1/odax_fa_1.gds $mkR/build/cells/odax_fapn_1/odax_fapn_1.gds $mkR/build/cells/odax_xor3_1/odax_xor3_1.gds $mkR/build/cells/odax_csmx_1/odax_csmx_1.gds'" \
    block_config_typ_libs.patch       $cfg_check "*config.mk: ADDITIONAL_TYP_LIBS is '*/odax_typ_1p20V_26C.lib', the specification's typ corner gives '*/odax_typ_1p20V_25C.lib'" \
    block_config_slow_libs.patch      $cfg_check "*config.mk: ADDITIONAL_SLOW_LIBS is '*/odax_slow_1p08V_126C.lib', the specification's slow corner gives '*/odax_slow_1p08V_125C.lib'" \
    block_config_fast_libs.patch      $cfg_check "*config.mk: sets ADDITIONAL_FAST_LIBS, but the specification's corner_rc has no fast corner" \
]
foreach {patch check want} $::planted_cases {
    test block.planted.[file rootname $patch] [list apply {{patch check want} {
        set msg [planted $patch $check]
        check {[string match $want $msg]} "$patch: failed for another reason: $msg"
    }} $patch $check $want]
}

# For each odax cell of the specification's block entry, one at a time:
# config.mk with that cell (and only it) left out of DONT_USE_CELLS, or its
# LEF or GDS in ADDITIONAL_LEFS or ADDITIONAL_GDS replaced by the next drive
# strength's name (<cell> with _1 made _2), or its LEF line dropped.  Each
# edit is made here on a copy of the committed config.mk (the edited file is
# build/tmp/config_per_cell/<case>/spine/config.mk); the comparison with the
# specification must fail and name that cell's entry.
proc cfg_edit {tag text} {
    set f [file join [odax::build tmp] config_per_cell $tag spine config.mk]
    file mkdir [file dirname $f]
    odax::write_file $f $text
    return $f
}
test block.config_per_cell {
    set b [odax::spec blocks spine]
    set cells [dict get $b odax_cells]
    check {[lsort $cells] eq [lsort [dict keys $::spine_cells]]} "odax cells of the block: $cells"
    set cfg [odax::read_file [file join $::t::root blocks spine config.mk]]
    # the unedited copy passes, so each case below fails on its edit alone
    odax::block::check_config [cfg_edit unedited $cfg] $b
    set lefs [lmap x $cells {string cat $mkR/lef/$x.lef}]
    set gdss [lmap x $cells {string cat $mkR/build/cells/$x/$x.gds}]
    foreach c $cells {
        check {[regexp {^(.*)_1$} $c -> stem]} "$c: no _1 drive suffix"
        set c2 ${stem}_2
        # DONT_USE_CELLS: the cell's word renamed on the DONT_USE_CELLS lines only
        set out {}
        set hits 0
        foreach l [split $cfg \n] {
            if {[regexp {^\s*export\s+DONT_USE_CELLS\s} $l]} {
                incr hits [regsub -all "(^|\\s)${c}(\\s|\$)" $l "\\1${c2}\\2" l]
            }
            lappend out $l
        }
        check {$hits == 1} "$c is named $hits times in DONT_USE_CELLS"
        set msg [must_raise {odax::block::check_config [cfg_edit dont_use_$c [join $out \n]] $b}]
        check {$msg eq "config.mk: $c is not in DONT_USE_CELLS"} "$c DONT_USE_CELLS: $msg"
        # ADDITIONAL_LEFS and ADDITIONAL_GDS: the cell's file renamed
        foreach {var from to list} [list \
                ADDITIONAL_LEFS $mkR/lef/$c.lef $mkR/lef/$c2.lef $lefs \
                ADDITIONAL_GDS  $mkR/build/cells/$c/$c.gds $mkR/build/cells/$c/$c2.gds $gdss] {
            check {[regexp -all -- "***=$from" $cfg] == 1} "$from is not named once in config.mk"
            set e [string map [list $from $to] $cfg]
            set got [lmap x $list {expr {$x eq $from ? $to : $x}}]
            set msg [must_raise {odax::block::check_config [cfg_edit [string tolower $var]_$c $e] $b}]
            check {$msg eq "config.mk: $var is '[join $got]', the specification's odax cells give '[join $list]'"} "$c $var: $msg"
        }
        # the cell's LEF dropped from ADDITIONAL_LEFS: the first word of the
        # assignment with its line break, the continuation line, or the +=
        # line, whichever names it
        set e [string map [list "$mkR/lef/$c.lef \\\n                              " "" \
                               " \\\n                              $mkR/lef/$c.lef" "" \
                               "\nexport ADDITIONAL_LEFS += $mkR/lef/$c.lef" ""] $cfg]
        check {$e ne $cfg} "$c: no LEF line to drop"
        set got [lsearch -all -inline -not -exact $lefs $mkR/lef/$c.lef]
        set msg [must_raise {odax::block::check_config [cfg_edit lef_dropped_$c $e] $b}]
        check {$msg eq "config.mk: ADDITIONAL_LEFS is '[join $got]', the specification's odax cells give '[join $lefs]'"} "$c LEF dropped: $msg"
    }
}

# Every numeric figure that check_sdc and check_config compare (the block
# entry's numeric figures but those of sim, which the simulation cases
# below judge, and timeout_s, the step's own guards), with its planted
# patches among the cases above and the side of the specification's value
# each puts the file's value on.  Each figure has a case on each side, and
# each patch changes one number, equal to that figure (or one of its
# numbers) before the change, to the side it is listed for.
set ::numeric_plants {
    {clock period}           {block_sdc_period.patch above block_sdc_period_low.patch below}
    clock_uncertainty        {block_sdc_uncertainty.patch above block_sdc_uncertainty_low.patch below}
    input_delay              {block_spec_input_delay.patch above block_spec_input_delay_high.patch below}
    output_delay             {block_sdc_output_delay.patch above block_sdc_output_delay_low.patch below}
    output_load              {block_sdc_load.patch above block_sdc_load_low.patch below}
    {derate early}           {block_spec_derate.patch above block_spec_derate_high.patch below}
    {derate late}            {block_sdc_derate.patch above block_sdc_derate_low.patch below}
    {limits max_transition}  {block_sdc_limit.patch above block_spec_max_transition.patch above
                              block_sdc_limit_low.patch below block_spec_max_transition_high.patch below}
    {limits max_capacitance} {block_sdc_max_capacitance.patch above block_spec_limit.patch above
                              block_sdc_max_capacitance_low.patch below block_spec_limit_high.patch below}
    {limits max_fanout}      {block_sdc_max_fanout.patch above block_spec_max_fanout.patch above
                              block_sdc_max_fanout_low.patch below block_spec_max_fanout_high.patch below}
    place_density            {block_config_density.patch above block_config_density_low.patch below}
    die_area                 {block_config_die_area.patch above block_config_die_area_low.patch below}
    core_area                {block_config_core_area.patch above block_config_core_area_low.patch below}
}

# A value that is one or more numbers.
proc all_numbers {v} {
    if {[catch {llength $v} n] || !$n} { return 0 }
    foreach x $v { if {![string is double -strict $x]} { return 0 } }
    return 1
}

# The numeric figures of a block entry but sim and timeout_s: each a key,
# or a key and a sub-key, whose value is one or more numbers.
proc numeric_figures {b} {
    set out {}
    dict for {k v} $b {
        if {$k in {sim timeout_s}} { continue }
        if {[all_numbers $v]} { lappend out [list $k]; continue }
        if {[catch {llength $v} n] || $n < 2 || $n % 2} { continue }
        dict for {sk sv} $v { if {[all_numbers $sv]} { lappend out [list $k $sk] } }
    }
    return $out
}

# The one number a patch of tests/cases changes: dict file old new.  The
# patch must remove one line and add one, the same words but one number.
proc patch_number {patch} {
    set pl [patch_lines $patch]
    set rm [dict get $pl removed]
    set add [dict get $pl added]
    if {[llength [dict get $pl files]] != 1 || [llength $rm] != 1 || [llength $add] != 1} {
        error "$patch: not one line of one file changed"
    }
    set a [regexp -all -inline {[^\s{}]+} [lindex $rm 0]]
    set b [regexp -all -inline {[^\s{}]+} [lindex $add 0]]
    set at {}
    foreach x $a y $b i [lsearch -all $a *] { if {$x ne $y} { lappend at $i } }
    if {[llength $a] != [llength $b] || [llength $at] != 1} { error "$patch: not one word changed" }
    set old [lindex $a $at]; set new [lindex $b $at]
    if {![string is double -strict $old] || ![string is double -strict $new]} { error "$patch: '$old' -> '$new' is not a number changed" }
    return [dict create file [lindex [dict get $pl files] 0] old $old new $new]
}

test block.planted_numeric_figures_both_sides {
    set b [odax::spec blocks spine]
    set figs [numeric_figures $b]
    check {[lsort [dict keys $::numeric_plants]] eq [lsort $figs]} "numeric figures with plants {[dict keys $::numeric_plants]}, of the specification {$figs}"
    set run [lmap {p c w} $::planted_cases {set p}]
    foreach {fig plants} $::numeric_plants {
        set sides {}
        foreach {patch side} $plants {
            check {$patch in $run} "$patch is not a planted case"
            set n [patch_number $patch]
            set old [dict get $n old]; set new [dict get $n new]
            check {[lsearch -exact -real [dict get $b {*}$fig] $old] >= 0} "$patch changes $old, not a number of $fig ([dict get $b {*}$fig])"
            # the file's value less the specification's
            set d [expr {[dict get $n file] eq "spec/odax.tcl" ? $old - $new : $new - $old}]
            set got [expr {$d > 0 ? "above" : ($d < 0 ? "below" : "at")}]
            check {$got eq $side} "$patch puts the file's value $got the specification's, listed as $side"
            lappend sides $side
        }
        check {"above" in $sides && "below" in $sides} "$fig: planted [lsort -unique $sides] only"
    }
}

# Each number of DIE_AREA and CORE_AREA one step above and one step below
# the specification's, on a copy of the committed config.mk (the edited
# file is build/tmp/config_per_cell/<case>/spine/config.mk): DIE_AREA 1 um,
# CORE_AREA one site in x and one row in y (the specification's row
# site_width and height).  The comparison must fail and name the area.
test block.config_floorplan_each_number {
    set b [odax::spec blocks spine]
    set cfg [odax::read_file [file join $::t::root blocks spine config.mk]]
    set sw [odax::spec row site_width]
    set rh [odax::spec row height]
    foreach {var key steps} [list DIE_AREA die_area {1 1 1 1} CORE_AREA core_area [list $sw $rh $sw $rh]] {
        set want [dict get $b $key]
        check {[regexp -line "^export $var\\s*=\\s*(.*)\$" $cfg -> cur] && $cur eq $want} "config.mk's $var line is not the specification's '$want'"
        for {set i 0} {$i < 4} {incr i} {
            foreach sign {1 -1} dir {above below} {
                set v [lreplace $want $i $i [format %g [expr {[lindex $want $i] + $sign * [lindex $steps $i]}]]]
                set e [regsub -line "^(export $var\\s*=\\s*).*\$" $cfg "\\1$v"]
                check {$e ne $cfg} "$var $i $dir: the edit changed nothing"
                set msg [must_raise {odax::block::check_config [cfg_edit floorplan_${key}_${i}_$dir $e] $b}]
                check {$msg eq "config.mk: $var is $v, the specification says $want"} "$var number $i one step $dir: $msg"
            }
        }
    }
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

# Netlist: each odax cell's instances as in the RTL, flops only the register
# cell; for each odax cell of the specification's block entry, that cell one
# off (each side) or absent while the others match.
test block.netlist_verdict_planted {
    set b [odax::spec blocks spine]
    set cells [dict get $b odax_cells]
    check {[lsort $cells] eq [lsort [dict keys $::spine_cells]]} "odax cells of the block: $cells"
    set rtl [dict merge $::spine_cells {flops 53}]
    set ok [dict merge $::spine_cells {sg13g2_dfrbp_1 53 sg13g2_or2_1 4}]
    check {[odax::block::netlist_verdict $ok $rtl $b] eq [dict merge [dict filter $ok key odax_*] {sg13g2_dfrbp_1 53}]}
    foreach c $cells {
        set n [dict get $::spine_cells $c]
        foreach k [list [expr {$n - 1}] [expr {$n + 1}]] {
            set routed [dict replace $ok $c $k]
            set msg [must_raise {odax::block::netlist_verdict $routed $rtl $b}]
            check {$msg eq "routed netlist has $k $c, the RTL $n"} $msg
        }
        set msg [must_raise {odax::block::netlist_verdict [dict remove $ok $c] $rtl $b}]
        check {$msg eq "routed netlist has 0 $c, the RTL $n"} $msg
    }
    must_raise {odax::block::netlist_verdict [dict replace $ok sg13g2_dfrbp_1 52] $rtl $b}
    must_raise {odax::block::netlist_verdict [dict replace $ok sg13g2_dfrbp_1 54] $rtl $b}
    must_raise {odax::block::netlist_verdict [dict replace $ok sg13g2_dfrbp_1 52 sg13g2_dfrbpq_1 1] $rtl $b}
}

# ---------------------------------------------------------------------------
# Gate-level simulation: the vectors, the block run's simulation, the
# testbench on the RTL, planted netlists and testbenches, planted logs

set ::V [odax::block::sim_vectors [odax::spec blocks spine]]
set ::TB [file join $::t::root blocks spine spine_tb.v]

proc sim_models_here {} {
    return [odax::block::sim_models [odax::block::kit_files] \
                [dict create verilog [file join $::t::root verilog odax.v]]]
}

# Runs the simulation step on a netlist (and testbench) in a folder of its
# own under build/tmp; returns the verdict or raises.
proc sim_on {tag netlist {tb {}}} {
    if {$tb eq ""} { set tb $::TB }
    set dir [file join [odax::build tmp] sim_$tag]
    file delete -force $dir
    set text [odax::block::sim_run $dir $netlist $tb [sim_models_here] spine $::V 300]
    return [odax::block::sim_verdict $text $::V]
}

# The vectors: the specification's fixed list, then its draw; the carry
# chain's extremes are in the list.
test block.sim_vectors_listed {
    set s [odax::spec blocks spine sim]
    set nf [llength [dict get $s vectors]]
    check {[llength $::V] == $nf + [dict get $s random_vectors]} "[llength $::V] vectors"
    check {[dict get $s random_vectors] > 0 && $nf > 0}
    # a8 b8 ci8 of the extremes, in decimal
    foreach want {{0 0 0} {255 0 1} {0 255 1} {255 255 1} {128 128 0} {127 1 0} {170 85 0} {170 85 1} {85 170 1}} {
        set hit 0
        foreach v $::V { if {[lrange $v 0 2] eq $want} { set hit 1; break } }
        check {$hit} "no vector $want"
    }
    # the 4-bit part's own extremes: 0+0+0, F+0+1, F+F+1, 8+8+0
    foreach want {{0 0 0} {15 0 1} {15 15 1} {8 8 0}} {
        set hit 0
        foreach v $::V { if {[lrange $v 3 5] eq $want} { set hit 1; break } }
        check {$hit} "no 4-bit vector $want"
    }
    # the draw uses both values of each carry input
    foreach i {2 5} {
        set ones 0
        foreach v [lrange $::V $nf end] { incr ones [lindex $v $i] }
        check {$ones > 0 && $ones < [dict get $s random_vectors]} "field $i is constant in the draw"
    }
    # the odax_csmx_1 select m: for each of its four bits, with S (ci) 0 and
    # 1, some vector where the two sums differ in that bit with the selected
    # one 0 and some with it 1
    set seen {}
    foreach v $::V {
        lassign $v a8 b8 ci8 a b c
        set w4 [expr {($a + $b + $c) & 15}]
        set w4p [expr {(($a8 & 15) + ($b8 & 15) + $ci8) & 15}]
        for {set i 0} {$i < 4} {incr i} {
            set d0 [expr {($w4 >> $i) & 1}]
            set d1 [expr {($w4p >> $i) & 1}]
            if {$d0 != $d1} { dict set seen $i,$c,[expr {$c ? $d1 : $d0}] 1 }
        }
    }
    foreach i {0 1 2 3} {
        foreach c {0 1} {
            foreach sel {0 1} {
                check {[dict exists $seen $i,$c,$sel]} "m bit $i with S $c: no vector that selects $sel against [expr {1 - $sel}]"
            }
        }
    }
}

# The generator is C++'s minstd_rand: its 10000th value from seed 1 is
# 399268537 (the C++ standard, [rand.predef]).
test block.sim_minstd_check_value {
    set x 1
    for {set i 0} {$i < 10000} {incr i} { set x [odax::block::minstd $x] }
    check {$x == 399268537} "10000th value $x"
}

test block.sim_vectors_fixed_seed {
    set b [odax::spec blocks spine]
    check {[odax::block::sim_vectors $b] eq $::V} "a second draw differs"
    dict set b sim seed [expr {[dict get $b sim seed] + 1}]
    check {[odax::block::sim_vectors $b] ne $::V} "another seed gives the same draw"
}

# A field at its limit passes, one past it fails; a field that is not hex, a
# short vector, a seed or count out of range fail.
test block.sim_vectors_limits {
    set b [odax::spec blocks spine]
    set fixed [dict get $b sim vectors]
    foreach {idx top past} {0 ff 100 1 ff 100 2 1 2 3 f 10 4 f 10 5 1 2} {
        set v [lreplace [lindex $fixed 0] $idx $idx $top]
        dict set b sim vectors [lreplace $fixed 0 0 $v]
        odax::block::sim_vectors $b
        set v [lreplace [lindex $fixed 0] $idx $idx $past]
        dict set b sim vectors [lreplace $fixed 0 0 $v]
        set msg [must_raise {odax::block::sim_vectors $b}]
        check {[string match "sim vector 0 *: $past is above*" $msg]} $msg
    }
    dict set b sim vectors [lreplace $fixed 0 0 {0g 00 0 0 0 0}]
    check {[string match "*not a hex number*" [must_raise {odax::block::sim_vectors $b}]]}
    dict set b sim vectors [lreplace $fixed 0 0 {00 00 0 0 0}]
    check {[string match "*has 5 fields*" [must_raise {odax::block::sim_vectors $b}]]}
    dict set b sim vectors $fixed
    foreach {seed ok} {0 0 1 1 2147483646 1 2147483647 0 x 0} {
        dict set b sim seed $seed
        if {$ok} { odax::block::sim_vectors $b } else { must_raise {odax::block::sim_vectors $b} }
    }
    dict set b sim seed 1
    dict set b sim random_vectors -1
    must_raise {odax::block::sim_vectors $b}
    dict set b sim random_vectors 0
    check {[llength [odax::block::sim_vectors $b]] == [llength $fixed]}
    dict unset b sim
    check {[string match "*no sim entry*" [must_raise {odax::block::sim_vectors $b}]]}
}

# The block run's simulation: every listed vector checked, counted here
# from the simulator's log and the vector file that the run wrote.
test block.run_sim_all_vectors {
    set log [file join $::B sim sim.log]
    set v [odax::block::sim_verdict [odax::read_file $log] $::V]
    check {[dict get $v vectors] == [llength $::V]}
    set nv [regexp -all -line {^ODAX-SIM V \d+ } [odax::read_file $log]]
    check {$nv == [llength $::V]} "$nv V lines, [llength $::V] vectors listed"
    set lines [llength [split [string trim [odax::read_file [file join $::B sim vectors.txt]]] \n]]
    check {$lines == [llength $::V]} "vectors.txt has $lines lines"
    check {[regexp -line {^ODAX-SIM CHECKED (\d+) (\d+) (\d+) (\d+) (\d+) MISMATCHES 0$} [odax::read_file $log] -> a b c d e] && $a == $nv && $b == $nv && $c == $nv && $d == $nv && $e == $nv}
}

# The testbench on the RTL with the odax Verilog models (no flow needed).
test block.sim_rtl_passes {
    set v [sim_on rtl [file join $::t::root blocks spine spine.v]]
    check {[dict get $v vectors] == [llength $::V]}
}

# Planted wrong netlists: text edits of a copy of the routed netlist.
# The instance statement of the nth (from 0) instance of a cell.
proc inst_span {text cell nth} {
    set spans [regexp -all -indices -inline "(?w)^\\s*$cell\\s+\[^;\]*;" $text]
    if {[llength $spans] <= $nth} { error "the netlist has [llength $spans] $cell, no instance $nth" }
    return [lindex $spans $nth]
}
# The text inside the parentheses of a pin of an instance statement (an
# escaped net name keeps its closing blank), and the statement with that
# text replaced.
proc pin_net {stmt pin} {
    if {![regexp "\\.$pin\\s*\\((\[^()\]+)\\)" $stmt -> net]} { error "no pin $pin in: $stmt" }
    return $net
}
proc set_pin {stmt pin net} {
    if {![regexp -indices "\\.$pin\\s*\\((\[^()\]+)\\)" $stmt -> r]} { error "no pin $pin in: $stmt" }
    return [string replace $stmt [lindex $r 0] [lindex $r 1] $net]
}
# Swaps the nets on two pins of the nth instance of a cell.
proc swap_pins {text cell nth p1 p2} {
    lassign [inst_span $text $cell $nth] a b
    set s [string range $text $a $b]
    set n1 [pin_net $s $p1]; set n2 [pin_net $s $p2]
    set s [set_pin [set_pin $s $p1 "@@1"] $p2 "@@2"]
    set s [string map [list @@1 $n2 @@2 $n1] $s]
    return [string replace $text $a $b $s]
}
# Swaps the nets on one pin of two instances of a cell (i < j).
proc swap_between {text cell i j pin} {
    lassign [inst_span $text $cell $i] a1 b1
    lassign [inst_span $text $cell $j] a2 b2
    set s1 [string range $text $a1 $b1]; set s2 [string range $text $a2 $b2]
    set n1 [pin_net $s1 $pin]; set n2 [pin_net $s2 $pin]
    set s1 [string map [list @@ $n2] [set_pin $s1 $pin @@]]
    set s2 [string map [list @@ $n1] [set_pin $s2 $pin @@]]
    set text [string replace $text $a2 $b2 $s2]
    return [string replace $text $a1 $b1 $s1]
}
# The nth instance of a full adder cell (odax_fa_1 or odax_fapn_1) made an
# odax_ha_1 (its CI left unconnected).
proc fa_to_ha {text nth {cell odax_fa_1}} {
    lassign [inst_span $text $cell $nth] a b
    set s [string range $text $a $b]
    set s [regsub $cell $s odax_ha_1]
    set s [regsub {,?\s*\.CI\s*\([^()]*\)} $s ""]
    set s [regsub {\(\s*,} $s "("]
    return [string replace $text $a $b $s]
}
proc routed_copy {tag text} {
    set f [file join [odax::build tmp] sim_net_$tag.v]
    odax::write_file $f $text
    return $f
}
set ::routed_v [file join $::R 6_final.v]

# Each edit with the parts whose sums it must make wrong (fa: the odax_fa_1
# ripple, ha: the odax_ha_1 adder, fapn: the odax_fapn_1 ripple, xor3: the
# odax_xor3_1 second sum s3, csmx: the odax_csmx_1 select m); every other
# part must stay right.  S and CO of an odax_ha_1 swapped puts a wrong carry
# on the chain that the odax_xor3_1 read too, so that edit must make both
# the 4-bit sum and s3 wrong; and the select passes on the sums of the
# odax_ha_1 adder (ci 0) and of the odax_fapn_1 ripple (ci 1), so an edit
# of either must make m wrong as well.
foreach {tag edit parts} {
    fa_s_co      {swap_pins $t odax_fa_1 3 S CO}    fa
    fa_a_nets    {swap_between $t odax_fa_1 1 6 A}   fa
    fa_to_ha     {fa_to_ha $t 2}                    fa
    ha_s_co      {swap_pins $t odax_ha_1 1 S CO}    {ha xor3 csmx}
    fapn_s_co    {swap_pins $t odax_fapn_1 3 S CO}  {fapn csmx}
    fapn_a_nets  {swap_between $t odax_fapn_1 1 3 A} {fapn csmx}
    fapn_to_ha   {fa_to_ha $t 2 odax_fapn_1}        {fapn csmx}
    xor3_a_nets  {swap_between $t odax_xor3_1 0 2 A} xor3
    xor3_c_nets  {swap_between $t odax_xor3_1 1 3 C} xor3
    xor3_x_nets  {swap_between $t odax_xor3_1 0 3 X} xor3
    csmx_d0_d1   {swap_pins $t odax_csmx_1 0 D0 D1}  csmx
    csmx_x_co    {swap_pins $t odax_csmx_1 1 X CO}   csmx
    csmx_c1_nets {swap_between $t odax_csmx_1 0 1 C1} csmx
} {
    test block.sim_planted_netlist.$tag [list apply {{tag edit parts} {
        set t [odax::read_file $::routed_v]
        set e [eval $edit]
        check {$e ne $t} "the edit changed nothing"
        set msg [must_raise {sim_on $tag [routed_copy $tag $e]}]
        check {[regexp {^simulation: mismatches: 8-bit sum wrong on (\d+) vector\(s\), 4-bit on (\d+), 4-bit odax_fapn_1 on (\d+), odax_xor3_1 s3 on (\d+), odax_csmx_1 m on (\d+),} $msg -> fa ha fapn xor3 csmx]} "failed for another reason: $msg"
        # the planted parts fail, the other parts pass
        foreach p {fa ha fapn xor3 csmx} {
            if {$p in $parts} { check {[set $p] > 0} $msg } else { check {[set $p] == 0} $msg }
        }
    }} $tag $edit $parts]
}

test block.sim_routed_copy_passes {
    # the unedited copy passes: each planted case fails on its edit alone
    sim_on unedited [routed_copy unedited [odax::read_file $::routed_v]]
}

test block.sim_netlist_missing {
    set msg [must_raise {sim_on missing [file join [odax::build tmp] no_such_6_final.v]}]
    check {[string match "*missing input file*no_such_6_final.v*" $msg]} $msg
}

test block.sim_netlist_garbled {
    set t [odax::read_file $::routed_v]
    # cut in the middle
    set msg [must_raise {sim_on cut [routed_copy cut [string range $t 0 [expr {[string length $t] / 2}]]]}]
    check {[string match "*iverilog could not compile*" $msg]} $msg
    # empty
    set msg [must_raise {sim_on empty [routed_copy empty ""]}]
    check {[string match "*iverilog could not compile*" $msg]} $msg
    # one odax_fa_1 renamed to a cell that has no model
    lassign [inst_span $t odax_fa_1 0] a b
    set e [string replace $t $a $b [regsub odax_fa_1 [string range $t $a $b] odax_fa_9]]
    set msg [must_raise {sim_on unknown_cell [routed_copy unknown_cell $e]}]
    check {[string match "*iverilog could not compile*" $msg]} $msg
}

# A testbench that checks one vector fewer than listed.
test block.sim_tb_short {
    set dir [project_copy tbcopy_short]
    apply_patch $dir block_sim_tb_short.patch
    set msg [must_raise {sim_on tb_short $::routed_v [file join $dir blocks spine spine_tb.v]}]
    check {[string match "simulation: [expr {[llength $::V] - 1}] vectors checked, [llength $::V] listed" $msg]} $msg
}

# A testbench that never compares the 8-bit sum: the verdict's own sums
# still catch a wrong netlist, and the good netlist still passes.
test block.sim_tb_nocompare {
    set dir [project_copy tbcopy_nocompare]
    apply_patch $dir block_sim_tb_nocompare.patch
    set tb [file join $dir blocks spine spine_tb.v]
    sim_on tb_nocompare_good $::routed_v $tb
    set e [swap_pins [odax::read_file $::routed_v] odax_fa_1 3 S CO]
    set msg [must_raise {sim_on tb_nocompare_bad [routed_copy nocompare $e] $tb}]
    check {[string match "*testbench MISMATCH lines 0; first: vector * 8-bit*" $msg]} $msg
}

# The verdict on planted logs: edits of a simulator log (tests/cases).
set ::sim_case [odax::read_file [case block_sim_pass_log.txt]]
proc sim_verdict_of {text {vectors {}}} {
    if {$vectors eq ""} { set vectors $::V }
    return [odax::block::sim_verdict $text $vectors]
}
# The V line of vector k with field f (0 = index, 1.. = a8 b8 ci8 s8 co8 a b ci s co s4p co4p s3 m) set to value.
proc sim_set_field {text k f value} {
    set out {}
    foreach l [split $text \n] {
        if {[regexp "^ODAX-SIM V $k " $l]} {
            set w [lrange [split $l " "] 2 end]
            set l "ODAX-SIM V [join [lreplace $w $f $f $value] { }]"
        }
        lappend out $l
    }
    return [join $out \n]
}
proc sim_drop_last {text} {
    set n [llength $::V]
    set t [regsub -line "^ODAX-SIM V [expr {$n - 1}] .*\n" $text ""]
    set t [regsub -line {^ODAX-SIM CHECKED .*$} $t "ODAX-SIM CHECKED [expr {$n - 1}] [expr {$n - 1}] [expr {$n - 1}] [expr {$n - 1}] [expr {$n - 1}] MISMATCHES 0"]
    return $t
}

test block.sim_verdict_pass_case {
    set v [sim_verdict_of $::sim_case]
    check {[dict get $v vectors] == [llength $::V] && [dict get $v mismatches] == 0}
    check {[regexp -line {^ODAX-SIM READ (\d+)$} $::sim_case -> n] && $n == [llength $::V]} "the case was made with another vector list"
}
# counts: one vector short fails, as many as listed passes, one more listed
# than simulated fails, one fewer listed than simulated fails
test block.sim_verdict_counts_just_past {
    set n [llength $::V]
    set msg [must_raise {sim_verdict_of [sim_drop_last $::sim_case]}]
    check {[string match "simulation: [expr {$n - 1}] vectors checked, $n listed" $msg]} $msg
    set msg [must_raise {sim_verdict_of $::sim_case [lrange $::V 0 end-1]}]
    check {[string match "*only [expr {$n - 1}] vectors were listed*" $msg]} $msg
    set msg [must_raise {sim_verdict_of $::sim_case [concat $::V [list {0 0 0 0 0 0}]]}]
    check {[string match "*read $n vectors, [expr {$n + 1}] were listed*" $msg]} $msg
    # the testbench's own count one short or one over, the V lines complete
    foreach c [list [expr {$n - 1}] [expr {$n + 1}]] {
        foreach counts [list "$c $n $n $n $n" "$n $c $n $n $n" "$n $n $c $n $n" "$n $n $n $c $n" "$n $n $n $n $c"] {
            set t [regsub -line {^ODAX-SIM CHECKED .*$} $::sim_case "ODAX-SIM CHECKED $counts MISMATCHES 0"]
            set msg [must_raise {sim_verdict_of $t}]
            check {[string match "*the testbench counts *, $n vectors were listed" $msg]} $msg
        }
    }
    set t [regsub -line {^ODAX-SIM CHECKED .*$} $::sim_case "ODAX-SIM CHECKED $n $n $n $n $n MISMATCHES 0"]
    check {$t eq $::sim_case} "the case's CHECKED line is not '$n $n $n $n $n MISMATCHES 0'"
    foreach short [list "$n $n" "$n $n $n" "$n $n $n $n"] {
        set t [regsub -line {^ODAX-SIM CHECKED .*$} $::sim_case "ODAX-SIM CHECKED $short MISMATCHES 0"]
        check {[string match "*CHECKED line unreadable*" [must_raise {sim_verdict_of $t}]]} "CHECKED $short"
    }
    set t [regsub -line {^ODAX-SIM CHECKED .*$} $::sim_case "ODAX-SIM CHECKED $n $n $n $n $n MISMATCHES 1"]
    check {[string match "*counts 1 mismatch*" [must_raise {sim_verdict_of $t}]]}
}
# one output one off, in each part and each output, while the rest is right
test block.sim_verdict_output_off {
    set base [sim_verdict_of $::sim_case]
    # vector 1: ff + 00 + 1 = 100 (the odax_fa_1 ripple); f + 0 + 1 = 10 (the
    # odax_ha_1 adder, and the odax_fapn_1 ripple on the low four bits); s3
    # is the low four bits of f + 0 + 1, 0, and so is m
    foreach {f value part} {4 01 fa 5 0 fa 9 1 ha 10 0 ha 11 1 fapn 12 0 fapn 13 1 xor3 13 8 xor3 14 1 csmx 14 8 csmx} {
        set t [sim_set_field $::sim_case 1 $f $value]
        check {$t ne $::sim_case}
        set msg [must_raise {sim_verdict_of $t}]
        set want [dict create fa 0 ha 0 fapn 0 xor3 0 csmx 0]
        dict set want $part 1
        check {[string match "*8-bit sum wrong on [dict get $want fa] vector(s), 4-bit on [dict get $want ha], 4-bit odax_fapn_1 on [dict get $want fapn], odax_xor3_1 s3 on [dict get $want xor3], odax_csmx_1 m on [dict get $want csmx],*" $msg]} $msg
    }
    # m equal to the sum that the select must not take: on a vector with ci
    # 1 (the odax_fapn_1 ripple's sum wanted) and on one with ci 0 (the
    # odax_ha_1 adder's), each where the two sums differ, m set to the
    # other sum fails on m alone
    foreach ci {1 0} {
        set k -1
        for {set i 0} {$i < [llength $::V]} {incr i} {
            lassign [lindex $::V $i] a8 b8 ci8 a b c
            set w4 [expr {($a + $b + $c) & 15}]
            set w4p [expr {(($a8 & 15) + ($b8 & 15) + $ci8) & 15}]
            if {$c == $ci && $w4 != $w4p} { set k $i; break }
        }
        check {$k >= 0} "no vector with ci $ci whose two sums differ"
        set other [format %x [expr {$ci ? $w4 : $w4p}]]
        set msg [must_raise {sim_verdict_of [sim_set_field $::sim_case $k 14 $other]}]
        check {[string match "*8-bit sum wrong on 0 vector(s), 4-bit on 0, 4-bit odax_fapn_1 on 0, odax_xor3_1 s3 on 0, odax_csmx_1 m on 1,*vector $k odax_csmx_1 m: ci $ci *" $msg]} "ci $ci, vector $k: $msg"
    }
    # a sum whose carry is moved into a wider sum field (the value of
    # {co,s} kept): each output must have its own width
    foreach {fs vs fc name w} {4 100 5 s8 8 9 10 10 s 4 11 10 12 s4p 4} {
        set t [sim_set_field [sim_set_field $::sim_case 1 $fs $vs] 1 $fc 0]
        set msg [must_raise {sim_verdict_of $t}]
        check {[string match "simulation: vector 1 shows $name = $vs, not a $w-bit value*" $msg]} $msg
    }
    foreach {f name} {5 co8 10 co 12 co4p} {
        set msg [must_raise {sim_verdict_of [sim_set_field $::sim_case 1 $f 2]}]
        check {[string match "simulation: vector 1 shows $name = 2, not a 1-bit value*" $msg]} $msg
    }
    # s3 and m (4 bits, no carry of their own) printed with two hex digits fail
    foreach {f name} {13 s3 14 m} {
        foreach vs {10 00} {
            set msg [must_raise {sim_verdict_of [sim_set_field $::sim_case 1 $f $vs]}]
            check {[string match "simulation: vector 1 shows $name = $vs, not a 4-bit value*" $msg]} $msg
        }
    }
    # an unknown value, wrong inputs, out of order
    must_raise {sim_verdict_of [sim_set_field $::sim_case 3 4 xx]}
    check {[string match "*unknown value*" [must_raise {sim_verdict_of [sim_set_field $::sim_case 3 10 z]}]]}
    check {[string match "*unknown value*" [must_raise {sim_verdict_of [sim_set_field $::sim_case 3 12 x]}]]}
    check {[string match "*unknown value*" [must_raise {sim_verdict_of [sim_set_field $::sim_case 3 13 x]}]]}
    check {[string match "*unknown value*" [must_raise {sim_verdict_of [sim_set_field $::sim_case 3 14 z]}]]}
    check {[string match "*V line unreadable*" [must_raise {sim_verdict_of [sim_set_field $::sim_case 3 12 ""]}]]}
    check {[string match "*V line unreadable*" [must_raise {sim_verdict_of [sim_set_field $::sim_case 3 13 ""]}]]}
    check {[string match "*V line unreadable*" [must_raise {sim_verdict_of [sim_set_field $::sim_case 3 14 ""]}]]}
    check {[string match "*vector 2 drove*" [must_raise {sim_verdict_of [sim_set_field $::sim_case 2 1 01]}]]}
    set t [string map {"ODAX-SIM V 5 " "ODAX-SIM V 6 "} $::sim_case]
    check {[string match "*V line for vector 6 where vector 5 was due*" [must_raise {sim_verdict_of $t}]]}
}
test block.sim_verdict_lines {
    set n [llength $::V]
    foreach {what t pat} [list \
        mismatch_line [string map {"ODAX-SIM CHECKED" "ODAX-SIM MISMATCH 3 8-bit: planted\nODAX-SIM CHECKED"} $::sim_case] "*testbench MISMATCH lines 1*" \
        error_line    [string map {"ODAX-SIM CHECKED" "ODAX-SIM ERROR watchdog\nODAX-SIM CHECKED"} $::sim_case] "*watchdog*" \
        unknown_line  [string map {"ODAX-SIM CHECKED" "ODAX-SIM UNEXPECTED 1\nODAX-SIM CHECKED"} $::sim_case] "*unknown testbench line*" \
        no_end        [regsub -line {^ODAX-SIM END$} $::sim_case ""] "*no END*" \
        two_ends      [string map {"ODAX-SIM END" "ODAX-SIM END\nODAX-SIM END"} $::sim_case] "*after END*" \
        no_checked    [regsub -line {^ODAX-SIM CHECKED .*$} $::sim_case ""] "*no CHECKED*" \
        no_read       [regsub -line {^ODAX-SIM READ .*$} $::sim_case ""] "*no READ*" \
        no_reset      [regsub -line {^ODAX-SIM RESET .*$} $::sim_case ""] "*no RESET*" \
        reset_one     [regsub -line {^ODAX-SIM RESET .*$} $::sim_case "ODAX-SIM RESET 00 0 1 0 0 0 0 0"] "*after reset*" \
        reset_x       [regsub -line {^ODAX-SIM RESET .*$} $::sim_case "ODAX-SIM RESET xx 0 0 0 0 0 0 0"] "*after reset*" \
        reset_fapn    [regsub -line {^ODAX-SIM RESET .*$} $::sim_case "ODAX-SIM RESET 00 0 0 0 1 0 0 0"] "*after reset*" \
        reset_fapn_co [regsub -line {^ODAX-SIM RESET .*$} $::sim_case "ODAX-SIM RESET 00 0 0 0 0 1 0 0"] "*after reset*" \
        reset_s3      [regsub -line {^ODAX-SIM RESET .*$} $::sim_case "ODAX-SIM RESET 00 0 0 0 0 0 1 0"] "*after reset*" \
        reset_s3_x    [regsub -line {^ODAX-SIM RESET .*$} $::sim_case "ODAX-SIM RESET 00 0 0 0 0 0 x 0"] "*after reset*" \
        reset_m       [regsub -line {^ODAX-SIM RESET .*$} $::sim_case "ODAX-SIM RESET 00 0 0 0 0 0 0 1"] "*after reset*" \
        reset_m_z     [regsub -line {^ODAX-SIM RESET .*$} $::sim_case "ODAX-SIM RESET 00 0 0 0 0 0 0 z"] "*after reset*" \
        reset_short   [regsub -line {^ODAX-SIM RESET .*$} $::sim_case "ODAX-SIM RESET 00 0 0 0"] "*RESET line unreadable*" \
        reset_six     [regsub -line {^ODAX-SIM RESET .*$} $::sim_case "ODAX-SIM RESET 00 0 0 0 0 0"] "*RESET line unreadable*" \
        reset_seven   [regsub -line {^ODAX-SIM RESET .*$} $::sim_case "ODAX-SIM RESET 00 0 0 0 0 0 0"] "*RESET line unreadable*" \
        empty         "" "*no READ*" \
        cut_lines     [join [lrange [split $::sim_case \n] 0 100] \n] "*vectors checked*" \
        cut_in_line   [string range $::sim_case 0 [expr {[string first "ODAX-SIM V 100 " $::sim_case] + 20}]] "*V line unreadable*" \
    ] {
        check {$t ne $::sim_case} "$what: no change"
        set msg [must_raise {sim_verdict_of $t}]
        check {[string match $pat $msg]} "$what: $msg"
    }
}
