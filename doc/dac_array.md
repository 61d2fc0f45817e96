# DAC array

The `dac_array` cell holds the 62 unit capacitors of the first integrator's feedback DAC, 31 for each side of the fully differential circuit, and a ring of dummies around them. Each unit is a `sky130_fd_pr__cap_mim_m3_1` of 7 µm by 7 µm. Its top plate joins its side's summing node, and its bottom plate has a port of its own, which the DAC switch of that element drives to +Vref or -Vref.

![Layout of dac_array](dac_array.png)

The picture is drawn from `build/gds/dac_array.gds` by `doc/layout_picture.py` (`klayout -zz -rd gds=build/gds/dac_array.gds -rd png=doc/dac_array.png -r doc/layout_picture.py`).

## Ports

| Port | Direction | Description |
|---|---|---|
| `topp`, `topn` | inout | Summing node of each side, on met5 |
| `botp[0:30]`, `botn[0:30]` | inout | Bottom plate of each unit, on met2 at the left and right edges |
| `vss` | supply | Dummies and shields, on the met3 rail at the left edge |

## Unit capacitor

`ticas size unitcap` picks the unit from the kT/C noise of the sampling capacitors. The in-band noise of the differential integrator is about 4kT/(Cs·OSR), times an excess factor of 1.5 that stands for the OTA and switch noise until the OTA is sized. For 88 dB at -2 dBFS of a 1.0 V peak differential full scale this asks for 3.108 pF per side. The unit is the smallest square on a 0.5 µm grid whose 31 copies reach that, and the kit's matching coefficient then gives its random sigma. The density, edge term and matching coefficient are read from the kit's model files at run time.

| Quantity | Value |
|---|---|
| Unit size | 7.0 µm × 7.0 µm |
| Unit capacitance (schematic, tt) | 102.2 fF |
| Cs per side | 3.170 pF |
| Predicted kT/C SNR at 27 °C | 88.1 dB |
| Predicted random sigma of a unit | 0.066% |

## Floorplan

The active units fill an 8 by 8 grid, and a full ring of 36 dummies surrounds it. The columns alternate between the sides in the mirror-symmetric order P N P N N P N P, so both sides have their centroid on the array's vertical axis. Each side has one spare position, which holds an inner dummy at the end of a column, (row 0, column 2) for P and (row 7, column 3) for N. Every dummy has both plates on `vss`.

The top plate of a unit is contacted through a 9 by 9 array of via3 and a met4 patch. The patches of a column are joined by a 2 µm met4 strap, so a column is one piece of its side's summing node. The P columns reach a met5 bus in the channel above the array through via4, and the N columns reach a second bus in the channel below it.

Every bottom plate has a tab outside the capm, where a via2 drops to a met2 stub. The stub runs down into the channel under the unit and then along one of four tracks to the nearer edge of the array. Every channel is covered by a met3 shield on `vss`, which extends 0.5 µm past the outer tracks. Under the shield a bottom-plate wire sees only `vss` above it, so the met4 straps that cross the channels add nothing to any weight. Between a plate and the shield there is a gap of 1.4 µm to the capm (rule capm.11 in Magic's deck asks for 1.34 µm). The shields join a met3 rail on each side, and every dummy plate is tied to the nearest shield.

Every active unit therefore has exactly the same shapes within 1.9 µm of its capm, its own stub and strap included, and a test compares them unit by unit on the drawn GDS.

## Figures

The sign-off figures come from `.ci/run` on a clean clone of commit c25399c, whose `signoff run signoff/ticas.toml` ended in SIGNOFF OPEN with drc, lvs, pex and `unit_mismatch` passing. Mismatch is drawn at tt, 40 samples with fixed seeds, on the extracted netlist.

| Figure | Value |
|---|---|
| DRC (KLayout deck and Magic full rules) | no violation |
| LVS | 100 devices and 65 ports match |
| Area | 12314 µm² (96.2 µm × 128.0 µm) |
| `unit_mismatch`, worse side, 40 samples at tt | 0.053% to 0.089% (worst at sample 25), limit 0.5% |
| Mean weight, each side, 40 samples at tt | 106.79 fF to 106.86 fF |
| Coupling of a bottom plate to the other side's summing node | at most 0.088 fF |
| Summing node to ground, extracted | 62.3 fF (`topp`), 55.3 fF (`topn`) |

The extracted weight is 4.6 fF above the MIM model's 102.2 fF. Most of it is Magic's met4-to-met3 overlap term (84 aF/µm²) under the 41 µm² top-plate patch and the two strap ends over the plate edge, about 3.6 fF, and the rest is fringe. Every unit carries the same amount, so it moves the gain of the DAC and not its linearity. The `topp` bus is longer than the `topn` bus, which gives the 7 fF difference between the summing nodes.

A run of `signoff sim signoff/ticas.toml mc` on the same commit gives the weights without mismatch and the spread at the extreme corners. These runs are not a sign-off.

| Run | Worse-side sigma | Mean weight |
|---|---|---|
| No mismatch, tt | 0.021% | 106.82 fF (P), 106.84 fF (N) |
| No mismatch, ss (high capacitance) | 0.019% | 121.63 fF (P), 121.64 fF (N) |
| No mismatch, ff (low capacitance) | 0.024% | 93.17 fF (P), 93.19 fF (N) |
| 40 samples, ss 125 °C | 0.052% to 0.087% | |
| 40 samples, ff -40 °C | 0.054% to 0.091% | |

The 0.021% without mismatch is the systematic part, and it is set by two small terms. The N units in columns 3 and 4, the only two neighbouring columns of the same side, read 0.03 fF to 0.06 fF more than the other N units, from the fringe between a plate and the next column's strap. The P units in row 7 read about 0.02 fF more, from the met5 bus above them. Both are far below the random part of 0.066%.

## Checks of the measurement

The `mc` bench drives one bottom plate at a time with 1 V AC at 1 MHz while every other node is at AC ground, and takes the weight from the current in the zero-volt source that holds the summing node. pytest compares it with two hand values. On the schematic without mismatch every weight reads 102.245 fF, which is the kit's density times (7 µm + 0.15 µm)². Over 200 pairs of bare units with mismatch (400 draws) the measured sigma is 0.0646% against 0.47%·µm / 7.15 µm = 0.0657%, which is well inside the 20% tolerance of the test.

## Not checked

Density rules are not run, because the cell is not a finished tile. signoff does not run the antenna rules. The sign-off extraction holds capacitance only (parasitics `"c"`). Magic's resistance extraction of the array was run once beside it, with `signoff extract` on a copy of the tree whose configuration asked for `"rc"`: it added 543 resistors, one of 9.9 to 23.5 Ω on each bottom-plate net and meshes on the two top plates and the dummies' vss, left the 982.4 fF of wiring unchanged, and moved no weight by as much as 0.001 fF at tt, nor the spread or the mismatch sigma of four mismatch samples (the weights are read at 1 MHz, where ωRC of the worst path is 2e-5). Seen from the ports, a unit's bottom plate is at most 23.5 Ω away and its top plate at most 3 Ω, so a unit's own time constant is under 3 ps, and even the whole 3.2 pF of a side behind 3 Ω would give 10 ps, against the 7.51 ns of φ2. The resistive netlist made the weight run six times slower (29 s against 4.8 s on one core), so the array stays on capacitance only. Mismatch at the extreme corners was run with `signoff sim` and is not part of the sign-off, which draws its samples at tt.
