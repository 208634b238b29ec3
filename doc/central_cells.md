# DFFR_X1 and MUX2_X1 on the bit-rate path

The serialiser's select path at the slow corner is the clock-to-Q of a select flop into one MUX2_X1 S pin, the MUX2_X1 S-to-Y into the D pin of a bit flop, and that flop's setup, all within one 800 ps bit period (OpticBurstTestchip architecture, Timing budget). We want at least 100 ps of the period left for clock skew and wires. The kit's sg13g2_dfrbp_1 and sg13g2_mux2_1 do not leave it, so our two cells are drawn and sized for this path. On the extracted layouts the pair takes 669 ps at the slow corner and leaves 131 ps, where the kit's extracted pair takes 859 ps. The gain comes from the flop's setup, which is a fifth of the kit's. Our clock-to-Q is 20 ps slower than the kit's and our S-to-Y about equal.

## DFFR_X1

DFFR_X1 is a master-slave flop built from transmission gates. Two inverters make CN and CP from CLK. While CLK is low, the input gate passes D straight onto the master node M, and the NAND of M and RN drives MB. When CLK rises, the input gate closes, a clocked inverter feeds MB back onto M, and the pass gate hands MB to the slave node S. Q is one inverter from S. The slave holds S through the inverter T = !S and a clocked NAND of T and RN while CLK is low, and QN is one inverter from T.

RN low pulls MB high in the master and S high in the slave NAND, so Q = 0 and QN = 1 whichever phase the clock is in. While CLK is high the pass gate carries the high MB onto S as well.

| role | devices | NMOS (um) | PMOS (um) | function |
|---|---|---|---|---|
| clock | MN0 MP0, MN1 MP1 | 0.80 | 1.18 | CN = !CLK, CP = !CN |
| input | MN2 MP2 | 0.57 | 0.42 | D to M, open while CLK is low |
| nand | MN3 MN4 MP3 MP4 | 0.76 | 0.76 | MB = !(M & RN) |
| master | MN5 MN6 MP5 MP6 | 0.42 | 0.42 | M = !MB while CLK is high |
| pass | MN7 MP7 | 0.74 | 0.74 | MB to S, open while CLK is high |
| slave | MN8 MP8 | 0.42 | 0.42 | T = !S |
| hold | MN9 to MN11, MP9 to MP11 | 0.42 | 0.42 | S = !(T & RN) while CLK is low |
| q | MN12 MP12 | 0.74 | 1.18 | Q = !S |
| qn | MN13 MP13 | 0.52 | 0.78 | QN = !T |

The roles are those of the PCell's width parameters, so one width serves every device of a role.

The flop is fast on this path because D meets no input stage. The master only needs its NAND to settle, and the input gate closes one to two inverter delays after CLK rises, so a D edge shortly before the clock edge is still passed on. On the output side, Q is taken from S through a single inverter, where the kit's flop buffers its slave node through two.

The price is paid in two places. The D pin is the master node behind a transmission gate, so the MUX2_X1 that drives it sees about 7 fF in the extracted cell while CLK is low, against 2.0 fF for the kit's D pin. The clock nets run the length of the cell on two tracks each, and the extraction puts 5.5 fF of wiring on CN and 3.8 fF on CP. That is why the clock inverters are the widest devices of the flop. Note that the setup of a rising D is close to zero, so its hold time is positive. The characteriser gives it on the extracted cell: with 96.6 ps on D and CLK, a rising D must stay 27 ps after the clock edge at the typical corner, 46 ps at the slow and 17 ps at the fast corner (falling D: −12, −14 and −8 ps, from `views/lib`). Static timing of the routed block must hold every flop-to-flop path to these; its `timing` bench is not built yet.

## MUX2_X1

MUX2_X1 inverts S into SN and has two gated branches that drive XN = !Y, followed by an output inverter. Each branch is a clocked inverter of its data input. The A0 branch is on while S is low (NMOS gated by SN, PMOS by S) and the A1 branch while S is high. In both stacks the data device sits at XN and the select device at the rail.

| role | devices | NMOS (um) | PMOS (um) |
|---|---|---|---|
| select inverter | MN0 MP0 | 0.57 | 0.64 |
| branches | MN1 to MN4, MP1 to MP4 | 0.74 | 1.12 |
| output | MN5 MP5 | 0.74 | 1.12 |

This is the usual gated-branch multiplexer, and on S-to-Y it is about as fast as sg13g2_mux2_1. When S changes, the branch gated by S itself switches at once, while the other waits for the select inverter. The worst case is S rising with A0 = 1 and A1 = 0, where XN can only rise once SN has fallen and opened the PMOS stack of the A1 branch.

## Results

Inputs are straight ramps. CLK has a 20-80% slew of 60 ps (a 100 ps ramp), as from the clock tree's buffers. D, S and A0 have 84 ps (a 140 ps ramp), within the 77 to 100 ps that our extracted Q and Y show into their loads at the slow corner. Q is loaded with 8 fF (one extracted MUX2_X1 S pin and 2 fF of wire) and Y with 10 fF (one extracted DFFR_X1 D pin and 2.7 fF of wire). Delays are taken from 50% to 50%. Setup is the least D-to-CLK offset at which Q settles at the new value and crosses 50% within 1.1 times the clock-to-Q of an early D. It is found by bisection from a range of −300 to 600 ps down to 1 ps, in at most 16 runs.

The kit's Liberty figures are read from its NLDM tables by bilinear interpolation at the same slews and loads. The kit's header gives slew thresholds of 20% and 80% and a slew derate of 1, so a ramp's index value is its 20-80% time, which is 60% of the ramp. Its delay thresholds are 50%, as in the bench. The S arcs are taken from the tables whose `when` matches the data inputs, and the setup from the `setup_rising` tables, indexed by the D slew and then the CLK slew. A point outside a table's index is an error.

The path is the worst over both Q edges and both data states of clock-to-Q, S-to-Y and the setup of the resulting Y edge.

| slow_1p08V_125C (ps) | edge | ours, extracted | ours, schematic | kit, extracted | kit, schematic | kit, Liberty |
|---|---|---|---|---|---|---|
| CLK to Q | Q rise | 323 | 253 | 303 | 332 | 345 |
| CLK to Q | Q fall | 327 | 266 | 304 | 302 | 320 |
| setup | D rise | 43 | 61 | 284 | 210 | 207 |
| setup | D fall | 56 | 53 | 255 | 204 | 198 |
| S to Y, A0 = 0, A1 = 1 | Y rise | 211 | 206 | 191 | 201 | 202 |
| S to Y, A0 = 0, A1 = 1 | Y fall | 237 | 231 | 227 | 242 | 237 |
| S to Y, A0 = 1, A1 = 0 | Y rise | 283 | 269 | 262 | 250 | 257 |
| S to Y, A0 = 1, A1 = 0 | Y fall | 291 | 277 | 301 | 290 | 291 |
| A0 to Y, A1 = 0, S = 0 | Y rise | 208 | 198 | 192 | 193 | 197 |
| A0 to Y, A1 = 0, S = 0 | Y fall | 233 | 220 | 226 | 228 | 226 |
| path | | 669 | 595 | 859 | 826 | 835 |
| left of 800 ps | | 131 | 205 | −59 | −26 | −35 |

| typ_1p20V_25C (ps) | edge | ours, extracted | ours, schematic | kit, extracted | kit, schematic | kit, Liberty |
|---|---|---|---|---|---|---|
| CLK to Q | Q rise | 207 | 167 | 199 | 220 | 228 |
| CLK to Q | Q fall | 212 | 176 | 196 | 197 | 208 |
| setup | D rise | 29 | 39 | 169 | 126 | 127 |
| setup | D fall | 40 | 39 | 158 | 127 | 128 |
| S to Y, A0 = 0, A1 = 1 | Y rise | 139 | 137 | 128 | 135 | 136 |
| S to Y, A0 = 0, A1 = 1 | Y fall | 156 | 154 | 150 | 161 | 160 |
| S to Y, A0 = 1, A1 = 0 | Y rise | 187 | 180 | 173 | 167 | 171 |
| S to Y, A0 = 1, A1 = 0 | Y fall | 192 | 185 | 198 | 193 | 193 |
| A0 to Y, A1 = 0, S = 0 | Y rise | 139 | 134 | 130 | 131 | 135 |
| A0 to Y, A1 = 0, S = 0 | Y fall | 155 | 148 | 151 | 153 | 154 |
| path | | 439 | 395 | 555 | 540 | 549 |

Every figure of the two tables was made by one run:

    signoff extract signoff/obt.toml DFFR_X1 MUX2_X1 sg13g2_dfrbp_1 sg13g2_mux2_1
    python3 benches/central_cells.py --ours build/extracted --ours cells --kit build/extracted \
        --kit $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl --jobs 6

on the cells of the commit that brought this document, in 2 min 34 s on 8 cores (`make bench` runs the same two commands).

It writes `build/benches/central_cells.md` and `central_cells.csv`, with the slew, load and netlist of each figure. Each `--ours` or `--kit` gives one column, `NAME=` in front of its value names the column, and its folders and files are searched in order for each cell. Without options the bench takes every cell from `build/extracted`. It fails, naming cell, corner and arc, when a netlist, an ngspice run or a measurement is missing.

The kit's Liberty lies within 6% of the kit's own schematic on clock-to-Q and setup, while the extracted kit flop needs 50 to 75 ps more setup at the slow corner. Our setup criterion gives 210 and 204 ps on that schematic against the Liberty's 207 and 198 ps, so it is about as strict as the one the kit used.

## Sizes

The first drawing used the schematic's first widths and left only 55 ps at the slow corner after extraction, because the extraction added 80 to 100 ps to the flop's clock-to-Q. Scaling the NMOS or the PMOS widths of one role at a time by 1.35 on the extracted cells showed that the flop's clock inverters matter most, followed by its input NMOS, NAND and Q PMOS and the multiplexer's select inverter NMOS. Every other role moved the path by less than 5 ps or slowed it. The study asked for 1.00 um in the NAND and 1.40 um in the Q PMOS, but the flop's routing takes at most 0.76 um in the NAND and 1.18 um in the Q inverter without growing past 25 sites, so those two stop at the largest width the PCell draws. With the widths above the path went from 745 to 669 ps on the extracted cells.

| cell | role | first NMOS / PMOS (um) | drawn NMOS / PMOS (um) |
|---|---|---|---|
| DFFR_X1 | clock | 0.52 / 0.78 | 0.80 / 1.18 |
| DFFR_X1 | input | 0.42 / 0.42 | 0.57 / 0.42 |
| DFFR_X1 | nand | 0.74 / 0.74 | 0.76 / 0.76 |
| DFFR_X1 | q | 0.74 / 1.12 | 0.74 / 1.18 |
| MUX2_X1 | select inverter | 0.42 / 0.64 | 0.57 / 0.64 |

Reversing MUX2_X1's branch stacks, so that the select devices sit at XN, made S-to-Y 21 ps faster and A0-to-Y 12 to 15 ps slower on the schematic. It needs new columns in the layout and has not been drawn.
