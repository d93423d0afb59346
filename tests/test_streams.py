import re
from pathlib import Path

import numpy as np
import pytest

from sendal import PERIOD, TAPS
from sendal.streams import (CASES, CHAIN_CLOCKS, CHAIN_LEVELS, CHAIN_SEED, EDGE, IDLE_CLOCKS, IDLE_SEED,
                            chain_runs, idle_stream, read_bits, subckt_text, write_cases)

CHAIN_NAMES = ["dc_low", "dc_mid", "dc_high", "pattern_1010", "pattern_1100"]

VDD = 1.8


def pwl_of(text):
    body = re.search(r"pwl\((.*)\)", text.replace("\n+", " "), re.S).group(1).split()
    times = np.array([float(token.rstrip("n")) * 1e-9 for token in body[0::2]])
    levels = np.array([VDD if token == "{vdd}" else float(token) for token in body[1::2]])
    return times, levels


def test_committed_cases_are_current(tmp_path):
    write_cases(tmp_path)
    names = [f"chain_{name}.{kind}" for name in CHAIN_NAMES for kind in ("spice", "bits")]
    for name in names + ["idle.spice", "idle.bits"]:
        assert (CASES / name).read_text() == (tmp_path / name).read_text(), name


def test_subckt_layout():
    text = (CASES / "chain_dc_low.spice").read_text()
    lines = text.splitlines()
    assert lines[0].startswith("*") and "python3 -m sendal.streams" in lines[0]
    assert f"seed {CHAIN_SEED}" in lines[0]
    assert ".subckt stream_dc_low OUT VSS" in lines
    assert lines[-1] == ".ends"
    assert len(text) < 100_000
    assert f"seed {IDLE_SEED}" in (CASES / "idle.spice").read_text()


@pytest.mark.parametrize("name", ["chain_dc_high", "chain_pattern_1100", "idle"])
def test_din_matches_bits_at_each_capture(name):
    times, levels = pwl_of((CASES / f"{name}.spice").read_text())
    bits = read_bits(CASES / f"{name}.bits")
    if name.startswith("chain"):
        bits = bits[TAPS:]
    assert np.all(np.diff(times) > 0)

    capture = (np.arange(bits.size) + 1) * PERIOD
    assert np.array_equal(np.interp(capture - 1e-12, times, levels), bits * VDD)
    assert np.array_equal(np.interp(capture + 1e-12, times, levels), bits * VDD)

    # changes only at the falling edge, mid-ramp 100 ps later
    changes = np.flatnonzero(np.diff(np.concatenate(([0], bits))))
    assert np.allclose(np.interp((changes + 0.5) * PERIOD + EDGE / 2, times, levels), VDD / 2)
    assert np.array_equal(np.interp((changes + 0.5) * PERIOD - 1e-12, times, levels),
                          (1 - bits[changes]) * VDD)


def test_din_low_before_the_first_bit():
    times, levels = pwl_of(subckt_text("ones", np.ones(4, dtype=np.uint8), seed=0))
    assert times[0] == 0.0 and levels[0] == 0.0
    assert np.interp(0.5 * PERIOD - 1e-12, times, levels) == 0.0
    assert np.interp(PERIOD, times, levels) == VDD


def test_chain_runs():
    runs = chain_runs()
    assert [name for name, *_ in runs] == CHAIN_NAMES
    for name, nominal, history, bits in runs:
        assert history.size == TAPS and bits.size == CHAIN_CLOCKS
        whole = np.concatenate((history, bits))
        assert np.array_equal(whole, read_bits(CASES / f"chain_{name}.bits")), name
        if name in CHAIN_LEVELS:
            assert nominal == CHAIN_LEVELS[name]
            # the register carries the level closely from the preset on
            for end in range(TAPS, whole.size + 1, 8):
                assert abs(np.mean(2.0 * whole[end - TAPS:end] - 1.0) - nominal) <= 0.13, (name, end)

    table = {name: (history, bits) for name, _, history, bits in runs}
    for name, period in (("pattern_1010", [1, 0]), ("pattern_1100", [1, 1, 0, 0])):
        history, bits = table[name]
        # the stream goes on with the phase that the preset left
        assert np.array_equal(np.concatenate((history, bits)), np.resize(period, TAPS + CHAIN_CLOCKS))
        assert bits[0] == period[0]
    assert not np.array_equal(table["dc_low"][1], table["dc_high"][1])


def test_idle_stream():
    bits = idle_stream()
    assert bits.size == IDLE_CLOCKS
    assert abs(np.mean(2.0 * bits - 1.0)) < 0.05
    assert np.array_equal(bits, read_bits(CASES / "idle.bits"))


def test_garbled_case_files_fail(tmp_path):
    (tmp_path / "bad.bits").write_text("0\n1\n2\n")
    with pytest.raises(ValueError):
        read_bits(tmp_path / "bad.bits")
    with pytest.raises(ValueError):
        read_bits(tmp_path / "missing.bits")
    with pytest.raises(ValueError):
        subckt_text("bad", [0, 1, 3], seed=0)
