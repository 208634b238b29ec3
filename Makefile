# OBT library: cells, views and sign-off

PYTHON := .venv/bin/python
ENV := .venv/.installed
export PDK_ROOT ?= /opt/pdk

.PHONY: all cells views lib compare blocks streams pattern gatelevel bench test signoff check check-block clean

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
CELLS := INV_X1 XOR2_X1 MUX2_X1 DFFR_X1 TAP INV_X4 BUF_X8 TIEHI TIELO FILL_X1 FILL_X4 SDFFR_X1

lib: cells
	signoff extract signoff/obt.toml $(CELLS)
	$(PYTHON) -m obt.charlib $(CELLS) --netlists build/extracted --lef build/lef/obt.lef --out build/lib --tasks build/lib/tasks.csv
	$(PYTHON) -m obt.verilog --lib build/lib/obt_typ_1p20V_25C.lib --out build/verilog

# our Liberty beside the kit's
compare: $(ENV)
	$(PYTHON) -m obt.compare --out doc/library_vs_kit.md

# the central block: Yosys, OpenROAD with no buffering, resizing or clock tree, then the GDS from our cells
BLOCK := build/block/central_block
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
SECONDS_SINCE = echo "$(1): $$(( $$(date +%s) - $(2) )) s"

blocks: $(BLOCK).gds

$(BLOCK).synth.v: rtl/central_block.v flow/synth.tcl flow/cells_map.v views/lib/obt_typ_1p20V_25C.lib
	mkdir -p $(@D)
	@start=$$(date +%s); TOP=central_block RTL=$< LIB=views/lib/obt_typ_1p20V_25C.lib OUT=$(@D) TMPDIR=/tmp \
		yosys -q -l $(@D)/synth.log -c flow/synth.tcl || { tail -5 $(@D)/synth.log; exit 1; }; \
		$(call SECONDS_SINCE,synthesis,$$start)
	@sed -n "/ cells$$/,/^$$/p" $(@D)/central_block.stat.txt

$(BLOCK).odb $(BLOCK).def $(BLOCK).v &: $(BLOCK).synth.v flow/block.tcl $(wildcard flow/platform/*.tcl) views/lef/obt.lef views/lef/obt_site.lef
	@start=$$(date +%s); BLOCK=central_block NETLIST=$< OUT=$(@D) openroad -no_init -exit flow/block.tcl > $(@D)/pnr.log 2>&1 \
		|| { tail -20 $(@D)/pnr.log; exit 1; }; $(call SECONDS_SINCE,place and route,$$start)
	@cat $(@D)/central_block.cells.txt

$(BLOCK).gds: $(BLOCK).def flow/merge_gds.py $(ENV) | cells
	$(PYTHON) flow/merge_gds.py $< $@

# the model's streams that the central block's testbench reads
streams: $(ENV)
	$(PYTHON) -m obt.block_model --out tests/cases/central_block

# the burst model: two bursts of the chip description, and the short case's streams (committed)
PATTERN_BURSTS ?= 2

pattern: $(ENV)
	$(PYTHON) -m obt.pattern chip/obt_chip.yaml --bursts $(PATTERN_BURSTS) --out build/pattern
	$(PYTHON) -m obt.pattern.runlength chip/obt_chip.yaml build/pattern/data.mem build/pattern/brst.mem --model
	$(PYTHON) -m obt.pattern tests/cases/pattern/short.yaml --bursts 3 --out tests/cases/pattern/short

# the routed netlist in Icarus, with the cells' specify delays, against the model's streams
gatelevel: $(BLOCK).v $(ENV)
	$(PYTHON) -m obt.gatelevel $<

test: $(ENV) $(BLOCK).v
	$(PYTHON) -m pytest -q tests

signoff: lib blocks
	signoff run signoff/obt.toml
	signoff run signoff/central_block.toml

# sign-off alone, on what is built already: the library, then the central block as a block design
check:
	signoff run signoff/obt.toml

check-block:
	signoff run signoff/central_block.toml

clean:
	rm -rf build
