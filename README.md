# OpticBurstTestchip

OpticBurstTestchip is a shuttle die on IHP SG13G2 that generates 1.25 Gb/s G-PON upstream bursts by itself. It is built from our own standard-cell library on a 5.04 um row (12 Metal1 tracks of 0.42 um, site `ObtSite` of 0.48 um). Every cell is a KLayout PCell in Python, drawn from a rule table taken from the kit's own DRC rule files, and is signed off with the kit's DRC and LVS.

The library holds the five central cells (INV_X1, XOR2_X1, MUX2_X1, DFFR_X1 and TAP) and the seven more of the core (INV_X4, BUF_X8, TIEHI, TIELO, FILL_X1, FILL_X4 and the scan flop SDFFR_X1), with Liberty at the three corners of the kit's own Liberty (`views/lib/obt_CORNER.lib`) from our characteriser `obt.charlib`, and Verilog models with `specify` blocks (`views/verilog/CELL.v`). The row template is described in `doc/template.md`, the way a cell is drawn in `doc/drawing.md`, the characteriser in `doc/characterisation.md`, the bit-rate path cells and their figures beside the kit's in `doc/central_cells.md`, every cell beside its nearest kit cell in `doc/library_vs_kit.md`, and the faults found in the plan before design work are kept in `doc/design_review.rst`.

The cells are placed and routed in the central block (`rtl/central_block.v`, `doc/central_block.md`): a 64-stage shift chain, a PRBS-7 word source on a divided word clock and one common-load serialiser lane, synthesised by Yosys and placed and routed by OpenROAD on our platform `flow/platform/`. Its testbench (`benches/central_block_tb.sv`) compares DATA and SO with streams that the cycle model writes, in Verilator and in Icarus, and the block is signed off as a block design on our library (`signoff/central_block.toml`, `designs/central_block.json`, `flow/central_block.sdc`).

The bursts that the die will send are set in the chip description `chip/obt_chip.yaml`. The package `obt.pattern` reads and checks it, proves that its PRBS polynomial is maximal length, writes the bit-exact DATA and BRST streams, and checks a stream's bursts by position (`doc/pattern.md`).

## Set-up

Both commands work on a fresh machine; each installs the project's Python environment (`.venv`) first.

| command | what it does |
|---|---|
| `make signoff` | builds the rule table, every cell's GDS and LEF, runs our template check, extracts and characterises the cells (`make lib`), builds the central block (`make blocks`) and then runs `signoff run signoff/obt.toml` and `signoff run signoff/central_block.toml` |
| `make test` | places and routes the central block if it is not built, then runs the project's tests |

CI runs `bash .ci/run`, which installs what is missing, runs `make blocks`, `make test`, `make lib`, `make check` and `make check-block`, prints the wall time and core-seconds (user plus system time) of each step, the wall time of synthesis and of place and route, and the open items of `signoff/pending`.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off command, installed on the machine (`signoff help`); only a last line of SIGNOFF PASS is signed off |
| KLayout (Python module `klayout`, from PyPI into `.venv`) | PCells, GDS, LEF writer, template check |
| PyYAML (from PyPI into `.venv`) | reads the chip description |
| Magic, Netgen, KLayout, ngspice | run by `signoff` for DRC, LVS, extraction and simulation |
| ngspice with the kit's models (`PDK=ihp-sg13g2`) | our characteriser and benches, one thread a run |
| Yosys, with tcllib's `json` package | synthesis of the central block onto our cells, which refuses an x or z bit on any pin; reads the generated Verilog in the tests |
| OpenROAD, with the kit's technology LEF and the IHP layer map of OpenROAD-flow-scripts (`$FLOW_HOME`, default `/opt/orfs/flow`) where they lie | place and route; the map also serves KLayout's DEF reader |
| Icarus Verilog | the testbench on the routed netlist with `specify` delays; reads the generated Verilog in the tests |
| Verilator | run by `signoff` for the block's testbench, gate simulation and mutants |
| IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | rule files, layer names, device models |

## Targets

| target | output |
|---|---|
| `make cells` | `build/rules/sg13g2_rules.json`, `build/gds/CELL.gds`, `build/lef/obt.lef` and `obt_site.lef` |
| `make lib` | `signoff extract` of every cell, then `build/lib/obt_CORNER.lib` at the three corners and `build/verilog/CELL.v` from the typical one; prints a line at each tenth of its tasks, then the CPU seconds of ngspice of each cell at each corner and the trials a point of a flop's searches |
| `make views` | makes `lib`, then copies the rule table, LEF, Liberty and Verilog from `build/` over the committed ones |
| `make compare` | `doc/library_vs_kit.md` from the committed Liberty and the kit's |
| `make check` | `signoff run signoff/obt.toml` alone, on what is built already |
| `make check-block` | `signoff run signoff/central_block.toml` alone, on what is built already |
| `make bench` | DFFR_X1 and MUX2_X1 beside sg13g2_dfrbp_1 and sg13g2_mux2_1 in ngspice at the slow and typical corners, `build/benches/central_cells.md` |
| `make blocks` | `build/block/central_block.{synth.v,odb,def,v,gds}` and `central_block.cells.txt` (cells by master, area and utilisation) |
| `make streams` | `tests/cases/central_block/*.mem`, the model's SI, SE, SO and DATA streams that the testbench reads (committed) |
| `make pattern` | the burst model's DATA and BRST for two bursts of `chip/obt_chip.yaml` in `build/pattern/`, checked by `obt.pattern.runlength`, and the short case's streams `tests/cases/pattern/short/*.mem` (committed); prints the burst length, the payload period and the maximal-length proof |
| `make gatelevel` | the testbench on the routed netlist in Icarus with the cells' `specify` delays, two reset phases of 256 CLK edges |

Four benches run outside the targets. `benches/pad_driver.py` sizes BUF_X8's first stage into the input of the DATA and BRST output pads and sets its delay there beside sg13g2_buf_8's (`runs/pad_driver.txt`). `benches/leakage.py` measures our cells' and the kit's leakage by one definition (`runs/leakage.csv`), and `benches/search_cost.py` times a flop's constraint searches for a given source tree and compares two such runs (`runs/search_cost.txt`), both described in `doc/characterisation.md`. `benches/pattern_speed.py` gives the burst model's bits per second and memory for 1,000 bursts of PRBS-7 and PRBS-31 (`runs/pattern_speed.txt`, `doc/pattern.md`). The library's sign-off also runs `benches/fclk_release.sp`, the central block's FCLK reset release on the extracted cells, at every corner and at the slow devices with 1.08 V and −40 °C (`doc/central_block.md`).

Nothing under `build/` is committed. Generated files that are committed (the rule table, LEF, Liberty, Verilog, the testbenches' streams and `doc/library_vs_kit.md`) name their generator on their first line. `signoff run` holds the first four equal to a fresh build, and `tests/test_block.py` and `tests/test_pattern_model.py` the streams. `runs/signoff.csv` holds the central block's main figures, which its sign-off's `record` check holds each run to within 2%; after a change that moves them, `signoff run signoff/central_block.toml --record` writes it again.

## Open items

`signoff/pending` lists every figure, cell, check and fault of the specification that is not met or not built yet, each with its reason. `signoff run` ends in SIGNOFF OPEN while a listed item fails, and no release is cut while the list holds a row.
