# S-parameter figure tests

import numpy as np
import pytest

from signals import two_port, write_network
from telmar import sparam
from telmar.rawfile import RawFileError, load


def test_rollett_by_hand():
    network = two_port()
    k, delta = sparam.rollett(network)

    # Use the real 5 GHz point: s11 = 0.5, s12 = 0.1, s21 = 2, s22 = 0.3
    assert delta[4] == pytest.approx(abs(0.5 * 0.3 - 0.1 * 2.0))
    assert k[4] == pytest.approx((1 - 0.25 - 0.09 + 0.05 ** 2) / (2 * 0.2))
    assert np.allclose(k, network.stability)


def test_figures_in_port_order():
    measured = sparam.figures(two_port())
    assert measured["s21_min_db"] == pytest.approx(20 * np.log10(8.0))
    assert measured["s11_max_db"] == pytest.approx(-17 + 7 * 0.035 / 0.05)
    assert measured["k_min"] == pytest.approx(1.65625)
    assert measured["delta_max"] == pytest.approx(0.8 * 0.7 - 0.01 * 0.05)


def test_figures_with_ports_swapped():
    measured = sparam.figures(two_port().flipped())
    assert measured["s21_min_db"] == pytest.approx(20 * np.log10(0.004))
    assert measured["s11_max_db"] == pytest.approx(-25 + 13 * 0.7)
    assert measured["k_min"] == pytest.approx(1.65625)
    assert measured["delta_max"] == pytest.approx(0.8 * 0.7 - 0.01 * 0.05)


def test_network_from_raw(tmp_path):
    network = two_port()
    plot = load(write_network(tmp_path / "sparam.raw", network))
    assert np.allclose(sparam.network_from_plot(plot).s, network.s)


def test_sweep_must_cover_the_range():
    with pytest.raises(RawFileError, match="does not cover the stability range"):
        sparam.figures(two_port()[:5])
    with pytest.raises(RawFileError, match="does not cover the band"):
        sparam.figures(two_port(), band=(1710e6, 20e9))


def test_missing_s_vector(tmp_path):
    path = write_network(tmp_path / "sparam.raw", two_port())
    path.write_bytes(path.read_bytes().replace(b"s_2_1", b"s_9_1"))
    with pytest.raises(RawFileError, match="no vector 's_2_1'"):
        sparam.network_from_plot(load(path))
