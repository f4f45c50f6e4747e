# Datasheet generator tests

import hashlib
import json
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf
from PIL import Image

from rawgen import write_raw
from signals import two_port, write_network

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import datasheet  # noqa: E402

CORNERS = datasheet.CORNERS
LABEL = "test run of version 0000000"
ROWS = datasheet.read_config(ROOT / "signoff/telmar-drive.toml")
CELLS = "* The cells of bench {bench}\n* core, extracted by the project\n* core\n.subckt core a b\n.ends core\n"


def noise_density(dbm_hz):
    """Output noise voltage density (V/rtHz) that puts dbm_hz into 50 ohm."""
    return np.sqrt(50 * 1e-3 * 10 ** (dbm_hz / 10))


def value_lines(model=True):
    """values.csv lines of every row the datasheet reads, ff_cold the worst wherever a worst is picked."""
    lines = []
    for index, corner in enumerate(CORNERS):
        extreme = corner == "ff_cold"
        lines += [f"s21,{corner},{17.5 if extreme else 20 + index},dB,schematic",
                  f"s11,{corner},{-10.5 if extreme else -15 - index},dB,schematic",
                  f"stability_k,{corner},{1.5 if extreme else 5 + index},,schematic",
                  f"stability_delta,{corner},{0.95 if extreme else 0.5 + index / 100},,schematic",
                  f"pout,{corner} vdd=1.62,{14.2 if extreme else 16 + index},dBm,schematic",
                  f"pae,{corner} vdd=1.62,{25.5 if extreme else 30 + index},%,schematic",
                  f"second_harmonic,{corner} vdd=1.62,{-35.5 if extreme else -45 - index},dBc,schematic"]
        for sample in (1, 2, 3):
            error = 0.91 if extreme and sample == 2 else 0.1 * sample + index / 100
            lines.append(f"detector_error,{corner} sample {sample},{error},dB,schematic")
        if model:
            lines += [f"imd3,{corner},{-28.5 if extreme else -31 - index},dBc,schematic",
                      f"model_op1db,{corner},{0.45 if extreme else 0.1 * index},dB,schematic"]
        lines += [f"m2_drain_peak,{corner} vdd=1.98,{4.15 if extreme else 3.7 + index / 20},V,schematic",
                  f"m2_drain_peak_overdrive,{corner} vdd=1.98 vsrc=0.795,{4.4 if extreme else 3.9 + index / 20},V,"
                  "schematic"]
        for vdd in datasheet.SUPPLIES:
            for name, _, _ in datasheet.STRESS_ROWS:
                peak = (5.07 if extreme else 3.5 + index / 10) * vdd / 1.98
                if name.startswith("m1"):
                    peak *= 0.6
                lines.append(f"{name},{corner} vdd={vdd:g},{peak:.4f},V,schematic")
    lines += ["idle_current,tt,36.0,mA,schematic"]
    codes = datasheet.row_setting(ROWS, "idle_current_codes", "code")
    lines += [f"idle_current_codes,tt code={code:.1f},{34.5 + code},mA,schematic" for code in codes]
    if model:
        lines += [f"imd3_codes,tt code={code:.1f},{-27.0 - code},dBc,schematic" for code in codes]
    lines += [f"idle_current_mismatch,tt sample {sample},{value},mA,schematic"
              for sample, value in ((1, 35.2), (2, 37.7), (3, 36.1))]
    return lines


def write_values(path, lines, reverse=False):
    body = list(reversed(lines)) if reverse else lines
    path.write_text("\n".join([",".join(datasheet.VALUES_HEADER)] + body) + "\n")


def make_run(base, model=True, points=True, reverse=False):
    """A small run folder in the signoff layout, with the drawn core beside it as in build/."""
    run = base / "build" / "signoff" / "telmar-drive"
    spec = run / "spec"
    spec.mkdir(parents=True)
    write_values(spec / "values.csv", value_lines(model), reverse)

    gds = base / "build" / "gds" / "core.gds"
    gds.parent.mkdir(parents=True)
    gds.write_bytes(b"drawn core for the test")
    report = {"checks": {"spec": {"items": [
        {"name": "s21", "status": "pass", "text": "17.5 dB (at least 17) at ff_cold"},
        {"name": "knee", "status": "fail", "text": "0.340102 V (at most 0.25) at ss_hot", "pending": "too wide"},
    ]}}, "inputs": {"build/gds/core.gds": hashlib.sha256(gds.read_bytes()).hexdigest()}}
    (run / "report.json").write_text(json.dumps(report))

    def folder(bench, name):
        path = spec / bench / name
        path.mkdir(parents=True)
        (path / "cells.spice").write_text(CELLS.format(bench=bench))
        return path

    for corner in CORNERS:
        write_network(folder("sparam", corner) / "sparam.raw", two_port())
        for vdd in datasheet.SUPPLIES:
            folder("power", f"{corner}_vdd_{vdd:g}")
        for sample in (1, 2, 3):
            path = folder("detector", f"{corner}_sample_{sample}")
            if points:
                shutil.copy(CASES / "datasheet_points.csv", path / "points.csv")
        if model:
            path = folder("model", corner)
            shutil.copy(CASES / "datasheet_model_curve.csv", path / "model_curve.csv")
            shutil.copy(CASES / "datasheet_model_curve.csv", path / "chain_curve.csv")
            (path / "command.log").write_text(
                "model bench at corner\n  model: small-signal gain 25.2 dB\nop1db_model_dbm = 21.40\n"
                "op1db_chain_dbm = 21.10\ngain_db = 25.200\ngain_chain_db = 25.050\nnoise_band_dbm_hz = -160.5\n"
                "noise_receive_dbm_hz = -163.2\nbench used 100.0 CPU seconds\n")
            band = np.linspace(1710e6, 1785e6, 4)
            write_raw(path / "noise_band.raw", "Noise Spectral Density Curves", ["frequency", "onoise_spectrum"],
                      [band, noise_density(np.array([-161.0, -160.5, -160.8, -161.2]))])
            write_raw(path / "noise_receive.raw", "Noise Spectral Density Curves", ["frequency", "onoise_spectrum"],
                      [np.array([1842.5e6]), noise_density(np.array([-163.2]))])
    folder("idle", "tt")
    for sample in (1, 2, 3):
        folder("idle", f"tt_sample_{sample}")

    pending = base / "pending"
    pending.write_text("telmar-drive:spec:knee             0.340 V at ss_hot, a wider M2 is the cure\n"
                       "ci_time                            the CI takes 29 minutes\n")
    doc = base / "datasheet.md"
    shutil.copy(ROOT / "doc" / "datasheet.md", doc)
    return run, doc, pending


def generate(base, run, doc, pending, *extra):
    return datasheet.main(["--run", str(run), "--label", LABEL, "--config", str(ROOT / "signoff/telmar-drive.toml"),
                           "--pending", str(pending), "--doc", str(doc), "--out", str(base / "plots"), *extra])


def section(text, name):
    start = text.index(f"<!-- generated by tools/datasheet.py: {name} -->")
    return text[start:text.index("<!-- end -->", start)]


def table_row(text, name, label):
    rows = [line for line in section(text, name).splitlines() if line.startswith(f"| {label}")]
    assert len(rows) == 1, f"expected one row {label!r} in {name}"
    return [field.strip() for field in rows[0].strip("|").split("|")]


# Readers

def test_values_case():
    print("reading the values case")
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    assert len(values["s21"]) == 5
    assert datasheet.entries(values, "pout", "ss_hot_bcs", 1.62)[0]["value"] == pytest.approx(15.419)
    assert datasheet.entries(values, "pout", "ss_hot_bcs", 1.8) == []
    errors = datasheet.entries(values, "detector_error", "tt")
    assert [entry["sample"] for entry in errors] == [1, 2, 3]
    assert datasheet.worst(errors, "abs")["value"] == pytest.approx(-0.2193)
    assert datasheet.worst(datasheet.entries(values, "s21"), "min")["corner"] == "ss_hot"
    assert datasheet.worst(datasheet.entries(values, "m2_stress_drain", vdd=1.98), "max")["corner"] == "ff_cold"


def test_where_forms():
    assert datasheet.parse_where("ss_hot vdd=1.62") == {"corner": "ss_hot", "vdd": 1.62, "sample": None}
    assert datasheet.parse_where("ff_cold sample 7") == {"corner": "ff_cold", "vdd": None, "sample": 7}
    with pytest.raises(datasheet.DatasheetError, match="unknown corner"):
        datasheet.parse_where("nokit_hot")
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.parse_where("tt seed 3")


@pytest.mark.parametrize("line, message", [
    ("s21,tt,fast,dB,schematic", "garbled value"),
    ("s21,tt,nan,dB,schematic", "not finite"),
    ("s21,sf_warm,20.1,dB,schematic", "unknown corner"),
    ("s21,tt,20.1,dB", "expected 5 fields"),
])
def test_values_garbled(tmp_path, line, message):
    print(f"checking that {line!r} fails")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ns21,ss_hot,20.5,dB,schematic\n" + line + "\n")
    with pytest.raises(datasheet.DatasheetError, match=f"values.csv:3: .*{message}"):
        datasheet.read_values(path)


def test_values_missing_or_headless(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.read_values(tmp_path / "none.csv")
    path = tmp_path / "values.csv"
    path.write_text("s21,tt,20.1,dB,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="first line"):
        datasheet.read_values(path)


def test_points_case():
    print("reading the detector points case")
    points = datasheet.read_points(CASES / "datasheet_points.csv")
    assert list(points["pout_dbm"]) == [5.10, 7.60, 10.13, 12.68, 15.18]
    assert points["error_db"][0] == pytest.approx(0.411)
    assert points["reading_v"][-1] == pytest.approx(0.5645)
    assert points["settle_db"][0] == pytest.approx(-0.0312)


@pytest.mark.parametrize("body, message", [
    ("pout_dbm,reading_v,error_db\n5.1,0.16,0.41\n7.6,0.24,0.25\n", "header"),
    ("pout_dbm,reading_v,error_db,settle_db\n5.1,0.16,0.41,0.0\n7.6,0.24,off,0.0\n", ":3: garbled"),
    ("pout_dbm,reading_v,error_db,settle_db\n5.1,0.16,0.41,0.0\n7.6,0.24\n", ":3: garbled"),
    ("# truncated\npout_dbm,reading_v,error_db,settle_db\n5.1,0.16,0.41,0.0\n", "holds 1 points"),
    ("", "header"),
])
def test_points_garbled(tmp_path, body, message):
    path = tmp_path / "points.csv"
    path.write_text(body)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_points(path)


def test_model_curve_case():
    curve = datasheet.read_curve(CASES / "datasheet_model_curve.csv")
    assert list(curve["pin_dbm"]) == [-20, -10, -5, 0, 3]
    assert curve["gain_db"][-1] == pytest.approx(20.8)
    assert curve["phase_deg"][3] == pytest.approx(4.2)


def test_model_curve_out_of_order(tmp_path):
    lines = (CASES / "datasheet_model_curve.csv").read_text().splitlines()
    path = tmp_path / "model_curve.csv"
    path.write_text("\n".join(lines[:3] + [lines[4], lines[3]] + lines[5:]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="must rise"):
        datasheet.read_curve(path)


def test_log_figures(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("  model: small-signal gain 25.2 dB\ngain_db = 25.200\nop1db_error_db = 0.310\n")
    figures = datasheet.read_figures(path)
    assert figures == {"gain_db": 25.2, "op1db_error_db": 0.31}
    with pytest.raises(datasheet.DatasheetError, match="no figure imd3_dbc"):
        datasheet.figure_of(figures, "imd3_dbc", path)
    path.write_text("gain_db = twenty\n")
    with pytest.raises(datasheet.DatasheetError, match="garbled figure line"):
        datasheet.read_figures(path)


def test_noise_known_answer(tmp_path):
    print("checking the noise conversion on -165 and -150 dBm/Hz")
    write_raw(tmp_path / "noise_band.raw", "Noise Spectral Density Curves", ["frequency", "onoise_spectrum"],
              [np.array([1.71e9, 1.785e9]), noise_density(np.array([-165.0, -150.0]))])
    write_raw(tmp_path / "noise_receive.raw", "Noise Spectral Density Curves", ["frequency", "onoise_spectrum"],
              [np.array([1.8425e9]), noise_density(np.array([-170.0]))])
    (band_f, band), (receive_f, receive) = datasheet.read_noise(tmp_path)
    assert band == pytest.approx([-165.0, -150.0], abs=1e-9)
    assert receive == pytest.approx([-170.0], abs=1e-9)
    assert receive_f[0] == pytest.approx(1.8425e9)


def test_noise_missing(tmp_path):
    with pytest.raises(datasheet.RawFileError, match="noise_band.raw"):
        datasheet.read_noise(tmp_path)


def test_gain_at_band_centre():
    frequency = np.array([1.7e9, 1.795e9])
    s = np.zeros((2, 2, 2), complex)
    s[:, 1, 0] = [10.0, 1.0]
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=50)
    # 20 dB at 1700 MHz falling to 0 dB at 1795 MHz, so 10 dB at 1747.5 MHz
    assert datasheet.gain_at(network) == pytest.approx(10.0, abs=1e-9)
    with pytest.raises(datasheet.DatasheetError, match="does not hold"):
        datasheet.gain_at(network, 1.9e9)


def test_netlist_of(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS.format(bench="power"))
    assert datasheet.netlist_of(tmp_path) == "extracted core"
    (tmp_path / "cells.spice").write_text("* The cells of bench netloss\n* output_network\n.subckt output_network d\n")
    assert datasheet.netlist_of(tmp_path) == "schematic"
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(datasheet.DatasheetError, match="cells.spice"):
        datasheet.netlist_of(tmp_path)


# Worst picks in both orders

@pytest.mark.parametrize("sense, expected", [("min", -0.5), ("max", 0.41), ("abs", -0.5)])
def test_worst_in_both_orders(sense, expected):
    found = [{"value": value} for value in (0.3, -0.5, 0.41, 0.1)]
    assert datasheet.worst(found, sense)["value"] == expected
    assert datasheet.worst(list(reversed(found)), sense)["value"] == expected


def test_worst_needs_values():
    with pytest.raises(datasheet.DatasheetError, match="no values"):
        datasheet.worst([], "max")


# Whole generator

@pytest.mark.parametrize("reverse", [False, True])
def test_generator(tmp_path, reverse):
    print(f"generating from a small run, values in {'reversed' if reverse else 'file'} order")
    run, doc, pending = make_run(tmp_path, reverse=reverse)
    assert generate(tmp_path, run, doc, pending) == 0
    text = doc.read_text()

    # Check the worst picks and the rows read at one corner
    assert table_row(text, "characteristics", "S21, least")[2:8] == ["20.00", "21.00", "22.00", "23.00", "17.50",
                                                                    "sparam, extracted core"]
    assert table_row(text, "characteristics", "Detector error")[2:7] == ["0.30", "0.31", "0.32", "0.33", "0.91"]
    quiescent = table_row(text, "characteristics", "Quiescent current, 1.8 V, 25 C, code 011, worst of 3")
    assert quiescent[2:4] == ["37.7", datasheet.NOT_RUN]
    assert table_row(text, "characteristics", "OP1dB of the model")[2] == "21.40"
    assert table_row(text, "characteristics", "IMD3")[6:8] == ["-28.5", "model"]
    assert table_row(text, "characteristics", "S21 at 1747.5 MHz")[2] == "18.16"
    assert table_row(text, "characteristics", "Quiescent current at trim code 100")[2:4] == ["38.5", datasheet.NOT_RUN]
    assert table_row(text, "characteristics", "Two-tone IMD3 at trim code 010")[2] == "-29.0"
    assert table_row(text, "characteristics", "M2 drain peak at -2 dBm")[2:7] == ["3.70", "3.75", "3.80", "3.85", "4.15"]
    assert table_row(text, "characteristics", "M2 drain peak at +2 dBm")[6] == "4.40"
    stress = [line for line in section(text, "stress").splitlines() if line.startswith("| M2 drain | 1.98 V")]
    assert stress == ["| M2 drain | 1.98 V | 3.50 V | 5.07 V | ff_cold | 2.07 V (VDS_MAX) | 1.77 V | 0.23 V |"]
    assert "M2 drain peak exceeds the model's 3.0 V VDS_MAX and the 3.3 V rating at every supply." in text
    assert "M1 drain peak exceeds the model's 3.0 V VDS_MAX at 1.98 V, and stays within the 3.3 V rating." in text
    assert "| telmar-drive:spec:knee | 0.340102 V (at most 0.25) at ss_hot |" in text
    assert "| ci_time | project item |" in text
    assert text.count(LABEL) >= 10

    # Check the plots' size
    for name in datasheet.PLOTS:
        path = tmp_path / "plots" / name
        assert path.stat().st_size < 60_000, f"{name} is {path.stat().st_size} bytes"
        assert Image.open(path).size == (600, 400)


def test_generator_marks_parts_left_out(tmp_path):
    run, doc, pending = make_run(tmp_path, model=False, points=False)
    assert generate(tmp_path, run, doc, pending, "--without", "model", "--without", "detector-points") == 0
    text = doc.read_text()
    assert table_row(text, "characteristics", "IMD3")[2] == datasheet.ABSENT
    assert "This run holds no model bench results and no detector points (points.csv)" in text
    assert not (tmp_path / "plots" / "detector.png").exists()
    assert "detector.png" not in text


def test_generator_fails_without_points(tmp_path, capsys):
    run, doc, pending = make_run(tmp_path, points=False)
    before = doc.read_text()
    assert generate(tmp_path, run, doc, pending) == 1
    assert "points.csv: cannot read the detector points" in capsys.readouterr().err
    assert doc.read_text() == before


def test_generator_fails_without_model(tmp_path, capsys):
    run, doc, pending = make_run(tmp_path, model=False)
    assert generate(tmp_path, run, doc, pending) == 1
    assert "row imd3 is not in the run's values" in capsys.readouterr().err


def test_generator_fails_on_a_truncated_raw(tmp_path, capsys):
    run, doc, pending = make_run(tmp_path)
    raw = run / "spec" / "sparam" / "ss_cold" / "sparam.raw"
    raw.write_bytes(raw.read_bytes()[:-40])
    assert generate(tmp_path, run, doc, pending) == 1
    assert "ss_cold/sparam.raw" in capsys.readouterr().err


def test_generator_fails_on_another_core(tmp_path, capsys):
    run, doc, pending = make_run(tmp_path)
    (tmp_path / "build" / "gds" / "core.gds").write_bytes(b"another drawing")
    assert generate(tmp_path, run, doc, pending) == 1
    assert "differs from the core that the run used" in capsys.readouterr().err


def test_generator_needs_a_label_and_markers(tmp_path, capsys):
    run, doc, pending = make_run(tmp_path)
    assert datasheet.main(["--run", str(run), "--label", " ", "--doc", str(doc)]) == 1
    assert "--label must name the run" in capsys.readouterr().err
    doc.write_text(doc.read_text().replace("<!-- generated by tools/datasheet.py: stress -->\n", ""))
    assert generate(tmp_path, run, doc, pending) == 1
    assert "expected one '<!-- generated by tools/datasheet.py: stress -->'" in capsys.readouterr().err


def test_detector_errors_before_the_trim():
    print("checking the detector's error before the trim on readings 3% under the law")
    from telmar import detector
    law = detector.read_law()
    powers = np.array([6.0, 9.0, 13.0])
    readings = np.array([detector.law_reading(law, power) for power in powers]) * 0.97
    points = {"pout_dbm": powers, "reading_v": readings, "error_db": np.array([0.1, -0.2, 0.05])}
    before, after = datasheet.detector_errors(law, points)
    assert np.all(before < -0.05) and np.all(before > -0.5)
    assert list(after) == [0.1, -0.2, 0.05]

    # A reading twice the law's lies well above it, and one beyond the law's range fails
    doubled = {"pout_dbm": powers[:2], "reading_v": readings[:2] / 0.97 * 2, "error_db": after[:2]}
    assert np.all(datasheet.detector_errors(law, doubled)[0] > 2.0)
    with pytest.raises(detector.DetectorError):
        datasheet.detector_errors(law, {**points, "reading_v": readings * 20})


def test_generator_fails_without_a_trim_step(tmp_path, capsys):
    run, doc, pending = make_run(tmp_path)
    values = run / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("idle_current_codes,tt code=2.0")))
    assert generate(tmp_path, run, doc, pending) == 1
    assert "row idle_current_codes has no value at tt and code 2" in capsys.readouterr().err


def test_row_setting_needs_the_rows_own_at():
    assert datasheet.row_setting(ROWS, "m2_drain_peak_overdrive", "vsrc") == pytest.approx(0.795)
    with pytest.raises(datasheet.DatasheetError, match="sets no vsrc"):
        datasheet.row_setting(ROWS, "m2_drain_peak", "vsrc")
