# Diamble IF buffer layout

import currents
from draw import ROOT, Canvas, DensityError, bottom_tab, fit, stub, tie, top_tab

OUT = ROOT / "build/gds/if_buffer.gds"

# Rows, bottom up
INPUT_ROW = 2.5        # ifc_p and ifc_n enter here
GND_TRACK = 7.0
FOLLOWER_ROW = 8.0
EMITTER_TRACK = 8.0
COLLECTOR_TRACK = 13.0
VCC_RAIL = 15.0
CAP_BOTTOM = 17.0
SINK_END = 1.0

# Left-side columns, mirrored about x = 0 on the right
FOLLOWER_X = -24.0     # origin of the follower
FEED_X = -13.0         # left edges of the 2 um wide feed, resistor halves and tie
LOAD_X = -37.0
FOLD_X = -40.5
TIE_X = -31.0
BASE_X = -24.0
OUTPUT_X = -15.5
TAB_X = -28.0
TRACK = 1.0

# Devices and nets of each side
SIDES = (
    {"sign": -1, "follower": "xqp", "load": "xrcp", "feed": "xrsp", "collector": "cp", "branch": "follower_p",
     "feed_branch": "feed_p", "input": "ifc_p", "output": "if_p", "sink": "sink_p"},
    {"sign": 1, "follower": "xqn", "load": "xrcn", "feed": "xrsn", "collector": "cn", "branch": "follower_n",
     "feed_branch": "feed_n", "input": "ifc_n", "output": "if_n", "sink": "sink_n"},
)


def mirror(x, side):
    return x if side["sign"] < 0 else -x


def column(left, side, width=2.0):
    """Left edge of a column `width` um wide on this side."""
    return left if side["sign"] < 0 else -left - width


def draw_side(canvas, side):
    """Draw one follower with its collector resistor and sink feed; return its labels and vcc riser."""
    follower = canvas.place(side["follower"], "npn13G2", {"Nx": 4}, mirror(FOLLOWER_X, side), FOLLOWER_ROW,
                            flip_x=side["sign"] > 0)
    feed = canvas.place(side["feed"], "rppd", {"w": "2u", "l": "1.5u"}, column(FEED_X, side), EMITTER_TRACK - 1.78)

    # Fold each collector resistor into two 53.95 um halves in series beside the capacitor, so that the
    # block is no taller than the capacitor. LVS adds the lengths of resistors in series, and the
    # second pair of contact heads adds 4.5 ohm (1.2%) to the 378 ohm.
    halves = {"w": "2u", "l": "53.95u"}
    load = canvas.place(side["load"], "rsil", halves, column(LOAD_X, side), COLLECTOR_TRACK + 0.2)
    fold = canvas.place(side["load"] + "_fold", "rsil", halves, column(FOLD_X, side), COLLECTOR_TRACK + 0.2)
    branch, feed_branch = side["branch"], side["feed_branch"]

    # collector up to the collector track
    bar = follower.collector()
    collector_x = bar.center().x
    stub(canvas, bar, collector_x, COLLECTOR_TRACK, branch, width=1.5)

    # collector track over to the resistor's lower pin
    pin = load.end(0)
    canvas.via(pin.center().x, pin.center().y, "Metal1", "Metal2", branch, columns=fit(pin.width(), most=None))
    reach = collector_x - 0.75 * side["sign"]
    canvas.hwire("Metal2", COLLECTOR_TRACK, min(pin.left, reach), max(pin.right, reach), TRACK, branch)

    # emitter along to the feed's upper pin
    upper, lower = feed.end(1), feed.end(0)
    emitter_x = follower.emitter().center().x
    canvas.via(upper.center().x, upper.center().y, "Metal1", "Metal2", feed_branch,
               columns=fit(upper.width(), most=None))
    canvas.hwire("Metal2", EMITTER_TRACK, min(emitter_x, upper.left), max(emitter_x, upper.right), TRACK, feed_branch)

    # feed's lower pin down to the sink
    # Span the thin pin with vias under a Metal2 bar, so that no outer via feeds the stub
    # through the row's thin Metal2.
    stub(canvas, lower, lower.center().x, SINK_END, feed_branch, width=1.5, spread=True)

    # base down to the input
    base = follower.base()
    base_x = mirror(BASE_X, side)
    canvas.vwire("Metal1", base_x, INPUT_ROW, base.top, 0.5, "base")
    canvas.via(base_x, INPUT_ROW, "Metal1", "Metal3", "base")
    canvas.vwire("Metal3", base_x, SINK_END, INPUT_ROW, TRACK, "base")

    # join the upper pins of the two halves
    upper_pins = [load.end(1), fold.end(1)]
    for pin in upper_pins:
        canvas.via(pin.center().x, pin.center().y, "Metal1", "Metal2", branch, columns=fit(pin.width(), most=None))
    joint = upper_pins[0].center().y
    canvas.hwire("Metal2", joint, min(pin.left for pin in upper_pins), max(pin.right for pin in upper_pins), TRACK,
                 branch)

    # outer half's lower pin up to the vcc rail
    pin = fold.end(0)
    riser = pin.center().x
    canvas.via(riser, pin.center().y, "Metal1", "Metal3", branch, columns=fit(pin.width(), most=None))
    canvas.vwire("Metal3", riser, pin.center().y, VCC_RAIL, 1.5, branch)

    # substrate tie outside the follower
    tie_x = column(TIE_X, side)
    tie(canvas, f"xtie_{side['collector']}", tie_x, GND_TRACK - 3.0, 2, 6)
    canvas.via(tie_x + 1.0, GND_TRACK, "Metal1", "Metal4", "signal")

    return {
        "riser": riser,
        "labels": (
            ("Metal3", side["input"], base_x, INPUT_ROW),
            ("Metal2", side["output"], mirror(OUTPUT_X, side), EMITTER_TRACK),
            ("Metal2", side["sink"], lower.center().x, SINK_END + 1.0),
            ("Metal2", side["collector"], mirror(-32.0, side), COLLECTOR_TRACK),
        ),
    }


def draw_cap(canvas):
    """Centre the collector bypass on the axis, its top plate on cp and bottom plate on cn."""
    size = 63.2
    cap = canvas.place("xcbc", "cmim", {"w": f"{size}u", "l": f"{size}u"}, -size / 2, CAP_BOTTOM)
    top_tab(canvas, cap, TAB_X, COLLECTOR_TRACK, bottom="Metal2")
    bottom_tab(canvas, cap, -TAB_X, COLLECTOR_TRACK, bottom="Metal2")
    return cap


def draw_rails(canvas, risers):
    # vcc rail between the outer halves, below the capacitor
    canvas.hwire("Metal3", VCC_RAIL, min(risers) - 0.75, max(risers) + 0.75, 1.5, "vcc")

    # centre tie and the ground track joining the three ties
    tie(canvas, "xtie_c", -1.0, GND_TRACK - 3.0, 2, 6)
    canvas.via(0.0, GND_TRACK, "Metal1", "Metal4", "signal")
    canvas.hwire("Metal4", GND_TRACK, TIE_X + 1.0, -TIE_X - 1.0, TRACK, "signal")
    return (("Metal3", "vcc", 0.0, VCC_RAIL), ("Metal4", "gnd", 0.0, GND_TRACK))


def main():
    canvas = Canvas("if_buffer", currents.table("if_buffer"))
    try:
        sides = [draw_side(canvas, side) for side in SIDES]
        draw_cap(canvas)
        labels = draw_rails(canvas, [side["riser"] for side in sides])
    except DensityError as error:
        raise SystemExit(f"layout: {error}") from None
    for side in sides:
        labels += side["labels"]
    canvas.finish(labels, OUT)

if __name__ == "__main__":
    main()
