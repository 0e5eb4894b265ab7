# Brivane build and checks.
#   make            simulate the typical corner on the extracted core (the benches of TT_BENCHES: rf, p1db,
#                   tran, model, wake) and print one table of signoff's verdicts of those runs (brivane/summary.py);
#                   each bench's output goes to build/tt/BENCH.log and its run folder build/tt/BENCH/
#   make setup      the Python packages of requirements.txt (pip), and a check that every tool is there
#   make test       unit tests of the trim procedure, the measurements and the benches (pytest)
#   make model      compile the behavioural model model/brivane.va (OpenVAF) -> build/model/brivane.osdi
#   make layout     draw the core: layout/core.py (the kit's PCells) -> build/gds/core.gds (never committed)
#   make extract    the drawn core's netlist in the kit's cell form: make layout, signoff extract (Magic's
#                   netlist after LVS, build/extracted/magic/core.spice), layout/cellform.py merges each
#                   drawn RF cell's fingers into one instance -> build/extracted/core_cells.spice (the netlist
#                   every row runs on), then signoff extract matches that one with the schematic too
#   make lef        the drawn core's LEF abstract: build/lef/core.lef (layout/lef.py, KLayout's Python) from
#                   build/gds/core.gds and the ports of circuits/core.spice, with layout/core.pins; any drawn
#                   cell CELL: make build/lef/CELL.lef (or LEF_CELLS="core CELL")
#   make layout-png plot the drawn core into doc/core-layout.png
#   make layout-rfpad   draw the RF pad block: layout/rfpad.py (the kit's bondpad and esd PCells) ->
#                   build/gds/rfpad.gds (never committed)
#   make extract-rfpad  the pad block's netlist: make layout-rfpad, Magic's pass on the schematic without
#                   its ESD instances (Magic extracts none; build/extracted/magic_rfpad/rfpad.spice),
#                   layout/padform.py adds the kit's diode instances -> build/extracted/rfpad_cells.spice
#                   (the netlist signoff/rfpad.toml signs off on), then signoff extract matches it
#   make layout-rfpad-png   plot the pad block into doc/rfpad-layout.png
#   make footprint  the macro's footprint: each lumped inductor as the kit's inductor2 PCell (geometry from
#                   the current-sheet expression, layout/spiral.py), the ladder's cmim, the pad blocks and
#                   the drawn core, with the sum (layout/inductors.py) -> build/gds/inductors.gds and the
#                   generated table doc/footprint.md
#   make widespace  the kit's wide-line spacing rules M1.e/f and Mn.e/f on the drawn core and the RF pad
#                   block (layout/widespace.py): the kit's deck, which signoff's drc runs, reports none of them
#   make check      what CI runs: the unit tests, the layout and widespace, then signoff run on every
#                   configuration
#   make review     the design-review benches (op, swing, igate, noise) at every corner, on the
#                   schematic; printed and kept in build/review/ (doc/design_review.rst quotes them)
#   make crossings  the crossings of process, supply, temperature and passives beyond the five
#                   corners (signoff/crossings.toml); kept in build/crossings/
#   make s2p        the s2p bench at the five corners on the extracted core: Touchstone and JSON
#                   files in build/s2p/ (never committed)
#   make plots      the datasheet's plots in doc/ from build/s2p/ (brivane/plots.py), and layout-png
#   make records    the long records with the behavioural model, each beside one point of the extracted
#                   core (brivane/records.py, outside CI): every corner, two at a time, into
#                   build/records/; then doc/records.md (generated) from that run
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/brivane.toml
CONFIGS := signoff/brivane.toml signoff/core.toml signoff/crossings.toml signoff/rfpad.toml

.PHONY: all setup tt test model layout widespace lef extract layout-png layout-rfpad extract-rfpad layout-rfpad-png footprint check signoff review crossings s2p plots records clean

all: tt

# Set-up of a fresh clone: the Python packages (pip, once for each change of requirements.txt), then
# every tool that the targets run, each named when it is missing.
TOOLS := ngspice openvaf $(SIGNOFF) klayout magic netgen patch
setup: build/setup.stamp
	@missing=; for t in $(TOOLS); do command -v $$t >/dev/null 2>&1 || missing="$$missing; $$t (not on PATH)"; done; \
	  $(KLAYOUT_PYTHON) -c 'import klayout.db' >/dev/null 2>&1 || missing="$$missing; KLayout's Python module (in $(KLAYOUT_PYTHON))"; \
	  [ -d "$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || missing="$$missing; the kit ihp-sg13g2 (under PDK_ROOT=$${PDK_ROOT:-/opt/pdk})"; \
	  if [ -n "$$missing" ]; then echo "make setup: missing:$${missing#;}" >&2; exit 1; fi
build/setup.stamp: requirements.txt
	PIP_ROOT_USER_ACTION=ignore $(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

# The typical corner: one signoff sim run of each bench in its own folder build/tt/BENCH (the bench's
# own log in build/tt/BENCH/spec/BENCH/tt/), signoff's output (figures, verdicts, errors) in
# build/tt/BENCH.log and its exit code in build/tt/BENCH.status; then one table from
# signoff's verdicts of those runs (brivane/summary.py), which fails when any run failed or left a
# missing or garbled table. A further bench needs only its name in TT_BENCHES.
TT_BENCHES ?= rf p1db tran model wake
TT_OUT := build/tt
TT_SOURCE := extracted core, kit's cell form, in the schematic top level
tt: setup extract model
	@rm -rf $(TT_OUT) && mkdir -p $(TT_OUT)
	@echo "tt: each bench's output goes to $(TT_OUT)/BENCH.log and its run to $(TT_OUT)/BENCH/spec/BENCH/tt/ (signoff sim $(CONFIG) BENCH --corner tt --samples 0 --out $(TT_OUT)/BENCH)"
	@for b in $(TT_BENCHES); do start=$$(date +%s); \
	  $(SIGNOFF) sim $(CONFIG) $$b --corner tt --samples 0 --out $(TT_OUT)/$$b > $(TT_OUT)/$$b.log 2>&1; \
	  status=$$?; echo $$status > $(TT_OUT)/$$b.status; \
	  echo "tt: $$b exit $$status, $$(( $$(date +%s) - start )) s"; done
	@$(PYTHON) -m brivane.summary --corner tt --extracted core --source "$(TT_SOURCE)" $(TT_OUT) $(TT_BENCHES)

test: setup
	$(PYTHON) -m pytest -q tests

OPENVAF ?= openvaf
model: build/model/brivane.osdi
build/model/brivane.osdi: model/brivane.va
	@mkdir -p build/model
	$(OPENVAF) model/brivane.va -o $@

# KLayout's Python (the kit's PCells need its pya): $PYTHON_EXE where the machine sets it.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
KLAYOUT_ENV := KLAYOUT_PATH=$(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.tech/klayout
# The kit's PCell library writes its preprocessed modules under the temporary folder by fixed names
# and removes them: two layouts drawn at once (signoff's fault builds) would race on them, so each
# run gets a folder of its own.
layout:
	@mkdir -p build/gds
	@tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT_ENV) $(KLAYOUT_PYTHON) layout/core.py build/gds/core.gds; \
	  status=$$?; rm -rf "$$tmp"; exit $$status

# The LEF abstract of a drawn cell (layout/lef.py): MACRO CELL, CLASS BLOCK, its size, each port of
# circuits/CELL.spice as a PIN on the metal that carries its label, with DIRECTION and USE from
# layout/CELL.pins where there is one (otherwise INOUT, VDD*/VSS* POWER/GROUND), the rest of the metal as OBS.
build/lef/%.lef: build/gds/%.gds circuits/%.spice layout/lef.py $(wildcard layout/*.pins)
	@mkdir -p build/lef
	$(KLAYOUT_ENV) $(KLAYOUT_PYTHON) layout/lef.py $* $< circuits/$*.spice $@ $(wildcard layout/$*.pins)
LEF_CELLS ?= core rfpad
lef: layout layout-rfpad
	@$(MAKE) --no-print-directory $(LEF_CELLS:%=build/lef/%.lef)

# Magic's netlist (signoff extract, LVS against the schematic) and its cell form (layout/cellform.py);
# the RF pad block's netlist too (extract-rfpad), which the top level uses at both RF pins.
extract: layout extract-rfpad
	$(SIGNOFF) extract -D cellform= --to build/extracted/magic signoff/core.toml core
	$(PYTHON) layout/cellform.py build/extracted/magic/core.spice circuits/core.spice build/extracted/core_cells.spice
	$(SIGNOFF) extract signoff/core.toml core

# The footprint: the inductors drawn by the kit's inductor2 PCell, the ladder's cmim, the pad blocks
# (build/gds/rfpad.gds, or 85.8 x 78.1 um each while it is not drawn) and the core; own TMPDIR as above.
footprint: layout
	@tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT_ENV) $(KLAYOUT_PYTHON) layout/inductors.py --md doc/footprint.md; \
	  status=$$?; rm -rf "$$tmp"; exit $$status

layout-png: layout
	$(KLAYOUT_ENV) $(KLAYOUT_PYTHON) layout/plot.py build/gds/core.gds doc/core-layout.png

# The RF pad block (signoff/rfpad.toml), drawn in a temporary folder of its own like the core.
layout-rfpad:
	@mkdir -p build/gds
	@tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT_ENV) $(KLAYOUT_PYTHON) layout/rfpad.py build/gds/rfpad.gds; \
	  status=$$?; rm -rf "$$tmp"; exit $$status

# Its sign-off netlist. Magic extracts no device of the kit's ESD cells, so its pass is matched with the
# schematic less its ESD instances (padform.py --wiring); padform.py then adds the kit's diode instances
# to Magic's netlist (every capacitor kept) and signoff extract matches that with circuits/rfpad.spice.
# Old outputs go first, so a failed step leaves none behind.
extract-rfpad: layout-rfpad
	@mkdir -p build/extracted
	rm -f build/extracted/rfpad_wiring.spice build/extracted/magic_rfpad/rfpad.spice build/extracted/rfpad_cells.spice
	$(PYTHON) layout/padform.py --wiring circuits/rfpad.spice build/extracted/rfpad_wiring.spice
	$(SIGNOFF) extract -D padform= -D padschem=build/extracted/rfpad_wiring.spice --to build/extracted/magic_rfpad signoff/rfpad.toml rfpad
	$(PYTHON) layout/padform.py build/extracted/magic_rfpad/rfpad.spice circuits/rfpad.spice build/extracted/rfpad_cells.spice
	$(SIGNOFF) extract signoff/rfpad.toml rfpad

layout-rfpad-png: layout-rfpad
	$(KLAYOUT_ENV) $(KLAYOUT_PYTHON) layout/plot.py build/gds/rfpad.gds doc/rfpad-layout.png

signoff: setup extract model lef
	@status=0; for c in $(CONFIGS); do $(SIGNOFF) run $$c || status=1; done; exit $$status

# The kit's wide-line spacing rules (M1.e, M1.f, Mn.e, Mn.f) on both drawn cells: exit 1 with the places
# of any that is broken (layout/widespace.py says why signoff's drc does not show them).
widespace: layout layout-rfpad
	$(KLAYOUT_PYTHON) layout/widespace.py build/gds/core.gds build/gds/rfpad.gds

check: test widespace signoff

CORNERS := tt ss_hot ss_drop ss_cold ff_cold
review:
	@mkdir -p build/review
	@for b in op swing igate noise; do for c in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) $$b --corner $$c --schematic --samples 0 > build/review/$$b.$$c.txt 2>&1 || exit 1; \
	  cat build/signoff/brivane.sim.$$b/spec/$$b/$$c/*.log > build/review/$$b.$$c.log; \
	  grep "^$$b " build/review/$$b.$$c.txt | head -1; done; done

crossings: extract model
	@mkdir -p build/crossings
	$(SIGNOFF) run signoff/crossings.toml 2>&1 | tee build/crossings/run.txt

# One corner after another (the machine's cores are shared); a corner's old files go first, so a
# failed run leaves none behind for the plots.
S2P_RUN := build/signoff/brivane.sim.s2p/spec/s2p
s2p: extract
	@mkdir -p build/s2p
	@for c in $(CORNERS); do rm -f build/s2p/brivane_$$c.s2p build/s2p/brivane_$$c.json; \
	  $(SIGNOFF) sim $(CONFIG) s2p --corner $$c --samples 0 || exit 1; \
	  cp $(S2P_RUN)/$$c/brivane_$$c.s2p $(S2P_RUN)/$$c/brivane_$$c.json build/s2p/ || exit 1; done

# The PNGs in doc/ are generated files (brivane/plots.py from make s2p's files; the core's by layout-png), committed.
plots: layout-png
	$(PYTHON) -m brivane.plots build/s2p doc
# Two corners at a time (the machine's cores are shared); each corner in its own --out folder, since two
# signoff sim runs with one folder clash. A corner's bench output (<corner>.log: signoff sim prints only a
# digest), summary and wall time land in build/records/;
# doc/records.md is written only when every corner ran.
RECORDS_CORNERS ?= $(CORNERS)
records: extract model
	@mkdir -p build/records
	@printf '%s\n' $(RECORDS_CORNERS) | xargs -P 2 -I{} sh -c '\
	  start=$$(date +%s); \
	  $(SIGNOFF) sim $(CONFIG) records --corner {} --samples 0 --out build/records/{} > build/records/{}.txt 2>&1; \
	  status=$$?; echo $$(( $$(date +%s) - start )) > build/records/{}.seconds; \
	  cp build/records/{}/spec/records/{}/records_{}.md build/records/ 2>/dev/null || status=1; \
	  cp build/records/{}/spec/records/{}/command.log build/records/{}.log 2>/dev/null || status=1; \
	  echo "records {}: exit $$status, $$(cat build/records/{}.seconds) s wall"; exit $$status'
	$(PYTHON) -m brivane.records --collect build/records doc/records.md $(RECORDS_CORNERS)

clean:
	rm -rf build .pytest_cache
