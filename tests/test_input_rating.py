# Input rating tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import input_rating  # noqa: E402


def test_source_amplitude_known_answer():
    # 0 dBm available from 50 ohm: 1 mW = (A/2)^2 / (2 * 50), so A = sqrt(0.4) V
    assert input_rating.source_amplitude(0.0) == pytest.approx(0.63246, abs=1e-5)
    assert input_rating.source_amplitude(-2.0) == pytest.approx(0.502, abs=1e-3)
    assert input_rating.source_amplitude(6.0) / input_rating.source_amplitude(0.0) == pytest.approx(1.9953, abs=1e-4)


@pytest.mark.parametrize("reverse", [False, True])
def test_highest_input_interpolates_in_either_order(reverse):
    levels = [-2.0, 0.0, 2.0, 4.0]
    peaks = [3.9, 4.1, 4.3, 4.7]
    if reverse:
        levels, peaks = levels[::-1], peaks[::-1]
    assert input_rating.highest_input(levels, peaks, 4.5) == pytest.approx(3.0)


def test_highest_input_beyond_the_sweep_and_at_its_start():
    assert input_rating.highest_input([-2.0, 2.0], [3.8, 4.0], 4.5) is None
    with pytest.raises(input_rating.RatingError, match="already"):
        input_rating.highest_input([-2.0, 2.0], [4.6, 4.8], 4.5)


def test_read_peak(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("pout_dbm = 18.2\nvd_peak_v = 4.125\nvd_peak_1710_v = 4.0\n")
    assert input_rating.read_peak(log) == pytest.approx(4.125)


@pytest.mark.parametrize("body, message", [
    ("pout_dbm = 18.2\n", "found 0"),
    ("vd_peak_v = 4.1\nvd_peak_v = 4.2\n", "found 2"),
    ("vd_peak_v = four\n", "garbled"),
    ("vd_peak_v = nan\n", "nan"),
])
def test_read_peak_garbled(tmp_path, body, message):
    log = tmp_path / "post.log"
    log.write_text(body)
    with pytest.raises(input_rating.RatingError, match=message):
        input_rating.read_peak(log)


def test_read_peak_missing(tmp_path):
    with pytest.raises(input_rating.RatingError, match="cannot read"):
        input_rating.read_peak(tmp_path / "post.log")


def test_run_folder_picks_its_corner_and_level(tmp_path):
    power = tmp_path / "spec" / "power"
    for name in ("ss_hot_vdd_1.98_vsrc_0.7962", "ss_hot_bcs_vdd_1.98_vsrc_0.7962", "ss_hot_vdd_1.98_vsrc_1.0024"):
        (power / name).mkdir(parents=True)
    assert input_rating.run_folder(tmp_path, "ss_hot", 0.7962).name == "ss_hot_vdd_1.98_vsrc_0.7962"
    with pytest.raises(input_rating.RatingError, match="found 0"):
        input_rating.run_folder(tmp_path, "ss_cold", 0.7962)
