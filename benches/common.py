"""Environment, weights and loop settings shared by the command benches."""

import math
import re
from pathlib import Path

import numpy as np

from ticas import loop, loopbench, modulator, ngspice, tomlfile, weights
from ticas.ota import decks
from ticas.pdwa import sizing as logic_sizing

ROOT = Path(__file__).resolve().parent.parent
UNITCAP = ROOT / "design" / "unitcap.toml"
MODULATOR = ROOT / "design" / "modulator.toml"
LOOP = ROOT / "design" / "loop.toml"
OTA = ROOT / "design" / "ota.toml"

GAIN = re.compile(r"^\s*gain_vv\s*=\s*(\S+)", re.MULTILINE)

# The corner, seed and temperature reach the deck through the header.
VARIABLES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")


class BenchError(Exception):
    pass


ERRORS = (BenchError, weights.WeightError, ngspice.SimulationError, tomlfile.DesignFileError,
          loopbench.LoopBenchError, modulator.ModelError)


def settings(environment):
    missing = [name for name in VARIABLES if not environment.get(name, "").strip()]
    if missing:
        raise BenchError(f"environment variables not set: {', '.join(missing)}")
    folder = Path(environment["SIGNOFF_DIR"])
    if not folder.is_dir():
        raise BenchError(f"SIGNOFF_DIR {folder} is not a folder")
    return Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"]), folder


def _number(environment, name):
    text = environment.get(name, "").strip()
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite: {text!r}")
    return value


def temperature(environment):
    return _number(environment, "SIGNOFF_TEMP")


def supply(environment):
    value = _number(environment, "SIGNOFF_VDD")
    if value <= 0:
        raise BenchError(f"SIGNOFF_VDD is not a positive number: {environment['SIGNOFF_VDD'].strip()!r}")
    return value


def logic_inputs(environment, sizes):
    """Header, netlist, folder, supply and sel load of a selection logic bench."""
    header, netlist, folder = settings(environment)
    return header, netlist, folder, supply(environment), logic_sizing.sel_load_ff(tomlfile.read(sizes), sizes)


def seed(environment):
    # a run without mismatch samples has no seed; its noise then uses seed 1
    text = environment.get("SIGNOFF_SEED", "").strip()
    if not text:
        return 1
    if not text.isdigit():
        raise BenchError(f"SIGNOFF_SEED is not a whole number: {text!r}")
    return int(text)


def units_per_side():
    units = tomlfile.read(UNITCAP).get("units_per_side")
    if isinstance(units, bool) or not isinstance(units, int) or units < 2:
        raise BenchError(f"units_per_side in {UNITCAP} is not an integer of at least 2: {units!r}")
    return units


def gain_lines():
    """The OTA's gain circuit, at the input common mode and bias of design/ota.toml."""
    design = tomlfile.read(OTA)
    values = {}
    for key in ("input_cm_v", "ibias_ua"):
        value = design.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise BenchError(f"{key} in {OTA} is not a positive number: {value!r}")
        values[key] = value
    circuit = [f".param vicm={values['input_cm_v']:g} ibias_a={values['ibias_ua'] * 1e-6:g} load=1p",
               f"Vdd {decks.SUPPLY} 0 {{vdd}}"] + decks.gain_circuit()
    control = [f"ac lin 1 {decks.READ_HZ} {decks.READ_HZ}",
               f"let gain = {decks.SIGNED_GAIN}", "echo gain_vv = $&gain"]
    return circuit, control


def parse_gain(log):
    found = GAIN.findall(log)
    if len(found) != 1:
        raise BenchError(f"expected one OTA gain line in the log, found {len(found)}")
    try:
        gain = float(found[0])
    except ValueError:
        raise BenchError(f"unparsed OTA gain {found[0]!r}") from None
    if not math.isfinite(gain) or gain <= 1:
        raise BenchError(f"OTA gain is not a finite number above 1: {found[0]!r}")
    return gain


def measure_weights(header, netlist, folder):
    """The array's weights and the OTA's gain, in one ngspice run of the corner and sample."""
    units = units_per_side()
    circuit, control = gain_lines()
    log = ngspice.run(weights.deck(header, netlist, units, circuit, control), folder, "weights.sp")
    return weights.parse(log, units), parse_gain(log)


def loop_coefficients():
    return loop.coefficients(tomlfile.read(LOOP))


def noise_sigma(measured, temperature_c):
    """kT/C noise of one sample from the extracted Cs of the two sides, at the corner's temperature."""
    parameters = tomlfile.read(MODULATOR)
    sides = [np.asarray(side, dtype=float) for side in (measured.p, measured.n)]
    if sides[0].size == 0 or sides[0].shape != sides[1].shape:
        raise BenchError(f"the two sides hold {sides[0].size} and {sides[1].size} weights")
    if not all(np.all(np.isfinite(side)) and np.all(side > 0) for side in sides):
        raise BenchError("a side holds a weight that is not a finite positive number")
    cs_f = (sides[0].sum() + sides[1].sum()) / 2 * 1e-15
    return modulator.thermal_sigma(cs_f, temperature_c, parameters.get("excess_noise_factor"),
                                   parameters.get("full_scale_v"))


def element_weights(measured):
    return loopbench.element_weights(np.array(measured.p), np.array(measured.n))
