# odax_fapn_1: layout plan (not drawn yet)

odax_fapn_1 has a hand CDL (`odax_fapn_1.cdl`, 29 devices: 16 NMOS, 13
PMOS) and a sizing run (`sizing.tcl`), but no layout: no `.mag` exists, so
no gate runs on the cell yet (UNMET.md, "Cells not built").  This note is
the plan for drawing it: what the layout must hold, the resources of the
row template, the rules that decided the plan, and the per-net wiring
worked out so far.  Nothing in it has been drawn or checked with Magic or
the kit's DRC; every rule below is from the kit's rule figures used by the
drawn cells (magic/draw_odax_fa_1.tcl) and is to be confirmed by the first
DRC run.

## Why it is not drawn yet

odax_fa_1 (28 devices) has four signal nets besides its local ones, all of
its gates shared between the NMOS and the PMOS row, and two of its inputs
on poly bridges.  odax_fapn_1 has thirteen signal nets (A, B, CI, P, PN,
AN, CIN, SN, GS, S, COB, GC, CO), nine gate columns that hold a device in
one row only or two devices of different gates, and several nets that join
an NMOS and a PMOS contact in the middle of the cell.  On the row
template's Metal1 alone (two channel tracks T1 and T2, a track over each
row's far part NJ and PJ, and the tracks beside the rails NL and PH, which
every rail strap crosses) the column orders tried here did not route:

- column orders were made by a beam search over the two rows' diffusion
  chains (fewest columns, then fewest nets open at once), and each was
  given to a channel-routing check written for this: one trunk per net on
  one of four Metal1 tracks, or two trunks joined at a pin; an NMOS and a
  PMOS contact of one net joined either by Metal1 across the channel or by
  a Metal2 strap; two items of different nets on one track at least two
  half-slots apart, or one with the gap drawn 0.17 um wider;
- one run of it tried 6111 orders of up to 23 columns in six minutes and
  found none that routes.  Richer forms of the check (the NL, NJ, PJ and PH
  tracks, contact rows, Metal2 lines along the cell, Metal2 for every
  vertical join) were run on the hand-made column plans, none of which
  routed; one of them also ran in the search on four processes for about
  ten minutes, found nothing and was stopped before it printed how many
  orders it had tried.  The search and the checks were scratch scripts in
  build/ and were not kept.

What blocks, in the orders examined by hand: a net that joins its NMOS and
PMOS contacts at one half-slot with Metal1 cuts every channel track there;
a poly contact and a contact strap of another net at neighbouring
half-slots (0.255 um apart) are 0.095 um apart on the same track, against
the 0.18 um Metal1 spacing; and the transmission gates' twist (P and PN
swap rows between the two gate columns) forces a crossing that one track
cannot take.

## Resources of the row template (vertical plan of odax_fa_1)

| y (um) | layer | use |
|---|---|---|
| 0.22-0.35 | GatPoly | bridge BN below the NMOS: joins gate columns that have an NMOS |
| 0.40-0.56 | Metal1 | NL; crossed by every VSS strap; NMOS poly contacts may sit here (not where BN runs) |
| 0.71-1.43 | Activ | NMOS, contacts at 0.79-0.95 (rail side) |
| 1.18-1.34 | Metal1 | NJ over the NMOS |
| 1.57-1.73, 1.96-2.12 | Metal1 | channel tracks T1, T2; poly contacts |
| 2.35-2.51 | Metal1 | PJ over the PMOS |
| 2.26-3.07 | Activ | PMOS, contacts at 2.74-2.90 |
| 3.13-3.29 | Metal1 | PH; crossed by every VDD strap |
| 3.43-3.56 | GatPoly | bridge BP above the PMOS |

A vertical Metal2 strap (Via1 on each contact) joins an NMOS and a PMOS
contact of one net without cutting any Metal1 track.  The kit's own
sg13g2_sdfbbp_1 holds Metal2 inside the cell; a Metal2 strap is vertical,
the Metal2 preferred direction of the kit's tech LEF, and blocks one
routing track of the block over the cell.

Seen in a Magic DRC run (drc(full)) of a small test layout drawn with
the kit's Magic tech file: Magic's via1 must be drawn 0.20 um square (the
cut and Metal2's enclosure), with Metal1 0.005 um past it on every side;
a lone contact's Metal1 (0.16 x 0.26 um) is under Metal1's minimum area
of 0.09 um2 (M1.d), so a poly contact or a contact reached only through
Metal2 needs its Metal1 grown.

In a column whose NMOS and PMOS gates differ, the two gates cannot both
have a poly contact in the channel (their poly would be 0.09 um apart):
one of them is reached through a bridge or through NL.

## Column plan (half-slots 0.255 um apart; even: contacts, odd: gates)

Blocks left to right: CO inverter, carry pull-down with MP9 and MP10, the
A inverter and the XOR, the GC pass transistors, the CI inverter with the
PN inverter and the sum's transmission gates, the sum's ALDC and the S
inverter.  NMOS / PMOS entry per half-slot ("brk": a diffusion gap, "-":
no diffusion, xN: a series node without a contact):

    0 CO/CO         1 MN15/MP15 COB   2 VSS/VDD      3 MN10 B/MP9 GC
    4 x1/COB        5 MN9 A/brk       6 COB/GC       7 MN11 CI/MP10 COB
    8 x2/VDD        9 MN12 P/MP0 A   10 VSS/AN      11 MN0 A/brk
   12 AN/A         13 MN2/MP2 B      14 P/P         15 MN1 AN/MP1 A
   16 B/B          17 brk/brk        18 A/-         19 MN14 PN/-
   20 GC/-         21 MN13 P/-       22 CI/-        23 brk/-
   24 CIN/CIN      25 MN4/MP4 CI     26 VSS/VDD     27 MN3/MP3 P
   28 PN/PN        29 MN6 CIN/MP12 CI  30 SN/SN     31 MN5 CI/MP11 CIN
   32 P/P          33 brk/brk        34 VSS/VDD     35 MN8/MP8 SN
   36 S/S          37 MN7 SN/brk     38 GS/GS       39 brk/MP6 SN
   40 -/VDD        41 -/MP5 GS       42 -/SN

43 half-slots: 11.2 um before any widened gap, 24 sites (11.52 um).  The
device terminals of this plan were checked by a scratch script against a
device list typed from the CDL (every device once, each between its two
nodes).  Widths: the rows' Activ heights of
odax_fa_1 (NMOS 0.72, PMOS 0.81), MP5 and MP10 narrower (the CDL's 0.15)
at the gate; the CDL's widths are to be set to the drawn ones and the
sizing run repeated before the cell is characterised.

## Per-net wiring worked out so far

- CO, S: Metal1 straps at 0 and 36 (the output pins).
- COB: bridge BP from 1 to 7 (MP15, MP10); contacts 4 (PMOS) and 6
  (NMOS) and one poly contact on 1 joined on a track.
- SN: bridges BN 35-37 and BP 35-39 join its four gates; Metal2 strap at
  30; Metal1 on T2 from 30 to a poly contact on 35; Metal1 on T2 from a
  poly contact on MP6 (39) to the PMOS contact 42.
- GS: Metal2 strap at 38 with a Via1 down to NJ; NJ from 38 to 41; MP5's
  poly contact on T1 at 41 with a stub down to NJ.
- CIN: Metal2 strap at 24 with a Via1 to T1; T1 from 24 to 31 with the
  poly contacts of MN6 (29) and MP11 (31) on T1.
- CI: bridges BP 25-29 (MP4, MP12) and BN 25-31 (MN4, MN5); Metal1 from a
  poly contact on 25 to the NMOS contact 22 and on to MN11's gate (7),
  which can have its poly contact in the channel because MP10 (same
  column) is reached through BP.
- P: bridge BN 9-21 (MN12, MN13); Metal2 straps at 14 and 32; Metal1 from
  14 to 32 with a poly contact on 27 (MN3/MP3) and one on 9 or 21.
- PN: Metal2 strap at 28; Metal1 from 28 to MN14's poly contact (19).
- A: bridge BP 9-15 (MP0, MP1); poly contact on MP0 (9) in the channel;
  Metal1 joining it, MN9 (5), MN0 (11) and the contacts 12 (PMOS) and 18
  (NMOS).
- Still open: B (MN10 at 3 shares its column with MP9, so one of the two
  needs NL or a bridge; BN is taken by P over 9-21), GC (3, 6, 20), AN
  (10, 12, 15), and the track of each Metal1 run above, with the
  neighbouring-half-slot rule deciding where a gap is drawn wider.

## After the layout

The gates that odax_fa_1 passes run on any cell with a `.mag`: views,
check (DRC of the cell and the abutment array, LVS by name and position,
the XOR against the kit's cells, LEF pins), Liberty at typ and slow, func
at every temperature, the independent bench, the static-current step with
the specification's limits re-measured on the extracted netlist, the
fixed list of damaged copies (tests/cases/odax_fapn_1/, fifteen patches
made for this layout), the planted fault of the product requirements
section 6 (tests/cases/odax_fapn_1/fault_pullup_gate_low.patch: MP9's gate
tied to VSS; tests/test_57_static.tcl runs it once the `.mag` exists), the
block, and the datasheet (docs/odax_fapn_1.md beside odax_fa_1, made by
`tclsh bin/odax.tcl report odax_fapn_1`).

## A way around the knot, not tried yet

A and B reach four blocks in the plan above (the XOR, the A inverter, the
carry pull-down and the pass transistor MN14), which is most of the
crossing.  The P generation could instead be odax_ha_1's own structure
(NAND2, OAI21 and two inverters: PN is its XN node, P its S output, and
G = A&B its CO output; its layout exists and passes every gate), with the
carry using G: the pull-down G | CI&P (three NMOS instead of four) and
the pass transistor MN14 passing G instead of A (GC = P ? CI : G, the same
function, since G = A = B when P is low).  A and B then stay inside that
block, and the rest (20 devices) takes P, PN, G and CI.  The cost: 34
devices instead of 29, and the sizing run and the static-current figures
to be made again.
