# checks/latchup.py: the kit's rule LU.b at every part of a cell's N+Activ (KLayout Python)
#   $PYTHON_EXE checks/latchup.py [-dir DIR] CELL|PATH.gds...
#
# LU.b: most space from any portion of N+Activ inside PWell to a pSD-PWell tie (the
# substrate tie), 20 um in the kit's sg13g2_tech_default.json, which this check reads.
# The layers are the kit deck's: N+Activ is Activ without pSD or nSD:block, a tie is Activ
# with pSD, and PWell is the cell's box without NWell, PWell:block or the rim of a
# DigiSub. The kit's deck flags only an N+Activ shape that no tie's 20 um reach touches;
# this check flags every part of one that the reach leaves out, and gives for each cell
# the farthest distance from its N+Activ to a tie. The reach is each tie grown by a
# 256-sided polygon inscribed in the circle of the radius, so a distance along a diagonal
# reads up to 1.5 nm too long (never too short) and one along x or y is exact.
import json
import math
import os
import sys

import klayout.db as db

LAYERS = {
    "activ": (1, 0),
    "psd": (14, 0),
    "nsd_block": (7, 21),
    "nwell": (31, 0),
    "pwell_block": (46, 21),
    "digisub": (60, 0),
}
SIDES = 256


def say(text):
    print("latchup: " + text, flush=True)


def um(v):
    return "%.3f" % (v / 1000.0)


def point(p):
    return "(%s, %s)" % (um(p.x), um(p.y))


def kit_limit():
    """LU.b in um from the kit's rule values; an error if it cannot be read."""
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc",
                        "rule_decks", "sg13g2_tech_default.json")
    with open(path) as f:
        rules = json.load(f)
    try:
        value = float(rules["drc_rules"]["LU_b"])
    except (TypeError, KeyError, ValueError):
        raise ValueError("%s holds no drc_rules.LU_b" % path)
    if not value > 0:
        raise ValueError("%s gives LU_b as %g" % (path, value))
    return value


def disk(r):
    """A polygon of SIDES sides inscribed in the circle of radius r (database units), its
    vertices from angle 0 counterclockwise; SIDES is a multiple of 4, so four lie on the axes."""
    return [(round(r * math.cos(2 * math.pi * k / SIDES)),
             round(r * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)]


def grown_box(box, r):
    """The box grown by disk(r): each vertex of the disk moved to the box's corner in its
    quadrant, and the vertices on the axes to both corners of that side."""
    x0, y0, x1, y1 = box.left, box.bottom, box.right, box.top
    q = SIDES // 4
    points = []
    for k, (vx, vy) in enumerate(disk(r)):
        quadrant, step = divmod(k, q)
        if step == 0:
            points += [[(x1 + vx, y0), (x1 + vx, y1)], [(x1, y1 + vy), (x0, y1 + vy)],
                       [(x0 + vx, y1), (x0 + vx, y0)], [(x0, y0 + vy), (x1, y0 + vy)]][quadrant]
        else:
            cx, cy = [(x1, y1), (x0, y1), (x0, y0), (x1, y0)][quadrant]
            points.append((cx + vx, cy + vy))
    return db.Polygon([db.Point(x, y) for x, y in points])


def grown(ties, r):
    """The ties grown by disk(r), merged; a tie that is no box grows by KLayout's sum."""
    out = db.Region()
    for p in ties.each():
        if p.is_box():
            out.insert(grown_box(p.bbox(), r))
        else:
            polygon = db.Polygon([db.Point(x, y) for x, y in disk(r)])
            out += db.Region(p).minkowski_sum(polygon)
    return out.merged()


def layers(path, cell):
    """The N+Activ in PWell and the ties of one cell, flattened, in database units."""
    if not os.path.isfile(path):
        raise ValueError("no layout file %s" % path)
    layout = db.Layout()
    layout.read(path)
    if layout.dbu != 0.001:
        raise ValueError("%s has a database unit of %g um, not 0.001" % (path, layout.dbu))
    top = layout.cell(cell)
    if top is None:
        raise ValueError("%s holds no cell %s" % (path, cell))
    r = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            r[name] = db.Region()
        else:
            r[name] = db.Region(top.begin_shapes_rec(index)).merged()
    digisub_rim = r["digisub"] - r["digisub"].sized(-1)
    pwell = db.Region(top.bbox()) - r["pwell_block"] - r["nwell"] - digisub_rim
    nact = (r["activ"] - (r["psd"] + r["nsd_block"])) & pwell
    ties = (r["activ"] & r["psd"]) & pwell
    return nact, ties, top.bbox()


def pieces(ties):
    """The ties as trapezoids kept apart, so that grown() takes each one alone; in a
    Manhattan layout every trapezoid is a box."""
    out = ties.decompose_trapezoids_to_region()
    out.merged_semantics = False
    return out


def beyond(nact, ties, d):
    """The parts of nact farther than d (database units, d > 0) from every tie."""
    return nact - grown(ties, d)


def farthest(nact, ties, box):
    """The least whole distance d (database units) at which no part of nact is beyond d,
    by halving: every part lies beyond 0, as nact and the ties do not overlap, and none
    beyond the diagonal of the cell's box, which holds both."""
    lo, hi = 0, int(math.ceil(math.hypot(box.width(), box.height()))) + 2
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if beyond(nact, ties, mid).is_empty():
            hi = mid
        else:
            lo = mid
    return hi


def check(path, cell, limit):
    """Judge one cell; returns 1 for a failure, 0 for a pass."""
    nact, ties, box = layers(path, cell)
    if nact.is_empty():
        say("ok %s: no N+Activ in PWell" % cell)
        return 0
    if ties.is_empty():
        say("FAIL %s: N+Activ in PWell and no substrate tie" % cell)
        return 1
    ties = pieces(ties)
    far = farthest(nact, ties, box)
    parts = beyond(nact, ties, round(limit * 1000))
    if parts.is_empty():
        say("ok %s: N+Activ at most %s um from a substrate tie (LU.b %.3f um)"
            % (cell, um(far), limit))
        return 0
    places = ", ".join(point(p.bbox().center()) for p in sorted(
        parts.each(), key=lambda p: (p.bbox().center().x, p.bbox().center().y)))
    count = parts.count()
    say("FAIL %s: N+Activ %s um from a substrate tie, past LU.b's %.3f um: %d %s at %s"
        % (cell, um(far), limit, count, "part" if count == 1 else "parts", places))
    return 1


def main(args):
    folder = "build/gds"
    if args[:1] == ["-dir"]:
        if len(args) < 2:
            say("FAIL -dir needs a folder")
            return 1
        folder, args = args[1], args[2:]
    if not args:
        say("FAIL no cell given: checks/latchup.py [-dir DIR] CELL|PATH.gds...")
        return 1
    try:
        limit = kit_limit()
    except (OSError, ValueError) as e:
        say("FAIL the kit's LU.b could not be read: %s" % e)
        return 1
    cells = failures = 0
    for arg in args:
        if arg.endswith(".gds"):
            path, cell = arg, os.path.basename(arg)[:-4]
        else:
            path, cell = os.path.join(folder, arg + ".gds"), arg
        cells += 1
        try:
            failures += check(path, cell, limit)
        except Exception as e:
            say("FAIL %s: %s" % (cell, e))
            failures += 1
    say("%s, %d cells, %d failures" % ("FAIL" if failures else "PASS", cells, failures))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
