# Characterisation

`obt.charlib` writes our Liberty files from ngspice runs on the netlists that `signoff extract` writes (`build/extracted/CELL.spice`), which are the netlists that sign-off simulates again. Each deck reads the kit's model libraries for the corner (MOS, resistor, capacitor, HBT and diode sections, as the sign-off decks do) and uses the sign-off arc decks' options: `noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15` and an abstol of 1 nA per volt of supply. The corners are read from the specification's locked limits file, so there is one list of them.

```
make lib      # extract, characterise at every corner, write build/lib/obt_CORNER.lib and build/verilog
make views    # copy them over views/lib and views/verilog
```

`python -m obt.charlib CELL ... --corner NAME --jobs N --reuse` characterises some cells or corners. With `--reuse`, a task whose arguments, netlist and measuring code are unchanged takes its result from its folder under `build/charlib`, which is only for work on the characteriser itself.

## Tables

| table | index 1 | index 2 |
|---|---|---|
| delay, transition, internal energy | input transition 0.0186 to 2.5074 ns (7) | output load 0.001 to 0.3 pF (7), times the drive |
| setup, hold, recovery, removal | constrained pin transition (5) | related pin transition (5) |
| minimum pulse width | pin transition (5) | |
| passive energy of an input | input transition (7) | |

The delay grid is the kit's, so our tables and the kit's can be read at the same points. The constraint grid takes 0.0186, 0.0966, 0.3294, 1.263 and 2.5074 ns. Delays are measured from 50% to 50% of the supply and transitions from 20% to 80%, and a transition of the index is the 20-80% time of a straight ramp (the full ramp is the index over 0.6). The Liberty header says the same.

## Delay and transition

One transient run gives one row of a table. It holds seven copies of the cell, one for each load, all driven by the same ramp, and each copy has its own supply source so that its energy can be taken apart. The input rises and then falls, so the run gives both edges of the output. The settling window after each edge is 1 ns plus twice the ramp plus 50 ns per pF of the largest load, and a run whose outputs are not within 2% of the rail at the end of a window is an error.

An arc is measured under every state of the other inputs that lets the input move the output. Where all of them give the same sense, the Liberty has one arc whose delay and transition are, entry by entry, the largest over those states, because sign-off holds a delay without `when` to its slowest side state. Where the sense differs (XOR2_X1 A and B, MUX2_X1 S), each state gets its own arc with `when` and `sdf_cond`, and a non-unate arc without `when` takes the largest.

A flop's CLK to Q and QN comes from one run a row: a one is clocked in, then a zero. Both outputs carry the same load, as they do in sign-off's runs. RN to Q (clear) and RN to QN (preset) are measured from a stored one under each of the four states of CLK and D, and the largest is kept.

SDFFR_X1 is DFFR_X1's flop core behind the scan multiplexer of MUX2_X1, whose output DM is the core's D. The multiplexer reaches the core only through DM, so its clock rows, clear rows and pulse widths run with SE low, D as DFFR_X1's D and SI at the other level, where a wrong selection would show in Q. Its Liberty `ff` group has `next_state : "(D&!SE)|(SI&SE)"`, and SI and SE have `nextstate_type` `scan_in` and `scan_enable`.

## Flops: states and constraints

A flop's state (its inputs and the stored bit) is set once by a short transient: RN is released, a stored one is clocked in with SE low, then CLK, D, SI and SE move to their levels. ngspice writes the copy's node voltages, and every later deck starts each copy at an operating point seeded with them (`.nodeset`), so no run spends time on the set-up sequence. The states of a leakage run are set in one transient, one copy a state, with the same largest step of 100 ps.

| constraint | state before | moving pin | the cell works when |
|---|---|---|---|
| setup, D rising | Q = 0, D = 0 | D rises `offset` before CLK | Q ends at 1 |
| setup, D falling | Q = 1, D = 1 | D falls `offset` before CLK | Q ends at 0 |
| hold, D rising | Q = 1, D = 0 | D rises `offset` after CLK | Q ends at 0 |
| hold, D falling | Q = 0, D = 1 | D falls `offset` after CLK | Q ends at 1 |
| recovery | RN = 0, D = 1 | RN rises `offset` before CLK | Q ends at 1 |
| removal | RN = 0, D = 1 | RN rises `offset` after CLK | Q stays below half the supply and ends at 0 |
| pulse, CLK high | Q = !D | CLK high for `width` | Q ends at D |
| pulse, CLK low | CLK high, Q = !D | CLK low for `width` | Q ends at D |
| pulse, RN low | Q = 1, each CLK and D | RN low for `width` | Q ends at 0 |

SDFFR_X1 adds these, each in both directions as for D:

| constraint | state before | moving pin | the cell works when |
|---|---|---|---|
| setup and hold of D | SE = 0, SI at the level D leaves | D | as DFFR_X1's D |
| setup and hold of SI | SE = 1, D at the level SI leaves | SI | as DFFR_X1's D, with SI for D |
| setup and hold of SE, storing either level | D = 0, SI = 1, and D = 1, SI = 0 | SE | Q ends at the level selected before (hold) or after (setup) the clock |

Each of SE's tables holds the worse of the two stored levels at each point. The first level is searched. Where the guess for the second level lies a bracket below the first level's value, the second level is tried once at that value, and if it works there, the value stands with the first level's failure below it; elsewhere the second level is searched, and a search that ends below the first level's value gives way to it. The pulse widths take the worst of their side states in a similar way: the first state is searched, and each later one is tried at the worst width so far and searched above it only where it fails there. D's groups have `when : "!SE"` and `sdf_cond : "SE == 1'b0"`, and SI's `when : "SE"` and `sdf_cond : "SE == 1'b1"`, because their tables hold only while SE selects them. The kit's sg13g2_sdfrbp_1 gives its constraint groups no `when`; it conditions only a second CLK to Q group on SCE. OpenSTA and Yosys read our groups without a warning, and the Verilog model conditions the same checks on the clock edge (`$setuphold(posedge CLK &&& !SE, posedge D, ...)`).

"Ends" is 2 ns after the last edge, within 10% of the rail. A copy that is still metastable then counts as a failure, so the value errs to the safe side. The Q load is the smallest of the grid.

Each point is found by bisection on runs of a single copy. One ngspice process per table loads the deck once and runs every trial of it, each trial with a new ramp on the moving pin and on the clock. The first bracket lies two resolutions either side of a guess, where the resolution is 2% of the value or 2 ps, but never more than a quarter of the value's size. While both ends pass, or both fail, the bracket moves outward and doubles its width each time. It is then halved until it lies within the resolution of its passing end, which is reported. The failing end is therefore never more than a quarter of the value's size below it, so a setup of −3.5 ps is found to within 0.9 ps, where a plain 2 ps step would leave no failure 30% short of it. Every failure seen lies below the value reported, so a pass below a failure, which a metastable copy can give, is never reported.

The guess for a point is the plane through its neighbours to the left, above and above left, or a line through the two points before it on the first row and column, drawn against the root of the slew, along which the tables run nearly straight. Guesses are made from each point's threshold, halfway between its value and its last failure. The first point of a table starts from a fixed guess (50 ps for setup and recovery, 0 for hold and removal, 100 ps for pulse widths) with a 25 ps unit. A search that has not ended after 40 trials is an error.

The searches of a flop run as five tasks, one for each edge of setup and hold and one for recovery and removal, and a task searches its tables in turn. A table with a sister takes its guesses from the sister's thresholds: the plane or line is drawn through its differences to the sister and added to the sister's threshold at the point, and its first bracket lies half a resolution either side of the guess. SI and SE's first stored level have D's table of the same kind as sister, and removal has recovery with its sign turned. The sister only moves the start of a search; every point still ends with a pass and a failure within the resolution.

A pulse narrower than its own ramp is a runt. It turns at the same slope before it reaches the other rail, so it still crosses 50% of the supply exactly `width` apart, and its peak falls toward 50% as the width falls toward zero. The search tries widths down to 1 ps, so every slew has a failing width, and a pulse that still works at 1 ps is an error that names the point. From the middle slew up, the least width lies below the ramp, far below it at the largest (for CLK high at the typical corner, 0.65 ns against a 4.18 ns ramp).

Sign-off accepts a constraint when the cell works at the table's value and is disturbed 30% short of it, so a table value must lie above the threshold by less than 30% of itself.

## Capacitance, leakage and energy

| figure | measured as |
|---|---|
| pin capacitance | charge from the pin's source over each edge, over the supply, at 96.6 ps, the largest over the states of the other inputs (flops: and of the stored bit) |
| leakage | power of the VDD supply and of every input source of a copy at the state's operating point, one copy per state; `cell_leakage_power` is the mean over the states |
| internal energy of an arc | supply energy of the edge, less the leakage over the window and, for a rising output, the load's C·V² |
| passive energy of an input | supply energy of each edge of the input where no output moves, under each such state |

A pin run is one ngspice session of one copy, with one transient for each slew whose settling window, 1 ns plus the ramp, and largest step follow its own ramp. The 96.6 ps transient goes first. A state in which the pin's edge moves an output by the cell's logic (a flop's clock where the core takes a new level) runs only that transient, since it has no passive energy. An output that moves where the logic says it stays, or stays where it should move, is an error.

The leakage of a state therefore holds the gate leakage of the inputs held high, which their sources pay; `obt.charlib` writes this definition into the Liberty header. An input held low costs its source nothing at 0 V, but its gate current still flows through the cell, so the VDD supply pays for it. DFFR_X1's D also drives the source and drain of the input transmission gate, so its source carries the leakage through those two transistors as well.

The kit's Liberty does not say what its leakage holds, so its figures and ours are not alike. `benches/leakage.py` measures both sides by our definition: the same operating-point deck for our cell and for the kit's, on the netlists of `signoff extract`, at every corner and state, with the VDD supply's part and the input sources' part apart. The page "Our cells beside the kit's" sets them side by side in each corner's leakage section.

```
signoff extract signoff/obt.toml INV_X1 XOR2_X1 MUX2_X1 DFFR_X1 SDFFR_X1 INV_X4 BUF_X8 TIEHI TIELO \
    sg13g2_inv_1 sg13g2_xor2_1 sg13g2_mux2_1 sg13g2_dfrbp_1 sg13g2_sdfrbp_1 sg13g2_inv_4 sg13g2_buf_8 sg13g2_tiehi sg13g2_tielo
.venv/bin/python benches/leakage.py --out runs/leakage.csv    # two ngspice runs at a time, each on one thread
make compare
```

The committed `runs/leakage.csv` names its run in its first line. In that run our side repeats our Liberty's `cell_leakage_power` within 0.003% at every corner, and INV_X1 and sg13g2_inv_1, which have the same transistors, give the same figures. The kit's Liberty lies above that run of the kit's own netlists:

| kit cell | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| sg13g2_inv_1 | 1.09 | 1.01 | 1.09 |
| sg13g2_xor2_1 | 1.11 | 1.01 | 1.10 |
| sg13g2_mux2_1 | 1.10 | 1.01 | 1.09 |
| sg13g2_dfrbp_1 | 1.12 | 1.01 | 1.10 |

Each ratio is the kit's `cell_leakage_power` over the mean, in that run, of the power of the VDD supply and the input sources of its netlist. Against the VDD supply alone the ratio is larger, 1.38 for sg13g2_inv_1 at typ_1p20V_25C. The run does not show which definition the kit's characteriser used.

`tests/test_leakage.py` holds the bench to a second simulation on INV_X1 with A high: the power of the A source equals the supply voltage times the gate currents of its two transistors, each run on its own at the cell's bias, and the VDD supply's power equals that of the PMOS source and bulk, both within 1%.

DFFR_X1's CLK event moves Q and QN together. Each output's CLK group holds the whole event's energy, because that is how sign-off measures each pin's energy. A power tool that adds up the Q and QN groups counts that energy twice.

Sign-off simulates capacitance, leakage and energy again only to within a factor of 1.35, so each is held closer by a second method on INV_X1 in `tests/test_charlib_methods.py`:

| figure | second method |
|---|---|
| pin capacitance | the gate oxide capacitance of A from the kit's `toxo` and the drawn gate area |
| leakage | the same states held for 20 ns in a transient, the mean power over the last nanosecond, within 2% |
| energy | a square wave on A into a 64.8 fF load; the supply energy per period over two periods against the load's C·V² plus the table's rise and fall energy, within 3%; and the rise energy at least three times the fall energy |

Sign-off simulates SE's setup and hold at one point but not both stored levels apart, so `tests/test_charlib_scan_methods.py` holds the search of SE's rising setup on the schematic, at 96.6 ps on both pins, to a plain sweep in one ngspice at each stored level. In the sweep a copy stores D on a first clock edge, and SE rises at offsets from 80 to 220 ps in 10 ps steps before a second edge. The search's value must lie no more than one step plus 2 ps below the least offset at which Q ends at SI, and no more than its resolution plus 2 ps above it.

## Pool and time

Every row run, table search and pin run is one task, and a pool of as many workers as cores runs them, each ngspice on one thread in its own folder. The constraint tables go first because they take longest. Runs are deterministic, so a rebuilt Liberty equals the committed one. A failed run, a missing crossing, an output that does not settle or a search that finds no threshold is an error that names the cell, the arc, the corner and the point, and no Liberty is written.

`make lib` prints a line each time another tenth of the tasks is done, then the CPU seconds of ngspice (user plus system time of the runs that each task started) of each cell at each corner, and for a flop the share of its searches with their mean trials a point. In the CI run at 9ae2331 on the 8-core machine, `make lib` characterised the eleven cells in 303 s and 2,332 core-seconds, and sign-off's `rebuilt` check found its Liberty equal to the committed one:

| cell | typ_1p20V_25C (CPU s) | slow_1p08V_125C (CPU s) | fast_1p32V_m40C (CPU s) |
|---|---|---|---|
| INV_X1 | 5.6 | 5.2 | 5.5 |
| XOR2_X1 | 60.1 | 59.0 | 62.7 |
| MUX2_X1 | 122.8 | 120.4 | 122.6 |
| DFFR_X1 | 532.7 | 511.7 | 591.0 |
| DFFR_X1's searches | 267.6 | 249.2 | 293.2 |
| TAP | 0 | 0 | 0 |
| INV_X4 | 11.0 | 10.2 | 9.9 |
| BUF_X8 | 23.9 | 24.3 | 24.4 |
| TIEHI | 0.3 | 0.3 | 0.3 |
| TIELO | 0.3 | 0.3 | 0.2 |
| FILL_X1, FILL_X4 | 0 | 0 | 0 |

That is 2,305 CPU seconds of ngspice in all, and the searches took 6.35 trials a point. The six cells added to the five central ones cost 105 CPU seconds. A tie cell has no input, so only its leakage is run, and the fillers, like TAP, run nothing.

The two searches were run on the same machine, partly at the same time, with `benches/search_cost.py`, which runs DFFR_X1's six constraint tables and eight pulse-width rows at every corner on four workers, once with the characteriser of 526556f (eight copies a trial) and once with that of 49fdfed (bisection), and adds up the CPU time of the ngspice processes of each search:

| corner | eight copies (CPU s) | bisection (CPU s) | share |
|---|---|---|---|
| typ_1p20V_25C | 1,511 | 339 | 0.22 |
| slow_1p08V_125C | 1,625 | 328 | 0.20 |
| fast_1p32V_m40C | 1,411 | 352 | 0.25 |

The constraint tables fell to 0.18 to 0.23 of their cost and the pulse widths to 0.30 to 0.36, because the pulse searches no longer end at the ramp. A single-copy trial costs much less than an eighth of an eight-copy trial, since every copy's edges hold the time step small for all eight.

`python benches/search_cost.py compare OLD.json NEW.json` gives each search's largest difference between the two runs, in resolutions of the new value, and `runs/search_cost.txt` holds its output for these two runs. Of the 18 constraint tables, 15 differ by at most 0.95 resolutions (8.1 ps on the slow corner's hold of a rising D at 0.46 ns). The other three differ most at values within 2 ps of zero, where the old 2 ps step was larger than the value: the fast corner's hold of a falling D moved from 1.52 to 0.53 ps (7.5 of the new 0.13 ps resolutions), the slow corner's setup of a falling D from 0.85 to 0.53 ps (2.5) and of a rising D from −0.55 to −0.88 ps (1.5). The pulse widths moved by up to 3.9 ns at the largest slew, where the old search stopped at the 4.18 ns ramp.

The characterisation row of the plan's CI budget is 5,500 core-seconds for twelve cells at three corners. SDFFR_X1 costs about three times DFFR_X1 rather than the twice that row assumed, and the twelve cells took 7,059 CPU seconds of ngspice in `make lib` on 2ffae0b, so the row is exceeded (`review:ci_budget`).

### SDFFR_X1

SDFFR_X1 was characterised at typ_1p20V_25C alone, with `python -m obt.charlib SDFFR_X1 --corner typ_1p20V_25C --jobs 4`, on a machine shared with other work. The same seven clock-row decks took 50 CPU seconds in the first run and 97 to 99 in the others, so these runs' CPU seconds differ by up to a factor of two from the load alone. The first two runs used the schematic (`cells/SDFFR_X1.cdl`), the last three the netlist of `signoff extract`.

| run | netlist | characteriser | CPU s | its searches (CPU s) | trials a point | wall on 4 workers (s) |
|---|---|---|---|---|---|---|
| 1 | schematic | SE's two levels as two copies of one trial | 1,114 | 646 | 4.16 | 331 |
| 2 | schematic | SE's levels apart, SI and SE following D | 1,736 | 935 | 3.88 | 485 |
| 3 | extracted | as run 2 | 1,672 | 888 | 3.90 | 468 |
| 4 | extracted | SE's second level tried at the first level's values; pulse states at the worst so far | 1,710 | 953 | 3.91 | 466 |
| 5 | extracted | as run 4, trying the second level only where its guess lies below the first's value | 1,601 | 870 | 3.53 | 434 |

Run 5 is the characteriser as it stands:

| tasks | number | CPU s | trials |
|---|---|---|---|
| constraint searches (5 tasks, 18 tables) | 5 | 796 | 1,556 |
| pulse widths | 3 | 73 | 172 |
| pin runs | 112 | 393 | |
| RN to Q and QN rows | 28 | 201 | |
| CLK to Q and QN rows | 7 | 97 | |
| leakage | 1 | 41 | |

A two-copy trial of run 1 took about three times a single trial, since the two levels switch at different times. In run 4 the second level was worse than the first at most points of SE's rising setup and falling hold, and its searches from the first level's value took 206 and 143 trials against 89 and 85 in run 3; run 5 tries that value only where the guess lies below it. The pulse widths fell from 271 trials in run 3 to 172.

At typ_1p20V_25C on the extracted netlist (run 3), at 96.6 ps on both pins, the searches gave:

| constraint | D | SI | SE with D = 0, SI = 1 | SE with D = 1, SI = 0 |
|---|---|---|---|---|
| setup, rising (ps) | 134.7 | 133.3 | 133.4 | 193.1 |
| setup, falling (ps) | 158.7 | 155.9 | 157.0 | 183.9 |
| hold, rising (ps) | −99.6 | −97.5 | −98.2 | −172.8 |
| hold, falling (ps) | −138.5 | −137.4 | −138.8 | −148.4 |

Before a clock edge, a rising SE stores 1 through the SI branch's NMOS, which SE drives directly, and stores 0 only once the select inverter has turned the SI branch's PMOS on, so that level needs about 60 ps more setup. CLK to Q at 96.6 ps and 23.4 fF is 300.4 ps rising and 294.5 ps falling, CLK to QN 244.8 and 265.3 ps. The same clock row run once more with SE high and SI moving gave every entry of the CLK to Q and QN tables within 0.1 ps of those with SE low, as the multiplexer reaches the core only through DM.

CI's budget for SDFFR_X1 is 2,000 core-seconds for three corners. In `make lib` on 2ffae0b's cells, with nothing else running on the eight cores, SDFFR_X1 took 1,628, 1,570 and 1,672 CPU seconds at the typical, slow and fast corners, 4,871 in all, so the budget is not met (`cells:sdffr_characterisation_cost`). Of that, the constraint tables took 2,301, the pin runs 1,249, the RN and CLK rows 903, the pulse widths 228 and the leakage 190. Run 5's figure was therefore not inflated by the shared machine, as was first thought. CI's lib table at 5fc9e96 gives 1,537, 1,485 and 1,546 CPU seconds, 4,568 in all.
