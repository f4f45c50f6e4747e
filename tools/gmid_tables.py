#!/usr/bin/env python3
"""gm/ID tables of the sg13_hv devices"""

import argparse
import csv
import math
import os
import subprocess
import sys
from pathlib import Path

CORNERS = {
    "tt": ("mos_tt", 25.0),
    "ss_hot": ("mos_ss", 85.0),
    "ss_cold": ("mos_ss", -40.0),
    "ff_cold": ("mos_ff", -40.0),
}

DEVICES = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# Capacitances are read from the imaginary part of terminal currents at a
# frequency low enough that the gate resistance and NQS terms do not matter.
AC_FREQUENCY = 10e6

COLUMNS = ["vgs_v", "vds_v", "id_a", "gm_s", "gds_s", "gm_id", "id_w_a_per_um",
           "ft_hz", "cgg_f", "cgd_f", "cdd_f", "cgg_w_f_per_um", "cdd_w_f_per_um"]


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("error: PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    models = kit / "libs.tech" / "ngspice" / "models" / "cornerMOShv.lib"
    if not models.is_file():
        sys.exit(f"error: kit model file not found: {models}")
    return kit


def write_spiceinit(folder):
    lines = ["set num_threads=1",
             "setcs sourcepath = ( $sourcepath $PDK_ROOT/$PDK/libs.tech/ngspice/models )"]
    lines += [f"osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/{name}'" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def device_line(name, drain, gate, cell, width, length, fingers, rfmode):
    return (f"{name} {drain} {gate} 0 0 {cell} w={width}u l={length}u "
            f"ng={fingers} rfmode={rfmode}")


def sweep_deck(kit, corner, cell, width, length, fingers, rfmode, vds_list, vgs_list):
    library, temp = CORNERS[corner]
    sign = -1.0 if cell.endswith("pmos") else 1.0
    models = kit / "libs.tech" / "ngspice" / "models" / "cornerMOShv.lib"
    vds_words = " ".join(f"{sign * v:.4f}" for v in vds_list)
    vgs_words = " ".join(f"{sign * v:.4f}" for v in vgs_list)
    return f"""gm/ID sweep {cell}
.lib {models} {library}
.temp {temp}
Vga ga 0 dc 0 ac 1
Vda da 0 dc 0
{device_line('XMA', 'da', 'ga', cell, width, length, fingers, rfmode)}
Vgb gb 0 dc 0
Vdb db 0 dc 0 ac 1
{device_line('XMB', 'db', 'gb', cell, width, length, fingers, rfmode)}
.control
foreach vd {vds_words}
  alter Vda dc = $vd
  alter Vdb dc = $vd
  foreach vg {vgs_words}
    alter Vga dc = $vg
    alter Vgb dc = $vg
    op
    let id = -i(Vda)
    echo "point $vg $vd $&id"
    ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
    let iga = -i(Vga)
    let ida = -i(Vda)
    let igb = -i(Vgb)
    let idb = -i(Vdb)
    let gm = real(ida)
    let gds = real(idb)
    let ygg = imag(iga)
    let ygd = imag(igb)
    let ydd = imag(idb)
    echo "small $&gm $&gds $&ygg $&ygd $&ydd"
    destroy all
  end
end
.endc
.end
"""


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"error: ngspice failed on {deck} (see {name}.log)")
    for line in (result.stdout + result.stderr).splitlines():
        if line.lower().startswith("error") or "singular matrix" in line.lower():
            sys.exit(f"error: ngspice reported '{line.strip()}' in {deck}")
    return result.stdout


def parse_sweep(text, sign, width):
    omega = 2 * math.pi * AC_FREQUENCY
    rows = []
    pending = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "point":
            pending = [float(word) for word in words[1:4]]
        elif words[0] == "small":
            if pending is None:
                sys.exit("error: small-signal line without an operating point")
            vgs, vds, current = pending
            gm, gds, ygg, ygd, ydd = (float(word) for word in words[1:6])
            current *= sign
            cgg = ygg / omega
            cgd = -ygd / omega
            cdd = ydd / omega
            rows.append({
                "vgs_v": sign * vgs, "vds_v": sign * vds, "id_a": current,
                "gm_s": gm, "gds_s": gds,
                "gm_id": gm / current if current > 0 else float("nan"),
                "id_w_a_per_um": current / width,
                "ft_hz": gm / (2 * math.pi * cgg) if cgg > 0 else float("nan"),
                "cgg_f": cgg, "cgd_f": cgd, "cdd_f": cdd,
                "cgg_w_f_per_um": cgg / width, "cdd_w_f_per_um": cdd / width,
            })
            pending = None
    if not rows:
        sys.exit("error: the sweep printed no points")
    return rows


def sweep(kit, folder, corner, device, width, length, fingers, rfmode, vds_list, vgs_list, name):
    cell = DEVICES[device]
    sign = -1.0 if device == "pmos" else 1.0
    text = run_deck(folder, name, sweep_deck(kit, corner, cell, width, length, fingers,
                                             rfmode, vds_list, vgs_list))
    rows = parse_sweep(text, sign, width)
    expected = len(vds_list) * len(vgs_list)
    if len(rows) != expected:
        sys.exit(f"error: {name} gave {len(rows)} points, expected {expected}")
    return rows


def write_csv(path, rows):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{row[key]:.6g}" for key in COLUMNS})


def interpolate(rows, target):
    for low, high in zip(rows, rows[1:]):
        if low["id_a"] <= target <= high["id_a"]:
            fraction = (target - low["id_a"]) / (high["id_a"] - low["id_a"])
            return {key: low[key] + fraction * (high[key] - low[key]) for key in COLUMNS}
    sys.exit(f"error: {target} A is outside the swept current range")


def frange(start, stop, step):
    count = int(round((stop - start) / step))
    return [round(start + index * step, 6) for index in range(count + 1)]


def main():
    parser = argparse.ArgumentParser(description="Sweep gm/ID tables of the sg13_hv devices")
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corners", nargs="+", default=["tt"], choices=sorted(CORNERS))
    parser.add_argument("--lengths", nargs="+", type=float, default=[0.45, 0.9])
    parser.add_argument("--width", type=float, default=10.0)
    parser.add_argument("--vds", nargs="+", type=float, default=[0.9, 1.6])
    parser.add_argument("--vgs-step", type=float, default=0.025)
    parser.add_argument("--vgs-max", type=float, default=2.5)
    parser.add_argument("--skip-points", action="store_true",
                        help="write the tables only, not the M1 and M2 operating points")
    options = parser.parse_args()

    kit = kit_root()
    folder = Path(options.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    vgs_list = frange(0.0, options.vgs_max, options.vgs_step)

    # Sweep the unit devices
    for corner in options.corners:
        for device in DEVICES:
            for length in options.lengths:
                name = f"{device}_l{length:g}_{corner}"
                print(f"sweeping {name}: W {options.width:g} um, "
                      f"VDS {', '.join(f'{v:g}' for v in options.vds)} V, "
                      f"{len(vgs_list)} gate points", flush=True)
                rows = sweep(kit, folder, corner, device, options.width, length, 1, 0,
                             options.vds, vgs_list, name)
                write_csv(folder / f"{name}.csv", rows)
                print(f"  wrote {name}.csv ({len(rows)} rows)", flush=True)

    if options.skip_points:
        return

    # Find the M1 and M2 operating points
    # The model's drain capacitance grows faster than the finger count beyond
    # about 20 fingers in one instance, so M2 is swept as one of its 13 cells
    # of 100 um and 10 fingers, exactly as the output stage repeats them.
    points = [
        ("M2", "nmos", 100.0, 10, 13, 20e-3),
        ("M1", "nmos", 100.0, 10, 3, 16.4e-3),
    ]
    results = []
    fine = frange(0.3, 2.0, 0.005)
    for corner in options.corners:
        for label, device, width, fingers, cells, target in points:
            for vds in (1.62, 1.8):
                name = f"point_{label}_{corner}_vds{vds:g}"
                print(f"finding {label} at {target * 1e3:g} mA, VDS {vds:g} V, {corner}", flush=True)
                rows = sweep(kit, folder, corner, device, width, 0.45, fingers, 0,
                             [vds], fine, name)
                point = interpolate(rows, target / cells)
                for key in ("id_a", "gm_s", "gds_s", "cgg_f", "cgd_f", "cdd_f"):
                    point[key] *= cells
                point.update(label=label, corner=corner, width_um=width * cells)
                results.append(point)

    fields = ["label", "corner", "width_um"] + COLUMNS
    with (folder / "points.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        for point in results:
            writer.writerow({key: point[key] if isinstance(point[key], str) else f"{point[key]:.6g}"
                             for key in fields})

    print(f"{'device':6} {'corner':8} {'VDS':>5} {'VGS':>6} {'gm/ID':>6} {'fT GHz':>7} "
          f"{'Cgs pF':>7} {'Cgd pF':>7} {'Cdd pF':>7}")
    for point in results:
        cgs = point["cgg_f"] - point["cgd_f"]
        print(f"{point['label']:6} {point['corner']:8} {point['vds_v']:5.2f} {point['vgs_v']:6.3f} "
              f"{point['gm_id']:6.2f} {point['ft_hz'] / 1e9:7.2f} {cgs * 1e12:7.3f} "
              f"{point['cgd_f'] * 1e12:7.3f} {point['cdd_f'] * 1e12:7.3f}")
    print(f"wrote {folder / 'points.csv'}")


if __name__ == "__main__":
    main()
