"""One tap's part of the array netlist that signoff hands a bench, as a subcircuit of its own."""

import os
import re
from pathlib import Path

RAILS = ("SUMP", "SUMN", "VREF", "VSS")


def _array_lines(netlist):
    match = re.search(r"(?ims)^\.subckt\s+sendal_taps_array\s.*?^\.ends\b", netlist)
    if not match:
        raise ValueError("the netlist holds no sendal_taps_array subcircuit")
    lines, current = [], ""
    for line in match.group(0).splitlines()[1:-1]:
        if line.startswith("+"):
            current += " " + line[1:]
            continue
        if current:
            lines.append(current)
        current = line
    if current:
        lines.append(current)
    return [line.split() for line in lines if line.strip() and not line.startswith("*")]


def tap_netlist(netlist, tap):
    """The drivers of tap, its two elements and every capacitance on their nets, cut out
    of the array, as .subckt sendal_taps_tap D DB SUMP SUMN VREF VSS.

    With both summing nodes held by sources, the other taps reach the tap's element
    currents only through capacitance to their static nets, which is kept here to VSS.
    """
    devices = _array_lines(netlist)
    gate, gate_b = f"D{tap}", f"DB{tap}"
    drivers = [d for d in devices if d[0][0] in "Xx" and "fet_01v8" in " ".join(d) and d[2] in (gate, gate_b)]
    if len(drivers) < 4:
        raise ValueError(f"found {len(drivers)} driver devices on {gate} and {gate_b}")

    # The elements' nets, from the driver outputs along the resistor chains
    nets = {gate, gate_b} | {d[1] for d in drivers} | {d[3] for d in drivers}
    nets -= set(RAILS)
    resistors = [d for d in devices if d[0][0] in "Xx" and "res_" in " ".join(d)]
    grown = True
    while grown:
        grown = False
        for device in resistors:
            ends = set(device[1:3])
            if ends & nets and not ends <= nets | set(RAILS):
                nets |= ends - set(RAILS)
                grown = True
    if not any(set(d[1:3]) & {"SUMP", "SUMN"} and set(d[1:3]) & nets for d in resistors):
        raise ValueError(f"tap {tap}'s elements reach neither summing node")

    kept = [d for d in drivers]
    kept += [d for d in resistors if set(d[1:3]) & nets]
    for device in devices:
        name = device[0]
        if name[0] in "Cc":
            ends = device[1:3]
            if not set(ends) & nets:
                continue
            kept.append([name] + [end if end in nets or end in RAILS else "VSS" for end in ends] + device[3:])
        elif "cap_mim" in " ".join(device) and set(device[1:3]) <= {"VREF", "VSS"}:
            kept.append(device)

    body = "\n".join(" ".join(device) for device in kept)
    return f".subckt sendal_taps_tap {gate} {gate_b} SUMP SUMN VREF VSS\n{body}\n.ends sendal_taps_tap\n"


def write_tap(folder, tap):
    """Writes tap's subcircuit, cut from the array that signoff hands the bench, to
    folder/tap.spice and returns its path."""
    path = Path(folder) / "tap.spice"
    path.write_text(tap_netlist(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), tap))
    return path
