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
