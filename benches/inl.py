"""Five-level INL of the analog core: all-zeros and all-ones as operating points, and the
clocked patterns 1000, 1100 and 1110, each a transient from its own operating point."""

import os
import sys
from pathlib import Path

import numpy as np

import decks

sys.path.insert(0, str(decks.ROOT / "python"))
from sendal import PERIOD, TAPS, measure, spicedata  # noqa: E402

# Every pattern's period divides 32, so each transient starts at its level. The edge
# terms then settle with the 330 kHz pole, by tens of microvolts with the extracted
# array, so the window stays at the last 24 clocks of 1.6 us.
STOP = 1.6e-6
WINDOW = (STOP - 24 * PERIOD, STOP)
PATTERNS = ["1000", "1100", "1110"]


# At most 2 ns a step between the taps' edges; the offset bench's mean moved by 0.03 uV
# against 0.5 ns steps.
STEP = "2n"


def pattern_deck(name, range_b, nodesets):
    return f"""inl {name}
{decks.supplies(range_b)}
.include {decks.ROOT / 'benches' / 'core.inc'}
.include {decks.ROOT / 'tests' / 'cases' / f'taps_{name}.inc'}
{nodesets}
.control
save v(outp) v(outn)
tran {STEP} {STOP:.6e}
let vdiff = v(outp) - v(outn)
wrdata {name}.txt vdiff
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    range_b = decks.range_b()
    nodesets = decks.nodesets(folder, range_b)
    static_deck = decks.sweep_deck("inl all-zeros and all-ones", range_b, nodesets, TAPS)
    decks.run(folder, {"static": static_deck} | {name: pattern_deck(name, range_b, nodesets) for name in PATTERNS})

    static = decks.sweep_levels(folder, TAPS)
    outputs = {"zeros": static[0]}
    for name in PATTERNS:
        time, vdiff = spicedata.read_table(folder / f"{name}.txt", 2)
        outputs[name] = measure.window_mean(time, vdiff, *WINDOW)
    outputs["ones"] = static[1]
    for name, value in outputs.items():
        print(f"level_{name}_v = {value:.8f}")
    print(f"inl_pct = {measure.inl_pct(np.array(list(outputs.values()))):.6g}")


if __name__ == "__main__":
    sys.exit(main())
