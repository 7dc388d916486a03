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
