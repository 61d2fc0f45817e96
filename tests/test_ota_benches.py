import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import common, settle
from ticas import ngspice, tomlfile
from ticas.ota import decks

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "ota.spice"


@pytest.fixture(scope="module")
def design():
    return tomlfile.read(ROOT / "design" / "ota.toml")


def gain_deck(design, offsets):
    lines = [ngspice.model_header("tt"), ".param vdd=1.62", CELL.read_text(),
             f".param vicm={design['input_cm_v']:g} ibias_a={design['ibias_ua'] * 1e-6:g} load=2p",
             f"Vdd {decks.SUPPLY} 0 {{vdd}}"] + decks.gain_circuit() + [".control"]
    for offset in offsets:
        lines += [f"alter voffset dc={offset:g}", "ac lin 1 100 100", f"let gain = {decks.SIGNED_GAIN}",
                  f"echo offset {offset:g} gain $&gain", "destroy all"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def test_an_input_offset_barely_moves_the_gain(tmp_path, design):
    # With the DC loop closed, a 5 mV offset is held at the input and does not
    # push the outputs into a rail, so the gain moves by far less than 5%.
    log = ngspice.run(gain_deck(design, (0, 0.005, -0.005)), tmp_path)
    found = {float(offset): float(gain) for offset, gain in re.findall(r"^offset (\S+) gain (\S+)", log, re.M)}
    assert len(found) == 3
    for offset in (0.005, -0.005):
        assert abs(found[offset] / found[0] - 1) < 0.05


def test_ota_ac_deck_agrees_with_the_sizing_at_tt(tmp_path, design):
    deck = (ROOT / "benches" / "ota_ac.sp").read_text().splitlines()
    text = "\n".join([deck[0], ngspice.model_header("tt"), ".param vdd=1.62", CELL.read_text()] + deck[1:])
    log = ngspice.run(text + "\n", tmp_path)
    found = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.M)}
    predicted = design["predicted"]["tt"]
    assert found["gain_vv"] == pytest.approx(predicted["gain_vv"], rel=0.05)
    assert found["power_mw"] == pytest.approx(predicted["power_mw"], rel=0.01)


# gain read-out

def behavioural_ota(gain, offset_v):
    """Fully differential amplifier of known gain and input offset, limited at 0.8 V differential."""
    return "\n".join([
        ".subckt ota inp inn outp outn vcm ibias vdd vss",
        "Rbias ibias vss 10k",
        f"Edrivep drivep vcm vol='0.4*tanh({gain:g}*(v(inp)-v(inn)+{offset_v:g})/0.8)'",
        f"Edriven driven vcm vol='-0.4*tanh({gain:g}*(v(inp)-v(inn)+{offset_v:g})/0.8)'",
        "Routp drivep outp 10k",
        "Routn driven outn 10k",
        ".ends"])


# The inverted amplifier has no offset: its DC loop is positive feedback, and with an
# offset it latches at the limit, where it reads no gain at all.
AMPLIFIERS = [(500, 0.0), (500, 0.01), (500, -0.01), (-500, 0.0)]


@pytest.mark.parametrize("gain, offset_v", AMPLIFIERS)
def test_ota_ac_deck_reads_a_known_gain_with_its_sense(tmp_path, gain, offset_v):
    deck = (ROOT / "benches" / "ota_ac.sp").read_text().splitlines()
    text = "\n".join([deck[0], ".param vdd=1.62", behavioural_ota(gain, offset_v)] + deck[1:])
    log = ngspice.run(text + "\n", tmp_path)
    found = re.findall(r"^gain_vv\s*=\s*(\S+)", log, re.M)
    assert len(found) == 1
    assert float(found[0]) == pytest.approx(gain, rel=0.01)


@pytest.mark.parametrize("gain, offset_v", AMPLIFIERS)
def test_weights_gain_lines_read_a_known_gain_or_refuse_its_sense(tmp_path, gain, offset_v):
    circuit, control = common.gain_lines()
    text = "\n".join(["* gain read-out", ".param vdd=1.62", behavioural_ota(gain, offset_v)] + circuit
                     + [".control"] + control + [".endc", ".end"])
    log = ngspice.run(text + "\n", tmp_path)
    if gain > 0:
        assert common.parse_gain(log) == pytest.approx(gain, rel=0.01)
    else:
        with pytest.raises(common.BenchError, match="above 1"):
            common.parse_gain(log)


@pytest.mark.parametrize("log, message", [
    ("nothing here\n", "found 0"),
    ("gain_vv = 300\ngain_vv = 301\n", "found 2"),
    ("gain_vv = many\n", "unparsed"),
    ("gain_vv = nan\n", "not a finite"),
    ("gain_vv = 0.5\n", "above 1"),
    ("gain_vv = 1\n", "above 1"),
    ("gain_vv = -488.1\n", "above 1"),
])
def test_gain_line_refused(log, message):
    with pytest.raises(common.BenchError, match=message):
        common.parse_gain(log)


@pytest.mark.parametrize("text, gain", [("x\n  gain_vv = 3.125e+02\n", 312.5), ("gain_vv = 1.001\n", 1.001)])
def test_gain_line_read(text, gain):
    assert common.parse_gain(text) == gain


# settling bench

def test_both_signs_drive_mirrored_selections_and_input():
    requirements = settle.requirements()
    step = settle.values(requirements, 1)
    mirrored = settle.values(requirements, -1)
    assert step["vin"] == pytest.approx(-mirrored["vin"])
    assert sum(step[f"sel{index}"] for index in range(31)) == requirements.step.code
    # the mirror moves every bottom plate to the other reference
    assert all(step[f"sel{index}"] + mirrored[f"sel{index}"] == 1 for index in range(31))


@pytest.mark.parametrize("order", [("step", "mirrored"), ("mirrored", "step")])
def test_worst_sign_is_taken_in_both_orders(order):
    entries = {order[0]: {"settle_ns": 6.0, "error_end_pct": 0.02},
               order[1]: {"settle_ns": 6.5, "error_end_pct": 0.01}}
    assert settle.worst(entries) == {"settle_ns": 6.5, "error_end_pct": 0.02}


@pytest.mark.parametrize("entries", [
    {"step": {"settle_ns": 6.0, "error_end_pct": 0.02}},
    {"step": {"settle_ns": float("nan"), "error_end_pct": 0.02}, "mirrored": {"settle_ns": 6.0, "error_end_pct": 0.01}},
])
def test_worst_sign_refuses_a_missing_or_nan_figure(entries):
    with pytest.raises(settle.settling.SettlingError):
        settle.worst(entries)


def test_settle_bench_without_its_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "benches.settle"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr


def test_device_bypass_leaves_the_waveform_unchanged(tmp_path, design):
    # The settling bench lets ngspice skip transistors whose terminals did not move.
    # Where the figures are read, from 5 ns after the phi2 edge until it opens, the output
    # with and without it agrees to a fiftieth of the band.
    header = tmp_path / "header.spice"
    header.write_text(ngspice.model_header("tt") + ".param vdd=1.62\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "cells" / name).read_text()
                               for name in ("dac_array.spice", "ota.spice", "switches.spice")))
    requirements = settle.requirements()
    waves = {}
    for name, options in (("bypass", "bypass=1"), ("full", "bypass=0")):
        folder = tmp_path / name
        ngspice.run(settle.deck(header, netlist, design, requirements, signs={"step": 1}, runs=("drawn",),
                                options=options), folder, "settle.sp")
        waves[name] = settle.settling.read_waveform(folder / "step_drawn.txt")
    time = np.linspace(settle.EDGE_NS + 5, settle.EDGE_NS + settle.DRAWN_NS, 500)
    bypass = np.interp(time, *waves["bypass"])
    full = np.interp(time, *waves["full"])
    band = settle.settling.BAND * abs(requirements.step.step_v)
    assert np.max(np.abs(bypass - full)) < band / 50


def test_switch_logic_reaches_the_rails_in_the_settling_deck_at_ss_cold(tmp_path, design):
    # signoff's header defines .param vdd. With a supply node of that name ngspice left the
    # gates of the reference switches near 1.1 V at ss -40 C; the deck's supply node avoids it.
    header = tmp_path / "header.spice"
    header.write_text(ngspice.model_header("ss", temp=-40, res="high", cap="high") + ".param vdd=1.62\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "cells" / name).read_text()
                               for name in ("dac_array.spice", "ota.spice", "switches.spice")))
    requirements = settle.requirements()
    text = settle.deck(header, netlist, design, requirements, signs={"step": 1}, runs=())
    selected = settle.selected(requirements, 1)
    first = selected.index(1)
    probes = {f"xswitches.selb_{index}": 1.62 * (1 - selected[index]) for index in (0, first - 1, first, 30)}
    probes.update({f"xswitches.gate_refp_p_{index}": 1.62 for index in (0, 30)})
    text = text.replace(".endc", "op\nprint " + " ".join(f"v({node})" for node in probes) + "\n.endc")
    log = ngspice.run(text, tmp_path / "run", "settle.sp")
    for node, level in probes.items():
        found = re.search(rf"^v\({re.escape(node)}\)\s*=\s*(\S+)", log, re.M)
        assert found, node
        assert float(found.group(1)) == pytest.approx(level, abs=1e-3), node


def test_common_mode_feedback_settles_at_ss_hot(tmp_path, design):
    # The integrator's top plates kick the inputs' common mode at every phase edge. A
    # 30 mV common-mode step at the inputs, with Cs and Cint around the OTA, must leave
    # the output common mode within 1 mV of its final value 10 ns later.
    header = ngspice.model_header("ss", temp=125, res="high", cap="high")
    lines = [header, ".param vdd=1.62", CELL.read_text(),
             f".param vicm={design['input_cm_v']:g} ibias_a={design['ibias_ua'] * 1e-6:g}",
             f"Vdd {decks.SUPPLY} 0 {{vdd}}", "Vcm vcm 0 0.81", f"Ibias {decks.SUPPLY} ibias {{ibias_a}}",
             "Vicm icm 0 pwl(0 {vicm} 5n {vicm} 5.05n {vicm+0.03})",
             "Csp inp icm 3.2p", "Csn inn icm 3.2p", "Cip inp outn 3.2p", "Cin inn outp 3.2p",
             "Clp outp 0 0.5p", "Cln outn 0 0.5p",
             f"Xota inp inn outp outn vcm ibias {decks.SUPPLY} 0 ota",
             ".ic v(inp)={vicm} v(inn)={vicm} v(outp)=0.81 v(outn)=0.81",
             ".control", "tran 5p 40n 0 20p", "let cm = (v(outp) + v(outn))/2",
             "wrdata cm.txt cm", ".endc", ".end"]
    ngspice.run("\n".join(lines) + "\n", tmp_path)
    data = np.loadtxt(tmp_path / "cm.txt")
    time, cm = data[:, 0] * 1e9, data[:, 1]
    late = cm[time >= 15]
    assert np.max(np.abs(late - cm[-1])) < 1e-3


def clock_levels(line, times):
    points = re.findall(r"(\S+)n? \{vdd\*(\d)\}", line.split("pwl(", 1)[1])
    x = [float(time.rstrip("n")) for time, _ in points]
    return np.interp(times, x, [float(level) for _, level in points])


def test_held_run_is_the_drawn_circuit_until_phi2_falls():
    # The settle bench reads the error when phi2 opens from its held run, so every clock
    # must be the same as drawn up to the instant the drawn phi2 starts to fall.
    fall = settle.EDGE_NS + settle.DRAWN_NS
    times = np.linspace(0, fall, 2001)
    drawn = settle.decks.clocks(settle.EDGE_NS, settle.DRAWN_NS)
    held = settle.decks.clocks(settle.EDGE_NS, settle.settling.HELD_NS + 1)
    for drawn_line, held_line in zip(drawn, held):
        assert np.array_equal(clock_levels(drawn_line, times), clock_levels(held_line, times)), drawn_line
    phi2 = next(line for line in drawn if line.startswith("Vphi2 "))
    assert clock_levels(phi2, [fall, fall + 0.01]) == pytest.approx([1.0, 0.8])
