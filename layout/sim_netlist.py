#!/usr/bin/env python3
# Simulation netlist of the extracted bipolar array

import re
import sys
from pathlib import Path

NPN = re.compile(r"^(X\S+\s+(?:\S+\s+){4}npn13g2\b.*)$", re.IGNORECASE)


def without_self_heating(text):
    """Give every npn13G2 instance selft=0, as in the schematic."""
    lines = []
    count = 0
    for line in text.splitlines():
        match = NPN.match(line)
        if match:
            if re.search(r"\bselft\s*=", line, re.IGNORECASE):
                raise ValueError(f"instance already sets selft: {line}")
            line = f"{line} selft=0"
            count += 1
        lines.append(line)
    if count == 0:
        raise ValueError("no npn13G2 instance found")
    if not any(line.lower().startswith(".subckt ") for line in lines):
        raise ValueError("no subcircuit found")
    return "\n".join(lines) + "\n", count


def main(source, target):
    text, count = without_self_heating(Path(source).read_text())
    Path(target).write_text(text)
    print(f"wrote {target}: {count} npn13G2 instances with selft=0")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: sim_netlist.py EXTRACTED.spice OUT.spice")
    main(sys.argv[1], sys.argv[2])
