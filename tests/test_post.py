# Post-processing entry point tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rawgen import write_raw
from signals import power_record, two_port, write_network

ROOT = Path(__file__).resolve().parent.parent
START = 10 / 1710e6
PERIODS = 40
POWER = ["power", "--idle", "power_op.raw", "--raw", "power_1710.raw:1710e6", "--raw", "power_1785.raw:1785e6",
         "--start", f"{START!r}", "--periods", str(PERIODS)]


def post(folder, *arguments, module="telmar.post"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    run = subprocess.run([sys.executable, "-m", module, *arguments], cwd=ROOT,
                         env=environment, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in run.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unparsed line {line!r}"
        figures[name] = float(value)
    return run, figures


def idle_record(path, gate):
    write_raw(path, "Operating Point", ["g2"], [np.array([gate])])


@pytest.fixture
def power_folder(tmp_path):
    idle_record(tmp_path / "power_op.raw", 0.65)
    expected = {
        1710: power_record(tmp_path / "power_1710.raw", 1710e6, START, PERIODS,
                           output=2.0, second=0.03, drain=1.4),
        1785: power_record(tmp_path / "power_1785.raw", 1785e6, START, PERIODS,
                           output=1.8, second=0.02, drain=1.6, seed=2),
    }
    return tmp_path, expected


def test_power_takes_the_worst(power_folder):
    folder, expected = power_folder
    run, figures = post(folder, *POWER)
    assert run.returncode == 0, run.stderr
    assert figures["pout_dbm"] == pytest.approx(expected[1785]["pout_dbm"], abs=0.002)
    assert figures["pae_pct"] == pytest.approx(expected[1785]["pae_pct"], rel=1e-3)
    assert figures["gain_db"] == pytest.approx(expected[1785]["gain_db"], abs=0.002)
    assert figures["hd2_dbc"] == pytest.approx(expected[1710]["hd2_dbc"], abs=0.01)
    assert figures["vd_peak_v"] == pytest.approx(expected[1785]["vd_peak_v"], abs=0.01)
    assert figures["vgd_peak_v"] == pytest.approx(expected[1785]["vgd_peak_v"], abs=0.01)
    assert figures["idd_ma"] == pytest.approx(60.0, rel=1e-3)
    assert figures["vdd_ripple_mv"] == pytest.approx(5.0, rel=1e-3)
    assert figures["pout_1710_dbm"] == pytest.approx(expected[1710]["pout_dbm"], abs=0.002)
    assert figures["vd_peak_1710_v"] == pytest.approx(expected[1710]["vd_peak_v"], abs=0.01)
    assert figures["vd_min_v"] == pytest.approx(expected[1785]["vd_min_v"], abs=0.01)
    assert figures["vd_min_1710_v"] == pytest.approx(expected[1710]["vd_min_v"], abs=0.01)
    assert figures["vg2_idle_v"] == pytest.approx(0.65, abs=1e-9)
    assert figures["vg2_drop_mv"] == pytest.approx(50.0, abs=0.1)


@pytest.mark.parametrize("swings", [(0.9, 0.4), (0.4, 0.9)])
def test_power_takes_the_lowest_gate(tmp_path, swings):
    print(f"gate swings {swings[0]} V at 1710 MHz and {swings[1]} V at 1785 MHz")
    idle_record(tmp_path / "power_op.raw", 0.65)
    for (frequency, seed), gate in zip(((1710, 1), (1785, 2)), swings):
        power_record(tmp_path / f"power_{frequency}.raw", frequency * 1e6, START, PERIODS, gate=gate, seed=seed)
    run, figures = post(tmp_path, *POWER)
    assert run.returncode == 0, run.stderr
    assert figures["vg2_min_v"] == pytest.approx(0.6 - max(swings), abs=0.01)
    assert figures["vg2_min_1710_v"] == pytest.approx(0.6 - swings[0], abs=0.01)
    assert figures["vg2_min_1785_v"] == pytest.approx(0.6 - swings[1], abs=0.01)
    assert figures["vg2_peak_v"] == pytest.approx(0.6 + min(swings), abs=0.01)


def test_power_idle_gate_garbled(power_folder):
    folder, _ = power_folder
    path = folder / "power_op.raw"
    path.write_bytes(path.read_bytes().replace(b"Operating Point", b"Transient Analysis"))
    run, figures = post(folder, *POWER)
    assert run.returncode != 0
    assert "power_op.raw" in run.stderr and "operating point" in run.stderr
    assert not figures


@pytest.mark.parametrize("name", ["power_1785.raw", "power_op.raw"])
def test_power_missing_file(power_folder, name):
    folder, _ = power_folder
    (folder / name).unlink()
    run, figures = post(folder, *POWER)
    assert run.returncode != 0
    assert name in run.stderr and "cannot read" in run.stderr
    assert not figures


def test_power_truncated_file(power_folder):
    folder, _ = power_folder
    path = folder / "power_1710.raw"
    path.write_bytes(path.read_bytes()[:-1000])
    run, figures = post(folder, *POWER)
    assert run.returncode != 0
    assert "power_1710.raw" in run.stderr and "truncated" in run.stderr
    assert not figures


def test_power_missing_vector(power_folder):
    folder, _ = power_folder
    path = folder / "power_1710.raw"
    path.write_bytes(path.read_bytes().replace(b"v(vddc)", b"v(vddx)"))
    run, _ = post(folder, *POWER)
    assert run.returncode != 0
    assert "no vector 'v(vddc)'" in run.stderr


def test_power_record_too_short(power_folder):
    folder, _ = power_folder
    run, _ = post(folder, *POWER[:-1], str(PERIODS * 2))
    assert run.returncode != 0
    assert "does not cover" in run.stderr


def test_power_needs_a_run_folder(power_folder):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    run = subprocess.run([sys.executable, "-m", "telmar.post", *POWER], cwd=ROOT, env=environment,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "SIGNOFF_DIR" in run.stderr


@pytest.mark.parametrize("flip", [False, True], ids=["ports", "swapped"])
def test_sparam(tmp_path, flip):
    network = two_port().flipped() if flip else two_port()
    write_network(tmp_path / "sparam.raw", network)
    run, figures = post(tmp_path, "sparam")
    assert run.returncode == 0, run.stderr
    assert set(figures) == {"s21_min_db", "s11_max_db", "k_min", "delta_max"}
    assert figures["k_min"] == pytest.approx(1.65625, rel=1e-5)
    assert figures["s21_min_db"] == pytest.approx(-47.9588 if flip else 18.0618, abs=1e-3)


def test_sparam_garbled(tmp_path):
    path = write_network(tmp_path / "sparam.raw", two_port())
    path.write_bytes(path.read_bytes().replace(b"Flags: complex", b"Flags: kompleks"))
    run, figures = post(tmp_path, "sparam")
    assert run.returncode != 0
    assert "sparam.raw" in run.stderr and "flags" in run.stderr
    assert not figures


NGSPICE_POWER = """power record {mhz} MHz
vsig source 0 dc 0 sin(0 0.5 {frequency})
rsource source feed 50
vin feed rfin 0
rin rfin 0 50
egain rfout 0 rfin 0 4
rload rfout 0 50
vsup vdd 0 dc 1.8
rsupply vdd 0 30
edrain d2 0 rfout 0 1.5
egate g2 0 rfin 0 -1
eripple vddc 0 rfin 0 0.02
edriver d1 0 rfin 0 -2
vdriver_gate g1 0 dc 0.8
ebias m2r 0 rfin 0 0.01
edriver_supply vddd 0 rfin 0 0.04
.control
set num_threads=1
op
write power_op.raw v(g2)
tran 5p 30n
write power_{mhz}.raw v(rfin) i(vin) v(rfout) v(vdd) i(vsup) v(d2) v(g2) v(vddc) v(d1) v(g1) v(m2r) v(vddd)
.endc
.end
"""


def test_power_from_ngspice(tmp_path):
    for mhz in (1710, 1785):
        deck = tmp_path / f"power_{mhz}.sp"
        deck.write_text(NGSPICE_POWER.format(mhz=mhz, frequency=mhz * 1e6))
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                             text=True, timeout=60)
        assert run.returncode == 0, run.stdout + run.stderr
    run, figures = post(tmp_path, *POWER)
    assert run.returncode == 0, run.stderr

    # Expect 0.25 V into 50 ohm at the input and four times that into 50 ohm at the output
    assert figures["pin_1710_dbm"] == pytest.approx(10 * np.log10(0.625), abs=0.01)
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.01)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(4), abs=0.01)
    assert figures["idd_ma"] == pytest.approx(60.0, rel=1e-6)
    assert figures["pae_pct"] == pytest.approx(100 * (10e-3 - 0.625e-3) / 0.108, rel=1e-3)
    assert figures["hd2_dbc"] < -80
    assert figures["vd_peak_v"] == pytest.approx(1.5, abs=0.01)
    assert figures["vgd_peak_v"] == pytest.approx(1.75, abs=0.01)
    assert figures["vdd_ripple_mv"] == pytest.approx(5.0, rel=1e-3)
    assert figures["vd1_min_v"] == pytest.approx(-0.5, abs=0.01)
    assert figures["vgd1_peak_v"] == pytest.approx(1.3, abs=0.01)
    assert figures["m2r_carrier_mv"] == pytest.approx(2.5, rel=1e-3)
    assert figures["vddd_carrier_mv"] == pytest.approx(10.0, rel=1e-3)
    assert figures["vg2_drop_mv"] == pytest.approx(0.0, abs=0.01)
