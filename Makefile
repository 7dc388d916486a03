# odax: two commands do all the set-up on a fresh machine (README):
#   make all    - the main job: views, checks, characterisation and the block
#   make test   - the test suite (ends with "N passed, N failed")
CELLS  ?= odax_ha_1
BLOCKS ?= spine
TCLSH  ?= tclsh
ODAX   := $(TCLSH) bin/odax.tcl

.PHONY: all setup views check char block test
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

test: setup
	$(TCLSH) tests/run.tcl
