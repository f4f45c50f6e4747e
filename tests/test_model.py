# Model and model bench tests

import math

import numpy as np
import pytest

from rawgen import write_raw
from telmar import model, model_bench
from telmar.rawfile import RawFileError


def cubic(linear, cubic_term):
    """Gain of y = x * (linear + cubic_term * |x|^2), with the sweep top the tests need."""
    def gain(amplitude):
        return linear + cubic_term * np.asarray(amplitude) ** 2
    gain.top = 2.0
    return gain


def cubic_imd3_dbc(linear, cubic_term, tone):
    # |x|^2 x for two equal tones gives 3 a^3 on each tone and a^3 on each third-order product
    return 20 * math.log10(abs(cubic_term * tone ** 3) / abs(linear * tone + 3 * cubic_term * tone ** 3))


# Two-tone IMD3

def test_imd3_of_a_cubic_matches_closed_form():
    print("checking IMD3 of a compressive cubic with AM-PM against its closed form")
    linear, cubic_term = 10.0, -0.8 + 0.3j
    for tone in (0.2, 0.4, 0.8):
        envelope = model.two_tone_envelope(cubic(linear, cubic_term), tone)
        assert model.imd3_dbc(envelope) == pytest.approx(cubic_imd3_dbc(linear, cubic_term, tone), abs=0.01)
    # a factor of 2 in tone amplitude moves the cubic's IMD3 by about 12 dB
    assert abs(cubic_imd3_dbc(linear, cubic_term, 0.4) - cubic_imd3_dbc(linear, cubic_term, 0.2)) > 5


def test_imd3_pairs_each_product_with_its_own_tone():
    print("checking that each third-order product is judged against its neighbouring tone, both orders")
    phase = 2 * np.pi * np.arange(64) / 64

    def envelope(lower, upper, lower_product, upper_product):
        return (lower * np.exp(-1j * phase) + upper * np.exp(1j * phase)
                + lower_product * np.exp(-3j * phase) + upper_product * np.exp(3j * phase))

    worst = 20 * math.log10(0.02 / 0.25)
    assert model.imd3_dbc(envelope(1.0, 0.25, 0.01, 0.02)) == pytest.approx(worst, abs=1e-9)
    assert model.imd3_dbc(envelope(0.25, 1.0, 0.02, 0.01)) == pytest.approx(worst, abs=1e-9)
    assert model.imd3_dbc(envelope(1.0, 1.0, 0.001, 0.01)) == pytest.approx(-40.0, abs=1e-9)
    assert model.imd3_dbc(envelope(1.0, 1.0, 0.01, 0.001)) == pytest.approx(-40.0, abs=1e-9)


def test_tone_placement_each_and_together():
    print("placing two tones of a linear gain at a set output power, each and together")
    gain = cubic(10.0, 0.0)
    tone = model.tone_for_output(gain, 10.0, each=True)
    assert 20 * math.log10(10 * tone) - 10 * math.log10(2 * 50 * 1e-3) == pytest.approx(10.0, abs=1e-6)
    assert model.tone_for_output(gain, 10.0, each=False) == pytest.approx(tone / math.sqrt(2), rel=1e-6)
    with pytest.raises(model.ModelError, match="does not bracket"):
        model.tone_for_output(gain, 60.0)


# Compression point

def rapp(input_dbm, gain_db=25.0, saturation_dbm=18.0, smoothness=2.0):
    linear = 10 ** ((np.asarray(input_dbm) + gain_db - saturation_dbm) / 20)
    return saturation_dbm + 20 * np.log10(linear / (1 + linear ** (2 * smoothness)) ** (1 / (2 * smoothness)))


def test_op1db_of_a_rapp_curve():
    print("finding the 1 dB point of a Rapp curve sampled at 1 dB steps")
    smoothness = 2.0
    ratio = (10 ** (smoothness / 10) - 1) ** (1 / (2 * smoothness))
    expected = 18.0 + 20 * math.log10(ratio) - 1.0
    inputs = np.arange(-30.0, 0.5, 1.0)
    output, at_input = model.op1db(inputs, rapp(inputs))
    assert output == pytest.approx(expected, abs=0.03)
    assert at_input == pytest.approx(expected - 25.0 + 1.0, abs=0.03)


def test_op1db_refuses_a_curve_that_does_not_compress():
    inputs = np.arange(-30.0, -20.0, 1.0)
    with pytest.raises(model.ModelError, match="never compresses"):
        model.op1db(inputs, inputs + 25.0)
    with pytest.raises(model.ModelError, match="rise point by point"):
        model.op1db(inputs[::-1], rapp(inputs[::-1]))
    with pytest.raises(model.ModelError, match="non-finite"):
        model.op1db(inputs, np.full_like(inputs, np.nan))


# Describing function

def linear_table(gm=0.1, gds=0.002, wide=False):
    gate = np.linspace(-3.0, 5.0, 81) if wide else np.linspace(-1.0, 3.0, 41)
    drain = np.linspace(-5.0, 10.0, 151) if wide else np.linspace(-0.5, 5.0, 56)
    current = 0.02 + gm * (gate[:, None] - 1.0) + gds * (drain[None, :] - 1.8)
    return model.DeviceTable(gate, drain, current, "linear")


def test_stage_on_a_linear_device_gives_the_small_signal_answer():
    print("solving a linear device on a complex load, with its drain conductance taken out of the load")
    measured = 20.0 - 5.0j
    network = 1 / (1 / measured - 0.002)
    stage = model.Stage("linear", linear_table(), 1.0, 1.8, 3.0)
    point = stage.solve(0.1, network)
    assert point.drain_phasor == pytest.approx(-measured * 0.1 * 0.1, rel=1e-6)
    assert point.current_dc == pytest.approx(0.02, abs=1e-9)
    assert point.drain_dc == pytest.approx(1.8, abs=1e-9)


def square_law_table(gm=0.1, curvature=0.05):
    gate = np.linspace(-1.0, 3.0, 41)
    drain = np.linspace(-0.5, 5.0, 56)
    current = 0.02 + gm * (gate[:, None] - 1.0) + curvature * (gate[:, None] - 1.0) ** 2 + 0 * drain[None, :]
    return model.DeviceTable(gate, drain, current, "square law")


def test_harmonic_drain_loads_carry_the_device_harmonics():
    print("solving a square-law device on loads at 2 f0 and 3 f0")
    second, third = 12.0 + 30.0j, 5.0 - 8.0j
    stage = model.Stage("square law", square_law_table(), 1.0, 1.8, 3.0, (second, third))
    point = stage.solve(0.4, 20.0 - 5.0j)
    # a (v cos t)^2 puts a v^2 / 2 on 2 f0 and on DC, and nothing on f0 or 3 f0
    assert point.drain_harmonics[0] == pytest.approx(-second * 0.05 * 0.4 ** 2 / 2, rel=1e-4)
    assert abs(point.drain_harmonics[1]) < 1e-6
    assert point.drain_phasor == pytest.approx(-(20.0 - 5.0j) * 0.1 * 0.4, rel=1e-4)
    assert point.drain_dc == pytest.approx(1.8 - 3.0 * 0.05 * 0.4 ** 2 / 2, rel=1e-6)
    assert point.unknowns[-1] == point.drain_dc and len(point.unknowns) == 7

    # without harmonic loads the harmonics are shorted
    shorted = model.Stage("square law", square_law_table(), 1.0, 1.8, 3.0).solve(0.4, 20.0 - 5.0j)
    assert shorted.drain_harmonics == ()


def test_harmonic_drain_loads_must_be_finite():
    with pytest.raises(model.ModelError, match="non-finite harmonic"):
        model.Stage("square law", square_law_table(), 1.0, 1.8, 3.0, (12.0 + 30.0j, complex("nan")))


def test_harmonic_loads_take_out_the_drain_conductance():
    measured = [40.0 + 30.0j, 90.0 + 60.0j]
    for load, impedance in zip(model_bench.harmonic_loads(measured, 0.002), measured):
        assert 1 / load == pytest.approx(1 / impedance - 0.002, rel=1e-9)


def test_harmonic_runs_cover_each_order_once():
    print("checking that the block runs measure 2 f0 to the last harmonic, each into its own file")
    text = model_bench.harmonic_runs("output_network", "v(d2)")
    orders = range(2, model_bench.HARMONICS + 1)
    assert model_bench.harmonic_raws("output_network") == [f"output_network_h{order}.raw" for order in orders]
    for order in orders:
        assert f"ac lin 1 {order * model.F0:.6g} {order * model.F0:.6g}\nwrite output_network_h{order}.raw v(d2)" in text
    assert text.count("ac lin") == len(orders)


def test_cascade_of_linear_stages_gives_the_measured_small_signal_gain():
    print("cascading two linear devices through measured networks")
    interstage = np.array([[40.0 + 12.0j, 25.0 - 30.0j], [25.0 - 30.0j, 60.0 + 45.0j]])
    output = np.array([18.0 - 2.0j, 15.0 - 24.0j])
    driver = model.Stage("M1", linear_table(0.05, 0.0015, wide=True), 1.0, 1.8, 4.0)
    device = model.Stage("M2", linear_table(0.13, 0.003, wide=True), 1.0, 1.8, 2.3)
    quiet = model.GateAdmittance([0.01, 0.5, 1.0, 1.5], [0j] * 4)
    cascade = model.Cascade(0.7 - 0.3j, 0.1, driver, interstage, quiet, device, output, 0.05, 1.8)
    source = 0.01
    expected = (0.7 - 0.3j) * source * (-0.05 * interstage[1, 0]) * (-0.13 * output[1])
    assert cascade.point(source)[0] == pytest.approx(expected, rel=1e-6)

    # an added gate admittance acts on the interstage as a shunt at M2's gate
    amplitudes = np.concatenate(([0.001], np.arange(0.1, 3.05, 0.1)))
    loaded = model.GateAdmittance(amplitudes, [0j] + [0.004j] * (len(amplitudes) - 1))
    cascade = model.Cascade(0.7 - 0.3j, 0.1, driver, interstage, loaded, device, output, 0.05, 1.8)
    shunted = interstage[1, 0] / (1 + 0.004j * interstage[1, 1])
    gate = abs(0.7 - 0.3j) * 1.0 * 0.05 * abs(shunted)
    assert 0.8 < gate < 2.5
    expected = (0.7 - 0.3j) * 1.0 * (-0.05 * shunted) * (-0.13 * output[1])
    assert cascade.point(1.0)[0] == pytest.approx(expected, rel=1e-3)


def test_table_range_is_enforced():
    with pytest.raises(model.ModelError, match="outside the table"):
        linear_table()(3.5, 1.0)


# Garbled and missing block results

def dc_plot(path, gate, drain, current):
    return write_raw(path, "DC transfer characteristic", ["v(v-sweep)", "g2", "i(vd2)"],
                     [drain, np.full_like(drain, gate), -current])


def test_table_from_a_raw_file(tmp_path):
    drain = np.linspace(0.0, 3.0, 31)
    blob = b""
    for gate in (0.0, 0.5, 1.0, 1.5, 2.0):
        blob += dc_plot(tmp_path / "one.raw", gate, drain, 0.01 * gate * drain).read_bytes()
    (tmp_path / "table.raw").write_bytes(blob)
    table = model_bench.read_table(tmp_path / "table.raw", "g2", "vd2", "M2")
    assert table(1.0, 2.0) == pytest.approx(0.02, rel=1e-6)

    # a truncated last plot must stop the bench
    (tmp_path / "cut.raw").write_bytes(blob[:-40])
    with pytest.raises(RawFileError, match="truncated"):
        model_bench.read_table(tmp_path / "cut.raw", "g2", "vd2", "M2")


def test_short_sweep_is_refused():
    print("a gate sweep with fewer drain points than the others must fail")
    drain = np.linspace(0.0, 3.0, 31)
    sweeps = [(gate, drain, 0.01 * drain) for gate in (0.0, 0.5, 1.0, 1.5)]
    sweeps[2] = (1.0, drain[:-3], 0.01 * drain[:-3])
    with pytest.raises(model.ModelError, match="truncated or garbled"):
        model.table_from_sweeps(sweeps, "M2")


def test_missing_block_result(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        model_bench.read_table(tmp_path / "absent.raw", "g2", "vd2", "M2")
    path = write_raw(tmp_path / "ac.raw", "AC Analysis", ["frequency", "v(d2)"],
                     [np.array([model.F0 + 0j]), np.array([18.0 - 2.0j])])
    with pytest.raises(RawFileError, match="no vector"):
        model_bench.one_value(path, "v(rfout)", "ac")


def test_feed_resistance_known_answer(tmp_path):
    sunk = np.array([0.0, 0.025, 0.05])
    path = write_raw(tmp_path / "feed.raw", "DC transfer characteristic", ["i(i-sweep)", "v(d2)"],
                     [sunk, 1.75 - 2.3 * sunk])
    assert model_bench.feed_resistance(path, "v(d2)") == pytest.approx(2.3, rel=1e-9)


def test_bench_without_its_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 2
    assert "is not set" in capsys.readouterr().err


def test_bench_with_a_garbled_trim_code_fails(monkeypatch, capsys, tmp_path):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_TEMP", "25"), ("SIGNOFF_VDD", "1.8"),
                        ("SIGNOFF_CODE", "1o1")):
        monkeypatch.setenv(name, value)
    assert model_bench.main([]) == 2
    assert "trim code '1o1'" in capsys.readouterr().err


# Chain settling

def test_settle_time_of_a_known_tail():
    print("reading a 90 ns tail from three windows 30 ns apart")
    values = [15.6 - 0.08 * math.exp(-time / 90e-9) for time in (40e-9, 70e-9, 100e-9)]
    assert model_bench.settle_time(*values, 30e-9) == pytest.approx(90e-9, rel=1e-9)
    assert model_bench.settle_time(15.6, 15.6005, 15.6009, 30e-9) is None
    with pytest.raises(model.ModelError, match="does not settle"):
        model_bench.settle_time(15.60, 15.61, 15.63, 30e-9)
    with pytest.raises(model.ModelError, match="does not settle"):
        model_bench.settle_time(15.60, 15.61, 15.60, 30e-9)
