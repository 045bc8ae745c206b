import argparse
import math
import re
import sys
import traceback
from dataclasses import dataclass, field
from pathlib import Path

from busora import kit
from busora.gds import GdsError, flat, klayout_db, read_cell, read_object

GDS_LAYERS = {
    "via1": (68, 44),
    "via2": (69, 44),
    "via3": (70, 44),
    "metal1": (68, 20),
    "metal2": (69, 20),
    "metal3": (70, 20),
    "metal4": (71, 20),
}
LEF_LAYERS = {"via1": "via", "via2": "via2", "via3": "via3",
              "metal1": "met1", "metal2": "met2", "metal3": "met3", "metal4": "met4"}
VIA_LAYERS = ("via1", "via2", "via3")
LEF_UNITS = {True: "mA per via", False: "mA/um"}
TECH_LEF = ("libs.ref", "sky130_fd_sc_hd", "techlef", "sky130_fd_sc_hd__nom.tlef")

# Black's equation for the same lifetime at the hottest corner as at the LEF's temperature
ACTIVATION_EV = 0.9
CURRENT_EXPONENT = 2
BOLTZMANN_EV_PER_K = 8.617333e-5
HOT_C = 125.0
LIMIT = 2 / 3

# Records of a path on one layer add up to the path current, in branch sides and bias currents.
# The metal1 strips of tail, source and drain are rated in segments and are held by STRIP_PATHS instead.
TOTALS = {
    "vss": {"via1": (2, 1), "metal1": (2, 0), "metal2": (2, 1)},
    "tail": {"via1": (2, 0), "via2": (2, 0), "metal2": (2, 0)},
    "source": {"via1": (2, 0), "via2": (2, 0), "metal2": (2, 0), "metal3": (2, 0)},
    "drain": {"via1": (2, 0), "via2": (2, 0), "metal2": (2, 0), "metal3": (2, 0)},
    "load": {"via1": (2, 0), "via2": (2, 0), "metal2": (2, 0)},
    "vdd": {"via1": (2, 0), "via2": (2, 0), "metal2": (2, 0), "metal3": (2, 0)},
}
# The DAC's string current runs through every record of its path in series, so each record carries the whole of
# the DAC's largest current, as sizing.json's ngspice sweep found it.
SERIES_PATHS = ("dac",)
PATHS = tuple(TOTALS) + SERIES_PATHS
STRIP_PATHS = ("tail", "source", "drain")
BALANCE_TOLERANCE = 0.01

# the generator rounds a strip's ends to its 5 nm grid after it has taken the length shares
TOUCH_UM = 0.01

# relative slack on the rating comparison, so that a current of exactly two thirds of the rating
# is not failed by the last bit of a floating-point product
ROUNDING = 1e-9

SOURCES = {"verification": "the ngspice check", "predictions": "the table model"}


class RatingError(GdsError):
    pass


@dataclass
class Ratings:
    lef: Path
    rated_c: float
    per_unit_a: dict

    @property
    def derating(self):
        hot_k, rated_k = HOT_C + 273.15, self.rated_c + 273.15
        return math.exp(ACTIVATION_EV / (CURRENT_EXPONENT * BOLTZMANN_EV_PER_K) * (1 / hot_k - 1 / rated_k))

    def hot_a(self, layer):
        """Rating at 125 C of one cut, or of one um of width."""
        return self.per_unit_a[layer] * self.derating


@dataclass
class Branch:
    side_a: float
    bias_a: float
    source: str
    corner: str
    others: list = field(default_factory=list)

    def total_a(self, sides, biases):
        return sides * self.side_a + biases * self.bias_a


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
    check_a: float = 0.0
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
    def share(self):
        return self.check_a / self.rating_a if self.rating_a > 0 else math.inf

    def amount(self):
        carried = f"{milliamps(self.check_a)} mA"
        if self.is_via:
            return f"{self.cuts} cut carries {carried}" if self.cuts == 1 else f"{self.cuts} cuts carry {carried}"
        return f"{self.width:.3f} um carries {carried}"

    def owner(self):
        return "their" if self.is_via and self.cuts != 1 else "its"

    def summary(self):
        if self.rating_a <= 0:
            return f"{self.amount()}, with no rating at 125 C"
        return f"{self.amount()}, {100 * self.share:.1f} % of {milliamps(self.rating_a)} mA at 125 C"


def milliamps(current_a):
    return f"{current_a * 1e3:.3f}"


# technology LEF

def tech_lef():
    try:
        return kit.kit_path(*TECH_LEF)
    except kit.KitError as error:
        raise RatingError(f"no technology LEF to take the current ratings from: {error}") from None


def read_ratings(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RatingError(f"{path}: cannot read the technology LEF ({error.strerror})") from None
    per_unit, temperatures = {}, set()
    for layer, name in LEF_LAYERS.items():
        block = re.search(rf"^\s*LAYER\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$", text, re.M | re.S)
        if block is None:
            raise RatingError(f"{path}: no LAYER {name}, so no rating for {layer}")
        lines = [line.strip() for line in block.group(1).splitlines() if "DCCURRENTDENSITY" in line]
        if len(lines) != 1:
            raise RatingError(f"{path}: LAYER {name} has {len(lines)} DCCURRENTDENSITY lines, one AVERAGE line is needed")
        unit = LEF_UNITS[layer in VIA_LAYERS]
        match = re.fullmatch(rf"DCCURRENTDENSITY\s+AVERAGE\s+([0-9]*\.?[0-9]+)\s*;\s*#\s*{re.escape(unit)}\b.*", lines[0])
        if match is None:
            raise RatingError(f"{path}: cannot read the rating of LAYER {name} in {unit} from {lines[0]!r}")
        temperature = re.search(r"\bTj\s*=\s*(-?[0-9]*\.?[0-9]+)\s*o?C\b", lines[0])
        if temperature is None:
            raise RatingError(f"{path}: LAYER {name} does not say at which Tj its rating holds: {lines[0]!r}")
        per_unit[layer] = float(match.group(1)) * 1e-3
        temperatures.add(float(temperature.group(1)))
    if len(temperatures) != 1:
        raise RatingError(f"{path}: the ratings hold at different temperatures ({', '.join(f'{t:g}' for t in sorted(temperatures))} C)")
    return Ratings(path, temperatures.pop(), per_unit)


# sizing.json

def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _current(value, where):
    if not _number(value) or value <= 0:
        raise RatingError(f"{where} must be a positive finite current in A, got {value!r}")
    return float(value)


def branch_current(sizing_path):
    """The largest side current over the corners, measured or predicted."""
    data = read_object(sizing_path, "sizing.json", RatingError)
    found, biases = [], []
    for key, source in SOURCES.items():
        entries = data.get(key)
        if not isinstance(entries, dict) or not entries:
            raise RatingError(f"{sizing_path}: no {key} to take the branch current from")
        for corner, entry in entries.items():
            where = f"{sizing_path}: {key}.{corner}"
            if not isinstance(entry, dict) or "current_a" not in entry:
                raise RatingError(f"{where} has no current_a")
            current = _current(entry["current_a"], f"{where}.current_a")
            try:
                bias = _current(kit.corner(corner).params.get("ibias"), f"ibias of corner {corner}")
            except kit.KitError as error:
                raise RatingError(f"{where}: {error}") from None
            if current <= bias:
                raise RatingError(f"{where}.current_a of {milliamps(current)} mA is no more than the "
                                  f"{milliamps(bias)} mA bias current")
            found.append(((current - bias) / 2, source, corner))
            biases.append(bias)
    side, source, corner = max(found, key=lambda item: item[0])
    others = [item for item in found if item[1] != source]
    return Branch(side, max(biases), source, corner, [max(others, key=lambda item: item[0])] if others else [])


def dac_current(sizing_path):
    """The DAC's largest supply current over the conditions it was checked at."""
    data = read_object(sizing_path, "sizing.json", RatingError)
    entry = data.get("dac")
    if not isinstance(entry, dict) or "current_max_a" not in entry:
        raise RatingError(f"{sizing_path}: no dac.current_max_a to rate the DAC's path for")
    return _current(entry["current_max_a"], f"{sizing_path}: dac.current_max_a")


# layout.json

def _record(entry, where):
    if not isinstance(entry, dict):
        raise RatingError(f"{where} is not an object")
    for key in ("path", "layer", "box", "current_a"):
        if key not in entry:
            raise RatingError(f"{where}: missing key {key}")
    if entry["path"] not in PATHS:
        raise RatingError(f"{where}: unknown path {entry['path']!r}, expected one of {', '.join(PATHS)}")
    if entry["layer"] not in GDS_LAYERS:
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
    data = read_object(path, "layout.json", RatingError)
    for key in ("cell", "rated"):
        if key not in data:
            raise RatingError(f"{path}: missing key {key}")
    if not isinstance(data["rated"], list):
        raise RatingError(f"{path}: rated is not a list")
    records = [_record(entry, f"{path}: rated[{index}]") for index, entry in enumerate(data["rated"])]
    return data, records


# drawn layout

def _count_cuts(db, layout_db, cell, records, ratings):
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
            record.rating_a = record.cuts * ratings.hot_a(layer)


def _cover_wires(db, layout_db, cell, records, ratings):
    metals = {}
    for record in records:
        if record.is_via:
            continue
        if record.layer not in metals:
            metals[record.layer] = flat(db, layout_db, cell, GDS_LAYERS[record.layer])
        box = db.DBox(*record.box).to_itype(layout_db.dbu)
        record.covered = (db.Region(box) - metals[record.layer]).is_empty()
        record.rating_a = record.width * ratings.hot_a(record.layer)


# currents

def _formula(sides, biases):
    return f"{sides} side" + (" + bias" if biases else "")


def _total_problems(records, branch):
    """Spreads each path current over its records in the proportion that layout.json gives them."""
    problems = []
    for path, layers in TOTALS.items():
        for layer, (sides, biases) in layers.items():
            group = [record for record in records if (record.path, record.layer) == (path, layer)]
            if not group:
                problems.append(f"no rated {layer} on the {path} path")
                continue
            expected = branch.total_a(sides, biases)
            total = sum(record.current_a for record in group)
            if abs(total - expected) > BALANCE_TOLERANCE * expected:
                problems.append(f"{path} {layer} records carry {milliamps(total)} mA in all, not {milliamps(expected)} mA "
                                f"({_formula(sides, biases)}) within {100 * BALANCE_TOLERANCE:g} %")
            for record in group:
                record.check_a = record.current_a * expected / total

    for record in records:
        if record.path in SERIES_PATHS:
            continue
        if record.layer not in TOTALS[record.path] and not (record.path in STRIP_PATHS and record.layer == "metal1"):
            record.check_a = record.current_a
            problems.append(f"{record.name}: {record.layer} carries no current of the {record.path} path")
    return problems


def _touches(segment, via):
    sx0, sy0, sx1, sy1 = segment.box
    vx0, vy0, vx1, vy1 = via.box
    if sx1 <= vx0 or vx1 <= sx0:
        return False
    return abs(sy1 - vy0) <= TOUCH_UM or abs(sy0 - vy1) <= TOUCH_UM


def _series_problems(records, current_a):
    problems = []
    for path in SERIES_PATHS:
        group = [record for record in records if record.path == path]
        if not group:
            problems.append(f"nothing rated on the {path} path")
        for record in group:
            record.check_a = max(record.current_a, current_a)
            if record.current_a < (1 - BALANCE_TOLERANCE) * current_a:
                problems.append(f"{record.name}: listed for {milliamps(record.current_a)} mA, less than the "
                                f"{milliamps(current_a)} mA the DAC draws")
    return problems


# A source or drain strip takes its current evenly along the finger and leaves it through one via1 array,
# so a segment on either side of the array must carry at least the share of that via's current that its
# length is of the whole strip (segment, array and other segment). Strips run vertically.
def _strip_problems(records):
    problems = []
    for path in STRIP_PATHS:
        vias = [record for record in records if (record.path, record.layer) == (path, "via1")]
        segments = [record for record in records if (record.path, record.layer) == (path, "metal1")]
        drained = {id(via): [] for via in vias}
        for segment in segments:
            touched = [via for via in vias if _touches(segment, via)]
            if len(touched) != 1:
                segment.check_a = segment.current_a
                problems.append(f"{segment.name}: the strip segment ends on {len(touched)} rated via1 arrays of its path, "
                                f"not one")
                continue
            drained[id(touched[0])].append(segment)

        for via in vias:
            strip = drained[id(via)]
            if not strip:
                problems.append(f"{via.name}: no rated metal1 strip drains into it")
                continue
            low = min([via.box[1]] + [segment.box[1] for segment in strip])
            high = max([via.box[3]] + [segment.box[3] for segment in strip])
            for segment in strip:
                share = (segment.box[3] - segment.box[1]) / (high - low)
                segment.check_a = share * via.check_a
                if segment.current_a < (1 - BALANCE_TOLERANCE) * share * via.current_a:
                    problems.append(f"{segment.name}: carries {milliamps(segment.current_a)} mA, less than its "
                                    f"{share:.3f} length share of the {milliamps(via.current_a)} mA of {via.name}")
    return problems


# judgement

def _over(record):
    return record.check_a > LIMIT * record.rating_a * (1 + ROUNDING)


def _record_problems(records):
    problems = []
    owners = {}
    for record in records:
        if _over(record):
            problems.append(f"{record.name}: {record.amount()}, more than two thirds of {record.owner()} "
                            f"{milliamps(record.rating_a)} mA at 125 C ({100 * record.share:.1f} %)")
        if not record.is_via:
            if not record.covered:
                problems.append(f"{record.name}: box not wholly covered by {record.layer}")
            continue
        if record.cuts < record.listed_cuts:
            problems.append(f"{record.name}: {record.cuts} cuts drawn, {record.listed_cuts} listed in layout.json")
        for index in record.claimed:
            owner = owners.setdefault((record.layer, index), record)
            if owner is not record:
                problems.append(f"{record.name}: counts cuts that {owner.name} counts as well")
                break
    return problems


@dataclass
class Result:
    ratings: Ratings
    branch: Branch
    records: list
    problems: list


def evaluate(gds_path, layout_json_path, sizing_path, lef_path=None, cell="ctle"):
    """The rated records as drawn, at the check's own currents, and the problems found with them."""
    ratings = read_ratings(tech_lef() if lef_path is None else lef_path)
    branch = branch_current(sizing_path)
    db = klayout_db()
    data, records = _document(layout_json_path)
    layout_db, top = read_cell(db, gds_path, cell)
    if data["cell"] != cell:
        raise RatingError(f"{layout_json_path}: describes cell {data['cell']!r}, not {cell}")
    _count_cuts(db, layout_db, top, records, ratings)
    _cover_wires(db, layout_db, top, records, ratings)
    problems = _total_problems(records, branch)
    problems += _strip_problems(records)
    problems += _series_problems(records, dac_current(sizing_path))
    return Result(ratings, branch, records, _record_problems(records) + problems)


def check(gds_path, layout_json_path, sizing_path, lef_path=None, cell="ctle"):
    return evaluate(gds_path, layout_json_path, sizing_path, lef_path, cell).problems


def header_lines(result):
    ratings, branch = result.ratings, result.branch
    lines = [f"rating: ratings of {ratings.lef.name} at Tj = {ratings.rated_c:g} C, "
             f"{ratings.derating:.4f} of them at {HOT_C:g} C"]
    line = f"rating: branch current {milliamps(branch.side_a)} mA a side, from {branch.source} at {branch.corner}"
    for side, source, corner in branch.others:
        line += f" ({source} gives {milliamps(side)} mA at {corner})"
    return lines + [line]


def worst_lines(records):
    lines = []
    for path in PATHS:
        own = [record for record in records if record.path == path]
        if not own:
            lines.append(f"rating {path}: nothing rated")
            continue
        worst = max(own, key=lambda record: record.share)
        lines.append(f"rating {path} {worst.layer}: {worst.summary()}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m busora.rating",
                                     description="check the current rating of every rated path at 125 C")
    parser.add_argument("gds")
    parser.add_argument("layout_json")
    parser.add_argument("--sizing", required=True, help="sizing.json of the drawn point, for the branch current")
    parser.add_argument("--lef", help="technology LEF with the ratings (default: the kit's sky130_fd_sc_hd__nom.tlef)")
    parser.add_argument("--cell", default="ctle")
    arguments = parser.parse_args(argv)
    try:
        result = evaluate(arguments.gds, arguments.layout_json, arguments.sizing, arguments.lef, arguments.cell)
    except GdsError as error:
        print(f"rating: cannot check: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        traceback.print_exc()
        print(f"rating: cannot check: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    for line in header_lines(result) + worst_lines(result.records):
        print(line)
    problems = result.problems
    limit = f"{100 * LIMIT:.1f} %"
    if not problems:
        print(f"rating: every path within {limit} of its rating at 125 C")
        return 0
    for problem in problems:
        print(f"rating: {problem}")
    print(f"rating: {len(problems)} problem{'s' if len(problems) > 1 else ''}, the limit is {limit} of the rating at 125 C")
    return 1


if __name__ == "__main__":
    sys.exit(main())
