# SWSOA check of the power bench

import argparse
import gzip
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import power_variant

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/telmar-drive.toml"
BENCH = "power_swsoa"
CORNERS = ["tt", "ss_hot", "ss_cold", "ss_hot_bcs", "ff_cold"]
SUPPLIES = [1.62, 1.8, 1.98]
LIMITS = ["VGS_MAX", "VGD_MAX", "VDS_MAX", "VGB_MAX", "VSB_MAX", "VDB_MAX"]
SET_ASIDE = {"VDB_MAX"}
DEVICES = ["M1", "M2", "MD", "MR", "other"]
TRANSIENTS = 2

# role, subcircuit, gate net, drain net; extracted core first, then the schematic's blocks
ROLES = [("M1", "driver", "in", "out"),
         ("M2", "core", "g2", "d2"), ("M2", "output_stage", "g", "d"),
         ("MD", "core", "xdet_gd", "vdd"), ("MD", "detector", "gd", "vdd"),
         ("MR", "core", "xdet_gr", "vdd"), ("MR", "detector", "gr", "vdd")]

# a device whose source terminal sits on its drain net reports every limit from the other side
SWAPPED = {"Vgs": "Vgd", "Vgd": "Vgs", "Vsb": "Vdb", "Vdb": "Vsb", "Vds": "Vds", "Vgb": "Vgb"}

WARNING = re.compile(r"OSDI\(debug\) n\.(?P<path>\S+)\.n\w+: PSP103VA: (?P<name>V[gdsb]{2})=(?P<value>\S+) "
                     r"has exceeded (?P=name)_max=(?P<limit>\S+)")
# the kit's r3_cmc resistors warn of a terminal's voltage to their body, without the value
RESISTOR = re.compile(r"OSDI\(debug\) n\.(?P<path>\S+)\.nr\d+: WARNING: V\((?P<terminal>i[12]),c\) voltage is "
                      r"greater than specified by vmax")


class SwsoaError(Exception):
    pass


def logical_lines(text):
    """Netlist lines with their continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def instances(text):
    """Subcircuit name (None at the top) to its instances: name, nodes, model."""
    table, current = {None: []}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            table[current] = []
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x"):
            positional = [word.lower() for word in words[1:] if "=" not in word]
            table[current].append((keyword, positional[:-1], positional[-1]))
    return table


def device_roles(netlist):
    """Instance path to (role, swapped) for every M1, M2, MD and MR instance in the run's netlist."""
    table = instances(netlist)
    roles = {}

    def walk(subckt, prefix):
        for instance, nodes, model in table.get(subckt, []):
            path = f"{prefix}{instance}"
            if model in table and model != subckt:
                walk(model, path + ".")
                continue
            for role, home, gate, drain in ROLES:
                if home == subckt and len(nodes) == 4 and nodes[1] == gate and drain in (nodes[0], nodes[2]):
                    roles[path] = (role, nodes[2] == drain)

    walk(None, "")
    found = {role for role, _ in roles.values()}
    missing = [role for role in DEVICES[:-1] if role not in found]
    if missing:
        raise SwsoaError(f"no instance of {', '.join(missing)} in the netlist")
    return roles


def parse_log(lines, roles):
    """Counts and worst values by (limit, device) from the transients of one log, the number of transients,
    and the count of resistor body-voltage warnings by resistor."""
    counts, worst, resistors = {}, {}, {}
    transients, in_transient = 0, False
    for number, line in enumerate(lines, 1):
        if line.startswith("Doing analysis at TEMP"):
            in_transient = False
            continue
        if line.startswith("Initial Transient Solution"):
            in_transient, transients = True, transients + 1
            continue
        if "OSDI(debug)" not in line and "has exceeded" not in line:
            continue
        resistor = RESISTOR.match(line.strip())
        if resistor:
            if in_transient:
                resistors[resistor["path"]] = resistors.get(resistor["path"], 0) + 1
            continue
        match = WARNING.match(line.strip())
        if not match:
            raise SwsoaError(f"line {number}: cannot parse SOA warning: {line.strip()}")
        if not in_transient:
            continue
        role, swapped = roles.get(match["path"].lower(), ("other", False))
        name = SWAPPED[match["name"]] if swapped else match["name"]
        limit = name.upper() + "_MAX"
        try:
            value = abs(float(match["value"]))
        except ValueError:
            raise SwsoaError(f"line {number}: cannot read the value in: {line.strip()}") from None
        key = (limit, role)
        counts[key] = counts.get(key, 0) + 1
        if value > worst.get(key, (0.0, ""))[0]:
            worst[key] = (value, match["path"])
    return counts, worst, transients, resistors


def open_log(path):
    if path.exists():
        return open(path, errors="replace")
    packed = path.with_name(path.name + ".gz")
    if packed.exists():
        return gzip.open(packed, "rt", errors="replace")
    raise SwsoaError(f"{path}: log missing")


def read_run(folder):
    """Parse one run folder's log against its own netlist."""
    logs = sorted(folder.glob(f"spec/{BENCH}/*/run.log")) + sorted(folder.glob(f"spec/{BENCH}/*/run.log.gz"))
    if not logs:
        raise SwsoaError(f"{folder}: log missing")
    log = logs[0].with_name("run.log")
    deck = log.with_name("run.sp")
    if not deck.exists() or not re.search(r"^\.param SWSOA=1$", deck.read_text(), flags=re.M):
        raise SwsoaError(f"{deck}: deck missing or SWSOA not set")
    roles = device_roles(deck.read_text() + "\n" + log.with_name("cells.spice").read_text())
    with open_log(log) as lines:
        counts, worst, transients, resistors = parse_log(lines, roles)
    if transients != TRANSIENTS:
        raise SwsoaError(f"{log}: {transients} transients in the log, {TRANSIENTS} expected")
    return counts, worst, resistors, log


def write_bench(folder):
    """Power deck with the kit's SOA check on, and a configuration beside the project's that runs it."""
    deck = (ROOT / power_variant.DECK).read_text().splitlines()
    deck.insert(1, ".param SWSOA=1")
    try:
        return power_variant.write_variant(folder, BENCH, "\n".join(deck) + "\n", "tools/swsoa.py", CONFIG)
    except power_variant.VariantError as error:
        raise SwsoaError(str(error)) from None


def simulate(config, corner, supply, folder, keep):
    """One power run with SWSOA on, parsed; the log is packed unless kept."""
    if folder.exists():
        shutil.rmtree(folder)
    command = ["signoff", "sim", str(config.relative_to(ROOT)), BENCH, "--corner", corner,
               "--at", f"vdd={supply}", "--out", str(folder.relative_to(ROOT))]
    print(f"running {corner} {supply} V", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "signoff.log").parent.mkdir(parents=True, exist_ok=True)
    (folder / "signoff.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SwsoaError(f"{corner} {supply} V: signoff sim failed ({result.returncode}), see {folder}/signoff.log")
    counts, worst, resistors, log = read_run(folder)
    if not keep:
        with open(log, "rb") as source, gzip.open(log.with_name("run.log.gz"), "wb", compresslevel=1) as target:
            shutil.copyfileobj(source, target)
        log.unlink()
    print(f"parsed {corner} {supply} V: {sum(counts.values())} warnings in the transients, "
          f"{sum(resistors.values())} of resistors", flush=True)
    return counts, worst, resistors


def cell(counts, worst, limit, device):
    count = counts.get((limit, device), 0)
    if not count:
        return "none"
    return f"{count:,}, {worst[(limit, device)][0]:.2f} V"


def tables(results, corners, supplies):
    """Markdown: a summary by limit and supply over the corners, then every run."""
    lines = ["| Limit | Supply | " + " | ".join(DEVICES) + " |", "|---|---|" + "---|" * len(DEVICES)]
    for limit in LIMITS:
        for supply in supplies:
            row = []
            for device in DEVICES:
                count, best = 0, (0.0, "")
                for corner in corners:
                    counts, worst, _ = results[(corner, supply)]
                    count += counts.get((limit, device), 0)
                    value = worst.get((limit, device), (0.0, ""))[0]
                    if value > best[0]:
                        best = (value, corner)
                row.append(f"{count:,}, {best[0]:.2f} V ({best[1]})" if count else "none")
            label = f"{limit} (set aside)" if limit in SET_ASIDE else limit
            lines.append(f"| {label} | {supply} V | " + " | ".join(row) + " |")
    lines += ["", "| Corner | Supply | Limit | " + " | ".join(DEVICES) + " |", "|---|---|---|" + "---|" * len(DEVICES)]
    for corner in corners:
        for supply in supplies:
            counts, worst, _ = results[(corner, supply)]
            for limit in LIMITS:
                row = [cell(counts, worst, limit, device) for device in DEVICES]
                lines.append(f"| {corner} | {supply} V | {limit} | " + " | ".join(row) + " |")
    lines += ["", "| Corner | Supply | Resistor body-voltage warnings (vmax), by instance |", "|---|---|---|"]
    for corner in corners:
        for supply in supplies:
            resistors = results[(corner, supply)][2]
            text = ", ".join(f"{path} {count:,}" for path, count in sorted(resistors.items())) or "none"
            lines.append(f"| {corner} | {supply} V | {text} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the power bench with the kit's SWSOA check and count the "
                                                 "transient SOA warnings by limit and device.")
    parser.add_argument("--out", required=True, help="Markdown file for the tables")
    parser.add_argument("-j", "--jobs", type=int, default=4, help="runs at once, one ngspice thread each")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="corner (repeat; default all five)")
    parser.add_argument("--vdd", action="append", type=float, help="supply in V (repeat; default 1.62, 1.8, 1.98)")
    parser.add_argument("--runs", default="build/swsoa", help="folder for the bench and the run folders")
    parser.add_argument("--keep-logs", action="store_true", help="leave each run.log unpacked")
    args = parser.parse_args(argv)
    corners, supplies = args.corner or CORNERS, args.vdd or SUPPLIES

    try:
        # bench and configuration
        folder = (ROOT / args.runs).resolve()
        config = write_bench(folder)

        # runs, a few at once
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            jobs = {(corner, supply): pool.submit(simulate, config, corner, supply,
                                                  folder / "runs" / f"{corner}_{supply}", args.keep_logs)
                    for corner in corners for supply in supplies}
            results = {key: job.result() for key, job in jobs.items()}
    except SwsoaError as error:
        print(f"swsoa: FAILED: {error}", file=sys.stderr)
        return 1

    # tables
    text = tables(results, corners, supplies)
    heading = ("Warnings of the kit's SWSOA check in the power bench's transients (operating-point solves dropped), "
               "count of model evaluations and worst value. VDB_MAX is set aside: it flags every drain held at VDD.\n\n")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(f"<!-- Generated by tools/swsoa.py -->\n\n{heading}{text}")
    print(text, end="")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
