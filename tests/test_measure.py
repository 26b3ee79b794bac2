"""Known-answer tests of the bench measurements."""

import struct
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
STEP = 0.05e-9


def ramp(time, start, duration, high, rising=True):
    """A linear ramp from 0 to high (or back) over duration, starting at start."""
    share = np.clip((time - start) / duration, 0.0, 1.0)
    return high * (share if rising else 1.0 - share)


def rc_response(time, start, duration, high, tau):
    """The exact response of an RC low-pass to a linear ramp (closed form)."""
    t = np.clip(time - start, 0.0, None)
    slope = high / duration
    during = slope * (t - tau * (1.0 - np.exp(-t / tau)))
    end = slope * (duration - tau * (1.0 - np.exp(-duration / tau)))
    after = high - (high - end) * np.exp(-(t - duration) / tau)
    return np.where(t < duration, during, after)


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# crossings and edges

def test_rise_time_of_a_linear_ramp_is_eight_tenths_of_it():
    time = np.arange(0, 200e-9, STEP)
    values = ramp(time, 50e-9, 25e-9, 5.0)
    assert measure.rise_time(time, values, 0.0, 5.0, 0.0) == pytest.approx(20e-9, rel=1e-3)


def test_rise_time_of_an_rc_step_is_2_2_tau():
    time = np.arange(0, 1e-6, 0.01e-9)
    tau = 20e-9
    values = rc_response(time, 100e-9, 0.01e-9, 1.0, tau)
    assert measure.rise_time(time, values, 0.0, 1.0, 0.0) == pytest.approx(np.log(9) * tau, rel=2e-3)


def test_rise_time_ignores_a_fall_and_a_rise_before_start():
    time = np.arange(0, 400e-9, STEP)
    values = ramp(time, 10e-9, 5e-9, 5.0) - ramp(time, 50e-9, 5e-9, 5.0) + ramp(time, 200e-9, 50e-9, 5.0)
    assert measure.rise_time(time, values, 0.0, 5.0, 100e-9) == pytest.approx(40e-9, rel=1e-3)


def test_a_falling_signal_has_no_rise():
    time = np.arange(0, 200e-9, STEP)
    with pytest.raises(measure.MeasureError):
        measure.rise_time(time, ramp(time, 50e-9, 25e-9, 5.0, rising=False), 0.0, 5.0, 0.0)


def test_edges_are_found_in_order_with_their_sense():
    time = np.arange(0, 1e-6, STEP)
    values = ramp(time, 100e-9, 25e-9, 5.0) - ramp(time, 600e-9, 25e-9, 5.0)
    found = measure.edges(time, values, 5.0)
    assert [rising for _, _, rising in found] == [True, False]
    assert found[0][0] == pytest.approx(100.25e-9, abs=0.1e-9)
    assert found[1][1] == pytest.approx(624.75e-9, abs=0.1e-9)


# on-voltage

def test_on_voltage_of_a_ramp_through_a_resistor_into_a_capacitor():
    # 5 V in 25 ns through 30 ohm into 20 pF: the drop settles at R C dV/dt = 0.12 V.
    time = np.arange(0, 300e-9, 0.01e-9)
    tau = 30 * 20e-12
    source = ramp(time, 50e-9, 25e-9, 5.0)
    load = rc_response(time, 50e-9, 25e-9, 5.0, tau)
    volts = measure.on_voltage(time, source, load, [(50e-9, 90e-9)])
    assert volts == pytest.approx(30 * 20e-12 * 5.0 / 25e-9, rel=0.01)


def test_on_voltage_outside_every_window_is_not_seen():
    time = np.arange(0, 300e-9, STEP)
    across = np.where((time > 200e-9) & (time < 210e-9), 1.0, 0.1)
    assert measure.on_voltage(time, across, np.zeros_like(time), [(0, 100e-9)]) == pytest.approx(0.1)


@pytest.mark.parametrize("first, second", [(0.1, 0.25), (0.25, 0.1)])
def test_on_voltage_takes_the_worse_window_in_either_order(first, second):
    time = np.arange(0, 400e-9, STEP)
    across = np.where(time < 200e-9, first, second)
    assert measure.on_voltage(time, across, np.zeros_like(time), [(0, 150e-9), (250e-9, 350e-9)]) == pytest.approx(0.25)


def test_on_voltage_is_a_magnitude():
    time = np.arange(0, 100e-9, STEP)
    assert measure.on_voltage(time, -0.2 * np.ones_like(time), np.zeros_like(time), [(0, 90e-9)]) == pytest.approx(0.2)


# spike

def test_spike_of_a_known_pulse_above_and_below_the_base():
    time = np.arange(0, 1e-6, STEP)
    base = 1e-4
    values = base + 0.3e-3 * np.exp(-((time - 120e-9) / 5e-9) ** 2) - 0.5e-3 * np.exp(-((time - 620e-9) / 5e-9) ** 2)
    assert measure.spike_peak(time, values, [100e-9], 200e-9) == pytest.approx(0.3e-3, rel=1e-3)
    assert measure.spike_peak(time, values, [600e-9], 200e-9) == pytest.approx(0.5e-3, rel=1e-3)


@pytest.mark.parametrize("order", [(0.2e-3, 0.7e-3), (0.7e-3, 0.2e-3)])
def test_spike_takes_the_worse_edge_in_either_order(order):
    time = np.arange(0, 1e-6, STEP)
    values = sum(height * np.exp(-((time - centre) / 5e-9) ** 2) for height, centre in zip(order, (150e-9, 650e-9)))
    assert measure.spike_peak(time, values, [100e-9, 600e-9], 200e-9) == pytest.approx(0.7e-3, rel=1e-3)


def test_spike_is_measured_from_the_level_before_the_edge():
    time = np.arange(0, 1e-6, STEP)
    values = 0.9 + 0.4e-3 * np.exp(-((time - 150e-9) / 5e-9) ** 2)
    assert measure.spike_peak(time, values, [100e-9], 200e-9) == pytest.approx(0.4e-3, rel=1e-3)


# settling

def test_settle_time_of_an_exponential():
    time = np.arange(0, 40e-6, 1e-9)
    tau = 2.4e-6
    values = 0.9 * (1.0 - np.exp(-np.clip(time - 1e-6, 0, None) / tau))
    assert measure.settle_time(time, values, 0.9, 1e-3, 1e-6) == pytest.approx(tau * np.log(900), rel=1e-3)


def test_settle_that_never_happens_fails():
    time = np.arange(0, 10e-6, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, 0.8 * np.ones_like(time), 0.9, 1e-3, 0.0)


# idle: receive pins after the shunts open

def idle_run(folder, tau_p, tau_n, opened=3e-6):
    time = np.arange(0, 30e-6, 5e-9)
    shunt = np.where((time > 0.2e-6) & (time < opened), 1.8, 0.0)
    columns = {"time": time, "v(shunt_on)": shunt}
    for side, tau in (("p", tau_p), ("n", tau_n)):
        columns[f"v(rx{side})"] = 0.9 * (1.0 - np.exp(-np.clip(time - opened, 0, None) / tau))
    write_table(folder / "idle.txt", columns)


@pytest.mark.parametrize("tau_p, tau_n", [(2.2e-6, 1.1e-6), (1.1e-6, 2.2e-6)])
def test_idle_settle_is_the_slower_side_from_the_last_shunt_fall(tmp_path, tau_p, tau_n):
    idle_run(tmp_path, tau_p, tau_n)
    figures = measure.idle(tmp_path, 1.8)
    assert figures["rx_settle_us"] == pytest.approx(2.2 * np.log(900), rel=2e-3)


def test_idle_settle_counts_from_the_shunt_opening_not_from_zero(tmp_path):
    idle_run(tmp_path, 1e-6, 1e-6, opened=6e-6)
    assert measure.idle(tmp_path, 1.8)["rx_settle_us"] == pytest.approx(np.log(900), rel=2e-3)


def test_idle_without_a_shunt_fall_fails(tmp_path):
    time = np.arange(0, 30e-6, 5e-9)
    write_table(tmp_path / "idle.txt", {"time": time, "v(shunt_on)": np.zeros_like(time),
                                        "v(rxp)": 0.9 + 0 * time, "v(rxn)": 0.9 + 0 * time})
    with pytest.raises(measure.MeasureError):
        measure.idle(tmp_path, 1.8)


def test_idle_without_its_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.idle(tmp_path, 1.8)


# bench files

def test_tx_edge_bench_on_a_known_waveform(tmp_path):
    time = np.arange(0, 2.2e-6, 0.02e-9)
    tau = (50 + 25) * 20e-12
    columns = {"time": time}
    for side, (up, down) in {"p": (1e-6, 1.5e-6), "n": (1.5e-6, 2e-6)}.items():
        pulse = ramp(time, up, 25e-9, 5.0) - ramp(time, down, 25e-9, 5.0)
        pmut = rc_response(time, up, 25e-9, 5.0, tau) - rc_response(time, down, 25e-9, 5.0, tau)
        tx = pmut + (pulse - pmut) * 25 / 75
        columns |= {f"v(pulse_{side})": pulse, f"v(tx{side})": tx, f"v(pmut{side})": pmut}
    write_table(tmp_path / "tx_edge.txt", columns)
    figures = measure.tx_edge(tmp_path, 5.0)
    assert figures["von_v"] == pytest.approx(25 * 20e-12 * 5.0 / 25e-9, rel=0.02)
    expected_rise = measure.rise_time(time, rc_response(time, 1e-6, 25e-9, 5.0, tau), 0, 5.0, 0)
    assert figures["rise_ns"] == pytest.approx(expected_rise * 1e9, rel=1e-3)
    assert 20.0 < figures["rise_ns"] < 22.0


def test_spike_bench_on_a_known_waveform(tmp_path):
    time = np.arange(0, 2.25e-6, 0.05e-9)
    columns = {"time": time}
    for side, (up, down) in {"p": (1e-6, 1.5e-6), "n": (1.5e-6, 2e-6)}.items():
        pulse = ramp(time, up, 25e-9, 5.0) - ramp(time, down, 25e-9, 5.0)
        height = 0.2e-3 if side == "p" else 0.35e-3
        rx = 1e-4 + height * (np.exp(-((time - up - 15e-9) / 3e-9) ** 2) - np.exp(-((time - down - 15e-9) / 3e-9) ** 2))
        columns |= {f"v(pulse_{side})": pulse, f"v(rx{side})": rx}
    write_table(tmp_path / "spike.txt", columns)
    assert measure.spike(tmp_path, 5.0)["peak_mv"] == pytest.approx(0.35, rel=1e-3)


def test_spike_bench_reads_each_output_on_the_other_side_edges(tmp_path):
    time = np.arange(0, 2.75e-6, 0.05e-9)
    columns = {"time": time}
    for side, (up, down) in {"p": (1e-6, 1.5e-6), "n": (2e-6, 2.5e-6)}.items():
        columns[f"v(pulse_{side})"] = ramp(time, up, 25e-9, 5.0) - ramp(time, down, 25e-9, 5.0)
    # rxn moves only on the txp edges, rxp on none
    columns["v(rxp)"] = 0.9 + 0 * time
    columns["v(rxn)"] = 0.9 - 0.25e-3 * np.exp(-((time - 1.515e-6) / 3e-9) ** 2)
    write_table(tmp_path / "spike.txt", columns)
    assert measure.spike(tmp_path, 5.0)["peak_mv"] == pytest.approx(0.25, rel=1e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.tx_edge(tmp_path, 5.0)
    assert measure.main(["spike", str(tmp_path), "--vdd5", "5"]) == 1


def test_garbled_file_fails(tmp_path):
    (tmp_path / "spike.txt").write_text("time v(pulse_p) v(pulse_n) v(rxp) v(rxn)\n0 0 0 0.1 0.1\n1e-9 0 zero 0.1 0.1\n")
    with pytest.raises(measure.MeasureError):
        measure.spike(tmp_path, 5.0)


def test_truncated_row_fails(tmp_path):
    (tmp_path / "spike.txt").write_text("time v(pulse_p) v(pulse_n) v(rxp) v(rxn)\n0 0 0 0.1 0.1\n1e-9 0 0 0.1\n")
    with pytest.raises(measure.MeasureError):
        measure.spike(tmp_path, 5.0)


def test_missing_vector_fails(tmp_path):
    time = np.arange(0, 2.25e-6, 1e-9)
    write_table(tmp_path / "spike.txt", {"time": time, "v(pulse_p)": 0 * time, "v(rxp)": 0 * time})
    with pytest.raises(measure.MeasureError):
        measure.spike(tmp_path, 5.0)


def test_bench_with_no_edge_fails(tmp_path):
    time = np.arange(0, 2.25e-6, 1e-9)
    write_table(tmp_path / "spike.txt", {"time": time, "v(pulse_p)": 0 * time, "v(pulse_n)": 0 * time,
                                         "v(rxp)": 0 * time, "v(rxn)": 0 * time})
    with pytest.raises(measure.MeasureError):
        measure.spike(tmp_path, 5.0)


# raw files and the netlist walk

def write_raw(path, names, table):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


def test_raw_file_round_trip(tmp_path):
    table = np.column_stack([np.linspace(0, 1e-6, 11), np.linspace(0, 1, 11), np.linspace(1, 0, 11)])
    write_raw(tmp_path / "a.raw", ["time", "v(a)", "xdut.g"], table)
    vectors = measure.read_raw(tmp_path / "a.raw")
    assert np.allclose(measure.vector(vectors, "a"), np.linspace(0, 1, 11))
    assert np.allclose(measure.vector(vectors, "xdut.g"), np.linspace(1, 0, 11))


def test_truncated_raw_file_fails(tmp_path):
    table = np.column_stack([np.linspace(0, 1e-6, 11), np.linspace(0, 1, 11)])
    write_raw(tmp_path / "a.raw", ["time", "v(a)"], table)
    (tmp_path / "a.raw").write_bytes((tmp_path / "a.raw").read_bytes()[:-40])
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "a.raw")


def test_mosfets_are_found_through_the_hierarchy():
    text = (CASES / "hierarchy.spice").read_text()
    devices = measure.mosfets(text, "xdut")
    assert sorted(devices) == sorted([
        ("xdut.xa.xm1", "out", "xdut.xa.g", "0", "vss"),
        ("xdut.xa.xm2", "out", "in", "xdut.xa.g", "xdut.xa.g"),
        ("xdut.xb.xm1", "xdut.mid", "xdut.xb.g", "0", "vss"),
        ("xdut.xb.xm2", "xdut.mid", "xdut.mid", "xdut.xb.g", "xdut.xb.g"),
    ])


@pytest.mark.parametrize("late", [False, True])
def test_oxide_takes_the_largest_pair_whichever_device_comes_first(late):
    time = np.linspace(0, 1e-6, 101)
    vectors = {"time": time, "d1": 0 * time, "g1": 0 * time + 5.0, "s1": 0 * time + 0.5, "b1": 0 * time,
               "d2": 0 * time, "g2": 0 * time + 1.0, "s2": 0 * time, "b2": -4.9 * (time > 0.5e-6)}
    devices = [("m1", "d1", "g1", "s1", "b1"), ("m2", "d2", "g2", "s2", "b2")]
    volts, device, pair = measure.oxide(vectors, devices[::-1] if late else devices)
    assert (round(volts, 6), device, pair) == (5.9, "m2", "gb")


def test_oxide_fails_on_a_node_that_was_not_saved():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.oxide({"time": time, "g": time}, [("m1", "d", "g", "s", "b")])


# sequencer timing seen by the system bench

def steps(time, moments, start_high=False):
    """A 1.8 V logic level that toggles at each moment."""
    level = np.full_like(time, 1.8 if start_high else 0.0)
    for moment in moments:
        level = np.where(time >= moment, 1.8 - level, level)
    return level


def timing_vectors(entry_gap, exit_gap, hold):
    time = np.arange(0, 12e-6, 1e-9)
    return time, {
        "time": time,
        "tx_req_level": steps(time, [0.5e-6, 3e-6]),
        "rst_n": 1.8 + 0 * time,
        "shunt_on": steps(time, [0.6e-6, 3.4e-6 + hold]),
        "rx_on": steps(time, [0.7e-6, 3.4e-6], start_high=True),
        "boot_dis": steps(time, [0.9e-6, 3.2e-6 + exit_gap], start_high=True),
        "boot_chg": steps(time, [0.9e-6 + entry_gap, 3.2e-6]),
    }


@pytest.mark.parametrize("entry_gap, exit_gap", [(80e-9, 120e-9), (120e-9, 80e-9)])
def test_dead_time_is_the_shorter_gap_in_either_order(entry_gap, exit_gap):
    time, vectors = timing_vectors(entry_gap, exit_gap, 2.56e-6)
    figures = measure.sequencer_timing(time, vectors, 1.8)
    assert figures["dead_time_ns"] == pytest.approx(80, abs=1.5)
    assert figures["ringdown_us"] == pytest.approx(2.56, abs=0.002)


def test_dead_time_leaves_out_a_reset():
    time, vectors = timing_vectors(80e-9, 80e-9, 2.56e-6)
    vectors["rst_n"] = 1.8 - steps(time, [3.1e-6, 3.3e-6])
    vectors["boot_dis"] = steps(time, [0.9e-6, 3.2e-6], start_high=True)
    assert measure.sequencer_timing(time, vectors, 1.8)["dead_time_ns"] == pytest.approx(80, abs=1.5)


def test_timing_without_an_exit_fails():
    time, vectors = timing_vectors(80e-9, 80e-9, 2.56e-6)
    vectors["shunt_on"] = steps(time, [0.6e-6])
    with pytest.raises(measure.MeasureError):
        measure.sequencer_timing(time, vectors, 1.8)


def test_a_vector_of_an_extracted_cell_is_found_by_its_schematic_name():
    vectors = {"time": np.array([0.0, 1.0]), "v(xdut.xtx_p_g)": np.array([1.0, 2.0])}
    assert list(measure.vector(vectors, "xdut.xtx_p.g")) == [1.0, 2.0]
    with pytest.raises(measure.MeasureError):
        measure.vector(vectors, "xdut.xtx_n.g")


# PMUT pins, wells and the charger's ranges

def exit_vectors(time, pin_dip, well_dip):
    """Both pins and wells at ground, with a dip on the P pin and on the N well."""
    flat = 0 * time
    return {"time": time, "pmutp": flat - pin_dip * ((time > 1e-6) & (time < 1.2e-6)), "pmutn": flat + 0.01,
            "v(xdut.xtx_p_pw)": flat, "v(xdut.xtx_n_pw)": flat - well_dip * ((time > 2e-6) & (time < 2.1e-6))}


NODES = ["pmutp", "pmutn", "xdut.xtx_p.pw", "xdut.xtx_n.pw"]


@pytest.mark.parametrize("pin_dip, well_dip", [(0.46, 0.21), (0.21, 0.46)])
def test_undershoot_is_the_deeper_dip_of_a_pin_or_a_well(pin_dip, well_dip):
    time = np.arange(0, 3e-6, 1e-9)
    assert measure.undershoot(exit_vectors(time, pin_dip, well_dip), NODES) == pytest.approx(-0.46)


def test_undershoot_is_signed():
    time = np.arange(0, 3e-6, 1e-9)
    vectors = exit_vectors(time, 0.0, 0.0)
    vectors["pmutp"] = vectors["pmutp"] + 5.0 * ((time > 1e-6) & (time < 1.5e-6))
    assert measure.undershoot(vectors, NODES) == pytest.approx(0.0)


def test_undershoot_without_a_well_fails():
    time = np.arange(0, 3e-6, 1e-9)
    vectors = exit_vectors(time, 0.46, 0.21)
    del vectors["v(xdut.xtx_n_pw)"]
    with pytest.raises(measure.MeasureError):
        measure.undershoot(vectors, NODES)


def charger_vectors(time, dip_p, dip_n, lift):
    """MC on both sides at ff_hot: G charged to 4.8 V then held at ground with a dip below it,
    boot_b at vdd5 and grounded 0.2 us before G, the N side's boot_b lifted above vdd5 once."""
    flat = 0 * time
    early = time < 1e-6
    vectors = {"time": time, "vdd5": flat + 5.5, "vss": flat}
    for side, dip in (("p", dip_p), ("n", dip_n)):
        vectors[f"xdut.xtx_{side}.g"] = np.where(early, 4.8, 0.0) - dip * ((time > 2e-6) & (time < 2.05e-6))
        vectors[f"xdut.xtx_{side}.boot_b"] = np.where(time < 0.8e-6, 5.5, 0.0)
    vectors["xdut.xtx_n.boot_b"] = vectors["xdut.xtx_n.boot_b"] + lift * ((time > 0.5e-6) & (time < 0.6e-6))
    return vectors


@pytest.mark.parametrize("dip_p, dip_n", [(0.045, 0.02), (0.02, 0.045)])
def test_charger_ranges_of_a_known_case(dip_p, dip_n):
    time = np.arange(0, 3e-6, 1e-9)
    figures = measure.charger_ranges(charger_vectors(time, dip_p, dip_n, 0.1))
    assert figures["charger_vgs_v"] == pytest.approx(5.545)
    assert figures["charger_vbs_v"] == pytest.approx(-5.6)
    assert figures["charger_vds_v"] == pytest.approx(4.8)


def test_charger_gate_source_is_taken_from_the_lower_terminal():
    time = np.arange(0, 3e-6, 1e-9)
    vectors = charger_vectors(time, 0.0, 0.0, 0.0)
    vectors["xdut.xtx_p.boot_b"] = vectors["xdut.xtx_p.boot_b"] - 0.03 * ((time > 2.5e-6) & (time < 2.6e-6))
    figures = measure.charger_ranges(vectors)
    assert figures["charger_vgs_v"] == pytest.approx(5.53)
    assert figures["charger_vbs_v"] == pytest.approx(-5.5)


def test_charger_ranges_without_boot_b_fail():
    time = np.arange(0, 3e-6, 1e-9)
    vectors = charger_vectors(time, 0.045, 0.02, 0.1)
    del vectors["xdut.xtx_p.boot_b"]
    with pytest.raises(measure.MeasureError):
        measure.charger_ranges(vectors)


def test_charger_ranges_with_a_garbled_sample_fail():
    time = np.arange(0, 3e-6, 1e-9)
    vectors = charger_vectors(time, 0.045, 0.02, 0.1)
    vectors["xdut.xtx_n.g"][1500] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.charger_ranges(vectors)
