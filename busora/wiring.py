from dataclasses import dataclass

import numpy as np

from busora import balance

PARTNERS = {"sp": "sn", "sn": "sp", "outp": "outn", "outn": "outp"}
PAIR_GATES = {"inp": "sp", "inn": "sn"}


class WiringError(ValueError):
    pass


@dataclass(frozen=True)
class Wiring:
    """The wiring of the degeneration and output nets as the half circuit sees it."""

    output_f: float = 0.0
    source_f: float = 0.0
    trunk_ohm: float = 0.0
    rdeg_series_ohm: float = 0.0
    md_series_ohm: float = 0.0
    cdeg_series_ohm: float = 0.0


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    model: str

    def nets(self):
        return tuple(balance._net(node) for node in self.nodes)


def _cards(path, cell):
    try:
        return balance._body(balance._cards(path), cell)
    except balance.BalanceError as error:
        raise WiringError(f"{path}: {error}") from None


def parse(path, cell="ctle"):
    """Devices, wire resistors and wiring capacitors of one cell of a netlist, by node."""
    devices, resistors, capacitors = [], [], []
    for number, card in _cards(path, cell):
        fields = card.lower().split()
        kind = fields[0][0]
        if kind == "x":
            positional = [field for field in fields[1:] if "=" not in field]
            if len(positional) < 3:
                raise WiringError(f"{path}:{number}: cannot read the device '{card}'")
            devices.append(Device(fields[0], tuple(positional[:-1]), positional[-1]))
        elif kind in ("r", "c"):
            if len(fields) != 4:
                raise WiringError(f"{path}:{number}: expected '{kind}name node node value', got '{card}'")
            value = balance._value(fields[3])
            if value is None or value < 0:
                raise WiringError(f"{path}:{number}: value '{fields[3]}' is not a number")
            (resistors if kind == "r" else capacitors).append((fields[1], fields[2], value))
    if not devices:
        raise WiringError(f"{path}: no devices in {cell}")
    return devices, resistors, capacitors


def resistance(resistors, first, second):
    """Resistance between two sets of nodes, each tied together, through the wire resistors among them."""
    first, second = set(first), set(second)
    if not first or not second:
        raise WiringError("a terminal set is empty")
    if first & second:
        return 0.0

    def node(name):
        return "a" if name in first else "b" if name in second else name

    edges = [(node(one), node(two), value) for one, two, value in resistors if node(one) != node(two)]

    # only the wires reached from the first set take part
    neighbours = {}
    for one, two, _ in edges:
        neighbours.setdefault(one, set()).add(two)
        neighbours.setdefault(two, set()).add(one)
    reached, frontier = {"a"}, ["a"]
    while frontier:
        for there in neighbours.get(frontier.pop(), ()):
            if there not in reached:
                reached.add(there)
                frontier.append(there)
    if "b" not in reached:
        raise WiringError(f"no wire joins {sorted(first)[0]} to {sorted(second)[0]}")
    edges = [edge for edge in edges if edge[0] in reached]
    names = sorted(reached - {"b"})
    index = {name: number for number, name in enumerate(names)}
    matrix = np.zeros((len(names), len(names)))
    for one, two, value in edges:
        if value <= 0:
            raise WiringError(f"a wire resistor of {value:g} ohm")
        conductance = 1 / value
        for here, there in ((one, two), (two, one)):
            if here != "b":
                matrix[index[here], index[here]] += conductance
                if there != "b":
                    matrix[index[here], index[there]] -= conductance
    current = np.zeros(len(names))
    current[index["a"]] = 1.0
    try:
        voltage = np.linalg.solve(matrix, current)
    except np.linalg.LinAlgError:
        raise WiringError(f"no wire joins {sorted(first)[0]} to {sorted(second)[0]}") from None
    return float(voltage[index["a"]])


def tied(resistors, groups):
    """The wire resistors with the nodes of each group joined into one node, named after the group's first."""
    names = {node: sorted(group)[0] for group in groups for node in group}
    return [(names.get(one, one), names.get(two, two), value) for one, two, value in resistors]


def star(source_to_rdeg, source_to_md, rdeg_to_md):
    """The trunk and the RD and MD arms of the star equal to three terminals' pairwise resistances."""
    arms = ((source_to_rdeg + source_to_md - rdeg_to_md) / 2, (source_to_rdeg + rdeg_to_md - source_to_md) / 2,
            (source_to_md + rdeg_to_md - source_to_rdeg) / 2)
    # no network of positive resistors gives a negative arm, so one past round-off means the pins were misread
    if min(arms) < -1e-9 * (source_to_rdeg + source_to_md + rdeg_to_md):
        raise WiringError(f"the star of {source_to_rdeg:g}, {source_to_md:g} and {rdeg_to_md:g} ohm "
                          f"has a negative arm")
    return tuple(max(arm, 0.0) for arm in arms)


def split(resistors, sources, ends, md):
    """Trunk, RD arm and MD arm of one side, with the pins of each terminal tied together."""
    groups = [set(sources), set(ends), set(md)]

    # terminals that share a pin are one node, as on a schematic; two passes join a chain of three
    for _ in range(2):
        for first in groups:
            for second in groups:
                if first & second:
                    first |= second
    joined = tied(resistors, groups)
    source, end, arm = (sorted(group)[0] for group in groups)
    return star(resistance(joined, [source], [end]), resistance(joined, [source], [arm]),
                resistance(joined, [end], [arm]))


def _pins(devices, test, nets):
    """Nodes of the devices that pass test which lie on one of nets."""
    return {node for device in devices if test(device) for node in device.nodes
            if balance._net(node) in nets}


def _is_nfet(device, gate_nets):
    return device.model.startswith("sky130_fd_pr__nfet_01v8") and device.nets()[1] in gate_nets


def _is_rdeg(device):
    return device.model.startswith("sky130_fd_pr__res_high_po") and bool({"sp", "sn"} & set(device.nets()[:2]))


def read(path, cell="ctle"):
    """The half circuit's wiring from an extracted netlist; a netlist without wiring gives zeros."""
    devices, resistors, capacitors = parse(path, cell)
    nets = {balance._net(node) for device in devices for node in device.nodes}
    for net in PARTNERS:
        if net not in nets:
            raise WiringError(f"{path}: no device on the net {net}")

    # capacitance of each side, a capacitor to the other side counted twice
    sides = {net: 0.0 for net in PARTNERS}
    for one, two, value in capacitors:
        first, second = balance._net(one), balance._net(two)
        for here, there in ((first, second), (second, first)):
            if here in sides and there != here:
                sides[here] += value * (2 if there == PARTNERS[here] else 1)

    rdeg = [device for device in devices if _is_rdeg(device)]
    taps = {net for device in rdeg for net in device.nets()[:2]} - {"sp", "sn"}
    if len(rdeg) != 2 or len(taps) != 1:
        raise WiringError(f"{path}: expected two degeneration resistors joined at one centre tap, found "
                          f"{len(rdeg)} resistors and {len(taps)} taps")
    tap = taps.pop()
    series_rdeg = resistance(resistors, *[[node for node in device.nodes[:2] if balance._net(node) == tap]
                                          for device in rdeg])
    trunk = series_md = series_cdeg = 0.0
    for gate, net in PAIR_GATES.items():
        sources = _pins(devices, lambda device, gate=gate: _is_nfet(device, {gate}), {net})
        md = _pins(devices, lambda device: _is_nfet(device, {"vctl"}), {net})
        ends = _pins(rdeg, lambda device: True, {net})
        plates = _pins(devices, lambda device: device.model.startswith("sky130_fd_pr__cap_mim"), {net})
        if not sources or not md or not ends or not plates:
            raise WiringError(f"{path}: the net {net} lacks a pair source, MD, RD or CD")
        common, rdeg_arm, md_arm = split(resistors, sources, ends, md)
        trunk += common
        series_rdeg += rdeg_arm
        series_md += md_arm
        series_cdeg += resistance(resistors, sources, plates)
    return Wiring(output_f=(sides["outp"] + sides["outn"]) / 2, source_f=(sides["sp"] + sides["sn"]) / 2,
                  trunk_ohm=trunk, rdeg_series_ohm=series_rdeg, md_series_ohm=series_md,
                  cdeg_series_ohm=series_cdeg)
