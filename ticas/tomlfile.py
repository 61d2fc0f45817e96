"""Small TOML reader and writer for the committed design files."""

import math
import tomllib
from pathlib import Path


class DesignFileError(Exception):
    pass


def read(path):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DesignFileError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignFileError(f"{path} is not valid TOML: {error}") from None


def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if not math.isfinite(value):
            raise DesignFileError(f"non-finite value {value} cannot be written")
        return repr(float(f"{value:.6g}"))
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    raise DesignFileError(f"cannot write {value!r}")


def dumps(data, header):
    lines = [f"# {line}" for line in header.splitlines()]
    scalars = {key: value for key, value in data.items() if not isinstance(value, dict)}
    tables = {key: value for key, value in data.items() if isinstance(value, dict)}
    lines += [f"{key} = {_value(value)}" for key, value in scalars.items()]
    for name, table in tables.items():
        lines += _table(name, table)
    return "\n".join(lines) + "\n"


def _table(name, table):
    lines = ["", f"[{name}]"]
    lines += [f"{key} = {_value(value)}" for key, value in table.items() if not isinstance(value, dict)]
    for key, value in table.items():
        if isinstance(value, dict):
            lines += _table(f"{name}.{key}", value)
    return lines


def write(path, data, header):
    text = dumps(data, header)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
