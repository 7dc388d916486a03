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
