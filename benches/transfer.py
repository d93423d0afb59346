"""Whole chain at one corner, the edge run of one tap, and the model on the same streams.

Two short whole-chain runs, one after the other in one ngspice process, each with the shift
register preset to the 32 bits before it, give the gain against the ideal FIR and pole. The
edge run gives the data-direction skew at the elements. The real-number model then runs
both streams with its parameters from this bench's own core deck and edge run, and
track_pct compares the clock-period means. `transfer.py edge` runs the edge run alone.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

import decks
import one_tap
import parameters

sys.path.insert(0, str(decks.ROOT / "python"))
from sendal import FULL_SCALE, PERIOD, TAPS, ctrl, measure, model, spicedata, streams  # noqa: E402

CASES = decks.ROOT / "tests" / "cases"
CIRCUITS = decks.ROOT / "circuits"
CLOCKS = streams.CHAIN_CLOCKS
STOP = (CLOCKS + 0.5) * PERIOD
LEVEL_WINDOW = (4 * PERIOD, CLOCKS * PERIOD)
POLE_HZ = {0: 331e3, 1: 1.33e6}

EDGE_TAP = 16
EDGE_WIRE = "10f"               # the shift register's estimate on every Q and QB
EDGE_LEAD = 0.1 * PERIOD        # each step's window opens this long before its clock edge
EDGE_SPAN = 2e-9                # levels are averaged over this much at both ends of a window


def chain(stream):
    """Supplies, clock, stream and the top level with its rated load, for the stream named."""
    return f"""* SUPPLIES AND PINS
vdd vdd 0 {{vdd}}
vref vref_src 0 {{vref}}
rvref vref_src vref 1
ibias vdd ibias {{ibias}}
rbias vdd ibias 10meg
ven en 0 {{vdd}}
vrange range 0 {{vdd*range_b}}

* CLOCK AND STREAM
* CLK rises at (n+1)T, DIN moves on the falling edge between
vclk clk_src 0 pulse(0 {{vdd}} {{period-100p}} 200p 200p {{period/2-200p}} {{period}})
rclk clk_src clk 50
xstream din_src 0 stream_{stream}
rdin din_src din 50

* DEVICE UNDER TEST AND LOAD
xdut vdd 0 vref ibias din clk en range outp outn sendal_taps
rloadp outp 0 10k
cloadp outp 0 20p
rloadn outn 0 10k
cloadn outn 0 20p
"""


# At most 2 ns a step: the level means and the sampled bits need no finer grid.
STEP = "2n"

# The chain's transients run at reltol 1e-3, where the other benches keep the sign-off's
# 1e-4. Most of their time points crowd at the clock edges of 32 flops and the control
# logic, and at tt the looser tolerance took 40 % fewer iterations, while the gain error
# moved from 0.095104 % to 0.094916 % and track_pct from 0.01251 % to 0.01249 %.
CHAIN_RELTOL = "1e-3"


# PRESETS AND LATER RUNS
REGISTER = "xdut.xshift.x{}"
REGISTER_SWITCH = r"(?m)^s(preset_\w+) (\S+) (vdd|0) preset 0 preset_switch on$"


def register_preset(history):
    """The register's preset as streams.preset_switches writes it, but each switch closing to
    a level source of its own, so that alter can preset a later run."""
    def level_source(found):
        level, node, rail = found.groups()
        return (f"v{level} {level} 0 {'{vdd}' if rail == 'vdd' else '0'}\n"
                f"s{level} {node} {level} preset 0 preset_switch on")

    text, count = re.subn(REGISTER_SWITCH, level_source, streams.preset_switches(history, REGISTER))
    if count != 2 * len(history):
        raise ValueError(f"the register preset holds {count} latches, not {2 * len(history)}")
    return text


def later_run(name, history, vdd):
    """alter commands that give the stream source the stream of run name, from its case
    file, and the register's level sources its history."""
    pwl = re.findall(r"(?ms)^v1 OUT VSS pwl\((.*?)\)", (CASES / f"chain_{name}.spice").read_text())
    if len(pwl) != 1:
        raise ValueError(f"chain_{name}.spice holds {len(pwl)} stream sources, not one")
    points = re.sub(r"\n\+", " ", pwl[0]).replace("{vdd}", repr(vdd)).split()
    if len(points) % 2:
        raise ValueError(f"chain_{name}.spice: the stream's pwl has an odd number of values")
    levels = re.findall(REGISTER_SWITCH, streams.preset_switches(history, REGISTER))
    return f"alter @v.xstream.v1[pwl] = [ {' '.join(points)} ]\n" + "".join(
        f"alter v{level} dc = {vdd if rail == 'vdd' else 0}\n" for level, _, rail in levels)


def deck(runs, range_b, nodesets):
    """Both runs in one ngspice process, so that the netlist is set up once (13 s of CPU at
    tt): the deck holds the first run's stream and preset, and alter gives the later runs
    theirs."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    first, _, history, _ = runs[0]
    analyses = ""
    for index, (name, _, run_history, _) in enumerate(runs):
        analyses += f"""{later_run(name, run_history, vdd) if index else ""}tran {STEP} {STOP:.6e}
let vdiff = v(outp) - v(outn)
let q1 = v(xdut.q1)
let q32 = v(xdut.q32)
let bias_en = v(xdut.bias_en)
wrdata {name}.txt vdiff q1 q32 bias_en
"""
    return f"""transfer {" ".join(name for name, *_ in runs)}
{decks.header()}.include {CIRCUITS / 'sendal_taps_shift.spice'}
.include {CIRCUITS / 'sendal_taps.spice'}
.include {ctrl.kit_spice()}
.include {CIRCUITS / 'sendal_taps_ctrl.spice'}
.include {CASES / f'chain_{first}.spice'}
.option klu reltol={CHAIN_RELTOL}
.param range_b={range_b} period={{1/24.576e6}}

{chain(first)}
{register_preset(history)}
* The control logic starts in play, as if its start count had ended.
{ctrl.preset_switches("xdut.xctrl", range_b)}
{nodesets}
.control
save v(outp) v(outn) v(xdut.q1) v(xdut.q32) v(xdut.bias_en)
{analyses}.endc
.end
"""


# EDGE RUN

def edge_deck(sequence, stop, models, tap_file, output="edge.txt"):
    """The edge run's deck on models (decks.header), with tap_file holding the tap's own
    part of the array (one_tap.py), writing its currents to output."""
    history = np.concatenate(([1 - sequence[0]], sequence[:streams.EDGE_FLOPS]))
    return f"""edge run, tap {EDGE_TAP}
{models}.include {CASES / 'edge.spice'}
.option klu
.param period={{1/24.576e6}}

* Skew is read to a fraction of a picosecond. With reltol 1e-4 and the default trtol,
* single edges still moved by about 2 ps, so the time-step control is tightened too.
.option reltol=1e-4 trtol=1

* SUPPLIES AND PINS
vdd vdd 0 {{vdd}}
vref vref_src 0 {{vref}}
rvref vref_src vref 1

* CLOCK AND STREAM
vclk clk_src 0 pulse(0 {{vdd}} {{period-100p}} 200p 200p {{period/2-200p}} {{period}})
rclk clk_src clk 50
xstream din_src dinb_src 0 stream_edge
rdin din_src din 50
rdinb dinb_src dinb 50

* FLOPS
* x1 takes the stream, x2 is the tap's own flop and x3 loads it as the next stage would
x1 din dinb clk q1 qb1 vdd 0 sendal_taps_ff
x2 q1 qb1 clk q2 qb2 vdd 0 sendal_taps_ff
x3 q2 qb2 clk q3 qb3 vdd 0 sendal_taps_ff
cwire_q1 q1 0 {EDGE_WIRE}
cwire_qb1 qb1 0 {EDGE_WIRE}
cwire_q2 q2 0 {EDGE_WIRE}
cwire_qb2 qb2 0 {EDGE_WIRE}

* TAP {EDGE_TAP} OF THE ARRAY
* With the summing nodes held at VREF/2, the other taps reach its element currents only
* through capacitance to their static nets, which the cut keeps to ground.
.include {tap_file}
xtap q2 qb2 sump sumn vref 0 sendal_taps_tap
vsump sump 0 {{vref/2}}
vsumn sumn 0 {{vref/2}}

{streams.preset(history, "q{}", "qb{}", "x{}")}
.control
save i(vsump) i(vsumn) v(q2)
* The element currents are integrated from the time points, and the extracted array's
* tails last several nanoseconds, so the step is held to 0.5 ns. With 5 ns single
* edges moved by up to 10 ps.
tran 0.5n {stop:.6e}
let isump = i(vsump)
let isumn = i(vsumn)
let q2 = v(q2)
wrdata {output} isump isumn q2
.endc
.end
"""


def edge_clocks():
    """The edge run's sequence, its measured stretches and the last clock it measures."""
    sequence, stretches = streams.edge_run()
    return sequence, stretches, max(stop for _, stop in stretches.values()) - 1


def edge_stop():
    """The edge run's sequence and the end of its transient, just past the last window."""
    sequence, _, last = edge_clocks()
    return sequence, (last + 1) * PERIOD - EDGE_LEAD + 0.02 * PERIOD


def edge_skew(folder, tap_file, name="edge", sample=None):
    """Runs one edge run in folder and returns its skew, mean delay and spread in ps, and
    its bit errors, as a dict."""
    sequence, stop = edge_stop()
    models = decks.header(folder, sample)
    decks.run(folder, {name: edge_deck(sequence, stop, models, tap_file, f"{name}.txt")})
    return edge_figures(folder, name)


def edge_figures(folder, name):
    """The figures of edge_skew from the currents that an edge run wrote to name.txt."""
    sequence, stretches, last = edge_clocks()
    time, isump, _, isumn, _, q2 = spicedata.read_table(folder / f"{name}.txt", 6)

    # Sign convention: delta_ps > 0 when the data's falling transitions reach the
    # elements later than its rising ones, summed over the Q and QB sides.
    vdd = float(os.environ["SIGNOFF_VDD"])
    figures, deltas, delays, spreads = {}, [], [], []
    for stretch, period, _ in streams.EDGE_STRETCHES:
        first, end = stretches[stretch]
        clocks = np.array([m for m in range(first, end) if sequence[m] != sequence[m - 1]])
        rising = sequence[clocks] == 1
        # Each window runs up to the next transition, so that the 1100 steps settle fully.
        length = len(period) // 2 * PERIOD
        delay_q, step_q = measure.step_delays(time, isumn, clocks * PERIOD, EDGE_LEAD, length, EDGE_SPAN)
        delay_qb, step_qb = measure.step_delays(time, isump, clocks * PERIOD, EDGE_LEAD, length, EDGE_SPAN)
        # Q high pulls the element on SUMN low, and QB high the one on SUMP.
        if np.any((step_q < 0) != rising) or np.any((step_qb > 0) != rising):
            raise RuntimeError(f"element currents of the {stretch} stretch step against the data")
        total = delay_q + delay_qb
        deltas.append(1e12 * measure.data_skew(delay_q, delay_qb, rising))
        delays.append(1e12 * np.mean(total) / 2)
        spreads.append(1e12 * max(np.ptp(total[rising]), np.ptp(total[~rising])))
        figures[f"delta_{stretch}_ps"] = deltas[-1]
        figures[f"delay_{stretch}_ps"] = delays[-1]
    figures["delta_ps"] = float(np.mean(deltas))
    figures["delay_ps"] = float(np.mean(delays))
    figures["edge_spread_ps"] = max(spreads)
    sampled = measure.sample_levels(time, q2, vdd / 2, last)
    figures["edge_bit_errors"] = measure.bit_errors(sampled, sequence, 0)
    return figures


def edge(folder):
    """Runs the edge run and prints its skew and bit errors."""
    figures = edge_skew(folder, one_tap.write_tap(folder, EDGE_TAP))
    for name, value in figures.items():
        if name != "delay_ps":
            print(f"{name} = {value:.4g}" if name != "edge_bit_errors" else f"{name} = {value}")
    return figures


def transfer(folder):
    range_b = decks.range_b(default="0")
    runs = streams.chain_runs()
    nodesets = decks.nodesets(folder, range_b, prefix="xdut.")
    decks.run(folder, {"chain": deck(runs, range_b, nodesets)})

    measured, ideal, errors, errors_stage1 = [], [], 0, 0
    vdd = float(os.environ["SIGNOFF_VDD"])
    for name, _, history, bits in runs:
        time, vdiff, _, q1, _, q32, _, bias_en = spicedata.read_table(folder / f"{name}.txt", 8)
        if np.min(bias_en) < vdd / 2:
            raise RuntimeError(f"{name}: the control logic's bias enable fell, so the run is not in play")
        whole = np.concatenate((history, bits))
        errors += measure.bit_errors(measure.sample_levels(time, q32, vdd / 2, CLOCKS), whole, 0)
        errors_stage1 += measure.bit_errors(measure.sample_levels(time, q1, vdd / 2, CLOCKS), whole[TAPS - 1:], 0)
        reference = measure.ideal_output(bits, FULL_SCALE[range_b], POLE_HZ[range_b], time, history)
        measured.append(measure.window_mean(time, vdiff, *LEVEL_WINDOW))
        ideal.append(measure.window_mean(time, reference, *LEVEL_WINDOW))
        print(f"level_{name}_v = {measured[-1]:.6f}")

    print(f"gain_error_pct = {measure.level_gain_error_pct(measured, ideal):.5g}")
    print(f"bit_errors = {errors}")
    print(f"bit_errors_stage1 = {errors_stage1}")
    # Stage 1 must follow DIN from the first clock, or the control logic was not in play.
    if errors_stage1:
        raise RuntimeError(f"stage 1 missed DIN on {errors_stage1} clocks")
    return runs


# MODEL AGAINST TRANSISTORS
# Clock-period means of both over the level window, the model with its parameters from
# this bench's own core deck and edge run, and quiet.

def track(folder, runs, edge_figures):
    nodesets = decks.nodesets(folder, 0)
    decks.run(folder, {"core": parameters.core_deck(0, nodesets)})
    core = parameters.core_fit(folder)
    params = parameters.model_parameters(core, 1e-12 * edge_figures["delta_ps"], 1e-12 * edge_figures["delay_ps"])
    model.write_params(folder / "sendal_taps_params.svh", params)

    first, count = round(LEVEL_WINDOW[0] / PERIOD), round((LEVEL_WINDOW[1] - LEVEL_WINDOW[0]) / PERIOD)
    modelled, simulated = [], []
    for name, _, history, bits in runs:
        time, vdiff, *_ = spicedata.read_table(folder / f"{name}.txt", 8)
        # Clock n rises at n T and the model's period n follows it; the register holds
        # the history until the first edge at T.
        _, mean = model.run(folder / f"model_{name}", params, bits, history)
        modelled.append(mean[first - 1:first - 1 + count])
        simulated.append(measure.period_means(time, vdiff, first * PERIOD, PERIOD, count))
    print(f"track_pct = {measure.track_pct(np.concatenate(modelled), np.concatenate(simulated), FULL_SCALE[0]):.4g}")


def main():
    if sys.argv[1:] not in ([], ["edge"]):
        sys.exit("usage: transfer.py [edge]")
    folder = Path(os.environ["SIGNOFF_DIR"])
    runs = transfer(folder) if not sys.argv[1:] else None
    figures = edge(folder)
    if runs:
        track(folder, runs, figures)


if __name__ == "__main__":
    sys.exit(main())
