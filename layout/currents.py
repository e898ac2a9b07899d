# Branch currents of the drawn cells

from dataclasses import dataclass


@dataclass(frozen=True)
class Branch:
    figure: str         # bench figure that gives the current, and the corner of its largest value
    ma: float           # largest mean current over the corners and up to the compression input
    path: str


# These are the only typed currents of the drawing, from the compress and op benches on the
# extracted core, each at its worst corner and supply, rounded up.
BRANCHES = {
    "cb": Branch("compress.i_cb_max_ma, fast_cold", 1.666,
                 "CB emitter, R_S, both R_E units together, tc_p and the quad's tc_p row"),
    "ce": Branch("compress.i_ce_max_ma, fast_hot", 1.918,
                 "both CE cells, xrds to ground, tc_n and the quad's tc_n row"),
    "quad": Branch("compress.i_quad_max_ma, fast_cold", 0.833, "one quad collector"),
    "load": Branch("compress.i_load_max_ma, fast_cold", 1.620, "one rsil load and its collector track, two collectors"),
    "bleed": Branch("compress.i_bleed_max_ma, fast_hot", 0.321, "the four bleed units into tc_n"),
    "cb_replica": Branch("op, CB replica IC, fast_cold", 0.101, "ib_cb, the CB replica and xrcbr"),
    "ce_replica": Branch("op, CE replica IC, fast_cold", 0.228, "ib_ce, the CE replica and xrcer"),
}

# Paths that carry a share or a sum of the branches. The last two pass zero. "signal" wires carry
# AC or nothing (rf, capacitor leads, substrate ties, shorted dummies), and "base" wires (the LO
# tracks, the base tracks and feeds) carry only a base current, a collector current over beta.
PATHS = {
    "re_unit": {"cb": 0.5},
    "ce_cell": {"ce": 0.5},
    "bleed_unit": {"bleed": 0.25},
    "vcc": {"load": 2, "bleed": 1},
    "gnd": {"cb": 1, "ce": 1, "cb_replica": 1, "ce_replica": 1},
    "signal": {},
    "base": {},
}


# LO buffer

LO_BUFFER_BRANCHES = {}
LO_BUFFER_PATHS = {}


# IF buffer

IF_BUFFER_BRANCHES = {}
IF_BUFFER_PATHS = {}


# Bias

BIAS_BRANCHES = {}
BIAS_PATHS = {}


# Every drawn cell's branches and paths; "signal" and "base" serve each of them
QUIET = {"signal": {}, "base": {}}
CELLS = {
    "core": (BRANCHES, PATHS),
    "lo_buffer": (LO_BUFFER_BRANCHES, {**QUIET, **LO_BUFFER_PATHS}),
    "if_buffer": (IF_BUFFER_BRANCHES, {**QUIET, **IF_BUFFER_PATHS}),
    "bias": (BIAS_BRANCHES, {**QUIET, **BIAS_PATHS}),
}


def current(name, cell="core"):
    """Largest mean current of a branch or a path of one cell, mA."""
    branches, paths = CELLS[cell]
    if name in branches:
        return branches[name].ma
    if name in paths:
        return sum(share * branches[branch].ma for branch, share in paths[name].items())
    raise KeyError(f"no branch or path named {name!r} of {cell} in layout/currents.py")


def table(cell="core"):
    """Every branch and path of one cell by name, mA."""
    branches, paths = CELLS[cell]
    return {name: current(name, cell) for name in [*branches, *paths]}
