# odax

Open datapath cells (adders, three-input XORs, majority gates, carry-select
muxes) for the IHP SG13G2 130 nm open process, drawn by hand in Magic, that
drop into the kit's sg13g2_stdcell rows. Written in Tcl.

Status: five cells go through every sign-off step (layout, views, kit
DRC, LVS, characterisation at the typ and slow corners, functional check
after extraction, independent re-simulation, a datasheet against a
kit-built equivalent, a routed block with a gate-level simulation): `odax_ha_1` (half adder, 11
sites), `odax_fa_1` (the 28-transistor mirror full adder, 18 sites),
`odax_fapn_1` (the lead paper's adder: a pseudo-NMOS carry and a pass-gate
sum, each with a level driver on its weak pull-up; 34 transistors, 30
sites), which the `static` step also checks against the specification's
static-current limits, `odax_xor3_1` (three-input XOR, 22
transistors, 16 sites) and `odax_csmx_1` (carry-select mux, X = S ? D1 :
D0 and CO = S ? C1 : C0 on one select; 24 transistors, 14 sites).
Everything else of the product requirements is on `UNMET.md`.

## The two commands

On a fresh machine of the `chip` kind (tools and the ihp-sg13g2 kit from the
machine image; `bin/setup.sh` installs the Debian packages it needs):

    make all     # main job: views, DRC/LVS checks, Liberty (typ, slow), block
    make test    # the test suite; ends with "N passed, N failed"

CI runs `bash .ci/run`, which does the set-up, runs `make test`, prints
`UNMET.md` and ends with the `N passed, N failed` line.

How the test suite runs (tests/run.tcl): each test file in a tclsh
process of its own; the files without a `# lane:` line first, one after
another (they build the views that the others read), then the lanes side
by side, as many at once as CPUs, the files of one lane one after another
(they write the same folders of the build tree).  Inside the files, the
`check -only lvs` runs of the damaged copies, the independent bench's
ngspice runs and `char`'s cell sessions run side by side too.

CI time, on a clean clone on a machine of the `chip` kind, set-up
included.  **Pinned to 2 CPUs, CI ends within 60 minutes only when
nothing else runs on the machine, and then with 4 minutes to spare:
with the other CPUs busy it does not** (UNMET.md, "CI time on 2 CPUs").
- Commit bbeb7ab, `CI=true HOME=$(mktemp -d) /usr/bin/time -v taskset -c
  0,1 bash .ci/run` on a clean clone, the other six CPUs idle: 53 min 5
  s, 1004 passed, 0 failed; 6093 s of user and 230 s of system CPU time.
  .ci/run's guard stops the test run at 57 minutes.
- Commit 5b401e1 (the same work but for the block's DRC, which 3c4ae6d
  made cheaper), two clean clones at once (`CI=true HOME=$(mktemp -d)
  /usr/bin/time -v taskset -c 0,1 bash .ci/run` and the same with
  `taskset -c 2-7`):
  - 2 CPUs: stopped by the guard after 57 min 2 s, "test run timed
    out", "0 passed, 1 failed"; 391 cases had passed and none had
    failed; the check, char and report lanes had ended, the bench, func,
    block, pex and contact lanes had not.  Its processes used 5622 s of
    user and 214 s of system CPU time in those 57 minutes.
  - 6 CPUs (CPUs 2-7, beside it): 31 min 39 s, 1004 passed, 0 failed;
    9258 s of user and 344 s of system CPU time.
With every CPU of the machine busy the suite's work took about 9600 s of
CPU time, about 80 minutes on 2 CPUs; alone on 2 CPUs it took 6323 s.
By lane (each lane's files run alone under `/usr/bin/time`, all lanes at once on CPUs
2-7, the tree of 5b401e1 with the block's DRC as in 3c4ae6d; user +
system seconds): char 3737 (char.regenerated_within_tolerance 3621: the
default mode at typ and slow on every drawn cell and the reference mode
on the specification's sample), check 1793 (the 71 `check -only lvs` runs
of the damaged copies 888, the grouped kit DRC of their pack 450, the
real cells 329), bench 1704 (the whole-table runs of each cell's
resim_arc at typ and slow about 1290), block 630, func 506, pex 220,
report 190, contact 60.  The CPU time of the same work varies between
runs on this machine: commit 47fd862, which has more of it (odax_csmx_1's
88 switching edges), took 5617 s of user and 240 s of system CPU time on
a run before the machine's restart today (`CI=true HOME=$(mktemp -d)
/usr/bin/time -v bash .ci/run`, 8 CPUs: 15 min 11 s, 1004 passed, 0
failed), and one fixed ngspice deck (the first 60 transients of
odax_ha_1's char session at typ, alone on one CPU) took 6.2 to 9.1 s of
CPU time in runs minutes apart.
Cut since: odax_csmx_1's timing and power groups name only the side
inputs of their pin (the other inputs of the outputs that read it), 40
switching edges where there were 88 (79971d4); the block's kit DRC runs
run_drc.py's single-process path (3c4ae6d).  Not cut: the checks
themselves (every figure of both committed Liberty files regenerated,
the reference mode's sample, the bench's whole tables, every damaged
copy through LVS and DRC): what would give CI room on 2 CPUs beside busy
ones (about 3000 s of CPU less) would need them loosened, which is not
done.
.ci/run stops the test run after 57 minutes, so that the whole run ends
within 60.
On all 8 CPUs CI passes: `CI=true HOME=$(mktemp -d) /usr/bin/time -v
bash .ci/run` on a clean clone of bbeb7ab took 19 min 46 s, 1004 passed,
0 failed, with 7360 s of user and 275 s of system CPU time (for its
first 13 minutes or so an unrelated ngspice run held one of the CPUs).
The same command on a clean clone of 1ffc01b (libcheck and the LEF's
antenna, direction and use checks added), nothing else running: 33 min
58 s, 1046 passed, 0 failed, with 13491 s of user and 387 s of system CPU
time; char.regenerated_within_tolerance alone took 5824 s of CPU for the
ngspice work that took 3621 s on 5b401e1's tree (UNMET.md).
docs/ci-time.md has the time of each gate against the number of cells,
measured on copies of odax_ha_1 at commit 5a89ab5, and the projection for
twenty three-input cells.

## Commands a user types

    tclsh bin/odax.tcl views odax_ha_1           # Magic batch: GDS, LVS netlist, netlist with parasitics (extresist's resistors, each capacitance once), LEF
    tclsh bin/odax.tcl pex odax_ha_1             # capacitance of each named net of that netlist against Magic's coupled extraction and klayout-pex
    tclsh bin/odax.tcl pex -kit                  # the band of Magic against klayout-pex, measured again on kit cells
    tclsh bin/odax.tcl check odax_ha_1           # one kit run_drc.py for every cell named and its abutment array; LVS: netgen and the kit's KLayout deck on the cell (and its inner-node labels), netgen on the array
    tclsh bin/odax.tcl char -corner slow -temp 125   # one ngspice session a cell (-jobs N at a time), Liberty for that corner
    tclsh bin/odax.tcl libcheck -corner slow     # what lib/odax_slow_1p08V_125C.lib declares against what was characterised, read by this project's reader and by OpenSTA (below)
    tclsh bin/odax.tcl char -corner typ -reference   # the fine fixed-step mode on the specification's sample of table points (ref_sample) only: build/char/<libname>-reference/points.txt, no Liberty
    tclsh bin/odax.tcl func odax_ha_1 -corner typ    # extracted netlist against the Verilog model
    tclsh bin/odax.tcl static odax_fapn_1 -corner slow -temp 125   # supply current of every input state (.op) against the specification's static_current limit
    tclsh bin/odax.tcl block spine               # Yosys, OpenROAD, OpenSTA, merged DRC and LVS, Icarus on the routed netlist
    tclsh bin/odax.tcl report odax_ha_1          # datasheet docs/odax_ha_1.md: the cell and its kit-built equivalent simulated by one bench (-out FILE to write elsewhere)
    make temps                                   # func at -40, 27, 125, 150 C (typ, slow), static for the cells with a static_current limit; typ Liberty per temperature
    make ci-scale                                # CI-time benchmark (not in CI): docs/ci-time.md

A wrong cell, corner, temperature or block name, a missing tool or a missing
input file gives one line on stderr and a non-zero exit, and overwrites no
committed file.

`libcheck` (tcl/odax/libcheck.tcl; `make char` runs it after each corner)
judges what a Liberty file declares, in two readings:
- this project's reader: the header (units, delay and slew thresholds,
  nominal and operating conditions, voltage map, default limits, table
  templates) against the specification file, whose units, thresholds and
  grid tests/test_10_spec.tcl compares with the kit's own Liberty files;
  every table's axes against the specification's grid; and each pin's
  limits against the range its own tables cover (an output's
  `min_capacitance` and `max_capacitance` the greatest first and least last
  load of its tables, its `max_transition` the least last slew of the
  library's tables, an input's `max_transition` the least last slew of the
  tables of its edges).  `char` runs this reading on each file it writes
  and installs none that fails it.
- OpenSTA: one instance of each cell, each output loaded just past its
  greatest and below its least characterised load, each input driven just
  past the greatest characterised slew, then each at the limit.  Every
  pin's limit as OpenSTA reads it must be the grid's end (within OpenSTA's
  single precision), the probes past it VIOLATED and those at it MET.  An
  output's `max_transition` is read for its limit alone: its slew is the
  cell's own, so no probe drives it past the limit.

## Reports

- `docs/<cell>.md` (`docs/odax_ha_1.md`, `docs/odax_fa_1.md`, `docs/odax_fapn_1.md`, `docs/odax_xor3_1.md`, `docs/odax_csmx_1.md`): the cell's datasheet beside its
  kit-built equivalent (the specification's `kit_equivalent`; for odax_ha_1
  sg13g2_xor2_1 + sg13g2_and2_1): area, sites, transistors, and at the typ
  and slow corners the delay of every arc, energy per transition, and the
  supply current of every input state at each temperature of `make temps`
  and the corner's own, both sides simulated with ngspice by the same
  bench (the cell's netlist with parasitics, the kit's SPICE netlists), the
  cell's figures beside its Liberty's.  A cell that the specification's
  `datasheet_peer` pairs with a second odax cell (odax_fapn_1 with
  odax_fa_1) has that cell's energy and static current beside its own.
- `build/cells/<cell>/pex.rpt` (not committed; written by `odax.tcl pex`):
  each named signal net's capacitance in the netlist with parasitics (P),
  in Magic's coupled extraction of the same layout (M) and in
  klayout-pex's (K), judged P/M within the specification's `pex cc_rel`
  and P/K inside its `kpex_band`, the band of M/K on kit cells
  (`build/pex/kit_band.rpt`, from `odax.tcl pex -kit`).
- `docs/block_spine.md`: the routed stand-in block (a registered 4-bit
  adder of odax_ha_1 with a second sum of its bits of odax_xor3_1, an
  8-bit ripple adder of odax_fa_1, a 4-bit ripple adder of odax_fapn_1,
  and two odax_csmx_1 choosing between the two 4-bit sums).
- `docs/ci-time.md`: how the time of views, check, char and the test suite
  grows with cells, and the projected CI time for twenty three-input cells.
- `UNMET.md`: everything of the product requirements not built or not met.

## Where things are

| folder | what |
|---|---|
| `spec/odax.tcl` | the specification file: row template (with how it was measured), corners, VOL/VOH limits, tolerances, cells, blocks |
| `cells/<cell>/` | a cell's sources: the Magic layout `.mag` and the hand-written `.cdl` (odax_fa_1 and odax_fapn_1: also `sizing.tcl`, the simulation that chose its device sizes; odax_fapn_1: `layout-plan.md`, the plan its drawing script follows) |
| `magic/draw_<cell>.tcl` | the script that draws a cell's `.mag`; tests/test_20_views.tcl shows that it reproduces the committed file |
| `lef/`, `lib/`, `verilog/`, `cdl/` | committed views, named like the kit's `libs.ref/sg13g2_stdcell/` folders |
| `tcl/odax/` | the Tcl package behind `bin/odax.tcl`, a file per step |
| `magic/` | Magic batch scripts |
| `blocks/<name>/` | block RTL, SDC and ORFS config.mk |
| `tests/` | `run.tcl` (runner), `test_*.tcl`, `lib.tcl` (shared helpers), `bench/` (the independent benches), `cases/` (inputs written here: the damaged-copy patches, planted reports, excerpts of tool reports from runs made here, and the runner's own test files in `cases/runner/`). `fixtures/` (files from elsewhere: the checker's cases c-libmaxcap and c-lefantenna, each with a README that says what was changed). |
| `docs/` | reports, each figure naming the command and commit that made it |
| `build/` | generated files (GDS, extraction, logs, runs); never committed |

## Pins

Pins are on Metal1, as the row template asks, with one exception that
the specification's `pin_layers` names and UNMET.md explains:
odax_fapn_1's CI pin is on Metal1 and Metal2 (the cell routes CI on
Metal2 across its blocks, so a router may reach CI on Metal2 along 6.9 um
of the cell, and those Metal2 tracks are not free).  `views` moves every
other pin layer of Magic's LEF into the obstructions, and the LEF pin gate
of `check` fails any pin shape off Metal1 that `pin_layers` does not name.

Each PIN's DIRECTION and USE are judged too (outputs OUTPUT and SIGNAL,
inputs INPUT and SIGNAL, VDD INOUT and POWER, VSS INOUT and GROUND, as the
kit's LEF gives them), by `views` and by the same gate.

Each signal pin carries the antenna areas a router reads: ANTENNAGATEAREA
(the gate area its net reaches) and ANTENNADIFFAREA (the diffusion on its
net), as Magic's `lef write` gives them from the layout.  `views` (before
it writes the LEF) and the LEF pin gate of `check` (on the committed LEF)
judge them against the cell's extracted netlist, `<cell>_lvs.spice`: W x L
of the gates on the pin's net, AD and AS of the drains and sources on it,
within the specification's `lef_antenna_abs` (1e-5 um2).  Each area the
netlist gives must be in the LEF once; an area it does not give must be
absent.  The kit's own LEF gives the same two areas on its signal pins
(sg13g2_inv_1: A 0.2418 um2, the W x L of its two gates; Y 0.6324 um2,
the areas of its two drains), written with `LAYER Metal1` and an
ANTENNAMODEL, which Magic's LEF leaves out; the check reads either form.

## The netlist with parasitics

`views` extracts the layout once with Magic (`extract do resistance`,
`extresist`) and writes two netlists of that extraction: extresist's
resistor network, and the same extraction without extresist (each
capacitor once, on whole nets).  Magic's own R+C netlist counts
capacitance twice (extresist turns each coupling capacitor into two
capacitors to the substrate and ext2spice still writes the coupling
capacitor; an open report against Magic says so), so `views` keeps its
devices and resistors and puts the C-only netlist's capacitors on them
(tcl/odax/views.tcl, `pex_assemble`): each capacitor to the substrate
spread over its net's pieces in proportion to extresist's figures, each
coupling capacitor between the two nets' main nodes.  Each net's total
is the C-only netlist's, and `views` fails otherwise.  `pex` then judges
each named signal net against Magic's coupled extraction run on its own
and against klayout-pex.  The Liberty files, datasheets and every bench
read this netlist.

## Tools

magic, netgen, klayout, ngspice 45 with the kit models, yosys, openroad,
sta, iverilog, OpenROAD-flow-scripts in `$FLOW_HOME`, `$PYTHON_EXE` with the
klayout module for the kit's run_drc.py and run_lvs.py. All are taken from
the machine image, where they lie; none is copied into this repository.
klayout-pex (PyPI `klayout-pex`, the version of the specification's `pex`
entry, 0.6.12) is not on the image: `bin/setup.sh` installs it once a
machine into `/opt/odax-kpex-<version>` (a Python 3.12-or-newer virtual
environment; it brings its own klayout module), and `pex` runs it from
there (or from `$ODAX_KPEX`).
