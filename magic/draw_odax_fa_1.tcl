# Draws odax_fa_1 (the 28-transistor mirror full adder) and saves
# cells/odax_fa_1/odax_fa_1.mag, or the file that ODAX_MAG_OUT names (path
# without .mag).  This script is the layout's source: tests/test_20_views.tcl
# runs it into a scratch folder and compares the result with the committed
# .mag line by line, all but Magic's timestamp line.  Run from the project
# root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc magic/draw_odax_fa_1.tcl
#
# Units: microns.  Row template (specification file, "row"): height 3.78,
# Metal1 rails 0.44 centred on the bottom and top edges, NWell y 1.75..4.17
# reaching 0.24 past each side, pSD as the kit's two rectangles.
#
# Diffusion order.  One NMOS strip and one PMOS strip with the same gate
# order (the mirror adder's pull-up graph is its pull-down graph), broken
# once: the NMOS graph has four odd nodes (CO, S, VSS, n1), so it needs two
# paths.  Columns, left to right (d: diffusion node, g: gate):
#   strip 1: CO | H | VSS | A . B | H | CI | n1 | A | VSS | B | n1
#   strip 2: VSS | CI | n2 | A | VSS | B | n2 | H | SN | CI . B . A | VSS | SN | S
# ("." a series node with no contact; the PMOS strip has VDD, p1, p2 where
# the NMOS strip has VSS, n1, n2).
#
# Wiring, Metal1 and poly only:
#  - A joins its four gates by a poly bridge below the NMOS strip, B by a
#    poly bridge above the PMOS strip.
#  - Two Metal1 tracks run in the channel between the strips: T1 (y 1.57)
#    and T2 (y 1.96).  H (the inverted carry, labelled H) runs on T2 from
#    its diffusion column to the CO inverter's gate and the sum stage's H
#    gate.  SN runs on T2 from its column to the S inverter's gate.
#  - CI runs on T1 from the carry stage's CI gate to the sum stage's
#    parallel CI gate, drops between the n2 and SN columns to a Metal1 run
#    under the NMOS contacts (NL, y 0.40), passes under the SN column and
#    rises over the series CI gate to its poly contact.
#  - n1/n2 join their two NMOS columns above the NMOS contacts (NJ, y
#    1.18); p1/p2 join below the PMOS contacts (PJ, y 2.35).
#  - Pins: CO and S are the straps of the end columns, widened over the
#    diffusion; B is the poly contact on its carry-stage gate, A the one on
#    its last series gate, both widened down to NJ; CI is its T1 run,
#    widened down to NJ over the strip break.
# Sizes: every NMOS 0.72 (y 0.71..1.43), carry and sum stage PMOS 0.81
# (y 2.26..3.07), output inverter PMOS 1.04 (y 2.26..3.30): the CDL's.

set cell odax_fa_1
set H 3.78
set sites 18
set W [expr {$sites * 0.48}]

proc f {x} { return [format %.3f $x] }
proc R {layer x1 y1 x2 y2} {
    box values [f $x1] [f $y1] [f $x2] [f $y2]
    paint $layer
}
proc C {layer x y} { R $layer $x $y [expr {$x + 0.16}] [expr {$y + 0.16}] }

# ---- vertical plan ----------------------------------------------------------
set nA    {0.71 1.43}          ;# NMOS Activ
set pA    {2.26 3.07}          ;# stage PMOS Activ
set pAinv {2.26 3.30}          ;# inverter PMOS Activ (pSD.i: 0.33 from the tie)
set brA   {0.22 0.35}          ;# A poly bridge
set brB   {3.43 3.56}          ;# B poly bridge
set yNL   {0.40 0.56}
set yNJ   {1.18 1.34}
set yT1   {1.57 1.73}
set yT2   {1.96 2.12}
set yPJ   {2.35 2.51}
set nc1 0.79 ;# NMOS contact rows (lower edge)
set nc2 1.13
set pc1 2.74 ;# PMOS contact row
set pco {2.50 2.84} ;# PMOS contact rows of the output columns (no PJ there)

# ---- horizontal plan --------------------------------------------------------
# Tokens: {e node kind} an end column, {g net bridge track offset} a gate,
# {s gap} a series gap, {d node kind ?gl gr?} a contacted column (gl/gr:
# gate-to-contact gaps), {b node1 node2} the strip break (two columns).
# kind: both (NMOS and PMOS joined: strap), rail (VSS/VDD), jump (n1/n2).
set seq {
    {e CO both}
    {g H - T2 R}
    {d VSS rail}
    {g A A - -}
    {s 0.35}
    {g B B T1 L}
    {d H both}
    {g CI - T1 R}
    {d n1 jump}
    {g A A - -}
    {d VSS rail}
    {g B B - -}
    {b n1 VSS}
    {g CI - T1 C}
    {d n2 jump}
    {g A A - -}
    {d VSS rail}
    {g B B - -}
    {d n2 jump 0.11 0.195}
    {g H - T2 C}
    {d SN both 0.195 0.11}
    {g CI - T1 R}
    {s 0.35}
    {g B B - -}
    {s 0.35}
    {g A A T1 L}
    {d VSS rail}
    {g SN - T2 L}
    {e S both}
}

# width needed with the Activ 0.105 from each edge; the rest of the 18
# sites is split between the two ends
proc walk {seq x0} {
    set x $x0
    set cols {}; set gates {}; set actx {}
    set first 1
    foreach t $seq {
        switch [lindex $t 0] {
            e {
                if {$first} {
                    lappend actx $x
                    set cx [expr {$x + 0.07}]
                    set x [expr {$cx + 0.16 + 0.11}]
                } else {
                    set cx [expr {$x + 0.11}]
                    set x [expr {$cx + 0.16 + 0.07}]
                    lappend actx $x
                }
                lappend cols [list [lindex $t 1] [lindex $t 2] $cx]
            }
            g {
                lappend gates [list $x {*}[lrange $t 1 end]]
                set x [expr {$x + 0.13}]
            }
            s { set x [expr {$x + [lindex $t 1]}] }
            d {
                set gl 0.11; set gr 0.11
                if {[llength $t] > 3} { lassign [lrange $t 3 4] gl gr }
                set cx [expr {$x + $gl}]
                lappend cols [list [lindex $t 1] [lindex $t 2] $cx]
                set x [expr {$cx + 0.16 + $gr}]
            }
            b {
                set cx [expr {$x + 0.11}]
                lappend cols [list [lindex $t 1] jump $cx]
                set ar [expr {$cx + 0.16 + 0.07}]
                set al [expr {$ar + 0.21}]
                lappend actx $ar $al
                set cx [expr {$al + 0.07}]
                lappend cols [list [lindex $t 2] rail $cx]
                set x [expr {$cx + 0.16 + 0.11}]
            }
        }
        set first 0
    }
    return [list $x $cols $gates $actx]
}
set need [expr {[lindex [walk $seq 0.105] 0] + 0.105}]
if {$need > $W + 1e-9} { error "odax_fa_1 needs [f $need] um, more than $sites sites" }
set x0 [expr {round((0.105 + ($W - $need) / 2.0) / 0.005) * 0.005}]
lassign [walk $seq $x0] xend cols gates actx
puts "odax_fa_1: [f $need] um needed, $sites sites ([f $W] um), Activ from [f $x0]"

cellname rename (UNNAMED) $cell
catch {load $cell -silent}

# ---- wells and ties ---------------------------------------------------------
R nwell -0.24 1.75 [expr {$W + 0.24}] 4.17
R psd 0 -0.15 $W 0.15
R nsd 0 3.63 $W 3.93

# ---- diffusion --------------------------------------------------------------
lassign $actx s1l s1r s2l s2r
lassign $nA ny1 ny2
lassign $pA py1 py2
R ndiff $s1l $ny1 $s1r $ny2
R ndiff $s2l $ny1 $s2r $ny2
R pdiff $s1l $py1 $s1r $py2
R pdiff $s2l $py1 $s2r $py2
# the output inverters' taller PMOS: from the end to 0.07 short of the
# next gate (Gat.d), so the rail column beside it keeps one PMOS contact
set gfirst [lindex $gates 0 0]
set glast  [lindex $gates end 0]
R pdiff $s1l $py1 [expr {[lindex $gates 1 0] - 0.07}] [lindex $pAinv 1]
R pdiff [expr {[lindex $gates end-1 0] + 0.13 + 0.07}] $py1 $s2r [lindex $pAinv 1]

# ---- poly -------------------------------------------------------------------
set padx {}
foreach g $gates {
    lassign $g x net bridge track off
    set x2 [expr {$x + 0.13}]
    set bot [expr {$ny1 - 0.18}]
    set top [expr {$py2 + 0.18}]
    if {$net in {H SN} && ($x == $gfirst || $x == $glast)} {
        set top [expr {[lindex $pAinv 1] + 0.18}]
    }
    if {$bridge eq "A"} { set bot [lindex $brA 0] }
    if {$bridge eq "B"} { set top [lindex $brB 1] }
    R poly $x $bot $x2 $top
    if {$track ne "-"} {
        set ty [expr {$track eq "T1" ? [lindex $yT1 0] : [lindex $yT2 0]}]
        switch $off {
            L { set px1 [expr {$x2 - 0.30}] }
            R { set px1 $x }
            C { set px1 [expr {$x - 0.085}] }
        }
        R poly $px1 [expr {$ty - 0.07}] [expr {$px1 + 0.30}] [expr {$ty + 0.23}]
        set pcx [expr {$px1 + 0.07}]
        C pc $pcx $ty
        dict set padx $x [list $net $track $pcx]
    }
}
# bridges: from the first to the last gate of the net
foreach {net br} [list A $brA B $brB] {
    set xs [lmap g $gates {expr {[lindex $g 2] eq $net ? [lindex $g 0] : [continue]}}]
    R poly [tcl::mathfunc::min {*}$xs] [lindex $br 0] [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] [lindex $br 1]
}

# ---- Metal1 -----------------------------------------------------------------
R metal1 0 -0.22 $W 0.22
R metal1 0 3.56 $W 4.00
# ties under the rails
for {set x 0.16} {$x < $W - 0.2} {set x [expr {$x + 0.48}]} {
    C psc $x -0.08
    C nsc $x 3.70
}
set ncol [llength $cols]
set i 0
set where {}
foreach c $cols {
    lassign $c node kind cx
    set cx2 [expr {$cx + 0.16}]
    set out [expr {$i == 0 || $i == $ncol - 1}]
    set inv [expr {$i <= 1 || $i >= $ncol - 2}]
    # contacts
    C ndc $cx $nc1
    if {$inv} { C ndc $cx $nc2 }
    if {$out} {
        foreach y $pco { C pdc $cx $y }
    } else {
        C pdc $cx $pc1
    }
    set ntop [expr {($inv ? $nc2 : $nc1) + 0.16 + 0.05}]
    set ptop [expr {($out ? [lindex $pco 1] : $pc1) + 0.16 + 0.05}]
    switch $kind {
        rail {
            R metal1 $cx 0 $cx2 $ntop
            R metal1 $cx [expr {$pc1 - 0.05}] $cx2 3.78
        }
        both {
            R metal1 $cx [expr {$nc1 - 0.05}] $cx2 $ptop
        }
        jump {
            R metal1 $cx [expr {$nc1 - 0.05}] $cx2 [lindex $yNJ 1]
            R metal1 $cx [lindex $yPJ 0] $cx2 [expr {$pc1 + 0.16 + 0.05}]
        }
    }
    dict lappend where $node $cx
    incr i
}
# n1, n2 above the NMOS contacts; p1, p2 below the PMOS contacts
foreach n {n1 n2} {
    lassign [dict get $where $n] a b
    R metal1 $a [lindex $yNJ 0] [expr {$b + 0.16}] [lindex $yNJ 1]
    R metal1 $a [lindex $yPJ 0] [expr {$b + 0.16}] [lindex $yPJ 1]
}
# gate x of the k-th gate of a net (0-based)
proc gx {net k} {
    global gates
    set xs [lmap g $gates {expr {[lindex $g 1] eq $net ? [lindex $g 0] : [continue]}}]
    return [lindex $xs $k]
}
proc pcx {x} { global padx; return [lindex [dict get $padx $x] 2] }
# poly contact Metal1, ends 0.05 past the cut in y
proc pcm {x track} {
    global yT1 yT2
    set y [expr {$track eq "T1" ? [lindex $yT1 0] : [lindex $yT2 0]}]
    set p [pcx $x]
    R metal1 $p [expr {$y - 0.05}] [expr {$p + 0.16}] [expr {$y + 0.21}]
}
set xH   [lindex [dict get $where H] 0]
set xSN  [lindex [dict get $where SN] 0]
# H on T2: CO inverter gate, H column, sum stage H gate
set g1 [gx H 0]; set g10 [gx H 1]
pcm $g1 T2; pcm $g10 T2
R metal1 [pcx $g1] [lindex $yT2 0] [expr {[pcx $g10] + 0.16}] [lindex $yT2 1]
# SN on T2: SN column to the S inverter gate
set g14 [gx SN 0]
pcm $g14 T2
R metal1 $xSN [lindex $yT2 0] [expr {[pcx $g14] + 0.16}] [lindex $yT2 1]
# CI: T1 from the carry gate over the parallel gate to the drop beside the
# SN column, NL under it, up over the series gate to its contact
set ga [gx CI 0]; set gb [gx CI 1]; set gc [gx CI 2]
pcm $ga T1; pcm $gb T1; pcm $gc T1
set dropx [expr {$xSN - 0.18 - 0.16}]
R metal1 [pcx $ga] [lindex $yT1 0] [expr {$dropx + 0.16}] [lindex $yT1 1]
R metal1 $dropx [lindex $yNL 0] [expr {$dropx + 0.16}] [lindex $yT1 1]
R metal1 $dropx [lindex $yNL 0] [expr {[pcx $gc] + 0.16}] [lindex $yNL 1]
R metal1 [pcx $gc] [lindex $yNL 0] [expr {[pcx $gc] + 0.16}] [lindex $yT1 1]
# CI pin: widened down to NJ over the strip break, between the n1 and n2
# columns
lassign [dict get $where n1] -> n1b
lassign [dict get $where n2] n2a
set cil [expr {$n1b + 0.16 + 0.18}]
set cir [expr {$n2a - 0.18}]
R metal1 $cil [lindex $yNJ 0] $cir [lindex $yT1 1]
# B pin (carry-stage B gate) and A pin (last series A gate): the contact's
# Metal1 widened to the left and down to NJ
set gB [gx B 0]; set gA [gx A 3]
pcm $gB T1; pcm $gA T1
foreach x [list $gB $gA] {
    R metal1 [expr {[pcx $x] - 0.14}] [lindex $yNJ 0] [expr {[pcx $x] + 0.16}] [expr {[lindex $yT1 1] + 0.05}]
}
# CO and S straps widened over the diffusion toward their rail columns,
# narrow through the channel
set xCO [lindex [dict get $where CO] 0]
set xS  [lindex [dict get $where S] 0]
set c1x [lindex $cols 1 2]
set clx [lindex $cols end-1 2]
foreach {y1 y2} [list [expr {$nc1 - 0.05}] [lindex $yNJ 1] [lindex $yPJ 0] [expr {[lindex $pco 1] + 0.21}]] {
    R metal1 [expr {max(0.09, $xCO - 0.20)}] $y1 [expr {$c1x - 0.18}] $y2
    R metal1 [expr {$clx + 0.16 + 0.18}] $y1 [expr {min($W - 0.09, $xS + 0.36)}] $y2
}

# ---- labels and pins ----------------------------------------------------------
# H: the node that the specification names (the inverted carry)
box values [f $xH] [lindex $yT2 0] [f [expr {$xH + 0.16}]] [lindex $yT2 1]
label H c metal1
# index order S CO A B CI VDD VSS (the CDL .subckt order)
proc pin {name idx class use x1 y1 x2 y2} {
    box values [f $x1] [f $y1] [f $x2] [f $y2]
    label $name c metal1
    port make $idx
    port class $class
    port use $use
}
pin S   1 output signal [expr {$clx + 0.34}] [expr {$nc1 - 0.05}] [expr {min($W - 0.09, $xS + 0.36)}] [lindex $yNJ 1]
pin CO  2 output signal [expr {max(0.09, $xCO - 0.20)}] [expr {$nc1 - 0.05}] [expr {$c1x - 0.18}] [lindex $yNJ 1]
pin A   3 input  signal [expr {[pcx $gA] - 0.14}] [lindex $yNJ 0] [expr {[pcx $gA] + 0.16}] [expr {[lindex $yT1 1] + 0.05}]
pin B   4 input  signal [expr {[pcx $gB] - 0.14}] [lindex $yNJ 0] [expr {[pcx $gB] + 0.16}] [expr {[lindex $yT1 1] + 0.05}]
pin CI  5 input  signal $cil [lindex $yNJ 0] $cir [lindex $yT1 1]
pin VDD 6 inout  power  0 3.56 $W 4.00
pin VSS 7 inout  ground 0 -0.22 $W 0.22

# ---- cell properties, DRC and save -------------------------------------------
source [file join [file dirname [info script]] draw_finish.tcl]
