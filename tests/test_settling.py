import math
from pathlib import Path

import numpy as np
import pytest

from ticas import ngspice, settling, tomlfile

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "ticas.limits.toml"

GRID = np.arange(0, 75, 0.01)   # ns
EDGE_NS = 5.0
LN_1000 = math.log(1000)


def limit(name):
    specs = tomlfile.read(LIMITS)["spec"]
    return next(spec["max"] for spec in specs if spec["name"] == name)


# synthetic waveforms

def pole(tau_ns, step_v=1.0, start_v=0.2):
    rise = np.clip(GRID - EDGE_NS, 0, None)
    return start_v + step_v * (1 - np.exp(-rise / tau_ns))


def ringing(tau_ns, period_ns, step_v=1.0, start_v=0.2):
    rise = np.clip(GRID - EDGE_NS, 0, None)
    return start_v + step_v * (1 - np.exp(-rise / tau_ns) * np.cos(2 * np.pi * rise / period_ns))


def drawn(held):
    # phi2 opens and the integrator holds its output
    end_ns = EDGE_NS + settling.PHI2_HIGH_NS
    return np.where(GRID < end_ns, held, np.interp(end_ns, GRID, held))


def figures(held, step_v=1.0):
    return settling.measure(GRID, drawn(held), GRID, held, EDGE_NS, step_v)


# single pole against the bound

def test_fast_pole_under_bound():
    result = figures(pole(1.0))
    assert result.settle_ns == pytest.approx(LN_1000, abs=1e-3)
    assert round(result.settle_ns, 1) == 6.9
    assert result.settle_ns < limit("settling")
    assert result.error_end_pct == pytest.approx(100 * math.exp(-7.51), rel=1e-4)
    assert result.settled_v == pytest.approx(1.2, abs=1e-12)


def test_slow_pole_over_bound():
    result = figures(pole(1.2))
    assert result.settle_ns == pytest.approx(1.2 * LN_1000, abs=1e-3)
    assert round(result.settle_ns, 1) == 8.3
    assert result.settle_ns > limit("settling")


def test_slow_pole_read_past_phi2():
    # the drawn run stops moving at 7.51 ns, the held run does not
    assert figures(pole(2.0)).settle_ns == pytest.approx(2.0 * LN_1000, abs=0.01)


# 0.1% window

@pytest.mark.parametrize("left", [1.01e-3, 0.99e-3])
def test_window_threshold(left):
    tau_ns = settling.PHI2_HIGH_NS / math.log(1 / left)
    result = figures(pole(tau_ns))
    assert result.error_end_pct == pytest.approx(100 * left, rel=1e-4)
    assert (result.error_end_pct > limit("settling_window")) == (left > 1e-3)


# either sign

def test_step_sign():
    rising = figures(pole(1.1, step_v=0.8, start_v=-0.3), step_v=0.8)
    falling = figures(pole(1.1, step_v=-0.8, start_v=0.5), step_v=-0.8)
    assert falling.settle_ns == pytest.approx(rising.settle_ns, abs=1e-9)
    assert falling.error_end_pct == pytest.approx(rising.error_end_pct, rel=1e-9)
    assert rising.settled_v == pytest.approx(0.5)
    assert falling.settled_v == pytest.approx(-0.3)


# ringing

def test_ringing_takes_last_exit():
    held = ringing(1.5, 2.0)
    result = figures(held)

    # the envelope, sampled finely, sets the last exit
    fine = np.arange(0, 30, 1e-5)
    outside = np.abs(np.exp(-fine / 1.5) * np.cos(np.pi * fine)) > settling.BAND
    expected = fine[np.flatnonzero(outside)[-1]]
    assert result.settle_ns == pytest.approx(expected, abs=2e-3)

    # the response enters the band at its first zero crossing, far earlier
    first = GRID[np.flatnonzero(np.abs(held - 1.2) <= settling.BAND)[0]] - EDGE_NS
    assert first < 1
    assert result.settle_ns > 9


# RC deck through ngspice

TAU_NS = 1.0

RC_DECK = """* RC settling, tau = 1 ns, phi2 as a near-ideal switch
.param width={width}n
Vinp inp 0 pwl(0 0 {edge}n 0 {rise}n 0.5)
Vinn inn 0 pwl(0 0 {edge}n 0 {rise}n -0.5)
Vphi2 phi2 0 pulse(0 1 {edge}n 1p 1p {{width}} 200n)
Sp inp midp phi2 0 phi2_switch
Sn inn midn phi2 0 phi2_switch
.model phi2_switch sw vt=0.5 vh=0 ron=1m roff=1e15
Rp midp outp 1k
Rn midn outn 1k
Cp outp 0 1p
Cn outn 0 1p
{options}

.control
{wrdata}
{drawn_tran}
wrdata drawn.txt v(outp,outn)
alterparam width={held}n
reset
{held_tran}
wrdata held.txt v(outp,outn)
.endc
.end
"""


def rc_run(folder, reltol=settling.RELTOL):
    deck = RC_DECK.format(width=settling.PHI2_HIGH_NS, edge=EDGE_NS, rise=EDGE_NS + 0.001,
                          options=settling.options(reltol), wrdata=settling.WRDATA,
                          drawn_tran=settling.tran(EDGE_NS + settling.PHI2_HIGH_NS + 2.5),
                          held=settling.HELD_NS,
                          held_tran=settling.tran(EDGE_NS + settling.HELD_NS + 2))
    ngspice.run(deck, folder, "rc.sp")
    return folder / "drawn.txt", folder / "held.txt"


def measure_files(drawn_path, held_path):
    return settling.measure(*settling.read_waveform(drawn_path),
                            *settling.read_waveform(held_path), EDGE_NS, 1.0)


@pytest.fixture(scope="module")
def rc_files(tmp_path_factory):
    return rc_run(tmp_path_factory.mktemp("rc"))


def test_rc_deck_reads_ln_1000_tau(rc_files):
    result = measure_files(*rc_files)
    assert result.settle_ns / TAU_NS == pytest.approx(LN_1000, rel=0.01)
    assert result.error_end_pct == pytest.approx(100 * math.exp(-7.51), rel=0.01)
    assert result.settled_v == pytest.approx(1.0, abs=1e-9)


def test_rc_deck_tighter_reltol(rc_files, tmp_path):
    tighter = measure_files(*rc_run(tmp_path, settling.RELTOL / 10))
    assert abs(tighter.settle_ns - measure_files(*rc_files).settle_ns) < 0.05


# short runs

def cut_before(source, target, stop_ns):
    lines = source.read_text().splitlines(keepends=True)
    kept = [line for line in lines[1:] if float(line.split()[0]) * 1e9 < stop_ns]
    target.write_text(lines[0] + "".join(kept))
    return target


def test_drawn_run_short_of_phi2_end(rc_files, tmp_path):
    drawn_path, held_path = rc_files
    short = cut_before(drawn_path, tmp_path / "drawn.txt", EDGE_NS + 7.5)
    with pytest.raises(settling.SettlingError, match="drawn waveform ends at .* before phi2 opens"):
        measure_files(short, held_path)


def test_held_run_short_of_its_end(rc_files, tmp_path):
    drawn_path, held_path = rc_files
    short = cut_before(held_path, tmp_path / "held.txt", EDGE_NS + settling.HELD_NS - 1)
    with pytest.raises(settling.SettlingError, match="held waveform ends at .* the end of the held phase"):
        measure_files(drawn_path, short)


def test_run_cut_mid_line(rc_files, tmp_path):
    cut = tmp_path / "held.txt"
    cut.write_text(rc_files[1].read_text()[:-30])
    with pytest.raises(settling.SettlingError, match="mid-line"):
        settling.read_waveform(cut)


# bad waveform files

@pytest.mark.parametrize("name, message", [
    ("missing", "is missing"),
    ("cut", "ends mid-line"),
    ("garbled", "line 8: unparsed number"),
    ("nan", "line 9: non-finite"),
    ("few", "4 points, fewer than"),
    ("backward", "line 7: time does not increase"),
])
def test_bad_file_refused(name, message):
    with pytest.raises(settling.SettlingError, match=message):
        settling.read_waveform(CASES / f"settling_{name}.txt")


def test_file_without_header_refused(tmp_path):
    lines = (CASES / "settling_backward.txt").read_text().splitlines(keepends=True)
    path = tmp_path / "plain.txt"
    path.write_text("".join(lines[1:]))
    with pytest.raises(settling.SettlingError, match="header"):
        settling.read_waveform(path)


# bad measurements

def test_nan_sample_refused():
    held = pole(1.0)
    held[2000] = np.nan
    with pytest.raises(settling.SettlingError, match="held waveform holds a non-finite"):
        figures(held)


def test_unsettled_held_run_refused():
    with pytest.raises(settling.SettlingError, match="never settles"):
        figures(pole(10.0))


def test_step_of_another_waveform_refused():
    with pytest.raises(settling.SettlingError, match="inside the band at the phi2 edge"):
        figures(pole(1.0, step_v=1e-4), step_v=1.0)
    with pytest.raises(settling.SettlingError, match="step must not be zero"):
        figures(pole(1.0), step_v=0.0)


def test_time_in_seconds_refused():
    held = pole(1.0)
    with pytest.raises(settling.SettlingError, match="drawn waveform ends at"):
        settling.measure(GRID * 1e-9, drawn(held), GRID * 1e-9, held, EDGE_NS, 1.0)


# held length and dwell limits

@pytest.mark.parametrize("held_ns, passes", [(17.5, False), (17.51, False), (17.52, True)])
def test_held_length_must_exceed_phi2_and_the_dwell(held_ns, passes):
    held = pole(0.5)
    if passes:
        result = settling.measure(GRID, drawn(held), GRID, held, EDGE_NS, 1.0, held_ns)
        assert result.settle_ns == pytest.approx(0.5 * LN_1000, abs=1e-3)
    else:
        with pytest.raises(settling.SettlingError, match="leaves no room to settle and dwell"):
            settling.measure(GRID, drawn(held), GRID, held, EDGE_NS, 1.0, held_ns)


def tau_settling_in(settle_ns, held_ns):
    """Single pole whose last exit, against its value at the end of the held phase, is settle_ns."""
    low, high = 0.1, 20.0
    for _ in range(100):
        tau = (low + high) / 2
        if -tau * math.log(settling.BAND + math.exp(-held_ns / tau)) < settle_ns:
            low = tau
        else:
            high = tau
    return low


@pytest.mark.parametrize("held_ns", [30, settling.HELD_NS])
@pytest.mark.parametrize("offset_ns", [-0.01, 0.01])
def test_settling_within_the_dwell_of_the_end(held_ns, offset_ns):
    limit_ns = held_ns - settling.DWELL_NS
    held = pole(tau_settling_in(limit_ns + offset_ns, held_ns))
    if offset_ns < 0:
        result = settling.measure(GRID, drawn(held), GRID, held, EDGE_NS, 1.0, held_ns)
        assert result.settle_ns == pytest.approx(limit_ns + offset_ns, abs=1e-3)
    else:
        with pytest.raises(settling.SettlingError, match="within 10 ns of the end of the held phase"):
            settling.measure(GRID, drawn(held), GRID, held, EDGE_NS, 1.0, held_ns)
