"""All-zeros to all-ones output of the analog core against its full scale, in the row's
range: one dc sweep of the level source over its two ends."""

import os
import sys
from pathlib import Path

import decks

sys.path.insert(0, str(decks.ROOT / "python"))
from sendal import FULL_SCALE, TAPS, measure  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    range_b = decks.range_b()
    nodesets = decks.nodesets(folder, range_b)
    title = "levels: analog core at all-zeros and all-ones"
    decks.run(folder, {"levels": decks.sweep_deck(title, range_b, nodesets, TAPS)})
    zeros, ones = decks.sweep_levels(folder, TAPS)
    span = ones - zeros
    print(f"gain_error_pct = {measure.gain_error_pct(0.0, span, FULL_SCALE[range_b]):.6g}")
    print(f"span_v = {span:.6g}")


if __name__ == "__main__":
    sys.exit(main())
