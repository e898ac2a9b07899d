# Diamble bias mirror layout

import currents
from draw import ROOT, Canvas, DensityError, db

OUT = ROOT / "build/gds/bias.gds"

# Finger geometry of nmosHV and pmosHV at l = 2 um
FINGER = 2.38          # pitch of gates and of contact strips
STRIP = 0.15           # first strip's centre from the PCell's origin
STRIP_HALF = 0.08
GATE = 0.34            # first gate's left edge from the PCell's origin
GATE_LENGTH = 2.0
END = 0.3              # diffusion past the last pitch

# The switches' geometry at l = 0.45 um
SWITCH_FINGER = 0.83
SWITCH_GATE = 0.34
SWITCH_LENGTH = 0.45

# gate bars and dummy gate pads, outside the diffusion
PAD_INNER, PAD_OUTER = 0.18, 0.50
BAR_INNER, BAR_OUTER = 0.21, 0.47
BAR = (PAD_INNER + PAD_OUTER) / 2

GATPOLY = (5, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)

# Rows, left to right, one island of diffusion each: finger width, the device of each gate and the net
# of each strip. Each island is centred on its row's axis, and a tie stands in each gap, so that every
# finger sees the same surroundings. The reference fingers sit in the middle and each output's fingers
# are mirrored about them, so every output shares their centroid. The sinks alternate (sp sn, sn sp).
NMOS_ROW = (
    (55.0, "dummy tail tail", "gnd gnd tail gnd"),
    (50.0, "sp sp", "gnd sink_p gnd"),
    (50.0, "sn sn", "gnd sink_n gnd"),
    (20.0, "ref pd", "iref gnd pg"),
    (50.0, "sn sn", "gnd sink_n gnd"),
    (50.0, "sp sp", "gnd sink_p gnd"),
    (55.0, "tail tail dummy", "gnd tail gnd gnd"),
)
PMOS_ROW = (
    (45.0, "dummy ce ce", "vcc vcc ib_ce vcc"),
    (40.0, "cb", "vcc ib_cb"),
    (40.0, "ref ref", "vcc pg vcc"),
    (40.0, "cb", "ib_cb vcc"),
    (45.0, "ce ce dummy", "vcc ib_ce vcc vcc"),
)
DRAINS = {"tail": "tail_drain", "sink_p": "sink_p_drain", "sink_n": "sink_n_drain",
          "ib_cb": "cb_drain", "ib_ce": "ce_drain"}
BRANCH = {"tail": "tail", "sink_p": "sink_p", "sink_n": "sink_n", "ib_cb": "cb", "ib_ce": "ce"}

# Rows, bottom up: the NMOS row, the switches over its gate bar, the PMOS row
NMOS_X = 1.0
NMOS_AXIS = 28.5
NMOS_GAP = 1.5
PTAP_WIDTH = 0.5
PMOS_AXIS = 88.5
PMOS_GAP = 2.2
NTAP_WIDTH = 1.0
NWELL_MARGIN = 1.2

# Metal2 tracks across the rows, centre and width
NMOS_TRACKS = {"gnd": (24.5, 2.0), "tail": (26.6, 0.8), "sink_p": (28.0, 0.8), "sink_n": (29.4, 0.8)}
PMOS_TRACKS = {"ib_cb": (88.0, 0.8), "ib_ce": (89.4, 0.8)}
TRACK_END = 38.5               # the PMOS tracks reach the switches' risers
PD_VIA = 34.0                  # pg leaves Mpd's drain above the NMOS tracks

# Switches: one row of two-finger devices, each with its gates contacted below it, over three buses
GND_BUS = (58.0, 0.6)
EN_B_BUS = (59.2, 0.4)
EN_BUS = (60.2, 0.4)
SWITCH_Y = 61.5
GATE_CONTACT = 60.95
SWITCHES = (
    # name, PCell, finger width, left edge, gate nets, strip nets
    ("xs_inv", "nmosHV", 1.0, 20.0, "en en_b", "en_b gnd iref"),
    ("xs_feed", "nmosHV", 1.0, 33.0, "en_b en_b", "ib_cb gnd ib_ce"),
    ("xs_pmos", "pmosHV", 2.0, 44.5, "en en", "en_b vcc pg"),
)
BUSES = {"gnd": GND_BUS, "en_b": EN_B_BUS, "en": EN_BUS}
GND_RISER = 51.0

# Columns: the outputs leave at the left edge, and the filters' leads stand between the rows and the capacitors
EDGE = -8.0
IREF_X = -3.0
VCC_X = -6.0
LEAD_X = 53.5

# Gate filters: four units right of the rows, two across the top, each 4,409 um2 (MIM width and length)
CAP_X = 56.5
CAP_GAP = 1.0
MARGIN = 0.6                   # Metal5 plate around the MIM
LOWER = (78.3, 56.31)
UPPER = (106.3, 41.48)


def island_width(fingers):
    return fingers * FINGER + END


def row_width(row, gap):
    return sum(island_width(len(gates.split())) for _, gates, _ in row) + gap * (len(row) - 1)


class Island:
    def __init__(self, x, bottom, height, gates, strips):
        self.x, self.bottom, self.height = x, bottom, height
        self.top = bottom + height
        self.gates, self.strips = gates, strips
        self.right = x + island_width(len(gates))

    def strip(self, index):
        return self.x + STRIP + index * FINGER

    def gate(self, index):
        left = self.x + GATE + index * FINGER
        return left, left + GATE_LENGTH


class Row:
    """Islands of fingers centred on one axis, `gap` apart."""

    def __init__(self, canvas, prefix, pcell, islands, x, axis, gap):
        self.islands = []
        for index, (height, gates, strips) in enumerate(islands):
            island = Island(x, axis - height / 2, height, gates.split(), strips.split())
            params = {"w": f"{height * len(island.gates):g}u", "l": f"{GATE_LENGTH:g}u", "ng": len(island.gates)}
            canvas.place(f"{prefix}{index}", pcell, params, x, island.bottom)
            self.islands.append(island)
            x = island.right + gap
        self.left, self.right = self.islands[0].x, self.islands[-1].right
        self.bottom = min(island.bottom for island in self.islands)
        self.top = max(island.top for island in self.islands)

    def strips(self, net):
        return [(island.strip(index), island) for island in self.islands
                for index, each in enumerate(island.strips) if each == net]

    def gates(self):
        """Every active gate, left to right."""
        return [(island.gate(index), island) for island in self.islands
                for index, device in enumerate(island.gates) if device != "dummy"]

    def gaps(self):
        return [((left.right + right.x) / 2, left, right) for left, right in zip(self.islands, self.islands[1:])]


def thick_oxide(canvas, row, margin):
    """Cover a row and the ties in its gaps with one thick-oxide region, which must keep clear of thin diffusion."""
    box = db.DBox(row.left - margin, row.bottom - margin, row.right + margin, row.top + margin)
    canvas.top.shapes(canvas.layout.layer(*THICK_OXIDE)).insert(box)


def poly(canvas, x0, y0, x1, y1):
    canvas.top.shapes(canvas.layout.layer(*GATPOLY)).insert(db.DBox(x0, min(y0, y1), x1, max(y0, y1)))


def poly_contact(canvas, x, y):
    """One contact from GatPoly to Metal1, from the kit's via_stack; a gate carries no DC."""
    key = ("GatPoly", "Metal1", 1, 1)
    if key not in canvas.vias:
        canvas.vias[key] = canvas.layout.create_cell(
            "via_stack", "SG13_dev", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1})
    canvas.top.insert(db.DCellInstArray(canvas.vias[key].cell_index(), db.DTrans(db.DVector(x, y))))


def strip_via(canvas, x, island, y, top, carries):
    """Via stack on a contact strip, with the strip's Metal1 rated for the share of its current beyond the stack."""
    stack = canvas.via(x, y, "Metal1", top, carries, columns=1, rows=2)
    half = canvas.metal_height(stack, "Metal1") / 2
    beyond = max(island.top - y - half, y - half - island.bottom, 0.0)
    canvas.rate(f"along the strip at ({x:.2f}, {island.bottom:.2f})", "Metal1", 2 * STRIP_HALF, carries,
                share=beyond / island.height)


def strip_wire(canvas, x, y0, y1, carries):
    canvas.box("Metal1", x - STRIP_HALF, y0, x + STRIP_HALF, y1, carries, width=2 * STRIP_HALF)


def gate_bar(canvas, row, top):
    """Join the active gates with a GatPoly bar past the tallest island, the shorter islands' gates drawn
    out to it, and return the height of its contacts, where the Metal1 bar runs."""
    gates = row.gates()
    sign = 1 if top else -1
    inner = (row.top if top else row.bottom) + sign * PAD_INNER
    outer = (row.top if top else row.bottom) + sign * PAD_OUTER
    poly(canvas, gates[0][0][0], inner, gates[-1][0][1], outer)
    for (left, right), island in gates:
        own = (island.top if top else island.bottom) + sign * PAD_INNER
        if abs(own - inner) > 1e-6:
            poly(canvas, left, own, right, inner)
        poly_contact(canvas, (left + right) / 2, (inner + outer) / 2)
    return (inner + outer) / 2


def tie_dummies(canvas, row, top):
    """Tie each dummy's gate to its two strips past the diffusion, on the side away from the gate bar."""
    sign = 1 if top else -1
    for island in row.islands:
        edge = island.top if top else island.bottom
        for index, device in enumerate(island.gates):
            if device != "dummy":
                continue
            left, right = island.gate(index)
            poly(canvas, left, edge + sign * PAD_INNER, right, edge + sign * PAD_OUTER)
            poly_contact(canvas, (left + right) / 2, edge + sign * BAR)
            m0, m1 = sorted((edge + sign * BAR_INNER, edge + sign * BAR_OUTER))
            a, b = island.strip(index), island.strip(index + 1)
            canvas.box("Metal1", a - STRIP_HALF, m0, b + STRIP_HALF, m1, "signal")
            for x in (a, b):
                canvas.box("Metal1", x - STRIP_HALF, min(edge, m0), x + STRIP_HALF, max(edge, m1), "signal")


# NMOS row

def draw_nmos(canvas):
    row = Row(canvas, "xn", "nmosHV", NMOS_ROW, NMOS_X, NMOS_AXIS, NMOS_GAP)
    thick_oxide(canvas, row, 0.52)
    tie_dummies(canvas, row, top=False)
    gnd_y, gnd_width = NMOS_TRACKS["gnd"]

    # a substrate tie in every gap, on the ground track
    for index, (x, _, _) in enumerate(row.gaps()):
        canvas.place(f"xtie_n{index}", "ptap1", {"w": f"{PTAP_WIDTH}u", "l": f"{row.top - row.bottom:g}u"},
                     x - PTAP_WIDTH / 2, row.bottom)
        canvas.via(x, gnd_y, "Metal1", "Metal2", "signal", columns=1, rows=2)

    # join the gates on iref above the row, from the left edge to the filter's lead
    bar = gate_bar(canvas, row, top=True)
    canvas.hwire("Metal1", bar, IREF_X, LEAD_X + 1.0, BAR_OUTER - BAR_INNER, "reference")
    canvas.via(IREF_X, bar, "Metal1", "Metal4", "reference")

    # tie Mref as a diode onto the bar
    (x, island), = row.strips("iref")
    strip_wire(canvas, x, island.top - 0.2, bar, "reference")

    # sources to the ground track, drains to their output tracks
    for x, island in row.strips("gnd"):
        strip_via(canvas, x, island, gnd_y, "Metal2", "nmos_source")
    canvas.hwire("Metal2", gnd_y, EDGE, LEAD_X + 1.0, gnd_width, "gnd")
    for net in ("tail", "sink_p", "sink_n"):
        y, width = NMOS_TRACKS[net]
        strips = row.strips(net)
        for x, island in strips:
            strip_via(canvas, x, island, y, "Metal2", DRAINS[net])
        canvas.hwire("Metal2", y, EDGE, max(x for x, _ in strips) + 0.5, width, net)

    # pg leaves Mpd's drain on Metal3
    (pd_x, island), = row.strips("pg")
    strip_via(canvas, pd_x, island, PD_VIA, "Metal3", "pmos_ref")
    return row, bar, pd_x


# PMOS row

def draw_pmos(canvas, nmos):
    x = (nmos.left + nmos.right - row_width(PMOS_ROW, PMOS_GAP)) / 2
    row = Row(canvas, "xp", "pmosHV", PMOS_ROW, x, PMOS_AXIS, PMOS_GAP)
    thick_oxide(canvas, row, 0.62)
    tie_dummies(canvas, row, top=True)

    # well tie along the top, one in every gap joined to it, and every source up to its rail
    ntap_y = row.top + 1.2
    rail_y = ntap_y + NTAP_WIDTH / 2
    canvas.place("xtie_p", "ntap1", {"w": f"{row.right - row.left:.2f}u", "l": f"{NTAP_WIDTH:g}u"}, row.left, ntap_y)
    for index, (x, _, _) in enumerate(row.gaps()):
        canvas.place(f"xtie_p{index}", "ntap1", {"w": f"{NTAP_WIDTH:g}u", "l": f"{row.top - row.bottom:g}u"},
                     x - NTAP_WIDTH / 2, row.bottom)
        canvas.box("Metal1", x - 0.4, row.top - 0.3, x + 0.4, ntap_y + 0.3, "signal")
    for x, island in row.strips("vcc"):
        strip_wire(canvas, x, island.top - 0.2, ntap_y + 0.1, "pmos_source")
    canvas.hwire("Metal1", rail_y, VCC_X, LEAD_X + 1.0, 1.0, "vcc")
    canvas.via(VCC_X, rail_y, "Metal1", "Metal5", "vcc")

    # join the gates on pg below the row and tie Mpref as a diode onto the bar
    bar = gate_bar(canvas, row, top=False)
    canvas.hwire("Metal1", bar, row.gates()[0][0][0], LEAD_X + 1.0, BAR_OUTER - BAR_INNER, "pmos_ref")
    for x, island in row.strips("pg"):
        strip_wire(canvas, x, bar, island.bottom + 0.2, "pmos_ref_drain")

    # drains to their output tracks
    for net, (y, width) in PMOS_TRACKS.items():
        for x, island in row.strips(net):
            strip_via(canvas, x, island, y, "Metal2", DRAINS[net])
        canvas.hwire("Metal2", y, EDGE, TRACK_END, width, BRANCH[net])
    return row, bar, rail_y


# Power-down switches

def draw_switches(canvas, nmos_bar, pmos, pmos_bar, rail_y):
    """en_b from en, and the clamps of iref, ib_cb and ib_ce to gnd and of pg to vcc."""
    ends = {net: [] for net in BUSES}
    for name, pcell, finger, x, gates, strips in SWITCHES:
        gates, strips = gates.split(), strips.split()
        params = {"w": f"{finger * len(gates):g}u", "l": f"{SWITCH_LENGTH}u", "ng": len(gates)}
        canvas.place(name, pcell, params, x, SWITCH_Y)
        top = SWITCH_Y + finger

        # gates contacted below the device, down to their bus
        for index, net in enumerate(gates):
            middle = x + SWITCH_GATE + index * SWITCH_FINGER + SWITCH_LENGTH / 2
            poly(canvas, middle - SWITCH_LENGTH / 2, GATE_CONTACT - 0.15, middle + SWITCH_LENGTH / 2, SWITCH_Y - 0.1)
            poly_contact(canvas, middle, GATE_CONTACT)
            strip_wire(canvas, middle, BUSES[net][0], GATE_CONTACT, "signal")
            canvas.via(middle, BUSES[net][0], "Metal1", "Metal2", "signal", columns=1, rows=1)
            ends[net].append(middle)

        # Strips: the buses below, iref on the NMOS gate bar, pg on the PMOS one, the rest on Metal3
        # risers. The clamp of iref is rated for the reference, which it sinks should en fall first.
        for index, net in enumerate(strips):
            x_strip = x + STRIP + index * SWITCH_FINGER
            carries = "reference" if name == "xs_inv" else "signal"
            if net in BUSES:
                strip_wire(canvas, x_strip, BUSES[net][0], SWITCH_Y + 0.2, carries)
                canvas.via(x_strip, BUSES[net][0], "Metal1", "Metal2", carries, columns=1, rows=1)
                ends[net].append(x_strip)
            elif net == "iref":
                strip_wire(canvas, x_strip, nmos_bar, SWITCH_Y + 0.2, carries)
            elif net == "pg":
                strip_wire(canvas, x_strip, top - 0.2, pmos_bar, "signal")
            else:
                reach = rail_y if net == "vcc" else PMOS_TRACKS[net][0]
                canvas.via(x_strip, SWITCH_Y + finger / 2, "Metal1", "Metal3", "signal", columns=1, rows=1)
                canvas.vwire("Metal3", x_strip, SWITCH_Y + finger / 2, reach, 0.6, "signal")
                canvas.via(x_strip, reach, "Metal1" if net == "vcc" else "Metal2", "Metal3", "signal", columns=1,
                           rows=1)

    # buses: en from the left edge, en_b among the switches, gnd down a riser to the ground track
    canvas.hwire("Metal2", EN_BUS[0], EDGE, max(ends["en"]) + 0.3, EN_BUS[1], "signal")
    canvas.hwire("Metal2", EN_B_BUS[0], min(ends["en_b"]) - 0.3, max(ends["en_b"]) + 0.3, EN_B_BUS[1], "signal")
    canvas.hwire("Metal2", GND_BUS[0], min(ends["gnd"]) - 0.3, GND_RISER + 0.3, GND_BUS[1], "reference")
    canvas.via(GND_RISER, GND_BUS[0], "Metal2", "Metal3", "reference", columns=1, rows=1)
    canvas.vwire("Metal3", GND_RISER, NMOS_TRACKS["gnd"][0], GND_BUS[0], 0.6, "reference")
    canvas.via(GND_RISER, NMOS_TRACKS["gnd"][0], "Metal2", "Metal3", "reference", columns=1, rows=1)

    # one well over the PMOS row, its ties and the PMOS switch
    x = SWITCHES[-1][3]
    right = x + 2 * SWITCH_FINGER + END + 0.62
    well = canvas.layout.layer(*NWELL)
    canvas.top.shapes(well).insert(db.DBox(pmos.left - NWELL_MARGIN, pmos.bottom - NWELL_MARGIN,
                                           right, rail_y + NTAP_WIDTH / 2 + 0.4))
    canvas.top.shapes(well).insert(db.DBox(x - 0.62, SWITCH_Y - 0.62, right, pmos.bottom - NWELL_MARGIN + 0.1))


# Gate filters

def draw_filters(canvas, nmos_bar, pmos_bar, rail_y):
    """Three units on each gate: iref to gnd on three of the four right of the rows, vcc to pg on the
    fourth and the two across the top."""
    def unit(name, size, x, y):
        return canvas.place(name, "cmim", {"w": f"{size[0]:g}u", "l": f"{size[1]:g}u"}, x + MARGIN, y + MARGIN)

    lower = LOWER[0] + 2 * MARGIN, LOWER[1] + 2 * MARGIN
    upper = UPPER[0] + 2 * MARGIN, UPPER[1] + 2 * MARGIN
    right = CAP_X + lower[0] + CAP_GAP
    far = right + lower[0]
    high = lower[1] + CAP_GAP
    top = 2 * high
    units = {
        "iref": [unit("xc_iref1", LOWER, CAP_X, 0.0), unit("xc_iref2", LOWER, right, 0.0),
                 unit("xc_iref3", LOWER, right, high)],
        "pg": [unit("xc_pg1", LOWER, CAP_X, high), unit("xc_pg2", UPPER, far - 2 * upper[0] - CAP_GAP, top),
               unit("xc_pg3", UPPER, far - upper[0], top)],
    }

    # join the plates of each filter across its gaps
    for first, second, third in units.values():
        for a, b in ((first, second), (second, third)):
            for layer, plate in (("TopMetal1", "top_plate"), ("Metal5", "bottom_plate")):
                one, other = getattr(a, plate)(), getattr(b, plate)()
                if one.right < other.left or other.right < one.left:
                    low, high_side = (one, other) if one.right < other.left else (other, one)
                    y = (max(one.bottom, other.bottom) + min(one.top, other.top)) / 2
                    canvas.box(layer, low.right - 1.0, y - 2.0, high_side.left + 1.0, y + 2.0, "signal")
                else:
                    low, high_side = (one, other) if one.top < other.bottom else (other, one)
                    x = (max(one.left, other.left) + min(one.right, other.right)) / 2
                    canvas.box(layer, x - 2.0, low.top - 1.0, x + 2.0, high_side.bottom + 1.0, "signal")

    # iref from the NMOS gate bar to the top plates, and the bottom plates to the ground track
    plate = units["iref"][0].top_plate()
    y = plate.top - 4.0
    canvas.via(LEAD_X, nmos_bar, "Metal1", "TopMetal1", "signal")
    canvas.box("TopMetal1", LEAD_X - 1.0, y - 1.0, LEAD_X + 1.0, nmos_bar, "signal")
    canvas.box("TopMetal1", LEAD_X - 1.0, y - 1.0, plate.left + 1.0, y + 1.0, "signal")
    plate = units["iref"][0].bottom_plate()
    gnd_y = NMOS_TRACKS["gnd"][0]
    canvas.via(LEAD_X, gnd_y, "Metal2", "Metal5", "signal")
    canvas.box("Metal5", LEAD_X - 0.5, gnd_y - 1.0, plate.left + 1.0, gnd_y + 1.0, "signal")

    # pg from the PMOS gate bar to the bottom plates, and the top plates to the vcc rail
    plate = units["pg"][0].bottom_plate()
    canvas.via(LEAD_X, pmos_bar, "Metal1", "Metal5", "signal")
    canvas.box("Metal5", LEAD_X - 0.5, pmos_bar - 1.0, plate.left + 1.0, pmos_bar + 1.0, "signal")
    plate = units["pg"][0].top_plate()
    canvas.via(LEAD_X, rail_y, "Metal1", "TopMetal1", "signal")
    canvas.box("TopMetal1", LEAD_X - 1.0, rail_y - 1.0, plate.left + 1.0, rail_y + 1.0, "signal")
    return units


def labels(nmos_bar, rail_y, pd_x):
    """Ports on metal in the top cell, then the inner nets under their schematic names."""
    return (
        ("Metal4", "iref", IREF_X, nmos_bar),
        ("Metal2", "en", EDGE + 0.5, EN_BUS[0]),
        ("Metal2", "ib_cb", EDGE + 0.5, PMOS_TRACKS["ib_cb"][0]),
        ("Metal2", "ib_ce", EDGE + 0.5, PMOS_TRACKS["ib_ce"][0]),
        ("Metal2", "tail", EDGE + 0.5, NMOS_TRACKS["tail"][0]),
        ("Metal2", "sink_p", EDGE + 0.5, NMOS_TRACKS["sink_p"][0]),
        ("Metal2", "sink_n", EDGE + 0.5, NMOS_TRACKS["sink_n"][0]),
        ("Metal5", "vcc", VCC_X, rail_y),
        ("Metal2", "gnd", EDGE + 0.5, NMOS_TRACKS["gnd"][0]),
        ("Metal3", "pg", pd_x, PD_VIA + 4.0),
        ("Metal2", "en_b", SWITCHES[0][3] + STRIP, EN_B_BUS[0]),
    )


def main():
    canvas = Canvas("bias", currents.table("bias"))
    try:
        nmos, nmos_bar, pd_x = draw_nmos(canvas)
        pmos, pmos_bar, rail_y = draw_pmos(canvas, nmos)
        canvas.vwire("Metal3", pd_x, PD_VIA, pmos_bar, 0.6, "pmos_ref")
        canvas.via(pd_x, pmos_bar, "Metal1", "Metal3", "pmos_ref", columns=1, rows=1)
        draw_switches(canvas, nmos_bar, pmos, pmos_bar, rail_y)
        draw_filters(canvas, nmos_bar, pmos_bar, rail_y)
    except DensityError as error:
        raise SystemExit(f"layout: {error}") from None
    canvas.finish(labels(nmos_bar, rail_y, pd_x), OUT)


if __name__ == "__main__":
    main()
