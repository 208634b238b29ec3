Design review
=============

The first table lists the faults that the plan's design review found before any
design work started, with the change each one made to the plan. Where the test
that covers a fault does not exist yet, the last column names the pending row
that stands for it until the test lands.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With one select flop fanned out through BUF_X8 to all eight MUX2_X1
       leaves, the load select misses setup by 0.12 to 0.15 ns at the slow
       corner. A word-rate enable that reaches 64 flops misses by 0.31 ns.
     - high
     - Each leaf select is driven by its own flop placed beside the leaf, so
       every select net has a fanout of one. Word-rate logic moves to the
       bit clock divided by eight, and DFFR_X1 and MUX2_X1 are sized for this
       path. A half-rate tree is the fallback. The one-hot ring that first fed
       the select flops is replaced by the common load of case c below.
     - `obt:spec:serialiser_bit_errors`, which stays pending with its
       measured figure until the full-rate serialiser or the half-rate
       fallback closes. Before that, ``make bench`` times the select path
       on the extracted DFFR_X1 and MUX2_X1 at 669 ps of the 800 ps at the
       slow corner, against 859 ps for the kit's extracted cells.
   * - 2
     - Nothing on the die gives a known 1.25 GHz bit clock. A free-running
       ring moves between 0.78 and 1.85 GHz over the corners, and the CMOS
       CLK pad delays a falling edge 0.55 ns more than a rising one at the
       slow corner, which swallows the low phase of a 0.8 ns clock.
     - high
     - The bit clock enters on FCLK through sg13g2_IOPadAnalog at core levels
       into our own receiver. The CLK pad carries only the slow
       configuration, readout and shift-chain clock. A trimmed on-chip ring
       as the bit clock moves to the growth list.
     - `obt:spec:fclk_duty_error`
   * - 3
     - The central five cells include no buffer or tie cell, so the stock
       flow stops at port buffering, resizing and clock tree synthesis, and a
       constant input has nothing to connect to. A gap in a row also leaves
       two NWells closer than NW.b (0.62 um).
     - high
     - The first block runs with no port buffering, resizing or clock tree
       synthesis. Its clock tree is INV_X1 written into the RTL, its RTL has
       no constants, and TAP fills every gap. NWell and the tap strips run
       across every cell.
     - Sign-off's `routed` check on the central block, built this way
       (``doc/central_block.md``), with DRC and LVS of the block. The
       abutment part is covered by the abutment check in `signoff run`,
       which passes for every pair of the central cells.
   * - 4
     - CI cannot finish in 60 minutes. Bisecting 7 by 7 constraint tables at
       three corners takes about 44 core-minutes, and one gate-level run of a
       128,000-bit payload takes about 14 minutes, repeated for each planted
       fault on a freshly routed core.
     - high
     - One transient run serves a whole table row (seven loads at once), and
       constraint tables are 5 by 5, found by a parallel offset search. RTL
       faults run on a short case (PRBS-7, 256-bit payload, three bursts) on a
       netlist synthesised again for the fault. CI prints each step's time
       against a budget.
     - `review:ci_budget`
   * - 5
     - The run-length check took the first payload bit to be a one. With the
       LFSR running on between bursts, a later payload starts with a zero, so
       a good design shows 13 zeros and fails while a preamble one zero short
       passes.
     - medium
     - Each burst is checked by position from the first one after the gap
       (bits 0 to 11 ones, 12 to 23 zeros). The spacing of the reset pulses
       must equal the burst length, which exposes an off-by-one count even
       when the neighbouring payload bit has the same value.
     - ``tests/test_runlength.py``: payloads that start and end with either
       digit pass, a preamble of 11 or 13 ones or zeros fails by position,
       and a copy of the model one preamble zero short fails the run-length
       check and the comparison with the model.
   * - 6
     - The loopback deserialiser, captured on the serialiser's load enable,
       holds bits of two neighbouring words. About half the words miscompare
       and the error counter saturates on a good die.
     - medium
     - The deserialiser captures its word later than the serialiser's load by
       the latency of the shift register, and the checker's generator is
       delayed by whole words.
     - `review:loopback_phase`
   * - 7
     - The AUX pad cannot shift the error count out at 1.25 Gb/s, and
       switching the bit clock through a multiplexer between unrelated clocks
       makes runt pulses. These upset the checker and can leave an LFSR stuck
       in the all-zero state.
     - medium
     - The bit clock has no multiplexer. A synchronised freeze stops the
       checker and counter, and the frozen count is captured into the
       SDFFR_X1 readout chain on CLK. Both LFSRs and the model reload the
       seed from the all-zero state.
     - `review:freeze_readout`. The model's reload from the all-zero state
       is tested in ``tests/test_pattern_model.py``.
   * - 8
     - A short ring (five stages, near 3.9 GHz at the fast corner) toggles
       faster than its DFFR_X1 divider can follow, and the divided output at
       the slow corner can exceed what the AUX pad drives into 10 pF.
     - medium
     - Ring length and divider ratio are set in the chip description. The
       validator accepts only values for which the fast-corner ring period is
       at least twice the DFFR_X1 toggle period and the divided slow-corner
       output stays within the AUX pad's rate.
     - `review:ring_divider`. The validator checks only that each ring has
       an odd stage count and a power-of-two divider so far.
   * - 9
     - The chip description took values that give no usable burst. A run of
       zeros merges with the dark gap, guard 32 with reset 16 at offset 20
       puts the pulse over the next preamble, and guard 33 has no whole-bit
       half.
     - medium
     - The validator requires a run value of 1, twice the reset equal to the
       guard, offset plus reset no greater than the guard, a run longer than
       72 and a serialiser ratio of 8.
     - ``tests/test_pattern_description.py``, with one rejected description
       a rule and one accepted just inside it in ``tests/cases/chip/``.

Cases from the second review of the plan
----------------------------------------

Cases a and b follow from reading the plan, and no simulation of them has been
run. Their parts are not built yet. Case c was run on a bit-level model of
the serialiser register (``python3 benches/serialiser_load.py``): of the 40,320
one-hot load orders none sends more than seven of the eight bits of a word,
loading in stage order sends only bit 7, and a common load sends all eight. Each
fix is written as a design rule in the die's design document.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - a
     - The error count cannot be frozen and read without upsetting the
       configuration. Freeze is a stage of the SDFFR_X1 chain, so shifting
       the count out moves the freeze, ring-enable and AUX-select bits in
       mid-count, and RST_N clears the count. Deriving freeze from SE does not
       help because SE is low on the capture edge.
     - high
     - Every configuration bit gets a holding DFFR_X1 that loads only on a CLK
       edge with SE low and is not reset by RST_N. Freeze, AUX select and the
       enables come from the holding flops. The test shifts out a readout
       that differs from the configuration in force.
     - `review2:config_holding`
   * - b
     - No row fails when the routed core misses setup or hold. Icarus sees no
       wire delay, the ngspice rows cover one ring and the serialiser only,
       and no bar is set on OpenSTA slack, so a fast-corner hold miss in the
       shift chain or the deserialiser would pass.
     - high
     - Project rows require non-negative worst setup and hold slack on the
       routed obt_core with extracted parasitics at all three corners. The
       extracted serialiser is hardened as a macro that the chip places
       unchanged.
     - The slack check of each block's sign-off at all three corners: the
       central block's now (finding 20), and `review2:core_slack` for serdes
       and obt_core.
   * - c
     - A one-hot ring on the eight load selects loads each stage in a
       different bit period. Loaded in order, every word bit but the last is
       overwritten before it leaves, and no other order works, because the
       exit slots of the eight bits add up to 0 mod 8 while eight different
       slots add up to 28, which is 4 mod 8.
     - high
     - All eight leaves load in the same bit period. Their selects come from
       eight identical DFFR_X1 copies of one load pulse, fed through a
       registered fanout tree, all inside the extracted serialiser. This
       replaces the one-hot ring of finding 1, and the copies keep its fanout
       of one.
     - The planted fault `staggered_select` feeds the central block's selects
       as a one-hot ring, and the gate-level comparison with the model
       catches it in sign-off's `faults` check (``doc/central_block.md``).
       `review2:serialiser_common_load` stands for the two lanes of the
       serdes macro.

Findings of the reviewer of the changed plan
--------------------------------------------

The changed plan went to one more reviewer, who worked the cases below with the
kit's slow-corner figures. None of these parts is built yet except the central
block's lane, so most of them stand on a pending row.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - A capture pulse eight bit periods after the lanes' load takes the
       deserialiser one bit early. The word is whole there only between the
       eighth and ninth edge after the load, so nearly every word miscompares
       and the counter saturates on a good die.
     - high
     - The capture select is the lanes' select delayed by nine bit periods,
       plus one for each retiming flop, stated once as an RTL parameter that
       the model also uses.
     - `review2:capture_offset`, `review:loopback_phase` and the captured
       words of `obt:spec:serialiser_bit_errors`
   * - 11
     - Timed as a Liberty model with arcs only at its pins, the serdes macro
       hides a hold miss between two of its own stages at the fast corner,
       where the serialiser bench does not run.
     - high
     - The routed serdes macro is signed off at its own level, with its
       inner paths timed flat at all three corners, before the chip that
       places it.
     - `review2:core_slack`
   * - 12
     - A half-rate fallback of the lanes alone leaves the capture path
       (select flop, MUX2_X1, setup) at the same 0.70 ns of 0.8 ns, so the
       capture fails at the slow corner with the lanes.
     - medium
     - The fallback halves the rate of the whole macro and splits the
       deserialiser 1:2 at its input.
     - `obt:spec:serialiser_bit_errors` at the slow corner
   * - 13
     - The error counter can still step two word periods after the freeze is
       applied (52 ns at a 312.5 MHz bit clock), so the next CLK edge, 20 ns
       later, can capture a count in the middle of a carry.
     - medium
     - SE stays low while the freeze crosses, every SE-low edge captures
       again, and a freeze acknowledge comes back through a two-stage
       synchroniser on CLK into its own readout stage. A count is valid only
       with the acknowledge set.
     - `review2:freeze_acknowledge`
   * - 14
     - BRST is high for 16 of 385 bits of a short burst, so a 256-bit window
       can hold no pulse, and a BRST lane stuck at zero passes with no error.
     - low
     - The bench drives BRST with a word stream that toggles every position,
       counts the bits compared as the least over both lanes and the
       captured words, and requires every leaf and capture flop to send a
       one and a zero.
     - `obt:spec:serialiser_flops_untoggled`

Cases found while building the characteriser
--------------------------------------------

Case d was measured on the characteriser's own runs. Its fix changed the plan's
characterisation, which the third round below reviewed before the bisection
replaced the parallel search of finding 4.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - d
     - The parallel offset search of finding 4 shortens the wait for one
       point but costs more than bisection. An eight-copy trial of DFFR_X1
       took 3.7 s and 1,450 iterations against 0.57 s and 520 for one copy,
       and the search averages 2.2 trials a point. The five central cells
       take 10.4 minutes on 8 cores, against 10 minutes for all twelve.
     - medium
     - Each point is bisected with one copy from the neighbours' guess, and
       the parallelism comes from the many independent tables of the three
       corners (third round, finding 15).
     - The lib step's table of CPU seconds and trials a point;
       ``benches/search_cost.py`` beside the eight-copy search

Third round: characterisation search and the CI budget
------------------------------------------------------

The plan changed to bisection on single-copy runs and a CI budget kept in
core-seconds, and one reviewer read the change against the specification and
the whole plan, working its cases on the committed DFFR_X1 tables and the
measured run times.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - Twelve cells could not be characterised in 4,000 core-seconds, since
       only the searches get cheaper and the neighbour guess misses by more
       than three resolutions at 9 to 19 of DFFR_X1's 25 points.
     - high
     - The characterisation row is 5,500 core-seconds, and the lib step
       prints each cell's CPU seconds and the trials a point.
     - The lib step's table: DFFR_X1's searches took 1,020 CPU seconds at
       6.35 trials a point, 0.22 of the eight-copy search
       (``doc/characterisation.md``, Pool and time); `review:ci_budget`
   * - 16
     - The serialiser bench could not run in 3,500 core-seconds at two
       corners with each chunk's start-up.
     - high
     - The bench row is 5,500 core-seconds with four chunks a corner.
     - `review:ci_budget` and `obt:spec:serialiser_bit_errors`; the bench is
       not built
   * - 17
     - The budget had dropped the specification's 60 minutes and was set
       against 2 cores.
     - high
     - CI ends within 60 minutes on the 8-core machines, and the 2-core case
       is a pending row with its figures.
     - `review:ci_two_cores`; CI's printed wall times
   * - 18
     - Core-seconds over cores is not wall time, because downloads,
       single-threaded steps and the longest ngspice run set a floor.
     - medium
     - Each budget row gives its core-seconds and its longest single run,
       and CI prints each step's wall time and core-seconds.
     - ``.ci/run``'s step lines, against the budget in `review:ci_budget`
   * - 19
     - A constraint near zero with a 2 ps resolution leaves no failure 30%
       short of it, and a pulse width held at its ramp has no failing width.
     - medium
     - The resolution is at most a quarter of the value's size, a search
       ends only after a failure within 30% of its value, and pulse trials go
       below the ramp as runts.
     - ``tests/test_charlib.py`` (thresholds a few picoseconds either side of
       zero, a pulse at its ramp, a search with no failing end); sign-off's
       arcs check on the new Liberty, 308 of 308 items

Fourth round: the die's blocks under the sign-off command's block kind
----------------------------------------------------------------------

The plan had us write a timing bench for the routed core. The sign-off command
has a kind for digital designs that times a block itself and judges much more,
so each digital level of the die now gets a block configuration, the central
block first. The change went to one reviewer, who read it against the
specification, the plan, the command's help on the block kind and a scratch
run of that kind on the central block of c9079c0.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - Our own timing bench would have duplicated the command's block timing
       and left out clock slew and skew, fanout, port buffers, unconstrained
       endpoints, exception reasons, crossings, equivalence, antennas, the
       power grid and IR drop. The scratch run found setup −167 ps at the slow
       corner into the load tree's root, a synchroniser flop on 64 reset pins
       (366 fF), four unbuffered ports, an unclocked word register and TAP
       fillers off the supply nets.
     - high
     - Each digital level gets a block configuration on a variant platform of
       our library, with locked clocks, uncertainty, port budgets and
       asynchronous inputs. The four ``core_*`` rows leave the library's
       limits. The bench is written for Verilator and Icarus alike.
     - ``signoff run signoff/central_block.toml`` in CI
       (``doc/central_block.md``, Sign-off). Its one open item is
       `central_block:mutants:control`.
   * - 21
     - The load decode (an INV_X1 into a MUX2_X1) misses setup by 167 ps at
       the slow corner under 50 ps of uncertainty and 5% derates, and the
       half-rate fallback left the divider and load tree at full rate.
     - high
     - The decode is one MUX2_X1 deep, and the fallback halves the whole
       macro. The central block decodes the state 1111 from the first and
       last counter stages' Q, because a decode from one Q and one QN still
       missed by 28 ps at the slow corner (our QN is slower than Q).
     - The central block's slack check at the slow corner. `serdes` has no
       configuration yet (`review2:core_slack`).
   * - 22
     - The central block could not pass every check: no antenna areas in our
       LEF, a synchroniser flop on 64 reset pins, RST_N on 9 pins, four ports
       with no buffer.
     - high
     - Antenna areas for every cell from the central cells on. Reset trees of
       at most eight loads with release flops in each domain, a pair of
       INV_X1 at every data port, TAP fillers joined to the supplies.
     - The central block's antenna, electrical and grid checks, and
       ``tests/test_lef.py`` for the antenna areas.
   * - 23
     - DATA and BRST leave through output pads that cannot carry 1.25 Gb/s,
       so a ``*`` port budget on an 800 ps FCLK fails setup at the chip.
     - high
     - The chip times DATA and BRST in a second mode at the pads' rate and
       cuts them in the full-rate mode with a written reason.
     - `review4:output_pad_mode`
   * - 24
     - Forcing an inner net to make the loopback count N cannot be done by a
       block bench, so the counter's increments and saturation would stay
       untested and open to surviving mutants.
     - medium
     - A configuration bit injects one error per SE-low apply edge, so the
       bench reaches N from the ports.
     - `review4:error_inject`
   * - 25
     - The CI budget left out the block configurations and their order, and
       sized benches at the command's 40 s ceiling, which mutants and gate
       simulation multiply.
     - medium
     - Two block levels in the budget, `serdes` before the chip, the central
       block in the chip's place until then, benches of about 10 s.
     - CI's printed wall time and core-seconds of each step, and
       `review:ci_budget`. The central block's two bench runs simulate in
       0.03 s on the RTL.

The reviewer also noted that the crossings check may reject one first stage
that feeds several release flops. The central block therefore has a
two-stage synchroniser in each domain whose last stage feeds the release
flops, and its crossings check passes with four reset crossings.

Review of the central block's block design
------------------------------------------

The central block's changes for its block sign-off (the decode of the state
1111 from two Q outputs, the word clock on the divider's last stage, release
flops in each domain, port inverter pairs, the timing exceptions and the
testbench) went to one more reviewer, who read them against the specification
and the plan and worked its cases on the sign-off run's reports, OpenSTA and
Icarus.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The word clock was defined on the net that also fed the decode, so
       the multicycle from the word clock to FCLK covered the decode, a path
       of one bit period. Timed at one period it missed setup by 50 ps at
       the slow corner, and the signed-off slack was not true.
     - high
     - The multicycle names the lane stages' D only. The decode takes the
       last counter stage from a copy flop on the load root's clock leaf,
       so the word clock's net carries no data.
     - The central block's slack and exceptions checks, which time the
       decode at one period (``doc/central_block.md``, Results).
   * - 27
     - No minimum RST_N low time was stated or checked. The synchronisers'
       RN pulse width is about 0.5 ns at the slow corner, the bench's short
       reset of 0.5 ns left 9 to 34 ps, and no simulator or timing check
       judges RN pulse widths.
     - medium
     - RST_N must stay low for at least 1 ns at the block's port, and the
       bench's short reset applies exactly that.
     - ``tests/test_block.py`` (hand calculation from our Liberty at each
       corner); at the chip's pad, `review5:rst_n_pad_pulse`.
   * - 28
     - The short-reset run judged DATA at the first edge after the release,
       before a reset with cell delays had reached it, so it ran only
       without delays.
     - low
     - The bench judges outputs from 2 ns after RST_N falls, and
       ``obt.gatelevel`` runs both runs in Icarus with the cells' delays.
     - ``tests/test_block.py`` on the routed netlist, both runs.
   * - 29
     - The configuration's comment named the divider's first stage as the
       word clock, the document called `staggered_select` a fault of the
       specification, and the model's streams lay outside ``tests/cases``.
     - low
     - Corrected, and the streams moved to ``tests/cases/central_block``.
     - ``tests/test_block.py`` holds the streams equal to the model.

The reviewer found that the decode fires only in the state 1111 and puts the
load where the plan's decode does, that the multicycle on the lane and the
removal exception hold for every reset however short, that every flop of a
domain is released on one edge, and that the eight surviving mutants of
`central_block:mutants:control` cannot change an output.

Cases found on transistors after the block sign-off
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - At ss, 1.08 V, −40 °C the FCLK release flops never rise: TIEHI cannot
       recharge six D pins whose master nodes reset discharges.
     - high
     - TIEHI's output gate is held at VSS by an NMOS.
     - The `fclk_release` rows, fault `tiehi_diode_gate`.
