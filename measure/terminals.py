# Terminal currents of the kit's devices

from measure import netlist

# Capacitors and the terminals below carry displacement or junction leakage only, so
# their mean over a window is taken as zero: MOS gate and bulk, the npn13G2 substrate
# and a resistor's body tie.
STILL = ("cap_", "cparasitic")
PLAIN_CAPACITOR = "c"
MOS = {"sg13_hv_nmos": ("nsg13_hv_nmos", 1), "sg13_hv_pmos": ("nsg13_hv_pmos", -1),
       "sg13_lv_nmos": ("nsg13_lv_nmos", 1), "sg13_lv_pmos": ("nsg13_lv_pmos", -1)}
RAILS = {1: ("gnd", "0"), -1: ("vcc",)}
RESISTORS = ("rppd", "rsil", "rhigh")
# signoff ties each floating net of an extraction to ground through 1e15 ohm (Rfloat0 and on)
FLOAT_SHUNT = "rfloat"


def into(device, terminal):
    """(vector, sign) whose product is the current into one terminal, or None where it carries none."""
    model = device.model
    if model == netlist.KIT_NPN:
        parameter = {0: "ic", 1: "ib", 2: "ie"}.get(terminal)
        return None if parameter is None else (f"i(@q.{device.path}.qnpn13g2[{parameter}])", 1)
    if model in MOS:
        # PSP's ids is the channel current's size whichever end the netlist calls the drain, and the
        # extractor turns fingers round, so the direction is taken from the end on the rail.
        inner, kind = MOS[model]
        if terminal not in (0, 2):
            return None
        nets = device.nets or device.nodes
        here, there = nets[terminal] in RAILS[kind], nets[2 - terminal] in RAILS[kind]
        if here and there:
            sign = 1 if terminal == 0 else -1
        elif here or there:
            sign = -kind if here else kind
        else:
            raise ValueError(f"terminals: {device.path} has neither channel end on its rail, so its current has no known direction")
        return f"i(@n.{device.path}.{inner}[ids])", sign
    if model in RESISTORS:
        # r3_cmc's ibody flows from the second terminal to the first
        sign = {0: -1, 1: 1}.get(terminal)
        return None if sign is None else (f"i(@n.{device.path}.nr1[ibody])", sign)
    if model == PLAIN_CAPACITOR or model.startswith(STILL):
        return None
    if model == "r" and device.path.rpartition(".")[2].startswith(FLOAT_SHUNT):
        return None
    raise ValueError(f"terminals: no current is known for {device.path}, a {model}")


def port(cell, net, none=False):
    """Every (vector, sign) whose sum is the current into one cell at one of its nets.

    With `none`, a net on which no device of the cell carries current (a substrate tie
    alone) gives an empty list rather than an error.
    """
    found = []
    for device in cell.devices:
        for terminal, name in enumerate(device.nets):
            if name == net and (probe := into(device, terminal)) is not None:
                found.append(probe)
    if not found and not none:
        raise ValueError(f"terminals: no device of {cell.path} carries a current on {net}")
    return found


def vectors(probes):
    """The vectors to save for a set of probes."""
    return sorted({name for name, _ in probes})


def total(plot, probes):
    """The sum of a set of probes, from a plot of saved vectors."""
    missing = [name for name, _ in probes if name not in plot]
    if missing:
        raise ValueError(f"terminals: {', '.join(missing[:3])} not in the plot")
    return sum(sign * plot[name] for name, sign in probes)
