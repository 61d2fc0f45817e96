"""First-integrator charge transfer: settling time and error when phi2 opens, run by signoff."""

# Run as python3 -m benches.settle from the project root (see benches/mc.py).

import os
import sys

import numpy as np

from ticas import selection, settling, tomlfile
from ticas.ota import decks
from ticas.ota import requirements as needs
from ticas.switches import netlist as switch_netlist

from . import common

# The run starts from the operating point of phi1, with every plate sampled, so phi2
# can rise 0.6 ns in, after phi1e and phi1 have fallen in their order.
EDGE_NS = 0.6
DRAWN_NS = settling.PHI2_HIGH_NS

# The deck is the same circuit as drawn until phi2 starts to fall, DRAWN_NS after its
# edge, so the held run also gives the error left when phi2 opens and the drawn run is
# not simulated. On the extracted OTA both runs gave the same figures to 1e-5 % of the
# step at every corner and sign.
RUNS = ("held",)
SIGNS = {"step": 1, "mirrored": -1}

# Device bypass skips re-evaluating a transistor whose terminals have not moved, which
# most of the switch cell's 800 are after the phi2 edge; a test compares it with a run without.
OPTIONS = "bypass=1"


def requirements():
    return needs.read(common.MODULATOR, common.UNITCAP, common.LOOP, common.ROOT / "signoff" / "ticas.limits.toml")


def codes(requirements_, sign):
    """Code and Pseudo DWA pointer of one sign of the step. The mirror selects every unit
    that the step leaves out, which is the complementary code from where the step's run ends."""
    step = requirements_.step
    if sign > 0:
        return step.code, step.pointer
    return requirements_.units - step.code, selection.ones_complement_add(step.pointer, step.code)


def selected(requirements_, sign):
    """The sel bits of one sign, rotated by the pointer as the selection logic rotates them."""
    code, pointer = codes(requirements_, sign)
    return [int(bit) for bit in selection.rotate(code, pointer)]


def values(requirements_, sign):
    """Parameters of one sign: the input sample and the selection, in place before phi2."""
    found = {"vin": sign * requirements_.step.input_v}
    for index, bit in enumerate(selected(requirements_, sign)):
        found[f"sel{index}"] = bit
    return found


def deck(header, netlist, design, requirements_, signs=SIGNS, runs=RUNS, options=OPTIONS):
    units = requirements_.units
    refp, refn = requirements_.references_v
    width, length = requirements_.unit_w_um, requirements_.unit_l_um
    cint = round(units / requirements_.a1)
    lines = ["* first-integrator charge transfer",
             f'.include "{header}"',
             f'.include "{netlist}"',
             f".param vicm={design['input_cm_v']:g} ibias_a={design['ibias_ua'] * 1e-6:g} hold={DRAWN_NS:g}"]
    lines += [f".param {name}={value:g}" for name, value in values(requirements_, 1).items()]
    lines += [f"Vdd {decks.SUPPLY} 0 {{vdd}}",
              "Vcm vcm 0 0.81",
              "Vtop vtop 0 {vicm}",
              f"Vrefp refp 0 {refp:g}",
              f"Vrefn refn 0 {refn:g}",
              f"Ibias {decks.SUPPLY} ibias {{ibias_a}}",
              f"Vinp vinp 0 {{{needs.OUTPUT_CM_V:g}+vin/2}}",
              f"Vinn vinn 0 {{{needs.OUTPUT_CM_V:g}-vin/2}}"]

    # the selection latch, open in phi1, holds the code's selection from before the phi2 edge
    lines += [f"Vsel{index} sel[{index}] 0 {{vdd*sel{index}}}" for index in range(units)]
    lines += decks.clocks(EDGE_NS, "hold")

    bottoms = [f"bot{side}[{index}]" for side in "pn" for index in range(units)]
    ports = {"vinp": "vinp", "vinn": "vinn", "refp": "refp", "refn": "refn", "vcm": "vtop",
             "topp": "topp", "topn": "topn", "sump": "sump", "sumn": "sumn", "vdd": decks.SUPPLY, "vss": "0"}
    connections = [ports.get(port, port) for port in switch_netlist.ports(units)]
    lines += ["Xswitches " + " ".join(connections) + " switches",
              "Xarray topp topn " + " ".join(bottoms) + " 0 dac_array",
              f"Xota sump sumn outp outn vcm ibias {decks.SUPPLY} 0 ota",
              f"XCintp sump outn {decks.UNIT} w={width:g} l={length:g} m={cint}",
              f"XCintn sumn outp {decks.UNIT} w={width:g} l={length:g} m={cint}",
              f"XCnextp outp 0 {decks.UNIT} w={width:g} l={length:g} m={requirements_.next_units:.6g}",
              f"XCnextn outn 0 {decks.UNIT} w={width:g} l={length:g} m={requirements_.next_units:.6g}",
              ".ic v(sump)={vicm} v(sumn)={vicm} v(outp)=0.81 v(outn)=0.81",
              settling.OPTIONS,
              f".options {options}"]

    # the runs of each sign in one process
    control = [".control"] + settling.WRDATA.splitlines()
    holds = {"drawn": DRAWN_NS, "held": settling.HELD_NS + 1}
    for name, sign in signs.items():
        control += [f"alterparam {key}={value:g}" for key, value in values(requirements_, sign).items()]
        for run in runs:
            hold = holds[run]
            stop = EDGE_NS + (DRAWN_NS + 0.1 if run == "drawn" else settling.HELD_NS + 0.05)
            control += [f"alterparam hold={hold:g}", "reset", settling.tran(stop),
                        f"wrdata {name}_{run}.txt v(outp,outn)", "destroy all"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def measure_sign(folder, name, runs=RUNS):
    held_time, held = settling.read_waveform(folder / f"{name}_held.txt")
    drawn_time, drawn = settling.read_waveform(folder / f"{name}_drawn.txt") if "drawn" in runs else (held_time, held)
    before = float(np.interp(EDGE_NS - 0.05, held_time, held))
    settled = float(np.interp(EDGE_NS + settling.HELD_NS, held_time, held))
    return settling.measure(drawn_time, drawn, held_time, held, EDGE_NS, settled - before), settled - before


def measure(environment):
    """The charge transfer of both signs of the step at the corner."""
    header, netlist, folder = common.settings(environment)
    design = tomlfile.read(common.OTA)
    requirements_ = requirements()
    for name in SIGNS:
        for run in ("drawn", "held"):
            (folder / f"{name}_{run}.txt").unlink(missing_ok=True)
    common.ngspice.run(deck(header, netlist, design, requirements_), folder, "settle.sp")

    figures = {}
    for name, sign in SIGNS.items():
        result, step = measure_sign(folder, name)
        code, pointer = codes(requirements_, sign)
        figures[name] = {"settle_ns": result.settle_ns, "error_end_pct": result.error_end_pct,
                         "step_v": step, "code": code, "pointer": pointer}
    return figures


def worst(figures):
    """The larger settling time and window error over both signs of the step."""
    found = {}
    for key in ("settle_ns", "error_end_pct"):
        values = [entry[key] for entry in figures.values()]
        if len(values) != len(SIGNS) or not all(np.isfinite(values)):
            raise settling.SettlingError(f"{key} is missing or not finite for a sign: {values}")
        found[key] = max(values)
    return found


def main():
    try:
        figures = measure(os.environ)
        largest = worst(figures)
    except (common.ERRORS + (settling.SettlingError, needs.RequirementError)) as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    print("sign code pointer step_v settle_ns error_end_pct")
    for name, found in figures.items():
        print(f"{name} {found['code']} {found['pointer']} {found['step_v']:.5f} "
              f"{found['settle_ns']:.4f} {found['error_end_pct']:.5f}")
    print(f"code = {figures['step']['code']}")
    print(f"pointer = {figures['step']['pointer']}")
    for key, value in largest.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
