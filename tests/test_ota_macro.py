import hashlib
import json
from pathlib import Path

import pytest

from ticas import gmid, ngspice, tomlfile
from ticas.ota import macro

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "tests" / "cases" / "ota_open_loop_tt.json"
DESIGN = ROOT / "design" / "ota.toml"


@pytest.fixture(scope="module")
def record():
    return json.loads(RECORD.read_text())


@pytest.fixture(scope="module")
def header():
    corner = next(corner for corner in gmid.corners(ROOT / "signoff" / "ticas.limits.toml") if corner.name == "tt")
    return (ngspice.model_header(corner.process, temp=corner.temp_c, res=corner.res, cap=corner.cap)
            + f".param vdd={corner.vdd:g}\n")


def test_record_belongs_to_the_committed_design(record):
    # tests/cases/make_open_loop.py writes it again after make views
    assert record["design_sha256"] == hashlib.sha256(DESIGN.read_bytes()).hexdigest()
    assert record["load_ff"] == macro.LOAD_FF


def test_model_has_the_extracted_gain_and_unity_gain_frequency(record, header, tmp_path):
    design = tomlfile.read(DESIGN)
    model = macro.fit(design, header, record, tmp_path / "fit")
    again = macro.open_loop(macro.netlist(model), header, tmp_path / "model", design["input_cm_v"],
                            design["ibias_ua"] * 1e-6)
    assert again["gain_vv"] == pytest.approx(record["gain_vv"], rel=0.10)
    assert again["ugf_hz"] == pytest.approx(record["ugf_hz"], rel=0.10)


@pytest.mark.parametrize("key, value", [("gain_vv", None), ("ugf_hz", -1.0), ("phase_margin_deg", float("nan")),
                                        ("gain_vv", "483")])
def test_missing_or_garbled_figure_fails(record, header, tmp_path, key, value):
    spoiled = {**record, key: value}
    with pytest.raises(macro.MacroError, match=key):
        macro.fit(tomlfile.read(DESIGN), header, spoiled, tmp_path)
