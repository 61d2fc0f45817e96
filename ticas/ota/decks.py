"""Test circuits around the OTA, shared by the sizing search and the benches."""

from .. import settling
from ..switches import sizing as switch_sizing
from . import requirements as needs

# The DC loop closes through 1e12 ohm into 1 F, so at the 100 Hz read-out the loop is open
# by fifteen decades while the operating point is the closed loop's (no offset times gain).
DC_LOOP_OHM = 1e12
READ_HZ = 100

UNIT = "sky130_fd_pr__cap_mim_m3_1"

# The supply node is not called vdd. Where a deck also holds .param vdd, as signoff's
# header does, ngspice (ngbehavior=hsa) left the switch cell's logic outputs at about
# 1.1 V at ss -40 C with a node of that name, and gave the right levels once it was renamed.
SUPPLY = "supply"


def gain_circuit():
    """Open-loop differential gain of the OTA instance Xota."""
    return [f"* Xota: DC loop closed through {DC_LOOP_OHM:g} ohm, AC loop open",
            "Vcm vcm 0 0.81",
            f"Ibias {SUPPLY} ibias {{ibias_a}}",
            "Vicm icm 0 {vicm}",
            "Ediff diff 0 outp outn 1",
            f"Rdc diff dc {DC_LOOP_OHM:g}",
            "Cdc dc 0 1",
            "Voffset offset 0 0",
            "Vstim stim 0 0 ac 1",
            "Einp inp icm vol='-0.5*v(dc)+0.5*v(stim)+v(offset)'",
            "Einn inn icm vol='0.5*v(dc)-0.5*v(stim)'",
            f"Xota inp inn outp outn vcm ibias {SUPPLY} 0 ota",
            "Cloadp outp 0 {load}",
            "Cloadn outn 0 {load}"]


# The gain is read as the in-phase part of the output over the stimulus, so an OTA of the
# wrong sense reads negative. At the read-out the phase is under a milliradian.
SIGNED_GAIN = "real((v(outp) - v(outn))/v(stim))"


def gain_measures():
    return ["let gain = abs(v(outp) - v(outn))",
            f"let signed_gain = {SIGNED_GAIN}",
            f"meas ac gain_vv find signed_gain at={READ_HZ}",
            "meas ac ugf_hz when gain=1 fall=1",
            "let phase = 180/pi*cph(v(outp) - v(outn))",
            "meas ac phase_deg find phase when gain=1 fall=1"]


CLOCK_RISE_NS = 0.05


def clocks(edge_ns, hold_ns):
    """phi1e, phi1 and phi2 with their complements, phi2 rising at edge_ns.

    hold_ns may be the name of a .param, so that one deck runs phi2 as drawn and held.
    """
    rise = CLOCK_RISE_NS
    phi1_fall = edge_ns - 0.3
    phi1e_fall = phi1_fall - 0.2

    def at(time, held=False):
        if not held:
            return f"{time:.4g}n"
        if isinstance(hold_ns, str):
            return f"{{({time:g}+{hold_ns})*1e-9}}"
        return f"{time + hold_ns:.4g}n"

    def pulse(name, points):
        high = " ".join(f"{at(time, held)} {{vdd*{level}}}" for time, held, level in points)
        low = " ".join(f"{at(time, held)} {{vdd*{1 - level}}}" for time, held, level in points)
        return [f"V{name} {name} 0 pwl(0 {{vdd*{points[0][2]}}} {high})",
                f"V{name}b {name}b 0 pwl(0 {{vdd*{1 - points[0][2]}}} {low})"]

    return (pulse("phi1e", [(phi1e_fall, False, 1), (phi1e_fall + rise, False, 0)])
            + pulse("phi1", [(phi1_fall, False, 1), (phi1_fall + rise, False, 0)])
            + pulse("phi2", [(edge_ns, False, 0), (edge_ns + rise, False, 1), (edge_ns, True, 1),
                             (edge_ns + rise, True, 0)]))


# The extracted array's unit weighs 106.8 fF against the MIM model's 102.2 fF at tt (the
# DAC array's datasheet), mostly met4 over met3 at the top-plate patch.
ARRAY_WIRING = 1.045

# The switch cell's gates reach the reference switches about 0.1 ns after a phi2 edge at
# ss -40 C (its test holds them under 0.15 ns).
LOGIC_NS = 0.1


def reference_ohm(table, switches):
    """Larger of a unit's two reference switches at its level, for the lumped decks."""
    refp, refn = switches["refp"], switches["refn"]
    return max(table.switch_resistance(refp["device"], switch_sizing.REFP_V) / refp["w_um"],
               table.switch_resistance(refn["device"], switch_sizing.REFN_V) / refn["w_um"])


def plate_groups(requirements, code):
    """Units of each side that go to each reference: the P side sends the code's units to
    refp and the rest to refn, the N side the other way round."""
    units = requirements.units
    return {("p", "refp"): code, ("p", "refn"): units - code,
            ("n", "refp"): units - code, ("n", "refn"): code}


def search_settle_circuit(requirements, switches, bottom_ff, edge_ns, hold_ns):
    """Lumped charge transfer for the search: the MIM arrays, real top-plate switches, and
    the bottom plates in four groups, each through its reference switches.

    The plates that go up and those that go down move through different devices and gate
    edges, and the difference kicks the summing node at the phi2 edge, so each group has
    its own switch of the switch cell's size times its units. Each gate moves LOGIC_NS
    after the phi2 edge, and the plates start at the input sample.
    """
    step = requirements.step
    references = dict(zip(("refp", "refn"), requirements.references_v))
    sample = {"p": needs.OUTPUT_CM_V + step.input_v / 2, "n": needs.OUTPUT_CM_V - step.input_v / 2}
    start = edge_ns + LOGIC_NS
    rise = CLOCK_RISE_NS

    units = requirements.units
    width, length = requirements.unit_w_um, requirements.unit_l_um
    lines = ["* lumped charge transfer",
             f"Vdd {SUPPLY} 0 {{vdd}}",
             "Vcm vcm 0 0.81",
             f"Ibias {SUPPLY} ibias {{ibias_a}}",
             "Vtop vtop 0 {vicm}",
             f"Vrefp refp 0 {references['refp']:g}",
             f"Vrefn refn 0 {references['refn']:g}",
             f"Vgaterefp gaterefp 0 pwl(0 {{vdd}} {start:.4g}n {{vdd}} {start + rise:.4g}n 0)",
             f"Vgaterefn gaterefn 0 pwl(0 0 {start:.4g}n 0 {start + rise:.4g}n {{vdd}})"]

    # plate groups
    initial = []
    for (side, reference), count in plate_groups(requirements, step.code).items():
        if count == 0:
            continue
        switch = switches[reference]
        model = "sky130_fd_pr__" + switch["device"]
        body = "0" if "nfet" in model else SUPPLY
        bottom = f"bot{side}{reference}"
        lines += [f"XCs{side}{reference} top{side} {bottom} {UNIT} w={width:g} l={length:g} m={count}",
                  f"XCwire{side}{reference} top{side} {bottom} {UNIT} w={width:g} l={length:g} "
                  f"m={count * (ARRAY_WIRING - 1):.4g}",
                  f"Cbottom{side}{reference} {bottom} 0 {count * bottom_ff:.6g}f",
                  f"Xswitch{side}{reference} {bottom} gate{reference} {reference} {body} {model} "
                  f"w={switch['w_um'] * count:g} l={switch['l_um'][0]:g} nf={switch['nf'] * count}"]
        initial.append(f"v({bottom})={sample[side]:.6g}")

    reset, summing = switches["reset"], switches["sum"]
    model = "sky130_fd_pr__" + summing["device"]
    body = "0" if "nfet" in model else SUPPLY
    gate = ("phi1e", "phi2") if "nfet" in model else ("phi1eb", "phi2b")
    for side in "pn":
        lines += [f"Xreset{side} top{side} {gate[0]} vtop {body} {model} w={reset['w_um']:g} "
                  f"l={reset['l_um'][0]:g} nf={reset['nf']}",
                  f"Xsum{side} top{side} {gate[1]} sum{side} {body} {model} w={{w_sum}} "
                  f"l={summing['l_um'][0]:g} nf={{nf_sum}}"]
    cint_units = round(units / requirements.a1)
    lines += [f"XCintp outn sump {UNIT} w={width:g} l={length:g} m={cint_units}",
              f"XCintn outp sumn {UNIT} w={width:g} l={length:g} m={cint_units}",
              f"XCnextp outp 0 {UNIT} w={width:g} l={length:g} m={requirements.next_units:.6g}",
              f"XCnextn outn 0 {UNIT} w={width:g} l={length:g} m={requirements.next_units:.6g}",
              f"Xota sump sumn outp outn vcm ibias {SUPPLY} 0 ota",
              ".ic v(sump)={vicm} v(sumn)={vicm} v(outp)=0.81 v(outn)=0.81 v(topp)={vicm} v(topn)={vicm} "
              + " ".join(initial)]
    lines += clocks(edge_ns, hold_ns)
    return lines


def settle_control(edge_ns, held_ns, max_step_ps, file="held.txt"):
    stop = edge_ns + held_ns + 0.05
    return ([f"tran 1p {stop:g}n 0 {max_step_ps:g}p"] + settling.WRDATA.splitlines()
            + [f"wrdata {file} v(outp,outn)"])


def ota_ac_deck(design, requirements, source):
    """The ota_ac bench: gain with the DC loop closed, supply power, unity-gain frequency and phase."""
    _, load_ff = needs.feedback(requirements, "high", 0.0, 0.0, 0.0)
    lines = [f"* OTA open-loop gain and power, written by ticas bench ota_ac from {source}",
             f".param vicm={design['input_cm_v']:g} ibias_a={design['ibias_ua'] * 1e-6:g} load={load_ff * 1e-15:.4g}",
             f"Vdd {SUPPLY} 0 {{vdd}}"]
    lines += gain_circuit()
    lines += [".control",
              "op",
              f"let power_mw = -i(vdd)*v({SUPPLY})*1000",
              "print power_mw",
              "ac dec 20 10 10g"]
    lines += gain_measures()
    lines += ["let ugf_mhz = ugf_hz/1e6",
              "let phase_margin_deg = 180 + phase_deg",
              "print ugf_mhz phase_margin_deg",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"
