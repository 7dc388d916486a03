# The functional check after extraction (tcl/odax/func.tcl): for every drawn
# cell, the real run at the typical and the slow corner, and the same check
# on a copy with an inner node of the cell cut
# (tests/cases/<cell>/fault_inner_cut.patch, views rebuilt in the copy),
# which must fail at both corners (a wrong output, a level past VOL/VOH, or
# a run that cannot settle), and on a copy of odax_csmx_1 with its S and D0
# pin labels swapped (tests/cases/odax_csmx_1/fault_s_d0_swap.patch, the
# planted fault of the odax product requirements, section 6, and section
# 7's two inputs of an asymmetric cell swapped), which must fail at the
# typical corner; planted data just past, just inside and at each
# VOL/VOH limit of every corner and temperature pair of the specification, a
# single failing item among passing ones, the worst levels on unequal data
# in both orders, a Verilog model with a wrong function (a patch in
# tests/cases), a missing or garbled ngspice output and a missing Verilog
# model, on odax_ha_1.  Run time: 1 min 40 s (`taskset -c 0-3 tclsh
# tests/run.tcl test_50_func`, 4 CPUs of a busy 8-CPU machine): each
# ngspice run of odax_ha_1 takes about 3 s, of odax_fa_1 (57 steps) about
# 20 s, four a cell (real and cut, both corners), plus the views step if an
# extracted netlist is not built.
# lane: func 3 (tests/run.tcl: the files of a lane run one after another,
#   lanes side by side; here: `func` and `static` on this tree write build/cells/<cell>/func_* and static_*)
source [file join $::t::root tcl odax func.tcl]

set cell odax_ha_1
set pex [file join $::t::root build cells $cell ${cell}_pex.spice]

# ---------------------------------------------------------------------------
# The runs of the cases below (the real cells, the inner node cut, the S/D0
# swap) go side by side, one ngspice process each, as many at once as CPUs
# (odax_cmds_side_by_side in tests/lib.tcl); the damaged copies and their
# views are made first, one after another.  Each case judges its own run.
set pairs {}
set ::prep {}
foreach bc [odax::built_cells] {
    need_pex $bc
    foreach corner {typ slow} {
        lappend pairs real,$bc,$corner [list func $bc -corner $corner]
    }
}
# the damaged copies: views rebuilt from the damaged layout in a copy
proc damaged_copy {key cell name} {
    set d [project_copy func_${name}_$cell]
    apply_patch $d [cell_patch $cell $name]
    set r [odax_cmd -dir $d views $cell]
    dict set ::prep $key [dict create dir $d views $r]
    return $d
}
foreach bc [odax::built_cells] {
    set d [damaged_copy cut,$bc $bc fault_inner_cut]
    foreach corner {typ slow} {
        lappend pairs cut,$bc,$corner [list -dir $d func $bc -corner $corner]
    }
}
foreach {bc name} {odax_csmx_1 fault_s_d0_swap} {
    set d [damaged_copy swap,$bc $bc $name]
    lappend pairs swap,$bc,typ [list -dir $d func $bc -corner typ]
}
set ::runs [odax_cmds_side_by_side func $pairs]

# The real runs, every drawn cell at both corners: every step of the input
# sequence (every ordered pair of distinct states) compared on every output.
foreach bc [odax::built_cells] {
    foreach corner {typ slow} {
        test func.real_$corner.$bc [list apply {{cell corner} {
            set r [dict get $::runs real,$cell,$corner]
            check {[dict get $r rc] == 0} "func $cell $corner failed (exit [dict get $r rc]): [string trim [dict get $r out]]"
            check {[regexp {: PASS: } [dict get $r out]]} "no PASS verdict: [dict get $r out]"
            set rpt [file join $::t::root build cells $cell func_$corner.rpt]
            check {[file isfile $rpt]} "no report $rpt"
            set txt [odax::read_file $rpt]
            check {[regexp -line {^Verdict: PASS$} $txt]} "report verdict is not PASS"
            set sc [odax::spec cells $cell]
            set N [expr {1 << [llength [dict get $sc inputs]]}]
            set steps [expr {$N * ($N - 1) + 1}]
            set no [llength [dict get $sc outputs]]
            check {[regexp "$steps steps x $no outputs, [expr {$steps * $no}] compared" $txt]} "report does not show [expr {$steps * $no}] compared levels ($steps steps x $no outputs)"
        }} $bc $corner]
    }
}

# A damaged copy's run: the views of the copy passed, the functional check
# failed with one line of its own (not a crash).  Returns that line.
proc damaged_fails {key what} {
    set v [dict get $::prep [join [lrange [split $key ,] 0 1] ,] views]
    check {[dict get $v rc] == 0} "views of $what failed: [dict get $v err]"
    set r [dict get $::runs $key]
    set err [string trim [dict get $r out]]
    puts "func $key: exit [dict get $r rc]: $err"
    check {[dict get $r rc] != 0} "the functional check passed $what: $err"
    check {[llength [split $err \n]] == 1 && [string match "odax: error: *" $err] && ![string match "*internal:*" $err]} "func on $what: $err"
    return $err
}

# The inner node cut: views rebuilt from the damaged layout in a copy, then
# the functional check at each corner must fail.  What failed is printed
# with the case (a mismatch, a level, or an ngspice run that did not give
# its values).
foreach bc [odax::built_cells] {
    foreach corner {typ slow} {
        test func.inner_cut_fails_$corner.$bc [list apply {{cell corner} {
            damaged_fails cut,$cell,$corner "$cell with its inner node cut ($corner)"
        }} $bc $corner]
    }
}

# The planted fault of the odax product requirements, section 6, which is
# also section 7's two inputs of an asymmetric cell swapped: the S and D0
# pin labels of odax_csmx_1's layout swapped (each name with its port
# number), views rebuilt from it in a copy, then the functional check at
# the typical corner must fail on a mismatch with the Verilog model (the
# swap changes the function; an ngspice run that fails does not show it).
foreach {bc name} {odax_csmx_1 fault_s_d0_swap} {
    test func.s_d0_swap_fails_typ.$bc [list apply {{cell name} {
        set err [damaged_fails swap,$cell,typ "$cell with S and D0 swapped"]
        check {[string match "*: mismatch, *" $err]} "func typ on $cell with S and D0 swapped did not fail on a mismatch: $err"
    }} $bc $name]
}

# ---------------------------------------------------------------------------
# The sequence holds every ordered pair of distinct states once.
test func.sequence_every_pair {
    foreach n {1 2 3} {
        set seq [odax::func::sequence $n]
        set N [expr {1 << $n}]
        check {[llength $seq] == $N * ($N - 1) + 1} "n=$n: [llength $seq] states"
        set pairs {}
        foreach a [lrange $seq 0 end-1] b [lrange $seq 1 end] {
            check {$a != $b} "n=$n: a step that changes nothing ($a)"
            check {![dict exists $pairs $a,$b]} "n=$n: pair $a,$b twice"
            dict set pairs $a,$b 1
        }
        check {[dict size $pairs] == $N * ($N - 1)} "n=$n: [dict size $pairs] pairs"
    }
}

# ---------------------------------------------------------------------------
# Planted data for the verdict.  Nominal: every low at 0.002 V, every high
# 2 mV under the corner's supply; model as the half adder.
proc planted {corner {seq {}}} {
    set vdd [dict get [odax::check_corner $corner] vdd]
    if {$seq eq ""} { set seq [odax::func::sequence 2] }
    set steps {}
    set k 0
    foreach st $seq {
        set in [odax::func::levels_of {A B} $st]
        set a [dict get $in A]; set b [dict get $in B]
        set m [dict create S [expr {$a ^ $b}] CO [expr {$a & $b}]]
        set sp {}
        foreach o {S CO} { dict set sp $o [expr {[dict get $m $o] ? $vdd - 0.002 : 0.002}] }
        lappend steps [dict create k $k inputs $in spice $sp model $m]
        incr k
    }
    return $steps
}

# Sets the simulated level of one output at one step.
proc plant {steps k o v} {
    set s [lindex $steps $k]
    dict set s spice $o $v
    return [lreplace $steps $k $k $s]
}

# The first step whose model value of output o is m.
proc step_with {steps o m} {
    foreach s $steps {
        if {[dict get $s model $o] == $m} { return [dict get $s k] }
    }
    error "no step with $o=$m"
}

proc verdict {steps corner} {
    set c [odax::check_corner $corner]
    return [odax::func::judge $steps {S CO} [odax::levels $corner [dict get $c temp]]]
}

test func.nominal_passes {
    foreach corner {typ slow} {
        set r [verdict [planted $corner] $corner]
        check {[dict get $r verdict] eq "PASS"} "$corner: [dict get $r failures]"
    }
}

# Every corner and temperature pair of the specification's VOL/VOH limits,
# each output, each limit: nominal data for every pair, then one level of
# one output of one pair planted 1 mV past its limit.  That pair fails with
# one failure that names the step and the output; every other pair passes.
# 1 mV inside and exactly at the limit pass.
proc judge_all {data} {
    set out {}
    dict for {key steps} $data {
        lassign [split $key ,] corner temp
        dict set out $key [odax::func::judge $steps {S CO} [odax::levels $corner $temp]]
    }
    return $out
}

proc nominal_all {} {
    set data {}
    foreach key [dict keys [odax::spec levels]] {
        dict set data $key [planted [lindex [split $key ,] 0]]
    }
    return $data
}

# Plants value v on output o at the first step whose model value is m, in
# pair key; returns the verdicts of every pair.
proc plant_pair {key o m v} {
    set data [nominal_all]
    set st [dict get $data $key]
    dict set data $key [plant $st [step_with $st $o $m] $o $v]
    return [judge_all $data]
}

proc only_pair_fails {res key pattern} {
    dict for {k r} $res {
        if {$k eq $key} {
            check {[dict get $r verdict] eq "FAIL"} "$k passed"
            check {[llength [dict get $r failures]] == 1} "$k: [llength [dict get $r failures]] failures, expected 1"
            check {[string match $pattern [lindex [dict get $r failures] 0]]} "$k: [dict get $r failures]"
        } else {
            check {[dict get $r verdict] eq "PASS"} "$k failed with the plant in $key: [dict get $r failures]"
        }
    }
}

proc all_pass {res what} {
    dict for {k r} $res {
        check {[dict get $r verdict] eq "PASS"} "$what: $k failed: [dict get $r failures]"
    }
}

test func.levels_nominal_every_pair_passes {
    check {[dict size [odax::spec levels]] >= 13} "[dict size [odax::spec levels]] pairs"
    all_pass [judge_all [nominal_all]] nominal
}

foreach key [dict keys [odax::spec levels]] {
    set tag [string map {, _ - m} $key]
    foreach o {S CO} {
        test func.levels.$tag.$o.vol [list apply {{key o} {
            set vol [dict get [odax::spec levels] $key vol]
            set st [planted [lindex [split $key ,] 0]]
            set k [step_with $st $o 0]
            only_pair_fails [plant_pair $key $o 0 [expr {$vol + 0.001}]] $key "step $k *output $o: low level*"
            all_pass [plant_pair $key $o 0 [expr {$vol - 0.001}]] "vol - 1 mV"
            all_pass [plant_pair $key $o 0 $vol] "exactly vol"
        }} $key $o]
        test func.levels.$tag.$o.voh [list apply {{key o} {
            set voh [dict get [odax::spec levels] $key voh]
            set st [planted [lindex [split $key ,] 0]]
            set k [step_with $st $o 1]
            only_pair_fails [plant_pair $key $o 1 [expr {$voh - 0.001}]] $key "step $k *output $o: high level*"
            all_pass [plant_pair $key $o 1 [expr {$voh + 0.001}]] "voh + 1 mV"
            all_pass [plant_pair $key $o 1 $voh] "exactly voh"
        }} $key $o]
    }
}

# The limits are per corner: a level inside typ's limit and past slow's.
test func.limits_follow_corner {
    set typ [odax::levels typ 25]
    set slow [odax::levels slow 125]
    check {[dict get $typ vol] > [dict get $slow vol]} "test assumes typ vol > slow vol"
    set v [expr {([dict get $typ vol] + [dict get $slow vol]) / 2.0}]
    set st [planted slow]
    set k [step_with $st CO 0]
    check {[dict get [verdict [plant $st $k CO $v] slow] verdict] eq "FAIL"} "slow passed a low of $v V"
    set st [planted typ]
    check {[dict get [verdict [plant $st $k CO $v] typ] verdict] eq "PASS"} "typ failed a low of $v V"
}

# A mismatch with the model, one step, each output, each value.
test func.mismatch_single_item {
    foreach o {S CO} {
        foreach m {0 1} {
            set st [planted typ]
            set k [step_with $st $o $m]
            set wrong [expr {$m ? 0.002 : 1.198}]
            set r [verdict [plant $st $k $o $wrong] typ]
            check {[dict get $r verdict] eq "FAIL"} "$o model $m simulated $wrong passed"
            check {[llength [dict get $r failures]] == 1} "$o: [dict get $r failures]"
            check {[string match "step $k *output $o: mismatch*" [lindex [dict get $r failures] 0]]} \
                "[dict get $r failures]"
        }
    }
}

# Worst levels on unequal data, in both orders: the worst low is the
# greatest low level, the worst high the least high level.
test func.worst_both_orders {
    set st [planted typ]
    set lows {}; set highs {}
    foreach s $st {
        foreach o {S CO} {
            if {[dict get $s model $o]} { lappend highs [list [dict get $s k] $o] } else { lappend lows [list [dict get $s k] $o] }
        }
    }
    lassign [lindex $lows 0] k1 o1; lassign [lindex $lows 1] k2 o2
    set st [plant [plant $st $k1 $o1 0.030] $k2 $o2 0.050]
    lassign [lindex $highs 0] k3 o3; lassign [lindex $highs 1] k4 o4
    set st [plant [plant $st $k3 $o3 1.150] $k4 $o4 1.120]
    foreach order {fwd rev} {
        set data [expr {$order eq "fwd" ? $st : [lreverse $st]}]
        set r [verdict $data typ]
        check {[dict get $r verdict] eq "PASS"} "$order: [dict get $r failures]"
        check {[dict get $r worst_low value] == 0.050} "$order: worst low [dict get $r worst_low]"
        check {[dict get $r worst_low step] == $k2 && [dict get $r worst_low output] eq $o2} "$order: worst low at [dict get $r worst_low]"
        check {[dict get $r worst_high value] == 1.120} "$order: worst high [dict get $r worst_high]"
        check {[dict get $r worst_high step] == $k4} "$order: worst high at [dict get $r worst_high]"
    }
    # and with the two planted values swapped
    set st2 [plant [plant [planted typ] $k1 $o1 0.050] $k2 $o2 0.030]
    foreach order {fwd rev} {
        set data [expr {$order eq "fwd" ? $st2 : [lreverse $st2]}]
        set r [verdict $data typ]
        check {[dict get $r worst_low value] == 0.050 && [dict get $r worst_low step] == $k1} "swapped $order: [dict get $r worst_low]"
    }
}

test func.missing_value_fails {
    set st [planted typ]
    set s [lindex $st 3]
    dict unset s spice S
    set r [verdict [lreplace $st 3 3 $s] typ]
    check {[dict get $r verdict] eq "FAIL"} "a missing simulated level passed"
    set s [lindex $st 4]
    dict set s model CO x
    set r [verdict [lreplace $st 4 4 $s] typ]
    check {[dict get $r verdict] eq "FAIL"} "a model value x passed"
    set r [odax::func::judge {} {S CO} {vol 0.1 voh 1.1}]
    check {[dict get $r verdict] eq "FAIL"} "no steps passed"
    must_raise { odax::func::judge [planted typ] {S CO} {vol 0.1} }
}

# ---------------------------------------------------------------------------
# Readers of the tool outputs: a real ngspice log, then damaged.
test func.spice_output_damaged {
    need_pex
    set log [file join $::t::root build cells $cell func_typ func.log]
    if {![file isfile $log]} {
        set r [odax_cmd func $cell -corner typ]
        check {[dict get $r rc] == 0} "func typ failed: [dict get $r err]"
    }
    set txt [odax::read_file $log]
    set v [odax::func::parse_spice $txt {S CO} 13]
    check {[dict size $v] == 13} "real log: [dict size $v] steps"
    # a value line removed
    regsub -line {^ODAXS 7 CO .*$} $txt {} t2
    must_raise { odax::func::parse_spice $t2 {S CO} 13 }
    # a value garbled
    regsub -line {^(ODAXS 5 S) \S+$} $txt {\1 1.2x} t3
    must_raise { odax::func::parse_spice $t3 {S CO} 13 }
    # cut short (no end marker)
    set t4 [string range $txt 0 [string first "ODAXS 9 " $txt]-1]
    must_raise { odax::func::parse_spice $t4 {S CO} 13 }
    # an ngspice error line
    must_raise { odax::func::parse_spice "Error: no such vector v(s)\n$txt" {S CO} 13 }
    must_raise { odax::func::parse_spice "" {S CO} 13 }
}

test func.verilog_output_damaged {
    set txt "ODAXV 0 S=0 CO=0\nODAXV 1 S=1 CO=0\nODAXV end\n"
    check {[dict size [odax::func::parse_verilog $txt {S CO} 2]] == 2}
    must_raise { odax::func::parse_verilog "ODAXV 0 S=0 CO=0\nODAXV 1 S=x CO=0\nODAXV end\n" {S CO} 2 }
    must_raise { odax::func::parse_verilog "ODAXV 0 S=0 CO=0\nODAXV end\n" {S CO} 2 }
    must_raise { odax::func::parse_verilog "ODAXV 0 S=0 CO=0\nODAXV 1 S=1 CO=0\n" {S CO} 2 }
    must_raise { odax::func::parse_verilog "ODAXV 0 S=0 CO=0\nODAXV 1 S=1 C0=0\nODAXV end\n" {S CO} 2 }
}

# An ngspice that prints a garbled result (a stand-in first on PATH).
test func.garbled_ngspice_run_fails {
    set d [copy_with_pex func_garbled]
    set bin [file join $d fakebin]
    file mkdir $bin
    odax::write_file [file join $bin ngspice] "#!/bin/sh\n# deliberate test stand-in: a garbled ngspice result\necho 'ODAXS 0 S 0.0'\necho 'ODAXS 0 CO 0.0'\necho 'ODAXS 1 S 1.2V?'\necho 'ODAXS end'\nexit 0\n"
    file attributes [file join $bin ngspice] -permissions 0755
    set r [odax_cmd -dir $d -env [list PATH $bin:$::env(PATH)] func $cell -corner typ]
    check {[dict get $r rc] != 0} "a garbled ngspice output passed"
    check {[string match "*not understood*" [dict get $r err]]} "error: [dict get $r err]"
    # and one that prints nothing
    odax::write_file [file join $bin ngspice] "#!/bin/sh\n# deliberate test stand-in: ngspice prints nothing\nexit 0\n"
    set r [odax_cmd -dir $d -env [list PATH $bin:$::env(PATH)] func $cell -corner typ]
    check {[dict get $r rc] != 0} "an empty ngspice output passed"
}

test func.missing_netlist_fails {
    set d [project_copy func_nonetlist]
    set r [odax_cmd -dir $d func $cell -corner typ]
    check {[dict get $r rc] != 0} "func passed without the extracted netlist"
    check {[string match "*missing input file*_pex.spice*" [dict get $r err]]} "error: [dict get $r err]"
}

test func.missing_verilog_fails {
    set d [copy_with_pex func_noverilog]
    file delete [file join $d verilog odax.v]
    set r [odax_cmd -dir $d func $cell -corner typ]
    check {[dict get $r rc] != 0} "func passed without the Verilog model"
    check {[string match "*odax.v*" [dict get $r err]]} "error: [dict get $r err]"
}

# A Verilog model with a wrong function (tests/cases/func_wrong_model.patch:
# CO as A|B) must fail, naming a mismatch.
test func.wrong_verilog_model_fails {
    set d [copy_with_pex func_wrongmodel]
    apply_patch $d func_wrong_model.patch
    set r [odax_cmd -dir $d func $cell -corner typ]
    check {[dict get $r rc] != 0} "a wrong Verilog model passed"
    check {[string match "*mismatch*" [dict get $r err]]} "error: [dict get $r err]"
}
