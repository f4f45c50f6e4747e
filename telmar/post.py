# Post-processing for the power and sparam benches

import argparse
import math
import os
import sys
from pathlib import Path

from telmar import rf, sparam
from telmar.rawfile import RawFileError, load

# Pick the worst value of each power figure over the carrier frequencies
WORST = {
    "pout_dbm": min,
    "pae_pct": min,
    "gain_db": min,
    "idd_ma": max,
    "vd_peak_v": max,
    "vgd_peak_v": max,
    "hd2_dbc": max,
    "vdd_ripple_mv": max,
    "vd_min_v": min,
    "vg2_peak_v": min,
    "vg2_min_v": min,
    "vg2_dc_v": min,
    "vd1_peak_v": max,
    "vgd1_peak_v": max,
    "vd1_min_v": min,
    "m2r_carrier_mv": max,
    "vddd_carrier_mv": max,
    "vg2_drop_mv": max,
}


def raw_and_frequency(text):
    name, colon, frequency = text.rpartition(":")
    if not colon or not name:
        raise argparse.ArgumentTypeError(f"expected FILE:FREQUENCY, got {text!r}")
    return name, float(frequency)


def supply_pair(text):
    node, colon, source = text.partition(":")
    if not colon or not node or not source:
        raise argparse.ArgumentTypeError(f"expected NODE:SOURCE, got {text!r}")
    return node, source


def device(text):
    parts = text.split(":")
    if len(parts) not in (4, 5) or not all(parts):
        raise argparse.ArgumentTypeError(f"expected NAME:DRAIN:GATE:SOURCE[:BULK], got {text!r}")
    return parts


def run_folder(given):
    folder = given or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RawFileError("SIGNOFF_DIR", "no run folder (set SIGNOFF_DIR or pass --dir)")
    return Path(folder)


def power(arguments):
    folder = run_folder(arguments.dir)
    results = []
    lines = []
    if arguments.idle:
        idle_gate = float(load(folder / arguments.idle, "operating point")["g2"].real[0])
        lines.append(("vg2_idle_v", idle_gate))
    for name, frequency in arguments.raw:
        plot = load(folder / name, "transient")
        window = rf.Window(plot, frequency, arguments.start, arguments.periods)
        figures = rf.amplifier_figures(window, arguments.load, arguments.supply)
        if arguments.idle:
            figures["vg2_drop_mv"] = (idle_gate - figures["vg2_dc_v"]) * 1e3
        for name, *nodes in arguments.device or []:
            for terminal, peak in rf.terminal_peaks(window, *nodes).items():
                figures[f"{name}_{terminal}_peak_v"] = peak
        results.append((frequency, figures))

    for frequency, figures in results:
        label = f"{frequency / 1e6:.0f}"
        for key, value in figures.items():
            stem, _, unit = key.rpartition("_")
            lines.append((f"{stem}_{label}_{unit}", value))
    for key, pick in WORST.items():
        if key in results[0][1]:
            lines.append((key, pick(figures[key] for _, figures in results)))
    if arguments.device:
        device_keys = [f"{name}_{terminal}_peak_v" for name, *nodes in arguments.device
                       for terminal in ("vds", "vgd", "vgs") + (("vgb", "vsb") if len(nodes) == 4 else ())]
        for key in device_keys:
            lines.append((key, max(figures[key] for _, figures in results)))
        lines.append(("device_peak_v", max(figures[key] for _, figures in results for key in device_keys)))
    return lines


def sparameters(arguments):
    plot = load(run_folder(arguments.dir) / arguments.raw, "sp")
    network = sparam.network_from_plot(plot, arguments.z0)
    network.name = str(plot.path)
    return list(sparam.figures(network, arguments.band, arguments.stability).items())


def span(text):
    low, colon, high = text.partition(":")
    if not colon:
        raise argparse.ArgumentTypeError(f"expected LOW:HIGH in Hz, got {text!r}")
    return float(low), float(high)


def parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    main = argparse.ArgumentParser(prog="python3 -m telmar.post")
    benches = main.add_subparsers(dest="bench", required=True)

    bench = benches.add_parser("power", parents=[common], help="output power, PAE and stress from transients")
    bench.add_argument("--raw", type=raw_and_frequency, action="append", required=True,
                       metavar="FILE:F0", help="transient raw file and its carrier in Hz")
    bench.add_argument("--start", type=float, required=True, help="window start after settling (s)")
    bench.add_argument("--periods", type=int, required=True, help="carrier periods in the window")
    bench.add_argument("--idle", metavar="FILE", help="operating-point raw file with the M2 gate at idle (g2)")
    bench.add_argument("--load", type=float, default=50.0, help="load resistance (ohm)")
    bench.add_argument("--supply", type=supply_pair, action="append", metavar="NODE:SOURCE",
                       help="supply node and its source (default vdd:vsup)")
    bench.add_argument("--device", type=device, action="append", metavar="NAME:DRAIN:GATE:SOURCE[:BULK]",
                       help="print the peak VDS, VGD and VGS of a device (VGB and VSB with a bulk); 0 is ground")
    bench.set_defaults(run=power)

    bench = benches.add_parser("sparam", parents=[common], help="S21, S11 and stability from an sp analysis")
    bench.add_argument("--raw", default="sparam.raw", help="sp raw file (default sparam.raw)")
    bench.add_argument("--z0", type=float, default=50.0)
    bench.add_argument("--band", type=span, default=sparam.BAND, metavar="LOW:HIGH")
    bench.add_argument("--stability", type=span, default=sparam.STABILITY_RANGE, metavar="LOW:HIGH")
    bench.set_defaults(run=sparameters)
    return main


def finite(lines):
    """Return the figures, or raise ValueError on one that is not a finite number."""
    for name, value in lines:
        if not math.isfinite(value):
            raise ValueError(f"figure {name} is {value}")
    return lines


def print_figures(lines):
    for name, value in lines:
        print(f"{name} = {value:.6g}")


def main(argv=None):
    arguments = parser().parse_args(argv)
    if arguments.bench == "power" and not arguments.supply:
        arguments.supply = [("vdd", "vsup")]
    try:
        lines = finite(arguments.run(arguments))
    except (RawFileError, ValueError) as error:
        print(f"telmar.post {arguments.bench}: error: {error}", file=sys.stderr)
        return 1
    print_figures(lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())
