# odax_csmx_1 datasheet

Made by `tclsh bin/odax.tcl report odax_csmx_1` on the tree of commit 79971d4d3471.

odax_csmx_1 beside its kit-built equivalent, a netlist of the kit's sg13g2_stdcell cells
with the same ports, wired as the specification's `kit_equivalent` entry says:

```
U1 sg13g2_mux2_1 A0=D0 A1=D1 S=S X=X
U2 sg13g2_mux2_1 A0=C0 A1=C1 S=S X=CO
```

Area and transistors are read from lef/odax_csmx_1.lef and cells/odax_csmx_1/odax_csmx_1.cdl, and for the
kit-built equivalent from the kit's sg13g2_stdcell LEF and CDL (its cells side by side in
one row, no routing). Every delay, energy and static current below was simulated by the
command above with ngspice and the kit's models (cornerMOSlv.lib), every side through the
same bench (tcl/odax/datasheet.tcl on the procs of tcl/odax/char.tcl, its default mode),
one ngspice session a side and corner, one for each corner's input shaping stage and one
a corner for the static current at every temperature (run folders
build/report/odax_csmx_1/<corner>/):
- odax_csmx_1: the netlist with parasitics that `tclsh bin/odax.tcl views odax_csmx_1` extracts from the
  layout (build/cells/odax_csmx_1/odax_csmx_1_pex.spice);
- kit-built: the kit's SPICE netlists of its cells (libs.ref/sg13g2_stdcell/spice/
  sg13g2_stdcell.spice: schematic devices with their diffusion areas, no wiring parasitics).

Bench, at every corner: input edges from char's shaping stage (two inverters of kit _1
sizes), time-scaled to a 20-80 % time of the specification's report slew, 0.0966 ns; the report
load, 0.0234 pF, on every output. Each single-input change from each state of the other
inputs is simulated, rising and falling, with the outputs settled at the end of its window.
- Delay: input at 50 % of VDD to output at 50 %; rise and fall name the output's edge.
- Energy per transition: for one input edge, the energy drawn from VDD over char's window for
  that edge (about 1.99 ns from the edge's start at the report point),
  VDD times the charge that the VDD source gives, the load's charging included (a rising output
  takes about C_load x VDD^2 from VDD, a falling one none). Internal energy: the Liberty's
  convention (tcl/odax/char.tcl), VDD times the mean of the charge from VDD and the charge into
  VSS, less VDD x C_load x swing / 2 for each output that switches, summed over those outputs.
- Static current: the current into the VDD pin at a DC operating point (.op) with the inputs
  held at each state, in pA. Leakage power: the Liberty's convention, the power of the VDD
  source and of the inputs held high (their gate leakage), in pW.
- Static current per temperature: the current out of the VDD source only, in pA, at a DC
  operating point (.op) of each input state, the inputs held at 0 or VDD by ideal voltage
  sources (their currents, the gate leakage that inputs held high feed, not counted), the
  outputs open; at each temperature of the specification's `temps` and the corner's own
  (typ: -40, 25, 27, 125, 150; slow: -40, 27, 125, 150 C).
  One session a corner holds one instance of every side, each with its own VDD and input
  sources, and runs the operating point at each temperature in turn (`option temp`) and each
  input state (the input sources set with `alter`). The `static` step (tcl/odax/static.tcl)
  judges the same current, from a deck of its own, against the specification's static_current
  limits. Greatest: the state of greatest magnitude.
- Liberty columns: lib/odax_<corner>.lib (`tclsh bin/odax.tcl char -corner <corner>`) read at
  the report point. The step fails when a simulated figure of odax_csmx_1 lies outside the
  specification's tolerance of it (delay: the larger of 5.0 % and 0.002 ns; internal energy:
  3.0 %; leakage: 2.0 %); none did in this run.

## Area and devices

| | odax_csmx_1 | kit-built (sg13g2_mux2_1 + sg13g2_mux2_1) |
|---|---|---|
| width x height (um) | 6.72 x 3.78 | 9.60 x 3.78 |
| area (um2) | 25.4016 | 36.2880 |
| sites (0.48 um) | 14 | 20 |
| transistors | 24 | 24 |

## typ corner (typ_1p20V_25C: mos_tt, 1.20 V, 25 C)

### Delay (ns), slew 0.0966 ns, load 0.0234 pF

Every arc of lib/odax_typ_1p20V_25C.lib; `when`: the state of the other inputs of the outputs that the
input feeds, the rest held low (an arc without a `when` in the Liberty is shown with the one
state that makes it switch).

| arc | when | odax_csmx_1 rise | odax_csmx_1 fall | kit-built rise | kit-built fall | Liberty rise | Liberty fall |
|---|---|---|---|---|---|---|---|
| D0 -> X | !D1&!S | 0.1993 | 0.2184 | 0.1812 | 0.1983 | 0.1993 | 0.2184 |
| D0 -> X | D1&!S | 0.1989 | 0.2209 | 0.1792 | 0.1984 | 0.1989 | 0.2209 |
| D1 -> X | !D0&S | 0.1993 | 0.2183 | 0.1810 | 0.1983 | 0.1993 | 0.2183 |
| D1 -> X | D0&S | 0.1989 | 0.2206 | 0.1792 | 0.1985 | 0.1989 | 0.2206 |
| C0 -> CO | !C1&!S | 0.1994 | 0.2185 | 0.1812 | 0.1983 | 0.1994 | 0.2185 |
| C0 -> CO | C1&!S | 0.1990 | 0.2209 | 0.1792 | 0.1984 | 0.1990 | 0.2209 |
| C1 -> CO | !C0&S | 0.1993 | 0.2184 | 0.1810 | 0.1983 | 0.1993 | 0.2184 |
| C1 -> CO | C0&S | 0.1989 | 0.2206 | 0.1792 | 0.1985 | 0.1989 | 0.2206 |
| S -> X | !D0&D1&!C0&!C1 | 0.1984 | 0.2188 | 0.1827 | 0.2014 | 0.1984 | 0.2188 |
| S -> X | !D0&D1&!C0&C1 | 0.1984 | 0.2189 | 0.1827 | 0.2014 | 0.1984 | 0.2189 |
| S -> X | !D0&D1&C0&!C1 | 0.1984 | 0.2188 | 0.1827 | 0.2014 | 0.1984 | 0.2188 |
| S -> X | !D0&D1&C0&C1 | 0.1984 | 0.2188 | 0.1827 | 0.2014 | 0.1984 | 0.2188 |
| S -> X | D0&!D1&!C0&!C1 | 0.2544 | 0.2688 | 0.2107 | 0.2344 | 0.2544 | 0.2688 |
| S -> X | D0&!D1&!C0&C1 | 0.2538 | 0.2686 | 0.2106 | 0.2344 | 0.2538 | 0.2686 |
| S -> X | D0&!D1&C0&!C1 | 0.2564 | 0.2698 | 0.2107 | 0.2344 | 0.2564 | 0.2698 |
| S -> X | D0&!D1&C0&C1 | 0.2547 | 0.2690 | 0.2106 | 0.2344 | 0.2547 | 0.2690 |
| S -> CO | !D0&!D1&!C0&C1 | 0.1984 | 0.2189 | 0.1827 | 0.2014 | 0.1984 | 0.2189 |
| S -> CO | !D0&!D1&C0&!C1 | 0.2545 | 0.2688 | 0.2107 | 0.2344 | 0.2545 | 0.2688 |
| S -> CO | !D0&D1&!C0&C1 | 0.1984 | 0.2189 | 0.1827 | 0.2014 | 0.1984 | 0.2189 |
| S -> CO | !D0&D1&C0&!C1 | 0.2539 | 0.2686 | 0.2106 | 0.2344 | 0.2539 | 0.2686 |
| S -> CO | D0&!D1&!C0&C1 | 0.1984 | 0.2189 | 0.1827 | 0.2014 | 0.1984 | 0.2189 |
| S -> CO | D0&!D1&C0&!C1 | 0.2565 | 0.2698 | 0.2107 | 0.2344 | 0.2565 | 0.2698 |
| S -> CO | D0&D1&!C0&C1 | 0.1984 | 0.2189 | 0.1827 | 0.2014 | 0.1984 | 0.2189 |
| S -> CO | D0&D1&C0&!C1 | 0.2547 | 0.2690 | 0.2106 | 0.2344 | 0.2547 | 0.2690 |

Greatest delay of each arc over its states and both output edges:

| arc | odax_csmx_1 | kit-built |
|---|---|---|
| D0 -> X | 0.2209 (D1&!S, fall) | 0.1984 (D1&!S, fall) |
| D1 -> X | 0.2206 (D0&S, fall) | 0.1985 (D0&S, fall) |
| C0 -> CO | 0.2209 (C1&!S, fall) | 0.1984 (C1&!S, fall) |
| C1 -> CO | 0.2206 (C0&S, fall) | 0.1985 (C0&S, fall) |
| S -> X | 0.2698 (D0&!D1&C0&!C1, fall) | 0.2344 (D0&!D1&C0&!C1, fall) |
| S -> CO | 0.2698 (D0&!D1&C0&!C1, fall) | 0.2344 (D0&!D1&C0&!C1, fall) |

### Energy per transition (fJ), slew 0.0966 ns, load 0.0234 pF

| input edge | other inputs | outputs | odax_csmx_1 from VDD | kit-built from VDD | odax_csmx_1 internal | kit-built internal | Liberty internal |
|---|---|---|---|---|---|---|---|
| D0 rise | !D1&!S | X rise | 38.51 | 38.93 | 8.45 | 8.91 | 8.45 |
| D0 fall | !D1&!S | X fall | 11.33 | 11.12 | 7.70 | 7.45 | 7.70 |
| D0 rise | D1&!S | X rise | 37.81 | 37.74 | 8.02 | 7.96 | 8.02 |
| D0 fall | D1&!S | X fall | 12.00 | 11.97 | 8.18 | 8.16 | 8.18 |
| D1 rise | !D0&S | X rise | 38.28 | 38.50 | 8.37 | 8.70 | 8.37 |
| D1 fall | !D0&S | X fall | 11.57 | 11.55 | 7.79 | 7.66 | 7.79 |
| D1 rise | D0&S | X rise | 37.91 | 37.74 | 7.86 | 7.70 | 7.86 |
| D1 fall | D0&S | X fall | 11.86 | 11.97 | 8.27 | 8.37 | 8.27 |
| C0 rise | !C1&!S | CO rise | 38.51 | 38.93 | 8.45 | 8.91 | 8.45 |
| C0 fall | !C1&!S | CO fall | 11.33 | 11.12 | 7.70 | 7.45 | 7.70 |
| C0 rise | C1&!S | CO rise | 37.80 | 37.74 | 8.02 | 7.96 | 8.02 |
| C0 fall | C1&!S | CO fall | 11.99 | 11.97 | 8.18 | 8.16 | 8.18 |
| C1 rise | !C0&S | CO rise | 38.28 | 38.50 | 8.38 | 8.70 | 8.38 |
| C1 fall | !C0&S | CO fall | 11.57 | 11.55 | 7.78 | 7.66 | 7.78 |
| C1 rise | C0&S | CO rise | 37.90 | 37.74 | 7.87 | 7.70 | 7.87 |
| C1 fall | C0&S | CO fall | 11.86 | 11.97 | 8.26 | 8.37 | 8.26 |
| S rise | !D0&!D1&!C0&C1 | CO rise | 38.33 | 38.58 | 14.06 | 15.64 | 14.06 |
| S fall | !D0&!D1&!C0&C1 | CO fall | 24.01 | 25.49 | 14.75 | 14.91 | 14.75 |
| S rise | !D0&!D1&C0&!C1 | CO fall | 10.03 | 10.12 | 14.55 | 15.72 | 14.55 |
| S fall | !D0&!D1&C0&!C1 | CO rise | 53.57 | 55.29 | 15.52 | 16.16 | 15.52 |
| S rise | !D0&D1&!C0&!C1 | X rise | 38.34 | 38.58 | 14.06 | 15.64 | 14.06 |
| S fall | !D0&D1&!C0&!C1 | X fall | 24.01 | 25.49 | 14.76 | 14.91 | 14.76 |
| S rise | !D0&D1&!C0&C1 | X rise, CO rise | 78.24 | 79.07 | 22.82 | 25.14 | 22.83 |
| S fall | !D0&D1&!C0&C1 | X fall, CO fall | 35.22 | 37.08 | 23.34 | 23.73 | 23.34 |
| S rise | !D0&D1&C0&!C1 | X rise, CO fall | 49.93 | 50.60 | 23.32 | 25.22 | 23.32 |
| S fall | !D0&D1&C0&!C1 | X fall, CO rise | 64.78 | 66.86 | 24.10 | 24.97 | 24.10 |
| S rise | !D0&D1&C0&C1 | X rise | 38.49 | 38.82 | 14.04 | 15.69 | 14.04 |
| S fall | !D0&D1&C0&C1 | X fall | 24.11 | 25.56 | 14.85 | 14.98 | 14.85 |
| S rise | D0&!D1&!C0&!C1 | X fall | 10.03 | 10.12 | 14.55 | 15.72 | 14.55 |
| S fall | D0&!D1&!C0&!C1 | X rise | 53.57 | 55.29 | 15.52 | 16.16 | 15.52 |
| S rise | D0&!D1&!C0&C1 | X fall, CO rise | 49.93 | 50.60 | 23.32 | 25.22 | 23.32 |
| S fall | D0&!D1&!C0&C1 | X rise, CO fall | 64.76 | 66.86 | 24.10 | 24.97 | 24.10 |
| S rise | D0&!D1&C0&!C1 | X fall, CO fall | 21.62 | 22.14 | 23.81 | 25.30 | 23.81 |
| S fall | D0&!D1&C0&!C1 | X rise, CO rise | 94.32 | 96.69 | 24.84 | 26.22 | 24.84 |
| S rise | D0&!D1&C0&C1 | X fall | 10.18 | 10.36 | 14.54 | 15.77 | 14.54 |
| S fall | D0&!D1&C0&C1 | X rise | 53.66 | 55.36 | 15.61 | 16.23 | 15.61 |
| S rise | D0&D1&!C0&C1 | CO rise | 38.48 | 38.82 | 14.04 | 15.69 | 14.04 |
| S fall | D0&D1&!C0&C1 | CO fall | 24.10 | 25.56 | 14.85 | 14.98 | 14.85 |
| S rise | D0&D1&C0&!C1 | CO fall | 10.18 | 10.36 | 14.53 | 15.77 | 14.53 |
| S fall | D0&D1&C0&!C1 | CO rise | 53.66 | 55.36 | 15.60 | 16.23 | 15.60 |
| mean of the 40 edges | | | 34.05 | 34.70 | 13.87 | 14.52 | |

### Static current, at the operating point of each input state

| D0 D1 C0 C1 S | odax_csmx_1 I(VDD) pA | kit-built I(VDD) pA | odax_csmx_1 leakage pW | kit-built leakage pW | Liberty leakage pW |
|---|---|---|---|---|---|
| 0 0 0 0 0 | 286.1 | 354.9 | 343.4 | 425.8 | 343.4 |
| 0 0 0 0 1 | 268.8 | 338.2 | 379.3 | 488.9 | 379.3 |
| 0 0 0 1 0 | 282.9 | 349.5 | 339.5 | 419.4 | 339.5 |
| 0 0 0 1 1 | 259.6 | 330.1 | 389.7 | 505.2 | 389.7 |
| 0 0 1 0 0 | 277.4 | 347.3 | 353.7 | 442.1 | 353.7 |
| 0 0 1 0 1 | 265.6 | 332.9 | 375.5 | 482.5 | 375.5 |
| 0 0 1 1 0 | 257.7 | 323.0 | 351.0 | 438.2 | 351.0 |
| 0 0 1 1 1 | 240.3 | 306.3 | 386.9 | 501.3 | 386.9 |
| 0 1 0 0 0 | 282.9 | 349.5 | 339.5 | 419.4 | 339.5 |
| 0 1 0 0 1 | 259.6 | 330.1 | 389.7 | 505.2 | 389.7 |
| 0 1 0 1 0 | 279.8 | 344.2 | 335.7 | 413.1 | 335.7 |
| 0 1 0 1 1 | 250.4 | 322.0 | 400.1 | 521.4 | 400.1 |
| 0 1 1 0 0 | 274.2 | 342.0 | 349.9 | 435.7 | 349.9 |
| 0 1 1 0 1 | 256.4 | 324.8 | 385.9 | 498.8 | 385.9 |
| 0 1 1 1 0 | 254.5 | 317.6 | 347.2 | 431.8 | 347.2 |
| 0 1 1 1 1 | 231.1 | 298.2 | 397.3 | 517.5 | 397.3 |
| 1 0 0 0 0 | 277.4 | 347.3 | 353.7 | 442.1 | 353.7 |
| 1 0 0 0 1 | 265.6 | 332.9 | 375.5 | 482.5 | 375.5 |
| 1 0 0 1 0 | 274.2 | 342.0 | 349.9 | 435.7 | 349.9 |
| 1 0 0 1 1 | 256.4 | 324.8 | 385.9 | 498.8 | 385.9 |
| 1 0 1 0 0 | 268.6 | 339.8 | 364.1 | 458.3 | 364.1 |
| 1 0 1 0 1 | 262.4 | 327.6 | 371.7 | 476.1 | 371.7 |
| 1 0 1 1 0 | 248.9 | 315.4 | 361.4 | 454.5 | 361.4 |
| 1 0 1 1 1 | 237.2 | 301.0 | 383.1 | 494.9 | 383.1 |
| 1 1 0 0 0 | 257.7 | 323.0 | 351.0 | 438.2 | 351.0 |
| 1 1 0 0 1 | 240.3 | 306.3 | 386.9 | 501.3 | 386.9 |
| 1 1 0 1 0 | 254.5 | 317.6 | 347.2 | 431.8 | 347.2 |
| 1 1 0 1 1 | 231.1 | 298.2 | 397.3 | 517.5 | 397.3 |
| 1 1 1 0 0 | 248.9 | 315.4 | 361.4 | 454.5 | 361.4 |
| 1 1 1 0 1 | 237.2 | 301.0 | 383.1 | 494.9 | 383.1 |
| 1 1 1 1 0 | 229.2 | 291.1 | 358.6 | 450.6 | 358.6 |
| 1 1 1 1 1 | 211.9 | 274.4 | 394.6 | 513.6 | 394.6 |
| mean | 257.2 | 324.0 | 368.4 | 468.5 | 368.4 |

### Static current per input state and temperature (pA), typ models, 1.20 V

Current out of the VDD source at the operating point; inputs held by ideal sources, outputs open.

| D0 D1 C0 C1 S | -40 C odax_csmx_1 | -40 C kit-built | 25 C odax_csmx_1 | 25 C kit-built | 27 C odax_csmx_1 | 27 C kit-built | 125 C odax_csmx_1 | 125 C kit-built | 150 C odax_csmx_1 | 150 C kit-built |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 0 0 0 0 | 108.0 | 138.4 | 286.1 | 354.9 | 301.2 | 373.0 | 8603.7 | 10332.3 | 20142.1 | 24118.1 |
| 0 0 0 0 1 | 79.5 | 95.9 | 268.8 | 338.2 | 286.0 | 360.6 | 9919.3 | 13153.3 | 23350.0 | 31107.9 |
| 0 0 0 1 0 | 100.2 | 128.0 | 282.9 | 349.5 | 298.8 | 368.6 | 9188.5 | 11032.1 | 21510.8 | 25755.5 |
| 0 0 0 1 1 | 60.7 | 73.5 | 259.6 | 330.1 | 278.6 | 354.9 | 11254.6 | 15031.6 | 26960.8 | 36222.8 |
| 0 0 1 0 0 | 89.4 | 116.3 | 277.4 | 347.3 | 294.2 | 367.8 | 9939.9 | 12211.8 | 23754.2 | 29234.7 |
| 0 0 1 0 1 | 71.8 | 85.5 | 265.6 | 332.9 | 283.6 | 356.3 | 10504.1 | 13853.2 | 24719.0 | 32745.7 |
| 0 0 1 1 0 | 88.7 | 115.5 | 257.7 | 323.0 | 272.5 | 341.0 | 8698.0 | 10625.2 | 20587.9 | 25163.3 |
| 0 0 1 1 1 | 60.2 | 73.0 | 240.3 | 306.3 | 257.3 | 328.7 | 10013.6 | 13446.2 | 23795.7 | 32152.9 |
| 0 1 0 0 0 | 100.2 | 128.0 | 282.9 | 349.5 | 298.8 | 368.6 | 9188.5 | 11032.1 | 21510.8 | 25755.5 |
| 0 1 0 0 1 | 60.7 | 73.5 | 259.6 | 330.1 | 278.6 | 354.9 | 11254.5 | 15031.6 | 26960.8 | 36222.8 |
| 0 1 0 1 0 | 92.5 | 117.6 | 279.8 | 344.2 | 296.4 | 364.3 | 9773.3 | 11731.9 | 22879.5 | 27392.9 |
| 0 1 0 1 1 | 41.8 | 51.1 | 250.4 | 322.0 | 271.1 | 349.2 | 12589.8 | 16909.9 | 30571.5 | 41337.7 |
| 0 1 1 0 0 | 81.6 | 105.9 | 274.2 | 342.0 | 291.8 | 363.5 | 10524.7 | 12911.6 | 25122.9 | 30872.1 |
| 0 1 1 0 1 | 52.9 | 63.1 | 256.4 | 324.8 | 276.2 | 350.6 | 11839.4 | 15731.5 | 28329.7 | 37860.5 |
| 0 1 1 1 0 | 80.9 | 105.0 | 254.5 | 317.6 | 270.1 | 336.7 | 9282.8 | 11325.0 | 21956.6 | 26800.7 |
| 0 1 1 1 1 | 41.4 | 50.6 | 231.1 | 298.2 | 249.9 | 323.0 | 11348.8 | 15324.5 | 27406.4 | 37267.8 |
| 1 0 0 0 0 | 89.4 | 116.3 | 277.4 | 347.3 | 294.2 | 367.8 | 9939.9 | 12211.8 | 23754.2 | 29234.7 |
| 1 0 0 0 1 | 71.8 | 85.5 | 265.6 | 332.9 | 283.6 | 356.3 | 10504.1 | 13853.2 | 24719.0 | 32745.7 |
| 1 0 0 1 0 | 81.6 | 105.9 | 274.2 | 342.0 | 291.8 | 363.5 | 10524.7 | 12911.6 | 25122.9 | 30872.1 |
| 1 0 0 1 1 | 52.9 | 63.1 | 256.4 | 324.8 | 276.2 | 350.6 | 11839.4 | 15731.5 | 28329.7 | 37860.5 |
| 1 0 1 0 0 | 70.8 | 94.3 | 268.6 | 339.8 | 287.2 | 362.7 | 11276.1 | 14091.3 | 27366.3 | 34351.3 |
| 1 0 1 0 1 | 64.0 | 75.1 | 262.4 | 327.6 | 281.3 | 351.9 | 11088.9 | 14553.0 | 26087.9 | 34383.4 |
| 1 0 1 1 0 | 70.1 | 93.4 | 248.9 | 315.4 | 265.5 | 335.9 | 10034.2 | 12504.7 | 24200.0 | 30279.9 |
| 1 0 1 1 1 | 52.5 | 62.6 | 237.2 | 301.0 | 255.0 | 324.3 | 10598.4 | 14146.0 | 25164.6 | 33790.6 |
| 1 1 0 0 0 | 88.7 | 115.5 | 257.7 | 323.0 | 272.5 | 341.0 | 8698.0 | 10625.2 | 20587.9 | 25163.3 |
| 1 1 0 0 1 | 60.2 | 73.0 | 240.3 | 306.3 | 257.3 | 328.7 | 10013.6 | 13446.2 | 23795.7 | 32152.9 |
| 1 1 0 1 0 | 80.9 | 105.0 | 254.5 | 317.6 | 270.1 | 336.7 | 9282.8 | 11325.0 | 21956.6 | 26800.7 |
| 1 1 0 1 1 | 41.4 | 50.6 | 231.1 | 298.2 | 249.9 | 323.0 | 11348.8 | 15324.5 | 27406.4 | 37267.8 |
| 1 1 1 0 0 | 70.1 | 93.4 | 248.9 | 315.4 | 265.5 | 335.9 | 10034.2 | 12504.7 | 24200.0 | 30279.9 |
| 1 1 1 0 1 | 52.5 | 62.6 | 237.2 | 301.0 | 255.0 | 324.3 | 10598.4 | 14146.0 | 25164.6 | 33790.6 |
| 1 1 1 1 0 | 69.4 | 92.5 | 229.2 | 291.1 | 243.8 | 309.1 | 8792.3 | 10918.1 | 21033.7 | 26208.5 |
| 1 1 1 1 1 | 40.9 | 50.0 | 211.9 | 274.4 | 228.6 | 296.7 | 10107.8 | 13739.0 | 24241.3 | 33197.9 |
| greatest (state) | 108.0 (00000) | 138.4 (00000) | 286.1 (00000) | 354.9 (00000) | 301.2 (00000) | 373.0 (00000) | 12589.8 (01011) | 16909.9 (01011) | 30571.5 (01011) | 41337.7 (01011) |
| mean | 70.9 | 89.4 | 257.2 | 324.0 | 274.5 | 345.9 | 10268.9 | 13178.6 | 24459.0 | 31512.2 |

## slow corner (slow_1p08V_125C: mos_ss, 1.08 V, 125 C)

### Delay (ns), slew 0.0966 ns, load 0.0234 pF

Every arc of lib/odax_slow_1p08V_125C.lib; `when`: the state of the other inputs of the outputs that the
input feeds, the rest held low (an arc without a `when` in the Liberty is shown with the one
state that makes it switch).

| arc | when | odax_csmx_1 rise | odax_csmx_1 fall | kit-built rise | kit-built fall | Liberty rise | Liberty fall |
|---|---|---|---|---|---|---|---|
| D0 -> X | !D1&!S | 0.2955 | 0.3268 | 0.2683 | 0.2976 | 0.2955 | 0.3268 |
| D0 -> X | D1&!S | 0.2953 | 0.3294 | 0.2660 | 0.2966 | 0.2953 | 0.3294 |
| D1 -> X | !D0&S | 0.2951 | 0.3265 | 0.2679 | 0.2976 | 0.2951 | 0.3265 |
| D1 -> X | D0&S | 0.2951 | 0.3288 | 0.2661 | 0.2969 | 0.2951 | 0.3288 |
| C0 -> CO | !C1&!S | 0.2956 | 0.3269 | 0.2683 | 0.2976 | 0.2956 | 0.3269 |
| C0 -> CO | C1&!S | 0.2954 | 0.3295 | 0.2660 | 0.2966 | 0.2954 | 0.3295 |
| C1 -> CO | !C0&S | 0.2952 | 0.3265 | 0.2679 | 0.2976 | 0.2952 | 0.3265 |
| C1 -> CO | C0&S | 0.2951 | 0.3289 | 0.2661 | 0.2969 | 0.2951 | 0.3289 |
| S -> X | !D0&D1&!C0&!C1 | 0.2967 | 0.3301 | 0.2740 | 0.3055 | 0.2967 | 0.3301 |
| S -> X | !D0&D1&!C0&C1 | 0.2968 | 0.3301 | 0.2740 | 0.3055 | 0.2968 | 0.3301 |
| S -> X | !D0&D1&C0&!C1 | 0.2967 | 0.3301 | 0.2740 | 0.3054 | 0.2967 | 0.3301 |
| S -> X | !D0&D1&C0&C1 | 0.2967 | 0.3301 | 0.2740 | 0.3055 | 0.2967 | 0.3301 |
| S -> X | D0&!D1&!C0&!C1 | 0.3820 | 0.4082 | 0.3188 | 0.3581 | 0.3820 | 0.4082 |
| S -> X | D0&!D1&!C0&C1 | 0.3811 | 0.4078 | 0.3188 | 0.3581 | 0.3811 | 0.4078 |
| S -> X | D0&!D1&C0&!C1 | 0.3850 | 0.4097 | 0.3188 | 0.3581 | 0.3850 | 0.4097 |
| S -> X | D0&!D1&C0&C1 | 0.3822 | 0.4084 | 0.3188 | 0.3581 | 0.3822 | 0.4084 |
| S -> CO | !D0&!D1&!C0&C1 | 0.2968 | 0.3302 | 0.2740 | 0.3055 | 0.2968 | 0.3302 |
| S -> CO | !D0&!D1&C0&!C1 | 0.3821 | 0.4082 | 0.3188 | 0.3581 | 0.3821 | 0.4082 |
| S -> CO | !D0&D1&!C0&C1 | 0.2968 | 0.3302 | 0.2740 | 0.3055 | 0.2968 | 0.3302 |
| S -> CO | !D0&D1&C0&!C1 | 0.3811 | 0.4078 | 0.3188 | 0.3581 | 0.3811 | 0.4078 |
| S -> CO | D0&!D1&!C0&C1 | 0.2968 | 0.3302 | 0.2740 | 0.3054 | 0.2968 | 0.3302 |
| S -> CO | D0&!D1&C0&!C1 | 0.3850 | 0.4097 | 0.3188 | 0.3581 | 0.3850 | 0.4097 |
| S -> CO | D0&D1&!C0&C1 | 0.2968 | 0.3302 | 0.2740 | 0.3055 | 0.2968 | 0.3302 |
| S -> CO | D0&D1&C0&!C1 | 0.3823 | 0.4085 | 0.3188 | 0.3581 | 0.3823 | 0.4085 |

Greatest delay of each arc over its states and both output edges:

| arc | odax_csmx_1 | kit-built |
|---|---|---|
| D0 -> X | 0.3294 (D1&!S, fall) | 0.2976 (!D1&!S, fall) |
| D1 -> X | 0.3288 (D0&S, fall) | 0.2976 (!D0&S, fall) |
| C0 -> CO | 0.3295 (C1&!S, fall) | 0.2976 (!C1&!S, fall) |
| C1 -> CO | 0.3289 (C0&S, fall) | 0.2976 (!C0&S, fall) |
| S -> X | 0.4097 (D0&!D1&C0&!C1, fall) | 0.3581 (D0&!D1&!C0&C1, fall) |
| S -> CO | 0.4097 (D0&!D1&C0&!C1, fall) | 0.3581 (!D0&D1&C0&!C1, fall) |

### Energy per transition (fJ), slew 0.0966 ns, load 0.0234 pF

| input edge | other inputs | outputs | odax_csmx_1 from VDD | kit-built from VDD | odax_csmx_1 internal | kit-built internal | Liberty internal |
|---|---|---|---|---|---|---|---|
| D0 rise | !D1&!S | X rise | 31.31 | 31.74 | 6.84 | 7.27 | 6.84 |
| D0 fall | !D1&!S | X fall | 9.03 | 8.83 | 6.21 | 6.02 | 6.21 |
| D0 rise | D1&!S | X rise | 30.72 | 30.72 | 6.46 | 6.43 | 6.46 |
| D0 fall | D1&!S | X fall | 9.58 | 9.57 | 6.63 | 6.66 | 6.63 |
| D1 rise | !D0&S | X rise | 31.12 | 31.41 | 6.77 | 7.10 | 6.77 |
| D1 fall | !D0&S | X fall | 9.21 | 9.17 | 6.27 | 6.19 | 6.27 |
| D1 rise | D0&S | X rise | 30.80 | 30.72 | 6.33 | 6.23 | 6.33 |
| D1 fall | D0&S | X fall | 9.46 | 9.57 | 6.68 | 6.82 | 6.68 |
| C0 rise | !C1&!S | CO rise | 31.31 | 31.74 | 6.84 | 7.27 | 6.84 |
| C0 fall | !C1&!S | CO fall | 9.03 | 8.83 | 6.21 | 6.02 | 6.21 |
| C0 rise | C1&!S | CO rise | 30.72 | 30.72 | 6.46 | 6.43 | 6.46 |
| C0 fall | C1&!S | CO fall | 9.58 | 9.57 | 6.63 | 6.66 | 6.63 |
| C1 rise | !C0&S | CO rise | 31.12 | 31.41 | 6.78 | 7.10 | 6.78 |
| C1 fall | !C0&S | CO fall | 9.21 | 9.17 | 6.26 | 6.19 | 6.26 |
| C1 rise | C0&S | CO rise | 30.80 | 30.72 | 6.34 | 6.23 | 6.34 |
| C1 fall | C0&S | CO fall | 9.46 | 9.57 | 6.68 | 6.82 | 6.68 |
| S rise | !D0&!D1&!C0&C1 | CO rise | 31.22 | 31.61 | 11.20 | 12.55 | 11.20 |
| S fall | !D0&!D1&!C0&C1 | CO fall | 18.91 | 19.96 | 11.79 | 11.89 | 11.79 |
| S rise | !D0&!D1&C0&!C1 | CO fall | 8.04 | 8.24 | 11.54 | 12.53 | 11.54 |
| S fall | !D0&!D1&C0&!C1 | CO rise | 43.02 | 44.29 | 12.37 | 12.86 | 12.37 |
| S rise | !D0&D1&!C0&!C1 | X rise | 31.22 | 31.61 | 11.21 | 12.55 | 11.21 |
| S fall | !D0&D1&!C0&!C1 | X fall | 18.90 | 19.96 | 11.79 | 11.89 | 11.79 |
| S rise | !D0&D1&!C0&C1 | X rise, CO rise | 63.55 | 64.50 | 18.22 | 20.22 | 18.22 |
| S fall | !D0&D1&!C0&C1 | X fall, CO fall | 27.81 | 29.20 | 18.64 | 19.00 | 18.64 |
| S rise | !D0&D1&C0&!C1 | X rise, CO fall | 40.37 | 41.13 | 18.56 | 20.20 | 18.56 |
| S fall | !D0&D1&C0&!C1 | X fall, CO rise | 51.91 | 53.54 | 19.23 | 19.97 | 19.23 |
| S rise | !D0&D1&C0&C1 | X rise | 31.33 | 31.80 | 11.19 | 12.59 | 11.19 |
| S fall | !D0&D1&C0&C1 | X fall | 19.00 | 20.01 | 11.86 | 11.95 | 11.86 |
| S rise | D0&!D1&!C0&!C1 | X fall | 8.04 | 8.24 | 11.54 | 12.53 | 11.54 |
| S fall | D0&!D1&!C0&!C1 | X rise | 43.02 | 44.29 | 12.37 | 12.86 | 12.37 |
| S rise | D0&!D1&!C0&C1 | X fall, CO rise | 40.37 | 41.13 | 18.56 | 20.20 | 18.56 |
| S fall | D0&!D1&!C0&C1 | X rise, CO fall | 51.91 | 53.54 | 19.23 | 19.97 | 19.23 |
| S rise | D0&!D1&C0&!C1 | X fall, CO fall | 17.18 | 17.76 | 18.89 | 20.19 | 18.89 |
| S fall | D0&!D1&C0&!C1 | X rise, CO rise | 76.02 | 77.89 | 19.80 | 20.93 | 19.80 |
| S rise | D0&!D1&C0&C1 | X fall | 8.15 | 8.43 | 11.53 | 12.57 | 11.53 |
| S fall | D0&!D1&C0&C1 | X rise | 43.09 | 44.34 | 12.44 | 12.91 | 12.44 |
| S rise | D0&D1&!C0&C1 | CO rise | 31.33 | 31.80 | 11.19 | 12.59 | 11.19 |
| S fall | D0&D1&!C0&C1 | CO fall | 19.00 | 20.01 | 11.86 | 11.95 | 11.86 |
| S rise | D0&D1&C0&!C1 | CO fall | 8.15 | 8.43 | 11.53 | 12.57 | 11.53 |
| S fall | D0&D1&C0&!C1 | CO rise | 43.09 | 44.34 | 12.44 | 12.91 | 12.44 |
| mean of the 40 edges | | | 27.43 | 27.99 | 11.08 | 11.64 | |

### Static current, at the operating point of each input state

| D0 D1 C0 C1 S | odax_csmx_1 I(VDD) pA | kit-built I(VDD) pA | odax_csmx_1 leakage pW | kit-built leakage pW | Liberty leakage pW |
|---|---|---|---|---|---|
| 0 0 0 0 0 | 1143.0 | 1376.4 | 1234.4 | 1486.6 | 1234.4 |
| 0 0 0 0 1 | 1359.6 | 1859.0 | 1478.4 | 2022.4 | 1478.3 |
| 0 0 0 1 0 | 1201.7 | 1448.0 | 1297.8 | 1563.9 | 1297.8 |
| 0 0 0 1 1 | 1659.0 | 2289.6 | 1805.6 | 2492.2 | 1805.6 |
| 0 0 1 0 0 | 1442.5 | 1807.2 | 1561.7 | 1956.4 | 1561.7 |
| 0 0 1 0 1 | 1418.3 | 1930.6 | 1541.7 | 2099.7 | 1541.7 |
| 0 0 1 1 0 | 1200.5 | 1491.4 | 1304.0 | 1619.9 | 1304.0 |
| 0 0 1 1 1 | 1417.1 | 1974.0 | 1548.0 | 2155.7 | 1548.0 |
| 0 1 0 0 0 | 1201.7 | 1448.0 | 1297.8 | 1563.9 | 1297.8 |
| 0 1 0 0 1 | 1659.0 | 2289.6 | 1805.6 | 2492.2 | 1805.6 |
| 0 1 0 1 0 | 1260.3 | 1519.6 | 1361.1 | 1641.2 | 1361.2 |
| 0 1 0 1 1 | 1958.3 | 2720.1 | 2132.9 | 2962.0 | 2132.9 |
| 0 1 1 0 0 | 1501.2 | 1878.8 | 1625.0 | 2033.7 | 1625.0 |
| 0 1 1 0 1 | 1717.6 | 2361.2 | 1869.0 | 2569.5 | 1869.0 |
| 0 1 1 1 0 | 1259.1 | 1563.0 | 1367.4 | 1697.2 | 1367.4 |
| 0 1 1 1 1 | 1716.5 | 2404.6 | 1875.2 | 2625.5 | 1875.2 |
| 1 0 0 0 0 | 1442.5 | 1807.2 | 1561.7 | 1956.4 | 1561.7 |
| 1 0 0 0 1 | 1418.3 | 1930.6 | 1541.7 | 2099.7 | 1541.7 |
| 1 0 0 1 0 | 1501.2 | 1878.8 | 1625.0 | 2033.7 | 1625.0 |
| 1 0 0 1 1 | 1717.6 | 2361.2 | 1869.0 | 2569.5 | 1869.0 |
| 1 0 1 0 0 | 1742.1 | 2238.0 | 1889.0 | 2426.2 | 1889.0 |
| 1 0 1 0 1 | 1477.0 | 2002.2 | 1605.1 | 2177.0 | 1605.1 |
| 1 0 1 1 0 | 1500.0 | 1922.2 | 1631.3 | 2089.7 | 1631.3 |
| 1 0 1 1 1 | 1475.8 | 2045.6 | 1611.3 | 2233.0 | 1611.3 |
| 1 1 0 0 0 | 1200.5 | 1491.4 | 1304.0 | 1619.9 | 1304.0 |
| 1 1 0 0 1 | 1417.1 | 1974.0 | 1548.0 | 2155.7 | 1548.0 |
| 1 1 0 1 0 | 1259.1 | 1563.0 | 1367.4 | 1697.2 | 1367.4 |
| 1 1 0 1 1 | 1716.5 | 2404.6 | 1875.2 | 2625.5 | 1875.2 |
| 1 1 1 0 0 | 1500.0 | 1922.2 | 1631.3 | 2089.7 | 1631.3 |
| 1 1 1 0 1 | 1475.8 | 2045.6 | 1611.3 | 2233.0 | 1611.3 |
| 1 1 1 1 0 | 1258.0 | 1606.4 | 1373.6 | 1753.2 | 1373.6 |
| 1 1 1 1 1 | 1474.6 | 2089.0 | 1617.6 | 2289.0 | 1617.6 |
| mean | 1459.1 | 1926.4 | 1586.5 | 2094.7 | 1586.5 |

### Static current per input state and temperature (pA), slow models, 1.08 V

Current out of the VDD source at the operating point; inputs held by ideal sources, outputs open.

| D0 D1 C0 C1 S | -40 C odax_csmx_1 | -40 C kit-built | 27 C odax_csmx_1 | 27 C kit-built | 125 C odax_csmx_1 | 125 C kit-built | 150 C odax_csmx_1 | 150 C kit-built |
|---|---|---|---|---|---|---|---|---|
| 0 0 0 0 0 | 18.3 | 24.5 | 34.1 | 44.5 | 1143.0 | 1376.4 | 3430.7 | 4091.6 |
| 0 0 0 0 1 | 14.0 | 17.4 | 29.1 | 37.1 | 1359.6 | 1859.0 | 4177.0 | 5735.4 |
| 0 0 0 1 0 | 16.6 | 22.2 | 32.0 | 41.6 | 1201.7 | 1448.0 | 3596.5 | 4294.2 |
| 0 0 0 1 1 | 11.0 | 13.7 | 25.8 | 33.0 | 1659.0 | 2289.6 | 5353.4 | 7420.1 |
| 0 0 1 0 0 | 15.5 | 20.8 | 30.9 | 40.6 | 1442.5 | 1807.2 | 4607.3 | 5776.6 |
| 0 0 1 0 1 | 12.3 | 15.1 | 27.0 | 34.2 | 1418.3 | 1930.6 | 4342.8 | 5938.0 |
| 0 0 1 1 0 | 15.4 | 20.7 | 29.7 | 39.1 | 1200.5 | 1491.4 | 3720.6 | 4616.9 |
| 0 0 1 1 1 | 11.0 | 13.7 | 24.7 | 31.6 | 1417.1 | 1974.0 | 4466.9 | 6260.7 |
| 0 1 0 0 0 | 16.6 | 22.2 | 32.0 | 41.6 | 1201.7 | 1448.0 | 3596.5 | 4294.2 |
| 0 1 0 0 1 | 11.0 | 13.7 | 25.8 | 33.0 | 1659.0 | 2289.6 | 5353.4 | 7420.1 |
| 0 1 0 1 0 | 14.9 | 19.9 | 29.9 | 38.7 | 1260.3 | 1519.6 | 3762.3 | 4496.8 |
| 0 1 0 1 1 | 8.1 | 9.9 | 22.5 | 29.0 | 1958.3 | 2720.1 | 6529.7 | 9104.8 |
| 0 1 1 0 0 | 13.7 | 18.5 | 28.8 | 37.7 | 1501.2 | 1878.8 | 4773.1 | 5979.2 |
| 0 1 1 0 1 | 9.3 | 11.4 | 23.6 | 30.1 | 1717.6 | 2361.2 | 5519.2 | 7622.7 |
| 0 1 1 1 0 | 13.7 | 18.4 | 27.6 | 36.2 | 1259.1 | 1563.0 | 3886.4 | 4819.5 |
| 0 1 1 1 1 | 8.1 | 9.9 | 21.4 | 27.6 | 1716.5 | 2404.6 | 5643.2 | 7945.4 |
| 1 0 0 0 0 | 15.5 | 20.8 | 30.9 | 40.6 | 1442.5 | 1807.2 | 4607.3 | 5776.6 |
| 1 0 0 0 1 | 12.3 | 15.1 | 27.0 | 34.2 | 1418.3 | 1930.6 | 4342.8 | 5938.0 |
| 1 0 0 1 0 | 13.7 | 18.5 | 28.8 | 37.7 | 1501.2 | 1878.8 | 4773.1 | 5979.2 |
| 1 0 0 1 1 | 9.3 | 11.4 | 23.6 | 30.1 | 1717.6 | 2361.2 | 5519.2 | 7622.7 |
| 1 0 1 0 0 | 12.6 | 17.1 | 27.7 | 36.7 | 1742.1 | 2238.0 | 5783.8 | 7461.5 |
| 1 0 1 0 1 | 10.6 | 12.9 | 24.8 | 31.3 | 1477.0 | 2002.2 | 4508.7 | 6140.7 |
| 1 0 1 1 0 | 12.5 | 17.0 | 26.5 | 35.1 | 1500.0 | 1922.2 | 4897.1 | 6301.9 |
| 1 0 1 1 1 | 9.3 | 11.4 | 22.5 | 28.7 | 1475.8 | 2045.6 | 4632.7 | 6463.3 |
| 1 1 0 0 0 | 15.4 | 20.7 | 29.7 | 39.1 | 1200.5 | 1491.4 | 3720.6 | 4616.9 |
| 1 1 0 0 1 | 11.0 | 13.7 | 24.7 | 31.6 | 1417.1 | 1974.0 | 4466.9 | 6260.7 |
| 1 1 0 1 0 | 13.7 | 18.4 | 27.6 | 36.2 | 1259.1 | 1563.0 | 3886.4 | 4819.5 |
| 1 1 0 1 1 | 8.1 | 9.9 | 21.4 | 27.6 | 1716.5 | 2404.6 | 5643.2 | 7945.4 |
| 1 1 1 0 0 | 12.5 | 17.0 | 26.5 | 35.1 | 1500.0 | 1922.2 | 4897.1 | 6301.9 |
| 1 1 1 0 1 | 9.3 | 11.4 | 22.5 | 28.7 | 1475.8 | 2045.6 | 4632.7 | 6463.3 |
| 1 1 1 1 0 | 12.4 | 16.9 | 25.3 | 33.6 | 1258.0 | 1606.4 | 4010.5 | 5142.2 |
| 1 1 1 1 1 | 8.1 | 9.9 | 20.3 | 26.2 | 1474.6 | 2089.0 | 4756.8 | 6786.0 |
| greatest (state) | 18.3 (00000) | 24.5 (00000) | 34.1 (00000) | 44.5 (00000) | 1958.3 (01011) | 2720.1 (01011) | 6529.7 (01011) | 9104.8 (01011) |
| mean | 12.4 | 16.1 | 26.7 | 34.6 | 1459.1 | 1926.4 | 4619.9 | 6119.9 |

## Not in this datasheet

- The fast corner: not characterised yet (on the unmet list).
- Input capacitance: not given here; the Liberty has the cell's.
- The kit-built equivalent's wiring between its cells: not extracted (the kit's SPICE
  netlists carry no parasitics, and no layout of the equivalent is drawn), while odax_csmx_1's
  netlist holds its own wiring.
- Static current per temperature at temperatures other than the corner's own is not compared
  with a Liberty file (none is written for them).
