# Pseudo DWA selection logic

The `pdwa_logic` cell turns the flash's thermometer code into the element selection of the 31-unit DAC. It rotates the code by a pointer in a five-stage transmission-gate shifter, latches the rotated code at the φ2 edge onto `sel[0:30]`, and moves the pointer on by the code, in one's complement modulo 31. Every 128th cycle, from cycle 8 after reset, the code's least significant bit is inverted for the pointer update only, which skips or re-selects one element (Pseudo DWA, section III of the reference paper). The cell is static CMOS apart from the shifter's transmission gates, and every device is a kit `nfet_01v8` or `pfet_01v8` at L = 0.15 µm. It has a schematic only: the layout generator is the subject of its own issue, and the cell's rows are judged on the schematic (`selection_function/schematic`) until then.

## Ports

| Port | Direction | Description |
|---|---|---|
| `therm[0:30]` | input | Thermometer code from the flash, valid 1.5 ns after the φ1 edge and held through φ2 |
| `sel[0:30]` | output | Element selection, from the latches that open at the φ2 edge, held through the next φ1 |
| `phi1`, `phi2` | input | Non-overlapping clocks |
| `rst` | input | Synchronous reset: the pointer to 0 and the counter to 119, taken in φ2 |
| `vdd`, `vss` | supply | 1.62 V and ground |

## Structure

One description (`ticas/pdwa/description.py`) lists the block as instances of seven leaf cells (`ticas/pdwa/cells.py`: inverter, NAND2, NOR2, static XOR2, transmission-gate 2:1 mux, D latch and flip-flop) on named nets. `ticas netlist pdwa_logic` writes it as `cells/pdwa_logic.spice`, with one subcircuit per sized variant of a leaf cell, and the layout generator is to read the same description. A test holds every net to one driver and at least one load.

| Part | Instances | Devices | What it does |
|---|---|---|---|
| Shifter | 217 | 744 | Five stages of 31 muxes; stage k of column i passes column i or column (i - 2^k) mod 31, under the pointer bit k and its complement; inverting buffers after the third and fifth stages |
| Selection latches and drivers | 93 | 372 | One latch a column, open in φ2, then two inverters onto `sel` |
| Encoder | 71 | 246 | The code's bits from the 1-to-0 transition of the padded thermometer code, see below |
| Counter | 38 | 260 | Seven-bit synchronous binary counter, reset to 119, whose terminal count (127) comes at cycle 8 and every 128 cycles after |
| Inversion mux | 1 | 4 | Takes the code's LSB or its complement, on the terminal count |
| Adder | 41 | 262 | (ptr + y') mod 31 with end-around carry by carry select: ptr + y' and ptr + y' + 1 side by side, the second taken on carry out, so no combinational loop |
| Pointer register | 35 | 150 | Five flip-flops, reset to 0, and the drivers of the shifter's select lines |
| Clocks | 5 | 10 | Two inverters for each phase, and the reset's complement |
| Total | 501 | 2048 | |

The registers are pairs of latches, the first open in φ2 and the second in φ1, so the pointer and the counter move at the φ1 edge. During φ1 the shifter settles with the new pointer and then with the code, 1.5 ns after the edge. At the φ2 edge the shifter's output is steady, because neither the pointer nor the flash's code moves in φ2, and one latch a column passes it to `sel`. The adder has φ1 and φ2 to form the next pointer, which the registers take at the end of φ2. The plan's clocking has the pointer register take the next pointer at the φ2 edge; with that timing the shifter's output would change in φ2 and every column would need a second latch, 248 devices more, which the function bench's time cannot carry.

The encoder is the plan's transition detector with its terms grouped. The code is padded with a 1 below bit 0 and a 0 above bit 30 (design review DR-11). Bit k of y is set when the transition lies in one of the runs of 2^k positions that start at 2^k, 3·2^k and so on, and a run from a to b holds it exactly when `therm[a-1]` is high and `therm[b]` low. The last run of each bit ends on the padding, so its term is `therm[a-1]` alone, and y = 31 encodes as 31 and y = 0 as 0. That is 31 terms and 26 gates in NAND and NOR trees instead of 31 transition detectors and 75 gates, 246 devices instead of 494. A test walks every code from 0 to 31 through the description's gates.

## Sizes

`ticas size logic` writes `design/pdwa_logic.toml` from logical effort and the real loads, as a first cut that the next issue replaces with a search. The gate and junction capacitance per µm come from the project's gm/Id tables at L = 0.15 µm, gate at vdd and the lowest Vds, the largest over the five corners (1.532 fF/µm for the nfet and 1.355 fF/µm for the pfet gate). The pfet is 3.25 times the nfet, from their on-currents at tt. NAND, NOR, XOR and mux devices are scaled by their series stacks. Each driver is sized for a stage effort of 4 from the largest load on its nets, counted from the description.

| Variant | nfet / pfet (µm) | Load it was sized for |
|---|---|---|
| Unit (inverter, latch, flip-flop, `sel_pre`) | 0.42 / 1.37 | |
| `sel_driver` | 0.82 / 2.68 | 19.59 fF on each `sel` |
| `pointer_pre`, `pointer_driver` | 2.17 / 7.08, 6.51 / 21.24 | 155 fF on each shifter select line (31 muxes) |
| `clock_driver` | 6.02 / 19.64 | 143 fF on `ck2b` (31 latches and 12 flip-flops) |
| `shift_buffer` | 1.02 / 3.31 | 24 fF |

The `sel` load is the gate capacitance of what each `sel` drives in the switch cell, from the switch sizing in `design/ota.toml`: the select inverter (1.07 / 2.14 µm), the P side's NAND input (2.23 / 4.46 µm) and NOR input (1.0 / 3.0 µm), 4.30 µm of nfet and 9.60 µm of pfet gate, 19.59 fF. A test compares the per-µm figure with the kit's model card (Cox over the effective length plus the overlaps): 1.577 against 1.532 fF/µm for the nfet and 1.403 against 1.355 fF/µm for the pfet. Wiring is not counted yet; the layout brings it.

## Function

The bench `pdwa_function` (`benches/pdwa_function.py`, `ticas/pdwa/function.py`) runs the cell at 64 MHz with the real clocks: φ2 high 7.51 ns, φ1 high 7.515 ns, 0.3 ns from each falling edge to the other phase's rising edge, 50 ps edges. One reset cycle comes first. The thermometer code of each cycle has settled 1.5 ns after the φ1 edge and holds until the next. Every `sel` carries a 19.59 fF capacitor, the switch gates it drives, as a bench element. The codes are a fixed sequence: 31, 0, 31, 0 from reset (DR-9), then uniform draws from 0 to 31 with seed 1, with 0 on the first inversion cycle (8) and 31 on the second (136).

Each cycle's selection is read mid φ2 and just before φ2 falls, and the pointer it leaves just before the next φ1 falls. A level counts above 90% or below 10% of the supply, and anything between is a wrong bit. A cycle is an error when either reading of its selection or its pointer differs from the Pseudo DWA reference model (`ticas/selection.py`). The bench reads the inversions from the pointer: a cycle inverted when its pointer moved by the code with its LSB flipped. The run counts one more error unless it saw exactly two inversions, 128 cycles apart (design review SR-3). It first runs 16 cycles; when they already differ it stops there and says so, and otherwise it goes on to all 144.

| Corner | Errors | Inversions seen | Analysis | Analysis, `signoff sim` |
|---|---|---|---|---|
| tt, 27 °C | 0 | 8, 136 | 526 s | 648 s |
| ss, -40 °C | 0 | 8, 136 | 624 s | 709 s |
| ss, 125 °C | 0 | 8, 136 | 498 s | 634 s |
| ff, -40 °C | 0 | 8, 136 | 609 s | 667 s |
| ff, 125 °C | 0 | 8, 136 | 589 s | 605 s |

The errors, inversions and the first analysis column come from `.ci/run` on a clean clone of commit 2b42aa7, pinned to two cores with an empty HOME, whose `signoff run signoff/ticas.toml` ended in SIGNOFF OPEN with `selection_function/schematic` met at every corner. The last column is from `signoff sim signoff/ticas.toml pdwa_function --schematic` on the same tree before the commit, all five corners started together on the eight-core machine beside a pytest run, and gives the same errors and inversions; it is not a sign-off. The analysis time is the bench's own count from the first `tran` to the last reading, without the 5 to 10 s that ngspice takes to read and expand the deck. A cycle costs 3.4 to 4.3 s with two runs on two cores: some 120 time points with 4.6 Newton iterations each over 2048 devices, most of them spent on the settling of the shifter after the φ1 edge and after the code, and on the latches at the φ2 edge. The plan's budget assumed about 250 s a corner, and the five corners add about 24 minutes to the spec check on two cores (2136 s in that run against 684 s in the run of a543341, before the logic).

## Transient settings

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

`tests/test_pdwa_sim.py` holds the settings to a tight run of the same first 16 cycles at tt (reltol 1e-4, vntol 1 µV, abstol 1 pA, chgtol 1e-15, 50 ps step), which `tests/cases/make_pdwa_tight.py` writes to `tests/cases/pdwa_tight_tt.json`. It must be written again when the netlist changes, and the test fails on a netlist whose hash differs. The tight run took 684 s of analysis, beside five other ngspice runs. Both runs read the same level for every selection bit and pointer bit of every cycle. In the pytest step of the CI run of 2b42aa7 the bench's settings put each `sel` crossing of half the supply after the φ2 edge 24 ps later than the tight run on average, 15 ps to 26 ps (351 crossings; the test allows 50 ps). The tight run's crossings lie from 0.306 ns to 0.360 ns after the φ2 edge at tt.

## Directed cases

`tests/test_pdwa_sim.py` also runs the directed cases of design review DR-11 through the transistor netlist at tt: y = 0 and y = 31 on the inversion cycle from pointers 0, 5 and 31, each in a segment of ten cycles that sets the pointer on cycle 7, inverts on cycle 8, shows the next selection on cycle 9 and resets. All six agree with the model in every cycle, and the inversions fall on each segment's cycle 8. The cases run in two decks beside the bench's first 16 cycles, three decks two at a time. With three cases a deck they took 202 s in a pytest run before the commit, beside five corner runs, and the whole pytest step of the CI run of 2b42aa7 took 460 s against 427 s before the logic. The committed split of four and two cases evens the two threads.

## Fault

`tests/faults/no_lsb_inversion.patch` removes the inversion mux from the description, so the code's LSB reaches the adder unchanged, and with it the counter's terminal-count gate, which only the mux used. The netlist writer and the layout generator both read the description, so the drawn cell will agree with the faulty schematic (design review DR-14). Its `[[fault]]` entry names `spec:selection_function`. In the CI run of 2b42aa7 the faulty copy read 9 errors at every corner: cycles 8 to 15 differ, no inversion was seen, and the bench stopped after 16 cycles, with 66 to 84 s of analysis a corner. The faults check counted the entry caught; with the halved input pair it took 564 s.

## Open

- CI took 3179 s (53 minutes) on two cores in the run of 2b42aa7, against 1504 s before the logic, which is past the plan's 50 minutes. The plan's next numerical cuts (the OTA search's test as a replay, the settling bench's φ2 held 30 ns) come before the delay bench.
- The transient settings are held to a tight run at tt only. A trial with trtol 20 read every bit as the tight run at tt, and failed the test only by its crossings, up to 57 ps late against the 50 ps allowed, while at ss -40 °C it read 14 wrong cycles of 16; the committed settings passed 144 cycles at all five corners in the runs above, and a tight run at ss -40 °C is not made.
- Layout, extraction and the rows on the extracted cell: the layout generator's issue.
- `selection_delay` and the sizing search: the next issue. The sizes here meet the function row but no delay figure.
- The two select lines of a shifter stage are skewed by one inverter (`shiftb` takes one stage more than `shift`), so both legs of a mux conduct or neither does for a moment after the φ1 edge; the code arrives 1.5 ns later.
- Wiring loads are not counted in the sizes.
