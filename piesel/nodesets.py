"""Write the benches' .nodeset files from an operating point of the whole reference.

The operating point of the reference has several solutions (zero current, the diodes off, the
error amplifier starved), and Newton's method from zero finds the right one only slowly or not at
all. The DC and AC benches therefore start from a printed solution. Nodes in the upper half of
the supply are written relative to {vdd}, so that a supply sweep keeps them, and each value moves
linearly with {iload} between the solutions at no load and 2 mA.

    python3 -m piesel.nodesets NO_LOAD_FILE FULL_LOAD_FILE
    python3 -m piesel.nodesets SWEEP.raw
    python3 -m piesel.nodesets typ=SWEEP.raw slow=SWEEP.raw fast=SWEEP.raw

The last form writes one set of nodesets for each corner, chosen by the corner's vdd_logic. At
-40 C the typical corner's solution is too far from the slow corner's for Newton's method, and
whether the gmin steps that follow recover is a matter of chance.

reads the output of ngspice's `print all` of a deck that wires the blocks as cells/piesel.spice
does, at no load and at 2 mA, or an ASCII raw file of a load sweep of the whole reference whose first and last points are those
two loads (benches/nodes.sp writes one, with the nodes under xpiesel), and writes benches/nodesets_top.inc (nodes under the instance xpiesel) and
benches/nodesets_blocks.inc (the blocks wired at the top of a deck).
"""

import math
import re
import sys
from pathlib import Path

# Nodes of the blocks themselves, not of the kit's device subcircuits or the repeated shifters
KEEP = re.compile(r"^(?:[a-z_0-9]+|x(?:core|support|amp|bank|comparator|shift)\.[a-z_0-9]+"
                  r"|xbuffer\.xamp\.[a-z_0-9]+)$")
SKIP = {"vdd", "vdd_src", "vdd_logic", "ctl", "ctl_src", "vg_amp"}
# The npn13G2 arrays' terminals, which the reference's benches leave to settle with the rest. Held
# by a nodeset, a unit npn13G2 at 0.30 to 0.42 V finds no operating point at 105 C by Newton's
# method alone, so the fast corner's first point needed gmin stepping: supply_check at fast took
# 118 s of analysis with them, 14 s without. The blocks' nodesets keep them: core_states moves the
# supply off the corner's, and at slow and 3.6 V its first point found no solution without them.
ARRAYS = {"va", "vb", "xcore.vq", "xsupport.df"}
PORTS = {"vref", "cmp", "core_ok_lv"}
VDD = 3.3


def parse(text):
    """Return {node: volts} from `print all` lines."""
    nodes = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([^\s=]+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue

        # Stop at a garbled value rather than leave its node out of the nodesets
        try:
            volts = float(match.group(2))
        except ValueError:
            volts = math.nan
        if not math.isfinite(volts):
            raise ValueError(f"{match.group(1)} has the value {match.group(2)!r}, not a voltage")
        nodes[match.group(1)] = volts
    if not nodes:
        raise ValueError("no node voltages found")
    return nodes


FULL_LOAD = 2e-3


def parse_raw(text):
    """Return one {node: volts} for each point of an ASCII raw file, voltages only."""
    lines = text.splitlines()
    try:
        count = next(int(line.split(":")[1]) for line in lines if line.startswith("No. Variables:"))
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise ValueError("not an ASCII raw file: its header is incomplete") from None
    variables = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 3:
            raise ValueError(f"garbled variable line {line!r}")
        variables.append((fields[1], fields[2]))
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if fields:
            numbers.append(fields[-1])
    if not numbers or len(numbers) % count:
        raise ValueError(f"{len(numbers)} values for {count} variables")
    points = []
    for first in range(0, len(numbers), count):
        point = {}
        for (name, kind), number in zip(variables, numbers[first:first + count]):
            try:
                volts = float(number)
            except ValueError:
                volts = math.nan
            if not math.isfinite(volts):
                raise ValueError(f"{name} has the value {number!r}, not a number")
            if kind == "voltage":
                node = name[2:-1] if name.startswith("v(") else name
                point[node.removeprefix("xpiesel.")] = volts
        points.append(point)
    if not points[0]:
        raise ValueError("no node voltages found")
    return points


def nodeset_lines(nodes, loaded, prefix, vdd=VDD, arrays=True):
    """Return .nodeset continuation lines for the kept nodes, the upper ones relative to vdd.

    arrays=False leaves out the terminals of the npn13G2 arrays (ARRAYS).
    """
    entries = []
    for name in sorted(nodes):
        if name in SKIP or not (arrays or name not in ARRAYS) or not KEEP.match(name) \
                or name.startswith(("i(", "@")):
            continue
        volts = nodes[name]
        slope = (loaded[name] - volts) / FULL_LOAD
        base = f"vdd-{vdd - volts:.4f}" if volts > vdd / 2 else f"{volts:.4f}"
        value = f"{{{base}{slope:+.2f}*iload}}" if abs(slope * FULL_LOAD) >= 1e-3 else \
            (f"{{{base}}}" if volts > vdd / 2 else base)
        entries.append(f"v({'' if name in PORTS else prefix}{name})={value}")
    lines = []
    for start in range(0, len(entries), 4):
        lines.append("+ " + " ".join(entries[start:start + 4]))
    return lines


def write(nodes, loaded, path, prefix, arrays=True):
    lines = nodeset_lines(nodes, loaded, prefix, arrays=arrays)
    if not lines:
        raise ValueError("no node of the reference to write")
    text = ["* Nodesets of the reference, written by python3 -m piesel.nodesets; do not edit.",
            ".nodeset " + lines[0][2:]] + lines[1:]
    Path(path).write_text("\n".join(text) + "\n")
    print(f"wrote {path}")


# Each corner's set is chosen by the corner's logic supply (1.2, 1.08 and 1.32 V)
CORNERS = {"slow": "vdd_logic < 1.14", "fast": "vdd_logic > 1.26", "typ": None}
HEADER = "* Nodesets of the reference, written by python3 -m piesel.nodesets; do not edit."


def write_corners(sweeps, path, prefix, arrays=True):
    """Write one nodeset set a corner; sweeps maps a corner to (no load, full load, supply)."""
    if "typ" not in sweeps or set(sweeps) - set(CORNERS):
        raise ValueError(f"corners {sorted(sweeps)}: typ and any of slow and fast expected")
    text = [HEADER]
    others = [corner for corner in CORNERS if corner in sweeps and CORNERS[corner]]
    for number, corner in enumerate(others + ["typ"]):
        nodes, loaded, vdd = sweeps[corner]
        lines = nodeset_lines(nodes, loaded, prefix, vdd, arrays)
        if not lines:
            raise ValueError(f"no node of the reference to write at {corner}")
        if CORNERS[corner]:
            text.append(f".{'if' if number == 0 else 'elseif'} ({CORNERS[corner]})")
        elif others:
            text.append(".else")
        text += [".nodeset " + lines[0][2:]] + lines[1:]
    if others:
        text.append(".endif")
    Path(path).write_text("\n".join(text) + "\n")
    print(f"wrote {path}")


def read_sweep(path):
    """No-load and full-load points of a load sweep, and the supply of its corner."""
    points = parse_raw(Path(path).read_text())
    if len(points) < 2:
        raise ValueError(f"{path}: the sweep has one point, two loads expected")
    return points[0], points[-1], points[0].get("vdd_src", VDD)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    benches = Path(__file__).resolve().parent.parent / "benches"
    if argv and all("=" in argument for argument in argv):
        sweeps = {}
        for argument in argv:
            corner, path = argument.split("=", 1)
            sweeps[corner] = read_sweep(path)
        for corner, (nodes, loaded, _) in sweeps.items():
            missing = sorted(set(nodes) - set(loaded))
            if missing:
                raise ValueError(f"{corner}: the full-load point lacks {len(missing)} nodes, {missing[0]} first")
        write_corners(sweeps, benches / "nodesets_top.inc", "xpiesel.", arrays=False)
        write_corners(sweeps, benches / "nodesets_blocks.inc", "")
        return 0
    if len(argv) == 1 and argv[0].endswith(".raw"):
        points = parse_raw(Path(argv[0]).read_text())
        if len(points) < 2:
            raise ValueError("the sweep has one point, two loads expected")
        nodes, loaded = points[0], points[-1]
    elif len(argv) == 2:
        nodes = parse(Path(argv[0]).read_text())
        loaded = parse(Path(argv[1]).read_text())
    else:
        print(__doc__, file=sys.stderr)
        return 2
    missing = sorted(set(nodes) - set(loaded))
    if missing:
        raise ValueError(f"the full-load file lacks {len(missing)} nodes, {missing[0]} first")
    write(nodes, loaded, benches / "nodesets_top.inc", "xpiesel.", arrays=False)
    write(nodes, loaded, benches / "nodesets_blocks.inc", "")
    return 0


if __name__ == "__main__":
    sys.exit(main())
