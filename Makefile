# OBT library: cells, views and sign-off

PYTHON := .venv/bin/python
ENV := .venv/.installed
export PDK_ROOT ?= /opt/pdk

.PHONY: all cells views lib compare blocks bench test signoff check clean

all: signoff

$(ENV): pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

cells: $(ENV)
	$(PYTHON) -m obt.rules --out build/rules/sg13g2_rules.json
	$(PYTHON) -m obt.build --out build/gds
	$(PYTHON) -m obt.check --gds build/gds
	$(PYTHON) -m obt.lef --gds build/gds --out build/lef

# refresh the committed views from a fresh build
views: lib
	cp build/rules/sg13g2_rules.json rules/
	cp build/lef/obt.lef build/lef/obt_site.lef views/lef/
	mkdir -p views/lib
	cp build/lib/obt_*.lib views/lib/
	cp build/verilog/*.v views/verilog/

# bit-rate path cells in ngspice beside the kit's, on their extracted netlists
bench: cells
	signoff extract signoff/obt.toml DFFR_X1 MUX2_X1 sg13g2_dfrbp_1 sg13g2_mux2_1
	python3 benches/central_cells.py --ours build/extracted --ours cells --kit build/extracted \
		--kit $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl

# Liberty at every corner from the extracted netlists, then Verilog from the typical Liberty
CELLS := INV_X1 XOR2_X1 MUX2_X1 DFFR_X1 TAP

lib: cells
	signoff extract signoff/obt.toml $(CELLS)
	$(PYTHON) -m obt.charlib $(CELLS) --netlists build/extracted --out build/lib --tasks build/lib/tasks.csv
	$(PYTHON) -m obt.verilog --lib build/lib/obt_typ_1p20V_25C.lib --out build/verilog

# our Liberty beside the kit's
compare: $(ENV)
	$(PYTHON) -m obt.compare --out doc/library_vs_kit.md

blocks:
	@echo "make blocks: no block is built yet" >&2
	@exit 1

test: $(ENV)
	$(PYTHON) -m pytest -q tests

signoff: lib
	signoff run signoff/obt.toml

# sign-off alone, on what is built already
check:
	signoff run signoff/obt.toml

clean:
	rm -rf build
