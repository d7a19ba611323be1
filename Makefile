# piecegrid: `make study` runs the default job (every corner, plain and extracted netlists;
# `make study CORNERS=tt NETLISTS=plain` a subset), `make test` the checks CI runs.
PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
STAMP  := $(VENV)/.installed
JOBS   ?= $(shell nproc)
CORNERS  ?= tt,ss,ff
NETLISTS ?= plain,extracted

.PHONY: study test bench clean fixtures

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $(STAMP)

study: $(STAMP)
	$(PY) -m piecegrid study -j $(JOBS) --corners $(CORNERS) --netlists $(NETLISTS)

test: $(STAMP)
	$(PY) -m pytest -ra

bench: $(STAMP)
	$(PY) -m piecegrid.bench -j $(JOBS)

clean:
	rm -rf build

# tests/fixtures/ holds files taken from elsewhere, written by command (a test checks they match)
fixtures: $(STAMP)
	$(PY) -m piecegrid.proofs.reference ../shared/reference tests/fixtures/reference_inv_x2.lib
