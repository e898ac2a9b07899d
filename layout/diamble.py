# Diamble macro layout: the four drawn cells placed and joined by straight wires

import sys

import currents
import straps
from draw import ROOT, Canvas, DensityError

OUT = ROOT / "build/gds/diamble.gds"
GDS = ROOT / "build/gds"
STRAPS = ROOT / "spice/package_straps.sp"
BLOCKS = ("core", "lo_buffer", "if_buffer", "bias")

# Ground floorplans: the pins beside rf as drawn, and the top-edge pin alone as first drawn, whose
# strap lengths the package bench compares
FLOORPLANS = ("beside_rf", "top_edge")
DRAWN = "beside_rf"

# Placement, in the core's own coordinates
# The core sits at the origin. The LO buffer stands in the core's empty left column with its output row
# level with the quad's LO tracks, the IF buffer sits above the loads, and the bias below the core,
# its outputs facing a channel on the left edge that carries them to the blocks.
LO_AT = (-75.0, -16.15)       # LO outputs (its y 17.4) level with the lb_p track at y 1.25
IF_AT = (0.0, 148.5)          # IF buffer's lower edge (its y 1.0) 5 um above the core's ring
BIAS_AT = (-96.78, -391.73)   # bias's left edge on the core's, its top 10 um below the core

# Edges of the macro
LEFT = -117.0
RIGHT = 121.5                 # past the core's implant, which Magic grows 0.1 um beyond its edge

# Left channel, outer to inner: iref on Metal4, the bias outputs on Metal3, and the bias's own vcc
# and gnd on TopMetal1 above them. The bias's vcc leaves its strap on Metal5 to pass under the gnd strap.
CHANNEL = {"iref": -115.5, "sink_n": -114.2, "sink_p": -113.0, "tail": -111.8, "ib_ce": -110.6, "ib_cb": -109.6}
BIAS_VCC_X = -114.5
BIAS_GND_X = -109.0

# Supply straps from the top edge, on TopMetal1
VCC_X = -70.0
GND_X = -50.0
VCC_WIDTH = 3.0
GND_WIDTH = 4.0

# gnd pins beside rf on the right edge, on TopMetal1, joined to the right end of the core's ground track
CORE_GND_Y = -52.0            # the core's ground track
TRACK_END_X = 38.0            # clear of the tie riser at the track's end
GND_ABOVE_RF_Y = -38.0
GND_RF_WIDTH = 6.0

# Rows of the wiring between blocks
LO_P_Y = -21.0                # lo_p and lo_n run out to the left edge, apart enough to be named
LO_N_Y = -35.0
IB_CB_Y = -19.0               # the core's ib_cb and ib_ce tracks
IB_CE_Y = -13.0               # ib_ce crosses the core on Metal5 at this height
BIAS_VCC_Y = 120.0            # the bias's vcc leaves the supply strap here
BIAS_GND_Y = 60.0             # and its gnd
SINK_N_Y = 146.0              # the sink feeds and IF inputs cross the gap below the IF buffer
SINK_P_Y = 147.4
IFC_Y = 146.7
RF_Y = -45.0
IF_OUT_X = 88.0              # if_p and if_n rise beside the IF buffer, clear of vcc and gnd


def place(canvas):
    core = canvas.instance("core", GDS / "core.gds", 0.0, 0.0)
    lo = canvas.instance("lo_buffer", GDS / "lo_buffer.gds", *LO_AT)
    if_buffer = canvas.instance("if_buffer", GDS / "if_buffer.gds", *IF_AT)
    bias = canvas.instance("bias", GDS / "bias.gds", *BIAS_AT)
    return core, lo, if_buffer, bias


def draw_lo(canvas, lo, pins):
    """lb_p and lb_n to the quad's LO tracks, the LO inputs out to the left edge."""
    # lb_p leaves the LO buffer's right edge level with its track and runs straight on
    right_x, y = lo.at(7.35, 17.4)
    canvas.hwire("Metal3", y, right_x, -12.5, 1.0, "base")

    # lb_n leaves the left edge, rises to Metal5, crosses over the LO buffer and drops onto its track
    left_x, y = lo.at(-7.35, 17.4)
    turn = left_x - 2.0
    canvas.hwire("Metal3", y, turn, left_x + 0.5, 1.0, "base")
    canvas.via(turn, y, "Metal3", "Metal5", "base")
    canvas.vwire("Metal5", turn, -1.25, y, 1.0, "base")
    canvas.hwire("Metal5", -1.25, turn, -14.5, 1.0, "base")
    canvas.via(-14.5, -1.25, "Metal3", "Metal5", "base")
    canvas.hwire("Metal3", -1.25, -14.5, -12.5, 1.0, "base")

    # LO inputs down from the lower edge, then out to the left edge as a mirrored pair
    for net, local_x, row in (("lo_p", -3.3, LO_P_Y), ("lo_n", 3.3, LO_N_Y)):
        x, bottom = lo.at(local_x, -2.0)
        canvas.vwire("Metal2", x, row - 0.3, bottom, 0.6, "signal")
        canvas.hwire("Metal2", row, LEFT, x + 0.3, 0.6, "signal")
        pins.append(("Metal2", net, LEFT, row - 0.3, LEFT + 1.0, row + 0.3))


def draw_if(canvas, if_buffer, pins):
    """ifc_p and ifc_n up from the quad's collector risers, if_p and if_n out to the top edge."""
    bottom = if_buffer.at(0.0, 1.0)[1]
    for side in (-1, 1):
        riser, port = side * 17.0, side * 24.0
        canvas.vwire("Metal4", riser, 31.0, IFC_Y, 1.5, "base")
        canvas.via(riser, IFC_Y, "Metal3", "Metal4", "base")
        canvas.hwire("Metal3", IFC_Y, riser, port, 1.0, "base")
        canvas.vwire("Metal3", port, IFC_Y - 0.5, bottom + 1.0, 1.0, "base")

    # outputs from the emitter tracks, left and right past the buffer's edges, then up
    top = if_buffer.bbox.top
    for net, side in (("if_p", -1), ("if_n", 1)):
        x, y = if_buffer.at(side * 15.5, 8.2)
        outer = side * IF_OUT_X
        canvas.via(x, y, "Metal2", "Metal3", "signal", columns=2, rows=1)
        canvas.hwire("Metal3", y, x, outer, 0.8, "signal")
        canvas.vwire("Metal3", outer, y - 0.4, top, 0.8, "signal")
        pins.append(("Metal3", net, outer - 0.4, top - 1.0, outer + 0.4, top))


def draw_bias_outputs(canvas, lo, bias):
    """Each bias output along its own channel line and on to its block."""
    ports = {"tail": 26.6, "sink_p": 28.0, "sink_n": 29.4, "ib_cb": 88.0, "ib_ce": 89.4}
    edge = bias.at(-8.0, 0.0)[0]
    rows = {}
    for net, local_y in ports.items():
        x = CHANNEL[net]
        rows[net] = y = bias.at(0.0, local_y)[1]
        canvas.hwire("Metal2", y, x, edge + 0.5, 0.8, net)
        canvas.via(x, y, "Metal2", "Metal3", net)

    # tail to the LO buffer's left tail port
    x = CHANNEL["tail"]
    tail_x, tail_y = lo.at(-7.35, 14.6)
    canvas.vwire("Metal3", x, rows["tail"], tail_y, 0.8, "tail")
    canvas.via(x, tail_y, "Metal2", "Metal3", "tail")
    canvas.hwire("Metal2", tail_y, x, tail_x + 0.5, 1.0, "tail")

    # ib_cb straight along its track's row
    x = CHANNEL["ib_cb"]
    canvas.vwire("Metal3", x, rows["ib_cb"], IB_CB_Y + 0.3, 0.6, "ib_cb")
    canvas.hwire("Metal3", IB_CB_Y, x - 0.3, -20.25, 0.6, "ib_cb")

    # ib_ce over the core on Metal5, down onto its track
    x = CHANNEL["ib_ce"]
    canvas.vwire("Metal3", x, rows["ib_ce"], IB_CE_Y, 0.6, "ib_ce")
    canvas.via(x, IB_CE_Y, "Metal3", "Metal5", "ib_ce")
    canvas.hwire("Metal5", IB_CE_Y, x, 60.0, 0.6, "ib_ce")
    canvas.vwire("Metal5", 60.0, IB_CB_Y, IB_CE_Y, 0.6, "ib_ce")
    canvas.via(60.0, IB_CB_Y, "Metal3", "Metal5", "ib_ce")

    # the sink feeds up the channel and across the gap below the IF buffer
    for net, row, port in (("sink_p", SINK_P_Y, -12.0), ("sink_n", SINK_N_Y, 12.0)):
        x = CHANNEL[net]
        canvas.vwire("Metal3", x, rows[net], row, 0.8, net)
        canvas.via(x, row, "Metal2", "Metal3", net)
        canvas.hwire("Metal2", row, x, port, 0.8, net)
        canvas.vwire("Metal2", port, row, IF_AT[1] + 2.0, 0.8, net)


def draw_iref(canvas, bias, pins, top):
    x = CHANNEL["iref"]
    iref_x, y = bias.at(-3.0, 56.34)
    canvas.hwire("Metal4", y, x, iref_x, 0.6, "iref")
    canvas.vwire("Metal4", x, y - 0.3, top, 0.6, "iref")
    pins.append(("Metal4", "iref", x - 0.3, top - 1.0, x + 0.3, top))


def draw_vcc(canvas, lo, if_buffer, bias, pins, top):
    """vcc from its pin on the top edge to each block's own rail, each piece sized by what it carries."""
    lo_x, lo_y = lo.at(4.0, 127.1)
    if_x, if_y = if_buffer.at(-37.0, 14.2)
    canvas.vwire("TopMetal1", VCC_X, if_y, top, VCC_WIDTH, "vcc")
    pins.append(("TopMetal1", "vcc", VCC_X - VCC_WIDTH / 2, top - 2.0, VCC_X + VCC_WIDTH / 2, top))

    # the IF buffer's rail, beside its capacitor
    canvas.via(VCC_X, if_y, "Metal5", "TopMetal1", "vcc_if_buffer", columns=4, rows=2)
    canvas.hwire("Metal5", if_y, VCC_X, if_x, 1.5, "vcc_if_buffer")
    canvas.via(if_x, if_y, "Metal3", "Metal5", "vcc_if_buffer", columns=4, rows=2)

    # the core's rail, extended to the strap
    canvas.vwire("TopMetal1", VCC_X, 138.0, if_y, VCC_WIDTH, "vcc_below_if")
    canvas.via(VCC_X, 138.0, "Metal3", "TopMetal1", "vcc_core", columns=6, rows=4)
    canvas.hwire("Metal3", 138.0, VCC_X - 1.5, -49.0, 3.0, "vcc_core")

    # the bias's, down the channel
    canvas.vwire("TopMetal1", VCC_X, BIAS_VCC_Y, 138.0, VCC_WIDTH, "vcc_below_core")
    canvas.hwire("TopMetal1", BIAS_VCC_Y, BIAS_VCC_X - 1.0, VCC_X, 2.0, "vcc_bias")
    bias_x, bias_y = bias.at(-6.0, 112.7)
    canvas.vwire("TopMetal1", BIAS_VCC_X, bias_y - 1.0, BIAS_VCC_Y, 2.0, "vcc_bias")
    canvas.via(BIAS_VCC_X, bias_y, "Metal5", "TopMetal1", "vcc_bias")
    canvas.hwire("Metal5", bias_y, BIAS_VCC_X, bias_x + 0.5, 1.0, "vcc_bias")

    # the LO buffer's, at its top
    canvas.vwire("TopMetal1", VCC_X, lo_y - 1.0, BIAS_VCC_Y, VCC_WIDTH, "vcc_lo_buffer")
    canvas.hwire("TopMetal1", lo_y, lo_x - 1.0, VCC_X, 2.0, "vcc_lo_buffer")
    canvas.via(lo_x, lo_y, "Metal3", "TopMetal1", "vcc_lo_buffer", columns=3, rows=2)


def draw_gnd(canvas, lo, if_buffer, bias, pins, top, floorplan=DRAWN):
    """gnd from its pin on the top edge to each block's own ground, the core's beside rf or up the top strap."""
    if_x, if_y = if_buffer.at(-20.0, 7.0)
    canvas.vwire("TopMetal1", GND_X, if_y, top, GND_WIDTH, "gnd")
    pins.append(("TopMetal1", "gnd", GND_X - GND_WIDTH / 2, top - 2.0, GND_X + GND_WIDTH / 2, top))

    # the IF buffer's ties
    canvas.hwire("TopMetal1", if_y, GND_X, if_x + 1.0, 2.0, "gnd_if_buffer")
    canvas.via(if_x, if_y, "Metal4", "TopMetal1", "gnd_if_buffer")

    # the bias, down the channel to its ground track at its left edge
    canvas.vwire("TopMetal1", GND_X, BIAS_GND_Y, if_y, GND_WIDTH, "gnd_below_if")
    canvas.hwire("TopMetal1", BIAS_GND_Y, BIAS_GND_X - 2.0, GND_X, GND_WIDTH, "gnd_bias")
    edge_x, track_y = bias.at(-8.0, 24.5)
    canvas.vwire("TopMetal1", BIAS_GND_X, track_y - 1.0, BIAS_GND_Y + 2.0, GND_WIDTH, "gnd_bias")
    canvas.via(BIAS_GND_X, track_y, "Metal2", "TopMetal1", "gnd_bias", columns=6, rows=2)
    canvas.hwire("Metal2", track_y, BIAS_GND_X, edge_x + 0.5, 2.0, "gnd_bias")

    # the LO buffer's tie, and the core unless its ground leaves beside rf
    canvas.vwire("TopMetal1", GND_X, -54.0, BIAS_GND_Y, GND_WIDTH, "gnd_core_lo")
    if floorplan == "top_edge":
        canvas.via(GND_X, CORE_GND_Y, "Metal3", "TopMetal1", "gnd_core", columns=6, rows=4)
    tie_x, tie_y = lo.at(0.0, -1.7)
    canvas.hwire("TopMetal1", tie_y, tie_x - 1.0, GND_X, 2.0, "gnd_lo_buffer")
    canvas.via(tie_x, tie_y, "Metal1", "TopMetal1", "gnd_lo_buffer", columns=2, rows=1)
    if floorplan == "beside_rf":
        draw_gnd_beside_rf(canvas, pins)


def draw_gnd_beside_rf(canvas, pins):
    """gnd pins on the rf edge, one each side of rf, and the core's ground up to them.

    The core's ground track joins the other blocks' straps only through the TopMetal1 bar above it,
    so the other blocks' returns never run along the track, which is rated for the core's alone.
    """
    canvas.via(TRACK_END_X, CORE_GND_Y, "Metal3", "TopMetal1", "gnd_core", columns=6, rows=4)

    # across the core to the foot of the top strap
    canvas.hwire("TopMetal1", CORE_GND_Y, GND_X - GND_WIDTH / 2, TRACK_END_X, GND_WIDTH, "gnd_across_core")

    # below rf, straight out along the track's row; above rf, up across it and out
    half = GND_RF_WIDTH / 2
    canvas.hwire("TopMetal1", CORE_GND_Y, TRACK_END_X - half, RIGHT, GND_RF_WIDTH, "gnd_beside_rf")
    canvas.vwire("TopMetal1", TRACK_END_X, CORE_GND_Y, GND_ABOVE_RF_Y + half, GND_RF_WIDTH, "gnd_beside_rf")
    canvas.hwire("TopMetal1", GND_ABOVE_RF_Y, TRACK_END_X - half, RIGHT, GND_RF_WIDTH, "gnd_beside_rf")
    for y in (GND_ABOVE_RF_Y, CORE_GND_Y):
        pins.append(("TopMetal1", "gnd", RIGHT - 2.0, y - half, RIGHT, y + half))


def draw_en(canvas, bias, pins):
    """en from the bias's switches straight out to the left edge."""
    x, y = bias.at(-8.0, 60.2)
    canvas.hwire("Metal2", y, LEFT, x + 0.5, 0.6, "signal")
    pins.append(("Metal2", "en", LEFT, y - 0.3, LEFT + 1.0, y + 0.3))


def draw_rf(canvas, pins):
    """rf from the coupling capacitor's lead out to the right edge on Metal5."""
    canvas.via(-10.0, RF_Y, "Metal4", "Metal5", "signal")
    canvas.hwire("Metal5", RF_Y, -10.0, RIGHT, 2.0, "signal")
    pins.append(("Metal5", "rf", RIGHT - 1.0, RF_Y - 1.0, RIGHT, RF_Y + 1.0))


def draw(floorplan):
    """The macro with one ground floorplan, and its pins."""
    canvas = Canvas("diamble", currents.table("macro"))
    pins = []
    try:
        core, lo, if_buffer, bias = place(canvas)
        top = if_buffer.bbox.top
        draw_lo(canvas, lo, pins)
        draw_if(canvas, if_buffer, pins)
        draw_bias_outputs(canvas, lo, bias)
        draw_iref(canvas, bias, pins, top)
        draw_en(canvas, bias, pins)
        draw_vcc(canvas, lo, if_buffer, bias, pins, top)
        draw_gnd(canvas, lo, if_buffer, bias, pins, top, floorplan)
        draw_rf(canvas, pins)
    except DensityError as error:
        raise SystemExit(f"layout: {error}") from None
    return canvas, pins


def supply_network(canvas, pins):
    box = canvas.top.dbbox()
    try:
        return straps.network(canvas.wires, canvas.stacks, pins, BLOCKS, (box.left, box.bottom, box.right, box.top))
    except straps.StrapError as error:
        raise SystemExit(f"layout: supply straps: {error}") from None


def main():
    # `diamble.py --straps FILE` writes the package bench's strap include to FILE and no GDS
    arguments = sys.argv[1:]
    include = None
    if arguments[:1] == ["--straps"]:
        if len(arguments) != 2:
            raise SystemExit("usage: diamble.py [GDS] | --straps INCLUDE")
        include = arguments[1]

    drawn = {}
    networks = {}
    for floorplan in FLOORPLANS:
        drawn[floorplan] = draw(floorplan)
        networks[floorplan] = supply_network(*drawn[floorplan])

    # report each block's strap lengths in both floorplans
    for floorplan, rails in networks.items():
        for line in straps.report(floorplan, rails):
            print(f"straps: {line}")
    if include is not None:
        with open(include, "w") as out:
            out.write(straps.include(networks, "layout/diamble.py"))
        print(f"straps: wrote {include}")
        return

    canvas, pins = drawn[DRAWN]
    for pin in pins:
        canvas.pin(*pin)
    canvas.finish((), OUT)


if __name__ == "__main__":
    main()
