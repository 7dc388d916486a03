# odax pex: Magic's coupled capacitance extraction of one cell, the
# reference that the `pex` step compares the netlist with parasitics with.
# Run by tcl/odax/pex.tcl as
#   magic -dnull -noconsole -rcfile <kit>/libs.tech/magic/ihp-sg13g2.magicrc magic/pex_cc.tcl
# Environment:
#   ODAX_CELL  cell name
#   ODAX_MAG   the cell's .mag file, or empty to read ODAX_GDS
#   ODAX_GDS   a GDS file that holds the cell (a kit cell: read only)
#   ODAX_OUT   output folder
# Writes ODAX_OUT/<cell>_cc.spice: `extract style ngspice()`, `extract all`,
# `ext2spice lvs`, `ext2spice cthresh 0`: every capacitor once, coupling
# capacitors kept, no resistance extraction.  Prints "ODAX-PEXCC-DONE" when
# every step ran, or "ODAX-ERROR: ..." and stops.

proc odax_pex_cc {} {
    global env
    set cell $env(ODAX_CELL)
    set out  [file normalize $env(ODAX_OUT)]
    if {$env(ODAX_MAG) ne ""} {
        if {![file isfile $env(ODAX_MAG)]} { error "no layout file $env(ODAX_MAG)" }
        load [file rootname $env(ODAX_MAG)]
    } else {
        if {![file isfile $env(ODAX_GDS)]} { error "no GDS file $env(ODAX_GDS)" }
        gds readonly true
        gds read $env(ODAX_GDS)
        load $cell
    }
    if {[cellname list self] ne $cell} {
        error "loaded cell is [cellname list self], expected $cell"
    }
    select top cell
    set dir [file join $out ext]
    file mkdir $dir
    cd $dir
    extract path $dir
    extract style ngspice()
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -p $dir -o [file join $out ${cell}_cc.spice]
    cd $out
}

if {[catch {odax_pex_cc} msg]} {
    puts "ODAX-ERROR: [lindex [split $msg \n] 0]"
} else {
    puts "ODAX-PEXCC-DONE"
}
quit -noprompt
