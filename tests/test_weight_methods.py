import math
import re
import statistics
from pathlib import Path

import pytest

from ticas import kit, ngspice, tomlfile, weights

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "dac_array.spice"

PAIRS = 200
FREQUENCY_HZ = 1e6


@pytest.fixture(scope="module")
def unitcap():
    return tomlfile.read(ROOT / "design" / "unitcap.toml")


@pytest.fixture(scope="module")
def mim():
    return kit.mim_parameters()


def test_nominal_weight(tmp_path, unitcap, mim):
    header = tmp_path / "header.spice"
    header.write_text(ngspice.model_header(mismatch=False))
    units = unitcap["units_per_side"]
    log = ngspice.run(weights.deck(header, CELL, units), tmp_path, "weights.sp")
    measured = weights.parse(log, units)

    hand_ff = 1e15 * mim.density_f_um2 * ((unitcap["width_um"] + mim.edge_um)
                                          * (unitcap["length_um"] + mim.edge_um))
    assert hand_ff == pytest.approx(unitcap["unit_ff"], rel=1e-4)
    for weight in measured.p + measured.n:
        assert weight == pytest.approx(unitcap["unit_ff"], rel=0.01)
        assert weight == pytest.approx(hand_ff, rel=0.01)

    # the schematic has no coupling between the sides
    assert max(measured.cross_p + measured.cross_n) < 1e-3


def pair_deck(header, width, length):
    lines = ["* independent MIM pairs", f'.include "{header}"', "",
             "Vdrive drive 0 dc 0 ac 1"]
    for index in range(2 * PAIRS):
        lines += [f"Vtop{index} top{index} 0 0",
                  f"X{index} top{index} drive sky130_fd_pr__cap_mim_m3_1 W={width:g} L={length:g}"]
    indices = " ".join(str(index) for index in range(2 * PAIRS))
    lines += ["", ".control",
              f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
              f"foreach index {indices}",
              f"  let capacitance = abs(i(vtop$index))*1e15/(2*pi*{FREQUENCY_HZ:g})",
              "  echo unit $index $&capacitance",
              "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Every pair is one draw of the unit-to-unit difference, so sigma(a - b)/sqrt(2)
# estimates the unit sigma. From n = 200 draws its standard error is about
# 1/sqrt(2n) = 5%, so the 20% tolerance is four standard errors wide and a
# factor of 2 (or a missing sqrt(2)) lands far outside it.
def test_random_sigma(tmp_path, unitcap, mim):
    header = tmp_path / "header.spice"
    header.write_text(ngspice.model_header(mismatch=True, seed=11))
    log = ngspice.run(pair_deck(header, unitcap["width_um"], unitcap["length_um"]),
                      tmp_path, "pairs.sp")

    values = {}
    for line in log.splitlines():
        match = re.fullmatch(r"unit (\d+) (\S+)", line.strip())
        if match:
            values[int(match.group(1))] = float(match.group(2))
    assert sorted(values) == list(range(2 * PAIRS))
    assert all(math.isfinite(value) and value > 0 for value in values.values())

    differences = [(values[2 * pair] - values[2 * pair + 1])
                   / (0.5 * (values[2 * pair] + values[2 * pair + 1])) for pair in range(PAIRS)]
    measured_pct = 100 * statistics.stdev(differences) / math.sqrt(2)
    expected_pct = 100 * mim.matching_um / math.sqrt((unitcap["width_um"] + mim.edge_um)
                                                     * (unitcap["length_um"] + mim.edge_um))
    print(f"unit sigma {measured_pct:.4f}% from {PAIRS} pairs, kit {expected_pct:.4f}%")
    assert expected_pct == pytest.approx(unitcap["random_sigma_pct"], rel=1e-3)
    assert measured_pct == pytest.approx(expected_pct, rel=0.2)
