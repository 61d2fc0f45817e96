# TICAS

TICAS sizes, netlists and lays out the blocks of a 3rd-order, 5-bit, OSR-16 switched-capacitor delta-sigma modulator with Pseudo DWA element selection on SKY130. The sizes come from equations and seeded searches, the schematics are ngspice netlists, and the layouts are drawn with gdstk. Every block is judged on its extracted layout by `signoff`, the project's sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.

The first cell is the 31-unit DAC array of the first integrator (`doc/dac_array.md`). The OTA, the Pseudo DWA logic and the behavioural loop follow, and what is still open stands in `signoff/pending`.

## Use

    make            # install if needed, rebuild every view, run sign-off
    make test       # the project's own tests

`make install` installs the package and its test extra (`pip install -e '.[test]'`). `make size` reruns the sizing and rewrites `design/` and the committed schematics under `cells/`. `make views` builds the netlists under `build/cells/` and the layouts under `build/gds/` from the committed sizes only.

## Tools

The machine must provide ngspice, Magic, Netgen and KLayout, the SKY130 kit (sky130A under `$PDK_ROOT`) and `signoff`. Python 3.11 with numpy, scipy and gdstk is installed by pip.

## Layout of the repository

| Path | Contents |
|---|---|
| `ticas/` | The package: kit facts, sizing, netlist writers, gdstk generators, measurements |
| `design/` | Committed sizes, written by `ticas size` (`modulator.toml` is written by hand) |
| `cells/` | Committed schematics, written by `ticas netlist` |
| `benches/` | Bench scripts that `signoff` runs |
| `signoff/` | `ticas.toml`, the locked specification `ticas.limits.toml`, and `pending` |
| `tests/` | pytest tests, own inputs in `cases/`, planted faults in `faults/` |
| `doc/` | Datasheets and the design review table |
