"""Common-mode rejection of the rx_ac runs against the on-resistance model of eq. 25 in "A
High-Voltage Differential SPDT T/R Switch for Ultrasound Systems" (Section III-E).

`python3 tools/rx_cmrr.py build/sim_ac build/sim_ac_nominal ...` reads every rx_ac run folder
under the given signoff output folders and prints one table row per run.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

PMUT_F = 20e-12
FRONT_END_F = 2e-12
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
RUN = re.compile(r"(?P<corner>[a-z0-9_]+?)(?:_sample_(?P<sample>\d+))?")
NEEDED = ("cmrr_db", "cmrr_5mhz_db", "ron_p_ohm", "ron_n_ohm", "ron_mismatch_ohm")


class RunError(Exception):
    pass


def series_capacitance(pmut=PMUT_F, front_end=FRONT_END_F):
    """The source sits behind the PMUT's capacitance, so the RC of eq. 22 and 23 sees the PMUT
    and the front end in series (the input is scaled by the same divider on both sides)."""
    return pmut * front_end / (pmut + front_end)


def eq25_db(frequency, ron, mismatch, capacitance=None, paper_convention=False):
    """CMRR of eq. 25 in dB. The paper's differential input is half the difference of the two
    inputs, so its figure is 6.02 dB above the bench's, which divides by the whole difference."""
    if capacitance is None:
        capacitance = series_capacitance()
    if mismatch == 0:
        return math.inf
    s = 2j * math.pi * frequency
    ratio = (2 + s * capacitance * (2 * ron + mismatch)) / (2 * s * capacitance * mismatch)
    if not paper_convention:
        ratio /= 2
    return 20 * math.log10(abs(ratio))


def read_figures(log):
    log = Path(log)
    if not log.is_file():
        raise RunError(f"{log}: no such file")
    figures = {name: float(value) for name, value in FIGURE.findall(log.read_text())}
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise RunError(f"{log}: no figure {', '.join(missing)}")
    return figures


def read_complex(path):
    """A wrdata file of complex vectors on one frequency scale: the header names the scale and
    each vector twice (real, imaginary)."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    names = lines[0].split()
    if names[0] != "frequency" or len(names) % 2 != 1:
        raise RunError(f"{path}: the header is not a frequency and pairs of columns")
    rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise RunError(f"{path}: expected {len(names)} columns on every line")
    vectors = {"frequency": rows[:, 0]}
    for column in range(1, len(names), 2):
        if names[column] != names[column + 1]:
            raise RunError(f"{path}: {names[column]} and {names[column + 1]} are not one pair")
        vectors[names[column]] = rows[:, column] + 1j * rows[:, column + 1]
    return vectors


def point_at(path, frequency, names):
    """{name: complex value} of the named vectors of a wrdata file at one frequency."""
    vectors = read_complex(path)
    index = np.flatnonzero(np.isclose(vectors["frequency"], frequency))
    if index.size != 1:
        raise RunError(f"{path}: no point at {frequency:g} Hz")
    missing = [name for name in names if name not in vectors]
    if missing:
        raise RunError(f"{path}: no vector {', '.join(missing)}")
    return {name: vectors[name][index[0]] for name in names}


def switch_share(path, frequency=1e6):
    """Part of the common-mode-to-differential output that arises across the series switches,
    the rest being the difference of the PMUT pins."""
    point = point_at(path, frequency, ("v(rxp)", "v(rxn)", "v(pmutp)", "v(pmutn)"))
    rxp, rxn, pinp, pinn = point["v(rxp)"], point["v(rxn)"], point["v(pmutp)"], point["v(pmutn)"]
    output = rxp - rxn
    if output == 0:
        raise RunError(f"{path}: no common-mode-to-differential output")
    across = (pinp - rxp) - (pinn - rxn)
    return abs(across) / abs(output)


def load_difference(path, frequency=1e6, pmut=PMUT_F):
    """Difference of the two sides' loads on the PMUT (everything from the pin to the front end),
    from the common-mode run with 1 V behind each PMUT capacitance: capacitance in F,
    conductance in S, and the rejection that the capacitance difference alone gives."""
    point = point_at(path, frequency, ("v(pmutp)", "v(pmutn)"))
    omega = 2 * math.pi * frequency
    loads = [1j * omega * pmut * (1 - point[pin]) / point[pin] for pin in ("v(pmutp)", "v(pmutn)")]
    difference = loads[0] - loads[1]
    capacitance = difference.imag / omega
    load = loads[0].imag / omega
    if capacitance == 0:
        return 0.0, difference.real, math.inf
    return capacitance, difference.real, 20 * math.log10((pmut + load) / abs(capacitance))


def runs(out):
    """Every rx_ac run folder under a signoff output folder, with its corner and sample."""
    base = Path(out) / "spec" / "rx_ac"
    if not base.is_dir():
        raise RunError(f"{base}: no rx_ac runs")
    found = []
    for folder in sorted(base.iterdir()):
        match = RUN.fullmatch(folder.name)
        if folder.is_dir() and match:
            sample = int(match["sample"]) if match["sample"] else 0
            found.append((match["corner"], sample, folder))
    if not found:
        raise RunError(f"{base}: no rx_ac runs")
    return sorted(found, key=lambda run: (run[0], run[1]))


def row(out, corner, sample, folder):
    figures = read_figures(folder / "run.log")
    ron, mismatch = figures["ron_p_ohm"], figures["ron_mismatch_ohm"]
    entry = {
        "out": str(out),
        "corner": corner,
        "sample": sample or "nominal",
        "ron_p_ohm": ron,
        "mismatch_mohm": mismatch * 1e3,
        "cmrr_db": figures["cmrr_db"],
        "eq25_db": eq25_db(1e6, ron, mismatch),
        "cmrr_5mhz_db": figures["cmrr_5mhz_db"],
        "eq25_5mhz_db": eq25_db(5e6, ron, mismatch),
        "switch_share_pct": 100 * switch_share(folder / "rx_ac_cm.txt"),
    }
    capacitance, conductance, capacitive_db = load_difference(folder / "rx_ac_cm.txt")
    entry.update(load_af=capacitance * 1e18, load_ns=conductance * 1e9, capacitive_db=capacitive_db)
    return entry


def table(rows):
    lines = [
        "| Run | Corner | Sample | Ron P (ohm) | Ron N - P (mohm) | CMRR 1 MHz (dB) "
        "| eq. 25, 1 MHz (dB) | CMRR 5 MHz (dB) | eq. 25, 5 MHz (dB) | across the switches (%) "
        "| load P - N (aF) | load P - N (nS) | from the capacitance alone (dB) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for entry in rows:
        lines.append(
            f"| {entry['out']} | {entry['corner']} | {entry['sample']} | {entry['ron_p_ohm']:.3f} "
            f"| {entry['mismatch_mohm']:+.3g} | {entry['cmrr_db']:.1f} | {entry['eq25_db']:.1f} "
            f"| {entry['cmrr_5mhz_db']:.1f} | {entry['eq25_5mhz_db']:.1f} "
            f"| {entry['switch_share_pct']:.2g} | {entry['load_af']:+.3g} | {entry['load_ns']:+.3g} "
            f"| {entry['capacitive_db']:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("outs", nargs="+", help="signoff output folders (--out) holding rx_ac runs")
    arguments = parser.parse_args(argv)
    try:
        rows = [row(out, *run) for out in arguments.outs for run in runs(out)]
    except RunError as error:
        print(f"rx_cmrr: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
