"""Die runner tests that need no ngspice."""

from pathlib import Path

import numpy as np
import re

import pytest

from piesel.die import (MAX_STEPPED, RELEASE, RELEASE_FINE, ROOT, Die, DieError, contests, dc_deck, levels_for, rest_offsets_mv, selection_loss_mv,
                        temperature_points, transient_contests, transient_deck)
from piesel.post import BenchError
from piesel.selection import margin, rule_from_offsets

CORNER = {"header": "/corner/header.spice", "netlist": "/corner/cells.spice", "folder": Path("/die"),
          "temp": 27.0, "vdd_logic": 1.2, "pdk_root": "/pdk"}
POWERUP = ROOT / "benches" / "powerup.sp"
GM = 20e-6

# Offsets in mV with a survivor away from the first positions
OFFSETS = [-0.45, 0.62, -0.28, 0.51, -0.07, 0.33, -0.19, 0.74]
REST = 0.04


def statements(text):
    """Deck lines with continuations joined, without comments and blank lines."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            joined.append(line.strip())
    return joined


def instance(text, name):
    return next(line for line in statements(text) if line.split()[0].lower() == name.lower())


# DC deck

def test_dc_deck_title_and_includes():
    lines = dc_deck(CORNER, "/die/die_pins.inc").splitlines()
    assert lines[0] == "piesel die, DC contests"
    assert lines[-1] == ".end"
    includes = [line.split(None, 1)[1] for line in lines if line.startswith(".include")]
    assert includes == ["/corner/header.spice", "/corner/cells.spice", "/die/die_pins.inc"]
    assert "Vrelax relax 0 0" in lines and RELEASE.split()[1] == "vrelax"


def test_pins_hold_each_node_at_first_and_let_go_at_the_last_point():
    from piesel.die import PIN_GAIN, pin_text
    lines = pin_text({"xpiesel.vg": 2.16, "vref": 0.6}).splitlines()
    assert lines[0].startswith("*")
    assert lines[1:] == ["Vstart0 start0 0 0.6", f"Bstart0 vref 0 I = {PIN_GAIN} * (v(vref) - v(start0))",
                         "Vstart1 start1 0 2.16", f"Bstart1 xpiesel.vg 0 I = {PIN_GAIN} * (v(xpiesel.vg) - v(start1))"]
    gain = lambda relax: eval(PIN_GAIN.replace("v(relax)", str(relax)).replace(" ? ", " and ").replace(" : ", " or "))
    start, stop, step = (float(word) for word in RELEASE.split()[2:])
    assert (start, step) == (0.0, 1.0)
    assert gain(start) == 1.0 and gain(stop - 1) == pytest.approx(1e-8) and gain(stop) == 0


def test_dc_deck_reference_matches_transient():
    # The seed draws the same die only when both decks place the reference alike and first.
    deck = dc_deck(CORNER, "/die/nodesets.inc")
    dc, transient = instance(deck, "Xpiesel").split(), instance(POWERUP.read_text(), "Xpiesel").split()
    assert dc[:-1] == transient[:-1] and (dc[-1], transient[-1]) == ("piesel_dc", "piesel")
    elements, inside = [], False
    for line in statements(deck)[1:]:
        inside = line.startswith(".subckt") or inside and not line.startswith(".ends")
        if not inside and not line.startswith("."):
            elements.append(line)
    assert elements[0].startswith("Xpiesel ")


def test_dc_deck_drives_every_logic_line():
    deck = dc_deck(CORNER, "/die/nodesets.inc")
    for line in range(20):
        assert instance(deck, f"Vctl{line}").split()[1:] == [f"ctl_src{line}", "0", "0"]
        assert instance(deck, f"Rctl{line}").split()[1:] == [f"ctl_src{line}", f"ctl{line}", "1k"]
    assert "Vctl20" not in deck


def test_dc_deck_contest_setup_starts_open():
    deck = dc_deck(CORNER, "/die/nodesets.inc")
    assert instance(deck, "Rpin").split()[1:] == ["pin_src", "xpiesel.vg", "1e15"]
    assert instance(deck, "Rhold").split()[1:] == ["xpiesel.eaout", "hold_mid", "1e15"]
    assert instance(deck, "Vhold").split()[1:3] == ["hold_mid", "xpiesel.vmid"]
    assert instance(deck, "Vpin").split()[1:3] == ["pin_src", "0"]


def test_dc_top_is_the_reference_with_its_level_shifters_in_dc():
    from piesel.die import LINES, dc_top
    reference = statements((ROOT / "cells" / "piesel.spice").read_text())
    top = statements(dc_top((ROOT / "cells" / "piesel.spice").read_text()))
    assert top[0].split()[:2] == [".subckt", "piesel_dc"] and top[0].split()[2:] == reference[0].split()[2:]
    assert top[-1] == ".ends piesel_dc"
    # Every other block is kept as it is, in the same order, so the seed draws the same mismatch
    blocks = [line for line in reference[1:-1] if not line.startswith("Xshift")]
    assert [line for line in top[1:-1] if line.startswith("X")] == blocks
    assert not any(line.lower().startswith("xshift") for line in top)
    for line in range(LINES):
        assert instance("\n".join(top), f"Bshift{line}").split()[1:3] == [f"ctl_hv{line}", "vss"]
        assert f"v(ctl{line}, vss) * v(vdd, vss) / v(vdd_logic, vss)" in instance("\n".join(top), f"Bshift{line}")
        assert instance("\n".join(top), f"Eshiftb{line}").split()[1:] == [f"ctl_hvb{line}", "vss", "vdd",
                                                                       f"ctl_hv{line}", "1"]
    assert instance("\n".join(top), "Bdown0").split()[1:3] == ["cmp", "vss"]
    assert instance("\n".join(top), "Bdown1").split()[1:3] == ["core_ok_lv", "vss"]


def test_dc_top_refuses_other_level_shifter_wiring():
    from piesel.die import dc_top
    text = (ROOT / "cells" / "piesel.spice").read_text()
    with pytest.raises(DieError, match="not the one"):
        dc_top(text.replace("ctl_hv3 ctl_hv4", "ctl_hv4 ctl_hv3"))
    with pytest.raises(DieError, match="no level shifters"):
        dc_top("\n".join(line for line in text.splitlines() if not line.startswith("Xshift")))


def test_dc_deck_defines_its_top_before_the_reference():
    deck = dc_deck(CORNER, "/die/nodesets.inc")
    lines = statements(deck)
    assert lines.index(next(line for line in lines if line.startswith(".subckt piesel_dc"))) < \
        lines.index(instance(deck, "Xpiesel"))


# Transient deck

def test_transient_deck_replaces_title_includes_and_times():
    deck = transient_deck(CORNER, 10, 20, 340)
    lines = deck.splitlines()
    assert lines[0] == "piesel die, power-up transient"
    assert lines[1:4] == [".include /corner/header.spice", ".include /corner/cells.spice",
                          f".include {ROOT / 'cells' / 'piesel.spice'}"]
    assert sum(line.startswith(".include") for line in lines) == 3
    params = [line for line in lines if line.startswith(".param")]
    assert params == [".param ramp_us = 10 rst_us = 20 tstop_us = 340"]
    assert "$ROOT" not in deck
    assert f'simulation="{ROOT}/build/cosim/survivor_cosim.so"' in deck


def test_transient_deck_takes_a_finer_largest_step():
    coarse = [line for line in transient_deck(CORNER, 10, 20, 370).splitlines() if line.startswith("tran ")]
    fine = [line for line in transient_deck(CORNER, 10, 20, 370, "20n").splitlines() if line.startswith("tran ")]
    assert coarse == ["tran $&tstep $&tstop_s 0 100n"] and fine == ["tran $&tstep $&tstop_s 0 20n"]


def test_transient_deck_adds_the_capacitive_shunt_to_its_options():
    plain = [line for line in transient_deck(CORNER, 10, 20, 370).splitlines() if line.startswith(".option")]
    shunted = [line for line in transient_deck(CORNER, 10, 20, 370, shunted=True).splitlines()
               if line.startswith(".option")]
    assert len(plain) == 1 and "cshunt" not in plain[0]
    assert shunted == [plain[0] + " cshunt=1e-16"]


def test_timestep_failure_reads_the_stop_time():
    from piesel.die import timestep_failure
    log = ("doAnalyses: TRAN:  Timestep too small; time = 7.19354e-06, timestep = 1.25e-19: trouble with "
           "xpiesel.xcore.x1x.xg1.xq1:npn13g2_nx_vbic-instance q.xpiesel.xcore.x1x.xg1.xq1.qnpn13g2\n")
    assert timestep_failure(log) == pytest.approx(7.19354e-06)
    assert timestep_failure("Error: no such vector vref\n") is None


def test_transient_deck_slow_ramp_times():
    params = [line for line in transient_deck(CORNER, 1000, 5, 1200).splitlines() if line.startswith(".param")]
    assert params == [".param ramp_us = 1000 rst_us = 5 tstop_us = 1200"]


def test_transient_deck_keeps_the_rest_of_the_bench():
    bench = POWERUP.read_text().splitlines()
    kept = [line for line in bench[1:] if not line.startswith((".include", ".param ramp_us"))]
    deck = transient_deck(CORNER, 10, 20, 250).splitlines()[4:]
    assert [line for line in deck if not line.startswith(".param ramp_us")] == \
        [line.replace("$ROOT", str(ROOT)) for line in kept]
    assert any(line.startswith("wrdata powerup.txt") for line in deck)


# Logic lines

def high_lines(levels):
    return [line for line, level in enumerate(levels) if level == 1.2]


def test_levels_pair_zero_is_active_low():
    assert high_lines(levels_for(1.2, (0,))) == []
    assert high_lines(levels_for(1.2)) == [0]


def test_levels_closed_loop_on_another_pair():
    assert high_lines(levels_for(1.2, (5,))) == [0, 5]


@pytest.mark.parametrize("a, b, first, second", [
    (2, 6, [0, 2, 6], [0, 2, 14]),
    (0, 3, [3], [11]),
    (4, 0, [4], [0, 4, 8]),
])
def test_levels_contest_phases_keep_the_comparator_off(a, b, first, second):
    assert high_lines(levels_for(1.2, (a, b), (), True)) == first + [16]
    assert high_lines(levels_for(1.2, (a,), (b,), True)) == second + [16]


def test_levels_never_drive_reset_strobe_or_the_comparator():
    levels = levels_for(1.2, range(8), range(8), True)
    assert levels[17] == levels[18] == levels[19] == 0.0
    assert high_lines(levels) == [line for line in range(20) if line not in (0, 17, 18, 19)]


# Temperature points

@pytest.mark.parametrize("start, hot, cold", [(27.0, 6, 6), (-40.0, 12, 0), (105.0, 0, 12), (100.0, 1, 11)])
def test_temperature_points_reach_both_ends_within_a_step(start, hot, cold):
    up, down = temperature_points(start)
    assert (len(up), len(down)) == (hot, cold)
    points = sorted([start] + up + down)
    assert points[0] == pytest.approx(-40.0) and points[-1] == pytest.approx(105.0)
    assert max(np.diff(points)) <= 13.0 + 1e-9
    assert all(abs(second - first) <= 13.0 + 1e-9 for run in (up, down)
               for first, second in zip([start] + run, run))


def test_temperature_points_step_outward():
    up, down = temperature_points(27.0)
    assert up == sorted(up) and down == sorted(down, reverse=True)
    assert up[-1] == 105.0 and down[-1] == -40.0


def test_temperature_points_outside_the_range_fail():
    with pytest.raises(ValueError, match="outside"):
        temperature_points(110.0)


# Selection loss and the rest of the amplifier

def test_selection_loss_is_the_survivor_against_the_best_pair():
    offsets = [0.9, -0.2, 0.45, -0.05, 0.3, 1.1, -0.7, 0.15]
    assert selection_loss_mv(5, offsets) == pytest.approx(1.05)
    assert selection_loss_mv(3, offsets) == pytest.approx(0.0)
    assert selection_loss_mv(1, offsets) == pytest.approx(0.15)


def test_selection_loss_needs_eight_offsets():
    with pytest.raises(DieError, match="7 closed-loop offsets"):
        selection_loss_mv(0, [0.1] * 7)


def test_rest_offsets_from_the_pairs_at_b():
    # Contest currents of a linear amplifier: each pair at B gives back the rest exactly
    die = OffsetDie()
    _, records = contests(die, 2.1)
    closed = [value + REST for value in OFFSETS]
    rests = rest_offsets_mv(records, closed)
    assert set(rests) == {record["b"] for record in records}
    assert all(value == pytest.approx(REST) for value in rests.values())


def test_rest_offsets_take_the_sign_of_the_pair_at_b():
    # A pair at B whose offset is read with the wrong sign would give 2 VosB + rest
    records = [{"b": 3, "i1": GM * 1e-3 * (0.2 + 0.5 + 0.1), "i2": GM * 1e-3 * (0.2 - 0.5 + 0.1), "gm_b": GM}]
    assert rest_offsets_mv(records, [0.0, 0.0, 0.0, 0.6, 0.0, 0.0, 0.0, 0.0]) == {3: pytest.approx(0.1)}


def test_rest_offsets_without_a_pair_at_b_fail():
    with pytest.raises(DieError, match="position B"):
        rest_offsets_mv([], [0.0] * 8)


# DC contests

class OffsetDie:
    """A die whose contest currents follow a linear amplifier with known offsets."""

    def __init__(self):
        self.calls = []

    def contest(self, a, b, vg):
        self.calls.append((a, b, vg))
        i1 = GM * (OFFSETS[a] + OFFSETS[b] + REST) * 1e-3
        i2 = GM * (OFFSETS[a] - OFFSETS[b] + REST) * 1e-3
        return i1, i2, GM, GM


def test_contests_follow_the_rule():
    die = OffsetDie()
    survivor, records = contests(die, 2.1)
    expected_survivor, expected = rule_from_offsets(OFFSETS, REST)
    assert survivor == expected_survivor == 4
    assert [(r["a"], r["b"], r["d1"], r["d2"], r["loser"]) for r in records] == [tuple(r) for r in expected]
    assert all(call[2] == 2.1 for call in die.calls)
    for record in records:
        assert record["margin"] == pytest.approx(margin(record["i1"], record["i2"], GM))
    assert records[0]["margin"] == pytest.approx(min(abs(0.62 - 0.45 + 0.04), abs(-0.45 - 0.62 + 0.04)) * 1e-3)


# Transient contests

STEP = 10e-9
T = np.arange(0.0, 32e-6 + STEP / 2, STEP)


def decisions_of(vos, vr):
    _, records = rule_from_offsets(vos, vr)
    return [value for record in records for value in (record.d1, record.d2)], [tuple(r) for r in records]


def write_strobes(wrdata, decisions, step=STEP, strobes=None):
    """Strobes 1 us wide every 2 us, with cmp decided 50 ns after each rise."""
    t = np.arange(0.0, 32e-6 + step / 2, step)
    strobe = np.zeros_like(t)
    cmp = np.zeros_like(t)
    falls = 2e-6 + 2e-6 * np.arange(len(decisions) if strobes is None else strobes)
    for number, fall in enumerate(falls):
        strobe[(t >= fall - 1e-6) & (t < fall)] = 1.2
        decision = decisions[number % len(decisions)]
        cmp[(t >= fall - 1.2e-6) & (t < fall - 950e-9)] = 0.0 if decision else 1.2
        cmp[(t >= fall - 950e-9) & (t < fall + 500e-9)] = 1.2 if decision else 0.0
    columns = [np.full_like(t, 0.6)] * 13
    columns[6] = cmp
    columns[12] = strobe
    return wrdata("powerup.txt", t, *columns)


@pytest.mark.parametrize("vos, vr", [(OFFSETS, REST), ([0.30, 0.35, 0.90, -1.10, 0.80, -0.95, 1.30, -0.75], 0.10)])
def test_transient_contests_replay_sampled_decisions(tmp_path, wrdata, vos, vr):
    decisions, expected = decisions_of(vos, vr)
    write_strobes(wrdata, decisions)
    assert transient_contests(tmp_path) == expected


def test_transient_contests_inverted_decisions_change_records(tmp_path, wrdata):
    decisions, expected = decisions_of(OFFSETS, REST)
    write_strobes(wrdata, [not value for value in decisions])
    records = transient_contests(tmp_path)
    assert records[0][:2] == (0, 1)
    assert records[0][2:4] == (not expected[0][2], not expected[0][3])
    assert records != expected


def test_transient_contests_without_strobe_raises(tmp_path, wrdata):
    write_strobes(wrdata, [True], strobes=0)
    with pytest.raises(DieError, match="no strobe"):
        transient_contests(tmp_path)


@pytest.mark.parametrize("count", [13, 15])
def test_transient_contests_wrong_strobe_count_raises(tmp_path, wrdata, count):
    write_strobes(wrdata, [True, False], strobes=count)
    with pytest.raises(DieError, match=f"{count} strobes"):
        transient_contests(tmp_path)


def test_transient_contests_coarse_record_raises(tmp_path, wrdata):
    # Steps of 0.95 us leave some strobes without a point between their decision and their fall
    decisions, _ = decisions_of(OFFSETS, REST)
    write_strobes(wrdata, decisions, step=950e-9)
    with pytest.raises(DieError, match="no cmp sample|strobes in the transient"):
        transient_contests(tmp_path)


@pytest.mark.parametrize("step", [300e-9, 450e-9])
def test_transient_contests_read_a_long_step_before_the_fall(tmp_path, wrdata, step):
    # As in a seeded die's transient, the last point before a fall lies well before it
    decisions, expected = decisions_of(OFFSETS, REST)
    write_strobes(wrdata, decisions, step=step)
    assert transient_contests(tmp_path) == expected


def test_transient_contests_ignore_points_before_the_decision(tmp_path, wrdata):
    # Points only in the first 100 ns after each rise, where cmp still holds the last decision
    decisions, _ = decisions_of(OFFSETS, REST)
    path = write_strobes(wrdata, decisions)
    rows = np.loadtxt(path)
    t = rows[:, 0]
    phase = np.mod(t - 1e-6, 2e-6)
    keep = ~((phase > 60e-9) & (phase < 1e-6 - 1e-12))
    np.savetxt(path, rows[keep])
    with pytest.raises(DieError, match="no cmp sample"):
        transient_contests(tmp_path)


def test_transient_contests_missing_record_raises(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        transient_contests(tmp_path)


def test_transient_contests_short_record_raises(tmp_path, wrdata):
    wrdata("powerup.txt", T, *([T] * 12))
    with pytest.raises(BenchError, match="columns"):
        transient_contests(tmp_path)


# Nodesets

@pytest.mark.parametrize("name, kept", [
    ("vref", True), ("core_ok_lv", False), ("xpiesel.vg", True), ("xpiesel.xcore.ma", True),
    ("xpiesel.xshift.xu3.ctlb", False), ("xpiesel.ctl_hv3", False), ("xpiesel.ctl_hvb3", False),
    ("xpiesel.xcore.x1x.xg1.xq10.s1", False),
    ("xpiesel.xcore.x1x.xg1.xq1.t", False), ("xpiesel.xsupport.xfoot.xg1.xq1.t", False),
    ("xpiesel.xsupport.dk", True), ("vdd_src", False), ("ctl_src3", False),
])
def test_nodesets_skip_the_unit_transistors_inside(name, kept):
    from piesel.die import kept_node
    assert kept_node(name) is kept


# The forced pair's vref in the transient

def forced_record(wrdata, warmup_step=0.25e-3):
    """vref at 0.6 V until the comparator's warm-up 4 us before the first contest at 142.5 us."""
    t = np.arange(0.0, 160e-6, 0.5e-6)
    vref = np.full_like(t, 0.6) + np.where((t >= 138.5e-6) & (t < 142.5e-6), warmup_step, 0.0)
    columns = [vref] + [np.zeros_like(t)] * 12
    columns[4] = np.where(t >= 142.5e-6, 1.2, 0.0)
    return wrdata("powerup.txt", t, *columns)


def test_forced_vref_is_taken_before_the_comparator_warms_up(tmp_path, wrdata):
    from piesel.die import forced_vref
    forced_record(wrdata)
    assert forced_vref(tmp_path)[0] == pytest.approx(0.6, abs=1e-9)


def test_forced_vref_reads_the_supply_at_its_sample(tmp_path, wrdata):
    from piesel.die import forced_vref
    t = np.arange(0.0, 160e-6, 0.5e-6)
    columns = [np.full_like(t, 0.6), 2.7 + 1e3 * t] + [np.zeros_like(t)] * 11
    columns[4] = np.where(t >= 142.5e-6, 1.2, 0.0)
    wrdata("powerup.txt", t, *columns)
    vref, vdd = forced_vref(tmp_path)
    assert vref == pytest.approx(0.6) and vdd == pytest.approx(2.7 + 136.5e-3, abs=1e-3)


def test_forced_vref_without_a_contest_fails(tmp_path, wrdata):
    from piesel.die import forced_vref
    t = np.arange(0.0, 10e-6, 0.5e-6)
    wrdata("powerup.txt", t, *([np.full_like(t, 0.6)] + [np.zeros_like(t)] * 12))
    with pytest.raises(DieError, match="no contest"):
        forced_vref(tmp_path)


def test_forced_vref_with_an_early_contest_fails(tmp_path, wrdata):
    from piesel.die import forced_vref
    t = np.arange(0.0, 10e-6, 0.5e-6)
    columns = [np.full_like(t, 0.6)] + [np.zeros_like(t)] * 12
    columns[4] = np.where(t >= 3e-6, 1.2, 0.0)
    wrdata("powerup.txt", t, *columns)
    with pytest.raises(DieError, match="before the first contest"):
        forced_vref(tmp_path)


# ngspice's transient operating point is off in the die's own runs

def test_batch_turns_the_transient_operating_point_off(tmp_path, monkeypatch):
    import subprocess
    from piesel.die import batch
    calls = []
    monkeypatch.setattr("piesel.die.subprocess.run",
                        lambda args, **kw: calls.append(args) or subprocess.CompletedProcess(args, 0))
    batch(dict(CORNER, folder=tmp_path), "sweep.sp", "sweep.log")
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert lines[-1].split() == ["optran", "1", "1", "1", "0", "1u", "0"]
    assert [line.split("/")[-1] for line in lines[:-1]] == ["psp103.osdi", "psp103_nqs.osdi",
                                                          "r3_cmc.osdi", "mosvar.osdi"]
    assert calls == [["ngspice", "-b", "sweep.sp"]]


def test_batch_fails_on_a_nonzero_exit(tmp_path, monkeypatch):
    import subprocess
    from piesel.die import batch
    monkeypatch.setattr("piesel.die.subprocess.run",
                        lambda args, **kw: subprocess.CompletedProcess(args, 1))
    with pytest.raises(DieError, match="sweep.sp exited with 1"):
        batch(dict(CORNER, folder=tmp_path), "sweep.sp", "sweep.log")


# Solving a state

class LadderSpice:
    """Stands in for ngspice: the release fails for the attempts listed.

    The attempt is told apart by the starting value of xpiesel.shared_marker: 1 from the shared
    values, 0.5 from the die's own solution.
    """

    def __init__(self, failing, pins):
        self.failing = failing
        self.pins = pins
        self.commands = []
        self.marker = None
        self.index = None

    def command(self, text):
        from piesel.ngshared import SpiceError
        self.commands.append(text)
        if text.startswith("source "):
            for line in self.pins.read_text().splitlines():
                match = re.match(r"Bstart(\d+) xpiesel.shared_marker ", line)
                if match:
                    self.index = match.group(1)
            self.marker = re.search(rf"^Vstart{self.index} \S+ 0 (\S+)$", self.pins.read_text(), re.M).group(1)
        match = re.fullmatch(r"alter vstart(\d+) dc = (\S+)", text)
        if match and match.group(1) == self.index:
            self.marker = match.group(2)
        if text in (RELEASE, RELEASE_FINE):
            attempt = "shared" if float(self.marker) == 1.0 else "fine" if text == RELEASE_FINE else "own"
            stepping = "option srcsteps=1" in self.commands[-3:]
            if (attempt, stepping) in self.failing:
                raise SpiceError(f"'{RELEASE}' failed: Error: The operating point could not be simulated successfully.")
        return []

    def iterations(self):
        return 0

    def node_voltages(self):
        return {"xpiesel.fold_a": 0.95, "xpiesel.fold_b": 0.95, "xpiesel.tail": 1.5, "xpiesel.va": 0.55,
                "xpiesel.shared_marker": 0.5, "xpiesel.vg": 2.2}


def ladder_die(tmp_path, failing, solved=True):
    die = Die.__new__(Die)
    die.corner = dict(CORNER, folder=tmp_path, vdd=3.3)
    die.pins = tmp_path / "die_pins.inc"
    die.spice = LadderSpice(failing, die.pins)
    die.deck = tmp_path / "die.sp"
    die.shared = {"xpiesel.shared_marker": 1.0, "xpiesel.vg": 2.1}
    solution = die.spice.node_voltages()
    die.solutions = {"loop": solution, "latest": solution} if solved else {}
    die.log = []
    die.temp = 27.0
    die.vdd = 3.3
    die.stepped = 0
    die.pinned = []
    die.latest = solution if solved else {}
    die.sourced = None
    return die


@pytest.mark.parametrize("failing, used", [
    (set(), "own"),
    ({("own", False)}, "fine"),
    ({("own", False), ("fine", False)}, "shared"),
    ({("own", False), ("fine", False), ("shared", False)}, "stepping"),
])
def test_solve_takes_the_first_attempt_that_converges(tmp_path, failing, used):
    die = ladder_die(tmp_path, failing)
    die.solve("pair 2 in the loop", levels_for(1.2, (2,)))
    assert die.log == [("pair 2 in the loop", used, 0)]
    releases = [command for command in die.spice.commands if command in (RELEASE, RELEASE_FINE)]
    assert len(releases) == 1 + len(failing)


def test_solve_keeps_its_order_of_attempts_after_a_failure(tmp_path):
    die = ladder_die(tmp_path, {("own", False)})
    die.solve("pair 1 in the loop", levels_for(1.2, (1,)))
    die.spice.failing = set()
    die.solve("pair 2 in the loop", levels_for(1.2, (2,)))
    assert [entry[1] for entry in die.log] == ["fine", "own"]


def test_solve_without_a_solution_starts_from_the_shared_nodesets(tmp_path):
    die = ladder_die(tmp_path, set(), solved=False)
    die.solve("pair 0 in the loop", levels_for(1.2, (0,)))
    assert die.log == [("pair 0 in the loop", "shared", 0)]


def test_solve_fails_as_a_die_when_every_attempt_fails(tmp_path):
    die = ladder_die(tmp_path, {("own", False), ("fine", False), ("shared", False), ("shared", True)})
    with pytest.raises(DieError, match="contest 0 against 1, phase 1 found no operating point: own: .*"
                                       "fine: .*shared: .*stepping: "):
        die.solve("contest 0 against 1, phase 1", levels_for(1.2, (0, 1), (), True), pin=2.16, kind="contest")


def test_solve_stops_a_die_past_its_stepped_states(tmp_path):
    # Own and shared starting values fail in every state, so each state needs stepping
    die = ladder_die(tmp_path, {("own", False), ("fine", False), ("shared", False)})
    for pair in range(MAX_STEPPED):
        die.solve(f"pair {pair} in the loop", levels_for(1.2, (pair,)))
    assert [entry[1] for entry in die.log] == ["stepping"] * MAX_STEPPED
    with pytest.raises(DieError, match=f"{MAX_STEPPED} states of this die already needed the last attempt"):
        die.solve("pair 7 in the loop", levels_for(1.2, (7,)))


def test_solve_pins_vg_and_holds_eaout_in_a_contest(tmp_path):
    die = ladder_die(tmp_path, set())
    die.solve("contest", levels_for(1.2, (3, 5), (), True), pin=2.16, kind="contest")
    assert "alter vpin dc = 2.16" in die.spice.commands and "alter rhold = 1e-3" in die.spice.commands
    number = die.pinned.index("xpiesel.vg")
    assert f"alter vstart{number} dc = 2.16" in die.spice.commands


def test_solve_resets_the_deck_and_sources_it_only_for_a_new_node(tmp_path):
    die = ladder_die(tmp_path, set())
    die.solve("pair 1 at 27 C", levels_for(1.2, (1,)))
    die.solve("pair 2 at 27 C", levels_for(1.2, (2,)))
    die.temp = 40.0
    die.solve("pair 2 at 40 C", levels_for(1.2, (2,)))
    assert [entry[1] for entry in die.log] == ["own", "own", "own"]
    assert sum(command.startswith("source") for command in die.spice.commands) == 1
    assert die.spice.commands.count("reset") == 2
    tail = die.spice.commands[-30:]
    assert "alter vctl1 dc = 0.0" in tail and "alter vctl2 dc = 1.2" in tail and "option temp = 40" in tail
    assert die.spice.commands[-1] == RELEASE


def test_solve_releases_the_contest_pin_in_the_loop(tmp_path):
    die = ladder_die(tmp_path, set())
    die.solve("contest", levels_for(1.2, (3, 5), (), True), pin=2.16, kind="contest")
    die.solve("loop", levels_for(1.2, (3,)))
    last = die.spice.commands[-9:]
    assert "alter vpin dc = 0" in last and "alter rpin = 1e15" in last and "alter rhold = 1e15" in last


def test_solve_sets_the_temperature_after_the_deck(tmp_path):
    die = ladder_die(tmp_path, set())
    die.temp = 92.5
    die.solve("hot", levels_for(1.2, (1,)))
    commands = die.spice.commands
    assert commands.index("option temp = 92.5") > max(i for i, c in enumerate(commands) if c.startswith("source"))


# The die's flow

class StubDie:
    """The DC die's calls, recorded: pair n sits at 0.2 n - 0.5 mV in the loop."""

    calls = []

    def __init__(self, corner):
        self.log = [("pair 0", "own", 15), ("contest", "stepping", 900)]

    def closed_loop(self, pair, temp=None):
        StubDie.calls.append(("loop", pair))
        return {"vref": 0.601 + 1e-4 * pair, "offset_mv": 0.2 * pair - 0.5, "vg": 2.16, "core_ok": 1.0,
                "margin_mv": 18.0 - pair}

    def closed_loops(self, pairs):
        return [self.closed_loop(pair) for pair in pairs]

    def over_temperature(self, pair, at_corner):
        StubDie.calls.append(("temperature", pair))
        cold = dict(at_corner, vref=0.603, core_ok=0.98, margin_mv=22.0)
        hot = dict(at_corner, vref=0.5985, core_ok=0.2, margin_mv=-3.5)
        return [-40.0, 27.0, 105.0], [cold, at_corner, hot]


@pytest.mark.parametrize("full", [True, False])
def test_dc_die_runs_every_pair_and_the_sweep_only_when_full(monkeypatch, full):
    from piesel.die import dc_die
    StubDie.calls = []
    monkeypatch.setattr("piesel.die.Die", StubDie)
    records = [{"b": 1, "i1": 2e-9, "i2": 1e-9, "gm_b": 1e-5, "margin": 2e-4}]
    monkeypatch.setattr("piesel.die.contests", lambda die, vg: (4, records))
    figures, _, forced, _ = dc_die(CORNER, full=full)
    assert figures["survivor"] == 4 and figures["margin_mv"] == pytest.approx(0.2) and forced["vref"] == 0.601
    assert figures["survivor_offset_mv"] == pytest.approx(0.3)
    if full:
        assert [call for call in StubDie.calls if call[0] == "loop"][:8] == [("loop", pair) for pair in range(8)]
        assert ("temperature", 4) in StubDie.calls
        assert figures["vref_error_pct"] == pytest.approx(0.5)
        assert figures["selection_loss_mv"] == pytest.approx(0.2)
        assert abs(figures["best_offset_mv"]) == pytest.approx(0.1)
        assert figures["rest_offset_mv"] == pytest.approx(-0.3 - 0.05)
        assert figures["core_ok_share"] == pytest.approx(0.2)
        assert figures["core_ok_margin_mv"] == pytest.approx(-3.5)
    else:
        assert StubDie.calls == [("loop", 0), ("loop", 4)]
        assert "vref_error_pct" not in figures and "selection_loss_mv" not in figures


# The arrays' terminals get no nodeset

@pytest.mark.parametrize("name", ["xpiesel.va", "xpiesel.vb", "xpiesel.xcore.vq", "xpiesel.xsupport.df"])
def test_array_terminals_are_never_kept(name):
    from piesel.die import kept_node
    assert not kept_node(name)


SHARED_TEXT = """* Nodesets
.if (vdd_logic < 1.14)
.nodeset v(xpiesel.va)=0.4 v(xpiesel.vg)=1.9
.elseif (vdd_logic > 1.26)
.nodeset v(xpiesel.va)=0.4 v(xpiesel.vg)={vdd-1.2608} v(xpiesel.vb)=0.4 v(vref)=0.6
+ v(xpiesel.xcore.vq)=0.33 v(xpiesel.core_ok)={vdd-0.0001-1.00*iload}
.else
.nodeset v(xpiesel.vg)=2.1 v(vref)={0.5751-0.99*iload}
.endif
"""


@pytest.mark.parametrize("vdd, vdd_logic, expected", [
    (2.7, 1.08, {"xpiesel.vg": 1.9}),
    (3.6, 1.32, {"xpiesel.vg": 3.6 - 1.2608, "vref": 0.6, "xpiesel.core_ok": 3.6 - 0.0001}),
    (3.3, 1.2, {"xpiesel.vg": 2.1, "vref": 0.5751}),
])
def test_shared_starts_take_the_corners_branch_without_the_arrays(vdd, vdd_logic, expected):
    from piesel.die import shared_starts
    starts = shared_starts(SHARED_TEXT, vdd, vdd_logic)
    assert starts == pytest.approx(expected)


@pytest.mark.parametrize("text, match", [
    (".if (vdd > 3)\n.nodeset v(a)=1\n.endif\n", "unread condition"),
    (".nodeset v(a)={vdd*exp(1)}\n", "unread nodeset value"),
    ("* nothing\n", "no node"),
])
def test_shared_starts_refuse_what_they_cannot_read(text, match):
    from piesel.die import shared_starts
    with pytest.raises(DieError, match=match):
        shared_starts(text, 3.3, 1.2)


@pytest.mark.parametrize("vdd, vdd_logic", [(3.3, 1.2), (2.7, 1.08), (3.6, 1.32)])
def test_the_benches_nodesets_give_every_corner_its_starts(vdd, vdd_logic):
    from piesel.die import ARRAY_NODES, NODESETS, shared_starts
    starts = shared_starts(NODESETS.read_text(), vdd, vdd_logic)
    assert len(starts) > 100 and not set(ARRAY_NODES) & set(starts)
    assert 0.5 < starts["vref"] < 0.7


# The closed loops as one sweep

def test_state_value_steps_through_the_states():
    from piesel.die import state_value
    assert state_value([1.2]) == "1.2"
    assert state_value([0.0, 1.2, 0.0]) == "pwl(v(state), 0, 0, 1, 1.2, 2, 0)"


def test_batch_deck_drives_only_the_changing_lines_from_the_state():
    from piesel.die import batch_deck
    levels = [levels_for(1.2, (pair,)) for pair in (1, 2, 3)]
    lines = batch_deck(CORNER, "/die/die_pins.inc", levels, None, 3.3).splitlines()
    assert "Bctl1 ctl_src1 0 V = pwl(v(state), 0, 1.2, 1, 0, 2, 0)" in lines
    assert "Vctl0 ctl_src0 0 1.2" in lines and "Vctl16 ctl_src16 0 0.0" in lines
    assert not [line for line in lines if line.startswith(("Vctl1 ", "Vctl2 ", "Vctl3 "))]
    assert "Vstate state 0 0" in lines and "Vsupply vdd_src 0 3.3" in lines
    assert "Rpin pin_src xpiesel.vg 1e15" in lines and lines[0] == "piesel die, DC contests"


def test_batch_deck_pins_vg_for_a_contest():
    from piesel.die import batch_deck
    levels = [levels_for(1.2, (0, 1), (), True), levels_for(1.2, (0,), (1,), True)]
    lines = batch_deck(CORNER, "/die/die_pins.inc", levels, 2.16, 2.8).splitlines()
    assert "Vpin pin_src 0 2.16" in lines and "Rpin pin_src xpiesel.vg 1" in lines
    assert "Rhold xpiesel.eaout hold_mid 1e-3" in lines and "Vsupply vdd_src 0 2.8" in lines


class SweepSpice(LadderSpice):
    """Ladder ngspice whose nested sweep gives pair n's loop at 0.6 + n mV."""

    def __init__(self, pins, fail_sweep=False):
        super().__init__(set(), pins)
        self.fail_sweep = fail_sweep

    def command(self, text):
        from piesel.ngshared import SpiceError
        if " vstate " in text and self.fail_sweep:
            self.commands.append(text)
            raise SpiceError("'dc' failed: Error: The operating point could not be simulated successfully.")
        return super().command(text)

    def vector(self, name):
        values = []
        for pair in range(1, 8):
            volts = {"vref": 0.6 + 1e-3 * pair, "xpiesel.va": 0.5 + 1e-4 * pair, "xpiesel.vb": 0.5,
                     "xpiesel.vg": 2.2, "xpiesel.vbg": 0.6, "xpiesel.core_ok": 3.3 - 0.4 * pair, "vdd": 3.3,
                     "xpiesel.xsupport.dk": 0.52}[name]
            values += [0.0] * 9 + [volts]
        return values

    def value(self, expression):
        return {"v(vref)": 0.6, "v(xpiesel.va)": 0.5, "v(xpiesel.vb)": 0.5, "v(xpiesel.vg)": 2.2,
                "v(xpiesel.vbg)": 0.6, "v(xpiesel.core_ok)": 3.3, "v(vdd)": 3.3,
                "v(xpiesel.xsupport.dk)": 0.52}[expression]

    def node_voltages(self):
        return dict(super().node_voltages(), index=-1)


def test_closed_loops_read_each_state_at_the_end_of_its_release(tmp_path):
    die = ladder_die(tmp_path, set())
    die.spice = SweepSpice(die.pins)
    loops = die.closed_loops(list(range(1, 8)))
    assert [loop["vref"] for loop in loops] == pytest.approx([0.6 + 1e-3 * pair for pair in range(1, 8)])
    assert loops[2]["offset_mv"] == pytest.approx(0.3)
    assert loops[2]["core_ok"] == pytest.approx(2.1 / 3.3) and loops[6]["core_ok"] == pytest.approx(0.5 / 3.3)
    assert loops[2]["margin_mv"] == pytest.approx(19.7)
    assert die.solutions["loop"]["index"] == -1 and die.sourced == "batch"
    assert any(command.startswith("dc vrelax 0 9 1 vstate 0 6 1") for command in die.spice.commands)


def test_closed_loops_fall_back_to_one_state_at_a_time(tmp_path):
    die = ladder_die(tmp_path, set())
    die.spice = SweepSpice(die.pins, fail_sweep=True)
    loops = die.closed_loops([1, 2])
    assert len(loops) == 2
    assert [entry[0] for entry in die.log] == ["pair 1 in the loop at 27 C", "pair 2 in the loop at 27 C"]


# The choice die's check that both decks drew the same die

class EndDie:
    """The DC die as choice() uses it after its contests: pair n in the loop at 0.600 + n mV."""

    def __init__(self):
        self.loops = []

    def closed_loop(self, pair, temp=None):
        self.loops.append(pair)
        return {"vref": 0.6 + 1e-3 * pair, "offset_mv": 0.0, "vg": 2.2}


def choice_with(monkeypatch, tmp_path, sampled, transient_forced, final_mv, transient="normal"):
    from piesel import die as module
    from piesel.selection import run_contests
    stub = EndDie()
    decide = lambda a, b: (a > b, False)  # the higher pair loses at A, the lower at B
    survivor, records = run_contests(decide)
    rule = [{"a": r.a, "b": r.b, "d1": r.d1, "d2": r.d2, "loser": r.loser, "margin": 1e-3} for r in records]
    figures = {"survivor": survivor, "survivor_offset_mv": 0.0, "margin_mv": 1.0}
    monkeypatch.setattr(module, "dc_die", lambda corner, full: (figures, rule, {"vref": 0.6}, stub))
    monkeypatch.setattr(module, "batch", lambda corner, deck, log: None)
    monkeypatch.setattr(module, "powerup", lambda folder: {
        "ready_us": 330.0 if transient == "normal" else 1069.0, "startup_us": 303.0, "vref_mv": final_mv,
        "contest_vdd_v": 3.3, "chosen_pair": float(survivor)})
    monkeypatch.setattr(module, "forced_vref", lambda folder: (transient_forced, sampled))
    monkeypatch.setattr(module, "transient_contests",
                        lambda folder: [(r["a"], r["b"], r["d1"], r["d2"], r["loser"]) for r in rule])
    corner = dict(CORNER, folder=tmp_path, vdd=3.3)
    return module.choice(corner, transient), stub, survivor


def test_choice_checks_the_forced_pair_at_the_corners_supply(monkeypatch, tmp_path):
    result, stub, _ = choice_with(monkeypatch, tmp_path, 3.3, 0.60003, 599.0)
    assert result["choice_match"] == 1 and stub.loops == []


def test_choice_fails_a_forced_pair_that_differs(monkeypatch, tmp_path):
    with pytest.raises(DieError, match="forced pair differs from DC by 0.200 mV"):
        choice_with(monkeypatch, tmp_path, 3.3, 0.6002, 599.0)


def test_choice_on_a_rising_supply_checks_the_chosen_pair_at_the_end(monkeypatch, tmp_path):
    survivor = run_rule_survivor()
    result, stub, chosen = choice_with(monkeypatch, tmp_path, 2.8, 0.6003, 600.0 + survivor + 0.02, "slow_ramp")
    assert stub.loops == [chosen] and result["choice_match"] == 1


def test_choice_on_a_rising_supply_fails_an_end_that_differs(monkeypatch, tmp_path):
    survivor = run_rule_survivor()
    with pytest.raises(DieError, match=f"pair {survivor} at the end differs from DC by 0.300 mV"):
        choice_with(monkeypatch, tmp_path, 2.8, 0.6, 600.0 + survivor + 0.3, "slow_ramp")


def run_rule_survivor():
    from piesel.selection import run_contests
    return run_contests(lambda a, b: (a > b, False))[0]
