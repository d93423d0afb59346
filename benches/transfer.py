"""Whole chain at one corner: five short runs, each starting with the shift register preset
to the 32 bits before it, so that it begins settled. Three modulator streams at DC give the
gain against the ideal FIR and pole, and 1010 against 1100 shows the data-direction skew."""

import os
import sys
from pathlib import Path

import numpy as np

import decks

sys.path.insert(0, str(decks.ROOT / "python"))
from sendal import PERIOD, TAPS, measure, spicedata, streams  # noqa: E402

CASES = decks.ROOT / "tests" / "cases"
CIRCUITS = decks.ROOT / "circuits"
CLOCKS = streams.CHAIN_CLOCKS
STOP = (CLOCKS + 0.5) * PERIOD
LEVEL_WINDOW = (8 * PERIOD, CLOCKS * PERIOD)
PATTERN_WINDOW = (16 * PERIOD, CLOCKS * PERIOD)
FULL_SCALE = {0: 1.28, 1: 0.32}
POLE_HZ = {0: 331e3, 1: 1.33e6}


def preset(history):
    """Initial conditions that put history[-k] in stage k, on both halves of each flop."""
    lines = []
    for stage in range(1, TAPS + 1):
        high = history[-stage] == 1
        q, qb = ("{vdd}", "0") if high else ("0", "{vdd}")
        lines.append(f".ic v(xdut.q{stage})={q} v(xdut.qb{stage})={qb} "
                     f"v(xdut.xshift.x{stage}.slave_q)={qb} v(xdut.xshift.x{stage}.slave_qb)={q}")
    return "\n".join(lines)


def chain(stream):
    """Supplies, clock, stream and the top level with its rated load, for the stream named."""
    return f"""* SUPPLIES AND PINS
vdd vdd 0 {{vdd}}
vref vref_src 0 {{vref}}
rvref vref_src vref 1
ibias vdd ibias {{ibias}}
rbias vdd ibias 10meg
ven en 0 {{vdd}}
vrange range 0 {{vdd*range_b}}

* CLOCK AND STREAM
* CLK rises at (n+1)T, DIN moves on the falling edge between
vclk clk_src 0 pulse(0 {{vdd}} {{period-100p}} 200p 200p {{period/2-200p}} {{period}})
rclk clk_src clk 50
xstream din_src 0 stream_{stream}
rdin din_src din 50

* DEVICE UNDER TEST AND LOAD
xdut vdd 0 vref ibias din clk en range outp outn sendal_taps
rloadp outp 0 10k
cloadp outp 0 20p
rloadn outn 0 10k
cloadn outn 0 20p
"""


def deck(name, history, range_b):
    return f"""transfer {name}
{decks.header()}.include {CIRCUITS / 'sendal_taps_shift.spice'}
.include {CIRCUITS / 'sendal_taps.spice'}
.include {CASES / f'chain_{name}.spice'}
.option klu
.param range_b={range_b} period={{1/24.576e6}}

{chain(name)}
{preset(history)}

.control
save v(outp) v(outn) v(xdut.q32)
tran 1n {STOP:.6e}
let vdiff = v(outp) - v(outn)
let q32 = v(xdut.q32)
wrdata {name}.txt vdiff q32
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    range_b = int(round(float(os.environ.get("SIGNOFF_RANGE_B", "0"))))
    runs = streams.chain_runs()
    decks.run(folder, {name: deck(name, history, range_b) for name, _, history, _ in runs})

    measured, ideal, errors, means = [], [], 0, {}
    for name, _, history, bits in runs:
        time, vdiff, _, q32 = spicedata.read_table(folder / f"{name}.txt", 4)
        sampled = measure.sample_levels(time, q32, float(os.environ["SIGNOFF_VDD"]) / 2, CLOCKS)
        errors += measure.bit_errors(sampled, np.concatenate((history, bits)), 0)
        if name in streams.CHAIN_LEVELS:
            reference = measure.ideal_output(bits, FULL_SCALE[range_b], POLE_HZ[range_b], time, history)
            measured.append(measure.window_mean(time, vdiff, *LEVEL_WINDOW))
            ideal.append(measure.window_mean(time, reference, *LEVEL_WINDOW))
            print(f"level_{name}_v = {measured[-1]:.6f}")
        else:
            means[name] = measure.window_mean(time, vdiff, *PATTERN_WINDOW)

    print(f"gain_error_pct = {measure.level_gain_error_pct(measured, ideal):.5g}")
    print(f"bit_errors = {errors}")
    print(f"pattern_diff_uv = {1e6 * (means['pattern_1010'] - means['pattern_1100']):.4g}")


if __name__ == "__main__":
    sys.exit(main())
