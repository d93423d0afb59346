"""Sensitivity of the edge run's skew to the threshold of every transistor in the tap's flop
and drivers, each moved by its own mismatch sigma in turn, in one ngspice process."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

import decks
import one_tap
import transfer


FLOP = "sendal_taps_ff"
PROBE = "sendal_taps_ff_probe"
FLOP_INSTANCE = "x2"
TAP_INSTANCE = "xtap"
KINDS = ("nfet_01v8", "pfet_01v8")
SIDES = {f"D{transfer.EDGE_TAP}": "q", f"DB{transfer.EDGE_TAP}": "qb"}


# MISMATCH OF THE KIT

def vt_slopes():
    """The kit's threshold matching constants in V um, from the models_global.spice that
    the corner's header includes."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    switches = re.findall(r"(?m)^\.param MC_MM_SWITCH=(\S+)$", header)
    if switches != ["0"]:
        raise RuntimeError(f"the corner's header sets MC_MM_SWITCH to {switches}; the sensitivity needs mismatch off")
    found = re.findall(r"(?m)^\.include\s+\"?(\S*models_global\.spice)\"?$", header)
    if len(found) != 1:
        raise RuntimeError(f"the corner's header includes models_global.spice {len(found)} times, not once")
    text = Path(found[0]).read_text()
    slopes = {}
    for kind in KINDS:
        match = re.search(rf"(?m)^\+\s*sw_mm_vth0_sky130_fd_pr__{kind}\s*=\s*(\S+)", text)
        if not match:
            raise RuntimeError(f"{found[0]} holds no matching constant for {kind}")
        slopes[kind] = float(match.group(1))
    return slopes


def sigma_vt(slope, kind, w, l, mult):
    """One instance's threshold sigma in V, W and L in um.

    nfet_01v8 multiplies its whole swx_vth, the mismatch term with it, by the geometry
    factor of its delvto; pfet_01v8 adds its mismatch term after that factor.
    """
    sigma = slope / math.sqrt(w * l * mult)
    if kind == "nfet_01v8":
        sigma *= (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return sigma


# PROBED NETLISTS

def subckt_lines(netlist, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", netlist)
    if not match:
        raise ValueError(f"the netlist holds no {name} subcircuit")
    lines = []
    for line in match.group(0).splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def mosfet(tokens):
    """(kind, W, L, mult) of an instance line of the kit's MOSFETs, or None for another line."""
    if tokens[0][0] not in "Xx" or len(tokens) < 6 or not tokens[5].startswith("sky130_fd_pr__"):
        return None
    kind = tokens[5].removeprefix("sky130_fd_pr__")
    if "fet" not in kind:
        return None
    if kind not in KINDS:
        raise ValueError(f"{tokens[0]}: no threshold sigma is known for {kind}")
    fields = dict(token.lower().split("=", 1) for token in tokens[6:] if "=" in token)
    if len(fields) != len(tokens) - 6:
        raise ValueError(f"{tokens[0]}: unparsed instance parameters in {' '.join(tokens[6:])}")
    return kind, float(fields["w"]), float(fields["l"]), float(fields.get("mult", 1))


def gate_source(device, gate, inner):
    # Each source raises its device's threshold magnitude by its value: it lowers an NMOS
    # gate and raises a PMOS gate.
    ends = (gate, inner) if device["kind"] == "nfet_01v8" else (inner, gate)
    return f"vshift_{device['name']} {ends[0]} {ends[1]} dc {{shift_{device['name']}}}"


def probed(header, body, devices, name):
    parameters = " ".join(f"shift_{device['name']}=0" for device in devices)
    sources = "\n".join(device["source_line"] for device in devices)
    return f"{header} params: {parameters}\n* GATE SOURCES\n{sources}\n{body}\n.ends {name}\n"


def probe_flop(netlist, slopes):
    """sendal_taps_ff with a source in series with every gate, as sendal_taps_ff_probe, and
    its devices."""
    lines = subckt_lines(netlist, FLOP)
    ports = lines[0].split()[2:]
    devices, body = [], []
    for line in lines[1:-1]:
        tokens = line.split()
        shape = mosfet(tokens)
        if shape is None:
            body.append(line)
            continue
        kind, w, l, mult = shape
        device = {"name": tokens[0][1:], "kind": kind, "w": w, "l": l, "fingers": 1,
                  "sigma_vt": sigma_vt(slopes[kind], kind, w, l, mult),
                  "source": f"v.{FLOP_INSTANCE}.vshift_{tokens[0][1:]}"}
        inner = f"gate_{device['name']}"
        device["source_line"] = gate_source(device, tokens[2], inner)
        body.append(" ".join(tokens[:2] + [inner] + tokens[3:]))
        devices.append(device)
    if not devices:
        raise ValueError(f"{FLOP} holds no MOSFET")
    return probed(f".subckt {PROBE} {' '.join(ports)}", "\n".join(body), devices, PROBE), devices


def probe_tap(netlist, slopes):
    """The tap's cut with one source on the gate of each driver device, shared by its
    fingers, and those devices."""
    lines = subckt_lines(one_tap.tap_netlist(netlist, transfer.EDGE_TAP), "sendal_taps_tap")
    groups, body = {}, []
    for line in lines[1:-1]:
        tokens = line.split()
        shape = mosfet(tokens)
        if shape is None or tokens[2] not in SIDES:
            body.append(line)
            continue
        kind, w, l, mult = shape
        name = f"driver_{kind[0]}_{SIDES[tokens[2]]}"
        group = groups.setdefault(name, {"name": name, "kind": kind, "w": 0.0, "l": l, "fingers": 0,
                                         "variance": 0.0, "gate": tokens[2]})
        if l != group["l"]:
            raise ValueError(f"{name}: fingers of lengths {group['l']} and {l}")
        group["w"] += w
        group["fingers"] += 1
        group["variance"] += sigma_vt(slopes[kind], kind, w, l, mult) ** 2
        body.append(" ".join(tokens[:2] + [f"gate_{name}"] + tokens[3:]))
    if len(groups) != 4:
        raise ValueError(f"found the driver devices {sorted(groups)}, not four")

    # The fingers of a device share one gate, so its threshold is their mean.
    devices = []
    for name in sorted(groups):
        device = groups[name]
        device["sigma_vt"] = math.sqrt(device.pop("variance")) / device["fingers"]
        device["source"] = f"v.{TAP_INSTANCE}.vshift_{name}"
        device["source_line"] = gate_source(device, device.pop("gate"), f"gate_{name}")
        devices.append(device)
    return probed(lines[0], "\n".join(body), devices, "sendal_taps_tap"), devices


# DECK

def control(deck):
    match = re.search(r"(?ms)^\.control\n(.*?)^\.endc\n", deck)
    if not match or deck.count("\n.control\n") != 1:
        raise ValueError("the edge run's deck holds no single .control block")
    return match.group(1)


def runs(devices):
    """{run: {source: value}}, the nominal first and again last."""
    plan = {"nominal": {}}
    for device in devices:
        plan[f"{device['name']}_plus"] = {device["source"]: device["sigma_vt"]}
        plan[f"{device['name']}_minus"] = {device["source"]: -device["sigma_vt"]}
    plan["repeat"] = {}
    return plan


def sensitivity_deck(plan, models, tap_file):
    """One deck that runs the edge run's transient for every run of plan, with the shifts
    set by alter between them, and the edge run's control lines of each run by name."""
    sequence, stop = transfer.edge_stop()
    text = transfer.edge_deck(sequence, stop, models, tap_file, "nominal.txt")
    text, count = re.subn(rf"(?m)^({FLOP_INSTANCE} .*) {FLOP}$", rf"\g<1> {PROBE}", text)
    if count != 1:
        raise ValueError(f"the edge run's deck instantiates {FLOP} as {FLOP_INSTANCE} {count} times")
    if not re.search(rf"(?m)^{TAP_INSTANCE} .* sendal_taps_tap$", text):
        raise ValueError(f"the edge run's deck has no {TAP_INSTANCE} of sendal_taps_tap")

    bodies, steps = {}, []
    for run, shifts in plan.items():
        bodies[run] = control(transfer.edge_deck(sequence, stop, models, tap_file, f"{run}.txt"))
        lines = bodies[run].splitlines()
        if steps:
            lines = [line for line in lines if not line.startswith(("save", "*"))]
        steps.append(f"* {run.upper()}")
        steps += [f"alter {source} dc = {value:.6e}" for source, value in shifts.items()]
        steps += lines
        steps += [f"alter {source} dc = 0" for source in shifts]
        # Every transient keeps its plot in memory until destroyed.
        steps.append("destroy all")
    deck = text.replace(f".control\n{bodies['nominal']}.endc\n", ".control\n" + "\n".join(steps) + "\n.endc\n")
    if deck == text:
        raise ValueError("the edge run's control block could not be replaced")
    return deck.replace("edge run, tap", "sensitivity: edge run, tap", 1), bodies


# MEASUREMENT

def skews(folder, bodies):
    figures = {name: transfer.edge_figures(folder, name) for name in bodies}
    for name, run in figures.items():
        if run["edge_bit_errors"]:
            raise RuntimeError(f"{name}: the edge run's flops lost {run['edge_bit_errors']} bits")
    return {name: run["delta_ps"] for name, run in figures.items()}


def say(name, value, digits=4):
    if not np.isfinite(value):
        raise ValueError(f"{name} is not a number")
    print(f"{name} = {value:.{digits}g}")


def write_table(path, ranked, total):
    lines = [f"{'device':<18} {'type':<10} {'w_um':>6} {'l_um':>5} {'fingers':>7} {'sigma_vt_mv':>11} "
             f"{'plus_ps':>8} {'minus_ps':>8} {'sigma_ps':>8} {'share_pct':>9}"]
    for device in ranked:
        lines.append(f"{device['name']:<18} {device['kind']:<10} {device['w']:>6.3g} {device['l']:>5.3g} "
                     f"{device['fingers']:>7} {1e3 * device['sigma_vt']:>11.2f} {device['plus']:>8.3f} "
                     f"{device['minus']:>8.3f} {device['sigma']:>8.3f} {100 * device['sigma'] ** 2 / total:>9.2f}")
    lines.append(f"rss_ps = {math.sqrt(total):.3f}")
    path.write_text("\n".join(lines) + "\n")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    slopes = vt_slopes()

    flop_text, flop_devices = probe_flop(netlist, slopes)
    tap_text, tap_devices = probe_tap(netlist, slopes)
    (folder / "ff_probe.spice").write_text(flop_text)
    tap_file = folder / "tap_probe.spice"
    tap_file.write_text(tap_text)
    devices = flop_devices + tap_devices

    # Probed runs, then the plain edge run for the floor that the added nodes alone give
    plan = runs(devices)
    deck, bodies = sensitivity_deck(plan, decks.header() + f".include {folder / 'ff_probe.spice'}\n", tap_file)
    decks.run(folder, {"sensitivity": deck})
    delta = skews(folder, bodies)
    plain = transfer.edge_skew(folder, one_tap.write_tap(folder, transfer.EDGE_TAP))

    for device in devices:
        device["plus"] = delta[f"{device['name']}_plus"] - delta["nominal"]
        device["minus"] = delta[f"{device['name']}_minus"] - delta["nominal"]
        device["sigma"] = abs(device["plus"] - device["minus"]) / 2
    ranked = sorted(devices, key=lambda device: device["sigma"], reverse=True)
    total = sum(device["sigma"] ** 2 for device in devices)

    say("delta_nominal_ps", delta["nominal"])
    say("delta_repeat_ps", delta["repeat"] - delta["nominal"])
    say("delta_plain_ps", plain["delta_ps"])
    for device in ranked:
        say(f"sigma_vt_{device['name']}_mv", 1e3 * device["sigma_vt"])
        say(f"delta_plus_{device['name']}_ps", device["plus"])
        say(f"delta_minus_{device['name']}_ps", device["minus"])
        say(f"sigma_{device['name']}_ps", device["sigma"])
    say("sensitivity_rss_ps", math.sqrt(total))
    write_table(folder / "sensitivity.txt", ranked, total)


if __name__ == "__main__":
    sys.exit(main())
