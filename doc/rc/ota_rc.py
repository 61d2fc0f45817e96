"""Metal and contact resistance of the drawn OTA, with Magic's network reduced to the device terminals.

Run from the project root after `make views`:
    python3 doc/rc/ota_rc.py [--scratch DIR] [--corners tt,ss_hot] [--per-net-corners tt] [--jobs 2]
Magic extracts build/gds/ota.gds twice at each resistance corner, once with every resistance
and once with the diffusion and its contacts at 1 mOhm, because the kit's transistor models
already hold those. Each network is put on build/extracted/ota_merged.spice with one node for
every device terminal (all its fingers joined), and the capacitance-only netlist's capacitors
go to those nodes as Magic's node capacitance follows them. The script prints Markdown tables
of the ota_ac bench and a closed-loop small step on each netlist, and of each group of nets
made resistive alone. Magic's and ngspice's runs stay in the scratch folder.
"""

import argparse
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from collections import Counter, defaultdict
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import scipy.sparse as sparse
import scipy.sparse.csgraph as csgraph
import scipy.sparse.linalg as sparse_linalg

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from ticas import gmid, kit, ngspice, tomlfile  # noqa: E402
from ticas.layout.parasitics import number  # noqa: E402
from ticas.ota import requirements as needs  # noqa: E402

GDS = Path("build/gds/ota.gds")
MERGED = Path("build/extracted/ota_merged.spice")
DESIGN = {"modulator": "design/modulator.toml", "unitcap": "design/unitcap.toml", "loop": "design/loop.toml",
          "limits": "signoff/ticas.limits.toml"}
TCL = Path(__file__).resolve().with_name("extract_rc.tcl")
KIT_MAGIC = Path("sky130A/libs.tech/magic")

# Magic's extraction variant for each resistance corner of the kit
STYLES = {"nom": "ngspice()", "high": "ngspice(hrhc)", "low": "ngspice(lrlc)"}
NETWORKS = ("all", "metal")
NETWORK_NAMES = {"all": "rc, all", "metal": "rc, metal only", "shorted": "rc, every resistor shorted"}

# The kit's models carry each finger's source and drain resistance, so the metal-only
# network sets the diffusion sheet and its contacts to 1 mOhm (Magic's unit) in each of
# the extract section's typical, high and low variants rather than count them twice.
DIFFUSION = (r"resist\s+\(\*ndiff,nsd\)/active", r"resist\s+\(\*pdiff,\*psd\)/active",
             r"contact\s+ndc,nsc", r"contact\s+pdc,psc")
RESISTANCE_VARIANTS = 3

# reduced resistors above LARGEST_OHMS are left out
SMALLEST_OHMS = 1e-6
LARGEST_OHMS = 1e9
JOIN_OHMS = 0.01

# closed-loop step on the sampling capacitors' bottom plates
PLATE_V = 0.5
STEP_V = 1e-3
STEP_AT_NS = 1.0
RISE_NS = 0.01
STOP_NS = 21.0
MAX_STEP_PS = 5.0
TRANSIENT_OPTIONS = ".option reltol=1e-6 vntol=1e-9 abstol=1e-14"
FIT_WINDOW = (1e-3, 0.1)
SETTLE_LEVEL = 1e-3

# a net group is reported when it moves either figure by more than this
TAU_LIMIT_PCT = 0.5
GAIN_LIMIT_PCT = 2.0

# the every-resistor-shorted netlist must give the capacitance-only figures within these
SAME_RELATIVE = {"power_mw": 1e-5, "gain_vv": 1e-5, "ugf_mhz": 1e-5, "tau_ns": 1e-3, "settle_ns": 2e-3}
SAME_PHASE_DEG = 1e-3

BENCH_FIGURES = ("power_mw", "gain_vv", "ugf_mhz", "phase_margin_deg")


class RcError(Exception):
    pass


@dataclass
class Device:
    name: str
    nodes: list          # drain, gate, source, body
    model: str
    parameters: list     # the rest of the line, as written


@dataclass
class Merged:
    cell: str
    ports: list
    devices: list
    capacitors: list     # (net, net, farads)


@dataclass
class Extraction:
    devices: list
    resistors: list      # (node, node, ohms)
    weights: dict        # node: Magic's node capacitance
    path: Path


# inputs

def check_inputs():
    if ROOT.resolve() not in Path(ngspice.__file__).resolve().parents:
        raise RcError(f"ticas was imported from {Path(ngspice.__file__).parent}, not from {ROOT}; "
                      "run the script from the project root")
    for path in (GDS, MERGED, TCL, *map(Path, DESIGN.values())):
        if not path.is_file():
            raise RcError(f"{path} is missing; run make views from the project root first")
    for tool in ("magic", "ngspice"):
        if shutil.which(tool) is None:
            raise RcError(f"{tool} is not on PATH")
    if "PDK_ROOT" not in os.environ:
        raise RcError("PDK_ROOT is not set")


def kit_magic_files():
    folder = Path(os.environ["PDK_ROOT"]) / KIT_MAGIC
    rcfile, tech = folder / "sky130A.magicrc", folder / "sky130A.tech"
    for path in (rcfile, tech):
        if not path.is_file():
            raise RcError(f"{path} is missing from the kit")
    return rcfile, tech


def scratch_folder(given):
    folder = Path(given).resolve() if given else Path(tempfile.mkdtemp(prefix="ota_rc_"))
    if folder == ROOT.resolve() or ROOT.resolve() in folder.parents:
        raise RcError(f"scratch folder {folder} is inside the project tree; give one outside it")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def spice_lines(path):
    """The netlist's lines as fields, with continuation lines refused."""
    found = []
    for line_number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].startswith("+"):
            raise RcError(f"{path}:{line_number}: continuation lines are not read: {line}")
        found.append((line_number, line, fields))
    return found


def read_device(path, line_number, line, fields):
    if len(fields) < 6 or any("=" in field for field in fields[1:6]):
        raise RcError(f"{path}:{line_number}: instance not read: {line}")
    for field in fields[6:]:
        if "=" not in field or number(field.split("=", 1)[1]) is None:
            raise RcError(f"{path}:{line_number}: parameter {field!r} not read: {line}")
    return Device(fields[0], fields[1:5], fields[5], fields[6:])


def parameter(device, name):
    for field in device.parameters:
        key, _, value = field.partition("=")
        if key.lower() == name:
            return number(value)
    return None


def read_merged(path):
    cell, ports, devices, capacitors = None, None, [], []
    for line_number, line, fields in spice_lines(path):
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if cell is not None:
                raise RcError(f"{path}:{line_number}: a second subcircuit is not read: {line}")
            cell, ports = fields[1], fields[2:]
        elif keyword == ".ends":
            continue
        elif keyword[0] == "x":
            devices.append(read_device(path, line_number, line, fields))
        elif keyword[0] == "c" and len(fields) >= 4 and number(fields[3]) is not None:
            capacitors.append((fields[1], fields[2], number(fields[3])))
        else:
            raise RcError(f"{path}:{line_number}: line not read: {line}")
    if cell is None or not devices:
        raise RcError(f"{path} holds no subcircuit with instances")
    return Merged(cell, ports, devices, capacitors)


def read_rc(path):
    devices, resistors = [], []
    for line_number, line, fields in spice_lines(path):
        keyword = fields[0].lower()
        if keyword in (".subckt", ".ends") or keyword[0] == "c":
            continue
        if keyword[0] == "x":
            devices.append(read_device(path, line_number, line, fields))
        elif keyword[0] == "r" and len(fields) == 4 and number(fields[3]) is not None:
            resistors.append((fields[1], fields[2], number(fields[3])))
        else:
            raise RcError(f"{path}:{line_number}: line not read: {line}")
    if not devices or not resistors:
        raise RcError(f"{path} holds no devices or no resistors")
    return devices, resistors


def read_weights(path):
    weights = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith("rnode "):
            fields = line.split()
            value = number(fields[3]) if len(fields) > 3 else None
            if value is None:
                raise RcError(f"{path}: rnode line not read: {line}")
            weights[fields[1].strip('"')] = value
    if not weights:
        raise RcError(f"{path} holds no rnode lines")
    return weights


# Magic

def metal_only_tech(kit_tech, folder):
    text = kit_tech.read_text()
    for pattern in DIFFUSION:
        text, count = re.subn(rf"^(\s*{pattern})\s+\d+(\s+[\d.]+)?\s*$", r"\g<1> 1\g<2>", text, flags=re.MULTILINE)
        if count != RESISTANCE_VARIANTS:
            raise RcError(f"{kit_tech}: expected {RESISTANCE_VARIANTS} lines of {pattern}, found {count}")
    path = folder / "sky130A_metal_only.tech"
    path.write_text(text)
    return path


def metal_only_rcfile(kit_rcfile, tech, folder):
    text, count = re.subn(r"^tech load .*$", f"tech load {tech}", kit_rcfile.read_text(), flags=re.MULTILINE)
    if count != 1:
        raise RcError(f"{kit_rcfile}: expected one tech load line, found {count}")
    path = folder / "metal_only.magicrc"
    path.write_text(text)
    return path


def run_magic(folder, rcfile, cell, style):
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / f"{cell}_rc.spice"
    environment = dict(os.environ, RC_GDS=str(GDS.resolve()), RC_CELL=cell, RC_STYLE=style, RC_OUT=out.name)
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(TCL)], cwd=folder,
                          env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "magic.log").write_text(log)
    tail = ngspice.tail(log)
    if done.returncode != 0 or "SCRIPT FINISHED" not in log:
        raise RcError(f"Magic failed in {folder} (exit {done.returncode}):\n{tail}")
    if f'The current style is "{style}"' not in log:
        raise RcError(f"Magic did not take extraction style {style} in {folder}:\n{tail}")
    res_ext = folder / f"{cell}.res.ext"
    for path in (out, res_ext):
        if not path.is_file():
            raise RcError(f"Magic wrote no {path.name} in {folder}")
    return out, res_ext


def extract(scratch, cell, res_corner, network, kit_rcfile, kit_tech):
    folder = scratch / "magic" / f"{res_corner}_{network}"
    rcfile = kit_rcfile
    if network == "metal":
        folder.mkdir(parents=True, exist_ok=True)
        rcfile = metal_only_rcfile(kit_rcfile, metal_only_tech(kit_tech, folder), folder)
    out, res_ext = run_magic(folder, rcfile, cell, STYLES[res_corner])
    devices, resistors = read_rc(out)
    return Extraction(devices, resistors, read_weights(res_ext), out)


# net names

def base(node):
    return node.split(".")[0]


def device_shape(device):
    width, length = parameter(device, "w"), parameter(device, "l")
    if width is None or length is None:
        raise RcError(f"instance {device.name} has no w or l: {device}")
    return device.model, round(width, 6), round(length, 6)


def net_names(extraction, merged):
    """Magic's net of each node, named as the merged netlist names it, from the instances both share."""
    by_name = {device.name: device for device in extraction.devices}
    names = {}
    for device in merged.devices:
        found = by_name.get(device.name)
        if found is None or device_shape(found) != device_shape(device):
            raise RcError(f"instance {device.name} of {MERGED} has no like instance in {extraction.path}")
        for node, net in zip(found.nodes, device.nodes):
            if names.setdefault(base(node), net) != net:
                raise RcError(f"{extraction.path}: Magic's net {base(node)} is both {names[base(node)]} and {net}")
    check_names(extraction, merged, names)
    return names


def check_names(extraction, merged, names):
    nodes = {node for device in extraction.devices for node in device.nodes}
    nodes |= {node for a, b, _ in extraction.resistors for node in (a, b)}
    unnamed = sorted({base(node) for node in nodes if base(node) not in names})
    if unnamed:
        raise RcError(f"{extraction.path}: nets {', '.join(unnamed[:5])} are on no instance of {MERGED}")
    for port in merged.ports:
        if names.get(port, port) != port:
            raise RcError(f"{extraction.path}: port {port} is named {names[port]} by the merged netlist")

    # every finger of Magic's netlist is one of the merged netlist's
    drawn = Counter((device_shape(device), tuple(names[base(node)] for node in device.nodes))
                    for device in extraction.devices)
    joined = Counter()
    for device in merged.devices:
        multiplier = parameter(device, "m") or 1
        joined[(device_shape(device), tuple(device.nodes))] += int(multiplier)
    if drawn != joined:
        differ = sorted(str(key) for key in set(drawn) | set(joined) if drawn[key] != joined[key])
        raise RcError(f"the fingers of {extraction.path} do not join into {MERGED}: {differ[:3]}")


# device terminals

def device_key(device, nets):
    """One device for both orientations of its fingers; the drain and source nets are its terminals."""
    drain, gate, source, body = nets
    return device_shape(device), gate, body, tuple(sorted({drain, source}))


def is_terminal(nets):
    drain, gate, source, _ = nets
    return not drain == gate == source


def terminal_names(merged):
    """Node name of each (device, net) terminal, after the device's first instance in the merged netlist."""
    found = {}
    for device in merged.devices:
        if is_terminal(device.nodes):
            key = device_key(device, device.nodes)
            for net in key[3]:
                found.setdefault((key, net), f"{net}__{device.name}")
    return found


def finger_terminals(extraction, names, terminals):
    """Magic's node of each finger's drain and source, to the terminal node it joins."""
    found = {}
    for device in extraction.devices:
        nets = [names[base(node)] for node in device.nodes]
        if not is_terminal(nets):
            continue
        key = device_key(device, nets)
        for index in (0, 2):
            terminal = terminals[(key, nets[index])]
            if found.setdefault(device.nodes[index], terminal) != terminal:
                raise RcError(f"{extraction.path}: node {device.nodes[index]} is on two device terminals")
    return found


# reduction

def net_links(extraction, names, joined):
    """Conductance between nodes of each net, with every finger's terminal node joined into its device's."""
    links = defaultdict(lambda: defaultdict(float))
    for a, b, ohms in extraction.resistors:
        net = names[base(a)]
        if names[base(b)] != net:
            raise RcError(f"{extraction.path}: a resistor joins nets {net} and {names[base(b)]}")
        a, b = node_name(a, net, joined), node_name(b, net, joined)
        if a != b:
            links[net][tuple(sorted((a, b)))] += 1 / max(ohms, SMALLEST_OHMS)
    return links


def node_name(node, net, joined):
    if node in joined:
        return joined[node]
    suffix = node.partition(".")[2]
    return f"{net}__{suffix}" if suffix else net


def laplacian(links, nodes):
    index = {node: k for k, node in enumerate(nodes)}
    rows, columns, values = [], [], []
    for (a, b), conductance in links.items():
        i, j = index[a], index[b]
        rows += [i, j, i, j]
        columns += [i, j, j, i]
        values += [conductance, conductance, -conductance, -conductance]
    return sparse.csc_matrix((values, (rows, columns)), shape=(len(nodes), len(nodes)))


def kron(links, keep, weights):
    """Exact reduction of a resistor network to the kept nodes, as {(node, node): ohms}, and
    Magic's node capacitance moved onto the kept nodes as each node's DC voltage follows them."""
    nodes = sorted({node for pair in links for node in pair})
    index = {node: k for k, node in enumerate(nodes)}
    matrix = laplacian(links, nodes)

    # parts that reach no kept node carry no current
    _, part = csgraph.connected_components(matrix, directed=False)
    kept = [index[node] for node in keep]
    kept_parts = {part[k] for k in kept}
    eliminated = sorted(k for k in range(len(nodes)) if part[k] in kept_parts and k not in set(kept))

    reduced = matrix[kept][:, kept].toarray()
    share = np.array([weights.get(node, 0.0) for node in keep])
    if eliminated:
        inner = sparse_linalg.splu(matrix[eliminated][:, eliminated].tocsc())
        follow = -inner.solve(matrix[eliminated][:, kept].toarray())
        reduced += matrix[kept][:, eliminated] @ follow
        share += np.array([weights.get(nodes[k], 0.0) for k in eliminated]) @ follow

    resistors = {}
    for i in range(len(keep)):
        for j in range(i + 1, len(keep)):
            conductance = -reduced[i, j]
            if conductance > 1 / LARGEST_OHMS:
                resistors[(keep[i], keep[j])] = max(1 / conductance, SMALLEST_OHMS)
    return resistors, dict(zip(keep, share))


def groups_within(resistors, nodes, ohms):
    """Nodes joined through resistors of at most ohms, as {node: its group's first node}."""
    parent = {node: node for node in nodes}

    def root(node):
        while parent[node] != node:
            node = parent[node]
        return node

    for (a, b), value in resistors.items():
        if value <= ohms:
            parent[max(root(a), root(b))] = min(root(a), root(b))
    return {node: root(node) for node in nodes}


@dataclass
class NetNetwork:
    resistors: dict      # (node, node): ohms
    share: dict          # node: its part of the net's wiring capacitance
    place: dict          # device terminal node: the node it ends up on


def reduce_net(net, links, weights, terminals, ports):
    nodes = {node for pair in links for node in pair}
    own = sorted(node for node in set(terminals.values()) if node.startswith(f"{net}__"))
    missing = [node for node in own if node not in nodes]
    if missing:
        raise RcError(f"net {net}: device terminals {', '.join(missing)} are on none of its resistors")
    if net in ports and net not in nodes:
        raise RcError(f"port {net} is on none of its net's resistors")
    if net in ports:
        anchor = net
    else:
        anchor = own[0] if own else max(sorted(nodes), key=lambda node: weights.get(node, 0.0))
    keep = sorted(set(own) | {anchor})
    resistors, share = kron(links, keep, weights)

    # Nodes a few milliohms apart are joined, because such resistors only stiffen the
    # transient. The anchor's node takes the net's own name, which the gates are on.
    groups = groups_within(resistors, keep, JOIN_OHMS)
    if len(set(groups_within(resistors, keep, math.inf).values())) != 1:
        raise RcError(f"net {net}: Magic's network falls apart between its device terminals")
    place = {node: net if groups[node] == groups[anchor] else groups[node] for node in keep}
    joined = defaultdict(float)
    for (a, b), value in resistors.items():
        if place[a] != place[b]:
            joined[tuple(sorted((place[a], place[b])))] += 1 / value
    return NetNetwork({pair: 1 / conductance for pair, conductance in joined.items()},
                      fractions(share, place, net), place)


def fractions(share, place, net):
    total = sum(share.values())
    found = defaultdict(float)
    for node, value in share.items():
        found[place[node]] += value / total if total > 0 else 0.0
    return dict(found) if total > 0 else {net: 1.0}


def node_weights(extraction, names, joined):
    weights = defaultdict(lambda: defaultdict(float))
    for node, weight in extraction.weights.items():
        net = names.get(base(node))
        if net is not None:
            weights[net][node_name(node, net, joined)] += weight
    return weights


def networks(extraction, merged):
    names = net_names(extraction, merged)
    terminals = terminal_names(merged)
    joined = finger_terminals(extraction, names, terminals)
    links = net_links(extraction, names, joined)
    weights = node_weights(extraction, names, joined)
    found = {}
    for net in sorted(links):
        found[net] = reduce_net(net, links[net], weights[net], terminals, merged.ports)
    return found, terminals


# restricted netlist

def restricted(merged, found, terminals, resistive, title):
    """The merged netlist with the networks of the resistive nets; the other nets stay one node."""
    lines = [f"* {title}", f".subckt {merged.cell} {' '.join(merged.ports)}"]
    for device in merged.devices:
        nodes = list(device.nodes)
        if is_terminal(nodes):
            key = device_key(device, nodes)
            for index in (0, 2):
                if nodes[index] in resistive:
                    nodes[index] = found[nodes[index]].place[terminals[(key, nodes[index])]]
        lines.append(" ".join([device.name, *nodes, device.model, *device.parameters]))

    count = 0
    for net in sorted(resistive):
        for (a, b), ohms in sorted(found[net].resistors.items()):
            lines.append(f"R{count} {a} {b} {ohms:.6g}")
            count += 1

    for index, (a, b, farads) in enumerate(merged.capacitors):
        ends = [found[net].share if net in resistive else {net: 1.0} for net in (a, b)]
        pieces = [(x, y, farads * first * second) for x, first in sorted(ends[0].items())
                  for y, second in sorted(ends[1].items())]
        for piece, (x, y, value) in enumerate(pieces):
            if value > 0:
                lines.append(f"C{index}_{piece} {x} {y} {value:.9g}")
    lines.append(f".ends {merged.cell}")
    return "\n".join(lines) + "\n", count


def check_shorted(text, merged):
    """With no net resistive, the netlist holds the merged netlist's instances and capacitance exactly."""
    instances = [line.split() for line in text.splitlines() if line.startswith("X")]
    if instances != [[device.name, *device.nodes, device.model, *device.parameters] for device in merged.devices]:
        raise RcError("the shorted netlist's instances differ from the merged netlist's")
    written, wanted = defaultdict(float), defaultdict(float)
    for line in text.splitlines():
        if line.startswith("C"):
            fields = line.split()
            written[tuple(sorted(fields[1:3]))] += number(fields[3])
    for a, b, farads in merged.capacitors:
        wanted[tuple(sorted((a, b)))] += farads
    pairs = set(written) | set(wanted)
    if any(abs(written[pair] - wanted[pair]) > 1e-6 * wanted[pair] for pair in pairs):
        raise RcError("the shorted netlist's capacitance differs from the merged netlist's")


# decks

def write_bench(scratch):
    out = scratch / "ota_ac.sp"
    done = subprocess.run([sys.executable, "-m", "ticas", "bench", "ota_ac", "--out", str(out)], cwd=ROOT,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if done.returncode != 0 or not out.is_file():
        raise RcError(f"ticas bench ota_ac failed (exit {done.returncode}):\n{ngspice.tail(done.stdout + done.stderr)}")
    return out.read_text()


def bench_line(bench, name):
    found = [line for line in bench.splitlines() if line.split()[:1] == [name]]
    if len(found) != 1:
        raise RcError(f"the ota_ac deck holds {len(found)} lines of {name}, expected one")
    return found[0]


def rails(bench, merged):
    """The OTA's ports that the bench ties to the supply or to ground."""
    nodes = bench_line(bench, "Xota").split()[1:-1]
    supply = bench_line(bench, "Vdd").split()[1]
    if len(nodes) != len(merged.ports):
        raise RcError(f"the ota_ac deck's Xota has {len(nodes)} ports, {MERGED} has {len(merged.ports)}")
    return {port for port, node in zip(merged.ports, nodes) if node in (supply, "0")}


def header(corner):
    return ngspice.model_header(corner.process, temp=corner.temp_c, res=corner.res, cap=corner.cap)


def deck(title, body, netlist, corner, options=""):
    return (f"{title}\n{header(corner)}.include \"{netlist}\"\n{options}{body.rstrip()}\n"
            f".param vdd={corner.vdd:g}\n.end\n")


def ota_ac_deck(bench, netlist, corner):
    title, _, body = bench.partition("\n")
    body = re.sub(r"^\.end\s*$", "", body, flags=re.MULTILINE)
    return deck(title, body, netlist, corner)


def closed_loop_deck(bench, netlist, corner, loads):
    cs, cint, next_stage = loads
    low, high = PLATE_V - STEP_V / 2, PLATE_V + STEP_V / 2
    ramp = f"0 {PLATE_V:g} {STEP_AT_NS:g}n {PLATE_V:g} {STEP_AT_NS + RISE_NS:g}n"
    xota = [{"inp": "sump", "inn": "sumn"}.get(node, node) for node in bench_line(bench, "Xota").split()]
    lines = [bench_line(bench, ".param"), bench_line(bench, "Vdd"), bench_line(bench, "Vcm"),
             bench_line(bench, "Ibias"), bench_line(bench, "Vicm"),

             # DC loop as in ota_ac, through the summing nodes
             "Ediff diff 0 outp outn 1", "Rdc diff dc 1e12", "Cdc dc 0 1",
             "Ebiasp biasp icm vol='-0.5*v(dc)'", "Ebiasn biasn icm vol='0.5*v(dc)'",
             "Rsump sump biasp 1e12", "Rsumn sumn biasn 1e12",

             f"Vbotp botp 0 pwl({ramp} {high:g})", f"Vbotn botn 0 pwl({ramp} {low:g})",
             f"Csp sump botp {cs:.6g}f", f"Csn sumn botn {cs:.6g}f",
             f"Cintp outn sump {cint:.6g}f", f"Cintn outp sumn {cint:.6g}f",
             f"Cnextp outp 0 {next_stage:.6g}f", f"Cnextn outn 0 {next_stage:.6g}f",
             " ".join(xota),
             ".control", "op", f"tran 2p {STOP_NS:g}n 0 {MAX_STEP_PS:g}p", "wrdata step.txt v(outp,outn)", ".endc"]
    title = f"* closed-loop small step, Cs {cs:.1f} fF, Cint {cint:.1f} fF, next stage {next_stage:.1f} fF"
    return deck(title, "\n".join(lines), netlist, corner, TRANSIENT_OPTIONS + "\n")


# figures

def bench_figures(log, folder):
    found = {}
    for name in BENCH_FIGURES:
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
        value = number(match.group(1)) if match else None
        if value is None:
            raise RcError(f"{folder}: ota_ac printed no {name}")
        found[name] = value
    return found


def step_figures(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2:
        raise RcError(f"{path} is not a two-column waveform")
    time, value = data[:, 0], data[:, 1]
    start = (STEP_AT_NS + RISE_NS / 2) * 1e-9
    before = value[time < STEP_AT_NS * 1e-9]
    if not len(before):
        raise RcError(f"{path} starts after the step")
    step = value[-1] - before[-1]
    error = (value - value[-1]) / step
    after = time > start

    outside = np.nonzero((np.abs(error) > SETTLE_LEVEL) & after)[0]
    settle = time[outside[-1]] - start if len(outside) else 0.0
    if settle > (time[-1] - start) / 2:
        raise RcError(f"{path}: the step took {settle * 1e9:.2f} ns to settle, too close to the run's end")

    # The fit ends where the error first changes sign, so that an overshoot and its slower
    # return are not read as the approach's time constant; the overshoot is given apart.
    first = np.argmax(after)
    turned = after & (np.sign(error) != np.sign(error[first]))
    turn = time[np.argmax(turned)] if turned.any() else np.inf
    window = after & (time < turn) & (np.abs(error) > FIT_WINDOW[0]) & (np.abs(error) < FIT_WINDOW[1])
    if window.sum() < 10:
        raise RcError(f"{path}: too few points between {FIT_WINDOW[1]:.0%} and {FIT_WINDOW[0]:.1%} of the step")
    slope = np.polyfit(time[window], np.log(np.abs(error[window])), 1)[0]
    if slope >= 0:
        raise RcError(f"{path}: the error does not fall in the fit window")
    overshoot = np.abs(error[turned]).max() if turned.any() else 0.0
    return {"tau_ns": -1e9 / slope, "settle_ns": settle * 1e9, "overshoot_pct": 100 * overshoot,
            "step_mv": step * 1e3}


def simulate(job):
    corner, label, netlist, bench, loads, folder = job
    log = ngspice.run(ota_ac_deck(bench, netlist, corner), folder, "ota_ac.sp")
    found = bench_figures(log, folder)
    ngspice.run(closed_loop_deck(bench, netlist, corner, loads), folder, "closed_loop.sp")
    found.update(step_figures(folder / "step.txt"))
    print(f"{corner.name} {label}: gain {found['gain_vv']:.2f} V/V, tau {found['tau_ns']:.4f} ns",
          file=sys.stderr, flush=True)
    return (corner.name, label), found


def run_all(jobs, workers):
    with ThreadPoolExecutor(workers) as pool:
        return dict(pool.map(simulate, jobs))


# tables

def change_pct(value, reference):
    return 100 * (value / reference - 1)


def figure_cells(found, reference):
    cells = [f"{found['power_mw']:.4f}", f"{found['gain_vv']:.2f}", f"{found['ugf_mhz']:.2f}",
             f"{found['phase_margin_deg']:.2f}°", f"{found['tau_ns']:.4f}", f"{found['settle_ns']:.3f}",
             f"{found['overshoot_pct']:.3f}%"]
    if reference is found:
        return cells
    keys = ("power_mw", "gain_vv", "ugf_mhz", None, "tau_ns", "settle_ns")
    for index, key in enumerate(keys):
        if key is None:
            cells[index] += f" ({found['phase_margin_deg'] - reference['phase_margin_deg']:+.2f}°)"
        else:
            cells[index] += f" ({change_pct(found[key], reference[key]):+.2f}%)"
    return cells


def main_table(corners, results, counts):
    lines = ["| corner | netlist | resistors | power (mW) | gain (V/V) | unity gain (MHz) | phase margin | "
             "τ fit (ns) | t(0.1%) (ns) | overshoot |", "|---|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        reference = results[(corner.name, "c")]
        lines.append(f"| {corner.name} | capacitance only | 0 | {' | '.join(figure_cells(reference, reference))} |")
        for label in ("all", "metal", "shorted"):
            found = results[(corner.name, label)]
            count = counts[(corner.res, label)]
            lines.append(f"| {corner.name} | {NETWORK_NAMES[label]} | {count} | "
                         f"{' | '.join(figure_cells(found, reference))} |")
    return "\n".join(lines)


def group_row(corner, nets, count, found, reference):
    gain = change_pct(found["gain_vv"], reference["gain_vv"])
    tau = change_pct(found["tau_ns"], reference["tau_ns"])
    over = [what for what, moved, limit in (("gain", gain, GAIN_LIMIT_PCT), ("τ", tau, TAU_LIMIT_PCT))
            if abs(moved) > limit]
    cells = [corner.name, ", ".join(nets), str(count), f"{gain:+.2f}%",
             f"{change_pct(found['ugf_mhz'], reference['ugf_mhz']):+.2f}%",
             f"{found['phase_margin_deg'] - reference['phase_margin_deg']:+.2f}°", f"{tau:+.2f}%",
             f"{change_pct(found['settle_ns'], reference['settle_ns']):+.2f}%", f"{found['overshoot_pct']:.3f}%",
             ", ".join(over)]
    return f"| {' | '.join(cells)} |"


def group_table(corners, built, results):
    lines = ["| corner | nets | resistors | gain | unity gain | phase margin | τ fit | t(0.1%) | overshoot | "
             "over the limits |", "|---|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        reference = results[(corner.name, "c")]
        for name, nets in built.groups[corner.res].items():
            label = f"group {name}"
            lines.append(group_row(corner, nets, built.counts[(corner.res, label)], results[(corner.name, label)],
                                   reference))
    return "\n".join(lines)


def check_same(corners, results):
    for corner in corners:
        reference, shorted = results[(corner.name, "c")], results[(corner.name, "shorted")]
        for key, limit in SAME_RELATIVE.items():
            if abs(shorted[key] / reference[key] - 1) > limit:
                raise RcError(f"{corner.name}: with every resistor shorted {key} is {shorted[key]:.6g}, "
                              f"capacitance only {reference[key]:.6g}")
        if abs(shorted["phase_margin_deg"] - reference["phase_margin_deg"]) > SAME_PHASE_DEG:
            raise RcError(f"{corner.name}: with every resistor shorted the phase margin moves")


# run

def net_groups(nets, supply_ports):
    """Both halves of a differential net together, the rails together, every other net alone."""
    groups = defaultdict(list)
    for net in sorted(nets):
        stem = net[:-1]
        if net in supply_ports:
            name = "rails"
        elif net[-1:] in ("n", "p") and {stem + "n", stem + "p"} <= set(nets):
            name = stem
        else:
            name = net
        groups[name].append(net)
    return dict(groups)


def choose_corners(names):
    known = {corner.name: corner for corner in gmid.corners(DESIGN["limits"])}
    for name in names:
        if name not in known:
            raise RcError(f"no corner {name} in {DESIGN['limits']}; it has {', '.join(known)}")
    return [known[name] for name in names]


def loads_at(corner):
    found = needs.read(DESIGN["modulator"], DESIGN["unitcap"], DESIGN["loop"], DESIGN["limits"])
    return found.cs_ff(corner.cap), found.cint_ff(corner.cap), found.next_ff(corner.cap)


def md5(path):
    return hashlib.md5(path.read_bytes()).hexdigest()[:12]


def arguments():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--scratch", help="folder for Magic's and ngspice's runs, outside the project tree")
    parser.add_argument("--corners", default="tt,ss_hot", help="corners of signoff/ticas.limits.toml")
    parser.add_argument("--per-net-corners", default=None,
                        help="corners of the per-net table (default: every corner; empty for none)")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    return parser.parse_args()


@dataclass
class Netlists:
    paths: dict = field(default_factory=dict)        # (resistance corner, label): path
    counts: dict = field(default_factory=dict)       # (resistance corner, label): resistors
    groups: dict = field(default_factory=dict)       # resistance corner: {group: nets}
    lumped: dict = field(default_factory=dict)       # resistance corner: nets left without a resistor
    summary: list = field(default_factory=list)


def write_netlist(built, scratch, merged, reduced, res_corner, label, resistive):
    found, terminals = reduced
    title = f"{merged.cell}, {label} resistive, {STYLES[res_corner]}, on {MERGED}"
    text, count = restricted(merged, found, terminals, resistive, title)
    if not resistive:
        check_shorted(text, merged)
    path = scratch / "netlists" / f"{res_corner}_{label.replace(' ', '_')}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    built.paths[(res_corner, label)] = path
    built.counts[(res_corner, label)] = count


def build_netlists(scratch, merged, res_corners, supply_ports):
    kit_rcfile, kit_tech = kit_magic_files()
    built = Netlists()
    for res_corner in res_corners:
        for network in NETWORKS:
            extraction = extract(scratch, merged.cell, res_corner, network, kit_rcfile, kit_tech)
            reduced = networks(extraction, merged)
            write_netlist(built, scratch, merged, reduced, res_corner, network, set(reduced[0]))
            built.summary.append(f"| {res_corner} ({STYLES[res_corner]}) | {NETWORK_NAMES[network]} | "
                                 f"{len(extraction.resistors)} | {len(set(reduced[1].values()))} | "
                                 f"{built.counts[(res_corner, network)]} |")
        write_netlist(built, scratch, merged, reduced, res_corner, "shorted", set())

        # per-net groups on the metal-only network
        groups = net_groups(reduced[0], supply_ports)
        for name, nets in groups.items():
            write_netlist(built, scratch, merged, reduced, res_corner, f"group {name}", set(nets))
        built.groups[res_corner] = {name: nets for name, nets in groups.items()
                                    if built.counts[(res_corner, f"group {name}")]}
        built.lumped[res_corner] = [net for name in sorted(set(groups) - set(built.groups[res_corner]))
                                    for net in groups[name]]
    return built


def plan(corners, per_net, built, bench, scratch):
    jobs = []
    for corner in corners:
        loads = loads_at(corner)
        labels = {"c": MERGED.resolve()}
        labels.update({label: built.paths[(corner.res, label)] for label in (*NETWORKS, "shorted")})
        if corner in per_net:
            labels.update({f"group {name}": built.paths[(corner.res, f"group {name}")]
                           for name in built.groups[corner.res]})
        for label, netlist in labels.items():
            folder = scratch / "runs" / corner.name / label.replace(" ", "_")
            jobs.append((corner, label, netlist, bench, loads, folder))
    return jobs


def report(corners, per_net, built, results, scratch):
    print(f"OTA {GDS} (md5 {md5(GDS)}) on {MERGED} (md5 {md5(MERGED)}), runs in {scratch}\n")
    print("| resistance corner | network | Magic's resistors | device terminals | resistors after reduction |")
    print("|---|---|---|---|---|")
    print("\n".join(built.summary) + "\n")
    print(main_table(corners, results, built.counts) + "\n")
    if not per_net:
        return
    print(f"Metal only, one group of nets resistive at a time, against capacitance only. The limits are "
          f"{GAIN_LIMIT_PCT:g}% of gain and {TAU_LIMIT_PCT:g}% of τ.\n")
    print(group_table(per_net, built, results))
    lumped = sorted({net for corner in per_net for net in built.lumped[corner.res]})
    if lumped:
        print(f"\nNets left without a resistor by the reduction, whose gates are not modelled: {', '.join(lumped)}.")


def main():
    options = arguments()
    check_inputs()
    corners = choose_corners([name for name in options.corners.split(",") if name])
    per_net_names = options.corners if options.per_net_corners is None else options.per_net_corners
    per_net = choose_corners([name for name in per_net_names.split(",") if name])
    if any(corner not in corners for corner in per_net):
        raise RcError("every per-net corner must also be in --corners")
    scratch = scratch_folder(options.scratch)
    print(f"scratch folder {scratch}", file=sys.stderr)

    merged = read_merged(MERGED)
    bench = write_bench(scratch)
    res_corners = list(dict.fromkeys(corner.res for corner in corners))
    built = build_netlists(scratch, merged, res_corners, rails(bench, merged))

    results = run_all(plan(corners, per_net, built, bench, scratch), options.jobs)
    check_same(corners, results)
    report(corners, per_net, built, results, scratch)


if __name__ == "__main__":
    try:
        main()
    except (RcError, ngspice.SimulationError, needs.RequirementError, gmid.GmidError,
            tomlfile.DesignFileError, kit.KitError) as error:
        sys.exit(f"ota_rc: {error}")
