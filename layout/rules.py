# Latch-up and wide-metal rules

import sys

import klayout.db as db

ACTIV, PSD, NSD_BLOCK, NWELL, CONT = (1, 0), (14, 0), (7, 21), (31, 0), (6, 0)
TIE_REACH = 20.0

# Wide-line spacing: (name, layers, wider than, run above, space)
WIDE_RULES = [
    ("Metal1 wide", [(8, 0)], 0.3, 1.0, 0.22),
    ("Metal2-5 wide", [(10, 0), (30, 0), (50, 0), (67, 0)], 0.39, 1.0, 0.24),
    ("Metal1-5 very wide", [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0)], 10.0, 10.0, 0.6),
    ("TopMetal2 wide", [(134, 0)], 5.0, 50.0, 5.0),
]


def read(path, top=None):
    """The flattened top cell of a GDS, or SystemExit when it can't be read."""
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise SystemExit(f"rules: cannot read {path}: {error}")
    cells = [layout.cell(top)] if top else layout.top_cells()
    if len(cells) != 1 or cells[0] is None:
        raise SystemExit(f"rules: {path} has no single top cell {top or ''}".rstrip())
    return layout, cells[0]


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    return db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()


def untied_nplus(layout, cell):
    """N+ area outside a well farther than TIE_REACH from every contacted p+ tie."""
    activ, psd, well = (region(layout, cell, pair) for pair in (ACTIV, PSD, NWELL))
    nplus = activ - psd - region(layout, cell, NSD_BLOCK) - well
    ties = ((activ & psd) - well).interacting(region(layout, cell, CONT))
    reach = int(round(TIE_REACH / layout.dbu))
    return nplus - ties.sized(reach, reach, 2)


def wide_spacing(layout, cell, layers, wider, run, space):
    """Pairs of edges closer than space where one side is wider than wider and they run along more than run."""
    found = db.EdgePairs()
    for pair in layers:
        metal = region(layout, cell, pair).merged()
        half = int(round(wider / 2 / layout.dbu))
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        found += metal.separation_check(wide, int(round(space / layout.dbu)), False, db.Metrics.Euclidian, None,
                                        int(round(run / layout.dbu)) + 1)
    return found


def check(path, top=None):
    """{rule: [places in um]} of every violation."""
    layout, cell = read(path, top)
    results = {"LU.b tie within 20 um": [polygon.bbox().center().to_dtype(layout.dbu)
                                        for polygon in untied_nplus(layout, cell).each()]}
    for name, layers, wider, run, space in WIDE_RULES:
        pairs = wide_spacing(layout, cell, layers, wider, run, space)
        results[f"{name} space {space:g} um"] = [pair.bbox().center().to_dtype(layout.dbu) for pair in pairs.each()]
    return results


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit("usage: rules.py LAYOUT.gds [TOP]")
    print(f"rules: checking {argv[1]}", flush=True)
    failed = 0
    for rule, places in check(*argv[1:]).items():
        shown = ", ".join(f"({point.x:.3f}, {point.y:.3f})" for point in places[:5])
        print(f"  {rule}: {len(places)} violation(s){' at ' + shown if places else ''}", flush=True)
        failed += len(places)
    print("rules: " + ("FAIL" if failed else "clean"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
