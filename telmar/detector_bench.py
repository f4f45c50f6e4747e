# Detector bench: one-point trim, then the law at the corner

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from telmar import detector
from telmar.rawfile import RawFileError, load

TRIM_LEVELS_DBM = (-13.0, -9.5, -6.0, -2.5)
CORNER_LEVELS_DBM = (-15.0, -12.5, -10.0, -7.5, -5.0, -2.5, 0.0, 2.5)
STEP_SECONDS = 90e-9
TIME_STEP = "10p"
FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|"
                     r"interrupted due to error|unable to open", re.I | re.M)


def pwl(points):
    return " ".join(f"{when:.6g} {volts:.6g}" for when, volts in points)


def run_block(name, temp, vdd, select, levels, step):
    stop = len(levels) * step
    return f"""
* {name} run at {temp} C and {vdd} V
option temp={temp}
alter vsup dc={vdd}
alter vt2 dc={vdd}
alter vat dc={vdd - 0.2}
alter vselt dc={1 if select == 'trim' else 0}
alter vselc dc={1 if select == 'corner' else 0}
tran {TIME_STEP} {stop:.6g} 0 {TIME_STEP}
write {name}.raw v(rfout) v(det) v(dref)
"""


def chain_deck(includes, root, runs, step):
    """Whole chain with a stepped RF source, one transient per (name, temp, vdd, select, levels)."""
    envelopes = {select: detector.envelope_points(levels, step) for _, _, _, select, levels in runs}
    lines = ["detector bench chain"]
    lines += [f".include {path}" for path in includes]
    lines += [f".include {root}/ip/core.sp", f".include {root}/ip/telmar_drive.sp", f"""
* bench supply through the bond wire
Vsup vsrc_n 0 {{vdd}}
Rbw vsrc_n bw 0.1
Lbw bw vdd 1n

* stepped carrier from 50 ohm, DC-blocked outside the IP
Venvt envt 0 pwl({pwl(envelopes.get('trim', [(0, 0)]))})
Venvc envc 0 pwl({pwl(envelopes.get('corner', [(0, 0)]))})
Vselt selt 0 0
Vselc selc 0 0
Bsrc src 0 v = (v(selt)*v(envt) + v(selc)*v(envc))*sin(2*pi*{detector.F0:.6g}*time)
Rs src s1 50
Cblk s1 rfin 100p

* reference current, static pins through 1 kohm
Iref vdd iref 50u
Vt2 t2 0 {{vdd}}
Rt2 t2 trim2 1k
Rt1 trim1 0 1k
Rt0 trim0 0 1k
Rtest test 0 1k

* tester loads
Rdet det 0 10meg
Cdet det 0 10p
Rdref dref 0 10meg
Cdref dref 0 10p
Vat atest 0 {{vdd-0.2}}

Rl rfout 0 50
Xdut rfin rfout vdd 0 iref trim2 trim1 trim0 test det dref atest telmar_drive

.control
save v(rfout) v(det) v(dref)"""]
    lines += [run_block(name, temp, vdd, select, levels, step) for name, temp, vdd, select, levels in runs]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, deck_text, name="detector_bench"):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    print(f"running ngspice on {deck}", flush=True)
    started = time.process_time()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    child = os.times()
    print(f"ngspice finished with code {result.returncode}, "
          f"{child.children_user + child.children_system:.1f} CPU seconds", flush=True)
    failure = FAILURE.search(result.stdout + result.stderr)
    if result.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit code {result.returncode}"
        raise detector.DetectorError(f"ngspice failed ({reason}), see {log}")
    del started


def measure(folder, name, levels, step):
    plot = load(folder / f"{name}.raw", "tran")
    powers, readings = detector.step_readings(plot, len(levels), step)
    for level, power, reading in zip(levels, powers, readings):
        print(f"  {name}: input {level:+.1f} dBm, output {power:6.2f} dBm, reading {reading:.4f} V")
    return powers, readings


def parser():
    arguments = argparse.ArgumentParser(description="Detector error after the one-point trim")
    arguments.add_argument("--step", type=float, default=STEP_SECONDS,
                           help="length of each power step in seconds")
    return arguments


def main(argv=None):
    options = parser().parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
        temp = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"detector bench: environment variable {missing} is not set", file=sys.stderr)
        return 2
    except ValueError as error:
        print(f"detector bench: bad corner setting ({error})", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"detector bench at {corner}: trim at 25 C and 1.8 V, then {temp:g} C and {vdd:g} V", flush=True)

    try:
        law = detector.read_law()
        runs = [("trim", 25.0, 1.8, "trim", TRIM_LEVELS_DBM),
                ("corner", temp, vdd, "corner", CORNER_LEVELS_DBM)]
        simulate(folder, chain_deck(includes, Path.cwd(), runs, options.step))

        # Trim at 10 dBm, then estimate at the corner
        trim = measure(folder, "trim", TRIM_LEVELS_DBM, options.step)
        coefficient = detector.trim_coefficient(law, *trim)
        print(f"trim_coefficient = {coefficient:.5f}")
        powers, readings = measure(folder, "corner", CORNER_LEVELS_DBM, options.step)
        errors = detector.errors_db(law, coefficient, powers, readings)
    except (detector.DetectorError, RawFileError) as error:
        print(f"detector bench failed: {error}", file=sys.stderr)
        return 1

    for target, error in zip(detector.TARGETS_DBM, errors):
        print(f"  estimate at {target:g} dBm is off by {error:+.3f} dB")
    print(f"error_db = {np.max(np.abs(errors)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
