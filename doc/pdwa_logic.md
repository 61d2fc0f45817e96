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

The encoder is the plan's transition detector with its terms grouped. The code is padded with a 1 below bit 0 and a 0 above bit 30 (design review DR-11). Bit k of y is set when the transition lies in one of the runs of 2^k positions that start at 2^k, 3·2^k and so on, and a run from a to b holds it exactly when `therm[a-1]` is high and `therm[b]` low. The last run of each bit ends on the padding, so its term is `therm[a-1]` alone, and y = 31 encodes as 31 and y = 0 as 0. That is 31 terms and 26 gates in NAND and NOR trees instead of 31 transition detectors and 75 gates, 246 devices instead of 494. A test walks every code from 0 to 31 through the description's gates.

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

The search scales six groups of widths, each by one factor from 0.25 to 4: the shifter's transmission gates, the buffers after its third and fifth stages, the encoder's gates, `sel_pre`, `sel_driver` and the clock drivers. The clock drivers are among them because t_sel runs through them from the φ2 edge. Every width stays on the 0.01 µm grid and at or above 0.42 µm. It minimizes the gate area of the whole block (W·L summed over the 2048 devices) subject to three bounds at ss -40 °C and ss 125 °C:

- encoder plus shifter delay at most 7.09 ns, the `selection_delay` row's 7.8 ns less 10%;
- shifter delay at most 6.015 ns, the φ1 of the bench (7.515 ns) less the flash's 1.5 ns, because the rotated code must be steady when the latches open at the φ2 edge;
- t_sel at most 0.5 ns, the value that the OTA's settling was sized and judged with (`assumed_tsel_ns` of `design/loop.toml`), so the search cannot buy area with settling time.

In this clocking the adder, the inversion mux and the register setup have φ1 and φ2 to form the next pointer (see Structure), so they are no bound of the search; the function bench at 64 MHz checks them. The method is SciPy's differential evolution in the logarithm of the factors, seed 1, 18 points a generation and 5 generations after the first, without polishing: 108 trials. A point that misses a bound costs 1000 times one plus the sum of its relative misses, above every feasible area. The search keeps one ngspice process per slow corner for all its trials and changes the widths with `alterparam`, about 3 s a trial on two cores; the committed run of the whole command took 6.2 minutes on two otherwise idle cores.

The search does not simulate the whole block but a slice of it (`ticas/pdwa/search.py`): the whole encoder, one column of the shifter, that column's latch, `sel_pre` and `sel_driver` with the 19.59 fF load, and the two φ2 clock drivers. With the pointer at 31 and every thermometer bit toggling, every column of the shifter carries the same waveform, so a column whose muxes take the previous node on both legs sees the junctions of the whole array. What the slice leaves out is put back as capacitors from the per-µm figures above: the adder and the inversion mux on the code bits, and the other 30 latches and 12 flip-flops on `ck2` and `ck2b` (105.0 fF on `ck2`, which a test recounts from the gate widths). It runs the delay bench's stimulus and measurement (below) at a 50 ps step.

| Group | Factor | nfet / pfet (µm), first cut | nfet / pfet (µm), searched |
|---|---|---|---|
| `shift_mux` | 0.499 | 0.84 / 2.74 | 0.42 / 1.37 |
| `shift_buffer` | 0.698 | 1.02 / 3.31 | 0.71 / 2.31 |
| encoder (`encoder_inv`, `_nand2`, `_nor2`) | 0.348 | 0.42 / 1.37, 0.84 / 1.37, 0.42 / 2.74 | 0.42 / 0.48, 0.42 / 0.48, 0.42 / 0.95 |
| `sel_pre` | 1.334 | 0.42 / 1.37 | 0.56 / 1.83 |
| `sel_driver` | 1.994 | 0.82 / 2.68 | 1.63 / 5.34 |
| `clock_driver` | 1.341 | 6.02 / 19.64 | 8.07 / 26.33 |

The gate area went from 503.4 µm² at the first cut to 408.0 µm². The best point after nine tenths of the trials had 410.7 µm², so the search moved 0.7% in its last tenth. The first cut itself misses the t_sel bound on the slice (0.549 ns at ss 125 °C). Only the t_sel bound is active at the searched point: the delays sit far below theirs, so the search shrank the shifter and the encoder to the minimum width or near it, and spent area on the `sel` path and the clock drivers. The encoder's pfets are now barely wider than its nfets (0.48 against 0.42 µm in its inverter, where a balanced gate takes 3.25 times), which slows its rising outputs; the delay row still has 80% margin.

Predicted on the slice at every corner (`ticas size logic`, as committed, run before the commit), against the whole block in the delay bench (`signoff sim signoff/ticas.toml pdwa_delay --schematic` on the same tree, five corners two at a time, not a sign-off):

| Corner | First cut, slice: encoder / shifter / t_sel (ns) | Searched, slice | Searched, delay bench |
|---|---|---|---|
| tt, 27 °C | 0.547 / 0.313 / 0.449 | 0.926 / 0.347 / 0.381 | 0.845 / 0.337 / 0.346 |
| ss, -40 °C | 0.633 / 0.381 / 0.511 | 1.243 / 0.426 / 0.451 | 1.103 / 0.428 / 0.398 |
| ss, 125 °C | 0.719 / 0.373 / 0.549 | 1.057 / 0.418 / 0.463 | 0.997 / 0.404 / 0.418 |
| ff, -40 °C | 0.472 / 0.272 / 0.363 | 0.788 / 0.298 / 0.312 | 0.711 / 0.279 / 0.288 |
| ff, 125 °C | 0.484 / 0.266 / 0.402 | 0.704 / 0.284 / 0.338 | 0.679 / 0.272 / 0.314 |

The slice reads the encoder 4% to 13% and t_sel 8% to 13% later than the whole block, and the shifter 1% sooner to 7% later. Its lumped loads take the largest capacitance over the corners and count the junctions of every pass device fully, so it errs late, which keeps the search's bounds on the safe side. The committed sizes are not an area optimum proven by the search: 108 trials of differential evolution over six factors found the point above, and the delay bench, not the slice, judges the row.

A test re-evaluates the committed point and the first cut on the slice at every corner and compares them with the figures in `design/pdwa_logic.toml`, replays the trace's first three trials, and holds the committed widths equal to the first cut scaled by the committed factors; `make size` reruns the search whole.

## Function

The bench `pdwa_function` (`benches/pdwa_function.py`, `ticas/pdwa/function.py`) runs the cell at 64 MHz with the real clocks: φ2 high 7.51 ns, φ1 high 7.515 ns, 0.3 ns from each falling edge to the other phase's rising edge, 50 ps edges. One reset cycle comes first. The thermometer code of each cycle has settled 1.5 ns after the φ1 edge and holds until the next. Every `sel` carries a 19.59 fF capacitor, the switch gates it drives, as a bench element. The codes are a fixed sequence: 31, 0, 31, 0 from reset (DR-9), then uniform draws from 0 to 31 with seed 1, with 0 on the first inversion cycle (8) and 31 on the second (136).

Each cycle's selection is read mid φ2 and just before φ2 falls, and the pointer it leaves just before the next φ1 falls. A level counts above 90% or below 10% of the supply, and anything between is a wrong bit. A cycle is an error when either reading of its selection or its pointer differs from the Pseudo DWA reference model (`ticas/selection.py`). The bench reads the inversions from the pointer: a cycle inverted when its pointer moved by the code with its LSB flipped. The run counts one more error unless it saw exactly two inversions, 128 cycles apart (design review SR-3). It first runs 16 cycles; when they already differ it stops there and says so, and otherwise it goes on to all 144.

| Corner | Errors | Inversions seen | Analysis |
|---|---|---|---|
| tt, 27 °C | 0 | 8, 136 | 416 s |
| ss, -40 °C | 0 | 8, 136 | 423 s |
| ss, 125 °C | 0 | 8, 136 | 373 s |
| ff, -40 °C | 0 | 8, 136 | 419 s |
| ff, 125 °C | 0 | 8, 136 | 358 s |

These come from `.ci/run` on a clean clone of commit c2b4d58, pinned to two cores with an empty HOME, whose `signoff run signoff/ticas.toml` ended in SIGNOFF OPEN with `selection_function/schematic` met at every corner; `signoff sim signoff/ticas.toml pdwa_function --schematic` on the same sizes before the commit gave the same errors and inversions. With the first-cut sizes, the CI run of commit 2b42aa7 met the row as well, with 498 s to 624 s of analysis a corner. The analysis time is the bench's own count from the first `tran` to the last reading, without the 5 to 10 s that ngspice takes to read and expand the deck. A cycle costs about 2.5 to 3 s: some 120 time points with 4.6 Newton iterations each over 2048 devices, most of them spent on the settling of the shifter after the φ1 edge and after the code, and on the latches at the φ2 edge. The searched sizes, with narrower shifter and encoder devices, run about a third faster than the first cut's. The plan's budget assumed about 250 s a corner.

### Transient settings

The bench runs with KLU, device bypass, vntol 1 mV, abstol 1 nA and a 1 ns step, and ngspice's defaults otherwise (reltol 1e-3, chgtol 1e-14, trtol 7). The trials below ran seven cycles (the reset cycle and six more, `ngspice -b` with `rusage`) at tt on one thread each, several at once, before the commit; they are not runs of CI, and their seconds move by a fifth with the load beside them.

| Settings, besides KLU, vntol 1 mV and abstol 1 nA | Newton iterations | Analysis | Outcome |
|---|---|---|---|
| ngspice's defaults, no bypass | 3865 | 51.1 s | correct over 144 cycles at all five corners (`signoff sim`) |
| bypass (taken) | 3908 | 39.7 s | correct over 144 cycles at all five corners (the runs above) |
| bypass, trtol 20 | 3143 | 32.5 s | correct at tt, 14 wrong cycles of 16 at ss -40 °C (`signoff sim`) |
| bypass, trtol 20, reltol 2e-3 | 2980 | 28.9 s | not tried for function |
| bypass, maximum step 2 ns | 3854 | 40.8 s | no gain |
| bypass, vntol 5 mV, abstol 10 nA | 3800 | 39.3 s | no gain |
| bypass, chgtol 1e-13 | | | wrong from cycle 5 (10 cycles), and from cycle 8 with trtol 20 (16 cycles) |
| bypass, reltol 1e-2, chgtol 1e-13 (first draft, two latches a column) | | | a pointer flip-flop in the wrong state from cycle 1 |

The charge tolerance is what fails first: a logic node holds a few fC, and ngspice's step control scales chgtol by trtol. The taken settings allow 7e-14 C. Trtol 20 allowed 2e-13 C and failed at ss -40 °C, and chgtol 1e-13 allowed 7e-13 C and failed at tt.

`tests/test_pdwa_sim.py` holds the settings to a tight run of the same first 16 cycles at tt (reltol 1e-4, vntol 1 µV, abstol 1 pA, chgtol 1e-15, 50 ps step), which `tests/cases/make_pdwa_tight.py` writes to `tests/cases/pdwa_tight_tt.json`. It must be written again when the netlist changes, and the test fails on a netlist whose hash differs. The tight run of the searched netlist took 437 s of analysis beside other runs (684 s for the first cut's). Both runs read the same level for every selection bit and pointer bit of every cycle. On the first cut's netlist, in the pytest step of the CI run of 2b42aa7, the bench's settings put each `sel` crossing of half the supply after the φ2 edge 24 ps later than the tight run on average, 15 ps to 26 ps (351 crossings; the test allows 50 ps). The tight run's crossings lie from 0.306 ns to 0.360 ns after the φ2 edge at tt.

### Directed cases

`tests/test_pdwa_sim.py` also runs the directed cases of design review DR-11 through the transistor netlist at tt: y = 0 and y = 31 on the inversion cycle from pointers 0, 5 and 31, each in a segment of ten cycles that sets the pointer on cycle 7, inverts on cycle 8, shows the next selection on cycle 9 and resets. All six agree with the model in every cycle, and the inversions fall on each segment's cycle 8. The cases run in two decks beside the bench's first 16 cycles, three decks two at a time. With three cases a deck they took 202 s in a pytest run before the commit, beside five corner runs, and the whole pytest step of the CI run of 2b42aa7 took 460 s against 427 s before the logic. The committed split of four and two cases evens the two threads.

## Delay

The bench `pdwa_delay` (`benches/pdwa_delay.py`, `ticas/pdwa/delay.py`) runs the whole cell with the function bench's clocks, sources and `sel` loads on the codes 31, 0, 31 from reset. Cycle 0 moves the pointer from 0 to 31, and 31 + 0 and 31 + 31 both leave it at 31 in one's complement, so cycle 1 (every thermometer bit falling) and cycle 2 (every bit rising) are timed with the pointer at 31, where every shifter stage passes the code through its shifted leg. The bench reads the pointer at each timed edge and fails unless it is 31 at both. Each delay runs from where the thermometer input crosses half the supply to where the last of its outputs enters the band within 10% of the rail it ends at: the encoder's five code bits, the shifter's 31 outputs (the latches' inputs), and for t_sel, from the φ2 edge, the 31 `sel` outputs. An output that does not toggle, or ends outside its band before φ2 (for t_sel, before φ2 ends), fails the run. Each figure is the worse of the two edges, and `total_ns`, the `selection_delay` figure, is the encoder's plus the shifter's, each at its own worse edge, so it is never less than either edge's sum. The encoder and the shifter work side by side on the same code, so the sum is the plan's bound and not a path the code takes.

| Corner | Encoder (ns) | Shifter (ns) | Total (ns) | t_sel (ns) | Worse edge, encoder / t_sel | Analysis |
|---|---|---|---|---|---|---|
| tt, 27 °C | 0.845 | 0.337 | 1.183 | 0.346 | rising / falling | 70 s |
| ss, -40 °C | 1.103 | 0.428 | 1.531 | 0.398 | rising / falling | 71 s |
| ss, 125 °C | 0.997 | 0.404 | 1.402 | 0.418 | rising / falling | 68 s |
| ff, -40 °C | 0.711 | 0.279 | 0.990 | 0.288 | rising / falling | 69 s |
| ff, 125 °C | 0.679 | 0.272 | 0.951 | 0.314 | rising / falling | 69 s |

These come from `.ci/run` on a clean clone of commit c2b4d58 (two cores, empty HOME), whose `signoff run` met `selection_delay/schematic` at every corner; the worse edges are those of `signoff sim signoff/ticas.toml pdwa_delay --schematic` on the same tree before the commit, which gave the same figures. The worst total, 1.53 ns at ss and -40 °C, leaves 80% of the 7.8 ns row. The encoder is the slower part at every corner and its rising edge the worse, because the search left its pfets weak against its nfets. t_sel, 0.29 ns to 0.42 ns, is under the 0.5 ns that the OTA's settling bench still assumes, at every corner. The shifter's 0.43 ns at ss and -40 °C, with the code 1.5 ns into φ1, leaves 5.6 ns of φ1 before the latches open.

The bench runs at reltol 1e-3, vntol 0.1 mV, abstol 0.1 nA and a 20 ps step, with KLU. `tests/cases/make_pdwa_delay_tight.py` runs it at ss and -40 °C with these settings and with reltol 1e-4, vntol 1 µV, abstol 1 pA, chgtol 1e-15 and a 5 ps step, and writes both to `tests/cases/pdwa_delay_tight.json`, which a test holds within 20 ps of each other for every figure and to the committed netlist's hash. On the committed netlist the bench's settings read the total 9 ps later than the tight run (1.531 against 1.522 ns), the encoder 4 ps, the shifter 5 ps and t_sel 4 ps later, in 79 s of analysis against 296 s (the fixture as committed). On the first-cut netlist, trial runs outside the tests read the total 1.1% later than the tight run at a 20 ps step and 4.1% later at 50 ps, the slice's step.

The measurement has a second method in `tests/test_pdwa_delay.py`: the project's unit inverter driving four copies of itself at tt, with a 10 ps input edge, through the same reading of the 10% band, against a hand estimate that integrates C dV / I(V) over the swing, with C from the per-µm gate and junction figures (10.91 fF) and I the on-current of the pulling device from the gm/Id tables. Run with pytest on commit b893c45, it read 124.6 ps falling against 115.6 ps from the estimate, and 113.9 ps rising against 125.7 ps, within the test's 35%. The tables are taken at W = 5 µm, wider than the inverter's devices, and the schematic gives no drain area; both move the simulated edges away from the estimate, and neither was measured apart. The two hand figures differ by only 1.09 times, so this inverter cannot tell a swapped edge by its size; the direction of each edge is checked by the reading itself, which fails on an output that ends on the wrong rail.

## Fault

`tests/faults/no_lsb_inversion.patch` removes the inversion mux from the description, so the code's LSB reaches the adder unchanged, and with it the counter's terminal-count gate, which only the mux used. The netlist writer and the layout generator both read the description, so the drawn cell will agree with the faulty schematic (design review DR-14). Its `[[fault]]` entry names `spec:selection_function`. In the CI run of c2b4d58 the faulty copy read 9 errors at every corner: cycles 8 to 15 differ, no inversion was seen, and the bench stopped after 16 cycles, with 47 to 60 s of analysis a corner. The faults check counted the entry caught; with the halved input pair it took 296 s.

## Open

- The plan's CI cuts came with the delay bench: the OTA search's test re-evaluates the committed point and replays the first trials of its trace, and the settling bench holds φ2 30 ns instead of 60 ns (`doc/ota.md`). CI took 2253 s on two cores in the run of c2b4d58 (pytest 309 s, signoff 1929 s: spec 1632 s, faults 296 s), against 3498 s in the run of 21eab25 before them.
- The function bench's transient settings are held to a tight run at tt only, and the delay bench's at ss and -40 °C only.
- Layout, extraction and the rows on the extracted cell: the layout generator's issue. Wiring loads are not counted in the sizes or in the slice.
- The OTA's settling bench now runs this schematic first at each corner and replays its `sel` edges into the switches (`doc/ota.md`); the OTA's sizing and the loop's worst pair still assume t_sel = 0.5 ns, and the search keeps t_sel under that.
- The slice's loads and the sizes take the kit's per-µm figures from 5 µm wide devices, and the schematic gives the devices no drain or source area, so both read the minimum-width devices fast (see the inverter in Delay).
- The two select lines of a shifter stage are skewed by one inverter (`shiftb` takes one stage more than `shift`), so both legs of a mux conduct or neither does for a moment after the φ1 edge; the code arrives 1.5 ns later.
