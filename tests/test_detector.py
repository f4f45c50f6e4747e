# Detector measurement tests

import math
import shutil

import numpy as np
import pytest

from rawgen import write_raw
from telmar import detector, detector_bench
from telmar.rawfile import RawFileError, load

F0 = detector.F0
PERIOD = 1 / F0


def stepped_record(path, amplitudes, readings, step, tail=0.0, tau=10e-9, points_per_period=80):
    """RFOUT stepping through peak amplitudes, DET - DREF through readings with a decaying tail."""
    spacing = PERIOD / points_per_period
    time = np.arange(0.0, len(amplitudes) * step + spacing / 2, spacing)
    index = np.minimum((time // step).astype(int), len(amplitudes) - 1)
    since = time - index * step
    amplitude = np.asarray(amplitudes)[index]
    reading = np.asarray(readings)[index] - tail * np.exp(-since / tau)
    rfout = amplitude * np.sin(2 * np.pi * F0 * time)
    ripple = 0.01 * np.cos(2 * np.pi * F0 * time)
    write_raw(path, "Transient Analysis", ["time", "v(rfout)", "v(det)", "v(dref)"],
              [time, rfout, 0.4 + reading + ripple, np.full_like(time, 0.4)])
    return load(path, "tran")


def amplitude_for(dbm):
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


@pytest.fixture
def law():
    powers = np.arange(4.0, 16.5, 1.0)
    return powers, 0.3 * 10 ** ((powers - 10) / 20)


def write_law(path, law):
    lines = ["# test law", "pout_dbm,reading_v"] + [f"{p:.4f},{r:.6f}" for p, r in zip(*law)]
    path.write_text("\n".join(lines) + "\n")
    return path


# Sources and envelopes

def test_source_amplitude_known_answer():
    print("checking the open-circuit peak of a 10 dBm, 50 ohm source")
    assert detector.source_amplitude(10.0) == pytest.approx(2.0, rel=1e-9)
    assert detector.source_amplitude(-10.0) == pytest.approx(0.2, rel=1e-9)


def test_envelope_steps():
    points = detector.envelope_points([10.0, 0.0], [50e-9, 30e-9], edge=1e-9)
    assert points == [(0.0, 0.0), (1e-9, pytest.approx(2.0)), (50e-9, pytest.approx(2.0)),
                      (51e-9, pytest.approx(0.2 * math.sqrt(10))), (pytest.approx(80e-9), pytest.approx(0.2 * math.sqrt(10)))]
    with pytest.raises(detector.DetectorError, match="2 levels but 1 step"):
        detector.envelope_points([1.0, 2.0], [10e-9])


# Readings from a record

def test_window_point_known_answer(tmp_path):
    print("reading 10 dBm at RFOUT and 0.3 V between DET and DREF")
    plot = stepped_record(tmp_path / "one.raw", [amplitude_for(10.0)], [0.3], 40e-9)
    power, reading = detector.window_point(plot, 40e-9)
    assert power == pytest.approx(10.0, abs=0.01)
    assert reading == pytest.approx(0.3, abs=1e-4)


def test_reading_sign_follows_det_minus_dref(tmp_path):
    plot = stepped_record(tmp_path / "negative.raw", [amplitude_for(5.0)], [-0.2], 40e-9)
    assert detector.window_point(plot, 40e-9)[1] == pytest.approx(-0.2, abs=1e-4)


def test_step_points_take_each_steps_end(tmp_path):
    print("reading two steps with a settling tail, windows in time order")
    step = 60e-9
    plot = stepped_record(tmp_path / "steps.raw", [amplitude_for(5.0), amplitude_for(12.5)], [0.2, 0.5], step,
                          tail=0.1, tau=8e-9)
    powers, readings = detector.step_points(plot, [step, step])
    assert powers.shape == readings.shape == (2, detector.SETTLE_WINDOWS)
    assert powers[:, -1] == pytest.approx([5.0, 12.5], abs=0.01)
    assert readings[:, -1] == pytest.approx([0.2, 0.5], abs=1e-3)
    assert np.all(np.diff(readings, axis=1) > 0)


def test_step_points_fail_on_a_short_record(tmp_path):
    plot = stepped_record(tmp_path / "short.raw", [amplitude_for(5.0)], [0.2], 30e-9)
    with pytest.raises(RawFileError, match="does not cover"):
        detector.step_points(plot, [30e-9, 30e-9])


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    stepped_record(path, [amplitude_for(5.0)], [0.2], 30e-9)
    path.write_bytes(path.read_bytes()[:-1000])
    with pytest.raises(RawFileError, match="truncated"):
        load(path, "tran")
    with pytest.raises(RawFileError, match="cannot read"):
        load(tmp_path / "absent.raw", "tran")


# Placing the points

def compressing_chain(inputs):
    """20 dB of gain that saturates softly near 17 dBm."""
    linear = 10 ** ((np.asarray(inputs) + 20) / 10)
    saturated = 10 ** (17 / 10)
    return 10 * np.log10(linear / (1 + (linear / saturated) ** 2) ** 0.5)


def test_place_inputs_hits_the_targets():
    print("placing 5 to 15 dBm on a compressing probe curve")
    probe_inputs = np.arange(-36.0, 6.5, 3.0)
    inputs = detector.place_inputs(probe_inputs, compressing_chain(probe_inputs), detector.TARGETS_DBM, "test")
    assert compressing_chain(inputs) == pytest.approx(detector.TARGETS_DBM, abs=0.05)
    assert inputs[0] == pytest.approx(-15.0, abs=0.05)


def test_place_inputs_fails_when_the_chain_falls_short():
    probe_inputs = np.arange(-36.0, 6.5, 3.0)
    outputs = compressing_chain(probe_inputs) - 3.0
    with pytest.raises(detector.DetectorError, match="cannot cover 5 to 15 dBm"):
        detector.place_inputs(probe_inputs, outputs, detector.TARGETS_DBM, "test")
    with pytest.raises(detector.DetectorError, match="cannot cover 5 to 15 dBm"):
        detector.place_inputs(probe_inputs[8:], outputs[8:] + 6.0, detector.TARGETS_DBM, "test")


def test_place_inputs_ignores_the_fall_past_the_peak():
    probe_inputs = np.array([-20.0, -10.0, 0.0, 10.0])
    outputs = np.array([0.0, 10.0, 16.0, 15.5])
    inputs = detector.place_inputs(probe_inputs, outputs, [5.0, 15.0], "test")
    assert inputs[-1] < 0.0
    with pytest.raises(detector.DetectorError, match="does not rise"):
        detector.place_inputs(probe_inputs, [0.0, 12.0, 11.0, 16.0], [5.0, 15.0], "test")


def test_correct_inputs_moves_by_the_miss():
    probe_inputs = np.arange(-30.0, 1.0, 3.0)
    inputs = detector.correct_inputs([-15.0, -5.0], np.array([4.6, 15.3]), [5.0, 15.0],
                                     probe_inputs, probe_inputs + 20.0)
    assert inputs == pytest.approx([-14.6, -5.3])


def test_placement_misses_in_both_orders():
    assert detector.placement_misses([5.1, 15.4], [5.0, 15.0]) == [1]
    assert detector.placement_misses([15.4, 5.1], [15.0, 5.0]) == [0]
    assert detector.placement_misses([4.8, 15.2], [5.0, 15.0]) == []


# Law, trim and error

def test_read_law_round_trip(tmp_path, law):
    powers, readings = detector.read_law(write_law(tmp_path / "law.csv", law))
    assert powers == pytest.approx(law[0])
    assert readings == pytest.approx(law[1], rel=1e-5)


def test_read_law_missing_or_garbled(tmp_path, law):
    with pytest.raises(detector.DetectorError, match="cannot read the detector law"):
        detector.read_law(tmp_path / "absent.csv")
    path = write_law(tmp_path / "garbled.csv", law)
    path.write_text(path.read_text() + "16.5,0.9x\n")
    with pytest.raises(detector.DetectorError, match="garbled law line"):
        detector.read_law(path)
    path.write_text("pout_dbm,reading_v\n5,0.2\n6,0.19\n")
    with pytest.raises(detector.DetectorError, match="must both rise"):
        detector.read_law(path)


def test_trim_coefficient_known_answer(law):
    print("trimming a detector that reads twice the typical law")
    reading = 2 * detector.law_reading(law, 10.1)
    assert detector.trim_coefficient(law, 10.1, reading) == pytest.approx(2.0, rel=1e-6)
    with pytest.raises(detector.DetectorError, match="trim point at 10.40 dBm"):
        detector.trim_coefficient(law, 10.4, reading)


def test_point_errors_sign_and_size(law):
    print("a reading 1 dB high after the trim gives +1 dB of error")
    coefficient = 1.5
    powers = np.array([5.0, 15.0])
    readings = coefficient * np.array([detector.law_reading(law, 6.0), detector.law_reading(law, 14.0)])
    assert detector.point_errors(law, coefficient, powers, readings) == pytest.approx([1.0, -1.0], abs=1e-6)
    assert detector.point_errors(law, coefficient, powers[::-1], readings[::-1]) == pytest.approx([-1.0, 1.0], abs=1e-6)


def test_law_inverse_outside_the_law(law):
    with pytest.raises(detector.DetectorError, match="outside the law"):
        detector.law_inverse(law, 2.0)
    with pytest.raises(detector.DetectorError, match="outside the law"):
        detector.law_reading(law, 3.0)


# Settling and the worst figure

def test_settle_change_of_an_exponential_tail():
    print("extrapolating a geometric tail to its final value")
    final, ratio = 0.50, 0.4
    samples = [final - 0.2 * ratio ** k for k in range(3)]
    assert samples[-1] + detector.settle_change(samples) == pytest.approx(final, abs=1e-9)
    rising = [final + 0.2 * ratio ** k for k in range(3)]
    assert rising[-1] + detector.settle_change(rising) == pytest.approx(final, abs=1e-9)


def test_settle_change_when_settled_or_ringing():
    assert detector.settle_change([0.1, 0.1002, 0.1003]) == pytest.approx(0.0001)
    assert detector.settle_change([0.1, 0.12, 0.11]) == pytest.approx(-0.01)
    with pytest.raises(detector.DetectorError, match="does not settle"):
        detector.settle_change([0.0, 0.05, 0.1])


def test_worst_in_both_orders():
    assert detector.worst([0.2, -0.7, 0.5]) == pytest.approx(0.7)
    assert detector.worst([0.5, -0.7, 0.2][::-1]) == pytest.approx(0.7)
    assert detector.worst([-0.3, 0.9]) == pytest.approx(0.9)
    assert detector.worst([0.9, -0.3]) == pytest.approx(0.9)
    with pytest.raises(detector.DetectorError):
        detector.worst([])
    with pytest.raises(detector.DetectorError):
        detector.worst([0.1, float("nan")])


# Bench plumbing

def test_missing_cells_names_the_absent_blocks(tmp_path):
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip/core.sp").write_text(".subckt core a b\nXOUT a b output_stage\nXDET a b detector\n.ends core\n")
    (tmp_path / "ip/telmar_drive.sp").write_text(".subckt telmar_drive a b\nXP a b pad\n"
                                                 "XC a b core\n.ends telmar_drive\n")
    netlist = ".subckt detector a b\n.ends detector\n.subckt output_stage d g\n.ends output_stage\n"
    assert detector_bench.missing_cells(netlist, tmp_path) == ["pad"]
    assert detector_bench.missing_cells(netlist + ".subckt pad p vss\n.ends\n", tmp_path) == []


def test_chain_deck_runs_each_step_sequence():
    runs = [detector_bench.Run("trim", 25.0, 1.8, (-10.0, -7.0), (60e-9, 100e-9)),
            detector_bench.Run("corner", 85.0, 1.62, (-12.0,), (120e-9,))]
    deck = detector_bench.chain_deck(["header.spice", "cells.spice"], "/root", runs)
    assert deck.count("\ntran ") == 2
    assert "alter vsel_trim dc=1\nalter vsel_corner dc=0" in deck
    assert "alter vsel_trim dc=0\nalter vsel_corner dc=1" in deck
    assert "option temp=85\nalter vsup dc=1.62" in deck
    assert "tran 1.4e-11 1.6e-07 0 1.4e-11\nwrite trim.raw" in deck


def test_bench_without_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert detector_bench.main([]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# Pipe-mode session and the probe that it pauses

SESSION_CIRCUIT = """session test
Venv_r env_r 0 pwl(0 0 1n 1 20n 1)
Bsrc src 0 v = v(env_r)*sin(2*pi*1e9*time)
Rs src rfout 50
Rl rfout 0 50
Rdet det 0 1k
Rdref dref 0 1k
"""


def peak(plot, start, stop):
    time = plot.scale.real
    inside = (time >= start) & (time <= stop)
    return float(np.max(np.abs(plot["v(rfout)"][inside])))


def test_session_pauses_alters_the_envelope_and_resumes(tmp_path):
    # Fail rather than skip, so a machine without ngspice never passes
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    one_volt = 10 * math.log10(2.5)
    run = detector_bench.Run("r", 27.0, 1.8, (one_volt, one_volt + 20 * math.log10(2)), (20e-9, 40e-9))
    with detector_bench.Session(tmp_path, "bench", SESSION_CIRCUIT) as session:
        session.send("stop when time > 20n\ntran 10p 60n 0 10p\n" + detector_bench.save("part.raw"))
        part = detector_bench.record(session, "part.raw", 20e-9)
        assert part.scale.real[-1] < 20.1e-9
        session.send(f"delete all\n{detector_bench.alter_envelope(run)}\nresume\n" + detector_bench.save("full.raw"))
        full = detector_bench.record(session, "full.raw", 60e-9)
        assert session.close() >= 0
    assert peak(full, 10e-9, 20e-9) == pytest.approx(0.5, rel=1e-3)
    assert peak(full, 40e-9, 60e-9) == pytest.approx(1.0, rel=1e-3)
    with pytest.raises(detector.DetectorError):
        detector_bench.record(session, "part.raw", 60e-9)


def test_session_fails_when_ngspice_stops(tmp_path):
    with detector_bench.Session(tmp_path, "bench", SESSION_CIRCUIT) as session:
        with pytest.raises(detector.DetectorError, match="ngspice stopped"):
            session.send("quit")


def test_session_fails_on_a_netlist_error(tmp_path):
    circuit = SESSION_CIRCUIT + "X1 rfout 0 nosuchcell\n"
    with detector_bench.Session(tmp_path, "bench", circuit) as session:
        session.send("tran 10p 1n\n" + detector_bench.save("x.raw"))
        with pytest.raises(detector.DetectorError, match="ngspice failed"):
            session.close()


def test_probe_stops_one_level_past_the_top():
    assert not detector_bench.probe_enough([14.0], 15.0)
    assert not detector_bench.probe_enough([14.0, 15.5], 15.0)
    assert detector_bench.probe_enough([14.0, 15.5, 16.2], 15.0)
    assert detector_bench.probe_enough([13.0, 15.0, 15.9], 15.0)
    assert not detector_bench.probe_enough([13.0, 14.9, 15.9], 15.0)


def test_conditions_leave_out_the_transient():
    run = detector_bench.Run("corner", 85.0, 1.62, (-12.0,), (120e-9,))
    text = detector_bench.conditions(run, ["trim", "corner"])
    assert "option temp=85\nalter vsup dc=1.62" in text
    assert "alter vsel_trim dc=0\nalter vsel_corner dc=1" in text
    assert "tran" not in text and "write" not in text


def test_altered_envelope_is_the_decks_own():
    run = detector_bench.Run("trim", 25.0, 1.8, (-20.0, -17.5), (45e-9, 65e-9))
    values = detector_bench.alter_envelope(run).split("[")[2].split("]")[0].split()
    points = detector.envelope_points(run.inputs, run.dwells)
    assert np.allclose([float(value) for value in values], np.ravel(points), rtol=1e-6)


def test_plan_holds_the_trim_point_longer():
    plan, levels = detector_bench.bench_plan(85.0, 1.62)
    assert [run[0] for run in plan] == ["trim", "corner"]
    assert plan[0][4] == detector_bench.TRIM_DWELLS and plan[1][4] == detector_bench.CORNER_DWELLS
    assert set(levels) == {(85.0, 1.62), (25.0, 1.8)}

    plan, levels = detector_bench.bench_plan(25.0, 1.8)
    assert [run[0] for run in plan] == ["corner"] and list(levels) == [(25.0, 1.8)]
    slot = detector.TARGETS_DBM.index(detector.TRIM_DBM)
    dwells = plan[0][4]
    assert dwells[slot] == detector_bench.TRIM_DWELLS[-1]
    assert dwells[:slot] + dwells[slot + 1:] == detector_bench.CORNER_DWELLS[:slot] + detector_bench.CORNER_DWELLS[slot + 1:]


# Trim pins of the command benches

@pytest.mark.parametrize("code, ties", [(0b100, ("Rt2 t2 trim2", "Rt1 trim1 0", "Rt0 trim0 0")),
                                        (0b011, ("Rt2 trim2 0", "Rt1 t2 trim1", "Rt0 t2 trim0")),
                                        (0b001, ("Rt2 trim2 0", "Rt1 trim1 0", "Rt0 t2 trim0"))])
def test_static_pins_follow_the_code(code, ties):
    print(f"trim code {code:03b}")
    pins = detector_bench.static_pins(code)
    for tie in ties:
        assert tie + " 1k" in pins
    assert pins.count(" 1k") == 3


def test_nominal_pins_are_the_default():
    assert detector_bench.STATIC_PINS == detector_bench.static_pins(0b011)
    assert detector_bench.trim_code(None) == 0b011


@pytest.mark.parametrize("text, code", [("3", 3), ("5", 5), ("6.0", 6), (" 0", 0)])
def test_trim_code_read(text, code):
    assert detector_bench.trim_code(text) == code


@pytest.mark.parametrize("text", ["", "abc", "2.5", "8", "-1", "0b100", "nan"])
def test_garbled_trim_code_fails(text):
    with pytest.raises(detector_bench.SetupError, match="trim code"):
        detector_bench.trim_code(text)
