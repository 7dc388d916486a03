# odax: two commands do all the set-up on a fresh machine (README):
#   make all    - the main job: views, checks, characterisation and the block
#   make test   - the test suite (ends with "N passed, N failed")
CELLS  ?= odax_ha_1 odax_fa_1 odax_fapn_1 odax_xor3_1 odax_csmx_1
BLOCKS ?= spine
TCLSH  ?= tclsh
ODAX   := $(TCLSH) bin/odax.tcl

# Temperatures of `make temps` (the specification file's `temps`).
TEMPS  ?= -40 27 125 150
# Corners whose extracted netlists `make temps` checks at every temperature.
TEMP_CORNERS ?= typ slow

.PHONY: all setup views check char block test temps ci-scale
all: setup views check char block

setup:
	bash bin/setup.sh

views: setup
	for c in $(CELLS); do $(ODAX) views $$c || exit 1; done

# one kit DRC run for every cell and array, the other gates cell by cell
check: views
	$(ODAX) check $(CELLS)
	$(ODAX) pex $(CELLS)

# one ngspice session a cell, as many at once as CPUs (char -jobs N); then
# what each file declares against what was characterised (libcheck)
char: views
	$(ODAX) char -corner typ
	$(ODAX) libcheck -corner typ
	$(ODAX) char -corner slow
	$(ODAX) libcheck -corner slow

block: char
	for b in $(BLOCKS); do $(ODAX) block $$b || exit 1; done

# Prints the cells that have a static_current entry in the specification
# file (the cells whose outputs can draw current at rest); exits 1 when the
# entry cannot be read.
STATIC_LIST = echo 'lappend auto_path tcl; package require odax; if {[catch {puts [dict keys [odax::spec static_current]]} m]} {puts stderr $$m; exit 1}' | $(TCLSH)

# Every cell at every temperature: the functional check with the VOL/VOH
# limits (typ and slow models), the static-current check of each cell of
# CELLS that the specification lists in static_current, and a typ-model
# Liberty file for each temperature (lib/odax_typ_1p20V_<T>C.lib, not
# committed: see UNMET.md).
temps: views
	sc=$$($(STATIC_LIST)) || exit 1; \
	for t in $(TEMPS); do \
	  for k in $(TEMP_CORNERS); do \
	    for c in $(CELLS); do $(ODAX) func $$c -corner $$k -temp $$t || exit 1; done; \
	    for c in $$sc; do \
	      case " $(CELLS) " in *" $$c "*) $(ODAX) static $$c -corner $$k -temp $$t || exit 1;; esac; \
	    done; \
	  done; \
	  $(ODAX) char -corner typ -temp $$t || exit 1; \
	  $(ODAX) libcheck -corner typ -temp $$t || exit 1; \
	done

test: setup
	$(TCLSH) tests/run.tcl

# CI-time benchmark (not part of CI, 30 minutes on 8 CPUs at 5a89ab5): views,
# check and char for 1, 4 and 8 copies of odax_ha_1 under made-up names in
# a temporary folder, on 2 CPUs and on all, the test suite on both, and the
# projection for twenty three-input cells; writes docs/ci-time.md.
ci-scale: setup
	$(TCLSH) tests/ci_scale.tcl -out docs/ci-time.md
