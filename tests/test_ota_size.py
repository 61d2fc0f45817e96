import math
import subprocess
import sys
from pathlib import Path

from ticas import tomlfile

ROOT = Path(__file__).resolve().parents[1]


def same(committed, made, path=""):
    """Differences between two design files; numbers agree to a millionth."""
    if isinstance(committed, dict) and isinstance(made, dict):
        found = [f"{path}: keys {sorted(set(committed) ^ set(made))}"] if set(committed) != set(made) else []
        for key in set(committed) & set(made):
            found += same(committed[key], made[key], f"{path}.{key}")
        return found
    if isinstance(committed, float) or isinstance(made, float):
        if not math.isclose(committed, made, rel_tol=1e-6, abs_tol=1e-9):
            return [f"{path}: {committed} against {made}"]
        return []
    return [] if committed == made else [f"{path}: {committed!r} against {made!r}"]


def test_differences_are_found():
    assert same({"a": 1.0, "b": {"c": "x"}}, {"a": 1.0, "b": {"c": "x"}}) == []
    assert same({"a": 1.0}, {"a": 1.01}) == [".a: 1.0 against 1.01"]
    assert same({"a": 1.0}, {"b": 1.0}) == [": keys ['a', 'b']"]


def test_committed_ota_is_what_the_sizing_gives(tmp_path):
    # The whole seeded search of both topologies, with the committed seed and budget.
    committed = tomlfile.read(ROOT / "design" / "ota.toml")
    out = tmp_path / "ota.toml"
    result = subprocess.run([sys.executable, "-m", "ticas", "size", "ota", "--out", str(out),
                             "--work", str(tmp_path / "work"), "--seed", str(committed["seed"]),
                             "--trials", str(committed["trials"]), "--jobs", "2"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert same(committed, tomlfile.read(out)) == []
