# odax_fa_1 datasheet

Made by `tclsh bin/odax.tcl report odax_fa_1` on the tree of commit 79971d4d3471.

odax_fa_1 beside its kit-built equivalent, a netlist of the kit's sg13g2_stdcell cells
with the same ports, wired as the specification's `kit_equivalent` entry says:

```
U1 sg13g2_xor2_1 A=A B=B X=P
U2 sg13g2_xor2_1 A=P B=CI X=S
U3 sg13g2_and2_1 A=A B=B X=G
U4 sg13g2_a21oi_1 A1=P A2=CI B1=G Y=COn
U5 sg13g2_inv_1 A=COn Y=CO
```

Area and transistors are read from lef/odax_fa_1.lef and cells/odax_fa_1/odax_fa_1.cdl, and for the
kit-built equivalent from the kit's sg13g2_stdcell LEF and CDL (its cells side by side in
one row, no routing). Every delay, energy and static current below was simulated by the
command above with ngspice and the kit's models (cornerMOSlv.lib), every side through the
same bench (tcl/odax/datasheet.tcl on the procs of tcl/odax/char.tcl, its default mode),
one ngspice session a side and corner, one for each corner's input shaping stage and one
a corner for the static current at every temperature (run folders
build/report/odax_fa_1/<corner>/):
- odax_fa_1: the netlist with parasitics that `tclsh bin/odax.tcl views odax_fa_1` extracts from the
  layout (build/cells/odax_fa_1/odax_fa_1_pex.spice);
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
  the report point. The step fails when a simulated figure of odax_fa_1 lies outside the
  specification's tolerance of it (delay: the larger of 5.0 % and 0.002 ns; internal energy:
  3.0 %; leakage: 2.0 %); none did in this run.

## Area and devices

| | odax_fa_1 | kit-built (sg13g2_xor2_1 + sg13g2_xor2_1 + sg13g2_and2_1 + sg13g2_a21oi_1 + sg13g2_inv_1) |
|---|---|---|
| width x height (um) | 8.64 x 3.78 | 13.92 x 3.78 |
| area (um2) | 32.6592 | 52.6176 |
| sites (0.48 um) | 18 | 29 |
| transistors | 28 | 34 |

## typ corner (typ_1p20V_25C: mos_tt, 1.20 V, 25 C)

### Delay (ns), slew 0.0966 ns, load 0.0234 pF

Every arc of lib/odax_typ_1p20V_25C.lib; `when`: the state of the other inputs of the outputs that the
input feeds, the rest held low (an arc without a `when` in the Liberty is shown with the one
state that makes it switch).

| arc | when | odax_fa_1 rise | odax_fa_1 fall | kit-built rise | kit-built fall | Liberty rise | Liberty fall |
|---|---|---|---|---|---|---|---|
| A -> S | !B&!CI | 0.2111 | 0.3168 | 0.3875 | 0.2913 | 0.2111 | 0.3168 |
| A -> S | !B&CI | 0.3537 | 0.3235 | 0.3350 | 0.3301 | 0.3537 | 0.3235 |
| A -> S | B&!CI | 0.3482 | 0.3193 | 0.3619 | 0.2740 | 0.3482 | 0.3193 |
| A -> S | B&CI | 0.2349 | 0.2537 | 0.3248 | 0.3065 | 0.2349 | 0.2537 |
| A -> CO | !B&CI | 0.2250 | 0.2892 | 0.3324 | 0.2974 | 0.2250 | 0.2892 |
| A -> CO | B&!CI | 0.2215 | 0.2831 | 0.2200 | 0.2238 | 0.2215 | 0.2831 |
| B -> S | !A&!CI | 0.2039 | 0.3131 | 0.3857 | 0.2856 | 0.2039 | 0.3131 |
| B -> S | !A&CI | 0.3616 | 0.3371 | 0.3293 | 0.3287 | 0.3616 | 0.3371 |
| B -> S | A&!CI | 0.3492 | 0.3214 | 0.3514 | 0.2729 | 0.3492 | 0.3214 |
| B -> S | A&CI | 0.2346 | 0.2389 | 0.3235 | 0.2945 | 0.2346 | 0.2389 |
| B -> CO | !A&CI | 0.2272 | 0.2985 | 0.3306 | 0.2917 | 0.2272 | 0.2985 |
| B -> CO | A&!CI | 0.2284 | 0.2788 | 0.2244 | 0.2331 | 0.2284 | 0.2788 |
| CI -> S | !A&!B | 0.2110 | 0.3261 | 0.2345 | 0.1685 | 0.2110 | 0.3261 |
| CI -> S | !A&B | 0.3476 | 0.3319 | 0.2068 | 0.1787 | 0.3476 | 0.3319 |
| CI -> S | A&!B | 0.3457 | 0.3186 | 0.2068 | 0.1787 | 0.3457 | 0.3186 |
| CI -> S | A&B | 0.2378 | 0.2380 | 0.2343 | 0.1685 | 0.2378 | 0.2380 |
| CI -> CO | !A&B | 0.2258 | 0.2846 | 0.1852 | 0.1907 | 0.2258 | 0.2846 |
| CI -> CO | A&!B | 0.2248 | 0.2808 | 0.1852 | 0.1907 | 0.2248 | 0.2808 |

Greatest delay of each arc over its states and both output edges:

| arc | odax_fa_1 | kit-built |
|---|---|---|
| A -> S | 0.3537 (!B&CI, rise) | 0.3875 (!B&!CI, rise) |
| A -> CO | 0.2892 (!B&CI, fall) | 0.3324 (!B&CI, rise) |
| B -> S | 0.3616 (!A&CI, rise) | 0.3857 (!A&!CI, rise) |
| B -> CO | 0.2985 (!A&CI, fall) | 0.3306 (!A&CI, rise) |
| CI -> S | 0.3476 (!A&B, rise) | 0.2345 (!A&!B, rise) |
| CI -> CO | 0.2846 (!A&B, fall) | 0.1907 (!A&B, fall) |

### Energy per transition (fJ), slew 0.0966 ns, load 0.0234 pF

| input edge | other inputs | outputs | odax_fa_1 from VDD | kit-built from VDD | odax_fa_1 internal | kit-built internal | Liberty internal |
|---|---|---|---|---|---|---|---|
| A rise | !B&!CI | S rise | 35.63 | 46.93 | 13.07 | 19.83 | 13.07 |
| A fall | !B&!CI | S fall | 19.82 | 30.58 | 9.31 | 23.88 | 9.31 |
| A rise | !B&CI | S fall, CO rise | 46.67 | 51.01 | 22.72 | 24.59 | 22.72 |
| A fall | !B&CI | S rise, CO fall | 63.45 | 72.29 | 20.45 | 31.32 | 20.45 |
| A rise | B&!CI | S fall, CO rise | 46.60 | 60.20 | 22.53 | 33.45 | 22.53 |
| A fall | B&!CI | S rise, CO fall | 63.08 | 74.22 | 20.13 | 33.64 | 20.13 |
| A rise | B&CI | S rise | 34.32 | 53.47 | 11.32 | 26.05 | 11.32 |
| A fall | B&CI | S fall | 20.85 | 31.75 | 10.41 | 25.43 | 10.41 |
| B rise | !A&!CI | S rise | 34.28 | 47.55 | 9.81 | 19.63 | 9.81 |
| B fall | !A&!CI | S fall | 20.17 | 28.83 | 11.14 | 22.90 | 11.14 |
| B rise | !A&CI | S fall, CO rise | 46.72 | 51.61 | 21.59 | 24.36 | 21.59 |
| B fall | !A&CI | S rise, CO fall | 64.34 | 70.49 | 22.26 | 30.32 | 22.26 |
| B rise | A&!CI | S fall, CO rise | 47.50 | 61.69 | 22.09 | 34.42 | 22.09 |
| B fall | A&!CI | S rise, CO fall | 62.84 | 72.50 | 20.76 | 32.46 | 20.76 |
| B rise | A&CI | S rise | 35.60 | 54.90 | 11.31 | 26.96 | 11.31 |
| B fall | A&CI | S fall | 17.88 | 29.17 | 8.91 | 23.35 | 8.91 |
| CI rise | !A&!B | S rise | 36.14 | 34.66 | 10.59 | 6.57 | 10.59 |
| CI fall | !A&!B | S fall | 18.69 | 13.69 | 10.51 | 8.06 | 10.51 |
| CI rise | !A&B | S fall, CO rise | 49.94 | 40.30 | 23.39 | 13.02 | 23.39 |
| CI fall | !A&B | S rise, CO fall | 62.19 | 53.58 | 20.81 | 13.52 | 20.81 |
| CI rise | A&!B | S fall, CO rise | 49.01 | 40.30 | 22.69 | 13.02 | 22.69 |
| CI fall | A&!B | S rise, CO fall | 62.61 | 53.58 | 21.16 | 13.52 | 21.16 |
| CI rise | A&B | S rise | 37.65 | 34.66 | 12.06 | 6.55 | 12.06 |
| CI fall | A&B | S fall | 15.41 | 13.69 | 7.31 | 8.05 | 7.31 |
| mean of the 24 edges | | | 41.31 | 46.74 | 16.10 | 21.45 | |

### Static current, at the operating point of each input state

| A B CI | odax_fa_1 I(VDD) pA | kit-built I(VDD) pA | odax_fa_1 leakage pW | kit-built leakage pW | Liberty leakage pW |
|---|---|---|---|---|---|
| 0 0 0 | 314.0 | 544.7 | 376.8 | 653.6 | 376.8 |
| 0 0 1 | 314.3 | 506.9 | 424.8 | 649.9 | 424.8 |
| 0 1 0 | 282.5 | 484.0 | 397.0 | 618.2 | 397.0 |
| 0 1 1 | 255.2 | 463.0 | 425.1 | 660.6 | 425.1 |
| 1 0 0 | 271.4 | 462.0 | 420.0 | 595.8 | 420.0 |
| 1 0 1 | 236.9 | 441.1 | 426.3 | 638.2 | 426.3 |
| 1 1 0 | 229.6 | 480.6 | 465.0 | 702.6 | 465.0 |
| 1 1 1 | 177.8 | 430.6 | 475.4 | 684.2 | 475.4 |
| mean | 260.2 | 476.6 | 426.3 | 650.4 | 426.3 |

### Static current per input state and temperature (pA), typ models, 1.20 V

Current out of the VDD source at the operating point; inputs held by ideal sources, outputs open.

| A B CI | -40 C odax_fa_1 | -40 C kit-built | 25 C odax_fa_1 | 25 C kit-built | 27 C odax_fa_1 | 27 C kit-built | 125 C odax_fa_1 | 125 C kit-built | 150 C odax_fa_1 | 150 C kit-built |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 0 0 | 121.2 | 203.7 | 314.0 | 544.7 | 330.2 | 573.7 | 9255.0 | 16658.7 | 21614.0 | 39137.5 |
| 0 0 1 | 107.4 | 168.2 | 314.3 | 506.9 | 332.5 | 537.1 | 10426.2 | 17677.6 | 24426.6 | 41530.4 |
| 0 1 0 | 90.6 | 147.4 | 282.5 | 484.0 | 299.7 | 514.8 | 10165.9 | 18461.9 | 24285.9 | 43867.3 |
| 0 1 1 | 69.6 | 111.6 | 255.2 | 463.0 | 272.6 | 496.8 | 10204.1 | 21033.6 | 24009.5 | 51430.0 |
| 1 0 0 | 82.6 | 136.8 | 271.4 | 462.0 | 288.6 | 492.1 | 10371.5 | 18322.6 | 25167.7 | 44102.9 |
| 1 0 1 | 53.8 | 101.0 | 236.9 | 441.1 | 253.7 | 474.1 | 10093.1 | 20894.4 | 24205.0 | 51665.7 |
| 1 1 0 | 53.2 | 127.0 | 229.6 | 480.6 | 246.7 | 514.0 | 10559.6 | 20270.6 | 25566.2 | 48935.4 |
| 1 1 1 | 25.7 | 91.3 | 177.8 | 430.6 | 193.4 | 463.8 | 10053.3 | 20452.3 | 24935.2 | 49403.9 |
| greatest (state) | 121.2 (000) | 203.7 (000) | 314.3 (001) | 544.7 (000) | 332.5 (001) | 573.7 (000) | 10559.6 (110) | 21033.6 (011) | 25566.2 (110) | 51665.7 (101) |
| mean | 75.5 | 135.9 | 260.2 | 476.6 | 277.2 | 508.3 | 10141.1 | 19221.5 | 24276.3 | 46259.1 |

## slow corner (slow_1p08V_125C: mos_ss, 1.08 V, 125 C)

### Delay (ns), slew 0.0966 ns, load 0.0234 pF

Every arc of lib/odax_slow_1p08V_125C.lib; `when`: the state of the other inputs of the outputs that the
input feeds, the rest held low (an arc without a `when` in the Liberty is shown with the one
state that makes it switch).

| arc | when | odax_fa_1 rise | odax_fa_1 fall | kit-built rise | kit-built fall | Liberty rise | Liberty fall |
|---|---|---|---|---|---|---|---|
| A -> S | !B&!CI | 0.3155 | 0.4875 | 0.5930 | 0.4489 | 0.3155 | 0.4875 |
| A -> S | !B&CI | 0.5387 | 0.4960 | 0.5136 | 0.5103 | 0.5387 | 0.4960 |
| A -> S | B&!CI | 0.5295 | 0.4905 | 0.5532 | 0.4207 | 0.5295 | 0.4905 |
| A -> S | B&CI | 0.3593 | 0.3836 | 0.4963 | 0.4730 | 0.3593 | 0.3836 |
| A -> CO | !B&CI | 0.3377 | 0.4402 | 0.5049 | 0.4585 | 0.3377 | 0.4402 |
| A -> CO | B&!CI | 0.3330 | 0.4298 | 0.3317 | 0.3395 | 0.3330 | 0.4298 |
| B -> S | !A&!CI | 0.3046 | 0.4792 | 0.5929 | 0.4369 | 0.3046 | 0.4792 |
| B -> S | !A&CI | 0.5473 | 0.5180 | 0.5016 | 0.5108 | 0.5473 | 0.5180 |
| B -> S | A&!CI | 0.5322 | 0.4896 | 0.5372 | 0.4144 | 0.5322 | 0.4896 |
| B -> S | A&CI | 0.3553 | 0.3621 | 0.4891 | 0.4550 | 0.3553 | 0.3621 |
| B -> CO | !A&CI | 0.3419 | 0.4509 | 0.5047 | 0.4465 | 0.3419 | 0.4509 |
| B -> CO | A&!CI | 0.3392 | 0.4244 | 0.3412 | 0.3519 | 0.3392 | 0.4244 |
| CI -> S | !A&!B | 0.3175 | 0.5004 | 0.3549 | 0.2508 | 0.3175 | 0.5004 |
| CI -> S | !A&B | 0.5264 | 0.5069 | 0.3097 | 0.2652 | 0.5264 | 0.5069 |
| CI -> S | A&!B | 0.5234 | 0.4874 | 0.3097 | 0.2652 | 0.5234 | 0.4874 |
| CI -> S | A&B | 0.3583 | 0.3623 | 0.3545 | 0.2508 | 0.3583 | 0.3623 |
| CI -> CO | !A&B | 0.3352 | 0.4292 | 0.2784 | 0.2883 | 0.3352 | 0.4292 |
| CI -> CO | A&!B | 0.3336 | 0.4240 | 0.2784 | 0.2883 | 0.3336 | 0.4240 |

Greatest delay of each arc over its states and both output edges:

| arc | odax_fa_1 | kit-built |
|---|---|---|
| A -> S | 0.5387 (!B&CI, rise) | 0.5930 (!B&!CI, rise) |
| A -> CO | 0.4402 (!B&CI, fall) | 0.5049 (!B&CI, rise) |
| B -> S | 0.5473 (!A&CI, rise) | 0.5929 (!A&!CI, rise) |
| B -> CO | 0.4509 (!A&CI, fall) | 0.5047 (!A&CI, rise) |
| CI -> S | 0.5264 (!A&B, rise) | 0.3549 (!A&!B, rise) |
| CI -> CO | 0.4292 (!A&B, fall) | 0.2883 (!A&B, fall) |

### Energy per transition (fJ), slew 0.0966 ns, load 0.0234 pF

| input edge | other inputs | outputs | odax_fa_1 from VDD | kit-built from VDD | odax_fa_1 internal | kit-built internal | Liberty internal |
|---|---|---|---|---|---|---|---|
| A rise | !B&!CI | S rise | 29.13 | 38.32 | 10.40 | 16.06 | 10.40 |
| A fall | !B&!CI | S fall | 15.59 | 23.88 | 7.51 | 18.77 | 7.51 |
| A rise | !B&CI | S fall, CO rise | 37.93 | 41.61 | 18.13 | 19.87 | 18.13 |
| A fall | !B&CI | S rise, CO fall | 50.74 | 57.50 | 16.29 | 24.68 | 16.29 |
| A rise | B&!CI | S fall, CO rise | 37.86 | 48.57 | 17.83 | 26.60 | 17.83 |
| A fall | B&!CI | S rise, CO fall | 50.46 | 59.42 | 16.06 | 26.86 | 16.06 |
| A rise | B&CI | S rise | 28.19 | 43.17 | 9.10 | 20.69 | 9.10 |
| A fall | B&CI | S fall | 16.30 | 25.02 | 8.30 | 20.19 | 8.30 |
| B rise | !A&!CI | S rise | 28.03 | 38.74 | 7.90 | 15.86 | 7.90 |
| B fall | !A&!CI | S fall | 15.91 | 22.56 | 8.92 | 18.03 | 8.92 |
| B rise | !A&CI | S fall, CO rise | 37.99 | 42.02 | 17.33 | 19.66 | 17.33 |
| B fall | !A&CI | S rise, CO fall | 51.61 | 56.18 | 17.83 | 23.92 | 17.83 |
| B rise | A&!CI | S fall, CO rise | 38.55 | 49.68 | 17.67 | 27.34 | 17.67 |
| B fall | A&!CI | S rise, CO fall | 50.40 | 58.18 | 16.65 | 25.99 | 16.65 |
| B rise | A&CI | S rise | 29.04 | 44.23 | 9.02 | 21.39 | 9.02 |
| B fall | A&CI | S fall | 14.16 | 23.20 | 7.22 | 18.73 | 7.22 |
| CI rise | !A&!B | S rise | 29.51 | 28.41 | 8.59 | 5.40 | 8.59 |
| CI fall | !A&!B | S fall | 15.00 | 10.71 | 8.62 | 6.40 | 8.62 |
| CI rise | !A&B | S fall, CO rise | 40.51 | 33.03 | 18.67 | 10.66 | 18.67 |
| CI fall | !A&B | S rise, CO fall | 50.00 | 43.08 | 16.72 | 10.91 | 16.72 |
| CI rise | A&!B | S fall, CO rise | 39.83 | 33.03 | 18.30 | 10.66 | 18.30 |
| CI fall | A&!B | S rise, CO fall | 50.26 | 43.08 | 16.90 | 10.91 | 16.90 |
| CI rise | A&B | S rise | 30.78 | 28.41 | 9.80 | 5.39 | 9.80 |
| CI fall | A&B | S fall | 12.27 | 10.70 | 5.95 | 6.39 | 5.95 |
| mean of the 24 edges | | | 33.33 | 37.61 | 12.90 | 17.14 | |

### Static current, at the operating point of each input state

| A B CI | odax_fa_1 I(VDD) pA | kit-built I(VDD) pA | odax_fa_1 leakage pW | kit-built leakage pW | Liberty leakage pW |
|---|---|---|---|---|---|
| 0 0 0 | 1248.2 | 2313.2 | 1348.1 | 2498.3 | 1348.1 |
| 0 0 1 | 1423.0 | 2407.1 | 1545.2 | 2607.1 | 1545.2 |
| 0 1 0 | 1502.1 | 2612.7 | 1634.5 | 2828.4 | 1634.5 |
| 0 1 1 | 1392.1 | 3366.6 | 1524.2 | 3654.7 | 1524.2 |
| 1 0 0 | 1630.2 | 2734.6 | 1776.9 | 2960.6 | 1776.9 |
| 1 0 1 | 1490.1 | 3488.5 | 1633.9 | 3786.9 | 1633.9 |
| 1 1 0 | 1600.7 | 3101.7 | 1761.6 | 3372.3 | 1761.6 |
| 1 1 1 | 1660.6 | 3107.5 | 1839.3 | 3386.0 | 1839.2 |
| mean | 1493.4 | 2891.5 | 1633.0 | 3136.8 | 1633.0 |

### Static current per input state and temperature (pA), slow models, 1.08 V

Current out of the VDD source at the operating point; inputs held by ideal sources, outputs open.

| A B CI | -40 C odax_fa_1 | -40 C kit-built | 27 C odax_fa_1 | 27 C kit-built | 125 C odax_fa_1 | 125 C kit-built | 150 C odax_fa_1 | 150 C kit-built |
|---|---|---|---|---|---|---|---|---|
| 0 0 0 | 23.3 | 38.2 | 41.9 | 70.2 | 1248.2 | 2313.2 | 3711.0 | 7017.0 |
| 0 0 1 | 20.2 | 31.6 | 38.5 | 61.2 | 1423.0 | 2407.1 | 4296.7 | 7269.6 |
| 0 1 0 | 16.6 | 26.3 | 32.9 | 53.7 | 1502.1 | 2612.7 | 4795.9 | 8160.9 |
| 0 1 1 | 13.2 | 18.5 | 28.0 | 44.7 | 1392.1 | 3366.6 | 4237.0 | 11220.3 |
| 1 0 0 | 14.9 | 24.1 | 30.4 | 50.1 | 1630.2 | 2734.6 | 5401.2 | 8839.7 |
| 1 0 1 | 9.6 | 16.2 | 24.0 | 41.1 | 1490.1 | 3488.5 | 4782.7 | 11899.1 |
| 1 1 0 | 9.7 | 23.8 | 22.8 | 52.0 | 1600.7 | 3101.7 | 5231.2 | 10067.2 |
| 1 1 1 | 4.9 | 17.2 | 15.3 | 42.5 | 1660.6 | 3107.5 | 5688.3 | 10081.4 |
| greatest (state) | 23.3 (000) | 38.2 (000) | 41.9 (000) | 70.2 (000) | 1660.6 (111) | 3488.5 (101) | 5688.3 (111) | 11899.1 (101) |
| mean | 14.0 | 24.5 | 29.2 | 51.9 | 1493.4 | 2891.5 | 4768.0 | 9319.4 |

## Not in this datasheet

- The fast corner: not characterised yet (on the unmet list).
- Input capacitance: not given here; the Liberty has the cell's.
- The kit-built equivalent's wiring between its cells: not extracted (the kit's SPICE
  netlists carry no parasitics, and no layout of the equivalent is drawn), while odax_fa_1's
  netlist holds its own wiring.
- Static current per temperature at temperatures other than the corner's own is not compared
  with a Liberty file (none is written for them).
