* odax CDL library: the hand-written schematic of every drawn cell,
* in the specification's cell order, copied from cells/<cell>/<cell>.cdl.
* Written by `tclsh bin/odax.tcl views <cell>`: edit the cell's own CDL.

************************************************************************
* odax_ha_1: half adder, S = A^B, CO = A&B.  Static CMOS, 14 devices.
* Schematic written by hand (odax product requirements, section 4).
*   N1 = NAND2(A, B)             internal
*   CO = INV(N1)                 output, kit _1 drive (N 0.74, P 1.12)
*   XN = OAI21(A, B; N1)         = !((A|B) & N1) = XNOR(A, B), internal
*   S  = INV(XN)                 output, kit _1 drive
* Both outputs come from an inverter, so neither output's load reaches the
* other's delay.
************************************************************************
.SUBCKT odax_ha_1 S CO A B VDD VSS
*.PININFO A:I B:I S:O CO:O VDD:B VSS:B
* NAND2 -> N1
MN0 N1 A net1 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN1 net1 B VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP0 N1 A VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MP1 N1 B VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
* INV -> CO
MN2 CO N1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 CO N1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* OAI21 -> XN
MN3 XN N1 net2 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN4 net2 A VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN5 net2 B VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP3 XN N1 VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MP4 XN A net3 VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP5 net3 B VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
* INV -> S
MN6 S XN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP6 S XN VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS

************************************************************************
* odax_fa_1: full adder, S = A^B^CI, CO = maj(A,B,CI).  The 28-transistor
* static mirror adder, sg13_lv_nmos and sg13_lv_pmos.
* Schematic written by hand (odax product requirements, section 4).
*   carry stage:  H  = !maj(A,B,CI)   (the inverted carry)
*     pull-down: A-B series, and CI in series with A||B; pull-up: the
*     same graph in PMOS (mirror).
*   sum stage:    SN = !(A^B^CI) = !(A&B&CI | (A|B|CI)&H)
*     pull-down: A-B-CI series, and H in series with A||B||CI; pull-up:
*     the same graph in PMOS.
*   CO = INV(H), S = INV(SN).
* The mirror adder has no separate XOR/XNOR node: H, the node that the
* carry stage drives and the sum stage reads, is the node that the
* specification calls H.
* Series order follows the layout's diffusion order (netgen does not
* permute series devices): carry VSS-A-B-H, sum SN-CI-B-A-VSS.
* Sizing: stage NMOS W 0.72 um, stage PMOS W 0.81 um, output inverters
*   NMOS W 0.72 um, PMOS W 1.04 um, all L 0.13 um (the layout's limits: the
*   inverter PMOS stops 0.33 um from the VDD tie, pSD.i).  Picked by
*   `tclsh cells/odax_fa_1/sizing.tcl` from 16 candidates on this schematic
*   (least worst delay): mos_tt 1.20 V 25 C, 0.0234 pF on S and CO, linear
*   input ramps of 0.0966 ns 20-80 %.  Worst 50-50 % delay: S 0.3152 ns,
*   CO 0.2600 ns; the next-best (inverter NMOS W 0.52 um, rest the same):
*   S 0.3172 ns, CO 0.2841 ns.
************************************************************************
.SUBCKT odax_fa_1 S CO A B CI VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
* carry stage, pull-down
MN0 x1 A VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN1 H B x1 VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN2 H CI n1 VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN3 n1 A VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN4 n1 B VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
* carry stage, pull-up
MP0 p1x A VDD VDD sg13_lv_pmos m=1 w=810.00n l=130.00n ng=1
MP1 H B p1x VDD sg13_lv_pmos m=1 w=810.00n l=130.00n ng=1
MP2 H CI p1 VDD sg13_lv_pmos m=1 w=810.00n l=130.00n ng=1
MP3 p1 A VDD VDD sg13_lv_pmos m=1 w=810.00n l=130.00n ng=1
MP4 p1 B VDD VDD sg13_lv_pmos m=1 w=810.00n l=130.00n ng=1
* sum stage, pull-down
MN5 n2 CI VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN6 n2 A VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN7 n2 B VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN8 SN H n2 VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN9 SN CI y1 VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN10 y1 B y2 VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN11 y2 A VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
* sum stage, pull-up
MP5 p2 CI VDD VDD sg13_lv_pmos m=1 w=810.00n l=130.00n ng=1
MP6 p2 A VDD VDD sg13_lv_pmos m=1 w=810.00n l=130.00n ng=1
MP7 p2 B VDD VDD sg13_lv_pmos m=1 w=810.00n l=130.00n ng=1
MP8 SN H p2 VDD sg13_lv_pmos m=1 w=810.00n l=130.00n ng=1
MP9 SN CI q1 VDD sg13_lv_pmos m=1 w=810.00n l=130.00n ng=1
MP10 q1 B q2 VDD sg13_lv_pmos m=1 w=810.00n l=130.00n ng=1
MP11 q2 A VDD VDD sg13_lv_pmos m=1 w=810.00n l=130.00n ng=1
* output inverters
MN12 CO H VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MP12 CO H VDD VDD sg13_lv_pmos m=1 w=1.04u l=130.00n ng=1
MN13 S SN VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MP13 S SN VDD VDD sg13_lv_pmos m=1 w=1.04u l=130.00n ng=1
.ENDS

************************************************************************
* odax_fapn_1: full adder, S = A^B^CI, CO = maj(A,B,CI).  The adder of
* "Design of Low Power Full Adder Using Active Level Driving Circuit"
* (sections 2 and 3): carry block in pseudo-NMOS logic, sum block in
* pass-transistor logic, a PMOS pull-up restoring each block's output
* node, and an active level driving circuit (ALDC) on the gate of each
* pull-up, re-sized for 1.2 V sg13_lv devices.  Schematic written by hand
* (odax product requirements, section 4); 34 devices (the paper's 23 at
* 180 nm is context only).  The paper's figures are missing from its
* text; what each part follows, and what was inferred:
*  - P = A^B, PN = !P and G = A&B from odax_ha_1's structure: the NAND
*    N1 = !(A&B) (MN0, MN1, MP0, MP1), G = !N1 (MN2/MP2), the OAI
*    PN = !(N1&(A|B)) (MN16-MN18, MP16-MP18) and P = !PN (MN3/MP3).
*    Inferred: the text gives no XOR.  A first schematic used a
*    transmission-gate XOR with the carry's pull-down on A and B; its
*    layout did not route on the row template (cells/odax_fapn_1/
*    layout-plan.md), and this structure keeps A and B inside one block.
*    CIN = !CI (MN4/MP4).
*  - Sum block, "sum block in pass transistor logic" (section 2): the node
*    SN = !S = CI ? P : PN through two pass gates (MN5/MP11, MN6/MP12).
*    Changed for 1.2 V: the paper's pass transistors are NMOS ("weak logic
*    1 (i.e., Vdd-Vtn) caused by the pass transistors of sum block");
*    with NMOS alone, SN's weak high did not turn S low at mos_ss 1.08 V
*    -40 C (S stayed at 0.96 V in a sizing run of the first schematic), so
*    each pass transistor has a PMOS beside it.
*  - Sum level restorer MP5 (VDD to SN) and its ALDC (section 3.1: "a
*    NMOS transistor connected to the inverted output and a PMOS
*    transistor connected to Vdd for driving the gate of the pull-up"):
*    MP6 (VDD to GS, gate SN) and MN7 (GS to S, the inverted output, gate
*    SN).  SN low: MP6 on, MN7 off, GS = VDD, MP5 off.  SN high: MN7 on,
*    GS = S = 0, MP5 on.
*  - Carry block, "carry block with the pseudo-NMOS logic" (section 2):
*    the node COB = !CO pulled down by G | CI&P (MN9, MN11, MN12), pulled
*    up by MP9.  The ALDC of the carry (section 3.2: the pull-up is off
*    while its output is low): MP10 (VDD to GC, gate COB) charges MP9's
*    gate to VDD while COB is low; the pass transistors MN13 (GC = CI when
*    P) and MN14 (GC = G when PN) bring the inverted output's value
*    (GC = CO) to the gate.  Inferred: with the gate driven from COB alone
*    (the text's reading), COB could never rise again once low, since
*    nothing else pulls it up; the pass transistors turn MP9 on before COB
*    must rise, and MP10, which COB low turns on, completes GC to VDD.
*  - Outputs through inverters: S = !SN (MN8/MP8), CO = !COB (MN15/MP15).
*  With both ALDCs working, no input state has a path from VDD to VSS;
*  MP9's gate tied to VSS (the planted fault of the product requirements,
*  section 6) leaves MP9 on against the pull-down in every state with CO
*  high.
* Sizing: `tclsh cells/odax_fapn_1/sizing.tcl` (16 candidates for MP5,
*  the pass gates, MP9 and MP10, picked at mos_ss 1.08 V 125 C, every
*  candidate checked at mos_ss -40 C and 150 C, mos_tt 25 C and mos_ff
*  -40 C, and checked as a pseudo-NMOS gate: with MP9's gate on VSS the
*  carry's pull-down must still hold CO at 90 % of VDD or more; see its
*  header).  Run on this schematic (the widths below, as drawn) on
*  2026-12-18: picked MP5 W 0.15 um, pass gates 0.60, MP9 0.50, MP10 0.15;
*  at mos_ss 1.08 V 125 C, 0.0234 pF: worst S 0.6255 ns, worst CO 0.6201
*  ns.  The next-best (MP10 0.30): S 0.6259 ns, CO 0.6436 ns.  Every
*  candidate with MP9 at 0.80 failed the ratio check (CO at 0.014 V at
*  mos_ss 125 C with MP9 on).  Other devices: the widths of the drawn
*  layout (magic/draw_odax_fapn_1.tcl): NMOS 0.70 (carry pull-down, CO
*  and S inverters), 0.64/0.74 (odax_ha_1's), 0.50 (MN4, MN13, MN14),
*  0.30 (MN7); PMOS 1.12 (MP15, MP2, MP3), 0.93 (MP8), 0.84 and 0.64
*  (odax_ha_1's), 0.70 (MP4), 0.30 (MP6).  All L 0.13 um.
************************************************************************
.SUBCKT odax_fapn_1 S CO A B CI VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
* N1 = !(A&B) (NAND), G = A&B, PN = !(N1&(A|B)) = !(A^B) (OAI), P = !PN:
* odax_ha_1's structure
MN0 N1 A nn1 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN1 nn1 B VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP0 N1 A VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MP1 N1 B VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN2 G N1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 G N1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN16 PN N1 nn2 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN17 nn2 A VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN18 nn2 B VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP16 PN N1 VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MP17 PN A pp3 VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP18 pp3 B VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN3 P PN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP3 P PN VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* CIN = !CI
MN4 CIN CI VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP4 CIN CI VDD VDD sg13_lv_pmos m=1 w=700.00n l=130.00n ng=1
* sum block: SN = !S = CI ? P : PN, transmission gates
MN5 SN CI P VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP11 SN CIN P VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MN6 SN CIN PN VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP12 SN CI PN VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
* sum level restorer and its ALDC
MP5 SN GS VDD VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MP6 GS SN VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN7 GS SN S VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* S = !SN
MN8 S SN VSS VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MP8 S SN VDD VDD sg13_lv_pmos m=1 w=930.00n l=130.00n ng=1
* carry block: COB = !CO, pseudo-NMOS pull-down G | CI&P
MN9 COB G VSS VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MN11 COB CI x2 VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MN12 x2 P VSS VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
* carry pull-up and its ALDC: GC = P ? CI : G (pass), charged to VDD by MP10
MP9 COB GC VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP10 GC COB VDD VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MN13 GC P CI VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN14 GC PN G VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
* CO = !COB
MN15 CO COB VSS VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MP15 CO COB VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS

************************************************************************
* odax_xor3_1: three-input XOR, X = A^B^C.  Schematic written by hand
* (odax product requirements, section 4); 22 devices.
* Topology: two static two-input stages and an output inverter:
*   P  = A^B       an XOR2 of the kit's sg13g2_xor2_1 form: the NOR
*                  NR = !(A|B) and the AOI21 P = !((A&B)|NR)
*                  (MN0-MN4, MP0-MP4);
*   Y2 = !(P^C)    an XNOR2 of the kit's sg13g2_xnor2_1 form: the NAND
*                  N2 = !(P&C) and the OAI21 Y2 = !(N2&(P|C))
*                  (MN5-MN9, MP5-MP9);
*   X  = !Y2       (MN10/MP10).
* Why: every node is driven by a static complementary gate (no pass
* transistor, no threshold drop at 1.08 V); the XNOR stage is the XOR
* stage's dual, so one column plan draws both (magic/draw_odax_xor3_1.tcl),
* the second mirrored and sharing its VSS column with the first's VDD
* column; and the output is an inverter.  Without the inverter (a first
* version, two XNOR stages, 20 devices, X the second OAI21's output with
* its two series PMOS), X had not settled within 1 % of VDD at the end of
* the characteriser's window: at typ, A falling with B high and C low,
* load 0.108 pF, X at 1.188 V with the series PMOS 0.81 um wide; at slow,
* A rising with B and C low, load 0.039 pF, X at 1.061 V with them 1.04 um
* wide (char runs on those schematics).  A transmission-gate XOR3 needs
* fewer devices but crosses its true and complement nets between the
* rows, which did not route on the row template for odax_fapn_1
* (cells/odax_fapn_1/layout-plan.md).
* Sizes: every NMOS W 0.72 um and every stage PMOS W 0.81 um (the row
* heights of odax_fa_1's layout, magic/draw_odax_fa_1.tcl, which fit two
* Metal1 tracks in the channel), the output inverter's PMOS 1.04 um, all
* L 0.13 um.  Not chosen by a sizing run; the kit's sg13g2_xor2_1 and
* sg13g2_xnor2_1 use 0.55-0.74 um NMOS and 0.84-1.12 um PMOS.
************************************************************************
.SUBCKT odax_xor3_1 X A B C VDD VSS
*.PININFO A:I B:I C:I X:O VDD:B VSS:B
* stage 1: P = A^B; NR = !(A|B)
MN0 P NR VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN1 P A n12 VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN2 n12 B VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN3 NR A VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN4 NR B VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MP0 P NR q14 VDD sg13_lv_pmos m=1 w=810.00n l=130.00n ng=1
MP1 q14 A VDD VDD sg13_lv_pmos m=1 w=810.00n l=130.00n ng=1
MP2 q14 B VDD VDD sg13_lv_pmos m=1 w=810.00n l=130.00n ng=1
MP3 NR B p13 VDD sg13_lv_pmos m=1 w=810.00n l=130.00n ng=1
MP4 p13 A VDD VDD sg13_lv_pmos m=1 w=810.00n l=130.00n ng=1
* stage 2: Y2 = !(P^C); N2 = !(P&C)
MN5 Y2 N2 n22 VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN6 n22 P VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN7 n22 C VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN8 N2 C n23 VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN9 n23 P VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MP5 Y2 N2 VDD VDD sg13_lv_pmos m=1 w=810.00n l=130.00n ng=1
MP6 Y2 P p24 VDD sg13_lv_pmos m=1 w=810.00n l=130.00n ng=1
MP7 p24 C VDD VDD sg13_lv_pmos m=1 w=810.00n l=130.00n ng=1
MP8 N2 P VDD VDD sg13_lv_pmos m=1 w=810.00n l=130.00n ng=1
MP9 N2 C VDD VDD sg13_lv_pmos m=1 w=810.00n l=130.00n ng=1
* X = !Y2
MN10 X Y2 VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MP10 X Y2 VDD VDD sg13_lv_pmos m=1 w=1.04u l=130.00n ng=1
.ENDS

************************************************************************
* odax_csmx_1: carry-select mux, X = S ? D1 : D0 and CO = S ? C1 : C0,
* one select for both.  Schematic written by hand (odax product
* requirements, section 2); 24 devices.
* Topology: each half is the kit's sg13g2_mux2_1 form, two tristate
* inverters on one node and an output inverter:
*   Y1 = !(S ? D1 : D0)  PMOS VDD-S-p1-D0-Y1 and VDD-Sb-p2-D1-Y1,
*                        NMOS VSS-Sb-n1-D0-Y1 and VSS-S-n2-D1-Y1
*                        (MP0-MP3, MN0-MN3);
*   X  = !Y1             (MP4/MN4);
*   Y2, CO the same from C0, C1 (MP5-MP9, MN5-MN9);
*   Sb = !S              one inverter of two fingers shared by both
*                        halves (MP10/MP11, MN10/MN11).
* Why: every input drives gates only (no pass transistor from an input,
* so an input edge that switches no output draws only its gates' charge),
* the select's complement is made once for both halves, and each output
* is an inverter.  The layout (magic/draw_odax_csmx_1.tcl) puts the
* select devices next to the supply contacts and the data devices next to
* Y, so the data gates of the PMOS and NMOS rows share a poly column and
* only the select columns split (S over Sb at the outer column, Sb over
* S at the inner one).
* Sizes: the tristate devices NMOS W 0.64 um and PMOS W 0.77 um, the
* select inverter's fingers NMOS 0.34 and PMOS 0.42 um each, the output
* inverters NMOS 0.76 and PMOS 1.00 um, all L 0.13 um: the row heights
* that leave two poly-contact levels in the channel between the rows.
* Not chosen by a sizing run; the kit's sg13g2_mux2_1 uses 0.74/1.00 um
* in its tristate stage and 0.74/1.12 um in its output inverter.
************************************************************************
.SUBCKT odax_csmx_1 X CO D0 D1 C0 C1 S VDD VSS
*.PININFO D0:I D1:I C0:I C1:I S:I X:O CO:O VDD:B VSS:B
* X half: Y1 = !(S ? D1 : D0)
MP0 p1 S VDD VDD sg13_lv_pmos m=1 w=770.00n l=130.00n ng=1
MP1 Y1 D0 p1 VDD sg13_lv_pmos m=1 w=770.00n l=130.00n ng=1
MP2 Y1 D1 p2 VDD sg13_lv_pmos m=1 w=770.00n l=130.00n ng=1
MP3 p2 Sb VDD VDD sg13_lv_pmos m=1 w=770.00n l=130.00n ng=1
MN0 n1 Sb VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN1 Y1 D0 n1 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN2 Y1 D1 n2 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN3 n2 S VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP4 X Y1 VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MN4 X Y1 VSS VSS sg13_lv_nmos m=1 w=760.00n l=130.00n ng=1
* CO half: Y2 = !(S ? C1 : C0)
MP5 p3 S VDD VDD sg13_lv_pmos m=1 w=770.00n l=130.00n ng=1
MP6 Y2 C0 p3 VDD sg13_lv_pmos m=1 w=770.00n l=130.00n ng=1
MP7 Y2 C1 p4 VDD sg13_lv_pmos m=1 w=770.00n l=130.00n ng=1
MP8 p4 Sb VDD VDD sg13_lv_pmos m=1 w=770.00n l=130.00n ng=1
MN5 n3 Sb VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN6 Y2 C0 n3 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN7 Y2 C1 n4 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN8 n4 S VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP9 CO Y2 VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MN9 CO Y2 VSS VSS sg13_lv_nmos m=1 w=760.00n l=130.00n ng=1
* Sb = !S, two fingers
MP10 Sb S VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP11 Sb S VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN10 Sb S VSS VSS sg13_lv_nmos m=1 w=340.00n l=130.00n ng=1
MN11 Sb S VSS VSS sg13_lv_nmos m=1 w=340.00n l=130.00n ng=1
.ENDS
