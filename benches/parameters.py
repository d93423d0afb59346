"""Parameter runs of the real-number model on the analog core, and the fits that turn
them into the model's parameters."""

import math
import os

import numpy as np

import decks

from sendal import CLOCK_HZ, PERIOD, TAPS, spicedata

VREF_NOMINAL = 1.2
ELEMENT_OHMS = 480e3
I_UNIT = VREF_NOMINAL / ELEMENT_OHMS
INPUT_OHMS = ELEMENT_OHMS / TAPS
FEEDBACK_OHMS = {0: 8e3, 1: 2e3}
HALF = TAPS // 2

# The static curve's cubic lies near a microvolt at full scale, so its operating points
# are solved to 1e-8 of each node rather than signoff's 1e-4.
STATIC_RELTOL = "1e-8"
STATIC_VNTOL = "1e-10"


# CORE
# The levels 0 to 32, then the frequency response at mid-scale to a differential current
# into the summing nodes: y / i gives the feedback's resistance and pole, and y / v_s the
# amplifier's own gain inside the loop.

# The output stage's two gates each carry an equal Miller capacitor to their output, so
# their mean is the node whose charge the first stage integrates.
MILLER_GATES = ("pgate_p", "pgate_n", "ngate_p", "ngate_n")
MILLER_NODE = "v(xota.pgate_p) - v(xota.pgate_n) + v(xota.ngate_p) - v(xota.ngate_n)"


# The Miller node's delay against the output at these levels, from its quadrature part in
# the band where the first stage integrates
MEMORY_LEVELS = tuple(range(0, TAPS + 1, 4))


def core_deck(range_b, nodesets):
    return f"""model parameters: analog core at every level and its response at mid-scale
{decks.supplies(range_b)}
.include {decks.ROOT / 'benches' / 'core.inc'}
.include {decks.ROOT / 'tests' / 'cases' / 'taps_swept.inc'}
itestp sump 0 dc 0 ac 0
itestn sumn 0 dc 0 ac 0
{nodesets}
.option klu

.control
option reltol={STATIC_RELTOL} vntol={STATIC_VNTOL}
save v(outp) v(outn) v(sump) v(sumn) {" ".join(f"v(xota.{gate})" for gate in MILLER_GATES)}
dc vlevel 0 {TAPS} 1
let level = v(outp) - v(outn)
let miller = ({MILLER_NODE}) / 2
wrdata levels.txt level
wrdata miller.txt miller

alter vlevel = {HALF}
alter @itestp[acmag] = 1
alter @itestn[acmag] = 1
alter @itestn[acphase] = 180
ac dec 10 10 100meg
let y = v(outp) - v(outn)
let vs = v(sump) - v(sumn)
wrdata response_a.txt y vs

foreach ones {" ".join(str(level) for level in MEMORY_LEVELS)}
  alter vlevel = $ones
  ac lin 5 20k 60k
  let y = v(outp) - v(outn)
  let miller = ({MILLER_NODE}) / 2
  let vs = v(sump) - v(sumn)
  wrdata memory_{{$ones}}.txt y miller vs
end

alter vlevel = {HALF}
alter vrange = {float(os.environ["SIGNOFF_VDD"]):.6g}
ac dec 10 10 100meg
let y = v(outp) - v(outn)
let vs = v(sump) - v(sumn)
wrdata response_b.txt y vs
.endc
.end
"""


def response_fit(folder, name):
    """The feedback's DC resistance and -3 dB pole, and the amplifier's DC gain and
    gain-bandwidth, from one ac response of the core deck."""
    freq, (y, vs) = spicedata.read_vectors(folder / f"{name}.txt", 2, complex_values=True)
    freq = np.real(freq)
    # The test current flows out of sump and into sumn, a differential current of -2 A.
    transimpedance = -y / 2.0
    gain = np.abs(y / vs)
    low = freq <= 20.0
    if not np.any(low) or freq[-1] < 1e6:
        raise ValueError(f"{name} does not span 20 Hz to 1 MHz")
    r_dc = float(np.mean(np.real(transimpedance[low])))
    if r_dc <= 0.0:
        raise ValueError(f"{name}: transimpedance {r_dc:g} Ohm has the wrong sign")
    magnitude = np.abs(transimpedance) / r_dc
    below = np.flatnonzero(magnitude < 1 / math.sqrt(2))
    if below.size == 0 or below[0] == 0:
        raise ValueError(f"{name}: the transimpedance never falls 3 dB")
    k = below[0]
    pole = float(np.exp(np.interp(1 / math.sqrt(2), [magnitude[k], magnitude[k - 1]],
                                  [np.log(freq[k]), np.log(freq[k - 1])])))
    # Gain-bandwidth over a decade well above the amplifier's pole and below the second
    band = (freq >= 20e3) & (freq <= 200e3)
    return {"r_dc": r_dc, "pole_hz": pole, "a0": float(np.mean(gain[low])),
            "gbw_hz": float(np.median(gain[band] * freq[band]))}


def core_fit(folder):
    """Levels, Miller node and both ranges' responses from the core deck in folder."""
    levels = decks.sweep_levels(folder, 1)
    ones, miller = spicedata.read_table(folder / "miller.txt", 2)
    if ones.size != levels.size:
        raise ValueError("miller.txt and levels.txt differ in length")
    delays, bandwidths = [], []
    for ones in MEMORY_LEVELS:
        freq, (y, w, vs) = spicedata.read_vectors(folder / f"memory_{ones}.txt", 3, complex_values=True)
        freq = np.real(freq)
        delays.append(float(np.mean(np.imag(w / y) / (2 * np.pi * freq))))
        # The integrated charge is y - w: the output stage's own slope at each level is the
        # static curve's, which output_stage_fit already holds.
        bandwidths.append(float(np.mean(np.abs((y - w) / vs) * freq)))
    return {"levels": levels, "miller": miller, "memory_levels": levels[list(MEMORY_LEVELS)],
            "miller_delay": np.array(delays), "gbw_by_level": np.array(bandwidths),
            "range_a": response_fit(folder, "response_a"), "range_b": response_fit(folder, "response_b")}


def static_fit(levels, r_dc):
    """Odd curve and tap weights from the 33 static levels.

    A smooth odd polynomial in the ideal level takes the amplifier's curve. The steps of
    what is left give each tap's weight, and the all-zeros level the split between the
    bit's two states, which the differential output alone cannot tell apart per tap.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.size != TAPS + 1 or not np.all(np.isfinite(levels)):
        raise ValueError(f"expected {TAPS + 1} finite levels")
    x = (np.arange(TAPS + 1) - HALF) / HALF
    basis = np.vstack([x ** p for p in range(6)]).T
    coefficients, *_ = np.linalg.lstsq(basis, levels, rcond=None)
    linear = coefficients[1] * x
    c3 = coefficients[3] / coefficients[1] ** 3
    c5 = coefficients[5] / coefficients[1] ** 5
    straight = levels - c3 * linear ** 3 - c5 * linear ** 5
    steps = np.diff(straight) / (r_dc * I_UNIT)
    zeros = straight[0] / (r_dc * I_UNIT)
    # zeros = -sum(W_P): split every tap's step evenly, then move the common part
    shift = (-zeros - 0.5 * np.sum(steps)) / TAPS
    weight_p = 0.5 * steps + shift
    weight_n = 0.5 * steps - shift
    residual = levels - basis @ coefficients
    return {"c3": float(c3), "c5": float(c5), "w_n": weight_n, "w_p": weight_p,
            "inl_residual_v": float(np.max(np.abs(residual)))}


def output_stage_fit(levels, miller):
    """The output stage's odd curve y = u + K3 u^3 + K5 u^5 from the static Miller node.

    Above the amplifier's pole the Miller capacitors carry the first stage's current, so
    y - w is the integrated signal u and the output stage adds the nonlinear part of w(y).
    The curve is fitted in Chebyshev terms over full scale and cut after T5: a full-scale
    sine through T_n gives exactly harmonic n, so the cut leaves HD3 and HD5 as measured.
    """
    from numpy.polynomial import chebyshev

    y = np.asarray(levels, dtype=float)
    w = np.asarray(miller, dtype=float)
    if y.size != w.size or y.size < 12:
        raise ValueError("levels and Miller node values must pair up, at least 12 of them")
    span = float(np.max(np.abs(y)))
    terms = chebyshev.chebfit(y / span, w, 9)
    odd = np.zeros(6)
    odd[[1, 3, 5]] = terms[[1, 3, 5]]
    c = chebyshev.cheb2poly(odd) / span ** np.arange(6)
    scale = 1.0 - c[1]
    return {"k3": float(c[3] / scale), "k5": float(c[5] / scale), "scale": scale}


def integration_curve(levels, bandwidths):
    """K3 and K5 of the first stage's charge: where the first stage integrates, its
    gain-bandwidth moves with the level as 1 + r2 y^2 + r4 y^4, so the output is a curve
    y = u + r2 u^3 / 3 + r4 u^5 / 5 of the integrated charge. The DC sweep cannot show it,
    because there the first stage's output conductance sets the gain."""
    from numpy.polynomial import chebyshev

    y = np.asarray(levels, dtype=float)
    g = np.asarray(bandwidths, dtype=float)
    if y.size != g.size or y.size < 5 or not np.all(g > 0.0):
        raise ValueError("need at least 5 positive gain-bandwidths, one per level")
    span = float(np.max(np.abs(y)))
    terms = chebyshev.chebfit(y / span, g / np.interp(0.0, y, g) - 1.0, 4)
    even = np.zeros(5)
    even[[2, 4]] = terms[[2, 4]]
    c = chebyshev.cheb2poly(even) / span ** np.arange(5)
    return {"k3": float(c[2] / 3), "k5": float(c[4] / 5)}


def output_stage_memory(levels, delays, scale):
    """KT2 and KT4 of the Miller node's delay T(y) = T0 + (1 - c1)(KT2 y^2 + KT4 y^4),
    fitted in even Chebyshev terms over full scale. T0 is a linear phase, which the
    amplifier's measured response already holds."""
    from numpy.polynomial import chebyshev

    y = np.asarray(levels, dtype=float)
    t = np.asarray(delays, dtype=float)
    if y.size != t.size or y.size < 5 or not np.all(np.isfinite(t)):
        raise ValueError("need at least 5 finite Miller delays, one per level")
    span = float(np.max(np.abs(y)))
    terms = chebyshev.chebfit(y / span, t, 4)
    even = np.zeros(5)
    even[[2, 4]] = terms[[2, 4]]
    c = chebyshev.cheb2poly(even) / span ** np.arange(5)
    return {"kt2": float(c[2] / scale), "kt4": float(c[4] / scale)}


# NOISE

def noise_deck(range_b, nodesets):
    # KLU breaks .noise, so this deck keeps ngspice's own solver.
    return f"""model parameters: output noise of the analog core at mid-scale
{decks.supplies(range_b)}
.include {decks.ROOT / 'benches' / 'core.inc'}
.include {decks.ROOT / 'tests' / 'cases' / 'taps_swept.inc'}
* .noise wants an input source with an ac value, and only the output density is used.
vnoiseref noiseref 0 dc 0 ac 1
rnoiseref noiseref 0 1k
{nodesets}

.control
alter vlevel = {HALF}
noise v(outp, outn) vnoiseref dec 10 20 20k
setplot noise1
wrdata noise_density.txt onoise_spectrum
.endc
.end
"""


def noise_fit(folder):
    """White density and flicker corner of S(f) = white^2 (1 + corner / f), fitted to the
    .noise density by least squares on S."""
    freq, density = spicedata.read_table(folder / "noise_density.txt", 2)
    if freq.size < 20 or freq[0] > 25.0 or freq[-1] < 19e3:
        raise ValueError("the noise density does not span 20 Hz to 20 kHz")
    power = density ** 2
    basis = np.vstack([np.ones_like(freq), 1.0 / freq]).T
    # Relative weights, so that the white floor counts as much as the flicker end
    (white, flicker), *_ = np.linalg.lstsq(basis / power[:, None], np.ones_like(power), rcond=None)
    if white <= 0.0 or flicker < 0.0:
        raise ValueError(f"noise fit gave white {white:g} and flicker {flicker:g}")
    return {"noise_white": math.sqrt(white), "noise_corner_hz": flicker / white, "freq": freq, "density": density}


# SINE CURRENT
# The unclocked core at mid-scale with a sine current into the summing nodes, at a
# tight tolerance on a fixed step, at full scale and 20 dB lower.

SINE_CLOCKS = 3668                       # one period of the sine, in clocks
SINE_HZ = CLOCK_HZ / SINE_CLOCKS         # near 6.7 kHz, so that HD3 lands near 20 kHz
SINE_SETTLE = 10e-6
SINE_POINTS = SINE_CLOCKS // 4           # fixed step of four clocks
SINE_RELTOL = "1e-6"
SINE_LOW_DB = -20.0


def sine_deck(range_b, nodesets, amplitude):
    """amplitude is the current into each summing node, in amperes."""
    step = SINE_CLOCKS * PERIOD / SINE_POINTS
    stop = SINE_SETTLE + SINE_CLOCKS * PERIOD
    low = amplitude * 10 ** (SINE_LOW_DB / 20)
    return f"""model parameters: analog core at mid-scale driven by a sine current
{decks.supplies(range_b)}
.include {decks.ROOT / 'benches' / 'core.inc'}
.include {decks.ROOT / 'tests' / 'cases' / 'taps_swept.inc'}
isinep sump 0 dc 0 sin(0 {amplitude:.9g} {SINE_HZ:.9g})
isinen sumn 0 dc 0 sin(0 {-amplitude:.9g} {SINE_HZ:.9g})
{nodesets}
.option klu

.control
option reltol={SINE_RELTOL}
alter vlevel = {HALF}
save v(outp) v(outn)
tran {step:.9g} {stop:.9g} 0 {step:.9g}
let y = v(outp) - v(outn)
wrdata sine_full.txt y
destroy all
alter @isinep[sin] = [ 0 {low:.9g} {SINE_HZ:.9g} ]
alter @isinen[sin] = [ 0 {-low:.9g} {SINE_HZ:.9g} ]
tran {step:.9g} {stop:.9g} 0 {step:.9g}
let y = v(outp) - v(outn)
wrdata sine_low.txt y
.endc
.end
"""


def sine_record(folder, name):
    """The last period of a sine run, resampled onto SINE_POINTS even points."""
    from scipy.interpolate import CubicSpline

    time, y = spicedata.read_table(folder / f"{name}.txt", 2)
    start = SINE_SETTLE
    period = SINE_CLOCKS * PERIOD
    if time[-1] < start + period * (1 - 1e-9):
        raise ValueError(f"{name} stops at {time[-1]:g} s, before a whole period after {start:g} s")
    keep = np.concatenate(([True], np.diff(time) > 0))
    grid = start + period * np.arange(SINE_POINTS) / SINE_POINTS
    return CubicSpline(time[keep], y[keep])(grid)


# MODEL PARAMETERS

def linear_response(freq, rf, cf, rin, a0, gbw):
    """y / I of the model's linear loop at freq: Rf || Cf around a one-pole amplifier,
    with the elements' resistance Rin on the summing node."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    wa = 2 * np.pi * gbw / a0
    g = wa * a0 / (s + wa * (1 + a0))
    return g / (cf * s + 1 / rf + (1 - g) / rin)


def feedback_fit(response, range_b):
    """Rf and Cf that give the model the measured DC transimpedance and pole. Rin keeps
    its design ratio to Rf, since both are built from one unit resistor."""
    ratio = INPUT_OHMS / FEEDBACK_OHMS[range_b]
    a0, gbw = response["a0"], response["gbw_hz"]
    rf = response["r_dc"]
    for _ in range(50):
        rf = response["r_dc"] / abs(linear_response([0.0], rf, 1e-12, rf * ratio, a0, gbw)[0] / rf)
    low, high = 1e-12, 1e-9
    for _ in range(100):
        cf = math.sqrt(low * high)
        magnitude = abs(linear_response([response["pole_hz"]], rf, cf, rf * ratio, a0, gbw)[0])
        if magnitude < response["r_dc"] / math.sqrt(2):
            high = cf
        else:
            low = cf
    return rf, cf, rf * ratio


def model_parameters(core, delta_s, delay_s, noise=None, seed=1):
    """The model's parameters from the core deck's fits, the edge run's skew and delay in
    seconds, and the noise fit (None leaves the model quiet)."""
    from sendal import model

    response = core["range_a"]
    rf_a, cf, rin = feedback_fit(response, 0)
    rf_b, _, _ = feedback_fit(core["range_b"], 1)
    static = static_fit(core["levels"], response["r_dc"])
    stage = output_stage_fit(core["levels"], core["miller"])
    memory = output_stage_memory(core["memory_levels"], core["miller_delay"], stage["scale"])
    charge = integration_curve(core["memory_levels"], core["gbw_by_level"])
    params = {
        "RF_A": rf_a, "RF_B": rf_b, "CF": cf, "RIN": rin, "I_UNIT": I_UNIT,
        "A0": response["a0"], "GBW_HZ": response["gbw_hz"],
        "K3": stage["k3"] + charge["k3"], "K5": stage["k5"] + charge["k5"],
        "KT2": memory["kt2"], "KT4": memory["kt4"],
        "DELTA_S": delta_s, "DELAY_S": delay_s,
        "W_N": list(static["w_n"]), "W_P": list(static["w_p"]),
        "NOISE_WHITE": 0.0 if noise is None else noise["noise_white"],
        "NOISE_CORNER_HZ": 0.0 if noise is None else noise["noise_corner_hz"],
        "NOISE_SEED": seed,
    }
    # static_fit gives the weights per volt of measured transimpedance; the model's own
    # DC transimpedance differs from it by its loop gain.
    scale = response["r_dc"] / model.dc_transfer(params, 0)
    params["W_N"] = [w * scale for w in params["W_N"]]
    params["W_P"] = [w * scale for w in params["W_P"]]
    return params
