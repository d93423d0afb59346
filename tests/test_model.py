import math

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.linalg import expm

from sendal import CLOCK_HZ, PERIOD, TAPS, model
from sendal.measure import band_rms, hd3_dbc
from sendal.modulator import modulate, tone

STAGE = np.arange(1, TAPS + 1)
# Each set is one compile. LINEAR's edge term and delay leave its static levels and the
# steps of its test current alone, and CUBIC's output stage moves its levels near 0 V by
# under 1e-12 V, so the edge term is read as LINEAR against CUBIC.
QUIET = dict(model.NOMINAL, NOISE_WHITE=0.0,
             W_N=list(1.0 + 0.004 * np.sin(STAGE)), W_P=list(1.0 - 0.003 * np.cos(1.7 * STAGE)))
LINEAR = dict(QUIET, DELTA_S=10e-12, DELAY_S=0.3 * PERIOD)
CUBIC = dict(QUIET, K3=0.04, K5=-0.05)
BUSY = dict(CUBIC, DELTA_S=10e-12, DELAY_S=0.3 * PERIOD, NOISE_WHITE=40e-9, NOISE_CORNER_HZ=100.0,
            NOISE_SEED=7)
FLICKER = dict(QUIET, NOISE_WHITE=40e-9, NOISE_CORNER_HZ=1e6, NOISE_SEED=11)

ZEROS = np.zeros(TAPS, dtype=np.uint8)
ONES = np.ones(TAPS, dtype=np.uint8)
ALTERNATE = np.resize(np.array([1, 0], dtype=np.uint8), TAPS)

STEP_CLOCKS = 200
STEP_AT = 10
STEP_AMPERES = 40e-6
EDGE_CLOCKS = 400
NOISE_CLOCKS = 2 ** 20
SINE_SETTLE = 2048
SINE_CLOCKS = 49152                  # 2 ms, so 4 periods are 2 kHz and 40 are 20 kHz
SINE_AMPERES = 50e-6


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


def step_currents():
    currents = np.zeros(STEP_CLOCKS)
    currents[STEP_AT:] = STEP_AMPERES
    return currents


def centred_sine(params, periods):
    """Test current that cancels the all-zeros pattern and adds a sine, so y swings about 0."""
    n = np.arange(SINE_SETTLE + SINE_CLOCKS)
    currents = SINE_AMPERES * np.sin(2 * np.pi * periods * n / SINE_CLOCKS)
    return currents - model.element_current(params, ZEROS)


# RUNS, ONE COMPILE PER PARAMETER SET

@pytest.fixture(scope="module")
def linear(folder):
    runs = {}
    for range_b in (0, 1):
        for name, pattern in (("ones", ONES), ("zeros", ZEROS)):
            bits = np.full(20, pattern[0], dtype=np.uint8)
            runs[name, range_b] = model.run(folder, LINEAR, bits, pattern, range_b=range_b)
        runs["step", range_b] = model.run(folder, LINEAR, np.zeros(STEP_CLOCKS, dtype=np.uint8), ZEROS,
                                          step_currents(), range_b=range_b)
    runs["alternate"] = model.run(folder, LINEAR, np.resize(ALTERNATE, EDGE_CLOCKS), ALTERNATE)
    return runs


@pytest.fixture(scope="module")
def cubic(folder):
    runs = {"ones": model.run(folder, CUBIC, np.ones(50, dtype=np.uint8), ONES),
            "alternate": model.run(folder, CUBIC, np.resize(ALTERNATE, EDGE_CLOCKS), ALTERNATE)}
    for periods in (4, 40):
        bits = np.zeros(SINE_SETTLE + SINE_CLOCKS, dtype=np.uint8)
        runs["sine", periods] = model.run(folder, CUBIC, bits, ZEROS, centred_sine(CUBIC, periods))
    return runs


def mixed_stream(clocks):
    bits = modulate(tone(clocks + TAPS, CLOCK_HZ / 512, CLOCK_HZ, 0.6), seed=3)
    currents = 2e-6 * np.sin(2 * np.pi * 7 * np.arange(clocks) / clocks)
    return bits[TAPS:], bits[:TAPS], currents


@pytest.fixture(scope="module")
def busy(folder):
    bits, history, currents = mixed_stream(2048)
    return {"noise": model.run(folder, BUSY, np.zeros(NOISE_CLOCKS, dtype=np.uint8), ZEROS),
            "off": model.run(folder, BUSY, bits, history, currents, bias_en=0),
            "mixed": model.run(folder, BUSY, bits, history, currents),
            "mixed_icarus": model.run(folder, BUSY, bits, history, currents, tool="icarus")}


@pytest.fixture(scope="module")
def flicker(folder):
    return model.run(folder, FLICKER, np.zeros(NOISE_CLOCKS, dtype=np.uint8), ZEROS)


# REFERENCE SOLUTIONS

def state_matrices(params, range_b):
    rf = params["RF_B"] if range_b else params["RF_A"]
    cf, rin, a0 = params["CF"], params["RIN"], params["A0"]
    wa = 2 * math.pi * params["GBW_HZ"] / a0
    a = np.array([[-(1 / rin + 1 / rf) / cf, 1 / (rin * cf)], [wa * a0, -wa * (1 + a0)]])
    b_current = np.array([1 / cf, 0.0])
    b_distortion = np.array([1 / (rin * cf), -wa * a0])
    return a, b_current, b_distortion


def exact_linear(params, range_b, initial_current, currents):
    """v_out and undelayed v_mean of the linear loop from scipy's matrix exponential.

    The augmented state [x, u, I, integral of x, integral of u] gives each period's end
    state and the integrals over it in one exponential.
    """
    a, b_current, _ = state_matrices(params, range_b)
    augmented = np.zeros((5, 5))
    augmented[:2, :2] = a
    augmented[:2, 2] = b_current
    augmented[3:, :2] = np.eye(2)
    step = expm(augmented * PERIOD)

    x_u = np.linalg.solve(a, -b_current * initial_current)
    start, mean = [], []
    for current in currents:
        following = step @ np.array([x_u[0], x_u[1], current, 0.0, 0.0])
        start.append(x_u[1])
        mean.append(following[4] / PERIOD)
        x_u = following[:2]
    return np.array(start), np.array(mean)


def closed_loop(params, range_b, freq):
    """y per ampere of I and y per volt of the output stage's d, at freq."""
    a, b_current, b_distortion = state_matrices(params, range_b)
    resolvent = np.linalg.inv(2j * math.pi * freq * np.eye(2) - a)
    return (resolvent @ b_current)[1], (resolvent @ b_distortion)[1] + 1.0


def density(params, range_b, freq):
    """Output noise density in V^2/Hz that the model is meant to make, with the feedback pole."""
    rf = params["RF_B"] if range_b else params["RF_A"]
    pole = math.exp(-PERIOD / (rf * params["CF"]))
    low_pass = (1 - pole) ** 2 / (1 - 2 * pole * math.cos(2 * math.pi * freq * PERIOD) + pole ** 2)
    return params["NOISE_WHITE"] ** 2 * (1 + params["NOISE_CORNER_HZ"] / freq) * low_pass


def expected_rms(params, f_lo, f_hi):
    power, _ = quad(lambda f: density(params, 0, f), f_lo, f_hi, limit=200, points=[10 * f_lo])
    return math.sqrt(power)


# DC TRANSFER

@pytest.mark.parametrize("range_b", [0, 1])
@pytest.mark.parametrize("name, pattern", [("ones", ONES), ("zeros", ZEROS)])
def test_dc_transfer_matches_closed_form(linear, range_b, name, pattern):
    expected = model.dc_transfer(LINEAR, range_b) * model.element_current(LINEAR, pattern)
    v_out, v_mean = linear[name, range_b]
    assert np.allclose(v_out, expected, rtol=1e-12, atol=0)
    assert np.allclose(v_mean, expected, rtol=1e-12, atol=0)


def test_dc_levels_sign_and_size(linear):
    weights_n = np.mean(LINEAR["W_N"])
    weights_p = np.mean(LINEAR["W_P"])
    assert linear["ones", 0][0][-1] == pytest.approx(0.64 * weights_n, rel=2e-4)
    assert linear["zeros", 0][0][-1] == pytest.approx(-0.64 * weights_p, rel=2e-4)
    assert linear["ones", 1][0][-1] == pytest.approx(0.16 * weights_n, rel=2e-4)


def test_dc_transfer_formula():
    assert model.dc_transfer(QUIET) == pytest.approx(8000 / (1 + (1 + 8000 / 15000) / 1e4), rel=1e-15)
    assert model.dc_transfer(dict(QUIET, A0=1e15), 1) == pytest.approx(2000.0, rel=1e-12)
    with pytest.raises(ValueError):
        model.dc_transfer(QUIET, 2)


# LOOP

@pytest.mark.parametrize("range_b", [0, 1])
def test_step_response_is_exact(linear, range_b):
    initial = model.element_current(LINEAR, ZEROS)
    start, mean = exact_linear(LINEAR, range_b, initial, initial + step_currents())
    v_out, v_mean = linear["step", range_b]
    delayed = 0.7 * mean + 0.3 * np.concatenate(([mean[0]], mean[:-1]))
    assert np.allclose(v_out, start, rtol=1e-9, atol=0)
    assert np.allclose(v_mean, delayed, rtol=1e-9, atol=0)
    assert not np.allclose(v_mean, mean, rtol=1e-6, atol=0)
    assert abs(v_out[-1] - v_out[STEP_AT]) > 0.49 * abs(model.dc_transfer(LINEAR, range_b) * STEP_AMPERES)


def test_edge_term_sign_and_size(linear, cubic):
    shift = np.mean(linear["alternate"][0][-100:] - cubic["alternate"][0][-100:])
    per_ps = shift / (LINEAR["DELTA_S"] * 1e12)
    assert per_ps == pytest.approx(7.9e-6, rel=0.02)

    weights = 0.5 * (np.array(LINEAR["W_N"]) + np.array(LINEAR["W_P"]))
    current = np.sum(0.5 * LINEAR["DELTA_S"] * LINEAR["I_UNIT"] * weights / PERIOD)
    assert shift == pytest.approx(model.dc_transfer(LINEAR) * current, rel=1e-6)


def test_preset_settles_the_output_stage(cubic):
    rf, a0, rin = CUBIC["RF_A"], CUBIC["A0"], CUBIC["RIN"]
    conductance = (1 + 1 / a0) / rf + 1 / (a0 * rin)
    current = model.element_current(CUBIC, ONES)
    u = current / conductance
    for _ in range(50):
        distortion = CUBIC["K3"] * u ** 3 + CUBIC["K5"] * u ** 5
        slope = conductance + (3 * CUBIC["K3"] * u ** 2 + 5 * CUBIC["K5"] * u ** 4) / rf
        u -= (conductance * u + distortion / rf - current) / slope
    expected = u + CUBIC["K3"] * u ** 3 + CUBIC["K5"] * u ** 5
    v_out, v_mean = cubic["ones"]
    assert np.allclose(v_out, expected, rtol=1e-12, atol=0)
    assert np.allclose(v_mean, expected, rtol=1e-12, atol=0)
    assert abs(expected - model.dc_transfer(CUBIC) * current) > 5e-7


def test_hd3_rises_with_frequency(cubic):
    found = {}
    for periods in (4, 40):
        freq = periods * CLOCK_HZ / SINE_CLOCKS
        to_y, _ = closed_loop(CUBIC, 0, freq)
        _, third_to_y = closed_loop(CUBIC, 0, 3 * freq)
        to_u = abs(to_y) * SINE_AMPERES
        third = abs(CUBIC["K3"] * to_u ** 3 / 4 + 5 * CUBIC["K5"] * to_u ** 5 / 16)
        expected = 20 * math.log10(abs(third_to_y) * third / (abs(to_y) * SINE_AMPERES))
        found[periods] = hd3_dbc(cubic["sine", periods][1][SINE_SETTLE:], periods)
        assert found[periods] == pytest.approx(expected, abs=0.2)
    assert found[40] - found[4] > 15.0


# NOISE

def test_noise_in_band(busy):
    v_out, v_mean = busy["noise"]
    expected = expected_rms(BUSY, 20.0, 20e3)
    for record in (v_out, v_mean):
        measured = band_rms(record, CLOCK_HZ, 20.0, 20e3)
        assert 20 * math.log10(measured / expected) == pytest.approx(0.0, abs=1.0)


def test_flicker_shape(flicker):
    v_out, _ = flicker
    for f_lo, f_hi in ((1e3, 100e3), (1e3, 10e3), (10e3, 100e3)):
        measured = band_rms(v_out, CLOCK_HZ, f_lo, f_hi)
        assert 20 * math.log10(measured / expected_rms(FLICKER, f_lo, f_hi)) == pytest.approx(0.0, abs=1.0)


# BIAS AND TOOLS

def test_bias_off_gives_zero(busy):
    v_out, v_mean = busy["off"]
    assert np.all(v_out == 0.0) and np.all(v_mean == 0.0)
    assert np.any(busy["mixed"][0] != 0.0)


def test_icarus_and_verilator_agree(busy):
    for verilator, icarus in zip(busy["mixed"], busy["mixed_icarus"]):
        assert np.max(np.abs(verilator - icarus)) < 1e-12
    assert np.ptp(busy["mixed"][0]) > 0.3


def test_cpu_is_recorded(folder, busy):
    assert model.cpu_seconds(folder) > 0.0


# PARAMETER FILE

def test_nominal_file_is_current():
    committed = (model.MODEL / model.PARAMS_FILE).read_text()
    assert committed == model.params_text(model.NOMINAL, model.NOMINAL_NOTE)


def test_params_keep_full_precision(tmp_path):
    params = dict(QUIET, CF=1 / 3 * 1e-10, W_N=[1 / 3] * TAPS)
    text = model.write_params(tmp_path / "p.svh", params)
    assert f"localparam real CF = {1 / 3 * 1e-10!r};" in text
    assert text.count(repr(1 / 3)) == TAPS
    assert (tmp_path / "p.svh").read_text() == text


@pytest.mark.parametrize("change", [
    {"RF_A": None}, {"SPARE": 1.0}, {"CF": float("nan")}, {"K3": float("inf")}, {"RIN": -15e3},
    {"A0": 0.0}, {"DELAY_S": -1e-9}, {"W_N": [1.0] * (TAPS - 1)}, {"W_P": [1.0] * (TAPS - 1) + [float("nan")]},
    {"NOISE_SEED": True}, {"NOISE_SEED": 1.5}, {"NOISE_SEED": -1}, {"GBW_HZ": "3 MHz"},
])
def test_params_refused(tmp_path, change):
    params = dict(QUIET)
    for name, value in change.items():
        if value is None:
            del params[name]
        else:
            params[name] = value
    with pytest.raises(ValueError):
        model.write_params(tmp_path / "p.svh", params)
    assert not (tmp_path / "p.svh").exists()


# RUNNER CHECKS

@pytest.mark.parametrize("case", ["bits", "history", "currents", "length", "range"])
def test_run_refuses_garbled_input(tmp_path, case):
    bits, history, currents, range_b = np.zeros(10, dtype=np.uint8), ZEROS, np.zeros(10), 0
    if case == "bits":
        bits = np.full(10, 2)
    elif case == "history":
        history = ZEROS[:-1]
    elif case == "currents":
        currents = np.full(10, np.nan)
    elif case == "length":
        currents = np.zeros(9)
    elif case == "range":
        range_b = 2
    with pytest.raises(ValueError):
        model.run(tmp_path, QUIET, bits, history, currents, range_b=range_b)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(model.ModelError):
        model.run(tmp_path, QUIET, np.zeros(4, dtype=np.uint8), ZEROS)


def test_model_error_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.run(tmp_path, dict(QUIET, DELAY_S=9 * PERIOD), np.zeros(4, dtype=np.uint8), ZEROS, tool="icarus")


@pytest.mark.parametrize("text", ["0.1 0.2\n", "0.1 0.2\n0.3\n", "0.1 0.2\n0.3 x\n", "0.1 0.2\n0.3 nan\n",
                                  "0.1 0.2\n0.3 0.4\n0.5 0.6\n"])
def test_garbled_output_fails(tmp_path, text):
    path = tmp_path / "output.txt"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model._read_output(path, 2)
    with pytest.raises(model.ModelError):
        model._read_output(tmp_path / "missing.txt", 2)


@pytest.mark.parametrize("text", ["compile 1.0\nrun\n", "compile x\n", "link 1.0\n"])
def test_garbled_cpu_log_fails(tmp_path, text):
    (tmp_path / "cpu_seconds.log").write_text(text)
    with pytest.raises(ValueError):
        model.cpu_seconds(tmp_path)
    with pytest.raises(ValueError):
        model.cpu_seconds(tmp_path / "empty")
