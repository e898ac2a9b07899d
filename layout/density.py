# Current density limits

import math
from dataclasses import dataclass

# IHP SG13G2 process specification, maximum current densities (11 years at 105 C), for the mean current.


@dataclass(frozen=True)
class Line:
    least: float        # narrowest width with a rating, um
    narrow: float       # rating up to `above`, mA
    above: float        # width above which the density holds, um
    density: float      # mA/um


LINES = {
    "Metal1": Line(0.16, 0.36, 0.36, 1.0),
    "Metal2": Line(0.2, 0.6, 0.3, 2.0),
    "Metal3": Line(0.2, 0.6, 0.3, 2.0),
    "Metal4": Line(0.2, 0.6, 0.3, 2.0),
    "Metal5": Line(0.2, 0.6, 0.3, 2.0),
    "TopMetal1": Line(0.0, 0.0, 0.0, 15.0),
    "TopMetal2": Line(0.0, 0.0, 0.0, 16.0),
}

# mA per cut
CUTS = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}

# cut levels from the bottom up, each above the layer of the same index
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
LEVELS = ["Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
DEVICE_LAYERS = ("Activ", "GatPoly")


class DensityError(ValueError):
    pass


def checked_current(current):
    if not isinstance(current, (int, float)) or math.isnan(current) or math.isinf(current) or current < 0:
        raise DensityError(f"current {current!r} mA is not a mean current of zero or more")
    return float(current)


def wire_capacity(layer, width):
    """Largest mean current, mA, of a line of `layer` that is `width` um wide."""
    if layer not in LINES:
        raise DensityError(f"no current density limit for layer {layer!r}")
    if not isinstance(width, (int, float)) or not width > 0 or math.isinf(width):
        raise DensityError(f"width {width!r} um of {layer} is not a positive width")
    line = LINES[layer]
    if width > line.above:
        return line.density * width
    if width >= line.least:
        return line.narrow
    return 0.0


def cut_levels(bottom, top):
    """Cut layers of a stack from `bottom` to `top`, lowest first."""
    for layer in (bottom, top):
        if layer not in STACK and layer not in DEVICE_LAYERS:
            raise DensityError(f"no current density limit for layer {layer!r}")
    if top in DEVICE_LAYERS:
        raise DensityError(f"a stack cannot end on {top}")
    low = 0 if bottom in DEVICE_LAYERS else STACK.index(bottom) + 1
    high = STACK.index(top) + 1
    if high <= low:
        raise DensityError(f"a stack from {bottom} to {top} has no cut")
    return LEVELS[low:high]


def stack_capacity(bottom, top, columns, rows, vt1=(1, 1), vt2=(1, 1)):
    """Largest mean current, mA, of the kit's via_stack, and its weakest cut.

    The PCell draws columns x rows cuts at every level but TopVia1 and TopVia2,
    which take vt1 and vt2 (columns, rows) instead.
    """
    counts = {}
    for cut in cut_levels(bottom, top):
        shape = vt1 if cut == "TopVia1" else vt2 if cut == "TopVia2" else (columns, rows)
        for number in shape:
            if not isinstance(number, int) or isinstance(number, bool) or number < 1:
                raise DensityError(f"{cut} array {shape[0]!r} x {shape[1]!r} has no cut")
        counts[cut] = shape[0] * shape[1]
    weakest = min(counts, key=lambda cut: counts[cut] * CUTS[cut])
    return counts[weakest] * CUTS[weakest], weakest


def check_wire(name, layer, width, current):
    """Refuse a line that does not carry `current` mA; return its capacity."""
    current = checked_current(current)
    capacity = wire_capacity(layer, width)
    if current > capacity * (1 + 1e-9):
        raise DensityError(f"{name}: {current:.3g} mA on {layer} {width:.3g} um wide, over its {capacity:.3g} mA")
    return capacity


def check_stack(name, bottom, top, columns, rows, current, vt1=(1, 1), vt2=(1, 1)):
    """Refuse a via stack that does not carry `current` mA; return its capacity."""
    current = checked_current(current)
    capacity, weakest = stack_capacity(bottom, top, columns, rows, vt1, vt2)
    if current > capacity * (1 + 1e-9):
        count = round(capacity / CUTS[weakest])
        raise DensityError(f"{name}: {current:.3g} mA through {count} {weakest} from {bottom} to {top}, "
                           f"over their {capacity:.3g} mA")
    return capacity
