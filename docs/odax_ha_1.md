# odax_ha_1 datasheet

Made by `tclsh bin/odax.tcl report odax_ha_1` on the tree of commit 79971d4d3471.

odax_ha_1 beside its kit-built equivalent, a netlist of the kit's sg13g2_stdcell cells
with the same ports, wired as the specification's `kit_equivalent` entry says:

```
U1 sg13g2_xor2_1 A=A B=B X=S
U2 sg13g2_and2_1 A=A B=B X=CO
```

Area and transistors are read from lef/odax_ha_1.lef and cells/odax_ha_1/odax_ha_1.cdl, and for the
kit-built equivalent from the kit's sg13g2_stdcell LEF and CDL (its cells side by side in
one row, no routing). Every delay, energy and static current below was simulated by the
command above with ngspice and the kit's models (cornerMOSlv.lib), every side through the
same bench (tcl/odax/datasheet.tcl on the procs of tcl/odax/char.tcl, its default mode),
one ngspice session a side and corner, one for each corner's input shaping stage and one
a corner for the static current at every temperature (run folders
build/report/odax_ha_1/<corner>/):
- odax_ha_1: the netlist with parasitics that `tclsh bin/odax.tcl views odax_ha_1` extracts from the
  layout (build/cells/odax_ha_1/odax_ha_1_pex.spice);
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
  the report point. The step fails when a simulated figure of odax_ha_1 lies outside the
  specification's tolerance of it (delay: the larger of 5.0 % and 0.002 ns; internal energy:
  3.0 %; leakage: 2.0 %); none did in this run.

## Area and devices

| | odax_ha_1 | kit-built (sg13g2_xor2_1 + sg13g2_and2_1) |
|---|---|---|
| width x height (um) | 5.28 x 3.78 | 6.24 x 3.78 |
| area (um2) | 19.9584 | 23.5872 |
| sites (0.48 um) | 11 | 13 |
| transistors | 14 | 16 |

## typ corner (typ_1p20V_25C: mos_tt, 1.20 V, 25 C)

### Delay (ns), slew 0.0966 ns, load 0.0234 pF

Every arc of lib/odax_typ_1p20V_25C.lib; `when`: the state of the other inputs of the outputs that the
input feeds, the rest held low (an arc without a `when` in the Liberty is shown with the one
state that makes it switch).

| arc | when | odax_ha_1 rise | odax_ha_1 fall | kit-built rise | kit-built fall | Liberty rise | Liberty fall |
|---|---|---|---|---|---|---|---|
| A -> S | !B | 0.1901 | 0.2184 | 0.2401 | 0.1744 | 0.1901 | 0.2184 |
| A -> S | B | 0.2586 | 0.2419 | 0.2166 | 0.1757 | 0.2586 | 0.2419 |
| A -> CO | B | 0.1993 | 0.1903 | 0.1660 | 0.1429 | 0.1993 | 0.1903 |
| B -> S | !A | 0.1994 | 0.2205 | 0.2346 | 0.1685 | 0.1994 | 0.2205 |
| B -> S | A | 0.2601 | 0.2436 | 0.2070 | 0.1752 | 0.2601 | 0.2436 |
| B -> CO | A | 0.2005 | 0.1991 | 0.1706 | 0.1514 | 0.2005 | 0.1991 |

Greatest delay of each arc over its states and both output edges:

| arc | odax_ha_1 | kit-built |
|---|---|---|
| A -> S | 0.2586 (B, rise) | 0.2401 (!B, rise) |
| A -> CO | 0.1993 (B, rise) | 0.1660 (B, rise) |
| B -> S | 0.2601 (A, rise) | 0.2346 (!A, rise) |
| B -> CO | 0.2005 (A, rise) | 0.1706 (A, rise) |

### Energy per transition (fJ), slew 0.0966 ns, load 0.0234 pF

| input edge | other inputs | outputs | odax_ha_1 from VDD | kit-built from VDD | odax_ha_1 internal | kit-built internal | Liberty internal |
|---|---|---|---|---|---|---|---|
| A rise | !B | S rise | 38.90 | 34.88 | 9.33 | 7.23 | 9.33 |
| A fall | !B | S fall | 12.37 | 15.01 | 8.22 | 8.90 | 8.22 |
| A rise | B | S fall, CO rise | 47.69 | 35.98 | 17.52 | 9.90 | 17.52 |
| A fall | B | S rise, CO fall | 54.60 | 53.55 | 17.30 | 12.35 | 17.30 |
| B rise | !A | S rise | 38.91 | 35.25 | 10.63 | 6.77 | 10.63 |
| B fall | !A | S fall | 13.60 | 13.11 | 8.41 | 7.80 | 8.41 |
| B rise | A | S fall, CO rise | 46.28 | 37.51 | 17.24 | 10.91 | 17.24 |
| B fall | A | S rise, CO fall | 55.87 | 51.98 | 17.63 | 11.29 | 17.63 |
| mean of the 8 edges | | | 38.53 | 34.66 | 13.29 | 9.39 | |

### Static current, at the operating point of each input state

| A B | odax_ha_1 I(VDD) pA | kit-built I(VDD) pA | odax_ha_1 leakage pW | kit-built leakage pW | Liberty leakage pW |
|---|---|---|---|---|---|
| 0 0 | 203.7 | 250.3 | 244.5 | 300.3 | 244.5 |
| 0 1 | 199.1 | 215.2 | 279.7 | 295.7 | 279.7 |
| 1 0 | 216.1 | 193.2 | 280.3 | 273.2 | 280.3 |
| 1 1 | 180.5 | 190.2 | 298.3 | 354.1 | 298.3 |
| mean | 199.9 | 212.2 | 275.7 | 305.8 | 275.7 |

### Static current per input state and temperature (pA), typ models, 1.20 V

Current out of the VDD source at the operating point; inputs held by ideal sources, outputs open.

| A B | -40 C odax_ha_1 | -40 C kit-built | 25 C odax_ha_1 | 25 C kit-built | 27 C odax_ha_1 | 27 C kit-built | 125 C odax_ha_1 | 125 C kit-built | 150 C odax_ha_1 | 150 C kit-built |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 0 | 60.1 | 92.3 | 203.7 | 250.3 | 216.9 | 263.8 | 7762.9 | 7741.9 | 18364.2 | 18233.2 |
| 0 1 | 46.5 | 60.0 | 199.1 | 215.2 | 213.7 | 229.7 | 8839.8 | 8627.8 | 21341.8 | 20314.7 |
| 1 0 | 55.1 | 49.4 | 216.1 | 193.2 | 231.3 | 206.9 | 8882.3 | 8488.5 | 20972.1 | 20550.2 |
| 1 1 | 35.5 | 16.1 | 180.5 | 190.2 | 194.7 | 208.4 | 8426.5 | 11610.1 | 19913.8 | 28640.6 |
| greatest (state) | 60.1 (00) | 92.3 (00) | 216.1 (10) | 250.3 (00) | 231.3 (10) | 263.8 (00) | 8882.3 (10) | 11610.1 (11) | 21341.8 (01) | 28640.6 (11) |
| mean | 49.3 | 54.5 | 199.9 | 212.2 | 214.1 | 227.2 | 8477.9 | 9117.1 | 20148.0 | 21934.7 |

## slow corner (slow_1p08V_125C: mos_ss, 1.08 V, 125 C)

### Delay (ns), slew 0.0966 ns, load 0.0234 pF

Every arc of lib/odax_slow_1p08V_125C.lib; `when`: the state of the other inputs of the outputs that the
input feeds, the rest held low (an arc without a `when` in the Liberty is shown with the one
state that makes it switch).

| arc | when | odax_ha_1 rise | odax_ha_1 fall | kit-built rise | kit-built fall | Liberty rise | Liberty fall |
|---|---|---|---|---|---|---|---|
| A -> S | !B | 0.2853 | 0.3256 | 0.3614 | 0.2633 | 0.2853 | 0.3256 |
| A -> S | B | 0.3848 | 0.3666 | 0.3244 | 0.2655 | 0.3848 | 0.3666 |
| A -> CO | B | 0.2948 | 0.2790 | 0.2457 | 0.2111 | 0.2948 | 0.2790 |
| B -> S | !A | 0.2990 | 0.3333 | 0.3551 | 0.2507 | 0.2990 | 0.3333 |
| B -> S | A | 0.3860 | 0.3728 | 0.3099 | 0.2585 | 0.3860 | 0.3728 |
| B -> CO | A | 0.3004 | 0.2912 | 0.2552 | 0.2224 | 0.3004 | 0.2912 |

Greatest delay of each arc over its states and both output edges:

| arc | odax_ha_1 | kit-built |
|---|---|---|
| A -> S | 0.3848 (B, rise) | 0.3614 (!B, rise) |
| A -> CO | 0.2948 (B, rise) | 0.2457 (B, rise) |
| B -> S | 0.3860 (A, rise) | 0.3551 (!A, rise) |
| B -> CO | 0.3004 (A, rise) | 0.2552 (A, rise) |

### Energy per transition (fJ), slew 0.0966 ns, load 0.0234 pF

| input edge | other inputs | outputs | odax_ha_1 from VDD | kit-built from VDD | odax_ha_1 internal | kit-built internal | Liberty internal |
|---|---|---|---|---|---|---|---|
| A rise | !B | S rise | 31.58 | 28.68 | 7.50 | 6.00 | 7.50 |
| A fall | !B | S fall | 9.90 | 11.72 | 6.66 | 7.05 | 6.66 |
| A rise | B | S fall, CO rise | 38.58 | 29.63 | 14.02 | 8.16 | 14.02 |
| A fall | B | S rise, CO fall | 43.98 | 42.91 | 13.89 | 9.91 | 13.89 |
| B rise | !A | S rise | 31.59 | 28.85 | 8.48 | 5.56 | 8.48 |
| B fall | !A | S fall | 10.82 | 10.28 | 6.82 | 6.19 | 6.82 |
| B rise | A | S fall, CO rise | 37.48 | 30.77 | 13.76 | 8.93 | 13.76 |
| B fall | A | S rise, CO fall | 44.93 | 41.79 | 14.14 | 9.13 | 14.14 |
| mean of the 8 edges | | | 31.11 | 28.08 | 10.66 | 7.62 | |

### Static current, at the operating point of each input state

| A B | odax_ha_1 I(VDD) pA | kit-built I(VDD) pA | odax_ha_1 leakage pW | kit-built leakage pW | Liberty leakage pW |
|---|---|---|---|---|---|
| 0 0 | 1089.5 | 1091.1 | 1176.6 | 1178.3 | 1176.6 |
| 0 1 | 1345.0 | 1170.3 | 1459.7 | 1270.6 | 1459.7 |
| 1 0 | 1235.6 | 1292.1 | 1338.2 | 1402.8 | 1338.2 |
| 1 1 | 1157.3 | 1908.8 | 1264.2 | 2084.0 | 1264.2 |
| mean | 1206.8 | 1365.6 | 1309.7 | 1483.9 | 1309.7 |

### Static current per input state and temperature (pA), slow models, 1.08 V

Current out of the VDD source at the operating point; inputs held by ideal sources, outputs open.

| A B | -40 C odax_ha_1 | -40 C kit-built | 27 C odax_ha_1 | 27 C kit-built | 125 C odax_ha_1 | 125 C kit-built | 150 C odax_ha_1 | 150 C kit-built |
|---|---|---|---|---|---|---|---|---|
| 0 0 | 10.1 | 17.1 | 21.6 | 31.7 | 1089.5 | 1091.1 | 3356.0 | 3336.6 |
| 0 1 | 7.3 | 11.2 | 18.2 | 23.6 | 1345.0 | 1170.3 | 4400.8 | 3547.6 |
| 1 0 | 9.1 | 8.9 | 21.1 | 20.0 | 1235.6 | 1292.1 | 3813.4 | 4226.4 |
| 1 1 | 5.9 | 2.7 | 15.9 | 13.9 | 1157.3 | 1908.8 | 3572.7 | 6469.1 |
| greatest (state) | 10.1 (00) | 17.1 (00) | 21.6 (00) | 31.7 (00) | 1345.0 (01) | 1908.8 (11) | 4400.8 (01) | 6469.1 (11) |
| mean | 8.1 | 10.0 | 19.2 | 22.3 | 1206.8 | 1365.6 | 3785.7 | 4394.9 |

## Not in this datasheet

- The fast corner: not characterised yet (on the unmet list).
- Input capacitance: not given here; the Liberty has the cell's.
- The kit-built equivalent's wiring between its cells: not extracted (the kit's SPICE
  netlists carry no parasitics, and no layout of the equivalent is drawn), while odax_ha_1's
  netlist holds its own wiring.
- Static current per temperature at temperatures other than the corner's own is not compared
  with a Liberty file (none is written for them).
