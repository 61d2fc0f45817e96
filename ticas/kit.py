"""Process facts read from the kit under $PDK_ROOT at run time."""

import os
import re
from dataclasses import dataclass
from pathlib import Path


class KitError(Exception):
    pass


@dataclass(frozen=True)
class MimParameters:
    density_f_um2: float      # sw_cap_mim_ca, F per um2
    edge_um: float            # sw_cap_mim_dw, added to w and l
    matching_um: float        # sw_mm_cmim, relative sigma times sqrt(um2)
    source: str


def kit_root(kit):
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise KitError("PDK_ROOT is not set")
    root = Path(base) / kit
    if not (root / "libs.tech").is_dir():
        raise KitError(f"kit {kit!r} is not installed under {base}")
    return root


def _read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise KitError(f"cannot read {path}: {error.strerror}") from None


def _nominal_param(text, name, path):
    # The kit writes corner parameters as {nominal+corner_factor*delta} + mismatch terms.
    match = re.search(
        rf"^\s*\.param\s+{name}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}}",
        text, re.MULTILINE)
    if not match:
        raise KitError(f"{name} not found or not parsed in {path}")
    return float(match.group(1)) + float(match.group(2))


def mim_parameters(kit="sky130A", corner="nom"):
    if corner not in ("nom", "high", "low"):
        raise KitError(f"unknown capacitor corner {corner!r}")
    continuous = kit_root(kit) / "libs.tech" / "combined" / "continuous"
    corner_file = continuous / f"parameters_cap_{corner}.spice"
    global_file = continuous / "models_global.spice"
    corner_text = _read(corner_file)
    global_text = _read(global_file)

    density = _nominal_param(corner_text, "sw_cap_mim_ca", corner_file)
    edge_m = _nominal_param(corner_text, "sw_cap_mim_dw", corner_file)
    match = re.search(r"^\+?\s*sw_mm_cmim\s*=\s*([-+0-9.eE]+)", global_text, re.MULTILINE)
    if not match:
        raise KitError(f"sw_mm_cmim not found or not parsed in {global_file}")
    matching = float(match.group(1))

    if not (0 < density < 1e-13 and 0 <= edge_m < 1e-6 and 0 < matching < 0.1):
        raise KitError(f"MIM parameters out of range in {continuous}: "
                       f"ca={density}, dw={edge_m}, mm={matching}")
    return MimParameters(density, edge_m * 1e6, matching, str(continuous))


def layers(kit="sky130A"):
    path = kit_root(kit) / "libs.tech" / "klayout" / "tech" / f"{kit}.lyp"
    found = {}
    for name, purpose, layer, datatype in re.findall(
            r"<name>\s*(\w+)\.(\w+)\s*-\s*(\d+)/(\d+)\s*</name>", _read(path)):
        found.setdefault((name, purpose), (int(layer), int(datatype)))
    if not found:
        raise KitError(f"no layers parsed from {path}")
    return found
