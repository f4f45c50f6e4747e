#!/usr/bin/env python3
"""Highest input power at which M2's drain peak stays under its rating, at every corner"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

CONFIG = "signoff/telmar-drive.toml"
CORNERS = ["tt", "ss_hot", "ss_cold", "ss_hot_bcs", "ff_cold"]
LEVELS_DBM = [-2.0, 0.0, 2.0, 4.0, 6.0, 8.0]
SUPPLY_V = 1.98
PEAK_LIMIT_V = 4.5
SOURCE_OHM = 50.0
FIGURE = re.compile(r"^\s*vd_peak_v\s*=\s*(\S+)\s*$")


class RatingError(Exception):
    pass


def source_amplitude(available_dbm, resistance=SOURCE_OHM):
    """Open-circuit amplitude of a source that makes this available power into a matched load."""
    return math.sqrt(8 * resistance * 1e-3 * 10 ** (available_dbm / 10))


def read_peak(path):
    """The drain peak that the power bench's post printed into its log."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RatingError(f"{path}: cannot read the power bench's log ({error.strerror})") from None
    found = [FIGURE.match(line) for line in lines]
    found = [match.group(1) for match in found if match]
    if len(found) != 1:
        raise RatingError(f"{path}: expected one vd_peak_v line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise RatingError(f"{path}: garbled vd_peak_v {found[0]!r}") from None
    if not math.isfinite(value):
        raise RatingError(f"{path}: vd_peak_v is {found[0]}")
    return value


def highest_input(levels, peaks, limit=PEAK_LIMIT_V):
    """Input level where the peak first reaches the limit, interpolated between levels.

    Returns None when the peak stays under the limit at every level, and raises when it is
    already over the limit at the lowest level.
    """
    pairs = sorted(zip(levels, peaks))
    if pairs[0][1] >= limit:
        raise RatingError(f"the peak is {pairs[0][1]:.3f} V at {pairs[0][0]:g} dBm, already at the "
                          f"{limit:g} V limit")
    for (low, low_peak), (high, high_peak) in zip(pairs, pairs[1:]):
        if high_peak >= limit:
            return low + (high - low) * (limit - low_peak) / (high_peak - low_peak)
    return None


def run_folder(out, corner, vsrc):
    """The folder of one run that signoff sim wrote, found by corner and source amplitude."""
    matches = []
    for path in (out / "spec" / "power").glob(f"{corner}_*"):
        setting = re.search(r"_vsrc_([0-9.eE+-]+?)(?:_|$)", path.name)
        if path.name.startswith(f"{corner}_vdd_") or path.name.startswith(f"{corner}_vsrc_"):
            if setting and abs(float(setting.group(1)) - vsrc) < 1e-9:
                matches.append(path)
    if len(matches) != 1:
        raise RatingError(f"{out}: expected one power run at {corner} and vsrc {vsrc:g}, found {len(matches)}")
    return matches[0]


def table(levels, results, limit=PEAK_LIMIT_V):
    lines = ["| Corner | " + " | ".join(f"{level:+g} dBm" for level in levels) + f" | Highest input under {limit:g} V |",
             "|---" * (len(levels) + 2) + "|"]
    for corner, peaks in results.items():
        rating = highest_input(levels, peaks, limit)
        rating_text = f"above {max(levels):+g} dBm" if rating is None else f"{rating:+.1f} dBm"
        lines.append(f"| {corner} | " + " | ".join(f"{peak:.2f} V" for peak in peaks) + f" | {rating_text} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/rating"), help="run folder (emptied first)")
    parser.add_argument("-j", "--jobs", type=int, default=4, help="simulations at once")
    parser.add_argument("--read-only", action="store_true", help="table an earlier run in --out")
    parser.add_argument("--write", type=Path, help="also write the table to this Markdown file")
    arguments = parser.parse_args(argv)

    amplitudes = [round(source_amplitude(level), 4) for level in LEVELS_DBM]
    try:
        # Run the power bench at every corner and level at the high supply
        if not arguments.read_only:
            command = ["signoff", "sim", CONFIG, "power", "--corner", ",".join(CORNERS),
                       "--at", f"vdd={SUPPLY_V:g}", "--at", "vsrc=" + ",".join(f"{value:g}" for value in amplitudes),
                       "-j", str(arguments.jobs), "--out", str(arguments.out)]
            print("$ " + " ".join(command), flush=True)
            subprocess.run(command, check=False)

        # Read each run's drain peak
        results = {}
        for corner in CORNERS:
            results[corner] = [read_peak(run_folder(arguments.out, corner, vsrc) / "post.log") for vsrc in amplitudes]
            print(f"  {corner}: " + ", ".join(f"{peak:.3f} V" for peak in results[corner]), flush=True)
        text = table(LEVELS_DBM, results)
    except RatingError as error:
        print(f"input_rating: {error}", file=sys.stderr)
        return 1
    print(text)
    if arguments.write:
        arguments.write.write_text(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
