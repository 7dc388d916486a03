# odax views: batch script for one cell, run by tcl/odax/views.tcl as
#   magic -dnull -noconsole -rcfile <kit>/libs.tech/magic/ihp-sg13g2.magicrc magic/views.tcl
# Environment:
#   ODAX_CELL  cell name
#   ODAX_MAG   the cell's .mag file
#   ODAX_OUT   output folder (build/cells/<cell>)
# Writes into ODAX_OUT: <cell>.gds, <cell>_lvs.spice (LVS netlist, M
# devices), <cell>_pex_rc.spice (X devices, R from extresist, C with
# cthresh 0 as ext2spice writes them beside extresist), <cell>_pex_cc.spice
# (the same extraction without extresist: X devices and C, each coupling
# capacitor once), <cell>.lef (Magic's LEF, before the odax clean-up).
# tcl/odax/views.tcl assembles <cell>_pex.spice from the two netlists.
# Prints "ODAX-VIEWS-DONE" when every step ran, or "ODAX-ERROR: ..." and
# stops; the caller checks both the marker and the files.

proc odax_views {} {
    global env
    set cell $env(ODAX_CELL)
    set mag  $env(ODAX_MAG)
    set out  [file normalize $env(ODAX_OUT)]
    if {![file isfile $mag]} { error "no layout file $mag" }
    load [file rootname $mag]
    if {[cellname list self] ne $cell} {
        error "loaded cell is [cellname list self], expected $cell"
    }
    select top cell
    if {[lindex [box values] 2] <= [lindex [box values] 0]} {
        error "cell $cell is empty"
    }
    cd $out

    # GDS
    gds write [file join $out $cell.gds]

    # LVS netlist
    file mkdir [file join $out lvs]
    extract path [file join $out lvs]
    extract style ngspice(lvs)
    extract all
    ext2spice lvs
    ext2spice -p [file join $out lvs] -o [file join $out ${cell}_lvs.spice]

    # parasitic netlist: C (cthresh 0) and R (extresist)
    set pdir [file join $out pex]
    file mkdir $pdir
    cd $pdir
    extract path $pdir
    extract style ngspice()
    extract do resistance
    extract all
    ext2sim labels on
    ext2sim -p $pdir
    extresist tolerance 10
    extresist all
    ext2spice default
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice extresist on
    ext2spice subcircuit top on
    ext2spice -p $pdir -o [file join $out ${cell}_pex_rc.spice]
    # the same extraction without extresist: each coupling capacitance
    # once, every node whole (the capacitances of the netlist with
    # parasitics; tcl/odax/views.tcl puts them on the resistor network)
    ext2spice extresist off
    ext2spice -p $pdir -o [file join $out ${cell}_pex_cc.spice]
    cd $out

    # LEF (class, site and symmetry come from the cell's properties)
    lef write [file join $out $cell.lef]
}

if {[catch {odax_views} msg]} {
    puts "ODAX-ERROR: [lindex [split $msg \n] 0]"
} else {
    puts "ODAX-VIEWS-DONE"
}
quit -noprompt
