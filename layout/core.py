# Diamble core layout

import os
import sys
from pathlib import Path

PDK_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(PDK_PYTHON), str(PDK_PYTHON / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build/gds/core.gds"

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
}
LABEL_TYPE = 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.devices = {}
        self.vias = {}

    def layer(self, name, datatype=None):
        number, kind = LAYERS[name]
        return self.layout.layer(number, kind if datatype is None else datatype)

    # Devices

    def place(self, name, pcell, params, x, y, flip_x=False, flip_y=False, rotate=False):
        """Place a kit PCell with its origin at (x, y) and return its terminals."""
        cell = self.layout.create_cell(pcell, "SG13_dev", {key: value for key, value in params.items()})
        if cell is None:
            raise SystemExit(f"layout: the kit has no PCell {pcell}")
        if rotate:
            trans = db.DTrans(db.DTrans.R90, db.DVector(x, y))
        elif flip_x and flip_y:
            trans = db.DTrans(db.DTrans.R180, db.DVector(x, y))
        elif flip_x:
            trans = db.DTrans(db.DTrans.M90, db.DVector(x, y))
        elif flip_y:
            trans = db.DTrans(db.DTrans.M0, db.DVector(x, y))
        else:
            trans = db.DTrans(db.DVector(x, y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        device = Device(name, pcell, cell, trans, self)
        self.devices[name] = device
        return device

    # Wires

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layer(layer)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def hwire(self, layer, y, x0, x1, width):
        self.box(layer, x0, y - width / 2, x1, y + width / 2)

    def vwire(self, layer, x, y0, y1, width):
        self.box(layer, x - width / 2, y0, x + width / 2, y1)

    def via(self, x, y, bottom, top, columns=2, rows=2):
        """Stack of vias from bottom to top metal centred at (x, y)."""
        key = (bottom, top, columns, rows)
        if key not in self.vias:
            params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows,
                      "vt1_columns": max(1, columns // 2), "vt1_rows": max(1, rows // 2)}
            self.vias[key] = self.layout.create_cell("via_stack", "SG13_dev", params)
        self.top.insert(db.DCellInstArray(self.vias[key].cell_index(), db.DTrans(db.DVector(x, y))))

        # pad the inner metals of a narrow stack to their minimum area
        inner = METALS[METALS.index(bottom) + 1:METALS.index(top)]
        for layer in inner:
            self.box(layer, x - 0.25, y - 0.3, x + 0.25, y + 0.3)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layer(layer, LABEL_TYPE)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


class Device:
    def __init__(self, name, pcell, cell, trans, canvas):
        self.name, self.pcell, self.cell, self.trans = name, pcell, cell, trans
        layout = canvas.layout
        self.bbox = cell.dbbox().transformed(trans)
        self.pins = {}
        for layer in ("Metal1", "Metal2"):
            index = layout.find_layer(*LAYERS[layer][:1], 2)
            if index is None:
                continue
            region = db.Region(cell.begin_shapes_rec(index)).merged()
            boxes = sorted((polygon.bbox().to_dtype(layout.dbu).transformed(trans) for polygon in region.each()),
                           key=lambda box: (box.center().y, box.center().x))
            self.pins[layer] = boxes
        for layer in ("Metal5", "TopMetal1"):
            index = layout.find_layer(*LAYERS[layer])
            if index is not None and pcell == "cmim":
                self.pins[layer] = [db.Region(cell.begin_shapes_rec(index)).bbox().to_dtype(layout.dbu).transformed(trans)]

    # npn13G2: collector on the upper Metal1 bar, base on the lower, emitter on Metal2
    def collector(self):
        return self._bar(upper=True)

    def base(self):
        return self._bar(upper=False)

    def emitter(self):
        return self.pins["Metal2"][0]

    def _bar(self, upper):
        # the PCell's upper bar is the collector before any flip
        bars = self.pins["Metal1"]
        local = [box.transformed(self.trans.inverted()) for box in bars]
        index = max(range(len(local)), key=lambda k: local[k].center().y * (1 if upper else -1))
        return bars[index]

    # resistors: a Metal1 pin at each end, first the one at the PCell's origin
    def end(self, which):
        bars = self.pins["Metal1"]
        local = [box.transformed(self.trans.inverted()) for box in bars]
        order = sorted(range(len(bars)), key=lambda k: local[k].center().y)
        return bars[order[which]]

    # cmim: bottom plate on Metal5, top plate on TopMetal1
    def bottom_plate(self):
        return self.pins["Metal5"][0]

    def top_plate(self):
        return self.pins["TopMetal1"][0]


# Helpers on pins

def centre(box):
    return box.center().x, box.center().y


def fit(width, most=8):
    """Vias of 0.19 um at 0.22 um spacing that fit across a pin, at most `most`."""
    return max(1, min(most, int((width - 0.1 + 0.22) / 0.41)))


def stub(canvas, pin, x, y_to, layer="Metal2", width=1.0, from_layer="Metal1", columns=None):
    """Vertical wire from a pin at column x to y_to, with a via where the pin lies on another metal."""
    y = pin.center().y
    if from_layer != layer:
        canvas.via(x, y, from_layer, layer, columns=columns or fit(pin.width()), rows=1 if pin.height() < 0.5 else 2)
    canvas.vwire(layer, x, min(y, y_to), max(y, y_to), width)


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

    # join emitters of each row
    for row, net in ((6.0, "tc_p"), (-6.0, "tc_n")):
        canvas.hwire("Metal2", row, -9.0, 9.0, 1.5)

    # drop tc_p and tc_n in mirror-image risers
    canvas.via(-1.5, 6.0, "Metal2", "Metal4", columns=3, rows=3)
    canvas.via(1.5, -6.0, "Metal2", "Metal4", columns=3, rows=3)

    # drop each base onto its LO track between the rows
    for name, device in switches.items():
        bar = device.base()
        inner = bar.center().y > 0
        x = (bar.right - 0.5 if bar.center().x < 0 else bar.left + 0.5) if inner else \
            (bar.left + 0.5 if bar.center().x < 0 else bar.right - 0.5)
        y = LO_TRACKS[QUAD[name]["base"]]
        canvas.vwire("Metal1", x, min(y, bar.center().y), max(y, bar.center().y), 0.5)
        canvas.via(x, y, "Metal1", "Metal3")
    for net, y in LO_TRACKS.items():
        canvas.hwire("Metal3", y, -LO_REACH, LO_REACH, 1.0)

    # cross-couple collectors over equal-length straps
    for name, device in switches.items():
        net = QUAD[name]["collector"]
        bar = device.collector()
        side = "top" if bar.center().y > 0 else "bottom"
        x = bar.center().x
        stub(canvas, bar, x, IF_TRACKS[side, net], width=1.5)
        canvas.via(x, IF_TRACKS[side, net], "Metal2", "Metal3", columns=4, rows=2)
    canvas.hwire("Metal3", IF_TRACKS["top", "ifc_p"], -17.75, -1.25, TRACK)
    canvas.hwire("Metal3", IF_TRACKS["top", "ifc_n"], 1.25, 17.75, TRACK)
    canvas.hwire("Metal3", IF_TRACKS["bottom", "ifc_p"], -17.75, 10.75, TRACK)
    canvas.hwire("Metal3", IF_TRACKS["bottom", "ifc_n"], -10.75, 17.75, TRACK)
    for net, x in IF_RISERS.items():
        ys = [IF_TRACKS[side, net] for side in ("top", "bottom")]
        canvas.vwire("Metal4", x, min(ys) - 0.75, 31.0, TRACK)
        for y in ys:
            canvas.via(x, y, "Metal3", "Metal4")

    # tie the substrate between the rows
    canvas.place("xtie_q", "ptap1", {"w": "10u", "l": "1u"}, -5.0, -0.5)
    canvas.via(4.2, 0.0, "Metal1", "Metal4", columns=2, rows=1)
    canvas.vwire("Metal4", 4.2, GND_TRACK, 0.0, 1.5)
    canvas.via(4.2, GND_TRACK, "Metal3", "Metal4")
    return switches


def draw_loads(canvas):
    loads = {}
    for name, x in (("xrl_p", -8.0), ("xrl_n", 5.0), ("xrd_l", -14.0), ("xrd_r", 11.0)):
        loads[name] = canvas.place(name, "rsil", {"w": "3u", "l": "114u"}, x, 20.0)

    # tie the loads to their collector tracks
    for name, net in (("xrl_p", "ifc_p"), ("xrl_n", "ifc_n")):
        pin = loads[name].end(0)
        x = pin.center().x
        stub(canvas, pin, x, IF_TRACKS["top", net], width=1.5, columns=6)
        canvas.via(x, IF_TRACKS["top", net], "Metal2", "Metal3", columns=4, rows=2)

    # short the dummies along their length
    for name in ("xrd_l", "xrd_r"):
        bottom, top = loads[name].end(0), loads[name].end(1)
        x = bottom.center().x
        canvas.via(x, bottom.center().y, "Metal1", "Metal2", columns=3, rows=1)
        canvas.via(x, top.center().y, "Metal1", "Metal2", columns=3, rows=1)
        canvas.vwire("Metal2", x, bottom.center().y, VCC_RAIL, 1.0)

    # tie the upper ends to the vcc rail
    for name in ("xrl_p", "xrl_n"):
        pin = loads[name].end(1)
        stub(canvas, pin, pin.center().x, VCC_RAIL, width=1.5, columns=6)
    for name in loads:
        canvas.via(loads[name].end(1).center().x, VCC_RAIL, "Metal2", "Metal3", columns=3, rows=3)
    canvas.hwire("Metal3", VCC_RAIL, -50.0, 91.0, 3.0)

    # IF capacitors beside the loads
    across = canvas.place("xcif", "cmim", {"w": "8.2u", "l": "8.2u"}, -4.1, 21.0)
    top = across.top_plate()
    canvas.box("TopMetal1", -3.0, 16.5, -1.0, top.bottom + 1.0)
    canvas.via(-2.0, 16.5, "Metal3", "TopMetal1", columns=2, rows=2)
    canvas.vwire("Metal3", -2.0, IF_TRACKS["top", "ifc_p"], 16.5, TRACK)
    bottom = across.bottom_plate()
    canvas.box("Metal5", 1.0, 16.5, 3.0, bottom.bottom + 1.0)
    canvas.via(2.0, 16.5, "Metal3", "Metal5", columns=2, rows=2)
    canvas.vwire("Metal3", 2.0, IF_TRACKS["top", "ifc_n"], 16.5, TRACK)

    for name, x, net in (("xccm_p", -44.0, "ifc_p"), ("xccm_n", 20.9, "ifc_n")):
        cap = canvas.place(name, "cmim", {"w": "23.1u", "l": "23.1u"}, x, 20.0)
        riser = IF_RISERS[net]
        top, bottom = cap.top_plate(), cap.bottom_plate()
        inner = top.right - 1.0 if riser > x else top.left + 1.0
        canvas.box("TopMetal1", inner, 29.0, riser, 31.0)
        canvas.via(riser, 30.0, "Metal4", "TopMetal1", columns=2, rows=2)
        outer = bottom.left if riser > x else bottom.right
        post = outer - 3.0 if riser > x else VCC_POST
        canvas.box("Metal5", outer, 29.0, post, 31.0)
        canvas.via(post, 30.0, "Metal4", "Metal5", columns=2, rows=2)
        canvas.vwire("Metal4", post, 30.0, VCC_RAIL, TRACK)
        canvas.via(post, VCC_RAIL, "Metal3", "Metal4", columns=3, rows=3)
    return loads


VCC_RAIL = 138.0
VCC_POST = 47.6


# Transconductor

ROW = -26.0            # transistor row
COLLECTOR_TRACK = -19.0
BASE_TRACK = -31.5
GND_TRACK = -52.0
CAP_ROW_A = -70.0      # top edge of the first capacitor row
CAP_ROW_B = -150.0
GAP_A = -147.0         # wiring between the capacitor rows
GND_COLUMN = -99.0
IB_CE_TOP = 133.5
DECOUPLING_GROUND = 58.0


def npn_stubs(canvas, device, collector_to=None, base_at=None, base_to=None, emitter_at=None, emitter_to=None,
              width=1.5):
    """Collector up to its track, base down in Metal1, emitter down in Metal2."""
    if collector_to is not None:
        bar = device.collector()
        x = bar.center().x
        stub(canvas, bar, x, collector_to, width=width)
        canvas.via(x, collector_to, "Metal2", "Metal3", columns=4, rows=2)
    if base_at is not None:
        bar = device.base()
        canvas.vwire("Metal1", base_at, base_to, bar.top, 0.5)
        canvas.via(base_at, base_to, "Metal1", "Metal3")
    if emitter_at is not None:
        bar = device.emitter()
        canvas.vwire("Metal2", emitter_at, emitter_to, bar.center().y, width)


def resistor(canvas, name, w, l, x, y_top=None, y_bottom=None, rotate=False):
    """Vertical rppd whose upper pin centre sits at y_top, or lower pin centre at y_bottom."""
    if y_top is not None:
        y = y_top - 0.28 - l
    else:
        y = y_bottom + 0.28
    return canvas.place(name, "rppd", {"w": f"{w}u", "l": f"{l}u"}, x, y, rotate=rotate)


def pin_via(canvas, pin, top="Metal2", columns=2):
    x, y = centre(pin)
    canvas.via(x, y, "Metal1", top, columns=columns, rows=1 if pin.height() < 0.5 else 2)
    return x, y


def tie(canvas, name, x, y, w, l, to="Metal3"):
    device = canvas.place(name, "ptap1", {"w": f"{w}u", "l": f"{l}u"}, x, y)
    return device


def cap(canvas, name, size, x, y_top):
    return canvas.place(name, "cmim", {"w": f"{size}u", "l": f"{size}u"}, x, y_top - size)


def top_tab(canvas, device, x, y, bottom="Metal4"):
    """Lead the TopMetal1 plate out to a via stack at (x, y)."""
    plate = device.top_plate()
    inner = plate.top - 1.0 if y > plate.top else plate.bottom + 1.0
    canvas.box("TopMetal1", x - 1.0, inner, x + 1.0, y)
    canvas.via(x, y, bottom, "TopMetal1", columns=2, rows=2)


def bottom_tab(canvas, device, x, y, bottom="Metal4"):
    """Lead the Metal5 plate out to a via stack at (x, y)."""
    plate = device.bottom_plate()
    inner = plate.top - 1.0 if y > plate.top else plate.bottom + 1.0
    canvas.box("Metal5", x - 1.0, inner, x + 1.0, y)
    canvas.via(x, y, bottom, "Metal5", columns=2, rows=2)


def bottom_to_grid(canvas, device, y, columns=(0.25, 0.5, 0.75)):
    """Tie a grounded bottom plate down to the Metal3 line at y beneath it."""
    plate = device.bottom_plate()
    for share in columns:
        canvas.via(plate.left + share * plate.width(), y, "Metal3", "Metal5", columns=3, rows=3)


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
    npn_stubs(canvas, qcb, collector_to=COLLECTOR_TRACK, base_at=-5.4, base_to=BASE_TRACK,
              emitter_at=-8.0, emitter_to=rs.end(1).center().y)
    for device, x in ((qce1, 9.0), (qce2, 23.0)):
        npn_stubs(canvas, device, collector_to=COLLECTOR_TRACK, base_at=x + 3.4, base_to=BASE_TRACK,
                  emitter_at=x, emitter_to=rd1.end(1).center().y)
    npn_stubs(canvas, qcbr, collector_to=COLLECTOR_TRACK, emitter_at=-20.0,
              emitter_to=rcbr.end(1).center().y, width=0.8)
    npn_stubs(canvas, qcer, collector_to=COLLECTOR_TRACK, base_at=36.7, base_to=BASE_TRACK,
              emitter_at=35.6, emitter_to=rcer.end(1).center().y, width=0.8)

    # land the emitter stubs on their resistors
    for pin, x in ((rs.end(1), -8.0), (rd1.end(1), 9.0), (rd2.end(1), 23.0),
                   (rcbr.end(1), -20.0), (rcer.end(1), 35.6)):
        canvas.via(x, pin.center().y, "Metal1", "Metal2", columns=fit(pin.width()), rows=1)

    # tie the CB replica as a diode
    base, collector = qcbr.base(), qcbr.collector()
    canvas.box("Metal1", base.left - 0.6, base.bottom, base.left, base.top)
    canvas.box("Metal1", base.left - 0.6, collector.bottom, collector.left, collector.top)
    canvas.box("Metal1", base.left - 0.6, base.bottom, base.left - 0.2, collector.top)

    # collector tracks
    canvas.hwire("Metal3", COLLECTOR_TRACK, -20.75, -13.25, TRACK)    # ib_cb
    canvas.hwire("Metal3", COLLECTOR_TRACK, -7.75, -0.5, TRACK)       # tc_p
    canvas.hwire("Metal3", COLLECTOR_TRACK, 0.5, 23.75, TRACK)        # tc_n
    canvas.hwire("Metal3", COLLECTOR_TRACK, 30.15, 113.75, TRACK)     # ib_ce
    canvas.vwire("Metal4", -1.5, COLLECTOR_TRACK, 6.0, 2.0)
    canvas.vwire("Metal4", 1.5, COLLECTOR_TRACK, -6.0, 2.0)
    canvas.via(-1.5, COLLECTOR_TRACK, "Metal3", "Metal4", columns=3, rows=3)
    canvas.via(1.5, COLLECTOR_TRACK, "Metal3", "Metal4", columns=3, rows=3)

    # base tracks
    canvas.hwire("Metal3", BASE_TRACK, -46.75, -4.65, TRACK)          # cb_b
    canvas.hwire("Metal3", BASE_TRACK, 11.75, 31.65, TRACK)           # ce_b
    canvas.hwire("Metal3", BASE_TRACK, 35.95, 107.75, TRACK)          # cer_b

    # base feeds from ib_cb and ib_ce down to cb_b and ce_b
    for feed in (rcbf, rcef):
        for pin, track in ((feed.end(1), COLLECTOR_TRACK), (feed.end(0), BASE_TRACK)):
            x = pin.center().x
            stub(canvas, pin, x, track, width=0.8)
            canvas.via(x, track, "Metal2", "Metal3")

    # rf node joins R_S and both R_E
    canvas.box("Metal1", -10.98, re1.end(1).bottom, -3.02, rs.end(0).top)

    # ce_s node joins both cells and the shared resistor
    canvas.box("Metal1", 6.02, rds.end(1).bottom, 28.6, rd1.end(0).top)

    # grounded resistor ends
    for pin in (re1.end(0), re2.end(0), rcbr.end(0), rds.end(0), rcer.end(0)):
        x = pin.center().x
        stub(canvas, pin, x, GND_TRACK, width=1.0)
        canvas.via(x, GND_TRACK, "Metal2", "Metal3", columns=2, rows=2)
    canvas.hwire("Metal3", GND_TRACK, GND_COLUMN - 0.75, 41.75, 2.0)

    # substrate ties beside the transistor row
    for name, x, riser in (("xtie_l", -27.0, "Metal4"), ("xtie_c", -1.0, "Metal3"), ("xtie_r", 40.0, "Metal4")):
        tie(canvas, name, x, ROW - 2.0, 2, 4)
        canvas.via(x + 1.0, ROW, "Metal1", riser, columns=2, rows=3)
        canvas.vwire(riser, x + 1.0, GND_TRACK, ROW, 1.5)
        if riser == "Metal4":
            canvas.via(x + 1.0, GND_TRACK, "Metal3", "Metal4")

    # rf to the coupling capacitor
    top_tab(canvas, cc, -10.0, CAP_ROW_A + 3.0)
    canvas.vwire("Metal4", -10.0, CAP_ROW_A + 3.0, -37.1, 1.5)
    canvas.via(-10.0, -37.1, "Metal1", "Metal4", columns=2, rows=2)

    # ce_b to the coupling capacitor
    bottom_tab(canvas, cc, 20.0, CAP_ROW_A + 3.0)
    canvas.vwire("Metal4", 20.0, CAP_ROW_A + 3.0, BASE_TRACK, 1.5)
    canvas.via(20.0, BASE_TRACK, "Metal3", "Metal4")

    # cb_b to its bypass
    top_tab(canvas, ccb, -46.0, CAP_ROW_A + 3.0)
    canvas.vwire("Metal4", -46.0, CAP_ROW_A + 3.0, BASE_TRACK, 1.5)
    canvas.via(-46.0, BASE_TRACK, "Metal3", "Metal4")

    # ce_s to its three bypass units
    canvas.via(28.0, -37.1, "Metal1", "Metal4", columns=2, rows=2)
    canvas.vwire("Metal4", 28.0, GAP_A, -37.1, 2.0)
    top_tab(canvas, cds1, 45.0, CAP_ROW_A + 3.0)
    canvas.hwire("Metal4", CAP_ROW_A + 3.0, 28.0, 45.0, 2.0)
    top_tab(canvas, cds2, -40.0, GAP_A)
    top_tab(canvas, cds3, 28.0, GAP_A)
    canvas.hwire("Metal4", GAP_A, -40.0, 28.0, 2.0)

    # ground grid under the bypass capacitors
    for y in (CAP_ROW_A - 30.0, CAP_ROW_B - 30.0):
        canvas.hwire("Metal3", y, GND_COLUMN - 0.75, 110.0, 2.0)
        canvas.via(GND_COLUMN, y, "Metal3", "Metal4")
    canvas.vwire("Metal4", GND_COLUMN, CAP_ROW_B - 31.0, GND_TRACK + 1.0, 1.5)
    canvas.via(GND_COLUMN, GND_TRACK, "Metal3", "Metal4")
    for device in (ccb, cds1):
        bottom_to_grid(canvas, device, CAP_ROW_A - 30.0)
    for device in (cds2, cds3):
        bottom_to_grid(canvas, device, CAP_ROW_B - 30.0)

    # cer_b up to the filter capacitor and the long feed
    canvas.vwire("Metal4", 107.0, BASE_TRACK, 79.0, 1.5)
    canvas.via(107.0, BASE_TRACK, "Metal3", "Metal4")
    bottom_tab(canvas, ccx, 100.0, 79.0)
    canvas.hwire("Metal4", 79.0, 100.0, 107.0, 1.5)
    lower = rcex.end(0)
    canvas.via(lower.center().x, lower.center().y, "Metal1", "Metal4", columns=1, rows=2)
    canvas.hwire("Metal4", lower.center().y, 107.0, lower.center().x, 1.0)

    # ib_ce up to the filter, the decoupling capacitor and the far end of the feed
    canvas.vwire("Metal4", 113.0, COLLECTOR_TRACK, IB_CE_TOP, 1.5)
    canvas.via(113.0, COLLECTOR_TRACK, "Metal3", "Metal4")
    upper = rcex.end(1)
    canvas.via(upper.center().x, upper.center().y, "Metal1", "Metal4", columns=1, rows=2)
    canvas.hwire("Metal4", upper.center().y, upper.center().x, 113.0, 1.0)
    top_tab(canvas, ccx, 60.0, IB_CE_TOP, bottom="Metal3")
    canvas.hwire("Metal3", IB_CE_TOP, 60.0, 113.0, TRACK)
    canvas.via(113.0, IB_CE_TOP, "Metal3", "Metal4")
    top_tab(canvas, cdec, 70.0, 79.0, bottom="Metal3")
    canvas.hwire("Metal3", 79.0, 70.0, 113.0, TRACK)
    canvas.via(113.0, 79.0, "Metal3", "Metal4")

    # ground the decoupling capacitor to the ring
    bottom_to_grid(canvas, cdec, DECOUPLING_GROUND)
    canvas.hwire("Metal3", DECOUPLING_GROUND, 55.0, 116.0, 2.0)
    return {"ccx": ccx}


# Bleed

BLEED_ROWS = (-14.0, -11.0, -8.0, -5.0, -2.0, 1.0)   # dummy, four units, dummy
BLEED_RIGHT = 88.0


def draw_bleed(canvas):
    units = []
    for index, y in enumerate(BLEED_ROWS):
        name = "xrdl" if index == 0 else "xrdr" if index == len(BLEED_ROWS) - 1 else f"xru{index}"
        units.append(canvas.place(name, "rppd", {"w": "1u", "l": "65.5u"}, BLEED_RIGHT, y, rotate=True))

    # tc_n ends of the four units
    strap = 21.5
    for unit in units[1:-1]:
        pin = unit.end(1)
        canvas.box("Metal1", strap, pin.bottom, pin.right, pin.top)
    canvas.vwire("Metal1", strap, COLLECTOR_TRACK, units[-2].end(1).top, 0.5)
    canvas.via(strap, COLLECTOR_TRACK, "Metal1", "Metal3", columns=1, rows=2)

    # vcc ends of every unit, dummies shorted along their length
    rail = BLEED_RIGHT + 1.5
    for unit in units:
        pin = unit.end(0)
        canvas.box("Metal1", pin.left, pin.bottom, rail, pin.top)
    canvas.vwire("Metal1", rail, units[0].end(0).bottom, units[-1].end(0).top, 0.5)
    for unit in (units[0], units[-1]):
        left, right = unit.end(1), unit.end(0)
        pin_via(canvas, left, columns=1)
        pin_via(canvas, right, columns=1)
        canvas.hwire("Metal2", left.center().y, left.center().x, right.center().x, 0.5)
    canvas.via(rail, 1.5, "Metal1", "Metal4", columns=1, rows=2)
    canvas.hwire("Metal4", 1.5, VCC_POST, rail, 1.5)
    canvas.vwire("Metal4", VCC_POST, 0.75, 30.0, TRACK)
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
        canvas.box("Metal1", cx + sx * inset, cy + sy * inset, cx + sx * (RING + 1.5), cy + sy * (RING - inset))
        canvas.box("Metal1", cx + sx * inset, cy + sy * inset, cx + sx * (RING - inset), cy + sy * (RING + 1.5))

    # run the ground lines out to both sides of the ring
    for y in (GND_TRACK, CAP_ROW_A - 30.0, CAP_ROW_B - 30.0):
        right = x1 - RING / 2 if y != GND_TRACK else GND_COLUMN
        canvas.hwire("Metal3", y, x0 + RING / 2, right, 2.0)
        canvas.via(x0 + RING / 2, y, "Metal1", "Metal3", columns=2, rows=2)
        if y != GND_TRACK:
            canvas.via(x1 - RING / 2, y, "Metal1", "Metal3", columns=2, rows=2)
    canvas.hwire("Metal3", DECOUPLING_GROUND, 110.0, x1 - RING / 2, 2.0)
    canvas.via(x1 - RING / 2, DECOUPLING_GROUND, "Metal1", "Metal3", columns=2, rows=2)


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
    canvas = Canvas("core")
    draw_quad(canvas)
    draw_loads(canvas)
    draw_transconductor(canvas)
    draw_bleed(canvas)
    draw_ring(canvas)
    for layer, text, x, y in PORTS + NETS:
        canvas.label(layer, text, x, y)
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else OUT
    canvas.write(out)
    print(f"layout: wrote {out.relative_to(ROOT) if out.is_relative_to(ROOT) else out}")


if __name__ == "__main__":
    main()
