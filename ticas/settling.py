"""Settling of the first integrator's charge transfer in phi2, from transient waveforms."""

import math
import numbers
from dataclasses import dataclass
from pathlib import Path

import numpy as np

PHI2_HIGH_NS = 7.51
BAND = 1e-3

# Held 30 ns rather than 60 ns to fit the CI time. On the schematic, with phi2 held
# 60 ns, reading at 30 ns moved the settling time by at most 0.0040 ns and the error
# when phi2 opens by at most 0.00084% of the step, at every corner and sign
# (tests/cases/make_settle_hold.py).
HELD_NS = 30

# The held waveform must stay inside the band over the last part of the held
# phase. Otherwise the value at its end is still moving and is no settled value.
DWELL_NS = 10

# a run that stops exactly at an instant may print it a few ulps early
REACH_NS = 1e-6

MIN_POINTS = 10

# Transient options shared by the settling decks. vntol of 0.1 uV is a thousandth of
# the band; at 1 nV the switch cell's logic stalled at the clock edges (timestep too small).
RELTOL = 1e-6
VNTOL = 1e-7
CHGTOL = 1e-16
MAX_STEP_PS = 10

# Twelve digits, because ngspice can place time points 1e-16 s apart at a
# breakpoint and the default eight would print them as equal times.
WRDATA = "set wr_singlescale\nset wr_vecnames\nset numdgt=12"


class SettlingError(Exception):
    pass


@dataclass(frozen=True)
class Settling:
    settle_ns: float        # phi2 edge to the last exit from the band, held run
    error_end_pct: float    # drawn run at edge + PHI2_HIGH_NS, percent of |step|
    settled_v: float        # held run at edge + HELD_NS


# Gear rather than trap, because trap can ring from point to point after the
# sharp edges of the clocks and the band is only 0.1% of the step.
def options(reltol=RELTOL):
    if isinstance(reltol, bool) or not isinstance(reltol, (int, float)) or not 0 < reltol < 1:
        raise SettlingError(f"reltol must lie between 0 and 1, got {reltol!r}")
    return f".options reltol={reltol:g} vntol={VNTOL:g} chgtol={CHGTOL:g} method=gear"


OPTIONS = options()


def tran(stop_ns):
    """Transient command for a .control block; prefix a dot for a .tran card."""
    if isinstance(stop_ns, bool) or not isinstance(stop_ns, (int, float)) or not stop_ns > 0:
        raise SettlingError(f"stop time must be a positive number of ns, got {stop_ns!r}")
    return f"tran 1p {stop_ns:g}n 0 {MAX_STEP_PS}p"


# waveform file

def _fields(path, number, line):
    fields = line.split()
    if len(fields) != 2:
        raise SettlingError(f"{path} line {number}: expected time and value, got {line.strip()!r}")
    try:
        time, value = float(fields[0]), float(fields[1])
    except ValueError:
        raise SettlingError(f"{path} line {number}: unparsed number in {line.strip()!r}") from None
    if not (math.isfinite(time) and math.isfinite(value)):
        raise SettlingError(f"{path} line {number}: non-finite value in {line.strip()!r}")
    return time, value


def read_waveform(path):
    """Time (ns) and value of one vector written by wrdata with the WRDATA settings."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SettlingError(f"{path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SettlingError(f"cannot read {path}: {error}") from None

    if text and not text.endswith("\n"):
        raise SettlingError(f"{path} ends mid-line, so it was cut short")
    lines = text.splitlines()
    if not lines or lines[0].split()[:1] != ["time"] or len(lines[0].split()) != 2:
        raise SettlingError(f"{path} does not begin with a 'time <vector>' header")

    points = [_fields(path, number, line) for number, line in enumerate(lines[1:], start=2)]
    if len(points) < MIN_POINTS:
        raise SettlingError(f"{path} holds {len(points)} points, fewer than {MIN_POINTS}")
    time, value = np.array(points).T
    backward = np.flatnonzero(np.diff(time) <= 0)
    if backward.size:
        raise SettlingError(f"{path} line {backward[0] + 3}: time does not increase")
    return time * 1e9, value


# figures

def _checked(name, time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise SettlingError(f"{name} waveform: time and value must be 1-D of one length, "
                            f"got {time.shape} and {value.shape}")
    if time.size < MIN_POINTS:
        raise SettlingError(f"{name} waveform holds {time.size} points, fewer than {MIN_POINTS}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise SettlingError(f"{name} waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise SettlingError(f"{name} waveform: time does not increase")
    return time, value


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise SettlingError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _spans(name, time, start_ns, stop_ns, what):
    if time[0] > start_ns + REACH_NS:
        raise SettlingError(f"{name} waveform begins at {time[0]:g} ns, after the phi2 edge "
                            f"at {start_ns:g} ns")
    if time[-1] < stop_ns - REACH_NS:
        raise SettlingError(f"{name} waveform ends at {time[-1]:g} ns, before {what} "
                            f"at {stop_ns:g} ns")


def _last_exit(time, value, edge_ns, settled_v, band_v, held_ns):
    """Instant of the last crossing into the band, linear between samples."""
    stop_ns = edge_ns + held_ns
    inside = (time > edge_ns) & (time < stop_ns)
    window = np.concatenate(([edge_ns], time[inside], [stop_ns]))
    error = np.interp(window, time, value) - settled_v

    outside = np.flatnonzero(np.abs(error) > band_v)
    if outside.size == 0 or outside[0] != 0:
        raise SettlingError(f"held waveform is inside the band at the phi2 edge ({edge_ns:g} ns), "
                            f"so the step does not belong to it")
    last = outside[-1]
    boundary = math.copysign(band_v, error[last])
    fraction = (boundary - error[last]) / (error[last + 1] - error[last])
    return window[last] + fraction * (window[last + 1] - window[last])


def measure(drawn_time, drawn_v, held_time, held_v, edge_ns, step_v, held_ns=HELD_NS):
    """Settling figures of one step; times in ns, the drawn and held runs of one deck.

    The held length is an argument, so one long run can be read at a shorter hold too.
    """
    drawn_time, drawn_v = _checked("drawn", drawn_time, drawn_v)
    held_time, held_v = _checked("held", held_time, held_v)
    edge_ns = _number("phi2 edge", edge_ns)
    step_v = _number("step", step_v)
    if step_v == 0:
        raise SettlingError("step must not be zero")

    end_ns = edge_ns + PHI2_HIGH_NS
    held_ns = _number("held length", held_ns)
    # The sum rounds to just under 17.51, so compare with the allowance, or a held
    # length of exactly 17.51 ns would pass.
    if held_ns <= DWELL_NS + PHI2_HIGH_NS + REACH_NS:
        raise SettlingError(f"held length {held_ns:g} ns leaves no room to settle and dwell")
    stop_ns = edge_ns + held_ns
    _spans("drawn", drawn_time, edge_ns, end_ns, "phi2 opens")
    _spans("held", held_time, edge_ns, stop_ns, "the end of the held phase")

    settled_v = float(np.interp(stop_ns, held_time, held_v))
    band_v = BAND * abs(step_v)
    settle_ns = _last_exit(held_time, held_v, edge_ns, settled_v, band_v, held_ns) - edge_ns
    if settle_ns > held_ns - DWELL_NS:
        raise SettlingError(f"held waveform leaves the band {settle_ns:.3f} ns after the phi2 edge, "
                            f"within {DWELL_NS} ns of the end of the held phase, so it never settles")

    error_v = float(np.interp(end_ns, drawn_time, drawn_v)) - settled_v
    return Settling(settle_ns=float(settle_ns),
                    error_end_pct=100 * abs(error_v) / abs(step_v),
                    settled_v=settled_v)
