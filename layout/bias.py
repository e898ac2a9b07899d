# Diamble bias mirror layout

import currents
from draw import ROOT, Canvas, DensityError, db

OUT = ROOT / "build/gds/bias.gds"

# Finger geometry of nmosHV and pmosHV at w = 10 um and l = 2 um
FINGER = 2.38          # pitch of gates and of contact strips
UNIT = 2 * FINGER      # two fingers around one drain strip
STRIP = 0.15           # first strip's centre from the PCell's origin
STRIP_HALF = 0.08
GATE = 0.34            # first gate's left edge from the PCell's origin
GATE_LENGTH = 2.0
HEIGHT = 10.0          # finger width, the height of the row's diffusion

# gate bars and dummy gate pads, outside the diffusion
PAD_INNER, PAD_OUTER = 0.18, 0.50
BAR_INNER, BAR_OUTER = 0.21, 0.47

GATPOLY = (5, 0)
NWELL = (31, 0)

# Rows, each unit named by its schematic device (Mtail, Msp, Msn, Mref, Mpd; Mpcb, Mpce, Mpref)
# The sinks' pairs alternate in order about the reference, so both sinks share its centroid.
NMOS_ORDER = ("tail sp sn tail sn sp tail sp sn tail sp sn tail sn sp tail ref pd "
              "sn sp tail sn sp tail sn sp tail sp sn tail sp sn tail").split()
PMOS_ORDER = "ce cb ce ce cb ce ref ref ref ref ce cb ce ce cb ce ce".split()

NMOS_DRAINS = {"tail": "tail_unit", "sp": "sink_p_unit", "sn": "sink_n_unit", "pd": "pmos_ref", "ref": "reference"}
PMOS_DRAINS = {"cb": "cb_unit", "ce": "ce_unit", "ref": "pmos_ref_unit"}

# Metal2 tracks over each row, centre from the row's origin
NMOS_TRACKS = {"gnd": (1.2, 2.0), "tail": (3.2, 0.8), "sp": (4.6, 0.8), "sn": (6.0, 0.8)}
PG_DROP = 9.0          # pg via on Mpd's drain, above the tracks
PMOS_TRACKS = {"cb": (3.0, 0.8), "ce": (4.6, 0.8)}
TRACK_CURRENT = {"gnd": "gnd", "tail": "tail", "sp": "sink_p", "sn": "sink_n", "cb": "cb", "ce": "ce"}

# Floorplan
CAP = 66.4
CAP_PLATE = CAP + 1.2          # Metal5 plate, 0.6 um around the MIM
CAP_PITCH = CAP_PLATE + 1.0
CAP_ROW_GAP = 2.0
LOW_ROW = 0.0                  # bottom edge of the iref filter's plates
HIGH_ROW = CAP_PLATE + CAP_ROW_GAP
BLOCK = 3 * CAP_PLATE + 2.0    # width of the filter block
NMOS_Y = 141.0
PMOS_Y = NMOS_Y + 14.0
NMOS_X = round((BLOCK - (2 + 2 * len(NMOS_ORDER)) * FINGER - 0.3) / 2, 2)
PMOS_X = round((BLOCK - (2 + 2 * len(PMOS_ORDER)) * FINGER - 0.3) / 2, 2)
PTAP_Y = NMOS_Y - 2.5
NTAP_Y = PMOS_Y + HEIGHT + 1.2
RAIL_Y = NTAP_Y + 0.5
IREF_X = -3.0                  # left channel, Metal4
VCC_X = -6.0                   # left channel, Metal3
GND_X = BLOCK + 3.2            # right channel, Metal4
EDGE = -8.0                    # left ends of the output tracks


class Row:
    """One interdigitated row of two-finger units between two dummy fingers.

    Each unit overlaps the next by one source strip, so the row is one diffusion.
    """

    def __init__(self, canvas, prefix, pcell, order, x, y):
        self.canvas, self.order, self.x, self.y = canvas, order, x, y
        canvas.place(f"{prefix}_dummy_l", pcell, {"w": "10u", "l": "2u", "ng": 1}, x, y)
        for index, name in enumerate(order):
            canvas.place(f"{prefix}_{name}_{index}", pcell, {"w": "20u", "l": "2u", "ng": 2},
                         x + FINGER + index * UNIT, y)
        canvas.place(f"{prefix}_dummy_r", pcell, {"w": "10u", "l": "2u", "ng": 1},
                     x + FINGER + len(order) * UNIT, y)
        self.strips = 2 * len(order) + 3

    def strip(self, index):
        return self.x + STRIP + index * FINGER

    def gate(self, index):
        left = self.x + GATE + index * FINGER
        return left, left + GATE_LENGTH

    def drain(self, unit):
        return self.strip(2 + 2 * unit)

    def sources(self):
        return [self.strip(index) for index in range(1, self.strips - 1, 2)]

    def units(self, name):
        return [index for index, each in enumerate(self.order) if each == name]

    def side(self, top, inner, outer):
        """Span from inner to outer beyond the diffusion, above it or below it."""
        if top:
            return self.y + HEIGHT + inner, self.y + HEIGHT + outer
        return self.y - outer, self.y - inner


def poly(canvas, x0, y0, x1, y1):
    canvas.top.shapes(canvas.layout.layer(*GATPOLY)).insert(db.DBox(x0, y0, x1, y1))


def poly_contact(canvas, x, y):
    """One contact from GatPoly to Metal1, from the kit's via_stack; a gate carries no DC."""
    key = ("GatPoly", "Metal1", 1, 1)
    if key not in canvas.vias:
        canvas.vias[key] = canvas.layout.create_cell(
            "via_stack", "SG13_dev", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1})
    canvas.top.insert(db.DCellInstArray(canvas.vias[key].cell_index(), db.DTrans(db.DVector(x, y))))


def gate_bar(canvas, row, top, carries, reach=None):
    """Join the active gates with a GatPoly bar and a Metal1 bar beyond the diffusion."""
    first, last = 1, 2 * len(row.order)
    y0, y1 = row.side(top, PAD_INNER, PAD_OUTER)
    poly(canvas, row.gate(first)[0], y0, row.gate(last)[1], y1)
    yc = (y0 + y1) / 2
    for finger in range(first, last + 1):
        left, right = row.gate(finger)
        poly_contact(canvas, (left + right) / 2, yc)
    m0, m1 = row.side(top, BAR_INNER, BAR_OUTER)
    left = row.gate(first)[0] if reach is None else min(reach, row.gate(first)[0])
    canvas.box("Metal1", left, m0, row.gate(last)[1], m1, carries, width=m1 - m0)
    return yc


def tie_dummies(canvas, row, top):
    """Tie each dummy's gate to its two strips, which sit on the row's rail."""
    y0, y1 = row.side(top, PAD_INNER, PAD_OUTER)
    m0, m1 = row.side(top, BAR_INNER, BAR_OUTER)
    edge = row.y + HEIGHT if top else row.y
    for finger, strips in ((0, (0, 1)), (2 * len(row.order) + 1, (row.strips - 2, row.strips - 1))):
        left, right = row.gate(finger)
        poly(canvas, left, y0, right, y1)
        poly_contact(canvas, (left + right) / 2, (y0 + y1) / 2)
        a, b = (row.strip(index) for index in strips)
        canvas.box("Metal1", a - STRIP_HALF, m0, b + STRIP_HALF, m1, "signal")
        for x in (a, b):
            canvas.box("Metal1", x - STRIP_HALF, min(edge, m0), x + STRIP_HALF, max(edge, m1), "signal")


# NMOS row

def draw_nmos(canvas):
    row = Row(canvas, "xn", "nmosHV", NMOS_ORDER, NMOS_X, NMOS_Y)
    tie_dummies(canvas, row, top=False)

    # join the gates on iref above the row, out to the left channel
    bar = gate_bar(canvas, row, top=True, carries="reference", reach=IREF_X)
    canvas.via(IREF_X, bar, "Metal1", "Metal4", "reference")

    # tie Mref as a diode onto the bar
    ref = row.drain(row.units("ref")[0])
    canvas.box("Metal1", ref - STRIP_HALF, row.y + HEIGHT - 0.2, ref + STRIP_HALF, bar, "reference",
               width=2 * STRIP_HALF)

    # sources down to the ground track
    y, width = NMOS_TRACKS["gnd"]
    for x in row.sources():
        canvas.via(x, row.y + y, "Metal1", "Metal2", "nmos_source", columns=1, rows=2)
    canvas.hwire("Metal2", row.y + y, row.sources()[0] - 0.5, GND_X + 1.0, width, "gnd")

    # drains up to their output tracks
    for name in ("tail", "sp", "sn"):
        y, width = NMOS_TRACKS[name]
        drains = [row.drain(unit) for unit in row.units(name)]
        for x in drains:
            canvas.via(x, row.y + y, "Metal1", "Metal2", NMOS_DRAINS[name], columns=1, rows=2)
        canvas.hwire("Metal2", row.y + y, EDGE, max(drains) + 0.5, width, TRACK_CURRENT[name])

    # substrate tie along the row, joined to ground at the right channel
    canvas.place("xtie_n", "ptap1", {"w": f"{GND_X - row.x:.2f}u", "l": "1u"}, row.x, PTAP_Y)
    canvas.via(GND_X, PTAP_Y + 0.5, "Metal1", "Metal4", "signal", columns=2, rows=1)
    return row


# PMOS row

def draw_pmos(canvas):
    row = Row(canvas, "xp", "pmosHV", PMOS_ORDER, PMOS_X, PMOS_Y)
    tie_dummies(canvas, row, top=True)

    # join the gates on pg below the row and tie Mpref as a diode onto the bar
    bar = gate_bar(canvas, row, top=False, carries="pmos_ref")
    for unit in row.units("ref"):
        x = row.drain(unit)
        canvas.box("Metal1", x - STRIP_HALF, bar, x + STRIP_HALF, row.y + 0.2, "pmos_ref_unit",
                   width=2 * STRIP_HALF)

    # drains to their output tracks
    for name, (y, width) in PMOS_TRACKS.items():
        drains = [row.drain(unit) for unit in row.units(name)]
        for x in drains:
            canvas.via(x, row.y + y, "Metal1", "Metal2", PMOS_DRAINS[name], columns=1, rows=2)
        canvas.hwire("Metal2", row.y + y, EDGE, max(drains) + 0.5, width, TRACK_CURRENT[name])

    # well tie along the top, and every source up to its rail
    well = canvas.place("xtie_p", "ntap1", {"w": f"{row.strip(row.strips - 1) - row.x + 0.15:.2f}u", "l": "1u"},
                        row.x, NTAP_Y)
    for x in row.sources():
        canvas.box("Metal1", x - STRIP_HALF, row.y + HEIGHT - 0.2, x + STRIP_HALF, NTAP_Y + 0.1, "pmos_source",
                   width=2 * STRIP_HALF)
    for index in (0, row.strips - 1):
        x = row.strip(index)
        canvas.box("Metal1", x - STRIP_HALF, row.y + HEIGHT - 0.2, x + STRIP_HALF, NTAP_Y + 0.1, "signal")
    canvas.hwire("Metal1", RAIL_Y, VCC_X, row.strip(row.strips - 1) + 0.15, 1.0, "vcc")
    canvas.via(VCC_X, RAIL_Y, "Metal1", "Metal3", "vcc", columns=2, rows=2)

    # one well over the row and its tie
    box = well.bbox + db.DBox(row.x - 0.62, row.y - 0.62, row.strip(row.strips - 1) + 0.77, row.y + HEIGHT + 0.62)
    canvas.top.shapes(canvas.layout.layer(*NWELL)).insert(box)
    return row, bar


# pg between the rows

def draw_pg(canvas, nmos, pmos_bar):
    x = nmos.drain(nmos.units("pd")[0])
    canvas.via(x, nmos.y + PG_DROP, "Metal1", "Metal2", "pmos_ref", columns=1, rows=2)
    canvas.vwire("Metal2", x, nmos.y + PG_DROP, pmos_bar, 0.5, "pmos_ref")
    canvas.via(x, pmos_bar, "Metal1", "Metal2", "pmos_ref", columns=2, rows=1)

    # down across the NMOS row to the PMOS gate filter
    middle = nmos.y + HEIGHT + 2.0
    canvas.via(x, middle, "Metal2", "Metal3", "signal")
    landing = HIGH_ROW + CAP_PLATE - 5.0
    canvas.vwire("Metal3", x, landing, middle, 1.0, "signal")
    canvas.via(x, landing, "Metal3", "Metal5", "signal")
    return x, middle


# Gate filters

def draw_filters(canvas, nmos):
    """Three 66.4 um units on each gate: iref to gnd below, vcc to pg above."""
    rows = {}
    for key, bottom in (("iref", LOW_ROW), ("pg", HIGH_ROW)):
        rows[key] = [canvas.place(f"xc_{key}{index + 1}", "cmim", {"w": f"{CAP}u", "l": f"{CAP}u"},
                                  index * CAP_PITCH + 0.6, bottom + 0.6) for index in range(3)]

    # join the plates of each row across its gaps
    for units in rows.values():
        for left, right in zip(units, units[1:]):
            top_left, top_right = left.top_plate(), right.top_plate()
            y = top_left.center().y
            canvas.box("TopMetal1", top_left.right - 1.0, y - 2.0, top_right.left + 1.0, y + 2.0, "signal")
            bottom_left, bottom_right = left.bottom_plate(), right.bottom_plate()
            canvas.box("Metal5", bottom_left.right - 1.0, y - 2.0, bottom_right.left + 1.0, y + 2.0, "signal")

    # iref top plates out to the left channel and up to the gate bar
    plate = rows["iref"][0].top_plate()
    y = plate.center().y
    canvas.box("TopMetal1", IREF_X - 1.0, y - 1.0, plate.left + 1.0, y + 1.0, "signal")
    canvas.via(IREF_X, y, "Metal4", "TopMetal1", "signal")
    # The iref label sits on this line, so it carries the reference up to the bar.
    canvas.vwire("Metal4", IREF_X, y, nmos.y + HEIGHT + (BAR_INNER + BAR_OUTER) / 2, 1.0, "reference")

    # ground plates out to the right channel and up to the ground track
    plate = rows["iref"][-1].bottom_plate()
    canvas.box("Metal5", plate.right - 1.0, y - 1.0, GND_X + 1.0, y + 1.0, "signal")
    canvas.via(GND_X, y, "Metal4", "Metal5", "signal")
    track = nmos.y + NMOS_TRACKS["gnd"][0]
    canvas.vwire("Metal4", GND_X, y, track, 1.0, "signal")
    canvas.via(GND_X, track, "Metal2", "Metal4", "signal")

    # vcc top plates out to the left channel and up to the rail
    plate = rows["pg"][0].top_plate()
    y = plate.center().y
    canvas.box("TopMetal1", VCC_X - 1.0, y - 1.0, plate.left + 1.0, y + 1.0, "signal")
    canvas.via(VCC_X, y, "Metal3", "TopMetal1", "signal")
    canvas.vwire("Metal3", VCC_X, y, RAIL_Y, 1.0, "signal")
    return rows


def labels(nmos, pmos, pg):
    """Ports on metal in the top cell, then the inner net under its schematic name."""
    return (
        ("Metal4", "iref", IREF_X, nmos.y + 5.0),
        ("Metal2", "tail", EDGE + 0.5, nmos.y + NMOS_TRACKS["tail"][0]),
        ("Metal2", "sink_p", EDGE + 0.5, nmos.y + NMOS_TRACKS["sp"][0]),
        ("Metal2", "sink_n", EDGE + 0.5, nmos.y + NMOS_TRACKS["sn"][0]),
        ("Metal2", "ib_cb", EDGE + 0.5, pmos.y + PMOS_TRACKS["cb"][0]),
        ("Metal2", "ib_ce", EDGE + 0.5, pmos.y + PMOS_TRACKS["ce"][0]),
        ("Metal3", "vcc", VCC_X, RAIL_Y),
        ("Metal2", "gnd", GND_X, nmos.y + NMOS_TRACKS["gnd"][0]),
        ("Metal2", "pg", *pg),
    )


def main():
    canvas = Canvas("bias", currents.table("bias"))
    try:
        nmos = draw_nmos(canvas)
        pmos, bar = draw_pmos(canvas)
        pg = draw_pg(canvas, nmos, bar)
        draw_filters(canvas, nmos)
    except DensityError as error:
        raise SystemExit(f"layout: {error}") from None
    canvas.finish(labels(nmos, pmos, pg), OUT)

if __name__ == "__main__":
    main()
