PYTHON ?= python3
CORNERS ?= tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95
CELLS ?= inv_2 buf_8
JOBS ?=

VENV := build/venv
VENV_PYTHON := $(VENV)/bin/python

BRWIRE := $(VENV_PYTHON) -m brwire
JOBS_FLAG := $(if $(JOBS),--jobs $(JOBS))
TWINS := hd hdll

STUDY := tests/cases/study/sets.json
STUDY_CORNERS := tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95

.PHONY: all install libs study stages receiver ci-libs test unit signoff pending bench clean

all: libs study stages receiver pending

install: build/installed.stamp

build/installed.stamp: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

# full build: refined grids, committed under lib/ with their index and report, each twin at each corner
libs: install
	set -e; for corner in $(CORNERS); do for twin in $(TWINS); do \
	    library=sky130_fd_sc_$${twin}__$$corner; \
	    $(BRWIRE) characterize --twin $$twin --corner $$corner --cells $(CELLS) --refine --out lib \
	        --report reports/$$library.md $(JOBS_FLAG); \
	done; done

# wires, length limits and the study sets, drawn on the committed libraries of every corner
study: libs
	$(BRWIRE) wire --corners $(STUDY_CORNERS) --sets $(STUDY) --report reports/wire.md $(JOBS_FLAG)

# direct runs of the development set on the full line, the pi and the chosen load, with each stage's SPEF,
# Verilog and SDC read by OpenSTA
stages: study
	$(BRWIRE) stages --sets $(STUDY) --set dev --out build/stages --report reports/stages.md \
	    --load-report reports/load.md --plot build/load_pi_errors.png $(JOBS_FLAG)

# the development stages up to 300 um on the real receiver, its pin capacitance and the two-piece receiver
receiver: study
	$(BRWIRE) receiver --sets $(STUDY) --set dev --longest 300 --report reports/receiver.md $(JOBS_FLAG)

# ci build: the committed index of each twin and corner, no refinement
ci-libs: install
	mkdir -p build/lib
	set -e; for corner in $(CORNERS); do for twin in $(TWINS); do \
	    library=sky130_fd_sc_$${twin}__$$corner; \
	    $(BRWIRE) characterize --twin $$twin --corner $$corner --cells $(CELLS) --index lib/$$library.index.json \
	        --out build/lib $(JOBS_FLAG); \
	done; done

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
	$(VENV_PYTHON) scripts/bench_characterize.py --twin hd --corner tt_025C_1v80 --cell inv_2

clean:
	rm -rf build
