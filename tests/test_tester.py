# Tester bench tests

import numpy as np
import pytest

from rawgen import write_raw
from telmar import detector, detector_bench, tester_bench
from telmar.rawfile import RawFileError, load
from telmar.tester_bench import BANDS_MA

IQ_LOW, IQ_HIGH = BANDS_MA["iq_atest_ma"]
IDD_LOW, IDD_HIGH = BANDS_MA["idd_test_ma"]
IQ_MID, IDD_MID = (IQ_LOW + IQ_HIGH) / 2, (IDD_LOW + IDD_HIGH) / 2
NEAR = 0.01


def readings(iq=IQ_MID, idd=IDD_MID):
    return {"iq_atest_ma": iq, "idd_test_ma": idd}


def quiescent_record(path, atest_amps, supply_amps, tail=0.0, tau=20e-9):
    """ATEST and VDD currents from 0 to 200 ns, each with a decaying tail."""
    time = np.linspace(0.0, 200e-9, 2001)
    settling = 1 + tail * np.exp(-time / tau)
    write_raw(path, "Transient Analysis", ["time", "i(vatest)", "i(vsup)"],
              [time, atest_amps * settling, -supply_amps * settling])
    return path


# Band check

@pytest.mark.parametrize("name, value, passed", [
    ("iq_atest_ma", IQ_LOW + NEAR, True), ("iq_atest_ma", IQ_LOW - NEAR, False),
    ("iq_atest_ma", IQ_HIGH - NEAR, True), ("iq_atest_ma", IQ_HIGH + NEAR, False),
    ("idd_test_ma", IDD_LOW + NEAR, True), ("idd_test_ma", IDD_LOW - NEAR, False),
    ("idd_test_ma", IDD_HIGH - NEAR, True), ("idd_test_ma", IDD_HIGH + NEAR, False),
])
def test_band_edges(name, value, passed):
    print(f"checking {name} at {value:.2f} mA")
    given = readings()
    given[name] = value
    assert tester_bench.quiescent_pass(given) is passed
    worst, margin, _ = tester_bench.worst_margin(given)
    assert worst == name
    assert margin == pytest.approx(NEAR if passed else -NEAR, abs=1e-9)


def test_band_names_the_nearer_edge():
    assert tester_bench.band_margins(readings(iq=IQ_LOW + 0.5))["iq_atest_ma"][1] == "low"
    assert tester_bench.band_margins(readings(iq=IQ_HIGH - 0.5))["iq_atest_ma"][1] == "high"
    assert tester_bench.band_margins(readings(idd=IDD_LOW - 0.5))["idd_test_ma"][1] == "low"
    assert tester_bench.band_margins(readings(idd=IDD_HIGH + 0.5))["idd_test_ma"][1] == "high"


def test_worst_reading_in_both_orders():
    print("picking the reading nearest its edge, each way round")
    first = readings(iq=IQ_LOW + 0.1, idd=IDD_HIGH - 0.3)
    second = readings(iq=IQ_LOW + 0.3, idd=IDD_HIGH - 0.1)
    assert tester_bench.worst_margin(first)[:2] == ("iq_atest_ma", pytest.approx(0.1))
    assert tester_bench.worst_margin(second)[:2] == ("idd_test_ma", pytest.approx(0.1))
    outside = readings(iq=IQ_HIGH + 0.2, idd=IDD_LOW - 0.4)
    assert tester_bench.worst_margin(outside)[:3] == ("idd_test_ma", pytest.approx(-0.4), "low")
    outside = readings(iq=IQ_HIGH + 0.4, idd=IDD_LOW - 0.2)
    assert tester_bench.worst_margin(outside)[:3] == ("iq_atest_ma", pytest.approx(-0.4), "high")


def test_band_rejects_a_missing_or_bad_reading():
    with pytest.raises(tester_bench.TesterError, match="no reading of idd_test_ma"):
        tester_bench.quiescent_pass({"iq_atest_ma": IQ_MID})
    with pytest.raises(tester_bench.TesterError, match="not finite"):
        tester_bench.quiescent_pass(readings(iq=float("nan")))


# Quiescent readings from a record

def test_quiescent_readings_known_answer(tmp_path):
    print("reading 42 uA at ATEST and 21.5 mA at VDD")
    plot = load(quiescent_record(tmp_path / "quiescent.raw", 42e-6, 21.5e-3), "tran")
    iq, idd = tester_bench.quiescent_readings(plot)
    assert iq == pytest.approx(21.0, rel=1e-9)
    assert idd == pytest.approx(21.5, rel=1e-9)


def test_quiescent_readings_fail_while_moving(tmp_path):
    plot = load(quiescent_record(tmp_path / "moving.raw", 42e-6, 21.5e-3, tail=0.5, tau=40e-9), "tran")
    with pytest.raises(tester_bench.TesterError, match="ATEST current still moving"):
        tester_bench.quiescent_readings(plot)


def test_window_mean_on_a_ramp(tmp_path):
    time = np.linspace(0.0, 200e-9, 11)
    path = write_raw(tmp_path / "ramp.raw", "Transient Analysis", ["time", "i(vatest)", "i(vsup)"],
                     [time, time * 1e3, -time * 1e3])
    plot = load(path, "tran")
    assert tester_bench.window_mean(plot, "i(vatest)", 150e-9, 200e-9) == pytest.approx(175e-6, rel=1e-9)
    assert tester_bench.window_mean(plot, "i(vatest)", 105e-9, 145e-9) == pytest.approx(125e-6, rel=1e-9)
    with pytest.raises(RawFileError, match="does not cover"):
        tester_bench.window_mean(plot, "i(vatest)", 150e-9, 250e-9)


def test_missing_or_garbled_raw_file_fails(tmp_path):
    print("loading an absent, a truncated and an incomplete quiescent record")
    with pytest.raises(RawFileError, match="cannot read"):
        load(tmp_path / "absent.raw", "tran")
    path = quiescent_record(tmp_path / "garbled.raw", 42e-6, 21.5e-3)
    path.write_bytes(path.read_bytes()[:-500])
    with pytest.raises(RawFileError, match="truncated"):
        load(path, "tran")
    time = np.linspace(0.0, 200e-9, 101)
    path = write_raw(tmp_path / "partial.raw", "Transient Analysis", ["time", "i(vatest)"],
                     [time, np.full_like(time, 42e-6)])
    with pytest.raises(RawFileError, match="no vector 'i\\(vsup\\)'"):
        tester_bench.quiescent_readings(load(path, "tran"))


# Trim

@pytest.fixture
def law():
    powers = np.arange(4.0, 16.5, 1.0)
    return powers, 0.3 * 10 ** ((powers - 10) / 20)


def test_trim_coefficient_known_answer(law):
    print("trimming a part that reads twice the typical law at 10 dBm")
    powers = np.full((1, detector.SETTLE_WINDOWS), 10.0)
    readings = np.array([[0.55, 0.59, 0.6]])
    assert tester_bench.trim_from_points(law, powers, readings) == pytest.approx(2.0, rel=1e-9)
    assert tester_bench.trim_from_points(law, powers, readings / 2) == pytest.approx(1.0, rel=1e-9)


def test_trim_takes_the_last_window(law):
    powers = np.array([[9.9, 10.0, 10.1]])
    readings = np.array([[0.6, 0.6, 0.3 * 10 ** (0.1 / 20)]])
    assert tester_bench.trim_from_points(law, powers, readings) == pytest.approx(1.0, rel=1e-9)


def test_trimmed_reading_gives_output_power(law):
    print("turning a later reading into output power with the coefficient")
    reading = 2.0 * 0.3 * 10 ** (2.5 / 20)
    assert tester_bench.output_power(law, 2.0, reading) == pytest.approx(12.5, abs=1e-9)
    assert tester_bench.output_power(law, 1.0, reading / 2) == pytest.approx(12.5, abs=1e-9)
    assert tester_bench.output_power(law, 1.0, reading / 2) - tester_bench.output_power(law, 2.0, reading / 2) \
        == pytest.approx(20 * np.log10(2), abs=1e-9)


def test_trim_refuses_an_unlevelled_point(law):
    powers = np.array([[10.4, 10.4, 10.4]])
    with pytest.raises(detector.DetectorError, match="more than"):
        tester_bench.trim_from_points(law, powers, np.array([[0.3, 0.3, 0.3]]))


# Quiescent deck

def test_quiescent_deck_holds_test_high_without_rf(tmp_path):
    deck = tester_bench.quiescent_deck(["header.spice", "cells.spice"], [tmp_path / "telmar_drive.sp"])
    assert deck.splitlines()[0] == "tester bench quiescent check"
    assert "Vtest tst 0 {vdd}" in deck and "Rtest tst test 1k" in deck
    assert "Vat at 0 {vdd-0.2}" in deck and "Vatest at atest 0" in deck
    assert "sin(" not in deck.lower()
    assert "write quiescent.raw i(vatest) i(vsup)" in deck


# Bench run

@pytest.fixture
def corner(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": tmp_path / "header.spice",
                        "SIGNOFF_NETLIST": netlist, "SIGNOFF_TEMP": "25", "SIGNOFF_VDD": "1.8",
                        "SIGNOFF_CORNER": "tt"}.items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(detector_bench, "missing_cells", lambda netlist, root: [])
    monkeypatch.setattr(tester_bench, "parents", lambda netlist, root: [])
    return tmp_path


def test_bench_fails_on_a_garbled_quiescent_record(corner, monkeypatch, capsys):
    print("running the bench on a quiescent record cut short")

    def garbled(folder, deck, name):
        path = quiescent_record(folder / "quiescent.raw", 42e-6, 21.5e-3)
        path.write_bytes(path.read_bytes()[:-500])
        return 0.0

    monkeypatch.setattr(tester_bench, "simulate", garbled)
    assert tester_bench.main() == 1
    error = capsys.readouterr().err
    assert "tester bench failed" in error and "truncated" in error


def test_bench_fails_without_its_quiescent_record(corner, monkeypatch, capsys):
    monkeypatch.setattr(tester_bench, "simulate", lambda folder, deck, name: 0.0)
    assert tester_bench.main() == 1
    assert "cannot read raw file" in capsys.readouterr().err


def test_bench_fails_without_a_corner(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert tester_bench.main() == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# Cascode variant

CASCODE_IQ_LOW, CASCODE_IQ_HIGH = tester_bench.CASCODE_BANDS_MA["iq_atest_ma"]
CASCODE_IDD_LOW, CASCODE_IDD_HIGH = tester_bench.CASCODE_BANDS_MA["idd_test_ma"]


@pytest.mark.parametrize("name, value, passed", [
    ("iq_atest_ma", CASCODE_IQ_LOW + NEAR, True), ("iq_atest_ma", CASCODE_IQ_LOW - NEAR, False),
    ("iq_atest_ma", CASCODE_IQ_HIGH - NEAR, True), ("iq_atest_ma", CASCODE_IQ_HIGH + NEAR, False),
    ("idd_test_ma", CASCODE_IDD_LOW + NEAR, True), ("idd_test_ma", CASCODE_IDD_LOW - NEAR, False),
    ("idd_test_ma", CASCODE_IDD_HIGH - NEAR, True), ("idd_test_ma", CASCODE_IDD_HIGH + NEAR, False),
])
def test_cascode_band_edges(name, value, passed):
    print(f"checking the cascode variant's {name} at {value:.2f} mA")
    given = {"iq_atest_ma": (CASCODE_IQ_LOW + CASCODE_IQ_HIGH) / 2,
             "idd_test_ma": (CASCODE_IDD_LOW + CASCODE_IDD_HIGH) / 2}
    given[name] = value
    assert tester_bench.quiescent_pass(given, tester_bench.CASCODE_BANDS_MA) is passed


def test_cascode_bands_are_their_own():
    bands = tester_bench.CASCODE_BANDS_MA
    assert tester_bench.VARIANTS["cascode"].bands is bands
    assert tester_bench.VARIANTS["common-source"].bands is BANDS_MA
    for low, high in bands.values():
        assert 0 < low < high
    assert bands != BANDS_MA


def test_cascode_deck_takes_its_own_top_cell(tmp_path):
    deck = tester_bench.quiescent_deck(["header.spice", "cells.spice"], [tmp_path / "telmar_drive_cascode.sp"],
                                       tester_bench.CASCODE.top)
    assert "atest telmar_drive_cascode\n" in deck
    assert "Vtest tst 0 {vdd}" in deck and "Vat at 0 {vdd-0.2}" in deck


def cascode_tree(root, blocks):
    """Project root with the cascode variant's two parent decks and a netlist that defines blocks."""
    (root / "ip").mkdir(parents=True)
    (root / "ip" / "core_cascode.sp").write_text(
        ".subckt core_cascode d2 vss\nXOUT d2 vss output_stage_cascode\nXBIAS vss bias\n.ends core_cascode\n")
    (root / "ip" / "telmar_drive_cascode.sp").write_text(
        ".subckt telmar_drive_cascode rfin vss\nXPADI rfin vss pad\nXCORE d2 vss core_cascode\n"
        ".ends telmar_drive_cascode\n")
    netlist = root / "cells.spice"
    netlist.write_text("".join(f".subckt {block} a b\n.ends {block}\n" for block in blocks))
    return ["header.spice", netlist]


def test_cascode_parents_follow_the_netlist(tmp_path):
    print("checking the cascode chain's blocks against a netlist with and without its core")
    includes = cascode_tree(tmp_path, ["output_stage_cascode", "bias", "pad"])
    above = tester_bench.variant_parents(includes, tmp_path, tester_bench.CASCODE)
    assert [path.name for path in above] == ["core_cascode.sp", "telmar_drive_cascode.sp"]
    includes = cascode_tree(tmp_path / "drawn", ["core_cascode", "output_stage_cascode", "bias", "pad"])
    above = tester_bench.variant_parents(includes, tmp_path / "drawn", tester_bench.CASCODE)
    assert [path.name for path in above] == ["telmar_drive_cascode.sp"]


def test_cascode_parents_name_the_absent_blocks(tmp_path):
    includes = cascode_tree(tmp_path, ["output_stage_cascode"])
    with pytest.raises(tester_bench.TesterError, match="lacks bias, pad; list every block of the cascode chain"):
        tester_bench.variant_parents(includes, tmp_path, tester_bench.CASCODE)


@pytest.fixture
def cascode_corner(corner, monkeypatch):
    monkeypatch.setattr(tester_bench, "variant_parents", lambda includes, root, variant: [])
    return corner


def test_cascode_bench_runs_the_quiescent_check_alone(cascode_corner, monkeypatch, capsys):
    print("running the cascode variant's bench on a record inside its bands")
    low, high = tester_bench.CASCODE_BANDS_MA["iq_atest_ma"]
    atest = (low + high) / 2 / 500 * 1e-3
    supply = sum(tester_bench.CASCODE_BANDS_MA["idd_test_ma"]) / 2 * 1e-3
    decks = []

    def quiescent(folder, deck, name):
        decks.append(deck)
        quiescent_record(folder / "quiescent.raw", atest, supply)
        return 0.0

    def no_trim(*args, **kwargs):
        raise AssertionError("the cascode variant's bench must not run the detector trim")

    monkeypatch.setattr(tester_bench, "simulate", quiescent)
    monkeypatch.setattr(tester_bench, "probe", no_trim)
    monkeypatch.setattr(detector, "read_law", no_trim)
    assert tester_bench.main(["--variant", "cascode"]) == 0
    output = capsys.readouterr().out
    assert "atest telmar_drive_cascode\n" in decks[0]
    assert "quiescent_pass = 1" in output and f"iq_atest_ma = {(low + high) / 2:.4f}" in output
    assert "trim_coefficient" not in output


def test_cascode_bench_fails_outside_its_band(cascode_corner, monkeypatch, capsys):
    low, _ = tester_bench.CASCODE_BANDS_MA["iq_atest_ma"]
    supply = sum(tester_bench.CASCODE_BANDS_MA["idd_test_ma"]) / 2 * 1e-3
    monkeypatch.setattr(tester_bench, "simulate", lambda folder, deck, name: quiescent_record(
        folder / "quiescent.raw", (low - 0.5) / 500 * 1e-3, supply))
    assert tester_bench.main(["--variant", "cascode"]) == 0
    output = capsys.readouterr().out
    assert "quiescent_pass = 0" in output and "outside its low edge" in output


def test_cascode_bench_fails_on_a_garbled_record(cascode_corner, monkeypatch, capsys):
    def garbled(folder, deck, name):
        path = quiescent_record(folder / "quiescent.raw", 56e-6, 29e-3)
        path.write_bytes(path.read_bytes()[:-500])

    monkeypatch.setattr(tester_bench, "simulate", garbled)
    assert tester_bench.main(["--variant", "cascode"]) == 1
    assert "truncated" in capsys.readouterr().err


def test_bench_refuses_an_unknown_variant(corner, capsys):
    with pytest.raises(SystemExit) as stop:
        tester_bench.main(["--variant", "folded"])
    assert stop.value.code == 2
    assert "invalid choice" in capsys.readouterr().err
