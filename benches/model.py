#!/usr/bin/env python3
"""Model bench of lialna."""

import itertools
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
COMMON = ROOT / "benches" / "common"
TOP = ROOT / "ip" / "lialna.spice"
VERILOG_A = ROOT / "model" / "lialna.va"

# model card of the parameter files
CARD = "lialna_model"

F0 = measure.F0
TONES = (2.40e9, 2.44e9)
LOWER_IM3 = 2 * TONES[0] - TONES[1]
UPPER_IM3 = 2 * TONES[1] - TONES[0]
SUM = TONES[0] + TONES[1]

# Every product of the two tones lies on the 40 MHz grid, so a 25 ns window holds whole cycles
# of each. The bins at 2.20 and 2.68 GHz hold only products of eleventh order and above, so they
# show the numerical floor.
WINDOW_S = 25e-9
SETTLE_S = 10e-9
STEP_S = 2e-12
FLOOR_BINS = (2.20e9, 2.68e9)

# fit band of the core's admittances
FIT_FREQS = (2.36e9, 2.40e9, 2.44e9, 2.48e9, 2.52e9)

# drive levels
CORE_LG_V = 0.02
DRAIN_TONE_A = 1.5e-3
MODEL_LEVELS_DBM = (-35.0, -30.0, -25.0)
TRANSISTOR_LEVELS_DBM = (-30.0, -25.0)

# acceptance of a two-tone record
FLOOR_MARGIN_DB = 20.0
IM3_SLOPE = (3.0, 0.3)
FUND_SLOPE = (1.0, 0.1)

# voltage across Rfeed for its resistance
FEED_TEST_V = 0.01

# largest relative misfit of the core's admittances
FIT_TOLERANCE = 0.1

# noise sweep, as benches/noise.spice
NOISE_POINTS = 9

# reference resistor of the load noise run
NOISE_REFERENCE_OHMS = 1e3

# largest negative eigenvalue of a noise correlation matrix, as a share of its largest
NOISE_TOLERANCE = 1e-6

# The quadrature path is a current into an inductor of 1 ohm at F0.
QUADRATURE_H = 1 / (2 * math.pi * F0)

# model noise sources, in the order of the mapping
NOISE_NODES = ("gate", "source", "drain")

# ngspice's messages for an operating point that it did not find
OP_FAILURES = (
    "singular matrix",
    "gmin stepping failed",
    "source stepping failed",
    "transient op started",
    "operating point not found",
)

COIL_Q = 10.0
COIL_F = 2.44e9

# the core's elements, in the order of the fit, with their start values
CORE_START = {
    "clg": 50e-15,
    "cgs": 300e-15,
    "cgd": 10e-15,
    "c_gate_mid": 150e-15,
    "c_gate": 50e-15,
    "gm": 60e-3,
    "c_trans": 100e-15,
    "gds": 5e-3,
    "c_mid": 500e-15,
    "gm_cascode": 100e-3,
    "g_cascode": 1e-4,
    "c_cascode": 50e-15,
    "c_source": 100e-15,
    "c_drain": 150e-15,
    "g_drain": 1e-4,
}

# elements that may take either sign; the rest are fitted on a log scale
SIGNED = ("c_trans",)

NODES = ("lg", "gate", "mid", "source", "drain")
PORTS = ("lg", "source", "drain")
PORTS_DC = ("lg", "deg", "drain")
INNER = ("gate", "mid")


# values and files

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasureError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def top_level():
    """The top level without its includes, and its three coils."""
    if not TOP.is_file():
        raise MeasureError(f"{TOP}: missing")
    lines = [line for line in TOP.read_text().splitlines() if not line.lower().startswith(".include")]
    coils = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() in ("xlg", "xldeg", "xlout"):
            values = dict(field.split("=", 1) for field in fields if "=" in field)
            if "l" not in values:
                raise MeasureError(f"{TOP}: {fields[0]} has no l=")
            coils[fields[0].lower()[1:] + "_h"] = spice_number(values["l"])
    if len(coils) != 3:
        raise MeasureError(f"{TOP}: expected xlg, xldeg and xlout, found {sorted(coils)}")
    return "\n".join(lines), coils


def netlist_rows(netlist):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise MeasureError(f"{netlist}: missing")
    return [line.split() for line in netlist.read_text().splitlines()]


def gate_net(rows, netlist):
    """The net that the MIMs on lg share, which is M1's gate."""
    gates = {
        fields[2] if fields[1] == "lg" else fields[1]
        for fields in rows
        if len(fields) > 3 and fields[0][:1] in "xX" and "cap_mim" in fields[3] and "lg" in fields[1:3]
    }
    if len(gates) != 1:
        raise MeasureError(f"{netlist}: expected the MIMs on lg to share one other net, found {sorted(gates)}")
    return gates.pop()


def coupling_lines(netlist):
    """Netlist lines between lg and the gate net, renamed onto the nodes lg and gate.

    Cdc is read from the netlist because 9.5 pF in series with the gate barely shows at lg, and
    the port runs cannot tell it from the gate's other capacitance.
    """
    rows = netlist_rows(netlist)
    gate = gate_net(rows, netlist)
    found = []
    for fields in rows:
        if len(fields) > 3 and fields[0][:1] in "xXcC" and {fields[1], fields[2]} == {"lg", gate}:
            nodes = ["lg" if node == "lg" else "gate" for node in fields[1:3]]
            found.append(" ".join([f"{fields[0]}_cdc"] + nodes + fields[3:]))
    return found


def feed_lines(netlist):
    """Poly resistor lines from the gate net to the bias, renamed onto gate, bias and 0.

    Rfeed is read from the netlist for the same reason as Cdc. The bias side is an inner net of
    the core, and its bypass makes it AC ground.
    """
    rows = netlist_rows(netlist)
    gate = gate_net(rows, netlist)
    resistors = [
        fields
        for fields in rows
        if len(fields) > 4 and fields[0][:1] in "xX" and "__res_" in fields[4] and gate in fields[1:3]
    ]
    biases = {fields[2] if fields[1] == gate else fields[1] for fields in resistors}
    if len(biases) != 1 or "lg" in biases:
        raise MeasureError(f"{netlist}: expected the resistors on the gate to reach one bias net, found {sorted(biases)}")
    bias = biases.pop()
    found = []
    for fields in resistors:
        names = {gate: "gate", bias: "bias", "vss": "0"}
        if fields[3] not in names:
            raise MeasureError(f"{netlist}: {fields[0]} has its body on {fields[3]}, not vss")
        nodes = [names[node] for node in fields[1:4]]
        found.append(" ".join([f"{fields[0]}_feed"] + nodes + fields[4:]))
    return found


def va_parameters(path=VERILOG_A):
    """Names and defaults of the model's parameters, in the order of its source."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    pattern = r"^\s*(?:\(\*[^*]*\*\)\s*)?parameter\s+(?:real|integer)\s+(\w+)\s*=\s*([^\s;]+)"
    found = re.findall(pattern, path.read_text(), re.MULTILINE)
    if not found:
        raise MeasureError(f"{path}: no parameters found")
    return {name: float(default) for name, default in found}


def parameter_card(values, corner):
    """Text of model/lialna_CORNER.inc: a .model card with every parameter of the model."""
    names = list(va_parameters())
    values = dict(values, mixer=1)
    missing = [name for name in names if name not in values]
    unknown = sorted(set(values) - set(names))
    if missing or unknown:
        raise MeasureError(f"the fit and {VERILOG_A.name} differ: missing {missing}, unknown {unknown}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise MeasureError(f"parameters not finite: {bad}")
    command = f"signoff sim signoff/lialna.toml model --corner {corner} --samples 0"
    lines = [f"* lialna model at {corner}, written by the model bench: {command}", f".model {CARD} lialna"]
    lines += [f"+ {name}={values[name]:.8g}" for name in names]
    return "\n".join(lines) + "\n"


def read_parameter_card(path):
    """Parameters of a model/lialna_CORNER.inc, checked against the Verilog-A source."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines or not re.match(r"\* lialna model at \w+, written by the model bench: signoff sim ", lines[0]):
        raise MeasureError(f"{path}: the first line does not name the model bench and its command")
    if len(lines) < 2 or lines[1].split() != [".model", CARD, "lialna"]:
        raise MeasureError(f"{path}: the second line is not '.model {CARD} lialna'")

    values = {}
    for number, line in enumerate(lines[2:], start=3):
        match = re.fullmatch(r"\+ (\w+)=(\S+)", line)
        if not match:
            raise MeasureError(f"{path}:{number}: not a parameter line: {line!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {name} is not a number: {text}") from None
        if not math.isfinite(value) or name in values:
            raise MeasureError(f"{path}:{number}: {name} is not finite or given twice")
        values[name] = value

    names = list(va_parameters())
    if list(values) != names:
        missing = [name for name in names if name not in values]
        unknown = [name for name in values if name not in names]
        raise MeasureError(f"{path}: parameters differ from {VERILOG_A.name}: missing {missing}, unknown {unknown}")
    return values


# simulation

def simulate(folder, name, body, control):
    """Write and run one deck in folder; the caller reads what it wrote."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    text = "\n".join(
        [
            f"lialna model bench, {name}",
            f".include {header}",
            f".include {netlist}",
            body,
            ".control",
            "set num_threads=1",
            "set wr_vecnames",
            "set wr_singlescale",
            control,
            ".endc",
            ".end",
            "",
        ]
    )
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    started = child_cpu()
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=900
        )
    except FileNotFoundError:
        raise MeasureError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: ngspice timed out") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    check_log(name, log, result.returncode)
    return child_cpu() - started


def check_log(name, log, status=0):
    """Fail on an error, or on an operating point that ngspice did not find directly."""
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|.*fatal)", line, re.IGNORECASE)]
    if status != 0 or errors:
        detail = errors[0] if errors else f"exit status {status}"
        raise MeasureError(f"{name}: ngspice failed ({detail.strip()}), see {name}.log")

    # A failed operating point falls back on a transient one, which can leave the bias loop at zero.
    missed = [line for line in log.splitlines() if any(text in line.lower() for text in OP_FAILURES)]
    if missed:
        raise MeasureError(f"{name}: no operating point ({missed[0].strip()}), see {name}.log")


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def supply_lines(vdd):
    return "\n".join(
        [
            f"vsupply vdd 0 {vdd}",
            f"venable en_drive 0 {vdd}",
            "renable en_drive en 1k",
            f"vlo_on lo_on 0 {vdd}",
            "vlo_off lo_off 0 0",
        ]
    )


def fixtures():
    return "\n".join(f".include {COMMON / name}" for name in ("port.spice", "package.spice", "mixer_load.spice"))


def two_tone_source(open_amplitude):
    return "\n".join(
        [
            f"vtone1 src1 0 dc 0 sin(0 {open_amplitude:.6g} {TONES[0]:.6g})",
            f"vtone2 src src1 dc 0 sin(0 {open_amplitude:.6g} {TONES[1]:.6g})",
        ]
    )


def tran_control(vectors, output):
    stop = SETTLE_S + WINDOW_S
    return f"tran {STEP_S:.3g} {stop:.4g} 0 {STEP_S:.3g}\nwrdata {output} {vectors}"


def open_amplitude(pin_dbm):
    """Open-circuit peak voltage of a 50 ohm source with pin_dbm available."""
    return 2 * math.sqrt(2 * measure.Z0 * 1e-3 * 10 ** (pin_dbm / 10))


def level_dbm(amplitude):
    """A peak voltage as the power it would give in 50 ohm, so that pout - pin is the gain."""
    return 10 * math.log10(amplitude**2 / (2 * measure.Z0) / 1e-3)


# linear network of the core

def branch_stamper(matrix, index):
    """Function that adds a two-terminal admittance between nodes a and b (None is ground)."""

    def branch(a, b, admittance):
        matrix[index[a], index[a]] += admittance
        if b is not None:
            matrix[index[b], index[b]] += admittance
            matrix[index[a], index[b]] -= admittance
            matrix[index[b], index[a]] -= admittance

    return branch


def nodal_matrix(values, frequency):
    """Nodal admittance of the core's model, nodes in NODES, ground eliminated."""
    omega = 2 * math.pi * frequency
    index = {node: number for number, node in enumerate(NODES)}
    matrix = np.zeros((len(NODES), len(NODES)), dtype=complex)
    branch = branch_stamper(matrix, index)

    def source(leaves, enters, plus, minus, gain):
        # current gain * V(plus, minus) out of node leaves and into node enters
        for node, sign in ((leaves, 1), (enters, -1)):
            if node is None:
                continue
            matrix[index[node], index[plus]] += sign * gain
            if minus is not None:
                matrix[index[node], index[minus]] -= sign * gain

    branch("lg", "gate", 1j * omega * values["cdc"])
    branch("lg", None, 1j * omega * values["clg"])
    branch("gate", "source", 1j * omega * values["cgs"])
    branch("gate", "drain", 1j * omega * values["cgd"])
    branch("gate", "mid", 1j * omega * values["c_gate_mid"])
    branch("gate", None, 1j * omega * values["c_gate"] + 1 / values["r_feed"])
    source("mid", "source", "gate", "source", values["gm"] + 1j * omega * values["c_trans"])
    branch("mid", "source", values["gds"])
    branch("mid", None, 1j * omega * values["c_mid"])
    branch("source", None, 1j * omega * values["c_source"])
    source("drain", "mid", "mid", None, -values["gm_cascode"])
    branch("drain", "mid", values["g_cascode"] + 1j * omega * values["c_cascode"])
    branch("drain", None, values["g_drain"] + 1j * omega * values["c_drain"])
    return matrix


def split(matrix):
    ports = [NODES.index(node) for node in PORTS]
    inner = [NODES.index(node) for node in INNER]
    return (
        matrix[np.ix_(ports, ports)],
        matrix[np.ix_(ports, inner)],
        matrix[np.ix_(inner, ports)],
        matrix[np.ix_(inner, inner)],
    )


def port_admittances(values, frequency):
    """Admittances at lg, source (deg) and drain, with the gate and cascode nodes eliminated."""
    outer, across, back, inner = split(nodal_matrix(values, frequency))
    return outer - across @ np.linalg.solve(inner, back)


def gate_transfer(values, frequency):
    """V(gate) for 1 V at lg, with deg and drain at AC ground."""
    _, _, back, inner = split(nodal_matrix(values, frequency))
    drive = np.array([1.0, 0.0, 0.0])
    return np.linalg.solve(inner, -back @ drive)[INNER.index("gate")]


def device_to_drain(values, frequency):
    """Drain port current for 1 A of device current from mid to source, ports at AC ground."""
    _, across, _, inner = split(nodal_matrix(values, frequency))
    injected = np.zeros(len(INNER), dtype=complex)
    injected[INNER.index("mid")] = -1.0
    inner_voltages = np.linalg.solve(inner, injected)
    return (across @ inner_voltages)[PORTS.index("drain")]


def fit_core(admittances, freqs, known):
    """Fit the core's elements to measured port admittances (array [freq, 3, 3]).

    known holds the elements read from the netlist (cdc and r_feed).
    """
    names = list(CORE_START)
    start = np.array([CORE_START[name] for name in names])
    weight = np.abs(admittances) + 1e-3
    signed = np.array([name in SIGNED for name in names])

    # Weight each entry by its size plus 1 mS, so that the small lg-to-drain entries do not
    # steer the fit.

    def values_of(exponents):
        values = dict(zip(names, start * np.where(signed, exponents, np.exp(exponents))))
        values.update(known)
        return values

    def residual(exponents):
        values = values_of(exponents)
        model = np.array([port_admittances(values, frequency) for frequency in freqs])
        error = (model - admittances) / weight
        return np.concatenate([error.real.ravel(), error.imag.ravel()])

    # Trial steps can overflow exp(), and the solver then refuses the step. Silence the warning,
    # whose source line the sign-off command would read as a figure.
    with np.errstate(over="ignore", invalid="ignore"):
        solution = least_squares(residual, np.zeros(len(names)), xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=20000)
    values = values_of(solution.x)
    misfit = float(np.max(np.hypot(*np.split(residual(solution.x), 2))))
    return values, misfit


# two-tone records

def two_tone_levels(time, values, start, stop):
    """Fundamental at 2.44 GHz, both IM3 products and the floor, as peak amplitudes."""
    amplitude = {
        "fundamental": measure.tone_amplitude(time, values, TONES[1], start, stop),
        "lower": measure.tone_amplitude(time, values, LOWER_IM3, start, stop),
        "upper": measure.tone_amplitude(time, values, UPPER_IM3, start, stop),
        "floor": max(measure.tone_amplitude(time, values, bin_, start, stop) for bin_ in FLOOR_BINS),
    }
    return amplitude


def check_record(record):
    """Refuse a two-tone record near the floor or that does not scale 1:1 and 3:1.

    record is a list of (pin_dbm, amplitudes) with amplitudes as two_tone_levels gives them.
    """
    if len(record) < 2:
        raise MeasureError("a two-tone record needs at least two input levels")
    record = sorted(record, key=lambda entry: entry[0])
    for pin, amplitude in record:
        for side in ("lower", "upper"):
            margin = 20 * math.log10(amplitude[side] / max(amplitude["floor"], 1e-30))
            if margin < FLOOR_MARGIN_DB:
                raise MeasureError(
                    f"the {side} IM3 product at {pin:g} dBm is {margin:.1f} dB above the numerical floor, "
                    f"under {FLOOR_MARGIN_DB:g} dB"
                )
    for (pin_a, low), (pin_b, high) in zip(record, record[1:]):
        step = pin_b - pin_a
        if step <= 0:
            raise MeasureError("two records at one input level")
        checks = [("fundamental", FUND_SLOPE)] + [(side, IM3_SLOPE) for side in ("lower", "upper")]
        for name, (slope, tolerance) in checks:
            measured = 20 * math.log10(high[name] / low[name]) / step
            if abs(measured - slope) > tolerance:
                raise MeasureError(
                    f"the {name} tone moves {measured:.2f} dB/dB from {pin_a:g} to {pin_b:g} dBm, "
                    f"not {slope:g} within {tolerance:g}"
                )
    return record


def iip3_dbm(record):
    """IIP3 from a checked record, with the larger IM3 product at each level."""
    rows = []
    for pin, amplitude in check_record(record):
        pout = level_dbm(amplitude["fundamental"])
        pim3 = level_dbm(max(amplitude["lower"], amplitude["upper"]))
        rows.append((pin, pout, pim3))
    intercept = float(np.mean([pin + (pout - pim3) / 2 for pin, pout, pim3 in rows]))
    return intercept, rows


def second_order(product, first, second, transfer):
    """Real coefficient of a square term from its sum-frequency phasor.

    product is the response at f(first) + f(second), transfer that response per unit of the
    square term's current at that frequency.
    """
    return (product / (transfer * first * second)).real


def third_order(product, first, second, transfer):
    """Real coefficient of a cubic term from one IM3 phasor.

    product is the IM3 response at 2 f(first) - f(second), transfer that response per unit
    of the cubic term's current at that frequency.
    """
    return (product / (transfer * 0.75 * first**2 * np.conj(second))).real


# port noise

def noise_sense_lines(holds):
    """Sensing of the short-circuit noise current at each port, alone, in pairs and in quadrature.

    holds maps each port to its zero-volt holding source. Each port's current is copied onto a node
    of 1 ohm, and into an inductor of 1 ohm at F0 for the quadrature path. Returns the lines and
    the output nodes.
    """
    lines, outputs = [], []
    for port, source in holds.items():
        lines += [
            f"hsense_{port} sense_{port} 0 {source} 1",
            f"fquad_{port} 0 quad_{port} {source} 1",
            f"lquad_{port} quad_{port} 0 {QUADRATURE_H:.8g}",
        ]
        outputs.append(f"sense_{port}")
    for first, second in itertools.combinations(holds, 2):
        lines += [
            f"bsum_{first}_{second} sum_{first}_{second} 0 v=v(sense_{first})+v(sense_{second})",
            f"bquad_{first}_{second} quad_{first}_{second} 0 v=v(sense_{first})+v(quad_{second})",
        ]
        outputs += [f"sum_{first}_{second}", f"quad_{first}_{second}"]
    return lines, outputs


def noise_sweep_control(runs, low, high, points):
    """One .noise run per (output node, input source), each spectrum written to OUTPUT.txt."""
    control = []
    for number, (output, source) in enumerate(runs):
        control += [
            f"noise v({output}) {source} lin {points} {low:g} {high:g}",
            f"setplot noise{2 * number + 1}",
            f"wrdata {output}.txt onoise_spectrum",
            "setplot const",
        ]
    return control


def port_correlation(ports, spectra, freqs):
    """Correlation E[i i^H] of the ports' short-circuit noise currents, [freq, port, port].

    spectra maps each output node of noise_sense_lines to its PSD. A sum gives the real part of a
    cross term and a quadrature sum, i_j + j (f/F0) i_k, its imaginary part.
    """
    freqs = np.asarray(freqs, dtype=float)
    ratio = freqs / F0
    matrix = np.zeros((len(freqs), len(ports), len(ports)), dtype=complex)
    for index, port in enumerate(ports):
        matrix[:, index, index] = spectra[f"sense_{port}"]
    for (j, first), (k, second) in itertools.combinations(enumerate(ports), 2):
        alone_j, alone_k = matrix[:, j, j].real, matrix[:, k, k].real
        real = (spectra[f"sum_{first}_{second}"] - alone_j - alone_k) / 2
        imaginary = (spectra[f"quad_{first}_{second}"] - alone_j - ratio**2 * alone_k) / (2 * ratio)
        matrix[:, j, k] = real + 1j * imaginary
        matrix[:, k, j] = real - 1j * imaginary
    return matrix


def check_correlation(matrix, name):
    """Fail a correlation matrix that no set of noise sources can give."""
    eigenvalues = np.linalg.eigvalsh(matrix)
    if eigenvalues[-1] <= 0:
        raise MeasureError(f"{name}: no noise")
    if eigenvalues[0] < -NOISE_TOLERANCE * eigenvalues[-1]:
        raise MeasureError(f"{name}: the noise correlation is not positive semidefinite")


def injection_transfer(values, frequency):
    """Port currents (lg, deg, drain) for 1 A drawn to vss at gate, source and drain, ports shorted.

    A port current is the current into its holding source, i(vlg) in the core's noise run.
    """
    _, across, _, inner = split(nodal_matrix(values, frequency))
    transfer = np.zeros((len(PORTS), len(NOISE_NODES)), dtype=complex)
    injected = np.zeros(len(INNER), dtype=complex)
    injected[INNER.index("gate")] = -1.0
    transfer[:, 0] = -across @ np.linalg.solve(inner, injected)
    transfer[PORTS.index("source"), 1] = -1.0
    transfer[PORTS.index("drain"), 2] = -1.0
    return transfer


def core_noise_parameters(values, ports, frequency):
    """Model parameters of the core's noise currents from the port correlation at one frequency.

    Rfeed's thermal noise is part of the gate's term, since the core is measured with Rfeed in
    place.
    """
    transfer = np.linalg.inv(injection_transfer(values, frequency))
    sources = transfer @ ports @ transfer.conj().T
    check_correlation(sources, "the core's noise sources")
    power = np.maximum(np.diag(sources).real, 0.0)

    def rho(first, second):
        j, k = NOISE_NODES.index(first), NOISE_NODES.index(second)
        scale = math.sqrt(power[j] * power[k])
        value = sources[j, k] / scale if scale > 0 else 0j
        return float(np.clip(value.real, -1, 1)), float(np.clip(value.imag, -1, 1))

    parameters = {f"in2_{node}": float(power[index]) for index, node in enumerate(NOISE_NODES)}
    for name, pair in (("gd", ("gate", "drain")), ("sd", ("source", "drain")), ("sg", ("source", "gate"))):
        parameters[f"rho_{name}_re"], parameters[f"rho_{name}_im"] = rho(*pair)
    parameters["f_noise"] = frequency
    return parameters


def noise_parts(table, gain, index):
    """Noise factor that each source of the model deck adds at one point of its .noise run.

    gain is the voltage gain from the source's open-circuit voltage to the output. The model's
    three unit sources are summed as the core, and the only resistor is the bondwire's.
    """
    parts = {}
    for name, values in table.items():
        if name.startswith("onoise_nmodel_"):
            part = name.removeprefix("onoise_nmodel_")
            part = "core" if part.startswith("core_") else part
        elif name.startswith("onoise_r.") and not name.endswith(("_thermal", "_1overf")):
            part = "bondwire"
        else:
            continue
        parts[part] = parts.get(part, 0.0) + float(values[index]) ** 2
    if not parts:
        raise MeasureError("the model's .noise run lists no noise sources")
    source = 4 * measure.BOLTZMANN * measure.T0 * measure.Z0 * abs(gain) ** 2
    return {part: power / source for part, power in parts.items()}


# runs

class Bench:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not math.isfinite(self.vdd):
            raise MeasureError("SIGNOFF_VDD is not set")
        self.netlist = os.environ.get("SIGNOFF_NETLIST")
        if not self.netlist or not os.environ.get("SIGNOFF_HEADER"):
            raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        self.top, self.coils = top_level()
        self.cpu = 0.0
        self.values = dict(self.coils, q=COIL_Q, f_q=COIL_F)
        self.bias = None

    def run(self, name, body, control):
        self.cpu += simulate(self.folder, name, body, control)

    def table(self, name):
        return measure.read_table(self.folder / name)

    def macro_deck(self, source, *options):
        """The whole macro behind its port and package into the mixer load, driven by source."""
        return "\n".join(
            [self.top, fixtures(), *options, supply_lines(self.vdd), source]
            + ["xport src p1 port", "xpackage p1 pad 0 package", "xdut pad mix en vdd 0 0 lialna"]
            + ["xmixer mix lo_on lo_off 0 mixer_load"]
        )

    # measure Cdc and Rfeed from their netlist lines
    def coupling(self):
        lines = coupling_lines(self.netlist)
        body = "\n".join(["vlg lg 0 dc 0 ac 1", "vgate gate 0 dc 0"] + lines)
        self.run("coupling", body, f"ac lin 1 {F0:g} {F0:g}\nwrdata coupling.txt i(vgate)")
        current = measure.column(self.table("coupling.txt"), "i(vgate)")[0]
        self.values["cdc"] = abs(current.imag) / (2 * math.pi * F0)

        lines = feed_lines(self.netlist)
        body = "\n".join([f"vgate gate 0 dc {FEED_TEST_V:g}", "vbias bias 0 dc 0"] + lines)
        self.run("feed", body, "op\nwrdata feed.txt i(vbias)")
        current = abs(measure.column(self.table("feed.txt"), "i(vbias)")[0])
        if not current > 0:
            raise MeasureError("no current through Rfeed")
        self.values["r_feed"] = FEED_TEST_V / current

    # take the macro's DC voltages at the core's ports
    def operating_point(self):
        body = self.macro_deck("vsrc src 0 dc 0")
        probes = " ".join(f"v(xdut.{port})" for port in PORTS_DC)
        self.run("macro_op", body, f"op\nwrdata macro_bias.txt {probes} i(vsupply)")
        table = self.table("macro_bias.txt")
        measure.require_alive(-measure.column(table, "i(vsupply)")[0], "the macro's operating point")
        self.bias = {port: float(measure.column(table, f"v(xdut.{port})")[0].real) for port in PORTS_DC}
        measure.report("bias_deg_mv", self.bias["deg"] * 1e3)
        measure.report("bias_drain_v", self.bias["drain"])

    def port_sources(self, lg_signal="", deg_signal="", drain_signal=""):
        """Sources that hold lg, deg and drain at the macro's DC voltages."""
        return [
            f"vlg lg 0 dc {self.bias['lg']:.9g} {lg_signal}".rstrip(),
            f"vdeg deg 0 dc {self.bias['deg']:.9g} {deg_signal}".rstrip(),
            f"vdrain drain 0 dc {self.bias['drain']:.9g} {drain_signal}".rstrip(),
        ]

    # fit the core alone at lg, deg and drain, on its own bias and at the macro's port voltages
    def core_ports(self):
        body = "\n".join(
            [supply_lines(self.vdd)]
            + self.port_sources("ac 1", "ac 0", "ac 0")
            + ["xcore lg deg drain en vdd 0 lna_core"]
        )
        sweep = f"ac lin {len(FIT_FREQS)} {FIT_FREQS[0]:g} {FIT_FREQS[-1]:g}"
        control = [
            "op",
            "wrdata core_op.txt i(vdrain)",
            sweep,
            "wrdata core_lg.txt i(vlg) i(vdeg) i(vdrain)",
            "alter vlg acmag=0",
            "alter vdeg acmag=1",
            sweep,
            "wrdata core_deg.txt i(vlg) i(vdeg) i(vdrain)",
            "alter vdeg acmag=0",
            "alter vdrain acmag=1",
            sweep,
            "wrdata core_drain.txt i(vlg) i(vdeg) i(vdrain)",
        ]
        self.run("core_ports", body, "\n".join(control))

        current = -measure.column(self.table("core_op.txt"), "i(vdrain)")[0]
        measure.require_alive(current, "the core's operating point")
        measure.report("core_ma", current * 1e3)

        admittances = None
        for column, port in enumerate(("lg", "deg", "drain")):
            table = self.table(f"core_{port}.txt")
            freqs = measure.column(table, "frequency")
            if admittances is None:
                admittances = np.zeros((len(freqs), 3, 3), dtype=complex)
            for row, probe in enumerate(("vlg", "vdeg", "vdrain")):
                admittances[:, row, column] = -measure.column(table, f"i({probe})")
        values, misfit = fit_core(admittances, freqs, {name: self.values[name] for name in ("cdc", "r_feed")})
        if misfit > FIT_TOLERANCE:
            raise MeasureError(f"the core's admittances miss the model by {misfit:.1%}")
        self.values.update(values)
        measure.report("fit_misfit_pct", misfit * 100)

    # fit g2 and g3 from two tones at lg, with deg and drain at AC ground
    def core_two_tone(self):
        sources = self.port_sources()
        body = "\n".join(
            [
                supply_lines(self.vdd),
                f"vlg1 lg1 0 dc {self.bias['lg']:.9g} sin(0 {CORE_LG_V:g} {TONES[0]:g})",
                f"vlg2 lg lg1 dc 0 sin(0 {CORE_LG_V:g} {TONES[1]:g})",
            ]
            + sources[1:]
            + ["xcore lg deg drain en vdd 0 lna_core"]
        )
        self.run("core_two_tone", body, tran_control("v(lg) i(vdrain)", "core_two_tone.txt"))
        table = self.table("core_two_tone.txt")
        time = measure.column(table, "time")
        start, stop = SETTLE_S, SETTLE_S + WINDOW_S

        def phasor(name, frequency):
            return measure.tone_phasor(time, measure.column(table, name), frequency, start, stop)

        gate = [phasor("v(lg)", tone) * gate_transfer(self.values, tone) for tone in TONES]
        drain = {frequency: -phasor("i(vdrain)", frequency) for frequency in (SUM, LOWER_IM3, UPPER_IM3)}
        values = self.values
        values["g2"] = second_order(drain[SUM], gate[0], gate[1], device_to_drain(values, SUM))
        lower = third_order(drain[LOWER_IM3], gate[0], gate[1], device_to_drain(values, LOWER_IM3))
        upper = third_order(drain[UPPER_IM3], gate[1], gate[0], device_to_drain(values, UPPER_IM3))
        values["g3"] = (lower + upper) / 2

    # fit the tank and mixer load, then the output term from two tones into the drain
    def tank(self):
        body = "\n".join(
            [
                supply_lines(self.vdd),
                f"vtank drain 0 dc {self.vdd} ac 1",
                "xtank drain out vdd 0 lna_tank",
                "xmixer out lo_on lo_off 0 mixer_load",
                "vmixer alone 0 dc 0 ac 1",
                "xalone alone lo_on lo_off 0 mixer_load",
                fixtures(),
            ]
        )
        self.run("tank", body, f"op\nac lin 1 {F0:g} {F0:g}\nwrdata tank.txt i(vtank) v(out) i(vmixer)")
        table = self.table("tank.txt")
        omega = 2 * math.pi * F0
        total = -measure.column(table, "i(vtank)")[0]
        transfer = measure.column(table, "v(out)")[0]
        mixer = -measure.column(table, "i(vmixer)")[0]
        coupling = transfer * mixer / (1 - transfer)
        shunt = total - transfer * mixer
        self.values.update(
            r_load=1 / shunt.real,
            c_tank=shunt.imag / omega,
            c_out=coupling.imag / omega,
            r_mixer=1 / mixer.real,
            c_mixer=mixer.imag / omega,
        )

        body = "\n".join(
            [
                supply_lines(self.vdd),
                "vlg lg 0 dc 0",
                f"xldeg deg 0 ind_q10 l={self.coils['ldeg_h']:.6g}",
                f"xlout vdd drain ind_q10 l={self.coils['lout_h']:.6g}",
                "xcore lg deg drain en vdd 0 lna_core",
                "xtank drain out vdd 0 lna_tank",
                "xmixer out lo_on lo_off 0 mixer_load",
                f"itone1 0 drain dc 0 ac 1 sin(0 {DRAIN_TONE_A:g} {TONES[0]:g})",
                f"itone2 0 drain dc 0 sin(0 {DRAIN_TONE_A:g} {TONES[1]:g})",
                fixtures(),
            ]
        )
        control = "\n".join(
            [
                "op",
                f"ac lin 4 {LOWER_IM3:g} {UPPER_IM3:g}",
                "wrdata output_ac.txt v(out)",
                tran_control("v(drain) v(out)", "output_two_tone.txt"),
            ]
        )
        self.run("output", body, control)
        response = self.table("output_ac.txt")
        freqs = measure.column(response, "frequency")
        impedance = {
            product: measure.at_frequency(freqs, measure.column(response, "v(out)"), product)
            for product in (LOWER_IM3, UPPER_IM3)
        }
        table = self.table("output_two_tone.txt")
        time = measure.column(table, "time")
        start, stop = SETTLE_S, SETTLE_S + WINDOW_S
        drain = [measure.tone_phasor(time, measure.column(table, "v(drain)"), tone, start, stop) for tone in TONES]
        out = {
            product: measure.tone_phasor(time, measure.column(table, "v(out)"), product, start, stop)
            for product in (LOWER_IM3, UPPER_IM3)
        }
        # the cubic term draws its current out of the drain
        lower = -third_order(out[LOWER_IM3], drain[0], drain[1], impedance[LOWER_IM3])
        upper = -third_order(out[UPPER_IM3], drain[1], drain[0], impedance[UPPER_IM3])
        self.values["gd3"] = (lower + upper) / 2

    # compare the mixer's and the tank's noise with resistors at the circuit's temperature
    def load_noise(self):
        body = "\n".join(
            [
                supply_lines(self.vdd),
                "vmixer mixer 0 dc 0 ac 1",
                "xmixer mixer lo_on lo_off 0 mixer_load",
                f"vtank drain 0 dc {self.vdd} ac 1",
                "vtank_out out 0 dc 0",
                "xtank drain out vdd 0 lna_tank",
                "vreference reference 0 dc 0 ac 1",
                f"rreference reference 0 {NOISE_REFERENCE_OHMS:g}",
                fixtures(),
                ".options sparse",
            ]
        )
        holds = {"mixer": "vmixer", "tank": "vtank", "reference": "vreference"}
        lines, _ = noise_sense_lines(holds)
        outputs = [f"sense_{port}" for port in holds]
        sweep = (*measure.BAND, NOISE_POINTS)
        control = ["op", "ac lin {2} {0:g} {1:g}".format(*sweep), "wrdata load_ac.txt i(vmixer) i(vtank)"]
        control += noise_sweep_control([(f"sense_{port}", source) for port, source in holds.items()], *sweep)
        self.run("load_noise", "\n".join([body] + lines), "\n".join(control))

        # noise over 4kT Re(Y), with kT taken from the reference resistor
        admittance = self.table("load_ac.txt")
        freqs = measure.column(admittance, "frequency")
        spectra = {}
        for output in outputs:
            table = self.table(f"{output}.txt")
            density = measure.column(table, "onoise_spectrum")
            spectra[output] = measure.at_frequency(measure.column(table, "frequency"), density, F0) ** 2
        thermal = spectra["sense_reference"] * NOISE_REFERENCE_OHMS
        ratios = {}
        for port, probe in (("mixer", "vmixer"), ("tank", "vtank")):
            conductance = -measure.at_frequency(freqs, measure.column(admittance, f"i({probe})"), F0).real
            if conductance <= 0:
                raise MeasureError(f"the {port} shows no loss at {F0:g} Hz")
            ratios[port] = spectra[f"sense_{port}"] / (thermal * conductance)
        self.values["mixer_noise_ratio"] = float(ratios["mixer"])
        measure.report("tank_noise_ratio", ratios["tank"])

    # noise currents of the core at lg, deg and drain, on its own bias
    def core_noise(self):
        holds = {"lg": "vlg", "deg": "vdeg", "drain": "vdrain"}
        lines, outputs = noise_sense_lines(holds)
        body = "\n".join(
            [
                supply_lines(self.vdd),
                *self.port_sources("ac 1"),
                "xcore lg deg drain en vdd 0 lna_core",
                ".options sparse",
            ]
            + lines
        )
        control = noise_sweep_control([(output, "vlg") for output in outputs], *measure.BAND, NOISE_POINTS)
        self.run("core_noise", body, "\n".join(control))

        spectra = {}
        for output in outputs:
            table = self.table(f"{output}.txt")
            freqs = measure.column(table, "frequency")
            spectra[output] = measure.column(table, "onoise_spectrum") ** 2
        correlation = port_correlation(list(holds), spectra, freqs)
        for point, frequency in enumerate(freqs):
            check_correlation(correlation[point], f"the core's port noise at {frequency:g} Hz")
        ports = measure.at_frequency(freqs, correlation, F0)
        self.values.update(core_noise_parameters(self.values, ports, F0))

        # port noise at F0, and how far it moves over the band
        for index, port in enumerate(holds):
            power = correlation[:, index, index].real
            measure.report(f"in_{port}_pa", math.sqrt(ports[index, index].real) * 1e12)
            measure.report(f"in_{port}_band_pct", (power.max() / power.min() - 1) * 100)
        for (j, first), (k, second) in itertools.combinations(enumerate(holds), 2):
            value = ports[j, k] / math.sqrt(ports[j, j].real * ports[k, k].real)
            measure.report(f"rho_{first}_{second}_re", value.real)
            measure.report(f"rho_{first}_{second}_im", value.imag)

    # run the whole macro for gain and noise
    def macro_small_signal(self):
        body = self.macro_deck("vsrc src 0 dc 0 ac 1", ".options sparse")
        control = "\n".join(
            [
                "op",
                "wrdata macro_op.txt i(vsupply)",
                f"ac lin 1 {F0:g} {F0:g}",
                "wrdata macro_gain.txt v(src) v(mix)",
                f"noise v(mix) vsrc lin {NOISE_POINTS} {measure.BAND[0]:g} {measure.BAND[1]:g}",
                "setplot noise1",
                "wrdata macro_noise.txt inoise_spectrum",
            ]
        )
        self.run("macro", body, control)
        current = -measure.column(self.table("macro_op.txt"), "i(vsupply)")[0]
        measure.require_alive(current, "the macro's operating point")
        gain = self.table("macro_gain.txt")
        self.gain_transistor = measure.gain_db(
            measure.column(gain, "v(mix)")[0], measure.column(gain, "v(src)")[0]
        )
        noise = self.table("macro_noise.txt")
        self.noise_freqs = measure.column(noise, "frequency")
        self.nf_transistor = measure.nf_db(measure.column(noise, "inoise_spectrum"))

    # run the whole macro under two tones
    def macro_two_tone(self, levels):
        record = []
        for pin in levels:
            body = self.macro_deck(two_tone_source(open_amplitude(pin)))
            name = f"macro_two_tone_{level_name(pin)}"
            self.run(name, body, tran_control("v(mix) i(vsupply)", f"{name}.txt"))
            table = self.table(f"{name}.txt")
            current = -measure.window_mean(
                measure.column(table, "time"), measure.column(table, "i(vsupply)"), SETTLE_S, SETTLE_S + WINDOW_S
            )
            measure.require_alive(current, "the two-tone run's start")
            record.append((pin, self.two_tone_record(f"{name}.txt")))
        return record

    def two_tone_record(self, name):
        table = self.table(name)
        time = measure.column(table, "time")
        return two_tone_levels(time, measure.column(table, "v(mix)"), SETTLE_S, SETTLE_S + WINDOW_S)

    # instance line of the model
    def model_line(self, values):
        text = " ".join(f"{name}={value:.8g}" for name, value in sorted(values.items()))
        return f".model lialna_va lialna\nnmodel pad mix 0 0 lialna_va {text}"

    def model_small_signal(self, values, name):
        body = "\n".join(
            [
                fixtures(),
                ".options sparse",
                "vsrc src 0 dc 0 ac 1",
                "xport src p1 port",
                "xpackage p1 pad 0 package",
                self.model_line(values),
            ]
        )
        # one summary a point, so that each source's share is written
        control = "\n".join(
            [
                f"ac lin 1 {F0:g} {F0:g}",
                f"wrdata {name}_gain.txt v(src) v(mix)",
                f"noise v(mix) vsrc lin {NOISE_POINTS} {measure.BAND[0]:g} {measure.BAND[1]:g} 1",
                "setplot noise1",
                f"wrdata {name}_noise.txt all",
            ]
        )
        self.run(name, body, control)
        gain = self.table(f"{name}_gain.txt")
        mixer, source = measure.column(gain, "v(mix)")[0], measure.column(gain, "v(src)")[0]
        noise = self.table(f"{name}_noise.txt")
        freqs = measure.column(noise, "frequency")
        if freqs.shape != self.noise_freqs.shape or not np.allclose(freqs, self.noise_freqs, rtol=1e-9, atol=0):
            raise MeasureError("the model's and the transistors' noise runs have different sweeps")
        nf_model = measure.nf_db(measure.column(noise, "inoise_spectrum"))
        parts = noise_parts(noise, mixer / source, int(np.argmin(np.abs(freqs - F0))))
        return measure.gain_db(mixer, source), nf_model, parts

    def model_two_tone(self, values, levels):
        record = []
        for pin in levels:
            body = "\n".join(
                [
                    fixtures(),
                    two_tone_source(open_amplitude(pin)),
                    "xport src p1 port",
                    "xpackage p1 pad 0 package",
                    self.model_line(values),
                ]
            )
            name = f"model_two_tone_{level_name(pin)}"
            self.run(name, body, tran_control("v(mix)", f"{name}.txt"))
            record.append((pin, self.two_tone_record(f"{name}.txt")))
        return record


def level_name(pin):
    return f"m{abs(pin):g}dbm" if pin < 0 else f"{pin:g}dbm"


def write_two_tone(path, rows):
    lines = ["source,pin_dbm,pout_dbm,pim3_dbm"]
    lines += [f"{source},{pin:.2f},{pout:.3f},{pim3:.3f}" for source, pin, pout, pim3 in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def run(folder):
    bench = Bench(folder)

    # fit the model at this corner
    print("model: coupling capacitor and bias feed", flush=True)
    bench.coupling()
    print("model: macro operating point", flush=True)
    bench.operating_point()
    print("model: core admittances", flush=True)
    bench.core_ports()
    print("model: core under two tones", flush=True)
    bench.core_two_tone()
    print("model: tank, mixer load and output term", flush=True)
    bench.tank()
    print("model: mixer and tank noise", flush=True)
    bench.load_noise()
    print("model: core noise currents", flush=True)
    bench.core_noise()
    print("model: macro gain and noise", flush=True)
    bench.macro_small_signal()

    values = dict(bench.values)
    for name, value in sorted(values.items()):
        measure.report(name, value)

    # write this corner's parameter file
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise MeasureError("SIGNOFF_CORNER is not set")
    card = bench.folder / f"lialna_{corner}.inc"
    card.write_text(parameter_card(values, corner))
    read_parameter_card(card)
    print(f"model: wrote {card}", flush=True)

    # compare the model with the transistors
    print("model: model gain and noise", flush=True)
    gain_model, nf_model, parts = bench.model_small_signal(values, "model")
    measure.report("gain_model_db", gain_model)
    measure.report("gain_transistor_db", bench.gain_transistor)
    measure.report("gain_error_db", abs(gain_model - bench.gain_transistor))
    measure.report("nf_model_db", float(np.max(nf_model)))
    measure.report("nf_transistor_db", float(np.max(bench.nf_transistor)))
    measure.report("nf_error_db", float(np.max(np.abs(nf_model - bench.nf_transistor))))

    # noise factor that each source adds at F0
    for part, share in sorted(parts.items()):
        measure.report(f"noise_factor_{part}", share)

    print("model: model two-tone", flush=True)
    intercept, rows = iip3_dbm(bench.model_two_tone(values, MODEL_LEVELS_DBM))
    table = [("model",) + row for row in rows]
    measure.report("iip3_dbm", intercept)

    print("model: transistor two-tone", flush=True)
    intercept_transistor, rows = iip3_dbm(bench.macro_two_tone(TRANSISTOR_LEVELS_DBM))
    table += [("transistor",) + row for row in rows]
    measure.report("iip3_transistor_dbm", intercept_transistor)
    measure.report("iip3_error_db", abs(intercept - intercept_transistor))

    write_two_tone(bench.folder / "two_tone.csv", table)
    own = resource.getrusage(resource.RUSAGE_SELF)
    measure.report("cpu_s", bench.cpu + own.ru_utime + own.ru_stime)


def main(argv=None):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("model: no run folder, set SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        run(Path(folder))
    except (MeasureError, OSError, ValueError, ArithmeticError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
