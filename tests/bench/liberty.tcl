# A small Liberty reader for the independent bench (tests/bench).  Written
# apart from the characteriser (tcl/odax/char.tcl, tcl/odax/liberty.tcl):
# it shares no code with them.  It reads the whole file into a tree of groups
# and fails (bench::fail) on anything it cannot parse: an unknown character,
# an unterminated string or comment, a brace out of place, a missing ';'.
#
# A group is a dict:
#   type  group type (library, cell, pin, timing, ...)
#   args  list of the words in its parentheses
#   attrs list of {name value} pairs (simple attributes, in file order)
#   cplx  list of {name args} pairs (complex attributes: index_1 (...); )
#   kids  list of sub-groups
namespace eval bench {}
namespace eval bench::lib {}

proc bench::fail {msg} {
    return -code error -errorcode {BENCH FAIL} "bench: $msg"
}

# Tokens: {kind text line}; kinds: word string punct.
proc bench::lib::tokens {text} {
    set toks {}
    set i 0
    set n [string length $text]
    set line 1
    while {$i < $n} {
        set c [string index $text $i]
        if {$c eq "\n"} { incr line; incr i; continue }
        if {[string is space $c]} { incr i; continue }
        if {$c eq "\\"} {
            # line continuation: a backslash, optional blanks, a newline
            if {[regexp -start $i -indices {\\[ \t\r]*\n} $text r] && [lindex $r 0] == $i} {
                set i [expr {[lindex $r 1] + 1}]
                incr line
                continue
            }
            bench::fail "liberty: stray backslash at line $line"
        }
        if {$c eq "/" && [string index $text [expr {$i + 1}]] eq "*"} {
            set e [string first "*/" $text [expr {$i + 2}]]
            if {$e < 0} { bench::fail "liberty: unterminated comment at line $line" }
            incr line [regexp -all {\n} [string range $text $i $e]]
            set i [expr {$e + 2}]
            continue
        }
        if {$c eq "/" && [string index $text [expr {$i + 1}]] eq "/"} {
            set e [string first "\n" $text $i]
            if {$e < 0} { set e $n }
            set i $e
            continue
        }
        if {$c eq "\""} {
            set e [string first "\"" $text [expr {$i + 1}]]
            if {$e < 0} { bench::fail "liberty: unterminated string at line $line" }
            set s [string range $text [expr {$i + 1}] [expr {$e - 1}]]
            # a quoted string may span a line continuation
            regsub -all {\\[ \t\r]*\n} $s {} s
            lappend toks [list string $s $line]
            incr line [regexp -all {\n} [string range $text $i $e]]
            set i [expr {$e + 1}]
            continue
        }
        if {[string first $c "{}():;,"] >= 0} {
            lappend toks [list punct $c $line]
            incr i
            continue
        }
        if {[regexp -start $i -indices {[A-Za-z0-9_.+\-!&|^*'\[\]<>=$]+} $text r] && [lindex $r 0] == $i} {
            lappend toks [list word [string range $text $i [lindex $r 1]] $line]
            set i [expr {[lindex $r 1] + 1}]
            continue
        }
        bench::fail "liberty: unexpected character '$c' at line $line"
    }
    return $toks
}

# Parses Liberty text into the tree of its one top group (library).
proc bench::lib::parse {text} {
    variable T [bench::lib::tokens $text]
    variable P 0
    set g [bench::lib::group]
    if {$P != [llength $T]} {
        bench::fail "liberty: text after the library group at line [lindex $T $P 2]"
    }
    if {[dict get $g type] ne "library"} {
        bench::fail "liberty: top group is '[dict get $g type]', not library"
    }
    return $g
}

proc bench::lib::peek {{k 0}} {
    variable T
    variable P
    return [lindex $T [expr {$P + $k}]]
}

proc bench::lib::next {} {
    variable T
    variable P
    if {$P >= [llength $T]} { bench::fail "liberty: unexpected end of file" }
    set t [lindex $T $P]
    incr P
    return $t
}

proc bench::lib::expect {text} {
    set t [bench::lib::next]
    if {[lindex $t 0] ne "punct" || [lindex $t 1] ne $text} {
        bench::fail "liberty: expected '$text' but found '[lindex $t 1]' at line [lindex $t 2]"
    }
}

proc bench::lib::name {} {
    set t [bench::lib::next]
    if {[lindex $t 0] ne "word"} {
        bench::fail "liberty: expected a name but found '[lindex $t 1]' at line [lindex $t 2]"
    }
    return [lindex $t 1]
}

# ( a, b, ... ) -> list
proc bench::lib::arglist {} {
    bench::lib::expect "("
    set out {}
    set t [bench::lib::peek]
    if {[lindex $t 0] eq "punct" && [lindex $t 1] eq ")"} {
        bench::lib::next
        return $out
    }
    while 1 {
        set t [bench::lib::next]
        if {[lindex $t 0] ni {word string}} {
            bench::fail "liberty: expected a value but found '[lindex $t 1]' at line [lindex $t 2]"
        }
        lappend out [lindex $t 1]
        set t [bench::lib::next]
        if {[lindex $t 0] eq "punct" && [lindex $t 1] eq ","} { continue }
        if {[lindex $t 0] eq "punct" && [lindex $t 1] eq ")"} { break }
        bench::fail "liberty: expected ',' or ')' but found '[lindex $t 1]' at line [lindex $t 2]"
    }
    return $out
}

proc bench::lib::group {} {
    set type [bench::lib::name]
    set args [bench::lib::arglist]
    bench::lib::expect "\{"
    set g [dict create type $type args $args attrs {} cplx {} kids {}]
    while 1 {
        set t [bench::lib::peek]
        if {$t eq ""} { bench::fail "liberty: group $type ($args) is not closed" }
        if {[lindex $t 0] eq "punct" && [lindex $t 1] eq "\}"} {
            bench::lib::next
            break
        }
        set nm [bench::lib::name]
        set t [bench::lib::peek]
        if {[lindex $t 0] eq "punct" && [lindex $t 1] eq ":"} {
            bench::lib::next
            set v [bench::lib::next]
            if {[lindex $v 0] ni {word string}} {
                bench::fail "liberty: attribute $nm has no value at line [lindex $v 2]"
            }
            bench::lib::expect ";"
            dict lappend g attrs [list $nm [lindex $v 1]]
        } elseif {[lindex $t 0] eq "punct" && [lindex $t 1] eq "("} {
            # a complex attribute ends with a semicolon, a group goes on with a brace
            variable P
            set save $P
            set a [bench::lib::arglist]
            set t2 [bench::lib::peek]
            if {[lindex $t2 0] eq "punct" && [lindex $t2 1] eq ";"} {
                bench::lib::next
                dict lappend g cplx [list $nm $a]
            } elseif {[lindex $t2 0] eq "punct" && [lindex $t2 1] eq "\{"} {
                set P [expr {$save - 1}]
                dict lappend g kids [bench::lib::group]
            } else {
                bench::fail "liberty: expected ';' or '\{' after $nm (...) at line [lindex $t2 2]"
            }
        } else {
            bench::fail "liberty: expected ':' or '(' after $nm at line [lindex $t 2]"
        }
    }
    return $g
}

proc bench::lib::load {path} {
    if {![file isfile $path]} { bench::fail "missing Liberty file: $path" }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return [bench::lib::parse $text]
}

# Value of a simple attribute; exactly one must exist.
proc bench::lib::attr {g name} {
    set vals {}
    foreach a [dict get $g attrs] {
        if {[lindex $a 0] eq $name} { lappend vals [lindex $a 1] }
    }
    if {[llength $vals] != 1} {
        bench::fail "liberty: [dict get $g type] ([dict get $g args]) has [llength $vals] '$name' attributes, expected 1"
    }
    return [lindex $vals 0]
}

proc bench::lib::has_attr {g name} {
    foreach a [dict get $g attrs] {
        if {[lindex $a 0] eq $name} { return 1 }
    }
    return 0
}

# A number attribute.
proc bench::lib::num {g name} {
    set v [bench::lib::attr $g $name]
    if {![string is double -strict $v]} {
        bench::fail "liberty: [dict get $g type] ([dict get $g args]) $name is not a number: '$v'"
    }
    return $v
}

proc bench::lib::cplx {g name} {
    set vals {}
    foreach a [dict get $g cplx] {
        if {[lindex $a 0] eq $name} { lappend vals [lindex $a 1] }
    }
    if {[llength $vals] != 1} {
        bench::fail "liberty: [dict get $g type] ([dict get $g args]) has [llength $vals] '$name' entries, expected 1"
    }
    return [lindex $vals 0]
}

proc bench::lib::kids {g type args} {
    set out {}
    foreach k [dict get $g kids] {
        if {[dict get $k type] ne $type} { continue }
        if {[llength $args] && [dict get $k args] ne [lindex $args 0]} { continue }
        lappend out $k
    }
    return $out
}

# Exactly one sub-group of a type (and name).
proc bench::lib::kid {g type args} {
    set k [bench::lib::kids $g $type {*}$args]
    if {[llength $k] != 1} {
        bench::fail "liberty: [dict get $g type] ([dict get $g args]) has [llength $k] '$type [join $args]' groups, expected 1"
    }
    return [lindex $k 0]
}

proc bench::lib::cell {lib name} {
    return [bench::lib::kid $lib cell $name]
}

# Numbers from Liberty's comma-separated strings: "0.1, 0.2".
proc bench::lib::numbers {strings what} {
    set out {}
    foreach s $strings {
        foreach x [split $s ,] {
            set x [string trim $x]
            if {![string is double -strict $x]} {
                bench::fail "liberty: $what holds a non-number '$x'"
            }
            lappend out $x
        }
    }
    return $out
}

# A lookup table group (cell_rise, rise_power, ...) as a dict: slews, loads,
# values (a list of rows, one per slew, each a list over loads).  The axes'
# meaning is read from the library's lu_table_template / power_lut_template
# named by the group; index_N in the group overrides the template's.
proc bench::lib::table {lib g} {
    set what "[dict get $g type] ([dict get $g args])"
    set tname [lindex [dict get $g args] 0]
    set tmpl {}
    foreach ty {lu_table_template power_lut_template} {
        foreach k [bench::lib::kids $lib $ty $tname] { lappend tmpl $k }
    }
    if {[llength $tmpl] != 1} {
        bench::fail "liberty: $what names template '$tname', found [llength $tmpl] such templates"
    }
    set tmpl [lindex $tmpl 0]
    set vars {}
    set idx {}
    foreach n {1 2} {
        if {![bench::lib::has_attr $tmpl variable_$n]} { break }
        lappend vars [bench::lib::attr $tmpl variable_$n]
        set src $g
        if {![llength [lsearch -all -index 0 [dict get $g cplx] index_$n]]} { set src $tmpl }
        lappend idx [bench::lib::numbers [bench::lib::cplx $src index_$n] "$what index_$n"]
    }
    if {[llength $vars] != 2} {
        bench::fail "liberty: $what: template '$tname' is not two-dimensional"
    }
    set flat [bench::lib::numbers [bench::lib::cplx $g values] "$what values"]
    set n1 [llength [lindex $idx 0]]
    set n2 [llength [lindex $idx 1]]
    if {[llength $flat] != $n1 * $n2} {
        bench::fail "liberty: $what has [llength $flat] values, its axes give $n1 x $n2"
    }
    set rows {}
    for {set i 0} {$i < $n1} {incr i} {
        lappend rows [lrange $flat [expr {$i * $n2}] [expr {$i * $n2 + $n2 - 1}]]
    }
    # normalise to rows over input slew, columns over output load
    # power templates name the slew axis input_transition_time
    set slewvars {input_net_transition input_transition_time}
    set loadvar total_output_net_capacitance
    if {[lindex $vars 0] in $slewvars && [lindex $vars 1] eq $loadvar} {
        return [dict create slews [lindex $idx 0] loads [lindex $idx 1] values $rows]
    }
    if {[lindex $vars 0] eq $loadvar && [lindex $vars 1] in $slewvars} {
        set t {}
        for {set j 0} {$j < $n2} {incr j} {
            set r {}
            foreach row $rows { lappend r [lindex $row $j] }
            lappend t $r
        }
        return [dict create slews [lindex $idx 1] loads [lindex $idx 0] values $t]
    }
    bench::fail "liberty: $what: template variables '$vars' are not an input slew and total_output_net_capacitance"
}

# A table over the input slew alone (the internal_power of an input edge
# that switches no output: a template of one index, input_net_transition or
# input_transition_time) as a dict: slews, values (one per slew).  A
# template of two indexes, a values list of another length or more than one
# row fails.
proc bench::lib::table1 {lib g} {
    set what "[dict get $g type] ([dict get $g args])"
    set tname [lindex [dict get $g args] 0]
    set tmpl {}
    foreach ty {lu_table_template power_lut_template} {
        foreach k [bench::lib::kids $lib $ty $tname] { lappend tmpl $k }
    }
    if {[llength $tmpl] != 1} {
        bench::fail "liberty: $what names template '$tname', found [llength $tmpl] such templates"
    }
    set tmpl [lindex $tmpl 0]
    if {[bench::lib::has_attr $tmpl variable_2]} {
        bench::fail "liberty: $what: template '$tname' has two indexes, one (the input slew) expected"
    }
    set v1 [bench::lib::attr $tmpl variable_1]
    if {$v1 ni {input_net_transition input_transition_time}} {
        bench::fail "liberty: $what: template variable '$v1' is not an input slew"
    }
    set src $g
    if {![llength [lsearch -all -index 0 [dict get $g cplx] index_1]]} { set src $tmpl }
    set idx [bench::lib::numbers [bench::lib::cplx $src index_1] "$what index_1"]
    set rows [bench::lib::cplx $g values]
    if {[llength $rows] != 1} {
        bench::fail "liberty: $what has [llength $rows] rows of values, one expected"
    }
    set vals [bench::lib::numbers $rows "$what values"]
    if {[llength $vals] != [llength $idx]} {
        bench::fail "liberty: $what has [llength $vals] values, its axis gives [llength $idx]"
    }
    return [dict create slews $idx values $vals]
}

# Value of a one-index table at a slew on its axis (within 1e-9).
proc bench::lib::at1 {tab slew} {
    set i [bench::lib::axis_index [dict get $tab slews] $slew]
    if {$i < 0} { bench::fail "liberty: slew $slew is not on the table's axis" }
    return [lindex [dict get $tab values] $i]
}

# Value of a table at a point that lies on its axes (within 1e-9).
proc bench::lib::at {tab slew load} {
    set i [bench::lib::axis_index [dict get $tab slews] $slew]
    set j [bench::lib::axis_index [dict get $tab loads] $load]
    if {$i < 0 || $j < 0} {
        bench::fail "liberty: point slew $slew load $load is not on the table's axes"
    }
    return [lindex [dict get $tab values] $i $j]
}

proc bench::lib::axis_index {axis v} {
    set k 0
    foreach a $axis {
        if {abs($a - $v) <= 1e-9 * max(1.0, abs($v))} { return $k }
        incr k
    }
    return -1
}

# ---------------------------------------------------------------------------
# Liberty boolean expressions (function, when): ! and ' for not, & * and a
# blank for and, | + for or, ^ for xor, parentheses, 0 and 1.  Evaluated over
# a dict name -> 0/1; an unknown name or a stray character fails.
namespace eval bench::bool {}

proc bench::bool::eval {text values} {
    set toks {}
    set s [string trim $text]
    while {$s ne ""} {
        if {[regexp {\A\s+(.*)\Z} $s -> s]} { continue }
        if {[regexp {\A([!'&*|+^()])(.*)\Z} $s -> op s]} {
            lappend toks $op
            continue
        }
        if {[regexp {\A([A-Za-z_][A-Za-z0-9_]*|[01])(.*)\Z} $s -> w s]} {
            lappend toks $w
            continue
        }
        bench::fail "boolean expression '$text': cannot read '$s'"
    }
    variable tk $toks
    variable at 0
    variable vals $values
    variable src $text
    set v [bench::bool::orx]
    if {$at != [llength $tk]} {
        bench::fail "boolean expression '$text': trailing '[lrange $tk $at end]'"
    }
    return $v
}

proc bench::bool::orx {} {
    variable tk
    variable at
    set v [bench::bool::xorx]
    while {[lindex $tk $at] in {| +}} {
        incr at
        set v [expr {$v | [bench::bool::xorx]}]
    }
    return $v
}

proc bench::bool::xorx {} {
    variable tk
    variable at
    set v [bench::bool::andx]
    while {[lindex $tk $at] eq "^"} {
        incr at
        set v [expr {$v ^ [bench::bool::andx]}]
    }
    return $v
}

proc bench::bool::andx {} {
    variable tk
    variable at
    set v [bench::bool::unary]
    while 1 {
        set t [lindex $tk $at]
        if {$t in {& *}} {
            incr at
            set v [expr {$v & [bench::bool::unary]}]
        } elseif {$t eq "(" || $t eq "!" || [regexp {^[A-Za-z_01]} $t]} {
            # juxtaposition is AND
            set v [expr {$v & [bench::bool::unary]}]
        } else {
            break
        }
    }
    return $v
}

proc bench::bool::unary {} {
    variable tk
    variable at
    variable vals
    variable src
    set t [lindex $tk $at]
    if {$t eq "!"} {
        incr at
        set v [expr {1 - [bench::bool::unary]}]
    } elseif {$t eq "("} {
        incr at
        set v [bench::bool::orx]
        if {[lindex $tk $at] ne ")"} { bench::fail "boolean expression '$src': missing ')'" }
        incr at
    } elseif {$t in {0 1}} {
        incr at
        set v $t
    } elseif {[regexp {^[A-Za-z_]} $t]} {
        incr at
        if {![dict exists $vals $t]} { bench::fail "boolean expression '$src': unknown name $t" }
        set v [dict get $vals $t]
    } else {
        bench::fail "boolean expression '$src': unexpected '$t'"
    }
    while {[lindex $tk $at] eq "'"} {
        incr at
        set v [expr {1 - $v}]
    }
    return $v
}

# Names used in an expression.
proc bench::bool::names {text} {
    set out {}
    foreach w [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $text] {
        if {$w ni $out} { lappend out $w }
    }
    return $out
}

# ---------------------------------------------------------------------------
# Writes a tree back as Liberty text (for planted copies made in tests).
proc bench::lib::write {g {ind ""}} {
    set q [list apply {{v} {
        if {[regexp {^[A-Za-z0-9_.+\-]+$} $v]} { return $v }
        return "\"$v\""
    }}]
    set args [lmap a [dict get $g args] {{*}$q $a}]
    set t "$ind[dict get $g type] ([join $args {, }]) \{\n"
    foreach a [dict get $g attrs] {
        append t "$ind  [lindex $a 0] : [{*}$q [lindex $a 1]];\n"
    }
    foreach a [dict get $g cplx] {
        set vs [lmap v [lindex $a 1] {string cat \" $v \"}]
        append t "$ind  [lindex $a 0] ([join $vs {, }]);\n"
    }
    foreach k [dict get $g kids] {
        append t [bench::lib::write $k "$ind  "]
    }
    append t "$ind\}\n"
    return $t
}

# Path-based edits of a tree.  A path is a list of steps, each {type args}
# or {type args n} (the n-th such group, from 0), from the library group.
proc bench::lib::get {g path} {
    foreach step $path {
        set g [bench::lib::step $g $step]
    }
    return $g
}

proc bench::lib::step {g step} {
    lassign $step type args n
    if {$n eq ""} { set n 0 }
    set k [bench::lib::kids $g $type {*}[expr {$args eq "*" ? {} : [list $args]}]]
    if {$n >= [llength $k]} { bench::fail "liberty edit: no group $step" }
    return [lindex $k $n]
}

# Replaces the group at path with [{*}$cmd $group] (a command prefix that
# returns the new group).
proc bench::lib::edit {tree path cmd} {
    if {![llength $path]} {
        return [{*}$cmd $tree]
    }
    set step [lindex $path 0]
    lassign $step type args n
    if {$n eq ""} { set n 0 }
    set kids [dict get $tree kids]
    set seen -1
    set i 0
    foreach k $kids {
        if {[dict get $k type] eq $type && ($args eq "*" || [dict get $k args] eq $args)} {
            incr seen
            if {$seen == $n} {
                set new [bench::lib::edit $k [lrange $path 1 end] $cmd]
                dict set tree kids [lreplace $kids $i $i $new]
                return $tree
            }
        }
        incr i
    }
    bench::fail "liberty edit: no group $step"
}

# Sets a simple attribute of a group (which must have it).
proc bench::lib::set_attr {name value g} {
    set out {}
    set n 0
    foreach a [dict get $g attrs] {
        if {[lindex $a 0] eq $name} { set a [list $name $value]; incr n }
        lappend out $a
    }
    if {$n != 1} { bench::fail "liberty edit: $n '$name' attributes" }
    dict set g attrs $out
    return $g
}

# Multiplies the value of a table group at (slew, load) by f (the table's
# own axes; the template's variables decide which index is the slew).
proc bench::lib::scale_point {lib slew load f g} {
    set tab [bench::lib::table $lib $g]
    set i [bench::lib::axis_index [dict get $tab slews] $slew]
    set j [bench::lib::axis_index [dict get $tab loads] $load]
    if {$i < 0 || $j < 0} { bench::fail "liberty edit: point not on the axes" }
    set n2 [llength [dict get $tab loads]]
    set flat [bench::lib::numbers [bench::lib::cplx $g values] values]
    # find the storage order from the template
    set tname [lindex [dict get $g args] 0]
    set tm {}
    foreach ty {lu_table_template power_lut_template} { lappend tm {*}[bench::lib::kids $lib $ty $tname] }
    set v1 [bench::lib::attr [lindex $tm 0] variable_1]
    if {$v1 eq "total_output_net_capacitance"} {
        set n1 [llength [dict get $tab slews]]
        set idx [expr {$j * $n1 + $i}]
    } else {
        set idx [expr {$i * $n2 + $j}]
    }
    lset flat $idx [expr {[lindex $flat $idx] * $f}]
    set rows {}
    set per [expr {$v1 eq "total_output_net_capacitance" ? [llength [dict get $tab slews]] : $n2}]
    for {set k 0} {$k < [llength $flat]} {incr k $per} {
        lappend rows [join [lrange $flat $k [expr {$k + $per - 1}]] {, }]
    }
    set cp {}
    foreach a [dict get $g cplx] {
        if {[lindex $a 0] eq "values"} { set a [list values $rows] }
        lappend cp $a
    }
    dict set g cplx $cp
    return $g
}
