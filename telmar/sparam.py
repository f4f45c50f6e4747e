# Two-port S-parameter figures

import numpy as np
import skrf

from telmar.rawfile import RawFileError

BAND = (1710e6, 1785e6)
STABILITY_RANGE = (0.1e9, 10e9)


def network_from_plot(plot, z0=50.0):
    """Build a two-port network from the S_i_j vectors of an ngspice sp plot."""
    frequency = plot.scale.real
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    for row in range(2):
        for column in range(2):
            s[:, row, column] = plot[f"s_{row + 1}_{column + 1}"]
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=z0)


def rollett(network):
    """Return Rollett K and |delta| per frequency."""
    s11, s12, s21, s22 = (network.s[:, i, j] for i, j in ((0, 0), (0, 1), (1, 0), (1, 1)))
    delta = s11 * s22 - s12 * s21
    loop = 2 * np.abs(s12 * s21)
    numerator = 1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2
    with np.errstate(divide="ignore"):
        k = np.where(loop > 0, numerator / np.where(loop > 0, loop, 1), np.inf)
    return k, np.abs(delta)


def _span(network, low, high, what):
    frequency = network.f
    tolerance = 1e-9 * high
    if frequency[0] > low + tolerance or frequency[-1] < high - tolerance:
        raise RawFileError(network.name or "network",
                           f"sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover "
                           f"the {what} {low:.4g} to {high:.4g} Hz")
    return (frequency >= low - tolerance) & (frequency <= high + tolerance)


def band_values(network, values, band):
    """Return values at the sweep points inside the band plus the edges, interpolated."""
    inside = _span(network, *band, "band")
    edges = np.interp(band, network.f, values)
    return np.concatenate((values[inside], edges))


def figures(network, band=BAND, stability_range=STABILITY_RANGE):
    k, delta = rollett(network)
    stable = _span(network, *stability_range, "stability range")
    with np.errstate(divide="ignore"):
        s21_db = 20 * np.log10(np.abs(network.s[:, 1, 0]))
        s11_db = 20 * np.log10(np.abs(network.s[:, 0, 0]))
    return {
        "s21_min_db": np.min(band_values(network, s21_db, band)),
        "s11_max_db": np.max(band_values(network, s11_db, band)),
        "k_min": np.min(k[stable]),
        "delta_max": np.max(delta[stable]),
    }
