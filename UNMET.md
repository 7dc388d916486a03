# What is not met

The one list of what odax does not meet yet: every cell, corner, view, block,
fault and figure of the odax product requirements that is not built or not
met, each with its reason. A failing test case that is kept in the suite is
listed here as `test: NAME`; the test runner counts it as a listed miss, not
as a failure. No release is cut while this list holds a row.

## Cells not built (odax product requirements, section 2)
odax_ha_1, odax_fa_1, odax_fapn_1, odax_xor3_1 and odax_csmx_1 (the first
five) are drawn. Reason for all below: the cells are drawn one issue at a
time, each through every sign-off step.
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

- test: temps.odax_fapn_1.slow.-40
  The functional check of odax_fapn_1 at the slow corner and -40 C stops:
  ngspice "Timestep too small" at 200 ns, node a_1405_142.t0 (CI of
  5662b0f, `CI=true HOME=$(mktemp -d) bash .ci/run` on a clean clone;
  `tclsh bin/odax.tcl func odax_fapn_1 -corner slow -temp -40` gives the
  same).  It began with the netlist in which each capacitance is counted
  once (about half of the capacitance of before on each net).  Tried in
  the func deck: gmin 1e-15 (still stops), Gear integration (this run
  ends, the typ run at -40 C then stops the same way), reltol 1e-4 (this
  run ends; not tried on the others).  The deck is unchanged; every other
  cell, corner and temperature passes.

## Blocks (section 5)
- csla4 (4-bit carry-select adder with a binary-to-excess-1 converter, plus
  an 8-bit ripple adder): not built; the stand-in block `spine` goes through
  the flow instead: a registered 4-bit adder of odax_ha_1 (its sum also
  taken by four odax_xor3_1), the 8-bit ripple adder of odax_fa_1, a 4-bit
  ripple adder of odax_fapn_1 and two odax_csmx_1 that choose between the
  sums of the odax_ha_1 and odax_fapn_1 adders by the carry-in, with
  sg13g2_dfrbp_1 registers. csla4 is built in its own issue, with the fast
  corner.
- The odax_fapn_1 ripple in spine is 4 bits, not 8: with eight bits the
  slow corner's setup slack was -0.041 ns at the 5.0 ns clock of the
  specification (a `block spine` run on 25c7cd9 with the 8-bit RTL; each
  odax_fapn_1 CI -> CO stage takes about 0.48 ns there).
- The SPEF of each corner_rc pair in the specification is compared with the
  file that the OpenSTA script reads, not with what the flow wrote: the
  ORFS logs do not name the file that OpenRCX writes (always
  `6_final.spef`), so there is nothing there to compare it with.
- `ADDITIONAL_FAST_LIBS` in a block's config.mk fails the comparison until
  the specification pairs the fast corner with an RC set (the fast corner
  is not characterised yet, see above).

## Independent comparison of Liberty entries (developers' guide, rule 5)
- Swaps of two figures that lie less than twice the bench's tolerance
  apart (2 rel / (1 - rel): spec/odax.tcl, tolerances) may pass.
  tests/test_60_indep.tcl plants, on each drawn cell at typ and slow, the
  closest pair of each kind that lies further apart; these lie closer
  (figures of the Liberty files that `char` wrote from the netlists with
  each capacitance counted once, on the working tree after cfed786, at the
  report point):
  - cell_rise against cell_fall of a timing group (10.5 % with resim_rel
    5 %): no timing group of odax_csmx_1 has them further apart (at most
    about 9.9 % at typ), so its cases fail (below).
  - rise_capacitance against fall_capacitance (1.21 % with indep_cap_rel
    0.6 %): no pin of odax_xor3_1 (at most pin B, 1.16 % at typ and 1.13 %
    at slow) or of odax_csmx_1 (at most pin S, 1.05 % at both corners)
    lies further apart, so these cells' cases fail; nor do odax_ha_1's pin
    A (0.79 %), odax_fa_1's pins B and CI (0.78 and 1.01 %) and
    odax_fapn_1's pin A (0.75 %).
  - the two ends of a capacitance range (3.87 % with indep_cap_range_rel
    1.9 %): odax_fa_1's pin A ranges (2.5 to 3.4 % wide) are not planted;
    the plant is made on each cell's narrowest range that is wider.
  - rise_power against fall_power of an internal_power group (2.02 % with
    indep_energy_rel 1 %): odax_ha_1's S and CO from A (1.23 % at typ,
    0.92 % at slow); odax_fa_1's S from CI when !A&!B (0.77 %, 0.39 %);
    odax_fapn_1's S and CO from B when A&!CI and from A when B&!CI (0.42
    to 0.45 % at typ, 1.91 % at slow); odax_xor3_1's X from A when !B&C
    (0.07 %, 0.38 %) and from B when A&C (1.28 %, 1.74 %); odax_csmx_1's X
    from D0 when D1&!S at typ (0.00801917 against 0.00818445 pJ, 2.02 %;
    the Liberty files of 79971d4, whose groups of odax_csmx_1 name the
    side inputs alone, hold the same figures).
  - the leakage of two input states (0.1 % with indep_leak_rel 0.05 %,
    which leaves room for solver settings above the bench's agreement
    within 0.0022 %): odax_fa_1 !A&!B&CI 424.845 and !A&B&CI 425.133 pW
    at typ (0.068 %), !A&B&!CI 1634.5 and A&!B&CI 1633.91 pW at slow
    (0.036 %); odax_fapn_1 at typ !A&B&!CI 575.388 against A&B&CI 575.354
    and A&!B&!CI 575.939 pW (0.006 and 0.096 %), !A&B&CI 609.995 and
    A&!B&CI 610.546 pW (0.090 %); odax_xor3_1 at slow !A&!B&C 1647.44 and
    A&!B&!C 1647.1 pW (0.021 %), A&!B&C 1961.05 and A&B&C 1959.53 pW
    (0.078 %); odax_csmx_1, twelve pairs at each corner equal to the
    printed digits (states that differ by D0 and C0 taken for each other,
    or D1 and C1; a swap of those leaves the file as it was).
- test: indep.planted_delays_swapped_typ.odax_csmx_1
- test: indep.planted_delays_swapped_slow.odax_csmx_1
  (the cell_rise against cell_fall cases of odax_csmx_1, above: since its
  netlist counts each capacitance once its rise and fall delays lie
  within 10.5 % of each other in every timing group).
- test: indep.planted_caps_rise_fall_swapped_typ.odax_xor3_1
- test: indep.planted_caps_rise_fall_swapped_slow.odax_xor3_1
- test: indep.planted_caps_rise_fall_swapped_typ.odax_csmx_1
- test: indep.planted_caps_rise_fall_swapped_slow.odax_csmx_1
  (the rise_capacitance against fall_capacitance cases of the two cells
  whose pins all lie closer, above).
- Entries of the comparison at the report point that fail, each listed
  alone; the case indep.point_<corner>.<cell> judges every other entry of
  the cell and fails on any of them.
  - test: indep.entry_typ.odax_fapn_1.CI.capacitance
  - test: indep.entry_typ.odax_fapn_1.CI.fall_capacitance
  - test: indep.entry_typ.odax_fapn_1.CI.fall_capacitance_range_greatest
  - test: indep.entry_slow.odax_fapn_1.CI.capacitance
  - test: indep.entry_slow.odax_fapn_1.CI.fall_capacitance
  - test: indep.entry_slow.odax_fapn_1.CI.fall_capacitance_range_greatest
  odax_fapn_1's CI capacitance in the Liberty is not what the independent
  bench measures at the report point (`tclsh tests/run.tcl test_60_indep`
  on the working tree after cfed786): at typ, capacitance 0.0133753 pF
  against 0.0121963 (9.7 %), fall_capacitance 0.0157264 against 0.0133939
  (17.4 %), the greatest of fall_capacitance_range 0.0326029 against
  0.0157592 (107 %); at slow 6.3 %, 11.4 % and 72 %.  The two do not
  measure the same thing here: the Liberty takes the mean and the
  extremes over every slew and load of the table, the bench the mean and
  extremes over the input states at the report point, and CI's charge on
  a falling edge varies from 0.0108 to 0.0326 pF over the table at typ
  (its rising edge from 0.0107 to 0.0113).  CI is the one input of the
  cell that drives a diffusion (MN13's source, whose drain GC MP10 holds
  at VDD until COB rises), which may make its charge depend on the edge's
  length; no run has separated that part.  What would settle it: the bench
  taking its extremes over the table's corner points, or a Liberty figure
  defined at one point.
  - test: indep.entry_slow.odax_ha_1.A.fall_capacitance_range_greatest
  odax_ha_1's pin A at slow: the greatest of fall_capacitance_range is
  0.00552617 pF against the bench's 0.00541147 (2.12 %, with
  indep_cap_range_rel 1.9 %), in the same run.  The range's greatest is
  the default mode's figure at the table's fastest slew and greatest
  load, where the default mode's input charge stands out from its
  neighbours (char.reference_mode_agrees.capacitance, below).
- "min for max" of a timing table: every arc of the drawn cells holds one
  input state in which its input switches its output, so the Liberty has no
  merged arc; the greatest-delay and greatest-transition rules are tested
  on a planted merged arc of each drawn cell instead.

## Static current (odax product requirements, section 4)
- The step judges the current out of VDD only: a current that an input's
  driver alone carries to VSS through a pass transistor (an input held
  high onto a node that an NMOS holds low) is in its report's Iin column
  but not judged.

## Extraction (odax product requirements, section 4)
- The calibration of the extraction and characterisation chain on kit
  cells against the kit's own Liberty (`docs/calibration.md`): not built,
  and there is no `docs/calibration.md`.  What is built of that sentence:
  the netlist with parasitics counts each capacitance once (`views`
  assembles it, README "The netlist with parasitics"), and `odax.tcl pex`
  checks each named signal net against Magic's coupled extraction and
  against klayout-pex, within the band of Magic against klayout-pex
  measured on eleven kit cells (`pex -kit`).  No step extracts kit cells
  by the `views` recipe and characterises them with `char`'s bench
  against the kit's Liberty tables, so how far the chain's delays,
  transitions and capacitances lie from the kit's own figures is not
  measured (the input-capacitance note below is the one such figure).
  Until this is done the odax Liberty files and the kit's are not known
  to be comparable.

## Characterisation
- Input edges that switch no output (odax_csmx_1's D0 and C0 while S is
  high, D1 and C1 while S is low, S while D0 equals D1 and C0 equals C1)
  are simulated at every table slew with the outputs at the report load:
  their energy is the input pin's internal_power (when: the pin's side
  inputs, the other inputs of the outputs whose function reads it; the
  rest held low) and their charge is in the pin's capacitance.  Not written: the kit's
  extra internal_power group without a `when`.  The datasheet (report
  step) does not list their energy.
- test: char.reference_mode_agrees
- test: char.reference_mode_agrees.capacitance
  The reference mode now runs on the specification's fixed sample of table
  points (`ref_sample`: the table's four corners and the report point) and
  is compared figure by figure with the default mode's figures at those
  points.  At the corner of the least slew and the greatest load (0.0186
  ns, 0.3 pF) the default mode's input capacitance on a falling edge lies
  up to 1.9 times the specification's Liberty tolerance (the larger of 1 %
  and 0.00005 pF) off the reference mode's: in a test run (`tclsh
  tests/run.tcl`, 8 CPUs) of the tree committed as 79971d4, 2 figures at
  typ (odax_ha_1 A when !B, B when !A) and 9 at slow (odax_ha_1 2,
  odax_fa_1 2, odax_fapn_1 1, odax_xor3_1 4), e.g. odax_ha_1 B when !A at
  typ 0.0060885 pF (reference) against 0.0059723 (default), odax_fa_1 CI
  when A&B at slow 0.0108461 against 0.0106732.  The CI run of ee5dfba
  had 13 at typ and 3 at slow, 9 of them odax_csmx_1's
  under its former when groups.  Every delay, transition and leakage
  figure of the sample agreed.  The default mode's figure there stands
  out from its own neighbours along the load axis, the reference's
  follows them; the greatest end of odax_ha_1 pin A's committed
  fall_capacitance_range at typ (0.00572148 pF) is one such figure.  Before the sampled comparison the test compared the
  Liberty's means and ranges only, which took these figures in without a
  fault.  What would settle it: a default-mode step rule that holds the
  input's charge at the fastest edge under the greatest load (not tried;
  the default mode's settings are unchanged).
- test: char.reference_mode_agrees.energy
  Since the netlists count each capacitance once, the default mode's
  internal energy at the same table corner (0.0186 ns, 0.3 pF) lies off
  the reference mode's by more than the Liberty tolerance (1 %) in 5
  figures at slow and none at typ (the test run of 79971d4's tree above):
  odax_fa_1 S from A when B&CI falling 0.0087529 pJ against 0.0088670
  (1.3 %), odax_fapn_1 S from CI when A&B rising 0.0145119 against
  0.0143484 (1.1 %), odax_csmx_1 X from D0 when D1&!S rising 0.0069009
  against 0.0068309 (1.0 %), X from D1 when D0&S rising 0.0067923
  against 0.0067200 (1.1 %) and CO from C1 when C0&S rising 0.0067965
  against 0.0067253 (1.1 %); a CI run of 64829cb had 16 at
  slow.  Every delay, transition and
  leakage figure of the sample agreed.  The same default-mode step rule
  at that corner is behind the capacitance miss above; what would settle
  both: a default-mode step rule that holds the input's charge and the
  supply's charge at the fastest edge under the greatest load (not tried
  here; the default mode's settings are unchanged).
- The Liberty writer's fault of the checker's case c-libmaxcap run
  through `char` itself (libcheck.fixture_writer_stopped_by_char) runs on
  odax_ha_1 alone, on a 3 x 3 grid: with all five drawn cells the same
  run took 298 s of user CPU time (`tclsh bin/odax.tcl char -corner typ
  -jobs 8` on a copy of 947dd42's tree with that grid; it failed before
  installing, naming every cell's output pins), more than the CI time
  on 2 CPUs leaves.  The check that `char` runs before it installs a file
  is libcheck's Liberty reading, which tests/test_42_libcheck.tcl plants
  on every pin of every drawn cell at typ and slow, and the patch's
  committed files fail libcheck on all nine output pins.
- Input capacitance is the charge the input's source gives over the whole
  edge; the kit's figures for sg13g2_inv_1 are 23 % below what this method
  gives on the kit's own netlist, so odax and kit capacitances may not be
  comparable (build/bench/kit_calibration.rpt, written by test_60_indep).

## CI time on 2 CPUs (developers' guide, "How work is done")
- Pinned to 2 CPUs, CI ends within 60 minutes only with nothing else
  running on the machine, and then with 4 minutes to spare: `CI=true
  HOME=$(mktemp -d) /usr/bin/time -v taskset -c 0,1 bash .ci/run` on a
  clean clone of bbeb7ab, the other six CPUs idle, took 53 min 5 s (1004
  passed, 0 failed; 6093 s of user and 230 s of system CPU time), where
  .ci/run's guard stops the test run at 57 minutes.  With the other CPUs
  busy it does not end within 60 minutes: on commit 5b401e1 (the same
  work but for the block's DRC, made cheaper since), two clean clones at
  once, the one pinned to CPUs 0 and 1 was
  stopped after 57 min 2 s ("test run timed out", "0 passed, 1 failed";
  391 cases had passed, none had failed; the bench, func, block, pex and
  contact lanes had not ended), 5622 s of user and 214 s of system CPU
  time; the same on CPUs 2-7 beside it passed (1004 passed, 0 failed) in
  31 min 39 s with 9258 s of user and 344 s of system CPU time: with
  every CPU busy the work took about 80 minutes of 2 CPUs.
- Where that work goes, by lane (each lane's test files run alone under
  `/usr/bin/time`, all lanes at once on CPUs 2-7, the tree of 5b401e1
  with the block's DRC as in 3c4ae6d; user + system seconds): char 3737
  (char.regenerated_within_tolerance 3621: the default mode at typ and
  slow on every drawn cell and the reference mode on the specification's
  sample of table points), check 1793 (the 71 `check -only lvs` runs of
  damaged copies 888, in each the kit's KLayout LVS about 6 s of one CPU,
  of which about 2.7 s is KLayout starting; the grouped kit DRC of the
  damaged copies' pack 450; the real cells 329), bench 1704 (the
  whole-table runs of each cell's resim_arc at typ and slow about 1290),
  block 630, func 506, pex 220, report 190, contact 60.
- The CPU time of the same work varies between runs on this machine:
  47fd862, which had more of it, took 5857 s of CPU time on a run before
  the machine's restart today (8 CPUs, 15 min 11 s, 1004 passed), and one
  fixed ngspice deck took 6.2 to 9.1 s of CPU time in runs minutes apart.
- 1ffc01b (the Liberty check of libcheck and the LEF's antenna areas,
  direction and use added: about 80 s of CPU in the libcheck lane, and
  about 100 s less in tests/test_35_lef_pins.tcl), `CI=true
  HOME=$(mktemp -d) /usr/bin/time -v bash .ci/run` on a clean clone, all
  8 CPUs, nothing else running: 33 min 58 s, 1046 passed, 0 failed,
  13491 s of user and 387 s of system CPU time.  Its
  char.regenerated_within_tolerance took 5824 s of CPU for the same
  ngspice work that took 3621 s on 5b401e1's tree: on this machine that
  day the same work took about 1.6 times the CPU time.  Not run on 2
  CPUs; at that rate it would not end within 60 minutes.
- Cut: odax_csmx_1's timing and power groups now name only the side
  inputs of their pin (79971d4: its char session 1064 transients a
  corner against 2408, 40 switching input edges against 88); the block's
  kit DRC runs run_drc.py's single-process path (3c4ae6d: 70.8 s of CPU on the spine
  block).  Tried and not kept: the single-process DRC path for the check
  step's packs (76 s of CPU against 252 s on the real cells' pack, but it
  reports items in cell variants, so that an item no longer names the
  cell that holds it: tcl/odax/check.tcl); ngspice's KLU solver
  (`.options klu`: the first 60 transients of odax_ha_1's char session
  at typ, 6 to 9 s of CPU with the default solver, took 753 s of CPU with
  it; a second such run was stopped after 686 s).
- What would close it, not done: about 3000 s of CPU less with every CPU
  busy, and room beyond the 4 minutes with them idle.  What is left
  is the checks' own work: every figure of both committed Liberty files
  regenerated, the reference mode at the specification's sample, the
  bench's whole table of each resim_arc at both corners, every damaged
  copy through LVS and the kit DRC.  Cutting any of them would loosen a
  check, which is not done.
- History: on 2 CPUs, `CI=true HOME=$(mktemp -d) taskset -c 0,1 bash
  .ci/run` took 26 min 29 s with two cells (43d8413) and 50 min 15 s
  with three (77c642f); with four (c21250a) and with five (7f19b5c) it
  was stopped by the guard of .ci/run.  docs/ci-time.md has the time of
  each gate against the number of cells, measured on copies of odax_ha_1
  at commit 5a89ab5.
- Two test cases failed in the 8-CPU test-suite run of `make ci-scale` at
  commit 5a89ab5 (342 passed, 2 failed; docs/ci-time.md) and their names
  were not kept: the script deleted its work folder with the log. Two more
  runs of the same commit passed every case (`CI=true HOME=$(mktemp -d) bash
  .ci/run` on a clean clone, 344 passed; `taskset -c 0-7 tclsh
  tests/run.tcl` in a clone, 344 passed, 423 s). tests/ci_scale.tcl now
  prints each failed case and keeps the suite logs in build/ci-scale/.

## Findings in files outside this repository
- KLayout 0.30.8 (the machine's) stopped with signal 11 inside the kit's
  DRC deck (run_drc.py, rule table sg13g2_maximal) in 3 of about a dozen
  runs of the spine block's DRC with `--density_thr=3` (3 threads in each
  KLayout process); the reruns of the same layout passed. The verdict
  fails on it, so a crash fails CI rather than passing; KLayout's issue
  tracker traces random segfaults in this kit's DRC to colliding threads
  ("iHP DRC causes segfaults randomly"). The block and the check step now
  run one thread a KLayout process (`--density_thr=1`); five block runs in
  a row passed. Whether that ends the crash is not proven.
- The kit's run_drc.py with `--mp=1` fails while merging its reports; the
  check step runs it with `--mp` of 2 or more (the CPUs it is given, at least 2).

## Cell figures
- odax_fa_1 is 18 sites wide, within the 18 that its issue allows but not
  the 16 it aimed at: its diffusion columns need 8.24 um (17.2 sites) with
  the channel routing drawn (two Metal1 tracks between the strips and a
  run under the NMOS contacts for CI; magic/draw_odax_fa_1.tcl).
- odax_fa_1's carry path is slower than its kit-built equivalent's:
  at typ, the report slew and load, CI -> CO takes 0.2846 ns at worst
  against 0.1907 ns, and CI -> S 0.3476 ns against 0.2345 ns
  (docs/odax_fa_1.md, `tclsh bin/odax.tcl report odax_fa_1` on the tree
  of 3d6169a); A and B to S and CO are faster. An 8-bit ripple of
  odax_fa_1 goes through CI -> CO seven times.

- odax_fapn_1 is slower, larger and uses more energy per transition than
  odax_fa_1 and than its kit-built equivalent (docs/odax_fapn_1.md, made
  by `tclsh bin/odax.tcl report odax_fapn_1` on the tree of 3d6169a): at
  typ, the report slew and load, its greatest delay is 0.5221 ns (A -> S,
  rise) against the kit-built 0.3875 ns; its mean energy drawn from VDD
  over the 24 input edges is 62.33 fJ against 41.31 fJ (odax_fa_1) and
  46.74 fJ (kit-built); its area is 54.43 um2 (30 sites) against 52.62 um2
  of the kit-built cells side by side, unrouted.  Its carry path CI -> CO
  takes 0.2351 ns at worst against the kit-built 0.1907 ns.  The lead
  paper's low-power claim is not reproduced at 1.2 V with this schematic:
  P, PN and G come from odax_ha_1's static structure (12 more devices than
  the first schematic's transmission-gate XOR, cells/odax_fapn_1/
  layout-plan.md) and every path from A or B goes through it.

- odax_xor3_1 is 16 sites wide, as wide as its kit-built equivalent (two
  sg13g2_xor2_1) and not the 11 sites its issue aims at: its two stages
  take 13 columns each (sharing one) and its output inverter four more
  (magic/draw_odax_xor3_1.tcl).  It is slower from A and B than the
  kit-built equivalent and draws more energy (docs/odax_xor3_1.md, `tclsh
  bin/odax.tcl report odax_xor3_1` on the tree of 3d6169a): at typ, the
  report slew and load, A -> X 0.3765 ns at worst against 0.3650 ns,
  B -> X 0.3678 against 0.3636; C -> X is faster (0.2257 against
  0.2345); mean energy drawn from VDD over its 24 input edges 35.11 fJ
  against 29.72 fJ.

- odax_csmx_1 is slower than its kit-built equivalent (two sg13g2_mux2_1),
  on 14 sites against 20, and draws a little less energy
  (docs/odax_csmx_1.md, `tclsh bin/odax.tcl report odax_csmx_1` on the
  tree of 79971d4): at typ, the report slew and load, its greatest delay
  is 0.2698 ns (S -> X and S -> CO, fall) against 0.2344 ns, D0 -> X
  0.2209 against 0.1984 ns; mean energy drawn from VDD over its 40
  switching input edges (each state of the input's side inputs, the rest
  held low) 34.05 fJ against 34.70 fJ.  Its tristate devices
  (NMOS 0.64, PMOS 0.77 um) are narrower than the kit's (0.74, 1.00 um):
  the row heights that leave two poly-contact levels in the channel
  (magic/draw_odax_csmx_1.tcl); the select inverter is shared by both
  halves.  No sizing run was made.

## Row template (odax product requirements, section 3)
- Pins on Metal1: odax_fapn_1's CI pin is on Metal1 and Metal2 in
  lef/odax_fapn_1.lef (the specification's pin_layers names it; every
  other pin of the five drawn cells is on Metal1 alone, and the LEF pin
  gate fails any other pin shape off Metal1).  Why: the cell routes CI on
  Metal2 between its three blocks (cells/odax_fapn_1/layout-plan.md), and
  every Metal1 piece of CI lies under that Metal2 or its Via1.  With the
  Metal2 moved into OBS the router found no access point to the pin:
  `tclsh bin/odax.tcl block spine` on the tree of a1061de
  stopped in global routing with DRT-0073 "No access point" on the CI pin
  of each odax_fapn_1.  The router's view: CI may be reached on Metal2
  anywhere along its 6.9 um run across the cell (RECT 4.915 2.100 11.805
  2.300 and six more), and those Metal2 tracks over the cell are not
  free.  What would close it: a layout of odax_fapn_1 with a Metal1 piece
  of CI clear of its Metal2, then the Metal2 as an obstruction.

## Views and reports
- The 8-bit ripple of each adder beside the same ripple of its kit-built
  equivalent (odax product requirements, section 4): not in any datasheet
  (docs/odax_fa_1.md, docs/odax_fapn_1.md); the report step does not build
  a ripple.
- Datasheets (section 4): `odax.tcl report <cell>` writes docs/<cell>.md for
  any drawn cell that has its Liberty files (docs/odax_ha_1.md,
  docs/odax_fa_1.md, docs/odax_fapn_1.md, docs/odax_xor3_1.md,
  docs/odax_csmx_1.md). Not in a datasheet: the fast corner (above),
  input capacitance, and the energy of input edges that switch no output
  (odax_csmx_1's; they are in its Liberty). The kit-built equivalent is simulated from the kit's
  SPICE netlists, which carry no wiring parasitics, and no layout of it is
  drawn here, so its figures leave out the wiring that the odax cell's
  extracted netlist holds. Compared with no independent figure: the energy
  drawn from VDD and the current into the VDD pin (both sides), and the
  kit-built side's internal energy and leakage; the kit-built delays only
  where one kit cell drives an output from the cell's inputs (every output
  of odax_ha_1's equivalent; none of odax_fa_1's, whose outputs each come
  through two kit cells).
- A datasheet peer (the specification's datasheet_peer: odax_fa_1 beside
  odax_fapn_1) gives its energy per transition and its static current
  per state beside the cell's; its area, transistor count and delays are
  not repeated (its own datasheet has them).  Of the peer's energies,
  those of input A's edges are compared with the independent bench; those
  of B and CI are not.
- ORFS platform folder with a map file for adders: not built.
- odax_ha_1's layout labels none of its inner nodes (N1 and XN of its
  CDL), so the specification's inner_nodes names none for it and the
  labels part of its LVS cell gate checks only that each label names a
  port on one net of its own.  Its fault_label_deleted copy deletes the
  label of port CO instead of an inner node's, which the views step
  catches (the ports of the extracted netlist), not the labels check; its
  fault_label_on_supply copy adds an N1 label on the VDD strap.  What
  would close it: N1 and XN labelled in magic/draw_odax_ha_1.tcl and named
  in inner_nodes.
