"""Unit capacitor of the first-integrator DAC from kT/C and the kit's MIM matching."""

import math

from . import kit as kitfacts
from .tomlfile import DesignFileError

BOLTZMANN = 1.380649e-23

REQUIRED = ("kit", "oversampling_ratio", "levels", "full_scale_v", "signal_dbfs",
            "thermal_snr_db", "excess_noise_factor", "noise_temperature_c", "unit_grid_um")


def signal_power(full_scale_v, signal_dbfs):
    amplitude = full_scale_v * 10 ** (signal_dbfs / 20)
    return amplitude ** 2 / 2


def inband_thermal_noise(cs_f, temperature_k, osr, excess):
    # Both phases sample onto Cs on each side, so the differential in-band noise is 4kT/(Cs OSR).
    return excess * 4 * BOLTZMANN * temperature_k / (cs_f * osr)


def size(modulator, mim=None, measured=None):
    """The smallest unit on the grid that meets the thermal target.

    measured is (factor, where) of a measured excess noise factor; without it
    the factor that design/modulator.toml assumes is taken.
    """
    missing = [key for key in REQUIRED if key not in modulator]
    if missing:
        raise DesignFileError(f"modulator parameters missing: {', '.join(missing)}")
    for key in REQUIRED[1:]:
        value = modulator[key]
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise DesignFileError(f"modulator parameter {key} is not a number: {value!r}")
    if mim is None:
        mim = kitfacts.mim_parameters(modulator["kit"])

    units = int(modulator["levels"]) - 1
    osr = modulator["oversampling_ratio"]
    if measured is None:
        excess, source = modulator["excess_noise_factor"], "assumed in the modulator parameters"
    else:
        excess, source = measured
        if isinstance(excess, bool) or not isinstance(excess, (int, float)) or not math.isfinite(excess):
            raise DesignFileError(f"measured excess noise factor is not a number: {excess!r}")
    temperature_k = modulator["noise_temperature_c"] + 273.15
    grid = modulator["unit_grid_um"]
    if units < 1 or osr <= 0 or excess < 1 or temperature_k <= 0 or grid <= 0:
        raise DesignFileError("modulator parameters out of range")

    psig = signal_power(modulator["full_scale_v"], modulator["signal_dbfs"])
    noise_budget = psig / 10 ** (modulator["thermal_snr_db"] / 10)
    cs_needed = excess * 4 * BOLTZMANN * temperature_k / (osr * noise_budget)
    unit_needed = cs_needed / units

    side_needed = math.sqrt(unit_needed / mim.density_f_um2) - mim.edge_um
    side = math.ceil(side_needed / grid - 1e-9) * grid
    effective = side + mim.edge_um
    unit_f = mim.density_f_um2 * effective ** 2
    cs_f = units * unit_f
    snr = 10 * math.log10(psig / inband_thermal_noise(cs_f, temperature_k, osr, excess))

    return {
        "generator": "ticas size unitcap",
        "kit": modulator["kit"],
        "units_per_side": units,
        "width_um": side,
        "length_um": side,
        "unit_ff": unit_f * 1e15,
        "cs_ff": cs_f * 1e15,
        "cs_needed_ff": cs_needed * 1e15,
        "thermal_snr_db": snr,
        "excess_noise_factor": excess,
        "excess_source": source,
        "random_sigma_pct": 100 * mim.matching_um / effective,
        "kit_parameters": {
            "sw_cap_mim_ca_f_um2": mim.density_f_um2,
            "sw_cap_mim_dw_um": mim.edge_um,
            "sw_mm_cmim_um": mim.matching_um,
        },
    }
