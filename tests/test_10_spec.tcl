# The specification file: it parses, holds every section, and its row
# template equals what spec/measure_row.py measures on the kit's sg13g2_inv_1.

test spec.loads {
    set d [odax::spec_load]
    foreach k {kit library row corners ci_corners temps levels char tolerance cells blocks} {
        check {[dict exists $d $k]} "spec lacks $k"
    }
    check {[dict get $d kit] eq "ihp-sg13g2"}
}

test spec.garbled_fails {
    set dir [project_copy spec_garbled]
    set f [file join $dir spec odax.tcl]
    set txt [odax::read_file $f]
    odax::write_file $f [string range $txt 0 [expr {[string length $txt] / 2}]]
    set r [odax_cmd -dir $dir char -corner typ]
    check {[dict get $r rc] != 0}
    check {[string match "*specification*" [dict get $r err]]} [dict get $r err]
    check {[llength [split [string trim [dict get $r err]] \n]] == 1}
}

test spec.missing_fails {
    set dir [project_copy spec_missing]
    file delete [file join $dir spec odax.tcl]
    set r [odax_cmd -dir $dir views odax_ha_1]
    check {[dict get $r rc] != 0}
    check {[string match "*missing specification file*" [dict get $r err]]} [dict get $r err]
}

test spec.missing_section_fails {
    set dir [project_copy spec_section]
    set f [file join $dir spec odax.tcl]
    set txt [odax::read_file $f]
    regsub {\nset levels \{} $txt "\nset levels_x \{" txt
    odax::write_file $f $txt
    must_raise {odax::spec_load $f}
}

proc measure_row {} {
    set out [exec $::env(PYTHON_EXE) [file join $::t::root spec measure_row.py]]
    set d {}
    foreach line [split $out \n] {
        dict set d [lindex $line 0] [lrange $line 1 end]
    }
    return $d
}

proc near {a b} { expr {abs($a - $b) < 0.0005} }

test spec.row_matches_kit_inv_1 {
    set m [measure_row]
    set row [odax::spec row]
    check {[near [dict get $m cell_height] [dict get $row height]]} "height"
    check {[near [dict get $m rail_width] [dict get $row rail_width]]} "rail width [dict get $m rail_width]"
    foreach k {vss_rail_y vdd_rail_y nwell_y} {
        foreach a [lindex [dict get $m $k] 0] b [dict get $row $k] {
            check {[near $a $b]} "$k: measured $a, spec $b"
        }
    }
    lassign [lindex [dict get $m nwell_x] 0] x0 x1
    set w [dict get $m cell_width]
    check {[near [expr {-$x0}] [dict get $row nwell_overhang]]} "NWell left overhang [expr {-$x0}]"
    check {[near [expr {$x1 - $w}] [dict get $row nwell_overhang]]} "NWell right overhang"
}

test spec.row_matches_tech_lef {
    # the site is defined in the cell LEF, the Metal1 pitch in the tech LEF
    set d [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef]
    set sc [odax::read_file [file join $d sg13g2_stdcell.lef]]
    set lef [odax::read_file [file join $d sg13g2_tech.lef]]
    # (the SITE block is found first, then its SIZE line: a single regexp
    # with a lazy .*? after a greedy \s+ is greedy as a whole in Tcl)
    set at [string first "SITE  CoreSite" $sc]
    if {$at < 0} { regexp -indices {SITE\s+CoreSite} $sc m; set at [lindex $m 0] }
    set siteblock [string range $sc $at [string first "END  CoreSite" $sc $at]]
    check {[regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $siteblock -> sw sh]} "no CoreSite SIZE in the kit LEF"
    set row [odax::spec row]
    check {[near $sw [dict get $row site_width]]} "site width $sw"
    check {[near $sh [dict get $row height]]} "site height $sh"
    set at [string first "LAYER Metal1" $lef]
    check {$at >= 0} "no LAYER Metal1 in the tech LEF"
    check {[regexp {PITCH\s+([0-9.]+)} [string range $lef $at [expr {$at + 400}]] -> pitch]} "no Metal1 PITCH"
    check {[near $pitch [dict get $row track_pitch]]} "Metal1 pitch $pitch"
    check {[dict get $row tracks] == round($sh / $pitch)} "tracks"
}

# The measurement itself must fail on a cell without the layers it reads.
test spec.measure_fails_on_wrong_cell {
    must_raise {exec $::env(PYTHON_EXE) [file join $::t::root spec measure_row.py] nokit_inv_1}
}

test spec.levels_complete {
    foreach corner [dict keys [odax::spec corners]] {
        set temps [concat [odax::spec temps] [dict get [odax::spec corners] $corner temp]]
        foreach temp $temps {
            set l [odax::levels $corner $temp]
            set vdd [dict get [odax::spec corners] $corner vdd]
            check {[dict get $l vol] > 0 && [dict get $l vol] < [dict get $l voh] && [dict get $l voh] < $vdd} \
                "levels for $corner $temp: $l"
        }
    }
    must_raise {odax::levels typ 99}
    must_raise {odax::levels nokit 25}
}

# The characterisation's units, thresholds and grid are the kit's: for each
# corner of the specification, the header of the kit's sg13g2_stdcell
# Liberty file of that corner (read up to its first cell) gives the same
# units, delay and slew thresholds, nominal voltage and temperature, and
# default limits at the grid's ends, and its 7x7 delay and power templates
# the same axes.  `libcheck` judges the project's files against these
# values of the specification (tests/test_42_libcheck.tcl).
proc kit_header {corner} {
    set f [file join [odax::pdk] libs.ref sg13g2_stdcell lib sg13g2_stdcell_[odax::libname $corner].lib]
    odax::need_file $f
    set fh [open $f]
    set text [read $fh 200000]
    close $fh
    set k [string first "\n  cell (" $text]
    if {$k < 0} { error "no cell group in the first 200000 characters of $f" }
    return [odax::liberty::parse_text "[string range $text 0 $k]\}\n" [file tail $f]]
}

test spec.char_header_matches_kit {
    source [file join $::t::root tcl odax liberty.tcl]
    set ch [odax::spec char]
    foreach corner [dict keys [odax::spec corners]] {
        set c [odax::check_corner $corner]
        set body [lindex [kit_header $corner] 3]
        dict for {k v} [dict get $ch units] {
            if {$k eq "capacitive_load_unit"} {
                set got [lindex [odax::libparse::find $body cattr $k] 0 2]
            } else {
                set got [odax::libparse::attr $body $k]
            }
            check {$got eq $v} "$corner: kit $k '$got', specification '$v'"
        }
        foreach {keys want} [list {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall} [dict get $ch delay_pct] \
                                 {slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall} [dict get $ch slew_lo_pct] \
                                 {slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall} [dict get $ch slew_hi_pct] \
                                 default_max_capacitance [lindex [dict get $ch loads] end] \
                                 default_max_transition [lindex [dict get $ch slews] end] \
                                 nom_voltage [dict get $c vdd] nom_temperature [dict get $c temp]] {
            foreach k $keys {
                set got [odax::libparse::attr $body $k]
                check {$got == $want} "$corner: kit $k $got, specification $want"
            }
        }
        foreach {kind name} {lu_table_template TIMING_DELAY_7x7ds1 power_lut_template POWER_7x7ds1} {
            set g [lsearch -inline -exact -index 2 [odax::libparse::find $body group $kind] $name]
            check {[llength $g]} "$corner: the kit has no $kind $name"
            foreach {ix axis} [list index_1 [dict get $ch slews] index_2 [dict get $ch loads]] {
                set v [string map {, " "} [lindex [odax::libparse::find [lindex $g 3] cattr $ix] 0 2 0]]
                check {[llength $v] == [llength $axis]} "$corner: kit $name $ix ($v), specification ($axis)"
                foreach a $v b $axis { check {$a == $b} "$corner: kit $name $ix ($v), specification ($axis)" }
            }
        }
    }
}
