# Layout drawing helpers

import os
import sys
import tempfile
from pathlib import Path

PDK_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(PDK_PYTHON), str(PDK_PYTHON / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402

# Give the kit's PCell library a temporary folder of this run's own. It writes its preprocessed
# modules there under fixed names and deletes them, so two layout runs at once break each other.
PRIVATE_TEMP = tempfile.TemporaryDirectory(prefix="layout-")
tempfile.tempdir = PRIVATE_TEMP.name
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

from density import DensityError, check_stack, check_wire  # noqa: E402,F401

ROOT = Path(__file__).resolve().parent.parent

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
}
LABEL_TYPE = 25
PIN_TYPE = 2
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# cut and space of Via1 to Via4 in the kit's via_stack
CUT = 0.19
SPACE = 0.22
PITCH = CUT + SPACE


def caller():
    """File and line of the drawing script that called into this module."""
    frame = sys._getframe(1)
    while frame is not None and frame.f_code.co_filename == __file__:
        frame = frame.f_back
    return f"{Path(frame.f_code.co_filename).name}:{frame.f_lineno}" if frame else "unknown"


class Canvas:
    """A top cell whose every wire and via stack is rated for the current it carries.

    `currents` maps each branch or path name to its largest mean current in mA. Every wire
    and stack names one of them, and a width or cut count that does not carry it stops the
    drawing with DensityError.
    """

    def __init__(self, name, currents):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.devices = {}
        self.vias = {}
        self.currents = dict(currents)
        self.uses = []
        self.wires = []
        self.stacks = []

    def layer(self, name, datatype=None):
        number, kind = LAYERS[name]
        return self.layout.layer(number, kind if datatype is None else datatype)

    # Currents

    def current(self, carries):
        if carries not in self.currents:
            raise DensityError(f"{caller()}: no current named {carries!r} in the table")
        return self.currents[carries]

    def rate(self, what, layer, width, carries, share=1.0):
        """Rate a line, or a line that carries a share of a branch."""
        current = share * self.current(carries)
        name = f"{carries} {what}, {caller()}"
        capacity = check_wire(name, layer, width, current)
        self.note(current, capacity, f"{name}, {layer} {width:.2f} um")

    def note(self, current, capacity, text):
        if current > 0:
            self.uses.append((current / capacity, f"{current:.3g} of {capacity:.3g} mA: {text}"))

    def tightest(self, count=5):
        return sorted(self.uses, reverse=True)[:count]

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

    # Drawn cells

    def instance(self, name, gds, x, y, rotate=0, mirror=False):
        """Place a drawn cell's GDS as an instance at (x, y), turned by `rotate` degrees after an
        optional mirror about its x axis, and return it."""
        if not Path(gds).is_file():
            raise SystemExit(f"layout: {gds} is missing; draw the cell first")
        source = db.Layout()
        source.read(str(gds))
        cell = self.layout.create_cell(name)
        cell.copy_tree(source.top_cell())
        trans = db.DCplxTrans(1.0, rotate, mirror, x, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        placed = Placed(name, cell, trans)
        self.devices[name] = placed
        return placed

    # Wires

    def box(self, layer, x0, y0, x1, y1, carries, width=None):
        """Metal box rated across `width`, by default its narrower side."""
        left, right, bottom, top = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
        across = min(right - left, top - bottom) if width is None else width
        self.rate(f"wire at ({left:.2f}, {bottom:.2f}) to ({right:.2f}, {top:.2f})", layer, across, carries)
        self.top.shapes(self.layer(layer)).insert(db.DBox(left, bottom, right, top))
        self.wires.append((layer, left, bottom, right, top, carries))

    def hwire(self, layer, y, x0, x1, width, carries):
        self.box(layer, x0, y - width / 2, x1, y + width / 2, carries, width=width)

    def vwire(self, layer, x, y0, y1, width, carries):
        self.box(layer, x - width / 2, y0, x + width / 2, y1, carries, width=width)

    def via(self, x, y, bottom, top, carries, columns=2, rows=2):
        """Stack of vias from bottom to top metal centred at (x, y); returns the stack's cell."""
        top_columns, top_rows = max(1, columns // 2), max(1, rows // 2)
        current = self.current(carries)
        name = f"{carries} stack at ({x:.2f}, {y:.2f}), {caller()}"
        capacity = check_stack(name, bottom, top, columns, rows, current, vt1=(top_columns, top_rows))
        self.note(current, capacity, f"{name}, {bottom} to {top}, {columns} x {rows}")
        self.stacks.append((x, y, bottom, top, carries))

        key = (bottom, top, columns, rows)
        if key not in self.vias:
            params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows,
                      "vt1_columns": top_columns, "vt1_rows": top_rows}
            self.vias[key] = self.layout.create_cell("via_stack", "SG13_dev", params)
        self.top.insert(db.DCellInstArray(self.vias[key].cell_index(), db.DTrans(db.DVector(x, y))))

        # pad the inner metals of a narrow stack to their minimum area
        inner = METALS[METALS.index(bottom) + 1:METALS.index(top)]
        for layer in inner:
            self.top.shapes(self.layer(layer)).insert(db.DBox(x - 0.25, y - 0.3, x + 0.25, y + 0.3))
        return self.vias[key]

    def metal_height(self, stack, layer):
        """Height of a stack's own box on one metal."""
        return stack.dbbox_per_layer(self.layer(layer)).height()

    def label(self, layer, text, x, y):
        self.top.shapes(self.layer(layer, LABEL_TYPE)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def pin(self, layer, text, x0, y0, x1, y1):
        """A port on the cell's edge: a pin shape on the net's metal and its label at the middle."""
        box = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.top.shapes(self.layer(layer, PIN_TYPE)).insert(box)
        self.label(layer, text, box.center().x, box.center().y)

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))

    def finish(self, labels, default):
        """Label the ports and inner nets, write the GDS (to the first argument if given) and report."""
        for layer, text, x, y in labels:
            self.label(layer, text, x, y)
        out = Path(sys.argv[1]) if len(sys.argv) > 1 else default
        self.write(out)
        box = self.top.dbbox()
        print(f"layout: wrote {out.relative_to(ROOT) if out.is_relative_to(ROOT) else out}, "
              f"{box.width():.2f} x {box.height():.2f} um")

        # report the most loaded wires and stacks
        print(f"layout: {len(self.uses)} wires and stacks carry DC; the most loaded are")
        for use, text in self.tightest():
            print(f"layout:   {use:.0%}  {text}")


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


class Placed:
    """A drawn cell placed in a macro; `at` maps the cell's own coordinates into the macro's."""

    def __init__(self, name, cell, trans):
        self.name, self.cell, self.trans = name, cell, trans
        self.bbox = cell.dbbox().transformed(trans)

    def at(self, x, y):
        point = self.trans * db.DPoint(x, y)
        return point.x, point.y


# Helpers on pins

def centre(box):
    return box.center().x, box.center().y


def fit(width, most=8):
    """Vias of 0.19 um at 0.22 um spacing that fit across a pin, at most `most` (None for no limit)."""
    count = int((width - 0.1 + SPACE) / PITCH)
    return max(1, count if most is None else min(most, count))


def land(canvas, pin, x, carries, toward, wire, top="Metal2", bottom="Metal1", columns=None, spread=False):
    """Via row from a horizontal pin up to `top`, where a wire `wire` um wide leaves at column x toward y `toward`.

    The current of the pin beyond the row runs along the pin, and that of the vias beyond the wire
    runs along the row's own thin top metal, so both are rated. With `spread` the row spans the whole
    pin under a bar of the wire's width on `top`, for a pin too thin to carry its current to a short row.
    """
    y = pin.center().y
    rows = 1 if pin.height() < 0.5 else 2
    if spread:
        middle, columns = pin.center().x, fit(pin.width(), most=None)
    else:
        middle, columns = x, columns or fit(pin.width())
    stack = canvas.via(middle, y, bottom, top, carries, columns=columns, rows=rows)

    # along the pin to the row
    half = (columns * CUT + (columns - 1) * SPACE) / 2
    beyond = max(middle - half - pin.left, pin.right - middle - half, 0.0)
    canvas.rate(f"along the pin at ({pin.left:.2f}, {pin.bottom:.2f}) to ({pin.right:.2f}, {pin.top:.2f})",
                bottom, pin.height(), carries, share=beyond / pin.width())

    # along the row to the wire
    if spread:
        edge, reach = (pin.top, -wire) if toward < y else (pin.bottom, wire)
        canvas.box(top, pin.left, edge, pin.right, edge + reach, carries, width=wire)
    else:
        centres = [middle + (k - (columns - 1) / 2) * PITCH for k in range(columns)]
        outside = max(sum(c < x - wire / 2 for c in centres), sum(c > x + wire / 2 for c in centres))
        canvas.rate(f"along the via row at ({middle:.2f}, {y:.2f})", top, canvas.metal_height(stack, top), carries,
                    share=outside / columns)


def stub(canvas, pin, x, y_to, carries, layer="Metal2", width=1.0, from_layer="Metal1", columns=None, spread=False):
    """Vertical wire from a pin at column x to y_to, with a via where the pin lies on another metal."""
    y = pin.center().y
    if from_layer != layer:
        land(canvas, pin, x, carries, y_to, width, top=layer, bottom=from_layer, columns=columns, spread=spread)
    canvas.vwire(layer, x, min(y, y_to), max(y, y_to), width, carries)


def pin_via(canvas, pin, carries, top="Metal2", columns=2):
    x, y = centre(pin)
    canvas.via(x, y, "Metal1", top, carries, columns=columns, rows=1 if pin.height() < 0.5 else 2)
    return x, y


# Devices

def npn_stubs(canvas, device, carries, collector_to=None, base_at=None, base_to=None, emitter_at=None,
              emitter_to=None, width=1.5):
    """Collector up to its track, base down in Metal1, emitter down in Metal2."""
    if collector_to is not None:
        bar = device.collector()
        x = bar.center().x
        stub(canvas, bar, x, collector_to, carries, width=width)
        canvas.via(x, collector_to, "Metal2", "Metal3", carries, columns=4, rows=2)
    if base_at is not None:
        bar = device.base()
        canvas.vwire("Metal1", base_at, base_to, bar.top, 0.5, "base")
        canvas.via(base_at, base_to, "Metal1", "Metal3", "base")
    if emitter_at is not None:
        bar = device.emitter()
        canvas.vwire("Metal2", emitter_at, emitter_to, bar.center().y, width, carries)


def resistor(canvas, name, w, l, x, y_top=None, y_bottom=None, rotate=False):
    """Vertical rppd whose upper pin centre sits at y_top, or lower pin centre at y_bottom."""
    if y_top is not None:
        y = y_top - 0.28 - l
    else:
        y = y_bottom + 0.28
    return canvas.place(name, "rppd", {"w": f"{w}u", "l": f"{l}u"}, x, y, rotate=rotate)


def tie(canvas, name, x, y, w, l):
    return canvas.place(name, "ptap1", {"w": f"{w}u", "l": f"{l}u"}, x, y)


def cap(canvas, name, size, x, y_top):
    return canvas.place(name, "cmim", {"w": f"{size}u", "l": f"{size}u"}, x, y_top - size)


# Capacitor leads, which carry no DC

def top_tab(canvas, device, x, y, bottom="Metal4"):
    """Lead the TopMetal1 plate out to a via stack at (x, y)."""
    plate = device.top_plate()
    inner = plate.top - 1.0 if y > plate.top else plate.bottom + 1.0
    canvas.box("TopMetal1", x - 1.0, inner, x + 1.0, y, "signal")
    canvas.via(x, y, bottom, "TopMetal1", "signal", columns=2, rows=2)


def bottom_tab(canvas, device, x, y, bottom="Metal4"):
    """Lead the Metal5 plate out to a via stack at (x, y)."""
    plate = device.bottom_plate()
    inner = plate.top - 1.0 if y > plate.top else plate.bottom + 1.0
    canvas.box("Metal5", x - 1.0, inner, x + 1.0, y, "signal")
    canvas.via(x, y, bottom, "Metal5", "signal", columns=2, rows=2)


def bottom_to_grid(canvas, device, y, columns=(0.25, 0.5, 0.75)):
    """Tie a grounded bottom plate down to the Metal3 line at y beneath it."""
    plate = device.bottom_plate()
    for share in columns:
        canvas.via(plate.left + share * plate.width(), y, "Metal3", "Metal5", "signal", columns=3, rows=3)
