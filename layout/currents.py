# Branch currents of the drawn core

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


def current(name):
    """Largest mean current of a branch or a path, mA."""
    if name in BRANCHES:
        return BRANCHES[name].ma
    if name in PATHS:
        return sum(share * BRANCHES[branch].ma for branch, share in PATHS[name].items())
    raise KeyError(f"no branch or path named {name!r} in layout/currents.py")


def table():
    """Every branch and path by name, mA."""
    return {name: current(name) for name in [*BRANCHES, *PATHS]}
