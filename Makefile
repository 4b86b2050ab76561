PYTHON ?= python3
VENV = .venv
AVERS = $(VENV)/bin/avers
CORNER_TT = 1.8V,25C
export TMPDIR ?= /tmp

# Each stage prints its own time, from which the CI budget is kept
timed = start=$$(date +%s); $(2) || exit $$?; echo "make: $(1) took $$(( $$(date +%s) - start )) s"

.PHONY: setup demo lib sample bench unit signoff test clean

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

# The committed sample under libs/ is this build, copied as it is
sample: lib
	cp build/lib/tt_025C_1v80/avers.lib libs/tt_025C_1v80/avers.lib

# Timing of every ngspice job, simulated afresh; a benchmark, not a gate
bench: setup
	$(AVERS) lib cells.txt --at $(CORNER_TT) --no-cache
	$(VENV)/bin/python -m avers.bench build/lib/tt_025C_1v80/jobs.json

unit: setup
	@$(call timed,pytest,$(VENV)/bin/python -m pytest -q)

signoff:
	@$(call timed,signoff run,signoff run signoff/avers.toml)

test: unit lib signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
