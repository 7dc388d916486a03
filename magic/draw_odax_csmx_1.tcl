# Draws odax_csmx_1 (carry-select mux: X = S ? D1 : D0, CO = S ? C1 : C0;
# 24 devices) box by box and saves cells/odax_csmx_1/odax_csmx_1.mag, or
# the file that ODAX_MAG_OUT names (path without .mag).  This script is
# the layout's source.  Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc magic/draw_odax_csmx_1.tcl
#
# Units: microns.  Row template (specification file, "row"): height 3.78,
# Metal1 rails 0.44 centred on the bottom and top edges, NWell y 1.75..4.17
# reaching 0.24 past each side, pSD as the kit's two rectangles.  Width: 14
# sites (6.72).
#
# Columns: contact columns c0..c12 centred at x = 0.30 + 0.51 j, gate
# columns g0..g11 halfway between (g j = c j + 0.255).  The cell is
# symmetric about c6 (x 3.36): the X half is drawn left of it and the CO
# half is the X half mirrored (`half`, with the mirror flag set).
#   PMOS  X |Y1| VDD |S | p1 |D0| Y1 |D1| p2 |Sb| VDD |S | Sb |S | VDD ...
#   NMOS  X |Y1| VSS |Sb| n1 |D0| Y1 |D1| n2 |S | VSS |S | Sb |S | VSS ...
#   col  c0 g0 c1   g1 c2   g2 c3   g3 c4   g4 c5   g5 c6   g6 c7
# p1, p2, n1, n2 have no contact.  g0: the output inverter; g1..g4: the
# two tristate inverters on Y1 (select next to the supply, data next to
# Y1); g5, g6: the two fingers of the shared select inverter Sb = !S.
# Rows: the tristate devices NMOS y 0.71..1.35 (W 0.64), PMOS 2.30..3.07
# (W 0.77); the output inverter NMOS 0.59..1.35 (W 0.76), PMOS 2.30..3.30
# (W 1.00); the select inverter NMOS 1.01..1.35 (W 0.34), PMOS 2.30..2.72
# (W 0.42).
# Selects: g1 is split in the channel: its PMOS half (S) hangs from the
# poly bridge above the PMOS (y 3.43..3.56, S: g1, g5, g6 and the mirrored
# g1), its NMOS half (Sb) from the bridge below the NMOS (y 0.22..0.35,
# Sb), which a poly contact under c6 joins to the Sb strap.  g4 is split
# the other way: its NMOS half (S) joins g5 by a poly jog in the channel
# (y 1.42..1.55), its PMOS half (Sb) has a poly contact on the upper level
# U and the Sb run (Metal1, U) from the Sb strap at c6.
# Channel levels: L (poly contact cut y 1.51..1.67) and U (1.99..2.15).
# Pins: D0 on a poly contact on g2's left side at U, its Metal1 over the
# PMOS at c2; D1 on g3's right side at L, its Metal1 over the NMOS at c4;
# S on g5's left side at L; X the strap at c0.  Y1 runs on L from its
# strap at c3 to a poly contact on g0's right side.

set cell odax_csmx_1
set H 3.78
set W 6.72

proc f {x} { return [format %.3f $x] }
proc R {layer x1 y1 x2 y2} {
    box values [f $x1] [f $y1] [f $x2] [f $y2]
    paint $layer
}
# column centres
proc cc {j} { return [expr {0.30 + 0.51 * $j}] }
proc gc {j} { return [expr {0.555 + 0.51 * $j}] }
# a box of the X half, mirrored about the cell's centre when mir is set
proc S {layer x1 y1 x2 y2} {
    global mir W
    if {$mir} {
        R $layer [expr {$W - $x2}] $y1 [expr {$W - $x1}] $y2
    } else {
        R $layer $x1 $y1 $x2 $y2
    }
}
# a contact cut centred at x, bottom at y
proc SC {layer x y} { S $layer [expr {$x - 0.08}] $y [expr {$x + 0.08}] [expr {$y + 0.16}] }
# a poly contact centred at x on level L or U, with its 0.30 poly pad
proc SPC {x lev} {
    set y [expr {$lev eq "L" ? 1.51 : 1.99}]
    S poly [expr {$x - 0.15}] [expr {$y - 0.07}] [expr {$x + 0.15}] [expr {$y + 0.23}]
    SC pc $x $y
}
# gate poly of column x from y1 to y2
proc G {x y1 y2} { S poly [expr {$x - 0.065}] $y1 [expr {$x + 0.065}] $y2 }
# Metal1 strap of width w centred at x
proc M {x y1 y2 {w 0.16}} { S metal1 [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2 }

# One half: output inverter, the two tristate inverters on Y, and the
# outer half of the select inverter's column c5 (drawn by both halves).
proc half {} {
    # diffusion
    S ndiff [expr {[cc 0] - 0.15}] 0.59 [expr {[cc 1] + 0.05}] 1.35
    S ndiff [expr {[cc 0] - 0.15}] 0.71 [expr {[cc 5] + 0.10}] 1.35
    S ndiff [expr {[cc 5] - 0.15}] 1.01 [cc 6] 1.35
    S pdiff [expr {[cc 0] - 0.15}] 2.30 [expr {[cc 1] + 0.05}] 3.30
    S pdiff [expr {[cc 0] - 0.15}] 2.30 [expr {[cc 5] + 0.10}] 3.07
    S pdiff [expr {[cc 5] - 0.15}] 2.30 [cc 6] 2.72
    # diffusion contacts
    foreach y {0.66 1.00} { SC ndc [cc 0] $y }
    foreach y {2.37 2.71 3.05} { SC pdc [cc 0] $y }
    foreach j {1 3} {
        foreach y {0.78 1.12} { SC ndc [cc $j] $y }
        foreach y {2.37 2.71} { SC pdc [cc $j] $y }
    }
    # c5: one cut a row, inside the select inverter's narrower diffusion
    SC ndc [cc 5] 1.12
    SC pdc [cc 5] 2.37
    # gates
    G [gc 0] 0.41 3.48                  ;# g0 Y (output inverter)
    G [gc 1] 0.22 1.53                  ;# g1 NMOS half: Sb, from the bridge
    G [gc 1] 2.12 3.56                  ;# g1 PMOS half: S, from the bridge
    G [gc 2] 0.53 3.25                  ;# g2 D0
    G [gc 3] 0.53 3.25                  ;# g3 D1
    G [gc 4] 0.53 1.55                  ;# g4 NMOS half: S
    S poly [expr {[gc 4] - 0.065}] 1.42 [expr {[gc 5] + 0.065}] 1.55 ;# jog to g5
    G [gc 4] 1.92 3.25                  ;# g4 PMOS half: Sb
    G [gc 5] 0.83 3.56                  ;# g5 S (select inverter)
    S poly [expr {[gc 1] - 0.065}] 3.43 [cc 6] 3.56   ;# S bridge
    S poly [expr {[gc 1] - 0.065}] 0.22 [cc 6] 0.35   ;# Sb bridge
    SPC [expr {[gc 0] + 0.105}] L       ;# Y on g0
    SPC [expr {[gc 2] - 0.105}] U       ;# D0
    SPC [expr {[gc 3] + 0.105}] L       ;# D1
    SPC [gc 4] U                        ;# Sb on g4's PMOS half
    # Metal1: X strap (the output pin)
    M [cc 0] 0.61 3.26 0.20
    # VSS and VDD straps
    M [cc 1] 0 1.28 0.26
    M [cc 1] 2.32 3.78
    M [cc 5] 0 1.28 0.26
    M [cc 5] 2.37 3.78 0.26
    # Y strap, its run on L to g0's contact
    M [cc 3] 0.73 2.92
    S metal1 [expr {[gc 0] + 0.025}] 1.51 [expr {[cc 3] + 0.08}] 1.67
    S metal1 [expr {[gc 0] + 0.025}] 1.46 [expr {[gc 0] + 0.185}] 1.72
    # D0 and D1 pin shapes
    S metal1 [expr {[gc 2] - 0.235}] 1.94 [expr {[gc 2] - 0.025}] 2.90
    S metal1 [expr {[gc 3] + 0.025}] 0.80 [expr {[gc 3] + 0.235}] 1.80
    # Sb: g4's contact and the run on U to the strap at c6
    S metal1 [expr {[gc 4] - 0.13}] 1.99 [cc 6] 2.15
}

cellname rename (UNNAMED) $cell
catch {load $cell -silent}

# ---- wells, ties, rails -------------------------------------------------------
R nwell -0.24 1.75 [expr {$W + 0.24}] 4.17
R psd 0 -0.15 $W 0.15
R nsd 0 3.63 $W 3.93
R metal1 0 -0.22 $W 0.22
R metal1 0 3.56 $W 4.00
for {set x 0.16} {$x < $W - 0.2} {set x [expr {$x + 0.48}]} {
    R psc $x -0.08 [expr {$x + 0.16}] 0.08
    R nsc $x 3.70 [expr {$x + 0.16}] 3.86
}

# ---- the two halves -------------------------------------------------------------
set mir 0
half
set mir 1
half
set mir 0

# ---- the middle: Sb strap at c6, its contacts, the Sb bridge's poly contact --
SC ndc [cc 6] 1.08
SC pdc [cc 6] 2.37
M [cc 6] 0.40 2.58
R metal1 [expr {[cc 6] - 0.13}] 0.40 [expr {[cc 6] + 0.13}] 0.56
R poly [expr {[cc 6] - 0.15}] 0.33 [expr {[cc 6] + 0.15}] 0.63
SC pc [cc 6] 0.40
# S: a poly contact on g5's left side at L (the pin)
SPC [expr {[gc 5] - 0.105}] L
R metal1 [expr {[cc 4] + 0.16}] 1.46 [expr {[gc 5] - 0.025}] 1.72

# ---- labels and pins ----------------------------------------------------------
proc lab {name x1 y1 x2 y2} {
    box values [f $x1] [f $y1] [f $x2] [f $y2]
    label $name c metal1
}
lab Y1 [expr {[cc 3] - 0.08}] 0.80 [expr {[cc 3] + 0.08}] 1.20
lab Y2 [expr {$W - [cc 3] - 0.08}] 0.80 [expr {$W - [cc 3] + 0.08}] 1.20
lab Sb [expr {[cc 6] - 0.08}] 0.70 [expr {[cc 6] + 0.08}] 1.00
# index order X CO D0 D1 C0 C1 S VDD VSS (the CDL .subckt order)
proc pin {name idx class use x1 y1 x2 y2} {
    box values [f $x1] [f $y1] [f $x2] [f $y2]
    label $name c metal1
    port make $idx
    port class $class
    port use $use
}
pin X   1 output signal [expr {[cc 0] - 0.10}] 0.80 [expr {[cc 0] + 0.10}] 3.10
pin CO  2 output signal [expr {$W - [cc 0] - 0.10}] 0.80 [expr {$W - [cc 0] + 0.10}] 3.10
pin D0  3 input  signal [expr {[gc 2] - 0.235}] 2.00 [expr {[gc 2] - 0.025}] 2.85
pin D1  4 input  signal [expr {[gc 3] + 0.025}] 0.85 [expr {[gc 3] + 0.235}] 1.75
pin C0  5 input  signal [expr {$W - [gc 2] + 0.025}] 2.00 [expr {$W - [gc 2] + 0.235}] 2.85
pin C1  6 input  signal [expr {$W - [gc 3] - 0.235}] 0.85 [expr {$W - [gc 3] - 0.025}] 1.75
pin S   7 input  signal [expr {[cc 4] + 0.16}] 1.46 [expr {[gc 5] - 0.025}] 1.72
pin VDD 8 inout  power  0 3.56 $W 4.00
pin VSS 9 inout  ground 0 -0.22 $W 0.22

source [file join [file dirname [info script]] draw_finish.tcl]
