# Tester band from the tester and atest benches' runs

import argparse
import math
import re
import sys
from pathlib import Path

GUARD_SIGMAS = 4
STEP_MA = 0.1
SAMPLE = re.compile(r"^(?P<group>.+)_sample_(?P<index>\d+)$")


class BandError(Exception):
    pass


def figure(log, name):
    """The last value that a run's log prints under name."""
    try:
        text = log.read_text()
    except OSError as failure:
        raise BandError(f"cannot read {log} ({failure.strerror})") from None
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if not values:
        raise BandError(f"{log} prints no {name}")
    try:
        value = float(values[-1])
    except ValueError:
        raise BandError(f"{log} prints {name} = {values[-1]}, not a number") from None
    if not math.isfinite(value):
        raise BandError(f"{log} prints {name} = {value}")
    return value


def run_folders(bench):
    """Corner runs and sample runs of one bench's folder, as {name: folder} and {group: [folders]}."""
    if not bench.is_dir():
        raise BandError(f"no run folder {bench}")
    corners, samples = {}, {}
    for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
        match = SAMPLE.match(folder.name)
        if match:
            samples.setdefault(match["group"], []).append(folder)
        else:
            corners[folder.name] = folder
    return corners, samples


def pooled_sigma(groups):
    """Relative standard deviation pooled over groups, each about its own mean."""
    squares, freedom = 0.0, 0
    for values in groups.values():
        if len(values) < 2:
            continue
        mean = sum(values) / len(values)
        squares += sum((value / mean - 1) ** 2 for value in values)
        freedom += len(values) - 1
    if freedom == 0:
        raise BandError("no group holds two samples or more, so no spread can be pooled")
    return math.sqrt(squares / freedom)


def edges(readings, sigma, sigmas=GUARD_SIGMAS, step=STEP_MA):
    """Band whose edges lie sigmas standard deviations beyond the extreme readings, rounded outward."""
    low = min(readings.values()) * (1 - sigmas * sigma)
    high = max(readings.values()) * (1 + sigmas * sigma)
    return (math.floor(round(low / step, 6)) * step, math.ceil(round(high / step, 6)) * step)


def atest_iq(log):
    """500 times the ATEST current in mA, from the atest bench's ratio error and M2's current."""
    return figure(log, "m2_test_ma") * (1 + figure(log, "atest_ratio_error_pct") / 100)


def derive(tester, atest):
    """Readings at the corners, the spreads and the band of each reading."""
    corners, tester_samples = run_folders(tester)
    _, atest_samples = run_folders(atest)
    if not corners:
        raise BandError(f"{tester} holds no corner run")
    if not atest_samples:
        raise BandError(f"{atest} holds no mismatch sample")
    if not tester_samples:
        raise BandError(f"{tester} holds no mismatch sample")
    readings = {name: {corner: figure(folder / "command.log", name) for corner, folder in corners.items()}
                for name in ("iq_atest_ma", "idd_test_ma")}
    sigmas = {"iq_atest_ma": pooled_sigma({group: [atest_iq(folder / "run.log") for folder in folders]
                                           for group, folders in atest_samples.items()}),
              "idd_test_ma": pooled_sigma({group: [figure(folder / "command.log", "idd_test_ma")
                                                   for folder in folders]
                                           for group, folders in tester_samples.items()})}
    bands = {name: edges(readings[name], sigmas[name]) for name in readings}
    spread = {"iq_atest_ma": {folder.name: atest_iq(folder / "run.log")
                              for folders in atest_samples.values() for folder in folders},
              "idd_test_ma": {folder.name: figure(folder / "command.log", "idd_test_ma")
                              for folders in tester_samples.values() for folder in folders}}
    spread["iq_atest_ma"].update({f"tester {folder.name}": figure(folder / "command.log", "iq_atest_ma")
                                  for folders in tester_samples.values() for folder in folders})
    nearest = {name: min(((min(value - bands[name][0], bands[name][1] - value), sample)
                          for sample, value in spread[name].items())) for name in spread}
    return readings, sigmas, bands, nearest


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m telmar.tester_band",
                                     description="pass bands of the quiescent check from signoff sim runs")
    parser.add_argument("--tester", type=Path, required=True, help="the tester bench's folder, spec/tester")
    parser.add_argument("--atest", type=Path, required=True, help="the atest bench's folder, spec/atest")
    options = parser.parse_args(argv)
    print(f"deriving the quiescent band from {options.tester} and {options.atest}", flush=True)
    try:
        readings, sigmas, bands, nearest = derive(options.tester, options.atest)
    except BandError as error:
        print(f"tester band failed: {error}", file=sys.stderr)
        return 1
    for name, values in readings.items():
        low, high = bands[name]
        print(f"{name}: sigma {100 * sigmas[name]:.2f}%, guard {100 * GUARD_SIGMAS * sigmas[name]:.1f}%")
        for corner, value in values.items():
            print(f"  {corner}: {value:.3f} mA")
        print(f"  band {low:.1f} to {high:.1f} mA")
        margin, sample = nearest[name]
        print(f"  nearest sample {margin:.2f} mA {'inside' if margin >= 0 else 'outside'} ({sample})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
