# odax abutment array: batch script run by tcl/odax/check.tcl as
#   magic -dnull -noconsole -rcfile <kit>/libs.tech/magic/ihp-sg13g2.magicrc magic/abut.tcl
# Environment: ODAX_PLAN, a Tcl file that sets
#   top     name of the array cell
#   kitgds  the kit's sg13g2_stdcell GDS (read-only: kit cells are placed by
#           instance and written out from that file, never copied)
#   mags    .mag files of the odax cells to load
#   insts   {name cell orient x y}: orient N, FN (mirrored left-right),
#           FS (flipped upside down) or S (both); (x, y) is where the
#           cell's own origin lands
#   labels  {name x1 y1 x2 y2}: a Metal1 rectangle over a pin of a placed
#           cell, painted in the array cell and labelled as a port
#   out     output folder
# Writes <out>/<top>.gds and <out>/<top>.spice (LVS extraction, hierarchical)
# and prints "ODAX-ABUT-DONE", or "ODAX-ERROR: ..." and stops.

proc odax_abut {} {
    global env
    source $env(ODAX_PLAN)
    set out [file normalize $out]
    gds readonly true
    gds read $kitgds
    foreach m $mags {
        if {![file isfile $m]} { error "no layout file $m" }
        load [file rootname $m]
    }
    load $top -silent
    if {[cellname list self] ne $top} { error "could not open cell $top" }
    foreach i $insts {
        lassign $i name cell orient x y
        box values 0 0 0 0
        switch -- $orient {
            N  { getcell $cell child 0 0 parent $x $y }
            FN { getcell $cell h child 0 0 parent $x $y }
            FS { getcell $cell v child 0 0 parent $x $y }
            S  { getcell $cell 180 child 0 0 parent $x $y }
            default { error "unknown orientation $orient" }
        }
        identify $name
    }
    # one port per name: a second label of the same name (the VSS rail at
    # the top edge) shares the port of the first
    set idx 0
    set ports {}
    foreach l $labels {
        lassign $l name x1 y1 x2 y2
        box values $x1 $y1 $x2 $y2
        paint metal1
        label $name c metal1
        if {![dict exists $ports $name]} { dict set ports $name [incr idx] }
        port make [dict get $ports $name]
    }
    select top cell
    cd $out
    gds write [file join $out $top.gds]
    extract path $out
    extract style ngspice(lvs)
    extract all
    for {set i 0} {$i < [feedback count]} {incr i} {
        puts "extract feedback: [feedback find [expr {$i + 1}]] at [box values]"
    }
    ext2spice lvs
    ext2spice -p $out -o [file join $out $top.spice]
}

if {[catch {odax_abut} msg]} {
    puts "ODAX-ERROR: [lindex [split $msg \n] 0]"
} else {
    puts "ODAX-ABUT-DONE"
}
quit -noprompt
