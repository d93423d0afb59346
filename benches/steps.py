"""Largest of the 32 element steps from their mean, one mismatch sample: the analog core
through the 33 thermometer patterns as one dc sweep of the level source, in range A."""

import os
import sys
from pathlib import Path

import numpy as np

import decks

sys.path.insert(0, str(decks.ROOT / "python"))
from sendal import TAPS, measure, spicedata  # noqa: E402


def sweep_deck(nodesets):
    return f"""steps: analog core through the 33 thermometer patterns, one mismatch sample
{decks.supplies(0)}.param MC_MM_SWITCH=1

.include {decks.ROOT / 'benches' / 'core.inc'}
.include {decks.ROOT / 'tests' / 'cases' / 'taps_swept.inc'}
{nodesets}
* KLU takes the extracted array's operating points about a third faster than Sparse.
.option klu

.control
save v(outp) v(outn)
dc vlevel 0 {TAPS} 1
let level = v(outp) - v(outn)
wrdata levels.txt level
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    nodesets = decks.nodesets(folder, 0)
    decks.run(folder, {"sweep": sweep_deck(nodesets)})
    ones, outputs = spicedata.read_table(folder / "levels.txt", 2)
    if not np.array_equal(ones, np.arange(TAPS + 1)):
        raise ValueError(f"expected the levels 0 to {TAPS}, found {ones}")
    print(f"step_error_pct = {measure.step_error_pct(outputs):.6g}")


if __name__ == "__main__":
    sys.exit(main())
