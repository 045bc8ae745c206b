import argparse
import json
import math
import sys
import traceback
from dataclasses import dataclass, field

from busora import layout
from busora.gds import GdsError, flat, klayout_db, read_cell

GDS_LAYERS = {
    "via1": (68, 44),
    "via2": (69, 44),
    "via3": (70, 44),
    "metal1": (68, 20),
    "metal2": (69, 20),
    "metal3": (70, 20),
    "metal4": (71, 20),
}
VIA_LAYERS = tuple(layout.CUT_RATING_90C_A)
WIRE_LAYERS = tuple(layout.WIRE_RATING_90C_A_PER_UM)
SHARE_LIMIT = 1 / layout.MARGIN
BALANCE_TOLERANCE = 0.01

# relative slack on the rating comparison, so that a current of exactly rating / MARGIN is not
# failed by the last bit of a floating-point product
ROUNDING = 1e-9


class RatingError(GdsError):
    pass


@dataclass
class Rated:
    path: str
    layer: str
    box: list
    current_a: float
    listed_cuts: int = 0
    cuts: int = 0
    covered: bool = True
    rating_a: float = 0.0
    claimed: list = field(default_factory=list)

    @property
    def is_via(self):
        return self.layer in VIA_LAYERS

    @property
    def width(self):
        x0, y0, x1, y1 = self.box
        return min(x1 - x0, y1 - y0)

    @property
    def name(self):
        return f"{self.path} {self.layer} at ({self.box[0]:.3f}, {self.box[1]:.3f})"

    @property
    def headroom(self):
        return self.rating_a / self.current_a

    def summary(self):
        carried = f"{milliamps(self.current_a)} mA"
        if self.is_via:
            amount = f"{self.cuts} cuts carry {carried}"
        else:
            amount = f"{self.width:.3f} um carries {carried}"
        if self.rating_a <= 0:
            return f"{amount}, with no rating at 125 C"
        return f"{amount}, {100 * self.current_a / self.rating_a:.1f} % of {milliamps(self.rating_a)} mA at 125 C"


def milliamps(current_a):
    return f"{current_a * 1e3:.3f}"


# layout.json

def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _current(value, where):
    if not _number(value) or value <= 0:
        raise RatingError(f"{where} must be a positive finite current in A, got {value!r}")
    return float(value)


def _record(entry, where):
    if not isinstance(entry, dict):
        raise RatingError(f"{where} is not an object")
    for key in ("path", "layer", "box", "current_a"):
        if key not in entry:
            raise RatingError(f"{where}: missing key {key}")
    if entry["path"] not in layout.RATED_PATHS:
        raise RatingError(f"{where}: unknown path {entry['path']!r}, expected one of {', '.join(layout.RATED_PATHS)}")
    if entry["layer"] not in GDS_LAYERS or entry["layer"] not in VIA_LAYERS + WIRE_LAYERS:
        raise RatingError(f"{where}: unknown layer {entry['layer']!r}")
    box = entry["box"]
    if not isinstance(box, list) or len(box) != 4 or not all(_number(value) for value in box):
        raise RatingError(f"{where}: box must be four numbers [x0, y0, x1, y1] in um, got {box!r}")
    if box[0] >= box[2] or box[1] >= box[3]:
        raise RatingError(f"{where}: box {box!r} is empty (x0 < x1 and y0 < y1 are required)")
    record = Rated(entry["path"], entry["layer"], [float(value) for value in box],
                   _current(entry["current_a"], f"{where} current_a"))
    if record.is_via:
        if "cuts" not in entry:
            raise RatingError(f"{where}: missing key cuts")
        cuts = entry["cuts"]
        if not isinstance(cuts, int) or isinstance(cuts, bool) or cuts < 1:
            raise RatingError(f"{where}: cuts must be a whole number of one or more, got {cuts!r}")
        record.listed_cuts = cuts
    return record


def _document(path):
    try:
        with open(path) as stream:
            data = json.load(stream)
    except OSError as error:
        raise RatingError(f"{path}: cannot read ({error.strerror})") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise RatingError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(data, dict):
        raise RatingError(f"{path}: not a JSON object")
    for key in ("cell", "currents", "rated"):
        if key not in data:
            raise RatingError(f"{path}: missing key {key}")
    currents = data["currents"]
    if not isinstance(currents, dict):
        raise RatingError(f"{path}: currents is not an object")
    for key in ("side_a", "bias_a"):
        if key not in currents:
            raise RatingError(f"{path}: missing key currents.{key}")
        _current(currents[key], f"{path}: currents.{key}")
    if not isinstance(data["rated"], list):
        raise RatingError(f"{path}: rated is not a list")
    records = [_record(entry, f"{path}: rated[{index}]") for index, entry in enumerate(data["rated"])]
    return data, records


# drawn layout

def _count_cuts(db, layout_db, cell, records):
    by_layer = {}
    for record in records:
        if record.is_via:
            by_layer.setdefault(record.layer, []).append(record)
    for layer, group in by_layer.items():
        cuts = [polygon.bbox() for polygon in flat(db, layout_db, cell, GDS_LAYERS[layer]).each()]
        for record in group:
            # one database unit of slack for the rounding of the listed box
            box = db.DBox(*record.box).to_itype(layout_db.dbu).enlarged(1, 1)
            record.claimed = [index for index, cut in enumerate(cuts) if cut.inside(box)]
            record.cuts = len(record.claimed)
            record.rating_a = record.cuts * layout.cut_rating_a(layer)


def _cover_wires(db, layout_db, cell, records):
    metals = {}
    for record in records:
        if record.is_via:
            continue
        if record.layer not in metals:
            metals[record.layer] = flat(db, layout_db, cell, GDS_LAYERS[record.layer])
        box = db.DBox(*record.box).to_itype(layout_db.dbu)
        record.covered = (db.Region(box) - metals[record.layer]).is_empty()
        record.rating_a = record.width * layout.wire_rating_a_per_um(record.layer)


# judgement

def _over(record):
    return layout.MARGIN * record.current_a > record.rating_a * (1 + ROUNDING)


def _record_problems(records):
    problems = []
    owners = {}
    for record in records:
        if record.is_via:
            if _over(record):
                problems.append(f"{record.name}: {record.cuts} cuts carry {milliamps(record.current_a)} mA, "
                                f"more than two thirds of their {milliamps(record.rating_a)} mA at 125 C")
            if record.cuts < record.listed_cuts:
                problems.append(f"{record.name}: {record.cuts} cuts drawn, {record.listed_cuts} listed in layout.json")
            for index in record.claimed:
                owner = owners.setdefault((record.layer, index), record)
                if owner is not record:
                    problems.append(f"{record.name}: counts cuts that {owner.name} counts as well")
                    break
        else:
            if not record.covered:
                problems.append(f"{record.name}: box not wholly covered by {record.layer}")
            if _over(record):
                problems.append(f"{record.name}: {record.width:.3f} um carries {milliamps(record.current_a)} mA, "
                                f"more than two thirds of its {milliamps(record.rating_a)} mA at 125 C")
    return problems


def _path_problems(records, currents):
    problems = []
    for path in layout.RATED_PATHS:
        own = [record for record in records if record.path == path]
        if not any(record.is_via for record in own):
            problems.append(f"no rated via on the {path} path")
        if not any(not record.is_via for record in own):
            problems.append(f"no rated wire on the {path} path")

    # every branch current must reach its via1 records, so that none of them can be understated
    side_a, bias_a = currents["side_a"], currents["bias_a"]
    totals = {"vss": (2 * side_a + bias_a, "2 side_a + bias_a"), "tail": (2 * side_a, "2 side_a"),
              "drain": (2 * side_a, "2 side_a"), "source": (2 * side_a, "2 side_a")}
    for path, (expected, formula) in totals.items():
        total = sum(record.current_a for record in records if record.path == path and record.layer == "via1")
        if abs(total - expected) > BALANCE_TOLERANCE * expected:
            problems.append(f"{path} via1 records carry {milliamps(total)} mA in all, not {milliamps(expected)} mA "
                            f"({formula}) within {100 * BALANCE_TOLERANCE:g} %")
    return problems


def evaluate(gds_path, layout_json_path, cell="ctle"):
    """The rated records as drawn, and the problems found with them."""
    db = klayout_db()
    data, records = _document(layout_json_path)
    layout_db, top = read_cell(db, gds_path, cell)
    if data["cell"] != cell:
        raise RatingError(f"{layout_json_path}: describes cell {data['cell']!r}, not {cell}")
    _count_cuts(db, layout_db, top, records)
    _cover_wires(db, layout_db, top, records)
    return records, _record_problems(records) + _path_problems(records, data["currents"])


def check(gds_path, layout_json_path, cell="ctle"):
    return evaluate(gds_path, layout_json_path, cell)[1]


def worst_lines(records):
    lines = []
    for path in layout.RATED_PATHS:
        own = [record for record in records if record.path == path]
        if not own:
            lines.append(f"rating {path}: nothing rated")
            continue
        worst = min(own, key=lambda record: record.headroom)
        lines.append(f"rating {path} {worst.layer}: {worst.summary()}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m busora.rating",
                                     description="check the current rating of every rated path at 125 C")
    parser.add_argument("gds")
    parser.add_argument("layout_json")
    parser.add_argument("--cell", default="ctle")
    arguments = parser.parse_args(argv)
    try:
        records, problems = evaluate(arguments.gds, arguments.layout_json, arguments.cell)
    except GdsError as error:
        print(f"rating: cannot check: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        traceback.print_exc()
        print(f"rating: cannot check: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    for line in worst_lines(records):
        print(line)
    limit = f"{100 * SHARE_LIMIT:.1f} %"
    if not problems:
        print(f"rating: every path within {limit} of its rating at 125 C")
        return 0
    for problem in problems:
        print(f"rating: {problem}")
    print(f"rating: {len(problems)} problem{'s' if len(problems) > 1 else ''}, the limit is {limit} of the rating at 125 C")
    return 1


if __name__ == "__main__":
    sys.exit(main())
