PYTHON ?= python3
CONFIG := signoff/banhold.toml
CORNER ?= typical
JOBS := $(shell nproc)

.PHONY: all tone sim test test-python signoff char crossings sweep plots layout extract layout-png clean

all: build/th_cal.vvp extract

include tests/rtl/Makefile.inc

# MAIN JOB
tone: all
	signoff sim $(CONFIG) tone --corner $(CORNER)

# one bench at one corner, e.g. make sim BENCH=settling CORNER=slow_hot
sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# TESTS
test: test-python test-rtl

test-python:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# SIGN-OFF
signoff: all
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

# BLOCK DECKS AT ONE CORNER, e.g. make char CORNER=slow_hot
BLOCK_DECKS := $(basename $(notdir $(wildcard benches/blocks/*.sp)))

char: all
	signoff sim $(CONFIG) $(BLOCK_DECKS) --corner $(CORNER) -j $(JOBS) --out build/char/$(CORNER)

# CROSSINGS OF THE RANGES, outside CI
crossings: all
	$(PYTHON) scripts/crossings.py

# MODEL SWEEP, outside CI
# THD and SFDR of the model to Nyquist and over amplitude at every corner, beside a few
# transistor points. The table and its plots go to doc/ (plots need matplotlib).
sweep: all
	$(PYTHON) scripts/sweep.py --jobs $(JOBS)
	$(PYTHON) scripts/plots.py

plots:
	$(PYTHON) scripts/plots.py

# LAYOUT AND EXTRACTION
# Magic runs in build/layout and leaves its files there. A Tcl error stops the
# script before the GDS is written, so the check below catches it.
CORE_SCHEMATIC := spice/th_core.sp spice/th_amp.sp spice/th_steer.sp spice/th_lead.sp spice/th_shift.sp

layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../layout/th_core.tcl < /dev/null > magic.log 2>&1
	test -s build/layout/th_core.gds || { grep -i error build/layout/magic.log; exit 1; }

# Both configurations simulate the folded netlist, one device for each of the schematic's.
extract: layout
	rm -rf build/extracted && mkdir -p build/extracted
	signoff extract layout/extract.toml th_core --to build/extracted
	$(PYTHON) scripts/merge_fingers.py build/extracted/th_core.spice $(CORE_SCHEMATIC) --out build/extracted/th_core.folded.spice

layout-png: layout
	$${PYTHON_EXE:-python3} scripts/layout_png.py build/layout/th_core.gds doc/th_core_layout.png

clean:
	rm -rf build spec
