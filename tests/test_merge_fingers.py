# Finger regrouping tests

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "fingers.spice"
sys.path.insert(0, str(ROOT / "tools"))

import merge_fingers  # noqa: E402


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def parameters(words):
    return dict(word.split("=") for word in words[6:])


def test_parallel_fingers_regrouped():
    merged, fingers, count, _ = merge_fingers.merge(CASE.read_text())
    assert (fingers, count) == (4, 2)
    nmos, pmos = devices(merged)
    assert nmos[1:6] == ["d", "g", "s", "s", "sg13_hv_nmos"]
    values = parameters(nmos)
    assert values["ng"] == "3"
    assert float(values["w"]) == pytest.approx(30e-6)

    # The swapped finger's source side counts as drain
    assert float(values["ad"]) == pytest.approx(1e-12 + 7e-12 + 1e-12)
    assert float(values["as"]) == pytest.approx(3e-12 + 5e-12 + 3e-12)
    assert float(values["pd"]) == pytest.approx(2e-6 + 8e-6 + 2e-6)
    assert parameters(pmos)["ng"] == "1"
    assert "C0 d s 12f" in merged


def test_chunks_of_ten():
    lines = [f"X{index} d g s s sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=10u l=0.45u" for index in range(23)]
    merged, fingers, count, _ = merge_fingers.merge("\n".join(lines))
    assert (fingers, count) == (23, 3)
    assert [parameters(words)["ng"] for words in devices(merged)] == ["10", "10", "3"]


@pytest.mark.parametrize("line, message", [
    ("X0 d g s s sg13_hv_nmos ad=1p pd=2u as=3p w=10u l=0.45u", "no ps"),
    ("X0 d g s s sg13_hv_nmos ad=1q pd=2u as=3p ps=4u w=10u l=0.45u", "cannot read"),
    ("X0 d g s s sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=0.45u ng=4", "multi-finger"),
])
def test_garbled_line_fails(line, message):
    with pytest.raises(merge_fingers.MergeError, match=message):
        merge_fingers.merge(line)


def test_command_fails_on_missing_or_empty_netlist(tmp_path):
    run = subprocess.run([sys.executable, "tools/merge_fingers.py", str(tmp_path / "none.spice"),
                          "--out", str(tmp_path / "out.spice")], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0 and "cannot read" in run.stderr
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    run = subprocess.run([sys.executable, "tools/merge_fingers.py", str(empty), "--out", str(tmp_path / "out.spice")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0 and "no sg13_hv device" in run.stderr
    assert not (tmp_path / "out.spice").exists()


def test_shorted_dummies_dropped():
    lines = ["X0 vss vss vss vss sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=10u l=0.45u",
             "X1 d vss vss vss sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=10u l=0.45u",
             "X2 vdd vdd vdd vdd sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=10u l=0.45u"]
    merged, fingers, count, dropped = merge_fingers.merge("\n".join(lines))
    assert (fingers, count, dropped) == (1, 1, 2)
    assert [words[1:5] for words in devices(merged)] == [["d", "vss", "vss", "vss"]]
