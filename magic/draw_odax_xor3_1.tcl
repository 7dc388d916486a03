# Draws odax_xor3_1 (X = A^B^C: two XNOR2 stages, 20 devices) box by box
# and saves cells/odax_xor3_1/odax_xor3_1.mag, or the file that
# ODAX_MAG_OUT names (path without .mag).  This script is the layout's
# source.  Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc magic/draw_odax_xor3_1.tcl
#
# Units: microns.  Row template (specification file, "row"): height 3.78,
# Metal1 rails 0.44 centred on the bottom and top edges, NWell y 1.75..4.17
# reaching 0.24 past each side, pSD as the kit's two rectangles.  Width: 16
# sites (7.68).  Vertical plan of odax_fa_1: NMOS y 0.71..1.43 (W 0.72),
# PMOS 2.26..3.07 (W 0.81), poly bridges below the NMOS (y 0.22..0.35) and
# above the PMOS (3.43..3.56), Metal1 tracks T1 (y 1.57) and T2 (1.96) in
# the channel, NJ (1.18) over the NMOS and PJ (2.35) under the PMOS.
#
# Three parts, left to right:
#  1. an XOR2 stage (`xor_stage`), P = A^B: the NOR N = !(a|b) and the
#     AOI21 y = !((a&b)|N), drawn from x 0.175;
#  2. an XNOR2 stage (`xnor_stage`), Y2 = !(P^C): the NAND N = !(a&b) and
#     the OAI21 y = !(N&(a|b)), mirrored, its last column (NMOS VSS) the
#     same as stage 1's last (PMOS VDD);
#  3. the output inverter X = !Y2 (PMOS 1.04 wide, y 2.26..3.30), sharing
#     stage 2's first PMOS contact (VDD).
# Each stage is drawn in local x (0: its first contact column); columns
# c0..c12 0.255 apart (even: contacts, odd: gates).  XNOR stage:
#   NMOS  y |N| n2 |a| VSS |b| n2  -  N |b| nn |a| VSS   (nn: no contact)
#   PMOS VDD|N| y  |a|  p  |b| VDD |a| N |b| VDD          (p: no contact)
# gates g1 N, g3 a, g5 b, g9 b shared, g7 a PMOS only, g11 a NMOS only; y
# from the NMOS contact c0 to the PMOS contact c2 on T2, N from its gate's
# poly contact on T1 to the N strap at c8, n2 on NJ, a on the poly bridge
# below the NMOS (g3, g11) and on T2 (g3, g7), b on the bridge above the
# PMOS (g5, g9) with a poly contact on g9 (T1).  The XOR stage is its dual
# (NMOS and PMOS chains, VSS and VDD, and the two tracks and two bridges
# swapped): y from the PMOS contact c0 to the NMOS contact c2 on T1, N on
# T2, q (the AOI's PMOS node) on PJ, a on the bridge above the PMOS and on
# T1, b on the bridge below the NMOS with a poly contact on g9 (T2).
# P goes from stage 1's y (PMOS strap at c0) to stage 2's a (its T2 run) on
# Metal2: along y 3.13..3.33, then down to a Via1 on the run.

set cell odax_xor3_1
set H 3.78
set W 7.68

proc f {x} { return [format %.3f $x] }
proc R {layer x1 y1 x2 y2} {
    box values [f $x1] [f $y1] [f $x2] [f $y2]
    paint $layer
}
proc C {layer x y} { R $layer $x $y [expr {$x + 0.16}] [expr {$y + 0.16}] }
# a stage's box in local x: placed at x0, or mirrored about m (x -> m - x)
proc S {layer x1 y1 x2 y2} {
    global x0 mir
    if {$mir} {
        R $layer [expr {$x0 - $x2}] $y1 [expr {$x0 - $x1}] $y2
    } else {
        R $layer [expr {$x0 + $x1}] $y1 [expr {$x0 + $x2}] $y2
    }
}
proc SC {layer x y} { S $layer $x $y [expr {$x + 0.16}] [expr {$y + 0.16}] }
# poly contact with its 0.30 pad (cut at local x, y)
proc SPC {x y} {
    S poly [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    SC pc $x $y
}
proc lx {x} {
    global x0 mir
    return [expr {$mir ? $x0 - $x : $x0 + $x}]
}

proc xnor_stage {} {
    # diffusion
    S ndiff -0.07 0.71 1.76 1.43
    S ndiff 1.97 0.71 3.29 1.43
    S pdiff -0.07 2.26 2.78 3.07
    set top 3.25
    foreach {x y} {0 0.79 0 1.13 0.51 0.79 0.51 1.13 1.02 0.79 1.53 0.79
                   1.53 1.13 2.04 0.79 2.04 1.13 3.06 0.79 3.06 1.13} { SC ndc $x $y }
    foreach {x y} {0 2.40 0 2.74 0.51 2.40 0.51 2.74 1.53 2.40 1.53 2.74
                   2.04 2.40 2.04 2.74 2.55 2.84} { SC pdc $x $y }
    # gates and bridges
    S poly 0.27 0.53 0.40 $top     ;# g1 N
    S poly 0.78 0.22 0.91 $top     ;# g3 a
    S poly 1.29 0.53 1.42 3.56     ;# g5 b
    S poly 1.80 1.89 1.93 3.25     ;# g7 a (PMOS)
    S poly 2.31 0.53 2.44 3.56     ;# g9 b
    S poly 2.82 0.22 2.95 1.61     ;# g11 a (NMOS)
    S poly 0.78 0.22 2.95 0.35     ;# a below the NMOS
    S poly 1.29 3.43 2.44 3.56     ;# b above the PMOS
    SPC 0.34 1.57                  ;# N on T1
    SPC 0.85 1.96                  ;# a on T2
    SPC 1.70 1.96                  ;# a on T2
    SPC 2.38 1.57                  ;# b on T1
    # Metal1
    S metal1 0 0.74 0.16 2.12          ;# y, NMOS
    S metal1 0 1.96 0.67 2.12          ;# y on T2
    S metal1 0.51 1.96 0.67 2.95       ;# y, PMOS
    S metal1 0 2.35 0.16 3.78          ;# VDD
    S metal1 0.51 0.74 0.67 1.34       ;# n2
    S metal1 0.51 1.18 1.69 1.34       ;# n2 on NJ
    S metal1 1.53 0.74 1.69 1.34       ;# n2
    S metal1 1.02 0 1.18 1.00          ;# VSS
    S metal1 1.53 2.35 1.69 3.78       ;# VDD
    S metal1 2.04 0.74 2.20 2.95       ;# N
    S metal1 0.34 1.52 0.50 1.78       ;# N on T1
    S metal1 0.34 1.57 2.20 1.73
    S metal1 0.85 1.96 1.86 2.12       ;# a on T2
    S metal1 0.85 1.91 1.01 2.17
    S metal1 1.70 1.91 1.86 2.17
    S metal1 2.55 2.79 2.71 3.78       ;# VDD
    S metal1 2.38 1.52 2.54 2.10       ;# b (0.09 um2: M1.d)
    S metal1 3.06 0 3.22 1.34          ;# VSS
}

proc xor_stage {} {
    S ndiff -0.07 0.71 2.78 1.43
    S pdiff -0.07 2.26 1.76 3.07
    S pdiff 1.97 2.26 3.29 3.07
    foreach {x y} {0 0.79 0 1.13 0.51 0.79 0.51 1.13 1.53 0.79 1.53 1.13
                   2.04 0.79 2.04 1.13 2.55 0.79 2.55 1.13} { SC ndc $x $y }
    foreach {x y} {0 2.40 0 2.74 0.51 2.40 0.51 2.74 1.02 2.74 1.53 2.40
                   1.53 2.74 2.04 2.40 2.04 2.74 3.06 2.40 3.06 2.74} { SC pdc $x $y }
    S poly 0.27 0.53 0.40 3.25     ;# g1 N
    S poly 0.78 0.53 0.91 3.56     ;# g3 a
    S poly 1.29 0.22 1.42 3.25     ;# g5 b
    S poly 1.80 0.53 1.93 1.80     ;# g7 a (NMOS)
    S poly 2.31 0.22 2.44 3.25     ;# g9 b
    S poly 2.82 2.08 2.95 3.56     ;# g11 a (PMOS)
    S poly 1.29 0.22 2.44 0.35     ;# b below the NMOS
    S poly 0.78 3.43 2.95 3.56     ;# a above the PMOS
    SPC 0.34 1.96                  ;# N on T2
    SPC 0.85 1.57                  ;# a on T1
    SPC 1.70 1.57                  ;# a on T1
    SPC 2.38 1.96                  ;# b on T2
    S metal1 0 1.57 0.16 2.95          ;# y, PMOS
    S metal1 0 1.57 0.67 1.73          ;# y on T1
    S metal1 0.51 0.74 0.67 1.73       ;# y, NMOS
    S metal1 0 0 0.16 1.34             ;# VSS
    S metal1 0.51 2.35 0.67 2.95       ;# q
    S metal1 0.51 2.35 1.69 2.51       ;# q on PJ
    S metal1 1.53 2.35 1.69 2.95       ;# q
    S metal1 1.02 2.69 1.18 3.78       ;# VDD
    S metal1 1.53 0 1.69 1.34          ;# VSS
    S metal1 2.04 0.74 2.20 2.95       ;# N
    S metal1 0.34 1.91 0.50 2.17       ;# N on T2
    S metal1 0.34 1.96 2.20 2.12
    S metal1 0.85 1.57 1.86 1.73       ;# a on T1
    S metal1 0.85 1.52 1.01 1.78
    S metal1 1.70 1.52 1.86 1.78
    S metal1 2.55 0 2.71 1.34          ;# VSS
    S metal1 2.38 1.55 2.54 2.17       ;# b (0.09 um2: M1.d)
    S metal1 3.06 2.35 3.22 3.78       ;# VDD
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
    C psc $x -0.08
    C nsc $x 3.70
}

# ---- stage 1 (A, B -> P), stage 2 mirrored (P, C -> Y2), inverter (Y2 -> X)
set x0 0.175; set mir 0
xor_stage
# P up its PMOS strap to a Via1 under the Metal2 track
S metal1 0 2.95 0.16 3.335
S metal1 -0.065 3.125 0.225 3.335
R via1 [lx -0.02] 3.13 [lx 0.18] 3.33
set x0 6.455; set mir 1
xnor_stage
# P: a Via1 on stage 2's a run (at c4)
S metal1 0.955 1.935 1.245 2.145
R via1 [expr {$x0 - 1.20}] 1.94 [expr {$x0 - 1.00}] 2.14
R metal2 [expr {0.175 - 0.065}] 3.13 [expr {$x0 - 1.00}] 3.33
R metal2 [expr {$x0 - 1.20}] 1.895 [expr {$x0 - 1.00}] 3.33
# output inverter: Y2 gates at x 6.565 (PMOS) and 7.075 (NMOS) joined by
# poly in the channel; VSS/X at x 6.805, X at 7.315
R pdiff 6.525 2.26 7.035 3.07
R pdiff 6.255 2.26 7.035 3.30
R ndiff 6.735 0.71 7.545 1.43
foreach {x y} {6.805 2.40 6.805 2.74} { C pdc $x $y }
foreach {x y} {6.805 0.79 6.805 1.13 7.315 0.79 7.315 1.13} { C ndc $x $y }
R poly 6.565 1.60 6.695 3.48
R poly 6.565 1.60 7.205 1.73
R poly 7.075 0.53 7.205 1.73
R poly 6.395 1.89 6.695 2.19
C pc 6.465 1.96
R metal1 6.295 1.96 6.625 2.12      ;# Y2 to the inverter's gate
R metal1 6.455 1.91 6.625 2.17
R metal1 6.805 0 6.965 1.34         ;# VSS
R metal1 6.805 1.57 6.965 2.95      ;# X
R metal1 6.805 1.57 7.475 1.73
R metal1 7.315 0.74 7.475 1.73

# ---- labels and pins ----------------------------------------------------------
proc lab {name x1 y1 x2 y2} {
    box values [f $x1] [f $y1] [f $x2] [f $y2]
    label $name c metal1
}
lab P 0.175 1.57 0.335 1.73
lab NR [expr {0.175 + 2.04}] 2.20 [expr {0.175 + 2.20}] 2.40
lab N2 [expr {6.455 - 2.20}] 2.20 [expr {6.455 - 2.04}] 2.40
lab Y2 6.295 1.20 6.455 1.40
# index order X A B C VDD VSS (the CDL .subckt order)
proc pin {name idx class use x1 y1 x2 y2} {
    box values [f $x1] [f $y1] [f $x2] [f $y2]
    label $name c metal1
    port make $idx
    port class $class
    port use $use
}
pin X   1 output signal 7.315 0.80 7.475 1.40
pin A   2 input  signal [expr {0.175 + 1.10}] 1.57 [expr {0.175 + 1.60}] 1.73
pin B   3 input  signal [expr {0.175 + 2.38}] 1.60 [expr {0.175 + 2.54}] 2.12
pin C   4 input  signal [expr {6.455 - 2.54}] 1.52 [expr {6.455 - 2.38}] 1.78
pin VDD 5 inout  power  0 3.56 $W 4.00
pin VSS 6 inout  ground 0 -0.22 $W 0.22

source [file join [file dirname [info script]] draw_finish.tcl]
