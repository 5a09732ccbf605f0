SIGNOFF ?= signoff
CONFIG := signoff/bramp.toml
PYTHON ?= python3

.PHONY: all function function-plot key-figures timing-plot test signoff bench clean dr-calibration crossings layout layout-plot extracted model-check flow startup-fast

all: rtl extracted

include rtl/Makefile.inc

# the drawn array, from the kit's pcells, and the estimate of its avdd drop
KLAYOUT ?= klayout
layout:
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/bramp_array.py
	$(PYTHON) layout/avdd_drop.py build/layout/bramp_array.avdd.json

# Magic's netlist of the array, with the parallel fingers of each device merged into one, so that the
# whole-circuit benches simulate 144 devices instead of about 2500; the array's own configuration
# keeps Magic's netlist
extracted: layout
	$(SIGNOFF) extract signoff/bramp_array.toml --to build/extracted/magic
	$(PYTHON) layout/merge_fingers.py build/extracted/magic/bramp_array.spice build/extracted/bramp_array.merged.spice

# the picture of the array in doc/plots
layout-plot: layout
	$(PYTHON) doc/plots/layout.py

# whole-circuit conversion of one pixel row at typical, with the bench's commands as they run and a
# closing table
FUNCTION_RUN := build/signoff/bramp.sim.function/spec/function/tt
function: rtl extracted
	@$(PYTHON) benches/progress.py $(FUNCTION_RUN) & watcher=$$!; \
	$(SIGNOFF) sim $(CONFIG) function --corner tt; status=$$?; \
	kill $$watcher 2>/dev/null; \
	[ $$status -eq 0 ] && $(PYTHON) benches/row_table.py $(FUNCTION_RUN) $(CONFIG) 1.2

# the datasheet's key figures, from the sign-off run in build/signoff, and the timing diagrams from an
# Icarus run of the logic
key-figures:
	$(PYTHON) doc/key_figures.py

timing-plot: rtl
	$(PYTHON) doc/plots/timing.py

# the function plot, from the run that make function leaves
function-plot:
	$(PYTHON) doc/plots/function.py $(FUNCTION_RUN) doc/plots/function_tt.png

# one bench at one corner, for example: make bench BENCH=calibration CORNER=ss_cold
BENCH ?= linearity
CORNER ?= tt
bench: rtl extracted
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# full scale after a 1 us avdd ramp, at the three corners, which no row reads
startup-fast:
	$(SIGNOFF) sim $(CONFIG) startup --corner tt,ss_cold,ff_hot --at fast_ramp=1 -j 3 --out build/startup-fast

# the model on the schematic at typical, without mismatch, held to the specification's dnl and inl
model-check:
	$(SIGNOFF) sim $(CONFIG) model --corner tt --schematic --samples 0 --out build/model-check
	$(PYTHON) -m model.check build/model-check/spec/model/tt/levels.txt

test: rtl
	$(PYTHON) -m pytest -q tests
	$(MAKE) rtl-test

# bramp_ctrl through the stock OpenROAD flow to a routed block, and its figures
flow:
	flow/run.sh

signoff: rtl extracted
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

# the trim search with the reference 5 % high and 5 % low at ss_cold and ff_hot, then at ss_cold
# without and with four fixed-seed mismatch samples, two runs at a time, each set in its own folder
dr-calibration: rtl extracted
	$(SIGNOFF) sim $(CONFIG) calibration -j 2 --corner ss_cold,ff_hot --at vref_shift=0.05,-0.05 --out build/dr-calibration/vref
	$(SIGNOFF) sim $(CONFIG) calibration -j 2 --corner ss_cold --samples 4 --out build/dr-calibration/mismatch

# each block's shortest bench at the crossings of the specification's ranges, once, outside CI
CROSSINGS := ss_cold_high,ff_hot_low,ss_cold_bcs,ff_hot_wcs
crossings: rtl extracted
	$(SIGNOFF) sim signoff/crossings/bramp_crossings.toml load driver loop stability startup comp linearity --corner $(CROSSINGS) -j 4 --out build/crossings
