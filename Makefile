# Tap-weight multiplier build and checks

CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Every leaf cell with a layout script is drawn; the top cell tap is assembled from its leaves
LEAVES := $(sort $(basename $(notdir $(wildcard layout/tap_*.py))))
BLOCKS := $(basename $(notdir $(wildcard layout/weight_dac.py)))
DRAWN := $(LEAVES) $(BLOCKS)
ASSEMBLY := $(if $(wildcard layout/tap.py),tap)

.PHONY: all deps generated sizing size layout rules pictures bench-% prbs test check signoff model-speed study datasheet dac-plot rejection clean

all: generated sizing layout test signoff

# Check the machine's tools and install the Python packages into the running python3
# (a virtual environment's, when one is active), once they are missing
deps:
	@for tool in ngspice signoff iverilog vvp yosys openroad; do command -v $$tool >/dev/null || { echo "error: $$tool is not installed" >&2; exit 1; }; done
	@test -d "$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" || { echo "error: the ihp-sg13g2 kit is not under PDK_ROOT" >&2; exit 1; }
	@python3 -c "import numpy, scipy, spicelib, pytest, gdstk, klayout.db, matplotlib" 2>/dev/null || python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Regenerate the decks that scripts type out
generated: benches/inl.sp benches/prbs7_pwl.inc

benches/inl.sp: benches/gen_inl.py
	python3 benches/gen_inl.py

benches/prbs7_pwl.inc: benches/gen_prbs7.py measure/prbs.py
	python3 benches/gen_prbs7.py

# Sizing tables and device sizes
sizing: build/sizing/.done

build/sizing/.done: sizing/sweep.py signoff/tap.limits.toml | deps
	python3 -m sizing.sweep

# The drawn cells' port capacitance comes from their extraction
size: build/sizing/.done deps layout
	signoff extract signoff/tap.toml $(LEAVES)
	python3 -m sizing.size --extracted $(LEAVES:%=build/extracted/%.spice)

# Layout of the drawn cells, from the kit's PCells
layout: $(DRAWN:%=build/gds/%.gds) $(ASSEMBLY:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/kit.py | deps
	python3 layout/$*.py $@

build/gds/tap.gds: $(LEAVES:%=build/gds/%.gds)

# The project's own measurement of LU.b and the wide-line spacings
rules: layout
	python3 layout/rules.py $(DRAWN:%=build/gds/%.gds) $(ASSEMBLY:%=build/gds/%.gds)

# Layout pictures for the README and the datasheet
pictures: layout
	@for cell in $(DRAWN) $(ASSEMBLY); do python3 layout/picture.py build/gds/$$cell.gds doc/$$cell.png; done

# Run one bench at one corner, for example make bench-ac CORNER=ss_hot
bench-%: deps layout
	signoff sim signoff/tap.toml $* --corner $(CORNER)

# Main job: the whole tap on PRBS7 at typical
prbs: bench-prbs

test: deps
	python3 -m pytest -q tests

# Run the two longest configurations, the equalizer's and the tap's, beside the others, and print
# their logs whole at the end; every configuration prints the time that it took
LONGEST := signoff/ffe.toml signoff/tap.toml
signoff: deps layout
	@mkdir -p build/logs
	@status=0; pids=""; \
	for config in $(LONGEST); do \
	  ( start=$$(date +%s); signoff run $$config > build/logs/$$(basename $$config).log 2>&1; code=$$?; \
	    echo "$$config took $$(( $$(date +%s) - start )) s" >> build/logs/$$(basename $$config).log; exit $$code ) & pids="$$pids $$!"; \
	done; \
	for config in $(filter-out $(LONGEST),$(CONFIGS)); do \
	  start=$$(date +%s); signoff run $$config || status=1; echo "$$config took $$(( $$(date +%s) - start )) s"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(LONGEST); do cat build/logs/$$(basename $$config).log; done; \
	exit $$status

check: test rules signoff

# Datasheet tables and plots, from the report of the last whole signoff run of signoff/tap.toml
DATASHEET_OPTIONS ?=
datasheet: deps layout
	python3 -m datasheet --model build/signoff/tap/spec/model/tt/model.json --model build/signoff/tap/spec/model/ss_hot/model.json $(DATASHEET_OPTIONS)
	python3 datasheet/published.py

# Supply and data common-mode rejection of the whole tap, printed for the datasheet:
# the five corners without mismatch, then 30 fixed-seed mismatch samples at tt
rejection: deps layout
	signoff sim signoff/tap.toml psrr cmrr --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 --out build/rejection/corners
	signoff sim signoff/tap.toml psrr cmrr --corner tt --samples 30 --out build/rejection/mismatch

# Speed of the behavioural model: 10^6 bits of PRBS7 through the three-tap equalizer,
# then the adaptive equalizer from reset
model-speed: deps
	python3 -m model.speed

# Model study of the equalizer's budgets, outside CI: node-loaded tap models at the five
# corners and the weight DAC's full scale from the adapt bench, then doc/equalizer_budget.rst
STUDY_CORNERS := tt ss_hot ss_cold ff_cold ff_hot
study: deps layout
	@mkdir -p build/study/models
	@set -e; for corner in $(STUDY_CORNERS); do \
	  signoff sim signoff/ffe.toml adapt --corner $$corner; \
	  cp build/signoff/ffe.sim.adapt/spec/adapt/$$corner/model_node.json build/study/models/$$corner.json; \
	  cp build/signoff/ffe.sim.adapt/spec/adapt/$$corner/dac_full_scale.json build/study/models/$$corner.dac.json; \
	done
	python3 -m model.study build/study/models

# The weight DAC's datasheet plot, from the runs of make crossings
dac-plot: deps
	python3 -m datasheet.dac $(DATASHEET_OPTIONS)

# Every bench at the corners and crossings of crossings/crossings.toml, outside CI
.PHONY: crossings
CROSSINGS_OPTIONS ?=
crossings: deps layout
	python3 crossings/report.py $(CROSSINGS_OPTIONS)

clean:
	rm -rf build
