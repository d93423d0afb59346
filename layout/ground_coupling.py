"""Writes the extracted array with each coupling capacitor between two signal nets split into
two capacitors of the same value to VSS, and the capacitors that then lie in parallel merged.

Magic's extraction couples every unit to the units of the neighbouring columns. Those few
tens of aF turn 64 resistor chains into a mesh, and the matrix fill-in made each factorisation
of the analog core about 30 times slower. Split to ground, every node keeps the capacitance it
sees when its neighbour is quiet. Capacitors to VSS or VREF are kept as they are.

After the split most nets hold several capacitors to VSS, one from each neighbour. Capacitors
between the same two nets add exactly, so each such set is written as one capacitor of their
sum, named after the first of them. That leaves about a quarter of the capacitor lines, which
ngspice loads, stamps and checks for truncation error at every time step.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "build" / "extracted" / "sendal_taps_array.spice"
TARGET = ROOT / "build" / "extracted" / "sendal_taps_array_grounded.spice"
SUPPLIES = {"VSS", "VREF"}


def capacitor(line):
    """(name, first net, second net, farads) of a capacitor line."""
    fields = line.split()
    if len(fields) != 4:
        raise ValueError(f"unexpected capacitor line: {line}")
    name, first, second, value = fields
    return name, first, second, float(value)


def ground_coupling(lines):
    """The netlist lines with coupling capacitors split, and the number split."""
    result, split = [], 0
    for line in lines:
        if not line[:1] in "cC":
            result.append(line)
            continue
        name, first, second, value = capacitor(line)
        if first in SUPPLIES or second in SUPPLIES:
            result.append(line)
            continue
        result += [f"{name}_a {first} VSS {value!r}", f"{name}_b {second} VSS {value!r}"]
        split += 1
    return result, split


def merge_parallel(lines):
    """The netlist lines with the capacitors of each subcircuit between the same two nets
    merged into one at the place of the first, and the number of capacitor lines removed."""
    result, removed = [], 0
    merged = {}           # (net, net) -> [index in result, name, net, net, farads], within one subcircuit
    for line in lines:
        if line.lower().startswith((".subckt", ".ends")):
            merged = {}
        if not line[:1] in "cC":
            result.append(line)
            continue
        name, first, second, value = capacitor(line)
        if first == second:
            raise ValueError(f"capacitor with both ends on one net: {line}")
        nets = tuple(sorted((first, second)))
        if nets in merged:
            kept = merged[nets]
            kept[4] += value
            removed += 1
        else:
            kept = merged[nets] = [len(result), name, first, second, value]
            result.append(None)
        index, kept_name, kept_first, kept_second, total = kept
        result[index] = f"{kept_name} {kept_first} {kept_second} {total!r}"
    return result, removed


def main():
    if not SOURCE.is_file():
        sys.exit(f"{SOURCE} is missing: run signoff extract on signoff/sendal_taps_array.toml first")
    lines, split = ground_coupling(SOURCE.read_text().splitlines())
    if split == 0:
        sys.exit(f"{SOURCE} holds no coupling capacitor, so it is not Magic's extraction with parasitics")
    lines, removed = merge_parallel(lines)
    TARGET.write_text("\n".join(lines) + "\n")
    kept = sum(1 for line in lines if line[:1] in "cC")
    print(f"split {split} coupling capacitors to VSS and merged {removed} parallel ones, "
          f"{kept} capacitors left, in {TARGET.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
