"""Known-answer tests of the model bench's fits and spike figures."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import measure  # noqa: E402
import model_bench  # noqa: E402

GATES = {"p": "xdut.xtx_p_g", "n": "xdut.xtx_n_g"}


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def ramp(time, start, duration, high, rising=True):
    share = np.clip((time - start) / duration, 0.0, 1.0)
    return high * (share if rising else 1.0 - share)


# receive law

def rx_law(level, g0=58e-3, h=9e-3):
    return 1 / (g0 - h * level)


def test_receive_fit_recovers_g0_and_h():
    level = np.linspace(0, 1.8, 19)
    values, error = model_bench.fit_receive(level, rx_law(level))
    assert values["g0"] == pytest.approx(58e-3, rel=1e-9)
    assert values["h"] == pytest.approx(9e-3, rel=1e-9)
    assert error < 1e-9


def test_receive_fit_keeps_the_sign_of_h():
    level = np.linspace(0, 1.8, 19)
    values, _ = model_bench.fit_receive(level, rx_law(level, 40e-3, -5e-3))
    assert values["h"] == pytest.approx(-5e-3, rel=1e-9)


def test_receive_fit_reports_a_curved_law():
    level = np.linspace(0, 1.8, 19)
    _, error = model_bench.fit_receive(level, rx_law(level) * (1 + 0.05 * (level - 0.9) ** 2))
    assert 0.01 < error < 0.1


def write_receive(folder, resistance, swap=False):
    level = np.linspace(0, 1.8, 19)
    for sense, sign in (("sink", 1), ("source", -1)):
        drop = sign * model_bench.TEST_CURRENTS["rx_test"] * resistance(level)
        columns = {"v-sweep": level}
        for side in "pn":
            columns |= {f"v(pmut{side})": level, f"v(rx{side})": level - drop}
        if swap:
            sense = "source" if sense == "sink" else "sink"
        write_table(folder / f"receive_{sense}.txt", columns)


def test_receive_points_recover_the_law(tmp_path):
    write_receive(tmp_path, rx_law)
    level, resistance = model_bench.receive_points(tmp_path)
    assert resistance == pytest.approx(rx_law(level), rel=1e-6)
    values, _ = model_bench.fit_receive(level, resistance)
    assert values["g0"] == pytest.approx(58e-3, rel=1e-4)
    assert values["h"] == pytest.approx(9e-3, rel=1e-3)


def test_receive_with_the_currents_swapped_fails(tmp_path):
    write_receive(tmp_path, rx_law, swap=True)
    with pytest.raises(measure.MeasureError):
        model_bench.fit_receive(*model_bench.receive_points(tmp_path))


# transmit law

def tx_law(boot, series=11.4, gain=41.5e-3, threshold=0.86):
    return series + 1 / (gain * (boot - threshold))


def test_transmit_fit_recovers_series_gain_and_threshold():
    boot = np.linspace(2.1, 4.65, 11)
    values, error = model_bench.fit_transmit(boot, tx_law(boot))
    assert values["tx_rs"] == pytest.approx(11.4, rel=1e-4)
    assert values["tx_k"] == pytest.approx(41.5e-3, rel=1e-4)
    assert values["tx_vt"] == pytest.approx(0.86, abs=1e-4)
    assert error < 1e-6


@pytest.mark.parametrize("series, gain, threshold", [(0.0, 20e-3, 1.2), (25.0, 80e-3, 0.4)])
def test_transmit_fit_on_other_laws(series, gain, threshold):
    boot = np.linspace(2.0, 4.5, 11)
    values, _ = model_bench.fit_transmit(boot, tx_law(boot, series, gain, threshold))
    assert values["tx_rs"] == pytest.approx(series, abs=0.01)
    assert values["tx_k"] == pytest.approx(gain, rel=1e-3)
    assert values["tx_vt"] == pytest.approx(threshold, abs=1e-3)


def test_transmit_fit_refuses_a_switch_that_worsens_with_bootstrap():
    boot = np.linspace(2.1, 4.65, 11)
    with pytest.raises(measure.MeasureError):
        model_bench.fit_transmit(boot, tx_law(boot)[::-1])


def write_transmit(folder, swap=False):
    level = np.linspace(0, 2.5, 11)
    current = model_bench.TEST_CURRENTS["tx_test"]
    for sense, sign in (("sink", 1), ("source", -1)):
        if swap:
            sense = "source" if sense == "sink" else "sink"
        for side in "pn":
            pmut = level - sign * current * (50 + tx_law(4.65 - level))
            tx = level - sign * current * 50
            columns = {"v-sweep": level, f"v(tx{side})": tx, f"v(pmut{side})": pmut, f"v({GATES[side]})": 4.65 + 0 * level}
            write_table(folder / f"transmit_{side}_{sense}.txt", columns)


def test_transmit_points_recover_the_law(tmp_path):
    write_transmit(tmp_path)
    boot, resistance = model_bench.transmit_points(tmp_path, GATES)
    assert boot == pytest.approx(np.tile(4.65 - np.linspace(0, 2.5, 11), 2), abs=1e-9)
    values, _ = model_bench.fit_transmit(boot, resistance)
    assert values["tx_rs"] == pytest.approx(11.4, rel=1e-3)
    assert values["tx_vt"] == pytest.approx(0.86, abs=1e-3)


def test_transmit_with_the_currents_swapped_fails(tmp_path):
    write_transmit(tmp_path, swap=True)
    with pytest.raises(measure.MeasureError):
        model_bench.fit_transmit(*model_bench.transmit_points(tmp_path, GATES))


# isolation network

FREQUENCY = np.logspace(6, 9, 31)


def isolation_data(r_shunt=12.75, c_off=3.6e-15, c_out=180e-15, second_path=0.0):
    admittance, through = model_bench.isolation_response(FREQUENCY, r_shunt, c_off, c_out)
    through = through - second_path * (FREQUENCY / 1e9) ** 2
    return [through, through], [admittance, admittance]


def test_isolation_fit_recovers_the_network():
    values, error = model_bench.fit_isolation(FREQUENCY, *isolation_data())
    assert values["r_shunt"] == pytest.approx(12.75, rel=1e-6)
    assert values["c_off"] == pytest.approx(3.6e-15, rel=1e-6)
    assert values["c_out"] == pytest.approx(180e-15, rel=1e-4)
    assert error < 1e-6


def test_isolation_fit_ignores_the_second_path_in_the_real_part():
    values, _ = model_bench.fit_isolation(FREQUENCY, *isolation_data(second_path=1e-4))
    assert values["c_off"] == pytest.approx(3.6e-15, rel=1e-6)
    assert values["c_out"] == pytest.approx(180e-15, rel=1e-4)


def test_isolation_fit_splits_unequal_sides_between_them():
    throughs, admittances = isolation_data(c_off=3.0e-15)
    other_throughs, other_admittances = isolation_data(c_off=4.0e-15)
    values, error = model_bench.fit_isolation(FREQUENCY, [throughs[0], other_throughs[0]],
                                              [admittances[0], other_admittances[0]])
    assert 3.0e-15 < values["c_off"] < 4.0e-15
    assert 0.1 < error < 0.3


def test_isolation_fit_refuses_an_inductive_pin():
    throughs, admittances = isolation_data()
    with pytest.raises(measure.MeasureError):
        model_bench.fit_isolation(FREQUENCY, throughs, [np.conj(admittances[0]), admittances[1]])


def test_isolation_points_read_both_sides(tmp_path):
    throughs, admittances = isolation_data()
    for side, through in zip("pn", throughs):
        write_table(tmp_path / f"isolation_{side}.txt",
                    {"frequency": FREQUENCY, "through_re": through.real, "through_im": through.imag})
    write_table(tmp_path / "isolation_rx.txt", {"frequency": FREQUENCY} | {
        f"admittance_{side}_{part}": getattr(admittance, name)
        for side, admittance in zip("pn", admittances) for part, name in (("re", "real"), ("im", "imag"))})
    values, _ = model_bench.fit_isolation(*model_bench.isolation_points(tmp_path))
    assert values["c_off"] == pytest.approx(3.6e-15, rel=1e-6)


# bootstrap voltage

@pytest.mark.parametrize("lower", ["p", "n"])
def test_boot_voltage_is_the_lower_side_when_tx_ready_rises(tmp_path, lower):
    time = np.arange(0, 800e-9, 0.5e-9)
    charge = 420e-9
    columns = {"time": time, "v(boot_chg)": ramp(time, charge, 0.5e-9, 1.8)}
    for side in "pn":
        final = 4.40 if side == lower else 4.45
        gate = np.where(time > charge, final * (1 - np.exp(-(time - charge) / 5e-9)) + 1e-4 * (time - charge) / 1e-9, 0)
        columns |= {f"v(pmut{side})": 0 * time, f"v({GATES[side]})": gate}
    write_table(tmp_path / "boot.txt", columns)
    moment = charge + 0.25e-9 + model_bench.READY_DELAY
    expected = 4.40 * (1 - np.exp(-(moment - charge) / 5e-9)) + 1e-4 * (moment - charge) / 1e-9
    assert model_bench.boot_voltage(tmp_path, GATES, 1.8) == pytest.approx(expected, abs=1e-3)


# spike

def edge_table(heights):
    """Pulser edges as in benches/model/edges.spice, and a spike on each output on every edge of
    its own side, of the given height and sign."""
    time = np.arange(0, 760e-9, 0.05e-9)
    columns = {"time": time}
    starts = {"p": (500e-9, 620e-9), "n": (560e-9, 680e-9)}
    for side, (up, down) in starts.items():
        columns[f"v(pulse_{side})"] = ramp(time, up, 25e-9, 5.0) - ramp(time, down, 25e-9, 5.0)
        bump = ((time > up) & (time < up + 25e-9)).astype(float) - ((time > down) & (time < down + 25e-9))
        columns[f"v(rx{side})"] = 115e-6 + heights[side] * bump
    return columns


def test_spike_peaks_of_each_output(tmp_path):
    write_table(tmp_path / "edge.txt", edge_table({"p": 9e-6, "n": 7e-6}))
    peaks = model_bench.spike_peaks(tmp_path / "edge.txt", 5.0)
    assert peaks["p"] == pytest.approx(9e-6, rel=1e-6)
    assert peaks["n"] == pytest.approx(7e-6, rel=1e-6)


def test_spike_peaks_need_both_edges_of_each_side(tmp_path):
    columns = edge_table({"p": 9e-6, "n": 7e-6})
    columns["v(pulse_n)"] = ramp(columns["time"], 560e-9, 25e-9, 5.0)
    write_table(tmp_path / "edge.txt", columns)
    with pytest.raises(measure.MeasureError):
        model_bench.spike_peaks(tmp_path / "edge.txt", 5.0)


@pytest.mark.parametrize("model, transistor", [(2.0, 1.0), (1.0, 2.0)])
def test_spike_error_is_a_magnitude_in_either_order(model, transistor):
    error = model_bench.spike_error_db({"p": model * 1e-6, "n": 1e-6}, {"p": transistor * 1e-6, "n": 1e-6})
    assert error == pytest.approx(20 * np.log10(2), rel=1e-9)


@pytest.mark.parametrize("model", [{"p": 9e-6, "n": 14e-6}, {"p": 14e-6, "n": 9e-6}])
def test_spike_error_takes_the_worse_output_in_either_order(model):
    error = model_bench.spike_error_db(model, {"p": 10e-6, "n": 10e-6})
    assert error == pytest.approx(20 * np.log10(1.4), rel=1e-9)


def test_spike_error_of_a_missing_spike_fails():
    with pytest.raises(measure.MeasureError):
        model_bench.spike_error_db({"p": 0.0, "n": 9e-6}, {"p": 9e-6, "n": 9e-6})
    with pytest.raises(measure.MeasureError):
        model_bench.spike_error_db({"p": 9e-6}, {"p": 9e-6, "n": 9e-6})


# missing and garbled input

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        model_bench.receive_points(tmp_path)
    with pytest.raises(measure.MeasureError):
        model_bench.isolation_points(tmp_path)


def test_unparsed_line_fails(tmp_path):
    write_receive(tmp_path, rx_law)
    text = (tmp_path / "receive_sink.txt").read_text().split("\n")
    text[3] = text[3].replace("e-01", "e-0l", 1)
    (tmp_path / "receive_sink.txt").write_text("\n".join(text))
    with pytest.raises(measure.MeasureError):
        model_bench.receive_points(tmp_path)


def test_empty_vector_fails(tmp_path):
    (tmp_path / "boot.txt").write_text("time v(boot_chg) v(pmutp) v(xdut.xtx_p_g) v(pmutn) v(xdut.xtx_n_g)\n")
    with pytest.raises(measure.MeasureError):
        model_bench.boot_voltage(tmp_path, GATES, 1.8)
    with pytest.raises(measure.MeasureError):
        model_bench.fit_receive([], [])
    with pytest.raises(measure.MeasureError):
        model_bench.fit_isolation(np.array([]), [np.array([])], [np.array([])])


def test_a_fit_on_a_value_that_is_not_a_number_fails():
    boot = np.linspace(2.1, 4.65, 11)
    resistance = tx_law(boot)
    resistance[4] = np.nan
    with pytest.raises(measure.MeasureError):
        model_bench.fit_transmit(boot, resistance)


# netlist and decks

def test_gate_nodes_flat_and_hierarchical():
    flat = ".subckt sucre_core a b\nX7 xtx_p_boot_b vdd5 xtx_p_g vss nvt\n.ends\n"
    assert model_bench.gate_nodes(flat)["n"] == "xdut.xtx_n_g"
    hierarchical = ".subckt sucre_core a b\nxtx_p txp pmutp chg dis well_gate vdd5 vss sucre_tx\n.ends\n"
    assert model_bench.gate_nodes(hierarchical)["p"] == "xdut.xtx_p.g"
    with pytest.raises(measure.MeasureError):
        model_bench.gate_nodes(".subckt other a\n.ends\n")


def test_kit_buffer_is_added_once(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt sky130_fd_sc_hd__buf_1 A X\n.ends\n"
                     ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\nX0 a b c d nfet\n.ends\n")
    monkeypatch.setattr(model_bench, "KIT_CELLS", cells)
    assert model_bench.kit_buffer("").startswith(".subckt sky130_fd_sc_hd__buf_2 ")
    assert model_bench.kit_buffer(".SUBCKT sky130_fd_sc_hd__buf_2 A X\n.ends") == ""


def run_small_deck(tmp_path, monkeypatch, text, outputs):
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "small.sp").write_text(text)
    monkeypatch.setattr(model_bench, "DECKS", decks)
    model_bench.run_deck("small", tmp_path, ["* preamble"], {"value": "1k"}, outputs)


def test_run_deck_writes_its_outputs(tmp_path, monkeypatch):
    run_small_deck(tmp_path, monkeypatch, "* small\nr1 a 0 @value@\ni1 0 a 1m\n.control\nop\n"
                   "set wr_vecnames\nwrdata small.txt v(a)\n.endc\n.end\n", ["small.txt"])
    assert (tmp_path / "small.txt").is_file()


def test_run_deck_fails_on_an_ngspice_error(tmp_path, monkeypatch):
    with pytest.raises(measure.MeasureError):
        run_small_deck(tmp_path, monkeypatch, "* small\nr1 a 0 @value@\nx1 a nowhere\n.control\nop\n.endc\n.end\n", [])


def test_run_deck_fails_when_an_output_is_missing_or_old(tmp_path, monkeypatch):
    (tmp_path / "small.txt").write_text("from an earlier run\n")
    with pytest.raises(measure.MeasureError):
        run_small_deck(tmp_path, monkeypatch, "* small\nr1 a 0 @value@\ni1 0 a 1m\n.control\nop\n.endc\n.end\n",
                       ["small.txt"])


def test_run_deck_fails_on_an_unfilled_marker(tmp_path, monkeypatch):
    with pytest.raises(measure.MeasureError):
        run_small_deck(tmp_path, monkeypatch, "* small\nr1 a 0 @other@\n.end\n", [])


# the model in ngspice

import model_records  # noqa: E402

KNOWN = {"g0": 50e-3, "h": 10e-3, "tx_rs": 10.0, "tx_k": 40e-3, "tx_vt": 0.8, "v_boot": 4.3,
         "r_shunt": 10.0, "c_off": 5e-15, "c_out": 200e-15}
CORNER = [".param vdd=1.8", ".param vdd5=5", ".temp 27"]


@pytest.fixture
def records(tmp_path, monkeypatch):
    if not model_bench.OSDI.is_file():
        pytest.fail(f"{model_bench.OSDI} is missing; run make model first")
    monkeypatch.setattr(model_records, "OUT", tmp_path)
    monkeypatch.setattr(model_records, "RECORDS", tmp_path / "model_records.md")
    return tmp_path


def test_model_follows_the_rx_law(records):
    level, *resistances = model_records.ron_record(KNOWN, CORNER)
    assert level == pytest.approx(np.linspace(0, 1.8, 19), abs=1e-3)
    # the front end's 100 kohm bias resistor is in parallel with the switch
    for resistance in resistances:
        assert resistance == pytest.approx(1 / (50e-3 - 10e-3 * level + 1 / 100e3), rel=1e-4)


def test_model_spike_is_a_r_shunt_c_off_over_the_ramp(records):
    ramp_time = 1.25 * 20e-9
    peak = model_records.spike_of(KNOWN, CORNER, 20e-9, "known")
    assert peak == pytest.approx(5.0 / ramp_time * 10.0 * 5e-15, rel=0.02)
    doubled = model_records.spike_of(KNOWN | {"c_off": 10e-15}, CORNER, 40e-9, "slower")
    assert doubled == pytest.approx(peak, rel=0.02)


def test_model_spike_on_the_comparison_edges_of_both_sides(records):
    markers = {"root": model_bench.ROOT, "osdi": model_bench.OSDI}
    model_bench.run_deck("edge_model", records, CORNER + model_bench.parameter_lines(KNOWN), markers,
                         ["edge_model.txt"])
    peaks = model_bench.spike_peaks(records / "edge_model.txt", 5.0)
    for side in "pn":
        assert peaks[side] == pytest.approx(5.0 / 25e-9 * 10.0 * 5e-15, rel=0.02)


# records

def write_run(folder, corner="tt", drop=None, garble=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(f"* {corner}\n.param vdd=1.8\n.param vdd5=5.0\n.temp 27\n")
    lines = ["model bench: starting"]
    for name, figure, scale in model_bench.PARAMETERS:
        if figure == drop:
            continue
        text = f"{KNOWN[name] * scale:.6g}"
        lines.append(f"{figure} = {'5x8' if figure == garble else text}")
    lines.append("spike_err_db = 0.1")
    (folder / "command.log").write_text("\n".join(lines) + "\n")


def test_read_figures_of_a_tt_run(tmp_path):
    write_run(tmp_path / "tt")
    values, printed = model_records.read_figures(tmp_path / "tt")
    for name, value in KNOWN.items():
        assert values[name] == pytest.approx(value, rel=1e-5)
    assert printed["spike_err_db"] == 0.1


@pytest.mark.parametrize("change", [{"corner": "ss_cold"}, {"drop": "c_off_ff"}, {"garble": "g0_ms"}])
def test_read_figures_of_a_wrong_run_fails(tmp_path, change):
    write_run(tmp_path / "tt", **change)
    with pytest.raises(measure.MeasureError):
        model_records.read_figures(tmp_path / "tt")


def test_read_figures_without_a_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        model_records.read_figures(tmp_path / "tt")
    assert model_records.main(["ron", str(tmp_path / "tt")]) == 1


def test_corner_lines_keep_the_parameters_alone(tmp_path):
    write_run(tmp_path)
    lines = model_records.corner_lines(tmp_path)
    assert lines == [".param vdd=1.8", ".param vdd5=5.0", ".temp 27"]
    assert model_records.corner_value(lines, "vdd5") == 5.0


def test_limits_are_the_locked_rows():
    assert model_records.limit("rx_spike", "mV") == 2.0
    assert model_records.limit("rx_on_resistance", "ohm") == 100
    with pytest.raises(measure.MeasureError):
        model_records.limit("rx_spike", "uV")


@pytest.mark.parametrize("value, within", [(1.99, True), (2.0, True), (2.01, False)])
def test_verdict_marks_a_row_over_the_limit(value, within):
    assert (model_records.verdict(value, 2.0) == "yes") == within


def test_a_section_is_replaced_and_the_others_kept(tmp_path, monkeypatch):
    monkeypatch.setattr(model_records, "RECORDS", tmp_path / "model_records.md")
    model_records.write_section("## First", ["one"])
    model_records.write_section("## Second", ["two"])
    model_records.write_section("## First", ["three"])
    text = (tmp_path / "model_records.md").read_text()
    assert text.startswith(model_records.TITLE)
    assert "one" not in text
    assert text.index("## First") < text.index("three") < text.index("## Second") < text.index("two")
