# absent-clock flow
#
#   make            build the cells and their views, then sign off the library
#   make test       unit tests, then the same build, then `signoff run` whole, then the synthesiser's test
#                   cases through the drawn checks; prints signoff/pending and the main run's verdict last
#   make bench-synth  seconds per cell for place, route and Magic, and the CP-SAT status and bound
#
# Every step reads only what the step before wrote and stops on the first failure. Committed views are
# never written in place: each is written to build/ and signoff's [[rebuilt]] compares the two.

# The kit's .spiceinit loads its OSDI models from $PDK_ROOT/$PDK; the environment's PDK names another kit.
export PDK := ihp-sg13g2
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/absent_clock.toml

# Build central cells first: a broken central cell stops the build before the rest.
CENTRAL := async_c2_1
CELLS := $(CENTRAL) async_c2_2

# The synthesiser's test circuits, signed off apart from the library.
CASES := case_c2_stack2 case_c2_narrow_keeper case_c2_reset case_th23_hyst
CASES_DIR := tests/cases/synth
CASES_CONFIG := signoff/cases.toml

.PHONY: all test unit tech cells views signoff cases signoff-cases pending bench-synth clean

all: signoff pending

test: unit tech cells views signoff cases signoff-cases pending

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

cases:
	@echo "== make $@ at $$(date +%T)"
	$(PYTHON) -m absent_clock.build $(CASES) --circuits $(CASES_DIR) --build build/cases --report build/cases/synth.jsonl
	for cell in $(CASES); do $(PYTHON) -m absent_clock.views.cdl $$cell --cells $(CASES_DIR) --out build/cases/cdl || exit 1; done

# Run the drawn checks only: PARTIAL is the verdict that --only gives.
signoff-cases: cases
	@echo "== make $@ at $$(date +%T)"
	$(SIGNOFF) run $(CASES_CONFIG) --only drc,lvs,pex,lef,original,abutment --out build/cases/signoff | tee build/cases/signoff.txt; \
	last=$$(tail -n 1 build/cases/signoff.txt); \
	case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*|"SIGNOFF PARTIAL"*) exit 0 ;; *) echo "make: signoff-cases: $$last" >&2; exit 1 ;; esac

# Print the main run's verdict last, after the open items.
pending:
	@echo "signoff/pending (every unmet figure and every part of the plan not built yet):"
	@cat signoff/pending
	@tail -n 1 build/signoff.txt

# Printed, not a timed test. The target is under 30 s a cell on 2 cores: the run is pinned to two cores.
bench-synth:
	@echo "bench-synth: $$(nproc) cores here, run on cores 0 and 1; target under 30 s a cell"
	taskset -c 0,1 $(PYTHON) -m absent_clock.build $(CELLS) --report build/bench-synth.jsonl
	failed=""; for cell in $(CASES); do \
	  taskset -c 0,1 $(PYTHON) -m absent_clock.build $$cell --circuits $(CASES_DIR) --build build/cases \
	    --report build/cases/bench-synth/$$cell.jsonl || failed="$$failed $$cell"; \
	done; \
	if [ -n "$$failed" ]; then echo "make: bench-synth: refused:$$failed" >&2; exit 1; fi

clean:
	rm -rf build
