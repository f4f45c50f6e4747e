# Transient figure tests

import numpy as np
import pytest

from rawgen import write_raw
from signals import power_record
from telmar import rf
from telmar.rawfile import RawFileError, load

F0 = 1710e6
START = 10 / F0
PERIODS = 40


@pytest.fixture
def record(tmp_path):
    path = tmp_path / "power.raw"
    return path, power_record(path, F0, START, PERIODS)


def figures(path):
    window = rf.Window(load(path), F0, START, PERIODS)
    return rf.amplifier_figures(window, 50.0, [("vdd", "vsup")])


def test_phasors_of_a_known_wave():
    samples = 1.0 + 0.5 * np.cos(2 * np.pi * 3 * np.arange(90) / 90 + 0.4)
    bins = rf.phasors(samples, 3, 2)
    assert bins[0] == pytest.approx(1.0)
    assert bins[1] == pytest.approx(0.5 * np.exp(0.4j))
    assert abs(bins[2]) < 1e-12


def test_known_figures(record):
    path, expected = record
    measured = figures(path)
    assert set(measured) == set(expected)
    for name in ("pout_dbm", "pin_dbm", "gain_db", "hd2_dbc"):
        assert measured[name] == pytest.approx(expected[name], abs=0.002), name
    for name in ("pdc_mw", "idd_ma", "pae_pct", "vdd_ripple_mv"):
        assert measured[name] == pytest.approx(expected[name], rel=1e-3), name
    for name in ("vd_peak_v", "vgd_peak_v", "vd_min_v", "vg2_peak_v", "vg2_min_v", "vd1_peak_v", "vgd1_peak_v",
                 "vd1_min_v"):
        assert measured[name] == pytest.approx(expected[name], abs=0.01), name
    assert measured["vg2_dc_v"] == pytest.approx(expected["vg2_dc_v"], abs=1e-4)
    for name in ("m2r_carrier_mv", "vddd_carrier_mv"):
        assert measured[name] == pytest.approx(expected[name], rel=1e-3), name


def test_gate_minimum_below_ground(tmp_path):
    path = tmp_path / "power.raw"
    power_record(path, F0, START, PERIODS, gate=1.6)
    measured = figures(path)
    assert measured["vg2_min_v"] == pytest.approx(-1.0, abs=0.01)
    assert measured["vg2_peak_v"] == pytest.approx(2.2, abs=0.01)


def test_window_on_uniform_grid(record):
    window = rf.Window(load(record[0]), F0, START, PERIODS)
    assert len(window.time) == 64 * PERIODS
    assert np.allclose(np.diff(window.time), 1 / (64 * F0))
    assert window.stop == pytest.approx(START + PERIODS / F0)


@pytest.mark.parametrize("vector, message", [("i(vin)", "input power"), ("i(vsup)", "supply power")])
def test_swapped_current_sign(record, vector, message):
    path = record[0]
    plot = load(path)
    plot.data[:, plot.keys[vector.replace("i(", "").replace(")", "#branch")]] *= -1
    window = rf.Window(plot, F0, START, PERIODS)
    with pytest.raises(RawFileError, match=message):
        rf.amplifier_figures(window, 50.0, [("vdd", "vsup")])


def test_record_too_short(record):
    with pytest.raises(RawFileError, match="does not cover"):
        rf.Window(load(record[0]), F0, START, PERIODS + 5)


def test_record_too_coarse(tmp_path):
    time = np.linspace(0, 20 / F0, 30)
    plot_path = tmp_path / "coarse.raw"
    write_raw(plot_path, "Transient Analysis", ["time", "v(a)"], [time, np.sin(time)])
    with pytest.raises(RawFileError, match="too coarse"):
        rf.Window(load(plot_path), F0, 0, 20)
