# ----------------------------------------------------------------------------------------------
# Makefile: PASQ tests, layouts, sign-off and records
# ----------------------------------------------------------------------------------------------
#   make sim BENCH= CORNER=   one bench, one corner
#   make test                 post scripts' and model's tests
#   make signoff              every configuration in signoff/, whole
#   make tails CORNER=        tail mirrors' block deck, outside CI
#   make gds                  three blocks and the macro, build/gds/
#   make layout-png           core and macro pictures
#   make model-records        model's long records, outside CI
#   make plots                datasheet plots from the last sign-off
#   make crossings            range crossings, outside CI
PYTHON ?= python3
# a Python with the klayout module, for make gds
PYTHON_EXE ?= /opt/eda/bin/python3
BENCH ?= dc
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test signoff sim tails clean

test:
	$(PYTHON) -m pytest -q tests

signoff: gds
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

sim: gds
	signoff sim signoff/pasq.toml $(BENCH) --corner $(CORNER)

tails: gds
	signoff sim signoff/pasq.toml tails --corner $(CORNER) --samples 0

.PHONY: gds layout-png

# three blocks, then the macro that places them; then the two kit rules on each.
# A private TMPDIR: the kit's PCell library writes a fixed-name file there, and two builds at
# once (signoff's fault copies) tread on each other.
GDS := pasq_core pasq_tails pasq_out pasq
gds:
	@set -e; t=$$(mktemp -d); trap 'rm -rf $$t' EXIT; \
	for s in core tails out pasq; do echo "== layout/$$s.py"; TMPDIR=$$t $(PYTHON_EXE) layout/$$s.py; done; \
	s=0; for g in $(GDS); do echo "== layout/rules.py build/gds/$$g.gds"; \
	  $(PYTHON_EXE) layout/rules.py build/gds/$$g.gds || s=1; done; exit $$s

layout-png: gds
	$(PYTHON_EXE) layout/png.py build/gds/pasq_core.gds doc/core-layout.png
	$(PYTHON_EXE) layout/png.py build/gds/pasq.gds doc/pasq-layout.png

# datasheet plots from the last make signoff; installs numpy, matplotlib
.PHONY: plots
plots: layout-png
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy matplotlib
	$(PYTHON) doc/plots.py --spec build/signoff/pasq/spec --out doc/plots

# range crossings: each block's shortest bench, no samples
# ring also at ff_lovdd_hot, the X port's least common mode
XCORNERS := ss_hivdd_cold ff_lovdd_hot ss_rcbcs_cold ss_rcbcs_hot ff_rcwcs_cold ff_rcwcs_hot
XRUNS := $(foreach c,$(XCORNERS),dc:$(c) tails:$(c) ac:$(c)) open:slow_cold open:fast_cold \
         ramp:slow_cold ramp:fast_cold ring:tt ring:fast_cold ring:ff_lovdd_hot
.PHONY: crossings
crossings: gds
	@mkdir -p build/crossings
	@set -e; for r in $(XRUNS); do b=$${r%%:*}; c=$${r#*:}; log=build/crossings/$$b.$$c.log; \
	  echo "== signoff sim crossings/crossings.toml $$b --corner $$c --samples 0"; \
	  if signoff sim crossings/crossings.toml $$b --corner $$c --samples 0 > $$log 2>&1; \
	  then cat $$log; else cat $$log; echo "crossings: $$b at $$c failed" >&2; exit 1; fi; \
	done

clean:
	rm -rf build .pytest_cache

# records too long for CI: the model bench, then its parameter file
MODEL_RUN := build/signoff/pasq.sim.model/spec/model/$(CORNER)
.PHONY: model-records
model-records: gds
	signoff sim signoff/pasq.toml model --corner $(CORNER) --samples 0
	$(PYTHON) model/records.py $(MODEL_RUN)/params.json --out doc/model-records.md \
	  --run "signoff sim signoff/pasq.toml model --corner $(CORNER) --samples 0"
