"""All-zeros to all-ones output of the analog core against its full scale, in the row's
range: one dc sweep of the level source over its two ends."""

import os
import sys
from pathlib import Path

import numpy as np

import decks

sys.path.insert(0, str(decks.ROOT / "python"))
from sendal import FULL_SCALE, TAPS, measure, spicedata  # noqa: E402



def levels_deck(range_b, nodesets):
    return f"""levels: analog core at all-zeros and all-ones
{decks.supplies(range_b)}
.include {decks.ROOT / 'benches' / 'core.inc'}
.include {decks.ROOT / 'tests' / 'cases' / 'taps_swept.inc'}
{nodesets}
.control
save v(outp) v(outn)
dc vlevel 0 {TAPS} {TAPS}
let level = v(outp) - v(outn)
wrdata levels.txt level
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    range_b = int(round(float(os.environ["SIGNOFF_RANGE_B"])))
    decks.run(folder, {"levels": levels_deck(range_b, decks.nodesets(folder, range_b))})
    ones, outputs = spicedata.read_table(folder / "levels.txt", 2)
    if not np.array_equal(ones, [0, TAPS]):
        raise ValueError(f"expected the levels 0 and {TAPS}, found {ones}")
    span = outputs[1] - outputs[0]
    print(f"gain_error_pct = {measure.gain_error_pct(0.0, span, FULL_SCALE[range_b]):.6g}")
    print(f"span_v = {span:.6g}")


if __name__ == "__main__":
    sys.exit(main())
