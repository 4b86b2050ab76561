PYTHON ?= python3
VENV = .venv
AVERS = $(VENV)/bin/avers
CORNER_TT = 1.8V,25C
LEAK_LIB = build/leak/tt_025C_1v80/avers_leak.lib
SWEEP_ARGS = --vdd 1.4:1.95 --temp -40:125 --samples 40 --seed 7
SWEEP = build/sweep/tt_1.4-1.95V_-40-125C_40s_seed7
SWEEP_ALL = build/all/sweep/tt_1.4-1.95V_-40-125C_40s_seed7
export TMPDIR ?= /tmp

# Each stage prints its own time, from which the CI budget is kept
timed = start=$$(date +%s); $(2) || exit $$?; echo "make: $(1) took $$(( $$(date +%s) - start )) s"

.PHONY: setup demo lib leak sweep sweep-all sweep-report sample bench unit map signoff test clean

setup: $(AVERS)

$(AVERS): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

demo: setup
	$(AVERS) discover sky130_fd_sc_hd__lpflow_clkinvkapwr_2
	$(AVERS) discover sky130_fd_sc_hd__lpflow_isobufsrc_4
	$(AVERS) lib cells.txt --at $(CORNER_TT)

lib: setup
	@$(call timed,avers lib at tt_025C_1v80,$(AVERS) lib cells.txt --at $(CORNER_TT))

# OpenSTA exits 0 after a warning or an error, so its output is searched for both
leak: setup
	@$(call timed,avers leak at tt_025C_1v80,$(AVERS) leak cells.txt --corner tt)
	@AVERS_LIB=$(LEAK_LIB) sta -no_init -exit sta/read_liberty.tcl > build/leak/sta_read.log 2>&1; \
	status=$$?; cat build/leak/sta_read.log; \
	if [ $$status -ne 0 ] || grep -q -i -E "warning|error" build/leak/sta_read.log; then \
	  echo "make: OpenSTA did not read $(LEAK_LIB) cleanly"; exit 1; fi; \
	echo "make: OpenSTA read $(LEAK_LIB) with no warning"

# The gate reads the sweep's models again, with the pending list and avers lib's table at the reference corner.
# CI sweeps the three cells of cells-ci.txt; sweep-all sweeps every cell in a folder of its own.
sweep: setup
	@$(call timed,avers sweep,$(AVERS) sweep cells-ci.txt $(SWEEP_ARGS))
	@$(AVERS) gate $(SWEEP) --pending signoff/pending --lib build/lib/tt_025C_1v80/avers.lib > $(SWEEP)/gate.txt 2>&1; \
	status=$$?; cat $(SWEEP)/gate.txt; exit $$status

sweep-all: lib
	@$(call timed,avers sweep of cells.txt,$(AVERS) sweep cells.txt $(SWEEP_ARGS) --out build/all)
	@$(AVERS) gate $(SWEEP_ALL) --pending signoff/pending --lib build/lib/tt_025C_1v80/avers.lib > $(SWEEP_ALL)/gate.txt 2>&1; \
	status=$$?; cat $(SWEEP_ALL)/gate.txt; exit $$status

# The committed report is the six-cell sweep's own, with the gate's lines after it
sweep-report: sweep-all
	mkdir -p reports
	{ cat $(SWEEP_ALL)/report.md; printf '\n## Gate\n\nMade by `avers gate` on the same folder.\n\n```\n'; \
	  cat $(SWEEP_ALL)/gate.txt; printf '```\n'; } > reports/sweep.md

# The committed sample under libs/ is this build, copied as it is
sample: lib
	cp build/lib/tt_025C_1v80/avers.lib libs/tt_025C_1v80/avers.lib

# Timing of every ngspice job, simulated afresh; a benchmark, not a gate
bench: setup
	$(AVERS) lib cells.txt --at $(CORNER_TT) --no-cache
	$(VENV)/bin/python -m avers.bench build/lib/tt_025C_1v80/jobs.json
	$(AVERS) sweep cells.txt $(SWEEP_ARGS) --no-cache
	$(VENV)/bin/python -m avers.bench $(SWEEP)/jobs.json

unit: setup
	@$(call timed,pytest,$(VENV)/bin/python -m pytest -q)

# Both designs of tests/cases onto every Liberty written under build/lib and committed under libs
map: setup
	@libraries=""; \
	for library in build/lib/*/avers.lib libs/*/avers.lib; do \
	  if [ -f "$$library" ]; then libraries="$$libraries $$library"; fi; \
	done; \
	if [ -z "$$libraries" ]; then echo "make: no avers.lib under build/lib or libs to map onto"; exit 1; fi; \
	$(call timed,yosys mapping,$(VENV)/bin/python -m avers.mapping $$libraries)

signoff:
	@$(call timed,signoff run,signoff run signoff/avers.toml)

test: unit lib leak sweep map signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
