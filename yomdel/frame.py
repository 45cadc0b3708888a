# ----------------------------------------------------------------------------
# frame.py   rails, ties, wells and bias tracks of a row cell
# ----------------------------------------------------------------------------

from yomdel import template as T
from yomdel.geometry import CONT_SIZE


def draw(canvas, width, bias=True):
    """everything of the template that does not depend on the cell's devices"""
    height = T.CELL_HEIGHT

    # Boundary
    canvas.rect("prBoundary.boundary", 0, 0, width, height)

    # Wells and implants
    canvas.rect("NWell.drawing", -T.NWELL_OVERHANG, T.NWELL_BOTTOM, width + T.NWELL_OVERHANG, T.NWELL_TOP)
    for bottom, top in (T.PSD_NMOS_TIE, T.PSD_PMOS):
        canvas.rect("pSD.drawing", -T.PSD_OVERHANG, bottom, width + T.PSD_OVERHANG, top)

    # Ties under both rails
    for (bottom, top), rail_y in ((T.SUBSTRATE_TIE, T.VSS_RAIL_Y), (T.WELL_TIE, T.VDD_RAIL_Y)):
        canvas.rect("Activ.drawing", 0, bottom, width, top)
        count = int(round(width / T.TIE_CONTACT_PITCH))
        for i in range(count):
            x = T.TIE_CONTACT_PITCH / 2 + i * T.TIE_CONTACT_PITCH
            canvas.centred("Cont.drawing", x, rail_y, CONT_SIZE, CONT_SIZE)

    # Rails
    for net, rail_y in (("VSS", T.VSS_RAIL_Y), ("VDD", T.VDD_RAIL_Y)):
        canvas.pin(T.RAIL_LAYER, net, 0, rail_y - T.RAIL_WIDTH / 2, width, rail_y + T.RAIL_WIDTH / 2)

    # Bias tracks
    if bias:
        for net, track_y in (("VBN", T.VBN_Y), ("VBP", T.VBP_Y)):
            canvas.pin(T.BIAS_LAYER, net, 0, track_y - T.BIAS_WIDTH / 2, width, track_y + T.BIAS_WIDTH / 2)
