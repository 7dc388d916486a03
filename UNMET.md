# What is not met

The one list of what odax does not meet yet: every cell, corner, view, block,
fault and figure of the odax product requirements that is not built or not
met, each with its reason. A failing test case that is kept in the suite is
listed here as `test: NAME`; the test runner counts it as a listed miss, not
as a failure. No release is cut while this list holds a row.

## Cells not built (odax product requirements, section 2)
Only odax_ha_1 is drawn. Reason for all below: the spine issue builds one cell
through every sign-off step before any other cell is drawn.
- odax_fa_1 (first five)
- odax_fapn_1 (first five)
- odax_xor3_1 (first five)
- odax_csmx_1 (first five)
- odax_fa_2, odax_fa_4, odax_ha_2, odax_csmx_2, odax_xnor3_1, odax_maj3_1,
  odax_maji3_1, odax_gp_1, odax_fapnx_1 (second group)
- odax_cmp42_1, odax_fa17_1, odax_gdimx_1 (phase 2)

## Corners and temperatures (sections 1 and 4)
- fast corner (1.32 V, -40 C): in the specification file, not characterised
  or checked in CI yet. So the Verilog model's minimum delays are the typ
  Liberty's (the header of verilog/odax.v says so).
- `make temps` (-40, 27, 125 and 150 C on every cell): the functional check
  with the VOL/VOH limits runs in CI at every temperature with the typ and
  slow models (tests/test_55_temps.tcl); the typ Liberty files that
  `make temps` writes for each temperature are not committed and not checked
  in CI: they come with the fast corner's Liberty work (four more char runs
  in CI, about 30 s of one CPU each for odax_ha_1 in the default mode).

## Blocks (section 5)
- csla4 (4-bit carry-select adder with a binary-to-excess-1 converter, plus
  an 8-bit ripple adder): not built; the stand-in block `spine` (odax_ha_1
  only) goes through the flow instead. csla4 needs the full adder and the
  carry-select mux, which are not drawn.
- The SPEF of each corner_rc pair in the specification is compared with the
  file that the OpenSTA script reads, not with what the flow wrote: the
  ORFS logs do not name the file that OpenRCX writes (always
  `6_final.spef`), so there is nothing there to compare it with.
- `ADDITIONAL_FAST_LIBS` in a block's config.mk fails the comparison until
  the specification pairs the fast corner with an RC set (the fast corner
  is not characterised yet, see above).

## Planted faults (section 6)
- level driver pull-up gate tied low (odax_fapn_1): the cell is not drawn.
- XOR/XNOR node H cut in odax_fa_1: the cell is not drawn.
- S and D0 inputs of odax_csmx_1 swapped: the cell is not drawn.

## Damaged copies (section 7)
- two inputs of an asymmetric cell swapped, or an inner node cut: odax_ha_1 is
  symmetric in A and B; the asymmetric cell (odax_csmx_1) is not drawn.

## Independent comparison of Liberty entries (developers' guide, rule 5)
- rise_capacitance against fall_capacitance swapped: not caught. The two
  differ by 1 to 1.4 % on odax_ha_1, inside the bench's 3 % tolerance, so a
  swap cannot be told from agreement; `indep.caps_rise_fall_close` fails once
  the gap grows enough for a swap to be planted.
- the least of pin B's capacitance range put for its greatest: the range is
  about 1.5 % wide, too narrow to be seen; that plant is made on pin A only.
- "min for max" of a timing table: every odax_ha_1 arc holds one input state,
  so the Liberty has no merged arc; the greatest-delay rule is tested on a
  planted merged arc instead.

## Characterisation
- Input edges that switch no output are not simulated: their internal energy
  is not written (the kit's tables leave it out too) and their charge is not
  in the input capacitance. No odax_ha_1 input edge is of this kind; the
  carry-select mux and the majority cells will have such edges.
- Input capacitance is the charge the input's source gives over the whole
  edge; the kit's figures for sg13g2_inv_1 are 23 % below what this method
  gives on the kit's own netlist, so odax and kit capacitances may not be
  comparable (build/bench/kit_calibration.rpt, written by test_60_indep).

## CI time as cells are added (developers' guide, "How work is done")
- Projected CI time for twenty three-input cells (docs/ci-time.md, made by
  `make ci-scale` at commit 5a89ab5): 124 minutes on 2 CPUs and 33 minutes
  on 8 CPUs with every cell's simulation benches side by side; 190 and 139
  minutes as the benches are built today: over the 60-minute budget on 2
  CPUs either way, and on 8 CPUs as built. Reasons: the functional check after extraction, the independent
  bench and the `.op` leakage bench run cell by cell, one ngspice process at
  a time (only `char` runs the sessions of different cells side by side,
  and only `check` groups the DRC of several cells into one kit run); and
  the simulation work of a three-input cell (characterisation at typ and
  slow, about 2.3 minutes of 2 CPUs, six times odax_ha_1's 11.4 s a cell a
  corner; and its benches) is projected at 112 of the 124 minutes on 2
  CPUs. What would close it: the benches run side by side as `char` does
  (needed on 8 CPUs too), and on 2 CPUs about 2.4 times less simulation
  work per cell besides, which none of the step and tolerance settings
  tried on odax_ha_1 reached within the Liberty tolerance.

- Two test cases failed in the 8-CPU test-suite run of `make ci-scale` at
  commit 5a89ab5 (342 passed, 2 failed; docs/ci-time.md) and their names
  were not kept: the script deleted its work folder with the log. Two more
  runs of the same commit passed every case (`CI=true HOME=$(mktemp -d) bash
  .ci/run` on a clean clone, 344 passed; `taskset -c 0-7 tclsh
  tests/run.tcl` in a clone, 344 passed, 423 s). tests/ci_scale.tcl now
  prints each failed case and keeps the suite logs in build/ci-scale/.

## Findings in files outside this repository
- The kit's run_drc.py with `--mp=1` fails while merging its reports; the
  check step runs it with `--mp` of 2 or more (the CPUs it is given, at least 2).

## Views and reports
- Datasheets per cell with energy per transition and static current beside
  the kit-built equivalent (section 4): only docs/spine.md for odax_ha_1, with
  area, transistor count, delays and leakage; no energy per transition.
- ORFS platform folder with a map file for adders: not built.
