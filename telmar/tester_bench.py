# Tester bench: quiescent check and one-point trim

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from telmar import detector
from telmar.detector_bench import (BOND_WIRE, PARENTS, STATIC_PINS, TRIM_PROBE_INPUTS_DBM, TRIM_TEMP, TRIM_VDD,
                                   SetupError, chain_netlist, environment, parents, place_and_measure, probe, simulate,
                                   subcircuits)
from telmar.rawfile import RawFileError, load

# Pass bands of the quiescent check in mA (Tester procedure, section Quiescent check)
BANDS_MA = {"iq_atest_ma": (23.7, 32.0), "idd_test_ma": (23.2, 32.8)}
# Pass bands of the cascode variant in mA (Tester procedure, section Cascode variant)
CASCODE_BANDS_MA = {"iq_atest_ma": (23.3, 34.7), "idd_test_ma": (23.6, 38.0)}
ATEST_RATIO = 500
QUIESCENT_STOP = 200e-9
QUIESCENT_STEP = 100e-12
EARLY_WINDOW = (100e-9, 150e-9)
LATE_WINDOW = (150e-9, 200e-9)
SETTLED = 1e-3
# One 10 dBm point from no RF, read after 120 ns. At tt the coefficient read then is within
# 0.0002 (0.002 dB) of the one read after 250 ns, at about 60% of the CPU time.
TRIM_DWELL = 120e-9


class TesterError(Exception):
    pass


@dataclass(frozen=True)
class Variant:
    name: str
    top: str
    parents: tuple
    bands: dict
    trim: bool


# The cascode variant's detector law and trim are not derived yet, so its bench runs the quiescent check alone
COMMON_SOURCE = Variant("common-source", "telmar_drive", PARENTS, BANDS_MA, True)
CASCODE = Variant("cascode", "telmar_drive_cascode", ("ip/core_cascode.sp", "ip/telmar_drive_cascode.sp"),
                  CASCODE_BANDS_MA, False)
VARIANTS = {variant.name: variant for variant in (COMMON_SOURCE, CASCODE)}


def quiescent_deck(includes, above, top=COMMON_SOURCE.top):
    """Whole chain with TEST high and no RF, ATEST held at VDD - 0.2 V through a current sense."""
    lines = ["tester bench quiescent check"]
    lines += [f".include {path}" for path in includes]
    lines += [f".include {path}" for path in above]
    lines.append(f"""
{BOND_WIRE}
* 50 ohm source with no drive
Rs rfin 0 50

{STATIC_PINS}Vtest tst 0 {{vdd}}
Rtest tst test 1k

* tester loads, ATEST held at VDD - 0.2 V
Rdet det 0 10meg
Cdet det 0 10p
Rdref dref 0 10meg
Cdref dref 0 10p
Vat at 0 {{vdd-0.2}}
Vatest at atest 0

Rl rfout 0 50
Xdut rfin rfout vdd 0 iref trim2 trim1 trim0 test det dref atest {top}

.control
save i(vatest) i(vsup)
tran {QUIESCENT_STEP:.6g} {QUIESCENT_STOP:.6g} 0 {QUIESCENT_STEP:.6g}
write quiescent.raw i(vatest) i(vsup)
.endc
.end
""")
    return "\n".join(lines)


def instantiated(text):
    """Subcircuit names that the deck's instances call."""
    return {[word for word in line.split() if "=" not in word][-1].lower()
            for line in text.splitlines() if re.match(r"\s*x", line, re.I)}


def variant_parents(includes, root, variant):
    """Parent decks of the variant's top cell to include, once the netlist holds every block below them."""
    # keep the detector bench's own check for the common-source chain
    if variant is COMMON_SOURCE:
        netlist = chain_netlist(includes, root, TesterError)
        return [root / parent for parent in parents(netlist, root)]
    try:
        defined = subcircuits(Path(includes[1]).read_text())
    except OSError as failure:
        raise TesterError(f"cannot read the netlist {includes[1]} ({failure.strerror})") from None
    above = [root / parent for parent in variant.parents]
    texts = {parent: parent.read_text() for parent in above}
    above = [parent for parent in above if not subcircuits(texts[parent]) <= defined]
    for parent in above:
        defined |= subcircuits(texts[parent])
    missing = sorted(set().union(*(instantiated(texts[parent]) for parent in above)) - defined)
    if missing:
        raise TesterError(f"the netlist lacks {', '.join(missing)}; "
                          f"list every block of the {variant.name} chain in the bench's cell")
    return above


def window_mean(plot, name, start, stop):
    """Time average of one vector from start to stop, by the trapezoidal rule."""
    time = plot.scale.real
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise RawFileError(plot.path, f"record {time[0]:.4g} to {time[-1]:.4g} s does not cover "
                                      f"the window {start:.4g} to {stop:.4g} s")
    values = plot[name].real
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2 / (stop - start))


def settled_mean(plot, name, what):
    """Late window's mean, after checking that it agrees with the early one."""
    early = window_mean(plot, name, *EARLY_WINDOW)
    late = window_mean(plot, name, *LATE_WINDOW)
    if late == 0 or abs(early / late - 1) > SETTLED:
        raise TesterError(f"{what} still moving with TEST high ({early:.5g} then {late:.5g} A), "
                          f"so the bias did not settle")
    return late


def quiescent_readings(plot):
    """Return (500 times the ATEST current, VDD current), both in mA."""
    atest = settled_mean(plot, "i(vatest)", "ATEST current")
    supply = -settled_mean(plot, "i(vsup)", "VDD current")
    return ATEST_RATIO * atest * 1e3, supply * 1e3


def band_margins(readings, bands=BANDS_MA):
    """Each reading's distance inside its band in mA, negative outside, with the nearer edge."""
    margins = {}
    for name, (low, high) in bands.items():
        if name not in readings:
            raise TesterError(f"no reading of {name}")
        value = readings[name]
        if not np.isfinite(value):
            raise TesterError(f"{name} reading is not finite ({value})")
        margins[name] = min((value - low, "low"), (high - value, "high"))
    return margins


def worst_margin(readings, bands=BANDS_MA):
    """(reading, margin in mA, edge) of the reading nearest to or furthest outside its band."""
    margins = band_margins(readings, bands)
    name = min(margins, key=lambda key: margins[key][0])
    return name, *margins[name]


def quiescent_pass(readings, bands=BANDS_MA):
    return worst_margin(readings, bands)[1] >= 0


def trim_from_points(law, powers, readings):
    """Coefficient from the settled window of the trim point."""
    return detector.trim_coefficient(law, float(powers[-1, -1]), float(readings[-1, -1]))


def output_power(law, coefficient, reading):
    """Output power that a later reading gives after the trim."""
    return detector.law_inverse(law, reading / coefficient)


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m telmar.tester_bench",
                                     description="quiescent check and one-point trim of the tester procedure")
    parser.add_argument("--variant", choices=sorted(VARIANTS), default=COMMON_SOURCE.name,
                        help="top cell and pass bands to test (default common-source)")
    return parser.parse_args(argv)


def main(argv=()):
    variant = VARIANTS[arguments(argv).variant]
    try:
        folder, includes, temp, vdd = environment("tester bench")
    except SetupError as error:
        print(error, file=sys.stderr)
        return 2
    root = Path.cwd()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    if variant.trim:
        print(f"tester bench at {corner}: quiescent check at {temp:g} C and {vdd:g} V, "
              f"trim at {TRIM_TEMP:g} C and {TRIM_VDD:g} V", flush=True)
    else:
        print(f"tester bench at {corner}, {variant.name} variant: quiescent check at {temp:g} C and {vdd:g} V, "
              f"no detector trim", flush=True)
    started = os.times()

    try:
        # Check that the netlist holds every block of the chain
        above = variant_parents(includes, root, variant)
        law = detector.read_law() if variant.trim else None

        # Read ATEST and VDD with TEST high and no RF
        simulate(folder, quiescent_deck(includes, above, variant.top), "quiescent")
        iq, idd = quiescent_readings(load(folder / "quiescent.raw", "tran"))
        readings = {"iq_atest_ma": iq, "idd_test_ma": idd}
        passed = quiescent_pass(readings, variant.bands)
        name, margin, edge = worst_margin(readings, variant.bands)
        print(f"  quiescent: 500 x ATEST {iq:.3f} mA, VDD {idd:.3f} mA; "
              f"{name} {abs(margin):.3f} mA {'inside' if passed else 'outside'} its {edge} edge")
        if not variant.trim:
            return report(started, iq, idd, passed)

        # Level the output to 10 dBm at the trim condition and read the detector
        trim = (TRIM_TEMP, TRIM_VDD)
        curves = probe(folder, includes, root, [trim], {trim: TRIM_PROBE_INPUTS_DBM})
        plan = [("trim", TRIM_TEMP, TRIM_VDD, (detector.TRIM_DBM,), (TRIM_DWELL,))]
        runs, results = place_and_measure(folder, includes, root, plan, curves)
        powers, trim_readings = results["trim"]
        coefficient = trim_from_points(law, powers, trim_readings)
        windows = [reading / detector.law_reading(law, power)
                   for power, reading in zip(powers[-1], trim_readings[-1])]
        change = detector.settle_change(windows)
        print(f"  trim: input {runs[0].inputs[0]:+.2f} dBm, output {powers[-1, -1]:.3f} dBm, "
              f"reading {trim_readings[-1, -1]:.4f} V; coefficient by window " +
              ", ".join(f"{value:.5f}" for value in windows) + f", still to move {change:+.5f}")
    except (TesterError, detector.DetectorError, RawFileError, OSError) as error:
        print(f"tester bench failed: {error}", file=sys.stderr)
        return 1

    return report(started, iq, idd, passed, coefficient)


def report(started, iq, idd, passed, coefficient=None):
    """Print the figures and the CPU time since started; the trim's coefficient only where it ran."""
    finished = os.times()
    seconds = sum(finished[:4]) - sum(started[:4])
    print(f"iq_atest_ma = {iq:.4f}")
    print(f"idd_test_ma = {idd:.4f}")
    if coefficient is not None:
        print(f"trim_coefficient = {coefficient:.5f}")
    print(f"quiescent_pass = {int(passed)}")
    print(f"bench used {seconds:.1f} CPU seconds")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
