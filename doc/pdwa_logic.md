# Pseudo DWA selection logic

The `pdwa_logic` cell turns the flash's thermometer code into the element selection of the 31-unit DAC. It rotates the code by a pointer in a five-stage transmission-gate shifter, passes the rotated code onto `sel[0:30]` through latches that are open in φ1 and hold it through φ2, and moves the pointer on by the code, in one's complement modulo 31. Every 128th cycle, from cycle 8 after reset, the code's least significant bit is inverted for the pointer update only, which skips or re-selects one element (Pseudo DWA, section III of the reference paper). The cell is static CMOS apart from the shifter's transmission gates, and every device is a kit `nfet_01v8` or `pfet_01v8` at L = 0.15 µm. It has a schematic only: the layout generator is the subject of its own issue, and the cell's rows are judged on the schematic (`selection_function/schematic` and `selection_delay/schematic`) until then.

## Ports

| Port | Direction | Description |
|---|---|---|
| `therm[0:30]` | input | Thermometer code from the flash, valid 1.5 ns after the φ1 edge and held through φ2 |
| `sel[0:30]` | output | Element selection, settled in φ1 through latches open in φ1, held through φ2 |
| `phi1`, `phi2` | input | Non-overlapping clocks |
| `rst` | input | Synchronous reset: the pointer to 0 and the counter to 119, taken in φ2 |
| `vdd`, `vss` | supply | 1.62 V and ground |

## Structure

One description (`ticas/pdwa/description.py`) lists the block as instances of seven leaf cells (`ticas/pdwa/cells.py`: inverter, NAND2, NOR2, static XOR2, transmission-gate 2:1 mux, D latch and flip-flop) on named nets. `ticas netlist pdwa_logic` writes it as `cells/pdwa_logic.spice`, with one subcircuit per sized variant of a leaf cell, and the layout generator is to read the same description. A test holds every net to one driver and at least one load.

| Part | Instances | Devices | What it does |
|---|---|---|---|
| Shifter | 217 | 744 | Five stages of 31 muxes; stage k of column i passes column i or column (i - 2^k) mod 31, under the pointer bit k and its complement; inverting buffers after the third and fifth stages |
| Selection latches and drivers | 93 | 372 | One latch a column, open in φ1, then two inverters onto `sel` |
| Encoder | 71 | 246 | The code's bits from the 1-to-0 transition of the padded thermometer code, see below; its gates are variants of their own (`encoder_inv`, `encoder_nand2`, `encoder_nor2`), so the search sizes them apart from the adder's and the counter's |
| Counter | 38 | 260 | Seven-bit synchronous binary counter, reset to 119, whose terminal count (127) comes at cycle 8 and every 128 cycles after |
| Inversion mux | 1 | 4 | Takes the code's LSB or its complement, on the terminal count |
| Adder | 41 | 262 | (ptr + y') mod 31 with end-around carry by carry select: ptr + y' and ptr + y' + 1 side by side, the second taken on carry out, so no combinational loop |
| Pointer register | 35 | 150 | Five flip-flops, reset to 0, and the drivers of the shifter's select lines |
| Clocks | 5 | 10 | Two inverters for each phase, and the reset's complement |
| Total | 501 | 2048 | |

The registers are pairs of latches, the first open in φ2 and the second in φ1, so the pointer and the counter move at the φ1 edge. During φ1 the shifter settles with the new pointer and then with the code, 1.5 ns after the edge, and the selection latches, open in φ1, pass it to `sel`. They close as φ1 falls and hold `sel` through φ2, so the selection is in place before the φ2 edge, when the switch cell's φ2 gating closes the reference switches; the changes of `sel` during φ1 reach no capacitor. Neither the pointer nor the flash's code moves in φ2, so one latch a column is enough. The adder has φ1 and φ2 to form the next pointer, which the registers take at the end of φ2. The first drawing of this block had the selection latch open in φ2, which put the logic's delay and the previous code into the OTA's settling (design review DR-23).

The encoder is the plan's transition detector with its terms grouped. The code is padded with a 1 below bit 0 and a 0 above bit 30 (design review DR-11). Bit k of y is set when the transition lies in one of the runs of 2^k positions that start at 2^k, 3·2^k and so on, and a run from a to b holds it exactly when `therm[a-1]` is high and `therm[b]` low. The last run of each bit ends on the padding, so its term is `therm[a-1]` alone, and y = 31 encodes as 31 and y = 0 as 0. That is 31 terms and 26 gates in NAND and NOR trees instead of 31 transition detectors and 75 gates, 246 devices instead of 494. `tests/test_pdwa_delay.py` walks every change between two codes from 0 to 31 through the description's encoder gates and checks the code that each gives.

## Sizes

`ticas size logic` sizes the block in two steps: a first cut by logical effort against the real loads, and a seeded search of the widths on the timed paths, which rewrites `design/pdwa_logic.toml` and the search's trace `design/pdwa_logic_trace.csv`.

### First cut

The gate and junction capacitance per µm come from the project's gm/Id tables at L = 0.15 µm, gate at vdd and the lowest Vds, the largest over the five corners (1.532 fF/µm for the nfet and 1.355 fF/µm for the pfet gate). The pfet is 3.25 times the nfet, from their on-currents at tt. NAND, NOR, XOR and mux devices are scaled by their series stacks. Each driver is sized for a stage effort of 4 from the largest load on its nets, counted from the description. The variants that the search leaves alone keep these sizes.

| Variant | nfet / pfet (µm) | Load it was sized for |
|---|---|---|
| Unit (inverter, latch, flip-flop) | 0.42 / 1.37 | |
| `pointer_pre`, `pointer_driver` | 2.17 / 7.08, 6.51 / 21.24 | 155 fF on each shifter select line (31 muxes) |
| `clock_driver` (first cut) | 6.02 / 19.64 | 143 fF on `ck1b` (31 latches and 12 flip-flops) |

The `sel` load is the gate capacitance of what each `sel` drives in the switch cell, from the switch sizing in `design/ota.toml`: the select inverter (1.07 / 2.14 µm), the P side's NAND input (2.23 / 4.46 µm) and NOR input (1.0 / 3.0 µm), 4.30 µm of nfet and 9.60 µm of pfet gate, 19.59 fF. A test compares the per-µm figure with the kit's model card (Cox over the effective length plus the overlaps): 1.577 against 1.532 fF/µm for the nfet and 1.403 against 1.355 fF/µm for the pfet. Wiring is not counted yet; the layout brings it.

### Search

The search scales six groups of widths, each by one factor from 0.25 to 4: the shifter's transmission gates, the buffers after its third and fifth stages, the encoder's gates, `sel_pre`, `sel_driver` and the clock drivers. Every width stays on the 0.01 µm grid and at or above 0.42 µm. It minimizes the gate area of the whole block (W·L summed over the 2048 devices) subject to three bounds at ss -40 °C and ss 125 °C:

- encoder plus shifter delay at most 7.09 ns, the `selection_delay` row's 7.8 ns less 10%;
- shifter delay at most 6.015 ns, the φ1 of the bench (7.515 ns) less the flash's 1.5 ns;
- from the code's arrival to the last `sel` inside 10% of its rail at most 5.41 ns, 90% of those 6.015 ns, because the selection latches close as φ1 falls (design review DR-23).

The third bound replaced a bound of 0.5 ns on t_sel, the delay from the φ2 edge to `sel` while the latches were open in φ2, which the OTA's settling had assumed. In this clocking the adder, the inversion mux and the register setup have φ1 and φ2 to form the next pointer (see Structure), so they are no bound of the search; the function bench at 64 MHz checks them. The method is SciPy's differential evolution in the logarithm of the factors, seed 1, 18 points a generation and 5 generations after the first, without polishing: 108 trials. A point that misses a bound costs 10,000 times one plus the sum of its relative misses, above every area that the scales reach (1369 µm² with every factor at 4, which a test computes). The committed search ran with 1000 in that place, which one of its trials passed in area (1007 µm²); none of its 108 trials missed a bound, so no cost in its trace depends on the figure. The search keeps one ngspice process per slow corner for all its trials and changes the widths with `alterparam`; the committed run of the whole command took 8.0 minutes with its two corners at once, on six cores beside other runs (`taskset -c 2-7`).

The search does not simulate the whole block but a slice of it (`ticas/pdwa/search.py`): the whole encoder, one column of the shifter, that column's latch, `sel_pre` and `sel_driver` with the 19.59 fF load, and the two φ1 clock drivers. With the pointer at 31 and every thermometer bit toggling, every column of the shifter carries the same waveform, so a column whose muxes take the previous node on both legs sees the junctions of the whole array. What the slice leaves out is put back as capacitors from the per-µm figures above: the adder and the inversion mux on the code bits, and the other 30 latches and 12 flip-flops on `ck1` and `ck1b` (105.0 fF on `ck1`, which a test recounts from the gate widths). It runs the delay bench's stimulus and measurement (below) with a 50 ps step over the same windows.

| Group | Factor | nfet / pfet (µm), first cut | nfet / pfet (µm), searched |
|---|---|---|---|
| `shift_mux` | 0.255 | 0.84 / 2.74 | 0.42 / 0.70 |
| `shift_buffer` | 0.324 | 1.02 / 3.31 | 0.42 / 1.07 |
| encoder (`encoder_inv`, `_nand2`, `_nor2`) | 0.488 | 0.42 / 1.37, 0.84 / 1.37, 0.42 / 2.74 | 0.42 / 0.67, 0.42 / 0.67, 0.42 / 1.34 |
| `sel_pre` | 0.287 | 0.42 / 1.37 | 0.42 / 0.42 |
| `sel_driver` | 0.468 | 0.82 / 2.68 | 0.42 / 1.26 |
| `clock_driver` | 0.862 | 6.02 / 19.64 | 5.19 / 16.93 |

The gate area went from 503.4 µm² at the first cut to 327.4 µm² (408.0 µm² with the latches open in φ2, where t_sel bound the `sel` path and the clock drivers). The best point came at trial 78, so the search did not move in its last tenth. No bound is active at the searched point: every delay sits far below its bound, and the search took every group it could to the minimum width or near it. The clock drivers kept a factor of 0.86 although no bound holds them, so 108 trials did not take every factor to its lower end, and the committed point is not an area optimum. The encoder's pfets are 1.6 times its nfets (3.25 times in a balanced gate), which slows its rising outputs; the delay row keeps about 80% margin.

Predicted on the slice at every corner (`ticas size logic`, as committed, run before the commit), against the whole block in the delay bench (`signoff sim signoff/ticas.toml pdwa_delay --schematic` on the same tree, not a sign-off; the CI run of c857be9 gave the same figures):

| Corner | First cut, slice: encoder / shifter / `sel` from the code (ns) | Searched, slice | Searched, delay bench |
|---|---|---|---|
| tt, 27 °C | 0.655 / 0.332 / 0.578 | 0.854 / 0.406 / 0.745 | 0.805 / 0.409 / 0.747 |
| ss, -40 °C | 0.795 / 0.388 / 0.703 | 1.151 / 0.536 / 0.944 | 1.054 / 0.540 / 0.949 |
| ss, 125 °C | 0.873 / 0.399 / 0.709 | 0.976 / 0.507 / 0.999 | 0.932 / 0.512 / 1.001 |
| ff, -40 °C | 0.575 / 0.272 / 0.497 | 0.736 / 0.335 / 0.623 | 0.688 / 0.336 / 0.628 |
| ff, 125 °C | 0.573 / 0.293 / 0.499 | 0.666 / 0.327 / 0.617 | 0.655 / 0.328 / 0.614 |

The slice reads the encoder 2% to 9% later than the whole block, and the shifter and `sel` within 1% either way. Its lumped loads take the largest capacitance over the corners and count the junctions of every pass device fully, so it errs late on the encoder, which keeps the search's bounds on the safe side. The committed sizes are not an area optimum proven by the search, and the delay bench, not the slice, judges the row.

A test re-evaluates the committed point and the first cut on the slice at every corner and compares them with the figures in `design/pdwa_logic.toml`, replays the trace's first three trials, and holds the committed widths equal to the first cut scaled by the committed factors; `make size` reruns the search whole.

## Function

The bench `pdwa_function` (`benches/pdwa_function.py`, `ticas/pdwa/function.py`) runs the cell at 64 MHz with the real clocks: φ2 high 7.51 ns, φ1 high 7.515 ns, 0.3 ns from each falling edge to the other phase's rising edge, 50 ps edges. One reset cycle comes first. The thermometer code of each cycle has settled 1.5 ns after the φ1 edge and holds until the next. Every `sel` carries a 19.59 fF capacitor, the switch gates it drives, as a bench element. The codes are a fixed sequence: 31, 0, 31, 0 from reset (DR-9), then uniform draws from 0 to 31 with seed 1, with 0 on the first inversion cycle (8) and 31 on the second (136).

Each cycle's selection is read where the latches hold it: just before φ1 falls, where they close, and just before φ2 falls, the end of their hold. The pointer it leaves is read just before the next φ1 falls. The first reading also fails a `sel` that has not settled by the end of φ1. A level counts above 90% or below 10% of the supply, and anything between is a wrong bit. A cycle is an error when either reading of its selection or its pointer differs from the Pseudo DWA reference model (`ticas/selection.py`). The bench reads the inversions from the pointer: a cycle inverted when its pointer moved by the code with its LSB flipped. The run counts one more error unless it saw exactly two inversions, 128 cycles apart (design review SR-3). It first runs 16 cycles; when they already differ it stops there and says so, and otherwise it goes on to all 144.

| Corner | Errors | Inversions seen | Analysis |
|---|---|---|---|
| tt, 27 °C | 0 | 8, 136 | 575 s |
| ss, -40 °C | 0 | 8, 136 | 592 s |
| ss, 125 °C | 0 | 8, 136 | 542 s |
| ff, -40 °C | 0 | 8, 136 | 557 s |
| ff, 125 °C | 0 | 8, 136 | 404 s |

These come from `.ci/run` on a clean clone of commit c857be9, pinned to two cores with an empty HOME, whose `signoff run signoff/ticas.toml` met `selection_function/schematic` at every corner with the latches open in φ1. The analysis time is the bench's own count from the first `tran` to the last reading, without the 5 to 10 s that ngspice takes to read and expand the deck. A cycle costs about 3 to 4 s over 2048 devices, most of it on the settling of the shifter and `sel` after the φ1 edge and after the code (with the latches open in φ2, trial runs counted some 120 time points a cycle with 4.6 Newton iterations each). With the latches open in φ2 and trtol 7 the same bench took 358 s to 423 s a corner in the CI run of c2b4d58; trtol 5 (see below) and the `sel` outputs now moving in φ1 account for the rise. The plan's budget assumed about 250 s a corner.

### Transient settings

The bench runs with KLU, device bypass, vntol 1 mV, abstol 1 nA, trtol 5 and a 1 ns step, and ngspice's defaults otherwise (reltol 1e-3, chgtol 1e-14). Trtol was ngspice's default of 7 until the selection latches opened in φ1 (see below). The trials below ran seven cycles (the reset cycle and six more, `ngspice -b` with `rusage`) at tt on one thread each, several at once, before the commit; they are not runs of CI, and their seconds move by a fifth with the load beside them.

| Settings, besides KLU, vntol 1 mV and abstol 1 nA | Newton iterations | Analysis | Outcome |
|---|---|---|---|
| ngspice's defaults, no bypass | 3865 | 51.1 s | correct over 144 cycles at all five corners (`signoff sim`) |
| bypass (taken until the latches opened in φ1) | 3908 | 39.7 s | correct over 144 cycles at all five corners (CI run of c2b4d58) |
| bypass, trtol 20 | 3143 | 32.5 s | correct at tt, 14 wrong cycles of 16 at ss -40 °C (`signoff sim`) |
| bypass, trtol 20, reltol 2e-3 | 2980 | 28.9 s | not tried for function |
| bypass, maximum step 2 ns | 3854 | 40.8 s | no gain |
| bypass, vntol 5 mV, abstol 10 nA | 3800 | 39.3 s | no gain |
| bypass, chgtol 1e-13 | | | wrong from cycle 5 (10 cycles), and from cycle 8 with trtol 20 (16 cycles) |
| bypass, reltol 1e-2, chgtol 1e-13 (first draft, two latches a column) | | | a pointer flip-flop in the wrong state from cycle 1 |

The charge tolerance is what fails first: a logic node holds a few fC, and ngspice's step control scales chgtol by trtol. The settings with trtol 7 allowed 7e-14 C, trtol 5 allows 5e-14 C. Trtol 20 allowed 2e-13 C and failed at ss -40 °C, and chgtol 1e-13 allowed 7e-13 C and failed at tt.

`tests/test_pdwa_sim.py` holds the settings to a tight run of the same first 16 cycles at tt (reltol 1e-4, vntol 1 µV, abstol 1 pA, chgtol 1e-15, 50 ps step), which `tests/cases/make_pdwa_tight.py` writes to `tests/cases/pdwa_tight_tt.json`. It must be written again when the netlist changes, and the test fails on a netlist whose hash differs. The tight run of the committed netlist took 471 s of analysis beside other runs. Both runs read the same level for every selection bit and pointer bit of every cycle, and the test holds every `sel` crossing of half the supply in φ1, timed from the φ1 edge, within 50 ps of the tight run's.

With the latches open in φ1, `sel` follows the shifter through φ1, and where the pointer moves a bit it crosses about 1 ns after the φ1 edge, well before the code arrives. There the default trtol of 7 read the crossings up to 53 ps later than the tight run, which failed the test. Runs of the test's 16 cycles on the committed netlist outside pytest, before the commit, with four other runs beside them, gave (372 crossings each):

| trtol | Latest crossing against the tight run | Mean | Analysis |
|---|---|---|---|
| 7 | 52.8 ps | 31.2 ps | 59.8 s |
| 5 (taken) | 40.0 ps | 18.7 ps | 69.0 s |
| 4 | 31.2 ps | 14.4 ps | 76.5 s |
| 3 | 19.3 ps | 9.3 ps | 79.7 s |

The levels read were the model's in every run. The tight run's crossings lie from 0.79 ns to 2.07 ns after the φ1 edge at tt, and the first reading of a cycle comes 7.465 ns after it.

### Directed cases

`tests/test_pdwa_sim.py` also runs the directed cases of design review DR-11 through the transistor netlist at tt: y = 0 and y = 31 on the inversion cycle from pointers 0, 5 and 31, each in a segment of ten cycles that sets the pointer on cycle 7, inverts on cycle 8, shows the next selection on cycle 9 and resets. All six agree with the model in every cycle, and the inversions fall on each segment's cycle 8. The cases run in two decks beside the bench's first 16 cycles, three decks two at a time. With three cases a deck they took 202 s in a pytest run before the commit, beside five corner runs, and the whole pytest step of the CI run of 2b42aa7 took 460 s against 427 s before the logic. The committed split of four and two cases evens the two threads.

## Delay

The bench `pdwa_delay` (`benches/pdwa_delay.py`, `ticas/pdwa/delay.py`) runs the whole cell with the function bench's clocks, sources and `sel` loads on the codes 31, 0, 31, 15, 16, 15 from reset. Cycle 0 moves the pointer from 0 to 31, and 31 + 0 and 31 + 31 both leave it at 31 in one's complement, so cycle 1 (every thermometer bit falling) and cycle 2 (every bit rising) are timed whole with the pointer at 31, where every shifter stage passes the code through its shifted leg. The bench reads the pointer at each of these edges and fails unless it is 31 at both. Each delay runs from where the thermometer input crosses half the supply to where the last of its outputs enters the band within 10% of the rail it ends at: the encoder's code bits that toggle, the shifter's 31 outputs (the latches' inputs), and the 31 `sel` outputs, which the latches pass in φ1. For `sel` the bench also gives the time from the φ1 edge (`sel_settle_ns`) and the margin to the fall of φ1, where the latches close (`sel_margin_ns`). An output that does not toggle, or ends outside its band before φ2 (for `sel`, before φ2 ends), fails the run.

Cycles 4 and 5, 15 to 16 and back, time the encoder alone. A walk of every code change through the description's gates, one step a gate (`tests/test_pdwa_delay.py`), finds that these two changes take every code bit through its deepest tree in both directions, one gate deeper than 31 to 0 for bits 0 to 3 (design review DR-24). Each figure is the worst of its edges, the encoder's over all four, and `total_ns`, the `selection_delay` figure, is the encoder's plus the shifter's, each at its own worst edge, so it is never less than either edge's sum. The encoder and the shifter work side by side on the same code, so the sum is the plan's bound and not a path the code takes.

| Corner | Encoder (ns) | Shifter (ns) | Total (ns) | `sel` from the code (ns) | `sel` from the φ1 edge (ns) | Margin to φ1's fall (ns) | Analysis |
|---|---|---|---|---|---|---|---|
| tt, 27 °C | 0.805 | 0.409 | 1.214 | 0.747 | 2.172 | 5.343 | 92 s |
| ss, -40 °C | 1.054 | 0.540 | 1.594 | 0.949 | 2.374 | 5.141 | 91 s |
| ss, 125 °C | 0.932 | 0.512 | 1.444 | 1.001 | 2.426 | 5.089 | 92 s |
| ff, -40 °C | 0.688 | 0.336 | 1.024 | 0.628 | 2.053 | 5.463 | 95 s |
| ff, 125 °C | 0.655 | 0.328 | 0.983 | 0.614 | 2.039 | 5.476 | 84 s |

These come from `.ci/run` on a clean clone of commit c857be9 (two cores, empty HOME), whose `signoff run` met `selection_delay/schematic` at every corner; `signoff sim signoff/ticas.toml pdwa_delay --schematic` on the same tree before the commit gave the same figures. The worst total, 1.59 ns at ss and -40 °C, leaves 80% of the 7.8 ns row. The encoder's worst edge is 16 to 15 at every corner, where bits 0 to 3 rise through their deepest trees: 1.054 ns at ss and -40 °C against 0.885 ns on 0 to 31, the edge that the bench timed before DR-24. The last `sel` settles 2.0 to 2.4 ns after the φ1 edge and leaves at least 5.09 ns of φ1 before the latches close (ss and 125 °C).

The bench runs at reltol 1e-3, vntol 0.1 mV and abstol 0.1 nA, with KLU. The step is 20 ps for 3 ns from 0.1 ns before each timed thermometer edge, forced by a source whose corners lie every 20 ps there, and up to 1 ns elsewhere. `tests/cases/make_pdwa_delay_tight.py` runs it at ss and -40 °C with these settings and with reltol 1e-4, vntol 1 µV, abstol 1 pA, chgtol 1e-15 and a 5 ps step everywhere, and writes both to `tests/cases/pdwa_delay_tight.json`, which a test holds within 20 ps of each other for every figure and to the committed netlist's hash. On the committed netlist the bench's settings read every figure within 1 ps of the tight run (total 1.5942 against 1.5938 ns), in 101 s of analysis against 729 s beside other runs (the fixture as committed). With three cycles and a 20 ps step throughout, the bench took 67 s to 75 s a corner in the CI run of c2b4d58.

The measurement has a second method in `tests/test_pdwa_delay.py`: the project's unit inverter driving four copies of itself at tt, with a 10 ps input edge, through the same reading of the 10% band, against a hand estimate that integrates C dV / I(V) over the swing, with C from the per-µm gate and junction figures (10.91 fF) and I the on-current of the pulling device from the gm/Id tables. Run with pytest on commit b893c45, it read 124.6 ps falling against 115.6 ps from the estimate, and 113.9 ps rising against 125.7 ps, within the test's 35%. The tables are taken at W = 5 µm, wider than the inverter's devices, and the schematic gives no drain area; both move the simulated edges away from the estimate, and neither was measured apart. The two hand figures differ by only 1.09 times, so this inverter cannot tell a swapped edge by its size; the direction of each edge is checked by the reading itself, which fails on an output that ends on the wrong rail.

## Fault

`tests/faults/no_lsb_inversion.patch` removes the inversion mux from the description, so the code's LSB reaches the adder unchanged, and with it the counter's terminal-count gate, which only the mux used. The netlist writer and the layout generator both read the description, so the drawn cell will agree with the faulty schematic (design review DR-14). Its `[[fault]]` entry names `spec:selection_function`. In the CI run of c857be9, with the latches open in φ1, the faulty copy read 9 errors at every corner, as in the CI run of c2b4d58 with the latches open in φ2: cycles 8 to 15 differ, no inversion was seen, and the bench stopped after 16 cycles, with 51 to 62 s of analysis a corner. The faults check counted the entry caught; with the halved input pair, which is caught too (`doc/ota.md`), it took 322 s.

## Open

- CI time: the run of c857be9 took 2893 s on two cores (pytest 418 s with one worker, signoff 2455 s), and the run of eea9033 3157 s (pytest 344 s, signoff 2794 s), past the plan's 50 minutes; the tests now run one worker a core. See Function and Delay for each bench's time.
- The function bench's transient settings are held to a tight run at tt only, and the delay bench's at ss and -40 °C only. The fixtures hold the netlist's hash, but not the generator's settings or the decks that made them (the same repair issue).
- Layout, extraction and the rows on the extracted cell: the layout generator's issue. Wiring loads are not counted in the sizes or in the slice.
- The slice's loads and the sizes take the kit's per-µm figures from 5 µm wide devices, and the schematic gives the devices no drain or source area, so both read the minimum-width devices fast (see the inverter in Delay).
- The two select lines of a shifter stage are skewed by one inverter (`shiftb` takes one stage more than `shift`), so both legs of a mux conduct or neither does for a moment after the φ1 edge; the code arrives 1.5 ns later. With the latches open in φ1 that moment reaches `sel`, which the switch cell's φ2 gating keeps from the capacitors.
