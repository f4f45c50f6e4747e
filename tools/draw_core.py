# Core layout

import argparse
import os
import shutil
import sys
import tempfile

import gdstk

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
import klayout.db as kdb  # noqa: E402

sys.modules["pya"] = kdb
# The kit's PCell loader writes each preprocessed module to a fixed name in the
# temporary folder and removes it after loading, so two layouts drawn at once
# (the two drawn faults of the core sign-off) race on the same file; each run
# loads through a folder of its own.
_KIT_TMP = tempfile.mkdtemp(prefix="draw_core_")
tempfile.tempdir = _KIT_TMP
try:
    import sg13g2_pycell_lib  # noqa: E402,F401
finally:
    tempfile.tempdir = None
    shutil.rmtree(_KIT_TMP, ignore_errors=True)

ACTIV, GATPOLY, CONT, METAL1 = (1, 0), (5, 0), (6, 0), (8, 0)
NWELL, THICKOX, PSD = (31, 0), (44, 0), (14, 0)
METALS = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
VIAS = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}
PINS = {level: (layer, 2) for level, (layer, _) in METALS.items()}

# via size, pitch, lower and upper enclosure
VIA_RULES = {1: (0.19, 0.48, 0.05, 0.05), 2: (0.19, 0.48, 0.05, 0.05), 3: (0.19, 0.48, 0.05, 0.05),
             4: (0.19, 0.48, 0.05, 0.05), 5: (0.42, 0.84, 0.1, 0.42), 6: (0.9, 1.96, 0.5, 0.5)}
WIDTH = {1: 0.16, 2: 0.2, 3: 0.2, 4: 0.2, 5: 0.2, 6: 1.64, 7: 2.0}
TRACK = 0.3
RESISTORS = ("rppd", "rhigh")
TRACK_PITCH = 0.7


def snap(value):
    return round(round(value, 6) * 200) / 200


class Drawing:
    def __init__(self, name):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell(name)
        self.scratch = kdb.Layout()
        self.scratch.dbu = 0.001
        self.devices = {}

    # PCell copies
    def device(self, kind, **params):
        key = (kind,) + tuple(sorted(params.items()))
        if key in self.devices:
            return self.devices[key]
        pcell = self.scratch.create_cell(kind, "SG13_dev", params)
        cell = self.library.new_cell(f"{kind}_{len(self.devices)}")
        for index in self.scratch.layer_indexes():
            info = self.scratch.get_info(index)
            shapes = pcell.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                transform = shapes.trans()
                if shape.is_text():
                    text = shape.text.transformed(transform)
                    cell.add(gdstk.Label(text.string, (text.x * 0.001, text.y * 0.001),
                                         layer=info.layer, texttype=info.datatype))
                elif shape.is_box() or shape.is_polygon() or shape.is_path():
                    polygon = shape.polygon.transformed(transform)
                    points = [(point.x * 0.001, point.y * 0.001) for point in polygon.each_point_hull()]
                    cell.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
                shapes.next()
        info = Device(cell)
        self.devices[key] = info
        return info

    def place(self, device, x, y, target=None):
        (target or self.top).add(gdstk.Reference(device.cell, (x, y)))

    # wires and vias
    def box(self, layer, x0, y0, x1, y1, target=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        (target or self.top).add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def metal(self, level, x0, y0, x1, y1, target=None):
        self.box(METALS[level], x0, y0, x1, y1, target)

    def vias(self, level, x0, y0, x1, y1, target=None, pitch=None):
        size, rule_pitch, lower, upper = VIA_RULES[level]
        pitch = pitch or rule_pitch
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        inset = max(lower, upper)
        columns = max(1, int((x1 - x0 - 2 * inset - size) / pitch + 1e-9) + 1)
        rows = max(1, int((y1 - y0 - 2 * inset - size) / pitch + 1e-9) + 1)
        left = (x0 + x1) / 2 - ((columns - 1) * pitch + size) / 2
        bottom = (y0 + y1) / 2 - ((rows - 1) * pitch + size) / 2
        for column in range(columns):
            for row in range(rows):
                vx, vy = snap(left + column * pitch), snap(bottom + row * pitch)
                self.box(VIAS[level], vx, vy, vx + size, vy + size, target)

    def stack(self, low, high, x0, y0, x1, y1, target=None):
        for level in range(low, high + 1):
            grow = max(0.0, (WIDTH[level] - min(abs(x1 - x0), abs(y1 - y0))) / 2)
            self.metal(level, min(x0, x1) - grow, min(y0, y1) - grow, max(x0, x1) + grow, max(y0, y1) + grow, target)
            if level < high:
                self.vias(level, x0, y0, x1, y1, target)

    def label(self, level, net, x0, y0, x1, y1):
        self.box(PINS[level], x0, y0, x1, y1)
        self.top.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=PINS[level][0], texttype=PINS[level][1]))


class Device:
    """Geometry of one PCell: active box, source and drain strips, gate fingers."""

    def __init__(self, cell):
        self.cell = cell
        polygons = cell.get_polygons()
        actives = [p.bounding_box() for p in polygons if (p.layer, p.datatype) == ACTIV]
        self.active = max(actives, key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1])) if actives else None
        self.bbox = cell.bounding_box()
        if self.active:
            (ax0, ay0), (ax1, ay1) = self.active
            self.height = ay1 - ay0
            strips = [p.bounding_box() for p in polygons if (p.layer, p.datatype) == METAL1]
            self.strips = sorted({round((b[0][0] + b[1][0]) / 2, 4) for b in strips
                                  if abs((b[1][1] - b[0][1]) - self.height) < 1e-6})
            gates = [p.bounding_box() for p in polygons if (p.layer, p.datatype) == GATPOLY]
            self.gates = sorted({(round(b[0][0], 4), round(b[1][0], 4)) for b in gates
                                 if b[1][1] - b[0][1] > self.height})


class Unit:
    def __init__(self, kind, nets, gate=None, w=None, l=None, ng=1):
        self.kind, self.nets, self.gate = kind, nets, gate
        self.params = {"w": w, "l": l, "ng": ng} if w else {"w": "1u", "l": "1u"}
        if kind in RESISTORS:
            self.params = {"w": w, "l": l, "b": 0}


class Row:
    """Devices side by side on one baseline, strips lifted to M2 tracks above and gates to M2 tracks below."""

    def __init__(self, drawing, x, y, units, above, below, gap=1.0, lift=0.8):
        self.drawing, self.y = drawing, y
        self.placed = []
        cursor = x
        for unit in units:
            device = drawing.device(unit.kind, **unit.params)
            if unit.kind in RESISTORS:
                # lay the body along the row, ends to left and right
                length = float(unit.params["l"].rstrip("u"))
                origin = cursor + length + 0.61
                drawing.top.add(gdstk.Reference(device.cell, (origin, y), rotation=1.5707963267948966))
                self.placed.append((unit, device, origin))
                cursor = origin + 0.61 + gap
                continue
            origin = cursor - device.active[0][0]
            drawing.place(device, origin, y)
            self.placed.append((unit, device, origin))
            cursor = origin + device.active[1][0] + gap
        self.x0, self.x1 = x, cursor - gap
        self.height = max(device.height if unit.kind not in RESISTORS else float(unit.params["w"].rstrip("u"))
                          for unit, device, _ in self.placed)
        first_above = y + self.height + lift
        self.above = {net: first_above + index * TRACK_PITCH for index, net in enumerate(above)}
        self.below = {net: y - 1.6 - index * TRACK_PITCH for index, net in enumerate(below)}
        self.top = first_above + (len(above) - 1) * TRACK_PITCH + TRACK / 2
        self.bottom = y - 1.6 - (len(below) - 1) * TRACK_PITCH - TRACK / 2 if below else y - 0.8

        for unit, device, origin in self.placed:
            if unit.kind in RESISTORS:
                width, length = float(unit.params["w"].rstrip("u")), float(unit.params["l"].rstrip("u"))
                self.lift(origin + 0.28, y + width, unit.nets[0])
                self.lift(origin - length - 0.28, y + width, unit.nets[1])
                continue
            if unit.kind in ("ptap1", "ntap1"):
                self.lift(origin + 0.5, y + 0.9, unit.nets[0])
                continue
            for strip, net in zip(device.strips, unit.nets):
                self.lift(origin + strip, y + device.height, net)
            self.gate(device, origin, unit.gate)

        # one thick-oxide marker and, for pMOS, one well over the whole row
        if any(unit.kind.endswith("HV") for unit in units):
            drawing.box(THICKOX, self.x0 - 0.3, y - 1.0, self.x1 + 0.3, y + self.height + 0.55)
        if any(unit.kind.startswith("pmos") for unit in units):
            drawing.box(NWELL, self.x0 - 0.65, y - 1.0, self.x1 + 0.65, y + self.height + 0.65)

        # tracks over the whole row
        for net, track in list(self.above.items()) + list(self.below.items()):
            drawing.metal(2, self.x0 - 0.5, track - TRACK / 2, self.x1 + 0.5, track + TRACK / 2)

    def lift(self, x, start, net):
        track = self.above[net]
        draw = self.drawing
        draw.metal(1, x - 0.08, start - 0.2, x + 0.08, track)
        draw.metal(1, x - 0.15, track - 0.15, x + 0.15, track + 0.15)
        draw.vias(1, x - 0.15, track - 0.15, x + 0.15, track + 0.15)

    def gate(self, device, origin, net):
        draw, y = self.drawing, self.y
        left, right = origin + device.gates[0][0], origin + device.gates[-1][1]
        draw.box(GATPOLY, left, y - 0.78, right, y - 0.18)
        for gate_left, gate_right in device.gates:
            middle = origin + (gate_left + gate_right) / 2
            draw.box(CONT, middle - 0.08, y - 0.56, middle + 0.08, y - 0.40)
            draw.metal(1, middle - 0.15, y - 0.63, middle + 0.15, y - 0.33)
        draw.metal(1, left + 0.075, y - 0.63, right - 0.075, y - 0.33)
        track = self.below[net]
        x = origin + (device.gates[0][0] + device.gates[0][1]) / 2
        draw.metal(1, x - 0.08, y - 0.5, x + 0.08, track)
        draw.metal(1, x - 0.15, track - 0.15, x + 0.15, track + 0.15)
        draw.vias(1, x - 0.15, track - 0.15, x + 0.15, track + 0.15)


def column(drawing, x, net, rows, level=3, upper=()):
    """One vertical wire on Metal3 joining the M2 tracks of a net in the rows given (only the upper tracks of rows in upper)."""
    tracks = []
    for row in rows:
        groups = (row.above,) if row in upper else (row.above, row.below)
        for group in groups:
            if net in group:
                track = group[net]
                tracks.append(track)
                near = row.x1 + 0.2 if x > row.x1 else row.x0 - 0.2
                drawing.metal(2, near, track - TRACK / 2, x + TRACK / 2 if x > row.x1 else x - TRACK / 2, track + TRACK / 2)
                drawing.vias(2, x - TRACK / 2, track - TRACK / 2, x + TRACK / 2, track + TRACK / 2)
    low, high = min(tracks), max(max(tracks), min(tracks) + 0.5)
    drawing.metal(level, x - TRACK / 2, low - TRACK / 2, x + TRACK / 2, high + TRACK / 2)
    return low, high


def below_depth(tracks):
    return 1.6 + (tracks - 1) * TRACK_PITCH + TRACK / 2


def pmos_unit(nets, gate):
    return Unit("pmosHV", nets, gate, "4u", "1u", 1)


def draw_bias(drawing, x, y):
    """Mirror rows and reference resistors of the bias generator."""
    # reference pair, interleaved and mirrored, with taps every few units
    ptap, ntap = Unit("ptap1", ["vss"]), Unit("ntap1", ["vdd"])
    dummy_n = Unit("nmosHV", ["vss", "vss", "vss"], "vss", "8u", "2u", 2)
    pair = [Unit("nmosHV", ["vss", net, "vss"], "iref", "8u", "2u", 2) for net in ["iref", "vbp", "iref", "vbp", "iref", "vbp", "iref"]]
    half = [ptap, dummy_n] + pair[:3] + [ptap] + pair[3:] + [ptap]
    reference = half + half[::-1][1:]
    replicas = [Unit("nmosHV", ["vss", "vg1"], "vg1", "12u", "0.45u", 1),
                Unit("nmosHV", ["sdb" if index % 2 == 0 else "vdb" for index in range(9)], "vdb", "80u", "0.45u", 8), ptap,
                Unit("nmosHV", ["vss" if index % 2 == 0 else "vt" for index in range(5)], "vt", "40u", "1u", 4)]
    inverters_n = [Unit("nmosHV", ["vss", f"trimb{bit}"], f"trim{bit}", "1u", "0.45u", 1) for bit in range(3)]
    bottom = Row(drawing, x, y, reference + replicas + inverters_n + [ptap],
                 ["vss", "iref", "vbp", "vg1", "vdb", "sdb", "vt", "trimb0", "trimb1", "trimb2"],
                 ["iref", "vss", "vg1", "vdb", "vt", "trim0", "trim1", "trim2"])

    # replica group, mirrored about its middle unit so each device shares one centroid
    drains = ["vdb", "vg2", "leg2", "vg2", "vbp", "vg2", "leg1", "vg2", "vbp", "vg2", "leg2", "vg2", "vg2", "vsnk"]
    dummy_p = pmos_unit(["vdd", "vdd"], "vdd")
    half = [ntap, dummy_p] + [pmos_unit(["vdd", net], "vbp") for net in drains[:8]] + [ntap]
    half += [pmos_unit(["vdd", net], "vbp") for net in drains[8:]]
    mirror = half + [pmos_unit(["vdd", "leg0"], "vbp")] + half[::-1]

    # driver replica in two halves so that every finger lies near a tap
    driver = [Unit("pmosHV", ["vdd" if index % 2 == 0 else "vg1" for index in range(16)], "vbp", "60u", "1u", 15), ntap,
              Unit("pmosHV", ["vdd" if index % 2 == 0 else "vg1" for index in range(16)], "vbp", "60u", "1u", 15), ntap]
    switches = [Unit("pmosHV", ["vg2", "leg0"], "trimb0", "5u", "0.45u", 1),
                Unit("pmosHV", ["vg2", "leg1"], "trimb1", "10u", "0.45u", 1),
                Unit("pmosHV", ["vg2", "leg2", "vg2"], "trimb2", "20u", "0.45u", 2)]
    inverters_p = [Unit("pmosHV", ["vdd", f"trimb{bit}"], f"trim{bit}", "1u", "0.45u", 1) for bit in range(3)]
    top = Row(drawing, x, bottom.top + 0.6 + below_depth(8), mirror + driver + switches + inverters_p + [ntap],
              ["vdd", "vbp", "vg2", "leg0", "leg1", "leg2", "vdb", "vsnk", "vg1", "trimb0", "trimb1", "trimb2"],
              ["vbp", "vdd", "trimb0", "trimb1", "trimb2", "trim0", "trim1", "trim2"])

    # reference resistors, ends lifted to their own tracks
    resistors = Row(drawing, x, top.top + 1.0, [Unit("rppd", ["sdb", "vss"], w="1u", l="72u"),
                                                 Unit("rppd", ["vsnk", "vt"], w="1u", l="35u")],
                    ["sdb", "vss", "vsnk", "vt"], [])
    return top, bottom, resistors


def draw_replicas(drawing, x, y):
    """M2R and the I_q/500 chain, unit fingers of M2 between dummies."""
    finger = {"w": "10u", "l": "0.45u", "ng": 1}
    dummy = Unit("nmosHV", ["vss", "vss"], "vss", **finger)
    chain = [("iqleg", "q1"), ("q1", "q2"), ("q2", "q3"), ("q2", "q3"), ("q3", "vss"), ("q3", "vss"), ("q3", "vss")]
    units = [Unit("ptap1", ["vss"]), dummy, Unit("nmosHV", ["vg2", "vss"], "vg2", **finger)]
    units += [Unit("nmosHV", list(nets), "vg2", **finger) for nets in chain] + [dummy, Unit("ptap1", ["vss"])]
    return Row(drawing, x, y, units, ["vss", "vg2", "iqleg", "q1", "q2", "q3"], ["vg2", "vss"])


def drop(drawing, x, y, high, low=3, size=1.7):
    """Via stack from a top-metal or Metal5 plate down to a lower metal."""
    drawing.stack(low, high, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


class MimRow:
    """Four MIM units in a row, A B B A: the outer pair joined by a U on each plate, the inner pair bridged."""

    def __init__(self, drawing, x, y, side, gap=2.4):
        self.drawing = drawing
        device = drawing.device("cmim", w=f"{side}u", l=f"{side}u")
        self.boxes = []
        for index in range(4):
            left = x + index * (side + gap)
            drawing.place(device, left, y)
            self.boxes.append((left, y, left + side, y + side))
        self.y, self.side = y, side
        self.x0, self.x1 = x, x + 4 * side + 3 * gap
        plate = [p.bounding_box() for p in device.cell.get_polygons() if (p.layer, p.datatype) == METALS[6]][0]
        low, high = round(plate[0][0], 3), round(plate[1][0], 3)
        self.inner = (self.boxes[1][0] + high, self.boxes[2][0] + low)

        # outer tops joined over the row, inner tops bridged over their whole height
        self.top_bus = y + side + 2.0
        for left, _, right, _ in (self.boxes[0], self.boxes[3]):
            drawing.metal(6, left + low, y + side - 2.0, left + high, self.top_bus + 2.0)
        drawing.metal(6, self.x0 + low, self.top_bus, self.boxes[3][0] + high, self.top_bus + 2.0)
        drawing.metal(6, self.inner[0], y + low, self.inner[1], y + high)

    def shared_bottoms(self):
        """One bottom plate under all four."""
        self.drawing.metal(5, self.x0 - 0.6, self.y - 0.6, self.x1 + 0.6, self.y + self.side + 0.6)

    def split_bottoms(self):
        """Outer bottoms joined by a U under the row, inner bottoms bridged."""
        draw, y, side = self.drawing, self.y, self.side
        self.bottom_bus = y - 3.0
        for left, _, right, _ in (self.boxes[0], self.boxes[3]):
            draw.metal(5, left - 0.6, self.bottom_bus - 1.0, right + 0.6, y)
        draw.metal(5, self.x0 - 0.6, self.bottom_bus - 1.0, self.x1 + 0.6, self.bottom_bus + 1.0)
        draw.metal(5, self.boxes[1][0] - 0.6, y - 0.6, self.boxes[2][2] + 0.6, y + side + 0.6)

    def inner_top_exit(self, to_y):
        """Inner top net led down (or up) on TopMetal1 from the bridge; returns its middle x."""
        self.drawing.metal(6, self.inner[0], to_y, self.inner[1], self.y + self.side / 2)
        return (self.inner[0] + self.inner[1]) / 2

    def inner_top_exit_up(self, to_y):
        """Inner top net led up on TopMetal2 over the outer pair's bus; returns the end of that strip."""
        draw, top = self.drawing, self.y + self.side
        draw.vias(6, self.inner[0], top - 4.0, self.inner[1], top - 1.0)
        draw.metal(7, self.inner[0], top - 4.0, self.inner[1], to_y)
        return self.inner[0], to_y - 2.0, self.inner[1], to_y

    def inner_bottom_exit(self, to_y):
        """Inner bottom net led up on Metal5 from the bridge; returns its middle x."""
        self.drawing.metal(5, self.boxes[1][0] - 0.6, self.y + self.side / 2, self.boxes[2][2] + 0.6, to_y)
        return (self.boxes[1][2] + self.boxes[2][0]) / 2


class OutputStage:
    """M2 as cells of ten 10 um fingers: gate bus below, source plate down to its bus, drain plate up to its bus."""

    CELLS = 15
    GAP = 1.0
    # strip widths by metal level, and the via pitch along a strip
    # Metal2 is as wide as Mn.e's 0.24 um spacing allows on the 0.83 um finger pitch, and the vias
    # along a strip sit 0.23 um apart against Vn.b's 0.22 um.
    STRIP = {1: 0.21, 2: 0.58}
    STRIP_VIA_PITCH = 0.42
    # TM2.bR: two TopMetal2 lines, one wider than 5 um, side by side over more than 50 um
    TM2_BUS_SPACE = 5.0

    def __init__(self, drawing, x, y):
        self.drawing = drawing
        device = drawing.device("nmosHV", w="100u", l="0.45u", ng=10)
        width, height = device.active[1][0], device.height
        pitch = width + self.GAP
        self.x0, self.x1 = x, x + self.CELLS * pitch - self.GAP
        draw = drawing

        for index in range(self.CELLS):
            left = x + index * pitch
            draw.place(device, left, y)

            # gate strap on poly, contacts on every finger
            gates = [(left + a, left + b) for a, b in device.gates]
            draw.box(GATPOLY, gates[0][0], y - 0.78, gates[-1][1], y - 0.18)
            for gate_left, gate_right in gates:
                middle = (gate_left + gate_right) / 2
                draw.box(CONT, middle - 0.08, y - 0.56, middle + 0.08, y - 0.40)

            # strips lifted to Metal2, sources to the lower half of Metal3, drains to the upper half
            half1, half2, spacing = self.STRIP[1] / 2, self.STRIP[2] / 2, self.STRIP_VIA_PITCH
            for number, strip in enumerate(device.strips):
                middle = left + strip
                draw.metal(1, middle - half1, y, middle + half1, y + height)
                draw.metal(2, middle - half2, y, middle + half2, y + height)
                draw.vias(1, middle - half1, y, middle + half1, y + height, pitch=spacing)
                if number % 2 == 0:
                    draw.vias(2, middle - half2, y, middle + half2, y + height / 2 - 0.4, pitch=spacing)
                else:
                    draw.vias(2, middle - half2, y + height / 2 + 0.4, middle + half2, y + height, pitch=spacing)

        # gate bus on Metal1 and Metal2 under the row
        self.gate_bus = (y - 2.8, y - 0.33)
        draw.metal(1, self.x0, self.gate_bus[0], self.x1, self.gate_bus[1])
        draw.metal(2, self.x0, self.gate_bus[0], self.x1, y - 1.0)
        draw.vias(1, self.x0, self.gate_bus[0], self.x1, y - 1.0)

        # source plate down over the gate bus, stacked to TopMetal1 over all of it, taps under it
        # Metal4 to TopMetal1 stop 1.4 um from the split between the Metal3 plates. Both TopMetal2 buses
        # are wider than 5 um and run side by side for the whole row, so TM2.bR asks 5.0 um between
        # them. The source bus's TopMetal2 keeps its width but sits lower, 5.0 um from the drain
        # bus's, over TopMetal1 carried down to meet it, in free space above the cell's lower edge.
        self.source_bus = (y - 10.0, y + height / 2 - 1.4)
        self.drain_bus = (y + height / 2 + 1.4, y + height + 7.0)
        lower = self.TM2_BUS_SPACE - (self.drain_bus[0] - self.source_bus[1])
        self.source_top = (self.source_bus[0] - lower, self.source_bus[1] - lower)
        draw.metal(3, self.x0, self.source_bus[0], self.x1, y + height / 2 - 0.4)
        draw.stack(3, 6, self.x0, self.source_bus[0], self.x1, self.source_bus[1])
        draw.stack(6, 7, self.x0, self.source_top[0], self.x1, self.source_top[1])
        tap = drawing.device("ptap1", w=f"{self.x1 - self.x0:.2f}u", l="1u")
        draw.place(tap, self.x0, y - 7.5)
        draw.stack(1, 3, self.x0 + 0.1, y - 7.5 + 0.1, self.x1 - 0.1, y - 6.5 - 0.1)

        # drain plate up to its bus, stacked to TopMetal2 from the plates' split
        draw.metal(3, self.x0, y + height / 2 + 0.4, self.x1, self.drain_bus[1])
        draw.stack(3, 7, self.x0, self.drain_bus[0], self.x1, self.drain_bus[1])

        # one thick-oxide marker over the row
        draw.box(THICKOX, self.x0 - 0.3, y - 1.0, self.x1 + 0.3, y + height + 0.55)
        self.y, self.height = y, height


def draw_detector_devices(drawing, x, y):
    """Followers and sinks interdigitated between dummies, then the gate feeds and output resistors."""
    ptap = Unit("ptap1", ["vss"])
    follower = {"w": "20u", "l": "0.45u", "ng": 2}
    sink = {"w": "24u", "l": "1u", "ng": 6}
    md, mr = Unit("nmosHV", ["vdd", "sd", "vdd"], "gd", **follower), Unit("nmosHV", ["vdd", "sr", "vdd"], "gr", **follower)
    sd = Unit("nmosHV", ["vss", "sd"] * 3 + ["vss"], "vsnk", **sink)
    sr = Unit("nmosHV", ["vss", "sr"] * 3 + ["vss"], "vsnk", **sink)
    dummy_f, dummy_s = Unit("nmosHV", ["vss"] * 3, "vss", **follower), Unit("nmosHV", ["vss"] * 7, "vss", **sink)
    # a tap after every second sink, which is six fingers long, to keep within LU.b
    units = [ptap, dummy_f, md, mr, mr, md, ptap, mr, md, md, mr, dummy_f, ptap,
             dummy_s, sd, sr, ptap, sr, sd, ptap, sr, sd, ptap, sd, sr, dummy_s, ptap]
    devices = Row(drawing, x, y, units, ["vdd", "sd", "sr", "vss"], ["gd", "vss", "gr", "vsnk"])
    feeds = Row(drawing, x, devices.top + 1.0,
                [Unit("rhigh", ["vdb", "gd"], w="0.5u", l="4.5u"), Unit("rhigh", ["vdb", "gr"], w="0.5u", l="4.5u"),
                 Unit("rppd", ["sd", "det"], w="4u", l="1.5u"), Unit("rppd", ["sr", "dref"], w="4u", l="1.5u")],
                ["gd", "vdb", "gr", "dref", "sr", "sd", "det"], [])
    return devices, feeds


def connect(drawing, column_x, x, y, high):
    """Drop a plate net to Metal3 at (x, y) and run it on Metal4 to its column."""
    drop(drawing, x, y, high)
    drawing.metal(4, min(x, column_x) - TRACK / 2, y - TRACK / 2, max(x, column_x) + TRACK / 2, y + TRACK / 2)
    drawing.vias(3, column_x - TRACK / 2, y - TRACK / 2, column_x + TRACK / 2, y + TRACK / 2)
    return y


def draw_detector(drawing, x, y):
    """Detector devices, its MIM rows and the columns that join them; returns the rows and the column x by net."""
    devices, feeds = draw_detector_devices(drawing, x, y)
    rows = [devices, feeds]
    right = max(row.x1 for row in rows) + 1.5
    # the replica gate gr runs only beside quiet nets, away from gd, sd and RFOUT
    nets = ["vdd", "gd", "vss", "gr", "vdb", "sd", "vsnk", "sr", "det", "dref"]
    columns = {net: right + index * TRACK_PITCH for index, net in enumerate(nets)}
    reach = {}

    # attenuator: A B B A of the series and shunt units, the replica's series units outside
    shunt = MimRow(drawing, x, feeds.top + 6.0, 7.055)
    shunt.shared_bottoms()
    series = MimRow(drawing, x, shunt.top_bus + 12.0, 11.3)
    series.split_bottoms()
    rfout = series.inner_top_exit_up(series.top_bus + 4.0)
    hold = MimRow(drawing, x, series.top_bus + 13.0, 25.795)
    hold.shared_bottoms()

    # plate nets down to the columns
    reach["gr"] = [connect(drawing, columns["gr"], shunt.inner_top_exit(shunt.y - 3.4), shunt.y - 2.6, 6)]
    reach["gd"] = [connect(drawing, columns["gd"], shunt.x0 + 1.2, shunt.top_bus + 1.0, 6)]
    reach["vss"] = [connect(drawing, columns["vss"], shunt.x1 + 1.2, shunt.y + 1.0, 5)]
    reach["gr"].append(connect(drawing, columns["gr"], series.x0 - 1.0, series.bottom_bus, 5))
    middle = series.inner_bottom_exit(series.top_bus + 7.5)
    reach["gd"].append(connect(drawing, columns["gd"], middle, series.top_bus + 6.7, 5))
    reach["vss"].append(connect(drawing, columns["vss"], series.x0 + 1.2, series.top_bus + 1.0, 6))
    reach["sr"] = [connect(drawing, columns["sr"], hold.inner_top_exit(hold.y - 3.4), hold.y - 2.6, 6)]
    reach["sd"] = [connect(drawing, columns["sd"], hold.x0 + 1.2, hold.top_bus + 1.0, 6)]
    reach["vss"].append(connect(drawing, columns["vss"], hold.x1 + 1.2, hold.y + 1.0, 5))
    return rows, columns, reach, rfout


PORTS = ["d2", "g2", "vg2", "vg1", "iqleg", "rfout", "det", "dref", "vdd", "vss", "iref", "trim2", "trim1", "trim0"]
SPINE = ["vdd", "vss", "vg2", "iqleg", "vg1", "iref", "trim0", "trim1", "trim2", "vdb", "vsnk",
         "vbp", "trimb0", "trimb1", "trimb2", "sdb", "vt"]


def draw_core(drawing):
    # output stage with its replicas beside it, their gate and source tracks joined at the left
    base = 11.0
    replicas = draw_replicas(drawing, 0.0, base)
    stage = OutputStage(drawing, replicas.x1 + 2.0, base)
    drawing.stage = stage
    for index, net in enumerate(("vss", "vg2")):
        column(drawing, replicas.x0 - 1.0 - index * TRACK_PITCH, net, [replicas])

    # bias generator over the output stage, detector to the right of the spine
    top, bottom, resistors = draw_bias(drawing, 0.0, stage.drain_bus[1] + 1.0 + below_depth(8))
    spine = max(top.x1, bottom.x1, resistors.x1, stage.x1) + 1.5
    spine_x = {net: spine + index * TRACK_PITCH for index, net in enumerate(SPINE)}
    detector_rows, columns, reach, rfout = draw_detector(drawing, spine_x[SPINE[-1]] + 3.0, base - 9.0)

    # spine joins the bias rows, the replica row's upper tracks and the detector rows
    spans = {}
    for net in SPINE:
        rows = [top, bottom, resistors, replicas] + detector_rows
        spans[net] = column(drawing, spine_x[net], net, rows, upper=(replicas,))


    # source bus to the spine on Metal4
    ground = spine_x["vss"]
    middle = sum(stage.source_bus) / 2
    drawing.metal(4, stage.x1 - 1.0, middle - 1.0, ground + TRACK / 2, middle + 1.0)
    drawing.vias(3, ground - TRACK / 2, middle - 1.0, ground + TRACK / 2, middle + 1.0)
    drawing.metal(3, ground - TRACK / 2, middle - 1.0, ground + TRACK / 2, spans["vss"][0])

    # detector columns join its rows and plate nets
    tops = {}
    for net, x in columns.items():
        low, high = column(drawing, x, net, detector_rows)
        points = reach.get(net, [])
        tops[net] = max([high] + points)
        drawing.metal(3, x - TRACK / 2, min([low] + points) - TRACK / 2, x + TRACK / 2, tops[net] + TRACK / 2)

    # port labels
    drawing.label(7, "d2", stage.x1 - 3.0, stage.drain_bus[0], stage.x1 - 1.0, stage.drain_bus[1])
    drawing.label(2, "g2", stage.x1 - 3.0, base - 2.8, stage.x1 - 1.0, base - 1.0)
    drawing.label(7, "vss", stage.x0 + 1.0, stage.source_top[0], stage.x0 + 3.0, stage.source_top[1])
    # The source bus is tapped at both ends, as the strap resistance assumes.
    drawing.label(7, "vss", stage.x1 - 3.0, stage.source_top[0], stage.x1 - 1.0, stage.source_top[1])
    drawing.label(7, "rfout", *rfout)
    ends = {net: (columns[net], tops[net]) for net in ("det", "dref")}
    ends.update((net, (spine_x[net], spans[net][1]))
                for net in ("vdd", "vg2", "iqleg", "vg1", "iref", "trim0", "trim1", "trim2"))
    for net, (x, high) in ends.items():
        drawing.label(3, net, x - TRACK / 2, high - 0.5, x + TRACK / 2, high + TRACK / 2)


def main():
    parser = argparse.ArgumentParser(description="Draw the core (output stage, bias generator, detector) to GDS.")
    parser.add_argument("--out", default="build/gds/core.gds")
    args = parser.parse_args()

    # place and wire every block
    print("drawing the core")
    drawing = Drawing("core")
    draw_core(drawing)

    # write the layout
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    drawing.library.write_gds(args.out)
    (x0, y0), (x1, y1) = drawing.top.bounding_box()
    print(f"wrote {args.out}, {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
