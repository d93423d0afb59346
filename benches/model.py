"""SNDR and out-of-band rejection of the real-number model at one corner, with every
parameter taken from runs of the transistors that this bench makes itself."""

import math
import os
import sys
from pathlib import Path

import numpy as np

import decks
import one_tap
import parameters
import transfer

sys.path.insert(0, str(decks.ROOT / "python"))
from sendal import CLOCK_HZ, FULL_SCALE, TAPS, measure, model, modulator  # noqa: E402

EDGE_SEEDS = range(1, 33)
NOISE_SEED = 1

# A coherent -3 dBFS tone near 1 kHz on a prime bin of the record
RECORD = 2 ** 20
SETTLE = 4096
TONE_BIN = 43
TONE_HZ = TONE_BIN * CLOCK_HZ / RECORD
TONE_DBFS = -3.0
STREAM_SEED = 2464
BAND_HZ = 20e3

# The HD3 check counts a transistor harmonic as resolved when it lies this far above the
# floor that the repeat 20 dB lower shows.
HD3_MARGIN_DB = 20.0
HD3_MATCH_DB = 2.0
SINE_SETTLE_CLOCKS = 2048


def say(name, value, digits=6):
    if not np.isfinite(value):
        raise ValueError(f"{name} is not a number")
    print(f"{name} = {value:.{digits}g}")


# EDGE RUNS

def edge_delta(folder):
    """Delta over the mismatch samples by the prediction bound of the 32-tap mean, in
    seconds, and the common delay of the element currents. Every sample's figures go to
    edge_samples.csv in folder."""
    tap_file = one_tap.write_tap(folder, transfer.EDGE_TAP)
    nominal = transfer.edge_skew(folder, tap_file, "edge_nominal")
    runs = {seed: transfer.edge_skew(folder, tap_file, f"edge_sample_{seed}", seed) for seed in EDGE_SEEDS}
    lines = ["seed,delta_ps,delay_ps,edge_bit_errors"]
    lines += [f"{seed},{run['delta_ps']:.6g},{run['delay_ps']:.6g},{run['edge_bit_errors']}" for seed, run in runs.items()]
    (folder / "edge_samples.csv").write_text("\n".join(lines) + "\n")

    spread = measure.skew_statistics([run["delta_ps"] for run in runs.values()])
    say("edge_nominal_ps", nominal["delta_ps"], 4)
    say("edge_samples", len(runs))
    say("edge_mean_ps", spread["mean"], 4)
    say("edge_mean_se_ps", spread["mean_se"], 4)
    say("edge_sigma_ps", spread["sigma"], 4)
    say("edge_kurtosis", spread["kurtosis"], 4)
    delta = spread["delta"]
    say("delta_ps", delta, 4)

    errors = {seed: run["edge_bit_errors"] for seed, run in runs.items() if run["edge_bit_errors"]}
    if nominal["edge_bit_errors"] or errors:
        raise RuntimeError(f"the edge run's flops lost bits: nominal {nominal['edge_bit_errors']}, samples {errors}")
    return 1e-12 * delta, 1e-12 * nominal["delay_ps"]


# PARAMETERS

def show_parameters(core, params):
    response = core["range_a"]
    static = parameters.static_fit(core["levels"], response["r_dc"])
    say("a0_db", 20 * math.log10(response["a0"]), 4)
    say("gbw_mhz", 1e-6 * response["gbw_hz"], 4)
    say("feedback_pole_khz", 1e-3 * response["pole_hz"], 4)
    say("static_cubic_uv", 1e6 * static["c3"] * (FULL_SCALE[0] / 2) ** 3, 4)
    say("output_stage_k3", params["K3"], 4)
    say("output_stage_k5", params["K5"], 4)
    say("output_stage_kt2", params["KT2"], 4)
    say("output_stage_kt4", params["KT4"], 4)


# HD3 CHECK

def idle(clocks):
    """The idle pattern as bits and the history before them, oldest first."""
    return np.resize(np.array([0, 1], dtype=np.uint8), clocks), np.resize(np.array([0, 1], dtype=np.uint8), TAPS)


def model_hd3(folder, params, amplitude):
    """HD3 in dBc of the model driven like the unclocked core, at amplitude amperes of
    differential test current, over the last sine period."""
    clocks = SINE_SETTLE_CLOCKS + parameters.SINE_CLOCKS
    quiet = dict(params, NOISE_WHITE=0.0, DELTA_S=0.0)
    n = np.arange(clocks)
    currents = amplitude * np.sin(2 * np.pi * n / parameters.SINE_CLOCKS)
    bits, history = idle(clocks)
    # A few thousand clocks: Icarus compiles in a second where Verilator takes twenty.
    _, mean = model.run(folder / "model_sine", quiet, bits, history, currents=currents, tool="icarus")
    return measure.hd3_dbc(mean[-parameters.SINE_CLOCKS:], 1)


def hd3_check(folder, params):
    full = parameters.sine_record(folder, "sine_full")
    low = parameters.sine_record(folder, "sine_low")
    transistor = measure.hd3_dbc(full, 1)
    floor, drop = measure.hd3_floor_dbc(transistor, measure.hd3_dbc(low, 1), -parameters.SINE_LOW_DB)
    # Model amplitude: the transistors' fundamental through the model's own transimpedance
    fundamental = 2 * abs(np.fft.rfft(full)[1]) / full.size
    amplitude = fundamental / model.dc_transfer(params, 0)
    hd3_full = model_hd3(folder, params, amplitude)
    hd3_low = model_hd3(folder, params, amplitude * 10 ** (parameters.SINE_LOW_DB / 20))
    say("hd3_transistor_dbc", transistor, 4)
    say("hd3_model_dbc", hd3_full, 4)
    say("hd3_transistor_drop_db", drop, 4)
    say("hd3_model_drop_db", hd3_full - hd3_low, 4)
    say("hd3_floor_dbc", floor, 4)
    # Where the transistors' harmonic stands clear of the floor the model must match it;
    # otherwise both must stay under the floor.
    if transistor > floor + HD3_MARGIN_DB:
        say("hd3_error_db", hd3_full - transistor, 4)
        return abs(hd3_full - transistor) <= HD3_MATCH_DB
    return hd3_full <= floor + HD3_MARGIN_DB


# SNDR

def tone_stream():
    n = np.arange(SETTLE + TAPS + RECORD)
    x = 10 ** (TONE_DBFS / 20) * np.sin(2 * np.pi * TONE_BIN * n / RECORD)
    bits = modulator.modulate(x, STREAM_SEED)
    return bits[TAPS:], bits[:TAPS]


def spectrum_figures(folder, params, bits, history, name, range_b=0):
    _, mean = model.run(folder / "model_stream", params, bits, history, range_b=range_b)
    record = mean[-RECORD:]
    np.save(folder / f"{name}.npy", record.astype(np.float32))
    sndr, lower = measure.sndr_band(record, CLOCK_HZ, TONE_HZ, BAND_HZ)
    oob = measure.oob_rejection_db(record, bits[-RECORD:], FULL_SCALE[range_b], CLOCK_HZ)
    return sndr, lower, oob


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    nodesets = decks.nodesets(folder, 0)
    delta_s, delay_s = edge_delta(folder)

    amplitude = FULL_SCALE[0] / 2 / (2 * parameters.FEEDBACK_OHMS[0])
    decks.run(folder, {
        "core": parameters.core_deck(0, nodesets),
        "noise": parameters.noise_deck(0, nodesets),
        "sine": parameters.sine_deck(0, nodesets, amplitude),
    })
    core = parameters.core_fit(folder)
    noise = parameters.noise_fit(folder)
    say("noise_uv", measure.integrated_noise_uv(noise["freq"], noise["density"], 20.0, BAND_HZ), 4)
    params = parameters.model_parameters(core, delta_s, delay_s, noise, NOISE_SEED)
    show_parameters(core, params)
    model.write_params(folder / "sendal_taps_params.svh", params)
    matched = hd3_check(folder, params)

    bits, history = tone_stream()
    sndr, lower, oob = spectrum_figures(folder, params, bits, history, "model_tone")
    linear, _, _ = spectrum_figures(folder, dict(params, K3=0.0, K5=0.0), bits, history, "model_linear")
    _, _, oob_b = spectrum_figures(folder, params, bits, history, "model_range_b", range_b=1)
    say("sndr_db", sndr, 5)
    say("sndr_linear_db", linear, 5)
    say("band_low_hz", lower, 5)
    say("oob_rejection_db", oob, 4)
    say("oob_rejection_b_db", oob_b, 4)
    say("model_cpu_s", model.cpu_seconds(folder / "model_sine") + model.cpu_seconds(folder / "model_stream"), 4)

    # The figures above are printed first, so that a miss can be read beside them.
    if not matched:
        raise RuntimeError("the model's HD3 does not reproduce the transistors' within "
                           f"{HD3_MATCH_DB:g} dB; its SNDR cannot stand")


if __name__ == "__main__":
    sys.exit(main())
