# Drawing helpers for the amplifier and the bank

import os

import klayout.db as db

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
          "salblock": (28, 0), "extblock": (111, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0),
          "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "m4label": (50, 25)}

# Routing
TRACK_PITCH = 1.6
TRACK_W = 0.8
STUB_W = 0.5
SPINE_W = 1.5
SPINE_PITCH = 3.0

# Finger rows: space between actives, and the tie strips above and below
FINGER_GAP = 1.0
STRIP_MARGIN = 1.6
STRIP_W = 1.0
PAD_Y = -1.15
BOTTOM_STRIP_Y = -2.8
FIRST_PAD_TRACK = -4.0
TOP_STRIP_GAP = 1.7
FIRST_GATE_TRACK = 3.9
WELL_MARGIN = 0.8
GROUP_GAP = 4.0

# Resistor strips
STRIP_SPACE = 0.6
HEAD_Y = 0.28
FIRST_HEAD_TRACK = 1.72


def strip_rows(counts, nets):
    """Track row of each resistor's links and of each end net, dummies' vss included."""
    ends = sorted({net for pair in nets.values() for net in pair} | {"vss"})
    return {name: n for n, name in enumerate([*counts, *ends])}


def strip_depth(counts, nets):
    """Distance from a strip's end to the far edge of its track zone."""
    return HEAD_Y + FIRST_HEAD_TRACK + TRACK_PITCH * (len(strip_rows(counts, nets)) - 1) + TRACK_W / 2


class Block:
    """One top cell drawn from the kit's PCells, its routes on Metal1 to Metal4."""

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.tracks = {}
        self.local = set()
        self.cells = {}
        self.counts = {}

    def rect(self, name, x1, y1, x2, y2, trans=db.DTrans()):
        box = trans * db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer[name]).insert(box)

    def via(self, cut, below, above, x, y, size=0.19, pad=0.2):
        self.rect(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        for metal in (below, above):
            self.rect(metal, x - pad, y - pad, x + pad, y + pad)

    def place(self, cell, trans):
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        name = cell.pcell_declaration().name() if cell.is_pcell_variant() else cell.name
        self.counts[name] = self.counts.get(name, 0) + 1

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            values = {k: f"{v:g}u" if isinstance(v, float) else v for k, v in params.items()}
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", values)
        return self.cells[key]

    def tap(self, net, x, y_pad, y_track):
        """An M2 stub from a Metal1 pad up or down to the net's Metal3 track."""
        self.via("via1", "m1", "m2", x, y_pad)
        self.rect("m2", x - STUB_W / 2, y_pad, x + STUB_W / 2, y_track)
        self.via("via2", "m2", "m3", x, y_track)
        self.tracks.setdefault((net, round(y_track, 3)), []).append(x)

    # MOS fingers

    def finger(self, kind, width, length, trans, dummy=False):
        """One finger with its gate contact above and its source and drain pads below, in its own frame."""
        device = self.pcell("pmosHV" if kind == "p" else "nmosHV", w=width, l=length, ng="1")
        active = length + 0.68
        self.place(device, trans)
        if kind == "p":
            self.rect("psd", -0.18, -0.4, active + 0.18, width + 1.3, trans)

        # Contact the gate above the active area
        self.rect("poly", 0.34, width, 0.34 + length, width + 1.1, trans)
        contacts = max(1, int((length - 0.4) / 0.6))
        for n in range(contacts):
            cx = 0.34 + length / 2 + (n - (contacts - 1) / 2) * 0.6
            self.rect("cont", cx - 0.08, width + 0.62, cx + 0.08, width + 0.78, trans)
        self.rect("m1", 0.34, width + 0.5, 0.34 + length, width + 0.9, trans)

        # Bring source and drain down to pads
        for x in (0.15, active - 0.15):
            self.rect("m1", x - 0.08, -1.0, x + 0.08, 0.0, trans)
            self.rect("m1", x - 0.2, -1.35, x + 0.2, -0.95, trans)

        # Short a dummy's drain and gate to its source
        if dummy:
            self.rect("m1", 0.07, width + 0.5, active - 0.07, width + 0.9, trans)
            for x in (0.15, active - 0.15):
                self.rect("m1", x - 0.08, width - 0.1, x + 0.08, width + 0.9, trans)
        return {"source": trans * db.DPoint(0.15, PAD_Y), "drain": trans * db.DPoint(active - 0.15, PAD_Y),
                "gate": trans * db.DPoint(0.34 + length / 2, width + 0.7)}

    def strip_tie(self, kind, x1, x2, y, frame):
        """A horizontal well or substrate tie from x1 to x2 with its bottom edge at y."""
        cell = self.pcell("ntap1" if kind == "p" else "ptap1", w=STRIP_W, l=round(x2 - x1, 3))
        self.place(cell, frame * db.DTrans(db.DTrans.R90, x2, y))

    def row(self, kind, y0, groups, pad_tracks, gate_tracks, flipped=False, x0=0.0):
        """Fingers in groups, each group in its own well (or on the substrate) between two tie strips.

        groups is a list of (well net, [(source, gate, drain or None for a dummy, width, length, name)]),
        where a number in place of a finger is a gap, and the pads go to pad_tracks (net: y) and the
        gates to gate_tracks. Returns {name: [finger centre x]} and the row's right end.
        """
        frame = db.DTrans(db.DTrans.M0, 0.0, y0) if flipped else db.DTrans(0.0, y0)
        tallest = max(item[3] for _, items in groups for item in items if not isinstance(item, float))
        top_strip = tallest + TOP_STRIP_GAP
        centres = {}
        x = x0
        for well, fingers in groups:
            start = x
            x += STRIP_MARGIN
            for item in fingers:
                if isinstance(item, float):
                    x += item
                    continue
                source, gate, drain, width, length, *name = item
                active = length + 0.68
                pins = self.finger(kind, width, length, frame * db.DTrans(x, 0.0), dummy=drain is None)
                self.tap(source, pins["source"].x, pins["source"].y, pad_tracks[source])
                if drain is not None:
                    self.tap(drain, pins["drain"].x, pins["drain"].y, pad_tracks[drain])
                    self.tap(gate, pins["gate"].x, pins["gate"].y, gate_tracks[gate])
                if name:
                    centres.setdefault(name[0], []).append(x + active / 2)
                x += active + FINGER_GAP
            end = x - FINGER_GAP + STRIP_MARGIN

            # Tie the group above and below, join the strips at the left and take the tie to its track
            self.strip_tie(kind, start, end, BOTTOM_STRIP_Y, frame)
            self.strip_tie(kind, start, end, top_strip, frame)
            bar = start + 0.6
            self.rect("m1", bar - 0.2, BOTTOM_STRIP_Y + 0.2, bar + 0.2, top_strip + STRIP_W - 0.2, frame)
            tie = frame * db.DPoint(bar, BOTTOM_STRIP_Y + STRIP_W / 2)
            self.tap(well, tie.x, tie.y, pad_tracks[well])

            # Cover the group with its well and the thick-oxide marker
            low, high = BOTTOM_STRIP_Y - WELL_MARGIN, top_strip + STRIP_W + WELL_MARGIN
            if kind == "p":
                self.rect("nwell", start - WELL_MARGIN, low, end + WELL_MARGIN, high, frame)
            self.rect("tgo", start - WELL_MARGIN, low, end + WELL_MARGIN, high, frame)
            x = end + GROUP_GAP
        return centres, x - GROUP_GAP

    def zone(self, y, nets, downward=True):
        """Track heights for nets, the first at y and the rest stepping away from the row."""
        step = -TRACK_PITCH if downward else TRACK_PITCH
        return {net: y + step * n for n, net in enumerate(nets)}

    @staticmethod
    def pad_zone_y(y0, flipped=False):
        """The first pad track of a row at y0."""
        return y0 - FIRST_PAD_TRACK if flipped else y0 + FIRST_PAD_TRACK

    @staticmethod
    def gate_zone_y(y0, tallest, flipped=False):
        """The first gate track of a row at y0 whose tallest finger is tallest wide."""
        offset = tallest + FIRST_GATE_TRACK
        return y0 - offset if flipped else y0 + offset

    # Resistor strips

    def strips(self, x0, y0, width, length, bank, nets, counts):
        """Unit rppd strips side by side, linked in series on Metal3.

        bank is the order of (resistor, index), with "D" for a dummy; nets gives each resistor's first
        and last net. Returns the top of the strips' track zone and the bottom of its lower one.
        """
        strip = self.pcell("rppd", w=width, l=length, b="0")
        rows = strip_rows(counts, nets)
        top = y0 + length
        pitch = width + STRIP_SPACE
        for n, (name, index) in enumerate(bank):
            x = x0 + n * pitch
            self.place(strip, db.DTrans(x, y0))

            # Link strip k to strip k + 1 at the top for even k, at the bottom for odd k
            count, (first, last) = counts.get(name, 1), nets.get(name, ("vss", "vss"))
            link = f"{self.name}_{name}_link"
            top_net = link if index % 2 or index + 1 < count else last
            bottom_net = first if index == 0 else link if index % 2 == 0 or index + 1 < count else last
            for net, pad_y, direction in ((top_net, top + HEAD_Y, 1), (bottom_net, y0 - HEAD_Y, -1)):
                track_y = pad_y + direction * (FIRST_HEAD_TRACK + TRACK_PITCH * rows[name if net == link else net])
                if net == link:
                    net = f"{link}_{direction}"
                    self.local.add(net)
                self.tap(net, x + width / 2, pad_y, track_y)

        # Cover the gaps between strips so that implant, salicide block and extraction block stay whole
        right = x0 + (len(bank) - 1) * pitch + width
        self.rect("psd", x0 - 0.18, y0 - 0.61, right + 0.18, top + 0.61)
        self.rect("extblock", x0 - 0.18, y0 - 0.61, right + 0.18, top + 0.61)
        self.rect("salblock", x0 - 0.2, y0, right + 0.2, top)
        depth = strip_depth(counts, nets)
        return top + depth, y0 - depth, right

    # Routing to the spines

    def route(self, nets, ports, x_right=0.0):
        """Every Metal3 track out to its net's Metal4 spine on the left, or joined in place for a local net."""
        spine_x = {net: -10.0 - SPINE_PITCH * n for n, net in enumerate(nets)}
        spans = {}
        for (net, y), xs in self.tracks.items():
            if net in self.local and "_link_" in net:
                for a, b in zip(sorted(xs)[0::2], sorted(xs)[1::2]):
                    self.rect("m3", a - TRACK_W / 2, y - TRACK_W / 2, b + TRACK_W / 2, y + TRACK_W / 2)
                continue
            if net in self.local:
                self.rect("m3", min(xs) - TRACK_W / 2, y - TRACK_W / 2, max(xs) + TRACK_W / 2, y + TRACK_W / 2)
                continue
            x = spine_x[net]
            self.rect("m3", x - SPINE_W / 2, y - TRACK_W / 2, max(xs) + TRACK_W / 2, y + TRACK_W / 2)
            self.via("via3", "m3", "m4", x, y, pad=0.6)
            spans.setdefault(net, []).append(y)

        # Give a port with no device a short spine of its own, so that it can be labelled
        for net in ports:
            spans.setdefault(net, [0.0])
        for net, ys in spans.items():
            x = spine_x[net]
            self.rect("m4", x - SPINE_W / 2, min(ys) - 1.0, x + SPINE_W / 2, max(ys) + 1.0)
            if net in ports:
                self.top.shapes(self.layer["m4label"]).insert(db.DText(net, x, min(ys) - 0.5))

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)
        box = self.top.dbbox()
        return box.width(), box.height()
