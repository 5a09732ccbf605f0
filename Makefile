SIGNOFF ?= signoff
CONFIG := signoff/bramp.toml
PYTHON ?= python3

.PHONY: all function test signoff bench clean dr-calibration layout layout-plot extracted

all: rtl extracted

include rtl/Makefile.inc

# the drawn array, from the kit's pcells
KLAYOUT ?= klayout
layout:
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/bramp_array.py

# Magic's netlist of the array, with the parallel fingers of each device merged into one, so that the
# benches simulate 144 devices instead of about 2500
extracted: layout
	$(SIGNOFF) extract -D array_netlist= signoff/bramp_array.toml --to build/extracted/magic
	$(PYTHON) layout/merge_fingers.py build/extracted/magic/bramp_array.spice build/extracted/bramp_array.merged.spice

# the picture of the array in doc/plots
layout-plot: layout
	$(KLAYOUT) -zz -r doc/plots/layout.py

# whole-circuit conversion of one pixel row at typical
function: rtl extracted
	$(SIGNOFF) sim $(CONFIG) function --corner tt

# one bench at one corner, for example: make bench BENCH=calibration CORNER=ss_cold
BENCH ?= linearity
CORNER ?= tt
bench: rtl extracted
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: rtl
	$(PYTHON) -m pytest -q tests
	$(MAKE) rtl-test

signoff: rtl extracted
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

# the trim search with the reference 5 % high and 5 % low, at typical
dr-calibration: rtl extracted
	for shift in 0.05 -0.05; do $(SIGNOFF) sim $(CONFIG) calibration --corner tt --at vref_shift=$$shift; done
