# Diamble core layout

import currents
from draw import (ROOT, Canvas, DensityError, bottom_tab, bottom_to_grid, cap, land, npn_stubs, pin_via,
                  resistor, stub, tie, top_tab)

OUT = ROOT / "build/gds/core.gds"

# Quad and loads

# collector and base net of each switch; Q1 and Q4 on one diagonal, Q2 and Q3 on the other
QUAD = {
    "xq1": {"place": (-10.925, 6.0, False, False), "collector": "ifc_p", "base": "lb_p", "emitter": "tc_p"},
    "xq2": {"place": (10.925, 6.0, True, False), "collector": "ifc_n", "base": "lb_n", "emitter": "tc_p"},
    "xq3": {"place": (-10.925, -6.0, False, True), "collector": "ifc_n", "base": "lb_p", "emitter": "tc_n"},
    "xq4": {"place": (10.925, -6.0, True, True), "collector": "ifc_p", "base": "lb_n", "emitter": "tc_n"},
}

# collector tracks above and below the quad, Metal3
IF_TRACKS = {("top", "ifc_p"): 12.0, ("top", "ifc_n"): 14.5, ("bottom", "ifc_p"): -12.0, ("bottom", "ifc_n"): -14.5}
IF_RISERS = {"ifc_p": -17.0, "ifc_n": 17.0}
LO_TRACKS = {"lb_p": 1.25, "lb_n": -1.25}
LO_REACH = 13.0
TRACK = 1.5


def draw_quad(canvas):
    switches = {}
    for name, spec in QUAD.items():
        x, y, flip_x, flip_y = spec["place"]
        switches[name] = canvas.place(name, "npn13G2", {"Nx": 2}, x, y, flip_x=flip_x, flip_y=flip_y)

    # join emitters of each row, tc_p from the CB and tc_n from the CE
    for row, carries in ((6.0, "cb"), (-6.0, "ce")):
        canvas.hwire("Metal2", row, -9.0, 9.0, 1.5, carries)

    # drop tc_p and tc_n in mirror-image risers
    canvas.via(-1.5, 6.0, "Metal2", "Metal4", "cb", columns=3, rows=3)
    canvas.via(1.5, -6.0, "Metal2", "Metal4", "ce", columns=3, rows=3)

    # drop each base onto its LO track between the rows
    for name, device in switches.items():
        bar = device.base()
        inner = bar.center().y > 0
        x = (bar.right - 0.5 if bar.center().x < 0 else bar.left + 0.5) if inner else \
            (bar.left + 0.5 if bar.center().x < 0 else bar.right - 0.5)
        y = LO_TRACKS[QUAD[name]["base"]]
        canvas.vwire("Metal1", x, min(y, bar.center().y), max(y, bar.center().y), 0.5, "base")
        canvas.via(x, y, "Metal1", "Metal3", "base")
    for net, y in LO_TRACKS.items():
        canvas.hwire("Metal3", y, -LO_REACH, LO_REACH, 1.0, "base")

    # cross-couple collectors over equal-length straps
    for name, device in switches.items():
        net = QUAD[name]["collector"]
        bar = device.collector()
        side = "top" if bar.center().y > 0 else "bottom"
        x = bar.center().x
        stub(canvas, bar, x, IF_TRACKS[side, net], "quad", width=1.5)
        canvas.via(x, IF_TRACKS[side, net], "Metal2", "Metal3", "quad", columns=4, rows=2)

    # the upper tracks reach the loads and carry both collectors of a side
    canvas.hwire("Metal3", IF_TRACKS["top", "ifc_p"], -17.75, -1.25, TRACK, "load")
    canvas.hwire("Metal3", IF_TRACKS["top", "ifc_n"], 1.25, 17.75, TRACK, "load")
    canvas.hwire("Metal3", IF_TRACKS["bottom", "ifc_p"], -17.75, 10.75, TRACK, "quad")
    canvas.hwire("Metal3", IF_TRACKS["bottom", "ifc_n"], -10.75, 17.75, TRACK, "quad")
    for net, x in IF_RISERS.items():
        ys = [IF_TRACKS[side, net] for side in ("top", "bottom")]
        canvas.vwire("Metal4", x, min(ys) - 0.75, 31.0, TRACK, "quad")
        for y in ys:
            canvas.via(x, y, "Metal3", "Metal4", "quad")

    # tie the substrate between the rows
    canvas.place("xtie_q", "ptap1", {"w": "10u", "l": "1u"}, -5.0, -0.5)
    canvas.via(4.2, 0.0, "Metal1", "Metal4", "signal", columns=2, rows=1)
    canvas.vwire("Metal4", 4.2, GND_TRACK, 0.0, 1.5, "signal")
    canvas.via(4.2, GND_TRACK, "Metal3", "Metal4", "signal")
    return switches


def draw_loads(canvas):
    loads = {}
    for name, x in (("xrl_p", -8.0), ("xrl_n", 5.0), ("xrd_l", -14.0), ("xrd_r", 11.0)):
        loads[name] = canvas.place(name, "rsil", {"w": "3u", "l": "114u"}, x, 20.0)

    # tie the loads to their collector tracks
    # The vias span each thin rsil pin under a Metal2 bar, because a shorter row leaves its outer
    # vias to feed the stub through the row's 0.2 um Metal2.
    for name, net in (("xrl_p", "ifc_p"), ("xrl_n", "ifc_n")):
        pin = loads[name].end(0)
        x = pin.center().x
        stub(canvas, pin, x, IF_TRACKS["top", net], "load", width=1.5, spread=True)
        canvas.via(x, IF_TRACKS["top", net], "Metal2", "Metal3", "load", columns=4, rows=2)

    # short the dummies along their length
    for name in ("xrd_l", "xrd_r"):
        bottom, top = loads[name].end(0), loads[name].end(1)
        x = bottom.center().x
        canvas.via(x, bottom.center().y, "Metal1", "Metal2", "signal", columns=3, rows=1)
        canvas.via(x, top.center().y, "Metal1", "Metal2", "signal", columns=3, rows=1)
        canvas.vwire("Metal2", x, bottom.center().y, VCC_RAIL, 1.0, "signal")

    # tie the upper ends to the vcc rail
    for name in ("xrl_p", "xrl_n"):
        pin = loads[name].end(1)
        stub(canvas, pin, pin.center().x, VCC_RAIL, "load", width=1.5, spread=True)
    for name in loads:
        carries = "load" if name.startswith("xrl") else "signal"
        canvas.via(loads[name].end(1).center().x, VCC_RAIL, "Metal2", "Metal3", carries, columns=3, rows=3)
    canvas.hwire("Metal3", VCC_RAIL, -50.0, 91.0, 3.0, "vcc")

    # IF capacitors beside the loads
    across = canvas.place("xcif", "cmim", {"w": "8.2u", "l": "8.2u"}, -4.1, 21.0)
    top = across.top_plate()
    canvas.box("TopMetal1", -3.0, 16.5, -1.0, top.bottom + 1.0, "signal")
    canvas.via(-2.0, 16.5, "Metal3", "TopMetal1", "signal", columns=2, rows=2)
    canvas.vwire("Metal3", -2.0, IF_TRACKS["top", "ifc_p"], 16.5, TRACK, "signal")
    bottom = across.bottom_plate()
    canvas.box("Metal5", 1.0, 16.5, 3.0, bottom.bottom + 1.0, "signal")
    canvas.via(2.0, 16.5, "Metal3", "Metal5", "signal", columns=2, rows=2)
    canvas.vwire("Metal3", 2.0, IF_TRACKS["top", "ifc_n"], 16.5, TRACK, "signal")

    for name, x, net in (("xccm_p", -44.0, "ifc_p"), ("xccm_n", 20.9, "ifc_n")):
        shunt = canvas.place(name, "cmim", {"w": "23.1u", "l": "23.1u"}, x, 20.0)
        riser = IF_RISERS[net]
        top, bottom = shunt.top_plate(), shunt.bottom_plate()
        inner = top.right - 1.0 if riser > x else top.left + 1.0
        canvas.box("TopMetal1", inner, 29.0, riser, 31.0, "signal")
        canvas.via(riser, 30.0, "Metal4", "TopMetal1", "signal", columns=2, rows=2)
        outer = bottom.left if riser > x else bottom.right
        post = outer - 3.0 if riser > x else VCC_POST
        canvas.box("Metal5", outer, 29.0, post, 31.0, "signal")
        canvas.via(post, 30.0, "Metal4", "Metal5", "signal", columns=2, rows=2)

        # the right post also feeds the bleed
        carries = "bleed" if post == VCC_POST else "signal"
        canvas.vwire("Metal4", post, 30.0, VCC_RAIL, TRACK, carries)
        canvas.via(post, VCC_RAIL, "Metal3", "Metal4", carries, columns=3, rows=3)
    return loads


VCC_RAIL = 138.0
VCC_POST = 47.6


# Transconductor

ROW = -26.0            # transistor row
COLLECTOR_TRACK = -19.0
BASE_TRACK = -31.5
GND_TRACK = -52.0
GND_WIDTH = 3.0
CAP_ROW_A = -70.0      # top edge of the first capacitor row
CAP_ROW_B = -150.0
GAP_A = -147.0         # wiring between the capacitor rows
GND_COLUMN = -99.0
IB_CE_TOP = 133.5
DECOUPLING_GROUND = 58.0


def draw_transconductor(canvas):
    place = canvas.place

    # transistor row
    qcbr = place("xqcbr", "npn13G2", {"Nx": 1}, -20.0, ROW)
    qcb = place("xqcb", "npn13G2", {"Nx": 2}, -7.925, ROW)
    qce1 = place("xqce1", "npn13G2", {"Nx": 4}, 6.225, ROW)
    qce2 = place("xqce2", "npn13G2", {"Nx": 4}, 20.225, ROW)
    qcer = place("xqcer", "npn13G2", {"Nx": 1}, 36.0, ROW)

    # resistor row
    rs = place("xrs", "rppd", {"w": "8u", "l": "0.78u"}, -11.0, -36.0)
    re1 = place("xre1", "rppd", {"w": "2u", "l": "2.31u"}, -11.0, -40.5)
    re2 = place("xre2", "rppd", {"w": "2u", "l": "2.31u"}, -5.0, -40.5)
    rcbr = resistor(canvas, "xrcbr", 1, 14.92, -20.5, y_top=-34.9)
    rcbf = place("xrcbf", "rppd", {"w": "1u", "l": "3.8u"}, -14.5, -28.0)
    rd1 = place("xrd1", "rppd", {"w": "6u", "l": "0.65u"}, 6.0, -36.0)
    rd2 = place("xrd2", "rppd", {"w": "6u", "l": "0.65u"}, 20.0, -36.0)
    rds = place("xrds", "rppd", {"w": "10u", "l": "8.27u"}, 11.0, -46.5)
    rcer = resistor(canvas, "xrcer", 1, 7.18, 35.5, y_top=-34.9)
    rcef = place("xrcef", "rppd", {"w": "1u", "l": "30.7u"}, 30.4, -55.0)
    rcex = resistor(canvas, "xrcex", 0.5, 122.8, 110.25, y_bottom=8.0)

    # capacitor rows
    ccb = cap(canvas, "xccb", 51.6, -95.0, CAP_ROW_A)
    cc = cap(canvas, "xcc", 73, -37.0, CAP_ROW_A)
    cds1 = cap(canvas, "xcds1", 66.4, 42.0, CAP_ROW_A)
    cds2 = cap(canvas, "xcds2", 66.4, -95.0, CAP_ROW_B)
    cds3 = cap(canvas, "xcds3", 66.4, -22.0, CAP_ROW_B)

    # CE replica filter, beside the loads where its slow nodes can run long
    ccx = cap(canvas, "xccx", 49, 55.0, 131.0)
    cdec = cap(canvas, "xcdec", 36.5, 55.0, 76.5)

    # collectors
    npn_stubs(canvas, qcb, "cb", collector_to=COLLECTOR_TRACK, base_at=-5.4, base_to=BASE_TRACK,
              emitter_at=-8.0, emitter_to=rs.end(1).center().y)
    for device, x in ((qce1, 9.0), (qce2, 23.0)):
        npn_stubs(canvas, device, "ce_cell", collector_to=COLLECTOR_TRACK, base_at=x + 3.4, base_to=BASE_TRACK,
                  emitter_at=x, emitter_to=rd1.end(1).center().y)
    npn_stubs(canvas, qcbr, "cb_replica", collector_to=COLLECTOR_TRACK, emitter_at=-20.0,
              emitter_to=rcbr.end(1).center().y, width=0.8)
    npn_stubs(canvas, qcer, "ce_replica", collector_to=COLLECTOR_TRACK, base_at=36.7, base_to=BASE_TRACK,
              emitter_at=35.6, emitter_to=rcer.end(1).center().y, width=0.8)

    # land the emitter stubs on their resistors
    # The CB's vias span R_S under a Metal2 bar, because its 0.3 um pin cannot carry the CB current
    # along to a short row.
    landings = (
        (rs.end(1), -8.0, "cb", 1.5, True),
        (rd1.end(1), 9.0, "ce_cell", 1.5, False),
        (rd2.end(1), 23.0, "ce_cell", 1.5, False),
        (rcbr.end(1), -20.0, "cb_replica", 0.8, False),
        (rcer.end(1), 35.6, "ce_replica", 0.8, False),
    )
    for pin, x, carries, width, spread in landings:
        land(canvas, pin, x, carries, ROW, width, spread=spread)

    # tie the CB replica as a diode
    base, collector = qcbr.base(), qcbr.collector()
    canvas.box("Metal1", base.left - 0.6, base.bottom, base.left, base.top, "base")
    canvas.box("Metal1", base.left - 0.6, collector.bottom, collector.left, collector.top, "base")
    canvas.box("Metal1", base.left - 0.6, base.bottom, base.left - 0.2, collector.top, "base")

    # collector tracks
    canvas.hwire("Metal3", COLLECTOR_TRACK, -20.75, -13.25, TRACK, "cb_replica")    # ib_cb
    canvas.hwire("Metal3", COLLECTOR_TRACK, -7.75, -0.5, TRACK, "cb")               # tc_p
    canvas.hwire("Metal3", COLLECTOR_TRACK, 0.5, 23.75, TRACK, "ce")                # tc_n
    canvas.hwire("Metal3", COLLECTOR_TRACK, 30.15, 113.75, TRACK, "ce_replica")     # ib_ce
    canvas.vwire("Metal4", -1.5, COLLECTOR_TRACK, 6.0, 2.0, "cb")
    canvas.vwire("Metal4", 1.5, COLLECTOR_TRACK, -6.0, 2.0, "ce")
    canvas.via(-1.5, COLLECTOR_TRACK, "Metal3", "Metal4", "cb", columns=3, rows=3)
    canvas.via(1.5, COLLECTOR_TRACK, "Metal3", "Metal4", "ce", columns=3, rows=3)

    # base tracks
    canvas.hwire("Metal3", BASE_TRACK, -46.75, -4.65, TRACK, "base")          # cb_b
    canvas.hwire("Metal3", BASE_TRACK, 11.75, 31.65, TRACK, "base")           # ce_b
    canvas.hwire("Metal3", BASE_TRACK, 35.95, 107.75, TRACK, "base")          # cer_b

    # base feeds from ib_cb and ib_ce down to cb_b and ce_b
    for feed in (rcbf, rcef):
        for pin, track in ((feed.end(1), COLLECTOR_TRACK), (feed.end(0), BASE_TRACK)):
            x = pin.center().x
            stub(canvas, pin, x, track, "base", width=0.8)
            canvas.via(x, track, "Metal2", "Metal3", "base")

    # rf node joins R_S and both R_E
    # R_S feeds the joint along its whole width, so across its height it carries one R_E unit's share at most.
    canvas.box("Metal1", -10.98, re1.end(1).bottom, -3.02, rs.end(0).top, "re_unit")

    # ce_s node joins both cells and the shared resistor
    # Each cell feeds the joint from one end, so across its height it carries one cell's share at most.
    canvas.box("Metal1", 6.02, rds.end(1).bottom, 28.6, rd1.end(0).top, "ce_cell")

    # grounded resistor ends
    # The vias span xrds under a Metal2 bar, because its 0.3 um pin cannot carry the CE current
    # along to a short row.
    for pin, carries in ((re1.end(0), "re_unit"), (re2.end(0), "re_unit"), (rcbr.end(0), "cb_replica"),
                         (rcer.end(0), "ce_replica")):
        x = pin.center().x
        stub(canvas, pin, x, GND_TRACK, carries, width=1.0)
        canvas.via(x, GND_TRACK, "Metal2", "Metal3", carries, columns=2, rows=2)
    pin = rds.end(0)
    stub(canvas, pin, pin.center().x, GND_TRACK, "ce", width=1.5, spread=True)
    canvas.via(pin.center().x, GND_TRACK, "Metal2", "Metal3", "ce", columns=4, rows=2)
    canvas.hwire("Metal3", GND_TRACK, GND_COLUMN - 0.75, 41.75, GND_WIDTH, "gnd")

    # substrate ties beside the transistor row
    for name, x, riser in (("xtie_l", -27.0, "Metal4"), ("xtie_c", -1.0, "Metal3"), ("xtie_r", 40.0, "Metal4")):
        tie(canvas, name, x, ROW - 2.0, 2, 4)
        canvas.via(x + 1.0, ROW, "Metal1", riser, "signal", columns=2, rows=3)
        canvas.vwire(riser, x + 1.0, GND_TRACK, ROW, 1.5, "signal")
        if riser == "Metal4":
            canvas.via(x + 1.0, GND_TRACK, "Metal3", "Metal4", "signal")

    # rf to the coupling capacitor
    top_tab(canvas, cc, -10.0, CAP_ROW_A + 3.0)
    canvas.vwire("Metal4", -10.0, CAP_ROW_A + 3.0, -37.1, 1.5, "signal")
    canvas.via(-10.0, -37.1, "Metal1", "Metal4", "signal", columns=2, rows=2)

    # ce_b to the coupling capacitor
    bottom_tab(canvas, cc, 20.0, CAP_ROW_A + 3.0)
    canvas.vwire("Metal4", 20.0, CAP_ROW_A + 3.0, BASE_TRACK, 1.5, "signal")
    canvas.via(20.0, BASE_TRACK, "Metal3", "Metal4", "signal")

    # cb_b to its bypass
    top_tab(canvas, ccb, -46.0, CAP_ROW_A + 3.0)
    canvas.vwire("Metal4", -46.0, CAP_ROW_A + 3.0, BASE_TRACK, 1.5, "signal")
    canvas.via(-46.0, BASE_TRACK, "Metal3", "Metal4", "signal")

    # ce_s to its three bypass units
    canvas.via(28.0, -37.1, "Metal1", "Metal4", "signal", columns=2, rows=2)
    canvas.vwire("Metal4", 28.0, GAP_A, -37.1, 2.0, "signal")
    top_tab(canvas, cds1, 45.0, CAP_ROW_A + 3.0)
    canvas.hwire("Metal4", CAP_ROW_A + 3.0, 28.0, 45.0, 2.0, "signal")
    top_tab(canvas, cds2, -40.0, GAP_A)
    top_tab(canvas, cds3, 28.0, GAP_A)
    canvas.hwire("Metal4", GAP_A, -40.0, 28.0, 2.0, "signal")

    # ground grid under the bypass capacitors
    for y in (CAP_ROW_A - 30.0, CAP_ROW_B - 30.0):
        canvas.hwire("Metal3", y, GND_COLUMN - 0.75, 110.0, 2.0, "signal")
        canvas.via(GND_COLUMN, y, "Metal3", "Metal4", "signal")
    canvas.vwire("Metal4", GND_COLUMN, CAP_ROW_B - 31.0, GND_TRACK + 1.0, 1.5, "signal")
    canvas.via(GND_COLUMN, GND_TRACK, "Metal3", "Metal4", "signal")
    for device in (ccb, cds1):
        bottom_to_grid(canvas, device, CAP_ROW_A - 30.0)
    for device in (cds2, cds3):
        bottom_to_grid(canvas, device, CAP_ROW_B - 30.0)

    # cer_b up to the filter capacitor and the long feed
    canvas.vwire("Metal4", 107.0, BASE_TRACK, 79.0, 1.5, "base")
    canvas.via(107.0, BASE_TRACK, "Metal3", "Metal4", "base")
    bottom_tab(canvas, ccx, 100.0, 79.0)
    canvas.hwire("Metal4", 79.0, 100.0, 107.0, 1.5, "signal")
    lower = rcex.end(0)
    canvas.via(lower.center().x, lower.center().y, "Metal1", "Metal4", "base", columns=1, rows=2)
    canvas.hwire("Metal4", lower.center().y, 107.0, lower.center().x, 1.0, "base")

    # ib_ce up to the filter, the decoupling capacitor and the far end of the feed
    canvas.vwire("Metal4", 113.0, COLLECTOR_TRACK, IB_CE_TOP, 1.5, "base")
    canvas.via(113.0, COLLECTOR_TRACK, "Metal3", "Metal4", "base")
    upper = rcex.end(1)
    canvas.via(upper.center().x, upper.center().y, "Metal1", "Metal4", "base", columns=1, rows=2)
    canvas.hwire("Metal4", upper.center().y, upper.center().x, 113.0, 1.0, "base")
    top_tab(canvas, ccx, 60.0, IB_CE_TOP, bottom="Metal3")
    canvas.hwire("Metal3", IB_CE_TOP, 60.0, 113.0, TRACK, "signal")
    canvas.via(113.0, IB_CE_TOP, "Metal3", "Metal4", "signal")
    top_tab(canvas, cdec, 70.0, 79.0, bottom="Metal3")
    canvas.hwire("Metal3", 79.0, 70.0, 113.0, TRACK, "signal")
    canvas.via(113.0, 79.0, "Metal3", "Metal4", "signal")

    # ground the decoupling capacitor to the ring
    bottom_to_grid(canvas, cdec, DECOUPLING_GROUND)
    canvas.hwire("Metal3", DECOUPLING_GROUND, 55.0, 116.0, 2.0, "signal")
    return {"ccx": ccx}


# Bleed

BLEED_ROWS = (-11.0, -8.0, -5.0, -2.0)   # dummy, two units, dummy
BLEED_RIGHT = 55.25


def draw_bleed(canvas):
    units = []
    for index, y in enumerate(BLEED_ROWS):
        name = "xrdl" if index == 0 else "xrdr" if index == len(BLEED_ROWS) - 1 else f"xru{index}"
        units.append(canvas.place(name, "rppd", {"w": "0.5u", "l": "32.75u"}, BLEED_RIGHT, y, rotate=True))

    # tc_n ends of the units
    strap = 21.5
    for unit in units[1:-1]:
        pin = unit.end(1)
        canvas.box("Metal1", strap, pin.bottom, pin.right, pin.top, "bleed_unit")
    canvas.vwire("Metal1", strap, COLLECTOR_TRACK, units[-2].end(1).top, 0.5, "bleed")
    canvas.via(strap, COLLECTOR_TRACK, "Metal1", "Metal3", "bleed", columns=1, rows=2)

    # vcc ends of every unit, dummies shorted along their length
    rail = BLEED_RIGHT + 1.5
    for unit in units:
        pin = unit.end(0)
        carries = "bleed_unit" if unit in units[1:-1] else "signal"
        canvas.box("Metal1", pin.left, pin.bottom, rail, pin.top, carries)
    canvas.vwire("Metal1", rail, units[0].end(0).bottom, units[-1].end(0).top, 0.5, "bleed")
    for unit in (units[0], units[-1]):
        left, right = unit.end(1), unit.end(0)
        pin_via(canvas, left, "signal", columns=1)
        pin_via(canvas, right, "signal", columns=1)
        canvas.hwire("Metal2", left.center().y, left.center().x, right.center().x, 0.5, "signal")
    tap = units[-1].end(0).center().y
    canvas.via(rail, tap, "Metal1", "Metal4", "bleed", columns=1, rows=2)
    canvas.hwire("Metal4", tap, VCC_POST, rail, 1.5, "bleed")
    canvas.vwire("Metal4", VCC_POST, tap - 0.75, 30.0, TRACK, "bleed")
    return units


# Substrate ring

RING = 2.0
RING_GAP = 3.0


def draw_ring(canvas):
    """Tie the substrate around the core and join the ring to the ground lines that reach it."""
    box = canvas.top.dbbox()
    x0, y0 = box.left - RING_GAP - RING, box.bottom - RING_GAP - RING
    x1, y1 = box.right + RING_GAP + RING, box.top + RING_GAP + RING
    sides = (
        ("xring_l", x0, y0 + RING + 1.0, RING, y1 - y0 - 2 * RING - 2.0),
        ("xring_r", x1 - RING, y0 + RING + 1.0, RING, y1 - y0 - 2 * RING - 2.0),
        ("xring_b", x0 + RING + 1.0, y0, x1 - x0 - 2 * RING - 2.0, RING),
        ("xring_t", x0 + RING + 1.0, y1 - RING, x1 - x0 - 2 * RING - 2.0, RING),
    )
    for name, x, y, w, l in sides:
        canvas.place(name, "ptap1", {"w": f"{w:.2f}u", "l": f"{l:.2f}u"}, x, y)

    # join the corners in Metal1
    inset = 0.4
    for cx, cy, sx, sy in ((x0, y0, 1, 1), (x1, y0, -1, 1), (x0, y1, 1, -1), (x1, y1, -1, -1)):
        canvas.box("Metal1", cx + sx * inset, cy + sy * inset, cx + sx * (RING + 1.5), cy + sy * (RING - inset),
                   "signal")
        canvas.box("Metal1", cx + sx * inset, cy + sy * inset, cx + sx * (RING - inset), cy + sy * (RING + 1.5),
                   "signal")

    # run the ground lines out to both sides of the ring
    # The core's ground current leaves at the gnd label on the ground track, so the ring carries none.
    for y in (GND_TRACK, CAP_ROW_A - 30.0, CAP_ROW_B - 30.0):
        right = x1 - RING / 2 if y != GND_TRACK else GND_COLUMN
        canvas.hwire("Metal3", y, x0 + RING / 2, right, 2.0, "signal")
        canvas.via(x0 + RING / 2, y, "Metal1", "Metal3", "signal", columns=2, rows=2)
        if y != GND_TRACK:
            canvas.via(x1 - RING / 2, y, "Metal1", "Metal3", "signal", columns=2, rows=2)
    canvas.hwire("Metal3", DECOUPLING_GROUND, 110.0, x1 - RING / 2, 2.0, "signal")
    canvas.via(x1 - RING / 2, DECOUPLING_GROUND, "Metal1", "Metal3", "signal", columns=2, rows=2)


# Ports, labelled on metal in the top cell
PORTS = (
    ("Metal1", "rf", -7.0, -37.1),
    ("Metal2", "tc_p", 4.0, 6.0),
    ("Metal2", "tc_n", -4.0, -6.0),
    ("Metal3", "lb_p", -12.0, 1.25),
    ("Metal3", "lb_n", 12.0, -1.25),
    ("Metal3", "ifc_p", -14.0, 12.0),
    ("Metal3", "ifc_n", 14.0, 14.5),
    ("Metal3", "ib_cb", -17.0, -19.0),
    ("Metal3", "ib_ce", 60.0, -19.0),
    ("Metal3", "vcc", 0.0, VCC_RAIL),
    ("Metal3", "gnd", -60.0, GND_TRACK),
)


# Inner nets that the testbenches probe, labelled with their schematic names
NETS = (
    ("Metal2", "xtc_cb_e", -8.0, -30.0),
    ("Metal2", "xtc_cbr_e", -20.0, -30.0),
    ("Metal2", "xtc_ce_e1", 9.0, -30.0),
    ("Metal2", "xtc_ce_e2", 23.0, -30.0),
    ("Metal2", "xtc_cer_e", 35.6, -30.0),
    ("Metal3", "xtc_cb_b", -30.0, BASE_TRACK),
    ("Metal3", "xtc_ce_b", 16.0, BASE_TRACK),
    ("Metal3", "xtc_cer_b", 60.0, BASE_TRACK),
    ("Metal1", "xtc_ce_s", 15.0, -37.1),
)


def main():
    canvas = Canvas("core", currents.table())
    try:
        draw_quad(canvas)
        draw_loads(canvas)
        draw_transconductor(canvas)
        draw_bleed(canvas)
        draw_ring(canvas)
    except DensityError as error:
        raise SystemExit(f"layout: {error}") from None
    canvas.finish(PORTS + NETS, OUT)

if __name__ == "__main__":
    main()
