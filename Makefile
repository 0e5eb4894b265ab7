# Brivane build and checks.
#   make          simulate the typical corner (rf, p1db, tran) and print the table
#   make test     unit tests of the trim procedure and the measurement code (pytest)
#   make check    what CI runs: the unit tests, then the whole sign-off run
#   make plots    the datasheet's PNG curves from a typical-corner run (docs/*.png)
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/brivane.toml

.PHONY: all tt test check signoff plots clean

all: tt

tt:
	@for b in rf p1db tran; do $(SIGNOFF) sim $(CONFIG) $$b --corner tt || exit 1; done

test:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

check: test signoff

clean:
	rm -rf build .pytest_cache
