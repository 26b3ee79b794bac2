"""Datasheet plots from the run folders of a sign-off run."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_figures, read_raw, read_table, rx_linearity, vector  # noqa: E402

SIZE = (6.4, 3.6)
DPI = 100


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def _window(time, start, stop):
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"the run has no points between {start:g} and {stop:g} s")
    return inside


def tx_edge(folder, out):
    data = read_table(folder / "tx_edge.txt")
    time = data["time"]
    inside = _window(time, 0.98e-6, 1.58e-6)
    figure, axis = plt.subplots(figsize=SIZE)
    for name, label in (("pulse_p", "pulser (open circuit)"), ("pmutp", "pmutp"), ("xdut.xtx_p.g", "G of MT_P")):
        axis.plot(time[inside] * 1e6, vector(data, name)[inside], label=label)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title("TX pulse into 20 pF, bootstrapped gate")
    axis.grid(alpha=0.3)
    axis.legend(loc="center right")
    _save(figure, out / "tx_edge.png")


def spike(folder, out):
    data = read_table(folder / "spike.txt")
    time = data["time"]
    inside = _window(time, 0.98e-6, 1.12e-6)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], 4.4), sharex=True,
                                         gridspec_kw={"height_ratios": [1, 2]})
    top.plot(time[inside] * 1e6, vector(data, "pulse_p")[inside])
    top.set_ylabel("pulser (V)")
    top.grid(alpha=0.3)
    for side in "pn":
        values = vector(data, f"rx{side}")
        base = np.interp(0.999e-6, time, values)
        bottom.plot(time[inside] * 1e6, (values[inside] - base) * 1e6, label=f"rx{side}")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("RX output change (uV)")
    bottom.grid(alpha=0.3)
    bottom.legend()
    top.set_title("Spike at the RX outputs during a 5 V, 20 ns TX edge on the P side")
    _save(figure, out / "spike.png")


def _timeline(vectors, time, inside, logic, analog, height):
    """Logic lines stacked above, analog nodes below; logic and analog are (vector, label) pairs."""
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], height), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 2]})
    for offset, (name, _) in enumerate(logic):
        top.plot(time[inside] * 1e6, vector(vectors, name)[inside] / 1.8 * 0.8 + 1.1 * (len(logic) - 1 - offset))
    top.set_yticks([1.1 * (len(logic) - 1 - offset) + 0.4 for offset in range(len(logic))])
    top.set_yticklabels([label for _, label in logic], fontsize="small" if len(logic) > 6 else None)
    top.grid(alpha=0.3)
    for name, label in analog:
        bottom.plot(time[inside] * 1e6, vector(vectors, name)[inside], label=label, linewidth=0.8)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("V")
    bottom.grid(alpha=0.3)
    return figure, top, bottom


def system(folder, out):
    vectors = read_raw(folder / "system.raw")
    time = vector(vectors, "time")
    inside = _window(time, 0.0, 16e-6)
    logic = [("tx_req_level", "tx_req"), ("tx_ready", "tx_ready"), ("shunt_on", "shunt_on"), ("rx_on", "rx_on"),
             ("boot_dis", "boot_dis"), ("boot_chg", "boot_chg")]
    analog = [("pmutp", "pmutp"), ("xdut.xtx_p.g", "G of MT_P"), ("rxp", "rxp")]
    figure, top, bottom = _timeline(vectors, time, inside, logic, analog, 5.0)
    bottom.legend(loc="upper right", fontsize="small")
    top.set_title("One transmit request with a 10 us burst, sequencer in the loop")
    _save(figure, out / "system.png")


def rx_resistance(table, out):
    table = Path(table)
    if not table.is_file():
        raise MeasureError(f"{table} is missing; run make model-ron first")
    with table.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise MeasureError(f"{table} has no rows")
    volts = np.array([float(row["level_v"]) for row in rows])
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(volts, [float(row["ron_ohm"]) for row in rows], label="model")
    axis.plot(volts, [float(row["core_ron_ohm"]) for row in rows], "o", markersize=3, label="extracted core")
    axis.legend()
    axis.set_xlabel("common-mode voltage at the RX switch (V)")
    axis.set_ylabel("RX on-resistance (ohm)")
    axis.set_title("RX on-resistance over the receive range at tt")
    axis.grid(alpha=0.3)
    _save(figure, out / "rx_resistance.png")


def mux_select(folder, out):
    vectors = read_raw(folder / "mux_select.raw")
    time = vector(vectors, "time")
    inside = _window(time, 2.8e-6, time[-1])
    logic = [("sel1", "sel[1]"), ("sel0", "sel[0]"), ("tx_req_level", "tx_req"), ("tx_ready", "tx_ready"),
             ("shunt_on1", "shunt_on1"), ("rx_on1", "rx_on1"), ("shunt_on2", "shunt_on2"), ("rx_on2", "rx_on2"),
             ("boot_chg2", "boot_chg2")]
    analog = [(name, name) for name in ("pmut2p", "pmut1p", "rxp")]
    figure, top, bottom = _timeline(vectors, time, inside, logic, analog, 5.6)
    bottom.legend(loc="upper left", fontsize="small")
    top.set_title("Change from core 1 to core 2 in receive, with a request during it")
    _save(figure, out / "mux_select.png")


SWEEP_CORNERS = ["tt", "ss_cold", "ff_hot"]


def rx_sweep_points(folder):
    """{corner: rows of (differential amplitude in Vpp, figures)} from the run folders of the
    amplitude sweep, each measured afresh."""
    points = {}
    for run in sorted(Path(folder).iterdir()):
        corner = next((name for name in SWEEP_CORNERS if run.name.startswith(name + "_")), None)
        if corner is None or not run.is_dir():
            continue
        amplitude = read_figures(run / "rx_linearity_record.txt").get("amp_vpp")
        if amplitude is None:
            raise MeasureError(f"{run}: the record names no amplitude")
        points.setdefault(corner, []).append((amplitude, rx_linearity(run)))
    if not points:
        raise MeasureError(f"{folder} holds no sweep runs; run make rx-sweep first")
    return {corner: sorted(rows, key=lambda row: row[0]) for corner, rows in points.items()}


def rx_thd(folder, out):
    points = rx_sweep_points(folder)
    corners = [corner for corner in SWEEP_CORNERS if corner in points]
    figure, axes = plt.subplots(1, len(corners), figsize=(9.6, 3.8), sharey=True, squeeze=False)
    for axis, corner in zip(axes[0], corners):
        amplitude = np.array([row[0] for row in points[corner]]) * 1e3
        for name, label, style in (("thd_measured_db", "THD", "o-"), ("hd2_db", "HD2", "s--"),
                                   ("hd3_db", "HD3", "^--"), ("hd2_side_db", "HD2 of one side", "x:"),
                                   ("floor_thd_db", "floor (linear replica)", "k:")):
            axis.semilogx(amplitude, [row[1][name] for row in points[corner]], style, markersize=4, label=label)
        axis.set_title(corner)
        axis.set_xlabel("differential amplitude (mVpp)")
        axis.grid(alpha=0.3, which="both")
    axes[0][0].set_ylabel("dB under the fundamental")
    axes[0][0].invert_yaxis()
    axes[0][0].legend(fontsize="small")
    figure.suptitle("Differential RX output, 1 MHz echo through 20 pF, no mismatch")
    _save(figure, out / "rx_thd.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from sign-off run folders.")
    parser.add_argument("--runs", default="build/signoff/sucre/spec", help="the spec folder of a sign-off run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--ron", default="build/model/ron.csv", help="the table of make model-ron")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--mux", help="a mux_select run folder; only the multiplexer's timeline is drawn")
    parser.add_argument("--rx-sweep", help="the rx_linearity folder of make rx-sweep; only the THD plot is drawn")
    arguments = parser.parse_args(argv)
    runs, out = Path(arguments.runs), Path(arguments.out)
    try:
        if arguments.mux:
            mux_select(Path(arguments.mux), out)
            return 0
        if arguments.rx_sweep:
            rx_thd(Path(arguments.rx_sweep), out)
            return 0
        tx_edge(runs / "tx_edge" / arguments.corner, out)
        spike(runs / "spike" / arguments.corner, out)
        system(runs / "system" / arguments.corner, out)
        rx_resistance(arguments.ron, out)
    except (MeasureError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
