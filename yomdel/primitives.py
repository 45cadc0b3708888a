# ----------------------------------------------------------------------------
# primitives.py   MCML tail, pair, load and keeper strips
# ----------------------------------------------------------------------------

from yomdel import sizing
from yomdel import template as T
from yomdel.geometry import METAL1_WIDTH, snap

# Poly bars join the gate fingers of one device beside the active area.
BAR_HEIGHT      = 0.30
NMOS_BAR        = (T.NMOS_GATE_ROW - BAR_HEIGHT / 2, T.NMOS_GATE_ROW + BAR_HEIGHT / 2)
PMOS_BAR        = (T.PMOS_GATE_ROW - BAR_HEIGHT / 2, T.PMOS_GATE_ROW + BAR_HEIGHT / 2)
PAD_WIDTH       = 0.26

# Diffusion of the kit's MOS PCells: an end region is 0.34 um wide and an inner
# one 0.38 um, with the contact column 0.15 um in from an outer edge.
END_DIFFUSION   = 0.34
INNER_DIFFUSION = 0.38
END_COLUMN      = 0.15

# An end column of one strip lands on the end column of the next at this step.
SHARED_OVERLAP  = 2 * END_COLUMN


class Strip:
    """one row of gate fingers with its contact columns, in cell coordinates"""

    def __init__(self, kind, x, y, finger_w, l, ng):
        self.kind = kind
        self.x = x
        self.y = y
        self.finger_w = finger_w
        self.l = l
        self.ng = ng
        pitch = l + INNER_DIFFUSION
        self.columns = [snap(x + END_COLUMN + i * pitch) for i in range(ng + 1)]
        self.fingers = [(snap(x + END_DIFFUSION + i * pitch), snap(x + END_DIFFUSION + i * pitch + l))
                        for i in range(ng)]
        self.length = snap(2 * END_DIFFUSION + ng * l + (ng - 1) * INNER_DIFFUSION)
        self.right = snap(x + self.length)
        self.top = snap(y + finger_w)
        self.pads = {}

    def centre(self, finger):
        left, right = self.fingers[finger]
        return snap((left + right) / 2)

    def span(self, first, last):
        return self.fingers[first][0], self.fingers[last][1]


def place(canvas, kind, x, finger_w, l, ng):
    y = T.NMOS_BAND[0] if kind == "nmos" else T.PMOS_BAND[0]
    model = "sg13_lv_nmos" if kind == "nmos" else "sg13_lv_pmos"
    canvas.device(kind, x, y, model=model, w=finger_w * ng, l=l, ng=ng)
    return Strip(kind, x, y, finger_w, l, ng)


def gate_bar(canvas, strip, first, last, net, pads=None):
    """poly bar over fingers first..last, with a contact at each pad x"""
    x0, x1 = strip.span(first, last)
    bottom, top = NMOS_BAR if strip.kind == "nmos" else PMOS_BAR
    canvas.rect("GatPoly.drawing", x0, bottom, x1, top)
    row = T.NMOS_GATE_ROW if strip.kind == "nmos" else T.PMOS_GATE_ROW
    if pads is None:
        pads = [strip.centre((first + last) // 2)]
    for x in pads:
        canvas.poly_contact(x, row)
    strip.pads.setdefault(net, []).extend(pads)
    return pads


def column_to(canvas, strip, column, y):
    """stretch a contact column's Metal1 to height y"""
    x = strip.columns[column]
    bottom, top = strip.y, strip.top
    canvas.rect("Metal1.drawing", x - METAL1_WIDTH / 2, min(bottom, y), x + METAL1_WIDTH / 2, max(top, y))


# ----------------------------------------------------------------------------
# MCML_TAIL
# ----------------------------------------------------------------------------

def tail(canvas, x, units, pad_every_finger=True):
    """unit fingers with gate VBN, drains on even columns and sources on odd"""
    ng = units * sizing.TAIL_FINGERS
    strip = place(canvas, "nmos", x, sizing.TAIL_FINGER_W, sizing.TAIL_L, ng)
    pads = [strip.centre(i) for i in range(ng)] if pad_every_finger else None
    pads = gate_bar(canvas, strip, 0, ng - 1, "VBN", pads)
    canvas.rect("Metal1.drawing", pads[0] - PAD_WIDTH / 2, T.NMOS_GATE_ROW - METAL1_WIDTH / 2,
                pads[-1] + PAD_WIDTH / 2, T.NMOS_GATE_ROW + METAL1_WIDTH / 2)
    for column in range(1, ng + 1, 2):
        column_to(canvas, strip, column, T.VSS_RAIL_Y)
    strip.drains = list(range(0, ng + 1, 2))
    return strip


# ----------------------------------------------------------------------------
# MCML_PAIR and MCML_KEEPER
# ----------------------------------------------------------------------------

def pair(canvas, x, finger_w, l, ng, left="A_N", right="A", left_pads=None, right_pads=None):
    """two devices of ng fingers sharing their source columns

    The left device drains into the odd columns of its half, the right device
    into those of the other half.  ng must be even so that both ends and the
    middle column are sources.
    """
    if ng % 2:
        raise ValueError("a pair needs an even finger count per side")
    strip = place(canvas, "nmos", x, finger_w, l, 2 * ng)
    gate_bar(canvas, strip, 0, ng - 1, left, left_pads)
    gate_bar(canvas, strip, ng, 2 * ng - 1, right, right_pads)
    strip.sources = list(range(0, 2 * ng + 1, 2))
    strip.left_drains = list(range(1, ng, 2))
    strip.right_drains = list(range(ng + 1, 2 * ng, 2))
    return strip


def keeper(canvas, x, finger_w, l, ng, left_pads=None, right_pads=None):
    """a pair whose gates the cell crosses over to the other device's drain"""
    return pair(canvas, x, finger_w, l, ng, "KEEP_N", "KEEP", left_pads, right_pads)


# ----------------------------------------------------------------------------
# MCML_LOAD
# ----------------------------------------------------------------------------

def load(canvas, x, units, vbp_pads=None):
    """symmetric loads of both sides in one PMOS strip

    Finger groups from the left: diode of the left output, VBP devices of the
    left and the right output, diode of the right output.  Even columns are
    VDD, odd columns are drains.
    """
    ng = 4 * units
    strip = place(canvas, "pmos", x, sizing.LOAD_FINGER_W, sizing.LOAD_L, ng)

    # VBP bar across the two middle groups
    middle = strip.centre(2 * units)
    gate_bar(canvas, strip, units, 3 * units - 1, "VBP", vbp_pads or [middle])

    # Diode bars, each strapped to its own nearest drain column
    left_finger = units // 2
    right_finger = 3 * units + units // 2
    for net, finger, column in (("OUT_L", left_finger, left_finger + (1 if left_finger % 2 == 0 else 0)),
                                ("OUT_R", right_finger, right_finger + (1 if right_finger % 2 == 0 else 0))):
        first = 0 if net == "OUT_L" else 3 * units
        (pad,) = gate_bar(canvas, strip, first, first + units - 1, net, [strip.centre(finger)])
        column_x = strip.columns[column]
        y = T.PMOS_GATE_ROW
        canvas.rect("Metal1.drawing", min(pad, column_x) - METAL1_WIDTH / 2, y - METAL1_WIDTH / 2,
                    max(pad, column_x) + METAL1_WIDTH / 2, y + METAL1_WIDTH / 2)
        canvas.rect("Metal1.drawing", column_x - METAL1_WIDTH / 2, y - METAL1_WIDTH / 2,
                    column_x + METAL1_WIDTH / 2, strip.y + 0.05)

    for column in range(0, ng + 1, 2):
        column_to(canvas, strip, column, T.VDD_RAIL_Y)
    strip.left_drains = list(range(1, 2 * units, 2))
    strip.right_drains = list(range(2 * units + 1, ng, 2))
    return strip
