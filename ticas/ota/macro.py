"""Linear stand-ins for the settle bench's study: a two-pole model of the OTA and ideal switches."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import ngspice
from ..switches import netlist as switch_netlist
from . import decks, search, topology

# The outputs return to vcm through the model's output resistance, which stands for a
# common-mode loop that holds them there at every frequency.
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)
LOAD_FF = 2000.0


class MacroError(Exception):
    pass


@dataclass(frozen=True)
class Model:
    gm_s: float              # one half of the pair
    output_ohm: float
    output_f: float          # the OTA's own capacitance on each output
    input_f: float           # the pair's gate on each input
    second_pole_hz: float    # the folding node


def _figures(log, wanted):
    found = {name: float(value) for name, value in FIGURE.findall(log) if name in wanted}
    missing = wanted - set(found)
    if missing:
        raise MacroError(f"the deck printed no {', '.join(sorted(missing))}")
    return found


def open_loop(netlist_text, header, folder, vicm, ibias_a, load_ff=LOAD_FF):
    """Gain, unity-gain frequency and phase margin of an OTA subcircuit with load_ff on each output."""
    lines = ["* OTA open loop", header, netlist_text,
             f".param vicm={vicm:g} ibias_a={ibias_a:g} load={load_ff * 1e-15:g}",
             f"Vdd {decks.SUPPLY} 0 {{vdd}}"] + decks.gain_circuit()
    lines += [".control", "ac dec 40 10 100g"] + decks.gain_measures()
    lines += ["print gain_vv ugf_hz phase_deg", ".endc", ".end"]
    log = ngspice.run("\n".join(lines) + "\n", folder, "open_loop.sp")
    found = _figures(log, {"gain_vv", "ugf_hz", "phase_deg"})
    found["phase_margin_deg"] = 180 + found.pop("phase_deg")
    return found


def pair_point(design, header, folder):
    """gm and gate capacitance of one half of the pair in the schematic's operating point."""
    probe = search._inner("Mpair_p", design["device"]["pair"]["model"])
    lines = ["* OTA operating point", header, topology.netlist(design),
             f".param vicm={design['input_cm_v']:g} ibias_a={design['ibias_ua'] * 1e-6:g} load=1p",
             f"Vdd {decks.SUPPLY} 0 {{vdd}}"] + decks.gain_circuit()
    lines += [".control", "op", f"let gm_s = {probe}[gm]", f"let input_f = {probe}[cgg]",
              "print gm_s input_f", ".endc", ".end"]
    log = ngspice.run("\n".join(lines) + "\n", folder, "pair.sp")
    return _figures(log, {"gm_s", "input_f"})


def measure(design, header, netlist_text, folder):
    """Open-loop gain, unity-gain frequency and phase margin of an OTA netlist at LOAD_FF."""
    return open_loop(netlist_text, header, Path(folder), design["input_cm_v"], design["ibias_ua"] * 1e-6)


def fit(design, header, measured, folder):
    """A two-pole model with the pair's gm from the schematic and the gain, unity-gain
    frequency and phase margin measured on an OTA at LOAD_FF."""
    for key in ("gain_vv", "ugf_hz", "phase_margin_deg"):
        value = measured.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MacroError(f"the measured {key} must be a positive number, got {value!r}")
    point = pair_point(design, header, Path(folder) / "pair")
    gm = point["gm_s"]
    output_ohm = measured["gain_vv"] / gm

    # the second pole from the phase margin, and the output's capacitance from the
    # unity-gain frequency with that pole's loss there
    unity = measured["ugf_hz"]
    second = unity / math.tan(math.radians(90 - measured["phase_margin_deg"]))
    total = gm / (2 * math.pi * unity * math.hypot(1, unity / second))
    output_f = total - LOAD_FF * 1e-15
    if not output_f > 0:
        raise MacroError(f"the fit leaves the output {output_f * 1e15:.3g} fF of its own")
    return Model(gm, output_ohm, output_f, point["input_f"], second)


def netlist(model):
    """The model as a subcircuit with the OTA's ports."""
    conductance = model.gm_s
    fold_f = conductance / (2 * math.pi * model.second_pole_hz)
    lines = [".subckt ota inp inn outp outn vcm ibias vdd vss",
             "* two-pole model of the OTA, its outputs held at vcm through its output resistance",
             f"Cinp inp vss {model.input_f:.6g}",
             f"Cinn inn vss {model.input_f:.6g}"]
    for side, sign in (("p", 1), ("n", -1)):
        lines += [f"Gpair{side} vss fold{side} cur='{sign * model.gm_s / 2:.6g}*(v(inp)-v(inn))'",
                  f"Rfold{side} fold{side} vss {1 / conductance:.6g}",
                  f"Cfold{side} fold{side} vss {fold_f:.6g}",
                  f"Gcas{side} vss out{side} fold{side} vss {conductance:.6g}",
                  f"Rout{side} out{side} vcm {model.output_ohm:.6g}",
                  f"Cout{side} out{side} vss {model.output_f:.6g}"]
    lines += ["Rbias ibias vss 1k", ".ends ota"]
    return "\n".join(lines) + "\n"


def ideal_switches(units):
    """The switch cell's ports with ideal switches: 1 ohm on, 1e12 ohm off, no charge of their own."""
    ports = switch_netlist.ports(units)
    lines = [f".subckt switches {' '.join(ports)}",
             "* ideal switches for a study of the charge transfer; controls are scaled to 0..1",
             ".model ideal sw vt=0.5 vh=0.01 ron=1 roff=1e12"]
    for clock in ("phi1", "phi1e", "phi2"):
        lines.append(f"B{clock} {clock}_on vss v='v({clock})/v(vdd)'")
    for index in range(units):
        lines.append(f"Bsel{index} sel{index}_on vss v='v(sel[{index}])/v(vdd)'")
        # a selected unit goes to refp on the P side and to refn on the N side
        for side, up, down in (("p", f"v(sel{index}_on)", f"(1-v(sel{index}_on))"),
                               ("n", f"(1-v(sel{index}_on))", f"v(sel{index}_on)")):
            bottom = f"bot{side}[{index}]"
            lines += [f"Bup{side}{index} up{side}{index} vss v='v(phi2_on)*{up}'",
                      f"Bdown{side}{index} down{side}{index} vss v='v(phi2_on)*{down}'",
                      f"Sin{side}{index} {bottom} vin{side} phi1_on vss ideal",
                      f"Sup{side}{index} {bottom} refp up{side}{index} vss ideal",
                      f"Sdown{side}{index} {bottom} refn down{side}{index} vss ideal"]
    for side in ("p", "n"):
        lines += [f"Sreset{side} top{side} vcm phi1e_on vss ideal",
                  f"Ssum{side} top{side} sum{side} phi2_on vss ideal"]
    lines.append(".ends switches")
    return "\n".join(lines) + "\n"
