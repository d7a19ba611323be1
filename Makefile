# piecegrid: `make study` runs the default job (every corner, plain and extracted netlists;
# `make study CORNERS=tt NETLISTS=plain` a subset), `make test` the checks CI runs, `make env` the environment alone.
PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
STAMP  := $(VENV)/.installed
JOBS   ?= $(shell nproc)
CORNERS  ?= tt,ss,ff
NETLISTS ?= plain,extracted

# gcd (OpenROAD-flow-scripts, sky130hd) timed with piecegrid's library: the flow runs once into build/;
# combinational cells on their certified release grids, flip-flops on GCD_GRID
GCD_FLOW    := $(abspath build/gcd/flow)
GCD_RESULTS := $(GCD_FLOW)/results/sky130hd/gcd/base
GCD_GRID    ?= --release --size 7 --spacing log,log
GCD_EXTRACTED := build/gcd/extracted/extracted_c.spice

.PHONY: env study test bench clean fixtures gcd gcd-extracted

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $(STAMP)

# the Python environment alone (.venv, from the registry): what the quick start needs besides the tools
env: $(STAMP)

study: $(STAMP)
	PIECEGRID_COMMAND="make study CORNERS=$(CORNERS) NETLISTS=$(NETLISTS) JOBS=$(JOBS)" \
		$(PY) -m piecegrid study -j $(JOBS) --corners $(CORNERS) --netlists $(NETLISTS)

test: $(STAMP)
	$(PY) -m pytest -ra

bench: $(STAMP)
	$(PY) -m piecegrid.bench -j $(JOBS)

$(GCD_RESULTS)/6_final.spef:
	@test -n "$(FLOW_HOME)" || { echo "make gcd: FLOW_HOME (OpenROAD-flow-scripts' flow folder) is not set"; exit 1; }
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(FLOW_HOME)/designs/sky130hd/gcd/config.mk WORK_HOME=$(GCD_FLOW)

# gcd's cells (GCD_GRID), then OpenSTA with the shipped and piecegrid's library, the comparison and the SPICE
# referee
gcd: $(STAMP) $(GCD_RESULTS)/6_final.spef
	$(PY) -m piecegrid characterize --cells-from-netlist $(GCD_RESULTS)/6_final.v --skip-unsupported $(GCD_GRID) \
		--netlist-kind plain --out build/gcd/liberty --name piecegrid_gcd_tt -j $(JOBS) --check
	$(PY) -m piecegrid design --verilog $(GCD_RESULTS)/6_final.v --spef $(GCD_RESULTS)/6_final.spef \
		--sdc $(GCD_RESULTS)/6_final.sdc --liberty build/gcd/liberty/piecegrid_gcd_tt.lib --out build/gcd \
		--report reports/gcd-tt.md -j $(JOBS)

# the same on Magic extractions of gcd's cells (LVS-checked): the library characterised on them, the referee
# simulating them
gcd-extracted: $(STAMP) $(GCD_RESULTS)/6_final.spef
	$(PY) -m piecegrid extract --cells-from-netlist $(GCD_RESULTS)/6_final.v --method c --out build/gcd/extracted
	$(PY) -m piecegrid characterize --cells-from-netlist $(GCD_RESULTS)/6_final.v --skip-unsupported $(GCD_GRID) \
		--netlist $(GCD_EXTRACTED) --netlist-kind extracted --out build/gcd/liberty --name piecegrid_gcd_tt_extracted -j $(JOBS) --check
	$(PY) -m piecegrid design --verilog $(GCD_RESULTS)/6_final.v --spef $(GCD_RESULTS)/6_final.spef \
		--sdc $(GCD_RESULTS)/6_final.sdc --liberty build/gcd/liberty/piecegrid_gcd_tt_extracted.lib \
		--netlist $(GCD_EXTRACTED) --out build/gcd/extracted --report reports/gcd-tt-extracted.md -j $(JOBS)

clean:
	rm -rf build

# tests/fixtures/ holds files taken from elsewhere, written by command (a test checks they match)
fixtures: $(STAMP)
	$(PY) -m piecegrid.proofs.reference ../shared/reference tests/fixtures/reference_inv_x2.lib
