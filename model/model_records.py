"""Records of the behavioural model outside CI: the RX on-resistance over the receive range, the
spike against edge time and against the shunt's width, and the receive harmonics, with the
parameters that the model bench printed at tt."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

import model_bench
import measure  # on the path that model_bench sets
from measure import MeasureError, vector

ROOT = model_bench.ROOT
LIMITS = ROOT / "signoff" / "sucre.limits.toml"
RX_NETLIST = ROOT / "build" / "netlist" / "sucre_rx.spice"
RECORDS = ROOT / "doc" / "model_records.md"
OUT = ROOT / "build" / "model"

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
EDGE_TIMES_NS = [10, 15, 20, 25, 30, 35, 40]
NOMINAL_EDGE_NS = 20
SHUNT_WIDTHS_UM = [0.5, 1, 2, 5, 15, 45, 135, 270]

TITLE = "# Model records"
INTRODUCTION = """The behavioural model (`model/sucre.va`) is run here with the parameters that the model bench
fitted to the extracted core at tt. `make model-ron`, `make model-spike` and `make model-linearity`
each rewrite their own section, from the run folder named in it. They need that run of the model bench first, so CI does
not make them. A row over the specification's limit is kept and marked."""


# inputs

def read_figures(folder):
    """Model parameters from the figures that the model bench printed in its run folder at tt."""
    folder = Path(folder)
    log, header = folder / "command.log", folder / "header.spice"
    for path in (log, header):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file; run the model bench at tt first")
    if not re.search(r"\btt\b", header.read_text().split("\n", 1)[0]):
        raise MeasureError(f"{folder} is not a run at tt")
    printed = {}
    for line in log.read_text().split("\n"):
        if match := FIGURE.match(line):
            try:
                printed[match[1]] = float(match[2])
            except ValueError:
                raise MeasureError(f"{log}: {line.strip()!r} is not a number") from None
    missing = [figure for _, figure, _ in model_bench.PARAMETERS if figure not in printed]
    if missing:
        raise MeasureError(f"{log}: no figure {', '.join(missing)}; the model bench did not finish")
    values = {name: printed[figure] / scale for name, figure, scale in model_bench.PARAMETERS}
    if any(not np.isfinite(value) for value in values.values()):
        raise MeasureError(f"{log}: a parameter is not a number")
    return values, printed


def corner_lines(folder):
    """The .param and .temp lines of the run's header, without its kit models."""
    lines = [line for line in (Path(folder) / "header.spice").read_text().split("\n")
             if re.match(r"\.(param|temp)\b", line, re.I)]
    if not any(re.match(r"\.param\s+vdd5\s*=", line, re.I) for line in lines):
        raise MeasureError(f"{folder}/header.spice sets no vdd5")
    return lines


def corner_value(lines, name):
    for line in lines:
        if match := re.match(rf"\.param\s+{name}\s*=\s*(\S+)", line, re.I):
            return float(match[1])
    raise MeasureError(f"the run's header sets no {name}")


def limit(name, unit):
    """Maximum of a row of the specification, which must be stated in unit."""
    rows = tomllib.loads(LIMITS.read_text()).get("spec", [])
    found = [row for row in rows if row.get("name") == name]
    if len(found) != 1 or "max" not in found[0]:
        raise MeasureError(f"{LIMITS} has no single row {name} with a max")
    if found[0].get("unit") != unit:
        raise MeasureError(f"{LIMITS}: row {name} is in {found[0].get('unit')}, not {unit}")
    return float(found[0]["max"])


def shunt_width():
    """Width of MS in the RX half's schematic netlist, in um."""
    if not RX_NETLIST.is_file():
        raise MeasureError(f"{RX_NETLIST}: no such file; run make netlists")
    match = re.search(r"(?im)^XMS\s.*?\bW=([\d.]+)", RX_NETLIST.read_text())
    if not match:
        raise MeasureError(f"{RX_NETLIST} has no MS with a width")
    return float(match[1])


# model runs

def run_model(deck, folder, corner, values, extra, outputs):
    folder.mkdir(parents=True, exist_ok=True)
    preamble = corner + model_bench.parameter_lines(values)
    if extra:
        preamble.append(".param " + " ".join(f"{name}={value:.9g}" for name, value in extra.items()))
    model_bench.run_deck(deck, folder, preamble, {"root": ROOT, "osdi": model_bench.OSDI}, outputs)


def sides(level, resistance):
    """The receive sweep's common-mode levels and the on-resistance of each side, P then N."""
    half = level.size // 2
    if level.size != 2 * half or not np.allclose(level[:half], level[half:], atol=0.01):
        raise MeasureError("the two sides of the receive sweep are not on the same levels")
    return level[:half], resistance[:half], resistance[half:]


def ron_record(values, corner):
    """Common-mode levels and the model's on-resistance of each side over the receive range."""
    folder = OUT / "records" / "ron"
    run_model("ron_model", folder, corner, values, {"rx_test": model_bench.TEST_CURRENTS["rx_test"]},
              ["receive_sink.txt", "receive_source.txt"])
    return sides(*model_bench.receive_points(folder))


def spike_of(values, corner, edge, name):
    """Worse RX spike of the model on one txp pulse with the given 10-90 % edge time."""
    folder = OUT / "records" / name
    run_model("spike_model", folder, corner, values, {"edge": edge}, ["spike_model.txt"])
    table = measure.read_table(folder / "spike_model.txt")
    time = table["time"]
    moments = [start for start, _, _ in measure.edges(time, vector(table, "pulse_p"), corner_value(corner, "vdd5"))]
    if len(moments) != 2:
        raise MeasureError(f"{name}: {len(moments)} pulser edges, expected one each way")
    return measure.worst(measure.spike_peak(time, vector(table, f"rx{side}"), moments, moments[1] - moments[0])
                         for side in "pn")


def linearity_of(values, corner):
    """Figures of the model on the rx_linearity bench's echo, and the amplitude at its PMUT pins."""
    folder = OUT / "records" / "linearity"
    run_model("linearity_model", folder, corner, values, {}, ["rx_linearity.txt", "rx_linearity_record.txt"])
    figures = measure.rx_linearity(folder)
    record = measure.read_figures(folder / "rx_linearity_record.txt")
    table = measure.read_table(folder / "rx_linearity.txt")
    pin, _ = measure.harmonic_levels(table["time"], vector(table, "pmutp"), record["freq"], record["record_start"])
    return figures, pin, record


def paper_hd3_db(g0, h, capacitance, amplitude, frequency):
    """HD3 of the series switch alone, A^2 C w h^2 / (4 g0^3) in dB under the fundamental, by eq. 9
    of "A High-Voltage Differential SPDT T/R Switch for Ultrasound Systems" (Section III-B)."""
    ratio = amplitude ** 2 * capacitance * 2 * np.pi * frequency * h ** 2 / (4 * g0 ** 3)
    return float(-20 * np.log10(ratio))


def core_linearity(folder):
    """The extracted core's figures from a run of the rx_linearity bench at tt."""
    folder = Path(folder)
    deck = folder / "run.sp"
    if not deck.is_file():
        raise MeasureError(f"{deck}: no such file; run the rx_linearity bench at tt first")
    if not re.search(r"\btt\b", deck.read_text().split("\n", 1)[0]):
        raise MeasureError(f"{folder} is not a run at tt")
    return measure.rx_linearity(folder)


# Markdown

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def verdict(value, maximum):
    return "yes" if value <= maximum else "**no, over the limit**"


def write_section(heading, lines):
    """Replace the section under heading in doc/model_records.md, keeping the others."""
    text = RECORDS.read_text() if RECORDS.is_file() else f"{TITLE}\n\n{INTRODUCTION}\n"
    parts = re.split(r"(?m)^(?=## )", text)
    section = f"{heading}\n\n" + "\n".join(lines) + "\n\n"
    for index, part in enumerate(parts):
        if part.split("\n", 1)[0] == heading:
            parts[index] = section
            break
    else:
        parts[-1] = parts[-1].rstrip("\n") + "\n\n"
        parts.append(section)
    RECORDS.write_text("".join(parts).rstrip("\n") + "\n")


def source_line(folder, printed, names):
    shown = ", ".join(f"{name} = {printed[name]:g}" for name in names)
    return f"From the model bench's tt run in `{Path(folder).resolve().relative_to(ROOT)}` ({shown})."


def write_csv(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(header)
        writer.writerows(rows)


# records

def record_ron(folder):
    values, printed = read_figures(folder)
    maximum, unit = limit("rx_on_resistance", "ohm"), "ohm"
    level, *model = ron_record(values, corner_lines(folder))
    resistance = np.maximum(*model)

    # the extracted core from the bench's own receive sweep in that run
    core_level, *core = sides(*model_bench.receive_points(Path(folder)))
    if core_level.shape != level.shape or not np.allclose(core_level, level, atol=0.01):
        raise MeasureError(f"{folder}: the receive sweep is not on the levels of the record")
    core = np.maximum(*core)

    write_csv(OUT / "ron.csv", ["level_v", "ron_ohm", "core_ron_ohm", "limit_ohm", "within"],
              [[f"{v:.2f}", f"{r:.4g}", f"{c:.4g}", f"{maximum:g}", int(r <= maximum)]
               for v, r, c in zip(level, resistance, core)])
    rows = [[f"{v:.1f}", f"{r:.2f}", f"{c:.2f}", verdict(r, maximum)] for v, r, c in zip(level, resistance, core)]
    lines = [source_line(folder, printed, ["g0_ms", "h_ms_per_v"]),
             "The extracted core's figures are those of the bench's own receive sweep in that run. "
             f"The row's limit is {maximum:g} {unit}, and the CSV is `build/model/ron.csv`.", ""]
    header = ["Common mode (V)", "Model (ohm)", "Extracted core (ohm)", f"Within {maximum:g} {unit}"]
    write_section("## RX on-resistance over the receive range", lines + table(header, rows))


def record_spike(folder):
    values, printed = read_figures(folder)
    corner = corner_lines(folder)
    maximum, unit = limit("rx_spike", "mV"), "mV"
    width = shunt_width()
    csv_rows, edge_rows, width_rows = [], [], []
    for edge in EDGE_TIMES_NS:
        peak = spike_of(values, corner, edge * 1e-9, f"edge_{edge}ns") * 1e3
        csv_rows.append(["edge_time", edge, f"{width:g}", f"{values['r_shunt']:.4g}", f"{peak:.4g}", maximum, int(peak <= maximum)])
        edge_rows.append([f"{edge}", f"{peak:.4g}", verdict(peak, maximum)])
    for shunt in SHUNT_WIDTHS_UM:
        scaled = values | {"r_shunt": values["r_shunt"] * width / shunt}
        peak = spike_of(scaled, corner, NOMINAL_EDGE_NS * 1e-9, f"width_{shunt:g}um") * 1e3
        csv_rows.append(["shunt_width", NOMINAL_EDGE_NS, f"{shunt:g}", f"{scaled['r_shunt']:.4g}", f"{peak:.4g}", maximum, int(peak <= maximum)])
        width_rows.append([f"{shunt:g}", f"{scaled['r_shunt']:.4g}", f"{peak:.4g}", verdict(peak, maximum)])
    write_csv(OUT / "spike.csv", ["sweep", "edge_ns", "shunt_width_um", "r_shunt_ohm", "spike_mv", "limit_mv", "within"],
              csv_rows)
    lines = [source_line(folder, printed, ["r_shunt_ohm", "c_off_ff", "c_out_ff"]),
             f"One txp pulse of {corner_value(corner, 'vdd5'):g} V swings each way into the board loads, and the "
             "spike is the worse of the two RX outputs. "
             f"The row's limit is {maximum:g} {unit}, and the CSV is `build/model/spike.csv`.", "",
             f"Against the 10-90 % edge time, with MS at its drawn {width:g} um:", ""]
    lines += table(["Edge time (ns)", f"Spike ({unit})", f"Within {maximum:g} {unit}"], edge_rows)
    lines += ["", f"Against the width of MS, with {NOMINAL_EDGE_NS} ns edges. R_shunt is scaled inversely with the "
              "width and C_out is kept, which understates C_out for a wider shunt.", ""]
    lines += table(["MS width (um)", "R_shunt (ohm)", f"Spike ({unit})", f"Within {maximum:g} {unit}"], width_rows)
    write_section("## Spike at an RX output", lines)


def record_linearity(folder, core_folder):
    values, printed = read_figures(folder)
    model, pin, record = linearity_of(values, corner_lines(folder))
    core = core_linearity(core_folder)

    # The switch sees the pin's own amplitude about the 0.9 V bias, where g = g0 - h 0.9 V, and
    # drives the front end's 2 pF and its own C_out.
    bias = 0.9
    load = values["c_out"] + 2e-12
    paper = paper_hd3_db(values["g0"] - values["h"] * bias, values["h"], load, pin, record["freq"])
    print(f"hd3_db: model {model['hd3_db']:.1f}, eq. 9 {paper:.1f}, extracted core {core['hd3_db']:.1f}")

    def level(figures, name):
        # a level within 10 dB of its run's floor is only known to lie beyond the floor less 10 dB
        value, floor = figures[name], figures["floor_thd_db"]
        return f"{value:.1f}" if value <= floor - 10 else f"> {floor - 10:.0f} (floor)"

    rows = [[label, level(model, name), f"{paper:.1f}" if name == "hd3_db" else "", level(core, name)]
            for label, name in (("HD3, differential", "hd3_db"), ("HD2, differential", "hd2_db"),
                                ("THD, differential", "thd_measured_db"), ("HD2, worse side", "hd2_side_db"))]
    rows.append(["Floor (THD of the linear replica)", f"{model['floor_thd_db']:.1f}", "", f"{core['floor_thd_db']:.1f}"])
    lines = [source_line(folder, printed, ["g0_ms", "h_ms_per_v", "c_out_ff"]),
             f"The extracted core's figures are those of the rx_linearity run in "
             f"`{Path(core_folder).resolve().relative_to(ROOT)}`. The echo is {record['amp_vpp'] * 1e3:g} mVpp "
             f"differential at {record['freq'] / 1e6:g} MHz through each PMUT's 20 pF, which leaves "
             f"{core['signal_mv'] * 2:.1f} mVpp at the core's RX pins and {model['signal_mv'] * 2:.1f} mVpp at the "
             "model's, since the model carries no capacitance on its PMUT pins. Its replica follows the "
             "model's own C_out and conductance. "
             'Eq. 9 of "A High-Voltage Differential SPDT T/R Switch for Ultrasound Systems" (Section III-B) '
             f"takes the model's amplitude at each PMUT pin ({pin * 1e3:.2f} mV), "
             f"g = g0 - h 0.9 V at the front end's bias and C_out + 2 pF = {load * 1e12:.2f} pF. "
             "Levels are in dB under the fundamental.", ""]
    header = ["Figure (dB under)", "Behavioural model", "Eq. 9", "Extracted core"]
    write_section("## Receive linearity", lines + table(header, rows))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a record of the behavioural model.")
    parser.add_argument("record", choices=["ron", "spike", "linearity"])
    parser.add_argument("run", help="the model bench's run folder at tt")
    parser.add_argument("--core", help="for linearity, the extracted core's rx_linearity run folder at tt")
    arguments = parser.parse_args(argv)
    try:
        if not model_bench.OSDI.is_file():
            raise MeasureError(f"{model_bench.OSDI} is missing; run make model")
        if arguments.record == "linearity":
            if not arguments.core:
                raise MeasureError("the linearity record needs --core")
            record_linearity(arguments.run, arguments.core)
        else:
            (record_ron if arguments.record == "ron" else record_spike)(arguments.run)
    except (MeasureError, OSError) as error:
        print(f"model records: {error}", file=sys.stderr)
        return 1
    print(f"wrote {RECORDS.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
