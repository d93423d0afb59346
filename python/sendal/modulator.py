import numpy as np

LSB = 2.0               # step of the +-1 quantiser
DITHER_LSB = 0.1        # TPDF peak, in LSB
ERROR_CLIP = 10.0       # limit on the stored quantiser error
STABLE_INPUT = 0.8      # inputs up to this level stay clear of the clip


def _checked_input(x):
    values = np.asarray(x, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("modulator input must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(values)):
        raise ValueError("modulator input contains NaN or infinity")
    if np.max(np.abs(values)) > 1.0:
        raise ValueError("modulator input lies outside -1..1")
    return values


def dither(count, seed, amplitude_lsb=DITHER_LSB):
    rng = np.random.default_rng(seed)
    half = 0.5 * amplitude_lsb * LSB
    return rng.uniform(-half, half, count) + rng.uniform(-half, half, count)


def run(x, seed, amplitude_lsb=DITHER_LSB, clip=ERROR_CLIP):
    """Bits and quantiser input of the second-order error-feedback loop.

    The output is y = x + (1 - z^-1)^2 e. The error e is taken against the
    undithered quantiser input, so the dither is shaped like the quantisation
    noise and stays out of the band.
    """
    values = _checked_input(x)
    if not amplitude_lsb >= 0.0 or not clip > 0.0:
        raise ValueError("dither amplitude must be >= 0 and the clip > 0")
    noise = dither(values.size, seed, amplitude_lsb)

    bits = np.empty(values.size, dtype=np.uint8)
    quantiser_input = np.empty(values.size)
    error_1 = 0.0
    error_2 = 0.0
    for n, (sample, d) in enumerate(zip(values.tolist(), noise.tolist())):
        u = sample - 2.0 * error_1 + error_2
        y = 1.0 if u + d >= 0.0 else -1.0

        # Clip the stored error rather than the output. Beyond about 0.8 the
        # unclipped loop winds up and never recovers.
        error_2 = error_1
        error_1 = min(max(y - u, -clip), clip)

        bits[n] = 1 if y > 0.0 else 0
        quantiser_input[n] = u
    return bits, quantiser_input


def modulate(x, seed, amplitude_lsb=DITHER_LSB, clip=ERROR_CLIP):
    bits, _ = run(x, seed, amplitude_lsb, clip)
    return bits


def stream_value(bits):
    levels = np.asarray(bits)
    if levels.ndim != 1 or levels.size == 0 or not np.all((levels == 0) | (levels == 1)):
        raise ValueError("bits must be a non-empty sequence of 0 and 1")
    return 2.0 * levels - 1.0


def tone(count, frequency_hz, sample_rate_hz, amplitude):
    n = np.arange(count)
    return amplitude * np.sin(2.0 * np.pi * frequency_hz / sample_rate_hz * n)
