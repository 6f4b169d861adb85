# Tap-weight multiplier build and checks

CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all generated sizing size bench-% prbs test check signoff clean

all: generated sizing test signoff

# Regenerate the decks that scripts type out
generated: benches/inl.sp benches/prbs7_pwl.inc

benches/inl.sp: benches/gen_inl.py
	python3 benches/gen_inl.py

benches/prbs7_pwl.inc: benches/gen_prbs7.py measure/prbs.py
	python3 benches/gen_prbs7.py

# Sizing tables and device sizes
sizing: build/sizing/.done

build/sizing/.done: sizing/sweep.py signoff/tap.limits.toml
	python3 -m sizing.sweep

size: build/sizing/.done
	python3 -m sizing.size

# Run one bench at one corner, for example make bench-ac CORNER=ss_hot
bench-%:
	signoff sim signoff/tap.toml $* --corner $(CORNER)

# Main job: the whole tap on PRBS7 at typical
prbs: bench-prbs

test:
	python3 -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

check: test signoff

# Every bench at the corners and crossings of crossings/crossings.toml, outside CI
.PHONY: crossings
CROSSINGS_OPTIONS ?=
crossings:
	python3 crossings/report.py $(CROSSINGS_OPTIONS)

clean:
	rm -rf build
