"""Simulations of the Pseudo DWA paper, repeated on our loop."""

import csv
import math
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import loop, loopbench, modulator, selection, spectrum, tomlfile

GENERATOR = "ticas study pdwa"
MISMATCH = 0.005
OTA_GAIN = 150.0
FIGURE2_DBFS = -30.0

# One simulate call holds about three copies of its inputs, so a batch is
# limited to this many samples (about 1 GB in all).
BATCH_SAMPLES = 45_000_000


class StudyError(ValueError):
    pass


@dataclass(frozen=True)
class Scheme:
    label: str
    paper_db: float = None
    family: str = None
    interval: int = 0


class SkippingRotation:
    """IDWA read as DWA on the 31 units whose pointer advances by the code plus one."""

    def __init__(self, weights):
        self.units = selection.Prefix(selection.normalized(weights))
        self.loops = len(weights)
        self.pointer = np.zeros(self.loops, dtype=np.int64)

    def __call__(self, codes):
        output = self.units.output(self.pointer, codes)
        self.pointer = (self.pointer + codes + 1) % selection.UNITS
        return output


class RandomizedRotations:
    """RnDWA whose pointer jumps to a random unit after a number of rotations.

    With rotations None the pointer jumps only when it lands exactly on the
    unit where its rotation began, which can take several rotations.
    """

    def __init__(self, weights, seed, rotations=None):
        self.units = selection.Prefix(selection.normalized(weights))
        self.loops = len(weights)
        self.rotations = rotations
        self.pointer = np.zeros(self.loops, dtype=np.int64)
        self.travelled = np.zeros(self.loops, dtype=np.int64)
        self.random = np.random.default_rng(seed)

    def __call__(self, codes):
        output = self.units.output(self.pointer, codes)
        self.pointer = (self.pointer + codes) % selection.UNITS
        self.travelled += codes
        if self.rotations is None:
            done = (self.travelled > 0) & (self.travelled % selection.UNITS == 0)
        else:
            done = self.travelled >= self.rotations * selection.UNITS
        if done.any():
            self.pointer[done] = self.random.integers(0, selection.UNITS, size=int(done.sum()))
            self.travelled[done] = 0
        return output


SCHEMES = {
    "ideal": Scheme("Ideal DAC", 92.8),
    "none": Scheme("No DWA", 60.4),
    "dwa": Scheme("DWA", 90.9, "rotation", 0),
    "pdwa128": Scheme("Pseudo DWA, n_inv 128", 89.9, "rotation", 128),
    "pdwa64": Scheme("Pseudo DWA, n_inv 64", 89.1, "rotation", 64),
    "partitioned": Scheme("P-DWA", 89.7),
    "bidirectional": Scheme("Bi-DWA", 85.8),
    "randomized": Scheme("Ideal RnDWA", 83.2),
    "incremental": Scheme("IDWA", 82.0),
}

# readings of RnDWA and IDWA that the paper's text leaves open
OTHER_READINGS = {
    "randomized_exact": Scheme("RnDWA, jump when the pointer is back at its start"),
    "randomized_2": Scheme("RnDWA, jump after 2 rotations"),
    "randomized_4": Scheme("RnDWA, jump after 4 rotations"),
    "incremental_skip": Scheme("IDWA, 31 units, pointer advanced by the code plus one"),
}

ALL_SCHEMES = {**SCHEMES, **OTHER_READINGS}
FIGURE2 = ("dwa", "pdwa128", "pdwa64")
FIGURE3 = ("ideal", "dwa", "pdwa128", "pdwa64", "partitioned")
FIGURE4 = ("ideal", "dwa", "pdwa128", "pdwa64", "randomized")
NOISE_VARIANTS = ("noiseless", "noisy")


# sweeps

def sndr_amplitudes(short=False):
    if short:
        return np.array([-40.0, -3.0, -2.0, -1.5, -1.0, -0.5, 0.0])
    return np.concatenate([np.arange(-80.0, -14.9, 5.0), np.arange(-10.0, -4.9, 1.0),
                           np.arange(-4.0, 0.001, 0.25)])


def tone_amplitudes(short=False):
    if short:
        return np.array([FIGURE2_DBFS, -6.0])
    return np.concatenate([np.arange(-80.0, -4.9, 5.0), np.arange(-4.0, -0.9, 1.0)])


def draws(runs, mismatch=MISMATCH, units=selection.UNITS + 1):
    """Unit weights of runs 1..N, one seed each; the 31-unit schemes use the first 31."""
    if isinstance(runs, bool) or not isinstance(runs, int) or runs < 1:
        raise StudyError(f"runs must be a whole number of 1 or more, got {runs!r}")
    if isinstance(mismatch, bool) or not isinstance(mismatch, (int, float)) or not 0 <= mismatch < 0.1:
        raise StudyError(f"mismatch must be a sigma from 0 to 0.1, got {mismatch!r}")
    return loopbench.mismatch_draws(np.ones(units), mismatch, range(1, runs + 1))


def check(setup, jobs):
    draws(setup.runs, setup.mismatch)
    _jobs(jobs)


def _names(names):
    names = list(names)
    unknown = [name for name in names if name not in ALL_SCHEMES]
    if unknown:
        raise StudyError(f"unknown scheme {unknown[0]!r}; known: {', '.join(ALL_SCHEMES)}")
    if not names:
        raise StudyError("no scheme to run")
    return names


def _family(name):
    return ALL_SCHEMES[name].family or name


# batches

def _selector(names, weights, seed):
    units = weights[:, :selection.UNITS]
    name = names[0]
    if name == "ideal":
        return selection.Ideal(len(weights))
    if name == "none":
        return selection.Rotation(units, rotate=False)
    if _family(name) == "rotation":
        return selection.Rotation(units, [ALL_SCHEMES[row].interval for row in names])
    if name == "partitioned":
        return selection.Partitioned(units)
    if name == "bidirectional":
        return selection.BiDirectional(units)
    if name == "randomized":
        return selection.Randomized(units, seed)
    if name == "incremental":
        return selection.Incremental(weights)
    if name == "incremental_skip":
        return SkippingRotation(units)
    rotations = {"randomized_exact": None, "randomized_2": 2, "randomized_4": 4}[name]
    return RandomizedRotations(units, seed, rotations)


def _batches(groups, runs, cycles):
    """Consecutive groups of one selector family, whole groups only."""
    size = max(1, BATCH_SAMPLES // (runs * cycles))
    batch = []
    for group in groups:
        if batch and (len(batch) == size or _family(batch[0][0]) != _family(group[0])):
            yield batch
            batch = []
        batch.append(group)
    if batch:
        yield batch


def periodic_runs(codes):
    """Runs whose last quarter of codes repeats after 1, 2, 4 or more input periods."""
    cycles = len(codes)
    tail = cycles // 4
    last = codes[cycles - tail:]
    periodic = np.zeros(codes.shape[1], dtype=bool)
    period = spectrum.SIGNAL_CYCLE
    while period <= cycles - tail:
        periodic |= np.all(last == codes[cycles - tail - period:cycles - period], axis=0)
        period *= 2
    return int(periodic.sum())


def _run_batch(task):
    """Per-run SNDRs, or the averaged power spectrum and the periodic runs, of every group of one batch."""
    coefficients, batch, weights, points, measure, noise_sigma, seed = task
    runs = len(weights)
    names = [name for name, _ in batch for _ in range(runs)]
    inputs = loopbench.sine_inputs([amplitude for _, amplitude in batch for _ in range(runs)], points)
    selector = _selector(names, np.tile(weights, (len(batch), 1)), seed)
    result = modulator.simulate(coefficients, inputs, selector, gain=OTA_GAIN,
                                noise_sigma=noise_sigma, seed=seed)
    del inputs
    codes = result.codes[loopbench.WARMUP:]

    found = []
    for position in range(len(batch)):
        group = codes[:, position * runs:(position + 1) * runs]
        values = modulator.output(group.T)
        if measure == "sndr":
            found.append(spectrum.sndr_db(values, points))
        else:
            found.append((spectrum.averaged_spectrum(values, points), periodic_runs(group)))
    return found


def _run(coefficients, groups, weights, points, measure, noise_sigma, jobs):
    """Results of every group, in order; the batch plan and its seeds do not depend on jobs."""
    cycles = points + loopbench.WARMUP
    tasks = [(coefficients, batch, weights, points, measure, noise_sigma, index + 1)
             for index, batch in enumerate(_batches(groups, len(weights), cycles))]
    try:
        if jobs == 1:
            parts = map(_run_batch, tasks)
            return [item for part in parts for item in part]
        with ProcessPoolExecutor(max_workers=jobs) as pool:
            return [item for part in pool.map(_run_batch, tasks) for item in part]
    except (selection.SelectionError, modulator.ModelError, spectrum.MeasurementError) as error:
        raise StudyError(str(error)) from None


def _weights(weights):
    weights = np.asarray(weights, dtype=float)
    if weights.ndim != 2 or weights.shape[1] != selection.UNITS + 1 or len(weights) < 1:
        raise StudyError(f"weights must have shape (runs, {selection.UNITS + 1}), got {weights.shape}")
    if not np.all(np.isfinite(weights)) or np.any(weights <= 0):
        bad = np.argwhere(~np.isfinite(weights) | (weights <= 0))[0]
        raise StudyError(f"weight {bad[1]} of run {bad[0] + 1} is not finite and positive: "
                         f"{weights[bad[0], bad[1]]!r}")
    return weights


def _jobs(jobs):
    if isinstance(jobs, bool) or not isinstance(jobs, int) or not 1 <= jobs <= 3:
        raise StudyError(f"jobs must be 1, 2 or 3, got {jobs!r}")
    return jobs


# measurements

def sndr_sweep(coefficients, names, amplitudes, weights, jobs=1, points=spectrum.SNDR_POINTS):
    """SNDR of every run, shape (amplitudes, runs), for each scheme."""
    names = _names(names)
    weights = _weights(weights)
    amplitudes = np.asarray(amplitudes, dtype=float)
    groups = [(name, amplitude) for name in names for amplitude in amplitudes]
    found = _run(coefficients, groups, weights, points, "sndr", 0.0, _jobs(jobs))
    count = amplitudes.size
    return {name: np.array(found[index * count:(index + 1) * count]) for index, name in enumerate(names)}


def peak(amplitudes, sndrs):
    """Peak of the mean SNDR in dB over the runs, and of the power mean."""
    mean = sndrs.mean(axis=1)
    power = -10 * np.log10(np.mean(10 ** (-sndrs / 10), axis=1))
    try:
        peak_db, peak_dbfs = spectrum.peak(amplitudes, mean)
        power_db, power_dbfs = spectrum.peak(amplitudes, power)
    except spectrum.MeasurementError as error:
        raise StudyError(str(error)) from None
    at = int(np.argmax(mean))
    return {"sndr_db": peak_db, "dbfs": peak_dbfs, "power_mean_db": power_db, "power_mean_dbfs": power_dbfs,
            "lowest_run_db": float(sndrs[at].min()), "highest_run_db": float(sndrs[at].max())}


def tone_figures(power, points):
    """Largest in-band bin in dBFS and over the mean in-band bin, signal bins left out."""
    inside = spectrum.tone_bins(points)
    largest = spectrum.largest_tone_dbfs(power, points)
    return largest, largest - 10 * math.log10(power[inside].mean())


def tone_sweep(coefficients, names, amplitudes, weights, noise_sigma=0.0, jobs=1,
               points=spectrum.TONE_POINTS):
    """Largest tone and share of periodic runs against amplitude, and the spectra at the Figure 2 input."""
    names = _names(names)
    weights = _weights(weights)
    amplitudes = np.asarray(amplitudes, dtype=float)
    groups = [(name, amplitude) for name in names for amplitude in amplitudes]
    found = _run(coefficients, groups, weights, points, "tone", noise_sigma, _jobs(jobs))

    tones, spectra = {}, {}
    for (name, amplitude), (power, periodic) in zip(groups, found):
        row = tones.setdefault(name, {"dbfs": [], "relative_db": [], "periodic": []})
        largest, relative = tone_figures(power, points)
        row["dbfs"].append(largest)
        row["relative_db"].append(relative)
        row["periodic"].append(periodic / len(weights))
        if amplitude == FIGURE2_DBFS:
            spectra[name] = power
    return {name: {key: np.array(values) for key, values in row.items()} for name, row in tones.items()}, spectra


# study

def noise_sigma(unitcap, parameters):
    """kT/C noise of one sample of the sized Cs, with the excess factor that the unit was sized with."""
    cs_ff = unitcap.get("cs_ff")
    excess = unitcap.get("excess_noise_factor")
    for name, value in (("cs_ff", cs_ff), ("noise_temperature_c", parameters.get("noise_temperature_c")),
                        ("excess_noise_factor", excess), ("full_scale_v", parameters.get("full_scale_v"))):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"{name} is missing or not a number: {value!r}")
    try:
        return modulator.thermal_sigma(cs_ff * 1e-15, parameters["noise_temperature_c"], excess,
                                       parameters["full_scale_v"])
    except modulator.ModelError as error:
        raise StudyError(str(error)) from None


def loop_coefficients(loop_file, parameters, out_of_band_gain=None):
    """Coefficients of the committed loop, or of a loop designed for another out-of-band gain."""
    if out_of_band_gain is None:
        return loop.coefficients(tomlfile.read(loop_file)), str(loop_file)
    designed = loop.design(dict(parameters, out_of_band_gain=out_of_band_gain))
    return loop.coefficients(designed), f"designed with out-of-band gain {out_of_band_gain:g}"


@dataclass(frozen=True)
class Setup:
    runs: int
    noise_sigma: float
    short: bool = False
    mismatch: float = MISMATCH
    loop: str = "design/loop.toml"
    out_of_band_gain: float = None


@dataclass
class Study:
    setup: Setup
    tone_points: int
    amplitudes: np.ndarray
    sndrs: dict
    peaks: dict
    tone_amplitudes: np.ndarray
    tones: dict = field(default_factory=dict)
    spectra: dict = field(default_factory=dict)


def run(coefficients, setup, jobs=1, names=None):
    weights = draws(setup.runs, setup.mismatch)
    names = _names(names or ALL_SCHEMES)
    short = setup.short
    amplitudes = sndr_amplitudes(short)
    sndrs = sndr_sweep(coefficients, names, amplitudes, weights, jobs)
    peaks = {name: peak(amplitudes, sndrs[name]) for name in names}

    # The short form takes its tones from 32768 points to keep the test short.
    tone_points = spectrum.SNDR_POINTS if short else spectrum.TONE_POINTS
    study = Study(setup=setup, tone_points=tone_points, amplitudes=amplitudes, sndrs=sndrs, peaks=peaks,
                  tone_amplitudes=tone_amplitudes(short))
    tone_names = [name for name in FIGURE4 if name in names]
    if tone_names:
        for variant, sigma in zip(NOISE_VARIANTS, (0.0, setup.noise_sigma)):
            study.tones[variant], study.spectra[variant] = tone_sweep(
                coefficients, tone_names, study.tone_amplitudes, weights, sigma, jobs, tone_points)
    return study


def compared(study, name):
    """Amplitudes up to the peak of DWA or of the scheme, whichever is lower; past it the loop overloads."""
    return study.amplitudes <= min(study.peaks["dwa"]["dbfs"], study.peaks[name]["dbfs"])


def degradations(study):
    """SNDR lost against DWA below overload, as the paper states it for its Figure 3."""
    found = {}
    for name in ("pdwa128", "pdwa64", "partitioned"):
        if name not in study.sndrs:
            continue
        kept = compared(study, name)
        amplitudes = study.amplitudes[kept]
        loss = (study.sndrs["dwa"].mean(axis=1) - study.sndrs[name].mean(axis=1))[kept]
        found[f"{name}_worst_db"] = float(loss.max())
        found[f"{name}_worst_dbfs"] = float(amplitudes[np.argmax(loss)])
        above = amplitudes > -40
        found[f"{name}_worst_above_minus40_db"] = float(loss[above].max())
        if np.any(~above):
            found[f"{name}_worst_to_minus40_db"] = float(loss[~above].max())
    return found


def reductions(tones):
    """Largest tone of DWA over the sweep less that of each other scheme, and the mean gap."""
    found = {}
    for measure in ("dbfs", "relative_db"):
        dwa = tones["dwa"][measure]
        for name, row in tones.items():
            found[f"{name}_largest_{measure}"] = float(row[measure].max())
            if name not in ("dwa", "ideal"):
                found[f"{name}_reduction_{measure}"] = float(dwa.max() - row[measure].max())
                found[f"{name}_mean_gap_{measure}"] = float(np.mean(dwa - row[measure]))
    return found


# files

def command(study):
    setup = study.setup
    text = f"{GENERATOR} --runs {setup.runs}"
    if setup.mismatch != MISMATCH:
        text += f" --mismatch {setup.mismatch:g}"
    if setup.out_of_band_gain is not None:
        text += f" --out-of-band-gain {setup.out_of_band_gain:g}"
    return text + " --short" if setup.short else text


def write(study, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []

    # table, conditions and derived figures
    setup = study.setup
    data = {"generator": GENERATOR, "runs": setup.runs, "short": setup.short, "loop": setup.loop,
            "mismatch_sigma": setup.mismatch, "ota_gain_vv": OTA_GAIN, "noise_sigma_fs": setup.noise_sigma,
            "sndr_points": spectrum.SNDR_POINTS, "tone_points": study.tone_points,
            "warmup_cycles": loopbench.WARMUP, "input_cycle": spectrum.SIGNAL_CYCLE}
    for key in ("sndr_db", "dbfs", "power_mean_db", "power_mean_dbfs", "lowest_run_db", "highest_run_db"):
        data[f"peak_{key}"] = {name: value[key] for name, value in study.peaks.items()}
    data["paper_peak_sndr_db"] = {name: scheme.paper_db for name, scheme in SCHEMES.items()}
    if "dwa" in study.sndrs:
        data["figure3"] = degradations(study)
    for variant, tones in study.tones.items():
        if "dwa" in tones:
            data[f"figure4_{variant}"] = reductions(tones)
        at = list(study.tone_amplitudes).index(FIGURE2_DBFS)
        data[f"periodic_share_{variant}"] = {
            **{name: float(row["periodic"].mean()) for name, row in tones.items()},
            **{f"{name}_at_figure2": float(row["periodic"][at]) for name, row in tones.items()}}
    path = folder / "study_pdwa.toml"
    tomlfile.write(path, data, f"Pseudo DWA study, written by {command(study)}")
    written.append(path)

    # curves
    path = folder / "study_pdwa_sndr.csv"
    names = list(study.sndrs)
    rows = [[f"{amplitude:g}"] + [f"{study.sndrs[name][index].mean():.3f}" for name in names]
            for index, amplitude in enumerate(study.amplitudes)]
    _csv(path, study, "mean SNDR in dB over the runs", ["amplitude_dbfs"] + names, rows)
    written.append(path)

    if study.tones:
        path = folder / "study_pdwa_tones.csv"
        columns = [(variant, name, measure) for variant, tones in study.tones.items()
                   for name in tones for measure in ("dbfs", "relative_db", "periodic")]
        rows = [[f"{amplitude:g}"] + [f"{study.tones[variant][name][measure][index]:.3f}"
                                      for variant, name, measure in columns]
                for index, amplitude in enumerate(study.tone_amplitudes)]
        header = ["amplitude_dbfs"] + [f"{name}_{variant}_{measure}" for variant, name, measure in columns]
        _csv(path, study, "largest in-band tone of the averaged spectrum and share of periodic runs", header,
             rows)
        written.append(path)
    return written


def _csv(path, study, what, header, rows):
    with path.open("w", newline="") as handle:
        handle.write(f"# {what}, written by {command(study)}\n")
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


# plots

def plotting():
    try:
        import matplotlib
    except ImportError:
        raise StudyError("matplotlib is missing; install it with pip install -e '.[study]'") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


COLORS = {"ideal": "gray", "dwa": "C0", "pdwa128": "C1", "pdwa64": "C2", "partitioned": "C4", "randomized": "C3"}


def _style(name):
    return {"color": COLORS[name], "linestyle": "--" if name == "ideal" else "-"}


def _title(study, variant):
    if variant == "noiseless":
        return "no noise"
    return f"kT/C noise, sigma {study.setup.noise_sigma:.2g} FS"


def plot(study, folder):
    pyplot = plotting()
    folder = Path(folder)
    metadata = {"Software": command(study)}
    written = []

    # Figure 2
    variants = [variant for variant in study.spectra if any(name in study.spectra[variant] for name in FIGURE2)]
    names = [name for name in FIGURE2 if variants and name in study.spectra[variants[0]]]
    if names:
        figure, axes = pyplot.subplots(len(names), len(variants), figsize=(5.5 * len(variants), 2.6 * len(names)),
                                       sharex=True, sharey=True, squeeze=False)
        frequency = np.arange(study.tone_points // 2 + 1) / study.tone_points
        for column, variant in enumerate(variants):
            for row, (letter, name) in enumerate(zip("abc", names)):
                axis = axes[row, column]
                power = study.spectra[variant][name]
                axis.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-30), linewidth=0.4, **_style(name))
                axis.axvline(1 / 32, color="gray", linestyle=":", linewidth=0.8)
                axis.set_ylim(-180, 5)
                axis.set_title(f"{letter}) {ALL_SCHEMES[name].label}, {_title(study, variant)}", fontsize=9,
                               loc="left")
                axis.grid(True, which="major", linewidth=0.3)
            axes[-1, column].set_xlabel("frequency / fs")
        for axis in axes[:, 0]:
            axis.set_ylabel("dBFS")
        figure.suptitle(f"Output spectrum at {FIGURE2_DBFS:g} dBFS, fs/2048, power of {study.setup.runs} runs "
                        "averaged, band edge dotted", fontsize=9)
        figure.tight_layout()
        path = folder / "study_pdwa_fig2.png"
        figure.savefig(path, dpi=100, metadata=metadata, bbox_inches="tight")
        pyplot.close(figure)
        written.append(path)

    # Figure 3
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(7.5, 6.5), sharex=True,
                                             gridspec_kw={"height_ratios": [3, 2]})
    for name in FIGURE3:
        if name not in study.sndrs:
            continue
        curve = study.sndrs[name].mean(axis=1)
        upper.plot(study.amplitudes, curve, marker=".", linewidth=0.9, label=ALL_SCHEMES[name].label,
                   **_style(name))
        if name not in ("dwa", "ideal") and "dwa" in study.sndrs:
            loss = study.sndrs["dwa"].mean(axis=1) - curve
            kept = compared(study, name)
            lower.plot(study.amplitudes[kept], loss[kept], marker=".", linewidth=0.9,
                       label=ALL_SCHEMES[name].label, **_style(name))
    upper.set_ylabel("mean SNDR (dB)")
    upper.set_ylim(bottom=0)
    upper.legend(fontsize=8)
    upper.grid(True, linewidth=0.3)
    lower.set_ylabel("loss against DWA (dB)")
    lower.set_xlabel("input amplitude (dBFS)")
    lower.legend(fontsize=8)
    lower.grid(True, linewidth=0.3)
    figure.suptitle(f"SNDR against amplitude, fs/2048, mean of {study.setup.runs} runs; "
                    "loss shown below overload", fontsize=9)
    figure.tight_layout()
    path = folder / "study_pdwa_fig3.png"
    figure.savefig(path, dpi=100, metadata=metadata, bbox_inches="tight")
    pyplot.close(figure)
    written.append(path)

    # Figure 4
    if study.tones:
        variants = list(study.tones)
        figure, axes = pyplot.subplots(2, len(variants), figsize=(5 * len(variants), 6.5), sharex=True,
                                       squeeze=False)
        for column, variant in enumerate(variants):
            for row, (measure, label) in enumerate((("relative_db", "largest tone over mean bin (dB)"),
                                                    ("dbfs", "largest tone (dBFS)"))):
                axis = axes[row, column]
                for name, tones in study.tones[variant].items():
                    axis.plot(study.tone_amplitudes, tones[measure], marker=".", linewidth=0.9,
                              label=ALL_SCHEMES[name].label, **_style(name))
                axis.set_ylabel(label)
                axis.grid(True, linewidth=0.3)
                if row == 0:
                    axis.set_title(_title(study, variant), fontsize=9)
            axes[-1, column].set_xlabel("input amplitude (dBFS)")
        handles, labels = axes[0, 0].get_legend_handles_labels()
        figure.legend(handles, labels, loc="lower center", ncol=len(labels), fontsize=8)
        figure.suptitle(f"Largest in-band tone, {study.tone_points} points, power of {study.setup.runs} runs "
                        "averaged", fontsize=9)
        figure.tight_layout(rect=(0, 0.04, 1, 1))
        path = folder / "study_pdwa_fig4.png"
        figure.savefig(path, dpi=100, metadata=metadata, bbox_inches="tight")
        pyplot.close(figure)
        written.append(path)
    return written
