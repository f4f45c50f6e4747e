# Large-signal figures from a transient

import numpy as np
from scipy.interpolate import CubicSpline

from telmar.rawfile import RawFileError


class Window:
    """An integer number of carrier periods of one transient plot, on a uniform grid."""

    def __init__(self, plot, f0, start, periods, samples_per_period=64):
        if periods < 1 or int(periods) != periods:
            raise ValueError(f"periods must be a positive integer, got {periods}")
        self.plot = plot
        self.f0 = f0
        self.periods = int(periods)
        self.start = start
        self.stop = start + self.periods / f0

        time = plot.scale.real
        if time[0] > start or time[-1] < self.stop * (1 - 1e-9):
            raise RawFileError(plot.path, f"record {time[0]:.4g} to {time[-1]:.4g} s does not cover "
                                          f"the window {start:.4g} to {self.stop:.4g} s")
        inside = (time >= start) & (time <= self.stop)
        if np.count_nonzero(inside) < 4 * self.periods:
            raise RawFileError(plot.path, f"only {np.count_nonzero(inside)} time points in "
                                          f"{self.periods} periods (record too coarse)")
        self.inside = inside

        # Drop repeated time points, which ngspice writes at breakpoints
        self.keep = np.concatenate(([True], np.diff(time) > 0))
        self.time = start + np.arange(self.periods * samples_per_period) / (samples_per_period * f0)

    def raw(self, name):
        """Return the recorded samples of a vector inside the window."""
        return self.plot[name].real[self.inside]

    def wave(self, name):
        values = self.plot[name].real
        spline = CubicSpline(self.plot.scale.real[self.keep], values[self.keep])
        return spline(self.time)

    def harmonics(self, name, count=5):
        """Return peak phasors at 0..count times f0, x(t) = Re(sum X_k exp(j k w t))."""
        return phasors(self.wave(name), self.periods, count)

    def mean(self, name):
        return np.mean(self.wave(name))


def phasors(samples, periods, count):
    spectrum = np.fft.rfft(samples) / len(samples)
    bins = spectrum[np.arange(count + 1) * periods]
    bins[1:] *= 2
    return bins


def dbm(power):
    return 10 * np.log10(power / 1e-3)


def load_power(voltage, resistance):
    """Return the power of a voltage phasor into a resistor."""
    return abs(voltage) ** 2 / (2 * resistance)


def delivered_power(voltage, current):
    """Return the power delivered by a current phasor flowing into a node."""
    return (voltage * np.conj(current)).real / 2


def supply_power(window, supplies):
    """Return the mean power and current drawn from (node, source) supplies.

    ngspice counts a source current into its + terminal, so a supply delivers -i.
    """
    power = 0.0
    current = 0.0
    for node, source in supplies:
        drawn = -window.wave(f"i({source})")
        power += np.mean(window.wave(f"v({node})") * drawn)
        current += np.mean(drawn)
    return power, current


def carrier_mv(window, node):
    """Return the carrier amplitude on a node in mV."""
    return abs(window.harmonics(f"v({node})", 1)[1]) * 1e3


def stress(window, drain, gate):
    """Return the peak and lowest drain voltage and the peak gate-to-drain voltage of a device."""
    drain_voltage = window.raw(f"v({drain})")
    gate_drain = np.abs(drain_voltage - window.raw(f"v({gate})"))
    return np.max(drain_voltage), np.min(drain_voltage), np.max(gate_drain)


def node_voltage(window, node):
    """Return the recorded samples of a node inside the window; node 0 is ground."""
    if node == "0":
        return np.zeros(np.count_nonzero(window.inside))
    return window.raw(f"v({node})")


def terminal_peaks(window, drain, gate, source, bulk=None):
    """Return the greatest magnitude of VDS, VGD and VGS of one device, and of VGB and VSB with a bulk node."""
    d, g, s = (node_voltage(window, node) for node in (drain, gate, source))
    peaks = {
        "vds": np.max(np.abs(d - s)),
        "vgd": np.max(np.abs(g - d)),
        "vgs": np.max(np.abs(g - s)),
    }
    if bulk is not None:
        b = node_voltage(window, bulk)
        peaks["vgb"] = np.max(np.abs(g - b))
        peaks["vsb"] = np.max(np.abs(s - b))
    return peaks


def amplifier_figures(window, load, supplies, input_node="rfin", input_source="vin",
                      output_node="rfout", drain="d2", gate="g2", ripple_node="vddc",
                      driver_drain="d1", driver_gate="g1", bias_node="m2r", driver_supply="vddd"):
    """Return the power-bench figures of one transient."""
    output = window.harmonics(f"v({output_node})", 2)
    pout = load_power(output[1], load)
    pin = delivered_power(window.harmonics(f"v({input_node})", 1)[1],
                          window.harmonics(f"i({input_source})", 1)[1])
    pdc, idd = supply_power(window, supplies)
    if pin <= 0:
        raise RawFileError(window.plot.path, f"input power {pin:.4g} W is not positive "
                                             f"(check the sign of i({input_source}))")
    if pdc <= 0:
        raise RawFileError(window.plot.path, f"supply power {pdc:.4g} W is not positive "
                                             "(check the sign of the supply current)")
    if pout <= 0:
        raise RawFileError(window.plot.path, "no output signal at the carrier")

    drain_peak, drain_min, gate_drain_peak = stress(window, drain, gate)
    driver_peak, driver_min, driver_gate_drain_peak = stress(window, driver_drain, driver_gate)
    return {
        "pout_dbm": dbm(pout),
        "pin_dbm": dbm(pin),
        "pdc_mw": pdc * 1e3,
        "idd_ma": idd * 1e3,
        "pae_pct": 100 * (pout - pin) / pdc,
        "gain_db": 10 * np.log10(pout / pin),
        "hd2_dbc": 20 * np.log10(abs(output[2]) / abs(output[1])),
        "vd_peak_v": drain_peak,
        "vgd_peak_v": gate_drain_peak,
        "vd_min_v": drain_min,
        "vg2_peak_v": np.max(window.raw(f"v({gate})")),
        "vg2_min_v": np.min(window.raw(f"v({gate})")),
        "vg2_dc_v": window.mean(f"v({gate})"),
        "vd1_peak_v": driver_peak,
        "vgd1_peak_v": driver_gate_drain_peak,
        "vd1_min_v": driver_min,
        "vdd_ripple_mv": carrier_mv(window, ripple_node),
        "m2r_carrier_mv": carrier_mv(window, bias_node),
        "vddd_carrier_mv": carrier_mv(window, driver_supply),
    }
