# Supply straps of the macro as a network

import heapq
from dataclasses import dataclass

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# Sheet resistance, ohm per square, from the kit's typical interconnect table (sg13g2_typ.itf)
SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088, "TopMetal1": 0.018}

# A strap's inductance is taken as 1 nH per mm of its drawn length, whatever its width and layer.
NH_PER_UM = 1e-3

RAILS = ("vcc", "gnd")

# points closer than this are one point, um
SNAP = 1e-3


class StrapError(ValueError):
    pass


@dataclass(frozen=True)
class Wire:
    layer: str
    left: float
    bottom: float
    right: float
    top: float
    carries: str

    @property
    def horizontal(self):
        return self.right - self.left >= self.top - self.bottom

    @property
    def width(self):
        return min(self.right - self.left, self.top - self.bottom)

    def project(self, x, y):
        """The point of the centre line nearest to (x, y)."""
        if self.horizontal:
            return clamp(x, self.left, self.right), (self.bottom + self.top) / 2
        return (self.left + self.right) / 2, clamp(y, self.bottom, self.top)

    def holds(self, x, y):
        return self.left - SNAP <= x <= self.right + SNAP and self.bottom - SNAP <= y <= self.top + SNAP

    def meets(self, other):
        return (self.left <= other.right + SNAP and other.left <= self.right + SNAP
                and self.bottom <= other.top + SNAP and other.bottom <= self.top + SNAP)


@dataclass(frozen=True)
class Stack:
    x: float
    y: float
    bottom: str
    top: str
    carries: str

    def reaches(self, layer):
        return METALS.index(self.bottom) <= METALS.index(layer) <= METALS.index(self.top)


@dataclass(frozen=True)
class Pin:
    name: str
    layer: str
    left: float
    bottom: float
    right: float
    top: float

    @property
    def centre(self):
        return (self.left + self.right) / 2, (self.bottom + self.top) / 2


@dataclass(frozen=True)
class Piece:
    """One strap piece of the reduced network, between two of its nodes."""
    start: str
    end: str
    length: float       # um
    resistance: float   # ohm


@dataclass
class Rail:
    name: str
    landings: dict      # block: node where its strap meets the block
    lengths: dict       # block: {pin: shortest drawn path, um}
    pieces: list
    pins: list


def clamp(value, low, high):
    return min(max(value, low), high)


def distance(first, second):
    return abs(first[0] - second[0]) + abs(first[1] - second[1])


def point(x, y):
    return round(x / SNAP) * SNAP, round(y / SNAP) * SNAP


def on_rail(carries, rail):
    return carries == rail or carries.startswith(rail + "_")


def name_pins(pins, box):
    """Name each supply pin by its net and the macro edge it sits on, numbered from the top or left
    where an edge holds more than one of the net's pins."""
    left, bottom, right, top = box
    sides = []
    for layer, net, x0, y0, x1, y1 in pins:
        x0, x1, y0, y1 = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
        edges = [edge for edge, near in (("top", abs(y1 - top)), ("bottom", abs(y0 - bottom)),
                                          ("left", abs(x0 - left)), ("right", abs(x1 - right))) if near < SNAP]
        if len(edges) != 1:
            raise StrapError(f"the {net} pin at ({x0:.2f}, {y0:.2f}) lies on {len(edges)} edges of the macro, not one")
        sides.append((net, edges[0], layer, x0, y0, x1, y1))
    named = []
    for net, edge, layer, x0, y0, x1, y1 in sides:
        fellows = sorted((one for one in sides if one[:2] == (net, edge)),
                         key=lambda one: -one[4] if edge in ("left", "right") else one[3])
        suffix = "" if len(fellows) == 1 else str(fellows.index((net, edge, layer, x0, y0, x1, y1)) + 1)
        named.append(Pin(f"{net}_{edge}{suffix}", layer, x0, y0, x1, y1))
    return named


class Graph:
    def __init__(self):
        self.edges = {}     # node: {other: (length, resistance)}

    def node(self, key):
        self.edges.setdefault(key, {})
        return key

    def join(self, first, second, length, resistance):
        if first == second:
            return
        self.node(first)
        self.node(second)
        old = self.edges[first].get(second)
        if old is None or length < old[0]:
            self.edges[first][second] = self.edges[second][first] = (length, resistance)

    def lengths(self, source):
        found = {source: 0.0}
        queue = [(0.0, source)]
        while queue:
            far, node = heapq.heappop(queue)
            if far > found[node]:
                continue
            for other, (length, _) in self.edges[node].items():
                if far + length < found.get(other, float("inf")):
                    found[other] = far + length
                    heapq.heappush(queue, (far + length, other))
        return found


def resistance(layer, length, width):
    return SHEET[layer] * length / width if length > 0 else 0.0


def build(wires, stacks, pins):
    """Graph of one rail's drawn straps: points on each wire's centre line, joined along it, to the
    wires that it meets on its own metal, and through via stacks to the other metals."""
    graph = Graph()
    along = {index: set() for index in range(len(wires))}
    for index, wire in enumerate(wires):
        if wire.horizontal:
            along[index] |= {point(wire.left, (wire.bottom + wire.top) / 2), point(wire.right, (wire.bottom + wire.top) / 2)}
        else:
            along[index] |= {point((wire.left + wire.right) / 2, wire.bottom), point((wire.left + wire.right) / 2, wire.top)}

    # wires that meet on one metal
    for first in range(len(wires)):
        for second in range(first + 1, len(wires)):
            one, other = wires[first], wires[second]
            if one.layer != other.layer or not one.meets(other):
                continue
            if one.horizontal != other.horizontal:
                flat, upright = (one, other) if one.horizontal else (other, one)
                x, y = upright.project(0, 0)[0], flat.project(0, 0)[1]
            elif one.horizontal:
                x = (max(one.left, other.left) + min(one.right, other.right)) / 2
                y = (one.bottom + one.top) / 2
            else:
                x = (one.left + one.right) / 2
                y = (max(one.bottom, other.bottom) + min(one.top, other.top)) / 2
            ends = [point(*one.project(x, y)), point(*other.project(x, y))]
            along[first].add(ends[0])
            along[second].add(ends[1])
            width = min(one.width, other.width)
            graph.join((one.layer, ends[0]), (other.layer, ends[1]), distance(*ends),
                       resistance(one.layer, distance(*ends), width))

    # via stacks
    for stack in stacks:
        here = point(stack.x, stack.y)
        graph.node(("stack", here))
        for index, wire in enumerate(wires):
            if stack.reaches(wire.layer) and wire.holds(stack.x, stack.y):
                landing = point(*wire.project(stack.x, stack.y))
                along[index].add(landing)
                graph.join(("stack", here), (wire.layer, landing), distance(here, landing), 0.0)

    # pins, at the point of their wire nearest to their centre
    for pin in pins:
        centre = point(*pin.centre)
        graph.node(("pin", pin.name))
        for index, wire in enumerate(wires):
            box = Wire(pin.layer, pin.left, pin.bottom, pin.right, pin.top, "")
            if wire.layer == pin.layer and wire.meets(box):
                landing = point(*wire.project(*centre))
                along[index].add(landing)
                graph.join(("pin", pin.name), (wire.layer, landing), 0.0, 0.0)

    # along each wire
    for index, wire in enumerate(wires):
        points = sorted(along[index], key=lambda spot: spot[0] if wire.horizontal else spot[1])
        for first, second in zip(points, points[1:]):
            length = distance(first, second)
            graph.join((wire.layer, first), (wire.layer, second), length, resistance(wire.layer, length, wire.width))
    return graph


def merge_short(graph, keep):
    """Join the nodes of every edge of zero length, keeping a node of `keep` as the name."""
    parent = {node: node for node in graph.edges}

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for node, others in graph.edges.items():
        for other, (length, _) in others.items():
            if length < SNAP:
                first, second = root(node), root(other)
                if first == second:
                    continue
                if second in keep and first not in keep:
                    first, second = second, first
                if first in keep and second in keep:
                    raise StrapError(f"{first[1]} and {second[1]} are joined with no strap between them")
                parent[second] = first
    merged = Graph()
    for node, others in graph.edges.items():
        merged.node(root(node))
        for other, (length, ohms) in others.items():
            if root(node) != root(other):
                merged.join(root(node), root(other), length, ohms)
    return merged


def reduce(graph, terminals):
    """The network between the terminals: dangling ends dropped, pieces in series joined."""
    edges = {node: dict(others) for node, others in graph.edges.items()}
    changed = True
    while changed:
        changed = False
        for node in list(edges):
            if node in terminals or node not in edges:
                continue
            others = edges[node]
            if len(others) <= 1:
                for other in others:
                    del edges[other][node]
                del edges[node]
                changed = True
            elif len(others) == 2:
                (first, (length_a, ohms_a)), (second, (length_b, ohms_b)) = others.items()
                if second in edges[first]:
                    continue
                del edges[first][node], edges[second][node], edges[node]
                edges[first][second] = edges[second][first] = (length_a + length_b, ohms_a + ohms_b)
                changed = True
    return edges


def rail(name, wires, stacks, pins, blocks):
    """One rail's network, each block's landing and its drawn path to each pin."""
    wires = [wire for wire in wires if on_rail(wire.carries, name)]
    stacks = [stack for stack in stacks if on_rail(stack.carries, name)]
    pins = [pin for pin in pins if pin.name.split("_")[0] == name]
    if not pins:
        raise StrapError(f"the macro has no {name} pin")
    graph = build(wires, stacks, pins)
    reach = {pin.name: graph.lengths(("pin", pin.name)) for pin in pins}

    # a block's landing is the point of its own strap farthest from the pins
    landings = {}
    for block in blocks:
        group = f"{name}_{block}"
        nodes = [("stack", point(stack.x, stack.y)) for stack in stacks if stack.carries == group]
        for wire in wires:
            if wire.carries == group:
                nodes += [node for node in graph.edges if node[0] == wire.layer and wire.holds(*node[1])]
        if not nodes:
            raise StrapError(f"no {name} strap is named {group}")
        nearest = {node: min(found.get(node, float("inf")) for found in reach.values()) for node in nodes}
        landing = max(nodes, key=lambda node: (nearest[node], node))
        if nearest[landing] == float("inf"):
            raise StrapError(f"the {group} strap reaches no {name} pin")
        landings[block] = landing

    lengths = {block: {pin: found[landings[block]] for pin, found in reach.items() if landings[block] in found}
               for block in blocks}

    # reduce to the pieces between landings and pins, named by their block or pin
    names = {landing: f"{name}_{block}" for block, landing in landings.items()}
    names.update({("pin", pin.name): f"pin_{pin.name}" for pin in pins})
    if len(set(names.values())) != len(names):
        raise StrapError(f"two blocks of {name} land on one point")
    graph = merge_short(graph, set(names))
    edges = reduce(graph, set(names))
    inner = sorted(node for node in edges if node not in names)
    names.update({node: f"{name}_{index + 1}" for index, node in enumerate(inner)})
    pieces = sorted({tuple(sorted((names[node], names[other]))) + (length, ohms)
                     for node, others in edges.items() for other, (length, ohms) in others.items()})
    return Rail(name, {block: names[node] for block, node in landings.items()}, lengths,
                [Piece(*piece) for piece in pieces], [f"pin_{pin.name}" for pin in pins])


def network(wires, stacks, pins, blocks, box):
    """Both rails of a drawn macro. `wires` and `stacks` are the canvas's records, `pins` its
    (layer, net, x0, y0, x1, y1) pins and `box` the macro's (left, bottom, right, top)."""
    wires = [Wire(*wire) for wire in wires]
    stacks = [Stack(*stack) for stack in stacks]
    supply = name_pins([pin for pin in pins if pin[1] in RAILS], box)
    return {name: rail(name, wires, stacks, supply, blocks) for name in RAILS}


def report(floorplan, rails):
    """Lines that give each block's drawn path from its own vcc and gnd to each pin of the rail."""
    lines = []
    for rail_name, found in rails.items():
        for block, reach in found.lengths.items():
            paths = ", ".join(f"{pin} {length:.1f} um" for pin, length in sorted(reach.items()))
            lines.append(f"{floorplan} {rail_name} of {block}: {paths}")
    return lines


def subcircuit(floorplan, found):
    """One rail's straps as a SPICE subcircuit: each piece an inductor in series with its resistance."""
    ports = [f"{found.name}_{block}" for block in found.landings] + found.pins
    lines = [f".subckt {floorplan}_{found.name} {' '.join(ports)}"]
    for index, piece in enumerate(found.pieces, start=1):
        middle = f"{found.name}_piece{index}"
        lines.append(f"* {piece.start} to {piece.end}, {piece.length:.1f} um")
        lines.append(f"L{index} {piece.start} {middle} {NH_PER_UM * piece.length:.5f}n")
        lines.append(f"R{index} {middle} {piece.end} {max(piece.resistance, 1e-4):.4f}")
    lines.append(f".ends {floorplan}_{found.name}")
    return lines


def include(floorplans, source):
    """The package bench's include: every floorplan's rails, and each block's path lengths."""
    lines = [f"* Generated by {source} from the drawn supply straps; rewrite it with `make straps`",
             "* Each strap piece is 1 nH/mm of its drawn length in series with its sheet resistance;",
             "* via stacks, mutual inductance and the wiring inside each block are not modelled.",
             ""]
    for floorplan, rails in floorplans.items():
        lines += ["* Drawn path from each block's own supply to each pin, um"]
        lines += [f"*   {line}" for line in report(floorplan, rails)]
        lines.append("")
        for found in rails.values():
            lines += subcircuit(floorplan, found) + [""]
    return "\n".join(lines)
