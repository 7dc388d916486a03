# The Liberty check: `tclsh bin/odax.tcl libcheck -corner C ?-temp T?
# ?-lib FILE?` reads a Liberty file of the project (default: the committed
# lib/odax_<corner part>.lib) and judges what it declares against what was
# characterised, in two independent readings:
#  1. this project's reader (tcl/odax/libparse.tcl): the header (name,
#     units, thresholds, nominal and operating conditions, voltage map,
#     default limits, templates) against the specification file; every
#     table's axes against the specification's grid; each pin's limits
#     against the range its own tables cover: an output pin's
#     min_capacitance and max_capacitance are the greatest first load and
#     the least last load of its tables, its max_transition the least last
#     slew of any table of the library (the slews a driven cell was
#     characterised for); an input pin's max_transition the least last slew
#     of the tables whose related pin it is.  The same reading runs in
#     `char` on each file it writes, before the file is installed.
#  2. OpenSTA (sta), on a netlist of one instance of each cell of the file:
#     each output loaded just past its greatest characterised load and just
#     below its least, each input driven with a slew just past the greatest
#     characterised slew, then each at the limit itself.  OpenSTA's limit of
#     every pin must be the specification's grid end, the loads and slews
#     past it must be VIOLATED and those at it MET.  Every line of OpenSTA's
#     reports must be read; a warning or an error of OpenSTA is a failure.
# A missing or garbled file, a missing attribute or a line not read is a
# failure, never a pass.
source [file join [file dirname [info script]] liberty.tcl]

namespace eval odax::libcheck {
    # how far past a limit OpenSTA's probes go (relative)
    variable probe_rel 1e-3
    # OpenSTA prints limits with this many digits (enough for a limit moved
    # by 1e-5 of the least load)
    variable sta_digits 9
    # hang guard of the OpenSTA run (s)
    variable sta_timeout_s 300
}

proc odax::libcheck::usage {} {
    return "usage: odax.tcl libcheck -corner <corner> ?-temp <C>? ?-lib <file>?"
}

proc odax::libcheck::main {args} {
    set corner ""
    set temp ""
    set lib ""
    if {[llength $args] % 2} { odax::fail [usage] }
    foreach {k v} $args {
        if {$v eq ""} { odax::fail "option $k needs a value" }
        switch -- $k {
            -corner { set corner $v }
            -temp   { set temp $v }
            -lib    { set lib $v }
            default { odax::fail "unknown option $k (known: -corner, -temp, -lib)" }
        }
    }
    if {$corner eq ""} { odax::fail [usage] }
    set c [odax::check_corner $corner]
    if {$temp eq ""} { set temp [dict get $c temp] }
    odax::check_temp $temp
    set libname [odax::libname $corner $temp]
    if {$lib eq ""} { set lib [file join [odax::root] lib odax_$libname.lib] }
    set lib [file normalize $lib]
    odax::need_tool sta timeout
    set tree [odax::liberty::read $lib]
    set dir [odax::build libcheck $libname]
    file delete -force $dir
    file mkdir $dir

    set own [own_problems $tree $corner $temp ntables]
    set sr [sta_reading $lib $tree $corner $temp $dir]
    set sp [dict get $sr problems]

    set rel [odax::relpath $lib]
    set n [pin_count $tree]
    set lines {}
    lappend lines "libcheck $rel: corner $corner, [odax::fmt_temp $temp]"
    lappend lines "Liberty reading  [expr {[llength $own] ? "FAIL" : "PASS"}]  [llength [odax::liberty::cell_names $tree]] cells, $n pins, $ntables tables"
    lappend lines "OpenSTA reading  [expr {[llength $sp] ? "FAIL" : "PASS"}]  [dict get $sr records] pin checks"
    foreach p $own { lappend lines "  Liberty reading: $p" }
    foreach p $sp { lappend lines "  OpenSTA reading: $p" }
    set rpt [file join $dir libcheck.rpt]
    odax::write_file $rpt "[join $lines \n]\n"
    if {[llength $own] || [llength $sp]} {
        set all [concat [lmap p $own {string cat "Liberty reading: " $p}] [lmap p $sp {string cat "OpenSTA reading: " $p}]]
        odax::fail "libcheck $rel: FAIL: [join $all {; }] (report [odax::relpath $rpt])"
    }
    foreach l [lrange $lines 0 2] { puts $l }
    puts "libcheck $rel: PASS (report [odax::relpath $rpt])"
}

# ---------------------------------------------------------------------------
# Reading 1: this project's reader.

# A number equal to an expected one (both plain decimal numbers).
proc odax::libcheck::same {a b} {
    return [expr {[string is double -strict $a] && [string is double -strict $b] && $a == $b}]
}

proc odax::libcheck::nums_equal {l1 l2} {
    if {[llength $l1] != [llength $l2]} { return 0 }
    foreach a $l1 b $l2 { if {![same $a $b]} { return 0 } }
    return 1
}

# The values of the simple attribute `name` of a body.
proc odax::libcheck::attr_values {body name} {
    lmap it [odax::libparse::find $body attr $name] {lindex $it 2}
}

# One simple attribute of a group, judged against an expected value
# (num: numerically; text: as a string).  Appends to the problems list of
# the caller.
proc odax::libcheck::want {body where name expected kind why pVar} {
    upvar 1 $pVar p
    set vs [attr_values $body $name]
    if {[llength $vs] == 0} {
        lappend p "$where: no $name (expected $expected, $why)"
        return
    }
    if {[llength $vs] > 1} {
        lappend p "$where: $name given [llength $vs] times"
        return
    }
    set v [lindex $vs 0]
    if {$kind eq "num"} {
        if {![string is double -strict $v]} {
            lappend p "$where: $name '$v' is not a number (expected $expected, $why)"
        } elseif {![same $v $expected]} {
            lappend p "$where: $name $v, expected $expected ($why)"
        }
    } elseif {$v ne $expected} {
        lappend p "$where: $name '$v', expected '$expected' ($why)"
    }
}

# The table groups of a body (one level): {kind dict} pairs; a table that
# does not read is a problem.
proc odax::libcheck::tables_of {body where pVar} {
    upvar 1 $pVar p
    set out {}
    foreach it $body {
        if {[lindex $it 0] ne "group"} { continue }
        set kind [lindex $it 1]
        if {$kind ni {cell_rise cell_fall rise_transition fall_transition rise_power fall_power}} { continue }
        # the axes alone (the values are the regeneration check's, in
        # tcl/odax/liberty.tcl)
        set t {}
        set bad 0
        foreach ix {index_1 index_2} {
            set cs [odax::libparse::find [lindex $it 3] cattr $ix]
            if {[llength $cs] > 1} { lappend p "$where $kind: $ix given [llength $cs] times"; set bad 1 }
            if {[llength $cs] != 1} { continue }
            set v [join [string map {, " "} [lindex $cs 0 2 0]] " "]
            foreach x $v {
                if {![string is double -strict $x]} { lappend p "$where $kind: $ix value '$x' is not a number"; set bad 1 }
            }
            dict set t $ix $v
        }
        if {$bad} { continue }
        if {![dict exists $t index_1]} {
            lappend p "$where $kind: no index_1"
            continue
        }
        lappend out [list $kind $t]
    }
    return $out
}

# The range a set of tables covers on one axis (index_1 or index_2): the
# greatest first value and the least last value (every table covers it).
# Returns {} when no table has the axis.
proc odax::libcheck::covered {tables axis} {
    set lo ""; set hi ""
    foreach t $tables {
        if {![dict exists $t $axis]} { continue }
        set ix [dict get $t $axis]
        if {![llength $ix]} { continue }
        set a [lindex $ix 0]; set b [lindex $ix end]
        if {$lo eq "" || $a > $lo} { set lo $a }
        if {$hi eq "" || $b < $hi} { set hi $b }
    }
    if {$lo eq ""} { return {} }
    return [list $lo $hi]
}

proc odax::libcheck::label {g} { return "[lindex $g 1]([join [lindex $g 2] ,])" }

proc odax::libcheck::pin_count {tree} {
    set n 0
    foreach cg [odax::libparse::find [lindex $tree 3] group cell] {
        incr n [llength [odax::libparse::find [lindex $cg 3] group pin]]
    }
    return $n
}

# Every problem of a parsed Liberty file (odax::liberty::read) of the
# corner and temperature; an empty list: the file declares what was
# characterised.  nVar: set to the number of tables read.
proc odax::libcheck::own_problems {tree corner temp {nVar {}}} {
    if {$nVar ne ""} { upvar 1 $nVar ntables }
    set ntables 0
    set c [odax::check_corner $corner]
    set ch [odax::spec char]
    set slews [dict get $ch slews]
    set loads [dict get $ch loads]
    set vdd [dict get $c vdd]
    set p {}
    if {[lindex $tree 0] ne "group" || [lindex $tree 1] ne "library"} {
        return [list "not a library group"]
    }
    set body [lindex $tree 3]
    set name odax_[odax::libname $corner $temp]
    set where "library [odax::liberty::library_name $tree]"
    if {[odax::liberty::library_name $tree] ne $name} {
        lappend p "$where: the library is named [odax::liberty::library_name $tree], expected $name (corner $corner at [odax::fmt_temp $temp])"
    }
    set L library
    # units: the specification's (as the kit's); char writes every figure
    # in them
    set units [dict get $ch units]
    dict for {k v} $units {
        if {$k eq "capacitive_load_unit"} {
            set cs [odax::libparse::find $body cattr $k]
            if {[llength $cs] != 1} {
                lappend p "$L: [llength $cs] $k attributes where one is expected ($v, the specification's units)"
            } elseif {[lindex $cs 0 2] ne $v} {
                lappend p "$L: $k ([join [lindex $cs 0 2] ,]), expected ([join $v ,]) (the specification's units)"
            }
        } else {
            want $body $L $k $v text "the specification's units" p
        }
    }
    want $body $L delay_model table_lookup text "the characterisation's tables" p
    # thresholds of the measurement (the specification's char section)
    foreach k {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall} {
        want $body $L $k [dict get $ch delay_pct] num "the specification's delay_pct" p
    }
    foreach k {slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall} {
        want $body $L $k [dict get $ch slew_lo_pct] num "the specification's slew_lo_pct" p
    }
    foreach k {slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall} {
        want $body $L $k [dict get $ch slew_hi_pct] num "the specification's slew_hi_pct" p
    }
    want $body $L slew_derate_from_library 1 num "tables measured between the slew thresholds" p
    # nominal and operating conditions: the corner
    want $body $L nom_process 1 num "one process per file" p
    want $body $L nom_voltage $vdd num "the specification's corner $corner" p
    want $body $L nom_temperature $temp num "the characterised temperature" p
    set vm {}
    foreach it [odax::libparse::find $body cattr voltage_map] {
        lassign [lindex $it 2] n v
        if {[dict exists $vm $n]} { lappend p "$L: voltage_map ($n) given twice"; continue }
        dict set vm $n $v
    }
    foreach {n v why} [list VDD $vdd "the specification's corner $corner" VSS 0 "the ground"] {
        if {![dict exists $vm $n]} {
            lappend p "$L: no voltage_map ($n) (expected $v, $why)"
        } elseif {![same [dict get $vm $n] $v]} {
            lappend p "$L: voltage_map ($n, [dict get $vm $n]), expected $v ($why)"
        }
    }
    foreach n [dict keys $vm] {
        if {$n ni {VDD VSS}} { lappend p "$L: voltage_map ($n) names a supply the cells do not have" }
    }
    set ocs [odax::libparse::find $body group operating_conditions]
    if {[llength $ocs] != 1} {
        lappend p "$L: [llength $ocs] operating_conditions groups where one is expected"
    } else {
        set oc [lindex $ocs 0]
        set ow "operating_conditions ([lindex $oc 2 0])"
        want [lindex $oc 3] $ow process 1 num "one process per file" p
        want [lindex $oc 3] $ow voltage $vdd num "the specification's corner $corner" p
        want [lindex $oc 3] $ow temperature $temp num "the characterised temperature" p
        want $body $L default_operating_conditions [lindex $oc 2 0] text "the one operating_conditions group" p
    }
    # library defaults: the ends of the characterised grid
    want $body $L default_max_capacitance [lindex $loads end] num "the greatest load of the specification's grid" p
    want $body $L default_max_transition [lindex $slews end] num "the greatest slew of the specification's grid" p
    # templates
    set tmpls [concat [odax::libparse::find $body group lu_table_template] [odax::libparse::find $body group power_lut_template]]
    if {![llength $tmpls]} { lappend p "$L: no table template" }
    foreach g $tmpls {
        set tw [label $g]
        set tb [lindex $g 3]
        set var1 [expr {[lindex $g 1] eq "lu_table_template" ? "input_net_transition" : "input_transition_time"}]
        want $tb $tw variable_1 $var1 text "the table's first axis is the input slew" p
        # a table over two axes names both (index_2 and variable_2); a
        # one-axis template neither
        set has2 [expr {[llength [odax::libparse::find $tb cattr index_2]] || [llength [attr_values $tb variable_2]]}]
        if {$has2} {
            want $tb $tw variable_2 total_output_net_capacitance text "the table's second axis is the load" p
        }
        foreach {ix axis} [list index_1 $slews index_2 $loads] {
            set cs [odax::libparse::find $tb cattr $ix]
            if {$ix eq "index_2" && !$has2} { continue }
            if {![llength $cs]} { lappend p "$tw: no $ix"; continue }
            if {[llength $cs] > 1} { lappend p "$tw: $ix given [llength $cs] times"; continue }
            set v [join [string map {, " "} [lindex $cs 0 2 0]] " "]
            if {![nums_equal $v $axis]} { lappend p "$tw: $ix ($v), expected the specification's grid ($axis)" }
        }
    }

    # cells: the drawn cells of the specification, each once
    set names [odax::liberty::cell_names $tree]
    set built [odax::built_cells]
    foreach cell $built {
        if {$cell ni $names} { lappend p "$L: no cell $cell (a drawn cell of the specification)" }
    }
    set once {}
    foreach cell $names {
        if {$cell ni $built} { lappend p "$L: cell $cell is not a drawn cell of the specification" }
        if {[dict exists $once $cell]} { lappend p "$L: cell $cell given twice" }
        dict set once $cell 1
    }

    # every table: its axes on the grid; and the library's least last slew
    set cgs [odax::libparse::find $body group cell]
    set all {}
    # cell,pin -> the tables over its slew (slewt) and over its load (loadt)
    set slewt {}
    set loadt {}
    foreach cg $cgs {
        set cell [lindex $cg 2 0]
        foreach pg [odax::libparse::find [lindex $cg 3] group pin] {
            set pin [lindex $pg 2 0]
            set pw "$cell/$pin"
            set own {}
            foreach g [lindex $pg 3] {
                if {[lindex $g 0] ne "group" || [lindex $g 1] ni {timing internal_power}} { continue }
                set rel [attr_values [lindex $g 3] related_pin]
                set gw "$pw [lindex $g 1]"
                if {[llength $rel]} { append gw " related_pin=[lindex $rel 0]" }
                set w [attr_values [lindex $g 3] when]
                if {[llength $w]} { append gw " when=[lindex $w 0]" }
                foreach kt [tables_of [lindex $g 3] $gw p] {
                    lassign $kt kind t
                    if {![nums_equal [dict get $t index_1] $slews]} {
                        lappend p "$gw $kind: index_1 ([dict get $t index_1]), expected the specification's grid ($slews)"
                    }
                    if {[dict exists $t index_2] && ![nums_equal [dict get $t index_2] $loads]} {
                        lappend p "$gw $kind: index_2 ([dict get $t index_2]), expected the specification's grid ($loads)"
                    }
                    lappend all $t
                    # whose slew axis is it: the related pin's, or (no
                    # related pin: an input pin's own internal_power) this
                    # pin's
                    set rp [expr {[llength $rel] ? [lindex $rel 0] : $pin}]
                    dict lappend slewt $cell,$rp $t
                    if {[llength $rel]} { dict lappend loadt $cell,$pin $t }
                }
            }
        }
    }
    set libslew [covered $all index_1]
    set ntables [llength $all]

    # each pin's limits against its tables
    foreach cg $cgs {
        set cell [lindex $cg 2 0]
        foreach pg [odax::libparse::find [lindex $cg 3] group pin] {
            set pin [lindex $pg 2 0]
            set pw "$cell/$pin"
            set pb [lindex $pg 3]
            set dir [attr_values $pb direction]
            if {[llength $dir] != 1} { lappend p "$pw: [llength $dir] direction attributes where one is expected"; continue }
            set dir [lindex $dir 0]
            switch -- $dir {
                output {
                    set lt [expr {[dict exists $loadt $cell,$pin] ? [dict get $loadt $cell,$pin] : {}}]
                    set r [covered $lt index_2]
                    if {![llength $r]} {
                        lappend p "$pw: no table over the load, so no characterised range for its limits"
                    } else {
                        lassign $r lo hi
                        want $pb $pw min_capacitance $lo num "the greatest first load of its tables" p
                        want $pb $pw max_capacitance $hi num "the least last load of its tables" p
                    }
                    if {[llength $libslew]} {
                        want $pb $pw max_transition [lindex $libslew 1] num "the least last slew of the library's tables, the slews a driven cell was characterised for" p
                    } else {
                        lappend p "$pw: the library has no table, so no characterised slew range"
                    }
                }
                input {
                    set st [expr {[dict exists $slewt $cell,$pin] ? [dict get $slewt $cell,$pin] : {}}]
                    set r [covered $st index_1]
                    if {![llength $r]} {
                        lappend p "$pw: no table over this input's slew, so no characterised range for its max_transition"
                    } else {
                        want $pb $pw max_transition [lindex $r 1] num "the least last slew of the tables of its edges" p
                    }
                    foreach k {min_capacitance max_capacitance} {
                        if {[llength [attr_values $pb $k]]} { lappend p "$pw: an input pin with $k" }
                    }
                }
                default {
                    lappend p "$pw: direction $dir (the cells have inputs and outputs only)"
                }
            }
        }
    }
    return $p
}

# ---------------------------------------------------------------------------
# Reading 2: OpenSTA.

# The netlist: one instance u_<cell> of each cell of the file, each input
# pin on a port <cell>_<pin>, each output on a net and port <cell>_<pin>.
# Returns dict text, ins (ports), outs (nets), pins {inst/pin dir}.
proc odax::libcheck::sta_netlist {tree} {
    set ports {}
    set decls {}
    set insts {}
    set ins {}; set outs {}; set pins {}
    foreach cell [odax::liberty::cell_names $tree] {
        set conns {}
        foreach pg [odax::libparse::find [lindex [odax::liberty::cell_group $tree $cell] 3] group pin] {
            set pin [lindex $pg 2 0]
            set dir [attr_values [lindex $pg 3] direction]
            set n ${cell}_$pin
            lappend ports $n
            if {$dir eq "input"} {
                lappend decls "  input $n;"
                lappend ins $n
            } else {
                lappend decls "  output $n;"
                lappend outs $n
            }
            lappend conns ".$pin\($n\)"
            dict set pins u_$cell/$pin $dir
        }
        lappend insts "  $cell u_$cell ([join $conns {, }]);"
    }
    set text "module odax_libcheck ([join $ports {, }]);\n[join $decls \n]\n[join $insts \n]\nendmodule\n"
    return [dict create text $text ins $ins outs $outs pins $pins]
}

# Reads one report of `report_check_types -verbose` (OpenSTA 3.1): returns a
# list of records {check pin limit value slack verdict}; any line it does
# not read raises an error naming it.
proc odax::libcheck::parse_sta_report {text} {
    set recs {}
    set check ""
    set cur {}
    set num {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    foreach line [split $text \n] {
        set l [string trim $line]
        if {$l eq ""} { continue }
        if {$l in {{max slew} {min slew} {max capacitance} {min capacitance}}} {
            if {[llength $cur]} { error "OpenSTA report: a record of [dict get $cur pin] has no slack line" }
            set check $l
            continue
        }
        if {$check eq ""} { error "OpenSTA report: line before any check: '$l'" }
        if {[regexp {^Pin (\S+) [\^v]$} $l -> pin]} {
            if {[llength $cur]} { error "OpenSTA report: a record of [dict get $cur pin] has no slack line" }
            set cur [dict create check $check pin $pin]
            continue
        }
        if {![llength $cur]} { error "OpenSTA report: line outside a pin record: '$l'" }
        set q [lindex $check 1]
        if {[regexp "^[string map {{ } {\s+}} $check]\\s+($num)\$" $l -> v]} {
            dict set cur limit $v
        } elseif {[regexp "^$q\\s+($num)\$" $l -> v]} {
            dict set cur value $v
        } elseif {[regexp {^-+$} $l]} {
        } elseif {[regexp "^Slack\\s+($num)\\s+\\((MET|VIOLATED)\\)\$" $l -> s verdict]} {
            if {![dict exists $cur limit] || ![dict exists $cur value]} {
                error "OpenSTA report: the record of [dict get $cur pin] lacks its limit or value"
            }
            dict set cur slack $s
            dict set cur verdict $verdict
            lappend recs $cur
            set cur {}
        } else {
            error "OpenSTA report: line not read: '$l'"
        }
    }
    if {[llength $cur]} { error "OpenSTA report: a record of [dict get $cur pin] has no slack line" }
    return $recs
}

# OpenSTA's reading of a Liberty file.  Returns dict problems (list) and
# records (the number of pin records read).
proc odax::libcheck::sta_reading {lib tree corner temp dir} {
    variable probe_rel
    variable sta_digits
    variable sta_timeout_s
    set ch [odax::spec char]
    set lo [lindex [dict get $ch loads] 0]
    set hi [lindex [dict get $ch loads] end]
    set sh [lindex [dict get $ch slews] end]
    set nl [sta_netlist $tree]
    odax::write_file [file join $dir odax_libcheck.v] [dict get $nl text]
    set ins [dict get $nl ins]
    set outs [dict get $nl outs]
    # probes: {tag checks load slew}; a load or slew past the limit, then at it
    set probes [list \
        past_max {max_capacitance max_slew} [format %.9g [expr {$hi * (1 + $probe_rel)}]] [format %.9g [expr {$sh * (1 + $probe_rel)}]] \
        past_min {min_capacitance} [format %.9g [expr {$lo * (1 - $probe_rel)}]] $sh \
        at_max {max_capacitance max_slew} $hi $sh \
        at_min {min_capacitance} $lo $sh]
    set s "read_liberty {$lib}\n"
    append s "read_verilog {[file join $dir odax_libcheck.v]}\n"
    append s "link_design odax_libcheck\n"
    foreach {tag checks load slew} $probes {
        if {[llength $outs]} { append s "set_load $load \[get_nets {$outs}\]\n" }
        if {[llength $ins]} { append s "set_input_transition $slew \[get_ports {$ins}\]\n" }
        set flags [join [lmap c $checks {string cat - $c}] " "]
        append s "report_check_types $flags -verbose -digits $sta_digits -max_count 100000 > {[file join $dir $tag.rpt]}\n"
    }
    append s "puts \"odax libcheck: OpenSTA done\"\n"
    odax::write_file [file join $dir libcheck.sta] $s
    set log [file join $dir sta.log]
    set rc [odax::run $log timeout --kill-after=10 $sta_timeout_s sta -no_init -no_splash -exit [file join $dir libcheck.sta]]
    set p {}
    set logtext [expr {[file isfile $log] ? [odax::read_file $log] : ""}]
    if {$rc != 0} {
        lappend p "OpenSTA exited with $rc[expr {$rc == 124 ? { (the hang guard)} : {}}] (log [odax::relpath $log])"
        return [dict create problems $p records 0]
    }
    if {![regexp -line {^odax libcheck: OpenSTA done$} $logtext]} {
        lappend p "OpenSTA did not finish its script (log [odax::relpath $log])"
    }
    foreach l [split $logtext \n] {
        if {[regexp {^(Warning|Error)} $l]} { lappend p "OpenSTA: $l" }
    }
    # expected: for each pin, the checks it gets and the limit of each
    set lim [dict create max_capacitance $hi min_capacitance $lo max_slew $sh]
    set n 0
    # limits found wrong (each named once, not once a probe)
    set told {}
    foreach {tag checks load slew} $probes {
        set f [file join $dir $tag.rpt]
        if {![file isfile $f]} { lappend p "OpenSTA wrote no $tag report"; continue }
        if {[catch {parse_sta_report [odax::read_file $f]} recs]} {
            lappend p "$tag: $recs"
            continue
        }
        incr n [llength $recs]
        set seen {}
        foreach r $recs {
            set ck [string map {{ } _} [dict get $r check]]
            set pin [dict get $r pin]
            if {![dict exists $nl pins $pin]} { lappend p "$tag: OpenSTA reports $ck of $pin, not a pin of the netlist"; continue }
            if {$ck ni $checks} { lappend p "$tag: OpenSTA reports $ck, not asked for"; continue }
            if {[dict exists $seen $ck,$pin]} { lappend p "$tag: OpenSTA reports $ck of $pin twice"; continue }
            dict set seen $ck,$pin 1
            set want [dict get $lim $ck]
            set got [dict get $r limit]
            # OpenSTA keeps a limit in single precision (0.3 reads back as
            # 0.300000012): within 2e-7 of it, or half the last digit
            set tol [expr {max(0.5 * 10.0 ** -$sta_digits, 2e-7 * abs($want))}]
            set cw [pin_of $pin]
            if {abs($got - $want) > $tol && ![dict exists $told $ck,$pin]} {
                lappend p "$cw: OpenSTA's $ck limit is $got, the characterised range ends at $want"
                dict set told $ck,$pin 1
            }
            set pdir [dict get $nl pins $pin]
            # a probe past the limit must violate, one at it must not; an
            # output's max slew is read for its limit only (its slew is the
            # cell's)
            if {$ck eq "max_slew" && $pdir ne "input"} { continue }
            set verdict [dict get $r verdict]
            set past [string match past_* $tag]
            if {$past && $verdict ne "VIOLATED"} {
                lappend p "$cw: $tag: OpenSTA finds $ck [dict get $r value] MET against its limit $got"
            } elseif {!$past && $verdict ne "MET"} {
                lappend p "$cw: $tag: OpenSTA finds $ck [dict get $r value] VIOLATED against its limit $got"
            }
        }
        # every pin that should have the check has it
        dict for {pin pdir} [dict get $nl pins] {
            foreach ck $checks {
                if {$ck in {max_capacitance min_capacitance} && $pdir ne "output"} { continue }
                if {![dict exists $seen $ck,$pin]} {
                    lappend p "[pin_of $pin]: $tag: OpenSTA reports no $ck check"
                }
            }
        }
    }
    return [dict create problems $p records $n]
}

# u_<cell>/<pin> -> <cell>/<pin>
proc odax::libcheck::pin_of {instpin} {
    if {[regexp {^u_(.+)/([^/]+)$} $instpin -> c pn]} { return $c/$pn }
    return $instpin
}
