import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sendal import PERIOD, ctrl, spicedata

VDD = 1.8


# SYNTHESIS AND NETLIST

def test_committed_netlist_is_current(tmp_path):
    out = tmp_path / "sendal_taps_ctrl.spice"
    done = subprocess.run(["python3", str(ctrl.ROOT / "flow" / "make_ctrl.py"), "--work", str(tmp_path / "synth"),
                           "--out", str(out)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert out.read_text() == ctrl.CIRCUIT.read_text()
    count = int(re.search(r"^cells = (\d+)$", done.stdout, re.M).group(1))
    assert 14 < count <= ctrl.CELL_LIMIT


def small_module():
    """A flop and an inverter: count_1 toggles through the inverter, and D1 is its output."""
    return {
        "ports": {port: {"direction": "output" if port in ("D1", "BIAS_EN", "RANGE_B") else "input",
                         "bits": [number]} for number, port in enumerate(ctrl.PORTS, 2)},
        "cells": {
            "$abc$1": {"type": "cell_inv", "connections": {"A": [9], "Y": [20]}},
            "$auto$2": {"type": "cell_flop", "connections": {"CLK_N": [2], "D": [20], "RESET_B": [4], "Q": [9]}},
        },
        "netnames": {"count": {"bits": [11, 9]}, "$abc$new_n5": {"bits": [20], "hide_name": 1},
                     "alias": {"bits": [6]}},
    }


SMALL_ORDERS = {"cell_inv": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
                "cell_flop": ["CLK_N", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]}


def test_spice_text_small(monkeypatch):
    monkeypatch.setattr(ctrl, "is_flop", lambda kind: kind == "cell_flop")
    lines = ctrl.spice_text(small_module(), SMALL_ORDERS, "rtl/x.sv").splitlines()
    assert lines[0].startswith("* sendal_taps_ctrl") and "generated" in lines[0]
    assert lines[2] == ".subckt sendal_taps_ctrl CLK DIN EN RANGE D1 BIAS_EN RANGE_B VDD VSS"
    assert lines[3] == "xcount_1 CLK n1 EN VSS VSS VDD VDD count_1 cell_flop"
    assert lines[4] == "xgate1 count_1 VSS VSS VDD VDD n1 cell_inv"
    assert lines[-1] == ".ends sendal_taps_ctrl"


@pytest.mark.parametrize("garble", ["constant", "missing_pin", "extra_pin", "unknown_cell", "nameless_flop"])
def test_spice_text_garbled(monkeypatch, garble):
    monkeypatch.setattr(ctrl, "is_flop", lambda kind: kind == "cell_flop")
    module = small_module()
    cells = module["cells"]
    if garble == "constant":
        cells["$abc$1"]["connections"]["A"] = ["0"]
    elif garble == "missing_pin":
        del cells["$auto$2"]["connections"]["RESET_B"]
    elif garble == "extra_pin":
        cells["$abc$1"]["connections"]["B"] = [3]
    elif garble == "unknown_cell":
        cells["$abc$1"]["type"] = "cell_nand"
    else:
        cells["$auto$2"]["connections"]["Q"] = [20]
    with pytest.raises(ValueError):
        ctrl.spice_text(module, SMALL_ORDERS, "rtl/x.sv")


def test_pin_orders():
    text = ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n"
    assert ctrl.pin_orders(text, ["sky130_fd_sc_hd__inv_1"]) == {
        "sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]}
    with pytest.raises(ValueError):
        ctrl.pin_orders(text, ["sky130_fd_sc_hd__inv_1", "nokit_inv_1"])


def test_module_of_checks_ports():
    module = small_module()
    assert ctrl.module_of({"modules": {"sendal_taps_ctrl": module}}) is module
    module["ports"] = dict(reversed(list(module["ports"].items())))
    with pytest.raises(ValueError):
        ctrl.module_of({"modules": {"sendal_taps_ctrl": module}})
    with pytest.raises(ValueError):
        ctrl.module_of({"modules": {}})


# PRESET

def ic_values(text):
    return {node: value for node, value in re.findall(r"v\(([^)]+)\)=(\S+)", text)}


def test_preset_covers_every_flop():
    registers = ctrl.flops(ctrl.CIRCUIT.read_text())
    text = ctrl.preset_play("xdut.xctrl", 0)
    assert len(text.splitlines()) == len(registers)
    assert len(ic_values(text)) == 4 * len(registers)


@pytest.mark.parametrize("range_b", [0, 1])
def test_preset_levels(range_b):
    values = ic_values(ctrl.preset_play("xdut.xctrl", range_b))
    level = {0: "0", 1: "{vdd}"}
    for flop, value in (("xen_sync", 1), ("xstart_done", 1), ("xcount_7", 0), ("xcount_0", 0),
                        ("xrange_sync", range_b), ("xrange_held", range_b)):
        assert values[f"xdut.xctrl.{flop}.a_1108_47#"] == level[value], flop
        assert values[f"xdut.xctrl.{flop}.a_761_289#"] == level[value], flop
        assert values[f"xdut.xctrl.{flop}.a_1283_21#"] == level[1 - value], flop
        assert values[f"xdut.xctrl.{flop}.a_543_47#"] == level[1 - value], flop


def test_preset_ranges_differ_only_in_range_flops():
    low, high = ic_values(ctrl.preset_play("x", 0)), ic_values(ctrl.preset_play("x", 1))
    changed = {node.split(".")[1] for node in low if low[node] != high[node]}
    assert changed == {"xrange_meta", "xrange_sync", "xrange_held"}


@pytest.mark.parametrize("range_b", [0, 1, ctrl.RANGE_PARAMETER])
def test_preset_switches_hold_the_preset_levels(range_b):
    text = ctrl.preset_switches("xdut.xctrl", range_b)
    sources = dict(re.findall(r"(?m)^vctrl_level\d+ (ctrl_level\d+) 0 (\S+)$", text))
    held = {node: sources[source] for node, source in
            re.findall(r"(?m)^sctrl\d+ (\S+) (ctrl_level\d+) ctrl_preset 0 ctrl_preset_switch on$", text)}
    assert held == ic_values(ctrl.preset_play("xdut.xctrl", range_b))
    assert "vctrl_preset ctrl_preset 0 pwl(0 1 10p 0)" in text


@pytest.mark.parametrize("range_b", [2, -1, 0.5, "1", None])
def test_preset_switches_refuse_range(range_b):
    with pytest.raises(ValueError):
        ctrl.preset_switches("xdut.xctrl", range_b)


@pytest.mark.parametrize("range_b", [2, -1, 0.5, "1", None])
def test_preset_refuses_range(range_b):
    with pytest.raises(ValueError):
        ctrl.preset_play("xdut.xctrl", range_b)


def test_preset_range_parameter():
    values = ic_values(ctrl.preset_play("xctrl", ctrl.RANGE_PARAMETER))
    fixed = ic_values(ctrl.preset_play("xctrl", 1))
    assert values["xctrl.xrange_held.a_1108_47#"] == "{vdd*range_b}"
    assert values["xctrl.xrange_meta.a_543_47#"] == "{vdd*(1-range_b)}"
    assert {node for node in values if values[node] != fixed[node]} == {
        node for node in values if ".xrange_" in node}
    with pytest.raises(ValueError):
        ctrl.preset_play("xctrl", ctrl.RANGE_PARAMETER, supply="1.8")


@pytest.mark.parametrize("line", ["xmystery CLK D EN VSS VSS VDD VDD q sky130_fd_sc_hd__dfrtn_1",
                                  "xcount_9 CLK D EN VSS VSS VDD VDD q sky130_fd_sc_hd__dfrtp_1",
                                  "xCount CLK D EN VSS VSS VDD VDD q sky130_fd_sc_hd__dfrtn_1"])
def test_preset_refuses_unknown_flop(tmp_path, line):
    netlist = tmp_path / "ctrl.spice"
    netlist.write_text(ctrl.CIRCUIT.read_text().replace(".ends", line + "\n.ends"))
    with pytest.raises(ValueError):
        ctrl.preset_play("xdut.xctrl", 0, netlist)


def test_preset_refuses_netlist_without_flops(tmp_path):
    netlist = tmp_path / "ctrl.spice"
    netlist.write_text(".subckt sendal_taps_ctrl A VDD VSS\n.ends\n")
    with pytest.raises(ValueError):
        ctrl.preset_play("xdut.xctrl", 0, netlist)


def test_kit_flop_has_the_storage_nodes():
    text = ctrl.kit_spice().read_text()
    body = re.search(r"\.subckt sky130_fd_sc_hd__dfrtn_1 .*?\.ends", text, re.S).group(0)
    for node, _ in ctrl.FLOP_NODES["sky130_fd_sc_hd__dfrtn_1"]:
        assert f" {node} " in body


# PRESET IN NGSPICE

# Four copies share one deck: presets to range A and to range B, a preset through the deck's
# range_b of 1, and a range B preset under a RANGE pin held low, which the check must catch
# because the logic then mutes.
BITS = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1]
CLOCKS = 10


def din_pwl(bits):
    points, level = ["0 0"], 0
    for n, bit in enumerate(bits):
        if bit != level:
            launch = (n + 0.5) * PERIOD
            points += [f"{launch * 1e9:.4f}n {level * VDD}", f"{(launch + 200e-12) * 1e9:.4f}n {bit * VDD}"]
            level = bit
    return " ".join(points)


COPIES = ("a", "b", "parameter", "wrong")
SAVED = " ".join(f"v({signal}_{name})" for name in COPIES for signal in ("d1", "bias", "range_b"))


def preset_deck():
    copies = []
    for name, pin, preset in (("a", 0, 0), ("b", 1, 1), ("parameter", 1, ctrl.RANGE_PARAMETER), ("wrong", 0, 1)):
        copies.append(f"""vrange_{name} range_{name} 0 {{vdd*{pin}}}
xdut_{name} clk din en range_{name} d1_{name} bias_{name} range_b_{name} vdd 0 harness
{ctrl.preset_play(f'xdut_{name}.xctrl', preset)}""")
    return f"""sendal_taps_ctrl preset to play, tt
.lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {ctrl.kit_spice()}
.include {ctrl.CIRCUIT}
.option klu
.param vdd={VDD} period={PERIOD} range_b=1

* Loads of stage 1's input, the bias and OTA enables and the range inverter
.subckt harness CLK DIN EN RANGE D1 BIAS_EN RANGE_B VDD VSS
xctrl CLK DIN EN RANGE D1 BIAS_EN RANGE_B VDD VSS sendal_taps_ctrl
cd1 D1 VSS 10f
cbias BIAS_EN VSS 50f
crange RANGE_B VSS 10f
.ends

vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vclk clk_src 0 pulse(0 {{vdd}} {{period-100p}} 200p 200p {{period/2-200p}} {{period}})
rclk clk_src clk 50
vdin din_src 0 pwl({din_pwl(BITS)})
rdin din_src din 50

{chr(10).join(copies)}
.control
save {SAVED}
tran 1n {(CLOCKS + 0.5) * PERIOD:.6e}
wrdata preset.txt {SAVED}
.endc
.end
"""


def in_play(time, d1, bias, range_b, level):
    """True when BIAS_EN stays high from t = 0, RANGE_B stays at level and D1 holds each
    bit of DIN at the rising edge that takes it."""
    edges = np.arange(1, CLOCKS + 1) * PERIOD
    taken = np.interp(edges, time, d1) > VDD / 2
    switch = np.abs(range_b - level * VDD)
    return bool(np.min(bias) > 0.9 * VDD and np.max(switch) < 0.1 * VDD
                and np.array_equal(taken, np.array(BITS[:CLOCKS], dtype=bool)))


def test_preset_in_ngspice(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (tmp_path / "preset.sp").write_text(preset_deck())
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", "preset.sp"], cwd=tmp_path, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (tmp_path / "preset.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, done.stdout[-2000:]
    print(f"preset deck CPU {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f} s")

    columns = spicedata.read_table(tmp_path / "preset.txt", 6 * len(COPIES))
    time = columns[0]
    assert time[-1] > CLOCKS * PERIOD
    copy = {name: columns[6 * index + 1:6 * index + 6:2] for index, name in enumerate(COPIES)}
    assert in_play(time, *copy["a"], 0)
    assert in_play(time, *copy["b"], 1)
    assert in_play(time, *copy["parameter"], 1)
    assert not in_play(time, *copy["wrong"], 1)


# BENCH AND FLOW OUTPUT

def test_read_figures():
    text = "clocks = 2216\nfailed: a\nfailures = 3\nunknown_outputs = 0\n"
    assert ctrl.read_figures(text, ["failures", "unknown_outputs"]) == {"failures": 3, "unknown_outputs": 0}


@pytest.mark.parametrize("text", ["unknown_outputs = 0\n", "failures = 1\nfailures = 0\n", "failures = -1\n",
                                  "failures = x\n", "failures = 1.5\n", "failures =\n", ""])
def test_read_figures_garbled(text):
    with pytest.raises(ValueError):
        ctrl.read_figures(text, ["failures"])


def clean_metrics():
    return {log: {name: 0 for name in names} for log, names in ctrl.FLOW_VIOLATIONS.items()}


def test_flow_violations_add_up():
    metrics = clean_metrics()
    metrics["5_2_route.json"]["detailedroute__route__drc_errors"] = 3
    metrics["6_report.json"]["finish__timing__drv__max_slew"] = 2.0
    counts = ctrl.flow_violations(metrics)
    assert sum(counts.values()) == 5
    assert counts["detailedroute__route__drc_errors"] == 3


@pytest.mark.parametrize("value", [None, -1, 1.5, "0", True, float("nan")])
def test_flow_violations_garbled(value):
    metrics = clean_metrics()
    metrics["3_5_place_dp.json"]["detailedplace__design__violations"] = value
    if value is None:
        del metrics["3_5_place_dp.json"]["detailedplace__design__violations"]
    with pytest.raises(ValueError):
        ctrl.flow_violations(metrics)


def test_flow_violations_missing_log():
    metrics = clean_metrics()
    del metrics["5_2_route.json"]
    with pytest.raises(ValueError):
        ctrl.flow_violations(metrics)


LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database><categories/><cells/><items>{}</items></report-database>"""


def test_drc_items():
    item = "<item><category>'m1.1'</category><values><value>box: (0,0;1,1)</value></values></item>"
    assert ctrl.drc_items(LYRDB.format(item * 2)) == 2
    assert ctrl.drc_items(LYRDB.format("")) == 0


@pytest.mark.parametrize("text", ["", "<report-database>", "<other><items/></other>",
                                  "<report-database></report-database>"])
def test_drc_items_garbled(text):
    with pytest.raises(Exception):
        ctrl.drc_items(text)


def test_read_slack():
    text = "worst setup slack = 8.675\nworst hold slack = -0.0321\n"
    assert ctrl.read_slack(text, "setup") == pytest.approx(8.675)
    assert ctrl.read_slack(text, "hold") == pytest.approx(-0.0321)


@pytest.mark.parametrize("text", ["worst setup slack = 1e+30\n", "worst setup slack = nan\n",
                                  "worst setup slack = INF\n", "worst hold slack = 1\n",
                                  "worst setup slack = 1\nworst setup slack = 2\n", ""])
def test_read_slack_garbled(text):
    with pytest.raises(ValueError):
        ctrl.read_slack(text, "setup")
