import math
import shutil
from pathlib import Path

import pytest

from ticas import cli, kit, tomlfile, unitcap

ROOT = Path(__file__).resolve().parents[1]


def modulator(**changes):
    values = tomlfile.read(ROOT / "design/modulator.toml")
    values.update(changes)
    return values


def size(tmp_path, noise):
    out = tmp_path / "unitcap.toml"
    status = cli.main(["size", "unitcap", "--modulator", str(ROOT / "design/modulator.toml"),
                       "--noise", str(noise), "--out", str(out)])
    return status, out


def test_committed_sizes_are_what_size_writes(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    status, out = size(tmp_path, "design/noise.toml")
    assert status == 0
    assert tomlfile.read(out) == tomlfile.read(ROOT / "design/unitcap.toml")


def noise_file(tmp_path, **excess):
    path = tmp_path / "noise.toml"
    path.write_text("".join(f"[corner.{name}]\nexcess = {value}\n" for name, value in excess.items()))
    return path


@pytest.mark.parametrize("order", [("cold", "hot"), ("hot", "cold")])
def test_the_largest_measured_factor_sizes_the_unit(tmp_path, order):
    values = {"cold": 2.0, "hot": 3.0}
    status, out = size(tmp_path, noise_file(tmp_path, **{name: values[name] for name in order}))
    assert status == 0
    written = tomlfile.read(out)
    assert written["excess_noise_factor"] == 3.0
    assert written["excess_source"].endswith("corner hot")
    assert written["cs_needed_ff"] == pytest.approx(2 * unitcap.size(modulator())["cs_needed_ff"], rel=1e-5)


def test_without_a_measured_factor_the_assumed_one_is_said_and_used(tmp_path, capsys):
    status, out = size(tmp_path, tmp_path / "absent.toml")
    assert status == 0
    assert "no excess noise factor is measured" in capsys.readouterr().out
    assert tomlfile.read(out)["excess_noise_factor"] == 1.5
    assert tomlfile.read(out)["excess_source"] == "assumed in the modulator parameters"


@pytest.mark.parametrize("text", ["[corner.tt]\nexcess = 0.99\n", "[corner.tt]\nexcess = \"2\"\n",
                                  "[corner.tt]\nnoise_uv = 30.0\n", "generator = \"ticas noise\"\n",
                                  "[corner.tt\nexcess = 2.0\n"],
                         ids=["under-one", "text", "no-excess", "no-corner", "garbled"])
def test_a_garbled_measured_factor_writes_nothing(tmp_path, text):
    path = tmp_path / "noise.toml"
    path.write_text(text)
    status, out = size(tmp_path, path)
    assert status == 1
    assert not out.exists()


def test_sampling_capacitance_against_hand_value():
    # 88 dB at -2 dBFS of 1.0 V peak: Psig = 0.794^2/2 = 0.3155 V2, noise 5.00e-10 V2,
    # Cs = 1.5 * 4 * 1.381e-23 * 300.15 / (16 * 5.00e-10) = 3.108 pF
    result = unitcap.size(modulator(thermal_snr_db=88.0))
    assert result["cs_needed_ff"] == pytest.approx(3108, rel=0.005)
    assert result["width_um"] == 7.0
    assert result["unit_ff"] == pytest.approx(2.0 * 7.15 ** 2, rel=1e-4)
    assert result["random_sigma_pct"] == pytest.approx(0.47 / 7.15, rel=1e-3)


def test_unit_is_the_smallest_on_grid_that_meets_the_noise():
    result = unitcap.size(modulator())
    assert result["cs_ff"] >= result["cs_needed_ff"]
    smaller = 2.0 * (result["width_um"] - 0.5 + 0.15) ** 2 * result["units_per_side"]
    assert smaller < result["cs_needed_ff"]


def test_target_just_past_the_unit_grows_it():
    assert unitcap.size(modulator(thermal_snr_db=88.0))["width_um"] == 7.0
    assert unitcap.size(modulator(thermal_snr_db=88.1))["width_um"] == 7.5


def test_snr_prediction_follows_the_capacitance():
    result = unitcap.size(modulator())
    target = modulator()["thermal_snr_db"]
    assert result["thermal_snr_db"] == pytest.approx(target + 10 * math.log10(result["cs_ff"] / result["cs_needed_ff"]),
                                                     abs=0.01)


def test_unknown_kit_writes_nothing(tmp_path, capsys):
    source = tmp_path / "modulator.toml"
    source.write_text((ROOT / "design/modulator.toml").read_text().replace('"sky130A"', '"nokit"'))
    out = tmp_path / "unitcap.toml"
    assert cli.main(["size", "unitcap", "--modulator", str(source), "--out", str(out)]) == 1
    assert not out.exists()
    assert "nokit" in capsys.readouterr().err


def fake_kit(tmp_path, monkeypatch, edit=None, drop=None):
    real = Path(kit.kit_root("sky130A")) / "libs.tech/combined/continuous"
    copy = tmp_path / "pdk/sky130A/libs.tech/combined/continuous"
    copy.mkdir(parents=True)
    for name in ("parameters_cap_nom.spice", "models_global.spice"):
        if name != drop:
            shutil.copy(real / name, copy / name)
    if edit:
        path = copy / edit[0]
        path.write_text(path.read_text().replace(edit[1], edit[2]))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))


def test_copied_kit_reads_the_same(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch)
    mim = kit.mim_parameters("sky130A")
    assert (mim.density_f_um2, mim.edge_um, mim.matching_um) == pytest.approx((2e-15, 0.15, 0.0047))


def test_missing_kit_file_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, drop="models_global.spice")
    with pytest.raises(kit.KitError, match="models_global"):
        kit.mim_parameters("sky130A")


@pytest.mark.parametrize("edit", [
    ("parameters_cap_nom.spice", "sw_cap_mim_ca = {2e-15", "sw_cap_mim_ca = {2e-1x"),
    ("parameters_cap_nom.spice", ".param sw_cap_mim_dw", "* .param sw_cap_mim_dw"),
    ("models_global.spice", "sw_mm_cmim = 4.700e-03", "sw_mm_cmim = ?"),
    ("models_global.spice", "sw_mm_cmim = 4.700e-03", "sw_mm_cmim = 4.700e+03"),
])
def test_garbled_kit_file_fails(tmp_path, monkeypatch, edit):
    fake_kit(tmp_path, monkeypatch, edit=edit)
    with pytest.raises(kit.KitError):
        kit.mim_parameters("sky130A")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.mim_parameters("sky130A")


@pytest.mark.parametrize("changes", [{"thermal_snr_db": "88"}, {"excess_noise_factor": float("nan")},
                                     {"excess_noise_factor": 0.5}, {"levels": 1}])
def test_bad_modulator_values_fail(changes):
    with pytest.raises(tomlfile.DesignFileError):
        unitcap.size(modulator(**changes))


def test_missing_modulator_value_fails():
    values = modulator()
    del values["oversampling_ratio"]
    with pytest.raises(tomlfile.DesignFileError, match="oversampling_ratio"):
        unitcap.size(values)


def test_garbled_modulator_file_writes_nothing(tmp_path):
    source = tmp_path / "modulator.toml"
    source.write_text("kit = sky130A\n")
    out = tmp_path / "unitcap.toml"
    assert cli.main(["size", "unitcap", "--modulator", str(source), "--out", str(out)]) == 1
    assert not out.exists()
