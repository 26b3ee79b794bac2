"""Model bench: fits the behavioural model of SUCRE to the extracted core at one corner, then
runs both on the same pulser edges and prints the figures as "name = number"."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit, least_squares

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402
from measure import MeasureError, vector  # noqa: E402
DECKS = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "model" / "sucre.osdi"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BUFFER = "sky130_fd_sc_hd__buf_2"

TEST_CURRENTS = {"rx_test": 100e-6, "tx_test": 1e-3}

# tx_ready rises 16 cycles of the 50 MHz clock after the sequencer reaches count 5
READY_DELAY = 16 * 20e-9

# model parameter, printed figure, scale from parameter to figure
PARAMETERS = [
    ("g0", "g0_ms", 1e3),
    ("h", "h_ms_per_v", 1e3),
    ("tx_rs", "tx_rs_ohm", 1.0),
    ("tx_k", "tx_k_ms_per_v", 1e3),
    ("tx_vt", "tx_vt_v", 1.0),
    ("v_boot", "v_boot_v", 1.0),
    ("r_shunt", "r_shunt_ohm", 1.0),
    ("c_off", "c_off_ff", 1e15),
    ("c_out", "c_out_ff", 1e15),
]

NGSPICE_TROUBLE = re.compile(
    r"^\s*error|fatal|aborted|interrupted|timestep too small|singular matrix|no convergence|"
    r"unable to find|unknown (subckt|model|parameter)|could not find", re.I | re.M)


# fits

def line_fit(x, y):
    """Slope and intercept of the least-squares line, and its largest error relative to y."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.size < 3 or x.size != y.size:
        raise MeasureError(f"a line fit needs three or more pairs, got {x.size} and {y.size} values")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("a fitted value is not a number")
    if np.ptp(x) <= 0:
        raise MeasureError("a line fit needs more than one abscissa")
    slope, intercept = np.polyfit(x, y, 1)
    error = float(np.max(np.abs(slope * x + intercept - y) / np.abs(y)))
    return float(slope), float(intercept), error


def fit_receive(level, resistance):
    """g0 and h of g = g0 - h v, from the on-resistance at each common-mode level v."""
    resistance = np.asarray(resistance, float)
    if np.any(resistance <= 0):
        raise MeasureError("an RX on-resistance is not positive")
    slope, intercept, error = line_fit(level, 1.0 / resistance)
    return {"g0": intercept, "h": -slope}, error


def fit_transmit(boot, resistance):
    """tx_rs, tx_k and tx_vt of r = tx_rs + 1 / (tx_k (v_boot - tx_vt)), from the on-resistance
    at each bootstrap voltage."""
    boot, resistance = np.asarray(boot, float), np.asarray(resistance, float)
    if boot.size < 4 or boot.size != resistance.size:
        raise MeasureError(f"the TX fit needs four or more pairs, got {boot.size} and {resistance.size} values")
    if not (np.all(np.isfinite(boot)) and np.all(np.isfinite(resistance))):
        raise MeasureError("a TX value is not a number")
    if np.any(resistance <= 0):
        raise MeasureError("a TX on-resistance is not positive")
    if np.ptp(boot) <= 0:
        raise MeasureError("the TX fit needs more than one bootstrap voltage")

    def law(volts, series, gain, threshold):
        return series + 1 / (gain * (volts - threshold))

    # first guess with half the least resistance taken as the series part
    series = 0.5 * float(np.min(resistance))
    slope, intercept = np.polyfit(boot, 1 / (resistance - series), 1)
    if slope <= 0:
        raise MeasureError("the TX switch conducts less with more bootstrap voltage")
    guess = [series, slope, min(-intercept / slope, float(np.min(boot)) - 0.1)]
    try:
        found, _ = curve_fit(law, boot, resistance, p0=guess, x_scale=[series, slope, 1.0],
                             bounds=([0, 0, -np.inf], [float(np.min(resistance)), np.inf, float(np.min(boot))]))
    except (RuntimeError, ValueError) as error:
        raise MeasureError(f"the TX fit failed: {error}") from None
    error = float(np.max(np.abs(law(boot, *found) / resistance - 1)))
    return {"tx_rs": float(found[0]), "tx_k": float(found[1]), "tx_vt": float(found[2])}, error


def isolation_response(frequency, r_shunt, c_off, c_out):
    """Admittance into the RX pin and transfer from the PMUT pin to it, PMUT pin at AC ground."""
    omega = 2 * np.pi * np.asarray(frequency, float)
    admittance = 1 / r_shunt + 1j * omega * (c_off + c_out)
    return admittance, 1j * omega * c_off / admittance


def fit_isolation(frequency, throughs, admittances):
    """r_shunt, c_off and c_out from the transfer PMUT to RX and the admittance into RX, each a
    list with one complex array for each side."""
    frequency = np.asarray(frequency, float)
    if frequency.size < 3 or np.any(frequency <= 0):
        raise MeasureError("the isolation fit needs three or more positive frequencies")
    throughs = [np.asarray(values, complex) for values in throughs]
    admittances = [np.asarray(values, complex) for values in admittances]
    for values in throughs + admittances:
        if values.shape != frequency.shape or not np.all(np.isfinite(values)):
            raise MeasureError("an isolation response is empty, misshapen or not a number")
    if any(np.any(values.imag <= 0) for values in throughs + admittances):
        raise MeasureError("the RX pin in transmit is not capacitive against PMUT and ground")
    if any(np.any(values.real <= 0) for values in admittances):
        raise MeasureError("the RX pin in transmit has no resistance to ground")
    omega = 2 * np.pi * frequency

    # first guess straight from the data, then fitted in ohm, fF and fF
    admittance = np.mean(admittances, axis=0)
    r_guess = 1 / float(np.real(admittance[0]))
    c_off_guess = float(np.median(np.imag(np.mean(throughs, axis=0) * admittance) / omega))
    c_total_guess = float(np.imag(admittance[-1]) / omega[-1])
    guess = [r_guess, c_off_guess * 1e15, max(c_total_guess - c_off_guess, c_off_guess) * 1e15]

    # Each part is weighed against itself. The real part of the transfer is left out: it
    # comes from a second path through the series gate that rises with the square of the
    # frequency and does not show on a 20 ns edge.
    def errors(r_shunt, c_off, c_out):
        model_admittance, model_through = isolation_response(frequency, r_shunt, c_off, c_out)
        parts = [model_through.imag / values.imag - 1 for values in throughs]
        parts += [model_admittance.real / values.real - 1 for values in admittances]
        parts += [model_admittance.imag / values.imag - 1 for values in admittances]
        return np.concatenate(parts)

    result = least_squares(lambda x: errors(x[0], x[1] * 1e-15, x[2] * 1e-15), guess,
                           bounds=([0, 0, 0], [np.inf, np.inf, np.inf]), x_scale="jac")
    if not result.success:
        raise MeasureError(f"the isolation fit did not converge: {result.message}")
    r_shunt, c_off, c_out = result.x[0], result.x[1] * 1e-15, result.x[2] * 1e-15
    error = float(np.max(np.abs(errors(r_shunt, c_off, c_out))))
    return {"r_shunt": float(r_shunt), "c_off": float(c_off), "c_out": float(c_out)}, error


# runs of the decks

def on_resistance(sink, source, pin, node, current):
    """Resistance from pin to node, from the drops with a test current drawn and returned."""
    return ((vector(sink, pin) - vector(sink, node)) - (vector(source, pin) - vector(source, node))) / (2 * current)


def receive_points(folder):
    """(common-mode level, on-resistance) of both sides over the receive sweep."""
    sink = measure.read_table(folder / "receive_sink.txt", "v-sweep")
    source = measure.read_table(folder / "receive_source.txt", "v-sweep")
    levels, resistances = [], []
    for side in "pn":
        resistances.append(on_resistance(sink, source, f"pmut{side}", f"rx{side}", TEST_CURRENTS["rx_test"]))
        levels.append(sum(0.25 * (vector(table, f"pmut{side}") + vector(table, f"rx{side}")) for table in (sink, source)))
    return np.concatenate(levels), np.concatenate(resistances)


def transmit_points(folder, gates):
    """(bootstrap voltage, on-resistance) of both TX switches over the sweeps of the pulser level."""
    boots, resistances = [], []
    for side in "pn":
        sink = measure.read_table(folder / f"transmit_{side}_sink.txt", "v-sweep")
        source = measure.read_table(folder / f"transmit_{side}_source.txt", "v-sweep")
        resistances.append(on_resistance(source, sink, f"pmut{side}", f"tx{side}", TEST_CURRENTS["tx_test"]))
        boots.append(sum(0.5 * (vector(table, gates[side]) - vector(table, f"pmut{side}")) for table in (sink, source)))
    return np.concatenate(boots), np.concatenate(resistances)


def boot_voltage(folder, gates, vdd18):
    """Lower bootstrap voltage of the two sides at the moment tx_ready would rise."""
    table = measure.read_table(folder / "boot.txt")
    time = table["time"]
    moment = measure.crossing(time, vector(table, "boot_chg"), 0.5 * vdd18) + READY_DELAY
    return measure.worst((measure.at(time, vector(table, gates[side]) - vector(table, f"pmut{side}"), moment)
                          for side in "pn"), min)


def isolation_points(folder):
    """Frequencies, and for each side the transfer PMUT to RX and the admittance into RX."""
    through = {side: measure.read_table(folder / f"isolation_{side}.txt", "frequency") for side in "pn"}
    into = measure.read_table(folder / "isolation_rx.txt", "frequency")
    frequency = through["p"]["frequency"]
    for table in (through["n"], into):
        if table["frequency"].shape != frequency.shape or not np.allclose(table["frequency"], frequency):
            raise MeasureError("the isolation runs are not on the same frequencies")
    throughs = [vector(through[side], "through_re") + 1j * vector(through[side], "through_im") for side in "pn"]
    admittances = [vector(into, f"admittance_{side}_re") + 1j * vector(into, f"admittance_{side}_im") for side in "pn"]
    return frequency, throughs, admittances


def spike_peaks(path, vdd5):
    """Peak at each RX output against the level before every pulser edge, within the spacing of the
    edges."""
    try:
        return measure.spike_peaks(measure.read_table(path), vdd5)
    except MeasureError as error:
        raise MeasureError(f"{path.name}: {error}") from None


def spike_error_db(model, transistor):
    """Largest magnitude of 20 log10(model / transistor) over the RX outputs."""
    if set(model) != set(transistor) or not model:
        raise MeasureError("the model and the transistors have different RX outputs")
    for peaks in (model, transistor):
        if any(not np.isfinite(peak) or peak <= 0 for peak in peaks.values()):
            raise MeasureError("a spike peak is not a positive number")
    return measure.worst(abs(20 * np.log10(model[side] / transistor[side])) for side in sorted(model))


# ngspice

def gate_nodes(netlist):
    """Vector names of the bootstrapped gates: flat in an extracted core, hierarchical otherwise."""
    core = re.search(r"(?ims)^\.subckt\s+sucre_core\b.*?^\.ends", netlist)
    if not core:
        raise MeasureError("the netlist has no sucre_core")
    flat = re.search(r"\bxtx_p_g\b", core[0], re.I)
    return {side: f"xdut.xtx_{side}_g" if flat else f"xdut.xtx_{side}.g" for side in "pn"}


def kit_buffer(netlist):
    """The kit buffer's subcircuit, unless the netlist already holds it."""
    if re.search(rf"(?im)^\.subckt\s+{BUFFER}\b", netlist):
        return ""
    cell = re.search(rf"(?ims)^\.subckt\s+{BUFFER}\b.*?^\.ends\b[^\n]*", KIT_CELLS.read_text())
    if not cell:
        raise MeasureError(f"{KIT_CELLS} has no {BUFFER}")
    return cell[0] + "\n"


def run_deck(name, folder, preamble, markers, outputs):
    """Write benches/model/NAME.sp into folder after the preamble, with its @markers@ filled, and
    run it. Every file in outputs is removed first and must be written again."""
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    title, body = (DECKS / f"{name}.sp").read_text().split("\n", 1)
    for marker, value in markers.items():
        body = body.replace(f"@{marker}@", str(value))
    if left := re.search(r"@\w+@", body):
        raise MeasureError(f"{name}.sp: {left[0]} is not filled")
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([title, *preamble, body]))
    log = folder / f"{name}.log"
    with log.open("w") as output:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL).returncode
    text = log.read_text(errors="replace")
    if status != 0 or (trouble := NGSPICE_TROUBLE.search(text)):
        reason = f"exit status {status}" if status else trouble[0].strip()
        raise MeasureError(f"ngspice failed on {name}.sp ({reason}); see {log}")
    for output in outputs:
        if not (folder / output).is_file():
            raise MeasureError(f"{name}.sp wrote no {output}; see {log}")


def parameter_lines(values):
    return [".param " + " ".join(f"{name}={values[name]:.9g}" for name, _, _ in PARAMETERS)]


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
        vdd18 = float(os.environ["SIGNOFF_VDD"])
        vdd5 = float(os.environ["SIGNOFF_VDD5"])
    except (KeyError, ValueError) as error:
        print(f"model bench: the corner is not set ({error})", file=sys.stderr)
        return 2
    try:
        if not OSDI.is_file():
            raise MeasureError(f"{OSDI} is missing; run make model")
        netlist = netlist_path.read_text()
        gates = gate_nodes(netlist)
        buffer = folder / "kit_buffer.spice"
        buffer.write_text(kit_buffer(netlist))
        currents = [".param " + " ".join(f"{name}={value:g}" for name, value in TEST_CURRENTS.items())]
        core = [f".include {header}", f".include {netlist_path}", f".include {buffer}", *currents]
        markers = {"root": ROOT, "gate_p": gates["p"], "gate_n": gates["n"]}

        # fitting runs
        run_deck("receive", folder, core, markers, ["receive_sink.txt", "receive_source.txt"])
        values, rx_error = fit_receive(*receive_points(folder))
        run_deck("transmit", folder, core, markers,
                 [f"transmit_{side}_{sense}.txt" for side in "pn" for sense in ("sink", "source")]
                 + [f"isolation_{name}.txt" for name in ("p", "n", "rx")])
        tx, tx_error = fit_transmit(*transmit_points(folder, gates))
        isolation, isolation_error = fit_isolation(*isolation_points(folder))
        run_deck("boot", folder, core, markers, ["boot.txt"])
        values |= tx | isolation | {"v_boot": boot_voltage(folder, gates, vdd18)}

        # the comparison edges
        run_deck("edge", folder, core, markers, ["edge.txt"])
        transistor = spike_peaks(folder / "edge.txt", vdd5)
        run_deck("edge_model", folder, [f".include {header}", *parameter_lines(values)], markers | {"osdi": OSDI},
                 ["edge_model.txt"])
        model = spike_peaks(folder / "edge_model.txt", vdd5)
        error_db = spike_error_db(model, transistor)
    except (MeasureError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    figures = {figure: values[name] * scale for name, figure, scale in PARAMETERS}
    figures |= {
        "rx_law_error_pct": 100 * rx_error,
        "tx_ron_ohm": values["tx_rs"] + 1 / (values["tx_k"] * (values["v_boot"] - values["tx_vt"])),
        "tx_law_error_pct": 100 * tx_error,
        "isolation_fit_error_pct": 100 * isolation_error,
        "spike_transistor_uv": max(transistor.values()) * 1e6,
        "spike_model_uv": max(model.values()) * 1e6,
        "spike_err_db": error_db,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
