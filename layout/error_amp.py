# Error amplifier layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from drawing import Block, TRACK_PITCH, strip_depth  # noqa: E402

OUT = os.environ.get("LAYOUT_OUT", "build/layout/error_amp.gds")

PORTS = ["vdd", "vss", "va", "vb", "vg", "ib", "tail", "in_a", "in_b", "fold_a", "fold_b", "contest", "int_reset",
         "eaout", "vmid"]
INNER = ["nr", "rr", "vcn", "rc", "sa", "sb", "pq", "pl", "la", "lb", "ra", "rb", "cn", "rn", "rv"]

# Devices as fingers: (source, gate, drain, width, length)
LOAD_A = ("ra", "pl", "la", 10.0, 20.0)
LOAD_B = ("rb", "pl", "lb", 10.0, 20.0)
CASCODE_PA = ("la", "pq", "eaout", 10.0, 2.0)
CASCODE_PB = ("lb", "pq", "pl", 10.0, 2.0)
CASCODE_NA = ("fold_a", "vcn", "eaout", 10.0, 2.0)
CASCODE_NB = ("fold_b", "vcn", "pq", 10.0, 2.0)
SINK_A = ("sa", "nr", "fold_a", 10.0, 25.0)
SINK_B = ("sb", "nr", "fold_b", 10.0, 25.0)
REPLICA = ("rr", "nr", "nr", 10.0, 25.0)
VMID_SINK = ("rv", "nr", "vmid", 10.0, 25.0)

# Unit rppd strips, one length for every width; every schematic length is within 0.1% of a whole number
STRIP_L = 19.23
BANKS = [
    ("loads", 2.0, {"XRLA": 48, "XRLB": 48}, {"XRLA": ("vdd", "ra"), "XRLB": ("vdd", "rb")}),
    ("sinks", 4.0, {"XRSA": 30, "XRSB": 30}, {"XRSA": ("sa", "vss"), "XRSB": ("sb", "vss")}),
    ("small", 1.0, {"XRR": 30, "XRV": 30, "XRC": 44, "XRQ": 12},
     {"XRR": ("rr", "vss"), "XRV": ("rv", "vss"), "XRC": ("rc", "vss"), "XRQ": ("pl", "pq")}),
]
ROW_SPACE = 2.0

amp = Block("error_amp")


def matched(pattern, devices, dummy):
    """Fingers in the order of pattern, one letter a finger, D for a dummy."""
    return [dummy if letter == "D" else (*devices[letter], letter) for letter in pattern]


def interleaved(counts):
    """Strip order: two equal resistors as A B B A, any others spread evenly, a dummy at each end."""
    names = list(counts)
    if len(names) == 2 and counts[names[0]] == counts[names[1]]:
        first, second = names
        order, seen = [], {first: 0, second: 0}
        for n in range(2 * counts[first]):
            name = first if n % 4 in (0, 3) else second
            order.append((name, seen[name]))
            seen[name] += 1
    else:
        order = [(name, index) for _, name, index in
                 sorted(((index + 0.5) / count, name, index) for name, count in counts.items() for index in range(count))]
    return [("D", 0)] + order + [("D", 0)]


def nets_of(groups):
    """Pad and gate nets of a row's fingers, in order of appearance."""
    pads, gates = [], []
    for well, fingers in groups:
        for item in fingers:
            if isinstance(item, float):
                continue
            source, gate, drain = item[:3]
            for net in (source, well) if drain is None else (source, drain, well):
                if net not in pads:
                    pads.append(net)
            if drain is not None and gate not in gates:
                gates.append(gate)
    return pads, gates


cursor = 0.0


def add_row(kind, groups):
    """Place a row below the last one, its gate tracks above it and its pad tracks below."""
    global cursor
    pads, gates = nets_of(groups)
    tallest = max(item[3] for _, items in groups for item in items if not isinstance(item, float))
    gate_first = amp.gate_zone_y(0.0, tallest)
    y0 = cursor - (gate_first + TRACK_PITCH * (len(gates) - 1) + 0.4 + ROW_SPACE)
    pad_tracks = amp.zone(amp.pad_zone_y(y0), pads)
    gate_tracks = amp.zone(amp.gate_zone_y(y0, tallest), gates, downward=False)
    amp.row(kind, y0, groups, pad_tracks, gate_tracks)
    cursor = min(pad_tracks.values()) - 0.4


def place_bank(name, width, counts, nets):
    """Place a bank of strips below the last row, its link and end tracks above and below it."""
    global cursor
    depth = strip_depth(counts, nets)
    y0 = cursor - ROW_SPACE - depth - STRIP_L
    amp.strips(0.0, y0, width, STRIP_L, interleaved(counts), nets, counts)
    cursor = y0 - depth


# Load resistors on top, then the PMOS rows
place_bank(*BANKS[0])

dummy_p = ("vdd", None, None, 10.0, 20.0)
add_row("p", [("vdd", matched("DABBAABBAD", {"A": LOAD_A, "B": LOAD_B}, dummy_p)
               + [2.0, ("vdd", "vmid", "vmid", 10.0, 30.0, "XPV"),
                  ("vdd", "ib", "ib", 6.0, 8.0, "XPD"), ("vdd", "ib", "tail", 12.0, 8.0, "XPT"),
                  ("vdd", "ib", "nr", 2.0, 8.0, "XPR"), ("vdd", "ib", "vcn", 1.0, 8.0, "XPC")])])

# Load cascodes in wells of their own, the PMOS switches and inverters beside them
add_row("p", [("la", [(*CASCODE_PA, "A")]), ("lb", [(*CASCODE_PB, "B"), (*CASCODE_PB, "B")]),
              ("la", [(*CASCODE_PA, "A")]),
              ("vdd", [("vg", "contest", "eaout", 2.0, 0.5, "XSL"), ("vmid", "rn", "eaout", 1.0, 0.5, "XSR"),
                       ("vdd", "contest", "cn", 1.0, 0.5, "XICP"), ("vdd", "int_reset", "rn", 1.0, 0.5, "XIRP")])])

# Folding cascodes, the NMOS switches and inverters
dummy_k = ("vss", None, None, 10.0, 2.0)
add_row("n", [("vss", matched("DABBAD", {"A": CASCODE_NA, "B": CASCODE_NB}, dummy_k)
               + [2.0, ("in_a", "vdd", "va", 2.0, 0.5, "XSIA"), ("in_b", "cn", "vb", 2.0, 0.5, "XSIB"),
                  ("in_b", "contest", "va", 2.0, 0.5, "XSIC"), ("vg", "cn", "eaout", 2.0, 0.5, "XSLN"),
                  ("vss", "contest", "cn", 0.5, 0.5, "XICN"), ("vss", "int_reset", "rn", 0.5, 0.5, "XIRN")])])

# Folding sinks, two rows in common centroid
dummy_s = ("vss", None, None, 10.0, 25.0)
sinks = {"A": SINK_A, "B": SINK_B}
add_row("n", [("vss", matched("DABBAABBAABBAABBAD", sinks, dummy_s))])
add_row("n", [("vss", matched("DBAABBAABBAABBAABD", sinks, dummy_s))])

# Sink replica and vmid sink interleaved, the cascode gate diode beside them
add_row("n", [("vss", matched("DABBAABBAD", {"A": REPLICA, "B": VMID_SINK}, dummy_s)
               + [2.0, ("rc", "vcn", "vcn", 2.5, 25.0, "XNC")])])

# Sink and small resistors below
place_bank(*BANKS[1])
place_bank(*BANKS[2])

# Route and write
amp.route(PORTS + INNER, PORTS)
width, height = amp.write(OUT)
devices = ", ".join(f"{count} {name}" for name, count in amp.counts.items())
print(f"error_amp: {width:.1f} um by {height:.1f} um, {devices}, written to {OUT}")
