# Spine report: odax_ha_1 beside its kit-built equivalent

Made by `tclsh bin/odax.tcl report odax_ha_1` on the tree of commit 724a3752f564.
It reads, and does not simulate: lef/odax_ha_1.lef (area), cells/odax_ha_1/odax_ha_1.cdl
(transistor count), lib/odax_<corner>.lib (delays and leakage, written by
`tclsh bin/odax.tcl char -corner <corner>` from the Magic netlist with parasitics),
and for the kit-built equivalent (sg13g2_xor2_1 + sg13g2_and2_1) the kit's sg13g2_stdcell
LEF, CDL and Liberty files. The kit-built equivalent's figures are the kit's own
characterisation, not a simulation run here. tests/test_95_report.tcl checks that
the figures below equal the committed files.

## Area and devices

| | odax_ha_1 | sg13g2_xor2_1 + sg13g2_and2_1 |
|---|---|---|
| width x height (um) | 5.28 x 3.78 | 6.24 x 3.78 |
| area (um2) | 19.9584 | 23.5872 |
| sites (0.48 um) | 11 | 13 |
| transistors | 14 | 16 |

## Delays at the typ corner (typ_1p20V_25C), slew 0.0966 ns, load 0.0234 pF

Delay in ns from the Liberty tables at that exact point (50 % to 50 %).
The kit-built S comes from sg13g2_xor2_1 (pin X), CO from sg13g2_and2_1 (pin X).

| arc | when | odax rise | odax fall | kit rise | kit fall |
|---|---|---|---|---|---|
| A -> S | !B | 0.1859 | 0.2133 | 0.2418 | 0.1791 |
| A -> S | B | 0.2513 | 0.2342 | 0.2238 | 0.1764 |
| B -> S | !A | 0.1953 | 0.2154 | 0.2368 | 0.1745 |
| B -> S | A | 0.2534 | 0.2365 | 0.2153 | 0.1761 |
| A -> CO | - | 0.1944 | 0.1852 | 0.1682 | 0.1472 |
| B -> CO | - | 0.1961 | 0.1943 | 0.1714 | 0.155 |

Worst delay per arc (greatest over its when-states and both edges):

| arc | odax_ha_1 | kit-built |
|---|---|---|
| A -> S | 0.2513 (B rise) | 0.2418 (!B rise) |
| B -> S | 0.2534 (A rise) | 0.2368 (!A rise) |
| A -> CO | 0.1944 (- rise) | 0.1682 (- rise) |
| B -> CO | 0.1961 (- rise) | 0.1714 (- rise) |

Leakage per input state (pW; the kit-built figure is the sum of its two cells):

| A B | odax_ha_1 | kit-built |
|---|---|---|
| 0 0 | 244.475 | 313.762 |
| 0 1 | 279.741 | 312.245 |
| 1 0 | 280.297 | 291.878 |
| 1 1 | 298.328 | 371.825 |
| mean | 275.710 | 322.428 |

## Delays at the slow corner (slow_1p08V_125C), slew 0.0966 ns, load 0.0234 pF

Delay in ns from the Liberty tables at that exact point (50 % to 50 %).
The kit-built S comes from sg13g2_xor2_1 (pin X), CO from sg13g2_and2_1 (pin X).

| arc | when | odax rise | odax fall | kit rise | kit fall |
|---|---|---|---|---|---|
| A -> S | !B | 0.2784 | 0.3171 | 0.3621 | 0.2676 |
| A -> S | B | 0.3729 | 0.3541 | 0.3309 | 0.2638 |
| B -> S | !A | 0.2922 | 0.3248 | 0.3563 | 0.2573 |
| B -> S | A | 0.3749 | 0.3610 | 0.3195 | 0.258 |
| A -> CO | - | 0.2868 | 0.2710 | 0.2474 | 0.2153 |
| B -> CO | - | 0.2931 | 0.2836 | 0.2545 | 0.2253 |

Worst delay per arc (greatest over its when-states and both edges):

| arc | odax_ha_1 | kit-built |
|---|---|---|
| A -> S | 0.3729 (B rise) | 0.3621 (!B rise) |
| B -> S | 0.3749 (A rise) | 0.3563 (!A rise) |
| A -> CO | 0.2868 (- rise) | 0.2474 (- rise) |
| B -> CO | 0.2931 (- rise) | 0.2545 (- rise) |

Leakage per input state (pW; the kit-built figure is the sum of its two cells):

| A B | odax_ha_1 | kit-built |
|---|---|---|
| 0 0 | 1176.620 | 1189.065 |
| 0 1 | 1459.680 | 1283.425 |
| 1 0 | 1338.230 | 1417.284 |
| 1 1 | 1264.150 | 2098.243 |
| mean | 1309.670 | 1497.004 |

## Not in this report

Energy per transition and the fast corner are not reported here yet (UNMET.md).
