"""Differential and common-mode loops of the analog core, broken at the OTA outputs by
Tian's method, at the levels 0, 16 and 32 of the array, in the row's range."""

import math
import os
import sys
from pathlib import Path

import decks

sys.path.insert(0, str(decks.ROOT / "python"))
from sendal import measure, spicedata  # noqa: E402

LEVELS = (0, 16, 32)


def loop_deck(range_b, nodesets):
    levels = " ".join(str(level) for level in LEVELS)
    return f"""loop: analog core, differential and common-mode loops broken at the OTA outputs by Tian's method
{decks.supplies(range_b)}
.include {decks.ROOT / 'benches' / 'core.inc'}
.include {decks.ROOT / 'tests' / 'cases' / 'taps_swept.inc'}
{nodesets}
.control
save v(outp) v(outn) i(vprbp) i(vprbn)
foreach ones {levels}
  alter vlevel = $ones
  foreach common 0 1
    if $common eq 0
      alter @vprbn[acphase] = 180
      alter @iinjn[acphase] = 180
    else
      alter @vprbn[acphase] = 0
      alter @iinjn[acphase] = 0
    end
    alter @vprbp[acmag] = 1
    alter @vprbn[acmag] = 1
    alter @iinjp[acmag] = 0
    alter @iinjn[acmag] = 0
    ac dec 20 10 1g
    wrdata loop_v_{{$common}}_{{$ones}}.txt v(outp) v(outn) i(vprbp) i(vprbn)
    alter @vprbp[acmag] = 0
    alter @vprbn[acmag] = 0
    alter @iinjp[acmag] = 1
    alter @iinjn[acmag] = 1
    ac dec 20 10 1g
    wrdata loop_i_{{$common}}_{{$ones}}.txt v(outp) v(outn) i(vprbp) i(vprbn)
    destroy all
  end
end
* Output-stage currents at the last level, all ones
op
let out_high_p_ua = 1e6 * abs(@m.xota.xout_p_p.msky130_fd_pr__pfet_01v8_lvt[id])
let out_high_n_ua = 1e6 * abs(@m.xota.xout_n_p.msky130_fd_pr__nfet_01v8[id])
let out_low_p_ua = 1e6 * abs(@m.xota.xout_p_n.msky130_fd_pr__pfet_01v8_lvt[id])
let out_low_n_ua = 1e6 * abs(@m.xota.xout_n_n.msky130_fd_pr__nfet_01v8[id])
print out_high_p_ua out_high_n_ua out_low_p_ua out_low_n_ua
.endc
.end
"""


def probe_run(path, common):
    """Differential or common-mode voltage and current of both probes, as one loop."""
    freq, (outp, outn, currentp, currentn) = spicedata.read_vectors(path, 4, complex_values=True)
    sign = 1 if common else -1
    return freq, (outp + sign * outn) / 2, (currentp + sign * currentn) / 2


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    range_b = decks.range_b()
    decks.run(folder, {"loop": loop_deck(range_b, decks.nodesets(folder, range_b))})
    for common, mode in ((0, "dm"), (1, "cm")):
        for ones in LEVELS:
            freq, v1, i1 = probe_run(folder / f"loop_v_{common}_{ones}.txt", common)
            _, v2, i2 = probe_run(folder / f"loop_i_{common}_{ones}.txt", common)
            gain = measure.loop_gain_tian(v1, i1, v2, i2)
            margin, crossover = measure.phase_margin(freq, gain)
            if not math.isfinite(margin):
                raise ValueError(f"no phase margin for the {mode} loop at level {ones}")
            print(f"loop_gain_{mode}_{ones}_db = {measure.gain_db_at(freq, gain, 10.0):.4g}")
            print(f"crossover_{mode}_{ones}_mhz = {crossover / 1e6:.4g}")
            print(f"pm_{mode}_deg = {margin:.6g}")


if __name__ == "__main__":
    sys.exit(main())
