# Diamble npn13G2 roles

from measure import netlist

CORE = "core"
QUAD_EMITTERS = ("tc_p", "tc_n")
QUAD = {
    ("tc_p", "lb_p"): "quad 1",
    ("tc_p", "lb_n"): "quad 2",
    ("tc_n", "lb_p"): "quad 3",
    ("tc_n", "lb_n"): "quad 4",
}
REPLICAS = {"ib_cb": "CB replica", "ib_ce": "CE replica"}

# Buffer devices by their base net inside the buffer
BUFFERS = {
    "lo_buffer": {"lo_p": "LO pair p", "lo_n": "LO pair n"},
    "if_buffer": {"ifc_p": "IF follower p", "ifc_n": "IF follower n"},
}

ORDER = ["CB", "CB replica", "CE cell", "CE replica", "quad", "LO pair", "IF follower"]


def core_role(collector, base, emitter):
    """The role of a core npn13G2 from its nets inside the core, or None."""
    if emitter in QUAD_EMITTERS:
        return QUAD.get((emitter, base))
    if collector == "tc_p":
        return "CB"
    if collector == "tc_n":
        return "CE cell"
    return REPLICAS.get(collector)


def npn_roles(texts):
    """Every npn13G2 of the netlist as (role, device), in the order of ORDER.

    Core devices are known by their nets, so a flat netlist whose devices are
    renamed gives the same roles. CE cells are numbered by their emitter nets.
    """
    found = []
    core = netlist.cell(texts, CORE)
    cells = []
    for one in core.devices:
        if one.model == netlist.KIT_NPN:
            role = core_role(*one.nets[:3])
            if role is None:
                raise ValueError(f"roles: {one.path} on {' '.join(one.nets[:3])} has no role in the core")
            cells.append((role, one))
    ce_cells = sorted((one for role, one in cells if role == "CE cell"), key=lambda one: one.nets[2])
    numbers = {one.path: n + 1 for n, one in enumerate(ce_cells)}
    found += [(f"{role} {numbers[one.path]}" if role == "CE cell" else role, one) for role, one in cells]

    for name, bases in BUFFERS.items():
        buffer = netlist.cell(texts, name)
        for one in buffer.devices:
            if one.model == netlist.KIT_NPN:
                if one.nets[1] not in bases:
                    raise ValueError(f"roles: {one.path} in {name} has its base on {one.nets[1]}, no known role")
                found.append((bases[one.nets[1]], one))

    every = [one for one in netlist.flatten(texts)[0] if one.model == netlist.KIT_NPN]
    placed = {one.path for _, one in found}
    if missing := [one.path for one in every if one.path not in placed]:
        raise ValueError(f"roles: no role for {', '.join(missing)}")
    return sorted(found, key=lambda pair: (_rank(pair[0]), pair[1].path))


def bleed_units(core, resistors=("rppd", "rsil", "rhigh")):
    """The core's resistors from vcc into a quad emitter node."""
    return [device for device in core.devices
            if device.model in resistors and "vcc" in device.nets[:2] and set(device.nets[:2]) & set(QUAD_EMITTERS)]


def group_of(role):
    """The role less its number or side (quad 3 is a quad, LO pair p an LO pair)."""
    head, _, tail = role.rpartition(" ")
    return head if head and (tail.isdigit() or tail in ("p", "n")) else role


def pick(roles, group):
    """The devices of one group of roles."""
    return [one for role, one in roles if group_of(role) == group]


def _rank(role):
    group = group_of(role)
    tail = role[len(group):].strip()
    return (ORDER.index(group) if group in ORDER else len(ORDER),
            int(tail) if tail.isdigit() else "pn".find(tail))
