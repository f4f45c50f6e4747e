# Detector trim and law

import math
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from telmar.rf import Window, dbm, load_power

F0 = 1747.5e6
LOAD_OHMS = 50.0
TRIM_DBM = 10.0
TARGETS_DBM = (5.0, 7.5, 10.0, 12.5, 15.0)
PLACE_TOLERANCE_DB = 0.25
WINDOW_PERIODS = 16
SETTLE_WINDOWS = 3
# Under this, window moves are taken as the reading's wobble, not a tail to extrapolate.
# At ff_cold the readings wobble by 0.01 to 0.02 dB a window even 1 us into a point, while
# the point itself moved only 0.003 to 0.012 dB against a run held 1 us longer.
SETTLE_FLOOR_DB = 5e-3
LAW_PATH = Path(__file__).resolve().parent / "detector_law.csv"


class DetectorError(Exception):
    pass


def source_amplitude(available_dbm, resistance=50.0):
    """Open-circuit peak voltage of a source that makes the given available power."""
    return math.sqrt(8 * resistance * 1e-3 * 10 ** (available_dbm / 10))


def step_ends(dwells, start=0.0):
    return start + np.cumsum(dwells)


def envelope_points(levels_dbm, dwells, start=0.0, edge=1e-9):
    """PWL (time, volts) pairs of a stepped envelope, one level per step."""
    if len(levels_dbm) != len(dwells):
        raise DetectorError(f"{len(levels_dbm)} levels but {len(dwells)} step lengths")
    points = [(start, 0.0)]
    begin = start
    for level, end in zip(levels_dbm, step_ends(dwells, start)):
        amplitude = source_amplitude(level)
        points.append((begin + edge, amplitude))
        points.append((end, amplitude))
        begin = end
    return points


def window_point(plot, end, periods=WINDOW_PERIODS, reading=True):
    """Output fundamental in dBm and mean V(DET) - V(DREF) over whole periods ending at end."""
    window = Window(plot, F0, end - periods / F0, periods)
    power = float(dbm(load_power(window.harmonics("rfout", 1)[1], LOAD_OHMS)))
    if not reading:
        return power, math.nan
    return power, float(window.mean("det") - window.mean("dref"))


def step_points(plot, dwells, start=0.0, windows=SETTLE_WINDOWS, periods=WINDOW_PERIODS):
    """Return (powers, readings), each steps x windows, the last window ending with its step."""
    powers = np.empty((len(dwells), windows))
    readings = np.empty((len(dwells), windows))
    span = periods / F0
    for index, end in enumerate(step_ends(dwells, start)):
        for slot in range(windows):
            lag = (windows - 1 - slot) * span
            powers[index, slot], readings[index, slot] = window_point(plot, end - lag, periods)
    return powers, readings


def probe_powers(plot, dwells, periods=4, start=0.0):
    """Output power at the end of each probe step."""
    return np.array([window_point(plot, end, periods, reading=False)[0]
                     for end in step_ends(dwells, start)])


def rising_part(inputs, outputs):
    """Probe points up to the highest output, which must rise step by step."""
    inputs, outputs = np.asarray(inputs, float), np.asarray(outputs, float)
    top = int(np.argmax(outputs)) + 1
    inputs, outputs = inputs[:top], outputs[:top]
    if np.any(np.diff(outputs) <= 0):
        raise DetectorError(f"output power does not rise with input below its peak "
                            f"({np.round(outputs, 2)} dBm)")
    return inputs, outputs


def place_inputs(inputs, outputs, targets, what):
    """Input levels that the probe curve says give the target output powers."""
    inputs, outputs = rising_part(inputs, outputs)
    low, high = min(targets), max(targets)
    if len(outputs) < 2 or outputs[0] > low or outputs[-1] < high:
        raise DetectorError(f"{what}: the chain covers {outputs[0]:.2f} to {outputs[-1]:.2f} dBm "
                            f"for inputs of {inputs[0]:g} to {inputs[-1]:g} dBm, "
                            f"so it cannot cover {low:g} to {high:g} dBm")
    return PchipInterpolator(outputs, inputs)(np.asarray(targets, float))


def correct_inputs(inputs, powers, targets, probe_inputs, probe_outputs):
    """Move each input by its miss, scaled by the probe curve's local slope."""
    probe_inputs, probe_outputs = rising_part(probe_inputs, probe_outputs)
    slope = PchipInterpolator(probe_outputs, probe_inputs).derivative()
    powers = np.clip(powers, probe_outputs[0], probe_outputs[-1])
    return np.asarray(inputs) + (np.asarray(targets) - powers) * slope(powers)


def placement_misses(powers, targets, tolerance=PLACE_TOLERANCE_DB):
    """Indices of points further than tolerance from their targets."""
    return [index for index, (power, target) in enumerate(zip(powers, targets))
            if abs(power - target) > tolerance]


def read_law(path=LAW_PATH):
    """Return (dBm, volts) of the stored typical law."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DetectorError(f"{path}: cannot read the detector law ({error.strerror})") from None
    powers, readings = [], []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#") or text.startswith("pout_dbm"):
            continue
        fields = text.split(",")
        try:
            if len(fields) != 2:
                raise ValueError
            power, reading = float(fields[0]), float(fields[1])
            if not (math.isfinite(power) and math.isfinite(reading)):
                raise ValueError
        except ValueError:
            raise DetectorError(f"{path}:{number}: garbled law line {text!r}") from None
        powers.append(power)
        readings.append(reading)
    if len(powers) < 2:
        raise DetectorError(f"{path}: the detector law holds {len(powers)} points")
    powers, readings = np.array(powers), np.array(readings)
    if not law_rises(powers, readings):
        raise DetectorError(f"{path}: the law's power and reading must both rise line by line")
    return powers, readings


def law_rises(powers, readings):
    """True when power and a positive reading both rise point by point."""
    return not (np.any(np.diff(powers) <= 0) or np.any(np.asarray(readings) <= 0)
                or np.any(np.diff(readings) <= 0))


def law_reading(law, power):
    """Typical reading at one output power, linear in log reading."""
    powers, readings = law
    if not powers[0] <= power <= powers[-1]:
        raise DetectorError(f"{power:.2f} dBm is outside the law's {powers[0]:.2f} to {powers[-1]:.2f} dBm")
    return float(10 ** np.interp(power, powers, np.log10(readings)))


def law_inverse(law, reading):
    """Output dBm that the typical law gives for a reading."""
    powers, readings = law
    if not readings[0] <= reading <= readings[-1]:
        raise DetectorError(f"reading {reading:.4f} V is outside the law's {readings[0]:.4f} "
                            f"to {readings[-1]:.4f} V")
    return float(np.interp(np.log10(reading), np.log10(readings), powers))


def trim_coefficient(law, power, reading):
    """Gain coefficient: the reading at the trim point over the law's at the same power."""
    if abs(power - TRIM_DBM) > PLACE_TOLERANCE_DB:
        raise DetectorError(f"trim point at {power:.2f} dBm is more than {PLACE_TOLERANCE_DB} dB "
                            f"from {TRIM_DBM:g} dBm")
    if reading <= 0:
        raise DetectorError(f"trim reading {reading:.4f} V is not positive")
    return reading / law_reading(law, power)


def point_errors(law, coefficient, powers, readings):
    """Estimate from the trimmed law minus true output power, in dB, point by point."""
    return np.array([law_inverse(law, reading / coefficient) - power
                     for power, reading in zip(powers, readings)])


def settle_change(sequence, floor=SETTLE_FLOOR_DB):
    """Change still to come after the last of equally spaced samples of a decaying tail."""
    first, second, third = (float(value) for value in sequence[-3:])
    early, late = second - first, third - second
    if max(abs(early), abs(late)) < floor:
        return late
    ratio = late / early if early else math.inf
    if ratio <= 0:
        return late
    if ratio >= 0.9:
        raise DetectorError(f"the point does not settle: it moved {early:+.4f} then {late:+.4f} dB "
                            f"in consecutive windows")
    return late * ratio / (1 - ratio)


def worst(values):
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise DetectorError(f"no finite values to judge ({values})")
    return float(np.max(np.abs(values)))
