SIGNOFF ?= signoff
CONFIG := signoff/bramp.toml
PYTHON ?= python3

.PHONY: all function test signoff bench clean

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
