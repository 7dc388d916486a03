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
