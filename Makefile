PYTHON ?= python3
CORNER ?= tt_025C_1v80
CELLS ?= inv_2 buf_8
JOBS ?=

VENV := build/venv
VENV_PYTHON := $(VENV)/bin/python

BRWIRE := $(VENV_PYTHON) -m brwire
JOBS_FLAG := $(if $(JOBS),--jobs $(JOBS))
HD := sky130_fd_sc_hd__$(CORNER)
HDLL := sky130_fd_sc_hdll__$(CORNER)

.PHONY: all install libs ci-libs test unit signoff pending bench clean

all: libs pending

install: build/installed.stamp

build/installed.stamp: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

# full build: refined grids, committed under lib/ with their index and report
libs: install
	$(BRWIRE) characterize --twin hd --corner $(CORNER) --cells $(CELLS) --refine --out lib --report reports/$(HD).md $(JOBS_FLAG)
	$(BRWIRE) characterize --twin hdll --corner $(CORNER) --cells $(CELLS) --refine --out lib --report reports/$(HDLL).md $(JOBS_FLAG)

# ci build: the committed index, no refinement
ci-libs: install
	mkdir -p build/lib
	$(BRWIRE) characterize --twin hd --corner $(CORNER) --cells $(CELLS) --index lib/$(HD).index.json --out build/lib $(JOBS_FLAG)
	$(BRWIRE) characterize --twin hdll --corner $(CORNER) --cells $(CELLS) --index lib/$(HDLL).index.json --out build/lib $(JOBS_FLAG)

test: unit ci-libs signoff pending

unit: install
	$(VENV_PYTHON) -m pytest -q

# both configurations run even when the first fails
signoff: ci-libs
	status=0; \
	signoff run signoff/brwire_hd.toml || status=1; \
	signoff run signoff/brwire_hdll.toml || status=1; \
	exit $$status

pending: install
	$(BRWIRE) pending

bench: install
	$(VENV_PYTHON) scripts/bench_characterize.py --twin hd --corner $(CORNER) --cell inv_2

clean:
	rm -rf build
