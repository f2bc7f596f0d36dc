"""One mismatch die: DC contests, the selection rule, every pair in the loop, and VREF over temperature.

    python3 -m piesel.die mismatch     the mismatch set's figures for one die
    python3 -m piesel.die choice       the same contests, then the whole-circuit transient
    python3 -m piesel.die choice --slow-ramp
                                       the same, with a 1 ms supply ramp and rst_n released at 5 us

It runs where the sign-off tool starts a command bench: $SIGNOFF_HEADER and $SIGNOFF_NETLIST hold
the corner's models, seed and cells, $SIGNOFF_DIR is the die's folder, and the project root is
the working directory. Every DC simulation of one die runs in this one process, so the draw of the
die is the same for each state.
"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from .accuracy import signed_worst_error_pct
from .netlist import logical_lines
from .ngshared import Ngspice, SpiceError, osdi_paths
from .post import BenchError, check_core, powerup, read_transient, strobe_edges
from .selection import choice_match, margin, run_contests

ROOT = Path(__file__).resolve().parent.parent
NODESETS = ROOT / "benches" / "nodesets_top.inc"
TARGET = 0.6
PAIRS = 8
CONTEST, CMP_ON = 16, 19
TEMP_STEP = 13.0
TEMP_RANGE = (-40.0, 105.0)
BEFORE_CONTEST = 6e-6  # the comparator's warm-up of 4 cycles at 1 MHz, and 2 us to spare
DECIDED = 100e-9  # the comparator's decision after the strobe's rise, its second stage about 25 ns
PAST_READY = 30e-6  # a choice transient's least run after ready, past the closing settle
SAME_SUPPLY = 1e-3  # a transient's supply within 1 mV of the corner's counts as the DC die's supply
PORTS = ("vref",)  # cmp and core_ok_lv follow dc_top's sources
UNIT_DEPTH = 5  # dots in xpiesel.xcore.x1x.xg1.xq1.t, a node inside a unit npn13G2
# The terminals of the npn13G2 arrays, the core's and the current test's foot, never get a starting
# value. A unit npn13G2 held at a fixed voltage of 0.30 to 0.42 V finds no operating point at 105 C
# by Newton's method alone, at any tolerance (alone in a deck of its own, fast models), and with the
# arrays' terminals among the nodesets every state of a fast die needed gmin stepping; left free,
# the arrays' nodes settle with the rest (doc/failures/die-operating-points.rst).
ARRAY_NODES = ("xpiesel.va", "xpiesel.vb", "xpiesel.xcore.vq", "xpiesel.xsupport.df")
# ngspice's last resort after gmin and source stepping, a 10 us transient from zero: in the sign-off
# run of 3bdc10b it ran in 44 of the 96 dies and brought none of them to an operating point. A step
# size of 0 turns it off.
NO_OPTRAN = "optran 1 1 1 0 1u 0"
# A state is the last point of a DC sweep that releases pins. Each starting value (the die's last
# solution of the same kind, or the benches' nodesets) is a current PIN_GAIN (v(node) - volts)
# into its node: 1 S at the sweep's first point, a decade less at each step, none at its last.
# The first point is an operating point with the pinned nodes held near their values, and each
# later point starts from the one before, so the state is reached by continuation. ngspice's own
# .nodeset fixes its nodes until Newton's method converges with them fixed, and on this circuit's
# 20,000 nodes each nodeset costs about 2.5 ms in every such iteration: the fast corner's closed
# loop took 14.0 s and 26 iterations from 277 nodesets, and 1.1 s and 50 iterations released.
RELEASE = "dc vrelax 0 9 1"
RELEASE_POINTS = 10
# A release in quarter decades, the next attempt when the decades' steps fail: at typ, seed 1, the
# survivor's loop at 53 C stopped at the sixth point of the decades (1e-5 S), and gmin stepping then
# took 5,684 iterations and 115 s.
RELEASE_FINE = "dc vrelax 0 9 0.25"
PIN_GAIN = "(v(relax) < 8.5 ? pow(10, -v(relax)) : 0)"
# The closed loops of pairs 1 to 7 differ in their logic lines alone and run as one nested sweep
# (Die.closed_loops), vrelax inside vstate, each state starting from the one before: 9.8 s of
# analysis and a source at typ, seed 1, against about 5.5 s a state one at a time (a reset and a
# release).

# Each attempt may take gmin stepping at the release's first point; the last attempt, from the
# shared starting values with source stepping too, may serve three states of a die, and a die that
# needs it a fourth time stops and counts as failed.
MAX_STEPPED = 3
# A choice transient that stops with a timestep too small runs again with this largest step, in
# place of the bench's 100 ns: slow die 1 of the sign-off's draw stops at 13.08 us at 100 ns and
# runs through at 20 ns, in 762 s of analysis (doc/failures/transient-timestep.rst)
FINE_STEP = "20n"

# A 0.1 fF capacitor from every node to ground, the transient's last attempt
# Fast choice die 1 stopped at 131.0 us, at a contest's edge, with the 100 ns and the 20 ns
# largest step, and ran through with it (doc/failures/transient-timestep.rst).
CSHUNT = "cshunt=1e-16"
# Transient lengths of a choice die: the normal power-up, and the slow ramp with its early reset
TRANSIENTS = {"normal": (10, 20, 370), "slow_ramp": (1000, 5, 1150)}


class DieError(Exception):
    """A die whose simulation or measurement failed."""


class BatchError(DieError):
    """States of one sweep that found no solution together; they are solved one at a time instead."""


def environment():
    """Read the corner that the sign-off tool sets."""
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vdd_logic": float(os.environ["SIGNOFF_VDD_LOGIC"]),
            "pdk_root": os.environ["PDK_ROOT"],
        }
    except KeyError as missing:
        raise DieError(f"{missing.args[0]} is not set; run this through the sign-off tool") from None


# The DC die's reference is cells/piesel.spice with its level shifters replaced by what they give in
# DC: each high-voltage line at the supply when its logic line is high, its complement, and the two
# down-shifted outputs. Their 276 transistors are half of the reference's and, with their 552 PSP
# model cards, most of the cost of building the circuit again before each state: 2.4 s a reset with
# them and 1.45 s without (typ, seed 1). Their outputs sit at the rails in every DC state, so the
# other blocks see the same lines. They come last in the reference, so the seed draws the same
# mismatch for every other device, and the choice die checks the DC die against the transient of
# the whole reference, shifters included, to 0.1 mV.
LINES = 20
# Nodes that the DC die has no more, or that dc_top drives: they get no starting value
SHIFTERS = ("xpiesel.xshift.", "xpiesel.ctl_hv")
SHIFTER_PORTS = (["vdd", "vdd_logic", "vss"] + [f"ctl{n}" for n in range(LINES)]
                 + [f"ctl_hv{n}" for n in range(LINES)] + [f"ctl_hvb{n}" for n in range(LINES)]
                 + ["decision", "core_ok", "cmp", "core_ok_lv"])


def dc_top(text):
    """The reference's subcircuit as piesel_dc, its level shifters' line replaced by their DC outputs."""
    out, found = [], False
    for line in logical_lines(text):
        words = line.split()
        if words[:2] == [".subckt", "piesel"]:
            line = " ".join([".subckt", "piesel_dc"] + words[2:])
        elif words[:2] == [".ends", "piesel"]:
            line = ".ends piesel_dc"
        elif words[:1] == ["Xshift"]:
            if words[1:] != SHIFTER_PORTS + ["level_shifters"]:
                raise DieError("the level shifters' line of cells/piesel.spice is not the one that the DC die replaces")
            found = True
            out.append("* Level shifters in DC: each line and its complement at the rails, the outputs down-shifted")
            for n in range(LINES):
                out += [f"Bshift{n} ctl_hv{n} vss V = v(ctl{n}, vss) * v(vdd, vss) / v(vdd_logic, vss)",
                        f"Eshiftb{n} ctl_hvb{n} vss vdd ctl_hv{n} 1"]
            out += ["Bdown0 cmp vss V = v(decision, vss) * v(vdd_logic, vss) / v(vdd, vss)",
                    "Bdown1 core_ok_lv vss V = v(core_ok, vss) * v(vdd_logic, vss) / v(vdd, vss)"]
            continue
        out.append(line)
    if not found:
        raise DieError("cells/piesel.spice has no level shifters' line for the DC die to replace")
    return "\n".join(out) + "\n"


def dc_deck(corner, pins):
    """The reference with every logic line on its own source, a vg pin and an eaout hold.

    pins is the die's file of starting values (pin_text()), released by the sweep of vrelax.
    """
    lines = ["piesel die, DC contests",
             f".include {corner['header']}",
             f".include {corner['netlist']}",
             "",
             "* The reference, its level shifters in DC (dc_top)",
             *dc_top((ROOT / "cells" / "piesel.spice").read_text()).splitlines(),
             "",
             "* Reference first, so that the seed draws the same die as in the transient",
             "Xpiesel vdd vdd_logic 0 vref " + " ".join(f"ctl{n}" for n in range(20)) + " cmp core_ok_lv piesel_dc",
             "",
             "* Supplies, logic lines and the pin load",
             "Vsupply vdd_src 0 {vdd}",
             "Rsupply vdd_src vdd 1",
             "Vlogic vdd_logic 0 {vdd_logic}"]
    for line in range(20):
        lines += [f"Vctl{line} ctl_src{line} 0 0", f"Rctl{line} ctl_src{line} ctl{line} 1k"]
    lines += ["Cload vref 0 50p",
              "",
              "* Contest set-up, open until a contest: vg pinned, eaout held at vmid",
              "Vpin pin_src 0 0",
              "Rpin pin_src xpiesel.vg 1e15",
              "Vhold hold_mid xpiesel.vmid 0",
              "Rhold xpiesel.eaout hold_mid 1e15",
              "",
              "* The sweep that releases the starting values",
              "Vrelax relax 0 0",
              f".include {pins}"]
    # KLU as in the transient benches: with Sparse 1.3 an operating point took minutes, not seconds
    lines += [".param iload=0",
              ".option method=gear reltol=1e-4 klu",
              ".end"]
    return "\n".join(lines) + "\n"


def state_value(values):
    """A B-source expression of v(state) that takes values[n] at state n."""
    if len(values) == 1:
        return f"{values[0]:.9g}"
    points = ", ".join(f"{number}, {value:.9g}" for number, value in enumerate(values))
    return f"pwl(v(state), {points})"


def batch_deck(corner, pins, levels_list, pin, vdd):
    """The DC deck for states that differ in their logic lines, set by vstate.

    A line that changes between the states is a B-source of v(state); the vg pin, the eaout hold and
    the supply are the same for every state.
    """
    lines = dc_deck(corner, pins).splitlines()
    out = []
    for line in lines:
        words = line.split()
        if words and words[0].lower().startswith("vctl"):
            number = int(words[0][4:])
            levels = [levels[number] for levels in levels_list]
            if len(set(levels)) > 1:
                line = f"Bctl{number} ctl_src{number} 0 V = {state_value(levels)}"
            else:
                line = f"Vctl{number} ctl_src{number} 0 {levels[0]}"
        elif words[:1] == ["Vpin"]:
            line = f"Vpin pin_src 0 {0 if pin is None else pin}"
        elif words[:1] == ["Rpin"]:
            line = f"Rpin pin_src xpiesel.vg {'1e15' if pin is None else '1'}"
        elif words[:1] == ["Rhold"]:
            line = f"Rhold xpiesel.eaout hold_mid {'1e15' if pin is None else '1e-3'}"
        elif words[:1] == ["Vsupply"]:
            line = f"Vsupply vdd_src 0 {vdd:.6g}"
        elif words[:1] == ["Vrelax"]:
            out.append("Vstate state 0 0")
        out.append(line)
    return "\n".join(out) + "\n"


def logic_nodes(levels, vdd):
    """Nodes set by the logic lines alone: the contest inverter and the comparator's off.

    The high-voltage lines themselves follow the logic lines through dc_top's sources.
    """
    nodes = {}
    nodes["xpiesel.xamp.cn"] = 0.0 if levels[CONTEST] > 0 else vdd
    nodes["xpiesel.xcomparator.off"] = 0.0 if levels[CMP_ON] > 0 else vdd
    return nodes


def bank_nodes(levels, solution):
    """Drains of the candidate pairs: on a fold when switched in, at the tail when out."""
    fold_a, fold_b, tail = (solution[f"xpiesel.{name}"] for name in ("fold_a", "fold_b", "tail"))
    nodes = {}
    for pair in range(PAIRS):
        straight = levels[0] == 0 if pair == 0 else levels[pair] > 0
        crossed = levels[PAIRS + pair] > 0
        drains = (fold_a, fold_b) if straight else (fold_b, fold_a) if crossed else (tail, tail)
        nodes[f"xpiesel.xbank.da{pair}"], nodes[f"xpiesel.xbank.db{pair}"] = drains
    return nodes


def _branch_holds(condition, vdd_logic):
    """Whether a .if or .elseif condition of the benches' nodesets, (vdd_logic < x) or (vdd_logic > x), holds."""
    match = re.fullmatch(r"\(\s*vdd_logic\s*([<>])\s*([0-9.]+)\s*\)", condition.strip())
    if not match:
        raise DieError(f"unread condition in the benches' nodesets: {condition}")
    limit = float(match.group(2))
    return vdd_logic < limit if match.group(1) == "<" else vdd_logic > limit


def _volts(value, vdd):
    """A nodeset value of the benches' file: a number or {vdd - a - b*iload}, at no load."""
    text = value.strip("{}").replace("vdd", repr(vdd)).replace("iload", "0")
    if not re.fullmatch(r"[0-9.eE+\-* ]+", text):
        raise DieError(f"unread nodeset value in the benches' nodesets: {value}")
    return float(eval(text, {"__builtins__": {}}))  # digits and + - * only, checked above


def shared_starts(text, vdd, vdd_logic):
    """The benches' nodesets for this corner's branch as {node: volts}, without the arrays' terminals."""
    nodes, taking, taken = {}, True, False
    for line in text.splitlines():
        words = line.split(None, 1)
        keyword = words[0].lower() if words else ""
        if keyword in (".if", ".elseif"):
            if keyword == ".if":
                taken = False
            taking = not taken and _branch_holds(words[1], vdd_logic)
            taken = taken or taking
        elif keyword == ".else":
            taking, taken = not taken, True
        elif keyword == ".endif":
            taking = True
        elif taking and keyword in (".nodeset", "+"):
            for name, value in re.findall(r"v\(([^)]+)\)=(\S+)", line):
                if name not in ARRAY_NODES and not name.startswith(SHIFTERS):
                    nodes[name] = _volts(value, vdd)
    if not nodes:
        raise DieError("the benches' nodesets hold no node for this corner")
    return nodes


def kept_node(name):
    """A node worth a nodeset: a port, or a node of the reference above its unit transistors.

    The substrate and thermal nodes inside the 2,304 unit npn13G2 follow their terminals in one
    iteration, and every nodeset costs a pass over all nodes in each loading of the first iterations:
    with them the contest operating point took 81 s instead of 5 s at 16 iterations.
    """
    if name in ARRAY_NODES or name.startswith(SHIFTERS):
        return False
    return name in PORTS or name.startswith("xpiesel.") and name.count(".") < UNIT_DEPTH


def pin_text(nodes):
    """Each starting value as a current PIN_GAIN (v(node) - volts) into its node.

    Each value is a source of its own, vstartN, so that a later state alters it after a reset.
    """
    lines = ["* Starting values of this die's states, written by piesel.die, released by the sweep of vrelax"]
    for number, (name, volts) in enumerate(sorted(nodes.items())):
        lines += [f"Vstart{number} start{number} 0 {volts:.9g}",
                  f"Bstart{number} {name} 0 I = {PIN_GAIN} * (v({name}) - v(start{number}))"]
    return "\n".join(lines) + "\n"


def levels_for(vdd_logic, straight=(), crossed=(), contest=False):
    """Logic lines for pairs on their straight and crossed switches; pair 0's straight line is active low.

    The comparator stays off in every DC state: it plays no part in the decision current, and its
    latch gives the operating point a second solution.
    """
    levels = [0.0] * 20
    levels[0] = 0.0 if 0 in straight else vdd_logic
    for pair in straight:
        if pair:
            levels[pair] = vdd_logic
    for pair in crossed:
        levels[PAIRS + pair] = vdd_logic
    levels[CONTEST] = vdd_logic if contest else 0.0
    return levels


def temperature_points(start, low=TEMP_RANGE[0], high=TEMP_RANGE[1], step=TEMP_STEP):
    """Temperatures outward from start to both ends, no two neighbours more than step apart.

    Returns the two runs (towards high, towards low), each beginning next to start.
    """
    if not low <= start <= high:
        raise ValueError(f"start {start} C lies outside {low} to {high} C")
    runs = []
    for end in (high, low):
        count = math.ceil(round(abs(end - start) / step, 9))
        runs.append([start + (end - start) * number / count for number in range(1, count + 1)])
    return runs


class Die:
    """The DC die in one ngspice instance.

    Every state (logic lines, pin, temperature) is solved by the sweep that releases its starting
    values (RELEASE), after the circuit is built again (load()) with pins set for that state:
    starting values of another state (a pair on the folds, the loop open) send Newton's method into
    gmin stepping or into the core's high-current state.
    Each state tries in turn: starting values from this die's last solution of the same kind, the
    same released in finer steps, the benches' shared nodesets of its corner, and then gmin and
    source stepping from the shared ones. The seed draws the same die at every load.
    """

    ATTEMPTS = ("own", "fine", "shared", "stepping")

    def __init__(self, corner):
        self.corner = corner
        folder = corner["folder"]
        self.spice = Ngspice(folder / "die.log")
        self.spice.load_osdi(corner["pdk_root"])
        self.spice.command("set num_threads=1")
        self.spice.command(NO_OPTRAN)
        self.pins = folder / "die_pins.inc"
        self.shared = shared_starts(NODESETS.read_text(), corner["vdd"], corner["vdd_logic"])
        self.deck = folder / "die.sp"
        self.deck.write_text(dc_deck(corner, self.pins))
        self.solutions = {}
        self.log = []
        self.temp = corner["temp"]
        self.vdd = corner["vdd"]
        self.stepped = 0
        self.pinned = []
        self.latest = {}
        self.sourced = None

    def starts(self, own, levels, pin, kind):
        """Starting values of a state: the die's last solution of its kind (own) or the shared ones,
        then the nodes that the logic lines set, the bank's drains and the vg pin."""
        solution = self.solutions.get(kind) or self.solutions.get("loop")
        if own and solution:
            nodes = {name: volts for name, volts in solution.items() if kept_node(name)}
        else:
            nodes = dict(self.shared)
        nodes.update(logic_nodes(levels, self.corner["vdd"]))
        if solution:
            nodes.update(bank_nodes(levels, solution))
        if pin is not None:
            nodes["xpiesel.vg"] = pin
        return nodes

    def load(self, attempt, levels, pin, kind):
        """Set the pins for this attempt, then drive the lines, the pin, the supply and the temperature.

        A second analysis of a loaded deck costs about 30 s more than the first, as ngspice evaluates
        the temperature expressions of the 2,304 npn13G2 model cards again (a model changed after
        set-up). So the circuit is built again from the parsed deck before each state (reset, about
        4 s), or sourced again (about 6 s) when a node needs a pin that the deck does not have yet,
        and every value is set again after that.
        """
        nodes = self.starts(attempt in ("own", "fine"), levels, pin, kind)
        # A pin that this attempt gives no value keeps the die's last solution
        for name in self.pinned:
            if name not in nodes and name in self.latest:
                nodes[name] = self.latest[name]

        self.spice.command("destroy all")
        if self.sourced == "single" and set(nodes) <= set(self.pinned):
            self.spice.command("reset")
        else:
            self.pinned = sorted(set(nodes) | set(self.pinned))
            missing = [name for name in self.pinned if name not in nodes]
            if missing:
                raise DieError(f"no starting value for {', '.join(missing[:3])}")
            self.pins.write_text(pin_text({name: nodes[name] for name in self.pinned}))
            self.spice.command("remcirc")
            self.spice.command(f"source {self.deck}")
            self.sourced = "single"
        for number, name in enumerate(self.pinned):
            self.spice.command(f"alter vstart{number} dc = {nodes[name]:.9g}")
        for line, level in enumerate(levels):
            self.spice.command(f"alter vctl{line} dc = {level}")
        self.spice.command(f"alter vpin dc = {0 if pin is None else pin}")
        self.spice.command(f"alter rpin = {'1e15' if pin is None else '1'}")
        self.spice.command(f"alter rhold = {'1e15' if pin is None else '1e-3'}")
        self.spice.command(f"alter vsupply dc = {self.vdd:.6g}")
        self.spice.command(f"option temp = {self.temp:.6g}")
        # Gmin stepping where Newton's method alone misses the first point: on fast die 2 of seed 1 every
        # pinned first point failed by Newton's method alone (own, finer and shared starting values,
        # about 5 s each) and took 6 s with gmin stepping. Source stepping is the last attempt's alone.
        self.spice.command("option gminsteps=1")
        self.spice.command(f"option srcsteps={1 if attempt == 'stepping' else 0}")

    def solve(self, what, levels, pin=None, kind="loop"):
        """Solve one state by the first attempt that converges; keeps the solution under kind."""
        errors = []
        for attempt in self.ATTEMPTS:
            if attempt in ("own", "fine") and not self.solutions:
                continue
            if attempt == "stepping" and self.stepped >= MAX_STEPPED:
                errors.append(f"stepping: {MAX_STEPPED} states of this die already needed the last attempt,"
                              " the most that a die may")
                break
            self.load(attempt, levels, pin, kind)
            if attempt == "stepping":
                self.stepped += 1
            before = self.spice.iterations()
            started = time.process_time()
            try:
                self.spice.command(RELEASE_FINE if attempt == "fine" else RELEASE)
            except SpiceError as error:
                errors.append(f"{attempt}: {error}")
                continue
            iterations = self.spice.iterations() - before
            self.log.append((what, attempt, iterations))
            note = "" if attempt != "stepping" else " (source stepping allowed)"
            print(f"{what}: {attempt} starting values, {iterations} iterations, "
                  f"{time.process_time() - started:.1f} s{note}", flush=True)
            self.solutions[kind] = self.latest = self.spice.node_voltages()
            return
        raise DieError(f"{what} found no operating point: " + "; ".join(errors))

    def solve_batch(self, what, levels_list, pin=None, kind="loop"):
        """Solve states that differ in their logic lines as one nested sweep; returns each state's point.

        The pins hold the nodes that the states share; the nodes that follow the logic lines are left
        free, since their values differ from state to state. Raises BatchError when neither the own
        nor the shared starting values converge, and the caller then solves the states one at a time.
        """
        states = [self.starts(True, levels, pin, kind) for levels in levels_list]
        varying = {name for name in states[0] if len({round(state[name], 9) for state in states}) > 1}
        errors = []
        for attempt in ("own", "shared"):
            if attempt == "own" and not self.solutions:
                continue
            nodes = self.starts(attempt == "own", levels_list[0], pin, kind)
            for name in varying:
                nodes.pop(name, None)
            self.pins.write_text(pin_text(nodes))
            deck = self.corner["folder"] / "die_batch.sp"
            deck.write_text(batch_deck(self.corner, self.pins, levels_list, pin, self.vdd))
            self.spice.command("destroy all")
            self.spice.command("remcirc")
            self.spice.command(f"source {deck}")
            self.sourced = "batch"
            self.spice.command(f"option temp = {self.temp:.6g}")
            self.spice.command("option gminsteps=1")
            self.spice.command("option srcsteps=0")
            sweep = RELEASE if len(levels_list) == 1 else f"{RELEASE} vstate 0 {len(levels_list) - 1} 1"
            before = self.spice.iterations()
            started = time.process_time()
            try:
                self.spice.command(sweep)
            except SpiceError as error:
                errors.append(f"{attempt}: {error}")
                continue
            iterations = self.spice.iterations() - before
            self.log.append((what, attempt, iterations))
            print(f"{what}: {len(levels_list)} states in one sweep, {attempt} starting values, "
                  f"{iterations} iterations, {time.process_time() - started:.1f} s", flush=True)
            self.solutions[kind] = self.latest = self.spice.node_voltages()
            return [number * RELEASE_POINTS + RELEASE_POINTS - 1 for number in range(len(levels_list))]
        raise BatchError(f"{what} found no solution as one sweep: " + "; ".join(errors))

    def at(self, name, index):
        """A vector of the last sweep at one point."""
        values = self.spice.vector(name)
        if index >= len(values):
            raise DieError(f"{name} has {len(values)} points, not {index + 1}")
        return values[index]

    def core_ratio(self):
        """The core's current over its design value, read as vbg over 600 mV.

        vbg is the output branch's current into R3, and the drawn core's devices carry no names to probe.
        """
        return self.spice.value("v(xpiesel.vbg)") / TARGET

    def check_core(self, where, ratio=None):
        """Fail a state whose core rests below 90% or above 110% of its design current."""
        try:
            check_core(self.core_ratio() if ratio is None else ratio)
        except BenchError as error:
            raise DieError(f"{error} {where}") from None

    def closed_loop(self, pair, temp=None):
        """Pair in the loop: vref, the input offset va - vb and vg, at the corner's or a given temperature."""
        self.temp = self.corner["temp"] if temp is None else temp
        kind = "loop" if temp is None else f"loop {pair}"
        where = f"with pair {pair} in the loop at {self.temp:g} C"
        self.solve(f"pair {pair} in the loop at {self.temp:g} C", levels_for(self.corner["vdd_logic"], (pair,)),
                   kind=kind)
        self.check_core(where)
        return self.loop_state(lambda name: self.spice.value(f"v({name})"))

    @staticmethod
    def loop_state(volts):
        """vref, the input offset va - vb, vg, core_ok over the supply and the current test's margin dk - va."""
        return {"vref": volts("vref"),
                "offset_mv": 1e3 * (volts("xpiesel.va") - volts("xpiesel.vb")),
                "vg": volts("xpiesel.vg"),
                "core_ok": volts("xpiesel.core_ok") / volts("vdd"),
                "margin_mv": 1e3 * (volts("xpiesel.xsupport.dk") - volts("xpiesel.va"))}

    def closed_loops(self, pairs):
        """Each pair in the loop at the corner's temperature, as one sweep, or one at a time where that fails."""
        self.temp = self.corner["temp"]
        levels_list = [levels_for(self.corner["vdd_logic"], (pair,)) for pair in pairs]
        try:
            indices = self.solve_batch(f"pairs {', '.join(map(str, pairs))} in the loop at {self.temp:g} C",
                                       levels_list)
        except BatchError as error:
            print(f"note: {error}; one state at a time", flush=True)
            return [self.closed_loop(pair) for pair in pairs]
        loops = []
        for pair, index in zip(pairs, indices):
            self.check_core(f"with pair {pair} in the loop at {self.temp:g} C",
                            self.at("xpiesel.vbg", index) / TARGET)
            loops.append(self.loop_state(lambda name, index=index: self.at(name, index)))
        return loops

    def contest(self, a, b, vg):
        """Both phases of a contest, one state at a time; returns i1, i2 and the gm of a and b.

        The two phases as one sweep gave the same currents but cost as much as the two states (a
        source and 5.8 s of analysis against two resets and 1.1 s each, typical corner, seed 1).
        """
        self.temp = self.corner["temp"]
        high = self.corner["vdd_logic"]
        currents, gm = [], {}
        for phase, (straight, crossed) in enumerate((((a, b), ()), ((a,), (b,))), start=1):
            self.solve(f"contest {a} against {b}, phase {phase}", levels_for(high, straight, crossed, True),
                       pin=vg, kind="contest")
            currents.append(self.spice.value("i(vhold)"))
            if phase == 1:
                gm = {pair: self.spice.value(f"@n.xpiesel.xbank.xpa{pair}.nsg13_hv_pmos[gm]") for pair in (a, b)}
            pinned = self.spice.value("v(xpiesel.vg)")
            if abs(pinned - vg) > 2e-3:
                raise DieError(f"vg moved {1e3 * (pinned - vg):.2f} mV from its closed-loop value in a contest")
        return currents[0], currents[1], gm[a], gm[b]

    def over_temperature(self, pair, at_corner):
        """The closed loop of pair at every temperature point, stepped outward from the corner's.

        at_corner is the loop's state at the corner's temperature. Each point starts from the nodesets
        of its neighbour towards the corner's temperature. Returns the temperatures and their states.
        """
        temps, states = [self.corner["temp"]], [at_corner]
        for run in temperature_points(self.corner["temp"]):
            self.solutions[f"loop {pair}"] = self.solutions["loop"]
            for temp in run:
                temps.append(temp)
                states.append(self.closed_loop(pair, temp))
        self.temp = self.corner["temp"]
        order = np.argsort(temps)
        return [temps[index] for index in order], [states[index] for index in order]


def batch(corner, deck, log):
    """Run a deck of the die's folder in its own batch ngspice, with the kit's OSDI models."""
    folder = corner["folder"]
    (folder / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in osdi_paths(corner["pdk_root"]))
                                       + NO_OPTRAN + "\n")
    with open(folder / log, "w") as output:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise DieError(f"{deck} exited with {status}, see {log}")


def contests(die, vg):
    """The seven contests under the logic's rule; returns the survivor and the contest records."""
    measured = []

    def decide(a, b):
        i1, i2, gm_a, gm_b = die.contest(a, b, vg)
        measured.append((i1, i2, margin(i1, i2, gm_a), gm_b))
        print(f"contest {len(measured)}: a={a} b={b} i1={i1:.4g} A i2={i2:.4g} A "
              f"margin {1e3 * measured[-1][2]:.4f} mV", flush=True)
        return i1 > 0, i2 > 0

    survivor, records = run_contests(decide)
    return survivor, [{"a": r[0], "b": r[1], "d1": r[2], "d2": r[3], "loser": r[4], "i1": i1, "i2": i2,
                       "margin": size, "gm_b": gm_b} for r, (i1, i2, size, gm_b) in zip(records, measured)]


def rest_offsets_mv(records, offsets_mv):
    """The rest of the amplifier's offset from each pair that sat at position B, in mV.

    A pair at B adds its own offset to phase 1 and takes it away in phase 2, so its offset is
    (i1 - i2) / (2 gm); the rest is its closed-loop offset minus that. A pair that sat at B more
    than once gives one value, from its first contest there.
    """
    rests = {}
    for record in records:
        pair = record["b"]
        if pair not in rests:
            own = (record["i1"] - record["i2"]) / (2 * record["gm_b"])
            rests[pair] = offsets_mv[pair] - 1e3 * own
    if not rests:
        raise DieError("no pair sat at position B")
    return rests


def selection_loss_mv(survivor, offsets_mv):
    """The survivor's closed-loop |offset| minus the smallest of the eight."""
    if len(offsets_mv) != PAIRS:
        raise DieError(f"{len(offsets_mv)} closed-loop offsets, {PAIRS} expected")
    sizes = [abs(value) for value in offsets_mv]
    return sizes[survivor] - min(sizes)


def dc_die(corner, full=True):
    """Forced pair, contests, survivor; with full, every pair in the loop and the survivor over temperature.

    A choice die needs only the contests and the survivor. Returns the figures, the contest records,
    the forced pair's closed loop and the die, still loaded.
    """
    die = Die(corner)
    forced = die.closed_loop(0)
    print(f"pair 0 in the loop: vref {1e3 * forced['vref']:.4f} mV, offset {forced['offset_mv']:.4f} mV")
    figures = {"forced_error_pct": 100 * (forced["vref"] / TARGET - 1)}

    survivor, records = contests(die, forced["vg"])
    figures.update({"survivor": survivor, "margin_mv": 1e3 * min(record["margin"] for record in records)})
    if not full:
        figures["survivor_offset_mv"] = die.closed_loop(survivor)["offset_mv"]
        return figures, records, forced, die

    # Put every pair in the loop
    loops = [forced] + die.closed_loops(list(range(1, PAIRS)))
    offsets = [loop["offset_mv"] for loop in loops]
    for pair, loop in enumerate(loops):
        print(f"pair {pair} in the loop: vref {1e3 * loop['vref']:.4f} mV, offset {loop['offset_mv']:.4f} mV")
    rests = rest_offsets_mv(records, offsets)
    for pair, rest in rests.items():
        print(f"rest of the amplifier from pair {pair} at B: {rest:.4f} mV")

    # Step the survivor over temperature, starting from its own closed loop solved alone: started from
    # the nested sweep's point instead, the temperature points needed the finer release or stepping
    # far more often (typ, seed 1: 4 fine releases and a stepped point at 92 C, against none)
    die.closed_loop(survivor)
    temps, states = die.over_temperature(survivor, loops[survivor])
    for temp, state in zip(temps, states):
        print(f"survivor {survivor} at {temp:.1f} C: vref {1e3 * state['vref']:.4f} mV, "
              f"core_ok {state['core_ok']:.3f} of the supply, current test margin {state['margin_mv']:.2f} mV")
    checked = [forced] + states
    figures.update({
        "vref_error_pct": signed_worst_error_pct([state["vref"] for state in states], TARGET),
        "core_ok_share": min(state["core_ok"] for state in checked),
        "core_ok_margin_mv": min(state["margin_mv"] for state in checked),
        "survivor_offset_mv": offsets[survivor],
        "selection_loss_mv": selection_loss_mv(survivor, offsets),
        "rest_offset_mv": float(np.mean(list(rests.values()))),
        "best_offset_mv": min(offsets, key=abs),
    })
    stepped = sum(attempt == "stepping" for _, attempt, _ in die.log)
    print(f"note: {len(die.log)} states, {stepped} of them from the last attempt (shared starting values, "
          "source stepping allowed)")
    return figures, records, forced, die


def transient_deck(corner, ramp_us, rst_us, tstop_us, largest_step=None, shunted=False):
    """The power-up deck of the benches, with this die's header, cells and the logic library.

    largest_step replaces the bench's largest time step of 100 ns; shunted adds CSHUNT to its options.
    """
    body = (ROOT / "benches" / "powerup.sp").read_text().splitlines()
    kept, stepped, options = [], False, False
    for line in body[1:]:
        if shunted and line.startswith(".option "):
            line = f"{line} {CSHUNT}"
            options = True
        if line.startswith(".include cells/piesel.spice"):
            continue
        if line.startswith(".param ramp_us"):
            line = f".param ramp_us = {ramp_us} rst_us = {rst_us} tstop_us = {tstop_us}"
        if largest_step and line.startswith("tran "):
            if not line.endswith(" 0 100n"):
                raise DieError(f"the power-up bench's tran line is not the one whose step the die replaces: {line}")
            line = line[:-len("100n")] + largest_step
            stepped = True
        kept.append(line.replace("$ROOT", str(ROOT)))
    if largest_step and not stepped:
        raise DieError("the power-up bench has no tran line")
    if shunted and not options:
        raise DieError("the power-up bench has no .option line")
    head = ["piesel die, power-up transient", f".include {corner['header']}",
            f".include {corner['netlist']}", f".include {ROOT / 'cells' / 'piesel.spice'}"]
    return "\n".join(head + kept) + "\n"


def timestep_failure(log):
    """The time at which a transient stopped with a timestep too small, or None."""
    match = re.search(r"Timestep too small; time = ([0-9.eE+-]+)", log)
    return float(match.group(1)) if match else None


def transient_contests(folder):
    """Decisions sampled where the logic samples them, replayed through the rule."""
    t, columns = read_transient(folder / "powerup.txt", 13)
    cmp, strobe = columns[6], columns[12]
    high = strobe.max()
    if high < 0.5:
        raise DieError("no strobe in the transient")

    # Sample cmp at the last point before each strobe falls, on the clock edge where the logic
    # samples it. The latch decides within DECIDED of the strobe's rise and holds until its fall;
    # the transient's step may be long there, so any point of that span serves.
    rises, falls = strobe_edges(t, strobe, high / 2)
    if len(falls) != 2 * (PAIRS - 1):
        raise DieError(f"{len(falls)} strobes in the transient, {2 * (PAIRS - 1)} expected")
    decisions = []
    for edge in falls:
        rise = max((time for time in rises if time < edge), default=None)
        if rise is None:
            raise DieError(f"no strobe rise before its fall at {edge * 1e6:.2f} us")
        before = cmp[(t >= rise + DECIDED) & (t < edge - 10e-9)]
        if before.size == 0:
            raise DieError(f"no cmp sample before the strobe at {edge * 1e6:.2f} us")
        decisions.append(before[-1] > high / 2)
    phases = iter(zip(decisions[0::2], decisions[1::2]))
    return [tuple(record) for record in run_contests(lambda a, b: next(phases))[1]]


def forced_vref(folder):
    """The transient's vref with pair 0 in the loop, before the comparator's warm-up, and v(vdd) there.

    The logic turns the comparator on CMP_WARMUP_CYCLES (4 us) before the first contest, and that
    moves vref by about 0.2 mV, so the sample is taken BEFORE_CONTEST ahead of the first contest.
    On the 1 ms ramp the supply still rises there.
    """
    t, columns = read_transient(folder / "powerup.txt", 13)
    vref, vdd, contest = columns[0], columns[1], columns[4]
    high = contest.max()
    if high < 0.5:
        raise DieError("no contest in the transient")
    first = t[np.argmax(contest > high / 2)]
    before = np.nonzero(t <= first - BEFORE_CONTEST)[0]
    if before.size == 0:
        raise DieError(f"no point {1e6 * BEFORE_CONTEST:g} us before the first contest")
    return float(vref[before[-1]]), float(vdd[before[-1]])


def choice(corner, transient="normal"):
    """DC contests and the whole-circuit transient of the same die."""
    figures, records, forced, die = dc_die(corner, full=False)

    # Run the transient in its own ngspice, with the same header and so the same draw
    deck = corner["folder"] / "transient.sp"
    ramp_us, rst_us, tstop_us = TRANSIENTS[transient]
    attempts = [("transient.log", {}, None),
                ("transient_fine.log", {"largest_step": FINE_STEP}, f"a largest step of {FINE_STEP}"),
                ("transient_shunt.log", {"shunted": True}, f"{CSHUNT} from every node")]
    for number, (log, settings, _) in enumerate(attempts):
        deck.write_text(transient_deck(corner, ramp_us, rst_us, tstop_us, **settings))
        try:
            batch(corner, deck.name, log)
            break
        except DieError:
            stop = timestep_failure((corner["folder"] / log).read_text(errors="replace"))
            if stop is None or number + 1 == len(attempts):
                raise
            print(f"note: the transient stopped with a timestep too small at {1e6 * stop:.2f} us; "
                  f"it runs again with {attempts[number + 1][2]}", flush=True)
    measured = powerup(corner["folder"])
    if measured["ready_us"] * 1e-6 + PAST_READY > tstop_us * 1e-6:
        raise DieError(f"ready rises at {measured['ready_us']:.1f} us, less than "
                       f"{1e6 * PAST_READY:g} us before the transient's end at {tstop_us} us")

    forced_transient, sampled_vdd = forced_vref(corner["folder"])
    if abs(sampled_vdd - corner["vdd"]) <= SAME_SUPPLY:
        what, dc_value, transient_value = "forced pair", forced["vref"], forced_transient
    else:
        # On the slow ramp the forced pair is sampled while the supply still rises, and the rise itself
        # moves vref: seed 1's typical die read 605.684 mV there against 605.436 mV in DC at the same
        # 2.782 V. The same die is shown at the end instead, the transient's chosen pair in the loop at
        # the corner's supply against the mean VREF of the transient's last 20 us.
        chosen = int(measured["chosen_pair"])
        what, dc_value = f"pair {chosen} at the end", die.closed_loop(chosen)["vref"]
        transient_value = 1e-3 * measured["vref_mv"]
    drift = 1e3 * (transient_value - dc_value)
    print(f"{what}: vref in DC {1e3 * dc_value:.4f} mV, transient {1e3 * transient_value:.4f} mV")
    if abs(drift) > 0.1:
        raise DieError(f"the transient's vref of the {what} differs from DC by {drift:.3f} mV, "
                       "so the two decks drew different dies")

    # Compare the choices
    transient_records = transient_contests(corner["folder"])
    rule_records = [(r["a"], r["b"], r["d1"], r["d2"], r["loser"]) for r in records]
    margins = [r["margin"] for r in records]
    for number, (rule, seen) in enumerate(zip(rule_records, transient_records), start=1):
        print(f"contest {number}: rule {rule}, transient {seen}, margin {1e3 * margins[number - 1]:.4f} mV")
    match = choice_match(figures["survivor"], rule_records, transient_records, margins)
    print(f"survivor: rule {figures['survivor']}, transient {int(measured['chosen_pair'])}")
    return {"choice_match": match, "survivor_offset_mv": figures["survivor_offset_mv"],
            "margin_mv": figures["margin_mv"], "startup_us": measured["startup_us"],
            "ready_us": measured["ready_us"], "vref_mv": measured["vref_mv"],
            "contest_vdd_v": measured["contest_vdd_v"],
            "transient_pair": measured["chosen_pair"], "rule_pair": figures["survivor"]}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in ("mismatch", "choice"):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        corner = environment()
        if argv[0] == "mismatch":
            figures = dc_die(corner)[0]
        else:
            figures = choice(corner, "slow_ramp" if "--slow-ramp" in argv else "normal")
    except (DieError, SpiceError, BenchError, ValueError) as error:
        print(f"die failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    used = os.times()
    cpu = used.user + used.system + used.children_user + used.children_system
    print(f"note: this die used {cpu:.0f} s of CPU time, its ngspice runs included")
    return 0


if __name__ == "__main__":
    sys.exit(main())
