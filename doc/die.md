# The die

The OpticBurstTestchip die is a G-PON upstream burst generator on SG13G2, built from our own cells. Word-rate logic makes the bursts (preamble, PRBS payload, long run, guard gap), and an 8:1 serialiser on the 1.25 GHz bit clock from FCLK sends them to DATA, with the reset pulse on BRST through a second serialiser. A loopback deserialiser and checker count the errors in the on-chip stream. A configuration and readout chain of SDFFR_X1 on the slow CLK sets the die up and brings the error count out on AUX. None of the die is built yet, and none of the runs named as tests here exists yet. The only thing run so far is a bit-level model of the serialiser register (`benches/serialiser_load.py`), quoted under Serialiser load.

The three rules below were changed by the second review of the plan.

## Serialiser load

All eight leaves of a serialiser load their word bits in the same bit period. Each leaf is a DFFR_X1 on the bit clock with a MUX2_X1 in front of it that picks either its word bit (load) or the previous stage (shift). The select of each MUX2_X1 is driven by its own DFFR_X1, placed beside the leaf so that no select net has a fanout above one. The eight select flops are identical copies of one load pulse.

In normal operation the word-clock divider issues the load pulse once every eight bit periods, one bit period long. It passes through a fanout tree in which every level is a DFFR_X1 on the bit clock, and the last level is the eight copies. Every copy is the same number of registers from the divider, so all eight selects change on the same clock edge. One word then looks like this:

| bit period | selects | register |
|---|---|---|
| load | all eight asserted | every stage takes its word bit |
| next seven | all eight deasserted | the word shifts one stage a period towards the pad |

The depth of the tree delays the load by a whole number of bit periods, which we account for when choosing the load's place in the word. The word bits must be settled by then. For example, putting the load in the last bit period before the word clock updates the word register gives the word logic seven bit periods.

The load tree and its copies are part of the serialiser macro, so the extracted simulation includes them and no select is ideal. The BRST serialiser is a second copy of the same macro.

A one-hot ring of select flops, loading one stage a period, does not work. With the stages loaded in order, each bit moves into the next stage just as that stage loads, so every bit but the last is overwritten. No other order works either. A bit leaves in the slot given by its load period plus its distance from the end, and over the eight bits these add up to 0 mod 8, while eight different slots add up to 28, which is 4 mod 8. The bit-level model runs all 40,320 orders: none sends more than seven of the eight bits of a word, the order of the stages sends only bit 7, and a common load sends all eight.

**Test.** ngspice runs on the klayout-pex extraction of the serialiser macro with its own divider and load tree at 1.25 Gb/s, at the typical and slow corners, and compares every bit with the reference model. The locked rows require zero bit errors over at least 256 bits (`serialiser_bit_errors`, `serialiser_bits_compared`). A lost bit shows as an error, so a staggered load fails these rows. Until that run exists the pending row `review2:serialiser_common_load` stands for it.

## Configuration holding flops

Every configuration bit has a holding DFFR_X1 beside its stage in the SDFFR_X1 chain. The holding flop loads the chain stage's value on a CLK edge with SE low and keeps its own value on every other edge (a MUX2_X1 feeds its Q back while SE is high). Its reset input is tied inactive, so RST_N does not touch it. Everything that the configuration controls is driven from the holding flops, never from the chain itself:

| holding bit | drives |
|---|---|
| freeze | the freeze request, through the two-stage synchroniser into the bit-clock domain |
| ring enable, one a ring | the XOR2_X1 enable stage of its ring |
| AUX select | the AUX multiplexer |

On a CLK edge with SE low, each configuration stage of the chain keeps its own value and each readout stage takes its bit of the error count. The configuration stages must not reload from the holding flops, because the holding flops load from them on the same edge.

A normal measurement goes like this:

1. With SE high, shift in a configuration with freeze clear and AUX selecting the readout chain. Give one CLK edge with SE low to apply it.
2. Pulse RST_N. The bursts start and the checker counts, and the configuration stays as it is.
3. Shift in the same configuration with freeze set, and apply it with an SE-low edge. The freeze crosses the synchroniser and stops the counter.
4. Give a further SE-low edge to capture the frozen count into the readout stages. Further SE-low edges are harmless, so SE can simply stay low for a few CLK periods when CLK is fast compared with the synchroniser.
5. With SE high, shift the count out on AUX while the next configuration shifts in. Freeze, the ring enables and AUX select keep their values throughout the shift.
6. Apply the next configuration with an SE-low edge. Clearing freeze resumes counting from the held value.

Note that the holding flops come up unknown at power-up, because no reset reaches them. The first action after power-up must be a full shift and an SE-low edge. RST_N can then be pulsed any number of times without reconfiguring, and it no longer plays a part in readout, so the count survives until the next run.

A freeze taken from SE instead of a holding flop does not work. SE is low on the capture edge, so the counter would be released exactly when its value is captured.

**Test.** A gate-level run of the routed core configures the die, forces N bits wrong on the serial net, freezes, captures and shifts the count out while shifting in a new configuration. The bits that pass through each configuration stage during the shift must differ from the value in its holding flop at some point, so that a chain driving the configuration directly would be caught. The run passes when the count reads N, when freeze, the ring enables and AUX select never change during the shift, and when a second readout of the same frozen count reads N again. Until that run exists the pending row `review2:config_holding` stands for it.

## Timing of the routed blocks

Every digital level of the die is signed off as a block design by the sign-off command, which extracts the routed layout's parasitics itself and times each level at the slow, typical and fast corners: setup, hold, recovery, removal and pulse width, clock slew and skew, fanout and capacitance, port budgets and the written reason of every exception. The central block has its configuration now (`signoff/central_block.toml`, see `doc/central_block.md`). `serdes` follows as a hardened block with its inner paths timed flat, and then the chip, which places that same macro.

We need this because nothing else sees a timing miss in the routed logic. Icarus runs the netlist with no wire delay, and the ngspice rows cover only one ring and the serialiser, so a hold miss at the fast corner in the shift chain or the deserialiser would otherwise pass every check.

The bit clock is constrained at 0.8 ns, the word clock as the bit clock divided by eight, and CLK at 20 ns. Paths between CLK and the bit-clock domain are cut only where the design makes them safe: into the first stage of the freeze synchroniser, out of the holding flops, and from the frozen count into the readout stages. Every other path is timed.

The serialiser is hardened as a macro. It is placed and routed once, extracted and simulated in ngspice for the serialiser rows, and the chip places that same macro unchanged, so the serialiser on silicon is the one that was simulated.

**Test.** The block sign-off of each level in CI. Until `serdes` and `obt_core` have theirs, the pending row `review2:core_slack` stands for them.
