# PASQ: four-quadrant multiplier tap cell on IHP SG13G2.
#   make test                          the measurement scripts' tests (pytest)
#   make signoff                       every configuration in signoff/, whole (the sign-off)
#   make sim BENCH=dc CORNER=tt        one bench at one corner, while designing
#   make tails CORNER=tt               the tail mirrors' block deck, one corner (outside CI)
PYTHON ?= python3
BENCH ?= dc
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test signoff sim tails clean

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

sim:
	signoff sim signoff/pasq.toml $(BENCH) --corner $(CORNER)

tails:
	signoff sim signoff/pasq.toml tails --corner $(CORNER) --samples 0

clean:
	rm -rf build .pytest_cache
