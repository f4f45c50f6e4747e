# Datasheet plots and tables

import argparse
import hashlib
import io
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from PIL import Image  # noqa: E402
from PIL.PngImagePlugin import PngInfo  # noqa: E402

from telmar import detector, detector_bench, sparam  # noqa: E402
from telmar.rawfile import RawFileError, load  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ss_hot_bcs", "ff_cold")
COLOURS = dict(zip(CORNERS, ("black", "tab:blue", "tab:cyan", "tab:purple", "tab:red")))
SUPPLIES = (1.62, 1.8, 1.98)
F0 = 1747.5e6
BAND = sparam.BAND
LOAD_OHMS = 50.0
FIGURE_INCHES = (6.0, 4.0)
FIGURE_DPI = 100
PALETTE = 64

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
POINTS_HEADER = ["pout_dbm", "reading_v", "error_db", "settle_db"]
CURVE_HEADER = ["pin_dbm", "pout_dbm", "gain_db", "phase_deg", "pae_pct"]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

NOMINAL_CODE = detector_bench.NOMINAL_CODE

MODEL_LIMIT_V = 3.0
RATING_V = 3.3
BVDSS_V = 5.3
STRESS_ROWS = (
    ("m1_stress_drain", "M1 drain", "VDS_MAX"),
    ("m1_stress_gate_drain", "M1 gate-to-drain", "VGD_MAX"),
    ("m2_stress_drain", "M2 drain", "VDS_MAX"),
    ("m2_stress_gate_drain", "M2 gate-to-drain", "VGD_MAX"),
)

# Optional parts a run may lack, named on the command line so that the tables say so
PARTS = {"model": "model bench results", "detector-points": "detector points (points.csv)"}
ABSENT = "not in this run"
PLOTS = ("s21.png", "s11_s22.png", "stability.png", "gain_corner.png", "power_sweep.png", "am_am_pm.png",
         "noise.png", "detector.png")
NOT_RUN = "not run here"


class DatasheetError(Exception):
    pass


# Run values

def parse_where(where):
    """Split a values.csv place such as 'ss_hot vdd=1.62' or 'tt sample 3' into its parts."""
    words = where.split()
    if not words or words[0] not in CORNERS:
        raise DatasheetError(f"unknown corner in {where!r} (corners: {', '.join(CORNERS)})")
    place = {"corner": words[0], "vdd": None, "sample": None}
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        key, equals, setting = word.partition("=")
        if word == "sample" and rest and rest[0].isdigit():
            place["sample"] = int(rest.pop(0))
        elif key == "vdd" and equals:
            try:
                place["vdd"] = float(setting)
            except ValueError:
                raise DatasheetError(f"garbled supply in {where!r}") from None
        elif key and equals and setting:
            place[key] = setting
        else:
            raise DatasheetError(f"cannot read {word!r} in {where!r}")
    return place


def read_values(path):
    """Every figure of a run's values.csv, by row name, as dicts of place, value and unit."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read the run's values ({error.strerror})") from None
    if not lines or lines[0].strip().split(",") != VALUES_HEADER:
        raise DatasheetError(f"{path}: the first line must be {','.join(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split(",")
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: expected {len(VALUES_HEADER)} fields in {line!r}")
        row, where, text, unit, netlist = (field.strip() for field in fields)
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: garbled value {text!r}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value {text!r} is not finite")
        try:
            place = parse_where(where)
        except DatasheetError as error:
            raise DatasheetError(f"{path}:{number}: {error}") from None
        values.setdefault(row, []).append(dict(place, where=where, value=value, unit=unit, netlist=netlist))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def entries(values, row, corner=None, vdd=None, settings=None):
    if row not in values:
        raise DatasheetError(f"row {row} is not in the run's values")
    found = values[row]
    if corner is not None:
        found = [entry for entry in found if entry["corner"] == corner]
    if vdd is not None:
        found = [entry for entry in found if entry["vdd"] is not None and abs(entry["vdd"] - vdd) < 1e-6]
    for key, wanted in (settings or {}).items():
        found = [entry for entry in found if same_setting(entry.get(key), wanted)]
    return found


def same_setting(text, wanted):
    """Whether a place's parameter, as values.csv writes it ('2.0'), is the wanted number."""
    if text is None:
        return False
    try:
        return abs(float(text) - wanted) < 1e-9
    except ValueError:
        raise DatasheetError(f"garbled parameter value {text!r}") from None


def worst(found, sense):
    """The entry with the lowest value ('min'), the highest ('max') or the largest magnitude ('abs')."""
    if not found:
        raise DatasheetError("no values to pick a worst from")
    keys = {"min": lambda entry: -entry["value"], "max": lambda entry: entry["value"],
            "abs": lambda entry: abs(entry["value"])}
    if sense not in keys:
        raise DatasheetError(f"unknown sense {sense!r}")
    return max(found, key=keys[sense])


def read_figures(path):
    """Figures printed as 'name = number' in a command bench's log."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read the bench's log ({error.strerror})") from None
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, number = match.groups()
        try:
            figures[name] = float(number)
        except ValueError:
            raise DatasheetError(f"{path}: garbled figure line {line.strip()!r}") from None
    return figures


def figure_of(figures, name, path):
    if name not in figures:
        raise DatasheetError(f"{path}: the log prints no figure {name}")
    return figures[name]


# CSV files of the benches

def read_csv(path, header, what):
    """Columns of a CSV file with '#' comment lines first and a header line of the given names."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read the {what} ({error.strerror})") from None
    body = [(number, line.strip()) for number, line in enumerate(lines, 1)
            if line.strip() and not line.lstrip().startswith("#")]
    if not body or body[0][1].split(",") != header:
        raise DatasheetError(f"{path}: the {what} must begin with the header {','.join(header)}")
    rows = []
    for number, line in body[1:]:
        fields = line.split(",")
        try:
            if len(fields) != len(header):
                raise ValueError
            row = [float(field) for field in fields]
            if not all(math.isfinite(value) for value in row):
                raise ValueError
        except ValueError:
            raise DatasheetError(f"{path}:{number}: garbled {what} line {line!r}") from None
        rows.append(row)
    if len(rows) < 2:
        raise DatasheetError(f"{path}: the {what} holds {len(rows)} points")
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(header)}


def read_points(path):
    return read_csv(path, POINTS_HEADER, "detector points")


def read_curve(path):
    curve = read_csv(path, CURVE_HEADER, "power curve")
    if np.any(np.diff(curve["pin_dbm"]) <= 0):
        raise DatasheetError(f"{path}: the input power must rise line by line")
    return curve


# Raw files and netlists

def read_network(folder):
    plot = load(Path(folder) / "sparam.raw", "sp")
    network = sparam.network_from_plot(plot)
    network.name = str(plot.path)
    return network


def gain_at(network, frequency=F0):
    if not network.f[0] <= frequency <= network.f[-1]:
        raise DatasheetError(f"{network.name}: the sweep does not hold {frequency / 1e6:g} MHz")
    return float(np.interp(frequency, network.f, 20 * np.log10(np.abs(network.s[:, 1, 0]))))


def read_noise(folder):
    """Output noise in dBm/Hz into the 50 ohm load, across the band and at the receive frequency."""
    spectra = []
    for name in ("noise_band.raw", "noise_receive.raw"):
        plot = load(Path(folder) / name, "noise")
        density = np.abs(plot["onoise_spectrum"])
        if np.any(density <= 0):
            raise DatasheetError(f"{plot.path}: the noise density is not positive")
        spectra.append((plot.scale.real, 10 * np.log10(density ** 2 / LOAD_OHMS / 1e-3)))
    return spectra


def netlist_of(folder):
    """'extracted core' when the run's cells hold the core as extracted, 'schematic' otherwise."""
    path = Path(folder) / "cells.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read the run's cells ({error.strerror})") from None
    if re.search(r"^\*\s*core, extracted", text, re.M):
        return "extracted core"
    return "schematic"


class Run:
    def __init__(self, folder, without=()):
        self.folder = Path(folder)
        self.spec = self.folder / "spec"
        if not self.spec.is_dir():
            raise DatasheetError(f"{self.folder}: no spec folder; is this a signoff run's output?")
        self.without = set(without)
        self.values = read_values(self.spec / "values.csv")

    def bench(self, name):
        path = self.spec / name
        if not path.is_dir():
            raise DatasheetError(f"{path}: the run holds no {name} bench")
        return path

    def point(self, bench, corner):
        path = self.bench(bench) / corner
        if not path.is_dir():
            raise DatasheetError(f"{path}: the run holds no {bench} run at {corner}")
        return path

    def netlist(self, bench):
        folders = sorted(path for path in self.bench(bench).iterdir() if path.is_dir())
        kinds = {netlist_of(folder) for folder in folders}
        if len(kinds) != 1:
            raise DatasheetError(f"{self.bench(bench)}: runs disagree on the netlist ({', '.join(sorted(kinds))})")
        return kinds.pop()

    def has(self, part):
        return part not in self.without

    def detector_folders(self, corner):
        folders = sorted(self.bench("detector").glob(f"{corner}_sample_*"),
                         key=lambda path: int(path.name.rsplit("_", 1)[1]))
        if not folders:
            raise DatasheetError(f"{self.bench('detector')}: no mismatch samples at {corner}")
        return folders

    def model_figures(self, corner):
        path = self.point("model", corner) / "command.log"
        return read_figures(path), path


# Specification rows

def read_config(path):
    """Every [[spec]] row of a configuration and the files it includes, by name."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read the configuration ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    rows = {}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows.update(read_config(ROOT / name if not Path(name).is_absolute() else name))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = ", ".join(parts) if parts else "reported"
    return text + (" (stretch)" if row.get("stretch") and parts else "")


def sense_of(row):
    if "min" in row and "max" in row:
        return "abs"
    return "min" if "min" in row else "max"


def row_corners(row):
    return row.get("corners", list(CORNERS))


def read_pending(path):
    """(key, reason) of every line of the pending list."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read the pending list ({error.strerror})") from None
    items = []
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}:{number}: a pending row needs a key and a reason")
        items.append((parts[0], parts[1].strip()))
    return items


def read_report(path):
    path = Path(path)
    try:
        report = json.loads(path.read_text())
        return {item["name"]: item for item in report["checks"]["spec"]["items"]}
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read the run's report ({error.strerror})") from None
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: garbled report ({error})") from None


# Characteristics table

class Line:
    """One line of the characteristics table: a figure at every corner, with its limit and its source."""

    def __init__(self, label, unit, decimals, limit, source, values):
        self.label, self.unit, self.decimals = label, unit, decimals
        self.limit, self.source, self.values = limit, source, values

    def markdown(self):
        cells = [value if isinstance(value, str) else f"{value:.{self.decimals}f}" for value in self.values]
        unit = f" ({self.unit})" if self.unit else ""
        return f"| {self.label}{unit} | {self.limit} | " + " | ".join(cells) + f" | {self.source} |"


def row_line(run, rows, name, label, unit, decimals, vdd=None, samples=False, source=None, part=None,
             settings=None):
    if name not in rows:
        raise DatasheetError(f"the configuration has no row {name}")
    row = rows[name]
    bench = row["figure"].split(".")[0]
    if part and not run.has(part):
        return Line(label, unit, decimals, limit_text(row), ABSENT, [ABSENT] * len(CORNERS))
    corners = row_corners(row)
    values, counts = [], set()
    for corner in CORNERS:
        if corner not in corners:
            values.append(NOT_RUN)
            continue
        found = entries(run.values, name, corner, vdd, settings)
        if not found:
            where = "".join(f" and {key} {value:g}" for key, value in (settings or {}).items())
            raise DatasheetError(f"row {name} has no value at {corner}{f' and {vdd:g} V' if vdd else ''}{where}")
        if not samples and len(found) > 1:
            raise DatasheetError(f"row {name} has {len(found)} values at {corner} where one was expected")
        counts.add(len(found))
        values.append(worst(found, sense_of(row))["value"])
    if samples:
        label += f", worst of {join([str(count) for count in sorted(counts)])} mismatch samples"
    return Line(label, unit, decimals, limit_text(row), source or f"{bench}, {run.netlist(bench)}", values)


def model_line(run, name, label, unit, decimals, source):
    if not run.has("model"):
        return Line(label, unit, decimals, "reported", ABSENT, [ABSENT] * len(CORNERS))
    values = []
    for corner in CORNERS:
        figures, path = run.model_figures(corner)
        values.append(figure_of(figures, name, path))
    return Line(label, unit, decimals, "reported", source, values)


def characteristics(run, rows):
    lines = [
        row_line(run, rows, "s21", "S21, least in 1710 to 1785 MHz", "dB", 2),
        row_line(run, rows, "s11", "S11, greatest in 1710 to 1785 MHz", "dB", 2),
        row_line(run, rows, "stability_k", "Rollett K, least in 0.1 to 10 GHz", "", 2),
        row_line(run, rows, "stability_delta", "Rollett delta, greatest in 0.1 to 10 GHz", "", 3),
        row_line(run, rows, "pout", "Output power at -2 dBm input, 1.62 V", "dBm", 2, vdd=1.62),
        row_line(run, rows, "pae", "PAE at -2 dBm input, 1.62 V", "%", 1, vdd=1.62),
        row_line(run, rows, "second_harmonic", "HD2 at RFOUT, -2 dBm input, 1.62 V", "dBc", 1, vdd=1.62),
        row_line(run, rows, "idle_current", f"Quiescent current, 1.8 V, 25 C, code {code_text(NOMINAL_CODE)}", "mA", 1),
        row_line(run, rows, "idle_current_mismatch", f"Quiescent current, 1.8 V, 25 C, code {code_text(NOMINAL_CODE)}",
                 "mA", 1, samples=True),
    ]
    lines += [row_line(run, rows, "idle_current_codes", f"Quiescent current at trim code {code_text(code)}, 1.8 V, 25 C",
                       "mA", 1, settings={"code": code}) for code in row_setting(rows, "idle_current_codes", "code")]
    lines += [
        row_line(run, rows, "m2_drain_peak", "M2 drain peak at -2 dBm input, 1.98 V", "V", 2, vdd=1.98),
        row_line(run, rows, "m2_drain_peak_overdrive", "M2 drain peak at +2 dBm input, 1.98 V", "V", 2, vdd=1.98,
                 settings={"vsrc": row_setting(rows, "m2_drain_peak_overdrive", "vsrc")}),
        row_line(run, rows, "detector_error", "Detector error after the trim, 5 to 15 dBm", "dB", 2,
                 samples=True),
        row_line(run, rows, "imd3", "IMD3, two tones 200 kHz apart, each 6 dB below OP1dB", "dBc", 1,
                 source="model", part="model"),
    ]
    lines += [row_line(run, rows, "imd3_codes", f"Two-tone IMD3 at trim code {code_text(code)}", "dBc", 1,
                       source="model", part="model", settings={"code": code})
              for code in row_setting(rows, "imd3_codes", "code")]
    lines += [
        model_line(run, "op1db_model_dbm", "OP1dB of the model", "dBm", 2, "model"),
        model_line(run, "op1db_chain_dbm", "OP1dB of the transistors", "dBm", 2,
                   f"model bench, {run.netlist('model')}" if run.has("model") else ABSENT),
        row_line(run, rows, "model_op1db", "OP1dB, model against transistors", "dB", 2,
                 source=f"model against {run.netlist('model')}" if run.has("model") else ABSENT, part="model"),
        model_line(run, "gain_db", "Small-signal gain at 1747.5 MHz, model", "dB", 2, "model"),
        s21_line(run),
        model_line(run, "noise_band_dbm_hz", "Output noise estimate, greatest in 1710 to 1785 MHz", "dBm/Hz", 1,
                   f".noise, {run.netlist('model')}" if run.has("model") else ABSENT),
        model_line(run, "noise_receive_dbm_hz", "Output noise estimate at 1842.5 MHz", "dBm/Hz", 1,
                   f".noise, {run.netlist('model')}" if run.has("model") else ABSENT),
    ]
    return lines


def row_setting(rows, name, key):
    """A parameter that a row's own 'at' sets, as the configuration gives it."""
    try:
        return rows[name]["at"][key]
    except (KeyError, TypeError):
        raise DatasheetError(f"the configuration's row {name} sets no {key} in its 'at'") from None


def code_text(code):
    return format(code, "03b")


def s21_line(run):
    values = [gain_at(read_network(run.point("sparam", corner))) for corner in CORNERS]
    return Line("S21 at 1747.5 MHz", "dB", 2, "reported", f"sparam, {run.netlist('sparam')}", values)


def characteristics_table(lines, label):
    head = ["| Figure | Limit | " + " | ".join(CORNERS) + " | Bench and netlist |",
            "|---|---|" + "---|" * len(CORNERS) + "---|"]
    caption = (f"Table: electrical characteristics, {label}. Each corner runs at its own supply and temperature "
               f"unless the figure names a supply. \"{NOT_RUN}\" marks a corner at which the specification "
               f"does not state the row.")
    return "\n".join([caption, ""] + head + [line.markdown() for line in lines])


# Detector transfer error

def detector_errors(law, points):
    """(error before the trim, error after it) of each point, in dB, before the trim with a coefficient of 1."""
    untrimmed = detector.point_errors(law, 1.0, points["pout_dbm"], points["reading_v"])
    return untrimmed, points["error_db"]


def detector_table(run, label):
    law = detector.read_law()
    head = ["| Corner | Samples | Error before the trim (dB) | Error after the trim, worst (dB) | Settling still expected, worst (dB) |",
            "|---|---|---|---|---|"]
    lines = []
    for corner in CORNERS:
        before, after, settle = [], [], []
        folders = run.detector_folders(corner)
        for sample in folders:
            points = read_points(sample / "points.csv")
            untrimmed, trimmed = detector_errors(law, points)
            before += list(untrimmed)
            after += list(trimmed)
            settle += list(points["settle_db"])
        worst_after = max(after, key=abs)
        lines.append(f"| {corner} | {len(folders)} | {min(before):+.2f} to {max(before):+.2f} | {worst_after:+.2f} | "
                     f"{max(settle, key=abs):+.3f} |")
    caption = (f"Table: detector transfer error from 5 to 15 dBm against the typical law, before and after the "
               f"one-point trim, over every point and mismatch sample, detector bench, {run.netlist('detector')}, "
               f"{label}.")
    return "\n".join([caption, ""] + head + lines)


# Device stress

def stress(run):
    """Worst peak over the corners for each device, peak and supply."""
    found = []
    for name, label, limit in STRESS_ROWS:
        for vdd in SUPPLIES:
            at_supply = entries(run.values, name, vdd=vdd)
            corners = {entry["corner"] for entry in at_supply}
            missing = [corner for corner in CORNERS if corner not in corners]
            if missing:
                raise DatasheetError(f"row {name} has no value at {vdd:g} V at {', '.join(missing)}")
            top = worst(at_supply, "max")
            found.append(dict(name=name, label=label, limit=limit, vdd=vdd, worst=top["value"],
                              corner=top["corner"], least=worst(at_supply, "min")["value"]))
    return found


def stress_table(found, netlist, label):
    lines = [f"Table: peak device voltages at -2 dBm input, least and worst of the five corners at each supply, "
             f"power bench, {netlist}, {label}.", "",
             "| Peak | Supply | Least | Worst | Worst at | Over the model's 3.0 V limit | Over the 3.3 V rating "
             "| Below the 5.3 V BVDSS by |",
             "|---|---|---|---|---|---|---|---|"]
    for item in found:
        over_model = item["worst"] - MODEL_LIMIT_V
        over_rating = item["worst"] - RATING_V
        model_text = f"{over_model:.2f} V ({item['limit']})" if over_model > 0 else "no"
        rating_text = f"{over_rating:.2f} V" if over_rating > 0 else "no"
        lines.append(f"| {item['label']} | {item['vdd']:g} V | {item['least']:.2f} V | {item['worst']:.2f} V | "
                     f"{item['corner']} | {model_text} | {rating_text} | {BVDSS_V - item['worst']:.2f} V |")
    lines += ["", stress_summary(found)]
    return "\n".join(lines)


def stress_summary(found):
    sentences = []
    for name, label, limit in STRESS_ROWS:
        mine = [item for item in found if item["name"] == name]
        over = [f"{item['vdd']:g} V" for item in mine if item["worst"] > MODEL_LIMIT_V]
        rated = [f"{item['vdd']:g} V" for item in mine if item["worst"] > RATING_V]
        if not over:
            sentences.append(f"The {label} peak stays within the model's 3.0 V {limit} at every supply.")
        elif over == rated:
            sentences.append(f"The {label} peak exceeds the model's 3.0 V {limit} and the 3.3 V rating "
                             f"at {supplies(over)}.")
        elif rated:
            sentences.append(f"The {label} peak exceeds the model's 3.0 V {limit} at {supplies(over)}, "
                             f"and the 3.3 V rating at {supplies(rated)}.")
        else:
            sentences.append(f"The {label} peak exceeds the model's 3.0 V {limit} at {supplies(over)}, "
                             f"and stays within the 3.3 V rating.")
    closest = max(found, key=lambda item: item["worst"])
    sentences.append(f"The highest peak, {closest['label']} at {closest['vdd']:g} V and {closest['corner']} "
                     f"({closest['worst']:.2f} V), lies {BVDSS_V - closest['worst']:.2f} V below the 5.3 V "
                     f"minimum BVDSS.")
    return " ".join(sentences)


def supplies(words):
    return "every supply" if len(words) == len(SUPPLIES) else join(words)


def join(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


# Open items

def pending_table(pending, report, label):
    lines = [f"Table: rows and items not met or not built, from the pending list, with each row's figure "
             f"in the {label}.", "", "| Item | Figure in this run | Reason |", "|---|---|---|"]
    listed = set()
    for key, reason in pending:
        parts = key.split(":")
        figure = "project item"
        if len(parts) == 3 and parts[1] == "spec":
            listed.add(parts[2])
            item = report.get(parts[2])
            figure = escape(item["text"]) if item else "not in this run's report"
        lines.append(f"| {escape(key)} | {figure} | {escape(reason)} |")
    for name, item in report.items():
        if item.get("status") not in ("pass", "n/a") and name not in listed:
            lines.append(f"| spec:{escape(name)} | {escape(item.get('text', ''))} | "
                         f"{item.get('status')}, not on the pending list |")
    return "\n".join(lines)


def escape(text):
    return text.replace("|", "\\|")


# Plots

def new_figure(columns=1):
    figure, axes = plt.subplots(1, columns, figsize=FIGURE_INCHES, dpi=FIGURE_DPI, squeeze=False)
    return figure, list(axes[0])


def save(figure, path, footer):
    figure.text(0.01, 0.005, footer, fontsize=6, color="dimgray", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=FIGURE_DPI)
    plt.close(figure)

    # Reduce to 64 colours, which keeps a plot near 20 kB against 60 kB in full colour
    picture = Image.open(buffer).convert("RGB").quantize(colors=PALETTE, method=Image.Quantize.MEDIANCUT)
    note = PngInfo()
    note.add_text("Software", "tools/datasheet.py")
    picture.save(path, optimize=True, pnginfo=note)
    print(f"  wrote {path}", flush=True)


def shade_band(axis):
    axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="gold", alpha=0.3, lw=0)


def plot_sparam(run, folder, footer):
    networks = {corner: read_network(run.point("sparam", corner)) for corner in CORNERS}
    with np.errstate(divide="ignore"):
        figure, (axis,) = new_figure()
        for corner, network in networks.items():
            axis.plot(network.f / 1e9, 20 * np.log10(np.abs(network.s[:, 1, 0])), color=COLOURS[corner],
                      label=corner, lw=1)
        shade_band(axis)
        axis.set(xscale="log", xlabel="Frequency (GHz)", ylabel="S21 (dB)", title="S21")
        axis.grid(True, which="major", lw=0.3)
        axis.legend(fontsize=7)
        save(figure, folder / "s21.png", footer)

        figure, axes = new_figure(2)
        for axis, (row, column), name in zip(axes, ((0, 0), (1, 1)), ("S11", "S22")):
            for corner, network in networks.items():
                axis.plot(network.f / 1e9, 20 * np.log10(np.abs(network.s[:, row, column])), color=COLOURS[corner],
                          label=corner, lw=1)
            shade_band(axis)
            axis.set(xscale="log", xlabel="Frequency (GHz)", ylabel=f"{name} (dB)", title=name)
            axis.grid(True, which="major", lw=0.3)
        axes[0].legend(fontsize=7)
        save(figure, folder / "s11_s22.png", footer)

    figure, axes = new_figure(2)
    for corner, network in networks.items():
        k, delta = sparam.rollett(network)
        axes[0].plot(network.f / 1e9, k, color=COLOURS[corner], label=corner, lw=1)
        axes[1].plot(network.f / 1e9, delta, color=COLOURS[corner], label=corner, lw=1)
    axes[0].axhline(1.0, color="gray", ls="--", lw=0.8)
    axes[1].axhline(1.0, color="gray", ls="--", lw=0.8)
    axes[0].set(xscale="log", yscale="log", xlabel="Frequency (GHz)", ylabel="K", title="Rollett K")
    axes[1].set(xscale="log", xlabel="Frequency (GHz)", ylabel="|delta|", title="Rollett |delta|", ylim=(0, 1.1))
    for axis in axes:
        axis.grid(True, which="major", lw=0.3)
    axes[0].legend(fontsize=7)
    save(figure, folder / "stability.png", footer)


def model_curves(run):
    curves = {}
    for corner in CORNERS:
        point = run.point("model", corner)
        curves[corner] = (read_curve(point / "model_curve.csv"), read_curve(point / "chain_curve.csv"))
    return curves


def plot_power(curves, folder, footer):
    figure, axes = new_figure(3)
    for corner, (model, chain) in curves.items():
        for axis, column in zip(axes, ("pout_dbm", "gain_db", "pae_pct")):
            axis.plot(model["pin_dbm"], model[column], color=COLOURS[corner], lw=1, label=f"{corner} model")
            axis.plot(chain["pin_dbm"], chain[column], "o", color=COLOURS[corner], ms=3)
    for axis, name in zip(axes, ("Output power (dBm)", "Gain (dB)", "PAE (%)")):
        axis.set(xlabel="Input power (dBm)", ylabel=name)
        axis.grid(True, lw=0.3)
    axes[0].legend(fontsize=6)
    axes[0].set_title("lines: model, dots: transistors", fontsize=7)
    save(figure, folder / "power_sweep.png", footer)

    # Plot the phase as written, since the bench refers each curve to its own lowest level
    figure, axes = new_figure(2)
    for corner, (model, chain) in curves.items():
        for axis, column in zip(axes, ("gain_db", "phase_deg")):
            axis.plot(model["pout_dbm"], model[column], color=COLOURS[corner], lw=1, label=corner)
            axis.plot(chain["pout_dbm"], chain[column], "o", color=COLOURS[corner], ms=3)
    axes[0].set(xlabel="Output power (dBm)", ylabel="Gain (dB)", title="AM-AM")
    axes[1].set(xlabel="Output power (dBm)", ylabel="Phase from the lowest level (deg)", title="AM-PM")
    for axis in axes:
        axis.grid(True, lw=0.3)
    axes[0].legend(fontsize=7)
    save(figure, folder / "am_am_pm.png", footer)


def plot_gain(run, folder, footer):
    positions = np.arange(len(CORNERS))
    s21 = [gain_at(read_network(run.point("sparam", corner))) for corner in CORNERS]
    figure, (axis,) = new_figure()
    axis.plot(positions, s21, "s", color="tab:blue", label="S21 at 1747.5 MHz, transistors")
    if run.has("model"):
        model, chain = [], []
        for corner in CORNERS:
            figures, path = run.model_figures(corner)
            model.append(figure_of(figures, "gain_db", path))
            chain.append(figure_of(figures, "gain_chain_db", path))
        axis.plot(positions, model, "o", mfc="none", color="tab:red", label="small-signal gain, model")
        axis.plot(positions, chain, "^", mfc="none", color="tab:green",
                  label="gain at the lowest level of the chain sweep, transistors")
    axis.set_xticks(positions, CORNERS)
    axis.set(ylabel="Gain (dB)", title="Gain against corner")
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=7)
    save(figure, folder / "gain_corner.png", footer)


def plot_detector(run, folder, footer):
    law = detector.read_law()
    figure, axes = new_figure(2)
    axes[0].plot(law[0], law[1], color="gray", lw=2, alpha=0.6, label="typical law")
    for corner in CORNERS:
        for index, sample in enumerate(run.detector_folders(corner)):
            points = read_points(sample / "points.csv")
            tag = corner if index == 0 else None
            axes[0].plot(points["pout_dbm"], points["reading_v"], ".-", color=COLOURS[corner], lw=0.5, ms=3,
                         label=tag)
            axes[1].plot(points["pout_dbm"], points["error_db"], ".-", color=COLOURS[corner], lw=0.5, ms=3)
    axes[0].set(xlabel="Output power (dBm)", ylabel="V(DET) - V(DREF) (V)", title="Reading")
    for limit in (-1.0, 1.0):
        axes[1].axhline(limit, color="gray", ls="--", lw=0.8)
    axes[1].set(xlabel="Output power (dBm)", ylabel="Estimate minus true power (dB)", title="Error after the trim")
    for axis in axes:
        axis.grid(True, which="major", lw=0.3)
    axes[0].legend(fontsize=7)
    save(figure, folder / "detector.png", footer)


def plot_noise(run, folder, footer):
    figure, (axis,) = new_figure()
    for corner in CORNERS:
        (band_f, band_dbm), (receive_f, receive_dbm) = read_noise(run.point("model", corner))
        axis.plot(band_f / 1e6, band_dbm, color=COLOURS[corner], lw=1, label=corner)
        axis.plot(receive_f / 1e6, receive_dbm, "o", color=COLOURS[corner], ms=4)
    axis.axvspan(BAND[0] / 1e6, BAND[1] / 1e6, color="gold", alpha=0.3, lw=0)
    axis.set(xlabel="Frequency (MHz)", ylabel="Output noise (dBm/Hz)",
             title="Output noise into 50 ohm, estimate from .noise at the quiescent point")
    axis.title.set_fontsize(8)
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=7)
    save(figure, folder / "noise.png", footer)


# Figure captions

def figures_section(run, label):
    netlist = {bench: run.netlist(bench) for bench in ("sparam", "detector")}
    if run.has("model"):
        netlist["model"] = run.netlist("model")
    items = [
        ("core.png", "Drawn core (output stage, bias generator and detector), the layout that the run extracted"),
        ("s21.png", f"S21 at every corner, sparam bench, {netlist['sparam']}"),
        ("s11_s22.png", f"S11 and S22 at every corner, sparam bench, {netlist['sparam']}"),
        ("stability.png", f"Rollett K and |delta| at every corner, sparam bench, {netlist['sparam']}"),
    ]
    if run.has("model"):
        items += [
            ("power_sweep.png", f"Output power, gain and PAE against input power at 1747.5 MHz, model (lines) "
                                f"and transistors (dots, model bench, {netlist['model']})"),
            ("am_am_pm.png", f"AM-AM and AM-PM against output power, model (lines) and transistors "
                             f"(dots, model bench, {netlist['model']})"),
        ]
    items.append(("gain_corner.png", f"Gain against corner, S21 at 1747.5 MHz (sparam bench, {netlist['sparam']})"
                  + (f", the model's small-signal gain, and the gain at the lowest level of the chain's power "
                     f"sweep (model bench, {netlist['model']})" if run.has("model") else "")))
    if run.has("detector-points"):
        items.append(("detector.png", f"Detector reading and error after the one-point trim against output power "
                                      f"at every corner and mismatch sample, with the project's stored typical "
                                      f"law, detector bench, {netlist['detector']}"))
    if run.has("model"):
        items.append(("noise.png", f"Output noise estimate from .noise at the quiescent point, model bench, "
                                   f"{netlist['model']}"))
    lines = []
    for number, (name, caption) in enumerate(items, 1):
        lines += [f"![Figure {number}](datasheet/{name})", "", f"Figure {number}. {caption}. {label}.", ""]
    missing = [f"no {words}" for part, words in PARTS.items() if not run.has(part)]
    if missing:
        lines.append(f"This run holds {join(missing)}, so their figures are left out and their table entries "
                     f"are marked \"{ABSENT}\".")
    return "\n".join(lines).rstrip()


# Markdown sections

def replace_section(text, name, body, path):
    start = f"<!-- generated by tools/datasheet.py: {name} -->"
    pattern = re.compile(re.escape(start) + r"\n.*?<!-- end -->", re.S)
    if len(pattern.findall(text)) != 1:
        raise DatasheetError(f"{path}: expected one '{start}' ... '<!-- end -->' section")
    return pattern.sub(lambda _: f"{start}\n{body}\n<!-- end -->", text)


def check_core(run, gds):
    """The drawn core must be the one the run used."""
    try:
        inputs = json.loads((run.folder / "report.json").read_text())["inputs"]
    except (OSError, ValueError, KeyError) as error:
        raise DatasheetError(f"{run.folder / 'report.json'}: cannot read the run's inputs ({error})") from None
    key = "build/gds/core.gds"
    if key not in inputs:
        raise DatasheetError(f"{run.folder / 'report.json'}: the run lists no {key}")
    try:
        digest = hashlib.sha256(Path(gds).read_bytes()).hexdigest()
    except OSError as error:
        raise DatasheetError(f"{gds}: cannot read the drawn core ({error.strerror})") from None
    if digest != inputs[key]:
        raise DatasheetError(f"{gds} differs from the core that the run used; draw it from the same version")


def parser():
    main = argparse.ArgumentParser(description="Datasheet plots and tables from one signoff run")
    main.add_argument("--run", default="build/signoff/telmar-drive", help="the run's output folder")
    main.add_argument("--label", required=True, help='the run, for captions, for example "CI run of version abc1234"')
    main.add_argument("--config", default="signoff/telmar-drive.toml")
    main.add_argument("--pending", default="signoff/pending")
    main.add_argument("--doc", default="doc/datasheet.md")
    main.add_argument("--out", default="doc/datasheet", help="folder for the plots")
    main.add_argument("--gds", help="drawn core, checked against the run's (default RUN/../../gds/core.gds)")
    main.add_argument("--without", action="append", choices=list(PARTS), default=[],
                      help="a part that this run does not hold; its entries are marked as absent")
    return main


def main(argv=None):
    arguments = parser().parse_args(argv)
    label = arguments.label.strip()
    try:
        if not label:
            raise DatasheetError("--label must name the run")
        print(f"datasheet from {arguments.run} ({label})", flush=True)
        run = Run(arguments.run, arguments.without)
        rows = read_config(arguments.config)
        check_core(run, arguments.gds or run.folder.parent.parent / "gds" / "core.gds")
        doc = Path(arguments.doc)
        try:
            text = doc.read_text()
        except OSError as error:
            raise DatasheetError(f"{doc}: cannot read the datasheet ({error.strerror})") from None

        # Build the tables
        print("  reading the rows and raw files", flush=True)
        sections = {
            "characteristics": characteristics_table(characteristics(run, rows), label),
            "stress": stress_table(stress(run), run.netlist("power"), label),
            "pending": pending_table(read_pending(arguments.pending), read_report(run.folder / "report.json"),
                                     label),
            "figures": figures_section(run, label),
        }
        if run.has("detector-points"):
            sections["detector"] = detector_table(run, label)
        else:
            sections["detector"] = f"This run holds no detector points (points.csv), so the table is left out ({label})."
        for name, body in sections.items():
            text = replace_section(text, name, body, doc)

        # Draw the plots
        folder = Path(arguments.out)
        folder.mkdir(parents=True, exist_ok=True)

        # Remove an earlier run's plots, so that none is left that this run does not make
        for name in PLOTS:
            (folder / name).unlink(missing_ok=True)
        footer = f"{label}; tools/datasheet.py"
        plot_sparam(run, folder, footer)
        plot_gain(run, folder, footer)
        if run.has("model"):
            plot_power(model_curves(run), folder, footer)
            plot_noise(run, folder, footer)
        if run.has("detector-points"):
            plot_detector(run, folder, footer)


        doc.write_text(text)
        print(f"  wrote {doc}", flush=True)
    except (DatasheetError, RawFileError, detector.DetectorError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
