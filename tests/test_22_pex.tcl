# The capacitance gate of `odax.tcl pex` (tcl/odax/pex.tcl) and the netlist
# with parasitics that `views` assembles (tcl/odax/views.tcl,
# pex_assemble).  On every drawn cell: the gate passes on the netlist of
# `views`; it fails on that netlist with every capacitor doubled and on the
# netlist that views writes with `ext2spice cthresh 0.5`
# (tests/cases/pex_cthresh_0p5.patch; or views refuses it when no
# capacitor is left); one net set just past each side of
# each term (P/M and P/K) fails alone, naming that net, and just inside
# passes; a missing net, netlist or table, an unreadable capacitor or table
# row and a missing kpex fail.  The kit band (`pex -kit`) is measured again
# and must be the specification's; ratios just past either end fail, in
# both orders.
# lane: pex 2 (tests/run.tcl: the files of a lane run one after another,
#   lanes side by side; here: `pex` on this tree writes build/pex)
source [file join $::t::root tcl odax pex.tcl]

set cells [odax::built_cells]
foreach c $cells { need_pex $c }

# The gate as a user runs it, on every drawn cell (its references are read
# back below for the planted cases).
test pex.command_every_cell {
    set r [odax_cmd pex {*}$::cells]
    check {[dict get $r rc] == 0} "pex failed: [dict get $r err] [dict get $r out]"
    foreach c $::cells {
        check {[regexp -line "^$c: PEX cap PASS: " [dict get $r out]]} "no PASS line for $c: [dict get $r out]"
        check {[file isfile [file join $::t::root build cells $c pex.rpt]]} "no report for $c"
    }
}
set refs [odax::pex::read_refs [lindex [odax::pex::cell_ref_jobs $cells] 1]]

proc ref {cell} {
    set r [dict get $::refs $cell]
    if {[dict exists $r error]} { error "reference of $cell: [dict get $r error]" }
    return $r
}

# The verdict of a netlist text of cell against its references.
proc verdict_of_text {cell text {tag v}} {
    set f [file join [odax::build tmp] pex_$tag.$cell.spice]
    odax::write_file $f $text
    return [odax::pex::cell_verdict $cell $f [ref $cell]]
}

proc must_fail {v pattern} {
    check {[dict get $v verdict] eq "FAIL"} "passed: [dict get $v detail]"
    check {[string match $pattern [dict get $v detail]]} "detail does not match '$pattern': [dict get $v detail]"
}

# Every capacitor card of a netlist text with its value times k.
proc scale_caps {text k} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^(C\S*\s+\S+\s+\S+\s+)(\S+)(.*)$} $line -> head v tail]} {
            set line "$head[format %.6gf [expr {[odax::views::cap_ff $v] * $k}]]$tail"
        }
        lappend out $line
    }
    return [join $out \n]
}

foreach bc $cells {
    set pex [odax::read_file [pex_of $bc]]

    # The netlist holds each capacitance once: its net totals are those
    # of Magic's C-only netlist of the same extraction (the views step's
    # own check), and the pex gate passes.
    test pex.passes.$bc [list apply {{cell text} {
        set v [verdict_of_text $cell $text real]
        check {[dict get $v verdict] eq "PASS"} [dict get $v detail]
        set cc [odax::views::net_caps [odax::read_file [file join $::t::root build cells $cell ${cell}_pex_cc.spice]] $cell]
        set p [odax::views::net_caps $text $cell]
        dict for {n x} $cc {
            check {[dict exists $p $n] && abs([dict get $p $n] - $x) <= 1e-5 + 1e-5 * $x} "net $n: [expr {[dict exists $p $n] ? [dict get $p $n] : {none}}] fF against $x"
        }
    }} $bc $pex]

    # Every capacitor doubled: every named signal net fails P/M and P/K.
    test pex.doubled.$bc [list apply {{cell text} {
        set v [verdict_of_text $cell [scale_caps $text 2.0] doubled]
        must_fail $v "[llength [odax::pex::signal_nets $cell]] of * nets off: *P/M * above *"
        foreach row [dict get $v rows] {
            check {[string match "*P/M * above*" [lindex $row 6]] && [string match "*P/K * above*" [lindex $row 6]]} "net [lindex $row 0]: [lindex $row 6]"
        }
    }} $bc $pex]

    # One named signal net just past each side of each term, the others as
    # they are: that net alone fails; just inside, the cell passes.  The
    # term's reference (M or K) of the net is set so that P/M or P/K lies
    # 0.1 % of the limit past it or inside it.
    foreach {term side} {M above M below K above K below} {
        test pex.one_net_${term}_${side}.$bc [list apply {{cell text term side} {
            set r [ref $cell]
            set p [odax::views::net_caps $text $cell]
            set nets [odax::pex::signal_nets $cell]
            # the net: the cell's signal nets in turn by term and side
            set i [lsearch {M,above M,below K,above K,below} $term,$side]
            set net [lindex $nets [expr {$i % [llength $nets]}]]
            set pv [dict get $p $net]
            set rel [odax::pex::spec cc_rel]
            lassign [odax::pex::spec kpex_band] lo hi
            set lim [dict get [list M,above [expr {1 + $rel}] M,below [expr {1 - $rel}] K,above $hi K,below $lo] $term,$side]
            set s [expr {$side eq "above" ? 1 : -1}]
            foreach {how f} [list past [expr {1 + $s * 0.001}] inside [expr {1 - $s * 0.001}]] {
                set m [dict get $r M]
                set k [dict get $r K]
                # ratio P/X = lim * f  ->  X = P / (lim * f)
                if {$term eq "M"} { dict set m $net [expr {$pv / ($lim * $f)}] } else { dict set k $net [expr {$pv / ($lim * $f)}] }
                set v [odax::pex::judge $nets $p $m $k $rel [list $lo $hi]]
                if {$how eq "past"} {
                    must_fail $v "1 of [llength $nets] nets off: $net: P/$term * $side *"
                } else {
                    check {[dict get $v verdict] eq "PASS"} "just inside: [dict get $v detail]"
                }
            }
        }} $bc $pex $term $side]
    }

    # A net missing from each source, and a reference that did not run.
    test pex.net_missing.$bc [list apply {{cell text} {
        set r [ref $cell]
        set p [odax::views::net_caps $text $cell]
        set net [lindex [odax::pex::signal_nets $cell] end]
        foreach src {P M K} {
            set d [dict create P $p M [dict get $r M] K [dict get $r K]]
            dict set d $src [dict remove [dict get $d $src] $net]
            set v [odax::pex::judge [odax::pex::signal_nets $cell] [dict get $d P] [dict get $d M] [dict get $d K] \
                       [odax::pex::spec cc_rel] [odax::pex::spec kpex_band]]
            must_fail $v "1 of * nets off: $net: not in $src"
        }
        set f [file join [odax::build tmp] pex_missing.$cell.spice]
        file delete $f
        must_fail [odax::pex::cell_verdict $cell $f $r] "missing input file*"
        must_fail [odax::pex::cell_verdict $cell [pex_of $cell] {error "kpex exited with code 1"}] "reference extraction failed: kpex*"
    }} $bc $pex]

    # An unreadable capacitor value of the netlist fails.
    test pex.garbled_netlist.$bc [list apply {{cell text} {
        set i [string first "\nC" $text]
        check {$i >= 0} "no capacitor card"
        set j [string first \n $text [expr {$i + 1}]]
        set line [string range $text [expr {$i + 1}] [expr {$j - 1}]]
        set bad [regsub {\S+$} $line {0.1xf}]
        set v [verdict_of_text $cell [string replace $text [expr {$i + 1}] [expr {$j - 1}] $bad] garbled]
        must_fail $v "unreadable capacitance value '0.1xf'"
    }} $bc $pex]
}

# Magic's extraction with `ext2spice cthresh 0.5` (every capacitor under
# 0.5 fF dropped), through the views step of a project copy: the gate fails
# on every drawn cell.
test pex.cthresh_0p5_copy_built {
    set d [project_copy pex_cthresh]
    apply_patch $d pex_cthresh_0p5.patch
    set pairs {}
    foreach c $::cells { lappend pairs $c [list -dir $d views $c] }
    set ::cthresh_dir $d
    set ::cthresh_runs [odax_cmds_side_by_side pex_cthresh $pairs 600]
}
foreach bc $cells {
    test pex.cthresh_0p5.$bc [list apply {{cell} {
        set r [dict get $::cthresh_runs $cell]
        if {[dict get $r rc] != 0} {
            # views itself refuses a netlist with no capacitor left
            check {[string match "*parasitic netlist of $cell has no capacitors*" [dict get $r out]]} "views on the copy failed: [dict get $r out]"
            return
        }
        set f [file join $::cthresh_dir build cells $cell ${cell}_pex.spice]
        set v [odax::pex::cell_verdict $cell $f [ref $cell]]
        must_fail $v "* nets off: *P/M * below *"
    }} $bc]
}

# The klayout-pex table reader: a garbled row, a missing header and a table
# with no capacitor fail; a missing kpex fails the command.
test pex.kpex_table_garbled {
    set csv [glob -directory [file join [odax::build pex] odax_ha_1 kpex out] */odax_ha_1_k25d_pex_netlist.csv]
    set text [odax::read_file [lindex $csv 0]]
    odax::pex::kpex_caps $text
    set lines [split [string trim $text] \n]
    must_raise { odax::pex::kpex_caps [join [lreplace $lines 1 1 "C1;A;B;0.0x1;"] \n] }
    must_raise { odax::pex::kpex_caps [join [lreplace $lines 1 1 "C1;A;0.01;"] \n] }
    must_raise { odax::pex::kpex_caps [join [lrange $lines 1 end] \n] }
    set m [must_raise { odax::pex::kpex_caps [lindex $lines 0] }]
    check {[string match "*no capacitor*" $m]} $m
}
test pex.kpex_missing {
    set r [odax_cmd -env [list ODAX_KPEX /nonexistent/kpex] pex odax_ha_1]
    one_line_error $r "*missing tool: kpex*"
}
test pex.usage {
    one_line_error [odax_cmd pex] "*usage*"
    one_line_error [odax_cmd pex nokit_cell] "*unknown cell*"
    one_line_error [odax_cmd pex odax_ha_1 -kit] "*-kit takes no cell*"
    one_line_error [odax_cmd pex odax_ha_1 -jobs 0] "*-jobs*"
}

# The assembly of the netlist with parasitics: a node of the R+C netlist
# on no net of the C netlist, and a net of the C netlist with no node,
# fail; the totals of each net are the C netlist's.
test pex.assemble_guards {
    set rc ".subckt c A VSS\nR0 A A.t0 1\nR1 A.t0 Q.t0 1\nC0 A.t0 VSS 0.1f\n.ends\n"
    set cc ".subckt c A VSS\nC0 A VSS 0.3f\n.ends\n"
    set m [must_raise { odax::views::pex_assemble $rc $cc c }]
    check {[string match "*node Q.t0*on no net*" $m]} $m
    set cc2 ".subckt c A VSS\nC0 A VSS 0.3f\nC1 A B 0.2f\nC2 B VSS 0.1f\n.ends\n"
    set rc2 ".subckt c A VSS\nR0 A A.t0 1\nC0 A.t0 VSS 0.1f\n.ends\n"
    set m [must_raise { odax::views::pex_assemble $rc2 $cc2 c }]
    check {[string match "*net B*has no node*" $m]} $m
    # the R+C netlist's doubled capacitors are dropped, the C netlist's kept
    set rc3 ".subckt c A B VSS\nR0 A A.t0 1\nR1 B B.t0 1\nC0 A B 0.2f\nC1 A.t0 VSS 0.5f\nC2 A VSS 0.4f\nC3 B.t0 VSS 0.3f\n.ends\n"
    set cc3 ".subckt c A B VSS\nC0 A B 0.2f\nC1 A VSS 0.4f\nC2 B VSS 0.1f\n.ends\n"
    set t [odax::views::pex_assemble $rc3 $cc3 c]
    set n [odax::views::net_caps $t c]
    check {abs([dict get $n A] - 0.6) < 1e-9 && abs([dict get $n B] - 0.3) < 1e-9} "totals $n"
    check {[regexp -all -line {^R} $t] == 2} "resistors lost: $t"
}

# Magic writes the capacitors of one extraction in an order, each with its
# nodes in an order, that changes from run to run (two views runs of one
# layout gave the same capacitors in different orders); the netlist with
# parasitics must not change with it.  For every drawn cell: its two
# netlists from views with every capacitor card's nodes swapped and the
# cards in reverse order (and, a second time, in a fixed shuffle: expr
# srand 7) assemble to the same text as the netlists as written.
proc shuffle_caps {text mode} {
    set caps {}; set idx {}
    set lines [split $text \n]
    set i 0
    foreach line $lines {
        if {[regexp {^(C\S*)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> n a b rest]} {
            lappend caps "$n $b $a $rest"; lappend idx $i
        }
        incr i
    }
    if {$mode eq "reverse"} {
        set caps [lreverse $caps]
    } else {
        expr {srand(7)}
        set keyed [lmap c $caps {list [expr {rand()}] $c}]
        set caps [lmap k [lsort -real -index 0 $keyed] {lindex $k 1}]
    }
    foreach i $idx c $caps { lset lines $i $c }
    return [join $lines \n]
}
foreach bc $cells {
    test pex.assemble_order_free.$bc [list apply {{cell} {
        set d [file join $::t::root build cells $cell]
        set rc [odax::read_file [file join $d ${cell}_pex_rc.spice]]
        set cc [odax::read_file [file join $d ${cell}_pex_cc.spice]]
        set t0 [odax::views::pex_assemble $rc $cc $cell]
        check {$t0 eq [odax::read_file [file join $d ${cell}_pex.spice]]} "the assembled netlist is not the one views wrote"
        foreach mode {reverse shuffle} {
            set rc1 [shuffle_caps $rc $mode]
            set cc1 [shuffle_caps $cc $mode]
            check {$rc1 ne $rc && $cc1 ne $cc} "$mode: the shuffle changed nothing"
            set t1 [odax::views::pex_assemble $rc1 $cc1 $cell]
            check {$t1 eq $t0} "$mode: the capacitors in another order give another netlist"
        }
    }} $bc]
}

# The kit band, measured again on the specification's kit cells.
test pex.kit_band_measured {
    set r [odax_cmd pex -kit]
    check {[dict get $r rc] == 0} "pex -kit failed: [dict get $r err] [dict get $r out]"
    check {[regexp -line {^pex kit band: PASS: } [dict get $r out]]} [dict get $r out]
}

# The band's ends: the least ratio rounded down and the greatest rounded
# up must be the recorded ends; ratios just past either end, or short of
# it by 0.01, fail, with the ratios given in both orders.
test pex.kit_band_ends {
    set band {1.11 1.64}
    foreach order {increasing decreasing} {
        foreach {rs want} {
            {1.1174 1.30 1.6385} PASS
            {1.1099 1.30 1.6385} FAIL
            {1.1174 1.30 1.6401} FAIL
            {1.1201 1.30 1.6385} FAIL
            {1.1174 1.30 1.6299} FAIL
        } {
            if {$order eq "decreasing"} { set rs [lreverse $rs] }
            set v [odax::pex::band_verdict $rs $band]
            check {[dict get $v verdict] eq $want} "$rs: [dict get $v detail]"
        }
    }
    check {[dict get [odax::pex::band_verdict {} $band] verdict] eq "FAIL"} "no ratio passed"
}
