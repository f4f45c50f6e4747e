# Raw file reader tests

import shutil
import subprocess

import numpy as np
import pytest

from rawgen import write_raw
from telmar.rawfile import RawFileError, load, read_raw

DECK = """raw round trip
vsup vdd 0 dc 1.8
r1 vdd rfout 100
r2 rfout 0 100
vin src rfin 0
vsig src 0 dc 0 sin(0 0.5 1e9) ac 1 portnum 1 z0 50
vload rfout2 0 dc 0 ac 0 portnum 2 z0 50
r3 rfin rfout2 50
.control
set num_threads=1
tran 5p 3n
write tran_binary.raw v(rfin) i(vin) v(rfout) i(vsup)
set filetype=ascii
write tran_ascii.raw v(rfin) i(vin) v(rfout) i(vsup)
set filetype=binary
ac lin 3 1e6 1e9
write ac_binary.raw v(rfin) i(vin)
set filetype=ascii
write ac_ascii.raw v(rfin) i(vin)
set filetype=binary
sp lin 4 1e8 1e10
write sp_binary.raw
set filetype=ascii
write sp_ascii.raw
.endc
.end
"""


@pytest.fixture(scope="module")
def ngspice_run(tmp_path_factory):
    # Fail rather than skip, so a machine without ngspice never passes
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("ngspice")
    (folder / "round.sp").write_text(DECK)
    run = subprocess.run(["ngspice", "-b", "round.sp"], cwd=folder, capture_output=True, text=True,
                         timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder


@pytest.mark.parametrize("analysis", ["tran", "ac", "sp"])
def test_ngspice_ascii_and_binary_agree(ngspice_run, analysis):
    ascii_plot = load(ngspice_run / f"{analysis}_ascii.raw")
    binary_plot = load(ngspice_run / f"{analysis}_binary.raw")
    assert ascii_plot.names == binary_plot.names
    assert ascii_plot.is_complex == (analysis != "tran") == binary_plot.is_complex
    assert np.allclose(ascii_plot.data, binary_plot.data, rtol=1e-12, atol=1e-15)


def test_ngspice_transient_values(ngspice_run):
    plot = load(ngspice_run / "tran_binary.raw")
    assert plot.names[0] == "time"
    assert np.allclose(plot["v(rfout)"], 0.9)
    assert np.allclose(plot["i(vsup)"], -0.009)

    # Expect rfin at 100 of 150 ohm, because port sources keep their 50 ohm in a transient
    assert np.max(plot["rfin"]) == pytest.approx(0.5 * 100 / 150, rel=1e-3)
    assert np.allclose(plot["i(vin)"], plot["v(rfin)"] / 100, atol=1e-9)


def test_ngspice_sp_vectors(ngspice_run):
    plot = load(ngspice_run / "sp_binary.raw")
    assert "SP" in plot.plotname
    for name in ("S_1_1", "s_1_2", "S_2_1", "s_2_2"):
        assert name in plot

    # Check a 50 ohm series resistor between the ports
    assert np.allclose(plot["s_1_1"], 1 / 3, atol=1e-9)
    assert np.allclose(plot["s_2_1"], 2 / 3, atol=1e-9)


@pytest.mark.parametrize("name", ["v(rfout)", "rfout", "V(RFOUT)", "RfOut"])
def test_voltage_aliases(ngspice_run, name):
    assert np.allclose(load(ngspice_run / "tran_ascii.raw")[name], 0.9)


@pytest.mark.parametrize("name", ["i(vsup)", "vsup#branch", "I(VSUP)", "VSUP#Branch"])
def test_current_aliases(ngspice_run, name):
    assert np.allclose(load(ngspice_run / "tran_ascii.raw")[name], -0.009)


def test_branch_names_in_file(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    path = write_raw(tmp_path / "old.raw", "Transient Analysis", ["time", "rfout", "vsup#branch"],
                     [time, time + 1, -time])
    plot = load(path)
    assert np.allclose(plot["v(rfout)"], time + 1)
    assert np.allclose(plot["i(vsup)"], -time)


@pytest.fixture(params=[True, False], ids=["binary", "ascii"])
def good_raw(request, tmp_path):
    time = np.linspace(0, 1e-9, 50)
    return write_raw(tmp_path / "good.raw", "Transient Analysis", ["time", "v(rfout)", "i(vsup)"],
                     [time, np.sin(time * 1e10), -0.1 + 0 * time], binary=request.param)


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="missing.raw.*cannot read"):
        load(tmp_path / "missing.raw")


def test_empty_file(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        load(tmp_path / "empty.raw")


@pytest.mark.parametrize("cut", ["half", 100, 10])
def test_truncated_file(good_raw, cut):
    blob = good_raw.read_bytes()
    good_raw.write_bytes(blob[:len(blob) // 2 if cut == "half" else -cut])
    with pytest.raises(RawFileError, match=r"good\.raw.*truncated"):
        read_raw(good_raw)


def test_truncated_header(good_raw):
    good_raw.write_bytes(good_raw.read_bytes()[:60])
    with pytest.raises(RawFileError, match="truncated header"):
        read_raw(good_raw)


def test_garbled_header(good_raw):
    good_raw.write_bytes(good_raw.read_bytes().replace(b"No. Points: 50", b"No. Points: 5x"))
    with pytest.raises(RawFileError, match="garbled header field 'no. points'"):
        read_raw(good_raw)


def test_garbled_data(good_raw):
    blob = bytearray(good_raw.read_bytes())
    middle = len(blob) - 300
    blob[middle:middle + 16] = b"xxxxxxxxxxxxxxxx"
    good_raw.write_bytes(bytes(blob))
    with pytest.raises(RawFileError, match=r"good\.raw.*garbled"):
        read_raw(good_raw)


def test_trailing_junk(good_raw):
    good_raw.write_bytes(good_raw.read_bytes() + b"junk\n")
    with pytest.raises(RawFileError, match="garbled|truncated"):
        read_raw(good_raw)


def test_missing_vector(good_raw):
    with pytest.raises(RawFileError, match=r"no vector 'v\(d2\)'.*v\(rfout\)"):
        load(good_raw)["v(d2)"]


def test_two_plots_need_a_choice(tmp_path):
    time = np.linspace(0, 1, 4)
    first = write_raw(tmp_path / "a.raw", "Transient Analysis", ["time", "v(a)"], [time, time])
    second = write_raw(tmp_path / "b.raw", "AC Analysis", ["frequency", "v(a)"], [time, time * 1j])
    both = tmp_path / "both.raw"
    both.write_bytes(first.read_bytes() + second.read_bytes())
    assert len(read_raw(both)) == 2
    assert load(both, "ac").is_complex
    with pytest.raises(RawFileError, match="expected one plot"):
        load(both)
