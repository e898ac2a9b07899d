# SPICE netlist flattening

from pathlib import Path

KIT_NPN = "npn13g2"


def _logical_lines(text):
    """Join continuation lines, drop comments and blank lines, lower-case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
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


def parse(texts):
    """Subcircuits and top-level instance lines from one or more netlist texts."""
    subckts = {}
    top = []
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
                subckts[current[0]] = (current[1], current[2])
                current = None
            elif tokens[0].startswith("x"):
                (current[2] if current else top).append(_positional(tokens))
    if current is not None:
        raise ValueError(f"netlist: .subckt {current[0]} has no .ends")
    return subckts, top


def npn_devices(texts, known=(KIT_NPN,)):
    """Every kit npn13G2 instance as (path, collector, base, emitter), in ngspice's names.

    Subcircuits named in `known` are the kit's devices and are not expanded;
    any other subcircuit that is instantiated must be defined.
    """
    subckts, top = parse(texts)
    found = []

    def expand(instances, prefix, nets):
        for words in instances:
            name, nodes, model = words[0], words[1:-1], words[-1]
            path = prefix + name
            mapped = [nets.get(node, prefix + node) if node != "0" else "0" for node in nodes]
            if model in known:
                if len(mapped) != 4:
                    raise ValueError(f"netlist: {path} has {len(mapped)} nodes, not 4")
                found.append((path, mapped[0], mapped[1], mapped[2]))
            elif model in subckts:
                ports, body = subckts[model]
                if len(ports) != len(mapped):
                    raise ValueError(f"netlist: {path} gives {len(mapped)} nodes to {model}, which has {len(ports)}")
                expand(body, path + ".", dict(zip(ports, mapped)))
            elif model.startswith(("sg13_", "rppd", "rsil", "rhigh", "cap_", "cparasitic", "rparasitic")):
                continue
            else:
                raise ValueError(f"netlist: {path} calls {model}, which is not defined")

    expand(top, "", {})
    return found


def npn_devices_in(paths):
    return npn_devices([Path(p).read_text() for p in paths])
