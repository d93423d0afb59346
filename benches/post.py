"""Figures of the testbenches, from what each ngspice run left in $SIGNOFF_DIR."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from sendal import measure, spicedata  # noqa: E402

PERIOD = 1 / 24.576e6
FULL_SCALE = {0: 1.28, 1: 0.32}


def folder():
    return Path(os.environ["SIGNOFF_DIR"])


def range_b():
    value = os.environ.get("SIGNOFF_RANGE_B", "0")
    return int(round(float(value)))


def log_values(name):
    """Every 'name = number' line of the run's log, in order, with or without the plot's prefix."""
    text = (folder() / "run.log").read_text()
    found = [float(match) for match in re.findall(rf"(?m)^(?:\w+\.)?{name}\s*=\s*(\S+)\s*$", text)]
    if not found:
        raise ValueError(f"run.log holds no value of {name}")
    return np.array(found)


def say(name, value):
    if not np.isfinite(value):
        raise ValueError(f"{name} is not a number")
    print(f"{name} = {value:.6g}")


def levels():
    span = log_values("vone")[-1] - log_values("vzero")[-1]
    say("gain_error_pct", measure.gain_error_pct(0.0, span, FULL_SCALE[range_b()]))
    say("span_v", span)


def steps():
    outputs = log_values("level")
    if outputs.size != 33:
        raise ValueError(f"expected 33 levels, found {outputs.size}")
    say("step_error_pct", measure.step_error_pct(outputs))


def offset():
    # The operating point starts at the idle level. Mismatch offset is static, and the edge
    # terms that settle afterwards with the 330 kHz pole move it by about 10 uV against the
    # row's 10 mV, so the mean of clocks 4 to 16 is enough.
    time, vdiff = spicedata.read_table(folder() / "offset_wave.txt", 2)
    say("offset_mv", measure.offset_mv(time, vdiff, 4 * PERIOD, 16 * PERIOD))


def noise():
    freq, density = spicedata.read_table(folder() / "noise_density.txt", 2)
    say("noise_uv", measure.integrated_noise_uv(freq, density, 20.0, 20e3))


def startup():
    time, vcm, _, half = spicedata.read_table(folder() / "startup_wave.txt", 4)
    enable = 10e-6
    outside = np.flatnonzero(np.abs(vcm - half) > 6e-3)
    if outside.size and outside[-1] == time.size - 1:
        raise ValueError("the output common mode never settled within 6 mV of VREF/2")
    last = time[outside[-1] + 1] if outside.size else time[0]
    say("startup_us", max(last - enable, 0.0) * 1e6)


def probe_run(name, common):
    """Differential or common-mode voltage and current of both probes, as one loop."""
    freq, (outp, outn, currentp, currentn) = spicedata.read_vectors(folder() / name, 4, complex_values=True)
    sign = 1 if common else -1
    return freq, (outp + sign * outn) / 2, (currentp + sign * currentn) / 2


def loop():
    for common, mode in ((0, "dm"), (1, "cm")):
        for ones in (0, 8, 16, 24, 32):
            freq, v1, i1 = probe_run(f"loop_v_{common}_{ones}.txt", common)
            _, v2, i2 = probe_run(f"loop_i_{common}_{ones}.txt", common)
            gain = measure.loop_gain_tian(v1, i1, v2, i2)
            margin, crossover = measure.phase_margin(freq, gain)
            print(f"loop_gain_{mode}_{ones}_db = {measure.gain_db_at(freq, gain, 10.0):.4g}")
            print(f"crossover_{mode}_{ones}_mhz = {crossover / 1e6:.4g}")
            if ones in (0, 16, 32):
                say(f"pm_{mode}_deg", margin)


def power():
    time, supply, _, shift, _, reference = spicedata.read_table(folder() / "power_wave.txt", 6)
    # The register starts from its preset, so two clocks are enough to settle.
    start, stop = 2 * PERIOD, 18 * PERIOD
    core, shift_share, vref_share = (measure.window_mean(time, power, start, stop) for power in (supply, shift, reference))
    say("power_mw", (core + shift_share + vref_share) * 1e3)
    say("shift_mw", shift_share * 1e3)
    say("vref_mw", vref_share * 1e3)


def main():
    benches = {"power": power, "levels": levels, "steps": steps, "offset": offset, "noise": noise,
               "startup": startup, "loop": loop}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        sys.exit(f"usage: post.py {'|'.join(benches)}")
    benches[sys.argv[1]]()


if __name__ == "__main__":
    main()
