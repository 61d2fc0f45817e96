"""Noise that the first integrator keeps from a cycle: the kT/C of phi1 and the phi2 network with the OTA."""

import hashlib
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import spectrum, tomlfile
from ..switches import sizing as switch_sizing
from . import decks

SAMPLE_RATE_HZ = 64e6
OVERSAMPLING = 16

# The lowest bin that the SNDR counts, and the band edge.
LOW_HZ = SAMPLE_RATE_HZ * spectrum.BAND_LOW / spectrum.SNDR_POINTS
BAND_HZ = SAMPLE_RATE_HZ / (2 * OVERSAMPLING)

# The noise is sampled when a phase opens, so all of it folds into the first Nyquist
# band. The OTA rolls phi2 off below 1 GHz, but phi1 and the check with a noiseless
# amplifier have only the switches and Cs, near 2 GHz, so both phases run to 1 THz.
HIGH_HZ = 1e12
POINTS_PER_DECADE = 20
LIMIT_STEP = 0.01

# A sampled noise below kT/C of the same capacitors cannot be. A run may read under it
# only by the tails past the upper limits, which are about twice what doubling the
# limits added.
LEAST_EXCESS = 1.0

MARK = "@noise"
RUNS = ("band", "wide", "doubled", "phi1", "phi1_doubled")
TOTAL = re.compile(r"^onoise_total(\S*)\s*=\s*(\S+)\s*$")
MOS_PARTS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}

# a noiseless path that sets the summing nodes' DC level and closes the OTA's DC loop
DC_OHM = 1e12


class NoiseError(Exception):
    pass


@dataclass(frozen=True)
class Network:
    """One side of the integrator as the noise decks draw it; the other side mirrors it."""
    units: int               # unit capacitors of Cs
    cint_units: int
    wiring: float            # array capacitance over its MIM units
    next_units: float        # next-stage load, in units
    unit: object             # (w_um, l_um) of the MIM unit, or its capacitance in fF
    reference_ohm: float     # one unit's reference switch
    sum_ohm: float
    input_ohm: float         # one unit's input switch, in phi1
    reset_ohm: float
    bottom_ff: float         # switch capacitance on one unit's bottom plate
    summing_ff: float        # switch capacitance on the summing node
    references_v: tuple
    input_cm_v: float

    @property
    def referral(self):
        """Cint over Cs: the charge on Cint over Cs is the input-referred noise."""
        return self.cint_units / (self.units * self.wiring)


# network

def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise NoiseError(f"{name} must be a positive number, got {value!r}")
    return float(value)


def network(requirements, design, table, wiring=decks.ARRAY_WIRING):
    """The design's network at the corner of the switch table."""
    switches = design.get("switches") if isinstance(design, dict) else None
    if not isinstance(switches, dict):
        raise NoiseError("the OTA design has no [switches]")
    try:
        found = {kind: switch_sizing.entry(switches, kind) for kind in ("input", "reset", "sum")}
        vicm = _positive(design.get("input_cm_v"), "input_cm_v")

        def ohm(kind, level):
            return table.switch_resistance(found[kind]["device"], level) / found[kind]["w_um"]

        return Network(units=requirements.units, cint_units=round(requirements.units / requirements.a1),
                       wiring=wiring, next_units=requirements.next_units,
                       unit=(requirements.unit_w_um, requirements.unit_l_um),
                       reference_ohm=decks.reference_ohm(table, switches),
                       sum_ohm=ohm("sum", vicm), input_ohm=ohm("input", switch_sizing.INPUT_CM_V),
                       reset_ohm=ohm("reset", vicm),
                       bottom_ff=switch_sizing.bottom_plate_ff(switches, table),
                       summing_ff=switch_sizing.summing_node_ff(switches, table),
                       references_v=requirements.references_v, input_cm_v=vicm)
    except switch_sizing.SwitchError as error:
        raise NoiseError(str(error)) from None


def _capacitor(name, plus, minus, units, unit):
    if isinstance(unit, tuple):
        width, length = unit
        return f"X{name} {plus} {minus} {decks.UNIT} w={width:g} l={length:g} m={units:.6g}"
    return f"C{name} {plus} {minus} {units * unit:.6g}f"


def circuit(net):
    """Both networks, the amplifier left out. Its instance joins n2sump, n2sumn, n2outp and n2outn."""
    refp, refn = net.references_v
    lines = ["* phi2: the summing node through Cs and the reference switches, Cint and the next stage",
             f"Vn2ref n2ref 0 {(refp + refn) / 2:g} ac 1"]
    for side, output in (("p", "n"), ("n", "p")):
        lines += [f"Rn2ref{side} n2ref n2bot{side} {net.reference_ohm / net.units:.6g}",
                  f"Cn2bot{side} n2bot{side} 0 {net.units * net.bottom_ff:.6g}f",
                  _capacitor(f"n2cs{side}", f"n2top{side}", f"n2bot{side}", net.units * net.wiring, net.unit),
                  f"Rn2sum{side} n2top{side} n2sum{side} {net.sum_ohm:.6g}",
                  f"Cn2sw{side} n2sum{side} 0 {net.summing_ff:.6g}f",
                  _capacitor(f"n2int{side}", f"n2sum{side}", f"n2out{output}", net.cint_units, net.unit),
                  _capacitor(f"n2next{side}", f"n2out{side}", "0", net.next_units, net.unit)]

    # the DC level of the floating summing nodes, with the OTA's offset held by its own loop
    lines += [f"En2dcp n2dcp 0 vol='{net.input_cm_v:g}-0.5*(v(n2outp)-v(n2outn))'",
              f"En2dcn n2dcn 0 vol='{net.input_cm_v:g}+0.5*(v(n2outp)-v(n2outn))'",
              f"Rn2dcp n2sump n2dcp {DC_OHM:g} noisy=0",
              f"Rn2dcn n2sumn n2dcn {DC_OHM:g} noisy=0",
              "* the voltage across both Cint, so the charge that each keeps",
              "En2qa n2qa 0 n2sump n2outn 1",
              "En2q n2q n2qa n2outp n2sumn 1"]

    lines += ["* phi1: Cs through the input and top-plate switches",
              f"Vn1in n1in 0 {switch_sizing.INPUT_CM_V:g} ac 1",
              f"Vn1top n1vtop 0 {net.input_cm_v:g}"]
    for side in "pn":
        lines += [f"Rn1in{side} n1in n1bot{side} {net.input_ohm / net.units:.6g}",
                  _capacitor(f"n1cs{side}", f"n1top{side}", f"n1bot{side}", net.units * net.wiring, net.unit),
                  f"Rn1top{side} n1top{side} n1vtop {net.reset_ohm:.6g}"]
    lines += ["En1qa n1qa 0 n1topp n1botp 1",
              "En1q n1q n1qa n1botn n1topn 1"]
    return lines


def ota_lines(supply=decks.SUPPLY):
    """The OTA as drawn, with its own bias source and output common mode."""
    return [f"In2bias {supply} n2ibias {{ibias_a}}",
            "Vn2cm n2vcm 0 0.81",
            f"Xn2ota n2sump n2sumn n2outp n2outn n2vcm n2ibias {supply} 0 ota"]


def ideal_lines(gain=1e5):
    """A noiseless amplifier of the same sense as the OTA, with its outputs at 0.81 V."""
    return [f"En2ampp n2outp n2cm vol='{gain / 2:g}*(v(n2sump)-v(n2sumn))'",
            f"En2ampn n2outn n2cm vol='{-gain / 2:g}*(v(n2sump)-v(n2sumn))'",
            "Vn2cm n2cm 0 0.81"]


def control(high_hz=HIGH_HZ):
    """Noise runs of phi2 over the band, and of both phases to their upper limits and to twice them."""
    sweep = f"dec {POINTS_PER_DECADE}"
    runs = {"band": (f"noise v(n2q) vn2ref {sweep} {LOW_HZ:g} {BAND_HZ:g} 1", True),
            "wide": (f"noise v(n2q) vn2ref {sweep} {LOW_HZ:g} {high_hz:g} 1", True),
            "doubled": (f"noise v(n2q) vn2ref {sweep} {LOW_HZ:g} {2 * high_hz:g}", False),
            "phi1": (f"noise v(n1q) vn1in {sweep} {LOW_HZ:g} {high_hz:g}", False),
            "phi1_doubled": (f"noise v(n1q) vn1in {sweep} {LOW_HZ:g} {2 * high_hz:g}", False)}
    lines = []
    for name in RUNS:
        analysis, parts = runs[name]
        lines += [analysis, f"echo {MARK} {name}", "print all" if parts else "print onoise_total",
                  "destroy all"]
    return lines


# figures

def _blocks(log):
    found = {}
    current = None
    for line in log.splitlines():
        text = line.strip()
        if text.startswith(MARK):
            current = text[len(MARK):].strip()
            if current in found:
                raise NoiseError(f"noise run {current} is printed twice")
            found[current] = {}
            continue
        if current is None or not text.startswith("onoise_total"):
            continue
        match = TOTAL.match(text)
        if not match:
            raise NoiseError(f"garbled noise line {text!r}")
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise NoiseError(f"unparsed noise value in line {text!r}") from None
        if not math.isfinite(number) or number < 0:
            raise NoiseError(f"noise value is not a finite non-negative number in line {text!r}")
        found[current][name] = number
    missing = [name for name in RUNS if "" not in found.get(name, {})]
    if missing:
        raise NoiseError(f"the log holds no total of the noise runs {', '.join(missing)}")
    return found


def _parts(block):
    """Total, flicker and switch (resistor) noise power of one run, in V^2.

    ngspice prints each device's integrated noise and each of its generators in
    volts. The devices' powers must add to the total, or a line was lost.
    """
    devices, flicker, switches = 0.0, 0.0, 0.0
    for name, value in block.items():
        if not name:
            continue
        power = value * value
        if name.startswith("."):
            last = name.rsplit(".", 1)[-1]
            if last == "1overf":
                flicker += power
            elif last not in MOS_PARTS:
                devices += power
        elif name.startswith("_"):
            if name.endswith("_1overf"):
                flicker += power
            elif name.endswith("_thermal"):
                switches += power
            else:
                devices += power
        else:
            raise NoiseError(f"unknown noise generator onoise_total{name}")
    total = block[""] ** 2
    if abs(devices - total) > 0.01 * total:
        raise NoiseError(f"the devices' noise adds to {devices:.4g} V^2 against the total {total:.4g} V^2")
    return total, flicker, switches


def figures(log, referral, oversampling=OVERSAMPLING):
    """In-band input-referred noise of the integrator, differential, and its parts.

    Sampling folds the phi2 noise over the first Nyquist band, so its in-band
    share is 1/OSR. The flicker noise inside the band is slow and is kept as it
    is, so it is taken out of the folded part and counted whole.
    """
    referral = _positive(referral, "Cint/Cs")
    blocks = _blocks(log)
    _, band_flicker, _ = _parts(blocks["band"])
    wide_total, wide_flicker, wide_switches = _parts(blocks["wide"])
    phi1 = blocks["phi1"][""] ** 2
    steps = {}
    for name, value, doubled in (("phi2", wide_total, blocks["doubled"][""] ** 2),
                                 ("phi1", phi1, blocks["phi1_doubled"][""] ** 2)):
        if value <= 0:
            raise NoiseError(f"the {name} noise run printed a total of zero")
        steps[name] = doubled / value - 1
        if abs(steps[name]) > LIMIT_STEP:
            raise NoiseError(f"the {name} noise moved {100 * steps[name]:.2f}% when its upper limit doubled, "
                             f"more than {100 * LIMIT_STEP:g}%")

    scale = referral ** 2
    parts = {"phi1": phi1 / oversampling,
             "phi2_switches": scale * wide_switches / oversampling,
             "phi2_ota_thermal": scale * (wide_total - wide_flicker - wide_switches) / oversampling,
             "flicker": scale * (band_flicker + (wide_flicker - band_flicker) / oversampling)}
    inband = sum(parts.values())

    # phi1 reads kT/Cs on each side, so 4kT/Cs is twice the differential phi1 power
    excess = inband / (2 * phi1 / oversampling)
    floor = LEAST_EXCESS - 2 * max(abs(step) for step in steps.values())
    if not excess >= floor:
        raise NoiseError(f"excess noise factor {excess:.4g} is below {floor:.4g}, which no network can give")
    return {"noise_uv": 1e6 * math.sqrt(inband), "excess": excess,
            **{f"{name}_uv2": 1e12 * value for name, value in parts.items()},
            **{f"{name}_limit_step_pct": 100 * step for name, step in steps.items()}}


def sigma_fs(noise_uv, full_scale_v, oversampling=OVERSAMPLING):
    """Per-sample sigma, in full-scale units, of white noise with this in-band power."""
    for name, value in (("noise_uv", noise_uv), ("full_scale_v", full_scale_v), ("oversampling", oversampling)):
        _positive(value, name)
    return noise_uv * 1e-6 * math.sqrt(oversampling) / full_scale_v


# decks

def deck(net, design, header, netlist, vdd=None):
    """A deck of its own for the OTA of netlist; header is the model header's text, and vdd sets
    .param vdd where the header does not."""
    lines = ["* first-integrator noise", header, f'.include "{netlist}"']
    if vdd is not None:
        lines.append(f".param vdd={vdd:g}")
    lines += [f".param ibias_a={_positive(design.get('ibias_ua'), 'ibias_ua') * 1e-6:g}",
              f"Vdd {decks.SUPPLY} 0 {{vdd}}"]
    lines += circuit(net) + ota_lines() + [".control"] + control() + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ideal_deck(net):
    """The same networks with the noiseless amplifier, and no kit."""
    lines = ["* first-integrator noise, noiseless amplifier"] + circuit(net) + ideal_lines()
    return "\n".join(lines + [".control"] + control() + [".endc", ".end"]) + "\n"


# the measured figures in design/

def fingerprint(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def report(found, design_path, netlist):
    """Contents of design/noise.toml: the figures of every corner and what they were measured on."""
    if not found:
        raise NoiseError("no corner was measured")
    return {"generator": "ticas noise",
            "ota_sha256": fingerprint(design_path),
            "netlist": str(netlist),
            "low_hz": LOW_HZ, "band_hz": BAND_HZ, "high_hz": HIGH_HZ,
            "corner": {name: dict(figures) for name, figures in found.items()}}


def measured_excess(path):
    """Excess noise factor of each corner in a noise file, or None when the file is missing."""
    path = Path(path)
    if not path.exists():
        return None
    data = tomlfile.read(path)
    corners = data.get("corner")
    if not isinstance(corners, dict) or not corners:
        raise NoiseError(f"{path} holds no [corner] figures")
    found = {}
    for name, figures in corners.items():
        value = figures.get("excess") if isinstance(figures, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise NoiseError(f"{path}: corner {name} has no usable excess factor: {value!r}")
        if value < LEAST_EXCESS:
            raise NoiseError(f"{path}: corner {name} reads an excess factor of {value:g}, "
                             f"below {LEAST_EXCESS:g}, which no network can give")
        found[name] = float(value)
    return found


def largest(excess):
    """The corner with the largest factor, as (factor, corner)."""
    corner = max(excess, key=lambda name: excess[name])
    return excess[corner], corner


def least(excess):
    corner = min(excess, key=lambda name: excess[name])
    return excess[corner], corner
