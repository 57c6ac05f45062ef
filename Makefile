# absent-clock flow
#
#   make            build the cells and their views, then sign off the library
#   make test       unit tests, then the same build, then `signoff run` whole, then the synthesiser's test
#                   cases through the drawn checks; prints signoff/pending and the main run's verdict last
#   make datasheets build/doc/cells/CELL.md and a picture of its layout, from the committed views; signoff
#                   compares each with doc/cells/CELL.md
#   make bench-synth  seconds per cell for place, route and Magic, the CP-SAT status and bound, the router's
#                   rounds and spread (the placer, not the stored placements)
#   make router-picture  doc/router_case_dcvsl_or2.png, the README's picture of a routed N-block
#   make bench-char   characterisation transients, their cost and the projection for ring 1 on 2 cores
#   make block      async_top through OpenROAD-flow-scripts (blocks/async_top), then its testbench on the
#                   structural and the routed netlist
#   make bench-block  ORFS on two cores: wall time, peak memory, cells placed, utilisation, wire length
#   make penalty    the extraction penalty of async_c2_1: extracted over circuit delay, each arc, both corners
#
# Every step reads only what the step before wrote and stops on the first failure. Committed views are
# never written in place: each is written to build/ and signoff's [[rebuilt]] compares the two.

# The kit's .spiceinit loads its OSDI models from $PDK_ROOT/$PDK; the environment's PDK names another kit.
export PDK := ihp-sg13g2
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/absent_clock.toml
FLOW_HOME ?= /opt/orfs/flow

# Each target prints its start and its wall time.
START = @mkdir -p build && echo "== make $@ at $$(date +%T)" && date +%s > build/.start-$@
TOOK = @echo "== make $@ took $$(( $$(date +%s) - $$(cat build/.start-$@) )) s"

# Build central cells first: a broken central cell stops the build before the rest.
CENTRAL := async_c2_1 async_c2n_1
CELLS := $(CENTRAL) async_c2_2 async_c2r_1

# The synthesiser's test circuits, signed off apart from the library. CASES_MISSED are those it cannot build
# yet, each a listed miss in signoff/pending: `make cases` tries each for MISSED_TRIES placements and prints
# the refusal, and fails once one builds, so that it moves to CASES.
CASES := case_c2_stack2 case_c2_narrow_keeper case_c2_reset case_th23_hyst case_dcvsl_or2 case_dcvsl_and2
CASES_MISSED := case_dcvsl_xor2 case_dcvsl_fa
MISSED_TRIES := 1
CASES_DIR := tests/cases/synth
CASES_CONFIG := signoff/cases.toml

.PHONY: all test unit tech cells views extract char verilog kit-char datasheets block block-tb signoff cases \
	signoff-cases pending bench-synth bench-char bench-block penalty router-picture clean

all: signoff pending

test: unit tech cells views extract char verilog kit-char datasheets block block-tb signoff cases signoff-cases \
	pending

unit:
	$(START)
	$(PYTHON) -m pytest -q -m "not extracted and not block"
	$(TOOK)

# The committed rule and template tables must equal a fresh reading of the kit.
tech:
	$(START)
	mkdir -p build/tech
	$(PYTHON) -m absent_clock.rules --out build/tech/sg13g2_rules.json
	$(PYTHON) -m absent_clock.template --out build/tech/template.toml
	cmp build/tech/sg13g2_rules.json tech/sg13g2_rules.json
	diff -u tech/template.toml build/tech/template.toml
	$(TOOK)

cells:
	$(START)
	$(PYTHON) -m absent_clock.build $(CELLS) --report build/synth.jsonl
	$(TOOK)

views:
	$(START)
	for cell in $(CELLS); do $(PYTHON) -m absent_clock.views.cdl $$cell || exit 1; done
	$(TOOK)

# The characteriser reads the netlists that signoff extracts, so its figures are the ones signoff checks.
extract: cells
	$(START)
	for cell in $(CELLS); do $(SIGNOFF) extract $(CONFIG) $$cell || exit 1; done
	$(TOOK)

# The characteriser's second readings (tests marked extracted) need the extracted netlists, so they run here.
char: extract
	$(START)
	$(PYTHON) -m absent_clock.char $(CELLS)
	$(PYTHON) -m pytest -q -m extracted
	$(TOOK)

verilog: char
	$(START)
	$(PYTHON) -m absent_clock.views.verilog $(CELLS)
	$(TOOK)

# The datasheets' comparison circuits of kit cells (benches/kit), characterised by the same characteriser on
# the kit's schematic netlist, their area from the kit's LEF. c2_1_inv, async_c2_1 behind the kit's inverter,
# also takes async_c2_1's extracted netlist and LEF.
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
KIT_GATES := kitgate_c2 kitgate_c2n kitgate_c2r c2_1_inv
kit-char: extract
	$(START)
	test -f $(KIT_CELLS)/spice/sg13g2_stdcell.spice
	mkdir -p build/kit/netlist
	for gate in $(KIT_GATES); do \
	  { echo "* written by make kit-char: the kit's schematic netlist, async_c2_1's extracted netlist, then benches/kit/$$gate.sp"; \
	    echo ".include $(KIT_CELLS)/spice/sg13g2_stdcell.spice"; echo ".include $(CURDIR)/build/extracted/async_c2_1.spice"; \
	    cat benches/kit/$$gate.sp; } > build/kit/netlist/$$gate.spice || exit 1; \
	done
	$(PYTHON) -m absent_clock.char $(KIT_GATES) --cells-toml benches/kit/cells.toml --extracted build/kit/netlist \
	  --kit-lef $(KIT_CELLS)/lef/sg13g2_stdcell.lef build/lef/async_c2_1.lef --library kitgate --out build/kit/lib \
	  --build build/kit/char
	$(TOOK)

# From the committed Liberty files, so that a datasheet equals its rebuild; the pictures from build/gds.
datasheets: cells
	$(START)
	$(PYTHON) -m absent_clock.views.datasheet $(CELLS) --pictures
	$(TOOK)

# The routed block (architecture section 6): ORFS with the cells' LEF, GDS and Liberty from build/, a fresh
# run each time. blocks/async_top/config.mk names the files; its output is under build/blocks/async_top.
BLOCK_WORK := build/blocks/async_top
BLOCK_RESULTS := $(BLOCK_WORK)/results/ihp-sg13g2/async_top/base
ORFS = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/blocks/async_top/config.mk \
	ABSENT_CLOCK_ROOT=$(CURDIR)
block: cells verilog
	$(START)
	test -f $(FLOW_HOME)/Makefile
	rm -rf $(BLOCK_WORK) && mkdir -p $(BLOCK_WORK)
	$(ORFS) WORK_HOME=$(CURDIR)/$(BLOCK_WORK) NUM_CORES=$$(nproc) > $(BLOCK_WORK)/orfs.txt 2>&1 \
	  || { tail -n 40 $(BLOCK_WORK)/orfs.txt; echo "make: block: ORFS failed, log in $(BLOCK_WORK)/orfs.txt" >&2; exit 1; }
	tail -n 24 $(BLOCK_WORK)/orfs.txt
	test -f $(BLOCK_RESULTS)/6_final.odb && test -f $(BLOCK_RESULTS)/6_final.gds
	$(TOOK)

# The chain's testbench (tb/async_top_tb.v) on the structural and on the routed netlist, both receivers,
# fixed seeds.
BLOCK_SEEDS := 1 2 3
block-tb: block
	$(START)
	mkdir -p build/async_top_tb
	for netlist in blocks/async_top/async_top.v $(BLOCK_RESULTS)/6_final.v; do \
	  for env in slow fast; do for seed in $(BLOCK_SEEDS); do \
	    sh tb/run_async_top.sh build/async_top_tb $$netlist -- +env=$$env +seed=$$seed +n=64 \
	      > build/async_top_tb/run.txt || exit 1; \
	    grep -E '^(CAPACITY|SUMMARY)' build/async_top_tb/run.txt | sed "s|^|$$netlist seed $$seed: |"; \
	  done; done; \
	done
	$(PYTHON) -m pytest -q -m block
	$(TOOK)

signoff: cells views char verilog kit-char datasheets block
	$(START)
	$(SIGNOFF) run $(CONFIG) | tee build/signoff.txt; \
	last=$$(tail -n 1 build/signoff.txt); \
	case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) exit 0 ;; *) echo "make: signoff: $$last" >&2; exit 1 ;; esac
	$(TOOK)

cases:
	$(START)
	$(PYTHON) -m absent_clock.build $(CASES) --circuits $(CASES_DIR) --build build/cases --report build/cases/synth.jsonl
	for cell in $(CASES); do $(PYTHON) -m absent_clock.views.cdl $$cell --cells $(CASES_DIR) --out build/cases/cdl || exit 1; done
	for cell in $(CASES_MISSED); do \
	  if $(PYTHON) -m absent_clock.build $$cell --circuits $(CASES_DIR) --build build/cases --tries $(MISSED_TRIES) \
	      > build/cases/missed-$$cell.txt 2>&1; then \
	    echo "make: cases: $$cell builds now: move it to CASES and take its rows off signoff/pending" >&2; exit 1; \
	  fi; \
	  echo "listed miss: $$(grep -m 1 refused build/cases/missed-$$cell.txt | cut -c1-600)"; \
	done
	$(TOOK)

# Run the drawn checks only: PARTIAL is the verdict that --only gives.
signoff-cases: cases
	$(START)
	$(SIGNOFF) run $(CASES_CONFIG) --only drc,lvs,pex,lef,original,abutment --out build/cases/signoff | tee build/cases/signoff.txt; \
	last=$$(tail -n 1 build/cases/signoff.txt); \
	case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*|"SIGNOFF PARTIAL"*) exit 0 ;; *) echo "make: signoff-cases: $$last" >&2; exit 1 ;; esac
	$(TOOK)

# Print the main run's verdict last, after the open items.
pending:
	@echo "signoff/pending (every unmet figure and every part of the plan not built yet):"
	@cat signoff/pending
	@tail -n 1 build/signoff.txt

# Printed, not a timed test: the extraction penalty p of the handshake study's target (doc/circuits.md section
# 4), async_c2_1's Liberty from its extracted netlist (views/lib) over the same characteriser on its circuit.
penalty:
	$(START)
	rm -rf build/penalty && mkdir -p build/penalty/netlist
	cp cells/async_c2_1.sp build/penalty/netlist/async_c2_1.spice
	$(PYTHON) -m absent_clock.char async_c2_1 --extracted build/penalty/netlist --lef views/lef \
	  --out build/penalty/lib --build build/penalty/char
	$(PYTHON) -m absent_clock.penalty
	$(TOOK)

# Printed, not a timed test. The target is under 30 s a cell on 2 cores: the run is pinned to two cores.
bench-synth:
	@echo "bench-synth: $$(nproc) cores here, run on cores 0 and 1; target under 30 s a cell"
	taskset -c 0,1 $(PYTHON) -m absent_clock.build $(CELLS) --fresh --build build/bench-synth --report build/bench-synth.jsonl
	failed=""; for cell in $(CASES); do \
	  taskset -c 0,1 $(PYTHON) -m absent_clock.build $$cell --circuits $(CASES_DIR) --build build/cases \
	    --report build/cases/bench-synth/$$cell.jsonl || failed="$$failed $$cell"; \
	done; \
	for cell in $(CASES_MISSED); do \
	  taskset -c 0,1 $(PYTHON) -m absent_clock.build $$cell --circuits $(CASES_DIR) --build build/cases \
	    --tries 3 --report build/cases/bench-synth/$$cell.jsonl || echo "bench-synth: $$cell: a listed miss"; \
	done; \
	if [ -n "$$failed" ]; then echo "make: bench-synth: refused:$$failed" >&2; exit 1; fi

# The README's picture of a routed N-block, from the test circuit's GDS that `make cases` draws. Commit the
# PNG after running it.
router-picture: cases
	$(PYTHON) -m absent_clock.views.picture build/cases/gds/case_dcvsl_or2.gds doc/router_case_dcvsl_or2.png \
	  --size 1000x420

# Printed, not a timed test: transients, the cost of one, and the total on two workers, with the projection
# for the ten cells of ring 1 (budget 15 min).
bench-char: extract
	taskset -c 0,1 $(PYTHON) -m absent_clock.char $(CELLS) --workers 2 --build build/bench-char/runs \
	  --out build/bench-char/lib --project-cells 10

# Printed, not a timed test: async_top through ORFS pinned to two cores (budget 6 min), then its figures.
bench-block: cells verilog
	rm -rf build/bench-block && mkdir -p build/bench-block
	start=$$(date +%s); \
	taskset -c 0,1 $(ORFS) WORK_HOME=$(CURDIR)/build/bench-block NUM_CORES=2 > build/bench-block/orfs.txt 2>&1 \
	  || { tail -n 40 build/bench-block/orfs.txt; exit 1; }; \
	$(PYTHON) -m absent_clock.blockbench --work build/bench-block --wall $$(( $$(date +%s) - start ))

clean:
	rm -rf build
