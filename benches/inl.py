"""Five-level INL of the analog core: static all-zeros and all-ones, and the clocked
patterns 1000, 1100 and 1110, each a transient from its own operating point."""

import os
import sys
from pathlib import Path

import numpy as np

import decks

sys.path.insert(0, str(decks.ROOT / "python"))
from sendal import measure, spicedata  # noqa: E402

PERIOD = 1 / 24.576e6
STOP = 1.6e-6
WINDOW_CLOCKS = 24
DRIVES = [("zeros", "taps_static.inc", 0), ("1000", "taps_1000.inc", None), ("1100", "taps_1100.inc", None),
          ("1110", "taps_1110.inc", None), ("ones", "taps_static.inc", 32)]


def deck(name, drive, ones, range_b):
    return f"""inl {name}
{decks.header()}.param range_b={range_b} ones={ones if ones is not None else 0}

* SUPPLIES AND PINS
vdd vdd 0 {{vdd}}
vref vref_src 0 {{vref}}
ven en 0 {{vdd}}
vrange range 0 {{vdd*range_b}}

.include {decks.ROOT / 'benches' / 'core.inc'}
.include {decks.ROOT / 'tests' / 'cases' / drive}

.control
save v(outp) v(outn)
tran 1n {STOP}
let vdiff = v(outp) - v(outn)
wrdata {name}.txt vdiff
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    range_b = int(round(float(os.environ["SIGNOFF_RANGE_B"])))
    decks.run(folder, {name: deck(name, drive, ones, range_b) for name, drive, ones in DRIVES})
    outputs = []
    for name, _, _ in DRIVES:
        time, vdiff = spicedata.read_table(folder / f"{name}.txt", 2)
        outputs.append(measure.window_mean(time, vdiff, STOP - WINDOW_CLOCKS * PERIOD, STOP))
    for (name, _, _), value in zip(DRIVES, outputs):
        print(f"level_{name}_v = {value:.8f}")
    print(f"inl_pct = {measure.inl_pct(np.array(outputs)):.6g}")


if __name__ == "__main__":
    sys.exit(main())
