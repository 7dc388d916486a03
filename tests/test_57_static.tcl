# The static-current check (tcl/odax/static.tcl, `odax.tcl static`):
#  - the real runs: every drawn cell that the specification lists in
#    static_current, at each corner of ci_corners and each temperature of
#    temps, passes;
#  - the limit, in project copies whose specification is changed (the
#    specification is data; the product has no switch for this): for every
#    drawn cell at the slow corner, 125 C, the states' currents are measured
#    first (the copy's limit set far above them), then the limit is set
#    just below the greatest state's current (0.999 x: fails, naming that
#    state), just above it (1.001 x: passes), and between the greatest and
#    the second greatest (fails, naming that state alone); a limit of
#    another corner and temperature does not apply;
#  - removed or garbled input: the netlist, the cell's entry, the whole
#    section, the corner and temperature's limit, a limit that is not a
#    number; a real ngspice log cut, garbled or carrying a NaN (the parser
#    itself), a stand-in ngspice that prints a garbled result or fails;
#  - the verdict on planted state tables: each state's current and each
#    output's level just past, at and inside its limit, one state failing
#    among passing ones, the greatest current on unequal data in both
#    orders, and the output named as the cause (both orders of the rows and
#    of the inputs; "output unknown" when none fits);
#  - wrong cell, corner, temperature or option: one line on stderr;
#  - the specification holds a limit for every corner and temperature of
#    `levels`, and `make temps` runs the step for the cells it lists;
#  - the planted fault of the product requirements, section 6 (the level
#    driver's pull-up gate tied low, tests/cases/odax_fapn_1/
#    fault_pullup_gate_low.patch), caught at the slow corner, 125 C, once
#    odax_fapn_1 is drawn.
# Run time: 10.6 s for test_57_static, test_10_spec and test_00_cli
# together (`taskset -c 0-2 tclsh tests/run.tcl test_57_static test_10_spec
# test_00_cli`, odax_ha_1 and odax_fa_1 drawn), of which about 8 s are this
# file; each ngspice run of an 8-state cell takes about 1 to 1.5 s, and each
# drawn cell listed in static_current adds 8 real runs.
# lane: func 3 (tests/run.tcl: the files of a lane run one after another,
#   lanes side by side; here: `func` and `static` on this tree write build/cells/<cell>/func_* and static_*)
source [file join $::t::root tcl odax static.tcl]

# Drawn cells that the specification lists in static_current.  A missing
# section raises here, which fails the file.
proc static_cells {} {
    set sc [odax::spec static_current]
    return [lmap c [odax::built_cells] {expr {[dict exists $sc $c] ? $c : [continue]}}]
}

# Rows of a static report: dict state -> ivdd (nA).
proc report_rows {txt} {
    set out {}
    foreach l [split $txt \n] {
        if {![regexp {^([01]+)\s} $l -> st]} { continue }
        set w [regexp -all -inline {\S+} $l]
        dict set out $st [lindex $w end-3]
    }
    return $out
}

proc report_of {dir cell corner {temp {}}} {
    set tag $corner
    set c [odax::check_corner $corner]
    if {$temp ne "" && $temp != [dict get $c temp]} { append tag _[string map {- m . p} $temp]C }
    set f [file join $dir build cells $cell static_$tag.rpt]
    check {[file isfile $f]} "no report $f"
    return [odax::read_file $f]
}

# The states named as over the limit in a failure line, in input order.
proc named_states {err} {
    if {![regexp {over the limit \S+ nA in \d+ of \d+ states \([^=]*= ([01 ]+)\)} $err -> s]} {
        error "the failure does not name the states over the limit: $err"
    }
    return $s
}

# ---------------------------------------------------------------------------
# The real runs.
foreach cell [static_cells] {
    foreach corner [odax::spec ci_corners] {
        foreach temp [odax::spec temps] {
            test static.real.$cell.$corner.$temp [list apply {{cell corner temp} {
                need_pex $cell
                set r [odax_cmd static $cell -corner $corner -temp $temp]
                check {[dict get $r rc] == 0} "static $cell $corner $temp C failed: [dict get $r err]"
                check {[regexp {: PASS: } [dict get $r out]]} [dict get $r out]
                set txt [report_of $::t::root $cell $corner $temp]
                check {[regexp -line {^Verdict: PASS$} $txt]} "report verdict is not PASS"
                set n [llength [dict get [odax::spec cells $cell] inputs]]
                check {[dict size [report_rows $txt]] == (1 << $n)} "report has [dict size [report_rows $txt]] state rows"
            }} $cell $corner $temp]
        }
    }
}

# ---------------------------------------------------------------------------
# The specification: a positive number for every corner and temperature of
# `levels`, for each cell listed; the listed cells are cells of the
# specification.
test static.spec_limits_complete {
    set sc [odax::spec static_current]
    check {[dict size $sc] >= 1} "static_current lists no cell"
    dict for {cell l} $sc {
        check {[dict exists [odax::spec cells] $cell]} "static_current lists $cell, not a cell of the specification"
        foreach key [dict keys [odax::spec levels]] {
            check {[dict exists $l $key]} "$cell has no static_current limit for $key"
            lassign [split $key ,] corner temp
            set v [odax::static::limit $cell $corner $temp]
            check {$v == [dict get $l $key]} "$cell $key: read $v"
        }
        check {[dict size $l] == [dict size [odax::spec levels]]} "$cell: keys [dict keys $l]"
    }
}

# ---------------------------------------------------------------------------
# Limits in project copies.  A copy's specification gets lines appended
# that change static_current (the file is Tcl: later lines win).
proc spec_append {d text} {
    set f [file join $d spec odax.tcl]
    set fh [open $f a]
    puts $fh "\n# appended by tests/test_57_static.tcl\n$text"
    close $fh
}

proc fresh_spec {d} {
    file copy -force [file join $::t::root spec odax.tcl] [file join $d spec odax.tcl]
}

# Sets the copy's limits of a cell: pairs key value.  Every other key of
# `levels` gets a limit far above any state (1e9 nA).
proc set_limits {d cell pairs} {
    fresh_spec $d
    set l {}
    foreach key [dict keys [odax::spec levels]] { dict set l $key 1e9 }
    foreach {k v} $pairs { dict set l $k $v }
    spec_append $d "dict set static_current $cell [list $l]"
}

# The measured state currents of a drawn cell at slow 125 C, from a run in
# its copy with limits far above them: dict d (the copy), rows (state ->
# nA), sorted (states by magnitude, greatest first).
array set MEAS {}
proc measured {cell} {
    if {[info exists ::MEAS($cell)]} { return $::MEAS($cell) }
    set d [copy_with_pex static_lim_$cell [list $cell]]
    set_limits $d $cell {}
    set r [odax_cmd -dir $d static $cell -corner slow -temp 125]
    check {[dict get $r rc] == 0} "static $cell with limits of 1e9 nA failed: [dict get $r err]"
    set rows [report_rows [report_of $d $cell slow]]
    set n [llength [dict get [odax::spec cells $cell] inputs]]
    check {[dict size $rows] == (1 << $n)} "[dict size $rows] state rows"
    set sorted [lsort -real -decreasing -index 1 [lmap {s i} $rows {list $s [expr {abs($i)}]}]]
    set ::MEAS($cell) [dict create d $d rows $rows sorted $sorted]
    return $::MEAS($cell)
}

proc run_limit {cell v} {
    set m [measured $cell]
    set d [dict get $m d]
    set_limits $d $cell [list slow,125 [format %.6g $v]]
    return [odax_cmd -dir $d static $cell -corner slow -temp 125]
}

foreach cell [odax::built_cells] {
    test static.limit_just_below_greatest.$cell [list apply {{cell} {
        set m [measured $cell]
        lassign [lindex [dict get $m sorted] 0] st g
        set lim [expr {0.999 * $g}]
        set r [run_limit $cell $lim]
        one_line_error $r "*static $cell slow 125 C: FAIL*"
        # the states named: every state over the limit, in state order
        set want {}
        foreach x [dict get $m sorted] {
            if {[lindex $x 1] > [format %.6g $lim]} { lappend want [lindex $x 0] }
        }
        set want [lsort $want]
        check {$st in $want} "test data: $st"
        check {[named_states [dict get $r err]] eq $want} "named [named_states [dict get $r err]], expected $want: [dict get $r err]"
        check {[string match "*cause: output*" [dict get $r err]]} "no cause named: [dict get $r err]"
    }} $cell]
    test static.limit_just_above_greatest.$cell [list apply {{cell} {
        set m [measured $cell]
        lassign [lindex [dict get $m sorted] 0] st g
        set r [run_limit $cell [expr {1.001 * $g}]]
        check {[dict get $r rc] == 0} "limit 1.001 x the greatest ($g nA, $st) failed: [dict get $r err]"
        check {[regexp {: PASS: } [dict get $r out]]} [dict get $r out]
    }} $cell]
    test static.single_state_fails.$cell [list apply {{cell} {
        set m [measured $cell]
        lassign [lindex [dict get $m sorted] 0] s1 g1
        lassign [lindex [dict get $m sorted] 1] s2 g2
        check {$g2 < 0.998 * $g1} "test data: the two greatest states ($s1 $g1, $s2 $g2 nA) are too close to part"
        set r [run_limit $cell [expr {($g1 + $g2) / 2.0}]]
        one_line_error $r "*static $cell slow 125 C: FAIL*"
        check {[named_states [dict get $r err]] eq $s1} "named [named_states [dict get $r err]], expected $s1 alone: [dict get $r err]"
        check {[string match "*in 1 of * states*" [dict get $r err]]} [dict get $r err]
        set rows [report_rows [report_of [dict get $m d] $cell slow]]
        check {[dict get $rows $s1] == [dict get [dict get $m rows] $s1]} "the current of $s1 changed between runs"
    }} $cell]
}

# The limit of another corner and temperature does not apply: slow,125 far
# below every state, slow,150 far above, run at slow 150 C: passes; and the
# other way round fails.
test static.limit_of_its_own_corner_temp {
    set cell [lindex [odax::built_cells] 0]
    set m [measured $cell]
    set d [dict get $m d]
    set_limits $d $cell {slow,125 1e-6}
    set r [odax_cmd -dir $d static $cell -corner slow -temp 150]
    check {[dict get $r rc] == 0} "slow 150 C failed on the slow,125 limit: [dict get $r err]"
    set_limits $d $cell {slow,150 1e-6}
    one_line_error [odax_cmd -dir $d static $cell -corner slow -temp 150] "*static $cell slow 150 C: FAIL*"
    check {[regexp {Limit \(specification file, static_current\): 1e-6 nA} [report_of $d $cell slow 150]]} "report of slow 150 C does not show its limit"
}

# ---------------------------------------------------------------------------
# Removed and garbled input.
proc planted_cell {} { return [lindex [odax::built_cells] 0] }

test static.netlist_missing_fails {
    set cell [planted_cell]
    set d [project_copy static_nonetlist]
    set_limits $d $cell {}
    set r [odax_cmd -dir $d static $cell -corner slow -temp 125]
    one_line_error $r "*missing input file*${cell}_pex.spice*"
}

test static.entry_removed_fails {
    set cell [planted_cell]
    set d [copy_with_pex static_noentry [list $cell]]
    spec_append $d "dict unset static_current $cell"
    set r [odax_cmd -dir $d static $cell -corner slow -temp 125]
    one_line_error $r "*no static_current limit for $cell*"
}

test static.section_removed_fails {
    set cell [planted_cell]
    set d [copy_with_pex static_nosection [list $cell]]
    set f [file join $d spec odax.tcl]
    set txt [odax::read_file $f]
    check {[regsub {\nset static_current \{} $txt "\nset static_current_x \{" txt] == 1} "no static_current section in the specification"
    odax::write_file $f $txt
    set r [odax_cmd -dir $d static $cell -corner slow -temp 125]
    one_line_error $r "*no static_current section*"
}

test static.limit_missing_for_corner_temp_fails {
    set cell [planted_cell]
    set d [copy_with_pex static_nokey [list $cell]]
    set_limits $d $cell {}
    spec_append $d "dict unset static_current $cell slow,125"
    set r [odax_cmd -dir $d static $cell -corner slow -temp 125]
    one_line_error $r "*no static_current limit for $cell at corner slow, 125 C*"
}

test static.limit_garbled_fails {
    set cell [planted_cell]
    set d [copy_with_pex static_garbled [list $cell]]
    foreach bad {20x NaN Inf -5 0 {} {2 0}} {
        set_limits $d $cell [list slow,125 $bad]
        set r [odax_cmd -dir $d static $cell -corner slow -temp 125]
        one_line_error $r "*static_current limit for $cell at slow,125 is not a positive number*"
    }
    # the cell's entry not a list of pairs
    fresh_spec $d
    spec_append $d "dict set static_current $cell {slow,125 20 typ,25}"
    one_line_error [odax_cmd -dir $d static $cell -corner slow -temp 125] "*does not read as corner,temperature and limit pairs*"
}

# The parser on a real log, then damaged.
proc real_log {} {
    set m [measured [planted_cell]]
    set f [file join [dict get $m d] build cells [planted_cell] static_slow static.log]
    check {[file isfile $f]} "no log $f"
    return [odax::read_file $f]
}

test static.spice_output_damaged {
    set cell [planted_cell]
    set outs [dict get [odax::spec cells $cell] outputs]
    set N [expr {1 << [llength [dict get [odax::spec cells $cell] inputs]]}]
    set o [lindex $outs end]
    set txt [real_log]
    check {[dict size [odax::static::parse_spice $txt $outs $N]] == $N} "the real log does not give $N states"
    # a current line removed
    check {[regsub -line {^ODAXST 1 I \S+$} $txt {} t2] == 1}
    must_raise { odax::static::parse_spice $t2 $outs $N }
    # a level line removed
    check {[regsub -line "^ODAXST 2 V $o \\S+\$" $txt {} t2] == 1}
    must_raise { odax::static::parse_spice $t2 $outs $N }
    # a value garbled, a NaN, an infinity
    foreach bad {1.2x nan -nan NaN inf {}} {
        check {[regsub -line {^(ODAXST 3 I) \S+$} $txt "\\1 $bad" t3] == 1}
        must_raise { odax::static::parse_spice $t3 $outs $N }
    }
    check {[regsub -line "^(ODAXST 0 V $o) \\S+\$" $txt {\1 nan} t3] == 1}
    must_raise { odax::static::parse_spice $t3 $outs $N }
    # cut short (no end marker), and cut inside a line
    set h [expr {$N / 2}]
    set at [string first "ODAXST $h I " $txt]
    check {$at > 0} "no current line of state $h in the real log"
    must_raise { odax::static::parse_spice [string range $txt 0 $at-1] $outs $N }
    must_raise { odax::static::parse_spice [string range $txt 0 $at+9] $outs $N }
    # a value given twice, an unknown state or output
    set line [lindex [regexp -line -inline "^ODAXST $h I \\S+\$" $txt] 0]
    check {$line ne ""} "no current line of state $h"
    must_raise { odax::static::parse_spice "$line\n$txt" $outs $N }
    must_raise { odax::static::parse_spice [string map [list "ODAXST $h I " "ODAXST $N I "] $txt] $outs $N }
    must_raise { odax::static::parse_spice [string map [list "ODAXST $h V $o " "ODAXST $h V Q "] $txt] $outs $N }
    # a line after the end marker
    must_raise { odax::static::parse_spice "$txt\n$line\n" $outs $N }
    # an ngspice error line; nothing at all
    must_raise { odax::static::parse_spice "Error: no such vector vdd_0#branch\n$txt" $outs $N }
    must_raise { odax::static::parse_spice "$txt\nop simulation(s) aborted\n" $outs $N }
    must_raise { odax::static::parse_spice "" $outs $N }
}

# A stand-in ngspice first on PATH: a garbled result, then one that exits 1.
test static.garbled_ngspice_run_fails {
    set cell [planted_cell]
    set d [copy_with_pex static_fakespice [list $cell]]
    set_limits $d $cell {}
    set bin [file join $d fakebin]
    file mkdir $bin
    set txt [real_log]
    regsub -line {^(ODAXST 0 I) \S+$} $txt {\1 -1.2E-09nA} txt
    odax::write_file [file join $bin static.out] $txt
    odax::write_file [file join $bin ngspice] "#!/bin/sh\n# deliberate test stand-in: a garbled ngspice result\ncat '[file join $bin static.out]'\nexit 0\n"
    file attributes [file join $bin ngspice] -permissions 0755
    set r [odax_cmd -dir $d -env [list PATH $bin:$::env(PATH)] static $cell -corner slow -temp 125]
    one_line_error $r "*not understood*"
    odax::write_file [file join $bin ngspice] "#!/bin/sh\n# deliberate test stand-in: ngspice fails\necho 'Error: stand-in'\nexit 1\n"
    set r [odax_cmd -dir $d -env [list PATH $bin:$::env(PATH)] static $cell -corner slow -temp 125]
    one_line_error $r "*ngspice exited 1*"
}

# ---------------------------------------------------------------------------
# The verdict on planted tables: a full adder's 8 states (inputs A B CI,
# outputs S CO at the typ supply), every state 1 nA.
proc fa_states {{inputs {A B CI}} {vdd 1.20}} {
    set out {}
    for {set k 0} {$k < 8} {incr k} {
        set b [odax::static::bits $inputs $k]
        set in {}
        foreach p $inputs v $b { dict set in $p $v }
        set n [expr {[dict get $in A] + [dict get $in B] + [dict get $in CI]}]
        set o [dict create S [expr {$n % 2 ? $vdd - 0.001 : 0.001}] CO [expr {$n >= 2 ? $vdd - 0.001 : 0.001}]]
        lappend out [dict create state [join $b ""] inputs $in out $o ivdd_na 1.0 iin_na 0.0]
    }
    return $out
}

proc plant_state {states st key args} {
    set i [lsearch -exact [lmap s $states {dict get $s state}] $st]
    if {$i < 0} { error "no state $st" }
    set s [lindex $states $i]
    dict set s $key {*}$args
    return [lreplace $states $i $i $s]
}

proc verdict {states {limit 10} {inputs {A B CI}}} {
    return [odax::static::judge $states $inputs {S CO} $limit [odax::levels typ 25]]
}

test static.judge_nominal_passes {
    set r [verdict [fa_states]]
    check {[dict get $r verdict] eq "PASS"} [dict get $r failures]
    check {[dict get $r over] eq ""}
}

# Each state's current just past, at and inside the limit, on its own
# (every other state well inside), both signs (the magnitude is judged).
test static.judge_current_limit_each_state {
    foreach st {000 001 010 011 100 101 110 111} {
        foreach sign {1 -1} {
            set r [verdict [plant_state [fa_states] $st ivdd_na [expr {$sign * 10.001}]]]
            check {[dict get $r verdict] eq "FAIL" && [dict get $r over] eq $st} "$st at [expr {$sign * 10.001}] nA: [dict get $r over]"
            check {[llength [dict get $r failures]] == 1} [dict get $r failures]
            check {[string match "*(A B CI = $st)*" [lindex [dict get $r failures] 0]]} [dict get $r failures]
            foreach v {10 9.999} {
                set r [verdict [plant_state [fa_states] $st ivdd_na [expr {$sign * $v}]]]
                check {[dict get $r verdict] eq "PASS"} "$st at [expr {$sign * $v}] nA: [dict get $r failures]"
            }
        }
    }
}

# Each output's level just past, at and inside vol and voh, in each state.
test static.judge_output_levels {
    set l [odax::levels typ 25]
    set vol [dict get $l vol]; set voh [dict get $l voh]
    foreach s [fa_states] {
        set st [dict get $s state]
        foreach o {S CO} {
            set high [expr {[dict get $s out $o] > 0.6}]
            set past [expr {$high ? $voh - 0.001 : $vol + 0.001}]
            set r [verdict [plant_state [fa_states] $st out $o $past]]
            check {[dict get $r verdict] eq "FAIL"} "$st $o at $past V passed"
            check {[llength [dict get $r failures]] == 1} [dict get $r failures]
            check {[string match "state $st output $o at *between vol*" [lindex [dict get $r failures] 0]]} [dict get $r failures]
            foreach v [expr {$high ? [list $voh [expr {$voh + 0.001}]] : [list $vol [expr {$vol - 0.001}]]}] {
                set r [verdict [plant_state [fa_states] $st out $o $v]]
                check {[dict get $r verdict] eq "PASS"} "$st $o at $v V: [dict get $r failures]"
            }
        }
    }
}

# The greatest current on unequal data, in both orders, and with the two
# planted values swapped.
test static.judge_greatest_both_orders {
    foreach {a b} {011 110 110 011} {
        set st [plant_state [plant_state [fa_states] $a ivdd_na 3.0] $b ivdd_na -5.0]
        foreach data [list $st [lreverse $st]] {
            set w [dict get [verdict $data] worst]
            check {[dict get $w state] eq $b && [dict get $w ivdd_na] == 5.0} "greatest: $w, expected $b 5.0"
        }
    }
}

test static.judge_missing_values_fail {
    set st [fa_states]
    check {[dict get [verdict [plant_state $st 010 ivdd_na nan]] verdict] eq "FAIL"} "a NaN current passed"
    check {[dict get [verdict [plant_state $st 010 ivdd_na {}]] verdict] eq "FAIL"} "a missing current passed"
    check {[dict get [verdict [plant_state $st 010 out S nan]] verdict] eq "FAIL"} "a NaN level passed"
    check {[dict get [verdict [lrange $st 0 6]] verdict] eq "FAIL"} "7 states of 8 passed"
    check {[dict get [verdict {}] verdict] eq "FAIL"} "no states passed"
    must_raise { verdict $st 12x }
    must_raise { verdict $st 0 }
    must_raise { odax::static::judge $st {A B CI} {S CO} 10 {vol 0.1} }
}

# The output named as the cause.  Rows as the verdict builds them.
proc rows_of {states failing} {
    return [lmap s $states {
        dict create fail [expr {[dict get $s state] in $failing}] \
            levels [dict map {o v} [dict get $s out] {expr {$v > 0.6}}]
    }]
}

test static.cause_names_the_output {
    set st [fa_states]
    foreach {failing want} {
        {011 101 110 111} {{CO high}}
        {000 001 010 100} {{CO low}}
        {001 010 100 111} {{S high}}
        {000 011 101 110} {{S low}}
        {111}             {}
        {011 101 110}     {}
        {000 001 010 011 100 101 110 111} {}
    } {
        foreach rows [list [rows_of $st $failing] [lreverse [rows_of $st $failing]]] {
            set got [odax::static::cause $rows {S CO}]
            check {$got eq $want} "failing $failing: cause '$got', expected '$want'"
            set got [odax::static::cause $rows {CO S}]
            check {$got eq $want} "failing $failing, outputs CO S: cause '$got', expected '$want'"
        }
    }
    # two outputs that fit: both named
    set rows {}
    foreach f {1 0 1 0} x {1 0 1 0} {
        lappend rows [dict create fail $f levels [dict create X $x Y [expr {1 - $x}]]]
    }
    check {[odax::static::cause $rows {X Y}] eq {{X high} {Y low}}} [odax::static::cause $rows {X Y}]
    # an output off its logic level in a row does not fit
    set rows [rows_of $st {011 101 110 111}]
    set r7 [lindex $rows 7]
    dict set r7 levels CO x
    lset rows 7 $r7
    check {[odax::static::cause $rows {S CO}] eq {}} [odax::static::cause $rows {S CO}]
}

# In the verdict: the carry states over the limit name CO; a set that no
# output fits says "output unknown".  Inputs in both orders: the state
# names follow the input order, the cause does not change.
test static.judge_names_cause {
    foreach inputs {{A B CI} {CI B A}} {
        set st [fa_states $inputs]
        foreach s $st {
            set in [dict get $s inputs]
            if {[dict get $in A] + [dict get $in B] + [dict get $in CI] >= 2} {
                set st [plant_state $st [dict get $s state] ivdd_na 5000.0]
            }
        }
        set r [verdict $st 10 $inputs]
        check {[dict get $r cause] eq {{CO high}}} "$inputs: cause [dict get $r cause]"
        check {[string match "*([join $inputs { }] = 011 101 110 111): cause: output CO high" [lindex [dict get $r failures] 0]]} [dict get $r failures]
        set r [verdict [plant_state [fa_states $inputs] 111 ivdd_na 11] 10 $inputs]
        check {[string match "*(* = 111): cause: output unknown" [lindex [dict get $r failures] 0]]} [dict get $r failures]
    }
    # the state names follow the input order
    set vals {}
    for {set k 0} {$k < 8} {incr k} { dict set vals $k [dict create i -1e-9 iin 0 v {S 0 CO 0}] }
    foreach inputs {{A B CI} {CI B A}} {
        set s1 [lindex [odax::static::states $inputs {S CO} $vals] 1]
        check {[dict get $s1 state] eq "001" && [dict get $s1 inputs [lindex $inputs end]] == 1 && [dict get $s1 inputs [lindex $inputs 0]] == 0} "$inputs: $s1"
        check {[dict get $s1 ivdd_na] == 1.0} "current out of VDD: $s1"
    }
}

# The cause by the cell's function: with the carry pull-up left on, the
# carry's outputs may be held at the wrong level (CO low where the function
# gives high, as a strong pull-up does); the cause is still CO high, and
# each output at the wrong level is a failure of its own.  Without the
# function's levels the same table names no output.  Inputs in both
# orders; the expected levels from the specification's function of
# odax_fa_1 (S = A^B^CI, CO = maj) checked state by state.
test static.cause_by_function_when_output_held_wrong {
    set fn [dict get [odax::spec cells odax_fa_1] function]
    foreach inputs {{A B CI} {CI B A}} {
        set ex [odax::static::expected $inputs {S CO} $fn]
        check {[dict size $ex] == 8} "[dict size $ex] states from the function"
        dict for {st lv} $ex {
            set n [expr {[string index $st 0] + [string index $st 1] + [string index $st 2]}]
            check {[dict get $lv S] == $n % 2 && [dict get $lv CO] == ($n >= 2)} "$inputs state $st: $lv"
        }
        set st [fa_states $inputs]
        foreach s $st {
            set in [dict get $s inputs]
            if {[dict get $in A] + [dict get $in B] + [dict get $in CI] >= 2} {
                set st [plant_state $st [dict get $s state] ivdd_na 81000.0]
                set st [plant_state $st [dict get $s state] out CO 0.049]
            }
        }
        set r [odax::static::judge $st $inputs {S CO} 30 [odax::levels slow 125] $ex]
        check {[dict get $r verdict] eq "FAIL"}
        check {[dict get $r cause] eq {{CO high}}} "$inputs: cause [dict get $r cause]"
        set f [dict get $r failures]
        check {[string match "*(* = 011 101 110 111): cause: output CO high" [lindex $f 0]]} [lindex $f 0]
        check {[llength [lsearch -all -glob $f "state * output CO low, the function gives high"]] == 4} $f
        set r [odax::static::judge $st $inputs {S CO} 30 [odax::levels slow 125]]
        check {[dict get $r cause] eq {}} "without the function: [dict get $r cause]"
        # current within the limit, one output at the wrong level: fails on
        # that state alone
        set one [plant_state [fa_states $inputs] 110 out S 1.079]
        set r [odax::static::judge $one $inputs {S CO} 30 [odax::levels slow 125] $ex]
        check {[dict get $r verdict] eq "FAIL" && [llength [dict get $r failures]] == 1} [dict get $r failures]
        check {[string match "state 110 output S high, the function gives low" [lindex [dict get $r failures] 0]]} [dict get $r failures]
    }
    must_raise { odax::static::expected {A B} {S CO} {S {A^B}} }
}

# The same on every drawn cell, from its own function in the specification
# file: each output in turn held low (0.049 V) with a supply current over
# the limit in every state where the function gives it high; the cause
# names that output high, and each held state is a failure.  Input lists
# in both orders.
foreach cell [odax::built_cells] {
    test static.cause_by_function.$cell [list apply {{cell} {
        set sc [odax::spec cells $cell]
        set outs [dict get $sc outputs]
        set lv [odax::levels slow 125]
        foreach inputs [list [dict get $sc inputs] [lreverse [dict get $sc inputs]]] {
            set ex [odax::static::expected $inputs $outs [dict get $sc function]]
            check {[dict size $ex] == (1 << [llength $inputs])} "[dict size $ex] states from the function"
            foreach o $outs {
                set st {}
                set high {}
                dict for {name e} $ex {
                    set in {}
                    foreach p $inputs b [split $name ""] { dict set in $p $b }
                    set out [dict map {k v} $e {expr {$v ? 1.079 : 0.001}}]
                    set i 1.0
                    if {[dict get $e $o]} {
                        dict set out $o 0.049
                        set i 81000.0
                        lappend high $name
                    }
                    lappend st [dict create state $name inputs $in out $out ivdd_na $i iin_na 0.0]
                }
                set r [odax::static::judge $st $inputs $outs 30 $lv $ex]
                check {[dict get $r cause] eq [list "$o high"]} "$inputs, $o held low: cause [dict get $r cause]"
                check {[lsort [dict get $r over]] eq [lsort $high]} "over [dict get $r over], expected $high"
                set held [lsearch -all -glob [dict get $r failures] "state * output $o low, the function gives high"]
                check {[llength $held] == [llength $high]} [dict get $r failures]
            }
        }
    }} $cell]
}

# ---------------------------------------------------------------------------
# Wrong names and options: one line on stderr, exit 1.
test static.cli_errors {
    one_line_error [odax_cmd static] "*usage: odax.tcl static*"
    one_line_error [odax_cmd static nokit_cell_1] "*unknown cell: nokit_cell_1*"
    set undrawn [lmap c [dict keys [odax::spec cells]] {expr {$c in [odax::built_cells] ? [continue] : $c}}]
    check {[llength $undrawn]} "every cell of the specification is drawn"
    one_line_error [odax_cmd static [lindex $undrawn 0]] "*[lindex $undrawn 0] has no layout*"
    set cell [planted_cell]
    one_line_error [odax_cmd static $cell -corner nokit] "*unknown corner: nokit*"
    one_line_error [odax_cmd static $cell -corner typ -temp warm] "*temperature is not a number: warm*"
    one_line_error [odax_cmd static $cell -corner typ -temp 400] "*outside the specification's range*"
    one_line_error [odax_cmd static $cell -corner typ -temp 99] "*no VOL/VOH limits for corner typ at 99 C*"
    one_line_error [odax_cmd static $cell -corner] "*option -corner needs a value*"
    one_line_error [odax_cmd static $cell -frob 1] "*unknown option -frob*"
}

# ---------------------------------------------------------------------------
# `make temps` runs the step for each cell of CELLS that the specification
# lists, at every temperature of TEMPS and corner of TEMP_CORNERS (the
# steps echoed, not run: ODAX is set to echo, views taken as made); a copy
# whose specification lacks static_current stops it.
test static.make_temps_runs_static {
    set d [project_copy static_make]
    set listed [dict keys [odax::spec static_current]]
    set cells [concat $listed odax_ha_1]
    set out [exec make -s -C $d -o views temps ODAX=echo CELLS=$cells 2>@1]
    set mk [odax::read_file [file join $d Makefile]]
    regexp -line {^TEMPS\s+\?=\s+(.*)$} $mk -> temps
    regexp -line {^TEMP_CORNERS\s+\?=\s+(.*)$} $mk -> corners
    set want {}
    foreach t $temps { foreach k $corners { foreach c $listed { lappend want "static $c -corner $k -temp $t" } } }
    set got [lsearch -all -inline -glob [split $out \n] "static *"]
    check {$got eq $want} "make temps ran '[join $got {; }]', expected '[join $want {; }]'"
    set f [file join $d spec odax.tcl]
    set txt [odax::read_file $f]
    regsub {\nset static_current \{} $txt "\nset static_current_x \{" txt
    odax::write_file $f $txt
    set rc [catch {exec make -s -C $d -o views temps ODAX=echo CELLS=$cells 2>@1} msg]
    check {$rc} "make temps ran without the static_current section: $msg"
}

# ---------------------------------------------------------------------------
# The planted fault of the product requirements, section 6: the level
# driver's pull-up gate tied low (a patch of the layout, rebuilt in a copy)
# must fail at the slow corner, 125 C, naming the states with CO high and
# the output CO.  Defined once odax_fapn_1 is drawn; a missing patch then
# fails the case.
if {[file isfile [file join $::t::root cells odax_fapn_1 odax_fapn_1.mag]]} {
    test static.fault_pullup_gate_low.odax_fapn_1 {
        set d [project_copy static_fault_pullup]
        apply_patch $d odax_fapn_1/fault_pullup_gate_low.patch
        set r [odax_cmd -dir $d views odax_fapn_1]
        check {[dict get $r rc] == 0} "views of the faulty odax_fapn_1 failed: [dict get $r err]"
        set r [odax_cmd -dir $d static odax_fapn_1 -corner slow -temp 125]
        puts "static.fault_pullup_gate_low.odax_fapn_1: exit [dict get $r rc]: [string trim [dict get $r err]]"
        one_line_error $r "*static odax_fapn_1 slow 125 C: FAIL*"
        check {[named_states [dict get $r err]] eq "011 101 110 111"} "states named: [dict get $r err]"
        check {[string match "*cause: output CO high*" [dict get $r err]]} "CO not named as the cause: [dict get $r err]"
    }
}
