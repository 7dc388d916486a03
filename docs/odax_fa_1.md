# odax_fa_1 datasheet

Made by `tclsh bin/odax.tcl report odax_fa_1` on the tree of commit cc3ff67be23b.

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

Every arc of lib/odax_typ_1p20V_25C.lib; `when`: the state of the other inputs (an arc without a
`when` in the Liberty is shown with the one state that makes it switch).

| arc | when | odax_fa_1 rise | odax_fa_1 fall | kit-built rise | kit-built fall | Liberty rise | Liberty fall |
|---|---|---|---|---|---|---|---|
| A -> S | !B&!CI | 0.2078 | 0.3102 | 0.3875 | 0.2913 | 0.2078 | 0.3102 |
| A -> S | !B&CI | 0.3704 | 0.3316 | 0.3350 | 0.3301 | 0.3704 | 0.3316 |
| A -> S | B&!CI | 0.3691 | 0.3306 | 0.3619 | 0.2740 | 0.3691 | 0.3306 |
| A -> S | B&CI | 0.2329 | 0.2505 | 0.3248 | 0.3065 | 0.2329 | 0.2505 |
| A -> CO | !B&CI | 0.2377 | 0.3101 | 0.3324 | 0.2974 | 0.2377 | 0.3101 |
| A -> CO | B&!CI | 0.2372 | 0.3083 | 0.2200 | 0.2238 | 0.2372 | 0.3083 |
| B -> S | !A&!CI | 0.2013 | 0.3082 | 0.3857 | 0.2856 | 0.2013 | 0.3082 |
| B -> S | !A&CI | 0.3785 | 0.3456 | 0.3293 | 0.3287 | 0.3785 | 0.3456 |
| B -> S | A&!CI | 0.3711 | 0.3331 | 0.3514 | 0.2729 | 0.3711 | 0.3331 |
| B -> S | A&CI | 0.2336 | 0.2369 | 0.3235 | 0.2945 | 0.2336 | 0.2369 |
| B -> CO | !A&CI | 0.2401 | 0.3196 | 0.3306 | 0.2917 | 0.2401 | 0.3196 |
| B -> CO | A&!CI | 0.2446 | 0.3040 | 0.2244 | 0.2331 | 0.2446 | 0.3040 |
| CI -> S | !A&!B | 0.2027 | 0.3078 | 0.2345 | 0.1685 | 0.2027 | 0.3078 |
| CI -> S | !A&B | 0.3671 | 0.3429 | 0.2068 | 0.1787 | 0.3671 | 0.3429 |
| CI -> S | A&!B | 0.3670 | 0.3290 | 0.2068 | 0.1787 | 0.3670 | 0.3290 |
| CI -> S | A&B | 0.2320 | 0.2313 | 0.2343 | 0.1685 | 0.2320 | 0.2313 |
| CI -> CO | !A&B | 0.2393 | 0.3075 | 0.1852 | 0.1907 | 0.2393 | 0.3075 |
| CI -> CO | A&!B | 0.2382 | 0.3036 | 0.1852 | 0.1907 | 0.2382 | 0.3036 |

Greatest delay of each arc over its states and both output edges:

| arc | odax_fa_1 | kit-built |
|---|---|---|
| A -> S | 0.3704 (!B&CI, rise) | 0.3875 (!B&!CI, rise) |
| A -> CO | 0.3101 (!B&CI, fall) | 0.3324 (!B&CI, rise) |
| B -> S | 0.3785 (!A&CI, rise) | 0.3857 (!A&!CI, rise) |
| B -> CO | 0.3196 (!A&CI, fall) | 0.3306 (!A&CI, rise) |
| CI -> S | 0.3671 (!A&B, rise) | 0.2345 (!A&!B, rise) |
| CI -> CO | 0.3075 (!A&B, fall) | 0.1907 (!A&B, fall) |

### Energy per transition (fJ), slew 0.0966 ns, load 0.0234 pF

| input edge | other inputs | outputs | odax_fa_1 from VDD | kit-built from VDD | odax_fa_1 internal | kit-built internal | Liberty internal |
|---|---|---|---|---|---|---|---|
| A rise | !B&!CI | S rise | 35.39 | 46.93 | 12.65 | 19.83 | 12.65 |
| A fall | !B&!CI | S fall | 19.72 | 30.58 | 9.29 | 23.88 | 9.29 |
| A rise | !B&CI | S fall, CO rise | 46.42 | 51.01 | 23.42 | 24.59 | 23.42 |
| A fall | !B&CI | S rise, CO fall | 65.91 | 72.29 | 21.91 | 31.32 | 21.91 |
| A rise | B&!CI | S fall, CO rise | 46.56 | 60.20 | 23.56 | 33.45 | 23.56 |
| A fall | B&!CI | S rise, CO fall | 65.97 | 74.22 | 21.94 | 33.64 | 21.94 |
| A rise | B&CI | S rise | 34.11 | 53.47 | 11.14 | 26.05 | 11.14 |
| A fall | B&CI | S fall | 20.95 | 31.75 | 10.47 | 25.43 | 10.47 |
| B rise | !A&!CI | S rise | 34.04 | 47.55 | 9.88 | 19.63 | 9.88 |
| B fall | !A&!CI | S fall | 20.13 | 28.83 | 10.71 | 22.90 | 10.71 |
| B rise | !A&CI | S fall, CO rise | 46.55 | 51.61 | 22.85 | 24.36 | 22.85 |
| B fall | !A&CI | S rise, CO fall | 66.94 | 70.49 | 23.40 | 30.32 | 23.40 |
| B rise | A&!CI | S fall, CO rise | 47.52 | 61.69 | 23.67 | 34.42 | 23.67 |
| B fall | A&!CI | S rise, CO fall | 65.99 | 72.50 | 22.35 | 32.46 | 22.35 |
| B rise | A&CI | S rise | 35.38 | 54.90 | 11.61 | 26.96 | 11.61 |
| B fall | A&CI | S fall | 18.03 | 29.17 | 8.56 | 23.35 | 8.56 |
| CI rise | !A&!B | S rise | 36.33 | 34.66 | 11.10 | 6.57 | 11.10 |
| CI fall | !A&!B | S fall | 17.80 | 13.69 | 9.25 | 8.06 | 9.25 |
| CI rise | !A&B | S fall, CO rise | 49.95 | 40.30 | 24.87 | 13.02 | 24.87 |
| CI fall | !A&B | S rise, CO fall | 64.23 | 53.58 | 21.37 | 13.52 | 21.37 |
| CI rise | A&!B | S fall, CO rise | 48.95 | 40.30 | 24.11 | 13.02 | 24.11 |
| CI fall | A&!B | S rise, CO fall | 64.94 | 53.58 | 22.01 | 13.52 | 22.01 |
| CI rise | A&B | S rise | 37.62 | 34.66 | 12.44 | 6.55 | 12.44 |
| CI fall | A&B | S fall | 15.13 | 13.69 | 6.62 | 8.05 | 6.62 |
| mean of the 24 edges | | | 41.86 | 46.74 | 16.63 | 21.45 | |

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

Every arc of lib/odax_slow_1p08V_125C.lib; `when`: the state of the other inputs (an arc without a
`when` in the Liberty is shown with the one state that makes it switch).

| arc | when | odax_fa_1 rise | odax_fa_1 fall | kit-built rise | kit-built fall | Liberty rise | Liberty fall |
|---|---|---|---|---|---|---|---|
| A -> S | !B&!CI | 0.3102 | 0.4768 | 0.5930 | 0.4489 | 0.3102 | 0.4768 |
| A -> S | !B&CI | 0.5655 | 0.5092 | 0.5136 | 0.5103 | 0.5655 | 0.5092 |
| A -> S | B&!CI | 0.5628 | 0.5085 | 0.5532 | 0.4207 | 0.5628 | 0.5085 |
| A -> S | B&CI | 0.3557 | 0.3781 | 0.4963 | 0.4730 | 0.3557 | 0.3781 |
| A -> CO | !B&CI | 0.3586 | 0.4738 | 0.5049 | 0.4585 | 0.3586 | 0.4738 |
| A -> CO | B&!CI | 0.3585 | 0.4700 | 0.3317 | 0.3395 | 0.3585 | 0.4700 |
| B -> S | !A&!CI | 0.3002 | 0.4712 | 0.5929 | 0.4369 | 0.3002 | 0.4712 |
| B -> S | !A&CI | 0.5746 | 0.5315 | 0.5016 | 0.5108 | 0.5746 | 0.5315 |
| B -> S | A&!CI | 0.5669 | 0.5080 | 0.5372 | 0.4144 | 0.5669 | 0.5080 |
| B -> S | A&CI | 0.3536 | 0.3585 | 0.4891 | 0.4550 | 0.3536 | 0.3585 |
| B -> CO | !A&CI | 0.3628 | 0.4850 | 0.5047 | 0.4465 | 0.3628 | 0.4850 |
| B -> CO | A&!CI | 0.3651 | 0.4647 | 0.3412 | 0.3519 | 0.3651 | 0.4647 |
| CI -> S | !A&!B | 0.3040 | 0.4695 | 0.3549 | 0.2508 | 0.3040 | 0.4695 |
| CI -> S | !A&B | 0.5576 | 0.5233 | 0.3097 | 0.2652 | 0.5576 | 0.5233 |
| CI -> S | A&!B | 0.5575 | 0.5031 | 0.3097 | 0.2652 | 0.5575 | 0.5031 |
| CI -> S | A&B | 0.3484 | 0.3505 | 0.3545 | 0.2508 | 0.3484 | 0.3505 |
| CI -> CO | !A&B | 0.3567 | 0.4663 | 0.2784 | 0.2883 | 0.3567 | 0.4663 |
| CI -> CO | A&!B | 0.3552 | 0.4609 | 0.2784 | 0.2883 | 0.3552 | 0.4609 |

Greatest delay of each arc over its states and both output edges:

| arc | odax_fa_1 | kit-built |
|---|---|---|
| A -> S | 0.5655 (!B&CI, rise) | 0.5930 (!B&!CI, rise) |
| A -> CO | 0.4738 (!B&CI, fall) | 0.5049 (!B&CI, rise) |
| B -> S | 0.5746 (!A&CI, rise) | 0.5929 (!A&!CI, rise) |
| B -> CO | 0.4850 (!A&CI, fall) | 0.5047 (!A&CI, rise) |
| CI -> S | 0.5576 (!A&B, rise) | 0.3549 (!A&!B, rise) |
| CI -> CO | 0.4663 (!A&B, fall) | 0.2883 (!A&B, fall) |

### Energy per transition (fJ), slew 0.0966 ns, load 0.0234 pF

| input edge | other inputs | outputs | odax_fa_1 from VDD | kit-built from VDD | odax_fa_1 internal | kit-built internal | Liberty internal |
|---|---|---|---|---|---|---|---|
| A rise | !B&!CI | S rise | 28.92 | 38.32 | 10.05 | 16.06 | 10.05 |
| A fall | !B&!CI | S fall | 15.49 | 23.88 | 7.49 | 18.77 | 7.49 |
| A rise | !B&CI | S fall, CO rise | 37.71 | 41.61 | 18.68 | 19.87 | 18.68 |
| A fall | !B&CI | S rise, CO fall | 52.69 | 57.50 | 17.48 | 24.68 | 17.48 |
| A rise | B&!CI | S fall, CO rise | 37.81 | 48.57 | 18.65 | 26.60 | 18.65 |
| A fall | B&!CI | S rise, CO fall | 52.76 | 59.42 | 17.52 | 26.86 | 17.52 |
| A rise | B&CI | S rise | 28.01 | 43.17 | 8.94 | 20.69 | 8.94 |
| A fall | B&CI | S fall | 16.35 | 25.02 | 8.33 | 20.19 | 8.33 |
| B rise | !A&!CI | S rise | 27.83 | 38.74 | 7.95 | 15.86 | 7.95 |
| B fall | !A&!CI | S fall | 15.89 | 22.56 | 8.58 | 18.03 | 8.58 |
| B rise | !A&CI | S fall, CO rise | 37.83 | 42.02 | 18.33 | 19.66 | 18.33 |
| B fall | !A&CI | S rise, CO fall | 53.71 | 56.18 | 18.74 | 23.92 | 18.74 |
| B rise | A&!CI | S fall, CO rise | 38.54 | 49.68 | 18.93 | 27.34 | 18.93 |
| B fall | A&!CI | S rise, CO fall | 52.94 | 58.18 | 17.91 | 25.99 | 17.91 |
| B rise | A&CI | S rise | 28.85 | 44.23 | 9.26 | 21.39 | 9.26 |
| B fall | A&CI | S fall | 14.30 | 23.20 | 6.92 | 18.73 | 6.92 |
| CI rise | !A&!B | S rise | 29.62 | 28.41 | 8.95 | 5.40 | 8.95 |
| CI fall | !A&!B | S fall | 14.21 | 10.71 | 7.53 | 6.40 | 7.53 |
| CI rise | !A&B | S fall, CO rise | 40.45 | 33.03 | 19.81 | 10.66 | 19.81 |
| CI fall | !A&B | S rise, CO fall | 51.62 | 43.08 | 17.14 | 10.91 | 17.14 |
| CI rise | A&!B | S fall, CO rise | 39.73 | 33.03 | 19.39 | 10.66 | 19.39 |
| CI fall | A&!B | S rise, CO fall | 52.09 | 43.08 | 17.55 | 10.91 | 17.55 |
| CI rise | A&B | S rise | 30.71 | 28.41 | 10.07 | 5.39 | 10.07 |
| CI fall | A&B | S fall | 11.99 | 10.70 | 5.35 | 6.39 | 5.35 |
| mean of the 24 edges | | | 33.75 | 37.61 | 13.31 | 17.14 | |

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
| 1 1 1 | 1660.6 | 3107.5 | 1839.3 | 3386.0 | 1839.3 |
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
