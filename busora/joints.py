import argparse
import math
import sys
import traceback
from dataclasses import dataclass

from busora.gds import GdsError, klayout_db, read_cell, read_object

METALS = {
    "li": (67, 20),
    "metal1": (68, 20),
    "metal2": (69, 20),
    "metal3": (70, 20),
    "metal4": (71, 20),
    "metal5": (72, 20),
}
LABELS = {"li": (67, 5), "metal1": (68, 5), "metal2": (69, 5), "metal3": (70, 5), "metal4": (71, 5), "metal5": (72, 5)}
CUTS = {
    "mcon": ((67, 44), "li", "metal1"),
    "via1": ((68, 44), "metal1", "metal2"),
    "via2": ((69, 44), "metal2", "metal3"),
    "via3": ((70, 44), "metal3", "metal4"),
    "via4": ((71, 44), "metal4", "metal5"),
}
CAPM = (89, 44)
REQUIRED = ("metal1", "metal2", "metal3", "metal4", "via1", "via2", "via3")

# contacts down to li are the device generators' and the tap strips', so only the vias between metals are judged
JUDGED = ("via1", "via2", "via3", "via4")
SUPPLIES = ("vdd", "vss")
LEAST_CUTS = 2
SIDES = ("left", "right")


class JointError(GdsError):
    pass


@dataclass
class Joint:
    net: str
    layer: str
    cuts: list
    floating: str = None

    @property
    def centre(self):
        x = sum(cut.bbox().center().x for cut in self.cuts) / len(self.cuts)
        y = sum(cut.bbox().center().y for cut in self.cuts) / len(self.cuts)
        return x, y

    def name(self, dbu):
        x, y = self.centre
        return f"{self.net} {self.layer} at ({x * dbu:.3f}, {y * dbu:.3f})"

    def amount(self):
        return "1 cut" if len(self.cuts) == 1 else f"{len(self.cuts)} cuts"


@dataclass
class Result:
    dbu: float
    joints: dict
    reached: dict
    problems: list


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def dac_box(path):
    """The DAC's box in the ctle cell's um, from layout.json."""
    data = read_object(path, "layout.json", JointError)
    dac = data.get("dac")
    if not isinstance(dac, dict):
        raise JointError(f"{path}: no dac entry with the DAC's place")
    for key in ("origin_um", "box_um"):
        if key not in dac:
            raise JointError(f"{path}: dac has no {key}")
    origin, box = dac["origin_um"], dac["box_um"]
    if not isinstance(origin, list) or len(origin) != 2 or not all(_number(value) for value in origin):
        raise JointError(f"{path}: dac.origin_um must be two numbers [x, y], got {origin!r}")
    if not isinstance(box, list) or len(box) != 4 or not all(_number(value) for value in box):
        raise JointError(f"{path}: dac.box_um must be four numbers [x0, y0, x1, y1], got {box!r}")
    if box[0] >= box[2] or box[1] >= box[3]:
        raise JointError(f"{path}: dac.box_um {box!r} is empty (x0 < x1 and y0 < y1 are required)")
    x, y = origin
    return [box[0] + x, box[1] + y, box[2] + x, box[3] + y]


# flat copy

def _region(db, layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return None
    return db.Region(cell.begin_shapes_rec(index))


def _texts(db, layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    found = []
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        if shapes.shape().is_text():
            found.append(shapes.shape().text.transformed(shapes.trans()))
        shapes.next()
    return found


def read_layers(db, layout, cell):
    """Metals, cuts and labels of the cell, flattened."""
    shapes, texts = {}, {}
    for name, layer in METALS.items():
        shapes[name] = _region(db, layout, cell, layer)
    for name, (layer, _, _) in CUTS.items():
        shapes[name] = _region(db, layout, cell, layer)
    missing = [name for name in REQUIRED if shapes[name] is None or shapes[name].is_empty()]
    if missing:
        raise JointError(f"cell {cell.name} has no {', '.join(missing)}")
    # a via3 on capm lands on the capacitor's top plate, not on the metal3 of its bottom plate
    capm = _region(db, layout, cell, CAPM)
    if capm is not None:
        shapes["via3"] = shapes["via3"] - capm
    for name in list(shapes):
        if shapes[name] is None:
            shapes[name] = db.Region()
    for name, layer in LABELS.items():
        texts[name] = _texts(db, layout, cell, layer)
    return shapes, texts


def extract(db, dbu, shapes, texts):
    """Nets of the metals, joined through their cuts and named by their labels."""
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell("joints")
    for name, region in shapes.items():
        top.shapes(layout.layer(*_number_of(name))).insert(region)
    for name, found in texts.items():
        target = top.shapes(layout.layer(*LABELS[name]))
        for text in found:
            target.insert(text)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*_number_of(name)), name) for name in shapes}
    labels = {name: l2n.make_text_layer(layout.layer(*LABELS[name]), name + "_label") for name in LABELS}
    for name in METALS:
        l2n.connect(layers[name])
        l2n.connect(layers[name], labels[name])
    for name, (_, below, above) in CUTS.items():
        l2n.connect(layers[name])
        l2n.connect(layers[below], layers[name])
        l2n.connect(layers[name], layers[above])
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name("joints")
    nets = {}
    for net in circuit.each_net() if circuit is not None else []:
        if net.name in SUPPLIES:
            nets.setdefault(net.name, []).append(net)
    return l2n, layers, nets


def _number_of(name):
    return METALS[name] if name in METALS else CUTS[name][0]


def net_shapes(db, l2n, layers, nets, name):
    found = db.Region()
    for net in nets:
        found += l2n.shapes_of_net(net, layers[name], True)
    return found


# joints

def _piece(pieces, cut):
    box = cut.bbox()
    for index, piece in enumerate(pieces):
        if piece.bbox().overlaps(box) and piece.touches(box):
            return index
    return None


def joints_of(db, l2n, layers, nets, supply):
    """Cuts of each judged via layer, grouped by the piece of metal below and the piece above that they join."""
    found = []
    for layer in JUDGED:
        _, below, above = CUTS[layer]
        cuts = list(net_shapes(db, l2n, layers, nets, layer).merged().each())
        if not cuts:
            continue
        lower = list(net_shapes(db, l2n, layers, nets, below).merged().each())
        upper = list(net_shapes(db, l2n, layers, nets, above).merged().each())
        groups = {}
        for cut in cuts:
            key = (_piece(lower, cut), _piece(upper, cut))
            groups.setdefault(key, []).append(cut)
        for (low, high), group in groups.items():
            floating = None if low is not None and high is not None else (below if low is None else above)
            found.append(Joint(supply, layer, group, floating))
    return found


def fewest(joints):
    """The joint with the fewest cuts, the first found of equal ones."""
    return min(joints, key=lambda joint: len(joint.cuts)) if joints else None


# returns

def sides_of(db, cell_box, dac):
    """The cell less the strip beyond the DAC's right or left side, which keeps the left or the right edge."""
    x0, y0, x1, y1 = cell_box.left, cell_box.bottom, cell_box.right, cell_box.top
    return {"left": db.Box(x0, y0, dac.right, y1), "right": db.Box(dac.left, y0, x1, y1)}


def joined(db, shapes, seed):
    """The pieces of shapes that are joined to seed, through metal and cuts."""
    selected = {name: shapes[name].interacting(seed[name]) if name in METALS else db.Region() for name in shapes}
    count = -1
    while count != sum(region.count() for region in selected.values()):
        count = sum(region.count() for region in selected.values())
        for cut, (_, below, above) in CUTS.items():
            selected[cut] = shapes[cut].interacting(selected[below] + selected[above])
            selected[below] = shapes[below].interacting(selected[cut]) + selected[below]
            selected[above] = shapes[above].interacting(selected[cut]) + selected[above]
        selected = {name: region.merged() for name, region in selected.items()}
    return selected


def reaches(db, net, owned, core, box):
    """Whether every shape of the DAC's supply stays joined to the core's shapes of it with only box kept."""
    kept = {name: (region & box).merged() for name, region in net.items()}
    selected = joined(db, kept, {name: core[name] & box for name in METALS})
    return all((owned[name] - selected[name]).is_empty() for name in METALS)


def evaluate(gds_path, layout_json_path, cell="ctle"):
    db = klayout_db()
    dac = dac_box(layout_json_path)
    layout, top = read_cell(db, gds_path, cell)
    dbu = layout.dbu
    shapes, texts = read_layers(db, layout, top)
    cell_box = top.bbox()
    dac_dbu = db.Box(round(dac[0] / dbu), round(dac[1] / dbu), round(dac[2] / dbu), round(dac[3] / dbu))
    if not cell_box.overlaps(dac_dbu):
        raise JointError(f"{layout_json_path}: the DAC's box {dac} lies outside cell {cell}")
    core_box = db.Box(dac_dbu.left, dac_dbu.top, dac_dbu.right, cell_box.top)
    boxes = sides_of(db, cell_box, dac_dbu)

    l2n, layers, nets = extract(db, dbu, shapes, texts)
    problems, joints, reached = [], {}, {}
    for supply in SUPPLIES:
        if supply not in nets:
            problems.append(f"{supply}: no metal labelled {supply} in cell {cell}")
            continue
        joints[supply] = joints_of(db, l2n, layers, nets[supply], supply)
        for joint in joints[supply]:
            if joint.floating:
                problems.append(f"{joint.name(dbu)}: {joint.amount()} with no {supply} {joint.floating} on one side")
            elif len(joint.cuts) < LEAST_CUTS:
                problems.append(f"{joint.name(dbu)}: {joint.amount()}, a supply joint needs at least {LEAST_CUTS}")

        # the DAC's shapes of the net, and the core's above the DAC and between the edges
        net = {name: net_shapes(db, l2n, layers, nets[supply], name) for name in shapes}
        owned = {name: net[name] & dac_dbu for name in METALS}
        core = {name: net[name] & core_box for name in METALS}
        if all(region.is_empty() for region in owned.values()):
            problems.append(f"{supply}: no {supply} metal inside the DAC's box {dac}")
            continue
        if all(region.is_empty() for region in core.values()):
            problems.append(f"{supply}: no {supply} metal of the core above the DAC's box {dac}")
            continue
        reached[supply] = [side for side in SIDES if reaches(db, net, owned, core, boxes[side])]
        if len(reached[supply]) == 1:
            problems.append(f"{supply}: the DAC is joined to the core's {supply} along the {reached[supply][0]} edge only")
        elif not reached[supply]:
            problems.append(f"{supply}: the DAC is joined to the core's {supply} along neither edge alone")
    return Result(dbu, joints, reached, problems)


def check(gds_path, layout_json_path, cell="ctle"):
    return evaluate(gds_path, layout_json_path, cell).problems


def summary_lines(result):
    lines = []
    for supply, found in result.joints.items():
        least = fewest([joint for joint in found if not joint.floating])
        if least is None:
            lines.append(f"joints {supply}: no via joints")
            continue
        lines.append(f"joints {supply}: {len(found)} via joints, the fewest cuts {least.amount()} at "
                     f"{least.name(result.dbu)}")
    for supply, sides in result.reached.items():
        lines.append(f"joints {supply}: the DAC reaches the core along " + (" and ".join(sides) or "no edge alone"))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m busora.joints",
                                     description="check the cuts of every supply joint and the DAC's returns at both edges")
    parser.add_argument("gds")
    parser.add_argument("layout_json")
    parser.add_argument("--cell", default="ctle")
    arguments = parser.parse_args(argv)
    try:
        result = evaluate(arguments.gds, arguments.layout_json, arguments.cell)
    except GdsError as error:
        print(f"joints: cannot check: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        traceback.print_exc()
        print(f"joints: cannot check: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    for line in summary_lines(result):
        print(line)
    if not result.problems:
        print(f"joints: every supply joint has {LEAST_CUTS} cuts or more, and the DAC reaches both supplies at both edges")
        return 0
    for problem in result.problems:
        print(f"joints: {problem}")
    print(f"joints: {len(result.problems)} problem{'s' if len(result.problems) > 1 else ''}")
    return 1


if __name__ == "__main__":
    sys.exit(main())
