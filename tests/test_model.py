"""Model bench reduction."""

import math
import re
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
import model  # noqa: E402


CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


def need_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


def run_deck(deck, folder):
    need_ngspice()
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.fixture(scope="module")
def compiled_model(tmp_path_factory):
    """The model compiled from its current source."""
    need_ngspice()
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH")
    osdi = tmp_path_factory.mktemp("osdi") / "lialna.osdi"
    print(f"compiling {model.VERILOG_A.name}")
    result = subprocess.run(
        ["openvaf", str(model.VERILOG_A), "-o", str(osdi)], capture_output=True, text=True, timeout=300
    )
    if result.returncode != 0 or not osdi.is_file():
        pytest.fail(f"openvaf failed:\n{result.stdout}{result.stderr}")
    return osdi


def two_tones(amplitude):
    """Time and the two tones of equal peak amplitude, over the bench's run."""
    time = np.arange(0, model.SETTLE_S + model.WINDOW_S + 0.5e-12, 1e-12)
    tones = sum(amplitude * np.cos(2 * math.pi * tone * time) for tone in model.TONES)
    return time, tones


def polynomial_record(a1, a3, levels):
    record = []
    for pin in levels:
        amplitude = model.open_amplitude(pin) / 2
        time, tones = two_tones(amplitude)
        output = a1 * tones + a3(amplitude) * tones**3
        record.append((pin, model.two_tone_levels(time, output, model.SETTLE_S, model.SETTLE_S + model.WINDOW_S)))
    return record


@pytest.fixture
def bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "broken.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "coupling_netlist.spice"))
    return model.Bench(tmp_path)


def amplitudes(fundamental, lower, upper, floor=1e-12):
    return {"fundamental": fundamental, "lower": lower, "upper": upper, "floor": floor}


# IIP3 of a known polynomial

@pytest.mark.parametrize("a3", [-40.0, 40.0, -5.0])
def test_polynomial_gives_its_iip3(a3):
    a1 = 6.3
    # each tone's input amplitude at the intercept: (3/4) |a3| A^2 = a1
    expected = model.level_dbm(math.sqrt(4 / 3 * a1 / abs(a3)))
    intercept, rows = model.iip3_dbm(polynomial_record(a1, lambda amplitude: a3, model.MODEL_LEVELS_DBM))
    assert intercept == pytest.approx(expected, abs=0.1)
    for pin, pout, _ in rows:
        assert pout - pin == pytest.approx(20 * math.log10(a1), abs=0.05)


def test_level_and_open_amplitude_agree_with_the_gain_reference():
    # -40 dBm available is 6.325 mV peak open-circuit, and pout - pin is the voltage gain
    assert model.open_amplitude(-40.0) == pytest.approx(6.325e-3, rel=1e-3)
    assert model.level_dbm(model.open_amplitude(-40.0) / 2) == pytest.approx(-40.0, abs=1e-9)


# records that must be refused

def test_im3_that_moves_two_to_one_is_refused():
    # a3 falling as 1/A makes IM3 move 2 dB for each dB of input
    record = polynomial_record(6.3, lambda amplitude: -40.0 * 0.01 / amplitude, model.MODEL_LEVELS_DBM)
    with pytest.raises(measure.MeasureError, match="lower tone moves"):
        model.iip3_dbm(record)


def test_compressed_fundamental_is_refused():
    record = [
        (-30.0, amplitudes(0.1, 1e-5, 1e-5)),
        (-25.0, amplitudes(0.1 * 10 ** (3.0 / 20), 1e-5 * 10 ** (15 / 20), 1e-5 * 10 ** (15 / 20))),
    ]
    with pytest.raises(measure.MeasureError, match="fundamental tone moves"):
        model.check_record(record)


@pytest.mark.parametrize("side", ["lower", "upper"])
def test_im3_near_the_floor_is_refused(side):
    low = amplitudes(0.1, 1e-5, 1e-5, floor=1e-8)
    high = amplitudes(0.1 * 10 ** 0.25, 1e-5 * 10 ** 0.75, 1e-5 * 10 ** 0.75, floor=1e-8)
    low[side] = 5e-8
    with pytest.raises(measure.MeasureError, match=f"{side} IM3 product"):
        model.check_record([(-30.0, low), (-25.0, high)])


def test_single_level_is_refused():
    with pytest.raises(measure.MeasureError):
        model.check_record([(-30.0, amplitudes(0.1, 1e-5, 1e-5))])


# the larger IM3 product, in both orders

@pytest.mark.parametrize("larger", ["lower", "upper"])
def test_iip3_takes_the_larger_im3_product(larger):
    smaller = "upper" if larger == "lower" else "lower"
    record = []
    for pin in (-30.0, -25.0):
        scale = 10 ** ((pin + 30) / 20)
        entry = amplitudes(0.1 * scale, 0, 0)
        entry[larger] = 2e-5 * scale**3
        entry[smaller] = 1e-5 * scale**3
        record.append((pin, entry))
    intercept, rows = model.iip3_dbm(record)
    assert rows[0][2] == pytest.approx(model.level_dbm(2e-5))
    assert intercept == pytest.approx(-30 + (model.level_dbm(0.1) - model.level_dbm(2e-5)) / 2)


def test_floor_takes_the_larger_bin():
    time, tones = two_tones(0.01)
    for first, second in ((1e-6, 3e-6), (3e-6, 1e-6)):
        wave = tones + first * np.cos(2 * math.pi * model.FLOOR_BINS[0] * time)
        wave += second * np.cos(2 * math.pi * model.FLOOR_BINS[1] * time)
        levels = model.two_tone_levels(time, wave, model.SETTLE_S, model.SETTLE_S + model.WINDOW_S)
        assert levels["floor"] == pytest.approx(3e-6, rel=1e-3)


# third-order coefficients

def test_third_order_inverts_its_own_product():
    first, second, transfer = 0.1 * np.exp(0.5j), 0.08 * np.exp(-0.3j), 40 * np.exp(1.1j)
    product = transfer * 0.75 * -0.2 * first**2 * np.conj(second)
    assert model.third_order(product, first, second, transfer) == pytest.approx(-0.2)


def test_cubic_shunt_conductance_is_recovered(tmp_path):
    run_deck(CASES / "cubic_load.spice", tmp_path)
    response = measure.read_table(tmp_path / "cubic_ac.txt")
    table = measure.read_table(tmp_path / "cubic_tran.txt")
    time, node = table["time"], table["v(n)"]
    start, stop = model.SETTLE_S, model.SETTLE_S + model.WINDOW_S
    first, second = (measure.tone_phasor(time, node, tone, start, stop) for tone in model.TONES)
    for product, one, two in ((model.LOWER_IM3, first, second), (model.UPPER_IM3, second, first)):
        impedance = measure.at_frequency(response["frequency"], response["v(n)"], product)
        phasor = measure.tone_phasor(time, node, product, start, stop)
        # the bench's sign: a shunt term draws its current out of the node
        assert -model.third_order(phasor, one, two, impedance) == pytest.approx(0.05, rel=0.03)


def test_square_term_is_recovered_from_the_sum_frequency(tmp_path):
    run_deck(CASES / "square_load.spice", tmp_path)
    response = measure.read_table(tmp_path / "square_ac.txt")
    table = measure.read_table(tmp_path / "square_tran.txt")
    time = table["time"]
    start, stop = model.SETTLE_S, model.SETTLE_S + model.WINDOW_S
    first, second = (measure.tone_phasor(time, table["v(g)"], tone, start, stop) for tone in model.TONES)
    assert abs(first) == pytest.approx(0.02, rel=1e-3)
    impedance = measure.at_frequency(response["frequency"], response["v(n)"], model.SUM)
    product = measure.tone_phasor(time, table["v(n)"], model.SUM, start, stop)
    assert model.second_order(product, first, second, impedance) == pytest.approx(0.3, rel=0.01)


def test_tone_phasor_keeps_the_phase():
    time = np.linspace(0, 40e-9, 40001)
    wave = 1.5e-3 * np.cos(2 * math.pi * measure.F0 * time + 0.7)
    phasor = measure.tone_phasor(time, wave, measure.F0, 20e-9, 40e-9)
    assert abs(phasor) == pytest.approx(1.5e-3, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(0.7, abs=1e-3)


# the core's linear network

def test_fit_returns_the_elements_of_a_model_core():
    known = {name: value * (1.3 if index % 2 else 0.8) for index, (name, value) in enumerate(model.CORE_START.items())}
    known["c_trans"] = -60e-15
    known.update(cdc=9.5e-12, r_feed=15e3)
    measured = np.array([model.port_admittances(known, frequency) for frequency in model.FIT_FREQS])
    values, misfit = model.fit_core(measured, model.FIT_FREQS, {"cdc": 9.5e-12, "r_feed": 15e3})
    assert misfit < 1e-4
    fitted = np.array([model.port_admittances(values, frequency) for frequency in model.FIT_FREQS])
    assert np.allclose(fitted, measured, rtol=1e-3, atol=1e-7)


def test_gate_transfer_of_a_bare_divider():
    values = dict.fromkeys(list(model.CORE_START) + ["cdc"], 0.0)
    values.update(cdc=3e-12, cgs=1e-12, gm_cascode=0.1, r_feed=math.inf)
    assert model.gate_transfer(values, 2.44e9) == pytest.approx(0.75)


def test_gate_transfer_with_the_feed_resistor():
    # Rfeed across Cgs: 1 / (1 + (1/R + jwCgs) / jwCdc)
    values = dict.fromkeys(list(model.CORE_START) + ["cdc"], 0.0)
    values.update(cdc=3e-12, cgs=1e-12, gm_cascode=0.1, r_feed=50.0)
    omega = 2 * math.pi * 2.44e9
    expected = 1 / (1 + (1 / 50.0 + 1j * omega * 1e-12) / (1j * omega * 3e-12))
    assert model.gate_transfer(values, 2.44e9) == pytest.approx(expected)


def test_device_current_reaches_the_drain_through_the_cascode():
    # With the gate decoupled, the cascode node splits the device current between the cascode
    # (gm_cascode + g_cascode + jwC_cascode) and gds with c_mid.
    values = dict.fromkeys(list(model.CORE_START) + ["cdc"], 0.0)
    values.update(cdc=9.5e-12, r_feed=15e3, gm_cascode=0.03, g_cascode=3e-4, c_cascode=55e-15, gds=0.022, c_mid=230e-15)
    frequency = 2.44e9
    omega = 2 * math.pi * frequency
    cascode = 0.03 + 3e-4 + 1j * omega * 55e-15
    expected = cascode / (cascode + 0.022 + 1j * omega * 230e-15)
    assert model.device_to_drain(values, frequency) == pytest.approx(expected, rel=1e-9)


def test_ideal_cascode_passes_the_whole_device_current():
    values = dict.fromkeys(list(model.CORE_START) + ["cdc"], 0.0)
    values.update(cdc=9.5e-12, r_feed=15e3, gm_cascode=0.1)
    assert model.device_to_drain(values, 4.84e9) == pytest.approx(1.0)


# netlist and top level

def test_coupling_lines_take_every_element_between_lg_and_the_gate():
    lines = model.coupling_lines(CASES / "coupling_netlist.spice")
    assert lines == [
        "X1_cdc gate lg sky130_fd_pr__cap_mim_m3_1 l=30 w=30",
        "X2_cdc lg gate sky130_fd_pr__cap_mim_m3_1 l=30 w=30",
        "Cw1_cdc lg gate 4.05e-13",
    ]


def test_coupling_to_two_nets_fails():
    with pytest.raises(measure.MeasureError, match="one other net"):
        model.coupling_lines(CASES / "coupling_split.spice")


def test_feed_lines_take_the_resistor_from_the_gate_to_the_bias():
    lines = model.feed_lines(CASES / "coupling_netlist.spice")
    assert lines == ["X5_feed bias gate 0 sky130_fd_pr__res_high_po_1p41 l=64"]


def test_feed_to_two_nets_fails():
    with pytest.raises(measure.MeasureError, match="one bias net"):
        model.feed_lines(CASES / "feed_split.spice")


def test_top_level_coils_are_read():
    _, coils = model.top_level()
    assert set(coils) == {"lg_h", "ldeg_h", "lout_h"}
    assert all(0.1e-9 < value < 20e-9 for value in coils.values())


@pytest.mark.parametrize("text, value", [("7.1n", 7.1e-9), ("0.56n", 0.56e-9), ("1meg", 1e6), ("200f", 200e-15), ("4", 4.0)])
def test_spice_numbers(text, value):
    assert model.spice_number(text) == pytest.approx(value)


def test_garbled_number_fails():
    with pytest.raises(measure.MeasureError):
        model.spice_number("seven")


# missing and failed runs

def test_run_without_a_folder_exits_nonzero(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main([]) == 1
    assert " = " not in capsys.readouterr().out


def test_run_without_header_exits_nonzero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert model.main([]) == 1
    assert "iip3_dbm" not in capsys.readouterr().out


def test_failed_simulation_fails(tmp_path, monkeypatch):
    need_ngspice()
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "broken.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "coupling_split.spice"))
    with pytest.raises(measure.MeasureError, match="ngspice failed"):
        model.simulate(tmp_path, "broken", "m1 a a 0 0 broken_model\nv1 a 0 1", "op")


@pytest.mark.parametrize(
    "line",
    [
        "Warning: singular matrix:  check node gate",
        "Warning: Dynamic gmin stepping failed",
        "Warning: True gmin stepping failed",
        "Warning: source stepping failed",
        "Note: Transient op started",
        "Error: operating point not found",
    ],
)
def test_log_without_an_operating_point_fails(line):
    log = f"Circuit: lialna model bench\n{line}\nNote: Transient op finished successfully\n"
    with pytest.raises(measure.MeasureError, match="model_run"):
        model.check_log("model_run", log)


def test_log_of_a_clean_run_passes():
    model.check_log("model_run", "Note: Starting dynamic gmin stepping\nNote: Simulation executed from .control section\n")


def test_floating_gate_fails_the_run(tmp_path, monkeypatch):
    need_ngspice()
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "coupling_netlist.spice"))
    body = "vin in 0 dc 0 ac 1\ncin in gate 1p\ncgate gate out 1p\nrout out 0 1k"
    with pytest.raises(measure.MeasureError, match="no operating point"):
        model.simulate(tmp_path, "floating", body, f"op\nac lin 1 {measure.F0:g} {measure.F0:g}")


@pytest.mark.parametrize(
    "text",
    ["", " time v(mix)\n", " time v(mix)\n 0 abc\n", " time v(mix)\n 0 0\n 1e-9 nan\n", " time v(out)\n 0 0\n 40e-9 0\n"],
)
def test_garbled_two_tone_output_fails(bench, text):
    (bench.folder / "record.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        bench.two_tone_record("record.txt")


def test_short_two_tone_run_fails(bench):
    time = np.arange(0, 20e-9, 2e-12)
    rows = "\n".join(f" {t:.6e} {math.sin(2 * math.pi * 2.44e9 * t):.6e}" for t in time)
    (bench.folder / "record.txt").write_text(" time v(mix)\n" + rows + "\n")
    with pytest.raises(measure.MeasureError, match="window"):
        bench.two_tone_record("record.txt")


def test_missing_record_fails(bench):
    with pytest.raises(measure.MeasureError, match="missing"):
        bench.two_tone_record("absent.txt")


def test_two_tone_csv(tmp_path):
    model.write_two_tone(tmp_path / "two_tone.csv", [("model", -30.0, -14.0, -72.5), ("transistor", -30.0, -14.1, -71.0)])
    lines = (tmp_path / "two_tone.csv").read_text().splitlines()
    assert lines == ["source,pin_dbm,pout_dbm,pim3_dbm", "model,-30.00,-14.000,-72.500", "transistor,-30.00,-14.100,-71.000"]


# noise

def resistor_port_noise(frequency, kelvin):
    """Expected E[i i^H] of the short-circuit currents of port_resistors."""
    thermal = 4 * measure.BOLTZMANN * kelvin
    capacitive = 2j * math.pi * frequency * 65e-15
    node = thermal / 1e3 / abs(1 / 1e3 + 1 / 500 + capacitive) ** 2
    return np.array(
        [
            [thermal * (1 / 1e3 + 1 / 2e3), -thermal / 2e3, 0],
            [-thermal / 2e3, thermal / 2e3 + node / 500**2, node * np.conj(capacitive) / 500],
            [0, node * capacitive / 500, node * abs(capacitive) ** 2],
        ]
    )


def test_port_noise_of_resistors(tmp_path):
    need_ngspice()
    holds = {"a": "va", "b": "vb", "c": "vc"}
    lines, outputs = model.noise_sense_lines(holds)
    control = model.noise_sweep_control([(output, "va") for output in outputs], 2.40e9, 2.48e9, 3)
    deck = tmp_path / "port_noise.sp"
    deck.write_text(
        "\n".join(
            ["port noise of resistors at 125 C", f".include {CASES / 'port_noise.spice'}", ".temp 125"]
            + ["va a 0 dc 0 ac 1", "vb b 0 dc 0", "vc c 0 dc 0", "xresistors a b c port_resistors"]
            + lines
            + [".control", "set wr_vecnames", "set wr_singlescale"]
            + control
            + [".endc", ".end", ""]
        )
    )
    print("running the port noise deck", flush=True)
    run_deck(deck, tmp_path)

    spectra = {}
    for output in outputs:
        table = measure.read_table(tmp_path / f"{output}.txt")
        spectra[output] = table["onoise_spectrum"] ** 2
    freqs = table["frequency"]
    measured = model.port_correlation(list(holds), spectra, freqs)
    for point, frequency in enumerate(freqs):
        expected = resistor_port_noise(frequency, 398.15)
        assert np.allclose(measured[point], expected, rtol=1e-4, atol=1e-5 * abs(expected).max())
        model.check_correlation(measured[point], "resistors")


def test_negative_correlation_is_refused():
    matrix = np.array([[1.0, 2.0], [2.0, 1.0]], dtype=complex)
    with pytest.raises(measure.MeasureError, match="semidefinite"):
        model.check_correlation(matrix, "test")


def test_core_noise_maps_back_onto_the_ports():
    values = {name: value * (1.3 if index % 2 else 0.8) for index, (name, value) in enumerate(model.CORE_START.items())}
    values.update(cdc=9.5e-12, r_feed=15e3)
    factor = np.array([[2e-12, 0, 0], [1e-12 + 3e-12j, 20e-12, 0], [-1e-12j, -30e-12, 10e-12]])
    sources = factor @ factor.conj().T
    transfer = model.injection_transfer(values, model.F0)
    ports = transfer @ sources @ transfer.conj().T
    parameters = model.core_noise_parameters(values, ports, model.F0)

    # rebuild the sources as the model factors them, drain first
    power = {node: parameters[f"in2_{node}"] for node in model.NOISE_NODES}
    rho = {name: parameters[f"rho_{name}_re"] + 1j * parameters[f"rho_{name}_im"] for name in ("gd", "sd", "sg")}
    gate_free = math.sqrt(1 - abs(rho["gd"]) ** 2)
    source_rest = (rho["sg"] - rho["sd"] * np.conj(rho["gd"])) / gate_free
    source_free = math.sqrt(1 - abs(rho["sd"]) ** 2 - abs(source_rest) ** 2)
    rows = {
        "drain": math.sqrt(power["drain"]) * np.array([1, 0, 0]),
        "gate": math.sqrt(power["gate"]) * np.array([rho["gd"], gate_free, 0]),
        "source": math.sqrt(power["source"]) * np.array([rho["sd"], source_rest, source_free]),
    }
    rebuilt = np.array([rows[node] for node in model.NOISE_NODES])
    assert np.allclose(transfer @ rebuilt @ rebuilt.conj().T @ transfer.conj().T, ports, rtol=1e-9, atol=1e-30)


def test_model_losses_give_their_thermal_noise(compiled_model, tmp_path):
    deck = tmp_path / "model_thermal.sp"
    text = (CASES / "model_thermal.spice").read_text()
    deck.write_text(text.replace(".control\n", f".control\npre_osdi {compiled_model}\n", 1))
    print("running the model's losses alone", flush=True)
    run_deck(deck, tmp_path)

    impedance = measure.read_table(tmp_path / "thermal_ac.txt")["v(out)"]
    noise = measure.read_table(tmp_path / "thermal_noise.txt")
    expected = 4 * measure.BOLTZMANN * 398.15 * impedance.real
    assert np.allclose(noise["onoise_spectrum"] ** 2, expected, rtol=1e-4)
    for part in ("lg_loss", "ldeg_loss", "lout_loss", "load", "mixer"):
        assert np.all(noise[f"onoise_nmodel_{part}"] > 0), part

# the compiled model against the fit's description

KNOWN = {
    "lg_h": 6.9e-9,
    "ldeg_h": 0.56e-9,
    "lout_h": 4e-9,
    "q": 10.0,
    "f_q": 2.44e9,
    "cdc": 9.5e-12,
    "r_feed": 15e3,
    "clg": 260e-15,
    "cgs": 255e-15,
    "cgd": 5.7e-15,
    "c_gate_mid": 35e-15,
    "c_gate": 12e-15,
    "gm": 83e-3,
    "c_trans": -520e-15,
    "g2": 0.31,
    "g3": -0.17,
    "gds": 22e-3,
    "c_mid": 230e-15,
    "gm_cascode": 31e-3,
    "g_cascode": 3.3e-4,
    "c_cascode": 55e-15,
    "c_source": 220e-15,
    "c_drain": 180e-15,
    "g_drain": 2e-5,
    "r_load": 99.8,
    "c_tank": 593e-15,
    "c_out": 801e-15,
    "r_mixer": 625.0,
    "c_mixer": 298e-15,
    "gd3": -5e-5,
}

THREE_PORT = ("rf_in", "rf_out", "vss_deg")
CHECK_FREQS = (1e9, 2e9, 3e9, 4e9, 5e9)


def described_three_port(values, frequency, mixer):
    """Admittances at rf_in, rf_out and vss_deg: the fit's core with the coils and tank around it."""
    omega = 2 * math.pi * frequency
    nodes = THREE_PORT + ("lg", "source", "drain")
    index = {node: number for number, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)), dtype=complex)
    branch = model.branch_stamper(matrix, index)

    def coil(name):
        inductance = values[name]
        return 1 / (2 * math.pi * values["f_q"] * inductance / values["q"] + 1j * omega * inductance)

    core = [index[node] for node in ("lg", "source", "drain")]
    matrix[np.ix_(core, core)] += model.port_admittances(values, frequency)
    branch("rf_in", "lg", coil("lg_h"))
    branch("source", "vss_deg", coil("ldeg_h"))
    branch("drain", None, coil("lout_h") + 1 / values["r_load"] + 1j * omega * values["c_tank"])
    branch("drain", "rf_out", 1j * omega * values["c_out"])
    branch("rf_out", None, mixer * (1 / values["r_mixer"] + 1j * omega * values["c_mixer"]))

    outer, inner = [index[node] for node in THREE_PORT], core
    return matrix[np.ix_(outer, outer)] - matrix[np.ix_(outer, inner)] @ np.linalg.solve(
        matrix[np.ix_(inner, inner)], matrix[np.ix_(inner, outer)]
    )


def simulated_three_port(osdi, folder, values, mixer):
    """Admittances of the compiled model at rf_in, rf_out and vss_deg from ngspice, [freq, 3, 3]."""
    parameters = " ".join(f"{name}={value:.12g}" for name, value in values.items())
    sweep = f"ac lin {len(CHECK_FREQS)} {CHECK_FREQS[0]:g} {CHECK_FREQS[-1]:g}"
    control = ["set num_threads=1", "set wr_vecnames", "set wr_singlescale", f"pre_osdi {osdi}"]
    for column, port in enumerate(THREE_PORT):
        if column:
            control += [f"alter v{THREE_PORT[column - 1]} acmag=0", f"alter v{port} acmag=1"]
        control += [sweep, f"wrdata port_{port}.txt " + " ".join(f"i(v{node})" for node in THREE_PORT)]
    deck = "\n".join(
        [
            "lialna model, three-port admittances",
            f".model lialna_check lialna {parameters}",
            "vrf_in rf_in 0 dc 0 ac 1",
            "vrf_out rf_out 0 dc 0 ac 0",
            "vvss_deg vss_deg 0 dc 0 ac 0",
            f"nlna rf_in rf_out 0 vss_deg lialna_check mixer={mixer}",
            ".control",
            *control,
            ".endc",
            ".end",
            "",
        ]
    )
    (folder / "three_port.sp").write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", "three_port.sp"], cwd=folder, capture_output=True, text=True, timeout=120
    )
    log = result.stdout + result.stderr
    model.check_log("three_port", log, result.returncode)
    admittances = np.zeros((len(CHECK_FREQS), 3, 3), dtype=complex)
    for column, port in enumerate(THREE_PORT):
        table = measure.read_table(folder / f"port_{port}.txt")
        assert np.allclose(measure.column(table, "frequency").real, CHECK_FREQS)
        for row, node in enumerate(THREE_PORT):
            admittances[:, row, column] = -measure.column(table, f"i(v{node})")
    return admittances


@pytest.mark.parametrize("mixer", [1, 0])
def test_compiled_model_matches_the_fit_description(compiled_model, tmp_path, mixer):
    simulated = simulated_three_port(compiled_model, tmp_path, KNOWN, mixer)
    for number, frequency in enumerate(CHECK_FREQS):
        described = described_three_port(KNOWN, frequency, mixer)
        scale = np.max(np.abs(described))
        print(f"{frequency / 1e9:g} GHz: largest difference {np.max(np.abs(simulated[number] - described)) / scale:.2e}")
        assert np.allclose(simulated[number], described, rtol=0, atol=1e-7 * scale)


def test_described_three_port_sees_the_mixer_load():
    loaded = described_three_port(KNOWN, measure.F0, 1)
    bare = described_three_port(KNOWN, measure.F0, 0)
    assert abs(loaded[1, 1] - bare[1, 1] - (1 / 625.0 + 2j * math.pi * measure.F0 * 298e-15)) < 1e-12


# committed parameter files

@pytest.mark.parametrize("corner", CORNERS)
def test_parameter_file_holds_every_parameter(corner):
    path = ROOT / "model" / f"lialna_{corner}.inc"
    print(f"reading {path.name}")
    values = model.read_parameter_card(path)
    assert f"--corner {corner} " in path.read_text().splitlines()[0]
    assert values["mixer"] == 1
    assert values["r_feed"] > 1e3 and values["cdc"] > 1e-12 and values["g3"] != 0


def test_parameter_list_of_the_source():
    names = list(model.va_parameters())
    assert len(names) == len(set(names))
    assert {"cdc", "r_feed", "gm", "g2", "g3", "gd3", "r_mixer", "mixer"} <= set(names)


def garbled_card(case):
    """The committed tt card with one kind of damage."""
    lines = (ROOT / "model" / "lialna_tt.inc").read_text().splitlines()
    parameters = [number for number, line in enumerate(lines) if line.startswith("+ ")]
    first, last = parameters[0], parameters[-1]
    changed = re.sub(r"=.*", "=seven", lines[first]), re.sub(r"=.*", "=nan", lines[first]), lines[first][2:]
    cases = {
        "no header": lines[1:],
        "other writer": ["* lialna model at tt"] + lines[1:],
        "other card": lines[:1] + [".model other lialna"] + lines[2:],
        "missing": lines[:last] + lines[last + 1 :],
        "unknown": lines + ["+ gm_extra=1"],
        "twice": lines + [lines[first]],
        "not a number": lines[:first] + [changed[0]] + lines[first + 1 :],
        "not finite": lines[:first] + [changed[1]] + lines[first + 1 :],
        "no plus": lines[:first] + [changed[2]] + lines[first + 1 :],
        "empty": [],
    }
    return cases[case]


GARBLED = ("no header", "other writer", "other card", "missing", "unknown", "twice", "not a number", "not finite", "no plus", "empty")


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_parameter_file_fails(tmp_path, case):
    path = tmp_path / "lialna_tt.inc"
    path.write_text("\n".join(garbled_card(case)) + "\n")
    with pytest.raises(measure.MeasureError):
        model.read_parameter_card(path)


def test_bench_card_reads_back(tmp_path):
    values = {name: value * 1.1 for name, value in model.va_parameters().items() if name != "mixer"}
    path = tmp_path / "lialna_tt.inc"
    path.write_text(model.parameter_card(values, "tt"))
    read = model.read_parameter_card(path)
    assert all(read[name] == pytest.approx(value, rel=1e-7) for name, value in values.items())


def test_bench_card_without_a_parameter_fails():
    values = {name: 1.0 for name in model.va_parameters() if name not in ("mixer", "r_feed")}
    with pytest.raises(measure.MeasureError, match="r_feed"):
        model.parameter_card(values, "tt")


def test_defaults_are_the_tt_set():
    tt = model.read_parameter_card(ROOT / "model" / "lialna_tt.inc")
    for name, default in model.va_parameters().items():
        assert default == pytest.approx(tt[name], rel=1e-3, abs=1e-30), name


def test_example_deck_runs(compiled_model, tmp_path):
    deck = (CASES / "model_example.spice").read_text()
    deck = deck.replace("build/model/lialna.osdi", str(compiled_model))
    deck = deck.replace(".include model/", f".include {ROOT / 'model'}/")
    (tmp_path / "example.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "example.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    print(log[-400:])
    model.check_log("example", log, result.returncode)
    gains = {name: float(value) for name, value in re.findall(r"^(gain\w*_db) = (\S+)", log, re.MULTILINE)}
    assert set(gains) == {"gain_db", "gain_own_mixer_db"}
    assert 12 < gains["gain_db"] < 20
    assert gains["gain_own_mixer_db"] == pytest.approx(gains["gain_db"], abs=0.05)
