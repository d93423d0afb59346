"""Five-level INL of the analog core: all-zeros and all-ones as operating points, and the
clocked patterns 1000, 1100 and 1110, each a transient from its own operating point."""

import os
import re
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
CASES = decks.ROOT / "tests" / "cases"


# At most 4 ns a step between the taps' edges, where the time points crowd anyway: at tt
# the levels moved by at most 0.005 uV against 2 ns steps, for 12 % fewer iterations.
STEP = "4n"


def pattern_sources(name, vdd):
    """alter commands that give the tap sources the pulses of pattern name, as its taps
    file writes them."""
    text = (CASES / f"taps_{name}.inc").read_text()
    found = re.findall(r"(?m)^(vs\w+) \S+ 0 pulse\((.*)\)$", text)
    if len(found) != 2 * TAPS:
        raise ValueError(f"taps_{name}.inc drives {len(found)} tap sources, not {2 * TAPS}")
    return "".join(f"alter @{source}[pulse] = [ {values.replace('{vdd}', repr(vdd))} ]\n"
                   for source, values in found)


def pattern_deck(range_b, nodesets):
    """The three patterns as transients in one ngspice process: the deck holds the first
    pattern's taps file, and alter gives the sources each later pattern's pulses, so the
    netlist is set up once."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    runs = ""
    for index, name in enumerate(PATTERNS):
        runs += f"""{pattern_sources(name, vdd) if index else ""}tran {STEP} {STOP:.6e}
let vdiff = v(outp) - v(outn)
wrdata {name}.txt vdiff
"""
    return f"""inl patterns {" ".join(PATTERNS)}
{decks.supplies(range_b)}
.include {decks.ROOT / 'benches' / 'core.inc'}
.include {CASES / f'taps_{PATTERNS[0]}.inc'}
{nodesets}
* KLU factors the extracted array's matrix a quarter faster than Sparse.
.option klu

.control
save v(outp) v(outn)
{runs}.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    range_b = decks.range_b()
    nodesets = decks.nodesets(folder, range_b)
    static_deck = decks.sweep_deck("inl all-zeros and all-ones", range_b, nodesets, TAPS)
    decks.run(folder, {"static": static_deck, "patterns": pattern_deck(range_b, nodesets)})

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
