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
  or checked in CI yet.
- `make temps` (-40, 27, 125 and 150 C on every cell): not built.

## Blocks (section 5)
- csla4 (4-bit carry-select adder with a binary-to-excess-1 converter, plus
  an 8-bit ripple adder): not built; the stand-in block `spine` (odax_ha_1
  only) goes through the flow instead. csla4 needs the full adder and the
  carry-select mux, which are not drawn.

## Planted faults (section 6)
- level driver pull-up gate tied low (odax_fapn_1): the cell is not drawn.
- XOR/XNOR node H cut in odax_fa_1: the cell is not drawn.
- S and D0 inputs of odax_csmx_1 swapped: the cell is not drawn.

## Damaged copies (section 7)
- two inputs of an asymmetric cell swapped, or an inner node cut: odax_ha_1 is
  symmetric in A and B; the asymmetric cell (odax_csmx_1) is not drawn.

## Views and reports
- Datasheets per cell with energy per transition and static current beside
  the kit-built equivalent (section 4): only docs/spine.md for odax_ha_1.
- ORFS platform folder with a map file for adders: not built.
