"""Environment, weights and loop settings shared by the command benches."""

import math
import re
from pathlib import Path

import numpy as np

from ticas import gmid, loop, loopbench, modulator, ngspice, tomlfile, weights
from ticas.ota import decks, noise
from ticas.ota import requirements as needs
from ticas.pdwa import sizing as logic_sizing

ROOT = Path(__file__).resolve().parent.parent
UNITCAP = ROOT / "design" / "unitcap.toml"
MODULATOR = ROOT / "design" / "modulator.toml"
LOOP = ROOT / "design" / "loop.toml"
OTA = ROOT / "design" / "ota.toml"
LIMITS = ROOT / "signoff" / "ticas.limits.toml"

GAIN = re.compile(r"^\s*gain_vv\s*=\s*(\S+)", re.MULTILINE)

# The corner, seed and temperature reach the deck through the header.
VARIABLES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")


class BenchError(Exception):
    pass


ERRORS = (BenchError, weights.WeightError, ngspice.SimulationError, tomlfile.DesignFileError,
          loopbench.LoopBenchError, modulator.ModelError, noise.NoiseError, needs.RequirementError,
          gmid.GmidError)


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


def corner(environment):
    """The limits file's corner that signoff runs, by its name."""
    name = environment.get("SIGNOFF_CORNER", "").strip()
    found = {entry.name: entry for entry in gmid.corners(LIMITS)}
    if name not in found:
        raise BenchError(f"SIGNOFF_CORNER {name!r} is none of the corners {', '.join(found)}")
    return found[name]


def noise_network(environment):
    """The first integrator's noise network at the corner, with the design's switches."""
    requirements = needs.read(MODULATOR, UNITCAP, LOOP, LIMITS)
    return noise.network(requirements, tomlfile.read(OTA), gmid.table(corner(environment), limits=LIMITS))


def measure_weights(header, netlist, folder, environment):
    """The array's weights and the OTA's gain in one ngspice run of the corner and sample, and the
    integrator's noise in a second."""
    units = units_per_side()
    circuit, control = gain_lines()
    log = ngspice.run(weights.deck(header, netlist, units, circuit, control), folder, "weights.sp")
    found = weights.parse(log, units), parse_gain(log)

    # Each of the weights' AC runs solves the operating point again, and with the noise
    # network's OTA in the same deck that doubled their time, so the noise runs apart.
    network = noise_network(environment)
    deck = noise.deck(network, tomlfile.read(OTA), f'.include "{Path(header).resolve()}"', Path(netlist).resolve())
    return found + (noise.figures(ngspice.run(deck, folder, "noise.sp"), network.referral),)


def loop_coefficients():
    return loop.coefficients(tomlfile.read(LOOP))


def noise_sigma(figures):
    """Per-sample sigma of white input noise, in full-scale units, with the measured in-band power."""
    parameters = tomlfile.read(MODULATOR)
    value = figures.get("noise_uv") if isinstance(figures, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise BenchError(f"the measured in-band noise is missing or not a positive number: {value!r}")
    return noise.sigma_fs(value, parameters.get("full_scale_v"), parameters.get("oversampling_ratio"))


def element_weights(measured):
    return loopbench.element_weights(np.array(measured.p), np.array(measured.n))
