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


def supplies(range_b, ones=0):
    return f"""{decks.header()}.param range_b={range_b} ones={ones}

* SUPPLIES AND PINS
vdd vdd 0 {{vdd}}
vref vref_src 0 {{vref}}
ven en 0 {{vdd}}
vrange range 0 {{vdd*range_b}}

.include {decks.ROOT / 'benches' / 'core.inc'}
"""


def static_deck(range_b):
    taps = " ".join(str(tap) for tap in range(1, TAPS + 1))
    return f"""inl all-zeros and all-ones
{supplies(range_b)}.include {decks.ROOT / 'tests' / 'cases' / 'taps_static.inc'}

.control
op
let vzero = v(outp) - v(outn)
print vzero
foreach tap {taps}
  alter rh$tap = 1k
  alter rl$tap = 1e12
  alter rhb$tap = 1e12
  alter rlb$tap = 1k
end
op
let vone = v(outp) - v(outn)
print vone
.endc
.end
"""


def pattern_deck(name, range_b):
    return f"""inl {name}
{supplies(range_b)}.include {decks.ROOT / 'tests' / 'cases' / f'taps_{name}.inc'}

.control
save v(outp) v(outn)
tran 1n {STOP:.6e}
let vdiff = v(outp) - v(outn)
wrdata {name}.txt vdiff
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    range_b = int(round(float(os.environ["SIGNOFF_RANGE_B"])))
    decks.run(folder, {"static": static_deck(range_b)} | {name: pattern_deck(name, range_b) for name in PATTERNS})

    static = (folder / "static.log").read_text()
    outputs = {"zeros": spicedata.printed_value(static, "vzero")}
    for name in PATTERNS:
        time, vdiff = spicedata.read_table(folder / f"{name}.txt", 2)
        outputs[name] = measure.window_mean(time, vdiff, *WINDOW)
    outputs["ones"] = spicedata.printed_value(static, "vone")
    for name, value in outputs.items():
        print(f"level_{name}_v = {value:.8f}")
    print(f"inl_pct = {measure.inl_pct(np.array(list(outputs.values()))):.6g}")


if __name__ == "__main__":
    sys.exit(main())
