# absent-clock: the flow (the project's architecture, sections 3 and 9).
#
#   make            build the cells and their views, then sign off the library
#   make test       unit tests, then the same build, then `signoff run` whole; prints signoff/pending
#   make bench-synth  seconds per cell for place, route and Magic, and the CP-SAT status and bound
#
# Every step reads only what the step before wrote and stops on the first failure. Committed views are
# never written in place: each is written to build/ and signoff's [[rebuilt]] compares the two.

# The kit's .spiceinit loads its OSDI models from $PDK_ROOT/$PDK; the environment's PDK names another kit.
export PDK := ihp-sg13g2
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/absent_clock.toml

# Central cells first (architecture section 9): a broken central cell stops the build before the rest.
CENTRAL := async_c2_1
CELLS := $(CENTRAL) async_c2_2

.PHONY: all test unit tech cells views signoff pending bench-synth clean

all: signoff pending

test: unit tech cells views signoff pending

unit:
	@echo "== make $@ at $$(date +%T)"
	$(PYTHON) -m pytest -q

# The committed rule and template tables must equal a fresh reading of the kit.
tech:
	@echo "== make $@ at $$(date +%T)"
	mkdir -p build/tech
	$(PYTHON) -m absent_clock.rules --out build/tech/sg13g2_rules.json
	$(PYTHON) -m absent_clock.template --out build/tech/template.toml
	cmp build/tech/sg13g2_rules.json tech/sg13g2_rules.json
	diff -u tech/template.toml build/tech/template.toml

cells:
	@echo "== make $@ at $$(date +%T)"
	$(PYTHON) -m absent_clock.build $(CELLS) --report build/synth.jsonl

views:
	@echo "== make $@ at $$(date +%T)"
	for cell in $(CELLS); do $(PYTHON) -m absent_clock.views.cdl $$cell || exit 1; done

signoff: cells views
	@echo "== make $@ at $$(date +%T)"
	$(SIGNOFF) run $(CONFIG) | tee build/signoff.txt; \
	last=$$(tail -n 1 build/signoff.txt); \
	case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) exit 0 ;; *) echo "make: signoff: $$last" >&2; exit 1 ;; esac

pending:
	@echo "signoff/pending (every unmet figure and every part of the plan not built yet):"
	@cat signoff/pending

# Printed, not a timed test. The target is under 30 s a cell on 2 cores: the run is pinned to two cores.
bench-synth:
	@echo "bench-synth: $$(nproc) cores here, run on cores 0 and 1; target under 30 s a cell"
	taskset -c 0,1 $(PYTHON) -m absent_clock.build $(CELLS) --report build/bench-synth.jsonl

clean:
	rm -rf build
