import math

import numpy as np

from sendal import PERIOD, TAPS

# INPUT CHECKS


def _vector(name, values, minimum=1):
    array = np.asarray(values)
    if np.iscomplexobj(array):
        raise ValueError(f"{name} must be real")
    try:
        array = array.astype(float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} values, has {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinity")
    return array


def _complex_vector(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=complex)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} values")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinity")
    return array


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is {number}")
    return number


def _same_length(*pairs):
    lengths = {name: array.size for name, array in pairs}
    if len(set(lengths.values())) != 1:
        raise ValueError(f"lengths differ: {lengths}")


def _waveform(t, v, minimum=2):
    t = _vector("t", t, minimum)
    v = _vector("v", v, minimum)
    _same_length(("t", t), ("v", v))
    if np.any(np.diff(t) < 0.0) or t[-1] <= t[0]:
        raise ValueError("time must increase")
    return t, v


# STATIC LEVELS


def gain_error_pct(v_low, v_high, nominal_span):
    low = _number("v_low", v_low)
    high = _number("v_high", v_high)
    span = _number("nominal_span", nominal_span)
    if span <= 0.0:
        raise ValueError("nominal span must be positive")
    return 100.0 * abs((high - low) / span - 1.0)


def inl_pct(levels):
    """INL of outputs at evenly spaced densities, against the endpoint line."""
    v = _vector("levels", levels, minimum=3)
    span = v[-1] - v[0]
    if span == 0.0:
        raise ValueError("first and last levels are equal")
    line = v[0] + span * np.linspace(0.0, 1.0, v.size)
    return 100.0 * float(np.max(np.abs(v - line))) / abs(span)


def step_error_pct(outputs, taps=TAPS):
    """Worst element step against the mean step, from taps + 1 thermometer outputs."""
    v = _vector("outputs", outputs, minimum=2)
    if v.size != taps + 1:
        raise ValueError(f"expected {taps + 1} outputs, got {v.size}")
    steps = np.diff(v)
    mean = float(np.mean(steps))
    if mean == 0.0:
        raise ValueError("mean step is zero")
    return 100.0 * float(np.max(np.abs(steps / mean - 1.0)))


# WAVEFORM AVERAGES


def window_mean(t, v, t0, t1):
    """Mean of a non-uniformly sampled waveform over [t0, t1], trapezoidal."""
    t, v = _waveform(t, v)
    t0 = _number("t0", t0)
    t1 = _number("t1", t1)
    if not t1 > t0:
        raise ValueError("window must end after it starts")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window {t0:g}..{t1:g} lies outside the data {t[0]:g}..{t[-1]:g}")

    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (t1 - t0))


def offset_mv(t, vdiff, t0, t1):
    return 1e3 * abs(window_mean(t, vdiff, t0, t1))


# STREAM TRANSFER


def tap_levels(bits, clocks, fs_span, history=None):
    """Summed tap output in each clock interval [m T, (m + 1) T).

    Bit n enters tap k at (n + k) T. Before the stream the taps hold the 32
    history bits, the newest in tap 1, or 0 where none are given. DIN keeps the
    last bit after the stream.
    """
    b = np.asarray(bits)
    if b.ndim != 1 or b.size == 0 or not np.all((b == 0) | (b == 1)):
        raise ValueError("bits must be a non-empty sequence of 0 and 1")
    if history is None:
        before = np.full(TAPS, -1.0)
    else:
        h = np.asarray(history)
        if h.shape != (TAPS,) or not np.all((h == 0) | (h == 1)):
            raise ValueError(f"history must hold {TAPS} bits of 0 and 1")
        before = 2.0 * h - 1.0
    tail = max(clocks - b.size, 0)
    padded = np.concatenate((before, 2.0 * b - 1.0, np.full(tail, 2.0 * b[-1] - 1.0)))
    running = np.concatenate(([0.0], np.cumsum(padded)))
    m = np.arange(clocks)
    return (running[m + TAPS] - running[m]) * fs_span / (2 * TAPS)


def ideal_output(bits, fs_span, pole_hz, t, history=None):
    """Ideal differential output of the FIR and its first-order pole on the grid t.

    Each tap contributes (2 b - 1) fs_span / 64. The pole is solved exactly
    for the piecewise-constant tap sum and starts settled at t = 0 on the
    level of the history bits (all zeros where none are given).
    """
    t = _vector("t", t)
    if t[0] < 0.0 or np.any(np.diff(t) < 0.0):
        raise ValueError("time must start at or after 0 and not decrease")
    span = _number("fs_span", fs_span)
    pole = _number("pole_hz", pole_hz)
    if pole <= 0.0:
        raise ValueError("pole must be positive")

    clocks = int(t[-1] / PERIOD) + 2
    levels = tap_levels(bits, clocks, span, history)
    decay = math.exp(-2.0 * math.pi * pole * PERIOD)
    start = np.empty(clocks)
    y = levels[0]
    for m in range(clocks):
        start[m] = y
        y = levels[m] + (y - levels[m]) * decay

    m = np.minimum((t / PERIOD).astype(int), clocks - 1)
    elapsed = t - m * PERIOD
    return levels[m] + (start[m] - levels[m]) * np.exp(-2.0 * math.pi * pole * elapsed)


def level_gain_error_pct(measured, ideal):
    """Gain error of measured output levels against the ideal ones.

    The levels are fitted as measured = a ideal + b, and the result is
    100 |a - 1|, so an offset common to all levels does not count.
    """
    measured = _vector("measured", measured, minimum=2)
    ideal = _vector("ideal", ideal, minimum=2)
    _same_length(("measured", measured), ("ideal", ideal))
    if np.ptp(ideal) == 0.0:
        raise ValueError("the ideal levels must differ")
    slope = np.polyfit(ideal, measured, 1)[0]
    return 100.0 * abs(slope - 1.0)


def sample_levels(t, v, threshold, clocks, lead=1e-9):
    """Logic levels of v sampled `lead` before each rising CLK edge (m + 1) T."""
    t, v = _waveform(t, v)
    if int(clocks) != clocks or clocks < 1:
        raise ValueError("clocks must be a positive integer")
    times = (np.arange(clocks) + 1) * PERIOD - lead
    if times[0] < t[0] or times[-1] > t[-1]:
        raise ValueError("sampling times lie outside the data")
    return (np.interp(times, t, v) > threshold).astype(np.uint8)


def bit_errors(sampled, bits, delay=TAPS):
    """Count of sampled[m] that differ from bits[m - delay].

    sampled[m] is stage 32 just before the rising edge (m + 1) T, where it
    holds bit m - 32.
    """
    sampled = np.asarray(sampled)
    bits = np.asarray(bits)
    for name, array in (("sampled", sampled), ("bits", bits)):
        if array.ndim != 1 or array.size == 0 or not np.all((array == 0) | (array == 1)):
            raise ValueError(f"{name} must be a non-empty sequence of 0 and 1")
    if int(delay) != delay or delay < 0:
        raise ValueError("delay must be a non-negative integer")
    count = min(sampled.size - delay, bits.size)
    if count < 1:
        raise ValueError(f"{sampled.size} samples do not reach past a delay of {delay}")
    return int(np.count_nonzero(sampled[delay:delay + count] != bits[:count]))


# EDGES


def step_delays(t, current, edges, lead, length, span):
    """Delay and size of each current step against an ideal step at its edge time.

    Each step is read in a window from edge - lead to edge - lead + length. The
    levels before and after are the means over `span` at the window's two ends,
    and the ideal current jumps from one to the other exactly at the edge. The
    area of (ideal - current) over the window divided by the step is the delay,
    so a step that comes late gives a positive delay. Returns (delays, steps).
    """
    t, i = _waveform(t, current)
    edges = _vector("edges", edges)
    lead = _number("lead", lead)
    length = _number("length", length)
    span = _number("span", span)
    if not 0.0 < span < lead < length - span:
        raise ValueError("need 0 < span < lead < length - span")

    delays, steps = [], []
    for edge in edges:
        start, stop = edge - lead, edge - lead + length
        before = window_mean(t, i, start - span, start)
        after = window_mean(t, i, stop - span, stop)
        step = after - before
        if step == 0.0:
            raise ValueError(f"no current step at {edge:g} s")
        area = before * lead + after * (length - lead) - window_mean(t, i, start, stop) * length
        delays.append(area / step)
        steps.append(step)
    return np.array(delays), np.array(steps)


def data_skew(delay_q, delay_qb, rising):
    """Data-direction skew (t_Q fall + t_QB rise) - (t_Q rise + t_QB fall).

    delay_q and delay_qb are the delays of the elements driven from Q and QB at
    the same data transitions, and rising tells which transitions take Q high.
    Each direction is averaged over its own transitions.
    """
    delay_q = _vector("delay_q", delay_q)
    delay_qb = _vector("delay_qb", delay_qb)
    rising = np.asarray(rising)
    if rising.shape != delay_q.shape or rising.dtype != bool:
        raise ValueError("rising must be one bool per transition")
    _same_length(("delay_q", delay_q), ("delay_qb", delay_qb))
    if rising.all() or not rising.any():
        raise ValueError("both data directions are needed")
    total = delay_q + delay_qb
    return float(np.mean(total[~rising]) - np.mean(total[rising]))


def skew_statistics(samples, taps=TAPS):
    """Spread of one tap's skew over mismatch samples, and the die's Delta.

    A die averages the skews of its taps, so its Delta is the population mean plus the
    mean of taps independent draws. With the mean estimated from the N samples, three
    sigma of that is the prediction bound |mean| + 3 sigma sqrt(1/taps + 1/N).
    Kurtosis is Pearson's, 3 for a normal spread.
    """
    samples = _vector("samples", samples, 3)
    taps = _number("taps", taps)
    if taps < 1:
        raise ValueError("taps must be at least 1")
    mean = float(np.mean(samples))
    sigma = float(np.std(samples, ddof=1))
    deviation = samples - mean
    spread = float(np.mean(deviation ** 2))
    kurtosis = float(np.mean(deviation ** 4) / spread ** 2) if spread > 0.0 else math.nan
    return {"mean": mean, "sigma": sigma, "mean_se": sigma / math.sqrt(samples.size), "kurtosis": kurtosis,
            "delta": abs(mean) + 3 * sigma * math.sqrt(1 / taps + 1 / samples.size)}


# LOOP STABILITY


def loop_gain_tian(v_voltage_run, i_voltage_run, v_current_run, i_current_run):
    """Return ratio T of a loop broken at one node, by Tian's two injections.

    The probe is `Vprobe x y dc 0 ac 1` in series at the break and
    `Iprobe 0 x dc 0 ac 1` into node x. The voltage run has Vprobe at ac 1
    and Iprobe at 0, the current run the reverse. v is v(x) and i is
    i(Vprobe) of each run. T is positive at low frequency for negative
    feedback, and the result does not depend on which side of the break x is.
    """
    v1 = _complex_vector("v_voltage_run", v_voltage_run)
    i1 = _complex_vector("i_voltage_run", i_voltage_run)
    v2 = _complex_vector("v_current_run", v_current_run)
    i2 = _complex_vector("i_current_run", i_current_run)
    _same_length(("v1", v1), ("i1", i1), ("v2", v2), ("i2", i2))

    inner = 2.0 * (i1 * v2 - v1 * i2) + v1 + i2
    if np.any(inner == 0.0) or np.any(inner == 1.0):
        raise ValueError("probe data give a singular return ratio")
    return -1.0 / (1.0 - 1.0 / inner)


def _loop_data(freq, loop_gain):
    f = _vector("freq", freq, minimum=2)
    gain = _complex_vector("loop_gain", loop_gain, minimum=2)
    _same_length(("freq", f), ("loop_gain", gain))
    if f[0] <= 0.0 or np.any(np.diff(f) <= 0.0):
        raise ValueError("frequency must be positive and increasing")
    if np.any(gain == 0.0):
        raise ValueError("loop gain is zero at some frequency")
    return f, gain


def phase_margin(freq, loop_gain):
    """Phase margin and crossover of a return ratio T, as (pm_deg, crossover_hz).

    The loop is unstable at T = -1, so PM = 180 + angle(T) at |T| = 1, with the
    phase unwrapped from the lowest frequency. Where |T| crosses 1 more than
    once the smallest margin is returned.
    """
    f, gain = _loop_data(freq, loop_gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) >= 90.0:
        raise ValueError(f"phase at {f[0]:g} Hz is {phase[0]:.1f} deg, not a negative-feedback return ratio")
    magnitude_db = 20.0 * np.log10(np.abs(gain))
    log_f = np.log10(f)

    above = magnitude_db >= 0.0
    margins = []
    for k in np.flatnonzero(above[:-1] != above[1:]):
        fraction = magnitude_db[k] / (magnitude_db[k] - magnitude_db[k + 1])
        crossover = 10.0 ** (log_f[k] + fraction * (log_f[k + 1] - log_f[k]))
        angle = phase[k] + fraction * (phase[k + 1] - phase[k])
        margins.append((180.0 + angle, crossover))
    if not margins:
        raise ValueError("|T| never crosses 1 in the data")
    return min(margins)


def gain_db_at(freq, loop_gain, f0):
    f, gain = _loop_data(freq, loop_gain)
    f0 = _number("f0", f0)
    if not f[0] <= f0 <= f[-1]:
        raise ValueError(f"{f0:g} Hz lies outside {f[0]:g}..{f[-1]:g} Hz")
    return float(np.interp(np.log10(f0), np.log10(f), 20.0 * np.log10(np.abs(gain))))


# NOISE AND SPECTRA


def integrated_noise_uv(freq, density, f_lo, f_hi, points_per_decade=200):
    """RMS noise in uV from a density in V/rtHz, interpolated in log-log."""
    f = _vector("freq", freq, minimum=2)
    d = _vector("density", density, minimum=2)
    _same_length(("freq", f), ("density", d))
    if f[0] <= 0.0 or np.any(np.diff(f) <= 0.0):
        raise ValueError("frequency must be positive and increasing")
    if np.any(d <= 0.0):
        raise ValueError("density must be positive")
    f_lo = _number("f_lo", f_lo)
    f_hi = _number("f_hi", f_hi)
    if not f[0] <= f_lo < f_hi <= f[-1]:
        raise ValueError(f"band {f_lo:g}..{f_hi:g} Hz lies outside {f[0]:g}..{f[-1]:g} Hz")

    decades = math.log10(f_hi / f_lo)
    log_grid = np.linspace(math.log10(f_lo), math.log10(f_hi), max(int(decades * points_per_decade), 2) + 1)
    log_density = np.interp(log_grid, np.log10(f), np.log10(d))
    grid = 10.0 ** log_grid
    power = 10.0 ** (2.0 * log_density)

    # Integrate S(f) f over ln f, which is smooth for the usual power laws.
    integrand = power * grid
    area = np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(np.log(grid)))
    return 1e6 * math.sqrt(area)


def blackman_harris(count):
    n = np.arange(count)
    phase = 2.0 * np.pi * n / count
    return 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)


def sndr_band(samples, sample_rate_hz, tone_hz, band_hz, lobe_bins=4):
    """SNDR in a band for a coherent tone, and the band's lower edge in Hz.

    The record's mean is removed before a Blackman-Harris window. The tone's main
    lobe (lobe_bins either side) is the signal. The bins below lobe_bins, where the
    window spreads DC, are left out, and everything else up to band_hz counts as noise
    and distortion. Returns (sndr_db, lower_edge_hz), the edge being bin lobe_bins.
    """
    x = _vector("samples", samples, minimum=64)
    rate = _number("sample_rate_hz", sample_rate_hz)
    if int(lobe_bins) != lobe_bins or lobe_bins < 1:
        raise ValueError("lobe_bins must be a positive integer")
    lobe_bins = int(lobe_bins)
    bin_width = rate / x.size
    tone_bin = _number("tone_hz", tone_hz) / bin_width
    if abs(tone_bin - round(tone_bin)) > 1e-6:
        raise ValueError(f"tone {tone_hz:g} Hz is not on a bin of {bin_width:g} Hz")
    tone_bin = int(round(tone_bin))
    band_bin = int(_number("band_hz", band_hz) / bin_width)
    if not 2 * lobe_bins < tone_bin < band_bin - lobe_bins or band_bin > x.size // 2:
        raise ValueError("tone and band do not fit the record")

    spectrum = np.abs(np.fft.rfft((x - np.mean(x)) * blackman_harris(x.size))) ** 2
    signal = np.sum(spectrum[tone_bin - lobe_bins:tone_bin + lobe_bins + 1])
    noise = np.sum(spectrum[lobe_bins:band_bin + 1]) - signal
    if noise <= 0.0:
        raise ValueError("no noise in the band")
    return 10.0 * math.log10(signal / noise), lobe_bins * bin_width


def sndr_db(samples, sample_rate_hz, tone_hz, band_hz, lobe_bins=4):
    """SNDR in a band for a coherent tone, with a Blackman-Harris window.

    The tone must sit on an FFT bin. The tone's main lobe (lobe_bins either
    side) is the signal, and everything else from bin lobe_bins up to band_hz
    counts as noise and distortion.
    """
    return sndr_band(samples, sample_rate_hz, tone_hz, band_hz, lobe_bins)[0]


def _band_power(x, rate, f_lo, f_hi):
    """Power of x between f_lo and f_hi from a Blackman-Harris periodogram, mean removed.

    Bins whose centres lie in the band are summed, scaled so that a tone of amplitude A
    well inside the band gives A^2 / 2 and white noise its variance times the band's
    share of rate / 2.
    """
    if not 0.0 <= f_lo < f_hi <= rate / 2:
        raise ValueError(f"band {f_lo:g}..{f_hi:g} Hz does not fit 0..{rate / 2:g} Hz")
    bins = np.arange(x.size // 2 + 1) * rate / x.size
    inside = (bins >= f_lo) & (bins <= f_hi)
    if not np.any(inside):
        raise ValueError(f"no bin of {rate / x.size:g} Hz lies in {f_lo:g}..{f_hi:g} Hz")
    window = blackman_harris(x.size)
    spectrum = np.abs(np.fft.rfft((x - np.mean(x)) * window)) ** 2
    return 2.0 * float(np.sum(spectrum[inside])) / (x.size * float(np.sum(window ** 2)))


def band_rms(samples, sample_rate_hz, f_lo, f_hi):
    """RMS of a record between f_lo and f_hi, in the record's unit."""
    x = _vector("samples", samples, minimum=64)
    return math.sqrt(_band_power(x, _number("sample_rate_hz", sample_rate_hz), _number("f_lo", f_lo),
                                 _number("f_hi", f_hi)))


# MODEL FIGURES


def oob_rejection_db(output, stream_bits, full_scale, rate, f_lo=100e3, f_hi=2e6):
    """Out-of-band noise of the output below that of the unfiltered stream, in dB.

    The stream is mapped to +-full_scale / 2 and both records get the same window and
    length. A positive result means the output is the quieter.
    """
    y = _vector("output", output, minimum=64)
    bits = np.asarray(stream_bits)
    if bits.shape != y.shape or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("stream_bits must be 0 and 1, one per output sample")
    span = _number("full_scale", full_scale)
    if span <= 0.0:
        raise ValueError("full scale must be positive")
    rate = _number("rate", rate)
    f_lo = _number("f_lo", f_lo)
    f_hi = _number("f_hi", f_hi)

    stream = (2.0 * bits - 1.0) * span / 2
    output_power = _band_power(y, rate, f_lo, f_hi)
    stream_power = _band_power(stream, rate, f_lo, f_hi)
    if output_power == 0.0 or stream_power == 0.0:
        raise ValueError("no power in the band")
    return 10.0 * math.log10(stream_power / output_power)


def period_means(t, v, t0, period, count):
    """Means of a non-uniformly sampled waveform over count periods from t0 on."""
    t0 = _number("t0", t0)
    period = _number("period", period)
    if period <= 0.0:
        raise ValueError("period must be positive")
    if int(count) != count or count < 1:
        raise ValueError("count must be a positive integer")
    return np.array([window_mean(t, v, t0 + m * period, t0 + (m + 1) * period) for m in range(int(count))])


def track_pct(model_means, transistor_means, full_scale):
    """RMS difference of clock-period averages, in % of full scale."""
    model_means = _vector("model_means", model_means)
    transistor_means = _vector("transistor_means", transistor_means)
    _same_length(("model_means", model_means), ("transistor_means", transistor_means))
    span = _number("full_scale", full_scale)
    if span <= 0.0:
        raise ValueError("full scale must be positive")
    return 100.0 * math.sqrt(float(np.mean((model_means - transistor_means) ** 2))) / span


def hd3_dbc(samples, periods):
    """Third harmonic against the fundamental, in dB, of a record of whole tone periods.

    The record must hold exactly `periods` periods, so both tones sit on DFT bins and a
    rectangular window leaves them unspread.
    """
    x = _vector("samples", samples, minimum=8)
    if int(periods) != periods or periods < 1:
        raise ValueError("periods must be a positive integer")
    periods = int(periods)
    if 3 * periods >= x.size / 2:
        raise ValueError(f"{x.size} samples cannot show the third harmonic of {periods} periods")
    spectrum = np.fft.rfft(x)
    fundamental = abs(spectrum[periods])
    third = abs(spectrum[3 * periods])
    if fundamental == 0.0 or third == 0.0:
        raise ValueError("no fundamental or no third harmonic in the record")
    return 20.0 * math.log10(third / fundamental)


def hd3_floor_dbc(full_dbc, low_dbc, step_db=20.0):
    """Floor under an HD3 figure, from a repeat step_db lower, as (floor_dbc, drop_db).

    A cubic's HD3 falls by 2 step_db in dBc from one run to the other, while a numerical
    floor keeps its absolute level. The repeat's harmonic, referred to the full tone
    (low_dbc - step_db), therefore bounds the floor from above. drop_db is
    full_dbc - low_dbc, 2 step_db for a clean cubic.
    """
    full = _number("full_dbc", full_dbc)
    low = _number("low_dbc", low_dbc)
    step = _number("step_db", step_db)
    if step <= 0.0:
        raise ValueError("step_db must be positive")
    return low - step, full - low
