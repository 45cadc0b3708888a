# ----------------------------------------------------------------------------
# frame.py   rails, ties, wells and bias tracks of a row cell
# ----------------------------------------------------------------------------

from yomdel import template as T
from yomdel.geometry import CONT_SIZE


def draw(canvas, width, bias=True, well=None, wells=None):
    """everything of the template that does not depend on the cell's devices

    A cell with resistors gives well, the left and right ends of the full
    NWell band, or wells, a list of such spans from left to right.  Beyond
    them NWell keeps only its rail band and the PMOS pSD band stops short,
    while both tie rows run the full width.
    """
    height = T.CELL_HEIGHT
    outer = (-T.NWELL_OVERHANG, width + T.NWELL_OVERHANG)
    if wells is None:
        wells = [well or outer]

    # Boundary
    canvas.rect("prBoundary.boundary", 0, 0, width, height)

    # Wells and implants
    cut = wells != [outer]
    if cut:
        canvas.rect("NWell.drawing", outer[0], T.RESISTOR_WELL[0], outer[1], T.RESISTOR_WELL[1])
    for well_left, well_right in wells:
        canvas.rect("NWell.drawing", well_left, T.NWELL_BOTTOM, well_right, T.NWELL_TOP)
        left = well_left + T.PSD_SPACE if well_left > outer[0] else -T.PSD_OVERHANG
        right = well_right - T.PSD_SPACE if well_right < outer[1] else width + T.PSD_OVERHANG
        canvas.rect("pSD.drawing", left, T.PSD_PMOS[0], right, T.PSD_PMOS[1])
    canvas.rect("pSD.drawing", -T.PSD_OVERHANG, T.PSD_NMOS_TIE[0], width + T.PSD_OVERHANG, T.PSD_NMOS_TIE[1])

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
