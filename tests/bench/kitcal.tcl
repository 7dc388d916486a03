# The bench against the kit's own cells: the kit's schematic netlist of a
# sg13g2_stdcell cell, simulated by this bench, compared with the kit's
# Liberty.  It shows whether the bench's input shaping and measurement
# conventions are the kit's (tests/test_60_indep.tcl, indep.kit_calibration).
# The kit's Liberty was made from its own netlists (not given in the kit), so
# small differences are expected.
namespace eval bench::kitcal {}

proc bench::kitcal::paths {corner} {
    set ref [file join [odax::pdk] libs.ref sg13g2_stdcell]
    set lib [file join $ref lib sg13g2_stdcell_[odax::libname $corner].lib]
    set sp [file join $ref spice sg13g2_stdcell.spice]
    foreach f [list $lib $sp] {
        if {![file isfile $f]} { bench::fail "kit file missing: $f" }
    }
    return [list $lib $sp]
}

# The library header and one cell group of the kit's Liberty, as a tree
# (the whole file is large for this reader).
proc bench::kitcal::liberty {libfile cell} {
    set fh [open $libfile r]
    set txt [read $fh]
    close $fh
    set first [string first "\n  cell (" $txt]
    if {$first < 0} { bench::fail "kit Liberty $libfile: no cell group" }
    set at [string first "\n  cell ($cell)" $txt]
    if {$at < 0} { bench::fail "kit Liberty $libfile: no cell $cell" }
    # the cell group ends at its matching brace
    set open [string first "\{" $txt $at]
    set depth 0
    set n [string length $txt]
    for {set i $open} {$i < $n} {incr i} {
        set c [string index $txt $i]
        if {$c eq "\{"} { incr depth } elseif {$c eq "\}"} { incr depth -1; if {$depth == 0} break }
    }
    if {$depth != 0} { bench::fail "kit Liberty $libfile: cell $cell not closed" }
    return [bench::lib::parse "[string range $txt 0 $first][string range $txt $at $i]\n\}\n"]
}

# Simulates kit cells and compares them with the kit's Liberty at points.
# cells: dict name -> {inputs outputs function}.  Returns dict of rows:
# timing, power, caps, leak (lists of comparison rows).
proc bench::kitcal::run {corner dir cells points} {
    lassign [paths $corner] libfile sp
    set su [bench::sim::setup $corner]
    set vdd [dict get $su vdd]
    set out {timing {} power {} caps {} leak {}}
    foreach {name d} $cells {
        set cdir [file join $dir $name]
        set ports [bench::sim::cell_netlist $sp [file join $cdir $name.spice] $name]
        set c [dict create name $name ports $ports inputs [dict get $d inputs] outputs [dict get $d outputs] \
                   function [dict get $d function] netlist [file join $cdir $name.spice]]
        set res [bench::indep::run $su [file join $cdir tran] $c [bench::indep::experiments $c $points]]
        set lib [liberty $libfile $name]
        foreach pt $points {
            lassign $pt s l
            foreach kind {timing power} cmd {check_timing check_power} {
                foreach r [bench::indep::$cmd $lib $name $c $res $vdd $s $l] {
                    dict set r entry "$name s=$s l=$l [dict get $r entry]"
                    dict lappend out $kind $r
                }
            }
        }
        lassign [lindex $points 0] s l
        foreach r [bench::indep::check_caps $lib $name $c $res $vdd $s $l] {
            dict set r entry "$name [dict get $r entry]"
            dict lappend out caps $r
        }
        set leak [bench::sim::leakage $su [file join $cdir leak] $c]
        foreach r [bench::indep::check_leak $lib $name $c $leak] {
            dict set r entry "$name [dict get $r entry]"
            dict lappend out leak $r
        }
    }
    return $out
}
