"""Figures of the testbenches, from what each ngspice run left in $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from sendal import PERIOD, measure, spicedata  # noqa: E402

import decks  # noqa: E402


def folder():
    return Path(os.environ["SIGNOFF_DIR"])


def say(name, value):
    if not np.isfinite(value):
        raise ValueError(f"{name} is not a number")
    print(f"{name} = {value:.6g}")


def elements():
    say("step_error_pct", measure.step_error_pct(decks.sweep_levels(folder(), 1)))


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


def power():
    time, supply, _, shift, _, reference, _, bias_en = spicedata.read_table(folder() / "power_wave.txt", 8)
    # With the bias off the core draws almost nothing and would pass falsely.
    if np.min(bias_en) < 0.5 * float(os.environ["SIGNOFF_VDD"]):
        raise ValueError("the control logic's bias enable fell during the power run")
    # The register starts from its preset, so two clocks are enough to settle.
    start, stop = 2 * PERIOD, 18 * PERIOD
    core, shift_share, vref_share = (measure.window_mean(time, power, start, stop) for power in (supply, shift, reference))
    say("power_mw", (core + shift_share + vref_share) * 1e3)
    say("shift_mw", shift_share * 1e3)
    say("vref_mw", vref_share * 1e3)


def main():
    benches = {"power": power, "elements": elements, "noise": noise, "startup": startup}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        sys.exit(f"usage: post.py {'|'.join(benches)}")
    benches[sys.argv[1]]()


if __name__ == "__main__":
    main()
