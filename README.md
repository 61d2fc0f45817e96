# TICAS

TICAS sizes, netlists and lays out the blocks of a 3rd-order, 5-bit, OSR-16 switched-capacitor delta-sigma modulator with Pseudo DWA element selection on SKY130. The sizes come from equations and seeded searches, the schematics are ngspice netlists, and the layouts are drawn with gdstk. Every block is judged on its extracted layout by `signoff`, the project's sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.

The first cell is the 31-unit DAC array of the first integrator (`doc/dac_array.md`). The behavioural loop (`doc/loop.md`) takes the array's extracted weights into a numpy model of the modulator, which gives the tone and SNDR yield figures, and `doc/study_pdwa.md` reproduces the reference paper's comparison of element selection schemes with it. The first-integrator OTA is sized, drawn by the project's own transistor generator and judged on its extracted netlist (`doc/ota.md`). Its switches are sized and simulated on their schematic. The Pseudo DWA selection logic has its schematic, sizes from a seeded search, and function and delay benches (`doc/pdwa_logic.md`); its layout follows, as does the switches' layout, and what is still open stands in `signoff/pending`.

## Use

    make            # install if needed, rebuild every view, run sign-off
    make test       # the project's own tests

`make install` installs the package with its test and study extras (`pip install -e '.[test,study]'`). `make test` runs pytest with one pytest-xdist worker per core that the process may use (its CPU affinity, so `taskset` counts), each test file on one worker. `make size` reruns the sizing and rewrites `design/`, the committed schematics under `cells/` and the generated bench deck `benches/ota_ac.sp`. The OTA's seeded search (SciPy differential evolution) runs ngspice at every corner for 800 trials of each of two topologies side by side and takes about 20 minutes on eight cores (`ticas size ota --jobs N` simulates N corners of each topology at once, and the result does not depend on N); it runs the noise deck on each topology's best schematic and keeps only one whose noise gives the unit it was sized for, writes its trace to `design/ota_trace.csv`, and the tests re-evaluate the committed point and replay the trace's first trials rather than rerun the search. `python3 tests/cases/make_open_loop.py` records the extracted OTA's open-loop figures at tt, which the test of the OTA's linear model reads; run it after `make views` whenever `design/ota.toml` changes. `make views` builds the netlists under `build/cells/` and the layouts under `build/gds/` from the committed sizes only, and the OTA's extracted netlist under `build/extracted/`: it runs `signoff extract` on the drawn OTA and joins the fingers that Magic writes one by one into instances with `m` (`ticas merge`), which is the netlist signoff signs the OTA off on. `make noise` (`ticas noise`) measures the noise that the first integrator keeps from each cycle on the extracted OTA at every corner and writes `design/noise.toml` with the hash of the `design/ota.toml` it was measured on. `ticas size unitcap` sizes the unit with the largest excess factor found there and `ticas size loop` the next stage's load with the smallest, and both say so when the file is missing and they fall back to the factor that `design/modulator.toml` assumes. The OTA is sized on that load, so after `make size` run `make noise`, and `make size` again if the unit or the next stage moved; a test holds the committed noise to the committed OTA. `ticas check implant GDS` checks the implant enclosure of diffusion and tap (0.125 µm), which the DRC of sign-off does not flag, and refuses a cell that holds neither; `make test` runs it on the OTA and on the device generator's single transistors, which `ticas draw devices` draws and `signoff run` holds to drc and lvs beside the blocks. The DAC array holds no diffusion, and the check refuses it. `ticas size logic` sizes the selection logic by logical effort and then by a seeded search on a slice of its timed paths at the slow corners (108 trials, about eight minutes on two cores), and writes `design/pdwa_logic.toml` and the trace `design/pdwa_logic_trace.csv`; `ticas netlist pdwa_logic` writes its schematic. Tests hold the function and delay benches' transient settings to tight runs, which `python3 tests/cases/make_pdwa_tight.py` and `python3 tests/cases/make_pdwa_delay_tight.py` write under `tests/cases/` (several minutes of ngspice each); run both again whenever `cells/pdwa_logic.spice` changes. `python3 tests/cases/make_settle_hold.py` writes the comparison of the settling bench's φ2 held 30 ns and 60 ns that a test holds; run it again when the settling deck changes. `make study` runs the full comparison of the reference paper (about 100 runs of nine schemes, outside CI), and `make benchmark` prints how much faster the vectorized loop runs than a plain Python loop.

## Tools

The machine must provide ngspice, Magic, Netgen and KLayout, the SKY130 kit (sky130A under `$PDK_ROOT`) and `signoff`. Python 3.11 with numpy, scipy, gdstk and pydsm is installed by pip, and matplotlib for the study plots. pydsm compiles against OpenBLAS, so Debian's `libopenblas-dev` must be present (`.ci/run` installs it).

The NTF poles come from pydsm's port of Schreier's `synthesizeNTF`, which we call with our own zeros (one at DC and a pair at the band edge). We use it rather than a copy of our own because it ports the method from its reference code, so our poles are the ones that method gives. pydsm has no feed-forward realization or state scaling, so those are our own (`ticas/ntf.py`, `ticas/loop.py`). The tests check the realization against the NTF it came from, and run pydsm's `simulateDSM` on the same loop as a second simulation, which gives the same output codes as our model.

## Layout of the repository

| Path | Contents |
|---|---|
| `ticas/` | The package: kit facts, sizing, netlist writers, gdstk generators, measurements |
| `design/` | Committed sizes, written by `ticas size` (`modulator.toml` is an input that no command writes) |
| `cells/` | Committed schematics, written by `ticas netlist` |
| `benches/` | Bench scripts that `signoff` runs |
| `signoff/` | `ticas.toml`, the locked specification `ticas.limits.toml`, and `pending` |
| `tests/` | pytest tests, own inputs in `cases/`, planted faults in `faults/` |
| `doc/` | Datasheets and the design review table |
