"""Writes the weights_*.txt cases: ngspice logs of the mc deck with chosen weights."""

from pathlib import Path

UNITS = 31
MEAN = 102.0
FRAME = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\n"
         "Using SPARSE 1.3 as Direct Linear Solver\n\nNo. of Data Rows : 1\n")


def spread(step):
    # 15 units at MEAN - step, 15 at MEAN + step and one at MEAN: the sample sigma is step
    return [MEAN - step if index % 2 == 0 else MEAN + step for index in range(UNITS - 1)] + [MEAN]


def log(sides, edit=None):
    runs = [(f"bot{side}[{index}]", f"{value:.4f}", "0")
            for side, values in sides for index, value in enumerate(values)]
    if edit:
        runs = edit(runs)
    text = "* written by tests/cases/make_logs.py\n\nNote: Compatibility modes selected: hs a\n\n\n"
    text += "Circuit: * dac_array bottom plate capacitances\n\n"
    for port, own, other in runs:
        text += FRAME + f"weight {port} {own} {other}\n"
    return text + "Note: Simulation executed from .control section \n"


def replace(port, own=None, other=None):
    return lambda runs: [(name, own or old_own, other or old_other) if name == port
                         else (name, old_own, old_other) for name, old_own, old_other in runs]


CASES = {
    "past_limit": log([("p", spread(0.5115)), ("n", spread(0.102))]),
    "under_limit": log([("p", spread(0.102)), ("n", spread(0.5085))]),
    "missing": log([("p", spread(0.1)), ("n", spread(0.1))],
                   lambda runs: [run for run in runs if run[0] != "botn[17]"]),
    "duplicate": log([("p", spread(0.1)), ("n", spread(0.1))],
                     lambda runs: runs[:10] + [("botp[9]", "102.0500", "0")] + runs[10:]),
    "nan": log([("p", spread(0.1)), ("n", spread(0.1))], replace("botn[9]", "nan")),
    "zero": log([("p", spread(0.1)), ("n", spread(0.1))], replace("botp[3]", "0")),
    "negative": log([("p", spread(0.1)), ("n", spread(0.1))], replace("botn[6]", "-101.9000")),
    # the smallest coupling below zero that the case format prints
    "negative_coupling": log([("p", spread(0.1)), ("n", spread(0.1))], replace("botp[21]", other="-0.0001")),
    # a result line cut short and run into the next run's first line
    "garbled": log([("p", spread(0.1)), ("n", spread(0.1))]).replace(
        "weight botp[12] 101.9000 0\nDoing", "weight botp[12] 10Doing"),
}

if __name__ == "__main__":
    for name, text in CASES.items():
        (Path(__file__).parent / f"weights_{name}.txt").write_text(text)
