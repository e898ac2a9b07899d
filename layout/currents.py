# Branch currents of the drawn cells

from dataclasses import dataclass


@dataclass(frozen=True)
class Branch:
    figure: str         # bench figure that gives the current, and the corner of its largest value
    ma: float           # largest mean current over the corners and up to the compression input
    path: str


# These are the only typed currents of the drawing, each the largest that the compress bench reads on
# the macro extracted (every corner at its own supply and at 2.625 V, up to the first step past
# compression), or that the cell's own bench reads, rounded up. The CB and the bleed entries also hold
# the range crossings of `make crossings`, where a passive corner runs against the devices' and the two
# read more than at any sign-off corner. The compress bench's branch_table_margin row fails when a
# branch outgrows its entry.
BRANCHES = {
    "cb": Branch("compress.i_cb_max_ma, fast devices and slow passives at 2.625 V", 1.720,
                 "CB emitter, R_S, both R_E units together, tc_p and the quad's tc_p row"),
    "ce": Branch("compress.i_ce_max_ma, fast_cold", 1.926,
                 "both CE cells, xrds to ground, tc_n and the quad's tc_n row"),
    "quad": Branch("compress.i_quad_max_ma, fast_cold", 0.887, "one quad collector"),
    "load": Branch("compress.i_load_max_ma, fast_cold", 1.741, "one rsil load and its collector track, two collectors"),
    "bleed": Branch("compress.i_bleed_max_ma, slow devices and fast passives at 2.625 V", 0.166,
                    "the two bleed units into tc_n"),
    "cb_replica": Branch("compress branch core.cb_replica, fast_cold", 0.102, "ib_cb, the CB replica and xrcbr"),
    "ce_replica": Branch("compress branch core.ce_replica, fast_cold", 0.229, "ib_ce, the CE replica and xrcer"),
}

# Paths that carry a share or a sum of the branches. The last two pass zero. "signal" wires carry
# AC or nothing (rf, capacitor leads, substrate ties, shorted dummies), and "base" wires (the LO
# tracks, the base tracks and feeds) carry only a base current, a collector current over beta.
PATHS = {
    "re_unit": {"cb": 0.5},
    "ce_cell": {"ce": 0.5},
    "bleed_unit": {"bleed": 0.5},
    "vcc": {"load": 2, "bleed": 1},
    "gnd": {"cb": 1, "ce": 1, "cb_replica": 1, "ce_replica": 1},
    "signal": {},
    "base": {},
}


# LO buffer

LO_BUFFER_BRANCHES = {
    "tail": Branch("compress branch lo_buffer.tail, fast_cold", 1.109, "tail pin, from the pair's emitters and xry"),
    "rsil": Branch("compress branch lo_buffer.rsil, slow_hot at 2.625 V", 1.112, "xrd from vcc to top, both loads and xrx"),
    "load": Branch("compress branch lo_buffer.load, slow_hot at 2.625 V", 0.515, "one rppd load, its collector and the quad bases"),
    "shift": Branch("lo_swing.i_shift_ma, fast_cold", 0.109, "xrx, the centre tap and xry"),
}
LO_BUFFER_PATHS = {
    "half": {"tail": 0.5},
}


# IF buffer

IF_BUFFER_BRANCHES = {
    "follower_p": Branch("if_gain.i_follower_p_ma, fast_cold", 1.008, "xqp's collector, xrcp and its vcc tap"),
    "follower_n": Branch("if_gain.i_follower_n_ma, fast_cold", 1.008, "xqn's collector, xrcn and its vcc tap"),
    "feed_p": Branch("compress branch if_buffer.feed_p, fast_cold", 1.009, "xqp's emitter, xrsp and sink_p"),
    "feed_n": Branch("compress branch if_buffer.feed_n, fast_cold", 1.009, "xqn's emitter, xrsn and sink_n"),
}
IF_BUFFER_PATHS = {
    "vcc": {"follower_p": 1, "follower_n": 1},
}


# Bias

BIAS_BRANCHES = {
    "reference": Branch("compress branch bias.reference, fast_cold", 0.101, "iref, the NMOS gate bar and Mref"),
    "pmos_ref": Branch("bias_error.i_pmos_ref_ma, fast_cold", 0.102, "Mpd, Mpref and pg"),
    "tail": Branch("compress branch bias.tail, fast_cold", 1.109, "tail and Mtail"),
    "sink_p": Branch("compress branch bias.sink_p, fast_cold", 1.009, "sink_p and Msp"),
    "sink_n": Branch("compress branch bias.sink_n, fast_cold", 1.009, "sink_n and Msn"),
    "cb": Branch("bias_error.i_cb_ma, fast_cold", 0.102, "ib_cb and Mpcb"),
    "ce": Branch("compress branch bias.ce, fast_cold", 0.230, "ib_ce and Mpce"),
}

# A drain strip carries the two fingers beside it, or the one of a single-finger CB island, and a
# source strip one finger, at most a tail finger in the NMOS row and a CE finger in the PMOS row.
BIAS_PATHS = {
    "tail_drain": {"tail": 1 / 2},
    "sink_p_drain": {"sink_p": 1 / 2},
    "sink_n_drain": {"sink_n": 1 / 2},
    "nmos_source": {"tail": 1 / 4},
    "cb_drain": {"cb": 1 / 2},
    "ce_drain": {"ce": 1 / 2},
    "pmos_ref_drain": {"pmos_ref": 1},
    "pmos_source": {"ce": 1 / 4},
    "vcc": {"pmos_ref": 1, "cb": 1, "ce": 1},
    "gnd": {"reference": 1, "pmos_ref": 1, "tail": 1, "sink_p": 1, "sink_n": 1},
}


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


# Macro: the wires between the blocks. Each block's vcc and gnd currents differ (the bias draws its
# reference legs from vcc but returns the LO tail and both IF sinks to gnd), so both are typed. The
# LO and IF buffers return no current to gnd, which reaches only their substrate ties.
MACRO_BRANCHES = {
    "vcc_core": Branch("compress branch macro.vcc_core, fast_cold", 3.643, "the core's vcc rail: both loads and the bleed"),
    "gnd_core": Branch("compress branch macro.gnd_core, fast_cold", 3.965, "the core's ground track: CB, CE and both replicas"),
    "vcc_lo_buffer": Branch("compress branch macro.vcc_lo_buffer, slow_hot at 2.625 V", 1.112, "the LO buffer's rail, its rsil"),
    "gnd_lo_buffer": Branch("compress branch macro.gnd_lo_buffer, tt", 0.001, "the LO buffer's substrate tie"),
    "vcc_if_buffer": Branch("compress branch macro.vcc_if_buffer, fast_cold", 2.016, "the IF buffer's rail, both followers"),
    "gnd_if_buffer": Branch("compress branch macro.gnd_if_buffer, tt", 0.001, "the IF buffer's substrate ties"),
    "vcc_bias": Branch("compress branch macro.vcc_bias, fast_cold", 0.434, "the bias's PMOS row"),
    "gnd_bias": Branch("compress branch macro.gnd_bias, fast_cold", 3.330, "the bias's NMOS row: reference, tail and both sinks"),
    "tail": Branch("compress branch macro.tail, fast_cold", 1.109, "the bias's tail output to the LO pair"),
    "sink_p": Branch("compress branch macro.sink_p, fast_cold", 1.009, "the bias's sink to the IF buffer's p side"),
    "sink_n": Branch("compress branch macro.sink_n, fast_cold", 1.009, "the bias's sink to the IF buffer's n side"),
    "ib_cb": Branch("compress branch macro.ib_cb, fast_cold", 0.102, "the CB replica's bias"),
    "ib_ce": Branch("compress branch macro.ib_ce, fast_cold", 0.230, "the CE replica's bias"),
    "iref": Branch("compress branch macro.iref, fast_cold", 0.101, "the reference input"),
}

# The vcc pin feeds every block, the core and the IF buffer first. The three gnd pins are one net, and the
# bonds set how the returns split among them, so a strap between the top pin's and the rf pins' sides
# may carry any share of every block's return: each strap beside rf, and the bar across the core that
# joins them to the top strap, is sized for the whole. The top strap keeps its pieces' sums, which also
# bound the other blocks' returns running down toward the rf pins.
MACRO_PATHS = {
    "vcc": {"vcc_core": 1, "vcc_lo_buffer": 1, "vcc_if_buffer": 1, "vcc_bias": 1},
    "vcc_below_if": {"vcc_core": 1, "vcc_lo_buffer": 1, "vcc_bias": 1},
    "vcc_below_core": {"vcc_lo_buffer": 1, "vcc_bias": 1},
    "gnd": {"gnd_core": 1, "gnd_lo_buffer": 1, "gnd_if_buffer": 1, "gnd_bias": 1},
    "gnd_below_if": {"gnd_core": 1, "gnd_lo_buffer": 1, "gnd_bias": 1},
    "gnd_core_lo": {"gnd_core": 1, "gnd_lo_buffer": 1},
    "gnd_beside_rf": {"gnd_core": 1, "gnd_lo_buffer": 1, "gnd_if_buffer": 1, "gnd_bias": 1},
    "gnd_across_core": {"gnd_core": 1, "gnd_lo_buffer": 1, "gnd_if_buffer": 1, "gnd_bias": 1},
}
CELLS["macro"] = (MACRO_BRANCHES, {**QUIET, **MACRO_PATHS})
