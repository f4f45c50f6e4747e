# Post-processing for the start-up bench

import argparse
import math
import sys

import numpy as np

from telmar.post import finite, print_figures, run_folder
from telmar.rawfile import RawFileError, load


def device(text):
    parts = text.split(":")
    if len(parts) != 4 or not all(parts):
        raise argparse.ArgumentTypeError(f"expected NAME:DRAIN:GATE:SOURCE, got {text!r}")
    return parts


def node_voltage(plot, node):
    """Return a node's recorded samples; node 0 is ground."""
    if node == "0":
        return np.zeros(len(plot.scale))
    return plot[node].real


def period_means(plot, node, carrier):
    """Return the mean of a node over each whole carrier period from time zero, and the periods' ends."""
    time = plot.scale.real
    keep = np.concatenate(([True], np.diff(time) > 0))
    time, values = time[keep], node_voltage(plot, node)[keep]
    count = int(math.floor(time[-1] * carrier * (1 + 1e-9)))
    if count < 1:
        raise RawFileError(plot.path, f"record of {time[-1]:.4g} s holds no whole carrier period")

    # Integrate the linear interpolation of the samples up to every period boundary
    edges = np.arange(count + 1) / carrier
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    at_edges = np.interp(edges, time, area)
    return np.diff(at_edges) * carrier, edges[1:]


def settling(plot, node, carrier, ramp, tolerance, final_periods):
    """Return a node's final value, the time after which its period means stay within tolerance of it,
    and the movement still expected after the record, both as fractions of the final value."""
    means, ends = period_means(plot, node, carrier)
    after_ramp = np.count_nonzero(ends > ramp)
    if after_ramp < 3 * final_periods:
        raise RawFileError(plot.path, f"only {after_ramp} carrier periods after the ramp, need "
                                      f"{3 * final_periods} to take the final value and show it settled")
    windows = [np.mean(means[len(means) - (k + 1) * final_periods:len(means) - k * final_periods])
               for k in (2, 1, 0)]
    final = windows[-1]
    if final == 0:
        raise RawFileError(plot.path, f"{node} ends at 0 V, so it has no final value to settle to")

    # Extrapolate a decaying tail from the last three windows, or else take the last step
    first, last = windows[1] - windows[0], windows[2] - windows[1]
    if first != 0 and 0 < last / first < 1:
        ratio = last / first
        remaining = last * ratio / (1 - ratio)
    else:
        remaining = last
    remaining = abs(remaining) / abs(final)
    if remaining > tolerance / 10:
        raise RawFileError(plot.path, f"{node} would still move {100 * remaining:.3g}% after the record, "
                                      f"more than a tenth of the {100 * tolerance:g}% band, so it has not "
                                      "settled (lengthen the run)")
    outside = np.flatnonzero(np.abs(means - final) > tolerance * abs(final))
    settle = ends[outside[-1]] if len(outside) else 0.0
    return final, settle, remaining


def terminal_peaks(plot, drain, gate, source):
    """Return the greatest magnitude of VDS and VGD of one device over the whole record."""
    d, g, s = (node_voltage(plot, node) for node in (drain, gate, source))
    return {"vds": np.max(np.abs(d - s)), "vgd": np.max(np.abs(g - d))}


def figures(arguments):
    plot = load(run_folder(arguments.dir) / arguments.raw, "transient")
    if plot.scale.real[-1] <= arguments.ramp:
        raise RawFileError(plot.path, f"record ends at {plot.scale.real[-1]:.4g} s, "
                                      f"before the ramp ends at {arguments.ramp:.4g} s")
    final, settle, remaining = settling(plot, arguments.gate, arguments.carrier, arguments.ramp,
                                    arguments.tolerance, arguments.final_periods)
    lines = [("gate_final_v", final), ("gate_settle_ns", settle * 1e9), ("gate_remaining_pct", 100 * remaining)]
    if arguments.supply:
        lines.append(("supply_peak_v", np.max(node_voltage(plot, arguments.supply))))

    peaks = []
    for name, *nodes in arguments.device:
        for terminal, peak in terminal_peaks(plot, *nodes).items():
            lines.append((f"{name}_{terminal}_peak_v", peak))
            peaks.append(peak)
    lines.append(("device_peak_v", max(peaks)))
    return lines


def parser():
    main = argparse.ArgumentParser(prog="python3 -m telmar.startup",
                                   description="cascode gate settling and device peaks from a supply-ramp transient")
    main.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    main.add_argument("--raw", default="startup.raw", help="transient raw file (default startup.raw)")
    main.add_argument("--carrier", type=float, required=True, help="carrier frequency in Hz, which sets the averaging period")
    main.add_argument("--ramp", type=float, required=True, help="end of the supply ramp (s)")
    main.add_argument("--gate", default="gc", help="node whose settling is timed (default gc)")
    main.add_argument("--tolerance", type=float, default=0.02, help="settling band as a fraction of the final value")
    main.add_argument("--final-periods", type=int, default=40,
                      help="carrier periods at the end of the record whose mean is the final value")
    main.add_argument("--supply", metavar="NODE", help="print this node's peak as supply_peak_v")
    main.add_argument("--device", type=device, action="append", required=True, metavar="NAME:DRAIN:GATE:SOURCE",
                      help="print the peak VDS and VGD of a device; 0 is ground")
    return main


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        if arguments.final_periods < 1:
            raise ValueError(f"--final-periods must be at least 1, got {arguments.final_periods}")
        lines = finite(figures(arguments))
    except (RawFileError, ValueError) as error:
        print(f"telmar.startup: error: {error}", file=sys.stderr)
        return 1
    print_figures(lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())
