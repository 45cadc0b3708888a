# ----------------------------------------------------------------------------
# geometry.py   drawing helpers in um on the kit's grid
# ----------------------------------------------------------------------------

from yomdel.kit import db, device_library, fmt
from yomdel.layers import layer

DBU   = 0.001
GRID  = 0.005

# ----------------------------------------------------------------------------
# Rule values used while drawing
# ----------------------------------------------------------------------------

CONT_SIZE        = 0.16
CONT_POLY_ENC    = 0.07
METAL1_WIDTH     = 0.16
METAL1_ENDCAP    = 0.05
VIA_SIZE         = 0.19
VIA1_ENC         = 0.01
VIA_ENDCAP       = 0.05
VIAN_ENC         = 0.005
METAL_WIDTH      = 0.20
GATE_VIA_PAD     = 0.44
POLY_PAD         = 0.30
METAL_MIN_LENGTH = 0.80


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def to_dbu(value):
    return int(round(snap(value) / DBU))


class Canvas:
    """one cell being drawn, with shapes in um"""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.layout.dbu = DBU

    def index(self, name):
        number, datatype = layer(name)
        return self.layout.layer(number, datatype)

    def box(self, x0, y0, x1, y1):
        return db.Box(to_dbu(min(x0, x1)), to_dbu(min(y0, y1)), to_dbu(max(x0, x1)), to_dbu(max(y0, y1)))

    def rect(self, name, x0, y0, x1, y1):
        self.cell.shapes(self.index(name)).insert(self.box(x0, y0, x1, y1))

    def centred(self, name, x, y, width, height):
        self.rect(name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, name, text, x, y, size=0.1):
        label = db.Text(text, db.Trans(to_dbu(x), to_dbu(y)))
        label.size = to_dbu(size)
        self.cell.shapes(self.index(name)).insert(label)

    def pin(self, metal, net, x0, y0, x1, y1):
        self.rect(f"{metal}.drawing", x0, y0, x1, y1)
        self.rect(f"{metal}.pin", x0, y0, x1, y1)
        self.label(f"{metal}.text", net, (x0 + x1) / 2, (y0 + y1) / 2)

    # ------------------------------------------------------------------------
    # Contacts and vias
    # ------------------------------------------------------------------------

    def poly_contact(self, x, y, pad_x=POLY_PAD):
        """poly pad with one contact and its Metal1, centred on (x, y)"""
        self.centred("GatPoly.drawing", x, y, pad_x, CONT_SIZE + 2 * CONT_POLY_ENC)
        self.centred("Cont.drawing", x, y, CONT_SIZE, CONT_SIZE)
        self.centred("Metal1.drawing", x, y, CONT_SIZE + 2 * METAL1_ENDCAP, METAL1_WIDTH)

    def via1(self, x, y, vertical_m2=True, vertical_m1=True):
        """Via1 with Metal1 and Metal2 landing pads, centred on (x, y)"""
        self.centred("Via1.drawing", x, y, VIA_SIZE, VIA_SIZE)
        if vertical_m1:
            self.centred("Metal1.drawing", x, y, VIA_SIZE + 2 * VIA1_ENC, VIA_SIZE + 2 * VIA_ENDCAP)
        else:
            self.centred("Metal1.drawing", x, y, VIA_SIZE + 2 * VIA_ENDCAP, VIA_SIZE + 2 * VIA1_ENC)
        if vertical_m2:
            self.centred("Metal2.drawing", x, y, VIA_SIZE + 2 * VIAN_ENC, VIA_SIZE + 2 * VIA_ENDCAP)
        else:
            self.centred("Metal2.drawing", x, y, VIA_SIZE + 2 * VIA_ENDCAP, VIA_SIZE + 2 * VIAN_ENC)

    def gate_via(self, x, y):
        """Via1 onto a gate contact, with Metal1 wide enough for its area rule"""
        self.via1(x, y, vertical_m2=True, vertical_m1=False)
        self.centred("Metal1.drawing", x, y, GATE_VIA_PAD, VIA_SIZE + 2 * VIA1_ENC)

    def via2(self, x, y):
        """Via2 from a vertical Metal2 onto a horizontal Metal3"""
        self.centred("Via2.drawing", x, y, VIA_SIZE, VIA_SIZE)
        self.centred("Metal2.drawing", x, y, VIA_SIZE + 2 * VIAN_ENC, VIA_SIZE + 2 * VIA_ENDCAP)
        self.centred("Metal3.drawing", x, y, VIA_SIZE + 2 * VIA_ENDCAP, VIA_SIZE + 2 * VIAN_ENC)

    # ------------------------------------------------------------------------
    # Kit devices
    # ------------------------------------------------------------------------

    def device(self, kind, x, y, **parameters):
        """a kit PCell placed with its origin at (x, y)"""
        variant = self.variant(kind, **parameters)
        self.place(variant, x, y)
        return variant

    def variant(self, kind, **parameters):
        """a kit PCell variant, built but not placed"""
        device_library()
        values = {key: fmt(value) if isinstance(value, float) else str(value)
                  for key, value in parameters.items()}
        variant = self.layout.create_cell(kind, "SG13_dev", values)
        if variant is None:
            raise RuntimeError(f"kit PCell {kind} did not build with {values}")
        return variant

    def place(self, variant, x, y, quarter_turns=0):
        """a variant turned counter-clockwise, then moved by (x, y)"""
        turn = db.Trans(quarter_turns % 4, False, to_dbu(x), to_dbu(y))
        self.cell.insert(db.CellInstArray(variant.cell_index(), turn))

    def flatten(self):
        """flatten the kit devices into this cell without their pins and labels

        A kit device carries pin shapes and labels of its own terminals, which
        would name nets of their own in the cell, so they go before flattening.
        """
        text_layer = self.layout.find_layer(63, 0)
        for index in self.cell.called_cells():
            child = self.layout.cell(index)
            for layer_index in self.layout.layer_indexes():
                shapes = child.shapes(layer_index)
                if self.layout.get_info(layer_index).datatype == 2 or layer_index == text_layer:
                    shapes.clear()
                    continue
                for shape in [shape for shape in shapes.each() if shape.is_text()]:
                    shapes.erase(shape)
        self.cell.flatten(-1, True)
