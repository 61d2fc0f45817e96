"""Device groups and wiring of the two OTA topologies, and the schematic they give.

Both are fully differential with one reference current at ibias, a bias network
that derives every gate voltage from it, and continuous-time common-mode feedback
by two differential pairs that compare each output with vcm. The folded cascode
has a pfet input pair, so its input common mode can sit near 0.3 V, where an nfet
charge-transfer switch is strong at every corner. The telescopic stage has an nfet
input pair whose input common mode is near 1 V, and its nfet cascode gate follows
the pair's tail node so that the pair keeps its drain-source voltage over corners.
"""

PORTS = ("inp", "inn", "outp", "outn", "vcm", "ibias", "vdd", "vss")
TOPOLOGIES = ("folded", "telescopic")
KIT = "sky130_fd_pr__"
FINGER_UM = 5.0


class TopologyError(Exception):
    pass


# instance, device group, drain, gate, source, body
BIAS = (
    # reference diode and its mirrors
    ("Mbias", "bias_n", "ibias", "ibias", "vss", "vss"),
    ("Mbias_p", "bias_n", "vbp1", "ibias", "vss", "vss"),
    ("Mbias_pc", "bias_n", "vbp2", "ibias", "vss", "vss"),
    ("Mref_p", "bias_p", "vbp1", "vbp1", "vdd", "vdd"),
    ("Mfeed_nc", "bias_p", "vbn2", "vbp1", "vdd", "vdd"),
    ("Mdiode_pc", "bias_pcas", "vbp2", "vbp2", "vdd", "vdd"),
)

# pfet cascodes and current sources above the outputs
TOP = (
    ("Mpcas_n", "pcas", "outn", "vbp2", "highn", "vdd"),
    ("Mpcas_p", "pcas", "outp", "vbp2", "highp", "vdd"),
    ("Msource_n", "source", "highn", "vbp1", "vdd", "vdd"),
    ("Msource_p", "source", "highp", "vbp1", "vdd", "vdd"),
    ("Mtrim_n", "source_cmfb", "highn", "cmfb", "vdd", "vdd"),
    ("Mtrim_p", "source_cmfb", "highp", "cmfb", "vdd", "vdd"),
)

FOLDED = BIAS + (
    ("Mdiode_nc", "bias_ncas", "vbn2", "vbn2", "vss", "vss"),
    # input stage
    ("Mtail", "tail", "tail", "vbp1", "vdd", "vdd"),
    ("Mpair_p", "pair", "foldn", "inp", "tail", "vdd"),
    ("Mpair_n", "pair", "foldp", "inn", "tail", "vdd"),
    # folded branches
    ("Msink_n", "sink", "foldn", "ibias", "vss", "vss"),
    ("Msink_p", "sink", "foldp", "ibias", "vss", "vss"),
    ("Mncas_n", "ncas", "outn", "vbn2", "foldn", "vss"),
    ("Mncas_p", "ncas", "outp", "vbn2", "foldp", "vss"),
) + TOP

TELESCOPIC = BIAS + (
    # the cascode gate rides on the tail node
    ("Mdiode_nc", "bias_ncas", "vbn2", "vbn2", "tail", "vss"),
    ("Mtail", "tail", "tail", "ibias", "vss", "vss"),
    ("Mpair_p", "pair", "casn", "inp", "tail", "vss"),
    ("Mpair_n", "pair", "casp", "inn", "tail", "vss"),
    ("Mncas_n", "ncas", "outn", "vbn2", "casn", "vss"),
    ("Mncas_p", "ncas", "outp", "vbn2", "casp", "vss"),
) + TOP

# Common-mode feedback: the pair on vcm feeds the diode that sets cmfb, so a high
# output common mode starves that diode, raises cmfb and cuts the trim current.
CMFB = (
    ("Mcm_tail1", "cmfb_tail", "cmt1", "ibias", "vss", "vss"),
    ("Mcm_tail2", "cmfb_tail", "cmt2", "ibias", "vss", "vss"),
    ("Mcm_outp", "cmfb_pair", "cmsense", "outp", "cmt1", "vss"),
    ("Mcm_ref1", "cmfb_pair", "cmfb", "vcm", "cmt1", "vss"),
    ("Mcm_ref2", "cmfb_pair", "cmfb", "vcm", "cmt2", "vss"),
    ("Mcm_outn", "cmfb_pair", "cmsense", "outn", "cmt2", "vss"),
    ("Mcm_sense", "cmfb_load", "cmsense", "cmsense", "vdd", "vdd"),
    ("Mcm_diode", "cmfb_load", "cmfb", "cmfb", "vdd", "vdd"),
)

WIRING = {"folded": FOLDED + CMFB, "telescopic": TELESCOPIC + CMFB}

GROUPS = {name: tuple(dict.fromkeys(device[1] for device in wiring)) for name, wiring in WIRING.items()}


def devices(topology):
    if topology not in WIRING:
        raise TopologyError(f"unknown OTA topology {topology!r}; known: {', '.join(TOPOLOGIES)}")
    return WIRING[topology]


def fingers(width_um):
    return max(1, -int(-width_um // FINGER_UM))


def size(group, entry):
    for key in ("model", "w", "l"):
        if key not in entry:
            raise TopologyError(f"device group {group} has no {key}")
    model = entry["model"]
    if not isinstance(model, str) or not model.startswith(KIT):
        raise TopologyError(f"device group {group}: model {model!r} is not a {KIT} device")
    for key in ("w", "l"):
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise TopologyError(f"device group {group}: {key} must be a positive number, got {value!r}")
    nf = entry.get("nf", fingers(entry["w"]))
    if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
        raise TopologyError(f"device group {group}: nf must be a positive integer, got {nf!r}")
    return model, entry["w"], entry["l"], nf


# Source and drain diffusion as the layout draws it: two-finger units with the drain in
# the middle column and a source column on each side, so a finger has half a drain
# column and a whole source column.
DRAIN_COLUMN_UM = 0.28          # licon and its spacing to the gate on both sides
SOURCE_COLUMN_UM = 0.285        # licon, its spacing to the gate and the diffusion past it


def junctions(width, nf):
    """ad, as, pd and ps of a device of total width and nf fingers, as numbers or as
    expressions of parameter names."""
    if isinstance(width, str):
        return {"ad": f"{{{DRAIN_COLUMN_UM / 2:g}*{width}}}", "as": f"{{{SOURCE_COLUMN_UM:g}*{width}}}",
                "pd": f"{{{width}+{DRAIN_COLUMN_UM:g}*{nf}}}", "ps": f"{{2*{width}+{2 * SOURCE_COLUMN_UM:g}*{nf}}}"}
    return {"ad": round(DRAIN_COLUMN_UM / 2 * width, 6), "as": round(SOURCE_COLUMN_UM * width, 6),
            "pd": round(width + DRAIN_COLUMN_UM * nf, 6), "ps": round(2 * width + 2 * SOURCE_COLUMN_UM * nf, 6)}


def netlist(design, header=None, parametric=False):
    """The OTA subcircuit with each device's junctions; parametric writes each group's w, l
    and nf as .param names for a search."""
    topology = design.get("topology")
    wiring = devices(topology)
    sizes = design.get("device")
    if not isinstance(sizes, dict):
        raise TopologyError("the design has no [device] tables")
    missing = [group for group in GROUPS[topology] if group not in sizes]
    if missing:
        raise TopologyError(f"{topology} OTA: device groups missing: {', '.join(missing)}")

    lines = [f"* {header}"] if header else []
    lines.append(f".subckt ota {' '.join(PORTS)}")
    for instance, group, drain, gate, source, body in wiring:
        model, width, length, nf = size(group, sizes[group])
        if parametric:
            areas = junctions(f"w_{group}", f"nf_{group}")
            width, length, nf = f"{{w_{group}}}", f"{{l_{group}}}", f"{{nf_{group}}}"
        else:
            areas = {key: f"{value:g}" for key, value in junctions(width, nf).items()}
            width, length = f"{width:g}", f"{length:g}"
        lines.append(f"X{instance} {drain} {gate} {source} {body} {model} "
                     f"w={width} l={length} nf={nf} " + " ".join(f"{key}={value}" for key, value in areas.items()))
    lines.append(".ends ota")
    return "\n".join(lines) + "\n"


def parameters(design):
    """Values of the names that a parametric netlist uses."""
    values = {}
    for group in GROUPS[design["topology"]]:
        _, width, length, nf = size(group, design["device"][group])
        values[f"w_{group}"] = width
        values[f"l_{group}"] = length
        values[f"nf_{group}"] = nf
    return values
