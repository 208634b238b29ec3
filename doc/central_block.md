# Central block

The central block is the first block placed and routed from our cells. It uses the five central cells only (INV_X1, XOR2_X1, MUX2_X1, DFFR_X1 and TAP), and it holds a small copy of each kind of logic that the die needs: a 64-stage shift chain on CLK, a divide-by-eight word clock, a PRBS-7 word source on that clock, and one serialiser lane of the common-load design on FCLK. The RTL is `rtl/central_block.v`, and `make blocks` builds it into `build/block/`.

| port | direction | function |
|---|---|---|
| FCLK | in | bit clock, 800 ps |
| CLK | in | shift-chain clock, 20 ns |
| RST_N | in | asynchronous reset, low active, released through a two-stage synchroniser in each clock domain |
| SI | in | shift-chain input, sampled on the rising edge of CLK |
| SO | out | shift-chain output, SI delayed by 64 CLK edges |
| DATA | out | serial PRBS-7 stream, one bit an FCLK period, bit 0 of each word first |

## Operation

Each clock domain has its own two-stage reset synchroniser. Its first flop takes RST_N on D as well as on RN, so no constant is needed. On CLK the second flop releases all 64 chain flops, which a 20 ns period allows. On FCLK the second stage is four equal flops, each releasing at most eight others, because a single DFFR_X1 driving all 31 RN pins is too slow for one bit period (see Not checked here). The flops of each domain leave reset just after the second edge of their clock after RST_N rises.

On FCLK, a four-flop Johnson counter divides by eight. Its first stage is the word clock, and the state in which only the first stage is set gives a load pulse one bit period long every eight periods. The pulse goes through a load tree of DFFR_X1 (one root flop, two branch flops and eight select flops), so no flop drives more than four others, and each select flop drives only the MUX2_X1 leaf beside it. All eight leaves therefore load on the same FCLK edge, three edges after the pulse. Stage 0 of the lane drives DATA, and on every edge between loads each stage takes the next one. Stage 7 takes stage 0, because the next load overwrites it anyway and the RTL has no constants.

The word source is an 8-bit register on the word clock. It holds the last eight bits of the sequence b[n] = b[n−1] ⊕ b[n−7] (x^7 + x^6 + 1), and its newest seven bits are the state from which the next word is computed. The register resets to zero. An all-zero state is treated as if its newest bit were set, so the first word after reset is the eight bits that follow the state 0000001, and a disturbed register can never stay at zero.

Counted from the first FCLK edge after RST_N rises:

| edge | event |
|---|---|
| 1, 2 | the synchroniser takes RST_N high; the FCLK domain leaves reset after edge 2 |
| 3 | the counter enters its load state, the word clock rises and the first word is registered |
| 4, 5, 6 | the load pulse passes the root, branch and select flops |
| 7 | every leaf loads; DATA carries bit 0 of word 1 until edge 8 |
| 7 + 8k | word k + 1 is loaded, four bit periods after the word clock registered it |

The word source therefore has four bit periods from its clock edge to the load edge, and four more before it changes again. The shift chain takes SI on every CLK edge from edge 3, and SO gives it back 63 edges later.

## Clock trees

The central cells have no buffer, so the flow builds no clock tree. The trees are INV_X1 written into the RTL, with an even number of inversions from each clock pin to its flops.

| clock | levels (inverters a level) | flops a leaf |
|---|---|---|
| CLK | 1, 2, 4, 11 | 6 (the synchroniser shares the first leaf with chain stages 0 to 3) |
| FCLK | 1, 6 | 6 on the synchroniser, its first release flop and the counter, 4 on the load root, branches and second release flop, 4 or 5 on each pair of lane stages with their selects (the last two release flops sit on leaves 3 and 5) |
| word clock | 1, 2 | 4 |

Each select flop shares a leaf with its own lane stage, and neighbouring stages share a leaf in pairs, so the skew on the lane's shift path is small.

## Synthesis

Yosys (`flow/synth.tcl`) maps the flops onto DFFR_X1 with `dfflibmap`, the logic with `abc -g AND,XOR,MUX`, and then ABC's gates onto our cells with `flow/cells_map.v`. There is no AND cell, so an AND becomes a MUX2_X1 with A on both S and A0. The load tree, the select flops and the lane are instantiated in the RTL, because Yosys would otherwise merge the equal flops of the tree into one. The build stops if any cell is left unmapped or the netlist holds a constant. `tests/test_synthesis.py` runs the same script on small cases: every gate kind mapped and simulated against its RTL, and a constant output, a latch and a flop with no reset, which must each stop it.

## Place and route

OpenROAD runs `flow/block.tcl` on the project platform `flow/platform/`, which reads the kit's technology LEF where it lies and our LEF and Liberty from `views/`. The core is square, on the 0.48 um site and 5.04 um row grid, sized for 70% of its area in cells. The tracks of Metal1 to Metal5 lie at x = 0.24 + 0.48k and y = 0.21 + 0.42k, as in the row template. TAP ends every row and fills every gap. The cells' Metal1 rails are joined by Metal4 straps, which are the block's VDD and VSS pins. Signals route on Metal2 to Metal5. No port buffering, resizing or clock tree synthesis is run. `flow/merge_gds.py` writes the GDS from the DEF with KLayout, with every cell taken from `build/gds`.

## Results

From the CI run (`bash .ci/run`) on a clean clone of main at 66845ab, whose `make blocks` took 1 s for synthesis and 15 s for place and route:

| item | value |
|---|---|
| cells | 102 DFFR_X1, 37 INV_X1, 15 MUX2_X1, 8 XOR2_X1, and 1,285 TAP |
| die | 109.44 × 110.88 um |
| core | 10,063.87 um² |
| cells other than TAP | 6,955.20 um², 69.1% of the core |
| sign-off `routed` | uses every central cell as now drawn; LVS 3,190 devices match; KLayout DRC no violation |

Of the 37 INV_X1, 28 are the clock trees and 9 come from ABC. Seven of the 15 MUX2_X1 are AND gates. Two runs of the flow on the same netlist gave the same DEF. Placement is driven by wire length only, so nothing holds a select flop beside its leaf except its one net. In the DEF of that run the eight select flops lie 8.4 to 25.0 um from their leaves, centre to centre along x plus y.

## Gate-level comparison

`python -m obt.gatelevel build/block/central_block.v` (also `make gatelevel` and `tests/test_block.py`) runs the routed netlist written by OpenROAD in Icarus, with the cells of `views/verilog` and their `specify` delays, and compares DATA and SO with the cycle model `obt.block_model`. FCLK runs at 800 ps and CLK at 20 ns, and SI is a fixed pseudo-random sequence (seed 7). Each output is read at the next rising edge of its clock. DATA is compared over 2,054 FCLK edges, which hold 256 words after the first load (two PRBS-7 periods are 254 words), and SO over 256 CLK edges, of which 191 carry SI. An unknown value compares unequal.

The model computes the words bit-serially from the recurrence and places them by the edge table above. The tests check it against a bit-serial Fibonacci register and the period of 127, and check that one bit changed in the expectation is found.

Two planted faults patch the RTL, and sign-off's `faults` check places and routes the block again and runs the comparison. In the same CI run both were caught:

| fault | patch | bits of DATA that differ |
|---|---|---|
| staggered_select | selects fed as a one-hot ring, select 0 from the load tree and each other from its neighbour | 1,064 of 2,054 |
| lfsr_tap_moved | feedback from the second-newest bit (x^7 + x^5 + 1) | 905 of 2,054 |

## Not checked here

Icarus uses one delay a cell arc and no wire delay, so it cannot show a setup or hold miss. Static timing with the extracted wires is the `timing` bench, which is not built yet, and the rows `core_setup_slack`, `core_hold_slack`, `core_fclk_period` and `core_clk_period` stay pending until it is. A one-off OpenSTA run at the slow corner, with our slow Liberty, wires estimated from global routing and clocks written only for that run (not kept in the project), showed three things. With one second-stage flop on all 31 RN pins of the FCLK domain, its Q rose with a 1.27 ns transition and missed recovery by 0.61 ns, which led to the four release flops. It timed the word register into the lane in one bit period, where the design gives it four, and it timed the word register's reset removal against word clock edges that the held divider never makes. Both need the bench's written constraints. Sign-off's `routed` check does not judge antennas or metal density, and our LEF carries no antenna areas.
