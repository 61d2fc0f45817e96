"""Tone margin of the loop_tone bench under other conditions, on the extracted array at tt.

Run from the project root after `make views` and `signoff extract signoff/ticas.toml dac_array`:
    python3 doc/tone_conditions.py
It prints a Markdown table for doc/loop.md: for the committed loop and for one
with a higher out-of-band gain, the margin with and without the integrator's noise, with
the sweep cut at the measured Pseudo DWA peak (as the bench does) and at the
ideal loop's peak from the design. The noise is the integrator's, measured
on the extracted OTA in the same run.
"""

import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import common, loop_tone  # noqa: E402
from ticas import loop, loopbench, ngspice, spectrum, tomlfile  # noqa: E402

EXTRACTED = (Path("build/extracted/dac_array.spice"), Path("build/extracted/ota_merged.spice"))
GAINS = (3.0, 3.5)


def designs():
    committed = tomlfile.read(common.LOOP)
    yield committed
    for gain in GAINS:
        if gain != committed["out_of_band_gain"]:
            parameters = dict(tomlfile.read(common.MODULATOR), out_of_band_gain=gain)
            yield loop.design(parameters)


def main():
    for path in EXTRACTED:
        if not path.is_file():
            sys.exit(f"{path} is missing; run make views and signoff extract signoff/ticas.toml dac_array first")
    with tempfile.TemporaryDirectory() as folder:
        header = Path(folder) / "header.spice"
        header.write_text(ngspice.model_header("tt", temp=27) + ".param vdd=1.62\n")
        netlist = Path(folder) / "cells.spice"
        netlist.write_text("".join(path.read_text() for path in EXTRACTED))
        measured, gain, figures = common.measure_weights(header, netlist, Path(folder), {"SIGNOFF_CORNER": "tt"})

    draws = loopbench.mismatch_draws(common.element_weights(measured), loopbench.TONE_MISMATCH,
                                     loopbench.TONE_SEEDS)
    noise = common.noise_sigma(figures)

    print("| Out-of-band gain | Noise | Sweep ends at | Margin | DWA tone | Pseudo DWA tone |")
    print("|---|---|---|---|---|---|")
    for design in designs():
        coefficients = loop.coefficients(design)
        ideal_peak = design["peak"]["input_dbfs"]
        for sigma, label in ((noise, "measured"), (0.0, "none")):
            tones, sndrs = loopbench.tone_sweep(coefficients, draws, loop_tone.SWEEP, {"dwa": 0, "pdwa": 128},
                                                gain=gain, noise_sigma=sigma)
            _, measured_peak = spectrum.peak(loop_tone.SWEEP, sndrs["pdwa"])
            for top, where in ((measured_peak, "measured peak"), (ideal_peak, "ideal loop's peak")):
                kept = loop_tone.SWEEP <= top + 1e-9
                dwa = tones["dwa"][kept]
                pdwa = tones["pdwa"][kept]
                print(f"| {design['out_of_band_gain']:g} | {label} | {where}, {top:g} dBFS | "
                      f"{dwa.max() - pdwa.max():.1f} dB | {dwa.max():.1f} dBFS at {loop_tone.SWEEP[kept][np.argmax(dwa)]:g} | "
                      f"{pdwa.max():.1f} dBFS at {loop_tone.SWEEP[kept][np.argmax(pdwa)]:g} |")


if __name__ == "__main__":
    main()
