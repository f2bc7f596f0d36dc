# Banba core layout

import os

import klayout.db as db

OUT = os.environ.get("LAYOUT_OUT", "build/layout/banba_core.gds")
KIT_CELLS = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")

# npn13G2 array: 48 by 48 units in groups of three by three, and a ring of dummies
UNITS = 48
GROUP = 3
NPN_PITCH = (6.7, 7.11)

# Unit rppd strips, each resistor an integer number of strips in series
# The counts hold R1/R0 at 9 and R3/R0 at 57/11, and the strip length sets R3 near 766 um.
STRIP_W = 2.0
STRIP_L = 13.44
STRIP_PITCH = 2.6
STRIPS = {"R0": 11, "R1A": 99, "R1B": 99, "R3": 57}
STRIP_NETS = {"R0": ("vb", "vq"), "R1A": ("va", "vss"), "R1B": ("vb", "vss"), "R3": ("vbg", "vss")}

# Mirror and cascode fingers, A B O the three branches and D a dummy
MIRROR = dict(w=15.0, l=30.0, pitch=38.0, row="DABOOBAD", gate="vg",
              nets={"A": ("vdd", "ma"), "B": ("vdd", "mb"), "O": ("vdd", "mo")})
CASCODE = dict(w=10.0, l=2.0, pitch=10.0, row="DABOOBAD", gate="vcas",
               nets={"A": ("ma", "va"), "B": ("mb", "vb"), "O": ("mo", "vbg")})

# Routing
TRACK_PITCH = 1.6
TRACK_W = 0.8
STUB_W = 0.5
SPINE_W = 1.5
NETS = ["vss", "vq", "va", "vb", "vbg", "vdd", "vg", "vcas", "ma", "mb", "mo"]
PORTS = ["vdd", "vss", "va", "vb", "vg", "vcas", "vbg"]
BANK_LIMIT = -8.0

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
          "salblock": (28, 0), "extblock": (111, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0),
          "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "m4label": (50, 25)}

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("banba_core")
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
tracks = {}


def rect(name, x1, y1, x2, y2, trans=db.DTrans()):
    top.shapes(layer[name]).insert(trans * db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(cut, below, above, x, y, size=0.19, pad=0.2):
    rect(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    for metal in (below, above):
        rect(metal, x - pad, y - pad, x + pad, y + pad)


def place(cell, trans):
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


def stub(x, y_pad, y_track):
    via("via1", "m1", "m2", x, y_pad)
    rect("m2", x - STUB_W / 2, y_pad, x + STUB_W / 2, y_track)
    via("via2", "m2", "m3", x, y_track)


def tap(net, x, y_pad, y_track):
    """An M2 stub from a Metal1 pad up or down to the net's Metal3 track."""
    stub(x, y_pad, y_track)
    tracks.setdefault((net, round(y_track, 3)), []).append(x)


# Read the kit's npn13G2 and make the PCells
layout.read(KIT_CELLS)
npn = layout.cell("npn13G2")
for cell in [c for c in layout.top_cells() if c.cell_index() != top.cell_index() and c.name != "npn13G2"]:
    cell.prune_cell()


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", {key: f"{value:g}u" if isinstance(value, float) else value
                                                 for key, value in params.items()})


# Place the npn13G2 array
pitch_x, pitch_y = NPN_PITCH
side = UNITS + 2
for row in range(side):
    for column in range(side):
        x, y = column * pitch_x, row * pitch_y
        place(npn, db.DTrans(x, y))

        # Tie the unit's substrate ring to the emitter strip
        for ring_y in (-2.88, 3.33):
            for contact_x in (-0.6, -0.2, 0.2, 0.6):
                rect("cont", x + contact_x - 0.08, y + ring_y - 0.08, x + contact_x + 0.08, y + ring_y + 0.08)
            rect("m1", x - 0.8, y + ring_y - 0.2, x + 0.8, y + ring_y + 0.2)
            via("via1", "m1", "m2", x, y + ring_y)

        # Short a dummy on Metal1, or join a unit's collector and base
        dummy = row in (0, side - 1) or column in (0, side - 1)
        if dummy:
            rect("m1", x - 0.975, y - 1.26, x + 0.975, y + 1.25)
            continue
        single = (row - 1) % GROUP == GROUP // 2 and (column - 1) % GROUP == GROUP // 2
        rect("m1", x + 0.6, y - 1.26, x + 1.7, y + 1.25)
        via("via1", "m1", "m2", x + 1.45, y)
        track_y = y + (1.8 if single else -1.8)
        rect("m2", x + 1.2, y, x + 1.7, track_y)
        via("via2", "m2", "m3", x + 1.45, track_y)
        tracks.setdefault(("va" if single else "vq", round(track_y, 3)), []).append(x + 1.45)

# Join the emitters by column to the ground bus
bus_y = -5.0
for column in range(side):
    x = column * pitch_x
    rect("m2", x - 0.925, bus_y, x + 0.925, (side - 1) * pitch_y + 3.58)
rect("m2", -3.0, bus_y - 0.5, (side - 1) * pitch_x + 0.925, bus_y + 0.5)
via("via2", "m2", "m3", -2.5, bus_y)
tracks.setdefault(("vss", bus_y), []).append(-2.5)

# Split each resistor over two banks joined at a middle net, the upper bank taking the odd strip
# The lower bank runs in reverse, so each resistor's centroid stays near the middle of both.
strip = pcell("rppd", w=STRIP_W, l=STRIP_L, b="0")
banks = []
for upper in (True, False):
    counts = {name: (count + upper) // 2 for name, count in STRIPS.items()}
    ends = {name: (first, f"{name}_mid") if upper else (f"{name}_mid", last)
            for name, (first, last) in STRIP_NETS.items()}
    order = sorted(((index + 0.5) / count, name, index) for name, count in counts.items() for index in range(count))
    strips = [(name, index) for _, name, index in order]
    banks.append((counts, ends, strips if upper else strips[::-1]))
widest = max(len(strips) for _, _, strips in banks) + 2


def chain(index, count, first, last):
    """The top and bottom connections of strip index: a net, or the link (k, k + 1) as k."""
    top_end = index - index % 2 if index % 2 or index + 1 < count else last
    if index == 0:
        bottom_end = first
    elif index % 2 == 0:
        bottom_end = index - 1
    else:
        bottom_end = index if index + 1 < count else last
    return top_end, bottom_end


limit = BANK_LIMIT
strip_count = 0
for counts, ends, strips in banks:
    x0 = (widest - len(strips) - 2) / 2 * STRIP_PITCH
    placed = [("D", 0)] + strips + [("D", 0)]
    strip_count += len(placed)

    # Work out each pad's net or link, and give every net and resistor a track level on each side
    pins = []
    levels = {1: [], -1: []}
    for n, (name, index) in enumerate(placed):
        first, last = ends.get(name, ("vss", "vss"))
        top_end, bottom_end = chain(index, counts.get(name, 1), first, last)
        for end, direction in ((top_end, 1), (bottom_end, -1)):
            key = name if isinstance(end, int) else end
            if key not in levels[direction]:
                levels[direction].append(key)
            pins.append((x0 + n * STRIP_PITCH + STRIP_W / 2, direction, name, end, key))
    for direction in levels:
        levels[direction].sort(key=lambda key: (key not in STRIPS, key))
    strip_top = limit - 2.0 - TRACK_PITCH * (len(levels[1]) - 1)
    strip_bottom = strip_top - STRIP_L
    limit = strip_bottom - 2.0 - TRACK_PITCH * (len(levels[-1]) - 1) - TRACK_PITCH

    # Place the strips, a dummy at each end
    for n in range(len(placed)):
        place(strip, db.DTrans(x0 + n * STRIP_PITCH, strip_bottom))

    # Link strip k to strip k + 1 at the top for even k, at the bottom for odd k
    links = {}
    for x, direction, name, end, key in pins:
        pad_y = strip_top + 0.28 if direction > 0 else strip_bottom - 0.28
        track_y = pad_y + direction * (1.72 + TRACK_PITCH * levels[direction].index(key))
        if isinstance(end, int):
            stub(x, pad_y, track_y)
            links.setdefault((name, end), []).append((x, track_y))
        else:
            tap(end, x, pad_y, track_y)
    for (a, y), (b, _) in links.values():
        rect("m3", min(a, b) - TRACK_W / 2, y - TRACK_W / 2, max(a, b) + TRACK_W / 2, y + TRACK_W / 2)

    # Cover the gaps between strips so that implant, salicide block and extraction block stay whole
    left, right = x0, x0 + (len(placed) - 1) * STRIP_PITCH + STRIP_W
    rect("psd", left - 0.18, strip_bottom - 0.61, right + 0.18, strip_top + 0.61)
    rect("extblock", left - 0.18, strip_bottom - 0.61, right + 0.18, strip_top + 0.61)
    rect("salblock", left - 0.2, strip_bottom, right + 0.2, strip_top)
bank_right = (widest - 1) * STRIP_PITCH + STRIP_W
MIRROR_Y = limit + TRACK_PITCH - 2.7 - 2.5 - MIRROR["w"]


def finger(spec, letter, trans):
    """One PMOS finger with its well tap, gate contact and pads, in the finger's own frame."""
    width, length = spec["w"], spec["l"]
    device = pcell("pmosHV", w=width, l=length, ng="1")
    active = length + 0.68
    place(device, trans)
    rect("nwell", -2.62, -0.62, active + 2.62, width + 1.72, trans)
    rect("tgo", -2.62, -0.62, active + 2.62, width + 1.72, trans)
    rect("psd", -0.18, -0.4, active + 0.18, width + 1.3, trans)

    # Contact the gate above the active area
    rect("poly", 0.34, width, 0.34 + length, width + 1.1, trans)
    contacts = max(1, int((length - 0.4) / 0.6))
    for n in range(contacts):
        cx = 0.34 + length / 2 + (n - (contacts - 1) / 2) * 0.6
        rect("cont", cx - 0.08, width + 0.62, cx + 0.08, width + 0.78, trans)
    rect("m1", 0.34, width + 0.5, 0.34 + length, width + 0.9, trans)

    # Bring source and drain down to pads, and tap the well at both ends
    for x in (0.15, active - 0.15):
        rect("m1", x - 0.08, -1.0, x + 0.08, 0.0, trans)
        rect("m1", x - 0.2, -1.35, x + 0.2, -0.95, trans)
    for x in (-2.0, active + 1.0):
        place(pcell("ntap1", w=1.0, l=width), trans * db.DTrans(x, 0.0))
        rect("m1", x + 0.08, -1.35, x + 0.92, 0.5, trans)
    rect("m1", -1.92, -1.35, 0.35, -0.95, trans)
    if letter == "D":
        rect("m1", 0.07, width + 0.5, active - 0.07, width + 0.9, trans)
        for x in (0.15, active - 0.15):
            rect("m1", x - 0.08, width - 0.1, x + 0.08, width + 0.9, trans)
    return {"source": trans * db.DPoint(0.15, -1.15), "drain": trans * db.DPoint(active - 0.15, -1.15),
            "tap": trans * db.DPoint(active + 1.5, -1.15),
            "gate": trans * db.DPoint(0.34 + length / 2, width + 0.7)}


def finger_row(spec, x0, y0, flipped, pad_tracks, gate_track):
    """A row of fingers, its pads tapped to pad_tracks (net: y) and its gates to gate_track."""
    for n, letter in enumerate(spec["row"]):
        x = x0 + n * spec["pitch"]
        trans = db.DTrans(db.DTrans.M0, x, y0) if flipped else db.DTrans(x, y0)
        pins = finger(spec, letter, trans)
        source, drain = spec["nets"].get(letter, ("vdd", "vdd"))
        tap(source, pins["source"].x, pins["source"].y, pad_tracks[source])
        tap(source, pins["tap"].x, pins["tap"].y, pad_tracks[source])
        if letter != "D":
            tap(drain, pins["drain"].x, pins["drain"].y, pad_tracks[drain])
            tap(spec["gate"], pins["gate"].x, pins["gate"].y, gate_track)


# Place the mirror rows about their shared tracks, then the cascode row
mirror_tracks = {net: MIRROR_Y - 1.15 - 1.85 - TRACK_PITCH * n for n, net in enumerate(["vdd", "ma", "mb", "mo"])}
finger_row(MIRROR, 0.0, MIRROR_Y, False, mirror_tracks, MIRROR_Y + MIRROR["w"] + 2.5)
second_y = min(mirror_tracks.values()) - 3.0
finger_row(MIRROR, 0.0, second_y, True, mirror_tracks, second_y - MIRROR["w"] - 2.5)
cascode_y = second_y - MIRROR["w"] - 2.5 - TRACK_PITCH - 2.5 - CASCODE["w"]
cascode_x = (len(MIRROR["row"]) * MIRROR["pitch"] - len(CASCODE["row"]) * CASCODE["pitch"]) / 2
cascode_tracks = {net: cascode_y - 1.15 - 1.85 - TRACK_PITCH * n
                  for n, net in enumerate(["ma", "mb", "mo", "va", "vb", "vbg", "vdd"])}
finger_row(CASCODE, cascode_x, cascode_y, False, cascode_tracks, cascode_y + CASCODE["w"] + 2.5)

# Draw every Metal3 track out to its net's Metal4 spine, on the left or for a middle net on the right
spine_x = {net: -10.0 - 3.0 * n for n, net in enumerate(NETS)}
spine_x.update({f"{name}_mid": bank_right + 4.0 + 3.0 * n for n, name in enumerate(STRIPS)})
spans = {}
for (net, y), xs in tracks.items():
    x = spine_x[net]
    rect("m3", min(x - SPINE_W / 2, min(xs) - TRACK_W / 2), y - TRACK_W / 2,
         max(x + SPINE_W / 2, max(xs) + TRACK_W / 2), y + TRACK_W / 2)
    via("via3", "m3", "m4", x, y, pad=0.6)
    spans.setdefault(net, []).append(y)
for net, ys in spans.items():
    x = spine_x[net]
    rect("m4", x - SPINE_W / 2, min(ys) - 1.0, x + SPINE_W / 2, max(ys) + 1.0)
    if net in PORTS:
        top.shapes(layer["m4label"]).insert(db.DText(net, x, min(ys) - 0.5))

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
box = top.dbbox()
print(f"banba_core: {box.width():.1f} um by {box.height():.1f} um, {side * side} npn13G2, {strip_count} strips, written to {OUT}")
