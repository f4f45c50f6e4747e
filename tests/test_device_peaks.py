# Device peak tests of the power post

import numpy as np
import pytest

from signals import power_record
from test_post import POWER, START, PERIODS, idle_record, post


@pytest.fixture
def records(tmp_path):
    idle_record(tmp_path / "power_op.raw", 0.65)
    power_record(tmp_path / "power_1710.raw", 1710e6, START, PERIODS, drain=1.4, gate=0.3)
    power_record(tmp_path / "power_1785.raw", 1785e6, START, PERIODS, drain=1.6, gate=0.5, seed=2)
    return tmp_path


def test_device_peaks_take_the_worse_carrier(records):
    print("output device on d2 and g2, worse drain and gate swing at 1785 MHz")
    run, figures = post(records, *POWER, "--device", "m2:d2:g2:0")
    assert run.returncode == 0, run.stderr
    assert figures["m2_vds_peak_v"] == pytest.approx(1.8 + 1.6, abs=0.01)
    assert figures["m2_vgd_peak_v"] == pytest.approx(1.2 + 1.6 + 0.5, abs=0.01)
    assert figures["m2_vgs_peak_v"] == pytest.approx(0.6 + 0.5, abs=0.01)
    assert figures["m2_vds_peak_1710_v"] == pytest.approx(1.8 + 1.4, abs=0.01)
    assert figures["device_peak_v"] == pytest.approx(figures["m2_vds_peak_v"], abs=1e-9)
    assert "m2_vgb_peak_v" not in figures


def test_device_peaks_with_a_bulk(records):
    print("driver device with its bulk on the driver supply node")
    run, figures = post(records, *POWER, "--device", "m2:d2:g2:0", "--device", "m1:d1:g1:0:vddd")
    assert run.returncode == 0, run.stderr
    phase = np.linspace(0, 2 * np.pi, 20001)
    gate = 0.75 + 0.4 * np.cos(phase)
    bulk = 1.7 + 0.02 * np.cos(phase + 0.4)
    assert figures["m1_vsb_peak_v"] == pytest.approx(np.max(bulk), abs=0.01)
    assert figures["m1_vgb_peak_v"] == pytest.approx(np.max(np.abs(gate - bulk)), abs=0.01)
    assert figures["m1_vds_peak_v"] == pytest.approx(2.5, abs=0.01)
    assert figures["device_peak_v"] == pytest.approx(max(value for name, value in figures.items()
                                                         if name.endswith("_peak_v") and name[:3] in ("m1_", "m2_")
                                                         and "_17" not in name), abs=1e-9)


@pytest.mark.parametrize("text", ["m1:d1", "m1:d1:g1", "m1::g1:0", "m1:d1:g1:0:vddd:extra"])
def test_garbled_device_is_refused(records, text):
    print(f"device argument {text!r}")
    run, figures = post(records, *POWER, "--device", text)
    assert run.returncode == 2
    assert "NAME:DRAIN:GATE:SOURCE" in run.stderr
    assert not figures


def test_missing_node_fails(records):
    print("device on a node that the record does not hold")
    run, figures = post(records, *POWER, "--device", "m2b:d2:gc:mid:mid")
    assert run.returncode == 1
    assert "no vector 'v(gc)'" in run.stderr
    assert not figures
