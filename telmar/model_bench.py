# Model bench: block simulations, the two-stage model, and the chain it is judged against

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from telmar import detector, detector_bench, model
from telmar.rawfile import RawFileError, load, read_raw
from telmar.rf import Window, delivered_power, supply_power

F0 = model.F0
TONE_SPACING = 200e3
BACKOFF_DB = 6.0

# DC tables, wide enough for the model's sweep to 4 dB beyond the input 1 dB point; a swing
# outside a table stops the bench
OUTPUT_GATE = (-2.0, 3.6, 0.1)
OUTPUT_DRAIN = (-0.6, 6.5, 0.1)
DRIVER_GATE = (-2.0, 3.4, 0.1)
DRIVER_DRAIN = (-0.6, 5.5, 0.05)
FEED_SINK = 0.05

# Each drain is solved on its measured impedance up to this harmonic and shorted beyond
HARMONICS = 5

# Gate admittance steps of M2, each long enough for the device charges alone to settle
GATE_AMPLITUDES = tuple(float(value) for value in np.concatenate(([0.02], np.arange(0.15, 1.85, 0.15))))
GATE_FIRST_DWELL = 6e-9
GATE_DWELL = 4e-9
GATE_EDGE = 0.5e-9
GATE_PERIODS = 4
SMALL_GATE = 1e-3

# Chain sweep about the model's input 1 dB point, trapezoidal at 10 ps as in the power bench.
# Each rise in drive lowers M2's drain DC, the neutralisation's DC block carries the step to the
# gate, and the gate's DC node recovers through M2R and the bias filter with a time constant
# near 90 ns. After one step from the small-signal level to the 1 dB point the output was still
# 0.074 dB low at 100 ns and 0.025 dB low at 200 ns (tt), so each step's tail is extrapolated.
# With the extrapolation, OP1dB from these dwells lay within 0.002 dB of the same sweep with
# every dwell 2.5 times as long (ss_hot_bcs), where the readings alone differed by 0.107 dB.
CHAIN_STEPS = ((-16.0, 30e-9), (-6.0, 110e-9), (-3.0, 60e-9), (-2.0, 60e-9), (-1.0, 60e-9), (0.0, 60e-9),
               (1.0, 60e-9), (2.0, 60e-9))
TIME_STEP = 10e-12
WINDOW_PERIODS = 8
# Each step's tail is extrapolated with the recovery time read on the large step, whose tail is
# the clearest. Moves under the floor are taken as the reading's wobble.
RECOVERY_SPACING = 30e-9
TAIL_SPACING = 20e-9
TAIL_FLOOR_DB = 0.002
TAIL_RATIO_LIMIT = 0.95
MODEL_POINTS = 121
MODEL_TOP_DB = 4.0

NOISE_BAND = (1710e6, 1785e6, 16)
NOISE_RECEIVE = 1842.5e6
BOLTZMANN = 1.380649e-23
# Test resistors of the noise check: one rppd and one rhigh, each at zero DC current so
# that only thermal noise is expected, and measured at 10 MHz, well below their own poles
NOISE_CHECK_HZ = 10e6
NOISE_CHECK_LIMITS = (0.9, 1.1)
OP_FALLBACK = re.compile(r"transient op started|source stepping failed", re.I)

TESTER_PINS = """Rtest test 0 1k

* tester loads
Rdet det 0 10meg
Cdet det 0 10p
Rdref dref 0 10meg
Cdref dref 0 10p
Vat atest 0 {vdd-0.2}
"""


def bench_pins(code):
    return "\n" + detector_bench.BOND_WIRE + "\n" + detector_bench.static_pins(code) + TESTER_PINS


CORE = """
XSUP vdd vdda vddd 0 supply
XCORE d2 g2 vg2 vg1 iqleg rfout det dref vdda 0 iref trim2 trim1 trim0 core
XMUX vdda 0 test vg1 iqleg atest test_mux
"""

CHIP = "Xdut rfin rfout vdd 0 iref trim2 trim1 trim0 test det dref atest telmar_drive\n"


class Bench:
    def __init__(self, folder, includes, root, code=detector_bench.NOMINAL_CODE):
        self.folder = folder
        self.pins = bench_pins(code)
        self.includes = includes
        self.root = root
        self.above = detector_bench.parents(Path(includes[1]).read_text(), root)
        self.cpu = 0.0

    def deck(self, title, body):
        lines = [title] + [f".include {path}" for path in self.includes]
        lines += [f".include {Path(self.root) / parent}" for parent in self.above]
        return "\n".join(lines) + "\n" + body + "\n.end\n"

    def run(self, name, title, body, raws=()):
        for raw in raws:
            (self.folder / raw).unlink(missing_ok=True)
        self.cpu += detector_bench.simulate(self.folder, self.deck(title, body), name)
        log = (self.folder / f"{name}.log").read_text()
        if OP_FALLBACK.search(log):
            raise model.ModelError(f"{name}: the operating point failed and fell back to a transient start, "
                                   f"see {self.folder / (name + '.log')}")
        return [self.folder / raw for raw in raws]


def sweep_text(start, stop, step):
    return f"{start:g} {stop:g} {step:g}"


def loop_text(raw, gate_source, drain_source, gate, drain, vectors):
    start, stop, step = gate
    return f""".control
set appendwrite
save {vectors}
let gate = {start:g}
while gate < {stop + step / 2:g}
  alter {gate_source} dc = $&gate
  dc {drain_source} {sweep_text(*drain)}
  write {raw} {vectors}
  let gate = gate + {step:g}
end
.endc"""


def read_table(path, gate_node, drain_source, name):
    """Drain current into the device (A) against gate and drain voltage, one plot per gate value."""
    sweeps = []
    for plot in read_raw(path):
        if "dc" not in plot.plotname.lower():
            raise RawFileError(path, f"unexpected plot {plot.plotname!r} in a DC table")
        gate = plot[gate_node].real
        if np.ptp(gate) > 1e-9:
            raise RawFileError(path, f"gate moves within one drain sweep ({gate[0]:.4f} to {gate[-1]:.4f} V)")
        # ngspice counts a source's current into its + terminal, the drain here
        sweeps.append((float(gate[0]), plot.scale.real, -plot[f"i({drain_source})"].real))
    return model.table_from_sweeps(sweeps, name)


def one_value(path, name, analysis=None):
    plot = load(path, analysis)
    values = plot[name]
    if len(values) != 1:
        raise RawFileError(path, f"expected one point of {name}, found {len(values)}")
    return complex(values[0]) if plot.is_complex else float(values[0].real)


def feed_resistance(path, node):
    """DC resistance of a drain feed from the drain's fall under a sunk current."""
    plot = load(path, "dc")
    sunk = plot.scale.real
    volts = plot[node].real
    if len(sunk) < 2 or np.ptp(sunk) <= 0:
        raise RawFileError(path, "the feed sweep holds fewer than two currents")
    slope = np.polyfit(sunk, volts, 1)[0]
    if not 0 < -slope < 100:
        raise RawFileError(path, f"feed resistance {-slope:.4g} ohm is implausible")
    return float(-slope)


# Block simulations

def harmonic_raws(name):
    return [f"{name}_h{order}.raw" for order in range(2, HARMONICS + 1)]


def harmonic_runs(name, node):
    """AC runs at 2 f0 and up, each written to a file of its own."""
    return "\n".join(f"ac lin 1 {order * F0:.6g} {order * F0:.6g}\nwrite {raw} {node}"
                     for order, raw in enumerate(harmonic_raws(name), start=2))


def harmonic_loads(impedances, conductance):
    """Drain impedances at the harmonics as the device's current sees them, its conductance taken out."""
    return tuple(model.column_without_conductance([impedance], conductance)[0] for impedance in impedances)


def quiescent(bench):
    raw = "quiescent.raw"
    body = bench.pins + f"""
Vrf src 0 dc 0
Rs src rfin 50
Rl rfout 0 50
{CHIP}
.control
op
write {raw} v(xdut.g1) v(xdut.d1) v(xdut.g2) v(xdut.d2) v(vdd) i(vsup)
.endc"""
    path, = bench.run("model_quiescent", "telmar-drive model quiescent point", body, [raw])
    plot = load(path, "operating")
    point = {name: float(plot[name][0].real) for name in ("xdut.g1", "xdut.d1", "xdut.g2", "xdut.d2", "vdd")}
    point["idle"] = -float(plot["i(vsup)"][0].real)
    return point


def output_stage_table(bench):
    raw = "output_stage_dc.raw"
    body = bench.pins + CORE + f"""
Vd2 d2 0 0
Vg2 g2 0 0
Rl rfout 0 50
{loop_text(raw, "vg2", "vd2", OUTPUT_GATE, OUTPUT_DRAIN, "v(g2) i(vd2)")}"""
    path, = bench.run("model_output_stage", "telmar-drive model output stage DC sweep", body, [raw])
    return read_table(path, "g2", "vd2", "M2")


def driver_table(bench):
    raw = "driver_dc.raw"
    body = f"""
Vd1 d1 0 0
Vg1 g1 0 0
XDRV g1 d1 g1 0 driver
{loop_text(raw, "vg1", "vd1", DRIVER_GATE, DRIVER_DRAIN, "v(g1) i(vd1)")}"""
    path, = bench.run("model_driver", "telmar-drive model driver DC sweep", body, [raw])
    return read_table(path, "g1", "vd1", "M1")


def output_network(bench, point):
    """M2's drain view at f0 and its harmonics, with M2 at its quiescent point and its gate held, and
    the feed's DC resistance."""
    body = bench.pins + CORE + f"""
Vg2 g2 0 {point['xdut.g2']:.6g}
Iinj 0 d2 dc 0 ac 1
Isink d2 0 dc 0
XON d2 vdd rfout 0 output_network
XNEU d2 g2 0 neutralisation
Rl rfout 0 50
.control
ac lin 1 {F0:.6g} {F0:.6g}
write output_network_ac.raw v(d2) v(rfout)
* the drain's own impedance at each harmonic
{harmonic_runs("output_network", "v(d2)")}
* switch M2 off and sink current from its drain
alter vg2 dc=0
dc isink 0 {FEED_SINK:g} {FEED_SINK / 2:g}
write output_feed.raw v(d2)
.endc"""
    paths = bench.run("model_output_network", "telmar-drive model output network at f0", body,
                      ["output_network_ac.raw"] + harmonic_raws("output_network") + ["output_feed.raw"])
    ac, feed = paths[0], paths[-1]
    column = np.array([one_value(ac, "v(d2)", "ac"), one_value(ac, "v(rfout)", "ac")])
    harmonic = [one_value(path, "v(d2)", "ac") for path in paths[1:-1]]
    return column, harmonic, feed_resistance(feed, "v(d2)")


def interstage(bench, point):
    """Impedance matrix between M1's drain and M2's gate at f0, and the driver feed's DC resistance.

    M1's gate is held. M2 works into the output network, because the neutralisation leaves a
    little gate-to-drain coupling whose Miller term loads the interstage (0.6 dB of M1's gain at tt).
    """
    body = bench.pins + CORE + f"""
Vg1 g1 0 {point['xdut.g1']:.6g}
XDRV g1 d1 g1 0 driver
Iinj 0 d1 dc 0 ac 1
Igate 0 g2 dc 0 ac 0
Isink d1 0 dc 0
XIS d1 vddd g2 vg2 0 interstage
XON d2 vdd rfout 0 output_network
XNEU d2 g2 0 neutralisation
Rl rfout 0 50
.control
ac lin 1 {F0:.6g} {F0:.6g}
write interstage_drain.raw v(d1) v(g2) v(d2)
* M1's drain impedance at each harmonic
{harmonic_runs("interstage", "v(d1)")}
* drive M2's gate instead
alter iinj acmag=0
alter igate acmag=1
ac lin 1 {F0:.6g} {F0:.6g}
write interstage_gate.raw v(d1) v(g2)
* switch M1 off and sink current from its drain
alter vg1 dc=0
dc isink 0 {FEED_SINK:g} {FEED_SINK / 2:g}
write interstage_feed.raw v(d1)
.endc"""
    paths = bench.run("model_interstage", "telmar-drive model interstage at f0", body,
                      ["interstage_drain.raw"] + harmonic_raws("interstage")
                      + ["interstage_gate.raw", "interstage_feed.raw"])
    drain, harmonic, (gate, feed) = paths[0], paths[1:-2], paths[-2:]
    matrix = np.array([[one_value(drain, "v(d1)", "ac"), one_value(gate, "v(d1)", "ac")],
                       [one_value(drain, "v(g2)", "ac"), one_value(gate, "v(g2)", "ac")]])
    gain = one_value(drain, "v(d2)", "ac") / one_value(drain, "v(g2)", "ac")
    return matrix, gain, [one_value(path, "v(d1)", "ac") for path in harmonic], feed_resistance(feed, "v(d1)")


def gate_admittance(bench, point, output, drain_load, rotation):
    """Change of M2's gate admittance at f0 with gate amplitude, from a stepped transient of the core.

    The gate and drain are bench sources at the core's pins. At each step the drain follows the
    output stage's describing-function swing at that gate amplitude, with its harmonics on the
    measured drain loads, turned by rotation, the small-signal drain gain of the real device over
    the table's. The table has no delay, and M2's
    drain lags its gate 5 to 7 degrees further at f0, which sets the phase of the current that
    Cgd and the neutralisation carry into the gate. The neutralisation carries the drain's swing
    to the gate as well, and the interstage matrix holds it only at the small-signal drain gain,
    so its share of the change is added from that gain's compression.
    """
    amplitudes = np.array(GATE_AMPLITUDES)
    dwells = (GATE_FIRST_DWELL,) + (GATE_DWELL,) * (len(amplitudes) - 1)
    drains, guess = [], None
    for amplitude in amplitudes:
        drains.append(output.solve(amplitude, drain_load, guess))
        guess = drains[-1].unknowns
    swings = [rotation * drain.drain_phasor for drain in drains]
    ends = detector.step_ends(dwells)

    def envelope(values):
        points, begin = [(0.0, 0.0)], 0.0
        for value, end in zip(values, ends):
            points += [(begin + GATE_EDGE, value), (end, value)]
            begin = end
        return detector_bench.pwl(points)

    # Drain harmonics, turned as a delay
    # The device's lag over the table at f0 is taken as a time delay, so the harmonic of order n
    # turns n times as far.
    delay = rotation / abs(rotation)
    orders = range(2, len(output.harmonic_loads) + 2)
    harmonics = [[rotation * delay ** (order - 1) * phasor for order, phasor in zip(orders, drain.drain_harmonics)]
                 for drain in drains]
    sources = "\n".join(f"""Vdr{order} dr{order} 0 pwl({envelope([swing[index].real for swing in harmonics])})
Vdi{order} di{order} 0 pwl({envelope([swing[index].imag for swing in harmonics])})"""
                        for index, order in enumerate(orders))
    terms = "".join(f" + v(dr{order})*cos({order}*2*pi*{F0:.6g}*time) - v(di{order})*sin({order}*2*pi*{F0:.6g}*time)"
                    for order in orders)

    body = "\n.option method=trap\n" + bench.pins + CORE + f"""
* gate and drain swings at the core's pins, the drain's harmonics included
Vga ga 0 pwl({envelope(amplitudes)})
Vdr dr 0 pwl({envelope([swing.real for swing in swings])})
Vdi di 0 pwl({envelope([swing.imag for swing in swings])})
Vdc dc0 0 pwl({envelope([drain.drain_dc - point['xdut.d2'] for drain in drains])})
{sources}
Bg gs 0 v = {point['xdut.g2']:.6g} + v(ga)*cos(2*pi*{F0:.6g}*time)
Vgm gs g2 0
Bd d2 0 v = {point['xdut.d2']:.6g} + v(dc0) + v(dr)*cos(2*pi*{F0:.6g}*time) - v(di)*sin(2*pi*{F0:.6g}*time){terms}
Rl rfout 0 50
.control
save v(g2) i(vgm)
tran {TIME_STEP:g} {float(sum(dwells)):.6g} 0 {TIME_STEP:g}
write output_gate.raw v(g2) i(vgm)
.endc"""
    path, = bench.run("model_output_gate", "telmar-drive model output stage gate admittance", body,
                      ["output_gate.raw"])
    plot = load(path, "tran")
    admittances = []
    for amplitude, end in zip(amplitudes, ends):
        window = Window(plot, F0, end - GATE_PERIODS / F0, GATE_PERIODS)
        gate = window.harmonics("v(g2)", 1)[1]
        if abs(abs(gate) - amplitude) > 0.01 * amplitude + 1e-4:
            raise RawFileError(path, f"gate swing {abs(gate):.4f} V where {amplitude:.4f} V was set")
        admittances.append(window.harmonics("i(vgm)", 1)[1] / gate)
    gains = np.array([swing / amplitude for swing, amplitude in zip(swings, amplitudes)])
    neutralising = neutralisation(bench)
    added = np.array(admittances) - admittances[0] - neutralising * (gains - gains[0])
    print(f"  neutralisation: {neutralising.real * 1e3:.3f}{neutralising.imag * 1e3:+.3f}j mS; M2's drain gain "
          f"{abs(gains[0]):.3f} small-signal, {abs(gains[-1]):.3f} at {amplitudes[-1]:.2f} V", flush=True)
    return model.GateAdmittance(amplitudes, added)


def neutralisation(bench):
    """Admittance of the neutralisation branch from M2's drain to its gate at f0."""
    body = f"""
Vn n 0 dc 0 ac 1
XNEU n 0 0 neutralisation
.control
ac lin 1 {F0:.6g} {F0:.6g}
write neutralisation_ac.raw i(vn)
.endc"""
    path, = bench.run("model_neutralisation", "telmar-drive model neutralisation at f0", body,
                      ["neutralisation_ac.raw"])
    # ngspice counts the source's current into its + terminal, so the branch draws -i
    return -one_value(path, "i(vn)", "ac")


def input_match(bench, point):
    """Source to M1's gate at f0, M1 and M2 at their quiescent points on their own loads."""
    body = bench.pins + CORE + f"""
Vrf src 0 dc 0 ac 1
Rs src s1 50
Vin s1 rfin 0
XPADI rfin 0 pad
XIN rfin g1 0 input_match
XDRV g1 d1 vg1 0 driver
XIS d1 vddd g2 vg2 0 interstage
XON d2 vdd rfout 0 output_network
XNEU d2 g2 0 neutralisation
Rl rfout 0 50
.control
ac lin 1 {F0:.6g} {F0:.6g}
write input_match_ac.raw v(g1) v(rfin) i(vin)
.endc"""
    ac, = bench.run("model_input_match", "telmar-drive model input match at f0", body, ["input_match_ac.raw"])
    impedance = one_value(ac, "v(rfin)", "ac") / one_value(ac, "i(vin)", "ac")
    reflection = (impedance - model.SOURCE_OHMS) / (impedance + model.SOURCE_OHMS)
    return one_value(ac, "v(g1)", "ac"), reflection


def build(bench):
    point = quiescent(bench)
    print(f"  quiescent: M1 gate {point['xdut.g1']:.4f} V, drain {point['xdut.d1']:.4f} V; "
          f"M2 gate {point['xdut.g2']:.4f} V, drain {point['xdut.d2']:.4f} V; "
          f"supply {point['idle'] * 1e3:.2f} mA", flush=True)
    output_table, driver_table_ = output_stage_table(bench), driver_table(bench)
    output_column, output_harmonics, output_feed = output_network(bench, point)
    interstage_matrix, drain_gain, driver_harmonics, driver_feed = interstage(bench, point)
    transfer, reflection = input_match(bench, point)
    driver = model.Stage("M1", driver_table_, point["xdut.g1"], point["xdut.d1"], driver_feed,
                         harmonic_loads(driver_harmonics,
                                        driver_table_.conductance(point["xdut.g1"], point["xdut.d1"])))
    output = model.Stage("M2", output_table, point["xdut.g2"], point["xdut.d2"], output_feed,
                         harmonic_loads(output_harmonics,
                                        output_table.conductance(point["xdut.g2"], point["xdut.d2"])))
    drain_load = model.column_without_conductance(output_column, output.conductance)[0]
    rotation = drain_gain / (output.solve(SMALL_GATE, drain_load).drain_phasor / SMALL_GATE)
    print(f"  M2's drain gain at f0: {abs(rotation):.3f} times the table's at "
          f"{math.degrees(np.angle(rotation)):+.1f} deg", flush=True)
    charge = gate_admittance(bench, point, output, drain_load, rotation)
    cascade = model.Cascade(transfer, reflection, driver, interstage_matrix, charge, output, output_column,
                            point["idle"], float(os.environ["SIGNOFF_VDD"]))

    for stage, load, onward in ((driver, cascade.driver_network[0, 0], cascade.driver_network[1, 0]),
                                (output, cascade.output_side[0], cascade.output_side[1])):
        print(f"  {stage.name}: quiescent {stage.current_bias * 1e3:.2f} mA, "
              f"gm {stage.table.transconductance(stage.gate_bias, stage.drain_bias) * 1e3:.1f} mS, "
              f"gds {stage.conductance * 1e3:.2f} mS, load {load.real:.2f}{load.imag:+.2f}j ohm, "
              f"onward {abs(onward):.2f} ohm at {math.degrees(np.angle(onward)):+.1f} deg, "
              f"feed {stage.feed_ohms:.2f} ohm", flush=True)
    for stage in (driver, output):
        print(f"  {stage.name}'s drain at the harmonics: " + ", ".join(
            f"{abs(load):.2f} ohm at {math.degrees(np.angle(load)):+.0f} deg ({order} f0)"
            for order, load in enumerate(stage.harmonic_loads, start=2)), flush=True)
    omega = 2 * np.pi * F0
    print("  M2 gate change: "
          + ", ".join(f"{charge.added_admittance(amplitude).real * 1e3:+.3f} mS {charge.added_admittance(amplitude).imag / omega * 1e12:+.3f} pF at {amplitude:.1f} V"
                      for amplitude in (0.5, 1.0, 1.5)), flush=True)
    print(f"  input: gate {abs(transfer):.3f} of the source's open-circuit voltage at "
          f"{math.degrees(np.angle(transfer)):+.1f} deg, |S11| {20 * np.log10(abs(reflection)):.1f} dB", flush=True)
    return cascade


# Noise at the quiescent point, and the check that the kit's resistors make noise in it

def noise(bench, temp):
    start, stop, count = NOISE_BAND
    body = bench.pins + f"""
Vrf src 0 dc 0 ac 1
Rs src rfin 50
* the load's own noise is not the amplifier's
Rl rfout 0 50 noisy=0
{CHIP}
* noise check resistors
Ipd 0 npd dc 0 ac 1
Xrpd npd 0 0 rppd w=1u l=10u b=0
Ihi 0 nhi dc 0 ac 1
Xrhi nhi 0 0 rhigh w=0.5u l=18u b=0
.control
noise v(rfout) vrf lin {count} {start:.6g} {stop:.6g}
setplot noise1
write noise_band.raw onoise_spectrum
noise v(rfout) vrf lin 1 {NOISE_RECEIVE:.6g} {NOISE_RECEIVE:.6g}
write noise_receive.raw onoise_spectrum
noise v(npd) ipd lin 1 {NOISE_CHECK_HZ:g} {NOISE_CHECK_HZ:g}
write noise_rppd.raw onoise_spectrum
noise v(nhi) ihi lin 1 {NOISE_CHECK_HZ:g} {NOISE_CHECK_HZ:g}
write noise_rhigh.raw onoise_spectrum
* read both resistors with a small current
alter ipd dc=10u
alter ihi dc=1u
op
write noise_resistors.raw v(npd) v(nhi)
.endc"""
    raws = ["noise_band.raw", "noise_receive.raw", "noise_rppd.raw", "noise_rhigh.raw", "noise_resistors.raw"]
    band, receive, rppd, rhigh, resistors = bench.run("model_noise", "telmar-drive model output noise",
                                                      body, raws)
    floor = {}
    for key, path in (("band", band), ("receive", receive)):
        plot = load(path, "noise")
        density = np.abs(plot["onoise_spectrum"])
        floor[key] = float(np.max(10 * np.log10(density ** 2 / model.LOAD_OHMS / 1e-3)))
    if len(load(band, "noise").scale) != count:
        raise RawFileError(band, f"expected {count} noise frequencies")

    kelvin = temp + 273.15
    ratios = {}
    for key, path, node, current in (("rppd", rppd, "v(npd)", 10e-6), ("rhigh", rhigh, "v(nhi)", 1e-6)):
        ohms = one_value(resistors, node, "operating") / current
        density = abs(one_value(path, "onoise_spectrum", "noise"))
        ratios[key] = density ** 2 / (4 * BOLTZMANN * kelvin * ohms)
        print(f"  noise check: {key} of {ohms:.1f} ohm gives {density * 1e9:.4f} nV/rtHz, "
              f"{ratios[key]:.4f} times 4kTR at {temp:g} C", flush=True)
    return floor, ratios


# Chain sweep on the transistors

def chain(bench, levels, dwells):
    points = detector.envelope_points(levels, dwells)
    stop = float(sum(dwells))
    body = bench.pins + f"""
.option method=trap
* stepped carrier from 50 ohm, DC-blocked in the IP
Venv env 0 pwl({detector_bench.pwl(points)})
Bsrc src 0 v = v(env)*sin(2*pi*{F0:.6g}*time)
Rs src s1 50
Vin s1 rfin 0
Rl rfout 0 50
{CHIP}
.control
save v(src) v(rfin) i(vin) v(rfout) v(vdd) i(vsup)
tran {TIME_STEP:g} {stop:.6g} 0 {TIME_STEP:g}
write chain.raw v(src) v(rfin) i(vin) v(rfout) v(vdd) i(vsup)
.endc"""
    path, = bench.run("model_chain", "telmar-drive model chain power sweep", body, ["chain.raw"])
    return read_chain(load(path, "tran"), levels, dwells)


def read_chain(plot, levels, dwells):
    """Output, gain, phase and PAE at the end of each step, each step's tail extrapolated."""
    ends = detector.step_ends(dwells)

    def reading(end):
        window = Window(plot, F0, end - WINDOW_PERIODS / F0, WINDOW_PERIODS)
        output = window.harmonics("v(rfout)", 1)[1]
        source = window.harmonics("v(src)", 1)[1]
        accepted = delivered_power(window.harmonics("v(rfin)", 1)[1], window.harmonics("i(vin)", 1)[1])
        supply, _ = supply_power(window, [("vdd", "vsup")])
        return float(model.load_dbm(output)), float(np.degrees(np.angle(output / source))), accepted, supply

    # Read the gate's recovery time from the large step's tail
    first, second, third = (reading(ends[1] - lag)[0] for lag in (2 * RECOVERY_SPACING, RECOVERY_SPACING, 0.0))
    recovery = settle_time(first, second, third, RECOVERY_SPACING)
    print(f"  chain: the large step moved {second - first:+.4f} then {third - second:+.4f} dB, "
          + (f"recovery time {recovery * 1e9:.0f} ns" if recovery else "no tail to extrapolate"), flush=True)

    rows = []
    for index, (level, end) in enumerate(zip(levels, ends)):
        pout, phase, accepted, supply = reading(end)
        earlier = reading(end - TAIL_SPACING)[0]
        rest = 0.0
        if index > 0 and recovery:
            ratio = math.exp(-TAIL_SPACING / recovery)
            rest = (pout - earlier) * ratio / (1 - ratio)
        settled = pout + rest
        pae = 100 * (10 ** (settled / 10) * 1e-3 - accepted) / supply
        rows.append((level, settled, settled - level, phase, pae, pout))
        print(f"  chain: input {level:+7.2f} dBm, output {pout:6.3f} dBm read, {settled:6.3f} dBm settled, "
              f"gain {settled - level:6.2f} dB, phase {phase:+7.2f} deg, PAE {pae:5.1f}%", flush=True)
    return np.array(rows)


def settle_time(first, second, third, spacing, floor=TAIL_FLOOR_DB):
    """Time constant of a decaying tail read at three equally spaced times, or None without a tail."""
    early, late = second - first, third - second
    if max(abs(early), abs(late)) < floor:
        return None
    ratio = late / early if early else math.inf
    if not 0 < ratio < TAIL_RATIO_LIMIT:
        raise model.ModelError(f"the chain's output does not settle: it moved {early:+.4f} then {late:+.4f} dB "
                               f"in windows {spacing * 1e9:g} ns apart")
    return -spacing / math.log(ratio)


def write_curve(path, header, rows, corner):
    lines = [f"# generated by telmar.model_bench at {corner}", ",".join(header)]
    lines += [",".join(f"{value:.5g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    print(f"  wrote {path}")


def parser():
    main = argparse.ArgumentParser(description="Two-stage model against the chain")
    main.add_argument("--longer", type=float, default=1.0, metavar="FACTOR",
                      help="multiply every chain dwell by this factor (a one-off settling check, outside CI)")
    return main


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        folder, includes, temp, vdd = detector_bench.environment("model bench")
        code = detector_bench.trim_code(os.environ.get("SIGNOFF_CODE"))
    except detector_bench.SetupError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    root = Path.cwd()
    print(f"model bench at {corner}: {temp:g} C and {vdd:g} V, trim code {code:03b}", flush=True)

    started = os.times()

    try:
        # Check that the netlist holds every block of the chain
        detector_bench.chain_netlist(includes, root, model.ModelError)
        bench = Bench(folder, includes, root, code)

        # Build the model from the block simulations
        cascade = build(bench)
        gain_db = cascade.small_signal_gain_db()
        first = cascade.point(1e-3)[0]
        coarse = cascade.compression_sweep(-40.0)
        _, input_1db = model.op1db(coarse.input_dbm, coarse.output_dbm)
        levels = input_1db + np.array([offset for offset, _ in CHAIN_STEPS])
        curve = cascade.sweep(model.source_amplitude(np.linspace(levels[0] - 6, input_1db + MODEL_TOP_DB,
                                                                 MODEL_POINTS)))
        reference = np.interp(levels[0], curve.input_dbm, curve.gain_db)
        op1db_model, _ = model.op1db(curve.input_dbm, curve.output_dbm, reference)
        print(f"  model: small-signal gain {gain_db:.2f} dB, OP1dB {op1db_model:.2f} dBm "
              f"at {input_1db:.2f} dBm input", flush=True)

        # Two tones 6 dB below the model's OP1dB
        # The model is memoryless, so the 200 kHz spacing enters only as the envelope's period.
        # The figure holds for any spacing that the bias and supply networks follow, and the
        # slowest of them, M2's gate DC node near 100 ns, follows a 5 us beat.
        gain = model.EnvelopeGain(curve, first / 1e-3)
        imd3, tone = model.imd3_at(gain, op1db_model - BACKOFF_DB, each=True)
        imd3_both, _ = model.imd3_at(gain, op1db_model - BACKOFF_DB, each=False)
        print(f"  two tones {TONE_SPACING / 1e3:g} kHz apart (memoryless: the spacing sets only the "
              f"envelope's period): each at {op1db_model - BACKOFF_DB:.2f} dBm from "
              f"{model.available_dbm(tone):.2f} dBm each at the input", flush=True)

        floor, ratios = noise(bench, temp)

        # Chain on the transistors, about the model's input 1 dB point
        dwells = tuple(dwell * arguments.longer for _, dwell in CHAIN_STEPS)
        rows = chain(bench, [float(level) for level in levels], dwells)
        op1db_chain, _ = model.op1db(rows[:, 0], rows[:, 1])
        op1db_read, _ = model.op1db(rows[:, 0], rows[:, 5])
        pae = cascade.pae_pct(curve)
        write_curve(folder / "model_curve.csv", ["pin_dbm", "pout_dbm", "gain_db", "phase_deg", "pae_pct"],
                    np.column_stack([curve.input_dbm, curve.output_dbm, curve.gain_db,
                                     curve.phase_deg - curve.phase_deg[0], pae]), corner)
        phase = np.degrees(np.unwrap(np.radians(rows[:, 3])))
        write_curve(folder / "chain_curve.csv", ["pin_dbm", "pout_dbm", "gain_db", "phase_deg", "pae_pct"],
                    np.column_stack([rows[:, 0], rows[:, 1], rows[:, 2], phase - phase[0], rows[:, 4]]), corner)
        for name, ratio in ratios.items():
            low, high = NOISE_CHECK_LIMITS
            if not low <= ratio <= high:
                raise model.ModelError(f"noise check: the kit's {name} gives {ratio:.3f} times its thermal "
                                       f"noise, so the noise estimate cannot be trusted")
    except (model.ModelError, detector.DetectorError, RawFileError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    finished = os.times()
    seconds = sum(finished[:4]) - sum(started[:4])
    print("output noise at RFOUT is an estimate from .noise at the quiescent point, 50 ohm source, "
          "noiseless load")
    print("noise_band_dbm_hz is the worst across 1710 to 1785 MHz, noise_receive_dbm_hz is at 1842.5 MHz")
    print(f"noise_band_dbm_hz = {floor['band']:.2f}")
    print(f"noise_receive_dbm_hz = {floor['receive']:.2f}")
    print(f"noise_check_rppd = {ratios['rppd']:.4f}")
    print(f"noise_check_rhigh = {ratios['rhigh']:.4f}")
    print(f"gain_db = {gain_db:.3f}")
    print(f"gain_chain_db = {rows[0, 2]:.3f}")
    print(f"op1db_model_dbm = {op1db_model:.3f}")
    print(f"op1db_chain_read_dbm = {op1db_read:.3f}")
    print(f"op1db_chain_dbm = {op1db_chain:.3f}")
    print(f"op1db_error_db = {abs(op1db_model - op1db_chain):.3f}")
    print("imd3_dbc has each tone 6 dB below OP1dB, imd3_both_dbc both tones together")
    print(f"imd3_dbc = {imd3:.2f}")
    print(f"imd3_both_dbc = {imd3_both:.2f}")
    print(f"bench used {seconds:.1f} CPU seconds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
