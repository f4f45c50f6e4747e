# Cascode document table tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import cascode_doc  # noqa: E402

ROWS = [{"name": "cascode_pout", "min": 17, "about": "Output power"},
        {"name": "cascode_atest_ratio", "min": -10, "max": 10, "about": "ATEST error"},
        {"name": "cascode_top_drain", "stretch": True, "about": "Top drain"}]


def write_values(folder, lines):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")


def test_results_take_the_worst_of_each_row(tmp_path):
    print("three rows, the worst of a min row, a band row and a reported row")
    write_values(tmp_path, ["cascode_pout,tt vdd=2.25,18.6,dBm,schematic", "cascode_pout,ss_hot,17.4,dBm,schematic",
                            "cascode_atest_ratio,tt vdd=2.25 sample 1,2.5,%,schematic",
                            "cascode_atest_ratio,ff_cold vdd=2.75 sample 3,-11.0,%,schematic",
                            "cascode_top_drain,ff_cold vdd=2.75 vsrc=0.795,5.6,V,schematic"])
    table = cascode_doc.results_table(ROWS, cascode_doc.read_values(tmp_path), "test run")
    lines = table.splitlines()
    assert "| cascode_pout | Output power | at least 17 dBm | 18.6 dBm | 17.4 dBm | ss_hot | met |" in lines
    assert any(line.startswith("| cascode_atest_ratio |") and "| -11 % |" in line and line.endswith("| unmet |")
               for line in lines)
    assert any(line.startswith("| cascode_top_drain |") and "| reported |" in line for line in lines)


def test_row_without_values_is_marked_open(tmp_path):
    print("a row of the configuration with no value in the run")
    write_values(tmp_path, ["cascode_pout,ss_hot,17.4,dBm,schematic"])
    table = cascode_doc.results_table(ROWS, cascode_doc.read_values(tmp_path), "test run")
    assert any(line.startswith("| cascode_atest_ratio |") and "not measured" in line for line in table.splitlines())


@pytest.mark.parametrize("line", ["cascode_pout,ss_hot,seventeen,dBm,schematic", "cascode_pout"])
def test_garbled_values_fail(tmp_path, line):
    print(f"values line {line!r}")
    write_values(tmp_path, [line])
    with pytest.raises(cascode_doc.DocError, match="unparsed line"):
        cascode_doc.read_values(tmp_path)


def test_missing_run_fails(tmp_path):
    print("a run folder with no values.csv")
    with pytest.raises(cascode_doc.DocError, match="missing"):
        cascode_doc.read_values(tmp_path)


def test_stress_log_with_a_garbled_line_fails(tmp_path):
    print("a stress run whose post log has a line that is not a figure")
    log = tmp_path / "post.log"
    log.write_text("m1_vds_peak_v = 2.5\ntraceback follows\n")
    with pytest.raises(cascode_doc.DocError, match="unparsed line"):
        cascode_doc.read_post(log)
