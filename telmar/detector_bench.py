# Detector bench: one-point trim, then the law at the corner

import argparse
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from telmar import detector
from telmar.rawfile import RawFileError, load

# Probe levels: every corner's 5 dBm point lies above -27 dBm and its 15 dBm point below -3 dBm.
# The chain works at -2 dBm; at +9 dBm, 11 dB beyond, M2's gate swung from -2.2 to 3.1 V and
# ngspice stopped with "Timestep too small" in 3 of 8 mismatch samples at tt.
PROBE_INPUTS_DBM = tuple(float(level) for level in np.arange(-27.0, 0.5, 3.0))
# The trim's 7.5 and 10 dBm points took inputs of -20.3 to -14.8 dBm at 25 C and 1.8 V over the
# 40 samples of the CI run of version 130ea8f, 3.7 dB above the -24 dBm level and 2.7 dB below
# the -12 dBm level; the -9 dBm level drove the output to 15 dBm, where the steps are short.
TRIM_PROBE_INPUTS_DBM = tuple(float(level) for level in np.arange(-24.0, -11.5, 3.0))
PROBE_DWELL = 8e-9
TRIM_TARGETS_DBM = (7.5, detector.TRIM_DBM)
# The held peak follows a step with a time constant near 6 ns (ss_hot), so three windows of
# 16 periods fit in 40 ns with about 0.03 dB still to come, which the settle estimate reports.
# Every point is read against the trim point window by window, so the trim point is held until
# its first window has settled too: with 40 ns there, the two tails nearly cancelled and their
# difference failed the settling check at ss_hot_bcs. The first point of a run also carries the
# chain's start from no carrier.
TRIM_DWELLS = (45e-9, 60e-9)
CORNER_DWELLS = (45e-9, 40e-9, 40e-9, 40e-9, 40e-9)
# The bench runs in one ngspice process in pipe mode and pauses the probe at the end of each
# level: the probe stops one level after its output first reaches the run's highest target, so
# that target lies between two probe levels as before, and the top levels, the costliest to
# simulate, are left out where the gain allows.
# Trapezoidal integration for the carrier runs. Gear's damping at the 10 ps step read the
# small-signal output 0.17 dB below Gear at 5 ps; the trapezoidal rule at 10 ps agrees with
# Gear at 5 ps within 0.01 dB, at 12% less CPU (tt, mismatch sample 2).
METHOD = "trap"
# Largest step of the bench's runs. Against the trapezoidal rule at 5 ps, each point's error
# moved by at most 0.015 dB at 14 ps and 0.012 dB at 10 ps (tt sample 6, ss_hot sample 1 and
# ff_cold sample 1), and 14 ps takes 16 to 27% less CPU. The typical law keeps the 10 ps step.
TIME_STEP = 14e-12
LAW_TIME_STEP = 10e-12
# KLU solves the same points with about 4% less CPU than SPARSE (ss_hot sample 1).
SOLVER = "klu"
TRIM_TEMP, TRIM_VDD = 25.0, 1.8
TRIM_SLOT = detector.TARGETS_DBM.index(detector.TRIM_DBM)
PARENTS = ("ip/core.sp", "ip/telmar_drive.sp")
FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|"
                     r"interrupted due to error|unable to open|unknown subckt", re.I | re.M)


# Bench supply and static pins, shared by every command bench of the chain; trim code 011 is nominal
NOMINAL_CODE = 0b011
BOND_WIRE = """* bench supply through the bond wire
Vsup vsrc_n 0 {vdd}
Rbw vsrc_n bw 0.1
Lbw bw vdd 1n
"""


def static_pins(code=NOMINAL_CODE):
    """Reference current and the trim pins, each tied high or low through 1 kohm."""
    lines = ["* reference current, static pins through 1 kohm", "Iref vdd iref 50u", "Vt2 t2 0 {vdd}"]
    for bit in (2, 1, 0):
        high = (code >> bit) & 1
        lines.append(f"Rt{bit} t2 trim{bit} 1k" if high else f"Rt{bit} trim{bit} 0 1k")
    return "\n".join(lines) + "\n"


def trim_code(text):
    """Trim code from a bench parameter, an integer from 0 to 7; None gives the nominal code."""
    if text is None:
        return NOMINAL_CODE
    try:
        value = float(text)
    except ValueError:
        raise SetupError(f"trim code {text!r} is not an integer from 0 to 7") from None
    if not value.is_integer():
        raise SetupError(f"trim code {text!r} is not an integer from 0 to 7")
    code = int(value)
    if not 0 <= code <= 7:
        raise SetupError(f"trim code {code} is outside 0 to 7")
    return code


STATIC_PINS = static_pins()

@dataclass
class Run:
    name: str
    temp: float
    vdd: float
    inputs: tuple
    dwells: tuple
    time_step: float = TIME_STEP

    @property
    def stop(self):
        return float(sum(self.dwells))


def pwl(points):
    return " ".join(f"{when:.6g} {volts:.6g}" for when, volts in points)


def conditions(run, names):
    """Temperature, supply and selector commands of run, without its transient."""
    selects = "\n".join(f"alter vsel_{name} dc={1 if name == run.name else 0}" for name in names)
    return f"""option temp={run.temp:g}
alter vsup dc={run.vdd:g}
alter vt2 dc={run.vdd:g}
alter vat dc={run.vdd - 0.2:g}
{selects}
"""


def run_block(run, names):
    return f"""
* {run.name} at {run.temp:g} C and {run.vdd:g} V
{conditions(run, names)}tran {run.time_step:.6g} {run.stop:.6g} 0 {run.time_step:.6g}
write {run.name}.raw v(rfout) v(det) v(dref)
"""


def chain_deck(includes, root, runs, above=PARENTS):
    """Whole chain from a stepped 50 ohm source, one transient for each run."""
    names = [run.name for run in runs]
    lines = [chain_circuit(includes, root, runs, above), ".control", "save v(rfout) v(det) v(dref)"]
    lines += [run_block(run, names) for run in runs]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def chain_circuit(includes, root, runs, above=PARENTS):
    """The chain's circuit with each run's envelope and selector, without a control block."""
    names = [run.name for run in runs]
    envelopes = "\n".join(f"Venv_{run.name} env_{run.name} 0 pwl({pwl(detector.envelope_points(run.inputs, run.dwells))})\n"
                          f"Vsel_{run.name} sel_{run.name} 0 0" for run in runs)
    drive = " + ".join(f"v(sel_{name})*v(env_{name})" for name in names)
    lines = ["detector bench chain"]
    lines += [f".include {path}" for path in includes]
    lines += [f".include {Path(root) / parent}" for parent in above]
    lines.append(f"""
.option method={METHOD} {SOLVER}
{BOND_WIRE}
* stepped carrier from 50 ohm, DC-blocked in the IP
{envelopes}
Bsrc src 0 v = ({drive})*sin(2*pi*{detector.F0:.6g}*time)
Rs src rfin 50

{STATIC_PINS}Rtest test 0 1k

* tester loads
Rdet det 0 10meg
Cdet det 0 10p
Rdref dref 0 10meg
Cdref dref 0 10p
Vat atest 0 {{vdd-0.2}}

Rl rfout 0 50
Xdut rfin rfout vdd 0 iref trim2 trim1 trim0 test det dref atest telmar_drive
""")
    return "\n".join(lines) + "\n"


def subcircuits(text):
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M)}


def parents(netlist, root):
    """Parent decks to include, leaving out those the netlist already defines (a drawn core comes extracted)."""
    defined = subcircuits(netlist)
    return [parent for parent in PARENTS if not subcircuits((Path(root) / parent).read_text()) <= defined]


def missing_cells(netlist, root):
    """Blocks that the top level instantiates but the netlist does not define."""
    defined = subcircuits(netlist)
    needed, above = set(), set()
    for parent in parents(netlist, root):
        text = (Path(root) / parent).read_text()
        above |= subcircuits(text)
        for line in text.splitlines():
            if re.match(r"\s*x", line, re.I):
                needed.add([word for word in line.split() if "=" not in word][-1].lower())
    return sorted(needed - above - defined)


class SetupError(Exception):
    pass


def environment(what):
    """Run folder, the header and netlist to include, temperature and supply, from signoff's environment."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
        return folder, includes, float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise SetupError(f"{what}: environment variable {missing} is not set") from None
    except ValueError as error:
        raise SetupError(f"{what}: bad corner setting ({error})") from None


def chain_netlist(includes, root, error=detector.DetectorError):
    """The netlist's text, once it is known to hold every block of the chain."""
    try:
        netlist = Path(includes[1]).read_text()
    except OSError as failure:
        raise error(f"cannot read the netlist {includes[1]} ({failure.strerror})") from None
    missing = missing_cells(netlist, root)
    if missing:
        raise error(f"the netlist lacks {', '.join(missing)}; "
                    f"list every block of the chain in the bench's cell")
    return netlist


def simulate(folder, deck_text, name):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    print(f"running ngspice on {deck}", flush=True)
    before = os.times()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    return judged(result.returncode, result.stdout + result.stderr, log, before)


def judged(code, output, log, before):
    """CPU seconds of an ngspice run that ended with code, once its output shows no failure."""
    after = os.times()
    seconds = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    print(f"ngspice finished with code {code}, {seconds:.1f} CPU seconds", flush=True)
    failure = FAILURE.search(output)
    if code != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit code {code}"
        raise detector.DetectorError(f"ngspice failed ({reason}), see {log}")
    return seconds


def probe(folder, includes, root, conditions, levels=None, time_step=TIME_STEP):
    """Output power against input at each (temp, vdd), from short steps.

    levels maps a condition to its own input levels; the others take PROBE_INPUTS_DBM.
    The probe takes the bench's own step: at 20 ps it read the small-signal output 0.35 dB below
    the 10 ps bench, so nearly every sample missed its points and ran a second time.
    """
    levels = levels or {}
    runs = []
    for index, (temp, vdd) in enumerate(conditions):
        inputs = levels.get((temp, vdd), PROBE_INPUTS_DBM)
        runs.append(Run(f"probe{index}", temp, vdd, inputs, (PROBE_DWELL,) * len(inputs), time_step))
    simulate(folder, chain_deck(includes, root, runs, parents(Path(includes[1]).read_text(), root)), "probe")
    curves = {}
    for run, condition in zip(runs, conditions):
        outputs = detector.probe_powers(load(folder / f"{run.name}.raw", "tran"), run.dwells)
        print(f"  probe at {condition[0]:g} C, {condition[1]:g} V: " +
              ", ".join(f"{level:+.0f}>{power:.1f}" for level, power in zip(run.inputs, outputs)) + " dBm")
        curves[condition] = (np.array(run.inputs), outputs)
    return curves


def measure(folder, includes, root, runs, deck):
    simulate(folder, chain_deck(includes, root, runs, parents(Path(includes[1]).read_text(), root)), deck)
    return {run.name: detector.step_points(load(folder / f"{run.name}.raw", "tran"), run.dwells) for run in runs}


def place_and_measure(folder, includes, root, plan, curves, steps=None):
    """Place each run's inputs from the probe, simulate, and retry once for a missed point.

    steps(runs, name) simulates the runs and returns their points; by default each set of runs is a deck.
    """
    steps = steps or (lambda runs, name: measure(folder, includes, root, runs, name))
    runs = [Run(name, temp, vdd, tuple(detector.place_inputs(*curves[(temp, vdd)], targets, name)), dwells)
            for name, temp, vdd, targets, dwells in plan]
    results = steps(runs, "detector_bench")
    missed = {run.name: detector.placement_misses(results[run.name][0][:, -1], targets)
              for run, (_, _, _, targets, _) in zip(runs, plan)}
    if not any(missed.values()):
        return runs, results

    # Correct the inputs by the points' own misses, then simulate once more
    print("  points off target: " + "; ".join(f"{name} {points}" for name, points in missed.items() if points))
    runs = [Run(run.name, run.temp, run.vdd,
                tuple(detector.correct_inputs(run.inputs, results[run.name][0][:, -1], targets,
                                              *curves[(run.temp, run.vdd)])), run.dwells)
            for run, (_, _, _, targets, _) in zip(runs, plan)]
    results = steps(runs, "detector_bench_retry")
    for run, (_, _, _, targets, _) in zip(runs, plan):
        powers = results[run.name][0][:, -1]
        missed = detector.placement_misses(powers, targets)
        if missed:
            index = missed[0]
            raise detector.DetectorError(f"{run.name} run: point {index + 1} reached {powers[index]:.2f} dBm "
                                         f"for a target of {targets[index]:g} dBm after one correction")
    return runs, results


class Session:
    """ngspice in pipe mode on one circuit, so that the bench can pause a transient and change its drive."""

    def __init__(self, folder, name, circuit):
        self.folder, self.name, self.count = folder, name, 0
        deck = folder / f"{name}.sp"
        deck.write_text(circuit + ".end\n")
        self.log_path = folder / f"{name}.log"
        print(f"running ngspice on {deck}", flush=True)
        self.before = os.times()
        with self.log_path.open("w") as log:
            self.process = subprocess.Popen(["ngspice", "-p"], cwd=folder, stdin=subprocess.PIPE, stdout=log,
                                            stderr=subprocess.STDOUT, text=True)
        self.send(f"set noaskquit\nsource {deck.name}\nsave v(rfout) v(det) v(dref)")

    def __enter__(self):
        return self

    def __exit__(self, *failure):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()

    def send(self, commands):
        """Give ngspice these commands and wait until it has carried them out."""
        self.count += 1
        marker = self.folder / f".{self.name}_done_{self.count}"
        marker.unlink(missing_ok=True)
        try:
            self.process.stdin.write(f"{commands}\nshell touch {marker.name}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        while not marker.exists():
            if self.process.poll() is not None:
                raise detector.DetectorError(f"ngspice stopped with code {self.process.returncode} "
                                             f"before it had run its commands, see {self.log_path}")
            time.sleep(0.01)
        marker.unlink()

    def close(self):
        """Quit ngspice, check its log, and return its CPU seconds."""
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        code = self.process.wait()
        return judged(code, self.log_path.read_text(), self.log_path, self.before)


def alter_envelope(run):
    values = " ".join(f"{when:.9g} {volts:.6g}" for when, volts in detector.envelope_points(run.inputs, run.dwells))
    return f"alter @venv_{run.name}[pwl] = [ {values} ]"


def record(session, raw, end):
    """The transient written to raw, once it is known to reach end."""
    plot = load(session.folder / raw, "tran")
    reached = float(plot.scale.real[-1])
    if reached < end * (1 - 1e-9):
        raise detector.DetectorError(f"the transient stopped at {reached * 1e9:.2f} ns, before "
                                     f"{end * 1e9:.2f} ns; see {session.log_path}")
    return plot


def save(raw):
    return f"write {raw} v(rfout) v(det) v(dref)"


def probe_enough(outputs, top):
    """The probe stops one level after its output first reaches top, so that top lies between two levels."""
    return len(outputs) >= 2 and outputs[-2] >= top


def climb(session, run, names, top):
    """Probe run's levels, pausing at the end of each, until probe_enough holds.

    Returns the levels probed and their output powers. After an earlier transient, ngspice warns
    that the first level's breakpoint lies in the past, since it compares it with the earlier
    transient's time; the stop condition itself still holds, and the probe pauses there.
    """
    raw = f"{run.name}_probe.raw"
    ends = detector.step_ends(run.dwells)
    session.send(f"{conditions(run, names)}delete all\n{alter_envelope(run)}\nstop when time > {ends[0]:.9g}\n"
                 f"tran {run.time_step:.6g} {run.stop:.9g} 0 {run.time_step:.6g}\n{save(raw)}")
    for count in range(1, len(run.inputs) + 1):
        outputs = detector.probe_powers(record(session, raw, ends[count - 1]), run.dwells[:count])
        if count == len(run.inputs) or probe_enough(outputs, top):
            break
        session.send(f"delete all\nstop when time > {ends[count]:.9g}\nresume\n{save(raw)}")
    print(f"  probe at {run.temp:g} C, {run.vdd:g} V: " +
          ", ".join(f"{level:+.0f}>{power:.1f}" for level, power in zip(run.inputs, outputs)) + " dBm")
    return np.array(run.inputs[:count]), outputs


def session_steps(session, names, runs):
    """Each run in a transient of its own in the session, from the chain's start."""
    results = {}
    for run in runs:
        session.send(f"{conditions(run, names)}delete all\n{alter_envelope(run)}\n"
                     f"tran {run.time_step:.6g} {run.stop:.9g} 0 {run.time_step:.6g}\n{save(run.name + '.raw')}")
        results[run.name] = detector.step_points(record(session, run.name + ".raw", run.stop), run.dwells)
    return results


def report(law, runs, results):
    """Print every point and return (coefficient, errors, settle changes)."""
    trim_powers, trim_readings = results["trim"]
    coefficients = [detector.trim_coefficient(law, power, reading)
                    for power, reading in zip(trim_powers[-1], trim_readings[-1])]
    for run in runs:
        for level, powers, readings in zip(run.inputs, *results[run.name]):
            print(f"  {run.name}: input {level:+7.2f} dBm, output {powers[-1]:6.2f} dBm, "
                  f"reading {readings[-1]:.4f} V")

    corner_powers, corner_readings = results["corner"]
    errors = np.array([detector.point_errors(law, coefficient, corner_powers[:, slot], corner_readings[:, slot])
                       for slot, coefficient in enumerate(coefficients)]).T
    changes = np.array([detector.settle_change(history) for history in errors])
    for power, history, change in zip(corner_powers[:, -1], errors, changes):
        print(f"  at {power:6.2f} dBm the estimate is off by {history[-1]:+.3f} dB, "
              f"and would move {change:+.4f} dB if held longer")
    return coefficients[-1], errors[:, -1], changes


def write_points(path, results, errors, changes):
    """Write the corner run's points, for the datasheet."""
    powers, readings = results["corner"]
    lines = ["# Detector bench points after the one-point trim, written by python3 -m telmar.detector_bench",
             "pout_dbm,reading_v,error_db,settle_db"]
    lines += [f"{power:.4f},{reading:.6f},{error:.4f},{change:.4f}"
              for power, reading, error, change in zip(powers[:, -1], readings[:, -1], errors, changes)]
    path.write_text("\n".join(lines) + "\n")


def held_longer(session, names, law, coefficient, run, errors, extra):
    """Repeat the corner run with every point held longer, and return each point's change in dB."""
    longer = Run(run.name, run.temp, run.vdd, run.inputs, tuple(dwell + extra for dwell in run.dwells))
    powers, readings = session_steps(session, names, [longer])[run.name]
    held_errors = detector.point_errors(law, coefficient, powers[:, -1], readings[:, -1])
    changes = held_errors - errors
    for power, change in zip(powers[:, -1], changes):
        print(f"  at {power:6.2f} dBm, held {extra * 1e9:g} ns longer, the estimate moved {change:+.4f} dB")
    return changes


def bench_plan(temp, vdd):
    """Runs as (name, temp, vdd, targets, dwells), and the probe levels of each condition.

    Where the corner is the trim's own condition (tt), its 10 dBm point is the trim.
    """
    levels = {(temp, vdd): PROBE_INPUTS_DBM}
    if (temp, vdd) == (TRIM_TEMP, TRIM_VDD):
        held = CORNER_DWELLS[:TRIM_SLOT] + TRIM_DWELLS[-1:] + CORNER_DWELLS[TRIM_SLOT + 1:]
        return [("corner", temp, vdd, detector.TARGETS_DBM, held)], levels
    levels[(TRIM_TEMP, TRIM_VDD)] = TRIM_PROBE_INPUTS_DBM
    return [("trim", TRIM_TEMP, TRIM_VDD, TRIM_TARGETS_DBM, TRIM_DWELLS),
            ("corner", temp, vdd, detector.TARGETS_DBM, CORNER_DWELLS)], levels


def parser():
    main = argparse.ArgumentParser(description="Detector error after the one-point trim")
    main.add_argument("--longer", type=float, default=0.0, metavar="SECONDS",
                      help="also hold every corner point this much longer and print the change "
                           "(a one-off settling check, outside CI)")
    return main


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        folder, includes, temp, vdd = environment("detector bench")
    except SetupError as error:
        print(error, file=sys.stderr)
        return 2
    root = Path.cwd()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"detector bench at {corner}: trim at {TRIM_TEMP:g} C and {TRIM_VDD:g} V, "
          f"then {temp:g} C and {vdd:g} V", flush=True)
    started = os.times()

    try:
        # Check that the netlist holds every block of the chain
        chain_netlist(includes, root)
        law = detector.read_law()

        # Probe the chain, then trim at 10 dBm and step through the targets
        plan, levels = bench_plan(temp, vdd)
        names = [name for name, *_ in plan]
        placeholders = [Run(name, temp, vdd, (-99.0,), (PROBE_DWELL,)) for name in names]
        circuit = chain_circuit(includes, root, placeholders, parents(Path(includes[1]).read_text(), root))
        with Session(folder, "detector_bench", circuit) as session:
            curves = {}
            for name, run_temp, run_vdd, targets, _ in plan:
                inputs = levels[(run_temp, run_vdd)]
                probe_run = Run(name, run_temp, run_vdd, inputs, (PROBE_DWELL,) * len(inputs))
                curves[(run_temp, run_vdd)] = climb(session, probe_run, names, max(targets))
            runs, results = place_and_measure(folder, includes, root, plan, curves,
                                              lambda runs, _: session_steps(session, names, runs))
            if "trim" not in results:
                results["trim"] = tuple(values[:TRIM_SLOT + 1] for values in results["corner"])
            coefficient, errors, changes = report(law, runs, results)
            write_points(folder / "points.csv", results, errors, changes)
            error_db, settle_db = detector.worst(errors), detector.worst(changes)
            if arguments.longer > 0:
                held = held_longer(session, names, law, coefficient, runs[-1], errors, arguments.longer)
                print(f"settle_direct_db = {detector.worst(held):.4f}")
            session.close()
    except (detector.DetectorError, RawFileError, OSError) as error:
        print(f"detector bench failed: {error}", file=sys.stderr)
        return 1

    finished = os.times()
    seconds = sum(finished[:4]) - sum(started[:4])
    print(f"trim_coefficient = {coefficient:.5f}")
    print(f"settle_db = {settle_db:.4f}")
    print(f"error_db = {error_db:.4f}")
    print(f"bench used {seconds:.1f} CPU seconds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
