"""Largest in-band tone with DWA against Pseudo DWA on the corner's extracted weights, run by signoff."""

# Run as python3 -m benches.loop_tone from the project root (see benches/mc.py).

import os
import sys

import numpy as np

from ticas import loopbench, spectrum

from . import common

# -60 dBFS to -4 dBFS in 2 dB steps, then 0.25 dB steps through the peak to full scale
SWEEP = np.concatenate([np.arange(-60.0, -3.9, 2.0), np.arange(-3.75, 0.001, 0.25)])


def measure(environment):
    header, netlist, folder = common.settings(environment)
    measured, gain, noise = common.measure_weights(header, netlist, folder, environment)

    # eight fixed draws of 0.5% on top of the extracted weights
    draws = loopbench.mismatch_draws(common.element_weights(measured), loopbench.TONE_MISMATCH,
                                     loopbench.TONE_SEEDS)
    found = loopbench.tone_margin(common.loop_coefficients(), draws, SWEEP, gain=gain,
                                  noise_sigma=common.noise_sigma(noise))
    figures = {name: found[name] for name in ("margin_db", "dwa_tone_dbfs", "dwa_tone_at_dbfs",
                                              "pdwa_tone_dbfs", "pdwa_tone_at_dbfs", "top_dbfs")}
    figures["ota_gain_vv"] = gain
    figures["noise_uv"] = noise["noise_uv"]
    figures["excess"] = noise["excess"]
    return figures, found


def main():
    try:
        figures, found = measure(os.environ)
    except (common.ERRORS + (spectrum.MeasurementError,)) as error:
        print(f"loop_tone: {error}", file=sys.stderr)
        return 1
    print("amplitude_dbfs dwa_tone_dbfs pdwa_tone_dbfs dwa_sndr_db pdwa_sndr_db")
    for index, amplitude in enumerate(SWEEP):
        print(f"{amplitude:7.2f} {found['tones']['dwa'][index]:8.2f} {found['tones']['pdwa'][index]:8.2f} "
              f"{found['sndrs']['dwa'][index]:6.2f} {found['sndrs']['pdwa'][index]:6.2f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
