# The Liberty check, `tclsh bin/odax.tcl libcheck -corner C` (tcl/odax/
# libcheck.tcl): what a Liberty file declares (header, grid, each pin's
# limits) against what was characterised, read by this project's reader and
# by OpenSTA.
#  - the committed files of the CI corners pass, with every pin's checks
#    counted;
#  - the checker's case c-libmaxcap (tests/fixtures/c-libmaxcap): on a copy
#    with its patch, libcheck fails on each file and names every output pin
#    and its max_capacitance in both readings, and char with the patched
#    writer fails before it installs a file;
#  - on every drawn cell of the specification, at each CI corner: each pin
#    limit (output min_capacitance, max_capacitance, max_transition; input
#    max_transition) moved just past its value on each side, one pin at a
#    time, or removed, fails in the Liberty reading naming that pin alone;
#    moved on each side, fails in the OpenSTA reading naming that pin alone;
#  - each header entry (units, thresholds, nominal and operating conditions,
#    voltage map, default limits, templates, the library's name) moved on
#    each side or removed fails naming it alone;
#  - the covered range of a pin's tables is the greatest first and the least
#    last value, on unequal tables in both orders;
#  - the file's structure on every drawn cell: a cell twice or undrawn, an
#    input with a capacitance limit, a direction neither input nor output
#    or given twice; a supply not the cells', two operating conditions;
#  - garbled and missing inputs: a missing or cut file, a missing tool, an
#    OpenSTA that fails, warns, stops early or prints a line not read.
# lane: libcheck 1 (tests/run.tcl: the files of a lane run one after another,
#   lanes side by side; here: libcheck writes build/libcheck, and project
#   copies under build/tmp)
source [file join $::t::root tcl odax libcheck.tcl]

set ::corners [odax::spec ci_corners]
set ::ch [odax::spec char]

proc lib_of {corner {root {}}} {
    if {$root eq ""} { set root $::t::root }
    return [file join $root lib odax_[odax::libname $corner].lib]
}

# The parsed committed file of a corner (read once).
proc tree_of {corner} {
    if {![info exists ::trees($corner)]} {
        set ::texts($corner) [committed lib/odax_[odax::libname $corner].lib]
        set ::trees($corner) [odax::liberty::parse_text $::texts($corner) $corner]
    }
    return $::trees($corner)
}

proc temp_of {corner} { return [dict get [odax::check_corner $corner] temp] }

# A number moved just past itself: side +1 or -1, by 1e-5 of itself (the
# writer's six significant digits still tell it apart).
proc nudge {v side} {
    if {$v == 0} { return [expr {$side * 0.001}] }
    return [format %.6g [expr {$v * (1 + $side * 1e-5)}]]
}

# Selectors of items of a parsed group's body: {kind name ?arg0? ?nth?},
# the nth (from 0) item of that kind and name whose first argument is arg0
# (any, when arg0 is empty).  Returns the index in the body, -1 if none.
proc tree_index {body sel} {
    lassign $sel kind name arg nth
    if {$nth eq ""} { set nth 0 }
    set i 0; set n 0
    foreach it $body {
        if {[lindex $it 0] eq $kind && [lindex $it 1] eq $name && ($arg eq "" || [lindex $it 2 0] eq $arg)} {
            if {$n == $nth} { return $i }
            incr n
        }
        incr i
    }
    return -1
}

# A parsed group (a group {group TYPE ARGS BODY}) with one item of its body
# replaced or removed.  path: selectors down to the item; value: the new
# value of an attribute or the new arguments of a complex attribute or
# group, or -delete-.
proc tree_edit {tree path value} {
    set body [lindex $tree 3]
    set idx [tree_index $body [lindex $path 0]]
    if {$idx < 0} { error "tree_edit: no [lindex $path 0]" }
    if {[llength $path] == 1} {
        if {$value eq "-delete-"} {
            set body [lreplace $body $idx $idx]
        } else {
            set it [lindex $body $idx]
            lset it 2 $value
            set body [lreplace $body $idx $idx $it]
        }
    } else {
        set body [lreplace $body $idx $idx [tree_edit [lindex $body $idx] [lrange $path 1 end] $value]]
    }
    return [lreplace $tree 3 3 $body]
}

# A parsed group with an item added at the end of the body of the group at
# path (the top group itself when path is empty).
proc tree_append {tree path item} {
    set body [lindex $tree 3]
    if {![llength $path]} { return [lreplace $tree 3 3 [concat $body [list $item]]] }
    set idx [tree_index $body [lindex $path 0]]
    if {$idx < 0} { error "tree_append: no [lindex $path 0]" }
    set body [lreplace $body $idx $idx [tree_append [lindex $body $idx] [lrange $path 1 end] $item]]
    return [lreplace $tree 3 3 $body]
}

# The item at path of a parsed group.
proc tree_item {tree path} {
    foreach sel $path {
        set idx [tree_index [lindex $tree 3] $sel]
        if {$idx < 0} { error "tree_item: no $sel" }
        set tree [lindex $tree 3 $idx]
    }
    return $tree
}

# The value (an attribute's value, a complex attribute's or a group's
# arguments) of the item at path.
proc tree_get {tree path} { return [lindex [tree_item $tree $path] 2] }

# The Liberty text of a corner with one attribute line of one pin replaced
# (value) or removed (-delete-); the line must be found once, in the pin's
# own block as the writer lays it out.
proc plant_text {text cell pin attr value} {
    set out {}
    set c ""; set p ""; set n 0
    foreach line [split $text \n] {
        if {[regexp {^  cell \((\S+)\) \{$} $line -> c]} { set p "" }
        if {[regexp {^    pin \((\S+)\) \{$} $line -> p]} {}
        if {$c eq $cell && $p eq $pin && [regexp "^      $attr : \[^;\]*;\$" $line]} {
            incr n
            if {$value eq "-delete-"} { continue }
            set line "      $attr : $value;"
        }
        lappend out $line
    }
    if {$n != 1} { error "plant_text: $cell/$pin $attr found $n times" }
    return [join $out \n]
}

# The limits of each pin of a cell: {pin attr} pairs, from the
# specification's inputs and outputs.
proc pin_limits {cell} {
    set sc [odax::spec cells $cell]
    set out {}
    foreach o [dict get $sc outputs] {
        foreach a {min_capacitance max_capacitance max_transition} { lappend out $o $a }
    }
    foreach i [dict get $sc inputs] { lappend out $i max_transition }
    return $out
}

# Problems that name anything but cell/pin.
proc others {problems cell pin} {
    set out {}
    foreach p $problems {
        if {![string match "$cell/$pin:*" $p] && ![string match "$cell/$pin *" $p]} { lappend out $p }
    }
    return $out
}

# ---------------------------------------------------------------------------
foreach corner $::corners {
    test libcheck.committed_passes.$corner [list apply {{corner} {
        set r [odax_cmd libcheck -corner $corner]
        check {[dict get $r rc] == 0} "libcheck -corner $corner failed: [dict get $r err]"
        set nout 0; set npin 0
        foreach cell [odax::built_cells] {
            incr nout [llength [dict get [odax::spec cells $cell] outputs]]
            incr npin [llength [dict get [odax::spec cells $cell] outputs]]
            incr npin [llength [dict get [odax::spec cells $cell] inputs]]
        }
        set ncell [llength [odax::built_cells]]
        check {[regexp -line "^Liberty reading  PASS  $ncell cells, $npin pins, \\d+ tables\$" [dict get $r out]]} [dict get $r out]
        # OpenSTA: each output's max and min capacitance, each pin's max slew,
        # past the limit and at it
        set want [expr {4 * $nout + 2 * $npin}]
        check {[regexp -line "^OpenSTA reading  PASS  $want pin checks\$" [dict get $r out]]} "$want pin checks wanted: [dict get $r out]"
        # and the same from the procs, on the committed text
        check {[odax::libcheck::own_problems [tree_of $corner] $corner [temp_of $corner]] eq {}}
    }} $corner]
}

# The checker's case c-libmaxcap: its patch on a copy (tests/lib.tcl
# apply_fixture).
test libcheck.fixture_max_capacitance_x10 {
    set d [project_copy libcheck_maxcap]
    apply_fixture $d c-libmaxcap/max_capacitance_x10.patch
    foreach corner $::corners {
        set r [odax_cmd -dir $d libcheck -corner $corner]
        one_line_error $r "*libcheck*max_capacitance*"
        set rpt [odax::read_file [file join $d build libcheck [odax::libname $corner] libcheck.rpt]]
        check {[regexp -line {^Liberty reading  FAIL} $rpt] && [regexp -line {^OpenSTA reading  FAIL} $rpt]} $rpt
        foreach cell [odax::built_cells] {
            foreach o [dict get [odax::spec cells $cell] outputs] {
                check {[string first "Liberty reading: $cell/$o: max_capacitance 3, expected 0.3 " $rpt] >= 0} "$corner: the Liberty reading does not name $cell/$o's max_capacitance: $rpt"
                check {[string first "OpenSTA reading: $cell/$o: OpenSTA's max_capacitance limit is 3.000000000, " $rpt] >= 0} "$corner: the OpenSTA reading does not name $cell/$o's max_capacitance: $rpt"
            }
            foreach i [dict get [odax::spec cells $cell] inputs] {
                check {[string first "$cell/$i:" $rpt] < 0} "$corner: the report names the input $cell/$i: $rpt"
            }
        }
    }
}

# The patched writer in char: odax_ha_1 alone on a 3 x 3 grid (UNMET.md,
# "Characterisation", says why not every drawn cell; the
# specification copy's axes and sample, as tests/test_40_char.tcl's
# scratch cells); char fails before it installs the file it wrote, and
# leaves lib/ and verilog/ as they were.
test libcheck.fixture_writer_stopped_by_char {
    set cell odax_ha_1
    set d [copy_with_pex libcheck_char $cell]
    keep_only_cells $d $cell
    set f [file join $d spec odax.tcl]
    set spec [odax::read_file $f]
    set ok [regsub {slews\s+\{[^\}]*\}} $spec {slews     {0.0186 0.0966 0.6408}} spec]
    incr ok [regsub {loads\s+\{[^\}]*\}} $spec {loads     {0.001 0.0234 0.108}} spec]
    incr ok [regsub {(?n)^(\s*ref_sample\s+).*$} $spec {\1{{0.0186 0.001} {0.0186 0.108} {0.6408 0.001} {0.6408 0.108} {0.0966 0.0234}}} spec]
    check {$ok == 3} "axes or sample not found in the specification copy"
    odax::write_file $f $spec
    apply_fixture $d c-libmaxcap/max_capacitance_x10.patch
    set before [sums $d {lib verilog}]
    set r [odax_cmd -dir $d char -corner typ -jobs 1]
    one_line_error $r "*does not declare what was characterised*$cell/S: max_capacitance 1.08, expected 0.108 *"
    check {[string first "$cell/CO: max_capacitance 1.08, expected 0.108 " [dict get $r err]] >= 0} [dict get $r err]
    check {[sums $d {lib verilog}] eq $before} "a failed char changed lib/ or verilog/"
}

# ---------------------------------------------------------------------------
# Every pin limit of every drawn cell, one at a time, each side, in both
# readings; removed, in the Liberty reading (OpenSTA then takes the
# library's default, which the Liberty reading judges on its own).
foreach corner $::corners {
    foreach bc [odax::built_cells] {
        test libcheck.planted_pin_limits.$corner.$bc [list apply {{corner cell} {
            set tree [tree_of $corner]
            set temp [temp_of $corner]
            set text $::texts($corner)
            set dir [odax::build tmp libcheck_plant $corner $cell]
            foreach {pin attr} [pin_limits $cell] {
                set path [list [list group cell $cell] [list group pin $pin] [list attr $attr]]
                set v [tree_get $tree $path]
                foreach side {1 -1 del} {
                    set nv [expr {$side eq "del" ? "-delete-" : [nudge $v $side]}]
                    set p [odax::libcheck::own_problems [tree_edit $tree $path $nv] $corner $temp]
                    check {[llength $p] == 1} "$corner $cell/$pin $attr $v -> $nv: [llength $p] problems: $p"
                    set w [expr {$side eq "del" ? "$cell/$pin: no $attr *" : "$cell/$pin: $attr $nv, expected $v *"}]
                    check {[string match $w [lindex $p 0]]} "$corner $cell/$pin $attr -> $nv: [lindex $p 0]"
                    if {$side eq "del"} { continue }
                    # OpenSTA's reading of the same file
                    set lib [file join $dir plant.lib]
                    odax::write_file $lib [plant_text $text $cell $pin $attr $nv]
                    set sr [odax::libcheck::sta_reading $lib $tree $corner $temp $dir]
                    set sp [dict get $sr problems]
                    set ck [dict get {min_capacitance min_capacitance max_capacitance max_capacitance max_transition max_slew} $attr]
                    check {[llength [lsearch -all -glob $sp "$cell/$pin: OpenSTA's $ck limit is *"]] == 1} "$corner $cell/$pin $attr -> $nv: OpenSTA reading: $sp"
                    check {[others $sp $cell $pin] eq {}} "$corner $cell/$pin $attr -> $nv: the OpenSTA reading names others: [others $sp $cell $pin]"
                }
            }
        }} $corner $bc]
    }
}

# ---------------------------------------------------------------------------
# The header, entry by entry: each moved on each side (or changed, for a
# name) and removed fails alone, naming the entry.
proc header_cases {corner} {
    set c [odax::check_corner $corner]
    set name odax_[odax::libname $corner]
    set cases {}
    set nums {nom_voltage nom_temperature nom_process slew_derate_from_library
        default_max_capacitance default_max_transition
        input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall}
    foreach a $nums { lappend cases [list [list attr $a]] num $a }
    foreach a {voltage temperature process} {
        lappend cases [list [list group operating_conditions $name] [list attr $a]] num $a
    }
    foreach a {time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit delay_model default_operating_conditions} {
        lappend cases [list [list attr $a]] text $a
    }
    lappend cases [list [list cattr capacitive_load_unit]] unit capacitive_load_unit
    lappend cases [list [list cattr voltage_map VDD]] map {voltage_map \(VDD}
    lappend cases [list [list cattr voltage_map VSS]] map {voltage_map \(VSS}
    foreach tg {{lu_table_template delay_template_7x7} {power_lut_template energy_template_7x7} {power_lut_template passive_energy_template_7x1}} {
        lassign $tg kind tn
        lappend cases [list [list group $kind $tn] [list cattr index_1]] axis "$kind\\($tn\\): .*index_1"
        if {$tn ne "passive_energy_template_7x1"} {
            lappend cases [list [list group $kind $tn] [list cattr index_2]] axis "$kind\\($tn\\): .*index_2"
            lappend cases [list [list group $kind $tn] [list attr variable_2]] text variable_2
        }
        lappend cases [list [list group $kind $tn] [list attr variable_1]] text variable_1
    }
    return $cases
}

foreach corner $::corners {
    test libcheck.planted_header.$corner [list apply {{corner} {
        set tree [tree_of $corner]
        set temp [temp_of $corner]
        foreach {path kind what} [header_cases $corner] {
            set v [tree_get $tree $path]
            switch -- $kind {
                num  { set news [list [nudge $v 1] [nudge $v -1]] }
                text { set news [list "${v}_x"] }
                unit { set news [list {1 ff} {1000 pf}] }
                map  { set news [list [list [lindex $v 0] [nudge [lindex $v 1] 1]] [list [lindex $v 0] [nudge [lindex $v 1] -1]]] }
                axis {
                    set ax [split [lindex $v 0] ,]
                    set news {}
                    foreach side {1 -1} {
                        set l [lreplace $ax end end " [nudge [string trim [lindex $ax end]] $side]"]
                        lappend news [list [join $l ,]]
                    }
                }
            }
            lappend news -delete-
            foreach nv $news {
                set p [odax::libcheck::own_problems [tree_edit $tree $path $nv] $corner $temp]
                check {[llength $p] == 1} "$corner [join $path /] -> $nv: [llength $p] problems: $p"
                check {[regexp -- $what [lindex $p 0]]} "$corner [join $path /] -> $nv: the problem does not name $what: [lindex $p 0]"
            }
        }
        # the library's name
        set t2 [lreplace $tree 2 2 [list odax_nokit]]
        set p [odax::libcheck::own_problems $t2 $corner $temp]
        check {[llength $p] == 1 && [string match "*named odax_nokit*" [lindex $p 0]]} $p
        # the wrong corner: another CI corner's file judged as this one
        foreach other $::corners {
            if {$other eq $corner} { continue }
            set p [odax::libcheck::own_problems [tree_of $other] $corner $temp]
            foreach w {"*named*" "*nom_voltage*" "*nom_temperature*" "*voltage_map (VDD*"} {
                check {[llength [lsearch -all -glob $p $w]] >= 1} "$other judged as $corner: no problem $w: $p"
            }
        }
    }} $corner]
}

# A table off the grid: one table of one pin of each drawn cell, its
# greatest load moved on each side; the problem names the table, and a
# table that ends early takes the pin's max_capacitance with it.
foreach corner $::corners {
    test libcheck.planted_table_axis.$corner [list apply {{corner} {
        set tree [tree_of $corner]
        set temp [temp_of $corner]
        foreach cell [odax::built_cells] {
            set o [lindex [dict get [odax::spec cells $cell] outputs] 0]
            set path [list [list group cell $cell] [list group pin $o] [list group timing] [list group cell_rise] [list cattr index_2]]
            set v [tree_get $tree $path]
            set ax [split [lindex $v 0] ,]
            foreach side {1 -1} {
                set nv [list [join [lreplace $ax end end " [nudge [string trim [lindex $ax end]] $side]"] ,]]
                set p [odax::libcheck::own_problems [tree_edit $tree $path $nv] $corner $temp]
                check {[llength [lsearch -all -glob $p "$cell/$o timing * cell_rise: index_2 *"]] == 1} "$corner $cell/$o: $p"
                check {[others $p $cell $o] eq {}} "$corner $cell/$o: others named: [others $p $cell $o]"
                set n [expr {$side == 1 ? 1 : 2}]
                check {[llength $p] == $n} "$corner $cell/$o side $side: [llength $p] problems, $n wanted: $p"
                if {$side == -1} {
                    check {[llength [lsearch -all -glob $p "$cell/$o: max_capacitance *, expected [nudge [lindex [dict get $::ch loads] end] -1] *"]] == 1} $p
                }
            }
        }
    }} $corner]
}

# ---------------------------------------------------------------------------
# The covered range: the greatest first value and the least last value of
# unequal tables, in both orders; min and max exchanged would fail.
test libcheck.covered_both_orders {
    set a [dict create index_1 {0.01 0.5 2.5} index_2 {0.001 0.1 0.3}]
    set b [dict create index_1 {0.02 0.5 1.2} index_2 {0.002 0.1 0.18}]
    foreach order [list [list $a $b] [list $b $a]] {
        check {[odax::libcheck::covered $order index_2] eq {0.002 0.18}} [odax::libcheck::covered $order index_2]
        check {[odax::libcheck::covered $order index_1] eq {0.02 1.2}} [odax::libcheck::covered $order index_1]
    }
    check {[odax::libcheck::covered [list $a] index_2] eq {0.001 0.3}}
    check {[odax::libcheck::covered {} index_2] eq {}}
    # in a file: odax_ha_1's first output, its first table and then its last
    # table ending early (load 0.18, slew 1.263) or starting late (0.0234):
    # the pin's limits must follow, whichever table it is
    set corner [lindex $::corners 0]
    set tree [tree_of $corner]
    set temp [temp_of $corner]
    set cell [lindex [odax::built_cells] 0]
    set o [lindex [dict get [odax::spec cells $cell] outputs] 0]
    set i [lindex [dict get [odax::spec cells $cell] inputs] 0]
    set pg [odax::liberty::pin_group $tree $cell $o]
    set ng [llength [odax::libparse::find [lindex $pg 3] group timing]]
    foreach which [list 0 [expr {$ng - 1}]] {
        set tpath [list [list group cell $cell] [list group pin $o] [list group timing {} $which]]
        set rel [tree_get $tree [concat $tpath [list {attr related_pin}]]]
        foreach {axis pos new want} [list index_2 end 0.18 "$cell/$o: max_capacitance [lindex [dict get $::ch loads] end], expected 0.18 *" \
                                          index_2 0 0.0234 "$cell/$o: min_capacitance [lindex [dict get $::ch loads] 0], expected 0.0234 *" \
                                          index_1 end 1.263 "$cell/$rel: max_transition [lindex [dict get $::ch slews] end], expected 1.263 *"] {
            set apath [concat $tpath [list {group cell_rise} [list cattr $axis]]]
            set ax [lreplace [split [lindex [tree_get $tree $apath] 0] ,] $pos $pos " $new"]
            set p [odax::libcheck::own_problems [tree_edit $tree $apath [list [string trimleft [join $ax ,]]]] $corner $temp]
            check {[llength [lsearch -all -glob $p $want]] == 1} "timing group $which of $cell/$o, $axis $pos -> $new: no '$want' in $p"
        }
    }
}

# The file's structure, on every drawn cell: its cell group given twice or
# under a name the specification does not draw, an input pin with a
# capacitance limit, a pin whose direction is neither input nor output or
# given twice; and a supply the cells do not have in the voltage map, two
# operating_conditions groups.  Each fails alone, naming what is wrong.
test libcheck.planted_structure {
    set corner [lindex $::corners 0]
    set tree [tree_of $corner]
    set temp [temp_of $corner]
    set one {{p want} {
        check {[llength $p] == 1 && [string match $want [lindex $p 0]]} "wanted one problem '$want': $p"
    }}
    foreach cell [odax::built_cells] {
        set cg [odax::liberty::cell_group $tree $cell]
        apply $one [odax::libcheck::own_problems [tree_append $tree {} $cg] $corner $temp] "*cell $cell given twice*"
        apply $one [odax::libcheck::own_problems [tree_append $tree {} [lreplace $cg 2 2 odax_nokit_1]] $corner $temp] "*cell odax_nokit_1 is not a drawn cell*"
        set i [lindex [dict get [odax::spec cells $cell] inputs] 0]
        set o [lindex [dict get [odax::spec cells $cell] outputs] 0]
        foreach k {min_capacitance max_capacitance} {
            apply $one [odax::libcheck::own_problems [tree_append $tree [list [list group cell $cell] [list group pin $i]] [list attr $k 0.3]] $corner $temp] "$cell/$i: an input pin with $k"
        }
        foreach pin [list $i $o] {
            set path [list [list group cell $cell] [list group pin $pin] {attr direction}]
            apply $one [odax::libcheck::own_problems [tree_edit $tree $path inout] $corner $temp] "$cell/$pin: direction inout *"
            set dir [tree_get $tree $path]
            apply $one [odax::libcheck::own_problems [tree_append $tree [lrange $path 0 1] [list attr direction $dir]] $corner $temp] "$cell/$pin: 2 direction attributes *"
        }
    }
    apply $one [odax::libcheck::own_problems [tree_append $tree {} {cattr voltage_map {VDDX 1.2}}] $corner $temp] "*voltage_map (VDDX) names a supply*"
    set oc [lindex [odax::libparse::find [lindex $tree 3] group operating_conditions] 0]
    apply $one [odax::libcheck::own_problems [tree_append $tree {} $oc] $corner $temp] "*2 operating_conditions groups*"
}

# ---------------------------------------------------------------------------
# Garbled and missing inputs.
test libcheck.cli_errors {
    one_line_error [odax_cmd libcheck] "*usage*"
    one_line_error [odax_cmd libcheck -corner] "*"
    one_line_error [odax_cmd libcheck -corner nokit] "*unknown corner: nokit*"
    one_line_error [odax_cmd libcheck -corner typ -temp warm] "*not a number*"
    one_line_error [odax_cmd libcheck -corner typ -frob 1] "*unknown option -frob*"
    one_line_error [odax_cmd libcheck -corner typ -lib [file join [odax::build tmp] no_such.lib]] "*missing input file*no_such.lib*"
    # a committed file of another corner judged as typ
    set other [lindex [lsearch -all -inline -not -exact $::corners typ] 0]
    one_line_error [odax_cmd libcheck -corner typ -lib [lib_of $other]] "*nom_voltage*"
}

test libcheck.garbled_file {
    set corner [lindex $::corners 0]
    tree_of $corner
    set text $::texts($corner)
    set dir [odax::build tmp libcheck_garbled]
    # cut in half, a stray brace, empty
    set cuts [list [string range $text 0 [expr {[string length $text] / 2}]] "*does not parse*" \
                  "$text\n\}\n" "*does not parse*" \
                  "" "*expected one library group*"]
    set i 0
    foreach {t pat} $cuts {
        set f [file join $dir g[incr i].lib]
        odax::write_file $f $t
        one_line_error [odax_cmd libcheck -corner $corner -lib $f] $pat
    }
    # a cell taken out: the Liberty reading names it
    set cell [lindex [odax::built_cells] end]
    set cg [odax::liberty::cell_group [tree_of $corner] $cell]
    set lb [lindex [tree_of $corner] 3]
    set k [lsearch -exact $lb $cg]
    set p [odax::libcheck::own_problems [lreplace [tree_of $corner] 3 3 [lreplace $lb $k $k]] $corner [temp_of $corner]]
    check {[lsearch -glob $p "*no cell $cell *"] >= 0} $p
    # a pin's limit line removed from the file: libcheck fails naming it
    set o [lindex [dict get [odax::spec cells $cell] outputs] 0]
    set f [file join $dir nomax.lib]
    odax::write_file $f [plant_text $text $cell $o max_capacitance -delete-]
    one_line_error [odax_cmd libcheck -corner $corner -lib $f] "*$cell/$o: no max_capacitance*"
    # a limit that is not a number
    odax::write_file $f [plant_text $text $cell $o max_capacitance big]
    one_line_error [odax_cmd libcheck -corner $corner -lib $f] "*$cell/$o: max_capacitance 'big' is not a number*"
}

# OpenSTA missing, failing, warning, stopping early: each is a failure.
test libcheck.sta_missing_or_broken {
    set corner [lindex $::corners 0]
    set real [auto_execok sta]
    check {$real ne ""} "no sta on PATH"
    set bin [odax::build tmp libcheck_fakebin]
    file delete -force $bin
    file mkdir $bin
    # a PATH without sta (the tools the step runs besides it, and none else)
    foreach t {timeout} {
        file link -symbolic [file join $bin $t] [auto_execok $t]
    }
    one_line_error [odax_cmd -env [list PATH $bin] libcheck -corner $corner] "*missing tool: sta*"
    set fake [file join $bin sta]
    foreach {body want} [list \
        "#!/bin/sh\nexit 3\n" "*OpenSTA exited with 3*" \
        "#!/bin/sh\nexit 0\n" "*OpenSTA did not finish its script*" \
        "#!/bin/sh\n$real \"\$@\"\necho 'Warning: a planted warning'\n" "*OpenSTA: Warning: a planted warning*" \
        "#!/bin/sh\necho 'odax libcheck: OpenSTA done'\n" "*OpenSTA wrote no past_max report*"] {
        odax::write_file $fake $body
        file attributes $fake -permissions 0755
        one_line_error [odax_cmd -env [list PATH $bin:$::env(PATH)] libcheck -corner $corner] $want
    }
}

# OpenSTA's report: the real one reads; a line not read, a record without
# its slack or its limit, a line before any check raise; an empty report
# leaves every pin without its check.
test libcheck.sta_report_parse {
    set corner [lindex $::corners 0]
    set dir [odax::build tmp libcheck_report]
    set sr [odax::libcheck::sta_reading [lib_of $corner] [tree_of $corner] $corner [temp_of $corner] $dir]
    check {[dict get $sr problems] eq {}} [dict get $sr problems]
    set rpt [odax::read_file [file join $dir past_max.rpt]]
    set recs [odax::libcheck::parse_sta_report $rpt]
    check {[llength $recs] > 0}
    foreach r $recs {
        foreach k {check pin limit value slack verdict} { check {[dict exists $r $k]} "record without $k: $r" }
    }
    must_raise { odax::libcheck::parse_sta_report "$rpt\nsomething else\n" }
    must_raise { odax::libcheck::parse_sta_report "Pin u_x/A ^\n$rpt" }
    set lines [split $rpt \n]
    set k [lsearch -regexp $lines {^Slack}]
    must_raise { odax::libcheck::parse_sta_report [join [lreplace $lines $k $k] \n] }
    set k [lsearch -regexp $lines {^max capacitance\s+[0-9]}]
    if {$k < 0} { set k [lsearch -regexp $lines {^max slew\s+[0-9]}] }
    check {$k >= 0} "no limit line in the report"
    must_raise { odax::libcheck::parse_sta_report [join [lreplace $lines $k $k] \n] }
    check {[odax::libcheck::parse_sta_report ""] eq {}}
    # a fake OpenSTA that writes empty reports: every pin lacks its checks
    set bin [odax::build tmp libcheck_fakebin2]
    file delete -force $bin
    file mkdir $bin
    set fake [file join $bin sta]
    odax::write_file $fake "#!/bin/sh\nfor f in past_max past_min at_max at_min; do : > \"[file join [file normalize [odax::build libcheck [odax::libname $corner]]]]/\$f.rpt\"; done\necho 'odax libcheck: OpenSTA done'\n"
    file attributes $fake -permissions 0755
    set r [odax_cmd -env [list PATH $bin:$::env(PATH)] libcheck -corner $corner]
    one_line_error $r "*OpenSTA reports no max_capacitance check*"
    foreach cell [odax::built_cells] {
        foreach pin [concat [dict get [odax::spec cells $cell] outputs] [dict get [odax::spec cells $cell] inputs]] {
            check {[string first "$cell/$pin: past_max: OpenSTA reports no max_slew check" [dict get $r err]] >= 0} "$cell/$pin not named"
        }
    }
    # a fake OpenSTA that writes the real reports with one record given
    # twice, one of a pin the netlist does not have and one of a check not
    # asked for: each is named
    set saved [file join [odax::build tmp libcheck_report_real]]
    file delete -force $saved
    file mkdir $saved
    foreach f {past_max past_min at_max at_min} { file copy -force [file join $dir $f.rpt] $saved }
    set recs [split [string trim [odax::read_file [file join $saved at_min.rpt]]] \n]
    # the first record of at_min.rpt (min capacitance): its lines after the
    # section's title, up to its Slack line
    set k [lsearch -regexp $recs {^Slack}]
    set rec [join [lrange $recs 1 $k] \n]
    check {[regexp -line {^Pin (\S+) } $rec -> rpin]} "no Pin line in: $rec"
    set text "[join $recs \n]\n\n$rec\n\n[string map [list "Pin $rpin " "Pin u_nokit/Z "] $rec]\n"
    regsub -all -line {^min capacitance } $rec {max slew } srec
    regsub -all -line {^capacitance } $srec {slew } srec
    odax::write_file [file join $saved at_min_bad.rpt] "$text\nmax slew\n\n$srec\n"
    set out [file join [file normalize [odax::build libcheck [odax::libname $corner]]]]
    odax::write_file $fake "#!/bin/sh\nfor f in past_max past_min at_max; do cp \"$saved/\$f.rpt\" \"$out/\$f.rpt\"; done\ncp \"$saved/at_min_bad.rpt\" \"$out/at_min.rpt\"\necho 'odax libcheck: OpenSTA done'\n"
    set r [odax_cmd -env [list PATH $bin:$::env(PATH)] libcheck -corner $corner]
    one_line_error $r "*"
    foreach w [list "at_min: OpenSTA reports min_capacitance of $rpin twice" \
                   "at_min: OpenSTA reports min_capacitance of u_nokit/Z, not a pin of the netlist" \
                   "at_min: OpenSTA reports max_slew, not asked for"] {
        check {[string first $w [dict get $r err]] >= 0} "'$w' not named: [dict get $r err]"
    }
}
