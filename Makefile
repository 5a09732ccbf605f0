SIGNOFF ?= signoff
CONFIG := signoff/bramp.toml
PYTHON ?= python3

.PHONY: all function test signoff bench clean dr-calibration

all: rtl

include rtl/Makefile.inc

# whole-circuit conversion of one pixel row at typical
function: rtl
	$(SIGNOFF) sim $(CONFIG) function --corner tt

# one bench at one corner, for example: make bench BENCH=calibration CORNER=ss_cold
BENCH ?= linearity
CORNER ?= tt
bench: rtl
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: rtl
	$(PYTHON) -m pytest -q tests
	$(MAKE) rtl-test

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

# the trim search with the reference 5 % high and 5 % low at ss_cold and ff_hot, then at ss_cold
# without and with four fixed-seed mismatch samples, two runs at a time, each set in its own folder
dr-calibration: rtl
	$(SIGNOFF) sim $(CONFIG) calibration -j 2 --corner ss_cold,ff_hot --at vref_shift=0.05,-0.05 --out build/dr-calibration/vref
	$(SIGNOFF) sim $(CONFIG) calibration -j 2 --corner ss_cold --samples 4 --out build/dr-calibration/mismatch
