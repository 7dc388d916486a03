# odax_fapn_1 datasheet

Made by `tclsh bin/odax.tcl report odax_fapn_1` on the tree of commit 79971d4d3471.

odax_fapn_1 beside odax_fa_1, the drawn cell of the same function that the specification's
`datasheet_peer` entry names for it (in energy per transition and static current), and
beside its kit-built equivalent, a netlist of the kit's sg13g2_stdcell cells with the same
ports, wired as the specification's `kit_equivalent` entry says:

```
U1 sg13g2_xor2_1 A=A B=B X=P
U2 sg13g2_xor2_1 A=P B=CI X=S
U3 sg13g2_and2_1 A=A B=B X=G
U4 sg13g2_a21oi_1 A1=P A2=CI B1=G Y=COn
U5 sg13g2_inv_1 A=COn Y=CO
```

Area and transistors are read from lef/odax_fapn_1.lef and cells/odax_fapn_1/odax_fapn_1.cdl, and for the
kit-built equivalent from the kit's sg13g2_stdcell LEF and CDL (its cells side by side in
one row, no routing). Every delay, energy and static current below was simulated by the
command above with ngspice and the kit's models (cornerMOSlv.lib), every side through the
same bench (tcl/odax/datasheet.tcl on the procs of tcl/odax/char.tcl, its default mode),
one ngspice session a side and corner, one for each corner's input shaping stage and one
a corner for the static current at every temperature (run folders
build/report/odax_fapn_1/<corner>/):
- odax_fapn_1: the netlist with parasitics that `tclsh bin/odax.tcl views odax_fapn_1` extracts from the
  layout (build/cells/odax_fapn_1/odax_fapn_1_pex.spice);
- odax_fa_1: its netlist with parasitics, made the same way (build/cells/odax_fa_1/odax_fa_1_pex.spice);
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
  the report point. The step fails when a simulated figure of odax_fapn_1 lies outside the
  specification's tolerance of it (delay: the larger of 5.0 % and 0.002 ns; internal energy:
  3.0 %; leakage: 2.0 %); none did in this run.

## Area and devices

| | odax_fapn_1 | kit-built (sg13g2_xor2_1 + sg13g2_xor2_1 + sg13g2_and2_1 + sg13g2_a21oi_1 + sg13g2_inv_1) |
|---|---|---|
| width x height (um) | 14.40 x 3.78 | 13.92 x 3.78 |
| area (um2) | 54.4320 | 52.6176 |
| sites (0.48 um) | 30 | 29 |
| transistors | 34 | 34 |

## typ corner (typ_1p20V_25C: mos_tt, 1.20 V, 25 C)

### Delay (ns), slew 0.0966 ns, load 0.0234 pF

Every arc of lib/odax_typ_1p20V_25C.lib; `when`: the state of the other inputs of the outputs that the
input feeds, the rest held low (an arc without a `when` in the Liberty is shown with the one
state that makes it switch).

| arc | when | odax_fapn_1 rise | odax_fapn_1 fall | kit-built rise | kit-built fall | Liberty rise | Liberty fall |
|---|---|---|---|---|---|---|---|
| A -> S | !B&!CI | 0.4532 | 0.4488 | 0.3875 | 0.2913 | 0.4532 | 0.4488 |
| A -> S | !B&CI | 0.4532 | 0.3629 | 0.3350 | 0.3301 | 0.4532 | 0.3629 |
| A -> S | B&!CI | 0.5221 | 0.4149 | 0.3619 | 0.2740 | 0.5221 | 0.4149 |
| A -> S | B&CI | 0.4512 | 0.4291 | 0.3248 | 0.3065 | 0.4512 | 0.4291 |
| A -> CO | !B&CI | 0.3701 | 0.4383 | 0.3324 | 0.2974 | 0.3701 | 0.4383 |
| A -> CO | B&!CI | 0.2856 | 0.5124 | 0.2200 | 0.2238 | 0.2856 | 0.5124 |
| B -> S | !A&!CI | 0.4656 | 0.4503 | 0.3857 | 0.2856 | 0.4656 | 0.4503 |
| B -> S | !A&CI | 0.4549 | 0.3713 | 0.3293 | 0.3287 | 0.4549 | 0.3713 |
| B -> S | A&!CI | 0.5214 | 0.4169 | 0.3514 | 0.2729 | 0.5214 | 0.4169 |
| B -> S | A&CI | 0.4529 | 0.4328 | 0.3235 | 0.2945 | 0.4529 | 0.4328 |
| B -> CO | !A&CI | 0.3785 | 0.4399 | 0.3306 | 0.2917 | 0.3785 | 0.4399 |
| B -> CO | A&!CI | 0.2868 | 0.5134 | 0.2244 | 0.2331 | 0.2868 | 0.5134 |
| CI -> S | !A&!B | 0.2413 | 0.2597 | 0.2345 | 0.1685 | 0.2413 | 0.2597 |
| CI -> S | !A&B | 0.3195 | 0.2320 | 0.2068 | 0.1787 | 0.3195 | 0.2320 |
| CI -> S | A&!B | 0.3188 | 0.2320 | 0.2068 | 0.1787 | 0.3188 | 0.2320 |
| CI -> S | A&B | 0.2408 | 0.2383 | 0.2343 | 0.1685 | 0.2408 | 0.2383 |
| CI -> CO | !A&B | 0.1792 | 0.2351 | 0.1852 | 0.1907 | 0.1792 | 0.2351 |
| CI -> CO | A&!B | 0.1792 | 0.2351 | 0.1852 | 0.1907 | 0.1792 | 0.2351 |

Greatest delay of each arc over its states and both output edges:

| arc | odax_fapn_1 | kit-built |
|---|---|---|
| A -> S | 0.5221 (B&!CI, rise) | 0.3875 (!B&!CI, rise) |
| A -> CO | 0.5124 (B&!CI, fall) | 0.3324 (!B&CI, rise) |
| B -> S | 0.5214 (A&!CI, rise) | 0.3857 (!A&!CI, rise) |
| B -> CO | 0.5134 (A&!CI, fall) | 0.3306 (!A&CI, rise) |
| CI -> S | 0.3195 (!A&B, rise) | 0.2345 (!A&!B, rise) |
| CI -> CO | 0.2351 (!A&B, fall) | 0.1907 (!A&B, fall) |

### Energy per transition (fJ), slew 0.0966 ns, load 0.0234 pF

| input edge | other inputs | outputs | odax_fapn_1 from VDD | odax_fa_1 from VDD | kit-built from VDD | odax_fapn_1 internal | odax_fa_1 internal | kit-built internal | Liberty internal |
|---|---|---|---|---|---|---|---|---|---|
| A rise | !B&!CI | S rise | 67.70 | 35.63 | 46.93 | 38.35 | 13.07 | 19.83 | 38.35 |
| A fall | !B&!CI | S fall | 29.03 | 19.82 | 30.58 | 24.47 | 9.31 | 23.88 | 24.47 |
| A rise | !B&CI | S fall, CO rise | 67.91 | 46.67 | 51.01 | 38.80 | 22.72 | 24.59 | 38.80 |
| A fall | !B&CI | S rise, CO fall | 86.11 | 63.45 | 72.29 | 48.76 | 20.45 | 31.32 | 48.76 |
| A rise | B&!CI | S fall, CO rise | 93.07 | 46.60 | 60.20 | 60.07 | 22.53 | 33.45 | 60.07 |
| A fall | B&!CI | S rise, CO fall | 100.93 | 63.08 | 74.22 | 59.80 | 20.13 | 33.64 | 59.80 |
| A rise | B&CI | S rise | 71.60 | 34.32 | 53.47 | 42.00 | 11.32 | 26.05 | 42.00 |
| A fall | B&CI | S fall | 41.36 | 20.85 | 31.75 | 37.17 | 10.41 | 25.43 | 37.17 |
| B rise | !A&!CI | S rise | 68.03 | 34.28 | 47.55 | 39.97 | 9.81 | 19.63 | 39.97 |
| B fall | !A&!CI | S fall | 30.20 | 20.17 | 28.83 | 24.61 | 11.14 | 22.90 | 24.61 |
| B rise | !A&CI | S fall, CO rise | 67.84 | 46.72 | 51.61 | 40.01 | 21.59 | 24.36 | 40.01 |
| B fall | !A&CI | S rise, CO fall | 87.30 | 64.34 | 70.49 | 48.92 | 22.26 | 30.32 | 48.92 |
| B rise | A&!CI | S fall, CO rise | 91.83 | 47.50 | 61.69 | 59.94 | 22.09 | 34.42 | 59.94 |
| B fall | A&!CI | S rise, CO fall | 101.74 | 62.84 | 72.50 | 59.69 | 20.76 | 32.46 | 59.69 |
| B rise | A&CI | S rise | 70.19 | 35.60 | 54.90 | 41.72 | 11.31 | 26.96 | 41.72 |
| B fall | A&CI | S fall | 42.83 | 17.88 | 29.17 | 37.70 | 8.91 | 23.35 | 37.70 |
| CI rise | !A&!B | S rise | 45.36 | 36.14 | 34.66 | 19.35 | 10.59 | 6.57 | 19.35 |
| CI fall | !A&!B | S fall | 18.14 | 18.69 | 13.69 | 10.41 | 10.51 | 8.06 | 10.41 |
| CI rise | !A&B | S fall, CO rise | 50.50 | 49.94 | 40.30 | 24.69 | 23.39 | 13.02 | 24.69 |
| CI fall | !A&B | S rise, CO fall | 75.39 | 62.19 | 53.58 | 30.48 | 20.81 | 13.52 | 30.48 |
| CI rise | A&!B | S fall, CO rise | 50.50 | 49.01 | 40.30 | 24.70 | 22.69 | 13.02 | 24.70 |
| CI fall | A&!B | S rise, CO fall | 75.38 | 62.61 | 53.58 | 30.47 | 21.16 | 13.52 | 30.47 |
| CI rise | A&B | S rise | 44.05 | 37.65 | 34.66 | 18.46 | 12.06 | 6.55 | 18.46 |
| CI fall | A&B | S fall | 18.90 | 15.41 | 13.69 | 10.88 | 7.31 | 8.05 | 10.88 |
| mean of the 24 edges | | | 62.33 | 41.31 | 46.74 | 36.31 | 16.10 | 21.45 | |

### Static current, at the operating point of each input state

| A B CI | odax_fapn_1 I(VDD) pA | kit-built I(VDD) pA | odax_fapn_1 leakage pW | kit-built leakage pW | Liberty leakage pW |
|---|---|---|---|---|---|
| 0 0 0 | 455.6 | 544.7 | 546.7 | 653.6 | 546.7 |
| 0 0 1 | 424.3 | 506.9 | 555.0 | 649.9 | 555.0 |
| 0 1 0 | 445.5 | 484.0 | 575.4 | 618.2 | 575.4 |
| 0 1 1 | 442.5 | 463.0 | 610.0 | 660.6 | 610.0 |
| 1 0 0 | 462.5 | 462.0 | 575.9 | 595.8 | 575.9 |
| 1 0 1 | 459.5 | 441.1 | 610.5 | 638.2 | 610.5 |
| 1 1 0 | 413.7 | 480.6 | 578.1 | 702.6 | 578.1 |
| 1 1 1 | 363.6 | 430.6 | 575.4 | 684.2 | 575.4 |
| mean | 433.4 | 476.6 | 578.4 | 650.4 | 578.4 |

### Static current per input state and temperature (pA), typ models, 1.20 V

Current out of the VDD source at the operating point; inputs held by ideal sources, outputs open.

| A B CI | -40 C odax_fapn_1 | -40 C odax_fa_1 | -40 C kit-built | 25 C odax_fapn_1 | 25 C odax_fa_1 | 25 C kit-built | 27 C odax_fapn_1 | 27 C odax_fa_1 | 27 C kit-built | 125 C odax_fapn_1 | 125 C odax_fa_1 | 125 C kit-built | 150 C odax_fapn_1 | 150 C odax_fa_1 | 150 C kit-built |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 0 0 | 119.9 | 121.3 | 203.7 | 455.5 | 314.0 | 544.7 | 486.9 | 330.2 | 573.7 | 18626.3 | 9255.0 | 16658.7 | 44091.1 | 21614.0 | 39137.5 |
| 0 0 1 | 102.3 | 107.4 | 168.2 | 424.3 | 314.3 | 506.9 | 455.1 | 332.4 | 537.1 | 18652.2 | 10426.2 | 17677.6 | 44505.8 | 24426.6 | 41530.4 |
| 0 1 0 | 117.9 | 90.6 | 147.4 | 445.5 | 282.5 | 484.0 | 476.3 | 299.7 | 514.8 | 18708.0 | 10165.9 | 18461.9 | 44911.6 | 24285.9 | 43867.3 |
| 0 1 1 | 98.7 | 69.6 | 111.6 | 442.5 | 255.2 | 463.0 | 475.4 | 272.6 | 496.8 | 19545.8 | 10204.1 | 21033.6 | 46559.0 | 24009.5 | 51430.0 |
| 1 0 0 | 126.5 | 82.6 | 136.8 | 462.5 | 271.4 | 462.0 | 493.8 | 288.6 | 492.1 | 18750.5 | 10371.5 | 18322.6 | 44541.9 | 25167.7 | 44102.9 |
| 1 0 1 | 107.3 | 53.8 | 101.0 | 459.5 | 236.9 | 441.1 | 492.9 | 253.7 | 474.1 | 19588.3 | 10093.1 | 20894.4 | 46189.3 | 24205.0 | 51665.7 |
| 1 1 0 | 94.6 | 53.2 | 127.0 | 413.7 | 229.6 | 480.6 | 444.2 | 246.7 | 514.0 | 17951.3 | 10559.6 | 20270.6 | 42258.7 | 25566.2 | 48935.4 |
| 1 1 1 | 76.8 | 25.7 | 91.3 | 363.6 | 177.8 | 430.6 | 391.4 | 193.4 | 463.8 | 16626.4 | 10053.3 | 20452.3 | 39543.7 | 24935.2 | 49403.9 |
| greatest (state) | 126.5 (100) | 121.3 (000) | 203.7 (000) | 462.5 (100) | 314.3 (001) | 544.7 (000) | 493.8 (100) | 332.4 (001) | 573.7 (000) | 19588.3 (101) | 10559.6 (110) | 21033.6 (011) | 46559.0 (011) | 25566.2 (110) | 51665.7 (101) |
| mean | 105.5 | 75.5 | 135.9 | 433.4 | 260.2 | 476.6 | 464.5 | 277.2 | 508.3 | 18556.1 | 10141.1 | 19221.5 | 44075.1 | 24276.3 | 46259.1 |

## slow corner (slow_1p08V_125C: mos_ss, 1.08 V, 125 C)

### Delay (ns), slew 0.0966 ns, load 0.0234 pF

Every arc of lib/odax_slow_1p08V_125C.lib; `when`: the state of the other inputs of the outputs that the
input feeds, the rest held low (an arc without a `when` in the Liberty is shown with the one
state that makes it switch).

| arc | when | odax_fapn_1 rise | odax_fapn_1 fall | kit-built rise | kit-built fall | Liberty rise | Liberty fall |
|---|---|---|---|---|---|---|---|
| A -> S | !B&!CI | 0.7010 | 0.6903 | 0.5930 | 0.4489 | 0.7010 | 0.6903 |
| A -> S | !B&CI | 0.6974 | 0.5661 | 0.5136 | 0.5103 | 0.6974 | 0.5661 |
| A -> S | B&!CI | 0.8036 | 0.6402 | 0.5532 | 0.4207 | 0.8036 | 0.6402 |
| A -> S | B&CI | 0.6977 | 0.6631 | 0.4963 | 0.4730 | 0.6977 | 0.6631 |
| A -> CO | !B&CI | 0.5746 | 0.6650 | 0.5049 | 0.4585 | 0.5746 | 0.6650 |
| A -> CO | B&!CI | 0.4368 | 0.7971 | 0.3317 | 0.3395 | 0.4368 | 0.7971 |
| B -> S | !A&!CI | 0.7192 | 0.6971 | 0.5929 | 0.4369 | 0.7192 | 0.6971 |
| B -> S | !A&CI | 0.7045 | 0.5787 | 0.5016 | 0.5108 | 0.7045 | 0.5787 |
| B -> S | A&!CI | 0.8022 | 0.6472 | 0.5372 | 0.4144 | 0.8022 | 0.6472 |
| B -> S | A&CI | 0.7041 | 0.6681 | 0.4891 | 0.4550 | 0.7041 | 0.6681 |
| B -> CO | !A&CI | 0.5872 | 0.6722 | 0.5047 | 0.4465 | 0.5872 | 0.6722 |
| B -> CO | A&!CI | 0.4426 | 0.7978 | 0.3412 | 0.3519 | 0.4426 | 0.7978 |
| CI -> S | !A&!B | 0.3513 | 0.3966 | 0.3549 | 0.2508 | 0.3513 | 0.3966 |
| CI -> S | !A&B | 0.4859 | 0.3504 | 0.3097 | 0.2652 | 0.4859 | 0.3504 |
| CI -> S | A&!B | 0.4852 | 0.3504 | 0.3097 | 0.2652 | 0.4852 | 0.3504 |
| CI -> S | A&B | 0.3508 | 0.3601 | 0.3545 | 0.2508 | 0.3508 | 0.3601 |
| CI -> CO | !A&B | 0.2658 | 0.3414 | 0.2784 | 0.2883 | 0.2658 | 0.3414 |
| CI -> CO | A&!B | 0.2658 | 0.3414 | 0.2784 | 0.2883 | 0.2658 | 0.3414 |

Greatest delay of each arc over its states and both output edges:

| arc | odax_fapn_1 | kit-built |
|---|---|---|
| A -> S | 0.8036 (B&!CI, rise) | 0.5930 (!B&!CI, rise) |
| A -> CO | 0.7971 (B&!CI, fall) | 0.5049 (!B&CI, rise) |
| B -> S | 0.8022 (A&!CI, rise) | 0.5929 (!A&!CI, rise) |
| B -> CO | 0.7978 (A&!CI, fall) | 0.5047 (!A&CI, rise) |
| CI -> S | 0.4859 (!A&B, rise) | 0.3549 (!A&!B, rise) |
| CI -> CO | 0.3414 (A&!B, fall) | 0.2883 (!A&B, fall) |

### Energy per transition (fJ), slew 0.0966 ns, load 0.0234 pF

| input edge | other inputs | outputs | odax_fapn_1 from VDD | odax_fa_1 from VDD | kit-built from VDD | odax_fapn_1 internal | odax_fa_1 internal | kit-built internal | Liberty internal |
|---|---|---|---|---|---|---|---|---|---|
| A rise | !B&!CI | S rise | 53.80 | 29.13 | 38.32 | 29.90 | 10.40 | 16.06 | 29.90 |
| A fall | !B&!CI | S fall | 23.17 | 15.59 | 23.88 | 19.61 | 7.51 | 18.77 | 19.61 |
| A rise | !B&CI | S fall, CO rise | 54.68 | 37.93 | 41.61 | 30.96 | 18.13 | 19.87 | 30.96 |
| A fall | !B&CI | S rise, CO fall | 68.11 | 50.74 | 57.50 | 37.99 | 16.29 | 24.68 | 37.99 |
| A rise | B&!CI | S fall, CO rise | 74.34 | 37.86 | 48.57 | 47.77 | 17.83 | 26.60 | 47.77 |
| A fall | B&!CI | S rise, CO fall | 79.74 | 50.46 | 59.42 | 46.76 | 16.06 | 26.86 | 46.76 |
| A rise | B&CI | S rise | 57.54 | 28.19 | 43.17 | 33.41 | 9.10 | 20.69 | 33.41 |
| A fall | B&CI | S fall | 32.91 | 16.30 | 25.02 | 29.69 | 8.30 | 20.19 | 29.69 |
| B rise | !A&!CI | S rise | 54.03 | 28.03 | 38.74 | 31.09 | 7.90 | 15.86 | 31.09 |
| B fall | !A&!CI | S fall | 24.03 | 15.91 | 22.56 | 19.72 | 8.92 | 18.03 | 19.72 |
| B rise | !A&CI | S fall, CO rise | 54.63 | 37.99 | 42.02 | 31.87 | 17.33 | 19.66 | 31.87 |
| B fall | !A&CI | S rise, CO fall | 69.00 | 51.61 | 56.18 | 38.12 | 17.83 | 23.92 | 38.12 |
| B rise | A&!CI | S fall, CO rise | 73.42 | 38.55 | 49.68 | 47.67 | 17.67 | 27.34 | 47.67 |
| B fall | A&!CI | S rise, CO fall | 80.41 | 50.40 | 58.18 | 46.76 | 16.65 | 25.99 | 46.76 |
| B rise | A&CI | S rise | 56.46 | 29.04 | 44.23 | 33.17 | 9.02 | 21.39 | 33.17 |
| B fall | A&CI | S fall | 34.06 | 14.16 | 23.20 | 30.15 | 7.22 | 18.73 | 30.15 |
| CI rise | !A&!B | S rise | 36.25 | 29.51 | 28.41 | 15.04 | 8.59 | 5.40 | 15.04 |
| CI fall | !A&!B | S fall | 14.58 | 15.00 | 10.71 | 8.46 | 8.62 | 6.40 | 8.46 |
| CI rise | !A&B | S fall, CO rise | 40.76 | 40.51 | 33.03 | 19.69 | 18.67 | 10.66 | 19.69 |
| CI fall | !A&B | S rise, CO fall | 59.32 | 50.00 | 43.08 | 23.51 | 16.72 | 10.91 | 23.51 |
| CI rise | A&!B | S fall, CO rise | 40.76 | 39.83 | 33.03 | 19.69 | 18.30 | 10.66 | 19.69 |
| CI fall | A&!B | S rise, CO fall | 59.32 | 50.26 | 43.08 | 23.50 | 16.90 | 10.91 | 23.50 |
| CI rise | A&B | S rise | 35.16 | 30.78 | 28.41 | 14.25 | 9.80 | 5.39 | 14.25 |
| CI fall | A&B | S fall | 15.21 | 12.27 | 10.70 | 8.88 | 5.95 | 6.39 | 8.88 |
| mean of the 24 edges | | | 49.65 | 33.33 | 37.61 | 28.65 | 12.90 | 17.14 | |

### Static current, at the operating point of each input state

| A B CI | odax_fapn_1 I(VDD) pA | kit-built I(VDD) pA | odax_fapn_1 leakage pW | kit-built leakage pW | Liberty leakage pW |
|---|---|---|---|---|---|
| 0 0 0 | 2558.8 | 2313.2 | 2763.5 | 2498.3 | 2763.5 |
| 0 0 1 | 2620.4 | 2407.1 | 2910.3 | 2607.1 | 2910.2 |
| 0 1 0 | 2693.6 | 2612.7 | 2916.2 | 2828.4 | 2916.2 |
| 0 1 1 | 2781.7 | 3366.6 | 3018.6 | 3654.7 | 3018.6 |
| 1 0 0 | 2584.2 | 2734.6 | 2794.7 | 2960.6 | 2794.7 |
| 1 0 1 | 2672.3 | 3488.5 | 2897.1 | 3786.9 | 2897.1 |
| 1 1 0 | 2394.8 | 3101.7 | 2600.7 | 3372.3 | 2600.7 |
| 1 1 1 | 2317.5 | 3107.5 | 2527.8 | 3386.0 | 2527.8 |
| mean | 2577.9 | 2891.5 | 2803.6 | 3136.8 | 2803.6 |

### Static current per input state and temperature (pA), slow models, 1.08 V

Current out of the VDD source at the operating point; inputs held by ideal sources, outputs open.

| A B CI | -40 C odax_fapn_1 | -40 C odax_fa_1 | -40 C kit-built | 27 C odax_fapn_1 | 27 C odax_fa_1 | 27 C kit-built | 125 C odax_fapn_1 | 125 C odax_fa_1 | 125 C kit-built | 150 C odax_fapn_1 | 150 C odax_fa_1 | 150 C kit-built |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 0 0 | 19.1 | 23.3 | 38.2 | 44.0 | 41.9 | 70.2 | 2558.8 | 1248.2 | 2313.2 | 7905.3 | 3711.0 | 7017.0 |
| 0 0 1 | 16.7 | 20.2 | 31.6 | 40.0 | 38.5 | 61.2 | 2620.4 | 1423.0 | 2407.1 | 8260.0 | 4296.7 | 7269.6 |
| 0 1 0 | 18.3 | 16.6 | 26.3 | 42.0 | 32.9 | 53.7 | 2693.6 | 1502.1 | 2612.7 | 8667.4 | 4795.9 | 8160.9 |
| 0 1 1 | 15.3 | 13.2 | 18.5 | 39.1 | 28.0 | 44.7 | 2781.7 | 1392.1 | 3366.6 | 8836.0 | 4237.0 | 11220.3 |
| 1 0 0 | 20.1 | 14.9 | 24.1 | 44.9 | 30.4 | 50.1 | 2584.2 | 1630.2 | 2734.6 | 8080.1 | 5401.2 | 8839.7 |
| 1 0 1 | 17.1 | 9.6 | 16.2 | 42.0 | 24.0 | 41.1 | 2672.3 | 1490.1 | 3488.5 | 8248.7 | 4782.7 | 11899.1 |
| 1 1 0 | 15.4 | 9.7 | 23.8 | 37.9 | 22.8 | 52.0 | 2394.8 | 1600.7 | 3101.7 | 7336.3 | 5231.2 | 10067.2 |
| 1 1 1 | 13.1 | 4.9 | 17.2 | 33.1 | 15.3 | 42.5 | 2317.5 | 1660.6 | 3107.5 | 7310.9 | 5688.3 | 10081.4 |
| greatest (state) | 20.1 (100) | 23.3 (000) | 38.2 (000) | 44.9 (100) | 41.9 (000) | 70.2 (000) | 2781.7 (011) | 1660.6 (111) | 3488.5 (101) | 8836.0 (011) | 5688.3 (111) | 11899.1 (101) |
| mean | 16.9 | 14.0 | 24.5 | 40.4 | 29.2 | 51.9 | 2577.9 | 1493.4 | 2891.5 | 8080.6 | 4768.0 | 9319.4 |

## Not in this datasheet

- The fast corner: not characterised yet (on the unmet list).
- Input capacitance: not given here; the Liberty has the cell's.
- The kit-built equivalent's wiring between its cells: not extracted (the kit's SPICE
  netlists carry no parasitics, and no layout of the equivalent is drawn), while odax_fapn_1's
  netlist holds its own wiring.
- Static current per temperature at temperatures other than the corner's own is not compared
  with a Liberty file (none is written for them).
- odax_fa_1's area, transistors and delays: in its own datasheet (docs/odax_fa_1.md); here it
  stands beside odax_fapn_1 in energy per transition and static current only.
