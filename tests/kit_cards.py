"""The kit's transistor model cards, read for hand figures in the tests."""

import re
from pathlib import Path

from ticas import gmid, kit

FOLDER = Path("libs.tech") / "combined" / "continuous"
MODEL_SWITCHES = {"corner_factor": 1.0, "MC_MM_SWITCH": 0.0, "MC_PR_SWITCH": 0.0,
                  "process_mc_factor": 0.0, "mismatch_factor": 0.0}


def kit_text(name):
    return (kit.kit_root(gmid.KIT) / FOLDER / name).read_text()


def evaluate(expression, known, pending):
    names = set(re.findall(r"(?<![\w.])[A-Za-z_]\w*", expression))
    for name in names - set(known):
        known[name] = evaluate(pending[name], known, pending)
    return float(eval(expression, {"__builtins__": {}}, {name: known[name] for name in names}))


def kit_parameters(process):
    pending = {}
    for name in (f"parameters_fet_{process}.spice", "models_global.spice"):
        for line in kit_text(name).splitlines():
            if line.startswith((".param", "+")):
                for key, braced, plain in re.findall(r"(\w+)\s*=\s*(?:\{([^}]*)\}|([-+0-9.eE]+))", line):
                    pending[key] = braced or plain
    return pending


def model_card(device, length_um, width_um, process):
    """The bin's parameters, evaluated when asked for."""
    text = kit_text("models_fet.spice")
    model = re.search(rf"^M{gmid.PREFIX}{device}\s+d g s b (\w+)", text, re.MULTILINE).group(1)
    pending = kit_parameters(process)
    known = dict(MODEL_SWITCHES)
    for match in re.finditer(rf"^\.model\s+{model}\.\d+\s+\w+\s*\n((?:\+.*\n)*)", text, re.MULTILINE):
        card = {key.lower(): value.strip("{}")
                for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[-+0-9.eE]+)", match.group(1))}

        def value(key, *default):
            if key not in card and default:
                return default[0]
            return evaluate(card[key], known, pending)

        if (value("lmin") <= length_um * 1e-6 * (1 + 1e-9) < value("lmax")
                and value("wmin") <= width_um * 1e-6 * (1 + 1e-9) < value("wmax")):
            return value
    raise AssertionError(f"no bin of {model} at L = {length_um} um, W = {width_um} um")
