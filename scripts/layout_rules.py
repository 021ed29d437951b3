# ============================================================================
# layout_rules.py   LU.b and wide-metal spacing on a GDS
# ============================================================================
"""Measures two SG13G2 rules on the top cell of a GDS and prints the worst
figure of each: the largest distance from any N+ area outside an n-well to
a contacted substrate tie (LU.b), and the smallest space beside a wide line
on each metal. Exits 1 on a violation and 2 on a file or layer it cannot
read."""

import math
import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers and limits
# ----------------------------------------------------------------------------
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)

METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# Layers without which neither rule can be judged
REQUIRED = {"Activ": ACTIV, "Cont": CONT, "pSD": PSD, "Metal1": METALS["Metal1"]}

TIE_DISTANCE_UM = 20.0

#            metal        wider than  run above  space
WIDE_RULES = [
    ("Metal1",    0.3,   1.0,  0.22),
    ("Metal1",    10.0,  10.0, 0.6),
    ("Metal2",    0.39,  1.0,  0.24),
    ("Metal2",    10.0,  10.0, 0.6),
    ("Metal3",    0.39,  1.0,  0.24),
    ("Metal3",    10.0,  10.0, 0.6),
    ("Metal4",    0.39,  1.0,  0.24),
    ("Metal4",    10.0,  10.0, 0.6),
    ("Metal5",    0.39,  1.0,  0.24),
    ("Metal5",    10.0,  10.0, 0.6),
    ("TopMetal2", 5.0,   50.0, 5.0),
]

# Spaces are searched out to this multiple of the limit, so the worst
# figure of a clean layout is still printed.
SEARCH_FACTOR = 4.0

CIRCLE_POINTS = 64


class LayoutError(Exception):
    """The layout or one of its layers cannot be read."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def read_top(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def require_layers(layout, top, path):
    for name, layer in REQUIRED.items():
        if region(layout, top, layer).is_empty():
            raise LayoutError(f"{path}: layer {name} {layer[0]}/{layer[1]} has no shapes")


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
def disk(radius_dbu):
    """Polygon inside a circle of the radius, so the reach is never overstated."""
    points = [
        db.Point(round(radius_dbu * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius_dbu * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ]
    return db.Polygon(points)


def tie_distance(layout, top):
    """Largest distance in um from N+ outside an n-well to a contacted tie.
    Returns None without N+ and math.inf without a tie."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    n_plus = (activ - psd - region(layout, top, NSD_BLOCK)) - nwell
    if n_plus.is_empty():
        return None
    ties = ((activ & psd) - nwell).interacting(region(layout, top, CONT))
    if ties.is_empty():
        return math.inf

    def covered(distance_um):
        radius = round(distance_um / layout.dbu)
        reach = ties if radius == 0 else ties.minkowski_sum(disk(radius))
        return (n_plus - reach).is_empty()

    low, high = 0.0, TIE_DISTANCE_UM
    while not covered(high):
        low, high = high, 2.0 * high
        if high > 1e4:
            return math.inf
    while high - low > 0.01:
        middle = 0.5 * (low + high)
        if covered(middle):
            high = middle
        else:
            low = middle
    return high


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------
def wide_space(metal, width_um, run_um, space_um, dbu):
    """Smallest space in um beside parts wider than width_um over a run above
    run_um, searched out to SEARCH_FACTOR times the limit. Returns None
    without wide parts and math.inf if nothing lies within the search."""
    half = round(width_um / 2.0 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None
    search = round(SEARCH_FACTOR * space_um / dbu)
    run = round(run_um / dbu) + 1
    # Shielding is off because a wide neighbour lies in both inputs, and its
    # copy in the second would hide it. The smallest figure is unaffected.
    pairs = metal.separation_check(wide, search, False, db.Metrics.Euclidian, None, run, None, False)
    if pairs.is_empty():
        return math.inf
    return min(pair.distance() for pair in pairs.each()) * dbu


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def check(path):
    """Prints one line a rule and returns the number of violations."""
    layout, top = read_top(path)
    require_layers(layout, top, path)
    violations = 0

    distance = tie_distance(layout, top)
    if distance is None:
        print(f"LU.b        no N+ outside an n-well")
    else:
        failed = distance > TIE_DISTANCE_UM
        violations += failed
        print(f"LU.b        worst {distance:8.2f} um to a tie, limit {TIE_DISTANCE_UM:.2f} um"
              f"{'  VIOLATION' if failed else ''}")

    for name, width_um, run_um, space_um in WIDE_RULES:
        label = f"{name} wider {width_um:g} run {run_um:g}"
        metal = region(layout, top, METALS[name])
        if metal.is_empty():
            print(f"{label:32s} not drawn")
            continue
        space = wide_space(metal, width_um, run_um, space_um, layout.dbu)
        if space is None:
            print(f"{label:32s} no wide line")
        elif math.isinf(space):
            print(f"{label:32s} worst > {SEARCH_FACTOR * space_um:.2f} um, limit {space_um:.2f} um")
        else:
            failed = space < space_um
            violations += failed
            print(f"{label:32s} worst {space:8.3f} um, limit {space_um:.2f} um"
                  f"{'  VIOLATION' if failed else ''}")
    return violations


def main(argv):
    if len(argv) != 2:
        print("usage: layout_rules.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        violations = check(argv[1])
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2
    if violations:
        print(f"{argv[1]}: {violations} rule(s) violated")
        return 1
    print(f"{argv[1]}: LU.b and wide-metal spacing met")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
