# Synthetic bench records with known figures

import numpy as np
import skrf

from rawgen import write_raw

POWER_NAMES = ["time", "v(rfin)", "i(vin)", "v(rfout)", "v(vdd)", "i(vsup)", "v(d2)", "v(g2)", "v(vddc)",
               "v(d1)", "v(g1)", "v(m2r)", "v(vddd)"]


def power_record(path, f0, start, periods, output=2.0, second=0.02, drain=1.5, gate=0.3, seed=1):
    """Write a power-bench transient on an uneven time grid; return its expected figures."""
    rng = np.random.default_rng(seed)
    period = 1 / f0
    steps = rng.uniform(0.4, 1.6, int((start / period + periods + 2) * 60)) * period / 60
    time = np.concatenate(([0.0], np.cumsum(steps)))
    phase = 2 * np.pi * f0 * time

    # Decay a settling tail well before the window starts
    settling = 0.3 * np.exp(-time * f0 / 0.5)
    columns = [
        time,
        0.25 * np.cos(phase + 0.3) + settling,
        0.004 * np.cos(phase + 0.3 - 0.6),
        output * np.cos(phase) + second * np.cos(2 * phase + 0.7) + settling,
        1.8 + 0.01 * np.sin(phase),
        -(0.06 + 0.01 * np.cos(phase)) - settling,
        1.8 + drain * np.cos(phase),
        0.6 - gate * np.cos(phase),
        1.75 + 0.005 * np.cos(phase + 1) + 0.002 * np.cos(2 * phase),
        1.6 - 0.9 * np.cos(phase - 0.2),
        0.75 + 0.4 * np.cos(phase),
        0.9 + 0.003 * np.cos(phase - 0.5),
        1.7 + 0.02 * np.cos(phase + 0.4),
    ]
    write_raw(path, "Transient Analysis", POWER_NAMES, columns)

    pout = output ** 2 / 100
    pin = 0.25 * 0.004 * np.cos(0.6) / 2
    return {
        "pout_dbm": 10 * np.log10(pout / 1e-3),
        "pin_dbm": 10 * np.log10(pin / 1e-3),
        "pdc_mw": 108.0,
        "idd_ma": 60.0,
        "pae_pct": 100 * (pout - pin) / 0.108,
        "gain_db": 10 * np.log10(pout / pin),
        "hd2_dbc": 20 * np.log10(second / output),
        "vd_peak_v": 1.8 + drain,
        "vgd_peak_v": 1.2 + drain + gate,
        "vdd_ripple_mv": 5.0,
        "vd_min_v": 1.8 - drain,
        "vg2_peak_v": 0.6 + gate,
        "vg2_min_v": 0.6 - gate,
        "vg2_dc_v": 0.6,
        "vd1_peak_v": 2.5,
        "vgd1_peak_v": 0.85 + abs(0.9 * np.exp(-0.2j) + 0.4),
        "vd1_min_v": 0.7,
        "m2r_carrier_mv": 3.0,
        "vddd_carrier_mv": 20.0,
    }


def two_port():
    """Return a two-port with unequal ports, its worst K at 5 GHz and unstable above 10 GHz."""
    frequency = np.array([0.1e9, 1.7e9, 1.75e9, 1.8e9, 5e9, 10e9, 12e9])
    rng = np.random.default_rng(7)
    turn = np.exp(2j * np.pi * rng.uniform(size=(len(frequency), 2, 2)))
    magnitude = np.array([
        # s11, s12, s21, s22
        [0.2, 0.1, 0.1, 0.2],
        [10 ** (-20 / 20), 0.005, 10.0, 10 ** (-15 / 20)],
        [10 ** (-17 / 20), 0.004, 8.0, 10 ** (-25 / 20)],
        [10 ** (-10 / 20), 0.006, 10.0, 10 ** (-12 / 20)],
        [0.5, 0.1, 2.0, 0.3],
        [0.8, 0.01, 0.05, 0.7],
        [0.95, 0.5, 0.5, 0.95],
    ]).reshape(-1, 2, 2)
    s = magnitude * turn
    s[4] = magnitude[4]
    s[5] = magnitude[5]
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=50)


def write_network(path, network):
    names = ["frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2"]
    columns = [network.f.astype(complex)] + [network.s[:, i, j] for i in range(2) for j in range(2)]
    return write_raw(path, "SP Analysis", names, columns)
