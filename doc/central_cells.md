# DFFR_X1 and MUX2_X1 on the bit-rate path

The serialiser's select path at the slow corner is the clock-to-Q of a select flop into one MUX2_X1 S pin, the MUX2_X1 S-to-Y into the D pin of a bit flop, and that flop's setup, all within one 800 ps bit period (OpticBurstTestchip architecture, Timing budget). We want at least 100 ps of the period left for clock skew and wires. The kit's sg13g2_dfrbp_1 and sg13g2_mux2_1 do not leave it, so our two cells are drawn and sized for this path. On the extracted layouts, each side loaded with its own next pins, the pair takes 693 ps at the slow corner and leaves 107 ps, where the kit's extracted pair takes 833 ps. The gain comes from the flop's setup, which is under a third of the kit's. Our clock-to-Q is 17 to 23 ps slower than the kit's and our S-to-Y 18 to 50 ps slower, as both drive heavier pins.

## DFFR_X1

DFFR_X1 is a master-slave flop built from transmission gates. Two inverters make CN and CP from CLK. While CLK is low, the input gate passes D straight onto the master node M, and the NAND of M and RN drives MB. When CLK rises, the input gate closes, a clocked inverter feeds MB back onto M, and the pass gate hands MB to the slave node S. Q is one inverter from S. The slave holds S through the inverter T = !S and a clocked NAND of T and RN while CLK is low, and QN is one inverter from T.

RN low pulls MB high in the master and S high in the slave NAND, so Q = 0 and QN = 1 whichever phase the clock is in. While CLK is high the pass gate carries the high MB onto S as well.

| role | devices | NMOS (um) | PMOS (um) | function |
|---|---|---|---|---|
| clock | MN0 MP0, MN1 MP1 | 1.18 | 1.18 | CN = !CLK, CP = !CN |
| input | MN2 MP2 | 0.57 | 0.42 | D to M, open while CLK is low |
| nand | MN3 MN4 MP3 MP4 | 0.76 | 0.76 | MB = !(M & RN) |
| master | MN5 MN6 MP5 MP6 | 0.42 | 0.42 | M = !MB while CLK is high |
| pass | MN7 MP7 | 1.30 | 1.18 | MB to S, open while CLK is high |
| slave | MN8 MP8 | 1.18 | 1.18 | T = !S |
| hold | MN9 to MN11, MP9 to MP11 | 0.30 | 0.60 | S = !(T & RN) while CLK is low |
| q | MN12 MP12 | 0.64 | 1.18 | Q = !S |
| qn | MN13 MP13 | 1.50 | 1.94 | QN = !T |

The roles are those of the PCell's width parameters, so one width serves every device of a role.

The flop is fast on this path because D meets no input stage. The master only needs its NAND to settle, and the input gate closes one to two inverter delays after CLK rises, so a D edge shortly before the clock edge is still passed on. On the output side, Q is taken from S through a single inverter, where the kit's flop buffers its slave node through two.

The price is paid in two places. The D pin is the master node behind a transmission gate, so the MUX2_X1 that drives it sees about 7 fF in the extracted cell while CLK is low, against 1.5 to 1.8 fF for the kit's D pin in its Liberty. The clock nets run the length of the cell on two tracks each, and the extraction puts 5.5 fF of wiring on CN and 3.8 fF on CP. That is why the clock inverters are among the widest devices of the flop, with the slave and QN inverters. Note that the setup of a rising D is close to zero, so its hold time is positive. The characteriser gives it on the extracted cell: with 96.6 ps on D and CLK, a rising D must stay 17 ps after the clock edge at the typical corner, 31 ps at the slow and 8 ps at the fast corner (falling D: −14, −18 and −7 ps, from `views/lib` as characterised in 2ffae0b). The central block's sign-off holds every flop-to-flop path to these in its slack check.

## MUX2_X1

MUX2_X1 inverts S into SN and has two gated branches that drive XN = !Y, followed by an output inverter. Each branch is a clocked inverter of its data input. The A0 branch is on while S is low (NMOS gated by SN, PMOS by S) and the A1 branch while S is high. In both stacks the data device sits at XN and the select device at the rail.

| role | devices | NMOS (um) | PMOS (um) |
|---|---|---|---|
| select inverter | MN0 MP0 | 0.57 | 0.64 |
| branches | MN1 to MN4, MP1 to MP4 | 0.74 | 1.12 |
| output | MN5 MP5 | 0.74 | 1.12 |

This is the usual gated-branch multiplexer. On S-to-Y at the slow corner it is 18 to 50 ps slower than sg13g2_mux2_1 in the results below, where it drives 10.5 fF, our DFFR_X1 D pin and its wire, against the kit's 4.8 fF. When S changes, the branch gated by S itself switches at once, while the other waits for the select inverter. The worst case is S rising with A0 = 1 and A1 = 0, where XN can only rise once SN has fallen and opened the PMOS stack of the A1 branch.

## Results

Inputs are straight ramps. CLK has a 20-80% slew of 60 ps (a 100 ps ramp), as from the clock tree's buffers. D, S and A0 have 84 ps (a 140 ps ramp) on both sides. Into the loads below, our extracted Q and Y edges take 86 to 107 ps at the slow corner and the kit's 55 to 67 ps, so the common ramp is a little fast for our cells and slow for the kit's. Delays are taken from 50% to 50%. Setup is the least D-to-CLK offset at which Q settles at the new value and crosses 50% within 1.1 times the clock-to-Q of an early D. It is found by bisection from a range of −300 to 600 ps down to 1 ps, in at most 16 runs.

Each side drives its own next pins. The select flop's Q is loaded with the S pin of that side's multiplexer and the multiplexer's Y with the D pin of that side's flop, each at the largest of the pin's `capacitance`, `rise_capacitance` and `fall_capacitance` in the side's own Liberty at the corner: ours from `views/lib`, the kit's from its `sg13g2_stdcell` Liberty. To that comes a wire at the signal wire capacitance that the OpenROAD flow scripts' IHP SG13G2 platform uses for its estimates (`set_wire_rc -signal` in its `setRC.tcl`, 0.173 fF per um), over the widths of the driving and the driven cell added together, as if the two abutted in a row with their pins at the far ends. The widths are those of the LEF macros, 12 and 4.8 um for DFFR_X1 and MUX2_X1, 13.92 and 4.8 um for sg13g2_dfrbp_1 and sg13g2_mux2_1. The bench reads pins, widths and wire from these files.

| side | net | next pin | wire (um) | wire (fF) | pin, slow (fF) | load, slow (fF) | pin, typ (fF) | load, typ (fF) |
|---|---|---|---|---|---|---|---|---|
| ours | Q | MUX2_X1 S | 16.8 | 2.91 | 6.28 | 9.19 | 6.48 | 9.39 |
| ours | Y | DFFR_X1 D | 16.8 | 2.91 | 7.63 | 10.54 | 7.65 | 10.56 |
| kit | Q | sg13g2_mux2_1 S | 18.72 | 3.24 | 4.70 | 7.94 | 5.10 | 8.34 |
| kit | Y | sg13g2_dfrbp_1 D | 18.72 | 3.24 | 1.59 | 4.83 | 1.68 | 4.92 |

The loads are capacitances rather than the next cell's netlist, because that is what static timing of the block will put on these nets and what the kit's Liberty column is read at. A real DFFR_X1 on Y would also let Y cross 50% while its master node, behind the input gate, still lags, and neither the MUX2_X1's delay nor the setup run, which drives D from an ideal source, would then count that lag.

The kit's Liberty figures are read from its NLDM tables by bilinear interpolation at the same slews and at the kit side's loads. The kit's header gives slew thresholds of 20% and 80% and a slew derate of 1, so a ramp's index value is its 20-80% time, which is 60% of the ramp. Its delay thresholds are 50%, as in the bench. The S arcs are taken from the tables whose `when` matches the data inputs, and the setup from the `setup_rising` tables, indexed by the D slew and then the CLK slew. A point outside a table's index is an error.

The path is the worst over both Q edges and both data states of clock-to-Q, S-to-Y and the setup of the resulting Y edge.

| slow_1p08V_125C (ps) | edge | ours, extracted | ours, schematic | kit, extracted | kit, schematic | kit, Liberty |
|---|---|---|---|---|---|---|
| CLK to Q | Q rise | 320 | 279 | 303 | 332 | 345 |
| CLK to Q | Q fall | 327 | 297 | 304 | 301 | 319 |
| setup | D rise | 78 | 82 | 284 | 210 | 207 |
| setup | D fall | 80 | 72 | 255 | 204 | 198 |
| S to Y, A0 = 0, A1 = 1 | Y rise | 213 | 208 | 166 | 175 | 177 |
| S to Y, A0 = 0, A1 = 1 | Y fall | 240 | 234 | 201 | 216 | 213 |
| S to Y, A0 = 1, A1 = 0 | Y rise | 286 | 271 | 236 | 224 | 232 |
| S to Y, A0 = 1, A1 = 0 | Y fall | 293 | 280 | 275 | 264 | 267 |
| A0 to Y, A1 = 0, S = 0 | Y rise | 211 | 200 | 167 | 167 | 172 |
| A0 to Y, A1 = 0, S = 0 | Y fall | 236 | 223 | 199 | 199 | 198 |
| path | | 693 | 650 | 833 | 800 | 810 |
| left of 800 ps | | 107 | 150 | −33 | 0 | −10 |

| typ_1p20V_25C (ps) | edge | ours, extracted | ours, schematic | kit, extracted | kit, schematic | kit, Liberty |
|---|---|---|---|---|---|---|
| CLK to Q | Q rise | 207 | 184 | 200 | 221 | 229 |
| CLK to Q | Q fall | 213 | 197 | 197 | 198 | 209 |
| setup | D rise | 49 | 52 | 169 | 126 | 127 |
| setup | D fall | 53 | 49 | 158 | 127 | 128 |
| S to Y, A0 = 0, A1 = 1 | Y rise | 141 | 139 | 112 | 119 | 120 |
| S to Y, A0 = 0, A1 = 1 | Y fall | 157 | 156 | 134 | 145 | 145 |
| S to Y, A0 = 1, A1 = 0 | Y rise | 189 | 182 | 158 | 151 | 156 |
| S to Y, A0 = 1, A1 = 0 | Y fall | 193 | 187 | 183 | 177 | 178 |
| A0 to Y, A1 = 0, S = 0 | Y rise | 141 | 135 | 114 | 115 | 119 |
| A0 to Y, A1 = 0, S = 0 | Y fall | 157 | 150 | 134 | 135 | 137 |
| path | | 453 | 430 | 541 | 525 | 535 |
| left of 800 ps | | 347 | 370 | 259 | 275 | 265 |

Every figure of the three tables above was made by one run of `make bench` on 2ffae0b, which extracts the four cells into `build/extracted` and runs

    python3 benches/central_cells.py --ours build/extracted --ours cells --kit build/extracted \
        --kit $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl

It took 2 min 5 s with eight ngspice runs at a time and writes to `build/benches`.

The bench writes `central_cells.md` and `central_cells.csv` to its output folder, with the slew, load and netlist of each figure and the output slew of each ngspice figure. Each `--ours` or `--kit` gives one column, `NAME=` in front of its value names the column, and its folders and files are searched in order for each cell. Without options the bench takes every cell from `build/extracted`. It fails, naming cell, corner and arc, when a netlist, an ngspice run or a measurement is missing, and, naming the file, when a Liberty pin capacitance, a LEF cell width or the platform's wire capacitance cannot be read.

With DFFR_X1's first drawn widths the extracted path was 678 ps, which agreed with the 677 ps of the independent transistor-level run of the whole chain (OpticBurstTestchip design review, Third round); that run has not been repeated for the widths of the faster QN. The kit's extracted path of 833 ps is still 22 ps above that run's 811 ps. Part of the difference can lie in the common 84 ps input ramps, which are slower than the kit's own Q and X edges, but the bench does not separate it.

The kit's Liberty lies within 6% of the kit's own schematic on clock-to-Q and setup, while the extracted kit flop needs 50 to 75 ps more setup at the slow corner. Our setup criterion gives 210 and 204 ps on that schematic against the Liberty's 207 and 198 ps, so it is about as strict as the one the kit used.

## Sizes

The first drawing used the schematic's first widths and left only 55 ps at the slow corner after extraction, because the extraction added 80 to 100 ps to the flop's clock-to-Q. Scaling the NMOS or the PMOS widths of one role at a time by 1.35 on the extracted cells showed that the flop's clock inverters matter most, followed by its input NMOS, NAND and Q PMOS and the multiplexer's select inverter NMOS. Every other role moved the path by less than 5 ps or slowed it. The study asked for 1.00 um in the NAND and 1.40 um in the Q PMOS, but the flop's routing takes at most 0.76 um in the NAND and 1.18 um in the Q inverter without growing past 25 sites, so those two stop at the largest width the PCell draws. With the widths above the path went from 745 to 669 ps on the extracted cells. The study ran with the bench's earlier loads of 8 fF on Q and 10 fF on Y on both sides.

| cell | role | first NMOS / PMOS (um) | drawn NMOS / PMOS (um) |
|---|---|---|---|
| DFFR_X1 | clock | 0.52 / 0.78 | 0.80 / 1.18 |
| DFFR_X1 | input | 0.42 / 0.42 | 0.57 / 0.42 |
| DFFR_X1 | nand | 0.74 / 0.74 | 0.76 / 0.76 |
| DFFR_X1 | q | 0.74 / 1.12 | 0.74 / 1.18 |
| MUX2_X1 | select inverter | 0.42 / 0.64 | 0.57 / 0.64 |

QN was then two slow inverters after S, and CLK to QN was 1.47 times the kit's at the typical corner (311 and 325 ps against sg13g2_dfrbp_1's 211 and 227 ps, in `doc/library_vs_kit.md` before the change). QN stays two inverters after S, so the core was resized for it:

| role | drawn NMOS / PMOS (um) | now NMOS / PMOS (um) |
|---|---|---|
| clock | 0.80 / 1.18 | 1.18 / 1.18 |
| pass | 0.74 / 0.74 | 1.30 / 1.18 |
| slave | 0.42 / 0.42 | 1.18 / 1.18 |
| hold | 0.42 / 0.42 | 0.30 / 0.60 |
| q | 0.74 / 1.18 | 0.64 / 1.18 |
| qn | 0.52 / 0.78 | 1.50 / 1.94 |

The pass gate and the clock NMOS make S move sooner, the slave and QN inverters carry it on, and the narrower hold NMOS and Q NMOS take load off S. CLK to QN at the typical corner is now 232 and 252 ps, 1.10 and 1.11 times the kit's, and CLK to Q 223 and 227 ps (`doc/library_vs_kit.md` from `make compare` on 2ffae0b). The last 2.3 ps to 1.1 times the kit's on the falling edge were not bought, because each width that gave them slowed this path. A first set with the Q inverter at 0.50 and 0.80 um met 1.1 on both edges (226 and 248 ps in `make compare` on its views) but left only 83 ps of the period here, at 717 ps, in `make bench` on 4d6f0cc. In trial widths measured with the same bench on their extracted netlists (those runs are not kept), narrower slave inverters gave back 3 to 6 ps of path at a cost in QN, and restoring the pass gate or the clock NMOS gave back setup only at the same cost in clock-to-Q. SDFFR_X1 shares this core, and sg13g2_sdfrbp_1's QN is faster than sg13g2_dfrbp_1's, so its CLK to QN is 1.11 and 1.14 times the kit's. Both misses stand in `signoff/pending`.

Reversing MUX2_X1's branch stacks, so that the select devices sit at XN, made S-to-Y 21 ps faster and A0-to-Y 12 to 15 ps slower on the schematic. It needs new columns in the layout and has not been drawn.
