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
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from .accuracy import signed_worst_error_pct
from .ngshared import Ngspice, SpiceError, osdi_paths
from .post import BenchError, check_core, powerup, read_transient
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
PORTS = ("vref", "cmp", "core_ok_lv")
UNIT_DEPTH = 5  # dots in xpiesel.xcore.x1x.xg1.xq1.t, a node inside a unit npn13G2
# ngspice's last resort after gmin and source stepping, a 10 us transient from zero: in the sign-off
# run of 3bdc10b it ran in 44 of the 96 dies and brought none of them to an operating point. A step
# size of 0 turns it off.
NO_OPTRAN = "optran 1 1 1 0 1u 0"
# Gmin or source stepping costs 20 to 55 s a state against 1 to 3 s from nodesets. At the fast corner
# every state of a die needed it (about 1,400 s a die), so a die stops at its fourth stepped state
# and counts as failed.
MAX_STEPPED = 3
# Transient lengths of a choice die: the normal power-up, and the slow ramp with its early reset
TRANSIENTS = {"normal": (10, 20, 370), "slow_ramp": (1000, 5, 1150)}


class DieError(Exception):
    """A die whose simulation or measurement failed."""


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


def dc_deck(corner, nodesets, shared=True):
    """The reference with every logic line on its own source, a vg pin and an eaout hold.

    nodesets is the die's own file. With shared, the benches' nodesets of the typical corner come
    first and the die's file sets only the nodes that follow the logic lines.
    """
    lines = ["piesel die, DC contests",
             f".include {corner['header']}",
             f".include {corner['netlist']}",
             f".include {ROOT / 'cells' / 'piesel.spice'}",
             "",
             "* Reference first, so that the seed draws the same die as in the transient",
             "Xpiesel vdd vdd_logic 0 vref " + " ".join(f"ctl{n}" for n in range(20)) + " cmp core_ok_lv piesel",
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
              ""]
    if shared:
        lines.append(f".include {NODESETS}")
    lines.append(f".include {nodesets}")
    # KLU as in the transient benches: with Sparse 1.3 an operating point took minutes, not seconds
    lines += [".param iload=0",
              ".option method=gear reltol=1e-4 klu",
              ".end"]
    return "\n".join(lines) + "\n"


def logic_nodes(levels, vdd, vdd_logic):
    """Nodes set by the logic lines alone: the level shifters, the contest inverter and the comparator's off."""
    nodes = {}
    for line, level in enumerate(levels):
        high = level > 0
        shifter = f"xpiesel.xshift.xu{line}."
        nodes.update({f"xpiesel.ctl_hv{line}": vdd if high else 0.0,
                      f"xpiesel.ctl_hvb{line}": 0.0 if high else vdd,
                      shifter + "ctlb": 0.0 if high else vdd_logic,
                      shifter + "set": 0.0 if high else vdd,
                      shifter + "clear": vdd if high else 0.0,
                      shifter + "norstack": vdd})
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


def kept_node(name):
    """A node worth a nodeset: a port, or a node of the reference above its unit transistors.

    The substrate and thermal nodes inside the 2,304 unit npn13G2 follow their terminals in one
    iteration, and every nodeset costs a pass over all nodes in each loading of the first iterations:
    with them the contest operating point took 81 s instead of 5 s at 16 iterations.
    """
    return name in PORTS or name.startswith("xpiesel.") and name.count(".") < UNIT_DEPTH


def nodeset_text(nodes):
    entries = [f"v({name})={volts:.9g}" for name, volts in sorted(nodes.items())]
    lines = ["* Nodesets of this die, written by piesel.die for its next operating point",
             ".nodeset " + " ".join(entries[:4])]
    lines += ["+ " + " ".join(entries[start:start + 4]) for start in range(4, len(entries), 4)]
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

    Every state (logic lines, pin, temperature) is solved as an operating point after the deck is
    sourced again with nodesets for that state: an operating point after an alter starts from the
    deck's nodesets, and nodesets of another state (a pair on the folds, the loop open) send Newton's
    method into gmin stepping or into the core's high-current state. Each state tries in turn:
    nodesets from this die's last solution of the same kind, the benches' shared nodesets of the
    typical corner, and then gmin and source stepping from the shared nodesets. An attempt that
    fails goes behind the others for the rest of the die, since it tends to fail again there (at the
    fast corner the die's own nodesets failed in every state of one die while the shared ones held).
    A state that differs from the loaded one in its temperature alone is first tried on the deck as
    it is loaded. The seed draws the same die at every load.
    """

    ATTEMPTS = ("own", "shared", "stepping")

    def __init__(self, corner):
        self.corner = corner
        folder = corner["folder"]
        self.spice = Ngspice(folder / "die.log")
        self.spice.load_osdi(corner["pdk_root"])
        self.spice.command("set num_threads=1")
        self.spice.command(NO_OPTRAN)
        self.nodesets = folder / "die_nodesets.inc"
        self.decks = {"own": folder / "die.sp", "shared": folder / "die_shared.sp"}
        self.decks["own"].write_text(dc_deck(corner, self.nodesets, shared=False))
        self.decks["shared"].write_text(dc_deck(corner, self.nodesets, shared=True))
        self.solutions = {}
        self.log = []
        self.temp = corner["temp"]
        self.order = list(self.ATTEMPTS)
        self.loaded = None
        self.stepped = 0

    def load(self, attempt, levels, pin, kind):
        """Source the deck with nodesets for this attempt, then drive the lines, the pin and the temperature."""
        nodes = {}
        solution = self.solutions.get(kind) or self.solutions.get("loop")
        if attempt == "own" and solution:
            nodes.update({name: volts for name, volts in solution.items() if kept_node(name)})
        nodes.update(logic_nodes(levels, self.corner["vdd"], self.corner["vdd_logic"]))
        if solution:
            nodes.update(bank_nodes(levels, solution))
        if pin is not None:
            nodes["xpiesel.vg"] = pin
        self.nodesets.write_text(nodeset_text(nodes))
        self.spice.command("destroy all")
        self.spice.command("remcirc")
        self.spice.command(f"source {self.decks['own' if attempt == 'own' else 'shared']}")
        for line, level in enumerate(levels):
            if level:
                self.spice.command(f"alter vctl{line} dc = {level}")
        if pin is not None:
            self.spice.command(f"alter vpin dc = {pin}")
            self.spice.command("alter rpin = 1")
            self.spice.command("alter rhold = 1e-3")
        if self.temp != self.corner["temp"]:
            self.spice.command(f"option temp = {self.temp:.6g}")
        count = 1 if attempt == "stepping" else 0
        self.spice.command(f"option gminsteps={count}")
        self.spice.command(f"option srcsteps={count}")
        self.loaded = (tuple(levels), pin)

    def solve(self, what, levels, pin=None, kind="loop"):
        """Solve one state by the first attempt that converges; keeps the solution under kind."""
        errors = []
        attempts = list(self.order)
        if self.loaded == (tuple(levels), pin):
            attempts.insert(0, "loaded")
        for attempt in attempts:
            if attempt == "own" and not self.solutions:
                continue
            if attempt == "loaded":
                # A new temperature alone keeps the deck and its nodesets: sourcing it again costs twice
                # the operating point
                self.spice.command(f"option temp = {self.temp:.6g}")
                self.spice.command("option gminsteps=0")
                self.spice.command("option srcsteps=0")
            elif attempt == "stepping" and self.stepped >= MAX_STEPPED:
                errors.append(f"stepping: {MAX_STEPPED} states of this die already needed gmin or source "
                              "stepping, the most that a die may")
                break
            else:
                self.load(attempt, levels, pin, kind)
            if attempt == "stepping":
                self.stepped += 1
            before = self.spice.iterations()
            started = time.process_time()
            try:
                self.spice.command("op")
            except SpiceError as error:
                errors.append(f"{attempt}: {error}")
                if attempt in ("own", "shared"):
                    self.order.remove(attempt)
                    self.order.insert(self.order.index("stepping"), attempt)
                continue
            iterations = self.spice.iterations() - before
            self.log.append((what, attempt, iterations))
            note = "" if attempt != "stepping" else " (gmin or source stepping)"
            print(f"{what}: {attempt} nodesets, {iterations} iterations, "
                  f"{time.process_time() - started:.1f} s{note}", flush=True)
            self.solutions[kind] = self.spice.node_voltages()
            return
        raise DieError(f"{what} found no operating point: " + "; ".join(errors))

    def core_ratio(self):
        """The core's current over its design value, read as vbg over 600 mV.

        vbg is the output branch's current into R3, and the drawn core's devices carry no names to probe.
        """
        return self.spice.value("v(xpiesel.vbg)") / TARGET

    def check_core(self, where):
        """Fail a state whose core rests below 90% or above 110% of its design current."""
        try:
            check_core(self.core_ratio())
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
        return {"vref": self.spice.value("v(vref)"),
                "offset_mv": 1e3 * (self.spice.value("v(xpiesel.va)") - self.spice.value("v(xpiesel.vb)")),
                "vg": self.spice.value("v(xpiesel.vg)")}

    def contest(self, a, b, vg):
        """Both phases of a contest as operating points; returns i1, i2 and the gm of a and b."""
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
        """vref with pair in the loop at every temperature point, stepped outward from the corner's.

        Each point starts from the nodesets of its neighbour towards the corner's temperature.
        """
        temps, volts = [self.corner["temp"]], [at_corner]
        for run in temperature_points(self.corner["temp"]):
            self.solutions[f"loop {pair}"] = self.solutions["loop"]
            for temp in run:
                temps.append(temp)
                volts.append(self.closed_loop(pair, temp)["vref"])
        self.temp = self.corner["temp"]
        order = np.argsort(temps)
        return [temps[index] for index in order], [volts[index] for index in order]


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

    A choice die needs only the contests and the survivor.
    """
    die = Die(corner)
    forced = die.closed_loop(0)
    print(f"pair 0 in the loop: vref {1e3 * forced['vref']:.4f} mV, offset {forced['offset_mv']:.4f} mV")
    figures = {"forced_error_pct": 100 * (forced["vref"] / TARGET - 1)}

    survivor, records = contests(die, forced["vg"])
    figures.update({"survivor": survivor, "margin_mv": 1e3 * min(record["margin"] for record in records)})
    if not full:
        figures["survivor_offset_mv"] = die.closed_loop(survivor)["offset_mv"]
        return figures, records, forced

    # Put every pair in the loop
    loops = [forced] + [die.closed_loop(pair) for pair in range(1, PAIRS)]
    offsets = [loop["offset_mv"] for loop in loops]
    for pair, loop in enumerate(loops):
        print(f"pair {pair} in the loop: vref {1e3 * loop['vref']:.4f} mV, offset {loop['offset_mv']:.4f} mV")
    rests = rest_offsets_mv(records, offsets)
    for pair, rest in rests.items():
        print(f"rest of the amplifier from pair {pair} at B: {rest:.4f} mV")

    # Step the survivor over temperature, starting from its own closed loop
    if survivor != PAIRS - 1:
        die.closed_loop(survivor)
    temps, volts = die.over_temperature(survivor, loops[survivor]["vref"])
    for temp, volt in zip(temps, volts):
        print(f"survivor {survivor} at {temp:.1f} C: vref {1e3 * volt:.4f} mV")
    figures.update({
        "vref_error_pct": signed_worst_error_pct(volts, TARGET),
        "survivor_offset_mv": offsets[survivor],
        "selection_loss_mv": selection_loss_mv(survivor, offsets),
        "rest_offset_mv": float(np.mean(list(rests.values()))),
        "best_offset_mv": min(offsets, key=abs),
    })
    stepped = sum(attempt == "stepping" for _, attempt, _ in die.log)
    print(f"note: {len(die.log)} operating points, {stepped} of them with gmin or source stepping")
    return figures, records, forced


def transient_deck(corner, ramp_us, rst_us, tstop_us):
    """The power-up deck of the benches, with this die's header, cells and the logic library."""
    body = (ROOT / "benches" / "powerup.sp").read_text().splitlines()
    kept = []
    for line in body[1:]:
        if line.startswith(".include cells/piesel.spice"):
            continue
        if line.startswith(".param ramp_us"):
            line = f".param ramp_us = {ramp_us} rst_us = {rst_us} tstop_us = {tstop_us}"
        kept.append(line.replace("$ROOT", str(ROOT)))
    head = ["piesel die, power-up transient", f".include {corner['header']}",
            f".include {corner['netlist']}", f".include {ROOT / 'cells' / 'piesel.spice'}"]
    return "\n".join(head + kept) + "\n"


def strobe_edges(t, strobe, half):
    """Times of the strobe's rises and falls through half."""
    above = strobe >= half
    rises = t[1:][~above[:-1] & above[1:]]
    falls = t[1:][above[:-1] & ~above[1:]]
    return list(rises), list(falls)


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
    """The transient's vref with pair 0 in the loop, before the comparator's warm-up.

    The logic turns the comparator on CMP_WARMUP_CYCLES (4 us) before the first contest, and that
    moves vref by about 0.2 mV, so the sample is taken BEFORE_CONTEST ahead of the first contest.
    """
    t, columns = read_transient(folder / "powerup.txt", 13)
    vref, contest = columns[0], columns[4]
    high = contest.max()
    if high < 0.5:
        raise DieError("no contest in the transient")
    first = t[np.argmax(contest > high / 2)]
    before = np.nonzero(t <= first - BEFORE_CONTEST)[0]
    if before.size == 0:
        raise DieError(f"no point {1e6 * BEFORE_CONTEST:g} us before the first contest")
    return float(vref[before[-1]])


def choice(corner, transient="normal"):
    """DC contests and the whole-circuit transient of the same die."""
    figures, records, forced = dc_die(corner, full=False)

    # Run the transient in its own ngspice, with the same header and so the same draw
    deck = corner["folder"] / "transient.sp"
    ramp_us, rst_us, tstop_us = TRANSIENTS[transient]
    deck.write_text(transient_deck(corner, ramp_us, rst_us, tstop_us))
    batch(corner, deck.name, "transient.log")
    measured = powerup(corner["folder"])
    if measured["ready_us"] * 1e-6 + PAST_READY > tstop_us * 1e-6:
        raise DieError(f"ready rises at {measured['ready_us']:.1f} us, less than "
                       f"{1e6 * PAST_READY:g} us before the transient's end at {tstop_us} us")

    forced_transient = forced_vref(corner["folder"])
    drift = 1e3 * (forced_transient - forced["vref"])
    print(f"forced pair vref: DC {1e3 * forced['vref']:.4f} mV, transient {1e3 * forced_transient:.4f} mV")
    if abs(drift) > 0.1:
        raise DieError(f"the transient's forced-pair vref differs from DC by {drift:.3f} mV, "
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
