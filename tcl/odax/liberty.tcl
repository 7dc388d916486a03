# odax Liberty files: the writer used by `char`, a reader of our own files
# (on the project's generic parser, tcl/odax/libparse.tcl), table look-up,
# and the comparison of a regenerated file with the committed one within the
# specification's tolerance.
source [file join [file dirname [info script]] libparse.tcl]

namespace eval odax::liberty {
    variable delay_template delay_template_7x7
    variable power_template energy_template_7x7
    # internal energy of input edges that switch no output (input pins):
    # one index, the input slew (the kit's passive_POWER_7x1ds1 has the same
    # form)
    variable passive_template passive_energy_template_7x1
}

proc odax::liberty::relpath {p} {
    set r [odax::root]/
    if {[string first $r $p] == 0} { return [string range $p [string length $r] end] }
    return $p
}

proc odax::liberty::num {x} {
    if {![string is double -strict $x] || $x != $x} { error "liberty: not a number: '$x'" }
    set s [format %.6g $x]
    if {$s eq "-0"} { set s 0 }
    return $s
}

proc odax::liberty::axis {l} {
    return "\"[join [lmap v $l {num $v}] {, }]\""
}

# ---------------------------------------------------------------------------
# Writer.  data: dict
#   libname, header (comment lines), ctx (corner model vdd temp slews loads
#   delay_pct slew_lo_pct slew_hi_pct), cells: list of dicts
#     name area inputs outputs leakage {{when pW} ...}
#     outpins: {name function arcs: {related sense ?when sdf_cond?
#               cell_rise rise_transition cell_fall fall_transition
#               rise_power fall_power (7x7 row lists)}}
#     inpins: {name capacitance rise_capacitance fall_capacitance
#              rise_range fall_range ?passive?}; passive: internal_power
#              groups of input edges that switch no output, {when
#              rise_power fall_power (rows over the slews)}; the template
#              of these is written when some cell has one
proc odax::liberty::write {data} {
    variable delay_template
    variable power_template
    set ctx [dict get $data ctx]
    set name odax_[dict get $data libname]
    set vdd [dict get $ctx vdd]
    set temp [dict get $ctx temp]
    set slews [dict get $ctx slews]
    set loads [dict get $ctx loads]
    set o "/*\n"
    foreach l [dict get $data header] { append o " $l\n" }
    append o "*/\n"
    append o "library ($name) {\n"
    append o "  comment : \"odax datapath cells for ihp-sg13g2, [dict get $ctx corner] corner ([dict get $ctx model]), [num $vdd] V, [num $temp] C\";\n"
    append o "  delay_model : table_lookup;\n"
    append o "  capacitive_load_unit (1,pf);\n"
    append o "  current_unit : \"1uA\";\n"
    append o "  leakage_power_unit : \"1pW\";\n"
    append o "  pulling_resistance_unit : \"1kohm\";\n"
    append o "  time_unit : \"1ns\";\n"
    append o "  voltage_unit : \"1V\";\n"
    append o "  default_cell_leakage_power : 0;\n"
    append o "  default_fanout_load : 1;\n"
    append o "  default_inout_pin_cap : 0.006;\n"
    append o "  default_input_pin_cap : 0.006;\n"
    append o "  default_leakage_power_density : 0;\n"
    append o "  default_max_capacitance : [num [lindex $loads end]];\n"
    append o "  default_max_transition : [num [lindex $slews end]];\n"
    append o "  default_output_pin_cap : 0;\n"
    foreach k {input_threshold_pct_fall input_threshold_pct_rise} {
        append o "  $k : [num [dict get $ctx delay_pct]];\n"
    }
    append o "  nom_process : 1;\n"
    append o "  nom_temperature : [num $temp];\n"
    append o "  nom_voltage : [num $vdd];\n"
    foreach k {output_threshold_pct_fall output_threshold_pct_rise} {
        append o "  $k : [num [dict get $ctx delay_pct]];\n"
    }
    append o "  slew_derate_from_library : 1;\n"
    foreach k {slew_lower_threshold_pct_fall slew_lower_threshold_pct_rise} {
        append o "  $k : [num [dict get $ctx slew_lo_pct]];\n"
    }
    foreach k {slew_upper_threshold_pct_fall slew_upper_threshold_pct_rise} {
        append o "  $k : [num [dict get $ctx slew_hi_pct]];\n"
    }
    append o "  voltage_map (VDD, [num $vdd]);\n"
    append o "  voltage_map (VSS, 0);\n"
    append o "  operating_conditions ($name) {\n"
    append o "    process : 1;\n"
    append o "    temperature : [num $temp];\n"
    append o "    voltage : [num $vdd];\n"
    append o "  }\n"
    append o "  default_operating_conditions : $name;\n"
    append o "  lu_table_template ($delay_template) {\n"
    append o "    variable_1 : input_net_transition;\n"
    append o "    variable_2 : total_output_net_capacitance;\n"
    append o "    index_1 ([axis $slews]);\n"
    append o "    index_2 ([axis $loads]);\n"
    append o "  }\n"
    append o "  power_lut_template ($power_template) {\n"
    append o "    variable_1 : input_transition_time;\n"
    append o "    variable_2 : total_output_net_capacitance;\n"
    append o "    index_1 ([axis $slews]);\n"
    append o "    index_2 ([axis $loads]);\n"
    append o "  }\n"
    if {[has_passive $data]} {
        variable passive_template
        append o "  power_lut_template ($passive_template) {\n"
        append o "    variable_1 : input_transition_time;\n"
        append o "    index_1 ([axis $slews]);\n"
        append o "  }\n"
    }
    foreach cd [dict get $data cells] {
        append o [cell_text $cd $ctx]
    }
    append o "}\n"
    return $o
}

# Whether a cell of the data has an input pin with internal_power groups
# (input edges that switch no output).
proc odax::liberty::has_passive {data} {
    foreach cd [dict get $data cells] {
        foreach ip [dict get $cd inpins] {
            if {[dict exists $ip passive] && [llength [dict get $ip passive]]} { return 1 }
        }
    }
    return 0
}

# A table over the input slew alone (one row).
proc odax::liberty::row_text {ind kind template row ctx} {
    set o "$ind$kind ($template) {\n"
    append o "$ind  index_1 ([axis [dict get $ctx slews]]);\n"
    append o "$ind  values ( \\\n"
    append o "$ind    \"[join [lmap v $row {num $v}] {, }]\" \\\n"
    append o "$ind  );\n"
    append o "$ind}\n"
    return $o
}

proc odax::liberty::table_text {ind kind template rows ctx} {
    set o "$ind$kind ($template) {\n"
    append o "$ind  index_1 ([axis [dict get $ctx slews]]);\n"
    append o "$ind  index_2 ([axis [dict get $ctx loads]]);\n"
    append o "$ind  values ( \\\n"
    set rl {}
    foreach r $rows { lappend rl "$ind    \"[join [lmap v $r {num $v}] {, }]\"" }
    append o [join $rl ", \\\n"] " \\\n"
    append o "$ind  );\n"
    append o "$ind}\n"
    return $o
}

proc odax::liberty::cell_text {cd ctx} {
    variable delay_template
    variable power_template
    set slews [dict get $ctx slews]
    set loads [dict get $ctx loads]
    set o "  cell ([dict get $cd name]) {\n"
    append o "    area : [num [dict get $cd area]];\n"
    set vals [lmap l [dict get $cd leakage] {lindex $l 1}]
    append o "    cell_leakage_power : [num [expr {[tcl::mathop::+ {*}$vals] / double([llength $vals])}]];\n"
    foreach l [dict get $cd leakage] {
        lassign $l when v
        append o "    leakage_power () {\n"
        append o "      value : [num $v];\n"
        append o "      when : \"$when\";\n"
        append o "    }\n"
    }
    append o "    pg_pin (VDD) {\n      voltage_name : VDD;\n      pg_type : primary_power;\n    }\n"
    append o "    pg_pin (VSS) {\n      voltage_name : VSS;\n      pg_type : primary_ground;\n    }\n"
    foreach op [dict get $cd outpins] {
        append o "    pin ([dict get $op name]) {\n"
        append o "      direction : output;\n"
        append o "      function : \"[dict get $op function]\";\n"
        append o "      related_power_pin : VDD;\n"
        append o "      related_ground_pin : VSS;\n"
        append o "      min_capacitance : [num [lindex $loads 0]];\n"
        append o "      max_capacitance : [num [lindex $loads end]];\n"
        append o "      max_transition : [num [lindex $slews end]];\n"
        foreach a [dict get $op arcs] {
            append o "      timing () {\n"
            append o "        related_pin : \"[dict get $a related]\";\n"
            if {[dict exists $a sdf_cond]} {
                append o "        sdf_cond : \"[dict get $a sdf_cond]\";\n"
            }
            append o "        timing_sense : [dict get $a sense];\n"
            append o "        timing_type : combinational;\n"
            if {[dict exists $a when]} {
                append o "        when : \"[dict get $a when]\";\n"
            }
            foreach kind {cell_rise rise_transition cell_fall fall_transition} {
                append o [table_text "        " $kind $delay_template [dict get $a $kind] $ctx]
            }
            append o "      }\n"
        }
        foreach a [dict get $op arcs] {
            append o "      internal_power () {\n"
            append o "        related_pin : \"[dict get $a related]\";\n"
            if {[dict exists $a when]} {
                append o "        when : \"[dict get $a when]\";\n"
            }
            foreach kind {rise_power fall_power} {
                append o [table_text "        " $kind $power_template [dict get $a $kind] $ctx]
            }
            append o "      }\n"
        }
        append o "    }\n"
    }
    foreach ip [dict get $cd inpins] {
        append o "    pin ([dict get $ip name]) {\n"
        append o "      direction : input;\n"
        append o "      related_power_pin : VDD;\n"
        append o "      related_ground_pin : VSS;\n"
        append o "      max_transition : [num [lindex $slews end]];\n"
        append o "      capacitance : [num [dict get $ip capacitance]];\n"
        append o "      rise_capacitance : [num [dict get $ip rise_capacitance]];\n"
        append o "      rise_capacitance_range ([join [lmap v [dict get $ip rise_range] {num $v}] {, }]);\n"
        append o "      fall_capacitance : [num [dict get $ip fall_capacitance]];\n"
        append o "      fall_capacitance_range ([join [lmap v [dict get $ip fall_range] {num $v}] {, }]);\n"
        if {[dict exists $ip passive]} {
            variable passive_template
            foreach g [dict get $ip passive] {
                append o "      internal_power () {\n"
                append o "        when : \"[dict get $g when]\";\n"
                foreach kind {rise_power fall_power} {
                    append o [row_text "        " $kind $passive_template [dict get $g $kind] $ctx]
                }
                append o "      }\n"
            }
        }
        append o "    }\n"
    }
    append o "  }\n"
    return $o
}

# Copies a finished Liberty file into place (a new name, then a rename, so
# that a reader never sees half a file).
proc odax::liberty::install {src dst} {
    file mkdir [file dirname $dst]
    set tmp $dst.tmp.[pid]
    file copy -force $src $tmp
    file rename -force $tmp $dst
}

# ---------------------------------------------------------------------------
# Reader.  Returns the library group {group library ARGS BODY}; fails on a
# file that does not parse or does not hold exactly one library group.
proc odax::liberty::read {path} {
    odax::need_file $path
    return [parse_text [odax::read_file $path] $path]
}

proc odax::liberty::parse_text {text {what text}} {
    if {[catch {odax::libparse::parse $text} items]} {
        odax::fail "Liberty $what does not parse: $items"
    }
    if {[llength $items] != 1 || [lindex $items 0 0] ne "group" || [lindex $items 0 1] ne "library"} {
        odax::fail "Liberty $what: expected one library group"
    }
    return [lindex $items 0]
}

proc odax::liberty::library_name {tree} { return [lindex $tree 2 0] }

proc odax::liberty::cell_names {tree} {
    lmap g [odax::libparse::find [lindex $tree 3] group cell] {lindex $g 2 0}
}

proc odax::liberty::cell_group {tree cell} {
    foreach g [odax::libparse::find [lindex $tree 3] group cell] {
        if {[lindex $g 2 0] eq $cell} { return $g }
    }
    odax::fail "Liberty [library_name $tree] has no cell $cell"
}

proc odax::liberty::pin_group {tree cell pin} {
    foreach g [odax::libparse::find [lindex [cell_group $tree $cell] 3] group pin] {
        if {[lindex $g 2 0] eq $pin} { return $g }
    }
    odax::fail "Liberty [library_name $tree]: cell $cell has no pin $pin"
}

proc odax::liberty::attr {group name} {
    if {[catch {odax::libparse::attr [lindex $group 3] $name} v]} { odax::fail $v }
    return $v
}

proc odax::liberty::attr_or {group name default} {
    set a [odax::libparse::find [lindex $group 3] attr $name]
    if {![llength $a]} { return $default }
    return [lindex $a 0 2]
}

# Timing arcs of an output pin: list of dicts related when sdf_cond sense
# and one table dict (index_1 index_2 values) per kind present.
proc odax::liberty::arcs {tree cell pin} {
    set out {}
    foreach g [odax::libparse::find [lindex [pin_group $tree $cell $pin] 3] group timing] {
        set d [dict create related [attr $g related_pin] when [attr_or $g when ""] \
                   sdf_cond [attr_or $g sdf_cond ""] sense [attr $g timing_sense]]
        foreach kind {cell_rise cell_fall rise_transition fall_transition} {
            set t [odax::libparse::find [lindex $g 3] group $kind]
            if {[llength $t] == 1} { dict set d $kind [odax::libparse::table [lindex $t 0]] }
        }
        lappend out $d
    }
    return $out
}

# internal_power groups of an input pin (input edges that switch no
# output): list of dicts when (text, "" when the group has none) and one
# table dict (index_1 values) per kind present (rise_power fall_power).
proc odax::liberty::passive_power {tree cell pin} {
    set out {}
    foreach g [odax::libparse::find [lindex [pin_group $tree $cell $pin] 3] group internal_power] {
        set d [dict create when [attr_or $g when ""]]
        foreach kind {rise_power fall_power} {
            set t [odax::libparse::find [lindex $g 3] group $kind]
            if {[llength $t] == 1} { dict set d $kind [odax::libparse::table [lindex $t 0]] }
        }
        lappend out $d
    }
    return $out
}

# Value of a one-index table dict (over the input slew) at a slew of its
# axis.
proc odax::liberty::at_slew {tbl slew} {
    if {[catch {odax::libparse::at1 $tbl $slew} v]} { odax::fail $v }
    return $v
}

# Value of a table dict at an exact point of its axes.
proc odax::liberty::at {tbl slew load} {
    if {[catch {odax::libparse::at $tbl $slew $load} v]} { odax::fail $v }
    return $v
}

# ---------------------------------------------------------------------------
# Comparison of a regenerated Liberty file (new) with the committed one
# (ref).  Both are parsed; the group structure, names, strings and axes must
# be equal; each figure must lie within the larger of tol(liberty_rel) *
# |ref| and the kind's tol(liberty_abs).  Returns a list of differences
# (empty: the files agree).  Figures of other kinds (area, voltages, limits)
# must be equal.
proc odax::liberty::kind_of {types name} {
    set parent [lindex $types end]
    switch -- $name {
        values {
            switch -- $parent {
                cell_rise - cell_fall - rise_transition - fall_transition { return time }
                rise_power - fall_power { return energy }
            }
            return exact
        }
        capacitance - rise_capacitance - fall_capacitance -
        rise_capacitance_range - fall_capacitance_range { return cap }
        cell_leakage_power { return leakage }
        value { if {$parent eq "leakage_power"} { return leakage } }
    }
    return exact
}

proc odax::liberty::within {ref new kind tol} {
    if {$kind eq "exact"} { return [expr {$ref == $new}] }
    set lim [expr {max([dict get $tol liberty_rel] * abs($ref), [dict get $tol liberty_abs $kind])}]
    return [expr {abs($new - $ref) <= $lim}]
}

proc odax::liberty::compare_text {reftext newtext {tol {}}} {
    if {$tol eq ""} { set tol [odax::spec tolerance] }
    set ref [parse_text $reftext committed]
    set new [parse_text $newtext regenerated]
    set diffs {}
    compare_items [list [list group library [lindex $ref 2] [lindex $ref 3]]] \
        [list [list group library [lindex $new 2] [lindex $new 3]]] {} {} $tol diffs
    return $diffs
}

proc odax::liberty::compare_files {reffile newfile {tol {}}} {
    odax::need_file $reffile $newfile
    return [compare_text [odax::read_file $reffile] [odax::read_file $newfile] $tol]
}

proc odax::liberty::label {it} {
    set k [lindex $it 0]
    set n [lindex $it 1]
    if {$k eq "group"} {
        set a [join [lindex $it 2] ,]
        set body [lindex $it 3]
        set extra {}
        foreach key {related_pin when} {
            set f [odax::libparse::find $body attr $key]
            if {[llength $f]} { lappend extra "$key=[lindex $f 0 2]" }
        }
        if {[llength $extra]} { append a " [join $extra { }]" }
        return "${n}($a)"
    }
    return $n
}

proc odax::liberty::compare_items {ra na path types tol diffsVar} {
    upvar 1 $diffsVar diffs
    set where [join $path /]
    if {[llength $ra] != [llength $na]} {
        set rl [lmap i $ra {label $i}]
        set nl [lmap i $na {label $i}]
        set miss {}; set more {}
        foreach x $rl { if {$x ni $nl} { lappend miss $x } }
        foreach x $nl { if {$x ni $rl} { lappend more $x } }
        lappend diffs "$where: [llength $ra] items committed, [llength $na] regenerated (missing: [join $miss {, }]; extra: [join $more {, }])"
        return
    }
    foreach r $ra n $na {
        set lr [label $r]
        set ln [label $n]
        if {[lindex $r 0] ne [lindex $n 0] || $lr ne $ln} {
            lappend diffs "$where: committed has $lr where regenerated has $ln"
            continue
        }
        set kind [lindex $r 0]
        set name [lindex $r 1]
        switch -- $kind {
            group {
                compare_items [lindex $r 3] [lindex $n 3] [concat $path [list $lr]] [concat $types [list $name]] $tol diffs
            }
            attr {
                cmp_value [lindex $r 2] [lindex $n 2] [kind_of $types $name] "$where/$name" $tol diffs
            }
            cattr {
                set rv [lindex $r 2]; set nv [lindex $n 2]
                set k [kind_of $types $name]
                # values ( "a, b", "c, d" ): every number
                set rn [split [join $rv ,] ,]
                set nn [split [join $nv ,] ,]
                if {[llength $rn] != [llength $nn]} {
                    lappend diffs "$where/$name: [llength $rn] numbers committed, [llength $nn] regenerated"
                    continue
                }
                set i 0
                foreach x $rn y $nn {
                    cmp_value [string trim $x] [string trim $y] $k "$where/$name\[$i\]" $tol diffs
                    incr i
                }
            }
        }
    }
}

proc odax::liberty::cmp_value {r n kind where tol diffsVar} {
    upvar 1 $diffsVar diffs
    set rnum [string is double -strict $r]
    set nnum [string is double -strict $n]
    if {$rnum && $nnum} {
        if {![within $r $n $kind $tol]} {
            lappend diffs "$where: committed $r, regenerated $n ($kind)"
        }
    } elseif {$rnum || $nnum || $kind ne "exact"} {
        lappend diffs "$where: committed '$r', regenerated '$n' (not both numbers)"
    } elseif {$r ne $n} {
        lappend diffs "$where: committed '$r', regenerated '$n'"
    }
}
