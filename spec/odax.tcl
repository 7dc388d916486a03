# odax specification file: every number that a check uses.
#
# Read by tcl/odax/spec.tcl, which evaluates this file in a safe Tcl
# interpreter and takes the variables below as one dict.  Units: microns for
# geometry, volts, degrees C, ns, pF, pW, fJ (internal power is pJ per the
# Liberty's leakage/energy units below).  A limit named here is the
# specification's limit; the checks take it from here and nowhere else.

set kit ihp-sg13g2
set library odax

# ---------------------------------------------------------------------------
# Row template.  Measured from the kit's sg13g2_inv_1 by spec/measure_row.py
# (KLayout Python on libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds):
#  - cell box from prBoundary (189/4);
#  - rail: the Metal1 (8/0) piece that holds the cell's bottom (VSS) or top
#    (VDD) edge, taken in every column 5 dbu apart across the cell, the least
#    extent over all columns (so the pin stubs that drop from the rails are not
#    counted);
#  - NWell (31/0) bounding box.
# Site and track figures are read from the kit's LEF files: SITE CoreSite in
# sg13g2_stdcell.lef, LAYER Metal1 PITCH in sg13g2_tech.lef.
# tests/test_10_spec.tcl re-runs the measurement and reads the LEF files, and
# compares both with these numbers.
set row {
    height        3.78
    site_name     CoreSite
    site_width    0.48
    tracks        9
    track_pitch   0.42
    rail_width    0.44
    vss_rail_y    {-0.22 0.22}
    vdd_rail_y    {3.56 4.00}
    nwell_y       {1.75 4.17}
    nwell_overhang 0.24
    measured_from sg13g2_inv_1
}

# ---------------------------------------------------------------------------
# Corners.  model: section of the kit's cornerMOSlv.lib.  libname: the part
# of the Liberty file name after "odax_", as the kit names its files.
set corners {
    typ  {model mos_tt vdd 1.20 temp 25  libname typ_1p20V_25C}
    slow {model mos_ss vdd 1.08 temp 125 libname slow_1p08V_125C}
    fast {model mos_ff vdd 1.32 temp -40 libname fast_1p32V_m40C}
}
# Corners that CI characterises and checks now (fast is on UNMET.md).
set ci_corners {typ slow}
# Temperatures of `make temps`.
set temps {-40 27 125 150}
# Temperatures a user may give to `char -temp`: any value in this range.
set temp_range {-55 175}

# VOL and VOH limits, for each corner and temperature: a settled low output
# must be at or below vol, a settled high output at or above voh (volts).
# Set at 10 % of the corner's supply from each rail.
set levels {
    typ,-40  {vol 0.120 voh 1.080}
    typ,25   {vol 0.120 voh 1.080}
    typ,27   {vol 0.120 voh 1.080}
    typ,125  {vol 0.120 voh 1.080}
    typ,150  {vol 0.120 voh 1.080}
    slow,-40 {vol 0.108 voh 0.972}
    slow,27  {vol 0.108 voh 0.972}
    slow,125 {vol 0.108 voh 0.972}
    slow,150 {vol 0.108 voh 0.972}
    fast,-40 {vol 0.132 voh 1.188}
    fast,27  {vol 0.132 voh 1.188}
    fast,125 {vol 0.132 voh 1.188}
    fast,150 {vol 0.132 voh 1.188}
}

# Static current: for each cell whose outputs can draw current at rest (a
# weak pull-up that fights a pull-down when it is left on), the greatest
# current out of VDD in any input state at the operating point (nA, judged
# on its magnitude), for each corner and temperature of `levels`.  Checked
# by `tclsh bin/odax.tcl static <cell> -corner C -temp T`
# (tcl/odax/static.tcl), whose report lists every state.
# Reasoning: with the level drivers working, every rest state draws only
# leakage; a pull-up left on draws its on-current, three decades or more
# above that leakage (odax_fapn_1's extracted netlist with the carry
# pull-up's gate tied to VSS, tests/cases/odax_fapn_1/
# fault_pullup_gate_low.patch, in the states with CO high: 58748 nA at slow
# 125 C against 2.78 nA working).  A limit 10 times the working figure
# keeps a decade or more on each side.
# Each limit is 10 times the greatest state current of two cells at that
# corner and temperature, rounded up to one significant digit:
#  - odax_fapn_1's extracted netlist (the layout of commit 285557a);
#  - odax_fa_1's extracted netlist (the static 28-transistor adder of the
#    same function, every state leakage only).
# Measured with the static step (`tclsh bin/odax.tcl static <cell> -corner
# C -temp T`): odax_fapn_1 on the tree of 285557a, odax_fa_1 in a scratch
# copy of commit 0a8609c with this step added; nA, greatest state in
# brackets:
#   key        odax_fa_1        odax_fapn_1      limit
#   typ,-40    0.121 (000)      0.1265 (100)     2
#   typ,25     0.314 (001)      0.4625 (100)     5
#   typ,27     0.332 (001)      0.4938 (100)     5
#   typ,125    10.56 (110)      19.59  (101)     200
#   typ,150    25.57 (110)      46.56  (011)     500
#   slow,-40   0.0233 (000)     0.0201 (100)     0.3
#   slow,27    0.0419 (000)     0.0449 (100)     0.5
#   slow,125   1.661 (111)      2.782  (011)     30
#   slow,150   5.688 (111)      8.836  (011)     90
#   fast,-40   0.639 (000)      0.8241 (100)     9
#   fast,27    2.566 (001)      4.522  (101)     50
#   fast,125   56.94 (001)      111.7  (101)     2000
#   fast,150   118.0 (110)      229.4  (101)     3000
set static_current {
    odax_fapn_1 {
        typ,-40  2
        typ,25   5
        typ,27   5
        typ,125  200
        typ,150  500
        slow,-40 0.3
        slow,27  0.5
        slow,125 30
        slow,150 90
        fast,-40 9
        fast,27  50
        fast,125 2000
        fast,150 3000
    }
}

# ---------------------------------------------------------------------------
# Characterisation.  Axes and thresholds as the kit's sg13g2_stdcell Liberty.
#  ref_sample: the fixed sample of table points, {slew load} pairs of axis
#    values, at which the reference mode (`char -reference`,
#    tcl/odax/char.tcl) simulates every transition of every cell, to judge
#    the default mode's figures there within the Liberty tolerance below
#    (tests/test_40_char.tcl): the table's four corners (least and greatest
#    slew with least and greatest load) and the report point.  Every pair
#    must lie on the axes (char fails otherwise).
#  units: the units of the Liberty header, as the kit's sg13g2_stdcell
#    Liberty files give them (tests/test_10_spec.tcl compares them with the
#    kit's files); char writes every figure in these units, and `libcheck`
#    (tcl/odax/libcheck.tcl) fails a file whose header gives others.  The
#    thresholds and the grid's ends are compared with the kit's files by
#    the same test.
set char {
    slews     {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    loads     {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}
    delay_pct 50
    slew_lo_pct 20
    slew_hi_pct 80
    report_slew 0.0966
    report_load 0.0234
    ref_sample {{0.0186 0.001} {0.0186 0.3} {2.5074 0.001} {2.5074 0.3} {0.0966 0.0234}}
    units {
        capacitive_load_unit {1 pf} current_unit 1uA leakage_power_unit 1pW
        pulling_resistance_unit 1kohm time_unit 1ns voltage_unit 1V
    }
}

# ---------------------------------------------------------------------------
# Tolerances.
#  liberty: a regenerated Liberty figure may move from the committed one by
#    the larger of rel and the absolute figure for its kind.
#  resim: an independent re-simulation of one arc must land within the larger
#    of rel and abs_ns of the Liberty table.
#  lvs_mos_rel: the netgen setup's MOS W/L tolerance, measured with the
#    drawn W 740n and L 130n of one device of odax_ha_1 and the CDL changed
#    (tests/test_30_check.tcl): W 747n and 733n, L 131.2n and 128.8n matched
#    (0.92 to 0.95 % off); W 748n and 732n, L 131.5n and 128.5n were flagged
#    (1.08 to 1.15 % off).  netgen's alone: the kit's KLayout LVS deck,
#    which the cell LVS gate runs beside netgen, compares MOS W and L with
#    no tolerance (its setup gives tolerances to inductors and diodes
#    only), so the cell gate as a whole flags any W or L change.
#  The independent bench (tests/bench, tests/test_60_indep.tcl) against the
#  Liberty at the report point, each relative to the bench's figure.  Set
#  from the bench's agreement with the committed Liberty files over every
#  drawn cell at typ and slow: the greatest |Liberty - bench| / bench of
#  each kind of entry in `taskset -c 0-7 tclsh tests/run.tcl test_60_indep`
#  on the working tree of 1c2e359 with these entries and the bench's
#  settle window of 1.0 ns + 25 ns/pF (build/bench/<cell>/
#  point_<corner>.rpt), in %, typ/slow, odax_fapn_1's pin CI left out (a
#  listed miss on UNMET.md):
#                     ha_1       fa_1       fapn_1     xor3_1     csmx_1
#    internal energy  0.10/0.07  0.15/0.16  0.40/0.25  0.09/0.10  0.42/0.48
#    capacitance      0.28/0.33  0.21/0.34  0.22/0.30  0.09/0.15  0.11/0.19
#    range ends       1.72/1.63  1.26/1.33  1.49/1.21  0.97/1.41  1.05/0.97
#    leakage          .0020/.0007 .0010/.0007 .0012/.0003 .0011/.0006 .0022/.0008
#  (set first on a run with a window of 0.4 ns + 25 ns/pF on ee5dfba's
#  working tree, where the greatest spreads were 0.82 % energy, 0.50 %
#  capacitance, 1.82 % range ends and the same leakage)
#  (internal energy of odax_csmx_1's input edges that switch no output:
#  within 0.0000118 pJ, under the floor; delays within 2.34 % and
#  transitions within 0.27 % at the report point, and within 2.39 % and
#  1.77 % over the whole tables of resim_arc below, judged by resim_rel and
#  resim_abs_ns).  A swap of two figures fails wherever the committed file
#  passes when they lie more than 2 rel / (1 - rel) apart
#  (tests/test_60_indep.tcl plants the closest such pair of each cell).
#  indep_energy_rel: internal energy (floor: liberty_abs energy).  1 %: 1.2
#    times the greatest spread of the first run (2.1 times the second's);
#    odax_fa_1's rise and fall energy of B when
#    !A&CI (2.35 % apart at typ, 2.14 % at slow) lie apart.
#  indep_cap_rel: capacitance, rise_capacitance and fall_capacitance.
#    0.6 %: 1.2 times the greatest spread of the first run (1.8 times the
#    second's); rise and fall 1.21 % or more
#    apart lie apart (pin B of odax_ha_1 and odax_fapn_1, pin A of
#    odax_fa_1; not those of odax_xor3_1 and odax_csmx_1, at most 1.06 %
#    apart, UNMET.md).
#  indep_cap_range_rel: the ends of rise_ and fall_capacitance_range (the
#    Liberty's ends are over the whole table, the bench's over the input
#    states at the report point, so the Liberty's range is the wider on
#    every pin).  1.9 %: above the greatest spread (odax_ha_1 pin A, fall,
#    least, 1.82 % in the first run, 1.72 % in the second) and under 1.99 %, by which the least of odax_fa_1's pin
#    A fall range put for its greatest lies off the bench at typ.
#  indep_leak_rel: leakage per input state and cell_leakage_power, from the
#    bench's own .op run against the Liberty (both .op solutions of one
#    netlist).  0.05 %: 23 times the greatest spread (room for solver
#    settings); states 0.1 % or more apart lie apart (closer ones: UNMET.md).
#  resim_energy_rel, leak_rel: the datasheet step's limits for its own
#    bench against the Liberty (tcl/odax/report.tcl), not the independent
#    bench's; they keep the figures the independent bench had before.
#  lef_antenna_abs: the LEF's ANTENNAGATEAREA and ANTENNADIFFAREA of each
#    signal pin (Magic's `lef write`, from the layout's geometry) against
#    the areas of the cell's extracted netlist (Magic's LVS extraction:
#    W x L of the gates on the pin's net, AD and AS of the drains and
#    sources on it), in um^2.  On the 25 signal pins of the five drawn
#    cells the two agreed to 1.1e-16 um^2, float rounding (the views of
#    the tree of 534f8e3); the LEF prints 6 decimals.  1e-5 um^2 leaves
#    room for rounding and lies under the 2.5e-5 um^2 of one 5 nm grid
#    square, the least area by which a drawn shape can change.
set tolerance {
    liberty_rel    0.01
    liberty_abs    {time 0.0005 cap 0.00005 energy 0.00005 leakage 0.5}
    resim_rel      0.05
    resim_abs_ns   0.002
    lvs_mos_rel    0.01
    resim_energy_rel 0.03
    leak_rel       0.02
    indep_energy_rel 0.01
    indep_cap_rel  0.006
    indep_cap_range_rel 0.019
    indep_leak_rel 0.0005
    lef_antenna_abs 1e-5
}

# Pins that the LEF gives on more layers than Metal1.  The odax product
# requirements (section 3) put rails and pins on Metal1; each pin here is
# an exception, listed on UNMET.md with its reason.  The views step keeps
# these layers in the pin and moves any other pin layer to OBS; its LEF
# read-back and the LEF pin gate of `check` fail on a pin shape on a layer
# not named here.  Form: <cell> {<pin> {<layer> ...} ...}.
#  odax_fapn_1 CI: the cell routes CI on Metal2 between its three blocks
#    (cells/odax_fapn_1/layout-plan.md) and every Metal1 piece of CI lies
#    under that Metal2 or its Via1.  With the Metal2 moved to OBS the
#    router found no access point to CI: `tclsh bin/odax.tcl block spine`
#    on the tree of a1061de stopped in global routing with
#    DRT-0073 "No access point" on the CI pin of each odax_fapn_1.
set pin_layers {
    odax_fapn_1 {CI {Metal2}}
}

# Capacitance of the netlist with parasitics (`odax.tcl pex`,
# tcl/odax/pex.tcl; odax product requirements, section 4).  Each named
# signal net's total (every capacitor on both of its nodes) of the netlist
# that `views` writes (P) is judged against Magic's coupled extraction of
# the same .mag (M, magic/pex_cc.tcl, no resistance extraction) and
# klayout-pex (K, kpex_version, --2.5D --mode CC, on the GDS of `views`).
#  cc_rel: P/M within 1 +- cc_rel.  P takes its capacitors from M's
#    extraction with `extract do resistance` on: the two differed by at
#    most 0.3 % on the 41 named signal nets of the five drawn cells
#    (`tclsh bin/odax.tcl pex` on the working tree after 0d904b1); 5 % is
#    room for that, and a netlist with one capacitor counted twice on a
#    net shows up well before the 1.2 to 1.9 times of the netlist that
#    Magic's extresist and ext2spice wrote before (UNMET.md had no row
#    for it).
#  kpex_band: P/K within lo..hi, the least and greatest M/K on the signal
#    ports of kit_cells, each extracted from the kit's GDS by Magic as M
#    is and by klayout-pex, rounded outward to 0.01.  `tclsh bin/odax.tcl
#    pex -kit` measures it again and fails unless it gives this band
#    (build/pex/kit_band.rpt).  The two extractors model fringe and
#    coupling differently (Magic the higher on every net measured).
#  kit_cells: the kit cells of the kit-built equivalents (xor2, and2,
#    a21oi, inv, mux2), the register of the blocks (dfrbp_1) and five
#    more single-stage cells.
set pex {
    cc_rel       0.05
    kpex_band    {1.11 1.64}
    kpex_version 0.6.12
    kit_cells    {sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_and2_1 sg13g2_xor2_1
                  sg13g2_xnor2_1 sg13g2_a21oi_1 sg13g2_o21ai_1 sg13g2_a22oi_1 sg13g2_mux2_1
                  sg13g2_dfrbp_1}
}

# Whole-table re-simulation (tests/test_60_indep.tcl): for each drawn cell,
# the one timing arc that the independent bench simulates at every slew and
# load of the table at each CI corner and judges within resim_rel or
# resim_abs_ns: the cell's slowest arc at the report point (the timing group
# that holds the greatest cell_rise or cell_fall there).  pin: the output;
# related_pin: the input; when: the group's when, as the Liberty writes it.
set resim_arc {
    odax_ha_1   {pin S  related_pin B when A}
    odax_fa_1   {pin S  related_pin B when !A&CI}
    odax_fapn_1 {pin S  related_pin A when B&!CI}
    odax_xor3_1 {pin X  related_pin A when !B&C}
    odax_csmx_1 {pin CO related_pin S when D0&!D1&C0&!C1}
}

# ---------------------------------------------------------------------------
# Cells of the product requirements (section 2).  inputs/outputs in Liberty
# pin order; function: Liberty boolean syntax over the input names.
set cells {
    odax_ha_1   {phase 1 inputs {A B} outputs {S CO} function {S {A^B} CO {A&B}}}
    odax_fa_1   {phase 1 inputs {A B CI} outputs {S CO} function {S {A^B^CI} CO {(A&B)|(A&CI)|(B&CI)}}}
    odax_fapn_1 {phase 1 inputs {A B CI} outputs {S CO} function {S {A^B^CI} CO {(A&B)|(A&CI)|(B&CI)}}}
    odax_xor3_1 {phase 1 inputs {A B C} outputs {X} function {X {A^B^C}}}
    odax_csmx_1 {phase 1 inputs {D0 D1 C0 C1 S} outputs {X CO} function {X {(S&D1)|(!S&D0)} CO {(S&C1)|(!S&C0)}}}
    odax_fa_2   {phase 2 inputs {A B CI} outputs {S CO} function {S {A^B^CI} CO {(A&B)|(A&CI)|(B&CI)}}}
    odax_fa_4   {phase 2 inputs {A B CI} outputs {S CO} function {S {A^B^CI} CO {(A&B)|(A&CI)|(B&CI)}}}
    odax_ha_2   {phase 2 inputs {A B} outputs {S CO} function {S {A^B} CO {A&B}}}
    odax_csmx_2 {phase 2 inputs {D0 D1 C0 C1 S} outputs {X CO} function {X {(S&D1)|(!S&D0)} CO {(S&C1)|(!S&C0)}}}
    odax_xnor3_1 {phase 2 inputs {A B C} outputs {X} function {X {!(A^B^C)}}}
    odax_maj3_1 {phase 2 inputs {A B C} outputs {X} function {X {(A&B)|(A&C)|(B&C)}}}
    odax_maji3_1 {phase 2 inputs {A B C} outputs {Y} function {Y {!((A&B)|(A&C)|(B&C))}}}
    odax_gp_1   {phase 2 inputs {GH PH GL PL} outputs {G P} function {G {GH|(PH&GL)} P {PH&PL}}}
    odax_fapnx_1 {phase 2 inputs {A B CI} outputs {S CO} function {S {A^B^CI} CO {(A&B)|(A&CI)|(B&CI)}}}
    odax_cmp42_1 {phase 3 inputs {X1 X2 X3 X4 CIN} outputs {S C COUT} function {}}
    odax_fa17_1 {phase 3 inputs {A B CI} outputs {S CO} function {S {A^B^CI} CO {(A&B)|(A&CI)|(B&CI)}}}
    odax_gdimx_1 {phase 3 inputs {A B C} outputs {Y} function {}}
}

# Inner nodes of each drawn cell: the nets, not ports, that its CDL names
# and its layout labels (the `label`/`lab` calls of magic/draw_<cell>.tcl),
# as the layout spells them.  The LVS cell gate of `odax.tcl check`
# (tcl/odax/check.tcl) fails when one of them has no label, when its label
# lies on a net that carries another label (KLayout names such a net
# 'H,VDD' in its LVS database, H|VDD in its extracted netlist) or on a net
# that the kit's KLayout LVS does not pair with the CDL net of that name,
# and when a layout label names neither a port nor a node of this list.
# A drawn cell with no entry here fails that gate.  odax_ha_1's layout
# labels none of its inner nets (N1 and XN of its CDL), so it names none.
set inner_nodes {
    odax_ha_1   {}
    odax_fa_1   {H}
    odax_fapn_1 {COB GC G P PN SN CIN GS}
    odax_xor3_1 {P NR N2 Y2}
    odax_csmx_1 {Y1 Y2 Sb}
}

# Kit-built equivalent of each odax cell, for the datasheet (`odax.tcl
# report <cell>`, tcl/odax/report.tcl and datasheet.tcl): a netlist with the
# cell's ports made of sg13g2_stdcell cells.  Form:
#   <cell> { <instance> {<kit cell> {<kit pin> <net> ...}} ... }
# naming every signal pin of each kit cell (pins as in the kit's CDL and
# SPICE netlists); VDD and VSS join the cell's.  A net that is not a port of
# the cell is an inner net and must have one driver.
#  odax_ha_1: S = xor2(A, B); CO = and2(A, B).
#  odax_fa_1, odax_fapn_1 (the same function, so the same netlist):
#    P = xor2(A, B); S = xor2(P, CI); G = and2(A, B);
#    COn = a21oi(A1 = P, A2 = CI, B1 = G) = !((P & CI) | G); CO = inv(COn).
#  odax_xor3_1: P = xor2(A, B); X = xor2(P, C) (two sg13g2_xor2_1, 16
#    sites).
#  odax_csmx_1: X = mux2(A0 = D0, A1 = D1, S); CO = mux2(A0 = C0, A1 = C1,
#    S) (two sg13g2_mux2_1, 20 sites, each with its own select inverter).
set kit_equivalent {
    odax_ha_1 {
        U1 {sg13g2_xor2_1 {A A B B X S}}
        U2 {sg13g2_and2_1 {A A B B X CO}}
    }
    odax_fa_1 {
        U1 {sg13g2_xor2_1  {A A B B X P}}
        U2 {sg13g2_xor2_1  {A P B CI X S}}
        U3 {sg13g2_and2_1  {A A B B X G}}
        U4 {sg13g2_a21oi_1 {A1 P A2 CI B1 G Y COn}}
        U5 {sg13g2_inv_1   {A COn Y CO}}
    }
    odax_fapn_1 {
        U1 {sg13g2_xor2_1  {A A B B X P}}
        U2 {sg13g2_xor2_1  {A P B CI X S}}
        U3 {sg13g2_and2_1  {A A B B X G}}
        U4 {sg13g2_a21oi_1 {A1 P A2 CI B1 G Y COn}}
        U5 {sg13g2_inv_1   {A COn Y CO}}
    }
    odax_xor3_1 {
        U1 {sg13g2_xor2_1 {A A B B X P}}
        U2 {sg13g2_xor2_1 {A P B C X X}}
    }
    odax_csmx_1 {
        U1 {sg13g2_mux2_1 {A0 D0 A1 D1 S S X X}}
        U2 {sg13g2_mux2_1 {A0 C0 A1 C1 S S X CO}}
    }
}

# A second odax cell that stands beside a cell in its datasheet (`odax.tcl
# report <cell>`): its energy per transition (same bench, same run) and its
# static current per input state at every CI corner and temperature, next
# to the cell's and the kit-built equivalent's.  Form: <cell> <peer>; the
# peer must be drawn and have the cell's inputs, outputs and function.  A
# cell not named here has no peer.
#  odax_fapn_1: odax_fa_1, the static 28-transistor adder of the same
#    function, so that the pseudo-NMOS adder's static current and energy
#    are read against the static adder's as well as the kit-built one's.
set datasheet_peer {
    odax_fapn_1 odax_fa_1
}

# ---------------------------------------------------------------------------
# Blocks.  `bin/odax.tcl block <name>` takes a name from here and, before the
# flow starts, compares blocks/<name>/constraint.sdc and config.mk with these
# values (tcl/odax/block.tcl); tests/test_70_block.tcl plants each value just
# off, above and below, and expects the comparison to fail.  Units: ns, pF, um.
#  odax_cells: odax cells the RTL instantiates by name (kept out of the
#    mapper with DONT_USE_CELLS); registers: the only flop cell allowed.
#  clock/input_delay/output_delay/clock_uncertainty/driving_cell/output_load:
#    the SDC figures.  derate: set_timing_derate -early / -late (cell and net
#    delays, data and clock).  limits: set_max_transition,
#    set_max_capacitance, set_max_fanout on the design; the kit Liberty's own
#    default_max_fanout is 8, so a larger fanout limit would not be the one
#    OpenSTA applies.
#  die_area/core_area (x0 y0 x1 y1, core on the 0.48 x 3.78 site grid) and
#    place_density: the floorplan.  spine's core, 84.96 x 83.16 um (177
#    sites by 22 rows, 7065 um^2), holds the cell area of a Yosys 0.69
#    mapping of blocks/spine/spine.v with the 4-bit odax_fapn_1 ripple, the
#    four odax_xor3_1 of the second sum s3 and the two odax_csmx_1 of the
#    select m (yosys -p "read_verilog -specify -lib verilog/odax.v;
#    read_verilog blocks/spine/spine.v; synth -top spine -flatten;
#    dfflibmap -dont_use sg13g2_dfrbpq_* -liberty K; abc -liberty K; stat
#    -liberty K -liberty lib/odax_typ_1p20V_25C.lib", K the kit's
#    sg13g2_stdcell typ Liberty, run again when the odax_csmx_1 were added,
#    on the working tree of ab59b04 with odax_csmx_1 added): 53
#    sg13g2_dfrbp_1 (2789 um^2), 4 sg13g2_or2_1, 8 odax_ha_1 (5.28 x 3.78),
#    8 odax_fa_1 (8.64 x 3.78), 4 odax_fapn_1 (14.40 x 3.78), 4 odax_xor3_1
#    (7.68 x 3.78) and 2 odax_csmx_1 (6.72 x 3.78), the odax areas the
#    Liberty's, equal to the LEF sizes: 3631 um^2, 51 % of the core, under
#    the place density, so the core was kept.  The flow's port and resizer
#    buffers then take the rest: the block run of that tree reports a
#    design area of 4211 um^2, 60 % of the core, as much as the place
#    density (3914 um^2, 55 %, before the odax_csmx_1), so a further cell
#    may need a larger core.  Before the odax_csmx_1 the same mapping gave
#    3369 um^2 (49 sg13g2_dfrbp_1, 48 %), before the odax_xor3_1 3043 um^2
#    (45 sg13g2_dfrbp_1, 43 %).  This core was first sized for an
#    8-bit odax_fapn_1 ripple (3471 um^2 in the same mapping, 49 %) and kept
#    when the ripple was made 4 bits.  The core before the odax_fapn_1
#    ripple (74.40 x 71.82 um, 5343 um^2) would be 57 % full before
#    buffering, leaving 3 % (about 160 um^2) under the place density, while
#    the flow's buffers took 464 um^2 in the block run of c39524a (design
#    area 3026 um^2 against the 2562 um^2 mapped then); a core between the
#    two was not tried.  The die
#    keeps 19 to 23 um of margin on each side for the power ring (the
#    platform's CORE_MARGIN is 17.5 um).
#  flow_corner: the Liberty corner OpenROAD optimises with (the platform's
#    LIB_FILES); the platform's setRC.tcl is the one RC set for its estimates.
#  corner_rc: for each OpenSTA corner, the Liberty (kit and odax files named
#    with this corner part) and the RC: the routed SPEF, one extraction by
#    OpenRCX with the platform's rules file named here.  The platform has one
#    RC set, so both corners pair with the same SPEF.
#  sim: the gate-level simulation of the routed netlist (Icarus Verilog,
#    blocks/<name>/<name>_tb.v): `vectors`, the fixed list, each
#    {a8 b8 ci8 a b ci} in hex (the inputs of the 8-bit odax_fa_1 ripple,
#    whose low four bits of a8 and b8 and whose ci8 the 4-bit odax_fapn_1
#    ripple reads too, and of the 4-bit odax_ha_1 adder), then
#    `random_vectors` more drawn with the Park-Miller generator
#    (x <- 48271 x mod 2^31-1) from `seed`.  Every vector is checked on all
#    three adders, on the odax_xor3_1 second sum s3 of the 4-bit adder
#    (against the low four bits of a + b + ci) and on the odax_csmx_1
#    select m (against the low four bits of a8[3:0] + b8[3:0] + ci8 when ci
#    is 1, of a + b + ci when ci is 0); the verdict asks for as many
#    checked as listed.  The select's S is the ci register: the fixed list
#    has ci 0 in 14 vectors and 1 in 10, but the two sums differ in only
#    four of them (bit 3 of 7f+01+0, ci 0; 10+10+0, 20+20+0 and 40+40+0,
#    ci 1), so it is the draw that gives each of the four bits, with S 0
#    and with S 1, differing data with either value selected (19 to 32
#    vectors for each of those 16 cases).  The
#    fixed list (its low four bits of a8, b8 with ci8 give the odax_fapn_1
#    ripple a full ripple from ci8, a ripple from bit 0 to its carry-out,
#    all-generate and a generate at each bit alone): the carry
#    chain's extremes (nothing, a full ripple from ci through all-propagate
#    bits from either operand, all-generate with and without ci, the top bit
#    alone, a ripple from bit 0 to the top), alternating patterns, and a
#    generate at each bit alone.
#  timeout_s: a step still running after this many seconds is stopped and
#    fails (a guard, not a figure that is judged).  The flow takes about 5
#    minutes alone; in the test suite it shares the CPUs with the other
#    lanes (tests/run.tcl), and on 6 CPUs its earlier guard of 1200 s
#    stopped it after 259 s of CPU (618447f).
set blocks {
    spine {
        top          spine
        odax_cells   {odax_ha_1 odax_fa_1 odax_fapn_1 odax_xor3_1 odax_csmx_1}
        registers    sg13g2_dfrbp_1
        clock        {name clk port clk period 5.0}
        input_delay  1.0
        output_delay 1.0
        clock_uncertainty 0.10
        driving_cell {sg13g2_buf_2 X}
        output_load  0.010
        derate       {early 0.95 late 1.05}
        limits       {max_transition 1.0 max_capacitance 0.20 max_fanout 8}
        die_area     {0 0 125 125}
        core_area    {20.16 22.68 105.12 105.84}
        place_density 0.60
        flow_corner  typ
        corner_rc {
            typ  {liberty typ_1p20V_25C   rcx_rules rcx_patterns.rules spef 6_final.spef}
            slow {liberty slow_1p08V_125C rcx_rules rcx_patterns.rules spef 6_final.spef}
        }
        sim {
            vectors {
                {00 00 0 0 0 0}
                {ff 00 1 f 0 1}
                {00 ff 1 0 f 1}
                {ff ff 1 f f 1}
                {ff ff 0 f f 0}
                {80 80 0 8 8 0}
                {7f 01 0 7 1 0}
                {01 ff 0 1 f 0}
                {ff 01 0 f 1 0}
                {aa 55 0 a 5 0}
                {aa 55 1 a 5 1}
                {55 aa 1 5 a 1}
                {55 aa 0 5 a 0}
                {55 55 0 5 5 0}
                {aa aa 1 a a 1}
                {00 00 1 0 0 1}
                {01 01 0 1 1 0}
                {02 02 0 2 2 0}
                {04 04 0 4 4 0}
                {08 08 0 8 8 0}
                {10 10 0 3 3 1}
                {20 20 0 6 6 1}
                {40 40 0 c c 1}
                {0f f1 0 7 9 0}
            }
            random_vectors 200
            seed 20261217
        }
        timeout_s    {flow 3000 drc 1800 lvs 900 sta 900 sim 900}
    }
}
