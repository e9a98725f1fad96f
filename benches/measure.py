#!/usr/bin/env python3
"""RF measurements of the lialna benches."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np
import skrf

BOLTZMANN = 1.380649e-23
T0 = 290.0
Z0 = 50.0
F0 = 2.44e9
BAND = (2.40e9, 2.48e9)

# tone window at the end of the whole-macro run
WINDOW_S = 20e-9

# Supply current below which the bias counts as dead. A dead or creeping bias draws under
# 0.5 mA, a working one at least 2.8 mA (ss_cold with mismatch), so the floor is set at about
# half the least corner current (3.8 mA at ss_cold). The differential pair draws at least 4.4 mA
# (ss_cold with mismatch) and under 1 uA with its kick cut, so the floor serves it unchanged.
STARTUP_FLOOR_A = 2.0e-3


class MeasureError(Exception):
    pass


def read_table(path):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    A name that appears twice in a row is a complex vector (real, imaginary).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")
    names = lines[0]
    try:
        rows = np.array([[float(x) for x in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of another length")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: nan or inf in the data")

    table = {names[0]: rows[:, 0]}
    column = 1
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            table[name] = rows[:, column] + 1j * rows[:, column + 1]
            column += 2
        else:
            table[name] = rows[:, column]
            column += 1
    return table


def column(table, name):
    if name not in table:
        raise MeasureError(f"no vector {name}")
    return table[name]


def at_frequency(freq, values, f0, tolerance=1e3):
    """Value at the swept point f0; the sweep must hold that point."""
    index = int(np.argmin(np.abs(freq - f0)))
    if abs(freq[index] - f0) > tolerance:
        raise MeasureError(f"no point at {f0:g} Hz")
    return values[index]


def in_range(freq, values, low, high):
    keep = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    if not np.any(keep):
        raise MeasureError(f"no point between {low:g} and {high:g} Hz")
    return freq[keep], values[keep]


def worst(freq, values, kind):
    """Worst value and its frequency: kind 'max' or 'min'."""
    if kind not in ("max", "min"):
        raise ValueError(f"kind must be max or min, not {kind}")
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values")
    index = int(np.argmax(values) if kind == "max" else np.argmin(values))
    return values[index], freq[index]


def gain_db(v_out, v_open):
    """Gain from the port's available voltage (half its open-circuit voltage)."""
    return 20 * math.log10(abs(v_out) / (abs(v_open) / 2))


def nf_db(inoise_density, source_ohms=Z0):
    """Noise figure for a source at 290 K.

    inoise_density is the input-referred noise (V/sqrt(Hz)) at the port's source
    with the port resistor itself noiseless.
    """
    density = np.asarray(inoise_density, dtype=float)
    return 10 * np.log10(1 + density**2 / (4 * BOLTZMANN * T0 * source_ohms))


def two_port(freq, port1_run, port2_run):
    """Network from two .ac runs, each exciting one port behind Z0 with the other terminated.

    Each run is (v1, v2, e): the two port voltages and the open-circuit voltage of the
    source that drives it.
    """
    s = np.empty((len(freq), 2, 2), dtype=complex)
    v1, v2, e = port1_run
    s[:, 0, 0] = 2 * v1 / e - 1
    s[:, 1, 0] = 2 * v2 / e
    v1, v2, e = port2_run
    s[:, 0, 1] = 2 * v1 / e
    s[:, 1, 1] = 2 * v2 / e - 1
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=Z0)


def mu_factor(network):
    """Edwards-Sinsky stability factor mu of the input side."""
    s11 = network.s[:, 0, 0]
    s12 = network.s[:, 0, 1]
    s21 = network.s[:, 1, 0]
    s22 = network.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def tone_phasor(time, values, frequency, start, stop):
    """Complex amplitude X of one tone over [start, stop], values near Re(X exp(j w t))."""
    if stop <= start or time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasureError("window outside the run")
    cycles = math.floor((stop - start) * frequency + 1e-6)
    if cycles < 4:
        raise MeasureError("window shorter than four cycles")
    stop = start + cycles / frequency
    grid = np.linspace(start, stop, 64 * cycles, endpoint=False)
    sampled = np.interp(grid, time, values)
    phase = 2 * math.pi * frequency * grid
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(grid)])
    (a, b, _), *_ = np.linalg.lstsq(basis, sampled, rcond=None)
    return complex(a, -b)


def tone_amplitude(time, values, frequency, start, stop):
    """Amplitude of one tone over [start, stop], by a least-squares fit on a uniform grid."""
    return abs(tone_phasor(time, values, frequency, start, stop))


def window_mean(time, values, start, stop):
    """Time-weighted mean of values over [start, stop]."""
    if stop <= start or time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasureError("window outside the run")
    grid = np.linspace(start, stop, 4001)
    return float(np.mean(np.interp(grid, time, values)))


def settle_time(time, current, start, final, share=0.05):
    """Time after start until current stays within share of final."""
    outside = (time >= start) & (np.abs(current - final) > share * abs(final))
    if not np.any(outside):
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    if last + 1 >= len(time):
        raise MeasureError("current never settles")
    return float(time[last + 1] - start)


# bench reductions, each printing "name = value" lines

def report(name, value):
    print(f"{name} = {value:.6g}")


def require_alive(current, entry):
    """Fail a supply current below the floor, which means the bias sits in its zero state."""
    if current < STARTUP_FLOOR_A:
        raise MeasureError(
            f"supply current {current * 1e3:.3f} mA after {entry} is below the "
            f"{STARTUP_FLOOR_A * 1e3:.1f} mA floor: the bias did not start"
        )


def check_bias(folder):
    """Fail a small-signal run whose operating point left the bias at zero current."""
    current = -float(column(read_table(folder / "op.txt"), "i(vsupply)")[0])
    require_alive(current, "the operating point")
    report("supply_ma", current * 1e3)


def sparam(folder):
    check_bias(folder)
    run1 = read_table(folder / "sp_port1.txt")
    run2 = read_table(folder / "sp_port2.txt")
    band = read_table(folder / "sp_band.txt")

    freq = column(run1, "frequency")
    if not np.array_equal(freq, column(run2, "frequency")):
        raise MeasureError("port runs have different sweeps")
    network = two_port(
        freq,
        tuple(column(run1, name) for name in ("v(p1)", "v(p2)", "v(src1)")),
        tuple(column(run2, name) for name in ("v(p1)", "v(p2)", "v(src2)")),
    )
    mu = mu_factor(network)

    band_freq = column(band, "frequency")
    s11 = 20 * np.log10(np.abs(2 * column(band, "v(p1)") / column(band, "v(src1)") - 1))
    s11_worst, _ = worst(*in_range(band_freq, s11, *BAND), "max")
    mu_min, _ = worst(*in_range(freq, mu, 0.1e9, 10e9), "min")
    mu_rf, mu_rf_freq = worst(*in_range(freq, mu, 1e9, 10e9), "min")
    s21 = 20 * np.log10(abs(2 * at_frequency(band_freq, column(band, "v(p2)") / column(band, "v(src1)"), F0)))

    report("s11_db", s11_worst)
    report("mu_min", mu_min)
    report("mu_min_rf", mu_rf)
    report("mu_min_rf_ghz", mu_rf_freq / 1e9)
    report("s21_db", s21)


def package_network(run1, run2):
    """Network of the package bench from its two port runs.

    Port 1 and its source sit on the board's ground, port 2 and its source on the chip's
    (v(chip_s)), so each port is read across its own terminals.
    """
    freq = column(run1, "frequency")
    if not np.array_equal(freq, column(run2, "frequency")):
        raise MeasureError("port runs have different sweeps")
    chip1, chip2 = column(run1, "v(chip_s)"), column(run2, "v(chip_s)")
    port1_run = (column(run1, "v(p1)"), column(run1, "v(p2)") - chip1, column(run1, "v(src1)"))
    port2_run = (column(run2, "v(p1)"), column(run2, "v(p2)") - chip2, column(run2, "v(src2)") - chip2)
    return two_port(freq, port1_run, port2_run)


def package_s11(table):
    """Reflection at port 1 of the package bench, read against the board's ground."""
    return 2 * column(table, "v(p1)") / column(table, "v(src1)") - 1


def package(folder):
    # check the bias of both copies
    check_bias(folder)
    gain_copy = -float(column(read_table(folder / "op.txt"), "i(vsupply_gain)")[0])
    require_alive(gain_copy, "the operating point of the gain copy")

    # reduce the port runs, then the band
    network = package_network(read_table(folder / "sp_port1.txt"), read_table(folder / "sp_port2.txt"))
    freq = network.frequency.f
    mu = mu_factor(network)
    mu_min, mu_freq = worst(*in_range(freq, mu, 0.1e9, 10e9), "min")
    mu_rf, mu_rf_freq = worst(*in_range(freq, mu, 1e9, 10e9), "min")
    s11_peak, s11_peak_freq = worst(*in_range(freq, np.abs(network.s[:, 0, 0]), 0.1e9, 10e9), "max")

    band = read_table(folder / "sp_band.txt")
    s11 = 20 * np.log10(np.abs(package_s11(band)))
    s11_worst, _ = worst(*in_range(column(band, "frequency"), s11, *BAND), "max")

    # gain to the mixer input, read against the chip's ground
    table = read_table(folder / "gain.txt")
    freq = column(table, "frequency")
    mixer = column(table, "v(mix)") - column(table, "v(chip_g)")
    value = gain_db(at_frequency(freq, mixer, F0), at_frequency(freq, column(table, "v(src)"), F0))

    report("s11_db", s11_worst)
    report("s11_peak", s11_peak)
    report("s11_peak_ghz", s11_peak_freq / 1e9)
    report("mu_min", mu_min)
    report("mu_min_ghz", mu_freq / 1e9)
    report("mu_min_rf", mu_rf)
    report("mu_min_rf_ghz", mu_rf_freq / 1e9)
    report("gain_db", value)


def gain(folder):
    check_bias(folder)
    table = read_table(folder / "gain.txt")
    freq = column(table, "frequency")
    value = gain_db(
        at_frequency(freq, column(table, "v(mix)"), F0),
        at_frequency(freq, column(table, "v(src)"), F0),
    )
    report("gain_db", value)


def noise(folder):
    check_bias(folder)
    table = read_table(folder / "noise.txt")
    freq = column(table, "frequency")
    figure = nf_db(column(table, "inoise_spectrum"))
    worst_nf, worst_freq = worst(*in_range(freq, figure, *BAND), "max")
    report("nf_db", worst_nf)
    report("nf_worst_ghz", worst_freq / 1e9)


# differential benches

# single-ended ports, the input pair before the output pair as se2gmm pairs them
PORTS = ("p_in", "n_in", "p_out", "n_out")

# A drive counts as balanced when the two sources' sum is below this share of their difference.
BALANCE = 1e-3

# Floor of the mode conversion in dB, which a symmetric netlist would print as -inf.
CONVERSION_FLOOR_DB = -200.0

# start of the ringing window after a common-mode step
RING_DELAY_S = 20e-9

# Width of the moving mean that splits a step response into its slow settling and its ringing.
# A mean over 2 ns removes the settling and keeps resonances from about 0.5 GHz up.
RING_SMOOTH_S = 2e-9


def differential_drive(table, suffix=""):
    """Open-circuit voltage of the 100 ohm differential source, v(src_p) - v(src_n).

    Both sources must be equal and opposite at every point. A second source left at 0, one
    side's polarity swapped or one side's amplitude off would shift every figure referred to
    the difference.
    """
    positive = column(table, f"v(src_p{suffix})")
    negative = column(table, f"v(src_n{suffix})")
    difference = positive - negative
    if np.any(np.abs(difference) == 0):
        raise MeasureError(f"no differential drive at src_p{suffix} and src_n{suffix}")
    if np.any(np.abs(positive + negative) > BALANCE * np.abs(difference)):
        raise MeasureError(f"src_p{suffix} and src_n{suffix} are not driven in antiphase at equal amplitude")
    return difference


def differential_gain(table, suffix=""):
    """Gain at F0 from the differential available voltage to v(mix_p) - v(mix_n)."""
    freq = column(table, "frequency")
    source = differential_drive(table, suffix)
    output = column(table, f"v(mix_p{suffix})") - column(table, f"v(mix_n{suffix})")
    return gain_db(at_frequency(freq, output, F0), at_frequency(freq, source, F0))


def four_port(runs, returns=None):
    """Network of the four ports of PORTS from four .ac runs, run k driving port k alone.

    Each run holds v(src_PORT), the open-circuit voltage of each port's source, and v(PORT).
    returns maps a port to the vector of its own ground, so that the port and its source are
    read across their own terminals. The other ports return to node 0.
    """
    returns = returns or {}
    freq = column(runs[0], "frequency")
    s = np.empty((len(freq), 4, 4), dtype=complex)
    reference = None
    for driven, run in zip(PORTS, runs):
        if not np.array_equal(freq, column(run, "frequency")):
            raise MeasureError("port runs have different sweeps")
        ground = {port: column(run, returns[port]) if port in returns else 0 for port in PORTS}
        sources = {port: column(run, f"v(src_{port})") - ground[port] for port in PORTS}

        # check that the run drives its own port alone, at the first run's level
        drive = sources[driven]
        if np.any(np.abs(drive) == 0):
            raise MeasureError(f"run of port {driven} has no drive")
        if any(np.any(np.abs(sources[port]) > BALANCE * np.abs(drive)) for port in PORTS if port != driven):
            raise MeasureError(f"run of port {driven} drives another port too")
        if reference is None:
            reference = drive
        elif np.any(np.abs(drive - reference) > BALANCE * np.abs(reference)):
            raise MeasureError(f"run of port {driven} has another drive than run of port {PORTS[0]}")

        k = PORTS.index(driven)
        for j, port in enumerate(PORTS):
            s[:, j, k] = 2 * (column(run, f"v({port})") - ground[port]) / drive - (j == k)
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=Z0)


def mixed_mode(network):
    """Mixed-mode network (d_in, d_out, c_in, c_out), 100 ohm differential and 25 ohm common."""
    mixed = network.copy()
    mixed.se2gmm(p=2)
    if not (np.allclose(mixed.z0[:, :2], 2 * Z0) and np.allclose(mixed.z0[:, 2:], Z0 / 2)):
        raise MeasureError("mixed-mode reference impedances are not 100 and 25 ohm")
    return mixed


def mode_two_port(mixed, mode):
    """Differential ('d') or common-mode ('c') two-port of a mixed-mode network."""
    ports = {"d": [0, 1], "c": [2, 3]}[mode]
    return skrf.Network(frequency=mixed.frequency, s=mixed.s[:, ports][:, :, ports], z0=mixed.z0[:, ports])


def mixed_runs(folder, sweep, returns=None):
    return mixed_mode(four_port([read_table(folder / f"{sweep}_{port}.txt") for port in PORTS], returns))


def mixed_mode_figures(band, wide):
    """Sdd11 over the band and the least differential-mode mu from 0.1 to 10 GHz."""
    band_freq = band.frequency.f
    sdd11 = 20 * np.log10(np.abs(band.s[:, 0, 0]))
    s11_worst, _ = worst(*in_range(band_freq, sdd11, *BAND), "max")
    wide_freq = wide.frequency.f
    mu = mu_factor(mode_two_port(wide, "d"))
    mu_min, mu_freq = worst(*in_range(wide_freq, mu, 0.1e9, 10e9), "min")

    # from 1 GHz up, since the least mu from 0.1 GHz sits at 0.1 GHz, where abs(S22) is near 1
    mu_rf, _ = worst(*in_range(wide_freq, mu, 1e9, 10e9), "min")
    return {
        "s11_db": s11_worst,
        "mu_min": mu_min,
        "mu_min_ghz": mu_freq / 1e9,
        "mu_min_rf": mu_rf,
    }


def common_mode_figures(wide):
    """Least common-mode mu and largest abs(Scc11) from 0.1 to 10 GHz.

    A bench that ties vss and vss_cm to node 0 leaves the common mode no ground return to judge,
    so only the package bench prints these.
    """
    wide_freq = wide.frequency.f
    common = mode_two_port(wide, "c")
    mu = mu_factor(common)
    mu_cm, mu_cm_freq = worst(*in_range(wide_freq, mu, 0.1e9, 10e9), "min")
    mu_cm_rf, mu_cm_rf_freq = worst(*in_range(wide_freq, mu, 1e9, 10e9), "min")
    scc11, scc11_freq = worst(*in_range(wide_freq, np.abs(common.s[:, 0, 0]), 0.1e9, 10e9), "max")
    return {
        "mu_cm_min": mu_cm,
        "mu_cm_min_ghz": mu_cm_freq / 1e9,
        "mu_cm_min_rf": mu_cm_rf,
        "mu_cm_min_rf_ghz": mu_cm_rf_freq / 1e9,
        "scc11_max": scc11,
        "scc11_max_ghz": scc11_freq / 1e9,
    }


def mode_transmission(band):
    """Sdd21 and Scc21 at F0 in dB."""
    band_freq = band.frequency.f
    sdd21 = 20 * math.log10(abs(at_frequency(band_freq, band.s[:, 1, 0], F0)))
    scc21 = 20 * math.log10(abs(at_frequency(band_freq, band.s[:, 3, 2], F0)))
    return sdd21, scc21


def diff_sparam(folder):
    check_bias(folder)
    band = mixed_runs(folder, "band")
    wide = mixed_runs(folder, "wide")
    for name, value in mixed_mode_figures(band, wide).items():
        report(name, value)

    # band transmission and mode conversion, for information
    sdd21, scc21 = mode_transmission(band)
    report("sdd21_db", sdd21)
    report("scc21_db", scc21)
    band_freq = band.frequency.f
    conversion = np.concatenate([np.abs(band.s[:, :2, 2:]), np.abs(band.s[:, 2:, :2])], axis=1).max(axis=(1, 2))
    conversion_db = 20 * np.log10(np.maximum(conversion, 10 ** (CONVERSION_FLOOR_DB / 20)))
    report("conversion_db", worst(*in_range(band_freq, conversion_db, *BAND), "max")[0])


def diff_gain(folder):
    check_bias(folder)
    report("gain_db", differential_gain(read_table(folder / "gain.txt")))


def diff_noise(folder):
    check_bias(folder)
    transfer_table = read_table(folder / "noise_gain.txt")
    noise_table = read_table(folder / "noise.txt")
    freq = column(transfer_table, "frequency")
    noise_freq = column(noise_table, "frequency")
    if freq.shape != noise_freq.shape or not np.allclose(freq, noise_freq, rtol=1e-9, atol=0):
        raise MeasureError("the .ac and .noise runs have different sweeps")

    # refer the output noise to the 100 ohm differential source through the .ac transfer
    output = column(transfer_table, "v(mix_p)") - column(transfer_table, "v(mix_n)")
    transfer = np.abs(output / differential_drive(transfer_table))
    if np.any(transfer == 0):
        raise MeasureError("no transfer to the mixer inputs")
    figure = nf_db(column(noise_table, "onoise_spectrum") / transfer, 2 * Z0)
    worst_nf, worst_freq = worst(*in_range(freq, figure, *BAND), "max")
    report("nf_db", worst_nf)
    report("nf_worst_ghz", worst_freq / 1e9)


def diff_package(folder):
    # check the bias of every copy
    check_bias(folder)
    currents = read_table(folder / "op.txt")
    for name in ("i(vsupply_gain)", "i(vsupply_ref)"):
        require_alive(-float(column(currents, name)[0]), f"the operating point of {name}")

    # output ports and their sources on the chip's ground, input ports on the board's
    returns = {"p_out": "v(chip_s)", "n_out": "v(chip_s)"}
    band = mixed_runs(folder, "band", returns)
    wide = mixed_runs(folder, "wide", returns)
    figures = mixed_mode_figures(band, wide)
    figures.update(common_mode_figures(wide))

    # common-mode rejection at the carrier
    figures["sdd21_db"], figures["scc21_db"] = mode_transmission(band)
    figures["cm_rejection_db"] = figures["sdd21_db"] - figures["scc21_db"]

    # gain against the copy without ground return inductance
    # The change is printed unsigned and rounded to 1 udB, because the row holds its size.
    table = read_table(folder / "gain.txt")
    figures["gain_db"] = differential_gain(table, "_gain")
    figures["gain_ref_db"] = differential_gain(table, "_ref")
    figures["gain_change_db"] = round(abs(figures["gain_db"] - figures["gain_ref_db"]), 6)
    for name, value in figures.items():
        report(name, value)


def diff_step(folder):
    table = read_table(folder / "step.txt")
    time = column(table, "time")
    positive = column(table, "v(src_p)")
    negative = column(table, "v(src_n)")

    # check for one step, equal on both inputs
    step = positive[-1] - positive[0]
    if step <= 0:
        raise MeasureError("no step at src_p")
    if np.any(np.abs(positive - negative) > BALANCE * step):
        raise MeasureError("src_p and src_n do not step together")
    step_at = rise_time(time, positive - positive[0])
    if time[-1] < step_at + 2 * RING_DELAY_S:
        raise MeasureError("run ends too soon after the step")
    if step_at < 1e-9:
        raise MeasureError("no settled interval before the step")
    before = (step_at - 1e-9, step_at - 0.1e-9)
    require_alive(window_mean(time, -column(table, "i(vsupply)"), *before), "the operating point")

    # common mode at the mixer inputs, against the chip's ground
    # The outputs are read, not the common node, because they carry both the supply and the
    # ground return loop and settle back to 0 through Cout. With no ground return inductance
    # the common node sits on the board's ground and would show nothing.
    common = (column(table, "v(mix_p)") + column(table, "v(mix_n)")) / 2 - column(table, "v(chip)")
    deviation = np.abs(common - window_mean(time, common, *before))
    peak = float(deviation[time >= step_at].max())
    late = float(deviation[time >= step_at + RING_DELAY_S].max())
    if peak == 0:
        raise MeasureError("no common-mode response")

    # ringing, without the slow settling
    # The tanks' feed resistor passes the common mode to the outputs at low frequency, so a step
    # leaves a first-order tail there that fades with the mixers' IF networks (about 20 ns) and
    # holds no ringing. The ringing is what stays after a moving mean.
    grid, residual = ringing(time, common, step_at)
    ring = float(np.abs(residual[grid >= step_at + RING_DELAY_S]).max())
    report("cm_peak_mv", peak * 1e3)
    report("cm_late_mv", late * 1e3)
    report("settle_ratio", late / peak)
    report("ring_mv", ring * 1e3)
    report("ring_ratio", ring / peak)


def ringing(time, values, start, width=RING_SMOOTH_S, step=5e-12):
    """values from start less their centred moving mean over width, on a uniform grid.

    The grid ends half a width before the record, where the mean is still whole.
    """
    if time[-1] - start < 2 * width:
        raise MeasureError("record too short after the step for the moving mean")
    grid = np.arange(start, time[-1] + step / 2, step)
    sampled = np.interp(grid, time, values)
    taps = int(round(width / step)) | 1
    mean = np.convolve(sampled, np.ones(taps) / taps, mode="valid")
    half = taps // 2
    return grid[half:-half], sampled[half:-half] - mean


def rise_time(time, values):
    """First time values cross half of their final level."""
    above = np.nonzero(values > 0.5 * values[-1])[0]
    if values[-1] <= 0 or above.size == 0 or above[0] == 0:
        raise MeasureError("no rising edge")
    return float(time[above[0]])


def pulse_edges(time, values):
    """Falling and the next rising edge of a high-low-high pulse, at half the final level."""
    high = values > 0.5 * values[-1]
    if values[-1] <= 0:
        raise MeasureError("no pulse: the signal ends low")
    falls = np.nonzero(high[:-1] & ~high[1:])[0]
    if falls.size == 0:
        raise MeasureError("no falling edge")
    fall = int(falls[0]) + 1
    rises = np.nonzero(~high[fall:-1] & high[fall + 1 :])[0]
    if rises.size == 0:
        raise MeasureError("no rising edge after the fall")
    return float(time[fall]), float(time[fall + int(rises[0]) + 1])


def startup_figures(table):
    """Enable time, standby current, final current and settling time of a start-up record."""
    time = column(table, "time")
    current = -column(table, "i(vsupply)")
    enable_at = rise_time(time, column(table, "v(en)"))
    off = window_mean(time, current, 0.6 * enable_at, 0.9 * enable_at)
    final = window_mean(time, current, time[-1] - 1e-6, time[-1])
    require_alive(final, "enable")
    return enable_at, off, final, settle_time(time, current, enable_at, final)


def startup(folder):
    _, off, final, settle = startup_figures(read_table(folder / "startup.txt"))
    report("off_ua", off * 1e6)
    report("on_ma", final * 1e3)
    report("settle_us", settle * 1e6)


def startup_modes(folder):
    table = read_table(folder / "startup_modes.txt")
    time = column(table, "time")
    current = -column(table, "i(vsupply)")
    low_at, high_at = pulse_edges(time, column(table, "v(en)"))

    # the microsecond that ends 0.1 us before en falls
    ramped = window_mean(time, current, low_at - 1.1e-6, low_at - 0.1e-6)
    require_alive(ramped, "the supply ramp with en tied to it")
    report("ramp_ma", ramped * 1e3)

    final = window_mean(time, current, time[-1] - 1e-6, time[-1])
    require_alive(final, "the enable pulse")
    report("pulse_ma", final * 1e3)
    report("pulse_settle_us", settle_time(time, current, high_at, final) * 1e6)


def whole(folder):
    table = read_table(folder / "whole.txt")
    time = column(table, "time")
    stop = float(time[-1])
    start = stop - WINDOW_S

    v_open = tone_amplitude(time, column(table, "v(src)"), F0, start, stop)
    v_out = tone_amplitude(time, column(table, "v(mix)"), F0, start, stop)
    report("gain_db", gain_db(v_out, v_open))

    supply = window_mean(time, column(table, "v(vdd)"), start, stop)
    current = window_mean(time, -column(table, "i(vsupply)"), start, stop)
    report("power_mw", supply * current * 1e3)


def diff_whole(folder):
    table = read_table(folder / "whole.txt")
    time = column(table, "time")
    stop = float(time[-1])
    start = stop - WINDOW_S

    # supply over the tone window
    supply = window_mean(time, column(table, "v(vdd)"), start, stop)
    current = window_mean(time, -column(table, "i(vsupply)"), start, stop)
    require_alive(current, "the tone")

    # differential tone in and out
    source = column(table, "v(src_p)") - column(table, "v(src_n)")
    mixer = column(table, "v(mix_p)") - column(table, "v(mix_n)")
    v_open = tone_amplitude(time, source, F0, start, stop)
    v_out = tone_amplitude(time, mixer, F0, start, stop)
    if v_open == 0 or v_out == 0:
        raise MeasureError("no differential tone at the sources or the mixers")

    report("gain_db", gain_db(v_out, v_open))
    report("power_mw", supply * current * 1e3)


BENCHES = {
    "sparam": sparam,
    "gain": gain,
    "package": package,
    "noise": noise,
    "diff_sparam": diff_sparam,
    "diff_gain": diff_gain,
    "diff_noise": diff_noise,
    "diff_package": diff_package,
    "diff_step": diff_step,
    "startup": startup,
    "startup_modes": startup_modes,
    "whole": whole,
    "diff_whole": diff_whole,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no run folder: set SIGNOFF_DIR or pass --dir")
    try:
        BENCHES[args.bench](Path(args.dir))
    except MeasureError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
