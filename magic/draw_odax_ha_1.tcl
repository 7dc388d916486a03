# Draws odax_ha_1 (half adder, 14 devices) box by box and saves
# cells/odax_ha_1/odax_ha_1.mag, or the file that ODAX_MAG_OUT names (path
# without .mag).  This script is the layout's source:
# tests/test_20_views.tcl runs it into a scratch folder and compares the
# result with the committed .mag line by line, all but Magic's timestamp
# line.  Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc magic/draw_odax_ha_1.tcl
#
# Units: microns.  Row template (specification file, "row"): height 3.78,
# Metal1 rails 0.44 centred on the bottom and top edges, NWell y 1.75..4.17
# reaching 0.24 past each side, pSD as the kit's two rectangles.
# Width: 11 sites of 0.48 = 5.28.  Why not 10: the schematic's NMOS graph
# has six odd-degree nodes (N1, CO, XN, S, VSS, net2), so its seven devices
# need three diffusion strips and two breaks.  With the kit's rules (contact
# 0.16, contact to gate 0.11, Activ over contact 0.07, Activ space 0.21,
# Activ past a gate 0.23, Activ 0.105 from the cell edge for abutment) the
# narrowest such NMOS row is 4.95 um, more than 10 sites (4.80).
#
# Gate columns, left to right (one poly column per NMOS/PMOS pair):
#   G1 N1 (CO inverter)  G2 B (NAND)  G3 A (NAND)  G4 N1 (OAI)
#   G5 A (OAI)           G6 B (OAI)   G7 XN (S inverter)
# NMOS diffusion: three strips (the NMOS graph has six odd nodes):
#   CO|G1|VSS|G2|net1|G3|N1   XN|G4|net2|G5|VSS|G6|net2   VSS|G7|S
# PMOS diffusion: one strip:
#   CO|G1|VDD|G2|N1|G3|VDD|G4|XN|G5|net3|G6|VDD|G7|S
# A joins G3 and G5 by a poly bridge below the NMOS; B joins G2 and G6 by a
# poly bridge above the PMOS; N1 reaches G1 and G4 through Metal1 in the
# channel between the NMOS and PMOS rows.

set cell odax_ha_1
set W 5.28
set H 3.78

proc R {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# contact: a 0.16 square cut at (x, y) lower-left corner
proc C {layer x y} {
    R $layer $x $y [expr {$x + 0.16}] [expr {$y + 0.16}]
}

cellname rename (UNNAMED) $cell
catch {load $cell -silent}

# ---- wells and ties -------------------------------------------------------
R nwell -0.24 1.75 [expr {$W + 0.24}] 4.17
R psd 0 -0.15 $W 0.15
R nsd 0 3.63 $W 3.93

# ---- NMOS diffusion -------------------------------------------------------
# strip 1: CO inverter (W 0.74) and NAND pull-down (W 0.64)
R ndiff 0.20 0.50 2.03 1.14
R ndiff 0.20 1.14 0.98 1.24
# strip 2: OAI pull-down (W 0.64), raised to clear the A bridge
R ndiff 2.24 0.71 4.07 1.35
# strip 3: S inverter (W 0.74)
R ndiff 4.28 0.50 5.09 1.24

# ---- PMOS diffusion -------------------------------------------------------
R pdiff 0.20 2.06 0.98 3.18
R pdiff 0.20 2.43 2.78 3.07
R pdiff 2.78 2.23 3.80 3.07
R pdiff 3.80 2.06 5.09 3.18

# ---- poly -----------------------------------------------------------------
# gate columns: {x bottom top}
set gates {
    {0.54 0.32 3.36}
    {1.05 0.32 3.56}
    {1.56 0.22 3.25}
    {2.58 0.53 3.25}
    {3.09 0.22 3.25}
    {3.60 0.53 3.56}
    {4.62 0.32 3.36}
}
foreach g $gates {
    lassign $g x y1 y2
    R poly $x $y1 [expr {$x + 0.13}] $y2
}
# A bridge (G3-G5) below the NMOS, B bridge (G2-G6) above the PMOS
R poly 1.56 0.22 3.22 0.35
R poly 1.05 3.43 3.73 3.56
# poly pads for the poly contacts in the channel
R poly 0.54 1.53 0.84 1.83
R poly 1.87 1.53 2.17 1.83
R poly 2.17 1.615 2.58 1.745
R poly 3.005 1.53 3.305 1.83
R poly 3.70 1.53 4.00 1.83
R poly 4.18 1.53 4.48 1.83
R poly 4.48 1.53 4.62 1.83

# ---- Metal1 ---------------------------------------------------------------
# rails
R metal1 0 -0.22 $W 0.22
R metal1 0 3.56 $W 4.00
# CO: strap over the NMOS and PMOS contacts, widened over the PMOS so that a
# via on the Metal2 track x = 0.48 fits
R metal1 0.27 0.52 0.43 3.05
R metal1 0.27 1.99 0.585 2.70
# VSS and VDD straps
R metal1 0.78 0.22 0.94 1.12
R metal1 0.78 2.45 0.94 3.56
R metal1 1.80 2.45 1.96 3.56
R metal1 3.33 0.22 3.49 0.99
R metal1 3.84 2.45 4.00 3.56
R metal1 4.35 0.22 4.51 1.12
# N1: channel run from the G1 poly contact to the G4 poly contact, the PMOS
# contact (x 1.29) and the NMOS contact (x 1.80)
R metal1 0.61 1.55 2.10 1.81
R metal1 1.29 1.55 1.45 3.05
R metal1 1.80 0.52 1.96 1.81
# XN: NMOS contact (x 2.31) up to a run above the channel, PMOS contact
# (x 2.82), down to the G7 poly contact (x 4.25)
R metal1 2.31 0.73 2.47 2.15
R metal1 2.31 1.99 4.41 2.15
R metal1 2.82 1.99 2.98 3.05
R metal1 4.25 1.55 4.41 2.15
# net2: the two OAI pull-down drains, above the VSS contact at x 3.33
R metal1 2.82 0.73 2.98 1.33
R metal1 3.84 0.73 4.00 1.33
R metal1 2.82 1.17 4.00 1.33
# A and B pins (on the Metal1 track y 1.68, over Metal2 tracks 3.36, 3.84)
R metal1 3.075 1.51 3.505 1.81
R metal1 3.695 1.51 4.01 1.81
# S: strap over both contact columns, reaching the Metal2 track x 4.80
R metal1 4.695 0.52 5.02 3.05

# ---- contacts -------------------------------------------------------------
# ties under the rails, one cut every 0.48
for {set x 0.16} {$x < $W - 0.2} {set x [expr {$x + 0.48}]} {
    C psc $x -0.08
    C nsc $x 3.70
}
# NMOS
foreach {x y} {
    0.27 0.57  0.27 0.91
    0.78 0.57  0.78 0.91
    1.80 0.57  1.80 0.91
    2.31 0.78  2.31 1.12
    2.82 0.78  2.82 1.12
    3.33 0.78
    3.84 0.78  3.84 1.12
    4.35 0.57  4.35 0.91
    4.86 0.57  4.86 0.91
} { C ndc $x $y }
# PMOS
foreach {x y} {
    0.27 2.16  0.27 2.50  0.27 2.84
    0.78 2.50  0.78 2.84
    1.29 2.50  1.29 2.84
    1.80 2.50  1.80 2.84
    2.82 2.50  2.82 2.84
    3.84 2.50  3.84 2.84
    4.86 2.16  4.86 2.50  4.86 2.84
} { C pdc $x $y }
# poly contacts (channel row, centred on the Metal1 track y 1.68)
foreach x {0.61 1.94 3.075 3.77 4.25} { C pc $x 1.60 }

# ---- pins -----------------------------------------------------------------
# index order S CO A B VDD VSS (the CDL .subckt order)
proc pin {name idx class use x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c metal1
    port make $idx
    port class $class
    port use $use
}
pin S   1 output signal 4.695 1.51 5.02 1.81
pin CO  2 output signal 0.27 2.10 0.585 2.60
pin A   3 input  signal 3.075 1.51 3.505 1.81
pin B   4 input  signal 3.695 1.51 4.01 1.81
pin VDD 5 inout  power  0 3.56 $W 4.00
pin VSS 6 inout  ground 0 -0.22 $W 0.22

# ---- cell properties, DRC and save -------------------------------------------
source [file join [file dirname [info script]] draw_finish.tcl]
