import argparse
import math
import sys
import traceback

from busora.gds import GdsError, flat, klayout_db, read_cell, read_object

TAP = (65, 44)
LICON = (66, 44)
LI = (67, 20)

LICON_GAP_MAX_UM = 5.0


class GuardRingError(GdsError):
    pass


def _pair_box(path):
    data = read_object(path, "layout.json", GuardRingError)
    if "pair_box_um" not in data:
        raise GuardRingError(f"{path}: missing key pair_box_um")
    box = data["pair_box_um"]
    if (not isinstance(box, list) or len(box) != 4
            or not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) for value in box)):
        raise GuardRingError(f"{path}: pair_box_um must be four numbers [x0, y0, x1, y1], got {box!r}")
    x0, y0, x1, y1 = box
    if x0 >= x1 or y0 >= y1:
        raise GuardRingError(f"{path}: pair_box_um {box!r} is empty (x0 < x1 and y0 < y1 are required)")
    return box


def _holes(db, polygon):
    for number in range(polygon.holes()):
        yield db.Polygon(list(polygon.each_point_hole(number)))


def _enclosing(db, region, box):
    # innermost (ring, hole) pair whose hole holds the whole box
    found = []
    for polygon in region.each():
        for hole in _holes(db, polygon):
            if (db.Region(box) - db.Region(hole)).is_empty():
                found.append((hole.area(), polygon, hole))
    if not found:
        return None
    _, polygon, hole = min(found, key=lambda entry: entry[0])
    return polygon, hole


def _ring_problem(db, region, box, name, layer, cell):
    if region.is_empty():
        return f"no {name} ({layer[0]}/{layer[1]}) in cell {cell}"
    if _enclosing(db, region, box) is not None:
        return None
    if any(polygon.bbox() & box == box for polygon in region.each()):
        return f"{name} ring is open"
    return f"no {name} ring around the input pair"


# each side runs the length of the hole, from the hole's edge out to the ring's bounding box,
# so the corner squares belong to no side and a gap next to a corner counts from the hole's corner
def _sides(db, ring, hole):
    outer, inner = ring.bbox(), hole.bbox()
    return {
        "west": (db.Box(outer.left, inner.bottom, inner.left, inner.top), "y"),
        "east": (db.Box(inner.right, inner.bottom, outer.right, inner.top), "y"),
        "south": (db.Box(inner.left, outer.bottom, inner.right, inner.bottom), "x"),
        "north": (db.Box(inner.left, inner.top, inner.right, outer.top), "x"),
    }


def _largest_gap(spans, start, end):
    largest, reached = 0, start
    for low, high in sorted(spans):
        largest = max(largest, low - reached)
        reached = max(reached, high)
    return max(largest, end - reached)


def _licon_problems(db, layout, ring, hole, licon):
    problems = []
    for side, (strip, axis) in _sides(db, ring, hole).items():
        contacts = licon & (db.Region(ring) & db.Region(strip))
        if axis == "y":
            spans = [(contact.bbox().bottom, contact.bbox().top) for contact in contacts.each()]
            start, end = strip.bottom, strip.top
        else:
            spans = [(contact.bbox().left, contact.bbox().right) for contact in contacts.each()]
            start, end = strip.left, strip.right
        if not spans:
            problems.append(f"no licon on the ring's {side} side")
            continue
        gap = _largest_gap(spans, start, end)
        if gap > round(LICON_GAP_MAX_UM / layout.dbu):
            problems.append(f"licon gap of {gap * layout.dbu:.2f} um on the ring's {side} side (limit {LICON_GAP_MAX_UM:g} um)")
    return problems


def check(gds_path, layout_json_path, cell="ctle"):
    db = klayout_db()
    pair = _pair_box(layout_json_path)
    layout, top = read_cell(db, gds_path, cell)
    box = db.DBox(*pair).to_itype(layout.dbu)

    # layers, flat and merged
    tap = flat(db, layout, top, TAP)
    li = flat(db, layout, top, LI)
    licon = flat(db, layout, top, LICON)
    both = (tap & li).merged()

    # ring closure
    problems = []
    for region, name, layer in ((tap, "tap", TAP), (li, "li", LI)):
        problem = _ring_problem(db, region, box, name, layer, cell)
        if problem:
            problems.append(problem)
    enclosing = _enclosing(db, both, box)
    if enclosing is None:
        problems.append("no closed ring of tap and li around the input pair")
        return problems

    # contacts along each side
    ring, hole = enclosing
    problems.extend(_licon_problems(db, layout, ring, hole, licon))
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m busora.guardring",
                                     description="check the substrate guard ring around the input pair")
    parser.add_argument("gds")
    parser.add_argument("layout_json")
    parser.add_argument("--cell", default="ctle")
    arguments = parser.parse_args(argv)
    try:
        problems = check(arguments.gds, arguments.layout_json, arguments.cell)
    except GdsError as error:
        print(f"guard ring: cannot check: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        traceback.print_exc()
        print(f"guard ring: cannot check: {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    if not problems:
        print("guard ring: closed around the input pair")
        return 0
    for problem in problems:
        print(f"guard ring: {problem}")
    return 1


if __name__ == "__main__":
    sys.exit(main())
