# Candidate bank layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from drawing import Block, FINGER_GAP, STRIP_MARGIN  # noqa: E402

OUT = os.environ.get("LAYOUT_OUT", "build/layout/candidate_bank.gds")
PAIRS = 8

# Input pairs: eight fingers a side, A B B A in each four, all on one tail well
PAIR_W = 12.0
PAIR_L = 1.5
PATTERN = "ABBAABBAABBAABBA"
PITCH = PAIR_L + 0.68 + FINGER_GAP

# Drain switches under each pair: (name, finger above it, drain, source, gate)
# Each switch's drain stub climbs past the pair's db track, so it sits under a finger's gate, clear
# of the pair's own stubs.
SWITCH_W = 2.0
SWITCH_L = 0.5
SWITCHES = [("XSB", 1, "db", "fold_b", "straight"), ("XSA", 4, "da", "fold_a", "straight"),
            ("XCA", 11, "da", "fold_b", "crossed"), ("XCB", 14, "db", "fold_a", "crossed")]
UNDER_GATE = (PAIR_L + 0.68) / 2 - (SWITCH_L + 0.68 - 0.15)

PORTS = ["vdd", "vss", "tail", "in_a", "in_b", "fold_a", "fold_b",
         *[f"straight{n}" for n in range(PAIRS)], *[f"crossed{n}" for n in range(PAIRS)]]

bank = Block("candidate_bank")

# Place the pairs side by side, a dummy at each end
fingers = [("tail", None, None, PAIR_W, PAIR_L)]
for n in range(PAIRS):
    for letter in PATTERN:
        side = letter.lower()
        fingers.append(("tail", f"in_{side}", f"d{side}{n}", PAIR_W, PAIR_L, f"{letter}{n}"))
fingers.append(("tail", None, None, PAIR_W, PAIR_L))

# Share one track zone between the pairs' pads and the switches' pads
shared = ["tail", "da", "db", "fold_a", "fold_b", "vss"]
zone = bank.zone(bank.pad_zone_y(0.0), shared)
pad_tracks = {net: zone[net] for net in ("tail", "fold_a", "fold_b", "vss")}
for n in range(PAIRS):
    pad_tracks[f"da{n}"], pad_tracks[f"db{n}"] = zone["da"], zone["db"]
    bank.local.update({f"da{n}", f"db{n}"})
gate_tracks = bank.zone(bank.gate_zone_y(0.0, PAIR_W), ["in_a", "in_b"], downward=False)
bank.row("p", 0.0, [("tail", fingers)], pad_tracks, gate_tracks)

# Place each pair's drain switches below it, pads up
switch_y = zone["vss"] - bank.pad_zone_y(0.0, flipped=True)
switch_nets = [f"{kind}{n}" for n in range(PAIRS) for kind in ("straight", "crossed")]
switch_gates = bank.zone(bank.gate_zone_y(switch_y, SWITCH_W, flipped=True), switch_nets)
switches, x = [], STRIP_MARGIN
for n in range(PAIRS):
    first = STRIP_MARGIN + (1 + n * len(PATTERN)) * PITCH
    for name, finger, drain, source, gate in SWITCHES:
        left = first + finger * PITCH + UNDER_GATE
        switches.append(left - x)
        switches.append((source, f"{gate}{n}", f"{drain}{n}", SWITCH_W, SWITCH_L, f"{name}{n}"))
        x = left + SWITCH_L + 0.68 + FINGER_GAP
bank.row("n", switch_y, [("vss", switches)], pad_tracks, switch_gates, flipped=True)

# Route and write
bank.route(PORTS, PORTS)
width, height = bank.write(OUT)
devices = ", ".join(f"{count} {name}" for name, count in bank.counts.items())
print(f"candidate_bank: {width:.1f} um by {height:.1f} um, {devices}, written to {OUT}")
