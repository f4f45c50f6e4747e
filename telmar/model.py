# Two-stage describing-function model

from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import CubicSpline, PchipInterpolator, RectBivariateSpline
from scipy.optimize import brentq, root

F0 = 1747.5e6
SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0
SAMPLES_PER_PERIOD = 128
ENVELOPE_SAMPLES = 1024


class ModelError(Exception):
    pass


def source_amplitude(available_dbm, resistance=SOURCE_OHMS):
    """Open-circuit peak voltage of a source with the given available power."""
    return np.sqrt(8 * resistance * 1e-3 * 10 ** (np.asarray(available_dbm, float) / 10))


def available_dbm(amplitude, resistance=SOURCE_OHMS):
    return 10 * np.log10(np.asarray(amplitude, float) ** 2 / (8 * resistance) / 1e-3)


def load_dbm(amplitude, resistance=LOAD_OHMS):
    """Power of a peak voltage phasor into the load, in dBm."""
    return 10 * np.log10(np.abs(amplitude) ** 2 / (2 * resistance) / 1e-3)


class DeviceTable:
    """Drain current into the device against gate and drain voltage, from a DC sweep."""

    def __init__(self, gate, drain, current, name):
        gate, drain, current = (np.asarray(values, float) for values in (gate, drain, current))
        if current.shape != (len(gate), len(drain)):
            raise ModelError(f"{name} table: current is {current.shape}, "
                             f"expected {len(gate)} gate by {len(drain)} drain points")
        if len(gate) < 4 or len(drain) < 4:
            raise ModelError(f"{name} table: {len(gate)} gate and {len(drain)} drain points, need 4 or more")
        if np.any(np.diff(gate) <= 0) or np.any(np.diff(drain) <= 0):
            raise ModelError(f"{name} table: gate and drain voltages must rise point by point")
        if not np.all(np.isfinite(current)):
            raise ModelError(f"{name} table: non-finite current")
        self.name = name
        self.gate = gate
        self.drain = drain
        self.current = current
        self.spline = RectBivariateSpline(gate, drain, current, kx=3, ky=3)

    def __call__(self, gate, drain, clip=False):
        gate, drain = np.asarray(gate, float), np.asarray(drain, float)
        if clip:
            gate = np.clip(gate, self.gate[0], self.gate[-1])
            drain = np.clip(drain, self.drain[0], self.drain[-1])
        self.check(gate, drain)
        return self.spline(gate, drain, grid=False)

    def check(self, gate, drain):
        for what, values, axis in (("gate", gate, self.gate), ("drain", drain, self.drain)):
            low, high = float(np.min(values)), float(np.max(values))
            if low < axis[0] - 1e-9 or high > axis[-1] + 1e-9:
                raise ModelError(f"{self.name}: {what} swings from {low:.3f} to {high:.3f} V, outside the "
                                 f"table's {axis[0]:.3f} to {axis[-1]:.3f} V")

    def conductance(self, gate, drain):
        """Small-signal drain conductance dI/dVd."""
        self.check(gate, drain)
        return float(self.spline(gate, drain, dy=1, grid=False))

    def transconductance(self, gate, drain):
        self.check(gate, drain)
        return float(self.spline(gate, drain, dx=1, grid=False))


def table_from_sweeps(sweeps, name):
    """Build a table from (gate volts, drain volts array, drain current array) sweeps, one per gate value."""
    if len(sweeps) < 4:
        raise ModelError(f"{name} table: {len(sweeps)} gate sweeps, need 4 or more")
    drain = np.asarray(sweeps[0][1], float)
    rows = []
    for gate, volts, current in sweeps:
        volts, current = np.asarray(volts, float), np.asarray(current, float)
        if len(volts) != len(drain) or len(current) != len(drain) or np.max(np.abs(volts - drain)) > 1e-6:
            raise ModelError(f"{name} table: the drain sweep at {gate:.3f} V gate differs from the first "
                             f"({len(volts)} points against {len(drain)}), truncated or garbled")
        rows.append(current)
    return DeviceTable([sweep[0] for sweep in sweeps], drain, np.array(rows), name)


@dataclass
class Stage:
    """One device: its table, quiescent point and DC feed.

    harmonic_loads holds the drain's impedance at 2 f0, 3 f0 and so on, as the device's current
    sees it, without the device's own drain conductance. Harmonics beyond it are shorted.
    """
    name: str
    table: DeviceTable
    gate_bias: float
    drain_bias: float
    feed_ohms: float
    harmonic_loads: tuple = ()

    def __post_init__(self):
        self.harmonic_loads = tuple(complex(load) for load in self.harmonic_loads)
        if not all(np.isfinite(load) for load in self.harmonic_loads):
            raise ModelError(f"{self.name}: non-finite harmonic drain impedance")
        self.current_bias = float(self.table(self.gate_bias, self.drain_bias))
        self.theta = 2 * np.pi * np.arange(SAMPLES_PER_PERIOD) / SAMPLES_PER_PERIOD
        orders = np.arange(1, len(self.harmonic_loads) + 2)
        self.carriers = np.exp(-1j * np.outer(orders, self.theta))

    @property
    def conductance(self):
        return self.table.conductance(self.gate_bias, self.drain_bias)

    def waveform(self, gate_amplitude, drain_phasors, drain_dc):
        gate = self.gate_bias + gate_amplitude * np.cos(self.theta)
        drain = drain_dc + (np.asarray(drain_phasors, complex) @ np.conj(self.carriers[:len(drain_phasors)])).real
        return gate, drain

    def harmonic_currents(self, gate_amplitude, drain_phasors, drain_dc, clip=False):
        """DC and the phasors at f0, 2 f0 and so on of the drain current, for a gate cosine and a
        drain that carries the given phasors at the same harmonics."""
        current = self.table(*self.waveform(gate_amplitude, drain_phasors, drain_dc), clip)
        return float(np.mean(current)), 2 * (self.carriers @ current) / len(current)

    def currents(self, gate_amplitude, drain_phasor, drain_dc, clip=False):
        """DC and fundamental phasor of the drain current for a gate cosine and a drain sinusoid."""
        dc, harmonics = self.harmonic_currents(gate_amplitude, [drain_phasor], drain_dc, clip)
        return dc, complex(harmonics[0])

    def solve(self, gate_amplitude, load, guess=None):
        """Drain swing on the fundamental load and the harmonic loads, DC through the feed resistance.

        load is the network's impedance at f0 as the device's current sees it, without the
        device's own drain conductance, which the table carries.
        """
        gm = self.table.transconductance(self.gate_bias, self.drain_bias)
        swing = -load * gm * gate_amplitude
        loads = np.array((load,) + self.harmonic_loads)
        linear = (swing.real, swing.imag) + (0.0,) * (2 * len(self.harmonic_loads)) + (self.drain_bias,)
        guess = linear if guess is None else guess

        # The solver's trial points may leave the table, so they are clipped to it, and only the
        # solution itself must lie inside.
        def residual(unknowns):
            phasors = unknowns[:-1:2] + 1j * unknowns[1:-1:2]
            dc, harmonics = self.harmonic_currents(gate_amplitude, phasors, unknowns[-1], clip=True)
            error = phasors + loads * harmonics
            return list(np.column_stack([error.real, error.imag]).ravel()) + [
                unknowns[-1] - self.drain_bias + self.feed_ohms * (dc - self.current_bias)]

        # Judge the solution by its residual, since the solver can stop short of its own step
        # tolerance on a converged point. A failed start from the last point is retried from the
        # small-signal guess.
        for start in (guess, linear):
            result = root(residual, np.asarray(start, float), method="hybr", options={"xtol": 1e-10})
            if max(abs(value) for value in residual(result.x)) < 1e-7:
                break
        else:
            raise ModelError(f"{self.name}: no drain solution at {gate_amplitude:.4f} V gate amplitude "
                             f"({result.message})")
        phasors = result.x[:-1:2] + 1j * result.x[1:-1:2]
        dc, harmonics = self.harmonic_currents(gate_amplitude, phasors, result.x[-1])
        return StagePoint(gate_amplitude, complex(phasors[0]), float(result.x[-1]), dc, complex(harmonics[0]),
                          tuple(complex(value) for value in phasors[1:]))


@dataclass
class StagePoint:
    gate_amplitude: float
    drain_phasor: complex
    drain_dc: float
    current_dc: float
    current: complex
    drain_harmonics: tuple = ()

    @property
    def unknowns(self):
        values = [self.drain_phasor.real, self.drain_phasor.imag]
        for phasor in self.drain_harmonics:
            values += [phasor.real, phasor.imag]
        return tuple(values) + (self.drain_dc,)


def without_conductance(impedances, conductance):
    """Impedance matrix of a two-port once a device's drain conductance at port 0 is taken out."""
    admittances = np.linalg.inv(np.asarray(impedances, complex))
    admittances[0, 0] -= conductance
    return np.linalg.inv(admittances)


def column_without_conductance(column, conductance):
    """The same for the first column alone, which a drive at port 0 measures."""
    column = np.asarray(column, complex)
    return column / (1 - conductance * column[0])


class GateAdmittance:
    """Change of M2's fundamental gate admittance with gate amplitude, from its small-signal value.

    The bench measures it on M2 with its drain on the output stage's own describing-function
    swing, so the gate charge, the Miller term of a drain that enters triode, and the
    neutralisation's share of a compressing drain are all in it.
    """

    def __init__(self, amplitudes, added):
        amplitudes, added = np.asarray(amplitudes, float), np.asarray(added, complex)
        if len(amplitudes) < 4 or len(amplitudes) != len(added) or np.any(np.diff(amplitudes) <= 0):
            raise ModelError(f"gate admittance needs 4 or more rising amplitudes, got {len(amplitudes)} "
                             f"amplitudes and {len(added)} values")
        if amplitudes[0] <= 0 or not np.all(np.isfinite(added)):
            raise ModelError("gate admittance amplitudes must be positive and its values finite")
        self.amplitudes = amplitudes
        self.real = CubicSpline(amplitudes, added.real)
        self.imag = CubicSpline(amplitudes, added.imag)

    def added_admittance(self, amplitude):
        if amplitude > self.amplitudes[-1] * (1 + 1e-9):
            raise ModelError(f"M2's gate swings {amplitude:.3f} V, beyond the gate admittance table's "
                             f"{self.amplitudes[-1]:.3f} V")
        if amplitude <= self.amplitudes[0]:
            return 0j
        return complex(self.real(amplitude), self.imag(amplitude))


@dataclass
class Curve:
    """The cascade against source amplitude."""
    source: np.ndarray
    output: np.ndarray
    supply_current: np.ndarray
    input_dbm: np.ndarray = field(init=False)
    output_dbm: np.ndarray = field(init=False)

    def __post_init__(self):
        self.input_dbm = available_dbm(self.source)
        self.output_dbm = load_dbm(self.output)

    @property
    def gain(self):
        return self.output / self.source

    @property
    def gain_db(self):
        return self.output_dbm - self.input_dbm

    @property
    def phase_deg(self):
        return np.degrees(np.unwrap(np.angle(self.gain)))


@dataclass
class Cascade:
    """Source to M1's gate, M1, the interstage to M2's gate, M2, and M2's current to RFOUT.

    interstage is the impedance matrix at f0 between M1's drain (port 0) and M2's gate (port 1),
    with M1's gate held and M2 working into its own load. output_network holds the drain's own
    impedance and the transimpedance to RFOUT, with M2's gate held.
    """
    input_transfer: complex
    input_reflection: complex
    driver: Stage
    interstage: np.ndarray
    gate_charge: GateAdmittance
    output: Stage
    output_network: np.ndarray
    idle_current: float
    supply_volts: float
    bond_ohms: float = 0.1
    tolerance: float = 1e-9

    def __post_init__(self):
        self.driver_network = without_conductance(self.interstage, self.driver.conductance)
        self.output_side = column_without_conductance(self.output_network, self.output.conductance)
        self.driver_admittance = np.linalg.inv(self.driver_network)

    def interstage_with(self, added):
        admittances = self.driver_admittance.copy()
        admittances[1, 1] += added
        return np.linalg.inv(admittances)

    def point(self, source, guesses=(None, None)):
        """Output phasor at RFOUT for one source amplitude, with M2's gate charge at its own swing."""
        gate1 = self.input_transfer * source
        added = 0j
        guess = guesses[0]
        for _ in range(100):
            network = self.interstage_with(added)
            first = self.driver.solve(abs(gate1), network[0, 0], guess)
            guess = first.unknowns
            current1 = first.current * gate1 / abs(gate1)
            gate2 = -network[1, 0] * current1
            update = self.gate_charge.added_admittance(abs(gate2))
            if abs(update - added) < self.tolerance:
                break
            added = update
        else:
            raise ModelError(f"M2's gate charge did not settle at {source:.4f} V source amplitude")
        second = self.output.solve(abs(gate2), self.output_side[0], guesses[1])
        current2 = second.current * gate2 / abs(gate2)
        return -self.output_side[1] * current2, first, second

    def sweep(self, sources):
        """Output phasor and supply current for each source amplitude, from the smallest up."""
        sources = np.asarray(sources, float)
        if np.any(sources <= 0) or np.any(np.diff(sources) <= 0):
            raise ModelError("source amplitudes must be positive and rising")
        outputs, supplies = [], []
        guesses = (None, None)
        for source in sources:
            output, first, second = self.point(source, guesses)
            guesses = (first.unknowns, second.unknowns)
            outputs.append(output)
            other = self.idle_current - self.driver.current_bias - self.output.current_bias
            supplies.append(other + first.current_dc + second.current_dc)
        return Curve(sources, np.array(outputs), np.array(supplies))

    def compression_sweep(self, start_dbm, step_db=0.5, compression_db=1.5, limit_dbm=10.0):
        """Sweep up from start_dbm until the gain has fallen compression_db below its first value."""
        levels = [start_dbm]
        outputs = []
        guesses = (None, None)
        while True:
            source = float(source_amplitude(levels[-1]))
            output, first, second = self.point(source, guesses)
            guesses = (first.unknowns, second.unknowns)
            outputs.append(load_dbm(output) - levels[-1])
            if outputs[-1] < outputs[0] - compression_db:
                return self.sweep(source_amplitude(levels))
            if levels[-1] >= limit_dbm:
                raise ModelError(f"the model compresses by less than {compression_db:g} dB "
                                 f"up to {limit_dbm:g} dBm input")
            levels.append(levels[-1] + step_db)

    def small_signal_gain_db(self, source=1e-4):
        output = self.point(source)[0]
        return float(load_dbm(output) - available_dbm(source))

    def pae_pct(self, curve):
        """PAE with the input power that the small-signal input match accepts."""
        accepted = 10 ** (curve.input_dbm / 10) * 1e-3 * (1 - abs(self.input_reflection) ** 2)
        output = 10 ** (curve.output_dbm / 10) * 1e-3
        supply = (self.supply_volts - self.bond_ohms * curve.supply_current) * curve.supply_current
        return 100 * (output - accepted) / supply


def op1db(input_dbm, output_dbm, reference=None):
    """Output power where the gain has fallen 1 dB below the reference (by default, the first point's gain).

    Returns (output dBm, input dBm). The crossing is found on a monotone interpolant of the gain
    against input power.
    """
    input_dbm, output_dbm = np.asarray(input_dbm, float), np.asarray(output_dbm, float)
    if len(input_dbm) != len(output_dbm) or len(input_dbm) < 3:
        raise ModelError(f"compression curve needs 3 or more matching points, got "
                         f"{len(input_dbm)} inputs and {len(output_dbm)} outputs")
    if not (np.all(np.isfinite(input_dbm)) and np.all(np.isfinite(output_dbm))):
        raise ModelError("compression curve holds non-finite powers")
    if np.any(np.diff(input_dbm) <= 0):
        raise ModelError("compression curve inputs must rise point by point")
    gain = output_dbm - input_dbm
    reference = gain[0] if reference is None else reference
    below = np.nonzero(gain <= reference - 1)[0]
    if len(below) == 0:
        raise ModelError(f"the curve never compresses by 1 dB (gain {gain[0]:.2f} to {gain[-1]:.2f} dB, "
                         f"inputs up to {input_dbm[-1]:.2f} dBm)")
    last = below[0]
    if last == 0:
        raise ModelError("the curve is already 1 dB compressed at its first point")
    shape = PchipInterpolator(input_dbm, gain)
    crossing = brentq(lambda level: shape(level) - (reference - 1), input_dbm[last - 1], input_dbm[last])
    return float(crossing + shape(crossing)), float(crossing)


class EnvelopeGain:
    """Complex gain against source envelope amplitude, for envelopes up to the sweep's top."""

    def __init__(self, curve, small_signal):
        self.top = float(curve.source[-1])
        amplitudes = np.concatenate(([0.0], curve.source))
        gains = np.concatenate(([small_signal], curve.gain))
        self.real = CubicSpline(amplitudes, gains.real)
        self.imag = CubicSpline(amplitudes, gains.imag)

    def __call__(self, amplitude):
        amplitude = np.asarray(amplitude, float)
        if np.max(amplitude) > self.top * (1 + 1e-9):
            raise ModelError(f"envelope peak {np.max(amplitude):.4f} V is beyond the model's sweep "
                             f"({self.top:.4f} V)")
        return self.real(amplitude) + 1j * self.imag(amplitude)


def two_tone_envelope(gain, tone, samples=ENVELOPE_SAMPLES):
    """Output complex envelope over one beat for two equal tones, each of source amplitude tone.

    The tones sit at +1 and -1 times half the spacing, so one beat is exactly one period of the
    samples and every product lands on a bin. A memoryless gain makes the result the same at any
    spacing: the spacing only sets the beat's period.
    """
    phase = 2 * np.pi * np.arange(samples) / samples
    envelope = tone * (np.exp(1j * phase) + np.exp(-1j * phase))
    return envelope * gain(np.abs(envelope))


def tone_lines(envelope):
    """Lower tone, upper tone, lower and upper third-order products as phasors."""
    spectrum = np.fft.fft(envelope) / len(envelope)
    return spectrum[-1], spectrum[1], spectrum[-3], spectrum[3]


def imd3_dbc(envelope):
    """Worst third-order product against its own neighbouring tone, in dBc."""
    lower, upper, lower_product, upper_product = tone_lines(envelope)
    if abs(lower) == 0 or abs(upper) == 0:
        raise ModelError("two-tone envelope holds no tone")
    return float(max(20 * np.log10(abs(lower_product) / abs(lower)),
                     20 * np.log10(abs(upper_product) / abs(upper))))


def tone_for_output(gain, target_dbm, each=True, samples=ENVELOPE_SAMPLES):
    """Source tone amplitude at which each tone (or both together) reaches target_dbm at the output."""
    def reached(tone):
        lower, upper, _, _ = tone_lines(two_tone_envelope(gain, tone, samples))
        powers = np.abs([lower, upper]) ** 2 / (2 * LOAD_OHMS) / 1e-3
        total = 10 * np.log10(np.max(powers) if each else np.sum(powers))
        return total - target_dbm

    top = gain.top / 2
    low = top * 1e-4
    if reached(low) > 0 or reached(top) < 0:
        raise ModelError(f"the model's sweep does not bracket {target_dbm:.2f} dBm "
                         f"{'each tone' if each else 'both tones together'}")
    return brentq(reached, low, top, xtol=top * 1e-9)


def imd3_at(gain, target_dbm, each=True):
    tone = tone_for_output(gain, target_dbm, each)
    return imd3_dbc(two_tone_envelope(gain, tone)), tone
