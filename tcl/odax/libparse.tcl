# A small generic Liberty reader (used for the kit's Liberty files and ours
# by the report step).  Parse result: a group is a list
#   {group TYPE ARGS BODY}
# and BODY a list of items, each one of
#   {attr NAME VALUE}          simple attribute  name : value ;
#   {cattr NAME ARGS}          complex attribute name (a, b) ;
#   {group TYPE ARGS BODY}     nested group      type (args) { ... }
# Strings lose their quotes.  Any token the grammar does not expect raises an
# error naming the position: a garbled file is never read as a partial one.
namespace eval odax::libparse {}

proc odax::libparse::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set toks {}
    set re {\s*("([^"]*)"|[{}();:,]|[^\s{}();:,"]+)}
    set pos 0
    set n [string length $text]
    while {$pos < $n} {
        if {![regexp -start $pos -indices -- $re $text all tok str]} {
            if {[string trim [string range $text $pos end]] ne ""} {
                error "liberty: cannot read text at offset $pos"
            }
            break
        }
        lassign $all a b
        if {$a != $pos} { error "liberty: stray text at offset $pos" }
        lassign $tok ta tb
        if {[lindex $str 0] >= 0 && [string index $text $ta] eq "\""} {
            lappend toks [list s [string range $text {*}$str]]
        } else {
            set t [string range $text $ta $tb]
            if {[string length $t] == 1 && [string first $t "\{\}();:,"] >= 0} {
                lappend toks [list p $t]
            } else {
                lappend toks [list w $t]
            }
        }
        set pos [expr {$b + 1}]
        # only white space left (found without copying the rest of the
        # text at each token, which made a long file slow to read)
        if {![regexp -start $pos {\S} $text]} { break }
    }
    return $toks
}

proc odax::libparse::parse {text} {
    variable T [tokens $text]
    variable i 0
    set items [body 1]
    if {$i < [llength $T]} { error "liberty: text after the last group" }
    return $items
}

proc odax::libparse::ispunct {t ch} {
    expr {[lindex $t 0] eq "p" && [lindex $t 1] eq $ch}
}

proc odax::libparse::peek {} {
    variable T; variable i
    return [lindex $T $i]
}

proc odax::libparse::next {} {
    variable T; variable i
    if {$i >= [llength $T]} { error "liberty: unexpected end of file" }
    set t [lindex $T $i]
    incr i
    return $t
}

proc odax::libparse::expect {p} {
    set t [next]
    if {![ispunct $t $p]} { error "liberty: expected '$p', found '[lindex $t 1]'" }
}

proc odax::libparse::body {top} {
    variable T; variable i
    set items {}
    while {1} {
        if {$i >= [llength $T]} {
            if {$top} { return $items }
            error "liberty: group not closed at end of file"
        }
        set t [peek]
        if {[ispunct $t \}]} {
            if {$top} { error "liberty: '\}' without a group" }
            next
            return $items
        }
        set name [next]
        if {[lindex $name 0] ne "w"} { error "liberty: expected a name, found '[lindex $name 1]'" }
        set name [lindex $name 1]
        set t [next]
        if {[ispunct $t :]} {
            set vals {}
            while {![ispunct [set v [next]] \;]} {
                if {[lindex $v 0] eq "p"} { error "liberty: bad value for $name" }
                lappend vals [lindex $v 1]
                if {[ispunct [peek] \}]} { break }
            }
            lappend items [list attr $name [join $vals " "]]
        } elseif {[ispunct $t (]} {
            set args {}
            while {![ispunct [set v [next]] )]} {
                if {[ispunct $v ,]} { continue }
                if {[lindex $v 0] eq "p"} { error "liberty: bad argument in $name" }
                lappend args [lindex $v 1]
            }
            set t [next]
            if {[ispunct $t \{]} {
                lappend items [list group $name $args [body 0]]
            } elseif {[ispunct $t \;]} {
                lappend items [list cattr $name $args]
            } else {
                error "liberty: expected '\{' or ';' after $name (...)"
            }
        } else {
            error "liberty: expected ':' or '(' after $name"
        }
    }
}

# The text of one cell group from a (possibly large) Liberty file, found by
# name and closed by brace matching: parsing a whole kit library is not needed.
proc odax::libparse::cell_text {text cell} {
    if {![regexp -indices "\\n\\s*cell\\s*\\(\\s*\"?$cell\"?\\s*\\)\\s*\[\{\]" $text m]} {
        error "liberty: no cell $cell"
    }
    set start [expr {[lindex $m 0] + 1}]
    set depth 0
    set n [string length $text]
    for {set k [lindex $m 1]} {$k < $n} {incr k} {
        set c [string index $text $k]
        if {$c eq "\{"} { incr depth } elseif {$c eq "\}"} {
            incr depth -1
            if {$depth == 0} { return [string range $text $start $k] }
        }
    }
    error "liberty: cell $cell not closed"
}

# Items of a body selected by kind and name/type.
proc odax::libparse::find {body kind name} {
    set out {}
    foreach it $body {
        if {[lindex $it 0] eq $kind && [lindex $it 1] eq $name} { lappend out $it }
    }
    return $out
}

proc odax::libparse::attr {body name} {
    set a [find $body attr $name]
    if {[llength $a] != 1} { error "liberty: [llength $a] attributes '$name' where one is expected" }
    return [lindex $a 0 2]
}

proc odax::libparse::has_attr {body name} {
    expr {[llength [find $body attr $name]] > 0}
}

# A 7x7 (or any) table group -> dict index_1, index_2, values (list of rows).
proc odax::libparse::table {group} {
    set body [lindex $group 3]
    set d {}
    foreach k {index_1 index_2} {
        set c [find $body cattr $k]
        if {[llength $c] == 1} {
            dict set d $k [string map {, " "} [lindex $c 0 2 0]]
        }
    }
    set v [find $body cattr values]
    if {[llength $v] != 1} { error "liberty: table [lindex $group 1] has no values" }
    set rows {}
    foreach r [lindex $v 0 2] {
        set row {}
        foreach x [split $r ,] {
            set x [string trim $x]
            if {![string is double -strict $x]} { error "liberty: value '$x' is not a number" }
            lappend row $x
        }
        lappend rows $row
    }
    dict set d values $rows
    return $d
}

# Value of a table at an exact index point (no interpolation: the point must
# be on both axes).
proc odax::libparse::at {tbl x1 x2} {
    set i1 -1; set i2 -1
    foreach v [dict get $tbl index_1] k [lsearch -all -glob [dict get $tbl index_1] *] {
        if {abs($v - $x1) < 1e-9} { set i1 $k }
    }
    foreach v [dict get $tbl index_2] k [lsearch -all -glob [dict get $tbl index_2] *] {
        if {abs($v - $x2) < 1e-9} { set i2 $k }
    }
    if {$i1 < 0 || $i2 < 0} { error "liberty: point ($x1, $x2) is not on the table's axes" }
    return [lindex [dict get $tbl values] $i1 $i2]
}

# Value of a one-index table (index_1 and one row of values, as the
# internal_power of an input edge that switches no output) at a point of its
# axis (no interpolation).
proc odax::libparse::at1 {tbl x1} {
    if {[dict exists $tbl index_2]} { error "liberty: the table has two indexes" }
    if {![dict exists $tbl index_1]} { error "liberty: the table has no index_1" }
    set rows [dict get $tbl values]
    if {[llength $rows] != 1 || [llength [lindex $rows 0]] != [llength [dict get $tbl index_1]]} {
        error "liberty: a one-index table of [llength [dict get $tbl index_1]] points has [llength $rows] rows of [llength [lindex $rows 0]]"
    }
    set i1 -1
    foreach v [dict get $tbl index_1] k [lsearch -all -glob [dict get $tbl index_1] *] {
        if {abs($v - $x1) < 1e-9} { set i1 $k }
    }
    if {$i1 < 0} { error "liberty: point $x1 is not on the table's axis" }
    return [lindex $rows 0 $i1]
}
