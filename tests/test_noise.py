import math
import re
from pathlib import Path

import pytest

from ticas import gmid, ngspice, spectrum, tomlfile
from ticas.ota import noise
from ticas.ota import search

from ota_fixtures import committed, requirements, tables  # noqa: F401

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design"
BOLTZMANN = 1.380649e-23
KELVIN = 300.15

# a network of round numbers near the design's, with no kit in it
NETWORK = noise.Network(units=31, cint_units=31, wiring=1.045, next_units=4.7, unit=100.0,
                        reference_ohm=330.0, sum_ohm=19.0, input_ohm=51.0, reset_ohm=21.0,
                        bottom_ff=115.0, summing_ff=290.0, references_v=(1.31, 0.31), input_cm_v=0.3)


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ideal")
    log = ngspice.run(noise.ideal_deck(NETWORK), folder, "noise.sp")
    return log, noise.figures(log, NETWORK.referral)


# the method's check (design review DR-18)

def test_noiseless_amplifier_reads_an_excess_of_one(ideal):
    _, found = ideal
    assert found["excess"] == pytest.approx(1.0, abs=0.02)


def test_phi1_is_kt_over_cs_by_hand(ideal):
    _, found = ideal
    cs = NETWORK.units * NETWORK.wiring * NETWORK.unit * 1e-15
    hand = 2 * BOLTZMANN * KELVIN / cs / noise.OVERSAMPLING
    assert found["phi1_uv2"] * 1e-12 == pytest.approx(hand, rel=0.01)


def test_noiseless_amplifier_has_no_flicker_and_no_amplifier_share(ideal):
    _, found = ideal
    assert found["flicker_uv2"] == 0
    assert found["phi2_ota_thermal_uv2"] == pytest.approx(0, abs=0.01 * found["phi1_uv2"])


def test_upper_limits_hold_to_a_percent(ideal):
    _, found = ideal
    assert abs(found["phi2_limit_step_pct"]) < 100 * noise.LIMIT_STEP
    assert abs(found["phi1_limit_step_pct"]) < 100 * noise.LIMIT_STEP


def test_band_matches_the_sndr_measure():
    parameters = tomlfile.read(DESIGN / "modulator.toml")
    assert noise.OVERSAMPLING == parameters["oversampling_ratio"]
    assert noise.SAMPLE_RATE_HZ == parameters["sample_rate_hz"]
    assert noise.LOW_HZ == pytest.approx(parameters["sample_rate_hz"] * spectrum.bins(spectrum.SNDR_POINTS)["low"]
                                         / spectrum.SNDR_POINTS)


# second method: the OTA's share by hand for a single pole, at tt

# role: instance, device group
PROBES = {"pair": ("Mpair_p", "pair"), "sink": ("Msink_p", "sink"), "source": ("Msource_p", "source"),
          "trim": ("Mtrim_p", "source_cmfb")}
DRAIN_HZ = 1e8


def drain_noise(folder, header, device, bias):
    """Drain current noise (A^2/Hz) and gm of one device alone at the bias it has in the OTA."""
    sign = -1 if "pfet" in device["model"] else 1
    lines = ["* one device at its bias", header,
             f"Vg g 0 {sign * bias['vgs']:.6g} ac 1", f"Vd d 0 {sign * bias['vds']:.6g}",
             f"Vb b 0 {sign * bias['vbs']:.6g}", "Rsense d dd 1 noisy=0",
             f"XM dd g 0 b {device['model']} w={device['w']:g} l={device['l']:g} nf={device['nf']}",
             ".control", "op", f"print @m.xm.m{device['model'].lower()}[gm]",
             f"noise v(dd,d) vg lin 1 {DRAIN_HZ:g} {DRAIN_HZ:g}", "setplot noise1", "print onoise_spectrum",
             ".endc", ".end"]
    log = ngspice.run("\n".join(lines) + "\n", folder, "device.sp")
    gm = float(re.search(r"\[gm\]\s*=\s*(\S+)", log).group(1))
    return float(re.search(r"^onoise_spectrum\s*=\s*(\S+)", log, re.M).group(1)) ** 2, gm


def test_ota_share_against_a_hand_estimate_at_tt(tmp_path, requirements, tables, committed):
    corner = next(corner for corner in gmid.corners() if corner.name == "tt")
    network = noise.network(requirements, committed, tables["tt"])
    header = ngspice.model_header(corner.process, temp=corner.temp_c)
    deck = noise.deck(network, committed, header, ROOT / "cells" / "ota.spice", corner.vdd)
    names = {role: search._inner(instance, committed["device"][group]["model"]).replace("@m.xota.", "@m.xn2ota.")
             for role, (instance, group) in PROBES.items()}
    printed = [f"print {name}[{quantity}]" for name in names.values() for quantity in ("gm", "vgs", "vds", "vbs")]
    deck = deck.replace(".control\n", ".control\nop\n" + "\n".join(printed + [f"print {names['pair']}[cgg]"])
                        + "\n", 1)
    log = ngspice.run(deck, tmp_path, "noise.sp")
    found = noise.figures(log, network.referral)
    values = {key.lower(): float(value) for key, value in re.findall(r"^(@\S+)\s*=\s*(\S+)", log, re.M)}

    def value(role, quantity):
        return values[f"{names[role]}[{quantity}]".lower()]

    # each device's channel noise alone at its bias; the sinks sit near the edge of saturation,
    # where it is about three times the 2/3 gm of a saturated channel
    currents = 0.0
    for role, (_, group) in PROBES.items():
        bias = {quantity: value(role, quantity) for quantity in ("vgs", "vds", "vbs")}
        density, gm = drain_noise(tmp_path / role, header, committed["device"][group], bias)
        assert gm == pytest.approx(value(role, "gm"), rel=0.02), role
        currents += density

    # both halves' currents referred by the pair's gm, over a single pole's noise bandwidth
    gm = value("pair", "gm")
    unit = requirements.unit_ff * 1e-15
    cs = network.units * network.wiring * unit
    cint = network.cint_units * unit
    summing = cs + value("pair", "cgg") + network.summing_ff * 1e-15
    beta = cint / (cint + summing)
    load = cint * summing / (cint + summing) + network.next_units * unit
    output = 2 * currents / gm ** 2 * beta * gm / (4 * load) / beta ** 2
    hand = output * (1 - beta) ** 2 * network.referral ** 2 / noise.OVERSAMPLING
    assert found["phi2_ota_thermal_uv2"] * 1e-12 == pytest.approx(hand, rel=0.30)


# the parser and the figures

def block(name, total, parts=True):
    lines = [f"{noise.MARK} {name}", f"onoise_total = {total:.6e}"]
    if parts:
        lines += [f"onoise_total_rn2ref = {total:.6e}", f"onoise_total_rn2ref_thermal = {total:.6e}",
                  "onoise_total_rn2ref_1overf = 0.000000e+00"]
    return lines


def synthetic(phi2=1.0e-4, phi1=1.0e-4, step=1.0):
    """A log whose phi2 noise, all of it a switch's, is phi2 V rms across Cint and phi1 is phi1 V rms."""
    lines = (block("band", phi2 / 10) + block("wide", phi2) + block("doubled", phi2 * step, parts=False)
             + block("phi1", phi1, parts=False) + block("phi1_doubled", phi1, parts=False))
    return "\n".join(lines) + "\n"


def test_synthetic_log_reads_its_own_excess():
    # phi2 twice phi1 in power: (1 + 2) / 2
    found = noise.figures(synthetic(phi2=math.sqrt(2) * 1e-4), 1.0)
    assert found["excess"] == pytest.approx(1.5, rel=1e-6)
    assert found["noise_uv"] == pytest.approx(1e6 * math.sqrt(3e-8 / 16), rel=1e-6)


def test_referral_scales_phi2_by_its_square():
    found = noise.figures(synthetic(phi2=4e-4), 0.5)
    assert found["phi2_switches_uv2"] == pytest.approx(4 * found["phi1_uv2"], rel=1e-6)


def test_excess_just_under_one_is_refused():
    assert noise.figures(synthetic(phi2=1e-4), 1.0)["excess"] == pytest.approx(1.0)
    with pytest.raises(noise.NoiseError, match="which no network can give"):
        noise.figures(synthetic(phi2=math.sqrt(0.99) * 1e-4), 1.0)


def test_upper_limit_just_past_a_percent_fails():
    noise.figures(synthetic(step=math.sqrt(1.0099)), 1.0)
    with pytest.raises(noise.NoiseError, match="upper limit doubled"):
        noise.figures(synthetic(step=math.sqrt(1.0101)), 1.0)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(f"{noise.MARK} phi1\n", ""), "phi1"),
    (lambda text: text.replace("onoise_total = 1.000000e-05", "onoise_total = 1.0e-05x", 1), "unparsed"),
    (lambda text: text.replace("onoise_total = 1.000000e-05", "onoise_total 1.0e-05", 1), "garbled"),
    (lambda text: text.replace("onoise_total = 1.000000e-05", "onoise_total = nan", 1), "finite"),
    (lambda text: text.replace("onoise_total_rn2ref = 1.000000e-04\n", "", 1), "adds to"),
    (lambda text: text + f"{noise.MARK} band\n", "twice"),
    (lambda text: text.replace("onoise_total_rn2ref_thermal", "onoise_total.rn2ref", 1), "adds to|unknown"),
    (lambda text: "", "no total"),
], ids=["missing-run", "unparsed", "garbled", "nan", "lost-device", "repeated", "unknown", "empty"])
def test_a_garbled_or_missing_noise_figure_fails(edit, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.figures(edit(synthetic()), 1.0)


def test_a_garbled_noise_figure_fails_mc(tmp_path, monkeypatch, capsys):
    from benches import common, mc

    weights = "".join(f"weight bot{side}[{index}] 100 0.1\n" for side in "pn" for index in range(31))
    log = weights + "gain_vv = 300\n" + synthetic().replace(f"{noise.MARK} wide\n", "")
    monkeypatch.setattr(common.ngspice, "run", lambda *arguments, **options: log)
    monkeypatch.setattr(common, "noise_network", lambda environment: NETWORK)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("")
        monkeypatch.setenv(name, str(tmp_path / name))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mc.main(["--floor-db", "80"]) == 1
    assert "wide" in capsys.readouterr().err


def test_largest_and_least_in_both_orders():
    for excess in ({"a": 2.0, "b": 3.0}, {"b": 3.0, "a": 2.0}):
        assert noise.largest(excess) == (3.0, "b")
        assert noise.least(excess) == (2.0, "a")


# the committed figures

def test_committed_noise_was_measured_on_the_committed_ota():
    measured = tomlfile.read(DESIGN / "noise.toml")
    assert measured["generator"] == "ticas noise"
    assert measured["ota_sha256"] == noise.fingerprint(DESIGN / "ota.toml")
    assert set(measured["corner"]) == {corner.name for corner in gmid.corners()}


def test_devices_just_past_a_percent_of_the_total_fail():
    def scaled(factor):
        text = synthetic()
        total = 1e-4 * math.sqrt(factor)
        return text.replace("onoise_total_rn2ref = 1.000000e-04", f"onoise_total_rn2ref = {total:.9e}", 1)

    noise.figures(scaled(1.009), 1.0)
    with pytest.raises(noise.NoiseError, match="adds to"):
        noise.figures(scaled(1.011), 1.0)
