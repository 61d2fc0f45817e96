"""Schematic of the first-integrator switches, both sides."""

from .. import gmid
from . import sizing

SIDES = ("p", "n")

# device polarity of each switch, in the order of its gates
POLARITIES = {"input": ("nfet", "pfet"), "refp": ("pfet",), "refn": ("nfet",)}

# The top-plate switches may be either polarity, at the OTA's input common mode.
TOP_GATES = {"reset": {"nfet": "phi1e", "pfet": "phi1eb"}, "sum": {"nfet": "phi2", "pfet": "phi2b"}}


def ports(units):
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise sizing.SwitchError(f"units must be a positive integer, got {units!r}")
    names = ["vinp", "vinn", "refp", "refn", "vcm"]
    names += [f"botp[{index}]" for index in range(units)]
    names += [f"botn[{index}]" for index in range(units)]
    names += ["topp", "topn", "sump", "sumn"]
    names += [f"sel[{index}]" for index in range(units)]
    return names + ["phi1", "phi1b", "phi1e", "phi1eb", "phi2", "phi2b", "vdd", "vss"]


def _fet(name, drain, gate, source, device, width, length, fingers=1):
    body = "vdd" if device.startswith("pfet") else "vss"
    line = f"{name} {drain} {gate} {source} {body} {gmid.PREFIX}{device} w={width:g} l={length:g}"
    return line + (f" nf={fingers}" if fingers > 1 else "")


def _switch(name, switch, first, second, gates):
    """One switch from its sizes, a transmission gate giving one device per gate."""
    return [_fet(f"{name}{device[0]}" if len(switch["parts"]) > 1 else name, first, gate, second,
                 device, switch["w_um"], length, switch["nf"])
            for device, length, gate in zip(switch["parts"], switch["l_um"], gates)]


def _nand(name, output, stack, near, far, logic):
    # The select is placed next to the output, because it settles after φ2 rises.
    return [_fet(f"{name}n1", output, near, stack, logic["nfet"], logic["nfet_w_um"], logic["l_um"]),
            _fet(f"{name}n2", stack, far, "vss", logic["nfet"], logic["nfet_w_um"], logic["l_um"]),
            _fet(f"{name}p1", output, near, "vdd", logic["pfet"], logic["pfet_w_um"], logic["l_um"]),
            _fet(f"{name}p2", output, far, "vdd", logic["pfet"], logic["pfet_w_um"], logic["l_um"])]


def _nor(name, output, stack, near, far, logic):
    return [_fet(f"{name}n1", output, near, "vss", logic["nfet"], logic["nfet_w_um"], logic["l_um"]),
            _fet(f"{name}n2", output, far, "vss", logic["nfet"], logic["nfet_w_um"], logic["l_um"]),
            _fet(f"{name}p1", output, near, stack, logic["pfet"], logic["pfet_w_um"], logic["l_um"]),
            _fet(f"{name}p2", stack, far, "vdd", logic["pfet"], logic["pfet_w_um"], logic["l_um"])]


def _inverter(name, output, source, logic):
    return [_fet(f"{name}n", output, source, "vss", logic["nfet"], logic["nfet_w_um"], logic["l_um"]),
            _fet(f"{name}p", output, source, "vdd", logic["pfet"], logic["pfet_w_um"], logic["l_um"])]


def unit(index, switches, gates):
    """Devices of one unit: the select inverter, then per side its gates and switches."""
    # The P side takes sel and the N side its complement, so a selected unit goes to
    # refp on the P side and to refn on the N side.
    selects = {"p": f"sel[{index}]", "n": f"selb_{index}"}
    lines = _inverter(f"Xinv{index}_", selects["n"], selects["p"], gates["inverter"])
    for side in SIDES:
        bottom = f"bot{side}[{index}]"
        refp_gate = f"gate_refp_{side}_{index}"
        refn_gate = f"gate_refn_{side}_{index}"
        lines += _nand(f"Xnand{side}{index}_", refp_gate, f"stack_refp_{side}_{index}",
                       selects[side], "phi2", gates["nand"])
        lines += _nor(f"Xnor{side}{index}_", refn_gate, f"stack_refn_{side}_{index}",
                      selects[side], "phi2b", gates["nor"])
        lines += _switch(f"Xin{side}{index}", switches["input"], bottom, f"vin{side}", ("phi1", "phi1b"))
        lines += _switch(f"Xrefp{side}{index}", switches["refp"], bottom, "refp", (refp_gate,))
        lines += _switch(f"Xrefn{side}{index}", switches["refn"], bottom, "refn", (refn_gate,))
    return lines


def netlist(sizes, units=31, source="design/ota.toml"):
    port_names = ports(units)
    switches = {kind: sizing.entry(sizes, kind) for kind in sizing.KINDS}
    for kind, polarity in POLARITIES.items():
        parts = switches[kind]["parts"]
        if len(parts) != len(polarity) or not all(map(str.startswith, parts, polarity)):
            raise sizing.SwitchError(f"{kind} switch {switches[kind]['device']} must be made of "
                                     f"{' and '.join(polarity)}, the cell's gates are for those")
    for kind in TOP_GATES:
        parts = switches[kind]["parts"]
        if len(parts) != 1 or parts[0][:4] not in ("nfet", "pfet"):
            raise sizing.SwitchError(f"{kind} switch {switches[kind]['device']} must be one nfet or pfet")
    gates = {gate: sizing.logic_entry(sizes, gate) for gate in ("inverter", "nand", "nor")}

    lines = [f"* switches, written by ticas netlist switches from {source}",
             ".subckt switches"]
    for start in range(0, len(port_names), 8):
        lines.append("+ " + " ".join(port_names[start:start + 8]))

    for index in range(units):
        lines += unit(index, switches, gates)

    # top plates
    for side in SIDES:
        for kind, other in (("reset", "vcm"), ("sum", f"sum{side}")):
            gate = TOP_GATES[kind][switches[kind]["parts"][0][:4]]
            lines += _switch(f"X{kind}{side}", switches[kind], f"top{side}", other, (gate,))
    lines.append(".ends switches")
    return "\n".join(lines) + "\n"
