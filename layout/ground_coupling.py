"""Writes the extracted array with each coupling capacitor between two signal nets split into
two capacitors of the same value to VSS.

Magic's extraction couples every unit to the units of the neighbouring columns. Those few
tens of aF turn 64 resistor chains into a mesh, and the matrix fill-in made each factorisation
of the analog core about 30 times slower. Split to ground, every node keeps the capacitance it
sees when its neighbour is quiet. Capacitors to VSS or VREF are kept as they are.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "build" / "extracted" / "sendal_taps_array.spice"
TARGET = ROOT / "build" / "extracted" / "sendal_taps_array_grounded.spice"
SUPPLIES = {"VSS", "VREF"}


def ground_coupling(lines):
    """The netlist lines with coupling capacitors split, and the number split."""
    result, split = [], 0
    for line in lines:
        if not line[:1] in "cC":
            result.append(line)
            continue
        fields = line.split()
        if len(fields) != 4:
            raise ValueError(f"unexpected capacitor line: {line}")
        name, first, second, value = fields
        float(value)
        if first in SUPPLIES or second in SUPPLIES:
            result.append(line)
            continue
        result += [f"{name}_a {first} VSS {value}", f"{name}_b {second} VSS {value}"]
        split += 1
    return result, split


def main():
    if not SOURCE.is_file():
        sys.exit(f"{SOURCE} is missing: run signoff extract on signoff/sendal_taps_array.toml first")
    lines, split = ground_coupling(SOURCE.read_text().splitlines())
    if split == 0:
        sys.exit(f"{SOURCE} holds no coupling capacitor, so it is not Magic's extraction with parasitics")
    TARGET.write_text("\n".join(lines) + "\n")
    print(f"split {split} coupling capacitors to VSS in {TARGET.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
