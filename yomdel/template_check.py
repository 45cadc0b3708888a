# ----------------------------------------------------------------------------
# template_check.py   rails, bias tracks and pins of GDS and LEF
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys
import traceback
from decimal import Decimal, InvalidOperation

from yomdel import template as T
from yomdel.kit import db
from yomdel.layer_table import LAYERS as TABLE
from yomdel.layers import DRAWN, layer

DBU_UM = 0.001

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


def nm(value):
    return int(round(value / DBU_UM))


def um(value):
    text = f"{float(value) * DBU_UM:.4f}"
    return text[:-1] if text.endswith("0") else text


# ----------------------------------------------------------------------------
# Template in nm
# ----------------------------------------------------------------------------

HEIGHT          = nm(T.CELL_HEIGHT)
SITE            = nm(T.SITE_WIDTH)
RAIL_HALF       = nm(T.RAIL_WIDTH) // 2
PIN_WIDTH       = nm(T.PIN_WIDTH)
PIN_SPAN        = (nm(T.PIN_SPAN[0]), nm(T.PIN_SPAN[1]))

# net, item, layer, centre, width
TRACKS = (
    ("VSS", "VSS rail",  T.RAIL_LAYER, nm(T.VSS_RAIL_Y), nm(T.RAIL_WIDTH)),
    ("VDD", "VDD rail",  T.RAIL_LAYER, nm(T.VDD_RAIL_Y), nm(T.RAIL_WIDTH)),
    ("VBN", "VBN track", T.BIAS_LAYER, nm(T.VBN_Y),      nm(T.BIAS_WIDTH)),
    ("VBP", "VBP track", T.BIAS_LAYER, nm(T.VBP_Y),      nm(T.BIAS_WIDTH)),
)
TRACK_NETS = tuple(track[0] for track in TRACKS)
RAILS      = (("VSS", nm(T.VSS_RAIL_Y)), ("VDD", nm(T.VDD_RAIL_Y)))
BIAS_NETS  = ("VBN", "VBP")


def pin_centres(cell_width):
    """twice the x of every pin track, to compare with left + right"""
    return {2 * nm(x) for x in T.pin_tracks(float(cell_width) * DBU_UM)}


# Layers that yomdel never draws come from the kit's table, so that a pin
# placed on one of them is still found.
def layer_of(name):
    return layer(name) if name in DRAWN else TABLE[name]


def where(rect):
    left, bottom, right, top = rect
    return f"x = {um(left)}..{um(right)}, y = {um(bottom)}..{um(top)} um"


# ----------------------------------------------------------------------------
# Judgements shared by GDS and LEF
# ----------------------------------------------------------------------------

def check_track(add, item, net, metal, centre, width, cell_width, shapes):
    if not shapes:
        add(item, f"no {net} pin shape")
        return

    # A bias pin anywhere over a rail band counts as on the rail track.
    if net in BIAS_NETS:
        for _, rect in shapes:
            for rail, rail_y in RAILS:
                if rect[1] < rail_y + RAIL_HALF and rect[3] > rail_y - RAIL_HALF:
                    add(item, f"{net} pin shape at y = {um(rect[1])}..{um(rect[3])} um lies on the {rail} rail track")

    placed = []
    for shape_metal, rect in shapes:
        if shape_metal == metal:
            placed.append(rect)
        else:
            add(item, f"pin shape on {shape_metal} at {where(rect)}, expected {metal}")
    if len(placed) != 1:
        add(item, f"{len(placed)} pin shapes on {metal}, expected one")

    for left, bottom, right, top in placed:
        if top - bottom != width:
            add(item, f"width {um(top - bottom)} um, expected {um(width)} um")
        if bottom + top != 2 * centre:
            add(item, f"centre at y = {um((bottom + top) / 2)} um, expected {um(centre)} um")
        if cell_width is None:
            add(item, "full width not judged, the cell width is unknown")
        elif left != 0 or right != cell_width:
            add(item, f"spans x = {um(left)}..{um(right)} um, expected the full width 0..{um(cell_width)} um")


def check_signal(add, item, shapes, cell_width):
    centres = pin_centres(cell_width) if cell_width is not None else None
    for metal, rect in shapes:
        left, bottom, right, top = rect
        if metal != T.PIN_LAYER:
            add(item, f"pin shape on {metal} at {where(rect)}, expected {T.PIN_LAYER}")
        if top - bottom <= right - left:
            add(item, f"pin shape at {where(rect)} is not vertical")
            continue
        if right - left != PIN_WIDTH:
            add(item, f"width {um(right - left)} um, expected {um(PIN_WIDTH)} um")
        if centres is None:
            add(item, "pin grid not judged, the cell width is unknown")
        elif left + right not in centres:
            add(item, f"centre at x = {um((left + right) / 2)} um is not on a {T.PIN_GRID} um pin track "
                      f"strictly inside 0..{um(cell_width)} um")
        if (bottom, top) != PIN_SPAN:
            add(item, f"spans y = {um(bottom)}..{um(top)} um, expected {um(PIN_SPAN[0])}..{um(PIN_SPAN[1])} um")


def check_pins(add, prefix, pins, cell_width):
    if not pins:
        add(f"{prefix}pins".strip(), "no pin shapes")
    for net, item, metal, centre, width in TRACKS:
        check_track(add, prefix + item, net, metal, centre, width, cell_width, pins.get(net, []))
    for net in sorted(set(pins) - set(TRACK_NETS)):
        check_signal(add, f"{prefix}pin {net}", pins[net], cell_width)


# ----------------------------------------------------------------------------
# GDS
# ----------------------------------------------------------------------------

class Gds:
    """the parts of a cell's GDS that the LEF is compared with"""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.width = None
        self.height = None
        self.pins = {}

    def region(self, name):
        index = self.layout.find_layer(*layer_of(name))
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def texts(self, name):
        index = self.layout.find_layer(*layer_of(name))
        if index is None:
            return []
        found = []
        iterator = self.cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                text = shape.text.transformed(iterator.trans())
                found.append((text.string, db.Point(text.x, text.y)))
            iterator.next()
        return found


def box_rect(box):
    return (box.left, box.bottom, box.right, box.top)


def read_gds(path, name, add):
    if not os.path.isfile(path):
        add("GDS", f"no file {path}")
        return None
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        add("GDS", f"cannot read {path}: {error}")
        return None
    if abs(layout.dbu - DBU_UM) > 1e-9:
        add("GDS", f"database unit {layout.dbu} um, expected {DBU_UM} um")
        return None
    cell = layout.cell(name)
    if cell is None:
        add("GDS", f"no cell {name} in {path}")
        return None
    return Gds(layout, cell)


def check_boundary(gds, add):
    shapes = list(gds.region("prBoundary.boundary").each())
    if len(shapes) != 1:
        add("boundary", f"{len(shapes)} shapes on prBoundary.boundary, expected one")
        return
    if not shapes[0].is_box():
        add("boundary", "not a rectangle")
        return
    box = shapes[0].bbox()
    if box.left != 0 or box.bottom != 0:
        add("boundary", f"lower left corner at ({um(box.left)}, {um(box.bottom)}) um, expected (0, 0)")
    if box.height() != HEIGHT:
        add("boundary", f"height {um(box.height())} um, expected {um(HEIGHT)} um")
    if box.width() <= 0 or box.width() % SITE:
        add("boundary", f"width {um(box.width())} um is not a multiple of the {T.SITE_WIDTH} um site")
    gds.width = box.width()
    gds.height = box.height()


def collect_pins(gds, add):
    """pin shapes by net, each named by the text labels that lie on it"""
    pins = {}
    for metal in METALS:
        shapes = list(gds.region(f"{metal}.pin").merged().each())
        owners = [set() for _ in shapes]
        for text, point in gds.texts(f"{metal}.text"):
            hits = [index for index, shape in enumerate(shapes) if shape.inside(point)]
            if not hits:
                add(f"label {text}", f"on {metal}.text at ({um(point.x)}, {um(point.y)}) um lies on no {metal}.pin shape")
            for index in hits:
                owners[index].add(text)

        for shape, names in zip(shapes, owners):
            rect = box_rect(shape.bbox())
            if not names:
                add(f"{metal} pin", f"shape at {where(rect)} has no label")
                continue
            if len(names) > 1:
                add(f"{metal} pin", f"shape at {where(rect)} has labels {', '.join(sorted(names))}")
                continue
            net = names.pop()
            if not shape.is_box():
                add(f"pin {net}", f"shape on {metal} within {where(rect)} is not a rectangle")
                continue
            pins.setdefault(net, []).append((metal, rect))
    return pins


def drawn_band(region, cell_width, centre):
    """bottom and top of the drawn band across 0..cell_width that holds y = centre

    Every gap in the window lies wholly above or below such a band, so the
    band is bounded by the nearest gap edges on either side.
    """
    window = db.Box(0, centre - HEIGHT, cell_width, centre + HEIGHT)
    low, high = window.bottom, window.top
    for gap in (db.Region(window) - region).each():
        box = gap.bbox()
        if box.bottom < centre < box.top:
            return None
        if box.top <= centre:
            low = max(low, box.top)
        else:
            high = min(high, box.bottom)
    if low >= high:
        return None
    return low, high


def check_drawing(gds, add):
    if gds.width is None or gds.width <= 0:
        add("drawing", "drawn tracks not judged, the cell has no usable boundary")
        return
    for net, item, metal, centre, width in TRACKS:
        band = drawn_band(gds.region(f"{metal}.drawing"), gds.width, centre)
        if band is None:
            add(item, f"no {metal} drawn across the full width at y = {um(centre)} um")
            continue
        low, high = band
        if high - low != width:
            add(item, f"drawn width {um(high - low)} um, expected {um(width)} um")
        if low + high != 2 * centre:
            add(item, f"drawn centre at y = {um((low + high) / 2)} um, expected {um(centre)} um")

    for net in sorted(set(gds.pins) - set(TRACK_NETS)):
        for metal, rect in gds.pins[net]:
            drawn = gds.region(f"{metal}.drawing")
            if not (db.Region(db.Box(*rect)) - drawn).is_empty():
                add(f"pin {net}", f"pin shape at {where(rect)} is not covered by {metal}.drawing")


def check_gds(path, name, add):
    gds = read_gds(path, name, add)
    if gds is None:
        return None
    check_boundary(gds, add)
    gds.pins = collect_pins(gds, add)
    check_pins(add, "", gds.pins, gds.width)
    check_drawing(gds, add)
    return gds


# ----------------------------------------------------------------------------
# LEF reader
# ----------------------------------------------------------------------------

class LefError(Exception):
    pass


class Macro:
    def __init__(self, name):
        self.name = name
        self.classes = None
        self.sites = []
        self.symmetry = None
        self.origin = None
        self.size = None
        self.pins = {}


TOKEN = re.compile(r'"[^"]*"|#.*|[^\s"]+')

TOP_STATEMENTS   = ("VERSION", "NOWIREEXTENSIONATPIN", "DIVIDERCHAR", "BUSBITCHARS", "NAMESCASESENSITIVE")
MACRO_STATEMENTS = ("FOREIGN", "SOURCE", "EEQ", "LEQ", "PROPERTY", "FIXEDMASK")
PIN_STATEMENTS   = ("DIRECTION", "USE", "SHAPE", "MUSTJOIN", "TAPERRULE", "NETEXPR",
                    "SUPPLYSENSITIVITY", "GROUNDSENSITIVITY", "PROPERTY", "ANTENNAMODEL")


class Reader:
    def __init__(self, text):
        self.tokens = []
        for number, line in enumerate(text.splitlines(), 1):
            for token in TOKEN.findall(line):
                if token.startswith("#"):
                    break
                self.tokens.append((token, number))
        self.position = 0

    def next(self):
        if self.position >= len(self.tokens):
            raise LefError("unexpected end of file")
        token = self.tokens[self.position]
        self.position += 1
        return token

    def at_end(self):
        return self.position >= len(self.tokens)

    def expect(self, word):
        token, line = self.next()
        if token != word:
            raise LefError(f"line {line}: '{token}' where '{word}' is expected")

    def statement(self):
        """the tokens up to the closing semicolon"""
        tokens = []
        while True:
            token, line = self.next()
            if token == ";":
                return tokens
            if token in ("END", "PIN", "PORT", "MACRO", "OBS"):
                raise LefError(f"line {line}: '{token}' inside a statement, a ';' is missing")
            tokens.append((token, line))


def to_nm(token):
    """a LEF length in um as an exact number of nm"""
    text, line = token
    try:
        value = Decimal(text)
    except InvalidOperation:
        raise LefError(f"line {line}: '{text}' where a number is expected") from None
    if not value.is_finite():
        raise LefError(f"line {line}: '{text}' where a number is expected")
    return value / Decimal(str(DBU_UM))


def numbers(tokens, count, line):
    if len(tokens) != count:
        raise LefError(f"line {line}: {len(tokens)} values where {count} numbers are expected")
    return [to_nm(token) for token in tokens]


def read_geometry(reader):
    """(layer, rect) of every RECT up to END, and (layer, None) for a POLYGON"""
    shapes = []
    metal = None
    while True:
        keyword, line = reader.next()
        if keyword == "END":
            return shapes
        if keyword == "LAYER":
            tokens = reader.statement()
            if not tokens:
                raise LefError(f"line {line}: LAYER without a name")
            metal = tokens[0][0]
        elif keyword in ("RECT", "POLYGON"):
            if metal is None:
                raise LefError(f"line {line}: {keyword} before any LAYER")
            tokens = reader.statement()
            if len(tokens) >= 2 and tokens[0][0] == "MASK":
                tokens = tokens[2:]
            if keyword == "RECT":
                x0, y0, x1, y1 = numbers(tokens, 4, line)
                shapes.append((metal, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))
            else:
                if len(tokens) < 6 or len(tokens) % 2:
                    raise LefError(f"line {line}: POLYGON needs pairs of numbers")
                numbers(tokens, len(tokens), line)
                shapes.append((metal, None))
        elif keyword == "WIDTH":
            numbers(reader.statement(), 1, line)
        elif keyword in ("VIA", "CLASS"):
            reader.statement()
        else:
            raise LefError(f"line {line}: unknown statement '{keyword}'")


def read_pin(reader, macro):
    name, line = reader.next()
    if name in macro.pins:
        raise LefError(f"line {line}: PIN {name} given twice")
    shapes = []
    while True:
        keyword, line = reader.next()
        if keyword == "END":
            reader.expect(name)
            macro.pins[name] = shapes
            return
        if keyword == "PORT":
            shapes.extend(read_geometry(reader))
        elif keyword.startswith("ANTENNA") and keyword not in PIN_STATEMENTS:
            tokens = reader.statement()
            if not tokens:
                raise LefError(f"line {line}: {keyword} without a value")
            to_nm(tokens[0])
            if len(tokens) != 1 and not (len(tokens) == 3 and tokens[1][0] == "LAYER"):
                raise LefError(f"line {line}: {keyword} takes a number and an optional LAYER")
        elif keyword in PIN_STATEMENTS:
            reader.statement()
        else:
            raise LefError(f"line {line}: unknown statement '{keyword}' in PIN {name}")


def read_macro(reader):
    name, _ = reader.next()
    macro = Macro(name)
    while True:
        keyword, line = reader.next()
        if keyword == "END":
            reader.expect(name)
            return macro
        if keyword == "CLASS":
            macro.classes = [token for token, _ in reader.statement()]
        elif keyword == "SITE":
            macro.sites.append(" ".join(token for token, _ in reader.statement()))
        elif keyword == "SYMMETRY":
            macro.symmetry = [token for token, _ in reader.statement()]
        elif keyword == "ORIGIN":
            macro.origin = tuple(numbers(reader.statement(), 2, line))
        elif keyword == "SIZE":
            tokens = reader.statement()
            if len(tokens) != 3 or tokens[1][0] != "BY":
                raise LefError(f"line {line}: SIZE must read 'SIZE width BY height ;'")
            macro.size = (to_nm(tokens[0]), to_nm(tokens[2]))
        elif keyword == "PIN":
            read_pin(reader, macro)
        elif keyword == "OBS":
            read_geometry(reader)
        elif keyword in MACRO_STATEMENTS:
            reader.statement()
        else:
            raise LefError(f"line {line}: unknown statement '{keyword}' in MACRO {name}")


def parse_lef(text):
    reader = Reader(text)
    macros = {}
    while True:
        # END LIBRARY is optional since LEF 5.6. It is required here so that a
        # truncated file cannot pass.
        keyword, line = reader.next()
        if keyword == "END":
            reader.expect("LIBRARY")
            break
        if keyword == "MACRO":
            macro = read_macro(reader)
            macros[macro.name] = macro
        elif keyword == "UNITS":
            while reader.next()[0] != "END":
                pass
            reader.expect("UNITS")
        elif keyword in TOP_STATEMENTS:
            reader.statement()
        else:
            raise LefError(f"line {line}: unknown statement '{keyword}'")
    if not reader.at_end():
        token, line = reader.next()
        raise LefError(f"line {line}: '{token}' after END LIBRARY")
    return macros


# ----------------------------------------------------------------------------
# LEF against template and GDS
# ----------------------------------------------------------------------------

def check_lef(path, name, gds, add):
    if not os.path.isfile(path):
        add("LEF", f"no file {path}")
        return
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
        macros = parse_lef(text)
    except (OSError, UnicodeDecodeError) as error:
        add("LEF", f"cannot read {path}: {error}")
        return
    except LefError as error:
        add("LEF", f"cannot parse {path}: {error}")
        return

    macro = macros.get(name)
    if macro is None:
        add("LEF", f"no MACRO {name} in {path}")
        return
    for other in sorted(set(macros) - {name}):
        add("LEF", f"holds a second MACRO {other}")

    # Macro statements
    if macro.classes != ["CORE"]:
        add("LEF CLASS", f"{' '.join(macro.classes) if macro.classes else 'missing'}, expected CORE")
    if macro.sites != [T.SITE_NAME]:
        add("LEF SITE", f"{', '.join(macro.sites) if macro.sites else 'missing'}, expected {T.SITE_NAME}")
    if macro.symmetry is None or sorted(macro.symmetry) != ["X", "Y"]:
        add("LEF SYMMETRY", f"{' '.join(macro.symmetry) if macro.symmetry else 'missing'}, expected X Y")
    if macro.origin is not None and macro.origin != (0, 0):
        add("LEF ORIGIN", f"{um(macro.origin[0])} {um(macro.origin[1])}, expected 0 0")

    # Size
    width = None
    if macro.size is None:
        add("LEF SIZE", "missing")
    else:
        width, height = macro.size
        if height != HEIGHT:
            add("LEF SIZE", f"height {um(height)} um, expected {um(HEIGHT)} um")
        if width <= 0 or width % SITE:
            add("LEF SIZE", f"width {um(width)} um is not a multiple of the {T.SITE_WIDTH} um site")
        if gds is None or gds.width is None:
            add("LEF SIZE", "not compared, the GDS has no usable boundary")
        elif (width, height) != (gds.width, gds.height):
            add("LEF SIZE", f"{um(width)} by {um(height)} um, the GDS boundary is "
                            f"{um(gds.width)} by {um(gds.height)} um")

    # Pins
    pins = {}
    for net, shapes in macro.pins.items():
        pins[net] = []
        for metal, rect in shapes:
            if rect is None:
                add(f"LEF pin {net}", f"POLYGON on {metal}, expected RECT")
            else:
                pins[net].append((metal, rect))
    check_pins(add, "LEF ", pins, width)

    if gds is None:
        add("LEF pins", "names not compared, the GDS could not be read")
        return
    for net in sorted(set(gds.pins) - set(pins)):
        add("LEF pins", f"{net} is in the GDS but not in the LEF")
    for net in sorted(set(pins) - set(gds.pins)):
        add("LEF pins", f"{net} is in the LEF but not in the GDS")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def check_cell(name, gds_dir, lef_dir):
    findings = []

    def add(item, message):
        findings.append(f"{name}: {item}: {message}")

    gds = check_gds(os.path.join(gds_dir, f"{name}.gds"), name, add)
    check_lef(os.path.join(lef_dir, f"{name}.lef"), name, gds, add)
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yomdel.template_check",
                                     description="judge cell GDS and LEF against yomdel/template.py")
    parser.add_argument("cells", nargs="+", metavar="CELL", help="cell name, for example mcml_buf")
    parser.add_argument("--gds-dir", default=os.path.join("build", "gds"))
    parser.add_argument("--lef-dir", default="lef")
    arguments = parser.parse_args(argv)

    total = 0
    failed = 0
    for name in arguments.cells:
        try:
            findings = check_cell(name, arguments.gds_dir, arguments.lef_dir)
        except Exception as error:
            # A crash must fail the cell, with the trace kept for the log.
            traceback.print_exc()
            findings = [f"{name}: check: crashed ({type(error).__name__}: {error})"]
        for finding in findings:
            print(finding)
        total += len(findings)
        failed += bool(findings)

    cells = len(arguments.cells)
    if total:
        print(f"template check: FAIL ({total} findings in {failed} of {cells} cells)")
        return 1
    print(f"template check: PASS ({cells} cells)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
