# Central block

The central block is the first block placed and routed from our cells. It uses every cell of the library drawn so far (INV_X1, XOR2_X1, MUX2_X1, DFFR_X1, SDFFR_X1, TAP, INV_X4, BUF_X8, TIEHI, TIELO, FILL_X1 and FILL_X4), and it holds a small copy of each kind of logic that the die needs: a 64-stage shift chain on CLK whose first stage is a scan flop, a divide-by-eight word clock, a PRBS-7 word source on that clock, and one serialiser lane of the common-load design on FCLK. The RTL is `rtl/central_block.v`, `make blocks` builds it into `build/block/`, and it is signed off as a block design by `signoff run signoff/central_block.toml`.

| port | direction | function |
|---|---|---|
| FCLK | in | bit clock, 800 ps |
| CLK | in | shift-chain clock, 20 ns |
| RST_N | in | asynchronous reset, low active, released through a synchroniser and release flops in each clock domain |
| SI | in | shift-chain input, sampled on the rising edge of CLK while SE is low |
| SE | in | scan enable of the chain's first stage, sampled on the rising edge of CLK: high, the chain recirculates |
| SO | out | shift-chain output: SI delayed by 64 CLK edges, or SO itself 64 edges earlier where SE was high |
| DATA | out | serial PRBS-7 stream, one bit an FCLK period, bit 0 of each word first |

## Operation

Every data port passes through a BUF_X8, so no port meets logic directly. The clock ports enter their own trees.

Each clock domain leaves reset in three steps. A two-stage synchroniser takes RST_N on its RN pins and a one from TIEHI on its first flop's D, and its second stage feeds release flops. On CLK the release flops take the synchronised reset on D and RN. On FCLK they take it on RN alone and the one from TIEHI on D, which is the same function with half the load on the synchroniser: with D on it too, its eight pins missed setup by 129 ps at the slow corner once DFFR_X1's flop core was resized for a faster QN. Each release flop clears at most eight flops, so no reset net has more than eight loads:

| domain | synchroniser | release flops | each releases |
|---|---|---|---|
| CLK | 2 flops | 8, fed through two levels of INV_X1, because they are 16 pins | 8 chain stages |
| FCLK | 2 flops | 4, fed directly on RN (4 pins) | the divider, its copy and the load tree (8), the word register (8), selects and stages 0 to 3 (8), selects and stages 4 to 7 (8) |

RST_N itself reaches only the four RN pins of the two synchronisers. A domain leaves reset just after the third edge of its clock after RST_N rises. RST_N must stay low for at least 1 ns at the block's port. That covers the synchronisers' RN pulse width at the slow corner (269 ps from our Liberty at the 46 ps slew of the port's BUF_X8 into those four pins and 20 fF of wire, 282 ps with the 5% derate, less the 7 ps by which the BUF_X8's falling delay exceeds its rising one), and it is one FCLK period, so the first FCLK synchroniser stage also samples the low level. `tests/test_block.py` makes that hand calculation at each corner.

The tie net of TIEHI `u_one` carries six D pins: the first stage of each synchroniser and the four FCLK release flops. DFFR_X1's D is a transmission gate onto its master node, and while a flop is held in reset that node is pulled low in every clock-high phase, so each falling FCLK edge joins up to five discharged master nodes to the tie net. TIEHI must bring the net and those nodes back above the master's threshold within the 400 ps low phase, or the first synchroniser stage never takes the one. The library bench `benches/fclk_release.sp` runs this part of the block on the extracted cells: the tie net, both synchronisers (CLK idle high), the four release flops, the FCLK tree with every flop that it clocks and the word register, the port drivers (INV_X1 from 50 ps sources) and the RST_N port buffer, with 0.173 fF/um of wire over 10 um plus 8 um a load pin. It starts once from a settled supply and once from a 1 ns supply ramp with RST_N released 5.4 ns after it, and gives the FCLK edge on which each release flop rises. The library's sign-off holds that edge to 3 at every corner and at the slow devices with 1.08 V and −40 °C. In its run on the tree of the commit that gives TIEHI its driven form, every release flop rose on edge 3:

| condition | settled supply | supply ramp |
|---|---|---|
| typ_1p20V_25C | 3 | 3 |
| slow_1p08V_125C | 3 | 3 |
| fast_1p32V_m40C | 3 | 3 |
| ss, 1.08 V, −40 °C | 3 | 3 |

TIEHI holds its output PMOS gate at VSS through an NMOS for this load (`doc/drawing.md`). The planted fault `tiehi_diode_gate` puts that gate back on a diode's level, the two-device form, and there the release flops do not rise by edge 8 at ss, 1.08 V, −40 °C.

On FCLK, a four-flop Johnson counter divides by eight. It fills with ones from the release, and its last stage is the word clock. The state 1111 is decoded by one MUX2_X1 from the first and last stages' Q (an AND with the last stage on S and a zero from TIELO on A0, so that the last stage's Q drives one pin; with that Q on A0 too, the decode missed setup by 5 ps at the slow corner after DFFR_X1's resize), which gives a load pulse one bit period long every eight periods and has the depth of the lane's select path. The decode takes the last stage from a copy flop on the load root's clock leaf, so the word clock's net carries no data and the decode's launch and capture see no skew. A decode from one stage's Q and the next one's QN missed setup by 28 ps at the slow corner, because our QN was then slower than Q, and the decode from the word clock's own net missed by 35 ps with a clock leaf of skew against it. The pulse goes through a load tree of DFFR_X1 (one root flop, two branch flops and eight select flops), so no flop drives more than four others, and each select flop drives only the MUX2_X1 leaf beside it. All eight leaves therefore load on the same FCLK edge, four edges after the word clock registered the word. Stage 0 of the lane drives DATA, and on every edge between loads each stage takes the next one. Stage 7 shifts in a zero from TIELO, because what it shifts in never reaches DATA before the next load.

The word source is an 8-bit register on the word clock. It holds the last eight bits of the sequence b[n] = b[n−1] ⊕ b[n−7] (x^7 + x + 1, in the convention of the chip description, see `doc/pattern.md`), and its newest seven bits are the state from which the next word is computed. The register resets to zero. An all-zero state is treated as if its newest bit were set, so the first word after reset is the eight bits that follow the state 0000001, and a disturbed register can never stay at zero.

Counted from the first FCLK edge after RST_N rises:

| edge | event |
|---|---|
| 1, 2 | the synchroniser takes RST_N high |
| 3 | the release flops rise; the FCLK domain leaves reset |
| 4 to 7 | the divider fills with ones; on edge 7 the word clock rises and the first word is registered |
| 8, 9, 10 | the load pulse passes the root, branch and select flops |
| 11 | every leaf loads; DATA carries bit 0 of word 1 until edge 12 |
| 11 + 8k | word k + 1 is loaded, four bit periods after the word clock registered it |

The word source therefore has four bit periods from its clock edge to the load edge, and four more before it changes again. The shift chain leaves reset after CLK edge 3, takes SI on every CLK edge from edge 4, and SO gives it back 63 edges later.

The chain's first stage is an SDFFR_X1, the scan flop. Its D takes SI through the port buffer, its SI takes the chain's last stage and its SE takes the SE port through a BUF_X8 of its own, and its RN is the first CLK release flop's, as for the other seven stages of that group. While SE is high on a CLK edge, the stage takes SO in place of SI, so the 64 stages hold their contents as a ring: the bit that SO shows after edge m comes back after edge m + 64. That is the hold test of the chain. The stage stays an instance in the RTL, because its function is the cell; the other 63 stages are synthesised onto DFFR_X1.

## Clock trees

The flow builds no clock tree. The trees are written into the RTL, an INV_X4 at the root of each and INV_X1 at the other levels, with an even number of inversions from each clock pin to its flops, and no inverter drives more than eight pins.

| clock | levels (inverters a level) | flops a leaf |
|---|---|---|
| CLK | 1, 2, 4, 13 | 5 or 6, in chain order, each release flop ahead of its eight stages |
| FCLK | 1, 8 | 4 on the divider, the synchroniser with two release flops, the other two release flops with the load root and the divider's copy, 2 on the load branches, and 4 on each pair of lane stages with their selects |
| word clock | 1, 2 | 4 |

With six or seven flops a leaf, the CLK leaves reached 152 ps of clock slew at the typical corner against the sign-off limit of 150 ps, which set the 13 leaves. Each select flop shares a leaf with its own lane stage, and neighbouring stages share a leaf in pairs, so the skew on the lane's shift path is small.

## Synthesis

Yosys (`flow/synth.tcl`) maps the flops onto DFFR_X1 with `dfflibmap`, the logic with `abc -g AND,XOR,MUX`, and then ABC's gates onto our cells with `flow/cells_map.v`. `dfflibmap` may not use SDFFR_X1, so the scan flop stands only where the RTL instantiates it. There is no AND cell, so an AND becomes a MUX2_X1 with A on both S and A0. The release flops, the divider and its copy, the load tree, the select flops and the lane are instantiated in the RTL too, because Yosys would otherwise merge equal flops or put an inverter into the decode. The build stops if any cell is left unmapped or a constant, x or z bit drives a cell pin or an output port, and it names each such pin. `tests/test_synthesis.py` runs the same script on small cases: every gate kind mapped and simulated against its RTL, and a constant output, a latch, a flop with no reset, a clock leaf past the end of its bus (x), a floating reset (z) and undefined outputs, which must each stop it.

## Place and route

OpenROAD runs `flow/block.tcl` on the project platform `flow/platform/`, which reads the kit's technology LEF where it lies and our LEF and Liberty from `views/`. The core is square, on the 0.48 um site and 5.04 um row grid, sized for 70% of its area in cells. The tracks of Metal1 to Metal5 lie at x = 0.24 + 0.48k and y = 0.21 + 0.42k, as in the row template. TAP ends every row, FILL_X4 and FILL_X1 fill every gap, and `global_connect` runs again after the fillers are placed, so their supply pins are on VDD and VSS. The cells' Metal1 rails are joined by Metal4 straps, which are the block's VDD and VSS pins. Signals route on Metal2 to Metal5. No port buffering, resizing or clock tree synthesis is run, and placement is driven by wire length only. `flow/merge_gds.py` writes the GDS from the DEF with KLayout, with every cell taken from `build/gds`.

Sign-off takes our site, tracks, pitches and units as given, so `tests/test_platform.py` checks them against the row template, the technology LEF and the kit's Liberty of each corner (`obt/platform_check.py`).

## Testbench

`benches/central_block_tb.sv` is one testbench for Verilator and Icarus. It drives FCLK at 0.8 ns (or the `+period_ns` that sign-off passes) and CLK at 20 ns, drives SI and SE from streams that the model writes, and compares DATA and SO with the model's streams. It reads them all from `tests/cases/central_block/`. `python -m obt.block_model` (`make streams`) writes those files from the cycle model `obt.block_model`, and a test holds the committed files equal to a fresh write:

| file | contents |
|---|---|
| `si.mem` | SI at CLK edges 1 to 256: eight ones, then a fixed pseudo-random sequence (seed 7) |
| `se.mem` | SE at those edges: high on edges 97 to 160, low on the others |
| `so.mem` | SO after each of those edges |
| `data.mem` | DATA after FCLK edges 1 to 6,500 |

SI and SE change on the falling edge of CLK. SE is high for one whole turn of the ring, long after the first shift's bit has left SO, so SO after edges 160 to 223 repeats SO after edges 96 to 159 in place of SI from edges 97 to 160; 28 of those 64 bits differ from what SI would have given, and after edge 223 SO carries SI again. Both runs use the same streams. A stream that is short, or holds an entry other than 0 or 1, stops the bench before the first reset; an x on SE would otherwise pass unseen wherever SI and the last stage agree.

Each output is read just before the rising edge of its clock, so it holds the value after the previous edge. Every edge from 2 ns after RST_N falls is judged, DATA before the first load included, because with cell delays the reset takes four flops and two inverter pairs to reach DATA. The run holds two reset phases of 256 CLK edges, and the second reset comes while every register holds data, so a register that misses its reset changes the outputs. In the run `+test=workload` the second reset is 25 ns long across CLK and FCLK edges. In the run `+short_reset` it is the 1 ns minimum, which no CLK edge sees, so a CLK synchroniser flop that missed its reset would carry its value through. The bench numbers CLK edges afresh after each release, so in every reset phase of both runs SI is one at edge 3 and at edge 4, the first shift: a release one CLK edge early or late changes SO once, after edge 66 or 67. The bench has a watchdog at 12 us, writes no file and ends with BENCH PASS or BENCH FAIL.

`python -m obt.gatelevel NETLIST` (also `make gatelevel` and `tests/test_block.py`) runs both runs of the same testbench in Icarus on a netlist with the cells of `views/verilog` and their `specify` delays. Icarus does not run the cells' timing checks.

## Sign-off

`signoff/central_block.toml` includes the locked `signoff/central_block.limits.toml` (clocks, uncertainty, port budgets, RST_N as an asynchronous reset, 200 planned cells) and sets our variant platform: the kit's technology LEF with our LEF, our cell GDS for DRC and our schematics for LVS, and our Liberty at each corner. `designs/central_block.json` names the RTL, the testbench and its data, and the constraints `flow/central_block.sdc`. The RTL instantiates our cells, so the configuration names their Verilog models for simulation.

The constraints follow the limits: FCLK 0.8 ns and CLK 20 ns with their uncertainty, 5% derates early and late, INV_X1 as the driver of every input and 10 fF on every output, and port delays counted from the mean clock arrival. SI and SE, which both feed the scan stage, arrive 1 to 5 ns after CLK, the 5% and 25% of CLK's period that the locked port budget sets. The exceptions, each with its reason in the file:

| exception | reason |
|---|---|
| WCLK, FCLK divided by eight on the divider's last stage | the word register's clock |
| `set_max_delay` 5 ns and `set_false_path -hold` from RST_N | asynchronous, released by a synchroniser in each domain |
| multicycle 4 (setup) and 3 (hold) from WCLK to the lane stages' D | four FCLK periods from the word clock edge to the lane's load |
| no removal check from the word register's release flop to WCLK | the divider is held in reset until the same edge, so the word clock first rises four periods after the release |

The word clock has its own limits entry in the configuration (6.4 ns, with FCLK's uncertainty), because the locked entries name FCLK and CLK only. Sign-off notes that it does not prove the multicycle and the removal exception. The multicycle holds by the edge table above, and it names the lane stages' D, because the only paths from WCLK to them pass the leaves' A1 from the word register. The removal exception holds because the word register and the divider leave reset on the same FCLK edge, and the divider stays at 0000 until then, however short the reset.

Three planted faults patch the RTL, and the block's `faults` check must see the bench fail on each: the specification's `lfsr_tap_moved` (feedback from the second-newest bit, x^7 + x^2 + 1), `staggered_select` (the selects fed as a one-hot ring, case c of the plan's second review) and `csync_one_stage` (the CLK synchroniser cut to one stage, so the shift chain takes SI from edge 3 and SO differs after edge 66 in each reset phase). The library's configuration runs the same three patches through a new place and route and the Icarus run of `obt.gatelevel`.

## Results

From `signoff run signoff/central_block.toml --record` (signoff 1.6c) on the tree of the commit that gives TIEHI its driven form, after `make lib`, the copy of its views into `views/` and `make blocks`. The run wrote these figures to `runs/signoff.csv`, so its `record` check compared nothing:

| item | value |
|---|---|
| verdict | SIGNOFF OPEN: 27 checks pass, mutants open (pending), six not applicable |
| cells | 111 DFFR_X1, 1 SDFFR_X1, 44 INV_X1, 15 MUX2_X1, 8 XOR2_X1, 5 BUF_X8, 3 INV_X4, 1 TIEHI, 1 TIELO, 42 TAP, 302 FILL_X4 and 163 FILL_X1 |
| die, core | 115.68 × 115.92 um, 11,227.51 um² |
| cells other than TAP and fillers | 7,809.18 um², 69.6% of the core |
| worst setup slack between registers | slow +60 ps (lane select 0 into stage 0), typical +327 ps, fast +483 ps |
| worst recovery slack | slow +137 ps (FCLK release flop into a load branch's RN), typical +366 ps, fast +500 ps |
| worst hold slack between registers | slow +180 ps, typical +91 ps, fast +39 ps (each from chain stage 17 to 18) |
| DATA output setup | slow +50 ps, typical +238 ps, fast +353 ps |
| clock slew | 147 ps at the typical corner (limit 150) |
| power | 2.26 mW on the workload at the typical corner, IR drop 0.38% |
| coverage | 100% of 23 lines and 10 branches |
| mutants | 28 of 30 over all modules, 11 of 20 in control logic (bar 14) |
| faults | lfsr_tap_moved, staggered_select and csync_one_stage make the bench fail |
| routing, DRC, LVS | no violation; LVS compared 696 instances and 308 nets |

The FCLK release flops take D from TIEHI and the decode takes A0 from TIELO, for the reasons given under Operation. The scan stage's own paths had more than 14 ns of setup slack and at least +125 ps of hold slack from the last stage into its SI in an earlier sign-off run, before DFFR_X1's core took its final widths. The clock slew at the typical corner is 3 ps inside the limit, with DFFR_X1's CLK pin at 4.12 fF at that corner.

## Not checked here

The Icarus run uses one delay a cell arc and no wire delay, so it proves function, not timing, which the block's timing checks cover. Sign-off's `routed` check of the library configuration does not judge metal density, and neither configuration fills the block. The mutant check is open: in the control draw nine lost resets of single shift-chain stages survive (`central_block:mutants:control`), although none can change an output, because a stage takes its reset predecessor's zero on the first CLK edge while the release flops hold its successor in reset. Placement is driven by wire length only, so nothing holds a select flop beside its leaf except its single net. Only the FCLK domain's release is run on transistors. The CLK domain's, whose first synchroniser stage shares the tie net, is not, and the FCLK bench holds CLK idle high.
