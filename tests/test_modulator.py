import numpy as np
import pytest

from sendal import CLOCK_HZ
from sendal.measure import sndr_db
from sendal.modulator import ERROR_CLIP, STABLE_INPUT, modulate, run, stream_value, tone

RECORD = 2 ** 18
TONE_HZ = 11 * CLOCK_HZ / RECORD  # 1031.25 Hz, on a bin


@pytest.mark.parametrize("level", [-0.6, -0.1, 0.0, 0.37, 0.75])
def test_mean_follows_dc_input(level):
    bits = modulate(np.full(50_000, level), seed=5)
    assert abs(np.mean(stream_value(bits)) - level) < 2e-4


def test_in_band_snr_of_a_tone():
    # -3 dBFS at 1 kHz, 20 kHz band, OSR 614: about 118 dB with these settings
    bits = modulate(tone(RECORD, TONE_HZ, CLOCK_HZ, 10 ** (-3 / 20)), seed=1)
    assert sndr_db(stream_value(bits), CLOCK_HZ, TONE_HZ, 20e3) > 100.0


def test_same_seed_same_bits():
    x = tone(5000, TONE_HZ, CLOCK_HZ, 0.5)
    assert np.array_equal(modulate(x, seed=3), modulate(x, seed=3))
    assert not np.array_equal(modulate(x, seed=3), modulate(x, seed=4))


def test_clip_never_reached_up_to_stable_input():
    for x in (np.full(40_000, STABLE_INPUT), np.full(40_000, -STABLE_INPUT),
              tone(100_000, TONE_HZ, CLOCK_HZ, STABLE_INPUT)):
        bits, quantiser_input = run(x, seed=7)
        error = stream_value(bits) - quantiser_input
        assert np.max(np.abs(error)) < ERROR_CLIP


def test_clip_holds_an_overloaded_loop():
    x = tone(100_000, TONE_HZ, CLOCK_HZ, 1.0)
    _, free = run(x, seed=7, clip=1e12)
    _, clipped = run(x, seed=7)
    assert np.max(np.abs(free)) > 100.0
    assert np.max(np.abs(clipped)) <= 1.0 + 3.0 * ERROR_CLIP


@pytest.mark.parametrize("bad", [[0.1, np.nan, 0.2], [0.5, 1.2], [-1.01], [], [[0.1, 0.2]]])
def test_garbled_input_fails(bad):
    with pytest.raises(ValueError):
        modulate(bad, seed=1)
