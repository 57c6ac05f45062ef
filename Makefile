# absent-clock flow
#
#   make            build the cells and their views, then sign off the library
#   make test       unit tests, then the same build, then `signoff run` whole, then the synthesiser's test
#                   cases through the drawn checks; prints signoff/pending and the main run's verdict last
#   make datasheets build/doc/cells/CELL.md and a picture of its layout, from the committed views; signoff
#                   compares each with doc/cells/CELL.md
#   make bench-synth  seconds per cell for place, route and Magic, and the CP-SAT status and bound
#   make bench-char   characterisation transients, their cost and the projection for ring 1 on 2 cores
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

.PHONY: all test unit tech cells views extract char verilog kit-char datasheets signoff cases signoff-cases pending \
	bench-synth bench-char clean

all: signoff pending

test: unit tech cells views extract char verilog kit-char datasheets signoff cases signoff-cases pending

unit:
	@echo "== make $@ at $$(date +%T)"
	$(PYTHON) -m pytest -q -m "not extracted"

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

# The characteriser reads the netlists that signoff extracts, so its figures are the ones signoff checks.
extract: cells
	@echo "== make $@ at $$(date +%T)"
	for cell in $(CELLS); do $(SIGNOFF) extract $(CONFIG) $$cell || exit 1; done

# The characteriser's second readings (tests marked extracted) need the extracted netlists, so they run here.
char: extract
	@echo "== make $@ at $$(date +%T)"
	$(PYTHON) -m absent_clock.char $(CELLS)
	$(PYTHON) -m pytest -q -m extracted

verilog: char
	@echo "== make $@ at $$(date +%T)"
	$(PYTHON) -m absent_clock.views.verilog $(CELLS)

# The datasheets' comparison: a C-element of three kit cells (benches/kit), characterised by the same
# characteriser on the kit's schematic netlist, its area from the kit's LEF.
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
kit-char:
	@echo "== make $@ at $$(date +%T)"
	test -f $(KIT_CELLS)/spice/sg13g2_stdcell.spice
	mkdir -p build/kit/netlist
	{ echo "* written by make kit-char: the kit's schematic netlist, then benches/kit/kitgate_c2.sp"; \
	  echo ".include $(KIT_CELLS)/spice/sg13g2_stdcell.spice"; cat benches/kit/kitgate_c2.sp; } \
	  > build/kit/netlist/kitgate_c2.spice
	$(PYTHON) -m absent_clock.char kitgate_c2 --cells-toml benches/kit/cells.toml --extracted build/kit/netlist \
	  --kit-lef $(KIT_CELLS)/lef/sg13g2_stdcell.lef --library kitgate --out build/kit/lib --build build/kit/char

# From the committed Liberty files, so that a datasheet equals its rebuild; the pictures from build/gds.
datasheets: cells
	@echo "== make $@ at $$(date +%T)"
	$(PYTHON) -m absent_clock.views.datasheet $(CELLS) --pictures

signoff: cells views char verilog kit-char datasheets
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

# Printed, not a timed test: transients, the cost of one, and the total on two workers, with the projection
# for the ten cells of ring 1 (budget 15 min).
bench-char: extract
	taskset -c 0,1 $(PYTHON) -m absent_clock.char $(CELLS) --workers 2 --build build/bench-char/runs \
	  --out build/bench-char/lib --project-cells 10

clean:
	rm -rf build
