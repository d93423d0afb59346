import json
import os
import re
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "sendal_taps_ctrl.sv"
CIRCUIT = ROOT / "circuits" / "sendal_taps_ctrl.spice"
SYNTH_SCRIPT = ROOT / "flow" / "synth.tcl"

TOP = "sendal_taps_ctrl"
PORTS = ("CLK", "DIN", "EN", "RANGE", "D1", "BIAS_EN", "RANGE_B")
CELL_LIMIT = 40
SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


# KIT

def kit_cells(kind):
    """A folder of the kit's sky130_fd_sc_hd views: lib, spice or verilog."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    folder = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / kind
    if not folder.is_dir():
        raise RuntimeError(f"{folder}: no such folder")
    return folder


def kit_spice():
    return kit_cells("spice") / "sky130_fd_sc_hd.spice"


def pin_orders(spice_text, cells):
    """Pin order of each named cell, from .subckt lines of the kit's cell netlist."""
    orders = {}
    for line in spice_text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] in cells:
            orders[words[1]] = words[2:]
    missing = sorted(set(cells) - set(orders))
    if missing:
        raise ValueError(f"cells missing from the kit netlist: {', '.join(missing)}")
    return orders


# SYNTHESIS

def synthesise(folder, rtl=RTL):
    """Yosys to sky130_fd_sc_hd cells in folder. Returns the gate netlist's Verilog and
    the module as Yosys writes it in JSON."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stem = folder / TOP
    environment = dict(os.environ, SENDAL_RTL=str(rtl), SENDAL_OUT=str(stem))
    run = subprocess.run(["yosys", "-q", "-l", str(folder / "yosys.log"), "-c", str(SYNTH_SCRIPT)],
                         env=environment, capture_output=True, text=True)
    if run.returncode != 0:
        raise RuntimeError(f"yosys failed ({run.returncode}): {run.stderr.strip()[-2000:]}")
    return stem.with_suffix(".v"), module_of(json.loads(stem.with_suffix(".json").read_text()))


def module_of(netlist):
    try:
        module = netlist["modules"][TOP]
    except (KeyError, TypeError):
        raise ValueError(f"no module {TOP} in the netlist") from None
    ports = tuple(module.get("ports", {}))
    if ports != PORTS:
        raise ValueError(f"ports {ports} differ from {PORTS}")
    return module


def cell_count(module):
    return len(module["cells"])


def is_flop(cell_type):
    return re.match(r"sky130_fd_sc_hd__df", cell_type) is not None


# SPICE NETLIST

def _public_names(module, skip=()):
    names = {}
    for name, entry in sorted(module["netnames"].items()):
        if entry.get("hide_name") or name in skip:
            continue
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                names[bit] = name if len(bits) == 1 else f"{name}_{index}"
    return names


def _net_names(module):
    """Name of every bit: the port's name, else the register's or wire's."""
    names = {bit: port for port, entry in module["ports"].items() for bit in entry["bits"]}
    for bit, name in _public_names(module).items():
        names.setdefault(bit, name)
    return names


def spice_text(module, orders, source):
    """The subcircuit of the synthesised logic, its cells in the kit's pin order."""
    names = _net_names(module)
    registers = _public_names(module, skip=PORTS)
    hidden = {}

    def net(bits, where):
        if len(bits) != 1 or not isinstance(bits[0], int):
            raise ValueError(f"{where}: constant or multi-bit connection {bits}")
        bit = bits[0]
        if bit in names:
            return names[bit]
        hidden.setdefault(bit, f"n{len(hidden) + 1}")
        return hidden[bit]

    flops, gates = [], []
    for cell in module["cells"].values():
        kind = cell["type"]
        if kind not in orders:
            raise ValueError(f"{kind}: no pin order from the kit")
        order = orders[kind]
        pins = []
        for pin in order:
            if pin in SUPPLIES:
                pins.append(SUPPLIES[pin])
            elif pin in cell["connections"]:
                pins.append(net(cell["connections"][pin], kind))
            else:
                raise ValueError(f"{kind}: pin {pin} is not connected")
        extra = set(cell["connections"]) - set(order)
        if extra:
            raise ValueError(f"{kind}: pins {sorted(extra)} are not in the kit netlist")
        if is_flop(kind):
            output = cell["connections"]["Q"]
            register = registers.get(output[0]) if len(output) == 1 else None
            if register is None:
                raise ValueError(f"{kind} on {output} has no register name")
            flops.append((f"x{register}", pins, kind))
        else:
            gates.append((pins, kind))

    lines = [f"* {TOP} in sky130_fd_sc_hd cells, generated from {source} by python3 flow/make_ctrl.py",
             f"* {len(flops) + len(gates)} cells, {len(flops)} of them flops",
             f".subckt {TOP} {' '.join(PORTS)} VDD VSS"]
    for instance, pins, kind in sorted(flops):
        lines.append(f"{instance} {' '.join(pins)} {kind}")
    for number, (pins, kind) in enumerate(gates, 1):
        lines.append(f"xgate{number} {' '.join(pins)} {kind}")
    lines.append(f".ends {TOP}")
    return "\n".join(lines) + "\n"


# PRESET TO PLAY

# Value of each register in play. "range" stands for the range_b of the preset.
PLAY = {
    "en_meta": 1,
    "en_sync": 1,
    "range_meta": "range",
    "range_sync": "range",
    "range_held": "range",
    "start_done": 1,
    "count": 0,
}

# Storage nodes of the kit's flop: master and slave latches, each as a true and an inverted node.
# The decks start with CLK low, when the slave is open to the master, so both latches are set.
FLOP_NODES = {
    "sky130_fd_sc_hd__dfrtn_1": (("a_761_289#", True), ("a_543_47#", False),
                                 ("a_1108_47#", True), ("a_1283_21#", False)),
}


def flops(netlist_text):
    """(instance, register, cell) of every flop in the subcircuit text."""
    found = []
    for line in netlist_text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x") or not is_flop(words[-1]):
            continue
        instance = words[0]
        match = re.fullmatch(r"x([a-z_]+?)(?:_(\d+))?", instance)
        if not match:
            raise ValueError(f"flop {instance}: name is not x<register> or x<register>_<bit>")
        found.append((instance, match.group(1), words[-1]))
    if not found:
        raise ValueError("no flops in the netlist")
    return found


# A deck that runs both ranges from one file passes this for range_b.
RANGE_PARAMETER = "{range_b}"


def preset_play(instance, range_b, netlist=CIRCUIT, supply="{vdd}"):
    """.ic lines that start the logic at instance (xdut.xctrl) in play: BIAS_EN high, the
    count done and the synchronisers settled to EN = 1 and RANGE = range_b. range_b is 0, 1
    or RANGE_PARAMETER, the deck's own range_b."""
    parameter = isinstance(range_b, str) and range_b == RANGE_PARAMETER
    if not parameter and range_b not in (0, 1):
        raise ValueError(f"range_b must be 0, 1 or {RANGE_PARAMETER}, not {range_b!r}")
    if not re.fullmatch(r"[A-Za-z][\w.]*", instance) or instance.endswith("."):
        raise ValueError(f"instance path {instance!r} is not a SPICE instance path")
    if not re.fullmatch(r"\{\w+\}", supply):
        raise ValueError(f"supply must be a parameter such as {{vdd}}, not {supply!r}")
    lines = []
    for name, register, cell in flops(Path(netlist).read_text()):
        if register not in PLAY:
            raise ValueError(f"flop {name}: register {register} has no play value")
        if cell not in FLOP_NODES:
            raise ValueError(f"flop {name}: no storage nodes known for {cell}")
        settings = []
        for node, true in FLOP_NODES[cell]:
            if PLAY[register] == "range" and parameter:
                level = supply[1:-1] + ("*range_b" if true else "*(1-range_b)")
                settings.append(f"v({instance}.{name}.{node})={{{level}}}")
            else:
                value = int(range_b) if PLAY[register] == "range" else PLAY[register]
                settings.append(f"v({instance}.{name}.{node})={supply if (value == 1) == true else '0'}")
        lines.append(".ic " + " ".join(settings))
    return "\n".join(lines) + "\n"


def preset_switches(instance, range_b, netlist=CIRCUIT, supply="{vdd}"):
    """The preset of preset_play, held by bench switches (1 Ohm on, 1 TOhm off) that open
    10 ps into the run, for decks whose operating point needs gmin stepping.

    ngspice holds every .ic node at each Newton iteration of the operating point, and the
    56 nodes of the logic doubled the power bench's time; the register's preset uses the
    same switches for the same reason. Each switch starts on, as the register's do.
    """
    pairs = re.findall(r"v\(([^)]+)\)=(\S+)", preset_play(instance, range_b, netlist, supply))
    if not pairs:
        raise ValueError("the preset holds no node")
    levels = sorted({level for _, level in pairs})
    lines = [".model ctrl_preset_switch sw vt=0.5 vh=0 ron=1 roff=1e12",
             "vctrl_preset ctrl_preset 0 pwl(0 1 10p 0)"]
    lines += [f"vctrl_level{k} ctrl_level{k} 0 {level}" for k, level in enumerate(levels)]
    lines += [f"sctrl{k} {node} ctrl_level{levels.index(level)} ctrl_preset 0 ctrl_preset_switch on"
              for k, (node, level) in enumerate(pairs)]
    return "\n".join(lines) + "\n"


# BENCH OUTPUT

def read_figures(text, names):
    """Integer figures printed as 'name = N', each exactly once."""
    figures = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.M)
        if len(found) != 1:
            raise ValueError(f"{name}: printed {len(found)} times")
        if not re.fullmatch(r"\d+", found[0].strip()):
            raise ValueError(f"{name}: {found[0]!r} is not a count")
        figures[name] = int(found[0])
    return figures


# FLOW RESULTS

# Violation counts of the stock flow, by the log file that holds them
FLOW_VIOLATIONS = {
    "3_4_place_resized.json": ("placeopt__timing__drv__floating__nets", "placeopt__timing__drv__floating__pins"),
    "3_5_place_dp.json": ("detailedplace__design__violations",),
    "5_2_route.json": ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets",
                       "detailedroute__antenna__violating__pins"),
    "6_report.json": ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                      "finish__timing__drv__max_fanout"),
}


def flow_violations(metrics):
    """{name: count} of every violation metric, from {log file name: its parsed JSON}."""
    counts = {}
    for log, names in FLOW_VIOLATIONS.items():
        if log not in metrics:
            raise ValueError(f"{log}: no metrics")
        for name in names:
            value = metrics[log].get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0 or value != int(value):
                raise ValueError(f"{log}: {name} is {value!r}, not a count")
            counts[name] = int(value)
    return counts


def drc_items(lyrdb_text):
    """Markers in a KLayout report database."""
    root = ElementTree.fromstring(lyrdb_text)
    if root.tag != "report-database" or root.find("items") is None:
        raise ValueError("not a KLayout report database with an items list")
    return len(root.find("items").findall("item"))


def read_slack(text, kind):
    """Worst slack in ns from flow/report.tcl's line 'worst KIND slack = X'."""
    found = re.findall(rf"^worst {kind} slack = (\S+)$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"{kind} slack printed {len(found)} times")
    try:
        slack = float(found[0])
    except ValueError:
        raise ValueError(f"{kind} slack {found[0]!r} is not a number") from None
    # OpenSTA gives an unconstrained design a slack of 1e30.
    if not abs(slack) < 1e3:
        raise ValueError(f"{kind} slack {slack} shows no constrained path")
    return slack
