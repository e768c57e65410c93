# SETRO: make lib builds the library, make test runs every gate.
# NUM_CORES: cores a step may use (the flow, the DRC deck); CI has 2.
NUM_CORES ?= 2
export NUM_CORES
# A cell is a folder cells/CELL/ with CELL.mag and spec.tcl (checks/cellspec.py).
CELLS := $(foreach d,$(wildcard cells/*),$(if $(wildcard $(d)/$(notdir $(d)).mag),$(if $(wildcard $(d)/spec.tcl),$(notdir $(d)))))
# Every kit cell any spec names (kit_netlists, kit_peer), each once: extracted for the reports.
KIT_PEERS := $(shell python3 -c 'import sys; sys.path.insert(0, "checks"); import cellspec; \
  print(" ".join(sorted({k for s in cellspec.CELLS_DIR.glob("*/spec.tcl") for k in cellspec.kit_cells(s.parent.name)})))')
# TEL gates (spec tel with input and output pairs, no clocks): the cells `leak` measures.
TEL_GATES := $(shell python3 -c 'import sys; sys.path.insert(0, "checks"); import cellspec; \
  print(" ".join(c for c in cellspec.cells() if (lambda t: t.get("inputs") and t.get("outputs") and not t.get("clocks"))(cellspec.tel(c) or {})))')
SETRO := tclsh setro.tcl

.PHONY: all setup lib views char corners test ci block unmet reports signoff clean

all: lib

setup:
	bash scripts/setup.sh

# Our cells, then their kit peers extracted by the same Magic script (reports).
views: setup
	@n=0; for c in $(CELLS); do n=$$((n+1)); echo "make: views $$c ($$n of $(words $(CELLS)))"; \
	  $(SETRO) views $$c || exit 1; done
	@n=0; for p in $(KIT_PEERS); do n=$$((n+1)); echo "make: views -kit $$p ($$n of $(words $(KIT_PEERS)))"; \
	  $(SETRO) views -kit $$p || exit 1; done

# The committed Liberty: typical (27 C) and slow (125 C), from the parasitic
# netlists: one char job per cell and corner, NUM_CORES jobs at once (char merges
# its cell into the file under a lock; the cells are written in name order, so the
# bytes do not depend on which job ends first), each saying which job it is.
CHAR_TEMP := typ:27 slow:125
CHAR_RUNS := $(foreach c,$(CELLS),$(foreach k,$(CHAR_TEMP),char.$(c).$(word 1,$(subst :, ,$(k)))))
char: views
	$(MAKE) --no-print-directory -j$(NUM_CORES) $(CHAR_RUNS)

char.%:
	@mkdir -p run; cell=$(word 1,$(subst ., ,$*)); c=$(word 2,$(subst ., ,$*)); \
	t=$(word 2,$(subst :, ,$(filter $(word 2,$(subst ., ,$*)):%,$(CHAR_TEMP)))); \
	n=0; for x in $(CHAR_RUNS); do n=$$((n+1)); [ $$x = $@ ] && break; done; \
	echo "make lib: char job $$n of $(words $(CHAR_RUNS)): $$cell $$c $$t C"; \
	$(SETRO) char $$cell -corner $$c -temp $$t > run/lib.$*.log 2>&1 || { tail -20 run/lib.$*.log; exit 1; }; \
	echo "make lib: char job $$n of $(words $(CHAR_RUNS)) done: $$cell $$c $$t C"

lib: char

# Liberty for every cell at each kit corner and -40, 27, 125, 150 C, named like the
# kit's (setro_fast_1p32V_m40C.lib): one file per job, NUM_CORES jobs at once, the
# cells of a file in turn (char merges each into the file).
CORNER_RUNS := $(foreach c,typ slow fast,$(foreach t,m40 27 125 150,corner.$(c).$(t)))
corners: views
	$(MAKE) --no-print-directory -j$(NUM_CORES) $(CORNER_RUNS)

corner.%:
	@mkdir -p run; c=$(word 1,$(subst ., ,$*)); t=$(subst m,-,$(word 2,$(subst ., ,$*))); \
	f=0; for x in $(CORNER_RUNS); do f=$$((f+1)); [ $$x = $@ ] && break; done; \
	n=0; for cell in $(CELLS); do n=$$((n+1)); \
	  echo "make corners: file $$f of $(words $(CORNER_RUNS)) ($$c $$t C), cell $$n of $(words $(CELLS)): $$cell"; \
	  $(SETRO) char $$cell -corner $$c -temp $$t > run/corners.$*.log 2>&1 || { tail -20 run/corners.$*.log; exit 1; }; done; \
	echo "make corners: file $$f of $(words $(CORNER_RUNS)) ($$c $$t C) done"

# The routed test block, with its DRC, LVS and STA.
block: views
	$(MAKE) -C block

# Every gate, each damaged copy shown failing, in stages (scripts/stages.py): the
# central cells (the TEL chain's), the routed block, the sequential cells, the other
# cells, each run only if the ones before it passed; then the sign-off check.
# TEST_JOBS pytest-xdist workers (default NUM_CORES), each test group on one worker,
# the longest groups first (tests/conftest.py); TEST_JOBS=1 runs them in one process
# with -s, printing what each test caught.
TEST_JOBS ?= $(NUM_CORES)
test: setup
	TEST_JOBS=$(TEST_JOBS) python3 scripts/stages.py --views --times run/ci_time.md

# reports/signoff.md from the records of the last `make test` (commit it).
signoff:
	python3 scripts/signoff.py

ci: test

# The committed reports: figures beside the kit netlists of extracted kit cells, a picture
# of the layout; the TEL chain's margin table; each TEL gate's energy per cycle against MF
# beside its references (leak); t_eval against the rail skew at every temperature; the
# routed block's TEL path before and after routing (block.md); then the unmet list
# rewritten from them. Run it on a committed tree and commit its outputs together: each
# report's run line names the commit its figures came from.
reports: views
	@n=0; for c in $(CELLS); do n=$$((n+1)); echo "make: report $$c ($$n of $(words $(CELLS)))"; \
	  python3 scripts/report.py $$c || exit 1; \
	  KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd gds=build/views/$$c/$$c.gds \
	    -rd cell=$$c -rd png=reports/$$c.png -r scripts/layout_png.py || exit 1; done
	python3 checks/margin.py --report reports/tel_chain.md
	@n=0; for c in $(TEL_GATES); do n=$$((n+1)); echo "make: leak $$c ($$n of $(words $(TEL_GATES)))"; \
	  $(SETRO) leak $$c -mf 1,2,3,4 || exit 1; done
	python3 checks/temperature.py --report reports/temperature.md
	$(MAKE) -C block flow
	python3 checks/block_spice.py --report reports/block.md
	python3 checks/unmet.py --write

unmet:
	@cat unmet.tsv

clean:
	rm -rf run build
