# CI time: how it grows with cells

Every figure below was made by `make ci-scale` (tclsh tests/ci_scale.tcl) at
commit 5a89ab5 on 2026-12-17, on this machine (8 CPUs); "2 CPUs" runs
pin every command to the first two CPUs with taskset.  Not run in CI.

## Time per gate, by number of cells

Wall time of one command in a temporary project copy whose cells are N
copies of odax_ha_1 under made-up names: views of every copy (as many at
once as CPUs), `char -corner typ`, `check` of every copy.

| CPUs | cells | views (s) | char typ (s) | check (s) |
|---:|---:|---:|---:|---:|
| 2 | 1 | 1 | 27 | 62 |
| 2 | 4 | 1 | 43 | 64 |
| 2 | 8 | 1 | 105 | 76 |
| 8 | 1 | 0 | 23 | 43 |
| 8 | 4 | 1 | 32 | 46 |
| 8 | 8 | 0 | 37 | 49 |

Least-squares straight lines, time = fixed + per cell x N (seconds):

| CPUs | gate | fixed | per cell |
|---:|---|---:|---:|
| 2 | views | 0.4 | 0.1 |
| 2 | char | 8.9 | 11.4 |
| 2 | check | 57.9 | 2.2 |
| 8 | views | 0.5 | -0.0 |
| 8 | char | 21.9 | 2.0 |
| 8 | check | 42.1 | 0.9 |

## One cell at one corner on one CPU, before and after

`tclsh bin/odax.tcl char -corner typ -jobs 1` on odax_ha_1 in the default mode
and with `-reference` (the step rule of the characteriser before the default
mode, every input sample a breakpoint), run side by side, each pinned to a
CPU of its own:

| mode | command (s) | ngspice session (s) | time points | solver iterations |
|---|---:|---:|---:|---:|
| reference | 91.9 | 91.0 | 491464 | 1069200 |
| default | 20.0 | 18.5 | 70245 | 220812 |

The default mode took 0.22 of the reference mode's time (4.6 times faster).

## The test suite today and projected for twenty three-input cells

`tclsh tests/run.tcl` in a clone of the commit, pinned to the CPU set:
2 CPUs: 582 s, 344 passed, 0 failed.
8 CPUs: 470 s, 342 passed, 2 failed.

Model: projected(k) = suite(k) + 20 x cell3(k) - cell2(k), where suite(k) is
today's suite (one two-input cell, odax_ha_1) on k CPUs and cellF(k) the CI
work that one more cell brings:

    cell(k) = f_sim x (2 x char_b(k) + sim(k) x share)
            + f_lay x (views_b(k) + lay(k) x check_b(k) / (check_a(k) + check_b(k)))

with char_b, views_b, check_a (fixed) and check_b (per cell) from the fits
above (CI characterises each cell at typ and slow); sim(k) the suite's time
in the simulation benches that run cell by cell (test groups
func, temps, indep, report, delays); lay(k) its time in the layout groups (check, contact, lef_pins),
of which the part that grows with cells is taken as in a check run;
f_sim = 6 for a three-input cell (three times the input edges, twice the
devices) and 1 for odax_ha_1; f_lay = 2 and 1 (twice the devices); share = 1
as the benches are built today (one cell after another) or 1/k with each
cell's benches side by side, as char's sessions are.

| CPUs | benches | sim(k) (s) | lay(k) (s) | cell2 (s) | cell3 (s) | projected CI (s) | minutes |
|---:|---|---:|---:|---:|---:|---:|---:|
| 2 | as built | 66 | 165 | 94.9 | 545.1 | 11389 | 190 |
| 2 | benches side by side | 66 | 165 | 61.9 | 347.1 | 7462 | 124 |
| 8 | as built | 61 | 131 | 67.9 | 395.9 | 8320 | 139 |
| 8 | benches side by side | 61 | 131 | 14.5 | 75.6 | 1969 | 33 |

Projected CI for twenty three-input cells on 2 CPUs, as built: 190 minutes (over the 60-minute budget).
Projected CI for twenty three-input cells on 2 CPUs, benches side by side: 124 minutes (over the 60-minute budget).
Projected CI for twenty three-input cells on 8 CPUs, as built: 139 minutes (over the 60-minute budget).
Projected CI for twenty three-input cells on 8 CPUs, benches side by side: 33 minutes (within the 60-minute budget).

