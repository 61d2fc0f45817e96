import os
import re
import shutil
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from ticas import gmid, ngspice

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "ticas.limits.toml"
CASES = ROOT / "tests" / "cases"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


@pytest.fixture(scope="module")
def cache(tmp_path_factory):
    return tmp_path_factory.mktemp("gmid")


@pytest.fixture(scope="module")
def tt(cache):
    return gmid.table("tt", cache=cache, limits=LIMITS)


def test_missing_cache_is_built(tt, cache):
    assert (cache / "tt.npz").is_file()
    assert (cache / "runs" / f"tt.{os.getpid()}" / "gmid.sp").is_file()
    again = gmid.table("tt", cache=cache, limits=LIMITS)
    assert again.lookup("nfet_01v8", 0.15, 12, 0.4) == tt.lookup("nfet_01v8", 0.15, 12, 0.4)


def build_tt(cache):
    gmid.table("tt", cache=cache, limits=LIMITS)
    return os.getpid()


def test_one_cache_built_by_two_processes_at_once(tt, tmp_path):
    # two test workers may build the same corner at once: each runs ngspice in its own
    # folder and renames a whole file into place, so one whole cache is left
    with ProcessPoolExecutor(2) as pool:
        builders = [pool.submit(build_tt, tmp_path) for _ in range(2)]
        pids = {builder.result() for builder in builders}
    assert len(pids) == 2
    assert sorted(path.name for path in (tmp_path / "runs").iterdir()) == sorted(f"tt.{pid}" for pid in pids)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["runs", "tt.npz"]
    again = gmid.table("tt", cache=tmp_path, limits=LIMITS)
    assert again.lookup("nfet_01v8", 0.15, 12, 0.4) == tt.lookup("nfet_01v8", 0.15, 12, 0.4)


def test_corners_from_limits():
    found = gmid.corners(LIMITS)
    assert [corner.name for corner in found] == ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
    assert all(corner.vdd == 1.62 for corner in found)
    assert found[2].process == "ss" and found[2].temp_c == -40


def test_lengths_follow_model_bins(tt):
    assert tt.lengths("nfet_01v8")[0] == 0.15
    assert tt.lengths("nfet_01v8_lvt")[0] == 0.15
    assert tt.lengths("pfet_01v8_lvt")[0] == 0.35
    assert gmid.model_lengths("pfet_01v8_lvt")[0][0] == pytest.approx(0.35)


# second method
# The same device alone in a plain .op, pfet the right way up from a 1.62 V supply,
# with gm from a central difference of the terminal current.

def direct_op(device, length, vgs, vds, folder):
    step = 0.002
    if device.startswith("p"):
        rail, sign = 1.62, -1
    else:
        rail, sign = 0.0, 1
    lines = ["* direct operating point", ngspice.model_header("tt", temp=27),
             f"Vrail rail 0 {rail}", f"Vd d 0 {rail + sign * vds}"]
    for index, offset in enumerate((-step, 0, step)):
        lines += [f"Vg{index} g{index} 0 {rail + sign * (vgs + offset)}",
                  f"Vd{index} d{index} d 0",
                  f"X{index} d{index} g{index} rail rail sky130_fd_pr__{device} l={length} w=5 "
                  f"ad=1.45 as=1.45 pd=10.58 ps=10.58"]
    lines += [".control", "option numdgt=9", "op", "print i(vd0) i(vd1) i(vd2)", ".endc", ".end"]
    log = ngspice.run("\n".join(lines) + "\n", folder, "op.sp")
    found = dict(re.findall(r"^i\(vd(\d)\) = (\S+)", log, re.MULTILINE))
    low, middle, high = (abs(float(found[str(index)])) for index in range(3))
    return middle / 5, (high - low) / (2 * step) / 5


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_lookup_against_direct_op(tt, tmp_path, device):
    point = tt.lookup(device, 0.15, 12, 0.4)
    id_per_um, gm_per_um = direct_op(device, 0.15, point.vgs, 0.4, tmp_path)
    assert point.id_per_um == pytest.approx(id_per_um, rel=0.02)
    assert point.gm_per_um == pytest.approx(gm_per_um, rel=0.02)


# physics

def test_gm_id_below_thermal_limit(tt):
    limit = CHARGE / (BOLTZMANN * (27 + 273.15))
    for device in gmid.DEVICES:
        for length in tt.lengths(device):
            for vds in tt.vds:
                found = tt.sweep(device, length, vds)
                on = found["id"] > 0
                assert np.all(found["gm"][on] / found["id"][on] < limit), (device, length, vds)


def test_gm_id_falls_above_threshold(tt):
    for device in gmid.DEVICES:
        for length in tt.lengths(device):
            found = tt.sweep(device, length, 0.4)
            above = found["vgs"] > found["vth"] + 0.1
            assert np.all(np.diff(found["gm"][above] / found["id"][above]) < 0), (device, length)


def test_switch_resistance_trends(tt):
    def curve(device, start, stop):
        return np.diff([tt.switch_resistance(device, level) for level in np.arange(start, stop, 0.05)])

    assert np.all(curve("nfet_01v8", 0, 1.2) > 0)
    assert np.all(curve("nfet_01v8_lvt", 0, 1.2) > 0)
    assert np.all(curve("pfet_01v8", 0.3, 1.62) < 0)
    assert np.all(curve("pfet_01v8_lvt", 0.3, 1.62) < 0)
    for gate, (nfet, pfet) in gmid.TRANSMISSION_GATES.items():
        for level in (0.6, 0.81, 1.0):
            both = tt.switch_resistance(gate, level)
            assert both < tt.switch_resistance(nfet, level) and both < tt.switch_resistance(pfet, level)


# edge cases

def test_gm_id_just_past_largest_raises(tt):
    _, largest = tt.gm_id_range("nfet_01v8", 0.15, 0.4)
    assert tt.lookup("nfet_01v8", 0.15, largest, 0.4).gm_id == largest
    with pytest.raises(gmid.GmidError, match=re.escape(f"{largest * 1.001:g}")):
        tt.lookup("nfet_01v8", 0.15, largest * 1.001, 0.4)


def test_unknown_device_length_vds_raise(tt):
    with pytest.raises(gmid.GmidError, match="nokit_nfet"):
        tt.lookup("nokit_nfet", 0.15, 12, 0.4)
    with pytest.raises(gmid.GmidError, match="nokit_nfet"):
        tt.switch_resistance("nokit_nfet", 0.5)
    with pytest.raises(gmid.GmidError, match="nokit_nfet"):
        gmid.model_lengths("nokit_nfet")
    with pytest.raises(gmid.GmidError, match="nfet_01v8 length 0.2 um"):
        tt.lookup("nfet_01v8", 0.2, 12, 0.4)
    with pytest.raises(gmid.GmidError, match="Vds 0.3 V is not in the table"):
        tt.lookup("nfet_01v8", 0.15, 12, 0.3)
    with pytest.raises(gmid.GmidError, match="pfet_01v8_lvt length 0.25 um"):
        tt.lookup("pfet_01v8_lvt", 0.25, 12, 0.4)


def test_garbled_cache_raises(cache, tmp_path):
    path = tmp_path / "tt.npz"
    path.write_bytes(b"not a table")
    with pytest.raises(gmid.GmidError, match=re.escape(str(path))):
        gmid.table("tt", cache=tmp_path, limits=LIMITS)

    good = (cache / "tt.npz").read_bytes()
    path.write_bytes(good[: len(good) // 2])
    with pytest.raises(gmid.GmidError, match=re.escape(str(path))):
        gmid.table("tt", cache=tmp_path, limits=LIMITS)
    assert path.read_bytes() == good[: len(good) // 2]


def test_cache_of_another_corner_raises(cache, tmp_path):
    path = tmp_path / "ss_cold.npz"
    shutil.copy(cache / "tt.npz", path)
    with pytest.raises(gmid.GmidError, match=re.escape(str(path)) + ".*built for corner tt"):
        gmid.table("ss_cold", cache=tmp_path, limits=LIMITS)


def test_garbled_or_missing_ngspice_output_raises(tmp_path):
    grid = np.array([0, 0.81, 1.62])
    path = CASES / "gmid_switch_garbled.txt"
    with pytest.raises(gmid.GmidError, match=re.escape(str(path))):
        gmid.read_sweep(path, ["i(vswitch_nfet_01v8)"], grid)
    with pytest.raises(gmid.GmidError, match="switch.txt"):
        gmid.read_sweep(tmp_path / "switch.txt", ["i(vswitch_nfet_01v8)"], grid)


def test_unknown_corner_raises():
    with pytest.raises(gmid.GmidError, match="nokit"):
        gmid.table("nokit", limits=LIMITS)
