# Drawing a cell

Every cell above the row base is drawn as a row of columns. A column holds at most one item in the NMOS row and one in the PMOS row, and an item is either a gate (`G`, with its net and width) or a contact column on diffusion (`C`, with its net). `Canvas.place` in `obt/devices.py` turns the list into diffusion, contacts and poly, and the cell's own code then adds the Metal1 straps, poly pads, wires and pins. Nets in the list only decide which gates share one poly strip. What is connected is set by the Metal1 and poly that the cell draws, and LVS against the schematic holds the two together.

Within one row, two gates in a row share diffusion, a gate next to a contact is contacted diffusion, and two contacts in a row end one diffusion island and start the next. A column's x is the largest that the rules ask for in either row, so the NMOS and PMOS gates of a column line up and the tighter row sets the pitch:

| neighbours in a row | edge to edge | rule |
|---|---|---|
| gate, gate (shared diffusion) | 0.18 | Gat.b |
| gate, contact | 0.11 | Cnt.f |
| contact, contact (new island) | 0.35 | Cnt.c, Act.b, Cnt.c |

A gate with a contact on each side therefore repeats every 0.51 um, and two gates on shared diffusion sit 0.31 um apart. An item may ask for more space than the rules need (`space`), which MUX2_X1 uses to give its crossed select pads room. Islands sit on their rail (NMOS from 0.48 um up, PMOS from 4.56 um down), all gates of one island have the island's width, and `place` refuses an island that leaves its band or a placement wider than the cell.

Gates of one net in both rows become one poly strip. Split columns, where the NMOS and PMOS gates carry different nets, get two strips with their own end caps.

## Routing between the rows

The free Metal1 tracks between the devices carry the horizontal wires, and the straps of the contact columns run from their diffusion to the track of their net, supplies straight to the rail. Three habits keep the cells clean:

- A poly pad's Metal1 is 0.16 um wide, so it needs the neighbouring contact columns (0.255 um away) to be free at its height. A pad may move up to 0.085 um off its gate (`Canvas.pad_reach`) and still cover it, which is enough to clear one strap.
- Pads on neighbouring tracks of neighbouring gates are closer than Gat.b diagonally. XOR2_X1 moves such pads apart sideways, away from each other.
- A strap that runs through both rows blocks every track at its column. Cells put such straps at their ends, and an internal net that must cross one is taken over the devices in poly instead.

## The cells

| cell | sites | columns | notes |
|---|---|---|---|
| INV_X1 | 3 | contact, gate, contact | A on track 5, Y on track 6 |
| XOR2_X1 | 8 | NOR2 (X, A, VSS, B, X), then AOI21 (Y, A, B, VSS, X, Y) | X runs through both rows at the left end and Y at the right end |
| MUX2_X1 | 10 | output inverter, two gated branches, select inverter | S and SN cross between the rows, SN in poly |
| DFFR_X1 | 25 | clock inverters, input gate, master feedback, NAND, slave gate, slave feedback, Q, slave inverter, QN | CN and CP each run on two tracks, one for the NMOS gates and one for the PMOS gates |
| TAP | 1 | none | row base only |
| INV_X4 | 5 | contact, then three gates with a contact after each | the INV PCell of INV_X1 with three fingers of 1.0 and 1.5 um, A on track 5, Y on track 6 |
| BUF_X8 | 10 | first stage (two fingers), shared supply contact, output stage (six fingers) | X leaves the first stage's drains on tracks 4 and 6 and enters the output gates through a poly pad; the six output gates are joined by a poly bar under the Y straps, and Y is joined on track 5 |
| TIEHI | 4 | B contact, gate B, supply contact, gate X (PMOS only), HI contact | B and X each reach their gate's pad on track 5, the output PMOS drain is HI on track 6 |
| TIELO | 3 | supply contact, gate, split drain contact | PMOS drain strapped to the gate's pad on track 5 (X), NMOS drain is LO on track 4 |
| FILL_X1 | 1 | none | row base only, drawn by the TAP PCell and equal to TAP |
| FILL_X4 | 4 | none | row base only, drawn by the TAP PCell |
| SDFFR_X1 | 35 | MUX2_X1's multiplexer mirrored, then DFFR_X1's columns | D, SI and SE are MUX2_X1's A0, A1 and S; the multiplexer's output reaches the flop's D over a Metal2 jumper |

The row is 1.26 um taller than the kit's, so the drives of the core take fewer, wider fingers than the kit's cells, and each lands at or under 0.9 of its width bar where a site can be saved:

| cell | width (um) | bar (um) | share | devices beside the kit's |
|---|---|---|---|---|
| INV_X4 | 2.40 | 2.88 | 0.83 | three fingers of 1.0 and 1.5 um against sg13g2_inv_4's four of 0.74 and 1.12 um |
| BUF_X8 | 4.80 | 6.24 | 0.77 | two and six fingers of 1.0 and 1.5 um against sg13g2_buf_8's three and eight of 0.74 and 1.12 um |
| TIEHI | 1.92 | 1.92 | 1.00 | three devices against the kit's four |
| TIELO | 1.44 | 1.92 | 0.75 | two devices against the kit's four |
| FILL_X1 | 0.48 | 0.48 | 1.00 | one site, the least a cell can be |
| FILL_X4 | 1.92 | 1.92 | 1.00 | four sites, as its name says |
| SDFFR_X1 | 16.80 | 18.24 | 0.92 | 40 devices against sg13g2_sdfrbp_1's 46 |

FILL_X1 comes out equal to TAP, shape for shape (`tests/test_pcell_limits.py`). Both names are kept, because the flow places them by different rules: TAP ends every row, and FILL_X4 and FILL_X1 fill the gaps that placement leaves.

The tie cells put no gate on a rail. In TIEHI a diode-connected PMOS holds B near VDD with only leakage flowing, B turns on an NMOS that holds X at VSS, and X turns on the PMOS that drives HI with the full supply on its gate. TIEHI must recharge the D pins of flops held in reset, whose master nodes the reset pulls low in every clock-high phase, as the central block's FCLK release flops do. So its output PMOS fills the band at 1.94 um, and the diode, on the same strip, has that width too. TIELO keeps the two-device form, in which a diode-connected PMOS holds X near VDD and X turns on the NMOS that drives LO. Its loads in the central block are MUX2_X1 inputs, which are gates. The kit's tie cells reach the same end with four devices. BUF_X8's first stage was sized into the input of the DATA and BRST output pads by `benches/pad_driver.py`, whose run is `runs/pad_driver.txt`.

In MUX2_X1 the two branch columns next to the supply contacts carry SN on the NMOS and S on the PMOS, then S on the NMOS and SN on the PMOS. SN goes from the left NMOS gate to the right PMOS gate as a poly bar on the middle track, and S goes from the left PMOS pad to the right NMOS pad in Metal1 over it. XN leaves the branches on a low and a high bar, which meet at the output gate, so the select nets can reach the branches from the select inverter on the right.

DFFR_X1 has four clocked stages, so CN and CP must reach split columns all along the cell. CN runs on tracks 4 and 7 and CP on tracks 5 and 6, and the nets whose NMOS and PMOS contacts share a column (D, M, MB) cross these four tracks in poly. Such a crossing is a bridge: a poly strip between two poly contacts, placed in a diffusion break, whose Metal1 covers reach over to the contact straps on tracks 3 and 8. The PCell refuses widths that its routing cannot take, so each width parameter has a range (for example 0.30 to 0.76 um for the NAND), and a width change inside the ranges keeps the cell at 25 sites.

SDFFR_X1 is not drawn again. Its PCell draws MUX2_X1's multiplexer and DFFR_X1's flop with their own drawing functions, mirrors the multiplexer so that its output sits at its right end, and places the flop beside it. DFFR_X1's D pin and the multiplexer's Y pin are dropped and joined by two Via1 and a Metal2 jumper of 2.4 um on track 4 (y = 1.89 um), from x = 4.56 to 6.96 um. The jumper is there because the flop's clock inverters, which sit between the two, leave nothing free for a net to cross. The CP output column joins its NMOS and PMOS drains in Metal1, so it blocks every track, and the two inverters' gates are poly strips from rail to rail, so no poly path passes either. Moving the multiplexer to the right of the clock inverters does not help either, because CN and CP would then cross it on tracks 4, 5 and 7 and leave it only tracks 3 and 8 and the poly between them. Both ends of the jumper sit on Metal2 tracks and the LEF gives it as an obstruction on Metal2 and Via1. The router therefore cannot take Metal2 through the cell on the six tracks from x = 4.56 to 6.96 um below y = 2 um, and it reaches CLK from above. `tests/test_sdffr.py` holds the flop part equal to DFFR_X1 shape for shape, and sign-off plants both parts' layout faults in SDFFR_X1 as well (`dffr_reset_contact_scan` and `mux2_inputs_swapped_scan`).

Note that Q's PMOS drain reaches the Q pin through about ten squares of poly and two poly contacts. The extraction that sign-off uses has no wire resistance, so no figure includes this.

## Antenna areas

The LEF writer (`python -m obt.lef`) gives every input pin the gate area that its net reaches and every output pin the source and drain diffusion on its net, so that the router's antenna check has something to judge. Both come from the layout's own connectivity: poly over Activ is gate, Activ outside poly and outside the tap strips is diffusion, and a pin's net is followed through Cont, Metal1 and Via1. An input that reaches only diffusion gets a diffusion area and no gate area, as the kit writes its antenna diode. The D of DFFR_X1 is such an input, because it drives the drains of the input transmission gate. A pin that reaches neither is refused.

| cell | pin | gate area (um²) | diffusion area (um²) |
|---|---|---|---|
| INV_X1 | A | 0.2418 | |
| INV_X1 | Y | | 0.6324 |
| XOR2_X1 | A, B | 0.4056 each | |
| XOR2_X1 | Y | | 0.884 |
| MUX2_X1 | A0, A1 | 0.2418 each | |
| MUX2_X1 | S | 0.3991 | |
| MUX2_X1 | Y | | 0.6324 |
| DFFR_X1 | D | | 0.3366 |
| DFFR_X1 | CLK | 0.3068 | |
| DFFR_X1 | RN | 0.3146 | |
| DFFR_X1 | Q | | 0.6188 |
| DFFR_X1 | QN | | 1.1696 |
| INV_X4 | A | 0.975 | |
| INV_X4 | Y | | 1.8 |
| BUF_X8 | A | 0.65 | |
| BUF_X8 | Y | | 2.85 |
| TIEHI | HI | | 0.6596 |
| TIELO | LO | | 0.2516 |
| SDFFR_X1 | D, SI | 0.2418 each | |
| SDFFR_X1 | SE | 0.3991 | |
| SDFFR_X1 | CLK, RN, Q, QN | as DFFR_X1 | |

For INV_X1 the figures follow from its drawing: its gate area is 0.13 × (0.74 + 1.12) = 0.2418 um², and each drain runs 0.34 um from the gate edge (Cnt.f 0.11, Cnt.a 0.16 and Cnt.c 0.07), so its diffusion is 0.34 × 1.86 = 0.6324 um², both as the kit's sg13g2_inv_1. `tests/test_lef.py` makes that calculation, compares every gate area with the schematic's W × L, and reads the areas back through OpenROAD.
