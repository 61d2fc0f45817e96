"""gm/Id and switch tables of the 1.8 V devices, one cached file per corner."""

import math
import os
import re
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit as kitfacts
from . import ngspice, tomlfile

LIMITS = "signoff/ticas.limits.toml"
CACHE = "build/gmid"
KIT = "sky130A"
PREFIX = "sky130_fd_pr__"
FORMAT = 2

DEVICES = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt")
TRANSMISSION_GATES = {"tg_01v8": ("nfet_01v8", "pfet_01v8"),
                      "tg_01v8_lvt": ("nfet_01v8_lvt", "pfet_01v8_lvt")}
SWITCHES = DEVICES + tuple(TRANSMISSION_GATES)

# Lengths without a model bin at WIDTH_UM are dropped per device.
LENGTHS_UM = (0.15, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0)
VDS = (0.1, 0.2, 0.4, 0.8)
WIDTH_UM = 5.0
DIFFUSION_UM = 0.29
VGS_STEP = 0.005
LEVEL_STEP = 0.01
SWITCH_VDS = 0.01

# saved per instance, in this order
SAVED = ("id", "gm", "gds", "vth", "vdsat", "cgg", "cgs", "cgd", "cgso", "cgdo", "capbd")
# stored per um of width, magnitudes, overlaps included
QUANTITIES = ("id", "gm", "gds", "vth", "vdsat", "cgg", "cgs", "cgd", "cdb")

TOLERANCE = 1e-6


class GmidError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp_c: float
    vdd: float
    res: str = "nom"
    cap: str = "nom"


# gm and gds are the model's own, inside the kit's source and drain resistance
# (nrs = nrd = 0.14/W squares), which lowers the terminal gm by 1 to 2 % at L = 0.15 um.
@dataclass(frozen=True)
class Point:
    device: str
    length_um: float
    vds: float
    gm_id: float          # 1/V
    vgs: float            # V, magnitude for pfets
    id_per_um: float      # A/um
    gm_per_um: float      # S/um, intrinsic, see below
    gds_per_um: float     # S/um, intrinsic
    gm_gds: float
    vth: float            # V
    vdsat: float          # V
    cgg_per_um: float     # F/um, overlaps included
    cgs_per_um: float     # F/um
    cgd_per_um: float     # F/um
    cdb_per_um: float     # F/um, drain junction with 0.29 um diffusion
    ft_hz: float


# corners

def _corner(entry, path):
    name = entry.get("name")
    if not isinstance(name, str) or not re.fullmatch(r"\w+", name):
        raise GmidError(f"corner without a usable name in {path}: {entry!r}")
    process = entry.get("process")
    if process not in ngspice.PROCESSES:
        raise GmidError(f"corner {name} in {path} has unknown process {process!r}")
    values = {}
    for key in ("temp", "vdd"):
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise GmidError(f"corner {name} in {path} has no usable {key}: {value!r}")
        values[key] = float(value)
    if values["vdd"] <= max(VDS):
        raise GmidError(f"corner {name} in {path} has vdd {values['vdd']:g} V, "
                        f"at or below the largest Vds {max(VDS):g} V")
    rc = {}
    for key in ("res", "cap"):
        rc[key] = entry.get(key, "nom")
        if rc[key] not in ngspice.RC_CORNERS:
            raise GmidError(f"corner {name} in {path} has unknown {key} {rc[key]!r}")
    return Corner(name, process, values["temp"], values["vdd"], rc["res"], rc["cap"])


def corners(limits=LIMITS):
    try:
        data = tomlfile.read(limits)
    except tomlfile.DesignFileError as error:
        raise GmidError(str(error)) from None
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise GmidError(f"no [[corner]] in {limits}")
    found = [_corner(entry, limits) for entry in entries]
    names = [corner.name for corner in found]
    if len(set(names)) != len(names):
        raise GmidError(f"corner names repeat in {limits}: {', '.join(names)}")
    return found


# kit

def _device(name):
    if not isinstance(name, str):
        raise GmidError(f"device name must be a string, got {name!r}")
    return name[len(PREFIX):] if name.startswith(PREFIX) else name


def _models_text():
    path = kitfacts.kit_root(KIT) / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    try:
        return path, path.read_text()
    except OSError as error:
        raise kitfacts.KitError(f"cannot read {path}: {error.strerror}") from None


def _model_line(device, path, text):
    match = re.search(rf"^(M{PREFIX}{re.escape(device)})\s+\S+\s+\S+\s+\S+\s+\S+\s+(\w+)",
                      text, re.MULTILINE)
    if not match:
        raise GmidError(f"no device {PREFIX}{device} in {path}")
    return match.group(1).lower(), match.group(2)


def _bins(model, path, text):
    found = []
    for match in re.finditer(rf"^\.model\s+{re.escape(model)}\.\d+\s+\w+\s*\n((?:\+.*\n)*)",
                             text, re.MULTILINE | re.IGNORECASE):
        values = dict(re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", match.group(1)))
        try:
            found.append(tuple(float(values[key]) * 1e6 for key in ("lmin", "lmax", "wmin", "wmax")))
        except (KeyError, ValueError):
            raise GmidError(f"model {model} in {path} has a bin without lmin, lmax, wmin, wmax") from None
    if not found:
        raise GmidError(f"no bins of model {model} in {path}")
    return found


def _kit_devices():
    path, text = _models_text()
    inner = {}
    lengths = {}
    for device in DEVICES:
        inner[device], model = _model_line(device, path, text)
        bins = [(low, high) for low, high, narrow, wide in _bins(model, path, text)
                if narrow - TOLERANCE <= WIDTH_UM <= wide + TOLERANCE]
        lengths[device] = tuple(length for length in LENGTHS_UM
                                if any(low - TOLERANCE <= length <= high + TOLERANCE for low, high in bins))
        if not lengths[device]:
            raise GmidError(f"no model of {PREFIX}{device} at W = {WIDTH_UM:g} um for any of "
                            f"{', '.join(f'{length:g}' for length in LENGTHS_UM)} um in {path}")
    return inner, lengths


def model_lengths(device):
    device = _device(device)
    path, text = _models_text()
    _, model = _model_line(device, path, text)
    return sorted({(low, high) for low, high, narrow, wide in _bins(model, path, text)
                   if narrow - TOLERANCE <= WIDTH_UM <= wide + TOLERANCE})


# deck

def _grid(stop, step):
    return np.linspace(0.0, stop, round(stop / step) + 1)


def _instance(name, device, drain, gate, source, body, length):
    # The kit leaves ad, as, pd and ps at zero, which drops the area and outer
    # sidewall junction capacitance, so we give a drain and source diffusion 0.29 um long.
    area = DIFFUSION_UM * WIDTH_UM
    perimeter = 2 * (WIDTH_UM + DIFFUSION_UM)
    return (f"{name} {drain} {gate} {source} {body} {PREFIX}{device} l={length:g} w={WIDTH_UM:g} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")


def _instance_name(device, index):
    return f"x{device}_{index}"


def _vector(instance, inner, quantity):
    return f"@m.{instance}.{inner}[{quantity}]"


def _sweep_vectors(inner, lengths):
    return [_vector(_instance_name(device, index), inner[device], quantity)
            for device in DEVICES for index in range(len(lengths[device])) for quantity in SAVED]


def _switch_vectors():
    return [f"i({source}_{name})" for name in SWITCHES for source in ("vswitch", "vreturn")]


def _switch_lines(corner, lengths):
    lines = ["Vlevel level 0 0",
             f"Vgate_high high 0 {corner.vdd:g}"]
    for name in SWITCHES:
        parts = TRANSMISSION_GATES.get(name, (name,))
        lines += [f"Vswitch_{name} drain_{name} level {SWITCH_VDS / 2:g}",
                  f"Vreturn_{name} level source_{name} {SWITCH_VDS / 2:g}"]
        for device in parts:
            gate, body = ("0", "high") if device.startswith("p") else ("high", "0")
            lines.append(_instance(f"xswitch_{name}_{device}", device, f"drain_{name}", gate,
                                   f"source_{name}", body, lengths[device][0]))
    return lines


def deck(corner, inner, lengths):
    lines = [f"* gm/Id and switch tables, corner {corner.name}",
             ngspice.model_header(corner.process, temp=corner.temp_c),
             "",
             "* sweep sources, pfets mirrored",
             "Vgate gate 0 0",
             f"Vdrain drain 0 {VDS[0]:g}",
             "Egate_p gate_p 0 gate 0 -1",
             "Edrain_p drain_p 0 drain 0 -1",
             "",
             "* characterized devices"]
    for device in DEVICES:
        drain, gate = ("drain_p", "gate_p") if device.startswith("p") else ("drain", "gate")
        for index, length in enumerate(lengths[device]):
            lines.append(_instance(_instance_name(device, index), device, drain, gate, "0", "0", length))

    lines += ["", "* switches at each device's minimum length"]
    lines += _switch_lines(corner, lengths)

    sweep = _sweep_vectors(inner, lengths)
    switch = _switch_vectors()
    lines += [""] + [f".save {vector}" for vector in sweep + switch]

    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for index, vds in enumerate(VDS):
        lines += [f"alter vdrain dc={vds:g}",
                  f"dc vgate 0 {corner.vdd:g} {VGS_STEP:g}",
                  f"wrdata sweep_{index}.txt " + " ".join(sweep),
                  "destroy all"]
    lines += [f"dc vlevel 0 {corner.vdd:g} {LEVEL_STEP:g}",
              "wrdata switch.txt " + " ".join(switch),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ngspice output

def read_sweep(path, vectors, grid):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise GmidError(f"ngspice wrote no {path}") from None
    lines = text.splitlines()
    if not lines or lines[0].split() != ["v-sweep"] + [vector.lower() for vector in vectors]:
        raise GmidError(f"garbled header in {path}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise GmidError(f"garbled line {number} in {path}") from None
        if len(row) != len(vectors) + 1:
            raise GmidError(f"line {number} in {path} has {len(row)} columns, expected {len(vectors) + 1}")
        rows.append(row)
    values = np.array(rows)
    if values.shape[0] != grid.size or not np.allclose(values[:, 0], grid, atol=1e-9):
        raise GmidError(f"{path} has {values.shape[0]} sweep points, expected {grid.size} "
                        f"from 0 to {grid[-1]:g} V")
    if not np.all(np.isfinite(values)):
        raise GmidError(f"non-finite value in {path}")
    return values[:, 1:]


def _per_um(columns):
    saved = dict(zip(SAVED, columns))
    # ngspice gives the BSIM4 gate capacitances without the overlaps, and cgs, cgd as -dQg/dV.
    stored = {"id": np.abs(saved["id"]), "gm": saved["gm"], "gds": saved["gds"],
              "vth": np.abs(saved["vth"]), "vdsat": np.abs(saved["vdsat"]),
              "cgg": saved["cgg"] + saved["cgso"] + saved["cgdo"],
              "cgs": saved["cgso"] - saved["cgs"], "cgd": saved["cgdo"] - saved["cgd"],
              "cdb": saved["capbd"]}
    return np.array([stored[name] if name in ("vth", "vdsat") else stored[name] / WIDTH_UM
                     for name in QUANTITIES])


def _collect(corner, folder, inner, lengths):
    vgs = _grid(corner.vdd, VGS_STEP)
    levels = _grid(corner.vdd, LEVEL_STEP)
    arrays = {"format": np.array(FORMAT),
              "corner": np.array([corner.name, corner.process]),
              "temp_c": np.array(corner.temp_c),
              "vdd": np.array(corner.vdd),
              "width_um": np.array(WIDTH_UM),
              "vgs": vgs, "vds": np.array(VDS), "levels": levels,
              "quantities": np.array(QUANTITIES)}

    sweeps = [read_sweep(folder / f"sweep_{index}.txt", _sweep_vectors(inner, lengths), vgs)
              for index in range(len(VDS))]
    column = 0
    for device in DEVICES:
        data = np.empty((len(lengths[device]), len(QUANTITIES), len(VDS), vgs.size))
        for index in range(len(lengths[device])):
            for position, sweep in enumerate(sweeps):
                data[index, :, position, :] = _per_um(sweep[:, column:column + len(SAVED)].T)
            column += len(SAVED)
        arrays[f"lengths.{device}"] = np.array(lengths[device])
        arrays[f"data.{device}"] = data

    # The mean of the drain and source currents cancels the junction leakage of an
    # off switch, which would otherwise swamp its channel current.
    currents = read_sweep(folder / "switch.txt", _switch_vectors(), levels)
    for position, name in enumerate(SWITCHES):
        current = -(currents[:, 2 * position] + currents[:, 2 * position + 1]) / 2
        if np.any(current <= 0):
            raise GmidError(f"switch {name} carries no current somewhere in {folder / 'switch.txt'}")
        arrays[f"switch.{name}"] = SWITCH_VDS / current * WIDTH_UM
    return arrays


def build(corner, path):
    path = Path(path)
    inner, lengths = _kit_devices()
    # a run folder of this process's own, so two test workers that build the same corner
    # at once do not share ngspice's files
    folder = path.parent / "runs" / f"{corner.name}.{os.getpid()}"
    try:
        ngspice.run(deck(corner, inner, lengths), folder, "gmid.sp")
    except ngspice.SimulationError as error:
        raise GmidError(f"ngspice run in {folder} failed: {error}") from None
    arrays = _collect(corner, folder, inner, lengths)

    # write beside and rename, so an interrupted build never leaves a partial cache
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.name}.{os.getpid()}")
    with open(partial, "wb") as handle:
        np.savez(handle, **arrays)
    os.replace(partial, path)


# cache

def _load(path, corner):
    try:
        stored = np.load(path, allow_pickle=False)
        if not isinstance(stored, np.lib.npyio.NpzFile):
            raise GmidError(f"{path} is garbled: not an .npz archive")
        with stored:
            arrays = {key: stored[key] for key in stored.files}
    except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile) as error:
        raise GmidError(f"{path} is garbled: {error}") from None
    try:
        version = int(arrays["format"])
        built = (str(arrays["corner"][0]), str(arrays["corner"][1]),
                 float(arrays["temp_c"]), float(arrays["vdd"]))
    except (KeyError, IndexError, TypeError, ValueError):
        raise GmidError(f"{path} is garbled: no format or corner record") from None
    if version != FORMAT:
        raise GmidError(f"{path} has format {version}, expected {FORMAT}; delete it to rebuild")
    wanted = (corner.name, corner.process, corner.temp_c, corner.vdd)
    if built != wanted:
        raise GmidError(f"{path} was built for corner {built[0]} ({built[1]}, {built[2]:g} C, "
                        f"{built[3]:g} V), not {corner.name} ({corner.process}, {corner.temp_c:g} C, "
                        f"{corner.vdd:g} V)")
    return arrays


def _check(arrays, path):
    try:
        vgs, vds, levels = arrays["vgs"], arrays["vds"], arrays["levels"]
        if list(arrays["quantities"]) != list(QUANTITIES):
            raise GmidError(f"{path} is garbled: stored quantities differ")
        for device in DEVICES:
            lengths = arrays[f"lengths.{device}"]
            shape = (lengths.size, len(QUANTITIES), vds.size, vgs.size)
            if lengths.ndim != 1 or arrays[f"data.{device}"].shape != shape:
                raise GmidError(f"{path} is garbled: table of {device} is not {shape}")
        for name in SWITCHES:
            if arrays[f"switch.{name}"].shape != levels.shape:
                raise GmidError(f"{path} is garbled: switch table of {name} is not {levels.shape}")
    except KeyError as error:
        raise GmidError(f"{path} is garbled: no {error.args[0]}") from None
    for key, value in arrays.items():
        if value.dtype.kind == "f" and not np.all(np.isfinite(value)):
            raise GmidError(f"{path} is garbled: non-finite values in {key}")


def table(corner, cache=CACHE, limits=LIMITS):
    if isinstance(corner, str):
        known = {found.name: found for found in corners(limits)}
        if corner not in known:
            raise GmidError(f"unknown corner {corner!r}, {limits} has {', '.join(known)}")
        corner = known[corner]
    path = Path(cache) / f"{corner.name}.npz"
    if not path.exists():
        build(corner, path)
    arrays = _load(path, corner)
    _check(arrays, path)
    return Table(corner, arrays, path)


# lookups

def _match(value, choices, name, unit):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise GmidError(f"{name} must be a finite number, got {value!r}")
    for index, choice in enumerate(choices):
        if abs(choice - value) <= TOLERANCE:
            return index
    raise GmidError(f"{name} {value:g} {unit} is not in the table, which has "
                    f"{', '.join(f'{choice:g}' for choice in choices)} {unit}")


class Table:
    def __init__(self, corner, arrays, path):
        self.corner = corner
        self.path = path
        self.vgs = arrays["vgs"]
        self.vds = tuple(float(value) for value in arrays["vds"])
        self.levels = arrays["levels"]
        self._lengths = {device: tuple(float(value) for value in arrays[f"lengths.{device}"])
                         for device in DEVICES}
        self._data = {device: arrays[f"data.{device}"] for device in DEVICES}
        self._switch = {name: arrays[f"switch.{name}"] for name in SWITCHES}

    def _known(self, device, names):
        name = _device(device)
        if name not in names:
            raise GmidError(f"unknown device {device!r}, the table has {', '.join(names)}")
        return name

    def lengths(self, device):
        return self._lengths[self._known(device, DEVICES)]

    def sweep(self, device, length_um, vds):
        device = self._known(device, DEVICES)
        row = _match(length_um, self._lengths[device], f"{device} length", "um")
        column = _match(vds, self.vds, "Vds", "V")
        values = self._data[device][row, :, column, :]
        return {"vgs": self.vgs.copy(), **{name: values[index].copy() for index, name in enumerate(QUANTITIES)}}

    def _branch(self, device, length_um, vds):
        # Walk from strong inversion toward weak inversion while gm/Id keeps rising. The
        # pfet models have a hump in moderate inversion at some lengths and corners, so
        # there the branch ends below the weak-inversion peak, and we never hand out a
        # bias on the far side of the hump.
        found = self.sweep(device, length_um, vds)
        with np.errstate(divide="ignore", invalid="ignore"):
            ratio = np.where(found["id"] > 0, found["gm"] / found["id"], np.nan)
        breaks = np.nonzero(~(np.diff(ratio) < 0))[0]
        start = int(breaks[-1]) + 1 if breaks.size else 0
        if start >= ratio.size - 1:
            raise GmidError(f"gm/Id of {device} at L = {length_um:g} um, Vds = {vds:g} V "
                            f"does not fall in strong inversion in {self.path}")
        return found, ratio[start:], found["vgs"][start:]

    def gm_id_range(self, device, length_um, vds):
        _, ratio, _ = self._branch(device, length_um, vds)
        return float(ratio[-1]), float(ratio[0])

    def lookup(self, device, length_um, gm_id, vds):
        name = self._known(device, DEVICES)
        found, ratio, vgs_branch = self._branch(name, length_um, vds)
        if isinstance(gm_id, bool) or not isinstance(gm_id, (int, float)) or not math.isfinite(gm_id):
            raise GmidError(f"gm/Id must be a finite number, got {gm_id!r}")
        if not ratio[-1] <= gm_id <= ratio[0]:
            raise GmidError(f"gm/Id {gm_id:g} /V is outside the {ratio[-1]:.3g} to {ratio[0]:.3g} /V "
                            f"of the strong-inversion branch of {name} at L = {length_um:g} um, Vds = {vds:g} V")
        vgs = float(np.interp(gm_id, ratio[::-1], vgs_branch[::-1]))

        def at(quantity):
            return float(np.interp(vgs, found["vgs"], found[quantity]))

        id_per_um = float(np.exp(np.interp(vgs, found["vgs"], np.log(np.maximum(found["id"], 1e-30)))))
        gm_per_um = gm_id * id_per_um
        gds_per_um = at("gds")
        cgg_per_um = at("cgg")
        return Point(device=name, length_um=float(length_um), vds=float(vds), gm_id=float(gm_id), vgs=vgs,
                     id_per_um=id_per_um, gm_per_um=gm_per_um, gds_per_um=gds_per_um,
                     gm_gds=gm_per_um / gds_per_um, vth=at("vth"), vdsat=at("vdsat"),
                     cgg_per_um=cgg_per_um, cgs_per_um=at("cgs"), cgd_per_um=at("cgd"),
                     cdb_per_um=at("cdb"), ft_hz=gm_per_um / (2 * math.pi * cgg_per_um))

    def gm_id_at(self, device, length_um, id_per_um, vds):
        """gm/Id at a current density, on the whole sweep."""
        found = self.sweep(device, length_um, vds)
        if isinstance(id_per_um, bool) or not isinstance(id_per_um, (int, float)) or not id_per_um > 0:
            raise GmidError(f"current density must be a positive number, got {id_per_um!r}")
        current = np.maximum(found["id"], 1e-30)
        if not current[0] <= id_per_um <= current[-1]:
            raise GmidError(f"{id_per_um:.3g} A/um is outside the sweep of {device} at L = {length_um:g} um")
        vgs = float(np.interp(math.log(id_per_um), np.log(current), found["vgs"]))
        return float(np.interp(vgs, found["vgs"], found["gm"]) / id_per_um)

    def switch_resistance(self, device, level_v):
        name = self._known(device, SWITCHES)
        if isinstance(level_v, bool) or not isinstance(level_v, (int, float)) or not math.isfinite(level_v):
            raise GmidError(f"switch level must be a finite number, got {level_v!r}")
        if not -TOLERANCE <= level_v <= self.levels[-1] + TOLERANCE:
            raise GmidError(f"switch level {level_v:g} V is outside 0 to {self.levels[-1]:g} V")
        return float(np.interp(level_v, self.levels, self._switch[name]))

    def switch_length_um(self, device):
        name = self._known(device, SWITCHES)
        return tuple(self._lengths[part][0] for part in TRANSMISSION_GATES.get(name, (name,)))
