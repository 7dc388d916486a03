# odax_xor3_1 datasheet

Made by `tclsh bin/odax.tcl report odax_xor3_1` on the tree of commit 79971d4d3471.

odax_xor3_1 beside its kit-built equivalent, a netlist of the kit's sg13g2_stdcell cells
with the same ports, wired as the specification's `kit_equivalent` entry says:

```
U1 sg13g2_xor2_1 A=A B=B X=P
U2 sg13g2_xor2_1 A=P B=C X=X
```

Area and transistors are read from lef/odax_xor3_1.lef and cells/odax_xor3_1/odax_xor3_1.cdl, and for the
kit-built equivalent from the kit's sg13g2_stdcell LEF and CDL (its cells side by side in
one row, no routing). Every delay, energy and static current below was simulated by the
command above with ngspice and the kit's models (cornerMOSlv.lib), every side through the
same bench (tcl/odax/datasheet.tcl on the procs of tcl/odax/char.tcl, its default mode),
one ngspice session a side and corner, one for each corner's input shaping stage and one
a corner for the static current at every temperature (run folders
build/report/odax_xor3_1/<corner>/):
- odax_xor3_1: the netlist with parasitics that `tclsh bin/odax.tcl views odax_xor3_1` extracts from the
  layout (build/cells/odax_xor3_1/odax_xor3_1_pex.spice);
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
  the report point. The step fails when a simulated figure of odax_xor3_1 lies outside the
  specification's tolerance of it (delay: the larger of 5.0 % and 0.002 ns; internal energy:
  3.0 %; leakage: 2.0 %); none did in this run.

## Area and devices

| | odax_xor3_1 | kit-built (sg13g2_xor2_1 + sg13g2_xor2_1) |
|---|---|---|
| width x height (um) | 7.68 x 3.78 | 7.68 x 3.78 |
| area (um2) | 29.0304 | 29.0304 |
| sites (0.48 um) | 16 | 16 |
| transistors | 22 | 20 |

## typ corner (typ_1p20V_25C: mos_tt, 1.20 V, 25 C)

### Delay (ns), slew 0.0966 ns, load 0.0234 pF

Every arc of lib/odax_typ_1p20V_25C.lib; `when`: the state of the other inputs of the outputs that the
input feeds, the rest held low (an arc without a `when` in the Liberty is shown with the one
state that makes it switch).

| arc | when | odax_xor3_1 rise | odax_xor3_1 fall | kit-built rise | kit-built fall | Liberty rise | Liberty fall |
|---|---|---|---|---|---|---|---|
| A -> X | !B&!C | 0.3600 | 0.3594 | 0.3650 | 0.2819 | 0.3600 | 0.3594 |
| A -> X | !B&C | 0.3708 | 0.3765 | 0.3227 | 0.2996 | 0.3708 | 0.3765 |
| A -> X | B&!C | 0.3194 | 0.3108 | 0.3431 | 0.2605 | 0.3194 | 0.3108 |
| A -> X | B&C | 0.3239 | 0.3388 | 0.3033 | 0.2766 | 0.3239 | 0.3388 |
| B -> X | !A&!C | 0.3447 | 0.3564 | 0.3636 | 0.2763 | 0.3447 | 0.3564 |
| B -> X | !A&C | 0.3678 | 0.3611 | 0.3171 | 0.2985 | 0.3678 | 0.3611 |
| B -> X | A&!C | 0.3330 | 0.3111 | 0.3307 | 0.2585 | 0.3330 | 0.3111 |
| B -> X | A&C | 0.3241 | 0.3525 | 0.3012 | 0.2640 | 0.3241 | 0.3525 |
| C -> X | !A&!B | 0.1932 | 0.2249 | 0.2345 | 0.1685 | 0.1932 | 0.2249 |
| C -> X | !A&B | 0.2190 | 0.2047 | 0.2070 | 0.1754 | 0.2190 | 0.2047 |
| C -> X | A&!B | 0.2189 | 0.2047 | 0.2070 | 0.1754 | 0.2189 | 0.2047 |
| C -> X | A&B | 0.1932 | 0.2257 | 0.2343 | 0.1685 | 0.1932 | 0.2257 |

Greatest delay of each arc over its states and both output edges:

| arc | odax_xor3_1 | kit-built |
|---|---|---|
| A -> X | 0.3765 (!B&C, fall) | 0.3650 (!B&!C, rise) |
| B -> X | 0.3678 (!A&C, rise) | 0.3636 (!A&!C, rise) |
| C -> X | 0.2257 (A&B, fall) | 0.2345 (!A&!B, rise) |

### Energy per transition (fJ), slew 0.0966 ns, load 0.0234 pF

| input edge | other inputs | outputs | odax_xor3_1 from VDD | kit-built from VDD | odax_xor3_1 internal | kit-built internal | Liberty internal |
|---|---|---|---|---|---|---|---|
| A rise | !B&!C | X rise | 52.59 | 47.64 | 23.92 | 19.65 | 23.92 |
| A fall | !B&!C | X fall | 26.39 | 25.37 | 21.32 | 19.83 | 21.32 |
| A rise | !B&C | X fall | 21.58 | 9.33 | 27.40 | 15.28 | 27.40 |
| A fall | !B&C | X rise | 67.04 | 57.71 | 27.38 | 18.24 | 27.38 |
| A rise | B&!C | X fall | 10.53 | 11.18 | 15.23 | 15.62 | 15.23 |
| A fall | B&!C | X rise | 57.09 | 56.17 | 18.71 | 18.10 | 18.71 |
| A rise | B&C | X rise | 50.84 | 43.88 | 21.08 | 14.33 | 21.08 |
| A fall | B&C | X fall | 26.40 | 17.89 | 22.56 | 13.74 | 22.56 |
| B rise | !A&!C | X rise | 51.65 | 48.35 | 22.77 | 18.96 | 22.77 |
| B fall | !A&!C | X fall | 24.13 | 24.15 | 19.54 | 19.69 | 19.54 |
| B rise | !A&C | X fall | 20.62 | 10.05 | 26.23 | 14.59 | 26.23 |
| B fall | !A&C | X rise | 64.76 | 56.48 | 25.61 | 18.10 | 25.61 |
| B rise | A&!C | X fall | 12.10 | 12.50 | 16.95 | 15.75 | 16.95 |
| B fall | A&!C | X rise | 57.08 | 52.91 | 18.65 | 15.92 | 18.65 |
| B rise | A&C | X rise | 52.42 | 45.19 | 22.80 | 14.46 | 22.80 |
| B fall | A&C | X fall | 26.39 | 14.62 | 22.51 | 11.55 | 22.51 |
| C rise | !A&!B | X rise | 38.87 | 36.97 | 9.12 | 6.81 | 9.12 |
| C fall | !A&!B | X fall | 13.75 | 11.39 | 9.78 | 7.75 | 9.78 |
| C rise | !A&B | X fall | 7.37 | -0.07 | 11.93 | 3.80 | 11.93 |
| C fall | !A&B | X rise | 50.52 | 41.67 | 12.28 | 4.10 | 12.28 |
| C rise | A&!B | X fall | 7.37 | -0.07 | 11.93 | 3.80 | 11.93 |
| C fall | A&!B | X rise | 50.52 | 41.67 | 12.28 | 4.10 | 12.28 |
| C rise | A&B | X rise | 38.87 | 36.97 | 9.12 | 6.81 | 9.12 |
| C fall | A&B | X fall | 13.74 | 11.39 | 9.77 | 7.75 | 9.77 |
| mean of the 24 edges | | | 35.11 | 29.72 | 18.29 | 12.86 | |

### Static current, at the operating point of each input state

| A B C | odax_xor3_1 I(VDD) pA | kit-built I(VDD) pA | odax_xor3_1 leakage pW | kit-built leakage pW | Liberty leakage pW |
|---|---|---|---|---|---|
| 0 0 0 | 278.9 | 309.9 | 334.7 | 371.8 | 334.7 |
| 0 0 1 | 278.0 | 277.5 | 357.6 | 350.4 | 357.6 |
| 0 1 0 | 305.0 | 259.3 | 413.7 | 328.5 | 413.7 |
| 0 1 1 | 303.4 | 241.8 | 459.5 | 350.0 | 459.5 |
| 1 0 0 | 285.2 | 239.0 | 366.2 | 328.1 | 366.2 |
| 1 0 1 | 283.6 | 221.4 | 412.1 | 349.5 | 412.1 |
| 1 1 0 | 209.7 | 239.6 | 347.3 | 371.4 | 347.3 |
| 1 1 1 | 208.8 | 207.2 | 370.2 | 350.0 | 370.2 |
| mean | 269.1 | 249.5 | 382.7 | 350.0 | 382.7 |

### Static current per input state and temperature (pA), typ models, 1.20 V

Current out of the VDD source at the operating point; inputs held by ideal sources, outputs open.

| A B C | -40 C odax_xor3_1 | -40 C kit-built | 25 C odax_xor3_1 | 25 C kit-built | 27 C odax_xor3_1 | 27 C kit-built | 125 C odax_xor3_1 | 125 C kit-built | 150 C odax_xor3_1 | 150 C kit-built |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 0 0 | 96.4 | 120.2 | 278.9 | 309.9 | 294.9 | 325.8 | 9307.1 | 9108.2 | 21705.2 | 21323.9 |
| 0 0 1 | 82.8 | 96.3 | 278.0 | 277.5 | 295.9 | 293.5 | 10647.6 | 9318.1 | 25350.1 | 21823.9 |
| 0 1 0 | 95.8 | 84.1 | 305.0 | 259.3 | 323.8 | 275.1 | 10899.9 | 9538.8 | 25466.6 | 22838.1 |
| 0 1 1 | 77.2 | 60.3 | 303.4 | 241.8 | 324.7 | 259.1 | 12503.5 | 10862.7 | 29474.1 | 26659.1 |
| 1 0 0 | 87.2 | 73.7 | 285.2 | 239.0 | 303.2 | 254.2 | 10659.9 | 9492.6 | 25363.2 | 23288.2 |
| 1 0 1 | 68.6 | 49.8 | 283.6 | 221.4 | 304.1 | 238.2 | 12263.5 | 10816.5 | 29370.7 | 27109.1 |
| 1 1 0 | 49.9 | 62.0 | 209.7 | 239.6 | 225.1 | 256.5 | 9497.3 | 10595.7 | 23126.4 | 26094.8 |
| 1 1 1 | 36.3 | 38.0 | 208.8 | 207.2 | 226.0 | 224.2 | 10837.7 | 10805.6 | 26771.1 | 26595.0 |
| greatest (state) | 96.4 (000) | 120.2 (000) | 305.0 (010) | 309.9 (000) | 324.7 (011) | 325.8 (000) | 12503.5 (011) | 10862.7 (011) | 29474.1 (011) | 27109.1 (101) |
| mean | 74.3 | 73.1 | 269.1 | 249.5 | 287.2 | 265.8 | 10827.1 | 10067.3 | 25828.4 | 24466.5 |

## slow corner (slow_1p08V_125C: mos_ss, 1.08 V, 125 C)

### Delay (ns), slew 0.0966 ns, load 0.0234 pF

Every arc of lib/odax_slow_1p08V_125C.lib; `when`: the state of the other inputs of the outputs that the
input feeds, the rest held low (an arc without a `when` in the Liberty is shown with the one
state that makes it switch).

| arc | when | odax_xor3_1 rise | odax_xor3_1 fall | kit-built rise | kit-built fall | Liberty rise | Liberty fall |
|---|---|---|---|---|---|---|---|
| A -> X | !B&!C | 0.5529 | 0.5539 | 0.5584 | 0.4338 | 0.5529 | 0.5539 |
| A -> X | !B&C | 0.5705 | 0.5856 | 0.4943 | 0.4637 | 0.5705 | 0.5856 |
| A -> X | B&!C | 0.4884 | 0.4713 | 0.5247 | 0.3997 | 0.4884 | 0.4713 |
| A -> X | B&C | 0.4909 | 0.5254 | 0.4631 | 0.4282 | 0.4909 | 0.5254 |
| B -> X | !A&!C | 0.5301 | 0.5444 | 0.5591 | 0.4219 | 0.5301 | 0.5444 |
| B -> X | !A&C | 0.5609 | 0.5625 | 0.4824 | 0.4649 | 0.5609 | 0.5625 |
| B -> X | A&!C | 0.5079 | 0.4760 | 0.5064 | 0.3921 | 0.5079 | 0.4760 |
| B -> X | A&C | 0.4954 | 0.5452 | 0.4556 | 0.4095 | 0.4954 | 0.5452 |
| C -> X | !A&!B | 0.2890 | 0.3402 | 0.3550 | 0.2509 | 0.2890 | 0.3402 |
| C -> X | !A&B | 0.3268 | 0.3111 | 0.3100 | 0.2589 | 0.3268 | 0.3111 |
| C -> X | A&!B | 0.3268 | 0.3111 | 0.3100 | 0.2589 | 0.3268 | 0.3111 |
| C -> X | A&B | 0.2889 | 0.3418 | 0.3546 | 0.2509 | 0.2889 | 0.3418 |

Greatest delay of each arc over its states and both output edges:

| arc | odax_xor3_1 | kit-built |
|---|---|---|
| A -> X | 0.5856 (!B&C, fall) | 0.5584 (!B&!C, rise) |
| B -> X | 0.5625 (!A&C, fall) | 0.5591 (!A&!C, rise) |
| C -> X | 0.3418 (A&B, fall) | 0.3550 (!A&!B, rise) |

### Energy per transition (fJ), slew 0.0966 ns, load 0.0234 pF

| input edge | other inputs | outputs | odax_xor3_1 from VDD | kit-built from VDD | odax_xor3_1 internal | kit-built internal | Liberty internal |
|---|---|---|---|---|---|---|---|
| A rise | !B&!C | X rise | 42.47 | 38.75 | 19.07 | 15.79 | 19.07 |
| A fall | !B&!C | X fall | 20.95 | 19.86 | 17.01 | 15.67 | 17.01 |
| A rise | !B&C | X fall | 17.42 | 7.81 | 21.91 | 12.34 | 21.91 |
| A fall | !B&C | X rise | 53.73 | 46.09 | 21.83 | 14.42 | 21.83 |
| A rise | B&!C | X fall | 8.63 | 9.09 | 12.26 | 12.47 | 12.26 |
| A fall | B&!C | X rise | 45.71 | 45.06 | 14.79 | 14.44 | 14.79 |
| A rise | B&C | X rise | 41.17 | 35.57 | 16.92 | 11.45 | 16.92 |
| A fall | B&C | X fall | 20.90 | 14.15 | 17.92 | 10.99 | 17.92 |
| B rise | !A&!C | X rise | 41.65 | 39.29 | 18.07 | 15.29 | 18.07 |
| B fall | !A&!C | X fall | 19.15 | 18.99 | 15.62 | 15.56 | 15.62 |
| B rise | !A&C | X fall | 16.59 | 8.36 | 20.90 | 11.84 | 20.90 |
| B fall | !A&C | X rise | 51.93 | 45.20 | 20.43 | 14.31 | 20.43 |
| B rise | A&!C | X fall | 9.80 | 10.04 | 13.53 | 12.56 | 13.53 |
| B fall | A&!C | X rise | 45.68 | 42.60 | 14.74 | 12.75 | 14.74 |
| B rise | A&C | X rise | 42.34 | 36.52 | 18.20 | 11.54 | 18.20 |
| B fall | A&C | X fall | 20.87 | 11.65 | 17.88 | 9.28 | 17.88 |
| C rise | !A&!B | X rise | 31.57 | 30.16 | 7.33 | 5.58 | 7.33 |
| C fall | !A&!B | X fall | 10.88 | 8.95 | 7.81 | 6.16 | 7.81 |
| C rise | !A&B | X fall | 6.06 | 0.22 | 9.57 | 3.20 | 9.57 |
| C fall | !A&B | X rise | 40.66 | 33.60 | 9.87 | 3.33 | 9.87 |
| C rise | A&!B | X fall | 6.06 | 0.22 | 9.57 | 3.20 | 9.57 |
| C fall | A&!B | X rise | 40.66 | 33.60 | 9.87 | 3.33 | 9.87 |
| C rise | A&B | X rise | 31.56 | 30.16 | 7.33 | 5.58 | 7.33 |
| C fall | A&B | X fall | 10.88 | 8.96 | 7.81 | 6.16 | 7.81 |
| mean of the 24 edges | | | 28.22 | 23.95 | 14.59 | 10.30 | |

### Static current, at the operating point of each input state

| A B C | odax_xor3_1 I(VDD) pA | kit-built I(VDD) pA | odax_xor3_1 leakage pW | kit-built leakage pW | Liberty leakage pW |
|---|---|---|---|---|---|
| 0 0 0 | 1215.1 | 1236.3 | 1312.3 | 1335.2 | 1312.3 |
| 0 0 1 | 1521.5 | 1247.8 | 1647.4 | 1350.9 | 1647.4 |
| 0 1 0 | 1436.1 | 1397.2 | 1559.3 | 1512.2 | 1559.3 |
| 0 1 1 | 1719.0 | 1767.1 | 1873.3 | 1919.4 | 1873.3 |
| 1 0 0 | 1521.2 | 1528.3 | 1647.1 | 1657.8 | 1647.1 |
| 1 0 1 | 1804.1 | 1898.2 | 1961.1 | 2065.0 | 1961.1 |
| 1 1 0 | 1488.5 | 1748.8 | 1624.4 | 1903.7 | 1624.4 |
| 1 1 1 | 1794.9 | 1760.4 | 1959.5 | 1919.4 | 1959.5 |
| mean | 1562.6 | 1573.0 | 1698.1 | 1707.9 | 1698.1 |

### Static current per input state and temperature (pA), slow models, 1.08 V

Current out of the VDD source at the operating point; inputs held by ideal sources, outputs open.

| A B C | -40 C odax_xor3_1 | -40 C kit-built | 27 C odax_xor3_1 | 27 C kit-built | 125 C odax_xor3_1 | 125 C kit-built | 150 C odax_xor3_1 | 150 C kit-built |
|---|---|---|---|---|---|---|---|---|
| 0 0 0 | 17.9 | 23.0 | 33.9 | 41.3 | 1215.1 | 1236.3 | 3592.3 | 3712.7 |
| 0 0 1 | 14.9 | 19.0 | 30.6 | 35.5 | 1521.5 | 1247.8 | 4810.2 | 3733.3 |
| 0 1 0 | 16.5 | 15.6 | 33.4 | 30.4 | 1436.1 | 1397.2 | 4298.7 | 4464.4 |
| 0 1 1 | 12.4 | 10.4 | 29.0 | 24.2 | 1719.0 | 1767.1 | 5277.5 | 5934.7 |
| 1 0 0 | 14.7 | 13.4 | 30.3 | 26.9 | 1521.2 | 1528.3 | 4809.9 | 5167.5 |
| 1 0 1 | 10.6 | 8.1 | 26.0 | 20.7 | 1804.2 | 1898.2 | 5788.6 | 6637.8 |
| 1 1 0 | 9.0 | 11.6 | 21.1 | 25.8 | 1488.5 | 1748.8 | 4929.4 | 5906.7 |
| 1 1 1 | 6.0 | 7.5 | 17.7 | 20.0 | 1794.9 | 1760.4 | 6147.3 | 5927.3 |
| greatest (state) | 17.9 (000) | 23.0 (000) | 33.9 (000) | 41.3 (000) | 1804.2 (101) | 1898.2 (101) | 6147.3 (111) | 6637.8 (101) |
| mean | 12.7 | 13.6 | 27.7 | 28.1 | 1562.6 | 1573.0 | 4956.8 | 5185.5 |

## Not in this datasheet

- The fast corner: not characterised yet (on the unmet list).
- Input capacitance: not given here; the Liberty has the cell's.
- The kit-built equivalent's wiring between its cells: not extracted (the kit's SPICE
  netlists carry no parasitics, and no layout of the equivalent is drawn), while odax_xor3_1's
  netlist holds its own wiring.
- Static current per temperature at temperatures other than the corner's own is not compared
  with a Liberty file (none is written for them).
