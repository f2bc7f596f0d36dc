# Extracted netlist for simulation

import sys
from pathlib import Path


def simulated(text):
    """Magic's netlist without its shorted npn13G2 dummies, every unit at selft=0: (text, dummies, units)."""
    lines, dummies, units, skipping = [], 0, 0, False
    for line in text.splitlines():
        if skipping and line.startswith("+"):
            continue
        words = line.split()
        skipping = False
        if len(words) > 5 and words[0][0] in "Xx" and words[5].lower() == "npn13g2":
            # Drop a dummy whose collector, base and emitter are one net, since ngspice's VBIC finds
            # no operating point in a large circuit that holds such a device.
            if len(set(words[1:4])) == 1:
                dummies += 1
                skipping = True
                continue
            units += 1
            if not any(word.lower().startswith("selft=") for word in words[6:]):
                line += " selft=0"
        lines.append(line)
    if not any(line.lower().startswith(".subckt") for line in lines) or not units:
        raise ValueError("no .subckt with npn13G2 units")
    return "\n".join(lines) + "\n", dummies, units


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: extracted.py MAGIC.spice OUT.spice")
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text, dummies, units = simulated(source.read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"extracted: {source}: {error}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"extracted: {units} npn13G2 units at selft=0, {dummies} shorted dummies left out, written to {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
