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
class Pair:
    """The consecutive codes that the settling bench drives, input scaled to the settling step."""
    previous_code: int
    new_code: int
    input_v: float           # differential input sample
    old_step_v: float        # output step the previous code would give
    new_step_v: float        # output step of the new code


@dataclass(frozen=True)
class Requirements:
    units: int
    unit_w_um: float
    unit_l_um: float
    unit_ff: float
    a1: float
    next_units: int          # next stage's sampling capacitor, in units
    full_scale_v: float
    supply_v: float
    tsel_ns: float
    pair: Pair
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


def scaled_pair(loop, full_scale_v, a1):
    """The loop's worst pair with its input moved so that the new step is the settling step."""
    worst = loop.get("worst_pair")
    swing = loop.get("swing")
    previous = worst.get("previous_code") if isinstance(worst, dict) else None
    new = worst.get("new_code") if isinstance(worst, dict) else None
    for name, code in (("previous_code", previous), ("new_code", new)):
        if isinstance(code, bool) or not isinstance(code, int):
            raise RequirementError(f"loop file: worst_pair.{name} is missing or not a code: {code!r}")
    step = _number(swing, "settling_step_v", "loop file [swing]", low=0)
    sign = math.copysign(1.0, _number(worst, "new_step_v", "loop file [worst_pair]"))

    old_level = full_scale_v * float(modulator.output(previous))
    new_level = full_scale_v * float(modulator.output(new))
    input_v = new_level + sign * step / a1
    return Pair(previous, new, input_v, a1 * (input_v - old_level), a1 * (input_v - new_level))


def load(modulator_parameters, unitcap, loop, limits):
    where = "modulator parameters"
    full_scale = _number(modulator_parameters, "full_scale_v", where, low=0)
    supply = _number(modulator_parameters, "supply_v", where, low=0)
    next_ff = _number(modulator_parameters, "next_stage_load_ff", where, low=0)
    units = unitcap.get("units_per_side")
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise RequirementError(f"unit capacitor file: units_per_side is not a positive integer: {units!r}")
    width = _number(unitcap, "width_um", "unit capacitor file", low=0)
    length = _number(unitcap, "length_um", "unit capacitor file", low=0)
    coefficients = loop.get("coefficients")
    a1 = _number(coefficients, "a1", "loop file [coefficients]", low=1e-3)
    tsel = _number(loop.get("worst_pair"), "assumed_tsel_ns", "loop file [worst_pair]", low=0)

    unit = unit_ff(width, length)
    bounds = rows(limits)
    return Requirements(units=units, unit_w_um=width, unit_l_um=length, unit_ff=unit, a1=a1,
                        next_units=max(1, round(next_ff / unit)), full_scale_v=full_scale,
                        supply_v=supply, tsel_ns=tsel, pair=scaled_pair(loop, full_scale, a1),
                        gain_min=bounds["gain"], settle_max_ns=bounds["settle"],
                        window_max_pct=bounds["window"])


def read(modulator_path, unitcap_path, loop_path, limits_path):
    return load(tomlfile.read(modulator_path), tomlfile.read(unitcap_path), tomlfile.read(loop_path),
                tomlfile.read(limits_path))


# hand figures

def window_error_pct(requirements, tau_ns):
    """Error left when phi2 opens for a single-pole integrator of time constant tau."""
    pair = requirements.pair
    alpha = 1 - math.exp(-requirements.tsel_ns / tau_ns)
    left = abs(pair.new_step_v - alpha * pair.old_step_v)
    return 100 * left * math.exp(-(PHI2_HIGH_NS - requirements.tsel_ns) / tau_ns) / abs(pair.new_step_v)


def tau_target_ns(requirements):
    """Largest closed-loop time constant that meets the window with the margin."""
    low, high = 0.01, 10.0
    if window_error_pct(requirements, low) > requirements.window_target_pct:
        raise RequirementError("the settling window cannot be met by any time constant: "
                               f"{requirements.window_target_pct:.3g}% in {PHI2_HIGH_NS} ns")
    for _ in range(60):
        middle = (low + high) / 2
        if window_error_pct(requirements, middle) > requirements.window_target_pct:
            high = middle
        else:
            low = middle
    return low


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
