PYTHON ?= python3
CONFIG := signoff/banhold.toml
CORNER ?= typical
JOBS := $(shell nproc)

.PHONY: all tone sim test test-python signoff char clean

all: build/th_cal.vvp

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

# BLOCK DECKS AT ONE CORNER
char:
	for deck in vgs gm_unit bias_op; do $(PYTHON) scripts/ngrun.py benches/blocks/$$deck.sp --corner $(CORNER) || exit 1; done

clean:
	rm -rf build spec
