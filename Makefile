# PASQ: four-quadrant multiplier tap cell on IHP SG13G2.
#   make sim BENCH=dc CORNER=tt        one bench at one corner, printing its figures (builds
#                                      the layouts first)
#   make test                          the measurement scripts' and the model's tests (pytest)
#   make signoff                       every configuration in signoff/, whole (the sign-off)
#   make tails CORNER=tt               the tail mirrors' block deck, one corner (outside CI)
#   make gds                           build/gds/: pasq_core.gds (layout/core.py, with the core's
#                                      wiring figures in pasq_core.wiring.json), pasq_tails.gds,
#                                      pasq_out.gds and the macro pasq.gds (never committed)
#   make layout-png                    doc/core-layout.png and doc/pasq-layout.png, the drawn
#                                      core and the macro
#   make model-records                 the model's records outside CI (fine-grid linearity to
#                                      +-1.25 FS, the error surface): doc/model-records.md
#   make plots                         the datasheet's plots, doc/plots/*.png, from the last
#                                      sign-off run of signoff/pasq.toml, and the drawn core and macro
#   make crossings                     each block's shortest bench at the range crossings, outside
#                                      CI (crossings/crossings.toml; logs in build/crossings/)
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

# Each block's script writes its GDS; layout/pasq.py reads the three and places them.
gds:
	$(PYTHON_EXE) layout/core.py
	$(PYTHON_EXE) layout/tails.py
	$(PYTHON_EXE) layout/out.py
	$(PYTHON_EXE) layout/pasq.py

layout-png: gds
	$(PYTHON_EXE) layout/png.py build/gds/pasq_core.gds doc/core-layout.png
	$(PYTHON_EXE) layout/png.py build/gds/pasq.gds doc/pasq-layout.png

# The datasheet's plots (doc/plots.py, python3 with numpy and matplotlib) from the files the
# benches wrote in build/signoff/pasq/spec/ (make signoff first), and the drawn core.
.PHONY: plots
plots: layout-png
	$(PYTHON) doc/plots.py --spec build/signoff/pasq/spec --out doc/plots

# The crossings of the specification's ranges (doc/crossings.md records the figures): the dc
# bench with no samples (core and output stage), the tails' block deck and the ac bench at each
# crossing, the open-output case (bench open) and the supply ramp with the reference arriving
# late (bench ramp) at the locked slow_cold and fast_cold corners, and the X port with 1 nH a
# side (bench ring) at tt, fast_cold and the ff_lovdd_hot crossing, where its common mode is least.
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

# Records too long for CI, from the model: its bench at one corner (parameters from block runs),
# then model/records.py on the parameter file it wrote.
MODEL_RUN := build/signoff/pasq.sim.model/spec/model/$(CORNER)
.PHONY: model-records
model-records: gds
	signoff sim signoff/pasq.toml model --corner $(CORNER) --samples 0
	$(PYTHON) model/records.py $(MODEL_RUN)/params.json --out doc/model-records.md \
	  --run "signoff sim signoff/pasq.toml model --corner $(CORNER) --samples 0"
