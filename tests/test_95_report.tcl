# The spine report: its procs on planted inputs, and docs/spine.md equal to
# a report regenerated from the committed files.
source [file join $::t::root tcl odax report.tcl]

test report.eval_bool {
    check {[odax::report::eval_bool {!A&B} {A 0 B 1}] == 1}
    check {[odax::report::eval_bool {!A&B} {A 1 B 1}] == 0}
    check {[odax::report::eval_bool {(A^B)} {A 1 B 0}] == 1}
    check {[odax::report::eval_bool {A*B+!A} {A 0 B 0}] == 1}
    check {[odax::report::eval_bool {A1&A} {A1 1 A 0}] == 0}
    must_raise {odax::report::eval_bool {A&C} {A 1 B 1}}
    must_raise {odax::report::eval_bool {A'} {A 1}}
    must_raise {odax::report::eval_bool {A % B} {A 1 B 1}}
}

# worst = greatest, on unequal inputs in both orders
test report.worst_is_greatest_both_orders {
    set a {{x 0.10} {y 0.30} {z 0.20}}
    check {[lindex [odax::report::worst $a] 0] eq "y"}
    check {[lindex [odax::report::worst [lreverse $a]] 0] eq "y"}
    check {[lindex [odax::report::worst {{p 0.2} {q 0.1}}] 0] eq "p"}
    check {[lindex [odax::report::worst {{q 0.1} {p 0.2}}] 0] eq "p"}
    must_raise {odax::report::worst {}}
}

test report.table_point_must_be_on_axes {
    set t {index_1 {0.1 0.2} index_2 {1 2} values {{1 2} {3 4}}}
    check {[odax::libparse::at $t 0.2 1] == 3}
    check {[odax::libparse::at $t 0.1 2] == 2}
    must_raise {odax::libparse::at $t 0.15 1}
}

test report.liberty_parser_rejects_garbled {
    set ok {library (x) { cell (c) { area : 1.0; pin (A) { direction : input; } } }}
    odax::libparse::parse $ok
    # cut short: a group left open
    must_raise {odax::libparse::parse [string range $ok 0 end-2]}
    # a simple attribute without its colon
    must_raise {odax::libparse::parse [string map {"area :" "area"} $ok]}
    # a table value that is not a number
    set t [lindex [odax::libparse::parse {t (a) { values ("1, x"); }}] 0]
    must_raise {odax::libparse::table $t}
}

test report.docs_match_committed_files {
    set doc [file join $::t::root docs spine.md]
    check {[file isfile $doc]} "docs/spine.md is missing"
    set tmp [file join [odax::build tmp] spine.md]
    set r [odax_cmd report odax_ha_1 -out $tmp]
    check {[dict get $r rc] == 0} "report failed: [dict get $r err]"
    # the line naming the commit differs from run to run; the figures must not
    set strip {apply {{f} {
        set out {}
        foreach l [split [odax::read_file $f] \n] {
            if {[string match "Made by *" $l]} continue
            lappend out $l
        }
        join $out \n
    }}}
    check {[{*}$strip $doc] eq [{*}$strip $tmp]} "docs/spine.md differs from a report made from the committed files"
}
