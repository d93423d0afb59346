import re
from pathlib import Path

import numpy as np
import pytest

from sendal import PERIOD, TAPS
from sendal.streams import (CASES, CHAIN_CLOCKS, CHAIN_LEVELS, EDGE, EDGE_FLOPS, EDGE_STRETCHES, IDLE_CLOCKS,
                            IDLE_SEED, chain_runs, edge_run, idle_run, pair_subckt_text, preset, read_bits,
                            subckt_text, write_cases)

CHAIN_NAMES = ["dc_low", "dc_high"]
GENERATED = [f"chain_{name}.{kind}" for name in CHAIN_NAMES for kind in ("spice", "bits")] + [
    "idle.spice", "idle.bits", "idle_preset.inc", "edge.spice", "edge.bits"]

VDD = 1.8


def pwl_of(text):
    body = re.search(r"pwl\((.*?)\)", text.replace("\n+", " "), re.S).group(1).split()
    times = np.array([float(token.rstrip("n")) * 1e-9 for token in body[0::2]])
    levels = np.array([VDD if token == "{vdd}" else float(token) for token in body[1::2]])
    return times, levels


def test_committed_cases_are_current(tmp_path):
    write_cases(tmp_path)
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(GENERATED)
    for name in GENERATED:
        assert (CASES / name).read_text() == (tmp_path / name).read_text(), name


def test_no_stale_stream_cases():
    written = {path.name for path in CASES.glob("chain_*")} | {path.name for path in CASES.glob("edge*")}
    assert written <= set(GENERATED)


def test_subckt_layout():
    text = (CASES / "chain_dc_low.spice").read_text()
    lines = text.splitlines()
    assert lines[0].startswith("*") and "python3 -m sendal.streams" in lines[0]
    assert f"seed {CHAIN_LEVELS['dc_low'][1]}" in lines[0]
    assert ".subckt stream_dc_low OUT VSS" in lines
    assert lines[-1] == ".ends"
    assert len(text) < 100_000
    assert f"seed {IDLE_SEED}" in (CASES / "idle.spice").read_text()


@pytest.mark.parametrize("name, history", [("chain_dc_high", TAPS), ("idle", TAPS), ("edge", EDGE_FLOPS)])
def test_din_matches_bits_at_each_capture(name, history):
    times, levels = pwl_of((CASES / f"{name}.spice").read_text())
    bits = read_bits(CASES / f"{name}.bits")[history:]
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
        assert nominal == CHAIN_LEVELS[name][0]
        # the register carries the level closely from the preset on
        for end in range(TAPS, whole.size + 1, 8):
            assert abs(np.mean(2.0 * whole[end - TAPS:end] - 1.0) - nominal) <= 0.13, (name, end)
    assert not np.array_equal(runs[0][3], runs[1][3])


def test_idle_run():
    history, bits = idle_run()
    assert history.size == TAPS and bits.size == IDLE_CLOCKS
    assert abs(np.mean(2.0 * bits - 1.0)) < 0.05
    assert np.array_equal(np.concatenate((history, bits)), read_bits(CASES / "idle.bits"))


def test_idle_preset_holds_the_history():
    history, _ = idle_run()
    lines = (CASES / "idle_preset.inc").read_text().splitlines()
    assert lines[0].startswith("*") and "python3 -m sendal.streams" in lines[0]
    assert "pwl(0 1 10p 0)" in lines[2]
    switches = lines[3:]
    assert len(switches) == 2 * TAPS
    for stage in range(1, TAPS + 1):
        high = history[-stage] == 1
        assert switches[2 * stage - 2] == (f"spreset_q{stage} xshift.x{stage}.slave_q "
                                           f"{'0' if high else 'vdd_shift'} preset 0 preset_switch on")
        assert switches[2 * stage - 1] == (f"spreset_qb{stage} xshift.x{stage}.slave_qb "
                                           f"{'vdd_shift' if high else '0'} preset 0 preset_switch on")


def test_preset_puts_the_newest_bit_in_stage_1():
    text = preset(np.array([1, 1, 0]), "q{}", "qb{}", "x{}")
    assert text.splitlines() == [
        ".ic v(q1)=0 v(qb1)={vdd} v(x1.slave_q)={vdd} v(x1.slave_qb)=0",
        ".ic v(q2)={vdd} v(qb2)=0 v(x2.slave_q)=0 v(x2.slave_qb)={vdd}",
        ".ic v(q3)={vdd} v(qb3)=0 v(x3.slave_q)=0 v(x3.slave_qb)={vdd}",
    ]


def test_edge_run_stretches():
    sequence, measured = edge_run()
    assert np.array_equal(sequence, read_bits(CASES / "edge.bits"))
    start = 0
    for name, period, clocks in EDGE_STRETCHES:
        first, stop = measured[name]
        assert start < first < stop == start + clocks
        assert np.array_equal(sequence[start:stop], np.resize(period, clocks))
        # each stretch measures as many rising as falling transitions, away from its start
        moved = [sequence[m] for m in range(first, stop) if sequence[m] != sequence[m - 1]]
        assert len(moved) >= 4 and moved.count(1) == moved.count(0), name
        start = stop


def test_pair_subckt_carries_the_complement():
    bits = np.array([1, 0, 0, 1, 1, 0], dtype=np.uint8)
    text = pair_subckt_text("pair", bits)
    assert ".subckt stream_pair OUT OUTB VSS" in text
    true_part, complement_part = text.split("\nv2 ")
    times, levels = pwl_of(true_part)
    times_b, levels_b = pwl_of("v2 " + complement_part)
    capture = (np.arange(bits.size) + 1) * PERIOD
    assert np.array_equal(np.interp(capture, times, levels), bits * VDD)
    assert np.array_equal(np.interp(capture, times_b, levels_b), (1 - bits) * VDD)
    assert levels_b[0] == VDD and levels[0] == 0.0
    assert np.allclose(np.interp(capture - 0.5 * PERIOD + EDGE / 2, times, levels)
                       + np.interp(capture - 0.5 * PERIOD + EDGE / 2, times_b, levels_b), VDD)


def test_garbled_case_files_fail(tmp_path):
    (tmp_path / "bad.bits").write_text("0\n1\n2\n")
    with pytest.raises(ValueError):
        read_bits(tmp_path / "bad.bits")
    with pytest.raises(ValueError):
        read_bits(tmp_path / "missing.bits")
    with pytest.raises(ValueError):
        subckt_text("bad", [0, 1, 3], seed=0)
    with pytest.raises(ValueError):
        pair_subckt_text("bad", [])
