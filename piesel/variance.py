"""The VREF error and input offset of one die, split by device group.

    python3 -m piesel.variance               one die, as a command bench of the sign-off tool
    python3 -m piesel.variance table FOLDER  the sigma of each group over the dies of a run

For each group the die's netlist is copied with mm_ok=0 on every kit device outside the group,
and the whole reference, every logic line low so that pair 0 is in the loop, is solved at an
operating point. Note that a device with mm_ok=0 draws no random numbers, so the kept group takes
a draw of its own under the die's seed: each group's spread is right, but the groups of one seed
are not the parts of that seed's whole die, and only their sigmas add.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from .die import DieError, batch, environment
from .netlist import NetlistError, logical_lines
from .post import BenchError, check_core, core_ratio

ROOT = Path(__file__).resolve().parent.parent
REFERENCE = ROOT / "benches" / "reference.inc"
TARGET = 0.6
RESULTS = ("error_ppm", "offset_uv", "vbg_v")

# Kit devices that carry a mismatch switch
KIT = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos", "npn13G2", "rppd", "rhigh",
       "rsil", "cap_cmim"}
MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
CANDIDATE = re.compile(r"xp[ab]\d+")


def is_candidate(name, model):
    return model in MOS and CANDIDATE.fullmatch(name.lower()) is not None


# Device groups: each is a list of (cell, test of the instance name and model)
GROUPS = {
    "npn_array": [("banba_core", lambda name, model: model == "npn13G2")],
    "core_resistors": [("banba_core", lambda name, model: model == "rppd")],
    "core_mirror": [("banba_core", lambda name, model: model in MOS)],
    "candidates": [("candidate_bank", is_candidate)],
    "amplifier_rest": [("error_amp", lambda name, model: True),
                       ("candidate_bank", lambda name, model: not is_candidate(name, model))],
    "buffer": [("output_buffer", lambda name, model: True)],
    "core_support": [("core_support", lambda name, model: True)],
}
WHOLE = "whole_die"


def split_instance(line):
    """(name, model, body, comment) of a subcircuit instance line, the model being its last bare word."""
    body, _, comment = line.partition(";")
    body = re.sub(r"\s*=\s*", "=", body.strip())
    words = body.split()
    bare = [word for word in words[1:] if "=" not in word]
    if len(bare) < 2:
        raise NetlistError(f"instance line without nodes or a model: {line!r}")
    return words[0], bare[-1], body, comment


def parse(text):
    """Return the logical lines and, for each subcircuit, its first and last line and its instances."""
    lines = logical_lines(text)
    subcircuits = {}
    current = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt {words[1] if len(words) > 1 else ''} inside {current}")
            if len(words) < 2:
                raise NetlistError(f"unnamed .subckt at logical line {index + 1}")
            current = words[1]
            subcircuits[current] = {"start": index, "instances": []}
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f".ends outside a subcircuit at logical line {index + 1}")
            subcircuits[current]["end"] = index
            current = None
        elif keyword[0] == "x" and current is not None:
            name, model, _, _ = split_instance(line)
            subcircuits[current]["instances"].append((index, name, model))
    if current is not None:
        raise NetlistError(f".subckt {current} has no .ends")
    if not subcircuits:
        raise NetlistError("the netlist defines no subcircuit")
    return lines, subcircuits


def owners(subcircuits, cells):
    """Map each subcircuit to the cell that instantiates it, directly or through others."""
    owner = {}
    for cell in cells:
        if cell not in subcircuits:
            raise NetlistError(f"the netlist has no cell {cell}")
        pending = [cell]
        while pending:
            name = pending.pop()
            if owner.get(name, cell) != cell:
                raise NetlistError(f"{name} is used by both {owner[name]} and {cell}")
            owner[name] = cell
            pending += [model for _, _, model in subcircuits[name]["instances"]
                        if model in subcircuits and model not in owner]
    return owner


def group_netlist(text, group):
    """The netlist with mm_ok=0 on every kit device outside the group; group None keeps them all."""
    lines, subcircuits = parse(text)
    tests = GROUPS[group] if group else []
    owner = owners(subcircuits, sorted({cell for groups in GROUPS.values() for cell, _ in groups}))
    kept = 0
    for subcircuit, entry in subcircuits.items():
        cell = owner.get(subcircuit)
        for index, name, model in entry["instances"]:
            if model not in KIT:
                continue
            if group is None or any(cell == wanted and test(name, model) for wanted, test in tests):
                kept += 1
                continue
            _, _, body, comment = split_instance(lines[index])
            body = re.sub(r"\s+mm_ok=\S+", "", body, flags=re.IGNORECASE) + " mm_ok=0"
            lines[index] = body + (f" ;{comment}" if comment else "")
    if kept == 0:
        raise NetlistError(f"no kit device of the netlist belongs to {group or 'the die'}")
    return "\n".join(lines) + "\n", kept


def reference_body():
    """The whole reference at rest, as the benches wire it, with its includes made absolute."""
    lines = REFERENCE.read_text().splitlines()
    body = []
    for line in lines:
        if line.lower().startswith(".include "):
            line = f".include {ROOT / line.split(None, 1)[1].strip()}"
        body.append(line)
    return body


def deck(header, netlist):
    # Print the error and the offset themselves, since echo keeps six digits of a node voltage
    lines = ["piesel variance split, one group of a die", f".include {header}", f".include {netlist}"]
    lines += reference_body()
    lines += [".control", "set num_threads=1", "op",
              f"let error_ppm = 1e6 * (v(vref) / {TARGET} - 1)",
              "let offset_uv = 1e6 * (v(xpiesel.va) - v(xpiesel.vb))",
              "let vbg_v = v(xpiesel.vbg)"]
    lines += [f'echo "result {name} = $&{name}"' for name in RESULTS]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_results(path):
    """The result lines of a group's log; a missing or garbled log fails."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    results = {}
    for name, value in re.findall(r"^result (\w+) = (\S+)\s*$", path.read_text(), re.MULTILINE):
        try:
            results[name] = float(value)
        except ValueError:
            raise BenchError(f"{path}: {name} reads {value!r}, not a number") from None
    wanted = set(RESULTS)
    if set(results) != wanted or not all(math.isfinite(value) for value in results.values()):
        raise BenchError(f"{path} lacks {', '.join(sorted(wanted - set(results))) or 'finite results'}")
    return results


def run_die(corner):
    """Solve every group's copy of the die; returns {group: (vref error %, va - vb in mV)}."""
    folder = corner["folder"]
    text = Path(corner["netlist"]).read_text()
    figures = {}
    for group in list(GROUPS) + [WHOLE]:
        netlist, kept = group_netlist(text, None if group == WHOLE else group)
        (folder / f"{group}.spice").write_text(netlist)
        (folder / f"{group}.sp").write_text(deck(corner["header"], folder / f"{group}.spice"))
        print(f"{group}: {kept} kit devices keep their mismatch")
        batch(corner, f"{group}.sp", f"{group}.log")
        results = read_results(folder / f"{group}.log")
        check_core(core_ratio(results["vbg_v"]))
        figures[group] = (1e-4 * results["error_ppm"], 1e-3 * results["offset_uv"])
        print(f"{group}: vref error {figures[group][0]:.4f}%, va - vb {figures[group][1]:.4f} mV")
    return figures


def table(folder):
    """Sigma of each group's figures over the dies in the run folder, as text lines."""
    logs = sorted(Path(folder).glob("*/command.log"))
    values = {}
    for log in logs:
        for name, value in re.findall(r"^((?:vref_error_pct|offset_mv)_\w+) = (\S+)\s*$",
                                      log.read_text(), re.MULTILINE):
            try:
                values.setdefault(name, []).append(float(value))
            except ValueError:
                raise BenchError(f"{log}: {name} reads {value!r}, not a number") from None
    dies = {len(entries) for entries in values.values()}
    if not logs or len(dies) != 1 or dies.pop() < 2:
        raise BenchError(f"{folder} holds no two dies with every group's figures")
    rows = [f"{'group':<16} {'sigma of VREF error (%)':>24} {'sigma of va - vb (mV)':>22}"]
    squares = [0.0, 0.0]
    for group in list(GROUPS) + [WHOLE]:
        try:
            error = np.std(values[f"vref_error_pct_{group}"], ddof=1)
            offset = np.std(values[f"offset_mv_{group}"], ddof=1)
        except KeyError:
            raise BenchError(f"{folder} has no figures of the group {group}") from None
        if group != WHOLE:
            squares = [squares[0] + error ** 2, squares[1] + offset ** 2]
        rows.append(f"{group:<16} {error:>24.4f} {offset:>22.4f}")
    rows.append(f"{'root sum square':<16} {math.sqrt(squares[0]):>24.4f} {math.sqrt(squares[1]):>22.4f}")
    rows.append(f"{len(logs)} dies from {folder}")
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv[:1] == ["table"] and len(argv) == 2:
            print("\n".join(table(argv[1])))
            return 0
        if argv:
            print(__doc__, file=sys.stderr)
            return 2
        figures = run_die(environment())
    except (DieError, BenchError, NetlistError, OSError) as error:
        print(f"variance failed: {error}", file=sys.stderr)
        return 1
    for group, (error, offset) in figures.items():
        print(f"vref_error_pct_{group} = {error:.6g}")
        print(f"offset_mv_{group} = {offset:.6g}")
    used = os.times()
    print(f"note: this die used {used.user + used.system + used.children_user + used.children_system:.0f} s "
          "of CPU time, its ngspice runs included")
    return 0


if __name__ == "__main__":
    sys.exit(main())
