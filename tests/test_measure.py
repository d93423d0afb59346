import math

import numpy as np
import pytest

from sendal import CLOCK_HZ, PERIOD, TAPS
from sendal.measure import (band_rms, bit_errors, data_skew, gain_db_at, gain_error_pct, hd3_dbc, hd3_floor_dbc,
                            ideal_output, inl_pct, integrated_noise_uv, level_gain_error_pct, loop_gain_tian,
                            offset_mv, oob_rejection_db, period_means, phase_margin, sample_levels, sndr_band,
                            sndr_db, skew_statistics, step_delays, step_error_pct, tap_levels, track_pct,
                            window_mean)
from sendal.streams import CASES, read_bits

SPAN_A = 1.28
POLE_A = 330e3


def jagged_grid(end, count, seed=0):
    rng = np.random.default_rng(seed)
    return np.concatenate(([0.0], np.sort(rng.uniform(0.0, end, count)), [end]))


# STATIC LEVELS

def test_gain_error():
    assert gain_error_pct(-0.64, 0.6272, 1.28) == pytest.approx(1.0)
    assert gain_error_pct(-0.16, 0.1632, 0.32) == pytest.approx(1.0)
    assert gain_error_pct(0.64, -0.64, 1.28) == pytest.approx(200.0)


@pytest.mark.parametrize("args", [(np.nan, 0.6, 1.28), (-0.6, 0.6, 0.0), (-0.6, "x", 1.28), (-0.6, 0.6, -1.28)])
def test_gain_error_garbled(args):
    with pytest.raises(ValueError):
        gain_error_pct(*args)


def test_inl_worst_in_either_order():
    ideal = np.linspace(-0.64, 0.64, 5)
    bow = np.array([0.0, 3e-4, 0.0, -1e-4, 0.0])
    expected = 100 * 3e-4 / 1.28
    assert inl_pct(ideal + bow) == pytest.approx(expected)
    assert inl_pct(ideal + bow[::-1]) == pytest.approx(expected)
    assert inl_pct(ideal[::-1] - bow) == pytest.approx(expected)
    assert inl_pct(2.0 * (ideal + bow)) == pytest.approx(expected)
    assert inl_pct(ideal + 0.1) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("levels", [[0.1, 0.2], [0.0, np.nan, 1.0], [0.5, 0.4, 0.5], [], [[0, 1, 2]]])
def test_inl_garbled(levels):
    with pytest.raises(ValueError):
        inl_pct(levels)


def test_step_error_worst_in_either_order():
    steps = np.full(32, 0.04)
    steps[0] = 0.0408
    steps[-1] = 0.0396
    mean = np.mean(steps)
    expected = 100 * (0.0408 / mean - 1)
    outputs = np.concatenate(([-0.64], -0.64 + np.cumsum(steps)))
    reversed_outputs = np.concatenate(([-0.64], -0.64 + np.cumsum(steps[::-1])))
    assert step_error_pct(outputs) == pytest.approx(expected)
    assert step_error_pct(reversed_outputs) == pytest.approx(expected)
    assert step_error_pct(-outputs) == pytest.approx(expected)

    steps[0] = 0.0398
    steps[-1] = 0.0388
    low = np.concatenate(([0.0], np.cumsum(steps)))
    assert step_error_pct(low) == pytest.approx(100 * (1 - 0.0388 / np.mean(steps)))


@pytest.mark.parametrize("outputs", [np.arange(32.0), np.arange(34.0), np.zeros(33),
                                     np.concatenate((np.arange(32.0), [np.nan]))])
def test_step_error_garbled(outputs):
    with pytest.raises(ValueError):
        step_error_pct(outputs)


# WAVEFORM AVERAGES

def test_window_mean_of_a_ramp():
    t = jagged_grid(10e-6, 300)
    v = 0.2 + 3e4 * t
    assert window_mean(t, v, 1.234e-6, 7.5e-6) == pytest.approx(0.2 + 3e4 * (1.234e-6 + 7.5e-6) / 2)


def test_window_mean_weights_by_time():
    # many samples in a short high stretch, few in a long low one
    high = np.linspace(0.0, 1e-6, 101)
    t = np.concatenate((high, [1.001e-6, 5e-6, 10e-6]))
    v = np.concatenate((np.ones(101), [0.0, 0.0, 0.0]))
    assert window_mean(t, v, 0.0, 10e-6) == pytest.approx((1e-6 + 0.5e-9) / 10e-6)


def test_offset():
    t = jagged_grid(2e-6, 50)
    assert offset_mv(t, np.full(t.size, -3.2e-3), 0.5e-6, 1.5e-6) == pytest.approx(3.2)


@pytest.mark.parametrize("case", ["swapped", "outside", "nan", "length", "backwards", "empty"])
def test_window_mean_garbled(case):
    t = np.linspace(0.0, 1e-6, 11)
    v = np.ones(11)
    t0, t1 = 0.2e-6, 0.8e-6
    if case == "swapped":
        t0, t1 = t1, t0
    elif case == "outside":
        t1 = 1.1e-6
    elif case == "nan":
        v[4] = np.nan
    elif case == "length":
        v = v[:-1]
    elif case == "backwards":
        t = t[::-1]
    elif case == "empty":
        t, v = [], []
    with pytest.raises(ValueError):
        window_mean(t, v, t0, t1)


# IDEAL OUTPUT

def test_tap_sum_timing():
    levels = tap_levels(np.ones(40, dtype=np.uint8), 80, SPAN_A)
    assert levels[0] == pytest.approx(-0.64)
    assert levels[1] == pytest.approx(-0.64 + 0.04)
    assert levels[16] == pytest.approx(0.0)
    assert levels[32] == pytest.approx(0.64)
    assert levels[79] == pytest.approx(0.64)


def test_ideal_output_steps_at_rising_edges():
    bits = np.zeros(64, dtype=np.uint8)
    bits[10] = 1
    t = np.array([11 * PERIOD - 1e-12, 11 * PERIOD + 1e-12, 42 * PERIOD + 1e-12,
                  43 * PERIOD - 1e-12, 43 * PERIOD + 1e-12])
    y = ideal_output(bits, SPAN_A, 1e15, t)
    assert np.allclose(y, [-0.64, -0.60, -0.60, -0.60, -0.64])


def test_ideal_output_pole():
    bits = np.ones(100, dtype=np.uint8)
    t = jagged_grid(100 * PERIOD, 400)
    a = 2 * math.pi * POLE_A
    expected = np.full(t.size, -0.64)
    for m in range(1, TAPS + 1):
        after = t > m * PERIOD
        expected[after] += 0.04 * (1 - np.exp(-a * (t[after] - m * PERIOD)))
    assert np.allclose(ideal_output(bits, SPAN_A, POLE_A, t), expected, atol=1e-12, rtol=0)


def test_ideal_output_does_not_depend_on_grid():
    whole = read_bits(CASES / "chain_dc_high.bits")
    history, bits = whole[:TAPS], whole[TAPS:]
    coarse = jagged_grid(50 * PERIOD, 2000, seed=1)
    fine = np.sort(np.concatenate((coarse, jagged_grid(50 * PERIOD, 20000, seed=2))))
    y_coarse = ideal_output(bits, SPAN_A, POLE_A, coarse, history)
    y_fine = ideal_output(bits, SPAN_A, POLE_A, fine, history)
    assert np.allclose(np.interp(coarse, fine, y_fine), y_coarse, atol=1e-12, rtol=0)


def test_history_starts_settled():
    history = np.zeros(TAPS, dtype=np.uint8)
    history[-8:] = 1                                   # stages 1 to 8 hold ones
    bits = np.zeros(40, dtype=np.uint8)
    levels = tap_levels(bits, 12, SPAN_A, history)
    assert levels[0] == pytest.approx(-0.64 + 8 * 0.04)
    assert levels[1] == pytest.approx(-0.64 + 8 * 0.04)    # a 1 leaves stage 32 only after 24 clocks
    assert tap_levels(bits, 30, SPAN_A, history)[25] == pytest.approx(-0.64 + 7 * 0.04)
    t = np.array([0.0, 0.5 * PERIOD])
    assert np.allclose(ideal_output(bits, SPAN_A, POLE_A, t, history), -0.32)


@pytest.mark.parametrize("history", [np.zeros(31, dtype=np.uint8), np.full(TAPS, 2)])
def test_history_garbled(history):
    with pytest.raises(ValueError):
        tap_levels(np.zeros(8, dtype=np.uint8), 10, SPAN_A, history)


@pytest.mark.parametrize("args", [([0, 1, 2], SPAN_A, POLE_A, [0.0, 1e-6]),
                                  ([], SPAN_A, POLE_A, [0.0, 1e-6]),
                                  ([0, 1], SPAN_A, -1.0, [0.0, 1e-6]),
                                  ([0, 1], np.nan, POLE_A, [0.0, 1e-6]),
                                  ([0, 1], SPAN_A, POLE_A, [1e-6, 0.0]),
                                  ([0, 1], SPAN_A, POLE_A, [-1e-9, 1e-6])])
def test_ideal_output_garbled(args):
    with pytest.raises(ValueError):
        ideal_output(*args)


# TRANSFER BENCH

@pytest.mark.parametrize("slope", [1.02, 0.98, 1.0005])
def test_level_gain_error(slope):
    ideal = np.array([-0.32, 0.0, 0.32])
    measured = slope * ideal + 4e-3
    assert level_gain_error_pct(measured, ideal) == pytest.approx(100 * abs(slope - 1), rel=1e-6)
    assert level_gain_error_pct(measured[::-1], ideal[::-1]) == pytest.approx(100 * abs(slope - 1), rel=1e-6)


def test_level_gain_error_swapped_levels():
    ideal = np.array([-0.32, 0.0, 0.32])
    assert level_gain_error_pct(-ideal, ideal) == pytest.approx(200.0)


@pytest.mark.parametrize("measured, ideal", [([0.1, 0.2], [0.1]),
                                             ([0.1], [0.1]),
                                             ([0.1, 0.2], [0.3, 0.3]),
                                             ([0.1, np.nan], [0.1, 0.2]),
                                             ([], [])])
def test_level_gain_error_garbled(measured, ideal):
    with pytest.raises(ValueError):
        level_gain_error_pct(measured, ideal)


# SHIFT REGISTER

def stage_waveform(bits, clk_to_q=300e-12, vdd=1.8):
    """Stage 32 output: bit n appears at (n + 32) T plus the clock-to-Q delay."""
    corners_t = [0.0]
    corners_v = [0.0]
    level = 0
    for n, bit in enumerate(bits):
        if bit != level:
            edge = (n + TAPS) * PERIOD + clk_to_q
            corners_t += [edge, edge + 100e-12]
            corners_v += [level * vdd, bit * vdd]
            level = bit
    corners_t.append((bits.size + TAPS + 2) * PERIOD)
    corners_v.append(level * vdd)
    return np.array(corners_t), np.array(corners_v)


def test_stage_samples_match_delayed_bits():
    bits = read_bits(CASES / "idle.bits")
    t, v = stage_waveform(bits)
    sampled = sample_levels(t, v, 0.9, bits.size + TAPS)
    assert bit_errors(sampled, bits) == 0
    assert bit_errors(sampled, bits, delay=31) > 30
    assert bit_errors(sampled, bits, delay=33) > 30
    with pytest.raises(ValueError):
        sample_levels(t, v, 0.9, bits.size + TAPS + 5)


@pytest.mark.parametrize("where", [(0,), (-1,), (0, 5, -1)])
def test_bit_errors_count_anywhere(where):
    rng = np.random.default_rng(9)
    bits = rng.integers(0, 2, 200).astype(np.uint8)
    sampled = np.concatenate((np.zeros(TAPS, dtype=np.uint8), bits))
    for k in where:
        sampled[TAPS:][k] ^= 1
    assert bit_errors(sampled, bits) == len(where)


@pytest.mark.parametrize("sampled, bits", [(np.zeros(32), np.zeros(10)), ([], [0, 1]),
                                           (np.full(40, 2), np.zeros(10)), (np.zeros(40), [0.5])])
def test_bit_errors_garbled(sampled, bits):
    with pytest.raises(ValueError):
        bit_errors(sampled, bits)


# EDGES

STEP = 2.5e-6
LEAD = 0.1 * PERIOD


def element_current(edges, delays, steps, tau=1.5e-9, offset=-3e-6, seed=3):
    """Sum-node current: each step settles exponentially from edge + delay - tau on."""
    t = np.sort(np.concatenate((jagged_grid((len(edges) + 2) * PERIOD, 20000, seed),
                                np.concatenate([edge + delay - tau + np.linspace(0, 20 * tau, 400)
                                                for edge, delay in zip(edges, delays)]))))
    i = np.full(t.size, offset)
    for edge, delay, step in zip(edges, delays, steps):
        start = edge + delay - tau
        after = t > start
        i[after] += step * (1.0 - np.exp(-(t[after] - start) / tau))
    return t, i


def test_step_delays_of_known_steps():
    edges = (np.arange(6) + 1) * PERIOD
    delays = np.array([1.9e-9, 1.85e-9, 2.0e-9, -0.3e-9, 1.9e-9, 0.7e-9])
    steps = STEP * np.array([1, -1, 1, -1, 1, -1])
    t, i = element_current(edges, delays, steps)
    found, sizes = step_delays(t, i, edges, LEAD, PERIOD, 2e-9)
    assert np.allclose(found, delays, atol=2e-13, rtol=0)
    assert np.allclose(sizes, steps, rtol=1e-6)


def test_step_delays_ignore_the_current_between_steps():
    edges = (np.arange(4) + 1) * PERIOD
    delays = np.full(4, 1.9e-9)
    steps = STEP * np.array([-1, 1, -1, 1])
    t, i = element_current(edges, delays, steps, offset=0.0)
    _, shifted = element_current(edges, delays, steps, offset=40e-6)   # same grid, as the delays agree
    assert np.allclose(step_delays(t, i, edges, LEAD, PERIOD, 2e-9)[0],
                       step_delays(t, shifted, edges, LEAD, PERIOD, 2e-9)[0], atol=1e-15, rtol=0)


@pytest.mark.parametrize("case", ["no step", "outside", "nan", "lead", "length"])
def test_step_delays_garbled(case):
    edges = (np.arange(3) + 1) * PERIOD
    t, i = element_current(edges, np.full(3, 1e-9), STEP * np.array([1, -1, 1]))
    lead, length = LEAD, PERIOD
    if case == "no step":
        i = np.full(t.size, 1e-6)
    elif case == "outside":
        edges = np.append(edges, 10 * PERIOD)
    elif case == "nan":
        i[100] = np.nan
    elif case == "lead":
        lead = 0.0
    elif case == "length":
        length = LEAD
    with pytest.raises(ValueError):
        step_delays(t, i, edges, lead, length, 2e-9)


def test_data_skew_sign_and_size():
    # rising data: Q 1.846 ns, QB 1.902 ns; falling data: Q 1.902 ns, QB 1.849 ns
    rising = np.array([True, False, True, False])
    delay_q = np.array([1.846, 1.902, 1.846, 1.902]) * 1e-9
    delay_qb = np.array([1.902, 1.849, 1.902, 1.849]) * 1e-9
    assert data_skew(delay_q, delay_qb, rising) == pytest.approx(3e-12, abs=1e-18)
    assert data_skew(delay_q, delay_qb, ~rising) == pytest.approx(-3e-12, abs=1e-18)
    assert data_skew(delay_qb, delay_q, rising) == pytest.approx(3e-12, abs=1e-18)


def test_skew_statistics_known_set():
    # mean 2, sample sigma 4 exactly, and a kurtosis of 1 for two equal halves
    samples = np.array([-2.0, 6.0] * 16 + [2.0, 2.0])
    figures = skew_statistics(samples[:32])
    assert figures["mean"] == pytest.approx(2.0)
    assert figures["sigma"] == pytest.approx(4.0 * math.sqrt(32 / 31))
    assert figures["mean_se"] == pytest.approx(figures["sigma"] / math.sqrt(32))
    assert figures["kurtosis"] == pytest.approx(1.0)
    assert figures["delta"] == pytest.approx(2.0 + 0.75 * figures["sigma"])


def test_skew_statistics_takes_the_size_of_the_mean():
    rng = np.random.default_rng(3)
    samples = rng.normal(5.0, 2.0, 40)
    plus, minus = skew_statistics(samples), skew_statistics(-samples)
    assert minus["mean"] == pytest.approx(-plus["mean"])
    assert minus["delta"] == pytest.approx(plus["delta"])
    assert plus["delta"] == pytest.approx(abs(np.mean(samples)) + 3 * np.std(samples, ddof=1) * math.sqrt(1 / 32 + 1 / 40))


def test_skew_statistics_normal_kurtosis():
    samples = np.random.default_rng(5).normal(0.0, 1.0, 200000)
    assert skew_statistics(samples)["kurtosis"] == pytest.approx(3.0, abs=0.05)


@pytest.mark.parametrize("samples", [[1.0, 2.0], [1.0, math.nan, 2.0], ["a", "b", "c"], [[1.0, 2.0, 3.0]]])
def test_skew_statistics_garbled(samples):
    with pytest.raises(ValueError):
        skew_statistics(samples)


def test_data_skew_weights_each_direction_alike():
    rising = np.array([True, True, True, False])
    delay_q = np.array([1.0, 1.0, 1.0, 2.0]) * 1e-9
    assert data_skew(delay_q, np.zeros(4), rising) == pytest.approx(1e-9)


def test_data_skew_through_step_delays():
    edges = (np.arange(6) + 1) * PERIOD
    rising = np.array([True, False, True, False, True, False])
    sign = np.where(rising, 1.0, -1.0)
    q_delays = np.where(rising, 1.84e-9, 1.90e-9)
    qb_delays = np.where(rising, 1.90e-9, 1.85e-9)
    found_q, _ = step_delays(*element_current(edges, q_delays, -sign * STEP), edges, LEAD, PERIOD, 2e-9)
    found_qb, _ = step_delays(*element_current(edges, qb_delays, sign * STEP), edges, LEAD, PERIOD, 2e-9)
    assert data_skew(found_q, found_qb, rising) == pytest.approx(10e-12, abs=0.2e-12)


@pytest.mark.parametrize("args", [([1e-9, 2e-9], [1e-9], [True, False]),
                                  ([1e-9, 2e-9], [1e-9, 2e-9], [True, True]),
                                  ([1e-9, 2e-9], [1e-9, 2e-9], [1, 0]),
                                  ([1e-9, np.nan], [1e-9, 2e-9], [True, False])])
def test_data_skew_garbled(args):
    with pytest.raises(ValueError):
        data_skew(*(np.asarray(arg) for arg in args))


# LOOP STABILITY

def two_pole(freq, dc_gain, pole_1, pole_2):
    s = 1j * freq
    return dc_gain / ((1 + s / pole_1) * (1 + s / pole_2))


def tian_runs(freq):
    """Both ac runs of an amplifier with finite input and output impedance.

    The amplifier input (Zin to ground) is node x, its output drives -A v(x)
    through Zo, and the probe `Vprobe x y` closes the loop with y at the
    output. Its true return ratio is A Zin / (Zin + Zo).
    """
    gain = two_pole(freq, 2000.0, 1e3, 20e6)
    z_in = 1 / (1 / 50e3 + 2j * math.pi * freq * 1e-12)
    z_out = 2e3 + 2j * math.pi * freq * 1e-6
    v_voltage = z_in / (z_out + z_in * (1 + gain))
    i_voltage = -v_voltage / z_in
    v_current = 1 / (1 / z_in + (1 + gain) / z_out)
    i_current = v_current * (1 + gain) / z_out
    return (v_voltage, i_voltage, v_current, i_current), gain * z_in / (z_in + z_out)


def test_tian_return_ratio():
    freq = np.logspace(0, 9, 181)
    runs, expected = tian_runs(freq)
    assert np.allclose(loop_gain_tian(*runs), expected, rtol=1e-9, atol=0)

    v1, i1, v2, i2 = runs
    assert not np.allclose(loop_gain_tian(v2, i2, v1, i1), expected, rtol=1e-2)
    assert not np.allclose(-v1 / (v1 - 1), expected, rtol=1e-2)  # voltage injection alone


def test_tian_garbled():
    freq = np.logspace(0, 9, 19)
    (v1, i1, v2, i2), _ = tian_runs(freq)
    with pytest.raises(ValueError):
        loop_gain_tian(v1, i1, v2[:-1], i2)
    v1 = v1.copy()
    v1[3] = np.nan
    with pytest.raises(ValueError):
        loop_gain_tian(v1, i1, v2, i2)


@pytest.mark.parametrize("pole_2", [3e6, 10e6, 1e6])
def test_phase_margin_of_two_poles(pole_2):
    crossover = 3e6
    pole_1 = 100.0
    dc_gain = math.sqrt((1 + (crossover / pole_1) ** 2) * (1 + (crossover / pole_2) ** 2))
    expected = 180 - math.degrees(math.atan(crossover / pole_1) + math.atan(crossover / pole_2))
    freq = np.logspace(0, 9, 901)
    pm, fc = phase_margin(freq, two_pole(freq, dc_gain, pole_1, pole_2))
    assert pm == pytest.approx(expected, abs=0.1)
    assert fc == pytest.approx(crossover, rel=0.01)


def test_phase_margin_through_tian():
    freq = np.logspace(0, 10, 1001)
    runs, expected = tian_runs(freq)
    pm, fc = phase_margin(freq, loop_gain_tian(*runs))
    assert (pm, fc) == pytest.approx(phase_margin(freq, expected))


@pytest.mark.parametrize("phases, pm, fc", [
    ([0, -100, -100, -150, -150], 55.0, math.sqrt(1e5)),
    ([0, -150, -150, -100, -100], 30.0, math.sqrt(1e3)),
])
def test_phase_margin_takes_the_worst_crossing(phases, pm, fc):
    freq = np.array([1.0, 10.0, 100.0, 1000.0, 10000.0])
    magnitude_db = np.array([20.0, -20.0, 20.0, -20.0, -40.0])
    gain = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phases))
    assert phase_margin(freq, gain) == pytest.approx((pm, fc))


def test_phase_margin_garbled():
    freq = np.logspace(0, 9, 91)
    gain = two_pole(freq, 1e4, 100.0, 10e6)
    with pytest.raises(ValueError):
        phase_margin(freq, -gain)
    with pytest.raises(ValueError):
        phase_margin(freq, gain * 1e-6)
    with pytest.raises(ValueError):
        phase_margin(freq[freq < 1e5], gain[freq < 1e5])
    with pytest.raises(ValueError):
        phase_margin(freq[::-1], gain)
    with pytest.raises(ValueError):
        phase_margin(freq[:-1], gain)


def test_gain_db_at():
    freq = np.logspace(0, 9, 901)
    gain = two_pole(freq, 1e4, 100.0, 10e6)
    for f0 in (10.0, 1234.0, 5e6):
        assert gain_db_at(freq, gain, f0) == pytest.approx(20 * math.log10(abs(two_pole(f0, 1e4, 100.0, 10e6))), abs=0.01)
    with pytest.raises(ValueError):
        gain_db_at(freq, gain, 2e9)
    with pytest.raises(ValueError):
        gain_db_at(freq, gain, np.nan)


# NOISE AND SPECTRA

def test_white_and_flicker_noise():
    freq = np.logspace(0, 6, 61)
    white = np.full(freq.size, 10e-9)
    assert integrated_noise_uv(freq, white, 20.0, 20e3) == pytest.approx(10e-3 * math.sqrt(19980), rel=1e-4)
    flicker = 100e-9 / np.sqrt(freq)
    assert integrated_noise_uv(freq, flicker, 20.0, 20e3) == pytest.approx(0.1 * math.sqrt(math.log(1000)), rel=1e-4)
    both = np.sqrt(white ** 2 + flicker ** 2)
    total = math.hypot(10e-3 * math.sqrt(19980), 0.1 * math.sqrt(math.log(1000)))
    assert integrated_noise_uv(freq, both, 20.0, 20e3) == pytest.approx(total, rel=1e-3)


@pytest.mark.parametrize("case", ["swapped", "below", "nan", "negative", "length"])
def test_noise_garbled(case):
    freq = np.logspace(0, 6, 61)
    density = np.full(freq.size, 10e-9)
    band = (20.0, 20e3)
    if case == "swapped":
        band = (20e3, 20.0)
    elif case == "below":
        band = (0.5, 20e3)
    elif case == "nan":
        density[10] = np.nan
    elif case == "negative":
        density[10] = -1e-9
    elif case == "length":
        density = density[:-1]
    with pytest.raises(ValueError):
        integrated_noise_uv(freq, density, *band)


def test_sndr_of_tone_in_white_noise():
    count = 2 ** 16
    bin_width = CLOCK_HZ / count
    tone_hz = 11 * bin_width
    band_hz = 2000 * bin_width
    sigma = 1e-3
    n = np.arange(count)
    x = np.sin(2 * math.pi * tone_hz / CLOCK_HZ * n) + np.random.default_rng(4).normal(0, sigma, count)
    counted_bins = 2000 + 1 - 4 - 9
    expected = 10 * math.log10(0.5 / (sigma ** 2 * counted_bins * bin_width / (CLOCK_HZ / 2)))
    assert sndr_db(x, CLOCK_HZ, tone_hz, band_hz) == pytest.approx(expected, abs=0.3)
    with pytest.raises(ValueError):
        sndr_db(x, CLOCK_HZ, tone_hz * 1.01, band_hz)


RECORD = 2 ** 20
BIN = CLOCK_HZ / RECORD


def tone_in_noise(count, tone_bin, sigma, offset, seed=5):
    n = np.arange(count)
    return (np.sin(2 * math.pi * tone_bin * n / count) + offset
            + np.random.default_rng(seed).normal(0, sigma, count))


def test_sndr_band_with_dc():
    # a DC 100 times the noise's RMS, as the edge term leaves it, does not count as noise
    tone_bin, band_bin, sigma = 43, 853, 1e-4
    x = tone_in_noise(RECORD, tone_bin, sigma, 0.01)
    counted_bins = band_bin + 1 - 4 - 9
    expected = 10 * math.log10(0.5 / (sigma ** 2 * counted_bins / (RECORD / 2)))
    sndr, lower = sndr_band(x, CLOCK_HZ, tone_bin * BIN, 20e3)
    assert sndr == pytest.approx(expected, abs=0.3)
    assert lower == pytest.approx(93.75)
    assert sndr_db(x, CLOCK_HZ, tone_bin * BIN, 20e3) == sndr
    assert sndr_band(x - 0.01, CLOCK_HZ, tone_bin * BIN, 20e3)[0] == pytest.approx(sndr, abs=0.01)
    assert sndr_band(x, CLOCK_HZ, tone_bin * BIN, 20e3, lobe_bins=6)[1] == pytest.approx(6 * BIN)


@pytest.mark.parametrize("case", ["off bin", "lobe", "band", "nan", "short"])
def test_sndr_band_garbled(case):
    x = tone_in_noise(2 ** 14, 11, 1e-3, 0.0)
    bin_width = CLOCK_HZ / x.size
    tone_hz, band_hz, lobe_bins = 11 * bin_width, 200 * bin_width, 4
    if case == "off bin":
        tone_hz *= 1.01
    elif case == "lobe":
        lobe_bins = 2.5
    elif case == "band":
        band_hz = CLOCK_HZ
    elif case == "nan":
        x[7] = np.nan
    elif case == "short":
        x = x[:32]
    with pytest.raises(ValueError):
        sndr_band(x, CLOCK_HZ, tone_hz, band_hz, lobe_bins)


def test_band_rms_of_noise_and_tone():
    count = 2 ** 16
    sigma = 2e-3
    noise = np.random.default_rng(6).normal(0, sigma, count)
    expected = sigma * math.sqrt((2e6 - 100e3) / (CLOCK_HZ / 2))
    assert band_rms(noise, CLOCK_HZ, 100e3, 2e6) == pytest.approx(expected, rel=0.03)

    n = np.arange(count)
    sine = 0.3 * np.sin(2 * math.pi * 1000 * n / count) + 0.2
    assert band_rms(sine, CLOCK_HZ, 200e3, 500e3) == pytest.approx(0.3 / math.sqrt(2), rel=1e-6)
    assert band_rms(sine, CLOCK_HZ, 1e6, 2e6) < 1e-6


@pytest.mark.parametrize("band", [(20e3, 10e3), (0.0, 13e6), (-1.0, 1e3), (100.0, 101.0)])
def test_band_rms_garbled(band):
    with pytest.raises(ValueError):
        band_rms(np.random.default_rng(6).normal(0, 1, 2 ** 12), CLOCK_HZ, *band)


# MODEL FIGURES

def random_stream(count, seed=8):
    return np.random.default_rng(seed).integers(0, 2, count).astype(np.uint8)


def test_oob_of_the_stream_itself():
    bits = random_stream(2 ** 16)
    stream = (2.0 * bits - 1.0) * SPAN_A / 2
    assert oob_rejection_db(stream, bits, SPAN_A, CLOCK_HZ) == pytest.approx(0.0, abs=1e-9)
    assert oob_rejection_db(stream / 2, bits, SPAN_A, CLOCK_HZ) == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert oob_rejection_db(stream * 2, bits, SPAN_A, CLOCK_HZ) == pytest.approx(-20 * math.log10(2), abs=1e-9)
    assert oob_rejection_db(stream * 4, bits, 4 * SPAN_A, CLOCK_HZ) == pytest.approx(0.0, abs=1e-9)


def test_oob_of_a_known_filter():
    # y[n] = a y[n-1] + (1 - a) x[n] on white bits, against the mean of |H|^2 over the band
    bits = random_stream(2 ** 18)
    stream = (2.0 * bits - 1.0) * SPAN_A / 2
    a = math.exp(-2 * math.pi * POLE_A / CLOCK_HZ)
    output = np.empty(stream.size)
    y = 0.0
    for n, x in enumerate(stream.tolist()):
        y = a * y + (1 - a) * x
        output[n] = y
    freq = np.linspace(100e3, 2e6, 20001)
    gain = (1 - a) ** 2 / (1 - 2 * a * np.cos(2 * math.pi * freq / CLOCK_HZ) + a ** 2)
    expected = -10 * math.log10(np.mean(gain))
    assert oob_rejection_db(output, bits, SPAN_A, CLOCK_HZ) == pytest.approx(expected, abs=0.1)
    assert oob_rejection_db(output, bits, SPAN_A, CLOCK_HZ, 1e6, 2e6) > expected + 3


@pytest.mark.parametrize("case", ["bits", "length", "nan", "scale", "band", "silent"])
def test_oob_garbled(case):
    bits = random_stream(2 ** 12)
    output = (2.0 * bits - 1.0) * 0.1
    span, f_hi = SPAN_A, 2e6
    if case == "bits":
        bits = bits * 2
    elif case == "length":
        output = output[:-1]
    elif case == "nan":
        output[3] = np.nan
    elif case == "scale":
        span = 0.0
    elif case == "band":
        f_hi = 20e6
    elif case == "silent":
        output = np.zeros(bits.size)
    with pytest.raises(ValueError):
        oob_rejection_db(output, bits, span, CLOCK_HZ, 100e3, f_hi)


def test_period_means_of_known_levels():
    levels = np.array([0.1, -0.3, 0.25, 0.0, 0.6])
    start = 0.5 * PERIOD
    steps = start + np.arange(1, levels.size) * PERIOD
    t = np.sort(np.concatenate((jagged_grid(6 * PERIOD, 3000, seed=4), steps - 1e-15, steps + 1e-15)))
    index = np.clip(((t - start) // PERIOD).astype(int), 0, levels.size - 1)
    v = levels[index]
    found = period_means(t, v, start, PERIOD, levels.size)
    assert np.allclose(found, levels, atol=1e-7, rtol=0)
    assert np.allclose(period_means(t, v, start + PERIOD, PERIOD, 4), levels[1:], atol=1e-7, rtol=0)
    assert np.allclose(period_means(t, v, start, 2 * PERIOD, 2), [-0.1, 0.125], atol=1e-7, rtol=0)


@pytest.mark.parametrize("args", [(0.0, PERIOD, 7), (0.0, -PERIOD, 2), (0.0, PERIOD, 2.5), (0.0, PERIOD, 0),
                                  (np.nan, PERIOD, 2)])
def test_period_means_garbled(args):
    t = np.linspace(0.0, 6 * PERIOD, 101)
    with pytest.raises(ValueError):
        period_means(t, np.ones(t.size), *args)


def test_track_of_known_offsets():
    transistor = np.linspace(-0.6, 0.6, 24)
    assert track_pct(transistor + 1.28e-3, transistor, SPAN_A) == pytest.approx(0.1)
    assert track_pct(transistor, transistor - 1.28e-3, SPAN_A) == pytest.approx(0.1)
    errors = np.resize([3e-3, -1e-3], 24)
    expected = 100 * math.sqrt(0.5 * (3e-3 ** 2 + 1e-3 ** 2)) / SPAN_A
    assert track_pct(transistor + errors, transistor, SPAN_A) == pytest.approx(expected)
    assert track_pct(transistor, transistor + errors, SPAN_A) == pytest.approx(expected)
    assert track_pct(transistor + 1.28e-3, transistor, 0.32) == pytest.approx(0.4)


@pytest.mark.parametrize("args", [([0.1, 0.2], [0.1], 1.28), ([0.1, np.nan], [0.1, 0.2], 1.28),
                                  ([0.1, 0.2], [0.1, 0.2], 0.0), ([], [], 1.28), ([0.1], [0.2], "x")])
def test_track_garbled(args):
    with pytest.raises(ValueError):
        track_pct(*args)


def test_hd3_of_a_known_cubic():
    count = 4096
    periods = 3
    phase = 2 * math.pi * periods * np.arange(count) / count
    for a in (1e-3, -2e-2):
        x = np.sin(phase) + a * np.sin(phase) ** 3
        expected = 20 * math.log10(abs(a / 4) / abs(1 + 3 * a / 4))
        assert hd3_dbc(x, periods) == pytest.approx(expected, abs=1e-9)
        # a second harmonic and a DC do not count
        assert hd3_dbc(x + 0.1 * np.cos(2 * phase) + 0.5, periods) == pytest.approx(expected, abs=1e-9)
    assert hd3_dbc(2 * np.sin(phase) + 1e-3 * np.sin(3 * phase), periods) == pytest.approx(
        20 * math.log10(0.5e-3), abs=1e-9)


@pytest.mark.parametrize("case", ["periods", "fraction", "nyquist", "nan", "silent"])
def test_hd3_garbled(case):
    count, periods = 4096, 3
    x = np.sin(2 * math.pi * periods * np.arange(count) / count) + 1e-3
    x[5] += 1e-4
    if case == "periods":
        periods = 0
    elif case == "fraction":
        periods = 2.5
    elif case == "nyquist":
        periods = count // 6 + 1
    elif case == "nan":
        x[9] = np.nan
    elif case == "silent":
        x = np.zeros(count)
    with pytest.raises(ValueError):
        hd3_dbc(x, periods)


def test_hd3_floor_from_a_repeat():
    count, periods = 4096, 1
    phase = 2 * math.pi * periods * np.arange(count) / count
    cubic = 1e-4

    def record(amplitude, floor):
        y = amplitude * np.sin(phase)
        return y + cubic * y ** 3 + floor * np.cos(3 * phase)

    # a clean cubic drops by 40 dB and puts the floor 60 dB under its own HD3
    full = hd3_dbc(record(1.0, 0.0), periods)
    low = hd3_dbc(record(0.1, 0.0), periods)
    floor, drop = hd3_floor_dbc(full, low)
    assert drop == pytest.approx(40.0, abs=0.01)
    assert floor == pytest.approx(full - 60.0, abs=0.01)

    # a fixed harmonic of 1e-6 swamps the repeat, whose floor then reads 120 dB under the tone
    full = hd3_dbc(record(1.0, 1e-6), periods)
    low = hd3_dbc(record(0.1, 1e-6), periods)
    floor, drop = hd3_floor_dbc(full, low)
    assert floor == pytest.approx(-120.0, abs=0.1)
    assert drop < 30.0
    assert hd3_floor_dbc(-80.0, -100.0, 10.0) == (-110.0, 20.0)


@pytest.mark.parametrize("args", [(np.nan, -100.0), (-80.0, "x"), (-80.0, -100.0, 0.0), (-80.0, -100.0, -20.0)])
def test_hd3_floor_garbled(args):
    with pytest.raises(ValueError):
        hd3_floor_dbc(*args)
