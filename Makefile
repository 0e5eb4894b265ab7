# Brivane build and checks.
#   make          simulate the typical corner (rf, p1db, tran) and print the table
#   make test     unit tests of the trim procedure and the measurement code (pytest)
#   make check    what CI runs: the unit tests, then the whole sign-off run
#   make review   the design-review runs (op, igate, noise benches) at every corner; printed and kept
#                 in build/review/ (docs/review.md names the figures it quotes from them)
#   make layout   draw the core (layout/core.py, the kit's PCells) into build/gds/core.gds
#   make layout-png  plot the drawn core into doc/core-layout.png
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/brivane.toml

.PHONY: all tt test check signoff review clean layout layout-png

all: tt

tt:
	@for b in rf p1db tran; do $(SIGNOFF) sim $(CONFIG) $$b --corner tt || exit 1; done

test:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

check: test signoff

CORNERS := tt ss_hot ss_drop ss_cold ff_cold
review:
	@mkdir -p build/review
	@for b in op igate noise; do for c in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) $$b --corner $$c > build/review/$$b.$$c.txt 2>&1 || exit 1; \
	  head -1 build/review/$$b.$$c.txt; done; done

# KLayout's Python (the kit's PCells need its pya); $PYTHON_EXE on this machine.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
layout:
	@mkdir -p build/gds
	$(KLAYOUT_ENV) $(KLAYOUT_PYTHON) layout/core.py build/gds/core.gds

layout-png: layout
	$(KLAYOUT_ENV) $(KLAYOUT_PYTHON) layout/plot.py build/gds/core.gds doc/core-layout.png

clean:
	rm -rf build .pytest_cache
