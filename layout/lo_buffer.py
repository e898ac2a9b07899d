# Diamble LO buffer layout

import currents
from draw import ROOT, Canvas, DensityError, centre, fit, land, tie

OUT = ROOT / "build/gds/lo_buffer.gds"

# Rows, bottom up
TIE_ROW = -2.2
TERMINATION_ROW = 0.0
PAIR_ROW = 14.6
LOAD_ROW = 19.3
STRING_ROW = 23.3

# Columns, mirrored about the axis
PAIR_X = 4.0
LO_X = 3.3
EDGE = 7.35

# The rotated rppd has its pins 0.28 um right and 1.93 um left of its origin.
PIN_RIGHT = 0.28
PIN_LEFT = 1.93

# rsil pin centre below the PCell's origin
RSIL_PIN = 0.2

# Tracks
OUTPUT_TRACK = 17.4
VCC_RAIL = 127.1


def land_row(canvas, pin, carries, top="Metal2", across=0.6):
    """Vias along a whole resistor pin under a bar of the top metal."""
    x, y = centre(pin)
    if pin.height() > pin.width():
        canvas.via(x, y, "Metal1", top, carries, columns=1, rows=fit(pin.height(), most=None))
        canvas.box(top, x - across / 2, pin.bottom, x + across / 2, pin.top, carries, width=across)
    else:
        canvas.via(x, y, "Metal1", top, carries, columns=fit(pin.width(), most=None), rows=1)
        canvas.box(top, pin.left, y - across / 2, pin.right, y + across / 2, carries, width=across)
    return x, y


def draw_pair(canvas):
    place = canvas.place

    # termination, its centre tap toward the axis
    # Both halves are turned the same way, so the centre tap is the left half's first pin
    # and the right half's second.
    rt_p = place("xrt_p", "rppd", {"w": "10u", "l": "1.65u"}, -LO_X + PIN_LEFT, TERMINATION_ROW, rotate=True)
    rt_n = place("xrt_n", "rppd", {"w": "10u", "l": "1.65u"}, LO_X - PIN_RIGHT, TERMINATION_ROW, rotate=True)
    taps = {"p": rt_p.end(0), "n": rt_n.end(1)}
    inputs = {"p": rt_p.end(1), "n": rt_n.end(0)}

    pair = {
        "xq1": place("xq1", "npn13G2", {"Nx": 1}, -PAIR_X, PAIR_ROW),
        "xq2": place("xq2", "npn13G2", {"Nx": 1}, PAIR_X, PAIR_ROW, flip_x=True),
    }
    loads = {
        "xrb_n": place("xrb_n", "rppd", {"w": "2u", "l": "2.2u"}, -PAIR_X - 1.0, LOAD_ROW),
        "xrb_p": place("xrb_p", "rppd", {"w": "2u", "l": "2.2u"}, PAIR_X + 1.0, LOAD_ROW, flip_x=True),
    }

    # join the centre tap across the axis
    for pin in taps.values():
        land_row(canvas, pin, "base")
    canvas.box("Metal2", taps["p"].left, taps["p"].bottom, taps["n"].right, taps["n"].top, "shift")

    # bring lo_p and lo_n up from the lower edge along the termination's outer pins
    for pin in inputs.values():
        x, _ = land_row(canvas, pin, "base")
        canvas.vwire("Metal2", x, TIE_ROW, pin.bottom, 0.6, "base")

    # feed each base from its termination pin in Metal1
    for name, side in (("xq1", "p"), ("xq2", "n")):
        pin, base = inputs[side], pair[name].base()
        canvas.box("Metal1", pin.left, pin.top - 0.5, pin.right, base.center().y, "base")

    # join the emitters into the tail, which leaves at both edges
    canvas.hwire("Metal2", PAIR_ROW, -PAIR_X, PAIR_X, 1.0, "half")
    for side in (-1, 1):
        canvas.hwire("Metal2", PAIR_ROW, side * PAIR_X, side * EDGE, 1.0, "tail")

    # collectors up to the loads, outputs out to the edges
    for name, side, rb in (("xq1", -1, "xrb_n"), ("xq2", 1, "xrb_p")):
        collector = pair[name].collector()
        lower = loads[rb].end(0)
        x = side * PAIR_X
        land(canvas, collector, x, "load", lower.center().y, 1.0)
        land_row(canvas, lower, "load")
        canvas.vwire("Metal2", x, collector.center().y, lower.center().y, 1.0, "load")
        canvas.via(x, OUTPUT_TRACK, "Metal2", "Metal3", "base", columns=2, rows=2)
        canvas.hwire("Metal3", OUTPUT_TRACK, x, side * EDGE, 1.0, "base")
    return taps, loads


def draw_string(canvas, taps, loads):
    place = canvas.place
    top_y = loads["xrb_n"].end(1).center().y
    rsil = place("xrd", "rsil", {"w": "2u", "l": "103.6u"}, -1.0, top_y + RSIL_PIN)
    rx = place("xrx", "rppd", {"w": "1u", "l": "12.5u"}, -PAIR_X - 0.5, STRING_ROW)
    ry = place("xry", "rppd", {"w": "1u", "l": "32.6u"}, PAIR_X - 0.5, STRING_ROW)

    # top: the rsil's lower end, both loads and xrx
    land_row(canvas, rsil.end(0), "rsil", across=1.0)
    for name in ("xrb_n", "xrb_p"):
        land_row(canvas, loads[name].end(1), "load")
    canvas.hwire("Metal2", top_y, -PAIR_X, PAIR_X, 1.0, "rsil")
    x, y = land_row(canvas, rx.end(0), "shift")
    canvas.vwire("Metal2", x, top_y, y, 0.6, "shift")

    # tail: up the axis in Metal3 to xry's lower end
    x, y = centre(ry.end(0))
    canvas.via(0.0, PAIR_ROW, "Metal2", "Metal3", "shift", columns=2, rows=2)
    canvas.vwire("Metal3", 0.0, PAIR_ROW, y, 0.6, "shift")
    canvas.hwire("Metal3", y, -0.3, x, 0.6, "shift")
    canvas.via(x, y, "Metal1", "Metal3", "shift", columns=2, rows=1)

    # bias: up the axis in Metal4 from the centre tap to the upper ends of xrx and xry
    tap_y = taps["p"].center().y
    upper = [centre(rx.end(1)), centre(ry.end(1))]
    canvas.via(0.0, tap_y, "Metal2", "Metal4", "shift", columns=2, rows=2)
    canvas.vwire("Metal4", 0.0, tap_y, max(y for _, y in upper), 1.0, "shift")
    for x, y in upper:
        canvas.via(x, y, "Metal1", "Metal4", "shift", columns=2, rows=1)
        canvas.hwire("Metal4", y, x, 0.0, 1.0, "shift")

    # vcc: the rsil's upper end to the rail
    x, y = land_row(canvas, rsil.end(1), "rsil", across=1.0)
    canvas.vwire("Metal2", x, y, VCC_RAIL, 1.0, "rsil")
    canvas.via(x, VCC_RAIL, "Metal2", "Metal3", "rsil", columns=2, rows=2)
    canvas.hwire("Metal3", VCC_RAIL, -EDGE, EDGE, 1.5, "rsil")
    return top_y, tap_y


# Ports, labelled on metal in the top cell
PORTS = (
    ("Metal2", "lo_p", -LO_X, TIE_ROW + 0.5),
    ("Metal2", "lo_n", LO_X, TIE_ROW + 0.5),
    ("Metal3", "lb_p", EDGE - 1.0, OUTPUT_TRACK),
    ("Metal3", "lb_n", -EDGE + 1.0, OUTPUT_TRACK),
    ("Metal2", "tail", EDGE - 1.0, PAIR_ROW),
    ("Metal2", "tail", -EDGE + 1.0, PAIR_ROW),
    ("Metal3", "vcc", 0.0, VCC_RAIL),
    ("Metal1", "gnd", 0.0, TIE_ROW + 0.5),
)


def main():
    canvas = Canvas("lo_buffer", currents.table("lo_buffer"))
    try:
        taps, loads = draw_pair(canvas)
        top_y, tap_y = draw_string(canvas, taps, loads)
        tie(canvas, "xtie", -EDGE + 0.5, TIE_ROW, 2 * EDGE - 1.0, 1)
    except DensityError as error:
        raise SystemExit(f"layout: {error}") from None

    # inner nets with their schematic names
    nets = (("Metal2", "top", 0.0, top_y), ("Metal4", "bias", 0.0, tap_y))
    canvas.finish(PORTS + nets, OUT)

if __name__ == "__main__":
    main()
