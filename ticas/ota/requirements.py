"""What the loop and the specification ask of the first-integrator OTA."""

import math
from dataclasses import dataclass

from .. import kit, modulator, tomlfile

ROWS = {"gain": ("ota_gain", "min"), "settle": ("settling", "max"), "window": ("settling_window", "max")}

# every binding row is met with this margin by the sizing
MARGIN = 0.10

PHI2_HIGH_NS = 7.51
OUTPUT_CM_V = 0.81

# The common-mode feedback must hold the outputs this close to 0.81 V at every corner,
# which keeps the next stage's input and the cascodes' headroom where they were sized.
OUTPUT_CM_RANGE_V = 0.05


class RequirementError(Exception):
    pass


@dataclass(frozen=True)
class Step:
    """The loop's cycle with the largest step, its input moved so that the step is the settling step."""
    code: int
    pointer: int             # Pseudo DWA pointer in force at the cycle
    input_v: float           # differential input sample
    step_v: float            # output step, a1 (input - DAC level)


@dataclass(frozen=True)
class Requirements:
    units: int
    unit_w_um: float
    unit_l_um: float
    unit_ff: float
    a1: float
    next_units: float        # next stage's load on each output, in units
    full_scale_v: float
    supply_v: float
    step: Step
    gain_min: float
    settle_max_ns: float
    window_max_pct: float

    @property
    def gain_target(self):
        return self.gain_min * (1 + MARGIN)

    @property
    def settle_target_ns(self):
        return self.settle_max_ns / (1 + MARGIN)

    @property
    def window_target_pct(self):
        return self.window_max_pct / (1 + MARGIN)

    @property
    def references_v(self):
        return OUTPUT_CM_V + self.full_scale_v / 2, OUTPUT_CM_V - self.full_scale_v / 2

    def cs_ff(self, cap="nom"):
        return self.units * unit_ff(self.unit_w_um, self.unit_l_um, cap)

    def cint_ff(self, cap="nom"):
        return self.cs_ff(cap) / self.a1

    def next_ff(self, cap="nom"):
        return self.next_units * unit_ff(self.unit_w_um, self.unit_l_um, cap)


def unit_ff(width_um, length_um, cap="nom"):
    mim = kit.mim_parameters(corner=cap)
    return mim.density_f_um2 * (width_um + mim.edge_um) * (length_um + mim.edge_um) * 1e15


def _number(table, key, where, low=None):
    value = table.get(key) if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RequirementError(f"{where}: {key} is missing or not a number: {value!r}")
    if low is not None and value < low:
        raise RequirementError(f"{where}: {key} = {value!r} is below {low}")
    return value


def rows(limits):
    found = {}
    entries = {entry.get("name"): entry for entry in limits.get("spec", []) if isinstance(entry, dict)}
    for key, (name, bound) in ROWS.items():
        if name not in entries:
            raise RequirementError(f"the specification has no {name} row")
        found[key] = _number(entries[name], bound, f"row {name}", low=0)
    return found


def scaled_step(loop, full_scale_v, a1, units):
    """The loop's largest step with its input moved so that the step is the settling step."""
    largest = loop.get("largest_step")
    found = {}
    for name in ("code", "pointer"):
        value = largest.get(name) if isinstance(largest, dict) else None
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= units:
            raise RequirementError(f"loop file: largest_step.{name} is missing or not from 0 to {units}: {value!r}")
        found[name] = value
    step = _number(loop.get("swing"), "settling_step_v", "loop file [swing]", low=0)
    sign = math.copysign(1.0, _number(largest, "step_v", "loop file [largest_step]"))

    level = full_scale_v * float(modulator.output(found["code"]))
    input_v = level + sign * step / a1
    return Step(found["code"], found["pointer"], input_v, a1 * (input_v - level))


def load(modulator_parameters, unitcap, loop, limits):
    where = "modulator parameters"
    full_scale = _number(modulator_parameters, "full_scale_v", where, low=0)
    supply = _number(modulator_parameters, "supply_v", where, low=0)
    units = unitcap.get("units_per_side")
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise RequirementError(f"unit capacitor file: units_per_side is not a positive integer: {units!r}")
    width = _number(unitcap, "width_um", "unit capacitor file", low=0)
    length = _number(unitcap, "length_um", "unit capacitor file", low=0)
    coefficients = loop.get("coefficients")
    a1 = _number(coefficients, "a1", "loop file [coefficients]", low=1e-3)
    next_ff = _number(loop.get("next_stage"), "load_ff", "loop file [next_stage]", low=0)

    unit = unit_ff(width, length)
    bounds = rows(limits)
    return Requirements(units=units, unit_w_um=width, unit_l_um=length, unit_ff=unit, a1=a1,
                        next_units=next_ff / unit, full_scale_v=full_scale,
                        supply_v=supply, step=scaled_step(loop, full_scale, a1, units),
                        gain_min=bounds["gain"], settle_max_ns=bounds["settle"],
                        window_max_pct=bounds["window"])


def read(modulator_path, unitcap_path, loop_path, limits_path):
    return load(tomlfile.read(modulator_path), tomlfile.read(unitcap_path), tomlfile.read(loop_path),
                tomlfile.read(limits_path))


# hand figures

def window_error_pct(tau_ns):
    """Error left when phi2 opens for a single-pole integrator of time constant tau, whose
    selection is in place at the phi2 edge."""
    return 100 * math.exp(-PHI2_HIGH_NS / tau_ns)


def tau_target_ns(requirements):
    """Largest closed-loop time constant that meets the window with the margin."""
    target = requirements.window_target_pct
    if not 0 < target < 100:
        raise RequirementError(f"the settling window cannot be met by any time constant: {target:.3g}% "
                               f"in {PHI2_HIGH_NS} ns")
    return PHI2_HIGH_NS / math.log(100 / target)


def feedback(requirements, cap, input_ff, switch_ff, output_ff):
    """Feedback factor and differential-half load in phi2."""
    cs = requirements.cs_ff(cap)
    cint = requirements.cint_ff(cap)
    summing = cs + input_ff + switch_ff
    beta = cint / (cint + summing)
    load = cint * summing / (cint + summing) + requirements.next_ff(cap) + output_ff
    return beta, load


def gm_target_ms(requirements, cap, input_ff, switch_ff, output_ff):
    beta, load = feedback(requirements, cap, input_ff, switch_ff, output_ff)
    return load / (beta * tau_target_ns(requirements)) * 1e-3
