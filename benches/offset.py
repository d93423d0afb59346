"""Untrimmed differential offset of the analog core with the idle pattern 1010, range A,
one mismatch sample: a transient of 16 clocks from the pattern's operating point."""

import os
import sys
from pathlib import Path

import decks

sys.path.insert(0, str(decks.ROOT / "python"))
from sendal import PERIOD, measure, spicedata  # noqa: E402

CLOCKS = 16
# The mismatch offset is static, and the edge terms that settle afterwards with the 330 kHz
# pole move it by about 10 uV against the row's 10 mV, so the mean of clocks 4 to 16 is enough.
WINDOW = (4 * PERIOD, CLOCKS * PERIOD)
# At most 4 ns a step between the taps' edges, where the time points crowd anyway. At tt,
# sample 7, the mean moved by 0.03 uV from 0.5 ns to 2 ns steps, and the ten samples by at
# most 0.05 uV from 2 ns to 4 ns, for 11 % fewer iterations.
STEP = "4n"


def offset_deck(nodesets):
    return f"""offset: analog core with the idle pattern 1010, one mismatch sample
{decks.supplies(0)}.param MC_MM_SWITCH=1

.include {decks.ROOT / 'benches' / 'core.inc'}
.include {decks.ROOT / 'tests' / 'cases' / 'taps_1010.inc'}
{nodesets}
* KLU factors the extracted array's matrix a quarter faster than Sparse.
.option klu

.control
save v(outp) v(outn)
tran {STEP} {(CLOCKS + 0.04) * PERIOD:.6e}
let vdiff = v(outp) - v(outn)
wrdata offset_wave.txt vdiff
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    decks.run(folder, {"offset": offset_deck(decks.nodesets(folder, 0))})
    time, vdiff = spicedata.read_table(folder / "offset_wave.txt", 2)
    print(f"offset_mv = {measure.offset_mv(time, vdiff, *WINDOW):.6g}")


if __name__ == "__main__":
    sys.exit(main())
