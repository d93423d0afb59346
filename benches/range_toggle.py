"""Whole chain with RANGE raised while the output sits at the peak of a -3 dBFS tone: the
control logic mutes stage 1, moves the range switch at mid-scale and resumes. Prints the
largest change of the differential output within 120 ns and where the switch moved."""

import os
import sys
from pathlib import Path

import numpy as np

import decks
import transfer

sys.path.insert(0, str(decks.ROOT / "python"))
from sendal import PERIOD, TAPS, ctrl, measure, modulator, spicedata, streams  # noqa: E402

PEAK = 10 ** (-3 / 20)          # the modulator's input at a -3 dBFS tone's peak
STREAM_SEED = 2465
CLOCKS = 176
TOGGLE_CLOCK = 16               # RANGE rises a quarter period after this clock's edge
WINDOW = 120e-9                 # the unmuted step of the design review's R9 took this long
GRID = 1e-9


def deck(history, bits, nodesets):
    stop = (CLOCKS + 0.5) * PERIOD
    rise = (TOGGLE_CLOCK + 0.25) * PERIOD
    pins = transfer.chain("toggle").replace(
        "vrange range 0 {vdd*range_b}", f"vrange range 0 pwl(0 0 {rise:.6e} 0 {rise + 200e-12:.6e} {{vdd}})")
    if "pwl(0 0" not in pins:
        raise RuntimeError("the whole-chain pins no longer carry a vrange source to replace")
    return f"""range toggle: whole chain at a -3 dBFS peak, RANGE raised after clock {TOGGLE_CLOCK}
{decks.header()}.include {transfer.CIRCUITS / 'sendal_taps_shift.spice'}
.include {transfer.CIRCUITS / 'sendal_taps.spice'}
.include {ctrl.kit_spice()}
.include {transfer.CIRCUITS / 'sendal_taps_ctrl.spice'}
{streams.subckt_text('toggle', bits, STREAM_SEED)}
.option klu
.param range_b=0 period={{1/24.576e6}}

{pins}
{streams.preset_switches(history, "xdut.xshift.x{}")}
{ctrl.preset_switches("xdut.xctrl", 0)}
{nodesets}
.control
save v(outp) v(outn) v(xdut.range_b) v(xdut.d1) v(xdut.bias_en)
tran {transfer.STEP} {stop:.6e}
let vdiff = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
let range_b = v(xdut.range_b)
let stage1 = v(xdut.d1)
wrdata toggle.txt vdiff vcm range_b stage1
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    stream = modulator.modulate(np.full(TAPS + CLOCKS, PEAK), STREAM_SEED)
    history, bits = stream[:TAPS], stream[TAPS:]
    nodesets = decks.nodesets(folder, 0, prefix="xdut.")
    decks.run(folder, {"toggle": deck(history, bits, nodesets)})
    time, vdiff, _, vcm, _, range_b, _, stage1 = spicedata.read_table(folder / "toggle.txt", 8)

    grid = np.arange(time[0], time[-1], GRID)
    y = np.interp(grid, time, vdiff)
    shift = int(round(WINDOW / GRID))
    steps = np.abs(y[shift:] - y[:-shift])
    moved = np.flatnonzero(range_b > vdd / 2)
    if moved.size == 0:
        raise RuntimeError("the range switch never moved")
    switch_time = time[moved[0]]
    near = (grid > switch_time - WINDOW) & (grid < switch_time + WINDOW)
    before = measure.window_mean(time, vdiff, 4 * PERIOD, TOGGLE_CLOCK * PERIOD)
    after = measure.window_mean(time, vdiff, (CLOCKS - 12) * PERIOD, CLOCKS * PERIOD)
    print(f"level_before_v = {before:.5g}")
    print(f"level_after_v = {after:.5g}")
    print(f"switch_clock = {switch_time / PERIOD:.2f}")
    print(f"output_at_switch_v = {np.interp(switch_time, time, vdiff):.5g}")
    print(f"step_at_switch_v = {np.ptp(y[near]):.5g}")
    print(f"peak_step_120ns_v = {np.max(steps):.5g}")
    print(f"peak_step_120ns_at_clock = {grid[np.argmax(steps)] / PERIOD:.2f}")
    print(f"common_mode_range_mv = {1e3 * np.ptp(vcm[time > 2 * PERIOD]):.4g}")


if __name__ == "__main__":
    sys.exit(main())
