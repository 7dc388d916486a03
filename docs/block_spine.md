# The spine block: odax_ha_1 routed in a block

`spine` stands in for the product's csla4 block (odax product requirements,
section 5) until the full adder and the carry-select mux are drawn. It is a
registered 4-bit adder, s = a + b + ci, with each bit made of two odax_ha_1
half adders (instantiated by name in `blocks/spine/spine.v`) and an OR of
their carries; 9 input and 5 output register bits, inferred and mapped to
the kit's sg13g2_dfrbp_1.

Command: `tclsh bin/odax.tcl block spine` (tcl/odax/block.tcl). It checks
the block name, the tools, the odax LEF, Liberty (typ, slow), CDL, Verilog
and cell GDS, and compares `constraint.sdc` and `config.mk` with the
specification file's `blocks` entry; then runs ORFS (ihp-sg13g2 platform,
NUM_CORES=3) in build/blocks/spine/, the kit's run_drc.py (`--no_density`)
on the merged 6_final.gds, the kit's run_lvs.py (`--run_mode=deep`) against
a CDL written by OpenROAD's write_cdl from 6_final.odb with the kit and odax
CDL prepended, and OpenSTA at typ and slow. The verdicts are read from the
tools' reports and written to build/blocks/spine/block.rpt.

## Figures

From the run of `tclsh bin/odax.tcl block spine` that test_70_block made
inside `CI=true bash .ci/run` on a clean clone of commit 8b05d87
(build/blocks/spine/block.rpt of that run):

| item | value |
|---|---|
| routed cells (6_final.v) | 45: 8 odax_ha_1, 14 sg13g2_dfrbp_1, 4 sg13g2_or2_1, 16 sg13g2_buf_1, 3 sg13g2_buf_2; 642 fill cells |
| odax_ha_1 instances | 8 routed, 8 in the RTL (Yosys elaboration) |
| design area | 1076 um^2, 32 % of the 59.52 x 56.70 um core (die 100 x 100 um) |
| clock | clk, 5.0 ns; input and output delay 1.0 ns; uncertainty 0.10 ns; derate 0.95 early, 1.05 late |
| typ worst setup / hold slack | 3.3873 ns / 0.2391 ns |
| slow worst setup / hold slack | 2.6431 ns / 0.4342 ns |
| kit DRC (no density) | 0 violations |
| kit LVS (deep) | Status PASS, 0 errors |
| times | flow 78 s, DRC 55 s, LVS 9 s, STA 1 s (3 cores) |

The slowest register-to-register path at slow is the carry ripple: the
first half adder's S, then four half-adder CO and OR stages, into the co
register.

## Limits of this run

- One RC set: the platform has one (setRC.tcl for the flow's estimates,
  rcx_patterns.rules for OpenRCX), so both OpenSTA corners read the same
  6_final.spef; the slow corner's wires are not derated for temperature.
- OpenSTA reads the kit's Liberty from its libs.ref folder; the flow itself
  optimised with the ORFS platform's copy, an older revision of the same
  library.
- The fast corner is not run (not a CI corner of the specification).
- Fill cells only: decap cells are left out of FILL_CELLS. They were
  reported to give Metal1 spacing (M1.b) errors in the kit DRC; a run of
  this block with decaps and kit cells standing in for odax_ha_1 passed the
  kit DRC, so that report is not reproduced here.
- csla4 itself is not built (see the unmet list).
