"""First-integrator charge transfer: settling time and error when phi2 opens, run by signoff."""

# Run as python3 -m benches.settle from the project root (see benches/mc.py).

import os
import sys

import numpy as np

from ticas import settling, tomlfile
from ticas.ota import decks
from ticas.ota import requirements as needs
from ticas.pdwa import delay, function
from ticas.pdwa import sizing as logic_sizing
from ticas.switches import netlist as switch_netlist

from . import common

LOGIC_SIZES = common.ROOT / "design" / "pdwa_logic.toml"

# The run starts from the operating point of phi1, with every plate sampled, so phi2
# can rise 0.6 ns in, after phi1e and phi1 have fallen in their order.
EDGE_NS = 0.6
DRAWN_NS = settling.PHI2_HIGH_NS

# The deck is the same circuit as drawn until phi2 starts to fall, DRAWN_NS after its
# edge, so the held run also gives the error left when phi2 opens and the drawn run is
# not simulated. On the extracted OTA both runs gave the same figures to 1e-5 % of the
# step at every corner and sign.
RUNS = ("held",)
SIGNS = {"pair": 1, "mirrored": -1}

# Device bypass skips re-evaluating a transistor whose terminals have not moved, which
# most of the switch cell's 800 are after the phi2 edge; a test compares it with a run without.
OPTIONS = "bypass=1"


def requirements():
    return needs.read(common.MODULATOR, common.UNITCAP, common.LOOP, common.ROOT / "signoff" / "ticas.limits.toml")


def codes(requirements_, sign):
    pair = requirements_.pair
    if sign > 0:
        return pair.previous_code, pair.new_code
    return requirements_.units - pair.previous_code, requirements_.units - pair.new_code


def ramp(edge):
    """Start and end of a sel's replayed edge, in ns of the deck: a straight ramp through
    the measured middle, 0% to 100% in the measured 10% to 90% over 0.8."""
    middle = EDGE_NS + decks.CLOCK_RISE_NS / 2 + edge.middle_ns
    length = edge.transition_ns / (1 - 2 * delay.BAND)
    return middle - length / 2, middle + length / 2


def values(requirements_, sign, edges):
    """Parameters of one sign of the pair: input sample, the selection bits before and
    after, and when each bit moves, on the rising or the falling sel edge."""
    previous, new = codes(requirements_, sign)
    found = {"vin": sign * requirements_.pair.input_v}
    for index in range(requirements_.units):
        before, after = int(index < previous), int(index < new)
        found[f"old{index}"] = before
        found[f"new{index}"] = after
        found[f"start{index}"], found[f"end{index}"] = ramp(edges[after >= before])
    return found


def deck(header, netlist, design, requirements_, edges, signs=SIGNS, runs=RUNS, options=OPTIONS):
    units = requirements_.units
    refp, refn = requirements_.references_v
    width, length = requirements_.unit_w_um, requirements_.unit_l_um
    cint = round(units / requirements_.a1)
    lines = ["* first-integrator charge transfer",
             f'.include "{header}"',
             f'.include "{netlist}"',
             f".param vicm={design['input_cm_v']:g} ibias_a={design['ibias_ua'] * 1e-6:g} hold={DRAWN_NS:g}"]
    lines += [f".param {name}={value:g}" for name, value in values(requirements_, 1, edges).items()]
    lines += [f"Vdd {decks.SUPPLY} 0 {{vdd}}",
              "Vcm vcm 0 0.81",
              "Vtop vtop 0 {vicm}",
              f"Vrefp refp 0 {refp:g}",
              f"Vrefn refn 0 {refn:g}",
              f"Ibias {decks.SUPPLY} ibias {{ibias_a}}",
              f"Vinp vinp 0 {{{needs.OUTPUT_CM_V:g}+vin/2}}",
              f"Vinn vinn 0 {{{needs.OUTPUT_CM_V:g}-vin/2}}"]

    # the selection moves from the previous code to the new one on the logic's measured edges
    for index in range(units):
        lines.append(f"Vsel{index} sel[{index}] 0 pwl(0 {{vdd*old{index}}} {{start{index}*1e-9}} "
                     f"{{vdd*old{index}}} {{end{index}*1e-9}} {{vdd*new{index}}})")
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
              f"XCnextp outp 0 {decks.UNIT} w={width:g} l={length:g} m={requirements_.next_units}",
              f"XCnextn outn 0 {decks.UNIT} w={width:g} l={length:g} m={requirements_.next_units}",
              ".ic v(sump)={vicm} v(sumn)={vicm} v(outp)=0.81 v(outn)=0.81",
              settling.OPTIONS,
              f".options {options}"]

    # four runs in one process: each sign with phi2 as drawn and held
    control = [".control"] + settling.WRDATA.splitlines()
    holds = {"drawn": DRAWN_NS, "held": settling.HELD_NS + 1}
    for name, sign in signs.items():
        control += [f"alterparam {key}={value:g}" for key, value in values(requirements_, sign, edges).items()]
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
    """The sel edges of the selection logic at the corner, then the charge transfer on them."""
    header, netlist, folder, vdd, load_ff = common.logic_inputs(environment, LOGIC_SIZES)
    edges = delay.sel_edges(header, netlist, folder / "sel_edges", vdd, load_ff)
    design = tomlfile.read(common.OTA)
    requirements_ = requirements()
    for name in SIGNS:
        for run in ("drawn", "held"):
            (folder / f"{name}_{run}.txt").unlink(missing_ok=True)
    common.ngspice.run(deck(header, netlist, design, requirements_, edges), folder, "settle.sp")

    figures = {}
    for name, sign in SIGNS.items():
        result, step = measure_sign(folder, name)
        previous, new = codes(requirements_, sign)
        figures[name] = {"settle_ns": result.settle_ns, "error_end_pct": result.error_end_pct,
                         "step_v": step, "previous_code": previous, "new_code": new}
    return figures, edges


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
        figures, edges = measure(os.environ)
        largest = worst(figures)
    except (common.ERRORS + (settling.SettlingError, needs.RequirementError, delay.DelayError,
                             function.FunctionError, logic_sizing.SizingError)) as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    for rising, edge in edges.items():
        print(f"sel {'rising' if rising else 'falling'}: {edge.net} last, half the supply {edge.middle_ns:.4f} ns "
              f"after the phi2 edge, 10% to 90% in {edge.transition_ns:.4f} ns")
    print("sign previous_code new_code step_v settle_ns error_end_pct")
    for name, found in figures.items():
        print(f"{name} {found['previous_code']} {found['new_code']} {found['step_v']:.5f} "
              f"{found['settle_ns']:.4f} {found['error_end_pct']:.5f}")
    print(f"previous_code = {figures['pair']['previous_code']}")
    print(f"new_code = {figures['pair']['new_code']}")
    print(f"t_sel_rise_ns = {edges[True].middle_ns:.4f}")
    print(f"t_sel_fall_ns = {edges[False].middle_ns:.4f}")
    for key, value in largest.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
