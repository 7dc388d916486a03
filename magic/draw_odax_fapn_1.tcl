# Draws odax_fapn_1 (the lead paper's adder: pseudo-NMOS carry, pass-gate
# sum, a level driver on each weak pull-up; 34 devices) box by box and
# saves cells/odax_fapn_1/odax_fapn_1.mag, or the file that ODAX_MAG_OUT
# names (path without .mag).  This script is the layout's source.  Run from
# the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc magic/draw_odax_fapn_1.tcl
#
# Units: microns.  Row template (specification file, "row"): height 3.78,
# Metal1 rails 0.44 centred on the bottom and top edges, NWell y 1.75..4.17
# reaching 0.24 past each side, pSD as the kit's two rectangles.  Width: 30
# sites (14.40).
#
# Plan, left to right (cells/odax_fapn_1/layout-plan.md):
#  1. carry block, x 0.1..4.3: the CO inverter, the pull-down G | CI&P
#     (MN9, MN11, MN12), the pull-up MP9 and its level driver (MP10, MN13,
#     MN14).  NMOS strips: CO|COB|VSS|G|COB|CI|x2|P|VSS and
#     CI|P|GC|PN|G; PMOS strips: CO|COB|VDD|GC|COB and VDD|COB|GC.
#  2. P, PN and G from A and B, x 4.3..9.6: odax_ha_1's drawing moved by
#     4.315 (NAND N1, G = !N1, OAI PN, P = !PN), its A and B pins kept.
#  3. sum block, x 9.6..14.1: the pass gates (MN5/MP11, MN6/MP12), the CI
#     inverter, the S inverter, the level driver MP6/MN7 and MP5.
# Wiring: Metal1 and poly inside each block; Metal2 tracks (horizontal,
# 0.20 wide) carry the nets between blocks: PN y 0.43 (carry to the OAI
# drain), P 0.84 (ha block's P to the carry), CI 1.25 then 2.10 (carry,
# over the ha block, to the sum block), G 1.66 (carry), SN 1.38 (sum),
# PN 2.62 (OAI drain to the sum block).  Every Metal2 piece keeps 0.21
# from the rail band (y 0.22 and 3.56), where the block's power grid may
# put vias on the rails.
# Gate poly contacts below the NMOS (y 0.43..0.59) carry a stacked Via1.

set cell odax_fapn_1
set H 3.78
set W 14.40

proc f {x} { return [format %.3f $x] }
proc R {layer x1 y1 x2 y2} {
    box values [f $x1] [f $y1] [f $x2] [f $y2]
    paint $layer
}
proc C {layer x y} { R $layer $x $y [expr {$x + 0.16}] [expr {$y + 0.16}] }
# poly contact with its 0.30 poly pad (cut at x, y)
proc PC {x y} {
    R poly [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    C pc $x $y
}
# Via1 (0.20, cut and Metal2 together in Magic) at x, y, with Metal1 0.005
# past it and 0.045 past it along m1dir (x or y), Metal2 0.045 past it
# along m2dir.
proc V {x y m1dir m2dir} {
    set x2 [expr {$x + 0.20}]; set y2 [expr {$y + 0.20}]
    if {$m1dir eq "x"} {
        R metal1 [expr {$x - 0.045}] [expr {$y - 0.005}] [expr {$x2 + 0.045}] [expr {$y2 + 0.005}]
    } else {
        R metal1 [expr {$x - 0.005}] [expr {$y - 0.045}] [expr {$x2 + 0.005}] [expr {$y2 + 0.045}]
    }
    if {$m2dir eq "x"} {
        R metal2 [expr {$x - 0.045}] $y [expr {$x2 + 0.045}] $y2
    } else {
        R metal2 $x [expr {$y - 0.045}] $x2 [expr {$y2 + 0.045}]
    }
    R via1 $x $y $x2 $y2
}
# a poly contact below the NMOS with a stacked Via1, centred on x = xc
proc NLV {xc} {
    PC [expr {$xc - 0.08}] 0.43
    V [expr {$xc - 0.10}] 0.43 x x
    R metal1 [expr {$xc - 0.145}] 0.425 [expr {$xc + 0.145}] 0.74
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

# ==== 1. carry block ============================================================
# contact columns (x of the cut): CO 0.175, VSS 0.685, COB 1.195, VDD 1.975,
# VSS/GC 2.545, CI 3.055, GC 3.565, G 4.075; gates (left edge): COB 0.445,
# G/GC 0.955, CI 1.465, P/COB 2.275, P 3.325, PN 3.835.
R ndiff 0.105 0.73 2.775 1.43
R ndiff 2.985 0.73 4.305 1.23
R pdiff 0.105 2.18 0.885 3.30
R pdiff 0.615 2.57 1.425 3.07
# MP10, W 0.15: contact pads 0.14 from its gate
R pdiff 1.905 2.745 2.775 2.895
R pdiff 1.905 2.67 2.205 2.97
R pdiff 2.475 2.67 2.775 2.97
foreach {x y} {0.175 0.81 0.175 1.15 0.685 0.81 0.685 1.15 1.195 1.20
               2.545 0.81 2.545 1.15 3.055 1.00 3.565 1.00 4.075 1.00} { C ndc $x $y }
foreach {x y} {0.175 2.40 0.175 2.74 0.685 2.74 1.195 2.74
               1.975 2.74 2.545 2.74} { C pdc $x $y }
# gates
R poly 0.445 0.55 0.575 3.48   ;# COB: MN15/MP15
R poly 0.955 0.36 1.085 1.61   ;# G: MN9
R poly 0.955 2.39 1.085 3.56   ;# GC: MP9
R poly 1.51 0.36 1.64 1.61     ;# CI: MN11
R poly 2.275 0.22 2.405 1.61   ;# P: MN12
R poly 2.275 1.81 2.405 3.075  ;# COB: MP10
R poly 3.325 0.22 3.455 1.41   ;# P: MN13
R poly 3.835 0.36 3.965 1.41   ;# PN: MN14
R poly 2.275 0.22 3.455 0.35   ;# P bridge below the NMOS
R poly 3.24 0.22 3.54 0.36
R poly 0.955 3.43 2.915 3.56   ;# GC bridge above the PMOS
PC 0.515 1.88                  ;# COB on MN15/MP15
PC 2.26 1.88                   ;# COB on MP10
PC 2.685 3.21                  ;# GC at the end of its bridge
NLV 1.18                       ;# G
NLV 1.69                       ;# CI
NLV 3.39                       ;# P
NLV 3.90                       ;# PN
# Metal1
R metal1 0.175 0.76 0.335 2.95           ;# CO
R metal1 0.095 0.76 0.505 1.36
R metal1 0.095 2.35 0.505 2.95
R metal1 0.685 0.0 0.845 1.36            ;# VSS
R metal1 0.685 2.69 0.845 3.78           ;# VDD
R metal1 1.195 1.15 1.355 2.95           ;# COB
R metal1 0.515 1.83 0.675 2.09
R metal1 0.515 1.88 2.47 2.04            ;# COB run
R metal1 1.975 2.69 2.135 3.78           ;# VDD
R metal1 2.545 0.0 2.705 1.36            ;# VSS
R metal1 2.545 2.69 2.705 3.34           ;# GC
# GC run above the PMOS: 0.22 from the VDD rail (M1.e) but over the poly
# contact
R metal1 2.545 3.18 3.725 3.34
R metal1 2.635 3.21 2.895 3.37
R metal1 3.565 0.95 3.725 3.34           ;# GC
R metal1 3.03 0.95 3.24 1.21             ;# CI
V 3.035 1.25 y x
R metal1 4.075 0.95 4.235 1.21           ;# G
V 4.055 1.66 y x
R metal1 4.05 0.95 4.26 1.905
R metal1 4.05 1.20 4.745 1.36            ;# G to the ha block's G
# Metal2
R metal2 1.08 0.43 1.28 1.86             ;# G
R metal2 1.08 1.66 4.30 1.86
R metal2 1.59 0.43 1.79 1.45             ;# CI
R metal2 1.59 1.25 5.115 1.45
R metal2 4.915 1.25 5.115 2.30
R metal2 4.915 2.10 11.805 2.30
R metal2 3.29 0.43 3.49 1.04             ;# P
R metal2 3.29 0.84 9.32 1.04
R metal2 3.80 0.43 6.85 0.63             ;# PN (lower)

# ==== 2. P, PN, G (odax_ha_1's drawing, moved by dx) ============================
set dx 4.315
proc D {layer x1 y1 x2 y2} {
    global dx
    R $layer [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2
}
D ndiff 0.20 0.50 2.03 1.14
D ndiff 0.20 1.14 0.98 1.24
D ndiff 2.24 0.71 4.07 1.35
D ndiff 4.28 0.50 5.09 1.24
D pdiff 0.20 2.06 0.98 3.18
D pdiff 0.20 2.43 2.78 3.07
D pdiff 2.78 2.23 3.80 3.07
D pdiff 3.80 2.06 5.09 3.18
foreach g {{0.54 0.32 3.36} {1.05 0.32 3.56} {1.56 0.22 3.25} {2.58 0.53 3.25}
           {3.09 0.22 3.25} {3.60 0.53 3.56} {4.62 0.32 3.36}} {
    lassign $g x y1 y2
    D poly $x $y1 [expr {$x + 0.13}] $y2
}
D poly 1.56 0.22 3.22 0.35
D poly 1.05 3.43 3.73 3.56
D poly 0.54 1.53 0.84 1.83
D poly 1.87 1.53 2.17 1.83
D poly 2.17 1.615 2.58 1.745
D poly 3.005 1.53 3.305 1.83
D poly 3.70 1.53 4.00 1.83
D poly 4.18 1.53 4.48 1.83
D poly 4.48 1.53 4.62 1.83
D metal1 0.27 0.52 0.43 3.05       ;# G
D metal1 0.27 1.99 0.585 2.70
D metal1 0.78 0.22 0.94 1.12
D metal1 0.78 2.45 0.94 3.56
D metal1 1.80 2.45 1.96 3.56
D metal1 3.33 0.22 3.49 0.99
D metal1 3.84 2.45 4.00 3.56
D metal1 4.35 0.22 4.51 1.12
D metal1 0.61 1.55 2.10 1.81       ;# N1
D metal1 1.29 1.55 1.45 3.05
D metal1 1.80 0.52 1.96 1.81
D metal1 2.31 0.73 2.47 2.15       ;# PN
D metal1 2.31 1.99 4.41 2.15
D metal1 2.82 1.99 2.98 3.05
D metal1 4.25 1.55 4.41 2.15
D metal1 2.82 0.73 2.98 1.33       ;# n2
D metal1 3.84 0.73 4.00 1.33
D metal1 2.82 1.17 4.00 1.33
D metal1 3.075 1.51 3.505 1.81     ;# A
D metal1 3.695 1.51 4.01 1.81      ;# B
D metal1 4.695 0.52 5.02 3.05      ;# P
foreach {x y} {0.27 0.57 0.27 0.91 0.78 0.57 0.78 0.91 1.80 0.57 1.80 0.91
               2.31 0.78 2.31 1.12 2.82 0.78 2.82 1.12 3.33 0.78 3.84 0.78
               3.84 1.12 4.35 0.57 4.35 0.91 4.86 0.57 4.86 0.91} {
    C ndc [expr {$x + $dx}] $y
}
foreach {x y} {0.27 2.16 0.27 2.50 0.27 2.84 0.78 2.50 0.78 2.84 1.29 2.50
               1.29 2.84 1.80 2.50 1.80 2.84 2.82 2.50 2.82 2.84 3.84 2.50
               3.84 2.84 4.86 2.16 4.86 2.50 4.86 2.84} {
    C pdc [expr {$x + $dx}] $y
}
foreach x {0.61 1.94 3.075 3.77 4.25} { C pc [expr {$x + $dx}] 1.60 }
# PN down to the lower PN track, up to the upper one; P to the P track
D metal1 2.31 0.425 2.47 0.73
V [expr {2.29 + $dx}] 0.43 x x
V [expr {2.80 + $dx}] 2.62 x x
V [expr {4.76 + $dx}] 0.84 y x

# ==== 3. sum block ==============================================================
# contact columns: P 9.685, SN 10.195, PN 10.705, CIN 11.215, VSS/VDD
# 11.725, S 12.235, GS 12.745, VDD 13.255, SN 13.825; gates: CI/CIN 9.955,
# CIN/CI 10.465, CI 11.485, SN 11.995, SN 12.505, SN 13.015, GS 13.555.
R ndiff 9.615 0.73 10.935 1.33
R ndiff 11.145 0.73 11.955 1.23
R ndiff 11.685 0.73 12.435 1.43
R ndiff 12.165 0.73 13.005 1.03
R pdiff 9.615 2.47 10.935 3.07
R pdiff 11.145 2.37 11.955 3.07
R pdiff 11.765 2.37 12.465 3.30
R pdiff 12.675 2.67 13.485 2.97
R pdiff 13.485 2.745 13.755 2.895   ;# MP5, W 0.15
R pdiff 13.755 2.67 14.055 2.97
foreach {x y} {9.685 1.10 10.195 1.10 10.705 1.10 11.215 1.00 11.725 0.81
               12.235 0.80 12.745 0.80} { C ndc $x $y }
foreach {x y} {9.685 2.54 10.195 2.54 10.705 2.54 11.215 2.74 11.725 2.74
               12.235 2.44 12.235 2.78 12.745 2.74 13.255 2.74 13.825 2.74} { C pdc $x $y }
R poly 9.955 0.36 10.085 1.51      ;# CI: MN5
R poly 9.955 2.29 10.085 3.44      ;# CIN: MP11
R poly 10.465 0.36 10.595 1.51     ;# CIN: MN6
R poly 10.465 2.29 10.595 3.56     ;# CI: MP12
R poly 11.485 0.55 11.615 3.56     ;# CI: MN4/MP4
R poly 11.995 0.22 12.125 3.56     ;# SN: MN8/MP8
R poly 12.505 0.22 12.635 1.21     ;# SN: MN7
R poly 13.015 1.33 13.145 3.56     ;# SN: MP6
R poly 13.555 1.89 13.685 3.075    ;# GS: MP5
R poly 10.465 3.43 11.615 3.56     ;# CI bridge above the PMOS
R poly 11.995 0.22 12.635 0.35     ;# SN bridge below the NMOS
R poly 11.995 3.43 13.145 3.56     ;# SN bridge above the PMOS
NLV 9.86                           ;# CI
PC 9.94 3.21                       ;# CIN on MP11
PC 10.45 0.43                      ;# CIN on MN6
PC 11.58 2.07                      ;# CI on MN4/MP4
PC 13.11 1.40                      ;# SN on MP6
PC 13.485 1.96                     ;# GS on MP5
R metal1 9.335 1.55 9.845 1.71     ;# P from the ha block
R metal1 9.685 1.05 9.845 2.75     ;# P
R metal1 9.89 3.21 10.15 3.37      ;# CIN above the PMOS
R metal1 9.89 3.18 11.375 3.34
R metal1 10.195 1.05 10.355 2.75   ;# SN
V 10.175 1.38 y y
R metal1 10.40 0.43 11.375 0.59    ;# CIN below the NMOS
R metal1 10.705 1.05 10.865 2.82   ;# PN
V 10.685 2.62 x x
R metal1 11.215 0.43 11.375 3.34   ;# CIN
R metal1 11.58 2.02 11.74 2.28     ;# CI
R metal1 11.555 2.30 11.765 2.48
V 11.56 2.10 y x
R metal1 11.725 0.0 11.885 1.02    ;# VSS
R metal1 11.725 2.69 11.885 3.78   ;# VDD
R metal1 12.235 0.75 12.395 3.05   ;# S
R metal1 12.745 0.75 12.905 2.95   ;# GS
R metal1 12.745 1.96 13.645 2.12
R metal1 13.485 1.91 13.645 2.17
R metal1 13.085 1.19 13.295 1.61   ;# SN
V 13.09 1.38 y x
R metal1 13.255 2.69 13.415 3.78   ;# VDD
R metal1 13.825 1.38 13.985 2.95   ;# SN
V 13.805 1.38 y x
R metal2 9.76 0.43 9.96 2.30       ;# CI
R metal2 10.175 1.38 14.05 1.58    ;# SN
R metal2 7.07 2.62 10.93 2.82      ;# PN (upper)

# ---- labels and pins ----------------------------------------------------------
foreach {name x y} {COB 1.195 1.60 GC 3.565 2.50 G 4.075 1.00 P 9.685 1.80
                    PN 10.705 1.80 SN 10.195 1.80 CIN 11.215 1.80 GS 12.745 1.80} {
    box values [f $x] [f $y] [f [expr {$x + 0.16}]] [f [expr {$y + 0.16}]]
    label $name c metal1
}
# CI reaches four Metal1 pieces through Metal2: each carries its name
foreach {x y} {1.61 0.65 9.78 0.65 11.58 2.32} {
    box values [f $x] [f $y] [f [expr {$x + 0.16}]] [f [expr {$y + 0.07}]]
    label CI c metal1
}
# index order S CO A B CI VDD VSS (the CDL .subckt order)
proc pin {name idx class use x1 y1 x2 y2} {
    box values [f $x1] [f $y1] [f $x2] [f $y2]
    label $name c metal1
    port make $idx
    port class $class
    port use $use
}
pin S   1 output signal 12.235 1.40 12.395 2.00
pin CO  2 output signal 0.095 0.76 0.505 1.36
pin A   3 input  signal [expr {3.075 + $dx}] 1.51 [expr {3.505 + $dx}] 1.81
pin B   4 input  signal [expr {3.695 + $dx}] 1.51 [expr {4.01 + $dx}] 1.81
pin CI  5 input  signal 3.03 0.95 3.24 1.21
pin VDD 6 inout  power  0 3.56 $W 4.00
pin VSS 7 inout  ground 0 -0.22 $W 0.22

source [file join [file dirname [info script]] draw_finish.tcl]
