# The end of every drawing script (magic/draw_<cell>.tcl), sourced by it
# after the layout is painted, with `cell`, `W` and `H` (microns) set: the
# cell properties of the row template, Magic's full DRC (each error box
# printed, then "DRC tiles: N"), and the save to cells/<cell>/<cell>.mag,
# or to the file that ODAX_MAG_OUT names (path without .mag).
property FIXED_BBOX "0 0 [format %.3f $W] $H"
property MASKHINTS_PSD -0.07 -0.18 [format %.3f [expr {$W + 0.07}]] 0.18 -0.07 1.76 [format %.3f [expr {$W + 0.07}]] 3.60
property LEFclass CORE
property LEFsite CoreSite
property LEFsymmetry "X Y"

select top cell
drc style drc(full)
drc check
drc catchup
set why [drc listall why]
set n 0
foreach {msg boxes} $why {
    incr n [llength $boxes]
    puts "DRC: $msg: $boxes"
}
puts "DRC tiles: $n"
set out cells/$cell/$cell
if {[info exists env(ODAX_MAG_OUT)]} { set out $env(ODAX_MAG_OUT) }
save $out
quit -noprompt
