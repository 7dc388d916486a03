# odax: two commands do all the set-up on a fresh machine (README):
#   make all    - the main job: views, checks, characterisation and the block
#   make test   - the test suite (ends with "N passed, N failed")
CELLS  ?= odax_ha_1
BLOCKS ?= spine
TCLSH  ?= tclsh
ODAX   := $(TCLSH) bin/odax.tcl

# Temperatures of `make temps` (the specification file's `temps`).
TEMPS  ?= -40 27 125 150
# Corners whose extracted netlists `make temps` checks at every temperature.
TEMP_CORNERS ?= typ slow

.PHONY: all setup views check char block test temps
all: setup views check char block

setup:
	bash bin/setup.sh

views: setup
	for c in $(CELLS); do $(ODAX) views $$c || exit 1; done

check: views
	for c in $(CELLS); do $(ODAX) check $$c || exit 1; done

char: views
	$(ODAX) char -corner typ
	$(ODAX) char -corner slow

block: char
	for b in $(BLOCKS); do $(ODAX) block $$b || exit 1; done

# Every cell at every temperature: the functional check with the VOL/VOH
# limits (typ and slow models) and a typ-model Liberty file for each
# temperature (lib/odax_typ_1p20V_<T>C.lib, not committed: see UNMET.md).
temps: views
	for t in $(TEMPS); do \
	  for k in $(TEMP_CORNERS); do \
	    for c in $(CELLS); do $(ODAX) func $$c -corner $$k -temp $$t || exit 1; done; \
	  done; \
	  $(ODAX) char -corner typ -temp $$t || exit 1; \
	done

test: setup
	$(TCLSH) tests/run.tcl
