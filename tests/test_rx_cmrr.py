"""Known-answer tests of the eq. 25 comparison of the rx_ac runs."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import rx_cmrr  # noqa: E402

PMUT = 20e-12


def write_complex(path, frequencies, vectors):
    names = ["frequency"] + [name for name in vectors for _ in range(2)]
    lines = [" ".join(names)]
    for index, frequency in enumerate(frequencies):
        words = [f"{frequency:.15e}"]
        for values in vectors.values():
            words += [f"{values[index].real:.15e}", f"{values[index].imag:.15e}"]
        lines.append(" ".join(words))
    path.write_text("\n".join(lines) + "\n")


def capacitive_pin(load, frequency=1e6):
    """Pin voltage for 1 V behind the PMUT into a purely capacitive load."""
    return np.full(len(np.atleast_1d(frequency)), PMUT / (PMUT + load), dtype=complex)


# eq. 25

def test_series_capacitance():
    assert rx_cmrr.series_capacitance() == pytest.approx(20e-12 * 2e-12 / 22e-12)


def test_eq25_low_frequency():
    capacitance, mismatch = 1.8e-12, 0.02
    expected = 20 * math.log10(1 / (2 * math.pi * 1e3 * capacitance * mismatch))
    assert rx_cmrr.eq25_db(1e3, 20, mismatch, capacitance, paper_convention=True) == pytest.approx(expected, abs=1e-6)


def test_eq25_high_frequency_limit():
    expected = 20 * math.log10((2 * 20 + 0.02) / (2 * 0.02))
    assert rx_cmrr.eq25_db(1e18, 20, 0.02, 1.8e-12, paper_convention=True) == pytest.approx(expected, abs=1e-6)


def test_eq25_conventions_differ_by_two():
    paper = rx_cmrr.eq25_db(1e6, 20, 0.01, paper_convention=True)
    bench = rx_cmrr.eq25_db(1e6, 20, 0.01)
    assert paper - bench == pytest.approx(20 * math.log10(2))


def test_eq25_at_1mhz():
    # 2 pi 1 MHz x 1.818 pF x 20 mohm = 2.2848e-7, and 2 / (2 x 2.2848e-7) / 2
    assert rx_cmrr.eq25_db(1e6, 20, 0.02) == pytest.approx(126.80, abs=0.01)


def test_eq25_sign_of_mismatch():
    assert rx_cmrr.eq25_db(1e6, 20, -0.01) == pytest.approx(rx_cmrr.eq25_db(1e6, 20, 0.01), abs=0.01)
    assert rx_cmrr.eq25_db(1e6, 20, 0.0) == math.inf


# wrdata files and run folders

def test_switch_share(tmp_path):
    path = tmp_path / "cm.txt"
    rxp, rxn = np.array([0.8 + 0.01j]), np.array([0.8 + 0.01j - 4e-6])
    pinp, pinn = rxp + 1e-4, rxn + 1e-4 + 1e-6
    write_complex(path, [1e6], {"v(rxp)": rxp, "v(rxn)": rxn, "v(pmutp)": pinp, "v(pmutn)": pinn})
    assert rx_cmrr.switch_share(path) == pytest.approx(0.25, rel=1e-6)


def test_load_difference(tmp_path):
    path = tmp_path / "cm.txt"
    pinp, pinn = capacitive_pin(4.6e-12), capacitive_pin(4.6e-12 + 1e-15)
    write_complex(path, [1e6], {"v(rxp)": pinp, "v(rxn)": pinn, "v(pmutp)": pinp, "v(pmutn)": pinn})
    capacitance, conductance, rejection = rx_cmrr.load_difference(path)
    assert capacitance == pytest.approx(-1e-15, rel=1e-5)
    assert abs(conductance) < 1e-12
    assert rejection == pytest.approx(20 * math.log10(24.6e-12 / 1e-15), abs=1e-3)


def test_missing_frequency(tmp_path):
    path = tmp_path / "cm.txt"
    values = np.ones(2, dtype=complex)
    write_complex(path, [2e6, 3e6], {"v(rxp)": values, "v(rxn)": values, "v(pmutp)": values, "v(pmutn)": values})
    with pytest.raises(rx_cmrr.RunError, match="no point at 1e\\+06"):
        rx_cmrr.switch_share(path)


def test_unpaired_header(tmp_path):
    path = tmp_path / "cm.txt"
    path.write_text("frequency v(rxp) v(rxn)\n1e6 0.8 0.01\n")
    with pytest.raises(rx_cmrr.RunError, match="not one pair"):
        rx_cmrr.read_complex(path)


def fake_run(folder, figures, load_n=4.6e-12 + 0.5e-15):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("".join(f"{name} = {value:.15e}\n" for name, value in figures.items()))
    pinp, pinn = capacitive_pin(4.6e-12), capacitive_pin(load_n)
    write_complex(folder / "rx_ac_cm.txt", [1e6], {"v(rxp)": pinp, "v(rxn)": pinn, "v(pmutp)": pinp, "v(pmutn)": pinn})


FIGURES = {"cmrr_db": 94.0, "cmrr_5mhz_db": 93.9, "ron_p_ohm": 19.7, "ron_n_ohm": 19.71, "ron_mismatch_ohm": 0.01}


def test_runs_and_rows(tmp_path):
    base = tmp_path / "spec" / "rx_ac"
    fake_run(base / "ss_cold_sample_2", FIGURES)
    fake_run(base / "tt", FIGURES)
    found = rx_cmrr.runs(tmp_path)
    assert [(corner, sample) for corner, sample, _ in found] == [("ss_cold", 2), ("tt", 0)]
    entry = rx_cmrr.row(tmp_path, *found[1])
    assert entry["sample"] == "nominal"
    assert entry["eq25_db"] == pytest.approx(rx_cmrr.eq25_db(1e6, 19.7, 0.01))
    assert entry["switch_share_pct"] == pytest.approx(0.0, abs=1e-9)
    assert entry["load_af"] == pytest.approx(-500, rel=1e-4)


def test_missing_figure(tmp_path):
    figures = dict(FIGURES)
    del figures["ron_mismatch_ohm"]
    fake_run(tmp_path / "spec" / "rx_ac" / "tt", figures)
    assert rx_cmrr.main([str(tmp_path)]) == 1


def test_no_runs(tmp_path):
    assert rx_cmrr.main([str(tmp_path)]) == 1
