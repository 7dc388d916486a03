# The spine block: odax_ha_1, odax_fa_1, odax_fapn_1, odax_xor3_1 and odax_csmx_1 routed in a block

`spine` stands in for the product's csla4 block (odax product requirements,
section 5) until that block is built. It holds three registered adders, a
second sum of the first and a select between two of the sums, routed
together:

- a 4-bit adder, s = a + b + ci, each bit made of two odax_ha_1 half adders
  and an OR of their carries (9 input and 5 output register bits);
- an 8-bit ripple-carry adder, {co8, s8} = a8 + b8 + ci8, of eight
  odax_fa_1 full adders, the CO of each bit into the CI of the next (17
  input and 9 output register bits);
- beside it, a 4-bit ripple-carry adder, {co4p, s4p} = a8[3:0] + b8[3:0] +
  ci8, of four odax_fapn_1 full adders (the pseudo-NMOS adder with level
  drivers), the CO of each bit into the CI of the next. It reads the low
  four bits of the odax_fa_1 ripple's a8 and b8 registers and its ci8
  register, and has 5 output register bits of its own;
- on the 4-bit adder's a and b registers, a second sum s3 of four
  odax_xor3_1 three-input XORs, s3[i] = a[i] ^ b[i] ^ c[i], c[i] being that
  adder's carry into bit i (c[0] its ci register, c[i+1] the OR of bit i's
  half-adder carries), with 4 output register bits of its own; s3 equals
  s, the low four bits of a + b + ci;
- a select m of two odax_csmx_1 carry-select muxes (X = S ? D1 : D0, CO =
  S ? C1 : C0), each taking two bits (X the lower, CO the upper): S is the
  4-bit adder's ci register, D0 and C0 that adder's sum bits, D1 and C1
  the odax_fapn_1 ripple's, with 4 output register bits of its own; so
  m = ci ? (a8[3:0] + b8[3:0] + ci8)[3:0] : (a + b + ci)[3:0].

The odax cells are instantiated by name in `blocks/spine/spine.v`; the
registers are inferred and mapped to the kit's sg13g2_dfrbp_1.

Command: `tclsh bin/odax.tcl block spine` (tcl/odax/block.tcl). Before the
flow it checks the block name, the tools (iverilog and vvp among them), the
odax LEF, Liberty (typ, slow), CDL, Verilog and cell GDS of every odax cell
of the specification file's `blocks spine` entry, the testbench, and
compares `constraint.sdc` and `config.mk` with that entry (floorplan, the
exact ADDITIONAL_LEFS and ADDITIONAL_GDS lists, DONT_USE_CELLS). Then, in
build/blocks/spine/:

1. ORFS, ihp-sg13g2 platform, NUM_CORES=3;
2. netlist: the instances of each odax cell in the routed 6_final.v against
   Yosys's count of the RTL, and every flop an sg13g2_dfrbp_1;
3. corner/RC pairs of the specification against the flow logs and the
   OpenSTA script;
4. sim: a gate-level simulation of the routed 6_final.v (below);
5. the kit's run_drc.py (`--no_density`) on the merged 6_final.gds;
6. the kit's run_lvs.py (`--run_mode=deep`) against a CDL written by
   OpenROAD's write_cdl from 6_final.odb with the kit and odax CDL prepended;
7. OpenSTA at typ and slow with the block's SDC and 6_final.spef.

Each verdict is read from the tool's own output and written to
build/blocks/spine/block.rpt; the block passes only when all six pass.

## The gate-level simulation

Icarus Verilog (`iverilog -g2005 -Ttyp`, then `vvp`) compiles the routed
6_final.v with verilog/odax.v and the kit's
`libs.ref/sg13g2_stdcell/verilog/` models (sg13g2_stdcell.v,
sg13g2_udp.v) and the testbench `blocks/spine/spine_tb.v`. The testbench
lives beside the RTL because the product command reads it on every run, as
it reads the RTL and the SDC; tests/cases holds only the tests' planted
inputs (a short testbench, a testbench without the compare of the
odax_fa_1 ripple's sum, a simulator log of a passing run).

The vectors are the specification's: a fixed list of 24 (0+0+0; ff+00+1
and 00+ff+1, a full ripple from ci; ff+ff+1 and ff+ff+0; 80+80+0; 7f+01+0;
01+ff+0 and ff+01+0; the alternating patterns aa/55 with and without ci; a
generate at each bit alone; 0f+f1+0), each with a 4-bit vector of its own,
and 200 more drawn with the Park-Miller generator (C++'s minstd_rand) from
seed 20261217. block.tcl writes them to sim/vectors.txt; the testbench
holds reset for two cycles and reads the outputs (all must be 0), then
drives one vector per cycle through the input registers and reads the
output registers two rising edges later. It prints one line per vector
with the inputs and the outputs as the simulator shows them (s3, then m,
last), its own compare, and its counts (one for each adder, one for s3 and
one for m). The verdict (odax::block::sim_verdict) recomputes a8+b8+ci8,
a+b+ci, a8[3:0]+b8[3:0]+ci8, the low four bits of a+b+ci (for s3) and the
low four bits of a8[3:0]+b8[3:0]+ci8 when ci is 1, of a+b+ci when ci is 0
(for m) for every line itself and asks for: every listed vector once and
in order, its own inputs, no x or z, each output as wide as its port, no
mismatch, all eight outputs 0 after reset, the testbench's five counts
equal to the number of vectors listed, and the end line. The fixed list
gives the odax_fapn_1 ripple, on the low four bits, a full ripple from ci8
(f+0+1), a ripple from bit 0 to its carry-out (f+1+0), all-generate and a
generate at each of its bits alone.

The select's S is the ci register. The fixed list has ci 0 in 14 vectors
and 1 in 10, but the two sums it selects between differ in only four of
them: bit 3 of 7f+01+0 (vector 6, a+b+ci = 7+1+0), with S 0, and
10+10+0, 20+20+0 and 40+40+0 (vectors 20 to 22, with a+b+ci = 3+3+1,
6+6+1 and c+c+1 against a low-bit sum of 0), with S 1. It is the draw
(92 vectors with ci 0, 108 with ci 1) that gives each of the four bits of
m, with S 0 and with S 1, inputs that differ with either value on the
selected one: 19 to 32 of the 224 vectors for each of those 16 cases,
counted by tests/test_70_block.tcl (block.sim_vectors_listed asks for at
least one of each).
A compile error or any compile message other than the kit models'
"ifnone with an edge-sensitive path is not supported", a non-zero exit, a
missing netlist or a time-out (300 s guard) fails.

The simulation is functional: without `-gspecify` the models' specify
delays are not applied and every cell switches in zero time. Timing is the
OpenSTA step's.

tests/test_70_block.tcl plants, on copies of the routed netlist: S and CO
of one odax_fa_1 swapped; the A nets of two odax_fa_1 swapped; one
odax_fa_1 replaced by an odax_ha_1 (CI left open); S and CO of one
odax_ha_1 swapped; the same three for odax_fapn_1 (S and CO of one
swapped, the A nets of two swapped, one replaced by an odax_ha_1); and for
odax_xor3_1 the A nets of two swapped, the C nets of two swapped and the X
nets of two swapped; and for odax_csmx_1 D0 and D1 of one swapped, X and
CO of one swapped and the C1 nets of the two swapped. Each must fail with
mismatches in its own part and none in the others, except where a part
reads another's: the select m passes on the 4-bit adder's sum (ci 0) and
the odax_fapn_1 ripple's (ci 1), so the three odax_fapn_1 edits must fail
in that ripple and in m, and the odax_ha_1 swap, which puts a wrong carry
on the chain that the odax_xor3_1 read as well, in the 4-bit sum, s3 and
m, and in neither ripple. A
netlist cut in half, an empty one, one with an unknown cell and a missing
one must fail; a testbench that stops one vector early must fail; a
testbench that never compares the odax_fa_1 ripple's sum must still fail
on the swapped netlist (from the verdict's own sums) and pass on the routed
one. The per-cell checks (instances kept by the flow, the netlist verdict
with each cell one off and absent, a missing LEF or GDS, config.mk's
DONT_USE_CELLS, ADDITIONAL_LEFS and ADDITIONAL_GDS) run for each odax cell
of the specification's `odax_cells` with its own count: 8 odax_ha_1, 8
odax_fa_1, 4 odax_fapn_1, 4 odax_xor3_1, 2 odax_csmx_1.

## Floorplan

Die 125 x 125 um, core 20.16 22.68 105.12 105.84 (84.96 x 83.16 um, 177
sites by 22 rows), place density 0.60. The cell area of a Yosys 0.69
mapping of spine.v (`synth -top spine -flatten`, `dfflibmap` without the
sg13g2_dfrbpq cells and `abc`, both with the kit's typ Liberty, then
`stat -liberty` with the kit's and the odax typ Liberty; the command is in
the specification file's `blocks` comment), run again with the two
odax_csmx_1 on the working tree of ab59b04 with odax_csmx_1 added, is 3631
um^2: 53 sg13g2_dfrbp_1, 4 sg13g2_or2_1, 8 odax_ha_1 (5.28 x 3.78 um), 8
odax_fa_1 (8.64 x 3.78 um), 4 odax_fapn_1 (14.40 x 3.78 um), 4 odax_xor3_1
(7.68 x 3.78 um) and 2 odax_csmx_1 (6.72 x 3.78 um), 51 % of the core,
under the place density, so the core was kept (before the odax_csmx_1:
3369 um^2, 49 sg13g2_dfrbp_1, 48 %; before the odax_xor3_1: 3043 um^2, 45
sg13g2_dfrbp_1, 43 %). The flow's port and resizer buffers take the rest:
the routed block of that tree has a design area of 4211 um^2, 60 % of the
core, as much as the place density (3914 um^2, 55 %, before the
odax_csmx_1), so a further cell in this block may need a larger core. The
core was first sized for an 8-bit odax_fapn_1 ripple (3471 um^2 in the
same mapping, 49 %) and kept when the ripple was made 4 bits.
The core before the odax_fapn_1 ripple (74.40 x 71.82 um) would be 57 %
full before buffering, 3 % (about 160 um^2) under the place density, while
the flow's buffers took 464 um^2 in the run of c39524a (design area 3026
um^2 against 2562 um^2 mapped then). A core between the two was not tried.

## Figures

From the `tclsh bin/odax.tcl block spine` run of tests/test_70_block.tcl
in `CI=true HOME=$(mktemp -d) bash .ci/run` on a clean clone of commit
ee5dfba (8 CPUs, ORFS with NUM_CORES=3); its build/blocks/spine/block.rpt.

| item | value |
|---|---|
| routed cells (6_final.v) | 154: 2 odax_csmx_1, 8 odax_fa_1, 4 odax_fapn_1, 8 odax_ha_1, 4 odax_xor3_1, 53 sg13g2_dfrbp_1, 4 sg13g2_or2_1, 62 sg13g2_buf_1, 9 sg13g2_buf_4; 818 fill cells (6_final.def) |
| odax instances | 8 odax_ha_1, 8 odax_fa_1, 4 odax_fapn_1, 4 odax_xor3_1 and 2 odax_csmx_1 routed, the same in the RTL (Yosys elaboration); 53 sg13g2_dfrbp_1, as many as the RTL's flop bits |
| design area | 4211 um^2, 60 % of the core (die 125 x 125 um) |
| clock | clk, 5.0 ns; input and output delay 1.0 ns; uncertainty 0.10 ns; derate 0.95 early, 1.05 late |
| gate-level simulation | 224 vectors checked on each of the three adders, on s3 and on m (24 fixed, 200 drawn with seed 20261217), 0 mismatches, outputs 0 after reset |
| typ worst setup / hold slack | 2.1906 ns / 0.2540 ns |
| slow worst setup / hold slack | 0.6459 ns / 0.4632 ns |
| kit DRC (no density) | 0 violations |
| kit LVS (deep) | Status PASS, 0 errors |
| times | flow 91 s, simulation 1 s, DRC 42 s, LVS 7 s, STA under 1 s; 141 s in all |

The odax LEFs show each cell's Via1 cuts as obstructions (added by
`bin/odax.tcl views` from the layout, since Magic's LEF writer leaves cut
layers out; klayout/lef_pins.py checks them against the GDS).  Before
they did, a run of this block on the working tree of ab59b04 with
odax_csmx_1 added failed the kit DRC with 3 items on one spot (V1.a twice,
M2.c1 once): the router's Via1 on net c4p[3], where it entered the CI pin
of an odax_fapn_1, overlapped that cell's own Via1 at (11.565, 2.105) to
(11.755, 2.295), which the LEF did not show.

The slowest register-to-register path at slow is still the odax_fa_1
ripple: from the ci8 register through eight odax_fa_1 stages (the CO of
bits 0 to 6, 0.42 to 0.48 ns each, then the S of bit 7, 0.49 ns) into the
s8[7] register (arrival 4.4073 ns, required 5.0533 ns). The report gives
the worst path only; the paths into the m registers were read with an
OpenSTA script (not part of the block command, made here for this page)
that reads the same Liberty, 6_final.v, 6_final.spef and SDC as the
block's sta/sta.tcl and runs `report_checks -to [get_pins {m*/D}]` for
each corner and each of max and min: worst setup slack 2.7802 ns at typ
and 1.6216 ns at slow, from the b8[0] register through the odax_fapn_1
ripple (the CO of bits 0 to 2 and the S of bit 3, arrival 3.2074 ns at
slow) and the CO of the second odax_csmx_1 (0.2238 ns at slow) into the
m[3] register; worst hold slack 0.3342 ns at typ and 0.5948 ns at slow,
from the ci register through the S to CO path of the second odax_csmx_1
into m[3]. The odax_fapn_1 ripple's own slack is not in the block report;
the path above shows its last S at 3.2074 ns at slow, against 4.4072 ns
for the odax_fa_1 ripple's.

Earlier runs of the same command (not the figures above):

- The run on commit 6a33780 with the working-tree changes that added the
  four odax_xor3_1 (before the odax_csmx_1) passed every verdict: 143
  routed cells, design area 3914 um^2 (55 %), typ worst setup / hold slack
  2.1519 / 0.2426 ns, slow 0.5814 / 0.4441 ns, DRC 0, LVS pass; the same
  odax_fa_1 path had arrival 4.4662 ns, required 5.0476 ns. With the same
  kind of OpenSTA script on that run, the s3 paths had a worst setup slack
  of 3.3961 ns at typ and 2.5165 ns at slow (from the b[0] register
  through bit 0's half adders, the three carry ORs and the odax_ha_1
  carries of bits 1 and 2 into the odax_xor3_1 of bit 3, its X 0.2670 ns
  at slow, and the s3[3] register) and a worst hold slack of 0.2757 ns at
  typ and 0.4955 ns at slow (from the ci register through the odax_xor3_1
  of bit 0 into s3[0]).
- Before the odax_xor3_1, the same odax_fa_1 path had 0.6566 ns of slack
  (arrival 4.3881 ns, required 5.0447 ns, CO stages 0.43 to 0.47 ns; the
  run on 25c7cd9 with the working-tree changes that made the odax_fapn_1
  ripple 4 bits). The ripple's RTL is the same in all three; the block is
  placed and routed anew each time, and why its arrival moves was not
  looked into.
- An earlier version of this block had an 8-bit odax_fapn_1 ripple beside
  the odax_fa_1 one. Its run (the tree of 25c7cd9 with that version's
  changes, never committed) passed every verdict but OpenSTA: its
  block.rpt gives a slow-corner worst setup slack of -0.0407 ns, on
  s8p[7], the top sum bit of that ripple, by the notes of the run (CI ->
  CO of odax_fapn_1 about 0.48 ns a stage at slow). The ripple was then
  made 4 bits, as the issue for the cell asks ("a 4-bit ripple adder of it
  beside the odax_fa_1 one"); the clock period and the limits were left as
  they are.

## Limits of this run

- The simulation has no delays (see above); it checks the function of the
  routed netlist, not its timing.
- One RC set: the platform has one (setRC.tcl for the flow's estimates,
  rcx_patterns.rules for OpenRCX), so both OpenSTA corners read the same
  6_final.spef; the slow corner's wires are not derated for temperature.
- OpenSTA reads the kit's Liberty from its libs.ref folder; the flow itself
  optimised with the ORFS platform's copy, an older revision of the same
  library.
- The fast corner is not run (not a CI corner of the specification).
- Fill cells only: decap cells are left out of FILL_CELLS. They were
  reported to give Metal1 spacing (M1.b) errors in the kit DRC; a run of
  the 4-bit block with decaps and kit cells standing in for odax_ha_1
  passed the kit DRC, so that report is not reproduced here.
- KLayout 0.30.8 crashed (signal 11, in a worker thread of the kit deck's
  sg13g2_maximal table) in three runs of the block's DRC made with
  `--mp=3 --density_thr=3` on 17 December 2026, the day of the block's
  figures of commit c39524a: one of the 4-bit block, one inside a
  `tests/run.tcl test_70_block` run of the block with the odax_fa_1
  ripple (before the odax_fapn_1 ripple was added), and
  one in a CI run of commit cf70d3e on 6 CPUs (block.run and
  block.run_drc_zero failed on it). The block's DRC verdict failed on each
  crash, as it should. `--density_thr` sets the thread count of every
  KLayout process of run_drc.py, and the KLayout issue "iHP DRC causes
  segfaults randomly" traces crashes of this kind with the kit's deck to
  threads that collide. The DRC step now runs `--mp=3 --density_thr=1`
  (the tables side by side, one thread each): five runs in a row on that
  block's 6_final.gds passed, 41 to 42 s each against 59 s with 3 threads.
  The figures above were made with `--density_thr=1`.
- csla4 itself is not built (see the unmet list).
