# odax_fapn_1: layout plan

The layout is drawn by `magic/draw_odax_fapn_1.tcl` (box by box, Magic's
Tcl, the kit's Magic tech file) into `odax_fapn_1.mag` beside this file.
This note gives the plan behind that script: why the circuit takes P, PN
and G from odax_ha_1's structure, how the cell is cut into three blocks,
and which nets ride on Metal2 between them.

## Why P, PN and G come from odax_ha_1's structure

The first schematic (29 devices) made P = A^B with a transmission-gate
XOR and drove the carry's pull-down from A and B directly (A&B | CI&P).
A and B then reached four blocks (the XOR, the A inverter, the pull-down
and the level driver's pass transistor), and the XOR's two transmission
gates swap P and PN between the NMOS and the PMOS row.  On the row
template's Metal1 tracks none of the column orders tried routed; a beam
search over the two rows' diffusion chains with a channel-routing check
tried 6111 orders of up to 23 columns without finding one (scratch
scripts, not kept).

The drawn schematic (34 devices, `odax_fapn_1.cdl`) takes P, PN and
G = A&B from odax_ha_1's structure instead: the NAND N1 = !(A&B), G = !N1,
the OAI PN = !(N1&(A|B)) = !(A^B) and P = !PN.  The carry's pull-down is
G | CI&P (three NMOS) and the level driver's pass transistor MN14 passes G
where it passed A (GC = P ? CI : G; the same function, since G = A = B
when P is low).  A and B then stay inside one block, drawn as
odax_ha_1's layout is.  The sum block, the level drivers and the
pseudo-NMOS carry are those of the first schematic.

## Blocks (x in um, cell 30 sites, 14.40 wide)

1. Carry block, x 0.1..4.3.  NMOS strips CO|COB|VSS|G|COB|CI|x2|P|VSS and
   CI|P|GC|PN|G, PMOS strips CO|COB|VDD|GC|COB and VDD|COB|GC (MP10, W
   0.15, its contact pads 0.14 from the gate so that Activ keeps Gat.d).
   COB runs in the channel (y 1.88) from the CO inverter's gate to MP10's
   gate, through the COB strap; GC runs above the PMOS (y 3.18) from
   MP10's drain to the GC column of MN13/MN14, and reaches MP9's gate
   through a poly bridge above the PMOS; P joins MN12 and MN13 through a
   poly bridge below the NMOS.
2. P, PN, G block, x 4.3..9.6: odax_ha_1's boxes moved right by 4.315,
   without its rails, ties and output pins; A and B keep their pins.
3. Sum block, x 9.6..14.1: the pass gates (P|CI,CIN|SN|CIN,CI|PN, their
   gates split between the rows), the CI inverter, the S inverter and the
   level driver MP6/MN7 with MP5 (W 0.15, drawn as MP10).  CI reaches
   MP12 and the CI inverter through a poly bridge above the PMOS, CIN runs
   below the NMOS to MN6 and above the PMOS to MP11, SN joins its four
   gates through a poly bridge on each side, and GS runs in the channel
   to MP5.

## Metal2

Horizontal tracks, 0.20 wide, with a stacked Via1 on a poly contact below
the NMOS (y 0.43..0.59) or on a contact strap:

| net | y (um) | from | to |
|---|---|---|---|
| PN | 0.43 | MN14's gate | the OAI drain (PN) in the ha block |
| P | 0.84 | MN12/MN13's poly bridge | P of the ha block |
| CI | 1.25, then 2.10 | MN11's gate, MN13's CI | over the ha block to MN5's gate and the CI inverter |
| G | 1.66 | MN9's gate | G (MN14 and the ha block's G) |
| SN | 1.38 | the pass gates' SN | MP6's gate (its poly joins all SN gates), MP5's drain |
| PN | 2.62 | the OAI drain (PN) | the pass gates' PN |

Each Metal2 piece keeps 0.21 um from the rail band (y below 0.22 and above
3.56), where a block's power grid may put vias on the rails.  The kit's
own sg13g2_sdfbbp_1 holds Metal2 inside the cell too.  Metal2 inside the
cell is an obstruction in the LEF, except CI's, which the LEF gives as part
of the CI pin (the specification's pin_layers; UNMET.md, "Row template":
with that Metal2 as an obstruction the router found no access point to
CI).

## What was checked, and how

Magic's DRC of the drawing (`drc(full)`), the kit's DRC and LVS as
`tclsh bin/odax.tcl check odax_fapn_1` runs them, and the LEF pin check:
the results are in `build/cells/odax_fapn_1/check.rpt` of each run, not
committed.  The first kit DRC run reported M1.e twice (the two Metal1 runs
above the PMOS, 0.19 um from the VDD rail over more than 1 um); the runs
were lowered to 0.22 um from the rail except over their poly contacts.
