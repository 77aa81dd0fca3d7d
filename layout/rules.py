"""Two of the kit's rules measured on a GDS file by our own code: LU.b and the wide-metal spacing.

LU.b: every part of an N+ area outside NWell lies within 20 um of a substrate tie (p+ active
outside NWell with a contact on it). Wide metal: the space beside a line wider than a threshold,
over a parallel run longer than a threshold, is at least the rule's value.
"""

import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

TIE_REACH_UM = 20.0
CIRCLE_POINTS = 256


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    width_um: float
    run_um: float
    space_um: float


WIDE_RULES = [WideRule("wide Metal1", "Metal1", 0.3, 1.0, 0.22)]
WIDE_RULES += [WideRule(f"wide {name}", name, 0.39, 1.0, 0.24)
               for name in ("Metal2", "Metal3", "Metal4", "Metal5")]
WIDE_RULES += [WideRule(f"wide {name} 10um", name, 10.0, 10.0, 0.6)
               for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")]
WIDE_RULES += [WideRule("wide TopMetal2", "TopMetal2", 5.0, 50.0, 5.0)]


class LayoutError(Exception):
    pass


def load(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot read: {error}") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell named {cell_name}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise LayoutError(f"{path}: {len(tops)} top cells, name one with --cell")
        cell = tops[0]
    if cell.is_empty() or cell.bbox().empty():
        raise LayoutError(f"{path}: cell {cell.name} has no shapes")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def circle(radius_dbu):
    # inscribed polygon, so the reach is never overstated
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius_dbu * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def check_latchup(layout, cell):
    """N+ active outside NWell that lies farther than 20 um from every substrate tie."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    cont = region(layout, cell, CONT)
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    reach = round(TIE_REACH_UM / layout.dbu)
    covered = ties.minkowski_sum(circle(reach)) if not ties.is_empty() else db.Region()
    far = nplus - covered
    return [box_um(layout, polygon.bbox()) for polygon in far.each()], nplus.count(), ties.count()


def opening(shapes, width_dbu):
    """The parts of the shapes wider than width_dbu."""
    half = width_dbu // 2
    return shapes.sized(-half).sized(half) & shapes


def overlap(segment, other):
    """Length of segment's projection onto other, where both run side by side."""
    direction = other.p2 - other.p1
    length = math.hypot(direction.x, direction.y)
    if length == 0:
        return 0.0
    ux, uy = direction.x / length, direction.y / length

    def along(point):
        return (point.x - other.p1.x) * ux + (point.y - other.p1.y) * uy

    low, high = sorted((along(segment.p1), along(segment.p2)))
    return max(0.0, min(high, length) - max(low, 0.0))


def check_wide(layout, cell, rule):
    """Edge pairs closer than the rule's space where one edge belongs to a wide part."""
    metal = region(layout, cell, METALS[rule.layer])
    dbu = layout.dbu
    width = round(rule.width_um / dbu)
    run = rule.run_um / dbu
    space = round(rule.space_um / dbu)
    wide = opening(metal, width + 1).sized(1)
    if wide.is_empty():
        return []
    pairs = metal.space_check(space, False, db.Region.Euclidian, 90, int(run) + 1, None)
    found = []
    for pair in pairs.each():
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            for part in (db.Edges([edge]) & wide).each():
                if overlap(part, other) > run:
                    found.append(box_um(layout, pair.bbox()))
                    break
            else:
                continue
            break
    return found


def box_um(layout, box):
    return tuple(round(value * layout.dbu, 3) for value in (box.left, box.bottom, box.right, box.top))


def run_checks(path, cell_name=None):
    layout, cell = load(path, cell_name)
    results = {}
    far, nplus, ties = check_latchup(layout, cell)
    results["LU.b"] = far
    for rule in WIDE_RULES:
        results[rule.name] = check_wide(layout, cell, rule)
    return cell.name, nplus, ties, results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell")
    options = parser.parse_args(argv)
    try:
        name, nplus, ties, results = run_checks(options.gds, options.cell)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    print(f"{name}: {nplus} N+ areas outside NWell, {ties} substrate ties")
    failed = []
    for rule, places in results.items():
        print(f"{rule}: {len(places)} violations")
        for place in places[:20]:
            print(f"  at {place}")
        if places:
            failed.append(rule)
    print(f"rules: FAIL {', '.join(failed)}" if failed else "rules: PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
