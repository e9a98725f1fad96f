"""Measurement code of the benches."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402


def run_case(deck, folder):
    """Run a deck of tests/cases in folder and return the folder."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run(
        ["ngspice", "-b", str(CASES / deck)], cwd=folder, capture_output=True, text=True, timeout=120
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def write(path, text):
    path.write_text(text)
    return path


# gain reference

def test_port_into_matched_load_reads_zero_db_and_open_six(tmp_path):
    table = measure.read_table(run_case("port_gain.spice", tmp_path) / "port_gain.txt")
    source = measure.at_frequency(table["frequency"], table["v(src)"], measure.F0)
    matched = measure.at_frequency(table["frequency"], table["v(matched)"], measure.F0)
    opened = measure.at_frequency(table["frequency"], table["v(open)"], measure.F0)
    assert measure.gain_db(matched, source) == pytest.approx(0.0, abs=0.005)
    assert measure.gain_db(opened, source) == pytest.approx(6.02, abs=0.005)


def test_gain_ignores_phase_and_scales_with_source():
    assert measure.gain_db(-0.5j, 1.0) == pytest.approx(0.0, abs=1e-9)
    assert measure.gain_db(3.0, 0.6) == pytest.approx(20 * math.log10(10), abs=1e-9)


# noise figure referred to 290 K

def test_bare_resistors_give_their_noise_figure_at_any_temperature(tmp_path):
    folder = run_case("resistor_noise.spice", tmp_path)
    series = measure.read_table(folder / "series_290k.txt")["inoise_spectrum"]
    shunt = measure.read_table(folder / "shunt_290k.txt")["inoise_spectrum"]
    hot = measure.read_table(folder / "series_398k.txt")["inoise_spectrum"]
    # a matched resistor at 290 K doubles the noise: F = 2
    assert measure.nf_db(series) == pytest.approx(10 * math.log10(2), abs=0.005)
    assert measure.nf_db(shunt) == pytest.approx(10 * math.log10(2), abs=0.005)
    # at 125 C it adds 398.15/290 of the source's noise, and the source stays at 290 K
    assert measure.nf_db(hot) == pytest.approx(10 * math.log10(1 + 398.15 / 290), abs=0.005)


def test_noiseless_input_gives_zero_db():
    assert measure.nf_db([0.0])[0] == 0.0


# two-port reduction

def test_known_two_ports_give_their_s11_and_mu(tmp_path):
    folder = run_case("two_port.spice", tmp_path)
    run1 = measure.read_table(folder / "series_port1.txt")
    run2 = measure.read_table(folder / "series_port2.txt")
    freq = run1["frequency"]

    series = measure.two_port(
        freq, (run1["v(p1)"], run1["v(p2)"], run1["v(src1)"]), (run2["v(p1)"], run2["v(p2)"], run2["v(src2)"])
    )
    assert np.allclose(series.s[:, 0, 0], 1 / 3)
    assert np.allclose(series.s[:, 1, 0], 2 / 3)
    assert np.allclose(series.s[:, 1, 1], 1 / 3)
    assert np.allclose(measure.mu_factor(series), 1.0)

    tee = measure.two_port(
        freq, (run1["v(p3)"], run1["v(p4)"], run1["v(src3)"]), (run2["v(p3)"], run2["v(p4)"], run2["v(src4)"])
    )
    assert np.allclose(np.abs(tee.s[:, 0, 0]), 0, atol=1e-5)
    assert np.allclose(tee.s[:, 1, 0], 0.5, atol=1e-5)
    assert np.allclose(measure.mu_factor(tee), 4.0, atol=1e-3)


def test_mu_of_an_active_two_port_by_hand():
    freq = np.array([1e9])
    # S11 0.5, S12 0.2, S21 2, S22 0.3: delta -0.25, mu = 0.75 / (0.425 + 0.4)
    s = np.array([[[0.5, 0.2], [2.0, 0.3]]], dtype=complex)
    e = np.ones(1)
    network = measure.two_port(
        freq, ((s[:, 0, 0] + 1) / 2, s[:, 1, 0] / 2, e), (s[:, 0, 1] / 2, (s[:, 1, 1] + 1) / 2, e)
    )
    assert measure.mu_factor(network)[0] == pytest.approx(0.75 / 0.825, rel=1e-9)


# worst value, in both orders

@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [2.0, 3.0, 1.0], [3.0, 2.0, 1.0], [1.0, 2.0, 3.0]])
def test_worst_picks_the_extreme_and_its_frequency(values):
    freq = np.array([1.0, 2.0, 3.0])
    assert measure.worst(freq, values, "max") == (3.0, freq[values.index(3.0)])
    assert measure.worst(freq, values, "min") == (1.0, freq[values.index(1.0)])


def test_worst_rejects_empty_and_unknown_kind():
    with pytest.raises(measure.MeasureError):
        measure.worst(np.array([]), [], "max")
    with pytest.raises(ValueError):
        measure.worst(np.array([1.0]), [1.0], "mean")


def test_band_and_point_selection():
    freq = np.array([2.30e9, 2.40e9, 2.44e9, 2.48e9, 2.60e9])
    values = np.array([9.0, 1.0, 2.0, 3.0, 9.0])
    assert measure.worst(*measure.in_range(freq, values, *measure.BAND), "max") == (3.0, 2.48e9)
    assert measure.at_frequency(freq, values, 2.44e9) == 2.0
    with pytest.raises(measure.MeasureError):
        measure.at_frequency(freq, values, 2.45e9)
    with pytest.raises(measure.MeasureError):
        measure.in_range(freq, values, 3e9, 4e9)


# transient helpers

def test_tone_amplitude_of_a_known_sine():
    time = np.linspace(0, 40e-9, 20001)
    wave = 0.3 + 1.5e-3 * np.sin(2 * math.pi * measure.F0 * time + 0.7)
    assert measure.tone_amplitude(time, wave, measure.F0, 20e-9, 40e-9) == pytest.approx(1.5e-3, rel=1e-3)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 10e-6, 100001)
    tau = 0.5e-6
    current = np.where(time < 1e-6, 0.0, 5e-3 * (1 - np.exp(-(time - 1e-6) / tau)))
    # within 5% after tau * ln(20)
    assert measure.settle_time(time, current, 1e-6, 5e-3) == pytest.approx(tau * math.log(20), rel=1e-3)


def test_window_mean_weights_by_time():
    time = np.array([0.0, 1.0, 1.001, 4.0])
    values = np.array([0.0, 0.0, 1.0, 1.0])
    assert measure.window_mean(time, values, 0.0, 4.0) == pytest.approx(0.75, abs=2e-3)


# missing and garbled input

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize(
    "text",
    [
        "",
        " frequency v(a)\n",
        " frequency v(a)\n 1e9 abc\n",
        " frequency v(a) v(a)\n 1e9 0.5\n",
        " frequency v(a)\n 1e9 nan\n",
    ],
)
def test_garbled_file_fails(tmp_path, text):
    with pytest.raises(measure.MeasureError):
        measure.read_table(write(tmp_path / "garbled.txt", text))


def test_missing_vector_fails(tmp_path):
    table = measure.read_table(write(tmp_path / "gain.txt", " frequency v(src) v(src)\n 2.44e9 1 0\n"))
    with pytest.raises(measure.MeasureError):
        measure.column(table, "v(mix)")


def test_bench_without_its_files_exits_nonzero(tmp_path, capsys):
    for bench in sorted(measure.BENCHES):
        assert measure.main([bench, "--dir", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


# dead bias

def startup_record(folder, final_current):
    time = np.linspace(0, 15e-6, 1501)
    enable = np.where(time < 5e-6, 0.0, 1.8)
    current = np.where(time < 5e-6, 1e-9, final_current * (1 - np.exp(-(time - 5e-6) / 0.2e-6)))
    rows = "\n".join(f" {t:.9e} {e:.9e} {-i:.9e}" for t, e, i in zip(time, enable, current))
    write(folder / "startup.txt", " time v(en) i(vsupply)\n" + rows + "\n")


def test_startup_that_never_starts_fails_before_settle_time(tmp_path, capsys):
    # a bias left in its zero state draws its leakage to the end, which looks settled
    startup_record(tmp_path, 2e-6)
    assert measure.main(["startup", "--dir", str(tmp_path)]) == 1
    assert "settle_us" not in capsys.readouterr().out


def test_startup_that_starts_prints_settle_time(tmp_path, capsys):
    startup_record(tmp_path, 5.4e-3)
    assert measure.main(["startup", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "off_ua = 0.001\n" in out
    # within 5% after 0.2 us * ln(20), on a 10 ns grid
    settle = float(out.split("settle_us = ")[1])
    assert settle == pytest.approx(0.2 * math.log(20), abs=0.011)


def test_small_signal_bench_on_a_dead_operating_point_fails(tmp_path, capsys):
    write(tmp_path / "op.txt", " i(vsupply)\n -1e-07\n")
    write(tmp_path / "gain.txt", " frequency v(src) v(src) v(mix) v(mix)\n 2.44e9 1 0 3 0\n")
    assert measure.main(["gain", "--dir", str(tmp_path)]) == 1
    assert "gain_db" not in capsys.readouterr().out


# start-up with en tied to the supply, then an enable pulse

def startup_modes_record(folder, ramp_current, pulse_current):
    """Supply ramp to 100 us with en following it, en low from 115 to 117 us, run to 127 us."""
    time = np.linspace(0, 127e-6, 12701)
    supply = np.minimum(time / 100e-6, 1.0) * 1.8
    low = (time >= 115e-6) & (time < 117e-6)
    enable = np.where(low, 0.0, supply)
    current = np.where(time < 115e-6, ramp_current * supply / 1.8, 0.0)
    restart = pulse_current * (1 - np.exp(-(time - 117e-6) / 0.3e-6))
    current = np.where(time >= 117e-6, restart, current)
    rows = "\n".join(f" {t:.9e} {e:.9e} {-i:.9e}" for t, e, i in zip(time, enable, current))
    write(folder / "startup_modes.txt", " time v(en) i(vsupply)\n" + rows + "\n")


def test_startup_modes_prints_both_entries(tmp_path, capsys):
    startup_modes_record(tmp_path, 5.1e-3, 4.9e-3)
    assert measure.main(["startup_modes", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "ramp_ma = 5.1\n" in out
    assert "pulse_ma = 4.9\n" in out
    # settles from the second rising edge at 117 us, not from the ramp
    settle = float(out.split("pulse_settle_us = ")[1])
    assert settle == pytest.approx(0.3 * math.log(20), abs=0.011)


@pytest.mark.parametrize("ramp, pulse", [(0.3e-3, 5.0e-3), (5.0e-3, 0.3e-3)])
def test_startup_modes_fails_a_dead_entry(tmp_path, capsys, ramp, pulse):
    # either entry alone left at zero current must fail the run
    startup_modes_record(tmp_path, ramp, pulse)
    assert measure.main(["startup_modes", "--dir", str(tmp_path)]) == 1
    assert "pulse_settle_us" not in capsys.readouterr().out


def test_startup_modes_without_a_pulse_fails(tmp_path, capsys):
    time = np.linspace(0, 127e-6, 1271)
    rows = "\n".join(f" {t:.9e} 1.8 -5e-3" for t in time)
    write(tmp_path / "startup_modes.txt", " time v(en) i(vsupply)\n" + rows + "\n")
    assert measure.main(["startup_modes", "--dir", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


# S21 at the carrier

def test_s21_comes_from_the_band_sweep_at_the_carrier(tmp_path, capsys):
    # the wide sweep has no point at 2.44 GHz and a different S21, so reading it would show
    write(tmp_path / "op.txt", " i(vsupply)\n -5e-03\n")
    wide = np.logspace(8, 10, 201)
    rows = "\n".join(f" {f:.9e} 1 0 0.5 0 0.25 0" for f in wide)
    write(tmp_path / "sp_port1.txt", " frequency v(src1) v(src1) v(p1) v(p1) v(p2) v(p2)\n" + rows + "\n")
    rows = "\n".join(f" {f:.9e} 1 0 0.1 0 0.5 0" for f in wide)
    write(tmp_path / "sp_port2.txt", " frequency v(src2) v(src2) v(p1) v(p1) v(p2) v(p2)\n" + rows + "\n")
    band = np.linspace(2.40e9, 2.48e9, 17)
    rows = "\n".join(f" {f:.9e} 1 0 0.6 0 {1.5 if abs(f - 2.44e9) < 1 else 1.0} 0" for f in band)
    write(tmp_path / "sp_band.txt", " frequency v(src1) v(src1) v(p1) v(p1) v(p2) v(p2)\n" + rows + "\n")

    assert measure.main(["sparam", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    # S21 = 2 v(p2)/e = 3 at 2.44 GHz; S11 = 2 * 0.6 - 1 = 0.2
    assert float(out.split("s21_db = ")[1].split()[0]) == pytest.approx(20 * math.log10(3), abs=1e-3)
    assert float(out.split("s11_db = ")[1].split()[0]) == pytest.approx(20 * math.log10(0.2), abs=1e-3)


# package bench

PACKAGE_ZERO = CASES / "package_zero"


def figures(capsys, bench, folder):
    """Run a reduction on a folder and return what it printed, by name."""
    assert measure.main([bench, "--dir", str(folder)]) == 0
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return printed


def test_package_without_wire_inductance_gives_the_sparam_and_gain_figures(capsys):
    # recorded at tt with lsupply = 0 and lground = 0, beside the sparam and gain benches
    package = figures(capsys, "package", PACKAGE_ZERO / "package")
    sparam = figures(capsys, "sparam", PACKAGE_ZERO / "sparam")
    gain = figures(capsys, "gain", PACKAGE_ZERO / "gain")
    assert package["s11_db"] == pytest.approx(sparam["s11_db"], abs=1e-3)
    assert package["mu_min"] == pytest.approx(sparam["mu_min"], abs=1e-5)
    assert package["mu_min_rf"] == pytest.approx(sparam["mu_min_rf"], abs=1e-4)
    assert package["gain_db"] == pytest.approx(gain["gain_db"], abs=1e-3)
    assert package["supply_ma"] == pytest.approx(sparam["supply_ma"], rel=1e-4)


def test_resistor_at_the_pad_reads_its_hand_s11_against_the_board(tmp_path):
    table = measure.read_table(run_case("package_resistor.spice", tmp_path) / "sp_band.txt")
    omega = 2 * math.pi * table["frequency"]

    # bondwire of Q 10 at 2.44 GHz, pad capacitance beside 50 ohm, then 0.25 nH of ground
    bondwire = 1j * omega * 1e-9 + 2 * math.pi * 2.44e9 * 1e-9 / 10
    pad = 1 / (1 / 50 + 1j * omega * 200e-15)
    ground = 1j * omega * 0.25e-9 + 0.0375
    impedance = bondwire + pad + ground
    expected = (impedance - 50) / (impedance + 50)
    s11 = measure.package_s11(table)
    assert np.allclose(s11, expected, atol=1e-4)

    # read against the chip's ground, the ground wire's drop moves S11 by about 0.075
    on_chip = 2 * (table["v(p1)"] - table["v(chip)"]) / table["v(src1)"] - 1
    assert np.all(np.abs(on_chip - s11) > 0.07)


def copy_case(source, target):
    target.mkdir()
    for path in source.iterdir():
        (target / path.name).write_text(path.read_text())
    return target


@pytest.mark.parametrize("name", ["op.txt", "sp_band.txt", "sp_port1.txt", "sp_port2.txt", "gain.txt"])
def test_package_without_one_file_fails(tmp_path, capsys, name):
    folder = copy_case(PACKAGE_ZERO / "package", tmp_path / "run")
    (folder / name).unlink()
    assert measure.main(["package", "--dir", str(folder)]) == 1
    assert "mu_min" not in capsys.readouterr().out


def test_package_with_a_garbled_or_short_port_run_fails(tmp_path, capsys):
    folder = copy_case(PACKAGE_ZERO / "package", tmp_path / "garbled")
    lines = (folder / "sp_port2.txt").read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    (folder / "sp_port2.txt").write_text("\n".join(lines) + "\n")
    assert measure.main(["package", "--dir", str(folder)]) == 1

    # a port run that stops early has another sweep
    folder = copy_case(PACKAGE_ZERO / "package", tmp_path / "short")
    lines = (folder / "sp_port2.txt").read_text().splitlines()
    (folder / "sp_port2.txt").write_text("\n".join(lines[:-10]) + "\n")
    assert measure.main(["package", "--dir", str(folder)]) == 1
    assert "mu_min" not in capsys.readouterr().out


def test_package_without_the_chip_ground_fails(tmp_path, capsys):
    # without v(chip_s), port 2 cannot be read across its own terminals
    folder = copy_case(PACKAGE_ZERO / "package", tmp_path / "run")
    for name in ("sp_port1.txt", "sp_port2.txt"):
        lines = (folder / name).read_text().splitlines()
        rows = [line.split() for line in lines]
        keep = [index for index, field in enumerate(rows[0]) if field != "v(chip_s)"]
        (folder / name).write_text("\n".join(" ".join(row[index] for index in keep) for row in rows) + "\n")
    assert measure.main(["package", "--dir", str(folder)]) == 1
    assert "mu_min" not in capsys.readouterr().out


# whole differential macro

TONE_A = 4.472e-3


def diff_whole_record(folder, source_n=-1.0, mixer_n=-3.0, supply_current=6.5e-3, stop=8.04e-6):
    """Tone record from 7.99 us, each side given in units of TONE_A.

    The p source is 1.1 and the mixers share a common-mode tone, so that neither a single side
    nor a sum reads like the difference.
    """
    time = np.arange(7.99e-6, stop + 1e-15, 2e-12)
    tone = np.sin(2 * math.pi * measure.F0 * time)
    common = 1.2 * TONE_A * np.sin(2 * math.pi * measure.F0 * time + 1.1)
    columns = [
        time,
        1.1 * TONE_A * tone,
        source_n * TONE_A * tone,
        0.9 + 3.0 * TONE_A * tone + common,
        0.9 + mixer_n * TONE_A * tone + common,
        np.full_like(time, 1.8),
        np.full_like(time, -supply_current),
    ]
    path = folder / "whole.txt"
    header = "time v(src_p) v(src_n) v(mix_p) v(mix_n) v(vdd) i(vsupply)"
    np.savetxt(path, np.column_stack(columns), fmt="%.12e", header=header, comments=" ")
    return path


def test_diff_whole_reads_gain_from_both_differences(tmp_path, capsys):
    # 6 A out of an available 1.05 A
    diff_whole_record(tmp_path, source_n=-1.0)
    printed = figures(capsys, "diff_whole", tmp_path)
    assert printed["gain_db"] == pytest.approx(20 * math.log10(6.0 / 1.05), abs=0.01)
    assert printed["power_mw"] == pytest.approx(1.8 * 6.5, rel=1e-6)


@pytest.mark.parametrize(
    "source_n, mixer_n, expected",
    [
        (-0.9, -3.0, 6.0 / 1.0),
        (-1.8, -3.0, 6.0 / 1.45),
        (-0.9, -6.0, 9.0 / 1.0),
        (-0.9, 2.7, 0.3 / 1.0),
    ],
    ids=["balanced", "source_doubled", "mixer_doubled", "mixer_inverted"],
)
def test_diff_whole_follows_one_side_doubled_or_inverted(tmp_path, capsys, source_n, mixer_n, expected):
    diff_whole_record(tmp_path, source_n=source_n, mixer_n=mixer_n)
    printed = figures(capsys, "diff_whole", tmp_path)
    assert printed["gain_db"] == pytest.approx(20 * math.log10(expected), abs=0.01)


def test_diff_whole_fails_sources_in_phase(tmp_path, capsys):
    # equal sources leave no differential tone to refer the gain to
    diff_whole_record(tmp_path, source_n=1.1)
    assert measure.main(["diff_whole", "--dir", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


def test_diff_whole_fails_a_dead_bias(tmp_path, capsys):
    diff_whole_record(tmp_path, supply_current=20e-6)
    assert measure.main(["diff_whole", "--dir", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


def test_diff_whole_fails_a_missing_short_or_garbled_record(tmp_path, capsys):
    assert measure.main(["diff_whole", "--dir", str(tmp_path)]) == 1

    # a run that stops before the tone window is whole
    short = tmp_path / "short"
    short.mkdir()
    diff_whole_record(short, stop=8.0e-6)
    assert measure.main(["diff_whole", "--dir", str(short)]) == 1

    garbled = tmp_path / "garbled"
    garbled.mkdir()
    path = diff_whole_record(garbled)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert measure.main(["diff_whole", "--dir", str(garbled)]) == 1

    # without v(mix_n) the difference cannot be formed
    single = tmp_path / "single"
    single.mkdir()
    path = diff_whole_record(single)
    rows = [line.split() for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(row[:4] + row[5:]) for row in rows) + "\n")
    assert measure.main(["diff_whole", "--dir", str(single)]) == 1
    assert " = " not in capsys.readouterr().out

# differential benches

def case_folder(source, target, names):
    """Folder holding files of a case run under the names that a reduction reads."""
    target.mkdir()
    for name, origin in names.items():
        (target / name).write_text((source / origin).read_text())
    return target


def test_balanced_four_port_gives_its_differential_and_common_mode(tmp_path, capsys):
    # Each half is a series 50 ohm with 100 ohm across the inputs. The differential half circuit
    # is then a 50 ohm shunt and a 50 ohm series, the common mode the series 50 ohm alone.
    folder = run_case("diff_four_port.spice", tmp_path)
    mixed = measure.mixed_runs(folder, "band")
    assert np.allclose(mixed.z0, [100, 100, 25, 25])
    assert np.allclose(mixed.s[:, :2, :2], [[-0.2, 0.4], [0.4, 0.2]], atol=1e-9)
    assert np.allclose(mixed.s[:, 2:, 2:], [[1 / 3, 2 / 3], [2 / 3, 1 / 3]], atol=1e-9)
    assert np.allclose(mixed.s[:, :2, 2:], 0, atol=1e-9)
    assert np.allclose(mixed.s[:, 2:, :2], 0, atol=1e-9)

    # mu = 0.96 / (0.16 + 0.16) in the differential mode, 1 for a series resistor
    printed = figures(capsys, "diff_sparam", folder)
    assert printed["s11_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-4)
    assert printed["mu_min"] == pytest.approx(3.0, abs=1e-4)
    assert measure.common_mode_figures(measure.mixed_runs(folder, "wide"))["mu_cm_min"] == pytest.approx(1.0, abs=1e-4)
    assert printed["sdd21_db"] == pytest.approx(20 * math.log10(0.4), abs=1e-4)
    assert printed["scc21_db"] == pytest.approx(20 * math.log10(2 / 3), abs=1e-4)
    assert printed["conversion_db"] == measure.CONVERSION_FLOOR_DB


def test_ideal_ground_bench_prints_no_common_mode_figures(tmp_path, capsys):
    # with vss and vss_cm on node 0 the bench has no ground return for the common mode to judge
    printed = figures(capsys, "diff_sparam", run_case("diff_four_port.spice", tmp_path))
    assert not [name for name in printed if name.startswith(("mu_cm", "scc11", "cm_"))]
    assert {"s11_db", "mu_min", "mu_min_rf", "sdd21_db", "scc21_db", "conversion_db"} <= set(printed)


def test_four_port_run_that_drives_the_wrong_port_fails(tmp_path, capsys):
    folder = run_case("diff_four_port.spice", tmp_path)
    (folder / "wide_n_in.txt").write_text((folder / "wide_p_in.txt").read_text())
    assert measure.main(["diff_sparam", "--dir", str(folder)]) == 1
    assert "mu_min" not in capsys.readouterr().out


def test_output_ports_read_on_their_own_ground(tmp_path):
    # The 0.5 nH under the output ports carries the common-mode current alone, so Sdd keeps its
    # hand value and each half of the common mode sees twice the wire.
    folder = run_case("diff_ground.spice", tmp_path)
    mixed = measure.mixed_runs(folder, "band", {"p_out": "v(chip_s)", "n_out": "v(chip_s)"})
    assert np.allclose(mixed.s[:, :2, :2], [[-0.2, 0.4], [0.4, 0.2]], atol=1e-6)
    series = 25 + 2j * math.pi * mixed.frequency.f * 0.5e-9
    assert np.allclose(mixed.s[:, 2, 2], series / (series + 50), atol=1e-6)
    assert np.allclose(mixed.s[:, 3, 2], 50 / (series + 50), atol=1e-6)

    # read against the board's ground, the idle output sources seem to drive
    with pytest.raises(measure.MeasureError):
        measure.mixed_runs(folder, "band")


@pytest.fixture(scope="module")
def resistor_case(tmp_path_factory):
    return run_case("diff_resistor.spice", tmp_path_factory.mktemp("diff_resistor"))


def gain_run(case, target, gain):
    return case_folder(case, target, {"op.txt": "op.txt", "gain.txt": gain})


def noise_run(case, target, transfer, noise):
    return case_folder(case, target, {"op.txt": "op.txt", "noise_gain.txt": transfer, "noise.txt": noise})


def test_matched_differential_load_reads_zero_db_and_open_six(tmp_path, capsys, resistor_case):
    matched = figures(capsys, "diff_gain", gain_run(resistor_case, tmp_path / "matched", "gain_matched.txt"))
    opened = figures(capsys, "diff_gain", gain_run(resistor_case, tmp_path / "open", "gain_open.txt"))
    assert matched["gain_db"] == pytest.approx(0.0, abs=0.005)
    assert opened["gain_db"] == pytest.approx(6.02, abs=0.005)


@pytest.mark.parametrize("noise, kelvin", [("noise_290k.txt", 290.0), ("noise_398k.txt", 398.15)])
def test_matched_differential_load_gives_its_noise_figure(tmp_path, capsys, resistor_case, noise, kelvin):
    # the loads at the circuit's temperature, the 100 ohm source at 290 K
    folder = noise_run(resistor_case, tmp_path / "run", "gain_matched.txt", noise)
    printed = figures(capsys, "diff_noise", folder)
    assert printed["nf_db"] == pytest.approx(10 * math.log10(1 + kelvin / 290), abs=0.005)


@pytest.mark.parametrize("slip", ["gain_second_off.txt", "gain_swapped.txt", "gain_half.txt"])
def test_drive_slips_fail_gain_and_noise(tmp_path, capsys, resistor_case, slip):
    assert measure.main(["diff_gain", "--dir", str(gain_run(resistor_case, tmp_path / "gain", slip))]) == 1
    folder = noise_run(resistor_case, tmp_path / "noise", slip, "noise_290k.txt")
    assert measure.main(["diff_noise", "--dir", str(folder)]) == 1
    out = capsys.readouterr().out
    assert "gain_db" not in out and "nf_db" not in out


def test_differential_benches_fail_a_garbled_file_or_dead_bias(tmp_path, capsys, resistor_case):
    folder = noise_run(resistor_case, tmp_path / "noise", "gain_matched.txt", "noise_290k.txt")
    lines = (folder / "noise.txt").read_text().splitlines()
    lines[2] = lines[2].replace("e", "x", 1)
    (folder / "noise.txt").write_text("\n".join(lines) + "\n")
    assert measure.main(["diff_noise", "--dir", str(folder)]) == 1

    folder = gain_run(resistor_case, tmp_path / "gain", "gain_matched.txt")
    write(folder / "op.txt", " i(vsupply)\n -1e-07\n")
    assert measure.main(["diff_gain", "--dir", str(folder)]) == 1
    out = capsys.readouterr().out
    assert "nf_db" not in out and "gain_db" not in out


@pytest.mark.parametrize("name", ["op.txt", "band_p_out.txt", "wide_n_out.txt"])
def test_diff_sparam_without_one_file_fails(tmp_path, capsys, name):
    folder = run_case("diff_four_port.spice", tmp_path)
    (folder / name).unlink()
    assert measure.main(["diff_sparam", "--dir", str(folder)]) == 1
    assert "mu_min" not in capsys.readouterr().out


# differential package

def package_record(folder, ref_n=-1.0):
    """Package folder from the grounded four-port, with gain copies of 6 and 6.6 V/V."""
    run_case("diff_ground.spice", folder)
    write(folder / "op.txt", " i(vsupply) i(vsupply_gain) i(vsupply_ref)\n -5e-3 -5e-3 -5e-3\n")
    names = []
    for copy in ("gain", "ref"):
        names += [f"v({node}_{copy}) v({node}_{copy})" for node in ("src_p", "src_n", "mix_p", "mix_n")]
    rows = [
        f" {f:.9e} 1 0 -1 0 3 0 -3 0 1 0 {ref_n} 0 3.3 0 -3.3 0" for f in np.linspace(2.40e9, 2.48e9, 3)
    ]
    write(folder / "gain.txt", " frequency " + " ".join(names) + "\n" + "\n".join(rows) + "\n")
    return folder


def test_diff_package_prints_gain_and_its_change(tmp_path, capsys):
    printed = figures(capsys, "diff_package", package_record(tmp_path))
    assert printed["s11_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-4)
    assert printed["gain_db"] == pytest.approx(20 * math.log10(6), abs=1e-4)
    assert printed["gain_ref_db"] == pytest.approx(20 * math.log10(6.6), abs=1e-4)
    assert printed["gain_change_db"] == pytest.approx(20 * math.log10(1.1), abs=1e-4)


def test_diff_package_prints_the_common_mode_and_its_rejection(tmp_path, capsys):
    # The common mode sees 25 ohm in series with twice the 0.5 nH wire. Its largest reflection is
    # at the top of the wide sweep, and the rejection is read on the band sweep at 2.44 GHz.
    printed = figures(capsys, "diff_package", package_record(tmp_path))
    top = 25 + 2j * math.pi * 10e9 * 0.5e-9
    carrier = 25 + 2j * math.pi * 2.44e9 * 0.5e-9
    assert printed["scc11_max"] == pytest.approx(abs(top / (top + 50)), abs=1e-4)
    assert printed["scc11_max_ghz"] == pytest.approx(10.0, rel=1e-6)
    assert printed["mu_cm_min"] == pytest.approx(1.0, abs=1e-4)
    assert printed["sdd21_db"] == pytest.approx(20 * math.log10(0.4), abs=1e-4)
    assert printed["scc21_db"] == pytest.approx(20 * math.log10(abs(50 / (carrier + 50))), abs=1e-4)

    # Sdd21 minus Scc21, about -4.39 dB, since this common mode passes more than the difference
    rejection = 20 * math.log10(0.4) - 20 * math.log10(abs(50 / (carrier + 50)))
    assert rejection == pytest.approx(-4.39, abs=0.01)
    assert printed["cm_rejection_db"] == pytest.approx(rejection, abs=1e-4)


def mixed_record(scc11):
    """Mixed-mode network whose common-mode reflection takes the values given, one a point."""
    freq = np.linspace(0.1e9, 10e9, len(scc11))
    s = np.zeros((len(scc11), 4, 4), dtype=complex)
    s[:, 0, 0] = s[:, 1, 1] = 0.1
    s[:, 1, 0] = s[:, 0, 1] = 0.5
    s[:, 2, 2] = s[:, 3, 3] = scc11
    s[:, 3, 2] = s[:, 2, 3] = 0.5
    frequency = measure.skrf.Frequency.from_f(freq, unit="hz")
    return measure.skrf.Network(frequency=frequency, s=s, z0=[100, 100, 25, 25]), freq


@pytest.mark.parametrize("values", [[0.3, -1.2, 0.9j], [0.9j, -1.2, 0.3], [-1.2, 0.3, 0.9j], [0.3, 0.9j, -1.2]])
def test_common_mode_reflection_picks_the_largest_magnitude_and_its_frequency(values):
    # a negative or imaginary reflection counts by its magnitude
    network, freq = mixed_record(values)
    result = measure.common_mode_figures(network)
    assert result["scc11_max"] == pytest.approx(1.2, abs=1e-12)
    assert result["scc11_max_ghz"] == pytest.approx(freq[values.index(-1.2)] / 1e9, rel=1e-12)


@pytest.mark.parametrize("name", ["wide_p_in.txt", "band_n_out.txt"])
def test_diff_package_fails_a_garbled_port_run(tmp_path, capsys, name):
    folder = package_record(tmp_path)
    lines = (folder / name).read_text().splitlines()
    lines[2] = lines[2].replace("e", "x", 1)
    (folder / name).write_text("\n".join(lines) + "\n")
    assert measure.main(["diff_package", "--dir", str(folder)]) == 1
    out = capsys.readouterr().out
    assert "scc11_max" not in out and "cm_rejection_db" not in out


def test_diff_package_without_the_carrier_in_the_band_fails(tmp_path, capsys):
    # a band sweep that misses 2.44 GHz leaves no point for the rejection
    folder = package_record(tmp_path)
    for port in measure.PORTS:
        path = folder / f"band_{port}.txt"
        lines = path.read_text().splitlines()
        path.write_text("\n".join(line for line in lines if "2.44" not in line.split()[0]) + "\n")
    assert measure.main(["diff_package", "--dir", str(folder)]) == 1
    assert "cm_rejection_db" not in capsys.readouterr().out


@pytest.mark.parametrize("ref_n", [0.0, 1.0, -0.5])
def test_diff_package_fails_a_drive_slip_in_the_reference_copy(tmp_path, capsys, ref_n):
    assert measure.main(["diff_package", "--dir", str(package_record(tmp_path, ref_n))]) == 1
    assert "gain_change_db" not in capsys.readouterr().out


@pytest.mark.parametrize("name", ["op.txt", "gain.txt", "band_n_in.txt", "wide_p_out.txt"])
def test_diff_package_without_one_file_fails(tmp_path, capsys, name):
    folder = package_record(tmp_path)
    (folder / name).unlink()
    assert measure.main(["diff_package", "--dir", str(folder)]) == 1
    out = capsys.readouterr().out
    assert "mu_cm_min" not in out and "scc11_max" not in out


# common-mode step in the package

def step_record(folder, negative_share=1.0, current=5e-3, tail=0.0, ring=4e-3, ring_decay=5e-9):
    """10 mV step at 2 ns, then a 1 GHz cosine at the outputs that decays with ring_decay.

    tail adds a first-order settling of that many volts at the outputs, which fades with 20 ns.
    """
    time = np.linspace(0, 45e-9, 45001)
    source = np.where(time >= 2e-9, 10e-3, 0.0)
    after = np.maximum(time - 2e-9, 0.0)
    response = ring * np.cos(2 * math.pi * 1e9 * after) * np.exp(-after / ring_decay)
    response += tail * (1 - np.exp(-after / 0.1e-9)) * np.exp(-after / 20e-9)
    common = np.where(time >= 2e-9, response, 0.0)
    rows = "\n".join(
        f" {t:.12e} {s:.9e} {negative_share * s:.9e} {c:.9e} {c:.9e} 0 {-current:.9e}"
        for t, s, c in zip(time, source, common)
    )
    write(folder / "step.txt", " time v(src_p) v(src_n) v(mix_p) v(mix_n) v(chip) i(vsupply)\n" + rows + "\n")
    return folder


def test_step_ringing_reads_its_decay_after_20_ns(tmp_path, capsys):
    printed = figures(capsys, "diff_step", step_record(tmp_path))
    assert printed["cm_peak_mv"] == pytest.approx(4.0, rel=1e-4)
    assert printed["settle_ratio"] == pytest.approx(math.exp(-4), rel=1e-3)
    assert printed["ring_ratio"] == pytest.approx(math.exp(-4), rel=1e-2)


def test_step_splits_a_slow_tail_from_the_ringing(tmp_path, capsys):
    # -30 mV tail of 20 ns under a 4 mV ring of 10 ns: the ring's share after 20 ns is
    # 4 exp(-2) over the tail's peak, and the tail's own share exp(-1)
    printed = figures(capsys, "diff_step", step_record(tmp_path, tail=-30e-3, ring_decay=10e-9))
    peak = printed["cm_peak_mv"]
    assert peak == pytest.approx(30 + 4, rel=0.05)
    assert printed["ring_mv"] == pytest.approx(4 * math.exp(-2), rel=0.02)
    assert printed["ring_ratio"] == pytest.approx(4 * math.exp(-2) / peak, rel=0.02)
    assert printed["settle_ratio"] == pytest.approx((30 * math.exp(-1) + 4 * math.exp(-2)) / peak, rel=0.05)


@pytest.mark.parametrize("ring, tail", [(4e-3, -1e-3), (1e-3, -4e-3)])
def test_step_ringing_follows_the_ring_and_not_the_tail(tmp_path, capsys, ring, tail):
    # a sustained ring reads its own amplitude whatever the tail beside it
    printed = figures(capsys, "diff_step", step_record(tmp_path, tail=tail, ring=ring, ring_decay=1.0))
    assert printed["ring_mv"] == pytest.approx(ring * 1e3, rel=0.02)


def test_step_without_room_for_the_moving_mean_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.ringing(np.linspace(0, 5e-9, 101), np.zeros(101), 2e-9)


@pytest.mark.parametrize("share, current", [(0.0, 5e-3), (-1.0, 5e-3), (0.5, 5e-3), (1.0, 1e-7)])
def test_step_fails_a_drive_slip_or_dead_bias(tmp_path, capsys, share, current):
    assert measure.main(["diff_step", "--dir", str(step_record(tmp_path, share, current))]) == 1
    assert "ring_ratio" not in capsys.readouterr().out


def test_step_fails_a_garbled_record(tmp_path, capsys):
    folder = step_record(tmp_path)
    lines = (folder / "step.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (folder / "step.txt").write_text("\n".join(lines) + "\n")
    assert measure.main(["diff_step", "--dir", str(folder)]) == 1
    assert "ring_ratio" not in capsys.readouterr().out
