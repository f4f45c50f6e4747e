# Detector trim and law

import math
from pathlib import Path

import numpy as np

from telmar.rf import Window, dbm, load_power

F0 = 1747.5e6
LOAD_OHMS = 50.0
TRIM_DBM = 10.0
TARGETS_DBM = (5.0, 7.5, 10.0, 12.5, 15.0)
LAW_PATH = Path(__file__).resolve().parent / "detector_law.csv"


class DetectorError(Exception):
    pass


def source_amplitude(available_dbm, resistance=50.0):
    """Open-circuit peak voltage of a source that makes the given available power."""
    return math.sqrt(8 * resistance * 1e-3 * 10 ** (available_dbm / 10))


def envelope_points(levels_dbm, step, start=0.0, edge=1e-9):
    """PWL (time, volts) pairs of a stepped envelope, one level per step, rising."""
    points = [(start, 0.0)]
    for index, level in enumerate(levels_dbm):
        amplitude = source_amplitude(level)
        points.append((start + index * step + edge, amplitude))
        points.append((start + (index + 1) * step, amplitude))
    return points


def step_readings(plot, steps, step, start=0.0, reading_span=10e-9, periods=16):
    """Return (true output dBm, V(DET) - V(DREF)) at the end of each step."""
    time = plot.scale.real
    powers, readings = [], []
    for index in range(steps):
        end = start + (index + 1) * step

        # Average the reading over the step's last few nanoseconds
        inside = (time >= end - reading_span) & (time <= end)
        if np.count_nonzero(inside) < 4:
            raise DetectorError(f"step {index + 1} ending at {end:.4g} s has no samples in the record")
        difference = plot["det"].real - plot["dref"].real
        readings.append(float(np.trapezoid(difference[inside], time[inside]) / (time[inside][-1] - time[inside][0])))

        # Take the output fundamental over whole periods before the step's end
        window = Window(plot, F0, end - periods / F0, periods)
        fundamental = window.harmonics("rfout", 1)[1]
        powers.append(float(dbm(load_power(fundamental, LOAD_OHMS))))
    return np.array(powers), np.array(readings)


def check_rising(powers, readings, what):
    if np.any(np.diff(powers) <= 0):
        raise DetectorError(f"{what}: output power does not rise step by step ({np.round(powers, 2)})")
    if np.any(readings <= 0) or np.any(np.diff(readings) <= 0):
        raise DetectorError(f"{what}: reading does not rise with power ({np.round(readings, 4)})")


def reading_at(powers, readings, target, what):
    """Interpolate the reading at one output power, linear in log reading."""
    check_rising(powers, readings, what)
    if not powers[0] <= target <= powers[-1]:
        raise DetectorError(f"{what}: the chain covers {powers[0]:.2f} to {powers[-1]:.2f} dBm, "
                            f"{target:g} dBm is outside")
    return float(10 ** np.interp(target, powers, np.log10(readings)))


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
        except ValueError:
            raise DetectorError(f"{path}:{number}: garbled law line {text!r}") from None
        powers.append(power)
        readings.append(reading)
    if len(powers) < 2:
        raise DetectorError(f"{path}: the detector law holds {len(powers)} points")
    powers, readings = np.array(powers), np.array(readings)
    check_rising(powers, readings, f"{path}")
    return powers, readings


def law_inverse(law, reading):
    """Output dBm that the typical law gives for a reading."""
    powers, readings = law
    if not readings[0] <= reading <= readings[-1]:
        raise DetectorError(f"reading {reading:.4f} V is outside the law's {readings[0]:.4f} "
                            f"to {readings[-1]:.4f} V")
    return float(np.interp(np.log10(reading), np.log10(readings), powers))


def trim_coefficient(law, powers, readings):
    """Gain coefficient: the trim run's reading at 10 dBm over the law's."""
    measured = reading_at(powers, readings, TRIM_DBM, "trim run")
    typical = reading_at(*law, TRIM_DBM, "detector law")
    return measured / typical


def errors_db(law, coefficient, powers, readings):
    """Estimate against true power at each target of the corner run."""
    errors = []
    for target in TARGETS_DBM:
        reading = reading_at(powers, readings, target, "corner run")
        errors.append(law_inverse(law, reading / coefficient) - target)
    return np.array(errors)
