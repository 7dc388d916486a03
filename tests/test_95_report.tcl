# The datasheet step (`odax.tcl report <cell>`: tcl/odax/report.tcl and its
# bench tcl/odax/datasheet.tcl):
# - for every drawn cell, docs/<cell>.md against a fresh run of the step
#   (the cells' runs side by side), figure by figure: every line but the
#   one that names the command and commit equal as printed, each table
#   figure that differs named by its line, row and column; that line names
#   the command and a commit; on planted copies of each committed datasheet
#   made here (its first delay halved, one unit of that delay's last digit
#   up and down, the file cut, a table cell dropped, the "Made by" line
#   dropped or doubled, an empty and a missing file) the comparison fails,
#   and on a planted delay it names that figure alone;
# - for every drawn cell, the static current per input state and
#   temperature: every state, circuit and temperature of the specification
#   there, its greatest and mean rows recomputed here, the corner's own
#   temperature against char's bench in the same datasheet, a peer's
#   columns against the peer's own datasheet; in a scratch copy where
#   odax_fa_1 has a peer (odax_fapn_1's schematic standing in for its
#   netlist), the table against the static step (tcl/odax/static.tcl) for
#   each of the three circuits at one corner and temperature, the peer's
#   energies of input A's edges against the independent bench (tests/bench),
#   and odax_fa_1's and the kit-built's columns unchanged by the peer; each
#   comparison fails on planted copies (a factor of 2 each way, two states
#   swapped, rise and fall swapped, the least put for the greatest);
# - the specification's datasheet_peer on planted entries; a missing peer
#   netlist, a peer that is not drawn and a garbled peer netlist end to end;
#   the static session's results and log on planted files; the static
#   deck's states read back line by line; the greatest state on unequal
#   inputs in both orders;
# - the datasheet's delays of odax_ha_1 at each CI corner against its
#   Liberty files (through tcl/odax/liberty.tcl's arc reader, not the
#   step's own lib_figures),
#   and its kit-built delays against the kit's own Liberty tables of the
#   kit cell that drives each output from the cell's inputs alone, within
#   the specification's resim tolerance; the same comparison fails on
#   planted copies of the datasheet's figures (one delay doubled, one
#   halved, one row's rise and fall swapped), on each side; likewise the
#   cell's internal energy per input edge and leakage per input state
#   against its Liberty (a factor of 2 each way, an input's rise and fall
#   edges swapped, the least and greatest state swapped);
# - the step's own gate (simulated figures against the Liberty): each term
#   of each kind just past and just inside its limit, a figure on one side
#   only, one item off among several; end to end, a Liberty delay at the
#   report point halved in a copy makes the step fail;
# - missing inputs (netlist with parasitics, a Liberty file, the cell's
#   Liberty group, the kit's SPICE netlists) and bad arguments: one line on
#   stderr, exit 1, no datasheet written;
# - the kit_equivalent check on planted entries; odax_fa_1's kit-built
#   equivalent simulated by the bench settles at the specification's
#   function after every input edge, and a planted mis-wiring fails;
# - the greatest delay per arc on unequal inputs in both orders; the
#   Liberty reader on garbled text.
# lane: report 5 (tests/run.tcl: the files of a lane run one after another,
#   lanes side by side; here: `report` writes build/report)
source [file join $::t::root tcl odax report.tcl]

set cell odax_ha_1
set pex [file join $::t::root build cells $cell ${cell}_pex.spice]
set doc [file join $::t::root docs $cell.md]

# The delay tables of a datasheet's corner section: dict side (odax kit
# lib) -> {out in state} -> {rise ns fall ns}.  A section without rows,
# or a row that does not read, is an error.
proc doc_delays {text corner} {
    set at [string first "\n## $corner corner " $text]
    if {$at < 0} { error "datasheet has no $corner corner section" }
    set end [string first "\n## " $text [expr {$at + 1}]]
    if {$end < 0} { set end [string length $text] }
    set sec [string range $text $at $end]
    set out {}
    set n 0
    foreach l [split $sec \n] {
        if {![string match "| * -> *" $l]} { continue }
        set f [lmap c [lrange [split $l |] 1 end-1] {string trim $c}]
        if {[llength $f] != 8} { continue }
        if {![regexp {^(\S+) -> (\S+)$} [lindex $f 0] -> x o]} { error "cannot read row '$l'" }
        foreach side {odax kit lib} i {2 4 6} {
            foreach e {rise fall} j {0 1} {
                set v [lindex $f [expr {$i + $j}]]
                if {![string is double -strict $v]} { error "not a number in row '$l': '$v'" }
                dict set out $side [list $o $x [lindex $f 1]] $e $v
            }
        }
        incr n
    }
    if {!$n} { error "no delay rows in the $corner section" }
    return $out
}

# Liberty timing groups of a cell's output pin as dict {in when} -> {rise
# fall} at the report point; a group without `when` is left out where the
# same input has groups with one (the kit writes such a default besides
# its state groups), and is keyed `*` otherwise.
proc lib_delays {tree cell out} {
    set rs [odax::spec char report_slew]
    set rl [odax::spec char report_load]
    set arcs [odax::liberty::arcs $tree $cell $out]
    set withwhen {}
    foreach a $arcs { if {[dict get $a when] ne ""} { lappend withwhen [dict get $a related] } }
    set res {}
    foreach a $arcs {
        set x [dict get $a related]
        set w [dict get $a when]
        if {$w eq ""} {
            if {$x in $withwhen} { continue }
            set w *
        }
        dict set res [list $x $w] rise [odax::liberty::at [dict get $a cell_rise] $rs $rl]
        dict set res [list $x $w] fall [odax::liberty::at [dict get $a cell_fall] $rs $rl]
    }
    return $res
}

# A kit cell's group from the kit's Liberty file of a corner, as a tree
# that odax::liberty reads (the whole kit library is large).
proc kit_tree {corner kc} {
    set f [file join [odax::pdk] libs.ref sg13g2_stdcell lib sg13g2_stdcell_[odax::libname $corner].lib]
    set txt [odax::read_file $f]
    return [odax::liberty::parse_text "library (kit) \{ [odax::libparse::cell_text $txt $kc] \}" $f]
}

# Misfits of datasheet delays against reference delays: a list of keys
# {out in state edge}; the limit is the larger of resim_rel of the
# reference and resim_abs_ns.  ref: dict {out in state} -> {rise fall}.
proc misfits {doc ref} {
    set rel [odax::spec tolerance resim_rel]
    set abs [odax::spec tolerance resim_abs_ns]
    set bad {}
    dict for {k v} $doc {
        if {![dict exists $ref $k]} { lappend bad [concat $k missing]; continue }
        foreach e {rise fall} {
            set r [dict get $ref $k $e]
            if {abs([dict get $v $e] - $r) > max($rel * abs($r), $abs)} { lappend bad [concat $k $e] }
        }
    }
    return $bad
}

# The odax cell's Liberty delays keyed as the datasheet's rows: a group
# without `when` takes the datasheet's one state of that input and output.
proc odax_ref {corner docd} {
    set tree [odax::liberty::read [file join $::t::root lib odax_[odax::libname $corner].lib]]
    set ref {}
    foreach o [dict get [odax::spec cells $::cell] outputs] {
        dict for {xw v} [lib_delays $tree $::cell $o] {
            lassign $xw x w
            if {$w eq "*"} {
                set ks [lsearch -all -inline -glob [dict keys $docd] [list $o $x *]]
                if {[llength $ks] != 1} { error "$x -> $o: no when in the Liberty, [llength $ks] rows in the datasheet" }
                set w [lindex $ks 0 2]
            }
            dict set ref [list $o $x $w] $v
        }
    }
    return $ref
}

# The kit's Liberty delays for each datasheet row whose output is driven by
# one kit cell from the cell's inputs alone (from the specification's
# kit_equivalent): the kit pin wired to the row's input, the row's state
# in the kit cell's pin names.
proc kit_ref {corner docd} {
    set eq [odax::spec kit_equivalent $::cell]
    set ins [dict get [odax::spec cells $::cell] inputs]
    set ref {}
    dict for {inst d} $eq {
        lassign $d kc map
        set pinof {}
        set out ""
        dict for {p n} $map {
            if {$n in $ins} { dict set pinof $n $p } elseif {$n in [dict get [odax::spec cells $::cell] outputs]} { set out [list $p $n] }
        }
        if {$out eq "" || [dict size $pinof] + 1 != [dict size $map]} { continue }
        lassign $out kout o
        set kd [lib_delays [kit_tree $corner $kc] $kc $kout]
        dict for {k v} $docd {
            lassign $k ko x st
            if {$ko ne $o} { continue }
            set kst {}
            foreach t [split $st &] {
                set neg [string match !* $t]
                dict set kst [dict get $pinof [string trimleft $t !]] [expr {!$neg}]
            }
            set hit ""
            dict for {xw kv} $kd {
                lassign $xw kx w
                if {$kx ne [dict get $pinof $x]} { continue }
                if {$w eq "*" || [odax::char::when_state $w] eq $kst} { set hit $kv }
            }
            if {$hit eq ""} { error "kit $kc: no arc for the datasheet row $k" }
            dict set ref $k $hit
        }
    }
    if {![dict size $ref]} { error "no output of the kit-built equivalent is one kit cell's" }
    return $ref
}

# Planted copies of a delay dict.
proc scaled {d k e f} { dict set d $k $e [expr {[dict get $d $k $e] * $f}]; return $d }
proc swapped {d k} {
    set r [dict get $d $k rise]
    dict set d $k rise [dict get $d $k fall]
    dict set d $k fall $r
    return $d
}

# The comparison passes on the datasheet's figures and fails on each plant
# (doubled, halved, rise and fall swapped), naming the planted entry.
proc planted_fail {docd ref what} {
    check {[misfits $docd $ref] eq ""} "$what: the datasheet's delays differ from the reference: [misfits $docd $ref]"
    set k [lindex [dict keys $docd] 0]
    foreach plant [list [scaled $docd $k rise 2.0] [scaled $docd $k fall 0.5] [swapped $docd $k]] tag {doubled halved swapped} {
        set m [misfits $plant $ref]
        check {[llength $m] >= 1 && [lrange [lindex $m 0] 0 2] eq $k} "$what: $tag delay of $k not caught ($m)"
    }
    # rise and fall swapped on every row at once, and on each row alone
    # where its rise and fall lie further apart than the limit allows (a row
    # whose two edges are within the tolerance of each other cannot show a
    # swap: CO's rows of odax_ha_1 at typ are 4.7 % apart)
    set all $docd
    foreach k [dict keys $docd] { set all [swapped $all $k] }
    check {[llength [misfits $all $ref]]} "$what: every row's rise and fall swapped not caught"
    set rel [odax::spec tolerance resim_rel]
    set abs [odax::spec tolerance resim_abs_ns]
    set n 0
    dict for {k v} $ref {
        set r [dict get $v rise]; set f [dict get $v fall]
        if {abs($r - $f) <= 2 * max($rel * max($r, $f), $abs)} { continue }
        check {[llength [misfits [swapped $docd $k] $ref]]} "$what: rise and fall of $k swapped not caught"
        incr n
    }
    check {$n > 0} "$what: no row's rise and fall lie far enough apart to show a swap"
}

# ---------------------------------------------------------------------------
# Every drawn cell: its committed datasheet against a fresh run of the step,
# figure by figure.  The fresh runs (`report <cell> -out FILE`, every drawn
# cell of the specification's cell list) go side by side
# (odax_cmds_side_by_side in tests/lib.tcl); a cell whose netlist with
# parasitics cannot be made has no run, and its cases fail.
#
# The comparison takes every line but the one that names the command and
# commit ("Made by ...", one in each file), in order; a table figure that
# differs is named by its line, section, row and column.  The limit is
# equality as printed, which lies inside the specification's tolerance for
# a regenerated figure (its liberty_abs terms are five units of the last
# digit the datasheet prints for each kind: 0.0005 ns against a delay's
# 0.0001 ns, 0.05 fJ against an energy's 0.01 fJ, 0.5 pW against a
# leakage's 0.1 pW).
set ::fresh {}
set pairs {}
foreach bc [odax::built_cells] {
    set f [file join [odax::build tmp] report_fresh_$bc.md]
    file delete -force $f
    dict set ::fresh $bc file $f
    if {[catch {need_pex $bc} msg]} {
        dict set ::fresh $bc err "no netlist with parasitics of $bc: $msg"
        continue
    }
    lappend pairs $bc [list report $bc -out $f]
}
set ::fresh_runs [expr {[llength $pairs] ? [odax_cmds_side_by_side report $pairs] : {}}]

# A datasheet file's text; a missing or empty file fails.
proc doc_text {f what} {
    if {![file isfile $f]} { error "$what is missing: $f" }
    set t [odax::read_file $f]
    if {[string trim $t] eq ""} { error "$what is empty: $f" }
    return $t
}

# The text of a cell's fresh datasheet; fails when the cell had no run, its
# run failed or it wrote no datasheet.
proc fresh_text {bc} {
    set fr [dict get $::fresh $bc]
    if {[dict exists $fr err]} { error [dict get $fr err] }
    set r [dict get $::fresh_runs $bc]
    if {[dict get $r rc] != 0} { error "report $bc failed (exit [dict get $r rc]): [string trim [dict get $r out]]" }
    return [doc_text [dict get $fr file] "the fresh datasheet of $bc"]
}

# A datasheet's lines but its "Made by" line: each a dict n (its line
# number), text, where (the section and subsection it lies under), and for
# a table row its cells (row) and the table's header cells (header).  A
# text without exactly one "Made by" line fails.
proc doc_lines {text what} {
    set out {}
    set made 0
    set h2 ""; set h3 ""
    set hdr {}
    set intable 0
    set n 0
    foreach l [split $text \n] {
        incr n
        if {[string match "Made by *" $l]} { incr made; continue }
        if {[string match "## *" $l]} { set h2 [string range $l 3 end]; set h3 "" }
        if {[string match "### *" $l]} { set h3 [string range $l 4 end] }
        set row {}
        if {[string match "|*" $l]} {
            set cells [lmap c [lrange [split $l |] 1 end-1] {string trim $c}]
            if {!$intable} {
                set hdr $cells
                set intable 1
            } elseif {![string match "|---*" $l]} {
                set row $cells
            }
        } else {
            set intable 0
        }
        set where [join [lsearch -all -inline -not -exact [list $h2 $h3] ""] " / "]
        lappend out [dict create n $n text $l where $where header $hdr row $row]
    }
    if {$made != 1} { error "$what has $made lines 'Made by ...', not 1" }
    return $out
}

# The name of a table row: its first cell, and the cells after it whose
# column is a `when`, `other inputs` or `outputs` column.
proc doc_row_name {header row} {
    set name [list [lindex $row 0]]
    foreach h [lrange $header 1 end] c [lrange $row 1 end] {
        if {$h ni {when {other inputs} outputs}} { break }
        lappend name $c
    }
    return [join $name " | "]
}

# Misfits of a datasheet's text against a fresh run's (see above): a list,
# empty when every line but the "Made by" line is equal as printed.  A table
# row whose cells differ gives one misfit a cell; any other line that
# differs gives one for the line; a file with more or fewer lines one more.
proc doc_misfits {doc fresh} {
    set a [doc_lines $doc "the datasheet"]
    set b [doc_lines $fresh "the fresh run"]
    set bad {}
    foreach x $a y $b {
        if {$x eq "" || $y eq ""} {
            lappend bad "the datasheet has [llength $a] lines, the fresh run [llength $b] (the 'Made by' line left out)"
            break
        }
        if {[dict get $x text] eq [dict get $y text]} { continue }
        set n [dict get $x n]
        set ra [dict get $x row]
        set rb [dict get $y row]
        set h [dict get $x header]
        set cells {}
        if {[llength $ra] && [llength $ra] == [llength $rb] && [llength $ra] == [llength $h] && $h eq [dict get $y header]} {
            foreach ca $ra cb $rb hc $h {
                if {$ca ne $cb} {
                    lappend cells "line $n ([dict get $x where]), row '[doc_row_name $h $ra]', column '$hc': the datasheet '$ca', the fresh run '$cb'"
                }
            }
        }
        if {[llength $cells]} {
            lappend bad {*}$cells
        } else {
            lappend bad "line $n ([dict get $x where]): the datasheet '[dict get $x text]', the fresh run '[dict get $y text]'"
        }
    }
    return $bad
}

# The "Made by" line of a cell's datasheet names its command and a commit.
proc made_line_ok {text bc} {
    set made [lsearch -inline -glob [split $text \n] "Made by *"]
    return [regexp "^Made by `tclsh bin/odax.tcl report $bc` on the tree of commit \[0-9a-f\]{12}\\M" $made]
}

# A datasheet's text with one figure planted: the cell's first delay of the
# first CI corner (the first row of that corner's Delay table, the first
# `rise` column, which is the cell's own) made `how`: halved, up or down
# (one unit of its last printed digit each way).  Returns dict text, n (its
# line number), row, column, old, new.
proc doc_plant_delay {text how} {
    set corner [lindex [odax::spec ci_corners] 0]
    set ls [split $text \n]
    set at -1
    set sec 0
    for {set i 0} {$i < [llength $ls]} {incr i} {
        set l [lindex $ls $i]
        if {[string match "## $corner corner *" $l]} { set sec 1; continue }
        if {$sec && [string match "### Delay *" $l]} { set at $i; break }
    }
    if {$at < 0} { error "no Delay table in the $corner corner section" }
    for {set i $at} {$i < [llength $ls] && ![string match "| arc |*" [lindex $ls $i]]} {incr i} {}
    set hdr [lmap c [lrange [split [lindex $ls $i] |] 1 end-1] {string trim $c}]
    set col [lsearch -glob $hdr "* rise"]
    incr i 2
    set l [lindex $ls $i]
    set cells [lrange [split $l |] 1 end-1]
    set old [string trim [lindex $cells $col]]
    if {$col < 0 || ![regexp {^[0-9]+\.([0-9]+)$} $old -> frac]} { error "line [expr {$i + 1}] has no delay in a rise column: '$l'" }
    set d [string length $frac]
    set u [expr {round($old * 10**$d)}]
    switch -- $how {
        halved { set new [format %.${d}f [expr {$old / 2.0}]] }
        up     { set new [format %.${d}f [expr {($u + 1) / double(10**$d)}]] }
        down   { set new [format %.${d}f [expr {($u - 1) / double(10**$d)}]] }
    }
    if {$new eq $old} { error "the plant '$how' leaves $old as it was" }
    lset cells $col " $new "
    lset ls $i "|[join $cells |]|"
    return [dict create text [join $ls \n] n [expr {$i + 1}] row [doc_row_name $hdr [lmap c $cells {string trim $c}]] \
                column [lindex $hdr $col] old $old new $new]
}

foreach bc [odax::built_cells] {
    test report.docs_equal_a_fresh_run.$bc [list apply {{bc} {
        set doc [doc_text [file join $::t::root docs $bc.md] "docs/$bc.md"]
        set m [doc_misfits $doc [fresh_text $bc]]
        check {![llength $m]} "docs/$bc.md differs from a fresh run in [llength $m] places: [join [lrange $m 0 4] { | }]"
        check {[made_line_ok $doc $bc]} "docs/$bc.md does not name its command and commit: '[lsearch -inline -glob [split $doc \n] {Made by *}]'"
    }} $bc]

    # Planted copies of the committed datasheet, made here, against the
    # fresh run: the cell's first delay halved, and one unit of its last
    # digit up and down (just past the limit on each side), each give the
    # one misfit of that figure; the file cut in the middle, that row with
    # a cell dropped, the "Made by" line dropped or doubled, an empty and a
    # missing file fail; the "Made by" line without its commit or naming
    # another cell fails its own check.
    test report.docs_planted_copy_fails.$bc [list apply {{bc} {
        set doc [doc_text [file join $::t::root docs $bc.md] "docs/$bc.md"]
        set fresh [fresh_text $bc]
        check {[doc_misfits $doc $fresh] eq ""} "docs/$bc.md differs from the fresh run unplanted, so no plant can be judged"
        foreach how {halved up down} {
            set p [doc_plant_delay $doc $how]
            set m [doc_misfits [dict get $p text] $fresh]
            set want "line [dict get $p n] (* corner */ Delay *), row '[dict get $p row]', column '$bc rise': the datasheet '[dict get $p new]', the fresh run '[dict get $p old]'"
            check {[llength $m] == 1 && [string match $want [lindex $m 0]]} "$how delay ([dict get $p old] made [dict get $p new]): [llength $m] misfits: [join [lrange $m 0 2] { | }]"
        }
        # garbled
        set p [doc_plant_delay $doc halved]
        set n [dict get $p n]
        set ls [split $doc \n]
        set cut [string range $doc 0 [expr {[string length $doc] / 2}]]
        check {[llength [doc_misfits $cut $fresh]]} "the datasheet cut in the middle passed"
        set row [lindex $ls [expr {$n - 1}]]
        set short [join [lreplace $ls [expr {$n - 1}] [expr {$n - 1}] [regsub {\|[^|]*\|$} $row |]] \n]
        check {$short ne $doc} "dropping a cell changed nothing"
        set m [doc_misfits $short $fresh]
        check {[llength $m] == 1 && [string match "line $n (*): the datasheet '|*" [lindex $m 0]]} "row of line $n with a cell dropped: $m"
        set nomade [join [lsearch -all -inline -not -glob $ls "Made by *"] \n]
        check {[string match "*has 0 lines 'Made by ...'*" [must_raise {doc_misfits $nomade $fresh}]]} "no 'Made by' line"
        set made [lsearch -inline -glob $ls "Made by *"]
        set twice [string map [list $made "$made\n$made"] $doc]
        check {[string match "*has 2 lines 'Made by ...'*" [must_raise {doc_misfits $twice $fresh}]]} "two 'Made by' lines"
        # empty and missing files
        set f [file join [odax::build tmp] report_planted_$bc.md]
        odax::write_file $f ""
        check {[string match "*is empty*" [must_raise {doc_text $f planted}]]} "an empty datasheet was read"
        file delete -force $f
        check {[string match "*is missing*" [must_raise {doc_text $f planted}]]} "a missing datasheet was read"
        # the "Made by" line
        check {![made_line_ok [regsub { on the tree of commit [0-9a-f]+} $doc ""] $bc]} "a 'Made by' line without its commit passed"
        set other [expr {$bc eq "odax_ha_1" ? "odax_fa_1" : "odax_ha_1"}]
        check {![made_line_ok [string map [list "report $bc`" "report $other`"] $doc] $bc]} "a 'Made by' line naming $other passed"
    }} $bc]
}

test report.doc_delays_against_liberty {
    set text [odax::read_file $::doc]
    foreach corner [odax::spec ci_corners] {
        set dd [doc_delays $text $corner]
        set od [dict get $dd odax]
        set ref [odax_ref $corner $od]
        check {[lsort [dict keys $od]] eq [lsort [dict keys $ref]]} "$corner: the datasheet's arcs {[dict keys $od]} are not the Liberty's {[dict keys $ref]}"
        planted_fail $od $ref "$corner odax"
        # the datasheet's own Liberty columns are the Liberty's figures
        check {[misfits [dict get $dd lib] $ref] eq ""} "$corner: the Liberty columns differ from the Liberty"
    }
}

test report.doc_kit_delays_against_kit_liberty {
    set text [odax::read_file $::doc]
    foreach corner [odax::spec ci_corners] {
        set kd [dict get [doc_delays $text $corner] kit]
        set ref [kit_ref $corner $kd]
        set sub {}
        dict for {k v} $kd { if {[dict exists $ref $k]} { dict set sub $k $v } }
        check {[dict size $sub] == [dict size $kd]} "$corner: [expr {[dict size $kd] - [dict size $sub]}] kit-built rows without a kit Liberty arc"
        planted_fail $sub $ref "$corner kit-built"
    }
}

# The energy and static-current tables of a datasheet's corner section:
# dict energy -> {in state edge} -> {outputs {o e ..} odax fJ} (internal
# energy) and leak -> <input pattern> -> pW (leakage power of the cell).
proc doc_power {text corner} {
    set at [string first "\n## $corner corner " $text]
    if {$at < 0} { error "datasheet has no $corner corner section" }
    set end [string first "\n## " $text [expr {$at + 1}]]
    if {$end < 0} { set end [string length $text] }
    set res [dict create energy {} leak {}]
    foreach l [split [string range $text $at $end] \n] {
        if {![string match "| *" $l] || [string match "*---*" $l] || [string match "| mean*" $l]} { continue }
        set f [lmap c [lrange [split $l |] 1 end-1] {string trim $c}]
        if {[llength $f] == 8 && [regexp {^(\S+) (rise|fall)$} [lindex $f 0] -> x e]} {
            set outs {}
            foreach oe [split [lindex $f 2] ,] { lappend outs {*}[string trim $oe] }
            set v [lindex $f 5]
            if {![string is double -strict $v]} { error "not a number in row '$l'" }
            dict set res energy [list $x [lindex $f 1] $e] [dict create outputs $outs odax $v]
        } elseif {[llength $f] == 6 && [regexp {^[01]( [01])*$} [lindex $f 0]]} {
            set v [lindex $f 3]
            if {![string is double -strict $v]} { error "not a number in row '$l'" }
            dict set res leak [string map {" " ""} [lindex $f 0]] $v
        }
    }
    foreach k {energy leak} {
        if {![dict size [dict get $res $k]]} { error "no $k rows in the $corner section" }
    }
    return $res
}

# The odax cell's Liberty at the report point, read with the generic
# reader: internal energy per input edge (the sum over the outputs that
# switch of their rise_power or fall_power, fJ) for the datasheet's rows,
# and leakage_power per input pattern (pW).
proc lib_power {corner docp} {
    set rs [odax::spec char report_slew]
    set rl [odax::spec char report_load]
    set tree [odax::liberty::read [file join $::t::root lib odax_[odax::libname $corner].lib]]
    set ins [dict get [odax::spec cells $::cell] inputs]
    set ip {}
    foreach o [dict get [odax::spec cells $::cell] outputs] {
        foreach g [odax::libparse::find [lindex [odax::liberty::pin_group $tree $::cell $o] 3] group internal_power] {
            set x [odax::liberty::attr $g related_pin]
            set w [odax::liberty::attr_or $g when *]
            foreach k {rise_power fall_power} {
                set t [odax::libparse::find [lindex $g 3] group $k]
                dict set ip [list $o $x $w] $k [expr {1000.0 * [odax::liberty::at [odax::libparse::table [lindex $t 0]] $rs $rl]}]
            }
        }
    }
    set energy {}
    dict for {k row} [dict get $docp energy] {
        lassign $k x st
        set sum 0.0
        foreach {o e} [dict get $row outputs] {
            if {[dict exists $ip [list $o $x $st]]} {
                set v [dict get $ip [list $o $x $st] ${e}_power]
            } elseif {[dict exists $ip [list $o $x *]]} {
                set v [dict get $ip [list $o $x *] ${e}_power]
            } else {
                error "no internal_power $x -> $o for $st"
            }
            set sum [expr {$sum + $v}]
        }
        dict set energy $k $sum
    }
    set leak {}
    foreach g [odax::libparse::find [lindex [odax::liberty::cell_group $tree $::cell] 3] group leakage_power] {
        set w [odax::liberty::attr_or $g when ""]
        if {$w eq ""} { continue }
        set st [odax::char::when_state $w]
        dict set leak [join [lmap x $ins {dict get $st $x}] ""] [odax::liberty::attr $g value]
    }
    return [dict create energy $energy leak $leak]
}

# Misfits of datasheet figures (dict key -> value) against reference ones:
# the limit is the larger of rel of the datasheet's figure and abs.
proc value_misfits {doc ref rel abs} {
    set bad {}
    dict for {k v} $doc {
        if {![dict exists $ref $k]} { lappend bad [list $k missing]; continue }
        if {abs($v - [dict get $ref $k]) > max($rel * abs($v), $abs)} { lappend bad $k }
    }
    return $bad
}

test report.doc_energy_and_leakage_against_liberty {
    set text [odax::read_file $::doc]
    set erel [odax::spec tolerance resim_energy_rel]
    set eabs [expr {1000.0 * [odax::spec tolerance liberty_abs energy]}]
    set lrel [odax::spec tolerance leak_rel]
    set labs [odax::spec tolerance liberty_abs leakage]
    foreach corner [odax::spec ci_corners] {
        set dp [doc_power $text $corner]
        set ref [lib_power $corner $dp]
        set de {}
        dict for {k row} [dict get $dp energy] { dict set de $k [dict get $row odax] }
        set dl [dict get $dp leak]
        set ntr [llength [dict get [odax::char::cell_plan $::cell] transitions]]
        check {[dict size $de] == 2 * $ntr} "$corner: [dict size $de] energy rows, not 2 x $ntr input edges"
        check {[value_misfits $de [dict get $ref energy] $erel $eabs] eq ""} "$corner: internal energies differ from the Liberty: [value_misfits $de [dict get $ref energy] $erel $eabs]"
        check {[lsort [dict keys $dl]] eq [lsort [dict keys [dict get $ref leak]]]} "$corner: leakage states differ from the Liberty's"
        check {[value_misfits $dl [dict get $ref leak] $lrel $labs] eq ""} "$corner: leakage differs from the Liberty: [value_misfits $dl [dict get $ref leak] $lrel $labs]"
        # plants: a factor of 2 each way, and the rise and fall input edges
        # of one input and state swapped where they lie apart
        set k [lindex [dict keys $de] 0]
        foreach f {2.0 0.5} {
            set p $de
            dict set p $k [expr {[dict get $de $k] * $f}]
            check {[value_misfits $p [dict get $ref energy] $erel $eabs] eq [list $k]} "$corner: energy of $k times $f not caught"
        }
        set n 0
        dict for {k v} $de {
            lassign $k x st e
            if {$e ne "rise"} { continue }
            set k2 [list $x $st fall]
            set v2 [dict get $de $k2]
            if {abs($v - $v2) <= 2 * max($erel * max($v, $v2), $eabs)} { continue }
            set p $de
            dict set p $k $v2
            dict set p $k2 $v
            check {[llength [value_misfits $p [dict get $ref energy] $erel $eabs]] == 2} "$corner: energies of $x rise and fall when $st swapped not caught"
            incr n
        }
        check {$n > 0} "$corner: no input's rise and fall energies lie far enough apart to show a swap"
        set b [lindex [dict keys $dl] 0]
        set p $dl
        dict set p $b [expr {[dict get $dl $b] * 2.0}]
        check {[value_misfits $p [dict get $ref leak] $lrel $labs] eq [list $b]} "$corner: leakage of $b doubled not caught"
        # the least and the greatest state's leakage swapped
        set ks [lsort -real -stride 2 -index 1 $dl]
        set lo [lindex $ks 0]; set hi [lindex $ks end-1]
        set p $dl
        dict set p $lo [dict get $dl $hi]
        dict set p $hi [dict get $dl $lo]
        check {[llength [value_misfits $p [dict get $ref leak] $lrel $labs]] == 2} "$corner: leakage of states $lo and $hi swapped not caught"
    }
}

# ---------------------------------------------------------------------------
# The step's gate, odax::report::disagreements, on planted figures.
proc gate_case {} {
    set bench [dict create \
        delay {{S A !B} {rise 0.2 fall 0.2} {S A B} {rise 0.02 fall 0.3}} \
        eint  {{S A !B} {rise 10.0 fall 1.0} {S A B} {rise 5.0 fall 5.0}} \
        static {00 {ivdd 1 leak 300.0} 01 {ivdd 1 leak 10.0}}]
    set lib [dict create \
        delay {{S A !B} {rise 0.2 fall 0.2} {S A B} {rise 0.02 fall 0.3}} \
        eint  {{S A !B} {rise 10.0 fall 1.0} {S A B} {rise 5.0 fall 5.0}} \
        leak {00 300.0 01 10.0}]
    return [list $bench $lib]
}

test report.gate_each_term_just_past_and_inside {
    set tol [odax::spec tolerance]
    lassign [gate_case] bench lib
    check {[odax::report::disagreements $bench $lib $tol] eq ""} "equal figures disagree"
    # delay, relative term: 5 % of the Liberty's 0.2 ns is 0.01 ns
    # delay, absolute term: 0.002 ns on the Liberty's 0.02 ns
    # energy, relative term: 3 % of the bench's 10 fJ is 0.3 fJ
    # energy, absolute term: liberty_abs 0.00005 pJ = 0.05 fJ on the bench's 1 fJ
    # leakage, relative term: 2 % of the bench's 300 pW is 6 pW
    # leakage, absolute term: 0.5 pW on the bench's 10 pW
    foreach {where key past inside} {
        delay {{S A !B} rise} 0.0101 0.0099
        delay {{S A B} rise}  0.0021 0.0019
        eint  {{S A !B} rise} 0.31   0.29
        eint  {{S A !B} fall} 0.051  0.049
        leak  00              6.1    5.9
        leak  01              0.51   0.49
    } {
        foreach sign {1 -1} {
            foreach d [list $past $inside] verdict {1 0} {
                # the figure moved is the one the limit is not taken from:
                # the bench's for delays, the Liberty's for the others
                set b2 $bench
                set l2 $lib
                set v [dict get $lib $where {*}$key]
                if {$where eq "delay"} {
                    dict set b2 delay {*}$key [expr {$v + $sign * $d}]
                } else {
                    dict set l2 $where {*}$key [expr {$v + $sign * $d}]
                }
                set m [odax::report::disagreements $b2 $l2 $tol]
                check {[llength $m] == $verdict} "$where $key off by [expr {$sign * $d}]: [llength $m] disagreements ($m)"
            }
        }
    }
}

test report.gate_one_side_only {
    set tol [odax::spec tolerance]
    lassign [gate_case] bench lib
    set b2 $bench
    dict unset b2 delay {S A B}
    check {[llength [odax::report::disagreements $b2 $lib $tol]] == 1} "an arc of the Liberty only was not caught"
    set l2 $lib
    dict unset l2 eint {S A B}
    check {[llength [odax::report::disagreements $bench $l2 $tol]] == 1} "an energy of the bench only was not caught"
    set l2 $lib
    dict unset l2 leak 01
    check {[llength [odax::report::disagreements $bench $l2 $tol]] == 1} "a leakage state of the bench only was not caught"
}

# a git copy of the project: the step names the commit it ran on
proc git_copy {tag} {
    set d [copy_with_pex $tag]
    exec -ignorestderr git -C $d -c init.defaultBranch=main init -q
    exec -ignorestderr git -C $d add -A
    exec -ignorestderr git -C $d -c user.name=odax-test -c user.email=odax-test@invalid commit -q -m copy
    return $d
}

# A Liberty file's text with one table entry of a cell at the report point
# multiplied by f: in pin `out`, the timing group of input `in` with
# `when` (or "" for none), the table `kind`.
proc lib_planted {text cell out in when kind f} {
    set at [string first "cell ($cell)" $text]
    set at [string first "pin ($out)" $text $at]
    while 1 {
        set at [string first "related_pin : \"$in\";" $text $at]
        if {$at < 0} { error "no timing group $in -> $out when '$when'" }
        set next [string first "related_pin" $text [expr {$at + 1}]]
        set w [string first "when : \"$when\";" $text $at]
        if {$when eq "" || ($w >= 0 && ($next < 0 || $w < $next))} { break }
        set at $next
    }
    set at [string first "$kind (" $text $at]
    set v [string first "values (" $text $at]
    set si [lsearch -exact -real [odax::spec char slews] [odax::spec char report_slew]]
    set li [lsearch -exact -real [odax::spec char loads] [odax::spec char report_load]]
    # the rows are quoted strings, one a slew: the report slew's is row si
    set e $v
    for {set i 0} {$i <= $si} {incr i} {
        set q [string first "\"" $text [expr {$e + 1}]]
        set e [string first "\"" $text [expr {$q + 1}]]
    }
    set row [lmap x [split [string range $text [expr {$q + 1}] [expr {$e - 1}]] ,] {string trim $x}]
    lset row $li [format %.6g [expr {[lindex $row $li] * $f}]]
    return [string replace $text [expr {$q + 1}] [expr {$e - 1}] [join $row ", "]]
}

# The timing group of in -> out with `when` of a Liberty tree (odax::liberty).
proc arc_of {tree out in when} {
    foreach a [odax::liberty::arcs $tree $::cell $out] {
        if {[dict get $a related] eq $in && [dict get $a when] eq $when} { return $a }
    }
    error "no arc $in -> $out when '$when'"
}

test report.fails_when_liberty_is_off {
    set d [git_copy report_halved]
    set lf [file join $d lib odax_[odax::libname typ].lib]
    set before [odax::read_file $lf]
    set after [lib_planted $before $::cell S A !B cell_rise 0.5]
    check {$after ne $before} "the plant changed nothing"
    odax::write_file $lf $after
    # the plant halved that entry at the report point
    set rs [odax::spec char report_slew]
    set rl [odax::spec char report_load]
    set new [odax::liberty::at [dict get [arc_of [odax::liberty::read $lf] S A !B] cell_rise] $rs $rl]
    set old [odax::liberty::at [dict get [arc_of [odax::liberty::parse_text $before] S A !B] cell_rise] $rs $rl]
    check {abs($new - 0.5 * $old) < 1e-6} "the planted entry $new is not half of $old"
    set out [file join $d docs out.md]
    set r [odax_cmd -dir $d report $::cell -out $out]
    one_line_error $r "*simulated figures of $::cell lie outside the tolerance of its Liberty*A -> S when !B*"
    check {![file exists $out]} "a failing report wrote its datasheet"
}

test report.missing_inputs_fail {
    # no netlist with parasitics: a copy without build/
    set d [project_copy report_nopex]
    set out [file join $d docs out.md]
    one_line_error [odax_cmd -dir $d report $::cell -out $out] "*missing netlist with parasitics*${::cell}_pex.spice*views $::cell*"
    # a Liberty file of a CI corner missing
    set d [copy_with_pex report_nolib]
    set lf [file join $d lib odax_[odax::libname [lindex [odax::spec ci_corners] end]].lib]
    file delete $lf
    one_line_error [odax_cmd -dir $d report $::cell -out $out] "*missing input file: $lf"
    # a Liberty file without the cell's group
    set d [copy_with_pex report_nocell]
    set lf [file join $d lib odax_[odax::libname [lindex [odax::spec ci_corners] 0]].lib]
    odax::write_file $lf [string map [list "cell ($::cell)" "cell (odax_hx_1)"] [odax::read_file $lf]]
    one_line_error [odax_cmd -dir $d report $::cell -out $out] "*Liberty $lf has no cell $::cell*"
    # the kit's SPICE netlists missing: a kit folder of links without spice/
    set fake [file join [odax::build tmp] pdk_nospice]
    file delete -force $fake
    set real [odax::pdk]
    set kit [file join $fake [odax::spec kit]]
    file mkdir [file join $kit libs.ref sg13g2_stdcell]
    file link -symbolic [file join $kit libs.tech] [file join $real libs.tech]
    foreach sub [glob -tails -directory [file join $real libs.ref sg13g2_stdcell] *] {
        if {$sub eq "spice"} { continue }
        file link -symbolic [file join $kit libs.ref sg13g2_stdcell $sub] [file join $real libs.ref sg13g2_stdcell $sub]
    }
    set tmp [file join [odax::build tmp] report_nospice.md]
    file delete -force $tmp
    one_line_error [odax_cmd -env [list PDK_ROOT $fake] report $::cell -out $tmp] "*missing input file:*spice/sg13g2_stdcell.spice"
    check {![file exists $tmp]} "a failing report wrote its datasheet"
    # bad arguments and a cell not drawn
    one_line_error [odax_cmd report] "*report needs a cell*"
    one_line_error [odax_cmd report $::cell -out] "*-out needs a file name*"
    one_line_error [odax_cmd report $::cell -x] "*unknown option for report: -x*"
    one_line_error [odax_cmd report odax_nocell_1] "*unknown cell: odax_nocell_1*"
    one_line_error [odax_cmd report odax_gdimx_1] "*odax_gdimx_1 has no layout yet*"
}

# ---------------------------------------------------------------------------
test report.kit_equivalent_check {
    set cdl [dict get [odax::datasheet::kit_files] cdl]
    set good [odax::spec kit_equivalent odax_ha_1]
    odax::datasheet::equivalent odax_ha_1 $cdl $good
    odax::datasheet::equivalent odax_fa_1 $cdl
    set fa [odax::spec kit_equivalent odax_fa_1]
    foreach {c eq pattern} [list \
        odax_ha_1 {U1 {sg13g2_xor2_1 {A A B B X S}}} "*net CO has 0 drivers*" \
        odax_ha_1 {U1 {sg13g2_xor2_1 {A A X S}} U2 {sg13g2_and2_1 {A A B B X CO}}} "*names pins*" \
        odax_ha_1 {U1 {sg13g2_xor2_1 {A A B B X S}} U2 {sg13g2_and2_1 {A A B B X S}} U3 {sg13g2_and2_1 {A A B B X CO}}} "*net S has 2 drivers*" \
        odax_ha_1 {U1 {sg13g2_xor2_1 {A A B B X S}} U2 {sg13g2_and2_1 {A A B B C CO}}} "*names pins*" \
        odax_ha_1 {U1 {sg13g2_xor2_1 {A A B B X S}} U2 {sg13g2_nokit_1 {A A B B X CO}}} "*no .subckt sg13g2_nokit_1*" \
        odax_ha_1 {U1 {sg13g2_xor2_1 {A A B A X S}} U2 {sg13g2_and2_1 {A A B A X CO}}} "*input B drives no kit cell*" \
        odax_ha_1 {U1 {sg13g2_xor2_1 {A A B B X S}} U2 {sg13g2_and2_1 {A A B B X CO}} U3 {sg13g2_inv_1 {A S Y A}}} "*input A is driven*" \
        odax_ha_1 {U1 {sg13g2_xor2_1 {A A B B X S}} U2 {sg13g2_and2_1 {A A B B X CO}} U3 {sg13g2_inv_1 {A S Y n1}}} "*inner net n1 drives nothing*" \
        odax_ha_1 {U1 {sg13g2_xor2_1 {A A B B X S}} U1 {sg13g2_and2_1 {A A B B X CO}}} "*instance name is given twice*" \
        odax_ha_1 {U1 {sg13g2_xor2_1 {A A B B A B X S}} U2 {sg13g2_and2_1 {A A B B X CO}}} "*names a pin twice*" \
        odax_ha_1 {U1 {sg13g2_xor2_1 {A A B B X S}} U2 {sg13g2_and2_1 {A A B B X CO}} U3 {sg13g2_inv_1 {A s Y s2}}} "*differ only by case*" \
        odax_ha_1 {U1 {sg13g2_xor2_1 {A A B B X S}} U2 {sg13g2_and2_1 {A A B VDD X CO}}} "*on a supply*" \
        odax_fa_1 [string map {{A2 CI} {A2 Q}} $fa] "*net Q has 0 drivers*" \
        ] {
        set m [must_raise {odax::datasheet::equivalent $c $cdl $eq}]
        check {[string match $pattern $m]} "planted entry for $c: '$m' does not match '$pattern'"
    }
    # the specification must hold an entry for the cell
    must_raise {odax::datasheet::equivalent odax_maj3_1 $cdl}
}

# The kit-built equivalent simulated alone at typ (the bench's settledness
# check compares every output with the specification's function at the end
# of every input edge's window).
proc kit_side {c eq tag} {
    set kf [odax::datasheet::kit_files]
    set d [file join [odax::build tmp] $tag]
    file delete -force $d
    set net [file join $d ${c}_kit.spice]
    odax::write_file $net [odax::datasheet::equivalent_netlist $c [odax::datasheet::equivalent $c [dict get $kf cdl] $eq] [dict get $kf spice] ${c}_kit]
    return [odax::datasheet::run $c typ [dict create kit [dict create name ${c}_kit netlist $net]] [file join $d run] [odax::cpus]]
}

test report.fa_1_kit_equivalent_computes_its_function {
    set res [kit_side odax_fa_1 [odax::spec kit_equivalent odax_fa_1] report_fa_kit]
    set f [dict get $res typ kit]
    # 3 inputs: 8 input states; S switches on every single-input change, CO
    # on those where the other two inputs differ: 12 + 6 arcs
    check {[dict size [dict get $f static]] == 8} "static current states: [dict size [dict get $f static]]"
    check {[dict size [dict get $f delay]] == 18} "arcs: [dict size [dict get $f delay]]"
    check {[llength [dict get $f edges]] == 24} "input edges: [llength [dict get $f edges]]"
    # a mis-wired equivalent: a21oi's A2 on A in place of CI makes CO = A
    set bad [string map {{A2 CI} {A2 A}} [odax::spec kit_equivalent odax_fa_1]]
    set m [must_raise {kit_side odax_fa_1 $bad report_fa_kit_bad}]
    # CO stays at A: at the end of a window it is not where the function
    # puts it, or its measure finds no crossing at all
    check {[string match "*output CO at * not settled*" $m] || [string match "*.CO.delay*a measure failed*" $m]} "mis-wired equivalent: '$m'"
}

# ---------------------------------------------------------------------------
# worst = greatest, on unequal inputs in both orders
test report.worst_is_greatest_both_orders {
    set a {{x 0.10} {y 0.30} {z 0.20}}
    check {[lindex [odax::report::worst $a] 0] eq "y"}
    check {[lindex [odax::report::worst [lreverse $a]] 0] eq "y"}
    check {[lindex [odax::report::worst {{p 0.2} {q 0.1}}] 0] eq "p"}
    check {[lindex [odax::report::worst {{q 0.1} {p 0.2}}] 0] eq "p"}
    must_raise {odax::report::worst {}}
}

test report.greatest_per_arc_both_orders {
    set rows {
        {S A !B} {rise 0.10 fall 0.30}
        {S A B}  {rise 0.20 fall 0.25}
        {CO A B} {rise 0.50 fall 0.40}
        {S B !A} {rise 0.35 fall 0.05}
        {S B A}  {rise 0.15 fall 0.34}
    }
    set want {{A S} {{!B fall} 0.30} {A CO} {{B rise} 0.50} {B S} {{!A rise} 0.35}}
    set rev {}
    foreach {k v} [lreverse $rows] { dict set rev $v [dict create fall [dict get $k fall] rise [dict get $k rise]] }
    foreach d [list $rows $rev] {
        set g [odax::report::greatest_per_arc $d]
        dict for {k w} $want {
            check {[dict get $g $k] eq $w} "greatest of $k: [dict get $g $k], not $w"
        }
    }
    # rise and fall change places: the greatest follows them
    set sw {}
    dict for {k v} $rows { dict set sw $k [dict create rise [dict get $v fall] fall [dict get $v rise]] }
    check {[dict get [odax::report::greatest_per_arc $sw] {A S}] eq {{!B rise} 0.30}}
    check {[dict get [odax::report::greatest_per_arc $sw] {B S}] eq {{!A fall} 0.35}}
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

# ---------------------------------------------------------------------------
# Static current per input state and temperature, and the peer that the
# specification's datasheet_peer names (tcl/odax/report.tcl, datasheet.tcl).

# A corner section of a datasheet.
proc doc_section {text corner} {
    set at [string first "\n## $corner corner " $text]
    if {$at < 0} { error "datasheet has no $corner corner section" }
    set end [string first "\n## " $text [expr {$at + 1}]]
    if {$end < 0} { set end [string length $text] }
    return [string range $text $at $end]
}

# The table that follows a heading starting with `head` in a section, as a
# list of rows, each a list of its trimmed fields (the header row first,
# the |---| row left out).  No such table is an error.
proc doc_table {sec head} {
    set at [string first "\n$head" $sec]
    if {$at < 0} { error "no '$head' table" }
    set rows {}
    set in 0
    foreach l [split [string range $sec [expr {$at + 1}] end] \n] {
        if {[string match "|*" $l]} {
            set in 1
            if {[string match "|---*" $l]} { continue }
            lappend rows [lmap c [lrange [split $l |] 1 end-1] {string trim $c}]
        } elseif {$in} {
            break
        }
    }
    if {[llength $rows] < 2} { error "the '$head' table has no rows" }
    return $rows
}

proc num {v what} {
    if {![string is double -strict $v]} { error "$what: not a number: '$v'" }
    return $v
}

# The static-current table per temperature of a corner: dict labels (the
# circuits, in column order), temps, vals {label T bits} -> pA, greatest
# {label T} -> {bits pA}, mean {label T} -> pA.  The header must name each
# temperature and circuit in the order temperature, then circuit.
proc doc_static_t {text corner} {
    set rows [doc_table [doc_section $text $corner] "### Static current per input state and temperature"]
    set hd [lrange [lindex $rows 0] 1 end]
    set cols {}
    set temps {}
    set labels {}
    foreach h $hd {
        if {![regexp {^(-?[0-9.]+) C (\S+)$} $h -> t l]} { error "$corner: header '$h' is not '<T> C <circuit>'" }
        lappend cols [list $l $t]
        if {$t ni $temps} { lappend temps $t }
        if {$l ni $labels} { lappend labels $l }
    }
    set want {}
    foreach t $temps { foreach l $labels { lappend want [list $l $t] } }
    if {$cols ne $want} { error "$corner: the columns {$cols} are not each circuit at each temperature" }
    set res [dict create labels $labels temps $temps vals {} greatest {} mean {}]
    foreach r [lrange $rows 1 end] {
        set f0 [lindex $r 0]
        if {[llength $r] != [llength $hd] + 1} { error "$corner: row '$r' has [llength $r] fields" }
        foreach c $cols v [lrange $r 1 end] {
            lassign $c l t
            if {[regexp {^[01]( [01])*$} $f0]} {
                dict set res vals [list $l $t [string map {" " ""} $f0]] [num $v "$corner row $f0"]
            } elseif {$f0 eq "greatest (state)"} {
                if {![regexp {^(\S+) \(([01]+)\)$} $v -> gv gb]} { error "$corner: greatest '$v' does not read" }
                dict set res greatest [list $l $t] [list $gb [num $gv "$corner greatest"]]
            } elseif {$f0 eq "mean"} {
                dict set res mean [list $l $t] [num $v "$corner mean"]
            } else {
                error "$corner: row '$f0' not understood"
            }
        }
    }
    return $res
}

# The bench's static table of a corner (the operating point of char's
# bench at the corner's own temperature): dict label -> bits -> I(VDD) pA,
# for the labels of its "I(VDD) pA" columns (the cell and kit-built).
proc doc_bench_ivdd {text corner} {
    set rows [doc_table [doc_section $text $corner] "### Static current, at the operating point"]
    set hd [lindex $rows 0]
    set res {}
    foreach r [lrange $rows 1 end] {
        set bits [string map {" " ""} [lindex $r 0]]
        if {![regexp {^[01]+$} $bits]} { continue }
        foreach h $hd v $r {
            if {[regexp {^(\S+) I\(VDD\) pA$} $h -> l]} { dict set res $l $bits [num $v "$corner bench row $bits"] }
        }
    }
    return $res
}

# The energy table of a corner: dict {in state edge} -> column header ->
# value, for the columns " from VDD" and " internal" of each circuit.
proc doc_energy {text corner} {
    set rows [doc_table [doc_section $text $corner] "### Energy per transition"]
    set hd [lindex $rows 0]
    set res {}
    foreach r [lrange $rows 1 end] {
        if {![regexp {^(\S+) (rise|fall)$} [lindex $r 0] -> x e]} { continue }
        foreach h $hd v $r {
            if {[string match "* from VDD" $h] || ([string match "* internal" $h] && $h ne "Liberty internal")} {
                dict set res [list $x [lindex $r 1] $e] $h [num $v "$corner energy row $r"]
            }
        }
    }
    if {![dict size $res]} { error "$corner: no energy rows" }
    return $res
}

# Misfits of figures (dict key -> value) against reference figures: within
# the larger of rel of the reference and abs.  A key on one side only is a
# misfit.
proc near_misfits {got ref rel abs} {
    set bad {}
    foreach k [lsort -unique [concat [dict keys $got] [dict keys $ref]]] {
        if {![dict exists $got $k] || ![dict exists $ref $k]} { lappend bad [list $k missing]; continue }
        set a [dict get $got $k]; set b [dict get $ref $k]
        if {abs($a - $b) > max($rel * abs($b), $abs)} { lappend bad $k }
    }
    return $bad
}

# The greatest and mean rows recomputed from the state rows (here, not by
# the step): misfits of the table's greatest (state and value) and mean.
proc greatest_misfits {st} {
    set bad {}
    foreach t [dict get $st temps] {
        foreach l [dict get $st labels] {
            set best ""
            set sum 0.0
            set n 0
            dict for {k v} [dict get $st vals] {
                if {[lrange $k 0 1] ne [list $l $t]} { continue }
                if {$best eq "" || abs($v) > abs([lindex $best 1])} { set best [list [lindex $k 2] $v] }
                set sum [expr {$sum + $v}]
                incr n
            }
            lassign [dict get $st greatest [list $l $t]] gb gv
            if {$gb ne [lindex $best 0] || abs($gv - [lindex $best 1]) > 0.051} { lappend bad "greatest $l $t" }
            if {abs([dict get $st mean [list $l $t]] - $sum / $n) > 0.1} { lappend bad "mean $l $t" }
        }
    }
    return $bad
}

# Planted copies of a dict key -> value: one value times f; two values
# swapped.
proc times {d k f} { dict set d $k [expr {[dict get $d $k] * $f}]; return $d }
proc swap2 {d a b} {
    set v [dict get $d $a]
    dict set d $a [dict get $d $b]
    dict set d $b $v
    return $d
}

# The two keys of a dict whose values lie furthest apart.
proc far_pair {d} {
    set ks [lsort -real -stride 2 -index 1 $d]
    return [list [lindex $ks 0] [lindex $ks end-1]]
}

# A comparison (a script that takes a planted dict as its last word and
# returns misfits) passes on d and fails on d with one value doubled, one
# halved, and the two values furthest apart swapped, which must lie apart
# by more than twice the limit (rel of the larger, abs).
proc plants_caught {cmp d rel abs what} {
    set m [{*}$cmp $d]
    check {$m eq ""} "$what: misfits on the figures themselves: $m"
    set k [lindex [dict keys $d] 0]
    foreach f {2.0 0.5} {
        check {[{*}$cmp [times $d $k $f]] ne ""} "$what: $k times $f not caught"
    }
    lassign [far_pair $d] a b
    set va [dict get $d $a]; set vb [dict get $d $b]
    check {abs($va - $vb) > 2 * max($rel * max(abs($va), abs($vb)), $abs)} "$what: no two figures lie far enough apart to show a swap"
    check {[llength [{*}$cmp [swap2 $d $a $b]]] == 2} "$what: $a and $b swapped not caught"
}

# near_misfits with the reference first (for plants_caught's planted last word).
proc near_misfits_to {ref rel abs got} { return [near_misfits $got $ref $rel $abs] }

# One circuit's columns in two datasheets (label: its column name in each;
# each datasheet simulates it in its own run, beside other circuits): the
# static current at every temperature within 1 % or 1 pA (one operating-point
# session holds every circuit of a datasheet, and the solver's path, so its
# last digits, depends on them), the energies within 0.1 % or 0.01 fJ (the
# same deck text in both runs); each comparison fails on planted copies.
proc same_columns {text label otext olabel what} {
    foreach corner [odax::spec ci_corners] {
        foreach {t l} [list $text $label $otext $olabel] v {a b} {
            set $v {}
            dict for {k x} [dict get [doc_static_t $t $corner] vals] {
                if {[lindex $k 0] eq $l} { dict set $v [lrange $k 1 2] $x }
            }
        }
        plants_caught [list near_misfits_to $b 0.01 1.0] $a 0.01 1.0 "$corner $what static current"
        foreach w {"from VDD" internal} {
            foreach {t l} [list $text $label $otext $olabel] v {a b} {
                set $v {}
                dict for {k row} [doc_energy $t $corner] { dict set $v $k [dict get $row "$l $w"] }
            }
            plants_caught [list near_misfits_to $b 0.001 0.01] $a 0.001 0.01 "$corner $what energy $w"
        }
    }
}

# The circuits of a cell's static table: the cell, its peer if the
# specification names one, kit-built (read here from the specification).
proc want_labels {c} {
    set l [list $c]
    set dp [odax::spec datasheet_peer]
    if {[dict exists $dp $c]} { lappend l [dict get $dp $c] }
    return [concat $l kit-built]
}

# Temperatures of a corner's table, from the specification.
proc want_temps {corner} {
    set t [concat [odax::spec temps] [dict get [odax::spec corners] $corner temp]]
    return [lmap x [lsort -real -unique $t] {expr {$x == int($x) ? int($x) : $x}}]
}

# Every drawn cell's datasheet: the table holds every state, every
# temperature of the specification and every circuit; its greatest and mean
# rows are those of its state rows; at the corner's own temperature, the
# cell's and the kit-built's columns are the bench's I(VDD) (char's bench,
# another deck); a peer's columns (energy and static current) are the cell
# columns of the peer's own datasheet.  Each comparison fails on planted
# copies (a factor of 2 each way, the two states furthest apart swapped,
# the least put for the greatest).
foreach bc [odax::built_cells] {
    test report.static_table.$bc {
        set text [odax::read_file [file join $::t::root docs $bc.md]]
        set dp [odax::spec datasheet_peer]
        set peer [expr {[dict exists $dp $bc] ? [dict get $dp $bc] : ""}]
        set n [expr {1 << [llength [dict get [odax::spec cells $bc] inputs]]}]
        foreach corner [odax::spec ci_corners] {
            set st [doc_static_t $text $corner]
            check {[dict get $st labels] eq [want_labels $bc]} "$corner: circuits {[dict get $st labels]}, not {[want_labels $bc]}"
            check {[dict get $st temps] eq [want_temps $corner]} "$corner: temperatures {[dict get $st temps]}, not {[want_temps $corner]}"
            check {[dict size [dict get $st vals]] == $n * [llength [dict get $st labels]] * [llength [dict get $st temps]]} "$corner: [dict size [dict get $st vals]] figures"
            check {[greatest_misfits $st] eq ""} "$corner: [greatest_misfits $st]"
            # the least put for the greatest, in one column
            set l0 [lindex [dict get $st labels] 0]
            set t0 [lindex [dict get $st temps] 0]
            set col {}
            dict for {k v} [dict get $st vals] { if {[lrange $k 0 1] eq [list $l0 $t0]} { dict set col [lindex $k 2] $v } }
            lassign [far_pair $col] lo hi
            set p $st
            dict set p greatest [list $l0 $t0] [list $lo [dict get $col $lo]]
            check {[greatest_misfits $p] ne ""} "$corner: the least state put for the greatest not caught"
            # the corner's own temperature against char's bench
            set ct [dict get [odax::spec corners] $corner temp]
            set bench [doc_bench_ivdd $text $corner]
            foreach l [list $bc kit-built] {
                set got {}
                dict for {k v} [dict get $st vals] { if {[lrange $k 0 1] eq [list $l $ct]} { dict set got [lindex $k 2] $v } }
                plants_caught [list near_misfits_to [dict get $bench $l] 0.01 1.0] $got 0.01 1.0 "$corner $l at $ct C against the bench"
            }
        }
        if {$peer ne ""} {
            same_columns $text $peer [odax::read_file [file join $::t::root docs $peer.md]] $peer "peer $peer against docs/$peer.md"
        }
    }
}


# ---------------------------------------------------------------------------
# A scratch copy in which odax_fa_1 has a peer.  odax_fapn_1 (the same
# function) is not drawn yet, so in this copy only its schematic
# (cells/odax_fapn_1/odax_fapn_1.cdl, whose M lines the step calls as X
# lines) stands in for its netlist with parasitics, and a placeholder file
# for its layout (the step only asks that it exist); the copy's
# specification names it as odax_fa_1's peer.  The report runs once; the
# cases below read its datasheet.  For the static step's comparison the
# copy's specification also gets static_current limits for odax_fa_1 and
# for odax_fa_2, whose stand-in netlist is the report's kit-built
# equivalent of odax_fa_1 renamed (the static step runs on drawn cells).
array set PC {}
proc peer_copy {} {
    if {[info exists ::PC(doc)]} { return [list $::PC(dir) $::PC(doc)] }
    set d [git_copy report_peer]
    set sf [file join $d spec odax.tcl]
    set sp [odax::read_file $sf]
    set sp2 [string map [list "\n    odax_fapn_1 odax_fa_1\n" "\n    odax_fa_1 odax_fapn_1\n" \
                             "\nset static_current \{\n" "\nset static_current \{\n    odax_fa_1 \{slow,150 1000\}\n    odax_fa_2 \{typ,125 1000\}\n"] $sp]
    check {[string first "odax_fa_1 odax_fapn_1" $sp2] > 0 && [string first "odax_fa_2 \{typ,125" $sp2] > 0} "the copy's specification was not changed"
    odax::write_file $sf $sp2
    placeholder $d odax_fapn_1
    file mkdir [file join $d build cells odax_fapn_1]
    file copy -force [file join $::t::root cells odax_fapn_1 odax_fapn_1.cdl] [file join $d build cells odax_fapn_1 odax_fapn_1_pex.spice]
    set out [file join $d docs peer.md]
    set r [odax_cmd -dir $d report odax_fa_1 -out $out]
    check {[dict get $r rc] == 0} "report with a peer failed: [dict get $r err]"
    set kit [odax::read_file [file join $d build report odax_fa_1_kit.spice]]
    placeholder $d odax_fa_2
    odax::write_file [file join $d cells odax_fa_2 odax_fa_2.cdl] "* placeholder written by tests/test_95_report.tcl\n"
    odax::write_file [file join $d build cells odax_fa_2 odax_fa_2_pex.spice] \
        [regsub -all -line {^(\.(subckt|ends)) odax_fa_1_kit\M} $kit {\1 odax_fa_2}]
    set ::PC(dir) $d
    set ::PC(doc) [odax::read_file $out]
    return [list $d $::PC(doc)]
}

# A placeholder layout file: the step takes the cell as drawn.
proc placeholder {d c} {
    odax::write_file [file join $d cells $c $c.mag] "magic\n# placeholder written by tests/test_95_report.tcl, not a layout\n"
}

# The per-state VDD current (pA) of a static step report (its Ivdd(nA)
# column) -> dict <input pattern> -> pA.
proc static_rpt {file n} {
    set lines [split [odax::read_file $file] \n]
    set hi [lsearch -glob $lines "state *Ivdd(nA)*"]
    if {$hi < 0} { error "$file: no table header" }
    set col [lsearch -exact [regexp -all -inline {\S+} [lindex $lines $hi]] Ivdd(nA)]
    set res {}
    foreach l [lrange $lines [expr {$hi + 1}] end] {
        set w [regexp -all -inline {\S+} $l]
        if {![regexp {^[01]+$} [lindex $w 0]]} { continue }
        dict set res [lindex $w 0] [expr {[num [lindex $w $col] "$file row [lindex $w 0]"] * 1000.0}]
    }
    if {[dict size $res] != $n} { error "$file: [dict size $res] states, not $n" }
    return $res
}

test report.peer_copy_static_against_static_step {
    lassign [peer_copy] d pdoc
    # the static step (tcl/odax/static.tcl, its own deck: an instance for
    # each state, .temp) at a temperature other than the corner's own, on
    # each circuit of the table: 1 % or 1 pA
    foreach {label c corner t} {odax_fa_1 odax_fa_1 slow 150 odax_fapn_1 odax_fapn_1 typ -40 kit-built odax_fa_2 typ 125} {
        set r [odax_cmd -dir $d static $c -corner $corner -temp $t]
        check {[dict get $r rc] == 0} "static $c $corner $t failed: [dict get $r err]"
        set tag [expr {$t == [dict get [odax::spec corners] $corner temp] ? $corner : "${corner}_[string map {- m} $t]C"}]
        set ref [static_rpt [file join $d build cells $c static_$tag.rpt] 8]
        set got {}
        dict for {k v} [dict get [doc_static_t $pdoc $corner] vals] {
            if {[lrange $k 0 1] eq [list $label $t]} { dict set got [lindex $k 2] $v }
        }
        plants_caught [list near_misfits_to $ref 0.01 1.0] $got 0.01 1.0 "$label ($c) at $corner $t C against the static step"
    }
}

test report.peer_copy_cell_and_kit_columns_unchanged {
    lassign [peer_copy] d pdoc
    # odax_fa_1's and the kit-built's figures with a peer beside them are
    # those of docs/odax_fa_1.md, made without one
    set own [odax::read_file [file join $::t::root docs odax_fa_1.md]]
    same_columns $pdoc odax_fa_1 $own odax_fa_1 "odax_fa_1 beside a peer against docs/odax_fa_1.md"
    same_columns $pdoc kit-built $own kit-built "kit-built beside a peer against docs/odax_fa_1.md"
    # and the peer's columns are not the cell's
    check {[catch {same_columns $pdoc odax_fapn_1 $own odax_fa_1 x}]} "the peer's columns equal odax_fa_1's"
    check {[string match "*odax_fa_1 beside odax_fapn_1, the drawn cell of the same function*" $pdoc]} "the datasheet does not name its peer"
    check {[string match "*odax_fapn_1's area, transistors and delays: in its own datasheet*" $pdoc]} "the datasheet does not say what of the peer it leaves out"
}

# The peer's energy per input edge against the independent bench
# (tests/bench: its own decks and input shaping, one experiment a deck) on
# the same stand-in netlist at typ, for every edge of input A (8 edges; B
# and CI are not re-simulated here, to save about 7 s).  Limit: the
# specification's resim_energy_rel of the bench's figure, floor its
# liberty_abs energy, for the energy from VDD and the internal energy
# (the bench's convention for the internal energy of an edge is the
# datasheet's, summed over the outputs that switch).  When this was
# written, a run of all 24 edges of this stand-in came within 1.6 % (from
# VDD) and 2.1 % (internal), both at A falling with B and CI high.
test report.peer_copy_energy_against_bench {
    lassign [peer_copy] d pdoc
    source [file join $::t::root tests bench indep.tcl]
    set su [bench::sim::setup typ]
    set dir [file join [odax::build tmp] report_peer_bench.[pid]]
    file delete -force $dir
    set bcell [bench::indep::cell odax_fapn_1 [file join $d build cells odax_fapn_1 odax_fapn_1_pex.spice] $dir]
    set rs [odax::spec char report_slew]
    set rl [odax::spec char report_load]
    set exps [bench::indep::experiments $bcell [list [list $rs $rl]] A]
    set res [bench::indep::run $su [file join $dir tran] $bcell $exps]
    set vdd [dict get $su vdd]
    set ref [dict create evdd {} eint {}]
    foreach e $exps {
        set side [dict get $e side]
        set st [join [lmap {k v} $side {expr {$v ? $k : "!$k"}}] &]
        set r [dict get $res [dict get $e id]]
        foreach ed {rise fall} {
            set nsw 0
            foreach o [dict get $bcell outputs] { if {[dict exists $r $ed out $o dir]} { incr nsw } }
            set q [expr {([dict get $r $ed qdd_c] + [dict get $r $ed qss_c]) / 2.0}]
            dict set ref evdd [list A $st $ed] [expr {[dict get $r $ed energy_pj] * 1000.0}]
            dict set ref eint [list A $st $ed] [expr {($vdd * $q * 1e12 - 0.5 * $nsw * $rl * $vdd * $vdd) * 1000.0}]
        }
    }
    set rel [odax::spec tolerance resim_energy_rel]
    set abs [expr {1000.0 * [odax::spec tolerance liberty_abs energy]}]
    set en [doc_energy $pdoc typ]
    foreach k {evdd eint} h {"odax_fapn_1 from VDD" "odax_fapn_1 internal"} {
        set got {}
        dict for {key row} $en { if {[lindex $key 0] eq "A"} { dict set got $key [dict get $row $h] } }
        plants_caught [list near_misfits_to [dict get $ref $k] $rel $abs] $got $rel $abs "peer $h against the bench"
        # an input's rise and fall edges swapped, where they lie apart
        set n 0
        dict for {key v} $got {
            lassign $key x st e
            if {$e ne "rise"} { continue }
            set k2 [list $x $st fall]
            set v2 [dict get $got $k2]
            if {abs($v - $v2) <= 2 * max($rel * max(abs($v), abs($v2)), $abs)} { continue }
            check {[llength [near_misfits [swap2 $got $key $k2] [dict get $ref $k] $rel $abs]] == 2} "peer $h: rise and fall of $x when $st swapped not caught"
            incr n
        }
        check {$n > 0} "peer $h: no rise and fall lie far enough apart to show a swap"
    }
}

# ---------------------------------------------------------------------------
# The specification's datasheet_peer, read by odax::datasheet::peer, on
# planted values (the loaded specification is changed in this process only
# and put back after each).
proc with_spec {edits script} {
    set saved $odax::spec_cache
    odax::spec kit
    set sc $odax::spec_cache
    foreach {path v} $edits {
        if {$v eq "-unset-"} { dict unset sc {*}$path } else { dict set sc {*}$path $v }
    }
    set odax::spec_cache $sc
    set rc [catch {uplevel 1 $script} msg]
    set odax::spec_cache $saved
    if {$rc} { return -code error $msg }
    return $msg
}

test report.peer_spec_check {
    # the committed specification: odax_fapn_1 stands beside odax_fa_1 (the
    # same function), no other cell has a peer
    check {[odax::datasheet::peer odax_fapn_1] eq "odax_fa_1"}
    foreach c [odax::built_cells] {
        if {$c ne "odax_fapn_1"} { check {[odax::datasheet::peer $c] eq ""} "$c has a peer" }
    }
    check {[odax::spec kit_equivalent odax_fapn_1] eq [odax::spec kit_equivalent odax_fa_1]} "odax_fapn_1's kit-built equivalent is not odax_fa_1's"
    check {[with_spec {datasheet_peer {odax_ha_1 odax_fa_1}} {odax::datasheet::peer odax_fa_1}] eq ""} "an entry of another cell gave odax_fa_1 a peer"
    foreach {edits pattern} {
        {datasheet_peer -unset-}                     "*no datasheet_peer section*"
        {datasheet_peer odax_fa_1}                   "*does not read as cell and peer pairs*"
        {datasheet_peer {odax_fa_1 x odax_fa_1 y}}   "*does not read as cell and peer pairs*"
        {datasheet_peer {odax_fa_1 {odax_fa_2 odax_fa_4}}} "*is not one cell name*"
        {datasheet_peer {odax_fa_1 odax_nocell_1}}   "*odax_nocell_1 is not a cell of the specification*"
        {datasheet_peer {odax_fa_1 odax_fa_1}}       "*cannot stand beside itself*"
        {datasheet_peer {odax_fa_1 odax_ha_1}}       "*odax_ha_1 has inputs {A B}, odax_fa_1 {A B CI}*"
        {datasheet_peer {odax_fa_1 odax_xor3_1}}     "*odax_xor3_1 has inputs*"
        {datasheet_peer {odax_fa_1 odax_fa_2} {cells odax_fa_2 function CO} {A&B}} "*odax_fa_2's output CO is not odax_fa_1's function (inputs 011)*"
        {datasheet_peer {odax_fa_1 odax_fa_2}}       "*datasheet_peer odax_fa_1: cell odax_fa_2 has no layout yet*"
    } {
        set m [must_raise {with_spec $edits {odax::datasheet::peer odax_fa_1}}]
        check {[string match $pattern $m]} "$edits: '$m' does not match '$pattern'"
    }
}

# Missing or garbled inputs of the peer, end to end: one line, exit 1, no
# datasheet.
test report.peer_inputs_fail {
    foreach {tag edit pattern} {
        nopex  {}                "*missing netlist with parasitics of odax_fapn_1, the specification's datasheet_peer of odax_fa_1*views odax_fapn_1*"
        undrawn odax_fa_2        "*datasheet_peer odax_fa_1: cell odax_fa_2 has no layout yet*"
        garbled garble           "*netlist *odax_fapn_1_pex.spice: .subckt odax_fapn_1 pins are 'CO S A B CI VDD VSS'*"
    } {
        set d [copy_with_pex report_peer_$tag odax_fa_1]
        set peer [expr {$edit eq "odax_fa_2" ? "odax_fa_2" : "odax_fapn_1"}]
        set sf [file join $d spec odax.tcl]
        odax::write_file $sf [string map [list "\n    odax_fapn_1 odax_fa_1\n" "\n    odax_fa_1 $peer\n"] [odax::read_file $sf]]
        if {$peer eq "odax_fapn_1"} { placeholder $d odax_fapn_1 }
        if {$edit eq "garble"} {
            # the stand-in netlist with its two outputs swapped on its
            # .SUBCKT line
            set t [odax::read_file [file join $::t::root cells odax_fapn_1 odax_fapn_1.cdl]]
            set t [string map {".SUBCKT odax_fapn_1 S CO " ".SUBCKT odax_fapn_1 CO S "} $t]
            check {[string first ".SUBCKT odax_fapn_1 CO S " $t] > 0} "the garble changed nothing"
            odax::write_file [file join $d build cells odax_fapn_1 odax_fapn_1_pex.spice] $t
            exec -ignorestderr git -C $d -c init.defaultBranch=main init -q
            exec -ignorestderr git -C $d add -A
            exec -ignorestderr git -C $d -c user.name=odax-test -c user.email=odax-test@invalid commit -q -m copy
        }
        set out [file join $d docs out.md]
        one_line_error [odax_cmd -dir $d report odax_fa_1 -out $out] $pattern
        check {![file exists $out]} "$tag: a failing report wrote its datasheet"
    }
}

# The static session's results read back (odax::datasheet::static_results)
# on planted files: each value lands on its temperature, side and state; a
# garbled, non-finite or missing value, and a log whose operating points
# are not at the temperatures asked, fail with one line.
proc planted_static {dir temps sides inputs} {
    file delete -force $dir
    file mkdir $dir
    set keys {}
    set res ""
    set log ""
    set i 0
    foreach t $temps {
        foreach st [odax::char::states $inputs] {
            set bits [join [dict values $st] {}]
            append log "Doing analysis at TEMP = [format %f $t] and TNOM = 27.000000\n"
            foreach s $sides {
                incr i
                lappend keys static.$t.$s.$bits
                append res "R static.$t.$s.$bits -[format %d $i]E-12\n"
            }
        }
    }
    lappend keys done
    append res "R done 1\n"
    odax::write_file [file join $dir results.txt] $res
    odax::write_file [file join $dir ngspice.log] $log
    return $keys
}

test report.static_results_on_planted_files {
    set dir [file join [odax::build tmp] report_static_planted]
    set temps {-40 27}
    set sides {odax kit}
    set keys [planted_static $dir $temps $sides {A B}]
    set r [odax::datasheet::static_results $dir $keys $temps $sides {A B} planted]
    # the i-th value written is i pA (the sign turned: out of the source)
    set i 0
    foreach t $temps {
        foreach bits {00 01 10 11} {
            foreach s $sides {
                incr i
                check {abs([dict get $r $t $s $bits] - $i) < 1e-9} "$t $s $bits: [dict get $r $t $s $bits], not $i"
            }
        }
    }
    foreach {what from to pattern} {
        nan       "R static.27.kit.10 -14E-12" "R static.27.kit.10 nan"   "*not a finite number for static.27.kit.10*"
        garbled   "R static.27.kit.10 -14E-12" "R static.27.kit.10 -1.4.E" "*not a finite number for static.27.kit.10*"
        missing   "R static.27.kit.10 -14E-12\n" ""                      "*missing result static.27.kit.10*"
        unparsed  "R static.27.kit.10 -14E-12" "R static.27.kit.10"      "*unparsed line*"
    } {
        planted_static $dir $temps $sides {A B}
        set f [file join $dir results.txt]
        set t [odax::read_file $f]
        check {[string first $from $t] >= 0} "$what: the plant does not apply"
        odax::write_file $f [string map [list $from $to] $t]
        set m [must_raise {odax::datasheet::static_results $dir $keys $temps $sides {A B} planted}]
        check {[string match $pattern $m] && [llength [split $m \n]] == 1} "$what: '$m'"
    }
    foreach {what edit} {
        one_op_less {regsub {Doing analysis at TEMP = 27\.000000[^\n]*\n} $t {}}
        wrong_temp  {regsub {TEMP = 27\.000000} $t {TEMP = 25.000000}}
        no_temp     {regsub -all {Doing analysis at TEMP[^\n]*\n} $t {}}
    } {
        planted_static $dir $temps $sides {A B}
        set f [file join $dir ngspice.log]
        set t [odax::read_file $f]
        set t2 [eval $edit]
        check {$t2 ne $t} "$what: the plant does not apply"
        odax::write_file $f $t2
        set m [must_raise {odax::datasheet::static_results $dir $keys $temps $sides {A B} planted}]
        check {[string match "planted: ngspice ran * operating points at *, not 4 at each of {-40 27} C*" $m]} "$what: '$m'"
    }
}

# The static deck sets each side's inputs to the state whose key it writes
# after each operating point, at the temperature set before it: read back
# line by line here.
test report.static_deck_states {
    set ctx [dict create corner typ vdd 1.2 model mos_tt modellib /x/cornerMOSlv.lib]
    set dk [odax::datasheet::static_deck $ctx {-40 150} {{odax c c.spice} {kit k k.spice}} {A B CI} {S CO}]
    set lv {}
    set temp ""
    set n 0
    set ops 0
    foreach l [split [dict get $dk text] \n] {
        if {[regexp {^option temp=(\S+)$} $l -> temp]} { continue }
        if {[regexp {^alter vin_(\w+)_(\w+) dc = (\S+)$} $l -> s x v]} { dict set lv $s $x [expr {$v == 1.2 ? 1 : ($v == 0 ? 0 : "?")}]; continue }
        if {$l eq "op"} { incr ops; continue }
        if {[regexp {^echo R static\.(\S+)\.(\w+)\.([01]+) \$&i\(vdd_(\w+)\) >> results.txt$} $l -> t s bits src]} {
            check {$t eq $temp} "key at $t written at temperature $temp"
            check {$src eq $s} "key of side $s reads the VDD source of $src"
            check {"[dict get $lv $s a][dict get $lv $s b][dict get $lv $s ci]" eq $bits} "key $bits of $s written with inputs [dict get $lv $s]"
            incr n
        }
    }
    check {$n == 2 * 2 * 8 && $ops == 2 * 8} "$n keys, $ops operating points"
    check {[llength [dict get $dk keys]] == $n + 1}
    # every side's instance on its own VDD source, outputs and inputs in the
    # convention's order
    check {[string first "X_odax o_odax_s o_odax_co i_odax_a i_odax_b i_odax_ci vdd_odax 0 c\n" [dict get $dk text]] >= 0}
    check {[string first "Vdd_kit vdd_kit 0 1.2\n" [dict get $dk text]] >= 0}
    # the temperatures of a corner: the specification's and the corner's own
    foreach corner [odax::spec ci_corners] {
        check {[odax::datasheet::static_temps $corner] == [want_temps $corner]} "$corner: [odax::datasheet::static_temps $corner]"
    }
}

# The greatest state: by magnitude, the sign kept, on unequal inputs in
# both orders.
test report.greatest_state_both_orders {
    set d {000 5.0 001 -9.0 010 7.0 011 1.0}
    set r {}
    foreach {k v} $d { set r [linsert $r 0 $k $v] }
    foreach y [list $d $r] {
        check {[odax::report::greatest_state $y] eq {001 -9.0}} "greatest of {$y}: [odax::report::greatest_state $y]"
    }
    check {[odax::report::greatest_state {00 1.0 01 2.0}] eq {01 2.0}}
    check {[odax::report::greatest_state {01 2.0 00 1.0}] eq {01 2.0}}
    must_raise {odax::report::greatest_state {}}
}
