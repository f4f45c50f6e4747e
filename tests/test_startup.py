# Start-up post-processing tests

import subprocess

import numpy as np
import pytest

from rawgen import write_raw
from test_post import post as run_post

CARRIER = 200e6
RAMP = 1e-6
FINAL = 2.7
LAG = 50e-9
DEVICES = ["--device", "m1:d1:g1:0", "--device", "m2b:d2:gc:mid"]
STARTUP = ["--carrier", f"{CARRIER!r}", "--ramp", f"{RAMP!r}", "--gate", "gc", "--supply", "vddc", *DEVICES]


def post(folder, *arguments):
    return run_post(folder, *arguments, module="telmar.startup")


def lagged_ramp(time, lag):
    """Return a first-order lag of a ramp from 0 to FINAL over RAMP."""
    during = FINAL / RAMP * (time - lag * (1 - np.exp(-time / lag)))
    at_end = FINAL / RAMP * (RAMP - lag * (1 - np.exp(-RAMP / lag)))
    after = FINAL - (FINAL - at_end) * np.exp(-(time - RAMP) / lag)
    return np.where(time < RAMP, during, after)


def settle_time(lag, tolerance=0.02):
    at_end = FINAL / RAMP * (RAMP - lag * (1 - np.exp(-RAMP / lag)))
    return RAMP + lag * np.log((FINAL - at_end) / (tolerance * FINAL))


def startup_record(path, periods_after=200, lag=LAG):
    """Write a start-up transient on an uneven grid, with a carrier on every node; return its nodes."""
    rng = np.random.default_rng(3)
    period = 1 / CARRIER
    end = RAMP + periods_after * period
    steps = rng.uniform(0.5, 1.5, int(end / period * 44)) * period / 40
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < end], end)
    carrier = np.sin(2 * np.pi * CARRIER * time)
    supply = np.clip(time / RAMP, 0, 1) * FINAL

    # Put a bump on the mid node during the ramp, where the greatest VDS of M2B falls
    bump = 0.8 * np.exp(-((time - 0.6e-6) / 20e-9) ** 2)
    nodes = {
        "vddc": supply + 0.01 * carrier,
        "d1": supply - 0.8 * carrier,
        "g1": 0.7 * supply / FINAL + 0.3 * carrier,
        "d2": supply + 1.5 * carrier,
        "gc": lagged_ramp(time, lag) + 0.5 * carrier,
        "mid": 0.6 * supply + 0.6 * carrier - bump,
    }
    write_raw(path, "Transient Analysis", ["time", *nodes], [time, *nodes.values()])
    return time, nodes


def test_settling_and_peaks(tmp_path):
    time, nodes = startup_record(tmp_path / "startup.raw")
    run, figures = post(tmp_path, *STARTUP)
    assert run.returncode == 0, run.stderr
    print(f"settled at {figures['gate_settle_ns']:.1f} ns, expected {settle_time(LAG) * 1e9:.1f} ns")
    assert figures["gate_final_v"] == pytest.approx(FINAL, abs=1e-3)
    assert figures["gate_settle_ns"] == pytest.approx(settle_time(LAG) * 1e9, abs=1e9 / CARRIER)
    assert figures["gate_remaining_pct"] < 0.01
    assert figures["supply_peak_v"] == pytest.approx(FINAL + 0.01, abs=1e-3)

    m2b_vds = np.max(np.abs(nodes["d2"] - nodes["mid"]))
    assert np.argmax(np.abs(nodes["d2"] - nodes["mid"])) < np.searchsorted(time, RAMP)
    assert figures["m2b_vds_peak_v"] == pytest.approx(m2b_vds, abs=1e-5)
    assert figures["m2b_vgd_peak_v"] == pytest.approx(np.max(np.abs(nodes["gc"] - nodes["d2"])), abs=1e-5)
    assert figures["m1_vds_peak_v"] == pytest.approx(np.max(np.abs(nodes["d1"])), abs=1e-5)
    assert figures["m1_vgd_peak_v"] == pytest.approx(np.max(np.abs(nodes["g1"] - nodes["d1"])), abs=1e-5)
    assert figures["device_peak_v"] == max(figures[f"{name}_{terminal}_peak_v"]
                                           for name in ("m1", "m2b") for terminal in ("vds", "vgd"))


def test_gate_not_settled(tmp_path):
    print("a 300 ns lag with 200 periods after the ramp")
    startup_record(tmp_path / "startup.raw", lag=300e-9)
    run, figures = post(tmp_path, *STARTUP)
    assert run.returncode != 0
    assert "has not settled" in run.stderr and "startup.raw" in run.stderr
    assert not figures


def test_record_too_short(tmp_path):
    print("40 periods after the ramp, three windows of 40 needed")
    startup_record(tmp_path / "startup.raw", periods_after=40)
    run, figures = post(tmp_path, *STARTUP)
    assert run.returncode != 0
    assert "carrier periods after the ramp" in run.stderr
    assert not figures


def test_missing_file(tmp_path):
    run, figures = post(tmp_path, *STARTUP)
    assert run.returncode != 0
    assert "startup.raw" in run.stderr and "cannot read" in run.stderr
    assert not figures


def test_garbled_file(tmp_path):
    path = tmp_path / "startup.raw"
    startup_record(path)
    blob = bytearray(path.read_bytes())
    body = blob.index(b"Binary:\n") + len(b"Binary:\n")
    blob[body + 8000:body + 8064] = b"\xff" * 64
    path.write_bytes(bytes(blob))
    run, figures = post(tmp_path, *STARTUP)
    assert run.returncode != 0
    assert "startup.raw" in run.stderr and "garbled" in run.stderr
    assert not figures


def test_truncated_file(tmp_path):
    path = tmp_path / "startup.raw"
    startup_record(path)
    path.write_bytes(path.read_bytes()[:-1000])
    run, figures = post(tmp_path, *STARTUP)
    assert run.returncode != 0
    assert "startup.raw" in run.stderr and "truncated" in run.stderr
    assert not figures


def test_missing_vector(tmp_path):
    path = tmp_path / "startup.raw"
    startup_record(path)
    path.write_bytes(path.read_bytes().replace(b"\tmid\t", b"\tmud\t"))
    run, figures = post(tmp_path, *STARTUP)
    assert run.returncode != 0
    assert "no vector 'mid'" in run.stderr
    assert not figures


NGSPICE_STARTUP = """start-up record
vsup vdd 0 dc 0 pwl(0 0 1u 2.7)
rlag vdd gc 50k
clag gc 0 1p
vsig carrier 0 dc 0 sin(0 0.5 200e6)
egate g1 0 carrier 0 1
bdrain d1 0 v=v(vdd)+v(carrier)
.control
set num_threads=1
tran 0.1n 2u 0 0.1n
let vddc = v(vdd)
let gc = v(gc)
let d1 = v(d1)
let g1 = v(g1)
write startup.raw vddc gc d1 g1
.endc
.end
"""


def test_startup_from_ngspice(tmp_path):
    deck = tmp_path / "startup.sp"
    deck.write_text(NGSPICE_STARTUP)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    run, figures = post(tmp_path, "--carrier", "200e6", "--ramp", "1e-6", "--device", "m1:d1:g1:0")
    assert run.returncode == 0, run.stderr

    # Expect the RC lag of 50 ns behind a 2.7 V ramp, and a 0.5 V carrier on the drain above VDD
    print(f"settled at {figures['gate_settle_ns']:.1f} ns")
    assert figures["gate_final_v"] == pytest.approx(2.7, abs=1e-3)
    assert figures["gate_settle_ns"] == pytest.approx(settle_time(50e-9) * 1e9, abs=5)
    assert figures["m1_vds_peak_v"] == pytest.approx(3.2, abs=0.01)
    assert figures["m1_vgd_peak_v"] == pytest.approx(2.7, abs=0.01)
