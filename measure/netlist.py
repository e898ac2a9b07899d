# SPICE netlist flattening

import fnmatch
import os
from dataclasses import dataclass
from pathlib import Path

KIT_NPN = "npn13g2"
KIT_DEVICES = ("sg13_", "rppd", "rsil", "rhigh", "cap_", "cparasitic", "rparasitic", KIT_NPN)
PLAIN = ("r", "c", "l")
GROUND = ("0", "gnd")


@dataclass(frozen=True)
class Device:
    path: str
    model: str
    nodes: tuple
    nets: tuple = ()


@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple
    rest: tuple
    cell: str | None = None

    def line(self, nets):
        """The element as a netlist line, with its nodes renamed through nets."""
        return " ".join([self.name, *(nets.get(node, node) for node in self.nodes), *self.rest])


@dataclass(frozen=True)
class Instance:
    path: str
    cell: str
    ports: dict


class Cell:
    """One instance of a subcircuit, with its devices named by the nets inside it.

    A net of the instance's own reads the same whether the netlist is
    hierarchical (x1.n) or flat (x1_n), since '.' is read as '_'.
    """

    flat_top = False    # a block picked out of a flat top level (FlatCell)

    def __init__(self, instance, devices):
        self.instance = instance
        self.path = instance.path
        self.ports = instance.ports
        self._outer = {}
        for port, node in instance.ports.items():
            self._outer.setdefault(node, []).append(port)
        self.devices = [Device(one.path, one.model, one.nodes, tuple(map(self.net, one.nodes))) for one in devices]
        self._nodes = {}
        for one in self.devices:
            for node, net in zip(one.nodes, one.nets):
                self._nodes.setdefault(net, node)

    def net(self, node):
        ports = self._outer.get(node, [])
        if len(ports) > 1:
            raise ValueError(f"netlist: ports {', '.join(ports)} of {self.path} share the node {node}")
        if ports:
            return ports[0]
        return self.inner(node)

    def inner(self, node):
        """The name inside the cell of a node that is none of its ports."""
        if node.startswith(self.path + "."):
            return node[len(self.path) + 1:].replace(".", "_")
        raise ValueError(f"netlist: node {node} of a device in {self.path} lies outside it")

    def node(self, net):
        """The ngspice node of a port or inner net."""
        if net in self.ports:
            return self.ports[net]
        if net not in self._nodes:
            raise ValueError(f"netlist: no device of {self.path} touches the net {net}")
        return self._nodes[net]


def _logical_lines(text):
    """Join continuation lines, drop comments, blank lines and control blocks, lower-case."""
    lines = []
    control = False
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        word = stripped.split()[0].lower()
        if word == ".control":
            control = True
        if control:
            control = word != ".endc"
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError("netlist: continuation line with nothing to continue")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def _positional(tokens):
    """Tokens of an instance line before its first name=value parameter."""
    words = []
    for token in tokens:
        if "=" in token:
            break
        words.append(token)
    return words


def _bodies(texts):
    """Each subcircuit as (name, ports, body lines), in the order read, and the top-level lines."""
    bodies, top = [], []
    current = None
    for text in texts:
        for line in _logical_lines(text):
            tokens = line.split()
            if tokens[0] == ".subckt":
                if current is not None:
                    raise ValueError(f"netlist: .subckt {tokens[1]} inside {current[0]}")
                current = (tokens[1], _positional(tokens[2:]), [])
            elif tokens[0] == ".ends":
                if current is None:
                    raise ValueError("netlist: .ends without .subckt")
                bodies.append(current)
                current = None
            else:
                (current[2] if current else top).append(line)
    if current is not None:
        raise ValueError(f"netlist: .subckt {current[0]} has no .ends")
    return bodies, top


def _elements(lines):
    return [_positional(line.split()) for line in lines if line[0] == "x" or line[0] in PLAIN]


def parse(texts):
    """Subcircuits and top-level element lines from one or more netlist texts.

    Like ngspice, the first definition of a subcircuit is the one kept.
    """
    bodies, top = _bodies(texts)
    subckts = {}
    for name, ports, lines in bodies:
        subckts.setdefault(name, (ports, _elements(lines)))
    return subckts, _elements(top)


def subcircuit(text, name):
    """Ports and element lines of subcircuit `name`, parameters kept, for copying its body into a bench.

    Only subcircuit instances and plain R, C and L are read. Any other line in
    the body, or a parameter split around its '=', fails rather than being lost.
    """
    name = name.lower()
    found = [(ports, lines) for cell, ports, lines in _bodies([text])[0] if cell == name]
    if not found:
        raise ValueError(f"netlist: no subcircuit {name}")
    ports, lines = found[0]
    elements = []
    for line in lines:
        tokens = line.split()
        if any(token == "=" or token.startswith("=") or token.endswith("=") for token in tokens):
            raise ValueError(f"netlist: cannot read '{line}' in {name}, a parameter is split around '='")
        if tokens[0][0] == "x":
            words = _positional(tokens)
            if len(words) < 3:
                raise ValueError(f"netlist: cannot read '{line}' in {name}, it needs nodes and a subcircuit")
            elements.append(Element(tokens[0], tuple(words[1:-1]), tuple(tokens[len(words) - 1:]), words[-1]))
        elif tokens[0][0] in PLAIN:
            if len(tokens) < 4 or len(_positional(tokens)) < 3:
                raise ValueError(f"netlist: cannot read '{line}' in {name}, it needs two nodes and a value")
            elements.append(Element(tokens[0], tuple(tokens[1:3]), tuple(tokens[3:])))
        else:
            raise ValueError(f"netlist: cannot read '{line}' in {name}")
    return tuple(ports), elements


def flatten(texts, known=KIT_DEVICES):
    """Every kit device and plain R, C or L, and every subcircuit instance, in ngspice's names.

    Subcircuits whose names begin with one in `known` are the kit's devices and
    are not expanded; any other subcircuit that is instantiated must be defined.
    """
    subckts, top = parse(texts)
    devices, instances = [], []

    def expand(lines, prefix, nets):
        for words in lines:
            name = words[0]
            path = prefix + name
            if name[0] in PLAIN:
                if len(words) < 3:
                    raise ValueError(f"netlist: {path} has fewer than two nodes")
                nodes, model = words[1:3], name[0]
            else:
                nodes, model = words[1:-1], words[-1]
            # ngspice takes gnd for node 0 even where it names a port
            mapped = tuple("0" if node in GROUND else nets.get(node, prefix + node) for node in nodes)
            if name[0] in PLAIN:
                devices.append(Device(path, model, mapped))
            elif model.startswith(known):
                if model == KIT_NPN and len(mapped) != 4:
                    raise ValueError(f"netlist: {path} has {len(mapped)} nodes, not 4")
                devices.append(Device(path, model, mapped))
            elif model in subckts:
                ports, body = subckts[model]
                if len(ports) != len(mapped):
                    raise ValueError(f"netlist: {path} gives {len(mapped)} nodes to {model}, which has {len(ports)}")
                instances.append(Instance(path, model, dict(zip(ports, mapped))))
                expand(body, path + ".", dict(zip(ports, mapped)))
            else:
                raise ValueError(f"netlist: {path} calls {model}, which is not defined")

    expand(top, "", {})
    return devices, instances


def cell(texts, name):
    """The one instance of subcircuit `name`, with its devices' nets named inside it.

    Where the top level is one flat extracted subcircuit (the drawn macro), the block is
    picked out of it by its nets (see flat_cell).
    """
    devices, instances = flatten(texts)
    found = [one for one in instances if one.cell == name.lower()]
    if not found:
        return flat_cell(texts, name, devices, instances)
    if len(found) != 1:
        raise ValueError(f"netlist: {len(found)} instances of {name}, not one")
    inside = found[0].path + "."
    return Cell(found[0], [one for one in devices if one.path.startswith(inside)])


TOP = "diamble"


class FlatCell(Cell):
    """One block of a flat top level. Its ports are the top level's nets, and its inner nets
    lose the top level's path and the block's instance prefix (xcore_xtc_cb_e is xtc_cb_e)."""

    flat_top = True

    def __init__(self, instance, devices, top_path, prefix):
        self.top_path, self.prefix = top_path, prefix
        super().__init__(instance, devices)

    def inner(self, node):
        if not node.startswith(self.top_path + "."):
            raise ValueError(f"netlist: node {node} of a device in {self.path} lies outside it")
        name = node[len(self.top_path) + 1:]
        return name[len(self.prefix):] if name.startswith(self.prefix) else name


def _schematic_top(texts, subckts):
    """The block instances of the top level's schematic, as (instance, cell, {port: top net})."""
    for name, _, lines in _bodies(texts)[0]:
        if name != TOP:
            continue
        blocks = []
        for words in _elements(lines):
            if words[0][0] == "x" and words[-1] in subckts and not words[-1].startswith(KIT_DEVICES):
                inner = subckts[words[-1]][0]
                if len(inner) != len(words) - 2:
                    raise ValueError(f"netlist: {words[0]} gives {len(words) - 2} nodes to {words[-1]}")
                blocks.append((words[0], words[-1], dict(zip(inner, words[1:-1]))))
        if blocks:
            return blocks
    raise ValueError(f"netlist: no schematic of {TOP} with its blocks among the texts")


def _ports_of(nets, mapping):
    """A device's nets as the block's port names (gnd stays gnd)."""
    inverse = {}
    for port, net in mapping.items():
        inverse.setdefault(net, port)
    return frozenset(inverse.get(net, net) for net in nets)


def _port_devices(subckts, cell):
    """(model, ports) of every device of a subcircuit, at any depth, that touches its ports alone,
    and the models of all its devices."""
    if cell not in subckts:
        raise ValueError(f"netlist: no definition of {cell} to read its devices from")
    found, models = set(), set()

    def expand(name, nets):
        ports, lines = subckts[name]
        inner = dict(zip(ports, nets))
        for words in lines:
            plain = words[0][0] in PLAIN
            nodes, model = (words[1:3], words[0][0]) if plain else (words[1:-1], words[-1])
            mapped = [inner.get(node) for node in nodes]
            if plain or model.startswith(KIT_DEVICES):
                models.add(model)
                if None not in mapped:
                    found.add((model, frozenset(mapped)))
            elif model in subckts:
                expand(model, mapped)
            else:
                raise ValueError(f"netlist: {name} calls {model}, which is not defined")

    ports = subckts[cell][0]
    expand(cell, ports)
    return found, models


def flat_cell(texts, name, devices, instances):
    """Block `name` of a flat top level, its devices picked by the nets that they touch.

    A net is a block's own when its name begins with the block's instance prefix (xcore_),
    when it is a top-level net that only that block touches, or when it is an unnamed net
    that a device joins to the block's own nets. A device on a block's own net is that
    block's. A device on shared nets only (a load from vcc to ifc_p, a shorted dummy MOS on gnd)
    belongs to the first block, in the schematic's order, whose own definition has a device of
    its model on the same ports, else one of its model anywhere, else to the first that has all
    of them. Wiring that joins blocks belongs to none.
    """
    tops = [one for one in instances if one.cell == TOP]
    if len(tops) != 1:
        raise ValueError(f"netlist: no instance of {name}, and {len(tops)} of a flat {TOP}")
    top = tops[0]
    if any(one.path.startswith(top.path + ".") for one in instances):
        raise ValueError(f"netlist: no instance of {name} inside {top.path}, which is not flat")
    subckts, _ = parse(texts)
    blocks = _schematic_top(texts, subckts)
    order = [instance for instance, _, _ in blocks]
    mappings = {instance: mapping for instance, _, mapping in blocks}
    if name.lower() not in [cell for _, cell, _ in blocks]:
        raise ValueError(f"netlist: the top level has no block {name}")

    outer = {node: port for port, node in top.ports.items()}
    inside = top.path + "."

    def local(node):
        if node.startswith(inside):
            return node[len(inside):]
        if node == "0":
            return "gnd"
        if node not in outer:
            raise ValueError(f"netlist: node {node} of {top.path} is neither inside it nor a port")
        return outer[node]

    users = {}
    for instance, _, mapping in blocks:
        for net in set(mapping.values()):
            users.setdefault(net, []).append(instance)
    owner = {net: found[0] for net, found in users.items() if len(found) == 1}

    members = [(one, tuple(local(node) for node in one.nodes)) for one in devices if one.path.startswith(inside)]

    def own(net):
        if net in owner:
            return owner[net]
        if net in users or net in ("gnd", "vcc"):
            return None
        for instance in order:
            if net.startswith(instance + "_"):
                return instance
        return "?"

    # unnamed nets take the block of the own nets that their devices touch
    changed = True
    while changed:
        changed = False
        for _, nets in members:
            known = {own(net) for net in nets} - {None, "?"}
            if len(known) == 1:
                for net in nets:
                    if own(net) == "?":
                        owner[net] = next(iter(known))
                        changed = True

    # each block's devices that touch its ports alone, by model and ports, from its own definition
    kinds = {instance: _port_devices(subckts, cell) for instance, cell, _ in blocks}

    wanted = [instance for instance, cell, _ in blocks if cell == name.lower()]
    if len(wanted) != 1:
        raise ValueError(f"netlist: {len(wanted)} instances of {name} in the top level, not one")
    wanted = wanted[0]
    picked = []
    for one, nets in members:
        # a net that no device of a block reaches (floating metal) is wiring, and only wiring touches it
        unknown = {net for net in nets if own(net) == "?"}
        if unknown and one.model not in PLAIN:
            raise ValueError(f"netlist: {one.path} touches {', '.join(sorted(unknown))}, which no block owns")
        blocks_here = [instance for instance in order if instance in {own(net) for net in nets}]
        if not blocks_here:
            able = [instance for instance in order if set(nets) - unknown <= set(mappings[instance].values()) | {"gnd"}]
            alike = [instance for instance in able if (one.model, _ports_of(nets, mappings[instance])) in kinds[instance][0]]
            akin = [instance for instance in able if one.model in kinds[instance][1]]
            blocks_here = (alike or akin or able)[:1]
        beyond = set()
        if blocks_here:
            reach = set(mappings[blocks_here[0]].values())
            beyond = {net for net in set(nets) - unknown - reach - {"gnd"} if own(net) != blocks_here[0]}
        if one.model in PLAIN and (not blocks_here or beyond):
            continue    # wiring between blocks, which belongs to none
        if len(blocks_here) != 1 or beyond:
            raise ValueError(f"netlist: {one.path} on {' '.join(nets)} belongs to "
                             f"{', '.join(blocks_here) or 'no block'}, not one")
        if blocks_here[0] == wanted:
            picked.append(one)

    node_of = {port: ("0" if net == "gnd" else top.ports.get(net, inside + net)) for port, net in mappings[wanted].items()}
    return FlatCell(Instance(inside + wanted, name.lower(), node_of), picked, top.path, wanted + "_")


def npn_devices(texts, known=KIT_DEVICES):
    """Every kit npn13G2 instance as (path, collector, base, emitter), in ngspice's names."""
    devices, _ = flatten(texts, known)
    return [(one.path, *one.nodes[:3]) for one in devices if one.model == KIT_NPN]


def owner(contributor, devices):
    """The device that makes a .noise contributor.

    ngspice names a contributor by its element's letter and path (rsrc at the
    top, n.x1.xr2.nr1 for the element nr1 inside the kit's device x1.xr2).
    """
    letter, dot, path = contributor.lower().partition(".")
    path = path if dot else letter
    found = [one for one in devices if path == one.path or path.startswith(one.path + ".")]
    if not found:
        raise ValueError(f"netlist: no device makes the noise of {contributor}")
    return max(found, key=lambda one: len(one.path))


def blocks_of(nets, rules):
    """The blocks whose rule a device's nets meet, in the order of rules.

    rules maps a block to (own, allowed): the device must touch one of the
    own nets, and every net it touches must be own or allowed. Nets may be
    shell patterns.
    """
    nets = set(nets)
    found = []
    for block, (own, allowed) in rules.items():
        touches = {net for net in nets if any(fnmatch.fnmatchcase(net, pattern) for pattern in own)}
        beyond = {net for net in nets - touches if not any(fnmatch.fnmatchcase(net, pattern) for pattern in allowed)}
        if touches and not beyond:
            found.append(block)
    return found


BLOCKS = ("core", "lo_buffer", "if_buffer", "bias")


def bench_texts(root):
    """The netlist that signoff supplies to a command bench, with the top level and the bench fixture.

    The blocks' schematics come last, for their ports and devices where the supplied netlist is
    the flat macro; the first definition of a subcircuit is the one kept, so they replace nothing.
    """
    root = Path(root)
    blocks = sorted(path for path in (root / "spice").glob("*.sp") if path.name != "diamble.sp")
    return [Path(os.environ["SIGNOFF_NETLIST"]).read_text(), (root / "spice/diamble.sp").read_text(),
            (root / "benches/fixture.sp").read_text(), *(path.read_text() for path in blocks)]
