import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
from ground_coupling import ground_coupling, merge_parallel  # noqa: E402

NETLIST = """.subckt part A B VSS VREF
X0 A n1 VSS sky130_fd_pr__res_high_po_0p35 l=7.07
C0 A B 2e-17
C1 A VSS 1e-17
C2 B A 3e-17
C3 n1 VREF 4e-17
.ends
.subckt other A VSS
C0 A VSS 5e-17
.ends""".splitlines()


def capacitors(lines):
    return [line.split() for line in lines if line[:1] in "cC"]


def test_split_then_merge_keeps_each_net_total():
    split, count = ground_coupling(NETLIST)
    assert count == 2
    merged, removed = merge_parallel(split)
    caps = {tuple(fields[1:3]): float(fields[3]) for fields in capacitors(merged)}
    # A sees C0, C1 and C2; B sees C0 and C2; n1 keeps its capacitor to VREF
    assert caps[("A", "VSS")] == pytest.approx(6e-17)
    assert caps[("B", "VSS")] == pytest.approx(5e-17)
    assert caps[("n1", "VREF")] == pytest.approx(4e-17)
    assert removed == 3
    # The second subcircuit's capacitor on A is its own
    assert merged[-2:] == ["C0 A VSS 5e-17", ".ends"]


def test_merged_capacitor_keeps_first_name_and_place():
    merged, removed = merge_parallel(["C7 X Y 1e-15", "R1 X Y 1k", "C8 Y X 2e-15"])
    assert removed == 1
    assert merged[1] == "R1 X Y 1k" and len(merged) == 2
    name, first, second, value = merged[0].split()
    assert (name, first, second) == ("C7", "X", "Y") and float(value) == pytest.approx(3e-15)


def test_unreadable_capacitor_fails():
    with pytest.raises(ValueError):
        merge_parallel(["C1 X Y 1e-15 m=2"])
    with pytest.raises(ValueError):
        merge_parallel(["C1 X Y one"])
    with pytest.raises(ValueError):
        merge_parallel(["C1 X X 1e-15"])
