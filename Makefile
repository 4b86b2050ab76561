PYTHON ?= python3
VENV = .venv
AVERS = $(VENV)/bin/avers
CORNER_TT = 1.8V,25C
export TMPDIR ?= /tmp

.PHONY: setup demo lib unit signoff test clean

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
	$(AVERS) lib cells.txt --at $(CORNER_TT)

unit: setup
	$(VENV)/bin/python -m pytest -q

signoff:
	signoff run signoff/avers.toml

test: unit lib signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
