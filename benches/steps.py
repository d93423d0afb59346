"""Largest of the 32 element steps from their mean, one mismatch sample: the analog core
through the 33 thermometer patterns as one dc sweep of the level source, in range A."""

import os
import sys
from pathlib import Path

import decks

sys.path.insert(0, str(decks.ROOT / "python"))
from sendal import measure  # noqa: E402

TITLE = "steps: analog core through the 33 thermometer patterns, one mismatch sample"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    nodesets = decks.nodesets(folder, 0)
    decks.run(folder, {"sweep": decks.sweep_deck(TITLE, 0, nodesets, 1, mismatch=True)})
    print(f"step_error_pct = {measure.step_error_pct(decks.sweep_levels(folder, 1)):.6g}")


if __name__ == "__main__":
    sys.exit(main())
