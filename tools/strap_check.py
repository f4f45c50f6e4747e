# M2 strap resistance and current density

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

# one thread for the solves, beside the simulations
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

import power_variant  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

# the coils that meet M2's drain outside the core, and the sign of each into d2
DRAIN_COILS = {"l.xdut.xon.xlf.l1#branch": 1, "l.xdut.xon.xlt.l1#branch": -1, "l.xdut.xon.xlt3.l1#branch": -1,
               "l.xdut.xon.xls.l1#branch": -1, "l.xdut.xneu.xln.l1#branch": -1}
DRIVES = {"-2 dBm": 0.502, "+2 dBm": 0.795}
FREQUENCIES = {"power_1710.raw": 1.71e9, "power_1785.raw": 1.785e9}


def current_bench(folder):
    """Write the power deck with the drain coils' currents saved, and a configuration that runs it."""
    deck = (ROOT / power_variant.DECK).read_text()
    coils = " ".join(DRAIN_COILS)
    deck, saves = re.subn(r"^(save .*)$", rf"\1 {coils}", deck, flags=re.M)
    deck, writes = re.subn(r"^(write power_17\d\d\.raw .*)$", rf"\1 {coils}", deck, flags=re.M)
    if saves != 1 or writes != 2:
        sys.exit(f"strap_check: benches/power.sp no longer has one save and two writes ({saves}, {writes})")
    try:
        return power_variant.write_variant(folder, "power_straps", deck, "tools/strap_check.py")
    except power_variant.VariantError as error:
        sys.exit(f"strap_check: {error}")


def drain_current(folder):
    """DC and RMS of the current into M2's drain, the worst of the band edges, from one run folder."""
    from telmar import rf
    from telmar.rawfile import read_raw

    worst = (0.0, 0.0, 0.0)
    for name, frequency in FREQUENCIES.items():
        paths = sorted(folder.glob(f"spec/power_straps/*/{name}"))
        if len(paths) != 1:
            sys.exit(f"strap_check: {folder}: expected one {name}, found {len(paths)}")
        plots = read_raw(paths[0])
        plot = plots[-1] if isinstance(plots, list) else plots
        window = rf.Window(plot, frequency, 100e-9, 80)
        current = sum(sign * window.wave(name) for name, sign in DRAIN_COILS.items())
        dc, rms = float(np.mean(current)), float(np.sqrt(np.mean(current ** 2)))
        print(f"  {paths[0].parent.name} {frequency / 1e6:.0f} MHz: M2 drain {dc * 1e3:.1f} mA DC, {rms * 1e3:.1f} mA RMS")
        if rms > worst[1]:
            worst = (dc, rms, frequency)
    return worst


def run_currents(corner, vdd, jobs):
    """Power bench at each drive with the drain coils saved; returns (DC, RMS) of M2's drain by drive."""
    folder = ROOT / "build/straps"
    config = current_bench(folder)
    runs = {}
    processes = []
    for label, vsrc in DRIVES.items():
        out = folder / "runs" / f"{corner}_{vdd}_{vsrc}"
        command = ["signoff", "sim", str(config.relative_to(ROOT)), "power_straps", "--corner", corner,
                   "--at", f"vdd={vdd}", "--at", f"vsrc={vsrc}", "--out", str(out.relative_to(ROOT))]
        print(f"running the power bench at {corner}, {vdd} V, {label}", flush=True)
        processes.append((label, out, subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE,
                                                       stderr=subprocess.STDOUT, text=True)))
        if len(processes) >= jobs:
            finish(processes.pop(0), runs)
    while processes:
        finish(processes.pop(0), runs)
    return runs


def finish(job, runs):
    label, out, process = job
    output, _ = process.communicate()
    if process.returncode != 0:
        sys.exit(f"strap_check: power bench at {label} failed ({process.returncode}):\n{output}")
    # scipy lives in the project's Python, not the layout Python, so the raw files are read there
    reader = [os.environ.get("PYTHON", "python3"), str(Path(__file__).resolve()), "--drain-current", str(out)]
    result = subprocess.run(reader, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, end="")
    if result.returncode != 0:
        sys.exit(f"strap_check: cannot read M2's drain current in {out}:\n{result.stderr}")
    dc, rms, frequency = (float(word) for word in result.stdout.split("\n")[-2].split())
    runs[label] = (dc, rms, frequency)


# process specification targets: sheet resistance (ohm/sq) by metal level, resistance (ohm) by via level
SHEET = {1: 0.110, 2: 0.088, 3: 0.088, 4: 0.088, 5: 0.088, 6: 0.018, 7: 0.011}
VIA_OHMS = {1: 9.0, 2: 9.0, 3: 9.0, 4: 9.0, 5: 2.2, 6: 1.1}
METAL_NAMES = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1", 7: "TopMetal2"}
VIA_NAMES = {0: "Contact", 1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4", 5: "TopVia1", 6: "TopVia2"}

# maximum current densities for 11 years at 105 C: (narrow width limit in um, mA per line, mA/um when wider)
LINE_LIMIT = {1: (0.36, 0.36, 1.0), 2: (0.3, 0.6, 2.0), 3: (0.3, 0.6, 2.0), 4: (0.3, 0.6, 2.0),
              5: (0.3, 0.6, 2.0), 6: (0.0, 0.0, 15.0), 7: (0.0, 0.0, 16.0)}
VIA_LIMIT = {0: 0.3, 1: 0.4, 2: 0.4, 3: 0.4, 4: 0.4, 5: 1.4, 6: 10.0}
FINGERS = 150
STEP = 0.5


def line_limit(level, width):
    narrow, per_line, per_um = LINE_LIMIT[level]
    return per_line if width <= narrow else per_um * width


_BOXES = {}


def boxes(cell, layer):
    key = (id(cell), layer)
    if key not in _BOXES:
        _BOXES[key] = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]
    return _BOXES[key]


def centred(box, x0, x1, y0, y1):
    (a, b), (c, d) = box
    return x0 <= (a + c) / 2 < x1 and y0 <= (b + d) / 2 < y1


class Geometry:
    """M2's strips, plates and buses as drawn, read back from the drawing."""

    def __init__(self):
        import draw_core

        self.draw_core = draw_core
        drawing = draw_core.Drawing("core")
        draw_core.draw_core(drawing)
        stage = drawing.stage
        self.top, self.stage = drawing.top, stage
        self.device = drawing.device("nmosHV", w="100u", l="0.45u", ng=10)
        self.x0, self.x1, self.y, self.height = stage.x0, stage.x1, stage.y, stage.height
        pitch = self.device.active[1][0] + stage.GAP
        middle = self.y + self.height / 2
        self.windows = {"drain": (middle, stage.drain_bus[1] + 0.01), "source": (stage.source_top[0] - 0.01, middle)}

        # strips by net, with the fingers that each one serves
        self.strips = {"drain": [], "source": []}
        count = len(self.device.strips)
        for index in range(stage.CELLS):
            left = self.x0 + index * pitch
            for number, strip in enumerate(self.device.strips):
                net = "source" if number % 2 == 0 else "drain"
                fingers = 1 if number in (0, count - 1) else 2
                self.strips[net].append((left + strip, fingers))

        # pins of the two nets
        self.pins = {}
        for net, name in (("drain", "d2"), ("source", "vss")):
            low, high = self.windows[net]
            for label in self.top.labels:
                if label.text == name and self.x0 <= label.origin[0] <= self.x1 and low <= label.origin[1] <= high:
                    level = next(level for level, layer in draw_core.PINS.items() if layer == (label.layer, label.texttype))
                    box = next(box for box in boxes(self.top, draw_core.PINS[level])
                               if box[0][0] <= label.origin[0] <= box[1][0] and box[0][1] <= label.origin[1] <= box[1][1])
                    self.pins.setdefault(net, []).append((level, box))
            if net not in self.pins:
                sys.exit(f"strap_check: no {name} pin on M2's {net} bus")

    def layers(self, net):
        """Metal levels of a bus with the width that each one spans over the whole row."""
        low, high = self.windows[net]
        widths = {}
        for level in range(3, 8):
            spans = [box for box in boxes(self.top, self.draw_core.METALS[level])
                     if box[0][0] <= self.x0 + 1.0 and box[1][0] >= self.x1 - 1.0
                     and box[0][1] >= low - 0.5 and box[1][1] <= high + 0.5]
            if spans:
                widths[level] = (min(box[0][1] for box in spans), max(box[1][1] for box in spans))
        return widths

    def via_rows(self, level, x, y0, y1, half=0.15):
        return sorted((box[0][1] + box[1][1]) / 2 for box in boxes(self.top, self.draw_core.VIAS[level])
                      if centred(box, x - half, x + half, y0, y1))

    def contacts(self, strip):
        return [box for box in boxes(self.device.cell, self.draw_core.CONT)
                if centred(box, strip - 0.15, strip + 0.15, 0.0, self.height)]


def strip_model(geometry, x, fingers):
    """One strip: Metal1 fed by the contacts, Metal2 over it on Via1, out on Via2 to the plate, per ampere."""
    y, height = geometry.y, geometry.height
    levels = dict(geometry.stage.STRIP)
    nodes = np.linspace(y, y + height, 201)
    dy = nodes[1] - nodes[0]
    size = 2 * len(nodes)
    conductance = np.zeros((size, size))
    inject = np.zeros(size)

    def link(a, b, g):
        conductance[a, a] += g
        conductance[b, b] += g
        conductance[a, b] -= g
        conductance[b, a] -= g

    for layer, (level, width) in enumerate(levels.items()):
        for k in range(len(nodes) - 1):
            link(layer * len(nodes) + k, layer * len(nodes) + k + 1, width / (SHEET[level] * dy))
    via1 = geometry.via_rows(1, x, y - 0.01, y + height + 0.01)
    via2 = geometry.via_rows(2, x, y - 0.01, y + height + 0.01)
    for row in via1:
        k = int(np.argmin(abs(nodes - row)))
        link(k, len(nodes) + k, 1 / VIA_OHMS[1])
    sink = [int(np.argmin(abs(nodes - row))) + len(nodes) for row in via2]
    for k in sink:
        conductance[k, k] += 1 / VIA_OHMS[2]
    inject[:len(nodes)] = 1.0 / len(nodes)
    voltage = np.linalg.solve(conductance, inject)

    # per ampere of strip current: effective resistance and the largest share in each part
    resistance = float(inject @ voltage)
    m1 = max(abs(voltage[k] - voltage[k + 1]) * levels[1] / (SHEET[1] * dy) for k in range(len(nodes) - 1))
    m2 = max(abs(voltage[len(nodes) + k] - voltage[len(nodes) + k + 1]) * levels[2] / (SHEET[2] * dy)
             for k in range(len(nodes) - 1))
    v1 = max(abs(voltage[int(np.argmin(abs(nodes - row)))] - voltage[len(nodes) + int(np.argmin(abs(nodes - row)))])
             for row in via1) / VIA_OHMS[1]
    v2 = max(voltage[k] for k in sink) / VIA_OHMS[2]
    return {"ohm": resistance, "Metal1": m1, "Metal2": m2, "Via1": v1, "Via2": v2, "via1": len(via1),
            "via2": len(via2), "span": (min(via2), max(via2)), "fingers": fingers}


def bus_model(geometry, net, strips):
    """A bus as one ladder along the row for each metal level, vias between them, strips feeding Metal3, per ampere."""
    layers = geometry.layers(net)
    levels = sorted(layers)
    edges = np.arange(geometry.x0, geometry.x1 + STEP, STEP)
    count = len(edges) - 1
    index = {level: position * count for position, level in enumerate(levels)}
    size = len(levels) * count
    conductance = np.zeros((size, size))
    inject = np.zeros(size)
    low, high = geometry.windows[net]

    def link(a, b, g):
        conductance[a, a] += g
        conductance[b, b] += g
        conductance[a, b] -= g
        conductance[b, a] -= g

    lateral = {level: (layers[level][1] - layers[level][0]) / (SHEET[level] * STEP) for level in levels}
    for level in levels:
        for k in range(count - 1):
            link(index[level] + k, index[level] + k + 1, lateral[level])
    vias = {}
    for level in levels[:-1]:
        centres = np.array([((a + c) / 2) for (a, b), (c, d) in boxes(geometry.top, geometry.draw_core.VIAS[level])
                            if low <= (b + d) / 2 < high and geometry.x0 <= (a + c) / 2 <= geometry.x1])
        per_segment = np.histogram(centres, bins=edges)[0]
        vias[level] = int(per_segment.sum())
        for k in np.nonzero(per_segment)[0]:
            link(index[level] + k, index[level + 1] + k, per_segment[k] / VIA_OHMS[level])

    # strip currents into Metal3, pins held at zero
    positions = []
    for (x, fingers), model in zip(geometry.strips[net], strips):
        k = min(count - 1, int((x - geometry.x0) / STEP))
        inject[index[3] + k] += fingers / FINGERS
        positions.append(k)
    fixed = np.zeros(size, dtype=bool)
    for level, ((px0, _), (px1, _)) in geometry.pins[net]:
        for k in range(count):
            if edges[k + 1] > px0 and edges[k] < px1:
                fixed[index[level] + k] = True
    free = ~fixed
    voltage = np.zeros(size)
    voltage[free] = np.linalg.solve(conductance[np.ix_(free, free)], inject[free])

    # worst current of each metal level and each via of each level, per ampere
    worst = {}
    for level in levels:
        flow = np.abs(np.diff(voltage[index[level]:index[level] + count])) * lateral[level]
        worst[METAL_NAMES[level]] = (float(flow.max()), layers[level][1] - layers[level][0], level)
    for level in levels[:-1]:
        single = np.abs(voltage[index[level]:index[level] + count] - voltage[index[level + 1]:index[level + 1] + count])
        worst[VIA_NAMES[level]] = (float(single.max()) / VIA_OHMS[level], vias[level], level)

    # feed: the whole current crosses the pin's edge on the pin's level
    level, ((px0, py0), (px1, py1)) = geometry.pins[net][0]
    worst["feed"] = (1.0, py1 - py0, level)
    drops = [float(voltage[index[3] + k]) for k in positions]
    return drops, worst, layers


def plate(geometry, net, model):
    """Metal3 plate between a strip's Via2 span and its bus, per ampere of strip current."""
    stage, (low, high) = geometry.stage, model["span"]
    edge = stage.drain_bus[0] if net == "drain" else stage.source_bus[1]
    length = abs(edge - (low + high) / 2)
    share = (geometry.x1 - geometry.x0) / len(geometry.strips[net])
    return SHEET[3] * length / share


def resistance(geometry):
    """Series resistance of the straps per finger: the mean (dissipation) and the worst finger."""
    parts = {}
    for net in ("drain", "source"):
        strips = [strip_model(geometry, x, fingers) for x, fingers in geometry.strips[net]]
        drops, worst, layers = bus_model(geometry, net, strips)
        local = [drop + fingers / FINGERS * (model["ohm"] + plate(geometry, net, model))
                 for drop, (x, fingers), model in zip(drops, geometry.strips[net], strips)]
        parts[net] = {"strips": strips, "bus": drops, "local": local, "worst": worst, "layers": layers}

    # each finger joins one drain strip and one source strip of its own cell
    per_cell = len(geometry.device.strips)
    fingers = []
    for cell in range(geometry.stage.CELLS):
        for finger in range(per_cell - 1):
            drain_strip = finger if finger % 2 == 1 else finger + 1
            source_strip = finger if finger % 2 == 0 else finger + 1
            drain = cell * (per_cell // 2) + (drain_strip - 1) // 2
            source = cell * ((per_cell + 1) // 2) + source_strip // 2
            fingers.append((parts["drain"]["local"][drain], parts["source"]["local"][source],
                            parts["drain"]["bus"][drain], parts["source"]["bus"][source]))
    table = np.array(fingers)
    return parts, table


def density_rows(geometry, parts, currents):
    """Every strap and via array of M2 against the kit's limit at the DC and RMS drain current."""
    rows = []
    contacts = len(geometry.contacts(geometry.device.strips[1]))

    def add(name, layer, width, paths, share, limit):
        for label, (dc, rms, _) in currents.items():
            rows.append((name, layer, width, paths, label, share * dc * 1e3, share * rms * 1e3, limit))

    for net in ("drain", "source"):
        strips = parts[net]["strips"]
        busiest = max(strips, key=lambda model: model["fingers"])
        share = busiest["fingers"] / FINGERS
        paths = len(strips)
        widths = geometry.stage.STRIP
        add(f"{net} strip", "Metal1", widths[1], paths, share * busiest["Metal1"], line_limit(1, widths[1]))
        add(f"{net} strip", "Metal2", widths[2], paths, share * busiest["Metal2"], line_limit(2, widths[2]))
        add(f"{net} contacts, one", "Contact", "-", paths * contacts, share / contacts, VIA_LIMIT[0])
        add(f"{net} strip Via1, one", "Via1", "-", paths * busiest["via1"], share * busiest["Via1"], VIA_LIMIT[1])
        add(f"{net} strip Via2, one", "Via2", "-", paths * busiest["via2"], share * busiest["Via2"], VIA_LIMIT[2])
        width = geometry.x1 - geometry.x0
        add(f"{net} plate", "Metal3", round(width, 2), 1, 1.0, line_limit(3, width))
        for name, (value, count, level) in parts[net]["worst"].items():
            if name == "feed":
                add(f"{net} feed at the {geometry.pins[net][0][1] and ('d2' if net == 'drain' else 'vss')} pin",
                    METAL_NAMES[level], round(count, 2), 1, 1.0, line_limit(level, count))
            elif name in VIA_NAMES.values():
                add(f"{net} bus {name}, one", name, "-", count, value, VIA_LIMIT[level])
            else:
                add(f"{net} bus", name, round(count, 2), 1, value, line_limit(level, count))
    return rows


def report(geometry, parts, table):
    mean, worst = table[:, 0] + table[:, 1], (table[:, 0] + table[:, 1]).max()
    drain_mean, source_mean = table[:, 0].mean(), table[:, 1].mean()
    for net in ("drain", "source"):
        layers = ", ".join(f"{METAL_NAMES[level]} {high - low:.1f} um" for level, (low, high) in parts[net]["layers"].items())
        pins = ", ".join(f"{METAL_NAMES[level]} at x {box[0][0] - geometry.x0:.1f} to {box[1][0] - geometry.x0:.1f} um"
                         for level, box in geometry.pins[net])
        print(f"{net} bus: {geometry.x1 - geometry.x0:.1f} um long, {layers}; pin {pins}")
    print(f"drain straps {drain_mean * 1e3:.1f} mohm, source straps {source_mean * 1e3:.1f} mohm, "
          f"of which the buses {table[:, 2].mean() * 1e3:.1f} and {table[:, 3].mean() * 1e3:.1f} mohm")
    print(f"strap_series_ohm = {mean.mean():.4f}")
    print(f"strap_worst_finger_ohm = {worst:.4f}")
    return float(mean.mean())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Series resistance and current density of M2's straps as drawn.")
    parser.add_argument("--currents", action="store_true",
                        help="run the power bench for M2's drain current and check the current density")
    parser.add_argument("--corner", default="ff_cold")
    parser.add_argument("--vdd", type=float, default=1.98)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--out", help="Markdown file for the current-density table")
    parser.add_argument("--drain-current", metavar="RUN", help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    if args.drain_current:
        print(*drain_current(Path(args.drain_current)))
        return 0

    # drawn geometry and its resistance
    print("drawing the core")
    geometry = Geometry()
    parts, table = resistance(geometry)
    report(geometry, parts, table)
    if not args.currents:
        return 0

    # drain current and the current-density table
    currents = run_currents(args.corner, args.vdd, args.jobs)
    rows = density_rows(geometry, parts, currents)
    lines = [f"M2 straps at {args.corner}, {args.vdd} V, against the process specification's maximum current "
             "densities (11 years at 105 C); the same figure is held against the RMS current.", "",
             "| Strap | Layer | Width (um) | Parallel paths | Drive | DC (mA) | RMS (mA) | Limit (mA) | DC margin | RMS margin |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    failed = False
    for name, layer, width, paths, label, dc, rms, limit in rows:
        failed |= rms > limit
        lines.append(f"| {name} | {layer} | {width} | {paths} | {label} | {dc:.3f} | {rms:.3f} | {limit:.2f} | "
                     f"{limit / dc:.2f} | {limit / rms:.2f} |")
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.out:
        Path(args.out).write_text(f"<!-- Generated by tools/strap_check.py -->\n\n{text}")
        print(f"wrote {args.out}")
    if failed:
        print("strap_check: a strap is over the kit's current density", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
