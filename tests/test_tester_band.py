# Tester band tests

import math

import pytest

from telmar import tester_band


def write_tester_run(bench, name, iq, idd):
    folder = bench / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"running ngspice\niq_atest_ma = {iq:.4f}\nidd_test_ma = {idd:.4f}\n"
                                        f"quiescent_pass = 1\n")


def write_atest_run(bench, name, error_pct, m2_ma):
    folder = bench / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(f"iatest = 5e-05 from= 1.5e-07 to= 2e-07\n"
                                    f"atest_ratio_error_pct = {error_pct}\nm2_test_ma = {m2_ma}\n")


@pytest.fixture
def benches(tmp_path):
    """Two corners and two samples each of the tester bench, and samples at two conditions of the atest bench."""
    tester, atest = tmp_path / "tester", tmp_path / "atest"
    write_tester_run(tester, "ss_cold", 26.0, 28.0)
    write_tester_run(tester, "ff_cold", 31.0, 33.0)
    for corner, idd in (("ss_cold", 28.0), ("ff_cold", 33.0)):
        write_tester_run(tester, f"{corner}_sample_1", 26.0, idd * 0.99)
        write_tester_run(tester, f"{corner}_sample_2", 26.0, idd * 1.01)
    for group in ("ss_cold_vdd_2.25", "ff_cold_vdd_2.75"):
        write_atest_run(atest, f"{group}_sample_1", 2.0, 25.0)
        write_atest_run(atest, f"{group}_sample_2", -2.0, 25.0)
    return tester, atest


def test_pooled_sigma_known_answer():
    print("pooling two groups of relative spread 1% and 3% about their own means")
    groups = {"a": [99.0, 101.0], "b": [9.7, 10.3]}
    assert tester_band.pooled_sigma(groups) == pytest.approx(math.sqrt((2 * 0.01 ** 2 + 2 * 0.03 ** 2) / 2))


def test_pooled_sigma_needs_two_samples():
    with pytest.raises(tester_band.BandError, match="no group holds two samples"):
        tester_band.pooled_sigma({"a": [1.0], "b": [2.0]})


def test_edges_round_outward():
    print("rounding 24.576 down and 32.860 up to 0.1 mA")
    readings = {"ss_cold": 25.8914, "ff_cold": 31.271}
    assert tester_band.edges(readings, 0.0127) == pytest.approx((24.5, 32.9))
    assert tester_band.edges({"tt": 25.0}, 0.0) == pytest.approx((25.0, 25.0))


def test_derive_known_answer(benches):
    tester, atest = benches
    readings, sigmas, bands, nearest = tester_band.derive(tester, atest)
    assert readings["iq_atest_ma"] == {"ff_cold": 31.0, "ss_cold": 26.0}
    assert sigmas["iq_atest_ma"] == pytest.approx(math.sqrt(2 * 0.02 ** 2 + 2 * 0.02 ** 2) / math.sqrt(2))
    assert sigmas["idd_test_ma"] == pytest.approx(0.01 * math.sqrt(2), rel=1e-4)
    low, high = bands["iq_atest_ma"]
    assert low == pytest.approx(math.floor(26.0 * (1 - 4 * sigmas["iq_atest_ma"]) * 10) / 10)
    assert high == pytest.approx(math.ceil(31.0 * (1 + 4 * sigmas["iq_atest_ma"]) * 10) / 10)
    margin, sample = nearest["idd_test_ma"]
    assert sample == "ss_cold_sample_1"
    assert margin == pytest.approx(28.0 * 0.99 - bands["idd_test_ma"][0], abs=1e-3)


def test_derive_fails_on_a_missing_figure(benches):
    tester, atest = benches
    (atest / "ff_cold_vdd_2.75_sample_2" / "run.log").write_text("atest_ratio_error_pct = 1.0\n")
    with pytest.raises(tester_band.BandError, match="prints no m2_test_ma"):
        tester_band.derive(tester, atest)


def test_derive_fails_without_samples_or_folders(benches, tmp_path):
    tester, atest = benches
    with pytest.raises(tester_band.BandError, match="no run folder"):
        tester_band.derive(tester, tmp_path / "absent")
    for folder in tester.glob("*_sample_*"):
        (folder / "command.log").unlink()
        folder.rmdir()
    with pytest.raises(tester_band.BandError, match="holds no mismatch sample"):
        tester_band.derive(tester, atest)


def test_main_prints_the_band(benches, capsys):
    tester, atest = benches
    assert tester_band.main(["--tester", str(tester), "--atest", str(atest)]) == 0
    output = capsys.readouterr().out
    assert "iq_atest_ma: sigma" in output and "band " in output and "nearest sample" in output


def test_main_fails_on_a_garbled_log(benches, capsys):
    tester, atest = benches
    (tester / "tt").mkdir()
    (tester / "tt" / "command.log").write_text("iq_atest_ma = nan\nidd_test_ma = 30\n")
    assert tester_band.main(["--tester", str(tester), "--atest", str(atest)]) == 1
    assert "tester band failed" in capsys.readouterr().err
