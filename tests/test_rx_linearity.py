"""Known answers of the receive linearity measurement."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import measure  # noqa: E402

FREQUENCY = 1e6
START = 24e-6
STEP = 2e-9


def tone(time, amplitude, harmonics_dbc, phase=0.3):
    """A sine with harmonics at given levels in dBc ({order: level}), each at its own phase."""
    values = amplitude * np.sin(2 * np.pi * FREQUENCY * time + phase)
    for order, level in harmonics_dbc.items():
        values += amplitude * 10 ** (level / 20) * np.sin(2 * np.pi * order * FREQUENCY * time + 0.7 * order)
    return values


def write_run(folder, core_p, core_n, replica_p=None, replica_n=None, periods=4.0, start=START, step=STEP):
    """A run folder as the deck leaves it, with the sides given as {order: dBc} of each side and of
    the replica (by default a clean sine). The N side is the P side's law half a period later, as
    the same nonlinearity on the opposite input gives, so its even harmonics have the P side's sign."""
    time = np.arange(0, start + periods / FREQUENCY + step / 2, step)
    columns = {"time": time}
    for prefix, pair in (("", (core_p, core_n)), ("lin_", (replica_p or {}, replica_n or {}))):
        columns[f"v({prefix}rxp)"] = 0.9 + tone(time, 0.02, pair[0])
        columns[f"v({prefix}rxn)"] = 0.9 + tone(time + 0.5 / FREQUENCY, 0.02, pair[1])
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.15e}" for value in row) for row in rows]
    (folder / "rx_linearity.txt").write_text("\n".join(lines) + "\n")
    (folder / "rx_linearity_record.txt").write_text(f"freq = {FREQUENCY:g}\nrecord_start = {start:g}\n")
    return folder


def run(folder):
    return measure.rx_linearity(folder)


# levels that read back

def test_harmonics_at_100_and_120_dbc_read_back(tmp_path):
    # equal sides: the second harmonic falls out of the difference and the third stays
    figures = run(write_run(tmp_path, {2: -100, 3: -120}, {2: -100, 3: -120}))
    assert figures["hd2_p_db"] == pytest.approx(100, abs=1)
    assert figures["hd2_n_db"] == pytest.approx(100, abs=1)
    assert figures["hd3_db"] == pytest.approx(120, abs=1)
    assert figures["hd2_db"] > 200


def test_second_above_third_on_the_difference(tmp_path):
    figures = run(write_run(tmp_path, {2: -100, 3: -120}, {2: -120, 3: -120}))
    # the second harmonics differ by 100 dBc less 120 dBc on the two sides
    expected = -20 * np.log10(10 ** (-100 / 20) - 10 ** (-120 / 20)) + 20 * np.log10(2)
    assert figures["hd2_db"] == pytest.approx(expected, abs=1)
    assert figures["hd3_db"] == pytest.approx(120, abs=1)
    assert figures["thd_measured_db"] == pytest.approx(
        -10 * np.log10(10 ** (-expected / 10) + 10 ** (-120 / 10)), abs=1)


def test_third_above_second_on_the_difference(tmp_path):
    figures = run(write_run(tmp_path, {2: -120, 3: -100}, {2: -120, 3: -100}))
    assert figures["hd3_db"] == pytest.approx(100, abs=1)
    assert figures["hd2_db"] > 200
    assert figures["hd2_side_db"] == pytest.approx(120, abs=1)
    assert figures["thd_db"] == pytest.approx(100, abs=1)


def test_fourth_and_fifth_count_in_the_thd(tmp_path):
    figures = run(write_run(tmp_path, {4: -110, 5: -110}, {4: -110, 5: -110}))
    # the fourth falls out of the difference like the second
    assert figures["thd_measured_db"] == pytest.approx(110, abs=1)


# record length

def test_a_record_of_a_fraction_more_periods_reads_right(tmp_path):
    # 4.37 periods: the measurement takes the last four and reads as if the record were whole
    figures = run(write_run(tmp_path, {3: -100}, {3: -100}, periods=4.37))
    assert figures["hd3_db"] == pytest.approx(100, abs=1)
    # without that cut, a rectangular window leaks the fundamental far over these levels
    time = np.arange(0, 4.37e-6, STEP)
    spectrum = np.abs(np.fft.rfft(tone(time, 1.0, {})))
    assert spectrum.max() / spectrum[int(round(3 * 4.37))] < 1e4


def test_a_record_under_two_periods_is_refused(tmp_path):
    with pytest.raises(measure.MeasureError, match="periods"):
        run(write_run(tmp_path, {}, {}, periods=1.5))


def test_sparse_points_are_refused(tmp_path):
    with pytest.raises(measure.MeasureError, match="sparse"):
        run(write_run(tmp_path, {}, {}, step=20e-9))


# floor

def test_a_thd_near_the_floor_is_reported_as_the_floor_less_10_db(tmp_path):
    figures = run(write_run(tmp_path, {3: -120}, {3: -120}, {3: -125}, {3: -125}))
    assert figures["floor_thd_db"] == pytest.approx(125, abs=1)
    assert figures["thd_measured_db"] == pytest.approx(120, abs=1)
    assert figures["floor_limited"] == 1
    assert figures["thd_db"] == pytest.approx(115, abs=1)


def test_a_thd_well_over_the_floor_stands(tmp_path):
    figures = run(write_run(tmp_path, {3: -110}, {3: -110}, {3: -140}, {3: -140}))
    assert figures["floor_limited"] == 0
    assert figures["thd_db"] == pytest.approx(110, abs=1)


def test_a_core_that_passes_no_echo_is_refused(tmp_path):
    write_run(tmp_path, {}, {})
    path = tmp_path / "rx_linearity.txt"
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    for column in (names.index("v(rxp)"), names.index("v(rxn)")):
        rows[:, column] = 0.9 + (rows[:, column] - 0.9) * 0.01
    path.write_text("\n".join([lines[0]] + [" ".join(f"{value:.15e}" for value in row) for row in rows]) + "\n")
    with pytest.raises(measure.MeasureError, match="not in receive"):
        run(tmp_path)


# files that can't be measured

def test_a_missing_waveform_file_fails(tmp_path):
    write_run(tmp_path, {}, {})
    (tmp_path / "rx_linearity.txt").unlink()
    assert measure.main(["rx_linearity", str(tmp_path)]) == 1


def test_a_missing_record_file_fails(tmp_path):
    write_run(tmp_path, {}, {})
    (tmp_path / "rx_linearity_record.txt").unlink()
    assert measure.main(["rx_linearity", str(tmp_path)]) == 1


def test_a_garbled_waveform_file_fails(tmp_path, capsys):
    write_run(tmp_path, {}, {})
    path = tmp_path / "rx_linearity.txt"
    lines = path.read_text().split("\n")
    lines[500] = lines[500][:40] + " 0.9x"
    path.write_text("\n".join(lines))
    assert measure.main(["rx_linearity", str(tmp_path)]) == 1
    assert "thd_db" not in capsys.readouterr().out


def test_a_truncated_waveform_file_fails(tmp_path, capsys):
    write_run(tmp_path, {}, {})
    path = tmp_path / "rx_linearity.txt"
    text = path.read_text()
    path.write_text(text[: len(text) // 2].rsplit(" ", 1)[0])
    assert measure.main(["rx_linearity", str(tmp_path)]) == 1
    assert "thd_db" not in capsys.readouterr().out


def test_a_garbled_record_file_fails(tmp_path):
    write_run(tmp_path, {}, {})
    (tmp_path / "rx_linearity_record.txt").write_text("freq = 1E+06\nrecord_start\n")
    assert measure.main(["rx_linearity", str(tmp_path)]) == 1


def test_a_value_that_is_not_a_number_fails(tmp_path):
    write_run(tmp_path, {}, {})
    path = tmp_path / "rx_linearity.txt"
    lines = path.read_text().split("\n")
    words = lines[12000].split()
    words[1] = "nan"
    lines[12000] = " ".join(words)
    path.write_text("\n".join(lines))
    assert measure.main(["rx_linearity", str(tmp_path)]) == 1


def test_the_printed_figures_are_numbers(tmp_path, capsys):
    write_run(tmp_path, {2: -100, 3: -120}, {2: -100, 3: -120})
    assert measure.main(["rx_linearity", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["hd3_db"]) == pytest.approx(120, abs=1)
    assert float(printed["hd2_side_db"]) == pytest.approx(100, abs=1)
